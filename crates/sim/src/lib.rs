//! Runs the ngspice benches a spec table names on any DUT netlist (the
//! reference's, a post-layout extracted one, a student's) and returns the
//! measured figures, the Monte Carlo statistics and the estimates, and,
//! beside them, what the run cost (`RunStats`).
//!
//! The table says which bench (`benches/<block>/<bench>.sp`) and which result
//! key give each figure; this crate runs whatever it names and holds no block,
//! bench or device name. A run stores the DUT netlist once (`<root>/dut.spice`,
//! included by absolute path) and runs every bench in its own folder
//! (`<root>/<corner>/<bench>/`, the Monte Carlo benches in `<root>/mc/<bench>/`)
//! holding only its `.spiceinit` (`kit::SPICEINIT`), the filled deck
//! (`deck.cir`), `ngspice.log` (stdout) and `ngspice.err` (stderr); ngspice runs in batch (`ngspice -b`) there
//! with one thread, inside the bounds of `Bounds`. A grade (`grade_run`) runs
//! only the benches the table's rows name; a characterization (`characterize`,
//! the flow's reference and datasheet runs) also runs those of the cross-checks
//! and estimates. A failing bench leaves its figures out and adds a sentence
//! to `Measured::errors`; nothing here panics on a bad netlist or a failed
//! simulation.

pub mod bench;
pub mod bounds;
pub mod cosim;
pub mod devices;
pub mod estimates;
pub mod mismatch;
pub mod models;
pub mod noise;
pub mod parse;
pub mod rc_ladder;

pub use bounds::Bounds;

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
    /// run folders go under it (made absolute: ngspice runs in sub-folders)
    pub root: PathBuf,
    /// worker threads of this run, each running one ngspice process at a
    /// time (clamped to 1..=nproc); every run of the process also shares
    /// one pool of nproc ngspice slots (`nproc`)
    pub jobs: usize,
    /// Monte Carlo runs (0: no Monte Carlo)
    pub mc_runs: u32,
    /// the seed the Monte Carlo's draws are keyed by (`mismatch`): `None`
    /// for the table's `mc_seed`; the course staff's grading seed is set
    /// here, and a run with one records that it was set, never its value
    pub mc_seed: Option<u32>,
    /// compiled Verilog-A models (OSDI libraries) the DUT's instances use:
    /// each deck loads them with `pre_osdi` before its circuit is read. A
    /// behavioural model's run sets it; the checker never does (a graded
    /// netlist holds kit devices only).
    pub osdi: Vec<PathBuf>,
    /// corner -> the input noise of the op-amp the table's `[noise]`
    /// section names (its table's noise bench on its subcircuit, run by
    /// the checker); a corner without one gives no eq. 3 figure
    pub opamp_noise: BTreeMap<String, filter::noise::InputNoise>,
    /// a co-simulated block's Verilog (`[[cosim]]`, by name) taken from
    /// these files instead of the table's: a test's patched copy
    pub cosim_sources: BTreeMap<String, Vec<PathBuf>>,
}

impl RunOpts {
    pub fn new(root: impl Into<PathBuf>, jobs: usize, mc_runs: u32) -> RunOpts {
        RunOpts { root: root.into(), jobs, mc_runs, mc_seed: None, osdi: Vec::new(), opamp_noise: BTreeMap::new(), cosim_sources: BTreeMap::new() }
    }
}

/// What a run is for, which decides the benches it runs.
#[derive(Debug, Clone, Copy, Default, PartialEq, Eq, Serialize, Deserialize)]
pub enum Purpose {
    /// every bench the table names: rows, cross-checks and estimates (the
    /// flow's reference and datasheet runs)
    #[default]
    Characterize,
    /// only the benches the table's rows name (and the Monte Carlo benches
    /// of its Monte Carlo rows): what a grade needs. Cross-checks whose
    /// benches did not run are absent from `Measured`.
    Grade,
    /// the Monte Carlo benches of the table's Monte Carlo rows alone (the
    /// checker's run with the full count, for a figure near its limit)
    MonteCarlo,
}

/// How the benches run; `characterize` uses the default (short forms, the
/// cut-down library where it applies, every bench, the default bounds).
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct RunMode {
    /// the full bench forms (more points) instead of the short CI forms
    pub full: bool,
    /// the cut-down library (default) or always the full one
    pub lib: LibMode,
    pub purpose: Purpose,
    pub bounds: Bounds,
}

impl Default for RunMode {
    fn default() -> RunMode {
        RunMode { full: false, lib: LibMode::Auto, purpose: Purpose::Characterize, bounds: Bounds::DEFAULT }
    }
}

impl RunMode {
    /// What `grade_run` uses: the default with `Purpose::Grade`.
    pub fn grade() -> RunMode {
        RunMode { purpose: Purpose::Grade, ..RunMode::default() }
    }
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
    /// the runs that stopped at a bound (`Bounds`), in words: a grade with
    /// any is a fail, whichever rows the run served
    #[serde(default, skip_serializing_if = "Vec::is_empty")]
    pub bounds_hit: Vec<String>,
    /// corner -> `<device>.<quantity>` -> value (gm, gds, id, vth, vds, vgs,
    /// vdsat of each MOSFET at the DUT's top level)
    #[serde(default)]
    pub op_points: BTreeMap<String, BTreeMap<String, f64>>,
    /// which library ran and what it left out: facts about the run that are
    /// the same on a rerun (times are in `RunStats`, never here)
    #[serde(default)]
    pub notes: Vec<String>,
    /// the netlist ran was extracted from a layout (its checks are the
    /// table's for an extracted netlist)
    #[serde(default)]
    pub extracted: bool,
    /// corner -> the process section, temperature and supply read back from
    /// the decks that ran (every bench of a corner must agree)
    #[serde(default)]
    pub conditions: BTreeMap<String, kit::Corner>,
    /// the Monte Carlo as it ran: its corner, the seed its draws are keyed
    /// by (the table's; `None` where the course staff set another, which is
    /// never shown: `mc_seed_set`), and the run count in its decks
    #[serde(default)]
    pub mc_corner: String,
    #[serde(default)]
    pub mc_seed: Option<u32>,
    #[serde(default)]
    pub mc_seed_set: bool,
    #[serde(default)]
    pub mc_runs: u32,
    /// corner -> the noise bench's contributions as the table's `[noise]`
    /// section reads them (eqs. 2 and 3 beside .noise, the ranking)
    #[serde(default)]
    pub noise: BTreeMap<String, noise::NoiseView>,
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

/// What one ngspice process cost.
#[derive(Debug, Clone, Default, Serialize, Deserialize)]
pub struct BenchCost {
    pub corner: String,
    pub bench: String,
    /// CPU of the ngspice process itself (user + system), s
    pub cpu_s: f64,
    /// its wall time from start to exit (after it got its slot), s
    pub wall_s: f64,
    /// its peak resident memory, kB
    pub max_rss_kb: u64,
}

/// What a run cost: kept apart from `Measured`, which must read the same
/// on every rerun.
#[derive(Debug, Clone, Default, Serialize, Deserialize)]
pub struct RunStats {
    /// ngspice processes started
    pub processes: usize,
    /// core-seconds of the ngspice processes (their own user + system time)
    pub ngspice_cpu_s: f64,
    /// the ngspice processes' wall times, summed (queue waits left out)
    pub ngspice_wall_s: f64,
    /// core-seconds of the checker's own threads over the run: the calling
    /// thread's and the worker threads' (getrusage RUSAGE_THREAD each, so
    /// that grades side by side in one process each count their own)
    pub checker_cpu_s: f64,
    /// of `checker_cpu_s`, the worker threads' (the caller adds them to
    /// its own thread's time when it counts a whole grade)
    #[serde(default)]
    pub worker_cpu_s: f64,
    /// wall time of the run, s
    pub wall_s: f64,
    /// wall time spent writing the cut-down library, s
    pub library_cut_s: f64,
    /// each process, in the order the jobs were made
    pub benches: Vec<BenchCost>,
}

impl RunStats {
    /// One line for a person: processes, core-seconds, wall.
    pub fn summary(&self) -> String {
        format!(
            "{} ngspice processes, {:.3} core-s of ngspice, {:.3} core-s of the checker, {:.3} s wall",
            self.processes, self.ngspice_cpu_s, self.checker_cpu_s, self.wall_s
        )
    }
}

/// A run's figures and its cost.
#[derive(Debug, Clone, Default)]
pub struct Run {
    pub measured: Measured,
    pub stats: RunStats,
}

/// The machine's cores (as this process's affinity and quota allow): the
/// size of the process-wide pool of ngspice slots that every run of this
/// process shares (each process is one thread), unless `cap_slots` set a
/// smaller one.
pub fn nproc() -> usize {
    std::thread::available_parallelism().map(|n| n.get()).unwrap_or(1)
}

static BUSY: Mutex<usize> = Mutex::new(0);
static FREED: Condvar = Condvar::new();
/// `cap_slots`'s cap (0: none set)
static CAP: std::sync::atomic::AtomicUsize = std::sync::atomic::AtomicUsize::new(0);

/// Hold every run of this process to at most `n` ngspice processes at once
/// (at least 1, at most `nproc`): a gradebook's `--jobs`, shared by the
/// grades it runs side by side.
pub fn cap_slots(n: usize) {
    CAP.store(n.clamp(1, nproc()), std::sync::atomic::Ordering::SeqCst);
}

/// The size of the pool: `nproc`, or `cap_slots`'s cap.
pub fn slots() -> usize {
    match CAP.load(std::sync::atomic::Ordering::SeqCst) {
        0 => nproc(),
        n => n,
    }
}

/// One of the `slots` slots, held while an ngspice process runs.
struct Slot;
impl Slot {
    fn take() -> Slot {
        let cap = slots();
        let mut n = BUSY.lock().unwrap_or_else(|e| e.into_inner());
        while *n >= cap {
            n = FREED.wait(n).unwrap_or_else(|e| e.into_inner());
        }
        *n += 1;
        Slot
    }
}
impl Drop for Slot {
    fn drop(&mut self) {
        let mut n = BUSY.lock().unwrap_or_else(|e| e.into_inner());
        *n = n.saturating_sub(1);
        FREED.notify_one();
    }
}

/// CPU time of this process so far (user + system, every thread), s.
pub fn self_cpu_s() -> f64 {
    // SAFETY: rusage is plain data, filled by the kernel.
    let mut ru: libc::rusage = unsafe { std::mem::zeroed() };
    // SAFETY: a valid pointer to a local.
    if unsafe { libc::getrusage(libc::RUSAGE_SELF, &mut ru) } != 0 {
        return 0.0;
    }
    let tv = |t: libc::timeval| t.tv_sec as f64 + t.tv_usec as f64 * 1e-6;
    tv(ru.ru_utime) + tv(ru.ru_stime)
}

/// CPU time of this process's children that have ended and been waited
/// for (user + system), s: every ngspice process of a whole run.
pub fn children_cpu_s() -> f64 {
    // SAFETY: rusage is plain data, filled by the kernel.
    let mut ru: libc::rusage = unsafe { std::mem::zeroed() };
    // SAFETY: a valid pointer to a local.
    if unsafe { libc::getrusage(libc::RUSAGE_CHILDREN, &mut ru) } != 0 {
        return 0.0;
    }
    let tv = |t: libc::timeval| t.tv_sec as f64 + t.tv_usec as f64 * 1e-6;
    tv(ru.ru_utime) + tv(ru.ru_stime)
}

/// CPU time of the calling thread so far (user + system), s: a grade's own
/// share when several grades run side by side in one process.
pub fn thread_cpu_s() -> f64 {
    // SAFETY: rusage is plain data, filled by the kernel.
    let mut ru: libc::rusage = unsafe { std::mem::zeroed() };
    // SAFETY: a valid pointer to a local.
    if unsafe { libc::getrusage(libc::RUSAGE_THREAD, &mut ru) } != 0 {
        return 0.0;
    }
    let tv = |t: libc::timeval| t.tv_sec as f64 + t.tv_usec as f64 * 1e-6;
    tv(ru.ru_utime) + tv(ru.ru_stime)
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
    /// the reason, when ngspice did not run, exited with an error or
    /// stopped at a bound (its figures are then left out)
    pub failure: Option<String>,
    /// the failure is a bound's
    pub bound_hit: bool,
    /// the bench's own `@@!` error lines
    pub bench_errors: Vec<String>,
    /// the vector blocks it printed (`parse::vector_blocks`)
    pub vectors: BTreeMap<String, BTreeMap<String, Vec<f64>>>,
    /// the temperature of each analysis, as ngspice reported it (C)
    pub temps: Vec<f64>,
    pub log_excerpt: String,
    /// the ngspice process's own CPU, its wall time after it got its slot,
    /// its peak resident memory (kB)
    pub cpu_s: f64,
    pub wall_s: f64,
    pub max_rss_kb: u64,
}

/// Run one job in its folder (.spiceinit, deck.cir, ngspice -b) once a slot
/// of the process-wide pool is free, inside `bounds`.
pub fn run_job(job: &Job, bounds: &Bounds) -> JobOut {
    let mut out = JobOut::default();
    // a folder from before the DUT was stored once per run
    let _ = std::fs::remove_file(job.dir.join("dut.spice"));
    // co-simulated logic: its image copied into the run folder under a name
    // ngspice can read (cosim::localize), or no run at all
    let deck = if job.deck.contains("d_cosim") {
        match std::fs::create_dir_all(&job.dir).map_err(anyhow::Error::from).and_then(|_| cosim::localize(&job.deck, &job.dir)) {
            Ok(d) => d,
            Err(e) => {
                out.failure = Some(format!("the co-simulated logic cannot be loaded, so the bench does not run: {e:#}"));
                return out;
            }
        }
    } else {
        job.deck.clone()
    };
    let slot = Slot::take();
    let res = kit::ngspice::run_batch_limited(&job.dir, &deck, &[], &bounds.limits());
    drop(slot);
    match res {
        Err(e) => out.failure = Some(format!("cannot run ngspice in {}: {e} (is ngspice 45 installed and on PATH? scripts/setup installs it)", job.dir.display())),
        Ok(b) => {
            out.cpu_s = b.cpu_s;
            out.wall_s = b.wall_s;
            out.max_rss_kb = b.max_rss_kb;
            out.log_excerpt = parse::error_lines(&b.log);
            if let Some(why) = bounds.hit(&b) {
                out.failure = Some(why);
                out.bound_hit = true;
                return out;
            }
            // a keyed draw that did not reach its device (a vector or a
            // parameter ngspice refused): the draws are not the keyed ones
            let keyed = mismatch::keyed_errors(&b.log);
            if !keyed.is_empty() {
                out.failure = Some(format!("the Monte Carlo's keyed draws did not all reach the devices, so no draw of this run stands (ngspice: {})", keyed.join(" | ")));
                return out;
            }
            let unmade = parse::unmade_vectors(&job.deck, &b.log);
            if !unmade.is_empty() {
                out.failure = Some(format!("the bench's script reads {} that no line of it makes (ngspice: no such vector): a condition on it is never true, so no figure of this run stands", unmade.join(", ")));
                return out;
            }
            // co-simulated logic that did not load leaves its outputs at 0
            if job.deck.contains("d_cosim") {
                let c = cosim::log_errors(&b.log);
                if !c.is_empty() {
                    out.failure = Some(format!("the co-simulated Verilog did not run, so no figure of this run stands (ngspice: {})", c.join(" | ")));
                    return out;
                }
            }
            out.results = parse::results(&b.log);
            out.bench_errors = parse::bench_errors(&b.log);
            out.vectors = parse::vector_blocks(&b.log);
            out.temps = parse::analysis_temps(&b.log);
            if !b.ok {
                out.failure = Some(if b.status.starts_with("signal") {
                    // a failed allocation can kill it before it says so
                    format!("ngspice was killed ({}), under the memory bound of {} bytes (Bounds::mem_bytes): a crash or an allocation that did not fit", b.status, bounds.mem_bytes)
                } else {
                    format!("ngspice exited with {}", b.status)
                });
            }
        }
    }
    out
}

/// Run jobs on up to `n` threads (clamped to 1..=`slots`); results in the
/// jobs' order.
pub fn run_all(jobs: &[Job], n: usize, bounds: &Bounds) -> Vec<JobOut> {
    run_all_counted(jobs, n, bounds).0
}

/// `run_all`, with the CPU its worker threads spent (starting ngspice,
/// reading its logs), s.
pub fn run_all_counted(jobs: &[Job], n: usize, bounds: &Bounds) -> (Vec<JobOut>, f64) {
    let queue: Mutex<VecDeque<usize>> = Mutex::new((0..jobs.len()).collect());
    let results: Mutex<Vec<Option<JobOut>>> = Mutex::new(vec![None; jobs.len()]);
    let cpu: Mutex<f64> = Mutex::new(0.0);
    let n = n.clamp(1, slots()).min(jobs.len().max(1));
    std::thread::scope(|s| {
        for _ in 0..n {
            s.spawn(|| {
                let t0 = thread_cpu_s();
                loop {
                    let next = queue.lock().unwrap_or_else(|e| e.into_inner()).pop_front();
                    let Some(i) = next else { break };
                    let r = run_job(&jobs[i], bounds);
                    results.lock().unwrap_or_else(|e| e.into_inner())[i] = Some(r);
                }
                *cpu.lock().unwrap_or_else(|e| e.into_inner()) += thread_cpu_s() - t0;
            });
        }
    });
    let outs = results
        .into_inner()
        .unwrap_or_else(|e| e.into_inner())
        .into_iter()
        .map(|r| r.unwrap_or_default())
        .collect();
    (outs, cpu.into_inner().unwrap_or_else(|e| e.into_inner()))
}

/// The corner the Monte Carlo runs at: the first typical one, else the first.
pub fn mc_corner(table: &SpecTable) -> Option<&kit::Corner> {
    table.corners.iter().find(|c| c.process == kit::Process::Tt).or(table.corners.first())
}

/// The benches a run of this purpose runs: (at every corner, Monte Carlo).
pub fn benches_for(table: &SpecTable, purpose: Purpose) -> (BTreeSet<String>, BTreeSet<String>) {
    match purpose {
        Purpose::Characterize => (table.corner_benches(), table.mc_benches()),
        Purpose::Grade => {
            let of = |over: spec::Over| table.rows.iter().filter(|r| r.over == over && r.built()).map(|r| r.bench.clone()).collect::<BTreeSet<String>>();
            (of(spec::Over::Corners), of(spec::Over::MonteCarlo))
        }
        Purpose::MonteCarlo => (BTreeSet::new(), benches_for(table, Purpose::Grade).1),
    }
}

/// A DUT read, checked, stored once and ready to run, with its benches.
struct Prep {
    /// the run root, absolute
    root: PathBuf,
    /// `.include "<root>/dut.spice"`
    dut_line: String,
    devs: Vec<devices::Inst>,
    /// the R elements' node pairs (an extraction's wiring)
    wires: Vec<(String, String)>,
    corner_benches: BTreeMap<String, BenchFile>,
    mc_benches: BTreeMap<String, BenchFile>,
    lib: ModelLib,
    notes: Vec<String>,
    library_cut_s: f64,
    /// more than `bench::LARGE_DUT_ELEMENTS` elements
    large: bool,
    /// `{{COMMON}}`: the benches' shared folder, absolute
    common: String,
    /// `pre_osdi` lines (`RunOpts::osdi`), absolute paths
    osdi_lines: String,
    /// the Monte Carlo's DUT (`<root>/dut_mc.spice`, every kit device
    /// passed its keyed numbers) and its include line, when a Monte Carlo runs
    mc_dut: Option<(mismatch::KeyedDut, String)>,
    /// the co-simulated blocks' placeholders and compiled images
    cosim: Vec<(String, String)>,
    /// why the Monte Carlo cannot run with keyed draws (a kit subcircuit
    /// whose random calls cannot be keyed, a netlist that is not flat):
    /// none of its benches runs, and its rows get no figure
    mc_refused: Option<String>,
}

/// Everything that can be refused is refused here, before any run: a
/// planned table, benches that do not fit the table's ports, a netlist
/// whose subcircuit or ports are not the table's.
#[allow(clippy::too_many_arguments)]
fn prepare(kit: &Kit, table: &SpecTable, dut: &Dut, opts: &RunOpts, mode: RunMode, sections: &[String], corner_names: &BTreeSet<String>, mc_names: &BTreeSet<String>, mc_section: Option<&str>) -> Result<Prep> {
    if table.block.stage == Stage::Planned {
        bail!("the table of {} is at stage planned: it has no reference and its benches are not written; nothing is graded against it", table.block.name);
    }
    let dir = table.bench_dir();
    let corner_benches = bench::load(&dir, corner_names)?;
    let mc_benches = bench::load(&dir, mc_names)?;
    for b in corner_benches.values().chain(mc_benches.values()) {
        b.fits(&table.block.ports).with_context(|| format!("spec table of {}", table.block.name))?;
    }
    // a Monte Carlo bench that did not set the keyed draws would run every
    // device at its nominal value
    for b in mc_benches.values() {
        let looped = b.text.contains("{{MC_DRAWS}}") && b.text.contains("{{MC_DRAW}}");
        if !looped && !b.one_draw_per_process() {
            bail!("Monte Carlo bench {} does not set the keyed draws: `{{{{MC_DRAWS}}}}` before its loop and `{{{{MC_DRAW}}}}` in place of `reset` at each draw's start, or, one draw per process, `{{{{MC_DRAW_PARAMS}}}}` after the DUT and `{{{{MC_K}}}}` (benches/README.md)", b.name);
        }
    }
    let text = std::fs::read(&dut.netlist).with_context(|| format!("cannot read the DUT netlist {}", dut.netlist.display()))?;
    let text = String::from_utf8(text).map_err(|_| anyhow::anyhow!("the DUT netlist {} is not text", dut.netlist.display()))?;
    dut_guard(&text).with_context(|| format!("DUT netlist {}", dut.netlist.display()))?;
    let hdr = netlist::read_subckt_header(&text, &dut.subckt).with_context(|| format!("DUT netlist {}", dut.netlist.display()))?;
    netlist::check_ports(&hdr, &table.block.ports).with_context(|| format!("DUT netlist {}", dut.netlist.display()))?;
    std::fs::create_dir_all(&opts.root).with_context(|| format!("cannot create the run folder {}", opts.root.display()))?;
    let root = std::path::absolute(&opts.root).with_context(|| format!("cannot make the run folder {} absolute", opts.root.display()))?;
    // the DUT, once per run: every deck includes it by absolute path
    let dut_path = root.join("dut.spice");
    let dut_line = bench::dut_line(&dut_path)?;
    if std::fs::read(&dut_path).map(|b| b != text.as_bytes()).unwrap_or(true) {
        std::fs::write(&dut_path, &text).with_context(|| format!("cannot write {}", dut_path.display()))?;
    }
    let devs = devices::instances(&text, &dut.subckt);
    let wires = devices::wires(&text, &dut.subckt);
    let mut notes = Vec::new();
    let elements = bench::element_count(&text);
    let large = elements > bench::LARGE_DUT_ELEMENTS;
    if large {
        notes.push(format!(
            "a large DUT ({elements} elements, over {}): solved with KLU (SPARSE where a bench runs a noise analysis), the benches' own vectors saved",
            bench::LARGE_DUT_ELEMENTS
        ));
    }
    let mut sections = sections.to_vec();
    sections.sort();
    sections.dedup();
    let t0 = Instant::now();
    let full = || ModelLib::full_for(kit, &root.join("models").join("full"), &sections);
    let usage = models::kit_usage(&text);
    let keyed: Vec<String> = mc_section.map(|s| vec![s.to_string()]).unwrap_or_default();
    let mut lib = match mode.lib {
        LibMode::Full => full()?,
        LibMode::Auto => {
            // a behavioural model (OSDI) calls no kit device: the cut
            // library then holds the sections' parameters only
            if usage.names.is_empty() && opts.osdi.is_empty() {
                full()?
            } else {
                // one folder per set of sections, so that runs with
                // different corner sets under one root do not collide
                let tag = sections.join("_");
                match models::write_cut_library_keyed(kit, &root.join("models").join(tag), &sections, &usage, &keyed) {
                    Ok(l) => l,
                    Err(e) => {
                        notes.push(format!("full library: the cut-down one is not possible here ({e:#})"));
                        full()?
                    }
                }
            }
        }
    };
    // The Monte Carlo's section is always the keyed cut (its subcircuits
    // rewritten: crate::mismatch); with the full library for the corners
    // it is written on its own, and where it cannot be, no Monte Carlo runs.
    let mut mc_refused = None;
    if let Some(s) = mc_section.filter(|s| !lib.keyed.contains(*s)) {
        match models::write_cut_library_keyed(kit, &root.join("models").join(format!("keyed_{s}")), &keyed, &usage, &keyed) {
            Ok(k) => {
                lib.sections.extend(k.sections);
                lib.keyed.extend(k.keyed);
                lib.keyed_slots.extend(k.keyed_slots);
            }
            Err(e) => mc_refused = Some(format!("the Monte Carlo's keyed library (section {s}) cannot be written, so no Monte Carlo runs: {e:#}")),
        }
    }
    let library_cut_s = t0.elapsed().as_secs_f64();
    notes.push(format!("library: {}{}", lib.path.display(), if lib.cut { " (cut down)" } else { "" }));
    if lib.cut && lib.bins_dropped > 0 {
        notes.push(format!("library: {} model bins the DUT's instances can select kept, {} left out", lib.bins_kept, lib.bins_dropped));
    }
    if !lib.unknown.is_empty() {
        notes.push(format!("library: the kit defines no {}: left out of the library (ngspice says so where the DUT calls it)", lib.unknown.join(", ")));
    }
    let common = bench::common_dir(&table.root)?;
    let mut osdi_lines = String::new();
    for o in &opts.osdi {
        let a = std::path::absolute(o).with_context(|| format!("cannot make {} absolute", o.display()))?;
        if !a.is_file() {
            bail!("the OSDI library {} is not there (compile the Verilog-A model with openvaf first)", a.display());
        }
        let Some(t) = a.to_str().filter(|t| !t.contains(['"', '\n', '\r', ' '])) else {
            bail!("the OSDI library's path {} cannot be written on a pre_osdi line (not UTF-8, or holding a blank, quote or line break)", a.display());
        };
        osdi_lines.push_str(&format!("pre_osdi {t}\n"));
    }
    let mut mc_dut = None;
    if mc_section.is_some() && mc_refused.is_none() {
        match mismatch::keyed_dut(&text, &dut.subckt, &lib.keyed_slots) {
            Ok(k) => {
                let p = root.join("dut_mc.spice");
                if std::fs::read(&p).map(|b| b != k.text.as_bytes()).unwrap_or(true) {
                    std::fs::write(&p, &k.text).with_context(|| format!("cannot write {}", p.display()))?;
                }
                mc_dut = Some((k, bench::dut_line(&p)?));
            }
            Err(e) => mc_refused = Some(format!("no Monte Carlo runs: {e:#}")),
        }
    }
    // the co-simulated logic, compiled once per run: no bench runs without it
    let cosim = cosim::compile_all(table, &root, &opts.cosim_sources)?.into_iter().map(|c| (c.placeholder, c.image.display().to_string())).collect();
    Ok(Prep { root, dut_line, devs, wires, corner_benches, mc_benches, lib, notes, library_cut_s, large, common, osdi_lines, cosim, mc_dut, mc_refused })
}

/// The DUT's text goes verbatim into every deck: refuse what would reach
/// outside the run folder, run commands or change the bench (admission
/// in the checker refuses these first; this holds for every caller).
/// Allowed: comments, `.subckt`/`.ends` blocks holding elements, `.param`
/// and `.model`, and a final `.end`.
fn dut_guard(text: &str) -> Result<()> {
    let mut depth = 0usize;
    for l in devices::logical_lines(text) {
        let word = l.split_whitespace().next().unwrap_or("").to_ascii_lowercase();
        let shown: String = l.chars().take(60).collect();
        match word.as_str() {
            ".subckt" => depth += 1,
            w if w.starts_with(".ends") => depth = depth.saturating_sub(1),
            ".end" if depth == 0 => {}
            ".param" | ".model" if depth > 0 => {}
            w if w.starts_with('.') => bail!("`{shown}` is not allowed in a DUT netlist: the bench supplies libraries, options and analyses (admit the netlist with the checker first)"),
            _ if depth == 0 => bail!("`{shown}` stands outside any .subckt: it would become part of every bench"),
            _ => {}
        }
    }
    Ok(())
}

/// The table's conditions and params as bench placeholders.
fn params(table: &SpecTable, full: bool) -> Vec<(String, f64)> {
    let mut v: Vec<(String, f64)> = table.conditions.as_params().into_iter().map(|(k, x)| (k.to_string(), x)).collect();
    v.extend(table.params.iter().map(|(k, p)| (k.clone(), p.value(full))));
    v
}

/// The table's RC unit (`[params]` rc_res_w, rc_res_l, rc_cap_w, rc_cap_l:
/// a res_high_po of a kit width and a MIM capacitor, um), if it names one.
pub const RC_UNIT_PARAMS: [&str; 4] = ["rc_res_w", "rc_res_l", "rc_cap_w", "rc_cap_l"];

/// `{{RC_SCALE}}`: the RC product of the table's RC unit at a corner
/// (process and temperature) over its value at tt, 27 C, by the kit's
/// formulas (kit::models, held to ngspice in crates/kit and the passive
/// test cells): what the corner's own time constant does to an RC
/// filter's cut-off, apart from the circuit. `None` when the table names
/// no RC unit.
pub fn rc_scale(table: &SpecTable, corner: &kit::Corner) -> Option<f64> {
    let (fets, process, temp) = (corner.process, corner.passives_process(), corner.temp);
    let get = |k: &str| table.params.get(k).map(|p| p.value(false));
    let [Some(rw), Some(rl), Some(cw), Some(cl)] = RC_UNIT_PARAMS.map(get) else { return None };
    let rc = |f, p, t| kit::models::res_high_po_ohms_with(f, p, rw, rl, t) * kit::models::mim_farads_at(p, cw, cl);
    Some(rc(fets, process, temp) / rc(kit::Process::Tt, kit::Process::Tt, 27.0))
}

/// The seed the Monte Carlo's draws are keyed by: the course staff's where
/// set, else the table's.
pub fn mc_seed(table: &SpecTable, opts: &RunOpts) -> u32 {
    opts.mc_seed.unwrap_or(table.conditions.mc_seed)
}

fn fill_for(p: &Prep, table: &SpecTable, dut: &Dut, opts: &RunOpts, mode: RunMode, c: &kit::Corner, section: String, mc: bool) -> bench::Fill {
    fill_draw(p, table, dut, opts, mode, c, section, mc, 0)
}

/// `fill_for` for draw `k` of a bench that runs one draw per process.
#[allow(clippy::too_many_arguments)]
fn fill_draw(p: &Prep, table: &SpecTable, dut: &Dut, opts: &RunOpts, mode: RunMode, c: &kit::Corner, section: String, mc: bool, k: u32) -> bench::Fill {
    let mut params = params(table, mode.full);
    if let Some(k) = rc_scale(table, c) {
        params.push(("rc_scale".into(), k));
    }
    let keyed = p.mc_dut.as_ref().filter(|_| mc);
    bench::Fill {
        lib_line: p.lib.lib_line(&section),
        dut_line: keyed.map(|k| k.1.clone()).unwrap_or_else(|| p.dut_line.clone()),
        temp: c.temp,
        vdd: c.vdd,
        ports: table.block.ports.clone(),
        subckt: dut.subckt.clone(),
        ops: bench::op_lines(&p.devs),
        full: mode.full,
        mc_runs: opts.mc_runs,
        mc_draws: keyed.map(|k| k.0.draws_block(mc_seed(table, opts), opts.mc_runs)).unwrap_or_default(),
        mc_draw: keyed.map(|k| k.0.draw_step()).unwrap_or_else(|| "reset".into()),
        mc_k: k,
        mc_draw_params: keyed.map(|x| x.0.draw_params(mc_seed(table, opts), k)).unwrap_or_default(),
        params,
        common: p.common.clone(),
        cosim: p.cosim.clone(),
        helper: false,
    }
}

/// A second run's latched op points say that the helper was in: the
/// circuit has no op point of its own within the band.
fn with_helper_said(mut o: JobOut) -> JobOut {
    for e in o.bench_errors.iter_mut().filter(|e| e.contains(bench::HELPER_RETRY)) {
        e.push_str(", even with the DC helper in: the circuit has no op point of its own near vcmref");
    }
    o
}

/// The jobs whose bench reported its op point latched and carries DC-helper
/// lines, made again with the helper in: (index into `jobs`, new job).
fn helper_retries(p: &Prep, table: &SpecTable, dut: &Dut, opts: &RunOpts, mode: RunMode, jobs: &[Job], outs: &[JobOut]) -> Result<Vec<(usize, Job)>> {
    let mut v = Vec::new();
    for (i, (j, o)) in jobs.iter().zip(outs).enumerate() {
        if !o.bench_errors.iter().any(|e| e.contains(bench::HELPER_RETRY)) {
            continue;
        }
        let mc = j.corner == MC;
        let b = if mc { p.mc_benches.get(&j.bench) } else { p.corner_benches.get(&j.bench) };
        let Some(b) = b.filter(|b| b.has_helper()) else { continue };
        let c = if mc { mc_corner(table) } else { table.corners.iter().find(|c| c.name == j.corner) };
        let Some(c) = c else { continue };
        let mut f = fill_for(p, table, dut, opts, mode, c, c.section(mc), mc);
        f.helper = true;
        v.push((i, Job { corner: j.corner.clone(), bench: j.bench.clone(), dir: j.dir.join("helper"), deck: deck_for(p, b, &f, mode)? }));
    }
    Ok(v)
}

/// A bench filled, made ready for a large DUT if it is one, and bounded.
fn deck_for(p: &Prep, b: &BenchFile, f: &bench::Fill, mode: RunMode) -> Result<String> {
    let d = bench::fill(b, f)?;
    let d = if p.large { bench::for_large_dut(&d) } else { d };
    if d.contains("d_cosim") {
        cosim::one_analysis(&d).with_context(|| format!("bench {}", b.name))?;
    }
    let d = mode.bounds.apply(&d).with_context(|| format!("bench {}", b.name))?;
    Ok(if p.osdi_lines.is_empty() { d } else { with_osdi(&d, &p.osdi_lines) })
}

/// The `pre_osdi` lines right after the deck's first `.control` line:
/// ngspice runs `pre_` commands before it reads the circuit, wherever they
/// stand in the block.
fn with_osdi(deck: &str, lines: &str) -> String {
    let mut out = String::with_capacity(deck.len() + lines.len());
    let mut done = false;
    for l in deck.split_inclusive('\n') {
        out.push_str(l);
        if !done && l.trim().eq_ignore_ascii_case(".control") {
            out.push_str(lines);
            done = true;
        }
    }
    out
}

/// Run one bench at one corner (a Monte Carlo bench at that corner's `_mm`
/// section) and return its raw `key=value` results; a bench failure, a
/// stop at a bound, a missing result key or a `@@!` error is an error here.
pub fn run_one(kit: &Kit, table: &SpecTable, dut: &Dut, corner: &kit::Corner, bench_name: &str, opts: &RunOpts, mode: RunMode) -> Result<BTreeMap<String, f64>> {
    let mm = table.mc_benches().contains(bench_name);
    let section = corner.section(mm);
    let (cn, mn) = if mm { (BTreeSet::new(), BTreeSet::from([bench_name.to_string()])) } else { (BTreeSet::from([bench_name.to_string()]), BTreeSet::new()) };
    let p = prepare(kit, table, dut, opts, mode, std::slice::from_ref(&section), &cn, &mn, mm.then_some(section.as_str()))?;
    let b = p
        .corner_benches
        .get(bench_name)
        .or(p.mc_benches.get(bench_name))
        .with_context(|| format!("the table of {} names no bench {bench_name}", table.block.name))?;
    if let Some(why) = &p.mc_refused {
        bail!("{} {bench_name}: {why}", corner.name);
    }
    if mm && b.one_draw_per_process() {
        bail!("{bench_name} runs one Monte Carlo draw per ngspice process: run it through sim::run, which makes a job per draw");
    }
    let mut f = fill_for(&p, table, dut, opts, mode, corner, section, mm);
    let deck = deck_for(&p, b, &f, mode)?;
    let job = Job { corner: corner.name.clone(), bench: bench_name.to_string(), dir: p.root.join(&corner.name).join(bench_name), deck };
    let mut out = run_job(&job, &mode.bounds);
    if b.has_helper() && out.bench_errors.iter().any(|e| e.contains(bench::HELPER_RETRY)) {
        f.helper = true;
        let again = Job { dir: job.dir.join("helper"), deck: deck_for(&p, b, &f, mode)?, ..job };
        out = with_helper_said(run_job(&again, &mode.bounds));
    }
    if let Some(f) = out.failure {
        bail!("{} {bench_name}: {f} ({})", corner.name, out.log_excerpt);
    }
    if let Some(t) = out.temps.iter().find(|t| (*t - corner.temp).abs() > 1e-6) {
        bail!("{} {bench_name}: ngspice ran an analysis at {t} C, the corner is at {} C", corner.name, corner.temp);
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
    // what the runner makes of a noise bench's contributions is not printed
    let derived: Vec<String> = table.noise.as_ref().filter(|n| n.bench == bench_name && !mc).map(|n| n.derived_keys()).unwrap_or_default();
    wanted_keys(table, bench_name, mc)
        .into_iter()
        .filter(|k| !derived.contains(k))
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
/// benches, on `dut` (short bench forms, cut-down library where it applies):
/// the flow's characterization, cross-checks included.
pub fn characterize(kit: &Kit, table: &SpecTable, dut: &Dut, opts: &RunOpts) -> Result<Measured> {
    characterize_mode(kit, table, dut, opts, RunMode::default())
}

/// `characterize` with a choice of bench forms, library, purpose and bounds.
pub fn characterize_mode(kit: &Kit, table: &SpecTable, dut: &Dut, opts: &RunOpts, mode: RunMode) -> Result<Measured> {
    run(kit, table, dut, opts, mode).map(|r| r.measured)
}

/// A grade's run: only the benches the table's rows name (`Purpose::Grade`),
/// with its cost. What the checker calls.
pub fn grade_run(kit: &Kit, table: &SpecTable, dut: &Dut, opts: &RunOpts) -> Result<Run> {
    run(kit, table, dut, opts, RunMode::grade())
}

/// Run the benches `mode.purpose` names on `dut`, at the table's corners and
/// in its Monte Carlo; the figures, and what they cost.
pub fn run(kit: &Kit, table: &SpecTable, dut: &Dut, opts: &RunOpts, mode: RunMode) -> Result<Run> {
    let t0 = Instant::now();
    let cpu0 = thread_cpu_s();
    let (corner_names, mc_names) = benches_for(table, mode.purpose);
    let mcc = mc_corner(table).cloned();
    let with_mc = opts.mc_runs > 0 && mcc.is_some() && !mc_names.is_empty();
    let mc_names = if with_mc { mc_names } else { BTreeSet::new() };
    // sections: each corner's process, and the Monte Carlo's _mm one
    let mut sections: Vec<String> = if corner_names.is_empty() { Vec::new() } else { table.corners.iter().map(|c| c.section(false)).collect() };
    if let (Some(c), true) = (&mcc, with_mc) {
        sections.push(c.section(true));
    }
    let mc_section = mcc.as_ref().filter(|_| with_mc).map(|c| c.section(true));
    let p = prepare(kit, table, dut, opts, mode, &sections, &corner_names, &mc_names, mc_section.as_deref())?;
    let mut m = Measured { notes: p.notes.clone(), mc_corner: mcc.as_ref().map(|c| c.name.clone()).unwrap_or_default(), ..Default::default() };

    let mut jobs = Vec::new();
    for c in &table.corners {
        let f = fill_for(&p, table, dut, opts, mode, c, c.section(false), false);
        for (name, b) in &p.corner_benches {
            jobs.push(Job { corner: c.name.clone(), bench: name.clone(), dir: p.root.join(&c.name).join(name), deck: deck_for(&p, b, &f, mode)? });
        }
    }
    if let Some(why) = &p.mc_refused {
        m.errors.push(format!("{MC}: {why}"));
    }
    if let (Some(c), true, None) = (&mcc, with_mc, &p.mc_refused) {
        let f = fill_for(&p, table, dut, opts, mode, c, c.section(true), true);
        for (name, b) in &p.mc_benches {
            if b.one_draw_per_process() {
                // a co-simulation: each draw its own process and folder
                for k in 0..opts.mc_runs {
                    let f = fill_draw(&p, table, dut, opts, mode, c, c.section(true), true, k);
                    jobs.push(Job { corner: MC.into(), bench: name.clone(), dir: p.root.join(MC).join(name).join(format!("draw{k}")), deck: deck_for(&p, b, &f, mode)? });
                }
                continue;
            }
            jobs.push(Job { corner: MC.into(), bench: name.clone(), dir: p.root.join(MC).join(name), deck: deck_for(&p, b, &f, mode)? });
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
            let per_draw = p.mc_benches.get(&j.bench).map(|b| b.one_draw_per_process()).unwrap_or(false);
            let runs = if per_draw {
                // its draws are its jobs, one each
                jobs.iter().filter(|x| x.corner == MC && x.bench == j.bench).count() as u32
            } else {
                bench::mc_runs_of(&j.deck).with_context(|| format!("Monte Carlo bench {}: no `dowhile k < N` line", j.bench))?
            };
            // the deck draws keyed numbers for every kit device that takes them
            if let Some((k, _)) = &p.mc_dut {
                let set = if per_draw { j.deck.matches("\n.param keyed_g").count() } else { j.deck.matches("\nalterparam keyed_g").count() };
                let want: usize = k.insts.iter().map(|d| d.slots).sum();
                if set != want {
                    bail!("Monte Carlo bench {}: its deck sets {set} keyed numbers per draw, the DUT's devices take {want}", j.bench);
                }
            }
            m.mc_runs = runs;
            m.mc_seed = if opts.mc_seed.is_some() { None } else { Some(table.conditions.mc_seed) };
            m.mc_seed_set = opts.mc_seed.is_some();
            continue;
        }
        match m.conditions.get(&j.corner) {
            Some(prev) if *prev != got => bail!("{}: benches disagree on the conditions ({prev:?} against {got:?})", j.corner),
            _ => {
                m.conditions.insert(j.corner.clone(), got);
            }
        }
    }

    let (mut outs, mut worker_cpu_s) = run_all_counted(&jobs, opts.jobs, &mode.bounds);
    // Op points that came out latched: the same benches again with the DC
    // helper in (each in a folder of its own beside the first run's); their
    // figures replace the first run's, and a note says so.
    let retries = helper_retries(&p, table, dut, opts, mode, &jobs, &outs)?;
    let mut retry_costs = Vec::new();
    if !retries.is_empty() {
        let again: Vec<Job> = retries.iter().map(|(_, j)| j.clone()).collect();
        let (outs_again, cpu_again) = run_all_counted(&again, opts.jobs, &mode.bounds);
        worker_cpu_s += cpu_again;
        for ((i, j), o) in retries.iter().zip(outs_again) {
            m.notes.push(format!("{} {}: the op point latched as the circuit stood; solved again with the DC helper (benches/common/dc_cm_helper.sp)", j.corner, j.bench));
            let first = std::mem::replace(&mut outs[*i], with_helper_said(o));
            retry_costs.push(BenchCost { corner: j.corner.clone(), bench: format!("{} (first run, latched)", j.bench), cpu_s: first.cpu_s, wall_s: first.wall_s, max_rss_kb: first.max_rss_kb });
        }
    }

    let mut draws: BTreeMap<String, Vec<(u32, f64)>> = BTreeMap::new();
    for (job, out) in jobs.iter().zip(outs.iter()) {
        let where_ = format!("{} {}", job.corner, job.bench);
        let mc = job.corner == MC;
        let excerpt = if out.log_excerpt.is_empty() { String::new() } else { format!(" (ngspice: {})", out.log_excerpt) };
        if let Some(f) = &out.failure {
            m.errors.push(format!("{where_}: {f}{excerpt}"));
            if out.bound_hit {
                m.bounds_hit.push(format!("{where_}: {f}"));
            }
        }
        // The temperature is what ngspice says it ran at, not what the
        // deck's text seems to set: a `.temp` line, say, overrides
        // `.option temp=`. A bench at another temperature than its corner's
        // gives no figure.
        let want = if mc { mcc.as_ref().map(|c| c.temp) } else { table.corners.iter().find(|c| c.name == job.corner).map(|c| c.temp) };
        let off = want.and_then(|w| out.temps.iter().copied().find(|t| (t - w).abs() > 1e-6).map(|t| (w, t)));
        if let Some((want, got)) = off {
            m.errors.push(format!("{where_}: ngspice ran an analysis at {got} C, the corner is at {want} C (a `.temp` or second `.option temp` line in the bench?): no figure of this bench is kept"));
            if let Some(c) = m.conditions.get_mut(&job.corner) {
                c.temp = got;
            }
            continue;
        }
        if out.failure.is_none() && out.temps.is_empty() {
            m.errors.push(format!("{where_}: ngspice reported no analysis (no `Doing analysis at TEMP` line){excerpt}"));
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
    let mut short: BTreeMap<String, Vec<u32>> = BTreeMap::new();
    for (k, mut d) in draws {
        d.sort_by_key(|x| x.0);
        if (d.len() as u32) < opts.mc_runs {
            short.insert(k.clone(), (0..opts.mc_runs).filter(|i| !d.iter().any(|x| x.0 == *i)).collect());
        }
        m.draws.insert(k, d.into_iter().map(|x| x.1).collect());
    }
    for (k, xs) in &m.draws {
        if let Some(gone) = short.get(k) {
            // a statistic over the draws that converged would be over a
            // subset the circuit chose: none is given
            let list: Vec<String> = gone.iter().take(10).map(|i| i.to_string()).collect();
            let more = if gone.len() > 10 { format!(" and {} more", gone.len() - 10) } else { String::new() };
            m.errors.push(format!("mc {k}: {} of {} Monte Carlo runs gave a value (none from draw {}{more}): no statistic of these draws is given", xs.len(), opts.mc_runs, list.join(", ")));
            continue;
        }
        for s in Stat::ALL {
            if let Some(v) = s.of(xs) {
                m.mc.insert(format!("{k}.{}", s.name()), v);
            }
        }
    }
    m.op_points.retain(|_, v| !v.is_empty());

    // the noise bench's contributions, grouped and held against the
    // table's equations
    if let Some(n) = table.noise.as_ref().filter(|n| p.corner_benches.contains_key(&n.bench)) {
        let conds = params(table, mode.full);
        for c in &table.corners {
            let Some(o) = jobs.iter().zip(outs.iter()).find(|(j, _)| j.corner == c.name && j.bench == n.bench).map(|x| x.1) else { continue };
            if o.failure.is_some() || !o.bench_errors.is_empty() {
                continue;
            }
            let (fig, view, errs) = noise::evaluate(n, &o.vectors, &p.devs, c, &conds, opts.opamp_noise.get(&c.name));
            for (k, v) in fig {
                m.corners.entry(c.name.clone()).or_default().insert(format!("{}.{k}", n.bench), v);
            }
            for e in errs {
                m.errors.push(format!("{} {}: {e}", c.name, n.bench));
            }
            m.noise.insert(c.name.clone(), view);
        }
    }
    // estimates, from each corner's op points (those whose bench ran)
    let conds = params(table, mode.full);
    for c in table.corners.iter().filter(|_| !p.corner_benches.is_empty()) {
        let empty = BTreeMap::new();
        let ops = m.op_points.get(&c.name).unwrap_or(&empty);
        let gamma = |d: &devices::Inst, gm_id: f64| gamma_of(d, gm_id, c);
        for e in table.estimates.iter().filter(|e| p.corner_benches.contains_key(e.from())) {
            let x = estimates::Inputs { ops, devs: &p.devs, wires: &p.wires, conditions: &conds, temp_c: c.temp, process: c.process, gamma: &gamma };
            match estimates::evaluate(e, &x) {
                Ok(v) => {
                    m.corners.entry(c.name.clone()).or_default().insert(format!("estimate.{}", e.id()), v);
                }
                Err(why) => m.notes.push(format!("{} estimate {}: {why}", c.name, e.id())),
            }
        }
    }
    let benches: Vec<BenchCost> = jobs
        .iter()
        .zip(outs.iter())
        .map(|(j, o)| BenchCost { corner: j.corner.clone(), bench: j.bench.clone(), cpu_s: o.cpu_s, wall_s: o.wall_s, max_rss_kb: o.max_rss_kb })
        .chain(retry_costs)
        .collect();
    let stats = RunStats {
        processes: benches.len(),
        ngspice_cpu_s: benches.iter().map(|b| b.cpu_s).sum(),
        ngspice_wall_s: benches.iter().map(|b| b.wall_s).sum(),
        checker_cpu_s: thread_cpu_s() - cpu0 + worker_cpu_s,
        worker_cpu_s,
        wall_s: t0.elapsed().as_secs_f64(),
        library_cut_s: p.library_cut_s,
        benches,
    };
    Ok(Run { measured: m, stats })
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
