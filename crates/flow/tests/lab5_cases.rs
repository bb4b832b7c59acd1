//! Lab 5's checker on analog halves it has not seen: the cases of
//! tests/cases/lab5/ (the reference as built, one comparator input device
//! two fingers short, a tail too small, and each binding row just past its
//! limit on each side it has), each graded on the rows its manifest names
//! only (a copy of specs/lab5_aft.toml cut to them: their benches at tt,
//! ss, ff, a short Monte Carlo where a row is a Monte Carlo row), each to
//! the grade the manifest gives. A fault is a patch applied to a copy of
//! the reference's netlist (build/lab5_aft/lab5_aft.spice), never a switch
//! in the generator. A case that misses its expectation must be listed in
//! tests/cases/misses.toml, and a listed case that meets it fails this test
//! (the list stays true). Its cost (cases, ngspice processes, core-seconds)
//! is printed: lab 5's share of CI is held to a count of runs, not to
//! seconds.

mod common;
use common::{kit, scratch};
use serde::Deserialize;
use spec::{Kind, Over, SpecTable};
use std::path::{Path, PathBuf};

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct Case {
    file: String,
    what: String,
    #[serde(default)]
    rows: Vec<String>,
    expect: String,
    #[serde(default)]
    worst_only: bool,
    #[serde(default)]
    near: Option<f64>,
    #[serde(default)]
    mc_runs: Option<u32>,
    #[serde(default)]
    sign: Option<i32>,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct Manifest {
    case: Vec<Case>,
}

fn dir() -> PathBuf {
    flow::repo_root().join("tests/cases/lab5")
}

/// The reference's netlist (the case folder's copy, the generator's to the
/// byte, and the one `um build` graded) and its grade, built if this test
/// runs alone.
fn reference() -> (PathBuf, checker::Report) {
    let d = flow::cell_dir("lab5_aft");
    if !(d.join("pre.json").is_file() && d.join("lab5_aft.spice").is_file()) {
        flow::build(&kit(), "lab5_aft", None).unwrap();
    }
    let copy = dir().join("reference.spice");
    let gen = cells::lab5_aft::Lab5AftAnalog::new().spice();
    assert_eq!(std::fs::read_to_string(&copy).unwrap(), gen, "tests/cases/lab5/reference.spice is not the generator's reference: copy build/lab5_aft/lab5_aft.spice there (and check the patches still apply)");
    assert_eq!(std::fs::read_to_string(d.join("lab5_aft.spice")).unwrap(), gen, "build/lab5_aft is stale: run um build lab5_aft");
    (copy, flow::read_report(&d, "pre").unwrap().expect("build/lab5_aft/pre.json"))
}

/// The table cut to `rows` (every binding row when empty): no cross-check,
/// estimate or shown figure, so only those rows' benches run.
fn cut(t: &SpecTable, rows: &[String]) -> SpecTable {
    let mut c = t.clone();
    c.rows.retain(|r| if rows.is_empty() { r.kind == Kind::Binding && r.built() } else { rows.contains(&r.id) });
    assert!(rows.iter().all(|id| c.row(id).is_some()), "a row of the manifest is not in the table: {rows:?}");
    c.checks.clear();
    c.estimates.clear();
    c.block.shown.clear();
    c
}

/// A patch applied with `patch` to a copy of the reference's netlist; its
/// first line says it is a deliberate test bug; the copy must change.
fn patched(name: &str, reference: &Path, work: &Path) -> PathBuf {
    let p = dir().join(name);
    let text = std::fs::read_to_string(&p).unwrap();
    assert!(text.starts_with("# DELIBERATE TEST BUG"), "{name}: its first line says it is a deliberate test bug");
    let out = work.join(name.replace(".patch", ".spice"));
    std::fs::copy(reference, &out).unwrap();
    let r = std::process::Command::new("patch").arg("-s").arg("-i").arg(&p).arg(&out).output().expect("patch runs (scripts/setup installs it)");
    assert!(r.status.success(), "{name} does not apply to the reference: {}{}", String::from_utf8_lossy(&r.stdout), String::from_utf8_lossy(&r.stderr));
    assert_ne!(std::fs::read(&out).unwrap(), std::fs::read(reference).unwrap(), "{name} left the netlist unchanged");
    out
}

/// Did the case get its grade? `Err` says how it missed.
fn judge(t: &SpecTable, c: &Case, r: &checker::Report) -> Result<(), String> {
    if let Some(why) = &r.rejected {
        return Err(format!("refused: {why}"));
    }
    let ids: Vec<String> = if c.rows.is_empty() { t.rows.iter().filter(|x| x.kind == Kind::Binding && x.built()).map(|x| x.id.clone()).collect() } else { c.rows.clone() };
    let mut miss = Vec::new();
    for id in &ids {
        let row = t.row(id).unwrap();
        let gs: Vec<&spec::Grade> = r.grades.iter().filter(|g| &g.row == id).collect();
        let want = if row.over == Over::MonteCarlo { 1 } else { t.corners.len() };
        if c.expect == "no_figure" {
            // a comparator that never decides: no figure anywhere, each a
            // fail (never a guess, never a pass)
            if gs.len() != want || gs.iter().any(|g| g.value.is_some() || g.pass) {
                miss.push(format!("{id}: {:?}", gs.iter().map(|g| (&g.corner, g.value, g.pass)).collect::<Vec<_>>()));
            }
            continue;
        }
        if gs.len() != want || gs.iter().any(|g| g.value.is_none()) {
            // a simulator's reason is never a grade
            miss.push(format!("{id}: not measured everywhere ({:?})", gs.iter().map(|g| (&g.corner, g.value, &g.note)).collect::<Vec<_>>()));
            continue;
        }
        let worst = gs.iter().min_by(|a, b| a.margin.unwrap().total_cmp(&b.margin.unwrap())).unwrap();
        let ok = match c.expect.as_str() {
            "pass" => gs.iter().all(|g| g.pass),
            "fail" if c.worst_only => !worst.pass,
            "fail" => gs.iter().all(|g| !g.pass),
            e => panic!("{}: expect is pass, fail or no_figure, not {e}", c.file),
        };
        if !ok {
            miss.push(format!("{id}: {}", gs.iter().map(|g| format!("{} {:.5} {}", g.corner, g.value.unwrap(), if g.pass { "pass" } else { "FAIL" })).collect::<Vec<_>>().join(", ")));
        }
        if let Some(near) = c.near {
            let v = worst.value.unwrap();
            if (v - row.limit).abs() > near {
                miss.push(format!("{id}: its worst figure {v} is not within {near} of the limit {}", row.limit));
            }
        }
        // a magnitude row past its limit on the side the case names: the
        // worst corner's signed figure, or the Monte Carlo's draw of the
        // largest magnitude
        if let Some(sign) = c.sign {
            let m = r.measured.as_ref().expect("a measured report");
            let signed = if row.over == Over::MonteCarlo {
                m.draws.get(&format!("{}.{}", row.bench, row.key)).and_then(|d| d.iter().copied().max_by(|a, b| a.abs().total_cmp(&b.abs())))
            } else {
                m.get(&worst.corner, &row.figure())
            };
            match signed {
                Some(v) if v.signum() == sign as f64 => {}
                v => miss.push(format!("{id}: the worst corner's figure {v:?} is not of sign {sign}")),
            }
        }
    }
    if miss.is_empty() {
        Ok(())
    } else {
        Err(miss.join("; "))
    }
}

#[test]
fn every_lab5_case_gets_its_grade() {
    let proof = spec::proof::Proof::begin("lab5_aft", "every_lab5_case_gets_its_grade", &["checker"]);
    let m: Manifest = toml::from_str(&std::fs::read_to_string(dir().join("manifest.toml")).unwrap()).unwrap();
    let t = flow::load_table("lab5_aft").unwrap();
    let (refnet, refgrade) = reference();
    let kit = kit();
    let misses = spec::misses::load(&flow::repo_root()).unwrap();
    let listed = |f: &str| misses.iter().any(|x| x.case.as_deref() == Some(&format!("lab5/{f}")));
    // every file of the folder is a case, and every binding row has a fault
    let mut files: Vec<String> = std::fs::read_dir(dir()).unwrap().map(|e| e.unwrap().file_name().to_string_lossy().into_owned()).filter(|f| f != "manifest.toml").collect();
    files.sort();
    let mut named: Vec<String> = m.case.iter().map(|c| c.file.clone()).collect();
    named.sort();
    assert_eq!(files, named, "the folder's files and the manifest's cases");
    // every built binding row; the loop's rows (benches tune, tune_mc) have
    // theirs in tests/cases/lab5_loop/, run by crates/flow/tests/lab5_loop.rs
    for row in t.rows.iter().filter(|r| r.kind == Kind::Binding && r.built() && !r.bench.starts_with("tune")) {
        assert!(m.case.iter().any(|c| c.file.ends_with(".patch") && c.expect == "fail" && c.rows.contains(&row.id)), "no planted fault fails {}", row.id);
    }
    let mut out = Vec::new();
    let mut cost = (0usize, 0.0f64);
    for c in &m.case {
        let work = scratch(&format!("lab5_cases/{}", c.file.replace('.', "_")));
        let ct = cut(&t, &c.rows);
        let r = if c.file == "reference.spice" {
            // graded on every row at every corner by `um build`: its report
            refgrade.clone()
        } else {
            let net = if c.file.ends_with(".patch") { patched(&c.file, &refnet, &work) } else { dir().join(&c.file) };
            let mc = ct.rows.iter().any(|r| r.over == Over::MonteCarlo).then(|| c.mc_runs.expect("a Monte Carlo row names its short run count"));
            let (r, st) = checker::check_run(&kit, &ct, &net, checker::Admit::KitDevices, &work.join("run"), 2, mc.or(Some(0)), sim::Purpose::Grade).unwrap();
            if let Some(st) = st {
                cost.0 += st.processes;
                cost.1 += st.ngspice_cpu_s;
            }
            r
        };
        let got = judge(&ct, c, &r);
        let figures: Vec<String> = r.grades.iter().filter(|g| ct.row(&g.row).is_some()).map(|g| format!("{} {} {}", g.row, g.corner, g.value.map(|v| format!("{v:.4}")).unwrap_or("n/a".into()))).collect();
        println!("{} ({}): {} -> {}", c.file, c.what, figures.join(", "), if got.is_ok() { "as expected" } else { "MISS" });
        out.push((c.file.clone(), got));
    }
    println!("lab 5 cases: {} cases, {} ngspice processes, {:.1} core-s of ngspice", m.case.len(), cost.0, cost.1);
    for (f, got) in &out {
        match (got, listed(f)) {
            (Err(why), false) => panic!("lab5/{f} misses its expectation and is not in tests/cases/misses.toml: {why}"),
            (Ok(()), true) => panic!("lab5/{f} is listed as a known miss but meets its expectation: take it off the list"),
            _ => {}
        }
    }
    proof.passed();
}

