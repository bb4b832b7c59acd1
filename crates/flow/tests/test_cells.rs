//! The placement layer's test cells (nquad, and the passive pairs): each
//! through every gate, its figures against the kit's formulas and Pelgrom,
//! and each planted fault caught by its own gate.

mod common;
use common::*;

/// The test cells `make` builds through every gate.
const TEST_CELLS: [&str; 3] = ["nquad", "mim_pair", "hpo_pair"];

#[test]
fn every_test_cell_passes_every_gate_and_row_before_and_after_layout() {
    for block in TEST_CELLS {
        let (_, s, pre, post) = built(block);
        assert!(s.pass(), "{block}: {:?}", s.failures());
        let t = flow::load_table(block).unwrap();
        for (which, r) in [("pre", &pre), ("post", &post)] {
            assert!(r.rejected.is_none(), "{block} {which}: {:?}", r.rejected);
            let want: usize = t.rows.iter().map(|row| if row.over == spec::Over::MonteCarlo { 1 } else { t.corners.len() }).sum();
            assert_eq!(r.grades.len(), want, "{block} {which}: every row at every corner");
            for g in &r.grades {
                assert!(g.value.is_some() && g.pass, "{block} {which}: {} at {}: {:?} against {}", g.row, g.corner, g.value, g.limit);
            }
            let want: usize = t.checks.iter().filter(|c| c.applies(which == "post")).map(|c| if c.over == spec::Over::MonteCarlo { 1 } else { t.corners.len() }).sum();
            assert_eq!(r.checks.len(), want, "{block} {which}: every check at every corner");
            for c in &r.checks {
                assert!(c.pass, "{block} {which}: check {} at {}: {:?} against {:?}", c.check, c.corner, c.a, c.b);
            }
        }
        // the committed datasheet is the one these runs write
        let committed = std::fs::read_to_string(flow::repo_root().join(format!("datasheets/{block}.md"))).unwrap_or_else(|_| panic!("datasheets/{block}.md is committed (make writes it)"));
        let dir = flow::cell_dir(block);
        let fresh = std::fs::read_to_string(dir.join("datasheet.md")).unwrap();
        for r in &t.rows {
            let line = |text: &str| text.lines().find(|l| l.starts_with(&format!("| {} ", r.id))).map(str::to_string);
            let (c, f) = (line(&committed), line(&fresh));
            assert!(c.is_some() && f.is_some(), "datasheets/{block}.md row {} missing: run make", r.id);
            if let Err(e) = common::same_row(&c.unwrap(), &f.unwrap()) {
                panic!("datasheets/{block}.md row {} is stale: run make ({e})", r.id);
            }
        }
        let lef = std::fs::read_to_string(dir.join(format!("{block}.lef"))).unwrap();
        assert_eq!(Some(lef), std::fs::read_to_string(flow::repo_root().join(format!("datasheets/{block}.lef"))).ok(), "datasheets/{block}.lef is stale: run make");
    }
}

#[test]
fn checker_limits_corners_and_extraction_follow_the_table() {
    for block in TEST_CELLS {
        follows_table(block);
    }
}

/// The sign-off of a fault variant of a cell, written into build/tests/.
fn signoff_of(block: &str, fault: &str) -> flow::Signoff {
    let t = flow::load_table(block).unwrap();
    let dir = scratch(&format!("{block}_{fault}"));
    flow::views(block, &dir, Some(fault)).unwrap();
    flow::signoff(&kit(), &t, &dir, false).unwrap()
}

#[test]
fn nquad_faults_fail_the_layout_check_alone() {
    for (fault, says) in [("no-dummy", "dummy missing"), ("centroid-shift", "centroids of ga"), ("no-guard-ring", "ring")] {
        let s = signoff_of("nquad", fault);
        assert!(!s.layout_check_pass, "{fault}: the layout check must fail");
        assert!(s.layout_findings.iter().any(|f| f.contains(says)), "{fault}: {:?}", s.layout_findings);
        if fault == "centroid-shift" {
            // only the centroid check can see it
            assert!(s.drc_clean() && s.lvs_match && s.lef_pass, "{fault}: {:?}", s.failures());
            assert_eq!(s.layout_findings.len(), 1, "{:?}", s.layout_findings);
        }
    }
}

/// One device two fingers short: the systematic offset row fails, and the
/// servo and the open-loop estimate agree on its sign and size.
#[test]
fn nquad_device_two_fingers_short_fails_offset_and_the_benches_agree() {
    let t = flow::load_table("nquad").unwrap();
    let mut sub = cells::nquad::Nquad::new(cells::nquad::Sizing::design()).netlist();
    let mb = sub.mos_mut("MB").unwrap();
    mb.fingers -= 2;
    let dir = scratch("nquad_mb_short");
    let p = dir.join("nquad.spice");
    std::fs::write(&p, sub.to_spice()).unwrap();
    let r = checker::check(&kit(), &t, &p, checker::Admit::KitDevices, &dir.join("sim"), flow::jobs(), None, sim::Purpose::Characterize).unwrap();
    let m = r.measured.as_ref().unwrap();
    for c in &t.corners {
        let g = r.grades.iter().find(|g| g.row == "offset_sys" && g.corner == c.name).unwrap();
        assert!(!g.pass, "{}: {:?}", c.name, g.value);
        // B is narrower: it needs more gate voltage (positive), 10 to 40 mV
        let servo = m.get(&c.name, "offset.offset_sys_v").unwrap();
        let open = m.get(&c.name, "op.offset_open_v").unwrap();
        assert!(servo > 10e-3 && servo < 40e-3, "{}: {servo}", c.name);
        let ck = r.checks.iter().find(|k| k.check == "offset_open_loop" && k.corner == c.name).unwrap();
        assert!(ck.pass, "{}: servo {servo} against open loop {open}", c.name);
    }
}

/// mim_pair's planted faults, each caught by its own gate, and the
/// just-past-limit twins: a unit 1.1 % wide is a property error, 0.9 % is
/// inside netgen's 1 % (measured against the mean of the two widths: 5.05
/// against 5.00 um is 0.995 % and matches).
#[test]
fn mim_pair_faults_fail_their_gates() {
    let s = signoff_of("mim_pair", "unit-wide");
    assert!(!s.lvs_match && s.lvs_problems.iter().any(|p| p.contains("ropert")), "unit-wide: {:?}", s.lvs_problems);
    // inside netgen's tolerance LVS matches; the layout check still sees
    // A's units larger than B's (and its centroid moved)
    let s = signoff_of("mim_pair", "unit-wide-in-tolerance");
    assert!(s.lvs_match && s.drc_clean(), "unit-wide-in-tolerance: {:?}", s.failures());
    assert!(s.layout_findings.iter().any(|f| f.contains("areas differ")), "{:?}", s.layout_findings);
    let s = signoff_of("mim_pair", "missing-unit");
    assert!(!s.lvs_match, "missing-unit: {:?}", s.lvs_problems);
    let s = signoff_of("mim_pair", "plates-one-grid-close");
    assert!(s.drc_magic > 0, "two plates 5 nm under capm.11: {:?}", s.drc_magic_rules);
    assert!(s.drc_magic_rules.keys().any(|r| r.contains("capm.11")), "{:?}", s.drc_magic_rules);
    assert!(s.lvs_match && s.layout_check_pass, "only DRC sees it: {:?}", s.failures());
    let s = signoff_of("mim_pair", "no-dummy");
    assert!(!s.layout_check_pass && s.layout_findings.iter().any(|f| f.contains("dummy missing")), "no-dummy: {:?}", s.layout_findings);
    let s = signoff_of("mim_pair", "centroid-shift");
    assert!(!s.layout_check_pass && s.layout_findings.iter().any(|f| f.contains("centroids")), "centroid-shift: {:?}", s.layout_findings);
    assert!(s.drc_clean() && s.lvs_match, "centroid-shift is clean in DRC and LVS: {:?}", s.failures());
}

/// Each test cell's Monte Carlo check, held tighter on the full 300 runs
/// (`make mc`'s count): a 30-run sigma scatters by about 13 % and its table
/// check is wide; 300 runs scatter by about 4 %, so 1.25 catches a factor
/// of 2 and an estimate built on the wrong area.
#[test]
fn mc300_sigma_agrees_with_pelgrom_on_the_kit_constants() {
    for block in TEST_CELLS {
        let (_, _, pre, _) = built(block);
        let t = flow::load_table(block).unwrap();
        let mut t300 = t.clone();
        t300.conditions.mc_runs = t300.conditions.mc_runs_full;
        for c in t.checks.iter().filter(|c| c.over == spec::Over::MonteCarlo) {
            let spec::Addr::Stat { bench, key, stat: spec::Stat::Sigma } = spec::Addr::parse(&c.a).unwrap() else { panic!("{block}: {} is not a sigma", c.a) };
            let est = pre.measured.as_ref().unwrap().get(sim::MC, &c.b).unwrap_or_else(|| panic!("{block}: no {}", c.b));
            let dir = scratch(&format!("{block}_mc300"));
            let dut = sim::Dut { netlist: flow::cell_dir(block).join(format!("{block}.spice")), subckt: t.block.subckt.clone() };
            let tt = sim::mc_corner(&t300).unwrap().clone();
            let opts = sim::RunOpts::new(dir, 1, t300.conditions.mc_runs);
            let r = sim::run_one(&kit(), &t300, &dut, &tt, &bench, &opts, sim::RunMode::default()).unwrap();
            let prefix = format!("draw.{key}.");
            let xs: Vec<f64> = r.iter().filter(|(k, _)| k.starts_with(&prefix)).map(|(_, v)| *v).collect();
            assert_eq!(xs.len() as u32, t300.conditions.mc_runs, "{block}");
            let s = spec::Stat::Sigma.of(&xs).unwrap();
            println!("{block}: 300-run sigma {s:.4e} against Pelgrom {est:.4e} (ratio {:.3})", s / est);
            assert!(s / est < 1.25 && est / s < 1.25, "{block}: 300-run sigma {s:.3e} against Pelgrom {est:.3e}");
        }
    }
}

/// hpo_pair's planted faults, each caught by its own gate; the resistor
/// 0.9 % long is inside netgen's 1 % (LVS matches) but the layout check sees
/// A's bodies longer than B's (its ratio error reads 0.8 %, past the row).
#[test]
fn hpo_pair_faults_fail_their_gates() {
    for f in ["long", "odd-width", "missing-unit"] {
        let s = signoff_of("hpo_pair", f);
        assert!(!s.lvs_match, "{f}: LVS must fail");
        assert!(s.drc_clean(), "{f}: DRC stays clean: {:?}", s.failures());
    }
    let s = signoff_of("hpo_pair", "long");
    assert!(s.lvs_problems.iter().any(|p| p.contains("ropert")), "long: a property error: {:?}", s.lvs_problems);
    let s = signoff_of("hpo_pair", "long-in-tolerance");
    assert!(s.lvs_match && s.drc_clean(), "long-in-tolerance: {:?}", s.failures());
    assert!(s.layout_findings.iter().any(|f| f.contains("areas differ")), "{:?}", s.layout_findings);
    let s = signoff_of("hpo_pair", "no-dummy");
    assert!(!s.layout_check_pass && s.layout_findings.iter().any(|f| f.contains("dummy missing")), "no-dummy: {:?}", s.layout_findings);
    let s = signoff_of("hpo_pair", "centroid-shift");
    assert!(!s.layout_check_pass && s.layout_findings.iter().any(|f| f.contains("centroids")), "centroid-shift: {:?}", s.layout_findings);
    assert!(s.drc_clean() && s.lvs_match, "centroid-shift is clean in DRC and LVS: {:?}", s.failures());
}
