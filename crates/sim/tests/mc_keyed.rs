//! The keyed Monte Carlo (crates/sim/src/mismatch.rs) keeps each device's
//! spread as the kit gives it: a pair of each kind of device the labs
//! match (an nfet pair, two MIM capacitors, two res_high_po resistors),
//! through its test cell's Monte Carlo bench, 300 draws, against Pelgrom
//! on the kit's constants (`sim::devices::Inst`, kit::models): within
//! three standard errors of a 300-draw sigma (3 x 4.1 %). Beside it, the
//! same bench by the old method (ngspice's own AGAUSS after `setseed 42`,
//! a `reset` per draw, the unkeyed library), printed and held to the same
//! band: the two are draws of one distribution.
//!
//! Needs the kit (`nokit:` without one). About 15 core-seconds: six runs
//! of 300 op points or AC points of two devices, one at a time.

mod common;

use sim::{bench, models, Purpose, RunMode, RunOpts};
use std::collections::BTreeSet;

const DRAWS: u32 = 300;

/// (table, DUT text, Monte Carlo key, Pelgrom sigma of the figure)
fn pair(table: &str, subckt: &str, body: &str) -> (spec::SpecTable, String, f64) {
    let t = spec::SpecTable::load(&common::workspace().join(format!("specs/{table}.toml"))).unwrap();
    let text = format!(".subckt {subckt} {}\n{body}.ends {subckt}\n", t.block.ports.join(" "));
    let devs = sim::devices::instances(&text, subckt);
    assert_eq!(devs.len(), 2, "{text}");
    let pelgrom = if devs[0].is_mos() {
        // the offset of a pair: both thresholds' draws
        devs.iter().map(|d| d.sigma_vth().unwrap().powi(2)).sum::<f64>().sqrt()
    } else {
        // the ratio error of two: each relative sigma
        devs.iter()
            .map(|d| {
                let (v, s) = d.passive_at(kit::Process::Tt, 27.0).unwrap();
                (s / v).powi(2)
            })
            .sum::<f64>()
            .sqrt()
    };
    (t, text, pelgrom)
}

fn sigma(xs: &[f64]) -> f64 {
    let n = xs.len() as f64;
    let m = xs.iter().sum::<f64>() / n;
    (xs.iter().map(|x| (x - m).powi(2)).sum::<f64>() / (n - 1.0)).sqrt()
}

/// The keyed draws, through the runner.
fn keyed(t: &spec::SpecTable, dut: &sim::Dut, dir: &std::path::Path, key: &str) -> Vec<f64> {
    let opts = RunOpts::new(dir.join("keyed"), 1, DRAWS);
    let r = sim::run(&common::kit(), t, dut, &opts, RunMode { purpose: Purpose::MonteCarlo, ..RunMode::default() }).unwrap();
    assert!(r.measured.errors.is_empty(), "{:?}", r.measured.errors);
    r.measured.draws[key].clone()
}

/// The old method: the same bench with ngspice's own draws.
fn old(t: &spec::SpecTable, dut: &sim::Dut, dir: &std::path::Path, bench_name: &str) -> Vec<f64> {
    let kit = common::kit();
    let section = sim::mc_corner(t).unwrap().section(true);
    let text = std::fs::read_to_string(&dut.netlist).unwrap();
    let lib = models::write_cut_library_for(&kit, &dir.join("old_models"), std::slice::from_ref(&section), &models::kit_usage(&text)).unwrap();
    let b = bench::load(&t.bench_dir(), &BTreeSet::from([bench_name.to_string()])).unwrap().remove(bench_name).unwrap();
    let c = sim::mc_corner(t).unwrap();
    let f = bench::Fill {
        lib_line: lib.lib_line(&section),
        dut_line: bench::dut_line(&std::path::absolute(&dut.netlist).unwrap()).unwrap(),
        temp: c.temp,
        vdd: c.vdd,
        ports: t.block.ports.clone(),
        subckt: dut.subckt.clone(),
        ops: String::new(),
        full: false,
        mc_runs: DRAWS,
        mc_draws: "setseed 42".into(),
        mc_draw: "reset".into(),
        mc_k: 0,
        mc_draw_params: String::new(),
        params: t.conditions.as_params().into_iter().map(|(k, v)| (k.to_string(), v)).chain(t.params.iter().map(|(k, p)| (k.clone(), p.value(false)))).collect(),
        common: bench::common_dir(&t.root).unwrap(),
        cosim: Vec::new(),
        helper: false,
    };
    let deck = bench::fill(&b, &f).unwrap();
    assert!(!deck.contains("alterparam") && deck.contains("setseed 42"), "{deck}");
    let job = sim::Job { corner: "mc".into(), bench: bench_name.into(), dir: dir.join("old"), deck };
    let out = sim::run_job(&job, &sim::Bounds::DEFAULT);
    assert!(out.failure.is_none(), "{:?} {}", out.failure, out.log_excerpt);
    let mut d: Vec<(u32, f64)> = out.results.iter().filter_map(|(k, v)| k.strip_prefix("draw.").and_then(|r| r.rsplit_once('.')).and_then(|(_, i)| i.parse().ok()).map(|i| (i, *v))).collect();
    d.sort_by_key(|x| x.0);
    d.into_iter().map(|x| x.1).collect()
}

#[test]
fn each_device_keeps_the_kit_s_spread() {
    let band = 3.0 / (2.0 * (DRAWS - 1) as f64).sqrt();
    let cases = [
        ("nquad", "nquad", "XA da ga s vss sky130_fd_pr__nfet_01v8 W=40 L=0.5 nf=8 m=1\nXB db gb s vss sky130_fd_pr__nfet_01v8 W=40 L=0.5 nf=8 m=1\n", "mc", "mc.offset_v"),
        ("mim_pair", "mim_pair", "XA a1 a2 sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1\nXB b1 b2 sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1\n", "mc", "mc.ratio_err"),
        ("hpo_pair", "hpo_pair", "XA a1 a2 vss sky130_fd_pr__res_high_po_0p69 L=4 mult=1 m=1\nXB b1 b2 vss sky130_fd_pr__res_high_po_0p69 L=4 mult=1 m=1\n", "mc", "mc.ratio_err"),
    ];
    let mut bad = Vec::new();
    for (table, subckt, body, bench_name, key) in cases {
        let dir = common::build_dir(&format!("mc_keyed_{table}"));
        let (t, text, pelgrom) = pair(table, subckt, body);
        let dut = sim::dut_from_text(&dir, "pair.spice", subckt, &text).unwrap();
        let k = keyed(&t, &dut, &dir, key);
        let o = old(&t, &dut, &dir, bench_name);
        assert_eq!((k.len(), o.len()), (DRAWS as usize, DRAWS as usize));
        let (sk, so) = (sigma(&k), sigma(&o));
        eprintln!("{table}: {DRAWS} draws: keyed sigma {sk:.4e}, old method {so:.4e}, Pelgrom {pelgrom:.4e} (keyed {:+.1} %, old {:+.1} %, band +-{:.1} %)", 100.0 * (sk / pelgrom - 1.0), 100.0 * (so / pelgrom - 1.0), 100.0 * band);
        for (what, s) in [("keyed", sk), ("old", so)] {
            if (s / pelgrom - 1.0).abs() > band {
                bad.push(format!("{table}: {what} sigma {s:.4e} against Pelgrom {pelgrom:.4e}"));
            }
        }
    }
    assert!(bad.is_empty(), "{}", bad.join("\n"));
}

/// Every device family the labs use is keyed in every `_mm` section of
/// the kit: one number for each MOSFET (its threshold) and MIM capacitor
/// (its area), two for each res_high_po (head and body, passed on by the
/// fixed-width subcircuits), and no random call left in a carried
/// subcircuit. No ngspice.
#[test]
fn every_device_family_is_keyed_in_every_mm_section() {
    let kit = common::kit();
    let dir = common::build_dir("mc_keyed_sections");
    let devices = "XMn a b c c sky130_fd_pr__nfet_01v8 L=1 W=10 nf=2\nXMp a b c c sky130_fd_pr__pfet_01v8 L=1 W=10 nf=2\n\
        XMnl a b c c sky130_fd_pr__nfet_01v8_lvt L=0.5 W=14 nf=2\nXMpl a b c c sky130_fd_pr__pfet_01v8_lvt L=1 W=5 nf=1\n\
        XC1 a b sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1\n\
        XR1 a b c sky130_fd_pr__res_high_po_0p35 L=10 mult=1 m=1\nXR2 a b c sky130_fd_pr__res_high_po_0p69 L=10 mult=1 m=1\n\
        XR3 a b c sky130_fd_pr__res_high_po_1p41 L=10 mult=1 m=1\nXR4 a b c sky130_fd_pr__res_high_po_2p85 L=10 mult=1 m=1\n\
        XR5 a b c sky130_fd_pr__res_high_po_5p73 L=10 mult=1 m=1\n";
    let usage = models::kit_usage(devices);
    let mm: Vec<String> = ["tt", "ss", "ff", "sf", "fs", "ll", "hh", "hl", "lh"].iter().map(|s| format!("{s}_mm")).collect();
    let lib = models::write_cut_library_keyed(&kit, &dir, &mm, &usage, &mm).unwrap();
    assert_eq!(lib.keyed, mm.iter().cloned().collect());
    for name in &usage.names {
        let want = if name.contains("res_high_po") { 2 } else { 1 };
        assert_eq!(lib.keyed_slots.get(name), Some(&want), "{name}: {:?}", lib.keyed_slots);
    }
    for s in &mm {
        let text = std::fs::read_to_string(&lib.sections[s]).unwrap();
        let inc = text.lines().find_map(|l| l.strip_prefix(".include subckts_")).unwrap();
        let sub = std::fs::read_to_string(dir.join(format!("subckts_{inc}"))).unwrap();
        let code: Vec<&str> = sub.lines().filter(|l| !l.trim_start().starts_with('*')).collect();
        assert!(!code.iter().any(|l| l.to_ascii_lowercase().contains("agauss")), "{s}: a random call left");
        assert!(code.iter().any(|l| l.contains("keyed_z2")), "{s}");
    }
    // the DUT's instances take them
    let dut = format!(".subckt amp a b c\n{devices}.ends amp\n");
    let k = sim::mismatch::keyed_dut(&dut, "amp", &lib.keyed_slots).unwrap();
    assert_eq!(k.insts.iter().map(|d| d.slots).sum::<usize>(), 4 + 1 + 2 * 5);
}

/// A DUT whose kit devices sit inside another subcircuit (not flat: the
/// checker admits every netlist flat, a direct caller may not) runs no
/// Monte Carlo and says why: a draw is keyed by a name in one flat
/// subcircuit. Nothing runs.
#[test]
fn a_netlist_that_is_not_flat_runs_no_monte_carlo() {
    let dir = common::build_dir("mc_keyed_not_flat");
    let t = spec::SpecTable::load(&common::workspace().join("specs/nquad.toml")).unwrap();
    let text = ".subckt half d g s b\nXA d g s b sky130_fd_pr__nfet_01v8 W=10 L=1 nf=2 m=1\n.ends half\n.subckt nquad da db ga gb s vss\nX1 da ga s vss half\nX2 db gb s vss half\n.ends nquad\n";
    let dut = sim::dut_from_text(&dir, "nested.spice", "nquad", text).unwrap();
    let r = sim::run(&common::kit(), &t, &dut, &RunOpts::new(dir.join("run"), 1, 30), RunMode { purpose: Purpose::MonteCarlo, ..RunMode::default() }).unwrap();
    assert!(r.measured.errors.iter().any(|e| e.contains("one flat subcircuit")), "{:?}", r.measured.errors);
    assert!(r.measured.mc.is_empty() && r.stats.processes == 0, "{:?}", r.measured.mc);
}
