//! The graded Monte Carlo figure belongs to the circuit, not to the
//! netlist's order: every device's draws are keyed to its own name
//! (crates/sim/src/mismatch.rs), so inert devices added to a netlist move
//! no other device's draws. With ngspice's own draws (AGAUSS per instance
//! in netlist order after one seed) the failing base below read 1.067 mV
//! over 30 draws, and 0.984 mV, a pass, with 8 nfets with every pin on vss
//! put first (`umcheck` at 0010dbb); here every count reads the same.
//!
//! Lab 1's reference schematic and the same with its input pair cut to
//! W=40 L=0.5 (tests/cases/lab1/mc_dummies_*.spice, graded whole in the
//! lab 1 corpus), each with 0, 1, 8, 24 and 40 inert nfets put before
//! every other device, graded on the table's Monte Carlo rows alone (the
//! mc bench only: the dummies change nothing else a row reads): each keeps
//! its verdict, its draw count, and its graded offset sigma to 1e-9
//! relative (the solver's last digits; the 30-draw spread is 13 %).
//!
//! Beside it: a grading seed set by the course staff draws other numbers
//! and is shown nowhere in the report; and a figure near its limit is
//! graded on the full count, its first draws the short run's own.
//!
//! Needs the kit (`nokit:` without one). About 40 core-seconds: ten
//! 30-draw Monte Carlos of the lab 1 schematic, two more, and one of 300.

use checker::{McPlan, Report};
use spec::{Over, SpecTable};
use std::path::{Path, PathBuf};

const COUNTS: [usize; 5] = [0, 1, 8, 24, 40];

fn root() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).ancestors().nth(2).unwrap().to_path_buf()
}

fn kit() -> kit::Kit {
    kit::Kit::locate().unwrap_or_else(|e| panic!("{e}"))
}

/// Lab 1's table with its Monte Carlo rows only.
fn mc_table() -> SpecTable {
    let mut t = SpecTable::load(&root().join("specs/lab1_ota.toml")).unwrap();
    t.rows.retain(|r| r.over == Over::MonteCarlo);
    t.checks.clear();
    t.estimates.clear();
    t
}

/// The base with `n` inert nfets right after its `.subckt` line.
fn with_dummies(base: &str, n: usize) -> String {
    let at = base.lines().position(|l| l.to_ascii_lowercase().starts_with(".subckt")).expect("a .subckt line");
    let mut lines: Vec<String> = base.lines().map(String::from).collect();
    for i in (0..n).rev() {
        lines.insert(at + 1, format!("XDUMMY{i} vss vss vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1"));
    }
    lines.join("\n") + "\n"
}

fn grade(t: &SpecTable, netlist: &Path, work: &Path, plan: McPlan) -> Report {
    let _ = std::fs::remove_dir_all(work);
    let (r, _) = checker::check_run_mc(&kit(), t, netlist, checker::Admit::KitDevices, work, 2, plan, sim::Purpose::Grade).unwrap();
    assert!(r.rejected.is_none(), "{:?}", r.rejected);
    r
}

fn sigma_of(r: &Report) -> f64 {
    r.grades.iter().find(|g| g.row == "offset_sigma").and_then(|g| g.value).expect("an offset sigma")
}

#[test]
fn inert_dummies_move_no_graded_figure() {
    let t = mc_table();
    let base = root().join("build/tests/mc_dummies");
    let mut bad = Vec::new();
    for (file, pass) in [("mc_dummies_ref.spice", true), ("mc_dummies_pair_w40.spice", false)] {
        let text = std::fs::read_to_string(root().join("tests/cases/lab1").join(file)).unwrap();
        let stem = file.trim_end_matches(".spice");
        let mut first: Option<(f64, u32)> = None;
        for n in COUNTS {
            let dir = base.join(format!("{stem}_{n}"));
            std::fs::create_dir_all(&dir).unwrap();
            let net = dir.join(format!("{stem}_{n}.spice"));
            std::fs::write(&net, with_dummies(&text, n)).unwrap();
            let r = grade(&t, &net, &dir.join("work"), McPlan::grade());
            let m = r.measured.as_ref().unwrap();
            assert!(m.errors.is_empty(), "{file} + {n}: {:?}", m.errors);
            let (s, draws) = (sigma_of(&r), m.mc_runs);
            eprintln!("{file} + {n} dummies: offset sigma {s:.9e} V over {draws} draws: {}", if r.pass() { "pass" } else { "FAIL" });
            if r.pass() != pass {
                bad.push(format!("{file} + {n}: graded {}", if r.pass() { "pass" } else { "fail" }));
            }
            match first {
                None => first = Some((s, draws)),
                Some((s0, d0)) => {
                    if (s / s0 - 1.0).abs() > 1e-9 || draws != d0 {
                        bad.push(format!("{file} + {n}: {s:.9e} V over {draws} draws, {s0:.9e} V over {d0} without dummies"));
                    }
                }
            }
        }
    }
    assert!(bad.is_empty(), "{}", bad.join("\n"));
}

/// The course staff's grading seed (`umcheck --mc-seed`): other draws than
/// the table's seed gives a student's own runs, and its value appears in
/// neither the printed grade nor its JSON.
#[test]
fn a_staff_seed_draws_other_numbers_and_is_never_shown() {
    let t = mc_table();
    let net = root().join("tests/cases/lab1/mc_dummies_ref.spice");
    let base = root().join("build/tests/mc_staff_seed");
    let own = grade(&t, &net, &base.join("own"), McPlan::grade());
    let staff_seed = 8_675_309;
    let staff = grade(&t, &net, &base.join("staff"), McPlan { seed: Some(staff_seed), ..McPlan::grade() });
    let (mo, ms) = (own.measured.as_ref().unwrap(), staff.measured.as_ref().unwrap());
    assert_eq!(mo.mc_seed, Some(t.conditions.mc_seed));
    assert!(!mo.mc_seed_set);
    assert_eq!(ms.mc_seed, None);
    assert!(ms.mc_seed_set);
    assert_ne!(mo.draws["mc.offset_v"], ms.draws["mc.offset_v"]);
    let text = checker::table_text(&t, &staff);
    let json = serde_json::to_string(&staff).unwrap();
    for shown in [&text, &json] {
        assert!(!shown.contains(&staff_seed.to_string()), "the grading seed is shown: {shown}");
    }
    assert!(text.contains("the grading seed the course staff set (not shown"), "{text}");
    eprintln!("offset sigma: table's seed {:.4e} V, a staff seed {:.4e} V", sigma_of(&own), sigma_of(&staff));
}

/// A 30-draw figure within the 30-draw spread of its limit is graded on
/// the table's full count, and the report says so; the full run's first
/// draws are the short run's (a draw is keyed by its index). The limit is
/// set, in a copy of the table, just inside the band around the
/// reference's figure.
#[test]
fn a_figure_near_its_limit_is_graded_on_the_full_count() {
    let mut t = mc_table();
    let net = root().join("tests/cases/lab1/mc_dummies_ref.spice");
    let base = root().join("build/tests/mc_near_limit");
    let short = grade(&t, &net, &base.join("short"), McPlan::grade());
    let s = sigma_of(&short);
    let band = checker::sigma_spread(t.conditions.mc_runs);
    let row = t.rows.iter_mut().find(|r| r.id == "offset_sigma").unwrap();
    row.limit = s / (1.0 - band) * 0.99;
    let r = grade(&t, &net, &base.join("near"), McPlan::grade());
    let m = r.measured.as_ref().unwrap();
    assert_eq!(m.mc_runs, t.conditions.mc_runs_full);
    let text = checker::table_text(&t, &r);
    assert!(text.contains(&format!("every Monte Carlo row is graded on {} draws", t.conditions.mc_runs_full)), "{text}");
    let d30 = &short.measured.as_ref().unwrap().draws["mc.offset_v"];
    let d300 = &m.draws["mc.offset_v"];
    assert_eq!(d300.len(), t.conditions.mc_runs_full as usize);
    assert_eq!(&d300[..d30.len()], &d30[..], "the full run's first draws are the short run's");
    eprintln!("offset sigma {:.4e} V over 30 draws, {:.4e} V over 300", s, sigma_of(&r));
}
