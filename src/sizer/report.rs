use std::f64::consts::PI;
use std::path::Path;

use crate::design::um;
use crate::spec::{Figure, Row, Spec};

use super::confirm::Transient;
use super::grid::{Amplifier, Fingers, Proposal};
use super::distortion::estimated_worst;
use super::judge::{held, worst, Miss};
use super::predict::Prediction;

fn fingers(f: &Fingers) -> String {
    format!("{{w = {}, nf = {}}}", um(f.w), f.nf)
}

/// The design file of a proposal, in the format of `designs/*.toml`.
pub fn design_text(spec: &Spec, proposal: &Proposal) -> String {
    let block = &spec.block;
    let mut text = format!(
        "# Proposed by ocaline-sizer size {}, which `make size` compares with the committed copy\nkit = \"{}\"\n\n",
        spec.path.display(),
        spec.tech.kit
    );
    let rf = format!("rf = {{segments = {}, l = {}}}\n", proposal.rf_segments, spec.search.rf_length);
    let cf = if proposal.cf_side > 0 { format!("cf = {{w = {0}, l = {0}}}\n", um(proposal.cf_side)) } else { String::new() };
    match &proposal.amplifier {
        Amplifier::Chain { driver_n, driver_p, load_n, load_p } => {
            let stage = format!("{block}_stage");
            text += &format!(
                "[[stage]]\nname = \"{stage}\"\nnmos = \"{}\"\npmos = \"{}\"\nl = {}\ndriver_n = {}\ndriver_p = {}\nload_n = {}\nload_p = {}\n\n",
                spec.nmos.name,
                spec.pmos.as_ref().map_or("", |p| p.name.as_str()),
                um(proposal.l),
                fingers(driver_n),
                fingers(driver_p),
                fingers(load_n),
                fingers(load_p),
            );
            let stages: Vec<String> = (0..proposal.stages).map(|_| format!("\"{stage}\"")).collect();
            text += &format!("[[tia]]\nname = \"{block}\"\nstages = [{}]\n{rf}{cf}", stages.join(", "));
        }
        Amplifier::CommonSource { driver, rd_segments } => {
            text += &format!(
                "[[common_source]]\nname = \"{block}\"\ndevice = \"{}\"\nl = {}\ndriver = {}\nrd = {{segments = {rd_segments}, l = {}}}\n{rf}{cf}",
                spec.nmos.name,
                um(proposal.l),
                fingers(driver),
                spec.search.rd_length.unwrap_or(0.0),
            );
        }
    }
    text
}


/// Text of a number for JSON; a value that is not finite is written as null.
fn json_number(value: f64) -> String {
    if value.is_finite() {
        format!("{value:e}")
    } else {
        "null".to_string()
    }
}

/// The predictions of the written proposal, for `make agreement` and for the report.
pub fn json(spec: &Spec, design: &Path, predictions: &[Prediction], transients: &[Transient]) -> String {
    let rows: Vec<String> = predictions
        .iter()
        .map(|p| {
            let nodes: Vec<String> = p.nodes.iter().map(|&v| json_number(v)).collect();
            let gains: Vec<String> = p.stage_gains.iter().map(|&v| json_number(v)).collect();
            format!(
                "    {{\"corner\": \"{}\", \"idc\": {}, \"z0\": {}, \"z_1mhz\": {}, \"bandwidth\": {}, \"peaking_db\": {}, \"omega_n\": {}, \"q\": {}, \"least_damping\": {}, \"noise\": {}, \"supply\": {}, \"r_f\": {}, \"r_f_simulated\": {}, \"k\": {}, \"c_f\": {}, \"thd_estimate\": {}, \"nodes\": [{}], \"stage_gains\": [{}]}}",
                p.corner,
                json_number(p.idc),
                json_number(p.z0),
                json_number(p.z_1mhz),
                json_number(p.bandwidth),
                json_number(p.peaking_db),
                json_number(p.omega_n),
                json_number(p.q),
                json_number(p.least_damping),
                p.noise.map_or("null".to_string(), json_number),
                json_number(p.supply),
                json_number(p.r_f),
                json_number(p.r_f_simulated),
                json_number(p.k),
                json_number(p.c_f),
                p.thd_estimate.map_or("null".to_string(), json_number),
                nodes.join(", "),
                gains.join(", "),
            )
        })
        .collect();
    // ngspice's figures of the confirmation, in SI units but for THD in %
    let confirmed: Vec<String> = transients
        .iter()
        .map(|t| {
            format!(
                "    {{\"row\": \"{}\", \"figure\": \"{}\", \"corner\": \"{}\", \"idc\": {}, \"value\": {}, \"folder\": \"{}\"}}",
                t.row.name,
                t.row.figure.name(),
                t.corner,
                json_number(t.idc),
                t.value.as_ref().map_or("null".to_string(), |&v| json_number(v)),
                t.folder.display()
            )
        })
        .collect();
    format!(
        "{{\n  \"cell\": \"{}\",\n  \"spec\": \"{}\",\n  \"design\": \"{}\",\n  \"source_capacitance\": {},\n  \"load_capacitance\": {},\n  \"wiring_capacitance\": {},\n  \"thd_error\": {},\n  \"predictions\": [\n{}\n  ],\n  \"confirmed\": [{}{}]\n}}\n",
        spec.block,
        spec.path.display(),
        design.display(),
        json_number(spec.source_capacitance),
        json_number(spec.load_capacitance),
        json_number(spec.wiring_capacitance),
        json_number(super::distortion::ERROR),
        rows.join(",\n"),
        if confirmed.is_empty() { "" } else { "\n" },
        if confirmed.is_empty() { String::new() } else { confirmed.join(",\n") + "\n  " }
    )
}


/// MISS where a figure misses the specification's limit, and "own target missed" where
/// it meets the limit but not the margin or the peaking target.
fn verdict(spec: &Spec, row: &Row, value: f64) -> &'static str {
    match Miss::of(spec, row, "", 0.0, value) {
        None => "met",
        Some(miss) if miss.own => "own target missed",
        Some(_) => "MISS",
    }
}

fn describe(spec: &Spec, proposal: &Proposal) -> String {
    let pair = |n: &Fingers, p: &Fingers| format!("{} x {}/{} um", n.nf, um(n.w), um(p.w));
    let feedback = format!(
        "R_F {} x {} um{}",
        proposal.rf_segments,
        spec.search.rf_length,
        if proposal.cf_side > 0 { format!(", C_F {0} x {0} um", um(proposal.cf_side)) } else { ", no C_F".to_string() }
    );
    match &proposal.amplifier {
        Amplifier::Chain { driver_n, driver_p, load_n, load_p } => format!(
            "{} stages, L {} um, driver {}, load {}, {feedback}",
            proposal.stages,
            um(proposal.l),
            pair(driver_n, driver_p),
            pair(load_n, load_p)
        ),
        Amplifier::CommonSource { driver, rd_segments } => format!(
            "common source, L {} um, driver {} x {} um, R_D {} x {} um, {feedback}",
            um(proposal.l),
            driver.nf,
            um(driver.w),
            rd_segments,
            spec.search.rd_length.unwrap_or(0.0)
        ),
    }
}

/// The printed report of a written proposal: its figures at every corner and
/// photocurrent, the worst of each row with where it is, and what it misses.
pub fn report(spec: &Spec, proposal: &Proposal, predictions: &[Prediction], transients: &[Transient], misses: &[Miss]) -> String {
    let mut text = format!("{}: {}\n\n", spec.block, describe(spec, proposal));
    text += &format!(
        "{:<13} {:>5} {:>9} {:>9} {:>9} {:>6} {:>9} {:>8} {:>6} {:>8} {:>7} {:>9} {:>9} {:>6}\n",
        "corner", "idc", "Z0", "Z(1MHz)", "f_n", "Q", "bw_3db", "peaking", "zeta", "noise", "THD", "supply", "R_F", "k"
    );
    text += &format!(
        "{:<13} {:>5} {:>9} {:>9} {:>9} {:>6} {:>9} {:>8} {:>6} {:>8} {:>7} {:>9} {:>9} {:>6}\n",
        "", "uA", "kOhm", "kOhm", "MHz", "", "MHz", "dB", "", "nA", "% est", "uA", "kOhm", ""
    );
    for p in predictions {
        text += &format!(
            "{:<13} {:>5} {:>9.3} {:>9.3} {:>9.1} {:>6.3} {:>9.1} {:>8.3} {:>6.3} {:>8} {:>7} {:>9.1} {:>9.3} {:>6.4}\n",
            p.corner,
            format!("{}", (p.idc * 1e6).round()),
            p.z0 / 1e3,
            p.z_1mhz / 1e3,
            p.omega_n / (2.0 * PI) / 1e6,
            p.q,
            p.bandwidth / 1e6,
            p.peaking_db,
            p.least_damping,
            p.noise.map_or("".to_string(), |n| format!("{:.2}", n * 1e9)),
            p.thd_estimate.map_or("".to_string(), |v| format!("{v:.3}")),
            p.supply * 1e6,
            p.r_f / 1e3,
            p.k
        );
    }

    let accepted: Vec<Prediction> = predictions.iter().filter(|p| spec.accept.contains(&p.corner)).cloned().collect();
    text += &format!("\nworst over {}, limits drawn in by {} %:\n", spec.accept.join(", "), spec.margin * 100.0);
    for (row, worst) in worst(spec, &accepted) {
        let held = held(spec, &row);
        let limit = match (held.min, held.max) {
            (Some(a), Some(b)) => format!("{} to {} {}", a / row.scale, b / row.scale, row.unit),
            (Some(a), None) => format!("at least {} {}", a / row.scale, row.unit),
            (None, Some(b)) => format!("at most {} {}", b / row.scale, row.unit),
            (None, None) => String::new(),
        };
        match worst {
            Some((corner, idc, value)) => {
                let verdict = verdict(spec, &row, value);
                text += &format!(
                    "  {:<16} {:>10.4} {:<5} at {} and {} uA, {limit}: {verdict}\n",
                    row.name,
                    value / row.scale,
                    row.unit,
                    corner,
                    (idc * 1e6).round()
                );
            }
            None => text += &format!("  {:<16} not predicted\n", row.name),
        }
    }
    if let Some(worst) = estimated_worst(spec, &accepted) {
        let row = spec.rows.iter().find(|r| r.name == worst.row).expect("the THD row");
        let verdict = verdict(spec, row, worst.value * row.scale);
        text += &format!(
            "  {:<16} {:>10.4} {:<5} at {} and {} uA, estimate: {verdict}\n",
            worst.row,
            worst.value,
            worst.unit,
            worst.corner,
            (worst.idc * 1e6).round()
        );
    }
    for t in transients {
        let verdict = t.value.as_ref().map_or("MISS", |&v| verdict(spec, &t.row, v));
        let estimate = predictions
            .iter()
            .find(|p| p.corner == t.corner && p.idc == t.idc)
            .and_then(|p| p.thd_estimate)
            .filter(|_| t.row.figure == Figure::Thd)
            .map_or(String::new(), |v| format!(", estimate {v:.4} %"));
        match &t.value {
            Ok(v) => text += &format!("  {:<16} {:>10.4} {:<5} at {} and {} uA{estimate}, ngspice: {verdict}\n", t.row.name, v / t.row.scale, t.row.unit, t.corner, (t.idc * 1e6).round()),
            Err(reason) => text += &format!("  {:<16} no figure at {} and {} uA: {reason}\n", t.row.name, t.corner, (t.idc * 1e6).round()),
        }
    }
    for (name, reason) in &spec.skipped {
        text += &format!("  {name:<16} not judged by the sizer: {reason}\n");
    }
    for (own, title) in [(false, "misses of the specification"), (true, "misses of our own targets only (margin, peaking target, damping)")] {
        let listed: Vec<&Miss> = misses.iter().filter(|m| m.own == own).collect();
        if !listed.is_empty() {
            text += &format!("\n{title}:\n");
            for m in listed {
                text += &m.line();
            }
        }
    }
    text
}
