//! LVS's width tolerance on the reference ota5t: the schematic edited in
//! this test (M1's W scaled), the layout as built. The planted faults are
//! files applied to copies: tests/faults/manifest.toml, run by
//! fault_manifest.rs.

mod common;
use cells::ota5t::{Ota5t, Sizing};
use common::*;

/// LVS's width tolerance is a limit too: the schematic's M1 half a percent
/// off still matches, one and a half percent off is a property error
/// (netgen compares merged widths with a 1% tolerance).
#[test]
fn lvs_width_within_tolerance_matches_just_past_fails() {
    let k = kit();
    let (dir, _, _, _) = reference();
    let work = scratch("lvs_tolerance");
    let lay = signoff::extract_lvs(&k, &dir.join("ota5t.gds"), "ota5t", &work.join("ext")).unwrap();
    for (scale, want) in [(1.005, true), (1.015, false)] {
        let mut sub = Ota5t::new(Sizing::design()).netlist();
        let m1 = sub.mos_mut("M1").unwrap();
        m1.w_um *= scale;
        let sch = work.join(format!("sch_{scale}.spice"));
        std::fs::write(&sch, sub.to_spice()).unwrap();
        let r = signoff::lvs(&k, &lay, &sch, "ota5t", &work.join(format!("lvs_{scale}"))).unwrap();
        assert_eq!(r.matched, want, "M1 width x{scale}: {:?}", r.problems);
    }
}
