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

fn fig(r: &checker::Report, corner: &str, f: &str) -> f64 {
    let m = r.measured.as_ref().unwrap();
    *m.corners.get(corner).and_then(|c| c.get(f)).unwrap_or_else(|| panic!("{f} at {corner} missing"))
}

fn xc(r: &checker::Report, corner: &str, f: &str) -> f64 {
    let m = r.measured.as_ref().unwrap();
    *m.crosscheck.get(corner).and_then(|c| c.get(f)).unwrap_or_else(|| panic!("cross-check {f} at {corner} missing"))
}

/// Each figure against an independent bench, at every corner, tight enough
/// to catch a factor of 2, a swapped sense, or min for max.
#[test]
fn figures_agree_with_independent_benches() {
    let (_, _, pre, post) = reference();
    let t = flow::load_table("ota5t").unwrap();
    for r in [&pre, &post] {
        for c in &t.corners {
            let c = c.name.as_str();
            // GBW from AC against the small-step settling time constant
            let (a, b) = (fig(r, c, "gbw_hz"), xc(r, c, "gbw_step_hz"));
            assert!((a / b - 1.0).abs() < 0.3, "{c}: GBW AC {a:.3e} vs step {b:.3e}");
            // DC gain from AC against the slope of a DC transfer sweep
            let (a, b) = (fig(r, c, "dc_gain_db"), xc(r, c, "dc_gain_sweep_db"));
            assert!((a - b).abs() < 1.5, "{c}: gain AC {a:.2} vs sweep {b:.2} dB");
            // supply current from the op point against the transient average
            let (a, b) = (fig(r, c, "idd_a"), xc(r, c, "idd_tran_a"));
            assert!((a / b - 1.0).abs() < 0.05, "{c}: idd op {a:.3e} vs tran {b:.3e}");
            // phase margin from the loop-gain probe against the open-loop phase
            let (a, b) = (fig(r, c, "pm_deg"), xc(r, c, "pm_ol_deg"));
            assert!((a - b).abs() < 5.0, "{c}: PM probe {a:.1} vs open loop {b:.1} deg");
        }
    }
    // Offset sigma from the Monte Carlo against the Pelgrom estimate from the
    // kit's A_VT, the device areas and the schematic's op point. Mismatch is
    // a device property: layout does not move it, so the post-layout Monte
    // Carlo (whose extracted devices Magic names anew) is held against the
    // same estimate.
    // A 30-run sigma scatters by about 13 % (one sigma) around the truth,
    // hence the wide bound; the full 300-run Monte Carlo is held tighter.
    let p = xc(&pre, "tt", "offset_sigma_pelgrom_v");
    for r in [&pre, &post] {
        let s = r.measured.as_ref().unwrap().mc["offset_sigma_v"];
        assert!(s / p < 1.6 && p / s < 1.6, "offset sigma MC {s:.3e} vs Pelgrom {p:.3e}");
    }
    let t300 = {
        let mut t = t.clone();
        t.conditions.mc_runs = t.conditions.mc_runs_full;
        t
    };
    let dir = scratch("mc300");
    let dut = sim::Dut { netlist: flow::cell_dir("ota5t").join("ota5t.spice"), subckt: "ota5t".into() };
    let tt = sim::mc_corner(&t300).unwrap().clone();
    let opts = sim::RunOpts::new(dir.clone(), 1, t300.conditions.mc_runs);
    let r = sim::run_one(&kit(), &t300, &dut, &tt, sim::bench::Bench::Mc, &opts, sim::RunMode::default()).unwrap();
    let xs: Vec<f64> = r.iter().filter(|(k, _)| k.starts_with("mc.")).map(|(_, v)| *v).collect();
    assert_eq!(xs.len() as u32, t300.conditions.mc_runs);
    let (_, s300) = sim::parse::mean_sigma(&xs).unwrap();
    assert!(s300 / p < 1.25 && p / s300 < 1.25, "300-run offset sigma {s300:.3e} vs Pelgrom {p:.3e}");
}

#[test]
fn checker_limits_corners_and_extraction_follow_the_table() {
    let (_, s, pre, post) = reference();
    let t = flow::load_table("ota5t").unwrap();
    for r in [&pre, &post] {
        for g in &r.grades {
            let row = t.row(&g.row).expect("a graded row is in the table");
            assert_eq!(g.limit, row.limit, "{}", g.row);
            assert_eq!(g.binding, row.kind == spec::Kind::Binding, "{}", g.row);
        }
        let m = r.measured.as_ref().unwrap();
        let names: Vec<&String> = m.corners.keys().collect();
        let mut want: Vec<&String> = t.corners.iter().map(|c| &c.name).collect();
        want.sort();
        assert_eq!(names, want);
        // the PVT the benches actually ran is the table's
        for c in &t.corners {
            let used = m.conditions.get(&c.name).unwrap_or_else(|| panic!("no conditions recorded for {}", c.name));
            assert_eq!(used, c, "corner {} ran at other conditions than the table's", c.name);
        }
        assert_eq!(m.mc_runs, t.conditions.mc_runs, "Monte Carlo run count");
        assert_eq!(m.mc_seed, t.conditions.mc_seed, "Monte Carlo seed");
    }
    let x = t.extraction.as_ref().unwrap();
    assert_eq!(s.pex_mode, x.mode);
    assert_eq!(s.pex_cthresh, x.cthresh);
    let post_corners: Vec<&String> = post.measured.as_ref().unwrap().corners.keys().collect();
    let mut want: Vec<&String> = x.corners.iter().collect();
    want.sort();
    assert_eq!(post_corners, want, "post-layout corners are the table's extraction corners");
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
    // same figures, row by row (a stale datasheet fails here).
    let committed = std::fs::read_to_string(flow::repo_root().join("datasheets/ota5t.md")).expect("datasheets/ota5t.md is committed (make writes it)");
    let fresh = flow::datasheet::render(&t, flow::read_report(&dir, "pre").as_ref(), flow::read_report(&dir, "post").as_ref(), flow::read_signoff(&dir).as_ref());
    for r in &t.rows {
        let line = |text: &str| text.lines().find(|l| l.starts_with(&format!("| {} ", r.id))).map(str::to_string);
        assert_eq!(line(&committed), line(&fresh), "datasheets/ota5t.md row {} is stale: run make", r.id);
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
