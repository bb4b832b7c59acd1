//! Magic with the kit's tech file: full-style DRC, LVS extraction and
//! parasitic extraction. The Tcl scripts are templates in `../tcl/`.

use crate::run::{fill_tcl, fresh_run_dir, input_file, log_tail, run_tool, sanitize, Ran};
use crate::DrcReport;
use anyhow::{bail, Context, Result};
use kit::Kit;
use serde::{Deserialize, Serialize};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::process::Command;

pub const DRC_TCL: &str = include_str!("../tcl/magic_drc.tcl");
pub const EXTRACT_TCL: &str = include_str!("../tcl/magic_extract.tcl");
pub const PEX_TCL: &str = include_str!("../tcl/magic_pex.tcl");

/// What parasitic extraction keeps.
#[derive(Debug, Clone, Copy, PartialEq, Eq, Serialize, Deserialize)]
pub enum PexMode {
    /// Coupling and ground capacitances, no threshold (cthresh 0).
    C,
    /// Capacitances and wire resistances (extresist).
    RC,
}

impl PexMode {
    fn tcl(self) -> &'static str {
        match self {
            PexMode::C => "c",
            PexMode::RC => "rc",
        }
    }
}

fn check_top(top: &str) -> Result<()> {
    if top.is_empty() || top.chars().any(|c| c.is_whitespace()) {
        bail!("cell name {top:?} is empty or has white space");
    }
    Ok(())
}

/// Write the script and run Magic in batch mode in `dir`.
fn run_magic(kit: &Kit, dir: &Path, script: &str) -> Result<Ran> {
    let tcl = dir.join("run.tcl");
    std::fs::write(&tcl, script)?;
    let mut cmd = Command::new("magic");
    cmd.arg("-dnull")
        .arg("-noconsole")
        .arg("-rcfile")
        .arg(kit.magicrc())
        .arg(&tcl);
    let ran = run_tool(cmd, dir, "magic.log")?;
    judge_exit(&ran, dir)?;
    Ok(ran)
}

/// A Magic run that crashed or exited non-zero is an error naming it.
fn judge_exit(ran: &Ran, dir: &Path) -> Result<()> {
    if let Some(sig) = ran.signal {
        bail!(
            "Magic crashed (killed by signal {sig}) in {}; the log ends:\n{}",
            dir.display(),
            log_tail(&ran.log, 15)
        );
    }
    if ran.status != Some(0) {
        bail!(
            "Magic exited with {:?} in {}; the log ends:\n{}",
            ran.status,
            dir.display(),
            log_tail(&ran.log, 15)
        );
    }
    Ok(())
}

fn require_done(done: &Path, ran: &Ran) -> Result<()> {
    let ok = std::fs::read_to_string(done)
        .map(|s| s.trim() == "END")
        .unwrap_or(false);
    if !ok {
        bail!(
            "Magic did not finish its script ({} missing); the log ends:\n{}",
            done.display(),
            log_tail(&ran.log, 15)
        );
    }
    Ok(())
}

/// The capacitance threshold (F) an extraction ran with, read back from
/// the script in the folder of its netlist `netlist` (`ext2spice cthresh
/// <fF>`): every extraction keeps every capacitance (0), and no table can
/// ask for another, so what is recorded is what Magic was told.
pub fn pex_cthresh(netlist: &Path) -> Result<f64> {
    let tcl = netlist.parent().map(|d| d.join("run.tcl")).with_context(|| format!("{} has no folder", netlist.display()))?;
    let text = std::fs::read_to_string(&tcl).with_context(|| format!("reading the extraction's script {}", tcl.display()))?;
    let vals: Vec<&str> = text.lines().filter_map(|l| l.trim().strip_prefix("ext2spice cthresh ")).collect();
    match vals[..] {
        [v] => v.trim().parse::<f64>().map(|ff| ff * 1e-15).with_context(|| format!("{}: ext2spice cthresh {v:?} is not a number", tcl.display())),
        _ => bail!("{}: {} `ext2spice cthresh` lines, want one", tcl.display(), vals.len()),
    }
}

/// Magic DRC with `drc(full)` of cell `top`, in `<workdir>/magic_drc-<top>`.
/// Counts the boxes of `drc listall why` per rule text.
pub fn drc_magic(kit: &Kit, gds: &Path, top: &str, workdir: &Path) -> Result<DrcReport> {
    check_top(top)?;
    let gds = input_file(gds, "GDS")?;
    let dir = fresh_run_dir(workdir, &format!("magic_drc-{top}"))?;
    let out = dir.join(format!("{}.magic_drc.txt", sanitize(top)));
    let script = fill_tcl(
        DRC_TCL,
        &[
            ("GDS", &gds.display().to_string()),
            ("TOP", top),
            ("OUT", &out.display().to_string()),
        ],
    )?;
    let ran = run_magic(kit, &dir, &script)?;
    let text = std::fs::read_to_string(&out).with_context(|| {
        format!(
            "Magic wrote no DRC list {}; the log ends:\n{}",
            out.display(),
            log_tail(&ran.log, 15)
        )
    })?;
    let by_rule = parse_drc_list(&text).with_context(|| format!("parsing {}", out.display()))?;
    Ok(DrcReport {
        deck: "magic:drc(full)".into(),
        total: by_rule.values().sum(),
        by_rule,
        report_path: out,
    })
}

/// Parse the dump written by `magic_drc.tcl`: `<count>\t<rule text>` lines,
/// then `END`. Anything else is an error.
pub fn parse_drc_list(text: &str) -> Result<BTreeMap<String, usize>> {
    let mut by = BTreeMap::new();
    let mut ended = false;
    for (i, line) in text.lines().enumerate() {
        if ended {
            bail!("line {} after END: {line:?}", i + 1);
        }
        if line == "END" {
            ended = true;
            continue;
        }
        let (n, why) = line
            .split_once('\t')
            .ok_or_else(|| anyhow::anyhow!("line {}: no tab in {line:?}", i + 1))?;
        let n: usize = n
            .parse()
            .with_context(|| format!("line {}: count {n:?}", i + 1))?;
        let why = why.trim();
        if why.is_empty() {
            bail!("line {}: empty rule text", i + 1);
        }
        *by.entry(why.to_string()).or_insert(0) += n;
    }
    if !ended {
        bail!("no END line: Magic stopped before finishing the list");
    }
    Ok(by)
}

/// Magic extraction for LVS (`extract all; ext2spice lvs`) of cell `top`, in
/// `<workdir>/magic_extract-<top>`. Returns the layout netlist `<top>.spice`.
pub fn extract_lvs(kit: &Kit, gds: &Path, top: &str, workdir: &Path) -> Result<PathBuf> {
    check_top(top)?;
    let gds = input_file(gds, "GDS")?;
    let dir = fresh_run_dir(workdir, &format!("magic_extract-{top}"))?;
    let out = dir.join(format!("{}.spice", sanitize(top)));
    let done = dir.join("done.txt");
    let script = fill_tcl(
        EXTRACT_TCL,
        &[
            ("GDS", &gds.display().to_string()),
            ("TOP", top),
            ("OUT", &out.display().to_string()),
            ("DONE", &done.display().to_string()),
        ],
    )?;
    let ran = run_magic(kit, &dir, &script)?;
    require_done(&done, &ran)?;
    let text = std::fs::read_to_string(&out)
        .with_context(|| format!("Magic wrote no netlist {}", out.display()))?;
    crate::pex::find_subckt(&text, top)
        .with_context(|| format!("extracted netlist {}", out.display()))?;
    Ok(out)
}

/// Magic parasitic extraction of cell `top`, in `<workdir>/magic_pex_<mode>-<top>`.
///
/// Magic's netlist (`<top>.pex.magic.spice`) is rewritten into
/// `<top>.pex.spice`: the extracted subckt becomes `<top>_pex`, and a wrapper
/// `.subckt <top> <ports...>` in the given order instantiates it with nets
/// mapped by name, so a bench instantiates the post-layout cell exactly as the
/// schematic. A port missing from the extracted subckt, or an extracted port
/// not in `ports`, is an error.
pub fn extract_pex(
    kit: &Kit,
    gds: &Path,
    top: &str,
    ports: &[String],
    mode: PexMode,
    workdir: &Path,
) -> Result<PathBuf> {
    extract_pex_with(kit, gds, top, ports, mode, crate::rc::Reduction::default(), workdir)
}

/// `extract_pex` with the R+C netlist reduced as `reduction` says (see
/// `crate::rc`); in mode RC the run folder also holds
/// `<top>.pex.full.spice`, the netlist before reduction (ground
/// capacitance once, wrapped alike), and `rc_stats.json`.
pub fn extract_pex_with(
    kit: &Kit,
    gds: &Path,
    top: &str,
    ports: &[String],
    mode: PexMode,
    reduction: crate::rc::Reduction,
    workdir: &Path,
) -> Result<PathBuf> {
    check_top(top)?;
    if ports.is_empty() {
        bail!("extract_pex needs the schematic's port list");
    }
    let gds = input_file(gds, "GDS")?;
    let dir = fresh_run_dir(workdir, &format!("magic_pex_{}-{top}", mode.tcl()))?;
    let raw = dir.join(format!("{}.pex.magic.spice", sanitize(top)));
    let done = dir.join("done.txt");
    let script = fill_tcl(
        PEX_TCL,
        &[
            ("GDS", &gds.display().to_string()),
            ("TOP", top),
            ("OUT", &raw.display().to_string()),
            ("DONE", &done.display().to_string()),
            ("MODE", mode.tcl()),
        ],
    )?;
    let ran = run_magic(kit, &dir, &script)?;
    require_done(&done, &ran)?;
    let text = std::fs::read_to_string(&raw)
        .with_context(|| format!("Magic wrote no netlist {}", raw.display()))?;
    let out = dir.join(format!("{}.pex.spice", sanitize(top)));
    let text = match mode {
        PexMode::C => text,
        PexMode::RC => {
            let rc = rc_netlist(&dir, top, &text, reduction)?;
            // the netlist before reduction, for holding the reduction to it
            let full = crate::pex::wrap_pex(&rc.full, top, ports).with_context(|| format!("wrapping {}", raw.display()))?;
            std::fs::write(dir.join(format!("{}.pex.full.spice", sanitize(top))), full)?;
            std::fs::write(dir.join("rc_stats.json"), serde_json::to_string_pretty(&rc.stats)?)?;
            rc.reduced
        }
    };
    let wrapped = crate::pex::wrap_pex(&text, top, ports)
        .with_context(|| format!("wrapping {}", raw.display()))?;
    std::fs::write(&out, wrapped)?;
    Ok(out)
}

/// What an R+C extraction leaves: Magic's netlist with the ground
/// capacitance counted once (`full`), the same reduced (`reduced`), and
/// the counts before and after each step.
#[derive(Debug, Clone)]
pub struct RcNetlists {
    pub full: String,
    pub reduced: String,
    pub stats: RcSteps,
}

#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct RcSteps {
    pub reduction: crate::rc::Reduction,
    /// Magic's netlist against the one with its ground capacitance once
    pub ground_once: crate::rc::RcStats,
    /// that one against the reduced one
    pub reduce: crate::rc::RcStats,
}

/// Magic's R+C netlist `text` of `top`, extracted in `dir` (its `.ext` is
/// read from there): the ground capacitance counted once, then reduced.
pub fn rc_netlist(dir: &Path, top: &str, text: &str, reduction: crate::rc::Reduction) -> Result<RcNetlists> {
    let ext_path = dir.join(format!("{}.ext", sanitize(top)));
    let ext = std::fs::read_to_string(&ext_path).with_context(|| format!("Magic wrote no {} beside its R+C netlist", ext_path.display()))?;
    let (sub, _) = crate::rc::ext_ground_caps(&ext).with_context(|| format!("reading {}", ext_path.display()))?;
    let (full, g) = crate::rc::ground_once(text, &ext, top).with_context(|| format!("the ground capacitance of {}", ext_path.display()))?;
    let (reduced, r) = crate::rc::reduce(&full, top, &sub, reduction)?;
    Ok(RcNetlists { full, reduced, stats: RcSteps { reduction, ground_once: g, reduce: r } })
}

#[cfg(test)]
mod tests {
    use super::*;

    /// The threshold is read back from the script that ran: the template
    /// keeps every capacitance (0); another number reads as that many fF;
    /// none, two or a garbled one is an error naming the script.
    #[test]
    fn the_capacitance_threshold_is_read_back_from_the_script() {
        let d = std::env::temp_dir().join(format!("signoff-cthresh-{}", std::process::id()));
        std::fs::create_dir_all(&d).unwrap();
        let net = d.join("c.pex.spice");
        let filled = fill_tcl(PEX_TCL, &[("GDS", "a.gds"), ("TOP", "c"), ("OUT", "o"), ("DONE", "d"), ("MODE", "c")]).unwrap();
        std::fs::write(d.join("run.tcl"), &filled).unwrap();
        assert_eq!(pex_cthresh(&net).unwrap(), 0.0);
        std::fs::write(d.join("run.tcl"), filled.replace("ext2spice cthresh 0", "ext2spice cthresh 0.5")).unwrap();
        assert_eq!(pex_cthresh(&net).unwrap(), 0.5e-15);
        for (bad, why) in [
            (filled.replace("ext2spice cthresh 0\n", ""), "0 `ext2spice cthresh` lines"),
            (filled.replace("ext2spice cthresh 0\n", "ext2spice cthresh 0\next2spice cthresh 1\n"), "2 `ext2spice cthresh` lines"),
            (filled.replace("ext2spice cthresh 0", "ext2spice cthresh zero"), "is not a number"),
        ] {
            std::fs::write(d.join("run.tcl"), bad).unwrap();
            let e = format!("{:#}", pex_cthresh(&net).unwrap_err());
            assert!(e.contains(why) && e.contains("run.tcl"), "{e}");
        }
        std::fs::remove_dir_all(&d).ok();
        assert!(format!("{:#}", pex_cthresh(&d.join("c.pex.spice")).unwrap_err()).contains("reading the extraction's script"));
    }

    #[test]
    fn drc_list_parses_strictly() {
        let m = parse_drc_list(
            "2\tN-diff distance to P-tap must be < 15.0um (LU.2)\n1\tx (nwell.4)\nEND\n",
        )
        .unwrap();
        assert_eq!(m.values().sum::<usize>(), 3);
        assert!(parse_drc_list("END\n").unwrap().is_empty());
        assert!(parse_drc_list("").is_err());
        assert!(parse_drc_list("2\tx\n").is_err());
        assert!(parse_drc_list("two\tx\nEND\n").is_err());
        assert!(parse_drc_list("END\n1\tx\n").is_err());
    }

    /// A crash, a non-zero exit and a missing or partial done marker each
    /// fail naming it; a real crashing process gives the signal.
    #[test]
    fn a_crash_or_no_done_marker_fails_naming_it() {
        let d = std::env::temp_dir().join(format!("signoff-magic-judge-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&d);
        std::fs::create_dir_all(&d).unwrap();
        let mut sh = Command::new("sh");
        sh.args(["-c", "echo reading the cell; kill -SEGV $$"]);
        let crashed = run_tool(sh, &d, "magic.log").unwrap();
        let e = judge_exit(&crashed, &d).unwrap_err().to_string();
        assert!(e.contains("Magic crashed (killed by signal 11)") && e.contains("reading the cell"), "{e}");
        let mut sh = Command::new("sh");
        sh.args(["-c", "exit 3"]);
        let e = judge_exit(&run_tool(sh, &d, "magic.log").unwrap(), &d).unwrap_err().to_string();
        assert!(e.contains("Magic exited with Some(3)"), "{e}");
        let ok = Ran { status: Some(0), signal: None, log: d.join("magic.log"), seconds: 0.0 };
        assert!(judge_exit(&ok, &d).is_ok());
        let done = d.join("done.txt");
        let e = require_done(&done, &ok).unwrap_err().to_string();
        assert!(e.contains("did not finish its script") && e.contains("done.txt"), "{e}");
        std::fs::write(&done, "EN").unwrap();
        assert!(require_done(&done, &ok).is_err());
        std::fs::write(&done, "END\n").unwrap();
        assert!(require_done(&done, &ok).is_ok());
        std::fs::remove_dir_all(&d).ok();
    }

    #[test]
    fn templates_fill() {
        for t in [DRC_TCL, EXTRACT_TCL, PEX_TCL] {
            let s = fill_tcl(
                t,
                &[
                    ("GDS", "/a.gds"),
                    ("TOP", "c"),
                    ("OUT", "/o"),
                    ("DONE", "/d"),
                    ("MODE", "c"),
                ]
                .into_iter()
                .filter(|(k, _)| t.contains(&format!("{{{{{k}}}}}")))
                .collect::<Vec<_>>(),
            )
            .unwrap();
            assert!(s.contains("gds read $gds"));
        }
    }
}
