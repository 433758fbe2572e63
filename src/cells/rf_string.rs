use std::fmt::Write as _;

use crate::cells::{guard_ring, Rules};
use crate::design::{um, ResistorString};
use crate::geom::{cut_row, Cell, Instance, Rect};
use crate::tech::{Polarity, Tech};

/// Where the string's nets come out, for the levels above.
#[derive(Debug, Clone)]
pub struct StringPorts {
    pub a: Rect,
    pub b: Rect,
    /// the met1 strap of each junction between segments k and k + 1, k from 1
    pub junctions: Vec<Rect>,
    pub ring_outer: Rect,
}

/// Draws the string and its guard ring: the string cell first, the ring cell second.
///
/// The segments stand side by side at the pitch that poly.9 allows, with a dummy
/// segment at each end. Each head is a slotted contact (licon.1b by licon.1c) under li
/// and met1, and neighbouring heads are joined on met1, top and bottom in turn, so the
/// string folds. Every junction is a met1 strap, which a trim switch can reach later.
/// The dummies' heads are tied on met1 to the p+ ring, which is the substrate port.
pub fn layout(tech: &Tech, string: &ResistorString) -> (Cell, Cell, StringPorts) {
    let rules = Rules::read(tech, Polarity::N);
    let rg = &rules;
    let r = |name| tech.rule(name);
    let mut cell = Cell::new(&string.name);

    // one column: poly, heads of contact length plus their end enclosure, body between
    let width = string.w;
    let slot = (r("licon.1b"), r("licon.1c"));
    let side = (width - slot.0) / 2;
    let end = r("licon.8a");
    let head = end + slot.1;
    let height = 2 * head + string.l;
    let pitch = rg.up(width + r("poly.9"));
    let columns = string.segments + 2;
    let column_x = |j: i64| j * pitch;

    // met1 over a head: the contact cuts of one column, enclosed at the ends
    let cuts = cut_row(end, head, rg.mcon, rg.mcon_space, rg.grid);
    let metal_half = rg.mcon / 2 + rg.met1_enclosure;
    let head_metal = |j: i64, top: bool| {
        let centre = column_x(j) + width / 2;
        let (y0, y1) = (cuts[0] - rg.met1_enclosure_end, cuts[cuts.len() - 1] + rg.mcon + rg.met1_enclosure_end);
        let (y0, y1) = if top { (height - y1, height - y0) } else { (y0, y1) };
        Rect::new(centre - metal_half, y0, centre + metal_half, y1)
    };

    for j in 0..columns {
        let x = column_x(j);
        cell.add("poly", Rect::new(x, 0, x + width, height));
        cell.add("polyres", Rect::new(x, head, x + width, head + string.l));
        for top in [false, true] {
            let flip = |y0: i64, y1: i64| if top { (height - y1, height - y0) } else { (y0, y1) };
            let (y0, y1) = flip(end, head);
            cell.add("licon", Rect::new(x + side, y0, x + side + slot.0, y1));
            let (y0, y1) = flip(0, head + rg.li_enclosure);
            cell.add("li", Rect::new(x, y0, x + width, y1));
            let centre = x + width / 2;
            for y in &cuts {
                let (y0, y1) = flip(*y, y + rg.mcon);
                cell.add("mcon", Rect::new(centre - rg.mcon / 2, y0, centre - rg.mcon / 2 + rg.mcon, y1));
            }
            cell.add("met1", head_metal(j, top));
        }
    }

    // implants over every column, dummies included
    let poly = Rect::new(0, 0, column_x(columns - 1) + width, height);
    cell.add("urpm", poly.grow(r("rpm.3"), r("rpm.3")));
    cell.add("npc", poly.grow(r("rpm.5"), r("rpm.5")));

    // junctions: segment k leaves at its top when k is odd
    let mut junctions = Vec::new();
    for k in 1..string.segments {
        let top = k % 2 == 1;
        let strap = head_metal(k, top).union(&head_metal(k + 1, top));
        cell.add("met1", strap);
        junctions.push(strap);
    }
    let a = head_metal(1, false);
    let b = head_metal(string.segments, string.segments % 2 == 1);

    // ring, poly.9 clear of every column
    let clearance = rg.up(r("poly.9"));
    let ring_inner = poly.grow(clearance, clearance);
    let ring_name = format!("guard_ring_ptap_{}x{}", ring_inner.width(), ring_inner.height());
    let ring = guard_ring::layout(tech, rg, &ring_name, ring_inner, Polarity::N);
    cell.instances.push(Instance { cell: ring_name, x: 0, y: 0, mirrored: false });
    let ring_outer = ring_inner.grow(tech.ring_width, tech.ring_width);

    // p+ from the columns out to the ring's own implant, since psd.1 would not allow the
    // narrow gap between the two
    debug_assert!(ring_inner.x0 <= poly.x0 - r("rpm.4"));
    cell.add("psdm", ring_inner);

    // dummies tied to the ring
    for (j, edge) in [(0, ring_inner.x0), (columns - 1, ring_inner.x1)] {
        for top in [false, true] {
            let metal = head_metal(j, top);
            cell.add("met1", metal.union(&Rect::new(edge, metal.y0, edge, metal.y1)));
        }
    }

    let on_grid = |(x, y): (i64, i64)| (rg.down(x), rg.down(y));
    cell.label("met1_label", "a", on_grid(a.centre()));
    cell.label("met1_label", "b", on_grid(b.centre()));
    cell.label("met1_label", "sub", on_grid(((ring_outer.x0 + ring_outer.x1) / 2, ring_outer.y0 + tech.ring_width / 2)));

    (cell, ring, StringPorts { a, b, junctions, ring_outer })
}

/// The string from `a` to `b`: every segment is its own instance, its body on `sub`,
/// and the two dummies have every terminal on `sub`, as the layout ties them.
pub fn schematic(string: &ResistorString) -> String {
    let node = |k: i64| match k {
        0 => "a".to_string(),
        k if k == string.segments => "b".to_string(),
        k => format!("n{k}"),
    };
    let device = format!("{} l={}", string.model, um(string.l));
    let mut text = String::new();
    let _ = writeln!(text, "* {} segments of {}, l={}", string.segments, string.model, um(string.l));
    let _ = writeln!(text, ".subckt {} a b sub", string.name);
    for k in 1..=string.segments {
        let _ = writeln!(text, "XR{k} {} {} sub {device}", node(k - 1), node(k));
    }
    let _ = writeln!(text, "XRDL sub sub sub {device}");
    let _ = writeln!(text, "XRDR sub sub sub {device}");
    let _ = writeln!(text, ".ends {}", string.name);
    text
}
