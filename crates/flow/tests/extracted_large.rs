//! A large extracted netlist grades with the small one's figures: the
//! spine OTA's C-only extraction (build/ota5t/ota5t.pex_c.spice, the one
//! made beside the graded R+C netlist; 26 coupling C) and
//! the same made at test time by crates/sim/src/rc_ladder.rs (the made file
//! is not committed: it is extraction output), every
//! net a 20-ohm resistor ladder (6,000 R, 700 C), eight of its capacitor
//! pieces split into a larger one and a small negative one as Magic's
//! resistance extraction writes them. Both are admitted as extracted
//! netlists and graded at every corner of the table; every figure of the
//! large one is the small one's within what 20 ohm can move. A negative
//! piece one step past the admission's bound refuses the whole netlist.

mod common;
use common::*;

#[test]
fn a_large_extracted_netlist_grades_as_the_small_one() {
    let (dir, ..) = built("ota5t");
    let t = flow::load_table("ota5t").unwrap();
    let work = scratch("extracted_large");
    let small = std::fs::read_to_string(dir.join("ota5t.pex_c.spice")).unwrap();
    let text = sim::rc_ladder::ladder(&small, 6000, 700, 8).unwrap();
    let large = work.join("ota5t_rc6000.spice");
    std::fs::write(&large, &text).unwrap();
    let count = |p: &str| text.lines().filter(|l| l.starts_with(p)).count();
    let negs = text.lines().filter(|l| l.starts_with('C') && l.split_whitespace().nth(3).is_some_and(|v| v.starts_with('-'))).count();
    assert!(count("R") >= 6000 && count("C") >= 700 && negs >= 1, "{} R, {} C, {negs} negative", count("R"), count("C"));
    let grade = |p: &std::path::Path, name: &str| checker::check(&kit(), &t, p, checker::Admit::Extracted, &work.join(name), flow::jobs(), Some(0), sim::Purpose::Grade).unwrap();
    let small_r = grade(&dir.join("ota5t.pex_c.spice"), "small");
    let large_r = grade(&large, "large");
    assert!(small_r.rejected.is_none() && large_r.rejected.is_none(), "{:?} {:?}", small_r.rejected, large_r.rejected);
    assert!(large_r.measured.as_ref().unwrap().errors.is_empty(), "{:?}", large_r.measured.as_ref().unwrap().errors);
    let mut compared = 0;
    for g in small_r.grades.iter().filter(|g| g.corner != sim::MC) {
        let h = large_r.grades.iter().find(|h| h.row == g.row && h.corner == g.corner).unwrap();
        let (Some(a), Some(b)) = (g.value, h.value) else { panic!("{} at {}: {:?} against {:?}", g.row, g.corner, g.value, h.value) };
        let unit = t.row(&g.row).unwrap().unit.as_str();
        let ok = match unit {
            "dB" | "deg" => (a - b).abs() < 0.05,
            // an offset moves by the IR drop its ladders add: the 2-ohm vss
            // ladder with the tail's tens of uA moves the sources of a
            // mirror pair apart by tens of uV
            "V" => (a - b).abs() < 100e-6,
            _ => (b / a - 1.0).abs() < 0.005,
        };
        eprintln!("{} {}: small {a:.6e} large {b:.6e}", g.row, g.corner);
        assert!(ok, "{} at {}: small {a:e}, large {b:e}", g.row, g.corner);
        assert_eq!(g.pass, h.pass, "{} at {}", g.row, g.corner);
        compared += 1;
    }
    assert!(compared >= 3 * 4, "{compared} figures compared");

    // one negative piece one step past the bound (1 fF): refused, nothing runs
    let neg = text.lines().find(|l| l.starts_with('C') && l.split_whitespace().nth(3).is_some_and(|v| v.starts_with('-'))).unwrap();
    let w: Vec<&str> = neg.split_whitespace().collect();
    let past = text.replacen(neg, &format!("{} {} {} -1.001e-15", w[0], w[1], w[2]), 1);
    assert_ne!(past, text);
    let p = work.join("past.spice");
    std::fs::write(&p, past).unwrap();
    let r = grade(&p, "past");
    let why = r.rejected.unwrap_or_default();
    assert!(why.contains("negative capacitance") && why.contains("over the bound"), "{why}");
    assert!(!work.join("past/tt").exists(), "nothing ran");
}
