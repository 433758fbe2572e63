use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use crate::error::InputError;
use crate::tech::{Device, Tech};

/// Table columns in file order. Per-width figures are per um of finger width.
pub const COLUMNS: &[&str] = &[
    "l_um", "vgs_v", "vds_v", "id_w_a_per_um", "gm_id_per_v", "gds_id_per_v", "gmbs_id_per_v",
    "vdseff_v", "cgg_f_per_um", "cgd_f_per_um", "cdd_f_per_um", "gamma",
];

/// Columns that ngspice writes for each instance of the sweep.
const SWEPT: &[&str] = &[
    "vgs", "vds", "l_um", "w_um", "id", "gm", "gds", "gmbs", "vdseff", "cgg", "cgd", "cdd", "cgso",
    "cgdo", "cgbo", "capbd",
];

/// Two grid values closer than this, in V or um, are the same point.
const SAME: f64 = 1e-9;

/// The small-signal figures of one bias point. VGS and VDS are magnitudes, so for a
/// PMOS they are VSG and VSD.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Point {
    pub id_w: f64,
    pub gm_id: f64,
    pub gds_id: f64,
    pub gmbs_id: f64,
    pub vdseff: f64,
    pub cgg_w: f64,
    pub cgd_w: f64,
    pub cdd_w: f64,
    /// channel thermal noise over 4kT gm
    pub gamma: f64,
}

impl Point {
    fn from_slice(v: &[f64]) -> Point {
        Point {
            id_w: v[0],
            gm_id: v[1],
            gds_id: v[2],
            gmbs_id: v[3],
            vdseff: v[4],
            cgg_w: v[5],
            cgd_w: v[6],
            cdd_w: v[7],
            gamma: v[8],
        }
    }

    /// The figures in the order of COLUMNS after L, VGS and VDS.
    pub fn values(&self) -> [f64; 9] {
        [self.id_w, self.gm_id, self.gds_id, self.gmbs_id, self.vdseff, self.cgg_w, self.cgd_w, self.cdd_w, self.gamma]
    }

    /// Every figure as `name = value`, in the table's units.
    pub fn report(&self) -> String {
        let names = &COLUMNS[3..];
        names.iter().zip(self.values()).map(|(n, v)| format!("{n} = {v:.10e}\n")).collect()
    }
}

/// The kit's thermal noise parameters of one device (BSIM4 tnoiMod 1).
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct NoiseModel {
    pub rnoia: f64,
    pub rnoib: f64,
}

impl NoiseModel {
    /// gamma = S_id / (4kT gm), from the model's holistic formula
    /// S_id = 4kT Vdseff / Id ((beta (gm + gmbs) + gds)^2 - theta^2 (gm + gmbs + gds)^2),
    /// written per unit of Id. ngspice reports no EsatL, so beta and theta keep their
    /// low-field values rnoia and rnoib; the (Vgsteff / EsatL)^2 terms that raise them in
    /// strong inversion are left out.
    pub fn gamma(&self, gm_id: f64, gmbs_id: f64, gds_id: f64, vdseff: f64) -> f64 {
        let beta = self.rnoia;
        let theta = self.rnoib.min(0.9).min(0.9 * beta);
        let conducting = beta * (gm_id + gmbs_id) + gds_id;
        let correlated = theta * (gm_id + gmbs_id + gds_id);
        (conducting * conducting - correlated * correlated) * vdseff / gm_id
    }

    /// Reads rnoia and rnoib from a device's subcircuit in the kit's model file. Every
    /// bin must give the same values and tnoimod = 1, the formula that `gamma` follows.
    pub fn read(models: &Path, model: &str) -> Result<NoiseModel, InputError> {
        let mut found: BTreeMap<&str, Vec<f64>> = BTreeMap::new();
        for card in model_cards(models, model)? {
            for (name, value) in card {
                if let Some(name) = ["rnoia", "rnoib", "tnoimod"].into_iter().find(|n| *n == name) {
                    found.entry(name).or_default().push(value);
                }
            }
        }
        let one = |name: &str| -> Result<f64, InputError> {
            let values = found.get(name).filter(|v| !v.is_empty()).ok_or_else(|| {
                InputError::new(models, format!("{model}.{name}"), "not found in the device's subcircuit")
            })?;
            if values.iter().any(|v| *v != values[0]) {
                return Err(InputError::new(models, format!("{model}.{name}"), "differs between the model's bins"));
            }
            Ok(values[0])
        };
        if one("tnoimod")? != 1.0 {
            return Err(InputError::new(models, format!("{model}.tnoimod"), "is not 1, the noise formula that the tables follow"));
        }
        Ok(NoiseModel { rnoia: one("rnoia")?, rnoib: one("rnoib")? })
    }
}

/// The `name = value` pairs of each `.model` card inside a device's subcircuit in the
/// kit's model file, with the names in lower case. A value that is not a number fails.
fn model_cards(models: &Path, model: &str) -> Result<Vec<Vec<(String, f64)>>, InputError> {
    let text = std::fs::read_to_string(models).map_err(|e| InputError::new(models, "", format!("cannot read: {e}")))?;
    let mut inside = false;
    let mut seen = false;
    let mut cards: Vec<Vec<(String, f64)>> = Vec::new();
    for line in text.lines() {
        let lower = line.trim().to_ascii_lowercase();
        if lower.starts_with(".subckt") {
            inside = lower.split_whitespace().nth(1) == Some(&model.to_ascii_lowercase());
            seen |= inside;
            continue;
        }
        if !inside {
            continue;
        }
        if lower.starts_with(".ends") {
            break;
        }
        if lower.starts_with(".model") {
            cards.push(Vec::new());
        }
        let Some(card) = cards.last_mut() else { continue };
        let tokens: Vec<&str> = lower.split_whitespace().collect();
        for (i, token) in tokens.iter().enumerate() {
            if tokens.get(i + 1) != Some(&"=") {
                continue;
            }
            let value = tokens.get(i + 2).copied().unwrap_or("");
            if let Ok(number) = value.parse::<f64>() {
                card.push((token.to_string(), number));
            } else if ["rnoia", "rnoib", "tnoimod", "lmin", "lmax", "wmin", "wmax"].contains(token) {
                return Err(InputError::new(models, format!("{model}.{token}"), format!("'{value}' is not a number")));
            }
        }
    }
    if !seen {
        return Err(InputError::new(models, model, "no subcircuit of this name in the model file"));
    }
    Ok(cards)
}

/// The length bins, [lmin, lmax) in nm, of the kit's model cards for a device at one
/// finger width `w` in nm, sorted by length.
pub fn length_bins(models: &Path, model: &str, w: i64) -> Result<Vec<(i64, i64)>, InputError> {
    let mut bins = Vec::new();
    for card in model_cards(models, model)? {
        let get = |name: &str| {
            card.iter().find(|(n, _)| n == name).map(|(_, v)| (v * 1e9).round() as i64).ok_or_else(|| {
                InputError::new(models, format!("{model}.{name}"), "missing from one of the device's model cards")
            })
        };
        let (lmin, lmax, wmin, wmax) = (get("lmin")?, get("lmax")?, get("wmin")?, get("wmax")?);
        if wmin <= w && w < wmax && !bins.contains(&(lmin, lmax)) {
            bins.push((lmin, lmax));
        }
    }
    bins.sort();
    if bins.is_empty() {
        return Err(InputError::new(models, model, format!("no model card holds a finger width of {} um", w as f64 / 1000.0)));
    }
    Ok(bins)
}

/// The width bin, [wmin, wmax) in nm, of the kit's model card that holds a finger of
/// width `w` at length `l`, both in nm.
pub fn width_bin(models: &Path, model: &str, l: i64, w: i64) -> Result<(i64, i64), InputError> {
    for card in model_cards(models, model)? {
        let get = |name: &str| card.iter().find(|(n, _)| n == name).map(|(_, v)| (v * 1e9).round() as i64);
        if let (Some(lmin), Some(lmax), Some(wmin), Some(wmax)) = (get("lmin"), get("lmax"), get("wmin"), get("wmax")) {
            if lmin <= l && l < lmax && wmin <= w && w < wmax {
                return Ok((wmin, wmax));
            }
        }
    }
    Err(InputError::new(
        models,
        model,
        format!("no model card holds L = {} um and a finger width of {} um", l as f64 / 1000.0, w as f64 / 1000.0),
    ))
}

/// The gate lengths in nm at which a device is tabled: from its l_min to its
/// table_l_max, `table_steps` even steps of 1/L across each of the kit's length bins,
/// from the bin's lower edge to one grid step below its upper edge, so that both sides
/// of every edge are tabled. A length the kit does not model is refused.
pub fn table_lengths(device: &Device, bins: &[(i64, i64)], grid: i64, models: &Path) -> Result<Vec<i64>, InputError> {
    let (first, last) = (device.l_min, device.table_l_max);
    let unmodelled = |l: i64| {
        InputError::new(
            models,
            format!("{}.lmin", device.model),
            format!("no model card of {} holds L = {} um", device.model, l as f64 / 1000.0),
        )
    };
    let mut lengths = Vec::new();
    let mut start = first;
    while start <= last {
        let (_, edge) = *bins.iter().find(|(lmin, lmax)| *lmin <= start && start < *lmax).ok_or_else(|| unmodelled(start))?;
        let top = if edge <= last { edge - grid } else { last };
        let steps = if top > start { device.table_steps } else { 0 };
        for k in 0..=steps {
            let reciprocal = 1.0 / start as f64 + (1.0 / top as f64 - 1.0 / start as f64) * k as f64 / steps.max(1) as f64;
            let l = ((1.0 / reciprocal) / grid as f64).round() as i64 * grid;
            if lengths.last() != Some(&l) {
                lengths.push(l);
            }
        }
        start = edge;
    }
    Ok(lengths)
}

/// The sweep's instances of one device, one for each tabled length, each a finger of
/// the tabled width with the junction that it owns in the tiler's arrays. They are
/// named x{device}_{k} from k = 1, on the nodes {device}_d and {device}_g, with every
/// value written out as a number: ngspice chooses another length bin near an edge
/// when the width is given as an expression. `.csparam {device}_count` gives the deck
/// their number.
pub fn instances(device: &Device, lengths: &[i64], junction: (f64, f64)) -> String {
    let name = &device.name;
    let (area, perimeter) = junction;
    let mut text = format!("* {name}: {} lengths\n.csparam {name}_count = {}\n", lengths.len(), lengths.len());
    for (k, l) in lengths.iter().enumerate() {
        text.push_str(&format!(
            "x{name}_{} {name}_d {name}_g 0 0 {} l={} w={} ad={area:.6} as={area:.6} pd={perimeter:.6} ps={perimeter:.6}\n",
            k + 1,
            device.model,
            *l as f64 / 1000.0,
            device.table_w as f64 / 1000.0,
        ));
    }
    text
}

/// One device at one corner: figures over a full grid of L, VGS and VDS.
#[derive(Debug, Clone)]
pub struct Table {
    pub path: PathBuf,
    pub device: String,
    pub corner: String,
    pub finger_w_um: f64,
    pub l: Vec<f64>,
    pub vgs: Vec<f64>,
    pub vds: Vec<f64>,
    /// indexed [l][vgs][vds]
    points: Vec<Point>,
    /// for a table just collected from ngspice: its noise runs, and how many gave nan
    pub noise_runs: usize,
    pub noise_unscaled: usize,
}

/// Where a value falls on an axis: one index, or two with the weight of the second.
#[derive(Clone, Copy)]
enum Place {
    At(usize),
    Between(usize, f64),
}

fn place(path: &Path, axis: &[f64], value: f64, name: &str, unit: &str) -> Result<Place, InputError> {
    if !value.is_finite() {
        return Err(InputError::new(path, name, format!("{value} is not a number")));
    }
    let (first, last) = (axis[0], axis[axis.len() - 1]);
    if value < first - SAME || value > last + SAME {
        return Err(InputError::new(
            path,
            name,
            format!("{value} {unit} is outside the table, {first} to {last} {unit}; the tables are not extrapolated"),
        ));
    }
    if let Some(i) = axis.iter().position(|a| (a - value).abs() <= SAME) {
        return Ok(Place::At(i));
    }
    let upper = axis.iter().position(|a| *a > value).expect("inside the axis");
    let t = (value - axis[upper - 1]) / (axis[upper] - axis[upper - 1]);
    Ok(Place::Between(upper - 1, t))
}

fn weights(place: &Place) -> Vec<(usize, f64)> {
    match *place {
        Place::At(i) => vec![(i, 1.0)],
        Place::Between(i, t) => vec![(i, 1.0 - t), (i + 1, t)],
    }
}

/// The cubic through (0, y0) and (step, y1) with slopes d0 and d1 there, at t x step.
fn hermite(y0: f64, y1: f64, d0: f64, d1: f64, step: f64, t: f64) -> f64 {
    let (t2, t3) = (t * t, t * t * t);
    (2.0 * t3 - 3.0 * t2 + 1.0) * y0 + (t3 - 2.0 * t2 + t) * step * d0 + (3.0 * t2 - 2.0 * t3) * y1 + (t3 - t2) * step * d1
}

/// The weight of the longer of two tabled lengths at `l`, taken in 1/L: within one of
/// the kit's length bins the model's parameters are linear in 1/L.
fn reciprocal(axis: &[f64], place: Place, l: f64) -> Place {
    match place {
        Place::Between(i, _) => {
            let (short, long) = (axis[i], axis[i + 1]);
            Place::Between(i, (1.0 / short - 1.0 / l) / (1.0 / short - 1.0 / long))
        }
        at => at,
    }
}

impl Table {
    pub fn file_name(device: &str, corner: &str) -> String {
        format!("{device}_{corner}.csv")
    }

    /// Reads the table of `device` at `corner` from `folder`.
    pub fn load(folder: &Path, device: &Device, corner: &str) -> Result<Table, InputError> {
        let path = folder.join(Table::file_name(&device.name, corner));
        let table = Table::read(&path)?;
        if table.device != device.name || table.corner != corner {
            return Err(InputError::new(
                &path,
                "device",
                format!("holds {} at {}, not {} at {corner}", table.device, table.corner, device.name),
            ));
        }
        Ok(table)
    }

    pub fn read(path: &Path) -> Result<Table, InputError> {
        let text = std::fs::read_to_string(path).map_err(|e| InputError::new(path, "", format!("cannot read: {e}")))?;
        let mut about = BTreeMap::new();
        let mut header = None;
        let mut rows: Vec<(usize, Vec<f64>)> = Vec::new();
        for (index, line) in text.lines().enumerate() {
            let number = index + 1;
            let line = line.trim();
            if line.is_empty() {
                continue;
            }
            if let Some(comment) = line.strip_prefix('#') {
                if let Some((key, value)) = comment.split_once('=') {
                    about.insert(key.trim().to_string(), value.trim().to_string());
                }
                continue;
            }
            if header.is_none() {
                let names: Vec<&str> = line.split(',').map(str::trim).collect();
                if names != COLUMNS {
                    return Err(InputError::new(
                        path,
                        format!("line {number}"),
                        format!("the columns are '{line}', not '{}'", COLUMNS.join(",")),
                    ));
                }
                header = Some(number);
                continue;
            }
            let fields: Vec<&str> = line.split(',').map(str::trim).collect();
            if fields.len() != COLUMNS.len() {
                return Err(InputError::new(
                    path,
                    format!("line {number}"),
                    format!("has {} fields, not {}", fields.len(), COLUMNS.len()),
                ));
            }
            let mut values = Vec::with_capacity(fields.len());
            for (field, column) in fields.iter().zip(COLUMNS) {
                match field.parse::<f64>() {
                    Ok(v) if v.is_finite() => values.push(v),
                    _ => {
                        return Err(InputError::new(path, format!("line {number}"), format!("{column} '{field}' is not a number")))
                    }
                }
            }
            if values[3] <= 0.0 {
                return Err(InputError::new(path, format!("line {number}"), "id_w_a_per_um must be positive"));
            }
            rows.push((number, values));
        }
        if header.is_none() {
            return Err(InputError::new(path, "", "has no header line"));
        }
        let field = |key: &str| -> Result<String, InputError> {
            about.get(key).cloned().ok_or_else(|| InputError::new(path, key, "missing from the comment lines"))
        };
        let device = field("device")?;
        let corner = field("corner")?;
        let finger_w_um = field("finger_w_um")?
            .parse::<f64>()
            .ok()
            .filter(|w| w.is_finite() && *w > 0.0)
            .ok_or_else(|| InputError::new(path, "finger_w_um", "is not a positive width in um"))?;

        // axes in file order, which must be ascending and complete
        let axis = |column: usize| -> Vec<f64> {
            let mut values: Vec<f64> = Vec::new();
            for (_, row) in &rows {
                if !values.iter().any(|v| (v - row[column]).abs() <= SAME) {
                    values.push(row[column]);
                }
            }
            values.sort_by(f64::total_cmp);
            values
        };
        let (l, vgs, vds) = (axis(0), axis(1), axis(2));
        if l.len() < 2 || vgs.len() < 2 || vds.len() < 2 {
            return Err(InputError::new(path, "", "needs at least two values of each of L, VGS and VDS"));
        }
        let expected = l.len() * vgs.len() * vds.len();
        if rows.len() != expected {
            return Err(InputError::new(
                path,
                "",
                format!("has {} rows where a full grid of {} L x {} VGS x {} VDS has {expected}", rows.len(), l.len(), vgs.len(), vds.len()),
            ));
        }
        let mut points = Vec::with_capacity(expected);
        for (k, (number, row)) in rows.iter().enumerate() {
            let (il, ig, id) = (k / (vgs.len() * vds.len()), k / vds.len() % vgs.len(), k % vds.len());
            let on_grid = (row[0] - l[il]).abs() <= SAME && (row[1] - vgs[ig]).abs() <= SAME && (row[2] - vds[id]).abs() <= SAME;
            if !on_grid {
                return Err(InputError::new(
                    path,
                    format!("line {number}"),
                    format!("expected L {} VGS {} VDS {}: rows go by L, then VGS, then VDS, each rising", l[il], vgs[ig], vds[id]),
                ));
            }
            points.push(Point::from_slice(&row[3..]));
        }
        Ok(Table { path: path.to_path_buf(), device, corner, finger_w_um, l, vgs, vds, points, noise_runs: 0, noise_unscaled: 0 })
    }

    fn point(&self, il: usize, ig: usize, id: usize) -> &Point {
        &self.points[(il * self.vgs.len() + ig) * self.vds.len() + id]
    }

    /// Figures at (L in um, VGS, VDS), linear in 1/L, VGS and VDS, except the current
    /// density. That is a cubic between grid lines with the tabled slopes at both ends:
    /// along VDS the current with gds, and along VGS its logarithm with gm/ID, since it
    /// spans decades there. Along 1/L it is geometric. A grid point returns its row
    /// exactly; a point outside the grid is refused.
    pub fn at(&self, l: f64, vgs: f64, vds: f64) -> Result<Point, InputError> {
        let pl = reciprocal(&self.l, place(&self.path, &self.l, l, "l", "um")?, l);
        let pg = place(&self.path, &self.vgs, vgs, "vgs", "V")?;
        let pd = place(&self.path, &self.vds, vds, "vds", "V")?;
        let mut terms = Vec::new();
        for (il, wl) in weights(&pl) {
            for (ig, wg) in weights(&pg) {
                for (id, wd) in weights(&pd) {
                    terms.push((self.point(il, ig, id), wl * wg * wd));
                }
            }
        }
        if let [(point, _)] = terms.as_slice() {
            return Ok(**point);
        }
        let mut sum = [0.0; 9];
        for (point, weight) in &terms {
            let values = point.values();
            for k in 1..9 {
                sum[k] += weight * values[k];
            }
        }

        // the current from its slopes: along VDS with gds, along VGS as its logarithm
        // with gm/ID, then geometric along 1/L
        let mut log_current = 0.0;
        for (il, wl) in weights(&pl) {
            let at_gate = |ig: usize| -> (f64, f64) {
                match pd {
                    Place::At(id) => {
                        let point = self.point(il, ig, id);
                        (point.id_w, point.gm_id)
                    }
                    Place::Between(id, t) => {
                        let (low, high) = (self.point(il, ig, id), self.point(il, ig, id + 1));
                        let step = self.vds[id + 1] - self.vds[id];
                        let cubic = hermite(low.id_w, high.id_w, low.gds_id * low.id_w, high.gds_id * high.id_w, step, t);
                        // slopes far from the step between the ends can bend the cubic
                        // below zero, where its logarithm has no value
                        let linear = low.id_w + t * (high.id_w - low.id_w);
                        (if cubic > 0.0 { cubic } else { linear }, low.gm_id + t * (high.gm_id - low.gm_id))
                    }
                }
            };
            let log_at_l = match pg {
                Place::At(ig) => at_gate(ig).0.ln(),
                Place::Between(ig, t) => {
                    let ((low, low_slope), (high, high_slope)) = (at_gate(ig), at_gate(ig + 1));
                    hermite(low.ln(), high.ln(), low_slope, high_slope, self.vgs[ig + 1] - self.vgs[ig], t)
                }
            };
            log_current += wl * log_at_l;
        }
        sum[0] = log_current.exp();
        Ok(Point::from_slice(&sum))
    }

    /// Drain current in A of `width_um` of this device at (L, VGS, VDS).
    pub fn current(&self, width_um: f64, l: f64, vgs: f64, vds: f64) -> Result<f64, InputError> {
        Ok(width_um * self.at(l, vgs, vds)?.id_w)
    }

    /// Writes the table through a temporary file and a rename.
    pub fn save(&self, path: &Path, comments: &[String]) -> Result<(), InputError> {
        let mut text = String::new();
        for comment in comments {
            text.push_str(&format!("# {comment}\n"));
        }
        text.push_str(&format!("# device = {}\n# corner = {}\n# finger_w_um = {}\n", self.device, self.corner, self.finger_w_um));
        text.push_str(&COLUMNS.join(","));
        text.push('\n');
        for (il, l) in self.l.iter().enumerate() {
            for (ig, vgs) in self.vgs.iter().enumerate() {
                for (id, vds) in self.vds.iter().enumerate() {
                    let p = self.point(il, ig, id);
                    text.push_str(&format!("{l},{vgs},{vds}"));
                    for v in p.values() {
                        text.push_str(&format!(",{v:.9e}"));
                    }
                    text.push('\n');
                }
            }
        }
        let temporary = path.with_extension("csv.partial");
        std::fs::write(&temporary, text).map_err(|e| InputError::new(&temporary, "", format!("cannot write: {e}")))?;
        std::fs::rename(&temporary, path).map_err(|e| InputError::new(path, "", format!("cannot write: {e}")))
    }

    /// Builds the table of one device from the files that ngspice wrote for it, one a
    /// gate length: the sweeps with the columns of `SWEPT`, and the noise runs at a
    /// coarse grid of bias points with those of `NOISE`. `temp` is the corner's
    /// temperature in C.
    pub fn collect(
        files: &[PathBuf],
        noise_files: &[PathBuf],
        device: &str,
        corner: &str,
        noise: &NoiseModel,
        temp: f64,
    ) -> Result<Table, InputError> {
        let mut by_length: Vec<(f64, f64, Vec<(f64, f64, Point)>)> = Vec::new();
        for file in files {
            let (w, l, rows) = swept(file, noise)?;
            if by_length.iter().any(|(other, _, _)| (other - l).abs() <= SAME) {
                return Err(InputError::new(file, "l_um", format!("L = {l} um is swept twice")));
            }
            by_length.push((l, w, rows));
        }
        by_length.sort_by(|a, b| a.0.total_cmp(&b.0));
        let Some((_, finger_w, first)) = by_length.first() else {
            return Err(InputError::new(Path::new(device), "", "ngspice wrote no sweep for this device"));
        };
        let finger_w = *finger_w;
        let mut vgs: Vec<f64> = first.iter().map(|r| r.0).collect();
        let mut vds: Vec<f64> = first.iter().map(|r| r.1).collect();
        for axis in [&mut vgs, &mut vds] {
            axis.sort_by(f64::total_cmp);
            axis.dedup_by(|a, b| (*a - *b).abs() <= SAME);
        }
        let mut runs: Vec<(f64, PathBuf, Vec<(f64, f64, f64)>)> = Vec::new();
        for file in noise_files {
            let (l, rows) = noise_runs(file)?;
            if runs.iter().any(|(other, _, _)| (other - l).abs() <= SAME) {
                return Err(InputError::new(file, "l_um", format!("L = {l} um has noise runs twice")));
            }
            runs.push((l, file.clone(), rows));
        }
        let mut points = Vec::new();
        let mut unscaled = 0;
        for (l, w, rows) in &by_length {
            if (w - finger_w).abs() > SAME {
                return Err(InputError::new(Path::new(device), "w_um", format!("L = {l} um was swept at {w} um, not {finger_w} um")));
            }
            let mut grid: Vec<Option<Point>> = vec![None; vgs.len() * vds.len()];
            for (g, d, point) in rows {
                let ig = vgs.iter().position(|v| (v - g).abs() <= SAME);
                let id = vds.iter().position(|v| (v - d).abs() <= SAME);
                match (ig, id) {
                    (Some(ig), Some(id)) => {
                        if grid[ig * vds.len() + id].replace(*point).is_some() {
                            return Err(InputError::new(
                                Path::new(device),
                                "",
                                format!("L = {l} um gives VGS {g} V, VDS {d} V twice"),
                            ));
                        }
                    }
                    _ => return Err(InputError::new(Path::new(device), "", format!("L = {l} um has a point off the grid of the others"))),
                }
            }
            let mut grid = grid
                .into_iter()
                .map(|slot| {
                    slot.ok_or_else(|| InputError::new(Path::new(device), "", format!("L = {l} um misses points of the VGS x VDS grid")))
                })
                .collect::<Result<Vec<Point>, InputError>>()?;
            let (_, file, run) = runs
                .iter()
                .find(|(other, _, _)| (other - l).abs() <= SAME)
                .ok_or_else(|| InputError::new(Path::new(device), "", format!("L = {l} um has no noise runs")))?;
            unscaled += scale_noise(&mut grid, &vgs, &vds, *w, temp, run, file)?;
            points.extend(grid);
        }
        if let Some((l, file, _)) = runs.iter().find(|(l, _, _)| !by_length.iter().any(|b| (b.0 - l).abs() <= SAME)) {
            return Err(InputError::new(file, "l_um", format!("L = {l} um has noise runs but no sweep")));
        }
        Ok(Table {
            path: PathBuf::from(Table::file_name(device, corner)),
            device: device.to_string(),
            corner: corner.to_string(),
            finger_w_um: finger_w,
            l: by_length.iter().map(|b| b.0).collect(),
            vgs,
            vds,
            points,
            noise_runs: runs.iter().map(|r| r.2.len()).sum(),
            noise_unscaled: unscaled,
        })
    }
}

/// The data lines of a file that ngspice's wrdata wrote, with their line numbers, the
/// number of columns and the column of each wanted name. A header repeated by an
/// appended part is dropped.
fn data_lines(file: &Path, wanted: &[&'static str]) -> Result<(Vec<(usize, String)>, usize, BTreeMap<&'static str, usize>), InputError> {
    let text = std::fs::read_to_string(file).map_err(|e| InputError::new(file, "", format!("cannot read: {e}")))?;
    let mut lines = text.lines().enumerate().filter(|(_, l)| !l.trim().is_empty());
    let (_, header) = lines.next().ok_or_else(|| InputError::new(file, "", "is empty"))?;
    let names: Vec<&str> = header.split_whitespace().collect();
    let mut index = BTreeMap::new();
    for name in wanted {
        let at = names
            .iter()
            .position(|n| n == name)
            .ok_or_else(|| InputError::new(file, *name, "column missing from ngspice's output"))?;
        index.insert(*name, at);
    }
    let rows = lines.filter(|(_, l)| l.trim() != header.trim()).map(|(n, l)| (n + 1, l.to_string())).collect();
    Ok((rows, names.len(), index))
}

/// Columns that ngspice writes for each instance's noise runs.
const NOISE: &[&str] = &["vgs", "vds", "l_um", "sid"];

const BOLTZMANN: f64 = 1.380649e-23;

/// One instance's noise runs as ngspice's wrdata appended them, a header before each
/// row: L, and (VGS, VDS, S_id in A^2/Hz) at each run, S_id NaN where ngspice gave nan.
fn noise_runs(file: &Path) -> Result<(f64, Vec<(f64, f64, f64)>), InputError> {
    let (lines, width, index) = data_lines(file, NOISE)?;
    let mut rows = Vec::new();
    let mut length = None;
    for (number, line) in lines {
        // ngspice writes nan where its noise model fails; that is kept for S_id alone
        let fields: Vec<f64> = line
            .split_whitespace()
            .enumerate()
            .map(|(i, f)| match f.parse::<f64>() {
                Ok(v) if v.is_finite() => Some(v),
                _ if i == index["sid"] && f.trim_start_matches('-').eq_ignore_ascii_case("nan") => Some(f64::NAN),
                _ => None,
            })
            .collect::<Option<Vec<_>>>()
            .filter(|f| f.len() == width)
            .ok_or_else(|| InputError::new(file, format!("line {number}"), "is neither the header nor a row of numbers"))?;
        let v = |name: &str| fields[index[name]];
        let l = (v("l_um") * 1e4).round() / 1e4;
        if *length.get_or_insert(l) != l {
            return Err(InputError::new(file, format!("line {number}"), "changes L within one instance"));
        }
        let sid = v("sid");
        if sid.is_finite() && sid <= 0.0 {
            return Err(InputError::new(file, format!("line {number}"), "has no channel noise"));
        }
        let round = |x: f64| (x * 1e4).round() / 1e4;
        rows.push((round(v("vgs")), round(v("vds")), sid));
    }
    match length {
        Some(l) => Ok((l, rows)),
        None => Err(InputError::new(file, "", "has no rows")),
    }
}

/// Scales the formula's noise coefficient at one length to what ngspice's `.noise`
/// gave at a coarse grid of bias points, each on the sweep's grid: at those points the
/// table holds ngspice's figure, and between them the formula times the ratio,
/// bilinear in VGS and VDS. Where ngspice gave nan the ratio is 1, so the formula
/// stands alone. The coarse grid must be full and reach the sweep's edges. Returns the
/// number of runs that gave nan.
fn scale_noise(grid: &mut [Point], vgs: &[f64], vds: &[f64], w: f64, temp: f64, run: &[(f64, f64, f64)], file: &Path) -> Result<usize, InputError> {
    let axis = |pick: fn(&(f64, f64, f64)) -> f64| {
        let mut values: Vec<f64> = run.iter().map(pick).collect();
        values.sort_by(f64::total_cmp);
        values.dedup_by(|a, b| (*a - *b).abs() <= SAME);
        values
    };
    let (coarse_g, coarse_d) = (axis(|r| r.0), axis(|r| r.1));
    let reaches = |coarse: &[f64], fine: &[f64]| {
        coarse.len() >= 2 && (coarse[0] - fine[0]).abs() <= SAME && (coarse[coarse.len() - 1] - fine[fine.len() - 1]).abs() <= SAME
    };
    if !reaches(&coarse_g, vgs) || !reaches(&coarse_d, vds) {
        return Err(InputError::new(file, "", "the noise runs do not reach the edges of the sweep's VGS and VDS"));
    }
    let fine = |axis: &[f64], value: f64| axis.iter().position(|a| (a - value).abs() <= SAME);
    let kt4 = 4.0 * BOLTZMANN * (temp + 273.15);
    let mut ratio: Vec<Option<f64>> = vec![None; coarse_g.len() * coarse_d.len()];
    for (g, d, sid) in run {
        let (Some(ig), Some(id)) = (fine(vgs, *g), fine(vds, *d)) else {
            return Err(InputError::new(file, "", format!("the noise run at VGS {g} V, VDS {d} V is off the sweep's grid")));
        };
        let point = &grid[ig * vds.len() + id];
        let gm = point.gm_id * point.id_w * w;
        let formula = point.gamma;
        if gm <= 0.0 || formula <= 0.0 || !formula.is_finite() {
            return Err(InputError::new(file, "", format!("at VGS {g} V, VDS {d} V the formula gives no noise coefficient to scale")));
        }
        let slot = &mut ratio[fine(&coarse_g, *g).expect("on its axis") * coarse_d.len() + fine(&coarse_d, *d).expect("on its axis")];
        let scale = if sid.is_nan() { 1.0 } else { sid / (kt4 * gm) / formula };
        if slot.replace(scale).is_some() {
            return Err(InputError::new(file, "", format!("the noise run at VGS {g} V, VDS {d} V is given twice")));
        }
    }
    let ratio = ratio
        .into_iter()
        .collect::<Option<Vec<f64>>>()
        .ok_or_else(|| InputError::new(file, "", "the noise runs do not fill their VGS x VDS grid"))?;
    for (ig, g) in vgs.iter().enumerate() {
        for (id, d) in vds.iter().enumerate() {
            let mut r = 0.0;
            for (jg, wg) in weights(&place(file, &coarse_g, *g, "vgs", "V")?) {
                for (jd, wd) in weights(&place(file, &coarse_d, *d, "vds", "V")?) {
                    r += wg * wd * ratio[jg * coarse_d.len() + jd];
                }
            }
            grid[ig * vds.len() + id].gamma *= r;
        }
    }
    Ok(run.iter().filter(|r| r.2.is_nan()).count())
}

/// One instance's sweep as ngspice's wrdata appended it, a header before each part:
/// the finger width, L and the figures at each (VGS, VDS).
fn swept(file: &Path, noise: &NoiseModel) -> Result<(f64, f64, Vec<(f64, f64, Point)>), InputError> {
    let (lines, columns, index) = data_lines(file, SWEPT)?;
    let mut rows = Vec::new();
    let (mut width, mut length) = (None, None);
    for (number, line) in lines {
        let fields: Vec<f64> = line
            .split_whitespace()
            .map(|f| f.parse::<f64>().ok().filter(|v| v.is_finite()))
            .collect::<Option<Vec<_>>>()
            .filter(|f| f.len() == columns)
            .ok_or_else(|| InputError::new(file, format!("line {number}"), "is not a row of numbers"))?;
        let v = |name: &str| fields[index[name]];
        let (w, l) = (v("w_um"), v("l_um"));
        if *width.get_or_insert(w) != w || *length.get_or_insert(l) != l {
            return Err(InputError::new(file, format!("line {number}"), "changes W or L within one instance"));
        }
        let id = v("id").abs();
        if id <= 0.0 || w <= 0.0 {
            return Err(InputError::new(file, format!("line {number}"), "has no drain current"));
        }
        let (gm, gds, gmbs) = (v("gm"), v("gds"), v("gmbs"));
        let point = Point {
            id_w: id / w,
            gm_id: gm / id,
            gds_id: gds / id,
            gmbs_id: gmbs / id,
            vdseff: v("vdseff"),
            cgg_w: (v("cgg") + v("cgso") + v("cgdo") + v("cgbo")) / w,
            cgd_w: (v("cgdo") - v("cgd")) / w,
            cdd_w: (v("cdd") + v("cgdo") + v("capbd")) / w,
            gamma: noise.gamma(gm / id, gmbs / id, gds / id, v("vdseff")),
        };
        // ngspice writes the sweep values with float noise; the grid is on 0.1 mV
        let round = |x: f64| (x * 1e4).round() / 1e4;
        rows.push((round(v("vgs")), round(v("vds")), point));
    }
    match (width, length) {
        (Some(w), Some(l)) => Ok((w, (l * 1e4).round() / 1e4, rows)),
        _ => Err(InputError::new(file, "", "has no rows")),
    }
}

/// The input voltage at which an inverter's output equals its input, from the tables:
/// `n_width` um of NMOS and `p_width` um of PMOS, all at VGS = VDS, sharing one supply.
/// A diode-connected load of the same devices adds to the widths, because at that point
/// it carries the same bias.
pub fn trip_point(nmos: &Table, n_width: f64, pmos: &Table, p_width: f64, l: f64, vdd: f64) -> Result<f64, InputError> {
    let low = nmos.vgs[0].max(nmos.vds[0]).max(vdd - pmos.vgs[pmos.vgs.len() - 1]).max(vdd - pmos.vds[pmos.vds.len() - 1]);
    let high = nmos.vgs[nmos.vgs.len() - 1]
        .min(nmos.vds[nmos.vds.len() - 1])
        .min(vdd - pmos.vgs[0])
        .min(vdd - pmos.vds[0]);
    if low >= high {
        return Err(InputError::new(&nmos.path, "vdd", format!("{vdd} V leaves no input range inside both tables")));
    }
    let excess = |v: f64| -> Result<f64, InputError> {
        Ok(nmos.current(n_width, l, v, v)? - pmos.current(p_width, l, vdd - v, vdd - v)?)
    };
    let (mut below, mut above) = (low, high);
    if excess(below)? > 0.0 || excess(above)? < 0.0 {
        return Err(InputError::new(
            &nmos.path,
            "vdd",
            format!("the NMOS and PMOS currents do not cross between {low} and {high} V"),
        ));
    }
    for _ in 0..60 {
        let middle = 0.5 * (below + above);
        if excess(middle)? > 0.0 {
            above = middle;
        } else {
            below = middle;
        }
    }
    Ok(0.5 * (below + above))
}

/// The tables of every device that a kit tabulates, at one corner.
pub fn load_all(folder: &Path, tech: &Tech, corner: &str) -> Result<BTreeMap<String, Table>, InputError> {
    let mut tables = BTreeMap::new();
    for name in tech.device_names() {
        let device = tech.device(name).expect("listed");
        tables.insert(name.to_string(), Table::load(folder, device, corner)?);
    }
    Ok(tables)
}
