//! The layout check's gate-contact rule on synthetic GDS written here with
//! gds21 (rectangles only; not meant to be DRC clean): a MOSFET finger
//! whose poly resistance as a gate contacted at one end, R_sheet*W/(3L),
//! is past `ONE_END_GATE_MAX_OHMS` (one-end contact allowed up to 7.5 um
//! at L = 0.5 um) must have a licon on its poly on both sides of the
//! diffusion.
//!
//! Each finger has its own piece of diffusion (0..W in y, gates running
//! along y) and a poly head with a licon, li1, a label and npc over it
//! above the diffusion (top), below it (bottom), at both or at neither
//! end; without a head the poly stops 0.13 um past the diffusion. One
//! nsdm covers everything, so the only findings are the rule's. The same
//! drawings turned by a quarter (gates along x) give the same verdicts.

mod common;
use common::{workdir, write_gds, Cell};
use signoff::layout_check::{one_end_max_width_nm, ONE_END_GATE_MAX_OHMS};
use signoff::{layout_check, LayoutCheckReport, LayoutIntent};

const DIFF: (i16, i16) = (65, 20);
const POLY: (i16, i16) = (66, 20);
const LICON: (i16, i16) = (66, 44);
const LI1: (i16, i16) = (67, 20);
const LI1_LABEL: (i16, i16) = (67, 5);
const NSDM: (i16, i16) = (93, 44);
const NPC: (i16, i16) = (95, 20);

/// Fingers stand this far apart along x (nm).
const PITCH: i32 = 3000;
/// The stated width at L = 0.5 um (nm), and the grid step.
const LIMIT_W: i32 = 7500;
const GRID: i32 = 5;

#[derive(Clone, Copy)]
struct Finger {
    /// width (along y) and length (along x), nm
    w: i32,
    l: i32,
    /// a contacted poly head above / below the diffusion
    top: bool,
    bottom: bool,
}

fn f(w: i32, l: i32, top: bool, bottom: bool) -> Finger {
    Finger { w, l, top, bottom }
}

/// A cell under construction, turned by a quarter (x and y swapped) when
/// `turned`.
struct Draw {
    c: Cell,
    turned: bool,
}

impl Draw {
    fn new(name: &str, turned: bool) -> Draw {
        Draw {
            c: Cell::new(name),
            turned,
        }
    }
    fn rect(&mut self, l: (i16, i16), x0: i32, y0: i32, x1: i32, y1: i32) {
        if self.turned {
            self.c.rect(l, y0, x0, y1, x1);
        } else {
            self.c.rect(l, x0, y0, x1, y1);
        }
    }
    fn label(&mut self, s: &str, x: i32, y: i32) {
        let (x, y) = if self.turned { (y, x) } else { (x, y) };
        self.c.text(LI1_LABEL, s, x, y);
    }
    /// A contacted poly head centred at (cx, cy), labelled `net`.
    fn head(&mut self, net: &str, cx: i32, cy: i32) {
        self.rect(POLY, cx - 250, cy - 250, cx + 250, cy + 250);
        self.rect(LICON, cx - 85, cy - 85, cx + 85, cy + 85);
        self.rect(LI1, cx - 165, cy - 165, cx + 165, cy + 165);
        self.rect(NPC, cx - 200, cy - 200, cx + 200, cy + 200);
        self.label(net, cx, cy);
    }
    /// Finger `i` at x = i * PITCH: its diffusion, its poly strip and its
    /// heads.
    fn finger(&mut self, i: usize, g: Finger) {
        let x = i as i32 * PITCH;
        let cx = x + g.l / 2;
        self.rect(DIFF, x - 400, 0, x + g.l + 400, g.w);
        let y0 = if g.bottom { -700 } else { -130 };
        let y1 = if g.top { g.w + 700 } else { g.w + 130 };
        self.rect(POLY, x, y0, x + g.l, y1);
        let net = format!("g{i}");
        if g.top {
            self.head(&net, cx, g.w + 450);
        }
        if g.bottom {
            self.head(&net, cx, -450);
        }
    }
    fn nsdm(&mut self, n: usize, y0: i32, y1: i32) {
        self.rect(NSDM, -2000, y0, n as i32 * PITCH + 2000, y1);
    }
}

/// The fingers side by side, under one nsdm.
fn draw(name: &str, fingers: &[Finger], turned: bool) -> Cell {
    let mut d = Draw::new(name, turned);
    for (i, g) in fingers.iter().enumerate() {
        d.finger(i, *g);
    }
    let top = fingers.iter().map(|g| g.w).max().unwrap_or(0);
    d.nsdm(fingers.len(), -2000, top + 2000);
    d.c
}

fn check_cell(case: &str, c: Cell) -> LayoutCheckReport {
    let top = c.name.clone();
    let dir = workdir(&format!("gate_contacts-{case}"));
    let gds = dir.join(format!("{case}.gds"));
    write_gds(&gds, vec![c.into_struct()]);
    let it = LayoutIntent {
        top,
        pairs: vec![],
        rings: vec![],
        mirror: None,
    };
    let rep = layout_check(&gds, &it).unwrap();
    println!("{case}: {rep:#?}");
    rep
}

fn check(case: &str, fingers: &[Finger]) -> [LayoutCheckReport; 2] {
    [false, true].map(|turned| {
        let case = format!("{case}{}", if turned { "_turned" } else { "" });
        check_cell(&case, draw("gates", fingers, turned))
    })
}

/// The gate centre of finger `i` as a finding names it.
fn centre(i: usize, g: Finger, turned: bool) -> String {
    let (x, y) = (i as f64 * PITCH as f64 + g.l as f64 / 2.0, g.w as f64 / 2.0);
    let (x, y) = if turned { (y, x) } else { (x, y) };
    format!("({:.3}, {:.3}) um", x / 1000.0, y / 1000.0)
}

fn one_end_finding(i: usize, g: Finger, turned: bool, limit_um: &str) -> String {
    format!(
        "gate at {}: a {:.3} um finger contacted at one end only (one-end contact allowed up to {limit_um} um)",
        centre(i, g, turned),
        g.w as f64 / 1000.0
    )
}

#[test]
fn the_stated_width_is_7p5_um_at_half_a_micron() {
    assert_eq!(ONE_END_GATE_MAX_OHMS, 240.0);
    assert_eq!(one_end_max_width_nm(500.0), LIMIT_W as f64);
    // the 10 um x 0.5 um finger of lab1_ota's second stage is past it,
    // the 2 um fingers of the other cells are not
    assert!(one_end_max_width_nm(500.0) < 10_000.0);
    assert!(one_end_max_width_nm(500.0) >= 2_000.0);
}

#[test]
fn one_grid_step_past_the_stated_width_at_one_end_fails() {
    for (case, top, bottom, end) in [
        ("past_top", true, false, "top"),
        ("past_bottom", false, true, "bottom"),
    ] {
        let g = f(LIMIT_W + GRID, 500, top, bottom);
        for (turned, rep) in check(case, &[g]).into_iter().enumerate() {
            let turned = turned == 1;
            assert!(!rep.pass);
            assert_eq!(rep.findings.len(), 1, "{:?}", rep.findings);
            let want = one_end_finding(0, g, turned, "7.500");
            assert!(
                rep.findings[0].starts_with(&want),
                "{}\nwant {want}",
                rep.findings[0]
            );
            // the end that has the contact, in the drawing's own terms
            let end = match (turned, end) {
                (false, e) => e,
                (true, "top") => "right",
                (true, _) => "left",
            };
            assert!(
                rep.findings[0].contains(&format!("contacted at the {end}")),
                "{}",
                rep.findings[0]
            );
            assert!(rep.findings[0].ends_with("on g0"), "{}", rep.findings[0]);
            assert_eq!(rep.facts["rules.gate_fingers_checked"], "1");
            assert_eq!(rep.facts["rules.gate_contact_violations"], "1");
        }
    }
}

#[test]
fn the_same_finger_at_the_stated_width_passes() {
    for (case, top, bottom) in [("at_top", true, false), ("at_bottom", false, true)] {
        for rep in check(case, &[f(LIMIT_W, 500, top, bottom)]) {
            assert!(rep.pass, "{:?}", rep.findings);
            assert_eq!(rep.facts["rules.gate_fingers_checked"], "1");
            assert_eq!(rep.facts["rules.gate_contact_violations"], "0");
            assert_eq!(rep.facts["rules.gate_one_end_worst_ohms"], "240");
        }
    }
}

/// The stated width goes with the gate length: 15 L (2.25 um at the
/// minimum length, 0.15 um).
#[test]
fn the_stated_width_scales_with_the_gate_length() {
    for rep in check("short_l_at", &[f(2250, 150, true, false)]) {
        assert!(rep.pass, "{:?}", rep.findings);
    }
    let g = f(2250 + GRID, 150, true, false);
    for (turned, rep) in check("short_l_past", &[g]).into_iter().enumerate() {
        assert_eq!(rep.findings.len(), 1, "{:?}", rep.findings);
        let want = one_end_finding(0, g, turned == 1, "2.250");
        assert!(
            rep.findings[0].starts_with(&want),
            "{}\nwant {want}",
            rep.findings[0]
        );
    }
}

#[test]
fn a_wide_finger_contacted_at_both_ends_passes() {
    for w in [LIMIT_W + GRID, 10_000, 40_000] {
        for rep in check(&format!("both_{w}"), &[f(w, 500, true, true)]) {
            assert!(rep.pass, "{:?}", rep.findings);
            assert_eq!(rep.facts["rules.gate_fingers_checked"], "1");
            assert_eq!(rep.facts["rules.gate_one_end_worst_ohms"], "0");
        }
    }
}

#[test]
fn a_wide_finger_contacted_at_neither_end_fails() {
    let g = f(10_000, 500, false, false);
    for (turned, rep) in check("neither", &[g]).into_iter().enumerate() {
        assert_eq!(rep.findings.len(), 1, "{:?}", rep.findings);
        let want = format!(
            "gate at {}: a 10.000 um finger contacted at neither end (one-end contact allowed up to 7.500 um)",
            centre(0, g, turned == 1)
        );
        assert!(rep.findings[0].starts_with(&want), "{}", rep.findings[0]);
    }
}

#[test]
fn among_compliant_fingers_only_the_wide_one_end_finger_is_named() {
    let fingers = [
        f(2000, 500, true, false),
        f(LIMIT_W, 500, false, true),
        f(20_000, 500, true, true),
        // lab1_ota's M6/M7 finger: 10 um x 0.5 um, contacted at one end
        f(10_000, 500, true, false),
        f(2000, 150, false, true),
        f(10_000, 1000, true, false),
        f(10_000, 500, true, true),
    ];
    for (turned, rep) in check("mixed", &fingers).into_iter().enumerate() {
        assert_eq!(rep.findings.len(), 1, "{:?}", rep.findings);
        let want = one_end_finding(3, fingers[3], turned == 1, "7.500");
        assert!(
            rep.findings[0].starts_with(&want),
            "{}\nwant {want}",
            rep.findings[0]
        );
        assert!(rep.findings[0].ends_with("on g3"), "{}", rep.findings[0]);
        assert_eq!(rep.facts["rules.gate_fingers_checked"], "7");
        // past the one-end limit: the offender and the two contacted at both ends
        assert_eq!(rep.facts["rules.gate_fingers_past_limit"], "3");
        assert_eq!(rep.facts["rules.gate_contact_violations"], "1");
        assert_eq!(rep.facts["rules.gate_one_end_worst_ohms"], "320");
    }
}

/// Fingers joined by a poly bar above the diffusion, one licon on the bar
/// and another below the first finger: each finger is contacted at the top
/// through the bar, only the first at the bottom.
#[test]
fn a_licon_on_the_poly_joining_the_finger_counts() {
    for turned in [false, true] {
        let mut d = Draw::new("comb", turned);
        let (w, l) = (10_000, 500);
        for i in 0..3 {
            let x = i * PITCH;
            d.rect(DIFF, x - 400, 0, x + l + 400, w);
            d.rect(POLY, x, if i == 0 { -700 } else { -130 }, x + l, w + 700);
        }
        d.rect(POLY, 0, w + 200, 2 * PITCH + l, w + 700);
        d.head("g", PITCH + l / 2, w + 450);
        d.head("g", l / 2, -450);
        d.nsdm(3, -2000, w + 2000);
        let rep = check_cell(&format!("comb{}", if turned { "_turned" } else { "" }), d.c);
        assert_eq!(rep.facts["rules.gate_fingers_checked"], "3");
        assert_eq!(rep.findings.len(), 2, "{:?}", rep.findings);
        for (k, i) in [1, 2].into_iter().enumerate() {
            let want = one_end_finding(i, f(w, l, true, false), turned, "7.500");
            assert!(
                rep.findings[k].starts_with(&want),
                "{}\nwant {want}",
                rep.findings[k]
            );
        }
    }
}

/// A wide finger (10 um x 0.5 um) contacted above, whose poly runs down
/// across a second, narrow device (1 um) and is contacted below that one;
/// with `mid`, also between the two diffusions.
fn stack(turned: bool, mid: bool) -> Cell {
    let mut d = Draw::new("stack", turned);
    let (w, l) = (10_000, 500);
    d.rect(DIFF, -400, 0, l + 400, w);
    d.rect(DIFF, -400, -3000, l + 400, -2000);
    d.rect(POLY, 0, -4700, l, w + 700);
    d.head("g", l / 2, w + 450);
    d.head("g", l / 2, -4450);
    if mid {
        d.head("g", l / 2, -1000);
    }
    d.nsdm(1, -6000, w + 2000);
    d.c
}

/// A licon reached only across another diffusion does not count.
#[test]
fn a_licon_beyond_another_diffusion_does_not_count() {
    for turned in [false, true] {
        let t = if turned { "_turned" } else { "" };
        let rep = check_cell(&format!("stack{t}"), stack(turned, false));
        assert_eq!(rep.facts["rules.gate_fingers_checked"], "2");
        assert_eq!(rep.findings.len(), 1, "{:?}", rep.findings);
        let want = one_end_finding(0, f(10_000, 500, true, false), turned, "7.500");
        assert!(
            rep.findings[0].starts_with(&want),
            "{}\nwant {want}",
            rep.findings[0]
        );
        // with a licon between the two diffusions it passes
        let rep = check_cell(&format!("stack_mid{t}"), stack(turned, true));
        assert!(rep.pass, "{:?}", rep.findings);
    }
}
