//! lab2_biquads: lab 2's filter, the 4th-order 0.1 dB Chebyshev low-pass
//! as two fully differential Tow-Thomas biquads in cascade, each op-amp
//! lab1_ota at transistor level (its own generated subcircuit, written in
//! the same file), kit devices only.
//!
//! Ports (order fixed by specs/lab2_biquads.toml): vdd vss ibias inp inn
//! outp outn vcmref. The element values come from the synthesis
//! (`filter::Design::reference()`: 3.6 MHz, pre-distorted for lab1_ota's
//! gain-bandwidth product at tt) in whole units: each resistor a chain of
//! 1.41 x 3.5 um res_high_po units, each capacitor 5 x 5 um cap_mim_m3_1
//! units in parallel (instances of at most 64 units, `m = mult`).
//!
//! Biquad k (the low-Q section first), per side p/n, the baseband LPF paper's names
//! (section 2, Fig. 1): RINk from the input into the first OTA's summing
//! node, CQk and RQk across the first OTA (the lossy integrator), RAk from
//! its output into the second OTA, CIk across the second (the lossless
//! integrator), RBk from the second OTA's output back into the first's
//! summing node, crossed (the fully differential circuit needs no
//! inverter). Each OTA's CMFB sense ports are tied to its own outputs, as
//! the lab 1 template says, and vcmref sets every output common mode.
//!
//! Bias: the ibias pin feeds an nfet diode of lab 1's bias size; an nfet
//! mirror of the same size sinks its copy from a pfet diode, and four pfet
//! mirrors source one copy into each OTA's ibias pin (lab1_ota's ibias pin
//! takes its 20 uA from vdd, as the lab 1 benches give it).

use crate::lab1_ota::{Lab1Ota, Sizing as OtaSizing};
use crate::size::MosSize;
use filter::{Counts, Design, UNIT};
use netlist::{Element, Subckt};

/// Port order of the subcircuit (fixed by specs/lab2_biquads.toml).
pub const PORTS: [&str; 8] = ["vdd", "vss", "ibias", "inp", "inn", "outp", "outn", "vcmref"];

/// The pfet mirror that sources each OTA's bias: 4 fingers of 5 um at
/// L = 1 um (W/L = 20, about 0.25 V of overdrive at 20 uA: its drain, the
/// OTA's bias diode at about 0.7 V, leaves it 0.6 V or more in saturation
/// at 1.62 V; Pelgrom 5.856 mV um / sqrt(20 um^2) = 1.3 mV, about 1 % of
/// current per copy).
pub const MIRROR_P: MosSize = MosSize { w_um: 5.0, l_um: 1.0, fingers: 4 };

/// The largest number of MIM units one instance carries (the checker's
/// bound on m).
pub const MAX_UNITS_PER_INSTANCE: u32 = 64;

#[derive(Debug, Clone, PartialEq)]
pub struct Lab2Biquads {
    pub design: Design,
    pub ota: Lab1Ota,
}

impl Default for Lab2Biquads {
    fn default() -> Self {
        Lab2Biquads::new()
    }
}

/// A resistor of `n` series units from `a` to `b`: one instance per unit,
/// internal nodes <name>_1 .. <name>_(n-1), every substrate terminal on vss.
fn chain(name: &str, a: &str, b: &str, n: u32) -> Vec<Element> {
    let node = |i: u32| if i == 0 { a.to_string() } else if i == n { b.to_string() } else { format!("{}_{i}", name.to_lowercase()) };
    (0..n).map(|k| Element::Res { name: format!("{name}_{}", k + 1), a: node(k), b: node(k + 1), sub: "vss".into(), w_um: UNIT.res_w_um, l_um: UNIT.res_l_um }).collect()
}

/// A capacitor of `m` parallel units, bottom plate (met3, the larger
/// parasitic) on the OTA's output, top plate on the summing node.
fn cap(name: &str, top: &str, bot: &str, m: u32) -> Vec<Element> {
    let k = m.div_ceil(MAX_UNITS_PER_INSTANCE);
    (0..k)
        .map(|i| {
            // as equal as whole units allow
            let units = m / k + u32::from(i < m % k);
            Element::MimUnits { name: format!("{name}_{}", i + 1), top: top.into(), bot: bot.into(), w_um: UNIT.cap_w_um, l_um: UNIT.cap_l_um, units }
        })
        .collect()
}

fn ota(name: &str, [inp, inn, outp, outn]: [&str; 4], ib: &str) -> Element {
    // lab1_ota's ports: vdd vss ibias inp inn outp outn cmsp cmsn vcmref;
    // the sense ports on its own outputs
    Element::Inst { name: name.into(), nodes: ["vdd", "vss", ib, inp, inn, outp, outn, outp, outn, "vcmref"].map(String::from).to_vec(), subckt: "lab1_ota".into() }
}

/// One biquad's elements and OTAs: input (ip, in), output (op, on).
fn biquad(k: usize, c: Counts, m_q: u32, m_i: u32, [ip, in_, op, on]: [&str; 4]) -> Vec<Element> {
    let n = |s: &str| format!("{s}{k}");
    let (sa, sb, o1p, o1n, sc, sd) = (n("sa"), n("sb"), n("o1p"), n("o1n"), n("sc"), n("sd"));
    let mut e = Vec::new();
    e.extend(chain(&format!("RIN{k}P"), ip, &sa, c.n_in));
    e.extend(chain(&format!("RIN{k}N"), in_, &sb, c.n_in));
    e.extend(chain(&format!("RQ{k}P"), &o1p, &sa, c.n_q));
    e.extend(chain(&format!("RQ{k}N"), &o1n, &sb, c.n_q));
    e.extend(cap(&format!("CQ{k}P"), &sa, &o1p, m_q));
    e.extend(cap(&format!("CQ{k}N"), &sb, &o1n, m_q));
    e.extend(chain(&format!("RA{k}P"), &o1p, &sc, c.n_a));
    e.extend(chain(&format!("RA{k}N"), &o1n, &sd, c.n_a));
    e.extend(cap(&format!("CI{k}P"), &sc, op, m_i));
    e.extend(cap(&format!("CI{k}N"), &sd, on, m_i));
    // crossed: -V2 back into the first summing node
    e.extend(chain(&format!("RB{k}P"), on, &sa, c.n_b));
    e.extend(chain(&format!("RB{k}N"), op, &sb, c.n_b));
    // the first OTA: sa on inn drives outp (inverting), sb on inp drives outn
    e.push(ota(&format!("OTA{k}1"), [&sb, &sa, &o1p, &o1n], &format!("ib{k}1")));
    e.push(ota(&format!("OTA{k}2"), [&sd, &sc, op, on], &format!("ib{k}2")));
    e
}

impl Lab2Biquads {
    pub fn new() -> Lab2Biquads {
        Lab2Biquads { design: Design::reference(), ota: Lab1Ota::new(OtaSizing::design()) }
    }

    /// The filter's own subcircuit (lab1_ota is written beside it).
    pub fn subckt(&self) -> Subckt {
        let [b1, b2] = self.design.biquads;
        let bias = self.ota.sizing.bias;
        let (n, p) = (kit::models::NFET, kit::models::PFET);
        let mut e = vec![
            bias.element("MBN", n, ["ibias", "ibias", "vss", "vss"]),
            bias.element("MBM", n, ["pb", "ibias", "vss", "vss"]),
            MIRROR_P.element("MBP", p, ["pb", "pb", "vdd", "vdd"]),
        ];
        for (i, ib) in ["ib11", "ib12", "ib21", "ib22"].iter().enumerate() {
            e.push(MIRROR_P.element(&format!("MP{}", i + 1), p, [ib, "pb", "vdd", "vdd"]));
        }
        e.extend(biquad(1, b1.counts, b1.counts.m_c, b1.counts.m_c, ["inp", "inn", "mp", "mn"]));
        e.extend(biquad(2, b2.counts, b2.counts.m_c, b2.counts.m_c, ["mp", "mn", "outp", "outn"]));
        let f = |b: &filter::Biquad| {
            let t = b.elements();
            format!(
                "f0 {:.4} MHz Q {:.4} (prototype {:.4} MHz, {:.4}; designed {:.4} MHz, {:.4}): Rin {} Ra {} Rb {} RQ {} units, C {} units",
                t.f0() / 1e6,
                t.q(),
                b.f0 / 1e6,
                b.q,
                b.f0_design / 1e6,
                b.q_design,
                b.counts.n_in,
                b.counts.n_a,
                b.counts.n_b,
                b.counts.n_q,
                b.counts.m_c
            )
        };
        Subckt {
            name: "lab2_biquads".into(),
            ports: PORTS.iter().map(|s| s.to_string()).collect(),
            header: vec![
                "lab2_biquads: 4th-order 0.1 dB Chebyshev low-pass, two fully differential Tow-Thomas biquads on lab1_ota (sky130, 1.8 V)".into(),
                "generated by crates/cells (lab2_biquads) from the synthesis of crates/filter at fc = 3.6 MHz (the ripple edge)".into(),
                format!("pre-distorted for a one-pole OTA of {:.1} MHz (lab1_ota's gain-bandwidth product at tt)", filter::GBW_TT / 1e6),
                format!("units: res_high_po {} x {} um ({:.1} ohm), cap_mim_m3_1 {} x {} um ({:.2} fF), tt 27 C", UNIT.res_w_um, UNIT.res_l_um, UNIT.r(), UNIT.cap_w_um, UNIT.cap_l_um, UNIT.c() * 1e15),
                format!("biquad 1: {}", f(&b1)),
                format!("biquad 2: {}", f(&b2)),
            ],
            elements: e,
        }
    }

    /// The netlist: lab1_ota's subcircuit, then the filter's.
    pub fn spice(&self) -> String {
        format!("{}\n{}", self.ota.netlist().to_spice(), self.subckt().to_spice())
    }

    /// Write dir/lab2_biquads.spice (the schematic; lab 2 has no layout yet).
    pub fn write_views(&self, dir: &std::path::Path) -> anyhow::Result<()> {
        use anyhow::Context;
        std::fs::create_dir_all(dir).with_context(|| format!("creating {}", dir.display()))?;
        let p = dir.join("lab2_biquads.spice");
        std::fs::write(&p, self.spice()).with_context(|| format!("writing {}", p.display()))
    }
}

#[cfg(test)]
mod tests;
