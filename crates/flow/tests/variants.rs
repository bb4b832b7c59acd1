//! The generator is parametric: other sizes than the design's are drawn
//! DRC-clean, match their own schematic in LVS and pass the layout check.

mod common;
#[path = "../../cells/tests/support/ota5t_variants.rs"]
mod variants;
use cells::ota5t::{MosSize, Ota5t, Sizing};
use variants::drawing_variants;
use common::*;

#[test]
fn other_sizings_pass_drc_lvs_and_layout_check() {
    let k = kit();
    let t = flow::load_table("ota5t").unwrap();
    for (name, z) in drawing_variants() {
        let dir = scratch(&format!("variant_{name}"));
        Ota5t::new(z).write_views(&dir).unwrap();
        let s = flow::signoff(&k, &t, &dir, false).unwrap();
        assert!(s.drc_clean(), "{name}: DRC {:?} {:?}", s.drc_klayout_rules, s.drc_magic_rules);
        assert!(s.lvs_match, "{name}: LVS {:?}", s.lvs_problems);
        assert!(s.layout_check_pass, "{name}: {:?}", s.layout_findings);
        assert!(s.lef_pass, "{name}: {:?}", s.lef_findings);
    }
}
