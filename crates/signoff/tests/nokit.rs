//! Every kit command of the signoff CLI stops with a `nokit:` line when
//! PDK_ROOT is unset, names no folder or an empty one, or PDK names the
//! made-up kit `nokit`.

use std::process::Command;

#[test]
fn kit_commands_say_nokit() {
    let root = std::path::Path::new(env!("CARGO_MANIFEST_DIR")).join("../..");
    let work = root.join("build/test/signoff/nokit");
    std::fs::create_dir_all(&work).unwrap();
    let gds = work.join("none.gds");
    let gds = gds.to_str().unwrap();
    let empty = work.join("empty_pdk_root");
    let _ = std::fs::remove_dir_all(&empty);
    std::fs::create_dir_all(&empty).unwrap();
    let empty = empty.to_str().unwrap();
    let machine = std::env::var("PDK_ROOT").unwrap_or_else(|_| "/nonexistent-pdk".into());
    // (PDK_ROOT, PDK): PDK=nokit is refused wherever PDK_ROOT points
    for (pdk, name) in [(None, None), (Some("/nonexistent-pdk"), None), (Some(empty), None), (Some(machine.as_str()), Some("nokit"))] {
        for args in [vec!["drc-klayout", gds, "top"], vec!["drc-magic", gds, "top"], vec!["extract", gds, "top"], vec!["pex", gds, "top", "--ports", "a"]] {
            let mut c = Command::new(env!("CARGO_BIN_EXE_signoff"));
            c.arg("--workdir").arg(&work).args(&args);
            match name {
                Some(n) => c.env("PDK", n),
                None => c.env_remove("PDK"),
            };
            match pdk {
                Some(p) => c.env("PDK_ROOT", p),
                None => c.env_remove("PDK_ROOT"),
            };
            let o = c.output().unwrap();
            let err = String::from_utf8_lossy(&o.stderr);
            assert_eq!(o.status.code(), Some(2), "{args:?}: {err}");
            assert!(err.lines().any(|l| l.starts_with("nokit:")), "{args:?} PDK_ROOT={pdk:?} PDK={name:?}: {err}");
            if name.is_some() {
                assert!(err.contains("PDK=nokit"), "{err}");
            }
        }
    }
}
