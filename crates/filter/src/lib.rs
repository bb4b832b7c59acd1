//! Lab 2's synthesis, in the order a student works it:
//!
//! 1. `Prototype`: the 4th-order 0.1 dB Chebyshev low-pass. The ripple sets
//!    epsilon, epsilon and the order set the poles, and each conjugate pair
//!    is one second-order section of natural frequency w0 and quality Q.
//!    Frequencies are normalized to the ripple edge: the cut-off `fc` of
//!    this project (and of the baseband LPF paper's 0.3 to 3.6 MHz settings, section 6) is the edge
//!    of the ripple band, where the response comes back to its DC level
//!    (the Chebyshev band edge). It is not the -3 dB point, which lies
//!    `f3db_over_fc()` = 1.2131 times higher: the rows that grade a cut-off
//!    compare the measured -3 dB frequency with 1.2131 fc, a level a bench
//!    can find without knowing where the ripple ends.
//! 2. `TowThomas`: one fully differential Tow-Thomas biquad. Its elements
//!    carry the names of the baseband LPF paper (section 2, Fig. 1 and
//!    eqs. 2 and 3): `ra` from the first op-amp's output into the second
//!    (the lossless integrator), `rb` from the second op-amp's output back
//!    into the first, `rq` across the first op-amp's capacitor (the lossy
//!    integrator), `c` each integrator's capacitor. The text does not name
//!    the input resistor (lab 4's gain array); here it is `rin`. Then
//!    w0 = 1 / (C sqrt(Ra Rb)) (Ra, Rb and C set f0), Q = RQ / sqrt(Ra Rb)
//!    (RQ sets Q) and the DC gain is Rb / Rin (Rin sets the gain: 0 dB is
//!    Rin = Rb). The denominator written out is the baseband LPF paper's eq. 2's,
//!    s^2 Ra RQ C^2 + s Ra C + RQ / Rb.
//! 3. `Counts`: each element in whole units of kit devices: res_high_po of
//!    one width (1.41 um) in series units, cap_mim_m3_1 units in parallel.
//!    `UNIT` gives their values at tt, 27 C by the kit's formulas.
//! 4. `settings()`: the twelve cut-off settings, 0.3 to 3.6 MHz. As in the
//!    baseband LPF paper (section 3, Fig. 5) only the capacitors change with the setting (lab 3's array);
//!    the resistors are those of the 3.6 MHz design.
//! 5. `predistort`: with a one-pole OTA (A = wt / s) each integrator lags,
//!    the high-Q section's Q rises (about 2 Q f0 / GBW) and f0 falls; the
//!    design values of f0 and Q are moved so that the pole the biquad
//!    realizes with that OTA is the prototype's (the table's hand analysis
//!    asks for it at 3.6 MHz, where the baseband LPF paper's eq. 7 error is largest).

use std::f64::consts::PI;

mod cx;
pub mod noise;
pub use cx::C64;

/// The cut-off settings of the baseband LPF paper and the requirements (lab 3's sweep):
/// 0.3 to 3.6 MHz in 0.3 MHz steps, Hz.
pub fn settings() -> Vec<f64> {
    (1..=12).map(|k| 0.3e6 * k as f64).collect()
}

/// The table's setting: 3.6 MHz, where the OTA costs most.
pub const FC_REF: f64 = 3.6e6;

/// One second-order section: natural frequency over the ripple edge and Q.
#[derive(Debug, Clone, Copy, PartialEq, serde::Serialize)]
pub struct Section {
    pub w0: f64,
    pub q: f64,
}

/// The Chebyshev low-pass prototype, ripple edge at w = 1.
#[derive(Debug, Clone, serde::Serialize)]
pub struct Prototype {
    pub order: usize,
    pub ripple_db: f64,
    /// epsilon: the ripple is 10 log10(1 + eps^2) dB
    pub eps: f64,
    /// the poles in the upper half plane, k = 1 .. N/2
    pub poles: Vec<C64>,
    /// one section per pole pair, in the cascade's order: low Q first (the
    /// high-Q section's peak then never reaches the node between them)
    pub sections: Vec<Section>,
}

impl Prototype {
    /// An even order: every section is a conjugate pair.
    pub fn chebyshev(order: usize, ripple_db: f64) -> Prototype {
        assert!(order >= 2 && order % 2 == 0, "an even order: two Tow-Thomas biquads make the 4th");
        let n = order as f64;
        let eps = (10f64.powf(ripple_db / 10.0) - 1.0).sqrt();
        let a = (1.0 / eps).asinh() / n;
        let poles: Vec<C64> = (1..=order / 2)
            .map(|k| {
                let th = (2 * k - 1) as f64 * PI / (2.0 * n);
                C64::new(-a.sinh() * th.sin(), a.cosh() * th.cos())
            })
            .collect();
        let mut sections: Vec<Section> = poles.iter().map(|p| Section { w0: p.abs(), q: p.abs() / (-2.0 * p.re) }).collect();
        sections.sort_by(|x, y| x.q.total_cmp(&y.q));
        Prototype { order, ripple_db, eps, poles, sections }
    }

    /// The lab's filter: 4th order, 0.1 dB.
    pub fn lab2() -> Prototype {
        Prototype::chebyshev(4, 0.1)
    }

    /// The -3 dB frequency over the ripple edge: cosh(acosh(1/eps) / N)
    /// (for 0.1 dB this is 1/eps > 1, so the acosh exists).
    pub fn f3db_over_fc(&self) -> f64 {
        ((1.0 / self.eps).acosh() / self.order as f64).cosh()
    }

    /// The level of the -3 dB point against the DC gain, dB: 3 dB under
    /// the passband's peak, 10 log10((1 + eps^2) / 2) (-2.9103 dB for
    /// 0.1 dB): where a bench reads the -3 dB frequency, relative to the DC
    /// gain it measures.
    pub fn f3db_level_db(&self) -> f64 {
        10.0 * ((1.0 + self.eps * self.eps) / 2.0).log10()
    }

    /// H(s) of the cascade, s normalized to the ripple edge, each section
    /// of unity DC gain (so the DC gain is 1 and the peaks 1 + ripple).
    pub fn h(&self, s: C64) -> C64 {
        self.sections.iter().fold(C64::new(1.0, 0.0), |acc, x| acc * (C64::new(x.w0 * x.w0, 0.0) / (s * s + s * (x.w0 / x.q) + x.w0 * x.w0)))
    }

    /// |H(j x)| in dB, x = f / fc.
    pub fn gain_db(&self, x: f64) -> f64 {
        20.0 * self.h(C64::new(0.0, x)).abs().log10()
    }

    /// The closed form: |H(jx)|^2 = (1 + eps^2) / (1 + eps^2 T_N(x)^2) for
    /// an even order normalized to unity DC gain, T_N the Chebyshev
    /// polynomial (cos(N acos x) in the band, cosh(N acosh x) beyond).
    pub fn closed_form_gain_db(&self, x: f64) -> f64 {
        let n = self.order as f64;
        let t = if x.abs() <= 1.0 { (n * x.acos()).cos() } else { (n * x.acosh()).cosh() };
        let e2 = self.eps * self.eps;
        10.0 * ((1.0 + e2) / (1.0 + e2 * t * t)).log10()
    }
}

/// One fully differential Tow-Thomas biquad (each element per side; the
/// two sides are equal), ohm and farad.
#[derive(Debug, Clone, Copy, PartialEq, serde::Serialize)]
pub struct TowThomas {
    pub rin: f64,
    pub ra: f64,
    pub rb: f64,
    pub rq: f64,
    pub c: f64,
}

impl TowThomas {
    /// The elements of an ideal biquad of this f0 (Hz), Q and DC gain with
    /// Ra = Rb = r.
    pub fn of(f0: f64, q: f64, gain: f64, r: f64) -> TowThomas {
        TowThomas { rin: r / gain, ra: r, rb: r, rq: q * r, c: 1.0 / (2.0 * PI * f0 * r) }
    }
    pub fn f0(&self) -> f64 {
        1.0 / (2.0 * PI * self.c * (self.ra * self.rb).sqrt())
    }
    pub fn q(&self) -> f64 {
        self.rq / (self.ra * self.rb).sqrt()
    }
    pub fn gain(&self) -> f64 {
        self.rb / self.rin
    }

    /// Vout / Vin at s (rad/s) with both op-amps one-pole, A(s) = wt / s
    /// (`gbw` in Hz; `None`: ideal). Nodal analysis of the half circuit,
    /// each op-amp's summing node at -Vout / A:
    ///   H = Gin Ga / (Ga Gb + [sC + a (Ga + sC)] [GQ + sC + a (Gin + Gb + GQ + sC)]),
    /// a = 1 / A. With a = 0 it is the baseband LPF paper's eq. 2 denominator.
    pub fn h(&self, s: C64, gbw: Option<f64>) -> C64 {
        C64::new(1.0 / (self.rin * self.ra), 0.0) / self.den(s, gbw)
    }

    /// The denominator of `h` (its zeros are the biquad's poles).
    fn den(&self, s: C64, gbw: Option<f64>) -> C64 {
        let (gin, ga, gb, gq, c) = (1.0 / self.rin, 1.0 / self.ra, 1.0 / self.rb, 1.0 / self.rq, self.c);
        let a = match gbw {
            Some(f) => s / (2.0 * PI * f),
            None => C64::new(0.0, 0.0),
        };
        let sc = s * c;
        let d1 = sc + a * (sc + ga);
        let d2 = sc + gq + a * (sc + gin + gb + gq);
        d1 * d2 + ga * gb
    }

    /// The pole in the upper half plane near the ideal one, rad/s: Newton
    /// on the denominator from the ideal pole (the OTA's extra poles lie
    /// near its GBW, far away).
    pub fn pole(&self, gbw: Option<f64>) -> C64 {
        let w0 = 2.0 * PI * self.f0();
        let q = self.q();
        let mut s = C64::new(-w0 / (2.0 * q), w0 * (1.0 - 1.0 / (4.0 * q * q)).max(1e-6).sqrt());
        for _ in 0..200 {
            let f = self.den(s, gbw);
            let h = C64::new(w0 * 1e-6, 0.0);
            let df = (self.den(s + h, gbw) - self.den(s - h, gbw)) / (h * 2.0);
            let mut step = f / df;
            // damped: never more than a tenth of w0 at once, so that Newton
            // stays on the pole it starts from
            if step.abs() > 0.1 * w0 {
                step = step * (0.1 * w0 / step.abs());
            }
            s = s - step;
            if step.abs() < 1e-12 * w0 {
                break;
            }
        }
        s
    }

    /// The (f0 Hz, Q) of `pole`.
    pub fn realized(&self, gbw: Option<f64>) -> (f64, f64) {
        let p = self.pole(gbw);
        (p.abs() / (2.0 * PI), p.abs() / (-2.0 * p.re))
    }
}

/// The design values of (f0, Q) that a biquad with one-pole OTAs of `gbw`
/// realizes as (f0, q): fixed-point on the two ratios (each step moves the
/// design by what the realized pole misses; converges in a few steps while
/// f0 stays far below the GBW). The pole depends on the element ratios
/// and RC only (every R times k and C over k leaves H as it is).
pub fn predistort(f0: f64, q: f64, gbw: f64) -> (f64, f64) {
    let (mut fd, mut qd) = (f0, q);
    for _ in 0..200 {
        let (fr, qr) = TowThomas::of(fd, qd, 1.0, 1e4).realized(Some(gbw));
        let (ef, eq) = (f0 / fr, q / qr);
        fd *= ef;
        qd *= eq;
        if (ef - 1.0).abs() < 1e-12 && (eq - 1.0).abs() < 1e-12 {
            break;
        }
    }
    (fd, qd)
}

/// The kit units every element is made of.
#[derive(Debug, Clone, Copy, PartialEq, serde::Serialize)]
pub struct Units {
    /// res_high_po width (one of the kit's fixed widths) and unit length, um
    pub res_w_um: f64,
    pub res_l_um: f64,
    /// cap_mim_m3_1 unit, um
    pub cap_w_um: f64,
    pub cap_l_um: f64,
}

/// 1.41 x 3.5 um res_high_po units (about 1.05 kohm: a resistor is 12 to
/// 40 of them, so Q = n_q / sqrt(n_a n_b) lands within a few tenths of a
/// per cent on whole units; each unit's mismatch is about 1.3 % (kit
/// Pelgrom, body and heads), a 20-unit resistor's 0.3 %); 5 x 5 um MIM units (53 fF, lab 3's unit:
/// the 3.6 MHz capacitors are 25 to 60 of them).
pub const UNIT: Units = Units { res_w_um: 1.41, res_l_um: 3.5, cap_w_um: 5.0, cap_l_um: 5.0 };

impl Units {
    /// One resistor unit at tt, 27 C (kit formulas), ohm.
    pub fn r(&self) -> f64 {
        kit::models::res_high_po_ohms(self.res_w_um, self.res_l_um)
    }
    /// One capacitor unit at tt (kit formulas), F.
    pub fn c(&self) -> f64 {
        kit::models::mim_farads(self.cap_w_um, self.cap_l_um)
    }
    /// The RC product of one unit each at a corner and temperature, s (the
    /// corner's own time constant, which lab 5 tunes out).
    pub fn rc_at(&self, p: kit::Process, temp_c: f64) -> f64 {
        self.rc_with(p, p, temp_c)
    }
    /// The same with the fets of one corner (the resistors' poly CD) and
    /// the passives of another.
    pub fn rc_with(&self, fets: kit::Process, p: kit::Process, temp_c: f64) -> f64 {
        kit::models::res_high_po_ohms_with(fets, p, self.res_w_um, self.res_l_um, temp_c) * kit::models::mim_farads_at(p, self.cap_w_um, self.cap_l_um)
    }
}

/// A biquad in whole units: series resistor units and parallel MIM units.
#[derive(Debug, Clone, Copy, PartialEq, Eq, serde::Serialize)]
pub struct Counts {
    pub n_in: u32,
    pub n_a: u32,
    pub n_b: u32,
    pub n_q: u32,
    pub m_c: u32,
}

impl Counts {
    pub fn values(&self, u: &Units) -> TowThomas {
        let r = u.r();
        TowThomas { rin: self.n_in as f64 * r, ra: self.n_a as f64 * r, rb: self.n_b as f64 * r, rq: self.n_q as f64 * r, c: self.m_c as f64 * u.c() }
    }
}

/// One biquad of a design: what the prototype asks, what was designed for
/// (pre-distorted or not) and the whole units that realize it.
#[derive(Debug, Clone, Copy, PartialEq, serde::Serialize)]
pub struct Biquad {
    /// the prototype's section at this setting: f0 Hz, Q
    pub f0: f64,
    pub q: f64,
    /// the design values (f0, Q) after pre-distortion (equal to the above
    /// for an ideal op-amp)
    pub f0_design: f64,
    pub q_design: f64,
    pub counts: Counts,
}

impl Biquad {
    pub fn elements(&self) -> TowThomas {
        self.counts.values(&UNIT)
    }
    /// The rounding's error: the units' (f0, Q) against the design values,
    /// relative.
    pub fn rounding(&self) -> (f64, f64) {
        let t = self.elements();
        (t.f0() / self.f0_design - 1.0, t.q() / self.q_design - 1.0)
    }
}

/// Two biquads at one cut-off setting.
#[derive(Debug, Clone, PartialEq, serde::Serialize)]
pub struct Design {
    pub fc: f64,
    /// the OTA's GBW the design was pre-distorted for, Hz
    pub gbw: Option<f64>,
    pub biquads: [Biquad; 2],
}

/// The resistor chains (n_a, n_b; n_in = n_b for 0 dB) of each biquad,
/// fixed for every setting: searched over 12 to 24 units each (13 to
/// 25 kohm: higher would leave fewer capacitor units, lower more current
/// in the OTAs' outputs) for the smallest worst rounding error of f0 and Q
/// at the reference (pre-distorted for `gbw` at `fc`) and at every
/// setting for an ideal op-amp (only the capacitors change).
pub fn resistor_chains(fc: f64, gbw: Option<f64>) -> [(u32, u32); 2] {
    let p = Prototype::lab2();
    let mut out = [(0, 0); 2];
    for (k, s) in p.sections.iter().enumerate() {
        let mut best = (f64::INFINITY, (0, 0));
        for n_a in 12..=24u32 {
            for n_b in 12..=24u32 {
                let mut e = worst(&fit(fc, *s, gbw, (n_a, n_b)));
                for f in settings() {
                    e = e.max(worst(&fit(f, *s, None, (n_a, n_b))));
                }
                if e < best.0 - 1e-12 {
                    best = (e, (n_a, n_b));
                }
            }
        }
        out[k] = best.1;
    }
    out
}

fn worst(b: &Biquad) -> f64 {
    let (ef, eq) = b.rounding();
    ef.abs().max(eq.abs())
}

/// One section at a setting with the given resistor chains: the design
/// values, then n_q and m rounded to the nearest whole unit.
fn fit(fc: f64, s: Section, gbw: Option<f64>, (n_a, n_b): (u32, u32)) -> Biquad {
    let (f0, q) = (s.w0 * fc, s.q);
    let r_level = ((n_a * n_b) as f64).sqrt() * UNIT.r();
    let (fd, qd) = match gbw {
        Some(g) => predistort(f0, q, g),
        None => (f0, q),
    };
    let n_q = (qd * ((n_a * n_b) as f64).sqrt() / 1.0).round().max(1.0) as u32;
    let m_c = (1.0 / (2.0 * PI * fd * r_level * UNIT.c())).round().max(1.0) as u32;
    Biquad { f0, q, f0_design: fd, q_design: qd, counts: Counts { n_in: n_b, n_a, n_b, n_q, m_c } }
}

impl Design {
    /// The design at a setting with the given chains.
    pub fn at(fc: f64, gbw: Option<f64>, chains: [(u32, u32); 2]) -> Design {
        let p = Prototype::lab2();
        Design { fc, gbw, biquads: [fit(fc, p.sections[0], gbw, chains[0]), fit(fc, p.sections[1], gbw, chains[1])] }
    }

    /// The reference of lab2_biquads: 3.6 MHz, pre-distorted for the OTA's
    /// gain-bandwidth product at tt (`GBW_TT`).
    pub fn reference() -> Design {
        let chains = resistor_chains(FC_REF, Some(GBW_TT));
        Design::at(FC_REF, Some(GBW_TT), chains)
    }

    /// Every setting for an ideal op-amp, with the reference's chains (only
    /// the capacitors change; n_q is the prototype's Q on those chains).
    pub fn settings_ideal() -> Vec<Design> {
        let chains = resistor_chains(FC_REF, Some(GBW_TT));
        settings().into_iter().map(|fc| Design::at(fc, None, chains)).collect()
    }

    /// |H(j 2 pi f)| in dB of the cascade in whole units with one-pole OTAs
    /// of `gbw` (`None`: ideal).
    pub fn gain_db(&self, f: f64, gbw: Option<f64>) -> f64 {
        let s = C64::new(0.0, 2.0 * PI * f);
        let h = self.biquads.iter().fold(C64::new(1.0, 0.0), |acc, b| acc * b.elements().h(s, gbw));
        20.0 * h.abs().log10()
    }

    /// The largest |dB| difference of the whole-unit cascade (with `gbw`)
    /// from the prototype, DC to `upto` x fc (400 points per fc).
    pub fn error_db(&self, gbw: Option<f64>, upto: f64) -> f64 {
        let p = Prototype::lab2();
        let n = (400.0 * upto) as usize;
        (0..=n).map(|k| k as f64 / 400.0).map(|x| (self.gain_db(x.max(1e-6) * self.fc, gbw) - p.gain_db(x.max(1e-6))).abs()).fold(0.0, f64::max)
    }

    /// The response's figures as the table's rows take them, by the same
    /// grid as the AC bench: DC gain (dB), ripple DC..fc (max - min, dB),
    /// -3 dB frequency (Hz, `f3db_level_db` under the DC gain), attenuation at `stop` x fc.
    pub fn figures(&self, gbw: Option<f64>, stop: f64) -> Figures {
        let g0 = self.gain_db(1.0, gbw);
        let pts: Vec<f64> = (0..=1000).map(|k| self.fc * (k as f64 / 1000.0).max(1e-6)).collect();
        let gs: Vec<f64> = pts.iter().map(|f| self.gain_db(*f, gbw)).collect();
        let ripple = gs.iter().copied().fold(f64::NEG_INFINITY, f64::max) - gs.iter().copied().fold(f64::INFINITY, f64::min);
        // the -3 dB level under DC: bisection above fc (the response falls
        // monotonically there)
        let level = g0 + Prototype::lab2().f3db_level_db();
        let (mut lo, mut hi) = (self.fc, 3.0 * self.fc);
        for _ in 0..100 {
            let mid = 0.5 * (lo + hi);
            if self.gain_db(mid, gbw) > level {
                lo = mid;
            } else {
                hi = mid;
            }
        }
        Figures { dc_gain_db: g0, ripple_db: ripple, f3db_hz: 0.5 * (lo + hi), atten_db: g0 - self.gain_db(stop * self.fc, gbw) }
    }
}

/// The twelve settings for an ideal op-amp, in whole units, with the error
/// the rounding leaves (markdown; the datasheet prints it): per biquad the
/// capacitor units and the f0 and Q errors against the prototype, and the
/// largest dB difference from the prototype from DC to 2 fc.
pub fn settings_table() -> String {
    use std::fmt::Write;
    let ds = Design::settings_ideal();
    let [a, b] = ds[0].biquads.map(|x| x.counts);
    let mut o = String::new();
    let _ = writeln!(o, "Resistors, every setting (units of {} x {} um res_high_po, {:.1} ohm each at tt, 27 C): biquad 1 Rin {} Ra {} Rb {} RQ {}; biquad 2 Rin {} Ra {} Rb {} RQ {}. Capacitors in units of {} x {} um cap_mim_m3_1 ({:.2} fF each). Ideal op-amps.\n", UNIT.res_w_um, UNIT.res_l_um, UNIT.r(), a.n_in, a.n_a, a.n_b, a.n_q, b.n_in, b.n_a, b.n_b, b.n_q, UNIT.cap_w_um, UNIT.cap_l_um, UNIT.c() * 1e15);
    let _ = writeln!(o, "| fc (MHz) | C1 units | f0 err 1 | Q err 1 | C2 units | f0 err 2 | Q err 2 | largest dB off the prototype, DC to 2 fc |\n|---|---|---|---|---|---|---|---|");
    for d in &ds {
        let (e1, e2) = (d.biquads[0].rounding(), d.biquads[1].rounding());
        let _ = writeln!(o, "| {:.1} | {} | {:+.2} % | {:+.2} % | {} | {:+.2} % | {:+.2} % | {:.3} dB |", d.fc / 1e6, d.biquads[0].counts.m_c, e1.0 * 100.0, e1.1 * 100.0, d.biquads[1].counts.m_c, e2.0 * 100.0, e2.1 * 100.0, d.error_db(None, 2.0));
    }
    o
}

/// What the table's response rows measure.
#[derive(Debug, Clone, Copy, PartialEq, serde::Serialize)]
pub struct Figures {
    pub dc_gain_db: f64,
    pub ripple_db: f64,
    pub f3db_hz: f64,
    pub atten_db: f64,
}

/// Each OTA's DC noise gain to the filter's output, in the order biquad 1
/// first OTA, its second, biquad 2 first, second. At DC the capacitors
/// are open: the second OTA's summing node carries no current through Ra,
/// so its offset stands at the first OTA's output; the first OTA's node
/// then sums Rin, Rb and RQ. Output offset of a biquad:
/// v1 (1 + Rb/Rin + Rb/RQ) and v2 Rb/RQ, each carried on by the later
/// biquads' DC gain Rb/Rin.
pub fn dc_noise_gains(d: &Design) -> [f64; 4] {
    let [a, b] = d.biquads.map(|x| x.elements());
    let g2 = b.gain();
    [(1.0 + a.rb / a.rin + a.rb / a.rq) * g2, a.rb / a.rq * g2, 1.0 + b.rb / b.rin + b.rb / b.rq, b.rb / b.rq]
}

/// lab1_ota's gain-bandwidth product at tt before layout (A0 p1, the
/// figure the baseband LPF paper's eq. 7 integrator error sees; datasheets/lab1_ota.md,
/// ac_ol.gbw_product_hz, 105.7 MHz at tt, 89.1 at ss, 120.1 at ff): the
/// reference is pre-distorted for tt, and the other corners show what the
/// spread costs.
pub const GBW_TT: f64 = 105.7e6;
pub const GBW_SS: f64 = 89.1e6;
pub const GBW_FF: f64 = 120.1e6;

#[cfg(test)]
mod tests;
