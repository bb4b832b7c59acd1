//! Device generators: transistors, guard rings, MIM capacitors and
//! high-resistance poly resistors, drawn from their sizes.

pub mod guard_ring;
pub mod mim;
pub mod mos;
pub mod poly_res;

pub use guard_ring::{GuardRing, RingGeom, TapType};
pub use mim::{MimCap, MimGeom};
pub use mos::{GateSide, Mos, MosGeom, MosType};
pub use poly_res::{HpoWidth, PolyRes, ResGeom};
