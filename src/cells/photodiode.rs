use std::fmt::Write as _;

use crate::cells::finger_array::decimal;
use crate::cells::{guard_ring, Rules};
use crate::design::{um, Photodiode};
use crate::geom::{cut_row, Cell, Instance, Rect};
use crate::tech::{Polarity, Tech};

/// Where the photodiode's nets come out, for the levels above.
#[derive(Debug, Clone)]
pub struct PhotodiodePorts {
    /// the met1 bus across the anode fingers' top ends
    pub anode: Rect,
    /// the met1 bus across the tap fingers' bottom ends
    pub cathode: Rect,
    pub anode_fingers: Vec<Rect>,
    pub tap_fingers: Vec<Rect>,
    pub well: Rect,
    pub ring_outer: Rect,
}

/// Draws the photodiode and its guard ring: the photodiode cell first, the ring cell second.
///
/// The p+ anode fingers stand in one n-well, each between two n+ tap fingers at spacing
/// s. Every finger is contacted at one end only, anodes at the top and taps at the
/// bottom, where a met1 bus joins each comb, so the fingers' length stays free of li and
/// metal for the light. A p+ ring around the well is the substrate port.
pub fn layout(tech: &Tech, diode: &Photodiode) -> (Cell, Cell, PhotodiodePorts) {
    let rules = Rules::read(tech, Polarity::P);
    let rg = &rules;
    let r = |name| tech.rule(name);
    let mut cell = Cell::new(&diode.name);

    // fingers: tap, then anode and tap in turn, all of length l
    let (w, l) = (diode.w, diode.l);
    let space = diode.s;
    let tap_width = tech.ring_width;
    let pitch = w + 2 * space + tap_width;
    let anode_x = |k: i64| tap_width + space + k * pitch;
    let tap_x = |k: i64| k * pitch;
    let anodes: Vec<Rect> = (0..diode.fingers).map(|k| Rect::new(anode_x(k), 0, anode_x(k) + w, l)).collect();
    let taps: Vec<Rect> = (0..=diode.fingers).map(|k| Rect::new(tap_x(k), 0, tap_x(k) + tap_width, l)).collect();

    // implants meet halfway across each gap, on the grid
    let half = rg.down(space / 2);
    for anode in &anodes {
        cell.add("diff", *anode);
        cell.add("diode", *anode);
        cell.add("psdm", Rect::new(anode.x0 - half, -r("psd.5a"), anode.x1 + half, l + r("psd.5a")));
    }
    let last = taps.len() - 1;
    for (k, tap) in taps.iter().enumerate() {
        cell.add("tap", *tap);
        let left = if k == 0 { r("nsd.5a") } else { space - half };
        let right = if k == last { r("nsd.5a") } else { space - half };
        cell.add("nsdm", Rect::new(tap.x0 - left, -r("nsd.5a"), tap.x1 + right, l + r("nsd.5a")));
    }

    // anode contacts: a row of licon across the top end, li and mcon over it
    let contact_top = l - r("licon.5c");
    let anode_row = (contact_top - rg.licon, contact_top);
    let mut anode_cuts = Vec::new();
    for anode in &anodes {
        let xs = cut_row(anode.x0 + rg.diff_enclosure, anode.x1 - rg.diff_enclosure, rg.licon, rg.licon_space, rg.grid);
        for x in &xs {
            cell.add("licon", Rect::new(*x, anode_row.0, x + rg.licon, anode_row.1));
        }
        let li = Rect::new(xs[0], anode_row.0 - rg.li_enclosure, xs[xs.len() - 1] + rg.licon, anode_row.1 + rg.li_enclosure);
        cell.add("li", li);
        for x in cut_row(li.x0, li.x1, rg.mcon, rg.mcon_space, rg.grid) {
            let cut = Rect::new(x, anode_row.0, x + rg.mcon, anode_row.0 + rg.mcon);
            cell.add("mcon", cut);
            anode_cuts.push(cut);
        }
    }

    // tap contacts: one licon at each end, licon.7 from it, and mcon at the bottom only
    // Magic's nwell.4 looks for a tap contact near every part of a long well, so the top
    // end gets licon and li too, under the anode bus but not joined to it.
    let tap_row = (r("licon.7"), r("licon.7") + rg.licon);
    let tap_top_row = (l - r("licon.7") - rg.licon, l - r("licon.7"));
    let mut tap_cuts = Vec::new();
    for tap in &taps {
        let x = tap.x0 + rg.down((tap_width - rg.licon) / 2);
        for (y0, y1) in [tap_row, tap_top_row] {
            cell.add("licon", Rect::new(x, y0, x + rg.licon, y1));
            cell.add("li", Rect::new(x, y0 - rg.li_enclosure, x + rg.licon, y1 + rg.li_enclosure));
        }
        let cut = Rect::new(x, tap_row.0, x + rg.mcon, tap_row.0 + rg.mcon);
        cell.add("mcon", cut);
        tap_cuts.push(cut);
    }

    // buses: met1 over each row of cuts, m1.5 past the outer cuts
    let bus_over = |cuts: &[Rect], y0: i64| {
        let x0 = cuts.iter().map(|c| c.x0).min().unwrap_or(0) - rg.met1_enclosure_end;
        let x1 = cuts.iter().map(|c| c.x1).max().unwrap_or(0) + rg.met1_enclosure_end;
        Rect::new(x0, y0, x1, y0 + tech.bus_width)
    };
    let anode_bus = bus_over(&anode_cuts, anode_row.0 - rg.met1_enclosure);
    let cathode_bus = bus_over(&tap_cuts, tap_row.0 + rg.mcon + rg.met1_enclosure - tech.bus_width);
    cell.add("met1", anode_bus);
    cell.add("met1", cathode_bus);

    // one well over every finger
    let fingers = Rect::new(0, 0, taps[last].x1, l);
    let well_enclosure = r("diff/tap.8").max(r("diff/tap.10"));
    let well = fingers.grow(well_enclosure, well_enclosure);
    cell.add("nwell", well);

    // p+ ring: diff/tap.11 from the well, psd.2 between its implant and the anodes', and
    // m1.2 from the buses
    let clearance = rg.up(
        r("diff/tap.11")
            .max(r("psd.2") + r("psd.5a") + rg.implant_enclosure - well_enclosure)
            .max(well.y0 - cathode_bus.y0 + rg.met1_space)
            .max(anode_bus.y1 + rg.met1_space - well.y1),
    );
    let ring_inner = well.grow(clearance, clearance);
    let ring_name = format!("guard_ring_ptap_{}x{}", ring_inner.width(), ring_inner.height());
    let ring = guard_ring::layout(tech, rg, &ring_name, ring_inner, Polarity::N);
    cell.instances.push(Instance { cell: ring_name, x: 0, y: 0, mirrored: false });
    let ring_outer = ring_inner.grow(tech.ring_width, tech.ring_width);

    let on_grid = |(x, y): (i64, i64)| (rg.down(x), rg.down(y));
    cell.label("met1_label", "anode", on_grid(anode_bus.centre()));
    cell.label("met1_label", "cathode", on_grid(cathode_bus.centre()));
    cell.label("met1_label", "vss", on_grid(((ring_outer.x0 + ring_outer.x1) / 2, ring_outer.y0 + tech.ring_width / 2)));

    let ports = PhotodiodePorts {
        anode: anode_bus,
        cathode: cathode_bus,
        anode_fingers: anodes,
        tap_fingers: taps,
        well,
        ring_outer,
    };
    (cell, ring, ports)
}

/// One diode a finger, each with the area and perimeter that the tiler draws, from
/// `anode` to `cathode`. `vss` is the ring, which the layout leaves to the substrate.
pub fn schematic(diode: &Photodiode) -> String {
    let (area, perimeter) = diode.finger_junction();
    let device = format!("{} area={} perim={}", diode.model, decimal(area, 6), decimal(perimeter, 3));
    let mut text = String::new();
    let _ = writeln!(
        text,
        "* {} anode fingers of {}, w={} l={} s={}",
        diode.fingers,
        diode.model,
        um(diode.w),
        um(diode.l),
        um(diode.s)
    );
    let _ = writeln!(text, ".subckt {} anode cathode vss", diode.name);
    for k in 1..=diode.fingers {
        let _ = writeln!(text, "XD{k} anode cathode {device}");
    }
    let _ = writeln!(text, ".ends {}", diode.name);
    text
}
