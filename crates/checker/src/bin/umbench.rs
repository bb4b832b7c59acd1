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
    /// grade it this many times and give the least and the median cost
    /// (a busy machine's other work only ever adds to a run's CPU time)
    #[arg(long, default_value_t = 1)]
    repeat: usize,
    /// then grade this netlist against this table the same way (schematic,
    /// no plain way) and print the two grades' costs side by side: `make
    /// bench` puts lab 1 beside the spine
    #[arg(long, num_args = 2, value_names = ["SPEC", "NETLIST"])]
    beside: Vec<PathBuf>,
}

/// One grade as umcheck makes it, `repeat` times in folders of their own:
/// the last run's report and stats, and each run's (ngspice, checker,
/// wall) seconds.
fn grades(kit: &kit::Kit, table: &spec::SpecTable, netlist: &Path, how: checker::Admit, dir: &Path, jobs: usize, repeat: usize) -> anyhow::Result<(checker::Report, sim::RunStats, Vec<(f64, f64, f64)>)> {
    let mut costs = Vec::new();
    let mut last = None;
    for i in 0..repeat.max(1) {
        let t0 = Instant::now();
        let cpu0 = sim::self_cpu_s();
        let (report, stats) = checker::check_run(kit, table, netlist, how, &dir.join(format!("run{i}")), jobs, None, sim::Purpose::Grade)?;
        if let Some(why) = &report.rejected {
            anyhow::bail!("the netlist is refused: {why}");
        }
        let st = stats.ok_or_else(|| anyhow::anyhow!("the grade made no run"))?;
        costs.push((st.ngspice_cpu_s, sim::self_cpu_s() - cpu0, t0.elapsed().as_secs_f64()));
        last = Some((report, st));
    }
    let (r, st) = last.expect("at least one grade");
    Ok((r, st, costs))
}

/// The least and the median of the grades' core-seconds (ngspice +
/// checker).
fn least_and_median(costs: &[(f64, f64, f64)]) -> (f64, f64) {
    let mut t: Vec<f64> = costs.iter().map(|c| c.0 + c.1).collect();
    t.sort_by(f64::total_cmp);
    (t[0], t[t.len() / 2])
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

    // 1. one grade, as umcheck makes it (`repeat` times)
    let gdir = work.join("grade_runs");
    let (report, st, costs) = grades(&kit, &table, &a.netlist, how, &gdir, a.jobs, a.repeat)?;
    let gdir = gdir.join(format!("run{}", costs.len() - 1));
    let (grades_, checks) = (&report.grades, &report.checks);
    let measured = report.measured.clone().unwrap_or_default();
    let (_, checker_cpu, grade_wall) = *costs.last().expect("a grade");
    let pass = report.pass();

    println!("make bench: a grade of {} against {} (--jobs {})", a.netlist.display(), a.spec.display(), a.jobs);
    println!();
    println!("grade (as umcheck):");
    println!("  processes per grade     {}", st.processes);
    println!("  ngspice core-s          {:.3}", st.ngspice_cpu_s);
    println!("  checker core-s          {:.3}  (admission and grading included; cut library {:.3} s wall; the grade's own count: {:.3})", checker_cpu, st.library_cut_s, st.checker_cpu_s);
    println!("  grade core-s            {:.3}  ({:.2} s wall; {} of {} graded rows pass, {} cross-checks made)", st.ngspice_cpu_s + checker_cpu, grade_wall, grades_.iter().filter(|g| g.pass).count(), grades_.len(), checks.len());
    let (least, median) = least_and_median(&costs);
    if costs.len() > 1 {
        println!("  over {} grades          least {least:.3} core-s, median {median:.3}", costs.len());
    }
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

    if let [spec2, net2] = a.beside.as_slice() {
        let t2 = spec::SpecTable::load(spec2)?;
        let (r2, st2, c2) = grades(&kit, &t2, net2, checker::Admit::KitDevices, &work.join("beside"), a.jobs, a.repeat)?;
        let (least2, median2) = least_and_median(&c2);
        println!();
        println!("beside it: a grade of {} against {} (--jobs {}, {} time(s))", net2.display(), spec2.display(), a.jobs, c2.len());
        println!("  processes per grade     {}", st2.processes);
        println!("  ngspice core-s          {:.3}", st2.ngspice_cpu_s);
        println!("  grade core-s            least {least2:.3}, median {median2:.3}  ({} of {} graded rows pass)", r2.grades.iter().filter(|g| g.pass).count(), r2.grades.len());
        let mut per: BTreeMap<&str, f64> = BTreeMap::new();
        for b in &st2.benches {
            *per.entry(b.bench.as_str()).or_default() += b.cpu_s;
        }
        let shown: Vec<String> = per.iter().map(|(b, t)| format!("{b} {}", ms(*t))).collect();
        println!("  per bench, all corners (ngspice core-ms): {}", shown.join(", "));
        println!();
        println!("{} beside {}: {least2:.3} against {least:.3} core-s per grade (least of each), {:.1} times", t2.block.name, table.block.name, least2 / least.max(1e-9));
    }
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
