//! netgen LVS with the kit's `sky130A_setup.tcl`.
//!
//! netgen exits 0 whatever happens, and a property error still prints
//! "Circuits match uniquely.": a match needs that final result AND none of
//! the failure texts, AND a clean JSON report.

use crate::run::{fresh_run_dir, input_file, log_tail, run_tool, sanitize, Ran};
use anyhow::{bail, Context, Result};
use kit::Kit;
use serde::{Deserialize, Serialize};
use std::path::{Path, PathBuf};
use std::process::Command;

/// Result of one LVS run.
#[derive(Debug, Clone, Serialize, Deserialize, PartialEq)]
pub struct LvsReport {
    /// True only if the final result is "Circuits match uniquely." and no
    /// problem was found.
    pub matched: bool,
    /// Each failure found, in words (report lines and JSON entries); each
    /// property off as `property error: <layout device> vs. <schematic
    /// device>: <property> circuit1: <layout value> circuit2: <schematic
    /// value> (delta=.., cutoff=..)`.
    pub problems: Vec<String>,
    /// netgen's comparison report.
    pub report_path: PathBuf,
}

/// Texts that fail LVS wherever they appear in the report (measured: a
/// property error or a pin mismatch can still end in "Circuits match uniquely.").
pub const FAILURE_TEXTS: &[&str] = &[
    "Property errors were found",
    "failed pin matching",
    "Netlists do not match",
    "(no matching pin)",
    "(no matching net)",
    "**Mismatch**",
    "Circuits do not match",
    "has no matching",
];

/// Compare `layout` against `schematic`, cell `top` in both, in
/// `<workdir>/netgen_lvs-<top>`.
pub fn lvs(
    kit: &Kit,
    layout: &Path,
    schematic: &Path,
    top: &str,
    workdir: &Path,
) -> Result<LvsReport> {
    let layout = input_file(layout, "layout netlist")?;
    let schematic = input_file(schematic, "schematic netlist")?;
    for p in [&layout, &schematic] {
        let s = p.display().to_string();
        if s.contains(|c: char| c.is_whitespace() || "{}\"[]$\\".contains(c)) {
            bail!("netlist path {s:?} has a character netgen's argument lists cannot take");
        }
    }
    if top.is_empty() || top.contains(|c: char| c.is_whitespace() || "{}\"[]$\\".contains(c)) {
        bail!("cell name {top:?} is empty or has a character netgen cannot take");
    }
    let dir = fresh_run_dir(workdir, &format!("netgen_lvs-{top}"))?;
    let base = sanitize(top);
    let report = dir.join(format!("{base}.lvs.out"));
    let json = dir.join(format!("{base}.lvs.json"));
    let mut cmd = Command::new("netgen");
    cmd.arg("-batch")
        .arg("lvs")
        .arg(format!("{} {top}", layout.display()))
        .arg(format!("{} {top}", schematic.display()))
        .arg(kit.netgen_setup())
        .arg(&report)
        .arg("-json");
    let ran = run_tool(cmd, &dir, "netgen.log")?;
    let (matched, problems) = judge_run(&ran, &report, &json)?;
    Ok(LvsReport {
        matched,
        problems,
        report_path: report,
    })
}

/// What a netgen run left, judged: a crash, a missing report or JSON, or
/// one that [`judge`] cannot read is an error naming it.
pub fn judge_run(ran: &Ran, report: &Path, json: &Path) -> Result<(bool, Vec<String>)> {
    if let Some(sig) = ran.signal {
        bail!(
            "netgen crashed (killed by signal {sig}); its log ends:\n{}",
            log_tail(&ran.log, 15)
        );
    }
    let text = std::fs::read(report).with_context(|| {
        format!(
            "netgen wrote no report {}; its log ends:\n{}",
            report.display(),
            log_tail(&ran.log, 15)
        )
    })?;
    let text = String::from_utf8_lossy(&text);
    let json_text = std::fs::read_to_string(json).with_context(|| {
        format!(
            "netgen wrote no JSON report {}; its log ends:\n{}",
            json.display(),
            log_tail(&ran.log, 15)
        )
    })?;
    judge(&text, Some(&json_text)).with_context(|| format!("reading {}", report.display()))
}

/// LVS of a cell whose port order is declared: [`lvs`], then
/// [`pin_order`] on the two netlists; a pin-order problem fails the match.
pub fn lvs_cell(
    kit: &Kit,
    layout: &Path,
    schematic: &Path,
    top: &str,
    ports: &[String],
    workdir: &Path,
) -> Result<LvsReport> {
    let mut r = lvs(kit, layout, schematic, top, workdir)?;
    let read = |p: &Path, what: &str| {
        std::fs::read(p)
            .map(|b| String::from_utf8_lossy(&b).into_owned())
            .with_context(|| format!("cannot read the {what} {}", p.display()))
    };
    let pins = pin_order(
        &read(schematic, "schematic netlist")?,
        &read(layout, "layout netlist")?,
        top,
        ports,
    );
    if !pins.is_empty() {
        r.matched = false;
        r.problems.extend(pins);
    }
    Ok(r)
}

/// The top cell's pin order, which netgen does not check: it pairs
/// top-level pins by name, so two ports swapped on the schematic's
/// `.subckt` line still match (measured on every laid-out cell). `ports`
/// is the cell's order (the spec table's, the one its instances and the
/// post-layout netlist's wrapper connect by). The schematic's `.subckt
/// top` must list exactly these in this order; the extracted layout's
/// must hold the same names (Magic lists them in GDS label order, which
/// means nothing). Returns the problems, each starting `pin order:`;
/// an unreadable or duplicated header, or an empty `ports`, is a problem,
/// never a pass.
pub fn pin_order(schematic: &str, layout: &str, top: &str, ports: &[String]) -> Vec<String> {
    let want: Vec<String> = ports.iter().map(|p| p.to_ascii_lowercase()).collect();
    if want.is_empty() {
        return vec![format!("pin order: no port order given for {top}: nothing to compare the .subckt lines with")];
    }
    let mut problems = Vec::new();
    let set_diff = |side: &str, got: &[String]| {
        let mut problems = Vec::new();
        for p in want.iter().filter(|p| !got.contains(p)) {
            problems.push(format!("pin order: the {side}'s .subckt {top} lacks port {p}"));
        }
        for p in got.iter().filter(|p| !want.contains(p)) {
            problems.push(format!("pin order: the {side}'s .subckt {top} has port {p}, not a port of the cell ({})", want.join(" ")));
        }
        for (i, p) in got.iter().enumerate() {
            if got[..i].contains(p) {
                problems.push(format!("pin order: the {side}'s .subckt {top} lists port {p} twice"));
            }
        }
        problems
    };
    let sch = netlist::read_subckt_header(schematic, top);
    let lay = netlist::read_subckt_header(layout, top);
    match &lay {
        Ok(h) => problems.extend(set_diff("extracted layout", &h.ports)),
        Err(e) => problems.push(format!("pin order: the extracted layout's .subckt {top} line: {e}")),
    }
    match &sch {
        Ok(h) => {
            let names = set_diff("schematic", &h.ports);
            // the same names, another order: name each port out of place
            if names.is_empty() && h.ports != want {
                let off: Vec<String> = h
                    .ports
                    .iter()
                    .zip(&want)
                    .enumerate()
                    .filter(|(_, (g, w))| g != w)
                    .map(|(i, (g, w))| format!("{g} at position {} where the cell has {w}", i + 1))
                    .collect();
                problems.push(format!(
                    "pin order: the schematic's .subckt {top} lists its ports in another order than the cell's: {} (schematic: {}; cell: {})",
                    off.join(", "),
                    h.ports.join(" "),
                    want.join(" ")
                ));
            }
            problems.extend(names);
        }
        Err(e) => problems.push(format!("pin order: the schematic's .subckt {top} line: {e}")),
    }
    problems
}

/// Judge a netgen report (and its JSON form, if given). Returns
/// `(matched, problems)`; an error if the report has no final result.
pub fn judge(report: &str, json: Option<&str>) -> Result<(bool, Vec<String>)> {
    let mut problems = Vec::new();
    let Some(at) = report.rfind("Final result:") else {
        bail!("the report has no \"Final result:\" (netgen stopped early?)");
    };
    let fin = report[at + "Final result:".len()..].trim_start();
    let final_line = fin.lines().next().unwrap_or("").trim().to_string();
    let uniquely = final_line == "Circuits match uniquely.";
    if !uniquely {
        problems.push(format!("final result: {final_line}"));
    }
    let lines: Vec<&str> = report.lines().collect();
    for (i, line) in lines.iter().enumerate() {
        let t = line.trim();
        // a property error names the two devices on one line, then each
        // property off on its own indented line:
        //   sky130_fd_pr__nfet_01v8:1 vs. sky130_fd_pr__nfet_01v8:M2:
        //    w circuit1: 2.025   circuit2: 2   (delta=1.24%, cutoff=1%)
        if let Some(pair) = t.strip_suffix(':').filter(|h| h.contains(" vs. ")) {
            for next in lines[i + 1..]
                .iter()
                .take_while(|l| l.starts_with(char::is_whitespace) && l.contains("circuit1:"))
            {
                let prop = next.split_whitespace().collect::<Vec<_>>().join(" ");
                problems.push(format!("property error: {pair}: {prop}"));
            }
        }
        if FAILURE_TEXTS.iter().any(|f| t.contains(f)) {
            let p = t.split_whitespace().collect::<Vec<_>>().join(" ");
            if !problems.contains(&p) && p != format!("Final result: {final_line}") {
                problems.push(p);
            }
        }
        // a black box other than the kit's primitive devices
        if let Some(rest) = t.strip_prefix("Circuit 1 cell ") {
            if t.ends_with("are black boxes.") {
                let cell = rest.split_whitespace().next().unwrap_or("");
                if !cell.starts_with("sky130_fd_pr__") {
                    problems.push(format!("black box: {t}"));
                }
            }
        }
    }
    if let Some(j) = json {
        let v: serde_json::Value = serde_json::from_str(j).context("netgen JSON report")?;
        let arr = v
            .as_array()
            .ok_or_else(|| anyhow::anyhow!("netgen JSON is not a list"))?;
        if arr.is_empty() {
            bail!("netgen JSON report is empty");
        }
        for (i, c) in arr.iter().enumerate() {
            let name = c
                .get("name")
                .and_then(|n| n.as_array())
                .map(|n| {
                    n.iter()
                        .filter_map(|x| x.as_str())
                        .collect::<Vec<_>>()
                        .join(" vs ")
                })
                .unwrap_or_else(|| format!("entry {i}"));
            for key in ["badnets", "badelements", "properties"] {
                if let Some(x) = c.get(key) {
                    let nonempty = match x {
                        serde_json::Value::Array(a) => !a.is_empty(),
                        serde_json::Value::Null => false,
                        _ => true,
                    };
                    if nonempty {
                        let s = x.to_string();
                        let s = if s.len() > 400 {
                            format!("{}...", &s[..400])
                        } else {
                            s
                        };
                        problems.push(format!("{name}: {key} {s}"));
                    }
                }
            }
        }
    }
    Ok((uniquely && problems.is_empty(), problems))
}

#[cfg(test)]
mod tests {
    use super::*;

    /// Each thing netgen can fail to leave fails LVS with an error naming
    /// it; the whole pair matches.
    #[test]
    fn missing_or_empty_reports_fail_naming_them() {
        let d = std::env::temp_dir().join(format!("signoff-netgen-judge-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&d);
        std::fs::create_dir_all(&d).unwrap();
        let (rep, js) = (d.join("c.lvs.out"), d.join("c.lvs.json"));
        let ran = |signal| Ran { status: Some(0), signal, log: d.join("netgen.log"), seconds: 0.0 };
        std::fs::write(d.join("netgen.log"), "Reading netlist file\n").unwrap();
        let good = "Final result: Circuits match uniquely.\n";
        let good_json = r#"[{"name":["c","c"],"badnets":[],"badelements":[]}]"#;
        let e = format!("{:#}", judge_run(&ran(None), &rep, &js).unwrap_err());
        assert!(e.contains("netgen wrote no report") && e.contains("c.lvs.out") && e.contains("Reading netlist file"), "{e}");
        std::fs::write(&rep, good).unwrap();
        let e = format!("{:#}", judge_run(&ran(None), &rep, &js).unwrap_err());
        assert!(e.contains("netgen wrote no JSON report") && e.contains("c.lvs.json"), "{e}");
        for (j, why) in [("[]", "netgen JSON report is empty"), ("", "netgen JSON report"), ("[{\"name\"", "netgen JSON report"), ("{}", "is not a list")] {
            std::fs::write(&js, j).unwrap();
            let e = format!("{:#}", judge_run(&ran(None), &rep, &js).unwrap_err());
            assert!(e.contains(why) && e.contains("c.lvs.out"), "{j:?}: {e}");
        }
        std::fs::write(&js, good_json).unwrap();
        assert_eq!(judge_run(&ran(None), &rep, &js).unwrap(), (true, vec![]));
        // a report cut before its final result
        std::fs::write(&rep, "Subcircuit summary:\n").unwrap();
        assert!(format!("{:#}", judge_run(&ran(None), &rep, &js).unwrap_err()).contains("no \"Final result:\""));
        std::fs::write(&rep, good).unwrap();
        let e = format!("{:#}", judge_run(&ran(Some(6)), &rep, &js).unwrap_err());
        assert!(e.contains("netgen crashed (killed by signal 6)"), "{e}");
        std::fs::remove_dir_all(&d).ok();
    }

    #[test]
    fn clean_match() {
        let r = "Subcircuit summary:\nNetlists match uniquely.\nCell pin lists are equivalent.\n\nFinal result: Circuits match uniquely.\n.\n";
        let j = r#"[{"name":["a","a"],"badnets":[],"badelements":[],"pins":[["A"],["A"]]}]"#;
        assert_eq!(judge(r, Some(j)).unwrap(), (true, vec![]));
    }

    #[test]
    fn property_error_after_a_unique_match_fails() {
        let r = "Netlists match uniquely with property errors.\nFinal result: Circuits match uniquely.\nProperty errors were found.\n";
        let (m, p) = judge(r, None).unwrap();
        assert!(!m);
        assert!(p.iter().any(|s| s.contains("Property errors")), "{p:?}");
        // each property off is named with its two devices
        let r = "Netlists match uniquely with property errors.\nsky130_fd_pr__nfet_01v8:1 vs. sky130_fd_pr__nfet_01v8:M2:\n w circuit1: 2.025   circuit2: 2   (delta=1.24%, cutoff=1%)\n l circuit1: 0.61   circuit2: 0.6   (delta=1.65%, cutoff=1%)\n\nSubcircuit pins:\nFinal result: Circuits match uniquely.\nProperty errors were found.\n";
        let (m, p) = judge(r, None).unwrap();
        assert!(!m);
        assert_eq!(
            p[..2],
            [
                "property error: sky130_fd_pr__nfet_01v8:1 vs. sky130_fd_pr__nfet_01v8:M2: w circuit1: 2.025 circuit2: 2 (delta=1.24%, cutoff=1%)",
                "property error: sky130_fd_pr__nfet_01v8:1 vs. sky130_fd_pr__nfet_01v8:M2: l circuit1: 0.61 circuit2: 0.6 (delta=1.65%, cutoff=1%)",
            ]
        );
        // a property on one side only (netgen 1.5.321's words)
        let r = "Netlists match uniquely with property errors.\nProperty foo in circuit2 has no matching property in circuit1\nFinal result: Circuits match uniquely.\nProperty errors were found.\n";
        let (m, p) = judge(r, None).unwrap();
        assert!(!m && p[0].starts_with("Property foo in circuit2"), "{p:?}");
        let j = r#"[{"name":["a","a"],"badnets":[],"badelements":[],"properties":[[["nfet:0",[["w","0.65"]]],["nfet:0",[["w","0.55"]]]]]}]"#;
        let (m, p) = judge("Final result: Circuits match uniquely.\n", Some(j)).unwrap();
        assert!(!m && p[0].contains("properties"), "{p:?}");
    }

    /// Each failure text netgen writes, alone in a report whose last line
    /// says the circuits match uniquely and with no JSON beside it, is a
    /// mismatch naming it. The texts are typed here, not taken from
    /// `FAILURE_TEXTS`, so that a text dropped from that list fails.
    #[test]
    fn each_failure_text_alone_is_a_mismatch() {
        for text in [
            "Property errors were found.",
            "Top level cell failed pin matching.",
            "Netlists do not match.",
            "net1 (no matching pin)",
            "net2 (no matching net)",
            "A  |Y **Mismatch**",
            "Circuits do not match.",
            "Property foo in circuit2 has no matching property in circuit1",
        ] {
            let report = format!("Subcircuit summary:\n{text}\n\nFinal result: Circuits match uniquely.\n");
            assert_eq!(report.lines().last(), Some("Final result: Circuits match uniquely."));
            let (m, p) = judge(&report, None).unwrap();
            assert!(!m, "{text:?} alone passes LVS");
            assert!(p.iter().any(|x| x == text.split_whitespace().collect::<Vec<_>>().join(" ").as_str()), "{text:?} is not named: {p:?}");
        }
        // the same report without the text matches
        assert_eq!(judge("Subcircuit summary:\n\nFinal result: Circuits match uniquely.\n", None).unwrap(), (true, vec![]));
    }

    fn ports(p: &str) -> Vec<String> {
        p.split_whitespace().map(String::from).collect()
    }

    const LAY: &str = "* extracted\n.subckt c inp inn out vdd vss\nX0 out inp vss vss n w=1 l=1\n.ends\n";

    #[test]
    fn pin_order_in_the_cells_order_passes() {
        let want = ports("vdd vss inp inn out");
        let sch = "* c\n.subckt c vdd vss inp\n+ inn out\nXM1 out inp vss vss n W=1 L=1\n.ends c\n";
        assert_eq!(pin_order(sch, LAY, "c", &want), Vec::<String>::new());
        // names are compared as ngspice reads them, case aside
        assert!(pin_order(&sch.replace(".subckt c vdd", ".SUBCKT C VDD"), LAY, "c", &want).is_empty());
    }

    #[test]
    fn two_ports_swapped_fail_naming_both() {
        let want = ports("vdd vss inp inn out");
        let sch = ".subckt c vdd vss inn inp out\nXM1 out inp vss vss n W=1 L=1\n.ends\n";
        let p = pin_order(sch, LAY, "c", &want);
        assert_eq!(p.len(), 1, "{p:?}");
        assert!(p[0].starts_with("pin order: "), "{p:?}");
        assert!(p[0].contains("inn at position 3 where the cell has inp"), "{p:?}");
        assert!(p[0].contains("inp at position 4 where the cell has inn"), "{p:?}");
        // the first and the last swapped
        let p = pin_order(".subckt c out vss inp inn vdd\n.ends\n", LAY, "c", &want);
        assert!(p.len() == 1 && p[0].contains("out at position 1 where the cell has vdd") && p[0].contains("vdd at position 5 where the cell has out"), "{p:?}");
    }

    #[test]
    fn missing_or_garbled_subckt_lines_fail_closed() {
        let want = ports("vdd vss inp inn out");
        let good = ".subckt c vdd vss inp inn out\n.ends\n";
        for (sch, lay, what) in [
            ("XM1 out inp vss vss n W=1 L=1\n", LAY, "schematic's .subckt c line: no .subckt c"),
            ("", LAY, "schematic's .subckt c line: no .subckt c"),
            (".subckt other vdd vss inp inn out\n.ends\n", LAY, "no .subckt c"),
            (".subck c vdd vss inp inn out\n.ends\n", LAY, "no .subckt c"),
            (good, "", "extracted layout's .subckt c line: no .subckt c"),
            (good, "\u{0}\u{1}garbage", "extracted layout's .subckt c line"),
            (&format!("{good}{good}"), LAY, "defined 2 times"),
            (".subckt c vdd vss inp inn\n.ends\n", LAY, "schematic's .subckt c lacks port out"),
            (".subckt c vdd vss inp inn out x\n.ends\n", LAY, "schematic's .subckt c has port x"),
            (".subckt c vdd vss inp inn out out\n.ends\n", LAY, "lists port out twice"),
            (good, ".subckt c inp inn out vdd\n.ends\n", "extracted layout's .subckt c lacks port vss"),
        ] {
            let p = pin_order(sch, lay, "c", &want);
            assert!(p.iter().any(|x| x.contains(what)), "{sch:?} / {lay:?}: {p:?}");
        }
        // an empty order passes nothing
        let p = pin_order(good, LAY, "c", &[]);
        assert!(p.len() == 1 && p[0].contains("no port order"), "{p:?}");
    }

    #[test]
    fn pin_mismatch_and_missing_final_fail() {
        let r = "A  |Y **Mismatch**\nFinal result: Top level cell failed pin matching.\n";
        let (m, p) = judge(r, None).unwrap();
        assert!(!m && p.len() == 2, "{p:?}");
        assert!(judge("Netlists match uniquely.\n", None).is_err());
        assert!(judge("Final result: Circuits match uniquely.\n", Some("{}")).is_err());
        assert!(judge("Final result: Circuits match uniquely.\n", Some("not json")).is_err());
        let bb = "Circuit 1 cell ota and Circuit 2 cell ota are black boxes.\nFinal result: Circuits match uniquely.\n";
        assert!(!judge(bb, None).unwrap().0);
        let ok_bb = "Circuit 1 cell sky130_fd_pr__nfet_01v8 and Circuit 2 cell sky130_fd_pr__nfet_01v8 are black boxes.\nFinal result: Circuits match uniquely.\n";
        assert!(judge(ok_bb, None).unwrap().0);
    }
}
