use std::path::{Path, PathBuf};

use serde::Deserialize;

use crate::cells::finger_array::{self, Junction};
use crate::error::{read_toml, InputError};
use crate::tech::{to_nm, Device, Polarity, Tech};

pub const NF_MAX: i64 = 32;

/// The longest inverter chain that a TIA may hold.
pub const CHAIN_MAX: usize = 9;

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct DesignFile {
    kit: String,
    #[serde(default)]
    array: Vec<ArrayFile>,
    #[serde(default)]
    stage: Vec<StageFile>,
    #[serde(default)]
    tia: Vec<TiaFile>,
    #[serde(default)]
    common_source: Vec<CommonSourceFile>,
    #[serde(default)]
    resistor_string: Vec<NamedStringFile>,
    #[serde(default)]
    mim: Vec<NamedMimFile>,
    #[serde(default)]
    photodiode: Vec<PhotodiodeFile>,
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

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct StageFile {
    name: String,
    nmos: String,
    pmos: String,
    l: f64,
    driver_n: FingersFile,
    driver_p: FingersFile,
    load_n: FingersFile,
    load_p: FingersFile,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct FingersFile {
    w: f64,
    nf: i64,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct TiaFile {
    name: String,
    stages: Vec<String>,
    rf: StringFile,
    cf: Option<MimFile>,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct CommonSourceFile {
    name: String,
    device: String,
    l: f64,
    driver: FingersFile,
    rd: StringFile,
    rf: StringFile,
    cf: Option<MimFile>,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct StringFile {
    segments: i64,
    l: f64,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct NamedStringFile {
    name: String,
    segments: Count,
    l: f64,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct NamedMimFile {
    name: String,
    w: f64,
    l: f64,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct PhotodiodeFile {
    name: String,
    fingers: i64,
    w: f64,
    l: f64,
    s: f64,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct MimFile {
    w: f64,
    l: f64,
}

/// One MOS finger array, lengths in nm.
#[derive(Debug, Clone)]
pub struct Array {
    pub name: String,
    pub device: Device,
    pub w: i64,
    pub l: i64,
    pub nf: i64,
    /// drain and source junction of each finger, as the tiler draws it
    pub junction: Junction,
}

/// A self-biased inverter (the driver) and its diode-connected load inverter.
#[derive(Debug, Clone)]
pub struct Stage {
    pub name: String,
    pub driver_n: Array,
    pub driver_p: Array,
    pub load_n: Array,
    pub load_p: Array,
}

impl Stage {
    pub fn arrays(&self) -> [&Array; 4] {
        [&self.driver_n, &self.driver_p, &self.load_n, &self.load_p]
    }
}

/// Equal resistor segments in series, lengths in nm.
#[derive(Debug, Clone)]
pub struct ResistorString {
    pub name: String,
    pub model: String,
    pub segments: i64,
    pub l: i64,
    /// fixed by the device
    pub w: i64,
}

/// One MIM capacitor, lengths in nm.
#[derive(Debug, Clone)]
pub struct MimCapacitor {
    pub name: String,
    pub model: String,
    pub w: i64,
    pub l: i64,
}

/// An interdigitated p+/n-well photodiode: `fingers` anode fingers of w by l, each
/// between two n+ tap fingers at spacing s, lengths in nm.
#[derive(Debug, Clone)]
pub struct Photodiode {
    pub name: String,
    pub model: String,
    pub fingers: i64,
    pub w: i64,
    pub l: i64,
    pub s: i64,
}

impl Photodiode {
    /// Area and perimeter of one anode finger, in um2 and um.
    pub fn finger_junction(&self) -> (f64, f64) {
        let (w, l) = (self.w as f64 / 1000.0, self.l as f64 / 1000.0);
        (w * l, 2.0 * (w + l))
    }
}

/// An odd chain of inverter stages with R_F, and C_F if given, from `out` back to `in`.
#[derive(Debug, Clone)]
pub struct Tia {
    pub name: String,
    pub stages: Vec<Stage>,
    pub rf: ResistorString,
    pub cf: Option<MimCapacitor>,
}

/// An NMOS common-source stage with a resistor load R_D and shunt feedback R_F, C_F.
#[derive(Debug, Clone)]
pub struct CommonSource {
    pub name: String,
    pub driver: Array,
    pub rd: ResistorString,
    pub rf: ResistorString,
    pub cf: Option<MimCapacitor>,
}

/// A design file's cells, checked against the kit.
#[derive(Debug)]
pub struct Design {
    pub path: PathBuf,
    pub tech: Tech,
    pub arrays: Vec<Array>,
    pub stages: Vec<Stage>,
    pub tias: Vec<Tia>,
    pub common_sources: Vec<CommonSource>,
    /// resistor strings and MIM capacitors drawn as cells of their own
    pub strings: Vec<ResistorString>,
    pub mims: Vec<MimCapacitor>,
    pub photodiodes: Vec<Photodiode>,
}

impl Design {
    /// Every resistor string drawn as a cell of its own: the design's strings, then each TIA's R_F.
    pub fn drawn_strings(&self) -> impl Iterator<Item = &ResistorString> {
        self.strings.iter().chain(self.tias.iter().map(|block| &block.rf))
    }

    /// Every MIM drawn as a cell of its own: the design's MIMs, then each TIA's C_F.
    pub fn drawn_mims(&self) -> impl Iterator<Item = &MimCapacitor> {
        self.mims.iter().chain(self.tias.iter().filter_map(|block| block.cf.as_ref()))
    }

    /// Reads `path`; the kit's technology file is looked up under `root`.
    pub fn load(path: &Path, root: &Path) -> Result<Design, InputError> {
        let file: DesignFile = read_toml(path)?;
        let tech = Tech::for_kit(root, &file.kit, path)?;
        let mut names = Names::default();
        let mut arrays = Vec::new();

        for (index, entry) in file.array.iter().enumerate() {
            let key = |field: &str| format!("array[{index}].{field}");
            let device = find_device(path, &tech, &key("device"), &entry.device, None)?;
            let w = width(path, &tech, &key("w"), entry.w)?;
            let l = gate_length(path, &tech, device, &key("l"), entry.l)?;
            cell_name(path, &key("name"), &entry.name)?;

            for (name, nf) in named_counts(path, &key("nf"), &entry.name, "nf", &entry.nf)? {
                finger_count(path, &key("nf"), nf)?;
                names.claim(path, &key("name"), &name)?;
                let junction = finger_array::junction(&tech, device.polarity, w);
                arrays.push(Array { name, device: device.clone(), w, l, nf, junction });
            }
        }

        let mut stages = Vec::new();
        for (index, entry) in file.stage.iter().enumerate() {
            let key = |field: &str| format!("stage[{index}].{field}");
            cell_name(path, &key("name"), &entry.name)?;
            names.claim(path, &key("name"), &entry.name)?;
            let nmos = find_device(path, &tech, &key("nmos"), &entry.nmos, Some(Polarity::N))?;
            let pmos = find_device(path, &tech, &key("pmos"), &entry.pmos, Some(Polarity::P))?;
            // one length for all four arrays keeps their columns aligned
            let l = gate_length(path, &tech, nmos, &key("l"), entry.l)?;
            gate_length(path, &tech, pmos, &key("l"), entry.l)?;

            let mut array = |part: &str, device: &Device, fingers: &FingersFile| -> Result<Array, InputError> {
                let name = format!("{}_{part}", entry.name);
                let w = width(path, &tech, &key(&format!("{part}.w")), fingers.w)?;
                finger_count(path, &key(&format!("{part}.nf")), fingers.nf)?;
                names.claim(path, &key("name"), &name)?;
                let junction = finger_array::junction(&tech, device.polarity, w);
                Ok(Array { name, device: device.clone(), w, l, nf: fingers.nf, junction })
            };
            stages.push(Stage {
                name: entry.name.clone(),
                driver_n: array("driver_n", nmos, &entry.driver_n)?,
                driver_p: array("driver_p", pmos, &entry.driver_p)?,
                load_n: array("load_n", nmos, &entry.load_n)?,
                load_p: array("load_p", pmos, &entry.load_p)?,
            });
        }

        let mut tias = Vec::new();
        for (index, entry) in file.tia.iter().enumerate() {
            let key = |field: &str| format!("tia[{index}].{field}");
            cell_name(path, &key("name"), &entry.name)?;
            names.claim(path, &key("name"), &entry.name)?;

            let count = entry.stages.len();
            if count % 2 == 0 || count > CHAIN_MAX {
                return Err(InputError::new(
                    path,
                    key("stages"),
                    format!("{count} stages: the chain must invert, so it takes an odd count from 1 to {CHAIN_MAX}"),
                ));
            }
            let mut chain = Vec::new();
            for (position, wanted) in entry.stages.iter().enumerate() {
                let stage = stages.iter().find(|stage| &stage.name == wanted).ok_or_else(|| {
                    InputError::new(
                        path,
                        format!("tia[{index}].stages[{position}]"),
                        format!("no [[stage]] of this file is named '{wanted}'"),
                    )
                })?;
                chain.push(stage.clone());
            }

            let rf = resistor_string(path, &tech, &key("rf"), &format!("{}_rf", entry.name), &entry.rf)?;
            names.claim(path, &key("name"), &rf.name)?;
            let cf = optional_mim(path, &tech, &mut names, &key, &entry.name, entry.cf.as_ref())?;
            tias.push(Tia { name: entry.name.clone(), stages: chain, rf, cf });
        }

        let mut common_sources = Vec::new();
        for (index, entry) in file.common_source.iter().enumerate() {
            let key = |field: &str| format!("common_source[{index}].{field}");
            cell_name(path, &key("name"), &entry.name)?;
            names.claim(path, &key("name"), &entry.name)?;
            let device = find_device(path, &tech, &key("device"), &entry.device, Some(Polarity::N))?;
            let l = gate_length(path, &tech, device, &key("l"), entry.l)?;

            let w = width(path, &tech, &key("driver.w"), entry.driver.w)?;
            finger_count(path, &key("driver.nf"), entry.driver.nf)?;
            let driver = Array {
                name: format!("{}_driver", entry.name),
                device: device.clone(),
                w,
                l,
                nf: entry.driver.nf,
                junction: finger_array::junction(&tech, device.polarity, w),
            };
            names.claim(path, &key("name"), &driver.name)?;

            let rd = resistor_string(path, &tech, &key("rd"), &format!("{}_rd", entry.name), &entry.rd)?;
            names.claim(path, &key("name"), &rd.name)?;
            let rf = resistor_string(path, &tech, &key("rf"), &format!("{}_rf", entry.name), &entry.rf)?;
            names.claim(path, &key("name"), &rf.name)?;
            let cf = optional_mim(path, &tech, &mut names, &key, &entry.name, entry.cf.as_ref())?;
            common_sources.push(CommonSource { name: entry.name.clone(), driver, rd, rf, cf });
        }

        let mut strings = Vec::new();
        for (index, entry) in file.resistor_string.iter().enumerate() {
            let key = format!("resistor_string[{index}]");
            cell_name(path, &format!("{key}.name"), &entry.name)?;
            for (name, segments) in named_counts(path, &format!("{key}.segments"), &entry.name, "seg", &entry.segments)? {
                let string = resistor_string(path, &tech, &key, &name, &StringFile { segments, l: entry.l })?;
                names.claim(path, &format!("{key}.name"), &name)?;
                strings.push(string);
            }
        }

        let mut mims = Vec::new();
        for (index, entry) in file.mim.iter().enumerate() {
            let key = format!("mim[{index}]");
            cell_name(path, &format!("{key}.name"), &entry.name)?;
            let mim = mim_capacitor(path, &tech, &key, &entry.name, &MimFile { w: entry.w, l: entry.l })?;
            names.claim(path, &format!("{key}.name"), &entry.name)?;
            mims.push(mim);
        }

        let mut photodiodes = Vec::new();
        for (index, entry) in file.photodiode.iter().enumerate() {
            let key = format!("photodiode[{index}]");
            cell_name(path, &format!("{key}.name"), &entry.name)?;
            let diode = photodiode(path, &tech, &key, entry)?;
            names.claim(path, &format!("{key}.name"), &entry.name)?;
            photodiodes.push(diode);
        }

        let empty = arrays.is_empty() && stages.is_empty() && tias.is_empty() && common_sources.is_empty();
        if empty && strings.is_empty() && mims.is_empty() && photodiodes.is_empty() {
            return Err(InputError::new(path, "array", "the design has no cells"));
        }
        Ok(Design { path: path.to_path_buf(), tech, arrays, stages, tias, common_sources, strings, mims, photodiodes })
    }
}

/// A cell of one count keeps its name, and each cell of a list is named NAME_SUFFIXCOUNT.
fn named_counts(path: &Path, key: &str, name: &str, suffix: &str, count: &Count) -> Result<Vec<(String, i64)>, InputError> {
    match count {
        Count::One(count) => Ok(vec![(name.to_string(), *count)]),
        Count::Sweep(list) if list.is_empty() => Err(InputError::new(path, key, "the list is empty")),
        Count::Sweep(list) => Ok(list.iter().map(|count| (format!("{name}_{suffix}{count}"), *count)).collect()),
    }
}

/// Every cell name that a design draws, so that none is given twice.
#[derive(Default)]
struct Names(Vec<String>);

impl Names {
    fn claim(&mut self, path: &Path, key: &str, name: &str) -> Result<(), InputError> {
        if self.0.iter().any(|taken| taken == name) {
            return Err(InputError::new(path, key, format!("cell {name} is given twice")));
        }
        self.0.push(name.to_string());
        Ok(())
    }
}

/// The block's C_F, if it has one, with its cell name claimed.
fn optional_mim(
    path: &Path,
    tech: &Tech,
    names: &mut Names,
    key: &dyn Fn(&str) -> String,
    block: &str,
    entry: Option<&MimFile>,
) -> Result<Option<MimCapacitor>, InputError> {
    let Some(entry) = entry else {
        return Ok(None);
    };
    let cf = mim_capacitor(path, tech, &key("cf"), &format!("{block}_cf"), entry)?;
    names.claim(path, &key("name"), &cf.name)?;
    Ok(Some(cf))
}

fn find_device<'a>(
    path: &Path,
    tech: &'a Tech,
    key: &str,
    name: &str,
    polarity: Option<Polarity>,
) -> Result<&'a Device, InputError> {
    let device = tech.device(name).ok_or_else(|| {
        InputError::new(
            path,
            key,
            format!("unknown device '{name}' for kit {}: known are {}", tech.kit, tech.device_names().join(", ")),
        )
    })?;
    if !device.drawn {
        return Err(InputError::new(path, key, format!("{name} is tabled but the tiler does not draw it")));
    }
    match polarity {
        Some(wanted) if device.polarity != wanted => Err(InputError::new(
            path,
            key,
            format!(
                "{name} is not {} device",
                if wanted == Polarity::N { "an n-channel" } else { "a p-channel" }
            ),
        )),
        _ => Ok(device),
    }
}

fn width(path: &Path, tech: &Tech, key: &str, value: f64) -> Result<i64, InputError> {
    length(path, key, value, tech.grid, (tech.rule("diff/tap.2"), tech.w_max), "finger widths")
}

fn gate_length(path: &Path, tech: &Tech, device: &Device, key: &str, value: f64) -> Result<i64, InputError> {
    length(path, key, value, tech.grid, (device.l_min, tech.l_max), "gate lengths")
}

fn finger_count(path: &Path, key: &str, nf: i64) -> Result<(), InputError> {
    if !(1..=NF_MAX).contains(&nf) {
        return Err(InputError::new(path, key, format!("{nf} fingers is outside 1 to {NF_MAX}")));
    }
    Ok(())
}

fn resistor_string(path: &Path, tech: &Tech, key: &str, name: &str, entry: &StringFile) -> Result<ResistorString, InputError> {
    let resistor = tech
        .resistor
        .as_ref()
        .ok_or_else(|| InputError::new(path, key, format!("kit {} lists no resistor", tech.kit)))?;
    if !(1..=resistor.segments_max).contains(&entry.segments) {
        return Err(InputError::new(
            path,
            format!("{key}.segments"),
            format!("{} segments is outside 1 to {}", entry.segments, resistor.segments_max),
        ));
    }
    let domain = (resistor.segment_l_min, resistor.segment_l_max);
    let l = length(path, &format!("{key}.l"), entry.l, tech.grid, domain, "segment lengths")?;
    Ok(ResistorString { name: name.to_string(), model: resistor.model.clone(), segments: entry.segments, l, w: resistor.w })
}

fn mim_capacitor(path: &Path, tech: &Tech, key: &str, name: &str, entry: &MimFile) -> Result<MimCapacitor, InputError> {
    let capacitor = tech
        .capacitor
        .as_ref()
        .ok_or_else(|| InputError::new(path, key, format!("kit {} lists no capacitor", tech.kit)))?;
    let domain = (capacitor.side_min, capacitor.side_max);
    let w = length(path, &format!("{key}.w"), entry.w, tech.grid, domain, "capacitor sides")?;
    let l = length(path, &format!("{key}.l"), entry.l, tech.grid, domain, "capacitor sides")?;
    Ok(MimCapacitor { name: name.to_string(), model: capacitor.model.clone(), w, l })
}

fn photodiode(path: &Path, tech: &Tech, key: &str, entry: &PhotodiodeFile) -> Result<Photodiode, InputError> {
    let domain = tech
        .photodiode
        .as_ref()
        .ok_or_else(|| InputError::new(path, key, format!("kit {} lists no photodiode", tech.kit)))?;
    if !(1..=domain.fingers_max).contains(&entry.fingers) {
        return Err(InputError::new(
            path,
            format!("{key}.fingers"),
            format!("{} anode fingers is outside 1 to {}", entry.fingers, domain.fingers_max),
        ));
    }
    let w = length(path, &format!("{key}.w"), entry.w, tech.grid, (domain.w_min, domain.w_max), "anode finger widths")?;
    let l = length(path, &format!("{key}.l"), entry.l, tech.grid, (domain.l_min, domain.l_max), "finger lengths")?;
    let s = length(path, &format!("{key}.s"), entry.s, tech.grid, (domain.s_min, domain.s_max), "finger spacings")?;
    Ok(Photodiode { name: entry.name.clone(), model: domain.model.clone(), fingers: entry.fingers, w, l, s })
}

fn cell_name(path: &Path, key: &str, name: &str) -> Result<(), InputError> {
    if !valid_name(name) {
        return Err(InputError::new(path, key, format!("'{name}' is not a cell name (letters, digits and _)")));
    }
    Ok(())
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

pub fn valid_name(name: &str) -> bool {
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
