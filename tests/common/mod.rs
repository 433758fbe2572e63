#![allow(dead_code)]

use std::path::PathBuf;

use ocaline_sizer::cells::finger_array;
use ocaline_sizer::design::Array;
use ocaline_sizer::geom::Rect;
use ocaline_sizer::tech::Tech;

pub fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

pub fn case(name: &str) -> PathBuf {
    root().join("tests/cases").join(name)
}

pub fn tech() -> Tech {
    Tech::load(&root().join("tech/sky130.toml")).expect("tech/sky130.toml loads")
}

/// An array of 1 um fingers at L = 0.35 um.
pub fn array(device: &str, nf: i64) -> Array {
    let tech = tech();
    let kind = tech.device(device).unwrap().clone();
    Array {
        name: format!("{device}_nf{nf}"),
        junction: finger_array::junction(&tech, kind.polarity, 1000),
        device: kind,
        w: 1000,
        l: 350,
        nf,
    }
}

/// Runs the binary's `command` on a design, writing into `out`.
pub fn run(command: &str, design: &std::path::Path, out: &std::path::Path) -> std::process::Output {
    std::process::Command::new(env!("CARGO_BIN_EXE_ocaline-sizer"))
        .arg(command)
        .arg(design)
        .arg("--out")
        .arg(out)
        .arg("--root")
        .arg(root())
        .output()
        .unwrap()
}

/// Asserts that a case is refused at `key`, by the reader and by the binary's
/// netlist and layout commands, and that the binary writes nothing.
pub fn refused(case_name: &str, key: &str) {
    let design = case(case_name);
    let error = ocaline_sizer::design::Design::load(&design, &root()).expect_err(case_name);
    assert_eq!(error.key, key, "{case_name}: {error}");

    let out = std::env::temp_dir().join(format!("ocaline-refused-{}-{case_name}", std::process::id()));
    let _ = std::fs::remove_dir_all(&out);
    for command in ["netlist", "layout"] {
        let result = std::process::Command::new(env!("CARGO_BIN_EXE_ocaline-sizer"))
            .arg(command)
            .arg(&design)
            .arg("--out")
            .arg(&out)
            .arg("--root")
            .arg(root())
            .output()
            .unwrap();
        assert!(!result.status.success(), "{command} {case_name} succeeded");
        let stderr = String::from_utf8_lossy(&result.stderr);
        assert!(stderr.contains(&format!("key '{key}'")), "{command} {case_name}: {stderr}");
        assert!(stderr.contains(case_name), "{command} {case_name}: {stderr}");
        assert!(!out.exists(), "{command} {case_name} wrote {}", out.display());
    }
}

pub fn inside(inner: &Rect, outer: &Rect) -> bool {
    inner.x0 >= outer.x0 && inner.x1 <= outer.x1 && inner.y0 >= outer.y0 && inner.y1 <= outer.y1
}

pub fn overlaps(a: &Rect, b: &Rect) -> bool {
    a.x0 < b.x1 && b.x0 < a.x1 && a.y0 < b.y1 && b.y0 < a.y1
}

pub fn holds(rect: &Rect, (x, y): (i64, i64)) -> bool {
    rect.x0 <= x && x <= rect.x1 && rect.y0 <= y && y <= rect.y1
}
