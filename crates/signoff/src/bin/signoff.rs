//! A small command line for a person: run one sign-off gate and print its
//! report. Exit status: 0 pass, 1 fail, 2 error (including `nokit:`).

use anyhow::Result;
use clap::{Parser, Subcommand};
use std::path::PathBuf;

#[derive(Parser)]
#[command(name = "signoff", about = "Run one sign-off gate on sky130A")]
struct Cli {
    /// Folder under which each tool gets its run folder.
    #[arg(long, global = true, default_value = "build/signoff")]
    workdir: PathBuf,
    /// Print the report as JSON.
    #[arg(long, global = true)]
    json: bool,
    #[command(subcommand)]
    cmd: Cmd,
}

#[derive(Subcommand)]
enum Cmd {
    /// KLayout DRC with the kit's sky130A_mr.drc (all rule groups on).
    DrcKlayout { gds: PathBuf, top: String },
    /// Magic DRC, drc(full).
    DrcMagic { gds: PathBuf, top: String },
    /// Both DRC decks.
    Drc { gds: PathBuf, top: String },
    /// Magic extraction for LVS; prints the netlist path.
    Extract { gds: PathBuf, top: String },
    /// netgen LVS of two netlists, and the top cell's pin order.
    Lvs {
        layout: PathBuf,
        schematic: PathBuf,
        top: String,
        /// The cell's ports in order, comma-separated (netgen pairs pins by name only).
        #[arg(long, value_delimiter = ',', required = true)]
        ports: Vec<String>,
    },
    /// Extract from GDS, then netgen LVS against a schematic, and the pin order.
    GdsLvs {
        gds: PathBuf,
        schematic: PathBuf,
        top: String,
        /// The cell's ports in order, comma-separated.
        #[arg(long, value_delimiter = ',', required = true)]
        ports: Vec<String>,
    },
    /// Parasitic extraction wrapped in the given port order; prints the netlist path.
    Pex {
        gds: PathBuf,
        top: String,
        /// Ports in the schematic's order, comma-separated.
        #[arg(long, value_delimiter = ',', required = true)]
        ports: Vec<String>,
        /// Also extract wire resistance (ground capacitance counted once, quick nodes reduced).
        #[arg(long)]
        rc: bool,
        /// R+C: keep a node with more resistors than this
        #[arg(long)]
        max_degree: Option<usize>,
        /// R+C: keep a node whose time constant is longer than this, s
        #[arg(long)]
        tau_max: Option<f64>,
        /// R+C: move each MOSFET's body onto its own source
        #[arg(long)]
        tie_bodies: bool,
        /// Magic's extraction style (default ngspice(), the kit's first)
        #[arg(long)]
        style: Option<String>,
        /// R+C: extresist's tolerance (default 10)
        #[arg(long)]
        extresist_tolerance: Option<f64>,
        /// ext2spice's capacitance threshold, fF (default 0: every one kept)
        #[arg(long)]
        cthresh: Option<f64>,
        /// ext2spice's resistance threshold, ohm (default 0)
        #[arg(long)]
        rthresh: Option<f64>,
    },
    /// The project's layout check; the intent is a JSON LayoutIntent.
    Check { gds: PathBuf, intent: PathBuf },
    /// LEF against GDS.
    Lef {
        lef: PathBuf,
        gds: PathBuf,
        #[arg(long, value_delimiter = ',', required = true)]
        ports: Vec<String>,
    },
}

fn kit() -> Result<kit::Kit> {
    Ok(kit::Kit::locate()?)
}

fn show<T: serde::Serialize>(json: bool, v: &T, text: String) -> Result<()> {
    if json {
        println!("{}", serde_json::to_string_pretty(v)?);
    } else {
        println!("{text}");
    }
    Ok(())
}

fn findings_text(
    pass: bool,
    f: &[String],
    facts: &std::collections::BTreeMap<String, String>,
) -> String {
    let mut s = format!("{}\n", if pass { "PASS" } else { "FAIL" });
    for x in f {
        s.push_str(&format!("  finding: {x}\n"));
    }
    for (k, v) in facts {
        s.push_str(&format!("  {k} = {v}\n"));
    }
    s
}

fn run(cli: Cli) -> Result<bool> {
    let w = &cli.workdir;
    Ok(match cli.cmd {
        Cmd::DrcKlayout { gds, top } => {
            let r = signoff::drc_klayout(&kit()?, &gds, &top, w)?;
            show(
                cli.json,
                &r,
                format!("{}\nreport: {}", r.summary(), r.report_path.display()),
            )?;
            r.clean()
        }
        Cmd::DrcMagic { gds, top } => {
            let r = signoff::drc_magic(&kit()?, &gds, &top, w)?;
            show(
                cli.json,
                &r,
                format!("{}\nreport: {}", r.summary(), r.report_path.display()),
            )?;
            r.clean()
        }
        Cmd::Drc { gds, top } => {
            let k = kit()?;
            let a = signoff::drc_klayout(&k, &gds, &top, w)?;
            let b = signoff::drc_magic(&k, &gds, &top, w)?;
            show(
                cli.json,
                &(&a, &b),
                format!("{}\n{}", a.summary(), b.summary()),
            )?;
            a.clean() && b.clean()
        }
        Cmd::Extract { gds, top } => {
            let p = signoff::extract_lvs(&kit()?, &gds, &top, w)?;
            println!("{}", p.display());
            true
        }
        Cmd::Lvs {
            layout,
            schematic,
            top,
            ports,
        } => {
            let r = signoff::lvs_cell(&kit()?, &layout, &schematic, &top, &ports, w)?;
            show(cli.json, &r, lvs_text(&r))?;
            r.matched
        }
        Cmd::GdsLvs {
            gds,
            schematic,
            top,
            ports,
        } => {
            let k = kit()?;
            let lay = signoff::extract_lvs(&k, &gds, &top, w)?;
            let r = signoff::lvs_cell(&k, &lay, &schematic, &top, &ports, w)?;
            show(cli.json, &r, lvs_text(&r))?;
            r.matched
        }
        Cmd::Pex {
            gds,
            top,
            ports,
            rc,
            max_degree,
            tau_max,
            tie_bodies,
            style,
            extresist_tolerance,
            cthresh,
            rthresh,
        } => {
            let d = signoff::rc::Reduction::default();
            let x = signoff::magic::PexSettings::default();
            let settings = signoff::magic::PexSettings {
                style: style.unwrap_or(x.style),
                extresist_tolerance: extresist_tolerance.unwrap_or(x.extresist_tolerance),
                cthresh_ff: cthresh.unwrap_or(x.cthresh_ff),
                rthresh_ohm: rthresh.unwrap_or(x.rthresh_ohm),
            };
            let how = signoff::rc::Reduction { max_degree: max_degree.unwrap_or(d.max_degree), tau_max_s: tau_max.unwrap_or(d.tau_max_s), tie_bodies };
            let mode = if rc {
                signoff::PexMode::RC
            } else {
                signoff::PexMode::C
            };
            let p = signoff::extract_pex_with(&kit()?, &gds, &top, &ports, mode, how, &settings, w)?;
            println!("{}", p.display());
            true
        }
        Cmd::Check { gds, intent } => {
            let text = std::fs::read_to_string(&intent)?;
            let intent: signoff::LayoutIntent = serde_json::from_str(&text)?;
            let r = signoff::layout_check(&gds, &intent)?;
            show(cli.json, &r, findings_text(r.pass, &r.findings, &r.facts))?;
            r.pass
        }
        Cmd::Lef { lef, gds, ports } => {
            let r = signoff::lef_check(&lef, &gds, &ports)?;
            show(cli.json, &r, findings_text(r.pass, &r.findings, &r.facts))?;
            r.pass
        }
    })
}

fn lvs_text(r: &signoff::LvsReport) -> String {
    let mut s = format!("{}\n", if r.matched { "MATCH" } else { "NO MATCH" });
    for p in &r.problems {
        s.push_str(&format!("  problem: {p}\n"));
    }
    s.push_str(&format!("report: {}", r.report_path.display()));
    s
}

fn main() {
    let cli = Cli::parse();
    match run(cli) {
        Ok(true) => {}
        Ok(false) => std::process::exit(1),
        Err(e) => {
            let s = format!("{e:#}");
            // a missing kit is said the same way by every kit command
            if s.starts_with("nokit:") {
                eprintln!("{s}");
            } else {
                eprintln!("signoff: error: {s}");
            }
            std::process::exit(2);
        }
    }
}
