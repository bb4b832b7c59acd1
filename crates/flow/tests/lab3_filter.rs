//! Lab 3's array inside lab 2's filter (specs/lab3_filter.toml): the
//! filter with its eight capacitors made arrays, graded at its lowest and
//! highest setting on lab 2's cut-off row; the codes the table gives the
//! bench are the generator's; the limit is lab 2's.

mod common;
use cells::lab3_cap_array::in_filter as f;
use common::*;
use netlist::Element;
use spec::Over;

/// build/lab3_filter with its schematic and pre-layout report (`make
/// test` builds it first; a test run alone builds it here).
fn built() -> (std::path::PathBuf, checker::Report) {
    let dir = flow::cell_dir("lab3_filter");
    if !(dir.join("pre.json").is_file() && dir.join("lab3_filter.spice").is_file()) {
        flow::build(&kit(), "lab3_filter", None).unwrap();
    }
    (dir.clone(), flow::read_report(&dir, "pre").unwrap().expect("build/lab3_filter/pre.json"))
}

#[test]
fn filter_with_the_array_meets_its_cut_off_rows() {
    let proof = spec::proof::Proof::begin("lab3_filter", "filter_with_the_array_meets_its_cut_off_rows", &["reference"]);
    let (dir, r) = built();
    let t = flow::load_table("lab3_filter").unwrap();
    let p = |k: &str| t.params.get(k).unwrap_or_else(|| panic!("param {k}")).value(false);
    // the codes the bench applies are the generator's, at the sweep's ends
    let l3 = flow::load_table("lab3_cap_array").unwrap();
    let sweep = l3.sweeps["fc"].values();
    assert_eq!(p("set_lo") * p("fc_step"), sweep[0]);
    assert!((p("set_hi") * p("fc_step") - sweep[sweep.len() - 1]).abs() < 1.0);
    assert_eq!([p("code1_lo"), p("code2_lo")], f::codes(p("set_lo") as u32).map(f64::from));
    assert_eq!([p("code1_hi"), p("code2_hi")], f::codes(p("set_hi") as u32).map(f64::from));
    // lab 2's limit
    let l2 = flow::load_table("lab2_biquads").unwrap();
    for id in ["fc_err_lo", "fc_err_hi", "fc_err_mc"] {
        let want = if id.ends_with("mc") { "fc_err_mc" } else { "fc_err" };
        assert_eq!(t.row(id).unwrap().limit, l2.row(want).unwrap().limit, "{id}");
        assert_eq!(t.row(id).unwrap().sense, l2.row(want).unwrap().sense, "{id}");
    }
    // the netlist: lab 2's filter with its eight capacitors made arrays
    let sp = std::fs::read_to_string(dir.join("lab3_filter.spice")).unwrap();
    assert_eq!(sp, f::spice(), "build/lab3_filter is stale: run um build lab3_filter");
    let s = f::subckt();
    for pre in ["Q1", "I1", "Q2", "I2"] {
        for side in ["P", "N"] {
            // C<pre><bit><side>_<k>
            let of = |name: &str| name.strip_prefix(&format!("C{pre}")).is_some_and(|r| r.len() > 2 && r.as_bytes()[0].is_ascii_digit() && r[1..].starts_with(&format!("{side}_")));
            let units: u32 = s.elements.iter().map(|e| match e { Element::MimUnits { name, units, .. } if of(name) => *units, _ => 0 }).sum();
            assert_eq!(units, 511, "array {pre}{side}");
        }
    }
    assert!(!s.elements.iter().any(|e| matches!(e, Element::MimUnits { name, .. } if name.starts_with("CQ1P_") || name.starts_with("CI2N_"))), "lab 2's capacitors are gone");
    // every built row met at every corner
    assert!(r.rejected.is_none(), "{:?}", r.rejected);
    let m = r.measured.as_ref().unwrap();
    assert!(m.errors.is_empty(), "bench errors: {:#?}", m.errors);
    for row in t.rows.iter().filter(|x| x.built()) {
        assert_eq!(row.over, Over::Corners);
        for c in &t.corners {
            let g = r.grades.iter().find(|g| g.row == row.id && g.corner == c.name).unwrap_or_else(|| panic!("{} at {}", row.id, c.name));
            assert!(g.pass, "{} at {}: {:?} against {}", row.id, c.name, g.value, g.limit);
        }
    }
    // the hand figure at the lowest setting within reach of the bench
    let (hand, _) = f::hand(p("set_lo") as u32);
    let tt = m.get("tt", "ac.fc_err_lo").unwrap();
    assert!((tt - hand).abs() < 0.015, "lowest setting: sim {tt} hand {hand}");
    // the committed datasheet is this run's
    let committed = std::fs::read_to_string(flow::repo_root().join("datasheets/lab3_filter.md")).expect("datasheets/lab3_filter.md is committed (make writes it)");
    let fresh = flow::datasheet_of(&t, &dir, Some(&r), None, None).unwrap();
    if let Err(e) = common::same_tables(&committed, &fresh) {
        panic!("datasheets/lab3_filter.md is stale: run make ({e})");
    }
    proof.passed();
}
