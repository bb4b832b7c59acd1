//! The placement layer's test cells (nquad, and the passive pairs): each
//! through every gate, its figures against the kit's formulas and Pelgrom,
//! (their planted faults: tests/faults/manifest.toml, fault_manifest.rs).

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
        // a fresh render of these runs, every table line
        let fresh = flow::datasheet_in(&t, &dir).unwrap();
        match common::same_tables(&committed, &fresh) {
            Ok(n) => assert!(n > 10, "{block}: {n} table lines"),
            Err(e) => panic!("datasheets/{block}.md is stale: run make ({e})"),
        }
        for r in &t.rows {
            assert!(committed.lines().any(|l| l.starts_with(&format!("| {} ", r.id))), "datasheets/{block}.md row {} missing: run make", r.id);
        }
        assert!(common::each_table_line_past_tolerance_fails(&committed, &fresh) >= 5, "{block}");
        // the run lines: present and in form, not compared for value (another run)
        if let Err(e) = common::same_runs(&committed, &fresh) {
            panic!("datasheets/{block}.md: {e}: run make");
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
