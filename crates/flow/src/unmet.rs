//! The one list of binding figures not yet met. A planned block (no circuit)
//! lists every binding row; a block at stage schematic lists every binding
//! row too (none is met until it is met after extraction), with its best and
//! worst pre-layout figure; a gated block lists each binding row that fails
//! at any corner before or after layout, or was never measured.

use crate::{cell_dir, read_report, repo_root};
use anyhow::Result;
use checker::eng;
use spec::{Kind, Sense, SpecTable, Stage};

#[derive(Debug, Clone)]
pub struct Unmet {
    pub block: String,
    pub row: String,
    pub limit: String,
    pub best: String,
    pub worst: String,
}

pub fn tables() -> Result<Vec<SpecTable>> {
    let mut v = Vec::new();
    let mut paths: Vec<_> = std::fs::read_dir(repo_root().join("specs"))?
        .filter_map(|e| e.ok().map(|e| e.path()))
        .filter(|p| p.extension().map(|x| x == "toml").unwrap_or(false))
        .collect();
    paths.sort();
    for p in paths {
        v.push(SpecTable::load(&p)?);
    }
    Ok(v)
}

pub fn list() -> Result<Vec<Unmet>> {
    let mut out = Vec::new();
    for t in tables()? {
        let dir = cell_dir(&t.block.name);
        let reports: Vec<_> = ["pre", "post"].iter().filter_map(|w| read_report(&dir, w)).collect();
        out.extend(of_block(&t, &reports));
    }
    Ok(out)
}

/// The unmet binding rows of one block, from its pre- and post-layout
/// reports (both are needed: a block not measured both ways is unmet).
pub fn of_block(t: &SpecTable, reports: &[checker::Report]) -> Vec<Unmet> {
    let mut out = Vec::new();
    for row in t.rows.iter().filter(|r| r.kind == Kind::Binding) {
        let s = if row.sense == Sense::Min { ">=" } else { "<=" };
        let limit = format!("{s} {}", eng(row.limit, &row.unit));
        if t.block.stage == Stage::Planned {
            out.push(Unmet { block: t.block.name.clone(), row: row.id.clone(), limit, best: "no circuit yet".into(), worst: "-".into() });
            continue;
        }
        let grades: Vec<_> = reports.iter().flat_map(|r| r.grades.iter().filter(|g| g.row == row.id)).collect();
        let missing = reports.len() < 2 || grades.is_empty();
        let failed = grades.iter().any(|g| !g.pass);
        let schematic_only = t.block.stage == Stage::Schematic;
        if !(missing || failed || schematic_only) {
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
        out.push(Unmet { block: t.block.name.clone(), row: row.id.clone(), limit, best: pick(true), worst: pick(false) });
    }
    out
}

pub fn render(list: &[Unmet]) -> String {
    let mut o = format!("unmet binding figures: {}\n", list.len());
    if !list.is_empty() {
        o.push_str("| block | row | limit | best measured | worst measured |\n|---|---|---|---|---|\n");
        for u in list {
            o.push_str(&format!("| {} | {} | {} | {} | {} |\n", u.block, u.row, u.limit, u.best, u.worst));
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
    fn a_planned_block_lists_every_binding_row() {
        let mut t = crate::load_table("lab1_ota").unwrap();
        t.block.stage = Stage::Planned;
        let l = of_block(&t, &[]);
        let binding = t.rows.iter().filter(|r| r.kind == Kind::Binding).count();
        assert_eq!(l.len(), binding);
        assert!(l.iter().all(|u| u.best == "no circuit yet"));
    }
}
