use std::path::Path;

use crate::corners::Corner;
use crate::spec::{Figure, Row, Spec};

use super::distortion::estimated_misses;
use super::judge::Miss;
use super::predict::Prediction;

/// A transient row at one corner and photocurrent.
#[derive(Debug, Clone)]
pub struct Condition {
    pub row: Row,
    pub corner: Corner,
    pub idc: f64,
}

/// The transient runs that confirm a proposal: every transient row at every accepted
/// corner and each of its photocurrents, except that the step response runs only at
/// the photocurrent where the model's poles are least damped, which the model already
/// holds at the others. The first run is the screen: THD where the estimate is
/// greatest, or without estimates at the first photocurrent of its row, at the
/// accepted corner of least supply and, among those, of greatest R_F, where the output
/// swings furthest with the least headroom. The count of screen runs, 0 or 1, is
/// returned beside the list.
pub fn conditions(spec: &Spec, predictions: &[Prediction]) -> (Vec<Condition>, usize) {
    let accepted: Vec<&Corner> = spec.corners.iter().filter(|c| spec.accept.contains(&c.name)).collect();
    let of = |corner: &Corner, idc: f64| predictions.iter().find(|p| p.corner == corner.name && p.idc == idc);
    let mut list = Vec::new();
    let mut screen = None;
    for row in spec.rows.iter().filter(|r| r.figure.transient()) {
        for corner in &accepted {
            let condition = |idc: f64| Condition { row: row.clone(), corner: (*corner).clone(), idc };
            if row.figure == Figure::Ring {
                let least = row
                    .idc
                    .iter()
                    .filter_map(|&idc| of(corner, idc).map(|p| (idc, p.least_damping)))
                    .min_by(|a, b| a.1.total_cmp(&b.1));
                list.push(condition(least.map_or(row.idc[0], |(idc, _)| idc)));
                continue;
            }
            let r_f = of(corner, row.idc[0]).map_or(0.0, |p| p.r_f);
            let better = match screen {
                None => true,
                Some((_, vdd, best_r_f)) => corner.vdd < vdd || (corner.vdd == vdd && r_f > best_r_f),
            };
            if better {
                screen = Some((list.len(), corner.vdd, r_f));
            }
            list.extend(row.idc.iter().map(|&idc| condition(idc)));
        }
    }
    let estimated = list
        .iter()
        .enumerate()
        .filter(|(_, c)| c.row.figure == Figure::Thd)
        .filter_map(|(index, c)| of(&c.corner, c.idc).and_then(|p| p.thd_estimate).map(|v| (index, v)))
        .max_by(|a, b| a.1.total_cmp(&b.1).then(b.0.cmp(&a.0)));
    if let Some((index, _)) = estimated {
        screen = Some((index, 0.0, 0.0));
    }
    match screen {
        Some((index, _, _)) => {
            let first = list.remove(index);
            list.insert(0, first);
            (list, 1)
        }
        None => (list, 0),
    }
}

/// One transient run of a confirmation.
#[derive(Debug, Clone)]
pub struct Transient {
    pub row: Row,
    pub corner: String,
    pub idc: f64,
    pub folder: std::path::PathBuf,
    /// the row's figure in SI units, or why the run gave none
    pub value: Result<f64, String>,
}

impl Transient {
    pub fn miss(&self, margin: f64) -> f64 {
        match &self.value {
            Ok(v) => self.row.miss(*v, margin),
            Err(_) => f64::INFINITY,
        }
    }
}

/// The values a bench takes from the specification and the condition.
pub fn params(spec: &Spec, idc: f64) -> String {
    format!(
        ".param idc={idc:e} csource={:e} cload={:e} cwire={:e}\n",
        spec.source_capacitance, spec.load_capacitance, spec.wiring_capacitance
    )
}

/// Runs the transient benches of every transient row at the accepted corners, each in
/// its own folder under `out`, side by side on `threads` ngspice runs of one thread.
#[allow(clippy::too_many_arguments)]
pub fn confirm(
    spec: &Spec,
    dut: &str,
    conditions: &[Condition],
    out: &Path,
    benches: &Path,
    pdk_root: &Path,
    threads: usize,
) -> Result<Vec<Transient>, crate::error::Error> {
    use crate::error::Error;
    let io = |path: &Path, e: std::io::Error| Error::Io(path.to_path_buf(), e);
    let correction = benches.join("rf_temperature.spice");
    let correction_text = std::fs::read_to_string(&correction).map_err(|e| io(&correction, e))?;

    let mut runs = Vec::new();
    for condition in conditions {
        let row = &condition.row;
        let (deck_name, figure) = match row.figure {
            Figure::Thd => ("thd.sp", "thd_pct"),
            _ => ("step.sp", "ring"),
        };
        let deck = benches.join("size").join(deck_name);
        let deck_text = std::fs::read_to_string(&deck).map_err(|e| io(&deck, e))?;
        let corner = &condition.corner;
        let idc = condition.idc;
        let folder = out.join(format!("{}_{}_{}na", figure, corner.name, (idc * 1e9).round() as i64));
        if folder.exists() {
            std::fs::remove_dir_all(&folder).map_err(|e| io(&folder, e))?;
        }
        std::fs::create_dir_all(&folder).map_err(|e| io(&folder, e))?;
        let write = |name: &str, text: &str| std::fs::write(folder.join(name), text).map_err(|e| io(&folder.join(name), e));
        write(deck_name, &deck_text)?;
        write("corner.spice", &corner.model_header(pdk_root))?;
        write("rf_temperature.spice", &correction_text)?;
        write("dut.spice", dut)?;
        write("params.spice", &params(spec, idc))?;
        write(".spiceinit", "set num_threads=1\nset ng_nomodcheck\n")?;
        runs.push((row.clone(), corner.name.clone(), idc, folder, deck_name, figure));
    }

    let threads = threads.max(1);
    let results: Vec<(usize, Result<f64, String>)> = std::thread::scope(|scope| {
        let workers: Vec<_> = (0..threads)
            .map(|worker| {
                let runs = &runs;
                scope.spawn(move || {
                    (worker..runs.len())
                        .step_by(threads)
                        .map(|i| {
                            let (row, _, _, folder, deck, figure) = &runs[i];
                            (i, run_bench(folder, deck, figure).map(|v| v * row.scale))
                        })
                        .collect::<Vec<_>>()
                })
            })
            .collect();
        workers.into_iter().flat_map(|w| w.join().expect("a bench thread panicked")).collect()
    });
    let mut transients: Vec<Transient> = runs
        .into_iter()
        .map(|(row, corner, idc, folder, _, _)| Transient { row, corner, idc, folder, value: Err("not run".into()) })
        .collect();
    for (index, value) in results {
        transients[index].value = value;
    }
    Ok(transients)
}

/// Runs one deck in its folder and reads `figure = value` from what it printed.
fn run_bench(folder: &Path, deck: &str, figure: &str) -> Result<f64, String> {
    let output = std::process::Command::new("ngspice")
        .args(["-b", deck])
        .current_dir(folder)
        .env("OMP_NUM_THREADS", "1")
        .output()
        .map_err(|e| format!("cannot run ngspice: {e}"))?;
    let text = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
    let log = folder.join(format!("{deck}.log"));
    std::fs::write(&log, &text).map_err(|e| format!("{}: {e}", log.display()))?;
    if !output.status.success() {
        return Err(format!("ngspice failed in {}", folder.display()));
    }
    if let Some(line) = text.lines().find(|l| l.to_ascii_lowercase().contains("error")) {
        return Err(format!("{}: {}", log.display(), line.trim()));
    }
    let mut found = None;
    for line in text.lines() {
        let Some((name, rest)) = line.split_once('=') else { continue };
        if name.trim() != figure {
            continue;
        }
        let value: f64 = rest
            .split_whitespace()
            .next()
            .and_then(|v| v.parse().ok())
            .ok_or_else(|| format!("{}: cannot read '{}'", log.display(), line.trim()))?;
        if found.is_some() {
            return Err(format!("{}: {figure} is printed twice", log.display()));
        }
        found = Some(value);
    }
    found.ok_or_else(|| format!("{}: no {figure} was printed", log.display()))
}

/// The misses of every transient row that ngspice gave no figure for: THD is judged by
/// its estimate where there is one, and any other row cannot be shown met.
pub fn unconfirmed(spec: &Spec, transients: &[Transient], predictions: &[Prediction]) -> Vec<Miss> {
    let mut misses = Vec::new();
    for row in spec.rows.iter().filter(|r| r.figure.transient()) {
        if transients.iter().any(|t| t.row.name == row.name && t.value.is_ok()) {
            continue;
        }
        let estimated = row.figure == Figure::Thd && predictions.iter().any(|p| p.thd_estimate.is_some());
        if estimated {
            misses.extend(estimated_misses(spec, predictions).into_iter().filter(|m| m.row == row.name));
        } else {
            misses.push(Miss {
                row: row.name.clone(),
                corner: spec.accept.join(", "),
                idc: f64::NAN,
                value: f64::NAN,
                unit: "not run in ngspice".to_string(),
                miss: f64::INFINITY,
                own: false,
            });
        }
    }
    misses
}
