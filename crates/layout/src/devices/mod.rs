//! Device generators: transistors, guard rings and high-resistance poly
//! resistors, drawn from their sizes.

pub mod guard_ring;
pub mod mos;
pub mod poly_res;

pub use guard_ring::{GuardRing, RingGeom, TapType};
pub use mos::{GateSide, Mos, MosGeom, MosType};
pub use poly_res::{HpoWidth, PolyRes, ResGeom};
