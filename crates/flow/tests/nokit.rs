//! With PDK_ROOT unset, pointing at an empty folder or at an unknown kit,
//! or with PDK naming a kit this project does not know (`nokit`), every
//! kit command stops with a line starting `nokit:` and a non-zero exit.

use std::process::Command;

/// `um <args>` with PDK_ROOT and PDK as given (`None`: unset).
fn run(args: &[&str], pdk_root: Option<&str>, pdk: Option<&str>) -> (i32, String) {
    let mut c = Command::new(env!("CARGO_BIN_EXE_um"));
    c.args(args).current_dir(flow::repo_root());
    match pdk_root {
        Some(p) => c.env("PDK_ROOT", p),
        None => c.env_remove("PDK_ROOT"),
    };
    match pdk {
        Some(p) => c.env("PDK", p),
        None => c.env_remove("PDK"),
    };
    let o = c.output().unwrap();
    (o.status.code().unwrap_or(-1), String::from_utf8_lossy(&o.stderr).to_string())
}

fn kit_commands() -> Vec<Vec<String>> {
    let dir = flow::repo_root().join("build/tests/nokit").to_string_lossy().to_string();
    vec![vec!["build".into(), "ota5t".into()], vec!["signoff".into(), "ota5t".into(), dir]]
}

/// The `nokit:` line of a run that must stop for want of a kit, checked to
/// say `why`.
fn says_nokit(pdk_root: Option<&str>, pdk: Option<&str>, why: &str) {
    for args in kit_commands() {
        let args: Vec<&str> = args.iter().map(String::as_str).collect();
        let (code, err) = run(&args, pdk_root, pdk);
        assert_eq!(code, 2, "{args:?} with PDK_ROOT={pdk_root:?} PDK={pdk:?} must stop: {err}");
        let line = err.lines().find(|l| l.starts_with("nokit:"));
        assert!(line.is_some_and(|l| l.contains(why)), "{args:?} PDK_ROOT={pdk_root:?} PDK={pdk:?}: want a nokit: line saying {why:?}, got {err}");
    }
}

#[test]
fn kit_commands_say_nokit() {
    let fake = flow::repo_root().join("build/tests/fakekit");
    std::fs::create_dir_all(fake.join("sky130A/.config")).unwrap();
    std::fs::write(fake.join("sky130A/.config/nodeinfo.json"), r#"{"node":"nokit","foundry-name":"nokit"}"#).unwrap();
    let fake = fake.to_string_lossy().to_string();
    says_nokit(None, None, "PDK_ROOT is not set");
    says_nokit(Some("/nonexistent-pdk"), None, "has no sky130A folder");
    says_nokit(Some(&fake), None, "is not a SkyWater sky130A kit");
}

/// PDK=nokit stops the flow wherever PDK_ROOT points: at the machine's
/// kit when one is set, else at a folder that does not exist.
#[test]
fn pdk_nokit_says_nokit() {
    let root = std::env::var("PDK_ROOT").ok().filter(|r| !r.trim().is_empty());
    says_nokit(Some(root.as_deref().unwrap_or("/nonexistent-pdk")), Some("nokit"), "PDK=nokit is not a kit this project knows");
}

/// PDK_ROOT at an empty folder: no sky130A in it.
#[test]
fn empty_pdk_root_says_nokit() {
    let empty = flow::repo_root().join("build/tests/nokit_empty_root");
    let _ = std::fs::remove_dir_all(&empty);
    std::fs::create_dir_all(&empty).unwrap();
    assert_eq!(std::fs::read_dir(&empty).unwrap().count(), 0);
    says_nokit(Some(&empty.to_string_lossy()), None, "has no sky130A folder");
}
