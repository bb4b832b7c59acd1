//! um: the ultramatch-labs reference flow.
//!
//!   um build BLOCK        views, sign-off, pre/post characterization, datasheet
//!                         (--datasheet PATH delivers it; refused where a run is not recorded)
//!   um datasheet BLOCK    the datasheet again from build/BLOCK's runs, each section naming its run
//!   um pvt BLOCK          the PVT sweep of the table's [pvt] grid (--datasheet PATH as build)
//!   um views BLOCK DIR    write SPICE, GDS and LEF
//!   um signoff BLOCK DIR  DRC (KLayout, Magic), LVS, layout check, LEF check, extraction
//!   um fit-va lab1_ota    fit the behavioural model's parameters (labs/lab1/lab1_ota_va.toml) from build/lab1_ota/pre.json
//!   um va lab1_ota        grade the behavioural model with the lab 1 benches, beside the reference (build/lab1_ota/va.json)
//!   um lab-table BLOCK    the table's rows as the lab sheet prints them
//!   um unmet              the one list of what the requirements ask and is not there yet
//!   um release-check      fails while that list holds anything
//!
//! Exit status: 0 all gates pass; 1 a gate failed; 2 the flow could not run
//! (no kit, missing input).

use anyhow::{Context, Result};
use clap::{Parser, Subcommand};
use flow::{cell_dir, load_table};
use std::path::PathBuf;
use std::process::ExitCode;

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
    /// The reference schematic at all 45 PVT points (5 processes x 3
    /// temperatures x 3 supplies); the datasheet gives the worst per row
    Pvt {
        block: String,
        /// also rewrite the datasheet here (e.g. datasheets/lab1_ota.md)
        #[arg(long)]
        datasheet: Option<PathBuf>,
    },
    /// Fit the behavioural Verilog-A model's parameters per corner from the
    /// reference's pre-layout figures (build/<block>/pre.json) and write
    /// them to labs/lab1/lab1_ota_va.toml (lab1_ota only)
    FitVa { block: String },
    /// Grade the behavioural model with the block's row benches at its
    /// corners, hold each figure to the reference's, write build/<block>/va.json
    Va { block: String },
    /// The table's rows as the lab sheet prints them (Markdown)
    LabTable { block: String },
    /// Write lab 1's xschem views into labs/lab1/ (the symbol, the student's
    /// template, the testbench schematic; the reference's
    /// schematic is a build view: build/lab1_ota/lab1_ota.sch), or lab 2's,
    /// lab 3's or lab 5's template schematic into labs/lab2/, labs/lab3/ or
    /// labs/lab5/
    Xschem { block: String },
    /// The list of binding figures not yet met and rows, cells, views and faults not yet built
    Unmet,
    /// Fail while the unmet list holds anything: no release is cut then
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

fn va_table(block: &str) -> Result<spec::SpecTable> {
    if block != flow::va::BLOCK {
        anyhow::bail!("only {} has a behavioural model", flow::va::BLOCK);
    }
    load_table(block)
}

fn run() -> Result<bool> {
    let cli = Cli::parse();
    match cli.cmd {
        Cmd::Views { block, dir } => {
            flow::views(&block, &dir)?;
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
            let b = flow::build(&kit, &block, mc_runs)?;
            if let Some(p) = datasheet {
                // from the runs this build recorded; never one without a record
                flow::deliver(&load_table(&block)?, &cell_dir(&block), &p)?;
            }
            println!("{}", b.datasheet);
            for (s, secs) in &b.stages {
                println!("stage time: {s}: {secs:.1} s");
            }
            for r in [Some(&b.pre), b.post.as_ref()].into_iter().flatten() {
                for e in r.measured.iter().flat_map(|m| m.errors.iter()) {
                    println!("bench error: {e}");
                }
            }
            let f = b.failures();
            for x in &f {
                println!("FAIL {x}");
            }
            let oor = b.unmet_out_of_reach();
            for x in &oor {
                println!("FAIL (out of reach: in make unmet with its attempts) {x}");
            }
            let verdict = match (f.is_empty(), oor.is_empty()) {
                (false, _) => "a gate FAILED".to_string(),
                (true, true) => "every gate PASS".to_string(),
                (true, false) => format!("every gate PASS but {} failed grades of rows out of reach (make unmet lists them)", oor.len()),
            };
            println!("{block}: {verdict}");
            Ok(f.is_empty())
        }
        Cmd::Datasheet { block } => {
            let t = load_table(&block)?;
            let dir = cell_dir(&block);
            print!("{}", flow::datasheet_in(&t, &dir)?);
            // for reading: older runs render as "run not recorded", which
            // `make` (flow::deliver) would not deliver
            let none: Vec<String> = flow::datasheet_runs(&t, &dir)?.into_iter().filter(|(_, r)| r.is_none()).map(|(f, _)| f).collect();
            if !none.is_empty() {
                eprintln!("note: no run record in {} under {}: make would not deliver this datasheet", none.join(", "), dir.display());
            }
            Ok(true)
        }
        Cmd::Pvt { block, datasheet } => {
            let kit = kit()?;
            let t = load_table(&block)?;
            let dir = cell_dir(&block);
            // a laid-out block sweeps its extracted netlist
            let pex = dir.join(format!("{block}.pex.spice"));
            let laid_out = flow::LAID_OUT.contains(&block.as_str());
            let net = if laid_out { pex } else { dir.join(format!("{block}.spice")) };
            if !net.is_file() {
                anyhow::bail!("{} is missing: run `um build {block}` (make) first", net.display());
            }
            let p = flow::pvt::run(&kit, &t, &net, laid_out, &dir, flow::jobs())?;
            print!("{}", flow::datasheet::render_pvt(&t, &p));
            let ds = flow::datasheet_in(&t, &dir)?;
            std::fs::write(dir.join("datasheet.md"), &ds)?;
            if let Some(d) = datasheet {
                flow::deliver(&t, &dir, &d)?;
            }
            let f = p.failures();
            for x in &f {
                println!("FAIL {x}");
            }
            Ok(f.is_empty())
        }
        Cmd::FitVa { block } => {
            let t = va_table(&block)?;
            let dir = cell_dir(&block);
            let pre = flow::read_report(&dir, "pre")?.with_context(|| format!("{}/pre.json is missing: run `um build {block}` first", dir.display()))?;
            let pf = flow::va::fit(&t, &pre)?;
            flow::va::write_params(&pf, &flow::va::params_path())?;
            println!("wrote {}", flow::va::params_path().display());
            Ok(true)
        }
        Cmd::Va { block } => {
            let kit = kit()?;
            let t = va_table(&block)?;
            let dir = cell_dir(&block);
            let pre = flow::read_report(&dir, "pre")?.with_context(|| format!("{}/pre.json is missing: run `um build {block}` first", dir.display()))?;
            let pf = flow::va::read_params(&flow::va::params_path())?;
            let corners: Vec<&str> = t.corners.iter().map(|c| c.name.as_str()).collect();
            let r = flow::va::grade_model(&kit, &t, &flow::va::va_path(), &pf, &pre, &corners, &dir.join("sim").join("va"))?;
            let r = flow::va::write(&dir, r)?;
            print!("{}", flow::datasheet::render_va(&r, flow::record::read_run(&dir.join("pre.json"))?.as_ref()));
            for e in &r.errors {
                println!("bench error: {e}");
            }
            println!("{block} behavioural model: {}", if r.pass() { "every figure within its tolerance" } else { "a figure is OUT of its tolerance" });
            Ok(r.pass())
        }
        Cmd::Xschem { block } => {
            let (views, dir) = match block.as_str() {
                "lab1_ota" => (flow::lab1_xschem_views(&load_table(&block)?)?, "labs/lab1"),
                "lab2_biquads" => (flow::lab2_xschem_views(&load_table(&block)?)?, "labs/lab2"),
                "lab3_cap_array" => (flow::lab3_xschem_views(&load_table(&block)?)?, "labs/lab3"),
                "lab5_aft" => (flow::lab5_xschem_views(&load_table(&block)?)?, "labs/lab5"),
                _ => anyhow::bail!("only lab1_ota, lab2_biquads, lab3_cap_array and lab5_aft have xschem views"),
            };
            for (name, text) in views {
                let p = flow::repo_root().join(dir).join(name);
                std::fs::write(&p, text).with_context(|| format!("cannot write {}", p.display()))?;
                println!("wrote {}", p.display());
            }
            Ok(true)
        }
        Cmd::LabTable { block } => {
            print!("{}", flow::datasheet::lab_table(&load_table(&block)?));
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
                println!("no release while the unmet list holds a row or an item");
            }
            Ok(l.is_empty())
        }
    }
}
