use std::path::{Path, PathBuf};
use std::process::ExitCode;

use clap::{Parser, Subcommand};

use ocaline_sizer::design::Design;
use ocaline_sizer::error::Error;
use ocaline_sizer::cells::{finger_array, stage};
use ocaline_sizer::{gds, netlist};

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
    /// Write each cell's schematic as a SPICE subcircuit
    Netlist {
        design: PathBuf,
        #[arg(long, default_value = "build/netlist")]
        out: PathBuf,
        #[arg(long, default_value = ".")]
        root: PathBuf,
    },
}

fn main() -> ExitCode {
    let cli = Cli::parse();
    let result = match &cli.command {
        Command::Layout { design, out, root } => run_layout(design, out, root),
        Command::Netlist { design, out, root } => run_netlist(design, out, root),
    };
    match result {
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

fn make_folder(out: &Path) -> Result<(), Error> {
    std::fs::create_dir_all(out).map_err(|e| Error::Io(out.to_path_buf(), e))
}

fn run_layout(path: &Path, out: &Path, root: &Path) -> Result<usize, Error> {
    let design = Design::load(path, root)?;
    let mut drawn: Vec<_> = design
        .arrays
        .iter()
        .map(|array| {
            let (cell, ring, _) = finger_array::layout(&design.tech, array);
            (array.name.clone(), gds::library(&design.tech, &array.name, &[&cell, &ring]))
        })
        .collect();
    for stage in &design.stages {
        let cells = stage::layout(&design.tech, stage);
        let refs: Vec<_> = cells.iter().collect();
        drawn.push((stage.name.clone(), gds::library(&design.tech, &stage.name, &refs)));
    }
    make_folder(out)?;
    for (name, library) in &drawn {
        gds::save(library, &out.join(format!("{name}.gds")))?;
    }
    Ok(drawn.len())
}

fn run_netlist(path: &Path, out: &Path, root: &Path) -> Result<usize, Error> {
    let design = Design::load(path, root)?;
    let mut texts: Vec<_> = design.arrays.iter().map(|a| (a.name.clone(), finger_array::schematic(a))).collect();
    texts.extend(design.stages.iter().map(|s| (s.name.clone(), stage::schematic(s))));
    make_folder(out)?;
    for (name, text) in &texts {
        netlist::save(text, &out.join(format!("{name}.spice")))?;
    }
    Ok(texts.len())
}
