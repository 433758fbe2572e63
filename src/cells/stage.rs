use std::fmt::Write as _;

use crate::cells::finger_array::{self, ArrayPorts};
use crate::design::Stage;
use crate::geom::{snap_down, snap_up, Cell, Instance, Rect};
use crate::tech::Tech;

/// Where a stage's nets and rings lie in its own coordinates, for the levels above.
#[derive(Debug, Clone)]
pub struct StagePorts {
    pub in_track: Rect,
    pub out_track: Rect,
    /// outer edges of the rings of the driver's NMOS and PMOS and the load's NMOS and PMOS
    pub rings: [Rect; 4],
    /// height of the routing channel, which runs from y = 0 up
    pub channel: i64,
}

/// Draws a stage: the top cell first, then each array cell and each ring cell once.
pub fn layout(tech: &Tech, stage: &Stage) -> Vec<Cell> {
    draw(tech, stage).0
}

/// The stage's cells, as `layout` gives them, and where its nets and rings lie.
///
/// The NMOS arrays sit below a routing channel and the PMOS arrays, mirrored, above it,
/// so every gate strap and drain bus faces the channel. The driver is on the left and
/// the load on the right. Gates and drains rise on met2 to two met1 tracks in the
/// channel, `out` below and `in` above, and each source bus is joined on met1 to its
/// ring, which carries the rail.
pub fn draw(tech: &Tech, stage: &Stage) -> (Vec<Cell>, StagePorts) {
    let r = |name| tech.rule(name);
    let up = |nm: i64| snap_up(nm, tech.grid);
    let down = |nm: i64| snap_down(nm, tech.grid);
    let via = r("via.1a");
    let via_end = r("via.5a").max(r("m2.5"));
    let track = tech.bus_width;
    let m1_space = r("m1.2");
    let implant = r("nsd.5a").max(r("psd.5a"));

    let [driver_n, driver_p, load_n, load_p] = stage.arrays().map(|array| {
        let (mut cell, ring, ports) = finger_array::layout(tech, array);
        // the stage labels its own ports, so the arrays' labels would only add nets
        cell.labels.clear();
        (cell, ring, ports)
    });

    // channel: two tracks, wide enough for the n-well edge and the implants
    let channel = up((3 * m1_space + 2 * track)
        .max(r("diff/tap.10") + r("diff/tap.11"))
        .max(2 * implant));
    let out_track_y = m1_space;
    let in_track_y = 2 * m1_space + track;

    // columns: the driver's arrays share an x, and so do the load's, so their gate and
    // drain columns line up; the gap keeps the rings' implants apart
    let gap = up(2 * implant + r("nsd.2").max(r("psd.2")));
    let outer = |drawn: &(Cell, Cell, ArrayPorts)| drawn.2.ring_outer;
    let driver_x = -outer(&driver_n).x0.min(outer(&driver_p).x0);
    let driver_right = driver_x + outer(&driver_n).x1.max(outer(&driver_p).x1);
    let load_x = driver_right + gap - outer(&load_n).x0.min(outer(&load_p).x0);

    let place_n = |drawn: &(Cell, Cell, ArrayPorts), x: i64| Instance {
        cell: drawn.0.name.clone(),
        x,
        y: -drawn.2.ring_outer.y1,
        mirrored: false,
    };
    let place_p = |drawn: &(Cell, Cell, ArrayPorts), x: i64| Instance {
        cell: drawn.0.name.clone(),
        x,
        y: channel + drawn.2.ring_outer.y1,
        mirrored: true,
    };
    let placed = [
        (&driver_n, place_n(&driver_n, driver_x), Net::In),
        (&driver_p, place_p(&driver_p, driver_x), Net::In),
        (&load_n, place_n(&load_n, load_x), Net::Out),
        (&load_p, place_p(&load_p, load_x), Net::Out),
    ];

    let mut top = Cell::new(&stage.name);
    let track_via = |x: i64, track_y: i64| Rect::centred(x, track_y + track / 2, via, via);
    let mut risers: Vec<(i64, Net)> = Vec::new();

    for (drawn, instance, gate_net) in &placed {
        let ports = &drawn.2;

        // source bus to its ring
        let source = ports.source;
        top.add("met1", Rect::new(source.x0, ports.ring_outer.y0, source.x1, source.y0).placed(instance));

        // the gate pad is as tall as the contact rules allow, so the via sits off
        // centre with the full enclosure on the side away from the diffusion
        let pad = ports.gate[0];
        let gate_x = pad.centre().0;
        let gate_via = Rect::new(gate_x - via / 2, pad.y1 - r("via.5a") - via, gate_x - via / 2 + via, pad.y1 - r("via.5a"));

        // the drain bus is widened around its via
        let drain_x = ports.drain_x[0];
        let drain_y = down(ports.drain.centre().1 - via / 2);
        let drain_via = Rect::new(drain_x - via / 2, drain_y, drain_x - via / 2 + via, drain_y + via);
        top.add("met1", drain_via.grow(r("via.5a"), r("via.5a")).placed(instance));

        for (array_via, net) in [(gate_via, *gate_net), (drain_via, Net::Out)] {
            let array_via = array_via.placed(instance);
            let x = array_via.x0 + via / 2;
            let track_y = match net {
                Net::Out => out_track_y,
                Net::In => in_track_y,
            };
            let landing = track_via(x, track_y);
            top.add("via", array_via);
            top.add("met2", array_via.union(&landing).grow(via_end, via_end));
            risers.push((x, net));
        }
    }

    // tracks, each only as long as its risers need, to keep the nodes small
    let mut tracks = Vec::new();
    for (net, track_y, name) in [
        (Net::Out, out_track_y, "out"),
        (Net::In, in_track_y, "in"),
    ] {
        let mut xs: Vec<i64> = risers.iter().filter(|(_, n)| *n == net).map(|(x, _)| *x).collect();
        xs.sort();
        xs.dedup();
        let half = via / 2 + via_end;
        let bar = Rect::new(xs[0] - half, track_y, xs[xs.len() - 1] + half, track_y + track);
        top.add("met1", bar);
        for x in xs {
            top.add("via", track_via(x, track_y));
        }
        top.label("met1_label", name, (down(bar.centre().0), down(bar.centre().1)));
        tracks.push(bar);
    }

    // rails: the two rings of a row are joined on met1 along the channel, and the
    // n-wells of the PMOS row are filled into one
    let ring = tech.ring_width;
    let rings: Vec<Rect> = placed.iter().map(|(drawn, instance, _)| drawn.2.ring_outer.placed(instance)).collect();
    let (ring_dn, ring_dp, ring_ln, ring_lp) = (rings[0], rings[1], rings[2], rings[3]);
    top.add("met1", Rect::new(ring_dn.x1, -ring, ring_ln.x0, 0));
    top.add("met1", Rect::new(ring_dp.x1, channel, ring_lp.x0, channel + ring));
    let well = r("diff/tap.10");
    let well_top = ring_dp.y1.min(ring_lp.y1) + well;
    top.add("nwell", Rect::new(ring_dp.x1, channel - well, ring_lp.x0, well_top));

    let side = |x0: i64, x1: i64, y: i64| (down((x0 + x1) / 2), y);
    top.label("met1_label", "vss", side(ring_dn.x0, ring_dn.x1, ring_dn.y0 + ring / 2));
    top.label("met1_label", "vdd", side(ring_dp.x0, ring_dp.x1, ring_dp.y1 - ring / 2));

    let ports = StagePorts { in_track: tracks[1], out_track: tracks[0], rings: [ring_dn, ring_dp, ring_ln, ring_lp], channel };
    let mut cells = vec![top];
    for (drawn, instance, _) in placed {
        cells[0].instances.push(instance);
        for cell in [&drawn.0, &drawn.1] {
            if !cells.iter().any(|c| c.name == cell.name) {
                cells.push(cell.clone());
            }
        }
    }
    (cells, ports)
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
enum Net {
    In,
    Out,
}

/// The stage's schematic: its four arrays, then the stage that joins them.
pub fn schematic(stage: &Stage) -> String {
    let mut text = String::new();
    for array in stage.arrays() {
        text += &finger_array::schematic(array);
        text.push('\n');
    }
    let name = &stage.name;
    let _ = writeln!(text, "* self-biased inverter with its diode-connected load");
    let _ = writeln!(text, ".subckt {name} in out vdd vss");
    let _ = writeln!(text, "Xdriver_n out in vss vss {}", stage.driver_n.name);
    let _ = writeln!(text, "Xdriver_p out in vdd vdd {}", stage.driver_p.name);
    let _ = writeln!(text, "Xload_n out out vss vss {}", stage.load_n.name);
    let _ = writeln!(text, "Xload_p out out vdd vdd {}", stage.load_p.name);
    let _ = writeln!(text, ".ends {name}");
    text
}
