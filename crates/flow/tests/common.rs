//! Shared by the gate tests: the kit (or a failing `nokit`), and the
//! reference block built once through every gate.

#![allow(dead_code)]

use std::path::PathBuf;
use std::sync::Mutex;

pub fn kit() -> kit::Kit {
    match kit::Kit::locate() {
        Ok(k) => k,
        Err(e) => panic!("{e}"),
    }
}

static BUILD: Mutex<()> = Mutex::new(());

/// build/ota5t with its views, sign-off and pre/post reports. `make test`
/// builds it first with `um build`; when a test runs alone it is built here.
pub fn reference() -> (PathBuf, flow::Signoff, checker::Report, checker::Report) {
    built("ota5t")
}

/// A laid-out block's build/<block> with its views, sign-off and pre/post
/// reports, built here when a test runs alone.
pub fn built(block: &str) -> (PathBuf, flow::Signoff, checker::Report, checker::Report) {
    let _g = BUILD.lock().unwrap_or_else(|p| p.into_inner());
    let dir = flow::cell_dir(block);
    let have = ["signoff.json", "pre.json", "post.json", "datasheet.md"].iter().all(|f| dir.join(f).is_file());
    if !have {
        flow::build(&kit(), block, None).unwrap();
    }
    (
        dir.clone(),
        flow::read_signoff(&dir).unwrap(),
        flow::read_report(&dir, "pre").unwrap(),
        flow::read_report(&dir, "post").unwrap(),
    )
}

/// A fresh folder under build/tests/ for one test.
pub fn scratch(name: &str) -> PathBuf {
    let d = flow::repo_root().join("build/tests").join(name);
    let _ = std::fs::remove_dir_all(&d);
    std::fs::create_dir_all(&d).unwrap();
    d
}

/// The grades carry the table's limits and kinds; the benches ran at the
/// table's corners (read back from the decks), the Monte Carlo with its
/// seed and run count, the extraction with its mode, threshold and corners.
pub fn follows_table(block: &str) {
    let (_, s, pre, post) = built(block);
    let t = flow::load_table(block).unwrap();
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
