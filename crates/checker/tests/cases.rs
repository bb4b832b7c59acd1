//! The checker grades the student netlists in tests/cases/. Each file says
//! in its first line what its grade must be (and in an optional second line
//! `* spec: <block>` which table grades it; ota5t otherwise):
//!   `* expect: pass`
//!   `* expect: fail <row>`       graded, and <row> fails at some corner
//!   `* expect: reject <words>`   refused before any bench runs, with <words> in the reason
//! A bad netlist gets a clear fail, never a crash, and never writes outside
//! its run folder.

use std::path::{Path, PathBuf};
use std::process::Command;

fn root() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).ancestors().nth(2).unwrap().to_path_buf()
}

fn cases() -> Vec<(PathBuf, String, String)> {
    let mut v: Vec<_> = std::fs::read_dir(root().join("tests/cases"))
        .unwrap()
        .filter_map(|e| e.ok().map(|e| e.path()))
        .filter(|p| p.file_name().unwrap().to_string_lossy().starts_with("student_"))
        .map(|p| {
            let text = std::fs::read_to_string(&p).unwrap();
            let mut lines = text.lines();
            let first = lines.next().unwrap_or("").to_string();
            let e = first.strip_prefix("* expect:").unwrap_or_else(|| panic!("{} lacks its `* expect:` line", p.display())).trim().to_string();
            let spec = lines.next().and_then(|l| l.strip_prefix("* spec:")).map(|s| s.trim().to_string()).unwrap_or_else(|| "ota5t".into());
            (p, e, spec)
        })
        .collect();
    v.sort();
    v
}

fn umcheck(case: &Path, work: &Path, pdk_root: Option<&str>) -> (i32, String, String) {
    umcheck_with("ota5t", case, work, pdk_root)
}

fn umcheck_with(spec: &str, case: &Path, work: &Path, pdk_root: Option<&str>) -> (i32, String, String) {
    let mut c = Command::new(env!("CARGO_BIN_EXE_umcheck"));
    c.arg("--spec").arg(root().join(format!("specs/{spec}.toml"))).arg("--work").arg(work).arg(case).current_dir(work.parent().unwrap());
    if let Some(p) = pdk_root {
        c.env("PDK_ROOT", p);
    } else {
        c.env_remove("PDK_ROOT");
    }
    let o = c.output().unwrap();
    (o.status.code().unwrap_or(-1), String::from_utf8_lossy(&o.stdout).into(), String::from_utf8_lossy(&o.stderr).into())
}

#[test]
fn student_cases_get_their_grades() {
    let pdk = std::env::var("PDK_ROOT").ok();
    if kit::Kit::locate().is_err() {
        panic!("{}", kit::Kit::locate().unwrap_err());
    }
    let base = root().join("build/tests/checker_cases");
    let _ = std::fs::remove_dir_all(&base);
    std::fs::create_dir_all(&base).unwrap();
    let all = cases();
    assert!(all.iter().any(|(_, e, _)| e == "pass"), "a passing student case is needed");
    assert!(all.iter().any(|(_, _, s)| s == "lab1_ota"), "lab 1 has its cases");
    let misses = spec::misses::load(&root()).unwrap_or_else(|e| panic!("{e:#}"));
    let mut bad = vec![];
    for (p, expect, spec) in &all {
        let name = p.file_stem().unwrap().to_string_lossy().to_string();
        let work = base.join(&name);
        let before: Vec<_> = std::fs::read_dir(&base).unwrap().filter_map(|e| e.ok().map(|e| e.file_name())).collect();
        let (code, out, err) = umcheck_with(spec, p, &work, pdk.as_deref());
        assert!(code == 0 || code == 1, "{name}: the checker crashed (exit {code}): {err}");
        let (verdict, rest) = expect.split_once(' ').unwrap_or((expect.as_str(), ""));
        let miss = match verdict {
            "pass" => (code != 0).then(|| format!("must pass:\n{out}{err}")),
            "fail" if code != 1 => Some(format!("must fail:\n{out}")),
            "fail" => (!out.lines().any(|l| l.starts_with(&format!("| {rest} |")) && l.contains("FAIL"))).then(|| format!("row {rest} must fail:\n{out}")),
            "reject" if code != 1 => Some(format!("must be rejected:\n{out}")),
            "reject" if !(out.contains("netlist rejected") && out.contains(rest)) => Some(format!("reason must say `{rest}`:\n{out}")),
            "reject" if work.join("dut.spice").exists() => Some("nothing may run for a rejected netlist".into()),
            "reject" => None,
            other => panic!("{name}: unknown expectation {other}"),
        };
        // against the known misses (tests/cases/misses.toml)
        let file = p.file_name().unwrap().to_string_lossy().to_string();
        match spec::misses::judge(&misses, &file, miss.as_deref()) {
            Ok(Some(reason)) => eprintln!("{file}: a known miss ({reason})"),
            Ok(None) => {}
            Err(e) => bad.push(e),
        }
        // nothing written beside the run folder
        let after: Vec<_> = std::fs::read_dir(&base).unwrap().filter_map(|e| e.ok().map(|e| e.file_name())).collect();
        for f in &after {
            assert!(before.contains(f) || *f == *name, "{name} wrote {f:?} outside its run folder");
        }
        assert!(!base.join("pwned").exists() && !work.join("pwned").exists());
    }
    assert!(bad.is_empty(), "{}", bad.join("\n"));
}

#[test]
fn a_file_that_is_not_text_is_rejected() {
    let base = root().join("build/tests/checker_binary");
    std::fs::create_dir_all(&base).unwrap();
    let p = base.join("binary.spice");
    std::fs::write(&p, [0xffu8, 0xfe, 0x00, 0x41, 0x80]).unwrap();
    let (code, out, _) = umcheck(&p, &base.join("work"), std::env::var("PDK_ROOT").ok().as_deref());
    assert_eq!(code, 1, "{out}");
    assert!(out.contains("not text"), "{out}");
}

#[test]
fn checker_without_a_kit_says_nokit() {
    let base = root().join("build/tests/checker_nokit");
    std::fs::create_dir_all(&base).unwrap();
    let case = root().join("tests/cases/student_empty.spice");
    for r in [None, Some("/nonexistent-pdk")] {
        let (code, _, err) = umcheck(&case, &base.join("work"), r);
        assert_eq!(code, 2);
        assert!(err.lines().any(|l| l.starts_with("nokit:")), "{err}");
    }
}

/// The student templates in labs/ are graded too: untouched, each gets a
/// clear fail that says what is missing, not a crash.
#[test]
fn untouched_templates_get_a_clear_fail() {
    let proof = spec::proof::Proof::begin("lab1_ota", "untouched_templates_get_a_clear_fail", &["template"]);
    let base = root().join("build/tests/checker_template");
    std::fs::create_dir_all(&base).unwrap();
    for (spec, t) in [("ota5t", "labs/spine/ota5t_template.spice"), ("lab1_ota", "labs/lab1/lab1_ota_template.spice")] {
        let (code, out, err) = umcheck_with(spec, &root().join(t), &base.join(spec), std::env::var("PDK_ROOT").ok().as_deref());
        assert_eq!(code, 1, "{t}: {out}{err}");
        assert!(out.contains("netlist rejected") && out.contains("has no devices"), "{t}: {out}");
    }
    proof.passed();
}

/// A netlist of one block against another block's table is refused by its
/// ports before anything runs, never graded on the wrong benches.
#[test]
fn a_netlist_against_another_blocks_table_is_refused() {
    let base = root().join("build/tests/checker_wrong_table");
    let _ = std::fs::remove_dir_all(&base);
    std::fs::create_dir_all(&base).unwrap();
    let pdk = std::env::var("PDK_ROOT").ok();
    let five = root().join("tests/cases/student_pass.spice");
    let (code, out, _) = umcheck_with("lab1_ota", &five, &base.join("a"), pdk.as_deref());
    assert_eq!(code, 1, "{out}");
    assert!(out.contains("netlist rejected") && out.contains("no .subckt lab1_ota"), "{out}");
    assert!(!base.join("a/tt").exists(), "nothing ran");
    // the fully differential cell renamed to the spine's subcircuit: its
    // ports are not the five-transistor benches' roles
    let fd = std::fs::read_to_string(root().join("tests/cases/student_lab1_internal_sense.spice")).unwrap().replace(".subckt lab1_ota", ".subckt ota5t").replace(".ends lab1_ota", ".ends ota5t");
    let p = base.join("fd_as_ota5t.spice");
    std::fs::write(&p, fd).unwrap();
    let (code, out, _) = umcheck_with("ota5t", &p, &base.join("b"), pdk.as_deref());
    assert_eq!(code, 1, "{out}");
    assert!(out.contains("netlist rejected") && out.contains("ports of ota5t are"), "{out}");
    assert!(!base.join("b/tt").exists(), "nothing ran");
}
