use std::collections::BTreeMap;
use std::sync::atomic::{AtomicU64, AtomicUsize, Ordering};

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
    let stop = if stop_early { Stop::FirstMiss } else { Stop::Never };
    let (predictions, misses, _) = walk(spec, tables, proposal, corners, noise_points, stop);
    (predictions, misses)
}

/// Where a walk over the corners and photocurrents ends early.
#[derive(Debug, Clone, Copy)]
enum Stop {
    Never,
    FirstMiss,
    /// at the first miss larger than this, which no point better than the best so far has
    Beyond(f64),
}

impl Stop {
    fn reached(self, misses: &[Miss]) -> bool {
        match self {
            Stop::Never => false,
            Stop::FirstMiss => !misses.is_empty(),
            Stop::Beyond(bound) => misses.iter().any(|m| m.miss > bound),
        }
    }
}

/// The walk behind `judge`, which also says whether it went the whole way.
fn walk(
    spec: &Spec,
    tables: &Tables,
    proposal: &Proposal,
    corners: &[&Corner],
    noise_points: f64,
    stop: Stop,
) -> (Vec<Prediction>, Vec<Miss>, bool) {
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
                    if stop.reached(&misses) {
                        return (predictions, misses, false);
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
            if stop.reached(&misses) {
                return (predictions, misses, false);
            }
        }
    }
    (predictions, misses, true)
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
/// them: the accepted ones by least supply current, then by the most margin. When none
/// is accepted, only the point of smallest largest miss matters, so the ranking holds
/// the points judged in full on the way to it, that one first. It also counts the row
/// that turned each point away first.
pub fn search(spec: &Spec, tables: &Tables, points: &[Proposal], threads: usize) -> (Vec<Ranked>, bool, Vec<(String, usize)>) {
    let accept: Vec<&Corner> = spec.corners.iter().filter(|c| spec.accept.contains(&c.name)).collect();
    let rank = |index: usize, stop: Stop| -> (Ranked, bool) {
        let (predictions, misses, whole) = walk(spec, tables, &points[index], &accept, SEARCH_NOISE_POINTS_PER_DECADE, stop);
        let supply = predictions.iter().filter(|p| p.idc == 0.0).map(|p| p.supply).fold(f64::NEG_INFINITY, f64::max);
        let miss = if misses.is_empty() { margin(spec, &predictions) } else { misses.iter().map(|m| m.miss).fold(f64::NEG_INFINITY, f64::max) };
        let first_miss = misses.first().map(|m| m.row.split(' ').next().unwrap_or("").to_string());
        (Ranked { index, supply, miss, first_miss }, whole)
    };

    let threads = threads.max(1);
    let mut first: Vec<Ranked> = std::thread::scope(|scope| {
        let workers: Vec<_> = (0..threads)
            .map(|worker| scope.spawn(move || (worker..points.len()).step_by(threads).map(|i| rank(i, Stop::FirstMiss).0).collect::<Vec<_>>()))
            .collect();
        workers.into_iter().flat_map(|w| w.join().expect("a search thread panicked")).collect()
    });
    first.sort_by_key(|r| r.index);
    let turned_away = rejections(&first);
    let mut accepted: Vec<Ranked> = first.iter().filter(|r| r.miss <= 0.0).cloned().collect();
    if !accepted.is_empty() {
        accepted.sort_by(|a, b| a.supply.total_cmp(&b.supply).then(a.miss.total_cmp(&b.miss)).then(a.index.cmp(&b.index)));
        return (accepted, true, turned_away);
    }

    // the first pass stopped at each point's first miss, which no later corner can lower
    let lower: Vec<f64> = first.iter().map(|r| r.miss).collect();
    let judged = least_largest_miss(&lower, threads, |index, bound| {
        let (ranked, whole) = rank(index, Stop::Beyond(bound));
        whole.then_some(ranked)
    });
    (judged, false, turned_away)
}

/// The point of smallest largest miss, found without judging most points in full.
/// `lower[i]` is a figure that point i's largest miss never falls below. The points are
/// taken in order of it, and `judge(i, bound)` may give up (None) once the point misses
/// by more than `bound`, the least largest miss found so far, since it can no longer
/// come first. A point whose lower figure passes the bound is never judged. Gives the
/// points judged in full, by largest miss, then supply current, then index, so the first
/// is the same whatever the thread count.
pub fn least_largest_miss(lower: &[f64], threads: usize, judge: impl Fn(usize, f64) -> Option<Ranked> + Sync) -> Vec<Ranked> {
    let mut order: Vec<usize> = (0..lower.len()).collect();
    order.sort_by(|&a, &b| lower[a].total_cmp(&lower[b]).then(a.cmp(&b)));
    let next = AtomicUsize::new(0);
    let best = AtomicU64::new(f64::INFINITY.to_bits());
    let worker = || {
        let mut judged = Vec::new();
        loop {
            let place = next.fetch_add(1, Ordering::Relaxed);
            let Some(&index) = order.get(place) else { break };
            let bound = f64::from_bits(best.load(Ordering::Relaxed));
            // ties with the best are judged, so that supply current and index settle them
            if lower[index] > bound {
                break;
            }
            if let Some(ranked) = judge(index, bound) {
                let _ = best.fetch_update(Ordering::Relaxed, Ordering::Relaxed, |bits| (ranked.miss < f64::from_bits(bits)).then_some(ranked.miss.to_bits()));
                judged.push(ranked);
            }
        }
        judged
    };
    let mut judged: Vec<Ranked> = std::thread::scope(|scope| {
        let workers: Vec<_> = (0..threads.max(1)).map(|_| scope.spawn(worker)).collect();
        workers.into_iter().flat_map(|w| w.join().expect("a search thread panicked")).collect()
    });
    judged.sort_by(|a, b| a.miss.total_cmp(&b.miss).then(a.supply.total_cmp(&b.supply)).then(a.index.cmp(&b.index)));
    judged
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
