use std::process::Command;

use ocaline_sizer::corners::{Corner, CornerSet};
use ocaline_sizer::passives::{self, Segment};

mod common;

use common::root;

const LIMITS: &str = "signoff/tia.limits.toml";

fn corner(name: &str) -> Corner {
    let path = root().join(LIMITS);
    let set = CornerSet::load(&path, &root()).expect("signoff limits load");
    set.corner(&path, name).expect("corner is listed").clone()
}

fn segment(name: &str, l_um: f64) -> Segment {
    passives::xhigh_po(&corner(name), l_um).expect("segment is in the model's domain")
}

fn near(actual: f64, expected: f64, relative: f64, what: &str) {
    assert!(
        (actual - expected).abs() <= relative * expected.abs(),
        "{what}: {actual:e}, expected {expected:e} within {relative:e}"
    );
}

// body temperature factor

// k as the architecture prints it, to three decimals
const PRINTED_TOLERANCE: f64 = 1e-3;

/// k by hand: tc1 = -1.47e-3 - 5e-7 rs, tc2 = 2.7e-6, from 25 C.
fn hand_k(rs: f64, temp: f64) -> f64 {
    let tc1 = -1.47e-3 - 5e-7 * rs;
    1.0 + tc1 * (temp - 25.0) + 2.7e-6 * (temp - 25.0) * (temp - 25.0)
}

#[test]
fn body_factor_matches_the_printed_and_hand_values() {
    let cases = [
        ("tt", 0.995, 1.0 + -2.47e-3 * 2.0 + 2.7e-6 * 4.0),
        ("ss", 0.852, 1.0 + -2.62e-3 * 60.0 + 2.7e-6 * 3600.0),
        ("ff", 1.162, 1.0 + -2.32e-3 * -65.0 + 2.7e-6 * 4225.0),
        ("ff_hot", 0.871, 1.0 + -2.32e-3 * 60.0 + 2.7e-6 * 3600.0),
        ("ss_low_rc", 0.871, 1.0 + -2.32e-3 * 60.0 + 2.7e-6 * 3600.0),
    ];
    for (name, printed, hand) in cases {
        let k = segment(name, 3.5).k;
        assert!((k - printed).abs() <= PRINTED_TOLERANCE, "{name}: k = {k}, printed {printed}");
        assert!((k - hand).abs() <= 1e-9, "{name}: k = {k}, by hand {hand}");
        assert_eq!(k, passives::body_factor(&corner(name)));
    }
}

#[test]
fn wrong_tc1_sign_or_missing_tc2_fails_at_minus_40() {
    let ff = corner("ff");
    let k = passives::body_factor(&ff);
    let rs = passives::sheet_resistance(&ff);
    let rise = ff.temp - 25.0;
    let tc1 = -1.47e-3 - 5e-7 * rs;
    let flipped = 1.0 - tc1 * rise + 2.7e-6 * rise * rise;
    let linear = 1.0 + tc1 * rise;

    assert!((k - hand_k(rs, ff.temp)).abs() <= 1e-9);
    for (what, wrong) in [("tc1 of the wrong sign", flipped), ("tc2 dropped", linear)] {
        assert!((wrong - 1.162).abs() > PRINTED_TOLERANCE, "{what}: {wrong} still reads as 1.162");
        assert!((wrong - k).abs() > 1e-9, "{what}: {wrong} passes the hand check");
    }
}

// one 3.5 um segment at tt

#[test]
fn segment_body_and_heads_at_tt() {
    let tt = segment("tt", 3.5);

    // leff = 3.4408, weff = 0.294, less 0.0672 (0.69 - 0.35) for current crowding
    let body = 2000.0 * 3.4408 / (0.294 - 0.022848);
    let heads = 2.0 * 188.2 / (0.271152 + 1.41) * (1.0 - 4.3e-4 * 2.0 - 1.3e-5 * 4.0);
    near(tt.body, body, 1e-9, "body");
    near(tt.heads, heads, 1e-9, "heads");
    assert!((tt.body - 25379.12).abs() < 0.01, "body {}", tt.body);
    assert!((tt.heads - 223.69).abs() < 0.01, "heads {}", tt.heads);

    near(tt.simulated, body + heads, 1e-12, "simulated");
    near(tt.actual, tt.k * body + heads, 1e-12, "actual");
    near(tt.capacitance, 0.294 * (3.5 + 2.08) * 1.06e-4 * 1e-12, 1e-9, "capacitance");
}

#[test]
fn mim_at_the_cap_spreads() {
    near(passives::mim(&corner("tt"), 4.0, 4.0).unwrap(), 2e-15 * 4.15 * 4.15, 1e-9, "typical");
    near(passives::mim(&corner("ss"), 4.0, 4.0).unwrap(), 2.23e-15 * 4.245 * 4.245, 1e-9, "high");
    near(passives::mim(&corner("ff"), 4.0, 4.0).unwrap(), 1.78e-15 * 4.055 * 4.055, 1e-9, "low");
}

// refused input

#[test]
fn lengths_outside_the_model_are_refused() {
    let tt = corner("tt");
    for l_um in [0.0592, 0.05, 0.0, -1.0, f64::NAN, f64::INFINITY] {
        let error = passives::xhigh_po(&tt, l_um).expect_err("no body is left");
        assert!(error.message.contains("leff"), "{l_um}: {}", error.message);
    }
    assert!(passives::xhigh_po(&tt, 0.06).is_ok());
}

#[test]
fn bad_mim_sizes_and_processes_are_refused() {
    let tt = corner("tt");
    for (w, l) in [(0.0, 4.0), (4.0, -1.0), (f64::NAN, 4.0)] {
        assert!(passives::mim(&tt, w, l).is_err(), "{w} by {l}");
    }
    let unknown = Corner { process: "xx".to_string(), ..tt };
    let error = passives::xhigh_po(&unknown, 3.5).expect_err("no sw_polycd");
    assert!(error.message.contains("sw_polycd"), "{}", error.message);
}

// against ngspice

fn printed(output: &str, name: &str) -> f64 {
    let line = output
        .lines()
        .find(|line| line.trim_start().starts_with(&format!("{name} =")))
        .unwrap_or_else(|| panic!("ngspice printed no {name}:\n{output}"));
    line.split('=').nth(1).unwrap().trim().parse().unwrap_or_else(|_| panic!("cannot read {line}"))
}

#[test]
fn ngspice_reads_the_simulated_segment_and_the_mim() {
    let binary = env!("CARGO_BIN_EXE_ocaline-sizer");
    for name in ["tt", "ss", "ff"] {
        let models = Command::new(binary)
            .args(["models", name, "--corners", LIMITS, "--root"])
            .arg(root())
            .current_dir(root())
            .output()
            .expect("ocaline-sizer runs");
        assert!(models.status.success(), "models {name}: {}", String::from_utf8_lossy(&models.stderr));
        let header = String::from_utf8(models.stdout).unwrap();

        // r1 sits at ground with the substrate, so the kit's substrate term is exactly 1
        let deck = format!(
            "* xhigh_po segment and MIM at {name}\n{header}\
             x1 a 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=3.5\n\
             i1 0 a dc 1u\n\
             x2 b b 0 sky130_fd_pr__res_xhigh_po_0p35 l=3.5\n\
             v2 b 0 dc 0 ac 1\n\
             x3 c 0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4\n\
             v3 c 0 dc 0 ac 1\n\
             .control\n\
             op\n\
             let r_segment = v(a) / 1u\n\
             print r_segment\n\
             ac lin 1 1meg 1meg\n\
             let c_parasitic = -imag(i(v2)) / (2 * pi * 1meg)\n\
             let c_mim = -imag(i(v3)) / (2 * pi * 1meg)\n\
             print c_parasitic c_mim\n\
             .endc\n\
             .end\n"
        );
        let folder = std::env::temp_dir().join(format!("ocaline-passives-{name}-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        std::fs::write(folder.join("segment.sp"), deck).unwrap();
        let run = Command::new("ngspice").args(["-b", "segment.sp"]).current_dir(&folder).output().expect("ngspice runs");
        let output = String::from_utf8_lossy(&run.stdout).to_string();
        assert!(run.status.success(), "ngspice at {name}:\n{output}{}", String::from_utf8_lossy(&run.stderr));

        let corner = corner(name);
        let expected = passives::xhigh_po(&corner, 3.5).unwrap();
        let mim = passives::mim(&corner, 4.0, 4.0).unwrap();
        let simulated = printed(&output, "r_segment");
        let parasitic = printed(&output, "c_parasitic");
        let capacitor = printed(&output, "c_mim");
        println!(
            "{name}: segment {simulated} Ohm against {:.1} ({:+.4} %), MIM {capacitor:e} F against {mim:e} ({:+.4} %)",
            expected.simulated,
            100.0 * (simulated / expected.simulated - 1.0),
            100.0 * (capacitor / mim - 1.0),
        );
        near(simulated, expected.simulated, 1e-3, &format!("{name} segment"));
        near(parasitic, expected.capacitance, 1e-3, &format!("{name} poly to substrate"));
        near(capacitor, mim, 1e-3, &format!("{name} MIM"));
        std::fs::remove_dir_all(&folder).ok();
    }
}
