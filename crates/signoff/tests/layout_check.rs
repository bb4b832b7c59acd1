//! The project's layout check on synthetic GDS written here with gds21
//! (rectangles only; not meant to be DRC clean): a D A B B A D row with
//! labelled met1 gate nets inside a closed p-tap ring with psdm passes, and
//! each planted fault fails with its own finding.

mod common;
use common::{workdir, write_gds, Cell};
use gds21::{GdsElement, GdsPoint, GdsStrans, GdsStructRef};
use signoff::{
    layout_check, DeviceKind, DummyPattern, LayoutCheckReport, LayoutIntent, MatchedIntent,
    RingIntent, RingKind,
};
use std::collections::BTreeMap;

const DIFF: (i16, i16) = (65, 20);
const TAP: (i16, i16) = (65, 44);
const POLY: (i16, i16) = (66, 20);
const LICON: (i16, i16) = (66, 44);
const LI1: (i16, i16) = (67, 20);
const MCON: (i16, i16) = (67, 44);
const MET1: (i16, i16) = (68, 20);
const NSDM: (i16, i16) = (93, 44);
const PSDM: (i16, i16) = (94, 20);
const NPC: (i16, i16) = (95, 20);

/// How to draw the test row.
#[derive(Clone)]
struct Row {
    /// Gate net per finger, left to right ("" = no finger there).
    gates: Vec<&'static str>,
    /// Ring sides drawn: bottom, top, left, right.
    ring: [bool; 4],
    /// nsdm enclosure of the diff (nm).
    nsdm_enc: i32,
    npc: bool,
    /// Finger widths (L, nm) per finger.
    l: Vec<i32>,
    /// Finger shifts along the row (nm) per finger.
    dx: Vec<i32>,
}

impl Row {
    fn good() -> Row {
        Row {
            gates: vec!["DUM", "INP", "INN", "INN", "INP", "DUM"],
            ring: [true; 4],
            nsdm_enc: 200,
            npc: true,
            l: vec![500; 6],
            dx: vec![0; 6],
        }
    }
}

const PITCH: i32 = 1100;

fn finger_x(i: usize) -> i32 {
    500 + i as i32 * PITCH
}

fn top_of(net: &str) -> i32 {
    match net {
        "INP" => 2800,
        "INN" => 3800,
        _ => 4800,
    }
}

/// Rows of a multi-row drawing sit this far apart (nm).
const ROW_PITCH: i32 = 7000;

/// Draw the row as cell `name`.
fn draw(name: &str, r: &Row) -> Cell {
    draw_rows(name, std::slice::from_ref(r))
}

/// Draw rows one above the other, each with its own gate strips, in one
/// ring (the sides of the first row's `ring`).
fn draw_rows(name: &str, rows: &[Row]) -> Cell {
    let mut c = Cell::new(name);
    let mut x1 = 0;
    for (k, r) in rows.iter().enumerate() {
        x1 = x1.max(draw_row(&mut c, r, k as i32 * ROW_PITCH));
    }
    let top = 5500 + (rows.len() as i32 - 1) * ROW_PITCH;
    p_ring(&mut c, rows[0].ring, (-1500, -1500, x1 + 1500, top));
    c
}

/// One row with its bottom at `y0`; returns the right end of its diff.
fn draw_row(c: &mut Cell, r: &Row, y0: i32) -> i32 {
    let n = r.gates.len() as i32;
    let diff_x1 = 500 + n * PITCH;
    c.rect(DIFF, 0, y0, diff_x1, y0 + 2000);
    c.rect(
        NSDM,
        -r.nsdm_enc,
        y0 - r.nsdm_enc,
        diff_x1 + r.nsdm_enc,
        y0 + 2000 + r.nsdm_enc,
    );
    let mut span: BTreeMap<&str, (i32, i32)> = Default::default();
    for (i, net) in r.gates.iter().enumerate() {
        if net.is_empty() {
            continue;
        }
        let x0 = finger_x(i) + r.dx[i];
        let x1 = x0 + r.l[i];
        let top = y0 + top_of(net);
        c.rect(POLY, x0, y0 - 300, x1, top);
        // contact stack on the poly pad
        let (cx0, cy0) = (x0 + 165, top - 335);
        c.rect(LICON, cx0, cy0, cx0 + 170, cy0 + 170);
        c.rect(LI1, cx0 - 80, cy0 - 80, cx0 + 250, cy0 + 250);
        c.rect(MCON, cx0, cy0, cx0 + 170, cy0 + 170);
        let e = span.entry(net).or_insert((x0, x1));
        e.0 = e.0.min(x0);
        e.1 = e.1.max(x1);
    }
    for (net, (x0, x1)) in span {
        let top = y0 + top_of(net);
        c.rect(MET1, x0, top - 400, x1, top - 100);
        c.pin(68, net, x0 + 100, top - 250);
    }
    if r.npc {
        c.rect(NPC, -500, y0 + 2250, diff_x1 + 500, y0 + 4950);
    }
    diff_x1
}

/// A p-tap ring of outer box `o`: four overlapping rectangles (sides
/// bottom, top, left, right, where drawn), psdm over each.
fn p_ring(c: &mut Cell, sides_drawn: [bool; 4], o: (i32, i32, i32, i32)) {
    let (ox0, oy0, ox1, oy1, w) = (o.0, o.1, o.2, o.3, 500);
    let sides = [
        (ox0, oy0, ox1, oy0 + w),
        (ox0, oy1 - w, ox1, oy1),
        (ox0, oy0, ox0 + w, oy1),
        (ox1 - w, oy0, ox1, oy1),
    ];
    for (s, drawn) in sides.iter().zip(sides_drawn) {
        if drawn {
            c.rect(TAP, s.0, s.1, s.2, s.3);
            c.rect(PSDM, s.0 - 200, s.1 - 200, s.2 + 200, s.3 + 200);
        }
    }
}

fn group(name: &str, kind: DeviceKind, nets: [&str; 3], dummies: DummyPattern) -> MatchedIntent {
    MatchedIntent {
        name: name.into(),
        kind,
        a_net: nets[0].into(),
        b_net: nets[1].into(),
        dummy_net: nets[2].into(),
        centroid_tol_nm: 10,
        dummies,
    }
}

fn intent(top: &str) -> LayoutIntent {
    LayoutIntent {
        top: top.into(),
        pairs: vec![group(
            "pair",
            DeviceKind::Mos,
            ["INP", "INN", "DUM"],
            DummyPattern::Ends,
        )],
        rings: vec![RingIntent {
            kind: RingKind::PTap,
            guards_nets: vec!["INP".into(), "INN".into(), "DUM".into()],
        }],
    }
}

/// Write `cell` as its own GDS and check it.
fn check_cell(case: &str, cell: Cell, it: &LayoutIntent) -> LayoutCheckReport {
    let dir = workdir(&format!("layout_check-{case}"));
    let gds = dir.join(format!("signoff_{case}.gds"));
    write_gds(&gds, vec![cell.into_struct()]);
    let rep = layout_check(&gds, it).unwrap();
    println!("{case}: {rep:#?}");
    rep
}

fn check(case: &str, r: &Row) -> LayoutCheckReport {
    check_cell(case, draw("pair", r), &intent("pair"))
}

fn has(rep: &LayoutCheckReport, needle: &str) -> bool {
    rep.findings.iter().any(|f| f.contains(needle))
}

#[test]
fn good_row_passes() {
    let rep = check("good", &Row::good());
    assert!(rep.pass, "{:?}", rep.findings);
    assert_eq!(rep.facts["pair.a_gates"], "2");
    assert_eq!(rep.facts["pair.b_gates"], "2");
    assert_eq!(rep.facts["pair.dummy_gates"], "2");
    assert_eq!(
        rep.facts["pair.a_centroid_um"],
        rep.facts["pair.b_centroid_um"]
    );
    assert_eq!(rep.facts["pair.row_axis"], "x");
    assert_eq!(rep.facts["ring0.closed"], "true");
    assert_eq!(rep.facts["ring0.guarded_devices"], "6");
}

#[test]
fn ring_with_one_side_removed_fails() {
    for side in 0..4 {
        let mut r = Row::good();
        r.ring[side] = false;
        let rep = check(&format!("ring_open{side}"), &r);
        assert!(!rep.pass);
        assert!(
            has(&rep, "guard ring open or missing around"),
            "{:?}",
            rep.findings
        );
        assert_eq!(rep.findings.len(), 1, "{:?}", rep.findings);
    }
    let mut r = Row::good();
    r.ring = [false; 4];
    let rep = check("ring_gone", &r);
    assert!(
        has(&rep, "guard ring open or missing around"),
        "{:?}",
        rep.findings
    );
}

#[test]
fn missing_dummy_fails() {
    for (case, drop) in [("no_right_dummy", 5), ("no_left_dummy", 0)] {
        let mut r = Row::good();
        r.gates[drop] = "";
        let rep = check(case, &r);
        assert!(!rep.pass);
        assert!(has(&rep, "dummy missing"), "{:?}", rep.findings);
        assert_eq!(rep.facts["pair.dummy_gates"], "1");
    }
}

#[test]
fn aabb_fails_centroid() {
    let mut r = Row::good();
    r.gates = vec!["DUM", "INP", "INP", "INN", "INN", "DUM"];
    let rep = check("aabb", &r);
    assert!(!rep.pass);
    assert!(has(&rep, "centroids of INP"), "{:?}", rep.findings);
    assert_eq!(rep.facts["pair.centroid_offset_nm"], "2200.0");
    // areas stay equal, dummies stay present
    assert_eq!(rep.findings.len(), 1, "{:?}", rep.findings);
}

#[test]
fn dummy_replaced_by_active_gate_fails() {
    let mut r = Row::good();
    r.gates = vec!["INP", "INN", "INN", "INP", "DUM", "DUM"];
    let rep = check("dummy_one_side", &r);
    assert!(
        has(&rep, "dummy missing at the left end"),
        "{:?}",
        rep.findings
    );
}

#[test]
fn unequal_gate_area_fails() {
    let mut r = Row::good();
    r.l[4] = 400; // the right A finger is shorter: area and centroid both move
    let rep = check("short_finger", &r);
    assert!(has(&rep, "gate areas differ"), "{:?}", rep.findings);
    assert!(has(&rep, "centroids of INP"), "{:?}", rep.findings);
}

#[test]
fn implant_and_npc_rules() {
    let mut r = Row::good();
    r.nsdm_enc = 50;
    let rep = check("nsdm_enc", &r);
    assert!(
        has(&rep, "not enclosed by its implant by 0.125 um"),
        "{:?}",
        rep.findings
    );
    let mut r = Row::good();
    r.nsdm_enc = 125;
    assert!(check("nsdm_enc_exact", &r).pass);
    let mut r = Row::good();
    r.npc = false;
    let rep = check("no_npc", &r);
    assert!(has(&rep, "licon on poly at"), "{:?}", rep.findings);
    assert_eq!(rep.facts["rules.npc_violations"], "6");
}

#[test]
fn shorted_gate_nets_are_reported() {
    let mut c = draw("pair", &Row::good());
    // a met1 bridge between the INP and INN strips
    c.rect(MET1, 3000, 2400, 3200, 3700);
    let dir = workdir("layout_check-short");
    let gds = dir.join("signoff_short.gds");
    write_gds(&gds, vec![c.into_struct()]);
    let rep = layout_check(&gds, &intent("pair")).unwrap();
    assert!(has(&rep, "several names"), "{:?}", rep.findings);
}

#[test]
fn flattens_rotated_instances() {
    // the good row as a subcell, placed rotated by 90 degrees: rows run along y
    let sub = draw("row", &Row::good()).into_struct();
    let mut top = Cell::new("top");
    top.elems.push(GdsElement::GdsStructRef(GdsStructRef {
        name: "row".into(),
        xy: GdsPoint::new(20000, 0),
        strans: Some(GdsStrans {
            reflected: false,
            abs_mag: false,
            abs_angle: false,
            mag: None,
            angle: Some(90.0),
        }),
        ..Default::default()
    }));
    let dir = workdir("layout_check-rotated");
    let gds = dir.join("signoff_rotated.gds");
    write_gds(&gds, vec![sub, top.into_struct()]);
    let rep = layout_check(&gds, &intent("top")).unwrap();
    assert!(rep.pass, "{:?}", rep.findings);
    assert_eq!(rep.facts["pair.row_axis"], "y");
    // and a missing top cell is an error, not a pass
    assert!(layout_check(&gds, &intent("nope")).is_err());
}

#[test]
fn non_manhattan_polygon_is_an_error() {
    let dir = workdir("layout_check-diag");
    let gds = dir.join("signoff_diag.gds");
    let mut c = draw("pair", &Row::good());
    c.elems.push(GdsElement::GdsBoundary(gds21::GdsBoundary {
        layer: 68,
        datatype: 20,
        xy: GdsPoint::vec(&[(0, 0), (100, 0), (0, 100), (0, 0)]),
        ..Default::default()
    }));
    write_gds(&gds, vec![c.into_struct()]);
    let e = layout_check(&gds, &intent("pair")).unwrap_err();
    assert!(
        format!("{e:#}").contains("not horizontal or vertical"),
        "{e:#}"
    );
}

/// The centroid tolerance is a limit like any other: A's centroid off by
/// exactly the tolerance passes, one 5 nm grid step more fails.
#[test]
fn centroid_offset_at_tolerance_passes_one_grid_past_fails() {
    // moving one of A's two fingers by d moves A's centroid by d/2
    let mut at = Row::good();
    at.dx[4] = 20;
    let rep = check("centroid_at_tol", &at);
    assert_eq!(rep.facts["pair.centroid_offset_nm"], "10.0");
    assert!(rep.pass, "{:?}", rep.findings);
    let mut past = Row::good();
    past.dx[4] = 30;
    let rep = check("centroid_past_tol", &past);
    assert_eq!(rep.facts["pair.centroid_offset_nm"], "15.0");
    assert!(
        !rep.pass && has(&rep, "centroids of INP"),
        "{:?}",
        rep.findings
    );
}
