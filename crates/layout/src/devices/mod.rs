//! Device generators: transistors and guard rings, drawn from their sizes.

pub mod guard_ring;
pub mod mos;

pub use guard_ring::{GuardRing, RingGeom, TapType};
pub use mos::{GateSide, Mos, MosGeom, MosType};
