//! The bench scripts of benches/ota5t/ (compiled in) and how their
//! placeholders are filled.

use anyhow::{bail, Result};

/// One bench: one ngspice control script, one ngspice process.
#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum Bench {
    /// op point: supply current incl. bias, device op points
    Op,
    /// systematic offset in unity feedback
    Offset,
    /// open-loop AC: DC gain, GBW
    AcOl,
    /// loop gain (Tian probe) in unity feedback: phase margin
    LoopGain,
    /// small step, unity feedback: settling tau -> GBW cross-check
    StepSmall,
    /// large step: slew rates
    StepLarge,
    /// DC transfer sweep: DC gain cross-check
    DcSweep,
    /// transient average supply current: cross-check of the op current
    IddTran,
    /// mismatch Monte Carlo of the offset (typical corner, `_mm` section)
    Mc,
}

impl Bench {
    /// The benches run at every corner.
    pub const CORNER: [Bench; 8] = [
        Bench::Op,
        Bench::Offset,
        Bench::AcOl,
        Bench::LoopGain,
        Bench::StepSmall,
        Bench::StepLarge,
        Bench::DcSweep,
        Bench::IddTran,
    ];

    pub fn name(self) -> &'static str {
        match self {
            Bench::Op => "op",
            Bench::Offset => "offset",
            Bench::AcOl => "ac_ol",
            Bench::LoopGain => "loopgain",
            Bench::StepSmall => "step_small",
            Bench::StepLarge => "step_large",
            Bench::DcSweep => "dc_sweep",
            Bench::IddTran => "idd_tran",
            Bench::Mc => "mc",
        }
    }

    /// The script as it sits in benches/ota5t/.
    pub fn template(self) -> &'static str {
        match self {
            Bench::Op => include_str!("../../../benches/ota5t/op.sp"),
            Bench::Offset => include_str!("../../../benches/ota5t/offset.sp"),
            Bench::AcOl => include_str!("../../../benches/ota5t/ac_ol.sp"),
            Bench::LoopGain => include_str!("../../../benches/ota5t/loopgain.sp"),
            Bench::StepSmall => include_str!("../../../benches/ota5t/step_small.sp"),
            Bench::StepLarge => include_str!("../../../benches/ota5t/step_large.sp"),
            Bench::DcSweep => include_str!("../../../benches/ota5t/dc_sweep.sp"),
            Bench::IddTran => include_str!("../../../benches/ota5t/idd_tran.sp"),
            Bench::Mc => include_str!("../../../benches/ota5t/mc.sp"),
        }
    }

    /// The result keys the bench must print (a missing one is an error).
    pub fn keys(self) -> &'static [&'static str] {
        match self {
            Bench::Op => &["idd_a"],
            Bench::Offset => &["offset_sys_v"],
            Bench::AcOl => &["dc_gain_db", "gbw_hz"],
            Bench::LoopGain => &["loop_dc", "loop_ph0_deg", "loop_ugf_hz", "loop_phx_deg"],
            Bench::StepSmall => &["gbw_step_hz"],
            Bench::StepLarge => &["slew_rise_vps", "slew_fall_vps"],
            Bench::DcSweep => &["dc_gain_sweep_db"],
            Bench::IddTran => &["idd_tran_a"],
            Bench::Mc => &[],
        }
    }
}

/// Everything a bench needs filled in.
#[derive(Debug, Clone)]
pub struct BenchCtx {
    /// the `.lib "<path>" <section>` line
    pub lib_line: String,
    pub temp: f64,
    pub vdd: f64,
    pub ibias: f64,
    pub vcm: f64,
    pub cload: f64,
    /// the DUT's ports in its own order, as bench nets
    pub ports: Vec<String>,
    pub subckt: String,
    /// op-point print lines (see `op_lines`)
    pub ops: String,
    /// full form (more points) or the short CI form
    pub full: bool,
    pub mc_runs: u32,
    pub mc_seed: u32,
    /// the GBW the spec asks for, Hz: sets the small-step window
    pub gbw_min: f64,
}

fn num(v: f64) -> String {
    // ngspice reads Rust's shortest round-trip form (1e-5, 0.9, -40)
    format!("{v:?}")
}

/// Lines that print the op point of each named MOSFET of the DUT (`Xdut`).
pub fn op_lines(devs: &[crate::pelgrom::MosDev]) -> String {
    let mut o = String::new();
    for d in devs {
        let ok = |s: &str| !s.is_empty() && s.chars().all(|c| c.is_ascii_alphanumeric() || c == '_');
        if !ok(&d.name) || !ok(&d.model) {
            continue;
        }
        for p in ["gm", "gds", "id", "vth", "vds", "vgs", "vdsat"] {
            let v = format!("op_{}_{}", d.name, p);
            o.push_str(&format!("let {v} = @m.xdut.{}.m{}[{p}]\necho \"@@ op.{}.{p}=$&{v}\"\n", d.name, d.model, d.name));
        }
    }
    o
}

/// Fill a bench script. Fails (never panics) if a placeholder is left.
/// Read back from a filled deck the corner it runs: the `.lib` section, the
/// `.option temp=` and the `Vdd` source's value.
pub fn conditions_of(deck: &str, name: &str) -> Option<kit::Corner> {
    let mut section = None;
    let mut temp = None;
    let mut vdd = None;
    for l in deck.lines() {
        let t: Vec<&str> = l.split_whitespace().collect();
        match t.first().map(|w| w.to_ascii_lowercase()) {
            Some(w) if w == ".lib" && t.len() >= 3 => section = Some(t[t.len() - 1].trim_end_matches("_mm").to_string()),
            Some(w) if w == ".option" => {
                for kv in &t[1..] {
                    if let Some(v) = kv.strip_prefix("temp=") {
                        temp = v.parse::<f64>().ok();
                    }
                }
            }
            Some(w) if w == "vdd" && t.len() >= 4 && t[1] == "vdd" && t[2] == "0" => {
                vdd = t[3].trim_start_matches("dc=").parse::<f64>().ok()
            }
            _ => {}
        }
    }
    let process: kit::Process = serde_json::from_str(&format!("\"{}\"", section?)).ok()?;
    Some(kit::Corner { name: name.to_string(), process, temp: temp?, vdd: vdd? })
}

/// The seed and run count a Monte Carlo deck uses.
pub fn mc_of(deck: &str) -> Option<(u32, u32)> {
    let mut seed = None;
    let mut runs = None;
    for l in deck.lines() {
        let t: Vec<&str> = l.split_whitespace().collect();
        match t.as_slice() {
            ["setseed", v] => seed = v.parse().ok(),
            ["dowhile", "k", "<", v] => runs = v.parse().ok(),
            _ => {}
        }
    }
    Some((seed?, runs?))
}

pub fn deck(bench: Bench, c: &BenchCtx) -> Result<String> {
    let tau_min = 1.0 / (2.0 * std::f64::consts::PI * c.gbw_min.max(1e3));
    // small step: start at 20 ns, 60 limit time constants of window
    let tstop_small = (20e-9 + 60.0 * tau_min).max(200e-9);
    let tstep = if c.full { 0.02e-9 } else { 0.1e-9 };
    let subs: Vec<(&str, String)> = vec![
        ("{{LIB}}", c.lib_line.clone()),
        ("{{TEMP}}", num(c.temp)),
        ("{{VDD}}", num(c.vdd)),
        ("{{IBIAS}}", num(c.ibias)),
        ("{{VCM}}", num(c.vcm)),
        ("{{CLOAD}}", num(c.cload)),
        ("{{PORTS}}", c.ports.join(" ")),
        ("{{SUBCKT}}", c.subckt.clone()),
        ("{{OPS}}", c.ops.clone()),
        ("{{AC_PPD}}", if c.full { "100" } else { "20" }.into()),
        ("{{STEP_SMALL}}", num(0.01)),
        ("{{TSTEP}}", num(tstep)),
        ("{{TSTOP_SMALL}}", num(tstop_small)),
        ("{{TFINAL_SMALL}}", num(tstop_small - 1e-9)),
        ("{{STEP_LO}}", num(c.vcm - 0.15)),
        ("{{STEP_HI}}", num(c.vcm + 0.25)),
        ("{{SWEEP_LO}}", num(c.vcm - 0.05)),
        ("{{SWEEP_HI}}", num(c.vcm + 0.05)),
        ("{{SWEEP_STEP}}", num(if c.full { 2e-5 } else { 2e-4 })),
        ("{{MC_RUNS}}", c.mc_runs.to_string()),
        ("{{MC_SEED}}", c.mc_seed.to_string()),
    ];
    let mut s = bench.template().to_string();
    for (k, v) in &subs {
        s = s.replace(k, v);
    }
    if let Some(i) = s.find("{{") {
        let end = s[i..].find("}}").map(|e| i + e + 2).unwrap_or(s.len().min(i + 30));
        bail!("bench {}: placeholder {} not filled", bench.name(), &s[i..end]);
    }
    Ok(s)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn ctx() -> BenchCtx {
        BenchCtx {
            lib_line: ".lib \"/m/lib.spice\" tt".into(),
            temp: -40.0,
            vdd: 1.98,
            ibias: 10e-6,
            vcm: 0.9,
            cload: 2e-12,
            ports: vec!["vdd".into(), "vss".into(), "ibias".into(), "inp".into(), "inn".into(), "out".into()],
            subckt: "ota5t".into(),
            ops: String::new(),
            full: false,
            mc_runs: 30,
            mc_seed: 42,
            gbw_min: 10e6,
        }
    }

    #[test]
    fn every_bench_fills_completely() {
        let c = ctx();
        for b in Bench::CORNER.iter().chain([Bench::Mc].iter()) {
            let d = deck(*b, &c).unwrap();
            assert!(!d.contains("{{"), "{}", b.name());
            assert!(d.contains(".lib \"/m/lib.spice\" tt"));
            assert!(d.contains(".include dut.spice"), "the DUT comes from the run folder");
            assert!(d.contains("Xdut vdd vss ibias inp inn out ota5t"));
            assert!(d.contains(".option temp=-40.0") || d.contains(".option temp=-40"), "{d}");
            assert!(d.contains("Vdd vdd 0 1.98"));
            assert!(d.contains("Ib vdd ibias 1e-5"), "bias current flows from vdd into the pin");
            for k in b.keys() {
                assert!(d.contains(&format!("@@ {k}=")), "{} prints {k}", b.name());
            }
        }
        let mc = deck(Bench::Mc, &c).unwrap();
        assert!(mc.contains("setseed 42") && mc.contains("dowhile k < 30") && mc.contains("reset"));
        let s = deck(Bench::DcSweep, &c).unwrap();
        assert!(s.contains("dc vin 0.85 0.9500000000000001 0.0002") || s.contains("dc vin 0.85"), "{s}");
    }

    #[test]
    fn full_form_has_more_points() {
        let mut c = ctx();
        let short = deck(Bench::AcOl, &c).unwrap();
        c.full = true;
        let full = deck(Bench::AcOl, &c).unwrap();
        assert!(short.contains("ac dec 20 ") && full.contains("ac dec 100 "));
    }

    #[test]
    fn op_lines_name_the_kit_device() {
        let devs = crate::pelgrom::mos_devices(
            ".subckt ota5t a b\nXM1 a b a a sky130_fd_pr__nfet_01v8 W=4 L=1\nXM3 a b a a sky130_fd_pr__pfet_01v8 W=4 L=1\n.ends\n",
            "ota5t",
        );
        let o = op_lines(&devs);
        assert!(o.contains("let op_xm1_gm = @m.xdut.xm1.msky130_fd_pr__nfet_01v8[gm]"), "{o}");
        assert!(o.contains("echo \"@@ op.xm3.gds=$&op_xm3_gds\""), "{o}");
    }
}
