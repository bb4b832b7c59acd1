//! Lab 5 as a course hands it out: the SPICE template (labs/lab5/
//! lab5_aft_analog_template.spice) and the xschem template
//! (labs/lab5/lab5_aft_analog_template.sch, the generator's: `um xschem
//! lab5_aft`), each with the table's ports; xschem netlists the schematic
//! in batch mode with labs/lab5/xschemrc; both, untouched, are refused by
//! the checker with a clear message; the instance names the template gives
//! are the reference's (the Pelgrom estimate reads the input pair by them).

mod common;
use common::{kit, scratch};
use std::path::Path;
use std::process::Command;

/// xschem in batch mode on `sch` with labs/lab5/xschemrc (lab 1's settings
/// and this folder), the top level a .subckt; the netlist's text. An empty
/// schematic (pins, no device) makes xschem 3.4.7 exit 10 though it writes
/// the netlist (as lab 1's template).
fn xschem_netlist(run: &Path, sch: &Path, name: &str) -> String {
    let found = std::env::var_os("PATH").map(|p| std::env::split_paths(&p).any(|d| d.join("xschem").is_file())).unwrap_or(false);
    assert!(found, "xschem is not on PATH: lab 5's template cannot be netlisted (scripts/setup installs it)");
    let pdk_root = kit().root.parent().unwrap().to_path_buf();
    let rc = run.join("xschemrc");
    let lab_rc = flow::repo_root().join("labs/lab5/xschemrc");
    std::fs::write(&rc, format!("set top_is_subckt 1\nsource {}\n", lab_rc.display())).unwrap();
    let (home, out) = (run.join("home"), run.join("out"));
    std::fs::create_dir_all(&home).unwrap();
    std::fs::create_dir_all(&out).unwrap();
    let r = Command::new("xschem")
        .args(["--rcfile".as_ref(), rc.as_os_str(), "-n".as_ref(), "-s".as_ref(), "-q".as_ref(), "--no_x".as_ref(), "-o".as_ref(), out.as_os_str(), "-N".as_ref(), name.as_ref(), sch.as_os_str()])
        .current_dir(run)
        .env("HOME", &home)
        .env("PDK_ROOT", &pdk_root)
        .stdin(std::process::Stdio::null())
        .output()
        .expect("xschem runs");
    let said = format!("{}{}", String::from_utf8_lossy(&r.stdout), String::from_utf8_lossy(&r.stderr));
    assert_eq!(r.status.code(), Some(10), "xschem on {}:\n{said}", sch.display());
    std::fs::read_to_string(out.join(name)).unwrap_or_else(|e| panic!("xschem wrote no {name}: {e}\n{said}"))
}

#[test]
fn templates_are_the_generators_and_refused_untouched() {
    let proof = spec::proof::Proof::begin("lab5_aft", "templates_are_the_generators_and_refused_untouched", &["template"]);
    let t = flow::load_table("lab5_aft").unwrap();
    let labs = flow::repo_root().join("labs/lab5");
    for (name, text) in flow::lab5_xschem_views(&t).unwrap() {
        assert_eq!(std::fs::read_to_string(labs.join(name)).unwrap(), text, "labs/lab5/{name} is not the generator's: run um xschem lab5_aft");
    }
    let run = scratch("lab5_kit");
    // as the student does: the template copied to lab5_aft_analog.sch
    // (xschem names the subcircuit after the file)
    let sch = run.join("lab5_aft_analog.sch");
    std::fs::copy(labs.join("lab5_aft_analog_template.sch"), &sch).unwrap();
    let net = xschem_netlist(&run, &sch, "lab5_aft_analog.spice");
    let sub = net.lines().find(|l| l.to_ascii_lowercase().starts_with(".subckt ")).unwrap_or_else(|| panic!("no .subckt in xschem's netlist:\n{net}"));
    let ports: Vec<String> = sub.split_whitespace().skip(2).map(str::to_ascii_lowercase).collect();
    assert_eq!(sub.split_whitespace().nth(1).unwrap().to_ascii_lowercase(), "lab5_aft_analog", "{sub}");
    let (mut a, mut b) = (ports.clone(), t.block.ports.clone());
    a.sort();
    b.sort();
    assert_eq!(a, b, "the schematic's pins are the table's ports");
    let xs = run.join("xschem_template.spice");
    std::fs::write(&xs, &net).unwrap();
    let kit = kit();
    for (what, p) in [("SPICE", labs.join("lab5_aft_analog_template.spice")), ("xschem", xs)] {
        let r = checker::check(&kit, &t, &p, checker::Admit::KitDevices, &run.join(what), 1, Some(0), sim::Purpose::Grade).unwrap();
        let why = r.rejected.clone().unwrap_or_else(|| panic!("the untouched {what} template was admitted"));
        assert!(why.contains("has no devices"), "{what}: {why}");
        assert!(!run.join(what).join("tt").exists(), "nothing ran");
    }
    // the template's header names the table's ports in its order, and its
    // instance names are the reference's (the Pelgrom estimate reads the
    // input pair by them)
    let tpl = std::fs::read_to_string(labs.join("lab5_aft_analog_template.spice")).unwrap();
    assert!(tpl.contains(&format!(".subckt lab5_aft_analog {}", t.block.ports.join(" "))));
    let reference = cells::lab5_aft::Lab5AftAnalog::new().spice();
    let names: Vec<&str> = tpl.lines().filter_map(|l| l.strip_prefix("* X")).filter_map(|l| l.split_whitespace().next()).collect();
    assert!(names.len() >= 6, "{names:?}");
    for n in names {
        assert!(reference.lines().any(|l| l.starts_with(&format!("X{n} "))), "the template's X{n} is not an instance of the reference");
    }
    for e in &t.estimates {
        if let spec::Estimate::Pelgrom { input, pairs, .. } = e {
            for n in input.iter().chain(pairs.iter().flatten()) {
                assert!(reference.lines().any(|l| l.to_ascii_lowercase().starts_with(&format!("{n} "))), "estimate {}: {n} is not an instance of the reference", e.id());
                assert!(tpl.to_ascii_lowercase().contains(&format!("* {n} ")), "estimate {}: the template does not name {n}", e.id());
            }
        }
    }
    proof.passed();
}
