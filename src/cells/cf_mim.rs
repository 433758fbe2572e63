use std::fmt::Write as _;

use crate::design::{um, MimCapacitor};
use crate::geom::{cut_row, snap_down, Cell, Rect};
use crate::tech::Tech;

/// Where the capacitor's plates come out, for the levels above.
#[derive(Debug, Clone)]
pub struct MimPorts {
    /// met4 over the top plate
    pub top: Rect,
    /// the met3 tab beside the plate
    pub bottom: Rect,
}

/// Draws one MIM capacitor: capm of w by l on its met3 bottom plate, the top plate
/// contacted by a via3 array to met4, and the bottom plate led out on met3 to a tab
/// on the right, where it is labelled.
pub fn layout(tech: &Tech, capacitor: &MimCapacitor) -> (Cell, MimPorts) {
    let r = |name| tech.rule(name);
    let mut cell = Cell::new(&capacitor.name);

    let plate = Rect::new(0, 0, capacitor.w, capacitor.l);
    cell.add("capm", plate);

    // top plate contacts, capm.4 inside the plate
    let via = r("via3.1");
    let inset = r("capm.4");
    let xs = cut_row(plate.x0 + inset, plate.x1 - inset, via, r("via3.2"), tech.grid);
    let ys = cut_row(plate.y0 + inset, plate.y1 - inset, via, r("via3.2"), tech.grid);
    for x in &xs {
        for y in &ys {
            cell.add("via3", Rect::new(*x, *y, x + via, y + via));
        }
    }
    let enclosure = r("m4.3");
    let top = Rect::new(xs[0] - enclosure, ys[0] - enclosure, xs[xs.len() - 1] + via + enclosure, ys[ys.len() - 1] + via + enclosure);
    cell.add("met4", top);

    // bottom plate and its tab
    let bottom_plate = plate.grow(r("capm.3"), r("capm.3"));
    let tab_width = r("m3.1").max(capacitor.l.min(2 * r("m3.1")));
    // snapped, because on a side of an odd number of grid steps the centre is half a step off
    let tab_y = plate.y0 + snap_down((plate.height() - tab_width) / 2, tech.grid);
    let tab = Rect::new(bottom_plate.x1, tab_y, bottom_plate.x1 + 2 * r("m3.1"), tab_y + tab_width);
    cell.add("met3", bottom_plate);
    cell.add("met3", tab);

    let down = |value: i64| snap_down(value, tech.grid);
    cell.label("met4_label", "top", (down(top.centre().0), down(top.centre().1)));
    cell.label("met3_label", "bottom", (down(tab.centre().0), down(tab.centre().1)));
    (cell, MimPorts { top, bottom: tab })
}

/// One MIM capacitor, its top plate (c0) on `top` and its bottom plate (c1) on `bottom`.
pub fn schematic(capacitor: &MimCapacitor) -> String {
    let size = format!("w={} l={}", um(capacitor.w), um(capacitor.l));
    let mut text = String::new();
    let _ = writeln!(text, "* {}, {size}", capacitor.model);
    let _ = writeln!(text, ".subckt {} top bottom", capacitor.name);
    let _ = writeln!(text, "XC1 top bottom {} {size}", capacitor.model);
    let _ = writeln!(text, ".ends {}", capacitor.name);
    text
}
