//! Process, supply and temperature corners.

use serde::{Deserialize, Serialize};

/// A process section of the combined model library. The five MOSFET
/// corners keep the passives nominal; `ll` and `hh` move the resistors and
/// MIM capacitors low and high together (their fets are typical).
#[derive(Debug, Clone, Copy, PartialEq, Eq, Serialize, Deserialize, Hash)]
#[serde(rename_all = "lowercase")]
pub enum Process {
    Tt,
    Ss,
    Ff,
    Sf,
    Fs,
    Ll,
    Hh,
}

impl Process {
    /// Section name in `sky130.lib.spice`; `mismatch` selects the `_mm`
    /// variant, in which each device draws its own threshold shift.
    pub fn section(self, mismatch: bool) -> String {
        let s = match self {
            Process::Tt => "tt",
            Process::Ss => "ss",
            Process::Ff => "ff",
            Process::Sf => "sf",
            Process::Fs => "fs",
            Process::Ll => "ll",
            Process::Hh => "hh",
        };
        if mismatch {
            format!("{s}_mm")
        } else {
            s.to_string()
        }
    }
}

/// One PVT corner, as a spec table names it.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Corner {
    pub name: String,
    pub process: Process,
    /// degrees Celsius
    pub temp: f64,
    /// volts
    pub vdd: f64,
}
