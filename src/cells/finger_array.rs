use std::fmt::Write as _;

use crate::cells::guard_ring;
use crate::cells::Rules;
use crate::design::{um, Array};
use crate::geom::{cut_row, Cell, Instance, Rect};
use crate::tech::{Polarity, Tech};

/// Where the array's nets come out, for the levels above.
#[derive(Debug, Clone)]
pub struct ArrayPorts {
    pub drain: Rect,
    /// centres of the drain columns, which meet the drain bus
    pub drain_x: Vec<i64>,
    pub source: Rect,
    pub gate: Vec<Rect>,
    pub ring_inner: Rect,
    pub ring_outer: Rect,
}

/// Drain or source junction of one finger, in um2 and um.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Junction {
    pub area: f64,
    pub perimeter: f64,
}

/// The junction that one finger of width `w` (nm) owns in the array: half of each
/// diffusion region between two gates, which it shares with its neighbour. The
/// perimeter counts the gate edge, as the kit's models (permod = 1) expect.
pub fn junction(tech: &Tech, polarity: Polarity, w: i64) -> Junction {
    let gap = Rules::read(tech, polarity).contact_gap() as f64 / 1000.0;
    let w = w as f64 / 1000.0;
    Junction { area: w * gap / 2.0, perimeter: w + gap }
}

/// Draws a finger array and its guard ring: the array cell first, the ring cell second.
///
/// Fingers run vertically over one diffusion strip. Between each pair of gates the
/// diffusion is contacted to a met1 column; sources join a bus below the strip and
/// drains a bus above it, where the drain columns pass over the gate strap.
pub fn layout(tech: &Tech, array: &Array) -> (Cell, Cell, ArrayPorts) {
    let rules = Rules::read(tech, array.device.polarity);
    let rg = &rules;
    let (w, l, nf) = (array.w, array.l, array.nf);
    let mut cell = Cell::new(&array.name);

    // x of each gate, dummies at 0 and nf + 1
    let contact_gap = rg.contact_gap();
    let end = rg.up(rg.diff_extension.max(rg.licon_gate + rg.licon + rg.diff_enclosure));
    let pitch = l + contact_gap;
    let gate_x = |k: i64| end + k * pitch;
    // an odd multiple of the grid in L would put a centred contact half a grid off
    let gate_centre = |k: i64| gate_x(k) + rg.down(l / 2);
    let diff_x1 = gate_x(nf + 1) + l + end;
    let diff = Rect::new(0, 0, diff_x1, w);
    cell.add("diff", diff);

    // contact columns: region j lies between gate j and gate j + 1
    let region_centre = |j: i64| gate_x(j) + l + contact_gap / 2;
    let outer_left = end - rg.licon_gate - rg.licon / 2;
    let outer_right = diff_x1 - outer_left;
    let rows = cut_row(rg.diff_enclosure_end, w - rg.diff_enclosure_end, rg.licon, rg.licon_space, rg.grid);
    let contact_bottom = rows[0];
    let contact_top = rows[rows.len() - 1] + rg.licon;
    let li_bottom = contact_bottom - rg.li_enclosure;
    let li_top = contact_top + rg.li_enclosure;
    let mcon_rows = cut_row(li_bottom, li_top, rg.mcon, rg.mcon_space, rg.grid);
    let column_bottom = mcon_rows[0] - rg.met1_enclosure_end;
    let column_top = mcon_rows[mcon_rows.len() - 1] + rg.mcon + rg.met1_enclosure_end;
    let column_half = rg.mcon / 2 + rg.met1_enclosure;

    let contact_column = |cell: &mut Cell, x: i64| {
        for y in &rows {
            cell.add("licon", Rect::new(x - rg.licon / 2, *y, x - rg.licon / 2 + rg.licon, y + rg.licon));
        }
        cell.add("li", Rect::new(x - rg.licon / 2, li_bottom, x - rg.licon / 2 + rg.licon, li_top));
    };
    for j in 0..=nf {
        contact_column(&mut cell, region_centre(j));
    }
    contact_column(&mut cell, outer_left);
    contact_column(&mut cell, outer_right);

    // gate strap above the strip
    let pad_half = tech.gate_pad / 2;
    let strap_y = rg.up(
        (w + rg.poly_contact_to_diff)
            .max(li_top + rg.li_space)
            .max(contact_top + rg.npc_to_contact + rg.npc_enclosure)
            .max(column_top + rg.met1_space + rg.met1_enclosure_end),
    );
    let strap = Rect::new(0, strap_y, 0, strap_y + rg.licon);
    let sources: Vec<i64> = (0..=nf).step_by(2).map(region_centre).collect();
    let drains: Vec<i64> = (1..=nf).step_by(2).map(region_centre).collect();

    for k in 1..=nf {
        let x = gate_centre(k);
        cell.add("poly", Rect::new(gate_x(k), -rg.poly_endcap, gate_x(k) + l, strap.y1 + rg.poly_enclosure));
        cell.add("licon", Rect::new(x - rg.licon / 2, strap.y0, x - rg.licon / 2 + rg.licon, strap.y1));
    }
    cell.add(
        "poly",
        Rect::new(gate_x(1), strap.y0 - rg.poly_enclosure, gate_x(nf) + l, strap.y1 + rg.poly_enclosure),
    );
    cell.add(
        "npc",
        Rect::new(
            gate_centre(1) - rg.licon / 2 - rg.npc_enclosure,
            strap.y0 - rg.npc_enclosure,
            gate_centre(nf) + rg.licon / 2 + rg.npc_enclosure,
            strap.y1 + rg.npc_enclosure,
        ),
    );
    let strap_x0 = (gate_centre(1) - rg.licon / 2 - rg.li_enclosure).min(sources[0] - rg.mcon / 2);
    let strap_x1 = (gate_centre(nf) + rg.licon / 2 + rg.li_enclosure).max(sources[sources.len() - 1] - rg.mcon / 2 + rg.mcon);
    cell.add("li", Rect::new(strap_x0, strap.y0, strap_x1, strap.y1));

    let mut gate_pads = Vec::new();
    for x in &sources {
        cell.add("mcon", Rect::new(x - rg.mcon / 2, strap.y0, x - rg.mcon / 2 + rg.mcon, strap.y1));
        let pad = Rect::new(
            x - pad_half,
            strap.y0 - rg.met1_enclosure_end,
            x - pad_half + tech.gate_pad,
            strap.y1 + rg.met1_enclosure_end,
        );
        cell.add("met1", pad);
        gate_pads.push(pad);
    }

    // drain bus above the gate pads, source bus below the strip
    let drain_bus_y0 = gate_pads[0].y1 + rg.met1_space;
    let drain_bus = Rect::new(
        drains.first().copied().unwrap_or(0) - column_half,
        drain_bus_y0,
        drains.last().copied().unwrap_or(0) + column_half,
        drain_bus_y0 + tech.bus_width,
    );
    let source_bus_y1 = column_bottom - rg.met1_space;
    let source_bus = Rect::new(
        sources[0] - column_half,
        source_bus_y1 - tech.bus_width,
        sources[sources.len() - 1] + column_half,
        source_bus_y1,
    );
    cell.add("met1", drain_bus);
    cell.add("met1", source_bus);

    for (j, x) in (0..=nf).map(|j| (j, region_centre(j))) {
        for y in &mcon_rows {
            cell.add("mcon", Rect::new(x - rg.mcon / 2, *y, x - rg.mcon / 2 + rg.mcon, y + rg.mcon));
        }
        let (y0, y1) = if j % 2 == 0 { (source_bus.y0, column_top) } else { (column_bottom, drain_bus.y1) };
        cell.add("met1", Rect::new(x - column_half, y0, x + column_half, y1));
    }

    // dummy gates, tied with the outer diffusion to the ring through li
    let dummy_contact_top = rg.down(
        (-rg.poly_contact_to_diff)
            .min(li_bottom - rg.li_space)
            .min(contact_bottom - rg.npc_to_contact - rg.npc_enclosure),
    );
    let dummy_contact = Rect::new(0, dummy_contact_top - rg.licon, 0, dummy_contact_top);
    let dummy_poly_bottom = dummy_contact.y0 - rg.poly_enclosure_end.max(rg.poly_enclosure);

    // ring clearances: diffusion, implants, poly, poly contacts and the source bus
    let clearance = rg.up(rg.diff_to_tap.max(2 * rg.implant_enclosure));
    let ring_bottom = rg.down(
        (-clearance)
            .min(dummy_poly_bottom - rg.poly_to_tap)
            .min(dummy_contact.y0 - rg.poly_contact_to_tap)
            .min(source_bus.y0 - rg.met1_space),
    );
    let ring_top = rg.up(
        (w + clearance)
            .max(strap.y1 + rg.poly_enclosure + rg.poly_to_tap)
            .max(strap.y1 + rg.poly_contact_to_tap)
            .max(drain_bus.y1 + rg.met1_space),
    );
    let ring_inner = Rect::new(-clearance, ring_bottom, diff_x1 + clearance, ring_top);

    for (k, outer) in [(0, outer_left), (nf + 1, outer_right)] {
        let x = gate_centre(k);
        cell.add("poly", Rect::new(gate_x(k), dummy_poly_bottom, gate_x(k) + l, w + rg.poly_endcap));
        cell.add("licon", Rect::new(x - rg.licon / 2, dummy_contact.y0, x - rg.licon / 2 + rg.licon, dummy_contact.y1));
        cell.add(
            "npc",
            Rect::new(
                x - rg.licon / 2 - rg.npc_enclosure,
                dummy_contact.y0 - rg.npc_enclosure,
                x - rg.licon / 2 + rg.licon + rg.npc_enclosure,
                dummy_contact.y1 + rg.npc_enclosure,
            ),
        );
        let reach = rg.licon / 2 + rg.li_enclosure;
        let (x0, x1) = if outer < x {
            (outer - rg.licon / 2, x + reach)
        } else {
            (x - reach, outer - rg.licon / 2 + rg.licon)
        };
        // down into the ring's li, so the tie joins it without a notch
        cell.add("li", Rect::new(x0, ring_bottom - tech.ring_width / 2, x1, dummy_contact.y1));
        cell.add("li", Rect::new(outer - rg.licon / 2, ring_bottom - tech.ring_width / 2, outer - rg.licon / 2 + rg.licon, li_top));
    }

    // implant and threshold adjust over the strip
    let implant = match array.device.polarity {
        Polarity::N => "nsdm",
        Polarity::P => "psdm",
    };
    cell.add(implant, diff.grow(rg.implant_enclosure, rg.implant_enclosure));
    cell.add("lvtn", Rect::new(0, -rg.lvtn_enclosure, diff_x1, w + rg.lvtn_enclosure));

    let ring_name = format!(
        "guard_ring_{}_{}x{}",
        match array.device.polarity {
            Polarity::N => "ptap",
            Polarity::P => "ntap",
        },
        ring_inner.width(),
        ring_inner.height()
    );
    let ring = guard_ring::layout(tech, &rules, &ring_name, ring_inner, array.device.polarity);
    cell.instances.push(Instance { cell: ring_name, x: 0, y: 0, mirrored: false });
    let ring_outer = ring_inner.grow(tech.ring_width, tech.ring_width);

    let on_grid = |(x, y): (i64, i64)| (rg.down(x), rg.down(y));
    cell.label("met1_label", "d", on_grid(drain_bus.centre()));
    cell.label("met1_label", "g", on_grid(gate_pads[0].centre()));
    cell.label("met1_label", "s", on_grid(source_bus.centre()));
    cell.label("met1_label", "b", on_grid(((ring_outer.x0 + ring_outer.x1) / 2, ring_outer.y0 + tech.ring_width / 2)));

    let ports = ArrayPorts { drain: drain_bus, drain_x: drains, source: source_bus, gate: gate_pads, ring_inner, ring_outer };
    (cell, ring, ports)
}


/// The schematic of one finger array: each finger and each dummy is its own device.
///
/// Region j of the strip lies between gate j and gate j + 1; even regions are the
/// source and odd ones the drain. The dummies join the outer diffusion and their
/// gates to the bulk, as the layout ties them to the ring. Every device, dummies
/// included, carries the junction of its half of each shared region.
pub fn schematic(array: &Array) -> String {
    let region = |j: i64| if j % 2 == 0 { "s" } else { "d" };
    let model = &array.device.model;
    let size = format!("w={} l={}", um(array.w), um(array.l));

    // Plain numbers only, because ngspice can bin a model differently when a value is
    // an expression. Seven places keep every area on the 5 nm grid exact.
    let area = decimal(array.junction.area, 7);
    let perimeter = decimal(array.junction.perimeter, 3);
    let device = format!("{size} ad={area} as={area} pd={perimeter} ps={perimeter}");

    let mut text = String::new();
    let _ = writeln!(text, "* {} fingers of {}, {}", array.nf, array.device.name, size);
    let _ = writeln!(text, ".subckt {} d g s b", array.name);
    for k in 0..array.nf {
        let _ = writeln!(text, "XM{} {} g {} b {model} {device}", k + 1, region(k + 1), region(k));
    }
    let _ = writeln!(text, "XDL {} b b b {model} {device}", region(0));
    let _ = writeln!(text, "XDR {} b b b {model} {device}", region(array.nf));
    let _ = writeln!(text, ".ends {}", array.name);
    text
}

/// A number with at most `places` decimals and no trailing zeros.
pub(crate) fn decimal(value: f64, places: usize) -> String {
    let text = format!("{value:.places$}");
    text.trim_end_matches('0').trim_end_matches('.').to_string()
}
