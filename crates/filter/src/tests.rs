use super::*;

fn t4(x: C64) -> C64 {
    // T_4(x) = 8 x^4 - 8 x^2 + 1
    let x2 = x * x;
    x2 * x2 * 8.0 - x2 * 8.0 + C64::new(1.0, 0.0)
}

/// The poles are the closed form's: roots of 1 + eps^2 T_4(s / j)^2 = 0 to
/// 1e-9, the response they make equals the closed-form magnitude to 1e-9 dB,
/// and the sections are the table's (f0/fc 0.7893, Q 0.619; 1.1533, 2.183).
#[test]
fn poles_are_the_closed_form_chebyshev() {
    let p = Prototype::lab2();
    assert!((p.eps - (10f64.powf(0.01) - 1.0).sqrt()).abs() < 1e-15);
    for s in &p.poles {
        let x = *s / C64::new(0.0, 1.0);
        let t = t4(x);
        let v = C64::new(1.0, 0.0) + t * t * (p.eps * p.eps);
        assert!(v.abs() < 1e-9, "{s:?}: |1 + eps^2 T4^2| = {}", v.abs());
        assert!(s.re < 0.0 && s.im > 0.0);
    }
    for k in 0..=600 {
        let x = k as f64 / 200.0;
        let (a, b) = (p.gain_db(x), p.closed_form_gain_db(x));
        assert!((a - b).abs() < 1e-9, "x = {x}: {a} against {b}");
    }
    let s = &p.sections;
    assert!((s[0].w0 - 0.7893).abs() < 1e-4 && (s[0].q - 0.6188).abs() < 1e-4, "{s:?}");
    assert!((s[1].w0 - 1.1533).abs() < 1e-4 && (s[1].q - 2.1829).abs() < 1e-4, "{s:?}");
    // the ripple edge: back to the DC level; the -3 dB point (3 dB under
    // the passband's peak, 2.91 dB under DC) at 1.2131 fc
    assert!(p.gain_db(1.0).abs() < 1e-9);
    assert!((p.gain_db(p.f3db_over_fc()) - p.f3db_level_db()).abs() < 1e-9);
    assert!((p.f3db_level_db() + 2.9103).abs() < 1e-4, "{}", p.f3db_level_db());
    assert!((p.f3db_over_fc() - 1.2131).abs() < 1e-4);
    // the peaks reach the ripple, 0.1 dB, and no higher
    let peak = (0..=1000).map(|k| p.gain_db(k as f64 / 1000.0)).fold(f64::NEG_INFINITY, f64::max);
    assert!((peak - 0.1).abs() < 1e-4, "{peak}");
    // the table's stopband figures: 23.3 dB at 2 fc, 49.3 dB at 4 fc
    assert!((-p.gain_db(2.0) - 23.3).abs() < 0.05 && (-p.gain_db(4.0) - 49.3).abs() < 0.1, "{} {}", p.gain_db(2.0), p.gain_db(4.0));
}

/// The mapping: f0 from Ra, Rb and C, Q from RQ, the gain from Rin; the
/// denominator is the baseband LPF paper's eq. 2, and an ideal biquad's pole is the prototype's.
#[test]
fn tow_thomas_mapping() {
    let t = TowThomas::of(1e6, 2.0, 1.0, 1e4);
    assert!((t.f0() / 1e6 - 1.0).abs() < 1e-12 && (t.q() - 2.0).abs() < 1e-12 && (t.gain() - 1.0).abs() < 1e-12);
    // the baseband LPF paper's eq. 2 denominator s^2 Ra RQ C^2 + s Ra C + RQ/Rb against 1/h
    let u = TowThomas { rin: 9e3, ra: 11e3, rb: 13e3, rq: 23e3, c: 2e-12 };
    for w in [1e5, 1e6, 1e7] {
        let s = C64::new(0.0, w);
        let eq2 = s * s * (u.ra * u.rq * u.c * u.c) + s * (u.ra * u.c) + u.rq / u.rb;
        // H = (RQ / Rin) / eq2
        let h = C64::new(u.rq / u.rin, 0.0) / eq2;
        let d = h - u.h(s, None);
        assert!(d.abs() < 1e-12 * h.abs(), "{w}");
    }
    assert!((u.gain() - 13.0 / 9.0).abs() < 1e-12 && (u.h(C64::new(0.0, 1.0), None).abs() - 13.0 / 9.0).abs() < 1e-9);
    // pre-distortion makes the one-pole OTA's biquad realize the target
    let (fd, qd) = predistort(4.15e6, 2.183, 105.7e6);
    assert!(fd > 4.15e6 && qd < 2.183, "the design moves f0 up and Q down: {fd} {qd}");
    let (fr, qr) = TowThomas::of(fd, qd, 1.0, 2e4).realized(Some(105.7e6));
    assert!((fr / 4.15e6 - 1.0).abs() < 1e-9 && (qr / 2.183 - 1.0).abs() < 1e-9, "{fr} {qr}");
    // and without it the Q rises as the table's hand analysis says (about 2 Q f0 / GBW)
    let (_, q_raw) = TowThomas::of(4.15e6, 2.183, 1.0, 2e4).realized(Some(105.7e6));
    assert!(q_raw / 2.183 - 1.0 > 0.15 && q_raw / 2.183 - 1.0 < 0.3, "{q_raw}");
}

/// Whole units at every setting: the rounding's f0 error within 1.5 % and
/// Q within 1.2 % (`settings_table` states each), the ideal whole-unit
/// response within 0.3 dB of the prototype from DC to 2 fc (where the
/// skirt is steep, a 1 % shift of f0 is 0.2 dB), and the reference within
/// 1.2 % of its pre-distorted design values.
#[test]
fn whole_units_at_every_setting() {
    let ds = Design::settings_ideal();
    assert_eq!(ds.len(), 12);
    for d in &ds {
        for b in &d.biquads {
            let (ef, eq) = b.rounding();
            assert!(ef.abs() < 0.015 && eq.abs() < 0.012, "{} MHz: {ef} {eq}", d.fc / 1e6);
            assert_eq!(b.counts.n_in, b.counts.n_b, "0 dB: Rin = Rb");
        }
        let e = d.error_db(None, 2.0);
        assert!(e < 0.3, "{} MHz: {e} dB", d.fc / 1e6);
    }
    let r = Design::reference();
    for b in &r.biquads {
        let (ef, eq) = b.rounding();
        assert!(ef.abs() < 0.012 && eq.abs() < 0.012, "{ef} {eq}");
    }
}


/// The settings table a student reads (and the datasheet prints) names
/// every setting and both biquads.
#[test]
fn settings_table_states_each_setting() {
    let t = settings_table();
    for f in ["0.3", "1.8", "3.6"] {
        assert!(t.contains(&format!("| {f} |")), "{t}");
    }
    assert_eq!(t.lines().filter(|l| l.starts_with("| ") && l.contains(" MHz") == false && l.chars().nth(2).is_some_and(|c| c.is_ascii_digit())).count(), 12, "{t}");
}

/// The DC noise gains of the four OTAs: the table's hand analysis wrote
/// 1 + Rb/Ra = 2; with RQ in the lossy integrator's node the first OTA's
/// is 2 + 1/Q and the second's 1/Q (a biquad of Rin = Ra = Rb).
#[test]
fn dc_noise_gains_follow_the_elements() {
    let d = Design::at(FC_REF, None, [(20, 20), (20, 20)]);
    let g = dc_noise_gains(&d);
    let (q1, q2) = (d.biquads[0].elements().q(), d.biquads[1].elements().q());
    assert!((g[0] - (2.0 + 1.0 / q1)).abs() < 1e-12 && (g[1] - 1.0 / q1).abs() < 1e-12);
    assert!((g[2] - (2.0 + 1.0 / q2)).abs() < 1e-12 && (g[3] - 1.0 / q2).abs() < 1e-12);
}

/// The search's measure of a biquad's rounding is the larger magnitude of
/// its f0 and Q errors, whichever is larger and of either sign, in both
/// orders.
#[test]
fn worst_rounding_takes_the_larger_magnitude_in_either_order() {
    let b = |f0d: f64, qd: f64| Biquad { f0: 1e6, q: 1.0, f0_design: f0d, q_design: qd, counts: Counts { n_in: 10, n_a: 10, n_b: 10, n_q: 10, m_c: 10 } };
    // the units give f0 = 1 / (2 pi 10 R 10 C) and Q = 1; designs off by +-1 % and -+2 %
    let t = Counts { n_in: 10, n_a: 10, n_b: 10, n_q: 10, m_c: 10 }.values(&UNIT);
    let (f, q) = (t.f0(), t.q());
    let x = worst(&b(f / 1.01, q / 0.98));
    let y = worst(&b(f / 0.98, q / 1.01));
    assert!((x - 0.02).abs() < 1e-12 && (y - 0.02).abs() < 1e-12, "{x} {y}");
    assert!((worst(&b(f / 0.99, q / 1.02)) - 0.02).abs() < 1e-12);
}
