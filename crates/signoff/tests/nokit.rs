//! Every kit command of the signoff CLI stops with a `nokit:` line when
//! PDK_ROOT is unset or holds no sky130A kit.

use std::process::Command;

#[test]
fn kit_commands_say_nokit() {
    let root = std::path::Path::new(env!("CARGO_MANIFEST_DIR")).join("../..");
    let work = root.join("build/test/signoff/nokit");
    std::fs::create_dir_all(&work).unwrap();
    let gds = work.join("none.gds");
    let gds = gds.to_str().unwrap();
    for pdk in [None, Some("/nonexistent-pdk")] {
        for args in [vec!["drc-klayout", gds, "top"], vec!["drc-magic", gds, "top"], vec!["extract", gds, "top"], vec!["pex", gds, "top", "--ports", "a"]] {
            let mut c = Command::new(env!("CARGO_BIN_EXE_signoff"));
            c.arg("--workdir").arg(&work).args(&args).env_remove("PDK");
            match pdk {
                Some(p) => c.env("PDK_ROOT", p),
                None => c.env_remove("PDK_ROOT"),
            };
            let o = c.output().unwrap();
            let err = String::from_utf8_lossy(&o.stderr);
            assert_eq!(o.status.code(), Some(2), "{args:?}: {err}");
            assert!(err.lines().any(|l| l.starts_with("nokit:")), "{args:?} PDK_ROOT={pdk:?}: {err}");
        }
    }
}
