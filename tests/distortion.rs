use std::f64::consts::PI;

use ocaline_sizer::sizer::{distortion, Miss, Prediction};
use ocaline_sizer::spec::{Figure, Row, Spec};

mod common;

use common::root;

fn wave(n: usize, parts: &[(usize, f64, f64)]) -> Vec<f64> {
    (0..n)
        .map(|j| {
            let x = 2.0 * PI * j as f64 / n as f64;
            0.6 + parts.iter().map(|&(h, a, phase)| a * (h as f64 * x + phase).sin()).sum::<f64>()
        })
        .collect()
}

#[test]
fn amplitudes_of_a_known_wave() {
    let samples = wave(64, &[(1, 0.1, 0.0), (2, 0.008, 0.3), (3, 0.002, -1.1), (10, 0.0005, 2.0)]);
    let found = distortion::amplitudes(&samples, 10);
    let expected = [0.1, 0.008, 0.002, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0005];
    for (h, (a, e)) in found.iter().zip(expected).enumerate() {
        assert!((a - e).abs() < 1e-12, "harmonic {}: {a} against {e}", h + 1);
    }
}

#[test]
fn thd_sums_harmonics_two_and_up_with_their_scales() {
    let harmonics = [0.1, 0.003, 0.004, 0.0];
    assert!((distortion::thd(&harmonics, &[1.0; 4]) - 5.0).abs() < 1e-12);
    // the fundamental's scale does not enter, a harmonic's does
    assert!((distortion::thd(&harmonics, &[7.0, 2.0, 1.0, 1.0]) - 100.0 * (0.006f64.powi(2) + 0.004f64.powi(2)).sqrt() / 0.1).abs() < 1e-12);
}

fn spec() -> Spec {
    Spec::load(&root().join("specs/tia3.toml"), &root()).expect("loads")
}

fn prediction(corner: &str, idc: f64, thd: Option<f64>) -> Prediction {
    Prediction {
        corner: corner.into(),
        idc,
        nodes: vec![],
        supply: 0.0,
        z0: 0.0,
        z_1mhz: 0.0,
        bandwidth: 0.0,
        peaking_db: 0.0,
        omega_n: 0.0,
        q: 0.0,
        least_damping: 1.0,
        stage_gains: vec![],
        noise: None,
        r_f: 0.0,
        r_f_simulated: 0.0,
        k: 1.0,
        c_f: 0.0,
        thd_estimate: thd,
    }
}

/// The THD row's 5 uA as the spec reader gives it, which is not the literal 5e-6.
fn half(spec: &Spec) -> f64 {
    spec.rows.iter().find(|r| r.figure == Figure::Thd).expect("a THD row").idc[1]
}

#[test]
fn the_worst_estimate_is_the_greatest_in_both_orders() {
    let spec = spec();
    let a = prediction("ss", 0.0, Some(0.9));
    let b = prediction("tt", half(&spec), Some(1.3));
    for list in [vec![a.clone(), b.clone()], vec![b.clone(), a.clone()]] {
        let worst = distortion::estimated_worst(&spec, &list).expect("a worst");
        assert_eq!((worst.corner.as_str(), worst.value), ("tt", 1.3));
        assert!((worst.miss - 0.3).abs() < 1e-12, "{}", worst.miss);
    }
    // 10 uA is not a photocurrent of the THD row, and a missing estimate is passed over
    let other = vec![prediction("ss", 10e-6, Some(5.0)), prediction("ff", 0.0, None), a.clone()];
    assert_eq!(distortion::estimated_worst(&spec, &other).expect("a worst").corner, "ss");
    assert!(distortion::estimated_worst(&spec, &[prediction("ff", 0.0, None)]).is_none());
}

#[test]
fn estimated_misses_start_just_past_the_limit() {
    let spec = spec();
    let list = [prediction("ss", 0.0, Some(1.0)), prediction("tt", 0.0, Some(1.0001)), prediction("ff", half(&spec), Some(0.5))];
    let misses = distortion::estimated_misses(&spec, &list);
    assert_eq!(misses.len(), 1, "{misses:?}");
    assert_eq!(misses[0].corner, "tt");
    assert!(!misses[0].own);
}

fn thd_row() -> Row {
    Row { name: "thd".into(), figure: Figure::Thd, unit: "%".into(), scale: 1.0, min: None, max: Some(1.0), idc: vec![0.0, 5e-6] }
}

#[test]
fn a_miss_inside_the_limit_is_our_own_target() {
    let mut spec = spec();
    spec.margin = 0.1;
    let row = thd_row();
    // inside the drawn-in limit, between it and the limit, and just past the limit
    assert!(Miss::of(&spec, &row, "ss", 0.0, 0.899).is_none());
    let own = Miss::of(&spec, &row, "ss", 0.0, 0.95).expect("a miss");
    assert!(own.own, "{own:?}");
    let missed = Miss::of(&spec, &row, "ss", 0.0, 1.0001).expect("a miss");
    assert!(!missed.own, "{missed:?}");

    // peaking between our 1.2 dB target and the 2 dB limit
    spec.margin = 0.0;
    let peaking = spec.rows.iter().find(|r| r.figure == Figure::Peaking).expect("a peaking row").clone();
    assert!(Miss::of(&spec, &peaking, "ss", 0.0, 1.19).is_none());
    assert!(Miss::of(&spec, &peaking, "ss", 0.0, 1.21).expect("a miss").own);
    assert!(!Miss::of(&spec, &peaking, "ss", 0.0, 2.01).expect("a miss").own);
}

#[test]
fn the_screen_runs_where_the_estimate_is_greatest() {
    let spec = spec();
    let at = |corner: &str, idc: f64, thd: f64| prediction(corner, idc, Some(thd));
    let half = half(&spec);
    let first = at("tt", half, 0.97);
    let second = at("ff", 0.0, 0.95);
    for pair in [[first.clone(), second.clone()], [second.clone(), first.clone()]] {
        let mut predictions = pair.to_vec();
        predictions.push(at("ss", 0.0, 0.5));
        let (list, screens) = ocaline_sizer::sizer::conditions(&spec, &predictions);
        assert_eq!(screens, 1);
        assert_eq!((list[0].row.figure, list[0].corner.name.as_str(), list[0].idc), (Figure::Thd, "tt", half));
    }

    // without estimates, the corner of least supply and then greatest R_F
    let mut plain: Vec<Prediction> = ["tt", "ss", "ff", "ff_hot", "ss_low_rc"].iter().map(|&c| prediction(c, 0.0, None)).collect();
    for p in plain.iter_mut() {
        p.r_f = if p.corner == "ss" { 24e3 } else { 18e3 };
    }
    let (list, _) = ocaline_sizer::sizer::conditions(&spec, &plain);
    assert_eq!((list[0].corner.name.as_str(), list[0].idc), ("ss", 0.0));
}

#[test]
fn a_transient_row_without_a_figure_is_judged_by_the_estimate_or_missed() {
    let spec = spec();
    let predictions = vec![prediction("ss", 0.0, Some(1.2)), prediction("tt", 0.0, Some(0.8))];
    let misses = ocaline_sizer::sizer::unconfirmed(&spec, &[], &predictions);
    let thd: Vec<&Miss> = misses.iter().filter(|m| m.row == "thd").collect();
    assert_eq!(thd.len(), 1, "{misses:?}");
    assert_eq!((thd[0].corner.as_str(), thd[0].value), ("ss", 1.2));
    // the step response has no estimate, so it cannot be shown met
    let ring: Vec<&Miss> = misses.iter().filter(|m| m.row == "stability").collect();
    assert_eq!(ring.len(), 1, "{misses:?}");
    assert!(!ring[0].own && ring[0].miss.is_infinite());
    assert!(ring[0].line().contains("not run in ngspice"), "{}", ring[0].line());

    // without estimates the THD row cannot be shown met either
    let bare = vec![prediction("ss", 0.0, None)];
    let misses = ocaline_sizer::sizer::unconfirmed(&spec, &[], &bare);
    assert!(misses.iter().any(|m| m.row == "thd" && m.miss.is_infinite()), "{misses:?}");
}
