use std::path::{Path, PathBuf};

use ocaline_sizer::corners::{CornerSet, Spread};
use ocaline_sizer::error::InputError;
use ocaline_sizer::gmid::{self, NoiseModel, Point, Table};

mod common;

use common::{case, root, tech};

fn nmos() -> Table {
    Table::read(&case("gmid_nmos.csv")).expect("gmid_nmos.csv reads")
}

fn pmos() -> Table {
    Table::read(&case("gmid_pmos.csv")).expect("gmid_pmos.csv reads")
}

/// A scratch folder of its own for each test, since the tests run side by side.
fn scratch(tag: &str) -> PathBuf {
    let folder = std::env::temp_dir().join(format!("ocaline-gmid-{tag}-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

fn close(actual: f64, expected: f64, what: &str) {
    let tolerance = 1e-12 * expected.abs().max(f64::MIN_POSITIVE);
    assert!((actual - expected).abs() <= tolerance, "{what}: {actual:e}, expected {expected:e}");
}

/// The refusal names `key` and, in its message, the file it came from.
fn refused(error: InputError, key: &str, file: &str) {
    assert_eq!(error.key, key, "{error}");
    assert!(error.to_string().contains(file), "{error}");
    assert!(error.file.ends_with(file), "{error}");
}

fn unread(name: &str, key: &str) -> InputError {
    let error = Table::read(&case(name)).expect_err(name);
    refused(error.clone(), key, name);
    error
}

/// The data rows of a table file, parsed here rather than by the crate.
fn rows(name: &str) -> Vec<Vec<f64>> {
    let text = std::fs::read_to_string(case(name)).unwrap();
    text.lines()
        .filter(|line| !line.starts_with('#') && !line.starts_with("l_um") && !line.trim().is_empty())
        .map(|line| line.split(',').map(|field| field.parse().unwrap()).collect())
        .collect()
}

// table reading and lookup

#[test]
fn a_table_reads_its_axes_and_comment_lines() {
    let table = nmos();
    assert_eq!(table.device, "nfet_01v8_lvt");
    assert_eq!(table.corner, "tt");
    assert_eq!(table.finger_w_um, 2.0);
    assert_eq!(table.l, [0.5, 1.0]);
    assert_eq!(table.vgs, [0.25, 0.5, 0.75]);
    assert_eq!(table.vds, [0.25, 0.5, 0.75]);
    assert_eq!(table.path, case("gmid_nmos.csv"));
    assert_eq!(gmid::COLUMNS.len(), 12);
}

#[test]
fn every_grid_point_returns_its_row_exactly() {
    let table = nmos();
    let rows = rows("gmid_nmos.csv");
    assert_eq!(rows.len(), 18);
    for row in &rows {
        let point = table.at(row[0], row[1], row[2]).unwrap();
        let expected = Point {
            id_w: row[3],
            gm_id: row[4],
            gds_id: row[5],
            gmbs_id: row[6],
            vdseff: row[7],
            cgg_w: row[8],
            cgd_w: row[9],
            cdd_w: row[10],
            gamma: row[11],
        };
        assert_eq!(point, expected, "L {} VGS {} VDS {}", row[0], row[1], row[2]);
    }
}

#[test]
fn the_corners_of_the_grid_return_their_rows_exactly() {
    let table = nmos();
    let first = Point {
        id_w: 1e-6,
        gm_id: 20.0,
        gds_id: 2.0,
        gmbs_id: 5.0,
        vdseff: 0.04,
        cgg_w: 1e-15,
        cgd_w: 3e-16,
        cdd_w: 6e-16,
        gamma: 1.0,
    };
    assert_eq!(table.at(0.5, 0.25, 0.25).unwrap(), first);
    let last = Point {
        id_w: 3e-6,
        gm_id: 6.0,
        gds_id: 1.0,
        gmbs_id: 1.5,
        vdseff: 0.25,
        cgg_w: 2.75e-15,
        cgd_w: 3.4e-16,
        cdd_w: 7e-16,
        gamma: 1.2,
    };
    assert_eq!(table.at(1.0, 0.75, 0.75).unwrap(), last);

    // the other six corners, against the id_w column alone
    let corners = [
        ((0.5, 0.25, 0.75), 1.5e-6),
        ((0.5, 0.75, 0.25), 4e-6),
        ((0.5, 0.75, 0.75), 6e-6),
        ((1.0, 0.25, 0.25), 5e-7),
        ((1.0, 0.25, 0.75), 7.5e-7),
        ((1.0, 0.75, 0.25), 2e-6),
    ];
    for ((l, vgs, vds), id_w) in corners {
        assert!(table.at(l, vgs, vds).unwrap().id_w == id_w, "L {l} VGS {vgs} VDS {vds}");
    }
    assert_eq!(table.current(4.0, 0.5, 0.75, 0.75).unwrap(), 4.0 * 6e-6);
}

#[test]
fn a_point_just_outside_the_table_is_refused_on_its_axis() {
    let table = nmos();
    let step = 1e-6;
    let outside = [
        ("l", 0.5 - step, 0.5, 0.5),
        ("l", 1.0 + step, 0.5, 0.5),
        ("vgs", 0.75, 0.25 - step, 0.5),
        ("vgs", 0.75, 0.75 + step, 0.5),
        ("vds", 0.75, 0.5, 0.25 - step),
        ("vds", 0.75, 0.5, 0.75 + step),
    ];
    for (key, l, vgs, vds) in outside {
        let error = table.at(l, vgs, vds).expect_err(key);
        assert!(error.message.contains("outside the table"), "{error}");
        refused(error, key, "gmid_nmos.csv");
    }
}

#[test]
fn a_point_on_the_edge_of_the_table_is_looked_up() {
    let table = nmos();
    for (l, vgs, vds) in [
        (0.5, 0.5, 0.5),
        (1.0, 0.5, 0.5),
        (0.75, 0.25, 0.5),
        (0.75, 0.75, 0.5),
        (0.75, 0.5, 0.25),
        (0.75, 0.5, 0.75),
    ] {
        table.at(l, vgs, vds).unwrap_or_else(|e| panic!("L {l} VGS {vgs} VDS {vds}: {e}"));
    }
}

#[test]
fn a_point_that_is_not_a_number_is_refused() {
    let table = nmos();
    refused(table.at(f64::NAN, 0.5, 0.5).unwrap_err(), "l", "gmid_nmos.csv");
    refused(table.at(0.75, f64::INFINITY, 0.5).unwrap_err(), "vgs", "gmid_nmos.csv");
    refused(table.at(0.75, 0.5, f64::NAN).unwrap_err(), "vds", "gmid_nmos.csv");
}

#[test]
fn between_vgs_steps_the_log_current_follows_its_tabled_slopes() {
    let table = nmos();
    let middle = table.at(0.5, 0.375, 0.25).unwrap();

    // halfway up a cubic with slopes 20 and 12 per V over 0.25 V: the mean of the ends
    // plus 0.25 (20 - 12) / 8 = 0.25
    close(middle.id_w, 2f64.sqrt() * 1e-6 * 0.25f64.exp(), "id_w");
    close(middle.gm_id, 16.0, "gm_id");
    close(middle.gds_id, 2.125, "gds_id");
    close(middle.cgg_w, 1.125e-15, "cgg_w");

    // a quarter of the way up: 0.84375 and 0.15625 of the ends' logarithms, and
    // 0.25 (0.140625 x 20 - 0.046875 x 12) = 0.5625 from the slopes
    let quarter = table.at(0.5, 0.3125, 0.25).unwrap();
    close(quarter.id_w, 1e-6 * (0.15625 * 2f64.ln() + 0.5625).exp(), "id_w");
    close(quarter.gm_id, 18.0, "gm_id");
}

#[test]
fn between_vds_steps_the_current_follows_its_tabled_slopes() {
    let table = nmos();
    let middle = table.at(0.5, 0.25, 0.375).unwrap();

    // the mean of 1 and 1.25 uA/um plus 0.25 (2 - 1.875 uA/um/V) / 8 from gds
    close(middle.id_w, 1.125e-6 + 0.25 * 0.125e-6 / 8.0, "id_w");
    close(middle.gds_id, 1.75, "gds_id");
    close(middle.vdseff, 0.05, "vdseff");
    close(middle.gamma, 1.05, "gamma");
}

#[test]
fn a_cubic_that_bends_below_zero_gives_way_to_the_straight_line() {
    let table = Table::read(&case("gmid_bent_slope.csv")).unwrap();

    // at a tenth of the step the cubic reads 0.972 - 2.025 + 0.035 - 0.004 uA/um
    let near = table.at(0.5, 0.25, 0.275).unwrap();
    close(near.id_w, 1e-6 + 0.1 * 0.25e-6, "id_w");
    let far = table.at(0.5, 0.25, 0.45).unwrap();
    assert!(far.id_w > 0.0 && far.id_w.is_finite(), "{}", far.id_w);
}

#[test]
fn a_current_that_its_slopes_describe_is_found_exactly_between_grid_lines() {
    let table = Table::read(&case("gmid_exponential_nmos.csv")).unwrap();
    let exact = |l: f64, vgs: f64, vds: f64| 1e-6 * (0.5 / l) * (20.0 * (vgs - 0.25)).exp() * vds / 0.25;
    for (l, vgs, vds) in [(0.5, 0.375, 0.375), (0.5, 0.3125, 0.7), (1.0, 0.6, 0.3), (1.0, 0.74, 0.26)] {
        close(table.at(l, vgs, vds).unwrap().id_w, exact(l, vgs, vds), &format!("id_w at L {l} VGS {vgs} VDS {vds}"));
    }
}

#[test]
fn between_lengths_the_current_is_geometric_and_the_rest_linear_in_one_over_l() {
    let table = nmos();
    let short = table.at(0.5, 0.25, 0.25).unwrap();
    let long = table.at(1.0, 0.25, 0.25).unwrap();

    // L = 2/3 um lies halfway between 0.5 and 1 um in 1/L
    let halfway = table.at(2.0 / 3.0, 0.25, 0.25).unwrap();
    close(halfway.id_w, (short.id_w * long.id_w).sqrt(), "id_w");
    close(halfway.id_w, 0.5f64.sqrt() * 1e-6, "id_w");
    close(halfway.gm_id, 20.5, "gm_id");
    close(halfway.cgg_w, 1.5e-15, "cgg_w");
    close(halfway.cdd_w, 7e-16, "cdd_w");

    // L = 0.75 um is two thirds of the way in 1/L, not half
    let three_quarters = table.at(0.75, 0.25, 0.25).unwrap();
    close(three_quarters.id_w, 1e-6 * 0.5f64.powf(2.0 / 3.0), "id_w");
    close(three_quarters.gm_id, 20.0 + 2.0 / 3.0, "gm_id");
    close(three_quarters.cgg_w, 1e-15 * (1.0 + 2.0 / 3.0), "cgg_w");
}

#[test]
fn the_centre_of_a_cell_averages_its_eight_corners() {
    let middle = nmos().at(2.0 / 3.0, 0.375, 0.375).unwrap();
    close(middle.gm_id, (20.0 + 20.5 + 12.0 + 12.5 + 21.0 + 21.5 + 13.0 + 13.5) / 8.0, "gm_id");
    close(middle.gm_id, 16.75, "gm_id");
    close(middle.cgg_w, (1.0 + 1.125 + 1.25 + 1.375 + 2.0 + 2.125 + 2.25 + 2.375) * 1e-15 / 8.0, "cgg_w");

    // in the exponential table the current is the formula's, halfway in 1/L geometric
    let exponential = Table::read(&case("gmid_exponential_nmos.csv")).unwrap().at(2.0 / 3.0, 0.375, 0.375).unwrap();
    close(exponential.id_w, 1e-6 * 0.5f64.sqrt() * 2.5f64.exp() * 1.5, "id_w");
}

// faulty tables

#[test]
fn the_small_grid_behind_the_faulty_tables_reads() {
    let table = Table::read(&case("gmid_small.csv")).unwrap();
    assert_eq!(table.l, [0.5, 1.0]);
    assert_eq!(table.vgs, [0.25, 0.5]);
    assert_eq!(table.vds, [0.25, 0.5]);
}

#[test]
fn a_missing_table_is_refused() {
    let error = unread("gmid_no_such_table.csv", "");
    assert!(error.message.contains("cannot read"), "{error}");
}

#[test]
fn a_row_with_a_word_for_a_number_is_refused() {
    let error = unread("gmid_not_a_number.csv", "line 8");
    assert!(error.message.contains("gm_id_per_v 'fast'"), "{error}");
}

#[test]
fn a_row_with_too_few_fields_is_refused() {
    let error = unread("gmid_short_row.csv", "line 9");
    assert!(error.message.contains("11 fields"), "{error}");
}

#[test]
fn a_table_with_other_columns_is_refused() {
    unread("gmid_wrong_header.csv", "line 5");
}

#[test]
fn a_table_that_names_no_device_is_refused() {
    unread("gmid_no_device.csv", "device");
}

#[test]
fn a_grid_with_a_row_missing_is_refused() {
    let error = unread("gmid_missing_row.csv", "");
    assert!(error.message.contains("has 7 rows"), "{error}");
}

#[test]
fn rows_out_of_order_are_refused() {
    let error = unread("gmid_out_of_order.csv", "line 7");
    assert!(error.message.contains("expected L 0.5 VGS 0.25 VDS 0.5"), "{error}");
}

#[test]
fn a_row_without_drain_current_is_refused() {
    let error = unread("gmid_zero_current.csv", "line 10");
    assert!(error.message.contains("positive"), "{error}");
}

// loading by device and corner

#[test]
fn a_table_loads_by_device_and_corner() {
    let tech = tech();
    let folder = scratch("load");
    std::fs::copy(case("gmid_nmos.csv"), folder.join("nfet_01v8_lvt_tt.csv")).unwrap();
    let table = Table::load(&folder, tech.device("nfet_01v8_lvt").unwrap(), "tt").unwrap();
    assert_eq!(table.device, "nfet_01v8_lvt");
    assert_eq!(table.at(0.5, 0.25, 0.25).unwrap().id_w, 1e-6);
    let _ = std::fs::remove_dir_all(&folder);
}

#[test]
fn a_table_of_another_device_or_corner_is_refused() {
    let tech = tech();
    let folder = scratch("mismatch");

    // the NMOS table under the PMOS name
    std::fs::copy(case("gmid_nmos.csv"), folder.join("pfet_01v8_lvt_tt.csv")).unwrap();
    let error = Table::load(&folder, tech.device("pfet_01v8_lvt").unwrap(), "tt").unwrap_err();
    assert!(error.message.contains("nfet_01v8_lvt at tt"), "{error}");
    refused(error, "device", "pfet_01v8_lvt_tt.csv");

    // the tt table under the ss name
    std::fs::copy(case("gmid_nmos.csv"), folder.join("nfet_01v8_lvt_ss.csv")).unwrap();
    let error = Table::load(&folder, tech.device("nfet_01v8_lvt").unwrap(), "ss").unwrap_err();
    assert!(error.message.contains("not nfet_01v8_lvt at ss"), "{error}");
    refused(error, "device", "nfet_01v8_lvt_ss.csv");
    let _ = std::fs::remove_dir_all(&folder);
}

#[test]
fn every_tabled_device_of_the_kit_loads_at_once() {
    let tech = tech();
    let folder = scratch("load-all");
    let text = std::fs::read_to_string(case("gmid_nmos.csv")).unwrap();
    for name in tech.device_names() {
        let renamed = text.replace("# device = nfet_01v8_lvt", &format!("# device = {name}"));
        std::fs::write(folder.join(Table::file_name(name, "tt")), renamed).unwrap();
    }
    let tables = gmid::load_all(&folder, &tech, "tt").unwrap();
    let names: Vec<_> = tables.keys().map(String::as_str).collect();
    assert_eq!(names, tech.device_names());
    assert_eq!(names.len(), 3);
    for (name, table) in &tables {
        assert_eq!(&table.device, name);
    }

    // one missing table stops the whole set
    std::fs::remove_file(folder.join("nfet_03v3_nvt_tt.csv")).unwrap();
    let error = gmid::load_all(&folder, &tech, "tt").unwrap_err();
    refused(error, "", "nfet_03v3_nvt_tt.csv");
    let _ = std::fs::remove_dir_all(&folder);
}

// inverter trip point

#[test]
fn matched_devices_trip_at_half_the_supply() {
    let (nmos, pmos) = (nmos(), pmos());
    for (l, vdd) in [(0.5, 1.0), (0.75, 1.0), (1.0, 1.1)] {
        let trip = gmid::trip_point(&nmos, 3.0, &pmos, 3.0, l, vdd).unwrap();
        assert!((trip - vdd / 2.0).abs() < 1e-6, "L {l} VDD {vdd}: {trip}");
    }
}

#[test]
fn a_wider_nmos_lowers_the_trip_point_and_a_wider_pmos_raises_it() {
    let nmos = Table::read(&case("gmid_exponential_nmos.csv")).unwrap();
    let pmos = Table::read(&case("gmid_exponential_pmos.csv")).unwrap();
    let strong_n = gmid::trip_point(&nmos, 2.0, &pmos, 1.0, 0.5, 1.0).unwrap();
    let strong_p = gmid::trip_point(&nmos, 1.0, &pmos, 2.0, 0.5, 1.0).unwrap();
    assert!(strong_n < 0.5 && strong_p > 0.5, "{strong_n} {strong_p}");
    close(strong_p, 1.0 - strong_n, "the mirror of the trip point");

    // both tables read exp(20 v) v exactly, so 2 exp(20 v) v = exp(20 (1 - v)) (1 - v)
    let v = strong_n;
    let balance = (2.0f64.ln() + 20.0 * v + v.ln()) - (20.0 * (1.0 - v) + (1.0 - v).ln());
    assert!(balance.abs() < 1e-9, "{v}: {balance}");

    // by hand, v = (20 - ln 2 + ln((1 - v) / v)) / 40 from v = 0.5 gives 0.4827, then 0.4844
    assert!((v - 0.4844).abs() < 5e-4, "{v}");
}

#[test]
fn a_supply_that_leaves_no_range_inside_the_tables_is_refused() {
    let (nmos, pmos) = (nmos(), pmos());
    for vdd in [0.4, 2.0] {
        let error = gmid::trip_point(&nmos, 1.0, &pmos, 1.0, 0.5, vdd).unwrap_err();
        assert!(error.message.contains("no input range"), "{error}");
        refused(error, "vdd", "gmid_nmos.csv");
    }
}

#[test]
fn currents_that_never_cross_are_refused() {
    let (nmos, pmos) = (nmos(), pmos());
    let error = gmid::trip_point(&nmos, 100.0, &pmos, 1.0, 0.5, 1.0).unwrap_err();
    assert!(error.message.contains("do not cross"), "{error}");
    refused(error, "vdd", "gmid_nmos.csv");
}

// thermal noise

#[test]
fn gamma_follows_the_holistic_formula_by_hand() {
    let noise = NoiseModel { rnoia: 0.912, rnoib: 0.26 };
    let (gm_id, gmbs_id, gds_id, vdseff) = (20.0, 4.0, 2.0, 0.05);

    // beta 0.912 and theta 0.26, below both caps
    let conducting = 0.912 * (gm_id + gmbs_id) + gds_id;
    let correlated = 0.26 * (gm_id + gmbs_id + gds_id);
    close(conducting, 23.888, "beta (gm + gmbs) + gds over ID");
    close(correlated, 6.76, "theta (gm + gmbs + gds) over ID");
    let by_hand = (conducting * conducting - correlated * correlated) * vdseff / gm_id;
    close(by_hand, (570.636544 - 45.6976) * 0.05 / 20.0, "by hand");
    close(by_hand, 1.31234736, "by hand");
    close(noise.gamma(gm_id, gmbs_id, gds_id, vdseff), 1.31234736, "gamma");
}

#[test]
fn gamma_caps_rnoib_at_nine_tenths_of_rnoia() {
    let (gm_id, gmbs_id, gds_id, vdseff) = (20.0, 4.0, 2.0, 0.05);
    let capped = NoiseModel { rnoia: 0.5, rnoib: 0.6 }.gamma(gm_id, gmbs_id, gds_id, vdseff);
    let at_cap = NoiseModel { rnoia: 0.5, rnoib: 0.45 }.gamma(gm_id, gmbs_id, gds_id, vdseff);
    assert_eq!(capped, at_cap);

    // theta 0.45: (0.5 * 24 + 2)^2 = 196 and (0.45 * 26)^2 = 136.89
    close(capped, (196.0 - 136.89) * 0.05 / 20.0, "gamma");
    close(capped, 0.147775, "gamma");

    // the absolute cap of 0.9 binds first once rnoia passes 1
    let high = NoiseModel { rnoia: 2.0, rnoib: 1.5 }.gamma(gm_id, gmbs_id, gds_id, vdseff);
    let at_nine_tenths = NoiseModel { rnoia: 2.0, rnoib: 0.9 }.gamma(gm_id, gmbs_id, gds_id, vdseff);
    assert_eq!(high, at_nine_tenths);
}

#[test]
fn the_noise_parameters_are_read_from_every_bin_of_the_subcircuit() {
    let noise = NoiseModel::read(&case("gmid_models.spice"), "sky130_fd_pr__nfet_xxx").unwrap();
    assert_eq!(noise, NoiseModel { rnoia: 0.912, rnoib: 0.26 });
}

#[test]
fn noise_parameters_that_differ_between_bins_are_refused() {
    let error = NoiseModel::read(&case("gmid_models.spice"), "sky130_fd_pr__nfet_split").unwrap_err();
    assert!(error.message.contains("differs"), "{error}");
    refused(error, "sky130_fd_pr__nfet_split.rnoib", "gmid_models.spice");
}

#[test]
fn a_model_with_another_noise_formula_is_refused() {
    let error = NoiseModel::read(&case("gmid_models.spice"), "sky130_fd_pr__nfet_charge").unwrap_err();
    refused(error, "sky130_fd_pr__nfet_charge.tnoimod", "gmid_models.spice");
}

#[test]
fn a_model_that_is_not_in_the_file_is_refused() {
    let error = NoiseModel::read(&case("gmid_models.spice"), "sky130_fd_pr__nfet_absent").unwrap_err();
    assert!(error.message.contains("no subcircuit"), "{error}");
    refused(error, "sky130_fd_pr__nfet_absent", "gmid_models.spice");
}

#[test]
fn a_subcircuit_without_noise_parameters_is_refused() {
    let error = NoiseModel::read(&case("gmid_bins.spice"), "sky130_fd_pr__nfet_binned").unwrap_err();
    assert!(error.message.contains("not found"), "{error}");
    refused(error, "sky130_fd_pr__nfet_binned.tnoimod", "gmid_bins.spice");
}

#[test]
fn a_missing_model_file_is_refused() {
    let error = NoiseModel::read(&case("gmid_no_such_models.spice"), "sky130_fd_pr__nfet_xxx").unwrap_err();
    assert!(error.message.contains("cannot read"), "{error}");
    refused(error, "", "gmid_no_such_models.spice");
}

// tabled lengths from the kit's bins

fn binned(table_l_max: i64, table_steps: u32) -> ocaline_sizer::tech::Device {
    let mut device = tech().device("nfet_01v8_lvt").unwrap().clone();
    device.model = "sky130_fd_pr__nfet_binned".to_string();
    device.table_l_max = table_l_max;
    device.table_steps = table_steps;
    device
}

#[test]
fn the_bins_of_one_finger_width_are_read_in_order_of_length() {
    let models = case("gmid_bins.spice");
    assert_eq!(gmid::length_bins(&models, "sky130_fd_pr__nfet_binned", 2000).unwrap(), [(350, 500), (500, 1000), (1000, 4000)]);
    assert_eq!(gmid::length_bins(&models, "sky130_fd_pr__nfet_binned", 4000).unwrap(), [(350, 4000)]);

    // wmin belongs to its bin and wmax to the next
    assert_eq!(gmid::length_bins(&models, "sky130_fd_pr__nfet_binned", 1000).unwrap().len(), 3);
    assert_eq!(gmid::length_bins(&models, "sky130_fd_pr__nfet_binned", 3000).unwrap(), [(350, 4000)]);
}

#[test]
fn a_width_outside_every_bin_or_a_card_without_limits_is_refused() {
    let models = case("gmid_bins.spice");
    let error = gmid::length_bins(&models, "sky130_fd_pr__nfet_binned", 995).unwrap_err();
    assert!(error.message.contains("0.995 um"), "{error}");
    refused(error, "sky130_fd_pr__nfet_binned", "gmid_bins.spice");

    let error = gmid::length_bins(&models, "sky130_fd_pr__nfet_open", 2000).unwrap_err();
    refused(error, "sky130_fd_pr__nfet_open.wmin", "gmid_bins.spice");

    let error = gmid::length_bins(&models, "sky130_fd_pr__nfet_expression", 2000).unwrap_err();
    assert!(error.message.contains("{lmin_corner}"), "{error}");
    refused(error, "sky130_fd_pr__nfet_expression.lmin", "gmid_bins.spice");
}

#[test]
fn each_bin_is_tabled_in_even_steps_of_one_over_l_up_to_one_grid_step_below_its_edge() {
    let models = case("gmid_bins.spice");
    let bins = [(350, 500), (500, 1000), (1000, 4000)];

    // two steps across each bin: 1/L of 0.35 and 0.495 um has its mean at 0.41 um, and
    // that of 1 and 2 um at 1.3333, which rounds to 1.335 on the 5 nm grid
    let lengths = gmid::table_lengths(&binned(2000, 2), &bins, 5, &models).unwrap();
    assert_eq!(lengths, [350, 410, 495, 500, 665, 995, 1000, 1335, 2000]);
    for pair in [(495, 500), (995, 1000)] {
        let at = lengths.iter().position(|l| *l == pair.0).unwrap();
        assert_eq!(lengths[at + 1], pair.1, "both sides of the edge at {} nm", pair.1);
    }

    // a last length on an edge stands alone beyond the length below it
    let to_edge = gmid::table_lengths(&binned(1000, 1), &bins, 5, &models).unwrap();
    assert_eq!(to_edge, [350, 495, 500, 995, 1000]);

    // one step a bin takes its two ends
    let one = gmid::table_lengths(&binned(900, 1), &bins, 5, &models).unwrap();
    assert_eq!(one, [350, 495, 500, 900]);
}

#[test]
fn a_length_that_no_bin_holds_is_refused() {
    let models = case("gmid_bins.spice");
    let error = gmid::table_lengths(&binned(2000, 2), &[(350, 500), (600, 4000)], 5, &models).unwrap_err();
    assert!(error.message.contains("L = 0.5 um"), "{error}");
    refused(error, "sky130_fd_pr__nfet_binned.lmin", "gmid_bins.spice");

    let error = gmid::table_lengths(&binned(5000, 2), &[(350, 500), (500, 4000)], 5, &models).unwrap_err();
    assert!(error.message.contains("L = 4 um"), "{error}");
}

#[test]
fn the_kit_s_bins_give_both_sides_of_every_edge_of_the_tabled_devices() {
    let Some(pdk) = std::env::var_os("PDK_ROOT") else {
        panic!("PDK_ROOT is not set, so the kit's bins cannot be read");
    };
    let models = PathBuf::from(pdk).join("sky130A/libs.tech/combined/continuous/models_fet.spice");
    let tech = tech();
    let expected: [(&str, &[i64]); 3] = [
        ("nfet_01v8_lvt", &[500, 1000, 2000]),
        ("pfet_01v8_lvt", &[500, 1000, 1500, 2000]),
        ("nfet_03v3_nvt", &[600]),
    ];
    for (name, edges) in expected {
        let device = tech.device(name).unwrap();
        let bins = gmid::length_bins(&models, &device.model, device.table_w).unwrap();
        let lengths = gmid::table_lengths(device, &bins, tech.grid, &models).unwrap();
        assert_eq!(lengths[0], device.l_min, "{name}");
        assert_eq!(*lengths.last().unwrap(), device.table_l_max, "{name}");
        for edge in edges {
            assert!(lengths.contains(edge) && lengths.contains(&(edge - 5)), "{name}: both sides of {edge} nm");
        }
        let per_bin = (device.table_steps + 1) as usize;
        assert_eq!(lengths.len(), per_bin * (edges.len() + 1) - if edges.last() == Some(&device.table_l_max) { per_bin - 1 } else { 0 }, "{name}");
    }
}

#[test]
fn the_sweep_s_instances_carry_their_values_as_numbers() {
    let device = tech().device("pfet_01v8_lvt").unwrap().clone();
    let text = gmid::instances(&device, &[350, 2000], (0.56, 4.28));
    assert_eq!(
        text,
        "* pfet_01v8_lvt: 2 lengths\n.csparam pfet_01v8_lvt_count = 2\n\
         xpfet_01v8_lvt_1 pfet_01v8_lvt_d pfet_01v8_lvt_g 0 0 sky130_fd_pr__pfet_01v8_lvt l=0.35 w=4 ad=0.560000 as=0.560000 pd=4.280000 ps=4.280000\n\
         xpfet_01v8_lvt_2 pfet_01v8_lvt_d pfet_01v8_lvt_g 0 0 sky130_fd_pr__pfet_01v8_lvt l=2 w=4 ad=0.560000 as=0.560000 pd=4.280000 ps=4.280000\n"
    );
    assert!(!text.contains('{'));
}

// tables from ngspice output

fn sweep_noise() -> NoiseModel {
    NoiseModel { rnoia: 0.912, rnoib: 0.26 }
}

/// The noise runs that go with the two hand-made sweeps.
fn runs() -> [PathBuf; 2] {
    [case("gmid_noise_l0p5.txt"), case("gmid_noise_l1.txt")]
}

fn collected(files: &[PathBuf], noise_files: &[PathBuf]) -> Result<Table, InputError> {
    Table::collect(files, noise_files, "pfet_01v8_lvt", "ss", &sweep_noise(), 27.0)
}

#[test]
fn collected_sweeps_build_the_grid_sorted_by_length() {
    let files = [case("gmid_sweep_l1.txt"), case("gmid_sweep_l0p5.txt")];
    let table = collected(&files, &runs()).unwrap();
    assert_eq!(table.device, "pfet_01v8_lvt");
    assert_eq!(table.corner, "ss");
    assert_eq!(table.path, Path::new("pfet_01v8_lvt_ss.csv"));
    assert_eq!(table.finger_w_um, 2.0);
    assert_eq!(table.l, [0.5, 1.0]);
    // the 0.30000000000000004 that ngspice wrote lands on 0.3
    assert_eq!(table.vgs, [0.2, 0.3]);
    assert_eq!(table.vds, [0.2, 0.4]);

    // each point in its place: |id| over the 2 um finger
    let currents = [
        ((0.5, 0.2, 0.2), 2e-6),
        ((0.5, 0.2, 0.4), 2.4e-6),
        ((0.5, 0.3, 0.2), 8e-6),
        ((0.5, 0.3, 0.4), 9.6e-6),
        ((1.0, 0.2, 0.2), 1e-6),
        ((1.0, 0.2, 0.4), 1.2e-6),
        ((1.0, 0.3, 0.2), 4e-6),
        ((1.0, 0.3, 0.4), 4.8e-6),
    ];
    for ((l, vgs, vds), id) in currents {
        close(table.at(l, vgs, vds).unwrap().id_w, id / 2.0, &format!("id_w at L {l} VGS {vgs} VDS {vds}"));
    }
}

#[test]
fn collected_figures_are_per_um_of_finger_width() {
    let files = [case("gmid_sweep_l0p5.txt"), case("gmid_sweep_l1.txt")];
    let table = collected(&files, &runs()).unwrap();

    // the last row of each file, as written
    let cases = [
        (0.5, [-9.6e-6, 1.4e-4, 7.2e-6, 2.8e-5, 0.1, 2.3e-15, -1.8e-16, 4.8e-16]),
        (1.0, [-4.8e-6, 7.0e-5, 3.6e-6, 1.4e-5, 0.1, 4.6e-15, -3.6e-16, 9.6e-16]),
    ];
    let (w, cgso, cgdo, cgbo, capbd) = (2.0, 3e-16, 3e-16, 1e-16, 3.6e-16);
    for (l, [id, gm, gds, gmbs, vdseff, cgg, cgd, cdd]) in cases {
        let point = table.at(l, 0.3, 0.4).unwrap();
        let magnitude: f64 = -id;
        close(point.id_w, magnitude / w, "id_w");
        close(point.gm_id, gm / magnitude, "gm_id");
        close(point.gds_id, gds / magnitude, "gds_id");
        close(point.gmbs_id, gmbs / magnitude, "gmbs_id");
        close(point.vdseff, vdseff, "vdseff");
        close(point.cgg_w, (cgg + cgso + cgdo + cgbo) / w, "cgg_w");
        close(point.cgd_w, (cgdo - cgd) / w, "cgd_w");
        close(point.cdd_w, (cdd + cgdo + capbd) / w, "cdd_w");
    }

    // the same figures worked out for L 0.5
    let point = table.at(0.5, 0.3, 0.4).unwrap();
    close(point.id_w, 4.8e-6, "id_w");
    close(point.cgg_w, 1.5e-15, "cgg_w");
    close(point.cgd_w, 2.4e-16, "cgd_w");
    close(point.cdd_w, 5.7e-16, "cdd_w");
    close(point.gds_id, 0.75, "gds_id");
}

#[test]
fn a_sweep_with_a_value_that_is_not_a_number_is_refused() {
    let files = [case("gmid_sweep_garbled.txt"), case("gmid_sweep_l1.txt")];
    let error = collected(&files, &runs()).unwrap_err();
    refused(error, "line 4", "gmid_sweep_garbled.txt");
}

#[test]
fn two_sweeps_at_one_length_are_refused() {
    let files = [case("gmid_sweep_l0p5.txt"), case("gmid_sweep_l0p5_rerun.txt")];
    let error = collected(&files, &runs()).unwrap_err();
    assert!(error.message.contains("swept twice"), "{error}");
    refused(error, "l_um", "gmid_sweep_l0p5_rerun.txt");
}

#[test]
fn a_sweep_that_gives_one_point_twice_is_refused() {
    let files = [case("gmid_sweep_l0p5.txt"), case("gmid_sweep_l1_repeated.txt")];
    let error = collected(&files, &runs()).unwrap_err();
    assert!(error.message.contains("twice"), "{error}");
}

// the noise coefficient scaled to ngspice's noise runs

const FOUR_KT_27C: f64 = 4.0 * 1.380649e-23 * 300.15;

#[test]
fn at_each_noise_run_the_table_holds_ngspice_s_coefficient() {
    let files = [case("gmid_sweep_l0p5.txt"), case("gmid_sweep_l1.txt")];
    let table = collected(&files, &runs()).unwrap();
    assert_eq!((table.noise_runs, table.noise_unscaled), (8, 0));

    // S_id over 4kT gm, with gm from the sweep: 4e-5 S at L 0.5, VGS 0.2, VDS 0.2, and so on
    let cases = [
        ((0.5, 0.2, 0.2), 7.0e-25, 4.0e-5),
        ((0.5, 0.2, 0.4), 9.0e-25, 4.6e-5),
        ((0.5, 0.3, 0.2), 2.4e-24, 1.2e-4),
        ((0.5, 0.3, 0.4), 3.5e-24, 1.4e-4),
        ((1.0, 0.2, 0.2), 3.5e-25, 2.0e-5),
        ((1.0, 0.3, 0.4), 1.75e-24, 7.0e-5),
    ];
    for ((l, vgs, vds), sid, gm) in cases {
        let gamma = table.at(l, vgs, vds).unwrap().gamma;
        close(gamma, sid / (FOUR_KT_27C * gm), &format!("gamma at L {l} VGS {vgs} VDS {vds}"));
    }

    // the first by hand: 7e-25 / (1.6576e-20 x 4e-5) = 1.0557
    let first = table.at(0.5, 0.2, 0.2).unwrap().gamma;
    assert!((first - 1.0557).abs() < 1e-4, "{first}");
}

#[test]
fn between_noise_runs_the_formula_is_scaled_by_the_mean_ratio() {
    // the sweeps add VGS 0.25 between the runs at 0.2 and 0.3
    let files = [case("gmid_sweep_l0p5_fine.txt"), case("gmid_sweep_l1_fine.txt")];
    let table = collected(&files, &runs()).unwrap();
    assert_eq!(table.vgs, [0.2, 0.25, 0.3]);
    let noise = sweep_noise();
    let formula = |id: f64, gm: f64, gds: f64, gmbs: f64, vdseff: f64| noise.gamma(gm / id, gmbs / id, gds / id, vdseff);

    // the ratio of ngspice's figure to the formula at the two runs of L 1, VDS 0.2
    let low = 3.5e-25 / (FOUR_KT_27C * 2.0e-5) / formula(1.0e-6, 2.0e-5, 2.0e-6, 4.0e-6, 0.05);
    let high = 1.2e-24 / (FOUR_KT_27C * 6.0e-5) / formula(4.0e-6, 6.0e-5, 6.0e-6, 1.2e-5, 0.09);
    assert!((low - high).abs() > 0.05, "the two ratios must differ for the mean to show: {low} {high}");

    // VGS 0.25 is a row of the sweep with its own figures, scaled by the mean of the two
    let middle = table.at(1.0, 0.25, 0.2).unwrap();
    close(middle.gamma, formula(2.0e-6, 4.0e-5, 4.0e-6, 8.0e-6, 0.07) * 0.5 * (low + high), "gamma between runs");
}

#[test]
fn where_ngspice_gives_nan_the_formula_stands_unscaled() {
    let files = [case("gmid_sweep_l0p5.txt"), case("gmid_sweep_l1.txt")];
    let table = collected(&files, &[case("gmid_noise_l0p5.txt"), case("gmid_noise_l1_nan.txt")]).unwrap();
    assert_eq!((table.noise_runs, table.noise_unscaled), (8, 1));
    let noise = sweep_noise();
    let nan_point = table.at(1.0, 0.3, 0.2).unwrap();
    close(nan_point.gamma, noise.gamma(6.0e-5 / 4.0e-6, 1.2e-5 / 4.0e-6, 6.0e-6 / 4.0e-6, 0.09), "gamma at the nan run");
    let scaled_point = table.at(1.0, 0.3, 0.4).unwrap();
    close(scaled_point.gamma, 1.75e-24 / (FOUR_KT_27C * 7.0e-5), "gamma beside it");
}

#[test]
fn noise_runs_off_the_grid_short_of_its_edges_or_twice_are_refused() {
    let files = [case("gmid_sweep_l0p5.txt"), case("gmid_sweep_l1.txt")];
    let cases = [
        ("gmid_noise_l1_off_grid.txt", "off the sweep's grid"),
        ("gmid_noise_l1_short.txt", "do not reach the edges"),
        ("gmid_noise_l1_twice.txt", "given twice"),
    ];
    for (name, words) in cases {
        let error = collected(&files, &[case("gmid_noise_l0p5.txt"), case(name)]).unwrap_err();
        assert!(error.message.contains(words), "{name}: {error}");
        refused(error, "", name);
    }
}

#[test]
fn a_garbled_noise_run_is_refused_on_its_line() {
    let files = [case("gmid_sweep_l0p5.txt"), case("gmid_sweep_l1.txt")];
    let error = collected(&files, &[case("gmid_noise_l0p5.txt"), case("gmid_noise_l1_garbled.txt")]).unwrap_err();
    refused(error, "line 8", "gmid_noise_l1_garbled.txt");
}

#[test]
fn a_length_without_noise_runs_or_runs_without_a_sweep_are_refused() {
    let files = [case("gmid_sweep_l0p5.txt"), case("gmid_sweep_l1.txt")];
    let error = collected(&files, &[case("gmid_noise_l0p5.txt")]).unwrap_err();
    assert!(error.message.contains("L = 1 um has no noise runs"), "{error}");

    let error = collected(&files, &[case("gmid_noise_l0p5.txt"), case("gmid_noise_l1.txt"), case("gmid_noise_l2.txt")]).unwrap_err();
    assert!(error.message.contains("no sweep"), "{error}");
    refused(error, "l_um", "gmid_noise_l2.txt");
}

// signoff corners

#[test]
fn the_crossings_follow_the_corners_they_include() {
    let set = CornerSet::load(&root().join("signoff/tia_crossings.toml"), &root()).unwrap();
    assert_eq!(set.kit, "sky130");
    assert_eq!(
        set.names(),
        [
            "tt", "ss", "ff", "ff_hot", "ss_low_rc",
            "slow_cold", "fast_hot_low", "fast_high_rc", "typical_cold", "typical_hot", "sf_typical", "fs_typical",
        ]
    );

    let slow = set.find("slow_cold").unwrap();
    assert_eq!((slow.process.as_str(), slow.vdd, slow.temp), ("ss", 1.14, -40.0));
    assert_eq!((slow.res, slow.cap), (Spread::High, Spread::High));
    let cold = set.find("typical_cold").unwrap();
    assert_eq!((cold.res, cold.cap), (Spread::Typical, Spread::Typical));
    assert_eq!(set.find("sf_typical").unwrap().process, "sf");
    assert!(set.find("nominal").is_none());
}

fn unloaded(name: &str, key: &str) -> InputError {
    let error = CornerSet::load(&case(name), &root()).expect_err(name);
    refused(error.clone(), key, name);
    error
}

#[test]
fn a_corner_of_an_unknown_process_is_refused() {
    let error = unloaded("corners_unknown_process.toml", "corner[0].process");
    assert!(error.message.contains("'typical'"), "{error}");
}

#[test]
fn a_corner_without_a_supply_is_refused() {
    unloaded("corners_missing_vdd.toml", "corner[0].vdd");
}

#[test]
fn a_corner_with_res_and_cap_apart_is_refused() {
    unloaded("corners_split_rc.toml", "corner[0].cap");
}

#[test]
fn a_corner_given_twice_is_refused() {
    let error = unloaded("corners_twice.toml", "corner[1].name");
    assert!(error.message.contains("given twice"), "{error}");
}

#[test]
fn an_include_of_a_missing_file_is_refused() {
    let error = unloaded("corners_missing_include.toml", "include");
    assert!(error.message.contains("corners_absent.toml"), "{error}");
}

#[test]
fn a_file_that_includes_itself_is_refused() {
    let error = unloaded("corners_self_include.toml", "include");
    assert!(error.message.contains("includes itself"), "{error}");
}

#[test]
fn a_set_that_names_no_kit_is_refused() {
    unloaded("corners_without_kit.toml", "kit");
}

#[test]
fn an_included_file_of_another_kit_is_refused() {
    let error = CornerSet::load(&case("corners_kit_clash.toml"), &root()).unwrap_err();
    assert!(error.message.contains("'nokit'") && error.message.contains("'sky130'"), "{error}");
    refused(error, "kit", "corners_included_nokit.toml");
}

// model headers

fn limits() -> CornerSet {
    CornerSet::load(&root().join("signoff/tia.limits.toml"), &root()).unwrap()
}

#[test]
fn a_slow_corner_with_high_rc_loads_the_slow_and_high_files() {
    let header = limits().find("ss").unwrap().model_header(Path::new("/pdk"));
    for wanted in [
        "parameters_fet_ss.spice",
        "parameters_res_high.spice",
        "parameters_cap_high.spice",
        "corners/ss.spice",
        "rescap/res_high__cap_high.spice",
        ".temp 85",
    ] {
        assert!(header.contains(wanted), "{wanted} missing from\n{header}");
    }
    for line in header.lines().filter(|l| l.starts_with(".include")) {
        assert!(line.starts_with(".include /pdk/sky130A/libs.tech/combined/"), "{line}");
    }
}

#[test]
fn a_typical_corner_loads_the_nominal_and_typical_files() {
    let header = limits().find("tt").unwrap().model_header(Path::new("/pdk"));
    for wanted in [
        "parameters_fet_tt.spice",
        "parameters_res_nom.spice",
        "parameters_cap_nom.spice",
        "corners/tt.spice",
        "rescap/res_typical__cap_typical.spice",
        ".temp 27",
    ] {
        assert!(header.contains(wanted), "{wanted} missing from\n{header}");
    }
    assert!(!header.contains("high") && !header.contains("low"), "{header}");
}

fn sizer(arguments: &[&str]) -> (bool, String) {
    let output = std::process::Command::new(env!("CARGO_BIN_EXE_ocaline-sizer"))
        .args(arguments)
        .current_dir(root())
        .output()
        .expect("the binary runs");
    (output.status.success(), String::from_utf8_lossy(&output.stderr).into_owned())
}

#[test]
fn a_lookup_in_an_unknown_kit_is_refused() {
    let tables = case("").display().to_string();
    let (ok, text) = sizer(&["gmid", "nfet_01v8_lvt", "--kit", "nokit", "--corner", "tt", "--tables", &tables, "--l", "0.5", "--vgs", "0.6", "--vds", "0.6"]);
    assert!(!ok && text.contains("unknown kit 'nokit'"), "{text}");
}

#[test]
fn a_lookup_of_an_unknown_device_is_refused() {
    let tables = case("").display().to_string();
    let (ok, text) = sizer(&["gmid", "nfet_05v0_nvt", "--corner", "tt", "--tables", &tables, "--l", "0.5", "--vgs", "0.6", "--vds", "0.6"]);
    assert!(!ok && text.contains("unknown device 'nfet_05v0_nvt'"), "{text}");
}

#[test]
fn a_lookup_without_its_table_is_refused() {
    let tables = case("").display().to_string();
    let (ok, text) = sizer(&["gmid", "nfet_01v8_lvt", "--corner", "ss", "--tables", &tables, "--l", "0.5", "--vgs", "0.6", "--vds", "0.6"]);
    assert!(!ok && text.contains("nfet_01v8_lvt_ss.csv") && text.contains("cannot read"), "{text}");
}

fn lookups(tag: &str, points: &str) -> (bool, String, String) {
    let folder = scratch(tag);
    std::fs::copy(case("gmid_nmos.csv"), folder.join("nfet_01v8_lvt_tt.csv")).unwrap();
    std::fs::write(folder.join("points.txt"), points).unwrap();
    let output = std::process::Command::new(env!("CARGO_BIN_EXE_ocaline-sizer"))
        .args(["gmid", "nfet_01v8_lvt", "--corner", "tt", "--tables", &folder.display().to_string()])
        .args(["--points", &folder.join("points.txt").display().to_string()])
        .current_dir(root())
        .output()
        .expect("the binary runs");
    let _ = std::fs::remove_dir_all(&folder);
    (output.status.success(), String::from_utf8_lossy(&output.stdout).into_owned(), String::from_utf8_lossy(&output.stderr).into_owned())
}

#[test]
fn a_file_of_points_gives_one_row_of_figures_each() {
    let (ok, out, err) = lookups("points", "# L VGS VDS\n0.5 0.25 0.25\n\n1 0.75 0.75\n");
    assert!(ok, "{err}");
    let lines: Vec<&str> = out.lines().collect();
    assert_eq!(lines[0], gmid::COLUMNS.join(","));
    assert_eq!(lines.len(), 3);
    let last: Vec<f64> = lines[2].split(',').map(|f| f.parse().unwrap()).collect();
    assert_eq!(&last[..4], &[1.0, 0.75, 0.75, 3e-6]);
    assert_eq!(last[11], 1.2);
}

#[test]
fn a_file_with_a_bad_point_prints_nothing_and_names_the_line() {
    for (points, words) in [("0.5 0.25 0.25\n0.5 0.25\n", "line 2"), ("0.5 0.25 0.25\n0.5 0.25 0.8\n", "line 2"), ("0.5 x 0.25\n", "line 1")] {
        let (ok, out, err) = lookups("bad-points", points);
        assert!(!ok && err.contains(words) && err.contains("points.txt"), "{points}: {err}");
        assert!(out.is_empty(), "{points}: nothing half-written: {out}");
    }
}

#[test]
fn a_corner_missing_from_the_set_is_refused_before_any_run() {
    let out = scratch("nocorner");
    let (ok, text) = sizer(&["table", "slow_hot", "--out", &out.display().to_string()]);
    assert!(!ok && text.contains("no corner 'slow_hot'"), "{text}");
    assert!(!out.join("run").exists(), "nothing is written for a corner that does not exist");
    let _ = std::fs::remove_dir_all(&out);
}

#[test]
fn an_excerpt_of_a_real_table_returns_its_rows_and_refuses_its_edges() {
    let table = Table::read(&case("gmid_excerpt_nfet_tt.csv")).expect("the excerpt reads");
    assert_eq!((table.l.len(), table.vgs.len(), table.vds.len()), (2, 3, 3));
    let point = table.at(0.35, 0.6, 0.625).unwrap();
    assert_eq!(point.id_w, 2.765057671e-6);
    assert_eq!(point.gm_id, 1.722412893e1);

    // the stage's bias lies inside; one step past any edge does not
    table.at(0.425, 0.6125, 0.6375).expect("a point inside the excerpt");
    for (l, vgs, vds, key) in [(0.345, 0.6, 0.6, "l"), (0.5, 0.575, 0.6, "vgs"), (0.5, 0.6, 0.675, "vds")] {
        refused(table.at(l, vgs, vds).expect_err(key), key, "gmid_excerpt_nfet_tt.csv");
    }
}
