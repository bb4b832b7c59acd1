//! A slip in a bench's control script is no figure: a vector the script
//! reads but no line of it makes (ngspice warns and takes a condition on it
//! as false, so the check it stood for never runs) stops the bench
//! (sim::parse::unmade_vectors). The planted slip is lab 3's array_mc as it
//! stood before its op check read outp (tests/cases/bench_slips/), applied
//! to a copy of the benches; its twin, the same copy unpatched, runs clean.
//! Two draws of lab 3's reference each: a few core-seconds.

mod common;
use common::{kit, scratch};
use std::path::{Path, PathBuf};

fn copy_benches(root: &Path) -> PathBuf {
    let src = flow::repo_root().join("benches");
    for sub in ["lab3_cap_array", "common"] {
        std::fs::create_dir_all(root.join("benches").join(sub)).unwrap();
        for e in std::fs::read_dir(src.join(sub)).unwrap() {
            let p = e.unwrap().path();
            std::fs::copy(&p, root.join("benches").join(sub).join(p.file_name().unwrap())).unwrap();
        }
    }
    root.join("benches/lab3_cap_array/array_mc.sp")
}

fn run(root: &Path) -> anyhow::Result<std::collections::BTreeMap<String, f64>> {
    let mut t = flow::load_table("lab3_cap_array").unwrap();
    t.root = root.to_path_buf();
    // the reference as the checker admits it: one flat subcircuit, which
    // the keyed Monte Carlo needs
    let admitted = checker::admit(&kit(), &t, &flow::repo_root().join("tests/cases/lab3/reference.spice"), checker::Admit::KitDevices).unwrap();
    let dut = sim::dut_from_text(&root.join("dut"), "dut.spice", &t.block.subckt, &admitted.text).unwrap();
    let tt = t.corner("tt").unwrap().clone();
    sim::run_one(&kit(), &t, &dut, &tt, "array_mc", &sim::RunOpts::new(root.join("run"), 1, 2), sim::RunMode::default())
}

#[test]
fn a_vector_the_script_never_makes_stops_the_bench() {
    let patch = flow::repo_root().join("tests/cases/bench_slips/array_mc_ep_unset.patch");
    let text = std::fs::read_to_string(&patch).unwrap();
    assert!(text.starts_with("# DELIBERATE TEST BUG"), "the patch's first line says it is a deliberate test bug");

    // the twin: the benches as they are give their figures
    let clean = scratch("bench_slips/clean");
    copy_benches(&clean);
    let r = run(&clean).unwrap_or_else(|e| panic!("the unpatched copy: {e:#}"));
    assert!(r.keys().any(|k| k.contains("unit_ratio")), "{r:?}");

    let bad = scratch("bench_slips/ep_unset");
    let target = copy_benches(&bad);
    let before = std::fs::read(&target).unwrap();
    let o = std::process::Command::new("patch").arg("-s").arg("-i").arg(&patch).arg(&target).output().expect("patch runs (scripts/setup installs it)");
    assert!(o.status.success(), "{}{}", String::from_utf8_lossy(&o.stdout), String::from_utf8_lossy(&o.stderr));
    assert_ne!(std::fs::read(&target).unwrap(), before, "the patch changed nothing");
    let e = run(&bad).expect_err("a bench reading a vector it never makes gave figures");
    let msg = format!("{e:#}");
    assert!(msg.contains("reads ep that no line of it makes"), "{msg}");
}
