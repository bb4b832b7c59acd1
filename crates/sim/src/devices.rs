//! The kit device instances at the top level of a DUT subcircuit, read from
//! its text: names, models and sizes, for op-point prints and estimates.

use std::collections::BTreeMap;

/// One kit device instance (`X<name> ... sky130_fd_pr__<model> k=v ...`).
#[derive(Debug, Clone, PartialEq)]
pub struct Inst {
    /// instance name, lower case, as ngspice names it (`xm1`)
    pub name: String,
    /// model (subcircuit) name, lower case
    pub model: String,
    /// parameters by lower-case name, numbers only (W and L in um)
    pub params: BTreeMap<String, f64>,
    /// its nets in the subcircuit, lower case, in the device's pin order
    /// (a MOSFET: drain, gate, source, body)
    pub nodes: Vec<String>,
}

fn um(v: f64) -> f64 {
    // a value written in metres (Magic's `w=4e-05`, or `40u`) becomes um
    if v.abs() < 1e-3 {
        v * 1e6
    } else {
        v
    }
}

impl Inst {
    pub fn is_mos(&self) -> bool {
        self.model.contains("fet")
    }
    pub fn is_nfet(&self) -> bool {
        self.model == kit::models::NFET
    }
    pub fn is_pfet(&self) -> bool {
        self.model == kit::models::PFET
    }
    fn p(&self, k: &str) -> Option<f64> {
        self.params.get(k).copied()
    }
    /// total width and length, um
    pub fn w_um(&self) -> Option<f64> {
        self.p("w").map(um)
    }
    pub fn l_um(&self) -> Option<f64> {
        self.p("l").map(um)
    }
    /// parallel copies (`m`, `mult`)
    pub fn mult(&self) -> f64 {
        self.p("mult").unwrap_or(1.0) * self.p("m").unwrap_or(1.0)
    }

    /// The kit's local threshold sigma of this MOSFET, V: A_VT / sqrt(W L m)
    /// (the nfet's draw scaled by the model's geometry factor).
    pub fn sigma_vth(&self) -> Option<f64> {
        let (w, l) = (self.w_um()?, self.l_um()?);
        let area = w * l * self.mult();
        if area.is_nan() || area <= 0.0 {
            return None;
        }
        let (a, g) = if self.is_nfet() {
            (kit::models::AVT_NFET, kit::models::nfet_mm_geometry(w, l))
        } else if self.is_pfet() {
            (kit::models::AVT_PFET, 1.0)
        } else {
            return None;
        };
        Some(a * g / area.sqrt())
    }

    /// The kit's value of a passive instance at a corner and temperature
    /// (F for a MIM capacitor, ohm for a res_high_po) and its local-mismatch
    /// sigma in the same unit; `None` for any other device.
    pub fn passive_at(&self, p: kit::Process, temp_c: f64) -> Option<(f64, f64)> {
        let m = self.p("m").unwrap_or(1.0);
        let mult = self.p("mult").unwrap_or(1.0);
        if self.model == kit::models::MIMCAP {
            let (w, l) = (self.w_um()?, self.l_um()?);
            // `m` copies the capacitor (each copy its own draw); `mult` scales only its draw
            let c = kit::models::mim_farads_at(p, w, l);
            let s = c * kit::models::mim_sigma_rel(p, w, l, mult);
            return Some((c * m, s * m.sqrt()));
        }
        let w = kit::models::HPO_WIDTHS.iter().find(|(_, name)| *name == self.model).map(|(w, _)| *w)?;
        let l = self.l_um()?;
        // copies in parallel
        let r = kit::models::res_high_po_ohms_at(p, w, l, temp_c);
        let s = kit::models::res_high_po_sigma_ohms(p, w, l, mult, temp_c);
        Some((r / m, s / m / m.sqrt()))
    }

    /// The capacitance of a MIM capacitor instance, F (nominal).
    pub fn mim_farads(&self) -> Option<f64> {
        if self.model != kit::models::MIMCAP {
            return None;
        }
        // the model's `mult` scales only its mismatch term; `m` copies it
        Some(kit::models::mim_farads(self.w_um()?, self.l_um()?) * self.p("m").unwrap_or(1.0))
    }
}

/// SPICE logical lines: continuations joined, comments dropped.
pub(crate) fn logical_lines(text: &str) -> Vec<String> {
    netlist::lex::statements(&netlist::lex::lines(text)).into_iter().map(|s| s.text).collect()
}

/// The two nodes of every R element directly inside `.subckt <subckt>`:
/// in an extracted netlist, the wiring (a student's netlist has none: the
/// kit's resistors are X lines). Never panics; unknown lines are skipped.
pub fn wires(text: &str, subckt: &str) -> Vec<(String, String)> {
    let mut out = Vec::new();
    let (mut depth, mut inside) = (0usize, false);
    for l in logical_lines(text) {
        let lower = l.to_ascii_lowercase();
        let toks: Vec<&str> = lower.split_whitespace().collect();
        let Some(first) = toks.first() else { continue };
        if *first == ".subckt" {
            depth += 1;
            inside |= depth == 1 && toks.get(1).is_some_and(|n| n.eq_ignore_ascii_case(subckt));
            continue;
        }
        if *first == ".ends" {
            depth = depth.saturating_sub(1);
            inside &= depth != 0;
            continue;
        }
        if inside && depth == 1 && first.starts_with('r') && toks.len() >= 3 {
            out.push((toks[1].to_string(), toks[2].to_string()));
        }
    }
    out
}

/// The kit devices (X lines calling `sky130_fd_pr__...`) directly inside
/// `.subckt <subckt>`. Never panics; unknown lines are skipped.
pub fn instances(text: &str, subckt: &str) -> Vec<Inst> {
    let mut out = Vec::new();
    let mut depth = 0usize;
    let mut inside = false;
    for l in logical_lines(text) {
        let lower = l.to_ascii_lowercase();
        // `W = 40` written with spaces: rejoin
        let lower = lower.replace(" = ", "=").replace("= ", "=").replace(" =", "=");
        let toks: Vec<&str> = lower.split_whitespace().collect();
        let Some(first) = toks.first() else { continue };
        if *first == ".subckt" {
            depth += 1;
            if depth == 1 && toks.get(1).map(|n| n.eq_ignore_ascii_case(subckt)).unwrap_or(false) {
                inside = true;
            }
            continue;
        }
        if *first == ".ends" {
            depth = depth.saturating_sub(1);
            if depth == 0 {
                inside = false;
            }
            continue;
        }
        if !inside || depth != 1 || !first.starts_with('x') {
            continue;
        }
        // tokens with '=' are parameters; the one before the first of them
        // is the model
        let split = toks.iter().position(|t| t.contains('=')).unwrap_or(toks.len());
        if split < 2 {
            continue;
        }
        let model = toks[split - 1].to_string();
        if !model.starts_with("sky130_fd_pr__") {
            continue;
        }
        let mut params = BTreeMap::new();
        for kv in &toks[split..] {
            if let Some((k, v)) = kv.split_once('=') {
                if let Some(x) = crate::parse::number(v.trim_matches(|c| c == '{' || c == '}' || c == '\'')) {
                    params.insert(k.to_string(), x);
                }
            }
        }
        let nodes = toks[1..split - 1].iter().map(|n| n.to_string()).collect();
        out.push(Inst { name: first.to_string(), model, params, nodes });
    }
    out
}

#[cfg(test)]
mod tests {
    use super::*;

    const NET: &str = "* test\n.subckt ota vdd vss ibias inp inn out\nXM1 x inp tail vss sky130_fd_pr__nfet_01v8 W=40 L=2 nf=8\nXM2 out inn tail vss sky130_fd_pr__nfet_01v8\n+ W = 40 L=2 nf=8\nXM3 x x vdd vdd sky130_fd_pr__pfet_01v8 W=80 L=1 nf=8\nXM4 out x vdd vdd sky130_fd_pr__pfet_01v8 w=8e-05 l=1e-06 nf=8 m=1\nXC1 out x sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=2\nC1 out 0 1f\n.ends ota\n.subckt other a\nXM9 a a a a sky130_fd_pr__nfet_01v8 W=1 L=1\n.ends\n";

    #[test]
    fn reads_devices() {
        let d = instances(NET, "ota");
        assert_eq!(d.len(), 5);
        assert_eq!(d[1].name, "xm2");
        assert_eq!(d[0].nodes, vec!["x", "inp", "tail", "vss"]);
        assert_eq!(d[1].w_um(), Some(40.0));
        assert!((d[3].w_um().unwrap() - 80.0).abs() < 1e-9 && (d[3].l_um().unwrap() - 1.0).abs() < 1e-9);
        assert!(d[0].is_nfet() && d[2].is_pfet() && !d[4].is_mos());
        // 2 x 2 fF/um^2 x 10.15^2
        assert!((d[4].mim_farads().unwrap() - 2.0 * 2e-15 * 10.15 * 10.15).abs() < 1e-18);
        assert!(instances("garbage\n.subckt", "ota").is_empty());
    }

    #[test]
    fn threshold_sigma_follows_pelgrom() {
        let d = instances(NET, "ota");
        let s1 = d[0].sigma_vth().unwrap();
        let want = kit::models::AVT_NFET * kit::models::nfet_mm_geometry(40.0, 2.0) / 80f64.sqrt();
        assert!((s1 / want - 1.0).abs() < 1e-12);
        assert!((d[2].sigma_vth().unwrap() - kit::models::AVT_PFET / 80f64.sqrt()).abs() < 1e-15);
        assert!(d[4].sigma_vth().is_none());
    }
}
