use std::fmt;
use std::path::Path;

use lef21::{
    LefDbuPerMicron, LefDecimal, LefForeign, LefGeometry, LefLayerGeometries, LefLibrary, LefMacro, LefMacroClass,
    LefPin, LefPinDirection, LefPinUse, LefPoint, LefPort, LefShape, LefUnits,
};

use crate::error::Error;
use crate::geom::{Cell, Instance, Label, Rect, Shape};

/// Our metal layers and their names in the kit's LEF, from the bottom up.
pub const METALS: &[(&str, &str)] =
    &[("li", "li1"), ("met1", "met1"), ("met2", "met2"), ("met3", "met3"), ("met4", "met4")];

/// Cuts between metals, which go under OBS with them.
pub const CUTS: &[(&str, &str)] = &[("via", "via"), ("via2", "via2"), ("via3", "via3")];

/// Ports whose net is a supply by its name alone. A finger array's `b` is not among
/// them, because a PMOS array's ring is its n-well.
const SUPPLIES: &[(&str, LefPinUse)] =
    &[("vdd", LefPinUse::Power), ("vss", LefPinUse::Ground), ("sub", LefPinUse::Ground)];

/// A cell whose abstract cannot be written.
#[derive(Debug, Clone, PartialEq)]
pub struct AbstractError {
    pub cell: String,
    pub message: String,
}

impl AbstractError {
    fn new(cell: &str, message: impl Into<String>) -> AbstractError {
        AbstractError { cell: cell.to_string(), message: message.into() }
    }
}

impl fmt::Display for AbstractError {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        write!(f, "cell {}: {}", self.cell, self.message)
    }
}

impl std::error::Error for AbstractError {}

/// Every shape of `cells[0]` and of the subcells it places, in its own coordinates.
pub fn flatten(cells: &[Cell]) -> Result<Vec<Shape>, AbstractError> {
    let top = cells.first().ok_or_else(|| AbstractError::new("", "the list of cells is empty"))?;
    let mut shapes = Vec::new();
    let origin = Instance { cell: top.name.clone(), x: 0, y: 0, mirrored: false };
    place(cells, top, &origin, &mut vec![top.name.as_str()], &mut shapes)?;
    Ok(shapes)
}

fn place<'a>(
    cells: &'a [Cell],
    cell: &'a Cell,
    at: &Instance,
    parents: &mut Vec<&'a str>,
    shapes: &mut Vec<Shape>,
) -> Result<(), AbstractError> {
    shapes.extend(cell.shapes.iter().map(|s| Shape { layer: s.layer, rect: s.rect.placed(at) }));
    for instance in &cell.instances {
        let sub = cells.iter().find(|c| c.name == instance.cell).ok_or_else(|| {
            AbstractError::new(&cell.name, format!("it places {}, which is not among its cells", instance.cell))
        })?;
        if parents.contains(&sub.name.as_str()) {
            return Err(AbstractError::new(&cell.name, format!("{} places itself", sub.name)));
        }

        // mirrored about x first, then shifted, as in the GDS
        let flip = if at.mirrored { -1 } else { 1 };
        let nested = Instance {
            cell: sub.name.clone(),
            x: at.x + instance.x,
            y: at.y + flip * instance.y,
            mirrored: at.mirrored != instance.mirrored,
        };
        parents.push(&sub.name);
        place(cells, sub, &nested, parents, shapes)?;
        parents.pop();
    }
    Ok(())
}

/// Rectangles that overlap or share an edge, but not those that meet only at a corner.
fn connected(a: &Rect, b: &Rect) -> bool {
    let x = a.x1.min(b.x1) - a.x0.max(b.x0);
    let y = a.y1.min(b.y1) - a.y0.max(b.y0);
    x >= 0 && y >= 0 && (x > 0 || y > 0)
}

fn holds(rect: &Rect, label: &Label) -> bool {
    rect.x0 <= label.x && label.x <= rect.x1 && rect.y0 <= label.y && label.y <= rect.y1
}

/// Indices of the rectangles joined to any of `seeds` through a chain of connected ones.
fn joined(rects: &[Rect], seeds: Vec<usize>) -> Vec<usize> {
    let mut found = vec![false; rects.len()];
    let mut stack = seeds;
    while let Some(index) = stack.pop() {
        if found[index] {
            continue;
        }
        found[index] = true;
        stack.extend((0..rects.len()).filter(|&other| !found[other] && connected(&rects[index], &rects[other])));
    }
    (0..rects.len()).filter(|&index| found[index]).collect()
}

/// The metal under a port label's layer, or None for a layer that holds no ports.
fn port_metal(layer: &str) -> Option<&str> {
    layer.strip_suffix("_label")
}

fn lef_name(table: &[(&str, &'static str)], layer: &str) -> Option<&'static str> {
    table.iter().find(|(ours, _)| *ours == layer).map(|(_, lef)| *lef)
}

/// The abstract of `cells[0]`: a CLASS BLOCK macro of the flattened cell, with a PIN
/// on each port's own metal and all other metal under OBS.
///
/// The geometry keeps the cell's own coordinates, so it lies over the GDS as drawn.
/// ORIGIN moves the lower-left corner of the bounding box to 0,0 when the macro is
/// placed, and FOREIGN gives that corner's offset from the GDS cell's origin.
pub fn block(cells: &[Cell]) -> Result<LefMacro, AbstractError> {
    let shapes = flatten(cells)?;
    let top = &cells[0];
    let name = top.name.as_str();
    let bounds = shapes
        .iter()
        .map(|s| s.rect)
        .reduce(|a, b| a.union(&b))
        .ok_or_else(|| AbstractError::new(name, "it draws no shapes"))?;

    // ports in the order of their first label
    let mut ports: Vec<(&str, &str)> = Vec::new();
    for label in &top.labels {
        let Some(metal) = port_metal(label.layer) else { continue };
        if lef_name(METALS, metal).is_none() {
            let message = format!("the port {} is labelled on {}, and {metal} is no metal of the LEF", label.text, label.layer);
            return Err(AbstractError::new(name, message));
        }
        match ports.iter().find(|(text, _)| *text == label.text) {
            Some((_, other)) if *other != metal => {
                let message = format!("the port {} is labelled on both {other} and {metal}", label.text);
                return Err(AbstractError::new(name, message));
            }
            Some(_) => {}
            None => ports.push((&label.text, metal)),
        }
    }
    if ports.is_empty() {
        return Err(AbstractError::new(name, "it has no port label, so its abstract would have no PIN"));
    }

    // each port's metal, grown from its labels across touching shapes of the same layer
    let mut taken = vec![false; shapes.len()];
    let mut found: Vec<(&str, &str, Vec<usize>)> = Vec::new();
    for (port, metal) in &ports {
        let indices: Vec<usize> = (0..shapes.len()).filter(|&i| shapes[i].layer == *metal).collect();
        let rects: Vec<Rect> = indices.iter().map(|&i| shapes[i].rect).collect();
        let mut seeds = Vec::new();
        for label in top.labels.iter().filter(|l| l.text == *port && port_metal(l.layer) == Some(*metal)) {
            let held: Vec<usize> = (0..rects.len()).filter(|&k| holds(&rects[k], label)).collect();
            if held.is_empty() {
                let (x, y) = (um(label.x), um(label.y));
                let message = format!("the port {port} is labelled at ({x}, {y}) um on {}, where no {metal} is drawn", label.layer);
                return Err(AbstractError::new(name, message));
            }
            seeds.extend(held);
        }
        let members: Vec<usize> = joined(&rects, seeds).into_iter().map(|k| indices[k]).collect();
        if let Some(shared) = members.iter().find(|&&i| taken[i]) {
            let other = found.iter().find(|(_, _, theirs)| theirs.contains(shared)).map_or("", |(p, _, _)| *p);
            return Err(AbstractError::new(name, format!("the ports {other} and {port} are on the same piece of {metal}")));
        }
        for &i in &members {
            taken[i] = true;
        }
        found.push((port, metal, members));
    }

    let pins = found
        .into_iter()
        .map(|(port, metal, members)| {
            let rects: Vec<Rect> = members.iter().map(|&i| shapes[i].rect).collect();
            let layer = geometries(lef_name(METALS, metal).expect("a metal of the LEF"), &rects);
            let use_ = SUPPLIES.iter().find(|(net, _)| *net == port).map_or(LefPinUse::Signal, |(_, u)| *u);
            LefPin {
                name: port.to_string(),
                ports: vec![LefPort { class: None, layers: vec![layer] }],
                direction: Some(LefPinDirection::Inout),
                use_: Some(use_),
                ..Default::default()
            }
        })
        .collect();

    // everything else on the metals and their cuts
    let mut obs = Vec::new();
    for (layer, lef) in METALS.iter().chain(CUTS) {
        let rects: Vec<Rect> = shapes
            .iter()
            .enumerate()
            .filter(|(i, s)| s.layer == *layer && !taken[*i])
            .map(|(_, s)| s.rect)
            .collect();
        if !rects.is_empty() {
            obs.push(geometries(lef, &rects));
        }
    }

    // Both offsets are written, because KLayout places the GDS by FOREIGN's and the LEF
    // geometry by ORIGIN's. With only ORIGIN, a placed GDS lands off its abstract.
    let corner = LefPoint::new(decimal(bounds.x0), decimal(bounds.y0));
    Ok(LefMacro {
        name: name.to_string(),
        class: Some(LefMacroClass::Block { tp: None }),
        foreign: Some(LefForeign { cell_name: name.to_string(), pt: Some(corner), orient: None }),
        origin: Some(LefPoint::new(decimal(-bounds.x0), decimal(-bounds.y0))),
        size: Some((decimal(bounds.width()), decimal(bounds.height()))),
        pins,
        obs,
        ..Default::default()
    })
}

/// Rectangles on one layer, each written once.
fn geometries(layer: &str, rects: &[Rect]) -> LefLayerGeometries {
    let mut unique: Vec<Rect> = Vec::new();
    for rect in rects {
        if !unique.contains(rect) {
            unique.push(*rect);
        }
    }
    LefLayerGeometries {
        layer_name: layer.to_string(),
        geometries: unique
            .iter()
            .map(|r| {
                LefGeometry::Shape(LefShape::Rect(
                    LefPoint::new(decimal(r.x0), decimal(r.y0)),
                    LefPoint::new(decimal(r.x1), decimal(r.y1)),
                ))
            })
            .collect(),
        ..Default::default()
    }
}

/// nm as um with three places, exactly.
fn decimal(nm: i64) -> LefDecimal {
    LefDecimal::new(nm, 3)
}

fn um(nm: i64) -> f64 {
    nm as f64 / 1000.0
}

/// A LEF 5.8 library of one macro, in 1 nm database units.
pub fn library(block: LefMacro) -> LefLibrary {
    LefLibrary {
        version: Some(LefDecimal::new(58, 1)),
        bus_bit_chars: Some(('[', ']')),
        divider_char: Some('/'),
        units: Some(LefUnits { database_microns: Some(LefDbuPerMicron(1000)), ..Default::default() }),
        macros: vec![block],
        ..Default::default()
    }
}

/// Writes through a temporary file and a rename, so a failed run leaves no partial LEF.
pub fn save(library: &LefLibrary, path: &Path) -> Result<(), Error> {
    let written = library.to_string().map_err(|e| Error::Lef(path.to_path_buf(), e.to_string()))?;

    // lef21 ends the MACRO line with a semicolon, which LEF does not allow there and
    // which OpenROAD's reader and lef21's own refuse, so we take it out
    let mut text = String::from("# abstract written by ocaline-sizer lef from the tiler's layout\n");
    for line in written.lines() {
        let line = line.trim_end();
        match line.strip_prefix("MACRO ") {
            Some(name) => text += &format!("MACRO {}", name.trim_end_matches(';').trim_end()),
            None => text += line,
        }
        text.push('\n');
    }

    let temporary = path.with_extension("lef.partial");
    if let Err(e) = std::fs::write(&temporary, text) {
        let _ = std::fs::remove_file(&temporary);
        return Err(Error::Io(temporary, e));
    }
    std::fs::rename(&temporary, path).map_err(|e| Error::Io(path.to_path_buf(), e))
}
