use std::path::Path;

use crate::cells::{cf_mim, common_source, finger_array, photodiode, rf_string, stage, tia};
use crate::design::{um, Design};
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
    // a TIA's R_F and C_F are drawn as cells of their own, so they get files of their own
    for string in design.drawn_strings() {
        let what = format!("{} resistor segments in series", string.segments);
        texts.push(file(&string.name, &what, rf_string::schematic(string)));
    }
    for mim in design.drawn_mims() {
        texts.push(file(&mim.name, "MIM capacitor", cf_mim::schematic(mim)));
    }
    for diode in &design.photodiodes {
        texts.push(file(&diode.name, "interdigitated photodiode", photodiode::schematic(diode)));
    }
    texts
}

/// The sizes of every resistor string, MIM and photodiode that the design draws as a
/// cell of its own, as `.param` lines, so that a bench or check takes them from the
/// design and not from its own text. None when the design draws none of them.
pub fn design_values(design: &Design) -> Option<String> {
    let strings: Vec<_> = design.drawn_strings().collect();
    let mims: Vec<_> = design.drawn_mims().collect();
    if strings.is_empty() && mims.is_empty() && design.photodiodes.is_empty() {
        return None;
    }
    let mut text = format!("* sizes of the passive cells of {}, written by ocaline-sizer netlist\n", design.path.display());
    for string in strings {
        text += &format!(".param {0}_segments={1} {0}_l={2}\n", string.name, string.segments, um(string.l));
    }
    for mim in mims {
        text += &format!(".param {0}_w={1} {0}_l={2}\n", mim.name, um(mim.w), um(mim.l));
    }
    for diode in &design.photodiodes {
        text += &format!(
            ".param {0}_fingers={1} {0}_w={2} {0}_l={3} {0}_s={4}\n",
            diode.name,
            diode.fingers,
            um(diode.w),
            um(diode.l),
            um(diode.s)
        );
    }
    Some(text)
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
