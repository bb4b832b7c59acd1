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
