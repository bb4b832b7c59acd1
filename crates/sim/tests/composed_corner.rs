//! A corner's composed section (the fets of one section, the resistors and
//! MIM capacitors of another: `ss_hh`, `ff_ll`) gives exactly the fets of
//! the first and the passives of the second, in the cut-down library and in
//! the full one alike, and those passives are the kit's formulas' at that
//! corner (kit::models, which RC_SCALE uses).

use sim::models::{self, KitUsage, ModelLib};

const NFET: &str = "sky130_fd_pr__nfet_01v8";
const RES: &str = "sky130_fd_pr__res_high_po_1p41";
const MIM: &str = "sky130_fd_pr__cap_mim_m3_1";

/// nfet drain current at a fixed bias, a 1.41 x 3.5 um res_high_po (DC) and
/// a 5 x 5 um MIM capacitor (AC at 1 MHz), at 27 C.
fn run(lib_line: &str, dir: &std::path::Path) -> [f64; 3] {
    let deck = format!(
        "* composed corner\n{lib_line}\n.option temp=27\nVg g 0 0.9\nVd d 0 0.9\nXm d g 0 0 {NFET} W=2 L=0.5 nf=1\nVr r 0 1\nXr r 0 0 {RES} L=3.5 mult=1 m=1\nVc c 0 dc 0 ac 1\nXc c 0 {MIM} W=5 L=5 mult=1 m=1\n.control\nop\nlet id = -i(vd)\nlet rr = 1 / -i(vr)\necho \"@@ id=$&id\"\necho \"@@ r=$&rr\"\nac lin 1 1meg 1meg\nlet cc = abs(i(vc)) / (2*pi*1e6)\necho \"@@ c=$&cc\"\n.endc\n.end\n"
    );
    let b = kit::ngspice::run_batch(dir, &deck, &[]).expect("ngspice runs");
    assert!(b.ok, "{}", b.log);
    ["id", "r", "c"].map(|k| {
        let key = format!("@@ {k}=");
        let l = b.log.lines().find(|l| l.starts_with(&key)).unwrap_or_else(|| panic!("no {key}: {}", b.log));
        l[key.len()..].trim().parse::<f64>().unwrap()
    })
}

#[test]
fn a_composed_section_has_the_fets_of_one_and_the_passives_of_the_other() {
    let kit = kit::Kit::locate().unwrap_or_else(|e| panic!("{e}"));
    let root = std::path::Path::new(env!("CARGO_MANIFEST_DIR")).join("../../build/tests/composed_corner");
    let _ = std::fs::remove_dir_all(&root);
    let sections: Vec<String> = ["ss_hh", "ss", "hh", "ff_ll", "ff", "ll"].map(String::from).to_vec();
    let usage = KitUsage::all_bins(&[NFET.into(), RES.into(), MIM.into()]);
    let cut = models::write_cut_library_for(&kit, &root.join("cut"), &sections, &usage).unwrap();
    let full = ModelLib::full_for(&kit, &root.join("full"), &sections).unwrap();
    let same = |a: f64, b: f64| (a - b).abs() <= 1e-9 * a.abs().max(b.abs());
    for (comp, fets, pass, p) in [("ss_hh", "ss", "hh", kit::Process::Hh), ("ff_ll", "ff", "ll", kit::Process::Ll)] {
        let c = run(&cut.lib_line(comp), &root.join(format!("{comp}_cut")));
        let f = run(&full.lib_line(comp), &root.join(format!("{comp}_full")));
        let fe = run(&cut.lib_line(fets), &root.join(format!("{fets}_cut")));
        let pa = run(&cut.lib_line(pass), &root.join(format!("{pass}_cut")));
        for i in 0..3 {
            assert!(same(c[i], f[i]), "{comp}: cut {c:?} full {f:?}");
        }
        assert!(same(c[0], fe[0]), "{comp}: the fets are {fets}'s: {} against {}", c[0], fe[0]);
        // the capacitor is the passives' section's; the resistor its sheet
        // resistance, on the fets' poly CD (the kit ties CD to the fets)
        assert!(same(c[2], pa[2]), "{comp}: the MIM is {pass}'s: {c:?} against {pa:?}");
        let cd = (kit::models::res_high_po_ohms_with(kit::Process::Tt, p, 1.41, 3.5, 27.0) / kit::models::res_high_po_ohms_with(if fets == "ss" { kit::Process::Ss } else { kit::Process::Ff }, p, 1.41, 3.5, 27.0) - 1.0).abs();
        assert!((pa[1] / c[1] - 1.0).abs() < cd * 1.05 && (pa[1] / c[1] - 1.0).abs() > cd * 0.95, "{comp}: R {} against {pass}'s {}: the poly CD's {cd}", c[1], pa[1]);
        // and they are the kit's formulas at that corner (the nominal ones differ)
        let f = if fets == "ss" { kit::Process::Ss } else { kit::Process::Ff };
        let r = kit::models::res_high_po_ohms_with(f, p, 1.41, 3.5, 27.0);
        let cap = kit::models::mim_farads_at(p, 5.0, 5.0);
        assert!((c[1] / r - 1.0).abs() < 2e-3, "{comp}: R {} against the formula's {r}", c[1]);
        assert!((c[2] / cap - 1.0).abs() < 2e-3, "{comp}: C {} against the formula's {cap}", c[2]);
        assert!((c[1] / fe[1] - 1.0).abs() > 0.05, "{comp}: {pass} moves R from {fets}'s nominal");
    }
    // a name that is neither a section nor <fets>_<passives> is an error
    assert!(kit::corner::with_composites("", &["xx_yy".to_string()]).is_err());
    assert_eq!(kit::corner::parse_section("ss_hh_mm"), Some((kit::Process::Ss, Some(kit::Process::Hh))));
    assert_eq!(kit::corner::parse_section("tt_mm"), Some((kit::Process::Tt, None)));
}
