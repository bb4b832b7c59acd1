//! The datasheet's plots, drawn from a block's runs by the `plots` crate:
//! each a PNG with its data beside it as JSON (the same values), under
//! build/<block>/plots/ with a list of them (plots.json), delivered with
//! the datasheet to datasheets/<block>/ and linked from it.
//!
//! Every plot is of the graded netlist's run (after extraction where the
//! block is laid out), the run the datasheet's tables come from:
//! - `loopgain`: the loop gain in unity feedback at each table corner, from
//!   the curve the loopgain bench writes (`wrdata loopgain.dat`), with the
//!   common-mode loop's (loopgain_cm, `loopgain_cm.dat`) where the block
//!   has one; each unity crossing and its phase margin marked;
//! - `noise`: the input noise spectrum the noise bench writes (`noise.dat`)
//!   at each corner, with the thermal level of the table's thermal-noise
//!   estimate (the baseband LPF paper's eq. 8) and the noise rows' limits;
//! - `mc_<key>`: for each Monte Carlo check of a sigma against an estimate
//!   (Pelgrom's), the histogram of the draws with the normal curve of the
//!   estimate's sigma;
//! - `pvt`: each binding corner row's figure at the points of the PVT sweep
//!   (pvt.json, `um pvt`) against its limit, the worst point marked;
//! - `response`: a filter's response at each corner (`ac.dat`), the -3 dB
//!   frequency the report gives marked;
//! - `shown_<bench>_<key>`: a row's figure per setting at each corner, from
//!   the table's shown figures `<bench>.<key>_<k>`, against the row's limit.
//!
//! A bench that writes a curve (a `wrdata <file>` line in its file) and
//! left none in its run folder fails the plots, naming the file.

use crate::record;
use anyhow::{bail, Context, Result};
use plots::{Axis, Bars, Curve, Figure, Hue, Legend, Line, Mark, Panel};
use serde::{Deserialize, Serialize};
use spec::{Addr, Estimate, Kind, Over, Sense, SpecRow, SpecTable, Stat};
use std::fmt::Write as _;
use std::path::{Path, PathBuf};

/// build/<block>/plots/
pub const DIR: &str = "plots";
/// The list of the plots drawn, in the datasheet's order.
pub const LIST: &str = "plots.json";
/// The noise bench's spot frequency, where its rows are read (benches/<block>/noise.sp).
pub const NOISE_AT_HZ: f64 = 1e6;

/// A plot drawn: `<name>.png` and `<name>.json` in the plots folder.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Made {
    pub name: String,
    pub caption: String,
    /// the run JSONs (in build/<block>/) it is drawn from
    pub from: Vec<String>,
}

/// The report the plots are drawn from: the graded netlist's.
pub fn graded(block: &str) -> &'static str {
    if crate::LAID_OUT.contains(&block) {
        "post"
    } else {
        "pre"
    }
}

fn netlist_words(which: &str) -> &'static str {
    if which == "post" {
        "after extraction"
    } else {
        "schematic"
    }
}

/// A corner's colour, by its process (a PVT point's name starts with it).
pub fn hue(corner: &str) -> Hue {
    match corner.get(..2).unwrap_or("") {
        "tt" => Hue::Blue,
        "ss" => Hue::Red,
        "ff" => Hue::Green,
        "sf" => Hue::Orange,
        "fs" => Hue::Purple,
        _ => Hue::Gray,
    }
}

/// A bench's curve file, as `wrdata` writes it with `wr_singlescale` and
/// `wr_vecnames`: a line of vector names (the scale first), then one line
/// of numbers per point. Each column with its name, in the file's order; a
/// line that does not parse, or a file with fewer than two points, is an
/// error naming it.
pub fn read_curve(path: &Path) -> Result<Vec<(String, Vec<f64>)>> {
    let t = std::fs::read_to_string(path).with_context(|| format!("cannot read {}", path.display()))?;
    let mut lines = t.lines().filter(|l| !l.trim().is_empty());
    let names: Vec<String> = lines.next().with_context(|| format!("{} is empty", path.display()))?.split_whitespace().map(str::to_string).collect();
    if names.len() < 2 || names.iter().any(|n| n.parse::<f64>().is_ok()) {
        bail!("{}: the first line is not a line of vector names (wrdata with wr_vecnames): {names:?}", path.display());
    }
    let mut cols: Vec<Vec<f64>> = vec![vec![]; names.len()];
    for (i, l) in lines.enumerate() {
        let v: Vec<f64> = l.split_whitespace().map(str::parse).collect::<std::result::Result<_, _>>().with_context(|| format!("{} line {}: not numbers: {l:?}", path.display(), i + 2))?;
        if v.len() != names.len() {
            bail!("{} line {}: {} values for {} names", path.display(), i + 2, v.len(), names.len());
        }
        for (c, x) in cols.iter_mut().zip(v) {
            c.push(x);
        }
    }
    if cols[0].len() < 2 {
        bail!("{}: fewer than two points", path.display());
    }
    Ok(names.into_iter().zip(cols).collect())
}

/// Whether a bench of the table's folder writes `file` (`wrdata <file>`).
pub fn writes(t: &SpecTable, bench: &str, file: &str) -> bool {
    let Ok(text) = std::fs::read_to_string(t.bench_dir().join(format!("{bench}.sp"))) else { return false };
    text.lines().any(|l| {
        let w: Vec<&str> = l.split_whitespace().collect();
        w.len() >= 2 && w[0].eq_ignore_ascii_case("wrdata") && w[1] == file
    })
}

/// The curve a bench wrote at a corner of the graded run: its scale and
/// the named vectors.
fn curve_at(dir: &Path, which: &str, corner: &str, bench: &str, file: &str, vecs: &[&str]) -> Result<(Vec<f64>, Vec<Vec<f64>>)> {
    let p = dir.join("sim").join(which).join(corner).join(bench).join(file);
    if !p.is_file() {
        bail!("{} is missing: the {bench} bench writes its curve there (wrdata {file}) and the plot is drawn from it; build the block again", p.display());
    }
    let c = read_curve(&p)?;
    let mut out = vec![];
    for v in vecs {
        let col = c.iter().skip(1).find(|(n, _)| n == v).map(|(_, col)| col.clone());
        out.push(col.with_context(|| format!("{} has no vector {v} (it has {:?})", p.display(), c.iter().map(|(n, _)| n).collect::<Vec<_>>()))?);
    }
    Ok((c[0].1.clone(), out))
}

/// Where a loop gain in dB first falls through unity, interpolated as
/// ngspice's `meas ... when tmag=1 fall=1` does (linear in |T| and f).
pub fn unity_crossing(f: &[f64], db: &[f64]) -> Option<f64> {
    let mag: Vec<f64> = db.iter().map(|d| 10f64.powf(d / 20.0)).collect();
    plots::first_fall(f, &mag, 1.0)
}

fn report(dir: &Path, which: &str) -> Result<checker::Report> {
    crate::read_report(dir, which)?.with_context(|| format!("{} is missing: the plots are drawn from the graded run", dir.join(format!("{which}.json")).display()))
}

fn measured(r: &checker::Report) -> Result<&sim::Measured> {
    r.measured.as_ref().with_context(|| format!("the report of {} holds no measurements (rejected: {:?})", r.netlist, r.rejected))
}

/// Every plot the block's runs in `dir` have the benches for, with its
/// figure (nothing written).
pub fn make(t: &SpecTable, dir: &Path) -> Result<Vec<(Made, Figure)>> {
    let block = t.block.name.as_str();
    let which = graded(block);
    let mut out = vec![];
    let benches = t.corner_benches();
    let has = |b: &str, f: &str| benches.contains(b) && writes(t, b, f);
    if has("loopgain", "loopgain.dat") {
        out.push(loopgain(t, dir, which, has("loopgain_cm", "loopgain_cm.dat"))?);
    }
    if has("noise", "noise.dat") {
        out.push(noise(t, dir, which)?);
    }
    if has("ac", "ac.dat") {
        out.push(response(t, dir, which)?);
    }
    let checks_mc: Vec<&spec::Check> = t.checks.iter().filter(|c| c.over == Over::MonteCarlo).collect();
    let mut seen = vec![];
    for c in checks_mc {
        let (Ok(Addr::Stat { bench, key, stat: Stat::Sigma }), Ok(Addr::Estimate(id))) = (Addr::parse(&c.a), Addr::parse(&c.b)) else { continue };
        if !t.estimates.iter().any(|e| e.id() == id) || seen.contains(&key) {
            continue;
        }
        seen.push(key.clone());
        out.push(histogram(t, dir, which, c, &bench, &key, &id)?);
    }
    out.extend(shown(t, dir, which)?);
    if let Some(p) = crate::pvt::read(dir)? {
        out.push(pvt(t, &p)?);
    }
    Ok(out)
}

fn loopgain(t: &SpecTable, dir: &Path, which: &str, with_cm: bool) -> Result<(Made, Figure)> {
    let mut mag = Panel {
        title: "magnitude".into(),
        x: Axis::new("frequency").log().unit("Hz"),
        y: Axis::new("loop gain |T| (dB)"),
        hlines: vec![Line { label: String::new(), color: Hue::Gray, at: 0.0, dashed: false }],
        ..Panel::default()
    };
    let mut ph = Panel {
        title: "phase (the margin is 180 deg above it at the unity crossing)".into(),
        x: Axis::new("frequency").log().unit("Hz"),
        y: Axis::new("phase of T (deg)"),
        hlines: vec![Line { label: "-180 deg".into(), color: Hue::Gray, at: -180.0, dashed: true }],
        legend: Legend::LowerLeft,
        ..Panel::default()
    };
    let mut loops = vec![("loopgain", "loopgain.dat", if with_cm { "differential" } else { "loop" }, false)];
    if with_cm {
        loops.push(("loopgain_cm", "loopgain_cm.dat", "common mode", true));
    }
    let mut lo = f64::INFINITY;
    for (bench, file, what, dashed) in &loops {
        for c in &t.corners {
            let (f, v) = curve_at(dir, which, &c.name, bench, file, &["tdb", "tphr"])?;
            let (db, phase) = (&v[0], &v[1]);
            // the crossing and the margin in the legend, the points marked
            // on the curves (words beside marks this close would overlap)
            let (mut lm, mut lp) = (format!("{} {what}: no unity crossing", c.name), format!("{} {what}", c.name));
            if let Some(fu) = unity_crossing(&f, db) {
                let p = plots::y_at(&f, phase, fu).unwrap_or(f64::NAN);
                lo = lo.min(p);
                lm = format!("{} {what}: unity at {}", c.name, plots::si(fu, "Hz"));
                lp = format!("{} {what}: PM {:.1} deg", c.name, 180.0 + p);
                mag.marks.push(Mark { label: String::new(), color: hue(&c.name), x: fu, y: 0.0 });
                ph.marks.push(Mark { label: String::new(), color: hue(&c.name), x: fu, y: p });
            }
            mag.curves.push(Curve { dashed: *dashed, ..Curve::new(lm, hue(&c.name), f.clone(), db.clone()) });
            ph.curves.push(Curve { dashed: *dashed, ..Curve::new(lp, hue(&c.name), f.clone(), phase.clone()) });
        }
    }
    // the phase shown from well below the lowest crossing's to above 0 (the
    // curves go on falling past it, where no margin is read)
    let (fmin, fmax) = mag.curves.iter().flat_map(|c| c.x.iter()).fold((f64::INFINITY, 0f64), |(a, b), &x| (a.min(x), b.max(x)));
    ph.y.range = Some(((lo.min(-180.0) - 60.0).max(-540.0), 30.0));
    mag.x.range = Some((fmin, fmax));
    ph.x.range = Some((fmin, fmax));
    let title = format!("{}: {}loop gain in unity feedback, {} ({})", t.block.name, if with_cm { "differential and common-mode " } else { "" }, corners(t), netlist_words(which));
    let caption = format!(
        "The {} loop gain{} at {}, {} (the loopgain bench{}: Tian's double injection), magnitude over phase; each unity crossing circled on both, its frequency and phase margin (180 deg above the phase there) in the legends.",
        if with_cm { "differential" } else { "" },
        if with_cm { " (solid) and the common-mode loop gain through the CMFB (dashed)" } else { "" },
        corners(t),
        netlist_words(which),
        if with_cm { "es loopgain and loopgain_cm" } else { "" }
    )
    .replace("The  loop", "The loop");
    Ok((Made { name: "loopgain".into(), caption, from: vec![format!("{which}.json")] }, Figure { title, width: 1000, height: 780, cols: 1, panels: vec![mag, ph] }))
}

fn corners(t: &SpecTable) -> String {
    t.corners.iter().map(|c| c.name.as_str()).collect::<Vec<_>>().join(", ")
}

fn noise(t: &SpecTable, dir: &Path, which: &str) -> Result<(Made, Figure)> {
    let r = report(dir, which)?;
    let m = measured(&r)?;
    let est: Vec<&str> = t.estimates.iter().filter(|e| matches!(e, Estimate::ThermalNoise { .. })).map(Estimate::id).collect();
    let mut p = Panel { title: String::new(), x: Axis::new("frequency").log().unit("Hz"), y: Axis::new("input-referred noise (V/rtHz)").log().unit("V"), legend: Legend::UpperRight, ..Panel::default() };
    // the limits first: the levels of eq. 8 drawn over them
    for row in t.rows.iter().filter(|r| r.bench == "noise" && r.over == Over::Corners) {
        p.hlines.push(Line { label: format!("{} limit ({}) {}/rtHz", row.id, row.kind.name(), plots::si(row.limit, "V")), color: Hue::Black, at: row.limit, dashed: false });
    }
    for c in &t.corners {
        let (f, v) = curve_at(dir, which, &c.name, "noise", "noise.dat", &["inoise_spectrum"])?;
        let mut label = format!("{} input noise", c.name);
        if let Some(v1) = plots::y_at(&f, &v[0], NOISE_AT_HZ) {
            let _ = write!(label, ": {}/rtHz at {}", plots::si(v1, "V"), plots::si(NOISE_AT_HZ, "Hz"));
            p.marks.push(Mark { label: String::new(), color: hue(&c.name), x: NOISE_AT_HZ, y: v1 });
        }
        p.curves.push(Curve::new(label, hue(&c.name), f.clone(), v[0].clone()));
        for id in &est {
            let level = m.get(&c.name, &format!("estimate.{id}")).with_context(|| format!("{which}.json has no estimate.{id} at {}: the thermal level cannot be marked", c.name))?;
            p.hlines.push(Line { label: format!("{} eq. 8 thermal level {}/rtHz", c.name, plots::si(level, "V")), color: hue(&c.name), at: level, dashed: true });
        }
    }
    let title = format!("{}: input-referred noise, {} ({})", t.block.name, corners(t), netlist_words(which));
    let caption = format!("The differential input-referred noise spectrum at {} ({}, the noise bench's analysis, 10 points a decade), the rows read at {} (marked); dashed, each corner's thermal level by the baseband LPF paper's eq. 8 (section 4) from that corner's op point (the table's thermal-noise estimate); solid black, the noise rows' limits.", corners(t), netlist_words(which), plots::si(NOISE_AT_HZ, "Hz"));
    Ok((Made { name: "noise".into(), caption, from: vec![format!("{which}.json")] }, Figure { title, width: 1000, height: 560, cols: 1, panels: vec![p] }))
}

fn response(t: &SpecTable, dir: &Path, which: &str) -> Result<(Made, Figure)> {
    let r = report(dir, which)?;
    let m = measured(&r)?;
    let mut p = Panel { title: "the whole sweep".into(), x: Axis::new("frequency").log().unit("Hz"), y: Axis::new("gain (dB)"), legend: Legend::LowerLeft, ..Panel::default() };
    let (mut g0, mut f3max) = ((f64::INFINITY, f64::NEG_INFINITY), 0f64);
    for c in &t.corners {
        let (f, v) = curve_at(dir, which, &c.name, "ac", "ac.dat", &["g"])?;
        let mut label = format!("{} response", c.name);
        if let Some(f3) = m.get(&c.name, "ac.f3db_hz") {
            if let Some(g) = plots::y_at(&f, &v[0], f3) {
                label = format!("{} response: -3 dB at {}", c.name, plots::si(f3, "Hz"));
                p.marks.push(Mark { label: String::new(), color: hue(&c.name), x: f3, y: g });
                f3max = f3max.max(f3);
            }
        }
        g0 = (g0.0.min(v[0][0]), g0.1.max(v[0][0]));
        p.curves.push(Curve::new(label, hue(&c.name), f, v[0].clone()));
    }
    // the passband to past the cut-off, where the ripple shows
    let mut pass = Panel { title: "the passband (dashed: 3 dB under the gain at 100 Hz)".into(), legend: Legend::None, ..p.clone() };
    pass.x.range = Some(((f3max / 100.0).max(p.curves[0].x[0]), f3max * 2.0));
    pass.y.range = Some((g0.0 - 4.0, g0.1 + 1.0));
    pass.hlines.push(Line { label: String::new(), color: Hue::Gray, at: g0.0 - 3.0, dashed: true });
    let title = format!("{}: differential response, {} ({})", t.block.name, corners(t), netlist_words(which));
    let caption = format!("The filter's differential response at {} ({}, the ac bench), the whole sweep over the passband to twice the highest cut-off; on each the -3 dB frequency the report gives (ac.f3db_hz) marked.", corners(t), netlist_words(which));
    Ok((Made { name: "response".into(), caption, from: vec![format!("{which}.json")] }, Figure { title, width: 1000, height: 780, cols: 1, panels: vec![p, pass] }))
}

/// A unit's axis: SI prefixes for a physical unit; plain numbers for dB
/// and degrees; a percentage for a bare ratio.
fn axis_for(label: &str, unit: &str) -> Axis {
    match unit {
        "" => Axis::new(format!("{label} (%)")).scale(100.0),
        "dB" | "deg" => Axis::new(format!("{label} ({unit})")),
        u => Axis::new(format!("{label} ({u})")).unit(u),
    }
}

fn value_words(v: f64, unit: &str) -> String {
    match unit {
        "" => format!("{} %", plots::trim(v * 100.0)),
        "dB" | "deg" => format!("{} {unit}", plots::trim(v)),
        u => plots::si(v, u),
    }
}

/// The bins of a histogram of `xs` that also spans `mean +- 3.5 sigma`.
fn bins(xs: &[f64], mean: f64, sigma: f64) -> (Vec<f64>, Vec<f64>) {
    let lo = xs.iter().copied().fold(mean - 3.5 * sigma, f64::min);
    let hi = xs.iter().copied().fold(mean + 3.5 * sigma, f64::max);
    let n = ((xs.len() as f64).sqrt() * 2.0).round().clamp(8.0, 40.0) as usize;
    let w = (hi - lo) / n as f64;
    let edges: Vec<f64> = (0..=n).map(|k| lo + w * k as f64).collect();
    let mut counts = vec![0.0; n];
    for x in xs {
        let k = (((x - lo) / w).floor() as usize).min(n - 1);
        counts[k] += 1.0;
    }
    (edges, counts)
}

fn histogram(t: &SpecTable, dir: &Path, which: &str, c: &spec::Check, bench: &str, key: &str, est: &str) -> Result<(Made, Figure)> {
    let r = report(dir, which)?;
    let m = measured(&r)?;
    let addr = format!("{bench}.{key}");
    let xs = m.draws.get(&addr).filter(|d| !d.is_empty()).with_context(|| format!("{which}.json has no Monte Carlo draws of {addr}: the histogram of check {} has nothing to show", c.id))?;
    let sigma = m.get(sim::MC, &format!("estimate.{est}")).with_context(|| format!("{which}.json has no estimate.{est} at the Monte Carlo's corner"))?;
    let mc_sigma = Stat::Sigma.of(xs).context("the draws' sigma")?;
    let mean = Stat::Mean.of(xs).context("the draws' mean")?;
    let (edges, counts) = bins(xs, mean, sigma.max(mc_sigma));
    let w = edges[1] - edges[0];
    let normal = |s: f64| -> (Vec<f64>, Vec<f64>) {
        let (a, b) = (edges[0], edges[edges.len() - 1]);
        let x: Vec<f64> = (0..=200).map(|k| a + (b - a) * k as f64 / 200.0).collect();
        let y = x.iter().map(|x| xs.len() as f64 * w * (-(x - mean).powi(2) / (2.0 * s * s)).exp() / (s * (2.0 * std::f64::consts::PI).sqrt())).collect();
        (x, y)
    };
    let row = t.rows.iter().find(|r| r.over == Over::MonteCarlo && r.bench == bench && r.key == key);
    let unit = row.map(|r| r.unit.as_str()).unwrap_or(c.unit.as_str());
    let (nx, ny) = normal(sigma);
    let mut p = Panel {
        title: String::new(),
        x: axis_for(key, unit),
        y: Axis::new("draws per bin"),
        bars: vec![Bars { label: format!("{} draws, sigma {}", xs.len(), value_words(mc_sigma, unit)), color: Hue::Blue, edges: edges.clone(), counts }],
        curves: vec![Curve::new(format!("normal, Pelgrom's sigma {} ({est})", value_words(sigma, unit)), Hue::Red, nx, ny)],
        vlines: vec![Line { label: format!("mean {}", value_words(mean, unit)), color: Hue::Gray, at: mean, dashed: true }],
        legend: Legend::UpperRight,
        ..Panel::default()
    };
    if let Some(row) = row.filter(|r| r.stat == Some(Stat::Sigma) && r.sense == Sense::Max) {
        let (lx, ly) = normal(row.limit);
        p.curves.push(Curve { dashed: true, ..Curve::new(format!("normal at the {} limit {} ({})", row.id, value_words(row.limit, unit), row.kind.name()), Hue::Black, lx, ly) });
    }
    // room above the tallest bar or curve for the legend
    let top = p.bars.iter().flat_map(|b| b.counts.iter()).chain(p.curves.iter().flat_map(|c| c.y.iter())).fold(1f64, |a, &b| a.max(b));
    p.y.range = Some((0.0, top * 1.55));
    let runs = m.mc_runs;
    let corner = if m.mc_corner.is_empty() { "the typical corner".to_string() } else { m.mc_corner.clone() };
    let title = format!("{}: {} over {} Monte Carlo draws at {} ({}) against Pelgrom", t.block.name, row.map(|r| r.id.as_str()).unwrap_or(key), xs.len(), corner, netlist_words(which));
    let caption = format!(
        "The {} draws of {addr} of the Monte Carlo ({} runs, local mismatch at {corner}, {}; the table's seed), binned, with the normal curve of the sigma the check {} holds them to (the table's estimate {est}, by Pelgrom's law) about the draws' mean{}.",
        xs.len(),
        runs,
        netlist_words(which),
        c.id,
        if row.is_some_and(|r| r.stat == Some(Stat::Sigma) && r.sense == Sense::Max) { ", and dashed, the normal curve at the row's limit" } else { "" }
    );
    Ok((Made { name: format!("mc_{key}"), caption, from: vec![format!("{which}.json")] }, Figure { title, width: 900, height: 520, cols: 1, panels: vec![p] }))
}

/// The rows the table shows per setting: for a corner row `<bench>.<key>`,
/// the shown figures `<bench>.<key>_<k>` (k = 1, 2, ...), each corner's
/// against the row's limit.
fn shown(t: &SpecTable, dir: &Path, which: &str) -> Result<Vec<(Made, Figure)>> {
    let mut out = vec![];
    for row in t.rows.iter().filter(|r| r.over == Over::Corners && r.built()) {
        let prefix = format!("{}.{}_", row.bench, row.key);
        let ks: Vec<(usize, &spec::Shown)> = t.block.shown.iter().filter_map(|s| Some((s.figure.strip_prefix(&prefix)?.parse().ok()?, s))).collect();
        if ks.len() < 2 {
            continue;
        }
        let r = report(dir, which)?;
        let m = measured(&r)?;
        let unit = row.unit.as_str();
        let mut p = Panel { title: String::new(), x: Axis::new(format!("setting k ({} ... {})", ks[0].1.desc, ks[ks.len() - 1].1.desc)), y: axis_for(&row.key, unit), legend: Legend::LowerRight, ..Panel::default() };
        for c in &t.corners {
            let pts: Vec<(f64, f64)> = ks.iter().filter_map(|(k, s)| Some((*k as f64, m.get(&c.name, &s.figure)?))).collect();
            if pts.len() != ks.len() {
                bail!("{which}.json lacks a shown figure {prefix}<k> at {}: {} of {}", c.name, pts.len(), ks.len());
            }
            p.curves.push(Curve::new(c.name.clone(), hue(&c.name), pts.iter().map(|p| p.0).collect(), pts.iter().map(|p| p.1).collect()));
            p.curves.push(Curve { scatter: true, ..Curve::new("", hue(&c.name), pts.iter().map(|p| p.0).collect(), pts.iter().map(|p| p.1).collect()) });
        }
        let s = if row.sense == Sense::Min { ">=" } else { "<=" };
        p.hlines.push(Line { label: format!("{} limit {s} {}{}", row.id, if row.magnitude { "+-" } else { "" }, value_words(row.limit, unit)), color: Hue::Black, at: row.limit, dashed: true });
        if row.magnitude {
            p.hlines.push(Line { label: String::new(), color: Hue::Black, at: -row.limit, dashed: true });
        }
        let name = format!("shown_{}_{}", row.bench, row.key);
        let title = format!("{}: {} per setting, {} ({})", t.block.name, row.id, corners(t), netlist_words(which));
        let caption = format!("The row {}'s figure at each of the {} settings ({prefix}<k>, the datasheet's shown figures) at {}, {}, against its limit ({}; the row takes the worst setting).", row.id, ks.len(), corners(t), netlist_words(which), row.kind.name());
        out.push((Made { name, caption, from: vec![format!("{which}.json")] }, Figure { title, width: 1000, height: 560, cols: 1, panels: vec![p] }));
    }
    Ok(out)
}

/// The sweep's binding corner rows, each a panel: its figure at every
/// point, coloured by process, against its limit, the worst point marked.
pub fn pvt(t: &SpecTable, p: &crate::pvt::Pvt) -> Result<(Made, Figure)> {
    let rows: Vec<&SpecRow> = t.rows.iter().filter(|r| r.over == Over::Corners && r.kind == Kind::Binding && p.points.iter().any(|x| x.values.contains_key(&r.id))).collect();
    if rows.is_empty() {
        bail!("the PVT sweep holds no figure of a binding corner row: nothing to plot");
    }
    let mut panels = vec![];
    for row in rows {
        let unit = row.unit.as_str();
        let s = if row.sense == Sense::Min { ">=" } else { "<=" };
        let mut panel = Panel { title: format!("{} ({s} {}{})", row.id, if row.magnitude { "+-" } else { "" }, value_words(row.limit, unit)), x: Axis::new("point (process, temperature, supply)"), y: axis_for(&row.id, unit), legend: Legend::None, ..Panel::default() };
        for proc_ in &p.processes {
            let pts: Vec<(f64, f64)> = p.points.iter().enumerate().filter(|(_, x)| x.corner.name.starts_with(&format!("{proc_}_"))).filter_map(|(i, x)| Some(((i + 1) as f64, *x.values.get(&row.id)?))).collect();
            if !pts.is_empty() {
                panel.curves.push(Curve { scatter: true, ..Curve::new(proc_.clone(), hue(proc_), pts.iter().map(|p| p.0).collect(), pts.iter().map(|p| p.1).collect()) });
            }
        }
        panel.hlines.push(Line { label: "limit".into(), color: Hue::Black, at: row.limit, dashed: true });
        if row.magnitude {
            panel.hlines.push(Line { label: String::new(), color: Hue::Black, at: -row.limit, dashed: true });
        }
        // the worst point in the panel's title, marked on the plot
        if let Some((v, at, failing, n)) = p.worst(row) {
            let i = p.points.iter().position(|x| x.corner.name == at).context("the worst point is not in the sweep")?;
            let _ = write!(panel.title, ": worst {} at {at}, {failing} of {n} failing", value_words(v, unit));
            panel.marks.push(Mark { label: String::new(), color: Hue::Black, x: (i + 1) as f64, y: v });
        }
        panels.push(panel);
    }
    let n = panels.len();
    let which = if p.netlist == "extracted" { "after extraction" } else { "schematic" };
    // the processes' colours under each panel (a legend would hide points)
    let colours: Vec<String> = p.processes.iter().map(|x| format!("{x} {}", hue(x).name())).collect();
    for panel in &mut panels {
        panel.x.label = format!("point: {}", colours.join(", "));
    }
    let title = format!("{}: binding rows over the {} PVT points ({which}), the worst circled", t.block.name, p.points.len());
    let caption = format!(
        "Each binding corner row's figure at the {} points of the table's [pvt] grid ({which}; `um pvt {}`), in the sweep's order: processes {} (by colour), within each temperatures {} C, within each supplies {} V; dashed, the limit; marked, the worst point the PVT table gives.",
        p.points.len(),
        t.block.name,
        p.processes.join(" "),
        p.temps.iter().map(|x| format!("{x}")).collect::<Vec<_>>().join(" "),
        p.vdds.iter().map(|x| format!("{x}")).collect::<Vec<_>>().join(" ")
    );
    Ok((Made { name: "pvt".into(), caption, from: vec!["pvt.json".into()] }, Figure { title, width: 1100, height: 50 + 240 * n.div_ceil(2) as u32, cols: 2, panels }))
}

/// Draw every plot of `dir`'s runs into dir/plots/ (cleared first: no plot
/// of an earlier run stays), with the list of them.
pub fn write(t: &SpecTable, dir: &Path) -> Result<Vec<Made>> {
    let out = dir.join(DIR);
    if out.exists() {
        std::fs::remove_dir_all(&out).with_context(|| format!("cannot clear {}", out.display()))?;
    }
    std::fs::create_dir_all(&out)?;
    let mut made = vec![];
    for (m, f) in make(t, dir)? {
        f.write(&out.join(format!("{}.json", m.name)), &out.join(format!("{}.png", m.name))).with_context(|| format!("plot {} of {}", m.name, t.block.name))?;
        made.push(m);
    }
    std::fs::write(out.join(LIST), serde_json::to_string_pretty(&made)? + "\n")?;
    Ok(made)
}

/// The plots drawn in `dir` (dir/plots/plots.json); None where none were.
pub fn read_list(dir: &Path) -> Result<Option<Vec<Made>>> {
    crate::read_json(&dir.join(DIR).join(LIST))
}

/// The datasheet's section of plots: each linked where the datasheet is
/// delivered (`datasheets/<block>/<name>.png` beside `datasheets/<block>.md`),
/// with its caption, its data and its run. Empty where none were drawn.
pub fn render(t: &SpecTable, dir: &Path) -> Result<String> {
    let Some(list) = read_list(dir)? else { return Ok(String::new()) };
    if list.is_empty() {
        return Ok(String::new());
    }
    let b = &t.block.name;
    let mut o = String::new();
    let _ = writeln!(o, "\n## Plots\n");
    let _ = writeln!(o, "Drawn from the run named with each (by `um build` and `um pvt`, as `make` runs them, or again by `um plots {b}`; crates/plots: plotters' bitmap backend), in {b}/ beside this datasheet; each picture's data beside it as JSON, the same values to 7 significant digits. The curves over frequency are the ones the benches wrote (`wrdata`) in the run whose figures the tables give; the histograms and points are that run's figures.\n");
    for m in &list {
        let runs: Vec<(String, Option<record::Run>)> = m.from.iter().map(|f| Ok((f.clone(), record::read_run(&dir.join(f))?))).collect::<Result<_>>()?;
        let items: Vec<(String, Option<&record::Run>)> = runs.iter().map(|(f, r)| (f.clone(), r.as_ref())).collect();
        let _ = writeln!(o, "![{b} {}]({b}/{}.png)\n", m.name, m.name);
        let _ = writeln!(o, "{} Data: [{b}/{}.json]({b}/{}.json). {}\n", m.caption, m.name, m.name, crate::datasheet::run_line(&items));
    }
    Ok(o)
}

/// Copy the plots of `dir` beside the delivered datasheet `to`
/// (`<to's folder>/<block>/`, cleared first).
pub fn deliver(t: &SpecTable, dir: &Path, to: &Path) -> Result<Vec<PathBuf>> {
    let dest = to.parent().unwrap_or(Path::new(".")).join(&t.block.name);
    if dest.exists() {
        std::fs::remove_dir_all(&dest).with_context(|| format!("cannot clear {}", dest.display()))?;
    }
    let Some(list) = read_list(dir)? else { return Ok(vec![]) };
    if list.is_empty() {
        return Ok(vec![]);
    }
    std::fs::create_dir_all(&dest).with_context(|| format!("cannot make {}", dest.display()))?;
    let mut out = vec![];
    for m in &list {
        for ext in ["png", "json"] {
            let (from, to) = (dir.join(DIR).join(format!("{}.{ext}", m.name)), dest.join(format!("{}.{ext}", m.name)));
            std::fs::copy(&from, &to).with_context(|| format!("cannot copy {} to {}", from.display(), to.display()))?;
            out.push(to);
        }
    }
    Ok(out)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn scratch(name: &str) -> PathBuf {
        let d = std::env::temp_dir().join(format!("um-figures-{name}-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&d);
        std::fs::create_dir_all(&d).unwrap();
        d
    }

    /// A curve file reads by its names; a file without its names line, a
    /// line of the wrong width or of words, or a single point is refused
    /// naming the file.
    #[test]
    fn curve_files_read_by_name_and_garbled_ones_fail() {
        let d = scratch("curve");
        let p = d.join("c.dat");
        std::fs::write(&p, " frequency tdb tphr\n 1.0e+00 6.0e+01 -1.0e+00\n 1.0e+01 5.9e+01 -5.0e+00\n").unwrap();
        let c = read_curve(&p).unwrap();
        assert_eq!(c[0], ("frequency".to_string(), vec![1.0, 10.0]));
        assert_eq!(c[2], ("tphr".to_string(), vec![-1.0, -5.0]));
        for (bad, says) in [
            ("1 2 3\n4 5 6\n", "vector names"),
            ("frequency tdb\n1 2\n3\n", "1 values for 2 names"),
            ("frequency tdb\n1 2\n3 x\n", "not numbers"),
            ("frequency tdb\n1 2\n", "fewer than two points"),
            ("", "empty"),
        ] {
            std::fs::write(&p, bad).unwrap();
            let e = format!("{:#}", read_curve(&p).unwrap_err());
            assert!(e.contains(says) && e.contains("c.dat"), "{bad:?}: {e}");
        }
        std::fs::remove_dir_all(&d).ok();
    }

    /// The crossing is read as ngspice's meas reads it: linear in |T| and f
    /// between the points around it; the first fall, not a later one.
    #[test]
    fn unity_crossing_is_meas_s() {
        let f = [1e6, 2e6, 3e6, 4e6];
        let db = [20.0 * 2f64.log10(), 20.0 * 0.5f64.log10(), 20.0 * 2f64.log10(), -20.0];
        // |T| 2 -> 0.5 between 1 and 2 MHz: 1 at 1 + 1/1.5 MHz
        let x = unity_crossing(&f, &db).unwrap();
        assert!((x - (1e6 + 1e6 / 1.5)).abs() < 1e-3, "{x}");
        assert_eq!(unity_crossing(&f, &[-1.0, -2.0, -3.0, -4.0]), None);
    }

    /// The plots follow the table's benches: ota5t and lab1_ota have the
    /// loop gain (lab1_ota with the common-mode loop) and lab1_ota the
    /// noise; each Monte Carlo check of a sigma against Pelgrom its
    /// histogram; a bench that would write a curve and left none fails,
    /// naming the file.
    #[test]
    fn a_missing_curve_fails_naming_it() {
        let t = crate::load_table("ota5t").unwrap();
        assert!(writes(&t, "loopgain", "loopgain.dat") && !writes(&t, "loopgain", "noise.dat") && !writes(&t, "ac_ol", "loopgain.dat"));
        let l1 = crate::load_table("lab1_ota").unwrap();
        for (b, f) in [("loopgain", "loopgain.dat"), ("loopgain_cm", "loopgain_cm.dat"), ("noise", "noise.dat")] {
            assert!(writes(&l1, b, f), "{b}");
        }
        let d = scratch("missing");
        let e = format!("{:#}", make(&t, &d).unwrap_err());
        assert!(e.contains("loopgain.dat is missing") && e.contains("sim/post/tt/loopgain"), "{e}");
        // there without the phase: refused naming the vector
        let run = d.join("sim/post/tt/loopgain");
        std::fs::create_dir_all(&run).unwrap();
        std::fs::write(run.join("loopgain.dat"), "frequency tdb\n1 40\n10 20\n").unwrap();
        let e = format!("{:#}", make(&t, &d).unwrap_err());
        assert!(e.contains("no vector tphr"), "{e}");
        std::fs::remove_dir_all(&d).ok();
    }

    /// lab 3's cut-off error per setting: each corner's twelve shown
    /// figures as the report gives them, against the row's limit both
    /// ways (a magnitude row); a corner lacking one is refused.
    #[test]
    fn shown_figures_per_setting() {
        let t = crate::load_table("lab3_cap_array").unwrap();
        let row = t.row("fc_setting_err").unwrap().clone();
        let d = scratch("shown");
        let mut m = sim::Measured::default();
        for (i, c) in t.corners.iter().enumerate() {
            let figs = m.corners.entry(c.name.clone()).or_default();
            for k in 1..=12 {
                figs.insert(format!("settings.fc_err_{k}"), 0.001 * (k as f64 - 6.0) + 0.004 * i as f64);
            }
        }
        let report = |m: &sim::Measured| checker::Report { block: "lab3_cap_array".into(), netlist: "x.spice".into(), rejected: None, notes: vec![], grades: vec![], checks: vec![], measured: Some(m.clone()) };
        std::fs::write(d.join("pre.json"), serde_json::to_string(&report(&m)).unwrap()).unwrap();
        let out = shown(&t, &d, "pre").unwrap();
        assert_eq!(out.len(), 1);
        let (made, fig) = &out[0];
        assert_eq!(made.name, "shown_settings_fc_err");
        let p = &fig.panels[0];
        for (i, c) in t.corners.iter().enumerate() {
            let k = p.curves.iter().find(|k| k.label == c.name).unwrap();
            assert_eq!(k.x, (1..=12).map(|k| k as f64).collect::<Vec<_>>());
            assert!(k.y.iter().zip(1..=12).all(|(y, k)| (*y - (0.001 * (k as f64 - 6.0) + 0.004 * i as f64)).abs() < 1e-15));
        }
        assert!(row.magnitude && p.hlines.iter().any(|l| l.at == row.limit) && p.hlines.iter().any(|l| l.at == -row.limit));
        fig.write(&d.join("s.json"), &d.join("s.png")).unwrap();
        let pic = plots::inspect(&d.join("s.png")).unwrap();
        assert!((pic.width, pic.height) == (fig.width, fig.height) && pic.inked > 0.02, "{pic:?}");
        m.corners.get_mut("ss").unwrap().remove("settings.fc_err_7");
        std::fs::write(d.join("pre.json"), serde_json::to_string(&report(&m)).unwrap()).unwrap();
        let e = format!("{:#}", shown(&t, &d, "pre").unwrap_err());
        assert!(e.contains("at ss") && e.contains("11 of 12"), "{e}");
        std::fs::remove_dir_all(&d).ok();
    }

    /// The histogram's bins hold every draw once, span the estimate's
    /// +-3.5 sigma, and are of one width.
    #[test]
    fn bins_hold_every_draw() {
        let xs = [-3e-3, -1e-3, 0.0, 0.5e-3, 2e-3, 9e-3];
        let (e, c) = bins(&xs, 0.0, 1e-3);
        assert_eq!(c.iter().sum::<f64>(), 6.0);
        assert!(e[0] <= -3.5e-3 && *e.last().unwrap() >= 9e-3);
        let w = e[1] - e[0];
        assert!(e.windows(2).all(|p| ((p[1] - p[0]) - w).abs() < 1e-12));
    }
}
