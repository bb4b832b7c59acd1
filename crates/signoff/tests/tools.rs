//! The tool gates against the kit's tools, each shown to pass a good input
//! and fail a bad one. Inputs: the kit's own standard cells, read in place
//! (never copied), and small GDS written here with gds21. Without a kit
//! every test fails with a `nokit:` message.

mod common;
use common::{kit, stdcell_gds, stdcell_spice, workdir, write_gds, Cell, INV};
use signoff::{drc_klayout, drc_magic, extract_lvs, extract_pex, lvs, lvs_cell, PexMode};
use std::time::Instant;

/// Two diffusion rectangles 0.20 um apart (difftap.3 wants 0.27), under nsdm.
fn difftap3_gds(dir: &std::path::Path) -> std::path::PathBuf {
    let mut c = Cell::new("signoff_difftap3");
    c.rect((65, 20), 0, 0, 1000, 1000)
        .rect((65, 20), 1200, 0, 2200, 1000)
        .rect((93, 44), -200, -200, 2400, 1200);
    let p = dir.join("signoff_difftap3.gds");
    write_gds(&p, vec![c.into_struct()]);
    p
}

/// A lone met1 rectangle, clean in both decks.
fn met1_gds(dir: &std::path::Path) -> std::path::PathBuf {
    let mut c = Cell::new("signoff_met1");
    c.rect((68, 20), 0, 0, 1000, 1000);
    let p = dir.join("signoff_met1.gds");
    write_gds(&p, vec![c.into_struct()]);
    p
}

fn timed<T>(what: &str, f: impl FnOnce() -> T) -> T {
    let t = Instant::now();
    let r = f();
    println!("time: {what}: {:.1} s", t.elapsed().as_secs_f64());
    r
}

#[test]
fn klayout_passes_inv1_and_fails_difftap3() {
    let k = kit();
    let w = workdir("klayout");
    let good = timed("klayout drc inv_1", || {
        drc_klayout(&k, &stdcell_gds(&k), INV, &w).unwrap()
    });
    println!("{}", good.summary());
    assert_eq!(good.total, 0, "{}", good.summary());
    assert!(good.report_path.is_file());
    assert!(good.deck.ends_with("sky130A_mr.drc"));

    let bad_gds = difftap3_gds(&w);
    let bad = timed("klayout drc difftap3", || {
        drc_klayout(&k, &bad_gds, "signoff_difftap3", &w).unwrap()
    });
    println!("{}", bad.summary());
    assert!(
        bad.by_rule.get("difftap.3").copied().unwrap_or(0) >= 1,
        "{}",
        bad.summary()
    );
    assert_eq!(bad.total, bad.by_rule.values().sum::<usize>());

    // an unknown top cell stops the deck (exit 1, no report): an error, not a pass
    let e = drc_klayout(&k, &bad_gds, "no_such_cell", &w).unwrap_err();
    assert!(format!("{e:#}").contains("KLayout exited with Some(1)") && format!("{e:#}").contains("no_such_cell not found"), "{e:#}");
    // a missing GDS is an error
    assert!(drc_klayout(&k, &w.join("missing.gds"), "x", &w).is_err());
}

#[test]
fn magic_drc_passes_clean_and_fails_difftap3_and_lone_inv1() {
    let k = kit();
    let w = workdir("magic_drc");
    let clean_gds = met1_gds(&w);
    let clean = timed("magic drc met1", || {
        drc_magic(&k, &clean_gds, "signoff_met1", &w).unwrap()
    });
    println!("{}", clean.summary());
    assert_eq!(clean.total, 0, "{}", clean.summary());

    let bad_gds = difftap3_gds(&w);
    let bad = timed("magic drc difftap3", || {
        drc_magic(&k, &bad_gds, "signoff_difftap3", &w).unwrap()
    });
    println!("{}", bad.summary());
    assert!(
        bad.by_rule.keys().any(|r| r.contains("diff/tap.3")),
        "{}",
        bad.summary()
    );

    // a lone standard cell shows the latch-up / nwell tap faults of drc(full)
    let inv = timed("magic drc inv_1", || {
        drc_magic(&k, &stdcell_gds(&k), INV, &w).unwrap()
    });
    println!("{}", inv.summary());
    assert!(inv.total > 0);
    assert!(
        inv.by_rule
            .keys()
            .any(|r| r.contains("LU.") || r.contains("nwell.4")),
        "{}",
        inv.summary()
    );

    // an unknown cell is an error (Magic would otherwise create it empty and pass)
    let e = drc_magic(&k, &bad_gds, "no_such_cell", &w).unwrap_err();
    assert!(format!("{e:#}").contains("no_such_cell"), "{e:#}");
}

#[test]
fn lvs_matches_inv1_and_fails_property_and_topology_errors() {
    let k = kit();
    let w = workdir("lvs");
    let lay = timed("magic extract inv_1", || {
        extract_lvs(&k, &stdcell_gds(&k), INV, &w).unwrap()
    });
    let text = std::fs::read_to_string(&lay).unwrap();
    assert!(
        text.contains("sky130_fd_pr__nfet_01v8") && text.contains("w=0.65"),
        "{text}"
    );

    let good = timed("netgen lvs inv_1", || {
        lvs(&k, &lay, &stdcell_spice(&k), INV, &w).unwrap()
    });
    println!("{good:#?}");
    assert!(good.matched, "{:?}", good.problems);
    assert!(good.problems.is_empty());

    // the nfet 0.55 instead of 0.65 um wide: a property error
    let sch = w.join("signoff_inv1_wrong_w.spice");
    std::fs::write(
        &sch,
        format!(".subckt {INV} A VGND VNB VPB VPWR Y\nX0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15\nX1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n.ends\n"),
    )
    .unwrap();
    let bad = timed("netgen lvs wrong w", || {
        lvs(&k, &lay, &sch, INV, &w).unwrap()
    });
    println!("{bad:#?}");
    assert!(!bad.matched);
    assert!(
        bad.problems
            .iter()
            .any(|p| p.contains("Property errors were found")),
        "{:?}",
        bad.problems
    );
    // netgen still says "Circuits match uniquely." here: the gate must not believe it
    let report = std::fs::read_to_string(&bad.report_path).unwrap();
    assert!(report.contains("Circuits match uniquely."));

    // the pfet's gate and drain swapped: pin matching fails
    let sch = w.join("signoff_inv1_swapped.spice");
    std::fs::write(
        &sch,
        format!(".subckt {INV} A VGND VNB VPB VPWR Y\nX0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\nX1 VPWR Y A VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n.ends\n"),
    )
    .unwrap();
    let bad = lvs(&k, &lay, &sch, INV, &w).unwrap();
    println!("{bad:#?}");
    assert!(!bad.matched);
    assert!(
        bad.problems
            .iter()
            .any(|p| p.contains("failed pin matching")),
        "{:?}",
        bad.problems
    );

    // a schematic without the cell: never a match
    let sch = w.join("signoff_other_cell.spice");
    std::fs::write(&sch, ".subckt other a b\nR1 a b 1k\n.ends\n").unwrap();
    match lvs(&k, &lay, &sch, INV, &w) {
        Ok(r) => assert!(!r.matched, "{r:?}"),
        Err(e) => println!("missing cell is an error: {e:#}"),
    }
    // a missing netlist is an error
    assert!(lvs(&k, &w.join("missing.spice"), &lay, INV, &w).is_err());
}

#[test]
fn pex_wraps_in_schematic_port_order_and_runs_in_ngspice() {
    let k = kit();
    let w = workdir("pex");
    // the schematic's order (kit spice), not Magic's label order
    let ports: Vec<String> = ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
        .iter()
        .map(|s| s.to_string())
        .collect();
    let c = timed("magic pex C inv_1", || {
        extract_pex(&k, &stdcell_gds(&k), INV, &ports, PexMode::C, &w).unwrap()
    });
    let text = std::fs::read_to_string(&c).unwrap();
    println!("{text}");
    let inner = signoff::pex::find_subckt(&text, &format!("{INV}_pex")).unwrap();
    assert_eq!(inner.ports.len(), 6);
    assert_ne!(
        inner.ports, ports,
        "Magic's order differs from the schematic's in this cell"
    );
    let outer = signoff::pex::find_subckt(&text, INV).unwrap();
    assert_eq!(outer.ports, ports);
    assert!(
        text.lines().any(|l| l.starts_with('C')),
        "no capacitors in C mode"
    );

    let rc = timed("magic pex RC inv_1", || {
        extract_pex(&k, &stdcell_gds(&k), INV, &ports, PexMode::RC, &w).unwrap()
    });
    let rtext = std::fs::read_to_string(&rc).unwrap();
    assert!(
        rtext.lines().any(|l| l.starts_with('R')),
        "no resistors in RC mode"
    );
    assert!(rtext.lines().any(|l| l.starts_with('C')));
    assert_eq!(signoff::pex::find_subckt(&rtext, INV).unwrap().ports, ports);

    // a port the layout does not have is an error
    let mut more = ports.clone();
    more.push("Z".into());
    let e = extract_pex(&k, &stdcell_gds(&k), INV, &more, PexMode::C, &w).unwrap_err();
    assert!(format!("{e:#}").contains("missing"), "{e:#}");

    // ngspice instantiates the wrapped cell exactly as the schematic: an
    // inverter with A low drives Y high, with A high drives Y low
    for (a, want_high) in [(0.0, true), (1.8, false)] {
        let dir = w.join(format!("ngspice_a{a}"));
        std::fs::create_dir_all(&dir).unwrap();
        std::fs::write(dir.join(".spiceinit"), kit::SPICEINIT).unwrap();
        let deck = format!(
            "* wrapped pex inverter\n.lib {} tt\n.include {}\nVDD vpwr 0 1.8\nVA a 0 {a}\nX1 a 0 0 vpwr vpwr y {INV}\n.control\nop\nprint v(y)\nquit\n.endc\n.end\n",
            k.model_lib().display(),
            rc.display()
        );
        std::fs::write(dir.join("tb.spice"), deck).unwrap();
        let t = Instant::now();
        let out = std::process::Command::new("ngspice")
            .arg("-b")
            .arg("tb.spice")
            .current_dir(&dir)
            .output()
            .unwrap();
        println!(
            "time: ngspice op on the wrapped RC netlist: {:.1} s",
            t.elapsed().as_secs_f64()
        );
        let so = String::from_utf8_lossy(&out.stdout);
        let v: f64 = so
            .lines()
            .find_map(|l| {
                l.trim()
                    .strip_prefix("v(y) = ")
                    .map(|x| x.trim().parse().unwrap())
            })
            .unwrap_or_else(|| {
                panic!(
                    "no v(y) in ngspice output:\n{so}\n{}",
                    String::from_utf8_lossy(&out.stderr)
                )
            });
        println!("A={a} V: v(y) = {v}");
        assert_eq!(v > 0.9, want_high, "v(y) = {v}");
    }
}

/// On the kit's inverter, a schematic with A and Y swapped on its
/// `.subckt` line: netgen pairs top-level pins by name and says "Circuits
/// match uniquely."; the gate's pin order fails naming both. The kit's
/// own schematic, in its own order, passes both.
#[test]
fn lvs_cell_fails_inv1_with_two_ports_swapped_that_netgen_matches() {
    let k = kit();
    let w = workdir("lvs_pin_order");
    let lay = extract_lvs(&k, &stdcell_gds(&k), INV, &w).unwrap();
    let ports: Vec<String> = ["A", "VGND", "VNB", "VPB", "VPWR", "Y"].map(String::from).to_vec();
    let good = lvs_cell(&k, &lay, &stdcell_spice(&k), INV, &ports, &w).unwrap();
    assert!(good.matched, "{:?}", good.problems);
    let sch = w.join("signoff_inv1_ports_swapped.spice");
    std::fs::write(
        &sch,
        format!(".subckt {INV} Y VGND VNB VPB VPWR A\nX0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\nX1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n.ends\n"),
    )
    .unwrap();
    let alone = lvs(&k, &lay, &sch, INV, &w).unwrap();
    assert!(alone.matched, "netgen alone: {:?}", alone.problems);
    let r = lvs_cell(&k, &lay, &sch, INV, &ports, &w).unwrap();
    assert!(!r.matched);
    assert_eq!(r.problems.len(), 1, "{:?}", r.problems);
    assert!(
        r.problems[0].starts_with("pin order: ")
            && r.problems[0].contains("y at position 1 where the cell has a")
            && r.problems[0].contains("a at position 6 where the cell has y"),
        "{:?}",
        r.problems
    );
}
