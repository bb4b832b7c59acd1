//! The one list of binding figures not yet met. A planned block (no circuit)
//! lists every binding row; a gated block lists each binding row that fails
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
            if !(missing || failed) {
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
                format!("{} ({})", eng(b.0, &row.unit), b.1)
            };
            out.push(Unmet { block: t.block.name.clone(), row: row.id.clone(), limit, best: pick(true), worst: pick(false) });
        }
    }
    Ok(out)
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
