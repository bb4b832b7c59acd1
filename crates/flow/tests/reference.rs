//! The reference ota5t passes every gate, before and after layout, and its
//! figures agree with independent benches.

mod common;
use common::*;

#[test]
fn reference_passes_every_signoff_gate() {
    let (_, s, _, _) = reference();
    assert_eq!(s.drc_klayout, 0, "KLayout DRC: {:?}", s.drc_klayout_rules);
    assert_eq!(s.drc_magic, 0, "Magic DRC: {:?}", s.drc_magic_rules);
    assert!(s.lvs_match, "LVS: {:?}", s.lvs_problems);
    assert!(s.layout_check_pass, "layout check: {:?}", s.layout_findings);
    assert!(s.lef_pass, "LEF: {:?}", s.lef_findings);
    assert!(s.pass());
}

/// The clean reference's KLayout report declares every floating-metal
/// rule of the deck (m1.x..m5.x, read from its `if FLOATING_MET` blocks)
/// with no item: the rules ran on it and found nothing (with the deck's
/// switch off they would not be in the report at all).
#[test]
fn reference_klayout_report_holds_the_floating_metal_rules() {
    let (dir, s, _, _) = reference();
    assert_eq!(s.drc_klayout, 0, "KLayout DRC: {:?}", s.drc_klayout_rules);
    let deck = std::fs::read_to_string(kit().klayout_drc_deck()).unwrap();
    let floating = signoff::klayout::floating_met_rules(&deck);
    assert_eq!(floating, ["m1.x", "m2.x", "m3.x", "m4.x", "m5.x"]);
    let p = dir.join("drc_klayout/klayout_drc-ota5t/ota5t.lyrdb");
    let rep = signoff::klayout::parse_lyrdb(&std::fs::read_to_string(&p).unwrap_or_else(|e| panic!("{}: {e}", p.display()))).unwrap();
    for f in &floating {
        assert!(rep.categories.contains(f), "{} lacks {f}", p.display());
        assert_eq!(rep.by_rule.get(f), None, "{f} has items on the reference");
    }
}

#[test]
fn reference_meets_every_binding_row_before_and_after_layout() {
    let (_, _, pre, post) = reference();
    let t = flow::load_table("ota5t").unwrap();
    for (which, r) in [("pre", &pre), ("post", &post)] {
        assert!(r.rejected.is_none(), "{which}: {:?}", r.rejected);
        // every row at every corner was graded, none silently skipped
        let want: usize = t.rows.iter().map(|row| if row.over == spec::Over::MonteCarlo { 1 } else { t.corners.len() }).sum();
        assert_eq!(r.grades.len(), want, "{which}: grades");
        for g in &r.grades {
            assert!(g.value.is_some(), "{which}: {} at {} not measured", g.row, g.corner);
            assert!(g.pass || !g.binding, "{which}: {} at {}: {:?} against {}", g.row, g.corner, g.value, g.limit);
        }
    }
}

/// Each figure against an independent bench or estimate, as the table's
/// checks say, at every corner before and after layout: tight enough to
/// catch a factor of 2, a swapped sense, or min for max. The checks name
/// their tolerance in the table; a 30-run sigma scatters by about 13 %, so
/// the Monte Carlo check is wide there and the 300-run one is held here.
#[test]
fn figures_agree_with_independent_benches() {
    let (_, _, pre, post) = reference();
    let t = flow::load_table("ota5t").unwrap();
    for (which, r) in [("pre", &pre), ("post", &post)] {
        let want: usize = t.checks.iter().map(|c| if c.over == spec::Over::MonteCarlo { 1 } else { t.corners.len() }).sum();
        assert_eq!(r.checks.len(), want, "{which}: every check at every corner");
        for c in &r.checks {
            assert!(c.pass, "{which}: check {} at {}: {:?} against {:?}", c.check, c.corner, c.a, c.b);
        }
    }
    // the tolerance of each check is one the reference passes and a factor of
    // 2 (or a sign) fails; a 30-run sigma cannot carry that (its own 2-sigma
    // scatter is +-26 %): the 300-run check below does
    for c in t.checks.iter().filter(|c| c.over == spec::Over::Corners) {
        let out = pre.checks.iter().find(|x| x.check == c.id).unwrap();
        let (a, b) = (out.a.unwrap(), out.b.unwrap());
        assert!(c.agree(a, b) && !c.agree(2.0 * a, b) && !c.agree(a, 2.0 * b) && (a == 0.0 || !c.agree(-a, b)), "check {} cannot catch a factor of 2 or a sign", c.id);
    }
    let t300 = {
        let mut t = t.clone();
        t.conditions.mc_runs = t.conditions.mc_runs_full;
        t
    };
    let p = pre.measured.as_ref().unwrap().get(sim::MC, "estimate.offset_sigma_pelgrom").unwrap();
    let dir = scratch("mc300");
    let dut = sim::Dut { netlist: flow::cell_dir("ota5t").join("ota5t.spice"), subckt: "ota5t".into() };
    let tt = sim::mc_corner(&t300).unwrap().clone();
    let opts = sim::RunOpts::new(dir.clone(), 1, t300.conditions.mc_runs);
    let r = sim::run_one(&kit(), &t300, &dut, &tt, "mc", &opts, sim::RunMode::default()).unwrap();
    let xs: Vec<f64> = r.iter().filter(|(k, _)| k.starts_with("draw.offset_v.")).map(|(_, v)| *v).collect();
    assert_eq!(xs.len() as u32, t300.conditions.mc_runs);
    let s300 = spec::Stat::Sigma.of(&xs).unwrap();
    assert!(s300 / p < 1.25 && p / s300 < 1.25, "300-run offset sigma {s300:.3e} vs Pelgrom {p:.3e}");
    assert!(2.0 * s300 / p > 1.25 && p / (0.5 * s300) > 1.25, "the 300-run bound catches a factor of 2");
}

#[test]
fn checker_limits_corners_and_extraction_follow_the_table() {
    follows_table("ota5t");
}

#[test]
fn datasheet_has_every_row_of_the_table() {
    let (dir, _, _, _) = reference();
    let t = flow::load_table("ota5t").unwrap();
    let ds = std::fs::read_to_string(dir.join("datasheet.md")).expect("um build writes build/ota5t/datasheet.md");
    for r in &t.rows {
        assert!(ds.contains(&format!("| {} ", r.id)), "datasheet lacks row {}", r.id);
    }
    // The committed datasheet is the one `make` writes from these runs: the
    // same figures in every table line (a stale datasheet fails here).
    let committed = std::fs::read_to_string(flow::repo_root().join("datasheets/ota5t.md")).expect("datasheets/ota5t.md is committed (make writes it)");
    let fresh = flow::datasheet_in(&t, &dir).unwrap();
    match common::same_tables(&committed, &fresh) {
        Ok(n) => assert!(n > 30, "{n} table lines"),
        Err(e) => panic!("datasheets/ota5t.md is stale: run make ({e})"),
    }
    assert!(common::each_table_line_past_tolerance_fails(&committed, &fresh) >= 25);
    // the run lines: present and in form, not compared for value (another run)
    if let Err(e) = common::same_runs(&committed, &fresh) {
        panic!("datasheets/ota5t.md: {e}: run make");
    }
}

/// The LEF delivered beside the datasheet is the one the generator writes.
#[test]
fn delivered_lef_is_the_generated_one() {
    let (dir, _, _, _) = reference();
    let built = std::fs::read_to_string(dir.join("ota5t.lef")).unwrap();
    let delivered = std::fs::read_to_string(flow::repo_root().join("datasheets/ota5t.lef")).expect("datasheets/ota5t.lef is committed (make writes it)");
    assert_eq!(built, delivered, "datasheets/ota5t.lef is stale: run make");
}
