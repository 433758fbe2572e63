use std::path::{Path, PathBuf};
use std::process::ExitCode;

use clap::{Parser, Subcommand};

use ocaline_sizer::cells::{self, finger_array};
use ocaline_sizer::corners::CornerSet;
use ocaline_sizer::design::Design;
use ocaline_sizer::error::{Error, InputError};
use ocaline_sizer::gmid::{self, NoiseModel, Table};
use ocaline_sizer::model::{self, ModelFile};
use ocaline_sizer::sizer;
use ocaline_sizer::spec::Spec;
use ocaline_sizer::tech::Tech;
use ocaline_sizer::{bench, gds, lef, netlist};

#[derive(Parser)]
#[command(name = "ocaline-sizer", version, about = "Sizes, netlists and tiles shunt-feedback TIAs for SKY130")]
struct Cli {
    #[command(subcommand)]
    command: Command,
}

#[derive(Subcommand)]
enum Command {
    /// Draw each cell of a design into its own GDS file
    Layout {
        design: PathBuf,
        #[arg(long, default_value = "build/gds/cells")]
        out: PathBuf,
        /// folder that holds tech/KIT.toml
        #[arg(long, default_value = ".")]
        root: PathBuf,
    },
    /// Write a LEF abstract of each cell that `layout` draws
    Lef {
        design: PathBuf,
        #[arg(long, default_value = "build/lef")]
        out: PathBuf,
        #[arg(long, default_value = ".")]
        root: PathBuf,
    },
    /// Write each cell's schematic as a SPICE subcircuit
    Netlist {
        design: PathBuf,
        #[arg(long, default_value = "build/netlist")]
        out: PathBuf,
        #[arg(long, default_value = ".")]
        root: PathBuf,
    },
    /// Print the corner names of a signoff limits or configuration file
    Corners {
        file: PathBuf,
        #[arg(long, default_value = ".")]
        root: PathBuf,
    },
    /// Print the model includes, temperature and supply of one corner, for a bench
    Models {
        corner: String,
        #[arg(long, default_value = "signoff/tia_crossings.toml")]
        corners: PathBuf,
        #[arg(long, default_value = ".")]
        root: PathBuf,
    },
    /// Sweep every tabled device at one corner in ngspice and write its gm/ID tables
    Table {
        corner: String,
        #[arg(long, default_value = "signoff/tia_crossings.toml")]
        corners: PathBuf,
        #[arg(long, default_value = "benches/gmid/sweep.sp")]
        deck: PathBuf,
        #[arg(long, default_value = "build/tables")]
        out: PathBuf,
        #[arg(long, default_value = ".")]
        root: PathBuf,
    },
    /// Print a device's figures at one bias point, or at each point of a file, from its table
    Gmid {
        device: String,
        #[arg(long)]
        corner: String,
        /// gate length, um
        #[arg(long, required_unless_present = "points", conflicts_with = "points")]
        l: Option<f64>,
        /// gate-source voltage, V (source-gate for a PMOS)
        #[arg(long, required_unless_present = "points", conflicts_with = "points")]
        vgs: Option<f64>,
        /// drain-source voltage, V (source-drain for a PMOS)
        #[arg(long, required_unless_present = "points", conflicts_with = "points")]
        vds: Option<f64>,
        /// a file of points, one `L VGS VDS` a line; prints one CSV row of figures each
        #[arg(long)]
        points: Option<PathBuf>,
        #[arg(long, default_value = "sky130")]
        kit: String,
        #[arg(long, default_value = "build/tables")]
        tables: PathBuf,
        #[arg(long, default_value = ".")]
        root: PathBuf,
    },
    /// Print the small-signal model of a resistor-feedback stage and an inverter chain
    Model {
        file: PathBuf,
        /// print JSON for other programs
        #[arg(long)]
        json: bool,
        /// also give Z(j omega) at this frequency, Hz (repeatable)
        #[arg(long = "at")]
        at: Vec<f64>,
    },
    /// Size a block for a specification and write the proposal and its predictions
    Size {
        spec: PathBuf,
        #[arg(long, default_value = "build/tables")]
        tables: PathBuf,
        #[arg(long, default_value = "build/size")]
        out: PathBuf,
        #[arg(long, default_value = "benches")]
        benches: PathBuf,
        /// search threads and ngspice runs side by side; the machine's cores by default
        #[arg(long)]
        jobs: Option<usize>,
        #[arg(long, default_value = ".")]
        root: PathBuf,
    },
    /// Write the source and load capacitances of a spec as `.param` lines for the signoff benches
    Params {
        spec: PathBuf,
        #[arg(long)]
        out: PathBuf,
        #[arg(long, default_value = ".")]
        root: PathBuf,
    },
    /// Print a block's netlist and the `dut` subcircuit that the benches drive
    Dut {
        design: PathBuf,
        #[arg(long)]
        block: String,
        #[arg(long, default_value = ".")]
        root: PathBuf,
    },
    /// Print the model's figures and THD estimate of a design's block against a spec
    Predict {
        spec: PathBuf,
        design: PathBuf,
        #[arg(long, default_value = "build/tables")]
        tables: PathBuf,
        /// print the prediction file that `size` writes, not the report
        #[arg(long)]
        json: bool,
        #[arg(long, default_value = ".")]
        root: PathBuf,
    },
    /// Print the trip point of each stage of a design, from the tables
    Trip {
        design: PathBuf,
        #[arg(long)]
        corner: String,
        #[arg(long, default_value = "signoff/tia_crossings.toml")]
        corners: PathBuf,
        #[arg(long, default_value = "build/tables")]
        tables: PathBuf,
        #[arg(long, default_value = ".")]
        root: PathBuf,
    },
}

fn main() -> ExitCode {
    let cli = Cli::parse();
    if let Command::Size { spec, tables, out, benches, jobs, root } = &cli.command {
        let jobs = jobs.unwrap_or_else(|| std::thread::available_parallelism().map_or(1, |n| n.get()));
        return match run_size(spec, tables, out, benches, jobs, root) {
            Ok(status) => ExitCode::from(status),
            Err(e) => {
                eprintln!("ocaline-sizer: error: {e}");
                ExitCode::FAILURE
            }
        };
    }
    let result = match &cli.command {
        Command::Layout { design, out, root } => run_layout(design, out, root),
        Command::Lef { design, out, root } => run_lef(design, out, root),
        Command::Netlist { design, out, root } => run_netlist(design, out, root),
        Command::Corners { file, root } => run_corners(file, root),
        Command::Models { corner, corners, root } => run_models(corner, corners, root),
        Command::Table { corner, corners, deck, out, root } => run_table(corner, corners, deck, out, root),
        Command::Gmid { device, corner, l, vgs, vds, points, kit, tables, root } => {
            let bias = match (l, vgs, vds) {
                (Some(l), Some(vgs), Some(vds)) => Some((*l, *vgs, *vds)),
                _ => None,
            };
            run_gmid(device, corner, bias, points.as_deref(), kit, tables, root)
        }
        Command::Trip { design, corner, corners, tables, root } => run_trip(design, corner, corners, tables, root),
        Command::Dut { design, block, root } => Design::load(design, root).and_then(|d| bench::dut(&d, block)).map(|text| {
            print!("{text}");
            0
        }).map_err(Error::from),
        Command::Predict { spec, design, tables, json, root } => run_predict(spec, design, tables, *json, root),
        Command::Params { spec, out, root } => run_params(spec, out, root),
        Command::Model { file, json, at } => run_model(file, *json, at),
        Command::Size { .. } => unreachable!("handled above"),
    };
    match result {
        Ok(0) => ExitCode::SUCCESS,
        Ok(count) => {
            eprintln!("ocaline-sizer: wrote {count} files");
            ExitCode::SUCCESS
        }
        Err(e) => {
            eprintln!("ocaline-sizer: error: {e}");
            ExitCode::FAILURE
        }
    }
}

/// The kit's transistor models under PDK_ROOT, which the tables and the sizer read.
const FET_MODELS: &str = "sky130A/libs.tech/combined/continuous/models_fet.spice";

/// Exit statuses of `size`: a row of the specification is missed, or only our own
/// targets (the margin, the peaking target, the least damping) are
const UNMET: u8 = 3;
const OWN_TARGETS: u8 = 4;

/// Sizes one specification, and gives the exit status.
fn run_size(spec_path: &Path, tables: &Path, out: &Path, benches: &Path, jobs: usize, root: &Path) -> Result<u8, Error> {
    let started = std::time::Instant::now();
    let spec = Spec::load(spec_path, root)?;
    let tables = sizer::Tables::load(&spec, tables)?;
    let pdk_root = pdk_root(spec_path)?;
    let sizer::Grid { points, notes } = sizer::grid(&spec, &pdk_root.join(FET_MODELS))?;
    for note in &notes {
        println!("size: {note}");
    }
    let (ranked, accepted, turned_away) = sizer::search(&spec, &tables, &points, jobs);
    let searched = started.elapsed().as_secs_f64();
    println!(
        "size: {} judged at {}, {} in {searched:.1} s on {}",
        counted(points.len(), "point"),
        spec.accept.join(", "),
        if accepted { format!("{} accepted by the model", ranked.len()) } else { "none accepted by the model".to_string() },
        counted(jobs, "thread")
    );

    if !turned_away.is_empty() {
        let counts: Vec<String> = turned_away.iter().map(|(row, count)| format!("{row} {count}")).collect();
        println!("size: the row that turned each other point away first: {}", counts.join(", "));
    }

    // the few best are confirmed in ngspice, in rank order, until one meets every row;
    // a point whose THD estimate misses by more than the estimate's error is not run
    let run = out.join("run").join(&spec.block);
    make_folder(&run)?;
    let mut chosen = (ranked[0].index, Vec::new());
    let accept: Vec<&ocaline_sizer::corners::Corner> = spec.corners.iter().filter(|c| spec.accept.contains(&c.name)).collect();
    let (mut confirmed, mut screens, mut runs, mut estimated_away) = (0, 0, 0, 0);
    // with no point accepted, the best one is still confirmed when it misses only our
    // own targets, because its exit status then says that every limit is met
    let candidates = if accepted {
        &ranked[..]
    } else {
        let (_, misses) = sizer::judge(&spec, &tables, &points[ranked[0].index], &accept, 0.0, false);
        if misses.iter().all(|m| m.own) {
            println!("size: the best point misses only our own targets in the model, so it is confirmed in ngspice");
            &ranked[..1]
        } else {
            println!("size: the best point misses in the model, so it is written unconfirmed in ngspice");
            &ranked[..0]
        }
    };
    if !candidates.is_empty() {
        let mut best_miss = f64::INFINITY;
        for (place, candidate) in candidates.iter().enumerate() {
            if confirmed == spec.search.confirm {
                break;
            }
            let proposal = &points[candidate.index];
            let (mut predictions, _) = sizer::judge(&spec, &tables, proposal, &accept, 0.0, false);
            // a point without an estimate goes to ngspice as it would have before
            if let Err(reason) = sizer::estimate_rows(&spec, &tables, proposal, &mut predictions) {
                println!("size: point {} of the ranking has no THD estimate ({reason}), so ngspice decides", place + 1);
            }
            if let Some(worst) = sizer::estimated_worst(&spec, &predictions).filter(|m| m.miss > sizer::THD_ERROR) {
                estimated_away += 1;
                println!(
                    "size: point {} of the ranking, {:.1} uA, turned away by its THD estimate of {:.3} % at {} and {} uA, {:.1} % outside",
                    place + 1,
                    candidate.supply * 1e6,
                    worst.value,
                    worst.corner,
                    (worst.idc * 1e6).round(),
                    worst.miss * 100.0
                );
                continue;
            }
            confirmed += 1;
            let folder = run.join(format!("point{}", place + 1));
            let netlist = block_netlist(&spec, proposal, &folder.with_extension("toml"), root)?;
            let (conditions, screen) = sizer::conditions(&spec, &predictions);
            // a point that fails the screen is not run further
            let mut transients = sizer::confirm(&spec, &netlist, &conditions[..screen], &folder, benches, &pdk_root, jobs)?;
            screens += screen;
            let screened = transients.iter().all(|t| t.miss(spec.margin) <= 0.0);
            if screened {
                transients.extend(sizer::confirm(&spec, &netlist, &conditions[screen..], &folder, benches, &pdk_root, jobs)?);
            }
            runs += transients.len();
            // a run that gave no figure stops the sizer, so it never reads as an unmet row
            if let Some(failed) = transients.iter().find(|t| t.value.is_err()) {
                let reason = failed.value.clone().err().unwrap_or_default();
                return Err(InputError::new(&failed.folder, "", format!("the {} run gave no figure: {reason}", failed.row.name)).into());
            }
            let miss = transients.iter().map(|t| t.miss(spec.margin)).fold(f64::NEG_INFINITY, f64::max);
            let verdict = match (transients.is_empty(), screened) {
                (true, _) => "with no transient row to confirm".to_string(),
                (false, true) if miss <= 0.0 => {
                    format!("confirmed in ngspice, every transient row met, the nearest {:.1} % inside its limit", -miss * 100.0)
                }
                (false, true) => format!("passed the screen, then missed a transient row in ngspice by {:.1} %", miss * 100.0),
                (false, false) => format!("failed the screen in ngspice, {:.1} % outside its limit", miss * 100.0),
            };
            println!("size: point {} of the ranking, {:.1} uA, {verdict}", place + 1, candidate.supply * 1e6);
            if miss < best_miss {
                best_miss = miss;
                chosen = (candidate.index, transients);
            }
            if miss <= 0.0 {
                break;
            }
        }
        println!(
            "size: the confirmation took {} over {}, {} of them THD screens, and the THD estimate turned away {}",
            counted(runs, "ngspice run"),
            counted(confirmed, "point"),
            screens,
            counted(estimated_away, "point")
        );
    }
    let (index, transients) = chosen;
    let proposal = &points[index];

    // the written point at every corner, with the model's own noise grid
    let all: Vec<&ocaline_sizer::corners::Corner> = spec.corners.iter().collect();
    let (mut predictions, misses) = sizer::judge(&spec, &tables, proposal, &all, 200.0, false);
    if let Err(reason) = sizer::estimate_rows(&spec, &tables, proposal, &mut predictions) {
        println!("size: the written point has no THD estimate ({reason})");
    }
    let mut binding: Vec<sizer::Miss> = misses.iter().filter(|m| spec.accept.contains(&m.corner)).cloned().collect();
    let crossing: Vec<sizer::Miss> = misses.iter().filter(|m| !spec.accept.contains(&m.corner)).cloned().collect();
    binding.extend(transients.iter().filter_map(|t| t.value.as_ref().ok().and_then(|&v| sizer::Miss::of(&spec, &t.row, &t.corner, t.idc, v))));
    binding.extend(sizer::unconfirmed(&spec, &transients, &predictions));

    let design_path = out.join(format!("{}.toml", spec.block));
    let json_path = out.join(format!("{}.json", spec.block));
    let mut text = sizer::report(&spec, proposal, &predictions, &transients, &binding);
    if !crossing.is_empty() {
        text += &format!("\ncorners outside {}, printed and not judged:\n", spec.accept.join(", "));
        for m in &crossing {
            text += &m.line();
        }
    }

    save(&design_path, &sizer::design_text(&spec, proposal))?;
    save(&json_path, &sizer::json(&spec, &design_path, &predictions, &transients))?;
    print!("\n{text}");
    let of_spec = binding.iter().filter(|m| !m.own).count();
    let (verdict, status) = match (of_spec, binding.len()) {
        (0, 0) => ("every row is met".to_string(), 0),
        (0, own) => (format!("every limit of the specification is met, {own} misses of our own targets, exit {OWN_TARGETS}"), OWN_TARGETS),
        (rows, _) => (format!("{rows} misses of the specification, exit {UNMET}"), UNMET),
    };
    println!("\nsize: wrote {} and {} in {:.1} s; {verdict}", design_path.display(), json_path.display(), started.elapsed().as_secs_f64());
    Ok(status)
}

fn run_predict(spec_path: &Path, design_path: &Path, tables: &Path, json: bool, root: &Path) -> Result<usize, Error> {
    let spec = Spec::load(spec_path, root)?;
    let tables = sizer::Tables::load(&spec, tables)?;
    let design = Design::load(design_path, root)?;
    let proposal = sizer::from_design(&spec, &design)?;
    let all: Vec<&ocaline_sizer::corners::Corner> = spec.corners.iter().collect();
    let (mut predictions, misses) = sizer::judge(&spec, &tables, &proposal, &all, 200.0, false);
    sizer::estimate_rows(&spec, &tables, &proposal, &mut predictions).map_err(|e| InputError::new(design_path, "", e))?;
    if json {
        print!("{}", sizer::json(&spec, design_path, &predictions, &[]));
    } else {
        let binding: Vec<sizer::Miss> = misses.into_iter().filter(|m| spec.accept.contains(&m.corner)).collect();
        print!("{}", sizer::report(&spec, &proposal, &predictions, &[], &binding));
    }
    Ok(0)
}

fn run_params(spec_path: &Path, out: &Path, root: &Path) -> Result<usize, Error> {
    let spec = Spec::load(spec_path, root)?;
    let text = format!(
        "* source and load of {}, written by ocaline-sizer params\n.param csource={:e} cload={:e}\n",
        spec_path.display(),
        spec.source_capacitance,
        spec.load_capacitance
    );
    save(out, &text)?;
    Ok(1)
}

/// The bench device of a proposal's block, through the design reader and the netlister.
fn block_netlist(spec: &Spec, proposal: &sizer::Proposal, path: &Path, root: &Path) -> Result<String, Error> {
    save(path, &sizer::design_text(spec, proposal))?;
    let design = Design::load(path, root)?;
    Ok(bench::dut(&design, &spec.block)?)
}

/// Writes into a folder that may not exist yet.
fn save(path: &Path, text: &str) -> Result<(), Error> {
    if let Some(folder) = path.parent() {
        make_folder(folder)?;
    }
    netlist::save(text, path)
}

fn make_folder(out: &Path) -> Result<(), Error> {
    std::fs::create_dir_all(out).map_err(|e| Error::Io(out.to_path_buf(), e))
}

fn run_layout(path: &Path, out: &Path, root: &Path) -> Result<usize, Error> {
    let design = Design::load(path, root)?;
    let drawn = cells::drawn(&design)?;
    let libraries: Vec<_> = drawn
        .iter()
        .map(|(name, cells)| (name, gds::library(&design.tech, name, &cells.iter().collect::<Vec<_>>())))
        .collect();
    for line in cells::undrawn(&design) {
        eprintln!("note: {line}");
    }
    make_folder(out)?;
    for (name, library) in &libraries {
        gds::save(library, &out.join(format!("{name}.gds")))?;
    }
    Ok(libraries.len())
}

/// Every abstract is made before the first is written, so a cell that has none leaves
/// no files from the others either.
fn run_lef(path: &Path, out: &Path, root: &Path) -> Result<usize, Error> {
    let design = Design::load(path, root)?;
    let mut libraries = Vec::new();
    for (name, cells) in cells::drawn(&design)? {
        let file = out.join(format!("{name}.lef"));
        let block = lef::block(&cells).map_err(|e| InputError::new(path, "", e.to_string()))?;
        libraries.push((file, lef::library(block)));
    }
    for line in cells::undrawn(&design) {
        eprintln!("note: {line}");
    }
    make_folder(out)?;
    for (file, library) in &libraries {
        lef::save(library, file)?;
    }
    Ok(libraries.len())
}

fn run_netlist(path: &Path, out: &Path, root: &Path) -> Result<usize, Error> {
    let design = Design::load(path, root)?;
    let mut texts = netlist::design_netlists(&design);
    if let Some(values) = netlist::design_values(&design) {
        let stem = path.file_stem().unwrap_or_default().to_string_lossy();
        texts.push((format!("{stem}_values"), values));
    }
    make_folder(out)?;
    for (name, text) in &texts {
        netlist::save(text, &out.join(format!("{name}.spice")))?;
    }
    Ok(texts.len())
}

fn run_corners(file: &Path, root: &Path) -> Result<usize, Error> {
    let set = CornerSet::load(file, root)?;
    for name in set.names() {
        println!("{name}");
    }
    Ok(0)
}

fn run_models(corner: &str, corners: &Path, root: &Path) -> Result<usize, Error> {
    let set = CornerSet::load(corners, root)?;
    print!("{}", set.corner(corners, corner)?.model_header(&pdk_root(corners)?));
    Ok(0)
}

fn pdk_root(file: &Path) -> Result<PathBuf, Error> {
    Ok(std::env::var_os("PDK_ROOT")
        .map(PathBuf::from)
        .ok_or_else(|| InputError::new(file, "", "PDK_ROOT is not set, so the kit's models cannot be found"))?)
}

fn run_table(corner: &str, corners: &Path, deck: &Path, out: &Path, root: &Path) -> Result<usize, Error> {
    let set = CornerSet::load(corners, root)?;
    let tech = Tech::for_kit(root, &set.kit, corners)?;
    let found = set.corner(corners, corner)?;
    let pdk_root = pdk_root(corners)?;
    let models = pdk_root.join(FET_MODELS);
    let deck_text = std::fs::read_to_string(deck).map_err(|e| Error::Io(deck.to_path_buf(), e))?;

    // the run folder holds the deck, the corner's models and the drawn junctions
    let run = out.join("run").join(corner);
    if run.exists() {
        std::fs::remove_dir_all(&run).map_err(|e| Error::Io(run.clone(), e))?;
    }
    make_folder(&run)?;
    let write = |name: &str, text: &str| std::fs::write(run.join(name), text).map_err(|e| Error::Io(run.join(name), e));
    write("sweep.sp", &deck_text)?;
    write("corner.spice", &found.model_header(&pdk_root))?;
    write(".spiceinit", "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")?;
    let mut instances = String::from("* one finger of each tabled device at each tabled length, um, written by ocaline-sizer table\n");
    for name in tech.device_names() {
        let device = tech.device(name).expect("listed");
        let bins = gmid::length_bins(&models, &device.model, device.table_w)?;
        let lengths = gmid::table_lengths(device, &bins, tech.grid, &models)?;
        let junction = finger_array::junction(&tech, device.polarity, device.table_w);
        instances.push_str(&gmid::instances(device, &lengths, (junction.area, junction.perimeter)));
    }
    write("devices.spice", &instances)?;

    let log = run.join("sweep.log");
    let log_file = std::fs::File::create(&log).map_err(|e| Error::Io(log.clone(), e))?;
    let status = std::process::Command::new("ngspice")
        .args(["-b", "sweep.sp"])
        .current_dir(&run)
        .env("OMP_NUM_THREADS", "1")
        .stdout(log_file.try_clone().map_err(|e| Error::Io(log.clone(), e))?)
        .stderr(log_file)
        .status()
        .map_err(|e| InputError::new(deck, "", format!("cannot run ngspice: {e}")))?;
    let log_text = std::fs::read_to_string(&log).map_err(|e| Error::Io(log.clone(), e))?;
    let error_line = log_text.lines().find(|l| l.to_ascii_lowercase().contains("error"));
    if !status.success() || error_line.is_some() {
        return Err(InputError::new(
            &log,
            "",
            format!("ngspice failed on {} at {corner}: {}", deck.display(), error_line.unwrap_or("non-zero exit")),
        )
        .into());
    }

    let mut written = 0;
    for name in tech.device_names() {
        let device = tech.device(name).expect("listed");
        let noise = NoiseModel::read(&models, &device.model)?;
        let sweeps = outputs(&run, &format!("{name}_"))?;
        let noises = outputs(&run, &format!("noise_{name}_"))?;
        if sweeps.is_empty() || noises.is_empty() {
            return Err(InputError::new(deck, "", format!("the deck wrote no sweep or no noise runs of {name}")).into());
        }
        let table = Table::collect(&sweeps, &noises, name, corner, &noise, found.temp)?;
        let comments = [
            format!("gm/ID table of {name} at {corner}, written by ocaline-sizer table from {}", deck.display()),
            format!(
                "gamma: the noise formula of tnoiMod 1 with rnoia {} and rnoib {}, scaled at each length to ngspice .noise at a coarse grid of bias points",
                noise.rnoia, noise.rnoib
            ),
            format!(
                "gamma: {} of the {} noise runs gave nan, and there the formula stands unscaled",
                table.noise_unscaled, table.noise_runs
            ),
        ];
        table.save(&out.join(Table::file_name(name, corner)), &comments)?;
        for file in sweeps.iter().chain(&noises) {
            std::fs::remove_file(file).map_err(|e| Error::Io(file.clone(), e))?;
        }
        written += 1;
    }
    Ok(written)
}

/// The .dat files that ngspice wrote in `run` whose names start with `prefix` and go
/// on with an instance number.
fn outputs(run: &Path, prefix: &str) -> Result<Vec<PathBuf>, Error> {
    let mut files: Vec<PathBuf> = std::fs::read_dir(run)
        .map_err(|e| Error::Io(run.to_path_buf(), e))?
        .filter_map(|entry| entry.ok().map(|e| e.path()))
        .filter(|p| {
            let file = p.file_name().and_then(|f| f.to_str()).unwrap_or("");
            file.strip_prefix(prefix)
                .and_then(|rest| rest.strip_suffix(".dat"))
                .is_some_and(|k| !k.is_empty() && k.bytes().all(|b| b.is_ascii_digit()))
        })
        .collect();
    files.sort();
    Ok(files)
}

fn run_gmid(
    device: &str,
    corner: &str,
    bias: Option<(f64, f64, f64)>,
    points: Option<&Path>,
    kit: &str,
    tables: &Path,
    root: &Path,
) -> Result<usize, Error> {
    let tech = Tech::for_kit(root, kit, Path::new("--kit"))?;
    let found = tech.device(device).ok_or_else(|| {
        InputError::new(Path::new("--device"), "device", format!("unknown device '{device}' for kit {kit}: known are {}", tech.device_names().join(", ")))
    })?;
    let table = Table::load(tables, found, corner)?;
    match (bias, points) {
        (Some((l, vgs, vds)), _) => print!("{}", table.at(l, vgs, vds)?.report()),
        (None, Some(path)) => {
            // every point is looked up before anything is printed
            let text = std::fs::read_to_string(path).map_err(|e| Error::Io(path.to_path_buf(), e))?;
            let mut rows = vec![gmid::COLUMNS.join(",")];
            for (index, line) in text.lines().enumerate() {
                if line.trim().is_empty() || line.trim_start().starts_with('#') {
                    continue;
                }
                let values: Vec<f64> = line.split_whitespace().filter_map(|v| v.parse::<f64>().ok()).collect();
                if values.len() != 3 || line.split_whitespace().count() != 3 {
                    return Err(InputError::new(path, format!("line {}", index + 1), "is not three numbers, L VGS VDS").into());
                }
                let point = table.at(values[0], values[1], values[2]).map_err(|e| {
                    InputError::new(path, format!("line {}", index + 1), format!("{} {}", e.key, e.message))
                })?;
                let figures: Vec<String> = point.values().iter().map(|v| format!("{v:.10e}")).collect();
                rows.push(format!("{},{},{},{}", values[0], values[1], values[2], figures.join(",")));
            }
            println!("{}", rows.join("\n"));
        }
        (None, None) => return Err(InputError::new(Path::new("--points"), "", "give --l, --vgs and --vds, or --points").into()),
    }
    Ok(0)
}

fn run_trip(path: &Path, corner: &str, corners: &Path, tables: &Path, root: &Path) -> Result<usize, Error> {
    let design = Design::load(path, root)?;
    let set = CornerSet::load(corners, root)?;
    let found = set.corner(corners, corner)?;
    if design.stages.is_empty() {
        return Err(InputError::new(path, "stage", "the design has no stage").into());
    }
    for stage in &design.stages {
        let nmos = Table::load(tables, &stage.driver_n.device, corner)?;
        let pmos = Table::load(tables, &stage.driver_p.device, corner)?;
        let width = |a: &ocaline_sizer::design::Array| (a.w * a.nf) as f64 / 1000.0;
        let trip = gmid::trip_point(
            &nmos,
            width(&stage.driver_n) + width(&stage.load_n),
            &pmos,
            width(&stage.driver_p) + width(&stage.load_p),
            stage.driver_n.l as f64 / 1000.0,
            found.vdd,
        )?;
        println!("{}.trip_mv = {:.3}", stage.name, trip * 1000.0);
    }
    Ok(0)
}

fn run_model(path: &Path, json: bool, frequencies: &[f64]) -> Result<usize, Error> {
    if let Some(bad) = frequencies.iter().find(|f| !(f.is_finite() && **f > 0.0)) {
        return Err(InputError::new(Path::new("--at"), "", format!("a frequency must be above zero, not {bad}")).into());
    }
    let file = ModelFile::load(path)?;
    let failed = |section: &str, e: model::ModelError| InputError::new(path, section, e.to_string());
    let stage = file.stage.as_ref().map(|s| (s, s.figures()));
    let chain = match &file.chain {
        Some(c) => Some(c.figures(frequencies).map_err(|e| failed("chain", e))?),
        None => None,
    };
    if json {
        print!("{}", model::json(path, stage.as_ref().map(|(p, f)| (*p, f)), chain.as_ref(), frequencies));
    } else {
        print!("{}", model::report(stage.as_ref().map(|(_, f)| f), chain.as_ref()));
    }
    Ok(0)
}

/// "1 point", "2 points"
fn counted(count: usize, noun: &str) -> String {
    format!("{count} {noun}{}", if count == 1 { "" } else { "s" })
}
