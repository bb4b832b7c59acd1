//! Device generators: transistors, guard rings and MIM capacitors, drawn
//! from their sizes.

pub mod guard_ring;
pub mod mim;
pub mod mos;

pub use guard_ring::{GuardRing, RingGeom, TapType};
pub use mim::{MimCap, MimGeom};
pub use mos::{GateSide, Mos, MosGeom, MosType};
