use std::collections::BTreeSet;
use std::path::Path;
use std::process::Command;

use ocaline_sizer::design::Design;
use ocaline_sizer::netlist::design_netlists;
use ocaline_sizer::tech::{Polarity, Tech};

mod common;

use common::{case, refused, root, run};

fn load(name: &str) -> Design {
    Design::load(&case(name), &root()).unwrap_or_else(|e| panic!("{name}: {e}"))
}

fn text_of(design: &Design, cell: &str) -> String {
    let texts = design_netlists(design);
    match texts.into_iter().find(|(name, _)| name == cell) {
        Some((_, text)) => text,
        None => panic!("no netlist for {cell}"),
    }
}

/// The lines of one subcircuit, from `.subckt` to `.ends`.
fn body<'a>(text: &'a str, name: &str) -> Vec<&'a str> {
    let head = format!(".subckt {name} ");
    let lines: Vec<_> = text
        .lines()
        .skip_while(|l| !l.starts_with(&head))
        .take_while(|l| !l.starts_with(".ends"))
        .collect();
    assert!(!lines.is_empty(), "no subckt {name} in\n{text}");
    lines
}

/// Every subcircuit is defined once, every instance names one of them or a kit
/// device, and no value is an expression or a multiplier.
fn complete(text: &str) {
    let mut defined = BTreeSet::new();
    for line in text.lines().filter(|l| l.starts_with(".subckt ")) {
        let name = line.split_whitespace().nth(1).unwrap();
        assert!(defined.insert(name), "{name} is defined twice in\n{text}");
    }
    for line in text.lines().filter(|l| l.starts_with('X')) {
        let target = line
            .split_whitespace()
            .rfind(|word| !word.contains('='))
            .unwrap();
        assert!(
            defined.contains(target) || target.starts_with("sky130_fd_pr__"),
            "{line}: {target} is not in the file"
        );
    }
    assert!(!text.contains(" m="), "{text}");
    assert!(!text.contains('{') && !text.contains('\''), "{text}");
}

fn written(out: &Path) -> Vec<String> {
    let mut names: Vec<_> = std::fs::read_dir(out)
        .unwrap()
        .map(|entry| entry.unwrap().file_name().to_string_lossy().into_owned())
        .collect();
    names.sort();
    names
}

// good designs

#[test]
fn a_design_resolves_its_blocks_in_nm() {
    let design = load("block_design.toml");
    assert!(design.arrays.is_empty());
    assert_eq!(design.stages.len(), 1);

    let tia = &design.tias[0];
    assert_eq!(tia.name, "tia3");
    let chain: Vec<_> = tia.stages.iter().map(|s| s.name.as_str()).collect();
    assert_eq!(chain, ["tia3_stage"; 3]);
    assert_eq!(tia.stages[0].load_n.w, 1500);
    assert_eq!((tia.rf.name.as_str(), tia.rf.segments, tia.rf.l), ("tia3_rf", 6, 1750));
    assert_eq!(tia.rf.model, "sky130_fd_pr__res_xhigh_po_0p35");
    let cf = tia.cf.as_ref().unwrap();
    assert_eq!((cf.name.as_str(), cf.w, cf.l), ("tia3_cf", 3800, 3800));
    assert_eq!(cf.model, "sky130_fd_pr__cap_mim_m3_1");

    let cs = &design.common_sources[0];
    assert_eq!(cs.driver.name, "cs_stage_driver");
    assert_eq!(cs.driver.device.polarity, Polarity::N);
    assert_eq!((cs.driver.w, cs.driver.l, cs.driver.nf), (2000, 350, 4));
    assert_eq!((cs.rd.name.as_str(), cs.rd.segments, cs.rd.l), ("cs_stage_rd", 2, 2000));
    assert_eq!((cs.rf.name.as_str(), cs.rf.segments, cs.rf.l), ("cs_stage_rf", 6, 1750));
    assert_eq!(cs.cf.as_ref().map(|c| (c.w, c.l)), Some((3000, 3000)));
}

#[test]
fn the_tia_file_holds_every_subcircuit_it_uses() {
    let design = load("block_design.toml");
    let text = text_of(&design, "tia3");
    assert_eq!(text.lines().next(), Some("* tia3: TIA of 3 inverter stages, written by ocaline-sizer netlist"));
    complete(&text);
    for cell in ["tia3_stage_driver_n", "tia3_stage_driver_p", "tia3_stage_load_n", "tia3_stage_load_p", "tia3_stage"] {
        assert_eq!(text.matches(&format!(".subckt {cell} ")).count(), 1, "{cell}");
    }

    assert_eq!(
        body(&text, "tia3_rf"),
        [
            ".subckt tia3_rf a b sub",
            "XR1 a n1 sub sky130_fd_pr__res_xhigh_po_0p35 l=1.75",
            "XR2 n1 n2 sub sky130_fd_pr__res_xhigh_po_0p35 l=1.75",
            "XR3 n2 n3 sub sky130_fd_pr__res_xhigh_po_0p35 l=1.75",
            "XR4 n3 n4 sub sky130_fd_pr__res_xhigh_po_0p35 l=1.75",
            "XR5 n4 n5 sub sky130_fd_pr__res_xhigh_po_0p35 l=1.75",
            "XR6 n5 b sub sky130_fd_pr__res_xhigh_po_0p35 l=1.75",
            "XRDL sub sub sub sky130_fd_pr__res_xhigh_po_0p35 l=1.75",
            "XRDR sub sub sub sky130_fd_pr__res_xhigh_po_0p35 l=1.75",
        ]
    );
    assert_eq!(
        body(&text, "tia3_cf"),
        [".subckt tia3_cf top bottom", "XC1 top bottom sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8"]
    );
    assert_eq!(
        body(&text, "tia3"),
        [
            ".subckt tia3 in out vdd vss",
            "Xstage1 in n1 vdd vss tia3_stage",
            "Xstage2 n1 n2 vdd vss tia3_stage",
            "Xstage3 n2 out vdd vss tia3_stage",
            "Xrf in out vss tia3_rf",
            "Xcf in out tia3_cf",
        ]
    );
    assert!(text.ends_with(".ends tia3\n"), "{text}");
}

#[test]
fn the_common_source_file_holds_every_subcircuit_it_uses() {
    let design = load("block_design.toml");
    let text = text_of(&design, "cs_stage");
    assert_eq!(text.lines().next(), Some("* cs_stage: common-source stage, written by ocaline-sizer netlist"));
    complete(&text);

    let driver: Vec<_> = body(&text, "cs_stage_driver").into_iter().filter(|l| l.starts_with("XM")).collect();
    assert_eq!(driver.len(), 4);
    assert_eq!(driver[0], "XM1 d g s b sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.28 as=0.28 pd=2.28 ps=2.28");
    assert_eq!(
        body(&text, "cs_stage_rd"),
        [
            ".subckt cs_stage_rd a b sub",
            "XR1 a n1 sub sky130_fd_pr__res_xhigh_po_0p35 l=2",
            "XR2 n1 b sub sky130_fd_pr__res_xhigh_po_0p35 l=2",
            "XRDL sub sub sub sky130_fd_pr__res_xhigh_po_0p35 l=2",
            "XRDR sub sub sub sky130_fd_pr__res_xhigh_po_0p35 l=2",
        ]
    );
    assert_eq!(body(&text, "cs_stage_rf").len(), 9);
    assert_eq!(body(&text, "cs_stage_cf")[1], "XC1 top bottom sky130_fd_pr__cap_mim_m3_1 w=3 l=3");
    assert_eq!(
        body(&text, "cs_stage"),
        [
            ".subckt cs_stage in out vdd vss",
            "Xdriver out in vss vss cs_stage_driver",
            "Xrd out vdd vss cs_stage_rd",
            "Xrf in out vss cs_stage_rf",
            "Xcf in out cs_stage_cf",
        ]
    );
}

#[test]
fn every_file_names_its_cell_and_its_writer_first() {
    let design = load("block_design.toml");
    let texts = design_netlists(&design);
    let names: Vec<_> = texts.iter().map(|(name, _)| name.as_str()).collect();
    // the TIA's R_F and C_F follow, because the tiler draws them as cells of their own
    assert_eq!(names, ["tia3_stage", "tia3", "cs_stage", "tia3_rf", "tia3_cf"]);
    for (name, text) in &texts {
        let first = text.lines().next().unwrap();
        assert!(first.starts_with(&format!("* {name}: ")), "{first}");
        assert!(first.ends_with(", written by ocaline-sizer netlist"), "{first}");
    }
}

#[test]
fn the_binary_writes_one_file_a_cell() {
    let out = std::env::temp_dir().join(format!("ocaline-blocks-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&out);
    let design = case("block_design.toml");
    let result = run("netlist", &design, &out);
    assert!(result.status.success(), "{}", String::from_utf8_lossy(&result.stderr));
    assert_eq!(
        written(&out),
        ["block_design_values.spice", "cs_stage.spice", "tia3.spice", "tia3_cf.spice", "tia3_rf.spice", "tia3_stage.spice"]
    );
    let values = std::fs::read_to_string(out.join("block_design_values.spice")).unwrap();
    assert!(values.contains(".param tia3_rf_segments=6 tia3_rf_l=1.75\n"), "{values}");
    assert!(values.contains(".param tia3_cf_w=3.8 tia3_cf_l=3.8\n"), "{values}");
    assert!(!values.contains("cs_stage"), "{values}");

    let loaded = load("block_design.toml");
    for (name, text) in design_netlists(&loaded) {
        let file = std::fs::read_to_string(out.join(format!("{name}.spice"))).unwrap();
        assert_eq!(file, text, "{name}");
    }
    let _ = std::fs::remove_dir_all(&out);
}

#[test]
fn a_design_may_hold_only_a_tia() {
    let design = load("block_tia_only.toml");
    assert!(design.arrays.is_empty() && design.common_sources.is_empty());
    assert_eq!(design.tias.len(), 1);
    let text = text_of(&design, "tia5");
    complete(&text);

    // each stage size is written once, however often the chain uses it
    assert_eq!(text.matches(".subckt tia5_stage ").count(), 1);
    assert_eq!(text.matches(".subckt tia5_first ").count(), 1);
    assert!(!text.contains("tia5_cf") && !text.contains("cap_mim"), "{text}");
    assert_eq!(
        body(&text, "tia5_rf"),
        [
            ".subckt tia5_rf a b sub",
            "XR1 a b sub sky130_fd_pr__res_xhigh_po_0p35 l=3.5",
            "XRDL sub sub sub sky130_fd_pr__res_xhigh_po_0p35 l=3.5",
            "XRDR sub sub sub sky130_fd_pr__res_xhigh_po_0p35 l=3.5",
        ]
    );
    assert_eq!(
        body(&text, "tia5"),
        [
            ".subckt tia5 in out vdd vss",
            "Xstage1 in n1 vdd vss tia5_first",
            "Xstage2 n1 n2 vdd vss tia5_stage",
            "Xstage3 n2 n3 vdd vss tia5_stage",
            "Xstage4 n3 n4 vdd vss tia5_stage",
            "Xstage5 n4 out vdd vss tia5_stage",
            "Xrf in out vss tia5_rf",
        ]
    );
}

#[test]
fn a_design_may_hold_only_a_common_source_stage() {
    let design = load("block_common_source_only.toml");
    assert!(design.arrays.is_empty() && design.stages.is_empty() && design.tias.is_empty());
    let block = &design.common_sources[0];
    assert_eq!((block.rd.segments, block.rd.l, block.rf.segments, block.rf.l), (64, 510, 1, 10000));
    assert!(block.cf.is_none());

    let text = text_of(&design, "cs_edge");
    complete(&text);
    let segments: Vec<_> = body(&text, "cs_edge_rd").into_iter().filter(|l| l.starts_with("XR")).collect();
    assert_eq!(segments.len(), 66);
    assert_eq!(segments[63], "XR64 n63 b sub sky130_fd_pr__res_xhigh_po_0p35 l=0.51");
    assert!(!text.contains("Xcf"), "{text}");

    let out = std::env::temp_dir().join(format!("ocaline-cs-only-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&out);
    assert!(run("netlist", &case("block_common_source_only.toml"), &out).status.success());
    assert_eq!(written(&out), ["cs_edge.spice"]);
    let _ = std::fs::remove_dir_all(&out);
}

// refusals

#[test]
fn a_chain_of_an_unknown_stage_is_refused() {
    refused("block_unknown_stage.toml", "tia[0].stages[1]");
}

#[test]
fn a_chain_that_does_not_invert_or_is_too_long_is_refused() {
    refused("block_even_stages.toml", "tia[0].stages");
    refused("block_no_stages.toml", "tia[0].stages");
    refused("block_eleven_stages.toml", "tia[0].stages");
}

#[test]
fn a_segment_count_outside_the_domain_is_refused() {
    refused("block_zero_segments.toml", "tia[0].rf.segments");
    refused("block_many_segments.toml", "common_source[0].rd.segments");
}

#[test]
fn a_segment_length_off_the_grid_or_outside_the_domain_is_refused() {
    refused("block_off_grid_segment.toml", "tia[0].rf.l");
    refused("block_short_segment.toml", "tia[0].rf.l");
    refused("block_long_segment.toml", "common_source[0].rf.l");
}

#[test]
fn a_capacitor_side_off_the_grid_or_outside_the_domain_is_refused() {
    refused("block_small_cf.toml", "common_source[0].cf.w");
    refused("block_large_cf.toml", "tia[0].cf.l");
    refused("block_off_grid_cf.toml", "common_source[0].cf.w");
}

#[test]
fn an_unknown_or_missing_key_is_refused() {
    refused("block_unknown_key.toml", "gain");
    refused("block_unknown_segment_key.toml", "w");
    refused("block_missing_rf.toml", "rf");
}

#[test]
fn a_cell_name_given_twice_is_refused() {
    refused("block_name_clash.toml", "tia[0].name");
    refused("block_part_clash.toml", "common_source[0].name");
}

#[test]
fn a_common_source_driver_that_is_not_a_drawn_nmos_is_refused() {
    refused("block_cs_pmos.toml", "common_source[0].device");
    refused("block_cs_undrawn.toml", "common_source[0].device");
    refused("block_cs_fingers.toml", "common_source[0].driver.nf");
}

// technology file

#[test]
fn a_technology_file_with_a_passive_domain_that_cannot_hold_is_refused() {
    let text = std::fs::read_to_string(root().join("tech/sky130.toml")).unwrap();
    let folder = std::env::temp_dir().join(format!("ocaline-passives-{}", std::process::id()));
    std::fs::create_dir_all(&folder).unwrap();
    let path = folder.join("sky130.toml");
    let cases = [
        ("segments_max = 64", "segments_max = 0", "resistor.segments_max"),
        ("segment_l_min = 0.5", "segment_l_min = 0.502", "resistor.segment_l_min"),
        ("segment_l_max = 10.0", "segment_l_max = 0.495", "resistor.segment_l_max"),
        ("side_max = 30.0", "side_max = 0.995", "capacitor.side_max"),
        ("\"capm.1\" = 1.0\n", "\n", "rule.\"capm.1\""),
    ];
    for (old, new, key) in cases {
        assert_eq!(text.matches(old).count(), 1, "{old}");
        std::fs::write(&path, text.replace(old, new)).unwrap();
        let error = Tech::load(&path).expect_err(new);
        assert_eq!(error.key, key, "{error}");
    }
    let _ = std::fs::remove_dir_all(&folder);
}

#[test]
fn a_kit_without_passives_draws_stages_but_refuses_blocks() {
    let text = std::fs::read_to_string(root().join("tech/sky130.toml")).unwrap();
    let cut = text.find("\n# Resistor strings").expect("the resistor section");
    let bare = std::env::temp_dir().join(format!("ocaline-bare-kit-{}", std::process::id()));
    std::fs::create_dir_all(bare.join("tech")).unwrap();
    std::fs::write(bare.join("tech/sky130.toml"), &text[..cut]).unwrap();

    let tech = Tech::load(&bare.join("tech/sky130.toml")).unwrap();
    assert!(tech.resistor.is_none() && tech.capacitor.is_none());
    Design::load(&root().join("designs/stage.toml"), &bare).expect("a stage needs no passives");
    let error = Design::load(&case("block_design.toml"), &bare).expect_err("no resistor");
    assert_eq!(error.key, "tia[0].rf", "{error}");
    let _ = std::fs::remove_dir_all(&bare);
}

#[test]
fn layout_draws_the_block_whole_and_its_parts_alone() {
    let out = std::env::temp_dir().join(format!("ocaline-block-layout-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&out);
    let result = run("layout", &root().join("designs/tia3.toml"), &out);
    let stderr = String::from_utf8_lossy(&result.stderr);
    assert!(result.status.success(), "{stderr}");
    assert!(!stderr.contains("not tiled"), "{stderr}");
    let mut files: Vec<_> = std::fs::read_dir(&out).unwrap().map(|e| e.unwrap().file_name().into_string().unwrap()).collect();
    files.sort();
    assert_eq!(files, ["tia3.gds", "tia3_cf.gds", "tia3_rf.gds", "tia3_stage.gds"]);
    let _ = std::fs::remove_dir_all(&out);
}

#[test]
fn layout_refuses_a_design_it_draws_nothing_of() {
    let out = std::env::temp_dir().join(format!("ocaline-cs-layout-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&out);
    let result = run("layout", &root().join("designs/cs_stage.toml"), &out);
    assert_eq!(result.status.code(), Some(1));
    let stderr = String::from_utf8_lossy(&result.stderr);
    assert!(stderr.contains("designs/cs_stage.toml") && stderr.contains("draws none"), "{stderr}");
    assert!(!out.exists(), "layout wrote {}", out.display());
}

// bench devices

#[test]
fn the_tia_bench_device_wires_every_signal_node() {
    let design = load("block_design.toml");
    let tia = design.tias.first().expect("a TIA").clone();
    let text = ocaline_sizer::bench::dut(&design, &tia.name).expect("a bench device");
    let dut = body(&text, "dut");
    let block = body(&text, &tia.name);

    // the chain inside dut is the block's own, line for line
    let instances = |lines: &[&str]| lines.iter().filter(|l| l.starts_with('X')).map(|l| l.to_string()).collect::<Vec<_>>();
    assert_eq!(instances(&dut), instances(&block));

    let mut nodes = vec!["in".to_string(), "out".to_string()];
    nodes.extend((1..tia.stages.len()).map(|k| format!("n{k}")));
    for node in &nodes {
        let wires: Vec<_> = dut.iter().filter(|l| l.starts_with('c') && l.split_whitespace().nth(1) == Some(node.as_str())).collect();
        assert_eq!(wires.len(), 1, "{node}: {wires:?}");
        assert!(wires[0].ends_with(&format!("{node} vss {{cwire}}")), "{}", wires[0]);
    }
    assert_eq!(dut.iter().filter(|l| l.starts_with('c')).count(), nodes.len());
    let correction = format!("xrf_k in out rf_correction segments={} l={}", tia.rf.segments, ocaline_sizer::design::um(tia.rf.l));
    assert!(dut.contains(&correction.as_str()), "{dut:?}");

    // the product netlist holds no ideal capacitor
    for line in text_of(&design, &tia.name).lines() {
        assert!(!line.to_ascii_lowercase().starts_with('c'), "{line}");
    }
}

#[test]
fn the_common_source_bench_device_wires_in_and_out() {
    let design = load("block_design.toml");
    let block = design.common_sources.first().expect("a common-source stage").clone();
    let text = ocaline_sizer::bench::dut(&design, &block.name).expect("a bench device");
    let dut = body(&text, "dut");
    let wires: Vec<_> = dut.iter().filter(|l| l.starts_with('c')).collect();
    assert_eq!(wires, vec![&"cwire_in in vss {cwire}", &"cwire_out out vss {cwire}"]);
    assert!(dut.iter().any(|l| l.starts_with("xrd_k out vdd rf_correction")), "{dut:?}");
    assert!(dut.contains(&format!("xblock in out vdd vss {}", block.name).as_str()), "{dut:?}");
}

#[test]
fn a_cell_that_no_bench_drives_is_refused() {
    let design = load("block_design.toml");
    let stage = design.stages.first().expect("a stage").name.clone();
    for name in [stage.as_str(), "missing_block"] {
        let error = ocaline_sizer::bench::dut(&design, name).expect_err(name);
        assert_eq!(error.file, case("block_design.toml"), "{error}");
    }
    let output = Command::new(env!("CARGO_BIN_EXE_ocaline-sizer"))
        .args(["dut", case("block_design.toml").to_str().unwrap(), "--block", "nothing_here", "--root", root().to_str().unwrap()])
        .output()
        .unwrap();
    assert!(!output.status.success());
    assert!(output.stdout.is_empty());
    assert!(String::from_utf8_lossy(&output.stderr).contains("nothing_here"));
}
