//! Runs the ngspice benches a spec table names on any DUT netlist (the
//! reference's, a post-layout extracted one, a student's) and returns the
//! measured figures, the Monte Carlo statistics and the estimates.
//!
//! The table says which bench (`benches/<block>/<bench>.sp`) and which result
//! key give each figure; this crate runs whatever it names and holds no block,
//! bench or device name. Every bench runs in its own folder under
//! `RunOpts::root` (`<root>/<corner>/<bench>/`, the Monte Carlo benches in
//! `<root>/mc/<bench>/`) holding its own `.spiceinit` (`kit::SPICEINIT`), a
//! copy of the DUT netlist (`dut.spice`, the only file the bench includes
//! from the folder) and the filled deck (`deck.cir`); ngspice runs in batch
//! (`ngspice -b`) there with one thread. A failing bench leaves its figures
//! out and adds a sentence to `Measured::errors`; nothing here panics on a
//! bad netlist or a failed simulation.

pub mod bench;
pub mod devices;
pub mod estimates;
pub mod models;
pub mod parse;

use anyhow::{bail, Context, Result};
use bench::BenchFile;
use kit::Kit;
use models::{LibMode, ModelLib};
use serde::{Deserialize, Serialize};
use spec::{Addr, SpecTable, Stage, Stat};
use std::collections::{BTreeMap, BTreeSet, VecDeque};
use std::path::{Path, PathBuf};
use std::sync::{Condvar, Mutex};
use std::time::Instant;

/// The name the Monte Carlo statistics are kept under (`Measured::get`).
pub const MC: &str = "mc";

/// The circuit under test: a netlist file holding `.subckt <subckt>` with the
/// ports of the spec table, in its order.
#[derive(Debug, Clone)]
pub struct Dut {
    pub netlist: PathBuf,
    pub subckt: String,
}

#[derive(Debug, Clone)]
pub struct RunOpts {
    /// run folders go under it
    pub root: PathBuf,
    /// ngspice processes at once (clamped to 1..=nproc, and never more than
    /// `MAX_NGSPICE` in this process)
    pub jobs: usize,
    /// Monte Carlo runs (0: no Monte Carlo)
    pub mc_runs: u32,
}

impl RunOpts {
    pub fn new(root: impl Into<PathBuf>, jobs: usize, mc_runs: u32) -> RunOpts {
        RunOpts { root: root.into(), jobs, mc_runs }
    }
}

/// How the benches run; `characterize` uses the default (short forms, the
/// cut-down library where it applies).
#[derive(Debug, Clone, Copy, Default, PartialEq, Eq)]
pub struct RunMode {
    /// the full bench forms (more points) instead of the short CI forms
    pub full: bool,
    /// the cut-down library (default) or always the full one
    pub lib: LibMode,
}

#[derive(Debug, Clone, Default, Serialize, Deserialize)]
pub struct Measured {
    /// corner name -> `<bench>.<key>` or `estimate.<id>` -> value
    pub corners: BTreeMap<String, BTreeMap<String, f64>>,
    /// `<bench>.<key>.<stat>` -> value, over the Monte Carlo draws
    pub mc: BTreeMap<String, f64>,
    /// `<bench>.<key>` -> the Monte Carlo draws, in order
    #[serde(default)]
    pub draws: BTreeMap<String, Vec<f64>>,
    /// bench failures and estimates that could not be made, in words
    pub errors: Vec<String>,
    /// corner -> `<device>.<quantity>` -> value (gm, gds, id, vth, vds, vgs,
    /// vdsat of each MOSFET at the DUT's top level)
    #[serde(default)]
    pub op_points: BTreeMap<String, BTreeMap<String, f64>>,
    /// which library ran, wall time: facts about the run, not figures
    #[serde(default)]
    pub notes: Vec<String>,
    /// corner -> the process section, temperature and supply read back from
    /// the decks that ran (every bench of a corner must agree)
    #[serde(default)]
    pub conditions: BTreeMap<String, kit::Corner>,
    /// the Monte Carlo as it ran: its corner, and the seed and run count in
    /// its decks
    #[serde(default)]
    pub mc_corner: String,
    #[serde(default)]
    pub mc_seed: u32,
    #[serde(default)]
    pub mc_runs: u32,
}

impl Measured {
    /// A figure by its address (`spec::Addr`) at a corner; at `MC` the
    /// Monte Carlo statistics, and the estimates of the Monte Carlo's corner.
    pub fn get(&self, corner: &str, addr: &str) -> Option<f64> {
        if corner == MC {
            if let Some(v) = self.mc.get(addr) {
                return Some(*v);
            }
            return self.corners.get(&self.mc_corner).and_then(|m| m.get(addr)).copied().filter(|_| addr.starts_with("estimate."));
        }
        self.corners.get(corner).and_then(|m| m.get(addr)).copied()
    }
}

/// At most this many ngspice processes run at once from this process, however
/// many `characterize` calls run in parallel (the machine's cores are shared).
pub const MAX_NGSPICE: usize = 3;

static SLOTS: Mutex<usize> = Mutex::new(0);
static SLOT_FREED: Condvar = Condvar::new();

struct Slot;
impl Slot {
    fn take() -> Slot {
        let mut n = SLOTS.lock().unwrap_or_else(|e| e.into_inner());
        while *n >= MAX_NGSPICE {
            n = SLOT_FREED.wait(n).unwrap_or_else(|e| e.into_inner());
        }
        *n += 1;
        Slot
    }
}
impl Drop for Slot {
    fn drop(&mut self) {
        let mut n = SLOTS.lock().unwrap_or_else(|e| e.into_inner());
        *n = n.saturating_sub(1);
        SLOT_FREED.notify_one();
    }
}

/// One ngspice run.
#[derive(Debug, Clone)]
pub struct Job {
    pub corner: String,
    pub bench: String,
    pub dir: PathBuf,
    pub deck: String,
}

/// What one run gave.
#[derive(Debug, Clone, Default)]
pub struct JobOut {
    pub results: BTreeMap<String, f64>,
    /// the reason, when ngspice did not run or exited with an error
    pub failure: Option<String>,
    /// the bench's own `@@!` error lines
    pub bench_errors: Vec<String>,
    pub log_excerpt: String,
    pub seconds: f64,
}

/// Run one job in its folder: .spiceinit, dut.spice, deck.cir, ngspice -b.
pub fn run_job(job: &Job, dut_text: &str) -> JobOut {
    let t0 = Instant::now();
    let mut out = JobOut::default();
    let slot = Slot::take();
    let res = kit::ngspice::run_batch(&job.dir, &job.deck, &[("dut.spice", dut_text)]);
    drop(slot);
    out.seconds = t0.elapsed().as_secs_f64();
    match res {
        Err(e) => out.failure = Some(format!("cannot run ngspice in {}: {e}", job.dir.display())),
        Ok(b) => {
            out.results = parse::results(&b.log);
            out.bench_errors = parse::bench_errors(&b.log);
            out.log_excerpt = parse::error_lines(&b.log);
            if !b.ok {
                out.failure = Some(format!("ngspice exited with {}", b.status));
            }
        }
    }
    out
}

/// Run jobs on up to `jobs` threads; results in the jobs' order.
pub fn run_all(jobs: &[Job], dut_text: &str, n: usize) -> Vec<JobOut> {
    let queue: Mutex<VecDeque<usize>> = Mutex::new((0..jobs.len()).collect());
    let results: Mutex<Vec<Option<JobOut>>> = Mutex::new(vec![None; jobs.len()]);
    let n = n.clamp(1, jobs.len().max(1));
    std::thread::scope(|s| {
        for _ in 0..n {
            s.spawn(|| loop {
                let next = queue.lock().unwrap_or_else(|e| e.into_inner()).pop_front();
                let Some(i) = next else { break };
                let r = run_job(&jobs[i], dut_text);
                results.lock().unwrap_or_else(|e| e.into_inner())[i] = Some(r);
            });
        }
    });
    results
        .into_inner()
        .unwrap_or_else(|e| e.into_inner())
        .into_iter()
        .map(|r| r.unwrap_or_default())
        .collect()
}

/// The corner the Monte Carlo runs at: the first typical one, else the first.
pub fn mc_corner(table: &SpecTable) -> Option<&kit::Corner> {
    table.corners.iter().find(|c| c.process == kit::Process::Tt).or(table.corners.first())
}

/// A DUT read, checked and ready to run, with the benches the table names.
struct Prep {
    text: String,
    devs: Vec<devices::Inst>,
    corner_benches: BTreeMap<String, BenchFile>,
    mc_benches: BTreeMap<String, BenchFile>,
    lib: ModelLib,
    notes: Vec<String>,
}

/// Everything that can be refused is refused here, before any run: a
/// planned table, benches that do not fit the table's ports, a netlist
/// whose subcircuit or ports are not the table's.
fn prepare(kit: &Kit, table: &SpecTable, dut: &Dut, opts: &RunOpts, mode: RunMode, sections: &[String], mc: bool) -> Result<Prep> {
    if table.block.stage == Stage::Planned {
        bail!("the table of {} is at stage planned: it has no reference and its benches are not written; nothing is graded against it", table.block.name);
    }
    let dir = table.bench_dir();
    let corner_benches = bench::load(&dir, &table.corner_benches())?;
    let mc_benches = if mc { bench::load(&dir, &table.mc_benches())? } else { BTreeMap::new() };
    for b in corner_benches.values().chain(mc_benches.values()) {
        b.fits(&table.block.ports).with_context(|| format!("spec table of {}", table.block.name))?;
    }
    let text = std::fs::read(&dut.netlist).with_context(|| format!("cannot read the DUT netlist {}", dut.netlist.display()))?;
    let text = String::from_utf8(text).map_err(|_| anyhow::anyhow!("the DUT netlist {} is not text", dut.netlist.display()))?;
    let hdr = netlist::read_subckt_header(&text, &dut.subckt).with_context(|| format!("DUT netlist {}", dut.netlist.display()))?;
    netlist::check_ports(&hdr, &table.block.ports).with_context(|| format!("DUT netlist {}", dut.netlist.display()))?;
    std::fs::create_dir_all(&opts.root).with_context(|| format!("cannot create {}", opts.root.display()))?;
    let devs = devices::instances(&text, &dut.subckt);
    let mut notes = Vec::new();
    let mut sections = sections.to_vec();
    sections.sort();
    sections.dedup();
    let lib = match mode.lib {
        LibMode::Full => ModelLib::full(kit),
        LibMode::Auto => {
            let used = models::kit_models_used(&text);
            if used.is_empty() {
                ModelLib::full(kit)
            } else {
                // one library file per set of sections, so that runs with
                // different corner sets under one root do not collide
                let tag = sections.join("_");
                match models::write_cut_library(kit, &opts.root.join("models").join(tag), &sections, &used) {
                    Ok(l) => l,
                    Err(e) => {
                        notes.push(format!("full library: the cut-down one is not possible here ({e:#})"));
                        ModelLib::full(kit)
                    }
                }
            }
        }
    };
    notes.push(format!("library: {}{}", lib.path.display(), if lib.cut { " (cut down)" } else { "" }));
    Ok(Prep { text, devs, corner_benches, mc_benches, lib, notes })
}

/// The table's conditions and params as bench placeholders.
fn params(table: &SpecTable, full: bool) -> Vec<(String, f64)> {
    let mut v: Vec<(String, f64)> = table.conditions.as_params().into_iter().map(|(k, x)| (k.to_string(), x)).collect();
    v.extend(table.params.iter().map(|(k, p)| (k.clone(), p.value(full))));
    v
}

fn fill_for(p: &Prep, table: &SpecTable, dut: &Dut, opts: &RunOpts, mode: RunMode, c: &kit::Corner, section: String) -> bench::Fill {
    bench::Fill {
        lib_line: p.lib.lib_line(&section),
        temp: c.temp,
        vdd: c.vdd,
        ports: table.block.ports.clone(),
        subckt: dut.subckt.clone(),
        ops: bench::op_lines(&p.devs),
        full: mode.full,
        mc_runs: opts.mc_runs,
        mc_seed: table.conditions.mc_seed,
        params: params(table, mode.full),
    }
}

/// Run one bench at one corner (a Monte Carlo bench at that corner's `_mm`
/// section) and return its raw `key=value` results; a bench failure, a
/// missing result key or a `@@!` error is an error here.
pub fn run_one(kit: &Kit, table: &SpecTable, dut: &Dut, corner: &kit::Corner, bench_name: &str, opts: &RunOpts, mode: RunMode) -> Result<BTreeMap<String, f64>> {
    let mm = table.mc_benches().contains(bench_name);
    let section = corner.process.section(mm);
    let p = prepare(kit, table, dut, opts, mode, std::slice::from_ref(&section), mm)?;
    let b = p
        .corner_benches
        .get(bench_name)
        .or(p.mc_benches.get(bench_name))
        .with_context(|| format!("the table of {} names no bench {bench_name}", table.block.name))?;
    let deck = bench::fill(b, &fill_for(&p, table, dut, opts, mode, corner, section))?;
    let job = Job { corner: corner.name.clone(), bench: bench_name.to_string(), dir: opts.root.join(&corner.name).join(bench_name), deck };
    let out = run_job(&job, &p.text);
    if let Some(f) = out.failure {
        bail!("{} {bench_name}: {f} ({})", corner.name, out.log_excerpt);
    }
    if !out.bench_errors.is_empty() {
        bail!("{} {bench_name}: {}", corner.name, out.bench_errors.join("; "));
    }
    let missing = missing_keys(table, bench_name, &out.results, mm);
    if !missing.is_empty() {
        bail!("{} {bench_name}: no {} measured ({})", corner.name, missing.join(", "), out.log_excerpt);
    }
    Ok(out.results)
}

/// The result keys the table wants of a bench: row keys, and the keys its
/// checks name.
pub fn wanted_keys(table: &SpecTable, bench_name: &str, mc: bool) -> BTreeSet<String> {
    let mut k = BTreeSet::new();
    for r in table.rows.iter().filter(|r| r.bench == bench_name && (r.over == spec::Over::MonteCarlo) == mc) {
        k.insert(r.key.clone());
    }
    for c in table.checks.iter().filter(|c| (c.over == spec::Over::MonteCarlo) == mc) {
        for a in [&c.a, &c.b] {
            match Addr::parse(a) {
                Ok(Addr::Figure { bench, key }) | Ok(Addr::Stat { bench, key, .. }) if bench == bench_name => {
                    k.insert(key);
                }
                _ => {}
            }
        }
    }
    k
}

fn missing_keys(table: &SpecTable, bench_name: &str, results: &BTreeMap<String, f64>, mc: bool) -> Vec<String> {
    wanted_keys(table, bench_name, mc)
        .into_iter()
        .filter(|k| if mc { !results.keys().any(|r| draw_key(r).map(|(_, x)| x == k).unwrap_or(false)) } else { !results.contains_key(k) })
        .collect()
}

/// `draw.<key>.<k>` -> (k, key)
fn draw_key(k: &str) -> Option<(u32, &str)> {
    let rest = k.strip_prefix("draw.")?;
    let (key, i) = rest.rsplit_once('.')?;
    Some((i.parse().ok()?, key))
}

/// Run every bench the table names at its corners, and its Monte Carlo
/// benches, on `dut` (short bench forms, cut-down library where it applies).
pub fn characterize(kit: &Kit, table: &SpecTable, dut: &Dut, opts: &RunOpts) -> Result<Measured> {
    characterize_mode(kit, table, dut, opts, RunMode::default())
}

/// `characterize` with a choice of bench forms and library.
pub fn characterize_mode(kit: &Kit, table: &SpecTable, dut: &Dut, opts: &RunOpts, mode: RunMode) -> Result<Measured> {
    let t0 = Instant::now();
    let mcc = mc_corner(table).cloned();
    let with_mc = opts.mc_runs > 0 && mcc.is_some() && !table.mc_benches().is_empty();
    // sections: each corner's process, and the Monte Carlo's _mm one
    let mut sections: Vec<String> = table.corners.iter().map(|c| c.process.section(false)).collect();
    if let (Some(c), true) = (&mcc, with_mc) {
        sections.push(c.process.section(true));
    }
    let p = prepare(kit, table, dut, opts, mode, &sections, with_mc)?;
    let mut m = Measured { notes: p.notes.clone(), mc_corner: mcc.as_ref().map(|c| c.name.clone()).unwrap_or_default(), ..Default::default() };

    let mut jobs = Vec::new();
    for c in &table.corners {
        let f = fill_for(&p, table, dut, opts, mode, c, c.process.section(false));
        for (name, b) in &p.corner_benches {
            jobs.push(Job { corner: c.name.clone(), bench: name.clone(), dir: opts.root.join(&c.name).join(name), deck: bench::fill(b, &f)? });
        }
    }
    if let (Some(c), true) = (&mcc, with_mc) {
        let f = fill_for(&p, table, dut, opts, mode, c, c.process.section(true));
        for (name, b) in &p.mc_benches {
            jobs.push(Job { corner: MC.into(), bench: name.clone(), dir: opts.root.join(MC).join(name), deck: bench::fill(b, &f)? });
        }
    }
    // the Monte Carlo benches are the longest: start them first
    jobs.sort_by_key(|j| j.corner != MC);
    // What each deck really sets, read back from its text: the test that
    // compares corners with the spec table reads this, not the table.
    for j in &jobs {
        let Some(got) = bench::conditions_of(&j.deck, &j.corner) else {
            bail!("{} {}: the deck sets no process section, temperature or supply (`.lib`, `.option temp=`, `Vdd vdd 0 <v>`)", j.corner, j.bench);
        };
        if j.corner == MC {
            let (seed, runs) = bench::mc_of(&j.deck).with_context(|| format!("Monte Carlo bench {}: no `setseed N` or `dowhile k < N` line", j.bench))?;
            m.mc_seed = seed;
            m.mc_runs = runs;
            continue;
        }
        match m.conditions.get(&j.corner) {
            Some(prev) if *prev != got => bail!("{}: benches disagree on the conditions ({prev:?} against {got:?})", j.corner),
            _ => {
                m.conditions.insert(j.corner.clone(), got);
            }
        }
    }

    let nproc = std::thread::available_parallelism().map(|n| n.get()).unwrap_or(1);
    let outs = run_all(&jobs, &p.text, opts.jobs.clamp(1, nproc));

    let mut draws: BTreeMap<String, Vec<(u32, f64)>> = BTreeMap::new();
    for (job, out) in jobs.iter().zip(outs.iter()) {
        let where_ = format!("{} {}", job.corner, job.bench);
        let mc = job.corner == MC;
        let excerpt = if out.log_excerpt.is_empty() { String::new() } else { format!(" (ngspice: {})", out.log_excerpt) };
        if let Some(f) = &out.failure {
            m.errors.push(format!("{where_}: {f}{excerpt}"));
        }
        for e in &out.bench_errors {
            m.errors.push(format!("{where_}: {e}"));
        }
        let missing = missing_keys(table, &job.bench, &out.results, mc);
        if out.failure.is_none() && !missing.is_empty() {
            m.errors.push(format!("{where_}: no {} measured{excerpt}", missing.join(", ")));
        }
        for (k, v) in &out.results {
            if let Some(rest) = k.strip_prefix("op.") {
                m.op_points.entry(job.corner.clone()).or_default().insert(rest.to_string(), *v);
            } else if let Some((i, key)) = draw_key(k) {
                // a failed draw shows as a short count
                draws.entry(format!("{}.{key}", job.bench)).or_default().push((i, *v));
            } else if !mc {
                m.corners.entry(job.corner.clone()).or_default().insert(format!("{}.{k}", job.bench), *v);
            }
        }
    }
    for (k, mut d) in draws {
        d.sort_by_key(|x| x.0);
        m.draws.insert(k, d.into_iter().map(|x| x.1).collect());
    }
    for (k, xs) in &m.draws {
        if (xs.len() as u32) < opts.mc_runs {
            m.errors.push(format!("mc {k}: {} of {} Monte Carlo runs gave a value", xs.len(), opts.mc_runs));
        }
        for s in Stat::ALL {
            if let Some(v) = s.of(xs) {
                m.mc.insert(format!("{k}.{}", s.name()), v);
            }
        }
    }
    m.op_points.retain(|_, v| !v.is_empty());

    // estimates, from each corner's op points
    let conds = params(table, mode.full);
    for c in &table.corners {
        let empty = BTreeMap::new();
        let ops = m.op_points.get(&c.name).unwrap_or(&empty);
        let gamma = |d: &devices::Inst, gm_id: f64| gamma_of(d, gm_id, c);
        for e in &table.estimates {
            let x = estimates::Inputs { ops, devs: &p.devs, conditions: &conds, temp_c: c.temp, gamma: &gamma };
            match estimates::evaluate(e, &x) {
                Ok(v) => {
                    m.corners.entry(c.name.clone()).or_default().insert(format!("estimate.{}", e.id()), v);
                }
                Err(why) => m.notes.push(format!("{} estimate {}: {why}", c.name, e.id())),
            }
        }
    }
    let cpu: f64 = outs.iter().map(|o| o.seconds).sum();
    m.notes.push(format!("{} ngspice runs, {:.1} s of ngspice, {:.1} s wall", jobs.len(), cpu, t0.elapsed().as_secs_f64()));
    Ok(m)
}

/// The thermal-noise factor of a kit MOSFET at a gm/ID, from the kit sweep
/// (benches/gmid): the corner's process, the nearest temperature and length
/// of the tables (gamma varies slowly in both).
fn gamma_of(d: &devices::Inst, gm_id: f64, c: &kit::Corner) -> Option<f64> {
    let t = gmid::of_model(&d.model)?;
    t.nearest(c.process, c.temp, d.l_um()?).ok()?.at(gm_id).ok().map(|p| p.gamma)
}

/// Write a netlist text to a file under `dir` and return a `Dut` for it.
pub fn dut_from_text(dir: &Path, name: &str, subckt: &str, text: &str) -> Result<Dut> {
    std::fs::create_dir_all(dir)?;
    let p = dir.join(name);
    std::fs::write(&p, text).with_context(|| format!("cannot write {}", p.display()))?;
    Ok(Dut { netlist: p, subckt: subckt.to_string() })
}

#[cfg(test)]
mod tests {
    use super::*;

    fn ota5t_table() -> SpecTable {
        let p = Path::new(env!("CARGO_MANIFEST_DIR")).join("../../specs/ota5t.toml");
        SpecTable::load(&p).unwrap()
    }

    #[test]
    fn bad_netlists_are_refused_not_run() {
        let d = std::env::temp_dir().join(format!("sim-bad-{}", std::process::id()));
        let table = ota5t_table();
        let kit = Kit { root: PathBuf::from("/nonexistent") };
        for (name, text) in [
            ("inc.spice", ".include /etc/passwd\n.subckt ota5t vdd vss ibias inp inn out\nR1 vdd out 1k\n.ends\n"),
            ("ports.spice", ".subckt ota5t vdd vss inp inn out ibias\nR1 vdd out 1k\n.ends\n"),
            ("ctl.spice", ".subckt ota5t vdd vss ibias inp inn out\nR1 vdd out 1k\n.ends\n.control\nshell ls\n.endc\n"),
            ("temp.spice", ".option temp=27\n.subckt ota5t vdd vss ibias inp inn out\nR1 vdd out 1k\n.ends\n"),
        ] {
            let dut = dut_from_text(&d, name, "ota5t", text).unwrap();
            let r = characterize(&kit, &table, &dut, &RunOpts::new(d.join("run"), 1, 0));
            assert!(r.is_err(), "{name}");
        }
        assert!(!d.join("run/tt").exists(), "nothing ran");
        std::fs::remove_dir_all(&d).ok();
    }

    /// A table whose benches do not drive its ports, and a planned table,
    /// are refused before anything runs (no kit needed: nothing starts).
    #[test]
    fn tables_that_do_not_fit_are_refused_not_run() {
        let d = std::env::temp_dir().join(format!("sim-fit-{}", std::process::id()));
        let kit = Kit { root: PathBuf::from("/nonexistent") };
        let fd = ".subckt ota5t vdd vss ibias inp inn outp outn\nXM1 outp inp vss vss sky130_fd_pr__nfet_01v8 W=1 L=1\n.ends\n";
        let mut t = ota5t_table();
        t.block.ports = ["vdd", "vss", "ibias", "inp", "inn", "outp", "outn"].iter().map(|s| s.to_string()).collect();
        let dut = dut_from_text(&d, "fd.spice", "ota5t", fd).unwrap();
        let e = characterize(&kit, &t, &dut, &RunOpts::new(d.join("run"), 1, 0)).unwrap_err();
        assert!(format!("{e:#}").contains("no bench role for outn, outp"), "{e:#}");
        let mut t = ota5t_table();
        t.block.stage = Stage::Planned;
        let five = ".subckt ota5t vdd vss ibias inp inn out\nXM1 out inp vss vss sky130_fd_pr__nfet_01v8 W=1 L=1\n.ends\n";
        let dut = dut_from_text(&d, "five.spice", "ota5t", five).unwrap();
        let e = characterize(&kit, &t, &dut, &RunOpts::new(d.join("run"), 1, 0)).unwrap_err();
        assert!(format!("{e:#}").contains("stage planned"), "{e:#}");
        assert!(!d.join("run/tt").exists(), "nothing ran");
        std::fs::remove_dir_all(&d).ok();
    }

    #[test]
    fn draw_keys() {
        assert_eq!(draw_key("draw.offset_v.12"), Some((12, "offset_v")));
        assert_eq!(draw_key("draw.offset_v.x"), None);
        assert_eq!(draw_key("offset_v"), None);
    }

    #[test]
    fn wanted_keys_come_from_rows_and_checks() {
        let t = ota5t_table();
        let k = wanted_keys(&t, "ac_ol", false);
        assert!(k.contains("dc_gain_db") && k.contains("gbw_hz") && k.contains("pm_ol_deg"), "{k:?}");
        assert_eq!(wanted_keys(&t, "mc", true).into_iter().collect::<Vec<_>>(), vec!["offset_v".to_string()]);
    }
}
