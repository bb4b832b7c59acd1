//! lab3_cap_array: lab 3's binary-weighted MIM capacitor array with its
//! nfet switches, in the first-order fully differential active-RC section
//! of the baseband LPF paper (section 3, Fig. 5a) on lab1_ota at transistor
//! level, kit devices only. In the order a student works it:
//!
//! 1. The settings. Lab 2's synthesis (crates/filter) keeps the resistors
//!    of every cut-off setting and changes only the capacitors: setting k
//!    (k x 0.3 MHz) asks C = C(3.6 MHz) x 12 / k. Lab 3 takes biquad 2's
//!    capacitor of each setting in whole 5 x 5 um cap_mim_m3_1 units
//!    (`filter::settings_table`: 38 units at 3.6 MHz to 459 at 0.3 MHz) as
//!    the array's code of that setting (`settings`), and keeps what the
//!    rounding to whole units leaves (`Setting::rounding`).
//! 2. The array. 459 units ask 9 binary bits (2^9 - 1 = 511 units, the
//!    baseband LPF paper's 9-bit array, section 5): bit i is 2^i units in
//!    parallel. Each bit sits in series with its own nfet_01v8 switch
//!    between the bit's capacitor and the summing node (the virtual ground:
//!    the switch's source barely moves, section 3, Fig. 4b's reason), its
//!    gate on the bit's code pin; the capacitor's bottom plate (met3, the
//!    larger parasitic) on the OTA's output, which drives it.
//! 3. The switches. Bit i's switch is 2^i times the unit's (`SWITCH_UNIT`),
//!    so every bit has the same on-time constant Ron C and the array acts
//!    as one capacitor in series with one resistor, Ron(unit) / code: the
//!    section's pole moves by Ron(unit) C(unit) / (R C(code)), the share
//!    `switch_share`, largest at the highest setting (the smallest code).
//!    The kit's nfet at the summing node's 0.9 V with its gate at the
//!    supply is nearly off at ss, 125 C, 1.62 V (`RON_UM`: 14 times tt's
//!    on-resistance): the unit switch is sized there.
//! 4. The section. Rin from each input into its summing node, R and the
//!    array from the opposite output back to it (0 dB: Rin = R); the pole
//!    1 / (2 pi R C(code)) is put at the table's convention, 1.2131 x the
//!    setting (the Chebyshev -3 dB point of lab 2's filter), by R: `N_R`
//!    units of res_high_po 1.41 um wide of the length (`r_unit_len`) that
//!    centres the twelve rounding errors.
//!
//! 5. The capacitor-bypass (CB) switches (part 2, the baseband LPF paper's
//!    section 3, Fig. 5b). An off bit leaves its node x between capacitor
//!    and switch floating: the off switch's and the junctions' leakage park
//!    it near 0.1 to 0.2 V while it swings with the output, and the off
//!    switch's subthreshold current, exponential in that swing (eq. 6),
//!    flows into the summing node. Bit i's bypass switch `MB<i>` (the
//!    paper's M1, `CB_SWITCH`) ties x to the output the capacitor hangs
//!    on while the bit is off and cb_en is high: x then rests at the
//!    output's common mode, the off switch sees its gate 0.9 V under both
//!    its terminals and its leakage falls by orders of magnitude. The
//!    bypass carries only leakage (x follows the output through the
//!    capacitor anyway), so one small device per bit and side does it; its
//!    gate is NOR(d<i>, not cb_en), a static CMOS NOR per bit and one
//!    inverter for cb_en (`LOGIC_N`, `LOGIC_P`), on vdd and vss.
//!    `Lab3CapArray::without_cb` is the same array without them (the
//!    paper's Fig. 5a, cb_en left unconnected): the IIP3 comparison's
//!    second reference.
//!
//! Ports (order fixed by specs/lab3_cap_array.toml): vdd vss ibias inp inn
//! outp outn vcmref d0 .. d8 cb_en.

use crate::lab1_ota::{Lab1Ota, Sizing as OtaSizing};
use crate::size::MosSize;
use filter::UNIT;
use netlist::{Element, Subckt};
use std::f64::consts::PI;

/// Port order of the subcircuit (fixed by specs/lab3_cap_array.toml).
pub const PORTS: [&str; 18] = ["vdd", "vss", "ibias", "inp", "inn", "outp", "outn", "vcmref", "d0", "d1", "d2", "d3", "d4", "d5", "d6", "d7", "d8", "cb_en"];

/// The array's bits: 2^9 - 1 = 511 units hold the largest code, 459.
pub const BITS: u32 = 9;

/// The largest number of MIM units (and of switch fingers, twice that)
/// one instance carries: the checker's bounds (m <= 64, nf <= 128).
pub const MAX_UNITS_PER_INSTANCE: u32 = 64;

/// The unit's switch: two 4.7 um fingers at the kit's shortest 0.15 um
/// (9.4 um per 53 fF unit; bit i has 2^(i+1) fingers). Sized at the slow
/// corner by `switch_share` (below 2 % there), see `SHARE_TARGET`.
pub const SWITCH_UNIT: MosSize = MosSize { w_um: 4.7, l_um: 0.15, fingers: 2 };

/// The share of the highest setting's cut-off the switches may take at the
/// slow corner: the fc_setting_err row allows 5 %, the rounding leaves up
/// to 0.7 % and the OTA's finite GBW about 1 %.
pub const SHARE_TARGET: f64 = 0.02;

/// On-resistance of nfet_01v8 per um of width, ohm um: L = 0.15 um, 5 um
/// fingers, source and drain at the summing node's 0.9 V (Vds 10 mV), body
/// at 0 V, gate at the corner's supply; ngspice 45 on the kit's combined
/// library (tt 27 C 1.8 V; ss 125 C 1.62 V; ff -40 C 1.98 V). At ss the
/// gate overdrive is nearly gone (Vgs 0.72 V against a threshold near
/// 0.7 V with 0.9 V of body bias).
pub const RON_UM: [(&str, f64); 3] = [("tt", 9.05e3), ("ss", 126.0e3), ("ff", 1.82e3)];

/// An off switch's drain capacitance per um of width, F/um: nfet_01v8
/// L = 0.15 um, drain at 0.9 V, gate at 0 V and source at 0.15 V (where an
/// off bit's node floats), AC at 1 MHz, ngspice 45 on the kit's combined
/// library: 0.386 fF/um at tt 27 C, 0.398 at ss 125 C, 0.373 at ff -40 C.
/// Every switch's drain is on the summing node.
pub const CD_PER_UM: f64 = 0.39e-15;

/// lab1_ota's input capacitance on each input, F (its 80/1 um pair; lab
/// 2's table, the noise transfer rows' record).
pub const OTA_CIN: f64 = 0.4e-12;

/// The summing node's capacitance to AC ground by hand: every switch's
/// drain and the OTA's input, F.
pub fn c_sum() -> f64 {
    ((1u32 << BITS) - 1) as f64 * SWITCH_UNIT.total_w() * CD_PER_UM + OTA_CIN
}

/// The section's resistors: this many units each (Rin and R, each side).
pub const N_R: u32 = 16;

/// res_high_po width of the section's resistor units, um (lab 2's).
pub const R_UNIT_W: f64 = 1.41;

/// The table's convention: a setting's cut-off is the ripple edge of lab
/// 2's 0.1 dB Chebyshev filter, whose -3 dB point lies 1.2131 times higher.
pub fn f3db_over_fc() -> f64 {
    filter::Prototype::lab2().f3db_over_fc()
}

/// One cut-off setting of the array.
#[derive(Debug, Clone, Copy, PartialEq, serde::Serialize)]
pub struct Setting {
    /// the setting, Hz (the ripple edge)
    pub fc: f64,
    /// the code: biquad 2's capacitor units at this setting (lab 2's synthesis)
    pub code: u32,
    /// the units the synthesis asked before rounding
    pub exact: f64,
}

impl Setting {
    /// What rounding to whole units leaves on the cut-off: exact / code - 1
    /// (a code one unit short puts the pole that much higher).
    pub fn rounding(&self) -> f64 {
        self.exact / self.code as f64 - 1.0
    }
}

/// The twelve settings, 0.3 to 3.6 MHz, each with lab 2's code.
pub fn settings() -> Vec<Setting> {
    filter::Design::settings_ideal()
        .into_iter()
        .map(|d| {
            let b = d.biquads[1];
            // the synthesis's f0 error is code-only (the resistors are
            // fixed): the units it asked are code x (1 + error)
            Setting { fc: d.fc, code: b.counts.m_c, exact: b.counts.m_c as f64 * (1.0 + b.rounding().0) }
        })
        .collect()
}

/// The length of the section's resistor units, um on the 5 nm grid: R =
/// N_R units puts the pole of the exact units at 1.2131 x each setting
/// (R C is the same at every setting), then the grid point that leaves the
/// smallest worst error over the twelve whole-unit codes.
pub fn r_unit_len() -> f64 {
    let s = settings();
    let c = UNIT.c();
    // the R that puts the exact units' pole on 1.2131 fc (every setting alike)
    let r = 1.0 / (2.0 * PI * f3db_over_fc() * s[0].fc * s[0].exact * c);
    let l0 = kit::models::res_high_po_length(R_UNIT_W, r / N_R as f64);
    let worst = |l: f64| s.iter().map(|x| (fc_of(N_R as f64 * kit::models::res_high_po_ohms(R_UNIT_W, l), x.code as f64 * c) / (f3db_over_fc() * x.fc) - 1.0).abs()).fold(0.0, f64::max);
    let mut best = (f64::INFINITY, crate::size::on_grid(l0));
    for k in -40..=40 {
        let l = crate::size::on_grid(l0) + k as f64 * 0.005;
        let e = worst(l);
        if e < best.0 - 1e-12 {
            best = (e, l);
        }
    }
    best.1
}

/// The section's resistor (Rin and R, each), ohm at tt, 27 C.
pub fn r_ohms() -> f64 {
    N_R as f64 * kit::models::res_high_po_ohms(R_UNIT_W, r_unit_len())
}

/// The -3 dB frequency of a first-order section, Hz.
pub fn fc_of(r: f64, c: f64) -> f64 {
    1.0 / (2.0 * PI * r * c)
}

/// The unit switch's on-resistance at a corner (`RON_UM`), ohm.
pub fn ron_unit(corner: &str) -> Option<f64> {
    RON_UM.iter().find(|(c, _)| *c == corner).map(|(_, r)| r / SWITCH_UNIT.total_w())
}

/// How much the switches move a setting's pole at a corner: Ron(unit)
/// C(unit) over R C(code) (every bit the same Ron C), at the nominal R and C
/// (the corner's RC product scales both alike but for the resistor's
/// tempco: a hand figure).
pub fn switch_share(corner: &str, code: u32) -> Option<f64> {
    Some(ron_unit(corner)? * UNIT.c() / (r_ohms() * code as f64 * UNIT.c()))
}

/// The bits of a code, LSB first.
pub fn bits(code: u32) -> [bool; BITS as usize] {
    std::array::from_fn(|i| code >> i & 1 == 1)
}

/// The array's hand figures, printed in the datasheet: per setting its
/// code, the rounding's error and the switches' share at each corner.
pub fn settings_table() -> String {
    use std::fmt::Write;
    let mut o = String::new();
    let _ = writeln!(
        o,
        "Section: Rin = R = {} units of res_high_po {} x {} um ({:.1} ohm at tt, 27 C); array: {} bits of 5 x 5 um cap_mim_m3_1 units ({:.2} fF), bit i 2^i units with a switch of 2^i x {} fingers of {} / {} um nfet_01v8. Hand figures: the pole 1 / (2 pi R C(code)) against 1.2131 x the setting; the switches' share Ron(unit) C(unit) / (R C(code)) from RON_UM (tt {:.2} kohm, ss {:.1} kohm, ff {:.3} kohm per unit switch).\n",
        N_R,
        R_UNIT_W,
        r_unit_len(),
        r_ohms(),
        BITS,
        UNIT.c() * 1e15,
        SWITCH_UNIT.fingers,
        SWITCH_UNIT.w_um,
        SWITCH_UNIT.l_um,
        ron_unit("tt").unwrap_or(f64::NAN) / 1e3,
        ron_unit("ss").unwrap_or(f64::NAN) / 1e3,
        ron_unit("ff").unwrap_or(f64::NAN) / 1e3
    );
    let _ = writeln!(o, "| fc (MHz) | code | bits (d8..d0) | units asked | rounding's error on the cut-off | switch share tt | ss | ff |\n|---|---|---|---|---|---|---|---|");
    for s in settings() {
        let b: String = bits(s.code).iter().rev().map(|&x| if x { '1' } else { '0' }).collect();
        let sh = |c: &str| switch_share(c, s.code).map(|x| format!("{:.2} %", x * 100.0)).unwrap_or_default();
        let _ = writeln!(o, "| {:.1} | {} | {} | {:.2} | {:+.2} % | {} | {} | {} |", s.fc / 1e6, s.code, b, s.exact, s.rounding() * 100.0, sh("tt"), sh("ss"), sh("ff"));
    }
    o
}

/// The capacitor-bypass switch of each bit and side (the paper's M1): an
/// nfet_01v8 from the bit's node x to the output its capacitor hangs on.
/// It carries the off switch's and the junctions' leakage only (pA to nA):
/// even at ss, 125 C, 1.62 V, where its source at 0.9 V leaves it 0.72 V of
/// gate drive, 126 kohm um / 1 um (`RON_UM`) drops well under a millivolt.
pub const CB_SWITCH: MosSize = MosSize { w_um: 1.0, l_um: 0.15, fingers: 1 };

/// The bypass gates' logic: per bit a static CMOS NOR of d<i> and the
/// inverted cb_en (nfets in parallel, pfets in series), and one inverter.
pub const LOGIC_N: MosSize = MosSize { w_um: 0.42, l_um: 0.15, fingers: 1 };
pub const LOGIC_P: MosSize = MosSize { w_um: 1.0, l_um: 0.15, fingers: 1 };

/// The capacitor-bypass devices: each bit's switch and the gate logic.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Bypass {
    pub switch: MosSize,
    pub logic_n: MosSize,
    pub logic_p: MosSize,
}

impl Bypass {
    pub const REFERENCE: Bypass = Bypass { switch: CB_SWITCH, logic_n: LOGIC_N, logic_p: LOGIC_P };
}

#[derive(Debug, Clone, PartialEq)]
pub struct Lab3CapArray {
    pub ota: Lab1Ota,
    /// the unit switch (bit i: 2^i of them in parallel)
    pub switch: MosSize,
    /// the capacitor-bypass switches and their logic (`None`: the
    /// baseband LPF paper's Fig. 5a, the array without them)
    pub bypass: Option<Bypass>,
}

impl Default for Lab3CapArray {
    fn default() -> Self {
        Lab3CapArray::new()
    }
}

/// A resistor of `n` series units from `a` to `b`, each 1.41 x `l` um.
fn chain(name: &str, a: &str, b: &str, n: u32, l: f64) -> Vec<Element> {
    let node = |i: u32| if i == 0 { a.to_string() } else if i == n { b.to_string() } else { format!("{}_{i}", name.to_lowercase()) };
    (0..n).map(|k| Element::Res { name: format!("{name}_{}", k + 1), a: node(k), b: node(k + 1), sub: "vss".into(), w_um: R_UNIT_W, l_um: l }).collect()
}

/// How many instances bit i's units are drawn as: bits 0 and 1 as single
/// units (the unit-capacitor mismatch row compares them, and one instance
/// of m units is one draw of the kit's mismatch), the others as instances
/// of at most 64.
pub fn instances(bit: u32) -> u32 {
    let units = 1u32 << bit;
    if units <= 2 {
        units
    } else {
        units.div_ceil(MAX_UNITS_PER_INSTANCE)
    }
}

/// One side's array between the output `out` and the summing node `sum`:
/// per bit its units (`instances`) on node x<bit><side>, each instance with
/// its switch (two fingers per unit) from there to the summing node, gate
/// on d<bit>.
fn array(side: &str, out: &str, sum: &str, sw: MosSize) -> Vec<Element> {
    array_in("", side, out, sum, sw, "d")
}

/// `array` with its names prefixed (`pre`: elements C<pre><i><side>_<k>,
/// MS<pre><i><side>_<k>, nodes <pre>x<i><side>) and its gates on
/// <gate><i>: the same array where a circuit holds several (lab 2's
/// filter with one in each integrator).
pub fn array_in(pre: &str, side: &str, out: &str, sum: &str, sw: MosSize, gate: &str) -> Vec<Element> {
    let mut e = Vec::new();
    for i in 0..BITS {
        let units = 1u32 << i;
        let x = format!("{}x{i}{}", pre.to_lowercase(), side.to_lowercase());
        let k = instances(i);
        for j in 0..k {
            let m = units / k;
            e.push(Element::MimUnits { name: format!("C{pre}{i}{side}_{}", j + 1), top: x.clone(), bot: out.into(), w_um: UNIT.cap_w_um, l_um: UNIT.cap_l_um, units: m });
            let s = MosSize { fingers: sw.fingers * m, ..sw };
            e.push(s.element(&format!("MS{pre}{i}{side}_{}", j + 1), kit::models::NFET, [sum, &format!("{gate}{i}"), &x, "vss"]));
        }
    }
    e
}

/// The file `write_views` puts the array without the bypass switches in.
pub const NOCB_FILE: &str = "lab3_cap_array_nocb.spice";

/// The capacitor-bypass devices: bit i's switch on each side from x<i><p|n>
/// to the output that side's capacitors hang on (outn for P, outp for N),
/// gate cb<i> = NOR(d<i>, cbn), cbn = not cb_en.
fn bypass(b: &Bypass) -> Vec<Element> {
    let mut e = cb_inverter(b);
    e.extend(cb_logic(b, "", "d"));
    e.extend(bypass_in(b, "", "P", "outn", ""));
    e.extend(bypass_in(b, "", "N", "outp", ""));
    e
}

/// The inverter that makes cbn = not cb_en, on vdd and vss.
pub fn cb_inverter(b: &Bypass) -> Vec<Element> {
    let (n, p) = (kit::models::NFET, kit::models::PFET);
    vec![b.logic_p.element("MCBIP", p, ["cbn", "cb_en", "vdd", "vdd"]), b.logic_n.element("MCBIN", n, ["cbn", "cb_en", "vss", "vss"])]
}

/// Per bit the bypass gate <pre>cb<i> = NOR(<gate><i>, cbn): pfets in
/// series from vdd, nfets in parallel to vss.
pub fn cb_logic(b: &Bypass, pre: &str, gate: &str) -> Vec<Element> {
    let (n, p) = (kit::models::NFET, kit::models::PFET);
    let mut e = Vec::new();
    for i in 0..BITS {
        let lo = pre.to_lowercase();
        let (g, d, mid) = (format!("{lo}cb{i}"), format!("{gate}{i}"), format!("{lo}cbm{i}"));
        e.push(b.logic_p.element(&format!("MNOR{pre}{i}PA"), p, [&mid, &d, "vdd", "vdd"]));
        e.push(b.logic_p.element(&format!("MNOR{pre}{i}PB"), p, [&g, "cbn", &mid, "vdd"]));
        e.push(b.logic_n.element(&format!("MNOR{pre}{i}NA"), n, [&g, &d, "vss", "vss"]));
        e.push(b.logic_n.element(&format!("MNOR{pre}{i}NB"), n, [&g, "cbn", "vss", "vss"]));
    }
    e
}

/// One side's bypass switches: MB<pre><i><side> from <pre>x<i><side> to
/// `out`, gate <logic>cb<i> (the NOR of `cb_logic` with prefix `logic`).
pub fn bypass_in(b: &Bypass, pre: &str, side: &str, out: &str, logic: &str) -> Vec<Element> {
    let (lo, sd, lg) = (pre.to_lowercase(), side.to_lowercase(), logic.to_lowercase());
    (0..BITS).map(|i| b.switch.element(&format!("MB{pre}{i}{side}"), kit::models::NFET, [out, &format!("{lg}cb{i}"), &format!("{lo}x{i}{sd}"), "vss"])).collect()
}

impl Lab3CapArray {
    pub fn new() -> Lab3CapArray {
        Lab3CapArray { ota: Lab1Ota::new(OtaSizing::design()), switch: SWITCH_UNIT, bypass: Some(Bypass::REFERENCE) }
    }

    /// The second reference: the same array and section without the
    /// capacitor-bypass switches (the baseband LPF paper's Fig. 5a), cb_en
    /// unconnected; the IIP3 comparison's "without".
    pub fn without_cb() -> Lab3CapArray {
        Lab3CapArray { bypass: None, ..Lab3CapArray::new() }
    }

    /// The section's own subcircuit (lab1_ota is written beside it).
    pub fn subckt(&self) -> Subckt {
        let l = r_unit_len();
        let mut e = Vec::new();
        // Rin into each summing node; R from the opposite output back
        // (inp's summing node sa drives outn: the DC gain is +1)
        e.extend(chain("RINP", "inp", "sa", N_R, l));
        e.extend(chain("RINN", "inn", "sb", N_R, l));
        e.extend(chain("RFP", "outn", "sa", N_R, l));
        e.extend(chain("RFN", "outp", "sb", N_R, l));
        e.extend(array("P", "outn", "sa", self.switch));
        e.extend(array("N", "outp", "sb", self.switch));
        if let Some(b) = self.bypass {
            e.extend(bypass(&b));
        }
        // lab1_ota's ports: vdd vss ibias inp inn outp outn cmsp cmsn vcmref,
        // its sense ports on its own outputs; the ibias pin feeds it directly
        e.push(Element::Inst { name: "OTA".into(), nodes: ["vdd", "vss", "ibias", "sa", "sb", "outp", "outn", "outp", "outn", "vcmref"].map(String::from).to_vec(), subckt: "lab1_ota".into() });
        let codes: Vec<String> = settings().iter().map(|s| format!("{:.1} MHz {}", s.fc / 1e6, s.code)).collect();
        Subckt {
            name: "lab3_cap_array".into(),
            ports: PORTS.iter().map(|s| s.to_string()).collect(),
            header: vec![
                "lab3_cap_array: 9-bit binary MIM capacitor array with nfet switches in a first-order fully differential active-RC section on lab1_ota (sky130, 1.8 V)".into(),
                "generated by crates/cells (lab3_cap_array); the baseband LPF paper's section 3, Fig. 5a".into(),
                format!("Rin = R = {N_R} units of res_high_po {R_UNIT_W} x {} um ({:.1} ohm at tt 27 C); bit i: 2^i cap_mim_m3_1 units {} x {} um ({:.2} fF)", crate::size::on_grid(l), r_ohms(), UNIT.cap_w_um, UNIT.cap_l_um, UNIT.c() * 1e15),
                format!("switch of bit i: 2^i x {} fingers of {} / {} um nfet_01v8 between the bit's top plate and the summing node, gate on d<i>", self.switch.fingers, self.switch.w_um, self.switch.l_um),
                format!("codes (lab 2's biquad 2 capacitor units): {}", codes.join(", ")),
                match self.bypass {
                    Some(b) => format!("capacitor-bypass (the paper's Fig. 5b): per bit and side MB<i><P|N> {} / {} um nfet_01v8 from x<i> to the output, gate NOR(d<i>, not cb_en) (nfets {} / {}, pfets {} / {} um)", b.switch.w_um, b.switch.l_um, b.logic_n.w_um, b.logic_n.l_um, b.logic_p.w_um, b.logic_p.l_um),
                    None => "without the capacitor-bypass switches (the paper's Fig. 5a): cb_en unconnected".into(),
                },
            ],
            elements: e,
        }
    }

    /// The netlist: lab1_ota's subcircuit, then the section's.
    pub fn spice(&self) -> String {
        format!("{}\n{}", self.ota.netlist().to_spice(), self.subckt().to_spice())
    }

    /// Write dir/lab3_cap_array.spice (the schematic; lab 3 has no layout
    /// yet) and, beside it, the array without the bypass switches
    /// (`without_cb`) as dir/lab3_cap_array_nocb.spice.
    pub fn write_views(&self, dir: &std::path::Path) -> anyhow::Result<()> {
        use anyhow::Context;
        std::fs::create_dir_all(dir).with_context(|| format!("creating {}", dir.display()))?;
        let p = dir.join("lab3_cap_array.spice");
        std::fs::write(&p, self.spice()).with_context(|| format!("writing {}", p.display()))?;
        let p = dir.join(NOCB_FILE);
        std::fs::write(&p, Lab3CapArray::without_cb().spice()).with_context(|| format!("writing {}", p.display()))
    }
}

pub mod in_filter;

#[cfg(test)]
mod tests;

/// The section's hand response at one setting: Rin into the summing node,
/// R in parallel with the array (each bit its capacitor in series with its
/// switch: the whole array C(code) in series with Ron(unit) / code), the
/// summing node's capacitance `c_sum` and a one-pole OTA of
/// gain-bandwidth product `gbw` (Hz). Its -3 dB frequency
/// against 1.2131 x the setting, less 1; nominal R and C (the corner's RC
/// product scales both the pole and the expectation alike).
pub fn hand_fc_err(s: &Setting, corner: &str, gbw: f64) -> Option<f64> {
    use filter::C64;
    let (r, c) = (r_ohms(), s.code as f64 * UNIT.c());
    let ron = ron_unit(corner)? / s.code as f64;
    let h = |f: f64| {
        let sj = C64::new(0.0, 2.0 * PI * f);
        // feedback admittance: 1/R + sC / (1 + s Ron C)
        let yf = C64::new(1.0 / r, 0.0) + sj * c / (C64::new(1.0, 0.0) + sj * (ron * c));
        let gin = 1.0 / r;
        // inverting amplifier with a one-pole OTA (A = 2 pi gbw / s): the
        // summing node at -v_o / A
        let a_inv = sj / (2.0 * PI * gbw);
        let den = yf + (yf + gin + sj * c_sum()) * a_inv;
        (C64::new(gin, 0.0) / den).abs()
    };
    let g0 = h(1.0);
    let want = g0 / 2f64.sqrt();
    let fexp = f3db_over_fc() * s.fc;
    let (mut lo, mut hi) = (0.2 * fexp, 5.0 * fexp);
    if h(lo) < want || h(hi) > want {
        return None;
    }
    for _ in 0..100 {
        let mid = (lo * hi).sqrt();
        if h(mid) > want {
            lo = mid;
        } else {
            hi = mid;
        }
    }
    Some((lo * hi).sqrt() / fexp - 1.0)
}

/// The hand figure of the cut-off row at a corner: the worst setting's
/// `hand_fc_err`, signed.
pub fn hand_fc_err_worst(corner: &str, gbw: f64) -> Option<f64> {
    let mut w: Option<f64> = None;
    for s in settings() {
        let e = hand_fc_err(&s, corner, gbw)?;
        if w.map_or(true, |x| e.abs() > x.abs()) {
            w = Some(e);
        }
    }
    w
}

/// One unit's capacitance sigma by Pelgrom with the kit's MIM constant,
/// relative (0.47 % um over the unit's side grown by the model's 0.15 um).
pub fn unit_sigma_pelgrom() -> f64 {
    kit::models::MIM_MM / ((UNIT.cap_w_um + 0.15) * (UNIT.cap_l_um + 0.15)).sqrt()
}

/// The largest code step's DNL sigma by Pelgrom, LSB: the MSB's 256 units
/// against the 255 below it, every unit drawn alone (variances add), each
/// side's array apart and the differential measurement their mean.
pub fn msb_step_sigma_lsb() -> f64 {
    ((1u32 << (BITS - 1)) as f64 + ((1u32 << (BITS - 1)) - 1) as f64).sqrt() * unit_sigma_pelgrom() / 2f64.sqrt()
}
