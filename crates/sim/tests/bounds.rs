//! A bench on a DUT that misbehaves stops at a bound (`sim::Bounds`) and
//! fails with a sentence naming it, never hangs:
//! - a DUT holding a lossless 5 GHz LC tank, kicked at t = 0, forces a
//!   transient bench (5 us, 1 ns steps asked for) to take tens of points per
//!   period: the default bound of points per analysis stops it, and with
//!   points to spare a bound of 1000 Newton iterations does;
//! - the log bound and the memory bound, set small, stop an ordinary bench.
//!
//! Needs the kit: without one it fails with `nokit:`.

mod common;

use sim::{models::LibMode, Bounds, RunMode, RunOpts};

/// ota5t's ports around an LC tank that rings for ever, and one kit device
/// (so that the cut-down library loads, not the kit's full one).
const RINGING: &str = "\
* a DUT that oscillates: a lossless LC tank between out and vss, kicked by a 1 ns current pulse
.subckt ota5t vdd vss ibias inp inn out
XM1 ibias ibias vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1
Rb inp inn 1meg
Lt out vss 1p
Ct out vss 1f
Ik vss out pulse(0 1m 0 1p 1p 1n 1)
.ends ota5t
";

#[test]
fn an_oscillating_dut_stops_at_the_bound_of_points() {
    let kit = common::kit();
    let table = common::table();
    let dir = common::build_dir("bounds_points");
    let dut = sim::dut_from_text(&dir, "ringing.spice", "ota5t", RINGING).unwrap();
    let tt = table.corner("tt").unwrap().clone();
    let mode = RunMode::default();
    assert_eq!(mode.bounds, Bounds::DEFAULT);
    let e = sim::run_one(&kit, &table, &dut, &tt, "idd_tran", &RunOpts::new(dir.join("run"), 1, 0), mode).unwrap_err();
    let e = format!("{e:#}");
    assert!(e.contains(&format!("bound of {} points per analysis (Bounds::points", Bounds::DEFAULT.points)), "{e}");
    // the deck carried the bound, and ngspice said it stopped there
    let deck = std::fs::read_to_string(dir.join("run/tt/idd_tran/deck.cir")).unwrap();
    assert!(deck.contains(&format!(".control\nstop after {}\n", Bounds::DEFAULT.points)), "{deck}");
    // (on stderr, which ngspice.err keeps apart from the results)
    let log = std::fs::read_to_string(dir.join("run/tt/idd_tran/ngspice.err")).unwrap();
    assert!(log.contains("simulation interrupted"), "{log}");
    // with points to spare, the count of Newton iterations stops it: the
    // run's count is printed as the deck ends and held against the bound
    let mode = RunMode { bounds: Bounds { points: 10_000_000, iterations: 1000, ..Bounds::DEFAULT }, ..RunMode::default() };
    let e = sim::run_one(&kit, &table, &dut, &tt, "op", &RunOpts::new(dir.join("iter_op"), 1, 0), mode).map(|_| ());
    assert!(e.is_ok(), "an op point takes far fewer than 1000 iterations: {e:?}");
    let e = sim::run_one(&kit, &table, &dut, &tt, "idd_tran", &RunOpts::new(dir.join("iter"), 1, 0), mode).unwrap_err();
    let e = format!("{e:#}");
    assert!(e.contains("Newton iterations, over the bound of 1000 (Bounds::iterations"), "{e}");
    let deck = std::fs::read_to_string(dir.join("iter/tt/idd_tran/deck.cir")).unwrap();
    assert!(deck.contains("rusage totiter\n.endc"), "{deck}");
}

#[test]
fn the_log_and_memory_bounds_stop_a_run_and_name_themselves() {
    let kit = common::kit();
    let table = common::table();
    let dir = common::build_dir("bounds_log_mem");
    let dut = common::reference_dut(&dir);
    let tt = table.corner("tt").unwrap().clone();
    // the op bench prints a few kB; allow 200 bytes
    let mode = RunMode { bounds: Bounds { log_bytes: 200, ..Bounds::DEFAULT }, ..RunMode::default() };
    let e = sim::run_one(&kit, &table, &dut, &tt, "op", &RunOpts::new(dir.join("log"), 1, 0), mode).unwrap_err();
    assert!(format!("{e:#}").contains("log bound of 200 bytes (Bounds::log_bytes)"), "{e:#}");
    for f in ["ngspice.log", "ngspice.err"] {
        let log = std::fs::read(dir.join("log/tt/op").join(f)).unwrap();
        assert!(log.len() <= 200, "{f}: {} bytes", log.len());
    }
    // the kit's full library needs some 100 MB of address space; allow 40 MB
    let mode = RunMode { lib: LibMode::Full, bounds: Bounds { mem_bytes: 40 << 20, ..Bounds::DEFAULT }, ..RunMode::default() };
    let e = sim::run_one(&kit, &table, &dut, &tt, "op", &RunOpts::new(dir.join("mem"), 1, 0), mode).unwrap_err();
    assert!(format!("{e:#}").contains(&format!("memory bound of {} bytes (Bounds::mem_bytes)", 40 << 20)), "{e:#}");
}
