use ocaline_sizer::error::InputError;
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

/// Loads a copy of the technology file with one value changed, and the copy's path.
fn load_edited(section: &str, name: &str, value: &str) -> (String, Result<Tech, InputError>) {
    let text = std::fs::read_to_string(root().join("tech/sky130.toml")).unwrap();
    let tag = format!("{section}-{name}-{value}").replace(|c: char| !c.is_ascii_alphanumeric(), "_");
    let folder = std::env::temp_dir().join(format!("ocaline-tech-{tag}-{}", std::process::id()));
    std::fs::create_dir_all(&folder).unwrap();
    let path = folder.join("sky130.toml");
    std::fs::write(&path, with_value(&text, section, name, value)).unwrap();
    let result = Tech::load(&path);
    let _ = std::fs::remove_dir_all(&folder);
    (path.display().to_string(), result)
}

#[test]
fn a_halved_length_of_an_odd_number_of_grid_steps_is_refused() {
    let mut failed = Vec::new();
    for (section, name, odd, even) in CASES {
        let key = format!("{section}.{name}");
        match load_edited(section, name, odd) {
            (_, Ok(_)) => failed.push(format!("{key} = {odd} loads")),
            (path, Err(error)) => {
                let message = error.to_string();
                if error.key != key || !message.contains(&path) || !message.contains("odd number") {
                    failed.push(format!("{key} = {odd}: {message}"));
                }
            }
        }
        if let (_, Err(error)) = load_edited(section, name, even) {
            failed.push(format!("{key} = {even}: {error}"));
        }
    }
    assert!(failed.is_empty(), "{}", failed.join("\n"));
}

#[test]
fn a_rule_off_the_drawing_grid_is_refused() {
    // 0.202 and 0.056 are on the 1 nm grid but not on the 5 nm one; licon.11 is never halved
    for (name, value) in [("\"via3.1\"", "0.202"), ("\"licon.11\"", "0.056")] {
        let (path, result) = load_edited("rule", name, value);
        let error = result.expect_err(value);
        assert_eq!(error.key, format!("rule.{name}"), "{error}");
        assert!(error.to_string().contains(&path), "{error}");
        assert!(error.message.contains("not a positive multiple of the grid"), "{error}");
    }
    assert!(load_edited("rule", "\"licon.11\"", "0.06").1.is_ok());
}
