//! SPICE netlists: what the generator writes (`Subckt`), and what is read.
//!
//! - `lex`: statements and words as ngspice reads them (students' files and
//!   the kit's library alike);
//! - `expr`: parameter expressions;
//! - `kit_terms`: the kit's devices, parameters and bins, read from its files;
//! - `admit`: a netlist handed in for grading, admitted by the kit's terms
//!   and written flat with numbers, or refused with the line and reason;
//! - `read`: the header of a netlist the project wrote or admitted.
//!
//! Nothing here panics on bad input.

pub mod admit;
pub mod expr;
pub mod kit_terms;
pub mod lex;
pub mod read;
pub use admit::{admit, admit_for, callee, name_problem, Admit, Admitted, Limits, Refusal};
pub use kit_terms::KitTerms;
pub use read::{check_ports, net_of, read_subckt_header, NetlistError, SubcktHeader};

use std::fmt::Write;

/// A MOSFET of the kit, sized as the layout draws it: `fingers` gates of
/// `w_um` each. The SPICE line carries the total width W = w_um * fingers
/// and nf, which is what netgen compares (it merges parallel fingers).
#[derive(Debug, Clone, PartialEq)]
pub struct MosInst {
    pub name: String,
    pub model: &'static str,
    pub d: String,
    pub g: String,
    pub s: String,
    pub b: String,
    pub w_um: f64,
    pub l_um: f64,
    pub fingers: u32,
}

/// One element of a subcircuit.
#[derive(Debug, Clone, PartialEq)]
pub enum Element {
    Mos(MosInst),
    /// sky130_fd_pr__cap_mim_m3_1, top (c0) and bottom (c1) plates
    MimCap { name: String, top: String, bot: String, w_um: f64, l_um: f64 },
    /// res_high_po of a legal width, with its substrate terminal
    Res { name: String, a: String, b: String, sub: String, w_um: f64, l_um: f64 },
    /// `units` equal cap_mim_m3_1 units in parallel as one instance
    /// (`m = mult = units`: the kit's mismatch sees their whole area)
    MimUnits { name: String, top: String, bot: String, w_um: f64, l_um: f64, units: u32 },
    /// an instance of another subcircuit of the same file
    Inst { name: String, nodes: Vec<String>, subckt: String },
}

#[derive(Debug, Clone, Default)]
pub struct Subckt {
    pub name: String,
    pub ports: Vec<String>,
    pub elements: Vec<Element>,
    /// comment lines written above the .subckt line
    pub header: Vec<String>,
}

/// A length in um as the generator writes it.
pub fn um(v: f64) -> String {
    // Five significant decimals; the layout grid is 5 nm.
    let s = format!("{:.4}", v);
    let s = s.trim_end_matches('0').trim_end_matches('.');
    s.to_string()
}

impl Subckt {
    pub fn to_spice(&self) -> String {
        let mut o = String::new();
        for h in &self.header {
            let _ = writeln!(o, "* {h}");
        }
        let _ = writeln!(o, ".subckt {} {}", self.name, self.ports.join(" "));
        for e in &self.elements {
            match e {
                Element::Mos(m) => {
                    let _ = writeln!(
                        o,
                        "X{} {} {} {} {} {} W={} L={} nf={}",
                        m.name,
                        m.d,
                        m.g,
                        m.s,
                        m.b,
                        m.model,
                        um(m.w_um * m.fingers as f64),
                        um(m.l_um),
                        m.fingers
                    );
                }
                Element::MimCap { name, top, bot, w_um, l_um } => {
                    let _ = writeln!(o, "X{name} {top} {bot} {} W={} L={} MF=1 m=1", kit::models::MIMCAP, um(*w_um), um(*l_um));
                }
                Element::Res { name, a, b, sub, w_um, l_um } => {
                    let model = kit::models::res_high_po(*w_um).unwrap_or("sky130_fd_pr__res_high_po");
                    let _ = writeln!(o, "X{name} {a} {b} {sub} {model} L={} mult=1 m=1", um(*l_um));
                }
                Element::MimUnits { name, top, bot, w_um, l_um, units } => {
                    let _ = writeln!(o, "X{name} {top} {bot} {} W={} L={} mult={units} m={units}", kit::models::MIMCAP, um(*w_um), um(*l_um));
                }
                Element::Inst { name, nodes, subckt } => {
                    let _ = writeln!(o, "X{name} {} {subckt}", nodes.join(" "));
                }
            }
        }
        let _ = writeln!(o, ".ends {}", self.name);
        o
    }

    pub fn mos(&self, name: &str) -> Option<&MosInst> {
        self.elements.iter().find_map(|e| match e {
            Element::Mos(m) if m.name == name => Some(m),
            _ => None,
        })
    }

    pub fn mos_mut(&mut self, name: &str) -> Option<&mut MosInst> {
        self.elements.iter_mut().find_map(|e| match e {
            Element::Mos(m) if m.name == name => Some(m),
            _ => None,
        })
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn writes_total_width_and_fingers() {
        let s = Subckt {
            name: "t".into(),
            ports: vec!["d".into(), "g".into()],
            elements: vec![Element::Mos(MosInst {
                name: "M1".into(),
                model: kit::models::NFET,
                d: "d".into(),
                g: "g".into(),
                s: "0".into(),
                b: "0".into(),
                w_um: 2.0,
                l_um: 0.5,
                fingers: 4,
            })],
            header: vec![],
        };
        let t = s.to_spice();
        assert!(t.contains("XM1 d g 0 0 sky130_fd_pr__nfet_01v8 W=8 L=0.5 nf=4"), "{t}");
        let h = read_subckt_header(&t, "t").unwrap();
        assert_eq!(h.ports, vec!["d", "g"]);
    }
}
