//! ota5t: the spine's five-transistor OTA.
//!
//! Ports (order fixed by specs/ota5t.toml): vdd vss ibias inp inn out.
//! M1 (gate inp, device A) and M2 (gate inn, device B) form the nfet input
//! pair, drawn D A B B A D; M3 (diode) and M4 are the pfet mirror load; M6 is
//! the nfet bias diode fed from ibias and M5 the tail mirrored from it.

pub mod sizing;
pub use sizing::{MosSize, Sizing};
