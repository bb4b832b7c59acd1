//! Lab 3, part 2: the capacitor-bypass switches (the baseband LPF paper's
//! Fig. 5b) on the array, the in-band IIP3 with and without them (the iip3
//! bench, compared with the paper and never graded), the floating node
//! that explains the difference (the floating bench), and the array
//! without the bypass as the second reference (the paper's Fig. 5a).

mod common;
use cells::lab3_cap_array as a;
use common::*;
use netlist::Element;
use spec::Kind;
use std::sync::Mutex;

static BUILD: Mutex<()> = Mutex::new(());

/// build/lab3_cap_array with its schematic and pre-layout report; `make
/// test` builds it first with `um build`; a test run alone builds it here.
fn lab3() -> (std::path::PathBuf, checker::Report) {
    let _g = BUILD.lock().unwrap_or_else(|p| p.into_inner());
    let dir = flow::cell_dir("lab3_cap_array");
    if !(dir.join("pre.json").is_file() && dir.join("lab3_cap_array.spice").is_file()) {
        flow::build(&kit(), "lab3_cap_array", None).unwrap();
    }
    (dir.clone(), flow::read_report(&dir, "pre").unwrap().expect("build/lab3_cap_array/pre.json"))
}

fn mos(e: &[Element], name: &str) -> netlist::MosInst {
    e.iter()
        .find_map(|x| match x {
            Element::Mos(m) if m.name == name => Some(m.clone()),
            _ => None,
        })
        .unwrap_or_else(|| panic!("no {name}"))
}

/// Per bit and side one bypass switch from the bit's node to the output
/// its capacitor hangs on (P's on outn, N's on outp), gate cb<i>; cb<i> is
/// NOR(d<i>, cbn) and cbn is not cb_en; the array without the bypass is
/// the same array with none of these and cb_en on nothing; `um views`
/// writes both.
#[test]
fn bypass_switches_are_where_fig_5b_puts_them() {
    let proof = spec::proof::Proof::begin("lab3_cap_array", "bypass_switches_are_where_fig_5b_puts_them", &["bypass"]);
    let with = a::Lab3CapArray::new().subckt();
    let without = a::Lab3CapArray::without_cb().subckt();
    let e = &with.elements;
    for i in 0..a::BITS {
        for (side, out) in [("P", "outn"), ("N", "outp")] {
            let m = mos(e, &format!("MB{i}{side}"));
            let x = format!("x{i}{}", side.to_lowercase());
            let mut ends = [m.d.clone(), m.s.clone()];
            ends.sort();
            let mut want = [out.to_string(), x.clone()];
            want.sort();
            assert_eq!(ends, want, "bit {i} {side}: the bypass joins {x} and {out}");
            assert_eq!(m.g, format!("cb{i}"));
            assert_eq!(m.model, kit::models::NFET);
            // the bit's capacitor hangs between x and that same output
            assert!(e.iter().any(|c| matches!(c, Element::MimUnits { top, bot, .. } if *top == x && bot == out)), "bit {i} {side}: the capacitor is on {out}");
        }
        // NOR: two nfets in parallel from cb<i> to vss, gates d<i> and cbn;
        // two pfets in series from vdd, gates d<i> and cbn
        let na = mos(e, &format!("MNOR{i}NA"));
        let nb = mos(e, &format!("MNOR{i}NB"));
        assert_eq!((na.d.as_str(), na.g.clone(), na.s.as_str()), (format!("cb{i}").as_str(), format!("d{i}"), "vss"));
        assert_eq!((nb.d.as_str(), nb.g.as_str(), nb.s.as_str()), (format!("cb{i}").as_str(), "cbn", "vss"));
        let pa = mos(e, &format!("MNOR{i}PA"));
        let pb = mos(e, &format!("MNOR{i}PB"));
        assert_eq!((pa.s.as_str(), pa.g.clone(), pa.d.clone()), ("vdd", format!("d{i}"), pb.s.clone()));
        assert_eq!((pb.g.as_str(), pb.d.clone()), ("cbn", format!("cb{i}")));
    }
    let (ip, in_) = (mos(e, "MCBIP"), mos(e, "MCBIN"));
    assert_eq!((ip.g.as_str(), ip.d.as_str(), ip.s.as_str()), ("cb_en", "cbn", "vdd"));
    assert_eq!((in_.g.as_str(), in_.d.as_str(), in_.s.as_str()), ("cb_en", "cbn", "vss"));
    // the array without them: every other element the same, cb_en on nothing
    let bypass_dev = |x: &Element| matches!(x, Element::Mos(m) if m.name.starts_with("MB") || m.name.starts_with("MNOR") || m.name.starts_with("MCBI"));
    let rest: Vec<String> = e.iter().filter(|x| !bypass_dev(x)).map(|x| format!("{x:?}")).collect();
    let other: Vec<String> = without.elements.iter().map(|x| format!("{x:?}")).collect();
    assert_eq!(rest, other, "the array without the bypass is the reference less its bypass devices");
    assert_eq!(e.len() - rest.len(), 2 * a::BITS as usize + 4 * a::BITS as usize + 2);
    assert!(!a::Lab3CapArray::without_cb().spice().lines().any(|l| l.starts_with('X') && l.split_whitespace().any(|w| w == "cb_en")), "cb_en drives nothing without the bypass");
    let d = scratch("lab3_cb_views");
    a::Lab3CapArray::new().write_views(&d).unwrap();
    assert_eq!(std::fs::read_to_string(d.join(a::NOCB_FILE)).unwrap(), a::Lab3CapArray::without_cb().spice());
    proof.passed();
}

/// The IIP3 rows measured at every corner with and without the bypass, as
/// the bench's head says they are taken: the improvement is the one less
/// the other; each figure is the single-level formula at the level its
/// products' 3:1 slope holds up to, on the worse of the two sides (the
/// lower figure: it must differ from the higher somewhere, or a swap of
/// min for max would pass unseen); the slope (recomputed from the printed
/// mean products) and the floor margin within the table's; the floating bench shows why (at ss, the worst corner for
/// leakage, the off node rests far under the output's common mode without
/// the bypass and on it with it, and the off switch's current under the
/// tones is orders of magnitude smaller with it).
#[test]
fn iip3_with_and_without_the_bypass_is_measured_and_explained() {
    let proof = spec::proof::Proof::begin("lab3_cap_array", "iip3_with_and_without_the_bypass_is_measured_and_explained", &["iip3_bench"]);
    let (_, r) = lab3();
    let t = flow::load_table("lab3_cap_array").unwrap();
    let m = r.measured.as_ref().unwrap();
    let p = |k: &str| t.params.get(k).unwrap_or_else(|| panic!("param {k}")).value(false);
    let mut differ = 0;
    for c in &t.corners {
        let cn = c.name.as_str();
        let f = |k: &str| m.get(cn, &format!("iip3.{k}")).unwrap_or_else(|| panic!("iip3.{k} at {cn}"));
        for id in ["iip3_no_cb", "iip3_cb", "iip3_cb_gain"] {
            let g = r.grades.iter().find(|g| g.row == id && g.corner == cn).unwrap_or_else(|| panic!("{id} at {cn}"));
            assert!(g.value.is_some(), "{id} at {cn} not measured");
            assert!(!g.binding && t.row(id).unwrap().kind == Kind::Compared, "{id}: compared, never graded");
        }
        // the figures are printed to six digits
        assert!((f("iip3_gain_db") - (f("iip3_cb_dbm") - f("iip3_no_cb_dbm"))).abs() < 1e-3, "at {cn}");
        for s in ["no_cb", "cb"] {
            let pin = f(&format!("iip3_pin_{s}_dbm"));
            let n = p("iip3_nlevels") as usize;
            let j = (0..n).find(|&j| (m.get(cn, &format!("iip3.pin_dbm_{s}_{j}")).unwrap() - pin).abs() < 1e-6).expect("the level read is one of the sweep's");
            assert!(j > 0, "a pair's upper level");
            let (lo, hi) = (f(&format!("iip3_lo_{s}_{j}")), f(&format!("iip3_hi_{s}_{j}")));
            let fig = f(&format!("iip3_{s}_dbm"));
            assert!((fig - lo.min(hi)).abs() < 1e-4, "{s} at {cn}: {fig} is not the lower of {lo} and {hi}");
            if (lo - hi).abs() > 0.05 {
                differ += 1;
                assert!((fig - lo.max(hi)).abs() > 0.05);
            }
            // the single-level formula, from the printed tone and product
            let (fu, q) = (f(&format!("fund_dbm_{s}_{j}")), f(&format!("im3_dbm_{s}_{j}")));
            assert!((pin + (fu - q) / 2.0 - f(&format!("iip3_1l_{s}_{j}"))).abs() < 1e-3, "{s} at {cn}");
            // the slope, from the two sides' mean products of the pair
            let dp = pin - f(&format!("pin_dbm_{s}_{}", j - 1));
            let sq = (f(&format!("im3m_dbm_{s}_{j}")) - f(&format!("im3m_dbm_{s}_{}", j - 1))) / dp;
            assert!((sq - f(&format!("im3_slope_{s}"))).abs() < 1e-3, "{s} at {cn}");
            assert!((sq - 3.0).abs() <= p("iip3_slope_tol") + 1e-9);
            assert!((f(&format!("fund_slope_{s}")) - 1.0).abs() <= 0.05);
            assert!(f(&format!("floor_margin_{s}_db")) >= p("iip3_floor_db"));
            assert!((f(&format!("im3m_dbm_{s}_{}", j - 1)) - f(&format!("floor_dbm_{s}_{}", j - 1)) - f(&format!("floor_margin_{s}_db"))).abs() < 1e-3);
        }
        // the bypass helps at every corner
        assert!(f("iip3_gain_db") > 5.0, "at {cn}: {}", f("iip3_gain_db"));
    }
    assert!(differ > 0, "the two sides never differ by 0.05 dB: a min for max swap would pass unseen");
    // why: the floating bench, at every corner: without the bypass the off
    // nodes rest far under the outputs' common mode, with it on it, and
    // the off switch's current under the tones is orders smaller with it
    let g = |cn: &str, k: &str| m.get(cn, &format!("floating.{k}")).unwrap_or_else(|| panic!("floating.{k} at {cn}"));
    let mut worst: Option<(&str, f64)> = None;
    for c in &t.corners {
        let cn = c.name.as_str();
        let vcm = g(cn, "vcm_out");
        assert!(g(cn, "vx0_no_cb") < vcm - 0.3 && g(cn, "vx8_no_cb") < vcm - 0.3, "at {cn}: without the bypass the off nodes rest far under the output's common mode: {} {} against {vcm}", g(cn, "vx0_no_cb"), g(cn, "vx8_no_cb"));
        assert!((g(cn, "vx0_cb") - vcm).abs() < 0.02 && (g(cn, "vx8_cb") - vcm).abs() < 0.02, "at {cn}: with it they rest on it");
        assert!(g(cn, "vx0_min_no_cb") < g(cn, "vx0_min_cb") - 0.3, "at {cn}");
        let pk = g(cn, "ileak0_pk_no_cb");
        assert!(pk > 100.0 * g(cn, "ileak0_pk_cb"), "at {cn}: leakage under the tones {pk} against {}", g(cn, "ileak0_pk_cb"));
        if worst.is_none_or(|(_, w)| pk > w) {
            worst = Some((cn, pk));
        }
    }
    // the worst corner (the largest leakage under the tones): the node
    // swings below 0 V without the bypass, where the switch's gate stands
    // above its source, and stays above half the supply with it
    let (wc, _) = worst.unwrap();
    println!("the floating node at {wc}: without the bypass it rests at {:.3} V and swings to {:.3} V, its switch's current peaks at {:.3e} A; with it {:.3} V, {:.3} V, {:.3e} A", g(wc, "vx0_no_cb"), g(wc, "vx0_min_no_cb"), g(wc, "ileak0_pk_no_cb"), g(wc, "vx0_cb"), g(wc, "vx0_min_cb"), g(wc, "ileak0_pk_cb"));
    assert!(g(wc, "vx0_min_no_cb") < 0.0 && g(wc, "vx0_min_cb") > 0.5, "at {wc}");
    proof.passed();
}

/// The second reference, the array without the bypass switches, graded
/// on the iip3 bench at tt (two levels, -8 and -4.5 dBm): its IIP3 with
/// cb_en low is the reference's with cb_en low within 1 dB (the bypass
/// devices, off, change nothing), and cb_en high moves it by under 1 dB
/// (it drives nothing there).
#[test]
fn the_array_without_the_bypass_reads_as_cb_en_low() {
    let proof = spec::proof::Proof::begin("lab3_cap_array", "the_array_without_the_bypass_reads_as_cb_en_low", &["no_cb_variant"]);
    let (dir, r) = lab3();
    let mut t = flow::load_table("lab3_cap_array").unwrap();
    t.rows.retain(|x| x.bench == "iip3");
    t.checks.clear();
    t.estimates.clear();
    t.block.shown.clear();
    t.corners.retain(|c| c.name == "tt");
    // two levels, -8 and -4.5 dBm: where an array without the bypass reads
    // its intercept (the reference reads it at -4.5 dBm at tt), at two
    // thirds of the table's sweep's cost
    for (k, v) in [("iip3_nlevels", 2.0), ("iip3_pin_top", -4.5)] {
        t.params.insert(k.into(), spec::Param::One(v));
    }
    let net = dir.join(a::NOCB_FILE);
    assert_eq!(std::fs::read_to_string(&net).unwrap(), a::Lab3CapArray::without_cb().spice(), "build/lab3_cap_array is stale: run um build lab3_cap_array");
    let (nr, st) = checker::check_run(&kit(), &t, &net, checker::Admit::KitDevices, &scratch("lab3_nocb"), 2, Some(0), sim::Purpose::Grade).unwrap();
    if let Some(st) = st {
        println!("the array without the bypass at tt: {} ngspice processes, {:.1} core-s", st.processes, st.ngspice_cpu_s);
    }
    assert!(nr.rejected.is_none(), "{:?}", nr.rejected);
    let v = |rep: &checker::Report, id: &str| rep.grades.iter().find(|g| g.row == id && g.corner == "tt").and_then(|g| g.value).unwrap_or_else(|| panic!("{id} at tt"));
    let (mine, refs) = (v(&nr, "iip3_no_cb"), v(&r, "iip3_no_cb"));
    println!("IIP3 without the bypass at tt: the second reference {mine:.2} dBm, the reference with cb_en low {refs:.2} dBm; cb_en high on the second reference {:.2} dBm", v(&nr, "iip3_cb"));
    assert!((mine - refs).abs() < 1.0, "{mine} against {refs}");
    assert!((v(&nr, "iip3_cb") - mine).abs() < 1.0, "cb_en moves the array without the bypass");
    proof.passed();
}
