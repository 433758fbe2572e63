
use ocaline_sizer::design::Design;
use ocaline_sizer::cells::{finger_array, stage, tia};
use ocaline_sizer::tech::Tech;

mod common;

use common::{array, case, root, run, tech};

/// Gates are poly over diffusion: one per drawn finger, dummies included.
fn gate_count(cell: &ocaline_sizer::geom::Cell) -> usize {
    let diff = cell.on("diff").next().copied().unwrap();
    cell.on("poly")
        .filter(|p| p.y0 < diff.y0 && p.y1 > diff.y1 && p.x0 >= diff.x0 && p.x1 <= diff.x1)
        .count()
}

#[test]
fn every_finger_count_builds_for_both_devices() {
    let tech = tech();
    for device in ["nfet_01v8_lvt", "pfet_01v8_lvt"] {
        let mut last_width = 0;
        for nf in 1..=32 {
            let (cell, ring, ports) = finger_array::layout(&tech, &array(device, nf));
            assert_eq!(gate_count(&cell), nf as usize + 2, "{device} nf={nf}");
            assert_eq!(cell.instances.len(), 1);
            assert_eq!(cell.instances[0].cell, ring.name);
            let texts: Vec<_> = cell.labels.iter().map(|l| l.text.as_str()).collect();
            assert_eq!(texts, ["d", "g", "s", "b"]);

            // the ring encloses everything else the array draws
            let inside = cell.bbox().unwrap();
            assert!(inside.x0 > ports.ring_outer.x0 && inside.x1 < ports.ring_outer.x1);
            assert!(ring.on("tap").count() == 4);
            let well = ring.on("nwell").count();
            assert_eq!(well, if device.starts_with('p') { 1 } else { 0 });

            // one pitch wider for each finger
            let width = ports.ring_outer.width();
            assert!(width > last_width);
            last_width = width;
            for shape in cell.shapes.iter().chain(&ring.shapes) {
                let r = shape.rect;
                assert!(r.width() > 0 && r.height() > 0, "{device} nf={nf}: empty {:?}", shape);
                for v in [r.x0, r.y0, r.x1, r.y1] {
                    assert_eq!(v % tech.grid, 0, "{device} nf={nf}: {:?} off grid", shape);
                }
            }
        }
    }
}

#[test]
fn the_edges_of_the_rules_build() {
    let design = Design::load(&case("limits.toml"), &root()).expect("limits.toml is legal");
    let names: Vec<_> = design.arrays.iter().map(|a| a.name.as_str()).collect();
    assert_eq!(
        names,
        [
            "nfet_edge_nf1", "nfet_edge_nf32", "pfet_edge_nf1", "pfet_edge_nf32",
            "nfet_top_nf1", "nfet_top_nf32", "pfet_top_nf1", "pfet_top_nf32",
        ]
    );
    for array in &design.arrays {
        let (cell, _, _) = finger_array::layout(&design.tech, array);
        assert_eq!(gate_count(&cell), array.nf as usize + 2);
    }
}

fn refused(case_name: &str, key: &str) {
    let design = case(case_name);
    let error = Design::load(&design, &root()).expect_err(case_name);
    assert_eq!(error.key, key, "{case_name}: {error}");

    // the binary says the same and leaves nothing behind
    let out = std::env::temp_dir().join(format!("ocaline-refused-{}-{case_name}", std::process::id()));
    let _ = std::fs::remove_dir_all(&out);
    for command in ["layout", "netlist"] {
        let result = run(command, &design, &out);
        assert!(!result.status.success(), "{command} {case_name} succeeded");
        let stderr = String::from_utf8_lossy(&result.stderr);
        assert!(stderr.contains(&format!("key '{key}'")), "{command} {case_name}: {stderr}");
        assert!(stderr.contains(case_name), "{command} {case_name}: {stderr}");
        assert!(!out.exists(), "{command} {case_name} wrote {}", out.display());
    }
}

#[test]
fn no_fingers_is_refused() {
    refused("nf0.toml", "array[0].nf");
}

#[test]
fn thirty_three_fingers_is_refused() {
    refused("nf33.toml", "array[0].nf");
}

#[test]
fn a_length_below_the_device_minimum_is_refused() {
    refused("short_l.toml", "array[0].l");
}

#[test]
fn a_width_below_the_rule_is_refused() {
    refused("narrow_w.toml", "array[0].w");
}

#[test]
fn a_width_above_the_domain_is_refused() {
    refused("wide_w.toml", "array[0].w");
}

#[test]
fn a_length_above_the_domain_is_refused() {
    refused("long_l.toml", "array[0].l");
}

#[test]
fn a_huge_width_or_length_is_refused_at_once() {
    refused("huge_w.toml", "array[0].w");
    refused("huge_l.toml", "array[0].l");
}

#[test]
fn a_width_that_is_not_a_number_is_refused() {
    refused("nan_w.toml", "array[0].w");
}

#[test]
fn a_width_or_length_off_the_grid_is_refused_not_rounded() {
    refused("off_grid_w.toml", "array[0].w");
    refused("off_grid_l.toml", "array[0].l");
}

#[test]
fn odd_multiples_of_the_grid_draw_every_vertex_on_it() {
    use gds21::{GdsElement, GdsLibrary};

    let out = std::env::temp_dir().join(format!("ocaline-odd-grid-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&out);
    assert!(run("layout", &case("odd_grid.toml"), &out).status.success());

    let grid = tech().grid as i32;
    let mut files = 0;
    for entry in std::fs::read_dir(&out).unwrap() {
        let path = entry.unwrap().path();
        let library = GdsLibrary::open(&path).unwrap();
        let mut vertices = 0;
        for structure in &library.structs {
            for element in &structure.elems {
                let points = match element {
                    GdsElement::GdsBoundary(b) => b.xy.clone(),
                    GdsElement::GdsTextElem(t) => vec![t.xy.clone()],
                    GdsElement::GdsStructRef(r) => vec![r.xy.clone()],
                    other => panic!("{}: unexpected element {other:?}", path.display()),
                };
                for p in points {
                    assert!(p.x % grid == 0 && p.y % grid == 0, "{}: {} off grid at ({}, {})", path.display(), structure.name, p.x, p.y);
                    vertices += 1;
                }
            }
        }
        assert!(vertices > 100, "{}: only {vertices} vertices", path.display());
        files += 1;
    }
    assert_eq!(files, 17);
    let _ = std::fs::remove_dir_all(&out);
}

#[test]
fn an_unknown_device_is_refused() {
    refused("unknown_device.toml", "array[0].device");
}

#[test]
fn a_kit_that_is_not_here_is_refused() {
    refused("nokit.toml", "kit");
}

#[test]
fn a_garbled_or_missing_design_is_refused() {
    let error = Design::load(&case("garbled.toml"), &root()).expect_err("garbled");
    assert!(error.message.contains("line"), "{error}");
    let missing = case("no_such_design.toml");
    let error = Design::load(&missing, &root()).expect_err("missing");
    assert!(error.to_string().contains("no_such_design.toml"), "{error}");
}

#[test]
fn the_schematic_repeats_every_finger() {
    let text = finger_array::schematic(&array("nfet_01v8_lvt", 3));
    let devices: Vec<_> = text.lines().filter(|l| l.starts_with('X')).collect();
    assert_eq!(devices.len(), 5);
    assert!(!text.contains(" m="), "{text}");
    let size = "w=1 l=0.35 ad=0.14 as=0.14 pd=1.28 ps=1.28";
    assert_eq!(devices[0], format!("XM1 d g s b sky130_fd_pr__nfet_01v8_lvt {size}"));
    assert_eq!(devices[1], format!("XM2 s g d b sky130_fd_pr__nfet_01v8_lvt {size}"));
    assert_eq!(devices[3], format!("XDL s b b b sky130_fd_pr__nfet_01v8_lvt {size}"));
    // odd count: the right dummy sits on the drain
    assert_eq!(devices[4], format!("XDR d b b b sky130_fd_pr__nfet_01v8_lvt {size}"));
    assert!(text.starts_with("* 3 fingers"));
    assert!(text.contains(".subckt nfet_01v8_lvt_nf3 d g s b\n"));
}

#[test]
fn every_finger_carries_the_junction_it_is_drawn_with() {
    let folder = std::env::temp_dir().join(format!("ocaline-junction-{}", std::process::id()));
    std::fs::create_dir_all(&folder).unwrap();
    let path = folder.join("junction.toml");
    let text = r#"kit = "sky130"

[[array]]
name = "narrow_n"
device = "nfet_01v8_lvt"
w = 0.745
l = 0.35
nf = 2

[[array]]
name = "wide_p"
device = "pfet_01v8_lvt"
w = 3.335
l = 0.5
nf = 1
"#;
    std::fs::write(&path, text).unwrap();
    let design = Design::load(&path, &root()).unwrap();
    let _ = std::fs::remove_dir_all(&folder);

    // licon.1 + 2 licon.11 = 0.28 um between gates, half of it to each finger:
    // NMOS 0.745 * 0.14 = 0.1043 um2 and 0.745 + 0.28 = 1.025 um,
    // PMOS 3.335 * 0.14 = 0.4669 um2 and 3.335 + 0.28 = 3.615 um
    let lines: Vec<String> = design
        .arrays
        .iter()
        .map(|array| {
            let text = finger_array::schematic(array);
            text.lines().find(|l| l.starts_with("XM1 ")).unwrap().to_string()
        })
        .collect();
    assert_eq!(
        lines,
        [
            "XM1 d g s b sky130_fd_pr__nfet_01v8_lvt w=0.745 l=0.35 ad=0.1043 as=0.1043 pd=1.025 ps=1.025",
            "XM1 d g s b sky130_fd_pr__pfet_01v8_lvt w=3.335 l=0.5 ad=0.4669 as=0.4669 pd=3.615 ps=3.615",
        ]
    );
    for array in &design.arrays {
        let text = finger_array::schematic(array);
        let devices = text.lines().filter(|l| l.starts_with('X')).count();
        let carrying = text.lines().filter(|l| l.starts_with('X') && l.contains(" ad=") && l.contains(" ps=")).count();
        assert_eq!((devices, carrying), (array.nf as usize + 2, array.nf as usize + 2), "{text}");
    }
}

#[test]
fn a_rebuilt_file_is_identical() {
    let out = std::env::temp_dir().join(format!("ocaline-rebuilt-{}", std::process::id()));
    let design = root().join("designs/fingers.toml");
    let mut files = Vec::new();
    for pass in 0..2 {
        let folder = out.join(pass.to_string());
        assert!(run("layout", &design, &folder).status.success());
        files.push(std::fs::read(folder.join("pfet_array_nf7.gds")).unwrap());
    }
    assert_eq!(files[0], files[1]);
    let _ = std::fs::remove_dir_all(&out);
}


#[test]
fn a_technology_file_without_a_rule_is_refused() {
    let error = Tech::load(&case("tech_missing_rule.toml")).expect_err("licon.14 is missing");
    assert_eq!(error.key, "rule.\"licon.14\"", "{error}");
    assert!(error.to_string().contains("tech_missing_rule.toml"), "{error}");
}

#[test]
fn the_fingers_sign_off_lists_every_array_of_the_design() {
    let design = Design::load(&root().join("designs/fingers.toml"), &root()).unwrap();
    let drawn: Vec<_> = design.arrays.iter().map(|a| a.name.clone()).collect();

    let text = std::fs::read_to_string(root().join("signoff/fingers.toml")).unwrap();
    let config: toml::Table = text.parse().unwrap();
    let listed: Vec<String> = config["library"]["cells"]
        .as_array()
        .unwrap()
        .iter()
        .map(|cell| cell.as_str().unwrap().to_string())
        .collect();
    assert_eq!(listed, drawn);
    assert_eq!(listed.len(), 176);

    // the stage sweep is listed cell by cell
    let sweep = Design::load(&root().join("designs/stage_sweep.toml"), &root()).unwrap();
    let stages: Vec<_> = sweep.stages.iter().map(|s| s.name.clone()).collect();
    let extra: Vec<_> = config["cell"]
        .as_array()
        .unwrap()
        .iter()
        .map(|cell| cell["name"].as_str().unwrap().to_string())
        .collect();
    assert_eq!(extra, stages);
}

#[test]
fn the_tia_sign_off_lists_the_stage_with_its_layout() {
    let text = std::fs::read_to_string(root().join("signoff/tia.toml")).unwrap();
    let config: toml::Table = text.parse().unwrap();
    let cells = config["library"]["cells"].as_array().unwrap();
    assert!(cells.iter().any(|c| c.as_str() == Some("stage")));
    let stage = config["cell"].as_array().unwrap().iter().find(|c| c["name"].as_str() == Some("stage")).unwrap();
    assert_eq!(stage["layout"].as_str(), Some("build/gds/{cell}.gds"));
    let design = Design::load(&root().join("designs/stage.toml"), &root()).unwrap();
    assert_eq!(design.stages[0].name, "stage");
}

#[test]
fn a_technology_file_with_a_domain_that_cannot_hold_is_refused() {
    let text = std::fs::read_to_string(root().join("tech/sky130.toml")).unwrap();
    let folder = std::env::temp_dir().join(format!("ocaline-domain-{}", std::process::id()));
    std::fs::create_dir_all(&folder).unwrap();
    let cases = [
        ("w_max = 10.0", "w_max = 0.415", "tiler.w_max"),
        ("\nl_max = 2.0", "\nl_max = 0.345", "device.nfet_01v8_lvt.l_min"),
        ("\nl_max = 2.0\n", "\n", "l_max"),
        ("\nl_max = 2.0", "\nl_max = 1.995", "device.nfet_01v8_lvt.table_l_max"),
        ("l_min = 0.35\ntable_w = 4.0\ntable_l_max = 2.0", "l_min = 0.35\ntable_w = 4.0\ntable_l_max = 0.35", "device.pfet_01v8_lvt.table_l_max"),
        ("table_steps = 5\ndrawn", "table_steps = 0\ndrawn", "device.nfet_03v3_nvt.table_steps"),
        ("table_steps = 5\ndrawn", "table_steps = 51\ndrawn", "device.nfet_03v3_nvt.table_steps"),
        ("gate_pad = 0.35", "gate_pad = 0.31", "tiler.gate_pad"),
        ("\"m1.5\" = 0.06", "\"m1.5\" = 0.055", "tiler.gate_pad"),
        ("table_w = 4.0", "table_w = 0.415", "device.pfet_01v8_lvt.table_w"),
        ("table_w = 4.0", "table_w = 10.005", "device.pfet_01v8_lvt.table_w"),
    ];
    for (old, new, key) in cases {
        assert!(text.contains(old));
        let path = folder.join("sky130.toml");
        std::fs::write(&path, text.replace(old, new)).unwrap();
        let error = Tech::load(&path).expect_err(new);
        assert_eq!(error.key, key, "{error}");
    }
    // exactly at the limits it still loads
    let path = folder.join("sky130.toml");
    let edges = text
        .replace("w_max = 10.0", "w_max = 0.42")
        .replace("l_max = 2.0", "l_max = 0.355")
        .replace("table_steps = 5\ndrawn", "table_steps = 50\ndrawn")
        .replace("gate_pad = 0.35", "gate_pad = 0.32")
        .replace("table_w = 2.0", "table_w = 0.42")
        .replace("table_w = 4.0", "table_w = 0.42");
    std::fs::write(&path, edges).unwrap();
    Tech::load(&path).expect("w_max at diff/tap.2, tables one grid step long, 50 steps a bin and a gate pad just wide enough for a via");
    let _ = std::fs::remove_dir_all(&folder);
}

#[test]
fn a_stage_with_a_device_of_the_wrong_polarity_is_refused() {
    refused("stage_nmos_is_p.toml", "stage[0].nmos");
    refused("stage_pmos_is_n.toml", "stage[0].pmos");
}

#[test]
fn a_stage_of_a_device_that_the_tiler_does_not_draw_is_refused() {
    refused("stage_undrawn_nmos.toml", "stage[0].nmos");
}

#[test]
fn a_stage_outside_the_domain_is_refused() {
    refused("stage_short_l.toml", "stage[0].l");
    refused("stage_wide_w.toml", "stage[0].driver_p.w");
    refused("stage_nf33.toml", "stage[0].load_n.nf");
}

#[test]
fn a_stage_with_a_missing_or_unknown_key_is_refused() {
    refused("stage_missing_load.toml", "load_p");
    refused("stage_unknown_key.toml", "gain");
}

#[test]
fn a_stage_array_named_like_another_cell_is_refused() {
    refused("stage_name_clash.toml", "stage[0].name");
}

fn stages() -> Vec<(Tech, ocaline_sizer::design::Stage)> {
    let mut all = Vec::new();
    for file in ["designs/stage.toml", "designs/stage_sweep.toml"] {
        let design = Design::load(&root().join(file), &root()).unwrap();
        assert!(design.arrays.is_empty(), "{file}");
        for stage in design.stages {
            all.push((design.tech.clone(), stage));
        }
    }
    all
}

#[test]
fn a_stage_labels_its_ports_in_the_top_cell_only() {
    for (tech, stage) in stages() {
        let cells = stage::layout(&tech, &stage);
        let top = &cells[0];
        assert_eq!(top.name, stage.name);
        let mut labels: Vec<_> = top.labels.iter().map(|l| (l.text.as_str(), l.layer)).collect();
        labels.sort();
        assert_eq!(
            labels,
            [("in", "met1_label"), ("out", "met1_label"), ("vdd", "met1_label"), ("vss", "met1_label")],
            "{}",
            stage.name
        );
        for cell in &cells[1..] {
            assert!(cell.labels.is_empty(), "{}: {} keeps its labels", stage.name, cell.name);
        }

        // each port label sits on met1 of the top cell or of a placed ring
        let mut metal: Vec<_> = top.on("met1").copied().collect();
        for instance in &top.instances {
            let array = cells.iter().find(|c| c.name == instance.cell).unwrap();
            for ring in &array.instances {
                let ring = cells.iter().find(|c| c.name == ring.cell).unwrap();
                metal.extend(ring.on("met1").map(|r| r.placed(instance)));
            }
        }
        for label in &top.labels {
            let on_metal = metal.iter().any(|r| r.x0 <= label.x && label.x <= r.x1 && r.y0 <= label.y && label.y <= r.y1);
            assert!(on_metal, "{}: label {} is not on met1", stage.name, label.text);
        }
    }
}

#[test]
fn a_stage_mirrors_its_pmos_row_and_draws_every_cell_once() {
    for (tech, stage) in stages() {
        let cells = stage::layout(&tech, &stage);
        let placed: Vec<_> = cells[0].instances.iter().map(|i| (i.cell.as_str(), i.mirrored)).collect();
        let name = |part: &str| format!("{}_{part}", stage.name);
        assert_eq!(
            placed,
            [
                (name("driver_n").as_str(), false),
                (name("driver_p").as_str(), true),
                (name("load_n").as_str(), false),
                (name("load_p").as_str(), true),
            ]
        );
        drawn_once_on_grid(&tech, &cells, &stage.name);
    }
}

/// Every cell is drawn once, and every shape has an area and lies on the grid.
fn drawn_once_on_grid(tech: &Tech, cells: &[ocaline_sizer::geom::Cell], name: &str) {
    let mut names: Vec<_> = cells.iter().map(|c| c.name.clone()).collect();
    names.sort();
    names.dedup();
    assert_eq!(names.len(), cells.len(), "{name}: a cell is drawn twice");
    for cell in cells {
        for shape in &cell.shapes {
            let r = shape.rect;
            assert!(r.width() > 0 && r.height() > 0, "{}: empty {:?}", cell.name, shape);
            for v in [r.x0, r.y0, r.x1, r.y1] {
                assert_eq!(v % tech.grid, 0, "{}: {:?} off grid", cell.name, shape);
            }
        }
    }
}

#[test]
fn the_stage_schematic_joins_its_arrays() {
    let (_, stage) = stages().remove(0);
    let text = stage::schematic(&stage);
    assert!(!text.contains(" m="), "{text}");
    for array in stage.arrays() {
        assert!(text.contains(&format!(".subckt {} d g s b\n", array.name)), "{text}");
    }
    let body: Vec<_> = text.lines().skip_while(|l| !l.starts_with(".subckt stage ")).collect();
    assert_eq!(
        body,
        [
            ".subckt stage in out vdd vss",
            "Xdriver_n out in vss vss stage_driver_n",
            "Xdriver_p out in vdd vdd stage_driver_p",
            "Xload_n out out vss vss stage_load_n",
            "Xload_p out out vdd vdd stage_load_p",
            ".ends stage",
        ]
    );
}

fn tias() -> Vec<(Tech, ocaline_sizer::design::Tia)> {
    let mut all = Vec::new();
    for path in [root().join("designs/tia3.toml"), case("odd_grid.toml")] {
        let design = Design::load(&path, &root()).unwrap();
        for block in design.tias {
            all.push((design.tech.clone(), block));
        }
    }
    assert_eq!(all.len(), 2);
    all
}

#[test]
fn a_tia_labels_the_block_ports_on_its_own_met1_only() {
    for (tech, block) in tias() {
        let cells = tia::layout(&tech, &block);
        let top = &cells[0];
        assert_eq!(top.name, block.name);
        let mut labels: Vec<_> = top.labels.iter().map(|l| (l.text.as_str(), l.layer)).collect();
        labels.sort();
        assert_eq!(labels, [("in", "met1_label"), ("out", "met1_label"), ("vdd", "met1_label"), ("vss", "met1_label")], "{}", block.name);
        for cell in &cells[1..] {
            assert!(cell.labels.is_empty(), "{}: {} keeps its labels", block.name, cell.name);
        }
        for label in &top.labels {
            let on_metal = top.on("met1").any(|r| r.x0 <= label.x && label.x <= r.x1 && r.y0 <= label.y && label.y <= r.y1);
            assert!(on_metal, "{}: label {} is not on met1", block.name, label.text);
            assert!(label.x % tech.grid == 0 && label.y % tech.grid == 0, "{}: label {} off grid", block.name, label.text);
        }
    }
}

#[test]
fn a_tia_places_every_array_of_its_stages_and_draws_each_cell_once() {
    for (tech, block) in tias() {
        let cells = tia::layout(&tech, &block);
        let arrays = cells[0].instances.iter().filter(|i| i.cell.contains("_driver_") || i.cell.contains("_load_")).count();
        assert_eq!(arrays, 4 * block.stages.len(), "{}", block.name);
        let rings = cells[0].instances.iter().filter(|i| i.cell.starts_with("guard_ring_ptap_")).count();
        assert_eq!(rings, 1, "{}: R_F's ring", block.name);
        assert_eq!(cells[0].on("capm").count(), usize::from(block.cf.is_some()), "{}", block.name);

        for instance in &cells[0].instances {
            assert!(cells.iter().any(|c| c.name == instance.cell), "{}: {} is placed but not drawn", block.name, instance.cell);
        }
        drawn_once_on_grid(&tech, &cells, &block.name);
    }
}

#[test]
fn a_tia_without_c_f_is_drawn_without_a_mim() {
    let (tech, mut block) = tias().remove(0);
    block.cf = None;
    let cells = tia::layout(&tech, &block);
    for layer in ["capm", "met3", "met4", "via2", "via3"] {
        assert_eq!(cells[0].on(layer).count(), 0, "{layer}");
    }
    assert_eq!(cells[0].labels.len(), 4);
}
