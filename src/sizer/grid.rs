use std::path::Path;

use crate::design::{Array, Design, MimCapacitor, ResistorString};
use crate::error::InputError;
use crate::gmid;
use crate::spec::{Spec, Topology};
use crate::tech::to_nm;

/// One finger array, nm.
#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord)]
pub struct Fingers {
    pub w: i64,
    pub nf: i64,
}

impl Fingers {
    pub fn width_um(&self) -> f64 {
        (self.w * self.nf) as f64 / 1000.0
    }
}

#[derive(Debug, Clone, PartialEq)]
pub enum Amplifier {
    Chain { driver_n: Fingers, driver_p: Fingers, load_n: Fingers, load_p: Fingers },
    CommonSource { driver: Fingers, rd_segments: i64 },
}

/// One point of the grid. Lengths in nm; a C_F side of 0 is no C_F.
#[derive(Debug, Clone, PartialEq)]
pub struct Proposal {
    pub stages: usize,
    pub l: i64,
    pub amplifier: Amplifier,
    pub rf_segments: i64,
    pub cf_side: i64,
}

/// The grid's points, and a note for every searched value that none of them holds.
#[derive(Debug, Clone)]
pub struct Grid {
    pub points: Vec<Proposal>,
    pub notes: Vec<String>,
}

/// Every grid point that the tiler can draw and the tables describe, in a fixed order.
/// `models` is the kit's transistor model file, for its width bins.
pub fn grid(spec: &Spec, models: &Path) -> Result<Grid, InputError> {
    let search = &spec.search;
    let tech = &spec.tech;
    let path = &spec.path;
    let grid = tech.grid;
    let least = tech.rule("diff/tap.2");
    let snap = |um: f64| -> i64 { ((um * 1000.0 / grid as f64).round() as i64) * grid };
    let length = |key: &str, um: f64, least: i64| -> Result<i64, InputError> {
        match to_nm(um) {
            Some(nm) if nm % grid == 0 && nm >= least && nm <= tech.l_max => Ok(nm),
            _ => Err(InputError::new(path, key, format!("{um} um is not a drawable gate length on the {grid} nm grid"))),
        }
    };
    // passives inside the tiler's domain
    let resistor = tech.resistor.as_ref().ok_or_else(|| InputError::new(&tech.path, "resistor", "the kit file gives no feedback resistor"))?;
    let segment_lengths = [("search.rf_length", Some(search.rf_length)), ("search.rd_length", search.rd_length)];
    for (key, value) in segment_lengths {
        if let Some(um) = value {
            match to_nm(um) {
                Some(nm) if nm % grid == 0 && nm >= resistor.segment_l_min && nm <= resistor.segment_l_max => {}
                _ => return Err(InputError::new(path, key, format!("{um} um is not a segment length that the tiler draws"))),
            }
        }
    }
    for (index, &side) in search.cf_side.iter().enumerate() {
        if side == 0.0 {
            continue;
        }
        let capacitor = tech.capacitor.as_ref().ok_or_else(|| InputError::new(&tech.path, "capacitor", "the kit file gives no feedback capacitor"))?;
        match to_nm(side) {
            Some(nm) if nm % grid == 0 && nm >= capacitor.side_min && nm <= capacitor.side_max => {}
            _ => return Err(InputError::new(path, format!("search.cf_side[{index}]"), format!("{side} um is not a capacitor side that the tiler draws"))),
        }
    }

    let mut points = Vec::new();
    let mut used_width = vec![false; search.driver_width.len()];
    let mut used_pn = vec![false; search.pn_ratio.len()];
    let mut used_load = vec![false; search.load_ratio.len()];
    let (mut combinations, mut dropped) = (0, 0);
    for (index, &l) in search.l.iter().enumerate() {
        let least_l = spec.pmos.as_ref().map_or(spec.nmos.l_min, |p| p.l_min.max(spec.nmos.l_min));
        let l = length(&format!("search.l[{index}]"), l, least_l)?;
        let nmos_bin = gmid::width_bin(models, &spec.nmos.model, l, spec.nmos.table_w)?;
        let pmos_bin = match &spec.pmos {
            Some(p) => Some(gmid::width_bin(models, &p.model, l, p.table_w)?),
            None => None,
        };
        let tolerance = search.finger_tolerance;
        let n_fingers = |total: f64| split(snap(total), nmos_bin, spec.nmos.table_w, tolerance, grid, least, tech.w_max);
        let p_fingers = |total: f64| {
            let p = spec.pmos.as_ref()?;
            split(snap(total), pmos_bin?, p.table_w, tolerance, grid, least, tech.w_max)
        };
        for (width_index, &width) in search.driver_width.iter().enumerate() {
            let Some(driver_n) = n_fingers(width) else { continue };
            used_width[width_index] = true;
            let total = driver_n.width_um();
            let amplifiers: Vec<Amplifier> = match spec.topology {
                Topology::CommonSource => search
                    .rd_segments
                    .iter()
                    .map(|&rd_segments| Amplifier::CommonSource { driver: driver_n, rd_segments })
                    .collect(),
                Topology::InverterChain => {
                    let mut list = Vec::new();
                    for (pn_index, &pn) in search.pn_ratio.iter().enumerate() {
                        for (load_index, &ratio) in search.load_ratio.iter().enumerate() {
                            combinations += 1;
                            let arrays = (p_fingers(total * pn), n_fingers(total * ratio), p_fingers(total * ratio * pn));
                            if let (Some(driver_p), Some(load_n), Some(load_p)) = arrays {
                                list.push(Amplifier::Chain { driver_n, driver_p, load_n, load_p });
                                used_pn[pn_index] = true;
                                used_load[load_index] = true;
                            } else {
                                dropped += 1;
                            }
                        }
                    }
                    list
                }
            };
            for &stages in &spec.stage_counts {
                for amplifier in &amplifiers {
                    for &rf_segments in &search.rf_segments {
                        for &side in &search.cf_side {
                            points.push(Proposal { stages, l, amplifier: amplifier.clone(), rf_segments, cf_side: snap(side) });
                        }
                    }
                }
            }
        }
    }
    if points.is_empty() {
        return Err(InputError::new(path, "search", "no grid point can be drawn inside the tables' width bins"));
    }

    // every searched value that no finger count fits, by its key
    let mut notes = Vec::new();
    let fit = format!("within {} % of the tabled finger width and inside its width bin", search.finger_tolerance * 100.0);
    for (key, values, used) in [
        ("driver_width", &search.driver_width, &used_width),
        ("pn_ratio", &search.pn_ratio, &used_pn),
        ("load_ratio", &search.load_ratio, &used_load),
    ] {
        for (index, value) in values.iter().enumerate().filter(|(i, _)| !used[*i]) {
            notes.push(format!("{}: search.{key}[{index}] = {value} is left out, because no finger count fits {fit} at any point", path.display()));
        }
    }
    if dropped > 0 {
        notes.push(format!(
            "{}: {dropped} of {combinations} combinations of driver_width, pn_ratio and load_ratio are left out, because some array of each has no finger count {fit}",
            path.display()
        ));
    }
    Ok(Grid { points, notes })
}

/// A total width as fingers within `tolerance` of the tabled finger width and inside
/// its width bin of the kit's models. The tables hold one finger width, and a binned
/// model's parameters move with 1/W inside a bin and jump between bins. Even counts
/// come first, so that the drains lie inside the array, and among them the finger
/// nearest the tabled width; None when no count fits.
fn split(total: i64, bin: (i64, i64), table_w: i64, tolerance: f64, grid: i64, least: i64, most: i64) -> Option<Fingers> {
    let spread = (table_w as f64 * tolerance).round() as i64;
    let fits = |nf: i64| {
        let w = (total as f64 / nf as f64 / grid as f64).round() as i64 * grid;
        let near = (w - table_w).abs() <= spread;
        (near && w >= bin.0 && w < bin.1 && w >= least && w <= most).then_some(Fingers { w, nf })
    };
    let nearest = |even: bool| {
        (1..=crate::design::NF_MAX)
            .filter(|nf| (nf % 2 == 0) == even)
            .filter_map(fits)
            .min_by_key(|f| ((f.w - table_w).abs(), f.nf))
    };
    nearest(true).or_else(|| nearest(false))
}

/// The proposal of the block named like the spec's in a design file, so that the model
/// can judge a design that the sizer did not write. The stages must be alike, R_F of the
/// spec's segment length and C_F square, since the grid holds only such points.
pub fn from_design(spec: &Spec, design: &Design) -> Result<Proposal, InputError> {
    let path = &design.path;
    let fingers = |array: &Array| Fingers { w: array.w, nf: array.nf };
    let segment = |string: &ResistorString, key: &str, wanted: Option<f64>| -> Result<i64, InputError> {
        match wanted.and_then(to_nm) {
            Some(l) if l == string.l => Ok(string.segments),
            _ => Err(InputError::new(path, key, format!("segments of {} um, where {} searches {} um", crate::design::um(string.l), spec.path.display(), wanted.unwrap_or(0.0)))),
        }
    };
    let side = |cf: &Option<MimCapacitor>| -> Result<i64, InputError> {
        match cf {
            None => Ok(0),
            Some(c) if c.w == c.l => Ok(c.w),
            Some(_) => Err(InputError::new(path, "cf", "the sizer models a square C_F only")),
        }
    };
    let device = |array: &Array, wanted: &str, key: &str| -> Result<(), InputError> {
        if array.device.name == wanted {
            Ok(())
        } else {
            Err(InputError::new(path, key, format!("{} where {} names {wanted}", array.device.name, spec.path.display())))
        }
    };

    if let Some(tia) = design.tias.iter().find(|t| t.name == spec.block) {
        if spec.topology != Topology::InverterChain {
            return Err(InputError::new(path, "tia", format!("{} is a TIA, but {} sizes a common-source block", spec.block, spec.path.display())));
        }
        let first = &tia.stages[0];
        if tia.stages.iter().any(|s| s.name != first.name) {
            return Err(InputError::new(path, "tia.stages", "the sizer models equal stages only"));
        }
        device(&first.driver_n, &spec.nmos.name, "stage.nmos")?;
        device(&first.driver_p, spec.pmos.as_ref().map_or("", |p| p.name.as_str()), "stage.pmos")?;
        let amplifier = Amplifier::Chain {
            driver_n: fingers(&first.driver_n),
            driver_p: fingers(&first.driver_p),
            load_n: fingers(&first.load_n),
            load_p: fingers(&first.load_p),
        };
        return Ok(Proposal {
            stages: tia.stages.len(),
            l: first.driver_n.l,
            amplifier,
            rf_segments: segment(&tia.rf, "tia.rf.l", Some(spec.search.rf_length))?,
            cf_side: side(&tia.cf)?,
        });
    }
    if let Some(block) = design.common_sources.iter().find(|c| c.name == spec.block) {
        if spec.topology != Topology::CommonSource {
            return Err(InputError::new(path, "common_source", format!("{} is a common-source block, but {} sizes an inverter chain", spec.block, spec.path.display())));
        }
        device(&block.driver, &spec.nmos.name, "common_source.device")?;
        return Ok(Proposal {
            stages: 1,
            l: block.driver.l,
            amplifier: Amplifier::CommonSource {
                driver: fingers(&block.driver),
                rd_segments: segment(&block.rd, "common_source.rd.l", spec.search.rd_length)?,
            },
            rf_segments: segment(&block.rf, "common_source.rf.l", Some(spec.search.rf_length))?,
            cf_side: side(&block.cf)?,
        });
    }
    Err(InputError::new(path, "", format!("no [[tia]] or [[common_source]] is named {}", spec.block)))
}
