//! umbench (`make bench`): what a grade costs, beside "the plain way".
//!
//! In one process and one after the other (so that neither's CPU mixes into
//! the other's), on the same netlist:
//! 1. one grade as umcheck makes it: admission, the DUT stored once, the
//!    benches the table's rows name (`sim::grade_run`), the grading;
//! 2. the plain way on the very decks the grade ran: one ngspice process per
//!    bench and corner (and the Monte Carlo bench), each loading the kit's
//!    full combined library for its section, with the same concurrency.
//!
//! It prints the processes of a grade, the ngspice and checker core-seconds
//! of the grade, those of the plain way and their ratio; the cost of each
//! bench; and the share of library loading in the grade's ngspice time
//! (measured with decks that only load a section's library). A benchmark
//! to read, not a test: nothing here passes or fails on seconds.

use clap::Parser;
use sim::{Bounds, Job};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::process::ExitCode;
use std::time::Instant;

#[derive(Parser)]
#[command(about = "Cost of one grade against the plain way (one process per bench and corner, full kit library)")]
struct Args {
    /// spec table
    #[arg(long, default_value = "specs/ota5t.toml")]
    spec: PathBuf,
    /// the netlist to grade
    #[arg(default_value = "build/ota5t/ota5t.spice")]
    netlist: PathBuf,
    /// work folder (cleared first)
    #[arg(long, default_value = "build/bench")]
    work: PathBuf,
    /// ngspice processes at once, for both ways
    #[arg(long, default_value_t = 4)]
    jobs: usize,
    /// the netlist was extracted from a layout (admit its parasitics)
    #[arg(long)]
    extracted: bool,
    /// leave out the plain way (it takes about a minute of CPU)
    #[arg(long)]
    no_plain: bool,
    /// how many times each library-load probe deck runs (its mean is used)
    #[arg(long, default_value_t = 5)]
    probes: usize,
}

fn main() -> ExitCode {
    match run(Args::parse()) {
        Ok(()) => ExitCode::SUCCESS,
        Err(e) => {
            eprintln!("error: {e:#}");
            ExitCode::from(2)
        }
    }
}

/// The `.lib` line of a deck: (path, section).
fn lib_of(deck: &str) -> Option<(String, String)> {
    deck.lines().find_map(|l| {
        let t = l.trim();
        if !t.to_ascii_lowercase().starts_with(".lib ") {
            return None;
        }
        let (p, s) = t[5..].trim().rsplit_once(char::is_whitespace)?;
        Some((p.trim().trim_matches('"').to_string(), s.trim().to_string()))
    })
}

fn ms(s: f64) -> String {
    format!("{:.1}", s * 1e3)
}

fn run(a: Args) -> anyhow::Result<()> {
    let kit = kit::Kit::locate()?;
    let table = spec::SpecTable::load(&a.spec)?;
    if a.work.exists() {
        std::fs::remove_dir_all(&a.work).map_err(|e| anyhow::anyhow!("cannot clear {}: {e}", a.work.display()))?;
    }
    std::fs::create_dir_all(&a.work)?;
    let work = a.work.canonicalize()?;
    let how = if a.extracted { checker::Admit::Extracted } else { checker::Admit::KitDevices };

    // 1. one grade, as umcheck makes it
    let gdir = work.join("grade");
    let t0 = Instant::now();
    let cpu0 = sim::self_cpu_s();
    let (report, stats) = checker::check_run(&kit, &table, &a.netlist, how, &gdir, a.jobs, None, sim::Purpose::Grade)?;
    if let Some(why) = &report.rejected {
        anyhow::bail!("the netlist is refused: {why}");
    }
    let st = stats.ok_or_else(|| anyhow::anyhow!("the grade made no run"))?;
    let (grades, checks) = (&report.grades, &report.checks);
    let measured = report.measured.clone().unwrap_or_default();
    let checker_cpu = sim::self_cpu_s() - cpu0;
    let grade_wall = t0.elapsed().as_secs_f64();
    let pass = report.pass();

    println!("make bench: a grade of {} against {} (--jobs {})", a.netlist.display(), a.spec.display(), a.jobs);
    println!();
    println!("grade (as umcheck):");
    println!("  processes per grade     {}", st.processes);
    println!("  ngspice core-s          {:.3}", st.ngspice_cpu_s);
    println!("  checker core-s          {:.3}  (admission and grading included; cut library {:.3} s wall)", checker_cpu, st.library_cut_s);
    println!("  grade core-s            {:.3}  ({:.2} s wall; {} of {} graded rows pass, {} cross-checks made)", st.ngspice_cpu_s + checker_cpu, grade_wall, grades.iter().filter(|g| g.pass).count(), grades.len(), checks.len());
    if !measured.errors.is_empty() {
        for e in &measured.errors {
            println!("  bench error: {e}");
        }
    }
    println!("  per bench (ngspice core-ms, peak MB):");
    let mut by_bench: BTreeMap<&str, Vec<String>> = BTreeMap::new();
    for b in &st.benches {
        by_bench.entry(b.bench.as_str()).or_default().push(format!("{} {} ({:.0})", b.corner, ms(b.cpu_s), b.max_rss_kb as f64 / 1024.0));
    }
    for (b, v) in &by_bench {
        println!("    {b:<12} {}", v.join(", "));
    }

    // library loading: a deck that loads only a section's library, against
    // one that loads nothing, each run alone
    let mut load: BTreeMap<String, f64> = BTreeMap::new();
    let probe_dir = work.join("probe");
    let mean = |deck: &str, dir: &Path| -> anyhow::Result<f64> {
        let mut s = 0.0;
        for _ in 0..a.probes.max(1) {
            let b = kit::ngspice::run_batch(dir, deck, &[])?;
            if !b.ok {
                anyhow::bail!("the probe deck in {} failed: {}", dir.display(), parse_tail(&b.log));
            }
            s += b.cpu_s;
        }
        Ok(s / a.probes.max(1) as f64)
    };
    let body = "R1 a 0 1k\nV1 a 0 1\n.control\nop\n.endc\n.end\n";
    let empty = mean(&format!("* nothing loaded\n{body}"), &probe_dir.join("empty"))?;
    let mut libs: BTreeMap<String, String> = BTreeMap::new();
    for b in &st.benches {
        let corner_dir = if b.corner == sim::MC { sim::MC.to_string() } else { b.corner.clone() };
        let deck = std::fs::read_to_string(gdir.join(&corner_dir).join(&b.bench).join("deck.cir"))?;
        if let Some((p, s)) = lib_of(&deck) {
            libs.insert(s, p);
        }
    }
    for (s, p) in &libs {
        let t = mean(&format!("* the library of section {s} only\n.lib \"{p}\" {s}\n{body}"), &probe_dir.join(s))?;
        load.insert(s.clone(), (t - empty).max(0.0));
    }
    let mut load_total = 0.0;
    for b in &st.benches {
        let corner_dir = if b.corner == sim::MC { sim::MC.to_string() } else { b.corner.clone() };
        let deck = std::fs::read_to_string(gdir.join(&corner_dir).join(&b.bench).join("deck.cir"))?;
        if let Some((_, s)) = lib_of(&deck) {
            load_total += load.get(&s).copied().unwrap_or(0.0);
        }
    }
    let shown: Vec<String> = load.iter().map(|(s, t)| format!("{s} {}", ms(*t))).collect();
    println!("  library load per process (core-ms): {}; a process that loads nothing: {}", shown.join(", "), ms(empty));
    println!(
        "  library loads: {} core-ms of {} core-ms of ngspice = {:.1} %; process starts {:.1} %",
        ms(load_total),
        ms(st.ngspice_cpu_s),
        100.0 * load_total / st.ngspice_cpu_s.max(1e-9),
        100.0 * empty * st.processes as f64 / st.ngspice_cpu_s.max(1e-9)
    );

    if a.no_plain {
        return Ok(());
    }
    // 2. the plain way: the same decks, the full library, one process each
    let full = kit.model_lib();
    let mut jobs = Vec::new();
    for b in &st.benches {
        let corner_dir = if b.corner == sim::MC { sim::MC.to_string() } else { b.corner.clone() };
        let deck = std::fs::read_to_string(gdir.join(&corner_dir).join(&b.bench).join("deck.cir"))?;
        let Some((_, section)) = lib_of(&deck) else { anyhow::bail!("{} {}: the deck has no .lib line", b.corner, b.bench) };
        let plain: String = deck
            .lines()
            .map(|l| if l.trim().to_ascii_lowercase().starts_with(".lib ") { format!(".lib \"{}\" {section}\n", full.display()) } else { format!("{l}\n") })
            .collect();
        jobs.push(Job { corner: b.corner.clone(), bench: b.bench.clone(), dir: work.join("plain").join(&corner_dir).join(&b.bench), deck: plain });
    }
    let t1 = Instant::now();
    let outs = sim::run_all(&jobs, a.jobs, &Bounds::DEFAULT);
    let plain_wall = t1.elapsed().as_secs_f64();
    let plain_cpu: f64 = outs.iter().map(|o| o.cpu_s).sum();
    // the figures must not move with the library
    let mut differ = Vec::new();
    for (j, o) in jobs.iter().zip(&outs) {
        let corner_dir = if j.corner == sim::MC { sim::MC.to_string() } else { j.corner.clone() };
        let log = std::fs::read_to_string(gdir.join(&corner_dir).join(&j.bench).join("ngspice.log")).unwrap_or_default();
        if let Some(f) = &o.failure {
            differ.push(format!("{} {}: the plain run failed: {f}", j.corner, j.bench));
        } else if sim::parse::results(&log) != o.results {
            differ.push(format!("{} {}", j.corner, j.bench));
        }
    }
    let grade_total = st.ngspice_cpu_s + checker_cpu;
    println!();
    println!("plain way (one ngspice process per bench and corner, full library {}):", full.display());
    println!("  processes               {}", jobs.len());
    println!("  ngspice core-s          {:.3}  ({:.2} s wall)", plain_cpu, plain_wall);
    println!();
    println!("ratio: the plain way costs {:.1} times the grade's core-seconds ({:.3} against {:.3})", plain_cpu / grade_total.max(1e-9), plain_cpu, grade_total);
    if differ.is_empty() {
        println!("figures: every bench printed the same results both ways");
    } else {
        println!("figures DIFFER between the ways: {}", differ.join("; "));
    }
    if !pass {
        println!("note: the grade is FAIL");
    }
    Ok(())
}

fn parse_tail(log: &str) -> String {
    log.lines().rev().take(3).collect::<Vec<_>>().join(" | ")
}
