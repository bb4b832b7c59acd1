//! Device sizes of ota5t, from a short gm/ID (EKV inversion-coefficient)
//! calculation. `Sizing::design()` makes the sizes; `Sizing::hand_calc()`
//! evaluates the hand model on any sizing (the rounded design, a damaged one) so
//! that the numbers can be compared with the benches.
//!
//! Hand model (EKV, long channel, saturation):
//!   IC    = ID / (Ispec_sq * W/L)                 inversion coefficient
//!   gm/ID = 2 / (n UT (1 + sqrt(1 + 4 IC)))
//!   Vov   = Vgs - Vth = 2 n UT ln(exp(sqrt(IC)) - 1)
//!   gds   = ID / VA,  VA = va_per_um * L          (Early voltage grows with L)
//!
//! Assumptions (all stated here, nowhere else):
//! - n = 1.3 for both device types; UT = kT/q.
//! - Ispec_sq = 2 n muCox UT^2 per square at 27 C: nfet 0.85 uA, pfet 0.113 uA.
//!   These are effective values fitted once to the kit's tt models (combined
//!   library) at one moderate-inversion point each (nfet W/L=40/2 and pfet
//!   80/1 at 14 uA); they correspond to an effective muCox of about 490 uA/V^2
//!   (nfet) and 65 uA/V^2 (pfet) with n = 1.3. Ispec_sq scales as
//!   mu UT^2 ~ T^-1.5 T^2 = T^0.5, and the ss process takes 10 % off mu.
//! - Early voltage per um of L (Vds 0.3..0.7 V): nfet 5 V/um, pfet 30 V/um;
//!   in this kit the nfet pair sets the output conductance.
//! - Load: CL = 2 pF (spec conditions) plus 0.25 pF of parasitics at `out`
//!   (drain junctions of M2/M4, wiring, the next stage's probe).
//! - Mirror pole: C at node x = Cgs3 + Cgs4 ~ 2 * (2/3) W3 L3 Cox (the strong-
//!   inversion value, an upper bound in moderate inversion), Cox = 8.3 fF/um^2
//!   (tox 4.15 nm); the pole-zero doublet (fp, 2 fp) takes
//!   atan(f/fp) - atan(f/2fp) of phase at the unity-gain frequency.
//! - Systematic offset in unity feedback: the diode node x sits at vdd - Vsg3
//!   while `out` sits at vcm, so M1/M2 and M3/M4 see a Vds difference
//!   dV = vcm - (vdd - Vsg3): M2 sees more Vds than M1 and M4 less than M3,
//!   both pull `out` down, and the loop settles with v(out) - v(inp) about
//!   -dV / A0 (a signed figure: negative when out sits above x). Worst at ss,
//!   1.62 V, 125 C, where |Vth_p| (L = 1 um) is about 0.83 V (0.98 V at tt 27 C).
//! - Mismatch (Pelgrom, the kit's `_mm` sections, kit::models::AVT_*): each
//!   device has sigma(Vth) = AVT / sqrt(W L), so a pair has sqrt(2) AVT /
//!   sqrt(W L); input-referred sigma^2 = sigma_pair^2 + (gm3/gm1)^2 sigma_load^2.
//!   The kit scales the nfet's delvto (mismatch included) by a geometry
//!   factor, about 1.00 at these sizes; the pfet's draw is not scaled.
//! - Budgets: every binding row of specs/ota5t.toml with 20 % margin at its
//!   worst corner: GBW >= 12 MHz at ss; supply current <= 50 uA, of which the
//!   bias branch takes ibias = 10 uA and the tail mirror error up to 10 %;
//!   offset sigma <= 1.6 mV for the 30-run estimate, hand target 1.2 mV
//!   (a 30-run sigma has about 13 % spread of its own).

use serde::Serialize;

pub use crate::size::MosSize;

#[derive(Debug, Clone, PartialEq, Serialize)]
pub struct Sizing {
    /// bias current into the ibias pin, A
    pub ibias: f64,
    /// each of M1 (A) and M2 (B); fingers split over two ABBA units, so even
    pub pair: MosSize,
    /// each of M3, M4
    pub load: MosSize,
    /// M5
    pub tail: MosSize,
    /// M6 (bias diode)
    pub bias: MosSize,
    /// each pair dummy (gate, source, drain, body on vss)
    pub dummy: MosSize,
}

/// Constants of the hand model (see the module comment).
pub mod hand {
    pub const N: f64 = 1.3;
    pub const K_OVER_Q: f64 = 8.617e-5;
    pub const ISPEC_N: f64 = 0.85e-6;
    pub const ISPEC_P: f64 = 0.113e-6;
    pub const SS_MOBILITY: f64 = 0.9;
    pub const VA_N_PER_UM: f64 = 5.0;
    pub const VA_P_PER_UM: f64 = 30.0;
    pub const COX_F_PER_UM2: f64 = 8.3e-15;
    pub const C_PAR: f64 = 0.25e-12;
    pub const VTHP_SS_HOT: f64 = 0.83;
    pub const VTHP_TT: f64 = 0.98;
    pub const KIT_MM_GEOMETRY: f64 = 1.0;

    /// The spec rows (specs/ota5t.toml) and their conditions.
    pub const CLOAD: f64 = 2e-12;
    pub const VCM: f64 = 0.9;
    /// the ss corner's supply, where the systematic offset is worst
    pub const VDD_SS: f64 = 1.62;
    pub const GBW_MIN: f64 = 10e6;
    pub const GAIN_MIN_DB: f64 = 30.0;
    pub const PM_MIN: f64 = 60.0;
    pub const OFFSET_MAX: f64 = 3e-3;
    pub const SIGMA_MAX: f64 = 2e-3;
    pub const IDD_MAX: f64 = 60e-6;
    /// 20 % margin on every row at its worst corner
    pub const MARGIN: f64 = 1.2;

    /// Design choices (inversion levels, lengths, finger counts).
    pub const IC_PAIR: f64 = 0.85;
    pub const L_PAIR: f64 = 2.0;
    pub const NF_PAIR: u32 = 8;
    pub const IC_LOAD: f64 = 1.7;
    pub const NF_LOAD: u32 = 8;
    pub const IC_TAIL: f64 = 4.0;
    pub const L_TAIL: f64 = 2.0;
    pub const NF_BIAS: u32 = 2;
    pub const NF_DUMMY: u32 = 2;
    /// hand target for the offset sigma, V (see the budgets above)
    pub const SIGMA_TARGET: f64 = 1.2e-3;

    pub fn ut(temp_c: f64) -> f64 {
        K_OVER_Q * (temp_c + 273.15)
    }
    /// Ispec per square at a temperature, ss process or not.
    pub fn ispec(nfet: bool, temp_c: f64, slow: bool) -> f64 {
        let base = if nfet { ISPEC_N } else { ISPEC_P };
        let t = ((temp_c + 273.15) / 300.15).sqrt();
        base * t * if slow { SS_MOBILITY } else { 1.0 }
    }
    pub fn gm_over_id(ic: f64, temp_c: f64) -> f64 {
        2.0 / (N * ut(temp_c) * (1.0 + (1.0 + 4.0 * ic).sqrt()))
    }
    pub fn vov(ic: f64, temp_c: f64) -> f64 {
        2.0 * N * ut(temp_c) * (ic.sqrt().exp() - 1.0).ln()
    }
}

/// The hand model's figures for one sizing (SI units).
#[derive(Debug, Clone, Serialize)]
pub struct HandCalc {
    /// tail current, current per pair device, supply current incl. bias
    pub i_tail: f64,
    pub id1: f64,
    pub idd: f64,
    pub ic_pair_tt: f64,
    pub ic_load_tt: f64,
    pub ic_tail_tt: f64,
    pub gm1_tt: f64,
    pub gm1_ss: f64,
    pub gm3_tt: f64,
    pub gm3_over_gm1: f64,
    pub a0_tt: f64,
    pub a0_db_tt: f64,
    pub a0_ss: f64,
    pub gbw_tt: f64,
    pub gbw_ss: f64,
    pub c_x: f64,
    pub f_mirror_tt: f64,
    pub pm_tt_deg: f64,
    pub vsg3_ss: f64,
    pub offset_sys_ss: f64,
    pub sigma_pair: f64,
    pub sigma_load: f64,
    pub sigma_total: f64,
    /// M1 two fingers narrower: the extra input offset, tt
    pub offset_two_short_tt: f64,
    pub gate_area_um2: f64,
}

/// Round a width per finger to the nearest 0.5 um (always on the 5 nm grid).
fn round_w(w: f64) -> f64 {
    ((w * 2.0).round() / 2.0).max(0.5)
}
/// Round a length up to 0.5 um.
fn round_l_up(l: f64) -> f64 {
    ((l * 2.0 - 1e-9).ceil() / 2.0).max(0.5)
}

impl Sizing {
    /// The gm/ID design; see the module comment for every assumption.
    pub fn design() -> Sizing {
        use hand::*;
        let ibias = 10e-6;
        // Current budget: ibias (1 + k) with 10 % mirror error and 20 % margin
        // must stay under the supply-current limit -> k = 3, tail 30 uA.
        let k = ((IDD_MAX / (MARGIN * 1.1) - ibias) / ibias).floor().max(1.0) as u32;
        let i_tail = ibias * k as f64;
        let id1 = i_tail / 2.0;

        // Pair: moderate inversion (gm/ID within ~35 % of the weak-inversion
        // ceiling, Cgs modest); L = 2 um for the intrinsic gain that the
        // systematic offset needs (nfet VA ~ 10 V there).
        let wl1 = id1 / (IC_PAIR * ispec(true, 27.0, false));
        let pair = MosSize { w_um: round_w(wl1 * L_PAIR / NF_PAIR as f64), l_um: L_PAIR, fingers: NF_PAIR };

        // Load: moderate inversion (low Vsg: less dVds at the diode, so less
        // systematic offset; a high mirror pole). Its length comes from the
        // mismatch budget: the pair's share first, the rest for the load.
        let g_geo = KIT_MM_GEOMETRY;
        let s_pair = 2f64.sqrt() * kit::models::AVT_NFET * g_geo / (pair.area()).sqrt();
        let s_load_max = (SIGMA_TARGET.powi(2) - s_pair.powi(2)).max(1e-12).sqrt();
        let gm_ratio = gm_over_id(IC_LOAD, 27.0) / gm_over_id(IC_PAIR, 27.0);
        // sigma_load input-referred = gm_ratio * sqrt2 AVT_P g / sqrt(W L) <= s_load_max
        let area3_min = (gm_ratio * 2f64.sqrt() * kit::models::AVT_PFET * g_geo / s_load_max).powi(2);
        let wl3 = id1 / (IC_LOAD * ispec(false, 27.0, false));
        let l3 = round_l_up((area3_min / wl3).sqrt());
        let load = MosSize { w_um: round_w(wl3 * l3 / NF_LOAD as f64), l_um: l3, fingers: NF_LOAD };

        // Tail M5 and bias diode M6: a k:1 mirror of equal fingers, strong
        // inversion for a good copy, the same L.
        let wl5 = i_tail / (IC_TAIL * ispec(true, 27.0, false));
        let nf5 = NF_BIAS * k;
        let w5 = round_w(wl5 * L_TAIL / nf5 as f64);
        let tail = MosSize { w_um: w5, l_um: L_TAIL, fingers: nf5 };
        let bias = MosSize { w_um: w5, l_um: L_TAIL, fingers: NF_BIAS };
        let dummy = MosSize { w_um: pair.w_um, l_um: pair.l_um, fingers: NF_DUMMY };
        Sizing { ibias, pair, load, tail, bias, dummy }
    }

    /// M1 two fingers narrower than M2 (the case the requirements ask to catch): the pair size of M1.
    pub fn pair_two_fingers_short(&self) -> MosSize {
        MosSize { fingers: self.pair.fingers.saturating_sub(2).max(1), ..self.pair }
    }

    /// Evaluate the hand model on these sizes.
    pub fn hand_calc(&self) -> HandCalc {
        use hand::*;
        let k = self.tail.w_over_l() / self.bias.w_over_l();
        let i_tail = self.ibias * k;
        let id1 = i_tail / 2.0;
        let idd = self.ibias + i_tail;
        let ic1 = |t: f64, slow: bool| id1 / (ispec(true, t, slow) * self.pair.w_over_l());
        let ic3 = |t: f64, slow: bool| id1 / (ispec(false, t, slow) * self.load.w_over_l());
        let ic5 = i_tail / (ispec(true, 27.0, false) * self.tail.w_over_l());
        let gm1_tt = gm_over_id(ic1(27.0, false), 27.0) * id1;
        let gm1_ss = gm_over_id(ic1(125.0, true), 125.0) * id1;
        let gm3_tt = gm_over_id(ic3(27.0, false), 27.0) * id1;
        let gds = id1 / (VA_N_PER_UM * self.pair.l_um) + id1 / (VA_P_PER_UM * self.load.l_um);
        let a0_tt = gm1_tt / gds;
        let a0_ss = gm1_ss / gds;
        let cl = CLOAD + C_PAR;
        let gbw_tt = gm1_tt / (2.0 * std::f64::consts::PI * cl);
        let gbw_ss = gm1_ss / (2.0 * std::f64::consts::PI * cl);
        let c_x = 2.0 * (2.0 / 3.0) * self.load.area() * COX_F_PER_UM2;
        let f_mirror_tt = gm3_tt / (2.0 * std::f64::consts::PI * c_x);
        let x = gbw_tt / f_mirror_tt;
        let pm_tt_deg = 90.0 - (x.atan() - (x / 2.0).atan()).to_degrees();
        let vsg3_ss = VTHP_SS_HOT + vov(ic3(125.0, true), 125.0);
        let dv_ss = VCM - (VDD_SS - vsg3_ss);
        let offset_sys_ss = -dv_ss / a0_ss;
        let g_geo = KIT_MM_GEOMETRY;
        let sigma_pair = 2f64.sqrt() * kit::models::AVT_NFET * g_geo / self.pair.area().sqrt();
        let sigma_load_dev = 2f64.sqrt() * kit::models::AVT_PFET * g_geo / self.load.area().sqrt();
        let sigma_load = gm3_tt / gm1_tt * sigma_load_dev;
        let sigma_total = (sigma_pair.powi(2) + sigma_load.powi(2)).sqrt();
        // dVgs/dln(W) = -ID/gm at fixed current (EKV)
        let short = self.pair_two_fingers_short();
        let offset_two_short_tt = (id1 / gm1_tt) * (self.pair.total_w() / short.total_w()).ln();
        let gate_area_um2 = 2.0 * self.pair.area()
            + 2.0 * self.load.area()
            + self.tail.area()
            + self.bias.area()
            + 2.0 * self.dummy.area();
        HandCalc {
            i_tail,
            id1,
            idd,
            ic_pair_tt: ic1(27.0, false),
            ic_load_tt: ic3(27.0, false),
            ic_tail_tt: ic5,
            gm1_tt,
            gm1_ss,
            gm3_tt,
            gm3_over_gm1: gm3_tt / gm1_tt,
            a0_tt,
            a0_db_tt: 20.0 * a0_tt.log10(),
            a0_ss,
            gbw_tt,
            gbw_ss,
            c_x,
            f_mirror_tt,
            pm_tt_deg,
            vsg3_ss,
            offset_sys_ss,
            sigma_pair,
            sigma_load,
            sigma_total,
            offset_two_short_tt,
            gate_area_um2,
        }
    }
}

#[cfg(test)]
mod tests {
    use super::hand::*;
    use super::*;

    fn on_grid(v_um: f64) -> bool {
        let nm = v_um * 1000.0;
        (nm / 5.0 - (nm / 5.0).round()).abs() < 1e-6
    }

    #[test]
    fn sizes_are_drawable() {
        let s = Sizing::design();
        assert_eq!(s.pair.fingers % 4, 0, "pair fingers split into two ABBA units");
        for m in [s.pair, s.load, s.tail, s.bias, s.dummy] {
            assert!(m.w_um >= 0.42 && m.l_um >= 0.15, "{m:?}");
            assert!(on_grid(m.w_um) && on_grid(m.l_um), "{m:?}");
            assert!(m.fingers >= 1);
        }
        assert_eq!(s.dummy.w_um, s.pair.w_um);
        assert_eq!(s.dummy.l_um, s.pair.l_um);
        assert_eq!(s.tail.w_um, s.bias.w_um);
        assert_eq!(s.tail.l_um, s.bias.l_um);
    }

    #[test]
    fn hand_calc_meets_every_row_with_margin() {
        let s = Sizing::design();
        let h = s.hand_calc();
        // the gm that the GBW needs, at the slow corner, with margin
        let gm_need = 2.0 * std::f64::consts::PI * GBW_MIN * MARGIN * (CLOAD + C_PAR);
        assert!(h.gm1_ss >= gm_need, "gm1 at ss {} < {}", h.gm1_ss, gm_need);
        assert!((h.gbw_ss - h.gm1_ss / (2.0 * std::f64::consts::PI * (CLOAD + C_PAR))).abs() < 1.0);
        assert!(h.gbw_ss >= GBW_MIN * MARGIN);
        assert!(h.a0_db_tt >= GAIN_MIN_DB + 6.0, "{}", h.a0_db_tt);
        assert!(h.pm_tt_deg >= PM_MIN * MARGIN, "{}", h.pm_tt_deg);
        assert!(h.offset_sys_ss.abs() * MARGIN <= OFFSET_MAX, "{}", h.offset_sys_ss);
        assert!(h.sigma_total <= SIGMA_TARGET * 1.0001 && h.sigma_total * MARGIN <= SIGMA_MAX, "{}", h.sigma_total);
        assert!(h.idd * MARGIN <= IDD_MAX, "{}", h.idd);
        // the inversion levels the design asked for, after rounding
        assert!((h.ic_pair_tt / IC_PAIR - 1.0).abs() < 0.15, "{}", h.ic_pair_tt);
        assert!((h.ic_load_tt / IC_LOAD - 1.0).abs() < 0.15, "{}", h.ic_load_tt);
        // a modest cell
        assert!(h.gate_area_um2 < 600.0, "{}", h.gate_area_um2);
    }

    #[test]
    fn ekv_is_self_consistent() {
        // weak inversion limit 1/(n UT), strong inversion ~ 2/Vov
        let wi = gm_over_id(1e-6, 27.0);
        assert!((wi * N * ut(27.0) - 1.0).abs() < 1e-5);
        let ic = 100.0;
        let si = gm_over_id(ic, 27.0) * vov(ic, 27.0);
        assert!((si - 2.0).abs() < 0.25, "{si}");
    }

    #[test]
    fn two_fingers_short_breaks_the_offset_row() {
        eprintln!("{:#?}\n{:#?}", Sizing::design(), Sizing::design().hand_calc());
        let s = Sizing::design();
        let h = s.hand_calc();
        let short = s.pair_two_fingers_short();
        assert_eq!(short.fingers + 2, s.pair.fingers);
        assert_eq!(short.w_um, s.pair.w_um);
        // hand estimate well past the limit (the bench check is in crates/sim)
        assert!(h.offset_two_short_tt > 2.0 * OFFSET_MAX, "{}", h.offset_two_short_tt);
    }
}
