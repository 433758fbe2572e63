use std::fmt::Write as _;

use crate::design::{um, MimCapacitor};

// Schematic only. The layout comes later.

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
