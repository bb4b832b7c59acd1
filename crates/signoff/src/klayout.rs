//! KLayout DRC with the kit's manufacturing deck `sky130A_mr.drc`.
//!
//! Every rule group is off by default in that deck, KLayout's exit code says
//! nothing, and a relative report path is resolved against the GDS's folder:
//! so all groups are switched on, paths are absolute, the old report is
//! deleted first and the new one must exist and parse.

use crate::run::{fresh_run_dir, input_file, log_tail, run_tool, Ran};
use crate::DrcReport;
use anyhow::{bail, Context, Result};
use kit::Kit;
use quick_xml::events::Event;
use quick_xml::Reader;
use std::collections::BTreeMap;
use std::path::Path;
use std::process::Command;

/// Deck switches that this gate always sets (all true).
pub const DECK_SWITCHES: [&str; 4] = ["feol", "beol", "offgrid", "floating_met"];

/// Lines the deck logs when its rule groups run (floating_met is inside BEOL).
pub const SECTIONS: [&str; 3] = ["FEOL section", "BEOL section", "OFFGRID-ANGLES section"];

/// The rule names the deck outputs only with its floating-metal switch on
/// (every `.output("<rule>"` inside an `if FLOATING_MET ... end` block):
/// the log has no section of its own for them, so a run must show them
/// among its report's categories. Empty when the deck has no such block.
pub fn floating_met_rules(deck: &str) -> Vec<String> {
    let mut out = Vec::new();
    let mut inside = false;
    for l in deck.lines().map(str::trim) {
        if l.starts_with('#') {
            continue;
        }
        if l == "if FLOATING_MET" {
            inside = true;
        } else if inside && l == "end" {
            inside = false;
        } else if inside {
            if let Some(name) = l.split_once(".output(\"").and_then(|(_, r)| r.split_once('"')).map(|(n, _)| n) {
                out.push(name.to_string());
            }
        }
    }
    out
}

/// Run the kit's KLayout DRC deck on cell `top` of `gds`, in
/// `<workdir>/klayout_drc-<top>`.
pub fn drc_klayout(kit: &Kit, gds: &Path, top: &str, workdir: &Path) -> Result<DrcReport> {
    let gds = input_file(gds, "GDS")?;
    let deck = kit.klayout_drc_deck();
    let dir = fresh_run_dir(workdir, &format!("klayout_drc-{top}"))?;
    let report = dir.join(format!("{}.lyrdb", crate::run::sanitize(top)));
    if report.exists() {
        std::fs::remove_file(&report)?;
    }
    let mut cmd = Command::new("klayout");
    cmd.arg("-b").arg("-r").arg(&deck);
    cmd.arg("-rd").arg(format!("input={}", gds.display()));
    cmd.arg("-rd").arg(format!("report={}", report.display()));
    for s in DECK_SWITCHES {
        cmd.arg("-rd").arg(format!("{s}=true"));
    }
    cmd.arg("-rd").arg(format!("top_cell={top}"));
    // the deck's default is 4 threads; cores are shared with other tool runs
    let thr = std::env::var("SIGNOFF_KLAYOUT_THREADS")
        .ok()
        .and_then(|s| s.parse::<u32>().ok())
        .unwrap_or(2);
    cmd.arg("-rd").arg(format!("thr={}", thr.max(1)));
    let deck_text = std::fs::read_to_string(&deck).with_context(|| format!("reading the KLayout deck {}", deck.display()))?;
    let floating = floating_met_rules(&deck_text);
    if floating.is_empty() {
        bail!("the KLayout deck {} has no floating-metal rules (no `if FLOATING_MET` block): the floating_met switch would check nothing", deck.display());
    }
    let ran = run_tool(cmd, &dir, "klayout.log")?;
    let parsed = judge_run(&ran, &report, top, &floating)?;
    let deck_name = deck
        .file_name()
        .map(|s| s.to_string_lossy().to_string())
        .unwrap_or_default();
    Ok(DrcReport {
        deck: format!("klayout:{deck_name}"),
        total: parsed.by_rule.values().sum(),
        by_rule: parsed.by_rule,
        report_path: report,
    })
}

/// What a KLayout run left, judged: a crash or a non-zero exit, no report,
/// a log without every rule group's section, a report that does not parse,
/// is for another top cell or lacks a category of `required` (the rules of
/// a switch with no log section: `floating_met_rules`) are each an error
/// naming it.
pub fn judge_run(ran: &Ran, report: &Path, top: &str, required: &[String]) -> Result<Lyrdb> {
    if let Some(sig) = ran.signal {
        bail!(
            "KLayout crashed (killed by signal {sig}); the log {} ends:\n{}",
            ran.log.display(),
            log_tail(&ran.log, 15)
        );
    }
    // 0 whatever the DRC found; anything else is a deck or tool error
    if ran.status != Some(0) {
        bail!(
            "KLayout exited with {:?}; the log {} ends:\n{}",
            ran.status,
            ran.log.display(),
            log_tail(&ran.log, 15)
        );
    }
    if !report.is_file() {
        bail!(
            "KLayout wrote no report {} (exit {:?}); the log ends:\n{}",
            report.display(),
            ran.status,
            log_tail(&ran.log, 15)
        );
    }
    // every rule group must have run (a group left off reports 0 for it)
    let log = std::fs::read_to_string(&ran.log)
        .with_context(|| format!("reading KLayout's log {}", ran.log.display()))?;
    for section in SECTIONS {
        if !log.lines().any(|l| l.trim() == section) {
            bail!(
                "KLayout's log {} lacks \"{section}\": that rule group did not run; the log ends:\n{}",
                ran.log.display(),
                log_tail(&ran.log, 15)
            );
        }
    }
    let text = std::fs::read_to_string(report)
        .with_context(|| format!("reading KLayout report {}", report.display()))?;
    let parsed = parse_lyrdb(&text).with_context(|| format!("parsing {}", report.display()))?;
    if parsed.top_cell.as_deref() != Some(top) {
        bail!(
            "KLayout report {} is for top cell {:?}, not {top}",
            report.display(),
            parsed.top_cell
        );
    }
    let missing: Vec<&String> = required.iter().filter(|r| !parsed.categories.contains(*r)).collect();
    if !missing.is_empty() {
        bail!(
            "KLayout report {} has no category {}: those rules did not run (a deck switch off?)",
            report.display(),
            missing.iter().map(|s| s.as_str()).collect::<Vec<_>>().join(", ")
        );
    }
    Ok(parsed)
}

/// What a .lyrdb holds that the gate needs.
#[derive(Debug, Default, PartialEq)]
pub struct Lyrdb {
    pub top_cell: Option<String>,
    /// Items per category, multiplicities summed.
    pub by_rule: BTreeMap<String, usize>,
    /// Every rule category the report declares (the rules that ran, with
    /// items or none).
    pub categories: std::collections::BTreeSet<String>,
}

/// Parse a KLayout report database: count each `<item>` under its
/// `<category>`, adding its `<multiplicity>` (1 when absent).
pub fn parse_lyrdb(text: &str) -> Result<Lyrdb> {
    let mut rd = Reader::from_str(text);
    let mut path: Vec<String> = Vec::new();
    let mut out = Lyrdb::default();
    let mut saw_root = false;
    let mut saw_items = false;
    // state of the item being read
    let mut item_cat: Option<String> = None;
    let mut item_mult: Option<usize> = None;
    let mut buf_text = String::new();
    loop {
        match rd.read_event().context("XML error")? {
            Event::Start(e) => {
                let name = String::from_utf8_lossy(e.name().as_ref()).to_string();
                if name == "report-database" {
                    saw_root = true;
                }
                if name == "items" && path.last().map(|s| s.as_str()) == Some("report-database") {
                    saw_items = true;
                }
                if name == "item" && path.last().map(|s| s.as_str()) == Some("items") {
                    item_cat = None;
                    item_mult = None;
                }
                path.push(name);
                buf_text.clear();
            }
            Event::Empty(e) => {
                let name = String::from_utf8_lossy(e.name().as_ref()).to_string();
                if name == "items" && path.last().map(|s| s.as_str()) == Some("report-database") {
                    saw_items = true;
                }
                if name == "item" && path.last().map(|s| s.as_str()) == Some("items") {
                    bail!("an <item/> with no category");
                }
            }
            Event::Text(t) => {
                buf_text.push_str(&t.unescape().context("XML text")?);
            }
            Event::CData(t) => {
                buf_text.push_str(&String::from_utf8_lossy(&t));
            }
            Event::End(e) => {
                let name = String::from_utf8_lossy(e.name().as_ref()).to_string();
                let n = path.len();
                let in_item = n >= 2 && path[n - 2] == "item" && n >= 3 && path[n - 3] == "items";
                if in_item && name == "category" {
                    item_cat = Some(unquote(buf_text.trim()));
                } else if in_item && name == "multiplicity" {
                    let m: usize = buf_text
                        .trim()
                        .parse()
                        .with_context(|| format!("bad <multiplicity> {:?}", buf_text.trim()))?;
                    item_mult = Some(m);
                } else if name == "name" && n == 4 && path[1] == "categories" && path[2] == "category" {
                    out.categories.insert(buf_text.trim().to_string());
                } else if name == "top-cell" && n == 2 {
                    out.top_cell = Some(buf_text.trim().to_string());
                } else if name == "item" && n >= 2 && path[n - 2] == "items" {
                    let cat = item_cat
                        .take()
                        .ok_or_else(|| anyhow::anyhow!("an <item> with no <category>"))?;
                    *out.by_rule.entry(cat).or_insert(0) += item_mult.take().unwrap_or(1);
                }
                path.pop();
                buf_text.clear();
            }
            Event::Eof => break,
            _ => {}
        }
    }
    if !saw_root {
        bail!("not a KLayout report database (no <report-database>)");
    }
    if !path.is_empty() {
        bail!("truncated report: <{}> not closed", path.join("><"));
    }
    if !saw_items {
        bail!("report has no <items> section (incomplete run?)");
    }
    Ok(out)
}

/// Category references in items are quoted (`'difftap.3'`), nested ones
/// joined by dots (`'a'.'b'`).
fn unquote(s: &str) -> String {
    s.split("'.'")
        .map(|p| p.trim_matches('\''))
        .collect::<Vec<_>>()
        .join(".")
}

#[cfg(test)]
mod tests {
    use super::*;

    const TWO: &str = r#"<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <description>SKY130 DRC runset</description>
 <top-cell>t</top-cell>
 <categories><category><name>difftap.3</name><categories/></category></categories>
 <cells><cell><name>t</name></cell></cells>
 <items>
  <item><tags/><category>'difftap.3'</category><cell>t</cell><visited>false</visited><multiplicity>1</multiplicity><values><value>edge-pair: (0,0;1,1)/(2,2;3,3)</value></values></item>
  <item><tags/><category>'difftap.3'</category><cell>t</cell><visited>false</visited><multiplicity>3</multiplicity><values/></item>
  <item><tags/><category>'m1.2'</category><cell>t</cell><visited>false</visited><values/></item>
 </items>
</report-database>
"#;

    #[test]
    fn counts_items_with_multiplicity() {
        let r = parse_lyrdb(TWO).unwrap();
        assert_eq!(r.categories.iter().collect::<Vec<_>>(), ["difftap.3"]);
        assert_eq!(r.top_cell.as_deref(), Some("t"));
        assert_eq!(r.by_rule.get("difftap.3"), Some(&4));
        assert_eq!(r.by_rule.get("m1.2"), Some(&1));
        assert_eq!(r.by_rule.values().sum::<usize>(), 5);
    }

    #[test]
    fn clean_report_is_zero_and_broken_report_is_error() {
        let clean = "<report-database><top-cell>t</top-cell><items>\n</items></report-database>";
        assert!(parse_lyrdb(clean).unwrap().by_rule.is_empty());
        let clean2 = "<report-database><top-cell>t</top-cell><items/></report-database>";
        assert!(parse_lyrdb(clean2).unwrap().by_rule.is_empty());
        // truncated, no items section, not a report, no category
        assert!(parse_lyrdb(&TWO[..TWO.len() / 2]).is_err());
        assert!(parse_lyrdb("<report-database><top-cell>t</top-cell></report-database>").is_err());
        assert!(parse_lyrdb("<html></html>").is_err());
        assert!(parse_lyrdb("").is_err());
        assert!(parse_lyrdb(
            "<report-database><items><item><cell>t</cell></item></items></report-database>"
        )
        .is_err());
    }

    /// The floating-metal rules are read from the deck's `if FLOATING_MET`
    /// blocks alone; the kit's deck has one per metal, met1 to met5.
    #[test]
    fn floating_metal_rules_are_the_decks() {
        let deck = "m1.width(0.14).output(\"m1.1\", \"m1.1 : width\")\nif FLOATING_MET\n  # m9.not_interacting(v).output(\"m9.x\", \"commented\")\n  m1.not_interacting(via).output(\"m1.x\", \"floating met1\")\nend\nm2.space(0.14).output(\"m2.2\", \"m2.2\")\nif FLOATING_MET\n  m2.not_interacting(via).output(\"m2.x\", \"floating met2\")\nend\n";
        assert_eq!(floating_met_rules(deck), ["m1.x", "m2.x"]);
        assert!(floating_met_rules("m1.width(0.14).output(\"m1.1\", \"w\")\n").is_empty());
        let k = kit::Kit::locate().unwrap_or_else(|e| panic!("{e}"));
        let text = std::fs::read_to_string(k.klayout_drc_deck()).unwrap();
        assert_eq!(floating_met_rules(&text), ["m1.x", "m2.x", "m3.x", "m4.x", "m5.x"]);
    }

    /// A run's leftovers in a folder: the log and the report as given.
    fn leftovers(name: &str, log: Option<&str>, report: Option<&str>, status: Option<i32>, signal: Option<i32>) -> (Ran, std::path::PathBuf) {
        let d = std::env::temp_dir().join(format!("signoff-kl-{name}-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&d);
        std::fs::create_dir_all(&d).unwrap();
        let (l, r) = (d.join("klayout.log"), d.join("t.lyrdb"));
        if let Some(t) = log {
            std::fs::write(&l, t).unwrap();
        }
        if let Some(t) = report {
            std::fs::write(&r, t).unwrap();
        }
        (Ran { status, signal, log: l, seconds: 0.0 }, r)
    }

    const LOG: &str = "FEOL section\nBEOL section\nOFFGRID-ANGLES section\n";

    /// Each way a KLayout run can leave a gate undecided fails, naming it;
    /// the whole run passes with its count.
    #[test]
    fn a_garbled_or_crashed_run_fails_naming_why() {
        let (ran, r) = leftovers("good", Some(LOG), Some(TWO), Some(0), None);
        assert_eq!(judge_run(&ran, &r, "t", &[]).unwrap().by_rule.values().sum::<usize>(), 5);
        assert_eq!(judge_run(&ran, &r, "t", &["difftap.3".into()]).unwrap().by_rule.values().sum::<usize>(), 5);
        // a rule that must have run and is not among the categories
        let e = format!("{:#}", judge_run(&ran, &r, "t", &["difftap.3".into(), "m1.x".into(), "m2.x".into()]).unwrap_err());
        assert!(e.contains("has no category m1.x, m2.x"), "{e}");
        for (name, log, report, status, signal, top, why) in [
            ("crash", Some(LOG), Some(TWO), None, Some(11), "t", "crashed (killed by signal 11)"),
            ("exit1", Some(LOG), Some(TWO), Some(1), None, "t", "exited with Some(1)"),
            ("noreport", Some(LOG), None, Some(0), None, "t", "wrote no report"),
            ("nolog", None, Some(TWO), Some(0), None, "t", "reading KLayout's log"),
            ("nobeol", Some("FEOL section\nOFFGRID-ANGLES section\n"), Some(TWO), Some(0), None, "t", "lacks \"BEOL section\""),
            ("nosection", Some("Running DRC\n"), Some(TWO), Some(0), None, "t", "lacks \"FEOL section\""),
            ("othertop", Some(LOG), Some(TWO), Some(0), None, "u", "is for top cell Some(\"t\"), not u"),
            ("truncated", Some(LOG), Some(&TWO[..TWO.len() / 2]), Some(0), None, "t", "parsing"),
            ("empty", Some(LOG), Some(""), Some(0), None, "t", "parsing"),
        ] {
            let (ran, r) = leftovers(name, log, report, status, signal);
            let e = format!("{:#}", judge_run(&ran, &r, top, &[]).unwrap_err());
            assert!(e.contains(why), "{name}: {e}");
            std::fs::remove_dir_all(r.parent().unwrap()).ok();
        }
    }
}
