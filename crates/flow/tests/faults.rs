//! Planted faults: each must be caught by its gate, and only the reference
//! passes. A fault variant is written by the generator into build/tests/.

mod common;
use cells::ota5t::{LayoutFault, NetlistFault, Ota5t, Sizing};
use common::*;

fn signoff_of(fault: LayoutFault, name: &str) -> flow::Signoff {
    signoff_in(fault, name).1
}

/// The fault variant's folder (its views and reports) and its sign-off.
fn signoff_in(fault: LayoutFault, name: &str) -> (std::path::PathBuf, flow::Signoff) {
    let k = kit();
    let t = flow::load_table("ota5t").unwrap();
    let dir = scratch(&format!("fault_{name}"));
    flow::views("ota5t", &dir, Some(fault.name())).unwrap();
    let s = flow::signoff(&k, &t, &dir, false).unwrap();
    (dir, s)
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

/// One A unit of the pair (A2, the right unit of M1) drawn one finger pitch
/// further right, the dummy beyond it with it: A's gate centroid lies half
/// a pitch (1.14 um) from B's. With the flow's own tolerance the layout
/// check fails on the centroid and on nothing else, while both DRC decks,
/// LVS and the LEF check pass: only the centroid check can see this fault.
///
/// Half a pitch is more than 100 times the tolerance of 10 nm, so the fault
/// alone would still fail a check whose tolerance had grown a hundredfold;
/// the tolerance is also held below what the smallest misplacement of the
/// pair moves the centroid by: one of M1's fingers one pitch off, pitch / nf
/// (285 nm).
#[test]
fn a_unit_one_finger_pitch_off_fails_the_centroid_check_only() {
    let it = flow::intent("ota5t").unwrap();
    let pair = it.pairs.iter().find(|p| p.name == "pair").expect("ota5t's intent names its pair");
    let tol = pair.centroid_tol_nm;
    let o = Ota5t::new(Sizing::design());
    let pitch = o.pair_finger_pitch_nm().unwrap();
    let (dir, s) = signoff_in(LayoutFault::CentroidShift, "centroid_shift");
    // the other gates pass
    assert_eq!(s.drc_klayout, 0, "KLayout DRC: {:?}", s.drc_klayout_rules);
    assert_eq!(s.drc_magic, 0, "Magic DRC: {:?}", s.drc_magic_rules);
    assert!(s.lvs_match, "LVS: {:?}", s.lvs_problems);
    assert!(s.lef_pass, "LEF: {:?}", s.lef_findings);
    // the layout check fails, on the centroid alone
    assert!(!s.layout_check_pass, "A's centroid half a pitch ({} nm) from B's must fail with the flow's tolerance ({tol} nm)", pitch / 2);
    assert_eq!(s.layout_findings.len(), 1, "{:?}", s.layout_findings);
    let f = &s.layout_findings[0];
    assert!(f.contains(&format!("centroids of {}", pair.a_net)) && f.contains(&format!("(tolerance {tol} nm)")), "{f}");
    // the offset the check measured is the one drawn: half a pitch
    let rep = signoff::layout_check(&dir.join("ota5t.gds"), &it).unwrap();
    assert_eq!(rep.facts["pair.centroid_offset_nm"], format!("{:.1}", pitch as f64 / 2.0), "{:?}", rep.facts);
    assert_eq!(rep.facts["pair.a_area_um2"], rep.facts["pair.b_area_um2"]);
    assert_eq!(rep.facts["pair.dummy_gates"], (2 * o.sizing.dummy.fingers).to_string());
    println!("finger pitch {pitch} nm, centroid offset {} nm, tolerance {tol} nm", rep.facts["pair.centroid_offset_nm"]);
    // the tolerance resolves one of M1's fingers one pitch off
    let one_finger = pitch as f64 / o.sizing.pair.fingers as f64;
    assert!((tol as f64) < one_finger, "the centroid tolerance {tol} nm must be below {one_finger} nm, the shift of A's centroid when one of M1's {} fingers is one pitch off", o.sizing.pair.fingers);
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
    let r = checker::check(&k, &t, &p, checker::Admit::KitDevices, &dir.join("sim"), flow::jobs(), Some(t.conditions.mc_runs), sim::Purpose::Grade).unwrap();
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
