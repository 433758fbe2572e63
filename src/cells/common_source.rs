use std::fmt::Write as _;

use crate::cells::{cf_mim, finger_array, rf_string};
use crate::design::CommonSource;

/// The common-source stage: its driver array, R_D, R_F, C_F, then the stage.
pub fn schematic(block: &CommonSource) -> String {
    let mut text = String::new();
    text += &finger_array::schematic(&block.driver);
    text.push('\n');
    for string in [&block.rd, &block.rf] {
        text += &rf_string::schematic(string);
        text.push('\n');
    }
    if let Some(cf) = &block.cf {
        text += &cf_mim::schematic(cf);
        text.push('\n');
    }

    let name = &block.name;
    let _ = writeln!(text, "* common-source stage with a resistor load and shunt feedback");
    let _ = writeln!(text, ".subckt {name} in out vdd vss");
    let _ = writeln!(text, "Xdriver out in vss vss {}", block.driver.name);
    let _ = writeln!(text, "Xrd out vdd vss {}", block.rd.name);
    let _ = writeln!(text, "Xrf in out vss {}", block.rf.name);
    if let Some(cf) = &block.cf {
        let _ = writeln!(text, "Xcf in out {}", cf.name);
    }
    let _ = writeln!(text, ".ends {name}");
    text
}
