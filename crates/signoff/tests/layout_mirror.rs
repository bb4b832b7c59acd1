//! The layout check's mirror rule on synthetic GDS written here with gds21
//! (rectangles only; not meant to be DRC clean). A cell 20 um wide with
//! its prBoundary, mirror symmetric about x = 10 um: on the left an nfet
//! gate on inp (wired on poly, li1, met1) and a met1 stub under a met2
//! wire on outp; on the right the same, mirrored, on inn and outn. The
//! symmetric cell passes; each planted difference on the right half fails
//! with its own finding, and the same difference kept inside its
//! tolerance passes. A second cell holds a common-centroid array (D A B B
//! A D gates) whose terminals are not mirror images: it fails unless the
//! mirror leaves the matched group's region out.

mod common;
use common::{workdir, write_gds, Cell};
use signoff::{
    layout_check, DeviceKind, DummyPattern, LayoutCheckReport, LayoutIntent, MatchedIntent,
    MirrorIntent, DEFAULT_EXEMPT_MARGIN_NM,
};

const DIFF: (i16, i16) = (65, 20);
const POLY: (i16, i16) = (66, 20);
const LICON: (i16, i16) = (66, 44);
const LI1: (i16, i16) = (67, 20);
const MCON: (i16, i16) = (67, 44);
const MET1: (i16, i16) = (68, 20);
const VIA: (i16, i16) = (68, 44);
const MET2: (i16, i16) = (69, 20);
const MET3: (i16, i16) = (70, 20);
const NSDM: (i16, i16) = (93, 44);
const NPC: (i16, i16) = (95, 20);
const BOUNDARY: (i16, i16) = (235, 4);

/// Cell width (nm): the axis is at half of it.
const WIDTH: i32 = 20000;

/// Differences drawn on the right half (inn, outn) only.
#[derive(Default, Clone, Copy)]
struct Tweak {
    /// outn's met2 wire this much taller (nm): area only.
    met2_dy: i32,
    /// outn's met2 wire moved this far right (nm): centroid only.
    met2_dx: i32,
    /// outn's whole output (met1 stub, via, met2 wire) this far up (nm):
    /// neither area nor x-centroid.
    out_dy: i32,
    /// outn's met1 stub (and its via) left out.
    no_met1: bool,
    /// inn's diff this much taller (nm): a wider gate.
    gate_dw: i32,
}

/// Rectangles of one half: x as drawn on the left, mirrored on the right.
struct Half<'a> {
    c: &'a mut Cell,
    right: bool,
}

impl Half<'_> {
    fn rect(&mut self, l: (i16, i16), x0: i32, y0: i32, x1: i32, y1: i32) {
        let (x0, x1) = if self.right {
            (WIDTH - x1, WIDTH - x0)
        } else {
            (x0, x1)
        };
        self.c.rect(l, x0, y0, x1, y1);
    }
    fn pin(&mut self, metal: i16, s: &str, x: i32, y: i32) {
        let x = if self.right { WIDTH - x } else { x };
        self.c.pin(metal, s, x, y);
    }
}

fn draw(t: Tweak, boundary: bool) -> Cell {
    let mut c = Cell::new("diff");
    if boundary {
        c.rect(BOUNDARY, 0, 0, WIDTH, 12000);
    }
    for right in [false, true] {
        let (gate, out) = if right {
            ("inn", "outn")
        } else {
            ("inp", "outp")
        };
        let t = if right { t } else { Tweak::default() };
        let mut h = Half { c: &mut c, right };
        // the gate: 0.5 um long, 2 um wide (1 um2), contacted above the diff
        let diff_y1 = 3000 + t.gate_dw;
        h.rect(DIFF, 2000, 1000, 5000, diff_y1);
        h.rect(NSDM, 1800, 800, 5200, diff_y1 + 200);
        h.rect(POLY, 3000, 500, 3500, 4500);
        h.rect(LICON, 3165, 4165, 3335, 4335);
        h.rect(LI1, 3085, 4085, 3415, 4415);
        h.rect(MCON, 3165, 4165, 3335, 4335);
        h.rect(NPC, 2900, 4000, 3600, 4600);
        h.rect(MET1, 2500, 4000, 4000, 4500);
        h.pin(68, gate, 3750, 4250);
        // the output: a met1 stub (0.4 um2) under a met2 wire (4 um2)
        let y = 6000 + t.out_dy;
        if !t.no_met1 {
            h.rect(MET1, 1000, y, 1400, y + 1000);
            h.rect(VIA, 1100, y + 100, 1250, y + 250);
        }
        // drawn as on the left: -dx here is dx to the right on the right
        let dx = t.met2_dx;
        h.rect(MET2, 1000 - dx, y, 9000 - dx, y + 500 + t.met2_dy);
        h.pin(69, out, 5000 - dx, y + 250);
    }
    c
}

fn mirror() -> MirrorIntent {
    MirrorIntent {
        pairs: vec![("inp".into(), "inn".into()), ("outp".into(), "outn".into())],
        axis_x2_nm: None,
        area_tol: 0.02,
        area_tol_um2: 0.05,
        centroid_tol_nm: 50,
        exempt_groups: false,
        exempt_margin_nm: DEFAULT_EXEMPT_MARGIN_NM,
    }
}

fn intent(m: MirrorIntent) -> LayoutIntent {
    LayoutIntent {
        top: "diff".into(),
        pairs: vec![],
        rings: vec![],
        mirror: Some(m),
    }
}

fn check_with(case: &str, cell: Cell, m: MirrorIntent) -> LayoutCheckReport {
    let dir = workdir(&format!("layout_mirror-{case}"));
    let gds = dir.join(format!("signoff_{case}.gds"));
    write_gds(&gds, vec![cell.into_struct()]);
    let rep = layout_check(&gds, &intent(m)).unwrap();
    println!("{case}: {rep:#?}");
    rep
}

fn check(case: &str, t: Tweak) -> LayoutCheckReport {
    check_with(case, draw(t, true), mirror())
}

/// The one finding of a report (and that it failed).
fn only_finding(rep: &LayoutCheckReport) -> &str {
    assert!(!rep.pass);
    assert_eq!(rep.findings.len(), 1, "{:?}", rep.findings);
    &rep.findings[0]
}

#[test]
fn symmetric_cell_passes() {
    let rep = check("good", Tweak::default());
    assert!(rep.pass, "{:?}", rep.findings);
    let f = |k: &str| rep.facts[k].as_str();
    assert_eq!(f("mirror.axis_x_um"), "10.000");
    assert_eq!(f("mirror.axis_from"), "prBoundary 235/4");
    assert_eq!(f("mirror.outp/outn.met2.area_um2"), "4.000000 4.000000");
    assert_eq!(f("mirror.outp/outn.met2.centroid_offset_nm"), "0.0");
    assert_eq!(f("mirror.outp/outn.met1.area_um2"), "0.400000 0.400000");
    assert_eq!(f("mirror.inp/inn.gates.area_um2"), "1.000000 1.000000");
    for l in ["poly", "li1", "met1"] {
        assert_eq!(f(&format!("mirror.inp/inn.{l}.centroid_offset_nm")), "0.0");
    }
    // layers a pair does not use are not listed
    assert!(!rep.facts.contains_key("mirror.outp/outn.li1.area_um2"));
    assert!(!rep.facts.contains_key("mirror.inp/inn.met2.area_um2"));
}

/// outn's met2 wire (8 x 0.5 um) taller: 10 nm more is 0.080 um2 against
/// a tolerance of 2 % of 4.080 um2 (0.0816); 15 nm more is 0.120 against
/// 0.0824.
#[test]
fn met2_area_past_the_relative_tolerance_fails() {
    let rep = check(
        "met2_area_in",
        Tweak {
            met2_dy: 10,
            ..Default::default()
        },
    );
    assert!(rep.pass, "{:?}", rep.findings);
    assert_eq!(
        rep.facts["mirror.outp/outn.met2.area_um2"],
        "4.000000 4.080000"
    );
    let rep = check(
        "met2_area_past",
        Tweak {
            met2_dy: 15,
            ..Default::default()
        },
    );
    assert_eq!(
        only_finding(&rep),
        "mirror outp/outn: met2 area 4.000 um2 against 4.120 um2 (tolerance 2 %)"
    );
}

/// outn's met2 wire moved along x: by the tolerance passes, one 5 nm grid
/// step more fails. Its height does not count.
#[test]
fn met2_centroid_past_the_tolerance_fails() {
    let rep = check(
        "met2_centroid_at",
        Tweak {
            met2_dx: 50,
            ..Default::default()
        },
    );
    assert!(rep.pass, "{:?}", rep.findings);
    assert_eq!(
        rep.facts["mirror.outp/outn.met2.centroid_offset_nm"],
        "50.0"
    );
    let rep = check(
        "met2_centroid_past",
        Tweak {
            met2_dx: 55,
            ..Default::default()
        },
    );
    assert_eq!(
        rep.facts["mirror.outp/outn.met2.centroid_offset_nm"],
        "55.0"
    );
    assert_eq!(
        only_finding(&rep),
        "mirror outp/outn: met2 x-centroid of outp 5.000 um mirrors to 15.000 um \
         (axis x = 10.000 um), outn's is 15.055 um: 55.0 nm apart (tolerance 50 nm)"
    );
    // outn's output 3 um higher than outp's: y is not compared
    let rep = check(
        "out_higher",
        Tweak {
            out_dy: 3000,
            ..Default::default()
        },
    );
    assert!(rep.pass, "{:?}", rep.findings);
}

#[test]
fn net_missing_on_one_layer_fails() {
    let rep = check(
        "no_met1",
        Tweak {
            no_met1: true,
            ..Default::default()
        },
    );
    assert_eq!(
        only_finding(&rep),
        "mirror outp/outn: met1 carries outp (0.400 um2) but not outn"
    );
    assert_eq!(
        rep.facts["mirror.outp/outn.met1.area_um2"],
        "0.400000 0.000000"
    );
}

/// inn's gate 2.1 um wide instead of 2 (1.050 um2 against 1.000) is at
/// the 0.05 um2 floor and passes; 2.11 um wide fails.
#[test]
fn wider_gate_on_one_side_fails() {
    let rep = check(
        "gate_at_floor",
        Tweak {
            gate_dw: 100,
            ..Default::default()
        },
    );
    assert!(rep.pass, "{:?}", rep.findings);
    assert_eq!(
        rep.facts["mirror.inp/inn.gates.area_um2"],
        "1.000000 1.050000"
    );
    let rep = check(
        "gate_wider",
        Tweak {
            gate_dw: 110,
            ..Default::default()
        },
    );
    assert_eq!(
        only_finding(&rep),
        "mirror inp/inn: gate area 1.000 um2 against 1.055 um2 (tolerance 0.05 um2)"
    );
}

#[test]
fn pair_with_an_unknown_net_fails() {
    let mut m = mirror();
    m.pairs[1].1 = "outq".into();
    let rep = check_with("unknown_net", draw(Tweak::default(), true), m);
    assert_eq!(
        only_finding(&rep),
        "mirror outp/outq: no net named outq (no label names it)"
    );
}

/// Without a prBoundary the axis is the centre of all shapes: a stray
/// shape at the right moves it and the check fails, unless the intent
/// names the axis.
#[test]
fn axis_from_boundary_bounding_box_or_intent() {
    let rep = check_with("no_boundary", draw(Tweak::default(), false), mirror());
    assert!(rep.pass, "{:?}", rep.findings);
    assert_eq!(rep.facts["mirror.axis_from"], "bounding box");
    assert_eq!(rep.facts["mirror.axis_x_um"], "10.000");
    let stray = || {
        let mut c = draw(Tweak::default(), false);
        c.rect(MET3, 19000, 0, 23000, 500);
        c
    };
    let rep = check_with("stray", stray(), mirror());
    assert_eq!(rep.facts["mirror.axis_x_um"], "12.000");
    assert!(!rep.pass);
    assert!(
        rep.findings.iter().all(|f| f.contains("x-centroid")),
        "{:?}",
        rep.findings
    );
    let mut m = mirror();
    m.axis_x2_nm = Some(WIDTH as i64);
    let rep = check_with("stray_axis_given", stray(), m);
    assert!(rep.pass, "{:?}", rep.findings);
    assert_eq!(rep.facts["mirror.axis_from"], "intent");
}

/// The array cell, 20 um wide like the other, axis at x = 10 um: six nfet
/// gates (0.5 um long, 2 um wide, pitch 1 um) on one diff, D A B B A D
/// from x = 7.5 um, with A on ga, B on gb and the dummies on vss. A's
/// gates are joined by a li1 bar above the diff (8.25..11.75 um), B's by
/// one below (9.25..10.75 um): common centroid, but not one net's mirror
/// of the other's. ga leaves on met1 to the left (1..8.55 um), gb to the
/// right (9.25..19 um): mirror images outside the array, not inside. Far
/// above, outp and outn on met2 (1..5 um and its mirror), outn's moved
/// right by `out_dx` nm.
fn draw_array(out_dx: i32) -> Cell {
    let mut c = Cell::new("diff");
    c.rect(BOUNDARY, 0, -2000, WIDTH, 12000);
    c.rect(DIFF, 7000, 2000, 13000, 4000);
    c.rect(NSDM, 6800, 1800, 13200, 4200);
    for (i, net) in ["vss", "ga", "gb", "gb", "ga", "vss"].iter().enumerate() {
        let cx = 7500 + 1000 * i as i32;
        // A's heads above the diff, B's and the dummies' below
        let up = *net == "ga";
        let (y0, y1) = if up { (1500, 5500) } else { (500, 4500) };
        c.rect(POLY, cx - 250, y0, cx + 250, y1);
        let ly = if up { 5165 } else { 665 };
        c.rect(LICON, cx - 85, ly, cx + 85, ly + 170);
        c.rect(NPC, cx - 350, ly - 265, cx + 350, ly + 435);
        if *net == "vss" {
            c.rect(LI1, cx - 250, 500, cx + 250, 1000);
            c.pin(67, "vss", cx, 750);
        }
    }
    // A: li1 bar over its heads, mcon at its left end, met1 out to the left
    c.rect(LI1, 8250, 5000, 11750, 5500);
    c.rect(MCON, 8300, 5165, 8470, 5335);
    c.rect(MET1, 1000, 5000, 8550, 5500);
    c.pin(68, "ga", 2000, 5250);
    // B: li1 bar under its heads, mcon at its left end, met1 out to the right
    c.rect(LI1, 9250, 500, 10750, 1000);
    c.rect(MCON, 9415, 665, 9585, 835);
    c.rect(MET1, 9250, 500, 19000, 1000);
    c.pin(68, "gb", 18000, 750);
    // the outputs, far from the array
    c.rect(MET2, 1000, 9000, 5000, 9500);
    c.pin(69, "outp", 3000, 9250);
    c.rect(MET2, 15000 + out_dx, 9000, 19000 + out_dx, 9500);
    c.pin(69, "outn", 17000 + out_dx, 9250);
    c
}

fn array_intent(exempt_groups: bool) -> LayoutIntent {
    LayoutIntent {
        top: "diff".into(),
        pairs: vec![MatchedIntent {
            name: "pair".into(),
            kind: DeviceKind::Mos,
            a_net: "ga".into(),
            b_net: "gb".into(),
            dummy_net: "vss".into(),
            centroid_tol_nm: 10,
            dummies: DummyPattern::Ends,
        }],
        rings: vec![],
        mirror: Some(MirrorIntent {
            pairs: vec![("ga".into(), "gb".into()), ("outp".into(), "outn".into())],
            exempt_groups,
            ..mirror()
        }),
    }
}

fn check_array(case: &str, out_dx: i32, it: &LayoutIntent) -> LayoutCheckReport {
    let dir = workdir(&format!("layout_mirror-{case}"));
    let gds = dir.join(format!("signoff_{case}.gds"));
    write_gds(&gds, vec![draw_array(out_dx).into_struct()]);
    let rep = layout_check(&gds, it).unwrap();
    println!("{case}: {rep:#?}");
    rep
}

/// The array matches by its centroid; its terminals (li1 bars of
/// different lengths, met1 leaving on opposite sides) fail the mirror.
#[test]
fn common_centroid_array_fails_the_mirror_without_exemption() {
    let rep = check_array("array_not_exempt", 0, &array_intent(false));
    // the group itself is matched
    assert_eq!(rep.facts["pair.centroid_offset_nm"], "0.0");
    assert_eq!(
        (
            rep.facts["pair.a_gates"].as_str(),
            rep.facts["pair.dummy_gates"].as_str()
        ),
        ("2", "2")
    );
    assert!(!rep.pass);
    assert_eq!(
        rep.findings,
        [
            "mirror ga/gb: li1 area 1.750 um2 against 0.750 um2 (tolerance 0.05 um2)",
            "mirror ga/gb: met1 area 3.775 um2 against 4.875 um2 (tolerance 2 %)",
            "mirror ga/gb: met1 x-centroid of ga 4.775 um mirrors to 15.225 um \
             (axis x = 10.000 um), gb's is 14.125 um: 1100.0 nm apart (tolerance 50 nm)",
        ]
    );
    assert!(!rep.facts.keys().any(|k| k.starts_with("mirror.exempt.")));
}

/// With the group's region (its gates' box grown by 3 um) left out, the
/// terminals count only outside it, where they are mirror images: the
/// met1 wires are clipped at the region's edge (x = 4.25 and 15.75 um).
#[test]
fn exempt_group_region_passes_the_array() {
    let rep = check_array("array_exempt", 0, &array_intent(true));
    assert!(rep.pass, "{:?}", rep.findings);
    let f = |k: &str| rep.facts[k].as_str();
    assert_eq!(
        f("mirror.exempt.pair"),
        "(4.250, -1.000)-(15.750, 7.000) um"
    );
    assert_eq!(f("mirror.ga/gb.met1.area_um2"), "1.625000 1.625000");
    assert_eq!(f("mirror.ga/gb.met1.centroid_offset_nm"), "0.0");
    assert_eq!(f("mirror.outp/outn.met2.area_um2"), "2.000000 2.000000");
    // what lies wholly inside (poly, li1, the gates) is not compared
    for k in ["poly", "li1", "gates"] {
        assert!(
            !rep.facts
                .contains_key(&format!("mirror.ga/gb.{k}.area_um2")),
            "{k}"
        );
    }
    // a margin too small to take in the li1 bars leaves them compared
    let mut it = array_intent(true);
    it.mirror.as_mut().unwrap().exempt_margin_nm = 500;
    let rep = check_array("array_exempt_small_margin", 0, &it);
    assert_eq!(
        rep.facts["mirror.exempt.pair"],
        "(6.750, 1.500)-(13.250, 4.500) um"
    );
    assert!(!rep.pass);
    assert!(
        rep.findings
            .iter()
            .any(|s| s.starts_with("mirror ga/gb: li1 area")),
        "{:?}",
        rep.findings
    );
}

/// An asymmetry outside the region still fails with the exemption on:
/// outn's met2 moved 0.2 um right is the one finding.
#[test]
fn asymmetry_outside_the_region_still_fails() {
    let rep = check_array("array_exempt_outn_moved", 200, &array_intent(true));
    assert_eq!(
        only_finding(&rep),
        "mirror outp/outn: met2 x-centroid of outp 3.000 um mirrors to 17.000 um \
         (axis x = 10.000 um), outn's is 17.200 um: 200.0 nm apart (tolerance 50 nm)"
    );
    assert_eq!(rep.facts["mirror.ga/gb.met1.area_um2"], "1.625000 1.625000");
}

#[test]
fn bad_mirror_intents_are_errors() {
    for (bad, why) in [
        (
            vec![("outp", "outp")],
            "mirror pair \"outp\"/\"outp\" needs two different nets",
        ),
        (vec![("", "outn")], "needs two different nets"),
        (
            vec![("outp", "outn"), ("inp", "outp")],
            "net \"outp\" is in two mirror pairs",
        ),
        (vec![], "mirror lists no net pairs"),
    ] {
        let mut m = mirror();
        m.pairs = bad
            .iter()
            .map(|(a, b)| (a.to_string(), b.to_string()))
            .collect();
        let e = intent(m).validate().unwrap_err();
        assert!(format!("{e:#}").contains(why), "{e:#}");
    }
    for m in [
        MirrorIntent {
            area_tol: -0.01,
            ..mirror()
        },
        MirrorIntent {
            area_tol_um2: f64::NAN,
            ..mirror()
        },
        MirrorIntent {
            centroid_tol_nm: -1,
            ..mirror()
        },
        MirrorIntent {
            exempt_margin_nm: -1,
            ..mirror()
        },
    ] {
        let e = intent(m).validate().unwrap_err();
        assert!(format!("{e:#}").contains("must not be negative"), "{e:#}");
    }
    intent(mirror()).validate().unwrap();
    // exempting groups where there are none is a mistake in the intent
    let e = intent(MirrorIntent {
        exempt_groups: true,
        ..mirror()
    })
    .validate()
    .unwrap_err();
    assert!(
        format!("{e:#}").contains("the mirror exempts matched groups, but there are none"),
        "{e:#}"
    );
    array_intent(true).validate().unwrap();
}

// ---- the other side of each limit ----
//
// The tests above plant each term on the right half only, in one
// direction: outn's met2 larger, outn's met2 moved right, inn's gate
// wider. Below, the same terms the other way: outp's side the larger
// (outn's shape made smaller) and outn's wire moved left. Each fails with
// one finding naming that pair and that term; one grid step less passes.

/// outn's met2 wire (8 x 0.5 um) 10 nm lower, 3.920 um2 against outp's
/// 4.000: exactly 2 % of the larger (outp's) and passes; 15 nm lower
/// (3.880 um2) fails. The relative term is taken of the larger side
/// whichever side that is.
#[test]
fn met2_area_with_side_a_larger_past_the_relative_tolerance_fails() {
    let rep = check(
        "met2_area_a_larger_in",
        Tweak {
            met2_dy: -10,
            ..Default::default()
        },
    );
    assert!(rep.pass, "{:?}", rep.findings);
    assert_eq!(
        rep.facts["mirror.outp/outn.met2.area_um2"],
        "4.000000 3.920000"
    );
    let rep = check(
        "met2_area_a_larger_past",
        Tweak {
            met2_dy: -15,
            ..Default::default()
        },
    );
    assert_eq!(
        only_finding(&rep),
        "mirror outp/outn: met2 area 4.000 um2 against 3.880 um2 (tolerance 2 %)"
    );
    // the other pair is untouched
    assert_eq!(rep.facts["mirror.inp/inn.met1.centroid_offset_nm"], "0.0");
}

/// outn's met2 wire moved left (towards the axis): by the tolerance
/// passes, one 5 nm grid step more fails.
#[test]
fn met2_centroid_past_the_tolerance_to_the_left_fails() {
    let rep = check(
        "met2_centroid_left_at",
        Tweak {
            met2_dx: -50,
            ..Default::default()
        },
    );
    assert!(rep.pass, "{:?}", rep.findings);
    assert_eq!(
        rep.facts["mirror.outp/outn.met2.centroid_offset_nm"],
        "50.0"
    );
    let rep = check(
        "met2_centroid_left_past",
        Tweak {
            met2_dx: -55,
            ..Default::default()
        },
    );
    assert_eq!(
        only_finding(&rep),
        "mirror outp/outn: met2 x-centroid of outp 5.000 um mirrors to 15.000 um \
         (axis x = 10.000 um), outn's is 14.945 um: 55.0 nm apart (tolerance 50 nm)"
    );
}

/// inn's gate 1.9 um wide instead of 2 (0.950 um2 against inp's 1.000)
/// is at the 0.05 um2 floor and passes; 1.89 um wide fails: the floor
/// holds with inp's side the larger too.
#[test]
fn narrower_gate_on_one_side_fails() {
    let rep = check(
        "gate_narrower_at_floor",
        Tweak {
            gate_dw: -100,
            ..Default::default()
        },
    );
    assert!(rep.pass, "{:?}", rep.findings);
    assert_eq!(
        rep.facts["mirror.inp/inn.gates.area_um2"],
        "1.000000 0.950000"
    );
    let rep = check(
        "gate_narrower",
        Tweak {
            gate_dw: -110,
            ..Default::default()
        },
    );
    assert_eq!(
        only_finding(&rep),
        "mirror inp/inn: gate area 1.000 um2 against 0.945 um2 (tolerance 0.05 um2)"
    );
    // the other pair is untouched
    assert_eq!(rep.facts["mirror.outp/outn.met2.centroid_offset_nm"], "0.0");
}
