//! lab5_aft_analog: the analog half of lab 5's automatic frequency tuning
//! loop (the baseband LPF paper, section 5, Fig. 8, eqs. 9 and 10), kit
//! devices only. The 6-bit search that drives it is the digital half,
//! written in Verilog (labs/lab5). In the order a student works it:
//!
//! 1. The array. The loop tunes C against a replica R so that R C equals
//!    the clock period T. With C = (NF + code) Cu (NF fixed units, a
//!    binary 6-bit array of 5 x 5 um cap_mim_m3_1 units, the filter's own
//!    unit), the code that meets eq. 10 is T / (R Cu) - NF. The table's
//!    corners move R C by -2 to +5 % (the resistor's tempco, the poly CD),
//!    the requirements' process spread by +-20 %: the array must reach
//!    C / C(nominal) from 1 / 1.26 to 1 / 0.78, a span of 0.49 over 63
//!    codes: `U_NOMINAL` = 128 units at RC = T, NF = 101 (`range`).
//! 2. The replica. R = T / ((NF + K_TT) Cu): eq. 10 lands half-way between
//!    two codes at tt (K_TT = 27.5), so that the flip point is never a tie.
//!    An amplifier (a five-transistor OTA, pfet pair: its inputs sit at
//!    Vref = 0.6 V) holds Vref across R through M1; M2, its twin, gives I2
//!    = I1 = Vref / R, about 4 uA. Both through a cascode whose gate is
//!    on vss (the kit's pfet threshold, near 1 V, puts its source where
//!    M1 and M2 stay saturated and its drain may rise to about 1 V): the
//!    mirror's two drains sit alike whatever the charge's level.
//! 3. The switches. S0 empties the capacitor; S1 steers I2 into it for one
//!    period (else into vss, so M2 never leaves saturation and its drain
//!    sits at 0 V, where the empty capacitor is when S1 closes); S2 joins
//!    the capacitor to the comparator, whose input is held at Vref while
//!    S2 is open (S2B): the charge its gate capacitance shares with the
//!    array is then zero exactly at the flip point. The reference input
//!    sees the same: a twin of S2 joins it to a hold capacitor of the
//!    array's units at the flip (charged to Vref while S2 is open), so that
//!    the comparator's kickback (the input pair's gate charge when it
//!    evaluates) moves both inputs alike instead of the capacitor's alone.
//! 4. The comparator. A StrongARM latch with a pfet input pair (at 0.6 V
//!    of common mode a pfet pair has 1 V of gate drive): tail, input pair,
//!    cross-coupled pfets and nfets, four nfet reset switches; then its two
//!    outputs buffered alike and an SR latch of two NAND gates holds the
//!    decision through the reset. The
//!    input pair sets the offset (Pelgrom with the kit's pfet A_VT,
//!    `offset_sigma_pelgrom`); the tail sets how fast the pair's current
//!    unbalances the latch (the delay).
//! 5. The clock. The comparator evaluates while `s2` is high and `clk` is
//!    low (a NAND of s2 and clk's inverse): every decision starts on a
//!    falling edge of the reference clock and has half a period before the
//!    search samples `cmp` on the next rising edge.
//!
//! Ports (order fixed by specs/lab5_aft.toml and labs/lab5/README.md):
//! vdd vss ibias vref clk s0 s1 s2 t0 .. t5 vcap cmp.

use crate::size::MosSize;
use filter::UNIT;
use netlist::{Element, Subckt};

/// Port order of the subcircuit (specs/lab5_aft.toml, labs/lab5/README.md).
pub const PORTS: [&str; 16] = ["vdd", "vss", "ibias", "vref", "clk", "s0", "s1", "s2", "t0", "t1", "t2", "t3", "t4", "t5", "vcap", "cmp"];

/// The subcircuit's name: the analog half of lab5_aft.
pub const SUBCKT: &str = "lab5_aft_analog";

/// The reference clock period, s: the RC the loop tunes to (the table's `period`).
pub const PERIOD: f64 = 1e-6;
/// The reference voltage, V (the table's `vref`).
pub const VREF: f64 = 0.6;
/// The tuning code's bits (the requirements' 6-bit search).
pub const BITS: u32 = 6;
/// Fixed units of the array (always in).
pub const NF: u32 = 101;
/// Where eq. 10 puts the flip at tt, 27 C, in codes: half-way between 27 and 28.
pub const K_TT: f64 = 27.5;
/// The units of C at R C = T, nominal: NF + K_TT.
pub const U_NOMINAL: f64 = NF as f64 + K_TT;
/// The reference hold capacitor's units: the array's at the flip at tt
/// (NF + 27), so that the comparator's kickback moves both inputs alike there.
pub const N_REF: u32 = NF + 27;
/// The replica resistor: this many series units of res_high_po 1.41 um wide.
pub const N_R: u32 = 16;
/// res_high_po width of the replica's units, um (the filter's resistor width).
pub const R_UNIT_W: f64 = 1.41;
/// The largest m of one MIM instance (the checker's bound, m <= 64).
pub const MAX_UNITS_PER_INSTANCE: u32 = 64;

/// Every device of the analog half, as a designer writes the sizes down.
#[derive(Debug, Clone, Copy, PartialEq, serde::Serialize)]
pub struct Sizing {
    /// the bias input's nfet diode (20 uA) and its mirror to the pfet diode
    pub bias_diode: MosSize,
    pub bias_mirror: MosSize,
    pub bias_pdiode: MosSize,
    /// the replica amplifier: tail, pfet input pair, nfet mirror load
    pub amp_tail: MosSize,
    pub amp_in: MosSize,
    pub amp_load: MosSize,
    /// its compensation capacitor (gate of M1 to vdd), one MIM W x L um
    pub amp_cc_um: f64,
    /// M1 (into R) and M2 (its twin, the charge current)
    pub mirror: MosSize,
    /// their cascodes, gates on vss: M2's drain no longer follows vcap
    /// (its current no longer depends on the charge's level, nor M1's on
    /// another drain voltage), and the charge switches' swings no longer
    /// reach the mirror's gate
    pub cascode: MosSize,
    /// S0, S1 and its steering twin, S2B, S2BR, S2F
    pub switch: MosSize,
    /// S2 and its twin S2R on the reference input: the comparator's kickback
    /// flows through them, so their on-resistances' mismatch is an offset.
    /// A 1 / 0.15 um nfet has a threshold sigma near 20 mV (the kit's
    /// A_VT with its small-device factor, kit::models::nfet_mm_geometry);
    /// 8 / 0.15 um has a quarter of it and an eighth of the on-resistance
    pub s2_switch: MosSize,
    /// the array's switch per unit (bit i: 2^i fingers)
    pub array_switch: MosSize,
    /// StrongARM: tail, input pair, cross-coupled pfets and nfets, reset
    pub cmp_tail: MosSize,
    pub cmp_in: MosSize,
    pub cmp_latch_p: MosSize,
    pub cmp_latch_n: MosSize,
    pub cmp_reset: MosSize,
    /// logic: every gate's nfet and pfet
    pub logic_n: MosSize,
    pub logic_p: MosSize,
}

impl Sizing {
    pub fn design() -> Sizing {
        let m = |w_um, l_um, fingers| MosSize { w_um, l_um, fingers };
        Sizing {
            bias_diode: m(4.0, 2.0, 1),
            bias_mirror: m(1.0, 2.0, 1),
            bias_pdiode: m(2.0, 2.0, 1),
            amp_tail: m(2.0, 2.0, 1),
            amp_in: m(4.0, 2.0, 1),
            amp_load: m(2.0, 2.0, 1),
            amp_cc_um: 20.0,
            mirror: m(5.0, 8.0, 4),
            cascode: m(5.0, 1.0, 4),
            switch: m(1.0, 0.15, 1),
            s2_switch: m(4.0, 0.15, 2),
            array_switch: m(0.5, 0.15, 1),
            cmp_tail: m(4.0, 0.15, 2),
            cmp_in: m(8.0, 1.0, 8),
            cmp_latch_p: m(4.0, 0.15, 2),
            cmp_latch_n: m(2.0, 0.15, 2),
            cmp_reset: m(1.0, 0.15, 1),
            logic_n: m(1.0, 0.15, 1),
            logic_p: m(2.0, 0.15, 1),
        }
    }
}

/// One unit capacitor at tt (kit formula), F.
pub fn cu() -> f64 {
    UNIT.c()
}

/// The replica resistor at tt, 27 C, that puts eq. 10 at K_TT: T / (U_NOMINAL Cu), ohm.
pub fn r_target() -> f64 {
    PERIOD / (U_NOMINAL * cu())
}

/// The length of the replica's units, um on the 5 nm grid.
pub fn r_unit_len() -> f64 {
    crate::size::on_grid(kit::models::res_high_po_length(R_UNIT_W, r_target() / N_R as f64))
}

/// The replica resistor at a corner (fets' process, temperature), ohm.
pub fn r_at(fets: kit::Process, temp_c: f64) -> f64 {
    N_R as f64 * kit::models::res_high_po_ohms_with(fets, fets, R_UNIT_W, r_unit_len(), temp_c)
}

/// Eq. 10 at a corner: the code (fractional) at which R (NF + code) Cu = T,
/// with the kit's R and Cu there; the first code above it reads cmp low.
pub fn flip_point_eq10(fets: kit::Process, temp_c: f64) -> f64 {
    PERIOD / (r_at(fets, temp_c) * kit::models::mim_farads_at(fets, UNIT.cap_w_um, UNIT.cap_l_um)) - NF as f64
}

/// The first code whose decision is low by eq. 10 (`flip_point_eq10` rounded up).
pub fn flip_code_eq10(fets: kit::Process, temp_c: f64) -> u32 {
    flip_point_eq10(fets, temp_c).ceil() as u32
}

/// The R C product the array reaches, relative to T at R's nominal value:
/// (smallest, largest) of (NF + code) / U_NOMINAL.
pub fn range() -> (f64, f64) {
    (NF as f64 / U_NOMINAL, (NF + (1 << BITS) - 1) as f64 / U_NOMINAL)
}

/// The current the replica sets, A (Vref / R at tt).
pub fn i_charge() -> f64 {
    VREF / (N_R as f64 * kit::models::res_high_po_ohms(R_UNIT_W, r_unit_len()))
}

/// The comparator's offset sigma by Pelgrom: the input pair's thresholds
/// (the kit's pfet A_VT over sqrt(W L), both devices), V. The latch's
/// pairs add a little, divided by the pair's gain before regeneration.
pub fn offset_sigma_pelgrom(s: &Sizing) -> f64 {
    kit::models::AVT_PFET * 2f64.sqrt() / s.cmp_in.area().sqrt()
}

/// How many instances the `units` of one part of the array are drawn as.
fn split(units: u32) -> Vec<u32> {
    let k = units.div_ceil(MAX_UNITS_PER_INSTANCE);
    (0..k).map(|j| units / k + u32::from(j < units % k)).collect()
}

#[derive(Debug, Clone, PartialEq)]
pub struct Lab5AftAnalog {
    pub sizing: Sizing,
}

impl Default for Lab5AftAnalog {
    fn default() -> Self {
        Lab5AftAnalog::new()
    }
}

impl Lab5AftAnalog {
    pub fn new() -> Lab5AftAnalog {
        Lab5AftAnalog { sizing: Sizing::design() }
    }

    pub fn subckt(&self) -> Subckt {
        use kit::models::{NFET, PFET};
        let s = &self.sizing;
        let mut e = Vec::new();
        let n = |e: &mut Vec<Element>, sz: &MosSize, name: &str, d: &str, g: &str, src: &str| e.push(sz.element(name, NFET, [d, g, src, "vss"]));
        let p = |e: &mut Vec<Element>, sz: &MosSize, name: &str, d: &str, g: &str, src: &str, b: &str| e.push(sz.element(name, PFET, [d, g, src, b]));
        // bias: 20 uA into the nfet diode; a mirror into the pfet diode
        n(&mut e, &s.bias_diode, "MB0", "ibias", "ibias", "vss");
        n(&mut e, &s.bias_mirror, "MB1", "pb", "ibias", "vss");
        p(&mut e, &s.bias_pdiode, "MB2", "pb", "pb", "vdd", "vdd");
        // the replica amplifier: vr on the diode side is the non-inverting
        // input (vr up -> g up -> M1 down)
        p(&mut e, &s.amp_tail, "MA0", "ta", "pb", "vdd", "vdd");
        p(&mut e, &s.amp_in, "MA1", "da", "vr", "ta", "ta");
        p(&mut e, &s.amp_in, "MA2", "g", "vref", "ta", "ta");
        n(&mut e, &s.amp_load, "MA3", "da", "da", "vss");
        n(&mut e, &s.amp_load, "MA4", "g", "da", "vss");
        e.push(Element::MimCap { name: "CC".into(), top: "g".into(), bot: "vdd".into(), w_um: s.amp_cc_um, l_um: s.amp_cc_um });
        // M1 into R, M2 its twin
        p(&mut e, &s.mirror, "M1", "m1d", "g", "vdd", "vdd");
        p(&mut e, &s.mirror, "M2", "m2d", "g", "vdd", "vdd");
        p(&mut e, &s.cascode, "MC1", "vr", "vss", "m1d", "vdd");
        p(&mut e, &s.cascode, "MC2", "nd", "vss", "m2d", "vdd");
        let l = r_unit_len();
        for k in 0..N_R {
            let a = if k == 0 { "vr".to_string() } else { format!("r{k}") };
            let b = if k + 1 == N_R { "vss".to_string() } else { format!("r{}", k + 1) };
            e.push(Element::Res { name: format!("R{}", k + 1), a, b, sub: "vss".into(), w_um: R_UNIT_W, l_um: l });
        }
        // the phase switches and the inverters they need
        n(&mut e, &s.switch, "S1", "nd", "s1", "vcap");
        n(&mut e, &s.switch, "S1B", "nd", "s1b", "vss");
        n(&mut e, &s.switch, "S0", "vcap", "s0", "vss");
        // S2 joins the capacitor to the comparator's input A; its twin S2R
        // joins the reference hold capacitor CR (charged to vref while s2 is
        // low, by S2F) to input B: the comparator's kickback then lands on
        // two equal floating capacitors and moves both inputs alike at the
        // flip. While s2 is low, S2B and S2BR hold both inputs at vref.
        n(&mut e, &s.s2_switch, "S2", "vcap", "s2", "cin");
        n(&mut e, &s.switch, "S2B", "cin", "s2b", "vref");
        n(&mut e, &s.s2_switch, "S2R", "cr", "s2", "rin");
        n(&mut e, &s.switch, "S2BR", "rin", "s2b", "vref");
        n(&mut e, &s.switch, "S2F", "cr", "s2b", "vref");
        for (j, u) in split(N_REF).into_iter().enumerate() {
            e.push(Element::MimUnits { name: format!("CR_{}", j + 1), top: "cr".into(), bot: "vss".into(), w_um: UNIT.cap_w_um, l_um: UNIT.cap_l_um, units: u });
        }
        let inv = |e: &mut Vec<Element>, name: &str, a: &str, y: &str| {
            n(e, &s.logic_n, &format!("{name}N"), y, a, "vss");
            p(e, &s.logic_p, &format!("{name}P"), y, a, "vdd", "vdd");
        };
        inv(&mut e, "I1", "s1", "s1b");
        inv(&mut e, "I2", "s2", "s2b");
        inv(&mut e, "IC", "clk", "clkb");
        // rst = NAND(s2, clkb): low (evaluate) while s2 is high and clk low
        n(&mut e, &s.logic_n, "ND1", "rst", "s2", "nx");
        n(&mut e, &s.logic_n, "ND2", "nx", "clkb", "vss");
        p(&mut e, &s.logic_p, "NDP1", "rst", "s2", "vdd", "vdd");
        p(&mut e, &s.logic_p, "NDP2", "rst", "clkb", "vdd", "vdd");
        // the array: NF fixed units, bit i 2^i units behind its switch
        for (j, u) in split(NF).into_iter().enumerate() {
            e.push(Element::MimUnits { name: format!("CF_{}", j + 1), top: "vcap".into(), bot: "vss".into(), w_um: UNIT.cap_w_um, l_um: UNIT.cap_l_um, units: u });
        }
        // each bit's switch on its top plate (the bottom plate on vss): an
        // off bit's units keep their charge apart from vcap, whatever vcap
        // does, where a floating bottom plate would follow vcap below vss
        // when S0 empties it and lose charge to its switch's junction
        for i in 0..BITS {
            let units = 1u32 << i;
            let x = format!("x{i}");
            e.push(Element::MimUnits { name: format!("C{i}"), top: x.clone(), bot: "vss".into(), w_um: UNIT.cap_w_um, l_um: UNIT.cap_l_um, units });
            let sw = MosSize { fingers: s.array_switch.fingers * units, ..s.array_switch };
            n(&mut e, &sw, &format!("MS{i}"), "vcap", &format!("t{i}"), &x);
        }
        // StrongARM, pfet input: A on cin (the capacitor), B on rin (vref)
        p(&mut e, &s.cmp_tail, "MT", "tn", "rst", "vdd", "vdd");
        p(&mut e, &s.cmp_in, "MIA", "pa", "cin", "tn", "vdd");
        p(&mut e, &s.cmp_in, "MIB", "pb2", "rin", "tn", "vdd");
        p(&mut e, &s.cmp_latch_p, "MPA", "oa", "ob", "pa", "vdd");
        p(&mut e, &s.cmp_latch_p, "MPB", "ob", "oa", "pb2", "vdd");
        n(&mut e, &s.cmp_latch_n, "MNA", "oa", "ob", "vss");
        n(&mut e, &s.cmp_latch_n, "MNB", "ob", "oa", "vss");
        for (name, node) in [("MRA", "pa"), ("MRB", "pb2"), ("MRC", "oa"), ("MRD", "ob")] {
            n(&mut e, &s.cmp_reset, name, node, "rst", "vss");
        }
        // the latch's outputs buffered first (each an inverter, the same
        // load on oa and ob whatever the last decision was: a gate that
        // flips or holds would load its side differently and make the
        // decision lean on the one before), then an SR latch of NAND gates,
        // set by ob high (vcap above vref), reset by oa high, holding while
        // both are reset low
        inv(&mut e, "BA", "oa", "oab");
        inv(&mut e, "BB", "ob", "obb");
        let nand = |e: &mut Vec<Element>, name: &str, a: &str, b: &str, y: &str| {
            n(e, &s.logic_n, &format!("{name}NA"), y, a, &format!("{name}_m"));
            n(e, &s.logic_n, &format!("{name}NB"), &format!("{name}_m"), b, "vss");
            p(e, &s.logic_p, &format!("{name}PA"), y, a, "vdd", "vdd");
            p(e, &s.logic_p, &format!("{name}PB"), y, b, "vdd", "vdd");
        };
        nand(&mut e, "L1", "obb", "qb", "q");
        nand(&mut e, "L2", "oab", "q", "qb");
        inv(&mut e, "IO", "qb", "cmp");
        Subckt {
            name: SUBCKT.into(),
            ports: PORTS.iter().map(|s| s.to_string()).collect(),
            header: vec![
                "lab5_aft_analog: the analog half of lab 5's RC-against-clock tuning loop (sky130, 1.8 V)".into(),
                "generated by crates/cells (lab5_aft); the baseband LPF paper's section 5, Fig. 8, eqs. 9 and 10".into(),
                format!("replica R = {N_R} units of res_high_po {R_UNIT_W} x {} um ({:.0} ohm at tt 27 C), I1 = Vref / R = {:.3} uA mirrored 1:1", netlist::um(l), N_R as f64 * kit::models::res_high_po_ohms(R_UNIT_W, l), i_charge() * 1e6),
                format!("array: {NF} fixed cap_mim_m3_1 units {} x {} um ({:.2} fF) and bit i 2^i units behind an nfet switch on t<i>; eq. 10 flips at code {K_TT} at tt 27 C", UNIT.cap_w_um, UNIT.cap_l_um, cu() * 1e15),
                "comparator: pfet-input StrongARM latch evaluating while s2 is high and clk low, its outputs buffered into an SR latch of NAND gates, cmp high when vcap was above vref".into(),
            ],
            elements: e,
        }
    }

    pub fn spice(&self) -> String {
        self.subckt().to_spice()
    }

    /// Write dir/lab5_aft.spice (the schematic; lab 5 has no layout yet).
    pub fn write_views(&self, dir: &std::path::Path) -> anyhow::Result<()> {
        use anyhow::Context;
        std::fs::create_dir_all(dir).with_context(|| format!("creating {}", dir.display()))?;
        let p = dir.join("lab5_aft.spice");
        std::fs::write(&p, self.spice()).with_context(|| format!("writing {}", p.display()))
    }
}
