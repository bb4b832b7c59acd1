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
//! every net on met2 tracks joined by met3 trunks: `crate::wiring`) and
//! the planted layout faults.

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

/// Layout faults, each caught by its own gate; a fault's just-past-limit
/// twin is the smallest such defect (one 5 nm grid step); an `..Inside`
/// case stands just inside the gate's limit and must pass every gate.
/// Each changes only what it names (floorplan.rs draws them).
#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash)]
pub enum LayoutFault {
    /// met2 bridge across the gap between the outp and outn tracks of the
    /// sinks (LVS)
    OutShort,
    /// twin: the two tracks drawn on until they overlap by one grid step
    OutShortOneGrid,
    /// inside: the two tracks drawn on until they stand m2.2 (0.14 um)
    /// apart, symmetric about the axis: no short
    OutShortInside,
    /// the tail trunk cut over 1 um between the tail devices and the pair
    /// (LVS: open)
    CutWire,
    /// twin: the same trunk cut by one grid step
    CutWireOneGrid,
    /// inside: the same stretch necked to met3's minimum width (m3.1)
    CutWireInside,
    /// the input pair's p+ ring left out (layout check)
    NoGuardRing,
    /// twin: the pair ring's tap cut by one grid step on its top side
    /// (layout check: the ring is open)
    RingGapOneGrid,
    /// the right dummy of the pair's upper row left out (layout check)
    NoDummy,
    /// the left dummy of the pair's lower row left out (layout check)
    NoDummyLeft,
    /// met4 pads on the outp and outn trunks (a via3 each), outp's 5 %
    /// longer: the mirror check's area term fails, and nothing else
    MirrorArea,
    /// inside: outp's pad 1 % longer (the tolerance is 2 %)
    MirrorAreaInside,
    /// the same pads, outp's 0.6 um off its trunk towards the axis: the
    /// mirror check's centroid term fails (0.5 um), and nothing else
    MirrorCentroid,
    /// inside: 0.4 um off
    MirrorCentroidInside,
    /// the pair's upper row: M1's first unit's diffusion one 5 nm grid
    /// step nearer the dummy than difftap.3 allows (DRC); the same gap at
    /// the rule is the reference itself (every unit gap is drawn at it)
    DiffSpacingOneGrid,
    /// every Miller capacitor unit at half its area (phase margin after
    /// extraction)
    CcHalved,
    /// twin: every Miller capacitor unit at `floorplan::CC_PAST_LIMIT` of
    /// its capacitance, phase margin just under 60 deg
    CcPastLimit,
    /// one unit of M1 drawn two fingers short (systematic offset after
    /// extraction)
    PairShortTwoFingers,
    /// twin: one unit of M1 with narrower fingers, M1
    /// `floorplan::PAIR_NARROW` short in all: offset just past 0.5 mV
    PairNarrow,
}

impl LayoutFault {
    pub const ALL: [LayoutFault; 19] = [
        LayoutFault::OutShort,
        LayoutFault::OutShortOneGrid,
        LayoutFault::OutShortInside,
        LayoutFault::CutWire,
        LayoutFault::CutWireOneGrid,
        LayoutFault::CutWireInside,
        LayoutFault::NoGuardRing,
        LayoutFault::RingGapOneGrid,
        LayoutFault::NoDummy,
        LayoutFault::NoDummyLeft,
        LayoutFault::MirrorArea,
        LayoutFault::MirrorAreaInside,
        LayoutFault::MirrorCentroid,
        LayoutFault::MirrorCentroidInside,
        LayoutFault::DiffSpacingOneGrid,
        LayoutFault::CcHalved,
        LayoutFault::CcPastLimit,
        LayoutFault::PairShortTwoFingers,
        LayoutFault::PairNarrow,
    ];
    pub fn name(&self) -> &'static str {
        match self {
            LayoutFault::OutShort => "out-short",
            LayoutFault::OutShortOneGrid => "out-short-one-grid",
            LayoutFault::OutShortInside => "out-short-inside",
            LayoutFault::CutWire => "cut-wire",
            LayoutFault::CutWireOneGrid => "cut-wire-one-grid",
            LayoutFault::CutWireInside => "cut-wire-inside",
            LayoutFault::NoGuardRing => "no-guard-ring",
            LayoutFault::RingGapOneGrid => "ring-gap-one-grid",
            LayoutFault::NoDummy => "no-dummy",
            LayoutFault::NoDummyLeft => "no-dummy-left",
            LayoutFault::MirrorArea => "mirror-area",
            LayoutFault::MirrorAreaInside => "mirror-area-inside",
            LayoutFault::MirrorCentroid => "mirror-centroid",
            LayoutFault::MirrorCentroidInside => "mirror-centroid-inside",
            LayoutFault::DiffSpacingOneGrid => "diff-spacing-one-grid",
            LayoutFault::CcHalved => "cc-halved",
            LayoutFault::CcPastLimit => "cc-past-limit",
            LayoutFault::PairShortTwoFingers => "pair-short-two-fingers",
            LayoutFault::PairNarrow => "pair-narrow",
        }
    }
}

impl crate::views::LayoutFaults for LayoutFault {
    const CELL: &'static str = "lab1_ota";
    fn all() -> &'static [Self] {
        &Self::ALL
    }
    fn name(&self) -> &'static str {
        LayoutFault::name(self)
    }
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

    /// Write dir/lab1_ota.spice (schematic), dir/lab1_ota.gds and dir/lab1_ota.lef.
    pub fn write_views(&self, dir: &Path, fault: Option<LayoutFault>) -> Result<()> {
        crate::views::write(dir, self.netlist(), fault.map(|f| f.name()), || Ok(self.try_layout(fault)?.cell))?;
        // the schematic for xschem, from the same description, beside the symbol it fills
        std::fs::write(dir.join("lab1_ota.sch"), xschem::reference(&self.netlist()))?;
        std::fs::write(dir.join("lab1_ota.sym"), xschem::symbol())?;
        Ok(())
    }
}
