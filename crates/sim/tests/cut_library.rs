//! The cut-down library (whole subcircuits, and only the model bins the
//! DUT's instances can select) must give the same numbers as the kit's full
//! combined library:
//! - the spine OTA through the runner (`sim::run_one`): an op point (supply
//!   current and every device's op point) and the open-loop AC at two
//!   corners, and the Monte Carlo draws with the same seed (the Monte
//!   Carlo's section is the keyed cut in both: crates/sim/src/mismatch.rs);
//! - the spine OTA with a MIM capacitor and a res_high_po_0p35 added,
//!   through the runner: it gets the cut library (it once fell back to the
//!   full one), with the same op point and AC;
//! - a small deck of every device family the labs use (nfet and pfet
//!   01v8 and 01v8_lvt, some sized on bin boundaries, a 10x10 MIM cap,
//!   res_high_po of each of the five widths): op-point currents and voltages
//!   and an RC corner at tt, ss and hh, and Monte Carlo draws in tt_mm with
//!   the same seed, printed to 15 digits.
//!
//! Every test needs the kit and fails with `nokit:` without one. The tests
//! take turns (one lock), so that no more than two ngspice processes run at
//! once whatever the test harness's thread count.

mod common;

use sim::models::{self, LibMode, ModelLib};
use sim::{RunMode, RunOpts};
use std::collections::BTreeMap;
use std::path::Path;
use std::sync::{Mutex, MutexGuard};
use std::time::Instant;

static NGSPICE: Mutex<()> = Mutex::new(());

/// The `q_` figures of one run, and its wall time in seconds.
type Run = (BTreeMap<String, f64>, f64);

/// One test at a time (each runs at most two ngspice processes).
fn turn() -> MutexGuard<'static, ()> {
    NGSPICE.lock().unwrap_or_else(|e| e.into_inner())
}

fn same(a: &BTreeMap<String, f64>, b: &BTreeMap<String, f64>) {
    assert_eq!(a.keys().collect::<Vec<_>>(), b.keys().collect::<Vec<_>>());
    for (k, x) in a {
        let y = b[k];
        assert!(x == &y || (x - y).abs() <= 1e-12 * x.abs().max(y.abs()), "{k}: cut {x} full {y}");
    }
}

// ---------------------------------------------------------------------------
// The spine OTA through the runner

fn both(bench: &str, corner: &str, mc_runs: u32) -> (BTreeMap<String, f64>, BTreeMap<String, f64>) {
    let dir = common::build_dir(&format!("cutlib_{corner}_{bench}"));
    let dut = common::reference_dut(&dir);
    both_on(&dut, &dir, bench, corner, mc_runs)
}

/// The bins the cut library of a run folder left out, from its deck's
/// library file (`model bins kept K, left out D`).
fn bins_left_out(deck: &str) -> usize {
    let lib = deck.lines().find_map(|l| l.strip_prefix(".lib \"")).and_then(|l| l.split('"').next()).unwrap();
    let text = std::fs::read_to_string(lib).unwrap();
    let at = text.find("left out ").unwrap_or_else(|| panic!("no bin count in {lib}"));
    text[at + 9..].split(|c: char| !c.is_ascii_digit()).next().unwrap().parse().unwrap()
}

fn both_on(dut: &sim::Dut, dir: &Path, bench: &str, corner: &str, mc_runs: u32) -> (BTreeMap<String, f64>, BTreeMap<String, f64>) {
    let kit = common::kit();
    let _t = turn();
    let table = common::table();
    let c = table.corner(corner).unwrap().clone();
    let dut = dut.clone();
    let cut_opts = RunOpts::new(dir.join("cut"), 1, mc_runs);
    let cut_mode = RunMode { lib: LibMode::Auto, ..RunMode::default() };
    let full_opts = RunOpts::new(dir.join("full"), 1, mc_runs);
    let full_mode = RunMode { lib: LibMode::Full, ..RunMode::default() };
    let (a, b) = std::thread::scope(|s| {
        let h = s.spawn(|| sim::run_one(&kit, &table, &dut, &c, bench, &full_opts, full_mode).unwrap());
        let a = sim::run_one(&kit, &table, &dut, &c, bench, &cut_opts, cut_mode).unwrap();
        (a, h.join().unwrap())
    });
    // the cut run really used the cut library, without the bins no
    // instance selects
    let deck = std::fs::read_to_string(dir.join("cut").join(corner).join(bench).join("deck.cir")).unwrap();
    assert!(deck.contains("/sky130_cut_"), "{deck}");
    assert!(bins_left_out(&deck) > 0, "no bin left out: {deck}");
    let deck = std::fs::read_to_string(dir.join("full").join(corner).join(bench).join("deck.cir")).unwrap();
    if mc_runs == 0 {
        assert!(deck.contains(&kit.model_lib().display().to_string()));
    } else {
        // the Monte Carlo's section is the keyed cut in either mode
        assert!(deck.contains("/sky130_cut_tt_mm_") && deck.contains("\nalterparam keyed_g"), "{deck}");
    }
    (a, b)
}

#[test]
fn op_point_and_ac_are_identical_at_tt_and_ss() {
    for corner in ["tt", "ss"] {
        let (cut, full) = both("op", corner, 0);
        assert!(cut.contains_key("idd_a") && cut.contains_key("op.xm1.gm") && cut.contains_key("op.xm4.vth"), "{cut:?}");
        same(&cut, &full);
        let (cut, full) = both("ac_ol", corner, 0);
        assert!(cut.contains_key("dc_gain_db") && cut.contains_key("gbw_hz") && cut.contains_key("pm_ol_deg"), "{cut:?}");
        same(&cut, &full);
    }
}

/// The spine OTA with a MIM capacitor and a res_high_po_0p35 hung on its
/// output (an RC to vss: no DC change), beside its pfets and nfets: the
/// runner cuts the library for it (no fall-back to the full one) and the
/// figures are the full library's.
#[test]
fn a_netlist_with_a_mim_cap_and_a_poly_resistor_gets_the_cut_library() {
    let dir = common::build_dir("cutlib_passives_runner");
    let reference = common::reference_dut(&dir);
    let text = std::fs::read_to_string(&reference.netlist).unwrap();
    let extra = "XRo out nrc vss sky130_fd_pr__res_high_po_0p35 L=10 mult=1 m=1\nXCo nrc vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1\n.ends";
    let at = text.rfind(".ends").unwrap();
    let text = format!("{}{extra}{}", &text[..at], &text[at + 5..]);
    let dut = sim::dut_from_text(&dir, "ota5t_rc.spice", "ota5t", &text).unwrap();
    for bench in ["op", "ac_ol"] {
        let (cut, full) = both_on(&dut, &dir.join(bench), bench, "tt", 0);
        same(&cut, &full);
    }
    let lib = std::fs::read_dir(dir.join("op/cut/models/tt")).unwrap().map(|e| e.unwrap().path()).find(|p| p.file_name().unwrap() == "sky130_cut.lib").unwrap();
    let head = std::fs::read_to_string(lib).unwrap();
    for d in ["sky130_fd_pr__cap_mim_m3_1", "sky130_fd_pr__res_high_po_0p35", "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__nfet_01v8"] {
        assert!(head.lines().take(4).any(|l| l.contains(d)), "{d} not carried: {}", head.lines().take(4).collect::<Vec<_>>().join("\n"));
    }
}

#[test]
fn monte_carlo_draws_are_identical() {
    let (cut, full) = both("mc", "tt", 4);
    assert_eq!(cut.keys().filter(|k| k.starts_with("draw.")).count(), 4, "{cut:?}");
    same(&cut, &full);
}

// ---------------------------------------------------------------------------
// Every device family the labs use, in a deck of its own

/// The devices: an nfet loaded by a 0.69x20 poly resistor, a pfet loaded by
/// a 0.35x10 one, an RC low-pass (0.69x20 resistor into a 10x10 MIM cap),
/// the lvt nfet and pfet loaded by 1.41 and 2.85 resistors, and an nfet
/// loaded by a 5.73 one. Three sit on bin boundaries (the lvt nfet's
/// L = 0.5 um and finger width 7 um, the lvt pfet's L = 1 um and W = 5 um,
/// the last nfet's L = 0.5 um and W = 7 um): the bins on both sides are kept.
const DEVICES: &str = "\
Vdd vdd 0 1.8
Vgn gn 0 0.7
XRn vdd dn 0 sky130_fd_pr__res_high_po_0p69 L=20 mult=1 m=1
XMn dn gn 0 0 sky130_fd_pr__nfet_01v8 L=1 W=10 nf=2
Vgp gp 0 0.5
XMp dp gp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=10 nf=2
XRp dp 0 0 sky130_fd_pr__res_high_po_0p35 L=10 mult=1 m=1
Vin in 0 dc 0.9 ac 1
XR1 in out 0 sky130_fd_pr__res_high_po_0p69 L=20 mult=1 m=1
XC1 out 0 sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
XRnl vdd dnl 0 sky130_fd_pr__res_high_po_1p41 L=20 mult=1 m=1
XMnl dnl gn 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=14 nf=2
XMpl dpl gp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=5 nf=1
XRpl dpl 0 0 sky130_fd_pr__res_high_po_2p85 L=20 mult=1 m=1
XRb vdd db 0 sky130_fd_pr__res_high_po_5p73 L=20 mult=1 m=1
XMb db gn 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=7 nf=1
";

/// Control lines of one measurement; every figure is printed as
/// `q_<name><suffix> = <15 digits>`.
fn measure(suffix: &str) -> String {
    format!(
        "op
let q_idd{s} = -i(vdd)
let q_vdn{s} = v(dn)
let q_vdp{s} = v(dp)
let q_idn{s} = @m.xmn.msky130_fd_pr__nfet_01v8[id]
let q_vthn{s} = @m.xmn.msky130_fd_pr__nfet_01v8[vth]
let q_gmn{s} = @m.xmn.msky130_fd_pr__nfet_01v8[gm]
let q_idp{s} = @m.xmp.msky130_fd_pr__pfet_01v8[id]
let q_vthp{s} = @m.xmp.msky130_fd_pr__pfet_01v8[vth]
let q_rn{s} = (v(vdd) - v(dn)) / q_idn{s}
let q_rp{s} = v(dp) / q_idp{s}
print q_idd{s} q_vdn{s} q_vdp{s} q_idn{s} q_vthn{s} q_gmn{s} q_idp{s} q_vthp{s} q_rn{s} q_rp{s}
let q_idnl{s} = @m.xmnl.msky130_fd_pr__nfet_01v8_lvt[id]
let q_vthnl{s} = @m.xmnl.msky130_fd_pr__nfet_01v8_lvt[vth]
let q_idpl{s} = @m.xmpl.msky130_fd_pr__pfet_01v8_lvt[id]
let q_vthpl{s} = @m.xmpl.msky130_fd_pr__pfet_01v8_lvt[vth]
let q_idb{s} = @m.xmb.msky130_fd_pr__nfet_01v8[id]
let q_vthb{s} = @m.xmb.msky130_fd_pr__nfet_01v8[vth]
let q_vdnl{s} = v(dnl)
let q_vdpl{s} = v(dpl)
let q_vdb{s} = v(db)
print q_idnl{s} q_vthnl{s} q_idpl{s} q_vthpl{s} q_idb{s} q_vthb{s} q_vdnl{s} q_vdpl{s} q_vdb{s}
ac dec 40 1meg 10g
meas ac m_f3db{s} when vdb(out)=-3.0103
let q_g100{s} = mag(v(out)[80])
let q_f100{s} = real(frequency[80])
let q_f3db{s} = m_f3db{s}
print q_f3db{s} q_g100{s} q_f100{s}
destroy all
",
        s = suffix
    )
}

fn deck(lib: &ModelLib, section: &str, control: &str) -> String {
    format!(
        "* cut library against full library: fets, MIM cap, poly resistors\n{}\n.option temp=27\n{DEVICES}.control\nset numdgt=15\n{control}.endc\n.end\n",
        lib.lib_line(section)
    )
}

/// Run ngspice on `deck` in `dir` (its own .spiceinit, one thread) and read
/// the `q_` figures it prints; also the wall time of the run.
fn run(dir: &Path, deck: &str) -> Run {
    let t0 = Instant::now();
    let b = kit::ngspice::run_batch(dir, deck, &[]).expect("cannot run ngspice: install it (scripts/setup does)");
    let secs = t0.elapsed().as_secs_f64();
    let log = b.log;
    assert!(b.ok, "ngspice failed in {}: {log}", dir.display());
    let errors: Vec<&str> = log.lines().filter(|l| l.to_ascii_lowercase().contains("error")).collect();
    assert!(errors.is_empty(), "ngspice in {} reported errors: {errors:?}", dir.display());
    let mut out = BTreeMap::new();
    for l in log.lines() {
        if let Some((k, v)) = l.split_once(" = ") {
            let k = k.trim();
            if k.starts_with("q_") {
                let x: f64 = v.trim().parse().unwrap_or_else(|_| panic!("{}: not a number in `{l}`", dir.display()));
                out.insert(k.to_string(), x);
            }
        }
    }
    (out, secs)
}

/// The cut library for the device deck, written as the runner writes it
/// (the deck's kit usage: only the bins its instances select); it must be
/// possible (no fall-back to the full library) and leave bins out.
fn cut_lib(kit: &kit::Kit, dir: &Path, sections: &[&str]) -> ModelLib {
    let usage = models::kit_usage(DEVICES);
    assert_eq!(
        usage.names,
        [
            "sky130_fd_pr__cap_mim_m3_1",
            "sky130_fd_pr__nfet_01v8",
            "sky130_fd_pr__nfet_01v8_lvt",
            "sky130_fd_pr__pfet_01v8",
            "sky130_fd_pr__pfet_01v8_lvt",
            "sky130_fd_pr__res_high_po_0p35",
            "sky130_fd_pr__res_high_po_0p69",
            "sky130_fd_pr__res_high_po_1p41",
            "sky130_fd_pr__res_high_po_2p85",
            "sky130_fd_pr__res_high_po_5p73"
        ]
    );
    assert!(usage.sizes.values().all(Option::is_some), "every size is a plain number: {usage:?}");
    let sections: Vec<String> = sections.iter().map(|s| s.to_string()).collect();
    let lib = models::write_cut_library_for(kit, dir, &sections, &usage).unwrap_or_else(|e| panic!("the runner would fall back to the full library: {e:#}"));
    assert!(lib.cut && lib.path.starts_with(dir) && lib.unknown.is_empty(), "{lib:?}");
    assert!(lib.bins_dropped > 0 && lib.bins_kept > 0, "{lib:?}");
    lib
}

/// Run the deck with the cut and the full library at once.
fn cut_and_full(kit: &kit::Kit, dir: &Path, section: &str, control: &str) -> (Run, Run) {
    let cut = cut_lib(kit, &dir.join("models"), &[section]);
    let full = ModelLib::full(kit);
    let (dc, df) = (deck(&cut, section, control), deck(&full, section, control));
    std::thread::scope(|s| {
        let h = s.spawn(|| run(&dir.join("full"), &df));
        let a = run(&dir.join("cut"), &dc);
        (a, h.join().unwrap())
    })
}

#[test]
fn passives_and_fets_are_identical_at_tt_ss_and_hh() {
    let kit = common::kit();
    let _t = turn();
    let mut f3db = BTreeMap::new();
    for section in ["tt", "ss", "hh"] {
        let dir = common::build_dir(&format!("cutlib_passives_{section}"));
        let ((cut, _), (full, _)) = cut_and_full(&kit, &dir, section, &measure(""));
        assert_eq!(cut.len(), 22, "{section}: {cut:?}");
        same(&cut, &full);
        f3db.insert(section, cut["q_f3db"]);
        if section == "tt" {
            // the devices are the kit's (see notes/passives.md): 0.69x20
            // high-po about 9945 ohm, the RC corner about 77.4 MHz
            assert!((cut["q_rn"] / 9945.0 - 1.0).abs() < 0.02, "{cut:?}");
            assert!((cut["q_f3db"] / 77.4e6 - 1.0).abs() < 0.03, "{cut:?}");
            // the gain at 100 MHz, one pole: 1/sqrt(1 + (f/f3db)^2)
            assert!((cut["q_f100"] / 1e8 - 1.0).abs() < 1e-9, "{cut:?}");
            let one_pole = 1.0 / (1.0 + (1e8 / cut["q_f3db"]).powi(2)).sqrt();
            assert!((cut["q_g100"] / one_pole - 1.0).abs() < 0.03, "{cut:?}");
            assert!(cut["q_idn"] > 1e-6 && cut["q_idp"].abs() > 1e-5 && cut["q_rp"] > 1e4, "{cut:?}");
        }
    }
    // hh: higher sheet resistance and cap per area, a lower corner
    assert!(f3db["hh"] < 0.95 * f3db["tt"], "{f3db:?}");
}

#[test]
fn passives_and_fets_monte_carlo_draws_are_identical() {
    let kit = common::kit();
    let _t = turn();
    let dir = common::build_dir("cutlib_passives_tt_mm");
    // setseed, then a new draw for every instance at every reset
    let mut control = String::from("setseed 42\n");
    for k in 0..3 {
        control.push_str("reset\n");
        control.push_str(&measure(&format!("_{k}")));
    }
    let ((cut, _), (full, _)) = cut_and_full(&kit, &dir, "tt_mm", &control);
    assert_eq!(cut.len(), 66, "{cut:?}");
    same(&cut, &full);
    // the draws do differ: threshold, resistor and capacitor mismatch
    for q in ["q_vthn", "q_vthp", "q_rn", "q_rp", "q_f3db", "q_g100", "q_vthnl", "q_vthpl", "q_vthb", "q_vdb"] {
        assert_ne!(cut[&format!("{q}_0")], cut[&format!("{q}_1")], "{q}: {cut:?}");
    }
}

#[test]
fn cut_library_is_possible_in_every_section() {
    let kit = common::kit();
    let dir = common::build_dir("cutlib_sections");
    let mut sections = vec!["tt", "ss", "ff", "sf", "fs", "ll", "hh", "hl", "lh"];
    let mm: Vec<String> = sections.iter().map(|s| format!("{s}_mm")).collect();
    sections.extend(mm.iter().map(String::as_str));
    let t0 = Instant::now();
    let lib = cut_lib(&kit, &dir, &sections);
    let secs = t0.elapsed().as_secs_f64();
    let text = std::fs::read_to_string(&lib.path).unwrap();
    for s in &sections {
        assert!(text.contains(&format!("\n.lib {s}\n")) && text.contains(&format!("\n.endl {s}\n")), "{s}");
    }
    // the subcircuits: the deck's and what they call, nothing else
    let mut subckts = String::new();
    for e in std::fs::read_dir(&dir).unwrap() {
        let p = e.unwrap().path();
        if p.file_name().unwrap().to_string_lossy().starts_with("subckts_") {
            subckts.push_str(&std::fs::read_to_string(&p).unwrap());
        }
    }
    let mut defined: Vec<String> = subckts
        .lines()
        .filter_map(|l| {
            let mut t = l.split_whitespace();
            (t.next()? == ".subckt").then(|| t.next().unwrap().to_ascii_lowercase())
        })
        .collect();
    defined.sort();
    defined.dedup();
    assert_eq!(
        defined,
        [
            "sky130_fd_pr__cap_mim_m3_1",
            "sky130_fd_pr__model__parasitic__cap_p2ps",
            "sky130_fd_pr__nfet_01v8",
            "sky130_fd_pr__nfet_01v8_lvt",
            "sky130_fd_pr__pfet_01v8",
            "sky130_fd_pr__pfet_01v8_lvt",
            "sky130_fd_pr__res_high_po",
            "sky130_fd_pr__res_high_po_0p35",
            "sky130_fd_pr__res_high_po_0p69",
            "sky130_fd_pr__res_high_po_1p41",
            "sky130_fd_pr__res_high_po_2p85",
            "sky130_fd_pr__res_high_po_5p73"
        ]
    );
    // and the parameters the resistors need, from where the kit states them
    assert!(text.contains("tc1sky130_fd_pr__res_generic_pobody"));
    assert!(text.contains("* ---- continuous/parameters_res_high.spice (inlined)"));
    assert!(text.contains("* ---- continuous/parameters_cap_low.spice (inlined)"));
    eprintln!("cutting 18 sections took {secs:.2} s");
    // a kit name the section lacks: asked for by name, no cut
    let e = models::write_cut_library(&kit, &dir.join("x"), &["tt".to_string()], &["sky130_fd_pr__res_high_po_0p50".to_string()]).unwrap_err();
    assert!(format!("{e:#}").contains("sky130_fd_pr__res_high_po_0p50 is not a subcircuit"), "{e:#}");
    // in a DUT's usage it is left out of the cut and named (ngspice then
    // reports the unknown subcircuit, as with the full library)
    let usage = models::kit_usage("XR1 a b c sky130_fd_pr__res_high_po_0p50 L=1\nXM1 a b c c sky130_fd_pr__nfet_01v8 W=1 L=1\n");
    let lib = models::write_cut_library_for(&kit, &dir.join("y"), &["tt".to_string()], &usage).unwrap();
    assert!(lib.cut && lib.unknown == ["sky130_fd_pr__res_high_po_0p50"], "{lib:?}");
}

/// How a netlist's kit usage is read: sizes that are plain numbers count,
/// anything else keeps every bin of that device; comments are not read.
#[test]
fn kit_usage_reads_plain_sizes_only() {
    let u = models::kit_usage(
        "* a comment naming sky130_fd_pr__res_high_po_0p50, not a device\n\
         .subckt a d g s\n\
         XM1 d g s s sky130_fd_pr__nfet_01v8 W = 40 L= 2 nf =8 $ W is the total width\n\
         XM2 d g s s sky130_fd_pr__pfet_01v8 W={2*w} L=1\n\
         XM3 d g s s sky130_fd_pr__nfet_01v8_lvt\n+ W=5 L=0.5\n\
         XM4 d g s s sky130_fd_pr__nfet_01v8_lvt W=5 L=0.5 W=6\n\
         .ends\n",
    );
    assert_eq!(u.names, ["sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8"]);
    let s = &u.sizes["sky130_fd_pr__nfet_01v8"];
    assert_eq!(s.as_deref(), Some(&[models::InstSize { l: Some(2.0), w: Some(40.0), nf: Some(8.0) }][..]));
    assert_eq!(u.sizes["sky130_fd_pr__pfet_01v8"], None, "an expression keeps every bin");
    assert_eq!(u.sizes["sky130_fd_pr__nfet_01v8_lvt"], None, "a size written twice keeps every bin");
}

#[test]
fn cut_library_loads_faster() {
    let kit = common::kit();
    let _t = turn();
    let dir = common::build_dir("cutlib_load_time");
    let cut = cut_lib(&kit, &dir.join("models"), &["tt"]);
    let full = ModelLib::full(&kit);
    let control = "op\nlet q_idd = -i(vdd)\nprint q_idd\n";
    // one after the other, so that they do not share the machine
    let (a, tc) = run(&dir.join("cut"), &deck(&cut, "tt", control));
    let (b, tf) = run(&dir.join("full"), &deck(&full, "tt", control));
    same(&a, &b);
    eprintln!("one op run of the device deck (nfet, pfet, MIM cap, two poly resistors): cut library {tc:.3} s, full library {tf:.3} s");
    assert!(tc < tf, "cut {tc:.3} s, full {tf:.3} s");
}
