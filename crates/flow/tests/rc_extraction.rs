//! The R+C sign-off extraction of every laid-out cell: each net's
//! capacitance counted once (held against the C-only extraction of the
//! same cell, and failing on Magic's netlist as written, the double count
//! put back), the reduction exact at DC, and the graded netlist the
//! reduced one.

mod common;
use common::built;
use signoff::rc::{net_caps, NetCap};
use std::collections::BTreeMap;
use std::path::Path;

/// An R+C net's total capacitance (to the substrate and to other nets)
/// may differ from the C-only extraction's by this share of it plus
/// `ABS_F`: Magic's `extract do resistance` writes more ground
/// capacitance into its own .ext on some nets (ota5t's tail diffusion
/// net: 6.42 against 4.74 fF, +9 % of its total; lab1_ota's tail +4.4 %,
/// every other named net within 2 %); the double count adds 50 to 95 %.
const SHARE: f64 = 0.10;
const ABS_F: f64 = 0.2e-15;

fn caps_of(path: &Path, top: &str) -> BTreeMap<String, NetCap> {
    let t = std::fs::read_to_string(path).unwrap_or_else(|e| panic!("{}: {e}", path.display()));
    net_caps(&t, top, "vss").unwrap_or_else(|e| panic!("{}: {e:#}", path.display()))
}

/// The nets whose total capacitance differs from the C-only one's by more
/// than the stated share, with both figures.
fn off_nets(rc: &BTreeMap<String, NetCap>, c: &BTreeMap<String, NetCap>) -> Vec<String> {
    let mut off = vec![];
    for (n, x) in c {
        let want = x.ground_f + x.coupling_f;
        let got = rc.get(n).map(|y| y.ground_f + y.coupling_f).unwrap_or(0.0);
        if (got - want).abs() > SHARE * want + ABS_F {
            off.push(format!("{n}: {got:e} F against {want:e} F"));
        }
    }
    for n in rc.keys().filter(|n| !c.contains_key(*n)) {
        off.push(format!("{n}: in the R+C netlist only"));
    }
    off
}

#[test]
fn every_nets_capacitance_is_counted_once() {
    for block in flow::LAID_OUT {
        let (dir, s, _, _) = built(block);
        assert_eq!(s.pex_mode, "rc", "{block} is graded on its R+C extraction");
        let rc_dir = s.pex_netlist.as_ref().and_then(|p| p.parent()).unwrap().to_path_buf();
        let c_only = &s.pex_beside.iter().find(|(m, _)| m == "c").unwrap_or_else(|| panic!("{block}: no C-only extraction beside")).1;
        let c = caps_of(c_only, &format!("{block}_pex"));
        assert!(c.len() >= 3, "{block}: {c:?}");
        // the graded (reduced) netlist and the one before reduction
        for f in [dir.join(format!("{block}.pex.spice")), rc_dir.join(format!("{block}.pex.full.spice"))] {
            let off = off_nets(&caps_of(&f, &format!("{block}_pex")), &c);
            assert!(off.is_empty(), "{block}, {}: {off:?}", f.display());
        }
        // each net's ground capacitance is its .ext's, to the seven digits
        // the netlist writes each capacitor with
        let ext = std::fs::read_to_string(rc_dir.join(format!("{block}.ext"))).unwrap();
        let (sub, ground) = signoff::rc::ext_ground_caps(&ext).unwrap();
        assert_eq!(sub, "vss", "{block}: the substrate is the ground port");
        for f in [dir.join(format!("{block}.pex.spice")), rc_dir.join(format!("{block}.pex.full.spice"))] {
            for (n, x) in caps_of(&f, &format!("{block}_pex")) {
                let g = ground.get(&n).copied().unwrap_or_else(|| panic!("{block}: net {n} is not in the .ext"));
                assert!((x.ground_f - g).abs() <= 1e-6 * g + 1e-21, "{block}, {}: {n} {:e} F to ground against the .ext's {g:e} F", f.display(), x.ground_f);
            }
        }
        // Magic's netlist as written (the duplicates put back) fails it
        let raw = caps_of(&rc_dir.join(format!("{block}.pex.magic.spice")), block);
        let off = off_nets(&raw, &c);
        assert!(!off.is_empty(), "{block}: the check cannot see Magic's double count");
    }
}

#[test]
fn the_check_fails_on_one_net_counted_twice() {
    // one net of the real cell, its ground capacitance written twice,
    // every other net as it was: the check names that net alone
    let (dir, s, _, _) = built("ota5t");
    let c = caps_of(&s.pex_beside[0].1, "ota5t_pex");
    let mut rc = caps_of(&dir.join("ota5t.pex.spice"), "ota5t_pex");
    let off0 = off_nets(&rc, &c);
    assert!(off0.is_empty(), "{off0:?}");
    let out = rc.get_mut("out").unwrap();
    out.ground_f *= 2.0;
    let off = off_nets(&rc, &c);
    assert!(off.len() == 1 && off[0].starts_with("out:"), "{off:?}");
}

#[test]
fn the_reduction_keeps_every_capacitance_and_the_devices() {
    for block in flow::LAID_OUT {
        let (_, s, _, _) = built(block);
        let rc = s.pex_rc.as_ref().unwrap_or_else(|| panic!("{block}: no R+C counts in the sign-off"));
        let (g, r) = (&rc.ground_once, &rc.reduce);
        // Magic wrote more to ground than the .ext holds; counted once, less
        assert!(g.ground_c_after_f < g.ground_c_before_f, "{block}: {g:?}");
        // the reduction moves capacitance, never adds or drops it
        assert!((r.ground_c_after_f / r.ground_c_before_f - 1.0).abs() < 1e-9, "{block}: {r:?}");
        assert!(r.nodes_after < r.nodes_before && r.resistors_after <= r.resistors_before, "{block}: {r:?}");
        let t = flow::load_table(block).unwrap();
        assert_eq!(rc.reduction, flow::rc_reduction(t.extraction.as_ref().unwrap()).unwrap(), "{block}: the reduction is the table's");
    }
}

/// What the reduction may move each binding row of lab1_ota by, against
/// the R+C netlist before it (the ground capacitance counted once, every
/// node kept): the reduction is exact at DC and moves capacitance only
/// between nodes under 1 ps of each other.
fn reduction_tolerance(row: &str, a: f64, b: f64) -> bool {
    match row {
        "dc_gain" => (a - b).abs() <= 0.05,
        "pm" | "pm_cmfb" => (a - b).abs() <= 0.3,
        "offset_sys" => (a - b).abs() <= 2e-6,
        "startup" => (a - b).abs() <= 0.2e-3,
        // the peak of a common-mode kick that rises within a nanosecond:
        // the reduction moves a removed node's capacitance onto its
        // neighbours, which moves a fast peak a little (0.32 mV of 46 mV at
        // tt, 8f59d3f's build); 1 mV is 1 % of the row's 100 mV limit
        "vocm_slew" => (a - b).abs() <= 1e-3,
        "gbw" => (b / a - 1.0).abs() <= 0.01,
        // idd, offset_sigma: a share
        _ => (b / a - 1.0).abs() <= 0.005,
    }
}

#[test]
fn the_reduction_moves_no_binding_figure_of_lab1_ota() {
    let (dir, s, _, _) = built("lab1_ota");
    let rc_dir = s.pex_netlist.as_ref().and_then(|p| p.parent()).unwrap().to_path_buf();
    let mut t = flow::load_table("lab1_ota").unwrap();
    // one corner and a short Monte Carlo: the same draws on both netlists
    // (the same devices in the same order), so they differ by the
    // reduction alone
    t.corners.retain(|c| c.name == "tt");
    t.rows.retain(|r| r.kind == spec::Kind::Binding);
    t.checks.clear();
    t.estimates.clear();
    let work = common::scratch("rc_reduction_lab1");
    let grade = |p: &Path, name: &str| checker::check(&common::kit(), &t, p, checker::Admit::Extracted, &work.join(name), flow::jobs(), Some(3), sim::Purpose::Grade).unwrap();
    let full = grade(&rc_dir.join("lab1_ota.pex.full.spice"), "full");
    let reduced = grade(&dir.join("lab1_ota.pex.spice"), "reduced");
    let mut compared = 0;
    for g in &reduced.grades {
        let f = full.grades.iter().find(|h| h.row == g.row && h.corner == g.corner).unwrap_or_else(|| panic!("{} at {}: not graded on the full netlist", g.row, g.corner));
        let (Some(a), Some(b)) = (f.value, g.value) else { panic!("{} at {}: full {:?} ({}), reduced {:?} ({})", g.row, g.corner, f.value, f.note, g.value, g.note) };
        eprintln!("{} {}: full {a:.6e} reduced {b:.6e}", g.row, g.corner);
        assert!(reduction_tolerance(&g.row, a, b), "{} at {}: the reduction moves it from {a:e} to {b:e}", g.row, g.corner);
        assert_eq!(f.pass, g.pass, "{} at {}", g.row, g.corner);
        compared += 1;
    }
    assert_eq!(compared, t.rows.len(), "every binding row compared once");
}
