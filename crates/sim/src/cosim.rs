//! Digital blocks a table's benches run beside the circuit (`[[cosim]]`):
//! ngspice's d_cosim code model loads Icarus's simulation engine
//! (`simulation="ivlng"`, ivlng.so and libvvp.so installed with ngspice)
//! and runs the Verilog compiled here. Each run compiles each block once,
//! `iverilog -g2012 -s <top> -o <run root>/cosim/<name>.vvp <sources>`, and
//! the benches name the image by `{{COSIM_<NAME>}}`, its absolute path;
//! each run folder gets a copy under a lower-case name just before its
//! ngspice starts (`localize`: ngspice reads the card in lower case). d_cosim says little when it cannot load an
//! image (a line in the log, every output at 0): a bench proves that the
//! logic ran from its outputs (lab 5's: `done` rose), and `log_errors`
//! reads the log's own complaint.

use anyhow::{bail, Context, Result};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

/// The Icarus compiler; `vvp`'s engine (libvvp) is the one ngspice loads.
pub const IVERILOG: &str = "iverilog";

/// One block compiled: its placeholder and the image's absolute path.
#[derive(Debug, Clone, PartialEq)]
pub struct Compiled {
    pub placeholder: String,
    pub image: PathBuf,
}

/// Compile every `[[cosim]]` block of the table into `<root>/cosim/`. A
/// block's sources are the table's (from the repository root) unless
/// `sources` gives files for its name (a test's patched copy). A missing
/// compiler, a missing source, a compile error or an image not written is
/// an error naming it: no bench runs without its logic.
pub fn compile_all(table: &spec::SpecTable, root: &Path, sources: &BTreeMap<String, Vec<PathBuf>>) -> Result<Vec<Compiled>> {
    compile_with(IVERILOG, table, root, sources)
}

fn compile_with(program: &str, table: &spec::SpecTable, root: &Path, sources: &BTreeMap<String, Vec<PathBuf>>) -> Result<Vec<Compiled>> {
    if let Some(k) = sources.keys().find(|k| !table.cosim.iter().any(|c| &c.name == *k)) {
        bail!("Verilog given for a co-simulated block `{k}` that the table of {} does not name", table.block.name);
    }
    let mut out = Vec::new();
    for c in &table.cosim {
        let files: Vec<PathBuf> = match sources.get(&c.name) {
            Some(v) => v.clone(),
            None => c.sources.iter().map(|s| table.root.join(s)).collect(),
        };
        for f in &files {
            if !f.is_file() {
                bail!("co-simulated block {}: the Verilog source {} is not there", c.name, f.display());
            }
        }
        let dir = root.join("cosim");
        std::fs::create_dir_all(&dir).with_context(|| format!("cannot create {}", dir.display()))?;
        let image = std::path::absolute(dir.join(format!("{}.vvp", c.name)))?;
        let _ = std::fs::remove_file(&image);
        let o = std::process::Command::new(program)
            .arg("-g2012")
            .arg("-s")
            .arg(&c.top)
            .arg("-o")
            .arg(&image)
            .args(&files)
            .stdin(std::process::Stdio::null())
            .output()
            .with_context(|| format!("co-simulated block {}: cannot run {program} (Icarus Verilog; scripts/setup installs it)", c.name))?;
        if !o.status.success() {
            bail!("co-simulated block {}: {program} failed ({}): {}", c.name, o.status, String::from_utf8_lossy(&o.stderr).trim());
        }
        if std::fs::metadata(&image).map(|m| m.len() == 0).unwrap_or(true) {
            bail!("co-simulated block {}: {program} wrote no image {}", c.name, image.display());
        }
        let Some(p) = image.to_str().filter(|t| !t.contains(['"', '\n', '\r', ' ', '[', ']'])) else {
            bail!("co-simulated block {}: the image's path {} cannot be written in a d_cosim model card (not UTF-8, or holding a blank, quote, bracket or line break)", c.name, image.display());
        };
        out.push(Compiled { placeholder: format!("COSIM_{}", c.name.to_ascii_uppercase()), image: PathBuf::from(p) });
    }
    Ok(out)
}

/// A deck that co-simulates (`d_cosim`) runs exactly one analysis, outside
/// any loop, and no `reset`: Icarus's engine runs once per process, and a
/// second analysis (or a reset after a failed load) leaves ngspice waiting
/// forever ("This VVP simulation has already run and can not be reused"),
/// which no count bound can stop. Refused before it runs.
pub fn one_analysis(deck: &str) -> Result<()> {
    const ANALYSES: [&str; 11] = ["op", "ac", "dc", "tran", "noise", "pz", "sens", "tf", "disto", "sp", "pss"];
    let mut inside = false;
    let mut depth = 0usize;
    let mut count = 0usize;
    for l in deck.lines() {
        let w = l.split_whitespace().next().unwrap_or("").to_ascii_lowercase();
        match w.as_str() {
            ".control" => inside = true,
            ".endc" => inside = false,
            _ if !inside => {}
            "dowhile" | "while" | "repeat" | "foreach" => depth += 1,
            "end" => depth = depth.saturating_sub(1),
            "reset" => bail!("a co-simulating deck runs no `reset` (the logic runs once per ngspice process)"),
            a if ANALYSES.contains(&a) => {
                if depth > 0 {
                    bail!("a co-simulating deck runs its analysis (`{a}`) once, never inside a loop (the logic runs once per ngspice process)");
                }
                count += 1;
            }
            _ => {}
        }
    }
    if count != 1 {
        bail!("a co-simulating deck runs exactly one analysis, this one {count} (the logic runs once per ngspice process)");
    }
    Ok(())
}

/// The deck with each image a d_cosim card names (`sim_args=["<path>.vvp"]`)
/// copied into the run folder `dir` under its file name in lower case, and
/// the card naming that copy. ngspice reads the model card in lower case,
/// so an absolute path with a capital anywhere in it (a clone in /work/ciI)
/// names a file that is not there; Icarus then cannot open it and ngspice
/// waits forever at no CPU, which no count bound stops. After the copy each
/// image is checked where ngspice will look for it; one that is not there
/// is an error before any run.
pub fn localize(deck: &str, dir: &Path) -> Result<String> {
    let mut out = String::with_capacity(deck.len());
    for line in deck.split_inclusive('\n') {
        let lower = line.to_ascii_lowercase();
        let Some(at) = lower.find("sim_args=[") else {
            out.push_str(line);
            continue;
        };
        let open = at + "sim_args=[".len();
        let Some(close) = line[open..].find(']').map(|i| open + i) else {
            bail!("a d_cosim card's sim_args has no closing bracket: {}", line.trim());
        };
        let mut args = Vec::new();
        for a in line[open..close].split(',') {
            let a = a.trim().trim_matches('"');
            if a.to_ascii_lowercase().ends_with(".vvp") {
                let src = Path::new(a);
                let name = src.file_name().and_then(|n| n.to_str()).map(str::to_ascii_lowercase).with_context(|| format!("a d_cosim image without a file name: {a}"))?;
                if src.is_absolute() {
                    if !src.is_file() {
                        bail!("the co-simulated image {a} is not there");
                    }
                    std::fs::copy(src, dir.join(&name)).with_context(|| format!("cannot copy {a} into {}", dir.display()))?;
                }
                let local = if src.is_absolute() { name } else { a.to_ascii_lowercase() };
                if !dir.join(&local).is_file() {
                    bail!("the co-simulated image {local} is not in {} where ngspice, which reads the card in lower case, would look for it", dir.display());
                }
                args.push(format!("\"{local}\""));
            } else {
                args.push(a.to_string().split_whitespace().next().map(|_| format!("\"{a}\"")).unwrap_or_default());
            }
        }
        out.push_str(&line[..open]);
        out.push_str(&args.join(", "));
        out.push_str(&line[close..]);
    }
    Ok(out)
}

/// The log's lines where d_cosim or Icarus said that the logic did not
/// load (the image, the engine or the bridge library).
pub fn log_errors(log: &str) -> Vec<String> {
    log.lines()
        .filter(|l| {
            let l = l.to_ascii_lowercase();
            (l.contains("d_cosim") || l.contains("ivlng") || l.contains("vvp")) && (l.contains("error") || l.contains("cannot") || l.contains("failed") || l.contains("not found") || l.contains("unable") || l.contains("already run"))
        })
        .map(|l| l.trim().to_string())
        .collect()
}

#[cfg(test)]
mod tests {
    use super::*;

    fn table(dir: &Path, sources: &[&str]) -> spec::SpecTable {
        let mut t = spec::SpecTable::load(Path::new(concat!(env!("CARGO_MANIFEST_DIR"), "/../../specs/lab5_aft.toml"))).unwrap();
        t.root = dir.to_path_buf();
        t.cosim = vec![spec::Cosim { name: "search".into(), top: "top6".into(), sources: sources.iter().map(|s| s.to_string()).collect() }];
        t
    }

    fn tmp(name: &str) -> PathBuf {
        let d = std::env::temp_dir().join(format!("um_cosim_{}_{name}", std::process::id()));
        let _ = std::fs::remove_dir_all(&d);
        std::fs::create_dir_all(&d).unwrap();
        d
    }

    /// An image under a path with capitals is copied into the run folder
    /// and the card names the copy; an image that is not there is an error
    /// before any run, never a run that waits forever.
    #[test]
    fn an_image_is_read_from_the_run_folder_in_lower_case() {
        let d = tmp("Localize");
        let img = d.join("Search.vvp");
        std::fs::write(&img, "#! vvp\n").unwrap();
        let run = d.join("Run");
        std::fs::create_dir_all(&run).unwrap();
        let deck = format!("* x\n.model search d_cosim simulation=\"ivlng\" sim_args=[\"{}\"]\n.end\n", img.display());
        let got = localize(&deck, &run).unwrap();
        assert!(got.contains("sim_args=[\"search.vvp\"]"), "{got}");
        assert!(run.join("search.vvp").is_file());
        assert!(got.starts_with("* x\n") && got.ends_with(".end\n"));
        let gone = deck.replace("Search.vvp", "Gone.vvp");
        assert!(localize(&gone, &run).unwrap_err().to_string().contains("is not there"));
        // a deck without d_cosim is left as it is
        assert_eq!(localize("* y\nR1 a b 1k\n", &run).unwrap(), "* y\nR1 a b 1k\n");
    }

    /// A missing compiler, a missing file and a compile error each refuse
    /// the run, naming it; a good block gives its placeholder and image.
    #[test]
    fn compiling_fails_closed() {
        let d = tmp("fails");
        std::fs::write(d.join("good.v"), "`timescale 1ns/1ps\nmodule top6(input wire a, output wire b);\nassign b = a;\nendmodule\n").unwrap();
        std::fs::write(d.join("bad.v"), "module top6(input wire a, output wire b);\nassign b = ;\nendmodule\n").unwrap();
        let none = BTreeMap::new();
        let e = compile_with("iverilog_not_here", &table(&d, &["good.v"]), &d.join("run"), &none).unwrap_err();
        assert!(format!("{e:#}").contains("cannot run iverilog_not_here"), "{e:#}");
        let e = compile_all(&table(&d, &["gone.v"]), &d.join("run"), &none).unwrap_err();
        assert!(format!("{e:#}").contains("gone.v is not there"), "{e:#}");
        let e = compile_all(&table(&d, &["bad.v"]), &d.join("run"), &none).unwrap_err();
        assert!(format!("{e:#}").contains("iverilog failed"), "{e:#}");
        let other = BTreeMap::from([("nosuch".to_string(), vec![d.join("good.v")])]);
        assert!(compile_all(&table(&d, &["good.v"]), &d.join("run"), &other).is_err());
        let c = compile_all(&table(&d, &["good.v"]), &d.join("run"), &none).unwrap();
        assert_eq!(c.len(), 1);
        assert_eq!(c[0].placeholder, "COSIM_SEARCH");
        assert!(c[0].image.is_absolute() && c[0].image.is_file());
        // a copy given for the block replaces the table's sources
        let over = BTreeMap::from([("search".to_string(), vec![d.join("bad.v")])]);
        assert!(compile_all(&table(&d, &["good.v"]), &d.join("run"), &over).is_err());
        let _ = std::fs::remove_dir_all(&d);
    }

    #[test]
    fn a_cosim_deck_runs_one_analysis() {
        let deck = |ctl: &str| format!("* x\nasrch [a] [b] srch\n.control\n{ctl}\n.endc\n.end\n");
        assert!(one_analysis(&deck("let k = 3\ntran 1n 10u\nmeas tran x find v(a) at=1u")).is_ok());
        for bad in ["tran 1n 10u\ntran 1n 10u", "op\ntran 1n 1u", "reset\ntran 1n 1u", "dowhile k < 3\ntran 1n 1u\nend", "let k = 1", "repeat 2\nop\nend"] {
            assert!(one_analysis(&deck(bad)).is_err(), "{bad}");
        }
    }

    #[test]
    fn the_log_complaints_are_read() {
        // what ngspice 45 and Icarus 13 print for an image that is not there
        let log = "Circuit: x\n/w/run/cosim/search.vvp: Unable to open input file.\nDoing analysis at TEMP = 27\n";
        assert_eq!(log_errors(log), vec!["/w/run/cosim/search.vvp: Unable to open input file.".to_string()]);
        assert!(log_errors("Doing analysis at TEMP = 27\n").is_empty());
    }
}
