//! Runs the ngspice benches of benches/ota5t/ on any DUT netlist (the
//! reference's, a post-layout extracted one, a student's) and returns the
//! measured figures, the Monte Carlo statistics and the cross-checks.
//!
//! Every bench runs in its own folder under `RunOpts::root`
//! (`<root>/<corner>/<bench>/`) holding its own `.spiceinit`
//! (`kit::SPICEINIT`), a copy of the DUT netlist (`dut.spice`, the only file
//! the bench includes from the folder) and the filled script (`deck.cir`);
//! ngspice runs in batch (`ngspice -b`) there with one thread. Results are the
//! `@@ key=value` lines the scripts echo. A failing bench leaves its figures
//! out and adds a sentence to `Measured::errors`; nothing here panics on a
//! bad netlist or a failed simulation.

pub mod bench;
pub mod models;
pub mod parse;
pub mod pelgrom;

use anyhow::{bail, Context, Result};
use bench::{Bench, BenchCtx};
use kit::Kit;
use models::{LibMode, ModelLib};
use serde::{Deserialize, Serialize};
use spec::SpecTable;
use std::collections::{BTreeMap, VecDeque};
use std::path::{Path, PathBuf};
use std::sync::{Condvar, Mutex};
use std::time::Instant;

/// Figure names, as the spec rows name them (`SpecRow::figure`).
pub mod figures {
    pub const DC_GAIN_DB: &str = "dc_gain_db";
    pub const GBW_HZ: &str = "gbw_hz";
    pub const PM_DEG: &str = "pm_deg";
    pub const OFFSET_SYS_V: &str = "offset_sys_v";
    pub const IDD_A: &str = "idd_a";
    /// from the Monte Carlo (`Measured::mc`)
    pub const OFFSET_SIGMA_V: &str = "offset_sigma_v";
    pub const OFFSET_MEAN_V: &str = "offset_mean_v";
    pub const MC_RUNS: &str = "runs";
    /// measured, not graded (no row yet)
    pub const SLEW_RISE_VPS: &str = "slew_rise_vps";
    pub const SLEW_FALL_VPS: &str = "slew_fall_vps";
    pub const LOOP_UGF_HZ: &str = "loop_ugf_hz";
    /// cross-checks (`Measured::crosscheck`)
    pub const GBW_STEP_HZ: &str = "gbw_step_hz";
    pub const DC_GAIN_SWEEP_DB: &str = "dc_gain_sweep_db";
    pub const IDD_TRAN_A: &str = "idd_tran_a";
    pub const OFFSET_SIGMA_PELGROM_V: &str = "offset_sigma_pelgrom_v";
    /// phase margin from the open-loop AC phase at the GBW
    pub const PM_OL_DEG: &str = "pm_ol_deg";
}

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
    /// corner name -> figure -> value
    pub corners: BTreeMap<String, BTreeMap<String, f64>>,
    /// offset_sigma_v, offset_mean_v, runs
    pub mc: BTreeMap<String, f64>,
    /// corner -> independent figures
    pub crosscheck: BTreeMap<String, BTreeMap<String, f64>>,
    /// bench failures, in words
    pub errors: Vec<String>,
    /// corner -> `<device>.<quantity>` -> value (gm, gds, id, vth, vds, vgs,
    /// vdsat of each MOSFET the DUT netlist names)
    #[serde(default)]
    pub op_points: BTreeMap<String, BTreeMap<String, f64>>,
    /// which library ran, wall time: facts about the run, not figures
    #[serde(default)]
    pub notes: Vec<String>,
    /// corner -> the process section, temperature and supply read back from
    /// the decks that ran (every bench of a corner must agree)
    #[serde(default)]
    pub conditions: BTreeMap<String, kit::Corner>,
    /// the Monte Carlo as it ran: the seed and run count in its deck
    #[serde(default)]
    pub mc_seed: u32,
    #[serde(default)]
    pub mc_runs: u32,
}

impl Measured {
    pub fn figure(&self, corner: &str, figure: &str) -> Option<f64> {
        self.corners.get(corner).and_then(|m| m.get(figure)).copied()
    }
    pub fn cross(&self, corner: &str, name: &str) -> Option<f64> {
        self.crosscheck.get(corner).and_then(|m| m.get(name)).copied()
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
    pub bench: Bench,
    pub dir: PathBuf,
    pub deck: String,
}

/// What one run gave.
#[derive(Debug, Clone, Default)]
pub struct JobOut {
    pub results: BTreeMap<String, f64>,
    /// the reason, when ngspice did not run or exited with an error
    pub failure: Option<String>,
    pub log_excerpt: String,
    pub seconds: f64,
}

/// Run one job in its folder: .spiceinit, dut.spice, deck.cir, ngspice -b.
pub fn run_job(job: &Job, dut_text: &str) -> JobOut {
    let t0 = Instant::now();
    let mut out = JobOut::default();
    let prep = (|| -> Result<()> {
        std::fs::create_dir_all(&job.dir)?;
        std::fs::write(job.dir.join(".spiceinit"), kit::SPICEINIT)?;
        std::fs::write(job.dir.join("dut.spice"), dut_text)?;
        std::fs::write(job.dir.join("deck.cir"), &job.deck)?;
        Ok(())
    })();
    if let Err(e) = prep {
        out.failure = Some(format!("cannot prepare {}: {e}", job.dir.display()));
        return out;
    }
    let _slot = Slot::take();
    let res = std::process::Command::new("ngspice")
        .arg("-b")
        .arg("deck.cir")
        .current_dir(&job.dir)
        // no .spiceinit or history from the user's home
        .env("HOME", &job.dir)
        .env("OMP_NUM_THREADS", "1")
        .stdin(std::process::Stdio::null())
        .output();
    drop(_slot);
    out.seconds = t0.elapsed().as_secs_f64();
    match res {
        Err(e) => out.failure = Some(format!("cannot run ngspice: {e}")),
        Ok(o) => {
            let mut log = String::from_utf8_lossy(&o.stdout).into_owned();
            log.push_str(&String::from_utf8_lossy(&o.stderr));
            let _ = std::fs::write(job.dir.join("ngspice.log"), &log);
            out.results = parse::results(&log);
            out.log_excerpt = parse::error_lines(&log);
            if !o.status.success() {
                out.failure = Some(format!("ngspice exited with {}", o.status));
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

/// Phase margin from the loop-gain bench's numbers: the phase at the unity
/// crossing, unwrapped from the phase at the lowest frequency. Fails when the
/// loop gain is below 1 or negative (positive feedback) at low frequency.
pub fn phase_margin(loop_dc: f64, ph0_deg: f64, phx_deg: f64) -> Result<f64> {
    if loop_dc.is_nan() || loop_dc <= 1.0 {
        bail!("loop gain at low frequency is {loop_dc:.3}, below 1: no unity crossing to take a margin at");
    }
    let turns = (ph0_deg / 360.0).round();
    let ph0w = ph0_deg - 360.0 * turns;
    if ph0w.abs() > 90.0 {
        bail!("loop gain is negative at low frequency (phase {ph0_deg:.1} deg): the feedback is positive");
    }
    Ok(180.0 + (phx_deg - 360.0 * turns))
}

struct Prep {
    text: String,
    devs: Vec<pelgrom::MosDev>,
    lib: ModelLib,
    notes: Vec<String>,
    gbw_min: f64,
}

/// Read and check the DUT, choose (and if need be write) the library.
fn prepare(kit: &Kit, table: &SpecTable, dut: &Dut, opts: &RunOpts, mode: RunMode, sections: &[String]) -> Result<Prep> {
    let text = std::fs::read(&dut.netlist).with_context(|| format!("cannot read the DUT netlist {}", dut.netlist.display()))?;
    let text = String::from_utf8(text).map_err(|_| anyhow::anyhow!("the DUT netlist {} is not text", dut.netlist.display()))?;
    let hdr = netlist::read_subckt_header(&text, &dut.subckt).with_context(|| format!("DUT netlist {}", dut.netlist.display()))?;
    netlist::check_ports(&hdr, &table.block.ports).with_context(|| format!("DUT netlist {}", dut.netlist.display()))?;
    std::fs::create_dir_all(&opts.root).with_context(|| format!("cannot create {}", opts.root.display()))?;
    let devs = pelgrom::mos_devices(&text, &dut.subckt);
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
    let gbw_min = table.rows.iter().find(|r| r.figure == figures::GBW_HZ).map(|r| r.limit).unwrap_or(10e6);
    Ok(Prep { text, devs, lib, notes, gbw_min })
}

fn ctx_for(p: &Prep, table: &SpecTable, dut: &Dut, opts: &RunOpts, mode: RunMode, c: &kit::Corner, section: String) -> BenchCtx {
    BenchCtx {
        lib_line: p.lib.lib_line(&section),
        temp: c.temp,
        vdd: c.vdd,
        ibias: table.conditions.ibias,
        vcm: table.conditions.vcm,
        cload: table.conditions.cload,
        ports: table.block.ports.clone(),
        subckt: dut.subckt.clone(),
        ops: bench::op_lines(&p.devs),
        full: mode.full,
        mc_runs: opts.mc_runs,
        mc_seed: table.conditions.mc_seed,
        gbw_min: p.gbw_min,
    }
}

/// Run one bench at one corner (the Monte Carlo bench at that corner's
/// `_mm` section) and return its raw `key=value` results; a bench failure
/// is an error here.
pub fn run_one(kit: &Kit, table: &SpecTable, dut: &Dut, corner: &kit::Corner, b: Bench, opts: &RunOpts, mode: RunMode) -> Result<BTreeMap<String, f64>> {
    let mm = b == Bench::Mc;
    let section = corner.process.section(mm);
    let p = prepare(kit, table, dut, opts, mode, std::slice::from_ref(&section))?;
    let deck = bench::deck(b, &ctx_for(&p, table, dut, opts, mode, corner, section))?;
    let job = Job { corner: corner.name.clone(), bench: b, dir: opts.root.join(&corner.name).join(b.name()), deck };
    let out = run_job(&job, &p.text);
    if let Some(f) = out.failure {
        bail!("{} {}: {f} ({})", corner.name, b.name(), out.log_excerpt);
    }
    let missing: Vec<&str> = b.keys().iter().copied().filter(|k| !out.results.contains_key(*k)).collect();
    if !missing.is_empty() {
        bail!("{} {}: no {} measured ({})", corner.name, b.name(), missing.join(", "), out.log_excerpt);
    }
    Ok(out.results)
}

/// Run every bench of the table's corners and the Monte Carlo on `dut`
/// (short bench forms, cut-down library where it applies).
pub fn characterize(kit: &Kit, table: &SpecTable, dut: &Dut, opts: &RunOpts) -> Result<Measured> {
    characterize_mode(kit, table, dut, opts, RunMode::default())
}

/// `characterize` with a choice of bench forms and library.
pub fn characterize_mode(kit: &Kit, table: &SpecTable, dut: &Dut, opts: &RunOpts, mode: RunMode) -> Result<Measured> {
    let t0 = Instant::now();
    let mcc = mc_corner(table).cloned();
    // sections: each corner's process, and the Monte Carlo's _mm one
    let mut sections: Vec<String> = table.corners.iter().map(|c| c.process.section(false)).collect();
    if let (Some(c), true) = (&mcc, opts.mc_runs > 0) {
        sections.push(c.process.section(true));
    }
    let p = prepare(kit, table, dut, opts, mode, &sections)?;
    let mut m = Measured { notes: p.notes.clone(), ..Default::default() };
    let text = &p.text;
    let devs = &p.devs;

    let mut jobs = Vec::new();
    for c in &table.corners {
        let ctx = ctx_for(&p, table, dut, opts, mode, c, c.process.section(false));
        for b in Bench::CORNER {
            let deck = bench::deck(b, &ctx)?;
            jobs.push(Job { corner: c.name.clone(), bench: b, dir: opts.root.join(&c.name).join(b.name()), deck });
        }
    }
    if let (Some(c), true) = (&mcc, opts.mc_runs > 0) {
        let ctx = ctx_for(&p, table, dut, opts, mode, c, c.process.section(true));
        let deck = bench::deck(Bench::Mc, &ctx)?;
        jobs.push(Job { corner: c.name.clone(), bench: Bench::Mc, dir: opts.root.join("mc"), deck });
    }
    // the Monte Carlo is the longest: start it first
    jobs.sort_by_key(|j| j.bench != Bench::Mc);
    // What each deck really sets, read back from its text: the test that
    // compares corners with the spec table reads this, not the table.
    for j in &jobs {
        let Some(got) = bench::conditions_of(&j.deck, &j.corner) else {
            bail!("{} {}: the deck sets no process section, temperature or supply", j.corner, j.bench.name());
        };
        if j.bench == Bench::Mc {
            let (seed, runs) = bench::mc_of(&j.deck).unwrap_or((0, 0));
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
    let outs = run_all(&jobs, text, opts.jobs.clamp(1, nproc));

    for (job, out) in jobs.iter().zip(outs.iter()) {
        let where_ = format!("{} {}", job.corner, job.bench.name());
        let missing: Vec<&str> = job.bench.keys().iter().copied().filter(|k| !out.results.contains_key(*k)).collect();
        if let Some(f) = &out.failure {
            m.errors.push(format!("{where_}: {f}{}", if out.log_excerpt.is_empty() { String::new() } else { format!(" ({})", out.log_excerpt) }));
        } else if !missing.is_empty() {
            m.errors.push(format!(
                "{where_}: no {} measured{}",
                missing.join(", "),
                if out.log_excerpt.is_empty() { String::new() } else { format!(" (ngspice: {})", out.log_excerpt) }
            ));
        }
        let r = &out.results;
        let fig = m.corners.entry(job.corner.clone()).or_default();
        let put = |map: &mut BTreeMap<String, f64>, k: &str| {
            if let Some(v) = r.get(k) {
                map.insert(k.to_string(), *v);
            }
        };
        match job.bench {
            Bench::Op => {
                put(fig, figures::IDD_A);
                let ops = m.op_points.entry(job.corner.clone()).or_default();
                for (k, v) in r {
                    if let Some(rest) = k.strip_prefix("op.") {
                        ops.insert(rest.to_string(), *v);
                    }
                }
            }
            Bench::Offset => put(fig, figures::OFFSET_SYS_V),
            Bench::AcOl => {
                put(fig, figures::DC_GAIN_DB);
                put(fig, figures::GBW_HZ);
                if let (Some(p0), Some(px)) = (r.get("ol_ph0_deg"), r.get("ol_phx_deg")) {
                    // A(0) is positive (inp is the non-inverting input)
                    if let Ok(pm) = phase_margin(f64::INFINITY, *p0, *px) {
                        m.crosscheck.entry(job.corner.clone()).or_default().insert(figures::PM_OL_DEG.into(), pm);
                    }
                }
            }
            Bench::LoopGain => {
                put(fig, figures::LOOP_UGF_HZ);
                match (r.get("loop_dc"), r.get("loop_ph0_deg"), r.get("loop_phx_deg")) {
                    (Some(dc), Some(p0), Some(px)) => match phase_margin(*dc, *p0, *px) {
                        Ok(pm) => {
                            fig.insert(figures::PM_DEG.into(), pm);
                        }
                        Err(e) => m.errors.push(format!("{where_}: {e}")),
                    },
                    (Some(dc), _, _) if *dc <= 1.0 => m.errors.push(format!("{where_}: loop gain below 1 at low frequency ({dc:.3})")),
                    _ => {}
                }
            }
            Bench::StepLarge => {
                put(fig, figures::SLEW_RISE_VPS);
                put(fig, figures::SLEW_FALL_VPS);
            }
            Bench::StepSmall | Bench::DcSweep | Bench::IddTran => {
                let x = m.crosscheck.entry(job.corner.clone()).or_default();
                put(x, figures::GBW_STEP_HZ);
                put(x, figures::DC_GAIN_SWEEP_DB);
                put(x, figures::IDD_TRAN_A);
            }
            Bench::Mc => {
                let mut draws: Vec<(u32, f64)> = r
                    .iter()
                    .filter_map(|(k, v)| k.strip_prefix("mc.").and_then(|i| i.parse::<u32>().ok()).map(|i| (i, *v)))
                    .collect();
                draws.sort_by_key(|d| d.0);
                let xs: Vec<f64> = draws.iter().map(|d| d.1).collect();
                if (xs.len() as u32) < opts.mc_runs {
                    m.errors.push(format!("{where_}: {} of {} Monte Carlo runs gave an offset", xs.len(), opts.mc_runs));
                }
                if let Some((mean, sigma)) = parse::mean_sigma(&xs) {
                    m.mc.insert(figures::OFFSET_SIGMA_V.into(), sigma);
                    m.mc.insert(figures::OFFSET_MEAN_V.into(), mean);
                }
                m.mc.insert(figures::MC_RUNS.into(), xs.len() as f64);
            }
        }
    }
    // drop empty corner maps of benches that gave nothing
    m.crosscheck.retain(|_, v| !v.is_empty());
    m.op_points.retain(|_, v| !v.is_empty());

    // Pelgrom estimate from each corner's op point (reference names only)
    for (corner, ops) in &m.op_points {
        let g = |d: &str| ops.get(&format!("{d}.gm")).copied();
        if let (Some(g1), Some(g2), Some(g3), Some(g4)) = (g("xm1"), g("xm2"), g("xm3"), g("xm4")) {
            if let Some(s) = pelgrom::ota5t_offset_sigma(devs, 0.5 * (g1 + g2), 0.5 * (g3 + g4)) {
                m.crosscheck.entry(corner.clone()).or_default().insert(figures::OFFSET_SIGMA_PELGROM_V.into(), s);
            }
        }
    }
    let cpu: f64 = outs.iter().map(|o| o.seconds).sum();
    m.notes.push(format!("{} ngspice runs, {:.1} s of ngspice, {:.1} s wall", jobs.len(), cpu, t0.elapsed().as_secs_f64()));
    Ok(m)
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

    #[test]
    fn phase_margin_unwraps() {
        assert!((phase_margin(136.0, -0.0004, -102.5).unwrap() - 77.5).abs() < 1e-9);
        assert!((phase_margin(136.0, 359.9, 257.5).unwrap() - 77.5).abs() < 1e-9);
        assert!((phase_margin(136.0, -360.1, -462.5).unwrap() - 77.5).abs() < 1e-9);
        assert!(phase_margin(136.0, 180.0, 80.0).is_err(), "positive feedback");
        assert!(phase_margin(0.5, 0.0, -100.0).is_err());
        assert!(phase_margin(f64::NAN, 0.0, -100.0).is_err());
    }

    #[test]
    fn bad_netlists_are_refused_not_run() {
        let d = std::env::temp_dir().join(format!("sim-bad-{}", std::process::id()));
        let table: SpecTable = toml_table();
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

    fn toml_table() -> SpecTable {
        let p = Path::new(env!("CARGO_MANIFEST_DIR")).join("../../specs/ota5t.toml");
        SpecTable::load(&p).unwrap()
    }
}
