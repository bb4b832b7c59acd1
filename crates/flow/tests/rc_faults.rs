//! Faults planted in a copy of a graded R+C netlist (tests/faults/<block>/,
//! each a GNU sed script whose first lines say what it breaks and which
//! row must catch it), graded on that row at every corner.

mod common;
use common::{built, kit, scratch};
use std::process::Command;

/// Apply `fault` (a sed -E script) to a copy of `netlist` in `dir`; the
/// copy, which must differ from the original.
fn planted(netlist: &std::path::Path, fault: &str, dir: &std::path::Path) -> std::path::PathBuf {
    let script = flow::repo_root().join("tests/faults").join(fault);
    let head = std::fs::read_to_string(&script).unwrap();
    assert!(head.starts_with("# DELIBERATE TEST BUG"), "{fault}: its first line says it is a deliberate test bug");
    let copy = dir.join(netlist.file_name().unwrap());
    std::fs::copy(netlist, &copy).unwrap();
    let st = Command::new("sed").arg("-E").arg("-i").arg("-f").arg(&script).arg(&copy).status().expect("sed runs");
    assert!(st.success(), "sed failed on {fault}");
    assert_ne!(std::fs::read(netlist).unwrap(), std::fs::read(&copy).unwrap(), "{fault} changed nothing");
    copy
}

#[test]
fn a_gate_resistor_planted_in_the_extracted_netlist_fails_the_phase_margin() {
    let (dir, s, _, post) = built("lab1_ota");
    assert_eq!(s.pex_mode, "rc");
    let work = scratch("rc_fault_second_stage_gate_2k");
    let bad = planted(&dir.join("lab1_ota.pex.spice"), "lab1_ota/second_stage_gate_2k.sed", &work);
    let text = std::fs::read_to_string(&bad).unwrap();
    // every finger of M6 moved, and the one resistor in
    let fingers = text.lines().filter(|l| l.starts_with('X') && l.contains(" d1_gatebug ")).count();
    assert_eq!(fingers, cells::lab1_ota::Sizing::design().cs.fingers as usize, "the fault reaches every finger of M6");
    assert_eq!(text.lines().filter(|l| l.starts_with("Rgatebug d1 d1_gatebug 2k")).count(), 1);
    let mut t = flow::load_table("lab1_ota").unwrap();
    t.rows.retain(|r| r.id == "pm");
    t.checks.clear();
    t.estimates.clear();
    let r = checker::check(&kit(), &t, &bad, checker::Admit::Extracted, &work.join("sim"), flow::jobs(), Some(2), sim::Purpose::Grade).unwrap();
    let gs: Vec<_> = r.grades.iter().filter(|g| g.row == "pm").collect();
    assert_eq!(gs.len(), t.corners.len(), "{gs:?}");
    for g in gs {
        let v = g.value.unwrap_or_else(|| panic!("pm at {} gave no figure: {g:?}", g.corner));
        assert!(!g.pass, "pm at {} passes with the gate resistor: {v}", g.corner);
        let good = post.grades.iter().find(|x| x.row == "pm" && x.corner == g.corner).and_then(|x| x.value).unwrap();
        assert!(v < good - 5.0, "pm at {}: {v} with the fault against {good}", g.corner);
    }
}
