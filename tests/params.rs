mod common;

use std::path::PathBuf;
use std::process::{Command, Output};

use common::{case, root};

fn params(spec: &PathBuf, out: &PathBuf) -> Output {
    Command::new(env!("CARGO_BIN_EXE_ocaline-sizer"))
        .arg("params")
        .arg(spec)
        .arg("--out")
        .arg(out)
        .current_dir(root())
        .output()
        .expect("ocaline-sizer runs")
}

fn fresh(name: &str) -> PathBuf {
    let folder = std::env::temp_dir().join(format!("ocaline-sizer-params-{}-{name}", std::process::id()));
    let _ = std::fs::remove_dir_all(&folder);
    folder
}

#[test]
fn params_writes_the_source_and_load_of_the_spec() {
    let folder = fresh("good");
    let out = folder.join("tia3_params.spice");
    let output = params(&root().join("specs/tia3.toml"), &out);
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));

    let text = std::fs::read_to_string(&out).expect("the file is written");
    let lines: Vec<&str> = text.lines().collect();
    assert!(lines[0].starts_with('*') && lines[0].contains("ocaline-sizer"), "{text}");
    assert_eq!(lines[1..], [".param csource=2e-13 cload=1e-13"], "{text}");
    let left: Vec<_> = std::fs::read_dir(&folder).unwrap().map(|e| e.unwrap().file_name()).collect();
    assert_eq!(left.len(), 1, "{left:?}");
    let _ = std::fs::remove_dir_all(&folder);
}

#[test]
fn params_refuses_a_spec_without_its_load_and_writes_nothing() {
    let folder = fresh("no_load");
    let out = folder.join("tia3_params.spice");
    let output = params(&case("params_no_load.toml"), &out);
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert_eq!(output.status.code(), Some(1), "{stderr}");
    for word in ["params_no_load.toml", "load_capacitance"] {
        assert!(stderr.contains(word), "no '{word}' in: {stderr}");
    }
    assert!(!folder.exists(), "wrote into {}", folder.display());
}
