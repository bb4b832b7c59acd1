//! The one list of what the requirements ask for and is not yet there: every
//! binding figure not yet met and every row, cell, view and fault not yet
//! built. It is empty only when every requirement is met; no release is cut while
//! it holds anything (`um release-check`).
//!
//! Rows: a planned block (no circuit) lists every row of its table, of any
//! kind, as not built, and any block every pending row (of any kind); a
//! block at stage schematic lists every binding row
//! (none is met until it is met after extraction) with its best and worst
//! pre-layout figure; a gated block lists each binding row that fails at any
//! corner before or after layout, or was never measured. A row declared out
//! of reach (analysis and three recorded attempts) stays, with its record.
//!
//! Items (`[[items]]` of each table): an item leaves the list only when the
//! test its `proof` names has passed in this build (`spec::proof`).

use crate::{cell_dir, read_report, repo_root};
use anyhow::Result;
use checker::eng;
use spec::{Kind, Sense, SpecRow, SpecTable, Stage};
use std::path::Path;

#[derive(Debug, Clone, PartialEq)]
pub struct Unmet {
    pub block: String,
    /// `row` (a spec row) or the item's kind (cell, view, fault, ...)
    pub what: String,
    /// the row's or the item's id
    pub row: String,
    pub limit: String,
    pub best: String,
    pub worst: String,
}

impl Unmet {
    pub fn is_row(&self) -> bool {
        self.what == "row"
    }
}

/// Every block's table (specs/*.toml but the checklist), by file name.
pub fn tables() -> Result<Vec<SpecTable>> {
    spec::tables_in(&repo_root().join("specs"))
}

pub fn list() -> Result<Vec<Unmet>> {
    let root = repo_root();
    let mut out = Vec::new();
    for t in tables()? {
        let dir = cell_dir(&t.block.name);
        let reports = reports_in(&dir)?;
        out.extend(of_block(&t, &reports));
        out.extend(items_of(&t, &root));
    }
    Ok(out)
}

/// A block's pre- and post-layout reports as far as they exist; a garbled
/// one is an error naming its file (never a block "not measured").
pub fn reports_in(dir: &Path) -> Result<Vec<checker::Report>> {
    let mut reports = vec![];
    for w in ["pre", "post"] {
        reports.extend(read_report(dir, w)?);
    }
    Ok(reports)
}

fn limit_text(t: &SpecTable, row: &SpecRow) -> String {
    let s = if row.sense == Sense::Min { ">=" } else { "<=" };
    let mut l = format!("{s} {}", eng(row.limit, &row.unit));
    if row.kind != Kind::Binding {
        l.push_str(&format!(" ({})", row.kind.name()));
    }
    if let Some(sw) = row.sweep.as_ref().and_then(|n| t.sweeps.get(n).map(|s| (n, s))) {
        l.push_str(&format!(" at each of {} {} settings", sw.1.values().len(), sw.0));
    }
    l
}

/// The unmet rows of one block, from its pre- and post-layout reports (both
/// are needed: a block not measured both ways is unmet).
pub fn of_block(t: &SpecTable, reports: &[checker::Report]) -> Vec<Unmet> {
    let mut out = Vec::new();
    let unmet = |row: &SpecRow, best: String, worst: String| Unmet { block: t.block.name.clone(), what: "row".into(), row: row.id.clone(), limit: limit_text(t, row), best, worst };
    if t.block.stage == Stage::Planned {
        for row in &t.rows {
            out.push(unmet(row, "not built".into(), "-".into()));
        }
        return out;
    }
    // a pending row of any kind is not built yet (a compared row too: its
    // bench is a later part's)
    for row in t.rows.iter().filter(|r| r.kind == Kind::Binding || !r.built()) {
        if let Some(why) = &row.pending {
            out.push(unmet(row, format!("not built: {why}"), "-".into()));
            continue;
        }
        let grades: Vec<_> = reports.iter().flat_map(|r| r.grades.iter().filter(|g| g.row == row.id)).collect();
        let missing = reports.len() < 2 || grades.is_empty();
        let failed = grades.iter().any(|g| !g.pass);
        let schematic_only = t.block.stage == Stage::Schematic;
        if !(missing || failed || schematic_only || row.out_of_reach.is_some()) {
            continue;
        }
        let vals: Vec<(f64, &str)> = grades.iter().filter_map(|g| g.value.map(|v| (v, g.corner.as_str()))).collect();
        let pick = |best: bool| -> String {
            let mut it = vals.iter();
            let Some(first) = it.next() else { return "not measured (run make)".into() };
            let mut b = *first;
            for &(v, c) in it {
                let worse = row.worst(v, b.0) == v;
                if worse != best {
                    b = (v, c);
                }
            }
            let tag = if schematic_only { ", pre-layout; no layout yet" } else { "" };
            format!("{} ({}{tag})", eng(b.0, &row.unit), b.1)
        };
        let mut best = pick(true);
        if let Some(why) = &row.out_of_reach {
            let rec: Vec<String> = row.attempts.iter().map(|a| format!("{}: {} -> {}", a.date, a.what, eng(a.figure, &row.unit))).collect();
            best = format!("{best}; out of reach after {} attempts ({}); analysis: {why}", row.attempts.len(), rec.join("; "));
        }
        out.push(unmet(row, best, pick(false)));
    }
    out
}

/// The block's items not yet proved in this build.
pub fn items_of(t: &SpecTable, root: &Path) -> Vec<Unmet> {
    let mut out = Vec::new();
    for it in &t.items {
        let state = match it.proof_test() {
            None => "not built".to_string(),
            Some((_, test)) if spec::proof::proved_by(root, &t.block.name, &it.id).as_deref() == Some(test) => continue,
            Some(_) if !it.faults.is_empty() => format!("not proved in this build: run make test ({}; tests/faults/manifest.toml: {})", it.proof.as_deref().unwrap_or_default(), it.faults.join(", ")),
            Some(_) => format!("not proved in this build: run make test ({})", it.proof.as_deref().unwrap_or_default()),
        };
        out.push(Unmet { block: t.block.name.clone(), what: it.kind.name().into(), row: it.id.clone(), limit: it.desc.clone(), best: state, worst: "-".into() });
    }
    out
}

pub fn render(list: &[Unmet]) -> String {
    let rows = list.iter().filter(|u| u.is_row()).count();
    let mut o = format!("unmet: {} ({} rows, {} items)\n", list.len(), rows, list.len() - rows);
    let mut blocks: Vec<&str> = list.iter().map(|u| u.block.as_str()).collect();
    blocks.dedup();
    for b in &blocks {
        let r = list.iter().filter(|u| u.block == *b && u.is_row()).count();
        let i = list.iter().filter(|u| u.block == *b && !u.is_row()).count();
        o.push_str(&format!("  {b}: {r} rows, {i} items\n"));
    }
    if !list.is_empty() {
        o.push_str("| block | kind | row or item | limit or what | best measured | worst measured |\n|---|---|---|---|---|---|\n");
        for u in list {
            o.push_str(&format!("| {} | {} | {} | {} | {} | {} |\n", u.block, u.what, u.row, u.limit, u.best, u.worst));
        }
    }
    o
}

#[cfg(test)]
mod tests {
    use super::*;

    fn report(gain_tt: f64, gain_ss: f64) -> checker::Report {
        let t = crate::load_table("ota5t").unwrap();
        let row = t.row("dc_gain").unwrap();
        checker::Report {
            block: "ota5t".into(),
            netlist: "x".into(),
            rejected: None,
            notes: vec![],
            grades: vec![row.grade("tt", Some(gain_tt)), row.grade("ss", Some(gain_ss))],
            checks: vec![],
            measured: None,
        }
    }

    fn report_of(row_id: &str, figures: &[(&str, f64)]) -> checker::Report {
        let t = crate::load_table("ota5t").unwrap();
        let row = t.row(row_id).unwrap();
        checker::Report { block: "ota5t".into(), netlist: "x".into(), rejected: None, notes: vec![], grades: figures.iter().map(|(c, v)| row.grade(c, Some(*v))).collect(), checks: vec![], measured: None }
    }

    /// The best and worst columns of a min, a max and a magnitude row, the
    /// figures given in both orders: min and max swapped, or a fold that
    /// keeps its first figure, fails one of them.
    #[test]
    fn best_and_worst_in_both_orders_for_each_kind_of_row() {
        let t = crate::load_table("ota5t").unwrap();
        for (id, figs, best, worst) in [
            ("dc_gain", [("tt", 41.0), ("ss", 29.0), ("ff", 35.0)], "41.00 dB (tt)", "29.00 dB (ss)"),
            ("idd", [("tt", 50e-6), ("ss", 40e-6), ("ff", 70e-6)], "ss", "ff"),
            ("offset_sys", [("tt", 1e-3), ("ss", -4e-3), ("ff", -0.5e-3)], "ff", "ss"),
        ] {
            let mut rev = figs;
            rev.reverse();
            for f in [figs, rev] {
                let l = of_block(&t, &[report_of(id, &f), report_of(id, &f)]);
                let u = l.iter().find(|u| u.row == id).unwrap_or_else(|| panic!("{id} misses at one corner: listed"));
                assert!(u.best == best || u.best.ends_with(&format!("({best})")), "{id} {f:?}: best {}", u.best);
                assert!(u.worst == worst || u.worst.ends_with(&format!("({worst})")), "{id} {f:?}: worst {}", u.worst);
            }
        }
    }

    #[test]
    fn a_gated_row_is_unmet_when_any_corner_misses() {
        let t = crate::load_table("ota5t").unwrap();
        assert_eq!(t.block.stage, Stage::Gated);
        let ok = of_block(&t, &[report(40.0, 35.0), report(40.0, 34.0)]);
        assert!(!ok.iter().any(|u| u.row == "dc_gain"), "met everywhere: not listed");
        let miss = of_block(&t, &[report(40.0, 29.0), report(41.0, 35.0)]);
        let u = miss.iter().find(|u| u.row == "dc_gain").expect("a miss at ss pre-layout is listed");
        assert_eq!(u.best, "41.00 dB (tt)");
        assert_eq!(u.worst, "29.00 dB (ss)");
        // rows never graded (here every row but dc_gain) are unmet too
        assert!(miss.iter().any(|u| u.row == "gbw" && u.best.starts_with("not measured")));
        // one report alone is not enough
        assert!(of_block(&t, &[report(40.0, 35.0)]).iter().any(|u| u.row == "dc_gain"));
    }

    #[test]
    fn a_schematic_block_lists_every_binding_row_with_its_best_figure() {
        let mut t = crate::load_table("ota5t").unwrap();
        t.block.stage = Stage::Schematic;
        let l = of_block(&t, &[report(40.0, 35.0)]);
        let binding = t.rows.iter().filter(|r| r.kind == Kind::Binding).count();
        assert_eq!(l.len(), binding, "met before layout is not met");
        let u = l.iter().find(|u| u.row == "dc_gain").unwrap();
        assert_eq!(u.best, "40.00 dB (tt, pre-layout; no layout yet)");
    }

    #[test]
    fn a_planned_table_lists_all_its_rows_and_items() {
        let mut planned = 0;
        for t in tables().unwrap().into_iter().filter(|t| t.block.stage == Stage::Planned) {
            planned += 1;
            let l = of_block(&t, &[]);
            assert_eq!(l.iter().map(|u| u.row.as_str()).collect::<Vec<_>>(), t.rows.iter().map(|r| r.id.as_str()).collect::<Vec<_>>(), "{}", t.block.name);
            assert!(l.iter().all(|u| u.best == "not built" && u.is_row()));
            // a planned block's items are not built (none names a proof yet)
            let root = std::env::temp_dir().join("um_unmet_planned_items");
            let it = items_of(&t, &root);
            assert_eq!(it.len(), t.items.len(), "{}", t.block.name);
        }
        assert_eq!(planned, 2, "lab 4 and the filter tile");
    }

    /// A pending row (its bench a later part's) stands in the list as not
    /// built, whatever the reports hold, and is never graded.
    #[test]
    fn a_pending_row_stands_as_not_built() {
        // lab 2's noise rows, made pending again (as they stood before
        // part 2 wrote their bench)
        let mut t = crate::load_table("lab2_biquads").unwrap();
        assert!(t.rows.iter().all(|r| r.built()), "lab 2's rows are all built");
        for r in t.rows.iter_mut().filter(|r| r.bench == "noise") {
            r.pending = Some("lab 2 part 2 (the noise bench)".into());
        }
        t.checks.retain(|c| !c.a.starts_with("noise.") && !c.b.starts_with("noise."));
        t.block.shown.retain(|s| !s.figure.starts_with("noise."));
        let pending: Vec<&str> = t.rows.iter().filter(|r| !r.built()).map(|r| r.id.as_str()).collect();
        assert_eq!(pending, ["ntf_ra2", "ntf_op", "noise_share"]);
        let l = of_block(&t, &[run_at_limits(&t, None), run_at_limits(&t, None)]);
        for id in &pending {
            let u = l.iter().find(|u| u.row == *id).unwrap_or_else(|| panic!("{id} not listed"));
            assert!(u.best.starts_with("not built: lab 2 part 2"), "{}", u.best);
        }
        assert!(!t.corner_benches().contains("noise") && !t.mc_benches().contains("noise"));
        // a compared row pending (lab 3's IIP3 rows, part 2's) is listed too
        let t3 = crate::load_table("lab3_cap_array").unwrap();
        let l3 = of_block(&t3, &[run_at_limits(&t3, None), run_at_limits(&t3, None)]);
        for r in t3.rows.iter().filter(|r| !r.built()) {
            assert_eq!(r.kind, Kind::Compared, "{}", r.id);
            let u = l3.iter().find(|u| u.row == r.id).unwrap_or_else(|| panic!("{} not listed", r.id));
            assert!(u.best.starts_with("not built: lab 3's part 2"), "{}", u.best);
        }
        assert!(!l3.iter().any(|u| t3.row(&u.row).is_some_and(|r| r.kind != Kind::Binding && r.built())), "only pending rows of another kind");
    }

    /// A report of one run that meets every binding row at every corner
    /// (each figure at its limit) but `miss`, a (row, corner) just past it.
    fn run_at_limits(t: &SpecTable, miss: Option<(&str, &str)>) -> checker::Report {
        let mut grades = vec![];
        for row in &t.rows {
            let corners: Vec<String> = match row.over {
                spec::Over::Corners => t.corners.iter().map(|c| c.name.clone()).collect(),
                spec::Over::MonteCarlo => vec![checker::MC_CORNER.to_string()],
            };
            for c in corners {
                let eps = row.limit.abs().max(1e-30) * 1e-6;
                let past = if row.sense == Sense::Min { row.limit - eps } else { row.limit + eps };
                let v = if miss == Some((row.id.as_str(), c.as_str())) { past } else { row.limit };
                grades.push(row.grade(&c, Some(v)));
            }
        }
        checker::Report { block: t.block.name.clone(), netlist: "x".into(), rejected: None, notes: vec![], grades, checks: vec![], measured: None }
    }

    /// One binding row just past its limit at one corner (or in the Monte
    /// Carlo), before or after layout, with every other at its limit: the
    /// list holds that row alone, for each side (min and max rows).
    #[test]
    fn a_gated_block_lists_only_the_row_that_misses_at_one_corner() {
        let t = crate::load_table("lab1_ota").unwrap();
        assert_eq!(t.block.stage, Stage::Gated);
        assert!(of_block(&t, &[run_at_limits(&t, None), run_at_limits(&t, None)]).is_empty());
        let mut sides = (0, 0);
        for row in t.rows.iter().filter(|r| r.kind == Kind::Binding) {
            let corners: Vec<String> = match row.over {
                spec::Over::Corners => t.corners.iter().map(|c| c.name.clone()).collect(),
                spec::Over::MonteCarlo => vec![checker::MC_CORNER.to_string()],
            };
            for c in &corners {
                for post in [false, true] {
                    let bad = run_at_limits(&t, Some((&row.id, c)));
                    let good = run_at_limits(&t, None);
                    let runs = if post { [good, bad] } else { [bad, good] };
                    let l = of_block(&t, &runs);
                    assert_eq!(l.iter().map(|u| u.row.as_str()).collect::<Vec<_>>(), [row.id.as_str()], "{} at {c} (post {post})", row.id);
                    assert!(l[0].worst.ends_with(&format!("({c})")), "the worst figure names the corner: {}", l[0].worst);
                }
            }
            if row.sense == Sense::Min { sides.0 += 1 } else { sides.1 += 1 }
        }
        assert!(sides.0 > 0 && sides.1 > 0);
        // a stretch row past its limit lists nothing
        let st = t.rows.iter().find(|r| r.kind == Kind::Stretch).unwrap();
        let c = &t.corners[0].name;
        assert!(of_block(&t, &[run_at_limits(&t, Some((&st.id, c))), run_at_limits(&t, None)]).is_empty());
    }

    /// An item leaves the list only when the test its proof names passed:
    /// no stamp, a stamp of another test, or a test begun and not passed
    /// (it failed) all leave it listed.
    #[test]
    fn an_item_leaves_the_list_only_when_its_proof_passed() {
        let t = crate::load_table("lab1_ota").unwrap();
        let it = t.items.iter().find(|i| i.proof.is_some()).unwrap().clone();
        let test = it.proof_test().unwrap().1.to_string();
        let root = std::env::temp_dir().join(format!("um_unmet_items_{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&root);
        let listed = |root: &std::path::Path| items_of(&t, root).iter().any(|u| u.row == it.id);
        assert!(listed(&root), "no stamp: listed");
        spec::proof::Proof::begin_in(&root, "lab1_ota", "another_test", &[&it.id]).passed();
        assert!(listed(&root), "proved by another test: listed");
        spec::proof::Proof::begin_in(&root, "lab1_ota", &test, &[&it.id]).passed();
        assert!(!listed(&root), "proved by its own test: off the list");
        let p = spec::proof::Proof::begin_in(&root, "lab1_ota", &test, &[&it.id]);
        assert!(listed(&root), "begun again and not passed (a failing test): back on the list");
        drop(p);
        assert!(listed(&root));
        // an item without a proof is not built, whatever stamp lies about
        // (lab 1's items all name one now: take one's away on a copy)
        let mut bare = t.clone();
        bare.items[0].proof = None;
        let nb = bare.items[0].clone();
        spec::proof::Proof::begin_in(&root, "lab1_ota", "any", &[&nb.id]).passed();
        assert!(items_of(&bare, &root).iter().any(|u| u.row == nb.id && u.best == "not built"));
        let _ = std::fs::remove_dir_all(&root);
    }

    /// A binding row declared out of reach stays listed, met or not, with
    /// its best figure and the record of its attempts; fewer than three
    /// attempts are refused by the table's rules.
    #[test]
    fn an_out_of_reach_row_stays_with_its_record() {
        let mut t = crate::load_table("lab1_ota").unwrap();
        let r = t.rows.iter_mut().find(|r| r.id == "pm").unwrap();
        r.out_of_reach = Some("a two-stage Miller OTA at this current cannot".into());
        r.attempts = (1..=2).map(|k| spec::Attempt { date: format!("2026-12-0{k}"), what: format!("try {k}"), figure: 58.0 + k as f64 }).collect();
        assert!(t.validate().is_err(), "two attempts are not enough");
        t.rows.iter_mut().find(|r| r.id == "pm").unwrap().attempts.push(spec::Attempt { date: "2026-12-03".into(), what: "try 3".into(), figure: 59.5 });
        t.validate().unwrap();
        let l = of_block(&t, &[run_at_limits(&t, None), run_at_limits(&t, None)]);
        assert_eq!(l.len(), 1);
        assert!(l[0].best.contains("out of reach after 3 attempts") && l[0].best.contains("try 3 -> 59.50 deg"), "{}", l[0].best);
    }

    #[test]
    fn release_check_refuses_while_anything_is_listed() {
        let one = vec![Unmet { block: "b".into(), what: "view".into(), row: "symbol".into(), limit: "x".into(), best: "not built".into(), worst: "-".into() }];
        assert!(render(&one).starts_with("unmet: 1 (0 rows, 1 items)"));
        assert!(render(&[]).starts_with("unmet: 0 (0 rows, 0 items)"));
    }
}
