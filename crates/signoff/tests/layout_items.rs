//! The layout check's verdicts over several items, one item at a time, on
//! synthetic GDS written here with gds21 (rectangles only; not meant to be
//! DRC clean).
//!
//! One cell holds three blocks side by side, each a row of six gates
//! D A B B A D (A on `a<k>`, B on `b<k>`, the dummies on `vss`) in its
//! own guard ring: blocks 1 and 2 are nfets in p-tap rings, block 3 pfets
//! in an n-tap ring. The intent has three rings (ring k guards `a<k+1>`
//! and `b<k+1>`) and three matched groups (`g1`..`g3`, centroid tolerance
//! 10 nm). Each finger has its own piece of diffusion (the pieces abut),
//! so that one gate can move along y as well as along x.
//!
//! For every ring in turn, one side of it is cut by one 5 nm grid step
//! (fails, naming that ring's nets alone, the other rings reported closed)
//! or cut with no gap (two abutting pieces: passes). For every group in
//! turn, one A gate is moved in each of the four directions so that A's
//! centroid stands one grid step past the tolerance (fails, naming that
//! group alone) or at it (passes).

mod common;
use common::{workdir, write_gds, Cell};
use signoff::{
    layout_check, DeviceKind, DummyPattern, LayoutCheckReport, LayoutIntent, MatchedIntent,
    RingIntent, RingKind,
};
use std::collections::BTreeMap;

const NWELL: (i16, i16) = (64, 20);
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

/// Finger pitch, gate length, diffusion height (nm).
const PITCH: i32 = 1100;
const GATE_L: i32 = 500;
const DIFF_H: i32 = 2000;
/// Blocks stand this far apart (nm); each ring is 9.6 um wide.
const BLOCK_PITCH: i32 = 11000;
/// The centroid tolerance of every group (nm).
const TOL: i64 = 10;
/// Ring sides, in the order `Plant::ring_cut` names them.
const SIDES: [&str; 4] = ["bottom", "top", "left", "right"];

/// Gate nets of a block's row, left to right; `A` and `B` stand for the
/// block's own nets.
const ROW: [&str; 6] = ["vss", "A", "B", "B", "A", "vss"];

/// What is planted, in one block at most.
#[derive(Clone, Copy, Default)]
struct Plant {
    /// (block, side, gap nm): that ring's side drawn as two pieces this far
    /// apart (0: abutting).
    ring_cut: Option<(usize, usize, i32)>,
    /// (block, finger, dx, dy nm): that finger's gate moved.
    moved: Option<(usize, usize, i32, i32)>,
}

fn nets(k: usize) -> (String, String) {
    (format!("a{}", k + 1), format!("b{}", k + 1))
}

/// The top of a finger's poly: A's pads lowest, the dummies' highest.
fn top_of(role: &str) -> i32 {
    match role {
        "A" => 2800,
        "B" => 3800,
        _ => 4800,
    }
}

/// Block `k` with its left end at `bx`.
fn draw_block(c: &mut Cell, k: usize, p: &Plant) {
    let bx = k as i32 * BLOCK_PITCH;
    let pfet = k == 2;
    let (a, b) = nets(k);
    let (x0, x1) = (bx + 200, bx + 500 + ROW.len() as i32 * PITCH - 300);
    let implant = if pfet { PSDM } else { NSDM };
    c.rect(implant, x0 - 200, -200, x1 + 200, DIFF_H + 200);
    if pfet {
        c.rect(NWELL, x0 - 2000, -2000, x1 + 2000, 6000);
    }
    let mut span: BTreeMap<String, (i32, i32)> = BTreeMap::new();
    for (i, role) in ROW.iter().enumerate() {
        let (dx, dy) = match p.moved {
            Some((kk, ii, dx, dy)) if kk == k && ii == i => (dx, dy),
            _ => (0, 0),
        };
        let fx = bx + 500 + i as i32 * PITCH;
        // this finger's piece of diffusion: it carries the gate's y
        c.rect(DIFF, fx - 300, dy, fx + 800, DIFF_H + dy);
        let (gx0, gx1) = (fx + dx, fx + dx + GATE_L);
        let top = top_of(role);
        c.rect(POLY, gx0, -300, gx1, top);
        let (cx, cy) = (gx0 + 165, top - 335);
        c.rect(LICON, cx, cy, cx + 170, cy + 170);
        c.rect(LI1, cx - 80, cy - 80, cx + 250, cy + 250);
        c.rect(MCON, cx, cy, cx + 170, cy + 170);
        let net = match *role {
            "A" => a.clone(),
            "B" => b.clone(),
            n => n.to_string(),
        };
        let e = span.entry(net).or_insert((gx0, gx1));
        e.0 = e.0.min(gx0);
        e.1 = e.1.max(gx1);
    }
    for (net, (sx0, sx1)) in &span {
        let role = if *net == a {
            "A"
        } else if *net == b {
            "B"
        } else {
            "vss"
        };
        let top = top_of(role);
        c.rect(MET1, *sx0, top - 400, *sx1, top - 100);
        c.pin(68, net, sx0 + 100, top - 250);
    }
    c.rect(NPC, x0 - 500, 2250, x1 + 500, 4950);
    // the ring: four overlapping sides 0.5 um wide, one maybe cut in two
    let (ox0, oy0, ox1, oy1, w) = (x0 - 1500, -1500, x1 + 1500, 5500, 500);
    let sides = [
        (ox0, oy0, ox1, oy0 + w),
        (ox0, oy1 - w, ox1, oy1),
        (ox0, oy0, ox0 + w, oy1),
        (ox1 - w, oy0, ox1, oy1),
    ];
    let ring_implant = if pfet { NSDM } else { PSDM };
    for (s, r) in sides.iter().enumerate() {
        let pieces = match p.ring_cut {
            Some((kk, side, gap)) if kk == k && side == s => {
                // cut across the side at its middle
                if s < 2 {
                    let m = (r.0 + r.2) / 2;
                    vec![(r.0, r.1, m, r.3), (m + gap, r.1, r.2, r.3)]
                } else {
                    let m = (r.1 + r.3) / 2;
                    vec![(r.0, r.1, r.2, m), (r.0, m + gap, r.2, r.3)]
                }
            }
            _ => vec![*r],
        };
        for q in pieces {
            c.rect(TAP, q.0, q.1, q.2, q.3);
            c.rect(ring_implant, q.0 - 200, q.1 - 200, q.2 + 200, q.3 + 200);
        }
    }
}

fn draw(p: &Plant) -> Cell {
    let mut c = Cell::new("items");
    for k in 0..3 {
        draw_block(&mut c, k, p);
    }
    c
}

fn intent() -> LayoutIntent {
    LayoutIntent {
        top: "items".into(),
        pairs: (0..3)
            .map(|k| {
                let (a, b) = nets(k);
                MatchedIntent {
                    name: format!("g{}", k + 1),
                    kind: DeviceKind::Mos,
                    a_net: a,
                    b_net: b,
                    dummy_net: "vss".into(),
                    centroid_tol_nm: TOL,
                    dummies: DummyPattern::Ends,
                }
            })
            .collect(),
        rings: (0..3)
            .map(|k| {
                let (a, b) = nets(k);
                RingIntent {
                    kind: if k == 2 {
                        RingKind::NTap
                    } else {
                        RingKind::PTap
                    },
                    guards_nets: vec![a, b],
                }
            })
            .collect(),
        mirror: None,
    }
}

fn check(case: &str, p: &Plant) -> LayoutCheckReport {
    let dir = workdir(&format!("layout_items-{case}"));
    let gds = dir.join(format!("signoff_{case}.gds"));
    write_gds(&gds, vec![draw(p).into_struct()]);
    let rep = layout_check(&gds, &intent()).unwrap();
    if !rep.pass {
        println!("{case}: {:?}", rep.findings);
    }
    rep
}

/// The three blocks as drawn pass: every ring closed around its four
/// gates, every group on one centroid with a dummy at each end.
#[test]
fn three_rings_and_three_groups_pass() {
    let rep = check("good", &Plant::default());
    assert!(rep.pass, "{:?}", rep.findings);
    for k in 0..3 {
        assert_eq!(rep.facts[&format!("ring{k}.closed")], "true");
        assert_eq!(rep.facts[&format!("ring{k}.guarded_devices")], "4");
        let g = format!("g{}", k + 1);
        assert_eq!(rep.facts[&format!("{g}.a_gates")], "2");
        assert_eq!(rep.facts[&format!("{g}.b_gates")], "2");
        // the dummies of all three blocks are on vss
        assert_eq!(rep.facts[&format!("{g}.dummy_gates")], "6");
        assert_eq!(rep.facts[&format!("{g}.centroid_offset_nm")], "0.0");
    }
    assert_eq!(rep.facts["ring2.kind"], "NTap");
}

/// Each ring in turn, each of its sides in turn: cut by one 5 nm grid
/// step, that ring alone is open and the one finding names its nets (and
/// its four gates reachable from outside); the other two rings stay
/// closed. The same side cut with no gap (two abutting pieces) is closed.
#[test]
fn one_ring_of_three_open_by_one_grid_step_fails_alone() {
    // tap AND implant pieces of each ring's kind in the uncut cell
    let uncut = check("ring_uncut", &Plant::default());
    for k in 0..3 {
        let whole: usize = uncut.facts[&format!("ring{k}.tap_pieces")].parse().unwrap();
        let (a, b) = nets(k);
        let kind = if k == 2 { "NTap" } else { "PTap" };
        for (s, side) in SIDES.iter().enumerate() {
            let case = format!("ring{k}_{side}");
            let rep = check(
                &format!("{case}_gap5"),
                &Plant {
                    ring_cut: Some((k, s, 5)),
                    ..Default::default()
                },
            );
            assert!(!rep.pass, "{case}");
            assert_eq!(
                rep.findings,
                [format!(
                    "guard ring open or missing around {a}, {b} ({kind} ring; 4 of 4 guarded devices reachable from outside)"
                )],
                "{case}"
            );
            for j in 0..3 {
                let want = if j == k { "false" } else { "true" };
                assert_eq!(
                    rep.facts[&format!("ring{j}.closed")],
                    want,
                    "{case}: ring{j}"
                );
            }
            // the twin: the same cut with no gap
            let rep = check(
                &format!("{case}_gap0"),
                &Plant {
                    ring_cut: Some((k, s, 0)),
                    ..Default::default()
                },
            );
            assert!(rep.pass, "{case} without a gap: {:?}", rep.findings);
            // the cut is there: one piece more than the uncut cell
            let pieces: usize = rep.facts[&format!("ring{k}.tap_pieces")].parse().unwrap();
            assert!(pieces > whole, "{case}: {pieces} tap pieces, {whole} uncut");
            assert_eq!(rep.facts[&format!("ring{k}.closed")], "true", "{case}");
        }
    }
}

/// Each group in turn: one of A's two gates (the left one, finger 1)
/// moved by d moves A's centroid by d/2. Moved 30 nm (+x, -x, +y or -y)
/// A's centroid is 15 nm from B's, one grid step past the 10 nm
/// tolerance: the one finding names that group and its nets; moved 20 nm
/// it is at the tolerance and passes. The other groups stay at 0 nm.
#[test]
fn one_group_of_three_one_grid_past_its_centroid_tolerance_fails_alone() {
    let dirs = [("+x", 1, 0), ("-x", -1, 0), ("+y", 0, 1), ("-y", 0, -1)];
    for k in 0..3 {
        let g = format!("g{}", k + 1);
        let (a, b) = nets(k);
        for (name, ux, uy) in dirs {
            for (d, off, pass) in [(20, "10.0", true), (30, "15.0", false)] {
                let case = format!("{g}_{name}_{d}");
                let rep = check(
                    &case,
                    &Plant {
                        moved: Some((k, 1, ux * d, uy * d)),
                        ..Default::default()
                    },
                );
                assert_eq!(rep.facts[&format!("{g}.centroid_offset_nm")], off, "{case}");
                for j in (0..3).filter(|&j| j != k) {
                    assert_eq!(rep.facts[&format!("g{}.centroid_offset_nm", j + 1)], "0.0");
                }
                assert_eq!(rep.pass, pass, "{case}: {:?}", rep.findings);
                if !pass {
                    assert_eq!(rep.findings.len(), 1, "{case}: {:?}", rep.findings);
                    let f = &rep.findings[0];
                    assert!(
                        f.starts_with(&format!("{g}: centroids of {a} "))
                            && f.contains(&format!(" and {b} "))
                            && f.ends_with("are 15.0 nm apart (tolerance 10 nm)"),
                        "{case}: {f}"
                    );
                }
            }
        }
    }
}

/// The tolerance is a distance, not a bound per axis: A's gate moved
/// 15 nm along x and 15 nm along y moves A's centroid 7.5 nm each way,
/// inside the tolerance on either axis alone, and 10.6 nm away in all:
/// fails; 10 nm each way (7.1 nm in all) passes.
#[test]
fn centroid_tolerance_is_a_distance_over_both_axes() {
    let rep = check(
        "g2_diag_15",
        &Plant {
            moved: Some((1, 1, 15, 15)),
            ..Default::default()
        },
    );
    assert_eq!(rep.facts["g2.centroid_offset_nm"], "10.6");
    assert_eq!(rep.findings.len(), 1, "{:?}", rep.findings);
    assert!(
        rep.findings[0].starts_with("g2: centroids of a2 "),
        "{:?}",
        rep.findings
    );
    let rep = check(
        "g2_diag_10",
        &Plant {
            moved: Some((1, 1, 10, 10)),
            ..Default::default()
        },
    );
    assert_eq!(rep.facts["g2.centroid_offset_nm"], "7.1");
    assert!(rep.pass, "{:?}", rep.findings);
}
