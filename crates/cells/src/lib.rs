//! Cell descriptions. Each cell is one Rust description from which its
//! schematic netlist, its GDS and its LEF are all written.

pub mod hpo_pair;
pub mod lab1_ota;
pub mod lab2_biquads;
pub mod lab3_cap_array;
pub mod lab5_aft;
pub mod mim_pair;
pub mod nquad;
pub mod ota5t;
pub mod route;
pub mod size;
pub mod views;
pub mod wiring;
