//! DRC limits, each side: a shape exactly at its rule passes and one 5 nm
//! grid step past it fails, in the deck that checks it. Min side: diffusion
//! spacing (difftap.3, 0.27) in both decks. Max side: the li1-met1
//! contact's exact size (ct.1, 0.17 square: longer is a violation) in
//! KLayout's deck.

mod common;
use common::{kit, workdir, write_gds, Cell};
use signoff::{drc_klayout, drc_magic};

/// Two diffusions `gap` nm apart under nsdm.
fn diff_pair(dir: &std::path::Path, gap: i32) -> (std::path::PathBuf, String) {
    let name = format!("signoff_diffgap{gap}");
    let mut c = Cell::new(&name);
    c.rect((65, 20), 0, 0, 1000, 1000)
        .rect((65, 20), 1000 + gap, 0, 2000 + gap, 1000)
        .rect((93, 44), -200, -200, 2200 + gap, 1200);
    let p = dir.join(format!("{name}.gds"));
    write_gds(&p, vec![c.into_struct()]);
    (p, name)
}

/// One mcon of side `side` nm between li1 and met1 pads.
fn mcon(dir: &std::path::Path, side: i32) -> (std::path::PathBuf, String) {
    let name = format!("signoff_mcon{side}");
    let mut c = Cell::new(&name);
    c.rect((67, 20), 0, 0, 600 + side, 600 + side)
        .rect((67, 44), 300, 300, 300 + side, 300 + side)
        .rect((68, 20), 0, 0, 600 + side, 600 + side);
    let p = dir.join(format!("{name}.gds"));
    write_gds(&p, vec![c.into_struct()]);
    (p, name)
}

#[test]
fn diffusion_spacing_at_rule_passes_one_grid_under_fails() {
    let k = kit();
    let w = workdir("drc_edges_diff");
    for (gap, want_fail) in [(270, false), (265, true)] {
        let (gds, top) = diff_pair(&w, gap);
        let kl = drc_klayout(&k, &gds, &top, &w).unwrap();
        assert_eq!(kl.by_rule.contains_key("difftap.3"), want_fail, "KLayout at {gap} nm: {}", kl.summary());
        let mg = drc_magic(&k, &gds, &top, &w).unwrap();
        assert_eq!(mg.by_rule.keys().any(|r| r.contains("diff/tap.3")), want_fail, "Magic at {gap} nm: {}", mg.summary());
    }
}

#[test]
fn contact_at_its_size_passes_one_grid_over_fails() {
    let k = kit();
    let w = workdir("drc_edges_mcon");
    for (side, want_fail) in [(170, false), (175, true)] {
        let (gds, top) = mcon(&w, side);
        let kl = drc_klayout(&k, &gds, &top, &w).unwrap();
        assert_eq!(kl.by_rule.keys().any(|r| r.starts_with("ct.1")), want_fail, "KLayout mcon {side} nm: {}", kl.summary());
        if !want_fail {
            assert_eq!(kl.total, 0, "the at-limit case is clean: {}", kl.summary());
        }
    }
}
