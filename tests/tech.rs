use ocaline_sizer::tech::{Tech, HALVED};

mod common;

use common::root;

/// Each halved length, one grid step odd and two steps even, both inside every other check.
/// via.1a goes down because the gate pad's height leaves no room for a wider via.
const CASES: &[(&str, &str, &str, &str)] = &[
    ("rule", "\"licon.1\"", "0.175", "0.18"),
    ("rule", "\"licon.1b\"", "0.195", "0.2"),
    ("rule", "\"ct.1\"", "0.175", "0.18"),
    ("rule", "\"via.1a\"", "0.145", "0.14"),
    ("rule", "\"via2.1a\"", "0.205", "0.21"),
    ("rule", "\"via3.1\"", "0.205", "0.21"),
    ("tiler", "ring_width", "0.295", "0.3"),
    ("tiler", "bus_width", "0.405", "0.41"),
    ("tiler", "gate_pad", "0.355", "0.36"),
    ("resistor", "w", "0.355", "0.36"),
];

/// The technology file with `name` under `[section]` set to `value`.
fn with_value(text: &str, section: &str, name: &str, value: &str) -> String {
    let mut current = "";
    let mut found = 0;
    let mut edited = String::new();
    for line in text.lines() {
        if line.starts_with('[') {
            current = line.trim_matches(['[', ']']);
        }
        match line.split_once('=') {
            Some((key, _)) if current == section && key.trim() == name => {
                found += 1;
                edited += &format!("{name} = {value}\n");
            }
            _ => edited += &format!("{line}\n"),
        }
    }
    assert_eq!(found, 1, "{section}.{name} is not in the technology file once");
    edited
}

#[test]
fn the_committed_technology_file_loads() {
    let tech = Tech::load(&root().join("tech/sky130.toml")).expect("tech/sky130.toml loads");
    assert_eq!(tech.grid, 5);
    assert_eq!(tech.rule("poly.5") / tech.grid, 11, "an odd rule that is never halved still loads");
}

#[test]
fn every_halved_length_is_tested() {
    let tested: Vec<String> = CASES.iter().map(|(section, name, _, _)| format!("{section}.{name}")).collect();
    assert_eq!(tested, HALVED);
}

#[test]
fn a_halved_length_of_an_odd_number_of_grid_steps_is_refused() {
    let text = std::fs::read_to_string(root().join("tech/sky130.toml")).unwrap();
    let folder = std::env::temp_dir().join(format!("ocaline-halved-{}", std::process::id()));
    std::fs::create_dir_all(&folder).unwrap();
    let path = folder.join("sky130.toml");

    let mut failed = Vec::new();
    for (section, name, odd, even) in CASES {
        let key = format!("{section}.{name}");
        std::fs::write(&path, with_value(&text, section, name, odd)).unwrap();
        match Tech::load(&path) {
            Ok(_) => failed.push(format!("{key} = {odd} loads")),
            Err(error) => {
                let message = error.to_string();
                if error.key != key || !message.contains(&path.display().to_string()) || !message.contains("odd number") {
                    failed.push(format!("{key} = {odd}: {message}"));
                }
            }
        }

        std::fs::write(&path, with_value(&text, section, name, even)).unwrap();
        if let Err(error) = Tech::load(&path) {
            failed.push(format!("{key} = {even}: {error}"));
        }
    }
    let _ = std::fs::remove_dir_all(&folder);
    assert!(failed.is_empty(), "{}", failed.join("\n"));
}

#[test]
fn a_halved_rule_off_the_grid_is_refused() {
    let text = std::fs::read_to_string(root().join("tech/sky130.toml")).unwrap();
    let folder = std::env::temp_dir().join(format!("ocaline-halved-off-grid-{}", std::process::id()));
    std::fs::create_dir_all(&folder).unwrap();
    let path = folder.join("sky130.toml");
    std::fs::write(&path, with_value(&text, "rule", "\"via3.1\"", "0.202")).unwrap();
    let error = Tech::load(&path).expect_err("via3.1 = 0.202");
    let _ = std::fs::remove_dir_all(&folder);
    assert_eq!(error.key, "rule.\"via3.1\"", "{error}");
    assert!(error.message.contains("not a positive multiple of the grid"), "{error}");
}

#[test]
fn a_rule_off_the_drawing_grid_is_refused() {
    // licon.11 is never halved, and 0.056 is on the 1 nm grid but not on the 5 nm one
    let text = std::fs::read_to_string(root().join("tech/sky130.toml")).unwrap();
    let folder = std::env::temp_dir().join(format!("ocaline-rule-off-grid-{}", std::process::id()));
    std::fs::create_dir_all(&folder).unwrap();
    let path = folder.join("sky130.toml");
    let mut failed = Vec::new();
    for (value, refused) in [("0.056", true), ("0.06", false)] {
        std::fs::write(&path, with_value(&text, "rule", "\"licon.11\"", value)).unwrap();
        match (Tech::load(&path), refused) {
            (Err(error), true) if error.key == "rule.\"licon.11\"" && error.to_string().contains(&path.display().to_string()) => {}
            (Ok(_), false) => {}
            (result, _) => failed.push(format!("licon.11 = {value}: {:?}", result.err().map(|e| e.to_string()))),
        }
    }
    let _ = std::fs::remove_dir_all(&folder);
    assert!(failed.is_empty(), "{}", failed.join("\n"));
}
