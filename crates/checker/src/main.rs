//! umcheck: grade a student's (or any) netlist against a block's spec table.
//!
//! Exit status: 0 every binding row passes; 1 the grade is fail (including a
//! rejected netlist); 2 the checker itself could not run (no kit, bad table).

use clap::Parser;
use std::path::PathBuf;
use std::process::ExitCode;

#[derive(Parser)]
#[command(about = "Grade a SPICE netlist against a spec table (specs/<block>.toml)")]
struct Args {
    /// spec table, e.g. specs/ota5t.toml
    #[arg(long)]
    spec: PathBuf,
    /// the netlist to grade; it must hold the table's subcircuit with its ports in order
    netlist: PathBuf,
    /// run folder (created); every simulation happens inside it
    #[arg(long, default_value = "build/check")]
    work: PathBuf,
    /// parallel ngspice processes (default: number of cores)
    #[arg(long)]
    jobs: Option<usize>,
    /// Monte Carlo runs (default: the table's short count, and its full
    /// count where a graded figure lies near its limit)
    #[arg(long)]
    mc_runs: Option<u32>,
    /// the grading seed the course staff set: the Monte Carlo's draws are
    /// keyed by it instead of the table's mc_seed, and the grade says that
    /// it was set, never its value (default: the table's mc_seed)
    #[arg(long)]
    mc_seed: Option<u32>,
    /// the netlist was extracted from a layout: admit its parasitic R and C
    /// (a student's netlist holds the kit's devices only)
    #[arg(long)]
    extracted: bool,
    /// also write the grade as JSON here
    #[arg(long)]
    json: Option<PathBuf>,
}

fn main() -> ExitCode {
    let a = Args::parse();
    let kit = match kit::Kit::locate() {
        Ok(k) => k,
        Err(e) => {
            eprintln!("{e}");
            return ExitCode::from(2);
        }
    };
    let table = match spec::SpecTable::load(&a.spec) {
        Ok(t) => t,
        Err(e) => {
            eprintln!("error: {e:#}");
            return ExitCode::from(2);
        }
    };
    let how = if a.extracted { checker::Admit::Extracted } else { checker::Admit::KitDevices };
    let jobs = a.jobs.unwrap_or_else(|| std::thread::available_parallelism().map(|n| n.get()).unwrap_or(2));
    let (report, stats) = match checker::check_run_mc(&kit, &table, &a.netlist, how, &a.work, jobs, checker::McPlan { runs: a.mc_runs, seed: a.mc_seed, full_near_limit: true }, sim::Purpose::Grade) {
        Ok(r) => r,
        Err(e) => {
            eprintln!("error: the checker could not run: {e:#}");
            return ExitCode::from(2);
        }
    };
    print!("{}", checker::table_text(&table, &report));
    // what the grade cost: on stderr, apart from the grade (which reads the
    // same on every rerun)
    if let Some(st) = stats {
        eprintln!("cost: {}", st.summary());
    }
    if let Some(j) = a.json {
        if let Err(e) = std::fs::write(&j, serde_json::to_string_pretty(&report).unwrap_or_default()) {
            eprintln!("error: cannot write {}: {e}", j.display());
            return ExitCode::from(2);
        }
    }
    if report.pass() {
        ExitCode::SUCCESS
    } else {
        ExitCode::from(1)
    }
}
