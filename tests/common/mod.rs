#![allow(dead_code)]

use std::path::PathBuf;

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
