//! Sign-off gates for sky130A, one module per tool idea, with the Tcl
//! templates beside the crate (`crates/signoff/tcl/`).
//!
//! Every tool function runs its tool in a fresh run folder under a
//! caller-given work dir (`<workdir>/<tool>-<top>`, removed and made anew),
//! with absolute paths, and parses the tool's result strictly: a missing or
//! unreadable report is an error, never a pass. At most two
//! KLayout/Magic/netgen processes run at once on the machine (file locks in
//! the temp dir; `SIGNOFF_TOOL_SLOTS` changes the number).
//!
//! | gate | function | pass means |
//! |---|---|---|
//! | KLayout DRC (`sky130A_mr.drc`, feol/beol/offgrid/floating_met on) | [`drc_klayout`] | `total == 0` |
//! | Magic DRC (`drc(full)`) | [`drc_magic`] | `total == 0` |
//! | Magic extraction for LVS | [`extract_lvs`] | a netlist path |
//! | netgen LVS (kit setup) | [`lvs`] | `matched` |
//! | the same, and the top cell's pin order (netgen pairs top-level pins by name) | [`lvs_cell`] | `matched` |
//! | Magic PEX (C or RC), wrapped with the schematic's port order | [`extract_pex`] | a netlist path |
//! | the project's layout check (matched MOSFET, MIM and resistor groups, dummies, rings, mirror symmetry of differential nets, implants, NPC, wide gates contacted at both ends) | [`layout_check()`] | `pass` |
//! | LEF against GDS | [`lef_check()`] | `pass` |
//!
//! Each switch says beside it why it is set, and what was measured to set it.

pub mod geom;
pub mod klayout;
pub mod layout_check;
pub mod lef_check;
pub mod magic;
pub mod netgen;
pub mod pex;
pub mod rc;
pub mod run;

pub use klayout::drc_klayout;
pub use layout_check::{
    layout_check, DeviceKind, DummyPattern, LayoutCheckReport, LayoutIntent, MatchedIntent,
    MirrorIntent, RingIntent, RingKind, DEFAULT_EXEMPT_MARGIN_NM,
};
pub use lef_check::{lef_check, LefCheckReport};
pub use magic::{drc_magic, extract_lvs, extract_pex, extract_pex_with, PexMode};
pub use netgen::{lvs, lvs_cell, pin_order, LvsReport};

use serde::{Deserialize, Serialize};
use std::collections::BTreeMap;
use std::path::PathBuf;

pub use anyhow::Result;

/// Result of one DRC run. Pass means `total == 0`.
#[derive(Debug, Clone, Serialize, Deserialize, PartialEq)]
pub struct DrcReport {
    /// Which tool and deck, e.g. `klayout:sky130A_mr.drc` or `magic:drc(full)`.
    pub deck: String,
    /// Number of violations (KLayout: items, multiplicities summed; Magic: error boxes).
    pub total: usize,
    /// Violations per rule (KLayout category name; Magic's rule text).
    pub by_rule: BTreeMap<String, usize>,
    /// The report the tool wrote (KLayout .lyrdb; Magic: the listall dump).
    pub report_path: PathBuf,
}

impl DrcReport {
    pub fn clean(&self) -> bool {
        self.total == 0
    }
    /// One line per rule, for people.
    pub fn summary(&self) -> String {
        let mut s = format!("{}: {} violation(s)", self.deck, self.total);
        for (r, n) in &self.by_rule {
            s.push_str(&format!("\n  {n:5}  {r}"));
        }
        s
    }
}
