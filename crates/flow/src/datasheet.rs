//! One datasheet per block, written from its spec table and the measured
//! reports only: figures per corner before and after layout with margins,
//! the cross-checks the table names, the hand analysis beside the benches,
//! the milestone decision per row, and the PVT worst case. A laid-out
//! block's datasheet also gives each row's worst corner after extraction
//! against the design goal's margin (`MARGIN_GOAL`).

use crate::record::{self, Run};
use crate::Signoff;
use checker::{eng, Report, MC_CORNER};
use spec::{Grade, Kind, Over, Sense, SpecRow, SpecTable, Stage};
use std::fmt::Write as _;

/// The design goal for a laid-out block: at least this margin, as a
/// share of |limit|, on every binding row at its worst corner after
/// extraction. A goal, not a limit: no row's limit changes and nothing
/// fails on it; the datasheet says per binding row whether it is met.
pub const MARGIN_GOAL: f64 = 0.10;

/// A margin with its sign: `+1.975 mV`, `-3.125 nV/rtHz`.
fn signed(m: f64, unit: &str) -> String {
    format!("{}{}", if m >= 0.0 { "+" } else { "" }, eng(m, unit))
}

fn cell(r: Option<&Report>, row: &str, corner: &str, unit: &str) -> String {
    let Some(r) = r else { return "-".into() };
    match r.grades.iter().find(|g| g.row == row && g.corner == corner) {
        Some(g) => match (g.value, g.margin) {
            (Some(v), Some(m)) => format!("{} ({})", eng(v, unit), signed(m, unit)) + if g.pass { "" } else if g.binding { " FAIL" } else { " miss" },
            _ => "n/a".into(),
        },
        None => "-".into(),
    }
}

/// Text for a Markdown table cell: a `|` would end the cell.
fn cell_text(s: &str) -> String {
    s.replace('|', "\\|")
}

/// One figure of a block's hand analysis: the row it predicts, at a corner
/// (or `mc`), in the row's unit.
#[derive(Debug, Clone)]
pub struct HandRow {
    pub row: &'static str,
    pub corner: &'static str,
    pub hand: f64,
}

/// The hand analysis of a block, where it has one (its sizing code's).
pub fn hand_rows(block: &str) -> Vec<HandRow> {
    let r = |row, corner, hand| HandRow { row, corner, hand };
    match block {
        "ota5t" => {
            let h = cells::ota5t::Sizing::design().hand_calc();
            vec![
                r("dc_gain", "tt", h.a0_db_tt),
                r("gbw", "tt", h.gbw_tt),
                r("gbw", "ss", h.gbw_ss),
                r("pm", "tt", h.pm_tt_deg),
                r("offset_sys", "ss", h.offset_sys_ss),
                r("idd", "tt", h.idd),
                r("offset_sigma", "mc", h.sigma_total),
            ]
        }
        "lab1_ota" => {
            let h = cells::lab1_ota::Sizing::design().hand();
            let mut v = Vec::new();
            for (i, c) in ["tt", "ss", "ff"].into_iter().enumerate() {
                v.push(r("dc_gain", c, h.gain_db[i]));
                v.push(r("gbw", c, h.gbw[i]));
                v.push(r("pm", c, h.pm_deg[i]));
            }
            v.extend([
                r("pm_cmfb", "tt", h.pm_cmfb_deg),
                r("offset_sigma", "mc", h.sigma),
                r("idd", "tt", h.idd),
                r("noise", "tt", h.noise_eq8[0]),
                r("slew", "tt", h.slew),
                r("vocm_slew", "tt", h.cm_kick),
            ]);
            v
        }
        "lab2_biquads" => {
            use filter::{Design, Prototype, GBW_FF, GBW_SS, GBW_TT};
            let d = Design::reference();
            let ota = cells::lab1_ota::Sizing::design().hand();
            let g = filter::dc_noise_gains(&d);
            let p = Prototype::lab2();
            let mut v = Vec::new();
            let t = crate::load_table("lab2_biquads").ok();
            for (i, (c, gbw)) in [("tt", GBW_TT), ("ss", GBW_SS), ("ff", GBW_FF)].into_iter().enumerate() {
                // the corner's RC product scales every f0 by 1 / k: the
                // one-pole OTA then acts as one of k times its GBW
                let k = t.as_ref().and_then(|t| t.corner(c).and_then(|x| sim::rc_scale(t, x))).unwrap_or(1.0);
                let f = d.figures(Some(gbw * k), 2.0);
                // each biquad's DC gain through its first OTA's noise gain over A0
                let a0 = 10f64.powf(ota.gain_db[i] / 20.0);
                let [b1, b2] = d.biquads.map(|b| b.elements());
                let dc = -20.0 * ((1.0 + (1.0 + b1.rb / b1.rin + b1.rb / b1.rq) / a0) * (1.0 + (1.0 + b2.rb / b2.rin + b2.rb / b2.rq) / a0)).log10();
                v.push(r("dc_gain_err", c, dc + f.dc_gain_db));
                v.push(r("ripple", c, f.ripple_db));
                v.push(r("fc_err", c, f.f3db_hz / (p.f3db_over_fc() * d.fc) - 1.0));
                v.push(r("stopband", c, f.atten_db));
            }
            v.push(r("offset_out_sigma", "mc", ota.sigma * g.iter().map(|x| x * x).sum::<f64>().sqrt()));
            v
        }
        "lab3_cap_array" => lab3_hand_rows(),
        "lab4_gain_array" => lab4_hand_rows(),
        "lab5_aft" => vec![HandRow { row: "cmp_offset", corner: "mc", hand: cells::lab5_aft::offset_sigma_pelgrom(&cells::lab5_aft::Sizing::design()) }],
        _ => Vec::new(),
    }
}

/// Lab 3's hand figures (crates/cells/src/lab3_cap_array): each corner's
/// worst cut-off error from the rounding, the switches and a one-pole OTA
/// of lab1_ota's gain-bandwidth product there; the unit ratio's sigma by
/// Pelgrom (bit 1's two units against bit 0's one, each side).
fn lab3_hand_rows() -> Vec<HandRow> {
    use cells::lab3_cap_array as a;
    let mut v = Vec::new();
    for (c, gbw) in [("tt", filter::GBW_TT), ("ss", filter::GBW_SS), ("ff", filter::GBW_FF)] {
        if let Some(e) = a::hand_fc_err_worst(c, gbw) {
            // the row grades the magnitude
            v.push(HandRow { row: "fc_setting_err", corner: c, hand: e.abs() });
        }
    }
    v.push(HandRow { row: "unit_sigma", corner: "mc", hand: a::unit_sigma_pelgrom() * 0.75f64.sqrt() });
    v
}

/// Notes printed under a block's hand analysis: what each hand figure is.
pub fn hand_notes(block: &str) -> Vec<String> {
    match block {
        "lab1_ota" => {
            let h = cells::lab1_ota::Sizing::design().hand();
            vec![
                format!("GBW by hand is gm1/(2 pi Cc), the gain-bandwidth product; the row is the |A| = 1 crossing, which the nulling-resistor zero lifts above the product (ac_ol.gbw_product_hz is the product, held against the settling error area)."),
                format!("Noise by hand is the baseband LPF paper's eq. 8 (section 4), thermal only (gamma of the pair {:.2} from the kit sweep); the bench's total at 1 MHz adds the flicker part, about as large.", h.gamma_pair_tt),
                format!("The filter asks (baseband LPF paper, section 4, eq. 7, f_c = 3.6 MHz, |Ac| = 1, delta = 8 %) GBW >= {:.1} MHz; noise of 8 nV/rtHz would ask gm1 >= {:.2} mS for the thermal part alone, against {:.2} mS spent.", h.gbw_eq7 / 1e6, h.gm1_for_noise * 1e3, h.gm1[0] * 1e3),
                format!("Systematic offset: none by symmetry; M1 two fingers short gives -(ID/gm1) ln(16/14) = {:.2} mV by hand (the requirements' offset fault, tests/faults/lab1_ota/pair_short_two_fingers.py).", h.offset_two_short_tt * 1e3),
                format!("CMFB: crossing {:.1} MHz by hand (fast path G / 2 pi Cc), slow-path doublet at {:.1} MHz, fast-path pole {:.0} MHz.", h.f_cm / 1e6, h.f_slow / 1e6, h.f_fast / 1e6),
                format!("The second stage's gate resistance: {:.0} ohm in front of each finger of M6 by hand (its poly, a third of end to end, and the strap), a pole at {:.1} / {:.1} / {:.1} GHz (tt / ss / ff) with each finger's share of C1, costing {:.2} / {:.2} / {:.2} deg of phase margin at the crossing; the phase margin by hand above includes it.",
                    h.r_gate_finger, h.p_gate[0] / 1e9, h.p_gate[1] / 1e9, h.p_gate[2] / 1e9,
                    (h.gbw[0] / h.p_gate[0]).atan().to_degrees(), (h.gbw[1] / h.p_gate[1]).atan().to_degrees(), (h.gbw[2] / h.p_gate[2]).atan().to_degrees()),
            ]
        }
        "lab2_biquads" => lab2_notes(),
        "lab3_cap_array" => lab3_notes(),
        "lab4_gain_array" => lab4_notes(),
        "lab5_aft" => lab5_notes(),
        _ => Vec::new(),
    }
}

/// Lab 2's notes: the synthesis, the element values, the pre-distortion,
/// the noise gains and the twelve settings (crates/filter).
fn lab2_notes() -> Vec<String> {
    use filter::{Design, TowThomas, GBW_FF, GBW_SS, GBW_TT, UNIT};
    let d = Design::reference();
    let p = filter::Prototype::lab2();
    let ota = cells::lab1_ota::Sizing::design().hand();
    let g = filter::dc_noise_gains(&d);
    let mut v = vec![format!(
        "Hand figures: the synthesis of crates/filter with one-pole OTAs (A = 2 pi GBW / s) of lab1_ota's gain-bandwidth product before layout at each corner ({:.1}, {:.1}, {:.1} MHz at tt, ss, ff: datasheets/lab1_ota.md, ac_ol.gbw_product_hz), the elements in whole units at the corner's own RC product (every f0 over RC_SCALE, so the OTA acts as one of RC_SCALE times its GBW; fc_err by hand is the OTA's part and the rounding's); the DC gain error adds each biquad's first-OTA noise gain over lab 1's hand gain A0; the offset sigma is lab 1's Pelgrom sigma by hand ({:.0} uV) through the four OTAs' DC noise gains {:.2}, {:.2}, {:.2}, {:.2} (root-sum-square {:.2}).",
        GBW_TT / 1e6, GBW_SS / 1e6, GBW_FF / 1e6, ota.sigma * 1e6, g[0], g[1], g[2], g[3], g.iter().map(|x| x * x).sum::<f64>().sqrt()
    )];
    v.push(format!(
        "The prototype (4th order, 0.1 dB, eps = {:.5}): sections f0/fc = {:.4}, Q = {:.4} and f0/fc = {:.4}, Q = {:.4}; -3 dB at {:.4} fc, {:.4} dB under the DC gain; fc is the ripple edge, where the response returns to its DC level (the convention of the baseband LPF paper's 0.3 to 3.6 MHz settings), the -3 dB point a level every bench can find. Biquad 1 is the low-Q section, so that the high-Q section's peak never reaches the node between them.",
        p.eps, p.sections[0].w0, p.sections[0].q, p.sections[1].w0, p.sections[1].q, p.f3db_over_fc(), p.f3db_level_db()
    ));
    for (k, b) in d.biquads.iter().enumerate() {
        let t: TowThomas = b.elements();
        let c = b.counts;
        v.push(format!(
            "Biquad {}: prototype f0 {:.4} MHz, Q {:.4}; pre-distorted design f0 {:.4} MHz, Q {:.4}; in units Rin {} ({:.2} kohm), Ra {} ({:.2} kohm), Rb {} ({:.2} kohm), RQ {} ({:.2} kohm), C {} units ({:.3} pF) each integrator: f0 {:.4} MHz, Q {:.4}, gain Rb/Rin = {} (0 dB); what the rounding leaves: f0 {:+.2} %, Q {:+.2} %; with the tt OTA model it realizes f0 {:.4} MHz, Q {:.4}.",
            k + 1, b.f0 / 1e6, b.q, b.f0_design / 1e6, b.q_design,
            c.n_in, t.rin / 1e3, c.n_a, t.ra / 1e3, c.n_b, t.rb / 1e3, c.n_q, t.rq / 1e3, c.m_c, t.c * 1e12, t.f0() / 1e6, t.q(), t.gain(),
            b.rounding().0 * 100.0, b.rounding().1 * 100.0, t.realized(Some(GBW_TT)).0 / 1e6, t.realized(Some(GBW_TT)).1
        ));
    }
    let (f0r, qr) = d.biquads[1].elements().realized(Some(GBW_TT));
    let un = filter::TowThomas::of(d.biquads[1].f0, d.biquads[1].q, 1.0, 1e4).realized(Some(GBW_TT));
    v.push(format!(
        "Pre-distortion (the table's hand analysis asks for it at 3.6 MHz): with a one-pole OTA each integrator lags by f/GBW, which raises the high-Q section's Q (to {:.3} from {:.3}, +{:.0} %, and pulls its f0 to {:.3} MHz) and adds ripple. The synthesis moves each section's design f0 up and Q down until the pole the biquad realizes with lab1_ota's tt product is the prototype's (fixed point on the two ratios, crates/filter::predistort); then rounds to whole units ({:.4} MHz, {:.4} realized against {:.4}, {:.4}). The spread of the OTA over the corners is left: ss's lower GBW raises Q again (the ripple row's ss figure), ff's lowers it.",
        un.1, d.biquads[1].q, (un.1 / d.biquads[1].q - 1.0) * 100.0, un.0 / 1e6, f0r / 1e6, qr, d.biquads[1].f0 / 1e6, d.biquads[1].q
    ));
    v.push(format!(
        "Units: res_high_po {} x {} um ({:.1} ohm at tt, 27 C), cap_mim_m3_1 {} x {} um ({:.2} fF), each capacitor one instance of m = mult = its units (at most 64 per instance). Corners: tt is the kit's tt section; ss is ss fets with the kit's hh resistors and MIM capacitors, ff is ff fets with ll ones (sections composed from the kit's, kit::corner::composite_section; the resistors' width follows the fets' poly CD, as the kit ties it). Their RC product over tt, 27 C by the kit's formulas (the benches' RC_SCALE): ss {:.4}, ff {:.4}; the same passives with the fets' own nominal ones would be {:.4} and {:.4}. fc_err and stopband are taken at each corner's RC product, fc_raw_err and atten_raw_db (beside the rows) at the nominal one.",
        UNIT.res_w_um, UNIT.res_l_um, UNIT.r(), UNIT.cap_w_um, UNIT.cap_l_um, UNIT.c() * 1e15,
        UNIT.rc_with(kit::Process::Ss, kit::Process::Hh, 125.0) / UNIT.rc_at(kit::Process::Tt, 27.0),
        UNIT.rc_with(kit::Process::Ff, kit::Process::Ll, -40.0) / UNIT.rc_at(kit::Process::Tt, 27.0),
        UNIT.rc_at(kit::Process::Ss, 125.0) / UNIT.rc_at(kit::Process::Tt, 27.0),
        UNIT.rc_at(kit::Process::Ff, -40.0) / UNIT.rc_at(kit::Process::Tt, 27.0)
    ));
    v.push(format!("The twelve settings (crates/filter::settings_table; only the capacitors change, as lab 3's array will switch them):\n\n{}", filter::settings_table().trim_end()));
    v
}

/// Lab 3's notes: the array's design, the twelve settings with their
/// codes, rounding and switch shares (crates/cells/src/lab3_cap_array).
fn lab3_notes() -> Vec<String> {
    use cells::lab3_cap_array as a;
    vec![
        format!(
            "Hand figures: the pole 1 / (2 pi R C(code)) of the first-order section (the baseband LPF paper's section 3, Fig. 5a) with the array's switches in series (Ron of the unit switch over the code: every bit has the same Ron C) and a one-pole OTA of lab1_ota's gain-bandwidth product before layout at each corner ({:.1}, {:.1}, {:.1} MHz at tt, ss, ff), against 1.2131 x the setting; nominal R and C (the corner's RC product scales pole and expectation alike). What the hand model leaves out is the summing node's capacitance (the switches' drains, {:.1} mm of nfet_01v8 per side, and the OTA's input pair), which lowers the loop's phase margin and lifts the highest settings' -3 dB point (the measured figures above the hand ones at 3.6 MHz).",
            filter::GBW_TT / 1e6, filter::GBW_SS / 1e6, filter::GBW_FF / 1e6,
            ((1u32 << a::BITS) - 1) as f64 * a::SWITCH_UNIT.total_w() / 1e3
        ),
        format!(
            "Mismatch by Pelgrom (the kit's 0.47 % um): one 5 x 5 um unit {:.4} %; the unit ratio measured (bit 1's two units over twice bit 0's one, each side, the two sides' mean) {:.4} %; the MSB step (256 units against the 255 below, both sides' mean) {:.4} LSB, one sigma.",
            a::unit_sigma_pelgrom() * 100.0, a::unit_sigma_pelgrom() * 0.75f64.sqrt() * 100.0, a::msb_step_sigma_lsb()
        ),
        format!("The twelve settings (crates/cells/src/lab3_cap_array::settings_table; the codes are lab 2's synthesis's, biquad 2's capacitor units, crates/filter::settings_table):\n\n{}", a::settings_table().trim_end()),
        format!(
            "The capacitor-bypass switches (the baseband LPF paper's section 3, Fig. 5b): per bit and side an nfet_01v8 of {} / {} um from the bit's node to the output its capacitor hangs on, its gate NOR(d<i>, not cb_en) (static CMOS, nfets {} / {} um, pfets {} / {} um): on while the bit is off and cb_en high. The array without them (the paper's Fig. 5a) is the second reference, build/lab3_cap_array/{} (crates/flow/tests/lab3_cb.rs grades it on the iip3 bench: it reads as cb_en low).",
            a::CB_SWITCH.w_um, a::CB_SWITCH.l_um, a::LOGIC_N.w_um, a::LOGIC_N.l_um, a::LOGIC_P.w_um, a::LOGIC_P.l_um, a::NOCB_FILE
        ),
        "IIP3 against the baseband LPF paper (rows iip3_no_cb, iip3_cb, iip3_cb_gain: compared with its 32 dBm, 47 dBm and 15 dB, section 3, section 6 and Table 1, never graded). Method (benches/lab3_cap_array/iip3.sp, its head; the table's iip3_* params): the paper's conditions, the 1.5 MHz setting at 0 dB gain, two equal differential tones at 0.4 and 0.5 MHz, each tone's power that of its peak amplitude into 50 ohm; ngspice's fft of the differential output with a rectangular window on a coherent record (two periods of f2 - f1, 20 us, after 2 us of settling; 256 samples in CI's and make's short form, 512 in the full form; 50 kHz resolution, the bins between the multiples of 0.1 MHz the floor); three levels, -8, -4.5 and -1 dBm per tone (five in the full form); method 1, the single-level formula Pin + (P(tone) - P(product)) / 2 on the worse side at the upper level of the highest adjacent pair whose products (the two sides' mean) rise 3 dB per dB within 0.7 and stand 20 dB over the floor, the tones 1 within 0.05 (shown: the level, the slope, the floor margin); method 2, the power sweep's extrapolation, lines of slope 1 and 3 fitted to every level up to method 1's, against it within 1.5 dB (checks iip3x_no_cb, iip3x_cb). The floating bench (shown beside: bit 0's and bit 8's off nodes at rest, bit 0's at its lowest under the highest level, its off switch's current) says why: without the bypass the node rests at 0.1 to 0.4 V and swings below 0 V, where the switch's current grows exponentially (the paper's eq. 6); with it the node rests at the outputs' common mode.".to_string(),
    ]
}

/// Lab 5's notes (crates/cells/src/lab5_aft): the analog half's design
/// and eq. 10's flip point at each corner with the kit's R and C there.
fn lab5_notes() -> Vec<String> {
    use cells::lab5_aft as a;
    use kit::Process::*;
    let s = a::Sizing::design();
    let (lo, hi) = a::range();
    let mut t = String::from("| corner | R (kohm) | Cu (fF) | eq. 10's flip point (code) | its first low code |\n|---|---|---|---|---|\n");
    for (c, p, temp) in [("tt", Tt, 27.0), ("ss", Ss, 125.0), ("ff", Ff, -40.0)] {
        let cu = kit::models::mim_farads_at(p, filter::UNIT.cap_w_um, filter::UNIT.cap_l_um);
        t.push_str(&format!("| {c} | {:.2} | {:.2} | {:.2} | {} |\n", a::r_at(p, temp) / 1e3, cu * 1e15, a::flip_point_eq10(p, temp), a::flip_code_eq10(p, temp)));
    }
    vec![
        format!(
            "The analog half (the baseband LPF paper's section 5, Fig. 8): I1 = Vref / R = {:.3} uA from {} units of res_high_po {} x {} um, mirrored 1:1 into C = ({} + code) units of 5 x 5 um MIM for one period (eq. 9); the array reaches R C from {:.3} to {:.3} of the period at tt. Eq. 10 (R C = T) puts the flip at code {} at tt, 27 C; with the kit's R and C at each corner (the fets' corner moves the resistor's poly CD, the temperature its tempco; the table's corners keep the passives nominal):",
            a::i_charge() * 1e6, a::N_R, a::R_UNIT_W, netlist::um(a::r_unit_len()), a::NF, lo, hi, a::K_TT
        ),
        t.trim_end().to_string(),
        format!(
            "Offset by Pelgrom on the pfet input pair ({} fingers of {} / {} um, the kit's A_VT {:.3} mV um): {:.3} mV; the latch's pairs and S2 with its twin S2R ({} / {} um: the kickback flows through their on-resistance) add to it, which the Monte Carlo's figure holds beside Pelgrom's.",
            s.cmp_in.fingers, s.cmp_in.w_um, s.cmp_in.l_um, kit::models::AVT_PFET * 1e3, a::offset_sigma_pelgrom(&s) * 1e3, s.s2_switch.total_w(), s.s2_switch.l_um
        ),
    ]
}

/// The corners a row is taken at: the table's, or the Monte Carlo's one.
fn row_corners<'a>(table: &'a SpecTable, row: &SpecRow) -> Vec<&'a str> {
    match row.over {
        Over::Corners => table.corners.iter().map(|k| k.name.as_str()).collect(),
        Over::MonteCarlo => vec![MC_CORNER],
    }
}

/// A row's worst graded figure in one report.
#[derive(Debug, Clone)]
pub struct Worst<'a> {
    /// the grade at the worst corner: its figure (|value| for a magnitude
    /// row, as graded), corner and margin
    pub grade: &'a Grade,
    /// how many of the row's corners have a figure, of how many
    pub measured: usize,
    pub corners: usize,
}

impl Worst<'_> {
    /// The margin as a share of |limit| (signed, negative a miss); `None`
    /// for a limit of zero.
    pub fn share(&self) -> Option<f64> {
        let m = self.grade.margin?;
        (self.grade.limit != 0.0).then(|| m / self.grade.limit.abs())
    }

    /// Every corner measured and the margin at least `MARGIN_GOAL` of the
    /// limit.
    pub fn meets_goal(&self) -> bool {
        self.measured == self.corners && self.share().is_some_and(|s| s >= MARGIN_GOAL)
    }
}

/// A row's worst graded figure in a report over the corners it is taken at
/// (the table's corners, or the Monte Carlo's one figure), by the row's
/// sense (`crate::pvt::worst_of`); `None` when no corner has a figure.
pub fn worst_grade<'a>(table: &SpecTable, r: &'a Report, row: &SpecRow) -> Option<Worst<'a>> {
    let corners = row_corners(table, row);
    let graded: Vec<&Grade> = corners
        .iter()
        .filter_map(|k| r.grades.iter().find(|g| g.row == row.id && g.corner == *k))
        .filter(|g| g.value.is_some() && g.margin.is_some())
        .collect();
    let (_, grade) = crate::pvt::worst_of(row, graded.iter().filter_map(|g| Some((g.value?, *g))))?;
    Some(Worst { grade, measured: graded.len(), corners: corners.len() })
}

/// Three table cells for a row's worst figure in a report: figure, corner
/// (with how many were measured when not all), margin in the row's unit and
/// as a share of |limit|.
fn worst_cells(w: Option<&Worst>, unit: &str) -> String {
    let Some(w) = w else { return "not measured | |".into() };
    let g = w.grade;
    let at = if w.measured < w.corners { format!("{} ({} of {} corners measured)", g.corner, w.measured, w.corners) } else { g.corner.clone() };
    let m = g.margin.map(|m| signed(m, unit)).unwrap_or_default();
    let share = w.share().map(|s| format!(" ({:+.1} %)", s * 100.0)).unwrap_or_default();
    format!("{} | {at} | {m}{share}", g.value.map(|v| eng(v, unit)).unwrap_or_default())
}

/// For a laid-out block: each row's worst figure over the corners after
/// extraction and before, with its margins, and per binding row whether
/// the design goal (`MARGIN_GOAL`) is met after extraction.
pub fn render_worst(table: &SpecTable, pre: Option<&Report>, post: Option<&Report>) -> String {
    let goal = format!("{:.0} %", MARGIN_GOAL * 100.0);
    let mut o = String::new();
    let _ = writeln!(o, "
## Worst corner after extraction
");
    let _ = writeln!(o, "Each row's worst figure over the corners (by its sense; a magnitude row by |value|; a Monte Carlo row has one figure), the corner, and the margin to the limit (share of |limit|; negative is a miss), after extraction (post) and on the schematic (pre). The design goal, not a limit: at least {goal} margin on every binding row at the worst corner after extraction.
");
    let _ = writeln!(o, "| row | kind | limit | post worst | post at | post margin | pre worst | pre at | pre margin | {goal} goal |\n|---|---|---|---|---|---|---|---|---|---|");
    let (mut binding, mut missed) = (0, Vec::new());
    for row in &table.rows {
        let s = if row.sense == Sense::Min { ">=" } else { "<=" };
        let kind = row.kind.name();
        let wpost = post.and_then(|r| worst_grade(table, r, row));
        let wpre = pre.and_then(|r| worst_grade(table, r, row));
        let met = if row.kind == Kind::Binding {
            binding += 1;
            let yes = wpost.as_ref().is_some_and(Worst::meets_goal);
            if !yes {
                missed.push(row.id.as_str());
            }
            if yes { "yes" } else { "no" }
        } else {
            "-"
        };
        let _ = writeln!(o, "| {} | {kind} | {s} {} | {} | {} | {met} |", row.id, eng(row.limit, &row.unit), worst_cells(wpost.as_ref(), &row.unit), worst_cells(wpre.as_ref(), &row.unit));
    }
    if binding > 0 {
        let not = if missed.is_empty() { String::new() } else { format!(" (not: {})", missed.join(", ")) };
        let _ = writeln!(o, "\n{goal} goal after extraction met on {} of {binding} binding rows{not}.", binding - missed.len());
    }
    o
}

/// GBW x CL / Itotal at each corner of a run, where the table has both rows
/// (MHz pF / mA), and the worst: one line, `which` naming the run.
fn fom_line(table: &SpecTable, r: Option<&Report>, which: &str) -> Option<String> {
    let (g, i, m) = (table.row("gbw")?, table.row("idd")?, r?.measured.as_ref()?);
    let foms: Vec<(String, f64)> = table
        .corners
        .iter()
        .filter_map(|k| Some((k.name.clone(), m.get(&k.name, &g.figure())? * table.conditions.cload / m.get(&k.name, &i.figure())?)))
        .collect();
    if foms.is_empty() {
        return None;
    }
    let (_, w) = fom_worst(&foms)?;
    let list: Vec<String> = foms.iter().map(|(k, f)| format!("{k} {:.0}", f * 1e3)).collect();
    Some(format!("Figure of merit GBW x CL / Itotal (MHz pF/mA, {which}): {}; worst {:.0}.", list.join(", "), w * 1e3))
}

/// The lowest figure of merit (higher is better) and its corner; of
/// equals, the first.
fn fom_worst(foms: &[(String, f64)]) -> Option<(&str, f64)> {
    let mut w: Option<(&str, f64)> = None;
    for (k, f) in foms {
        if w.is_none_or(|(_, x)| *f < x) {
            w = Some((k.as_str(), *f));
        }
    }
    w
}

/// Simulated against hand: a signed ratio, or a difference for dB and deg.
pub fn against(sim: f64, hand: f64, unit: &str) -> String {
    if unit == "dB" || unit == "deg" {
        format!("{:+.2} {unit}", sim - hand)
    } else {
        format!("{:.2}", sim / hand)
    }
}

/// The PVT sweep's worst case per row (see `crate::pvt`).
pub fn render_pvt(table: &SpecTable, p: &crate::pvt::Pvt) -> String {
    let mut o = String::new();
    let which = if p.netlist == "extracted" { "after extraction" } else { "pre-layout" };
    let _ = writeln!(o, "\n## Worst case over {} PVT points ({which})\n", p.points.len());
    let _ = writeln!(o, "Made by `make pvt` (`um pvt {}`), on the table's [pvt] grid: processes {}, temperatures {} C, supplies {} V; every corner row's bench at every point.\n", table.block.name, p.processes.join(" "), p.temps.iter().map(|t| format!("{t}")).collect::<Vec<_>>().join(" "), p.vdds.iter().map(|t| format!("{t}")).collect::<Vec<_>>().join(" "));
    let _ = writeln!(o, "{}\n", run_line(&[("pvt.json".to_string(), p.run.as_ref())]));
    let _ = writeln!(o, "| row | kind | limit | worst | at | margin | points failing |\n|---|---|---|---|---|---|---|");
    for row in table.rows.iter().filter(|r| r.over == Over::Corners) {
        let s = if row.sense == Sense::Min { ">=" } else { "<=" };
        let kind = row.kind.name();
        match p.worst(row) {
            Some((v, at, failing, measured)) => {
                let g = row.grade(&at, Some(v));
                let _ = writeln!(
                    o,
                    "| {} | {kind} | {s} {} | {} | {at} | {} | {failing} of {measured} |",
                    row.id,
                    eng(row.limit, &row.unit),
                    eng(g.value.unwrap_or(v), &row.unit),
                    g.margin.map(|m| eng(m, &row.unit)).unwrap_or_default()
                );
            }
            None => {
                let _ = writeln!(o, "| {} | {kind} | {s} {} | not measured | | | |", row.id, eng(row.limit, &row.unit));
            }
        }
    }
    if !p.errors.is_empty() {
        let _ = writeln!(o, "\nBench errors over the sweep: {}.", p.errors.len());
    }
    o
}

pub fn render(table: &SpecTable, pre: Option<&Report>, post: Option<&Report>, so: Option<&Signoff>) -> String {
    render_with(table, pre, &[], post, so, &Runs::default())
}

/// The run records of the reports a datasheet is made of (each report's
/// JSON's `run`, `crate::record`): None for a report without one. The
/// sign-off, the PVT sweep and the behavioural model carry their own.
#[derive(Debug, Clone, Default)]
pub struct Runs {
    /// build/<block>/pre.json's
    pub pre: Option<Run>,
    /// post.json's: the graded extraction's
    pub post: Option<Run>,
    /// post_<mode>.json's, by mode: the extractions beside
    pub beside: Vec<(String, Option<Run>)>,
}

impl Runs {
    fn beside(&self, mode: &str) -> Option<&Run> {
        self.beside.iter().find(|(m, _)| m == mode).and_then(|(_, r)| r.as_ref())
    }
}

/// A section's line naming the runs it is made of: `Run: pre.json:
/// `um build ota5t` at 0010dbb, 2026-12-18 08:14 UTC.`, the JSONs of one
/// and the same run (as shown: `record::shown`) together, "run not
/// recorded" for those without a record. The staleness tests hold these
/// lines to their form and their files, not to their values: a fresh
/// build is another run.
pub fn run_line(items: &[(String, Option<&Run>)]) -> String {
    let mut groups: Vec<(Vec<&str>, String)> = vec![];
    for (f, r) in items {
        let shown = record::shown(*r);
        match groups.iter_mut().find(|(_, s)| *s == shown) {
            Some((files, _)) => files.push(f),
            None => groups.push((vec![f], shown)),
        }
    }
    let list: Vec<String> = groups.iter().map(|(files, shown)| format!("{}: {shown}", files.join(", "))).collect();
    match items.len() {
        0 => "Runs: none (nothing measured).".into(),
        1 => format!("Run: {}.", list[0]),
        _ => format!("Runs: {}.", list.join("; ")),
    }
}

/// What an extraction mode is called in the datasheet.
fn mode_words(m: &str) -> &'static str {
    match m {
        "rc" => "Magic's R+C extraction (wire resistance and coupling capacitance, ground capacitance counted once, quick nodes reduced)",
        "c" => "Magic's coupling-capacitance extraction (no wire resistance)",
        _ => "Magic's extraction",
    }
}

/// `render` with a column per extraction made beside the graded one
/// (`beside`: its mode and report), between pre and post; `runs`: the
/// reports' run records.
pub fn render_with(table: &SpecTable, pre: Option<&Report>, beside: &[(String, Report)], post: Option<&Report>, so: Option<&Signoff>, runs: &Runs) -> String {
    let mut o = String::new();
    let b = &table.block;
    let c = &table.conditions;
    let laid_out = b.stage == Stage::Gated;
    // the reports' runs, as each section names them
    let pre_run = pre.map(|_| ("pre.json".to_string(), runs.pre.as_ref()));
    let post_run = post.map(|_| ("post.json".to_string(), runs.post.as_ref()));
    let _ = writeln!(o, "# {}: {}\n", b.name, b.title);
    // the commands here; each section's run (command, commit, date) on its
    // own `Run:` line, prose the staleness tests hold to its form only
    let _ = writeln!(o, "Written by `make` (for this block alone, `um build {0}`) from specs/{0}.toml and the runs under build/{0}/, each section naming the run its figures come from (the command, the repository's commit, + uncommitted changes where the tree had any, and the UTC date, as the run's JSON records them); `um datasheet {0}` renders it again from those runs. Do not edit by hand.\n", b.name);
    // a condition a block's benches do not use is 0 in its table: left out
    let mut conds = vec![];
    if c.vcm != 0.0 {
        conds.push(format!("input common mode {} V", c.vcm));
    }
    if c.cload != 0.0 {
        conds.push(format!("load {} per output", eng(c.cload, "F")));
    }
    if c.ibias != 0.0 {
        conds.push(format!("bias {}", eng(c.ibias, "A")));
    }
    let conds = if conds.is_empty() { String::new() } else { format!("Conditions: {}. ", conds.join(", ")) };
    let _ = writeln!(o, "{conds}Ports: {}.\n", b.ports.join(" "));
    if !b.ports_note.is_empty() {
        let _ = writeln!(o, "{}\n", b.ports_note);
    }
    let corners: Vec<String> = table.corners.iter().map(|k| format!("{} ({} {} C {} V)", k.name, k.section(false), k.temp, k.vdd)).collect();
    let _ = writeln!(o, "Corners: {}. Monte Carlo: {} runs, seed {}, local mismatch at the typical corner (a 30-run sigma is good to about +-13 %).\n", corners.join(", "), c.mc_runs, c.mc_seed);
    if laid_out {
        let graded = so.map(|s| s.pex_mode.as_str()).unwrap_or("");
        let mut what = format!("pre = schematic; post {graded} = {} (graded)", mode_words(graded));
        for (m, _) in beside {
            let _ = write!(what, "; post {m} = {} (beside, not graded; the rows' benches only)", mode_words(m));
        }
        let _ = writeln!(o, "Each cell: figure (margin to the limit; negative is a miss). {what}.\n");
    } else {
        let _ = writeln!(o, "Stage: {:?}. Each cell: figure (margin to the limit; negative is a miss), schematic (pre-layout); no layout yet.\n", b.stage);
    }
    let mut items: Vec<(String, Option<&Run>)> = pre_run.iter().cloned().collect();
    for (m, _) in beside {
        items.push((format!("post_{m}.json"), runs.beside(m)));
    }
    items.extend(post_run.iter().cloned());
    let _ = writeln!(o, "{}\n", run_line(&items));
    let mut hdr = String::from("| row | kind | limit | required | bench |");
    let mut sep = String::from("|---|---|---|---|---|");
    for k in &table.corners {
        if laid_out {
            let _ = write!(hdr, " {} pre |", k.name);
            sep.push_str("---|");
            for (m, _) in beside {
                let _ = write!(hdr, " {} post {m} |", k.name);
                sep.push_str("---|");
            }
            let graded = so.map(|s| format!("post {}", s.pex_mode)).unwrap_or_else(|| "post".into());
            let _ = write!(hdr, " {} {graded} |", k.name);
            sep.push_str("---|");
        } else {
            let _ = write!(hdr, " {} |", k.name);
            sep.push_str("---|");
        }
    }
    let _ = writeln!(o, "{hdr}\n{sep}");
    for row in &table.rows {
        let s = if row.sense == Sense::Min { ">=" } else { "<=" };
        let kind = row.kind.name();
        let required = row.required.map(|v| eng(v, &row.unit)).unwrap_or_else(|| "none".into());
        let id = if row.revised() { format!("{} (revised)", row.id) } else { row.id.clone() };
        let mut line = format!("| {id} | {kind} | {s} {} | {required} | {} |", eng(row.limit, &row.unit), row.figure());
        let put = |line: &mut String, corner: &str| {
            if laid_out {
                let _ = write!(line, " {} |", cell(pre, &row.id, corner, &row.unit));
                for (_, r) in beside {
                    let _ = write!(line, " {} |", cell(Some(r), &row.id, corner, &row.unit));
                }
                let _ = write!(line, " {} |", cell(post, &row.id, corner, &row.unit));
            } else {
                let _ = write!(line, " {} |", cell(pre, &row.id, corner, &row.unit));
            }
        };
        match row.over {
            Over::Corners => {
                for k in &table.corners {
                    put(&mut line, &k.name);
                }
            }
            Over::MonteCarlo => {
                put(&mut line, MC_CORNER);
                let per = if laid_out { 2 + beside.len() } else { 1 };
                for _ in 0..(table.corners.len() - 1) * per {
                    line.push_str(" |");
                }
            }
        }
        if let Some(why) = &row.pending {
            // its bench is not written: no figure, and why
            line = format!("| {} | {} | {} {} | {} | {} | not built: {} |", row.id, row.kind.name(), if row.sense == Sense::Min { ">=" } else { "<=" }, eng(row.limit, &row.unit), row.required.map(|v| eng(v, &row.unit)).unwrap_or_else(|| "none".into()), row.figure(), cell_text(why));
            let per = if laid_out { 2 + beside.len() } else { 1 };
            for _ in 1..table.corners.len() * per {
                line.push_str(" |");
            }
        }
        let _ = writeln!(o, "{line}");
    }
    if !table.block.shown.is_empty() {
        let _ = writeln!(o, "\nBeside the rows, not graded (pre-layout):\n");
        let mut hdr = String::from("| figure | what | bench |");
        let mut sep = String::from("|---|---|---|");
        for k in &table.corners {
            let _ = write!(hdr, " {} |", k.name);
            sep.push_str("---|");
        }
        let _ = writeln!(o, "{hdr}\n{sep}");
        for s in &table.block.shown {
            let mut line = format!("| {} | {} | {} |", s.figure.rsplit('.').next().unwrap_or(&s.figure), cell_text(&s.desc), s.figure);
            for k in &table.corners {
                let v = pre.and_then(|r| r.measured.as_ref()).and_then(|m| m.get(&k.name, &s.figure));
                let _ = write!(line, " {} |", v.map(|v| eng(v, &s.unit)).unwrap_or_else(|| "n/a".into()));
            }
            let _ = writeln!(o, "{line}");
        }
    }
    for row in table.rows.iter().filter(|r| r.revised() || (r.required.is_none() && !r.reason.is_empty())) {
        let _ = writeln!(o, "\n{}: {}", row.id, row.reason);
    }
    // a row out of reach: the analysis and every recorded attempt, as the table holds them
    for row in table.rows.iter().filter(|r| r.out_of_reach.is_some()) {
        let _ = writeln!(o, "\n### {} out of reach (it stays in `make unmet`)\n\n{}\n", row.id, row.out_of_reach.as_deref().unwrap_or_default());
        let _ = writeln!(o, "| attempt | date | what | figure |\n|---|---|---|---|");
        for (k, a) in row.attempts.iter().enumerate() {
            let _ = writeln!(o, "| {} | {} | {} | {} |", k + 1, a.date, cell_text(&a.what), eng(a.figure, &row.unit));
        }
    }
    if laid_out {
        o.push_str(&render_worst(table, pre, post));
        let items: Vec<_> = post_run.iter().chain(&pre_run).cloned().collect();
        let _ = writeln!(o, "\n{}", run_line(&items));
    }

    // Each figure beside the independent bench or estimate that checks it.
    if !table.checks.is_empty() {
        let _ = writeln!(o, "\n## Cross-checks\n\nEach figure against the same quantity from an independent bench or an op-point estimate: a / b{}.\n", if laid_out { " (pre-layout; post-layout)" } else { "" });
        let items: Vec<_> = pre_run.iter().chain(&post_run).cloned().collect();
        let _ = writeln!(o, "{}\n", run_line(&items));
        let mut hdr = String::from("| check | a | b | agree when |");
        let mut sep = String::from("|---|---|---|---|");
        for k in &table.corners {
            let _ = write!(hdr, " {} |", k.name);
            sep.push_str("---|");
        }
        let _ = writeln!(o, "{hdr}\n{sep}");
        for ck in &table.checks {
            let tol = match (ck.ratio, ck.diff) {
                (Some(r), Some(d)) => format!("within {} of each other, or ratio within {r}, same sign", eng(d, &ck.unit)),
                (Some(r), _) => format!("ratio within {r}, same sign"),
                (_, Some(d)) => format!("within {}", eng(d, &ck.unit)),
                _ => String::new(),
            };
            let only = match ck.netlist {
                Some(spec::NetlistKind::Schematic) => " (schematic only)",
                Some(spec::NetlistKind::Extracted) => " (extracted only)",
                None => "",
            };
            let mut line = format!("| {}: {}{only} | {} | {} | {tol} |", ck.id, cell_text(&ck.desc), ck.a, ck.b);
            let corners: Vec<&str> = match ck.over {
                Over::Corners => table.corners.iter().map(|k| k.name.as_str()).collect(),
                Over::MonteCarlo => vec![MC_CORNER],
            };
            for k in &corners {
                let mut v = Vec::new();
                for r in [pre, post].into_iter().flatten() {
                    if let Some(x) = r.checks.iter().find(|x| x.check == ck.id && x.corner == *k) {
                        let f = |y: Option<f64>| y.map(|y| eng(y, &ck.unit)).unwrap_or_else(|| "n/a".into());
                        v.push(format!("{} / {}{}", f(x.a), f(x.b), if x.pass { "" } else { " DISAGREE" }));
                    }
                }
                let _ = write!(line, " {} |", v.join("; "));
            }
            for _ in corners.len()..table.corners.len() {
                line.push_str(" |");
            }
            let _ = writeln!(o, "{line}");
        }
    }

    let hand = hand_rows(&table.block.name);
    if let (false, Some(r)) = (hand.is_empty(), pre) {
        let _ = writeln!(o, "\n## Hand analysis against the benches\n\nThe sizing code's hand model (crates/cells) against the pre-layout benches; signed figures keep their signs.\n");
        let _ = writeln!(o, "{}\n", run_line(&pre_run.iter().cloned().collect::<Vec<_>>()));
        let _ = writeln!(o, "| row | corner | hand | simulated | simulated against hand (ratio, or difference in dB and deg) |\n|---|---|---|---|---|");
        for h in &hand {
            let Some(row) = table.row(h.row) else { continue };
            let sim = r.measured.as_ref().and_then(|m| m.get(h.corner, &row.figure()));
            let (simv, cmp) = match sim {
                Some(v) => (eng(v, &row.unit), against(v, h.hand, &row.unit)),
                None => ("n/a".into(), "-".into()),
            };
            let _ = writeln!(o, "| {} | {} | {} | {simv} | {cmp} |", h.row, h.corner, eng(h.hand, &row.unit));
        }
        for n in hand_notes(&table.block.name) {
            let _ = writeln!(o, "\n{n}");
        }
    }

    // GBW x CL / Itotal at each corner, where the table has both rows:
    // before layout, and after where there is a post-layout run
    for (r, which) in [(pre, "pre-layout"), (post, "post-layout")] {
        if let Some(line) = fom_line(table, r, which) {
            let _ = writeln!(o, "\n{line}");
        }
    }

    if let (Some(n), Some(m)) = (&table.noise, pre.and_then(|r| r.measured.as_ref())) {
        let noise = render_noise(table, n, m);
        if !noise.is_empty() {
            o.push_str(&noise);
            let _ = writeln!(o, "\nThe noise figures above: {}", run_line(&pre_run.iter().cloned().collect::<Vec<_>>()));
        }
    }

    // a table whose benches co-simulate a search (lab 5): the loop's section
    if !table.cosim.is_empty() {
        o.push_str(&crate::tuning::render(table, pre, &run_line(&pre_run.iter().cloned().collect::<Vec<_>>())));
    }

    if let Some(m) = &table.milestone {
        let _ = writeln!(o, "\n## Milestone: {}\n\n{}\n", m.name, m.note);
        let _ = writeln!(o, "| row | kind | required | limit | decision | reason |\n|---|---|---|---|---|---|");
        for row in &table.rows {
            let kind = row.kind.name();
            let required = row.required.map(|v| eng(v, &row.unit)).unwrap_or_else(|| "none".into());
            let decision = match row.required {
                Some(_) if row.revised() => "revised",
                Some(_) => "confirmed",
                None => "added",
            };
            let _ = writeln!(o, "| {} | {kind} | {required} | {} | {decision} | {} |", row.id, eng(row.limit, &row.unit), cell_text(&row.reason));
        }
    }

    if let Some(s) = so {
        // the extraction's settings as its script gave them to Magic
        let settings = match (&s.pex_ran, s.pex_cthresh) {
            (Some(r), _) => format!("style {}, extresist tolerance {}, cthresh {} fF, rthresh {} ohm (read back from the script that ran)", r.settings.style, r.settings.extresist_tolerance, r.settings.cthresh_ff, r.settings.rthresh_ohm),
            (None, Some(c)) => format!("cthresh {c}"),
            (None, None) => "not run".into(),
        };
        let _ = writeln!(o, "\nSign-off: KLayout DRC (sky130A_mr.drc, feol beol offgrid floating_met) {} errors; Magic drc(full) {} errors; LVS (Magic + netgen) {}; layout check {}; LEF check {}; extraction: Magic, mode {}, {settings}.",
            s.drc_klayout, s.drc_magic,
            if s.lvs_match { "match" } else { "MISMATCH" },
            if s.layout_check_pass { "pass" } else { "FAIL" },
            if s.lef_pass { "pass" } else { "FAIL" },
            s.pex_mode);
        for (m, _) in &s.pex_beside {
            let _ = writeln!(o, "\nBeside it, not graded: Magic, mode {m}.");
        }
        if let Some(rc) = &s.pex_rc {
            let (g, r) = (&rc.ground_once, &rc.reduce);
            let _ = writeln!(o, "\nR+C netlist: Magic wrote {} resistors on {} nodes and {} of capacitance to the substrate; counted once, {} (each net's from its .ext, over its nodes in Magic's shares); quick nodes reduced (at most {} resistors, time constant under {}) to {} resistors on {} nodes, {} capacitors.",
                g.resistors_before, g.nodes_before, eng(g.ground_c_before_f, "F"), eng(g.ground_c_after_f, "F"),
                rc.reduction.max_degree, eng(rc.reduction.tau_max_s, "s"), r.resistors_after, r.nodes_after, r.capacitors_after);
        }
        if let Some((w, h)) = s.size_um {
            let _ = writeln!(o, "\nCell: {w:.3} x {h:.3} um ({:.0} um2), as the LEF gives it.", w * h);
            if !table.block.layout_note.is_empty() {
                let _ = writeln!(o, "\n{}", table.block.layout_note);
            }
        }
        let _ = writeln!(o, "\n{}", run_line(&[("signoff.json".to_string(), s.run.as_ref())]));
    }
    o
}

#[cfg(test)]
mod tests {
    use super::*;

    /// A small laid-out table: a min row, a max row, a magnitude row, a
    /// Monte Carlo row and a stretch row, at three corners.
    fn table(stage: &str) -> SpecTable {
        let corner = |n: &str, t: f64, v: f64| format!("[[corners]]\nname = \"{n}\"\nprocess = \"{n}\"\ntemp = {t}\nvdd = {v}\n");
        let row = |id: &str, bench: &str, key: &str, limit: f64, sense: &str, unit: &str, kind: &str, extra: &str| {
            format!("[[rows]]\nid = \"{id}\"\ndesc = \"{id}\"\nbench = \"{bench}\"\nkey = \"{key}\"\nlimit = {limit:e}\nsense = \"{sense}\"\nunit = \"{unit}\"\nkind = \"{kind}\"\n{extra}\n")
        };
        let text = [
            format!("[block]\nname = \"t\"\nsubckt = \"t\"\nports = [\"a\"]\nstage = \"{stage}\"\ntitle = \"test\"\n"),
            "[conditions]\nvcm = 0.9\ncload = 2e-12\nmc_runs = 30\nmc_runs_full = 300\nmc_seed = 42\n".into(),
            corner("tt", 27.0, 1.8),
            corner("ss", 125.0, 1.62),
            corner("ff", -40.0, 1.98),
            row("gbw", "ac_ol", "gbw_hz", 10e6, "min", "Hz", "binding", ""),
            row("idd", "op", "idd_a", 60e-6, "max", "A", "binding", ""),
            row("offset_sys", "offset", "offset_sys_v", 3e-3, "max", "V", "binding", "magnitude = true"),
            row("offset_sigma", "mc", "offset_v", 2e-3, "max", "V", "binding", "stat = \"sigma\"\nover = \"montecarlo\""),
            row("noise", "noise", "noise_v", 8e-9, "max", "V/rtHz", "stretch", ""),
        ]
        .concat();
        toml::from_str(&text).unwrap()
    }

    /// A report graded from (row, corner, value).
    fn report(t: &SpecTable, figures: &[(&str, &str, f64)]) -> Report {
        Report {
            block: "t".into(),
            netlist: "t.spice".into(),
            rejected: None,
            notes: vec![],
            grades: figures.iter().map(|(row, corner, v)| t.row(row).unwrap().grade(corner, Some(*v))).collect(),
            checks: vec![],
            measured: None,
        }
    }

    fn line<'a>(text: &'a str, section: &str, id: &str) -> &'a str {
        let (_, after) = text.split_once(section).unwrap_or_else(|| panic!("no {section} in\n{text}"));
        after.lines().find(|l| l.starts_with(&format!("| {id} |"))).unwrap_or_else(|| panic!("no row {id} in\n{after}"))
    }

    const SECTION: &str = "## Worst corner after extraction";

    #[test]
    fn worst_corner_follows_the_row_sense() {
        let t = table("gated");
        let r = report(
            &t,
            &[
                ("gbw", "tt", 20e6),
                ("gbw", "ss", 16e6),
                ("gbw", "ff", 24e6),
                ("idd", "tt", 38e-6),
                ("idd", "ss", 39e-6),
                ("idd", "ff", 37e-6),
                ("offset_sys", "tt", -2.5e-3),
                ("offset_sys", "ss", 1e-3),
                ("offset_sys", "ff", 2e-3),
            ],
        );
        let at = |id: &str| worst_grade(&t, &r, t.row(id).unwrap()).unwrap().grade.corner.clone();
        // a min row: the lowest
        assert_eq!(at("gbw"), "ss");
        // a max row: the highest, not the lowest (ff) that min would pick
        assert_eq!(at("idd"), "ss");
        // a magnitude row: the largest |value| (tt), not the largest value (ff)
        assert_eq!(at("offset_sys"), "tt");
        let w = worst_grade(&t, &r, t.row("offset_sys").unwrap()).unwrap();
        assert_eq!(w.grade.value, Some(2.5e-3));
        assert_eq!((w.measured, w.corners), (3, 3));
        // nothing measured: none
        assert!(worst_grade(&t, &r, t.row("noise").unwrap()).is_none());
    }

    #[test]
    fn worst_table_margins_signs_and_goal() {
        let t = table("gated");
        let post = report(
            &t,
            &[
                ("gbw", "tt", 19.771e6),
                ("gbw", "ss", 15.985e6),
                ("gbw", "ff", 23.338e6),
                // ss misses by 6 uA: -10 % of the limit
                ("idd", "tt", 38e-6),
                ("idd", "ss", 66e-6),
                ("idd", "ff", 37e-6),
                ("offset_sys", "tt", -2.8e-3),
                ("offset_sys", "ss", 1e-3),
                ("offset_sys", "ff", 2e-3),
                ("offset_sigma", MC_CORNER, 0.96063e-3),
            ],
        );
        let pre = report(&t, &[("gbw", "tt", 20.354e6), ("gbw", "ss", 16.554e6), ("gbw", "ff", 23.861e6), ("idd", "tt", 38e-6), ("idd", "ss", 39e-6), ("idd", "ff", 37e-6)]);
        let ds = render(&t, Some(&pre), Some(&post), None);
        assert_eq!(
            line(&ds, SECTION, "gbw"),
            "| gbw | binding | >= 10.000 MHz | 15.985 MHz | ss | +5.985 MHz (+59.9 %) | 16.554 MHz | ss | +6.554 MHz (+65.5 %) | yes |"
        );
        // a miss: negative margin and share, goal not met
        assert_eq!(line(&ds, SECTION, "idd"), "| idd | binding | <= 60.000 uA | 66.000 uA | ss | -6.000 uA (-10.0 %) | 39.000 uA | ss | +21.000 uA (+35.0 %) | no |");
        // a magnitude row: |value|, 6.7 % short of the goal though it passes
        assert_eq!(line(&ds, SECTION, "offset_sys"), "| offset_sys | binding | <= 3.000 mV | 2.800 mV | tt | +200.000 uV (+6.7 %) | not measured | | | no |");
        // the Monte Carlo row's one figure
        assert_eq!(line(&ds, SECTION, "offset_sigma"), "| offset_sigma | binding | <= 2.000 mV | 960.630 uV | mc | +1.039 mV (+52.0 %) | not measured | | | yes |");
        // no post-layout figure; a stretch row has no goal
        assert_eq!(line(&ds, SECTION, "noise"), "| noise | stretch | <= 8.000 nV/rtHz | not measured | | | not measured | | | - |");
        assert!(ds.contains("10 % goal after extraction met on 2 of 4 binding rows (not: idd, offset_sys)."), "{ds}");
        assert!(ds.contains("| 10 % goal |"), "{ds}");
        // the main table is the first with each row, as before
        let first = ds.lines().find(|l| l.starts_with("| gbw ")).unwrap();
        assert!(first.starts_with("| gbw | binding | >= 10.000 MHz | none | ac_ol.gbw_hz | 20.354 MHz (+10.354 MHz) | 19.771 MHz (+9.771 MHz) |"), "{first}");
    }

    /// Each section names the runs its figures come from, from the
    /// records it is given: the rows every report, the worst corner post
    /// and pre, the sign-off its own, the PVT table the sweep's; a report
    /// without a record says "run not recorded", one not there is not
    /// named.
    #[test]
    fn every_section_names_its_run() {
        let t = table("gated");
        let run = |c: char, dirty| Run { command: "um build t".into(), commit: c.to_string().repeat(40), dirty, date: "2026-12-18T08:14:59Z".into() };
        let pre = report(&t, &[("gbw", "tt", 20e6)]);
        let post = report(&t, &[("gbw", "tt", 19e6)]);
        let runs = Runs { pre: Some(run('a', false)), post: Some(run('b', true)), beside: vec![("c".into(), None)] };
        let mut so = crate::Signoff::from_drc(&signoff::DrcReport { deck: "k".into(), total: 0, by_rule: Default::default(), report_path: "/x".into() }, &signoff::DrcReport { deck: "m".into(), total: 0, by_rule: Default::default(), report_path: "/x".into() });
        so.run = Some(run('c', false));
        let ds = render_with(&t, Some(&pre), &[("c".into(), post.clone())], Some(&post), Some(&so), &runs);
        let lines: Vec<&str> = ds.lines().filter(|l| l.starts_with("Run: ") || l.starts_with("Runs: ")).collect();
        let (a, b) = ("`um build t` at aaaaaaa, 2026-12-18 08:14 UTC", "`um build t` at bbbbbbb + uncommitted changes, 2026-12-18 08:14 UTC");
        assert_eq!(
            lines,
            [
                format!("Runs: pre.json: {a}; post_c.json: run not recorded; post.json: {b}."),
                format!("Runs: post.json: {b}; pre.json: {a}."),
                "Run: signoff.json: `um build t` at ccccccc, 2026-12-18 08:14 UTC.".to_string(),
            ],
            "{ds}"
        );
        // the rows' line sits above their table, the worst corner's under its own
        assert!(ds.find(&lines[0][..]).unwrap() < ds.find("| row | kind | limit | required |").unwrap());
        assert!(ds.find(SECTION).unwrap() < ds.find(&lines[1][..]).unwrap());
        // the JSONs of one run together, in the order first named
        let same = Runs { pre: Some(run('a', false)), post: Some(run('a', false)), beside: vec![("c".into(), None)] };
        let ds = render_with(&t, Some(&pre), &[("c".into(), post.clone())], Some(&post), Some(&so), &same);
        assert!(ds.contains(&format!("\nRuns: pre.json, post.json: {a}; post_c.json: run not recorded.\n")), "{ds}");
        // no post-layout run: not named; no record at all: not recorded
        let ds = render(&t, Some(&pre), None, None);
        assert!(ds.contains("\nRun: pre.json: run not recorded.\n\n"), "{ds}");
        let ds = render(&t, None, None, None);
        assert!(ds.contains("\nRuns: none (nothing measured).\n"), "{ds}");
        let p = crate::pvt::Pvt { netlist: "extracted".into(), processes: vec![], temps: vec![], vdds: vec![], points: vec![], errors: vec![], run: None };
        assert!(render_pvt(&t, &p).contains("\nRun: pvt.json: run not recorded.\n"));
        let p = crate::pvt::Pvt { run: Some(run('d', false)), ..p };
        assert!(render_pvt(&t, &p).contains("\nRun: pvt.json: `um build t` at ddddddd, 2026-12-18 08:14 UTC.\n"));
    }

    #[test]
    fn missing_post_figure_says_not_measured() {
        let t = table("gated");
        let pre = report(&t, &[("gbw", "tt", 20e6), ("gbw", "ss", 16e6), ("gbw", "ff", 24e6)]);
        // no post-layout run at all
        let ds = render(&t, Some(&pre), None, None);
        assert_eq!(line(&ds, SECTION, "gbw"), "| gbw | binding | >= 10.000 MHz | not measured | | | 16.000 MHz | ss | +6.000 MHz (+60.0 %) | no |");
        // a post-layout run whose bench gave nothing, or gave one corner only
        let mut post = report(&t, &[("gbw", "tt", 20e6)]);
        post.grades.push(t.row("idd").unwrap().grade("tt", None));
        let ds = render(&t, Some(&pre), Some(&post), None);
        assert!(line(&ds, SECTION, "idd").starts_with("| idd | binding | <= 60.000 uA | not measured | | |"), "{ds}");
        assert_eq!(line(&ds, SECTION, "gbw"), "| gbw | binding | >= 10.000 MHz | 20.000 MHz | tt (1 of 3 corners measured) | +10.000 MHz (+100.0 %) | 16.000 MHz | ss | +6.000 MHz (+60.0 %) | no |");
    }

    #[test]
    fn goal_is_met_at_exactly_the_goal_and_only_for_a_laid_out_block() {
        let t = table("gated");
        let post = report(&t, &[("gbw", "tt", 11e6), ("gbw", "ss", 12e6), ("gbw", "ff", 13e6)]);
        assert!(worst_grade(&t, &post, t.row("gbw").unwrap()).unwrap().meets_goal());
        let post = report(&t, &[("gbw", "tt", 10.99e6), ("gbw", "ss", 12e6), ("gbw", "ff", 13e6)]);
        assert!(!worst_grade(&t, &post, t.row("gbw").unwrap()).unwrap().meets_goal());
        let ds = render(&table("schematic"), Some(&post), None, None);
        assert!(!ds.contains(SECTION), "{ds}");
    }

    #[test]
    fn figure_of_merit_before_and_after_layout() {
        let t = table("gated");
        let measured = |gbw: [f64; 3], idd: f64| {
            let mut m = sim::Measured::default();
            for (k, g) in ["tt", "ss", "ff"].into_iter().zip(gbw) {
                m.corners.insert(k.into(), [("ac_ol.gbw_hz".to_string(), g), ("op.idd_a".to_string(), idd)].into());
            }
            m
        };
        let mut pre = report(&t, &[]);
        pre.measured = Some(measured([20e6, 16e6, 24e6], 40e-6));
        let mut post = report(&t, &[]);
        post.measured = Some(measured([19e6, 15e6, 23e6], 40e-6));
        let ds = render(&t, Some(&pre), Some(&post), None);
        assert!(ds.contains("\nFigure of merit GBW x CL / Itotal (MHz pF/mA, pre-layout): tt 1000, ss 800, ff 1200; worst 800.\n"), "{ds}");
        assert!(ds.contains("\nFigure of merit GBW x CL / Itotal (MHz pF/mA, post-layout): tt 950, ss 750, ff 1150; worst 750.\n"), "{ds}");
        let ds = render(&t, Some(&pre), None, None);
        assert!(!ds.contains("post-layout):"), "{ds}");
    }

    /// The figure of merit's worst corner, the figures in both orders and
    /// with the worst first, in the middle and last.
    #[test]
    fn figure_of_merit_worst_in_any_order() {
        let f = |v: &[(&str, f64)]| v.iter().map(|(k, x)| (k.to_string(), *x)).collect::<Vec<_>>();
        for v in [[("tt", 1000.0), ("ss", 800.0), ("ff", 1200.0)], [("ss", 800.0), ("ff", 1200.0), ("tt", 1000.0)], [("ff", 1200.0), ("tt", 1000.0), ("ss", 800.0)]] {
            let mut r = v;
            r.reverse();
            assert_eq!(fom_worst(&f(&v)), Some(("ss", 800.0)), "{v:?}");
            assert_eq!(fom_worst(&f(&r)), Some(("ss", 800.0)), "{r:?}");
        }
        assert_eq!(fom_worst(&[]), None);
    }
}

/// The behavioural model's section: each held figure at each corner, the
/// reference's pre-layout figure beside the model's, and the tolerance.
/// The noise bench as the table's `[noise]` section reads it: eqs. 2 and 3
/// beside .noise over the band at each corner, the values they took, and
/// the contributors ranked at the share frequency.
pub fn render_noise(table: &SpecTable, n: &spec::NoiseSpec, m: &sim::Measured) -> String {
    let mut o = String::new();
    if m.noise.is_empty() {
        return o;
    }
    let _ = writeln!(
        o,
        "\n## Output noise: the paper's noise transfer functions against .noise\n\nThe noise bench (benches/{}/{}.sp) runs ngspice's .noise of v(outp,outn) with every device's contribution; the runner groups them by instance (specs: [noise], crates/sim/src/noise.rs). Eq. 2 (Ra2) and eq. 3 (the last op-amp) of \"A baseband LPF for GSM, TD-SCDMA and WCDMA multi-mode transmitters\" (section 2), evaluated in crates/filter::noise with the last biquad's element values at the corner (kit formulas at its fets, passives and temperature: the p side's chains, both sides' Ra in eq. 2) and, in eq. 3, the input noise of the subcircuit XOTA22 calls from lab 1's noise bench at the same corner (white plus the fitted flicker part, S = th^2 + fl^2 (1 MHz/f)^ef). Each cell: output noise in nV/rtHz, .noise / eq. / difference in dB; the one-pole column takes both integrators' OTAs as one pole at lab 1's gain-bandwidth product (ac_ol.gbw_product_hz of the same subcircuit and corner): the synthesis's model, not the paper's, shown to say what the difference is made of. The rows {} and {} grade the largest |dB| of the paper's equations over {} to {} Hz.\n",
        table.block.name,
        n.bench,
        n.eq2_key,
        n.eq3_key,
        table.params.get(&n.fmin).map(|p| p.value(false)).unwrap_or(f64::NAN),
        table.params.get(&n.fmax).map(|p| p.value(false)).unwrap_or(f64::NAN),
    );
    let db = |a: f64, b: f64| 20.0 * (a / b).log10();
    for c in &table.corners {
        let Some(v) = m.noise.get(&c.name) else { continue };
        if let Some(e) = &v.elements {
            let _ = write!(o, "\n{} ({} C): Rin2 {:.0}, Ra2 {:.0}, Rb2 {:.0}, RQ2 {:.0} ohm, CQ2 {:.3} pF, CI2 {:.3} pF", c.name, c.temp, e.rin, e.ra, e.rb, e.rq, e.cq * 1e12, e.ci * 1e12);
        }
        if let Some(x) = &v.opamp {
            let _ = write!(o, "; the last OTA's input noise {:.2} nV/rtHz white, {:.2} nV/rtHz flicker at 1 MHz, exponent {:.3}{}", x.thermal_v_rthz * 1e9, x.flicker_v_rthz_1mhz * 1e9, x.flicker_ef, x.gbw_hz.map(|g| format!(", GBW {:.1} MHz", g / 1e6)).unwrap_or_default());
        }
        let _ = writeln!(o, ".\n\n| f (Hz) | Ra2: .noise / eq. 2 / dB | eq. 2 one-pole, dB | last op-amp: .noise / eq. 3 / dB | eq. 3 one-pole, dB |\n|---|---|---|---|---|");
        let k = v.freqs.len();
        // every third point, the last, and where each equation is furthest
        // off (the row's figure): the band from the flat passband through
        // the high-Q peak
        let far = |sim: &[f64], hand: &[f64]| (0..sim.len().min(hand.len())).max_by(|&a, &b| db(sim[a], hand[a]).abs().total_cmp(&db(sim[b], hand[b]).abs()));
        let worst = [far(&v.eq2_sim, &v.eq2_hand), far(&v.eq3_sim, &v.eq3_hand)];
        for i in (0..k).filter(|i| i % 3 == 0 || *i + 1 == k || worst.contains(&Some(*i))) {
            let cellv = |sim: &[f64], hand: &[f64]| match (sim.get(i), hand.get(i)) {
                (Some(a), Some(b)) => format!("{:.2} / {:.2} / {:+.2}", a * 1e9, b * 1e9, db(*a, *b)),
                _ => "n/a".into(),
            };
            let one = |sim: &[f64], g: &[f64]| match (sim.get(i), g.get(i)) {
                (Some(a), Some(b)) => format!("{:+.2}", db(*a, *b)),
                _ => "n/a".into(),
            };
            let _ = writeln!(o, "| {:.3e} | {} | {} | {} | {} |", v.freqs[i], cellv(&v.eq2_sim, &v.eq2_hand), one(&v.eq2_sim, &v.eq2_gbw), cellv(&v.eq3_sim, &v.eq3_hand), one(&v.eq3_sim, &v.eq3_gbw));
        }
    }
    let _ = writeln!(o, "\n### Contributors at {:.1} MHz, ranked\n\nEach group's share of ngspice's total output noise power (the row {} grades the share of {}); the check noise_total_sum holds the sum of every contribution to the total.\n", table.params.get(&n.share_f).map(|p| p.value(false)).unwrap_or(f64::NAN) / 1e6, n.share_key, n.share.join(" and "));
    let names: Vec<&str> = table.corners.iter().map(|c| c.name.as_str()).filter(|c| m.noise.contains_key(*c)).collect();
    let _ = writeln!(o, "| rank | {} |\n|---|{}", names.iter().map(|c| format!("{c}: group, share, nV/rtHz")).collect::<Vec<_>>().join(" | "), "---|".repeat(names.len()));
    let rows = names.iter().map(|c| m.noise[*c].ranking.len()).max().unwrap_or(0);
    for i in 0..rows {
        let cells: Vec<String> = names.iter().map(|c| m.noise[*c].ranking.get(i).map(|x| format!("{}, {:.2} %, {:.3}", x.id, x.share * 100.0, x.v2.sqrt() * 1e9)).unwrap_or_default()).collect();
        let _ = writeln!(o, "| {} | {} |", i + 1, cells.join(" | "));
    }
    for c in &names {
        if let Some([a, b, x, y]) = m.noise[*c].share_check {
            let _ = writeln!(o, "\nAt {c}, the share's two terms against the one-pole forms: {} {:+.2} dB, {} {:+.2} dB (.noise over the form, power).", n.eq2, 10.0 * (a / b).log10(), n.eq3, 10.0 * (x / y).log10());
        }
    }
    let _ = writeln!(o, "\nTotal at each corner: {}. The groups: {}.", names.iter().map(|c| format!("{c} {:.3} nV/rtHz", m.noise[*c].total_v2.sqrt() * 1e9)).collect::<Vec<_>>().join(", "), n.groups.iter().map(|g| format!("{} ({})", g.id, g.desc)).collect::<Vec<_>>().join("; "));
    o
}

/// `pre_run`: the run record of the pre-layout report the reference's
/// figures come from.
pub fn render_va(r: &crate::va::VaReport, pre_run: Option<&Run>) -> String {
    let mut o = String::new();
    let _ = writeln!(
        o,
        "\n## Behavioural model\n\nlabs/lab1/lab1_ota.va (Verilog-A, compiled by OpenVAF, loaded by ngspice as OSDI) with the parameters of labs/lab1/lab1_ota_va.toml, fitted per corner to the reference's pre-layout figures (`um fit-va lab1_ota`) and graded by the same lab 1 benches (`um va lab1_ota`, which `um build lab1_ota` runs too). Each cell: reference / model. A behavioural model, not a signed-off block.\n"
    );
    let _ = writeln!(o, "{}\n", run_line(&[("va.json".to_string(), r.run.as_ref()), ("pre.json".to_string(), pre_run)]));
    let mut corners: Vec<&str> = Vec::new();
    for c in &r.compared {
        if !corners.contains(&c.corner.as_str()) {
            corners.push(&c.corner);
        }
    }
    let mut hdr = String::from("| figure | bench | agree when |");
    let mut sep = String::from("|---|---|---|");
    for k in &corners {
        let _ = write!(hdr, " {k} |");
        sep.push_str("---|");
    }
    let _ = writeln!(o, "{hdr}\n{sep}");
    for h in crate::va::HELD {
        let tol = match h.tol {
            crate::va::Tol::Ratio(x) => format!("ratio within {:.0} %", x * 100.0),
            crate::va::Tol::Diff(x) => format!("within {}", eng(x, h.unit)),
        };
        let mut line = format!("| {} | {} | {tol} |", h.id, h.addr);
        for k in &corners {
            let f = |v: Option<f64>| v.map(|v| eng(v, h.unit)).unwrap_or_else(|| "n/a".into());
            match r.compared.iter().find(|c| c.id == h.id && c.corner == *k) {
                Some(c) => {
                    let _ = write!(line, " {} / {}{} |", f(c.reference), f(c.model), if c.pass { "" } else { " OUT" });
                }
                None => line.push_str(" - |"),
            }
        }
        let _ = writeln!(o, "{line}");
    }
    if !r.errors.is_empty() {
        let _ = writeln!(o, "\nBench errors of the model: {}", r.errors.join("; "));
    }
    o
}

/// The table's rows as the lab sheet prints them: id, what it is, limit,
/// kind, the bench and key that give the figure (written from the spec
/// table; labs/lab1/README.md holds this text between its markers).
pub fn lab_table(t: &SpecTable) -> String {
    let mut o = String::new();
    let corners: Vec<&str> = t.corners.iter().map(|c| c.name.as_str()).collect();
    let cs: Vec<String> = t.corners.iter().map(|k| format!("{} ({} section, {} C, {} V)", k.name, k.process.section(false), k.temp, k.vdd)).collect();
    let c = &t.conditions;
    let _ = writeln!(
        o,
        "Ports, in order: {}. Conditions: {} into ibias, {} on each output, input common mode {} V. Corners: {}. Monte Carlo: {} draws of local mismatch at the typical corner, seed {}.\n",
        t.block.ports.join(" "),
        eng(c.ibias, "A"),
        eng(c.cload, "F"),
        c.vcm,
        cs.join(", "),
        c.mc_runs,
        c.mc_seed
    );
    let _ = writeln!(o, "| row | what | limit | kind | graded at | figure (bench.key) |");
    let _ = writeln!(o, "|---|---|---|---|---|---|");
    for r in &t.rows {
        let s = if r.sense == Sense::Min { ">=" } else { "<=" };
        let at = if r.over == Over::MonteCarlo { format!("{} Monte Carlo draws", t.conditions.mc_runs) } else { corners.join(", ") };
        let lim = if r.magnitude { format!("\\|x\\| {s} {}", eng(r.limit, &r.unit)) } else { format!("{s} {}", eng(r.limit, &r.unit)) };
        let _ = writeln!(o, "| {} | {} | {lim} | {} | {at} | {} |", r.id, cell_text(&r.desc), r.kind.name(), r.figure());
    }
    o
}

/// Lab 4's hand figures (crates/cells/src/lab4_gain_array): each corner's
/// worst gain error and worst step error over the 81 settings (the string
/// and Rf at the corner's process and temperature, the switches' RON_UM,
/// an ideal OTA), signed as the benches print them.
fn lab4_hand_rows() -> Vec<HandRow> {
    use cells::lab4_gain_array as a;
    let mut v = Vec::new();
    for c in ["tt", "ss", "ff"] {
        if let Some((g, s)) = a::hand_worst(c) {
            v.push(HandRow { row: "gain_err", corner: c, hand: g });
            v.push(HandRow { row: "step_err", corner: c, hand: s });
        }
    }
    v
}

/// Lab 4's notes: the array's design and the 81 settings by hand.
fn lab4_notes() -> Vec<String> {
    use cells::lab4_gain_array as a;
    let worst_pelgrom = (0..a::SETTINGS).map(a::pelgrom_gain_db).fold((0.0f64, 0.0f64), |w, x| (w.0.max(x.0), w.1.max(x.1)));
    vec![
        "Hand figures: Rf over the tap's string and its two switches in series (RON_UM per um of width at the summing node's 0.9 V), each resistor piece at the corner's process and temperature by the kit's formulas (the heads carry no temperature coefficient, the bodies do: a tap's share of heads against Rf's moves its ratio with temperature), an ideal OTA (lab1_ota's finite gain lowers every gain by about (1 + Rf/Rin)/A0, under 0.01 dB).".to_string(),
        format!("Mismatch by Pelgrom (the kit's res_high_po body 2.06 % um and heads 6.3 % of their resistance over sqrt(w), every piece its own draw, one side): the gain's sigma at most {:.4} dB, a step's at most {:.4} dB over the 81 settings (each setting's in the table below).", worst_pelgrom.0, worst_pelgrom.1),
        format!("The 81 settings (crates/cells/src/lab4_gain_array::settings_table):\n\n{}", a::settings_table().trim_end()),
    ]
}

/// The corner of the largest magnitude and its figure, signed (the first
/// of equal ones); None for none.
pub fn worst_corner<'a>(vals: &[(&'a str, f64)]) -> Option<(&'a str, f64)> {
    vals.iter().copied().fold(None, |w: Option<(&str, f64)>, (c, v)| match w {
        Some((_, x)) if x.abs() >= v.abs() => w,
        _ => Some((c, v)),
    })
}

/// Lab 4's 81 settings as measured: each setting's gain error and step
/// error at every corner and the worst corner's (the largest magnitude),
/// from the gains bench (`gains.gain_err_db_<k>`, `gains.step_err_db_<k>`).
pub fn render_lab4_settings(t: &SpecTable, pre: Option<&Report>, pre_run: Option<&Run>) -> String {
    let mut o = String::new();
    let corners: Vec<&str> = t.corners.iter().map(|c| c.name.as_str()).collect();
    let p = |k: &str| t.params.get(k).map(|p| p.value(false)).unwrap_or(f64::NAN);
    let _ = writeln!(o, "\n## The 81 settings\n\nEach setting's gain error (its gain at {} Hz against -k/2 dB) and step error (its gain less the setting before it's, against -0.5 dB) at every corner, and the worst corner's, the largest magnitude (gains bench: AC, each setting's own op point, pre-layout). Beside them, not graded: the droop, the gain at hd_f ({} Hz, the linearity tone) against its own at {} Hz, the worst corner's: at the lowest gains the string's megohms meet its own and the switches' capacitance, a pole far inside the filter's band that no row of the table grades. {}\n", p("gain_f"), p("hd_f"), p("gain_f"), run_line(&[("pre.json".to_string(), pre_run)]));
    let mut hdr = String::from("| k | gain (dB) |");
    let mut sep = String::from("|---|---|");
    for c in &corners {
        let _ = write!(hdr, " gain error {c} |");
        sep.push_str("---|");
    }
    hdr.push_str(" worst |");
    sep.push_str("---|");
    for c in &corners {
        let _ = write!(hdr, " step error {c} |");
        sep.push_str("---|");
    }
    hdr.push_str(" worst |");
    sep.push_str("---|");
    // the gain at the linearity tone against its own at gain_f: shown, not
    // graded (the strings' megohms against their capacitance)
    hdr.push_str(" droop at hd_f, worst |");
    sep.push_str("---|");
    let _ = writeln!(o, "{hdr}\n{sep}");
    let m = pre.and_then(|r| r.measured.as_ref());
    let get = |c: &str, key: String| m.and_then(|m| m.get(c, &key));
    let f = |v: Option<f64>| v.map(|v| format!("{v:+.4}")).unwrap_or_else(|| "n/a".into());
    for k in 0..81u32 {
        let mut line = format!("| {k} | {:.1} |", -0.5 * k as f64 + 0.0);
        for part in ["gain_err_db", "step_err_db"] {
            let vals: Vec<(&str, Option<f64>)> = corners.iter().map(|c| (*c, if part == "step_err_db" && k == 0 { None } else { get(c, format!("gains.{part}_{k}")) })).collect();
            for (_, v) in &vals {
                let _ = write!(line, " {} |", if part == "step_err_db" && k == 0 { "-".to_string() } else { f(*v) });
            }
            // the worst corner: the largest magnitude, named
            let known: Vec<(&str, f64)> = vals.iter().filter_map(|(c, v)| v.map(|v| (*c, v))).collect();
            let worst = worst_corner(&known);
            let all = vals.iter().all(|(_, v)| v.is_some());
            let _ = write!(line, " {} |", match (worst, all) {
                (_, _) if part == "step_err_db" && k == 0 => "-".to_string(),
                (Some((c, v)), true) => format!("{v:+.4} ({c})"),
                _ => "n/a".to_string(),
            });
        }
        let droop: Vec<(&str, f64)> = corners.iter().filter_map(|c| get(c, format!("gains.droop_db_{k}")).map(|v| (*c, v))).collect();
        let _ = write!(line, " {} |", match worst_corner(&droop) {
            Some((c, v)) if droop.len() == corners.len() => format!("{v:+.2} ({c})"),
            _ => "n/a".to_string(),
        });
        let _ = writeln!(o, "{line}");
    }
    o
}
