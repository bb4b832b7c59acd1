//! The checker: grade a netlist against a spec table.
//!
//! A bad netlist gets a failing grade with its reason, never a crash, and is
//! simulated only inside its own run folder.

pub mod bounds;
pub mod gradebook;

use anyhow::Result;
pub use netlist::Admit;
use serde::{Deserialize, Serialize};
use sim::{Dut, Measured, RunOpts};
use spec::{Grade, Kind, Over, SpecTable};
use std::fmt::Write as _;
use std::path::{Path, PathBuf};

/// The name the MC-graded rows are reported under.
pub const MC_CORNER: &str = sim::MC;

#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct Report {
    pub block: String,
    pub netlist: String,
    /// Why the netlist could not be graded at all (malformed, wrong ports…).
    pub rejected: Option<String>,
    /// what admission dropped or changed (the author's kit lines, port order)
    #[serde(default)]
    pub notes: Vec<String>,
    pub grades: Vec<Grade>,
    /// the table's cross-checks on these figures (they describe the
    /// benches' agreement; a student's grade does not hang on them)
    #[serde(default)]
    pub checks: Vec<CheckOutcome>,
    pub measured: Option<Measured>,
}

/// One cross-check at one corner.
#[derive(Debug, Clone, Serialize, Deserialize, PartialEq)]
pub struct CheckOutcome {
    pub check: String,
    pub corner: String,
    pub a: Option<f64>,
    pub b: Option<f64>,
    pub pass: bool,
}

impl Report {
    /// Passes iff it was graded, every binding row passes everywhere, and
    /// no run stopped at a bound (a run that did is a fail whatever rows
    /// it served: a bound hit is never a pass).
    pub fn pass(&self) -> bool {
        self.rejected.is_none() && !self.grades.is_empty() && self.grades.iter().all(|g| g.pass || !g.binding) && self.measured.as_ref().is_none_or(|m| m.bounds_hit.is_empty())
    }

    pub fn failed_binding(&self) -> Vec<&Grade> {
        self.grades.iter().filter(|g| g.binding && !g.pass).collect()
    }
}

/// Grade measured figures against every row of the table: corner rows at
/// each of the table's corners, Monte Carlo rows once.
pub fn grade(table: &SpecTable, m: &Measured) -> Vec<Grade> {
    let mut out = Vec::new();
    // a pending row's bench is not written: no grade (the unmet list has it)
    for row in table.rows.iter().filter(|r| r.built()) {
        match row.over {
            Over::Corners => {
                for c in &table.corners {
                    out.push(row.grade(&c.name, m.get(&c.name, &row.figure())));
                }
            }
            Over::MonteCarlo => out.push(row.grade(MC_CORNER, m.get(MC_CORNER, &row.figure()))),
        }
    }
    out
}

/// Every cross-check of the table on measured figures: at each corner, or
/// once over the Monte Carlo (a statistic against the typical corner's
/// estimate). A check whose bench a run of this `purpose` does not run is
/// left out (a grade runs the rows' benches only), and so is one meant for
/// the other kind of netlist (schematic or extracted); a missing side of a
/// check that ran fails it.
pub fn checks(table: &SpecTable, m: &Measured, purpose: sim::Purpose) -> Vec<CheckOutcome> {
    let (at_corners, mc) = sim::benches_for(table, purpose);
    let ran = |addr: &str| match spec::Addr::parse(addr) {
        Ok(spec::Addr::Figure { bench, .. }) => at_corners.contains(&bench),
        Ok(spec::Addr::Stat { bench, .. }) => mc.contains(&bench),
        _ => true,
    };
    let mut out = Vec::new();
    for c in table.checks.iter().filter(|c| ran(&c.a) && ran(&c.b) && c.applies(m.extracted)) {
        let corners: Vec<&str> = match c.over {
            Over::Corners => table.corners.iter().map(|k| k.name.as_str()).collect(),
            Over::MonteCarlo => vec![MC_CORNER],
        };
        for k in corners {
            let (a, b) = (m.get(k, &c.a), m.get(k, &c.b));
            let pass = matches!((a, b), (Some(x), Some(y)) if c.agree(x, y));
            out.push(CheckOutcome { check: c.id.clone(), corner: k.to_string(), a, b, pass });
        }
    }
    out
}

/// Admit a file for grading against this table, before anything runs: it
/// must be a regular file (a symbolic link may point only within its own
/// folder), within the size bound, and pass `netlist::admit` by the kit's
/// terms. Returns the admitted (flat) netlist, or the refusal in words that
/// show nothing of any file but the author's own offending line.
/// A student's netlist is admitted with `Admit::KitDevices`; an extracted
/// one with `Admit::Extracted` (its parasitic R and C).
pub fn admit(kit: &kit::Kit, table: &SpecTable, path: &Path, how: Admit) -> std::result::Result<netlist::Admitted, String> {
    let limits = bounds::limits_for(table, how);
    let shown = netlist::lex::shown(&path.display().to_string(), 120);
    let meta = std::fs::symlink_metadata(path).map_err(|e| format!("cannot read {shown}: {}", e.kind()))?;
    if meta.file_type().is_symlink() {
        let target = path.canonicalize().map_err(|_| format!("{shown} is a symbolic link that leads nowhere; hand in the file itself"))?;
        let folder = path.parent().map(|p| if p.as_os_str().is_empty() { Path::new(".") } else { p }).and_then(|p| p.canonicalize().ok());
        if folder.as_deref() != target.parent() {
            return Err(format!("{shown} is a symbolic link to a file outside its folder; hand in the file itself"));
        }
    }
    let meta = std::fs::metadata(path).map_err(|e| format!("cannot read {shown}: {}", e.kind()))?;
    if !meta.is_file() {
        return Err(format!("{shown} is not a regular file"));
    }
    if meta.len() > limits.bytes {
        return Err(format!("the file holds {} bytes, over the bound of {} bytes for a graded netlist", meta.len(), limits.bytes));
    }
    let bytes = std::fs::read(path).map_err(|e| format!("cannot read {shown}: {}", e.kind()))?;
    let terms = netlist::KitTerms::of(kit)?;
    let label = path.file_name().map(|n| n.to_string_lossy().into_owned()).unwrap_or_default();
    netlist::admit_for(&bytes, &terms, &table.block.subckt, &table.block.ports, how, &limits, &label, bounds::kit_devices(table)).map_err(|r| r.to_string())
}

/// Grade one netlist file: admit it, store the admitted netlist once in its
/// run folder, run the benches `purpose` names (`Grade`: those of the rows;
/// `Characterize`: every bench, for the flow's datasheets), grade every row.
pub fn check(kit: &kit::Kit, table: &SpecTable, path: &Path, how: Admit, work: &Path, jobs: usize, mc_runs: Option<u32>, purpose: sim::Purpose) -> Result<Report> {
    Ok(check_run(kit, table, path, how, work, jobs, mc_runs, purpose)?.0)
}

/// `check`, with what the run cost (none for a refused netlist): kept out
/// of the report, which reads the same on every rerun.
#[allow(clippy::too_many_arguments)]
pub fn check_run(kit: &kit::Kit, table: &SpecTable, path: &Path, how: Admit, work: &Path, jobs: usize, mc_runs: Option<u32>, purpose: sim::Purpose) -> Result<(Report, Option<sim::RunStats>)> {
    check_run_mc(kit, table, path, how, work, jobs, McPlan { runs: mc_runs, ..McPlan::default() }, purpose)
}

/// How a grade's Monte Carlo runs.
#[derive(Debug, Clone, Copy, Default, PartialEq, Eq)]
pub struct McPlan {
    /// draws (`None`: the table's `mc_runs`, and its `mc_runs_full` for a
    /// figure near its limit: `near_limit`)
    pub runs: Option<u32>,
    /// the grading seed the course staff set (`umcheck --mc-seed`; `None`:
    /// the table's `mc_seed`). A report says that it was set, never its
    /// value, so that a student's own runs (the table's seed) draw other
    /// numbers than the grade's and a netlist cannot be tuned to them.
    pub seed: Option<u32>,
    /// a binding figure near its limit is graded on the table's full count
    /// (`near_limit`): a grade's rule (umcheck). The flow's
    /// characterization of a reference keeps the table's count (`make mc`
    /// gives its 300-draw figures): a 300-draw Monte Carlo of lab1_ota's
    /// R+C netlist alone costs about 2,000 core-seconds, more than CI has.
    pub full_near_limit: bool,
}

impl McPlan {
    /// A grade's plan: the table's count and seed, the full count where a
    /// binding figure lies near its limit.
    pub fn grade() -> McPlan {
        McPlan { full_near_limit: true, ..McPlan::default() }
    }
}

/// The relative standard error of a sigma estimated from `n` draws,
/// 1/sqrt(2 (n - 1)): 13.1 % at 30 draws, 4.1 % at 300.
pub fn sigma_spread(n: u32) -> f64 {
    1.0 / (2.0 * (n.max(2) - 1) as f64).sqrt()
}

/// The binding Monte Carlo rows whose figure from `n` draws lies within
/// the spread of a sigma from `n` draws (`sigma_spread`) of the limit, on
/// either side: a pass or fail there is the draws' as much as the
/// circuit's, and the checker grades them on the table's full count. The
/// same relative band serves every statistic (a min or max of the draws
/// scatters at least as much as a sigma, relative to its distance from
/// the mean).
pub fn near_limit(table: &SpecTable, m: &Measured, n: u32) -> Vec<String> {
    let band = sigma_spread(n);
    table
        .rows
        .iter()
        .filter(|r| r.built() && r.over == Over::MonteCarlo && r.kind == Kind::Binding)
        .filter(|r| m.get(MC_CORNER, &r.figure()).is_some_and(|v| (v - r.limit).abs() <= band * r.limit.abs()))
        .map(|r| r.id.clone())
        .collect()
}

/// `check_run` with the Monte Carlo's plan: its draws and its seed. In a
/// grade (`McPlan::full_near_limit`) with the table's short count (`runs`
/// unset), a binding Monte Carlo row whose figure lies near its limit
/// (`near_limit`) makes the checker run the Monte Carlo again with the
/// table's `mc_runs_full` draws and grade every Monte Carlo row on those;
/// the report says so.
#[allow(clippy::too_many_arguments)]
pub fn check_run_mc(kit: &kit::Kit, table: &SpecTable, path: &Path, how: Admit, work: &Path, jobs: usize, mc: McPlan, purpose: sim::Purpose) -> Result<(Report, Option<sim::RunStats>)> {
    // the checker's own CPU: this thread's over the whole grade (admission,
    // the runs' set-up, the grading) and the threads it started (counted
    // each in its own thread: grades side by side in one process do not
    // mix)
    let cpu0 = sim::thread_cpu_s();
    let mut other_threads = 0.0;
    let r = check_run_inner(kit, table, path, how, work, jobs, mc, purpose, &mut other_threads)?;
    let own = sim::thread_cpu_s() - cpu0;
    Ok((r.0, r.1.map(|mut st| {
        st.checker_cpu_s = own + other_threads;
        st
    })))
}

#[allow(clippy::too_many_arguments)]
fn check_run_inner(kit: &kit::Kit, table: &SpecTable, path: &Path, how: Admit, work: &Path, jobs: usize, mc: McPlan, purpose: sim::Purpose, other_threads: &mut f64) -> Result<(Report, Option<sim::RunStats>)> {
    let mc_runs = mc.runs;
    let mut report = Report {
        block: table.block.name.clone(),
        netlist: netlist::lex::shown(&path.display().to_string(), 200),
        rejected: None,
        notes: Vec::new(),
        grades: Vec::new(),
        checks: Vec::new(),
        measured: None,
    };
    let admitted = match admit(kit, table, path, how) {
        Ok(a) => a,
        Err(why) => {
            report.rejected = Some(why);
            return Ok((report, None));
        }
    };
    std::fs::create_dir_all(work)?;
    // ngspice runs in sub-folders: every path it is given must be absolute
    let work = &work.canonicalize()?;
    let local: PathBuf = work.join("dut.spice");
    std::fs::write(&local, &admitted.text)?;
    report.notes = admitted.notes.clone();
    let dut = Dut { netlist: local, subckt: table.block.subckt.clone() };
    let (opamp_noise, opamp_errors) = match &table.noise {
        Some(n) if sim::benches_for(table, purpose).0.contains(&n.bench) => opamp_noise(kit, table, n, path, how, work, &mut report.notes, other_threads),
        _ => (Default::default(), Vec::new()),
    };
    let opts = RunOpts {
        root: work.to_path_buf(),
        jobs: jobs.max(1),
        mc_runs: mc_runs.unwrap_or(table.conditions.mc_runs),
        mc_seed: mc.seed,
        osdi: Vec::new(),
        opamp_noise,
        cosim_sources: Default::default(),
    };
    let mut run = sim::run(kit, table, &dut, &opts, sim::RunMode { purpose, bounds: bounds::run_bounds(table, purpose), ..sim::RunMode::default() })?;
    *other_threads += run.stats.worker_cpu_s;
    run.measured.errors.extend(opamp_errors);
    run.measured.extracted = how == Admit::Extracted;
    let ran_mc = run.measured.mc_runs > 0;
    let near = if mc.full_near_limit && mc_runs.is_none() && ran_mc && table.conditions.mc_runs_full > opts.mc_runs { near_limit(table, &run.measured, opts.mc_runs) } else { Vec::new() };
    if !near.is_empty() {
        // the Monte Carlo benches alone, with the full count, in a folder
        // of their own (draw k is the same draw in both: keyed by its index)
        let full = RunOpts { root: work.join("mc_full"), mc_runs: table.conditions.mc_runs_full, opamp_noise: Default::default(), ..opts.clone() };
        let again = sim::run(kit, table, &dut, &full, sim::RunMode { purpose: sim::Purpose::MonteCarlo, ..sim::RunMode::default() })?;
        let m = &mut run.measured;
        let first = m.mc_runs;
        m.mc = again.measured.mc;
        m.draws = again.measured.draws;
        m.mc_runs = again.measured.mc_runs;
        m.errors.retain(|e| !e.starts_with(&format!("{} ", sim::MC)));
        m.errors.extend(again.measured.errors);
        report.notes.push(format!(
            "the Monte Carlo's {} {} within the spread of a {first}-draw sigma ({:.1} %) of {} limit: every Monte Carlo row is graded on {} draws",
            near.join(", "),
            if near.len() == 1 { "figure lies" } else { "figures lie" },
            100.0 * sigma_spread(first),
            if near.len() == 1 { "its" } else { "their" },
            m.mc_runs
        ));
        run.stats.processes += again.stats.processes;
        run.stats.ngspice_cpu_s += again.stats.ngspice_cpu_s;
        run.stats.ngspice_wall_s += again.stats.ngspice_wall_s;
        run.stats.checker_cpu_s += again.stats.checker_cpu_s;
        run.stats.worker_cpu_s += again.stats.worker_cpu_s;
        *other_threads += again.stats.worker_cpu_s;
        run.stats.wall_s += again.stats.wall_s;
        run.stats.benches.extend(again.stats.benches);
    }
    if ran_mc {
        report.notes.push(match mc.seed {
            Some(_) => format!("Monte Carlo: {} draws, each device's numbers keyed to its own name by the grading seed the course staff set (not shown: your own runs, with the table's seed, draw other numbers)", run.measured.mc_runs),
            None => format!("Monte Carlo: {} draws, each device's numbers keyed to its own name by the table's seed {} (an added or removed device leaves every other device's draws as they were)", run.measured.mc_runs, table.conditions.mc_seed),
        });
    }
    report.grades = grade(table, &run.measured);
    report.checks = checks(table, &run.measured, purpose);
    report.measured = Some(run.measured);
    Ok((report, Some(run.stats)))
}

/// The input noise of the op-amp a table's `[noise]` section names, at
/// each of the table's corners: the subcircuit its instance calls, admitted
/// on its own with the ports of the op-amp's table (the student's lab 1 OTA
/// keeps lab 1's ports), graded by that table's noise bench (lab 1's: total,
/// flicker part and exponent at 1 MHz). What cannot be measured is an error
/// in words; eq. 3's row then has no figure and fails.
#[allow(clippy::too_many_arguments)]
fn opamp_noise(kit: &kit::Kit, table: &SpecTable, n: &spec::NoiseSpec, path: &Path, how: Admit, work: &Path, notes: &mut Vec<String>, threads_cpu: &mut f64) -> (std::collections::BTreeMap<String, filter::noise::InputNoise>, Vec<String>) {
    let mut out = std::collections::BTreeMap::new();
    let what = format!("the op-amp {} ({}'s {} bench)", n.opamp.instance, n.opamp.table, n.opamp.bench);
    let prep = || -> std::result::Result<(SpecTable, Dut), String> {
        let ot = SpecTable::load(&table.root.join("specs").join(format!("{}.toml", n.opamp.table))).map_err(|e| format!("{e:#}"))?;
        let bytes = std::fs::read(path).map_err(|e| e.to_string())?;
        let terms = netlist::KitTerms::of(kit)?;
        let limits = bounds::limits(how);
        let callee = netlist::callee(&bytes, &terms, &table.block.subckt, &n.opamp.instance, &limits).map_err(|r| r.to_string())?;
        let label = path.file_name().map(|x| x.to_string_lossy().into_owned()).unwrap_or_default();
        let a = netlist::admit(&bytes, &terms, &callee, &ot.block.ports, how, &limits, &label).map_err(|r| format!("its subcircuit {callee}, admitted on its own with the ports of {}: {r}", ot.block.name))?;
        let dir = work.join("opamp");
        let dut = sim::dut_from_text(&dir, "dut_opamp.spice", &callee, &a.text).map_err(|e| format!("{e:#}"))?;
        Ok((ot, Dut { subckt: callee, ..dut }))
    };
    let (ot, dut) = match prep() {
        Ok(x) => x,
        Err(e) => return (out, vec![format!("{what}: {e}")]),
    };
    notes.push(format!("eq. 3 takes the input noise of {}'s subcircuit {} from {}'s {} bench at each corner", n.opamp.instance, dut.subckt, ot.block.name, n.opamp.bench));
    type Got = Result<std::collections::BTreeMap<String, f64>>;
    let cpu = std::sync::Mutex::new(0.0f64);
    let runs: Vec<(String, (Got, Got))> = std::thread::scope(|s| {
        let hs: Vec<_> = table
            .corners
            .iter()
            .map(|c| {
                let (ot, dut, cpu) = (&ot, &dut, &cpu);
                let opts = RunOpts::new(work.join("opamp").join(&c.name), 1, 0);
                (
                    c.name.clone(),
                    s.spawn(move || {
                        let t0 = sim::thread_cpu_s();
                        let noise = sim::run_one(kit, ot, dut, c, &n.opamp.bench, &opts, sim::RunMode::default());
                        let gbw = sim::run_one(kit, ot, dut, c, &n.opamp.gbw_bench, &opts, sim::RunMode::default());
                        *cpu.lock().unwrap_or_else(|e| e.into_inner()) += sim::thread_cpu_s() - t0;
                        (noise, gbw)
                    }),
                )
            })
            .collect();
        hs.into_iter().map(|(c, h)| (c, h.join().unwrap_or_else(|_| (Err(anyhow::anyhow!("the run panicked")), Err(anyhow::anyhow!("the run panicked")))))).collect()
    });
    *threads_cpu += cpu.into_inner().unwrap_or_else(|e| e.into_inner());
    let mut errs = Vec::new();
    for (c, (r, g)) in runs {
        // the GBW serves only the one-pole forms shown beside the rows
        let gbw_hz = match g {
            Ok(m) => m.get(&n.opamp.gbw_key).copied(),
            Err(e) => {
                errs.push(format!("{c} {} ({}'s {} bench, for the one-pole forms only): {e:#}", n.opamp.instance, n.opamp.table, n.opamp.gbw_bench));
                None
            }
        };
        let got = r.map_err(|e| format!("{e:#}")).and_then(|m| {
            let k = |key: &str| m.get(key).copied().ok_or_else(|| format!("no {key}"));
            Ok(filter::noise::InputNoise { thermal_v_rthz: k("noise_thermal_in_v_rthz")?, flicker_v_rthz_1mhz: k("noise_flicker_in_v_rthz")?, flicker_ef: k("noise_flicker_ef")?, gbw_hz })
        });
        match got {
            Ok(v) => {
                out.insert(c, v);
            }
            Err(e) => errs.push(format!("{c} {what}: {e}")),
        }
    }
    (out, errs)
}

/// Engineering notation for a figure in its unit.
pub fn eng(v: f64, unit: &str) -> String {
    if !v.is_finite() {
        return format!("{v}");
    }
    match unit {
        "dB" | "deg" | "dBm" | "dBc" | "LSB" => format!("{v:.2} {unit}"),
        // errors, mismatches: whole numbers
        "count" => format!("{v:.0}"),
        // a ratio: in per cent, an SI prefix on a bare number misleads
        "" => format!("{:.4} %", v * 100.0),
        _ => {
            let a = v.abs();
            let (s, p) = if a == 0.0 {
                (1.0, "")
            } else if a >= 1e9 {
                (1e-9, "G")
            } else if a >= 1e6 {
                (1e-6, "M")
            } else if a >= 1e3 {
                (1e-3, "k")
            } else if a >= 1.0 {
                (1.0, "")
            } else if a >= 1e-3 {
                (1e3, "m")
            } else if a >= 1e-6 {
                (1e6, "u")
            } else if a >= 1e-9 {
                (1e9, "n")
            } else if a >= 1e-12 {
                (1e12, "p")
            } else if a >= 1e-15 {
                (1e15, "f")
            } else {
                // noise powers (V^2/Hz) sit near 1e-16: atto keeps three digits
                (1e18, "a")
            };
            format!("{:.3} {p}{unit}", v * s)
        }
    }
}

/// The grade as a Markdown table: row, corner, figure, limit, margin, result.
pub fn table_text(table: &SpecTable, r: &Report) -> String {
    let mut o = String::new();
    let _ = writeln!(o, "grade of {} against {} ({})", r.netlist, table.block.name, table.block.title);
    if let Some(why) = &r.rejected {
        let _ = writeln!(o, "FAIL: netlist rejected: {why}");
        return o;
    }
    for n in &r.notes {
        let _ = writeln!(o, "note: {n}");
    }
    let _ = writeln!(o, "| row | kind | corner | figure | limit | margin | result |");
    let _ = writeln!(o, "|---|---|---|---|---|---|---|");
    for g in &r.grades {
        let row = table.row(&g.row).expect("grade of a row of this table");
        let sense = match row.sense {
            spec::Sense::Min => ">=",
            spec::Sense::Max => "<=",
        };
        let kind = row.kind.name();
        let fig = g.value.map(|v| eng(v, &row.unit)).unwrap_or_else(|| "n/a".into());
        let margin = g.margin.map(|m| eng(m, &row.unit)).unwrap_or_else(|| "n/a".into());
        let res = if row.kind == Kind::Compared {
            "compared, not graded"
        } else if g.pass {
            "pass"
        } else if g.binding {
            "FAIL"
        } else {
            "miss (stretch)"
        };
        let _ = writeln!(o, "| {} | {kind} | {} | {fig} | {sense} {} | {margin} | {res} |", row.id, g.corner, eng(row.limit, &row.unit));
    }
    if !r.checks.is_empty() {
        let bad: Vec<&CheckOutcome> = r.checks.iter().filter(|c| !c.pass).collect();
        let _ = writeln!(o, "cross-checks (the benches' agreement, not graded): {} of {} agree", r.checks.len() - bad.len(), r.checks.len());
        for c in bad {
            let f = |v: Option<f64>| v.map(|v| format!("{v:.4e}")).unwrap_or_else(|| "n/a".into());
            let _ = writeln!(o, "  check {} at {}: {} against {}", c.check, c.corner, f(c.a), f(c.b));
        }
    }
    if let Some(m) = &r.measured {
        // the noise bench's contributors, as a student reads them
        for (c, v) in &m.noise {
            if !v.ranking.is_empty() {
                let _ = write!(o, "noise at {c}: {}", sim::noise::ranking_text(v));
            }
        }
        for n in m.notes.iter().filter(|n| n.contains("DC helper")) {
            let _ = writeln!(o, "note: {n}");
        }
        for e in &m.errors {
            let _ = writeln!(o, "bench error: {e}");
        }
        for b in &m.bounds_hit {
            let _ = writeln!(o, "FAIL: stopped at a bound: {b}");
        }
    }
    // a row the reference itself does not meet (the table's record): the
    // limit stands and the grade with it; course staff and student read why
    for row in table.rows.iter().filter(|x| x.out_of_reach.is_some() && r.grades.iter().any(|g| g.row == x.id)) {
        let _ = writeln!(o, "note: row {} is out of reach for the reference design too, after {} recorded attempts (the table's out_of_reach and its datasheet say why); its limit and this grade stand", row.id, row.attempts.len());
    }
    let _ = writeln!(o, "{}", if r.pass() { "PASS" } else { "FAIL" });
    o
}

#[cfg(test)]
mod tests {
    use super::*;

    fn lab1() -> SpecTable {
        SpecTable::load(&Path::new(env!("CARGO_MANIFEST_DIR")).join("../../specs/lab1_ota.toml")).unwrap()
    }

    /// The band of `near_limit` on both sides of a limit, each edge with a
    /// figure just inside (graded again on the full count) and just past
    /// it (not); a stretch row near its limit is not run again.
    #[test]
    fn near_limit_is_the_spread_of_a_short_sigma_on_each_side() {
        let t = lab1();
        let row = t.row("offset_sigma").unwrap();
        assert!((sigma_spread(30) - 0.1313).abs() < 1e-4 && (sigma_spread(300) - 0.0409).abs() < 1e-4);
        let band = sigma_spread(30);
        let at = |v: f64| {
            let mut m = Measured::default();
            m.mc.insert(row.figure(), v);
            near_limit(&t, &m, 30)
        };
        let l = row.limit;
        for (v, near) in [(l * (1.0 - 0.999 * band), true), (l * (1.0 - 1.001 * band), false), (l * (1.0 + 0.999 * band), true), (l * (1.0 + 1.001 * band), false), (l, true)] {
            assert_eq!(at(v) == vec!["offset_sigma".to_string()], near, "{v:e} against {l:e}");
        }
        assert!(at(f64::NAN).is_empty());
        // cmrr is a stretch row: graded as it stands
        let cmrr = t.row("cmrr").unwrap();
        let mut m = Measured::default();
        m.mc.insert(cmrr.figure(), cmrr.limit);
        assert!(near_limit(&t, &m, 30).is_empty());
    }
}
