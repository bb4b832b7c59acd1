//! ota5t: the spine's five-transistor OTA.
//!
//! Ports (order fixed by specs/ota5t.toml): vdd vss ibias inp inn out.
//! M1 (gate inp, device A) and M2 (gate inn, device B) form the nfet input
//! pair, drawn D A B B A D; M3 (diode) and M4 are the pfet mirror load; M6 is
//! the nfet bias diode fed from ibias and M5 the tail mirrored from it.
//!
//! One `Ota5t` writes all three views from the same `Sizing`: the schematic
//! (`netlist`), the layout (`layout`, drawn in `floorplan`) and its LEF.

pub mod floorplan;
pub mod schematic;
pub mod sizing;
#[cfg(test)]
mod tests;

pub use floorplan::Drawn;
pub use sizing::{MosSize, Sizing};

use anyhow::Result;
use std::path::Path;

#[derive(Debug, Clone, PartialEq)]
pub struct Ota5t {
    pub sizing: Sizing,
}

impl Ota5t {
    pub fn new(sizing: Sizing) -> Ota5t {
        Ota5t { sizing }
    }

    /// The layout; panics with the reason if the sizes cannot be drawn
    /// (`try_layout` returns it instead).
    pub fn layout(&self) -> layout::Cell {
        match self.try_layout() {
            Ok(d) => d.cell,
            Err(e) => panic!("ota5t layout: {e:#}"),
        }
    }

    /// Write dir/ota5t.spice (schematic), dir/ota5t.gds and dir/ota5t.lef.
    pub fn write_views(&self, dir: &Path) -> Result<()> {
        crate::views::write(dir, self.netlist(), || Ok(self.try_layout()?.cell))
    }
}
