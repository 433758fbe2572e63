use std::path::{Path, PathBuf};

use serde::Deserialize;

use crate::error::{read_toml, InputError};
use crate::tech::{to_nm, Device, Tech};

pub const NF_MAX: i64 = 32;

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct DesignFile {
    kit: String,
    #[serde(default)]
    array: Vec<ArrayFile>,
}

#[derive(Debug, Deserialize)]
#[serde(untagged)]
enum Count {
    One(i64),
    Sweep(Vec<i64>),
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct ArrayFile {
    name: String,
    device: String,
    w: f64,
    l: f64,
    nf: Count,
}

/// One MOS finger array, lengths in nm.
#[derive(Debug, Clone)]
pub struct Array {
    pub name: String,
    pub device: Device,
    pub w: i64,
    pub l: i64,
    pub nf: i64,
}

/// A design file's cells, checked against the kit.
#[derive(Debug)]
pub struct Design {
    pub path: PathBuf,
    pub tech: Tech,
    pub arrays: Vec<Array>,
}

impl Design {
    /// Reads `path`; the kit's technology file is looked up under `root`.
    pub fn load(path: &Path, root: &Path) -> Result<Design, InputError> {
        let file: DesignFile = read_toml(path)?;
        let tech = Tech::for_kit(root, &file.kit, path)?;
        let mut arrays = Vec::new();

        for (index, entry) in file.array.iter().enumerate() {
            let key = |field: &str| format!("array[{index}].{field}");
            let device = tech.device(&entry.device).ok_or_else(|| {
                InputError::new(
                    path,
                    key("device"),
                    format!(
                        "unknown device '{}' for kit {}: known are {}",
                        entry.device,
                        tech.kit,
                        tech.device_names().join(", ")
                    ),
                )
            })?;

            let w = length(path, &key("w"), entry.w, tech.grid, (tech.rule("diff/tap.2"), tech.w_max), "finger widths")?;
            let l = length(path, &key("l"), entry.l, tech.grid, (device.l_min, tech.l_max), "gate lengths")?;

            if !valid_name(&entry.name) {
                return Err(InputError::new(
                    path,
                    key("name"),
                    format!("'{}' is not a cell name (letters, digits and _)", entry.name),
                ));
            }

            let counts = match &entry.nf {
                Count::One(nf) => vec![(entry.name.clone(), *nf)],
                Count::Sweep(list) if list.is_empty() => {
                    return Err(InputError::new(path, key("nf"), "the list is empty"))
                }
                Count::Sweep(list) => list
                    .iter()
                    .map(|nf| (format!("{}_nf{nf}", entry.name), *nf))
                    .collect(),
            };
            for (name, nf) in counts {
                if !(1..=NF_MAX).contains(&nf) {
                    return Err(InputError::new(
                        path,
                        key("nf"),
                        format!("{nf} fingers is outside 1 to {NF_MAX}"),
                    ));
                }
                if arrays.iter().any(|a: &Array| a.name == name) {
                    return Err(InputError::new(path, key("name"), format!("cell {name} is given twice")));
                }
                arrays.push(Array { name, device: device.clone(), w, l, nf });
            }
        }

        if arrays.is_empty() {
            return Err(InputError::new(path, "array", "the design has no cells"));
        }
        Ok(Design { path: path.to_path_buf(), tech, arrays })
    }
}

/// A width or length in um, checked against the tiler's domain before the grid, so
/// that a huge value is refused at once rather than drawn.
fn length(path: &Path, key: &str, value: f64, grid: i64, (least, most): (i64, i64), what: &str) -> Result<i64, InputError> {
    let refuse = |message: String| Err(InputError::new(path, key, message));
    if !value.is_finite() {
        return refuse(format!("{value} is not a length in um"));
    }
    let nm = value * 1000.0;
    if nm < least as f64 - 1e-6 || nm > most as f64 + 1e-6 {
        return refuse(format!(
            "{value} um is outside the {what} that the tiler draws, {} to {} um",
            um(least),
            um(most)
        ));
    }
    match to_nm(value) {
        Some(nm) if nm % grid == 0 => Ok(nm),
        _ => refuse(format!("{value} um is not on the {grid} nm grid")),
    }
}

fn valid_name(name: &str) -> bool {
    let mut chars = name.chars();
    matches!(chars.next(), Some(c) if c.is_ascii_alphabetic())
        && chars.all(|c| c.is_ascii_alphanumeric() || c == '_')
}

/// nm as um, for messages and netlists.
pub fn um(nm: i64) -> String {
    let text = format!("{:.3}", nm as f64 / 1000.0);
    let text = text.trim_end_matches('0').trim_end_matches('.');
    text.to_string()
}
