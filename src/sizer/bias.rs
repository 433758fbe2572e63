use std::collections::BTreeMap;
use std::path::Path;

use crate::corners::Corner;
use crate::error::InputError;
use crate::gmid::{Point, Table};
use crate::model::{ChainParams, ChainStage};
use crate::passives;
use crate::spec::Spec;

use super::grid::{Amplifier, Proposal};

/// Voltage step at which an operating point counts as solved.
const BIAS_TOLERANCE: f64 = 1e-9;
const BIAS_ITERATIONS: usize = 80;

/// The tables of the spec's devices at every corner.
pub struct Tables {
    nmos: BTreeMap<String, Table>,
    pmos: BTreeMap<String, Table>,
}

impl Tables {
    /// Every table of every corner, or an error naming the first one missing.
    pub fn load(spec: &Spec, folder: &Path) -> Result<Tables, InputError> {
        let mut nmos = BTreeMap::new();
        let mut pmos = BTreeMap::new();
        for corner in &spec.corners {
            nmos.insert(corner.name.clone(), Table::load(folder, &spec.nmos, &corner.name)?);
            if let Some(device) = &spec.pmos {
                pmos.insert(corner.name.clone(), Table::load(folder, device, &corner.name)?);
            }
        }
        Ok(Tables { nmos, pmos })
    }
}

/// A device at its bias, in A, S and F.
#[derive(Debug, Clone, Copy)]
struct Biased {
    id: f64,
    gm: f64,
    gds: f64,
    cgg: f64,
    cgd: f64,
    cdd: f64,
    noise: f64,
}

fn biased(table: &Table, width_um: f64, l: f64, vgs: f64, vds: f64) -> Result<Biased, String> {
    let point: Point = table.at(l, vgs, vds).map_err(|e| format!("{} {}", e.key, e.message))?;
    let id = point.id_w * width_um;
    Ok(Biased {
        id,
        gm: point.gm_id * id,
        gds: point.gds_id * id,
        cgg: point.cgg_w * width_um,
        cgd: point.cgd_w * width_um,
        cdd: point.cdd_w * width_um,
        noise: point.gamma * point.gm_id * id,
    })
}

/// Solves f(v) = 0 for an f that rises with v, by Newton's steps kept inside a bracket.
fn solve_rising(f: &dyn Fn(f64) -> Result<(f64, f64), String>, low: f64, high: f64, guess: f64) -> Result<f64, String> {
    let (mut low, mut high) = (low, high);
    let (f_low, _) = f(low)?;
    let (f_high, _) = f(high)?;
    if f_low > 0.0 || f_high < 0.0 {
        return Err(format!("no operating point between {low:.3} and {high:.3} V"));
    }
    let mut v = guess.clamp(low, high);
    for _ in 0..BIAS_ITERATIONS {
        let (value, slope) = f(v)?;
        if value > 0.0 {
            high = v;
        } else {
            low = v;
        }
        let newton = v - value / slope;
        let next = if slope > 0.0 && newton > low && newton < high { newton } else { 0.5 * (low + high) };
        if (next - v).abs() < BIAS_TOLERANCE || high - low < BIAS_TOLERANCE {
            return Ok(next);
        }
        v = next;
    }
    Err("the operating point did not settle".to_string())
}

/// The true feedback network at a corner.
#[derive(Debug, Clone, Copy)]
struct Passives {
    r_f: f64,
    r_f_simulated: f64,
    k: f64,
    r_f_capacitance: f64,
    c_f: f64,
    r_d: f64,
    r_d_capacitance: f64,
}

fn passives_at(spec: &Spec, proposal: &Proposal, corner: &Corner) -> Result<Passives, String> {
    let segment = passives::xhigh_po(corner, spec.search.rf_length).map_err(|e| e.message)?;
    let count = proposal.rf_segments as f64;
    let c_f = if proposal.cf_side > 0 {
        let side = proposal.cf_side as f64 / 1000.0;
        passives::mim(corner, side, side).map_err(|e| e.message)?
    } else {
        0.0
    };
    let (r_d, r_d_capacitance) = match proposal.amplifier {
        Amplifier::CommonSource { rd_segments, .. } => {
            let rd = passives::xhigh_po(corner, spec.search.rd_length.unwrap_or(1.0)).map_err(|e| e.message)?;
            (rd.actual * rd_segments as f64, rd.capacitance * rd_segments as f64)
        }
        Amplifier::Chain { .. } => (f64::INFINITY, 0.0),
    };
    Ok(Passives {
        r_f: segment.actual * count,
        r_f_simulated: segment.simulated * count,
        k: segment.k,
        r_f_capacitance: segment.capacitance * count,
        c_f,
        r_d,
        r_d_capacitance,
    })
}

/// One operating point and its small-signal chain.
#[derive(Debug, Clone)]
pub struct Bias {
    /// node voltages, `in` first and `out` last
    pub nodes: Vec<f64>,
    pub supply: f64,
    pub chain: ChainParams,
    pub r_f_simulated: f64,
    pub k: f64,
}

/// The operating point of a proposal at a corner and photocurrent, and its chain.
pub fn bias(spec: &Spec, tables: &Tables, proposal: &Proposal, corner: &Corner, idc: f64) -> Result<Bias, String> {
    let network = passives_at(spec, proposal, corner)?;
    let nmos = &tables.nmos[&corner.name];
    let l = proposal.l as f64 / 1000.0;
    let vdd = corner.vdd;
    let edge = nmos.vds[0];
    let mut chain = ChainParams {
        r_f: network.r_f,
        c_f: network.c_f,
        c_in: 0.0,
        c_load: 0.0,
        temperature: corner.temp,
        band: vec![spec.noise_band.0, spec.noise_band.1],
        stage: Vec::new(),
    };

    match proposal.amplifier {
        Amplifier::CommonSource { driver, .. } => {
            // out: the driver sinks R_D's current and the photocurrent, which reaches
            // out through R_F, so in sits idc R_F above out
            let width = driver.width_um();
            let current = |v_out: f64| -> Result<(f64, f64), String> {
                let device = biased(nmos, width, l, v_out + idc * network.r_f, v_out)?;
                let value = device.id - (vdd - v_out) / network.r_d - idc;
                Ok((value, device.gm + device.gds + 1.0 / network.r_d))
            };
            let high = (vdd - edge).min(nmos.vgs[nmos.vgs.len() - 1] - idc * network.r_f);
            let v_out = solve_rising(&current, edge, high, 0.5 * vdd)?;
            let v_in = v_out + idc * network.r_f;
            let device = biased(nmos, width, l, v_in, v_out)?;
            chain.c_in = spec.source_capacitance + spec.wiring_capacitance + device.cgg - device.cgd + network.r_f_capacitance / 2.0;
            chain.c_load = spec.load_capacitance + network.r_f_capacitance / 2.0;
            chain.stage.push(ChainStage {
                gm: device.gm,
                gds: device.gds + 1.0 / network.r_d,
                c_out: device.cdd - device.cgd + spec.wiring_capacitance + network.r_d_capacitance / 2.0,
                c_miller: device.cgd,
                // ngspice gives the xhigh_po body no thermal noise; the sizer adds R_D's
                noise: device.noise + 1.0 / network.r_d,
            });
            let supply = (vdd - v_out) / network.r_d;
            Ok(Bias { nodes: vec![v_in, v_out], supply, chain, r_f_simulated: network.r_f_simulated, k: network.k })
        }
        Amplifier::Chain { driver_n, driver_p, load_n, load_p } => {
            let pmos = &tables.pmos[&corner.name];
            let count = proposal.stages;
            let edge = edge.max(pmos.vds[0]);
            let (wn, wp, wln, wlp) = (driver_n.width_um(), driver_p.width_um(), load_n.width_um(), load_p.width_um());

            // one stage's output for its input, and the slope of that
            let stage = |v_in: f64, inject: f64, guess: f64| -> Result<(f64, f64), String> {
                let balance = |v: f64| -> Result<(f64, f64), String> {
                    let n = biased(nmos, wn, l, v_in, v)?;
                    let p = biased(pmos, wp, l, vdd - v_in, vdd - v)?;
                    let ln = biased(nmos, wln, l, v, v)?;
                    let lp = biased(pmos, wlp, l, vdd - v, vdd - v)?;
                    Ok((n.id + ln.id - p.id - lp.id - inject, n.gds + p.gds + ln.gm + ln.gds + lp.gm + lp.gds))
                };
                let v = solve_rising(&balance, edge, vdd - edge, guess)?;
                let n = biased(nmos, wn, l, v_in, v)?;
                let p = biased(pmos, wp, l, vdd - v_in, vdd - v)?;
                let (_, slope) = balance(v)?;
                Ok((v, -(n.gm + p.gm) / slope))
            };
            // the chain's output for `in`, and its slope
            let through = |v_in: f64| -> Result<(Vec<f64>, f64), String> {
                let mut nodes = vec![v_in];
                let mut gain = 1.0;
                for index in 0..count {
                    let inject = if index + 1 == count { idc } else { 0.0 };
                    let (v, slope) = stage(nodes[index], inject, nodes[index])?;
                    nodes.push(v);
                    gain *= slope;
                }
                Ok((nodes, gain))
            };
            // in sits idc R_F above out
            let loop_error = |v_in: f64| -> Result<(f64, f64), String> {
                let (nodes, gain) = through(v_in)?;
                Ok((v_in - idc * network.r_f - nodes[count], 1.0 - gain))
            };
            let v_in = solve_rising(&loop_error, edge, vdd - edge, 0.5 * vdd)?;
            let (nodes, _) = through(v_in)?;

            let mut supply = 0.0;
            let mut gates = Vec::new();
            for index in 0..count {
                let (v_in, v_out) = (nodes[index], nodes[index + 1]);
                let n = biased(nmos, wn, l, v_in, v_out)?;
                let p = biased(pmos, wp, l, vdd - v_in, vdd - v_out)?;
                let ln = biased(nmos, wln, l, v_out, v_out)?;
                let lp = biased(pmos, wlp, l, vdd - v_out, vdd - v_out)?;
                supply += p.id + lp.id;
                gates.push(n.cgg - n.cgd + p.cgg - p.cgd);
                chain.stage.push(ChainStage {
                    gm: n.gm + p.gm,
                    gds: n.gds + p.gds + ln.gm + ln.gds + lp.gm + lp.gds,
                    // a diode load's gate-drain capacitance is shorted
                    c_out: n.cdd - n.cgd + p.cdd - p.cgd + ln.cgg + ln.cdd - 2.0 * ln.cgd + lp.cgg + lp.cdd - 2.0 * lp.cgd
                        + spec.wiring_capacitance,
                    c_miller: n.cgd + p.cgd,
                    noise: n.noise + p.noise + ln.noise + lp.noise,
                });
            }
            for index in 0..count - 1 {
                chain.stage[index].c_out += gates[index + 1];
            }
            chain.c_in = spec.source_capacitance + spec.wiring_capacitance + gates[0] + network.r_f_capacitance / 2.0;
            chain.c_load = spec.load_capacitance + network.r_f_capacitance / 2.0;
            Ok(Bias { nodes, supply, chain, r_f_simulated: network.r_f_simulated, k: network.k })
        }
    }
}
