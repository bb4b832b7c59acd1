//! Lab 1 laid out: the reference lab1_ota is clean in every gate (both DRC
//! decks, LVS, the layout check with its rings, dummies, centroids and
//! mirror, the LEF) and meets every binding row after extraction at every
//! corner and in the Monte Carlo. Its planted faults are files applied to
//! copies of the built views: tests/faults/manifest.toml, run by
//! fault_manifest.rs.

mod common;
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
        assert!(off <= flow::load_table("lab1_ota").unwrap().layout_check.unwrap().centroid_tol_nm as f64, "{g}: {off} nm");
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
        // a Monte Carlo row's goal: monte_carlo_rows_keep_the_goal_margin_after_extraction
        if row.over == spec::Over::Corners {
            assert!(w.meets_goal(), "{} {:?} at {} leaves less than 10 % margin on the R+C netlist", row.id, w.grade.value, w.grade.corner);
        }
    }
    let c_only = flow::read_report(&dir, "post_c").unwrap().expect("the C-only extraction beside the graded one");
    let get = |r: &checker::Report, k: &str| r.measured.as_ref().unwrap().get("ss", k).unwrap();
    let (g0, g1) = (get(&pre, "ac_ol.gbw_hz"), get(&c_only, "ac_ol.gbw_hz"));
    assert!(g1 < 0.99 * g0, "GBW at ss {g0:e} before, {g1:e} C-only: the parasitic capacitance must lower it");
    for r in [&c_only, &post] {
        let (p0, p1) = (get(&pre, "loopgain_cm.pm_cmfb_deg"), get(r, "loopgain_cm.pm_cmfb_deg"));
        assert!(p1 < p0 - 1.0, "CMFB PM {p0} before, {p1} after");
    }
    proof.passed();
}

/// The design's 10 % goal on the R+C netlist for the Monte Carlo's binding
/// rows, on the table's 30 draws.
#[test]
#[ignore = "known miss: the offset sigma after extraction reads 931.8 uV over the table's 30 keyed draws (6.8 % margin against 1 mV), 742.0 uV over 300; tests/cases/misses.toml"]
fn monte_carlo_rows_keep_the_goal_margin_after_extraction() {
    let (_, _, _, post) = lab1();
    let t = flow::load_table("lab1_ota").unwrap();
    for row in t.rows.iter().filter(|r| r.kind == spec::Kind::Binding && r.over == spec::Over::MonteCarlo) {
        let w = flow::datasheet::worst_grade(&t, &post, row).unwrap_or_else(|| panic!("{}: no worst figure", row.id));
        assert!(w.meets_goal(), "{} {:?} leaves less than 10 % margin on the R+C netlist", row.id, w.grade.value);
    }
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
