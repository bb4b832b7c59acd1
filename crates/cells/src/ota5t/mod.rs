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
pub mod variants;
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

/// Schematic-side faults, for the spec checker's planted cases.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum NetlistFault {
    /// M1 has two fewer fingers than M2 (the layout is unchanged)
    PairShortTwoFingers,
}

/// Layout-side faults; each changes only what it names.
#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash)]
pub enum LayoutFault {
    /// met1 bridge between the pair's drains x and out (LVS: pins fail)
    DrainShort,
    /// A1's diffusion 0.20 from B1's, against difftap.3's 0.27 (DRC)
    DiffSpacingCut,
    /// A1's diffusion 0.265 from B1's: one 5 nm grid step under difftap.3 (DRC)
    DiffSpacingOneGrid,
    /// the p+ ring around the nfets removed (layout check)
    NoGuardRing,
    /// the right pair dummy removed (layout check)
    NoDummy,
    /// one finger of M1 narrower by 3 % of M1's total width (LVS property error)
    WidthOff,
    /// A2 (the right unit of M1), with the dummy beyond it, drawn one finger
    /// pitch further right: A's gate centroid lies half a pitch from B's
    /// (layout check; DRC and LVS stay clean). The row, the p+ ring and the
    /// outline grow by that pitch, so it is not in `ALL`.
    CentroidShift,
}

impl LayoutFault {
    /// The faults drawn inside the reference's outline.
    pub const ALL: [LayoutFault; 6] = [
        LayoutFault::DrainShort,
        LayoutFault::DiffSpacingCut,
        LayoutFault::DiffSpacingOneGrid,
        LayoutFault::NoGuardRing,
        LayoutFault::NoDummy,
        LayoutFault::WidthOff,
    ];
    /// The faults that widen the outline (they move part of a row).
    pub const WIDENING: [LayoutFault; 1] = [LayoutFault::CentroidShift];

    /// Every fault: `ALL`, then `WIDENING`.
    pub fn every() -> impl Iterator<Item = LayoutFault> {
        LayoutFault::ALL.into_iter().chain(LayoutFault::WIDENING)
    }

    pub fn name(&self) -> &'static str {
        match self {
            LayoutFault::DrainShort => "drain-short",
            LayoutFault::DiffSpacingCut => "diff-spacing-cut",
            LayoutFault::DiffSpacingOneGrid => "diff-spacing-one-grid",
            LayoutFault::NoGuardRing => "no-guard-ring",
            LayoutFault::NoDummy => "no-dummy",
            LayoutFault::WidthOff => "width-off",
            LayoutFault::CentroidShift => "centroid-shift",
        }
    }
}

impl std::fmt::Display for LayoutFault {
    fn fmt(&self, f: &mut std::fmt::Formatter<'_>) -> std::fmt::Result {
        f.write_str(self.name())
    }
}

impl crate::views::LayoutFaults for LayoutFault {
    const CELL: &'static str = "ota5t";
    fn all() -> &'static [Self] {
        static EVERY: std::sync::OnceLock<Vec<LayoutFault>> = std::sync::OnceLock::new();
        EVERY.get_or_init(|| LayoutFault::every().collect())
    }
    fn name(&self) -> &'static str {
        LayoutFault::name(self)
    }
}

impl Ota5t {
    pub fn new(sizing: Sizing) -> Ota5t {
        Ota5t { sizing }
    }

    /// The layout; panics with the reason if the sizes cannot be drawn
    /// (`try_layout` returns it instead).
    pub fn layout(&self, fault: Option<LayoutFault>) -> layout::Cell {
        match self.try_layout(fault) {
            Ok(d) => d.cell,
            Err(e) => panic!("ota5t layout: {e:#}"),
        }
    }

    /// Write dir/ota5t.spice (schematic), dir/ota5t.gds and dir/ota5t.lef.
    pub fn write_views(&self, dir: &Path, fault: Option<LayoutFault>) -> Result<()> {
        crate::views::write(dir, self.netlist(), fault.map(|f| f.name()), || Ok(self.try_layout(fault)?.cell))
    }
}
