//! The devices of a DUT netlist (read from its text) and the Pelgrom
//! estimate of the input offset sigma from the kit's A_VT constants.

use std::collections::BTreeMap;

/// One MOSFET instance of the DUT's subcircuit, as written in the netlist.
#[derive(Debug, Clone, PartialEq)]
pub struct MosDev {
    /// instance name, lower case, as ngspice names it (`xm1`)
    pub name: String,
    /// model (subcircuit) name, lower case
    pub model: String,
    /// total width and length, um
    pub w_um: f64,
    pub l_um: f64,
    pub nf: f64,
    pub mult: f64,
}

impl MosDev {
    pub fn is_nfet(&self) -> bool {
        self.model.contains("nfet")
    }
    pub fn is_pfet(&self) -> bool {
        self.model.contains("pfet")
    }
    /// The kit's local threshold sigma of this device, V (see kit::models).
    pub fn sigma_vth(&self) -> Option<f64> {
        let area = self.w_um * self.l_um * self.mult;
        if area.is_nan() || area <= 0.0 {
            return None;
        }
        let (a, g) = if self.model == kit::models::NFET {
            (kit::models::AVT_NFET, nfet_geometry(self.w_um, self.l_um))
        } else if self.model == kit::models::PFET {
            (kit::models::AVT_PFET, 1.0)
        } else {
            return None;
        };
        Some(a * g / area.sqrt())
    }
}

/// The combined library multiplies the nfet_01v8 threshold shift (mismatch
/// term included) by this geometry factor; the pfet_01v8 mismatch term is
/// not scaled. (continuous/models_fet.spice, `delvto`.)
pub fn nfet_geometry(w_um: f64, l_um: f64) -> f64 {
    (0.008 * 8.0 / l_um + 0.992) * (0.035 * 7.0 / w_um + 0.965) * (0.001 * 56.0 / (w_um * l_um) + 0.999)
}

/// SPICE logical lines: continuations joined, comments dropped.
pub(crate) fn logical_lines(text: &str) -> Vec<String> {
    let mut out: Vec<String> = Vec::new();
    for raw in text.lines() {
        let line = raw.split(['$', ';']).next().unwrap_or("").trim();
        if line.is_empty() || line.starts_with('*') {
            continue;
        }
        if let Some(rest) = line.strip_prefix('+') {
            if let Some(last) = out.last_mut() {
                last.push(' ');
                last.push_str(rest.trim());
            }
            continue;
        }
        out.push(line.to_string());
    }
    out
}

fn um(v: f64) -> f64 {
    // a value written in metres (Magic's `w=4e-05`, or `40u`) becomes um
    if v.abs() < 1e-3 {
        v * 1e6
    } else {
        v
    }
}

/// The MOSFETs (kit fet subcircuits called by `X` lines) directly inside
/// `.subckt <subckt>`. Never panics; unknown lines are skipped.
pub fn mos_devices(text: &str, subckt: &str) -> Vec<MosDev> {
    let mut out = Vec::new();
    let mut depth = 0usize;
    let mut inside = false;
    for l in logical_lines(text) {
        let lower = l.to_ascii_lowercase();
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
        if !(model.contains("fet")) {
            continue;
        }
        // `W = 40` written with spaces: rejoin
        let params_text = toks[split..].join(" ").replace(" = ", "=").replace("= ", "=").replace(" =", "=");
        let mut p: BTreeMap<&str, f64> = BTreeMap::new();
        for kv in params_text.split_whitespace() {
            if let Some((k, v)) = kv.split_once('=') {
                if let Some(x) = crate::parse::number(v.trim_matches(|c| c == '{' || c == '}' || c == '\'')) {
                    p.insert(k, x);
                }
            }
        }
        let (Some(w), Some(l)) = (p.get("w"), p.get("l")) else { continue };
        out.push(MosDev {
            name: first.to_string(),
            model,
            w_um: um(*w),
            l_um: um(*l),
            nf: p.get("nf").copied().unwrap_or(1.0),
            mult: p.get("mult").copied().unwrap_or(1.0) * p.get("m").copied().unwrap_or(1.0),
        });
    }
    out
}

/// Input-referred offset sigma of a five-transistor OTA by Pelgrom:
/// sigma^2 = s1^2 + s2^2 + (gm3/gm1)^2 (s3^2 + s4^2), with si the kit's
/// threshold sigma of device i. `gm1` and `gm3` are op-point
/// transconductances of the pair and of the load. Devices are found by the
/// reference's names (XM1, XM2 pair nfets; XM3, XM4 load pfets); `None`
/// when they are not there.
pub fn ota5t_offset_sigma(devs: &[MosDev], gm1: f64, gm3: f64) -> Option<f64> {
    let find = |n: &str| devs.iter().find(|d| d.name == n);
    let (m1, m2, m3, m4) = (find("xm1")?, find("xm2")?, find("xm3")?, find("xm4")?);
    let types_ok = m1.is_nfet() && m2.is_nfet() && m3.is_pfet() && m4.is_pfet();
    if !types_ok || gm1.is_nan() || gm1 <= 0.0 || gm3.is_nan() || gm3 < 0.0 {
        return None;
    }
    let s_pair2 = m1.sigma_vth()?.powi(2) + m2.sigma_vth()?.powi(2);
    let s_load2 = m3.sigma_vth()?.powi(2) + m4.sigma_vth()?.powi(2);
    Some((s_pair2 + (gm3 / gm1).powi(2) * s_load2).sqrt())
}

#[cfg(test)]
mod tests {
    use super::*;

    const NET: &str = "* test\n.subckt ota5t vdd vss ibias inp inn out\nXM1 x inp tail vss sky130_fd_pr__nfet_01v8 W=40 L=2 nf=8\nXM2 out inn tail vss sky130_fd_pr__nfet_01v8\n+ W=40 L=2 nf=8\nXM3 x x vdd vdd sky130_fd_pr__pfet_01v8 W=80 L=1 nf=8\nXM4 out x vdd vdd sky130_fd_pr__pfet_01v8 w=8e-05 l=1e-06 nf=8 m=1\nC1 out 0 1f\n.ends ota5t\n.subckt other a\nXM9 a a a a sky130_fd_pr__nfet_01v8 W=1 L=1\n.ends\n";

    #[test]
    fn reads_devices() {
        let d = mos_devices(NET, "ota5t");
        assert_eq!(d.len(), 4);
        assert_eq!(d[1].name, "xm2");
        assert_eq!(d[1].w_um, 40.0);
        assert!((d[3].w_um - 80.0).abs() < 1e-9 && (d[3].l_um - 1.0).abs() < 1e-9);
        assert!(mos_devices("garbage\n.subckt", "ota5t").is_empty());
    }

    #[test]
    fn pelgrom_arithmetic() {
        let d = mos_devices(NET, "ota5t");
        // gm3 = 0: the pair alone, sqrt(2) A_VT g / sqrt(WL)
        let s = ota5t_offset_sigma(&d, 1e-4, 0.0).unwrap();
        let want = 2f64.sqrt() * kit::models::AVT_NFET * nfet_geometry(40.0, 2.0) / 80f64.sqrt();
        assert!((s / want - 1.0).abs() < 1e-12, "{s} {want}");
        // gm3 = gm1: the loads add with the pfet constant
        let s2 = ota5t_offset_sigma(&d, 1e-4, 1e-4).unwrap();
        let load = 2f64.sqrt() * kit::models::AVT_PFET / 80f64.sqrt();
        assert!((s2 - (want * want + load * load).sqrt()).abs() < 1e-15);
        // a netlist without the reference's names has no estimate
        let other = mos_devices(NET, "other");
        assert!(ota5t_offset_sigma(&other, 1e-4, 1e-4).is_none());
        assert!((nfet_geometry(40.0, 2.0) - 0.99416).abs() < 1e-4);
    }
}
