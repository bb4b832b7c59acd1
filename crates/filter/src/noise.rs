//! The output noise of the last biquad, as the baseband LPF paper writes it
//! ("A baseband LPF for GSM, TD-SCDMA and WCDMA multi-mode transmitters",
//! section 2, eqs. 2 and 3): the noise of Ra2 and of the last op-amp (the
//! lossless integrator's, whose output is the filter's) at the output, with
//! ideal op-amps.
//!
//! Half circuit, each op-amp's summing node at its input noise: the lossy
//! integrator's node sums Rin, RQ || CQ and Rb; the lossless one's sums Ra
//! and CI. With CQ = CI = C these are the paper's equations; the lossy and
//! lossless capacitors are kept apart so that a filter whose two capacitors
//! differ is held to its own values:
//!
//!   eq. 2  Vo/VRa = (s RQ CQ + 1) / D(s)
//!   eq. 3  Vo/Vop = (s^2 Ra RQ CQ CI + s (Ra CI + RQ CQ) + 1) / D(s)
//!   D(s)  = s^2 Ra RQ CQ CI + s Ra CI + RQ / Rb
//!
//! Fully differential: a source on one side's Ra is half differential, so
//! each of the two Ra's adds |eq. 2|^2 4kT Ra to the differential output's
//! power (the paper's sqrt 2); Vop is the op-amp's differential input noise
//! (lab 1's noise bench), carried by eq. 3 as it stands.

use crate::C64;
use std::f64::consts::PI;

/// Boltzmann's constant, J/K.
pub const K_B: f64 = 1.380649e-23;

/// The last biquad's elements as eqs. 2 and 3 take them (ohm, farad; one
/// side's).
#[derive(Debug, Clone, Copy, PartialEq, serde::Serialize, serde::Deserialize)]
pub struct LastBiquad {
    /// its input resistor (eqs. 2 and 3 do not take it; the one-pole
    /// forms below do: it loads the first op-amp's summing node)
    pub rin: f64,
    pub ra: f64,
    pub rb: f64,
    pub rq: f64,
    /// across the first (lossy) op-amp
    pub cq: f64,
    /// across the second (lossless) op-amp, the last one
    pub ci: f64,
}

impl LastBiquad {
    fn s(f: f64) -> C64 {
        C64::new(0.0, 2.0 * PI * f)
    }
    fn den(&self, s: C64) -> C64 {
        s * s * (self.ra * self.rq * self.cq * self.ci) + s * (self.ra * self.ci) + self.rq / self.rb
    }
    /// eq. 2's transfer (one side's Ra to the differential output), V/V
    pub fn eq2(&self, f: f64) -> C64 {
        let s = Self::s(f);
        (s * (self.rq * self.cq) + 1.0) / self.den(s)
    }
    /// eq. 3's transfer (the last op-amp's input noise to the output), V/V
    pub fn eq3(&self, f: f64) -> C64 {
        let s = Self::s(f);
        (s * s * (self.ra * self.rq * self.cq * self.ci) + s * (self.ra * self.ci + self.rq * self.cq) + 1.0) / self.den(s)
    }
    /// Eqs. 2 and 3 with one-pole op-amps (A = 2 pi gbw / s) in both
    /// integrators, as `TowThomas::h` takes them: each summing node sits at
    /// -Vout / A, so D(s) becomes d1 d2 + Ga Gb with
    /// d1 = s CI + a (Ga + s CI), d2 = GQ + s CQ + a (Gin + Gb + GQ + s CQ),
    /// a = 1/A, and the two transfers Ga d2 / D and (Ga + s CI) d2 / D
    /// (with a = 0, eqs. 2 and 3). Not the paper's: what is left of the
    /// difference between them and .noise once the OTA's finite
    /// gain-bandwidth product is in.
    fn gbw_parts(&self, f: f64, gbw: f64) -> (C64, C64, C64) {
        let s = Self::s(f);
        let a = s * (1.0 / (2.0 * PI * gbw));
        let (gin, ga, gb, gq) = (1.0 / self.rin, 1.0 / self.ra, 1.0 / self.rb, 1.0 / self.rq);
        let sci = s * self.ci;
        let scq = s * self.cq;
        let d1 = sci + a * (sci + ga);
        let d2 = scq + gq + a * (scq + gin + gb + gq);
        (d2, d1 * d2 + ga * gb, sci + ga)
    }
    pub fn eq2_gbw(&self, f: f64, gbw: f64) -> C64 {
        let (d2, den, _) = self.gbw_parts(f, gbw);
        d2 * (1.0 / self.ra) / den
    }
    pub fn eq3_gbw(&self, f: f64, gbw: f64) -> C64 {
        let (d2, den, n) = self.gbw_parts(f, gbw);
        n * d2 / den
    }

    /// eq. 2 as output noise power, V^2/Hz: both sides' Ra at temp_c
    pub fn ra_noise_v2(&self, f: f64, temp_c: f64) -> f64 {
        2.0 * self.eq2(f).abs().powi(2) * 4.0 * K_B * (temp_c + 273.15) * self.ra
    }
    /// eq. 3 as output noise power, V^2/Hz, for an input noise `vn2` (V^2/Hz)
    pub fn op_noise_v2(&self, f: f64, vn2: f64) -> f64 {
        self.eq3(f).abs().powi(2) * vn2
    }
}

/// An op-amp's differential input noise as lab 1's noise bench gives it:
/// white plus flicker, S(f) = th^2 + fl^2 (1 MHz / f)^ef (fl the flicker
/// part at 1 MHz, ef its exponent fitted on 10 kHz, 100 kHz and 1 MHz).
#[derive(Debug, Clone, Copy, PartialEq, serde::Serialize, serde::Deserialize)]
pub struct InputNoise {
    pub thermal_v_rthz: f64,
    pub flicker_v_rthz_1mhz: f64,
    pub flicker_ef: f64,
    /// its gain-bandwidth product (A0 p1, lab 1's ac_ol bench), Hz, for the
    /// one-pole forms; `None` where it was not measured
    #[serde(default)]
    pub gbw_hz: Option<f64>,
}

impl InputNoise {
    pub fn v2(&self, f: f64) -> f64 {
        self.thermal_v_rthz.powi(2) + self.flicker_v_rthz_1mhz.powi(2) * (1e6 / f).powf(self.flicker_ef)
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::TowThomas;

    /// The equations are the half circuit's: at DC eq. 2 is Rb/RQ and eq. 3
    /// is Rb/RQ (the DC noise gain of `dc_noise_gains`' second OTA); far
    /// above f0 eq. 2 falls as 1/(s Ra CI) and eq. 3 goes to 1; the
    /// denominator's roots are the biquad's f0 and Q.
    #[test]
    fn limits_and_poles() {
        let t = TowThomas { rin: 20e3, ra: 20e3, rb: 16e3, rq: 40e3, c: 2e-12 };
        let b = LastBiquad { rin: t.rin, ra: t.ra, rb: t.rb, rq: t.rq, cq: t.c, ci: t.c };
        assert!((b.eq2(1e-3).abs() - t.rb / t.rq).abs() < 1e-9);
        assert!((b.eq3(1e-3).abs() - t.rb / t.rq).abs() < 1e-9);
        let f = 1e4 * t.f0();
        assert!((b.eq2(f).abs() * 2.0 * PI * f * t.ra * t.c - 1.0).abs() < 1e-3);
        assert!((b.eq3(f).abs() - 1.0).abs() < 1e-3);
        // D(s) / (Ra RQ C^2) = s^2 + s w0/Q + w0^2
        let w0 = 2.0 * PI * t.f0();
        assert!(((t.rq / t.rb) / (t.ra * t.rq * t.c * t.c) - w0 * w0).abs() < 1e-6 * w0 * w0);
        assert!(((t.ra * t.c) / (t.ra * t.rq * t.c * t.c) - w0 / t.q()).abs() < 1e-6 * w0);
        // both sides' Ra: twice one side's power
        let kt4 = 4.0 * K_B * 300.15 * t.ra;
        assert!((b.ra_noise_v2(1e5, 27.0) / (b.eq2(1e5).abs().powi(2) * kt4) - 2.0).abs() < 1e-12);
        // the one-pole forms: the paper's for a fast op-amp; their poles are
        // TowThomas's with the same op-amp
        for f in [1e3, 1e6, 2.0 * t.f0()] {
            assert!((b.eq2_gbw(f, 1e15) - b.eq2(f)).abs() < 1e-6 * b.eq2(f).abs());
            assert!((b.eq3_gbw(f, 1e15) - b.eq3(f)).abs() < 1e-6 * b.eq3(f).abs());
        }
        let p = t.pole(Some(50e6));
        let (d2, den, _) = b.gbw_parts(0.0, 50e6);
        let _ = d2;
        let s = p;
        let a = s * (1.0 / (2.0 * PI * 50e6));
        let (gin, ga, gb, gq) = (1.0 / t.rin, 1.0 / t.ra, 1.0 / t.rb, 1.0 / t.rq);
        let d = (s * t.c + a * (s * t.c + ga)) * (s * t.c + gq + a * (s * t.c + gin + gb + gq)) + ga * gb;
        assert!(d.abs() < 1e-9 * (ga * gb) && den.abs() > 0.0);
    }

    #[test]
    fn input_noise_is_white_plus_flicker() {
        let n = InputNoise { thermal_v_rthz: 8e-9, flicker_v_rthz_1mhz: 4e-9, flicker_ef: 1.0, gbw_hz: None };
        assert!((n.v2(1e6) - 80e-18).abs() < 1e-24);
        assert!((n.v2(1e5) - (64e-18 + 160e-18)).abs() < 1e-24);
    }
}
