use std::fmt::Write as _;

use crate::cells::tia;
use crate::design::{um, Design, ResistorString};
use crate::error::InputError;
use crate::netlist::design_netlists;

/// The device a bench drives: the block's netlist and a subcircuit `dut` with the same
/// ports that adds what the schematic leaves out. A wiring capacitor `{cwire}` sits on
/// every signal node, as the sizer's model has it, and `rf_correction` across every
/// xhigh_po string brings it to its value at the corner's temperature. The TIA's chain
/// is repeated inside `dut` from the same lines as its own subcircuit, because its
/// inner nodes cannot be reached from outside it.
pub fn dut(design: &Design, block: &str) -> Result<String, InputError> {
    let netlist = design_netlists(design)
        .into_iter()
        .find(|(name, _)| name == block)
        .map(|(_, text)| text)
        .ok_or_else(|| InputError::new(&design.path, "", format!("no cell {block} in the design")))?;
    let correction = |name: &str, nodes: &str, string: &ResistorString| {
        format!("{name} {nodes} rf_correction segments={} l={}\n", string.segments, um(string.l))
    };

    let mut body = String::new();
    let nodes: Vec<String>;
    if let Some(block) = design.tias.iter().find(|t| t.name == block) {
        body += &tia::chain(block);
        body += &correction("xrf_k", "in out", &block.rf);
        nodes = tia::nodes(block);
    } else if let Some(block) = design.common_sources.iter().find(|c| c.name == block) {
        body += &format!("xblock in out vdd vss {}\n", block.name);
        body += &correction("xrf_k", "in out", &block.rf);
        body += &correction("xrd_k", "out vdd", &block.rd);
        nodes = vec!["in".to_string(), "out".to_string()];
    } else {
        return Err(InputError::new(&design.path, "", format!("{block} is no [[tia]] or [[common_source]], so no bench drives it")));
    }

    // wiring
    for node in &nodes {
        let _ = writeln!(body, "cwire_{node} {node} vss {{cwire}}");
    }
    Ok(format!(
        "{netlist}\n* {block} as the benches drive it, written by ocaline-sizer dut\n.subckt dut in out vdd vss\n{body}.ends dut\n"
    ))
}
