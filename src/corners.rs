use std::path::{Path, PathBuf};

use toml::Value;

use crate::error::InputError;

/// Process corners that the kit's combined model library holds.
pub const PROCESSES: &[&str] = &["tt", "ss", "ff", "sf", "fs"];

/// Resistor and capacitor corner; typical where a corner names none.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Spread {
    Typical,
    High,
    Low,
}

/// One corner of a signoff limits or configuration file.
#[derive(Debug, Clone, PartialEq)]
pub struct Corner {
    pub name: String,
    pub process: String,
    pub vdd: f64,
    pub temp: f64,
    pub res: Spread,
    pub cap: Spread,
}

/// The corners of a signoff file and of every file it includes, in the order read.
#[derive(Debug, Clone)]
pub struct CornerSet {
    pub kit: String,
    pub corners: Vec<Corner>,
}

impl CornerSet {
    /// Reads `path`; include paths are taken from `root`, as signoff takes them.
    pub fn load(path: &Path, root: &Path) -> Result<CornerSet, InputError> {
        let mut set = CornerSet { kit: String::new(), corners: Vec::new() };
        let mut seen = Vec::new();
        set.read(path, root, &mut seen)?;
        if set.kit.is_empty() {
            return Err(InputError::new(path, "kit", "no file of the set names the kit"));
        }
        if set.corners.is_empty() {
            return Err(InputError::new(path, "corner", "no corner is given"));
        }
        Ok(set)
    }

    pub fn find(&self, name: &str) -> Option<&Corner> {
        self.corners.iter().find(|c| c.name == name)
    }

    /// The corner called `name`, or an error against `path`, the file the set was read from.
    pub fn corner(&self, path: &Path, name: &str) -> Result<&Corner, InputError> {
        self.find(name).ok_or_else(|| {
            InputError::new(path, "corner", format!("no corner '{name}': known are {}", self.names().join(", ")))
        })
    }

    pub fn names(&self) -> Vec<&str> {
        self.corners.iter().map(|c| c.name.as_str()).collect()
    }

    fn read(&mut self, path: &Path, root: &Path, seen: &mut Vec<PathBuf>) -> Result<(), InputError> {
        if seen.iter().any(|p| p == path) {
            return Err(InputError::new(path, "include", "is included twice or includes itself"));
        }
        seen.push(path.to_path_buf());
        let text = std::fs::read_to_string(path).map_err(|e| InputError::new(path, "", format!("cannot read: {e}")))?;
        let table: toml::Table = text.parse().map_err(|e: toml::de::Error| {
            InputError::new(path, "", format!("not TOML: {}", e.message().trim()))
        })?;

        if let Some(kit) = table.get("kit") {
            let kit = kit.as_str().ok_or_else(|| InputError::new(path, "kit", "must be a string"))?;
            if !self.kit.is_empty() && self.kit != kit {
                return Err(InputError::new(path, "kit", format!("names kit '{kit}' where another file names '{}'", self.kit)));
            }
            self.kit = kit.to_string();
        }

        let includes = match table.get("include") {
            None => Vec::new(),
            Some(Value::String(one)) => vec![one.clone()],
            Some(Value::Array(many)) => many
                .iter()
                .map(|v| v.as_str().map(str::to_string))
                .collect::<Option<Vec<_>>>()
                .ok_or_else(|| InputError::new(path, "include", "must be a path or a list of paths"))?,
            Some(_) => return Err(InputError::new(path, "include", "must be a path or a list of paths")),
        };
        for include in includes {
            let included = root.join(&include);
            if !included.is_file() {
                return Err(InputError::new(path, "include", format!("there is no {}", included.display())));
            }
            self.read(&included, root, seen)?;
        }

        let entries = match table.get("corner") {
            None => return Ok(()),
            Some(Value::Array(entries)) => entries,
            Some(_) => return Err(InputError::new(path, "corner", "must be an array of tables ([[corner]])")),
        };
        for (index, entry) in entries.iter().enumerate() {
            let corner = corner(path, index, entry)?;
            if self.find(&corner.name).is_some() {
                return Err(InputError::new(path, format!("corner[{index}].name"), format!("corner '{}' is given twice", corner.name)));
            }
            self.corners.push(corner);
        }
        Ok(())
    }
}

fn corner(path: &Path, index: usize, entry: &Value) -> Result<Corner, InputError> {
    let key = |field: &str| format!("corner[{index}].{field}");
    let table = entry.as_table().ok_or_else(|| InputError::new(path, format!("corner[{index}]"), "must be a table"))?;
    let text = |field: &str| -> Result<String, InputError> {
        table
            .get(field)
            .ok_or_else(|| InputError::new(path, key(field), "missing"))?
            .as_str()
            .map(str::to_string)
            .ok_or_else(|| InputError::new(path, key(field), "must be a string"))
    };
    let number = |field: &str| -> Result<f64, InputError> {
        match table.get(field) {
            Some(Value::Float(x)) if x.is_finite() => Ok(*x),
            Some(Value::Integer(n)) => Ok(*n as f64),
            Some(_) => Err(InputError::new(path, key(field), "must be a number")),
            None => Err(InputError::new(path, key(field), "missing")),
        }
    };
    let spread = |field: &str| -> Result<Spread, InputError> {
        match table.get(field).map(|v| v.as_str()) {
            None => Ok(Spread::Typical),
            Some(Some("high")) => Ok(Spread::High),
            Some(Some("low")) => Ok(Spread::Low),
            Some(_) => Err(InputError::new(path, key(field), "must be \"high\" or \"low\"")),
        }
    };

    let name = text("name")?;
    let process = text("process")?;
    if !PROCESSES.contains(&process.as_str()) {
        return Err(InputError::new(path, key("process"), format!("'{process}' is none of {}", PROCESSES.join(", "))));
    }
    let vdd = number("vdd")?;
    if vdd <= 0.0 {
        return Err(InputError::new(path, key("vdd"), format!("{vdd} V is not a supply")));
    }
    let temp = number("temp")?;
    let (res, cap) = (spread("res")?, spread("cap")?);
    if res != cap {
        return Err(InputError::new(path, key("cap"), "the kit's library pairs res and cap at the same corner"));
    }
    Ok(Corner { name, process, vdd, temp, res, cap })
}

impl Corner {
    /// The model includes and temperature of the kit's combined library at this corner,
    /// the same files that signoff loads for it.
    pub fn model_header(&self, pdk_root: &Path) -> String {
        let library = pdk_root.join("sky130A/libs.tech/combined");
        let spread = |s: Spread, typical: &str| match s {
            Spread::Typical => typical.to_string(),
            Spread::High => "high".to_string(),
            Spread::Low => "low".to_string(),
        };
        let process = &self.process;
        let files = [
            format!("continuous/parameters_fet_{process}.spice"),
            format!("continuous/parameters_res_{}.spice", spread(self.res, "nom")),
            format!("continuous/parameters_cap_{}.spice", spread(self.cap, "nom")),
            "continuous/models_global.spice".to_string(),
            "continuous/models_fet.spice".to_string(),
            "continuous/models_bjt.spice".to_string(),
            "continuous/models_diodes.spice".to_string(),
            "continuous/models_resistors.spice".to_string(),
            "continuous/models_capacitors.spice".to_string(),
            format!("corners/{process}.spice"),
            format!("corners/{process}/specialized_cells.spice"),
            format!("rescap/res_{}__cap_{}.spice", spread(self.res, "typical"), spread(self.cap, "typical")),
            format!("rescap/res_{}__cap_{}__lin.spice", spread(self.res, "typical"), spread(self.cap, "typical")),
        ];
        let mut text = format!("* {}: {}, {} V, {} C\n", self.name, process, self.vdd, self.temp);
        for parameter in ["MC_MM_SWITCH=0", "MC_PR_SWITCH=0", "corner_factor=1", "process_mc_factor=1", "mismatch_factor=1"] {
            text.push_str(&format!(".param {parameter}\n"));
        }
        for file in files {
            text.push_str(&format!(".include {}\n", library.join(file).display()));
        }
        text.push_str(&format!(".temp {}\n.param vdd={}\n", self.temp, self.vdd));
        text
    }
}
