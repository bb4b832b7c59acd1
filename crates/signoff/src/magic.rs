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
    /// Coupling and ground capacitances, no wire resistance.
    C,
    /// Capacitances and wire resistances (extresist).
    RC,
}

impl PexMode {
    /// The mode as the script and the table name it: `c`, `rc`.
    pub fn tcl(self) -> &'static str {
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

/// The settings of Magic's parasitic extraction: for a block of the flow,
/// its table's `[extraction.magic]` (the flow converts them; never a
/// default there).
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct PexSettings {
    /// the kit's tech file's extraction style (`extract style`), e.g.
    /// `ngspice()`; Magic ignores a name it does not know, so the run's log
    /// is held to it (`style_in_log`)
    pub style: String,
    /// `extresist tolerance` (mode RC): Magic's "ratio between resistor and
    /// device tol." (its help's words; 1 when not given)
    pub extresist_tolerance: f64,
    /// `ext2spice cthresh`, fF: a capacitance under it is dropped (0 keeps
    /// every one)
    pub cthresh_ff: f64,
    /// `ext2spice rthresh`, ohm: a lumped resistance under it is dropped
    /// (0 keeps every one)
    pub rthresh_ohm: f64,
}

impl Default for PexSettings {
    /// What the script held before the tables gave it, for a run without a
    /// table (the `signoff pex` command line, the tool tests on the kit's
    /// inverter): the kit's default style, tolerance 10, no thresholds.
    fn default() -> Self {
        PexSettings { style: "ngspice()".into(), extresist_tolerance: 10.0, cthresh_ff: 0.0, rthresh_ohm: 0.0 }
    }
}

impl PexSettings {
    /// A style name Magic's tech file could hold (`ngspice()`,
    /// `ngspice(orig)`), the numbers finite, the tolerance above 0 and the
    /// thresholds 0 or more: anything else is refused before a script is
    /// written.
    pub fn check(&self) -> Result<()> {
        let name_ok = |s: &str| !s.is_empty() && s.chars().all(|c| c.is_ascii_alphanumeric() || c == '_');
        let style_ok = match self.style.split_once('(') {
            Some((name, rest)) => name_ok(name) && rest.strip_suffix(')').is_some_and(|v| v.chars().all(|c| c.is_ascii_alphanumeric() || c == '_')),
            None => name_ok(&self.style),
        };
        if !style_ok {
            bail!("extraction style {:?} is not a style name (letters, digits, _, a variant in parentheses)", self.style);
        }
        if !(self.extresist_tolerance.is_finite() && self.extresist_tolerance > 0.0) {
            bail!("extresist tolerance {} is not a number above 0", self.extresist_tolerance);
        }
        for (what, v) in [("cthresh", self.cthresh_ff), ("rthresh", self.rthresh_ohm)] {
            if !(v.is_finite() && v >= 0.0) {
                bail!("ext2spice {what} {v} is not a number of 0 or more");
            }
        }
        Ok(())
    }
}

/// The parasitic extraction's script for one cell: the template with the
/// paths, the mode and the settings filled in (what `extract_pex_with`
/// runs; a test can hold it to a table without running Magic).
pub fn pex_script(gds: &Path, top: &str, out: &Path, done: &Path, mode: PexMode, s: &PexSettings) -> Result<String> {
    s.check()?;
    fill_tcl(
        PEX_TCL,
        &[
            ("GDS", &gds.display().to_string()),
            ("TOP", top),
            ("OUT", &out.display().to_string()),
            ("DONE", &done.display().to_string()),
            ("MODE", mode.tcl()),
            ("STYLE", &s.style),
            ("EXTRESIST_TOLERANCE", &s.extresist_tolerance.to_string()),
            ("CTHRESH", &s.cthresh_ff.to_string()),
            ("RTHRESH", &s.rthresh_ohm.to_string()),
        ],
    )
}

/// What an extraction's script told Magic: its mode and settings.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct PexRan {
    pub mode: PexMode,
    pub settings: PexSettings,
}

/// The mode and settings of a parasitic extraction's script (`pex_script`),
/// read back line by line: `set mode`, `extract style`, `extresist
/// tolerance`, `ext2spice cthresh`, `ext2spice rthresh`, each exactly once.
/// (The tolerance is read in mode C too, where Magic never runs it.)
pub fn pex_script_settings(text: &str) -> Result<PexRan> {
    let one = |cmd: &str| -> Result<String> {
        let vals: Vec<&str> = text.lines().filter_map(|l| l.trim().strip_prefix(cmd).map(str::trim)).collect();
        match vals[..] {
            [v] => Ok(v.strip_prefix('{').and_then(|v| v.strip_suffix('}')).unwrap_or(v).to_string()),
            _ => bail!("{} `{}` lines, want one", vals.len(), cmd.trim_end()),
        }
    };
    let num = |cmd: &str| -> Result<f64> {
        let v = one(cmd)?;
        v.parse::<f64>().with_context(|| format!("{}{v:?} is not a number", cmd))
    };
    let mode = match one("set mode ")?.as_str() {
        "c" => PexMode::C,
        "rc" => PexMode::RC,
        m => bail!("set mode {m:?} is not c or rc"),
    };
    let settings = PexSettings {
        style: one("extract style ")?,
        extresist_tolerance: num("extresist tolerance ")?,
        cthresh_ff: num("ext2spice cthresh ")?,
        rthresh_ohm: num("ext2spice rthresh ")?,
    };
    Ok(PexRan { mode, settings })
}

/// What the extraction that wrote `netlist` ran with, read back from the
/// script in its folder (`run.tcl`): the record is what Magic was told,
/// never what the table meant to say.
pub fn pex_ran(netlist: &Path) -> Result<PexRan> {
    let tcl = netlist.parent().map(|d| d.join("run.tcl")).with_context(|| format!("{} has no folder", netlist.display()))?;
    let text = std::fs::read_to_string(&tcl).with_context(|| format!("reading the extraction's script {}", tcl.display()))?;
    pex_script_settings(&text).with_context(|| format!("{}", tcl.display()))
}

/// The extraction style Magic says it switched to last in a run's log
/// (`Extraction style is now "ngspice()"`); Magic prints the styles it
/// knows and goes on with the old one when asked for another.
pub fn style_in_log(log: &str) -> Option<String> {
    log.lines().filter_map(|l| l.trim().strip_prefix("Extraction style is now \"")?.strip_suffix('"').map(str::to_string)).last()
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
    extract_pex_with(kit, gds, top, ports, mode, crate::rc::Reduction::default(), &PexSettings::default(), workdir)
}

/// `extract_pex` with the R+C netlist reduced as `reduction` says (see
/// `crate::rc`) and Magic's settings `settings` (its style held to the
/// run's log); in mode RC the run folder also holds
/// `<top>.pex.full.spice`, the netlist before reduction (ground
/// capacitance once, wrapped alike), and `rc_stats.json`.
pub fn extract_pex_with(
    kit: &Kit,
    gds: &Path,
    top: &str,
    ports: &[String],
    mode: PexMode,
    reduction: crate::rc::Reduction,
    settings: &PexSettings,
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
    let script = pex_script(&gds, top, &raw, &done, mode, settings)?;
    let ran = run_magic(kit, &dir, &script)?;
    require_done(&done, &ran)?;
    let log = std::fs::read_to_string(&ran.log).with_context(|| format!("reading {}", ran.log.display()))?;
    match style_in_log(&log) {
        Some(st) if st == settings.style => {}
        other => bail!("Magic did not switch to extraction style {:?} (its log says {:?}); the log ends:\n{}", settings.style, other, log_tail(&ran.log, 15)),
    }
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

    /// The script carries the settings it is given and they read back
    /// from it: each one changed alone moves its line and its read-back,
    /// and nothing else; none, two or a garbled one is an error naming the
    /// command; a setting out of range is refused before a script is made.
    #[test]
    fn the_settings_are_written_and_read_back_from_the_script() {
        let s = PexSettings::default();
        let script = |mode, s: &PexSettings| pex_script(Path::new("/a.gds"), "c", Path::new("/o"), Path::new("/d"), mode, s);
        let filled = script(PexMode::RC, &s).unwrap();
        for l in ["extract style {ngspice()}", "extresist tolerance {10}", "ext2spice cthresh {0}", "ext2spice rthresh {0}", "set mode {rc}"] {
            assert!(filled.lines().any(|x| x.trim() == l), "{l} in\n{filled}");
        }
        assert_eq!(pex_script_settings(&filled).unwrap(), PexRan { mode: PexMode::RC, settings: s.clone() });
        assert_eq!(pex_script_settings(&script(PexMode::C, &s).unwrap()).unwrap().mode, PexMode::C);
        let changed = [
            PexSettings { style: "ngspice(orig)".into(), ..s.clone() },
            PexSettings { extresist_tolerance: 2.5, ..s.clone() },
            PexSettings { cthresh_ff: 0.5, ..s.clone() },
            PexSettings { rthresh_ohm: 1.0, ..s.clone() },
        ];
        for c in &changed {
            let t = script(PexMode::RC, c).unwrap();
            assert_eq!(pex_script_settings(&t).unwrap().settings, *c);
            // one line differs from the default's script, no more
            assert_eq!(t.lines().zip(filled.lines()).filter(|(a, b)| a != b).count(), 1, "{c:?}");
        }
        for bad in [
            PexSettings { style: "ngspice() ; exit".into(), ..s.clone() },
            PexSettings { style: "".into(), ..s.clone() },
            PexSettings { style: "ngspice(".into(), ..s.clone() },
            PexSettings { extresist_tolerance: 0.0, ..s.clone() },
            PexSettings { cthresh_ff: -1.0, ..s.clone() },
            PexSettings { rthresh_ohm: f64::NAN, ..s.clone() },
        ] {
            assert!(script(PexMode::RC, &bad).is_err(), "{bad:?}");
        }
        for (bad, why) in [
            (filled.replace("ext2spice cthresh {0}\n", ""), "0 `ext2spice cthresh` lines"),
            (filled.replace("ext2spice cthresh {0}\n", "ext2spice cthresh {0}\next2spice cthresh {1}\n"), "2 `ext2spice cthresh` lines"),
            (filled.replace("ext2spice rthresh {0}", "ext2spice rthresh {zero}"), "is not a number"),
            (filled.replace("extract style {ngspice()}\n", ""), "0 `extract style` lines"),
            (filled.replace("set mode {rc}", "set mode {r}"), "not c or rc"),
        ] {
            let e = format!("{:#}", pex_script_settings(&bad).unwrap_err());
            assert!(e.contains(why), "{why}: {e}");
        }
        // read back from the folder of the netlist, naming the script
        let d = std::env::temp_dir().join(format!("signoff-pex-ran-{}", std::process::id()));
        std::fs::create_dir_all(&d).unwrap();
        std::fs::write(d.join("run.tcl"), &filled).unwrap();
        assert_eq!(pex_ran(&d.join("c.pex.spice")).unwrap().settings, s);
        std::fs::write(d.join("run.tcl"), filled.replace("extresist tolerance {10}", "extresist tolerance {x}")).unwrap();
        assert!(format!("{:#}", pex_ran(&d.join("c.pex.spice")).unwrap_err()).contains("run.tcl"));
        std::fs::remove_dir_all(&d).ok();
        assert!(format!("{:#}", pex_ran(&d.join("c.pex.spice")).unwrap_err()).contains("reading the extraction's script"));
    }

    /// Every Magic command of the extraction's template with a literal
    /// argument is one of these: what the mode switches on (resistance,
    /// extresist), the netlist's form (`ext2spice lvs`) and the actions.
    /// A setting written into the template as a number or a name would be
    /// a line not in this list: it belongs in the table.
    #[test]
    fn the_template_holds_no_setting_of_its_own() {
        let fixed = ["extract do resistance", "extract all", "extresist all", "ext2spice lvs", "ext2spice extresist on", "ext2spice -o $out"];
        let from_table = ["extract style {{STYLE}}", "extresist tolerance {{EXTRESIST_TOLERANCE}}", "ext2spice cthresh {{CTHRESH}}", "ext2spice rthresh {{RTHRESH}}"];
        let cmds: Vec<&str> = PEX_TCL.lines().map(str::trim).filter(|l| ["extract", "extresist", "ext2spice"].iter().any(|c| l.starts_with(&format!("{c} ")))).collect();
        for c in &cmds {
            assert!(fixed.contains(c) || from_table.contains(c), "a Magic command of the template that is neither an action nor a table setting: {c}");
        }
        for c in fixed.iter().chain(&from_table) {
            assert_eq!(cmds.iter().filter(|x| *x == c).count(), 1, "{c}");
        }
    }

    /// The style Magic switched to is read from its log; a name it does
    /// not know leaves no such line (it lists its styles and goes on).
    #[test]
    fn the_style_is_read_from_the_log() {
        let log = "The current style is \"ngspice()\".\nExtraction style is now \"ngspice()\"\nExtraction style is now \"ngspice(orig)\"\n";
        assert_eq!(style_in_log(log).as_deref(), Some("ngspice(orig)"));
        let unknown = "The current style is \"ngspice()\".\nThe extraction styles are: ngspice(), ngspice(orig).\n";
        assert_eq!(style_in_log(unknown), None);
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
                    ("STYLE", "ngspice()"),
                    ("EXTRESIST_TOLERANCE", "10"),
                    ("CTHRESH", "0"),
                    ("RTHRESH", "0"),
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
