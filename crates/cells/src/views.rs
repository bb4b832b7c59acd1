//! What every laid-out cell shares: writing its three views (schematic,
//! GDS, LEF) into a folder.

use anyhow::{Context, Result};
use layout::Cell;
use netlist::Subckt;
use std::path::Path;

/// Write dir/<name>.spice (the schematic), dir/<name>.gds and dir/<name>.lef
/// (the layout).
pub fn write(dir: &Path, schematic: Subckt, layout: impl FnOnce() -> Result<Cell>) -> Result<()> {
    let name = schematic.name.clone();
    std::fs::create_dir_all(dir).with_context(|| format!("creating {}", dir.display()))?;
    let sp = dir.join(format!("{name}.spice"));
    std::fs::write(&sp, schematic.to_spice()).with_context(|| format!("writing {}", sp.display()))?;
    let cell = layout()?;
    layout::write_gds(&cell, &dir.join(format!("{name}.gds")))?;
    layout::write_lef(&cell, layout::MacroClass::Block, &dir.join(format!("{name}.lef")))?;
    Ok(())
}
