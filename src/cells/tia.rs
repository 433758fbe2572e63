use std::fmt::Write as _;

use crate::cells::{cf_mim, rf_string, stage};
use crate::design::Tia;

/// The whole TIA: each distinct stage with its arrays, R_F, C_F, then the chain.
///
/// C_F puts its bottom plate on `out`, because that plate carries the larger parasitic
/// and `out` is the low-impedance node.
pub fn schematic(tia: &Tia) -> String {
    let mut text = String::new();
    let mut written: Vec<&str> = Vec::new();
    for stage in &tia.stages {
        if !written.contains(&stage.name.as_str()) {
            text += &stage::schematic(stage);
            text.push('\n');
            written.push(&stage.name);
        }
    }
    text += &rf_string::schematic(&tia.rf);
    text.push('\n');
    if let Some(cf) = &tia.cf {
        text += &cf_mim::schematic(cf);
        text.push('\n');
    }

    let name = &tia.name;
    let count = tia.stages.len();
    let node = |k: usize| match k {
        0 => "in".to_string(),
        k if k == count => "out".to_string(),
        k => format!("n{k}"),
    };
    let _ = writeln!(text, "* {count} inverter stages with shunt feedback");
    let _ = writeln!(text, ".subckt {name} in out vdd vss");
    for (k, stage) in tia.stages.iter().enumerate() {
        let _ = writeln!(text, "Xstage{} {} {} vdd vss {}", k + 1, node(k), node(k + 1), stage.name);
    }
    let _ = writeln!(text, "Xrf in out vss {}", tia.rf.name);
    if let Some(cf) = &tia.cf {
        let _ = writeln!(text, "Xcf in out {}", cf.name);
    }
    let _ = writeln!(text, ".ends {name}");
    text
}
