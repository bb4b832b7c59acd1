//! Lab 1 laid out: the reference lab1_ota is clean in every gate (both DRC
//! decks, LVS, the layout check with its rings, dummies, centroids and
//! mirror, the LEF), meets every binding row after extraction at every
//! corner and in the Monte Carlo, and each planted layout fault fails its
//! own gate: LVS for a short or an open, the layout check for a missing
//! ring or dummy, DRC for a cut spacing, the phase margin and the
//! systematic offset after extraction for a halved Miller capacitor and a
//! short input device. Each fault has a twin just past the gate's limit (one
//! grid step, or a figure just past its row's limit) that fails too, and
//! the short, the open and the mirror check's two terms a case just inside
//! that passes every gate.

mod common;
use cells::lab1_ota::LayoutFault;
use common::*;
use std::path::PathBuf;

fn lab1() -> (PathBuf, flow::Signoff, checker::Report, checker::Report) {
    built("lab1_ota")
}

#[test]
fn reference_is_clean_in_every_gate() {
    let proof = spec::proof::Proof::begin("lab1_ota", "reference_is_clean_in_every_gate", &["layout"]);
    let (dir, s, _, _) = lab1();
    assert!(s.pass(), "{:?}", s.failures());
    assert_eq!((s.drc_klayout, s.drc_magic), (0, 0));
    // the outline the datasheet gives is the GDS's
    let (w, h) = s.size_um.expect("the sign-off reads the cell's size from its LEF");
    let (rects, _) = layout::read_rects(&dir.join("lab1_ota.gds")).unwrap();
    let b = rects.iter().find(|(l, _)| *l == kit::layers::BOUNDARY).map(|(_, r)| *r).expect("an outline");
    assert_eq!(((w * 1000.0).round() as i64, (h * 1000.0).round() as i64), (b.width(), b.height()));
    // the layout check measured what it was asked to
    let it = flow::intent("lab1_ota").unwrap();
    let rep = signoff::layout_check(&dir.join("lab1_ota.gds"), &it).unwrap();
    assert!(rep.pass, "{:?}", rep.findings);
    let f = &rep.facts;
    assert_eq!(f["pair.dummy_gates"], "4", "a one-finger dummy at both ends of both rows");
    assert_eq!(f["pair.a_gates"], f["pair.b_gates"]);
    for g in ["pair", "cc", "cs", "rz", "rs"] {
        let off: f64 = f[&format!("{g}.centroid_offset_nm")].parse().unwrap();
        assert!(off <= flow::CENTROID_TOL_NM as f64, "{g}: {off} nm");
    }
    for k in 0..it.rings.len() {
        assert_eq!(f[&format!("ring{k}.closed")], "true", "ring {k}");
    }
    // every differential pair was compared on its wiring outside the
    // matched arrays (met3 trunks at least), and the arrays were exempted
    for (a, b) in cells::lab1_ota::floorplan::MIRROR_PAIRS {
        assert!(f.contains_key(&format!("mirror.{a}/{b}.met3.area_um2")), "mirror {a}/{b}: {:?}", f.keys().filter(|k| k.starts_with("mirror")).collect::<Vec<_>>());
    }
    for g in ["pair", "cc", "cs", "rz", "rs"] {
        assert!(f.contains_key(&format!("mirror.exempt.{g}")), "{g}");
    }
    follows_table("lab1_ota");
    proof.passed();
}

/// Every cross-check of the table agrees on the graded R+C extraction (the
/// datasheet's post figures), at every corner: a figure reported after
/// layout is held to its independent bench there too. (The C-only
/// extraction beside it runs its rows' benches only.)
#[test]
fn figures_agree_with_independent_benches_after_extraction() {
    let (_, _, _, post) = lab1();
    let t = flow::load_table("lab1_ota").unwrap();
    let want: usize = t.checks.iter().map(|c| if c.over == spec::Over::MonteCarlo { 1 } else { t.corners.len() }).sum();
    assert_eq!(post.checks.len(), want, "every check at every corner");
    for c in &post.checks {
        assert!(c.pass, "check {} at {}: {:?} against {:?}", c.check, c.corner, c.a, c.b);
    }
}

/// After extraction (R+C, the graded netlist) every binding row holds at
/// every corner and in the Monte Carlo, with at least 10 % margin at its
/// worst corner (the design's goal; the datasheet's goal column says the
/// same). The C-only extraction made beside
/// it must lower the GBW and the CMFB's phase margin (its capacitance
/// alone); the R+C one need not lower the GBW: the wiring's resistance in
/// series with the nulling resistor lifts the crossing (151.5 against
/// 146.9 MHz at tt).
#[test]
fn every_binding_row_holds_after_extraction() {
    let proof = spec::proof::Proof::begin("lab1_ota", "every_binding_row_holds_after_extraction", &["post_layout"]);
    let (dir, _, pre, post) = lab1();
    let t = flow::load_table("lab1_ota").unwrap();
    assert!(post.rejected.is_none(), "{:?}", post.rejected);
    assert!(post.netlist.ends_with("lab1_ota.pex.spice"), "{}", post.netlist);
    let ds = std::fs::read_to_string(dir.join("datasheet.md")).unwrap();
    for row in t.rows.iter().filter(|r| r.kind == spec::Kind::Binding) {
        let gs: Vec<_> = post.grades.iter().filter(|g| g.row == row.id).collect();
        assert!(!gs.is_empty(), "{} not graded after extraction", row.id);
        for g in &gs {
            assert!(g.pass, "{} at {}: {:?} against {}", g.row, g.corner, g.value, g.limit);
        }
        let w = flow::datasheet::worst_grade(&t, &post, row).unwrap_or_else(|| panic!("{}: no worst figure", row.id));
        // the datasheet's goal column says what the figures say
        let line = ds.lines().find(|l| l.starts_with(&format!("| {} | binding |", row.id)) && (l.ends_with("| yes |") || l.ends_with("| no |"))).unwrap_or_else(|| panic!("{}: no goal line in the datasheet", row.id));
        assert_eq!(line.ends_with("| yes |"), w.meets_goal(), "{}: {line}", row.id);
        assert!(w.meets_goal(), "{} {:?} at {} leaves less than 10 % margin on the R+C netlist", row.id, w.grade.value, w.grade.corner);
    }
    let c_only = flow::read_report(&dir, "post_c").expect("the C-only extraction beside the graded one");
    let get = |r: &checker::Report, k: &str| r.measured.as_ref().unwrap().get("ss", k).unwrap();
    let (g0, g1) = (get(&pre, "ac_ol.gbw_hz"), get(&c_only, "ac_ol.gbw_hz"));
    assert!(g1 < 0.99 * g0, "GBW at ss {g0:e} before, {g1:e} C-only: the parasitic capacitance must lower it");
    for r in [&c_only, &post] {
        let (p0, p1) = (get(&pre, "loopgain_cm.pm_cmfb_deg"), get(r, "loopgain_cm.pm_cmfb_deg"));
        assert!(p1 < p0 - 1.0, "CMFB PM {p0} before, {p1} after");
    }
    proof.passed();
}

/// The LEF delivered beside the datasheet is this build's, names every
/// port, and reads back against the GDS's pins (met3 stubs on the bottom
/// edge) and the schematic's ports.
#[test]
fn delivered_lef_is_this_build_and_reads_back() {
    let proof = spec::proof::Proof::begin("lab1_ota", "delivered_lef_is_this_build_and_reads_back", &["lef"]);
    let (dir, _, _, _) = lab1();
    let t = flow::load_table("lab1_ota").unwrap();
    let delivered = flow::repo_root().join("datasheets/lab1_ota.lef");
    let a = std::fs::read_to_string(&delivered).expect("datasheets/lab1_ota.lef is committed (make writes it)");
    assert_eq!(a, std::fs::read_to_string(dir.join("lab1_ota.lef")).unwrap(), "datasheets/lab1_ota.lef is stale: run make");
    let r = signoff::lef_check(&delivered, &dir.join("lab1_ota.gds"), &t.block.ports).unwrap();
    assert!(r.pass, "{:?}", r.findings);
    for p in &t.block.ports {
        assert!(a.lines().any(|l| l.trim() == format!("PIN {p}")), "the LEF has no pin {p}");
    }
    proof.passed();
}

/// Every layout fault drawn into its own folder and taken through the
/// sign-off gates (no extraction), two at a time.
fn signoffs(faults: &[LayoutFault]) -> Vec<(LayoutFault, flow::Signoff)> {
    let k = kit();
    let t = flow::load_table("lab1_ota").unwrap();
    let jobs = flow::jobs().max(1);
    let mut out = vec![];
    for chunk in faults.chunks(jobs) {
        let got: Vec<(LayoutFault, flow::Signoff)> = std::thread::scope(|s| {
            let hs: Vec<_> = chunk
                .iter()
                .map(|&f| {
                    let (k, t) = (&k, &t);
                    s.spawn(move || {
                        let dir = scratch(&format!("lab1_fault_{}", f.name()));
                        flow::views("lab1_ota", &dir, Some(f.name())).unwrap();
                        (f, flow::signoff(k, t, &dir, false).unwrap())
                    })
                })
                .collect();
            hs.into_iter().map(|h| h.join().unwrap()).collect()
        });
        out.extend(got);
    }
    out
}

#[test]
fn layout_faults_fail_their_gates() {
    let proof = spec::proof::Proof::begin("lab1_ota", "layout_faults_fail_their_gates", &["fault_out_short", "fault_open", "fault_diff_spacing", "fault_guard_ring", "fault_dummy"]);
    use LayoutFault::*;
    // every layout fault of the cell but those a figure catches after
    // extraction (below): a fault added to the cell lands here unhandled
    let after_extraction = [CcHalved, CcPastLimit, PairShortTwoFingers, PairNarrow];
    let all: Vec<LayoutFault> = LayoutFault::ALL.into_iter().filter(|f| !after_extraction.contains(f)).collect();
    for (f, s) in signoffs(&all) {
        let lc = s.layout_findings.join("; ");
        match f {
            // a short: netgen fails pin matching; the layout check sees one net with two names
            OutShort | OutShortOneGrid => {
                assert!(!s.lvs_match, "{f:?}: a short between outp and outn must fail LVS");
                assert!(s.lvs_problems.iter().any(|p| p.contains("pin matching")), "{f:?}: {:?}", s.lvs_problems);
            }
            // an open: the tail splits in two
            CutWire | CutWireOneGrid => {
                assert!(!s.lvs_match, "{f:?}: an open tail must fail LVS");
                assert!(s.lvs_problems.iter().any(|p| p.contains("Number of nets")), "{f:?}: {:?}", s.lvs_problems);
            }
            // just inside: every gate passes
            OutShortInside | CutWireInside | MirrorAreaInside | MirrorCentroidInside => assert!(s.pass(), "{f:?} must pass every gate: {:?}", s.failures()),
            // one term of the mirror check, on one layer of one pair, and nothing else
            MirrorArea | MirrorCentroid => {
                let term = if f == MirrorArea { "met4 area" } else { "met4 x-centroid" };
                assert_eq!(s.layout_findings.len(), 1, "{f:?}: {lc}");
                assert!(lc.starts_with(&format!("mirror outp/outn: {term}")), "{f:?}: {lc}");
                assert!(s.drc_clean() && s.lvs_match, "{f:?}: {:?}", s.failures());
            }
            NoGuardRing | RingGapOneGrid => {
                assert!(!s.layout_check_pass, "{f:?}: the layout check must miss the pair's ring");
                assert!(lc.contains("guard ring open or missing around inn, inp"), "{f:?}: {lc}");
            }
            NoDummy | NoDummyLeft => {
                let end = if f == NoDummy { "row 1" } else { "row 0" };
                let side = if f == NoDummy { "right" } else { "left" };
                assert!(!s.layout_check_pass, "{f:?}: the layout check must miss the dummy");
                assert!(lc.contains(&format!("pair: {end}")) && lc.contains(&format!("dummy missing at the {side} end")), "{f:?}: {lc}");
                // that dummy alone: the other rows and ends are whole
                assert_eq!(s.layout_findings.iter().filter(|x| x.contains("dummy missing")).count(), 1, "{f:?}: {lc}");
            }
            DiffSpacingOneGrid => {
                assert!(s.drc_klayout_rules.contains_key("difftap.3"), "{:?}", s.drc_klayout_rules);
                assert!(s.drc_magic_rules.keys().any(|r| r.contains("diff/tap.3")), "{:?}", s.drc_magic_rules);
                assert_eq!(s.drc_klayout_rules.len(), 1, "the cut spacing alone: {:?}", s.drc_klayout_rules);
                assert!(s.lvs_match && s.layout_check_pass, "{:?}", s.failures());
            }
            f => panic!("{f:?} has no gate in this test: add it here or to the faults graded after extraction"),
        }
    }
    proof.passed();
}

/// The faults a figure catches: the layout drawn with the fault, extracted,
/// and graded on its row alone at every corner of the table.
fn graded_after_extraction(f: LayoutFault, row: &str) -> checker::Report {
    let k = kit();
    let mut t = flow::load_table("lab1_ota").unwrap();
    let dir = scratch(&format!("lab1_fault_{}", f.name()));
    flow::views("lab1_ota", &dir, Some(f.name())).unwrap();
    let pex = signoff::extract_pex(&k, &dir.join("lab1_ota.gds"), "lab1_ota", &t.block.ports, signoff::PexMode::C, &dir.join("pex")).unwrap();
    t.rows.retain(|r| r.id == row);
    t.checks.clear();
    t.estimates.clear();
    checker::check(&k, &t, &pex, checker::Admit::Extracted, &dir.join("sim"), flow::jobs(), Some(2), sim::Purpose::Grade).unwrap()
}

fn row_fails_everywhere(r: &checker::Report, row: &str, corners: usize) -> Vec<f64> {
    let gs: Vec<_> = r.grades.iter().filter(|g| g.row == row).collect();
    assert_eq!(gs.len(), corners, "{row}: {gs:?}");
    assert!(gs.iter().all(|g| !g.pass && g.value.is_some()), "{row} must fail at every corner: {gs:?}");
    gs.iter().map(|g| g.value.unwrap()).collect()
}

#[test]
fn miller_capacitor_halved_in_the_layout_fails_the_phase_margin() {
    let proof = spec::proof::Proof::begin("lab1_ota", "miller_capacitor_halved_in_the_layout_fails_the_phase_margin", &["fault_cc_halved"]);
    let n = flow::load_table("lab1_ota").unwrap().corners.len();
    let half = row_fails_everywhere(&graded_after_extraction(LayoutFault::CcHalved, "pm"), "pm", n);
    // the twin: 77 % of the capacitor, just past the limit
    let twin = row_fails_everywhere(&graded_after_extraction(LayoutFault::CcPastLimit, "pm"), "pm", n);
    for (h, w) in half.iter().zip(&twin) {
        assert!(*h < *w && *w > 55.0 && *w < 60.0, "pm halved {h}, at 77 % {w}: the twin stands just under 60 deg");
    }
    proof.passed();
}

#[test]
fn input_device_short_in_the_layout_fails_the_systematic_offset() {
    let proof = spec::proof::Proof::begin("lab1_ota", "input_device_short_in_the_layout_fails_the_systematic_offset", &["fault_pair_short"]);
    let n = flow::load_table("lab1_ota").unwrap().corners.len();
    let short = row_fails_everywhere(&graded_after_extraction(LayoutFault::PairShortTwoFingers, "offset_sys"), "offset_sys", n);
    let narrow = row_fails_everywhere(&graded_after_extraction(LayoutFault::PairNarrow, "offset_sys"), "offset_sys", n);
    let h = cells::lab1_ota::Sizing::design().hand();
    // two fingers of sixteen: the hand's ln(16/14) at tt, within 20 %
    assert!((short[0].abs() / h.offset_two_short_tt.abs() - 1.0).abs() < 0.2, "{:e} against {:e}", short[0], h.offset_two_short_tt);
    for (s, w) in short.iter().zip(&narrow) {
        assert!(w.abs() > 0.5e-3 && w.abs() < 1.5e-3 && w.abs() < s.abs() / 5.0, "two fingers short {s:e}, 1.2 % narrow {w:e}");
    }
    proof.passed();
}
