//! The placement layer's test cells (nquad, and the passive pairs): each
//! through every gate, its figures against the kit's formulas and Pelgrom,
//! and each planted fault caught by its own gate.

mod common;
use common::*;

/// The test cells `make` builds through every gate.
const TEST_CELLS: [&str; 2] = ["nquad", "mim_pair"];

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
            assert_eq!(line(&committed), line(&fresh), "datasheets/{block}.md row {} is stale: run make", r.id);
        }
        let lef = std::fs::read_to_string(dir.join(format!("{block}.lef"))).unwrap();
        assert_eq!(Some(lef), std::fs::read_to_string(flow::repo_root().join(format!("datasheets/{block}.lef"))).ok(), "datasheets/{block}.lef is stale: run make");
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
