//! LVS over several items, one item at a time, against the kit's tools:
//! Magic extraction and netgen with the kit's setup file, on a synthetic
//! GDS written here with gds21 (rectangles only; not meant to be DRC
//! clean).
//!
//! The cell: a p-tap on `b` and three nfets side by side, each 2 um wide,
//! 0.5, 0.6 and 0.7 um long (M1, M2, M3), drain `d<i>` on the right,
//! gate `g<i>` on a poly pad above, sources joined on `s` by an li1 bar.
//! Every port is an li1 pin label (67/16 and 67/5). The lengths differ so
//! that no two devices are interchangeable: netgen resolves a symmetry
//! between like devices by property value before pin names, and then
//! pairs a device off in one property with its twin and reports swapped
//! pins (measured, see the last test).
//!
//! netgen's tolerance for the kit's MOSFETs is `tolerance {w 0.01} {l
//! 0.01}` (sky130A_setup.tcl), applied to the difference over the mean:
//! 2|a - b|/(a + b) > 1 % fails (measured: 2 against 2.0201 passes, 2.0202
//! fails; 1.9801 passes, 1.98 fails). On the 5 nm grid that puts W = 2 um
//! between 2.020 (passes) and 2.025 (fails) above, 1.985 and 1.980 below,
//! and L = 0.7 um between 0.705 and 0.710 above, 0.695 and 0.690 below.

mod common;
use common::{kit, workdir, write_gds, Cell};
use signoff::{extract_lvs, lvs, LvsReport};

const DIFF: (i16, i16) = (65, 20);
const TAP: (i16, i16) = (65, 44);
const POLY: (i16, i16) = (66, 20);
const LICON: (i16, i16) = (66, 44);
const LI1: (i16, i16) = (67, 20);
const NSDM: (i16, i16) = (93, 44);
const PSDM: (i16, i16) = (94, 20);
const NPC: (i16, i16) = (95, 20);

const TOP: &str = "lvs_items";
/// Every device's width, as drawn and in the schematic (nm).
const W: i32 = 2000;
/// The devices' lengths (nm).
const L: [i32; 3] = [500, 600, 700];
/// Source/drain length beside the gate, device pitch (nm).
const SD: i32 = 700;
const PITCH: i32 = 6000;

const SCH: &str = ".subckt lvs_items g1 g2 g3 d1 d2 d3 s b
XM1 d1 g1 s b sky130_fd_pr__nfet_01v8 w=2 l=0.5
XM2 d2 g2 s b sky130_fd_pr__nfet_01v8 w=2 l=0.6
XM3 d3 g3 s b sky130_fd_pr__nfet_01v8 w=2 l=0.7
.ends
";

const PORTS: [&str; 8] = ["g1", "g2", "g3", "d1", "d2", "d3", "s", "b"];

/// What is planted: at most one item off.
#[derive(Clone, Copy, Default)]
struct Plant {
    /// Width and length added to each device (nm).
    dw: [i32; 3],
    dl: [i32; 3],
    /// One port's label set this far past the right edge of its li1 (a
    /// drain strip) or the top edge (a gate pad); 0: on the edge.
    label_off: Option<(&'static str, i32)>,
    /// Two ports' labels swapped.
    swap: Option<(&'static str, &'static str)>,
    /// Every device drawn this long instead (a cell of like devices).
    same_l: Option<i32>,
}

/// A column of licons on a diffusion of height `h`, from y = 0.4 um.
fn licon_col(c: &mut Cell, x: i32, h: i32) {
    let mut y = 400;
    while y + 470 <= h {
        c.rect(LICON, x, y, x + 170, y + 170);
        y += 500;
    }
}

fn draw(p: &Plant) -> Cell {
    let mut c = Cell::new(TOP);
    let name = |n: &'static str| match p.swap {
        Some((a, b)) if n == a => b,
        Some((a, b)) if n == b => a,
        _ => n,
    };
    // a label at (x, y), or `off` past the shape's edge `edge` (along x
    // when `along_x`, else along y)
    let label = |c: &mut Cell, n: &'static str, (x, y): (i32, i32), edge: i32, along_x: bool| {
        let (x, y) = match p.label_off {
            Some((m, off)) if m == n && along_x => (edge + off, y),
            Some((m, off)) if m == n => (x, edge + off),
            _ => (x, y),
        };
        c.pin(67, name(n), x, y);
    };
    let (ds, gs) = (["d1", "d2", "d3"], ["g1", "g2", "g3"]);
    for i in 0..3 {
        let x0 = i as i32 * PITCH;
        let (w, l) = (W + p.dw[i], p.same_l.unwrap_or(L[i]) + p.dl[i]);
        let x1 = x0 + 2 * SD + l;
        c.rect(DIFF, x0, 0, x1, w);
        c.rect(NSDM, x0 - 200, -200, x1 + 200, w + 200);
        // the gate, and its contact on a pad of the poly above the diffusion
        let (px0, px1) = (x0 + SD, x0 + SD + l);
        c.rect(POLY, px0, -300, px1, W + 1300);
        let cx = (px0 + px1) / 2;
        c.rect(LICON, cx - 85, W + 900, cx + 85, W + 1070);
        c.rect(NPC, cx - 250, W + 750, cx + 250, W + 1220);
        c.rect(LI1, cx - 165, W + 820, cx + 165, W + 1150);
        label(&mut c, gs[i], (cx, W + 985), W + 1150, false);
        // the source, down to the bar; the drain
        licon_col(&mut c, x0 + 265, w);
        c.rect(LI1, x0 + 185, -1400, x0 + 515, W - 300);
        licon_col(&mut c, x1 - 435, w);
        c.rect(LI1, x1 - 515, 320, x1 - 185, W - 300);
        label(&mut c, ds[i], (x1 - 350, 1000), x1 - 185, true);
    }
    c.rect(LI1, 185, -1400, 2 * PITCH + 515, -1100);
    c.pin(67, name("s"), 1000, -1250);
    // the body: a p-tap
    c.rect(TAP, -2500, 0, -2000, W);
    c.rect(PSDM, -2700, -200, -1800, W + 200);
    licon_col(&mut c, -2335, W);
    c.rect(LI1, -2415, 320, -1920, W - 300);
    c.pin(67, name("b"), -2170, 1000);
    c
}

/// Draw, extract and compare; the layout netlist's text beside the report.
fn run(case: &str, p: &Plant, sch: &str) -> (LvsReport, String) {
    let k = kit();
    let w = workdir(&format!("lvs_items-{case}"));
    let gds = w.join(format!("{TOP}.gds"));
    write_gds(&gds, vec![draw(p).into_struct()]);
    let lay = extract_lvs(&k, &gds, TOP, &w).unwrap();
    let text = std::fs::read_to_string(&lay).unwrap();
    let s = w.join("sch.spice");
    std::fs::write(&s, sch).unwrap();
    let r = lvs(&k, &lay, &s, TOP, &w).unwrap();
    println!("{case}: matched {}, {:?}", r.matched, r.problems);
    (r, text)
}

/// The extracted device line of drain `d`.
fn device_line<'a>(netlist: &'a str, d: &str) -> &'a str {
    netlist
        .lines()
        .find(|l| l.starts_with('X') && l.split_whitespace().nth(1) == Some(d))
        .unwrap_or_else(|| panic!("no device on drain {d} in\n{netlist}"))
}

/// The ports that netgen's pin table reports unmatched or swapped.
fn pins_named(r: &LvsReport) -> Vec<String> {
    let mut v: Vec<String> = r
        .problems
        .iter()
        .filter(|p| p.contains("**Mismatch**") || p.contains("(no matching pin)"))
        .flat_map(|p| {
            p.split('|')
                .map(|s| {
                    s.replace("**Mismatch**", "")
                        .replace("(no matching pin)", "")
                })
                .map(|s| s.trim().to_string())
                .filter(|s| !s.is_empty())
                .collect::<Vec<_>>()
        })
        .collect();
    v.sort();
    v.dedup();
    v
}

/// The cell as drawn matches: every port on its net, every W and L within
/// a grid step of the schematic's.
#[test]
fn three_devices_match() {
    let (r, net) = run("good", &Plant::default(), SCH);
    assert!(r.matched, "{:?}", r.problems);
    for (d, l) in [("d1", "l=0.5"), ("d2", "l=0.6"), ("d3", "l=0.7")] {
        let line = device_line(&net, d);
        assert!(line.contains(&format!("w=2 {l}")), "{line}");
    }
}

/// One port's label one 5 nm grid step past the edge of its shape (d2 past
/// its drain strip's right edge, g3 past its gate pad's top edge) while
/// the seven others stay on theirs: the port's net loses its name, netgen
/// finds no layout pin for it, LVS fails, and the problems name that port
/// alone. The same label exactly on the edge is on the shape and matches.
#[test]
fn one_port_label_one_grid_step_off_its_shape_fails_naming_it() {
    for port in ["d2", "g3"] {
        let (r, net) = run(
            &format!("label_{port}_on_edge"),
            &Plant {
                label_off: Some((port, 0)),
                ..Default::default()
            },
            SCH,
        );
        assert!(r.matched, "{port} on the edge: {:?}", r.problems);
        assert!(net
            .lines()
            .any(|l| l.starts_with('X') && l.split_whitespace().any(|t| t == port)));

        let (r, net) = run(
            &format!("label_{port}_off"),
            &Plant {
                label_off: Some((port, 5)),
                ..Default::default()
            },
            SCH,
        );
        assert!(!r.matched, "{port} off its shape must fail LVS");
        // Magic keeps the port, on no device: the device's terminal is unnamed
        assert!(
            !net.lines()
                .any(|l| l.starts_with('X') && l.split_whitespace().any(|t| t == port)),
            "{net}"
        );
        assert!(
            r.problems
                .iter()
                .any(|p| p == &format!("{port} |(no matching pin)")),
            "{port}: {:?}",
            r.problems
        );
        assert_eq!(pins_named(&r), [port], "{port}: {:?}", r.problems);
        assert!(
            !r.problems.iter().any(|p| p.contains("property")),
            "{port}: {:?}",
            r.problems
        );
    }
}

/// Two ports' labels swapped (d1 on M2's drain, d2 on M1's): the pin
/// table names those two and no other port.
#[test]
fn two_port_labels_swapped_fail_naming_both() {
    let (r, _) = run(
        "swap_d1_d2",
        &Plant {
            swap: Some(("d1", "d2")),
            ..Default::default()
        },
        SCH,
    );
    assert!(!r.matched);
    assert!(
        r.problems.iter().any(|p| p.contains("failed pin matching")),
        "{:?}",
        r.problems
    );
    assert_eq!(pins_named(&r), ["d1", "d2"], "{:?}", r.problems);
}

/// The property error that names device `m` (the schematic's name) and
/// property `prop` with the layout's value `lay` against the schematic's
/// `sch`; every property error names `m` alone.
fn assert_property_error(r: &LvsReport, m: &str, prop: &str, lay: &str, sch: &str) {
    assert!(!r.matched, "{m} {prop}={lay} must fail: {:?}", r.problems);
    let errs: Vec<&String> = r
        .problems
        .iter()
        .filter(|p| p.starts_with("property error: "))
        .collect();
    assert_eq!(errs.len(), 1, "{:?}", r.problems);
    let e = errs[0];
    assert!(
        e.contains(&format!("vs. sky130_fd_pr__nfet_01v8:{m}: "))
            && e.contains(&format!(": {prop} circuit1: {lay} circuit2: {sch} ")),
        "{e}"
    );
    // and nothing else is off: the problems are that error, netgen's
    // summary line and the JSON report's properties entry
    assert!(
        r.problems
            .iter()
            .any(|p| p == "Property errors were found."),
        "{:?}",
        r.problems
    );
    assert!(
        r.problems.iter().all(|p| p.starts_with("property error: ")
            || p == "Property errors were found."
            || p.starts_with("lvs_items vs lvs_items: properties ")),
        "{:?}",
        r.problems
    );
}

/// One device's W one grid step past netgen's 1 % while the two others
/// are exact: M2 2.025 um (above) or 1.980 um (below) fails, naming M2's
/// w; 2.020 and 1.985 um (the last grid steps inside) match. M1 and M3
/// past the limit are named likewise.
#[test]
fn one_device_w_one_grid_step_past_the_tolerance_fails_naming_it() {
    for (i, dw, pass) in [
        (1, 20, true),
        (1, 25, false),
        (1, -15, true),
        (1, -20, false),
        (0, 25, false),
        (2, -20, false),
    ] {
        let mut p = Plant::default();
        p.dw[i] = dw;
        let m = format!("M{}", i + 1);
        let (r, net) = run(&format!("w_{m}_{dw}"), &p, SCH);
        let w = format!("{}", (W + dw) as f64 / 1000.0);
        let line = device_line(&net, &format!("d{}", i + 1));
        assert!(line.contains(&format!(" w={w} ")), "{line}");
        if pass {
            assert!(r.matched, "{m} w={w}: {:?}", r.problems);
        } else {
            assert_property_error(&r, &m, "w", &w, "2");
        }
    }
}

/// One device's L one grid step past netgen's 1 %: M3 0.710 or 0.690 um
/// fails, naming M3's l; 0.705 and 0.695 um match.
#[test]
fn one_device_l_one_grid_step_past_the_tolerance_fails_naming_it() {
    for (dl, pass) in [(5, true), (10, false), (-5, true), (-10, false)] {
        let mut p = Plant::default();
        p.dl[2] = dl;
        let (r, net) = run(&format!("l_M3_{dl}"), &p, SCH);
        let l = format!("{}", (700 + dl) as f64 / 1000.0);
        let line = device_line(&net, "d3");
        assert!(line.contains(&format!(" l={l}")), "{line}");
        if pass {
            assert!(r.matched, "M3 l={l}: {:?}", r.problems);
        } else {
            assert_property_error(&r, "M3", "l", &l, "0.7");
        }
    }
}

/// Where devices are alike (all three 0.6 um long, like the two sides of
/// a differential pair), netgen resolves their symmetry by property value
/// before pin names: the one device drawn too wide (the layout's M2) is
/// paired with another schematic device, whose pins it then reports
/// swapped (measured: "1 vs. M1", d1/d2 and g1/g2 mismatched). The verdict
/// still fails, and the property error still gives the value drawn, but
/// the device and pins it names may be the off device's twin. lab1_ota's
/// pair-narrow fault shows the same in the real cell (M1 narrowed, M2
/// named, inp/inn and outp/outn reported swapped).
#[test]
fn like_devices_one_too_wide_fails_but_netgen_may_name_its_twin() {
    let sch = SCH.replace("l=0.5", "l=0.6").replace("l=0.7", "l=0.6");
    let same = Plant {
        same_l: Some(600),
        ..Default::default()
    };
    let (r, _) = run("like_good", &same, &sch);
    assert!(r.matched, "{:?}", r.problems);
    let mut p = same;
    p.dw[1] = 25;
    let (r, _) = run("like_w_M2_25", &p, &sch);
    assert!(!r.matched);
    let errs: Vec<&String> = r
        .problems
        .iter()
        .filter(|p| p.starts_with("property error: "))
        .collect();
    assert_eq!(errs.len(), 1, "{:?}", r.problems);
    assert!(
        errs[0].contains(": w circuit1: 2.025 circuit2: 2 "),
        "{}",
        errs[0]
    );
    // whatever pins it reports swapped, they are the like devices' own
    let pins = pins_named(&r);
    assert!(
        pins.iter().all(|p| PORTS[..6].contains(&p.as_str())),
        "{pins:?}"
    );
    println!("named: {}; pins reported: {pins:?}", errs[0]);
}
