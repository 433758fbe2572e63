use std::path::{Path, PathBuf};
use std::process::{Command, Output};
use std::sync::Mutex;

use ocaline_sizer::error::InputError;
use ocaline_sizer::sizer::{least_largest_miss, Ranked};
use ocaline_sizer::spec::{is_worse, reduce, spice_number, Figure, Row, Spec};

mod common;

use common::{case, root};

fn row(figure: Figure, min: Option<f64>, max: Option<f64>) -> Row {
    Row { name: "row".into(), figure, unit: String::new(), scale: 1.0, min, max, idc: vec![0.0] }
}

fn at_least(min: f64) -> Row {
    row(Figure::Bandwidth, Some(min), None)
}

fn at_most(max: f64) -> Row {
    row(Figure::Supply, None, Some(max))
}

fn window(min: f64, max: f64) -> Row {
    row(Figure::Transimpedance, Some(min), Some(max))
}

/// The corner that `reduce` picks from (corner, value) pairs at one photocurrent.
fn worst_of(row: &Row, values: &[(&str, f64)]) -> (String, f64) {
    let (corner, _, value) = reduce(row, values.iter().map(|&(corner, value)| (corner, 0.0, value))).expect("a worst value");
    (corner, value)
}

/// Both orders of two values give the same worst corner.
fn worst_both_ways(row: &Row, first: (&str, f64), second: (&str, f64), expected: &str) {
    assert_eq!(worst_of(row, &[first, second]).0, expected, "{first:?} then {second:?}");
    assert_eq!(worst_of(row, &[second, first]).0, expected, "{second:?} then {first:?}");
}

// corner reduction

#[test]
fn min_row_keeps_the_least() {
    let row = at_least(150e6);
    worst_both_ways(&row, ("tt", 210e6), ("ss", 160e6), "ss");
    worst_both_ways(&row, ("tt", 140e6), ("ss", 120e6), "ss");
    assert_eq!(worst_of(&row, &[("tt", 300e6), ("ss", 170e6), ("ff", 250e6)]), ("ss".to_string(), 170e6));
}

#[test]
fn max_row_keeps_the_greatest() {
    let row = at_most(800e-6);
    worst_both_ways(&row, ("tt", 400e-6), ("ff_hot", 700e-6), "ff_hot");
    worst_both_ways(&row, ("tt", 900e-6), ("ff_hot", 850e-6), "tt");
    assert_eq!(worst_of(&row, &[("tt", 400e-6), ("ff_hot", 700e-6), ("ss", 300e-6)]), ("ff_hot".to_string(), 700e-6));
}

#[test]
fn window_keeps_the_value_further_outside() {
    let row = window(15e3, 28e3);
    // 1 kOhm below is 6.7 % of the low edge, 1.5 kOhm above is 5.4 % of the high edge
    worst_both_ways(&row, ("ff_hot", 14e3), ("ss", 29.5e3), "ff_hot");
    // 0.5 kOhm below is 3.3 %, 1.5 kOhm above is 5.4 %
    worst_both_ways(&row, ("ff_hot", 14.5e3), ("ss", 29.5e3), "ss");
    worst_both_ways(&row, ("tt", 20e3), ("ss", 29e3), "ss");
    worst_both_ways(&row, ("tt", 20e3), ("ff_hot", 14e3), "ff_hot");
}

#[test]
fn window_keeps_the_value_nearer_an_edge() {
    let row = window(15e3, 28e3);
    // 1 kOhm inside the low edge is 6.7 % of it, 1.5 kOhm inside the high edge is 5.4 %
    worst_both_ways(&row, ("ff_hot", 16e3), ("ss", 26.5e3), "ss");
    worst_both_ways(&row, ("ff_hot", 15.5e3), ("ss", 26.5e3), "ff_hot");
    worst_both_ways(&row, ("tt", 21e3), ("ss", 17e3), "ss");
}

#[test]
fn ties_keep_the_first() {
    assert_eq!(worst_of(&at_least(150e6), &[("tt", 160e6), ("ss", 160e6)]).0, "tt");
    assert_eq!(worst_of(&at_least(150e6), &[("ss", 160e6), ("tt", 160e6)]).0, "ss");
    assert_eq!(worst_of(&at_most(800e-6), &[("ff", 700e-6), ("ff_hot", 700e-6)]).0, "ff");
    assert_eq!(worst_of(&at_most(800e-6), &[("ff_hot", 700e-6), ("ff", 700e-6)]).0, "ff_hot");

    // 1 below 10 and 2 above 20 are both a tenth of their edge
    let row = window(10.0, 20.0);
    assert_eq!(row.miss(9.0, 0.0), row.miss(22.0, 0.0));
    assert_eq!(worst_of(&row, &[("ss", 9.0), ("ff", 22.0)]).0, "ss");
    assert_eq!(worst_of(&row, &[("ff", 22.0), ("ss", 9.0)]).0, "ff");
}

#[test]
fn a_figure_that_is_not_a_number_is_the_worst() {
    for row in [at_least(150e6), at_most(800e-6), window(15e3, 28e3)] {
        for good in [0.0, 1e-3, 20e3, 1e9, -1.0] {
            let (corner, value) = worst_of(&row, &[("tt", good), ("ss", f64::NAN)]);
            assert!(corner == "ss" && value.is_nan(), "{row:?}: {good} then NaN gave {corner}");
            let (corner, value) = worst_of(&row, &[("ss", f64::NAN), ("tt", good)]);
            assert!(corner == "ss" && value.is_nan(), "{row:?}: NaN then {good} gave {corner}");
        }
        let (corner, _) = worst_of(&row, &[("tt", 1.0), ("ss", f64::NAN), ("ff", 2.0), ("ff_hot", f64::NAN)]);
        assert_eq!(corner, "ss");
    }
}

#[test]
fn nothing_to_reduce_gives_none() {
    assert!(reduce(&at_least(1.0), std::iter::empty()).is_none());
}

#[test]
fn is_worse_by_kind_of_row() {
    let min = at_least(150e6);
    assert!(is_worse(&min, 160e6, 200e6));
    assert!(!is_worse(&min, 200e6, 160e6));
    assert!(!is_worse(&min, 160e6, 160e6));

    let max = at_most(800e-6);
    assert!(is_worse(&max, 700e-6, 400e-6));
    assert!(!is_worse(&max, 400e-6, 700e-6));
    assert!(!is_worse(&max, 700e-6, 700e-6));

    let window = window(15e3, 28e3);
    assert!(is_worse(&window, 14e3, 29.5e3));
    assert!(!is_worse(&window, 29.5e3, 14e3));
    assert!(is_worse(&window, 26.5e3, 16e3));
    assert!(!is_worse(&window, 16e3, 26.5e3));
    assert!(!is_worse(&window, 20e3, 20e3));

    for row in [&min, &max, &window] {
        assert!(is_worse(row, f64::NAN, 1.0));
        assert!(!is_worse(row, 1.0, f64::NAN));
        assert!(!is_worse(row, f64::NAN, f64::NAN));
    }
}

// margins

#[test]
fn min_row_drawn_in_by_the_margin() {
    let row = at_least(150e6);
    assert!(row.miss(149.9e6, 0.0) > 0.0);
    assert!(row.miss(150.1e6, 0.0) <= 0.0);
    assert!(row.miss(150e6, 0.0) <= 0.0);
    // 5 % draws 150 MHz up to 157.5 MHz
    assert!(row.miss(157.4e6, 0.05) > 0.0);
    assert!(row.miss(151e6, 0.05) > 0.0);
    assert!(row.miss(157.6e6, 0.05) <= 0.0);
    assert!((row.miss(135e6, 0.0) - 0.1).abs() < 1e-12);
}

#[test]
fn max_row_drawn_in_by_the_margin() {
    let row = at_most(800e-6);
    assert!(row.miss(801e-6, 0.0) > 0.0);
    assert!(row.miss(799e-6, 0.0) <= 0.0);
    // 5 % draws 800 uA down to 760 uA
    assert!(row.miss(761e-6, 0.05) > 0.0);
    assert!(row.miss(790e-6, 0.05) > 0.0);
    assert!(row.miss(759e-6, 0.05) <= 0.0);
    assert!((row.miss(880e-6, 0.0) - 0.1).abs() < 1e-12);
}

#[test]
fn window_drawn_in_at_both_ends() {
    let row = window(15e3, 28e3);
    assert!(row.miss(14.9e3, 0.0) > 0.0);
    assert!(row.miss(15.1e3, 0.0) <= 0.0);
    assert!(row.miss(28.1e3, 0.0) > 0.0);
    assert!(row.miss(27.9e3, 0.0) <= 0.0);
    // 5 % draws the window in to 15.75 to 26.6 kOhm
    assert!(row.miss(15.7e3, 0.05) > 0.0);
    assert!(row.miss(15.8e3, 0.05) <= 0.0);
    assert!(row.miss(26.7e3, 0.05) > 0.0);
    assert!(row.miss(26.5e3, 0.05) <= 0.0);
    assert!(row.miss(20e3, 0.05) <= 0.0);
}

#[test]
fn a_figure_that_is_not_finite_misses() {
    for row in [at_least(150e6), at_most(800e-6), window(15e3, 28e3)] {
        assert_eq!(row.miss(f64::NAN, 0.0), f64::INFINITY);
        assert_eq!(row.miss(f64::INFINITY, 0.05), f64::INFINITY);
    }
}

// photocurrents

#[test]
fn spice_numbers() {
    let near = |text: &str, expected: f64| {
        let value = spice_number(text).unwrap_or_else(|| panic!("'{text}' was refused"));
        assert!((value - expected).abs() <= 1e-12 * expected.abs(), "'{text}' read as {value}, not {expected}");
    };
    near("0", 0.0);
    near("5u", 5e-6);
    near("10u", 10e-6);
    near("1e-6", 1e-6);
    near("10meg", 10e6);
    near("10MEG", 10e6);
    near("2.5k", 2.5e3);
    assert_eq!(spice_number("garbage"), None);
    assert_eq!(spice_number("5x"), None);
    assert_eq!(spice_number(""), None);
}

// specification refusals

fn refusal(name: &str) -> InputError {
    match Spec::load(&case(name), &root()) {
        Ok(_) => panic!("{name} was accepted"),
        Err(error) => error,
    }
}

fn refused_at(name: &str, file: &Path, key: &str) -> InputError {
    let error = refusal(name);
    assert_eq!(error.file, file, "{name}: {error}");
    assert_eq!(error.key, key, "{name}: {error}");
    assert!(error.to_string().contains(&file.display().to_string()), "{name}: {error}");
    error
}

fn refused(name: &str, key: &str) -> InputError {
    refused_at(name, &case(name), key)
}

#[test]
fn the_committed_spec_and_the_impossible_case_load() {
    for path in [root().join("specs/tia3.toml"), case("size_impossible.toml")] {
        if let Err(error) = Spec::load(&path, &root()) {
            panic!("{error}");
        }
    }
}

#[test]
fn garbled_spec_is_refused() {
    let error = refused("size_garbled.toml", "block");
    assert!(error.message.contains("line 3"), "{error}");
}

#[test]
fn unknown_kit_is_refused() {
    let error = refused("size_nokit.toml", "kit");
    assert!(error.message.contains("nokit"), "{error}");
}

#[test]
fn unknown_key_is_refused() {
    refused("size_unknown_key.toml", "gain");
}

#[test]
fn missing_search_is_refused() {
    refused("size_no_search.toml", "search");
}

#[test]
fn limits_and_rows_together_are_refused() {
    refused("size_limits_and_rows.toml", "limits");
}

#[test]
fn neither_limits_nor_rows_is_refused() {
    refused("size_no_rows.toml", "limits");
}

#[test]
fn even_stage_count_is_refused() {
    let error = refused("size_even_stages.toml", "stages");
    assert!(error.message.contains('4'), "{error}");
}

#[test]
fn accepted_corner_missing_from_the_corner_file_is_refused() {
    let error = refused("size_unknown_corner.toml", "accept[1]");
    assert!(error.message.contains("slow_cold"), "{error}");
    assert!(error.message.contains("tia.limits.toml"), "{error}");
}

#[test]
fn row_figure_the_sizer_cannot_predict_is_refused() {
    let error = refused("size_unknown_figure.toml", "row[1].figure");
    assert!(error.message.contains("compress.i1db"), "{error}");
}

#[test]
fn row_photocurrent_that_is_not_a_number_is_refused() {
    let error = refused("size_bad_idc.toml", "row[0].at.idc[1]");
    assert!(error.message.contains("five"), "{error}");
}

#[test]
fn inline_row_refusals_name_the_spec_and_the_field() {
    // the key after the name of the array; the tests above hold the whole key
    for (name, field, word) in [("size_unknown_figure.toml", "[1].figure", "compress.i1db"), ("size_bad_idc.toml", "[0].at.idc[1]", "five")] {
        let error = refusal(name);
        assert_eq!(error.file, case(name), "{name}: {error}");
        assert!(error.key.ends_with(field), "{name}: {error}");
        assert!(error.message.contains(word), "{name}: {error}");
    }
}

#[test]
fn pmos_of_a_common_source_block_is_refused() {
    refused("size_cs_pmos.toml", "pmos");
}

// the binary

fn size(arguments: &[&str]) -> Output {
    Command::new(env!("CARGO_BIN_EXE_ocaline-sizer"))
        .arg("size")
        .args(arguments)
        .current_dir(root())
        .output()
        .expect("ocaline-sizer runs")
}

fn fresh(name: &str) -> PathBuf {
    let folder = std::env::temp_dir().join(format!("ocaline-sizer-{}-{name}", std::process::id()));
    let _ = std::fs::remove_dir_all(&folder);
    folder
}

fn fails_naming(output: &Output, words: &[&str]) {
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert_eq!(output.status.code(), Some(1), "{stderr}");
    for word in words {
        assert!(stderr.contains(word), "no '{word}' in: {stderr}");
    }
}

#[test]
fn size_refuses_a_garbled_spec_and_writes_nothing() {
    let out = fresh("garbled");
    let output = size(&["tests/cases/size_garbled.toml", "--out", out.to_str().unwrap()]);
    fails_naming(&output, &["tests/cases/size_garbled.toml", "key 'block'"]);
    assert!(!out.exists(), "wrote {}", out.display());
}

#[test]
fn size_refuses_an_unknown_kit_and_writes_nothing() {
    let out = fresh("nokit");
    let output = size(&["tests/cases/size_nokit.toml", "--out", out.to_str().unwrap()]);
    fails_naming(&output, &["tests/cases/size_nokit.toml", "key 'kit'", "nokit"]);
    assert!(!out.exists(), "wrote {}", out.display());
}

#[test]
fn size_refuses_to_run_without_tables_and_writes_nothing() {
    let tables = fresh("no-tables");
    std::fs::create_dir_all(&tables).unwrap();
    let out = fresh("no-tables-out");
    let output = size(&["tests/cases/size_impossible.toml", "--tables", tables.to_str().unwrap(), "--out", out.to_str().unwrap()]);

    // the case sizes at tt alone, and the NMOS table is read first
    let missing = tables.join("nfet_01v8_lvt_tt.csv");
    fails_naming(&output, &[&missing.display().to_string()]);
    assert!(!out.exists(), "wrote {}", out.display());
    assert_eq!(std::fs::read_dir(&tables).unwrap().count(), 0, "wrote into {}", tables.display());
    std::fs::remove_dir_all(&tables).unwrap();
}

#[test]
fn searched_stage_counts_reach_the_grid() {
    let spec = Spec::load(&case("size_searched_stages.toml"), &root()).expect("loads");
    assert_eq!(spec.stage_counts, vec![1, 3, 5]);
    let models = std::path::PathBuf::from(std::env::var("PDK_ROOT").expect("PDK_ROOT")).join("sky130A/libs.tech/combined/continuous/models_fet.spice");
    let points = ocaline_sizer::sizer::grid(&spec, &models).expect("a grid").points;
    for count in [1, 3, 5] {
        assert!(points.iter().any(|p| p.stages == count), "no point of {count} stages");
    }
    let fixed = Spec::load(&root().join("specs/tia3.toml"), &root()).expect("loads");
    assert_eq!(fixed.stage_counts, vec![3]);
}

#[test]
fn an_even_searched_count_and_a_count_given_twice_are_refused() {
    refused("size_searched_even_stages.toml", "search.stages[1]");
    refused("size_stages_twice.toml", "stages");
}

#[test]
fn a_row_key_that_is_not_signoff_s_is_refused() {
    let error = refusal("size_row_unknown_key.toml");
    assert_eq!(error.file, case("size_row_unknown_key.toml"), "{error}");
    assert!(error.to_string().contains("mn"), "{error}");
}

#[test]
fn every_finger_of_the_grid_lies_in_the_tables_width_bin() {
    use ocaline_sizer::sizer::Amplifier;
    let spec = Spec::load(&root().join("specs/tia3.toml"), &root()).expect("loads");
    let models = std::path::PathBuf::from(std::env::var("PDK_ROOT").expect("PDK_ROOT")).join("sky130A/libs.tech/combined/continuous/models_fet.spice");
    let points = ocaline_sizer::sizer::grid(&spec, &models).expect("a grid").points;
    let pmos = spec.pmos.as_ref().expect("a chain");
    let mut bins = std::collections::BTreeMap::new();
    let mut even = 0;
    for point in &points {
        let Amplifier::Chain { driver_n, driver_p, load_n, load_p } = &point.amplifier else { panic!("not a chain") };
        let (n_bin, p_bin) = *bins.entry(point.l).or_insert_with(|| {
            let bin = |model: &str, w: i64| ocaline_sizer::gmid::width_bin(&models, model, point.l, w).expect("a bin");
            (bin(&spec.nmos.model, spec.nmos.table_w), bin(&pmos.model, pmos.table_w))
        });
        for (fingers, bin) in [(driver_n, n_bin), (load_n, n_bin), (driver_p, p_bin), (load_p, p_bin)] {
            assert!(fingers.w >= bin.0 && fingers.w < bin.1, "{fingers:?} outside {bin:?}");
        }
        even += usize::from(driver_n.nf % 2 == 0);
    }
    // a driver of 2 um or more always splits into an even count inside the NMOS bin
    assert!(even * 10 >= points.len() * 9, "{even} of {} drivers even", points.len());
}

// designs read back as proposals

fn tia3_spec() -> Spec {
    Spec::load(&root().join("specs/tia3.toml"), &root()).expect("loads")
}

fn models() -> PathBuf {
    PathBuf::from(std::env::var("PDK_ROOT").expect("PDK_ROOT")).join("sky130A/libs.tech/combined/continuous/models_fet.spice")
}

#[test]
fn every_grid_point_reads_back_from_its_design_text() {
    use ocaline_sizer::design::Design;
    use ocaline_sizer::sizer::{design_text, from_design, grid};
    let spec = tia3_spec();
    let points = grid(&spec, &models()).expect("a grid").points;
    let folder = fresh("read-back");
    std::fs::create_dir_all(&folder).unwrap();
    // every C_F side, with and without one, and both ends of the grid
    let picks = [0, 1, 8, points.len() / 2, points.len() - 1];
    for index in picks {
        let path = folder.join(format!("point{index}.toml"));
        std::fs::write(&path, design_text(&spec, &points[index])).unwrap();
        let design = Design::load(&path, &root()).expect("the design text loads");
        assert_eq!(from_design(&spec, &design).expect("reads back"), points[index], "point {index}");
    }
    std::fs::remove_dir_all(&folder).unwrap();
}

#[test]
fn a_design_the_model_cannot_hold_is_refused_with_its_key() {
    use ocaline_sizer::design::Design;
    let spec = tia3_spec();
    for (name, key) in [
        ("predict_unequal_stages.toml", "tia.stages"),
        ("predict_other_segment.toml", "tia.rf.l"),
        ("predict_oblong_cf.toml", "cf"),
        ("predict_other_block.toml", ""),
    ] {
        let design = Design::load(&case(name), &root()).expect("the design itself is sound");
        let error = ocaline_sizer::sizer::from_design(&spec, &design).expect_err(name);
        assert_eq!(error.key, key, "{name}: {error}");
        assert_eq!(error.file, case(name), "{name}: {error}");
    }
}

#[test]
fn a_searched_width_that_no_finger_count_fits_is_named() {
    let spec = Spec::load(&case("size_unfit_width.toml"), &root()).expect("loads");
    let grid = ocaline_sizer::sizer::grid(&spec, &models()).expect("a grid");
    let named: Vec<&String> = grid.notes.iter().filter(|n| n.contains("search.driver_width[0] = 1000000000")).collect();
    assert_eq!(named.len(), 1, "{:?}", grid.notes);
    assert!(named[0].contains("size_unfit_width.toml"), "{}", named[0]);
    // no other width is named, and the points are those of the spec without it
    assert!(!grid.notes.iter().any(|n| n.contains("search.driver_width[1]")), "{:?}", grid.notes);
    let committed = ocaline_sizer::sizer::grid(&tia3_spec(), &models()).expect("a grid");
    assert_eq!(grid.points, committed.points);
    assert!(!committed.notes.iter().any(|n| n.contains("driver_width[")), "{:?}", committed.notes);
}

// least largest miss, from lower figures that the judged misses never fall below

fn ranked(index: usize, supply: f64, miss: f64) -> Ranked {
    Ranked { index, supply, miss, first_miss: None }
}

/// Judges from a table of (supply, largest miss), giving up like the search once a miss
/// passes the bound, and counts the points judged.
fn least_of(lower: &[f64], truth: &[(f64, f64)], threads: usize) -> (Vec<Ranked>, Vec<usize>) {
    let called = Mutex::new(Vec::new());
    let found = least_largest_miss(lower, threads, |index, bound| {
        called.lock().unwrap().push(index);
        let (supply, miss) = truth[index];
        (miss <= bound).then(|| ranked(index, supply, miss))
    });
    let mut called = called.into_inner().unwrap();
    called.sort();
    (found, called)
}

#[test]
fn least_largest_miss_is_not_the_least_lower_figure() {
    // point 0 looks best from its lower figure and misses most when judged in full
    let (found, _) = least_of(&[0.1, 0.2, 0.5], &[(1e-4, 0.9), (2e-4, 0.3), (3e-4, 0.5)], 1);
    assert_eq!((found[0].index, found[0].miss), (1, 0.3));
    let (found, _) = least_of(&[0.5, 0.2, 0.1], &[(3e-4, 0.5), (2e-4, 0.3), (1e-4, 0.9)], 1);
    assert_eq!((found[0].index, found[0].miss), (1, 0.3));
}

#[test]
fn a_point_whose_lower_figure_passes_the_best_is_not_judged() {
    let (found, called) = least_of(&[0.1, 0.4, 0.2], &[(1e-4, 0.3), (2e-4, 0.4), (3e-4, 0.35)], 1);
    assert_eq!(found[0].index, 0);
    assert_eq!(called, vec![0, 2]);
    // just past the best is left out, and equal to it is judged
    let (_, called) = least_of(&[0.1, 0.3 + 1e-12], &[(1e-4, 0.3), (2e-4, 0.3 + 1e-12)], 1);
    assert_eq!(called, vec![0]);
    let (_, called) = least_of(&[0.1, 0.3], &[(1e-4, 0.3), (2e-4, 0.3)], 1);
    assert_eq!(called, vec![0, 1]);
}

#[test]
fn equal_misses_go_to_the_least_supply_then_the_first_index() {
    for threads in [1, 3] {
        let (found, _) = least_of(&[0.1, 0.1], &[(5e-4, 0.2), (4e-4, 0.2)], threads);
        assert_eq!(found[0].index, 1);
        let (found, _) = least_of(&[0.1, 0.1], &[(4e-4, 0.2), (5e-4, 0.2)], threads);
        assert_eq!(found[0].index, 0);
        let (found, _) = least_of(&[0.1, 0.1, 0.1], &[(4e-4, 0.2), (4e-4, 0.2), (4e-4, 0.2)], threads);
        assert_eq!(found[0].index, 0);
    }
}

#[test]
fn the_best_is_the_same_on_any_thread_count() {
    // lower figures a fixed fraction of the truth, shuffled by a fixed stride
    let truth: Vec<(f64, f64)> = (0..500).map(|i| ((i % 7) as f64 * 1e-5, 0.05 + ((i * 37) % 101) as f64 / 100.0)).collect();
    let lower: Vec<f64> = truth.iter().enumerate().map(|(i, t)| t.1 * (0.2 + ((i * 13) % 17) as f64 / 20.0)).collect();
    let expected = truth
        .iter()
        .enumerate()
        .min_by(|a, b| a.1 .1.total_cmp(&b.1 .1).then(a.1 .0.total_cmp(&b.1 .0)).then(a.0.cmp(&b.0)))
        .map(|(i, _)| i)
        .unwrap();
    for threads in [1, 2, 8] {
        let (found, called) = least_of(&lower, &truth, threads);
        assert_eq!(found[0].index, expected, "{threads} threads");
        assert!(called.len() < truth.len(), "{threads} threads judged every point");
    }
}

#[test]
fn a_point_that_gives_up_is_never_the_best() {
    let found = least_largest_miss(&[0.1, 0.2], 1, |index, _| (index == 1).then(|| ranked(index, 1e-4, 0.5)));
    assert_eq!(found.len(), 1);
    assert_eq!(found[0].index, 1);
    assert!(least_largest_miss(&[], 2, |index, _| Some(ranked(index, 0.0, 0.0))).is_empty());
}
