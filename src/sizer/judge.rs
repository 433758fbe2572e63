use std::collections::BTreeMap;

use crate::corners::Corner;
use crate::model::MIN_DAMPING;
use crate::spec::{reduce, Figure, Row, Spec};

use super::bias::Tables;
use super::grid::Proposal;
use super::predict::{photocurrents, predict, value, Prediction};

/// Grid of the noise integral during the search; the written point uses the model's own.
const SEARCH_NOISE_POINTS_PER_DECADE: f64 = 20.0;

/// A row's limits as the sizer holds them: the peaking row at the sizer's own target
/// where that is tighter.
pub fn held(spec: &Spec, row: &Row) -> Row {
    let mut held = row.clone();
    if row.figure == Figure::Peaking {
        held.max = Some(row.max.map_or(spec.peaking_target, |m| m.min(spec.peaking_target)));
    }
    held
}


/// One miss of a row: where, the figure in the row's unit, and how far outside as a
/// fraction. `own` marks a miss of the sizer's own targets alone (the margin, the
/// peaking target, the least damping) where the specification's limit is met.
#[derive(Debug, Clone)]
pub struct Miss {
    pub row: String,
    pub corner: String,
    pub idc: f64,
    pub value: f64,
    pub unit: String,
    pub miss: f64,
    pub own: bool,
}

impl Miss {
    /// The miss of a row's figure in SI units as the sizer holds it, or None when met.
    pub fn of(spec: &Spec, row: &Row, corner: &str, idc: f64, value: f64) -> Option<Miss> {
        let miss = held(spec, row).miss(value, spec.margin);
        (miss > 0.0).then(|| Miss {
            row: row.name.clone(),
            corner: corner.to_string(),
            idc,
            value: value / row.scale,
            unit: row.unit.clone(),
            miss,
            own: row.miss(value, 0.0) <= 0.0,
        })
    }

    pub fn line(&self) -> String {
        if self.value.is_nan() && self.idc.is_nan() {
            return format!("  {} at {}: {}\n", self.row, self.corner, self.unit);
        }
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
                    misses.push(Miss { row: format!("model ({reason})"), corner: corner.name.clone(), idc, value: f64::NAN, unit: String::new(), miss: f64::INFINITY, own: false });
                    if stop_early {
                        return (predictions, misses);
                    }
                    continue;
                }
            };
            for row in spec.rows.iter().filter(|r| r.idc.contains(&idc)) {
                if let Some(miss) = value(row, &prediction).and_then(|v| Miss::of(spec, row, &corner.name, idc, v)) {
                    misses.push(miss);
                }
            }
            if prediction.least_damping.is_nan() || prediction.least_damping < MIN_DAMPING {
                misses.push(Miss {
                    row: "damping".to_string(),
                    corner: corner.name.clone(),
                    idc,
                    value: prediction.least_damping,
                    unit: "(damping ratio)".to_string(),
                    miss: (MIN_DAMPING - prediction.least_damping) / MIN_DAMPING,
                    own: true,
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

/// A row's worst figure as its corner, photocurrent and value, or none where no prediction holds it
pub type Worst = Option<(String, f64, f64)>;

/// The worst of each row over a set of predictions, with where it is.
pub fn worst(spec: &Spec, predictions: &[Prediction]) -> Vec<(Row, Worst)> {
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
