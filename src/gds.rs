use std::path::Path;

use gds21::{
    GdsBoundary, GdsDateTime, GdsElement, GdsLibrary, GdsPoint, GdsStrans, GdsStruct, GdsStructRef, GdsTextElem,
    GdsUnits,
};

use crate::error::Error;
use crate::geom::Cell;
use crate::tech::Tech;

/// Builds a GDS library of `cells`, the top cell first, with 1 nm database units.
pub fn library(tech: &Tech, name: &str, cells: &[&Cell]) -> GdsLibrary {
    let mut library = GdsLibrary::new(name);
    library.units = GdsUnits::new(1e-3, 1e-9);
    for cell in cells {
        let mut structure = GdsStruct::new(cell.name.clone());
        for shape in &cell.shapes {
            let (layer, datatype) = tech.layer(shape.layer);
            let r = shape.rect;
            let points = [(r.x0, r.y0), (r.x1, r.y0), (r.x1, r.y1), (r.x0, r.y1), (r.x0, r.y0)];
            structure.elems.push(GdsElement::GdsBoundary(GdsBoundary {
                layer,
                datatype,
                xy: points.iter().map(|(x, y)| point(*x, *y)).collect(),
                ..Default::default()
            }));
        }
        for instance in &cell.instances {
            structure.elems.push(GdsElement::GdsStructRef(GdsStructRef {
                name: instance.cell.clone(),
                xy: point(instance.x, instance.y),
                strans: instance.mirrored.then(|| GdsStrans { reflected: true, ..Default::default() }),
                ..Default::default()
            }));
        }
        for label in &cell.labels {
            let (layer, texttype) = tech.layer(label.layer);
            structure.elems.push(GdsElement::GdsTextElem(GdsTextElem {
                string: label.text.clone(),
                layer,
                texttype,
                xy: point(label.x, label.y),
                ..Default::default()
            }));
        }
        library.structs.push(structure);
    }
    // a fixed date keeps rebuilt files identical
    library.set_all_dates(GdsDateTime { year: 100, month: 1, day: 1, hour: 0, minute: 0, second: 0 });
    library
}

fn point(x: i64, y: i64) -> GdsPoint {
    GdsPoint::new(x as i32, y as i32)
}

/// Writes through a temporary file and a rename, so a failed run leaves no partial GDS.
pub fn save(library: &GdsLibrary, path: &Path) -> Result<(), Error> {
    let temporary = path.with_extension("gds.partial");
    library
        .save(&temporary)
        .map_err(|e| Error::Gds(temporary.clone(), e.to_string()))?;
    std::fs::rename(&temporary, path).map_err(|e| Error::Io(path.to_path_buf(), e))
}
