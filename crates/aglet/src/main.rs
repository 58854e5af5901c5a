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
    };
    match result {
        Ok(()) => ExitCode::SUCCESS,
        Err(error) => {
            eprintln!("aglet: {error}");
            ExitCode::FAILURE
        }
    }
}
