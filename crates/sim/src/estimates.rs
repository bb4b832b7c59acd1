//! Estimates from device op points, for the cross-checks a spec table names
//! (`spec::Estimate`). Circuit theory applied to the instances the table
//! names; nothing here names a device.

use crate::devices::Inst;
use spec::Estimate;
use std::collections::BTreeMap;

/// Boltzmann's constant, J/K.
pub const K_B: f64 = 1.380649e-23;

/// What an estimate needs besides the table's words.
pub struct Inputs<'a> {
    /// `<instance>.<gm|gds|id|...>` of one corner's op bench
    pub ops: &'a BTreeMap<String, f64>,
    pub devs: &'a [Inst],
    /// node pairs joined by R elements (an extraction's wiring)
    pub wires: &'a [(String, String)],
    pub conditions: &'a [(String, f64)],
    pub temp_c: f64,
    pub process: kit::Process,
    /// the thermal-noise factor of a device at its gm/ID (the kit sweep's)
    pub gamma: &'a dyn Fn(&Inst, f64) -> Option<f64>,
}

impl Inputs<'_> {
    fn dev(&self, name: &str) -> Result<&Inst, String> {
        self.devs.iter().find(|d| d.name == name).ok_or_else(|| format!("no instance {name} at the DUT's top level"))
    }
    fn op(&self, name: &str, q: &str) -> Result<f64, String> {
        self.ops
            .get(&format!("{name}.{q}"))
            .copied()
            .filter(|v| v.is_finite())
            .ok_or_else(|| format!("no op point {q} of {name}"))
    }
    /// mean gm of a pair (both must conduct)
    fn gm_pair(&self, p: &[String; 2]) -> Result<f64, String> {
        let g = 0.5 * (self.op(&p[0], "gm")? + self.op(&p[1], "gm")?);
        if g <= 0.0 {
            return Err(format!("pair {}/{} has no transconductance", p[0], p[1]));
        }
        Ok(g)
    }
}

/// Evaluate one estimate; the error says what was missing.
pub fn evaluate(e: &Estimate, x: &Inputs) -> Result<f64, String> {
    match e {
        Estimate::Pelgrom { input, pairs, .. } => pelgrom(x, input, pairs),
        Estimate::OffsetThrough { stages, .. } => {
            let r = |p: &String| -> Result<f64, String> {
                let names: Vec<String> = x.devs.iter().filter(|d| d.name.starts_with(p.as_str())).map(|d| d.name.clone()).collect();
                if names.is_empty() {
                    return Err(format!("no instance named {p}... at the DUT's top level"));
                }
                Ok(x.passives(&names)?.0)
            };
            let mut var = 0.0;
            for s in stages {
                let mut g = s.one;
                for [a, b] in &s.ratios {
                    g += r(a)? / r(b)?;
                }
                for [a, b] in &s.through {
                    g *= r(a)? / r(b)?;
                }
                let sigma = pelgrom(x, &s.input, &s.pairs)?;
                var += (g * sigma).powi(2);
            }
            if stages.is_empty() {
                return Err("no stages".into());
            }
            Ok(var.sqrt())
        }
        Estimate::ThermalNoise { input, load, .. } => {
            let gm1 = x.gm_pair(input)?;
            let gm3 = x.gm_pair(load)?;
            let gamma_of = |p: &[String; 2], gm: f64| -> Result<f64, String> {
                let d = x.dev(&p[0])?;
                let id = x.op(&p[0], "id")?.abs();
                (x.gamma)(d, gm / id).ok_or_else(|| format!("no gamma for {} at gm/ID {:.1} in the kit sweep", d.name, gm / id))
            };
            let (g1, g3) = (gamma_of(input, gm1)?, gamma_of(load, gm3)?);
            let kt = K_B * (x.temp_c + 273.15);
            // baseband LPF paper, eq. 8: both halves, each with its input device and its load
            Ok((8.0 * kt * (g1 * gm1 + g3 * gm3) / (gm1 * gm1)).sqrt())
        }
        Estimate::SlewRate { current, cap, .. } => {
            let mut i = 0.0;
            for d in current {
                i += x.op(d, "id")?.abs();
            }
            let mut c = 0.0;
            for n in cap {
                c += match x.conditions.iter().find(|(k, _)| k == n) {
                    Some((_, v)) => *v,
                    None => x.dev(n)?.mim_farads().ok_or_else(|| format!("{n} is neither a condition nor a MIM capacitor instance"))?,
                };
            }
            if c <= 0.0 || cap.is_empty() {
                return Err(format!("capacitance {} is {c}", cap.join(" + ")));
            }
            Ok(i / c)
        }
        Estimate::KitValue { instances, magic_excess, .. } => {
            let mut v = x.passives(instances)?.0;
            if *magic_excess {
                for n in instances {
                    let d = x.dev(n)?;
                    let (w, l) = (d.w_um().unwrap_or(0.0), d.l_um().unwrap_or(0.0));
                    if d.model != kit::models::MIMCAP {
                        return Err(format!("{n}: Magic's excess is a MIM capacitor's"));
                    }
                    v += kit::models::magic_mim_excess_farads(w, l) * d.params.get("m").copied().unwrap_or(1.0);
                }
            }
            Ok(v)
        }
        Estimate::RatioSigma { a, b, .. } => {
            let ((va, sa), (vb, sb)) = (x.passives(a)?, x.passives(b)?);
            Ok(((sa / va).powi(2) + (sb / vb).powi(2)).sqrt())
        }
        Estimate::SupplyCurrent { supply, bias, .. } => {
            let mut i = x.conditions.iter().find(|(k, _)| k == bias).map(|(_, v)| *v).ok_or_else(|| format!("no condition {bias} (the bias current)"))?;
            // the supply's net: on an R+C extraction a device sits on one
            // of its resistor nodes, joined to the port by wiring
            let supply = supply.to_ascii_lowercase();
            let net = joined(&supply, x.wires);
            let on = |n: Option<&String>| n.is_some_and(|n| net.contains(n.as_str()));
            for d in x.devs.iter().filter(|d| d.nodes.iter().any(|n| on(Some(n)))) {
                if d.is_mos() {
                    // drain, gate, source, body: a channel from the supply
                    if on(d.nodes.first()) != on(d.nodes.get(2)) {
                        i += x.op(&d.name, "id")?.abs();
                    }
                } else if d.mim_farads().is_none() && on(d.nodes.first()) != on(d.nodes.get(1)) {
                    // a resistor with both ends on the supply is its wiring
                    return Err(format!("{} ({}) has a terminal on {supply}: its current is not among the op points", d.name, d.model));
                }
            }
            Ok(i)
        }
    }
}

/// Input-referred offset sigma of a pair by Pelgrom: sqrt(sum over matched
/// pairs of (gm_pair / gm_input)^2 (s_a^2 + s_b^2)).
fn pelgrom(x: &Inputs, input: &[String; 2], pairs: &[[String; 2]]) -> Result<f64, String> {
    let gm_in = x.gm_pair(input)?;
    let mut var = 0.0;
    for p in pairs {
        let (a, b) = (x.dev(&p[0])?, x.dev(&p[1])?);
        let sa = a.sigma_vth().ok_or_else(|| format!("{} has no threshold sigma (not an nfet/pfet of the kit, or no W, L)", a.name))?;
        let sb = b.sigma_vth().ok_or_else(|| format!("{} has no threshold sigma", b.name))?;
        let k = x.gm_pair(p)? / gm_in;
        var += k * k * (sa * sa + sb * sb);
    }
    Ok(var.sqrt())
}

/// Every node joined to `node` through the wires (itself included).
fn joined<'a>(node: &'a str, wires: &'a [(String, String)]) -> std::collections::BTreeSet<&'a str> {
    let mut set = std::collections::BTreeSet::from([node]);
    loop {
        let before = set.len();
        for (a, b) in wires {
            if set.contains(a.as_str()) || set.contains(b.as_str()) {
                set.insert(a);
                set.insert(b);
            }
        }
        if set.len() == before {
            return set;
        }
    }
}

impl Inputs<'_> {
    /// The summed kit value of passive instances of one kind (capacitors in
    /// parallel, resistors in series) and the sigma of that sum.
    fn passives(&self, names: &[String]) -> Result<(f64, f64), String> {
        let (mut v, mut var) = (0.0, 0.0);
        let mut kind = None;
        for n in names {
            let d = self.dev(n)?;
            let (x, s) = d.passive_at(self.process, self.temp_c).ok_or_else(|| format!("{n} is not a MIM capacitor or res_high_po of the kit, or has no size"))?;
            let cap = d.model == kit::models::MIMCAP;
            if kind.replace(cap).is_some_and(|k| k != cap) {
                return Err(format!("{} mixes capacitors and resistors", names.join(", ")));
            }
            v += x;
            var += s * s;
        }
        if names.is_empty() || v <= 0.0 {
            return Err("no passive instances named".into());
        }
        Ok((v, var.sqrt()))
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    const NET: &str = ".subckt a vdd inp inn x y\nXM1 x inp t 0 sky130_fd_pr__nfet_01v8 W=40 L=2 nf=8\nXM2 y inn t 0 sky130_fd_pr__nfet_01v8 W=40 L=2 nf=8\nXM3 x x vdd vdd sky130_fd_pr__pfet_01v8 W=80 L=1 nf=8\nXM4 y x vdd vdd sky130_fd_pr__pfet_01v8 W=80 L=1 nf=8\nXM5 t b 0 0 sky130_fd_pr__nfet_01v8 W=8 L=2 nf=2\nXC1 x y sky130_fd_pr__cap_mim_m3_1 W=10 L=10\n.ends\n";

    fn ops() -> BTreeMap<String, f64> {
        let mut m = BTreeMap::new();
        for (k, v) in [("xm1.gm", 1e-4), ("xm2.gm", 1e-4), ("xm3.gm", 5e-5), ("xm4.gm", 5e-5), ("xm1.id", 7e-6), ("xm3.id", -7e-6), ("xm5.id", 14e-6)] {
            m.insert(k.to_string(), v);
        }
        m
    }

    fn inputs<'a>(ops: &'a BTreeMap<String, f64>, devs: &'a [Inst], g: &'a dyn Fn(&Inst, f64) -> Option<f64>) -> Inputs<'a> {
        static COND: std::sync::OnceLock<Vec<(String, f64)>> = std::sync::OnceLock::new();
        let c = COND.get_or_init(|| vec![("cload".to_string(), 2e-12)]);
        Inputs { ops, devs, wires: &[], conditions: c, temp_c: 27.0, process: kit::Process::Tt, gamma: g }
    }

    #[test]
    fn pelgrom_sums_named_pairs_referred_to_the_input() {
        let devs = crate::devices::instances(NET, "a");
        let o = ops();
        let g = |_: &Inst, _: f64| Some(1.0);
        let x = inputs(&o, &devs, &g);
        let p = |a: &str, b: &str| [a.to_string(), b.to_string()];
        let pair_only = Estimate::Pelgrom { id: "s".into(), from: "op".into(), input: p("xm1", "xm2"), pairs: vec![p("xm1", "xm2")] };
        let s = evaluate(&pair_only, &x).unwrap();
        let want = 2f64.sqrt() * kit::models::AVT_NFET * kit::models::nfet_mm_geometry(40.0, 2.0) / 80f64.sqrt();
        assert!((s / want - 1.0).abs() < 1e-12, "{s} {want}");
        let both = Estimate::Pelgrom { id: "s".into(), from: "op".into(), input: p("xm1", "xm2"), pairs: vec![p("xm1", "xm2"), p("xm3", "xm4")] };
        let s2 = evaluate(&both, &x).unwrap();
        let load = 0.5 * 2f64.sqrt() * kit::models::AVT_PFET / 80f64.sqrt();
        assert!((s2 - (want * want + load * load).sqrt()).abs() < 1e-15);
        let missing = Estimate::Pelgrom { id: "s".into(), from: "op".into(), input: p("xm1", "xm9"), pairs: vec![] };
        assert!(evaluate(&missing, &x).unwrap_err().contains("xm9"));
    }

    #[test]
    fn thermal_noise_is_eq_8() {
        let devs = crate::devices::instances(NET, "a");
        let o = ops();
        let g = |d: &Inst, _: f64| Some(if d.is_nfet() { 1.9 } else { 1.5 });
        let x = inputs(&o, &devs, &g);
        let p = |a: &str, b: &str| [a.to_string(), b.to_string()];
        let e = Estimate::ThermalNoise { id: "n".into(), from: "op".into(), input: p("xm1", "xm2"), load: p("xm3", "xm4") };
        let v = evaluate(&e, &x).unwrap();
        let kt = K_B * 300.15;
        let want = (8.0 * kt * (1.9 * 1e-4 + 1.5 * 5e-5) / 1e-8f64).sqrt();
        assert!((v / want - 1.0).abs() < 1e-12);
        let none = |_: &Inst, _: f64| None;
        assert!(evaluate(&e, &inputs(&o, &devs, &none)).is_err());
    }

    #[test]
    fn passives_add_and_their_ratio_sigma_is_pelgrom() {
        let net = ".subckt p a b ab bb s\nXC1 a ab sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1\nXC2 a ab sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1\nXC3 b bb sky130_fd_pr__cap_mim_m3_1 W=5 L=5 m=2\nXR1 a x s sky130_fd_pr__res_high_po_0p69 L=10 mult=1 m=1\nXR2 x ab s sky130_fd_pr__res_high_po_0p69 L=10 mult=1 m=1\n.ends\n";
        let devs = crate::devices::instances(net, "p");
        let o = ops();
        let g = |_: &Inst, _: f64| None;
        let x = inputs(&o, &devs, &g);
        let v = |n: &[&str]| n.iter().map(|s| s.to_string()).collect::<Vec<_>>();
        let c = evaluate(&Estimate::KitValue { id: "c".into(), from: "op".into(), instances: v(&["xc1", "xc2"]), magic_excess: false }, &x).unwrap();
        assert!((c / (2.0 * kit::models::mim_farads(5.0, 5.0)) - 1.0).abs() < 1e-12);
        // Magic's excess on a 5x5 unit: +2.568 fF measured (about 4.8 %)
        let ce = evaluate(&Estimate::KitValue { id: "c".into(), from: "op".into(), instances: v(&["xc1", "xc2"]), magic_excess: true }, &x).unwrap();
        assert!(((ce - c) / 2.0 - 2.568e-15).abs() < 0.01e-15, "{}", ce - c);
        let r = evaluate(&Estimate::KitValue { id: "r".into(), from: "op".into(), instances: v(&["xr1", "xr2"]), magic_excess: false }, &x).unwrap();
        assert!((r / (2.0 * kit::models::res_high_po_ohms(0.69, 10.0)) - 1.0).abs() < 1e-12);
        // two unit caps against one with m=2: each side 0.47 % um / 5.15 um / sqrt(2)
        let s = evaluate(&Estimate::RatioSigma { id: "s".into(), from: "op".into(), a: v(&["xc1", "xc2"]), b: v(&["xc3"]) }, &x).unwrap();
        let one = kit::models::MIM_MM / 5.15 / 2f64.sqrt();
        assert!((s / (one * 2f64.sqrt()) - 1.0).abs() < 1e-9, "{s}");
        assert!(evaluate(&Estimate::KitValue { id: "m".into(), from: "op".into(), instances: v(&["xc1", "xr1"]), magic_excess: false }, &x).unwrap_err().contains("mixes"));
        assert!(evaluate(&Estimate::KitValue { id: "m".into(), from: "op".into(), instances: v(&["xm1"]), magic_excess: false }, &x).is_err());
    }

    #[test]
    fn supply_current_is_the_bias_and_the_channels_from_the_supply() {
        let net = ".subckt a vdd inp inn x y\nXM1 x inp t 0 sky130_fd_pr__nfet_01v8 W=40 L=2 nf=8\nXM3 x x vdd vdd sky130_fd_pr__pfet_01v8 W=80 L=1 nf=8\nXM4 vdd x y vdd sky130_fd_pr__pfet_01v8 W=80 L=1 nf=8\nXD1 vdd x vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1\nXC1 vdd y sky130_fd_pr__cap_mim_m3_1 W=10 L=10\n.ends\n";
        let mut o = BTreeMap::new();
        for (k, v) in [("xm1.id", 7e-6), ("xm3.id", -7e-6), ("xm4.id", 9e-6), ("xd1.id", 1e-3)] {
            o.insert(k.to_string(), v);
        }
        let g = |_: &Inst, _: f64| None;
        let c = vec![("ibias".to_string(), 20e-6)];
        let e = Estimate::SupplyCurrent { id: "i".into(), from: "op".into(), supply: "vdd".into(), bias: "ibias".into() };
        let run = |text: &str, c: &[(String, f64)]| {
            let (devs, w) = (crate::devices::instances(text, "a"), crate::devices::wires(text, "a"));
            evaluate(&e, &Inputs { ops: &o, devs: &devs, wires: &w, conditions: c, temp_c: 27.0, process: kit::Process::Tt, gamma: &g })
        };
        // 20 u of bias + 7 u (source on vdd, sign dropped) + 9 u (drain on vdd); the
        // dummy with drain and source on vdd and the capacitor carry none
        assert!((run(net, &c).unwrap() - 36e-6).abs() < 1e-15);
        let r = format!("{}XR1 vdd y vss sky130_fd_pr__res_high_po_0p35 L=10\n.ends\n", net.trim_end_matches(".ends\n"));
        assert!(run(&r, &c).unwrap_err().contains("xr1"));
        // an R+C extraction as the checker admits it: the devices on the
        // supply's resistor nodes (named after no port), joined to the
        // port by wiring; a node of another net stays out
        let rc = "Rpex_1 pex_vdd.t1 pex_vdd.n2 0.5\nRpex_2 pex_vdd.n2 vdd 0.5\nRpex_3 x pex_x.t1 2\n";
        let rcnet = net.replace(" vdd vdd ", " pex_vdd.t1 pex_vdd.t1 ").replace("XM4 vdd ", "XM4 pex_vdd.n2 ").replace(".ends\n", &format!("{rc}.ends\n"));
        assert!((run(&rcnet, &c).unwrap() - 36e-6).abs() < 1e-15, "{rcnet}");
        // with the wire to the port cut, M3 and M4 fall out and the
        // dummy, drain on the port and source on a node that is no longer
        // the supply's, reads as a channel from it: 20 u + 1 m
        let cut = rcnet.replace("Rpex_2 pex_vdd.n2 vdd 0.5\n", "");
        assert!((run(&cut, &c).unwrap() - 1.02e-3).abs() < 1e-12);
        assert!(run(&rcnet, &[]).unwrap_err().contains("ibias"));
    }

    #[test]
    fn slew_is_current_over_capacitance() {
        let devs = crate::devices::instances(NET, "a");
        let o = ops();
        let g = |_: &Inst, _: f64| None;
        let x = inputs(&o, &devs, &g);
        let e = Estimate::SlewRate { id: "sr".into(), from: "op".into(), current: vec!["xm5".into()], cap: vec!["cload".into()] };
        assert!((evaluate(&e, &x).unwrap() - 14e-6 / 2e-12).abs() < 1.0);
        let e = Estimate::SlewRate { id: "sr".into(), from: "op".into(), current: vec!["xm5".into(), "xm1".into()], cap: vec!["xc1".into()] };
        let c = kit::models::mim_farads(10.0, 10.0);
        assert!((evaluate(&e, &x).unwrap() / (21e-6 / c) - 1.0).abs() < 1e-12, "currents add");
    }
}
