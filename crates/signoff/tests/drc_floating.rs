//! KLayout's floating-metal rules (the deck's `floating_met` switch): a
//! metal island on each of met1, met2 and met3 must be flagged, each by
//! its own rule, and fail the flow's DRC verdict; its twin, the same
//! three metals landed on their cuts (li1 -mcon- met1 -via- met2 -via2-
//! met3), is clean in both decks and its report declares every
//! floating-metal rule of the deck (so the rules ran and found nothing).
//! Magic has no floating-metal rule: it must be clean on both.

mod common;
use common::{kit, workdir, write_gds, Cell};
use kit::layers::{self as ly, GdsLayer};
use kit::rules as r;
use signoff::{drc_klayout, drc_magic};
use std::collections::BTreeMap;

fn rect(c: &mut Cell, l: GdsLayer, x0: i32, y0: i32, x1: i32, y1: i32) {
    c.rect((l.layer, l.datatype), x0, y0, x1, y1);
}

/// The three metals overlapping in a staircase, 1 um tall; `landed` adds
/// the li1 pad, the mcon, the via and the via2 that tie them, each cut
/// well inside both of its metals.
fn cell(name: &str, landed: bool) -> Cell {
    let mut c = Cell::new(name);
    rect(&mut c, ly::MET1, 0, 0, 2000, 1000);
    rect(&mut c, ly::MET2, 1000, 0, 3000, 1000);
    rect(&mut c, ly::MET3, 2000, 0, 3000, 1000);
    if landed {
        let cut = |c: &mut Cell, l: GdsLayer, cx: i64, w: i64| {
            let (x0, y0) = ((cx - w / 2) as i32, (500 - w / 2) as i32);
            rect(c, l, x0, y0, x0 + w as i32, y0 + w as i32);
        };
        rect(&mut c, ly::LI1, 0, 0, 1000, 1000);
        cut(&mut c, ly::MCON, 500, r::MCON);
        cut(&mut c, ly::VIA, 1500, r::VIA);
        cut(&mut c, ly::VIA2, 2500, r::VIA2);
    }
    c
}

#[test]
fn a_metal_island_on_met1_to_met3_fails_klayout_and_its_landed_twin_passes() {
    let k = kit();
    let w = workdir("drc_floating");
    let deck = std::fs::read_to_string(k.klayout_drc_deck()).unwrap();
    let floating = signoff::klayout::floating_met_rules(&deck);
    assert_eq!(floating, ["m1.x", "m2.x", "m3.x", "m4.x", "m5.x"], "the deck's floating-metal rules");
    let run = |name: &str, landed: bool| {
        let gds = w.join(format!("{name}.gds"));
        write_gds(&gds, vec![cell(name, landed).into_struct()]);
        let kl = drc_klayout(&k, &gds, name, &w).unwrap_or_else(|e| panic!("{name}: KLayout: {e:#}"));
        let mg = drc_magic(&k, &gds, name, &w).unwrap_or_else(|e| panic!("{name}: Magic: {e:#}"));
        (kl, mg)
    };
    // the twin inside: every metal on a cut
    let (kl, mg) = run("drc_floating_landed", true);
    assert_eq!(kl.total, 0, "{}", kl.summary());
    assert_eq!(mg.total, 0, "{}", mg.summary());
    assert!(flow::Signoff::from_drc(&kl, &mg).drc_clean());
    let rep = signoff::klayout::parse_lyrdb(&std::fs::read_to_string(&kl.report_path).unwrap()).unwrap();
    for f in &floating {
        assert!(rep.categories.contains(f), "the landed twin's report lacks {f}: {:?}", rep.categories);
    }
    // the islands: each metal flagged once by its own rule, nothing else
    let (kl, mg) = run("drc_floating_islands", false);
    let want: BTreeMap<String, usize> = ["m1.x", "m2.x", "m3.x"].iter().map(|s| (s.to_string(), 1)).collect();
    assert_eq!(kl.by_rule, want, "{}", kl.summary());
    assert_eq!(mg.total, 0, "Magic has no floating-metal rule: {}", mg.summary());
    let so = flow::Signoff::from_drc(&kl, &mg);
    assert!(!so.drc_clean(), "three metal islands pass the DRC verdict");
    let fails = so.failures().join("\n");
    for id in want.keys() {
        assert!(fails.contains(id.as_str()), "the verdict does not name {id}: {fails}");
    }
}
