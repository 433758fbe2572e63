use std::f64::consts::PI;

use num_complex::Complex64;

use crate::corners::Corner;
use crate::model::{ChainParams, ModelError};
use crate::spec::{Figure, Row, Spec};

use super::bias::{bias, Tables};
use super::grid::Proposal;

/// Grid of the bandwidth and peak walk, from 1 MHz up.
const WALK_POINTS_PER_DECADE: f64 = 40.0;
const WALK_STOP: f64 = 1e11;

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
    /// THD in %, estimated where the THD row asks for it
    pub thd_estimate: Option<f64>,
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
        thd_estimate: None,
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


/// Every photocurrent that some row names, in order.
pub fn photocurrents(spec: &Spec) -> Vec<f64> {
    let mut all: Vec<f64> = spec.rows.iter().flat_map(|r| r.idc.clone()).collect();
    all.push(0.0);
    all.sort_by(f64::total_cmp);
    all.dedup();
    all
}
