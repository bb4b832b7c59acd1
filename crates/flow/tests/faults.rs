//! Planted faults: each must be caught by its gate, and only the reference
//! passes. A fault variant is written by the generator into build/tests/.

mod common;
use cells::ota5t::{LayoutFault, NetlistFault, Ota5t, Sizing};
use common::*;

fn signoff_of(fault: LayoutFault, name: &str) -> flow::Signoff {
    let k = kit();
    let t = flow::load_table("ota5t").unwrap();
    let dir = scratch(&format!("fault_{name}"));
    flow::views("ota5t", &dir, Some(fault)).unwrap();
    flow::signoff(&k, &t, &dir, false).unwrap()
}

#[test]
fn met1_short_between_pair_drains_fails_lvs() {
    let s = signoff_of(LayoutFault::DrainShort, "drain_short");
    assert!(!s.lvs_match, "a short between x and out must fail LVS");
}

#[test]
fn narrow_finger_past_netgen_tolerance_fails_lvs() {
    let s = signoff_of(LayoutFault::WidthOff, "width_off");
    assert!(!s.lvs_match, "a finger narrower than netgen's 1% tolerance must fail LVS");
}

#[test]
fn diffusion_spacing_cut_fails_drc() {
    let s = signoff_of(LayoutFault::DiffSpacingCut, "diff_spacing_cut");
    assert!(s.drc_klayout > 0, "KLayout must flag the cut diffusion spacing");
    assert!(s.drc_klayout_rules.keys().any(|r| r.contains("difftap.3")), "{:?}", s.drc_klayout_rules);
}

#[test]
fn diffusion_spacing_one_grid_under_fails_drc() {
    let s = signoff_of(LayoutFault::DiffSpacingOneGrid, "diff_spacing_one_grid");
    assert!(s.drc_klayout > 0, "one 5 nm grid step under difftap.3 must fail: {:?}", s.drc_klayout_rules);
}

#[test]
fn removed_guard_ring_fails_layout_check() {
    let s = signoff_of(LayoutFault::NoGuardRing, "no_guard_ring");
    assert!(!s.layout_check_pass, "the layout check must miss the p+ ring");
    assert!(s.layout_findings.iter().any(|f| f.contains("ring")), "{:?}", s.layout_findings);
}

#[test]
fn removed_dummy_fails_layout_check() {
    let s = signoff_of(LayoutFault::NoDummy, "no_dummy");
    assert!(!s.layout_check_pass, "the layout check must miss the dummy");
    assert!(s.layout_findings.iter().any(|f| f.contains("dummy")), "{:?}", s.layout_findings);
}

/// One input device two fingers short (schematic): the systematic offset
/// row fails; the checker grades it as a student netlist.
#[test]
fn pair_two_fingers_short_fails_systematic_offset() {
    let k = kit();
    let t = flow::load_table("ota5t").unwrap();
    let dir = scratch("fault_pair_short");
    let sub = Ota5t::new(Sizing::design()).netlist_with(NetlistFault::PairShortTwoFingers);
    let p = dir.join("ota5t.spice");
    std::fs::write(&p, sub.to_spice()).unwrap();
    let r = checker::check(&k, &t, &p, checker::Admit::KitDevices, &dir.join("sim"), flow::jobs(), Some(t.conditions.mc_runs)).unwrap();
    assert!(!r.pass());
    let off: Vec<_> = r.grades.iter().filter(|g| g.row == "offset_sys").collect();
    assert!(off.iter().any(|g| !g.pass), "offset_sys must fail: {off:?}");
}

/// LVS's width tolerance is a limit too: the schematic's M1 half a percent
/// off still matches, one and a half percent off is a property error
/// (netgen compares merged widths with a 1% tolerance).
#[test]
fn lvs_width_within_tolerance_matches_just_past_fails() {
    let k = kit();
    let (dir, _, _, _) = reference();
    let work = scratch("lvs_tolerance");
    let lay = signoff::extract_lvs(&k, &dir.join("ota5t.gds"), "ota5t", &work.join("ext")).unwrap();
    for (scale, want) in [(1.005, true), (1.015, false)] {
        let mut sub = Ota5t::new(Sizing::design()).netlist();
        let m1 = sub.mos_mut("M1").unwrap();
        m1.w_um *= scale;
        let sch = work.join(format!("sch_{scale}.spice"));
        std::fs::write(&sch, sub.to_spice()).unwrap();
        let r = signoff::lvs(&k, &lay, &sch, "ota5t", &work.join(format!("lvs_{scale}"))).unwrap();
        assert_eq!(r.matched, want, "M1 width x{scale}: {:?}", r.problems);
    }
}
