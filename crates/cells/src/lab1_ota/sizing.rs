//! lab1_ota's sizes, from the filter's needs, by gm/ID with the kit's own
//! tables (benches/gmid/tables, compiled in through the `gmid` crate).
//!
//! Read it top to bottom, as a lab hand-out:
//!
//! 1. What the filter needs of its op-amp.
//!    (a) GBW, from the integrator error (baseband LPF paper, section 4, eq. 7):
//!        GBW >= |Ac/delta - 1| |1 + Ac| f_c, with f_c = 3.6 MHz the highest
//!        cut-off, |Ac| = 1 the integrator's closed-loop gain at f_c, and
//!        delta = 8 % the error allowed there: 82.8 MHz. The table's 80 MHz
//!        is that bound for delta = 8.3 %; with 10 % margin the design aims
//!        at 91 MHz at the slow corner.
//!    (b) Noise, from the baseband LPF paper's eq. 8 (section 4): 8 kT gamma / gm1 (1 + gm3/gm1) <= (8 nV)^2 at
//!        1 MHz asks gm1 >= 1.4 mS for the thermal part alone (gamma of the
//!        pair from the kit sweep, about 1.9, not 2/3); sky130's flicker adds
//!        about as much again at 1 MHz, so the row needs about twice that.
//!        The design does not spend it: noise is a stretch row, and 3 mS of
//!        gm1 would take the first stage to about 400 uA and Cc to 4 pF. It
//!        spends the current on GBW per mA instead (the figure of merit), and
//!        the datasheet prints the noise it gets.
//! 2. Currents. Every nfet current source is a mirror of the bias diode MB0
//!    (20 uA into four 2 um fingers, L = 0.5): one finger is one unit of
//!    5 uA, so a current is a finger count. The second stage takes the most
//!    current: its transconductance sets the output pole p2.
//! 3. gm/ID per device, and from the table's id/W at that gm/ID and L the
//!    width, rounded to whole fingers of a stated width.
//!    - pair M1/M2: gm/ID 17 at L = 1 (moderate inversion, near the weak
//!      end: most gm per uA; L = 1 for gain and for matching area);
//!    - loads M3/M4: gm/ID 8.2 at L = 1.5 (strong inversion: small gm3/gm1 for
//!      noise and offset, the baseband LPF paper's eq. 8 and Pelgrom);
//!    - second stage M6/M7: gm/ID 10.4 at L = 0.5 (short: fT for p2; its gate
//!      is the first stage's output, C1).
//! 4. Compensation: Cc = 0.92 CL per side (pole splitting saturates near
//!    p2 = gm6/(CL + C1) once Cc is of the order of CL); gm1 sets GBW =
//!    gm1/(2 pi Cc); p2 = gm6 / (CL + C1 + CL C1/Cc); the nulling resistor
//!    puts the zero on p2: Rz = (1 + (CL + C1)/Cc + CL C1/Cc^2)/gm6 at the
//!    typical corner (Rz tracks 1/gm6 only loosely: the zero then sits
//!    within about 15 % of p2 at the other two); C1 is M6's gate capacitance,
//!    gm6/(2 pi fT6), from the table's fT, plus wiring.
//! 5. The CMFB: the outputs' mean through two 94 kOhm poly resistors
//!    (bypassed by 0.1 pF so the divider stays flat past the loop's
//!    crossing) against vcmref on an nfet pair split 7:1. The wide half
//!    (MC1) drives a pfet diode (MC3) that sets every load gate: the slow,
//!    accurate path, which also lets the circuit start (the sinks M10/M11
//!    pull the first stage's outputs down while the loads are off). The
//!    narrow half (MC2) drives small, fast mirrors (MC4, MC6, MC7) into a
//!    share of the tail (M5): the fast path that carries the loop through
//!    its crossing. CM loop crossing: f_cm = G_fast / (2 pi Cc) with G_fast
//!    the current the fast path returns to each first-stage output per volt
//!    of output common mode; the slow path adds G_slow below its pole (the
//!    load gates' capacitance on MC3): a pole-zero doublet in the loop.
//! 6. The output common mode during a large differential step (the table's
//!    vocm_slew, on the slew bench's 0.8 V step in unity follower): at the
//!    edge each gate moves 0.4 V from the common mode, and the tail follows
//!    the higher one, lifted by 0.4 V - (Vgs(I_T) - Vgs(I_T/2)) within a
//!    nanosecond. Its charge, C_T dV_T with C_T one pair device's gate
//!    capacitance (gm/(2 pi fT) from the table), comes through the on device
//!    from one first-stage node only and lands on one output as Q/Cc: half
//!    of it is common mode, C_T dV_T / (2 Cc). It is quicker than the CM
//!    loop (f_cm above), which lowers no part of its peak and removes it in
//!    a few 1/(2 pi f_cm). The CMFB must sense the outputs' mean: one output
//!    sensed alone adds Vod/2.
//!
//! Every assumption stands beside its number in `hand`; `Sizing::hand()`
//! evaluates the hand model on any sizing (the design, a damaged one) and the
//! datasheet prints it beside the benches.

use crate::size::on_grid;
pub use crate::size::{MimArray, MimSize, MosSize, ResChain, ResSize};
use kit::Process;
use serde::Serialize;

/// Assumptions and choices, each beside its number.
pub mod hand {
    /// The filter: highest cut-off, the integrator's closed-loop gain there,
    /// and the error allowed in its transfer function.
    pub const F_C_MAX: f64 = 3.6e6;
    pub const AC: f64 = 1.0;
    pub const DELTA: f64 = 0.08;

    /// The table's rows and conditions (a test holds them to specs/lab1_ota.toml).
    pub const GBW_MIN: f64 = 80e6;
    pub const GAIN_MIN_DB: f64 = 60.0;
    pub const PM_MIN: f64 = 60.0;
    pub const PM_CMFB_MIN: f64 = 45.0;
    pub const SIGMA_MAX: f64 = 1e-3;
    pub const IDD_MAX: f64 = 1.2e-3;
    pub const OFFSET_SYS_MAX: f64 = 0.5e-3;
    pub const NOISE_MAX: f64 = 8e-9;
    pub const CLOAD: f64 = 2e-12;
    pub const IBIAS: f64 = 20e-6;
    /// 10 % on every binding row at its worst corner
    pub const MARGIN: f64 = 1.1;

    /// Mirrors: nfet fingers of 2 um at L = 0.5; the bias diode has four.
    pub const W_UNIT_N: f64 = 2.0;
    pub const L_MIRROR: f64 = 0.5;
    pub const BIAS_FINGERS: u32 = 4;
    /// tail (fixed part), second-stage sinks, CMFB tail: in units of 5 uA
    pub const TAIL_FINGERS: u32 = 25;
    pub const SINK_FINGERS: u32 = 56;
    pub const CM_TAIL_FINGERS: u32 = 8;

    /// Input pair: gm/ID, L, finger width (even finger count: a 2-D
    /// common centroid in layout).
    pub const GM_ID_PAIR: f64 = 17.1;
    pub const L_PAIR: f64 = 1.0;
    pub const W_FINGER_PAIR: f64 = 5.0;
    /// First-stage loads.
    pub const GM_ID_LOAD: f64 = 8.2;
    pub const L_LOAD: f64 = 1.5;
    pub const W_FINGER_LOAD: f64 = 5.0;
    /// Second stage. Fingers of 5 um: its gate is a 100-200 MHz node and
    /// each finger's poly is contacted at one end only. 10 um fingers put
    /// 0.6 to 0.8 kohm of extracted gate resistance in front of each; 5 um
    /// fingers (with the gate bar strapped in the layout) about 0.3 kohm,
    /// and the phase margin at ff on Magic's R+C extraction rose from 57.2
    /// to 60.1 deg. The same 140 um in 28 fingers.
    pub const GM_ID_CS: f64 = 10.4;
    pub const L_CS: f64 = 0.5;
    pub const W_FINGER_CS: f64 = 5.0;
    /// The kit's poly sheet resistance, ohm/sq (npc-covered poly, as the
    /// gates are drawn); a finger contacted at one end acts as a third of
    /// its end-to-end resistance (a distributed RC line).
    pub const R_POLY_SQ: f64 = 48.0;
    /// What a finger's gate strap adds in front of it (li bar, contact and
    /// the met1 strip): measured on the R+C extraction of the laid-out
    /// cell, about 0.3 kohm in front of each of M6's fingers in all, of
    /// which the finger's own distributed poly is 0.16 kohm.
    pub const R_GATE_STRAP: f64 = 140.0;
    /// Start-up sinks: a long, narrow device on the bias gate (about 1.5 uA,
    /// 2 % of the branch: it only has to win when the loads are off).
    pub const W_STARTUP: f64 = 2.0;
    pub const L_STARTUP: f64 = 4.0;

    /// Miller capacitor over the load. 0.835 gave 63.3 deg of phase margin
    /// at ff on the R+C extraction (5.5 % over the row, against a 10 % goal:
    /// the wiring's poles weigh most where the crossing is highest). 0.92
    /// (+10 %) lowers the crossing and, through the Rz formula below, pulls
    /// the zero in; on its R+C extraction (signoff pex --rc, graded with
    /// umcheck on the gbw, pm and pm_cmfb rows; 25b4cf4 with this constant
    /// changed, the sense resistors still in four units) the phase margin at ff read
    /// 69.3 deg, GBW at ss 96.2 MHz, CM PM at ss 54.7 deg. 0.96 gave 71.9
    /// deg but left GBW at ss only 14 % over its row (91.3 MHz).
    pub const CC_OVER_CL: f64 = 0.92;
    /// Nulling resistor: the 2.85 um wide res_high_po (four series units
    /// of about 1 um: a narrower one's heads alone would exceed a quarter).
    pub const RZ_WIDTH: f64 = 2.85;

    /// CMFB: sense resistors (0.35 um wide, much larger than the second
    /// stage's output resistance), their bypass capacitors, the error pair's
    /// split (MC1 : MC2) and finger width, the fast path's mirror ratios.
    pub const RS_OHMS: f64 = 94e3;
    pub const RS_WIDTH: f64 = 0.35;
    pub const CS_BYPASS: f64 = 0.1e-12;
    /// How the layout splits the passives into matched units (the
    /// schematic has one instance per unit, as drawn): each Miller and
    /// bypass capacitor two parallel units in an AB/BA array; each nulling
    /// resistor four and each sense resistor eight series units in one row
    /// that is its own mirror image with A and B swapped (four units:
    /// D A B B A B A A B D), so that the two sides' ends stand at mirrored
    /// places. Eight sense units of 10.8 um rather than four of 22.7 um
    /// take 12 um off the cell's height.
    pub const CC_UNITS: u32 = 2;
    /// The pair's dummies: one finger of the pair's size at both ends of
    /// both rows of its 2-D common centroid.
    pub const PAIR_DUMMIES: u32 = 4;
    pub const CS_UNITS: u32 = 2;
    pub const RZ_UNITS: u32 = 4;
    pub const RS_UNITS: u32 = 8;
    pub const CM_SPLIT: u32 = 7;
    pub const W_FINGER_CM_PAIR: f64 = 3.0;
    pub const L_CM_PAIR: f64 = 0.5;
    /// slow path: MC3 is a copy of the loads, W3 / MC3_RATIO
    pub const MC3_RATIO: f64 = 2.4;
    /// fast path: MC4 (pfet diode, 2 um, L 0.3) -> MC6 (x4) -> MC7 (nfet
    /// diode, 4 units) -> M5 (x2)
    pub const L_FAST_P: f64 = 0.3;
    pub const FAST_P_RATIO: u32 = 4;
    pub const FAST_N_FINGERS: u32 = 4;
    pub const FAST_N_RATIO: u32 = 2;

    /// Parasitics not in the netlist: wiring and junctions at each output
    /// and at each first-stage output, F.
    pub const C_PAR_OUT: f64 = 0.15e-12;
    pub const C_PAR_X: f64 = 0.1e-12;
    /// Early effect of a mirror output at a lower Vds than its diode: the
    /// tail sits about 0.35 V below the bias diode's Vgs; with gm/gds of
    /// about 40 at L = 0.5 and gm/ID 15 that is ID lower by 0.35 V x
    /// 15 / 40 ~ 10 %.
    pub const TAIL_VDS_LOSS: f64 = 0.10;

    pub const K_B: f64 = 1.380649e-23;
    /// the slew bench's differential step (benches/lab1_ota/slew.sp: Vod
    /// from -0.4 V to +0.4 V): each gate moves half of it at the edge
    pub const SLEW_STEP: f64 = 0.8;
}

/// The sizes of every device of lab1_ota.
#[derive(Debug, Clone, PartialEq, Serialize)]
pub struct Sizing {
    pub ibias: f64,
    pub bias: MosSize,
    pub tail: MosSize,
    pub tail_cm: MosSize,
    pub pair: MosSize,
    /// the pair's dummies, all fingers together (gates, drains, sources on vss)
    pub pair_dummy: MosSize,
    pub load: MosSize,
    pub startup: MosSize,
    pub cs: MosSize,
    pub sink: MosSize,
    pub cc: MimArray,
    pub rz: ResChain,
    pub rs: ResChain,
    pub cs_bypass: MimArray,
    pub cm_tail: MosSize,
    pub cm_sense: MosSize,
    pub cm_ref: MosSize,
    pub cm_diode: MosSize,
    pub cm_fast_diode: MosSize,
    pub cm_fast_mirror: MosSize,
    pub cm_fast_sink: MosSize,
}

/// The hand model's figures for one sizing (SI units; per corner where the
/// corner matters: tt 27 C, ss 125 C, ff -40 C).
#[derive(Debug, Clone, Serialize)]
pub struct Hand {
    /// 1. the filter's needs
    pub gbw_eq7: f64,
    pub gbw_target: f64,
    pub gamma_pair_tt: f64,
    pub gm1_for_noise: f64,
    /// 2. currents
    pub i_unit: f64,
    pub i_tail: f64,
    pub id1: f64,
    pub i_cs: f64,
    pub idd: f64,
    /// 3. small-signal, [tt, ss, ff]
    pub gm1: [f64; 3],
    pub gm3: [f64; 3],
    pub gm6: [f64; 3],
    pub gain_db: [f64; 3],
    pub gbw: [f64; 3],
    /// 4. compensation (tt)
    pub cc: f64,
    /// the first stage's output node, [tt, ss, ff]
    pub c1: [f64; 3],
    pub cl: f64,
    pub rz: f64,
    pub p2: [f64; 3],
    pub zero: [f64; 3],
    pub p3: [f64; 3],
    /// the second stage's gate resistance, in front of each finger, and
    /// the pole it makes with that finger's share of C1, [tt, ss, ff]
    pub r_gate_finger: f64,
    pub p_gate: [f64; 3],
    pub pm_deg: [f64; 3],
    /// 5. CMFB: crossing, slow-path doublet and margin (tt)
    pub f_cm: f64,
    pub f_slow: f64,
    pub f_fast: f64,
    pub pm_cmfb_deg: f64,
    /// noise (baseband LPF paper, eq. 8, thermal), [tt, ss, ff]
    pub noise_eq8: [f64; 3],
    /// offset: Pelgrom sigma, and M1 two fingers short (signed, v(outp) - v(outn))
    pub sigma: f64,
    pub offset_two_short_tt: f64,
    pub slew: f64,
    /// 6. the output common mode's kick at the slew bench's edge (tt):
    /// the tail's lift dV_T, its capacitance C_T, C_T dV_T / (2 Cc)
    pub tail_lift: f64,
    pub c_tail: f64,
    pub cm_kick: f64,
    /// worst-corner GBW x CL / Itotal, Hz F / A
    pub fom: f64,
}

/// The three corners the table names, in the order of `Hand`'s arrays.
pub const CORNERS: [(Process, f64); 3] = [(Process::Tt, 27.0), (Process::Ss, 125.0), (Process::Ff, -40.0)];

fn nfet_at(c: usize, l: f64) -> gmid::Sweep {
    gmid::nfet().sweep(CORNERS[c].0, CORNERS[c].1, l).expect("the committed nfet table holds the design's lengths")
}
fn pfet_at(c: usize, l: f64) -> gmid::Sweep {
    gmid::pfet().sweep(CORNERS[c].0, CORNERS[c].1, l).expect("the committed pfet table holds the design's lengths")
}

/// Fingers of width `wf` for a total width `w` (at least one; `even` for a
/// common-centroid pair).
fn fingers(w: f64, wf: f64, even: bool) -> u32 {
    let n = (w / wf).round().max(1.0) as u32;
    if even {
        (n + 1) / 2 * 2
    } else {
        n
    }
}

fn mos(wf: f64, l: f64, n: u32) -> MosSize {
    MosSize { w_um: on_grid(wf), l_um: l, fingers: n }
}

/// gm/ID of a device of width W carrying I at a corner (its table sweep).
fn gm_id_at(s: &gmid::Sweep, i: f64, w: f64) -> gmid::Point {
    s.at_density(i / w).unwrap_or_else(|e| panic!("hand model: {e}"))
}

impl Sizing {
    /// The design: section by section as the module comment reads.
    pub fn design() -> Sizing {
        use hand::*;
        let i_unit = IBIAS / BIAS_FINGERS as f64;
        let unit = |n: u32| mos(W_UNIT_N, L_MIRROR, n);
        // 2. currents
        let i_cm_fast = i_unit * CM_TAIL_FINGERS as f64 / (CM_SPLIT + 1) as f64 * (FAST_P_RATIO * FAST_N_RATIO) as f64;
        let i_tail = (i_unit * TAIL_FINGERS as f64 + i_cm_fast) * (1.0 - TAIL_VDS_LOSS);
        let id1 = i_tail / 2.0;
        let i_cs = i_unit * SINK_FINGERS as f64;
        // 3. gm/ID -> W (tt 27 C table, |Vds| = 0.6 V)
        let w_of = |s: gmid::Sweep, gm_id: f64, i: f64| i / s.at(gm_id).unwrap_or_else(|e| panic!("sizing: {e}")).id_per_w;
        let w1 = w_of(nfet_at(0, L_PAIR), GM_ID_PAIR, id1);
        let w3 = w_of(pfet_at(0, L_LOAD), GM_ID_LOAD, id1);
        let w6 = w_of(pfet_at(0, L_CS), GM_ID_CS, i_cs);
        let pair = mos(W_FINGER_PAIR, L_PAIR, fingers(w1, W_FINGER_PAIR, true));
        let load = mos(W_FINGER_LOAD, L_LOAD, fingers(w3, W_FINGER_LOAD, false));
        let cs = mos(W_FINGER_CS, L_CS, fingers(w6, W_FINGER_CS, false));
        // 4. compensation
        let cc = MimArray::of_farads(CC_OVER_CL * CLOAD, CC_UNITS);
        let rs = ResChain::of_ohms(RS_WIDTH, RS_OHMS, RS_UNITS);
        let cs_bypass = MimArray::of_farads(CS_BYPASS, CS_UNITS);
        let mut s = Sizing {
            ibias: IBIAS,
            bias: unit(BIAS_FINGERS),
            tail: unit(TAIL_FINGERS),
            tail_cm: unit(FAST_N_FINGERS * FAST_N_RATIO),
            pair,
            pair_dummy: mos(W_FINGER_PAIR, L_PAIR, PAIR_DUMMIES),
            load,
            startup: mos(W_STARTUP, L_STARTUP, 1),
            cs,
            sink: unit(SINK_FINGERS),
            cc,
            rz: ResChain { unit: ResSize { w_um: RZ_WIDTH, l_um: 1.0 }, units: RZ_UNITS },
            rs,
            cs_bypass,
            cm_tail: unit(CM_TAIL_FINGERS),
            cm_sense: mos(W_FINGER_CM_PAIR, L_CM_PAIR, CM_SPLIT),
            cm_ref: mos(W_FINGER_CM_PAIR, L_CM_PAIR, 1),
            cm_diode: mos(W_FINGER_LOAD, L_LOAD, fingers(load.total_w() / MC3_RATIO, W_FINGER_LOAD, false)),
            cm_fast_diode: mos(W_UNIT_N, L_FAST_P, 1),
            cm_fast_mirror: mos(W_UNIT_N, L_FAST_P, FAST_P_RATIO),
            cm_fast_sink: unit(FAST_N_FINGERS),
        };
        // the zero on p2 at the typical corner
        let h = s.hand_model(0.0);
        let tt = 0;
        let (c1, cl, cc) = (h.c1[tt], h.cl, h.cc);
        let rz = (1.0 + (cl + c1) / cc + cl * c1 / (cc * cc)) / h.gm6[tt];
        s.rz = ResChain::of_ohms(RZ_WIDTH, rz, RZ_UNITS);
        s
    }

    /// M1 two fingers short (the case the requirements ask to catch): M1's size.
    pub fn pair_two_fingers_short(&self) -> MosSize {
        MosSize { fingers: self.pair.fingers.saturating_sub(2).max(1), ..self.pair }
    }

    /// The hand model on these sizes.
    pub fn hand(&self) -> Hand {
        self.hand_model(self.rz.ohms())
    }

    fn hand_model(&self, rz: f64) -> Hand {
        use hand::*;
        use std::f64::consts::PI;
        let i_unit = self.ibias / BIAS_FINGERS as f64;
        let u = |m: &MosSize| m.total_w() / (self.bias.total_w() / BIAS_FINGERS as f64);
        let i_cm_tail = i_unit * u(&self.cm_tail);
        let i_mc2 = i_cm_tail * self.cm_ref.total_w() / (self.cm_ref.total_w() + self.cm_sense.total_w());
        let fast_p = self.cm_fast_mirror.total_w() / self.cm_fast_diode.total_w();
        let fast_n = self.tail_cm.total_w() / self.cm_fast_sink.total_w();
        let i_fast = i_mc2 * fast_p;
        let i_tail = (i_unit * u(&self.tail) + i_fast * fast_n) * (1.0 - TAIL_VDS_LOSS);
        let id1 = i_tail / 2.0;
        let i_cs = i_unit * u(&self.sink);

        // 1. the filter's needs
        let gbw_eq7 = (AC / DELTA - 1.0) * (1.0 + AC) * F_C_MAX;
        let gbw_target = gbw_eq7.max(GBW_MIN) * MARGIN;
        let kt = |c: usize| K_B * (CORNERS[c].1 + 273.15);

        let mut gm1 = [0.0; 3];
        let mut gm3 = [0.0; 3];
        let mut gm6 = [0.0; 3];
        let mut gain_db = [0.0; 3];
        let mut gbw = [0.0; 3];
        let mut noise = [0.0; 3];
        let mut p2 = [0.0; 3];
        let mut zero = [0.0; 3];
        let mut p3 = [0.0; 3];
        let mut p_gate = [0.0; 3];
        let mut pm = [0.0; 3];
        // each finger of M6 sees its own gate resistance against its
        // share of C1: the pole is the same for one finger or all of them
        let r_gate_finger = R_POLY_SQ * self.cs.w_um / (3.0 * self.cs.l_um) + R_GATE_STRAP;
        let cc = self.cc.farads();
        let cl = CLOAD + self.cs_bypass.farads() + C_PAR_OUT;
        let mut c1 = [0.0; 3];
        let mut gamma_pair_tt = 0.0;
        let mut gm1_for_noise = 0.0;
        for c in 0..3 {
            let p1 = gm_id_at(&nfet_at(c, self.pair.l_um), id1, self.pair.total_w());
            let p3d = gm_id_at(&pfet_at(c, self.load.l_um), id1, self.load.total_w());
            let p6 = gm_id_at(&pfet_at(c, self.cs.l_um), i_cs, self.cs.total_w());
            let p8 = gm_id_at(&nfet_at(c, self.sink.l_um), i_cs, self.sink.total_w());
            gm1[c] = p1.gm_id * id1;
            gm3[c] = p3d.gm_id * id1;
            gm6[c] = p6.gm_id * i_cs;
            let a1 = gm1[c] / (gm1[c] / p1.gm_gds + gm3[c] / p3d.gm_gds);
            // the sense resistors load each output (cmx is a virtual ground
            // for the difference)
            let a2 = gm6[c] / (gm6[c] / p6.gm_gds + p8.gm_id * i_cs / p8.gm_gds + 1.0 / self.rs.ohms());
            gain_db[c] = 20.0 * (a1 * a2).log10();
            gbw[c] = gm1[c] / (2.0 * PI * cc);
            let c1c = gm6[c] / (2.0 * PI * p6.ft_hz) + C_PAR_X;
            c1[c] = c1c;
            if c == 0 {
                gamma_pair_tt = p1.gamma;
                let r = gm3[0] / gm1[0];
                gm1_for_noise = 8.0 * kt(0) * p1.gamma * (1.0 + r) / (NOISE_MAX * NOISE_MAX);
            }
            p2[c] = gm6[c] * cc / (2.0 * PI * (c1c * cl + cc * (c1c + cl)));
            let rz_eff = if rz > 0.0 { rz } else { (1.0 + (cl + c1c) / cc + cl * c1c / (cc * cc)) / gm6[c] };
            zero[c] = 1.0 / (2.0 * PI * cc * (rz_eff - 1.0 / gm6[c]));
            p3[c] = 1.0 / (2.0 * PI * rz_eff * c1c);
            p_gate[c] = self.cs.fingers as f64 / (2.0 * PI * r_gate_finger * c1c);
            let f = gbw[c];
            pm[c] = 90.0 - (f / p2[c]).atan().to_degrees() + (f / zero[c]).atan().to_degrees() - (f / p3[c]).atan().to_degrees() - (f / p_gate[c]).atan().to_degrees();
            noise[c] = (8.0 * kt(c) * (p1.gamma * gm1[c] + p3d.gamma * gm3[c])).sqrt() / gm1[c];
        }

        // 5. CMFB (tt): the error pair's transconductances, the paths' gains
        let pc = gm_id_at(&nfet_at(0, self.cm_ref.l_um), i_mc2, self.cm_ref.total_w());
        let gm_ref = pc.gm_id * i_mc2;
        let k = self.cm_sense.total_w() / self.cm_ref.total_w();
        // an unequal pair: each side's current moves by gm_a gm_b/(gm_a + gm_b) per volt
        let g_pair = gm_ref * k / (1.0 + k);
        let g_fast = g_pair * fast_p * fast_n / 2.0;
        let g_slow = g_pair * self.load.total_w() / self.cm_diode.total_w();
        let f_cm = g_fast / (2.0 * PI * cc);
        let cgg = |p: &gmid::Point, i: f64| p.gm_id * i / (2.0 * PI * p.ft_hz);
        let i_mc3 = i_cm_tail - i_mc2;
        let pd = gm_id_at(&pfet_at(0, self.cm_diode.l_um), i_mc3, self.cm_diode.total_w());
        let c_gates = cgg(&pd, i_mc3) + 2.0 * cgg(&gm_id_at(&pfet_at(0, self.load.l_um), id1, self.load.total_w()), id1);
        let f_slow = pd.gm_id * i_mc3 / (2.0 * PI * c_gates);
        let f_zero = f_slow * (1.0 + g_slow / g_fast);
        let pf = gm_id_at(&pfet_at(0, self.cm_fast_diode.l_um), i_mc2, self.cm_fast_diode.total_w());
        let pf6 = gm_id_at(&pfet_at(0, self.cm_fast_mirror.l_um), i_fast, self.cm_fast_mirror.total_w());
        let f_fast = pf.gm_id * i_mc2 / (2.0 * PI * (cgg(&pf, i_mc2) + cgg(&pf6, i_fast)));
        let d = |f: f64| (f_cm / f).atan().to_degrees();
        let pm_cmfb_deg = 90.0 - d(p2[0]) - d(f_fast) - (d(f_slow) - d(f_zero));

        // 6. the common-mode kick of the slew bench's step (tt)
        let p1 = gm_id_at(&nfet_at(0, self.pair.l_um), id1, self.pair.total_w());
        let p1_all = gm_id_at(&nfet_at(0, self.pair.l_um), i_tail, self.pair.total_w());
        let tail_lift = SLEW_STEP / 2.0 - (p1_all.vgs - p1.vgs);
        let c_tail = cgg(&p1, id1);
        let cm_kick = c_tail * tail_lift / (2.0 * cc);

        // offset: Pelgrom on the matched pairs, referred to the input
        let st = |m: &MosSize, nfet: bool| {
            let (a, g) = if nfet { (kit::models::AVT_NFET, kit::models::nfet_mm_geometry(m.total_w(), m.l_um)) } else { (kit::models::AVT_PFET, 1.0) };
            a * g / m.area().sqrt()
        };
        let pst = gm_id_at(&nfet_at(0, self.startup.l_um), self.startup_current(), self.startup.total_w());
        let gm10 = pst.gm_id * self.startup_current();
        let sigma = (2.0 * st(&self.pair, true).powi(2)
            + (gm3[0] / gm1[0]).powi(2) * 2.0 * st(&self.load, false).powi(2)
            + (gm10 / gm1[0]).powi(2) * 2.0 * st(&self.startup, true).powi(2))
        .sqrt();
        // M1 narrower needs more Vgs for its share: inp (= outn) sits higher
        let short = self.pair_two_fingers_short();
        let offset_two_short_tt = -(id1 / gm1[0]) * (self.pair.total_w() / short.total_w()).ln();

        let idd = self.ibias + i_tail + 2.0 * i_cs + i_cm_tail + i_fast + 2.0 * self.startup_current();
        let fom = (0..3).map(|c| gbw[c] * CLOAD / idd).fold(f64::INFINITY, f64::min);
        Hand {
            gbw_eq7,
            gbw_target,
            gamma_pair_tt,
            gm1_for_noise,
            i_unit,
            i_tail,
            id1,
            i_cs,
            idd,
            gm1,
            gm3,
            gm6,
            gain_db,
            gbw,
            cc,
            c1,
            cl,
            rz,
            p2,
            zero,
            r_gate_finger,
            p_gate,
            p3,
            pm_deg: pm,
            f_cm,
            f_slow,
            f_fast,
            pm_cmfb_deg,
            noise_eq8: noise,
            sigma,
            offset_two_short_tt,
            slew: i_tail / cc,
            tail_lift,
            c_tail,
            cm_kick,
            fom,
        }
    }

    /// The start-up sinks' current: M10 on the bias diode's gate voltage
    /// (the table's vgs of the diode, looked up on the sink's length).
    pub fn startup_current(&self) -> f64 {
        let d = gm_id_at(&nfet_at(0, self.bias.l_um), self.ibias, self.bias.total_w());
        let s = nfet_at(0, self.startup.l_um);
        // the point of the sink's sweep at the diode's vgs (vgs falls as gm/ID rises)
        let pts = &s.points;
        let i = pts.iter().position(|p| p.vgs <= d.vgs).unwrap_or(pts.len() - 1).max(1);
        let (a, b) = (pts[i - 1], pts[i]);
        let j = gmid::table::loglerp(a.vgs, a.id_per_w, b.vgs, b.id_per_w, d.vgs);
        j * self.startup.total_w()
    }
}

#[cfg(test)]
mod tests {
    use super::hand::*;
    use super::*;

    fn on_grid_5nm(v_um: f64) -> bool {
        let nm = v_um * 1000.0;
        (nm / 5.0 - (nm / 5.0).round()).abs() < 1e-6
    }

    #[test]
    fn sizes_are_drawable() {
        let s = Sizing::design();
        assert_eq!(s.pair.fingers % 2, 0, "pair fingers even: a 2-D common centroid");
        assert!(s.pair.fingers >= 8 && s.pair.fingers <= 40, "{:?}", s.pair);
        for m in [s.bias, s.tail, s.tail_cm, s.pair, s.load, s.startup, s.cs, s.sink, s.cm_tail, s.cm_sense, s.cm_ref, s.cm_diode, s.cm_fast_diode, s.cm_fast_mirror, s.cm_fast_sink] {
            assert!(m.w_um >= 0.42 && m.w_um <= 10.0 && m.l_um >= 0.15, "{m:?}");
            assert!(on_grid_5nm(m.w_um) && on_grid_5nm(m.l_um), "{m:?}");
        }
        for c in [s.cc.unit, s.cs_bypass.unit] {
            assert!(on_grid_5nm(c.w_um) && on_grid_5nm(c.l_um), "{c:?}");
        }
        for r in [s.rz.unit, s.rs.unit] {
            assert!(kit::models::res_high_po(r.w_um).is_some(), "a fixed width: {r:?}");
            assert!(on_grid_5nm(r.l_um) && r.l_um > 0.51, "{r:?}");
        }
    }

    #[test]
    fn the_filter_asks_for_the_tables_gbw() {
        let h = Sizing::design().hand();
        // baseband LPF paper, eq. 7: (1/0.08 - 1) x 2 x 3.6 MHz
        assert!((h.gbw_eq7 - 82.8e6).abs() < 1e3, "{}", h.gbw_eq7);
        assert!(h.gbw_eq7 / GBW_MIN < 1.1 && h.gbw_eq7 >= GBW_MIN, "the required 80 MHz is the bound for delta near 8 %");
        // noise: the thermal part alone asks more gm1 than the design spends
        assert!(h.gamma_pair_tt > 1.2 && h.gamma_pair_tt < 2.5, "{}", h.gamma_pair_tt);
        assert!(h.gm1_for_noise > h.gm1[0], "{} {}", h.gm1_for_noise, h.gm1[0]);
    }

    #[test]
    fn hand_model_meets_every_binding_row_with_margin() {
        let h = Sizing::design().hand();
        eprintln!("{h:#?}");
        for c in 0..3 {
            assert!(h.gbw[c] >= GBW_MIN * MARGIN, "gbw {c}: {}", h.gbw[c]);
            assert!(h.gain_db[c] >= GAIN_MIN_DB + 6.0, "gain {c}: {}", h.gain_db[c]);
            assert!(h.pm_deg[c] >= PM_MIN * MARGIN, "pm {c}: {}", h.pm_deg[c]);
        }
        assert!(h.gbw[1] >= h.gbw_target, "GBW at ss {} against the target {}", h.gbw[1], h.gbw_target);
        assert!(h.pm_cmfb_deg >= PM_CMFB_MIN * MARGIN, "{}", h.pm_cmfb_deg);
        assert!(h.sigma * MARGIN <= SIGMA_MAX, "{}", h.sigma);
        assert!(h.idd * MARGIN <= IDD_MAX, "{}", h.idd);
        assert!(h.fom >= 200e6 * 1e-12 / 1e-3, "FoM {} MHz pF/mA", h.fom / 1e6 * 1e12 * 1e-3);
        // the zero sits on p2 at tt, where it was placed, and near it elsewhere
        assert!((h.zero[0] / h.p2[0] - 1.0).abs() < 0.05, "{} {}", h.zero[0], h.p2[0]);
        for c in 1..3 {
            assert!((h.zero[c] / h.p2[c] - 1.0).abs() < 0.3, "{c}: {} {}", h.zero[c], h.p2[c]);
        }
    }

    #[test]
    fn two_fingers_short_is_far_past_the_offset_row() {
        let s = Sizing::design();
        let h = s.hand();
        assert_eq!(s.pair_two_fingers_short().fingers + 2, s.pair.fingers);
        assert!(h.offset_two_short_tt < 0.0 && h.offset_two_short_tt.abs() > 5.0 * OFFSET_SYS_MAX, "{}", h.offset_two_short_tt);
    }
}
