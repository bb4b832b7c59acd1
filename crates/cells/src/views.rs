//! What every laid-out cell shares: its planted layout faults by name, and
//! writing its three views (schematic, GDS, LEF) into a folder.

use anyhow::{Context, Result};
use layout::Cell;
use netlist::Subckt;
use std::path::Path;

/// A cell's planted layout faults, each with a name for the command line.
pub trait LayoutFaults: Copy + Sized + 'static {
    /// the cell the faults are drawn in
    const CELL: &'static str;
    /// every fault of the cell
    fn all() -> &'static [Self];
    fn name(&self) -> &'static str;

    /// The fault of this name; the error lists the cell's faults.
    fn parse(s: &str) -> Result<Self> {
        Self::all().iter().copied().find(|f| f.name() == s).with_context(|| {
            let names: Vec<_> = Self::all().iter().map(|f| f.name()).collect();
            format!("{} has no layout fault {s:?}; use one of: {}", Self::CELL, names.join(", "))
        })
    }
}

/// Write dir/<name>.spice (the schematic), dir/<name>.gds and dir/<name>.lef
/// (the layout, with the planted fault if one is named: the schematic is
/// then still the reference, and says so).
pub fn write(dir: &Path, mut schematic: Subckt, fault: Option<&str>, layout: impl FnOnce() -> Result<Cell>) -> Result<()> {
    let name = schematic.name.clone();
    std::fs::create_dir_all(dir).with_context(|| format!("creating {}", dir.display()))?;
    if let Some(f) = fault {
        schematic.header.push(format!("layout drawn with fault {f}; this schematic is the reference"));
    }
    let sp = dir.join(format!("{name}.spice"));
    std::fs::write(&sp, schematic.to_spice()).with_context(|| format!("writing {}", sp.display()))?;
    let cell = layout()?;
    layout::write_gds(&cell, &dir.join(format!("{name}.gds")))?;
    layout::write_lef(&cell, layout::MacroClass::Block, &dir.join(format!("{name}.lef")))?;
    Ok(())
}
