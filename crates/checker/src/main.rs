//! umcheck: grade a student's (or any) netlist against a block's spec table,
//! or a class of them into a gradebook.
//!
//! Exit status, one netlist: 0 every binding row passes; 1 the grade is fail
//! (including a rejected netlist); 2 the checker itself could not run (no
//! kit, bad table).
//! A class (`--class`) or a merge (`--merge`): 0 the gradebook is written
//! with every submission graded (pass, fail or refused alike); 2 it could
//! not be written, or the checker could not grade some submission (its row
//! says why; a run again tries it again).

use clap::Parser;
use std::io::IsTerminal;
use std::path::PathBuf;
use std::process::ExitCode;

#[derive(Parser)]
#[command(about = "Grade a SPICE netlist against a spec table (specs/<block>.toml), or a class of them into a gradebook")]
struct Args {
    /// spec table, e.g. specs/ota5t.toml
    #[arg(long, required_unless_present = "merge")]
    spec: Option<PathBuf>,
    /// the netlist to grade; it must hold the table's subcircuit with its ports in order
    #[arg(required_unless_present_any = ["class", "merge"], conflicts_with_all = ["class", "merge"])]
    netlist: Option<PathBuf>,
    /// run folder (created); every simulation happens inside it
    #[arg(long, default_value = "build/check", conflicts_with_all = ["class", "merge"])]
    work: PathBuf,
    /// parallel ngspice processes (default: number of cores); for a class,
    /// in all, over the submissions graded side by side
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
    #[arg(long, conflicts_with_all = ["class", "merge"])]
    json: Option<PathBuf>,
    /// grade every netlist in this folder (and the folders below it) into
    /// a gradebook (--out); run again after an interruption, it grades only
    /// what has no stored result yet
    #[arg(long, requires = "out")]
    class: Option<PathBuf>,
    /// the gradebook's CSV (one row per submission); its JSON is written
    /// beside it (.json), its stored grades and run folders in <stem>.runs/
    #[arg(long)]
    out: Option<PathBuf>,
    /// grade only the I-th of N slices of the class (I from 0): the
    /// class's files I, I+N, I+2N, ... in name order
    #[arg(long, requires = "class")]
    shard: Option<String>,
    /// join the JSONs of every shard of a class into its one gradebook (--out)
    #[arg(long, num_args = 1.., requires = "out", conflicts_with_all = ["class", "spec"])]
    merge: Vec<PathBuf>,
}

fn main() -> ExitCode {
    let a = Args::parse();
    if !a.merge.is_empty() {
        return merge(&a);
    }
    let kit = match kit::Kit::locate() {
        Ok(k) => k,
        Err(e) => {
            eprintln!("{e}");
            return ExitCode::from(2);
        }
    };
    let spec_path = a.spec.clone().expect("clap requires --spec");
    let table = match spec::SpecTable::load(&spec_path) {
        Ok(t) => t,
        Err(e) => {
            eprintln!("error: {e:#}");
            return ExitCode::from(2);
        }
    };
    let how = if a.extracted { checker::Admit::Extracted } else { checker::Admit::KitDevices };
    let jobs = a.jobs.unwrap_or_else(sim::nproc).max(1);
    let mc = checker::McPlan { runs: a.mc_runs, seed: a.mc_seed, full_near_limit: true };
    if let Some(dir) = &a.class {
        return class(&a, &kit, &table, spec_path, dir, how, jobs, mc);
    }
    let netlist = a.netlist.clone().expect("clap requires the netlist");
    let (report, stats) = match checker::check_run_mc(&kit, &table, &netlist, how, &a.work, jobs, mc, sim::Purpose::Grade) {
        Ok(r) => r,
        Err(e) => {
            eprintln!("error: the checker could not run: {e:#}");
            return ExitCode::from(2);
        }
    };
    print!("{}", checker::table_text(&table, &report));
    // what the grade cost: on stderr, apart from the grade (which reads the
    // same on every rerun); the checker's share is this whole process's
    // (reading the kit and the table too)
    if let Some(mut st) = stats {
        st.checker_cpu_s = sim::self_cpu_s();
        eprintln!("cost: {}", st.summary());
    }
    if let Some(j) = &a.json {
        if let Err(e) = std::fs::write(j, serde_json::to_string_pretty(&report).unwrap_or_default()) {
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

#[allow(clippy::too_many_arguments)]
fn class(a: &Args, kit: &kit::Kit, table: &spec::SpecTable, spec_path: PathBuf, dir: &std::path::Path, how: checker::Admit, jobs: usize, mc: checker::McPlan) -> ExitCode {
    use checker::gradebook as gb;
    let out = a.out.clone().expect("clap requires --out");
    let shard = match a.shard.as_deref().map(gb::Shard::parse).transpose() {
        Ok(s) => s,
        Err(e) => {
            eprintln!("error: {e:#}");
            return ExitCode::from(2);
        }
    };
    let class = match gb::list_class(dir) {
        Ok(c) => c,
        Err(e) => {
            eprintln!("error: {e:#}");
            return ExitCode::from(2);
        }
    };
    if !class.left_out.is_empty() {
        eprintln!("gradebook: {} file(s) left out, not netlists by their name (listed in the JSON's left_out): {}", class.left_out.len(), class.left_out.iter().take(5).cloned().collect::<Vec<_>>().join(", "));
    }
    let setup = gb::Setup { kit, table_path: spec_path, table, how, mc, jobs, state: gb::state_dir_for(&out) };
    let tty = std::io::stderr().is_terminal();
    let t0 = std::time::Instant::now();
    let mut last = gb::Progress::default();
    let mut progress = |p: &gb::Progress| {
        last = p.clone();
        if tty {
            eprint!("\r{}", p.line());
        } else {
            eprintln!("{}", p.line());
        }
    };
    let g = gb::grade_class(&setup, &class, shard, &mut progress);
    if tty {
        eprintln!();
    }
    let g = match g {
        Ok(g) => g,
        Err(e) => {
            eprintln!("error: {e:#}");
            return ExitCode::from(2);
        }
    };
    if let Err(e) = gb::write(&g, &out) {
        eprintln!("error: {e:#}");
        return ExitCode::from(2);
    }
    // what the class cost (this run's grades only: stored ones cost nothing)
    let (own, kids) = (sim::self_cpu_s(), sim::children_cpu_s());
    let graded = last.done - last.stored;
    let per_min = if own + kids > 0.0 { 60.0 * graded as f64 / (own + kids) } else { 0.0 };
    eprintln!("cost: {:.3} core-s of ngspice, {:.3} core-s of the checker, {:.3} s wall, for this run's {graded} grade(s) ({} taken from earlier runs): {per_min:.1} grades per core-minute", kids, own, t0.elapsed().as_secs_f64(), last.stored);
    eprintln!("gradebook: {} and {}", out.display(), gb::json_path_for(&out).display());
    if g.summary.error > 0 {
        eprintln!("error: the checker could not grade {} submission(s): their rows say why; run again to try them again", g.summary.error);
        return ExitCode::from(2);
    }
    ExitCode::SUCCESS
}

fn merge(a: &Args) -> ExitCode {
    use checker::gradebook as gb;
    let out = a.out.clone().expect("clap requires --out");
    let mut parts = Vec::new();
    for p in &a.merge {
        match gb::read(p) {
            Ok(g) => parts.push(g),
            Err(e) => {
                eprintln!("error: {e:#}");
                return ExitCode::from(2);
            }
        }
    }
    let g = match gb::merge(&parts) {
        Ok(g) => g,
        Err(e) => {
            eprintln!("error: {e:#}");
            return ExitCode::from(2);
        }
    };
    if let Err(e) = gb::write(&g, &out) {
        eprintln!("error: {e:#}");
        return ExitCode::from(2);
    }
    eprintln!("gradebook: {} and {} ({} submissions: {} pass, {} fail, {} refused, {} errors)", out.display(), gb::json_path_for(&out).display(), g.summary.submissions, g.summary.pass, g.summary.fail, g.summary.refused, g.summary.error);
    if g.summary.error > 0 {
        return ExitCode::from(2);
    }
    ExitCode::SUCCESS
}
