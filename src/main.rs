use std::path::{Path, PathBuf};
use std::process::ExitCode;

use clap::{Parser, Subcommand};

use ocaline_sizer::design::Design;
use ocaline_sizer::error::Error;
use ocaline_sizer::cells::finger_array;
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
    let drawn: Vec<_> = design
        .arrays
        .iter()
        .map(|array| {
            let (cell, ring, _) = finger_array::layout(&design.tech, array);
            gds::library(&design.tech, &array.name, &[&cell, &ring])
        })
        .collect();
    make_folder(out)?;
    for (array, library) in design.arrays.iter().zip(&drawn) {
        gds::save(library, &out.join(format!("{}.gds", array.name)))?;
    }
    Ok(drawn.len())
}

fn run_netlist(path: &Path, out: &Path, root: &Path) -> Result<usize, Error> {
    let design = Design::load(path, root)?;
    let texts: Vec<_> = design.arrays.iter().map(finger_array::schematic).collect();
    make_folder(out)?;
    for (array, text) in design.arrays.iter().zip(&texts) {
        netlist::save(text, &out.join(format!("{}.spice", array.name)))?;
    }
    Ok(texts.len())
}
