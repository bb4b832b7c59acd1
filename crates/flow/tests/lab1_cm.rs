//! Lab 1's row vocm_slew (the output common mode's largest excursion from
//! vcmref during the slew bench's large differential step) on the cases of
//! tests/cases/lab1_cm/:
//!   - the reference's CMFB made to sense outp only fails it at every corner
//!     and passes every other binding row (what no row caught before it);
//!   - the sense resistors made unequal until the figure is just inside the
//!     limit at its worst corner, and just past it;
//!   - the statistic itself: on behavioural followers whose common mode has
//!     a known higher and lower peak, unequal, the larger on either side,
//!     the slew bench and dm_step each read both peaks and the larger one
//!     with its sign; a slew bench planted to take the smaller peak, or a
//!     minimum over time for the maximum, misses in both orders.
//! A netlist case is a patch on a copy of the reference's schematic, a bench
//! bug a patch on a copy of the bench: never a switch in the product. A case
//! that misses its expectation must be listed in tests/cases/misses.toml,
//! and a listed case that meets it fails this test (the list stays true).

mod common;
use common::{kit, scratch};
use serde::Deserialize;
use spec::{Kind, Over, SpecTable};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct Case {
    file: String,
    what: String,
    rows: Vec<String>,
    expect: String,
    #[serde(default)]
    fails: Vec<String>,
    #[serde(default)]
    worst_only: bool,
    #[serde(default)]
    near: Option<f64>,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct Known {
    file: String,
    high: f64,
    low: f64,
    dev: f64,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct BenchBug {
    file: String,
    bench: String,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct Manifest {
    case: Vec<Case>,
    known: Vec<Known>,
    bench_bug: Vec<BenchBug>,
}

const ROW: &str = "vocm_slew";

fn dir() -> PathBuf {
    flow::repo_root().join("tests/cases/lab1_cm")
}

fn manifest() -> Manifest {
    toml::from_str(&std::fs::read_to_string(dir().join("manifest.toml")).unwrap()).unwrap()
}

/// The reference's schematic the patches apply to: the case folder's copy,
/// the generator's to the byte.
fn reference() -> PathBuf {
    let copy = dir().join("reference.spice");
    let gen = cells::lab1_ota::Lab1Ota::new(cells::lab1_ota::Sizing::design()).netlist().to_spice();
    assert_eq!(std::fs::read_to_string(&copy).unwrap(), gen, "tests/cases/lab1_cm/reference.spice is not the generator's lab1_ota schematic: copy build/lab1_ota/lab1_ota.spice there (and check the patches still apply)");
    copy
}

/// `patch` applied to a copy of `original` in `work`; the patch's first line
/// says it is a deliberate test bug; the copy must change.
fn patched(patch: &Path, original: &Path, out: &Path) {
    let text = std::fs::read_to_string(patch).unwrap();
    assert!(text.starts_with("# DELIBERATE TEST BUG"), "{}: its first line says it is a deliberate test bug", patch.display());
    std::fs::copy(original, out).unwrap();
    let r = std::process::Command::new("patch").arg("-s").arg("-i").arg(patch).arg(out).output().expect("patch runs (scripts/setup installs it)");
    assert!(r.status.success(), "{} does not apply to {}: {}{}", patch.display(), original.display(), String::from_utf8_lossy(&r.stdout), String::from_utf8_lossy(&r.stderr));
    assert_ne!(std::fs::read(out).unwrap(), std::fs::read(original).unwrap(), "{} left {} unchanged", patch.display(), original.display());
}

/// The table cut to `rows` (every binding row when empty): no cross-check,
/// estimate or shown figure, so only those rows' benches run.
fn cut(t: &SpecTable, rows: &[String]) -> SpecTable {
    let mut c = t.clone();
    c.rows.retain(|r| if rows.is_empty() { r.kind == Kind::Binding } else { rows.contains(&r.id) });
    assert!(rows.iter().all(|id| c.row(id).is_some()), "a row of the manifest is not in the table: {rows:?}");
    c.checks.clear();
    c.estimates.clear();
    c.block.shown.clear();
    c
}

/// Did the case get its grade? `Err` says how it missed.
fn judge(t: &SpecTable, c: &Case, r: &checker::Report) -> Result<(), String> {
    if let Some(why) = &r.rejected {
        return Err(format!("refused: {why}"));
    }
    let mut miss = Vec::new();
    for row in &t.rows {
        let id = &row.id;
        let gs: Vec<&spec::Grade> = r.grades.iter().filter(|g| &g.row == id).collect();
        let want = if row.over == Over::MonteCarlo { 1 } else { t.corners.len() };
        if gs.len() != want || gs.iter().any(|g| g.value.is_none()) {
            // a simulator's reason is never a grade
            miss.push(format!("{id}: not measured everywhere ({:?})", gs.iter().map(|g| (&g.corner, g.value, &g.note)).collect::<Vec<_>>()));
            continue;
        }
        let worst = gs.iter().min_by(|a, b| a.margin.unwrap().total_cmp(&b.margin.unwrap())).unwrap();
        let ok = match (c.expect.as_str(), c.fails.contains(id)) {
            ("fail", true) if c.worst_only => !worst.pass,
            ("fail", true) => gs.iter().all(|g| !g.pass),
            ("pass", _) | ("fail", false) => gs.iter().all(|g| g.pass),
            (e, _) => panic!("{}: expect is pass or fail, not {e}", c.file),
        };
        if !ok {
            miss.push(format!("{id}: {}", gs.iter().map(|g| format!("{} {:.5} {}", g.corner, g.value.unwrap(), if g.pass { "pass" } else { "FAIL" })).collect::<Vec<_>>().join(", ")));
        }
        if let Some(near) = c.near.filter(|_| id == ROW) {
            let v = worst.value.unwrap().abs();
            if (v - row.limit).abs() > near {
                miss.push(format!("{id}: its worst figure {v} is not within {near} of the limit {}", row.limit));
            }
        }
    }
    if miss.is_empty() {
        Ok(())
    } else {
        Err(miss.join("; "))
    }
}

/// Each listed miss accepted, each unlisted one a failure, and a listed
/// case that meets its expectation a failure too.
fn settle(out: &[(String, Result<(), String>)]) {
    let misses = spec::misses::load(&flow::repo_root()).unwrap();
    let listed = |f: &str| misses.iter().any(|x| x.case.as_deref() == Some(&format!("lab1_cm/{f}")));
    for (f, got) in out {
        match (got, listed(f)) {
            (Err(why), false) => panic!("lab1_cm/{f} misses its expectation and is not in tests/cases/misses.toml: {why}"),
            (Ok(()), true) => panic!("lab1_cm/{f} is listed as a known miss but meets its expectation: take it off the list"),
            _ => {}
        }
    }
}

/// Every file of the folder is named by the manifest, and the manifest asks
/// what the row needs: the one-output sense failing it, a case at its limit
/// and one just past it, known peaks in both orders, min for max planted.
#[test]
fn the_manifest_names_every_file_and_what_the_row_needs() {
    let m = manifest();
    let mut files: Vec<String> = std::fs::read_dir(dir()).unwrap().map(|e| e.unwrap().file_name().to_string_lossy().into_owned()).filter(|f| f != "manifest.toml" && f != "reference.spice").collect();
    files.sort();
    let mut named: Vec<String> = m.case.iter().map(|c| c.file.clone()).chain(m.known.iter().map(|k| k.file.clone())).chain(m.bench_bug.iter().map(|b| b.file.clone())).collect();
    named.sort();
    assert_eq!(files, named, "the folder's files and the manifest's entries");
    for c in &m.case {
        assert!(c.file.ends_with(".patch"), "{}: a case is a patch on the reference", c.file);
        assert_eq!(c.expect == "fail", !c.fails.is_empty(), "{}: a failing case names its rows, a passing one none", c.file);
        assert!(!c.worst_only || c.expect == "fail", "{}: worst_only is for a failing case", c.file);
    }
    assert!(m.case.iter().any(|c| c.rows.is_empty() && c.fails == [ROW] && !c.worst_only), "the one-output sense, graded on every binding row, failing {ROW} only");
    assert!(m.case.iter().any(|c| c.rows == [ROW] && c.expect == "pass" && c.near.is_some()), "a case at the limit");
    assert!(m.case.iter().any(|c| c.rows == [ROW] && c.fails == [ROW] && c.worst_only && c.near.is_some()), "a case just past the limit");
    assert!(m.known.iter().any(|k| k.dev == k.high && k.high > -k.low && k.low < 0.0), "known peaks, the higher the larger");
    assert!(m.known.iter().any(|k| k.dev == k.low && -k.low > k.high && k.high > 0.0), "known peaks, the lower the larger");
    assert!(!m.bench_bug.is_empty());
}

#[test]
fn every_vocm_slew_case_gets_its_grade() {
    let m = manifest();
    let t = flow::load_table("lab1_ota").unwrap();
    let refnet = reference();
    let kit = kit();
    let mut out = Vec::new();
    for c in &m.case {
        let work = scratch(&format!("lab1_cm/{}", c.file.replace('.', "_")));
        let ct = cut(&t, &c.rows);
        let net = work.join("lab1_ota.spice");
        patched(&dir().join(&c.file), &refnet, &net);
        let mc = ct.rows.iter().any(|r| r.over == Over::MonteCarlo).then_some(ct.conditions.mc_runs);
        let r = checker::check(&kit, &ct, &net, checker::Admit::KitDevices, &work.join("run"), flow::jobs(), mc.or(Some(0)), sim::Purpose::Grade).unwrap();
        let got = judge(&ct, c, &r);
        let figures: Vec<String> = r.grades.iter().map(|g| format!("{} {} {}", g.row, g.corner, g.value.map(|v| format!("{v:.4e}")).unwrap_or("n/a".into()))).collect();
        println!("{} ({}): {} -> {}", c.file, c.what, figures.join(", "), if got.is_ok() { "as expected" } else { "MISS" });
        out.push((c.file.clone(), got));
    }
    settle(&out);
}

/// The benches' common-mode keys on a known follower at tt.
fn known_figures(t: &SpecTable, k: &Known, work: &Path) -> Result<BTreeMap<String, f64>, String> {
    let text = std::fs::read_to_string(dir().join(&k.file)).unwrap();
    let dut = sim::dut_from_text(work, "dut.spice", &t.block.subckt, &text).unwrap();
    let tt = t.corner("tt").unwrap().clone();
    let mut all = BTreeMap::new();
    for bench in ["slew", "dm_step"] {
        let r = sim::run_one(&kit(), t, &dut, &tt, bench, &sim::RunOpts::new(work.join("run"), 1, 0), sim::RunMode::default()).map_err(|e| format!("{e:#}"))?;
        all.extend(r.into_iter().filter(|(key, _)| key.contains("_cm_")));
    }
    Ok(all)
}

/// Both benches read the known peaks: each its highest and lowest deviation
/// and the larger one with its sign, within 0.1 mV.
fn judge_known(k: &Known, got: &Result<BTreeMap<String, f64>, String>) -> Result<(), String> {
    let got = got.as_ref().map_err(|e| e.clone())?;
    let mut miss = Vec::new();
    for bench in ["slew", "dm_step"] {
        for (what, want) in [("high", k.high), ("low", k.low), ("dev", k.dev)] {
            let key = format!("{bench}_cm_{what}_v");
            match got.get(&key) {
                Some(v) if (v - want).abs() <= 1e-4 => {}
                v => miss.push(format!("{key} {v:?}, the known {want}")),
            }
        }
    }
    if miss.is_empty() {
        Ok(())
    } else {
        Err(format!("{}: {}", k.file, miss.join(", ")))
    }
}

/// The table cut to the row and its check: the slew bench and dm_step.
fn cm_table() -> SpecTable {
    let mut t = flow::load_table("lab1_ota").unwrap();
    t.rows.retain(|r| r.id == ROW);
    t.checks.retain(|c| c.a == "slew.slew_cm_dev_v");
    assert_eq!(t.checks.len(), 1, "vocm_slew's check against dm_step");
    t.estimates.clear();
    t.block.shown.clear();
    t
}

#[test]
fn the_common_mode_figure_is_the_larger_peak_in_both_orders_and_min_for_max_is_caught() {
    let m = manifest();
    let t = cm_table();
    for k in &m.known {
        let work = scratch(&format!("lab1_cm/known/{}", k.file.replace('.', "_")));
        let got = known_figures(&t, k, &work);
        eprintln!("{}: {got:?}", k.file);
        judge_known(k, &got).unwrap();
    }
    // each planted bench bug on a copy of the benches: every known case misses
    for b in &m.bench_bug {
        let root = scratch(&format!("lab1_cm/bug/{}", b.file.replace('.', "_")));
        let src = flow::repo_root().join("benches");
        for sub in ["lab1_ota", "common"] {
            std::fs::create_dir_all(root.join("benches").join(sub)).unwrap();
            for e in std::fs::read_dir(src.join(sub)).unwrap() {
                let p = e.unwrap().path();
                std::fs::copy(&p, root.join("benches").join(sub).join(p.file_name().unwrap())).unwrap();
            }
        }
        let target = root.join("benches/lab1_ota").join(&b.bench);
        patched(&dir().join(&b.file), &src.join("lab1_ota").join(&b.bench), &target);
        let mut tb = t.clone();
        tb.root = root.clone();
        for k in &m.known {
            let got = known_figures(&tb, k, &root.join(k.file.replace('.', "_")));
            eprintln!("{} on {}: {got:?}", b.file, k.file);
            assert!(judge_known(k, &got).is_err(), "{} planted in {}: {} still reads its known peaks", b.file, b.bench, k.file);
        }
    }
}
