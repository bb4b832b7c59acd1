//! For every row of every spec table: a figure at the limit passes and one
//! just past it fails, on each side (min and max), through the same grading
//! the checker uses. No kit needed.

use checker::{grade, MC_CORNER};
use sim::Measured;
use spec::{Over, Sense};

fn measured_with(t: &spec::SpecTable, row: &spec::SpecRow, v: f64) -> Measured {
    let mut m = Measured::default();
    match row.over {
        Over::Corners => {
            for c in &t.corners {
                m.corners.entry(c.name.clone()).or_default().insert(row.figure(), v);
            }
        }
        Over::MonteCarlo => {
            m.mc.insert(row.figure(), v);
        }
    }
    m
}

#[test]
fn every_row_passes_at_its_limit_and_fails_just_past_it() {
    let tables = flow::unmet::tables().unwrap();
    assert!(tables.len() >= 2, "expected the spine and lab 1 tables");
    let mut sides = (0, 0);
    for t in &tables {
        for row in &t.rows {
            let eps = row.limit.abs().max(1e-30) * 1e-6;
            let past = match row.sense {
                Sense::Min => {
                    sides.0 += 1;
                    row.limit - eps
                }
                Sense::Max => {
                    sides.1 += 1;
                    row.limit + eps
                }
            };
            for (v, want) in [(row.limit, true), (past, false)] {
                let g = grade(t, &measured_with(t, row, v));
                let mine: Vec<_> = g.iter().filter(|g| g.row == row.id).collect();
                assert!(!mine.is_empty());
                for gr in mine {
                    assert_eq!(gr.pass, want, "{}:{} at {} = {v}: pass={}", t.block.name, row.id, gr.corner, gr.pass);
                    if row.over == Over::MonteCarlo {
                        assert_eq!(gr.corner, MC_CORNER);
                    }
                }
            }
        }
    }
    assert!(sides.0 > 0 && sides.1 > 0, "both min and max rows exercised");
}

#[test]
fn a_missing_figure_fails_its_row() {
    let t = flow::load_table("ota5t").unwrap();
    let g = grade(&t, &Measured::default());
    assert!(g.iter().all(|g| !g.pass));
}

#[test]
fn lab1_table_holds_every_brief_row_and_none_is_unmet_after_layout() {
    let t = flow::load_table("lab1_ota").unwrap();
    for (id, limit) in [("dc_gain", 60.0), ("gbw", 80e6), ("pm", 60.0), ("pm_cmfb", 45.0), ("offset_sigma", 1e-3), ("idd", 1.2e-3)] {
        let r = t.row(id).unwrap_or_else(|| panic!("lab 1 lacks {id}"));
        assert_eq!(r.kind, spec::Kind::Binding);
        assert_eq!(r.brief, Some(limit));
    }
    for id in ["noise", "slew", "cmrr", "psrr"] {
        assert_eq!(t.row(id).unwrap().kind, spec::Kind::Stretch, "{id}");
    }
    // laid out and met after extraction (make test builds it first): the
    // list holds none of its rows, and would hold one the build missed
    assert_eq!(t.block.stage, spec::Stage::Gated);
    let dir = flow::cell_dir("lab1_ota");
    let reports: Vec<checker::Report> = ["pre", "post"].iter().filter_map(|w| flow::read_report(&dir, w)).collect();
    assert_eq!(reports.len(), 2, "build lab1_ota first (make test does)");
    let unmet = flow::unmet::of_block(&t, &reports);
    assert!(unmet.is_empty(), "{:?}", unmet.iter().map(|u| &u.row).collect::<Vec<_>>());
    assert!(!flow::unmet::list().unwrap().iter().any(|u| u.block == "lab1_ota"));
    // one post-layout figure past its limit puts its row back
    let mut post = reports[1].clone();
    let g = post.grades.iter_mut().find(|g| g.row == "pm" && g.corner == "ss").unwrap();
    g.pass = false;
    let back = flow::unmet::of_block(&t, &[reports[0].clone(), post]);
    assert_eq!(back.iter().map(|u| u.row.as_str()).collect::<Vec<_>>(), ["pm"]);
}

/// A block with a generator is past planning (its reference is graded in
/// CI), a laid-out one is gated (its misses before or after layout fail
/// CI), and a table past planning names a generator.
#[test]
fn generated_blocks_are_graded_and_laid_out_ones_gated() {
    for t in flow::unmet::tables().unwrap() {
        let has = flow::CELLS.contains(&t.block.name.as_str());
        assert_eq!(has, t.block.stage != spec::Stage::Planned, "{}", t.block.name);
        let laid = flow::LAID_OUT.contains(&t.block.name.as_str());
        assert_eq!(laid, t.block.stage == spec::Stage::Gated, "{}", t.block.name);
    }
}

/// The hand calculation that sizes ota5t designs to the table's limits and
/// conditions, not to numbers of its own.
#[test]
fn sizing_targets_are_the_table_values() {
    use cells::ota5t::sizing::hand;
    let t = flow::load_table("ota5t").unwrap();
    let lim = |id: &str| t.row(id).unwrap_or_else(|| panic!("row {id}")).limit;
    assert_eq!(hand::GBW_MIN, lim("gbw"));
    assert_eq!(hand::GAIN_MIN_DB, lim("dc_gain"));
    assert_eq!(hand::PM_MIN, lim("pm"));
    assert_eq!(hand::OFFSET_MAX, lim("offset_sys"));
    assert_eq!(hand::SIGMA_MAX, lim("offset_sigma"));
    assert_eq!(hand::IDD_MAX, lim("idd"));
    assert_eq!(hand::CLOAD, t.conditions.cload);
    assert_eq!(hand::VCM, t.conditions.vcm);
    assert_eq!(hand::VDD_SS, t.corner("ss").unwrap().vdd);
    assert_eq!(cells::ota5t::Sizing::design().ibias, t.conditions.ibias);
}

/// The generator's subcircuit has the table's ports, in the table's order
/// (the LEF check holds the LEF's pins against the same list).
#[test]
fn generated_ports_are_the_table_ports() {
    let t = flow::load_table("ota5t").unwrap();
    let sub = cells::ota5t::Ota5t::new(cells::ota5t::Sizing::design()).netlist();
    assert_eq!(sub.name, t.block.subckt);
    assert_eq!(sub.ports, t.block.ports);
}

/// `make` builds every block with a generator and delivers the LEF of every
/// laid-out one: the Makefile's lists are the flow's.
#[test]
fn makefile_lists_every_block() {
    let mk = std::fs::read_to_string(flow::repo_root().join("Makefile")).unwrap();
    let list = |var: &str| -> Vec<String> {
        let l = mk.lines().find(|l| l.starts_with(&format!("{var} :="))).unwrap_or_else(|| panic!("Makefile has no {var}"));
        l.split(":=").nth(1).unwrap().split_whitespace().map(str::to_string).collect()
    };
    assert_eq!(list("BLOCKS"), flow::CELLS, "Makefile BLOCKS");
    assert_eq!(list("LAID_OUT"), flow::LAID_OUT, "Makefile LAID_OUT");
}
