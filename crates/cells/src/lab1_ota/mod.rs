//! lab1_ota: lab 1's fully differential two-stage Miller OTA with CMFB.
//!
//! Ports (order fixed by specs/lab1_ota.toml): vdd vss ibias inp inn outp
//! outn cmsp cmsn vcmref. cmsp/cmsn are the CMFB sense inputs, tied to the
//! outputs by the user (and by the benches, after their probes): a CM loop
//! closed inside the cell could not be broken from its ports.
//!
//! `sizing` holds the gm/ID design a student can read (the filter's needs
//! to device sizes, every assumption beside its number) and its hand
//! figures; `schematic` writes the subcircuit, one instance per drawn unit;
//! `floorplan` draws the layout (bands of transistor rows in their rings,
//! the resistor rows and capacitor arrays of `hpo_pair` and `mim_pair`,
//! every net on met2 tracks joined by met3 trunks: `crate::wiring`).

pub mod floorplan;
pub mod schematic;
pub mod sizing;
pub mod xschem;
#[cfg(test)]
mod tests;

pub use sizing::{Hand, MimSize, MosSize, ResSize, Sizing};

use anyhow::Result;
use std::path::Path;

/// A port's direction, the same in the LEF and the xschem symbol: the
/// supplies inout, the outputs out, the rest (bias, inputs, sense ports,
/// reference) in.
pub fn pin_direction(port: &str) -> layout::Direction {
    match port {
        "vdd" | "vss" => layout::Direction::Inout,
        "outp" | "outn" => layout::Direction::Output,
        _ => layout::Direction::Input,
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct Lab1Ota {
    pub sizing: Sizing,
}

impl Lab1Ota {
    pub fn new(sizing: Sizing) -> Lab1Ota {
        Lab1Ota { sizing }
    }

    /// Write dir/lab1_ota.spice (schematic), dir/lab1_ota.gds and dir/lab1_ota.lef.
    pub fn write_views(&self, dir: &Path) -> Result<()> {
        crate::views::write(dir, self.netlist(), || Ok(self.try_layout()?.cell))?;
        // the schematic for xschem, from the same description, beside the symbol it fills
        std::fs::write(dir.join("lab1_ota.sch"), xschem::reference(&self.netlist()))?;
        std::fs::write(dir.join("lab1_ota.sym"), xschem::symbol())?;
        Ok(())
    }
}
