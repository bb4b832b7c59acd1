//! Lab 5, part 1: the analog half in code (crates/cells/src/lab5_aft) held
//! to the table and to its port list (labs/lab5/README.md), and the
//! reference lab5_aft_analog graded on its table before layout: the
//! comparator's rows at tt, ss, ff and in the Monte Carlo, the code sweep's
//! flip against eq. 10 at every corner, every cross-check agreeing and able
//! to catch a factor of 2, the limits the milestone's, the checker's
//! corners and seed the table's, the loop's rows graded and left in the
//! unmet list.

mod common;
use cells::lab5_aft as a;
use common::*;
use spec::{Kind, Over};
use std::sync::Mutex;

static BUILD: Mutex<()> = Mutex::new(());

/// build/lab5_aft with its schematic and pre-layout report; `make test`
/// builds it first with `um build`; a test run alone builds it here.
fn lab5() -> (std::path::PathBuf, checker::Report) {
    let _g = BUILD.lock().unwrap_or_else(|p| p.into_inner());
    let dir = flow::cell_dir("lab5_aft");
    if !(dir.join("pre.json").is_file() && dir.join("lab5_aft.spice").is_file()) {
        let _ = flow::build(&kit(), "lab5_aft", None).unwrap();
    }
    (dir.clone(), flow::read_report(&dir, "pre").unwrap().expect("build/lab5_aft/pre.json"))
}

/// The kit process and temperature of a table corner.
fn corner_of(t: &spec::SpecTable, name: &str) -> (kit::Process, f64) {
    let c = t.corner(name).unwrap();
    (c.process, c.temp)
}

/// How far the code sweep's flip point may lie from eq. 10's: one code
/// (0.78 % of R C). Eq. 10 is ideal; the circuit adds what it leaves out:
/// the capacitance the switches and the comparator's input hang on vcap,
/// the off bits' drains in series with their units, the mirror's
/// drain-voltage error (M2's drain follows vcap, M1's sits at Vref), the
/// comparator's own offset (at most its 1 mV row, 0.17 %).
const EQ10_TOL: f64 = 1.0;

/// The analog half as the table and the port list say: its ports in the
/// README's order, the table's period, reference and bits, the array
/// reaching the requirements' +-20 % spread with each corner's own R C
/// change beside it, eq. 10 inside the code range at every corner, the
/// comparator's Pelgrom sigma within the limit with room for the latch.
#[test]
fn analog_half_is_the_hand_design() {
    let proof = spec::proof::Proof::begin("lab5_aft", "analog_half_is_the_hand_design", &["analog_half"]);
    let t = flow::load_table("lab5_aft").unwrap();
    let p = |k: &str| t.params.get(k).unwrap_or_else(|| panic!("param {k}")).value(false);
    assert_eq!(t.block.subckt, a::SUBCKT);
    assert_eq!(t.block.ports, a::PORTS.map(String::from).to_vec());
    let readme = std::fs::read_to_string(flow::repo_root().join("labs/lab5/README.md")).unwrap();
    assert!(readme.contains(&format!(".subckt {} {}", a::SUBCKT, a::PORTS.join(" "))), "labs/lab5/README.md gives another port list");
    assert_eq!([p("period"), p("vref"), p("search_bits")], [a::PERIOD, a::VREF, a::BITS as f64]);
    let sub = a::Lab5AftAnalog::new().subckt();
    assert_eq!(sub.ports, a::PORTS.map(String::from).to_vec());
    // the range: R C from lo to hi times the period at tt; a spread s and a
    // corner's scale k move R C to (1 + s) k, which the array must undo
    let (lo, hi) = a::range();
    let spread = p("rc_spread");
    let rc_tt = a::r_at(kit::Process::Tt, 27.0) * a::cu();
    for c in &t.corners {
        let (pr, temp) = corner_of(&t, &c.name);
        let k = a::r_at(pr, temp) * kit::models::mim_farads_at(pr, 5.0, 5.0) / rc_tt;
        for s in [-spread, spread] {
            let want = 1.0 / ((1.0 + s) * k);
            assert!(want >= lo && want <= hi, "{}: spread {s} asks C / C(nominal) = {want}, outside {lo} .. {hi}", c.name);
        }
        let f = a::flip_point_eq10(pr, temp);
        assert!(f > 1.0 && f < 62.0, "{}: eq. 10 at {f}", c.name);
    }
    // eq. 10 at tt where the design puts it
    assert!((a::flip_point_eq10(kit::Process::Tt, 27.0) - a::K_TT).abs() < 0.05);
    let pel = a::offset_sigma_pelgrom(&a::Sizing::design());
    let lim = t.row("cmp_offset").unwrap().limit;
    assert!(pel < lim / 1.5, "Pelgrom {pel} leaves no room under {lim}");
    proof.passed();
}

#[test]
fn reference_meets_the_comparator_rows_before_layout() {
    let proof = spec::proof::Proof::begin("lab5_aft", "reference_meets_the_comparator_rows_before_layout", &["reference"]);
    let (dir, r) = lab5();
    let t = flow::load_table("lab5_aft").unwrap();
    assert!(r.rejected.is_none(), "{:?}", r.rejected);
    let m = r.measured.as_ref().unwrap();
    assert!(m.errors.is_empty(), "bench errors: {:#?}", m.errors);
    let want: usize = t.rows.iter().filter(|row| row.built()).map(|row| if row.over == Over::MonteCarlo { 1 } else { t.corners.len() }).sum();
    assert_eq!(r.grades.len(), want, "every built row at every corner, once over the Monte Carlo");
    for g in &r.grades {
        assert!(g.value.is_some(), "{} at {} not measured", g.row, g.corner);
        assert!(g.pass || !g.binding, "{} at {}: {:?} against {}", g.row, g.corner, g.value, g.limit);
    }
    for id in ["cmp_offset", "cmp_delay", "cmp_offset_sys"] {
        let row = t.row(id).unwrap();
        assert_eq!(row.kind, Kind::Binding, "{id}");
        assert!(row.pending.is_none(), "{id}");
        let n = r.grades.iter().filter(|g| g.row == id).count();
        assert_eq!(n, if row.over == Over::MonteCarlo { 1 } else { 3 }, "{id}");
    }
    // the loop's rows (part 2, the search co-simulated): graded too, at
    // every corner and once over the Monte Carlo
    for id in ["rc_residual", "rc_residual_mc", "idd"] {
        let row = t.row(id).unwrap();
        assert!(row.pending.is_none(), "{id}");
        let n = r.grades.iter().filter(|g| g.row == id).count();
        assert_eq!(n, if row.over == Over::MonteCarlo { 1 } else { 3 }, "{id}");
    }
    let sp = std::fs::read_to_string(dir.join("lab5_aft.spice")).unwrap();
    assert_eq!(sp, a::Lab5AftAnalog::new().spice());
    // kit devices only
    for l in sp.lines().filter(|l| l.starts_with('X')) {
        let model = l.split_whitespace().find(|w| w.starts_with("sky130_fd_pr__")).unwrap_or_else(|| panic!("not a kit device: {l}"));
        assert!(t.admit.as_ref().unwrap().kit_devices.iter().any(|d| d == model), "{model}");
    }
    proof.passed();
}

/// The code sweep flips where eq. 10 says, with the kit's R and C at each
/// corner: the flip point (vcap interpolated in 1 / vcap between the two
/// codes around the flip) within EQ10_TOL of eq. 10's, the first low code
/// eq. 10's own or next to it, the decisions of every code the bench ran
/// high below it and low from it on.
#[test]
fn flip_point_agrees_with_eq10_at_every_corner() {
    let (_, r) = lab5();
    let t = flow::load_table("lab5_aft").unwrap();
    let m = r.measured.as_ref().unwrap();
    for c in &t.corners {
        let (pr, temp) = corner_of(&t, &c.name);
        let eq10 = a::flip_point_eq10(pr, temp);
        let fp = m.get(&c.name, "flip.flip_point").unwrap_or_else(|| panic!("flip point at {}", c.name));
        let fc = m.get(&c.name, "flip.flip_code").unwrap();
        assert!((fp - eq10).abs() <= EQ10_TOL, "{}: the flip at {fp}, eq. 10 at {eq10}", c.name);
        assert!((fc - eq10.ceil()).abs() <= 1.0, "{}: first low code {fc}, eq. 10's {}", c.name, eq10.ceil());
        assert!(fp > fc - 1.0 - 0.05 && fp <= fc + 0.05, "{}: the flip point {fp} outside the step below code {fc}", c.name);
        let mut ran = 0;
        for k in 0..64 {
            if let Some(d) = m.get(&c.name, &format!("flip.dec_{k}")) {
                ran += 1;
                assert_eq!(d, if (k as f64) < fc { 1.0 } else { 0.0 }, "{}: code {k} decided {d}, the flip at {fc}", c.name);
            }
        }
        assert!(ran >= 8, "{}: {ran} codes run", c.name);
    }
}

/// Every check at every corner agrees, and its tolerance catches a factor
/// of 2 either way and a sign; the delay row is the larger of the rise and
/// the fall, which differ (a min for max would show).
#[test]
fn figures_agree_with_independent_benches() {
    let (_, r) = lab5();
    let t = flow::load_table("lab5_aft").unwrap();
    let want: usize = t.checks.iter().map(|c| if c.over == Over::MonteCarlo { 1 } else { t.corners.len() }).sum();
    assert_eq!(r.checks.len(), want, "every check at every corner");
    for c in &r.checks {
        assert!(c.pass, "check {} at {}: {:?} against {:?}", c.check, c.corner, c.a, c.b);
    }
    for c in &t.checks {
        for out in r.checks.iter().filter(|x| x.check == c.id) {
            let (a, b) = (out.a.unwrap(), out.b.unwrap());
            assert!(!c.agree(2.0 * a, b) && !c.agree(a, 2.0 * b) && !c.agree(-a, b), "check {} at {} cannot catch a factor of 2 or a sign", c.id, out.corner);
        }
    }
    let m = r.measured.as_ref().unwrap();
    for c in &t.corners {
        let (d, rise, fall) = (m.get(&c.name, "comparator.delay_s").unwrap(), m.get(&c.name, "comparator.delay_rise_s").unwrap(), m.get(&c.name, "comparator.delay_fall_s").unwrap());
        assert_ne!(rise, fall, "{}: rise and fall alike: a min for max would not show", c.name);
        assert_eq!(d, rise.max(fall), "{}: the delay row is the larger of rise and fall", c.name);
    }
}

/// The bench's larger-of-two, as the checker's worst over corners, in both
/// orders of unequal inputs: a swapped min and max fails.
#[test]
fn worst_delay_and_offset_over_corners_in_both_orders() {
    let t = flow::load_table("lab5_aft").unwrap();
    for id in ["cmp_delay", "cmp_offset_sys"] {
        let row = t.row(id).unwrap();
        let (x, y) = (0.3 * row.limit, 0.7 * row.limit);
        assert_eq!(row.worst(x, y), y, "{id}");
        assert_eq!(row.worst(y, x), y, "{id}");
    }
    // a magnitude row: the larger magnitude, whatever the sign
    let row = t.row("cmp_offset_sys").unwrap();
    assert_eq!(row.worst(-0.7e-3, 0.3e-3).abs(), 0.7e-3);
    assert_eq!(row.worst(0.3e-3, -0.7e-3).abs(), 0.7e-3);
}

/// After lab 5's milestone the limits are fixed: every row of the table is
/// the frozen copy's.
#[test]
fn limits_are_the_milestone_table() {
    let t = flow::load_table("lab5_aft").unwrap();
    let m = t.milestone.as_ref().expect("lab 5's table has passed its milestone");
    let drift = t.milestone_drift().unwrap();
    assert!(drift.is_empty(), "the table drifts from its milestone:\n{}", drift.join("\n"));
    let frozen: toml::Value = toml::from_str(&std::fs::read_to_string(flow::repo_root().join(&m.frozen)).unwrap()).unwrap();
    assert_eq!(frozen["rows"].as_array().unwrap().len(), t.rows.len(), "rows added or removed after the milestone");
    // the planned table's limits, kept
    for (id, lim) in [("rc_residual", 0.05), ("rc_residual_mc", 0.05), ("cmp_offset", 2e-3), ("cmp_delay", 10e-9), ("idd", 0.5e-3)] {
        assert_eq!(t.row(id).unwrap().limit, lim, "{id}");
    }
    let mut moved = t.clone();
    moved.rows[0].limit *= 1.5;
    assert!(!moved.milestone_drift().unwrap().is_empty());
}

/// What the checker graded against is the table: limits, kinds, corners as
/// the decks ran them, Monte Carlo seed and run count.
#[test]
fn checker_limits_corners_and_seed_follow_the_table() {
    let (_, r) = lab5();
    let t = flow::load_table("lab5_aft").unwrap();
    for g in &r.grades {
        let row = t.row(&g.row).unwrap();
        assert_eq!(g.limit, row.limit, "{}", g.row);
        assert_eq!(g.binding, row.kind == Kind::Binding, "{}", g.row);
    }
    let m = r.measured.as_ref().unwrap();
    for c in &t.corners {
        assert_eq!(m.conditions.get(&c.name), Some(c), "corner {} ran at other conditions", c.name);
    }
    assert_eq!(m.mc_runs, t.conditions.mc_runs);
    assert_eq!(m.mc_seed, Some(t.conditions.mc_seed));
    assert_eq!(m.mc_corner, "tt");
}

/// The Monte Carlo's offset sigma within reach of Pelgrom's on the input
/// pair (the hand figure the datasheet prints beside it).
#[test]
fn hand_analysis_is_within_reach_of_the_benches() {
    let (_, r) = lab5();
    let t = flow::load_table("lab5_aft").unwrap();
    let m = r.measured.as_ref().unwrap();
    let hand = flow::datasheet::hand_rows("lab5_aft");
    let h = hand.iter().find(|h| h.row == "cmp_offset").expect("a hand figure for cmp_offset");
    let sim = m.get(h.corner, &t.row("cmp_offset").unwrap().figure()).unwrap();
    assert!(sim / h.hand > 1.0 / 1.6 && sim / h.hand < 1.6, "sim {sim:e} hand {:e}", h.hand);
}

#[test]
fn committed_datasheet_is_this_run() {
    let (dir, _) = lab5();
    let t = flow::load_table("lab5_aft").unwrap();
    let committed = std::fs::read_to_string(flow::repo_root().join("datasheets/lab5_aft.md")).expect("datasheets/lab5_aft.md is committed (make writes it)");
    let fresh = flow::datasheet_of(&t, &dir, flow::read_report(&dir, "pre").unwrap().as_ref(), None, None).unwrap();
    match common::same_tables(&committed, &fresh) {
        Ok(n) => assert!(n > 20, "{n} table lines"),
        Err(e) => panic!("datasheets/lab5_aft.md is stale: run make ({e})"),
    }
    for r in &t.rows {
        assert!(committed.lines().any(|l| l.starts_with(&format!("| {} ", r.id))), "datasheets/lab5_aft.md row {} missing: run make", r.id);
    }
    for s in ["## Cross-checks", "## Hand analysis", "## Milestone", "eq. 10's flip point"] {
        assert!(committed.contains(s), "the committed datasheet lacks {s}: run make");
    }
}

/// The loop's binding rows stand in the unmet list, and so do the
/// comparator's: met before layout is not met (no layout yet).
#[test]
fn loop_rows_stay_in_the_unmet_list() {
    let (_, r) = lab5();
    let t = flow::load_table("lab5_aft").unwrap();
    let u = flow::unmet::of_block(&t, &[r]);
    for id in ["rc_residual", "rc_residual_mc", "cmp_offset", "cmp_delay", "cmp_offset_sys"] {
        assert!(u.iter().any(|x| x.is_row() && x.row == id), "lab 5's {id} is not in the unmet list: {u:?}");
    }
}
