//! Lab 3, part 1: the array in code (crates/cells/src/lab3_cap_array) held
//! to lab 2's synthesis and to the table, and the reference lab3_cap_array
//! graded on its table before layout: every built binding row at tt, ss, ff
//! and in the Monte Carlo, every cross-check agreeing and able to catch a
//! factor of 2, the limits the milestone's, the checker's corners and seed
//! the table's; the binding rows left in the unmet list (no layout), the
//! compared IIP3 rows of part 2 measured and out of it (crates/flow/tests/
//! lab3_cb.rs holds what part 2 measures).

mod common;
use cells::lab3_cap_array as a;
use common::*;
use spec::{Kind, Over};
use std::sync::Mutex;

static BUILD: Mutex<()> = Mutex::new(());

/// build/lab3_cap_array with its schematic and pre-layout report; `make
/// test` builds it first with `um build`; a test run alone builds it here.
fn lab3() -> (std::path::PathBuf, checker::Report) {
    let _g = BUILD.lock().unwrap_or_else(|p| p.into_inner());
    let dir = flow::cell_dir("lab3_cap_array");
    if !(dir.join("pre.json").is_file() && dir.join("lab3_cap_array.spice").is_file()) {
        flow::build(&kit(), "lab3_cap_array", None).unwrap();
    }
    (dir.clone(), flow::read_report(&dir, "pre").unwrap().expect("build/lab3_cap_array/pre.json"))
}

/// The codes the table gives the benches are lab 2's synthesis's (biquad
/// 2's capacitor units at each setting, the resistors of every setting the
/// same), the settings are the table's sweep, the nine bits hold the
/// largest code, and the table's RC unit is the section's.
#[test]
fn array_codes_are_lab2s_synthesis() {
    let proof = spec::proof::Proof::begin("lab3_cap_array", "array_codes_are_lab2s_synthesis", &["array"]);
    let t = flow::load_table("lab3_cap_array").unwrap();
    let p = |k: &str| t.params.get(k).unwrap_or_else(|| panic!("param {k}")).value(false);
    let s = a::settings();
    let sweep = t.sweeps["fc"].values();
    assert_eq!(sweep.len(), 12);
    let ds = filter::Design::settings_ideal();
    for (k, x) in s.iter().enumerate() {
        assert!((x.fc - sweep[k]).abs() < 1.0, "setting {k}: {} against the sweep's {}", x.fc, sweep[k]);
        assert!((p("fc_step") * (k + 1) as f64 - x.fc).abs() < 1.0);
        assert_eq!(p(&format!("code_{}", k + 1)), x.code as f64, "code of setting {}", k + 1);
        assert_eq!(x.code, ds[k].biquads[1].counts.m_c, "lab 2's biquad 2 capacitor at {} MHz", x.fc / 1e6);
        assert!(x.rounding().abs() < 0.0075, "{x:?}");
    }
    assert!(s.iter().all(|x| x.code < 1 << a::BITS) && s[0].code >= 1 << (a::BITS - 1), "nine bits, the MSB used");
    assert_eq!([p("rc_res_w"), p("rc_res_l"), p("rc_cap_w"), p("rc_cap_l")], [a::R_UNIT_W, a::r_unit_len(), filter::UNIT.cap_w_um, filter::UNIT.cap_l_um]);
    assert!((p("f3db_over_fc") - a::f3db_over_fc()).abs() < 1e-4);
    // the switches: the stated share at the slow corner
    let share = a::switch_share("ss", s[11].code).unwrap();
    assert!(share < a::SHARE_TARGET, "{share}");
    proof.passed();
}

#[test]
fn reference_meets_every_binding_row_before_layout() {
    let proof = spec::proof::Proof::begin("lab3_cap_array", "reference_meets_every_binding_row_before_layout", &["reference"]);
    let (_, r) = lab3();
    let t = flow::load_table("lab3_cap_array").unwrap();
    assert!(r.rejected.is_none(), "{:?}", r.rejected);
    let m = r.measured.as_ref().unwrap();
    assert!(m.errors.is_empty(), "bench errors: {:#?}", m.errors);
    assert!(!m.notes.iter().any(|n| n.contains("DC helper")), "{:?}", m.notes);
    let want: usize = t.rows.iter().filter(|row| row.built()).map(|row| if row.over == Over::MonteCarlo { 1 } else { t.corners.len() }).sum();
    assert_eq!(r.grades.len(), want, "every built row at every corner, once over the Monte Carlo");
    for g in &r.grades {
        assert!(g.value.is_some(), "{} at {} not measured", g.row, g.corner);
        assert!(g.pass || !g.binding, "{} at {}: {:?} against {}", g.row, g.corner, g.value, g.limit);
    }
    for id in ["fc_setting_err", "fc_setting_err_mc", "dnl", "dnl_mc"] {
        let row = t.row(id).unwrap();
        assert_eq!(row.kind, Kind::Binding, "{id}");
        assert!(row.pending.is_none(), "{id}");
        let n = r.grades.iter().filter(|g| g.row == id).count();
        assert_eq!(n, if row.over == Over::MonteCarlo { 1 } else { 3 }, "{id}");
    }
    // every setting measured at every corner
    for c in &t.corners {
        for k in 1..=12 {
            assert!(m.get(&c.name, &format!("settings.fc_err_{k}")).is_some(), "setting {k} at {}", c.name);
        }
    }
    // the part 2 rows: measured at every corner, compared, never binding
    for id in ["iip3_no_cb", "iip3_cb", "iip3_cb_gain"] {
        assert!(t.row(id).unwrap().pending.is_none(), "{id}");
        assert_eq!(t.row(id).unwrap().kind, Kind::Compared, "{id}");
        assert_eq!(r.grades.iter().filter(|g| g.row == id && !g.binding && g.value.is_some()).count(), 3, "{id} at every corner");
    }
    let sp = std::fs::read_to_string(flow::cell_dir("lab3_cap_array").join("lab3_cap_array.spice")).unwrap();
    assert_eq!(sp, a::Lab3CapArray::new().spice());
    assert_eq!(sp.lines().filter(|l| l.starts_with("X") && l.ends_with(" lab1_ota")).count(), 1);
    proof.passed();
}

/// Every check at every corner agrees, and its tolerance catches a factor
/// of 2 either way and a sign.
#[test]
fn figures_agree_with_independent_benches() {
    let (_, r) = lab3();
    let t = flow::load_table("lab3_cap_array").unwrap();
    let want: usize = t.checks.iter().map(|c| if c.over == Over::MonteCarlo { 1 } else { t.corners.len() }).sum();
    assert_eq!(r.checks.len(), want, "every check at every corner");
    for c in &r.checks {
        assert!(c.pass, "check {} at {}: {:?} against {:?}", c.check, c.corner, c.a, c.b);
    }
    for c in &t.checks {
        for out in r.checks.iter().filter(|x| x.check == c.id) {
            let (a, b) = (out.a.unwrap(), out.b.unwrap());
            if c.id == "fc_err_step" {
                // a relative error near 0: a factor of 2 on the frequency is
                // 100 % (or -50 %), a sign swap twice the figure
                assert!(!c.agree(a + 1.0, b) && !c.agree(a - 0.5, b) && !c.agree(-a, b), "check {} at {} cannot catch a factor of 2 or a sign", c.id, out.corner);
            } else {
                assert!(!c.agree(2.0 * a, b) && !c.agree(a, 2.0 * b) && !c.agree(-a, b), "check {} at {} cannot catch a factor of 2 or a sign", c.id, out.corner);
            }
        }
    }
}

/// After lab 3's milestone the limits are fixed: every row of the table is
/// the frozen copy's (`spec::SpecTable::milestone_drift`, which names any
/// drift in limits, senses, kinds, corners, the Monte Carlo's count and
/// seed and each row's statistic).
#[test]
fn limits_are_the_milestone_table() {
    let t = flow::load_table("lab3_cap_array").unwrap();
    let m = t.milestone.as_ref().expect("lab 3's table has passed its milestone");
    let drift = t.milestone_drift().unwrap();
    assert!(drift.is_empty(), "the table drifts from its milestone:\n{}", drift.join("\n"));
    let frozen: toml::Value = toml::from_str(&std::fs::read_to_string(flow::repo_root().join(&m.frozen)).unwrap()).unwrap();
    assert_eq!(frozen["rows"].as_array().unwrap().len(), t.rows.len(), "rows added or removed after the milestone");
    // and a copy that moves one limit is caught
    let mut moved = t.clone();
    moved.rows[0].limit *= 1.5;
    assert!(!moved.milestone_drift().unwrap().is_empty());
}

/// What the checker graded against is the table: limits, kinds, corners as
/// the decks ran them, Monte Carlo seed and run count.
#[test]
fn checker_limits_corners_and_seed_follow_the_table() {
    let (_, r) = lab3();
    let t = flow::load_table("lab3_cap_array").unwrap();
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

/// The hand figures printed beside the benches are within reach of them:
/// the worst cut-off error's magnitude within 2.5 points (the one-pole OTA
/// leaves out lab1_ota's phase lead), the unit ratio's sigma within a ratio
/// of 1.6.
#[test]
fn hand_analysis_is_within_reach_of_the_benches() {
    let (_, r) = lab3();
    let t = flow::load_table("lab3_cap_array").unwrap();
    let m = r.measured.as_ref().unwrap();
    let hand = flow::datasheet::hand_rows("lab3_cap_array");
    for id in ["fc_setting_err", "unit_sigma"] {
        assert!(hand.iter().any(|h| h.row == id), "no hand figure for {id}");
    }
    for h in &hand {
        let row = t.row(h.row).unwrap();
        let sim = m.get(h.corner, &row.figure()).unwrap_or_else(|| panic!("{} at {}", h.row, h.corner));
        match h.row {
            "fc_setting_err" => assert!((sim.abs() - h.hand).abs() < 0.025, "{} at {}: sim {sim} hand {}", h.row, h.corner, h.hand),
            _ => assert!(sim / h.hand > 1.0 / 1.6 && sim / h.hand < 1.6, "{}: sim {sim:e} hand {:e}", h.row, h.hand),
        }
    }
}

#[test]
fn committed_datasheet_is_this_run() {
    let (dir, _) = lab3();
    let t = flow::load_table("lab3_cap_array").unwrap();
    let committed = std::fs::read_to_string(flow::repo_root().join("datasheets/lab3_cap_array.md")).expect("datasheets/lab3_cap_array.md is committed (make writes it)");
    let fresh = flow::datasheet_of(&t, &dir, flow::read_report(&dir, "pre").unwrap().as_ref(), None, None).unwrap();
    match common::same_tables(&committed, &fresh) {
        Ok(n) => assert!(n > 40, "{n} table lines"),
        Err(e) => panic!("datasheets/lab3_cap_array.md is stale: run make ({e})"),
    }
    for r in &t.rows {
        assert!(committed.lines().any(|l| l.starts_with(&format!("| {} ", r.id))), "datasheets/lab3_cap_array.md row {} missing: run make", r.id);
    }
    for s in ["## Cross-checks", "## Hand analysis", "## Milestone", "The twelve settings"] {
        assert!(committed.contains(s), "the committed datasheet lacks {s}: run make");
    }
    // every setting at every corner
    for k in 1..=12 {
        assert!(committed.lines().any(|l| l.starts_with(&format!("| fc_err_{k} "))), "setting {k} missing from the datasheet");
    }
}

/// Every binding row stands in the unmet list (no layout yet); the
/// compared IIP3 rows, measured, do not (compared, never graded).
#[test]
fn binding_rows_stay_in_the_unmet_list_and_compared_rows_leave_it() {
    let (_, r) = lab3();
    let t = flow::load_table("lab3_cap_array").unwrap();
    let u = flow::unmet::of_block(&t, &[r]);
    for id in ["fc_setting_err", "fc_setting_err_mc", "dnl", "dnl_mc"] {
        assert!(u.iter().any(|x| x.is_row() && x.row == id), "lab 3's {id} is not in the unmet list: {u:?}");
    }
    for id in ["iip3_no_cb", "iip3_cb", "iip3_cb_gain"] {
        assert!(!u.iter().any(|x| x.is_row() && x.row == id), "lab 3's compared {id} is in the unmet list: {u:?}");
    }
}
