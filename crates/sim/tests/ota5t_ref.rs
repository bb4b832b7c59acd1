//! The reference design through every bench, at every corner, with the
//! cross-checks. Needs the kit: without one it fails with `nokit:`.

mod common;

use sim::figures::*;
use sim::{characterize, RunOpts};

#[test]
fn reference_meets_every_binding_row_and_crosschecks_agree() {
    let kit = common::kit();
    let table = common::table();
    let dir = common::build_dir("ota5t_ref");
    let dut = common::reference_dut(&dir, None);
    let opts = RunOpts::new(dir.join("run"), 2, table.conditions.mc_runs);
    let m = characterize(&kit, &table, &dut, &opts).expect("characterize");
    std::fs::write(dir.join("measured.json"), serde_json::to_string_pretty(&m).unwrap()).unwrap();
    eprintln!("{}", serde_json::to_string_pretty(&m).unwrap());
    assert!(m.errors.is_empty(), "bench errors: {:#?}", m.errors);

    // every binding row, every corner (the Monte Carlo row once)
    for row in &table.rows {
        if row.over == spec::Over::MonteCarlo {
            let g = row.grade("mc", m.mc.get(&row.figure).copied());
            assert!(g.pass, "{} from the Monte Carlo: {:?}", row.id, g);
            continue;
        }
        for c in &table.corners {
            let g = row.grade(&c.name, m.figure(&c.name, &row.figure));
            assert!(g.pass, "{} at {}: {:?}", row.id, c.name, g);
        }
    }
    assert_eq!(m.mc.get(MC_RUNS).copied(), Some(table.conditions.mc_runs as f64));

    // cross-checks: tight enough to catch a factor of 2
    for c in &table.corners {
        let n = c.name.as_str();
        let gbw = m.figure(n, GBW_HZ).unwrap();
        let gbw_step = m.cross(n, GBW_STEP_HZ).expect("gbw_step_hz");
        assert!((gbw_step / gbw - 1.0).abs() < 0.30, "{n}: GBW AC {gbw:.3e} vs step {gbw_step:.3e}");
        let a = m.figure(n, DC_GAIN_DB).unwrap();
        let a_sweep = m.cross(n, DC_GAIN_SWEEP_DB).expect("dc_gain_sweep_db");
        assert!((a - a_sweep).abs() < 1.5, "{n}: DC gain AC {a:.2} vs sweep {a_sweep:.2} dB");
        let idd = m.figure(n, IDD_A).unwrap();
        let idd_t = m.cross(n, IDD_TRAN_A).expect("idd_tran_a");
        assert!((idd_t / idd - 1.0).abs() < 0.05, "{n}: idd op {idd:.4e} vs tran {idd_t:.4e}");
        // the loop-gain crossing sits near the open-loop GBW
        let ugf = m.figure(n, LOOP_UGF_HZ).unwrap();
        assert!((ugf / gbw - 1.0).abs() < 0.30, "{n}: loop ugf {ugf:.3e} vs GBW {gbw:.3e}");
        // phase margin: probe against the open-loop phase at the GBW
        let pm = m.figure(n, PM_DEG).unwrap();
        let pm_ol = m.cross(n, PM_OL_DEG).expect("pm_ol_deg");
        assert!((pm - pm_ol).abs() < 5.0, "{n}: PM probe {pm:.1} vs open loop {pm_ol:.1}");
        // slew: tail current over the load, both edges, the right sense
        let sr = m.figure(n, SLEW_RISE_VPS).unwrap();
        let sf = m.figure(n, SLEW_FALL_VPS).unwrap();
        let itail = idd - table.conditions.ibias;
        let est = itail / table.conditions.cload;
        for s in [sr, sf] {
            assert!(s > 0.5 * est && s < 1.5 * est, "{n}: slew {s:.3e} vs I/C {est:.3e}");
        }
    }
    let tt = sim::mc_corner(&table).unwrap().name.clone();
    let sigma = m.mc[OFFSET_SIGMA_V];
    let pel = m.cross(&tt, OFFSET_SIGMA_PELGROM_V).expect("Pelgrom estimate");
    assert!(sigma / pel < 1.6 && pel / sigma < 1.6, "MC sigma {sigma:.3e} vs Pelgrom {pel:.3e}");
}

#[test]
fn two_fingers_short_breaks_the_systematic_offset() {
    let kit = common::kit();
    let table = common::table();
    let dir = common::build_dir("ota5t_two_short");
    let s = cells::ota5t::Sizing::design();
    let dut = common::reference_dut(&dir, Some(s.pair_two_fingers_short()));
    let tt = table.corner("tt").expect("tt corner").clone();
    let r = sim::run_one(&kit, &table, &dut, &tt, sim::bench::Bench::Offset, &RunOpts::new(dir.join("run"), 1, 0), sim::RunMode::default()).unwrap();
    let vos = r[OFFSET_SYS_V];
    let row = table.rows.iter().find(|r| r.figure == OFFSET_SYS_V).unwrap();
    eprintln!("two fingers short: offset at tt {vos:.4e} V (limit {:.1e})", row.limit);
    assert!(!row.grade("tt", Some(vos)).pass, "offset {vos} must fail the row");
    assert!(vos.abs() > row.limit);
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
