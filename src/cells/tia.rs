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
    let _ = writeln!(text, "* {} inverter stages with shunt feedback", tia.stages.len());
    let _ = writeln!(text, ".subckt {name} in out vdd vss");
    text += &chain(tia);
    let _ = writeln!(text, ".ends {name}");
    text
}

/// The signal nodes of the chain, `in` first and `out` last.
pub fn nodes(tia: &Tia) -> Vec<String> {
    let count = tia.stages.len();
    (0..=count)
        .map(|k| match k {
            0 => "in".to_string(),
            k if k == count => "out".to_string(),
            k => format!("n{k}"),
        })
        .collect()
}

/// The instance lines inside the TIA's subcircuit: the stages, R_F and C_F.
pub fn chain(tia: &Tia) -> String {
    let node = nodes(tia);
    let mut text = String::new();
    for (k, stage) in tia.stages.iter().enumerate() {
        let _ = writeln!(text, "Xstage{} {} {} vdd vss {}", k + 1, node[k], node[k + 1], stage.name);
    }
    let _ = writeln!(text, "Xrf in out vss {}", tia.rf.name);
    if let Some(cf) = &tia.cf {
        let _ = writeln!(text, "Xcf in out {}", cf.name);
    }
    text
}
