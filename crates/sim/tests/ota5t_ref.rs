//! The reference ota5t through every bench its table names, at every corner:
//! every row's figure is measured and every cross-check of the table agrees.
//! Needs the kit: without one it fails with `nokit:`.

mod common;

use sim::{characterize, RunOpts, MC};
use spec::Over;

#[test]
fn reference_benches_agree_with_each_other() {
    let kit = common::kit();
    let table = common::table();
    let dir = common::build_dir("ota5t_ref");
    let dut = common::reference_dut(&dir);
    let opts = RunOpts::new(dir.join("run"), 2, table.conditions.mc_runs);
    let m = characterize(&kit, &table, &dut, &opts).expect("characterize");
    assert!(m.errors.is_empty(), "bench errors: {:#?}", m.errors);
    assert_eq!(m.draws.get("mc.offset_v").map(Vec::len), Some(table.conditions.mc_runs as usize));
    for row in &table.rows {
        let corners: Vec<&str> = match row.over {
            Over::Corners => table.corners.iter().map(|c| c.name.as_str()).collect(),
            Over::MonteCarlo => vec![MC],
        };
        for c in corners {
            assert!(m.get(c, &row.figure()).is_some(), "{} at {c} not measured", row.id);
        }
    }
    for c in &table.checks {
        let corners: Vec<&str> = match c.over {
            Over::Corners => table.corners.iter().map(|c| c.name.as_str()).collect(),
            Over::MonteCarlo => vec![MC],
        };
        for k in corners {
            let (a, b) = (m.get(k, &c.a), m.get(k, &c.b));
            assert!(matches!((a, b), (Some(x), Some(y)) if c.agree(x, y)), "{} at {k}: {a:?} against {b:?}", c.id);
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
    assert!(m.get("tt", "ac_ol.gbw_hz").is_none());
    assert!(m.get("tt", "loopgain.pm_deg").is_none());
    assert!(m.errors.iter().any(|e| e.contains("loopgain") && e.contains("pm_deg")), "the loop bench says what is missing: {:#?}", m.errors);
    assert!(m.get("tt", "op.idd_a").is_some(), "the op point still runs");
}
