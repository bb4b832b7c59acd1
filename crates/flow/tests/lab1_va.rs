//! Lab 1's behavioural Verilog-A OTA (labs/lab1/lab1_ota.va): the committed
//! parameters (labs/lab1/lab1_ota_va.toml) are what the fit gives from the
//! reference's pre-layout figures (build/lab1_ota/pre.json); OpenVAF
//! compiles the model, ngspice loads it (pre_osdi) and the lab 1 benches
//! grade it at tt, ss and ff; each held figure agrees with the reference's
//! within its tolerance (flow::va::HELD), and each tolerance catches a
//! factor of 2 and a sign on these figures. The planted mistakes of
//! tests/faults/lab1_ota_va/ (patches applied to a copy of the .va) fail
//! the comparisons they name.

mod common;
use common::{kit, scratch};
use std::path::{Path, PathBuf};
use std::process::Command;

/// build/lab1_ota's pre-layout report; `make test` builds it first with
/// `um build`; a test run alone builds it here.
fn pre() -> checker::Report {
    let dir = flow::cell_dir("lab1_ota");
    if !dir.join("pre.json").is_file() {
        flow::build(&kit(), "lab1_ota", None).unwrap();
    }
    flow::read_report(&dir, "pre").expect("build/lab1_ota/pre.json reads").expect("build/lab1_ota/pre.json is there")
}

/// `fault` (a unified diff under tests/faults/lab1_ota_va/) applied by
/// `patch` to a copy of the .va in `dir`; the copy's path.
fn planted(fault: &str, dir: &Path) -> PathBuf {
    let p = flow::repo_root().join("tests/faults/lab1_ota_va").join(fault);
    let head = std::fs::read_to_string(&p).unwrap();
    assert!(head.starts_with("DELIBERATE TEST BUG"), "{fault}: its first line says it is a deliberate test bug");
    let orig = flow::va::va_path();
    let copy = dir.join("lab1_ota.va");
    std::fs::copy(&orig, &copy).unwrap();
    let out = dir.join("lab1_ota_fault.va");
    let r = Command::new("patch").arg("--no-backup-if-mismatch").arg("-s").arg("-o").arg(&out).arg(&copy).arg(&p).output().expect("patch runs (scripts/setup installs it)");
    assert!(r.status.success(), "patch failed on {fault}: {}{}", String::from_utf8_lossy(&r.stdout), String::from_utf8_lossy(&r.stderr));
    assert_ne!(std::fs::read(&orig).unwrap(), std::fs::read(&out).unwrap(), "{fault} changed nothing");
    out
}

fn close(a: f64, b: f64) -> bool {
    a == b || (a - b).abs() <= 1e-9 * a.abs().max(b.abs())
}

#[test]
fn behavioural_model_is_fitted_agrees_at_every_corner_and_fails_its_planted_mistakes() {
    let proof = spec::proof::Proof::begin("lab1_ota", "behavioural_model_is_fitted_agrees_at_every_corner_and_fails_its_planted_mistakes", &["verilog_a"]);
    let t = flow::load_table("lab1_ota").unwrap();
    let pre = pre();

    // the committed parameters are the fit's, from this build's figures
    let fresh = flow::va::fit(&t, &pre).unwrap();
    let committed = flow::va::read_params(&flow::va::params_path()).unwrap();
    assert_eq!(committed.corners.keys().collect::<Vec<_>>(), fresh.corners.keys().collect::<Vec<_>>());
    for (k, f) in &fresh.corners {
        let c = &committed.corners[k];
        assert_eq!(c.from, f.from, "{k}: the reference's figures moved since labs/lab1/lab1_ota_va.toml was fitted: run `um fit-va lab1_ota`");
        for ((n, a), (_, b)) in c.params.pairs().into_iter().zip(f.params.pairs()) {
            assert!(close(a, b), "{k}: parameter {n} is {a} in labs/lab1/lab1_ota_va.toml, the fit gives {b}: run `um fit-va lab1_ota`");
        }
    }
    let corners: Vec<&str> = t.corners.iter().map(|c| c.name.as_str()).collect();
    assert_eq!(corners, ["tt", "ss", "ff"]);

    // the model, graded by the lab 1 benches at every corner
    let work = scratch("lab1_va");
    let r = flow::va::grade_model(&kit(), &t, &flow::va::va_path(), &committed, &pre, &corners, &work.join("model")).unwrap();
    assert!(r.errors.is_empty(), "the model's benches: {:#?}", r.errors);
    assert_eq!(r.compared.len(), flow::va::HELD.len() * corners.len());
    for c in &r.compared {
        assert!(c.pass, "{} at {}: reference {:?}, model {:?}, tolerance {:?}", c.id, c.corner, c.reference, c.model, c.tol);
        let (a, b) = (c.reference.unwrap(), c.model.unwrap());
        // a factor of 2 and a sign are caught on these very figures
        let twice = if c.unit == "dB" { a + 20.0 * 2f64.log10() } else { 2.0 * a };
        assert!(!flow::va::agrees(c.tol, a, twice) && !flow::va::agrees(c.tol, a, -b), "{} at {}: its tolerance cannot catch a factor of 2 or a sign", c.id, c.corner);
    }
    std::fs::write(flow::va::report_path(&flow::cell_dir("lab1_ota")), serde_json::to_string_pretty(&r).unwrap()).unwrap();

    // each planted mistake of the manifest (apply = "model") fails the
    // comparison it names, at every corner where it says so
    let m: toml::Value = toml::from_str(&std::fs::read_to_string(flow::repo_root().join("tests/faults/manifest.toml")).unwrap()).unwrap();
    let model: Vec<&toml::Value> = m["fault"].as_array().unwrap().iter().filter(|f| f["apply"].as_str() == Some("model")).collect();
    let names: Vec<&str> = model.iter().map(|f| f["file"].as_str().unwrap()).collect();
    assert_eq!(names, ["lab1_ota_va/gbw_doubled.patch", "lab1_ota_va/cm_loop_sign_flipped.patch"], "the model's planted mistakes in tests/faults/manifest.toml");
    for f in model {
        let file = f["file"].as_str().unwrap();
        let must_fail = f["row"].as_str().unwrap();
        assert_eq!(f["gate"].as_str(), Some("model"));
        assert_eq!(f["verdict"].as_str(), Some("fail"));
        assert!(flow::va::HELD.iter().any(|h| h.id == must_fail), "{file}: {must_fail} is no comparison of flow::va::HELD");
        let fault = file.strip_prefix("lab1_ota_va/").unwrap();
        let dir = work.join(fault.trim_end_matches(".patch"));
        std::fs::create_dir_all(&dir).unwrap();
        let va = planted(fault, &dir);
        let head = std::fs::read_to_string(flow::repo_root().join("tests/faults").join(file)).unwrap();
        assert!(head.contains(&format!("the comparison {must_fail} ")), "{file} names the comparison {must_fail}");
        let bad = flow::va::grade_model(&kit(), &t, &va, &committed, &pre, &corners, &dir.join("model")).unwrap();
        assert!(!bad.pass(), "{file}: the model passed every comparison");
        let every = f.get("every_corner").and_then(|v| v.as_bool()).unwrap_or(false);
        let failed: Vec<&str> = corners.iter().copied().filter(|k| bad.compared.iter().any(|c| c.id == must_fail && c.corner == *k && !c.pass)).collect();
        if every {
            assert_eq!(failed, corners, "{file}: {must_fail} must fail at every corner: {:?}", bad.compared.iter().filter(|c| c.id == must_fail).collect::<Vec<_>>());
        } else {
            assert!(!failed.is_empty(), "{file}: {must_fail} agrees at every corner");
        }
    }
    proof.passed();
}
