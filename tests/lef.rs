use std::collections::{BTreeMap, BTreeSet};
use std::path::{Path, PathBuf};

use gds21::{GdsElement, GdsLibrary};
use lef21::{LefDecimal, LefGeometry, LefLayerGeometries, LefLibrary, LefMacro, LefPinUse, LefShape};
use ocaline_sizer::cells::{self, finger_array, stage};
use ocaline_sizer::design::Design;
use ocaline_sizer::geom::{Cell, Instance, Rect};
use ocaline_sizer::lef;

mod common;

use common::{array, case, root, run, tech};

/// Rectangles as (x0, y0, x1, y1) in nm, so sets of them sort and compare.
type Corners = (i64, i64, i64, i64);

fn corners(rect: &Rect) -> Corners {
    (rect.x0, rect.y0, rect.x1, rect.y1)
}

fn nm(value: &LefDecimal) -> i64 {
    (value.to_string().parse::<f64>().unwrap() * 1000.0).round() as i64
}

fn lef_rects(layers: &[LefLayerGeometries]) -> BTreeMap<String, BTreeSet<Corners>> {
    let mut found: BTreeMap<String, BTreeSet<Corners>> = BTreeMap::new();
    for layer in layers {
        for geometry in &layer.geometries {
            let LefGeometry::Shape(LefShape::Rect(a, b)) = geometry else {
                panic!("{}: only rectangles are written", layer.layer_name);
            };
            found.entry(layer.layer_name.clone()).or_default().insert((nm(&a.x), nm(&a.y), nm(&b.x), nm(&b.y)));
        }
    }
    found
}

/// The rectangles of one pin, which must all be on `layer`.
fn pin_rects(block: &LefMacro, name: &str, layer: &str) -> BTreeSet<Corners> {
    let pin = block.pins.iter().find(|p| p.name == name).unwrap_or_else(|| panic!("{}: no PIN {name}", block.name));
    let layers: Vec<LefLayerGeometries> = pin.ports.iter().flat_map(|p| p.layers.clone()).collect();
    let mut rects = lef_rects(&layers);
    assert_eq!(rects.keys().collect::<Vec<_>>(), [layer], "{}: PIN {name}", block.name);
    rects.remove(layer).unwrap()
}

/// A GDS file flattened from its top cell: rectangles by (layer, datatype).
fn gds_flat(path: &Path) -> BTreeMap<(i16, i16), BTreeSet<Corners>> {
    let library = GdsLibrary::load(path).unwrap_or_else(|e| panic!("{}: {e}", path.display()));
    let placed: BTreeSet<&str> = library
        .structs
        .iter()
        .flat_map(|s| s.elems.iter())
        .filter_map(|e| match e {
            GdsElement::GdsStructRef(r) => Some(r.name.as_str()),
            _ => None,
        })
        .collect();
    let tops: Vec<_> = library.structs.iter().filter(|s| !placed.contains(s.name.as_str())).collect();
    assert_eq!(tops.len(), 1, "{}: one top cell", path.display());

    let mut found: BTreeMap<(i16, i16), BTreeSet<Corners>> = BTreeMap::new();
    let mut stack = vec![(tops[0], 0i64, 0i64, false)];
    while let Some((structure, x, y, mirrored)) = stack.pop() {
        let flip = if mirrored { -1 } else { 1 };
        for element in &structure.elems {
            match element {
                GdsElement::GdsBoundary(b) => {
                    let xs: Vec<i64> = b.xy.iter().map(|p| p.x as i64 + x).collect();
                    let ys: Vec<i64> = b.xy.iter().map(|p| flip * p.y as i64 + y).collect();
                    assert_eq!(b.xy.len(), 5, "{}: a boundary that is no rectangle", path.display());
                    let rect = (*xs.iter().min().unwrap(), *ys.iter().min().unwrap(), *xs.iter().max().unwrap(), *ys.iter().max().unwrap());
                    found.entry((b.layer, b.datatype)).or_default().insert(rect);
                }
                GdsElement::GdsStructRef(r) => {
                    let sub = library.structs.iter().find(|s| s.name == r.name).unwrap();
                    let reflected = r.strans.as_ref().is_some_and(|s| s.reflected);
                    stack.push((sub, x + r.xy.x as i64, y + flip * r.xy.y as i64, mirrored != reflected));
                }
                _ => {}
            }
        }
    }
    found
}

/// A folder of the test's own, removed when it goes out of scope.
struct Scratch(PathBuf);

impl Drop for Scratch {
    fn drop(&mut self) {
        let _ = std::fs::remove_dir_all(&self.0);
    }
}

fn scratch(name: &str) -> Scratch {
    let folder = std::env::temp_dir().join(format!("ocaline-lef-{}-{name}", std::process::id()));
    let _ = std::fs::remove_dir_all(&folder);
    Scratch(folder)
}

/// Runs `layout` and `lef` on a design, and gives each cell's GDS and LEF paths with
/// the folders that hold them.
fn written(design: &Path, name: &str) -> (Vec<(PathBuf, PathBuf)>, [Scratch; 2]) {
    let folders = [scratch(&format!("{name}-gds")), scratch(&format!("{name}-lef"))];
    let (gds, lef) = (&folders[0].0, &folders[1].0);
    for (command, out) in [("layout", gds), ("lef", lef)] {
        let result = run(command, design, out);
        assert!(result.status.success(), "{command} {name}: {}", String::from_utf8_lossy(&result.stderr));
    }
    let files = |folder: &Path| -> BTreeSet<String> {
        std::fs::read_dir(folder).unwrap().map(|e| e.unwrap().file_name().to_string_lossy().into_owned()).collect()
    };
    let stems = |names: BTreeSet<String>, extension: &str| -> BTreeSet<String> {
        names.iter().map(|n| n.strip_suffix(extension).unwrap_or_else(|| panic!("{name}: stray file {n}")).to_string()).collect()
    };
    let cells = stems(files(gds), ".gds");
    assert_eq!(stems(files(lef), ".lef"), cells, "{name}: lef writes one file for each cell that layout draws");
    let paths = cells.iter().map(|cell| (gds.join(format!("{cell}.gds")), lef.join(format!("{cell}.lef")))).collect();
    (paths, folders)
}

fn read_macro(path: &Path) -> LefMacro {
    let library = LefLibrary::open(path).unwrap_or_else(|e| panic!("{}: {e}", path.display()));
    assert_eq!(library.macros.len(), 1, "{}", path.display());
    library.macros[0].clone()
}

// GDS layers of the metals and cuts, and their LEF names
const METALS: &[((i16, i16), &str)] = &[
    ((67, 20), "li1"),
    ((68, 20), "met1"),
    ((69, 20), "met2"),
    ((70, 20), "met3"),
    ((71, 20), "met4"),
    ((68, 44), "via"),
    ((69, 44), "via2"),
    ((70, 44), "via3"),
];

#[test]
fn the_size_is_the_gds_bounding_box_with_the_origin_at_its_corner() {
    let designs = [
        (case("limits.toml"), "limits"),
        (root().join("designs/stage_sweep.toml"), "stage_sweep"),
        (root().join("designs/passives.toml"), "passives"),
        (root().join("designs/tia3.toml"), "tia3_parts"),
    ];
    for (design, name) in designs {
        let (paths, _folders) = written(&design, name);
        for (gds, lef) in paths {
            let flat = gds_flat(&gds);
            let all: Vec<Corners> = flat.values().flatten().copied().collect();
            let x0 = all.iter().map(|r| r.0).min().unwrap();
            let y0 = all.iter().map(|r| r.1).min().unwrap();
            let x1 = all.iter().map(|r| r.2).max().unwrap();
            let y1 = all.iter().map(|r| r.3).max().unwrap();

            let block = read_macro(&lef);
            let cell = gds.file_stem().unwrap().to_str().unwrap();
            assert_eq!(block.name, cell);
            let (width, height) = block.size.as_ref().unwrap();
            assert_eq!((nm(width), nm(height)), (x1 - x0, y1 - y0), "{cell}: SIZE");
            let origin = block.origin.as_ref().unwrap();
            assert_eq!((nm(&origin.x), nm(&origin.y)), (-x0, -y0), "{cell}: ORIGIN");
            let foreign = block.foreign.as_ref().unwrap();
            assert_eq!(foreign.cell_name, cell);
            let offset = foreign.pt.as_ref().unwrap();
            assert_eq!((nm(&offset.x), nm(&offset.y)), (x0, y0), "{cell}: FOREIGN");
        }
    }
}

#[test]
fn no_metal_is_left_out_of_the_pins_and_obstructions() {
    let designs = [
        (case("limits.toml"), "cover-limits"),
        (root().join("designs/stage.toml"), "cover-stage"),
        (root().join("designs/stage_sweep.toml"), "cover-sweep"),
        (root().join("designs/passives.toml"), "cover-passives"),
        (root().join("designs/tia3.toml"), "cover-tia3"),
    ];
    for (design, name) in designs {
        let (paths, _folders) = written(&design, name);
        for (gds, lef) in paths {
            let flat = gds_flat(&gds);
            let block = read_macro(&lef);
            let pins: Vec<LefLayerGeometries> = block.pins.iter().flat_map(|p| p.ports.iter().flat_map(|q| q.layers.clone())).collect();
            let pinned = lef_rects(&pins);
            let obstructed = lef_rects(&block.obs);
            for (layer, lef_layer) in METALS {
                let drawn = flat.get(layer).cloned().unwrap_or_default();
                let in_pins = pinned.get(*lef_layer).cloned().unwrap_or_default();
                let in_obs = obstructed.get(*lef_layer).cloned().unwrap_or_default();
                assert!(in_pins.is_disjoint(&in_obs), "{}: {lef_layer} in both a PIN and OBS", block.name);
                let covered: BTreeSet<Corners> = in_pins.union(&in_obs).copied().collect();
                assert_eq!(covered, drawn, "{}: {lef_layer}", block.name);
            }
            let known: BTreeSet<&str> = METALS.iter().map(|(_, name)| *name).collect();
            for layer in pinned.keys().chain(obstructed.keys()) {
                assert!(known.contains(layer.as_str()), "{}: unexpected layer {layer}", block.name);
            }
        }
    }
}

#[test]
fn every_port_of_an_array_is_a_pin_on_its_own_met1() {
    let tech = tech();
    for device in ["nfet_01v8_lvt", "pfet_01v8_lvt"] {
        for nf in [1, 2, 5, 32] {
            let (cell, ring, ports) = finger_array::layout(&tech, &array(device, nf));
            let block = lef::block(&[cell.clone(), ring.clone()]).unwrap();
            let names: Vec<&str> = block.pins.iter().map(|p| p.name.as_str()).collect();
            assert_eq!(names, ["d", "g", "s", "b"], "{device} nf={nf}");
            for pin in &block.pins {
                assert_eq!(pin.use_, Some(LefPinUse::Signal), "{device} nf={nf}: {}", pin.name);
                assert_eq!(pin.direction.as_ref().map(|d| d.to_string()).as_deref(), Some("INOUT"));
            }

            // the drain bus and its columns, the first gate pad, the source bus and its
            // columns, and the ring
            let met1: Vec<Rect> = cell.on("met1").copied().collect();
            let drain: BTreeSet<Corners> = met1
                .iter()
                .filter(|r| **r == ports.drain || (**r != ports.source && ports.drain_x.contains(&r.centre().0)))
                .map(corners)
                .collect();
            let pads: BTreeSet<Corners> = ports.gate.iter().map(corners).collect();
            let source: BTreeSet<Corners> = met1.iter().map(corners).filter(|r| !drain.contains(r) && !pads.contains(r)).collect();
            assert!(source.contains(&corners(&ports.source)));
            assert_eq!(source.len() as i64, nf / 2 + 2, "{device} nf={nf}: the source bus and one column for each source");
            let ring_met1: BTreeSet<Corners> = ring.on("met1").map(corners).collect();

            assert_eq!(pin_rects(&block, "d", "met1"), drain, "{device} nf={nf}");
            assert_eq!(pin_rects(&block, "g", "met1"), BTreeSet::from([corners(&ports.gate[0])]), "{device} nf={nf}");
            assert_eq!(pin_rects(&block, "s", "met1"), source, "{device} nf={nf}");
            assert_eq!(pin_rects(&block, "b", "met1"), ring_met1, "{device} nf={nf}");

            // the other gate pads join the first through li, so they are obstructions
            let obstructed = lef_rects(&block.obs);
            for pad in ports.gate.iter().skip(1) {
                assert!(obstructed["met1"].contains(&corners(pad)), "{device} nf={nf}");
            }
        }
    }
}

#[test]
fn every_port_of_a_stage_is_a_pin_on_its_own_met1() {
    let design = Design::load(&root().join("designs/stage_sweep.toml"), &root()).unwrap();
    for stage in &design.stages {
        let drawn = stage::layout(&design.tech, stage);
        let block = lef::block(&drawn).unwrap();
        let top = &drawn[0];
        let name = &stage.name;

        let uses: Vec<(&str, Option<LefPinUse>)> = block.pins.iter().map(|p| (p.name.as_str(), p.use_)).collect();
        assert_eq!(
            uses,
            [
                ("out", Some(LefPinUse::Signal)),
                ("in", Some(LefPinUse::Signal)),
                ("vss", Some(LefPinUse::Ground)),
                ("vdd", Some(LefPinUse::Power)),
            ],
            "{name}"
        );

        // each signal is exactly its own track in the channel
        for port in ["in", "out"] {
            let label = top.labels.iter().find(|l| l.text == port).unwrap();
            let track: Vec<Corners> = top
                .on("met1")
                .filter(|r| r.x0 <= label.x && label.x <= r.x1 && r.y0 <= label.y && label.y <= r.y1)
                .map(corners)
                .collect();
            assert_eq!(track.len(), 1, "{name}: {port}");
            assert_eq!(pin_rects(&block, port, "met1"), BTreeSet::from([track[0]]), "{name}: {port}");
        }

        // the rails hold their rings; the PMOS row lies above the channel and the NMOS below it
        let vdd = pin_rects(&block, "vdd", "met1");
        let vss = pin_rects(&block, "vss", "met1");
        for instance in &top.instances {
            let array = drawn.iter().find(|c| c.name == instance.cell).unwrap();
            let ring = drawn.iter().find(|c| c.name == array.instances[0].cell).unwrap();
            let rail = if instance.mirrored { &vdd } else { &vss };
            for side in ring.on("met1") {
                assert!(rail.contains(&corners(&side.placed(instance))), "{name}: the ring of {}", instance.cell);
            }
        }
        assert!(vdd.iter().all(|r| r.1 > 0), "{name}: vdd below the channel");
        assert!(vss.iter().all(|r| r.3 <= 0), "{name}: vss above the channel");
    }
}

fn labelled(port: &str, at: (i64, i64)) -> Vec<Cell> {
    let mut top = Cell::new("probe");
    top.add("met1", Rect::new(0, 0, 1000, 200));
    top.label("met1_label", port, at);
    let mut sub = Cell::new("probe_sub");
    sub.add("met1", Rect::new(0, 400, 1000, 600));
    top.instances.push(Instance { cell: sub.name.clone(), x: 0, y: 0, mirrored: true });
    vec![top, sub]
}

#[test]
fn the_passive_cells_have_their_ports_on_their_own_metals() {
    let (paths, _folders) = written(&root().join("designs/passives.toml"), "passive-pins");
    for (_, lef) in paths {
        let block = read_macro(&lef);
        let mut names: Vec<_> = block.pins.iter().map(|p| p.name.as_str()).collect();
        names.sort();
        if block.name.starts_with("rf_string") {
            assert_eq!(names, ["a", "b", "sub"], "{}", block.name);
            for port in ["a", "b", "sub"] {
                assert!(!pin_rects(&block, port, "met1").is_empty(), "{}: {port}", block.name);
            }
            let sub = block.pins.iter().find(|p| p.name == "sub").unwrap();
            assert_eq!(sub.use_, Some(LefPinUse::Ground), "{}", block.name);
        } else {
            assert_eq!(names, ["bottom", "top"], "{}", block.name);
            assert!(!pin_rects(&block, "top", "met4").is_empty(), "{}", block.name);
            assert!(!pin_rects(&block, "bottom", "met3").is_empty(), "{}", block.name);
        }
    }
}

#[test]
fn a_label_on_no_metal_is_refused_with_the_cell_and_port() {
    let error = lef::block(&labelled("sense", (500, 300))).expect_err("a label between the shapes");
    assert_eq!(error.cell, "probe");
    let text = error.to_string();
    assert!(text.contains("probe") && text.contains("sense"), "{text}");

    // the subcell's metal is mirrored below the top's, so a label there holds
    let block = lef::block(&labelled("sense", (500, -500))).expect("a label on the mirrored subcell's metal");
    assert_eq!(pin_rects(&block, "sense", "met1"), BTreeSet::from([(0, -600, 1000, -400)]));

    let error = lef::block(&labelled("sense", (500, 500))).expect_err("a label where the subcell would be unmirrored");
    assert!(error.to_string().contains("sense"), "{error}");
}

#[test]
fn two_ports_on_one_piece_of_metal_are_refused() {
    let mut cells = labelled("a", (100, 100));
    cells[0].label("met1_label", "b", (900, 100));
    let error = lef::block(&cells).expect_err("a and b on one rectangle");
    assert!(error.to_string().contains("the ports a and b"), "{error}");
}

#[test]
fn a_bad_design_is_refused_with_its_file_and_key_and_nothing_is_written() {
    let design = case("lef_stage_off_grid_w.toml");
    let error = Design::load(&design, &root()).expect_err("an off-grid width");
    assert_eq!(error.key, "stage[0].driver_p.w");

    let folder = scratch("refused");
    let out = &folder.0;
    let result = run("lef", &design, out);
    assert!(!result.status.success());
    let stderr = String::from_utf8_lossy(&result.stderr);
    assert!(stderr.contains("lef_stage_off_grid_w.toml") && stderr.contains("key 'stage[0].driver_p.w'"), "{stderr}");
    assert!(!out.exists(), "lef wrote {}", out.display());

    // a folder that exists already gets nothing either, though the file's array is legal
    std::fs::create_dir_all(out).unwrap();
    assert!(!run("lef", &design, out).status.success());
    assert_eq!(std::fs::read_dir(out).unwrap().count(), 0);
}

#[test]
fn lef_and_layout_draw_the_same_cells() {
    let design = Design::load(&root().join("designs/stage.toml"), &root()).unwrap();
    let drawn = cells::drawn(&design).unwrap();
    let names: Vec<&str> = drawn.iter().map(|(name, _)| name.as_str()).collect();
    assert_eq!(names, ["stage"]);
    assert_eq!(drawn[0].1[0].name, "stage", "the top cell comes first");
}
