//! The DRC verdict over many items, one item at a time.
//!
//! For every layer kind the cells draw, a group of at least three shapes
//! all exactly at that layer's minimum spacing; for every cut layer, cuts
//! at their exact size; and a latch-up group with diffusion exactly at
//! Magic's tap reach. One baseline cell holds every group (far apart) and
//! must be clean in both decks. Each twin is that baseline with ONE item of
//! ONE group one 5 nm grid step past its limit: one spacing under its rule
//! (min side), one cut larger than its size (max side), one diffusion past
//! the tap reach. Each twin must fail the flow's DRC verdict
//! (`flow::Signoff::drc_clean`: KLayout's count AND Magic's count zero),
//! name the rule in the deck that checks it, and fire nothing else.
//!
//! Some rules only one deck checks (measured: KLayout alone checks the
//! nsdm, psdm, npc and rpm spacings and each cut's maximum size; Magic
//! alone checks latch-up; neither checks a licon's maximum size): those
//! twins are the cases where one deck reports clean and the verdict still
//! fails on the other deck's term.
//!
//! Every limit is the deck's: a test reads each rule's value from the
//! KLayout deck (the latch-up reach from Magic's tech file) and holds it
//! equal to the `kit::rules` value the groups are drawn with.
//!
//! The 29 cells, two decks each, run once per test binary (the tests below
//! share them), at most `available_parallelism()` tool processes at once
//! (and within the crate's machine-wide tool slots).

mod common;
use common::{kit, workdir, write_gds, Cell};
use kit::layers::{self as ly, GdsLayer};
use kit::rules as r;
use signoff::{drc_klayout, drc_magic, DrcReport};
use std::collections::BTreeSet;
use std::path::PathBuf;
use std::sync::atomic::{AtomicUsize, Ordering};
use std::sync::{Mutex, OnceLock};

/// One grid step: how far past its limit each twin's item is.
const STEP: i64 = r::GRID;

/// What a twin does to its group (the baseline: `None` everywhere).
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
enum Fault {
    None,
    /// the last shape of the row one step closer: one spacing under its rule
    Closer,
    /// the last cut one step longer in x: one cut over its exact size
    Larger,
    /// one diffusion one step past the tap reach (latch-up)
    Farther,
    /// the last shape of the row one step narrower: one width under its rule
    Narrower,
    /// one pad's edge one step in: one enclosure under its rule
    LessEnclosed,
    /// one shape one step shorter: one area under its rule
    Smaller,
}

/// How a deck stands on a case.
#[derive(Debug, Clone, Copy)]
enum Sees {
    /// It checks the limit: its report names this rule (KLayout: the
    /// category, exactly; Magic: the rule id in brackets, e.g. "(met1.2)").
    Rule(&'static str),
    /// It does not check the limit (why): it must stay clean on the twin.
    Blind(&'static str),
}

/// Which limit a case pushes.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
enum Side {
    /// minimum spacing between shapes of one layer
    Spacing,
    /// exact size of a cut
    Size,
    /// maximum distance from diffusion to a tap (Magic's latch-up rule)
    Reach,
    /// minimum width of a shape
    Width,
    /// minimum enclosure of a cut by a metal
    Enclosure,
    /// minimum area of a shape (value in nm2)
    Area,
}

/// One item kind: a group in the baseline and its twin.
struct Case {
    /// the layer (and the group's cell-name part)
    layer: &'static str,
    side: Side,
    /// the limit, nm, from `kit::rules` (held to the deck by a test)
    value: i64,
    /// the KLayout deck rule that states `value`, read from the deck
    deck_rule: Option<(&'static str, DeckValue)>,
    klayout: Sees,
    magic: Sees,
    /// the group this case's twin alters
    group: &'static str,
}

/// How a rule's value is written in the KLayout deck.
#[derive(Debug, Clone, Copy)]
enum DeckValue {
    /// `.space(V, ...)` or `.separation(x, V, ...)`
    Space,
    /// `.width(V, ...)`
    Width,
    /// `drc(length > V)` or `without_length(nil, V + 1.dbu)`
    MaxLength,
    /// `.enclosing(cut, V, ...)`
    Enclosing,
    /// `.with_area(0..V)`, um2 (the case's value in nm2)
    Area,
}

// Magic reads each GDS cut as a contact area and checks the spacing of
// those areas (for via, via2 and via3 the cut grown by its enclosure, so its
// rule reads e.g. "via.2 - 2 * via.4a"), but it has no maximum contact size:
// a longer cut is a longer contact (measured). KLayout's deck checks both,
// but for licon only a minimum width (licon.3), perhaps because
// res_high_po's 0.19 x 2.0 contact slots are licon too.
const MAGIC_NO_CUT_SIZE: &str = "Magic has no maximum contact size; it reads a longer cut as a longer contact";
const MAGIC_NO_NPC: &str = "Magic ignores npc on GDS read";
const MAGIC_SDM: &str = "Magic reads nsdm and psdm only as a diffusion's type";
const MAGIC_RPM: &str = "Magic reads rpm only as part of a resistor";
const KLAYOUT_NO_LICON_SIZE: &str =
    "KLayout's deck has no maximum licon size (licon.1 checks only that a licon is a rectangle)";
const KLAYOUT_NO_LATCHUP: &str = "KLayout's deck has no latch-up rule";

fn cases() -> Vec<Case> {
    use DeckValue::*;
    use Sees::*;
    use Side::*;
    let sp = |layer, group, value, rule, magic| Case {
        layer,
        side: Spacing,
        value,
        deck_rule: Some((rule, Space)),
        klayout: Rule(rule),
        magic,
        group,
    };
    let size = |layer, group, value, rule: &'static str| Case {
        layer,
        side: Size,
        value,
        deck_rule: Some((rule, MaxLength)),
        klayout: Rule(rule),
        magic: Blind(MAGIC_NO_CUT_SIZE),
        group,
    };
    vec![
        sp("diff", "diff", r::DIFF_SPACE, "difftap.3", Rule("(diff/tap.3)")),
        sp("tap", "tap", r::TAP_DIFF_SPACE, "difftap.3", Rule("(diff/tap.3)")),
        sp("nwell", "nwell", r::NWELL_SPACE, "nwell.2a", Rule("(nwell.2a)")),
        sp("poly", "poly", r::POLY_SPACE, "poly.2", Rule("(poly.2)")),
        sp("res_high_po", "hpo", r::HPO_SPACE, "poly.2", Rule("(poly.2)")),
        sp("licon", "licon", r::LICON_SPACE, "licon.2", Rule("(licon.2)")),
        sp("li1", "li1", r::LI_SPACE, "li.3", Rule("(li.3)")),
        sp("mcon", "mcon", r::MCON_SPACE, "ct.2", Rule("(mcon.2)")),
        sp("met1", "met1", r::MET1_SPACE, "m1.2", Rule("(met1.2)")),
        sp("via", "via", r::VIA_SPACE, "via.2", Rule("(via.2 - 2 * via.4a)")),
        sp("met2", "met2", r::MET2_SPACE, "m2.2", Rule("(met2.2)")),
        sp("via2", "via2", r::VIA2_SPACE, "via2.2", Rule("(via2.2 - 2 * via2.4)")),
        sp("met3", "met3", r::MET3_SPACE, "m3.2", Rule("(met3.2)")),
        sp("via3", "via3", r::VIA3_SPACE, "via3.2", Rule("(via3.2 - 2 * via3.4)")),
        sp("capm", "capm", r::CAPM_SPACE, "capm.2a", Rule("(capm.2a)")),
        sp("met4", "met4", r::MET4_SPACE, "m4.2", Rule("(met4.2)")),
        sp("npc", "npc", r::NPC_SPACE, "npc.2", Blind(MAGIC_NO_NPC)),
        sp("nsdm", "nsdm", r::SDM_SPACE, "nsdm.1", Blind(MAGIC_SDM)),
        sp("psdm", "psdm", r::SDM_SPACE, "psdm.1", Blind(MAGIC_SDM)),
        sp("rpm", "rpm", r::RPM_SPACE, "rpm.2", Blind(MAGIC_RPM)),
        size("mcon", "mcon", r::MCON, "ct.1_b"),
        size("via", "via", r::VIA, "via.1a_b"),
        size("via2", "via2", r::VIA2, "via2.1a_b"),
        size("via3", "via3", r::VIA3, "via3.1_b"),
        Case {
            layer: "licon",
            side: Size,
            value: r::LICON,
            // the deck's only licon size rule is the minimum width
            deck_rule: Some(("licon.3", DeckValue::Width)),
            klayout: Blind(KLAYOUT_NO_LICON_SIZE),
            magic: Blind(MAGIC_NO_CUT_SIZE),
            group: "licon",
        },
        // one of each other kind, in both decks: a width, an enclosure, an area
        Case {
            layer: "li1",
            side: Side::Width,
            value: r::LI_W,
            deck_rule: Some(("li.1", DeckValue::Width)),
            klayout: Rule("li.1"),
            magic: Rule("(li.1)"),
            group: "li1",
        },
        Case {
            layer: "met3",
            side: Side::Enclosure,
            value: r::MET3_ENC_VIA2,
            deck_rule: Some(("m3.4", DeckValue::Enclosing)),
            klayout: Rule("m3.4"),
            magic: Rule("(met3.4)"),
            group: "enc",
        },
        Case {
            layer: "met1",
            side: Side::Area,
            value: MET1_MIN_AREA_NM2,
            deck_rule: Some(("m1.6", DeckValue::Area)),
            klayout: Rule("m1.6"),
            magic: Rule("(met1.6)"),
            group: "m1area",
        },
        Case {
            layer: "diff",
            side: Reach,
            value: magic_ptap_reach_nm(),
            deck_rule: None,
            klayout: Blind(KLAYOUT_NO_LATCHUP),
            magic: Rule("(LU.2)"),
            group: "lu",
        },
    ]
}

/// Magic's LU.2 reach: the tap contact grown by this (sky130A.tech, style
/// drc, `templayer ptap_reach`: seventeen 0.84 um steps and 0.635), an
/// n-diffusion wholly inside passes. Read from the tech file by a test.
fn magic_ptap_reach_nm() -> i64 {
    17 * 840 + 635
}

/// m1.6, nm2 (both decks): the smallest met1 square on the grid that meets
/// it is 290 nm (0.0841 um2); 290 x 285 is under it.
const MET1_MIN_AREA_NM2: i64 = 83_000;

/// A pen: a cell and an origin, coordinates in nm.
struct Pen<'a> {
    c: &'a mut Cell,
    ox: i64,
    oy: i64,
}

impl Pen<'_> {
    fn rect(&mut self, l: GdsLayer, x0: i64, y0: i64, x1: i64, y1: i64) {
        let n = |v: i64| i32::try_from(v).unwrap();
        self.c.rect(
            (l.layer, l.datatype),
            n(self.ox + x0),
            n(self.oy + y0),
            n(self.ox + x1),
            n(self.oy + y1),
        );
    }
}

/// Left edges of a row of three shapes `w` wide and `s` apart; `Closer`
/// moves the last one step in (one spacing of two under the rule).
fn row3(w: i64, s: i64, f: Fault) -> [i64; 3] {
    let last = 2 * (w + s) - if f == Fault::Closer { STEP } else { 0 };
    [0, w + s, last]
}

/// A contacted tap with its lower-left corner at (x, y): tap 0.41
/// square, licon centred (tap over it 0.12 each way, licon.7), li over the
/// licon and the tap's height (li.5), no implant (the caller draws psdm).
fn tap(p: &mut Pen, x: i64, y: i64) {
    p.rect(ly::TAP, x, y, x + TAP_W, y + TAP_W);
    let c0 = r::TAP_ENC_LICON_END;
    p.rect(ly::LICON, x + c0, y + c0, x + c0 + r::LICON, y + c0 + r::LICON);
    p.rect(ly::LI1, x + c0, y, x + c0 + r::LICON, y + TAP_W);
}
const TAP_W: i64 = 2 * r::TAP_ENC_LICON_END + r::LICON;

/// Three `cut` squares of side `c`, `s` apart in a row, each layer of
/// `over` one rectangle around the row, `enc` past it on every side (more
/// than any enclosure rule, so the `Larger` cut keeps its enclosures).
/// `Closer` moves the last cut a step in; `Larger` makes it a step longer
/// in x.
fn cut_row(p: &mut Pen, cut: GdsLayer, c: i64, s: i64, over: &[(GdsLayer, i64)], f: Fault) {
    let xs = row3(c, s, f);
    for (i, x) in xs.iter().enumerate() {
        let longer = if i == 2 && f == Fault::Larger { STEP } else { 0 };
        p.rect(cut, *x, 0, x + c + longer, c);
    }
    let end = xs[2] + c;
    for &(l, enc) in over {
        p.rect(l, -enc, -enc, end + enc, c + enc);
    }
}

/// Draw group `g` at the pen's origin with fault `f`. Each group is its own
/// island: every metal lands on a cut (KLayout's floating-metal check),
/// every diffusion has its tap, every nwell its n-tap.
fn draw_group(g: &str, p: &mut Pen, f: Fault) {
    let sdm = r::SDM_ENC_DIFF;
    match g {
        // three n-diffusions under one nsdm, and a p-tap for latch-up
        "diff" => {
            let w = 500;
            let xs = row3(w, r::DIFF_SPACE, f);
            for x in xs {
                p.rect(ly::DIFF, x, 0, x + w, w);
            }
            p.rect(ly::NSDM, -sdm, -sdm, xs[2] + w + sdm, w + sdm);
            tap(p, 0, -1500);
            p.rect(ly::PSDM, -sdm, -1500 - sdm, TAP_W + sdm, -1500 + TAP_W + sdm);
        }
        // three contacted p-taps under one psdm
        "tap" => {
            let xs = row3(TAP_W, r::TAP_DIFF_SPACE, f);
            for x in xs {
                tap(p, x, 0);
            }
            p.rect(ly::PSDM, -sdm, -sdm, xs[2] + TAP_W + sdm, TAP_W + sdm);
        }
        // three minimum-width nwells, each with its contacted n-tap
        "nwell" => {
            let w = r::NWELL_MIN_W;
            let e = (w - TAP_W) / 2;
            assert!(e >= r::NWELL_ENC_NTAP);
            for x in row3(w, r::NWELL_SPACE, f) {
                p.rect(ly::NWELL, x, 0, x + w, w);
                tap(p, x + e, e);
                p.rect(ly::NSDM, x + e - sdm, e - sdm, x + e + TAP_W + sdm, e + TAP_W + sdm);
            }
        }
        "poly" => {
            for x in row3(300, r::POLY_SPACE, f) {
                p.rect(ly::POLY, x, 0, x + 300, 1000);
            }
        }
        // three res_high_po_0p69 (L 2 um) drawn by the cells' generator,
        // under one psdm, npc and rpm as the cells draw arrays
        "hpo" => {
            let res = layout::PolyRes::new(0.69, 2.0).unwrap();
            let w = res.width.nm();
            let mut lc = layout::Cell::new("hpo");
            let geoms: Vec<layout::ResGeom> = row3(w, r::HPO_SPACE, f)
                .iter()
                .map(|&x| res.draw(&mut lc, layout::Point::new(x, 0)))
                .collect();
            let hull = |pick: fn(&layout::ResGeom) -> layout::Rect| {
                geoms.iter().skip(1).fold(pick(&geoms[0]), |a, g| a.hull(&pick(g)))
            };
            let poly = hull(|g| g.poly);
            lc.add(ly::PSDM, hull(|g| g.implant));
            lc.add(ly::NPC, poly.grow(r::HPO_NPC_ENC_POLY));
            lc.add(ly::RPM, hull(|g| g.rpm));
            for (l, rc) in &lc.shapes {
                p.rect(*l, rc.x0, rc.y0, rc.x1, rc.y1);
            }
        }
        // three poly licons in a row on one poly, under npc and li
        "licon" => cut_row(
            p,
            ly::LICON,
            r::LICON,
            r::LICON_SPACE,
            &[(ly::POLY, 100), (ly::NPC, 150), (ly::LI1, 100)],
            f,
        ),
        "li1" => {
            for (i, x) in row3(r::LI_W, r::LI_SPACE, f).into_iter().enumerate() {
                let w = r::LI_W - if i == 2 && f == Fault::Narrower { STEP } else { 0 };
                p.rect(ly::LI1, x, 0, x + w, 500);
            }
        }
        // three via2, each in a met2 pad 100 past it and a met3 pad exactly
        // its enclosure past it in y (wider in x); `LessEnclosed` lowers the
        // last met3 pad's top edge a step
        "enc" => {
            let e = r::MET3_ENC_VIA2;
            for (i, x) in row3(r::VIA2 + 1000, 1000, Fault::None).into_iter().enumerate() {
                let (cx, cy) = (x + 500, 0);
                p.rect(ly::VIA2, cx, cy, cx + r::VIA2, cy + r::VIA2);
                p.rect(ly::MET2, cx - 100, cy - 100, cx + r::VIA2 + 100, cy + r::VIA2 + 100);
                let less = if i == 2 && f == Fault::LessEnclosed { STEP } else { 0 };
                p.rect(ly::MET3, x, cy - e, x + r::VIA2 + 1000, cy + r::VIA2 + e - less);
            }
        }
        // three met1 squares of the smallest area m1.6 allows on the grid,
        // each on an mcon with its li1 pad; `Smaller` lowers the last one's
        // top edge a step
        "m1area" => {
            let w = 290;
            assert!(w * w >= MET1_MIN_AREA_NM2 && w * (w - STEP) < MET1_MIN_AREA_NM2);
            for (i, x) in row3(w, 1000, Fault::None).into_iter().enumerate() {
                let h = w - if i == 2 && f == Fault::Smaller { STEP } else { 0 };
                p.rect(ly::MET1, x, 0, x + w, h);
                let c = (w - r::MCON) / 2;
                p.rect(ly::MCON, x + c, c, x + c + r::MCON, c + r::MCON);
                p.rect(ly::LI1, x + c, c - 165, x + c + r::MCON, c + r::MCON + 165);
            }
        }
        // three mcons in a row between one li1 and one met1
        "mcon" => cut_row(
            p,
            ly::MCON,
            r::MCON,
            r::MCON_SPACE,
            &[(ly::LI1, 100), (ly::MET1, 100)],
            f,
        ),
        // three met1 strips, each on an mcon and li1 pad
        "met1" => {
            let w = r::MCON + 2 * r::MET1_ENC_MCON_END;
            for x in row3(w, r::MET1_SPACE, f) {
                p.rect(ly::MET1, x, 0, x + w, 1000);
                let cx = x + r::MET1_ENC_MCON_END;
                p.rect(ly::MCON, cx, 415, cx + r::MCON, 415 + r::MCON);
                p.rect(ly::LI1, cx, 250, cx + r::MCON, 750);
            }
        }
        // three vias in a row between one met1 and one met2
        "via" => cut_row(p, ly::VIA, r::VIA, r::VIA_SPACE, &[(ly::MET1, 100), (ly::MET2, 100)], f),
        // three met2 strips, each on a via and a narrower met1 pad
        "met2" => {
            let w = r::VIA + 2 * r::MET1_ENC_VIA_END;
            for x in row3(w, r::MET2_SPACE, f) {
                p.rect(ly::MET2, x, 0, x + w, 1000);
                let cx = x + r::MET1_ENC_VIA_END;
                p.rect(ly::VIA, cx, 425, cx + r::VIA, 425 + r::VIA);
                p.rect(ly::MET1, cx - 60, 300, cx + r::VIA + 60, 700);
            }
        }
        // three via2 in a row between one met2 and one met3
        "via2" => cut_row(
            p,
            ly::VIA2,
            r::VIA2,
            r::VIA2_SPACE,
            &[(ly::MET2, 100), (ly::MET3, 100)],
            f,
        ),
        // three met3 strips, each on a via2 and a narrower met2 pad
        "met3" => {
            let w = 400;
            for x in row3(w, r::MET3_SPACE, f) {
                p.rect(ly::MET3, x, 0, x + w, 1000);
                p.rect(ly::VIA2, x + 100, 400, x + 100 + r::VIA2, 400 + r::VIA2);
                p.rect(ly::MET2, x + 40, 300, x + w - 40, 700);
            }
        }
        // three via3 in a row between one met3 and one met4
        "via3" => cut_row(
            p,
            ly::VIA3,
            r::VIA3,
            r::VIA3_SPACE,
            &[(ly::MET3, 100), (ly::MET4, 100)],
            f,
        ),
        // three met4 strips, each on a via3 and a narrower met3 pad
        "met4" => {
            let w = 400;
            for x in row3(w, r::MET4_SPACE, f) {
                p.rect(ly::MET4, x, 0, x + w, 1000);
                p.rect(ly::VIA3, x + 100, 400, x + 100 + r::VIA3, 400 + r::VIA3);
                p.rect(ly::MET3, x + 40, 100, x + w - 40, 900);
            }
        }
        // three 2 um MIM caps on one shared met3 plate, each with a via3
        // and its met4 top plate (inset as the cells draw it)
        "capm" => {
            let w = 2000;
            let xs = row3(w, r::CAPM_SPACE, f);
            p.rect(ly::MET3, -500, -500, xs[2] + w + 500, w + 500);
            for x in xs {
                p.rect(ly::CAPM, x, 0, x + w, w);
                let v = (w - r::VIA3) / 2;
                p.rect(ly::VIA3, x + v, v, x + v + r::VIA3, v + r::VIA3);
                let t = r::MIM_TOP_INSET;
                p.rect(ly::MET4, x + t, t, x + w - t, w - t);
            }
        }
        "npc" => {
            for x in row3(r::NPC_MIN_W, r::NPC_SPACE, f) {
                p.rect(ly::NPC, x, 0, x + r::NPC_MIN_W, 1000);
            }
        }
        "nsdm" | "psdm" => {
            let l = if g == "nsdm" { ly::NSDM } else { ly::PSDM };
            for x in row3(r::SDM_MIN_W, r::SDM_SPACE, f) {
                p.rect(l, x, 0, x + r::SDM_MIN_W, 1000);
            }
        }
        "rpm" => {
            for x in row3(r::RPM_MIN_W, r::RPM_SPACE, f) {
                p.rect(ly::RPM, x, 0, x + r::RPM_MIN_W, 2000);
            }
        }
        // latch-up: one contacted p-tap and three n-diffusions (right, left,
        // above) whose far edges lie exactly at Magic's reach from its
        // licon; `Farther` moves the right one a step out
        "lu" => {
            tap(p, 0, 0);
            p.rect(ly::PSDM, -sdm, -sdm, TAP_W + sdm, TAP_W + sdm);
            let (c0, c1) = (r::TAP_ENC_LICON_END, r::TAP_ENC_LICON_END + r::LICON);
            let reach = magic_ptap_reach_nm();
            let (lo, hi) = (c0 - reach, c1 + reach);
            let w = 500;
            let out = if f == Fault::Farther { STEP } else { 0 };
            for (x0, y0) in [(hi - w + out, 0), (lo, 0), (0, hi - w)] {
                p.rect(ly::DIFF, x0, y0, x0 + w, y0 + w);
                p.rect(ly::NSDM, x0 - sdm, y0 - sdm, x0 + w + sdm, y0 + w + sdm);
            }
        }
        other => panic!("no group {other}"),
    }
}

/// Every group, in placement order.
const GROUPS: [&str; 23] = [
    "diff", "tap", "nwell", "poly", "hpo", "licon", "li1", "mcon", "met1", "via", "met2", "via2", "met3", "via3",
    "capm", "met4", "npc", "nsdm", "psdm", "rpm", "enc", "m1area", "lu",
];

/// The whole cell: every group on a 14 um grid, five to a row; the
/// latch-up group 60 um below, beyond every other tap's reach. `fault`
/// alters one group.
fn cell(name: &str, fault: Option<(&str, Fault)>) -> Cell {
    let mut c = Cell::new(name);
    for (i, g) in GROUPS.iter().enumerate() {
        let (ox, oy) = if *g == "lu" {
            (0, -60_000)
        } else {
            ((i % 5) as i64 * 14_000, (i / 5) as i64 * 14_000)
        };
        let f = match fault {
            Some((fg, f)) if fg == *g => f,
            _ => Fault::None,
        };
        draw_group(g, &mut Pen { c: &mut c, ox, oy }, f);
    }
    c
}

/// One cell's reports from both decks.
struct Run {
    top: String,
    klayout: Result<DrcReport, String>,
    magic: Result<DrcReport, String>,
}

/// The baseline's runs and each case's twin's, in `cases()` order.
struct Runs {
    base: Run,
    twins: Vec<Run>,
}

fn fault_of(c: &Case) -> Fault {
    match c.side {
        Side::Spacing => Fault::Closer,
        Side::Size => Fault::Larger,
        Side::Reach => Fault::Farther,
        Side::Width => Fault::Narrower,
        Side::Enclosure => Fault::LessEnclosed,
        Side::Area => Fault::Smaller,
    }
}

fn twin_name(c: &Case) -> String {
    format!("drc_layers_{}_{:?}", c.group, fault_of(c)).to_lowercase()
}

/// Write every cell and run both decks on each, at most
/// `available_parallelism()` tool processes at once (and never more than
/// the crate's machine-wide tool slots); once per test binary.
fn runs() -> &'static Runs {
    static RUNS: OnceLock<Runs> = OnceLock::new();
    RUNS.get_or_init(|| {
        let k = kit();
        let w = workdir("drc_layers");
        let mut tops = vec![("drc_layers_base".to_string(), None)];
        for c in cases() {
            tops.push((twin_name(&c), Some((c.group, fault_of(&c)))));
        }
        let mut gds: Vec<PathBuf> = vec![];
        for (top, fault) in &tops {
            let p = w.join(format!("{top}.gds"));
            write_gds(&p, vec![cell(top, *fault).into_struct()]);
            gds.push(p);
        }
        // one job per cell and deck
        let jobs: Vec<(usize, bool)> = (0..tops.len()).flat_map(|i| [(i, true), (i, false)]).collect();
        let out: Vec<Mutex<Option<Result<DrcReport, String>>>> = jobs.iter().map(|_| Mutex::new(None)).collect();
        let next = AtomicUsize::new(0);
        let workers = std::thread::available_parallelism()
            .map(|n| n.get())
            .unwrap_or(2)
            .min(jobs.len());
        std::thread::scope(|s| {
            for _ in 0..workers {
                s.spawn(|| loop {
                    let j = next.fetch_add(1, Ordering::SeqCst);
                    let Some(&(i, is_kl)) = jobs.get(j) else { break };
                    let top = &tops[i].0;
                    let r = if is_kl {
                        drc_klayout(&k, &gds[i], top, &w)
                    } else {
                        drc_magic(&k, &gds[i], top, &w)
                    };
                    *out[j].lock().unwrap() = Some(r.map_err(|e| format!("{e:#}")));
                });
            }
        });
        let mut res = out.into_iter().map(|m| m.into_inner().unwrap().expect("every job ran"));
        let mut all = tops.iter().map(|(top, _)| Run {
            top: top.clone(),
            klayout: res.next().unwrap(),
            magic: res.next().unwrap(),
        });
        let base = all.next().unwrap();
        Runs {
            base,
            twins: all.collect(),
        }
    })
}

fn report<'a>(r: &'a Result<DrcReport, String>, what: &str) -> &'a DrcReport {
    match r {
        Ok(r) => r,
        Err(e) => panic!("{what}: the deck did not run: {e}"),
    }
}

/// Check one twin against its case; the problems, in words.
fn judge(c: &Case, t: &Run) -> Vec<String> {
    let kl = report(&t.klayout, &t.top);
    let mg = report(&t.magic, &t.top);
    let mut bad = vec![];
    let what = format!("{} ({:?}, {} nm, one step past) in {}", c.layer, c.side, c.value, t.top);
    for (deck, rep, sees) in [("KLayout", kl, c.klayout), ("Magic", mg, c.magic)] {
        let rules: BTreeSet<&str> = rep.by_rule.keys().map(String::as_str).collect();
        match sees {
            Sees::Rule(id) => {
                let hit = |k: &str| if deck == "KLayout" { k == id } else { k.contains(id) };
                if !rules.iter().any(|k| hit(k)) || rules.iter().any(|k| !hit(k)) {
                    bad.push(format!(
                        "{what}: {deck} should name {id} and nothing else:\n{}",
                        rep.summary()
                    ));
                }
            }
            Sees::Blind(why) => {
                if rep.total != 0 {
                    bad.push(format!(
                        "{what}: {deck} was expected blind ({why}) but reports:\n{}",
                        rep.summary()
                    ));
                }
            }
        }
    }
    let so = flow::Signoff::from_drc(kl, mg);
    let fails = so.failures().join("\n");
    let named = [c.klayout, c.magic]
        .iter()
        .filter_map(|s| if let Sees::Rule(id) = s { Some(*id) } else { None })
        .collect::<Vec<_>>();
    if named.is_empty() {
        // neither deck checks it: the verdict cannot fail (a known gap)
        if !so.drc_clean() {
            bad.push(format!(
                "{what}: no deck was expected to see this, yet the verdict fails:\n{fails}"
            ));
        }
    } else {
        if so.drc_clean() {
            bad.push(format!("{what}: the DRC verdict passes"));
        }
        for id in named {
            if !fails.contains(id) {
                bad.push(format!("{what}: the verdict's failures do not name {id}:\n{fails}"));
            }
        }
    }
    bad
}

fn judge_side(side: Side) {
    let rs = runs();
    let mut bad = vec![];
    for (c, t) in cases().iter().zip(&rs.twins) {
        if c.side == side {
            bad.extend(judge(c, t));
        }
    }
    assert!(bad.is_empty(), "{}", bad.join("\n\n"));
}

/// The baseline, every group exactly at its limits (each spacing at its
/// minimum, each cut at its exact size, each n-diffusion at the tap reach),
/// is clean in both decks, so the DRC verdict passes on it.
#[test]
fn every_group_at_its_limits_is_clean_in_both_decks() {
    let b = &runs().base;
    let kl = report(&b.klayout, &b.top);
    let mg = report(&b.magic, &b.top);
    assert_eq!(kl.total, 0, "{}", kl.summary());
    assert_eq!(mg.total, 0, "{}", mg.summary());
    assert!(flow::Signoff::from_drc(kl, mg).drc_clean());
}

/// Min side, per layer: one spacing of a group one grid step under the
/// layer's rule, every other item of every group at its limit, fails the
/// verdict; KLayout names that layer's spacing rule and nothing else;
/// Magic names its rule where it checks it and is otherwise clean.
#[test]
fn one_spacing_a_grid_under_its_rule_fails_the_verdict_and_names_it() {
    judge_side(Side::Spacing);
}

/// Max side, per cut layer: one cut of three a grid step longer than its
/// exact size fails the verdict with KLayout's size rule alone (Magic has
/// no maximum contact size). licon is the exception: neither deck has a
/// maximum licon size, so the longer licon passes both (a gap the generator
/// closes by drawing `kit::rules::LICON`); the case pins that gap so that a
/// deck that starts checking it is noticed.
#[test]
fn one_cut_a_grid_over_its_size_fails_the_verdict_in_klayout() {
    judge_side(Side::Size);
}

/// Each term of the verdict alone, with the real decks: twins that only
/// KLayout flags (Magic reports clean) and one that only Magic flags
/// (latch-up: an n-diffusion a grid step past the p-tap's reach, KLayout
/// clean) each fail `drc_clean()`, and the failures name the rule.
#[test]
fn a_fault_only_one_deck_sees_still_fails_the_verdict() {
    let rs = runs();
    let cs = cases();
    let mut only_kl = vec![];
    let mut only_mg = vec![];
    let mut bad = vec![];
    for (c, t) in cs.iter().zip(&rs.twins) {
        let (kl, mg) = (report(&t.klayout, &t.top), report(&t.magic, &t.top));
        match (c.klayout, c.magic) {
            (Sees::Rule(_), Sees::Blind(_)) => only_kl.push((c, t, kl, mg)),
            (Sees::Blind(_), Sees::Rule(_)) => only_mg.push((c, t, kl, mg)),
            _ => continue,
        }
    }
    assert!(
        !only_kl.is_empty() && !only_mg.is_empty(),
        "the cases hold a fault for each deck alone"
    );
    for (c, t, kl, mg) in only_kl.iter().chain(&only_mg) {
        let (seen, clean) = match c.klayout {
            Sees::Rule(_) => (kl, mg),
            Sees::Blind(_) => (mg, kl),
        };
        if clean.total != 0 || seen.total == 0 {
            bad.push(format!(
                "{}: expected one deck clean and the other not:\n{}\n{}",
                t.top,
                kl.summary(),
                mg.summary()
            ));
        }
        bad.extend(judge(c, t));
    }
    assert!(bad.is_empty(), "{}", bad.join("\n\n"));
}

/// Min side of a width: one li1 strip of three a grid step under li.1
/// fails the verdict, named in both decks.
#[test]
fn one_width_a_grid_under_its_rule_fails_the_verdict() {
    judge_side(Side::Width);
}

/// Min side of an enclosure: one met3 pad of three a grid step short of
/// m3.4's enclosure of its via2 fails the verdict, named in both decks.
#[test]
fn one_enclosure_a_grid_under_its_rule_fails_the_verdict() {
    judge_side(Side::Enclosure);
}

/// Min side of an area: one met1 square of three a grid step short of
/// m1.6's area fails the verdict, named in both decks.
#[test]
fn one_area_a_grid_under_its_rule_fails_the_verdict() {
    judge_side(Side::Area);
}

/// Latch-up, Magic's reach from a p-tap's contact: the three n-diffusions
/// exactly at it pass (the baseline); one a grid step farther fails the
/// verdict with LU.2, which only Magic checks.
#[test]
fn one_diffusion_a_grid_past_the_tap_reach_fails_the_verdict() {
    judge_side(Side::Reach);
}

/// The value each group is drawn at is the deck's: each case's `kit::rules`
/// value equals the number the KLayout deck states for its rule (the
/// latch-up reach: the grows of Magic's `ptap_reach`), so "at the limit"
/// means the deck's limit, and a deck or rule-table change is caught here.
#[test]
fn drawn_values_are_the_decks() {
    let k = kit();
    let deck = std::fs::read_to_string(k.klayout_drc_deck()).unwrap();
    let num = |s: &str| -> Option<i64> {
        let v: f64 = s.trim().parse().ok()?;
        Some((v * 1000.0).round() as i64)
    };
    let mut bad = vec![];
    for c in cases() {
        let Some((rule, how)) = c.deck_rule else { continue };
        let tag = format!(".output(\"{rule}\"");
        let lines: Vec<&str> = deck
            .lines()
            .filter(|l| l.contains(&tag) && !l.trim_start().starts_with('#'))
            .collect();
        if lines.is_empty() {
            bad.push(format!("{}: the deck has no rule {rule}", c.layer));
            continue;
        }
        for l in lines {
            let v = match how {
                DeckValue::Space => l
                    .split_once(".space(")
                    .map(|x| x.1)
                    .or_else(|| {
                        l.split_once(".separation(")
                            .and_then(|x| x.1.split_once(", "))
                            .map(|x| x.1)
                    })
                    .and_then(|s| s.split([',', ')']).next())
                    .and_then(num),
                DeckValue::Width => l
                    .split_once(".width(")
                    .and_then(|x| x.1.split([',', ')']).next())
                    .and_then(num),
                DeckValue::MaxLength => l
                    .split_once("length > ")
                    .and_then(|x| x.1.split(')').next())
                    .or_else(|| {
                        l.split_once("without_length(nil, ")
                            .and_then(|x| x.1.split(" + ").next())
                    })
                    .and_then(num),
                DeckValue::Enclosing => l
                    .split_once(".enclosing(")
                    .and_then(|x| x.1.split(", ").nth(1))
                    .and_then(num),
                DeckValue::Area => l
                    .split_once(".with_area(0..")
                    .and_then(|x| x.1.split(')').next())
                    .and_then(|v| v.trim().parse::<f64>().ok())
                    .map(|v| (v * 1e6).round() as i64),
            };
            if v != Some(c.value) {
                bad.push(format!(
                    "{} {:?}: drawn at {} nm, the deck's {rule} says {v:?}: {}",
                    c.layer,
                    c.side,
                    c.value,
                    l.trim()
                ));
            }
        }
    }
    // Magic's latch-up reach: the sum of ptap_reach's grows
    let tech = std::fs::read_to_string(k.root.join("libs.tech/magic/sky130A.tech")).unwrap();
    let block: Vec<&str> = tech
        .lines()
        .skip_while(|l| l.trim() != "templayer ptap_reach psc,mvpsc")
        .skip(1)
        .take_while(|l| !l.trim().is_empty())
        .collect();
    let reach: i64 = block
        .iter()
        .filter_map(|l| l.trim().strip_prefix("grow "))
        .map(|v| v.trim().parse::<i64>().unwrap())
        .sum();
    if reach != magic_ptap_reach_nm() {
        bad.push(format!(
            "Magic's ptap_reach grows {reach} nm in all, the test draws {}: {block:?}",
            magic_ptap_reach_nm()
        ));
    }
    assert!(bad.is_empty(), "{}", bad.join("\n"));
}
