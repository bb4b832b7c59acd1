//! Shared by the integration tests: the kit (or a loud `nokit:` failure),
//! the spec table and the generator's reference netlist, written under build/.
#![allow(dead_code)]

use cells::ota5t::{Ota5t, Sizing};
use kit::Kit;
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

/// The reference schematic, as the generator writes it.
pub fn reference_dut(dir: &std::path::Path) -> sim::Dut {
    let text = Ota5t::new(Sizing::design()).netlist().to_spice();
    sim::dut_from_text(dir, "ota5t_ref.spice", "ota5t", &text).unwrap()
}
