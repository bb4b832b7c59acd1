//! The cut-down library must give the same numbers as the kit's full
//! combined library: an op point (supply current and every device's op
//! point) at two corners, and the Monte Carlo draws with the same seed.

mod common;

use sim::bench::Bench;
use sim::models::LibMode;
use sim::{RunMode, RunOpts};
use std::collections::BTreeMap;

fn both(bench: Bench, corner: &str, mc_runs: u32) -> (BTreeMap<String, f64>, BTreeMap<String, f64>) {
    let kit = common::kit();
    let table = common::table();
    let c = table.corner(corner).unwrap().clone();
    let dir = common::build_dir(&format!("cutlib_{corner}_{}", bench.name()));
    let dut = common::reference_dut(&dir);
    let cut_opts = RunOpts::new(dir.join("cut"), 1, mc_runs);
    let cut_mode = RunMode { full: false, lib: LibMode::Auto };
    let full_opts = RunOpts::new(dir.join("full"), 1, mc_runs);
    let full_mode = RunMode { full: false, lib: LibMode::Full };
    let (a, b) = std::thread::scope(|s| {
        let h = s.spawn(|| sim::run_one(&kit, &table, &dut, &c, bench, &full_opts, full_mode).unwrap());
        let a = sim::run_one(&kit, &table, &dut, &c, bench, &cut_opts, cut_mode).unwrap();
        (a, h.join().unwrap())
    });
    // the cut run really used the cut library
    let deck = std::fs::read_to_string(dir.join("cut").join(corner).join(bench.name()).join("deck.cir")).unwrap();
    assert!(deck.contains("sky130_cut.lib"), "{deck}");
    let deck = std::fs::read_to_string(dir.join("full").join(corner).join(bench.name()).join("deck.cir")).unwrap();
    assert!(deck.contains(&kit.model_lib().display().to_string()));
    (a, b)
}

fn same(a: &BTreeMap<String, f64>, b: &BTreeMap<String, f64>) {
    assert_eq!(a.keys().collect::<Vec<_>>(), b.keys().collect::<Vec<_>>());
    for (k, x) in a {
        let y = b[k];
        // ngspice prints 6 significant digits: identical text means identical
        assert!(x == &y || (x - y).abs() <= 1e-12 * x.abs().max(y.abs()), "{k}: cut {x} full {y}");
    }
}

#[test]
fn op_point_is_identical_at_tt_and_ss() {
    for corner in ["tt", "ss"] {
        let (cut, full) = both(Bench::Op, corner, 0);
        assert!(cut.contains_key("idd_a") && cut.contains_key("op.xm1.gm") && cut.contains_key("op.xm4.vth"), "{cut:?}");
        same(&cut, &full);
    }
}

#[test]
fn monte_carlo_draws_are_identical() {
    let (cut, full) = both(Bench::Mc, "tt", 4);
    assert_eq!(cut.keys().filter(|k| k.starts_with("mc.")).count(), 4);
    same(&cut, &full);
}
