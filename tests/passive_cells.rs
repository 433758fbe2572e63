use ocaline_sizer::cells::{cf_mim, rf_string};
use ocaline_sizer::design::{Design, MimCapacitor, ResistorString};
use ocaline_sizer::geom::{Cell, Shape};
use ocaline_sizer::netlist;

mod common;

use common::{case, holds, inside, overlaps, refused, root, tech};

fn string(segments: i64) -> ResistorString {
    ResistorString {
        name: format!("rf_string_seg{segments}"),
        model: "sky130_fd_pr__res_xhigh_po_0p35".to_string(),
        segments,
        l: 510,
        w: 350,
    }
}

fn mim(w: i64, l: i64) -> MimCapacitor {
    MimCapacitor { name: "cf".to_string(), model: "sky130_fd_pr__cap_mim_m3_1".to_string(), w, l }
}

fn label<'a>(cell: &'a Cell, text: &str) -> &'a ocaline_sizer::geom::Label {
    cell.labels.iter().find(|l| l.text == text).unwrap_or_else(|| panic!("{}: no label {text}", cell.name))
}

// the string

#[test]
fn a_string_draws_every_segment_and_a_dummy_at_each_end() {
    let tech = tech();
    for segments in [1, 2, 7, 32] {
        let (cell, ring, ports) = rf_string::layout(&tech, &string(segments));
        let columns: Vec<_> = cell.on("poly").collect();
        let bodies: Vec<_> = cell.on("polyres").collect();
        assert_eq!(columns.len(), segments as usize + 2, "{segments}");
        assert_eq!(bodies.len(), segments as usize + 2, "{segments}");
        for body in &bodies {
            assert_eq!((body.width(), body.height()), (350, 510), "{segments}");
        }
        assert_eq!(cell.on("licon").count(), 2 * (segments as usize + 2));

        // columns stand at one pitch, poly.9 apart
        let mut xs: Vec<_> = columns.iter().map(|c| c.x0).collect();
        xs.sort();
        for pair in xs.windows(2) {
            assert!(pair[1] - pair[0] - 350 >= tech.rule("poly.9"), "{segments}: {pair:?}");
        }

        // the ring encloses the rest, and its own implant is joined to the columns'
        assert_eq!(cell.instances.len(), 1);
        assert_eq!(cell.instances[0].cell, ring.name);
        assert_eq!(ring.on("tap").count(), 4);
        assert_eq!(ring.on("nwell").count(), 0);
        let bbox = cell.bbox().unwrap();
        assert!(bbox.x0 >= ports.ring_outer.x0 && bbox.x1 <= ports.ring_outer.x1, "{segments}");

        on_grid(cell.shapes.iter().chain(&ring.shapes), tech.grid, &segments.to_string());
    }
}

/// Every shape has area and every edge lies on the grid.
fn on_grid<'a>(shapes: impl IntoIterator<Item = &'a Shape>, grid: i64, what: &str) {
    for shape in shapes {
        let r = shape.rect;
        assert!(r.width() > 0 && r.height() > 0, "{what}: empty {shape:?}");
        for v in [r.x0, r.y0, r.x1, r.y1] {
            assert_eq!(v % grid, 0, "{what}: {shape:?} off grid");
        }
    }
}

#[test]
fn every_junction_is_a_met1_strap_over_two_neighbouring_heads() {
    let tech = tech();
    for segments in [1, 2, 7, 32] {
        let (cell, _, ports) = rf_string::layout(&tech, &string(segments));
        assert_eq!(ports.junctions.len(), segments as usize - 1);
        let mut xs: Vec<_> = cell.on("poly").map(|c| (c.x0, c.x1)).collect();
        xs.sort();
        for (k, strap) in ports.junctions.iter().enumerate() {
            // segment k + 1 lies in column k + 1, after the left dummy
            let (left, right) = (xs[k + 1], xs[k + 2]);
            assert!(strap.x0 < left.1 && strap.x1 > right.0, "{segments}: junction {k} {strap:?}");
            assert!(cell.on("met1").any(|m| m == strap), "{segments}: junction {k} is not drawn on met1");
            // top joins for odd segments, bottom for even
            let top = (k + 1) % 2 == 1;
            let height = cell.on("poly").next().unwrap().height();
            assert_eq!(strap.y0 > height / 2, top, "{segments}: junction {k}");
            // no third column under it
            let touched = xs.iter().filter(|(x0, x1)| strap.x0 < *x1 && strap.x1 > *x0).count();
            assert_eq!(touched, 2, "{segments}: junction {k}");
        }
    }
}

#[test]
fn the_ports_sit_on_the_ends_of_the_string_and_the_ring() {
    let tech = tech();
    for segments in [1, 2, 7, 32] {
        let (cell, _, ports) = rf_string::layout(&tech, &string(segments));
        let texts: Vec<_> = cell.labels.iter().map(|l| (l.text.as_str(), l.layer)).collect();
        assert_eq!(texts, [("a", "met1_label"), ("b", "met1_label"), ("sub", "met1_label")]);
        let a = label(&cell, "a");
        let b = label(&cell, "b");
        assert!(holds(&ports.a, (a.x, a.y)) && holds(&ports.b, (b.x, b.y)), "{segments}");

        // a at the bottom of the first segment, b where the last one leaves
        let height = cell.on("poly").next().unwrap().height();
        let mut xs: Vec<_> = cell.on("poly").map(|c| (c.x0, c.x1)).collect();
        xs.sort();
        assert!(a.y < height / 2 && xs[1].0 <= a.x && a.x <= xs[1].1, "{segments}");
        let last = xs[segments as usize];
        assert!(last.0 <= b.x && b.x <= last.1, "{segments}");
        assert_eq!(b.y > height / 2, segments % 2 == 1, "{segments}");

        // no port lands on a junction
        for strap in &ports.junctions {
            assert!(!holds(strap, (a.x, a.y)) && !holds(strap, (b.x, b.y)), "{segments}");
        }
        let sub = label(&cell, "sub");
        assert!(holds(&ports.ring_outer, (sub.x, sub.y)) && !holds(&ports.ring_outer.grow(-tech.ring_width, -tech.ring_width), (sub.x, sub.y)));
    }
}

#[test]
fn the_dummies_are_tied_to_the_ring_on_met1() {
    let tech = tech();
    let (cell, _, ports) = rf_string::layout(&tech, &string(7));
    let inner = ports.ring_outer.grow(-tech.ring_width, -tech.ring_width);
    let mut xs: Vec<_> = cell.on("poly").map(|c| (c.x0, c.x1)).collect();
    xs.sort();
    for (column, edge) in [(xs[0], inner.x0), (xs[xs.len() - 1], inner.x1)] {
        let ties: Vec<_> = cell
            .on("met1")
            .filter(|m| m.x0 < column.1 && m.x1 > column.0 && (m.x0 <= edge && edge <= m.x1))
            .collect();
        assert_eq!(ties.len(), 2, "column {column:?}: {ties:?}");
    }
    // no segment column is tied to the ring
    for column in &xs[1..xs.len() - 1] {
        assert!(!cell.on("met1").any(|m| m.x0 < column.1 && m.x1 > column.0 && (m.x0 <= inner.x0 || m.x1 >= inner.x1)));
    }
}

#[test]
fn the_string_schematic_repeats_every_segment_and_both_dummies() {
    let text = rf_string::schematic(&string(3));
    let lines: Vec<_> = text.lines().skip(1).collect();
    assert_eq!(
        lines,
        [
            ".subckt rf_string_seg3 a b sub",
            "XR1 a n1 sub sky130_fd_pr__res_xhigh_po_0p35 l=0.51",
            "XR2 n1 n2 sub sky130_fd_pr__res_xhigh_po_0p35 l=0.51",
            "XR3 n2 b sub sky130_fd_pr__res_xhigh_po_0p35 l=0.51",
            "XRDL sub sub sub sky130_fd_pr__res_xhigh_po_0p35 l=0.51",
            "XRDR sub sub sub sky130_fd_pr__res_xhigh_po_0p35 l=0.51",
            ".ends rf_string_seg3",
        ]
    );
    assert!(!text.contains(" m="), "{text}");
}

// the capacitor

#[test]
fn a_mim_draws_its_plates_contacts_and_labels() {
    let tech = tech();
    for (w, l) in [(1000, 1000), (3000, 3000), (6000, 6000), (1000, 6000), (30000, 2500)] {
        let (cell, ports) = cf_mim::layout(&tech, &mim(w, l));
        let plates: Vec<_> = cell.on("capm").collect();
        assert_eq!(plates.len(), 1);
        let plate = *plates[0];
        assert_eq!((plate.width(), plate.height()), (w, l));

        // top plate: every via3 capm.4 inside it, met4 over them
        let contacts: Vec<_> = cell.on("via3").collect();
        assert!(!contacts.is_empty(), "{w}x{l}");
        for via in &contacts {
            assert!(inside(&via.grow(tech.rule("capm.4"), tech.rule("capm.4")), &plate), "{w}x{l}: {via:?}");
            assert!(inside(&via.grow(tech.rule("m4.3"), tech.rule("m4.3")), &ports.top), "{w}x{l}: {via:?}");
        }
        assert!(inside(&ports.top, &plate));

        // bottom plate: met3 capm.3 around the plate, the tab beside it
        let bottom = plate.grow(tech.rule("capm.3"), tech.rule("capm.3"));
        assert!(cell.on("met3").any(|m| *m == bottom), "{w}x{l}");
        assert!(!overlaps(&ports.bottom, &plate), "{w}x{l}");
        assert_eq!(ports.bottom.x0, bottom.x1);
        assert!(ports.bottom.width() >= tech.rule("m3.1") && ports.bottom.height() >= tech.rule("m3.1"));

        let top = label(&cell, "top");
        let low = label(&cell, "bottom");
        assert_eq!((top.layer, low.layer), ("met4_label", "met3_label"));
        assert!(holds(&ports.top, (top.x, top.y)) && holds(&ports.bottom, (low.x, low.y)), "{w}x{l}");
    }
}

#[test]
fn a_mim_of_odd_grid_steps_draws_every_vertex_and_label_on_the_grid() {
    let tech = tech();
    let sides = [
        // even
        (1000, 1000),
        (6000, 6000),
        (30000, 2500),
        // odd w
        (1005, 1000),
        (29995, 6000),
        // odd l
        (1000, 1005),
        (6000, 6325),
        (3000, 29995),
        // both odd
        (1005, 1005),
        (2505, 6325),
        (6325, 2505),
        (26595, 25885),
        (6535, 22995),
        (4195, 29995),
        (29995, 29995),
    ];
    for (w, l) in sides {
        let (cell, _) = cf_mim::layout(&tech, &mim(w, l));
        on_grid(&cell.shapes, tech.grid, &format!("{w}x{l}"));
        assert_eq!(cell.labels.len(), 2, "{w}x{l}");
        for label in &cell.labels {
            assert!(label.x % tech.grid == 0 && label.y % tech.grid == 0, "{w}x{l}: {label:?} off grid");
        }
    }
}

#[test]
fn the_mim_schematic_puts_the_top_plate_first() {
    let text = cf_mim::schematic(&mim(3000, 3000));
    assert!(text.contains(".subckt cf top bottom\nXC1 top bottom sky130_fd_pr__cap_mim_m3_1 w=3 l=3\n.ends cf"), "{text}");
}

// the design file

#[test]
fn the_passives_design_names_each_string_of_a_sweep() {
    let design = Design::load(&root().join("designs/passives.toml"), &root()).unwrap();
    let strings: Vec<_> = design.strings.iter().map(|s| (s.name.as_str(), s.segments, s.l)).collect();
    assert_eq!(strings, [("rf_string_seg1", 1, 510), ("rf_string_seg32", 32, 510)]);
    let mims: Vec<_> = design.mims.iter().map(|m| (m.name.as_str(), m.w, m.l)).collect();
    assert_eq!(mims, [("cf_mim_1x1", 1000, 1000), ("cf_mim_6x6", 6000, 6000), ("cf_mim_odd", 2505, 6325)]);

    let values = netlist::design_values(&design).unwrap();
    assert!(values.starts_with("* sizes of the passive cells of "), "{values}");
    for line in [
        ".param rf_string_seg1_segments=1 rf_string_seg1_l=0.51",
        ".param rf_string_seg32_segments=32 rf_string_seg32_l=0.51",
        ".param cf_mim_1x1_w=1 cf_mim_1x1_l=1",
        ".param cf_mim_6x6_w=6 cf_mim_6x6_l=6",
        ".param cf_mim_odd_w=2.505 cf_mim_odd_l=6.325",
    ] {
        assert!(values.lines().any(|l| l == line), "{line} in {values}");
    }
    let stage = Design::load(&root().join("designs/stage.toml"), &root()).unwrap();
    assert!(netlist::design_values(&stage).is_none());
}

#[test]
fn passive_cells_outside_the_rules_are_refused_with_their_key() {
    refused("passives_empty_segments.toml", "resistor_string[0].segments");
    refused("passives_short_segment.toml", "resistor_string[0].l");
    refused("passives_many_segments.toml", "resistor_string[0].segments");
    refused("passives_small_mim.toml", "mim[0].w");
    refused("passives_name_clash.toml", "mim[0].name");
}

#[test]
fn a_passive_cell_with_an_unknown_key_is_refused() {
    refused("passives_unknown_key.toml", "w");
}

#[test]
fn the_least_segment_and_the_least_mim_are_accepted() {
    let text = std::fs::read_to_string(case("passives_short_segment.toml")).unwrap().replace("0.505", "0.51");
    let path = std::env::temp_dir().join(format!("ocaline-least-segment-{}.toml", std::process::id()));
    std::fs::write(&path, text).unwrap();
    Design::load(&path, &root()).expect("0.51 um is the least segment");
    let text = std::fs::read_to_string(case("passives_small_mim.toml")).unwrap().replace("0.995", "1");
    std::fs::write(&path, text).unwrap();
    Design::load(&path, &root()).expect("1 um is the least MIM side");
    let _ = std::fs::remove_file(&path);
}

// sign-off

#[test]
fn the_passives_sign_off_lists_every_string_and_mim_that_is_drawn() {
    let mut drawn = Vec::new();
    for file in ["designs/tia3.toml", "designs/passives.toml"] {
        let design = Design::load(&root().join(file), &root()).unwrap();
        drawn.extend(design.drawn_strings().map(|s| s.name.clone()));
        drawn.extend(design.drawn_mims().map(|m| m.name.clone()));
    }
    drawn.sort();

    let text = std::fs::read_to_string(root().join("signoff/passives.toml")).unwrap();
    let config: toml::Table = text.parse().unwrap();
    let mut listed: Vec<String> = config["library"]["cells"]
        .as_array()
        .unwrap()
        .iter()
        .map(|cell| cell.as_str().unwrap().to_string())
        .collect();
    listed.sort();
    assert_eq!(listed, drawn);
}
