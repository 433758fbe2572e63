use std::path::Path;

use crate::cells::{common_source, finger_array, stage, tia};
use crate::design::Design;
use crate::error::Error;

/// Every cell of a design with its schematic text, in the order the file gives them.
/// Each text holds every subcircuit below its cell, so ngspice can read it alone.
pub fn design_netlists(design: &Design) -> Vec<(String, String)> {
    let mut texts = Vec::new();
    for array in &design.arrays {
        texts.push(file(&array.name, "finger array", finger_array::schematic(array)));
    }
    for stage in &design.stages {
        texts.push(file(&stage.name, "inverter stage", stage::schematic(stage)));
    }
    for block in &design.tias {
        let what = format!("TIA of {} inverter stages", block.stages.len());
        texts.push(file(&block.name, &what, tia::schematic(block)));
    }
    for block in &design.common_sources {
        texts.push(file(&block.name, "common-source stage", common_source::schematic(block)));
    }
    texts
}

fn file(name: &str, what: &str, body: String) -> (String, String) {
    (name.to_string(), format!("* {name}: {what}, written by ocaline-sizer netlist\n{body}"))
}

/// Writes a text file through a temporary file and a rename.
pub fn save(text: &str, path: &Path) -> Result<(), Error> {
    let mut name = path.file_name().unwrap_or_default().to_os_string();
    name.push(".partial");
    let temporary = path.with_file_name(name);
    std::fs::write(&temporary, text).map_err(|e| Error::Io(temporary.clone(), e))?;
    std::fs::rename(&temporary, path).map_err(|e| Error::Io(path.to_path_buf(), e))
}
