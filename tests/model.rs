use std::f64::consts::PI;
use std::path::Path;
use std::process::Command;

use num_complex::Complex64;
use ocaline_sizer::model::{self, ChainParams, ChainStage, MIN_DAMPING, ModelFile, Response, StageParams};

mod common;

use common::{case, root};

fn tia_stage() -> StageParams {
    StageParams { gm: 4e-3, r_d: 2e3, r_f: 22e3, c_d: 200e-15, c_l: 100e-15 }
}

fn equal_chain(count: usize, gds: f64) -> ChainParams {
    ChainParams {
        r_f: 22e3,
        c_f: 0.0,
        c_in: 350e-15,
        c_load: 0.0,
        temperature: 27.0,
        band: vec![1e3, 150e6],
        stage: (0..count).map(|_| ChainStage { gm: 4e-3, gds, c_out: 254.6e-15, c_miller: 0.0, noise: 5e-3 }).collect(),
    }
}

fn bench(name: &str) -> ModelFile {
    ModelFile::load(&root().join("benches/model").join(name)).expect("bench file loads")
}

fn near(actual: f64, expected: f64, relative: f64, what: &str) {
    assert!(
        (actual - expected).abs() <= relative * expected.abs(),
        "{what}: {actual:e}, expected {expected:e} within {relative:e}"
    );
}

fn s(f: f64) -> Complex64 {
    Complex64::new(0.0, 2.0 * PI * f)
}

/// Bisects one parameter of a model so that its least damping ratio lands on `target`.
fn tuned(mut low: f64, mut high: f64, target: f64, damping_at: impl Fn(f64) -> f64) -> f64 {
    let rising = damping_at(high) > damping_at(low);
    for _ in 0..200 {
        let middle = (low + high) / 2.0;
        if (damping_at(middle) < target) == rising {
            low = middle;
        } else {
            high = middle;
        }
    }
    (low + high) / 2.0
}

// resistor-feedback stage

#[test]
fn the_voltage_gain_is_the_transimpedance_over_the_input_resistance() {
    let stages = [
        tia_stage(),
        StageParams { gm: 20e-3, r_d: 500.0, r_f: 1.2e3, c_d: 500e-15, c_l: 200e-15 },
        StageParams { gm: 0.3e-3, r_d: 40e3, r_f: 5e3, c_d: 1e-12, c_l: 10e-15 },
    ];
    for stage in &stages {
        let figures = stage.figures();
        near(figures.voltage_gain, figures.z_dc / figures.r_in, 1e-12, "G against R_T/R_in");
        near(stage.voltage_gain(), stage.z(Complex64::new(0.0, 0.0)).re / stage.r_in(), 1e-12, "from Z(s)");
    }
}

#[test]
fn unity_gm_times_feedback_resistance_gives_no_transimpedance() {
    let stage = StageParams { gm: 1e-3, r_f: 1e3, ..tia_stage() };
    assert_eq!(stage.gm * stage.r_f, 1.0);
    assert_eq!(stage.z0(), 0.0);
    assert_eq!(stage.voltage_gain(), 0.0);
    for f in [0.0, 1e6, 1e9] {
        assert_eq!(stage.z(s(f)).norm(), 0.0, "at {f} Hz");
    }

    // a little more gm gives a small inverting gain, a little less a small following one
    assert!(StageParams { gm: 1.01e-3, ..stage.clone() }.z(s(0.0)).re < 0.0);
    assert!(StageParams { gm: 0.99e-3, ..stage }.z(s(0.0)).re > 0.0);
}

#[test]
fn the_stage_inverts() {
    let stage = tia_stage();
    let figures = stage.figures();
    assert!(figures.z0 > 0.0);
    near(figures.z_dc, -figures.z0, 1e-12, "Z(0)");
    near(figures.z0, 2e3 * (4e-3 * 22e3 - 1.0) / (1.0 + 4e-3 * 2e3), 1e-12, "Z0 by hand");
    let phase = stage.z(s(1e3)).arg().to_degrees();
    assert!(phase.abs() > 179.9, "phase at 1 kHz {phase}");
}

#[test]
fn the_stage_closed_forms_match_its_node_equations() {
    let stage = tia_stage();
    let figures = stage.figures();
    for pole in &figures.poles {
        let size = stage.z(*pole * (1.0 + 1e-9)).norm();
        assert!(size > 1e6 * figures.z0, "|Z| near the pole {pole} is only {size:e}");
    }
    let corner = stage.z(s(figures.bandwidth)).norm();
    near(corner, figures.z0 / 2f64.sqrt(), 1e-12, "|Z| at the bandwidth");

    // the numerical search on Z(s) finds the closed-form bandwidth and peak
    let peaky = StageParams { gm: 20e-3, r_d: 1e3, r_f: 1e3, c_d: 100e-15, c_l: 100e-15 };
    for stage in [tia_stage(), peaky] {
        let figures = stage.figures();
        let magnitude = |f: f64| Ok(stage.z(s(f)).norm());
        let pole = figures.omega_n / (2.0 * PI);
        let found = Response::search(&magnitude, figures.z0, pole, pole).unwrap();
        near(found.bandwidth, figures.bandwidth, 1e-10, "bandwidth");
        near(found.peaking_db + 1.0, figures.peaking_db + 1.0, 1e-10, "peaking");
        near(found.peak_frequency + 1.0, figures.peak_frequency + 1.0, 1e-4, "peak frequency");
    }
}

#[test]
fn a_stage_pole_pair_just_under_half_damping_is_flagged_and_just_over_passes() {
    let damping_at = |c_l: f64| StageParams { c_l, ..tia_stage() }.figures().damping;
    for (target, flagged) in [(MIN_DAMPING - 1e-6, true), (MIN_DAMPING + 1e-6, false)] {
        let c_l = tuned(1e-15, 10e-12, target, damping_at);
        let figures = StageParams { c_l, ..tia_stage() }.figures();
        near(figures.damping, target, 1e-9, "tuned damping");
        assert_eq!(figures.flagged, flagged, "damping {}", figures.damping);
    }
}

// inverter chain

#[test]
fn one_stage_of_the_chain_is_the_resistor_feedback_stage() {
    let stage = tia_stage();
    let chain = ChainParams {
        r_f: stage.r_f,
        c_in: stage.c_d,
        c_load: stage.c_l / 2.0,
        stage: vec![ChainStage { gm: stage.gm, gds: 1.0 / stage.r_d, c_out: stage.c_l / 2.0, c_miller: 0.0, noise: 0.0 }],
        ..equal_chain(1, 1.0)
    };
    let closed = stage.figures();
    let figures = chain.figures(&[]).unwrap();
    near(figures.z_dc, closed.z_dc, 1e-12, "Z(0)");
    near(figures.bandwidth, closed.bandwidth, 1e-10, "bandwidth");
    let fit = figures.fit.unwrap();
    near(fit.omega_n, closed.omega_n, 1e-9, "omega_n");
    near(fit.q, closed.q, 1e-9, "Q");
    for stage_pole in &closed.poles {
        let nearest = figures.poles.iter().map(|p| (p - stage_pole).norm()).fold(f64::INFINITY, f64::min);
        assert!(nearest < 1e-9 * closed.omega_n, "no chain pole at {stage_pole}: {:?}", figures.poles);
    }
}

#[test]
fn the_chain_inverts_and_its_first_estimate_follows_the_hand_formula() {
    let chain = equal_chain(3, 4e-3 / 2.2);
    let figures = chain.figures(&[1e3]).unwrap();
    assert!(figures.z_dc < 0.0);
    assert!(figures.response[0].1.arg().to_degrees().abs() > 179.9);
    near(figures.loop_gain, 2.2f64.powi(3), 1e-12, "A");
    near(figures.f3db_estimate, (1.0 + 2.2f64.powi(3)) / (2.0 * PI * 22e3 * 350e-15), 1e-12, "(1 + A)/(2 pi R_F C_in)");

    // Z(0) by hand: R_F carries the whole input current and loads the last node, so
    // Z(0) = -(A R_F - 1/g_ds)/(1 + A), the chain's form of R_D (g_m R_F - 1)/(1 + g_m R_D)
    let gain: f64 = 2.2f64.powi(3);
    near(figures.z_dc, -(gain * 22e3 - 2.2 / 4e-3) / (1.0 + gain), 1e-12, "Z(0) by hand");
}

#[test]
fn every_chain_pole_is_a_root_of_the_node_determinant() {
    for name in ["thesis_stage.toml", "tia3_cf.toml", "peaking.toml"] {
        let chain = bench(name).chain.unwrap();
        let (g, c) = chain.matrices();
        let poles = chain.poles().unwrap();
        assert_eq!(poles.len(), chain.stage.len() + 1, "{name}");
        for pole in &poles {
            let at = |p: Complex64| {
                let y = g.iter().zip(&c).map(|(gr, cr)| gr.iter().zip(cr).map(|(&g, &c)| g + p * c).collect()).collect();
                model::determinant(y).norm()
            };
            let away = at(Complex64::new(0.0, pole.norm()));
            assert!(at(*pole) < 1e-9 * away, "{name}: det at {pole} is {:e} against {away:e}", at(*pole));
        }
        for pair in poles.windows(2) {
            assert!(pair[0].norm() <= pair[1].norm() * (1.0 + 1e-12), "{name}: poles out of order");
        }
    }
}

#[test]
fn a_chain_pole_pair_just_under_half_damping_is_flagged_and_just_over_passes() {
    let damping_at = |gds: f64| equal_chain(3, gds).figures(&[]).unwrap().least_damping;
    for (target, flagged) in [(MIN_DAMPING - 1e-6, true), (MIN_DAMPING + 1e-6, false)] {
        let gds = tuned(4e-3 / 3.0, 4e-3 / 1.5, target, damping_at);
        let figures = equal_chain(3, gds).figures(&[]).unwrap();
        near(figures.least_damping, target, 1e-7, "tuned damping");
        assert_eq!(figures.flagged, flagged, "least damping {}", figures.least_damping);
    }
}

#[test]
fn flagging_and_the_dominant_pair_do_not_hang_on_pole_order() {
    let pair = |zeta: f64, omega: f64| {
        let re = -zeta * omega;
        let im = omega * (1.0 - zeta * zeta).sqrt();
        [Complex64::new(re, im), Complex64::new(re, -im)]
    };
    let [a, b] = pair(0.49, 1e9);
    let [c, d] = pair(0.9, 3e9);
    assert!(model::flagged(&[a, b, c, d]));
    assert!(model::flagged(&[c, d, a, b]));
    assert!(!model::flagged(&[c, d]));
    assert!(model::flagged(&[Complex64::new(1e6, 0.0), c, d]));
    assert!(model::flagged(&[c, d, Complex64::new(1e6, 0.0)]));

    // a lone real pole below a complex pair leaves the pair as the dominant one
    let real = Complex64::new(-2e8, 0.0);
    assert_eq!(ChainParams::dominant_pair(&[real, a, b]), Some((a, b)));
    assert_eq!(ChainParams::dominant_pair(&[a, b, real]), Some((a, b)));
    let other = Complex64::new(-5e8, 0.0);
    assert_eq!(ChainParams::dominant_pair(&[real, other, a, b]), Some((real, other)));
}

#[test]
fn the_roots_of_a_known_polynomial_come_back() {
    // (x - 1)(x - 3)(x^2 + 2x + 5), and the same with every root doubled
    let expected = [Complex64::new(-1.0, -2.0), Complex64::new(-1.0, 2.0), Complex64::new(1.0, 0.0), Complex64::new(3.0, 0.0)];
    for (scale, coefficients) in [(1.0, vec![15.0, -14.0, 0.0, -2.0, 1.0]), (2.0, vec![15.0 * 16.0, -14.0 * 8.0, 0.0, -2.0 * 2.0, 1.0])] {
        let mut roots = model::polynomial_roots(&coefficients).unwrap();
        roots.sort_by(|a, b| a.re.total_cmp(&b.re).then(a.im.total_cmp(&b.im)));
        for (root, want) in roots.iter().zip(&expected) {
            assert!((root - want * scale).norm() < 1e-12 * scale, "{root} against {}", want * scale);
        }
    }
    // Faddeev and LeVerrier on a matrix with known eigenvalues 2 and 5
    let coefficients = model::characteristic(&vec![vec![4.0, 1.0], vec![2.0, 3.0]]);
    assert_eq!(coefficients, [10.0, -7.0, 1.0]);
}

#[test]
fn the_noise_of_r_f_alone_is_four_kt_over_r_f_at_low_frequency() {
    for temperature in [-40.0, 27.0, 85.0] {
        let mut chain = equal_chain(3, 4e-3 / 2.2);
        chain.temperature = temperature;
        chain.band = vec![10.0, 1e4];
        for stage in chain.stage.iter_mut() {
            stage.noise = 0.0;
        }
        let noise = chain.noise().unwrap();

        // R_F's noise current reaches the output as A R_F/(1 + A) and the signal as
        // |Z(0)| = (A R_F - 1/g_ds)/(1 + A)
        let loop_resistance = chain.loop_gain() * 22e3 * chain.stage[2].gds;
        let by_hand = (4.0 * model::BOLTZMANN * (temperature + 273.15) / 22e3 * (1e4 - 10.0)).sqrt() * loop_resistance
            / (loop_resistance - 1.0);
        near(noise.total, by_hand, 1e-6, "R_F noise");
        near(noise.r_f, by_hand, 1e-6, "R_F share");
        assert!(noise.stages.iter().all(|&n| n == 0.0));
    }
}

#[test]
fn the_stage_noise_adds_in_power_and_falls_with_the_gain_before_it() {
    let chain = equal_chain(3, 4e-3 / 2.2);
    let noise = chain.noise().unwrap();
    let power: f64 = noise.r_f.powi(2) + noise.stages.iter().map(|n| n * n).sum::<f64>();
    near(noise.total, power.sqrt(), 1e-12, "sum of powers");
    assert!(noise.stages[0] > noise.stages[1] && noise.stages[1] > noise.stages[2], "{:?}", noise.stages);

    // twice the first stage's noise density, sqrt(2) times its share
    let mut louder = chain.clone();
    louder.stage[0].noise *= 2.0;
    near(louder.noise().unwrap().stages[0], noise.stages[0] * 2f64.sqrt(), 1e-12, "first stage");
}

#[test]
fn the_committed_points_give_their_figures() {
    let thesis = bench("thesis_stage.toml");
    let figures = thesis.chain.unwrap().figures(&[]).unwrap();
    assert!(!figures.flagged);
    assert!(figures.bandwidth > 300e6 && figures.bandwidth < 500e6, "{}", figures.bandwidth);

    let peaking = bench("peaking.toml");
    assert!(peaking.stage.unwrap().figures().flagged);
    let figures = peaking.chain.unwrap().figures(&[]).unwrap();
    assert!(figures.flagged && figures.peaking_db > 3.0, "{} dB", figures.peaking_db);
}

// parameter files

fn refused(name: &str, key: &str) {
    let path = case(name);
    let error = ModelFile::load(&path).expect_err(name);
    assert_eq!(error.key, key, "{error}");
    assert!(error.to_string().contains(name), "{error}");
}

#[test]
fn a_bad_parameter_file_is_refused_with_its_file_and_key() {
    refused("model_garbled.toml", "r_d");
    refused("model_negative_rd.toml", "stage.r_d");
    refused("model_missing_cl.toml", "c_l");
    refused("model_unknown_key.toml", "c_f");
    refused("model_empty.toml", "");
    refused("model_even_chain.toml", "chain.stage");
    refused("model_no_stages.toml", "chain.stage");
    refused("model_band_reversed.toml", "chain.band");
    refused("model_zero_node.toml", "chain.stage[1].c_out");
    let error = ModelFile::load(&case("model_not_there.toml")).expect_err("missing file");
    assert!(error.to_string().contains("model_not_there.toml") && error.to_string().contains("cannot read"), "{error}");
}

#[test]
fn the_command_prints_json_and_fails_plainly_on_a_bad_file() {
    let sizer = env!("CARGO_BIN_EXE_ocaline-sizer");
    let file = root().join("benches/model/tia3_cf.toml");
    let output = Command::new(sizer).args(["model", "--json", "--at", "1e6"]).arg(&file).output().unwrap();
    assert!(output.status.success());
    let text = String::from_utf8(output.stdout).unwrap();
    let figures = ModelFile::load(&file).unwrap().stage.unwrap().figures();
    assert!(text.contains(&format!("\"z0\": {:?},", figures.z0)), "{text}");
    assert!(text.contains("\"chain\": {") && text.contains("\"noise\": {") && text.contains("\"frequency\": 1000000.0"));
    assert!(text.trim_end().ends_with('}'));

    for bad in [case("model_garbled.toml"), case("model_not_there.toml")] {
        let output = Command::new(sizer).args(["model", "--json"]).arg(&bad).output().unwrap();
        assert!(!output.status.success());
        assert!(output.stdout.is_empty(), "nothing is printed for {}", bad.display());
        let message = String::from_utf8(output.stderr).unwrap();
        assert!(message.contains(bad.file_name().unwrap().to_str().unwrap()), "{message}");
    }
    let output = Command::new(sizer).args(["model", "--at", "-5"]).arg(Path::new(&file)).output().unwrap();
    assert!(!output.status.success());
}

#[test]
fn poles_of_equal_stages_are_found() {
    // two equal inner stages give a double pole, which the sizer's grid met at ff
    let stage = |c_out: f64| ChainStage { gm: 0.0023753748025524065, gds: 0.001279675547279004, c_out, c_miller: 5.235013861645144e-15, noise: 0.004682006787633809 };
    let chain = ChainParams {
        r_f: 20415.10847823442,
        c_f: 1.1619884500000002e-14,
        c_in: 3.6252909126925016e-13,
        c_load: 1.0019537957428988e-13,
        temperature: -40.0,
        band: vec![1e3, 150e6],
        stage: vec![stage(2.5824745651607244e-13), stage(2.5824745651504437e-13), stage(1.109137448210144e-13)],
    };
    let poles = chain.poles().expect("the pole search converges");
    assert_eq!(poles.len(), 4);
    let (g, c) = chain.matrices();
    let scale = ocaline_sizer::model::determinant(real(&g)).norm();
    for pole in &poles {
        let pencil: Vec<Vec<Complex64>> = g.iter().zip(&c).map(|(gr, cr)| gr.iter().zip(cr).map(|(&a, &b)| Complex64::new(a, 0.0) + *pole * b).collect()).collect();
        let residual = ocaline_sizer::model::determinant(pencil).norm() / (scale + ocaline_sizer::model::determinant(real(&c)).norm() * pole.norm().powi(4));
        assert!(residual < 1e-9, "det(G + pC) at {pole} is {residual:e} of its scale");
    }
}

fn real(m: &[Vec<f64>]) -> Vec<Vec<Complex64>> {
    m.iter().map(|row| row.iter().map(|&v| Complex64::new(v, 0.0)).collect()).collect()
}

// return difference

#[test]
fn return_difference_at_dc_is_one_plus_the_chain_gain() {
    // `in` has no path to ground but R_F, so at DC it follows `out` and T(0) = A
    for count in [1, 3, 5] {
        let chain = equal_chain(count, 1.6e-3);
        let difference = chain.return_difference(Complex64::new(0.0, 0.0)).expect("solves");
        near(difference.re, 1.0 + 2.5f64.powi(count as i32), 1e-9, &format!("{count} stages"));
        assert!(difference.im.abs() < 1e-9, "{difference}");
    }
}

#[test]
fn return_difference_of_one_stage_against_the_hand_loop() {
    // cut at gm: the stage drives out, out reaches in through R_F parallel C_F
    let mut chain = equal_chain(1, 1.6e-3);
    chain.c_f = 20e-15;
    chain.c_load = 100e-15;
    let stage = &chain.stage[0];
    for f in [1e6, 100e6, 1e9] {
        let s = s(f);
        let feedback = 1.0 / chain.r_f + s * chain.c_f;
        let input = s * chain.c_in;
        let output = stage.gds + s * (stage.c_out + chain.c_load);
        let hand = 1.0 + stage.gm * feedback / ((feedback + input) * output + feedback * input);
        let model = chain.return_difference(s).expect("solves");
        assert!((model - hand).norm() <= 1e-9 * hand.norm(), "{f:e} Hz: {model} against {hand}");
    }
}

#[test]
fn return_difference_falls_with_frequency() {
    let chain = equal_chain(3, 1.6e-3);
    let at = |f: f64| chain.return_difference(s(f)).expect("solves").norm();
    assert!(at(1e6) > at(10e6) && at(10e6) > at(100e6), "{} {} {}", at(1e6), at(10e6), at(100e6));
}
