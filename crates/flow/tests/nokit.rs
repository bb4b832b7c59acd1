//! With PDK_ROOT unset or pointing at an unknown kit, every kit command stops
//! with a line starting `nokit:` and a non-zero exit.

use std::process::Command;

fn run(args: &[&str], pdk_root: Option<&str>) -> (i32, String) {
    let mut c = Command::new(env!("CARGO_BIN_EXE_um"));
    c.args(args).env_remove("PDK").current_dir(flow::repo_root());
    match pdk_root {
        Some(p) => c.env("PDK_ROOT", p),
        None => c.env_remove("PDK_ROOT"),
    };
    let o = c.output().unwrap();
    (o.status.code().unwrap_or(-1), String::from_utf8_lossy(&o.stderr).to_string())
}

#[test]
fn kit_commands_say_nokit() {
    let fake = flow::repo_root().join("build/tests/fakekit");
    std::fs::create_dir_all(fake.join("sky130A/.config")).unwrap();
    std::fs::write(fake.join("sky130A/.config/nodeinfo.json"), r#"{"node":"nokit","foundry-name":"nokit"}"#).unwrap();
    let fake = fake.to_string_lossy().to_string();
    let dir = flow::repo_root().join("build/tests/nokit");
    let dir = dir.to_string_lossy().to_string();
    for root in [None, Some("/nonexistent-pdk"), Some(fake.as_str())] {
        for args in [vec!["build", "ota5t"], vec!["signoff", "ota5t", dir.as_str()]] {
            let (code, err) = run(&args, root);
            assert_ne!(code, 0, "{args:?} with PDK_ROOT={root:?} must fail");
            assert!(err.lines().any(|l| l.starts_with("nokit:")), "{args:?} PDK_ROOT={root:?}: {err}");
        }
    }
}
