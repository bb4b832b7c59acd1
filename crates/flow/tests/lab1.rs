//! Lab 1's schematic: the reference lab1_ota meets every binding row of its
//! table before layout at every corner and in the Monte Carlo, every
//! cross-check of the table agrees, and the table's limits are the
//! milestone's. Its layout: lab1_layout.rs; its planted faults (schematic
//! and layout): tests/faults/manifest.toml, fault_manifest.rs.

mod common;
use cells::lab1_ota::{Lab1Ota, Sizing};
use common::*;
use spec::{Kind, Over};
use std::sync::Mutex;

static BUILD: Mutex<()> = Mutex::new(());

/// build/lab1_ota with its schematic and pre-layout report; `make test`
/// builds it first with `um build`; a test run alone builds it here.
fn lab1() -> (std::path::PathBuf, checker::Report) {
    let _g = BUILD.lock().unwrap_or_else(|p| p.into_inner());
    let dir = flow::cell_dir("lab1_ota");
    if !(dir.join("pre.json").is_file() && dir.join("lab1_ota.spice").is_file()) {
        flow::build(&kit(), "lab1_ota", None).unwrap();
    }
    (dir.clone(), flow::read_report(&dir, "pre").unwrap().unwrap())
}

#[test]
fn reference_meets_every_binding_row_before_layout() {
    let proof = spec::proof::Proof::begin("lab1_ota", "reference_meets_every_binding_row_before_layout", &["reference"]);
    let (_, r) = lab1();
    let t = flow::load_table("lab1_ota").unwrap();
    assert!(r.rejected.is_none(), "{:?}", r.rejected);
    let m = r.measured.as_ref().unwrap();
    assert!(m.errors.is_empty(), "bench errors: {:#?}", m.errors);
    // the reference reaches its op point as it stands in every bench and
    // every draw: its decks are the ones of before the DC helper, whose
    // lines stay comments, so the method moved none of its figures
    assert!(!m.notes.iter().any(|n| n.contains("DC helper")), "{:?}", m.notes);
    let want: usize = t.rows.iter().map(|row| if row.over == Over::MonteCarlo { 1 } else { t.corners.len() }).sum();
    assert_eq!(r.grades.len(), want);
    for g in &r.grades {
        assert!(g.value.is_some(), "{} at {} not measured", g.row, g.corner);
        assert!(g.pass || !g.binding, "{} at {}: {:?} against {}", g.row, g.corner, g.value, g.limit);
    }
    proof.passed();
}

/// Every check of the table at every corner, and its tolerance catches a
/// factor of 2 and a sign.
#[test]
fn figures_agree_with_independent_benches() {
    let (_, r) = lab1();
    let t = flow::load_table("lab1_ota").unwrap();
    let want: usize = t.checks.iter().map(|c| if c.over == Over::MonteCarlo { 1 } else { t.corners.len() }).sum();
    assert_eq!(r.checks.len(), want, "every check at every corner");
    for c in &r.checks {
        assert!(c.pass, "check {} at {}: {:?} against {:?}", c.check, c.corner, c.a, c.b);
    }
    for c in t.checks.iter().filter(|c| c.over == Over::Corners) {
        for out in r.checks.iter().filter(|x| x.check == c.id) {
            let (a, b) = (out.a.unwrap(), out.b.unwrap());
            assert!(!c.agree(2.0 * a, b) && !c.agree(a, 2.0 * b) && !c.agree(-a, b), "check {} at {} cannot catch a factor of 2 or a sign", c.id, out.corner);
        }
    }
}

/// After the first milestone the limits are fixed: every row of the table
/// is the frozen copy's, with the same limit, sense, kind and required figure.
/// The corners (process, passives, temperature, supply), the Monte Carlo's
/// count and seed and each row's statistic are the frozen copy's too
/// (`spec::SpecTable::milestone_drift`, which names any drift).
#[test]
fn limits_are_the_milestone_table() {
    let t = flow::load_table("lab1_ota").unwrap();
    let m = t.milestone.as_ref().expect("lab 1's table has passed its first milestone");
    let drift = t.milestone_drift().unwrap();
    assert!(drift.is_empty(), "the table drifts from its milestone:\n{}", drift.join("\n"));
    let frozen: toml::Value = toml::from_str(&std::fs::read_to_string(flow::repo_root().join(&m.frozen)).unwrap()).unwrap();
    let rows = frozen["rows"].as_array().unwrap();
    assert_eq!(rows.len(), t.rows.len(), "rows added or removed after the milestone");
    for f in rows {
        let id = f["id"].as_str().unwrap();
        let r = t.row(id).unwrap_or_else(|| panic!("row {id} of the milestone is gone"));
        assert_eq!(r.limit, f["limit"].as_float().unwrap(), "{id}: limit");
        assert_eq!(format!("{:?}", r.sense).to_lowercase(), f["sense"].as_str().unwrap(), "{id}: sense");
        assert_eq!(format!("{:?}", r.kind).to_lowercase(), f["kind"].as_str().unwrap(), "{id}: kind");
        assert_eq!(r.required, f.get("required").and_then(|b| b.as_float()), "{id}: required");
        assert_eq!(r.magnitude, f.get("magnitude").and_then(|b| b.as_bool()).unwrap_or(false), "{id}: magnitude");
    }
    // the requirements' six binding rows stand, each confirmed or revised once by
    // at most a factor of 2
    for (id, required) in [("dc_gain", 60.0), ("gbw", 80e6), ("pm", 60.0), ("pm_cmfb", 45.0), ("offset_sigma", 1e-3), ("idd", 1.2e-3)] {
        let r = t.row(id).unwrap();
        assert_eq!(r.kind, Kind::Binding, "{id}");
        assert_eq!(r.required, Some(required), "{id}");
        spec::revision_within_bounds(r, required).unwrap();
    }
}

/// What the checker graded against is the table: limits, corners as the
/// decks ran them, Monte Carlo seed and run count.
#[test]
fn checker_limits_corners_and_seed_follow_the_table() {
    let (_, r) = lab1();
    let t = flow::load_table("lab1_ota").unwrap();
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
/// signed figures with their signs, dB and degrees within a few units.
#[test]
fn hand_analysis_is_within_reach_of_the_benches() {
    let proof = spec::proof::Proof::begin("lab1_ota", "hand_analysis_is_within_reach_of_the_benches", &["sizing"]);
    let (_, r) = lab1();
    let t = flow::load_table("lab1_ota").unwrap();
    let m = r.measured.as_ref().unwrap();
    let hand = flow::datasheet::hand_rows("lab1_ota");
    for id in ["dc_gain", "gbw", "pm", "offset_sigma", "idd", "noise"] {
        assert!(hand.iter().any(|h| h.row == id), "no hand figure for {id}");
    }
    for h in &hand {
        let row = t.row(h.row).unwrap();
        let sim = m.get(h.corner, &row.figure()).unwrap_or_else(|| panic!("{} at {}", h.row, h.corner));
        match row.unit.as_str() {
            "dB" => assert!((sim - h.hand).abs() < 6.0, "{}: sim {sim} hand {}", h.row, h.hand),
            "deg" => assert!((sim - h.hand).abs() < 10.0, "{}: sim {sim} hand {}", h.row, h.hand),
            _ => assert!(sim / h.hand > 0.6 && sim / h.hand < 1.6, "{}: sim {sim:e} hand {:e}", h.row, h.hand),
        }
    }
    proof.passed();
}

#[test]
fn committed_datasheet_is_this_run() {
    let proof = spec::proof::Proof::begin("lab1_ota", "committed_datasheet_is_this_run", &["datasheet"]);
    let (dir, _) = lab1();
    let t = flow::load_table("lab1_ota").unwrap();
    let committed = std::fs::read_to_string(flow::repo_root().join("datasheets/lab1_ota.md")).expect("datasheets/lab1_ota.md is committed (make writes it)");
    // CI runs no PVT sweep: where this build has none, the fresh render
    // takes the sweep delivered beside the datasheet, which
    // committed_pvt_table_is_a_fresh_render_of_the_sweep holds to its grid
    let sweep = match flow::pvt::read(&dir).unwrap() {
        Some(p) => p,
        None => flow::pvt::read_delivered("lab1_ota").unwrap().expect("datasheets/lab1_ota.pvt.json: run make pvt"),
    };
    let (pre, post, so) = (flow::read_report(&dir, "pre").unwrap(), flow::read_report(&dir, "post").unwrap(), flow::read_signoff(&dir).unwrap());
    let fresh = flow::datasheet_with(&t, &dir, pre.as_ref(), post.as_ref(), so.as_ref(), Some(&sweep)).unwrap();
    // every table line, not only each row's first: the worst corner, the
    // cross-checks, the hand analysis, the milestone, the PVT table
    match common::same_tables(&committed, &fresh) {
        Ok(n) => assert!(n > 100, "{n} table lines"),
        Err(e) => panic!("datasheets/lab1_ota.md is stale: run make ({e})"),
    }
    for r in &t.rows {
        assert!(committed.lines().any(|l| l.starts_with(&format!("| {} ", r.id))), "datasheets/lab1_ota.md row {} missing: run make", r.id);
    }
    // and the comparison sees a change past its tolerance in any of them
    let tried = common::each_table_line_past_tolerance_fails(&committed, &fresh);
    assert!(tried >= 80, "{tried} lines tried");
    // the run lines: present and in form, not compared for value (another
    // run); the PVT section's is the delivered sweep's own record
    // (committed_pvt_table_is_a_fresh_render_of_the_sweep)
    match common::same_runs(&committed, &fresh) {
        Ok(n) => assert!(n >= 7, "{n} run lines"),
        Err(e) => panic!("datasheets/lab1_ota.md: {e}: run make"),
    }
    for s in ["## Cross-checks", "## Hand analysis", "## Milestone", "## Worst corner after extraction", "## Worst case over 45 PVT points (after extraction)", "## Behavioural model"] {
        assert!(committed.contains(s), "the committed datasheet lacks {s}: run make");
    }
    proof.passed();
}

/// The committed datasheet's PVT table, line by line, is a fresh render
/// (`datasheet::render_pvt`) of the sweep delivered beside it
/// (datasheets/lab1_ota.pvt.json, which `make pvt` copies from
/// build/lab1_ota/pvt.json; where this build ran `make pvt`, the two are
/// the same): the section from its heading to the next, the same lines,
/// numbers within `same_row`'s tolerance; the sweep's grid and points are
/// the table's `[pvt]`. `committed_datasheet_is_this_run` compares every
/// table line of the datasheet, this one's included. The section's run line
/// is compared here too: it is the record of the same sweep's JSON.
#[test]
fn committed_pvt_table_is_a_fresh_render_of_the_sweep() {
    let (dir, _) = lab1();
    let t = flow::load_table("lab1_ota").unwrap();
    let p = flow::pvt::read_delivered("lab1_ota").unwrap().expect("datasheets/lab1_ota.pvt.json: run make pvt");
    if let Some(here) = flow::pvt::read(&dir).unwrap() {
        assert_eq!(serde_json::to_string(&here).unwrap(), serde_json::to_string(&p).unwrap(), "build/lab1_ota/pvt.json differs from datasheets/lab1_ota.pvt.json: run make pvt");
    }
    assert!(p.failures().is_empty(), "{:?}", p.failures());
    // the sweep ran the table's [pvt] grid, point by point
    let g = flow::pvt::grid(&t).unwrap();
    assert_eq!(p.processes, g.processes.iter().map(|x| x.section(false)).collect::<Vec<_>>(), "the sweep's processes are the table's: run make pvt");
    assert_eq!((&p.temps, &p.vdds), (&g.temps, &g.vdds), "the sweep's temperatures and supplies are the table's: run make pvt");
    assert_eq!(p.points.iter().map(|x| &x.corner).collect::<Vec<_>>(), flow::pvt::points(g).iter().collect::<Vec<_>>(), "the sweep's points are the table's grid: run make pvt");
    let fresh = flow::datasheet::render_pvt(&t, &p);
    let committed = std::fs::read_to_string(flow::repo_root().join("datasheets/lab1_ota.md")).unwrap();
    let section = |text: &str| -> Vec<String> {
        let mut lines: Vec<String> = text
            .lines()
            .skip_while(|l| !l.starts_with("## Worst case over"))
            .enumerate()
            .take_while(|(i, l)| *i == 0 || !l.starts_with("## "))
            .map(|(_, l)| l.to_string())
            .collect();
        while lines.last().is_some_and(|l| l.trim().is_empty()) {
            lines.pop();
        }
        lines
    };
    let (c, f) = (section(&committed), section(&fresh));
    assert!(f.len() > 4 && f[0] == "## Worst case over 45 PVT points (after extraction)", "{fresh}");
    assert_eq!(c.len(), f.len(), "datasheets/lab1_ota.md's PVT table has {} lines, a fresh render {}: run make\n{}\n---\n{}", c.len(), f.len(), c.join("\n"), f.join("\n"));
    for (a, b) in c.iter().zip(&f) {
        if let Err(e) = common::same_row(a, b) {
            panic!("datasheets/lab1_ota.md's PVT table is not this build's sweep: run make ({e})");
        }
    }
    // every corner row of the table has its line
    for r in t.rows.iter().filter(|r| r.over == Over::Corners) {
        assert!(c.iter().any(|l| l.starts_with(&format!("| {} |", r.id))), "no PVT line for {}", r.id);
    }
}

/// The sizing code designs to the table's limits and conditions, not to
/// numbers of its own.
#[test]
fn sizing_targets_are_the_table_values() {
    use cells::lab1_ota::sizing::hand;
    let t = flow::load_table("lab1_ota").unwrap();
    let lim = |id: &str| t.row(id).unwrap_or_else(|| panic!("row {id}")).limit;
    assert_eq!(hand::GBW_MIN, lim("gbw"));
    assert_eq!(hand::GAIN_MIN_DB, lim("dc_gain"));
    assert_eq!(hand::PM_MIN, lim("pm"));
    assert_eq!(hand::PM_CMFB_MIN, lim("pm_cmfb"));
    assert_eq!(hand::SIGMA_MAX, lim("offset_sigma"));
    assert_eq!(hand::IDD_MAX, lim("idd"));
    assert_eq!(hand::OFFSET_SYS_MAX, lim("offset_sys"));
    assert_eq!(hand::NOISE_MAX, lim("noise"));
    assert_eq!(hand::CLOAD, t.conditions.cload);
    assert_eq!(hand::IBIAS, t.conditions.ibias);
    assert_eq!(Sizing::design().ibias, t.conditions.ibias);
    let sub = Lab1Ota::new(Sizing::design()).netlist();
    assert_eq!(sub.name, t.block.subckt);
    assert_eq!(sub.ports, t.block.ports);
}

/// The 30-run sigma cannot tell a factor of 2 (its own 2-sigma scatter is
/// +-26 %): the 300-run Monte Carlo of the reference is held to Pelgrom
/// within 1.25, which a factor of 2 fails.
#[test]
fn offset_sigma_over_300_runs_is_pelgrom() {
    let (dir, r) = lab1();
    let mut t = flow::load_table("lab1_ota").unwrap();
    t.conditions.mc_runs = t.conditions.mc_runs_full;
    let p = r.measured.as_ref().unwrap().get(sim::MC, "estimate.offset_sigma_pelgrom").expect("the Pelgrom estimate of the tt op point");
    let work = scratch("lab1_mc300");
    let dut = sim::Dut { netlist: dir.join("lab1_ota.spice"), subckt: "lab1_ota".into() };
    let tt = sim::mc_corner(&t).unwrap().clone();
    let out = sim::run_one(&kit(), &t, &dut, &tt, "mc", &sim::RunOpts::new(work, 1, t.conditions.mc_runs), sim::RunMode::default()).unwrap();
    let xs: Vec<f64> = out.iter().filter(|(k, _)| k.starts_with("draw.offset_v.")).map(|(_, v)| *v).collect();
    assert_eq!(xs.len() as u32, t.conditions.mc_runs);
    let s = spec::Stat::Sigma.of(&xs).unwrap();
    eprintln!("lab1_ota: 300-run offset sigma {s:.4e} V, Pelgrom {p:.4e} V");
    assert!(s / p < 1.25 && p / s < 1.25, "300-run sigma {s:.3e} against Pelgrom {p:.3e}");
    assert!(2.0 * s / p > 1.25 && p / (0.5 * s) > 1.25);
}

/// A copy of lab 1's benches (and the shared folder) under a scratch
/// repository root, with `edit` applied to the named bench files, and the
/// table pointed at it, cut down to `rows`, `checks` and their estimates.
fn benches_with(name: &str, edits: &[(&str, &dyn Fn(&str) -> String)], rows: &[&str], checks: &[&str]) -> (spec::SpecTable, std::path::PathBuf) {
    let root = scratch(name);
    let src = flow::repo_root().join("benches");
    for sub in ["lab1_ota", "common"] {
        std::fs::create_dir_all(root.join("benches").join(sub)).unwrap();
        for e in std::fs::read_dir(src.join(sub)).unwrap() {
            let p = e.unwrap().path();
            let f = p.file_name().unwrap().to_string_lossy().to_string();
            let mut text = std::fs::read_to_string(&p).unwrap();
            for (n, edit) in edits {
                if *n == f {
                    let new = edit(&text);
                    assert_ne!(new, text, "the edit of {f} changed nothing");
                    text = new;
                }
            }
            std::fs::write(root.join("benches").join(sub).join(&f), text).unwrap();
        }
    }
    let mut t = flow::load_table("lab1_ota").unwrap();
    t.root = root.clone();
    t.rows.retain(|r| rows.contains(&r.id.as_str()));
    t.checks.retain(|c| checks.contains(&c.id.as_str()));
    let ests: Vec<String> = t.checks.iter().flat_map(|c| [c.a.clone(), c.b.clone()]).filter_map(|a| a.strip_prefix("estimate.").map(String::from)).collect();
    t.estimates.retain(|e| ests.iter().any(|x| x == e.id()));
    (t, root)
}

fn run_benches(t: &spec::SpecTable, root: &std::path::Path) -> sim::Measured {
    let (dir, _) = lab1();
    let dut = sim::Dut { netlist: dir.join("lab1_ota.spice"), subckt: "lab1_ota".into() };
    sim::characterize(&kit(), t, &dut, &sim::RunOpts::new(root.join("run"), flow::jobs(), 0)).unwrap()
}

/// A `.temp 27` line added to a bench runs it at 27 C whatever `.option
/// temp=` says (ngspice takes `.temp`); the conditions come from what
/// ngspice says it ran at, so the ss and ff runs of that bench give no
/// figure and their conditions are not the table's. Untouched, the same
/// runs agree with the table at every corner.
#[test]
fn a_temp_line_added_to_a_bench_is_caught() {
    let add = |s: &str| s.replacen(".option temp={{TEMP}}\n", ".option temp={{TEMP}}\n.temp 27\n", 1);
    let (t, root) = benches_with("lab1_temp_line", &[("op.sp", &add)], &["idd", "offset_sys"], &[]);
    let m = run_benches(&t, &root);
    for c in ["ss", "ff"] {
        assert!(m.errors.iter().any(|e| e.starts_with(&format!("{c} op: ngspice ran an analysis at 27 C"))), "{c}: {:?}", m.errors);
        assert_ne!(m.conditions.get(c), t.corners.iter().find(|k| k.name == c), "{c}: conditions read from the deck's text");
        assert!(m.get(c, "op.idd_a").is_none(), "{c}: a figure at the wrong temperature was kept");
    }
    assert!(m.get("tt", "op.idd_a").is_some(), "at tt the line changes nothing");
    let (t0, root0) = benches_with("lab1_temp_untouched", &[], &["idd", "offset_sys"], &[]);
    let m0 = run_benches(&t0, &root0);
    assert!(m0.errors.is_empty(), "{:?}", m0.errors);
    for c in &t0.corners {
        assert_eq!(m0.conditions.get(&c.name), Some(c));
    }
}

/// The bias branch dropped from the supply in both the op and the
/// transient bench (the bias current drawn from a source of its own): the
/// two benches agree with each other (their check passes), and the supply
/// current against the op point's devices plus the table's bias current
/// catches it at every corner. Untouched, that check agrees everywhere.
#[test]
fn a_bias_branch_dropped_from_the_supply_is_caught() {
    let drop = |s: &str| s.replacen("Ib vdd ibias {{IBIAS}}\n", "Vbx vbx 0 {{VDD}}\nIb vbx ibias {{IBIAS}}\n", 1);
    let checks = ["idd_tran", "idd_devices"];
    let (t, root) = benches_with("lab1_bias_dropped", &[("op.sp", &drop), ("idd_tran.sp", &drop)], &["idd"], &checks);
    let m = run_benches(&t, &root);
    let out = checker::checks(&t, &m, sim::Purpose::Characterize);
    assert_eq!(out.len(), 2 * t.corners.len(), "{out:?}");
    for c in &out {
        match c.check.as_str() {
            "idd_tran" => assert!(c.pass, "the two benches agree on the same mistake: {c:?}"),
            _ => assert!(!c.pass, "idd_devices must catch the dropped bias at {}: {c:?}", c.corner),
        }
    }
    let (t0, root0) = benches_with("lab1_bias_untouched", &[], &["idd"], &checks);
    let m0 = run_benches(&t0, &root0);
    for c in checker::checks(&t0, &m0, sim::Purpose::Characterize) {
        assert!(c.pass, "{c:?}");
    }
}

/// A Monte Carlo in which one draw comes out latched (planted: the bench
/// reports draw 3 latched whatever its op point) gives no statistic: the
/// sigma over the other draws would be over a subset the circuit chose. The
/// error names the draw; the rows of the Monte Carlo are not measured.
#[test]
fn a_monte_carlo_with_a_latched_draw_gives_no_statistic() {
    let plant = |s: &str| s.replacen("  if ep > 0.3 or en > 0.3", "  if k = 3 or ep > 0.3 or en > 0.3", 1);
    let (t, root) = benches_with("lab1_mc_latched_draw", &[("mc.sp", &plant)], &["offset_sigma", "cmrr"], &[]);
    let (dir, _) = lab1();
    let dut = sim::Dut { netlist: dir.join("lab1_ota.spice"), subckt: "lab1_ota".into() };
    let m = sim::characterize(&kit(), &t, &dut, &sim::RunOpts::new(root.join("run"), flow::jobs(), 6)).unwrap();
    assert_eq!(m.draws.get("mc.offset_v").map(Vec::len), Some(5), "{:?}", m.draws);
    assert!(m.errors.iter().any(|e| e.contains("mc mc: draw 3: op point latched")), "{:?}", m.errors);
    assert!(m.errors.iter().any(|e| e.contains("mc mc.offset_v: 5 of 6 Monte Carlo runs gave a value (none from draw 3): no statistic")), "{:?}", m.errors);
    assert!(m.mc.is_empty(), "{:?}", m.mc);
    let g = checker::grade(&t, &m);
    assert!(g.iter().all(|g| g.value.is_none() && !g.pass), "{g:?}");
}

/// The op point band (the table's `op_cm_band`) on both sides of the
/// reference's own output common-mode error at tt: a band 1 % wider
/// accepts its op point as it stands (no helper, the figure kept); a band
/// 1 % narrower reports it latched, even with the helper in (which then
/// holds the outputs at the narrower band's edge), and keeps no figure.
#[test]
fn the_op_point_band_holds_at_its_limit() {
    let (_, r) = lab1();
    let err = r.measured.as_ref().unwrap().get("tt", "op.vocm_err_v").expect("the reference's CM error at tt").abs();
    let t_of = |name: &str, band: f64| {
        let (mut t, root) = benches_with(name, &[], &["vocm_err"], &[]);
        t.corners.retain(|c| c.name == "tt");
        t.params.insert("op_cm_band".into(), spec::Param::One(band));
        (t, root)
    };
    let (t, root) = t_of("lab1_band_wide", 1.01 * err);
    let m = run_benches(&t, &root);
    assert!(m.errors.is_empty() && m.get("tt", "op.vocm_err_v").is_some(), "{:?}", m.errors);
    assert!(!m.notes.iter().any(|n| n.contains("DC helper")), "{:?}", m.notes);
    let (t, root) = t_of("lab1_band_narrow", 0.99 * err);
    let m = run_benches(&t, &root);
    assert!(m.get("tt", "op.vocm_err_v").is_none(), "a figure outside the band was kept");
    assert!(m.errors.iter().any(|e| e.starts_with("tt op: op point latched") && e.contains("even with the DC helper in")), "{:?}", m.errors);
}
