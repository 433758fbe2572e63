use std::fmt::Write as _;
use std::path::Path;

use crate::design::{um, Array};
use crate::error::Error;

/// The schematic of one finger array: each finger and each dummy is its own device.
///
/// Region j of the strip lies between gate j and gate j + 1; even regions are the
/// source and odd ones the drain. The dummies join the outer diffusion and their
/// gates to the bulk, as the layout ties them to the ring.
pub fn array(array: &Array) -> String {
    let region = |j: i64| if j % 2 == 0 { "s" } else { "d" };
    let model = &array.device.model;
    let size = format!("w={} l={}", um(array.w), um(array.l));
    let mut text = String::new();
    let _ = writeln!(text, "* {} fingers of {}, {}", array.nf, array.device.name, size);
    let _ = writeln!(text, ".subckt {} d g s b", array.name);
    for k in 0..array.nf {
        let _ = writeln!(text, "XM{} {} g {} b {model} {size}", k + 1, region(k + 1), region(k));
    }
    let _ = writeln!(text, "XDL {} b b b {model} {size}", region(0));
    let _ = writeln!(text, "XDR {} b b b {model} {size}", region(array.nf));
    let _ = writeln!(text, ".ends {}", array.name);
    text
}

/// Writes through a temporary file and a rename.
pub fn save(text: &str, path: &Path) -> Result<(), Error> {
    let temporary = path.with_extension("spice.partial");
    std::fs::write(&temporary, text).map_err(|e| Error::Io(temporary.clone(), e))?;
    std::fs::rename(&temporary, path).map_err(|e| Error::Io(path.to_path_buf(), e))
}
