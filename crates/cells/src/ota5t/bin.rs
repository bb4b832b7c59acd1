//! Write ota5t's views: `cargo run -p cells --bin ota5t-views -- <dir> [--fault name]`.

use cells::ota5t::{LayoutFault, Ota5t, Sizing};
use std::path::PathBuf;

const USAGE: &str = "usage: ota5t-views <dir> [--fault drain-short|diff-spacing-cut|diff-spacing-one-grid|no-guard-ring|no-dummy|width-off]";

fn main() -> std::process::ExitCode {
    match run() {
        Ok(()) => std::process::ExitCode::SUCCESS,
        Err(e) => {
            eprintln!("ota5t-views: {e:#}");
            std::process::ExitCode::from(2)
        }
    }
}

fn run() -> anyhow::Result<()> {
    let mut args = std::env::args().skip(1);
    let mut dir: Option<PathBuf> = None;
    let mut fault: Option<LayoutFault> = None;
    while let Some(a) = args.next() {
        match a.as_str() {
            "--fault" => {
                let v = args.next().ok_or_else(|| anyhow::anyhow!("--fault needs a name\n{USAGE}"))?;
                fault = Some(v.parse().map_err(|e: String| anyhow::anyhow!("{e}\n{USAGE}"))?);
            }
            "-h" | "--help" => {
                println!("{USAGE}");
                return Ok(());
            }
            _ if dir.is_none() && !a.starts_with('-') => dir = Some(PathBuf::from(a)),
            _ => anyhow::bail!("unexpected argument {a:?}\n{USAGE}"),
        }
    }
    let dir = dir.ok_or_else(|| anyhow::anyhow!("no output folder given\n{USAGE}"))?;
    let ota = Ota5t::new(Sizing::design());
    ota.write_views(&dir, fault)?;
    let b = ota.layout(fault).boundary.unwrap();
    println!(
        "wrote {}/ota5t.{{spice,gds,lef}} ({:.3} x {:.3} um{})",
        dir.display(),
        b.width() as f64 / 1000.0,
        b.height() as f64 / 1000.0,
        fault.map(|f| format!(", fault {f}")).unwrap_or_default()
    );
    Ok(())
}
