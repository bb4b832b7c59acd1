//! Running the sweep bench (`benches/gmid/sweep.sp`) over devices, lengths,
//! corners and temperatures, and writing the tables.
//!
//! Each run has its own folder `<root>/<device>/<corner>/t<temp>/l<L>/`
//! holding `.spiceinit` (`kit::SPICEINIT`), the filled `deck.cir` and
//! `ngspice.log`; ngspice runs there in batch with one thread, at most
//! `jobs` of them at once.

use crate::table::{corner_name, same, Row, Table};
use anyhow::{bail, Context, Result};
use kit::{Kit, Process};
use std::collections::{BTreeMap, VecDeque};
use std::path::{Path, PathBuf};
use std::sync::Mutex;

/// The bench, compiled in so that a binary and its tables cannot drift apart.
pub const BENCH: &str = include_str!("../../../benches/gmid/sweep.sp");

/// The two devices the tables cover.
#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub enum Device {
    Nfet,
    Pfet,
}

impl Device {
    pub const ALL: [Device; 2] = [Device::Nfet, Device::Pfet];
    pub fn model(self) -> &'static str {
        match self {
            Device::Nfet => kit::models::NFET,
            Device::Pfet => kit::models::PFET,
        }
    }
    /// `nfet_01v8`: the table's file stem.
    pub fn stem(self) -> &'static str {
        self.model().trim_start_matches("sky130_fd_pr__")
    }
    /// +1 for the nfet, -1 for the pfet: the sign of its terminal voltages.
    pub fn polarity(self) -> f64 {
        match self {
            Device::Nfet => 1.0,
            Device::Pfet => -1.0,
        }
    }
    pub fn parse(s: &str) -> Result<Device> {
        match s.trim().to_ascii_lowercase().as_str() {
            "nfet" | "nfet_01v8" | "sky130_fd_pr__nfet_01v8" => Ok(Device::Nfet),
            "pfet" | "pfet_01v8" | "sky130_fd_pr__pfet_01v8" => Ok(Device::Pfet),
            other => bail!("unknown device {other:?}: use nfet or pfet (sky130_fd_pr__nfet_01v8, sky130_fd_pr__pfet_01v8)"),
        }
    }
}

/// What to sweep and how.
#[derive(Debug, Clone, PartialEq)]
pub struct Plan {
    pub devices: Vec<Device>,
    pub lengths_um: Vec<f64>,
    pub corners: Vec<Process>,
    pub temps_c: Vec<f64>,
    /// |Vds| (V); the bench's header says why 0.6
    pub vds: f64,
    /// total width (um) and fingers
    pub w_um: f64,
    pub nf: u32,
    /// gm/ID targets (1/V), falling
    pub targets: Vec<f64>,
    /// sweep start, end and step of vgs (V), polarity-normalised (Vgs of
    /// the nfet, Vsg of the pfet)
    pub vg_start: f64,
    pub vg_max: f64,
    pub vg_step: f64,
}

impl Default for Plan {
    /// The committed tables' plan.
    fn default() -> Plan {
        Plan {
            devices: Device::ALL.to_vec(),
            // both devices' smallest L is 0.15 um (the models' first bin)
            lengths_um: vec![0.15, 0.3, 0.5, 1.0, 1.5, 2.0, 4.0],
            corners: vec![Process::Tt, Process::Ss, Process::Ff],
            temps_c: vec![-40.0, 27.0, 125.0],
            vds: 0.6,
            // 5 um fingers: wide enough that id/W hardly depends on W
            w_um: 10.0,
            nf: 2,
            targets: vec![
                28., 26., 25., 24., 23., 22., 21., 20., 19., 18., 17., 16., 15., 14., 13., 12., 11., 10., 9., 8., 7., 6., 5., 4.,
            ],
            // a short pfet at ff 125 C is in moderate inversion at Vgs = 0
            vg_start: -0.4,
            vg_max: 1.8,
            vg_step: 0.005,
        }
    }
}

impl Plan {
    /// Refuse what the bench cannot do.
    pub fn check(&self) -> Result<()> {
        if self.devices.is_empty() || self.lengths_um.is_empty() || self.corners.is_empty() || self.temps_c.is_empty() {
            bail!("the plan names no device, length, corner or temperature: give at least one of each");
        }
        if let Some(l) = self.lengths_um.iter().find(|l| !(**l >= 0.15 && **l <= 100.0)) {
            bail!("L={l} um is outside the models' range (0.15 to 100 um): give lengths from 0.15 um up");
        }
        if let Some(t) = self.temps_c.iter().find(|t| !(**t >= -55.0 && **t <= 150.0)) {
            bail!("{t} C is outside -55 to 150 C: give temperatures the models are fitted for");
        }
        if !(self.vds > 0.0 && self.vds <= 1.8 && self.vg_max > 0.0 && self.vg_max <= 1.8) {
            bail!(
                "|Vds|={} V, |Vgs|max={} V: both must be above 0 and at most 1.8 V (01v8 devices)",
                self.vds,
                self.vg_max
            );
        }
        if !(self.vg_start <= 0.0 && self.vg_start >= -0.6) {
            bail!(
                "sweep start {} V: use 0 down to -0.6 V (gate past the source, within the 01v8 devices' range)",
                self.vg_start
            );
        }
        if !(self.vg_step > 0.0 && self.vg_step <= 0.02) {
            bail!(
                "Vgs step {} V: use a step above 0 and at most 20 mV, or the gm/ID targets are found too coarsely",
                self.vg_step
            );
        }
        // written to catch NaN too
        if self.nf == 0 || self.w_um.is_nan() || self.w_um < 0.42 * self.nf as f64 {
            bail!("W={} um with nf={}: each finger must be at least 0.42 um wide", self.w_um, self.nf);
        }
        if self.targets.len() < 2 || self.targets.iter().any(|t| t.is_nan() || *t <= 0.0) || self.targets.windows(2).any(|w| w[1] >= w[0]) {
            bail!("gm/ID targets {:?}: give at least two, positive and strictly falling", self.targets);
        }
        Ok(())
    }
}

/// One ngspice run: one sweep.
#[derive(Debug, Clone, PartialEq)]
pub struct Job {
    pub device: Device,
    pub corner: Process,
    pub temp_c: f64,
    pub l_um: f64,
    pub dir: PathBuf,
}

/// Every run of a plan, each in its own folder under `root`.
pub fn jobs(plan: &Plan, root: &Path) -> Vec<Job> {
    let mut v = Vec::new();
    for &device in &plan.devices {
        for &corner in &plan.corners {
            for &temp_c in &plan.temps_c {
                for &l_um in &plan.lengths_um {
                    let dir = root
                        .join(device.stem())
                        .join(corner_name(corner))
                        .join(format!("t{}", num(temp_c)))
                        .join(format!("l{}", num(l_um)));
                    v.push(Job {
                        device,
                        corner,
                        temp_c,
                        l_um,
                        dir,
                    });
                }
            }
        }
    }
    v
}

/// A number as ngspice reads it: Rust's shortest round-trip form.
fn num(v: f64) -> String {
    format!("{v:?}")
}

/// Replace every `{{KEY}}`; a placeholder left over is an error.
pub fn fill(template: &str, subs: &[(&str, String)]) -> Result<String> {
    let mut s = template.to_string();
    for (k, v) in subs {
        s = s.replace(&format!("{{{{{k}}}}}"), v);
    }
    if let Some(i) = s.find("{{") {
        let end = s[i..].find("}}").map(|e| i + e + 2).unwrap_or((i + 20).min(s.len()));
        bail!(
            "the gm/ID bench has a placeholder nobody fills: {}; fill it in crates/gmid (generate.rs) or take it out of benches/gmid/sweep.sp",
            &s[i..end]
        );
    }
    Ok(s)
}

/// The filled deck of one run.
pub fn deck(lib_line: &str, plan: &Plan, job: &Job) -> Result<String> {
    let p = job.device.polarity();
    let targets: Vec<String> = plan.targets.iter().map(|t| num(*t)).collect();
    fill(
        BENCH,
        &[
            ("LIB", lib_line.to_string()),
            ("TEMP", num(job.temp_c)),
            ("MODEL", job.device.model().to_string()),
            ("L", num(job.l_um)),
            ("W", num(plan.w_um)),
            ("NF", plan.nf.to_string()),
            ("VDS", num(plan.vds)),
            ("VD", num(p * plan.vds)),
            ("POL", num(p)),
            ("VGSTART", num(p * plan.vg_start)),
            ("VGEND", num(p * plan.vg_max)),
            ("VGSTEP", num(p * plan.vg_step)),
            ("TARGETS", targets.join(" ")),
        ],
    )
}

/// The `@@ key=value` lines of a log, values as numbers (a value that is
/// not one, such as an unexpanded `$&name`, is left out).
pub fn results(log: &str) -> BTreeMap<String, f64> {
    let mut out = BTreeMap::new();
    for line in log.lines() {
        let Some(rest) = line.trim().strip_prefix("@@") else { continue };
        let Some((k, v)) = rest.split_once('=') else { continue };
        if let Ok(x) = v.trim().parse::<f64>() {
            if x.is_finite() {
                out.insert(k.trim().to_string(), x);
            }
        }
    }
    out
}

/// Facts about one sweep that are not table rows.
#[derive(Debug, Clone, PartialEq)]
pub struct SweepInfo {
    pub device: Device,
    pub corner: Process,
    pub temp_c: f64,
    pub l_um: f64,
    /// the largest gm/ID of the sweep
    pub gmax: f64,
    /// the largest rise of gm/ID with |Vgs| after its maximum (0: monotonic)
    pub hump: f64,
    /// the flicker share of the drain noise at 10 MHz, highest over the points
    pub flicker_share_max: f64,
    /// S(.id) at 100 MHz over 1 MHz, farthest from 1 over the points
    pub idflat_worst: f64,
}

/// |S(100 MHz)/S(1 MHz) - 1| of the thermal item beyond this is not white
/// noise: gamma would depend on where it is read.
pub const IDFLAT_TOL: f64 = 0.02;

/// The rows of one run's log, with the sweep's facts. `what` names the run
/// in errors.
pub fn rows_of(log: &str, plan: &Plan, job: &Job, what: &str) -> Result<(Vec<Row>, SweepInfo)> {
    let r = results(log);
    let get = |k: &str| r.get(k).copied().with_context(|| format!("{what}: the bench printed no `@@ {k}=` number"));
    let npts = get("npts")?;
    if npts.fract() != 0.0 || npts < 0.0 {
        bail!("{what}: npts={npts} is not a count");
    }
    let n = npts as usize;
    if n < 8 {
        bail!(
            "{what}: only {n} points were found (of {} targets): the sweep does not span weak to strong inversion; check the bias in the deck",
            plan.targets.len()
        );
    }
    let mut rows = Vec::with_capacity(n);
    let mut info = SweepInfo {
        device: job.device,
        corner: job.corner,
        temp_c: job.temp_c,
        l_um: job.l_um,
        gmax: get("gmax")?,
        hump: get("hump")?,
        flicker_share_max: 0.0,
        idflat_worst: 1.0,
    };
    for i in 0..n {
        let q = |name: &str| get(&format!("pt.{name}.{i}"));
        let idflat = q("idflat")?;
        if (idflat - 1.0).abs() > IDFLAT_TOL {
            bail!("{what}: point {i}: the channel thermal noise is not white (S(100 MHz)/S(1 MHz) = {idflat}); gamma read at 10 MHz would depend on the frequency: look at the noise spectrum before trusting it");
        }
        if (idflat - 1.0).abs() > (info.idflat_worst - 1.0).abs() {
            info.idflat_worst = idflat;
        }
        info.flicker_share_max = info.flicker_share_max.max(q("flshare")?);
        rows.push(Row {
            corner: job.corner,
            temp_c: job.temp_c,
            l_um: job.l_um,
            vds: plan.vds,
            vgs: q("vgs")?,
            id_per_w: q("idw")?,
            gm_id: q("gmid")?,
            gm_gds: q("gmgds")?,
            ft_hz: q("ft")?,
            gamma: q("gamma")?,
            vth: q("vth")?,
        });
    }
    for w in rows.windows(2) {
        if !(w[1].vgs > w[0].vgs && w[1].gm_id < w[0].gm_id) {
            bail!(
                "{what}: points are not in order (vgs {} then {}, gm/ID {} then {}); the bench's search must move forward only",
                w[0].vgs,
                w[1].vgs,
                w[0].gm_id,
                w[1].gm_id
            );
        }
    }
    let (first, last) = (rows[0].gm_id, rows[n - 1].gm_id);
    if first < 15.0 || last > 6.0 {
        bail!("{what}: the points span gm/ID {first} to {last}, not 15 (moderate inversion) to 6 (strong): widen the sweep (Plan::vg_start, vg_max)");
    }
    Ok((rows, info))
}

/// What a plan's runs gave.
#[derive(Debug, Clone, Default)]
pub struct Generated {
    pub rows: BTreeMap<Device, Vec<Row>>,
    pub sweeps: Vec<SweepInfo>,
}

/// One run's rows and facts, or why it failed.
type RunOut = Result<(Vec<Row>, SweepInfo)>;

fn run_one(kit: &Kit, plan: &Plan, job: &Job) -> RunOut {
    let what = format!(
        "{} {} {} C L={} um (run folder {})",
        job.device.model(),
        corner_name(job.corner),
        job.temp_c,
        job.l_um,
        job.dir.display()
    );
    let lib = format!(".lib \"{}\" {}", kit.model_lib().display(), job.corner.section(false));
    let text = deck(&lib, plan, job)?;
    let b = kit::ngspice::run_batch(&job.dir, &text, &[])
        .with_context(|| format!("{what}: cannot run ngspice; install ngspice 45 (scripts/setup does) and put it on PATH"))?;
    if !b.ok {
        bail!("{what}: ngspice exited with {}; see ngspice.log there", b.status);
    }
    let log = b.log;
    rows_of(&log, plan, job, &what)
}

/// Run every sweep of `plan` under `root`, at most `jobs` ngspice processes
/// at once (clamped to 1..=cores). Every run is attempted; if any fails the
/// error lists the failures.
pub fn run(kit: &Kit, root: &Path, jobs_n: usize, plan: &Plan) -> Result<Generated> {
    plan.check()?;
    let all = jobs(plan, root);
    let cores = std::thread::available_parallelism().map(|n| n.get()).unwrap_or(1);
    let n = jobs_n.clamp(1, cores).min(all.len());
    let queue: Mutex<VecDeque<usize>> = Mutex::new((0..all.len()).collect());
    let results: Mutex<Vec<Option<RunOut>>> = Mutex::new((0..all.len()).map(|_| None).collect());
    std::thread::scope(|s| {
        for _ in 0..n {
            s.spawn(|| loop {
                let next = queue.lock().unwrap_or_else(|e| e.into_inner()).pop_front();
                let Some(i) = next else { break };
                let r = run_one(kit, plan, &all[i]);
                results.lock().unwrap_or_else(|e| e.into_inner())[i] = Some(r);
            });
        }
    });
    let mut g = Generated::default();
    let mut errors = Vec::new();
    for (job, r) in all.iter().zip(results.into_inner().unwrap_or_else(|e| e.into_inner())) {
        match r {
            Some(Ok((rows, info))) => {
                g.rows.entry(job.device).or_default().extend(rows);
                g.sweeps.push(info);
            }
            Some(Err(e)) => errors.push(format!("{e:#}")),
            None => errors.push(format!("{}: the run never finished", job.dir.display())),
        }
    }
    if !errors.is_empty() {
        let shown: Vec<&String> = errors.iter().take(5).collect();
        bail!(
            "{} of {} gm/ID sweeps failed:\n  {}{}",
            errors.len(),
            all.len(),
            shown.iter().map(|s| s.as_str()).collect::<Vec<_>>().join("\n  "),
            if errors.len() > 5 { "\n  ..." } else { "" }
        );
    }
    Ok(g)
}

/// The comment block at the top of a table file.
pub fn header(device: Device, plan: &Plan) -> String {
    format!(
        "gm/ID table of {} made by `gmid generate` from benches/gmid/sweep.sp (see benches/gmid/README.md)\n\
         W={} um total, nf={}, |Vds|={} V, Vsb=0; vgs is Vgs (nfet) or Vsg (pfet), vth is |Vth|; id_per_w in A/um, ft_hz = gm/(2 pi Cgg) with the total Cgg,\n\
         gamma = S_id(channel thermal) / (4 k T gm) at 10 MHz; kit library: combined sky130.lib.spice",
        device.model(),
        crate::table::short(plan.w_um),
        plan.nf,
        crate::table::short(plan.vds)
    )
}

/// Write `<out>/<device>.csv` for each device generated; returns the paths.
pub fn write_tables(out: &Path, g: &Generated, plan: &Plan) -> Result<Vec<PathBuf>> {
    std::fs::create_dir_all(out).with_context(|| format!("cannot create {}", out.display()))?;
    let mut paths = Vec::new();
    for (device, rows) in &g.rows {
        let text = Table::to_csv(rows, &header(*device, plan))?;
        // what is written must read back
        Table::parse(&text, &format!("the {} table just made", device.stem()))?;
        let p = out.join(format!("{}.csv", device.stem()));
        std::fs::write(&p, text).with_context(|| format!("cannot write {}", p.display()))?;
        paths.push(p);
    }
    Ok(paths)
}

/// The generator: every sweep of the default plan under `root` with at
/// most `jobs` ngspice processes, tables written to `out`.
pub fn generate(kit: &Kit, root: &Path, jobs_n: usize, out: &Path) -> Result<(Generated, Vec<PathBuf>)> {
    let plan = Plan::default();
    let g = run(kit, root, jobs_n, &plan)?;
    let paths = write_tables(out, &g, &plan)?;
    Ok((g, paths))
}

/// The sweep of a generated device matching a table key, for comparisons.
pub fn rows_at(rows: &[Row], corner: Process, temp_c: f64, l_um: f64) -> Vec<Row> {
    rows.iter()
        .filter(|r| r.corner == corner && same(r.temp_c, temp_c) && same(r.l_um, l_um))
        .copied()
        .collect()
}

#[cfg(test)]
mod tests {
    use super::*;

    fn job(device: Device) -> Job {
        Job {
            device,
            corner: Process::Ss,
            temp_c: -40.0,
            l_um: 0.5,
            dir: PathBuf::from("/tmp/x"),
        }
    }

    #[test]
    fn deck_fills_every_placeholder() {
        let plan = Plan::default();
        let d = deck(".lib \"/k/sky130.lib.spice\" ss", &plan, &job(Device::Pfet)).unwrap();
        assert!(!d.contains("{{"), "{d}");
        assert!(d.contains("\n.lib \"/k/sky130.lib.spice\" ss\n"), "{d}");
        assert!(d.contains("Xm1 d g 0 0 sky130_fd_pr__pfet_01v8 W=10.0 L=0.5 nf=2"), "{d}");
        assert!(d.contains("Vd d 0 dc -0.6"), "{d}");
        assert!(d.contains("dc vg 0.4 -1.8 -0.005"), "{d}");
        assert!(d.contains(".temp -40.0"), "{d}");
        assert!(d.contains("compose tg values 28.0 26.0 25.0 24.0"), "{d}");
        assert!(d.contains("@m.xm1.msky130_fd_pr__pfet_01v8[gm]"), "{d}");
        assert!(!d.contains(" m="), "width as W and nf, never m=");
        let d = deck(".lib \"/k/l\" tt", &plan, &job(Device::Nfet)).unwrap();
        assert!(
            d.contains("Vd d 0 dc 0.6") && d.contains("dc vg -0.4 1.8 0.005") && d.contains("let vsw = 1.0*v(g)"),
            "{d}"
        );
        let e = fill("a {{X}} b {{Y}}", &[("X", "1".into())]).unwrap_err().to_string();
        assert!(e.contains("{{Y}}"), "{e}");
    }

    #[test]
    fn jobs_cover_the_plan_in_their_own_folders() {
        let plan = Plan::default();
        plan.check().unwrap();
        let j = jobs(&plan, Path::new("build/g"));
        assert_eq!(j.len(), 2 * 7 * 3 * 3);
        let mut dirs: Vec<_> = j.iter().map(|x| x.dir.clone()).collect();
        dirs.sort();
        dirs.dedup();
        assert_eq!(dirs.len(), j.len());
        assert!(dirs.contains(&PathBuf::from("build/g/pfet_01v8/ff/t-40.0/l0.15")), "{dirs:?}");
        let mut bad = plan.clone();
        bad.lengths_um = vec![0.1];
        assert!(bad.check().unwrap_err().to_string().contains("0.15"));
        let mut bad = plan.clone();
        bad.targets = vec![10.0, 12.0];
        assert!(bad.check().is_err());
        let mut bad = plan;
        bad.nf = 30;
        assert!(bad.check().is_err());
        assert_eq!(Device::parse("PFET").unwrap(), Device::Pfet);
        assert!(Device::parse("nfet_lvt").is_err());
        assert_eq!(Device::Nfet.stem(), "nfet_01v8");
    }

    fn log(n: usize, idflat: f64) -> String {
        let mut s = String::from("Circuit: x\n@@ gmax=27.4312\n@@ hump=0\n");
        s.push_str(&format!("@@ npts={n}\n"));
        for i in 0..n {
            let g = 26.0 - i as f64;
            s.push_str(&format!(
                "@@ pt.vgs.{i}={:.3}\n@@ pt.idw.{i}=2.58268E-09\n@@ pt.gmid.{i}={g}\n@@ pt.gmgds.{i}=127.101\n@@ pt.ft.{i}=2.92096E+06\n@@ pt.gamma.{i}=1.33228\n@@ pt.vth.{i}=0.58946\n@@ pt.idflat.{i}={idflat}\n@@ pt.flshare.{i}=0.0{i}\n",
                0.4 + 0.01 * i as f64
            ));
        }
        s
    }

    #[test]
    fn rows_from_a_log() {
        let plan = Plan::default();
        let (rows, info) = rows_of(&log(21, 1.0), &plan, &job(Device::Nfet), "t").unwrap();
        assert_eq!(rows.len(), 21);
        assert_eq!(rows[0].id_per_w, 2.58268e-9);
        assert_eq!(rows[0].ft_hz, 2.92096e6);
        assert_eq!(
            (rows[3].gm_id, rows[3].corner, rows[3].temp_c, rows[3].l_um, rows[3].vds),
            (23.0, Process::Ss, -40.0, 0.5, 0.6)
        );
        assert_eq!(info.gmax, 27.4312);
        assert!((info.flicker_share_max - 0.09).abs() < 1e-12, "0.09 beats 0.011 to 0.020");
        // a missing value names itself
        let broken = log(21, 1.0).replace("@@ pt.gamma.7=1.33228\n", "@@ pt.gamma.7=$&gamma\n");
        let e = rows_of(&broken, &plan, &job(Device::Nfet), "t").unwrap_err().to_string();
        assert!(e.contains("pt.gamma.7"), "{e}");
        // coloured thermal noise is refused
        let e = rows_of(&log(21, 1.05), &plan, &job(Device::Nfet), "t").unwrap_err().to_string();
        assert!(e.contains("not white"), "{e}");
        // too few points, or not reaching strong inversion
        let e = rows_of(&log(4, 1.0), &plan, &job(Device::Nfet), "t").unwrap_err().to_string();
        assert!(e.contains("only 4 points"), "{e}");
        let e = rows_of(&log(15, 1.0), &plan, &job(Device::Nfet), "t").unwrap_err().to_string();
        assert!(e.contains("not 15 (moderate inversion) to 6"), "{e}");
        // no npts at all: the bench did not get that far
        let e = rows_of("Error: no such vector\n", &plan, &job(Device::Nfet), "t").unwrap_err().to_string();
        assert!(e.contains("npts"), "{e}");
        // points out of order
        let swapped = log(21, 1.0).replace("@@ pt.vgs.5=0.450", "@@ pt.vgs.5=0.300");
        let e = rows_of(&swapped, &plan, &job(Device::Nfet), "t").unwrap_err().to_string();
        assert!(e.contains("not in order"), "{e}");
    }

    #[test]
    fn the_bench_keeps_its_promises() {
        // the deck states its |Vds| choice and where gamma is read
        assert!(BENCH.contains("Why |Vds|"));
        assert!(BENCH.contains("at 10 MHz"));
        assert!(BENCH.contains("noise v(n) vg dec 1 1e6 1e8 1"));
        assert!(BENCH.contains("let gamma = sid[1]/(4*kb*tk*gm)"));
    }
}
