//! Lab 5's tuning loop as co-simulated (the tune and tune_mc benches: the
//! Verilog search run by Icarus beside the analog half), and the residual
//! predicted without the search: from the array's code step (the charge
//! bench's vcap at codes 0 and 63: 1 / vcap is linear in the code, eq. 9)
//! and the comparator's measured offset (the comparator bench's trip
//! point). The loop keeps a code while the charge after one period, vcap(c)
//! scaled by the period T / (1 + s), passes vref + Vos, so the search ends
//! on the largest such code; the residual is that code's charge time to
//! vref against the period. A factor of 2, a swapped sign or a code off by
//! one in the co-simulation shows against it.

use spec::SpecTable;
use std::fmt::Write as _;

/// The spread settings of the table's `rc_spread` sweep, ends included.
pub fn spreads(t: &SpecTable) -> Vec<f64> {
    let Some(s) = t.sweeps.get("rc_spread") else { return Vec::new() };
    let n = ((s.to - s.from) / s.step).round() as i64;
    (0..=n).map(|k| s.from + k as f64 * s.step).collect()
}

/// The search's answer and residual predicted for one spread setting.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Predicted {
    pub code: u32,
    pub rc_err: f64,
    /// how far the found code's decision was from flipping, relative to
    /// vref: vcap(c) / (1 + s) / (vref + vos) - 1 (positive: kept; a
    /// prediction this close to a tie may land one code lower in the
    /// co-simulation)
    pub margin: f64,
    /// the same for the code above it (negative: dropped; this close to a
    /// tie the co-simulation may keep it); `None` at the top code
    pub margin_above: Option<f64>,
}

/// The code an n-bit search settles on, and its residual: `vcap0` and
/// `vcap_top` the charge after one period T at code 0 and at the top code
/// (2^bits - 1), `vos` the comparator's trip point over vref (positive:
/// vcap must exceed vref by it), `s` the spread (the period T / (1 + s)).
/// `None` where the charges are not positive and decreasing with the code.
pub fn predict(vcap0: f64, vcap_top: f64, vref: f64, vos: f64, bits: u32, s: f64) -> Option<Predicted> {
    let top = (1u32 << bits) - 1;
    if !(vcap0 > 0.0 && vcap_top > 0.0 && vcap_top < vcap0 && vref > 0.0 && 1.0 + s > 0.0) {
        return None;
    }
    let inv = |c: u32| 1.0 / vcap0 + c as f64 * (1.0 / vcap_top - 1.0 / vcap0) / top as f64;
    let keep = |c: u32| 1.0 / inv(c) / (1.0 + s) > vref + vos;
    // the search's own steps: most significant bit first, a bit kept while
    // the comparator answers 1 (what labs/lab5/aft_search.v does)
    let mut code = 0u32;
    for b in (0..bits).rev() {
        if keep(code | (1 << b)) {
            code |= 1 << b;
        }
    }
    let margin = |c: u32| 1.0 / inv(c) / (1.0 + s) / (vref + vos) - 1.0;
    let v = 1.0 / inv(code);
    Some(Predicted { code, rc_err: (1.0 + s) * vref / v - 1.0, margin: margin(code), margin_above: (code < top).then(|| margin(code + 1)) })
}

/// The largest magnitude of `xs`, with its sign (the first of equal
/// magnitudes); `None` for none.
pub fn worst_signed(xs: &[f64]) -> Option<f64> {
    xs.iter().copied().reduce(|a, x| if x.abs() > a.abs() { x } else { a })
}

/// Lab 5's loop section of the datasheet: per spread setting, the code
/// found and the residual at each corner, the prediction beside them, and
/// the Monte Carlo's largest residual per setting.
pub fn render(t: &SpecTable, pre: Option<&checker::Report>, run: &str) -> String {
    let mut o = String::new();
    let Some(m) = pre.and_then(|r| r.measured.as_ref()) else { return o };
    let bits = t.params.get("search_bits").map(|p| p.value(false) as u32).unwrap_or(6);
    let vref = t.params.get("vref").map(|p| p.value(false)).unwrap_or(f64::NAN);
    let _ = writeln!(
        o,
        "\n## The loop, co-simulated\n\nThe search (labs/lab5/aft_search.v, compiled by Icarus) drives the analog half at transistor level through ngspice's d_cosim (benches/lab5_aft/tune.sp): the nine spread settings one after another in one transient, the clock period set to T / (1 + s). Each cell: the code found, the residual R C against the period (signed; R = vr / I1 the replica's resistor, C = I2 tx / vref the array at that code, tx the found code's charge time to vref, timed after the search) and, in brackets, the charge path's own, tx against the period. Beside it, \"predicted\": the code and the charge path's residual the search must reach from the charge bench's vcap at codes 0 and 63 (1 / vcap linear in the code) and the comparator bench's offset at that corner (crates/flow/src/tuning.rs), no search run. The Monte Carlo column: over the draws of tune_mc (one ngspice process each), the largest residual magnitude per setting (signed) and the codes' range.\n\n{run}\n"
    );
    let mut hdr = String::from("| spread |");
    let mut sep = String::from("|---|");
    for c in &t.corners {
        let _ = write!(hdr, " {} | {} predicted |", c.name, c.name);
        sep.push_str("---|---|");
    }
    let _ = writeln!(o, "{hdr} Monte Carlo |\n{sep}---|");
    for (k, s) in spreads(t).iter().enumerate() {
        let mut line = format!("| {:+.0} % |", s * 100.0);
        for c in &t.corners {
            let code = m.get(&c.name, &format!("tune.code_{k}"));
            let err = m.get(&c.name, &format!("tune.rc_err_{k}"));
            let lp = m.get(&c.name, &format!("tune.rc_loop_{k}"));
            let got = match (code, err, lp) {
                (Some(code), Some(e), Some(l)) => format!("{code:.0}: {:+.2} % ({:+.2} %)", e * 100.0, l * 100.0),
                _ => "n/a".into(),
            };
            let p = match (m.get(&c.name, "charge.vcap_0_v"), m.get(&c.name, "charge.vcap_63_v"), m.get(&c.name, "comparator.offset_v")) {
                (Some(v0), Some(v63), Some(vos)) => predict(v0, v63, vref, vos, bits, *s),
                _ => None,
            };
            let pred = p.map(|p| format!("{}: {:+.2} %", p.code, p.rc_err * 100.0)).unwrap_or_else(|| "n/a".into());
            let _ = write!(line, " {got} | {pred} |");
        }
        let codes = m.draws.get(&format!("tune_mc.code_{k}"));
        let mc = m.draws.get(&format!("tune_mc.rc_err_{k}")).filter(|d| !d.is_empty()).map(|d| {
            let w = worst_signed(d).unwrap_or(f64::NAN);
            let range = codes.filter(|c| !c.is_empty()).map(|c| format!(", codes {:.0} to {:.0}", c.iter().copied().fold(f64::INFINITY, f64::min), c.iter().copied().fold(f64::NEG_INFINITY, f64::max))).unwrap_or_default();
            format!("{:+.2} % over {} draws{range}", w * 100.0, d.len())
        });
        let _ = writeln!(line, " {} |", mc.unwrap_or_else(|| "n/a".into()));
        o.push_str(&line);
    }
    // what the Monte Carlo's residual is made of, draw by draw
    let spread = |key: &str| {
        let d = m.draws.get(&format!("tune_mc.{key}")).filter(|d| d.len() > 1)?;
        let n = d.len() as f64;
        let mean = d.iter().sum::<f64>() / n;
        let sigma = (d.iter().map(|x| (x - mean).powi(2)).sum::<f64>() / (n - 1.0)).sqrt();
        let (lo, hi) = (d.iter().copied().fold(f64::INFINITY, f64::min), d.iter().copied().fold(f64::NEG_INFINITY, f64::max));
        Some(format!("sigma {:.2} %, {:+.2} to {:+.2} %", sigma * 100.0, lo * 100.0, hi * 100.0))
    };
    let loops: Vec<f64> = (0..spreads(t).len()).filter_map(|k| m.draws.get(&format!("tune_mc.rc_loop_{k}"))).flatten().copied().collect();
    if let (Some(mi), Some(re), false) = (spread("mirror_err"), spread("replica_err"), loops.is_empty()) {
        let (lo, hi) = (loops.iter().copied().fold(f64::INFINITY, f64::min), loops.iter().copied().fold(f64::NEG_INFINITY, f64::max));
        let _ = writeln!(
            o,
            "\nOver the Monte Carlo's draws, what R C's residual is made of: the mirror's I2 / I1 - 1, {mi}; the replica amplifier's vr / vref - 1, {re} (each read by name, labs/lab5/README.md); the charge path's residual alone, the search's quantization with the comparator's offset and timing, {:+.2} to {:+.2} % over every setting and draw.",
            lo * 100.0,
            hi * 100.0
        );
    }
    o
}

#[cfg(test)]
mod tests {
    use super::*;

    /// The stand-in's array (tests/cases/lab5_loop/behavioural_analog.spice):
    /// C = (101 + code) units, eq. 10 met at 128.5 units: vcap after one
    /// period is vref 128.5 / (101 + code).
    fn standin(vos: f64, s: f64) -> Predicted {
        predict(0.6 * 128.5 / 101.0, 0.6 * 128.5 / 164.0, 0.6, vos, 6, s).unwrap()
    }

    #[test]
    fn the_prediction_follows_the_search_by_hand() {
        // at s = 0 the flip lies between 27 and 28: the search keeps 27
        let p = standin(0.0, 0.0);
        assert_eq!(p.code, 27);
        assert!((p.rc_err - (128.0 / 128.5 - 1.0)).abs() < 1e-12, "{p:?}");
        // -20 %: 128.5 / 0.8 - 101 = 59.6: code 59; +20 %: 6.08: code 6
        assert_eq!(standin(0.0, -0.2).code, 59);
        assert_eq!(standin(0.0, 0.2).code, 6);
        assert!((standin(0.0, 0.2).rc_err - (107.0 / 128.5 * 1.2 - 1.0)).abs() < 1e-12);
    }

    /// An offset moves the residual by about -Vos / vref, either sign: a
    /// prediction that took the offset's sign the other way, or twice, fails.
    #[test]
    fn the_offset_moves_the_residual_by_its_own_sign() {
        let base = standin(0.0, 0.0);
        let up = standin(6e-3, 0.0); // 1 % of vref: the flip a whole code lower and more
        let down = standin(-6e-3, 0.0);
        assert!(up.code < base.code && down.code > base.code, "{up:?} {base:?} {down:?}");
        assert!(up.rc_err < base.rc_err && down.rc_err > base.rc_err);
        // within one code step (0.78 %) of -Vos / vref
        assert!((up.rc_err - (-0.01 - 0.0039)).abs() < 0.008, "{up:?}");
        assert!((down.rc_err - (0.01 - 0.0039)).abs() < 0.008, "{down:?}");
    }

    #[test]
    fn codes_stop_at_the_ends_and_bad_charges_give_none() {
        // a comparator that never answers 1: code 0; always 1: the top code
        assert_eq!(standin(1.0, 0.0).code, 0);
        assert_eq!(standin(-1.0, 0.0).code, 63);
        assert!(predict(0.5, 0.6, 0.6, 0.0, 6, 0.0).is_none(), "vcap must fall with the code");
        assert!(predict(0.0, 0.6, 0.6, 0.0, 6, 0.0).is_none());
    }

    /// The largest magnitude keeps its sign, in either order; a fold that
    /// took the largest value or the smallest fails here.
    #[test]
    fn the_worst_is_the_largest_magnitude_with_its_sign() {
        assert_eq!(worst_signed(&[0.01, -0.03, 0.02]), Some(-0.03));
        assert_eq!(worst_signed(&[0.02, -0.03, 0.01]), Some(-0.03));
        assert_eq!(worst_signed(&[-0.01, 0.03, -0.02]), Some(0.03));
        assert_eq!(worst_signed(&[-0.02, 0.03, -0.01]), Some(0.03));
        assert_eq!(worst_signed(&[]), None);
    }

    #[test]
    fn spreads_are_the_sweeps_ends_included() {
        let t = crate::load_table("lab5_aft").unwrap();
        let s = spreads(&t);
        assert_eq!(s.len(), 9);
        assert!((s[0] + 0.2).abs() < 1e-12 && (s[8] - 0.2).abs() < 1e-12 && (s[4]).abs() < 1e-12, "{s:?}");
    }
}
