//! lab4_gain_array: lab 4's gain resistor array, the input resistor of a
//! fully differential inverting stage on lab1_ota at transistor level,
//! -40 to 0 dB in 0.5 dB steps, its switches at the op-amp's virtual
//! ground (the baseband LPF paper, section 3, Fig. 4b); kit devices only.
//! In the order a student works it:
//!
//! 1. The stage. Rf, the filter's feedback resistor (lab 2's first
//!    biquad's Rb: 24 units of 1.41 x 3.5 um, 26.02 kohm, drawn as one
//!    1.41 um res_high_po of that value), from each output back to the
//!    opposite summing node, with Cf across it (the 3.6 MHz setting's
//!    pole, 1.2131 x 3.6 MHz, in 5 x 5 um MIM units; it also gives the
//!    loop the phase lead the summing node's switch capacitance takes away).
//!    The gain is Rf / Rin: setting k (k = 0 .. 80, -k/2 dB) asks
//!    Rin = Rf x 10^(k/40), 26 kohm to 2.6 Mohm.
//! 2. The string. Each side's Rin is one string of 1.41 um res_high_po from
//!    the input: a first piece equal to Rf (0 dB, the same device), then
//!    80 segments, tap k at Rf x 10^(k/40) (`taps`). A segment is one
//!    device (or a few equal ones in series where it would be longer than
//!    `L_MAX`), its length on the kit's 5 nm grid: what the rounding leaves
//!    is `Tap::rounding_db`, under 1e-3 dB. Every piece has the same width,
//!    so a ratio moves only by the heads (the kit's head resistance has no
//!    temperature coefficient, its body has): `hand_gain_err_db` takes that
//!    from the kit's formulas at each corner's temperature.
//! 3. The switches. Tap k reaches its summing node through two nfet_01v8
//!    switches in series, both at the virtual ground: a tap switch (gate on
//!    the fine line l<b>, b = k mod 8, from g0 .. g2) from the tap onto its
//!    group's node c<a> (a = k div 8, from g3 .. g6), and the group's
//!    switch (gate on h<a>) onto the summing node. Eleven group switches on
//!    the summing node, not 81: a small summing-node capacitance. Each tap
//!    switch is sized in proportion to its tap's conductance (Ron / Rin the
//!    same share at every setting: the switches scale every gain alike and
//!    add no step error), each group switch to its group's first tap
//!    (its share falls by 3.5 dB across the group: 0.33 x `SHARE_GROUP`
//!    of step error where a group starts). Sized at the slow corner, where
//!    the nfet at the summing node's 0.9 V is nearly off (`RON_UM`).
//! 4. The decoder. g6 .. g0 is the setting k in binary (0 for 0 dB, 80
//!    for -40 dB): seven inverters, eight NOR3 fine lines, eleven NOR4
//!    group lines, kit fets at the supply. Codes 81 to 127 select no tap
//!    (no input: the stage's output rests at its common mode).
//!
//! The second reference (`Placement::Output`, subcircuit
//! lab4_gain_array_out) is the same string and switches turned round: the
//! string from the summing node, the switches between the taps and the
//! input, where the signal swings. An nfet alone there cuts off on the
//! signal's high half (its gate at the supply, its source at 0.9 V + 0.2 V),
//! so each switch is a transmission gate: the same nfet and a pfet of
//! `PFET_RATIO` its width, their gates on the line and its complement.
//!
//! Ports (order fixed by specs/lab4_gain_array.toml): vdd vss ibias inp inn
//! outp outn vcmref g0 .. g6.

use crate::lab1_ota::{Lab1Ota, Sizing as OtaSizing};
use crate::size::{on_grid, MosSize};
use filter::UNIT;
use kit::Process;
use netlist::{Element, Subckt};
use std::f64::consts::PI;

/// Port order of the subcircuit (fixed by specs/lab4_gain_array.toml).
pub const PORTS: [&str; 15] = ["vdd", "vss", "ibias", "inp", "inn", "outp", "outn", "vcmref", "g0", "g1", "g2", "g3", "g4", "g5", "g6"];

/// The settings: k = 0 .. 80, gain -k/2 dB.
pub const SETTINGS: u32 = 81;
/// Taps per group: the fine lines, g0 .. g2.
pub const FINE: u32 = 8;
/// Groups: the group lines, g3 .. g6 from 0 to 10.
pub const GROUPS: u32 = 11;
/// The step, dB.
pub const STEP_DB: f64 = 0.5;

/// res_high_po width of every resistor, um (lab 2's).
pub const R_W: f64 = 1.41;
/// The longest single resistor, um: a longer segment is drawn as equal
/// pieces in series (each its own heads, taken into its length).
pub const L_MAX: f64 = 500.0;

/// The switches' channel length, um (the kit's shortest) and their finger
/// width (at most; a narrower switch has fingers of its width over n).
pub const SW_L: f64 = 0.15;
pub const SW_FINGER: f64 = 5.0;
/// The most fingers one instance carries (the checker's bound on nf is 128).
pub const MAX_FINGERS: u32 = 100;
/// The share of every gain the tap switches take at the slow corner
/// (Ron / Rin, the same at every setting) and the group switch at its
/// group's first tap: together 1.2 %, 0.10 dB of the gain_err row's 0.25
/// dB, the rest left to the OTA's finite gain and the heads' temperature.
pub const SHARE_TAP: f64 = 0.008;
pub const SHARE_GROUP: f64 = 0.004;

/// On-resistance of nfet_01v8 per um of width at the summing node's 0.9 V
/// (lab 3's measurement, the same conditions: L = 0.15 um, body at 0 V,
/// gate at the corner's supply), ohm um.
pub use crate::lab3_cap_array::RON_UM;

/// The output placement's pfet: this many times its nfet's width.
pub const PFET_RATIO: f64 = 2.0;

/// The decoder's devices: an nfet of one 0.84 um finger, a pfet of one
/// 4 um finger, both at 0.15 um (a gate's DC levels only matter; the
/// pfet's finger is the output placement's pfet finger, so that the
/// output placement's pfets fall in a bin the reference holds: a run's cut
/// library keeps the DUT's bins only).
pub const LOGIC_N: MosSize = MosSize { w_um: 0.84, l_um: 0.15, fingers: 1 };
pub const LOGIC_P: MosSize = MosSize { w_um: 4.0, l_um: 0.15, fingers: 1 };

/// The feedback resistor Rf, ohm at tt, 27 C: lab 2's first biquad's Rb
/// (24 units), drawn as one device of this value.
pub fn rf_target() -> f64 {
    filter::Design::reference().biquads[0].counts.n_b as f64 * UNIT.r()
}

/// Rf's length on the grid, um (the string's first piece is the same).
pub fn rf_len() -> f64 {
    on_grid(kit::models::res_high_po_length(R_W, rf_target()))
}

/// Rf as drawn, ohm at tt, 27 C.
pub fn rf_ohms() -> f64 {
    kit::models::res_high_po_ohms(R_W, rf_len())
}

/// Cf: the pole 1 / (2 pi Rf Cf) at 1.2131 x 3.6 MHz (the 3.6 MHz
/// setting's -3 dB point, lab 3's convention), in whole MIM units.
pub fn cf_units() -> u32 {
    let f = filter::Prototype::lab2().f3db_over_fc() * 3.6e6;
    (1.0 / (2.0 * PI * rf_ohms() * f * UNIT.c())).round() as u32
}

/// One setting's tap of the string.
#[derive(Debug, Clone, PartialEq, serde::Serialize)]
pub struct Tap {
    /// the setting, 0 .. 80
    pub k: u32,
    /// the pieces of the segment that ends here (from the previous tap, or
    /// from the input for k = 0): their lengths, um on the grid
    pub pieces: Vec<f64>,
    /// the string's resistance from the input to this tap, ohm at tt 27 C
    pub ohms: f64,
    /// what the setting asks: Rf x 10^(k/40)
    pub want: f64,
}

impl Tap {
    /// The gain in dB the setting asks.
    pub fn gain_db(&self) -> f64 {
        // + 0.0: code 0 is 0 dB, not -0
        -STEP_DB * self.k as f64 + 0.0
    }
    /// What the rounding of the lengths leaves on the gain, dB.
    pub fn rounding_db(&self) -> f64 {
        20.0 * (self.want / self.ohms).log10()
    }
    /// The fine index b (g0 .. g2) and the group a (g3 .. g6).
    pub fn fine(&self) -> u32 {
        self.k % FINE
    }
    pub fn group(&self) -> u32 {
        self.k / FINE
    }
}

/// The 81 taps: each segment's length chosen so that the tap's resistance
/// as drawn (the rounding of every earlier piece carried) is nearest
/// Rf x 10^(k/40); the first piece is Rf's own length.
pub fn taps() -> Vec<Tap> {
    // worked out once: the hand model asks for them at every setting
    static TAPS: std::sync::OnceLock<Vec<Tap>> = std::sync::OnceLock::new();
    TAPS.get_or_init(work_taps).clone()
}

fn work_taps() -> Vec<Tap> {
    let rf = rf_ohms();
    let mut out = Vec::new();
    let mut total = 0.0;
    for k in 0..SETTINGS {
        let want = rf * 10f64.powf(k as f64 * STEP_DB / 20.0);
        let pieces = if k == 0 {
            vec![rf_len()]
        } else {
            let seg = want - total;
            // equal pieces, each no longer than L_MAX
            let mut n = 1;
            while kit::models::res_high_po_length(R_W, seg / n as f64) > L_MAX {
                n += 1;
            }
            let l = kit::models::res_high_po_length(R_W, seg / n as f64);
            // the grid point of the whole segment nearest its value
            let best = [-0.005, 0.0, 0.005].iter().map(|d| on_grid(l) + d).min_by(|a, b| (n as f64 * kit::models::res_high_po_ohms(R_W, *a) - seg).abs().total_cmp(&(n as f64 * kit::models::res_high_po_ohms(R_W, *b) - seg).abs())).unwrap();
            vec![on_grid(best); n]
        };
        total += pieces.iter().map(|l| kit::models::res_high_po_ohms(R_W, *l)).sum::<f64>();
        out.push(Tap { k, pieces, ohms: total, want });
    }
    out
}

/// A switch of total width `w` um: fingers of at most SW_FINGER, on the
/// 0.01 um grid, split into instances of at most MAX_FINGERS.
pub fn switch_parts(w: f64) -> Vec<MosSize> {
    parts_of(w, SW_FINGER)
}

/// Parts of a switch with fingers of at most `finger` um.
fn parts_of(w: f64, finger: f64) -> Vec<MosSize> {
    let nf = (w / finger).ceil().max(1.0) as u32;
    let wf = ((w / nf as f64) * 100.0).round() / 100.0;
    let wf = wf.max(0.42);
    let k = nf.div_ceil(MAX_FINGERS);
    (0..k).map(|i| MosSize { w_um: wf, l_um: SW_L, fingers: nf / k + u32::from(i < nf % k) }).collect()
}

fn ron_um(corner: &str) -> Option<f64> {
    RON_UM.iter().find(|(c, _)| *c == corner).map(|(_, r)| *r)
}

/// The tap switch of setting k: total width, um (SHARE_TAP of the tap's
/// resistance at ss).
pub fn tap_switch_w(k: u32) -> f64 {
    let t = &taps()[k as usize];
    ron_um("ss").unwrap() / (SHARE_TAP * t.want)
}

/// The group switch of group a: total width, um (SHARE_GROUP of its first
/// tap's resistance at ss).
pub fn group_switch_w(a: u32) -> f64 {
    let t = &taps()[(a * FINE) as usize];
    ron_um("ss").unwrap() / (SHARE_GROUP * t.want)
}

/// Total width as drawn (the fingers' rounding).
fn drawn(w: f64) -> f64 {
    switch_parts(w).iter().map(|m| m.total_w()).sum()
}

/// The switches' on-resistance in series with tap k at a corner (tap
/// switch and group switch), ohm, from RON_UM.
pub fn ron_setting(corner: &str, k: u32) -> Option<f64> {
    let r = ron_um(corner)?;
    Some(r / drawn(tap_switch_w(k)) + r / drawn(group_switch_w(k / FINE)))
}

/// Where the switches sit.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Placement {
    /// at the op-amp's virtual ground (the reference, lab4_gain_array)
    VirtualGround,
    /// between the taps and the input, where the signal swings (the second
    /// reference, lab4_gain_array_out: transmission gates)
    Output,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Lab4GainArray {
    pub ota: Lab1Ota,
    pub placement: Placement,
}

impl Default for Lab4GainArray {
    fn default() -> Self {
        Lab4GainArray::new()
    }
}

/// The decoder: complements gb<i>, fine lines l0 .. l7 (NOR3 of g0 .. g2
/// or their complements), group lines h0 .. h10 (NOR4 of g3 .. g6 or
/// theirs); with `complements`, lb<b> and hb<a> as well (the transmission
/// gates' pfets).
fn decoder(complements: bool) -> Vec<Element> {
    let (n, p) = (kit::models::NFET, kit::models::PFET);
    let mut e = Vec::new();
    let inv = |e: &mut Vec<Element>, name: &str, a: &str, y: &str| {
        e.push(LOGIC_N.element(&format!("MD{name}N"), n, [y, a, "vss", "vss"]));
        e.push(LOGIC_P.element(&format!("MD{name}P"), p, [y, a, "vdd", "vdd"]));
    };
    for i in 0..7 {
        inv(&mut e, &format!("I{i}"), &format!("g{i}"), &format!("gb{i}"));
    }
    // a NOR of the literals that are low exactly when the line's code is
    // on the pins: bit set -> the complement, bit clear -> the pin
    let nor = |e: &mut Vec<Element>, line: &str, bits: &[(u32, bool)]| {
        let lits: Vec<String> = bits.iter().map(|&(i, set)| if set { format!("gb{i}") } else { format!("g{i}") }).collect();
        let up = line.to_ascii_uppercase();
        let m = lits.len();
        for (j, x) in lits.iter().enumerate() {
            e.push(LOGIC_N.element(&format!("M{up}N{j}"), n, [line, x, "vss", "vss"]));
            // the pull-up: pfets in series from vdd to the line
            let top = if j == 0 { "vdd".to_string() } else { format!("{line}_s{j}") };
            let bot = if j + 1 == m { line.to_string() } else { format!("{line}_s{}", j + 1) };
            e.push(LOGIC_P.element(&format!("M{up}P{j}"), p, [&bot, x, &top, "vdd"]));
        }
    };
    for b in 0..FINE {
        nor(&mut e, &format!("l{b}"), &[(0, b & 1 == 1), (1, b & 2 == 2), (2, b & 4 == 4)]);
    }
    for a in 0..GROUPS {
        nor(&mut e, &format!("h{a}"), &[(3, a & 1 == 1), (4, a & 2 == 2), (5, a & 4 == 4), (6, a & 8 == 8)]);
    }
    if complements {
        for b in 0..FINE {
            inv(&mut e, &format!("L{b}"), &format!("l{b}"), &format!("lb{b}"));
        }
        for a in 0..GROUPS {
            inv(&mut e, &format!("H{a}"), &format!("h{a}"), &format!("hb{a}"));
        }
    }
    e
}

impl Lab4GainArray {
    pub fn new() -> Lab4GainArray {
        Lab4GainArray { ota: Lab1Ota::new(OtaSizing::design()), placement: Placement::VirtualGround }
    }

    /// The second reference: the switches at the input side of the string.
    pub fn output_placement() -> Lab4GainArray {
        Lab4GainArray { placement: Placement::Output, ..Lab4GainArray::new() }
    }

    pub fn name(&self) -> &'static str {
        match self.placement {
            Placement::VirtualGround => "lab4_gain_array",
            Placement::Output => "lab4_gain_array_out",
        }
    }

    /// A switch between `x` and `y` (nfet drain on x), gate on `line`;
    /// at the output a transmission gate (its pfet's gate on the line's
    /// complement).
    fn switch(&self, e: &mut Vec<Element>, name: &str, x: &str, y: &str, line: &str, w: f64) {
        for (i, s) in switch_parts(w).iter().enumerate() {
            e.push(s.element(&format!("{name}N_{}", i + 1), kit::models::NFET, [x, line, y, "vss"]));
        }
        if self.placement == Placement::Output {
            let lb = if let Some(r) = line.strip_prefix('l') { format!("lb{r}") } else { format!("hb{}", &line[1..]) };
            // fingers of exactly the decoder's pfet width: a bin the
            // reference already holds (a run's cut library keeps the DUT's
            // bins only)
            let nf = ((w * PFET_RATIO / LOGIC_P.w_um).round() as u32).max(1);
            let k = nf.div_ceil(MAX_FINGERS);
            let parts = (0..k).map(|i| MosSize { fingers: nf / k + u32::from(i < nf % k), ..LOGIC_P });
            for (i, s) in parts.enumerate() {
                e.push(s.element(&format!("{name}P_{}", i + 1), kit::models::PFET, [x, &lb, y, "vdd"]));
            }
        }
    }

    /// One side's array: `input` the port, `sum` the summing node.
    fn side(&self, s: &str, input: &str, sum: &str) -> Vec<Element> {
        let lo = s.to_ascii_lowercase();
        let mut e = Vec::new();
        let taps = taps();
        // the string: at the virtual ground from the input, at the output
        // from the summing node; tap k is node t<k><side>
        let start = match self.placement {
            Placement::VirtualGround => input,
            Placement::Output => sum,
        };
        let far = match self.placement {
            Placement::VirtualGround => sum,
            Placement::Output => input,
        };
        let mut prev = start.to_string();
        for t in &taps {
            let tap = format!("t{}{lo}", t.k);
            let n = t.pieces.len();
            for (j, l) in t.pieces.iter().enumerate() {
                let a = if j == 0 { prev.clone() } else { format!("t{}{lo}_{j}", t.k) };
                let b = if j + 1 == n { tap.clone() } else { format!("t{}{lo}_{}", t.k, j + 1) };
                e.push(Element::Res { name: format!("RS{s}{}_{}", t.k, j + 1), a, b, sub: "vss".into(), w_um: R_W, l_um: *l });
            }
            prev = tap;
        }
        // tap switches onto the group nodes, group switches onto the far end
        for t in &taps {
            self.switch(&mut e, &format!("MT{s}{}", t.k), &format!("t{}{lo}", t.k), &format!("c{}{lo}", t.group()), &format!("l{}", t.fine()), tap_switch_w(t.k));
        }
        for a in 0..GROUPS {
            self.switch(&mut e, &format!("MG{s}{a}"), &format!("c{a}{lo}"), far, &format!("h{a}"), group_switch_w(a));
        }
        e
    }

    /// The stage's own subcircuit (lab1_ota is written beside it).
    pub fn subckt(&self) -> Subckt {
        let mut e = Vec::new();
        // inp's summing node sa drives outn (the DC gain is +Rf/Rin)
        e.extend(self.side("P", "inp", "sa"));
        e.extend(self.side("N", "inn", "sb"));
        e.push(Element::Res { name: "RFP_1".into(), a: "outn".into(), b: "sa".into(), sub: "vss".into(), w_um: R_W, l_um: rf_len() });
        e.push(Element::Res { name: "RFN_1".into(), a: "outp".into(), b: "sb".into(), sub: "vss".into(), w_um: R_W, l_um: rf_len() });
        // Cf: the bottom plate (met3, the larger parasitic) on the output
        let cu = cf_units();
        e.push(Element::MimUnits { name: "CFP_1".into(), top: "sa".into(), bot: "outn".into(), w_um: UNIT.cap_w_um, l_um: UNIT.cap_l_um, units: cu });
        e.push(Element::MimUnits { name: "CFN_1".into(), top: "sb".into(), bot: "outp".into(), w_um: UNIT.cap_w_um, l_um: UNIT.cap_l_um, units: cu });
        e.extend(decoder(self.placement == Placement::Output));
        e.push(Element::Inst { name: "OTA".into(), nodes: ["vdd", "vss", "ibias", "sa", "sb", "outp", "outn", "outp", "outn", "vcmref"].map(String::from).to_vec(), subckt: "lab1_ota".into() });
        let where_ = match self.placement {
            Placement::VirtualGround => "switches at the virtual ground (the baseband LPF paper's section 3, Fig. 4b): the string from each input, tap k through a tap switch and its group's switch into the summing node",
            Placement::Output => "switches at the output (the baseband LPF paper's section 3, Fig. 4a's place): the string from each summing node, tap k through a tap switch and its group's switch to the input, transmission gates",
        };
        Subckt {
            name: self.name().into(),
            ports: PORTS.iter().map(|s| s.to_string()).collect(),
            header: vec![
                format!("{}: gain resistor array, -40 to 0 dB in 0.5 dB steps, an inverting stage on lab1_ota (sky130, 1.8 V)", self.name()),
                "generated by crates/cells (lab4_gain_array)".into(),
                format!("Rf = {:.1} ohm (lab 2's first biquad's Rb), one res_high_po {R_W} x {} um; Cf = {} MIM units 5 x 5 um; Rin tap k = Rf x 10^(k/40)", rf_ohms(), rf_len(), cu),
                where_.into(),
                "g6..g0: the setting k in binary (0: 0 dB, 80: -40 dB); a NOR3 fine line l<k mod 8>, a NOR4 group line h<k div 8>; codes 81..127 select no tap".into(),
            ],
            elements: e,
        }
    }

    /// The netlist: lab1_ota's subcircuit, then the stage's.
    pub fn spice(&self) -> String {
        format!("{}\n{}", self.ota.netlist().to_spice(), self.subckt().to_spice())
    }

    /// Write dir/<name>.spice (the schematic; lab 4 has no layout yet);
    /// the reference also writes the output placement beside it
    /// (lab4_gain_array_out.spice, the copy the linearity benches include
    /// is benches/lab4_gain_array/'s).
    pub fn write_views(&self, dir: &std::path::Path) -> anyhow::Result<()> {
        use anyhow::Context;
        std::fs::create_dir_all(dir).with_context(|| format!("creating {}", dir.display()))?;
        let p = dir.join(format!("{}.spice", self.name()));
        std::fs::write(&p, self.spice()).with_context(|| format!("writing {}", p.display()))?;
        if self.placement == Placement::VirtualGround {
            Lab4GainArray { placement: Placement::Output, ..self.clone() }.write_views(dir)?;
        }
        Ok(())
    }
}

/// The table's corners as (name, process, temperature).
pub const CORNERS: [(&str, Process, f64); 3] = [("tt", Process::Tt, 27.0), ("ss", Process::Ss, 125.0), ("ff", Process::Ff, -40.0)];

/// The string's resistance to tap k and Rf at a corner's process and
/// temperature (kit formulas: the heads have no temperature coefficient).
pub fn tap_ohms_at(p: Process, temp: f64, k: u32) -> (f64, f64) {
    let t = taps();
    let r = |l: f64| kit::models::res_high_po_ohms_at(p, R_W, l, temp);
    let tap = t[..=k as usize].iter().flat_map(|x| x.pieces.iter()).map(|l| r(*l)).sum();
    (tap, r(rf_len()))
}

/// The hand figure of setting k's gain error at a corner, dB: Rf over the
/// tap's string and its two switches (RON_UM), each at the corner's process
/// and temperature, against -k/2 dB; an ideal OTA.
pub fn hand_gain_err_db(corner: &str, k: u32) -> Option<f64> {
    let (_, p, temp) = CORNERS.iter().find(|(c, ..)| *c == corner)?;
    let (tap, rf) = tap_ohms_at(*p, *temp, k);
    let ron = ron_setting(corner, k)?;
    Some(20.0 * (rf / (tap + ron)).log10() + STEP_DB * k as f64)
}

/// The figure of the largest magnitude, signed (the rows' worst setting);
/// 0 for none.
pub fn worst_signed(xs: impl IntoIterator<Item = f64>) -> f64 {
    xs.into_iter().fold(0.0f64, |w, x| if x.abs() > w.abs() { x } else { w })
}

/// The worst hand gain error over the settings at a corner, signed, and
/// the worst step error (each step's gain change less -0.5 dB), signed.
pub fn hand_worst(corner: &str) -> Option<(f64, f64)> {
    let g: Vec<f64> = (0..SETTINGS).map(|k| hand_gain_err_db(corner, k)).collect::<Option<_>>()?;
    let ge = worst_signed(g.iter().copied());
    let se = worst_signed(g.windows(2).map(|w| w[1] - w[0]));
    Some((ge, se))
}

/// Pelgrom by hand: the sigma of a gain's ratio Rf / Rin(k) in dB at tap
/// k (the kit's body constant over each piece's area, heads 6.3 % over
/// sqrt(w) of each head's resistance, every device its own draw), and of
/// step k (segment k against the string before it).
pub fn pelgrom_gain_db(k: u32) -> (f64, f64) {
    let t = taps();
    let var = |l: f64| {
        let (h, b) = kit::models::res_high_po_parts(Process::Tt, R_W, l, 27.0);
        let sb = kit::models::HPO_BODY_MM / (R_W * l).sqrt() * b;
        let sh = kit::models::HPO_HEAD_MM / R_W.sqrt() * h;
        sb * sb + sh * sh
    };
    let db = 20.0 / std::f64::consts::LN_10;
    let rf = rf_ohms();
    let upto: f64 = t[..=k as usize].iter().flat_map(|x| x.pieces.iter()).map(|l| var(*l)).sum();
    let tap = t[k as usize].ohms;
    let gain = db * (var(rf_len()) / (rf * rf) + upto / (tap * tap)).sqrt();
    let step = if k == 0 {
        0.0
    } else {
        let seg: f64 = t[k as usize].pieces.iter().map(|l| var(*l)).sum();
        let before = upto - seg;
        let prev = t[k as usize - 1].ohms;
        // d ln(T_k / T_(k-1)): the segment's own draw over T_k, the string
        // before it over T_(k-1) less over T_k
        let a = 1.0 / tap;
        let b = 1.0 / prev - 1.0 / tap;
        db * (seg * a * a + before * b * b).sqrt()
    };
    (gain, step)
}

/// The code of setting k as written on g6 .. g0.
pub fn code_bits(k: u32) -> String {
    (0..7).rev().map(|i| if k >> i & 1 == 1 { '1' } else { '0' }).collect()
}

/// The 81 settings by hand, printed in the datasheet.
pub fn settings_table() -> String {
    use std::fmt::Write;
    let mut o = String::new();
    let _ = writeln!(
        o,
        "Rf = {:.1} ohm (lab 2's first biquad's Rb), one res_high_po {R_W} x {} um; Cf = {} units of 5 x 5 um MIM (pole {:.2} MHz). Tap k's string Rf x 10^(k/40) in 1.41 um res_high_po pieces on the 5 nm grid (at most {L_MAX} um each). Switches nfet_01v8 at L = {SW_L} um: the tap switch {:.0} um at 0 dB down to {:.1} um at -40 dB (in proportion to the tap's conductance, {} % of it at ss), the group switch {:.0} um (group 0) to {:.1} um (group 10) ({} % of its first tap at ss); RON_UM tt {:.2}, ss {:.1}, ff {:.2} kohm um. Hand figures: Rf over the string and its switches at each corner's process and temperature (kit formulas), an ideal OTA; Pelgrom with the kit's res_high_po constants.\n",
        rf_ohms(),
        rf_len(),
        cf_units(),
        1.0 / (2.0 * PI * rf_ohms() * cf_units() as f64 * UNIT.c()) / 1e6,
        drawn(tap_switch_w(0)),
        drawn(tap_switch_w(80)),
        SHARE_TAP * 100.0,
        drawn(group_switch_w(0)),
        drawn(group_switch_w(10)),
        SHARE_GROUP * 100.0,
        ron_um("tt").unwrap() / 1e3,
        ron_um("ss").unwrap() / 1e3,
        ron_um("ff").unwrap() / 1e3,
    );
    let _ = writeln!(o, "| k | gain (dB) | g6..g0 | group, tap | tap (kohm) | segment (um) | rounding (dB) | hand gain error tt / ss / ff (dB) | Pelgrom gain / step (dB, 1 sigma) |\n|---|---|---|---|---|---|---|---|---|");
    for t in taps() {
        let h = |c: &str| hand_gain_err_db(c, t.k).map(|x| format!("{x:+.3}")).unwrap_or_default();
        let seg = if t.pieces.len() == 1 { format!("{}", t.pieces[0]) } else { format!("{} x {}", t.pieces.len(), t.pieces[0]) };
        let (pg, ps) = pelgrom_gain_db(t.k);
        let _ = writeln!(o, "| {} | {:.1} | {} | {}, {} | {:.3} | {} | {:+.5} | {} / {} / {} | {:.4} / {:.4} |", t.k, t.gain_db(), code_bits(t.k), t.group(), t.fine(), t.ohms / 1e3, seg, t.rounding_db(), h("tt"), h("ss"), h("ff"), pg, ps);
    }
    o
}

#[cfg(test)]
mod tests;
