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
    let _g = BUILD.lock().unwrap_or_else(|p| p.into_inner());
    let dir = flow::cell_dir("ota5t");
    let t = flow::load_table("ota5t").unwrap();
    let have = flow::read_signoff(&dir).is_some() && flow::read_report(&dir, "pre").is_some() && flow::read_report(&dir, "post").is_some();
    if !have {
        let k = kit();
        flow::views("ota5t", &dir, None).unwrap();
        let s = flow::signoff(&k, &t, &dir, true).unwrap();
        flow::characterize(&k, &t, &dir.join("ota5t.spice"), &dir, "pre", None).unwrap();
        let pex = s.pex_netlist.clone().expect("extraction gave no netlist");
        flow::characterize(&k, &t, &pex, &dir, "post", None).unwrap();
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
