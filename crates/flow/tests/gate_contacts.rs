//! The layout check's gate-contact rule (a finger past
//! `signoff::layout_check::ONE_END_GATE_MAX_OHMS` of poly contacted at both
//! ends) on the real cells as the generators draw them today: nothing in
//! ota5t (the design and its drawing variants), nquad, mim_pair and
//! hpo_pair fires; in lab1_ota only the second stage's M6/M7 fingers (gates
//! on d1/d2, 10 um x 0.5 um contacted at one end, being redrawn) may.
//! (The planted faults of those cells get the same check in
//! fault_manifest.rs.) No kit needed: the views are written here and the
//! check is the project's own.

mod common;
#[path = "../../cells/tests/support/ota5t_variants.rs"]
mod variants;
use cells::ota5t::{MosSize, Sizing};
use common::*;
use std::path::Path;

fn gate_findings(dir: &Path, block: &str) -> (Vec<String>, signoff::LayoutCheckReport) {
    let it = flow::intent(block).unwrap();
    let rep = signoff::layout_check(&dir.join(format!("{block}.gds")), &it).unwrap();
    let gates = rep.findings.iter().filter(|f| f.starts_with("gate at") || f.contains("gate fingers not contacted at both ends")).cloned().collect();
    (gates, rep)
}

#[test]
fn no_gate_finding_on_ota5t_nquad_and_the_passive_pairs() {
    for (block, mos) in [("ota5t", true), ("nquad", true), ("mim_pair", false), ("hpo_pair", false)] {
        let dir = scratch(&format!("gate_contacts_{block}"));
        flow::views(block, &dir).unwrap();
        let (gates, rep) = gate_findings(&dir, block);
        assert!(gates.is_empty(), "{block}: {gates:#?}");
        let n: usize = rep.facts["rules.gate_fingers_checked"].parse().unwrap();
        assert_eq!(n.to_string(), rep.facts["cell.gates"], "{block}: every finger checked");
        assert_eq!(n > 0, mos, "{block}: {n} fingers");
        assert_eq!(rep.facts["rules.gate_contact_violations"], "0", "{block}");
    }
}

#[test]
fn no_gate_finding_on_the_ota5t_drawing_variants() {
    for (name, z) in variants::drawing_variants() {
        let dir = scratch(&format!("gate_contacts_variant_{name}"));
        cells::ota5t::Ota5t::new(z).write_views(&dir).unwrap();
        let (gates, rep) = gate_findings(&dir, "ota5t");
        assert!(gates.is_empty(), "{name}: {gates:#?}");
        assert_ne!(rep.facts["rules.gate_fingers_checked"], "0", "{name}");
    }
}

#[test]
fn lab1_ota_fires_on_its_second_stage_fingers_alone() {
    let dir = scratch("gate_contacts_lab1_ota");
    flow::views("lab1_ota", &dir).unwrap();
    let (gates, rep) = gate_findings(&dir, "lab1_ota");
    let n: usize = rep.facts["rules.gate_contact_violations"].parse().unwrap();
    println!("lab1_ota: {n} fingers contacted at one end past the limit");
    // M6/M7: 14 fingers each, their gates on d1 and d2
    assert!(n <= 28, "{n}: {gates:#?}");
    for f in gates.iter().filter(|f| f.starts_with("gate at")) {
        assert!(f.contains("a 10.000 um finger") && (f.ends_with(" on d1") || f.ends_with(" on d2")), "{f}");
    }
}
