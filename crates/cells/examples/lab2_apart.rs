//! Writes tests/cases/lab2/apart.spice: a lab 2 filter designed apart from
//! the reference by the same synthesis (crates/filter) with another split
//! of the resistors: every chain 17 units in biquad 1 and 20 in biquad 2
//! (the reference's search picks its own), Q and C rounded to whole units
//! on those chains, pre-distorted for lab1_ota's GBW at tt.
//!
//!     cargo run -p cells --example lab2_apart > tests/cases/lab2/apart.spice

use cells::lab1_ota::{Lab1Ota, Sizing};
use cells::lab2_biquads::Lab2Biquads;
use filter::{Design, FC_REF, GBW_TT};

fn main() {
    let design = Design::at(FC_REF, Some(GBW_TT), [(17, 17), (20, 20)]);
    let f = Lab2Biquads { design, ota: Lab1Ota::new(Sizing::design()) };
    println!("* tests/cases/lab2/apart.spice: a correct lab 2 filter designed apart from the reference");
    println!("* (crates/cells/examples/lab2_apart.rs: Ra = Rb = 17 units in biquad 1, 20 in biquad 2)");
    print!("{}", f.spice());
}
