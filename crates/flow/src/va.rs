//! lab1_ota's behavioural Verilog-A model (labs/lab1/lab1_ota.va): its
//! parameters fitted per corner from the transistor-level reference's
//! pre-layout figures (build/lab1_ota/pre.json), written to
//! labs/lab1/lab1_ota_va.toml; the model compiled by OpenVAF, graded by the
//! same lab 1 benches (sim::run with the OSDI library loaded), and each
//! figure held to the reference's within a stated tolerance. The report
//! (build/lab1_ota/va.json) is the datasheet's "Behavioural model" section.

use anyhow::{bail, Context, Result};
use serde::{Deserialize, Serialize};
use spec::SpecTable;
use std::collections::BTreeMap;
use std::f64::consts::PI;
use std::path::{Path, PathBuf};

pub const BLOCK: &str = "lab1_ota";
/// The Verilog-A module's name (labs/lab1/lab1_ota.va).
pub const MODULE: &str = "lab1_ota_va";

pub fn va_path() -> PathBuf {
    crate::repo_root().join("labs/lab1/lab1_ota.va")
}

pub fn params_path() -> PathBuf {
    crate::repo_root().join("labs/lab1/lab1_ota_va.toml")
}

/// The model's parameters at one corner (names as in the .va).
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Params {
    pub a0: f64,
    pub gbwp: f64,
    pub fp2: f64,
    pub fz: f64,
    pub cint: f64,
    pub islew_rise: f64,
    pub islew_fall: f64,
    pub vos: f64,
    pub acm0: f64,
    pub fcm1: f64,
    pub fcm2: f64,
    pub vcm_off: f64,
    pub vsat_hi: f64,
    pub vsat_lo: f64,
    pub rout: f64,
    pub en2: f64,
    pub kf: f64,
    pub af: f64,
    pub idd: f64,
    pub rbias: f64,
    pub cin: f64,
}

impl Params {
    /// name = value, in the .va's order
    pub fn pairs(&self) -> Vec<(&'static str, f64)> {
        vec![
            ("a0", self.a0),
            ("gbwp", self.gbwp),
            ("fp2", self.fp2),
            ("fz", self.fz),
            ("cint", self.cint),
            ("islew_rise", self.islew_rise),
            ("islew_fall", self.islew_fall),
            ("vos", self.vos),
            ("acm0", self.acm0),
            ("fcm1", self.fcm1),
            ("fcm2", self.fcm2),
            ("vcm_off", self.vcm_off),
            ("vsat_hi", self.vsat_hi),
            ("vsat_lo", self.vsat_lo),
            ("rout", self.rout),
            ("en2", self.en2),
            ("kf", self.kf),
            ("af", self.af),
            ("idd", self.idd),
            ("rbias", self.rbias),
            ("cin", self.cin),
        ]
    }
}

/// The committed parameter file: per corner, the parameters and the
/// reference figures they were fitted from.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct ParamFile {
    pub note: String,
    pub corners: BTreeMap<String, CornerFit>,
}

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct CornerFit {
    /// `<bench>.<key>` (or `op.<device>.<quantity>`) -> the reference's figure
    pub from: BTreeMap<String, f64>,
    pub params: Params,
}

/// The internal capacitance the slew currents charge (the .va's default):
/// any value gives the same model; 1 pF keeps the currents near the
/// reference's.
const CINT: f64 = 1e-12;
/// Output resistance: with 2 pF a pole at 8 GHz, far past every crossing;
/// not zero, so that the loop-gain probes' current injection stays finite.
const ROUT: f64 = 10.0;
/// Each input's and sense port's capacitance to vss: the order of the
/// reference's pair gates; with ROUT a pole past 100 GHz. It gives a
/// loop-gain probe's injected current a second path.
const CIN: f64 = 100e-15;

/// The slew bench's rising edge (slew.sp: the follower's differential
/// input steps from -0.4 to +0.4 V in 0.1 ns) on the model's differential
/// path with slew current `isl`, by RK4 at 2 ps: the mean slope between
/// 20 % and 60 % of the edge, as the bench measures it.
pub fn slew_of(p: &Params, isl: f64) -> f64 {
    let gm = 2.0 * PI * p.cint * p.gbwp;
    let wp = 2.0 * PI * p.fp2;
    let kz = if p.fz != 0.0 { wp / (2.0 * PI * p.fz) } else { 0.0 };
    let settle = p.a0 / (1.0 + p.a0);
    let vod = |x: &[f64; 3]| x[2] + kz * (x[1] - x[2]);
    let u = |t: f64| if t <= 0.0 { -0.4 } else if t >= 0.1e-9 { 0.4 } else { -0.4 + 8.0e9 * t };
    let f = |t: f64, x: &[f64; 3]| -> [f64; 3] {
        let vin = u(t) - vod(x);
        let i1 = isl * (gm * vin / isl).tanh();
        [(i1 - x[0] * gm / p.a0) / p.cint, (x[0] - x[1]) * wp, (x[1] - x[2]) * wp]
    };
    let lo = -0.4 * settle;
    let mut x = [lo, lo, lo];
    let dt = 2e-12;
    let (v20, v60) = (lo + 0.2 * 0.8 * settle, lo + 0.6 * 0.8 * settle);
    let (mut t20, mut t60) = (None, None);
    let mut t = 0.0;
    let mut prev = vod(&x);
    while t < 500e-9 && t60.is_none() {
        let k1 = f(t, &x);
        let a = |x: &[f64; 3], k: &[f64; 3], h: f64| [x[0] + h * k[0], x[1] + h * k[1], x[2] + h * k[2]];
        let k2 = f(t + dt / 2.0, &a(&x, &k1, dt / 2.0));
        let k3 = f(t + dt / 2.0, &a(&x, &k2, dt / 2.0));
        let k4 = f(t + dt, &a(&x, &k3, dt));
        for i in 0..3 {
            x[i] += dt / 6.0 * (k1[i] + 2.0 * k2[i] + 2.0 * k3[i] + k4[i]);
        }
        t += dt;
        let v = vod(&x);
        let cross = |lvl: f64| t - dt * (v - lvl) / (v - prev);
        if t20.is_none() && v >= v20 {
            t20 = Some(cross(v20));
        }
        if t60.is_none() && v >= v60 {
            t60 = Some(cross(v60));
        }
        prev = v;
    }
    match (t20, t60) {
        (Some(a), Some(b)) if b > a => 0.4 * 0.8 * settle / (b - a),
        _ => f64::NAN,
    }
}

/// The slew current that gives the slope `sr` on the bench's edge.
fn slew_current(p: &Params, sr: f64) -> f64 {
    let mut isl = sr * p.cint;
    for _ in 0..8 {
        isl *= sr / slew_of(p, isl);
    }
    isl
}

fn fig(r: &checker::Report, corner: &str, addr: &str) -> Result<f64> {
    r.measured.as_ref().and_then(|m| m.get(corner, addr)).with_context(|| format!("the reference's report has no {addr} at {corner}"))
}

fn op(r: &checker::Report, corner: &str, q: &str) -> Result<f64> {
    r.measured
        .as_ref()
        .and_then(|m| m.op_points.get(corner))
        .and_then(|o| o.get(q))
        .copied()
        .with_context(|| format!("the reference's report has no op point {q} at {corner}"))
}

/// Solve f(x) = 0 on [lo, hi] by bisection (f(lo), f(hi) of opposite signs).
fn bisect(mut lo: f64, mut hi: f64, f: impl Fn(f64) -> f64) -> Result<f64> {
    let (flo, fhi) = (f(lo), f(hi));
    if !(flo * fhi < 0.0) {
        bail!("no root between {lo} and {hi} ({flo}, {fhi})");
    }
    for _ in 0..200 {
        let mid = 0.5 * (lo + hi);
        if (f(mid) < 0.0) == (flo < 0.0) {
            lo = mid;
        } else {
            hi = mid;
        }
    }
    Ok(0.5 * (lo + hi))
}

/// The differential path A0 (1 + s/wz) / ((1 + s/wp1)(1 + s/wp2)^2): A0
/// from the DC gain, wp1 from the -20 dB/decade product (gbw_product =
/// A0 fp1), then fz and fp2 so that |H| = 1 at the reference's GBW with its
/// phase margin there (a zero below the crossing lifts it above the
/// product, the double pole stands for every higher pole's phase).
/// Returns (fp2, fz); fz = 0 when the crossing is not above the product.
fn fit_diff(a0: f64, gbwp: f64, fu: f64, pm_deg: f64) -> Result<(f64, f64)> {
    let fp1 = gbwp / a0;
    let p1_mag = (1.0 + (fu / fp1).powi(2)).sqrt();
    let p1_ph = (fu / fp1).atan();
    // what the zero and the double pole must give at fu
    let r = p1_mag / a0; // |1 + j u| / (1 + v^2)
    let target = (pm_deg - 180.0).to_radians() + p1_ph; // atan(u) - 2 atan(v)
    // the zero's |1 + j u| is r (1 + v^2): real for v from v_lo on
    let u_of = |v: f64| ((r * (1.0 + v * v)).powi(2) - 1.0).max(0.0).sqrt();
    let v_lo = if r >= 1.0 { 1e-6 } else { (1.0 / r - 1.0).sqrt() };
    let g = |v: f64| u_of(v).atan() - 2.0 * v.atan() - target;
    if g(v_lo) > 0.0 {
        let v = bisect(v_lo, 1e3, g)?;
        let u = u_of(v);
        Ok((fu / v, if u > 0.0 { fu / u } else { 0.0 }))
    } else if v_lo > 1e-6 {
        // the double pole that keeps |H(fu)| = 1 already lags more than
        // the margin allows: keep the crossing (GBW), no zero; the
        // margin comes out lower (the comparison then says so)
        Ok((fu / v_lo, 0.0))
    } else {
        bail!("phase margin {pm_deg} deg at {fu} Hz asks no second pole")
    }
}

/// The CM loop Acm0 / ((1 + s/wc1)(1 + s/wc2)): |T| = 1 at the
/// reference's CM crossing with its CM phase margin there.
fn fit_cm(acm0: f64, fu: f64, pm_deg: f64) -> Result<(f64, f64)> {
    let lag = (180.0 - pm_deg).to_radians(); // atan(a) + atan(b)
    let a_of = |b: f64| (lag - b.atan()).tan();
    let lo = (lag - PI / 2.0).max(0.0).tan() * 1.000001 + 1e-9;
    let b = bisect(lo, (lag / 2.0).tan(), |b| {
        let a = a_of(b);
        acm0 / ((1.0 + a * a).sqrt() * (1.0 + b * b).sqrt()) - 1.0
    })?;
    let a = a_of(b);
    Ok((fu / a, fu / b))
}

/// The reference figures a fit reads at a corner.
pub const FIT_FROM: &[&str] = &[
    "ac_ol.dc_gain_db",
    "ac_ol.gbw_product_hz",
    "ac_ol.gbw_hz",
    "loopgain.pm_deg",
    "loopgain_cm.cm_loop_dc_db",
    "loopgain_cm.cm_ugf_hz",
    "loopgain_cm.pm_cmfb_deg",
    "slew.slew_rise_vps",
    "slew.slew_fall_vps",
    "op.offset_sys_v",
    "op.vocm_err_v",
    "op.idd_a",
    "noise.noise_thermal_in_v_rthz",
    "noise.noise_flicker_in_v_rthz",
    "noise.noise_flicker_ef",
];

/// The op-point figures a fit reads: the output devices' saturation
/// voltages (the swing's headroom) and the bias diode's Vgs (the ibias
/// pin's voltage).
pub const FIT_OPS: &[&str] = &["xm6.vdsat", "xm8.vdsat", "xmb0.vgs"];

/// Fit the model at every corner of the table from the reference's
/// pre-layout report.
pub fn fit(t: &SpecTable, pre: &checker::Report) -> Result<ParamFile> {
    let ibias = t.conditions.ibias;
    let mut corners = BTreeMap::new();
    for c in &t.corners {
        let k = c.name.as_str();
        let mut from = BTreeMap::new();
        for a in FIT_FROM {
            from.insert(a.to_string(), fig(pre, k, a)?);
        }
        for q in FIT_OPS {
            from.insert(format!("op.{q}"), op(pre, k, q)?);
        }
        let g = |a: &str| from[a];
        let a0 = 10f64.powf(g("ac_ol.dc_gain_db") / 20.0);
        let gbwp = g("ac_ol.gbw_product_hz");
        let (fp2, fz) = fit_diff(a0, gbwp, g("ac_ol.gbw_hz"), g("loopgain.pm_deg")).with_context(|| format!("{k}: differential fit"))?;
        let acm0 = 10f64.powf(g("loopgain_cm.cm_loop_dc_db") / 20.0);
        let (fcm1, fcm2) = fit_cm(acm0, g("loopgain_cm.cm_ugf_hz"), g("loopgain_cm.pm_cmfb_deg")).with_context(|| format!("{k}: CM fit"))?;
        let th = g("noise.noise_thermal_in_v_rthz");
        let fl = g("noise.noise_flicker_in_v_rthz");
        let af = g("noise.noise_flicker_ef");
        let p = Params {
            a0,
            gbwp,
            fp2,
            fz,
            cint: CINT,
            islew_rise: 0.0,
            islew_fall: 0.0,
            // unity feedback: v(outp,outn) = vos A0 / (1 + A0)
            vos: g("op.offset_sys_v") * (1.0 + 1.0 / a0),
            acm0,
            fcm1,
            fcm2,
            vcm_off: g("op.vocm_err_v") * (1.0 + 1.0 / acm0),
            vsat_hi: g("op.xm6.vdsat").abs(),
            vsat_lo: g("op.xm8.vdsat").abs(),
            rout: ROUT,
            en2: th * th,
            // kf / f^af at 1 MHz is the flicker part there
            kf: fl * fl * 1e6f64.powf(af),
            af,
            // the op bench's vdd current holds the bias pin's
            idd: g("op.idd_a") - ibias,
            rbias: g("op.xmb0.vgs").abs() / ibias,
            cin: CIN,
        };
        // the slope in slewing is islew / cint, less what the soft limit
        // takes and more what the zero's lead gives over the bench's 20 %
        // to 60 % window: the bench's step on the model's own equations,
        // the current scaled until the slope is the reference's
        let mut p = p;
        p.islew_rise = slew_current(&p, g("slew.slew_rise_vps"));
        p.islew_fall = slew_current(&p, g("slew.slew_fall_vps"));
        corners.insert(k.to_string(), CornerFit { from, params: p });
    }
    Ok(ParamFile {
        note: "written by `um fit-va lab1_ota` from build/lab1_ota/pre.json (crates/flow/src/va.rs): do not edit; crates/flow/tests/lab1_va.rs fits again and compares".into(),
        corners,
    })
}

pub fn write_params(p: &ParamFile, path: &Path) -> Result<()> {
    std::fs::write(path, toml::to_string(p)?).with_context(|| format!("cannot write {}", path.display()))
}

pub fn read_params(path: &Path) -> Result<ParamFile> {
    let t = std::fs::read_to_string(path).with_context(|| format!("cannot read {}", path.display()))?;
    toml::from_str(&t).with_context(|| format!("{}", path.display()))
}

/// The DUT: the table's subcircuit holding one instance of the model with
/// this corner's parameters.
pub fn dut_text(t: &SpecTable, p: &Params) -> String {
    let mut s = String::new();
    s.push_str("* lab1_ota, behavioural (labs/lab1/lab1_ota.va), parameters of labs/lab1/lab1_ota_va.toml\n");
    s.push_str(&format!(".subckt {} {}\n", t.block.subckt, t.block.ports.join(" ")));
    s.push_str(&format!(".model {MODULE}_m {MODULE}\n"));
    for (k, v) in p.pairs() {
        s.push_str(&format!("+ {k}={v:e}\n"));
    }
    s.push_str(&format!("N1 {} {MODULE}_m\n", t.block.ports.join(" ")));
    s.push_str(&format!(".ends {}\n", t.block.subckt));
    s
}

/// Compile a Verilog-A file with OpenVAF into `out` (an .osdi).
pub fn compile(va: &Path, out: &Path) -> Result<PathBuf> {
    if let Some(d) = out.parent() {
        std::fs::create_dir_all(d)?;
    }
    let r = std::process::Command::new("openvaf")
        .arg(va)
        .arg("-o")
        .arg(out)
        .output()
        .context("cannot run openvaf (is it on PATH? scripts/setup installs it)")?;
    if !r.status.success() || !out.is_file() {
        bail!("openvaf failed on {}:\n{}{}", va.display(), String::from_utf8_lossy(&r.stdout), String::from_utf8_lossy(&r.stderr));
    }
    Ok(out.to_path_buf())
}

/// The figures held to the reference: (row or figure, address, tolerance,
/// relative?). Each is tight enough to catch a factor of 2 and a sign.
#[derive(Debug, Clone, Copy, PartialEq, Serialize, Deserialize)]
pub enum Tol {
    /// |model / reference - 1| <= x
    Ratio(f64),
    /// |model - reference| <= x (in the figure's unit)
    Diff(f64),
}

pub struct Held {
    pub id: &'static str,
    pub addr: &'static str,
    pub unit: &'static str,
    pub tol: Tol,
    pub why: &'static str,
}

pub const HELD: &[Held] = &[
    Held { id: "dc_gain", addr: "ac_ol.dc_gain_db", unit: "dB", tol: Tol::Diff(0.5), why: "A0 is a parameter; 0.5 dB against the 6 dB of a factor of 2" },
    Held { id: "gbw", addr: "ac_ol.gbw_hz", unit: "Hz", tol: Tol::Ratio(0.03), why: "the crossing is fitted exactly; 3 % for the bench's interpolation between its 20 points a decade" },
    Held { id: "pm", addr: "loopgain.pm_deg", unit: "deg", tol: Tol::Diff(2.0), why: "fitted at the crossing; a GBW off by 2 moves it by more than 15 deg" },
    Held { id: "pm_cmfb", addr: "loopgain_cm.pm_cmfb_deg", unit: "deg", tol: Tol::Diff(2.0), why: "fitted at the CM crossing; a CM loop of the wrong sign gives no margin at all" },
    Held { id: "slew_rise", addr: "slew.slew_rise_vps", unit: "V/s", tol: Tol::Ratio(0.05), why: "islew / cint, less what the soft limit and the second pole take (a few %)" },
    Held { id: "slew_fall", addr: "slew.slew_fall_vps", unit: "V/s", tol: Tol::Ratio(0.05), why: "as the rising edge" },
    Held { id: "noise", addr: "noise.noise_in_v_rthz", unit: "V/rtHz", tol: Tol::Ratio(0.03), why: "white and flicker parts are parameters; 3 % against the 41 % of a factor of 2 in power" },
    Held { id: "idd", addr: "op.idd_a", unit: "A", tol: Tol::Ratio(0.01), why: "a parameter; 1 % covers the output split's 1 nA" },
    Held { id: "vocm_err", addr: "op.vocm_err_v", unit: "V", tol: Tol::Ratio(0.05), why: "vcm_off over the CM loop gain; the sign is held (a swapped sense reads its negative)" },
];

#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct Compared {
    pub id: String,
    pub addr: String,
    pub unit: String,
    pub corner: String,
    pub reference: Option<f64>,
    pub model: Option<f64>,
    pub tol: Tol,
    pub pass: bool,
}

pub fn agrees(tol: Tol, reference: f64, model: f64) -> bool {
    match tol {
        Tol::Ratio(x) => reference != 0.0 && (model / reference - 1.0).abs() <= x,
        Tol::Diff(x) => (model - reference).abs() <= x,
    }
}

/// What the model gave, the comparisons, and the errors of its benches.
#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct VaReport {
    pub compared: Vec<Compared>,
    pub measured: BTreeMap<String, BTreeMap<String, f64>>,
    pub errors: Vec<String>,
    pub params: ParamFile,
    /// who graded the model (`crate::record`); None in a grade made before
    /// runs were recorded
    #[serde(default, skip_serializing_if = "Option::is_none")]
    pub run: Option<crate::record::Run>,
}

impl VaReport {
    pub fn pass(&self) -> bool {
        !self.compared.is_empty() && self.compared.iter().all(|c| c.pass) && self.errors.is_empty()
    }
}

/// Grade the model (the .va at `va`, the parameters `pf`) with the table's
/// row benches at `corners`, and hold each figure of `HELD` to the
/// reference's pre-layout figure. Runs under `dir`.
pub fn grade_model(kit: &kit::Kit, t: &SpecTable, va: &Path, pf: &ParamFile, pre: &checker::Report, corners: &[&str], dir: &Path) -> Result<VaReport> {
    if dir.exists() {
        std::fs::remove_dir_all(dir).with_context(|| format!("cannot clear {}", dir.display()))?;
    }
    std::fs::create_dir_all(dir)?;
    let dir = std::path::absolute(dir)?;
    let osdi = compile(va, &dir.join("lab1_ota.osdi"))?;
    let mut measured = BTreeMap::new();
    let mut errors = Vec::new();
    let mut compared = Vec::new();
    for k in corners {
        let cf = pf.corners.get(*k).with_context(|| format!("the parameter file has no corner {k}"))?;
        let mut one = t.clone();
        one.corners.retain(|c| c.name == *k);
        if one.corners.is_empty() {
            bail!("the table has no corner {k}");
        }
        let dut = sim::dut_from_text(&dir.join(k), "lab1_ota_va.spice", &t.block.subckt, &dut_text(t, &cf.params))?;
        let opts = sim::RunOpts { osdi: vec![osdi.clone()], ..sim::RunOpts::new(dir.join(k).join("sim"), crate::jobs().min(2), 0) };
        let run = sim::run(kit, &one, &dut, &opts, sim::RunMode::grade())?;
        errors.extend(run.measured.errors.iter().cloned());
        let got = run.measured.corners.get(*k).cloned().unwrap_or_default();
        for h in HELD {
            let reference = pre.measured.as_ref().and_then(|m| m.get(k, h.addr));
            let model = got.get(h.addr).copied();
            let pass = matches!((reference, model), (Some(r), Some(m)) if agrees(h.tol, r, m));
            compared.push(Compared { id: h.id.into(), addr: h.addr.into(), unit: h.unit.into(), corner: k.to_string(), reference, model, tol: h.tol, pass });
        }
        measured.insert(k.to_string(), got);
    }
    Ok(VaReport { compared, measured, errors, params: pf.clone(), run: None })
}

pub fn report_path(dir: &Path) -> PathBuf {
    dir.join("va.json")
}

/// dir/va.json, with this process's run record.
pub fn write(dir: &Path, mut r: VaReport) -> Result<VaReport> {
    r.run = Some(crate::record::Run::now(&crate::repo_root())?);
    std::fs::write(report_path(dir), serde_json::to_string_pretty(&r)?)?;
    Ok(r)
}

pub fn read(dir: &Path) -> Option<VaReport> {
    serde_json::from_str(&std::fs::read_to_string(report_path(dir)).ok()?).ok()
}

#[cfg(test)]
mod tests {
    use super::*;

    fn h(a0: f64, gbwp: f64, fp2: f64, fz: f64, f: f64) -> (f64, f64) {
        let fp1 = gbwp / a0;
        let z = if fz != 0.0 { (1.0 + (f / fz).powi(2)).sqrt() } else { 1.0 };
        let mag = a0 * z / ((1.0 + (f / fp1).powi(2)).sqrt() * (1.0 + (f / fp2).powi(2)));
        let ph = if fz != 0.0 { (f / fz).atan() } else { 0.0 } - (f / fp1).atan() - 2.0 * (f / fp2).atan();
        (mag, 180.0 + ph.to_degrees())
    }

    #[test]
    fn differential_fit_crosses_at_gbw_with_its_margin() {
        // the three corners' shape (a zero below the crossing), and a
        // crossing below the product with a margin the double pole gives
        for (a0, gbwp, fu, pm) in [(5075.0, 105.7e6, 128.6e6, 75.8), (3614.0, 89.1e6, 96.7e6, 73.6), (6012.0, 120.1e6, 173.6e6, 76.4), (3000.0, 100e6, 90e6, 50.0)] {
            let (fp2, fz) = fit_diff(a0, gbwp, fu, pm).unwrap();
            let (m, p) = h(a0, gbwp, fp2, fz, fu);
            assert!((m - 1.0).abs() < 1e-6 && (p - pm).abs() < 1e-6, "{m} {p}");
        }
        // a margin the structure cannot give at |H| = 1: the crossing is
        // kept, the margin comes out lower
        let (fp2, fz) = fit_diff(3000.0, 100e6, 90e6, 60.0).unwrap();
        let (m, p) = h(3000.0, 100e6, fp2, fz, 90e6);
        assert!((m - 1.0).abs() < 1e-6 && fz == 0.0 && p < 60.0, "{m} {p}");
    }

    #[test]
    fn cm_fit_crosses_with_its_margin() {
        let (acm0, fu, pm) = (12200.0, 27.3e6, 62.0);
        let (c1, c2) = fit_cm(acm0, fu, pm).unwrap();
        let mag = acm0 / ((1.0 + (fu / c1).powi(2)).sqrt() * (1.0 + (fu / c2).powi(2)).sqrt());
        let ph = 180.0 - ((fu / c1).atan() + (fu / c2).atan()).to_degrees();
        assert!((mag - 1.0).abs() < 1e-6 && (ph - pm).abs() < 1e-6, "{mag} {ph}");
    }

    #[test]
    fn tolerances_catch_a_factor_of_two_and_a_sign() {
        for x in HELD {
            let r = match x.unit {
                "dB" => 74.0,
                "deg" => 70.0,
                _ => 1.0,
            };
            let twice = if x.unit == "dB" { r + 6.02 } else { 2.0 * r };
            assert!(agrees(x.tol, r, r) && !agrees(x.tol, r, twice) && !agrees(x.tol, r, -r), "{}", x.id);
            if x.unit != "dB" && x.unit != "deg" {
                assert!(!agrees(x.tol, r, r / 2.0), "{}", x.id);
            }
        }
    }
}
