use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use serde::Deserialize;

use crate::error::{read_toml, InputError};

/// Rules that the tiler reads; a technology file must give every one.
pub const RULES: &[&str] = &[
    "diff/tap.2", "diff/tap.3", "diff/tap.8", "diff/tap.10", "poly.5", "poly.7", "poly.8",
    "licon.1", "licon.2", "licon.5a", "licon.5c", "licon.7", "licon.8", "licon.8a", "licon.9",
    "licon.11", "licon.13", "licon.14", "licon.15", "li.3", "li.5", "ct.1", "ct.2",
    "m1.2", "m1.4", "m1.5", "nsd.2", "nsd.5a", "psd.2", "psd.5a", "lvtn.4b",
    "diff/tap.11", "via.1a", "via.2", "via.4a", "via.5a", "m2.1", "m2.2", "m2.4", "m2.5",
    "capm.1", "poly.9", "licon.1b", "licon.1c", "licon.2c", "rpm.3", "rpm.4", "rpm.5",
    "capm.3", "capm.4", "via3.1", "via3.2", "m3.1", "m4.3", "m3.2", "m4.1", "via2.1a", "via2.4",
    "via2.5", "m3.4", "via3.4", "via3.5", "capm.2b",
];

/// Lengths that the tiler halves and does not snap back to the grid, keyed as the file
/// spells them. Each must be an even number of grid steps, or the half lands half a step
/// off. licon.1b is halved only as resistor.w less licon.1b, so the two must agree.
pub const HALVED: &[&str] = &[
    // contacts and vias centred on a column, track or pad
    "rule.\"licon.1\"",
    "rule.\"licon.1b\"",
    "rule.\"ct.1\"",
    "rule.\"via.1a\"",
    "rule.\"via2.1a\"",
    "rule.\"via3.1\"",
    // our own widths
    "tiler.ring_width",
    "tiler.bus_width",
    "tiler.gate_pad",
    "resistor.w",
];

/// The most steps of 1/L that a table takes across one length bin.
pub const MAX_TABLE_STEPS: u32 = 50;

pub const LAYERS: &[&str] = &[
    "nwell", "diff", "tap", "poly", "licon", "npc", "li", "mcon", "met1",
    "met1_label", "nsdm", "psdm", "lvtn", "via", "met2", "polyres", "urpm",
    "via2", "met3", "met3_label", "via3", "met4", "met4_label", "capm", "diode",
];

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct TechFile {
    kit: String,
    grid: f64,
    layer: BTreeMap<String, [i16; 2]>,
    rule: BTreeMap<String, f64>,
    tiler: TilerFile,
    device: BTreeMap<String, DeviceFile>,
    resistor: Option<ResistorFile>,
    capacitor: Option<CapacitorFile>,
    photodiode: Option<PhotodiodeFile>,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct TilerFile {
    ring_width: f64,
    bus_width: f64,
    gate_pad: f64,
    w_max: f64,
    l_max: f64,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct DeviceFile {
    model: String,
    polarity: String,
    l_min: f64,
    table_w: f64,
    table_l_max: f64,
    table_steps: u32,
    #[serde(default = "drawn_by_default")]
    drawn: bool,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct ResistorFile {
    model: String,
    w: f64,
    segment_l_min: f64,
    segment_l_max: f64,
    segments_max: i64,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct CapacitorFile {
    model: String,
    side_max: f64,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct PhotodiodeFile {
    model: String,
    fingers_max: i64,
    w_max: f64,
    l_min: f64,
    l_max: f64,
    s_max: f64,
}

fn drawn_by_default() -> bool {
    true
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Polarity {
    N,
    P,
}

#[derive(Debug, Clone)]
pub struct Device {
    pub name: String,
    pub model: String,
    pub polarity: Polarity,
    /// least drawn gate length, nm
    pub l_min: i64,
    /// finger width at which the gm/ID tables are swept, nm
    pub table_w: i64,
    /// the tables run from l_min to table_l_max, nm
    pub table_l_max: i64,
    /// steps of 1/L that the tables take across each of the kit's length bins
    pub table_steps: u32,
    /// false for a device that is tabled but that the tiler does not draw
    pub drawn: bool,
}

/// The resistor that feedback and load strings are made of, lengths in nm.
#[derive(Debug, Clone)]
pub struct Resistor {
    pub model: String,
    /// fixed by the device
    pub w: i64,
    pub segment_l_min: i64,
    pub segment_l_max: i64,
    pub segments_max: i64,
}

/// The MIM capacitor of the feedback path, lengths in nm.
#[derive(Debug, Clone)]
pub struct Capacitor {
    pub model: String,
    /// least side, from capm.1
    pub side_min: i64,
    pub side_max: i64,
}

/// The interdigitated photodiode's device and the domain that the tiler draws, lengths in nm.
#[derive(Debug, Clone)]
pub struct Photodiode {
    pub model: String,
    pub fingers_max: i64,
    /// least anode finger width, one licon within licon.5a
    pub w_min: i64,
    pub w_max: i64,
    pub l_min: i64,
    pub l_max: i64,
    /// least spacing between anode and tap fingers, diff/tap.3
    pub s_min: i64,
    pub s_max: i64,
}

/// Layers, rules and devices of one kit, with every length in nm.
#[derive(Debug, Clone)]
pub struct Tech {
    pub path: PathBuf,
    pub kit: String,
    pub grid: i64,
    layers: BTreeMap<String, (i16, i16)>,
    rules: BTreeMap<String, i64>,
    pub ring_width: i64,
    pub bus_width: i64,
    pub gate_pad: i64,
    /// widest finger and longest gate that the tiler draws, nm
    pub w_max: i64,
    pub l_max: i64,
    devices: BTreeMap<String, Device>,
    /// None for a kit that lists no passives, whose designs can hold no blocks
    pub resistor: Option<Resistor>,
    pub capacitor: Option<Capacitor>,
    pub photodiode: Option<Photodiode>,
}

/// um to nm, refusing what is off the 1 nm database grid.
pub fn to_nm(value: f64) -> Option<i64> {
    let nm = value * 1000.0;
    let rounded = nm.round();
    if !value.is_finite() || (nm - rounded).abs() > 1e-6 {
        return None;
    }
    Some(rounded as i64)
}

impl Tech {
    /// Loads the technology file of a kit from `tech/KIT.toml` under `root`.
    pub fn for_kit(root: &Path, kit: &str, design: &Path) -> Result<Tech, InputError> {
        let path = root.join("tech").join(format!("{kit}.toml"));
        if kit.is_empty() || kit.contains('/') || !path.is_file() {
            return Err(InputError::new(
                design,
                "kit",
                format!("unknown kit '{kit}': there is no {}", path.display()),
            ));
        }
        let tech = Tech::load(&path)?;
        if tech.kit != kit {
            return Err(InputError::new(
                &path,
                "kit",
                format!("names kit '{}', not '{kit}'", tech.kit),
            ));
        }
        Ok(tech)
    }

    pub fn load(path: &Path) -> Result<Tech, InputError> {
        let file: TechFile = read_toml(path)?;
        let length = |key: &str, value: f64| -> Result<i64, InputError> {
            match to_nm(value) {
                Some(nm) if nm >= 0 => Ok(nm),
                _ => Err(InputError::new(
                    path,
                    key,
                    format!("{value} is not a length in um on the 1 nm grid"),
                )),
            }
        };

        let grid = length("grid", file.grid)?;
        if grid <= 0 {
            return Err(InputError::new(path, "grid", "must be positive"));
        }
        let grid_um = file.grid;
        let halved = |key: &str, value: f64, nm: i64| -> Result<(), InputError> {
            if !HALVED.contains(&key) || nm % (2 * grid) == 0 {
                return Ok(());
            }
            Err(InputError::new(
                path,
                key,
                format!("{value} is an odd number of {grid_um} um grid steps, and the tiler halves it"),
            ))
        };
        let on_grid = |key: &str, value: f64| -> Result<i64, InputError> {
            let nm = length(key, value)?;
            if nm == 0 || nm % grid != 0 {
                return Err(InputError::new(path, key, format!("{value} is not a positive multiple of the grid")));
            }
            halved(key, value, nm)?;
            Ok(nm)
        };

        for name in LAYERS {
            if !file.layer.contains_key(*name) {
                return Err(InputError::new(path, format!("layer.{name}"), "missing"));
            }
        }
        let layers = file
            .layer
            .iter()
            .map(|(name, pair)| (name.clone(), (pair[0], pair[1])))
            .collect();

        let mut rules = BTreeMap::new();
        for name in RULES {
            let value = file
                .rule
                .get(*name)
                .ok_or_else(|| InputError::new(path, format!("rule.\"{name}\""), "missing"))?;
            // every rule lands shapes as drawn, so each must be on the drawing grid
            rules.insert(name.to_string(), on_grid(&format!("rule.\"{name}\""), *value)?);
        }

        let ring_width = on_grid("tiler.ring_width", file.tiler.ring_width)?;
        let bus_width = on_grid("tiler.bus_width", file.tiler.bus_width)?;
        let gate_pad = on_grid("tiler.gate_pad", file.tiler.gate_pad)?;
        let w_max = on_grid("tiler.w_max", file.tiler.w_max)?;
        let l_max = on_grid("tiler.l_max", file.tiler.l_max)?;
        if w_max < rules["diff/tap.2"] {
            return Err(InputError::new(path, "tiler.w_max", "is below the finger width of diff/tap.2"));
        }
        // the stage lands a via on each gate pad, whose height the contact rules set
        let via = rules["via.1a"];
        let pad_height = rules["licon.1"] + 2 * rules["m1.5"];
        if gate_pad < via + 2 * rules["via.5a"] || pad_height < via + rules["via.4a"] + rules["via.5a"] {
            return Err(InputError::new(path, "tiler.gate_pad", "leaves no room for a via within via.4a and via.5a"));
        }

        let mut devices = BTreeMap::new();
        for (name, device) in file.device {
            let key = format!("device.{name}");
            let polarity = match device.polarity.as_str() {
                "n" => Polarity::N,
                "p" => Polarity::P,
                other => {
                    return Err(InputError::new(
                        path,
                        format!("{key}.polarity"),
                        format!("'{other}' is neither \"n\" nor \"p\""),
                    ))
                }
            };
            let l_min = on_grid(&format!("{key}.l_min"), device.l_min)?;
            if device.drawn && l_min > l_max {
                return Err(InputError::new(path, format!("{key}.l_min"), "is above tiler.l_max"));
            }
            let table_w = on_grid(&format!("{key}.table_w"), device.table_w)?;
            if table_w < rules["diff/tap.2"] || (device.drawn && table_w > w_max) {
                return Err(InputError::new(path, format!("{key}.table_w"), "is outside diff/tap.2 to tiler.w_max"));
            }
            let table_l_max = on_grid(&format!("{key}.table_l_max"), device.table_l_max)?;
            if table_l_max <= l_min || (device.drawn && table_l_max > l_max) {
                return Err(InputError::new(path, format!("{key}.table_l_max"), "is outside l_min to tiler.l_max"));
            }
            if !(1..=MAX_TABLE_STEPS).contains(&device.table_steps) {
                return Err(InputError::new(
                    path,
                    format!("{key}.table_steps"),
                    format!("{} is not a count of steps from 1 to {MAX_TABLE_STEPS}", device.table_steps),
                ));
            }
            devices.insert(
                name.clone(),
                Device {
                    name,
                    model: device.model,
                    polarity,
                    l_min,
                    table_w,
                    table_l_max,
                    table_steps: device.table_steps,
                    drawn: device.drawn,
                },
            );
        }

        let resistor = match file.resistor {
            None => None,
            Some(resistor) => {
                let segment_l_min = on_grid("resistor.segment_l_min", resistor.segment_l_min)?;
                let segment_l_max = on_grid("resistor.segment_l_max", resistor.segment_l_max)?;
                if segment_l_max < segment_l_min {
                    return Err(InputError::new(path, "resistor.segment_l_max", "is below resistor.segment_l_min"));
                }
                if resistor.segments_max < 1 {
                    return Err(InputError::new(
                        path,
                        "resistor.segments_max",
                        format!("{} is not a count of segments", resistor.segments_max),
                    ));
                }
                Some(Resistor {
                    model: resistor.model,
                    w: on_grid("resistor.w", resistor.w)?,
                    segment_l_min,
                    segment_l_max,
                    segments_max: resistor.segments_max,
                })
            }
        };
        let capacitor = match file.capacitor {
            None => None,
            Some(capacitor) => {
                let side_min = rules["capm.1"];
                let side_max = on_grid("capacitor.side_max", capacitor.side_max)?;
                if side_max < side_min {
                    return Err(InputError::new(path, "capacitor.side_max", "is below capm.1"));
                }
                Some(Capacitor { model: capacitor.model, side_min, side_max })
            }
        };

        let photodiode = match file.photodiode {
            None => None,
            Some(diode) => {
                if diode.fingers_max < 1 {
                    return Err(InputError::new(
                        path,
                        "photodiode.fingers_max",
                        format!("{} is not a count of fingers", diode.fingers_max),
                    ));
                }
                let w_min = rules["licon.1"] + 2 * rules["licon.5a"];
                let s_min = rules["diff/tap.3"];
                let w_max = on_grid("photodiode.w_max", diode.w_max)?;
                let l_min = on_grid("photodiode.l_min", diode.l_min)?;
                let l_max = on_grid("photodiode.l_max", diode.l_max)?;
                let s_max = on_grid("photodiode.s_max", diode.s_max)?;
                if w_max < w_min {
                    return Err(InputError::new(path, "photodiode.w_max", "is below one licon within licon.5a"));
                }
                // the anode and cathode buses lie at the two ends of each finger
                let ends = rules["licon.5c"] + rules["licon.1"] + rules["licon.7"] + rules["ct.1"] + 2 * rules["m1.4"] + rules["m1.2"];
                if l_min < ends {
                    return Err(InputError::new(path, "photodiode.l_min", "leaves no room for the contacts at both ends"));
                }
                if l_max < l_min {
                    return Err(InputError::new(path, "photodiode.l_max", "is below photodiode.l_min"));
                }
                if s_max < s_min {
                    return Err(InputError::new(path, "photodiode.s_max", "is below diff/tap.3"));
                }
                Some(Photodiode { model: diode.model, fingers_max: diode.fingers_max, w_min, w_max, l_min, l_max, s_min, s_max })
            }
        };

        Ok(Tech {
            path: path.to_path_buf(),
            kit: file.kit,
            grid,
            layers,
            rules,
            ring_width,
            bus_width,
            gate_pad,
            w_max,
            l_max,
            devices,
            resistor,
            capacitor,
            photodiode,
        })
    }

    /// A kit rule in nm. Every name in RULES was checked at load.
    pub fn rule(&self, name: &str) -> i64 {
        match self.rules.get(name) {
            Some(value) => *value,
            None => panic!("rule {name} is not in tech::RULES"),
        }
    }

    pub fn layer(&self, name: &str) -> (i16, i16) {
        match self.layers.get(name) {
            Some(pair) => *pair,
            None => panic!("layer {name} is not in tech::LAYERS"),
        }
    }

    pub fn device(&self, name: &str) -> Option<&Device> {
        self.devices.get(name)
    }

    pub fn device_names(&self) -> Vec<&str> {
        self.devices.keys().map(String::as_str).collect()
    }
}
