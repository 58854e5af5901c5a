//! AGLET command line

use clap::{Parser, Subcommand};
use std::path::PathBuf;
use std::process::ExitCode;

#[derive(Parser)]
#[command(name = "aglet", about = "Register bit-slices for IHP SG13G2")]
struct Args {
    #[command(subcommand)]
    command: Command,
}

#[derive(Subcommand)]
enum Command {
    /// Rule table commands
    Rules {
        #[command(subcommand)]
        command: RulesCommand,
    },
    /// Draw cells into GDS and LEF
    Draw {
        /// Cells to draw; all when none is named
        cells: Vec<String>,
        #[arg(long, default_value = "rules/sg13g2.toml")]
        rules: PathBuf,
        #[arg(long, default_value = "template/slice.toml")]
        template: PathBuf,
        #[arg(long, default_value = "build")]
        out: PathBuf,
    },
    /// Stack slices into columns and write their GDS and block LEF
    Column {
        /// Column files; every one in the columns folder when none is named
        files: Vec<PathBuf>,
        #[arg(long, default_value = "columns")]
        columns: PathBuf,
        #[arg(long, default_value = "rules/sg13g2.toml")]
        rules: PathBuf,
        #[arg(long, default_value = "template/slice.toml")]
        template: PathBuf,
        #[arg(long, default_value = "build")]
        out: PathBuf,
    },
    /// Measure the master-slave flip-flop, the pulsed latch and a bit of the pulsed SIPO column beside the kit's flip-flop and write the comparison page
    Compare {
        /// Project cells to measure on their schematics in cells/, all of them when none is named
        #[arg(long, num_args = 0.., value_delimiter = ',', value_name = "CELL")]
        schematic: Option<Vec<String>>,
        #[arg(long, default_value = "signoff/aglet.limits.toml")]
        limits: PathBuf,
        #[arg(long, default_value = "build/extracted")]
        extracted: PathBuf,
        #[arg(long, default_value = "cells")]
        cells: PathBuf,
        /// LEF just drawn by `aglet draw` and `aglet column`, for the project cells' areas
        #[arg(long, default_value = "build/lef")]
        lef: PathBuf,
        /// Committed LEF views, for a cell that this build did not draw
        #[arg(long, default_value = "lef")]
        committed_lef: PathBuf,
        #[arg(long, default_value = "build/char/compare")]
        out: PathBuf,
        #[arg(long, default_value = "build/char/compare/compare.md")]
        report: PathBuf,
        #[arg(long, default_value = "signoff/pending")]
        pending: PathBuf,
    },
    /// Measure the pulse window of the pulsed latch, its least capture width and its race limit, at every corner
    Window {
        #[arg(long, default_value = "signoff/aglet.limits.toml")]
        limits: PathBuf,
        #[arg(long, default_value = "build/extracted")]
        extracted: PathBuf,
        #[arg(long, default_value = "build/char/window")]
        out: PathBuf,
        #[arg(long, default_value = "signoff/pending")]
        pending: PathBuf,
        /// ngspice runs at once
        #[arg(long, default_value_t = aglet_char::window::WORKERS)]
        jobs: usize,
    },
    /// Room between a bench's pulse width and the latch's window at the corner of a signoff run (a bench's post step)
    WindowRoom {
        /// Window table that `aglet window` wrote
        #[arg(long, default_value = "char/window.toml")]
        window: PathBuf,
        /// Run folder holding run.log, by default SIGNOFF_DIR as signoff sets it
        #[arg(long)]
        dir: Option<PathBuf>,
        /// Corner name, by default SIGNOFF_CORNER as signoff sets it
        #[arg(long)]
        corner: Option<String>,
    },
    /// Pulse bench of the pulsed SIPO column: width, height and P to PB skew at its first and last bit (a signoff command bench)
    PulseBench,
    /// Pulse width of the generator into eight latches by hand from its extracted loads, beside a simulation at the typical corner
    PulseHand {
        #[arg(long, default_value = "signoff/aglet.limits.toml")]
        limits: PathBuf,
        #[arg(long, default_value = "build/extracted")]
        extracted: PathBuf,
        #[arg(long, default_value = "build/char/pulse")]
        out: PathBuf,
    },
}

#[derive(Subcommand)]
enum RulesCommand {
    /// Draw each rule at its value and one grid step under it, run the kit's DRC on both, and compare with the kit's values
    Check {
        #[arg(long, default_value = "rules/sg13g2.toml")]
        rules: PathBuf,
        #[arg(long, default_value = "build/rules")]
        out: PathBuf,
        #[arg(long, default_value = "signoff/pending")]
        pending: PathBuf,
    },
}

fn main() -> ExitCode {
    let args = Args::parse();
    let result = match args.command {
        Command::Rules { command: RulesCommand::Check { rules, out, pending } } => aglet_cells::ruletest::check(&rules, &out, &pending),
        Command::Draw { cells, rules, template, out } => aglet_cells::draw::draw(&cells, &rules, &template, &out),
        Command::Column { files, columns, rules, template, out } => aglet_cells::column::column(&files, &columns, &rules, &template, &out),
        Command::Compare { schematic, limits, extracted, cells, lef, committed_lef, out, report, pending } => {
            let schematic_cells = match schematic {
                Some(named) if named.is_empty() => aglet_char::compare::PROJECT_CELLS.map(String::from).to_vec(),
                Some(named) => named,
                None => Vec::new(),
            };
            let command = std::iter::once("aglet".to_string()).chain(std::env::args().skip(1)).collect::<Vec<_>>().join(" ");
            let options =
                aglet_char::compare::Options { limits, extracted, schematics: cells, schematic_cells, lef, committed_lef, out, report, pending, command };
            aglet_char::compare::run(&options).map_err(|e| aglet_geom::Error::new(e.to_string()))
        }
        Command::Window { limits, extracted, out, pending, jobs } => {
            let command = std::iter::once("aglet".to_string()).chain(std::env::args().skip(1)).collect::<Vec<_>>().join(" ");
            let options = aglet_char::window::Options { limits, extracted, out, pending, jobs, command };
            aglet_char::window::run(&options).map_err(|e| aglet_geom::Error::new(e.to_string()))
        }
        Command::WindowRoom { window, dir, corner } => {
            let dir = dir.or_else(|| std::env::var_os("SIGNOFF_DIR").map(PathBuf::from));
            let corner = corner.or_else(|| std::env::var("SIGNOFF_CORNER").ok());
            match (dir, corner) {
                (Some(dir), Some(corner)) => {
                    aglet_char::room::run(&window, &dir, aglet_char::room::LATCH, &corner).map(|_| ()).map_err(|e| aglet_geom::Error::new(e.to_string()))
                }
                _ => Err(aglet_geom::Error::new("window-room needs --dir and --corner, or SIGNOFF_DIR and SIGNOFF_CORNER from a signoff run".to_string())),
            }
        }
        Command::PulseHand { limits, extracted, out } => {
            let options = aglet_char::pulse_hand::Options { limits, extracted, out };
            aglet_char::pulse_hand::run(&options).map(|_| ()).map_err(|e| aglet_geom::Error::new(e.to_string()))
        }
        Command::PulseBench => {
            let var = |name: &str| std::env::var(name).map_err(|_| aglet_geom::Error::new(format!("pulse-bench runs under signoff, which sets {name}")));
            let run = || -> Result<(), aglet_geom::Error> {
                let vdd: f64 = var("SIGNOFF_VDD")?.parse().map_err(|_| aglet_geom::Error::new("SIGNOFF_VDD is not a number".to_string()))?;
                let (header, netlist, dir) =
                    (PathBuf::from(var("SIGNOFF_HEADER")?), PathBuf::from(var("SIGNOFF_NETLIST")?), PathBuf::from(var("SIGNOFF_DIR")?));
                aglet_char::pulse::run(&header, &netlist, &dir, vdd).map(|_| ()).map_err(|e| aglet_geom::Error::new(e.to_string()))
            };
            run()
        }
    };
    match result {
        Ok(()) => ExitCode::SUCCESS,
        Err(error) => {
            eprintln!("aglet: {error}");
            ExitCode::FAILURE
        }
    }
}
