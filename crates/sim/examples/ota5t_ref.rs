//! Characterize the hand-written reference (from cells::ota5t::Sizing) and
//! print the figures against the spec table:
//!   cargo run -p sim --release --example ota5t_ref -- [--mc N] [--jobs J] [--full] [--full-lib] [--m1-short]
//! Run folders go to build/sim-example/.

use cells::ota5t::Sizing;
use sim::figures::*;
use sim::RunOpts;
use std::path::PathBuf;

#[path = "../tests/common/mod.rs"]
mod common;

fn main() -> anyhow::Result<()> {
    let args: Vec<String> = std::env::args().collect();
    let val = |k: &str| args.iter().position(|a| a == k).and_then(|i| args.get(i + 1)).and_then(|v| v.parse::<u32>().ok());
    let kit = kit::Kit::locate()?;
    let table = common::table();
    let s = Sizing::design();
    let short = args.iter().any(|a| a == "--m1-short");
    let dir = common::workspace().join("build/sim-example").join(if short { "m1short" } else { "ref" });
    std::fs::create_dir_all(&dir)?;
    let dut = common::reference_dut(&dir, if short { Some(s.pair_two_fingers_short()) } else { None });
    let opts = RunOpts::new(PathBuf::from(&dir).join("run"), val("--jobs").unwrap_or(2) as usize, val("--mc").unwrap_or(table.conditions.mc_runs));
    let mut mode = sim::RunMode { full: args.iter().any(|a| a == "--full"), ..Default::default() };
    if args.iter().any(|a| a == "--full-lib") {
        mode.lib = sim::models::LibMode::Full;
    }
    let t0 = std::time::Instant::now();
    let m = sim::characterize_mode(&kit, &table, &dut, &opts, mode)?;
    let wall = t0.elapsed().as_secs_f64();
    std::fs::write(dir.join("measured.json"), serde_json::to_string_pretty(&m)?)?;
    println!("{:<14} {:>8} {:>12} {:>12} {:>12} {:>10}", "row", "corner", "value", "limit", "margin", "pass");
    for row in &table.rows {
        if row.over == spec::Over::MonteCarlo {
            let g = row.grade("mc", m.mc.get(&row.figure).copied());
            println!("{:<14} {:>8} {:>12.4e} {:>12.4e} {:>11.1}% {:>10}", row.id, "mc", g.value.unwrap_or(f64::NAN), row.limit, 100.0 * g.margin.unwrap_or(f64::NAN) / row.limit.abs(), g.pass);
            continue;
        }
        for c in &table.corners {
            let g = row.grade(&c.name, m.figure(&c.name, &row.figure));
            println!("{:<14} {:>8} {:>12.4e} {:>12.4e} {:>11.1}% {:>10}", row.id, c.name, g.value.unwrap_or(f64::NAN), row.limit, 100.0 * g.margin.unwrap_or(f64::NAN) / row.limit.abs(), g.pass);
        }
    }
    println!("\ncross-checks");
    for c in &table.corners {
        let n = c.name.as_str();
        let f = |k| m.figure(n, k).unwrap_or(f64::NAN);
        let x = |k| m.cross(n, k).unwrap_or(f64::NAN);
        println!(
            "{n}: gbw {:.3e} step {:.3e} ({:+.1}%) | gain {:.2} sweep {:.2} dB | idd {:.4e} tran {:.4e} ({:+.2}%) | pelgrom {:.3e} | loop ugf {:.3e} | slew +{:.3e} -{:.3e}",
            f(GBW_HZ), x(GBW_STEP_HZ), 100.0 * (x(GBW_STEP_HZ) / f(GBW_HZ) - 1.0), f(DC_GAIN_DB), x(DC_GAIN_SWEEP_DB), f(IDD_A), x(IDD_TRAN_A),
            100.0 * (x(IDD_TRAN_A) / f(IDD_A) - 1.0), x(OFFSET_SIGMA_PELGROM_V), f(LOOP_UGF_HZ), f(SLEW_RISE_VPS), f(SLEW_FALL_VPS)
        );
    }
    println!("mc: {:?}", m.mc);
    println!("errors: {:?}\nnotes: {:?}\nwall {wall:.2} s", m.errors, m.notes);
    Ok(())
}
