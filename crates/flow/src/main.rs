//! um: the ultramatch-labs reference flow.
//!
//!   um build ota5t        views, sign-off, pre/post characterization, datasheet
//!   um views ota5t DIR    write SPICE, GDS and LEF (optionally with a planted fault)
//!   um signoff ota5t DIR  DRC (KLayout, Magic), LVS, layout check, LEF check, extraction
//!   um unmet              the one list of binding figures not yet met
//!   um release-check      fails while that list holds a row
//!
//! Exit status: 0 all gates pass; 1 a gate failed; 2 the flow could not run
//! (no kit, missing input).

use anyhow::{Context, Result};
use clap::{Parser, Subcommand};
use flow::{cell_dir, load_table};
use std::path::PathBuf;
use std::process::ExitCode;
use std::time::Instant;

#[derive(Parser)]
#[command(about = "ultramatch-labs reference flow")]
struct Cli {
    #[command(subcommand)]
    cmd: Cmd,
}

#[derive(Subcommand)]
enum Cmd {
    /// Every gate for a reference block; leaves build/<block>/ and prints the datasheet
    Build {
        block: String,
        /// Monte Carlo runs (default: the table's short count)
        #[arg(long)]
        mc_runs: Option<u32>,
        /// also write the datasheet here (e.g. datasheets/ota5t.md)
        #[arg(long)]
        datasheet: Option<PathBuf>,
    },
    /// Write the views of a block
    Views {
        block: String,
        dir: PathBuf,
        /// a planted layout fault: drain-short, diff-spacing-cut, diff-spacing-one-grid, no-guard-ring, no-dummy, width-off
        #[arg(long)]
        fault: Option<String>,
    },
    /// Sign-off gates on views already written
    Signoff {
        block: String,
        dir: PathBuf,
        #[arg(long)]
        no_pex: bool,
    },
    /// Print the datasheet from the last build
    Datasheet { block: String },
    /// The list of binding figures not yet met
    Unmet,
    /// Fail while any binding figure is unmet: no release is cut then
    ReleaseCheck,
}

fn main() -> ExitCode {
    match run() {
        Ok(true) => ExitCode::SUCCESS,
        Ok(false) => ExitCode::from(1),
        Err(e) => {
            let s = format!("{e:#}");
            if s.starts_with("nokit:") {
                eprintln!("{s}");
            } else {
                eprintln!("error: {s}");
            }
            ExitCode::from(2)
        }
    }
}

fn kit() -> Result<kit::Kit> {
    kit::Kit::locate().map_err(|e| anyhow::anyhow!("{e}"))
}

fn run() -> Result<bool> {
    let cli = Cli::parse();
    match cli.cmd {
        Cmd::Views { block, dir, fault } => {
            let f = fault.map(|s| s.parse()).transpose().map_err(|e| anyhow::anyhow!("{e}"))?;
            flow::views(&block, &dir, f)?;
            Ok(true)
        }
        Cmd::Signoff { block, dir, no_pex } => {
            let kit = kit()?;
            let t = load_table(&block)?;
            let s = flow::signoff(&kit, &t, &dir, !no_pex)?;
            for f in s.failures() {
                println!("FAIL {f}");
            }
            println!("{}", if s.pass() { "sign-off PASS" } else { "sign-off FAIL" });
            Ok(s.pass())
        }
        Cmd::Build { block, mc_runs, datasheet } => {
            let kit = kit()?;
            let t = load_table(&block)?;
            let dir = cell_dir(&block);
            std::fs::create_dir_all(&dir)?;
            let mut stages: Vec<(String, f64)> = Vec::new();
            let t0 = Instant::now();
            flow::views(&block, &dir, None)?;
            stages.push(("views".into(), t0.elapsed().as_secs_f64()));
            let t0 = Instant::now();
            let so = flow::signoff(&kit, &t, &dir, true)?;
            stages.push(("sign-off".into(), t0.elapsed().as_secs_f64()));
            let t0 = Instant::now();
            let pre = flow::characterize(&kit, &t, &dir.join(format!("{block}.spice")), &dir, "pre", mc_runs)?;
            stages.push(("characterize pre-layout".into(), t0.elapsed().as_secs_f64()));
            let post = match &so.pex_netlist {
                Some(p) => {
                    let t0 = Instant::now();
                    let r = flow::characterize(&kit, &t, p, &dir, "post", mc_runs)?;
                    stages.push(("characterize post-layout".into(), t0.elapsed().as_secs_f64()));
                    Some(r)
                }
                None => None,
            };
            let ds = flow::datasheet::render(&t, Some(&pre), post.as_ref(), Some(&so));
            std::fs::write(dir.join("datasheet.md"), &ds)?;
            if let Some(p) = datasheet {
                std::fs::write(&p, &ds).with_context(|| format!("cannot write {}", p.display()))?;
            }
            println!("{ds}");
            for (s, secs) in stages.iter().chain(so.seconds.iter()) {
                println!("stage time: {s}: {secs:.1} s");
            }
            let mut ok = true;
            for f in so.failures() {
                println!("FAIL {f}");
                ok = false;
            }
            for (which, r) in [("pre-layout", Some(&pre)), ("post-layout", post.as_ref())] {
                match r {
                    Some(r) if r.pass() => {}
                    Some(r) => {
                        ok = false;
                        if let Some(why) = &r.rejected {
                            println!("FAIL {which}: netlist rejected: {why}");
                        }
                        for g in r.failed_binding() {
                            println!("FAIL {which}: {} at {}: {:?} against {}", g.row, g.corner, g.value, g.limit);
                        }
                        if let Some(m) = &r.measured {
                            for e in &m.errors {
                                println!("bench error ({which}): {e}");
                            }
                        }
                    }
                    None => {
                        ok = false;
                        println!("FAIL {which}: not run");
                    }
                }
            }
            println!("{block}: {}", if ok { "every gate PASS" } else { "a gate FAILED" });
            Ok(ok)
        }
        Cmd::Datasheet { block } => {
            let t = load_table(&block)?;
            let dir = cell_dir(&block);
            let pre = flow::read_report(&dir, "pre");
            let post = flow::read_report(&dir, "post");
            let so = flow::read_signoff(&dir);
            print!("{}", flow::datasheet::render(&t, pre.as_ref(), post.as_ref(), so.as_ref()));
            Ok(true)
        }
        Cmd::Unmet => {
            print!("{}", flow::unmet::render(&flow::unmet::list()?));
            Ok(true)
        }
        Cmd::ReleaseCheck => {
            let l = flow::unmet::list()?;
            print!("{}", flow::unmet::render(&l));
            if !l.is_empty() {
                println!("no release while the unmet list holds a row");
            }
            Ok(l.is_empty())
        }
    }
}
