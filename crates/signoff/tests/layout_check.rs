//! The project's layout check on synthetic GDS written here with gds21
//! (rectangles only; not meant to be DRC clean). MOSFETs: a D A B B A D row
//! and an ABBA-over-BAAB quad with labelled met1 gate nets inside a closed
//! p-tap ring with psdm. MIM: a 2x4 ABBA/BAAB array of capm units ringed by
//! 16 dummy units, and the same array without dummies under the dummy rule
//! "none". Resistors: two res_high_po of four series units each,
//! ABBAABBA between two dummies, in a p-tap ring. Each passes, and each
//! planted fault fails with its own finding.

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
const POLY_RES: (i16, i16) = (66, 13);
const LICON: (i16, i16) = (66, 44);
const LI1: (i16, i16) = (67, 20);
const MCON: (i16, i16) = (67, 44);
const MET1: (i16, i16) = (68, 20);
const MET3: (i16, i16) = (70, 20);
const VIA3: (i16, i16) = (70, 44);
const MET4: (i16, i16) = (71, 20);
const CAPM: (i16, i16) = (89, 44);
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
        mirror: None,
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

// ---- an nfet quad: ABBA over BAAB, dummies at both ends of each row ----

fn quad() -> Vec<Row> {
    let mut upper = Row::good();
    upper.gates = vec!["DUM", "INN", "INP", "INP", "INN", "DUM"];
    vec![Row::good(), upper]
}

fn check_quad(case: &str, rows: &[Row]) -> LayoutCheckReport {
    check_cell(case, draw_rows("quad", rows), &intent("quad"))
}

#[test]
fn quad_abba_over_baab_passes() {
    let rep = check_quad("quad", &quad());
    assert!(rep.pass, "{:?}", rep.findings);
    assert_eq!(rep.facts["pair.a_gates"], "4");
    assert_eq!(rep.facts["pair.b_gates"], "4");
    assert_eq!(rep.facts["pair.dummy_gates"], "4");
    assert_eq!(rep.facts["pair.rows"], "2");
    assert_eq!(rep.facts["pair.row_axis"], "x");
    assert_eq!(rep.facts["pair.centroid_offset_nm"], "0.0");
    assert_eq!(rep.facts["ring0.guarded_devices"], "12");
}

#[test]
fn quad_row_without_its_dummy_fails() {
    let mut rows = quad();
    rows[1].gates[5] = "";
    let rep = check_quad("quad_no_dummy", &rows);
    assert!(
        has(
            &rep,
            "pair: row 1 (y 7.000..9.000 um): dummy missing at the right end"
        ),
        "{:?}",
        rep.findings
    );
    assert_eq!(rep.findings.len(), 1, "{:?}", rep.findings);
}

#[test]
fn quad_centroid_at_tolerance_passes_one_grid_past_fails() {
    // one of A's four fingers moved by d moves A's centroid by d/4
    for (dx, off, pass) in [(40, "10.0", true), (60, "15.0", false)] {
        let mut rows = quad();
        rows[1].dx[2] = dx;
        let rep = check_quad(&format!("quad_centroid_{dx}"), &rows);
        assert_eq!(rep.facts["pair.centroid_offset_nm"], off);
        assert_eq!(rep.pass, pass, "{:?}", rep.findings);
        assert_eq!(has(&rep, "centroids of INP"), !pass, "{:?}", rep.findings);
    }
}

// ---- MIM: a 2x4 array ringed by dummy units ----

/// capm side and unit pitch (nm): bottom plates (capm + 0.2) 1.2 um apart.
const CAP: i32 = 4000;
const CAP_PITCH: i32 = 5600;

/// Places of the array, bottom row first: 'a', 'b', 'd' (dummy), ' ' (none).
fn mim_places() -> Vec<&'static str> {
    vec!["dddddd", "dabbad", "dbaabd", "dddddd"]
}

/// One MIM unit at (x, y): met3 bottom plate (capm + 200) labelled `bot`,
/// met4 top plate (capm - 195) labelled `top`, four via3 inside capm.
fn mim_unit(c: &mut Cell, x: i32, y: i32, top: &str, bot: &str) {
    c.rect(CAPM, x, y, x + CAP, y + CAP);
    c.rect(MET3, x - 200, y - 200, x + CAP + 200, y + CAP + 200);
    c.rect(MET4, x + 195, y + 195, x + CAP - 195, y + CAP - 195);
    for (vx, vy) in [(1600, 1600), (2200, 1600), (1600, 2200), (2200, 2200)] {
        c.rect(VIA3, x + vx, y + vy, x + vx + 200, y + vy + 200);
    }
    c.pin(71, top, x + 1000, y + 1000);
    c.pin(70, bot, x - 100, y + CAP / 2);
}

/// The array with some places moved by (dx, dy) nm.
fn draw_mim(places: &[&str], moved: &[((usize, usize), i32, i32)]) -> Cell {
    let mut c = Cell::new("mim");
    for (j, row) in places.iter().enumerate() {
        for (i, role) in row.chars().enumerate() {
            let (top, bot) = match role {
                'a' => ("a", "bot"),
                'b' => ("b", "bot"),
                'd' => ("vss", "vss"),
                _ => continue,
            };
            let (dx, dy) = moved
                .iter()
                .find(|m| m.0 == (i, j))
                .map_or((0, 0), |m| (m.1, m.2));
            let (x, y) = (i as i32 * CAP_PITCH + dx, j as i32 * CAP_PITCH + dy);
            mim_unit(&mut c, x, y, top, bot);
        }
    }
    c
}

fn mim_intent() -> LayoutIntent {
    LayoutIntent {
        top: "mim".into(),
        pairs: vec![group(
            "cap",
            DeviceKind::Mim,
            ["a", "b", "vss"],
            DummyPattern::Around,
        )],
        rings: vec![],
        mirror: None,
    }
}

fn check_mim(case: &str, cell: Cell) -> LayoutCheckReport {
    check_cell(case, cell, &mim_intent())
}

/// The via3s inside capm reach the top plate only: the bottom plate's
/// label (bot) and the top plate's (a, b) name two nets, not one.
#[test]
fn mim_array_ringed_by_dummies_passes() {
    let rep = check_mim("mim", draw_mim(&mim_places(), &[]));
    assert!(rep.pass, "{:?}", rep.findings);
    assert_eq!(rep.facts["cell.mim_units"], "24");
    assert_eq!(rep.facts["cap.a_devices"], "4");
    assert_eq!(rep.facts["cap.b_devices"], "4");
    assert_eq!(rep.facts["cap.dummies"], "16");
    assert_eq!(rep.facts["cap.rows"], "2");
    assert_eq!(rep.facts["cap.columns"], "4");
    assert_eq!(rep.facts["cap.centroid_offset_nm"], "0.0");
    assert_eq!(rep.facts["cap.a_area_um2"], "64.000000");
    assert_eq!(rep.facts["cap.a_area_um2"], rep.facts["cap.b_area_um2"]);
    assert_eq!(rep.facts["cell.named_nets"], "a b bot vss");
    assert!(!has(&rep, "several names"), "{:?}", rep.findings);
}

/// A via3 outside capm is an ordinary via: a met4 tab from A's top plate
/// to a via3 on the bottom plate's margin shorts top to bottom.
#[test]
fn mim_via3_outside_capm_joins_met3_and_met4() {
    let mut c = draw_mim(&mim_places(), &[]);
    let (x, y) = (CAP_PITCH, CAP_PITCH); // the A unit at place (1, 1)
    c.rect(MET4, x + CAP - 195, y + 1000, x + CAP + 200, y + 1400);
    c.rect(VIA3, x + CAP, y + 1100, x + CAP + 200, y + 1300);
    let rep = check_mim("mim_via3_outside", c);
    assert!(
        has(&rep, r#"several names (shorted?): {"a", "bot"}"#),
        "{:?}",
        rep.findings
    );
}

#[test]
fn mim_missing_dummy_names_the_end() {
    // (place removed, finding)
    for (place, want) in [
        (
            (2, 3),
            "cap: column 1 (x 11.200..15.200 um): dummy missing at the top end",
        ),
        (
            (3, 0),
            "cap: column 2 (x 16.800..20.800 um): dummy missing at the bottom end",
        ),
        (
            (0, 1),
            "cap: row 0 (y 5.600..9.600 um): dummy missing at the left end",
        ),
        (
            (5, 2),
            "cap: row 1 (y 11.200..15.200 um): dummy missing at the right end",
        ),
    ] {
        let mut places: Vec<String> = mim_places().iter().map(|s| s.to_string()).collect();
        places[place.1].replace_range(place.0..place.0 + 1, " ");
        let p: Vec<&str> = places.iter().map(|s| s.as_str()).collect();
        let rep = check_mim(
            &format!("mim_no_dummy_{}_{}", place.0, place.1),
            draw_mim(&p, &[]),
        );
        assert!(has(&rep, want), "{place:?}: {:?}", rep.findings);
        assert_eq!(rep.findings.len(), 1, "{:?}", rep.findings);
        assert_eq!(rep.facts["cap.dummies"], "15");
    }
    // rows and columns end in dummies; the corners are not asked for
    let mut p = mim_places();
    p[0] = " dddd ";
    assert!(check_mim("mim_no_corners", draw_mim(&p, &[])).pass);
}

/// One A unit a whole pitch left, the dummy beyond it with it: A's
/// centroid moves a quarter pitch, and every row and column still ends in
/// a dummy.
#[test]
fn mim_a_unit_one_pitch_off_fails_the_centroid() {
    let moved = [((1, 1), -CAP_PITCH, 0), ((0, 1), -CAP_PITCH, 0)];
    let rep = check_mim("mim_a_moved", draw_mim(&mim_places(), &moved));
    assert_eq!(rep.facts["cap.centroid_offset_nm"], "1400.0");
    assert!(has(&rep, "cap: centroids of a"), "{:?}", rep.findings);
    assert_eq!(rep.findings.len(), 1, "{:?}", rep.findings);
}

#[test]
fn mim_centroid_at_tolerance_passes_one_grid_past_fails() {
    // one of A's four units moved by d moves A's centroid by d/4
    for (dy, off, pass) in [(40, "10.0", true), (60, "15.0", false)] {
        let rep = check_mim(
            &format!("mim_centroid_{dy}"),
            draw_mim(&mim_places(), &[((2, 2), 0, dy)]),
        );
        assert_eq!(rep.facts["cap.centroid_offset_nm"], off);
        assert_eq!(rep.pass, pass, "{:?}", rep.findings);
    }
}

/// MIM units interleaved AB/BA with no dummies, checked with dummies
/// "none": centroid and area are checked, the dummies only counted.
#[test]
fn mim_without_dummies_passes_when_none_are_asked_for() {
    let places = ["abba", "baab"];
    let mut it = mim_intent();
    it.pairs[0].dummies = DummyPattern::None;
    let rep = check_cell("mim_no_dummies", draw_mim(&places, &[]), &it);
    assert!(rep.pass, "{:?}", rep.findings);
    assert_eq!(rep.facts["cap.a_devices"], "4");
    assert_eq!(rep.facts["cap.b_devices"], "4");
    assert_eq!(rep.facts["cap.dummies"], "0");
    assert_eq!(rep.facts["cap.centroid_offset_nm"], "0.0");
    // the same array asked to be ringed by dummies fails
    let rep = check_mim("mim_no_dummies_around", draw_mim(&places, &[]));
    assert!(has(&rep, "dummy missing"), "{:?}", rep.findings);
    // one of A's four units 60 nm up: A's centroid moves 15 nm
    let rep = check_cell(
        "mim_no_dummies_off",
        draw_mim(&places, &[((0, 0), 0, 60)]),
        &it,
    );
    assert_eq!(rep.facts["cap.centroid_offset_nm"], "15.0");
    assert!(has(&rep, "cap: centroids of a"), "{:?}", rep.findings);
    assert_eq!(rep.findings.len(), 1, "{:?}", rep.findings);
}

// ---- res_high_po: two resistors of four series units, ABBAABBA ----

/// Strip width, body (marker) length, head length, strip pitch (nm).
const RES_W: i32 = 690;
const RES_L: i32 = 4000;
const HEAD: i32 = 2080;
const RES_PITCH: i32 = 2000;

/// Strips left to right: 'A', 'B', 'D' (dummy), ' ' (none); with x shifts.
struct ResArray {
    places: Vec<char>,
    dx: Vec<i32>,
}

impl ResArray {
    fn good() -> ResArray {
        let places: Vec<char> = "DABBAABBAD".chars().collect();
        let dx = vec![0; places.len()];
        ResArray { places, dx }
    }
}

/// A contact on a head: licon and li pad at `band` (0 or 1) of the head
/// at the top (`top`) or bottom of the strip at x; returns the li pad.
fn res_contact(c: &mut Cell, x: i32, top: bool, band: i32) -> (i32, i32, i32, i32) {
    let d = 300 + band * 900;
    let (y0, y1) = if top {
        (RES_L + d, RES_L + d + 170)
    } else {
        (-d - 170, -d)
    };
    let (x0, x1) = (x + (RES_W - 170) / 2, x + (RES_W + 170) / 2);
    c.rect(LICON, x0, y0, x1, y1);
    let pad = (x0 - 80, y0 - 80, x1 + 80, y1 + 80);
    c.rect(LI1, pad.0, pad.1, pad.2, pad.3);
    pad
}

/// Each resistor's units in series, left to right: first and second
/// joined at the top (met1), second and third at the bottom (li), third
/// and fourth at the top; its ends (x1, x2) at the bottom of the outer
/// units. A's contacts sit in band 0 of each head, B's in band 1, so each
/// strap crosses the other resistor's heads without touching them.
fn draw_res(r: &ResArray) -> Cell {
    let mut c = Cell::new("res");
    let xs: Vec<i32> = (0..r.places.len())
        .map(|k| k as i32 * RES_PITCH + r.dx[k])
        .collect();
    for (k, &p) in r.places.iter().enumerate() {
        if p == ' ' {
            continue;
        }
        let x = xs[k];
        c.rect(POLY, x, -HEAD, x + RES_W, RES_L + HEAD);
        c.rect(POLY_RES, x, 0, x + RES_W, RES_L);
        if p == 'D' {
            for top in [false, true] {
                let pad = res_contact(&mut c, x, top, 0);
                c.pin(67, "vss", pad.0 + 10, pad.1 + 10);
            }
        }
    }
    for (p, band, ends) in [('A', 0, ["a1", "a2"]), ('B', 1, ["b1", "b2"])] {
        let units: Vec<i32> = (0..r.places.len())
            .filter(|&k| r.places[k] == p)
            .map(|k| xs[k])
            .collect();
        assert_eq!(units.len(), 4);
        let mut top = Vec::new();
        let mut bottom = Vec::new();
        for &x in &units {
            top.push(res_contact(&mut c, x, true, band));
            bottom.push(res_contact(&mut c, x, false, band));
        }
        for (k, t) in top.iter().enumerate() {
            // mcon and a met1 pad where a met1 strap lands
            let (x0, y0, x1, y1) = (t.0 + 80, t.1 + 80, t.2 - 80, t.3 - 80);
            c.rect(MCON, x0, y0, x1, y1);
            if k == 0 || k == 2 {
                c.rect(MET1, x0 - 60, y0 - 60, top[k + 1].2 - 20, y1 + 60);
            }
        }
        let (b1, b2) = (bottom[1], bottom[2]);
        c.rect(LI1, b1.0, b1.1, b2.2, b1.3);
        c.pin(67, ends[0], bottom[0].0 + 10, bottom[0].1 + 10);
        c.pin(67, ends[1], bottom[3].0 + 10, bottom[3].1 + 10);
    }
    let x1 = xs.iter().max().unwrap() + RES_W;
    c.rect(NPC, -300, -HEAD - 300, x1 + 300, RES_L + HEAD + 300);
    p_ring(
        &mut c,
        [true; 4],
        (-1500, -HEAD - 1500, x1 + 1500, RES_L + HEAD + 1500),
    );
    c
}

fn res_intent() -> LayoutIntent {
    LayoutIntent {
        top: "res".into(),
        pairs: vec![group(
            "res",
            DeviceKind::Res,
            ["a1", "b1", "vss"],
            DummyPattern::Ends,
        )],
        rings: vec![RingIntent {
            kind: RingKind::PTap,
            guards_nets: vec!["a1".into(), "b1".into(), "vss".into()],
        }],
        mirror: None,
    }
}

fn check_res(case: &str, r: &ResArray) -> LayoutCheckReport {
    check_cell(case, draw_res(r), &res_intent())
}

/// Each resistor's ends are labelled (a1, a2): were the bodies wires, the
/// series units would join a1 to a2 and the check would report a short.
#[test]
fn res_pair_of_series_units_passes() {
    let rep = check_res("res", &ResArray::good());
    assert!(rep.pass, "{:?}", rep.findings);
    assert!(!has(&rep, "several names"), "{:?}", rep.findings);
    assert_eq!(rep.facts["cell.res_bodies"], "10");
    assert_eq!(rep.facts["cell.named_nets"], "a1 a2 b1 b2 vss");
    assert_eq!(rep.facts["res.a_devices"], "4");
    assert_eq!(rep.facts["res.b_devices"], "4");
    assert_eq!(rep.facts["res.dummies"], "2");
    assert_eq!(rep.facts["res.rows"], "1");
    assert_eq!(rep.facts["res.row_axis"], "x");
    assert_eq!(rep.facts["res.centroid_offset_nm"], "0.0");
    assert_eq!(rep.facts["res.a_area_um2"], "11.040000");
    assert_eq!(rep.facts["ring0.guarded_devices"], "10");
    assert_eq!(rep.facts["ring0.closed"], "true");
}

#[test]
fn res_missing_dummy_fails() {
    for (k, end) in [(9, "right"), (0, "left")] {
        let mut r = ResArray::good();
        r.places[k] = ' ';
        let rep = check_res(&format!("res_no_dummy_{k}"), &r);
        assert!(
            has(
                &rep,
                &format!("res: row 0 (y 0.000..4.000 um): dummy missing at the {end} end")
            ),
            "{:?}",
            rep.findings
        );
        assert_eq!(rep.findings.len(), 1, "{:?}", rep.findings);
    }
}

/// The last A unit one pitch right, the dummy beyond it with it: A's
/// centroid moves a quarter pitch, the row still ends in dummies.
#[test]
fn res_unit_one_pitch_off_fails_the_centroid() {
    let mut r = ResArray::good();
    r.dx[8] = RES_PITCH;
    r.dx[9] = RES_PITCH;
    let rep = check_res("res_a_moved", &r);
    assert_eq!(rep.facts["res.centroid_offset_nm"], "500.0");
    assert!(has(&rep, "res: centroids of a1"), "{:?}", rep.findings);
    assert_eq!(rep.findings.len(), 1, "{:?}", rep.findings);
}

#[test]
fn res_centroid_at_tolerance_passes_one_grid_past_fails() {
    // one of A's four units moved by d moves A's centroid by d/4
    for (dx, off, pass) in [(40, "10.0", true), (60, "15.0", false)] {
        let mut r = ResArray::good();
        r.dx[8] = dx;
        let rep = check_res(&format!("res_centroid_{dx}"), &r);
        assert_eq!(rep.facts["res.centroid_offset_nm"], off);
        assert_eq!(rep.pass, pass, "{:?}", rep.findings);
    }
}

/// A ring guards resistor bodies like gates: one side gone and the bodies
/// on its nets are reachable from outside.
#[test]
fn res_ring_with_one_side_removed_fails() {
    let mut c = draw_res(&ResArray::good());
    // draw_res's ring, less its right side: keep the cell, drop those rects
    c.elems.retain(|e| match e {
        GdsElement::GdsBoundary(b) => {
            !((b.layer, b.datatype) == TAP || (b.layer, b.datatype) == PSDM) || b.xy[0].x < 15000
        }
        _ => true,
    });
    let rep = check_cell("res_ring_open", c, &res_intent());
    assert!(
        has(
            &rep,
            "guard ring open or missing around a1, b1, vss (PTap ring; 10 of 10"
        ),
        "{:?}",
        rep.findings
    );
}

/// One grid step (5 nm) of gate length more on both fingers of one side,
/// drawn so that its centroid stays put: the areas differ, nothing else
/// does; A larger and B larger each fail.
#[test]
fn gate_area_one_grid_step_unequal_fails_alone() {
    for (side, fingers) in [("a", [1usize, 4]), ("b", [2, 3])] {
        let mut r = Row::good();
        for (k, i) in fingers.into_iter().enumerate() {
            r.l[i] = 505;
            // the left finger grows leftwards, the right one rightwards
            if k == 0 {
                r.dx[i] = -5;
            }
        }
        let rep = check(&format!("area_step_{side}"), &r);
        assert!(!rep.pass && has(&rep, "gate areas differ"), "{side}: {:?}", rep.findings);
        assert_eq!(rep.findings.len(), 1, "{side}: only the area: {:?}", rep.findings);
    }
}

/// A GDS missing or cut short, a group on nets the cell does not have, a
/// ring around nets with no device, and an intent that asks for nothing:
/// each fails with its reason, none passes by checking nothing.
#[test]
fn missing_inputs_and_vacuous_intents_fail() {
    let dir = workdir("layout_check-garbled");
    let gds = dir.join("signoff_pair.gds");
    write_gds(&gds, vec![draw("pair", &Row::good()).into_struct()]);
    let e = format!("{:#}", layout_check(&dir.join("none.gds"), &intent("pair")).unwrap_err());
    assert!(e.contains("none.gds"), "{e}");
    let bytes = std::fs::read(&gds).unwrap();
    let cut = dir.join("cut.gds");
    std::fs::write(&cut, &bytes[..bytes.len() / 2]).unwrap();
    let e = format!("{:#}", layout_check(&cut, &intent("pair")).unwrap_err());
    assert!(e.contains("cut.gds"), "{e}");
    // a top cell the GDS does not hold
    assert!(layout_check(&gds, &intent("other")).is_err());
    // a group on absent nets
    let mut it = intent("pair");
    it.pairs[0].a_net = "NOPE".into();
    let rep = layout_check(&gds, &it).unwrap();
    assert!(!rep.pass && has(&rep, "no gate on net NOPE (A)"), "{:?}", rep.findings);
    // a ring around nets that no device is on
    let mut it = intent("pair");
    it.rings[0].guards_nets = vec!["NOPE".into()];
    let rep = layout_check(&gds, &it).unwrap();
    assert!(!rep.pass && has(&rep, "no device on the guarded nets NOPE"), "{:?}", rep.findings);
    // a ring that guards no net, and an intent with nothing in it
    let mut it = intent("pair");
    it.rings[0].guards_nets.clear();
    assert!(format!("{:#}", layout_check(&gds, &it).unwrap_err()).contains("ring 0 guards no net"));
    let mut empty = Cell::new("blank");
    empty.rect(MET1, 0, 0, 1000, 1000);
    let mut it = intent("blank");
    it.pairs.clear();
    it.rings.clear();
    let rep = check_cell("blank", empty, &it);
    assert!(!rep.pass && has(&rep, "nothing to check"), "{:?}", rep.findings);
}
