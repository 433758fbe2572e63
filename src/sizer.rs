//! The sizer walks a grid of stage sizings, R_F segment counts and C_F sides. At every
//! corner and photocurrent it solves the operating point from the gm/ID tables, builds
//! the small-signal chain with the drawn junctions, wiring and the kit's passives at
//! their true values, and holds the figures to the specification's rows. The accepted
//! point of least supply current is confirmed in ngspice before it is written.

use std::collections::BTreeMap;
use std::f64::consts::PI;
use std::path::Path;

use num_complex::Complex64;

use crate::corners::Corner;
use crate::design::um;
use crate::error::InputError;
use crate::gmid::{self, Point, Table};
use crate::model::{ChainParams, ChainStage, ModelError, MIN_DAMPING};
use crate::passives;
use crate::spec::{reduce, Figure, Row, Spec, Topology};
use crate::tech::to_nm;

/// Grid of the bandwidth and peak walk, from 1 MHz up.
const WALK_POINTS_PER_DECADE: f64 = 40.0;
const WALK_STOP: f64 = 1e11;
/// Grid of the noise integral during the search; the written point uses the model's own.
const SEARCH_NOISE_POINTS_PER_DECADE: f64 = 20.0;
/// Voltage step at which an operating point counts as solved.
const BIAS_TOLERANCE: f64 = 1e-9;
const BIAS_ITERATIONS: usize = 80;

/// One finger array, nm.
#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord)]
pub struct Fingers {
    pub w: i64,
    pub nf: i64,
}

impl Fingers {
    fn width_um(&self) -> f64 {
        (self.w * self.nf) as f64 / 1000.0
    }
}

#[derive(Debug, Clone, PartialEq)]
pub enum Amplifier {
    Chain { driver_n: Fingers, driver_p: Fingers, load_n: Fingers, load_p: Fingers },
    CommonSource { driver: Fingers, rd_segments: i64 },
}

/// One point of the grid. Lengths in nm; a C_F side of 0 is no C_F.
#[derive(Debug, Clone, PartialEq)]
pub struct Proposal {
    pub stages: usize,
    pub l: i64,
    pub amplifier: Amplifier,
    pub rf_segments: i64,
    pub cf_side: i64,
}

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
            return Ok(Bias { nodes: vec![v_in, v_out], supply, chain, r_f_simulated: network.r_f_simulated, k: network.k });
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

/// The sizer's figures of one proposal at one corner and photocurrent, SI units.
#[derive(Debug, Clone)]
pub struct Prediction {
    pub corner: String,
    pub idc: f64,
    pub nodes: Vec<f64>,
    pub supply: f64,
    pub z0: f64,
    pub z_1mhz: f64,
    pub bandwidth: f64,
    pub peaking_db: f64,
    pub omega_n: f64,
    pub q: f64,
    pub least_damping: f64,
    pub stage_gains: Vec<f64>,
    pub noise: Option<f64>,
    pub r_f: f64,
    pub r_f_simulated: f64,
    pub k: f64,
    pub c_f: f64,
}

/// |Z| at 1 MHz, the first fall 3 dB below it, and the peak over it, by a walk from
/// 1 MHz up that is refined by bisection and golden section.
pub fn response(chain: &ChainParams) -> Result<(f64, f64, f64), ModelError> {
    let magnitude = |f: f64| chain.z(Complex64::new(0.0, 2.0 * PI * f)).map(|z| z.norm());
    let reference = magnitude(1e6)?;
    let corner = reference / 2f64.sqrt();
    let ratio = 10f64.powf(1.0 / WALK_POINTS_PER_DECADE);
    let (mut best_f, mut best) = (1e6, reference);
    let (mut previous, mut f) = (1e6, 1e6);
    let crossing = loop {
        f *= ratio;
        if f > WALK_STOP {
            return Err(ModelError::NoCrossing(WALK_STOP));
        }
        let value = magnitude(f)?;
        if value > best {
            (best_f, best) = (f, value);
        }
        if value < corner {
            break (previous, f);
        }
        previous = f;
    };
    let (mut low, mut high) = crossing;
    for _ in 0..60 {
        let middle = (low * high).sqrt();
        if magnitude(middle)? < corner {
            high = middle;
        } else {
            low = middle;
        }
    }
    let bandwidth = (low * high).sqrt();
    if best <= reference {
        return Ok((reference, bandwidth, 0.0));
    }
    let golden = (5f64.sqrt() - 1.0) / 2.0;
    let (mut a, mut b) = ((best_f / ratio).ln(), (best_f * ratio).ln());
    for _ in 0..60 {
        let left = b - golden * (b - a);
        let right = a + golden * (b - a);
        if magnitude(left.exp())? > magnitude(right.exp())? {
            b = right;
        } else {
            a = left;
        }
    }
    let peak = magnitude(((a + b) / 2.0).exp())?.max(best);
    Ok((reference, bandwidth, 20.0 * (peak / reference).log10()))
}

/// Figures of one condition; the noise only where `noise` asks for it.
pub fn predict(
    spec: &Spec,
    tables: &Tables,
    proposal: &Proposal,
    corner: &Corner,
    idc: f64,
    noise: Option<f64>,
) -> Result<Prediction, String> {
    let bias = bias(spec, tables, proposal, corner, idc)?;
    let chain = &bias.chain;
    let text = |e: ModelError| e.to_string();
    let poles = chain.poles().map_err(text)?;
    let least_damping = poles.iter().map(|&p| crate::model::damping(p)).fold(f64::INFINITY, f64::min);
    let (z_1mhz, bandwidth, peaking_db) = response(chain).map_err(text)?;
    let z0 = -chain.z(Complex64::new(0.0, 0.0)).map_err(text)?.re;
    let (omega_n, q) = match ChainParams::dominant_pair(&poles) {
        Some((a, b)) => {
            let omega_n = (a * b).re.abs().sqrt();
            (omega_n, omega_n / -(a + b).re)
        }
        None => (f64::NAN, f64::NAN),
    };
    let noise = match noise {
        Some(points) => Some(chain.noise_with(points).map_err(text)?.total),
        None => None,
    };
    Ok(Prediction {
        corner: corner.name.clone(),
        idc,
        nodes: bias.nodes.clone(),
        supply: bias.supply,
        z0,
        z_1mhz,
        bandwidth,
        peaking_db,
        omega_n,
        q,
        least_damping,
        stage_gains: chain.stage_gains(),
        noise,
        r_f: chain.r_f,
        r_f_simulated: bias.r_f_simulated,
        k: bias.k,
        c_f: chain.c_f,
    })
}

/// The value a row judges in a prediction; None where the row does not apply.
pub fn value(row: &Row, prediction: &Prediction) -> Option<f64> {
    match row.figure {
        Figure::Transimpedance => Some(prediction.z_1mhz),
        Figure::Bandwidth => Some(prediction.bandwidth),
        Figure::Peaking => Some(prediction.peaking_db),
        Figure::Noise => prediction.noise,
        Figure::Supply => Some(prediction.supply),
        Figure::Thd | Figure::Ring => None,
    }
}

/// A row's limits as the sizer holds them: the peaking row at the sizer's own target
/// where that is tighter.
pub fn held(spec: &Spec, row: &Row) -> Row {
    let mut held = row.clone();
    if row.figure == Figure::Peaking {
        held.max = Some(row.max.map_or(spec.peaking_target, |m| m.min(spec.peaking_target)));
    }
    held
}

/// Every photocurrent that some row names, in order.
pub fn photocurrents(spec: &Spec) -> Vec<f64> {
    let mut all: Vec<f64> = spec.rows.iter().flat_map(|r| r.idc.clone()).collect();
    all.push(0.0);
    all.sort_by(f64::total_cmp);
    all.dedup();
    all
}

/// One miss of a row: where, the figure in the row's unit, and how far outside as a
/// fraction.
#[derive(Debug, Clone)]
pub struct Miss {
    pub row: String,
    pub corner: String,
    pub idc: f64,
    pub value: f64,
    pub unit: String,
    pub miss: f64,
}

impl Miss {
    pub fn line(&self) -> String {
        format!("  {} at {} and {} uA: {:.4} {} ({:.1} % outside)\n", self.row, self.corner, (self.idc * 1e6).round(), self.value, self.unit, self.miss * 100.0)
    }
}

/// The figures of a proposal at the given corners and every photocurrent, and what
/// misses. With `stop_early` the walk ends at the first miss.
pub fn judge(
    spec: &Spec,
    tables: &Tables,
    proposal: &Proposal,
    corners: &[&Corner],
    noise_points: f64,
    stop_early: bool,
) -> (Vec<Prediction>, Vec<Miss>) {
    let mut predictions = Vec::new();
    let mut misses = Vec::new();
    let currents = photocurrents(spec);
    for corner in corners {
        for &idc in &currents {
            let wants_noise = spec.rows.iter().any(|r| r.figure == Figure::Noise && r.idc.contains(&idc));
            let prediction = match predict(spec, tables, proposal, corner, idc, wants_noise.then_some(noise_points)) {
                Ok(p) => p,
                Err(reason) => {
                    misses.push(Miss { row: format!("model ({reason})"), corner: corner.name.clone(), idc, value: f64::NAN, unit: String::new(), miss: f64::INFINITY });
                    if stop_early {
                        return (predictions, misses);
                    }
                    continue;
                }
            };
            for row in spec.rows.iter().filter(|r| r.idc.contains(&idc)) {
                if let Some(value) = value(row, &prediction) {
                    let miss = held(spec, row).miss(value, spec.margin);
                    if miss > 0.0 {
                        misses.push(Miss { row: row.name.clone(), corner: corner.name.clone(), idc, value: value / row.scale, unit: row.unit.clone(), miss });
                    }
                }
            }
            if !(prediction.least_damping >= MIN_DAMPING) {
                misses.push(Miss {
                    row: "damping".to_string(),
                    corner: corner.name.clone(),
                    idc,
                    value: prediction.least_damping,
                    unit: "(damping ratio)".to_string(),
                    miss: (MIN_DAMPING - prediction.least_damping) / MIN_DAMPING,
                });
            }
            predictions.push(prediction);
            if stop_early && !misses.is_empty() {
                return (predictions, misses);
            }
        }
    }
    (predictions, misses)
}

/// The worst of each row over a set of predictions, with where it is.
pub fn worst(spec: &Spec, predictions: &[Prediction]) -> Vec<(Row, Option<(String, f64, f64)>)> {
    spec.rows
        .iter()
        .filter(|r| !r.figure.transient())
        .map(|row| {
            let values = predictions
                .iter()
                .filter(|p| row.idc.contains(&p.idc))
                .filter_map(|p| value(row, p).map(|v| (p.corner.as_str(), p.idc, v)));
            (row.clone(), reduce(row, values))
        })
        .collect()
}

/// Every grid point that the tiler can draw and the tables describe, in a fixed order.
/// `models` is the kit's transistor model file, for its width bins.
pub fn grid(spec: &Spec, models: &Path) -> Result<Vec<Proposal>, InputError> {
    let search = &spec.search;
    let tech = &spec.tech;
    let path = &spec.path;
    let grid = tech.grid;
    let least = tech.rule("diff/tap.2");
    let snap = |um: f64| -> i64 { ((um * 1000.0 / grid as f64).round() as i64) * grid };
    let length = |key: &str, um: f64, least: i64| -> Result<i64, InputError> {
        match to_nm(um) {
            Some(nm) if nm % grid == 0 && nm >= least && nm <= tech.l_max => Ok(nm),
            _ => Err(InputError::new(path, key, format!("{um} um is not a drawable gate length on the {grid} nm grid"))),
        }
    };
    // passives inside the tiler's domain
    let resistor = tech.resistor.as_ref().ok_or_else(|| InputError::new(&tech.path, "resistor", "the kit file gives no feedback resistor"))?;
    let segment_lengths = [("search.rf_length", Some(search.rf_length)), ("search.rd_length", search.rd_length)];
    for (key, value) in segment_lengths {
        if let Some(um) = value {
            match to_nm(um) {
                Some(nm) if nm % grid == 0 && nm >= resistor.segment_l_min && nm <= resistor.segment_l_max => {}
                _ => return Err(InputError::new(path, key, format!("{um} um is not a segment length that the tiler draws"))),
            }
        }
    }
    for (index, &side) in search.cf_side.iter().enumerate() {
        if side == 0.0 {
            continue;
        }
        let capacitor = tech.capacitor.as_ref().ok_or_else(|| InputError::new(&tech.path, "capacitor", "the kit file gives no feedback capacitor"))?;
        match to_nm(side) {
            Some(nm) if nm % grid == 0 && nm >= capacitor.side_min && nm <= capacitor.side_max => {}
            _ => return Err(InputError::new(path, format!("search.cf_side[{index}]"), format!("{side} um is not a capacitor side that the tiler draws"))),
        }
    }

    let mut points = Vec::new();
    for (index, &l) in search.l.iter().enumerate() {
        let least_l = spec.pmos.as_ref().map_or(spec.nmos.l_min, |p| p.l_min.max(spec.nmos.l_min));
        let l = length(&format!("search.l[{index}]"), l, least_l)?;
        let nmos_bin = gmid::width_bin(models, &spec.nmos.model, l, spec.nmos.table_w)?;
        let pmos_bin = match &spec.pmos {
            Some(p) => Some(gmid::width_bin(models, &p.model, l, p.table_w)?),
            None => None,
        };
        let tolerance = search.finger_tolerance;
        let n_fingers = |total: f64| split(snap(total), nmos_bin, spec.nmos.table_w, tolerance, grid, least, tech.w_max);
        let p_fingers = |total: f64| {
            let p = spec.pmos.as_ref()?;
            split(snap(total), pmos_bin?, p.table_w, tolerance, grid, least, tech.w_max)
        };
        for &width in &search.driver_width {
            let Some(driver_n) = n_fingers(width) else { continue };
            let total = driver_n.width_um();
            let amplifiers: Vec<Amplifier> = match spec.topology {
                Topology::CommonSource => search
                    .rd_segments
                    .iter()
                    .map(|&rd_segments| Amplifier::CommonSource { driver: driver_n, rd_segments })
                    .collect(),
                Topology::InverterChain => {
                    let mut list = Vec::new();
                    for &pn in &search.pn_ratio {
                        for &ratio in &search.load_ratio {
                            let arrays = (p_fingers(total * pn), n_fingers(total * ratio), p_fingers(total * ratio * pn));
                            if let (Some(driver_p), Some(load_n), Some(load_p)) = arrays {
                                list.push(Amplifier::Chain { driver_n, driver_p, load_n, load_p });
                            }
                        }
                    }
                    list
                }
            };
            for &stages in &spec.stage_counts {
                for amplifier in &amplifiers {
                    for &rf_segments in &search.rf_segments {
                        for &side in &search.cf_side {
                            points.push(Proposal { stages, l, amplifier: amplifier.clone(), rf_segments, cf_side: snap(side) });
                        }
                    }
                }
            }
        }
    }
    if points.is_empty() {
        return Err(InputError::new(path, "search", "no grid point can be drawn inside the tables' width bins"));
    }
    Ok(points)
}

/// A total width as fingers within `tolerance` of the tabled finger width and inside
/// its width bin of the kit's models. The tables hold one finger width, and a binned
/// model's parameters move with 1/W inside a bin and jump between bins. Even counts
/// come first, so that the drains lie inside the array, and among them the finger
/// nearest the tabled width; None when no count fits.
fn split(total: i64, bin: (i64, i64), table_w: i64, tolerance: f64, grid: i64, least: i64, most: i64) -> Option<Fingers> {
    let spread = (table_w as f64 * tolerance).round() as i64;
    let fits = |nf: i64| {
        let w = (total as f64 / nf as f64 / grid as f64).round() as i64 * grid;
        let near = (w - table_w).abs() <= spread;
        (near && w >= bin.0 && w < bin.1 && w >= least && w <= most).then_some(Fingers { w, nf })
    };
    let nearest = |even: bool| {
        (1..=crate::design::NF_MAX)
            .filter(|nf| (nf % 2 == 0) == even)
            .filter_map(fits)
            .min_by_key(|f| ((f.w - table_w).abs(), f.nf))
    };
    nearest(true).or_else(|| nearest(false))
}

/// A point that the model accepts at every corner it must meet, with its rank.
#[derive(Debug, Clone)]
pub struct Ranked {
    pub index: usize,
    pub supply: f64,
    /// the largest miss over every row and corner; at or below zero when accepted
    pub miss: f64,
    /// the row that turned the point away first, for the printed summary
    pub first_miss: Option<String>,
}

/// How many points each row turned away first, most first.
pub fn rejections(ranked: &[Ranked]) -> Vec<(String, usize)> {
    let mut counts: BTreeMap<String, usize> = BTreeMap::new();
    for r in ranked {
        if let Some(row) = &r.first_miss {
            *counts.entry(row.clone()).or_default() += 1;
        }
    }
    let mut list: Vec<(String, usize)> = counts.into_iter().collect();
    list.sort_by(|a, b| b.1.cmp(&a.1).then(a.0.cmp(&b.0)));
    list
}

/// Judges every grid point at the accepted corners over `threads` threads and ranks
/// them: the accepted ones by least supply current, then by the most margin; when none
/// is accepted, every point by its smallest largest miss. It also counts the row that
/// turned each point away first.
pub fn search(spec: &Spec, tables: &Tables, points: &[Proposal], threads: usize) -> (Vec<Ranked>, bool, Vec<(String, usize)>) {
    let accept: Vec<&Corner> = spec.corners.iter().filter(|c| spec.accept.contains(&c.name)).collect();
    let rank = |index: usize, stop_early: bool| -> Ranked {
        let (predictions, misses) = judge(spec, tables, &points[index], &accept, SEARCH_NOISE_POINTS_PER_DECADE, stop_early);
        let supply = predictions.iter().filter(|p| p.idc == 0.0).map(|p| p.supply).fold(f64::NEG_INFINITY, f64::max);
        let miss = if misses.is_empty() { margin(spec, &predictions) } else { misses.iter().map(|m| m.miss).fold(f64::NEG_INFINITY, f64::max) };
        let first_miss = misses.first().map(|m| m.row.split(' ').next().unwrap_or("").to_string());
        Ranked { index, supply, miss, first_miss }
    };
    let run = |stop_early: bool| -> Vec<Ranked> {
        let threads = threads.max(1);
        let mut all: Vec<Ranked> = std::thread::scope(|scope| {
            let workers: Vec<_> = (0..threads)
                .map(|worker| scope.spawn(move || (worker..points.len()).step_by(threads).map(|i| rank(i, stop_early)).collect::<Vec<_>>()))
                .collect();
            workers.into_iter().flat_map(|w| w.join().expect("a search thread panicked")).collect()
        });
        all.sort_by_key(|r| r.index);
        all
    };

    let first = run(true);
    let turned_away = rejections(&first);
    let mut accepted: Vec<Ranked> = first.into_iter().filter(|r| r.miss <= 0.0).collect();
    if !accepted.is_empty() {
        accepted.sort_by(|a, b| a.supply.total_cmp(&b.supply).then(a.miss.total_cmp(&b.miss)).then(a.index.cmp(&b.index)));
        return (accepted, true, turned_away);
    }
    let mut all = run(false);
    all.sort_by(|a, b| a.miss.total_cmp(&b.miss).then(a.supply.total_cmp(&b.supply)).then(a.index.cmp(&b.index)));
    (all, false, turned_away)
}

/// The largest of every held row's miss, which is at or below zero for a point that
/// meets them all: the margin left at the tightest row.
fn margin(spec: &Spec, predictions: &[Prediction]) -> f64 {
    let mut largest = f64::NEG_INFINITY;
    for prediction in predictions {
        for row in spec.rows.iter().filter(|r| r.idc.contains(&prediction.idc)) {
            if let Some(value) = value(row, prediction) {
                largest = largest.max(held(spec, row).miss(value, spec.margin));
            }
        }
    }
    largest
}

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

/// The bench wrapper `dut` of a proposal: the block and the corrections of every
/// xhigh_po string to its value at the corner's temperature.
pub fn bench_wrapper(spec: &Spec, proposal: &Proposal) -> String {
    let mut text = format!(".subckt dut in out vdd vss\nxblock in out vdd vss {}\n", spec.block);
    text += &format!("xrf_k in out rf_correction segments={} l={}\n", proposal.rf_segments, spec.search.rf_length);
    if let Amplifier::CommonSource { rd_segments, .. } = proposal.amplifier {
        text += &format!("xrd_k out vdd rf_correction segments={rd_segments} l={}\n", spec.search.rd_length.unwrap_or(0.0));
    }
    text + ".ends dut\n"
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
pub fn json(spec: &Spec, design: &Path, predictions: &[Prediction]) -> String {
    let rows: Vec<String> = predictions
        .iter()
        .map(|p| {
            let nodes: Vec<String> = p.nodes.iter().map(|&v| json_number(v)).collect();
            let gains: Vec<String> = p.stage_gains.iter().map(|&v| json_number(v)).collect();
            format!(
                "    {{\"corner\": \"{}\", \"idc\": {}, \"z0\": {}, \"z_1mhz\": {}, \"bandwidth\": {}, \"peaking_db\": {}, \"omega_n\": {}, \"q\": {}, \"least_damping\": {}, \"noise\": {}, \"supply\": {}, \"r_f\": {}, \"r_f_simulated\": {}, \"k\": {}, \"c_f\": {}, \"nodes\": [{}], \"stage_gains\": [{}]}}",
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
                nodes.join(", "),
                gains.join(", "),
            )
        })
        .collect();
    format!(
        "{{\n  \"cell\": \"{}\",\n  \"spec\": \"{}\",\n  \"design\": \"{}\",\n  \"predictions\": [\n{}\n  ]\n}}\n",
        spec.block,
        spec.path.display(),
        design.display(),
        rows.join(",\n")
    )
}

/// A transient row at one corner and photocurrent.
#[derive(Debug, Clone)]
pub struct Condition {
    pub row: Row,
    pub corner: Corner,
    pub idc: f64,
}

/// The transient runs that confirm a proposal: every transient row at every accepted
/// corner and each of its photocurrents, except that the step response runs only at
/// the photocurrent where the model's poles are least damped, which the model already
/// holds at the others. The first run is the screen: THD at the first photocurrent of
/// its row, at the accepted corner of least supply and, among those, of greatest R_F,
/// where the output swings furthest with the least headroom. The feasibility runs and
/// every sizing here found THD worst there (ss, dark). The count of screen runs, 0 or
/// 1, is returned beside the list.
pub fn conditions(spec: &Spec, predictions: &[Prediction]) -> (Vec<Condition>, usize) {
    let accepted: Vec<&Corner> = spec.corners.iter().filter(|c| spec.accept.contains(&c.name)).collect();
    let of = |corner: &Corner, idc: f64| predictions.iter().find(|p| p.corner == corner.name && p.idc == idc);
    let mut list = Vec::new();
    let mut screen = None;
    for row in spec.rows.iter().filter(|r| r.figure.transient()) {
        for corner in &accepted {
            let condition = |idc: f64| Condition { row: row.clone(), corner: (*corner).clone(), idc };
            if row.figure == Figure::Ring {
                let least = row
                    .idc
                    .iter()
                    .filter_map(|&idc| of(corner, idc).map(|p| (idc, p.least_damping)))
                    .min_by(|a, b| a.1.total_cmp(&b.1));
                list.push(condition(least.map_or(row.idc[0], |(idc, _)| idc)));
                continue;
            }
            let r_f = of(corner, row.idc[0]).map_or(0.0, |p| p.r_f);
            let better = match screen {
                None => true,
                Some((_, vdd, best_r_f)) => corner.vdd < vdd || (corner.vdd == vdd && r_f > best_r_f),
            };
            if better {
                screen = Some((list.len(), corner.vdd, r_f));
            }
            list.extend(row.idc.iter().map(|&idc| condition(idc)));
        }
    }
    match screen {
        Some((index, _, _)) => {
            let first = list.remove(index);
            list.insert(0, first);
            (list, 1)
        }
        None => (list, 0),
    }
}

/// One transient run of a confirmation.
#[derive(Debug, Clone)]
pub struct Transient {
    pub row: Row,
    pub corner: String,
    pub idc: f64,
    pub folder: std::path::PathBuf,
    /// the row's figure in SI units, or why the run gave none
    pub value: Result<f64, String>,
}

impl Transient {
    pub fn miss(&self, margin: f64) -> f64 {
        match &self.value {
            Ok(v) => self.row.miss(*v, margin),
            Err(_) => f64::INFINITY,
        }
    }
}

/// Runs the transient benches of every transient row at the accepted corners, each in
/// its own folder under `out`, side by side on `threads` ngspice runs of one thread.
#[allow(clippy::too_many_arguments)]
pub fn confirm(
    spec: &Spec,
    proposal: &Proposal,
    netlist: &str,
    conditions: &[Condition],
    out: &Path,
    benches: &Path,
    pdk_root: &Path,
    threads: usize,
) -> Result<Vec<Transient>, crate::error::Error> {
    use crate::error::Error;
    let io = |path: &Path, e: std::io::Error| Error::Io(path.to_path_buf(), e);
    let correction = benches.join("rf_temperature.spice");
    let correction_text = std::fs::read_to_string(&correction).map_err(|e| io(&correction, e))?;
    let dut = format!("{netlist}\n{}", bench_wrapper(spec, proposal));

    let mut runs = Vec::new();
    for condition in conditions {
        let row = &condition.row;
        let (deck_name, figure) = match row.figure {
            Figure::Thd => ("thd.sp", "thd_pct"),
            _ => ("step.sp", "ring"),
        };
        let deck = benches.join("size").join(deck_name);
        let deck_text = std::fs::read_to_string(&deck).map_err(|e| io(&deck, e))?;
        let corner = &condition.corner;
        let idc = condition.idc;
        let folder = out.join(format!("{}_{}_{}na", figure, corner.name, (idc * 1e9).round() as i64));
        if folder.exists() {
            std::fs::remove_dir_all(&folder).map_err(|e| io(&folder, e))?;
        }
        std::fs::create_dir_all(&folder).map_err(|e| io(&folder, e))?;
        let write = |name: &str, text: &str| std::fs::write(folder.join(name), text).map_err(|e| io(&folder.join(name), e));
        write(deck_name, &deck_text)?;
        write("corner.spice", &corner.model_header(pdk_root))?;
        write("rf_temperature.spice", &correction_text)?;
        write("dut.spice", &dut)?;
        write("params.spice", &format!(".param idc={idc:e}\n"))?;
        write(".spiceinit", "set num_threads=1\nset ng_nomodcheck\n")?;
        runs.push((row.clone(), corner.name.clone(), idc, folder, deck_name, figure));
    }

    let threads = threads.max(1);
    let results: Vec<(usize, Result<f64, String>)> = std::thread::scope(|scope| {
        let workers: Vec<_> = (0..threads)
            .map(|worker| {
                let runs = &runs;
                scope.spawn(move || {
                    (worker..runs.len())
                        .step_by(threads)
                        .map(|i| {
                            let (row, _, _, folder, deck, figure) = &runs[i];
                            (i, run_bench(folder, deck, figure).map(|v| v * row.scale))
                        })
                        .collect::<Vec<_>>()
                })
            })
            .collect();
        workers.into_iter().flat_map(|w| w.join().expect("a bench thread panicked")).collect()
    });
    let mut transients: Vec<Transient> = runs
        .into_iter()
        .map(|(row, corner, idc, folder, _, _)| Transient { row, corner, idc, folder, value: Err("not run".into()) })
        .collect();
    for (index, value) in results {
        transients[index].value = value;
    }
    Ok(transients)
}

/// Runs one deck in its folder and reads `figure = value` from what it printed.
fn run_bench(folder: &Path, deck: &str, figure: &str) -> Result<f64, String> {
    let output = std::process::Command::new("ngspice")
        .args(["-b", deck])
        .current_dir(folder)
        .env("OMP_NUM_THREADS", "1")
        .output()
        .map_err(|e| format!("cannot run ngspice: {e}"))?;
    let text = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
    let log = folder.join(format!("{deck}.log"));
    std::fs::write(&log, &text).map_err(|e| format!("{}: {e}", log.display()))?;
    if !output.status.success() {
        return Err(format!("ngspice failed in {}", folder.display()));
    }
    if let Some(line) = text.lines().find(|l| l.to_ascii_lowercase().contains("error")) {
        return Err(format!("{}: {}", log.display(), line.trim()));
    }
    let mut found = None;
    for line in text.lines() {
        if let Some((name, rest)) = line.split_once('=') {
            if name.trim() == figure {
                let value: f64 = rest.split_whitespace().next().and_then(|v| v.parse().ok()).ok_or_else(|| format!("{}: cannot read '{}'", log.display(), line.trim()))?;
                if found.is_some() {
                    return Err(format!("{}: {figure} is printed twice", log.display()));
                }
                found = Some(value);
            }
        }
    }
    found.ok_or_else(|| format!("{}: no {figure} was printed", log.display()))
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
        "{:<13} {:>5} {:>9} {:>9} {:>9} {:>6} {:>9} {:>8} {:>6} {:>8} {:>9} {:>9} {:>6}\n",
        "corner", "idc", "Z0", "Z(1MHz)", "f_n", "Q", "bw_3db", "peaking", "zeta", "noise", "supply", "R_F", "k"
    );
    text += &format!(
        "{:<13} {:>5} {:>9} {:>9} {:>9} {:>6} {:>9} {:>8} {:>6} {:>8} {:>9} {:>9} {:>6}\n",
        "", "uA", "kOhm", "kOhm", "MHz", "", "MHz", "dB", "", "nA", "uA", "kOhm", ""
    );
    for p in predictions {
        text += &format!(
            "{:<13} {:>5} {:>9.3} {:>9.3} {:>9.1} {:>6.3} {:>9.1} {:>8.3} {:>6.3} {:>8} {:>9.1} {:>9.3} {:>6.4}\n",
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
                let verdict = if held.miss(value, spec.margin) > 0.0 { "MISS" } else { "met" };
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
    for t in transients {
        let verdict = if t.miss(spec.margin) > 0.0 { "MISS" } else { "met" };
        match &t.value {
            Ok(v) => text += &format!("  {:<16} {:>10.4} {:<5} at {} and {} uA, ngspice: {verdict}\n", t.row.name, v / t.row.scale, t.row.unit, t.corner, (t.idc * 1e6).round()),
            Err(reason) => text += &format!("  {:<16} no figure at {} and {} uA: {reason}\n", t.row.name, t.corner, (t.idc * 1e6).round()),
        }
    }
    for (name, reason) in &spec.skipped {
        text += &format!("  {name:<16} not judged by the sizer: {reason}\n");
    }
    if !misses.is_empty() {
        text += "\nmisses:\n";
        for m in misses {
            text += &m.line();
        }
    }
    text
}
