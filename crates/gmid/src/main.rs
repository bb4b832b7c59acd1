//! gmid: make the gm/ID tables from the kit, look points up in them, print
//! their summary.
//!
//! Exit status: 0 done; 1 a look-up or run failed; 2 no kit or bad arguments.

use clap::{Parser, Subcommand};
use gmid::generate::{self, Device, Plan};
use gmid::table::{self, Table};
use std::path::PathBuf;
use std::process::ExitCode;

#[derive(Parser)]
#[command(about = "gm/ID tables of sky130_fd_pr__nfet_01v8 and pfet_01v8 (benches/gmid)")]
struct Args {
    #[command(subcommand)]
    cmd: Cmd,
}

#[derive(Subcommand)]
enum Cmd {
    /// Run the sweep bench over devices x lengths x corners x temperatures and write the tables
    Generate {
        /// folder the tables go to (nfet_01v8.csv, pfet_01v8.csv)
        #[arg(long, default_value = "benches/gmid/tables")]
        out: PathBuf,
        /// run folders go under it (one per sweep)
        #[arg(long, default_value = "build/gmid")]
        work: PathBuf,
        /// ngspice processes at once (clamped to the number of cores)
        #[arg(long, default_value_t = 3)]
        jobs: usize,
        /// lengths in um (default: the committed tables' 0.15,0.3,0.5,1,1.5,2,4)
        #[arg(long, value_delimiter = ',')]
        lengths: Vec<f64>,
        /// corner sections (default tt,ss,ff)
        #[arg(long, value_delimiter = ',')]
        corners: Vec<String>,
        /// temperatures in C (default -40,27,125)
        #[arg(long, value_delimiter = ',', allow_negative_numbers = true)]
        temps: Vec<f64>,
        /// devices (default nfet,pfet)
        #[arg(long, value_delimiter = ',')]
        devices: Vec<String>,
    },
    /// The quantities at one gm/ID of one sweep
    Lookup {
        /// nfet or pfet
        #[arg(long)]
        device: String,
        #[arg(long, default_value = "benches/gmid/tables")]
        tables: PathBuf,
        #[arg(long, default_value = "tt")]
        corner: String,
        #[arg(long, default_value_t = 27.0, allow_negative_numbers = true)]
        temp: f64,
        /// um, one the table holds
        #[arg(long)]
        l: f64,
        #[arg(long)]
        gm_id: f64,
    },
    /// The summary benches/gmid/README.md quotes, from the tables
    Facts {
        #[arg(long, default_value = "benches/gmid/tables")]
        tables: PathBuf,
    },
}

fn main() -> ExitCode {
    match Args::parse().cmd {
        Cmd::Generate {
            out,
            work,
            jobs,
            lengths,
            corners,
            temps,
            devices,
        } => {
            let kit = match kit::Kit::locate() {
                Ok(k) => k,
                Err(e) => {
                    eprintln!("{e}");
                    return ExitCode::from(2);
                }
            };
            let mut plan = Plan::default();
            if !lengths.is_empty() {
                plan.lengths_um = lengths;
            }
            if !temps.is_empty() {
                plan.temps_c = temps;
            }
            if !corners.is_empty() {
                match corners.iter().map(|c| table::parse_corner(c)).collect() {
                    Ok(c) => plan.corners = c,
                    Err(e) => {
                        eprintln!("error: {e:#}");
                        return ExitCode::from(2);
                    }
                }
            }
            if !devices.is_empty() {
                match devices.iter().map(|d| Device::parse(d)).collect() {
                    Ok(d) => plan.devices = d,
                    Err(e) => {
                        eprintln!("error: {e:#}");
                        return ExitCode::from(2);
                    }
                }
            }
            if let Err(e) = plan.check() {
                eprintln!("error: {e:#}");
                return ExitCode::from(2);
            }
            let t0 = std::time::Instant::now();
            let g = match generate::run(&kit, &work, jobs, &plan) {
                Ok(g) => g,
                Err(e) => {
                    eprintln!("error: {e:#}");
                    return ExitCode::from(1);
                }
            };
            match generate::write_tables(&out, &g, &plan) {
                Ok(paths) => {
                    for p in paths {
                        let n = std::fs::metadata(&p).map(|m| m.len()).unwrap_or(0);
                        println!("wrote {} ({n} bytes)", p.display());
                    }
                }
                Err(e) => {
                    eprintln!("error: {e:#}");
                    return ExitCode::from(1);
                }
            }
            let humps: Vec<String> = g
                .sweeps
                .iter()
                .filter(|s| s.hump > 0.05)
                .map(|s| {
                    format!(
                        "{} {} {} C L={}: +{:.2}",
                        s.device.stem(),
                        table::corner_name(s.corner),
                        s.temp_c,
                        s.l_um,
                        s.hump
                    )
                })
                .collect();
            let fl = g.sweeps.iter().map(|s| s.flicker_share_max).fold(0.0, f64::max);
            let flat = g.sweeps.iter().map(|s| (s.idflat_worst - 1.0).abs()).fold(0.0, f64::max);
            println!(
                "{} sweeps in {:.0} s; thermal noise flat from 1 to 100 MHz within {:.4} %; flicker share of the drain noise at 10 MHz up to {:.0} %",
                g.sweeps.len(),
                t0.elapsed().as_secs_f64(),
                100.0 * flat,
                100.0 * fl
            );
            if !humps.is_empty() {
                println!(
                    "gm/ID rises again with vgs (a hump the table steps over; look-ups across it are refused) in {} sweeps: {}",
                    humps.len(),
                    humps.join("; ")
                );
            }
            ExitCode::SUCCESS
        }
        Cmd::Lookup {
            device,
            tables,
            corner,
            temp,
            l,
            gm_id,
        } => {
            let r = (|| -> anyhow::Result<String> {
                let d = Device::parse(&device)?;
                let c = table::parse_corner(&corner)?;
                let t = Table::load(&tables.join(format!("{}.csv", d.stem())))?;
                let p = t.at(c, temp, l, gm_id)?;
                Ok(format!(
                    "{} {corner} {temp} C L={l} um at gm/ID {gm_id}: |Vgs| {:.4} V, id/W {:.4e} A/um, gm/gds {:.1}, fT {:.4e} Hz, gamma {:.3}, |Vth| {:.4} V",
                    d.model(),
                    p.vgs,
                    p.id_per_w,
                    p.gm_gds,
                    p.ft_hz,
                    p.gamma,
                    p.vth
                ))
            })();
            match r {
                Ok(s) => {
                    println!("{s}");
                    ExitCode::SUCCESS
                }
                Err(e) => {
                    eprintln!("error: {e:#}");
                    ExitCode::from(1)
                }
            }
        }
        Cmd::Facts { tables } => {
            let r = (|| -> anyhow::Result<String> {
                let n = Table::load(&tables.join("nfet_01v8.csv"))?;
                let p = Table::load(&tables.join("pfet_01v8.csv"))?;
                gmid::facts(&[("nfet", &n), ("pfet", &p)])
            })();
            match r {
                Ok(s) => {
                    print!("{s}");
                    ExitCode::SUCCESS
                }
                Err(e) => {
                    eprintln!("error: {e:#}");
                    ExitCode::from(1)
                }
            }
        }
    }
}
