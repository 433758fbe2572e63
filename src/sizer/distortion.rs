//! THD estimate from the tables, before any `.tran`

use std::f64::consts::PI;

use num_complex::Complex64;

use crate::corners::Corner;
use crate::spec::{Figure, Spec};

use super::bias::{bias, Tables};
use super::grid::Proposal;
use super::judge::{held, Miss};
use super::predict::Prediction;

/// The THD row's input, as benches/size/thd.sp drives it: 10 uA peak to peak at 10 MHz.
pub const FREQUENCY: f64 = 10e6;
pub const AMPLITUDE: f64 = 5e-6;
/// Harmonics 2 to 10, as the bench sums them.
pub const HARMONICS: usize = 10;
/// The largest error of the estimate against `.tran` that `make check-distortion`
/// allows. A point whose estimate misses the THD row by more is not confirmed.
pub const ERROR: f64 = 0.25;
/// Operating points over one period.
const SAMPLES: usize = 64;

/// The estimate at one corner and photocurrent.
#[derive(Debug, Clone)]
pub struct Distortion {
    /// THD in %, each harmonic scaled by the fall of the loop gain
    pub thd: f64,
    /// THD in % of the DC transfer alone
    pub quasi_static: f64,
    /// amplitude of v(out) at harmonics 1 to 10, V
    pub harmonics: Vec<f64>,
    /// the scale of harmonics 1 to 10
    pub scales: Vec<f64>,
}

/// Amplitudes of harmonics 1 to `count` of one period of equally spaced samples.
pub fn amplitudes(samples: &[f64], count: usize) -> Vec<f64> {
    let n = samples.len() as f64;
    (1..=count)
        .map(|h| {
            let sum: Complex64 = samples
                .iter()
                .enumerate()
                .map(|(j, &v)| v * Complex64::from_polar(1.0, -2.0 * PI * (h * j) as f64 / n))
                .sum();
            2.0 * sum.norm() / n
        })
        .collect()
}

/// THD in % of harmonic amplitudes, the first being the fundamental, each times its scale.
pub fn thd(harmonics: &[f64], scales: &[f64]) -> f64 {
    let distortion: f64 = harmonics.iter().zip(scales).skip(1).map(|(a, s)| (a * s).powi(2)).sum();
    100.0 * distortion.sqrt() / harmonics[0]
}

/// The estimate of a proposal at a corner and photocurrent. The operating point is
/// solved at every sample of one period of the input, and harmonics 2 to 10 of v(out)
/// come from its DFT. That DC transfer assumes the whole DC loop gain, which has fallen
/// at 10 MHz already, so harmonic h is raised by the square root of the falls of
/// |1 + T| at the fundamental and at h times it.
pub fn estimate(spec: &Spec, tables: &Tables, proposal: &Proposal, corner: &Corner, idc: f64) -> Result<Distortion, String> {
    let mut samples = Vec::with_capacity(SAMPLES);
    for j in 0..SAMPLES {
        let current = idc + AMPLITUDE * (2.0 * PI * j as f64 / SAMPLES as f64).sin();
        let point = bias(spec, tables, proposal, corner, current)?;
        samples.push(*point.nodes.last().expect("an output node"));
    }
    let harmonics = amplitudes(&samples, HARMONICS);
    if harmonics[0].is_nan() || harmonics[0] <= 0.0 {
        return Err("the output does not follow the input".to_string());
    }

    let chain = bias(spec, tables, proposal, corner, idc)?.chain;
    let difference = |f: f64| chain.return_difference(Complex64::new(0.0, 2.0 * PI * f)).map(|d| d.norm()).map_err(|e| e.to_string());
    let at_dc = difference(0.0)?;
    let fall = |f: f64| difference(f).map(|d| at_dc / d);
    let fundamental = fall(FREQUENCY)?;
    let mut scales = vec![1.0];
    for h in 2..=HARMONICS {
        scales.push((fundamental * fall(h as f64 * FREQUENCY)?).sqrt());
    }
    let ones = vec![1.0; HARMONICS];
    Ok(Distortion { thd: thd(&harmonics, &scales), quasi_static: thd(&harmonics, &ones), harmonics, scales })
}

/// Fills the estimate of every prediction that the THD row judges: at each accepted
/// corner and each photocurrent of the row.
pub fn estimate_rows(spec: &Spec, tables: &Tables, proposal: &Proposal, predictions: &mut [Prediction]) -> Result<(), String> {
    for row in spec.rows.iter().filter(|r| r.figure == Figure::Thd) {
        for prediction in predictions.iter_mut() {
            if !(spec.accept.contains(&prediction.corner) && row.idc.contains(&prediction.idc)) || prediction.thd_estimate.is_some() {
                continue;
            }
            let corner = spec.corners.iter().find(|c| c.name == prediction.corner).expect("a predicted corner");
            let found = estimate(spec, tables, proposal, corner, prediction.idc).map_err(|e| format!("THD at {} and {} uA: {e}", corner.name, prediction.idc * 1e6))?;
            prediction.thd_estimate = Some(found.thd);
        }
    }
    Ok(())
}

/// Every miss of the THD row by the estimates of a point.
pub fn estimated_misses(spec: &Spec, predictions: &[Prediction]) -> Vec<Miss> {
    let mut misses = Vec::new();
    for row in spec.rows.iter().filter(|r| r.figure == Figure::Thd) {
        for p in predictions.iter().filter(|p| row.idc.contains(&p.idc)) {
            if let Some(miss) = p.thd_estimate.and_then(|v| Miss::of(spec, row, &p.corner, p.idc, v * row.scale)) {
                misses.push(miss);
            }
        }
    }
    misses
}

/// The worst THD estimate as the row holds it: the largest miss, or with none the
/// greatest estimate.
pub fn estimated_worst(spec: &Spec, predictions: &[Prediction]) -> Option<Miss> {
    let row = spec.rows.iter().find(|r| r.figure == Figure::Thd)?;
    let mut worst: Option<Miss> = None;
    for p in predictions.iter().filter(|p| row.idc.contains(&p.idc)) {
        let Some(value) = p.thd_estimate else { continue };
        let found = Miss { row: row.name.clone(), corner: p.corner.clone(), idc: p.idc, value, unit: row.unit.clone(), miss: held(spec, row).miss(value * row.scale, spec.margin), own: row.miss(value * row.scale, 0.0) <= 0.0 };
        if worst.as_ref().is_none_or(|w| found.miss > w.miss) {
            worst = Some(found);
        }
    }
    worst
}
