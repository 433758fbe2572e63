use std::path::{Path, PathBuf};

use serde::Deserialize;

use crate::corners::{Corner, CornerSet};
use crate::design::valid_name;
use crate::error::{read_toml, InputError};
use crate::tech::{Device, Polarity, Tech};

/// What a row holds the sizer's prediction to.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Figure {
    Transimpedance,
    Bandwidth,
    Peaking,
    Noise,
    Supply,
    Thd,
    Ring,
}

impl Figure {
    /// The bench figure of a row, and the factor from the row's unit to SI.
    fn from_row(figure: &str, unit: &str) -> Option<(Figure, f64)> {
        let (kind, expected) = match figure {
            "ac.zt_1mhz" => (Figure::Transimpedance, "kohm"),
            "ac.bw_3db" => (Figure::Bandwidth, "MHz"),
            "ac.peaking" => (Figure::Peaking, "dB"),
            "noise.in_rms" => (Figure::Noise, "nA"),
            "op.idd" => (Figure::Supply, "uA"),
            "thd.thd_pct" => (Figure::Thd, "%"),
            "step.ring" => (Figure::Ring, "mV"),
            _ => return None,
        };
        if unit != expected {
            return None;
        }
        let scale = match unit {
            "kohm" => 1e3,
            "MHz" => 1e6,
            "nA" => 1e-9,
            "uA" => 1e-6,
            "mV" => 1e-3,
            _ => 1.0,
        };
        Some((kind, scale))
    }

    /// The bench figure, as a limits file names it.
    pub fn name(self) -> &'static str {
        match self {
            Figure::Transimpedance => "ac.zt_1mhz",
            Figure::Bandwidth => "ac.bw_3db",
            Figure::Peaking => "ac.peaking",
            Figure::Noise => "noise.in_rms",
            Figure::Supply => "op.idd",
            Figure::Thd => "thd.thd_pct",
            Figure::Ring => "step.ring",
        }
    }

    /// True for the figures that only a transient simulation gives.
    pub fn transient(self) -> bool {
        matches!(self, Figure::Thd | Figure::Ring)
    }
}

/// One row the sizer holds, in SI units.
#[derive(Debug, Clone, PartialEq)]
pub struct Row {
    pub name: String,
    pub figure: Figure,
    pub unit: String,
    pub scale: f64,
    pub min: Option<f64>,
    pub max: Option<f64>,
    /// photocurrents in A; one zero where the row names none
    pub idc: Vec<f64>,
}

impl Row {
    /// How far `value` lies outside the row, as a fraction of the limit it misses;
    /// zero or below when it is met. `margin` draws each limit in by that fraction.
    pub fn miss(&self, value: f64, margin: f64) -> f64 {
        if !value.is_finite() {
            return f64::INFINITY;
        }
        let mut worst = f64::NEG_INFINITY;
        if let Some(min) = self.min {
            let drawn = min + margin * min.abs();
            worst = worst.max((drawn - value) / min.abs().max(f64::MIN_POSITIVE));
        }
        if let Some(max) = self.max {
            let drawn = max - margin * max.abs();
            worst = worst.max((value - drawn) / max.abs().max(f64::MIN_POSITIVE));
        }
        worst
    }
}

/// True when `candidate` is worse than `current` for a row: less for a min row,
/// greater for a max row, and for a window further outside, or nearer an edge, as a
/// fraction of that edge. A figure that is not a number is worse than any that is.
pub fn is_worse(row: &Row, candidate: f64, current: f64) -> bool {
    if candidate.is_nan() || current.is_nan() {
        return candidate.is_nan() && !current.is_nan();
    }
    match (row.min, row.max) {
        (Some(_), None) => candidate < current,
        (None, Some(_)) => candidate > current,
        _ => row.miss(candidate, 0.0) > row.miss(current, 0.0),
    }
}

/// The worst of (corner, idc, value) for a row, the first of equals; None for none.
pub fn reduce<'a>(row: &Row, values: impl IntoIterator<Item = (&'a str, f64, f64)>) -> Option<(String, f64, f64)> {
    let mut worst: Option<(&str, f64, f64)> = None;
    for (corner, idc, value) in values {
        match worst {
            Some((_, _, current)) if !is_worse(row, value, current) => {}
            _ => worst = Some((corner, idc, value)),
        }
    }
    worst.map(|(corner, idc, value)| (corner.to_string(), idc, value))
}

#[derive(Debug, Clone, Copy, PartialEq, Eq, Deserialize)]
#[serde(rename_all = "snake_case")]
pub enum Topology {
    InverterChain,
    CommonSource,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct SpecFile {
    kit: String,
    block: String,
    topology: Topology,
    nmos: String,
    pmos: Option<String>,
    limits: Option<PathBuf>,
    #[serde(default)]
    row: Vec<RowFile>,
    corners: PathBuf,
    accept: Option<Vec<String>>,
    source_capacitance: f64,
    load_capacitance: f64,
    wiring_capacitance: f64,
    noise_band: [f64; 2],
    peaking_target: f64,
    margin: f64,
    stages: Option<usize>,
    search: SearchFile,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct RowFile {
    name: String,
    figure: String,
    unit: Option<String>,
    min: Option<f64>,
    max: Option<f64>,
    at: Option<AtFile>,
    samples: Option<u32>,
    stretch: Option<bool>,
    // signoff's own keys, read so that any other key is refused
    #[allow(dead_code)]
    cell: Option<String>,
    #[allow(dead_code)]
    about: Option<String>,
    #[allow(dead_code)]
    statistic: Option<String>,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct AtFile {
    idc: Vec<String>,
}

#[derive(Debug, Deserialize)]
struct LimitsFile {
    #[serde(default)]
    spec: Vec<RowFile>,
}

/// The grid the sizer walks. Widths and lengths in um.
#[derive(Debug, Clone, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Search {
    #[serde(default)]
    pub stages: Vec<usize>,
    pub l: Vec<f64>,
    /// total driver NMOS widths; the finger counts are chosen by the sizer
    pub driver_width: Vec<f64>,
    /// how far a finger may lie from the tabled finger width, as a fraction of it
    pub finger_tolerance: f64,
    #[serde(default)]
    pub pn_ratio: Vec<f64>,
    #[serde(default)]
    pub load_ratio: Vec<f64>,
    #[serde(default)]
    pub rd_segments: Vec<i64>,
    #[serde(default)]
    pub rd_length: Option<f64>,
    pub rf_segments: Vec<i64>,
    pub rf_length: f64,
    pub cf_side: Vec<f64>,
    pub confirm: usize,
}

type SearchFile = Search;

/// A sizing specification, checked against its kit, limits and corners.
#[derive(Debug, Clone)]
pub struct Spec {
    pub path: PathBuf,
    pub tech: Tech,
    pub block: String,
    pub topology: Topology,
    pub nmos: Device,
    pub pmos: Option<Device>,
    pub rows: Vec<Row>,
    /// rows the sizer cannot predict, with the reason, printed and never judged
    pub skipped: Vec<(String, String)>,
    pub corners: Vec<Corner>,
    pub corners_file: PathBuf,
    pub accept: Vec<String>,
    pub source_capacitance: f64,
    pub load_capacitance: f64,
    pub wiring_capacitance: f64,
    pub noise_band: (f64, f64),
    pub peaking_target: f64,
    pub margin: f64,
    /// the stage counts searched, one where the count is fixed
    pub stage_counts: Vec<usize>,
    pub search: Search,
}

impl Spec {
    pub fn load(path: &Path, root: &Path) -> Result<Spec, InputError> {
        let file: SpecFile = read_toml(path)?;
        let tech = Tech::for_kit(root, &file.kit, path)?;
        let refuse = |key: &str, message: String| Err(InputError::new(path, key, message));
        if !valid_name(&file.block) {
            return refuse("block", format!("'{}' is not a cell name (letters, digits and _)", file.block));
        }

        // rows
        let (row_files, rows_path, table) = match (&file.limits, file.row.is_empty()) {
            (Some(limits), true) => {
                let limits_path = root.join(limits);
                let limits_file: LimitsFile = read_toml(&limits_path)?;
                (limits_file.spec, limits_path, "spec")
            }
            (None, false) => (file.row, path.to_path_buf(), "row"),
            _ => return refuse("limits", "give either a limits file or [[row]] entries, not both or neither".into()),
        };
        let mut rows = Vec::new();
        let mut skipped = Vec::new();
        for (index, entry) in row_files.iter().enumerate() {
            let key = |field: &str| format!("{table}[{index}].{field}");
            if entry.stretch == Some(true) {
                skipped.push((entry.name.clone(), "a stretch row, measured by signoff only".to_string()));
                continue;
            }
            if entry.samples.is_some() {
                skipped.push((entry.name.clone(), "a mismatch row, which the model does not predict".to_string()));
                continue;
            }
            let unit = entry.unit.clone().unwrap_or_default();
            let Some((figure, scale)) = Figure::from_row(&entry.figure, &unit) else {
                return Err(InputError::new(
                    &rows_path,
                    key("figure"),
                    format!("the sizer predicts no figure '{}' in unit '{unit}'", entry.figure),
                ));
            };
            if entry.min.is_none() && entry.max.is_none() {
                return Err(InputError::new(&rows_path, key("min"), "the row has neither min nor max"));
            }
            let mut idc = Vec::new();
            for (position, text) in entry.at.as_ref().map(|a| a.idc.clone()).unwrap_or_else(|| vec!["0".into()]).iter().enumerate() {
                let value = spice_number(text)
                    .filter(|v| v.is_finite() && *v >= 0.0)
                    .ok_or_else(|| InputError::new(&rows_path, format!("{}[{position}]", key("at.idc")), format!("'{text}' is not a photocurrent")))?;
                idc.push(value);
            }
            rows.push(Row {
                name: entry.name.clone(),
                figure,
                unit,
                scale,
                min: entry.min.map(|v| v * scale),
                max: entry.max.map(|v| v * scale),
                idc,
            });
        }
        if rows.is_empty() {
            return Err(InputError::new(&rows_path, table, "holds no row that the sizer can predict"));
        }

        // corners
        let corners_file = root.join(&file.corners);
        let set = CornerSet::load(&corners_file, root)?;
        if set.kit != file.kit {
            return refuse("corners", format!("{} is for kit '{}', not '{}'", corners_file.display(), set.kit, file.kit));
        }
        let accept = match file.accept {
            Some(list) => list,
            None => match &file.limits {
                Some(limits) => CornerSet::load(&root.join(limits), root)?.names().iter().map(|s| s.to_string()).collect(),
                None => return refuse("accept", "name the corners a point must meet".into()),
            },
        };
        if accept.is_empty() {
            return refuse("accept", "is empty".into());
        }
        for (index, name) in accept.iter().enumerate() {
            if set.find(name).is_none() {
                return refuse(&format!("accept[{index}]"), format!("no corner '{name}' in {}", corners_file.display()));
            }
        }

        // capacitances and targets
        for (key, value) in [
            ("source_capacitance", file.source_capacitance),
            ("load_capacitance", file.load_capacitance),
            ("wiring_capacitance", file.wiring_capacitance),
        ] {
            if !(value.is_finite() && (0.0..1e-9).contains(&value)) {
                return refuse(key, format!("{value} is not a capacitance in F from 0 to 1 nF"));
            }
        }
        let [low, high] = file.noise_band;
        if !(low.is_finite() && high.is_finite() && low > 0.0 && high > low) {
            return refuse("noise_band", format!("must be [f_low, f_high] in Hz with 0 < f_low < f_high, not [{low}, {high}]"));
        }
        if !(file.peaking_target.is_finite() && file.peaking_target >= 0.0) {
            return refuse("peaking_target", format!("{} is not a peaking in dB", file.peaking_target));
        }
        if !(file.margin.is_finite() && (0.0..0.5).contains(&file.margin)) {
            return refuse("margin", format!("{} is not a fraction from 0 to 0.5", file.margin));
        }
        let odd = |key: &str, n: usize| -> Result<usize, InputError> {
            if n % 2 == 1 && n <= crate::model::MAX_STAGES {
                Ok(n)
            } else {
                Err(InputError::new(path, key, format!("{n} stages: the chain must invert, so give an odd count up to {}", crate::model::MAX_STAGES)))
            }
        };
        let stage_counts = match (file.topology, file.stages, file.search.stages.is_empty()) {
            (Topology::CommonSource, None | Some(1), true) => vec![1],
            (Topology::CommonSource, _, false) => return refuse("search.stages", "a common-source block has one stage".into()),
            (Topology::CommonSource, Some(n), _) => return refuse("stages", format!("a common-source block has one stage, not {n}")),
            (Topology::InverterChain, Some(n), true) => vec![odd("stages", n)?],
            (Topology::InverterChain, Some(_), false) => return refuse("stages", "give a fixed stage count or search.stages, not both".into()),
            (Topology::InverterChain, None, false) => file
                .search
                .stages
                .iter()
                .enumerate()
                .map(|(index, &n)| odd(&format!("search.stages[{index}]"), n))
                .collect::<Result<_, _>>()?,
            (Topology::InverterChain, None, true) => return refuse("stages", "give the stage count, or the counts to search in search.stages".into()),
        };
        check_search(path, &file.search, file.topology)?;
        let nmos = device(path, &tech, "nmos", &file.nmos, Polarity::N)?;
        let pmos = match (file.topology, &file.pmos) {
            (Topology::InverterChain, Some(name)) => Some(device(path, &tech, "pmos", name, Polarity::P)?),
            (Topology::InverterChain, None) => return refuse("pmos", "an inverter chain needs a p-channel device".into()),
            (Topology::CommonSource, Some(_)) => return refuse("pmos", "a common-source block has no p-channel device".into()),
            (Topology::CommonSource, None) => None,
        };

        Ok(Spec {
            path: path.to_path_buf(),
            tech,
            block: file.block,
            topology: file.topology,
            nmos,
            pmos,
            rows,
            skipped,
            corners: set.corners,
            corners_file,
            accept,
            source_capacitance: file.source_capacitance,
            load_capacitance: file.load_capacitance,
            wiring_capacitance: file.wiring_capacitance,
            noise_band: (low, high),
            peaking_target: file.peaking_target,
            margin: file.margin,
            stage_counts,
            search: file.search,
        })
    }
}

fn check_search(path: &Path, search: &Search, topology: Topology) -> Result<(), InputError> {
    let refuse = |key: &str, message: String| Err(InputError::new(path, format!("search.{key}"), message));
    let lists: [(&str, &Vec<f64>); 3] = [("l", &search.l), ("driver_width", &search.driver_width), ("cf_side", &search.cf_side)];
    for (key, list) in lists {
        if list.is_empty() {
            return refuse(key, "is empty".into());
        }
        if let Some(bad) = list.iter().find(|v| !(v.is_finite() && **v >= 0.0)) {
            return refuse(key, format!("{bad} is not a length in um"));
        }
    }
    if search.rf_segments.is_empty() {
        return refuse("rf_segments", "is empty".into());
    }
    if let Some(bad) = search.rf_segments.iter().find(|v| **v < 1) {
        return refuse("rf_segments", format!("{bad} is not a count"));
    }
    if !(search.finger_tolerance.is_finite() && (0.0..1.0).contains(&search.finger_tolerance)) {
        return refuse("finger_tolerance", format!("{} is not a fraction from 0 to 1", search.finger_tolerance));
    }
    if !(search.rf_length.is_finite() && search.rf_length > 0.0) {
        return refuse("rf_length", format!("{} is not a length in um", search.rf_length));
    }
    if search.confirm == 0 {
        return refuse("confirm", "at least one point must be confirmed in ngspice".into());
    }
    match topology {
        Topology::InverterChain => {
            for (key, list) in [("pn_ratio", &search.pn_ratio), ("load_ratio", &search.load_ratio)] {
                if list.is_empty() {
                    return refuse(key, "is empty for an inverter chain".into());
                }
                if let Some(bad) = list.iter().find(|v| !(v.is_finite() && **v > 0.0)) {
                    return refuse(key, format!("{bad} is not a ratio"));
                }
            }
        }
        Topology::CommonSource => {
            if search.rd_segments.is_empty() || search.rd_segments.iter().any(|n| *n < 1) {
                return refuse("rd_segments", "give the R_D segment counts".into());
            }
            match search.rd_length {
                Some(l) if l.is_finite() && l > 0.0 => {}
                _ => return refuse("rd_length", "give the R_D segment length in um".into()),
            }
        }
    }
    Ok(())
}

fn device(path: &Path, tech: &Tech, key: &str, name: &str, polarity: Polarity) -> Result<Device, InputError> {
    let found = tech.device(name).ok_or_else(|| {
        InputError::new(path, key, format!("unknown device '{name}' for kit {}: known are {}", tech.kit, tech.device_names().join(", ")))
    })?;
    if found.polarity != polarity {
        return Err(InputError::new(path, key, format!("{name} is of the wrong polarity")));
    }
    if !found.drawn {
        return Err(InputError::new(path, key, format!("{name} is tabled but the tiler does not draw it")));
    }
    Ok(found.clone())
}


/// A SPICE number such as `5u`, `10meg` or `0`.
pub fn spice_number(text: &str) -> Option<f64> {
    let lower = text.trim().to_ascii_lowercase();
    if let Ok(value) = lower.parse::<f64>() {
        return Some(value);
    }
    let split = lower.find(|c: char| c.is_ascii_alphabetic()).unwrap_or(lower.len());
    let (number, suffix) = lower.split_at(split);
    let value: f64 = number.parse().ok()?;
    let scale = match suffix {
        "" => 1.0,
        "f" => 1e-15,
        "p" => 1e-12,
        "n" => 1e-9,
        "u" => 1e-6,
        "m" => 1e-3,
        "k" => 1e3,
        "meg" => 1e6,
        "g" => 1e9,
        _ => return None,
    };
    Some(value * scale)
}
