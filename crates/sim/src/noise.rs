//! A noise bench's `.noise` contributions, grouped and held against the
//! paper's equations, as the table's `[noise]` section (`spec::NoiseSpec`)
//! says: which instances make each contributor, which groups eqs. 2 and 3
//! describe, and which make the share row. Nothing here names a device.
//!
//! ngspice names each contribution `onoise_<device>` with sub-items
//! (`_thermal`, `_1overf`, `.id`, ...) beside it; the device's own vector
//! is the one no other name extends, and the DUT's devices are those under
//! `xdut.` (the flat netlist's instance follows it). The sum of every
//! device's power is held against ngspice's own total (`onoise_spectrum`)
//! by a cross-check of the table: a contribution missed or counted twice
//! shows there.

use crate::devices::Inst;
use filter::noise::{InputNoise, LastBiquad};
use serde::{Deserialize, Serialize};
use spec::NoiseSpec;
use std::collections::BTreeMap;

/// Vectors of one `print line all`: name -> values.
pub type Vectors = BTreeMap<String, Vec<f64>>;

/// One contributor at the share frequency.
#[derive(Debug, Clone, Serialize, Deserialize, PartialEq)]
pub struct Contributor {
    pub id: String,
    pub desc: String,
    /// output noise power, V^2/Hz
    pub v2: f64,
    /// of ngspice's total output noise power
    pub share: f64,
}

/// What the datasheet and a student read of one corner's noise bench.
#[derive(Debug, Clone, Serialize, Deserialize, PartialEq, Default)]
pub struct NoiseView {
    /// the band's frequencies, Hz, and at each the output noise (V/rtHz)
    /// of the eq. 2 group by .noise and by eq. 2, and the same for eq. 3
    pub freqs: Vec<f64>,
    pub eq2_sim: Vec<f64>,
    pub eq2_hand: Vec<f64>,
    pub eq3_sim: Vec<f64>,
    pub eq3_hand: Vec<f64>,
    /// the one-pole forms (not the paper's), where the GBW was measured
    #[serde(default)]
    pub eq2_gbw: Vec<f64>,
    #[serde(default)]
    pub eq3_gbw: Vec<f64>,
    pub elements: Option<LastBiquad>,
    pub opamp: Option<InputNoise>,
    pub share_f: f64,
    /// ngspice's total output noise power at share_f, V^2/Hz
    pub total_v2: f64,
    /// every contributor at share_f, the largest first
    pub ranking: Vec<Contributor>,
    /// at share_f: the eq. 2 and eq. 3 groups by .noise and by the one-pole
    /// forms (V^2/Hz), where the GBW was measured: the share's two terms
    /// held to a second method
    #[serde(default)]
    pub share_check: Option<[f64; 4]>,
}

/// The device's own vectors (no other name extends them), by the flat
/// netlist's instance, as output noise power at each point.
fn by_instance(v: &Vectors) -> Result<BTreeMap<String, Vec<f64>>, String> {
    // ngspice writes `onoise_r.xdut...` for a resistor, `onoise.m.xdut...`
    // for a MOSFET
    let names: Vec<&str> = v.keys().filter_map(|k| k.strip_prefix("onoise_").or_else(|| k.strip_prefix("onoise."))).filter(|k| *k != "spectrum").collect();
    let extends = |n: &str| names.iter().any(|m| m.len() < n.len() && n.starts_with(m) && matches!(n.as_bytes()[m.len()], b'_' | b'.'));
    let mut out: BTreeMap<String, Vec<f64>> = BTreeMap::new();
    for n in names.iter().filter(|n| !extends(n)) {
        let segs: Vec<&str> = n.split('.').collect();
        let Some(i) = segs.iter().position(|s| *s == "xdut").filter(|i| i + 1 < segs.len()) else {
            return Err(format!("a noise contribution outside the DUT: onoise_{n}"));
        };
        let vals = v.get(&format!("onoise_{n}")).or_else(|| v.get(&format!("onoise.{n}"))).ok_or_else(|| format!("onoise {n}"))?;
        let acc = out.entry(segs[i + 1].to_string()).or_insert_with(|| vec![0.0; vals.len()]);
        if acc.len() != vals.len() {
            return Err(format!("onoise_{n}: {} points, its instance's other contributions {}", vals.len(), acc.len()));
        }
        for (a, x) in acc.iter_mut().zip(vals) {
            *a += x * x;
        }
    }
    if out.is_empty() {
        return Err("no device noise contribution was printed (per-device vectors need the noise command's last argument)".into());
    }
    Ok(out)
}

fn group_of<'a>(n: &'a NoiseSpec, inst: &str) -> (String, String) {
    for g in &n.groups {
        if g.instances.iter().any(|p| inst.starts_with(&p.to_ascii_lowercase())) {
            return (g.id.clone(), g.desc.clone());
        }
    }
    let own = inst.split('_').next().unwrap_or(inst).to_string();
    (own.clone(), format!("{own} (in no named group)"))
}

/// Power per group (in the spec's order, then the rest by name).
fn grouped(n: &NoiseSpec, inst: &BTreeMap<String, Vec<f64>>) -> Vec<(String, String, Vec<f64>)> {
    let mut out: Vec<(String, String, Vec<f64>)> = Vec::new();
    for (name, v2) in inst {
        let (id, desc) = group_of(n, name);
        match out.iter_mut().find(|g| g.0 == id) {
            Some(g) => g.2.iter_mut().zip(v2).for_each(|(a, x)| *a += x),
            None => out.push((id, desc, v2.clone())),
        }
    }
    out
}

/// The kit value of a resistor (a chain of series res_high_po units) or a
/// capacitor (parallel MIM units) named by a prefix, at the corner's fets,
/// passives and temperature.
fn element(devs: &[Inst], prefix: &str, c: &kit::Corner) -> Result<f64, String> {
    let p = prefix.to_ascii_lowercase();
    let units: Vec<&Inst> = devs.iter().filter(|d| d.name.starts_with(&p)).collect();
    if units.is_empty() {
        return Err(format!("no instance named {p}... (the template's names)"));
    }
    let (fets, pas, t) = (c.process, c.passives_process(), c.temp);
    let ends = |d: &Inst| (d.nodes.first().cloned().unwrap_or_default(), d.nodes.get(1).cloned().unwrap_or_default());
    if units.iter().all(|d| d.model == kit::models::MIMCAP) {
        let (a, b) = ends(units[0]);
        let mut cap = 0.0;
        for d in &units {
            let (x, y) = ends(d);
            if !((x == a && y == b) || (x == b && y == a)) {
                return Err(format!("{p}...: {} is not in parallel with {} (eqs. 2 and 3 take one capacitor)", d.name, units[0].name));
            }
            cap += kit::models::mim_farads_at(pas, d.w_um().ok_or("no W")?, d.l_um().ok_or("no L")?) * d.params.get("m").copied().unwrap_or(1.0);
        }
        return Ok(cap);
    }
    let mut count: BTreeMap<String, usize> = BTreeMap::new();
    let mut r = 0.0;
    for d in &units {
        let w = kit::models::HPO_WIDTHS.iter().find(|(_, m)| *m == d.model).map(|(w, _)| *w).ok_or_else(|| format!("{}: not a res_high_po or MIM capacitor of the kit", d.name))?;
        let (x, y) = ends(d);
        *count.entry(x).or_default() += 1;
        *count.entry(y).or_default() += 1;
        r += kit::models::res_high_po_ohms_with(fets, pas, w, d.l_um().ok_or("no L")?, t) / d.params.get("m").copied().unwrap_or(1.0);
    }
    // a chain: two ends met once, every inner node twice
    if count.values().filter(|k| **k == 1).count() != 2 || count.values().any(|k| *k > 2) {
        return Err(format!("{p}...: the units are not one chain in series (eqs. 2 and 3 take one resistor)"));
    }
    Ok(r)
}

/// The figures of one corner (keys as the spec names them, unprefixed) and
/// what the datasheet shows; an error in words for each figure that could
/// not be made (it is then absent, and its row fails).
pub fn evaluate(n: &NoiseSpec, blocks: &BTreeMap<String, Vectors>, devs: &[Inst], c: &kit::Corner, params: &[(String, f64)], opamp: Option<&InputNoise>) -> (BTreeMap<String, f64>, NoiseView, Vec<String>) {
    let mut fig = BTreeMap::new();
    let mut view = NoiseView { opamp: opamp.copied(), ..Default::default() };
    let mut errs = Vec::new();
    let param = |k: &str| params.iter().find(|(x, _)| x == k).map(|(_, v)| *v);
    let (Some(fmin), Some(fmax), Some(share_f)) = (param(&n.fmin), param(&n.fmax), param(&n.share_f)) else {
        return (fig, view, vec!["the table's noise band or share frequency is not among its params".into()]);
    };
    view.share_f = share_f;
    let elements = (|| -> Result<LastBiquad, String> { Ok(LastBiquad { rin: element(devs, &n.rin, c)?, ra: element(devs, &n.ra, c)?, rb: element(devs, &n.rb, c)?, rq: element(devs, &n.rq, c)?, cq: element(devs, &n.cq, c)?, ci: element(devs, &n.ci, c)? }) })();
    match &elements {
        Ok(e) => view.elements = Some(*e),
        Err(e) => errs.push(format!("eqs. 2 and 3: {e}")),
    }
    // the band: eqs. 2 and 3 against their groups
    match blocks.get("band").ok_or_else(|| "no `band` vectors printed".to_string()).and_then(|b| Ok((b, by_instance(b)?))) {
        Err(e) => errs.push(format!("band: {e}")),
        Ok((b, inst)) => {
            let g = grouped(n, &inst);
            let f = b.get("frequency").cloned().unwrap_or_default();
            let pick = |id: &str| g.iter().find(|x| x.0 == id).map(|x| x.2.clone());
            let idx: Vec<usize> = (0..f.len()).filter(|&i| f[i] >= fmin * (1.0 - 1e-9) && f[i] <= fmax * (1.0 + 1e-9)).collect();
            if idx.len() < 2 {
                errs.push(format!("band: fewer than two points between {fmin:e} and {fmax:e} Hz"));
            } else if let Ok(e) = &elements {
                view.freqs = idx.iter().map(|&i| f[i]).collect();
                let worst = |sim: &[f64], hand: &[f64]| sim.iter().zip(hand).map(|(s, h)| (10.0 * (s / h).log10()).abs()).fold(0.0f64, |a, x| if x.is_nan() { f64::NAN } else { a.max(x) });
                match pick(&n.eq2) {
                    Some(s) => {
                        let sim: Vec<f64> = idx.iter().map(|&i| s[i]).collect();
                        let hand: Vec<f64> = view.freqs.iter().map(|&x| e.ra_noise_v2(x, c.temp)).collect();
                        fig.insert(n.eq2_key.clone(), worst(&sim, &hand));
                        view.eq2_sim = sim.iter().map(|x| x.sqrt()).collect();
                        view.eq2_hand = hand.iter().map(|x| x.sqrt()).collect();
                        if let Some(g) = opamp.and_then(|o| o.gbw_hz) {
                            let h: Vec<f64> = view.freqs.iter().map(|&x| 2.0 * e.eq2_gbw(x, g).abs().powi(2) * 4.0 * filter::noise::K_B * (c.temp + 273.15) * e.ra).collect();
                            fig.insert(n.eq2_gbw_key.clone(), worst(&sim, &h));
                            view.eq2_gbw = h.iter().map(|x| x.sqrt()).collect();
                        }
                    }
                    None => errs.push(format!("band: no contribution of group {} ({})", n.eq2, named(n, &n.eq2))),
                }
                match (pick(&n.eq3), opamp) {
                    (Some(s), Some(vn)) => {
                        let sim: Vec<f64> = idx.iter().map(|&i| s[i]).collect();
                        let hand: Vec<f64> = view.freqs.iter().map(|&x| e.op_noise_v2(x, vn.v2(x))).collect();
                        fig.insert(n.eq3_key.clone(), worst(&sim, &hand));
                        view.eq3_sim = sim.iter().map(|x| x.sqrt()).collect();
                        view.eq3_hand = hand.iter().map(|x| x.sqrt()).collect();
                        if let Some(g) = vn.gbw_hz {
                            let h: Vec<f64> = view.freqs.iter().map(|&x| e.eq3_gbw(x, g).abs().powi(2) * vn.v2(x)).collect();
                            fig.insert(n.eq3_gbw_key.clone(), worst(&sim, &h));
                            view.eq3_gbw = h.iter().map(|x| x.sqrt()).collect();
                        }
                    }
                    (None, _) => errs.push(format!("band: no contribution of group {} ({})", n.eq3, named(n, &n.eq3))),
                    (_, None) => errs.push(format!("eq. 3: no input noise of the op-amp {} ({}'s {} bench did not give it)", n.opamp.instance, n.opamp.table, n.opamp.bench)),
                }
            }
        }
    }
    // share_f: the share, the ranking, and the total both ways
    match blocks.get("share").ok_or_else(|| "no `share` vectors printed".to_string()).and_then(|b| Ok((b, by_instance(b)?))) {
        Err(e) => errs.push(format!("share: {e}")),
        Ok((b, inst)) => {
            let total = b.get("onoise_spectrum").and_then(|v| v.first()).map(|x| x * x);
            let sum: f64 = inst.values().filter_map(|v| v.first()).sum();
            match total.filter(|t| *t > 0.0) {
                None => errs.push("share: no total output noise (onoise_spectrum)".into()),
                Some(t) => {
                    view.total_v2 = t;
                    fig.insert("out_psd_share".into(), t);
                    fig.insert("out_psd_sum_share".into(), sum);
                    let g = grouped(n, &inst);
                    let mut rank: Vec<Contributor> = g.iter().map(|(id, desc, v)| Contributor { id: id.clone(), desc: desc.clone(), v2: v[0], share: v[0] / t }).collect();
                    rank.sort_by(|a, b| b.v2.total_cmp(&a.v2));
                    let last: f64 = rank.iter().filter(|x| n.share.contains(&x.id)).map(|x| x.v2).sum();
                    let absent: Vec<String> = n.share.iter().filter(|id| !rank.iter().any(|x| &x.id == *id)).map(|id| format!("{id} ({})", named(n, id))).collect();
                    if absent.is_empty() {
                        fig.insert(n.share_key.clone(), last / t);
                    } else {
                        errs.push(format!("share: no contribution of {}", absent.join(", ")));
                    }
                    if let (Ok(e), Some(vn), Some(g)) = (&elements, opamp, opamp.and_then(|o| o.gbw_hz)) {
                        let get = |id: &str| rank.iter().find(|x| x.id == id).map(|x| x.v2);
                        if let (Some(a), Some(b)) = (get(&n.eq2), get(&n.eq3)) {
                            let ra = 2.0 * e.eq2_gbw(share_f, g).abs().powi(2) * 4.0 * filter::noise::K_B * (c.temp + 273.15) * e.ra;
                            let op = e.eq3_gbw(share_f, g).abs().powi(2) * vn.v2(share_f);
                            view.share_check = Some([a, ra, b, op]);
                        }
                    }
                    view.ranking = rank;
                }
            }
        }
    }
    (fig, view, errs)
}

/// A group's instances as the table names them, for a message.
fn named(n: &NoiseSpec, id: &str) -> String {
    n.groups.iter().find(|g| g.id == id).map(|g| format!("no instance named {}...: the template's names", g.instances.join("... or "))).unwrap_or_default()
}

/// The ranking as a student reads it.
pub fn ranking_text(v: &NoiseView) -> String {
    let mut o = format!("output noise at {:.3} MHz: {:.3} nV/rtHz; contributors, largest first:\n", v.share_f / 1e6, v.total_v2.sqrt() * 1e9);
    for (i, c) in v.ranking.iter().enumerate() {
        o.push_str(&format!("{:>3}. {:<10} {:>7.2} %  {:>8.3} nV/rtHz  {}\n", i + 1, c.id, c.share * 100.0, c.v2.sqrt() * 1e9, c.desc));
    }
    o
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn sub_items_are_not_counted_twice_and_instances_follow_xdut() {
        let mut v = Vectors::new();
        for (k, x) in [("onoise_spectrum", 5.0), ("onoise_r.xdut.xra2p_1.x0.rbody", 3.0), ("onoise_r.xdut.xra2p_1.x0.rbody_thermal", 3.0), ("onoise_r.xdut.xra2p_10.x0.rbody", 4.0), ("onoise.m.xdut.xota22_m1.msky130_fd_pr__nfet_01v8", 1.0), ("onoise.m.xdut.xota22_m1.msky130_fd_pr__nfet_01v8.id", 1.0)] {
            v.insert(k.into(), vec![x]);
        }
        let i = by_instance(&v).unwrap();
        assert_eq!(i["xra2p_1"], vec![9.0]);
        assert_eq!(i["xra2p_10"], vec![16.0]);
        assert_eq!(i["xota22_m1"], vec![1.0]);
        v.insert("onoise_r.rbench".into(), vec![1.0]);
        assert!(by_instance(&v).unwrap_err().contains("outside the DUT"));
    }
}
