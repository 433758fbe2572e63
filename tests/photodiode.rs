use ocaline_sizer::cells::photodiode;
use ocaline_sizer::design::{Design, Photodiode};
use ocaline_sizer::geom::{Cell, Rect};
use ocaline_sizer::tech::Tech;

mod common;

use common::{case, holds, inside, overlaps, refused, root, tech};

fn label(cell: &Cell, text: &str) -> (i64, i64) {
    let label = cell.labels.iter().find(|l| l.text == text).unwrap_or_else(|| panic!("{}: no label {text}", cell.name));
    (label.x, label.y)
}

/// The committed tiles, the edges of the domain and the odd-grid tiles.
fn tiles() -> Vec<Photodiode> {
    let mut tiles = Vec::new();
    for path in [root().join("designs/photodiode.toml"), case("pd_edges.toml"), case("odd_grid.toml")] {
        tiles.extend(Design::load(&path, &root()).unwrap().photodiodes);
    }
    assert_eq!(tiles.len(), 13);
    tiles
}

// the drawing

#[test]
fn every_tile_draws_its_fingers_at_spacing_s_on_the_grid() {
    let tech = tech();
    for diode in tiles() {
        let (cell, ring, ports) = photodiode::layout(&tech, &diode);
        let name = &diode.name;
        assert_eq!(ports.anode_fingers.len() as i64, diode.fingers, "{name}");
        assert_eq!(ports.tap_fingers.len() as i64, diode.fingers + 1, "{name}");

        for (k, anode) in ports.anode_fingers.iter().enumerate() {
            assert_eq!((anode.width(), anode.height()), (diode.w, diode.l), "{name}: anode {k}");
            assert_eq!(anode.x0 - ports.tap_fingers[k].x1, diode.s, "{name}: gap left of anode {k}");
            assert_eq!(ports.tap_fingers[k + 1].x0 - anode.x1, diode.s, "{name}: gap right of anode {k}");
        }
        let diffs: Vec<Rect> = cell.on("diff").copied().collect();
        let markers: Vec<Rect> = cell.on("diode").copied().collect();
        assert_eq!(diffs, ports.anode_fingers, "{name}: diff is the anodes alone");
        assert_eq!(markers, ports.anode_fingers, "{name}: the diode marker covers each anode exactly");
        assert_eq!(cell.on("tap").copied().collect::<Vec<_>>(), ports.tap_fingers, "{name}");

        for shape in cell.shapes.iter().chain(&ring.shapes) {
            let r = shape.rect;
            assert!(r.width() > 0 && r.height() > 0, "{name}: empty {shape:?}");
            for v in [r.x0, r.y0, r.x1, r.y1] {
                assert_eq!(v % tech.grid, 0, "{name}: {shape:?} off grid");
            }
        }
        for label in &cell.labels {
            assert!(label.x % tech.grid == 0 && label.y % tech.grid == 0, "{name}: {label:?} off grid");
        }
    }
}

#[test]
fn the_implants_meet_without_overlap_and_the_well_holds_every_finger() {
    let tech = tech();
    let enclosure = tech.rule("diff/tap.8").max(tech.rule("diff/tap.10"));
    for diode in tiles() {
        let (cell, ring, ports) = photodiode::layout(&tech, &diode);
        let name = &diode.name;
        let p_plus: Vec<&Rect> = cell.on("psdm").chain(ring.on("psdm")).collect();
        let n_plus: Vec<&Rect> = cell.on("nsdm").collect();
        for p in &p_plus {
            for n in &n_plus {
                assert!(!overlaps(p, n), "{name}: psdm {p:?} over nsdm {n:?}");
            }
        }
        for anode in &ports.anode_fingers {
            let covered = cell.on("psdm").any(|p| inside(&anode.grow(tech.rule("psd.5a"), tech.rule("psd.5a")), p));
            assert!(covered, "{name}: {anode:?} lacks psd.5a of p+");
        }
        for tap in &ports.tap_fingers {
            let covered = cell.on("nsdm").any(|n| inside(&tap.grow(tech.rule("nsd.5a"), tech.rule("nsd.5a")), n));
            assert!(covered, "{name}: {tap:?} lacks nsd.5a of n+");
        }

        let wells: Vec<&Rect> = cell.on("nwell").collect();
        assert_eq!(wells, [&ports.well], "{name}: one well");
        for finger in ports.anode_fingers.iter().chain(&ports.tap_fingers) {
            assert!(inside(&finger.grow(enclosure, enclosure), &ports.well), "{name}: {finger:?} too near the well's edge");
        }

        // the ring's p+ keeps diff/tap.11 from the well
        let spacing = tech.rule("diff/tap.11");
        for tap in ring.on("tap") {
            assert!(!overlaps(tap, &ports.well.grow(spacing, spacing)), "{name}: ring tap {tap:?} too near the well");
        }
        assert!(inside(&cell.bbox().unwrap(), &ports.ring_outer), "{name}: a shape outside the ring");
    }
}

#[test]
fn the_fingers_are_contacted_at_their_ends_only() {
    let tech = tech();
    for diode in tiles() {
        let (cell, _, ports) = photodiode::layout(&tech, &diode);
        let name = &diode.name;

        // but for a bus width at each end the fingers stay free of li and metal, for the light
        let window = Rect::new(ports.well.x0, tech.bus_width, ports.well.x1, diode.l - tech.bus_width);
        for layer in ["li", "met1", "licon", "mcon"] {
            for shape in cell.on(layer) {
                assert!(!overlaps(shape, &window), "{name}: {layer} {shape:?} over the fingers");
            }
        }

        // every anode meets the anode bus, every tap the cathode bus, through licon and mcon
        for (fingers, bus) in [(&ports.anode_fingers, &ports.anode), (&ports.tap_fingers, &ports.cathode)] {
            for finger in fingers.iter() {
                assert!(cell.on("licon").any(|c| inside(c, finger)), "{name}: {finger:?} has no licon");
                assert!(cell.on("mcon").any(|c| overlaps(c, finger) && inside(c, bus)), "{name}: {finger:?} has no mcon under its bus");
            }
        }
        assert!(ports.anode.y0 - ports.cathode.y1 >= tech.rule("m1.2"), "{name}: the buses are too close");
    }
}

#[test]
fn the_ports_are_labelled_on_their_metal() {
    let tech = tech();
    for diode in tiles() {
        let (cell, ring, ports) = photodiode::layout(&tech, &diode);
        let name = &diode.name;
        assert!(holds(&ports.anode, label(&cell, "anode")), "{name}: anode label off its bus");
        assert!(holds(&ports.cathode, label(&cell, "cathode")), "{name}: cathode label off its bus");
        let vss = label(&cell, "vss");
        assert!(ring.on("met1").any(|m| holds(m, vss)), "{name}: vss label off the ring");
        assert_eq!(cell.labels.len(), 3, "{name}");
        assert!(cell.labels.iter().all(|l| l.layer == "met1_label"), "{name}");
    }
}

// the schematic

#[test]
fn the_schematic_is_one_diode_a_finger_with_the_drawn_area_and_perimeter() {
    let tech = tech();
    for diode in tiles() {
        let (_, _, ports) = photodiode::layout(&tech, &diode);
        let text = photodiode::schematic(&diode);
        let name = &diode.name;
        assert!(text.contains(&format!(".subckt {name} anode cathode vss\n")), "{text}");
        assert!(!text.contains(" m="), "{text}");

        let devices: Vec<&str> = text.lines().filter(|line| line.starts_with("XD")).collect();
        assert_eq!(devices.len(), ports.anode_fingers.len(), "{text}");
        for (device, anode) in devices.iter().zip(&ports.anode_fingers) {
            let words: Vec<&str> = device.split_whitespace().collect();
            assert_eq!(&words[1..4], ["anode", "cathode", "sky130_fd_pr__diode_pd2nw_05v5"], "{device}");
            let value = |key: &str| -> f64 {
                let word = words.iter().find(|w| w.starts_with(key)).unwrap_or_else(|| panic!("{device}: no {key}"));
                word[key.len()..].parse().unwrap()
            };
            let (w, l) = (anode.width() as f64 / 1000.0, anode.height() as f64 / 1000.0);
            assert!((value("area=") - w * l).abs() < 1e-9, "{device}: drawn {w} by {l} um");
            assert!((value("perim=") - 2.0 * (w + l)).abs() < 1e-9, "{device}: drawn {w} by {l} um");
        }
    }
}

// refusals

#[test]
fn a_width_spacing_length_or_count_past_the_domain_is_refused_with_its_key() {
    refused("pd_narrow_finger.toml", "photodiode[0].w");
    refused("pd_wide_finger.toml", "photodiode[0].w");
    refused("pd_close_fingers.toml", "photodiode[0].s");
    refused("pd_far_fingers.toml", "photodiode[0].s");
    refused("pd_off_grid.toml", "photodiode[0].s");
    refused("pd_short_finger.toml", "photodiode[0].l");
    refused("pd_long_finger.toml", "photodiode[0].l");
    refused("pd_no_fingers.toml", "photodiode[0].fingers");
    refused("pd_many_fingers.toml", "photodiode[0].fingers");
}

#[test]
fn a_photodiode_with_an_unknown_key_is_refused() {
    refused("pd_unknown_key.toml", "tap");
}

#[test]
fn the_edges_of_the_domain_are_accepted() {
    let design = Design::load(&case("pd_edges.toml"), &root()).expect("pd_edges.toml is legal");
    let tech = tech();
    let domain = tech.photodiode.as_ref().unwrap();
    let least = &design.photodiodes[0];
    let most = &design.photodiodes[1];
    assert_eq!((least.fingers, least.w, least.l, least.s), (1, domain.w_min, domain.l_min, domain.s_min));
    assert_eq!((most.fingers, most.w, most.l, most.s), (domain.fingers_max, domain.w_max, domain.l_max, domain.s_max));
    assert_eq!(domain.w_min, tech.rule("licon.1") + 2 * tech.rule("licon.5a"));
    assert_eq!(domain.s_min, tech.rule("diff/tap.3"));
}

#[test]
fn a_technology_file_with_a_photodiode_domain_that_cannot_hold_is_refused() {
    let text = std::fs::read_to_string(root().join("tech/sky130.toml")).unwrap();
    let least = text.replace("l_min = 1.0", "l_min = 0.72");
    let folder = std::env::temp_dir().join(format!("ocaline-photodiode-tech-{}", std::process::id()));
    std::fs::create_dir_all(&folder).unwrap();
    let path = folder.join("sky130.toml");
    let cases = [
        ("fingers_max = 64", "fingers_max = 0", "photodiode.fingers_max"),
        ("w_max = 10.0\nl_min = 1.0", "w_max = 0.245\nl_min = 1.0", "photodiode.w_max"),
        ("l_min = 1.0", "l_min = 0.715", "photodiode.l_min"),
        ("l_max = 100.0", "l_max = 0.995", "photodiode.l_max"),
        ("s_max = 10.0", "s_max = 0.265", "photodiode.s_max"),
        ("s_max = 10.0", "s_max = 1.0025", "photodiode.s_max"),
    ];
    for (old, new, key) in cases {
        assert_eq!(text.matches(old).count(), 1, "{old}");
        std::fs::write(&path, text.replace(old, new)).unwrap();
        let error = Tech::load(&path).expect_err(new);
        assert_eq!(error.key, key, "{error}");
    }

    // the least length that leaves m1.2 between the buses
    std::fs::write(&path, least).unwrap();
    let tech = Tech::load(&path).expect("l_min = 0.72");
    let diode = Photodiode { name: "pd".into(), model: "sky130_fd_pr__diode_pd2nw_05v5".into(), fingers: 2, w: 250, l: 720, s: 270 };
    let (_, _, ports) = photodiode::layout(&tech, &diode);
    assert_eq!(ports.anode.y0 - ports.cathode.y1, tech.rule("m1.2"));
    let _ = std::fs::remove_dir_all(&folder);
}

#[test]
fn a_kit_without_a_photodiode_refuses_one() {
    let text = std::fs::read_to_string(root().join("tech/sky130.toml")).unwrap();
    let cut = text.find("\n# The interdigitated").expect("the photodiode section");
    let bare = std::env::temp_dir().join(format!("ocaline-no-photodiode-{}", std::process::id()));
    std::fs::create_dir_all(bare.join("tech")).unwrap();
    std::fs::write(bare.join("tech/sky130.toml"), &text[..cut]).unwrap();
    let error = Design::load(&root().join("designs/photodiode.toml"), &bare).expect_err("no photodiode");
    assert_eq!(error.key, "photodiode[0]", "{error}");
    let _ = std::fs::remove_dir_all(&bare);
}

// sign-off

#[test]
fn the_photodiode_sign_off_lists_every_tile_that_is_drawn() {
    let design = Design::load(&root().join("designs/photodiode.toml"), &root()).unwrap();
    let mut drawn: Vec<String> = design.photodiodes.iter().map(|d| d.name.clone()).collect();
    drawn.sort();
    let text = std::fs::read_to_string(root().join("signoff/photodiode.toml")).unwrap();
    let config: toml::Table = text.parse().unwrap();
    let mut listed: Vec<String> =
        config["library"]["cells"].as_array().unwrap().iter().map(|c| c.as_str().unwrap().to_string()).collect();
    listed.sort();
    assert_eq!(listed, drawn);
}
