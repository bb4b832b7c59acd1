//! lab1_ota: lab 1's fully differential two-stage Miller OTA with CMFB.
//!
//! Ports (order fixed by specs/lab1_ota.toml): vdd vss ibias inp inn outp
//! outn cmsp cmsn vcmref. cmsp/cmsn are the CMFB sense inputs, tied to the
//! outputs by the user (and by the benches, after their probes): a CM loop
//! closed inside the cell could not be broken from its ports.
//!
//! `sizing` holds the gm/ID design a student can read (the filter's needs
//! to device sizes, every assumption beside its number) and its hand
//! figures; `schematic` writes the subcircuit. The layout is a later issue.

pub mod schematic;
pub mod sizing;
#[cfg(test)]
mod tests;

pub use sizing::{Hand, MimSize, MosSize, ResSize, Sizing};

use anyhow::{Context, Result};
use std::path::Path;

#[derive(Debug, Clone, PartialEq)]
pub struct Lab1Ota {
    pub sizing: Sizing,
}

/// Schematic faults the checker must catch, each on its own row.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum NetlistFault {
    /// M1 has two fewer fingers than M2: systematic offset
    PairShortTwoFingers,
    /// the Miller capacitors at half their value: phase margin
    CcHalved,
}

impl Lab1Ota {
    pub fn new(sizing: Sizing) -> Lab1Ota {
        Lab1Ota { sizing }
    }

    /// Write dir/lab1_ota.spice (the schematic; no layout yet).
    pub fn write_views(&self, dir: &Path) -> Result<()> {
        std::fs::create_dir_all(dir).with_context(|| format!("creating {}", dir.display()))?;
        let sp = dir.join("lab1_ota.spice");
        std::fs::write(&sp, self.netlist().to_spice()).with_context(|| format!("writing {}", sp.display()))
    }
}
