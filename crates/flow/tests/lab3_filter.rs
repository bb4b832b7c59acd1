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

#[derive(Debug, serde::Deserialize)]
#[serde(deny_unknown_fields)]
struct Case {
    file: String,
    what: String,
    rows: Vec<String>,
    #[serde(default)]
    corners: Vec<String>,
    expect: String,
    #[serde(default)]
    worst_only: bool,
    #[serde(default)]
    near: Option<f64>,
    #[serde(default)]
    sign: Option<i32>,
}

#[derive(Debug, serde::Deserialize)]
#[serde(deny_unknown_fields)]
struct Manifest {
    case: Vec<Case>,
}

/// The cases of tests/cases/lab3_filter: each cut-off row just past its
/// limit on each side at its worst corner, and a wiring fault of one
/// array; each patch applied to a copy of the generator's filter and
/// graded on the rows it names. A miss must be listed in
/// tests/cases/misses.toml, and a listed case that meets its expectation
/// fails this test.
#[test]
fn every_lab3_filter_case_gets_its_grade() {
    let proof = spec::proof::Proof::begin("lab3_filter", "every_lab3_filter_case_gets_its_grade", &["cases"]);
    let dir = flow::repo_root().join("tests/cases/lab3_filter");
    let m: Manifest = toml::from_str(&std::fs::read_to_string(dir.join("manifest.toml")).unwrap()).unwrap();
    let t = flow::load_table("lab3_filter").unwrap();
    let reference = dir.join("reference.spice");
    assert_eq!(std::fs::read_to_string(&reference).unwrap(), f::spice(), "tests/cases/lab3_filter/reference.spice is not the generator's filter: copy build/lab3_filter/lab3_filter.spice there (and check the patches still apply)");
    let mut files: Vec<String> = std::fs::read_dir(&dir).unwrap().map(|e| e.unwrap().file_name().to_string_lossy().into_owned()).filter(|f| f != "manifest.toml" && f != "reference.spice").collect();
    files.sort();
    let mut named: Vec<String> = m.case.iter().map(|c| c.file.clone()).collect();
    named.sort();
    assert_eq!(files, named, "the folder's patches and the manifest's cases");
    for row in t.rows.iter().filter(|r| r.kind == spec::Kind::Binding && r.built()) {
        for sign in [1, -1] {
            assert!(m.case.iter().any(|c| c.rows.contains(&row.id) && c.sign == Some(sign) && c.near.is_some()), "no case just past {} on the {} side", row.id, if sign > 0 { "upper" } else { "lower" });
        }
    }
    let misses = spec::misses::load(&flow::repo_root()).unwrap();
    let listed = |f: &str| misses.iter().any(|x| x.case.as_deref() == Some(&format!("lab3_filter/{f}")));
    let kit = kit();
    let mut cost = (0usize, 0.0f64);
    let mut out = vec![];
    for c in &m.case {
        let work = scratch(&format!("lab3_filter_cases/{}", c.file.replace('.', "_")));
        let text = std::fs::read_to_string(dir.join(&c.file)).unwrap();
        assert!(text.starts_with("# DELIBERATE TEST BUG"), "{}: its first line says it is a deliberate test bug", c.file);
        let net = work.join("lab3_filter.spice");
        std::fs::copy(&reference, &net).unwrap();
        let r = std::process::Command::new("patch").arg("-s").arg("-i").arg(dir.join(&c.file)).arg(&net).output().expect("patch runs");
        assert!(r.status.success(), "{} does not apply: {}", c.file, String::from_utf8_lossy(&r.stderr));
        assert_ne!(std::fs::read(&net).unwrap(), std::fs::read(&reference).unwrap(), "{} left the netlist unchanged", c.file);
        let mut ct = t.clone();
        ct.rows.retain(|r| c.rows.contains(&r.id));
        assert_eq!(ct.rows.len(), c.rows.len(), "{}: a row not in the table", c.file);
        if !c.corners.is_empty() {
            ct.corners.retain(|x| c.corners.contains(&x.name));
        }
        ct.checks.clear();
        ct.estimates.clear();
        ct.block.shown.clear();
        let (rep, st) = checker::check_run(&kit, &ct, &net, checker::Admit::KitDevices, &work.join("run"), 2, Some(0), sim::Purpose::Grade).unwrap();
        if let Some(st) = st {
            cost.0 += st.processes;
            cost.1 += st.ngspice_cpu_s;
        }
        let mut miss = vec![];
        if let Some(why) = &rep.rejected {
            miss.push(format!("refused: {why}"));
        }
        for id in &c.rows {
            let gs: Vec<&spec::Grade> = rep.grades.iter().filter(|g| &g.row == id).collect();
            if gs.len() != ct.corners.len() || gs.iter().any(|g| g.value.is_none()) {
                miss.push(format!("{id}: not measured everywhere"));
                continue;
            }
            let worst = gs.iter().min_by(|a, b| a.margin.unwrap().total_cmp(&b.margin.unwrap())).unwrap();
            assert_eq!(c.expect, "fail", "{}: expect is fail", c.file);
            let ok = if c.worst_only { !worst.pass } else { gs.iter().all(|g| !g.pass) };
            if !ok {
                miss.push(format!("{id}: {}", gs.iter().map(|g| format!("{} {:.5} {}", g.corner, g.value.unwrap(), if g.pass { "pass" } else { "FAIL" })).collect::<Vec<_>>().join(", ")));
            }
            let row = ct.row(id).unwrap();
            if let Some(near) = c.near {
                let v = worst.value.unwrap();
                if (v - row.limit).abs() > near {
                    miss.push(format!("{id}: its worst figure {v} is not within {near} of the limit {}", row.limit));
                }
            }
            if let Some(sign) = c.sign {
                let v = rep.measured.as_ref().and_then(|m| m.get(&worst.corner, &row.figure()));
                if !v.is_some_and(|v| v.signum() == sign as f64) {
                    miss.push(format!("{id}: the worst corner's figure {v:?} is not of sign {sign}"));
                }
            }
        }
        let figs: Vec<String> = rep.grades.iter().map(|g| format!("{} {} {}", g.row, g.corner, g.value.map(|v| format!("{v:.4}")).unwrap_or("n/a".into()))).collect();
        println!("{} ({}): {} -> {}", c.file, c.what, figs.join(", "), if miss.is_empty() { "as expected" } else { "MISS" });
        out.push((c.file.clone(), miss));
    }
    println!("lab3_filter cases: {} cases, {} ngspice processes, {:.1} core-s of ngspice", m.case.len(), cost.0, cost.1);
    for (f, miss) in &out {
        match (miss.is_empty(), listed(f)) {
            (false, false) => panic!("lab3_filter/{f} misses its expectation and is not in tests/cases/misses.toml: {}", miss.join("; ")),
            (true, true) => panic!("lab3_filter/{f} is listed as a known miss but meets its expectation: take it off the list"),
            _ => {}
        }
    }
    proof.passed();
}
