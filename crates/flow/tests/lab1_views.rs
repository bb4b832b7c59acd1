//! Lab 1 as a course hands it out, in xschem: the symbol (labs/lab1/
//! lab1_ota.sym, one pin per port of the table, in its order, each of the
//! LEF's direction), the student's template and the testbench schematic
//! are the generator's (`um xschem lab1_ota` writes them); xschem netlists
//! each in batch mode; the reference drawn as a schematic of the kit's
//! symbols (the generator's, from the Subckt that writes the SPICE) grades
//! with the generator's figures to the last printed digit; the empty
//! template is refused with a clear message; the testbench's hookup gives
//! the op bench's supply current and output common mode.

mod common;
use cells::lab1_ota::{Lab1Ota, Sizing};
use common::{kit, scratch};
use std::path::{Path, PathBuf};
use std::process::Command;

fn labs() -> PathBuf {
    flow::repo_root().join("labs/lab1")
}

/// xschem in batch mode on `sch`, with labs/lab1/xschemrc copied into
/// `run` (so that lab1_ota.sym there finds the lab1_ota.sch beside it);
/// the netlist's text. `top_is_subckt`: the cell (1) or a
/// testbench (0). `empty`: the schematic's pins reach no device, and
/// xschem 3.4.7 then exits with 10 though it writes the netlist.
fn xschem_netlist(run: &Path, sch: &Path, name: &str, top_is_subckt: bool, empty: bool) -> String {
    let found = std::env::var_os("PATH").map(|p| std::env::split_paths(&p).any(|d| d.join("xschem").is_file())).unwrap_or(false);
    assert!(found, "xschem is not on PATH: lab 1's schematics cannot be netlisted (scripts/setup installs it)");
    let kit = kit();
    let pdk_root = kit.root.parent().unwrap().to_path_buf();
    // labs/lab1/xschemrc as a student has it beside the symbol: its own
    // folder (here `run`) first on the symbol path
    let rc = run.join("xschemrc");
    let lab_rc = std::fs::read_to_string(labs().join("xschemrc")).unwrap();
    std::fs::write(&rc, format!("set top_is_subckt {}\n{lab_rc}", u8::from(top_is_subckt))).unwrap();
    let home = run.join("home");
    let out = run.join("out");
    std::fs::create_dir_all(&home).unwrap();
    std::fs::create_dir_all(&out).unwrap();
    let _ = std::fs::remove_file(out.join(name));
    // xschem keeps its recent-files list under $HOME/.xschem: in build/
    let r = Command::new("xschem")
        .args(["--rcfile".as_ref(), rc.as_os_str(), "-n".as_ref(), "-s".as_ref(), "-q".as_ref(), "--no_x".as_ref(), "-o".as_ref(), out.as_os_str(), "-N".as_ref(), name.as_ref(), sch.as_os_str()])
        .current_dir(run)
        .env("HOME", &home)
        .env("PDK_ROOT", &pdk_root)
        .stdin(std::process::Stdio::null())
        .output()
        .expect("xschem runs");
    let said = format!("{}{}", String::from_utf8_lossy(&r.stdout), String::from_utf8_lossy(&r.stderr));
    let want = if empty { 10 } else { 0 };
    assert_eq!(r.status.code(), Some(want), "xschem on {}:\n{said}", sch.display());
    std::fs::read_to_string(out.join(name)).unwrap_or_else(|e| panic!("xschem wrote no {name}: {e}\n{said}"))
}

/// The grade's printed lines, less the first (it names the file).
fn printed(t: &spec::SpecTable, r: &checker::Report) -> Vec<String> {
    checker::table_text(t, r).lines().skip(1).map(str::to_string).collect()
}

/// The pins of an xschem symbol: (name, dir), in the file's order.
fn sym_pins(text: &str) -> Vec<(String, String)> {
    text.lines()
        .filter(|l| l.starts_with("B 5 "))
        .map(|l| {
            let attr = |k: &str| l.split(&format!("{k}=")).nth(1).and_then(|r| r.split([' ', '}']).next()).unwrap_or("").to_string();
            (attr("name"), attr("dir"))
        })
        .collect()
}

/// The LEF's direction of each pin, as xschem spells it.
fn lef_dirs(lef: &str) -> Vec<(String, String)> {
    let mut v = Vec::new();
    let mut pin = None;
    for l in lef.lines().map(str::trim) {
        if let Some(p) = l.strip_prefix("PIN ") {
            pin = Some(p.trim().to_string());
        } else if let (Some(p), Some(d)) = (&pin, l.strip_prefix("DIRECTION ")) {
            let d = match d.trim_end_matches(';').trim() {
                "INPUT" => "in",
                "OUTPUT" => "out",
                _ => "inout",
            };
            v.push((p.clone(), d.to_string()));
            pin = None;
        }
    }
    v
}

#[test]
fn xschem_schematics_netlist_and_the_reference_grades_as_the_generator() {
    let proof = spec::proof::Proof::begin("lab1_ota", "xschem_schematics_netlist_and_the_reference_grades_as_the_generator", &["symbol"]);
    let t = flow::load_table("lab1_ota").unwrap();

    // the committed views are the generator's
    for (name, text) in flow::lab1_xschem_views(&t).unwrap() {
        let committed = std::fs::read_to_string(labs().join(name)).unwrap_or_else(|e| panic!("labs/lab1/{name}: {e} (um xschem lab1_ota writes it)"));
        assert!(committed == text, "labs/lab1/{name} is not what `um xschem lab1_ota` writes: run it");
    }
    // the symbol: one pin per port, the table's order, the LEF's directions
    let sym = std::fs::read_to_string(labs().join("lab1_ota.sym")).unwrap();
    let pins = sym_pins(&sym);
    let names: Vec<&str> = pins.iter().map(|(n, _)| n.as_str()).collect();
    assert_eq!(names, t.block.ports, "the symbol's pins are the table's ports, in order");
    let lef = std::fs::read_to_string(flow::repo_root().join("datasheets/lab1_ota.lef")).unwrap();
    assert_eq!(pins, lef_dirs(&lef), "each pin's direction is the LEF's");

    // the reference: the generator's schematic, netlisted by xschem
    let run = scratch("lab1_xschem");
    let cell = Lab1Ota::new(Sizing::design());
    let sub = cell.netlist();
    let refdir = run.join("reference");
    std::fs::create_dir_all(&refdir).unwrap();
    std::fs::write(refdir.join("lab1_ota.sch"), cells::lab1_ota::xschem::reference(&sub)).unwrap();
    std::fs::copy(labs().join("lab1_ota.sym"), refdir.join("lab1_ota.sym")).unwrap();
    let stock = xschem_netlist(&refdir, &refdir.join("lab1_ota.sch"), "lab1_ota_xschem.spice", true, false);
    assert!(stock.lines().any(|l| l == format!(".subckt lab1_ota {}", t.block.ports.join(" "))), "xschem did not write the cell as .subckt lab1_ota with the table's ports:\n{stock}");
    let devices = |s: &str| s.lines().filter(|l| l.starts_with('X')).count();
    assert_eq!(devices(&stock), sub.elements.len(), "every instance of the generator is in xschem's netlist");
    let gen = run.join("lab1_ota.spice");
    std::fs::write(&gen, sub.to_spice()).unwrap();
    let stock_path = run.join("lab1_ota_xschem.spice");
    std::fs::write(&stock_path, &stock).unwrap();
    // both graded pre-layout by the checker, the table's Monte Carlo each
    // (the same seed; each device's draws keyed to its name, which xschem
    // keeps): the printed grades are the same to the last digit. The
    // table's count, not two draws: a two-draw sigma is no grade to pass.
    let grade = |p: &Path, w: &str| checker::check(&kit(), &t, p, checker::Admit::KitDevices, &run.join(w), flow::jobs().min(2), None, sim::Purpose::Grade).unwrap();
    let (a, b) = (grade(&gen, "sim_generator"), grade(&stock_path, "sim_xschem"));
    assert!(a.rejected.is_none() && b.rejected.is_none(), "{:?} {:?}", a.rejected, b.rejected);
    let (ma, mb) = (a.measured.as_ref().unwrap(), b.measured.as_ref().unwrap());
    assert!(ma.errors.is_empty() && mb.errors.is_empty(), "bench errors: {:?} {:?}", ma.errors, mb.errors);
    let want: usize = t.rows.iter().map(|r| if r.over == spec::Over::MonteCarlo { 1 } else { t.corners.len() }).sum();
    assert_eq!(a.grades.len(), want);
    assert!(a.grades.iter().all(|g| g.value.is_some()), "every row measured: {:?}", a.grades);
    let (pa, pb) = (printed(&t, &a), printed(&t, &b));
    for (x, y) in pa.iter().zip(pb.iter()) {
        assert_eq!(x, y, "the stock xschem netlist grades differently from the generator's");
    }
    assert_eq!(pa.len(), pb.len());
    // and the figures themselves, every bench key, are the same numbers
    assert_eq!(ma.corners, mb.corners, "the measured figures differ");
    assert!(a.pass(), "the reference passes its grade");

    // the empty template, copied to lab1_ota.sch as a student would, is
    // netlisted and refused with a clear message, before anything runs
    let tpl = run.join("template");
    std::fs::create_dir_all(&tpl).unwrap();
    std::fs::copy(labs().join("lab1_ota_template.sch"), tpl.join("lab1_ota.sch")).unwrap();
    std::fs::copy(labs().join("lab1_ota.sym"), tpl.join("lab1_ota.sym")).unwrap();
    let empty = xschem_netlist(&tpl, &tpl.join("lab1_ota.sch"), "lab1_ota.spice", true, true);
    assert!(empty.lines().any(|l| l.starts_with(".subckt lab1_ota ")), "{empty}");
    let p = tpl.join("out/lab1_ota.spice");
    let r = checker::check(&kit(), &t, &p, checker::Admit::KitDevices, &tpl.join("sim"), 1, Some(2), sim::Purpose::Grade).unwrap();
    let why = r.rejected.clone().unwrap_or_default();
    assert!(!r.pass() && why.contains("has no devices"), "the empty template must be refused as empty: {:?}", r.rejected);
    assert!(!tpl.join("sim/tt").exists(), "nothing ran for the empty template");

    // the testbench: the cell in unity feedback as the op bench hooks it
    // up, the reference behind the symbol; one op point at tt
    let tb = run.join("testbench");
    std::fs::create_dir_all(&tb).unwrap();
    for f in ["lab1_ota_tb.sch", "lab1_ota.sym"] {
        std::fs::copy(labs().join(f), tb.join(f)).unwrap();
    }
    std::fs::copy(refdir.join("lab1_ota.sch"), tb.join("lab1_ota.sch")).unwrap();
    let deck = xschem_netlist(&tb, &tb.join("lab1_ota_tb.sch"), "lab1_ota_tb.spice", false, false);
    let x1 = deck.lines().find(|l| l.starts_with("x1 ")).unwrap_or_else(|| panic!("no x1 in the testbench:\n{deck}"));
    assert_eq!(x1, "x1 vdd 0 ibias outn outp outp outn outp outn vcmref lab1_ota", "outp drives inn and cmsp, outn drives inp and cmsn");
    for l in ["Clp outp 0 2e-12", "Cln outn 0 2e-12", "Ib vdd ibias 2e-5", "Vref vcmref 0 9e-1", "Vdd vdd 0 1.8e0"] {
        assert!(deck.lines().any(|x| x.starts_with(l)), "the testbench has no `{l}`:\n{deck}");
    }
    let b = kit::ngspice::run_batch(&tb.join("ngspice"), &deck, &[]).expect("ngspice runs");
    let val = |k: &str| -> f64 {
        b.log.lines().find_map(|l| l.trim().strip_prefix(k).and_then(|r| r.trim().strip_prefix('=')).and_then(|v| v.trim().parse().ok())).unwrap_or_else(|| panic!("no {k} in the testbench's log:\n{}", b.log))
    };
    let pre_idd = ma.get("tt", "op.idd_a").unwrap();
    let pre_cm = ma.get("tt", "op.vocm_err_v").unwrap();
    let idd = val("idd");
    let vocm = val("vocm");
    assert!((idd / pre_idd - 1.0).abs() < 1e-4, "testbench idd {idd} against the op bench's {pre_idd}");
    assert!((vocm - 0.9 - pre_cm).abs() < 1e-5, "testbench output CM {vocm} against 0.9 V + {pre_cm}");
    proof.passed();
}

/// The lab sheet's table is the spec table's: the text between its markers
/// is what `um lab-table lab1_ota` writes from specs/lab1_ota.toml.
#[test]
fn lab_sheet_table_is_the_spec_table() {
    let t = flow::load_table("lab1_ota").unwrap();
    let sheet = std::fs::read_to_string(labs().join("README.md")).expect("labs/lab1/README.md");
    let start = sheet.lines().position(|l| l.starts_with("<!-- lab-table:")).expect("labs/lab1/README.md has its table's start marker");
    let end = sheet.lines().position(|l| l.starts_with("<!-- end lab-table")).expect("labs/lab1/README.md has its table's end marker");
    let inside: Vec<&str> = sheet.lines().skip(start + 1).take(end.saturating_sub(start + 1)).collect();
    let want = flow::datasheet::lab_table(&t);
    let want: Vec<&str> = want.lines().collect();
    assert_eq!(inside, want, "labs/lab1/README.md's table differs from specs/lab1_ota.toml: paste `um lab-table lab1_ota` between its markers");
    // and every row of the table is in it, with its limit
    for r in &t.rows {
        assert!(inside.iter().any(|l| l.starts_with(&format!("| {} | ", r.id)) && l.contains(&checker::eng(r.limit, &r.unit))), "row {} is not in the sheet's table", r.id);
    }
}
