use std::path::Path;

use crate::cells::{finger_array, stage};
use crate::design::Design;
use crate::error::Error;

/// Every cell of a design with its schematic text, in the order the file gives them.
pub fn design_netlists(design: &Design) -> Vec<(String, String)> {
    let mut texts: Vec<_> = design.arrays.iter().map(|a| (a.name.clone(), finger_array::schematic(a))).collect();
    texts.extend(design.stages.iter().map(|s| (s.name.clone(), stage::schematic(s))));
    texts
}

/// Writes through a temporary file and a rename.
pub fn save(text: &str, path: &Path) -> Result<(), Error> {
    let temporary = path.with_extension("spice.partial");
    std::fs::write(&temporary, text).map_err(|e| Error::Io(temporary.clone(), e))?;
    std::fs::rename(&temporary, path).map_err(|e| Error::Io(path.to_path_buf(), e))
}
