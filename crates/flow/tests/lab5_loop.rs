//! Lab 5's loop: the 6-bit search in Verilog (labs/lab5/aft_search.v) and
//! its co-simulation with the analog half (benches/lab5_aft/tune.sp and
//! tune_mc.sp: Icarus through ngspice's d_cosim).
//!
//! - The search's own Icarus testbench: every one of the 64 targets found in
//!   the table's count of cycles (`search_cycles`, passed to the testbench
//!   as its CYCLES), and the planted search with its bit order reversed
//!   failing it.
//! - The benches on a behavioural stand-in of the analog half whose every
//!   figure is known by hand (tests/cases/lab5_loop/behavioural_analog.spice):
//!   the spread settings are the table's sweep, each code is the one eq. 9
//!   gives, each residual is its printed charge time against the period,
//!   the row's figure the largest magnitude with its sign, whichever sign
//!   the offset gives it; the Monte Carlo bench one process per draw.
//! - The co-simulation fails closed: a search that never raises done gives
//!   no figure, a search that does not compile runs nothing.
//! - On the reference (build/lab5_aft, `um build lab5_aft`): the cases,
//!   patches on copies (tests/cases/lab5_loop/), the search with its bit
//!   order reversed and the comparator's inputs swapped, each failing
//!   rc_residual; and the cross-check, the co-simulated codes and residuals
//!   against those predicted from the charge bench's code step and the
//!   comparator bench's offset (crates/flow/src/tuning.rs).

mod common;
use common::{kit, scratch};
use spec::SpecTable;
use std::collections::{BTreeMap, BTreeSet};
use std::path::{Path, PathBuf};
use std::process::Command;

fn table() -> SpecTable {
    flow::load_table("lab5_aft").unwrap()
}

fn cases() -> PathBuf {
    flow::repo_root().join("tests/cases/lab5_loop")
}

fn search_v() -> PathBuf {
    flow::repo_root().join("labs/lab5/aft_search.v")
}

fn param(t: &SpecTable, k: &str) -> f64 {
    t.params.get(k).unwrap_or_else(|| panic!("specs/lab5_aft.toml has no [params] {k}")).value(false)
}

/// A patch applied with `patch` to a copy of `original`; its first line
/// says it is a deliberate test bug (or, for the stand-in's variants, a
/// test case); the copy must change.
fn patched(name: &str, original: &Path, work: &Path, first: &str) -> PathBuf {
    let p = cases().join(name);
    let text = std::fs::read_to_string(&p).unwrap();
    assert!(text.starts_with(first), "{name}: its first line says `{first}`");
    let ext = original.extension().and_then(|e| e.to_str()).unwrap_or("txt");
    let out = work.join(format!("{}.{ext}", name.trim_end_matches(".patch")));
    std::fs::copy(original, &out).unwrap();
    let r = Command::new("patch").arg("-s").arg("-i").arg(&p).arg(&out).output().expect("patch runs (scripts/setup installs it)");
    assert!(r.status.success(), "{name} does not apply: {}{}", String::from_utf8_lossy(&r.stdout), String::from_utf8_lossy(&r.stderr));
    assert_ne!(std::fs::read(&out).unwrap(), std::fs::read(original).unwrap(), "{name} left its copy unchanged");
    out
}

/// Icarus on the testbench and a search source: (passed, its output).
fn icarus(search: &Path, cycles: u32, work: &Path) -> (bool, String) {
    let tb = flow::repo_root().join("labs/lab5/aft_search_tb.v");
    let image = work.join("tb.vvp");
    let c = Command::new("iverilog")
        .args(["-g2012", "-s", "aft_search_tb", "-P", &format!("aft_search_tb.CYCLES={cycles}"), "-o"])
        .arg(&image)
        .arg(&tb)
        .arg(search)
        .output()
        .expect("iverilog runs (scripts/setup installs it)");
    assert!(c.status.success(), "iverilog: {}", String::from_utf8_lossy(&c.stderr));
    let r = Command::new("vvp").arg("-n").arg(&image).current_dir(work).output().expect("vvp runs (Icarus, scripts/setup installs it)");
    let out = format!("{}{}", String::from_utf8_lossy(&r.stdout), String::from_utf8_lossy(&r.stderr));
    (r.status.success() && out.contains("aft_search_tb: PASS") && !out.contains("FAIL"), out)
}

/// The search's own testbench: 64 targets, each found in the table's
/// count of cycles; the count one off, or the search's bit order reversed
/// (a planted fault), fails it.
#[test]
fn the_search_finds_every_target_in_the_stated_cycles() {
    let proof = spec::proof::Proof::begin("lab5_aft", "the_search_finds_every_target_in_the_stated_cycles", &["search_verilog"]);
    let t = table();
    let cycles = param(&t, "search_cycles") as u32;
    let bits = param(&t, "search_bits") as u32;
    assert_eq!(cycles, 3 * bits, "three cycles a bit (discharge, charge, compare), as labs/lab5/aft_search.v says");
    let w = scratch("lab5_search_tb");
    let (ok, out) = icarus(&search_v(), cycles, &w);
    assert!(ok, "{out}");
    let found: Vec<&str> = out.lines().filter(|l| l.starts_with("search target ")).collect();
    assert_eq!(found.len(), 65, "64 targets and a comparator that never answers 1:\n{out}");
    for k in 0..64 {
        assert!(found.contains(&format!("search target {k}: code {k} in {cycles} cycles").as_str()), "target {k}:\n{out}");
    }
    assert!(out.contains(&format!("summary: 64 of 64 targets found in {cycles} cycles each, 0 errors")), "{out}");
    // the testbench holds the count: one more or one less fails
    for other in [cycles - 1, cycles + 1] {
        let (ok, out) = icarus(&search_v(), other, &w);
        assert!(!ok, "the testbench passed a search of {cycles} cycles against {other}:\n{out}");
    }
    // the planted search, most significant bit last
    let bad = patched("bit_order_reversed.patch", &search_v(), &w, "# DELIBERATE TEST BUG");
    let (ok, out) = icarus(&bad, cycles, &w);
    assert!(!ok, "the testbench passed the search with its bit order reversed:\n{out}");
    assert!(out.contains("tried bit 0, not bit 5"), "the testbench names the bit order:\n{out}");
    proof.passed();
}

/// The table as the stand-in's runs take it: only the loop's rows, no
/// cross-check or shown figure, so that only the tune benches run.
fn loop_table(t: &SpecTable) -> SpecTable {
    let mut c = t.clone();
    c.rows.retain(|r| r.bench == "tune" || r.bench == "tune_mc");
    c.checks.clear();
    c.estimates.clear();
    c.block.shown.clear();
    c
}

/// The loop's table for the stand-in: its switches and comparator are
/// ideal behavioural sources whose edges the solver finds only at its
/// time points (no breakpoint), so its runs take a step of 5 ns where the
/// table's 50 ns serves the transistors (at 50 ns the stand-in's charge
/// windows came out a step long or short and setting 4's code one low).
fn standin_table(t: &SpecTable) -> SpecTable {
    let mut c = loop_table(t);
    c.params.insert("tune_tmax".into(), spec::Param::One(5e-9));
    c
}

fn run(t: &SpecTable, dut: &Path, work: &Path, mc_runs: u32, sources: BTreeMap<String, Vec<PathBuf>>) -> sim::Measured {
    let d = sim::Dut { netlist: dut.to_path_buf(), subckt: t.block.subckt.clone() };
    let opts = sim::RunOpts { cosim_sources: sources, ..sim::RunOpts::new(work, 2, mc_runs) };
    sim::run(&kit(), t, &d, &opts, sim::RunMode::default()).unwrap().measured
}

/// The stand-in's charge time at a code, s: (101 + code) / 128.5 periods.
fn standin_tx(code: f64, t: &SpecTable) -> f64 {
    (101.0 + code) / 128.5 * param(t, "period")
}

/// The stand-in at the table's corners: the spread settings are the
/// table's sweep; each code is where eq. 9 puts the stand-in's flip
/// (exactly, where the flip is more than 0.1 % of a period from a code;
/// else one of the two codes beside it); each residual is its printed
/// charge time against the period, and that time the stand-in's own; the
/// row's figure is the largest magnitude with its sign. An offset of
/// +-33 mV (5.5 % of vref) takes the residual past the limit on either
/// side, and the row fails there; the Monte Carlo bench runs one process
/// per draw and the runner gathers the draws.
#[test]
fn the_loop_pulls_a_known_analog_half_in() {
    let proof = spec::proof::Proof::begin("lab5_aft", "the_loop_pulls_a_known_analog_half_in", &["cosim"]);
    let full = table();
    let t = standin_table(&full);
    let w = scratch("lab5_loop_standin");
    let dut = cases().join("behavioural_analog.spice");
    let m = run(&t, &dut, &w.join("nominal"), 2, BTreeMap::new());
    assert!(m.errors.is_empty(), "{:?}", m.errors);
    let spreads = flow::tuning::spreads(&full);
    let period = param(&t, "period");
    let row = t.row("rc_residual").unwrap();
    for c in &t.corners {
        let mut worst: f64 = 0.0;
        for (k, s) in spreads.iter().enumerate() {
            let got = |key: &str| m.get(&c.name, &format!("tune.{key}_{k}")).unwrap_or_else(|| panic!("{} tune.{key}_{k} missing", c.name));
            assert!((got("spread") - s).abs() < 1e-9, "the bench's setting {k} is {} against the table's {s}", got("spread"));
            let flip = 128.5 / (1.0 + s) - 101.0; // codes below it answer 1
            let code = got("code");
            let want = flip.ceil() - 1.0;
            let near = (flip - flip.round()).abs() < 0.001 * (101.0 + flip);
            assert!(code == want || (near && (code - want).abs() == 1.0), "{} setting {k}: code {code}, by hand {want} (flip at {flip:.3})", c.name);
            let tx = got("tx");
            assert!((tx / standin_tx(code, &t) - 1.0).abs() < 1e-3, "{} setting {k}: charge time {tx} against the stand-in's {}", c.name, standin_tx(code, &t));
            let lp = got("rc_loop");
            assert!((lp - (tx * (1.0 + s) / period - 1.0)).abs() < 1e-5, "{} setting {k}: the charge path's residual {lp} against tx (1 + s) / T - 1", c.name);
            let (mirror, replica) = (m.get(&c.name, "tune.mirror_err").unwrap(), m.get(&c.name, "tune.replica_err").unwrap());
            assert!(mirror.abs() < 1e-4 && replica.abs() < 1e-4, "{}: the stand-in's replica is exact, read {mirror} {replica}", c.name);
            let err = got("rc_err");
            assert!((err - ((1.0 + lp) * (1.0 + mirror) * (1.0 + replica) - 1.0)).abs() < 1e-5, "{} setting {k}: residual {err} against the charge path's with the replica's parts", c.name);
            if err.abs() > worst.abs() {
                worst = err;
            }
        }
        let fig = m.get(&c.name, "tune.rc_err").unwrap();
        assert!((fig - worst).abs() < 1e-9, "{}: the row's figure {fig} is not the largest magnitude {worst}", c.name);
        assert!(row.grade(&c.name, Some(fig)).pass, "{}: the stand-in without offset fails rc_residual: {fig}", c.name);
        assert!(m.get(&c.name, "tune.idd_a").is_some_and(|i| i > 0.0));
    }
    // the Monte Carlo: each draw its own process, gathered; the stand-in's
    // only drawn devices are its replica's two pfets, so each draw's
    // residuals are the charge path's (as at tt, to a code) with the
    // draw's mirror part
    assert_eq!(m.mc_runs, 2);
    let draws = |key: &str| m.draws.get(&format!("tune_mc.{key}")).cloned().unwrap_or_else(|| panic!("no draws of tune_mc.{key}: {:?}", m.draws.keys().collect::<Vec<_>>()));
    assert_eq!(draws("rc_err").len(), 2);
    let mirror = draws("mirror_err");
    assert!(mirror[0] != mirror[1] && mirror.iter().all(|x| x.abs() > 1e-6 && x.abs() < 0.02), "the two draws drew the replica's pfets apart: {mirror:?}");
    for d in 0..2 {
        let mut worst: f64 = 0.0;
        for k in 0..spreads.len() {
            let (lp, err) = (draws(&format!("rc_loop_{k}"))[d], draws(&format!("rc_err_{k}"))[d]);
            assert!((err - ((1.0 + lp) * (1.0 + mirror[d]) * (1.0 + draws("replica_err")[d]) - 1.0)).abs() < 1e-5, "draw {d} setting {k}");
            let tt = m.get("tt", &format!("tune.code_{k}")).unwrap();
            assert!((draws(&format!("code_{k}"))[d] - tt).abs() <= 1.0, "draw {d} setting {k}: the charge path has no mismatch, the code moved");
            if err.abs() > worst.abs() {
                worst = err;
            }
        }
        assert_eq!(draws("rc_err")[d], worst, "draw {d}: the draw's figure is not its largest magnitude");
    }
    for k in 0..2 {
        assert!(w.join(format!("nominal/mc/tune_mc/draw{k}/deck.cir")).is_file(), "draw {k} ran in a folder of its own");
    }
    // an offset either way: the residual's sign follows it, and both rows
    // fail, at tt and over a Monte Carlo of two draws
    let tt_only = SpecTable { corners: t.corners.iter().filter(|c| c.name == "tt").cloned().collect(), ..t.clone() };
    for (case, sign) in [("standin_offset_high.patch", -1.0), ("standin_offset_low.patch", 1.0)] {
        let dut = patched(case, &cases().join("behavioural_analog.spice"), &w, "# A TEST CASE");
        let m = run(&tt_only, &dut, &w.join(case), 2, BTreeMap::new());
        assert!(m.errors.is_empty(), "{case}: {:?}", m.errors);
        let fig = m.get("tt", "tune.rc_err").unwrap();
        assert!(fig * sign > 0.05, "{case}: the residual {fig} is not past the limit with the offset's sign ({sign})");
        let worst = flow::tuning::worst_signed(&m.draws["tune_mc.rc_err"]).unwrap();
        assert!(worst * sign > 0.05, "{case}: the draws' largest residual {worst} is not past the limit with the offset's sign ({sign})");
        let grades = checker::grade(&tt_only, &m);
        for id in ["rc_residual", "rc_residual_mc"] {
            let g = grades.iter().find(|g| g.row == id).unwrap_or_else(|| panic!("{case}: {id} not graded"));
            assert!(!g.pass, "{case}: {id} passed {:?}", g.value);
        }
    }
    proof.passed();
}

/// A search that never raises done (its outputs all low, as a logic that
/// did not load leaves them) gives no figure; a search that does not
/// compile runs nothing.
#[test]
fn the_cosimulation_fails_closed() {
    let full = table();
    let t = SpecTable { corners: full.corners.iter().filter(|c| c.name == "tt").cloned().collect(), ..standin_table(&full) };
    let w = scratch("lab5_loop_closed");
    let dut = cases().join("behavioural_analog.spice");
    let mute = patched("search_never_done.patch", &search_v(), &w, "# DELIBERATE TEST BUG");
    let m = run(&t, &dut, &w.join("mute"), 0, BTreeMap::from([("search".to_string(), vec![mute])]));
    assert!(m.get("tt", "tune.rc_err").is_none(), "a search that never finished gave a figure");
    assert!(m.errors.iter().any(|e| e.contains("did not raise done")), "{:?}", m.errors);
    assert!(!checker::grade(&t, &m).iter().find(|g| g.row == "rc_residual").unwrap().pass);
    let broken = w.join("broken.v");
    std::fs::write(&broken, "module aft_search(input wire clk);\n  assign = ;\nendmodule\n").unwrap();
    let d = sim::Dut { netlist: dut.clone(), subckt: t.block.subckt.clone() };
    let opts = sim::RunOpts { cosim_sources: BTreeMap::from([("search".to_string(), vec![broken])]), ..sim::RunOpts::new(w.join("broken"), 1, 0) };
    let e = sim::run(&kit(), &t, &d, &opts, sim::RunMode::default()).unwrap_err();
    assert!(format!("{e:#}").contains("iverilog failed"), "{e:#}");
    assert!(!w.join("broken/tt/tune/deck.cir").exists(), "a bench ran without its search");
}

/// The reference's netlist and pre-layout report (`um build lab5_aft`,
/// which `make test` runs first; built here when this test runs alone).
fn reference() -> (PathBuf, checker::Report) {
    let d = flow::cell_dir("lab5_aft");
    if !(d.join("pre.json").is_file() && d.join("lab5_aft.spice").is_file()) {
        flow::build(&kit(), "lab5_aft", None).unwrap();
    }
    (d.join("lab5_aft.spice"), flow::read_report(&d, "pre").unwrap().expect("build/lab5_aft/pre.json"))
}

/// The cases on the reference, each a patch on a copy and run at tt: the
/// search with its bit order reversed (tests/cases/lab5_loop/
/// bit_order_reversed.patch, on labs/lab5/aft_search.v) and the
/// comparator's inputs swapped (comparator_inputs_swapped.patch, on the
/// reference's netlist: the loop runs the wrong way); each fails
/// rc_residual. The reference itself passes it there.
#[test]
fn the_loop_cases_fail_rc_residual() {
    let (net, pre) = reference();
    let full = table();
    let t = SpecTable { corners: full.corners.iter().filter(|c| c.name == "tt").cloned().collect(), ..loop_table(&full) };
    let row = t.row("rc_residual").unwrap();
    let m = pre.measured.as_ref().expect("pre.json holds its figures");
    let good = m.get("tt", "tune.rc_err").expect("the reference's tune figure at tt");
    assert!(row.grade("tt", Some(good)).pass, "the reference fails rc_residual at tt: {good}");
    let w = scratch("lab5_loop_cases");
    let reversed = patched("bit_order_reversed.patch", &search_v(), &w, "# DELIBERATE TEST BUG");
    let swapped = patched("comparator_inputs_swapped.patch", &net, &w, "# DELIBERATE TEST BUG");
    let mut report = Vec::new();
    for (case, dut, sources) in [
        ("bit_order_reversed", net.clone(), BTreeMap::from([("search".to_string(), vec![reversed])])),
        ("comparator_inputs_swapped", swapped, BTreeMap::new()),
    ] {
        let m = run(&t, &dut, &w.join(case), 0, sources);
        let fig = m.get("tt", "tune.rc_err");
        let g = row.grade("tt", fig);
        report.push(format!("{case}: rc_err {fig:?} ({})", if g.pass { "pass" } else { "fail" }));
        assert!(!g.pass, "{case} passed rc_residual at tt: {fig:?} {:?}", m.errors);
    }
    eprintln!("lab 5 loop cases at tt: {}", report.join("; "));
}

/// Does a co-simulated setting agree with its prediction? The codes
/// agree, or differ by one where the prediction is within 0.3 % of a tie;
/// where they agree, the residuals agree within 0.3 % (a code step is 0.6
/// to 1.0 %).
fn agrees(code: f64, rc_loop: f64, p: &flow::tuning::Predicted) -> bool {
    match code - p.code as f64 {
        0.0 => (rc_loop - p.rc_err).abs() < 3e-3,
        -1.0 => p.margin < 3e-3,
        1.0 => p.margin_above.is_some_and(|m| m > -3e-3),
        _ => false,
    }
}

/// The cross-check at every corner: the co-simulated code and residual of
/// each spread setting (the charge path's, rc_loop) against the prediction
/// from the charge bench's vcap at codes 0 and 63 and the comparator
/// bench's offset (no search, no co-simulation), each setting to
/// `agrees`, and at least two thirds of the 27 settings in the same code.
/// The same figures doubled, or with their sign turned, fail it at every
/// corner: the check can tell.
#[test]
fn the_cosimulated_residual_agrees_with_the_prediction() {
    let (_, pre) = reference();
    let t = table();
    let m = pre.measured.as_ref().expect("pre.json holds its figures");
    let vref = param(&t, "vref");
    let bits = param(&t, "search_bits") as u32;
    let mut same = 0;
    for c in &t.corners {
        let get = |a: &str| m.get(&c.name, a).unwrap_or_else(|| panic!("{} {a} missing from pre.json", c.name));
        let (v0, v63, vos) = (get("charge.vcap_0_v"), get("charge.vcap_63_v"), get("comparator.offset_v"));
        let (mut doubled, mut turned) = (true, true);
        for (k, s) in flow::tuning::spreads(&t).iter().enumerate() {
            let p = flow::tuning::predict(v0, v63, vref, vos, bits, *s).expect("a prediction");
            let (code, lp) = (get(&format!("tune.code_{k}")), get(&format!("tune.rc_loop_{k}")));
            assert!(agrees(code, lp, &p), "{} setting {k}: co-simulated code {code}, residual {lp}; predicted {p:?}", c.name);
            same += usize::from(code == p.code as f64);
            doubled &= agrees(code, 2.0 * lp, &p);
            turned &= agrees(code, -lp, &p);
        }
        assert!(!doubled && !turned, "{}: the residuals doubled ({doubled}) or turned ({turned}) still agree with the prediction", c.name);
    }
    assert!(same >= 18, "the codes agreed at {same} of 27 settings only");
}
