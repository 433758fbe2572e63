use std::fmt::Write as _;

use crate::cells::stage::StagePorts;
use crate::cells::{cf_mim, rf_string, stage};
use crate::design::Tia;
use crate::geom::{snap_down, snap_up, Cell, Instance, Rect};
use crate::tech::Tech;

/// Draws the TIA: the top cell first, then every array and ring cell once.
///
/// The stages stand in a row, each one's output joined on met1 across the channel to
/// the next one's input. R_F lies below the row and C_F below R_F. `in` leaves the
/// first stage's channel to the left and runs down on met2 to R_F's head and C_F's top
/// plate, and `out` leaves the last stage's channel to the right and runs across to R_F's
/// other head and down to C_F's bottom plate, so the two never cross. The stages, R_F and C_F
/// are copied into the top cell without their labels, so the only ports are the block's.
pub fn layout(tech: &Tech, tia: &Tia) -> Vec<Cell> {
    let r = |name| tech.rule(name);
    let up = |nm: i64| snap_up(nm, tech.grid);
    let down = |nm: i64| snap_down(nm, tech.grid);
    let track = tech.bus_width;
    let ring = tech.ring_width;
    let m2_space = r("m2.2");
    let implant = r("nsd.5a").max(r("psd.5a"));
    let gap = up(2 * implant + r("nsd.2").max(r("psd.2")));
    let well = r("diff/tap.10");

    // via landings, each enclosed alike on every side by the larger of its two rules
    let via1 = r("via.1a");
    let via1_metal = via1 + 2 * r("via.5a").max(r("m2.5"));
    let via2 = r("via2.1a");
    let via2_metal = via2 + 2 * r("via2.4").max(r("via2.5")).max(r("m3.4"));
    let via3 = r("via3.1");
    let via3_metal = via3 + 2 * r("via3.4").max(r("via3.5")).max(r("m4.3"));
    // two m3.1 on a side, which also holds m3.6's least area of 0.24 um2
    let met3_pad = 2 * r("m3.1");
    let column = via1_metal.max(via2_metal);

    let mut top = Cell::new(&tia.name);
    let mut subcells: Vec<Cell> = Vec::new();

    // stages in a row, the gap between them as between a stage's own columns
    let mut stages: Vec<StagePorts> = Vec::new();
    let mut x = 0;
    for stage in &tia.stages {
        let (cells, ports) = stage::draw(tech, stage);
        let left = ports.rings.iter().map(|r| r.x0).min().unwrap_or(0);
        let right = ports.rings.iter().map(|r| r.x1).max().unwrap_or(0);
        let dx = x - left;
        copy(&mut top, &cells[0], dx, 0);
        keep(&cells[1..], &mut subcells);
        x = right + dx + gap;
        stages.push(shifted(&ports, dx));
    }
    let channel = stages[0].channel;
    let row_x0 = 0;
    let row_x1 = x - gap;

    // each output across the channel to the next input, out below and in above
    for pair in stages.windows(2) {
        let (from, to) = (pair[0].out_track, pair[1].in_track);
        let right = pair[0].rings.iter().map(|r| r.x1).max().unwrap_or(0);
        let jog = down((right + pair[1].rings[0].x0.min(pair[1].rings[1].x0)) / 2 - track / 2);
        top.add("met1", Rect::new(from.x1, from.y0, jog + track, from.y1));
        top.add("met1", Rect::new(jog, from.y0, jog + track, to.y1));
        top.add("met1", Rect::new(jog, to.y0, to.x0, to.y1));

        // rails along the channel, and one n-well over both PMOS rows
        let ([_, _, load_n, load_p], [driver_n, driver_p, _, _]) = (pair[0].rings, pair[1].rings);
        top.add("met1", Rect::new(load_n.x1, -ring, driver_n.x0, 0));
        top.add("met1", Rect::new(load_p.x1, channel, driver_p.x0, channel + ring));
        let well_top = load_p.y1.min(driver_p.y1) + well;
        top.add("nwell", Rect::new(load_p.x1, channel - well, driver_p.x0, well_top));
    }

    // straps below the NMOS rings and above the PMOS rings, each ring reaching its own
    let strap = 2 * track;
    let nmos: Vec<Rect> = stages.iter().flat_map(|s| [s.rings[0], s.rings[2]]).collect();
    let pmos: Vec<Rect> = stages.iter().flat_map(|s| [s.rings[1], s.rings[3]]).collect();
    let low = nmos.iter().map(|r| r.y0).min().unwrap_or(0);
    let high = pmos.iter().map(|r| r.y1).max().unwrap_or(0);
    let vss = Rect::new(row_x0, low - strap, row_x1, low);
    let vdd = Rect::new(row_x0, high, row_x1, high + strap);
    top.add("met1", vss);
    top.add("met1", vdd);
    // a ring that stops short of its strap reaches it by a stub, as wide as the ring
    // where the notch beside a narrower one would break m1.2
    let m1_space = r("m1.2");
    let stub = |ring_outer: &Rect, y0: i64, y1: i64| {
        if y1 - y0 < m1_space {
            Rect::new(ring_outer.x0, y0, ring_outer.x1, y1)
        } else {
            let centre = down(ring_outer.centre().0);
            Rect::new(centre - track / 2, y0, centre - track / 2 + track, y1)
        }
    };
    for ring_outer in nmos.iter().filter(|r| r.y0 > low) {
        top.add("met1", stub(ring_outer, low, ring_outer.y0));
    }
    for ring_outer in pmos.iter().filter(|r| r.y1 < high) {
        top.add("met1", stub(ring_outer, ring_outer.y1, high));
    }

    // R_F under the vss strap, its ring on the strap
    let (string_cell, string_ring, string_ports) = rf_string::layout(tech, &tia.rf);
    let string_dx = row_x0 - string_ports.ring_outer.x0;
    let string_dy = vss.y0 - string_ports.ring_outer.y1;
    copy(&mut top, &string_cell, string_dx, string_dy);
    keep(&[string_ring], &mut subcells);
    let moved = |rect: &Rect, dx: i64, dy: i64| Rect::new(rect.x0 + dx, rect.y0 + dy, rect.x1 + dx, rect.y1 + dy);
    let head_a = moved(&string_ports.a, string_dx, string_dy);
    let head_b = moved(&string_ports.b, string_dx, string_dy);
    let string_bottom = string_ports.ring_outer.y0 + string_dy;

    // columns of in and out, outside the row on either side
    let in_x = row_x0 - up(column / 2 + m2_space);
    let out_x = row_x1 + up(column / 2 + m2_space);
    let centred = |x: i64, y: i64, side: i64| Rect::new(x - side / 2, y - side / 2, x - side / 2 + side, y - side / 2 + side);
    // a wire of the given width from one centre to another, covering both landings
    let between = |x0: i64, y0: i64, x1: i64, y1: i64, width: i64| centred(x0, y0, width).union(&centred(x1, y1, width));
    let centre_of = |rect: &Rect| (down(rect.centre().0), down(rect.centre().1));

    // C_F under R_F, far enough right of the in column for capm.2b
    let plates = tia.cf.as_ref().map(|capacitor| {
        let (mim_cell, mim_ports) = cf_mim::layout(tech, capacitor);
        let dx = in_x + up(met3_pad / 2 + r("capm.2b") + r("capm.3"));
        let dy = string_bottom - r("m3.2") - mim_cell.bbox().map(|b| b.y1).unwrap_or(0);
        copy(&mut top, &mim_cell, dx, dy);
        let top_plate = moved(&mim_ports.top, dx, dy);
        Plates { top: centre_of(&top_plate), top_x0: top_plate.x0, tab: centre_of(&moved(&mim_ports.bottom, dx, dy)) }
    });

    // a port's column: the via from its track, met2 down to `low`, and met2 across to
    // the R_F head at `head`
    let lead = |top: &mut Cell, x: i64, track_y: i64, low: i64, (head_x, head_y): (i64, i64)| {
        top.add("via", centred(x, track_y, via1));
        top.add("met2", between(x, low, x, track_y, column));
        top.add("met2", between(x, head_y, head_x, head_y, via1_metal));
        top.add("via", centred(head_x, head_y, via1));
        top.add("met1", centred(head_x, head_y, via1_metal));
    };

    // in: the first stage's track out to its column, down to R_F's head and C_F's plate
    let first = stages[0].in_track;
    let (_, in_y) = centre_of(&first);
    let (a_x, a_y) = centre_of(&head_a);
    let in_low = plates.as_ref().map(|p| p.top.1).unwrap_or(a_y).min(a_y);
    top.add("met1", Rect::new(in_x - via1_metal / 2, first.y0, first.x0, first.y1));
    lead(&mut top, in_x, in_y, in_low, (a_x, a_y));
    if let Some(plates) = &plates {
        let (_, stack_y) = plates.top;
        top.add("via2", centred(in_x, stack_y, via2));
        top.add("met3", centred(in_x, stack_y, met3_pad));
        top.add("via3", centred(in_x, stack_y, via3));
        top.add("met4", between(in_x, stack_y, plates.top_x0 + via3_metal / 2, stack_y, via3_metal));
    }

    // out: the last stage's track out to its column and across to R_F's head, then down
    // over R_F to C_F's tab, which keeps the long run to one wire. With one segment both
    // heads share a column, so out goes down its own column instead.
    let last = stages[stages.len() - 1].out_track;
    let (_, out_y) = centre_of(&last);
    let (b_x, b_y) = centre_of(&head_b);
    let drop_x = if b_x == a_x { out_x } else { b_x };
    let out_low = plates.as_ref().filter(|_| drop_x == out_x).map(|p| p.tab.1).unwrap_or(b_y).min(b_y);
    top.add("met1", Rect::new(last.x1, last.y0, out_x + via1_metal / 2, last.y1));
    lead(&mut top, out_x, out_y, out_low, (b_x, b_y));
    if let Some(plates) = &plates {
        let (tab_x, tab_y) = plates.tab;
        top.add("met2", between(drop_x, tab_y, drop_x, b_y, via2_metal));
        top.add("met2", between(tab_x, tab_y, drop_x, tab_y, via2_metal));
        top.add("via2", centred(tab_x, tab_y, via2));
    }

    // ports on metal
    top.label("met1_label", "in", centre_of(&first));
    top.label("met1_label", "out", centre_of(&last));
    top.label("met1_label", "vss", centre_of(&vss));
    top.label("met1_label", "vdd", centre_of(&vdd));

    let mut cells = vec![top];
    cells.extend(subcells);
    cells
}

/// Where C_F's plates are met: the centre and left edge of the top plate's met4, and
/// the centre of the bottom plate's tab.
struct Plates {
    top: (i64, i64),
    top_x0: i64,
    tab: (i64, i64),
}

/// Copies a cell's shapes and placements into `top`, moved by (dx, dy), without its labels.
fn copy(top: &mut Cell, cell: &Cell, dx: i64, dy: i64) {
    for shape in &cell.shapes {
        let r = shape.rect;
        top.add(shape.layer, Rect::new(r.x0 + dx, r.y0 + dy, r.x1 + dx, r.y1 + dy));
    }
    for instance in &cell.instances {
        top.instances.push(Instance { x: instance.x + dx, y: instance.y + dy, ..instance.clone() });
    }
}

/// Adds each cell that `subcells` does not hold yet.
fn keep(cells: &[Cell], subcells: &mut Vec<Cell>) {
    for cell in cells {
        if !subcells.iter().any(|c| c.name == cell.name) {
            subcells.push(cell.clone());
        }
    }
}

fn shifted(ports: &StagePorts, dx: i64) -> StagePorts {
    let moved = |r: &Rect| Rect::new(r.x0 + dx, r.y0, r.x1 + dx, r.y1);
    StagePorts {
        in_track: moved(&ports.in_track),
        out_track: moved(&ports.out_track),
        rings: ports.rings.map(|r| moved(&r)),
        channel: ports.channel,
    }
}

/// The whole TIA: each distinct stage with its arrays, R_F, C_F, then the chain.
///
/// C_F puts its bottom plate on `out`, because that plate carries the larger parasitic
/// and `out` is the low-impedance node.
pub fn schematic(tia: &Tia) -> String {
    let mut text = String::new();
    let mut written: Vec<&str> = Vec::new();
    for stage in &tia.stages {
        if !written.contains(&stage.name.as_str()) {
            text += &stage::schematic(stage);
            text.push('\n');
            written.push(&stage.name);
        }
    }
    text += &rf_string::schematic(&tia.rf);
    text.push('\n');
    if let Some(cf) = &tia.cf {
        text += &cf_mim::schematic(cf);
        text.push('\n');
    }

    let name = &tia.name;
    let _ = writeln!(text, "* {} inverter stages with shunt feedback", tia.stages.len());
    let _ = writeln!(text, ".subckt {name} in out vdd vss");
    text += &chain(tia);
    let _ = writeln!(text, ".ends {name}");
    text
}

/// The signal nodes of the chain, `in` first and `out` last.
pub fn nodes(tia: &Tia) -> Vec<String> {
    let count = tia.stages.len();
    (0..=count)
        .map(|k| match k {
            0 => "in".to_string(),
            k if k == count => "out".to_string(),
            k => format!("n{k}"),
        })
        .collect()
}

/// The instance lines inside the TIA's subcircuit: the stages, R_F and C_F.
pub fn chain(tia: &Tia) -> String {
    let node = nodes(tia);
    let mut text = String::new();
    for (k, stage) in tia.stages.iter().enumerate() {
        let _ = writeln!(text, "Xstage{} {} {} vdd vss {}", k + 1, node[k], node[k + 1], stage.name);
    }
    let _ = writeln!(text, "Xrf in out vss {}", tia.rf.name);
    if let Some(cf) = &tia.cf {
        let _ = writeln!(text, "Xcf in out {}", cf.name);
    }
    text
}
