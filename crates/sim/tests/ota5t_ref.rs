//! The reference design through every bench, at every corner, with the
//! cross-checks. Needs the kit: without one it fails with `nokit:`.

mod common;

use sim::figures::*;
use sim::{characterize, RunOpts};

/// What the benches of this crate alone can say about the reference: every
/// bench gives its figures, the Monte Carlo ran its count, the loop-gain
/// crossing sits near the open-loop GBW, and slew is the tail current over
/// the load on both edges. The figure-against-independent-bench checks,
/// before and after layout, are in crates/flow/tests/reference.rs.
#[test]
fn reference_benches_agree_with_each_other() {
    let kit = common::kit();
    let table = common::table();
    let dir = common::build_dir("ota5t_ref");
    let dut = common::reference_dut(&dir);
    let opts = RunOpts::new(dir.join("run"), 2, table.conditions.mc_runs);
    let m = characterize(&kit, &table, &dut, &opts).expect("characterize");
    assert!(m.errors.is_empty(), "bench errors: {:#?}", m.errors);
    assert_eq!(m.mc.get(MC_RUNS).copied(), Some(table.conditions.mc_runs as f64));
    for c in &table.corners {
        let n = c.name.as_str();
        let gbw = m.figure(n, GBW_HZ).unwrap();
        let ugf = m.figure(n, LOOP_UGF_HZ).unwrap();
        assert!((ugf / gbw - 1.0).abs() < 0.30, "{n}: loop ugf {ugf:.3e} vs GBW {gbw:.3e}");
        let idd = m.figure(n, IDD_A).unwrap();
        let est = (idd - table.conditions.ibias) / table.conditions.cload;
        for s in [m.figure(n, SLEW_RISE_VPS).unwrap(), m.figure(n, SLEW_FALL_VPS).unwrap()] {
            assert!(s > 0.5 * est && s < 1.5 * est, "{n}: slew {s:.3e} vs I/C {est:.3e}");
        }
    }
}

#[test]
fn a_broken_dut_gives_errors_not_a_panic() {
    let kit = common::kit();
    let table = common::table();
    let dir = common::build_dir("ota5t_broken");
    // a resistor where the amplifier should be: no gain, no unity crossing
    let dut = sim::dut_from_text(
        &dir,
        "broken.spice",
        "ota5t",
        ".subckt ota5t vdd vss ibias inp inn out\nR1 vdd out 10k\nR2 out vss 10k\nR3 ibias vss 10k\nXM1 out inp vss vss sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1\n.ends ota5t\n",
    )
    .unwrap();
    let m = characterize(&kit, &table, &dut, &RunOpts::new(dir.join("run"), 2, 3)).unwrap();
    eprintln!("{:#?}", m.errors);
    assert!(!m.errors.is_empty());
    assert!(m.figure("tt", GBW_HZ).is_none());
    assert!(m.figure("tt", PM_DEG).is_none());
    assert!(m.figure("tt", IDD_A).is_some(), "the op point still runs");
}
