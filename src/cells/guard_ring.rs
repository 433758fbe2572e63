use crate::cells::Rules;
use crate::geom::{cut_row, Cell, Rect};
use crate::tech::{Polarity, Tech};

/// A tap ring around `inner`, contacted all round to met1: p+ in the substrate, or n+ in an n-well.
pub fn layout(tech: &Tech, rg: &Rules, name: &str, inner: Rect, polarity: Polarity) -> Cell {
    let mut cell = Cell::new(name);
    let width = tech.ring_width;
    let outer = inner.grow(width, width);
    let sides = [
        Rect::new(outer.x0, outer.y0, outer.x1, inner.y0),
        Rect::new(outer.x0, inner.y1, outer.x1, outer.y1),
        Rect::new(outer.x0, inner.y0, inner.x0, inner.y1),
        Rect::new(inner.x1, inner.y0, outer.x1, inner.y1),
    ];
    let implant = match polarity {
        Polarity::N => "psdm",
        Polarity::P => "nsdm",
    };
    for side in &sides {
        cell.add("tap", *side);
        cell.add("li", *side);
        cell.add("met1", *side);
        cell.add(implant, side.grow(rg.implant_enclosure, rg.implant_enclosure));
    }

    // cuts: full length on the horizontal sides, between those rows on the vertical ones
    let across = |lo: i64, hi: i64, cut: i64| lo + rg.down((hi - lo - cut) / 2);
    let mut cuts = |layer: &'static str, cut: i64, space: i64, end: i64| {
        let side_edge = (width - cut) / 2;
        for (y0, y1) in [(outer.y0, inner.y0), (inner.y1, outer.y1)] {
            let y = across(y0, y1, cut);
            for x in cut_row(outer.x0 + end, outer.x1 - end, cut, space, rg.grid) {
                cell.add(layer, Rect::new(x, y, x + cut, y + cut));
            }
        }
        let first = inner.y0 - side_edge + space;
        let last = inner.y1 + side_edge - space;
        for (x0, x1) in [(outer.x0, inner.x0), (inner.x1, outer.x1)] {
            let x = across(x0, x1, cut);
            for y in cut_row(first, last, cut, space, rg.grid) {
                cell.add(layer, Rect::new(x, y, x + cut, y + cut));
            }
        }
    };
    cuts("licon", rg.licon, rg.licon_space, rg.tap_enclosure_end);
    cuts("mcon", rg.mcon, rg.mcon_space, rg.met1_enclosure_end);

    if polarity == Polarity::P {
        cell.add("nwell", outer.grow(rg.nwell_tap_enclosure, rg.nwell_tap_enclosure));
    }
    cell
}
