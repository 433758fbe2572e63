use std::fmt::Write as _;

use crate::design::{um, ResistorString};

// Schematic only. The layout comes later, with a dummy segment at each end.

/// The string from `a` to `b`: every segment is its own instance, its body on `sub`.
pub fn schematic(string: &ResistorString) -> String {
    let node = |k: i64| match k {
        0 => "a".to_string(),
        k if k == string.segments => "b".to_string(),
        k => format!("n{k}"),
    };
    let mut text = String::new();
    let _ = writeln!(text, "* {} segments of {}, l={}", string.segments, string.model, um(string.l));
    let _ = writeln!(text, ".subckt {} a b sub", string.name);
    for k in 1..=string.segments {
        let _ = writeln!(text, "XR{k} {} {} sub {} l={}", node(k - 1), node(k), string.model, um(string.l));
    }
    let _ = writeln!(text, ".ends {}", string.name);
    text
}
