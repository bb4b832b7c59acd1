//! Lab 1 grading holds for any correct fully differential OTA, not only the
//! reference: the corpus of tests/cases/lab1/ (OTAs the project designed
//! apart from lab1_ota, of other topologies, each with its two planted
//! faults; one that latches on a plain supply ramp; two whose differential
//! slew differs between its edges by design, one slower rising, one slower
//! falling, whose common mode that swings fails vocm_slew; one whose
//! common mode a large differential signal moves) is graded at every corner of
//! specs/lab1_ota.toml and in its 30-run Monte Carlo, and every case gets
//! the grade its manifest gives:
//!   - a correct design passes every binding row everywhere, and no row of
//!     it (stretch rows too) is unmeasured;
//!   - each row a case names under `fails` fails at every corner (a fault
//!     fails its row wherever it is physical), and no binding row of any
//!     case is unmeasured (a simulator's reason is never a grade);
//!   - each asymmetric design's slower edge is the manifest's, by at least
//!     its ratio, at every corner, and the slew row's figure is that edge's
//!     (the bench's min of the two, held in both orders): a slew bench that
//!     measured one edge twice (planted here) fails this test.
//! The corpus is graded as a class (`umcheck --class`): its gradebook is
//! build/tests/lab1_corpus/gradebook.csv, with the JSON beside it.

use serde::Deserialize;
use std::collections::BTreeSet;
use std::path::{Path, PathBuf};

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct Case {
    file: String,
    /// pass: every binding row passes; fail: some binding row fails
    expect: String,
    /// a design, a planted fault of one, a latching design, ...
    what: String,
    /// rows that must fail at every corner (or in the Monte Carlo)
    #[serde(default)]
    fails: Vec<String>,
    /// rows the fault may also fail (where it moves them too), by figure
    #[serde(default)]
    may_fail: Vec<String>,
    /// why, for a case that has `may_fail`
    #[serde(default)]
    note: Option<String>,
    /// the slower edge of the differential output, and by how much at least
    #[serde(default)]
    slower_edge: Option<String>,
    #[serde(default)]
    slew_ratio_min: Option<f64>,
    /// no op point of it is near vcmref, even with the DC helper: every
    /// bench but start-up reports it latched and gives no figure
    #[serde(default)]
    latched: bool,
}

#[derive(Debug, Deserialize)]
struct Manifest {
    case: Vec<Case>,
}

fn root() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).ancestors().nth(2).unwrap().to_path_buf()
}

fn corpus() -> PathBuf {
    root().join("tests/cases/lab1")
}

fn manifest() -> Vec<Case> {
    let p = corpus().join("manifest.toml");
    let text = std::fs::read_to_string(&p).unwrap_or_else(|e| panic!("{}: {e}", p.display()));
    toml::from_str::<Manifest>(&text).unwrap_or_else(|e| panic!("{}: {e}", p.display())).case
}

fn kit() -> kit::Kit {
    kit::Kit::locate().unwrap_or_else(|e| panic!("{e}"))
}

fn table() -> spec::SpecTable {
    spec::SpecTable::load(&root().join("specs/lab1_ota.toml")).unwrap()
}

fn jobs() -> usize {
    std::thread::available_parallelism().map(|n| n.get()).unwrap_or(2)
}

/// The slower edge and the ratio at every corner must be the manifest's.
fn slew_asymmetry(t: &spec::SpecTable, m: &sim::Measured, slower: &str, min: f64) -> Result<Vec<String>, String> {
    let mut seen = Vec::new();
    for c in &t.corners {
        let (Some(r), Some(f)) = (m.get(&c.name, "slew.slew_rise_vps"), m.get(&c.name, "slew.slew_fall_vps")) else {
            return Err(format!("{}: rising or falling slew not measured", c.name));
        };
        let (slow, fast) = if slower == "rise" { (r, f) } else { (f, r) };
        // the row's figure is the smaller of the two edges: the slower one's
        let s = m.get(&c.name, "slew.slew_vps").ok_or_else(|| format!("{}: slew_vps not measured", c.name))?;
        if s != slow {
            return Err(format!("{}: slew_vps {s:.4e} V/s is not the slower ({slower}) edge's {slow:.4e} V/s (rising {r:.4e}, falling {f:.4e})", c.name));
        }
        if fast / slow < min {
            return Err(format!("{}: rising {r:.4e} V/s, falling {f:.4e} V/s: the {slower} edge is not slower by {min}x", c.name));
        }
        seen.push(format!("{} rise {:.2} V/us fall {:.2} V/us ({:.2}x)", c.name, r * 1e-6, f * 1e-6, fast / slow));
    }
    Ok(seen)
}

/// Every case of the manifest, and every file of the folder in it.
#[test]
fn the_manifest_names_every_case() {
    let cases = manifest();
    let named: BTreeSet<String> = cases.iter().map(|c| c.file.clone()).collect();
    assert_eq!(named.len(), cases.len(), "a file named twice");
    for e in std::fs::read_dir(corpus()).unwrap() {
        let n = e.unwrap().file_name().to_string_lossy().to_string();
        if n != "manifest.toml" {
            assert!(named.contains(&n), "tests/cases/lab1/{n} is not in manifest.toml");
        }
    }
    for c in &cases {
        assert!(corpus().join(&c.file).is_file(), "{} is missing", c.file);
        assert!(c.expect == "pass" || c.expect == "fail", "{}: expect is pass or fail", c.file);
        assert_eq!(c.expect == "fail", !c.fails.is_empty(), "{}: a failing case names its rows, a passing one none", c.file);
        assert_eq!(c.may_fail.is_empty(), c.note.is_none(), "{}: a row that may also fail is given with its reason (`note`)", c.file);
    }
    // what the corpus must hold
    let designs: Vec<&Case> = cases.iter().filter(|c| c.what == "design").collect();
    assert!(designs.len() >= 3, "at least three correct designs of other topologies");
    for d in &designs {
        let stem = d.file.trim_end_matches(".spice");
        for (fault, row) in [("cc_half", "pm"), ("pair_short", "offset_sys")] {
            let f = cases.iter().find(|c| c.file == format!("{stem}_{fault}.spice")).unwrap_or_else(|| panic!("{stem} has no {fault} fault"));
            assert!(f.fails.iter().any(|r| r == row), "{}: must fail {row}", f.file);
        }
    }
    assert!(cases.iter().any(|c| c.what == "latches" && c.fails == ["startup"]), "a design that latches on a plain supply ramp, failing the start-up row only");
    // unequal halves that slew at unequal rates move the output common mode
    // while they slew: the one row such a design may fail is vocm_slew
    for edge in ["rise", "fall"] {
        assert!(
            cases.iter().any(|c| c.slower_edge.as_deref() == Some(edge) && c.slew_ratio_min.unwrap_or(0.0) >= 1.5 && (c.expect == "pass" || c.fails == ["vocm_slew"]) && c.may_fail.is_empty()),
            "a design correct but for its common mode during the step, whose {edge} edge is the slower by 1.5x"
        );
    }
    assert!(cases.iter().any(|c| c.what == "cm_shift" && c.fails == ["vocm_slew"] && c.may_fail.is_empty()), "a design whose common mode a large differential signal moves, failing vocm_slew only");
}

#[test]
fn every_case_gets_its_grade() {
    let proof = spec::proof::Proof::begin("lab1_ota", "every_case_gets_its_grade", &["checker"]);
    let t = table();
    let k = kit();
    let base = root().join("build/tests/lab1_corpus");
    let _ = std::fs::remove_dir_all(&base);
    let mut bad = Vec::new();
    let misses = spec::misses::load(&root()).unwrap_or_else(|e| panic!("{e:#}"));
    // a case's miss against the known misses: listed, accepted; else a failure
    let mut outcome = |file: &str, miss: Option<String>| match spec::misses::judge(&misses, &format!("lab1/{file}"), miss.as_deref()) {
        Ok(Some(reason)) => eprintln!("{file}: a known miss ({reason}): {}", miss.unwrap_or_default()),
        Ok(None) => {}
        Err(e) => bad.push(e),
    };
    // graded as course staff grade a class (umcheck --class): one gradebook
    // of the whole corpus (build/tests/lab1_corpus/gradebook.csv and .json),
    // each case as umcheck grades it (the full count for a figure near its
    // limit), its report read back from the gradebook's JSON
    let gb = checker::gradebook::Setup {
        kit: &k,
        table_path: root().join("specs/lab1_ota.toml"),
        table: &t,
        how: checker::Admit::KitDevices,
        mc: checker::McPlan::grade(),
        jobs: jobs(),
        state: base.join("gradebook.runs"),
    };
    let class = checker::gradebook::list_class(&corpus()).unwrap();
    assert_eq!(class.left_out, vec!["manifest.toml".to_string()]);
    let book = checker::gradebook::grade_class(&gb, &class, None, &mut |p: &checker::gradebook::Progress| eprintln!("{}", p.line())).unwrap();
    checker::gradebook::write(&book, &base.join("gradebook.csv")).unwrap();
    assert_eq!(book.summary.error, 0, "the checker could not grade: {:?}", book.submissions.iter().filter(|e| e.verdict == "error").map(|e| (&e.file, &e.reason)).collect::<Vec<_>>());
    for c in manifest() {
        let e = book.submissions.iter().find(|e| e.file == c.file).unwrap_or_else(|| panic!("{} is not in the gradebook", c.file));
        let r: checker::Report = serde_json::from_value(e.report.clone()).unwrap_or_else(|x| panic!("{}: the gradebook's report does not read back: {x}", c.file));
        assert_eq!(e.verdict, if r.rejected.is_some() { "refused" } else if r.pass() { "pass" } else { "fail" }, "{}", c.file);
        let mut why = Vec::new();
        if let Some(rej) = &r.rejected {
            outcome(&c.file, Some(format!("refused: {rej}")));
            continue;
        }
        let m = r.measured.as_ref().unwrap();
        // the short count, or the full one where a figure lay near its limit
        let full = m.mc_runs == t.conditions.mc_runs_full && r.notes.iter().any(|n| n.contains(&format!("graded on {} draws", t.conditions.mc_runs_full)));
        assert!(m.mc_runs == t.conditions.mc_runs || full, "{}: the Monte Carlo ran {} draws", c.file, m.mc_runs);
        // what was graded, for the record
        let mut line = format!("{}:", c.file);
        for g in &r.grades {
            let v = g.value.map(|v| format!("{v:.4e}")).unwrap_or_else(|| "n/a".into());
            line.push_str(&format!(" {}@{}={v}{}", g.row, g.corner, if g.pass { "" } else { "(FAIL)" }));
        }
        for n in m.notes.iter().filter(|n| n.contains("DC helper")) {
            line.push_str(&format!("\n  note: {n}"));
        }
        eprintln!("{line}");
        if (c.expect == "pass") != r.pass() {
            why.push(format!("graded {} (failed: {:?})", if r.pass() { "pass" } else { "fail" }, r.failed_binding().iter().map(|g| format!("{}@{}", g.row, g.corner)).collect::<Vec<_>>()));
        }
        for row in &c.fails {
            for g in r.grades.iter().filter(|g| g.row == *row && !(c.latched && g.row != "startup")) {
                if g.pass || g.value.is_none() {
                    why.push(format!("{row} at {} must fail by its figure: {:?}", g.corner, g.value));
                }
            }
        }
        if c.latched {
            // a latched state is never graded as a figure: only the start-up
            // row (the plain connection's end state) has one
            for g in r.grades.iter().filter(|g| g.value.is_some() && g.row != "startup") {
                why.push(format!("{} at {} has a figure ({:?}) of a latched state", g.row, g.corner, g.value));
            }
            for w in ["tt op: op point latched", "ss op: op point latched", "ff op: op point latched", "mc mc: draw 0: op point latched", "mc mc: no cmrr_db, offset_v, psrr_db measured"] {
                if !m.errors.iter().any(|e| e.contains(w)) {
                    why.push(format!("no error says `{w}`"));
                }
            }
            if !m.mc.is_empty() {
                why.push(format!("Monte Carlo statistics of latched draws: {:?}", m.mc));
            }
            if !m.notes.iter().any(|n| n.contains("tt op: the op point latched as the circuit stood; solved again with the DC helper")) {
                why.push("the helper's second run is not noted".into());
            }
        }
        for g in r.grades.iter().filter(|_| !c.latched) {
            let correct = c.expect == "pass";
            if g.value.is_none() && (g.binding || correct) {
                why.push(format!("{} at {} is n/a", g.row, g.corner));
            }
            // a correct design, or a fault's other binding rows, fail by
            // nothing the manifest does not name
            if g.binding && !g.pass && !c.fails.contains(&g.row) && !c.may_fail.contains(&g.row) {
                why.push(format!("{} at {} fails ({:?}) and the manifest does not say so", g.row, g.corner, g.value));
            }
        }
        if let (Some(slower), Some(min)) = (&c.slower_edge, c.slew_ratio_min) {
            match slew_asymmetry(&t, m, slower, min) {
                Ok(s) => eprintln!("  slew: {}", s.join("; ")),
                Err(e) => why.push(e),
            }
        }
        let miss = (!why.is_empty()).then(|| format!("({}): {}\n  errors: {:?}", c.what, why.join("; "), m.errors));
        outcome(&c.file, miss);
    }
    drop(outcome);
    assert!(bad.is_empty(), "{}", bad.join("\n"));
    proof.passed();
}

/// The slew check is not blind: a slew bench that measures the rising edge
/// twice (its falling crossings taken on the rising edge) gives the
/// asymmetric design equal edges, and the check of the manifest fails it.
#[test]
fn a_slew_bench_that_measures_one_edge_twice_is_caught() {
    let case = manifest().into_iter().find(|c| c.slower_edge.is_some()).expect("an asymmetric design");
    let src = root().join("benches");
    let scratch = root().join("build/tests/lab1_slew_twice");
    let _ = std::fs::remove_dir_all(&scratch);
    for sub in ["lab1_ota", "common"] {
        std::fs::create_dir_all(scratch.join("benches").join(sub)).unwrap();
        for e in std::fs::read_dir(src.join(sub)).unwrap() {
            let p = e.unwrap().path();
            std::fs::copy(&p, scratch.join("benches").join(sub).join(p.file_name().unwrap())).unwrap();
        }
    }
    let slew = scratch.join("benches/lab1_ota/slew.sp");
    let text = std::fs::read_to_string(&slew).unwrap();
    let twice = text
        .replace("meas tran tf20 when vod=$&b20 fall=1 from=520n to=1000n", "meas tran tf20 when vod=$&a20 rise=1 from=20n to=520n")
        .replace("meas tran tf60 when vod=$&b60 fall=1 from=520n to=1000n", "meas tran tf60 when vod=$&a60 rise=1 from=20n to=520n");
    assert_ne!(twice, text, "the planted mistake changed nothing");
    std::fs::write(&slew, twice).unwrap();
    let mut t = table();
    t.root = scratch.clone();
    t.rows.retain(|r| r.id == "slew");
    t.checks.clear();
    t.estimates.clear();
    let m_of = |t: &spec::SpecTable, dir: &str| {
        let a = checker::admit(&kit(), t, &corpus().join(&case.file), checker::Admit::KitDevices).unwrap();
        let dut = sim::dut_from_text(&scratch.join(dir), "dut.spice", "lab1_ota", &a.text).unwrap();
        sim::characterize(&kit(), t, &dut, &sim::RunOpts::new(scratch.join(dir).join("run"), jobs(), 0)).unwrap()
    };
    let m = m_of(&t, "twice");
    let (slower, min) = (case.slower_edge.clone().unwrap(), case.slew_ratio_min.unwrap());
    let e = slew_asymmetry(&t, &m, &slower, min).expect_err("one edge measured twice must fail the check");
    assert!(e.contains("not slower"), "{e}");
    // the same run with the benches as they are passes it
    let mut t0 = table();
    t0.rows.retain(|r| r.id == "slew");
    t0.checks.clear();
    t0.estimates.clear();
    let m0 = m_of(&t0, "as_is");
    slew_asymmetry(&t0, &m0, &slower, min).unwrap();
}
