//! Shared by the integration tests: the kit (or a loud `nokit:` failure),
//! the spec table and the reference netlist written by hand from
//! `cells::ota5t::Sizing` under build/ (until the cells generator exists).
#![allow(dead_code)]

use cells::ota5t::{MosSize, Sizing};
use kit::Kit;
use netlist::{Element, MosInst, Subckt};
use spec::SpecTable;
use std::path::PathBuf;

/// The kit, or a failure that says `nokit:` (never a silent pass).
pub fn kit() -> Kit {
    match Kit::locate() {
        Ok(k) => k,
        Err(e) => {
            eprintln!("{e}");
            panic!("{e}");
        }
    }
}

pub fn table() -> SpecTable {
    SpecTable::load(&workspace().join("specs/ota5t.toml")).expect("specs/ota5t.toml")
}

pub fn workspace() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("../..")
}

/// A fresh folder under build/sim-tests/.
pub fn build_dir(name: &str) -> PathBuf {
    let d = workspace().join("build/sim-tests").join(name);
    let _ = std::fs::remove_dir_all(&d);
    std::fs::create_dir_all(&d).unwrap();
    d
}

fn mos(name: &str, model: &'static str, d: &str, g: &str, s: &str, b: &str, m: MosSize) -> Element {
    Element::Mos(MosInst {
        name: name.into(),
        model,
        d: d.into(),
        g: g.into(),
        s: s.into(),
        b: b.into(),
        w_um: m.w_um,
        l_um: m.l_um,
        fingers: m.fingers,
    })
}

/// The reference schematic from a sizing; `m1` overrides M1's size (the
/// two-fingers-short fault).
pub fn reference(s: &Sizing, m1: Option<MosSize>) -> String {
    let (n, p) = (kit::models::NFET, kit::models::PFET);
    let sub = Subckt {
        name: "ota5t".into(),
        ports: ["vdd", "vss", "ibias", "inp", "inn", "out"].iter().map(|x| x.to_string()).collect(),
        elements: vec![
            mos("M1", n, "x", "inp", "tail", "vss", m1.unwrap_or(s.pair)),
            mos("M2", n, "out", "inn", "tail", "vss", s.pair),
            mos("M3", p, "x", "x", "vdd", "vdd", s.load),
            mos("M4", p, "out", "x", "vdd", "vdd", s.load),
            mos("M5", n, "tail", "ibias", "vss", "vss", s.tail),
            mos("M6", n, "ibias", "ibias", "vss", "vss", s.bias),
            mos("MD1", n, "vss", "vss", "vss", "vss", s.dummy),
            mos("MD2", n, "vss", "vss", "vss", "vss", s.dummy),
        ],
        header: vec!["ota5t reference, hand-written from cells::ota5t::Sizing::design() (sim tests)".into()],
    };
    sub.to_spice()
}

pub fn reference_dut(dir: &std::path::Path, m1: Option<MosSize>) -> sim::Dut {
    let text = reference(&Sizing::design(), m1);
    sim::dut_from_text(dir, "ota5t_ref.spice", "ota5t", &text).unwrap()
}
