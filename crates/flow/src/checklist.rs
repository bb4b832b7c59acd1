//! The checklist that ties the requirements to the tables
//! (specs/requirements.toml): each requirement quoted by its line, with the
//! rows, items, checks, values, tests or files that answer it. `problems`
//! holds it against the requirements' text, the tables and the unmet list;
//! an empty answer is a requirement left out.

use crate::unmet::Unmet;
use anyhow::{Context as _, Result};
use serde::Deserialize;
use spec::{Kind, SpecTable, Stage};
use std::collections::BTreeMap;
use std::path::Path;

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Checklist {
    #[serde(default)]
    pub req: Vec<Req>,
    #[serde(default)]
    pub context: Vec<Context>,
}

/// A requirement and what answers it.
#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Req {
    pub line: usize,
    pub quote: String,
    #[serde(default)]
    pub answer: Vec<String>,
    /// the requirements' figure for an answer that carries one
    #[serde(default)]
    pub figures: BTreeMap<String, Figure>,
    /// the kind every row among the answers must be
    #[serde(default)]
    pub kind: Option<Kind>,
    /// why (a part of) the requirement does not apply
    #[serde(default)]
    pub na: Option<String>,
}

/// Words of the requirements that ask for nothing by themselves.
#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Context {
    pub line: usize,
    pub quote: String,
    pub why: String,
}

#[derive(Debug, Clone, Copy, PartialEq, Deserialize)]
#[serde(untagged)]
pub enum Figure {
    One(f64),
    /// a sweep: from, to, step
    Sweep([f64; 3]),
}

impl Checklist {
    pub fn load(path: &Path) -> Result<Checklist> {
        let t = std::fs::read_to_string(path).with_context(|| format!("cannot read {}", path.display()))?;
        toml::from_str(&t).with_context(|| format!("{} is malformed", path.display()))
    }
}

/// What an answer names, once found.
enum Found<'a> {
    Row(&'a SpecTable, &'a spec::SpecRow),
    Item(&'a SpecTable, &'a spec::Item),
    Value(Figure),
    Other,
}

fn same(a: f64, b: f64) -> bool {
    (a - b).abs() <= 1e-12 * a.abs().max(b.abs()).max(1e-30)
}

fn resolve<'a>(a: &str, tables: &'a [SpecTable], root: &Path) -> std::result::Result<Found<'a>, String> {
    if let Some(t) = a.strip_prefix("test:") {
        let (f, func) = t.split_once("::").ok_or(format!("`{a}`: write test:<file>::<fn>"))?;
        let text = std::fs::read_to_string(root.join(f)).map_err(|_| format!("`{a}`: no file {f}"))?;
        return if text.contains(&format!("fn {func}(")) { Ok(Found::Other) } else { Err(format!("`{a}`: {f} has no fn {func}")) };
    }
    if let Some(f) = a.strip_prefix("file:") {
        return if root.join(f).exists() { Ok(Found::Other) } else { Err(format!("`{a}`: no such file")) };
    }
    if let Some(target) = a.strip_prefix("make:") {
        let mk = std::fs::read_to_string(root.join("Makefile")).unwrap_or_default();
        return if mk.lines().any(|l| l.starts_with(&format!("{target}:"))) { Ok(Found::Other) } else { Err(format!("`{a}`: the Makefile has no target {target}")) };
    }
    let (block, rest) = a.split_once('.').ok_or(format!("`{a}`: write <block>.<id>"))?;
    let t = tables.iter().find(|t| t.block.name == block).ok_or(format!("`{a}`: no table {block}"))?;
    let parts: Vec<&str> = rest.split('.').collect();
    let value = |v: Option<f64>| v.map(|x| Found::Value(Figure::One(x))).ok_or(format!("`{a}`: not in specs/{block}.toml"));
    match parts.as_slice() {
        ["params", n] => value(t.params.get(*n).map(|p| p.value(false))),
        ["conditions", n] => value(match *n {
            "mc_runs" => Some(t.conditions.mc_runs as f64),
            "mc_runs_full" => Some(t.conditions.mc_runs_full as f64),
            "mc_seed" => Some(t.conditions.mc_seed as f64),
            n => t.conditions.as_params().into_iter().find(|(k, _)| *k == n).map(|(_, v)| v),
        }),
        ["sweeps", n] => t.sweeps.get(*n).map(|s| Found::Value(Figure::Sweep([s.from, s.to, s.step]))).ok_or(format!("`{a}`: no sweep {n}")),
        ["corners", c, "vdd"] => value(t.corner(c).map(|c| c.vdd)),
        [id] => {
            if let Some(r) = t.row(id) {
                Ok(Found::Row(t, r))
            } else if let Some(i) = t.items.iter().find(|i| i.id == *id) {
                Ok(Found::Item(t, i))
            } else if t.checks.iter().any(|c| c.id == *id) {
                Ok(Found::Other)
            } else {
                Err(format!("`{a}`: no row, item or check {id} in specs/{block}.toml"))
            }
        }
        _ => Err(format!("`{a}`: not an answer (see the head of specs/requirements.toml)")),
    }
}

/// Everything wrong with the checklist against the requirements' text, the
/// tables, the unmet list and the repository at `root`.
pub fn problems(cl: &Checklist, required: &str, tables: &[SpecTable], unmet: &[Unmet], root: &Path) -> Vec<String> {
    let lines: Vec<&str> = required.lines().collect();
    let mut out = Vec::new();
    // every quote on its line; every letter and digit of the requirements quoted
    let mut covered: Vec<Vec<bool>> = lines.iter().map(|l| vec![false; l.len()]).collect();
    let quotes = cl.req.iter().map(|r| (r.line, &r.quote)).chain(cl.context.iter().map(|c| (c.line, &c.quote)));
    for (n, q) in quotes {
        let Some(l) = n.checked_sub(1).and_then(|k| lines.get(k)) else {
            out.push(format!("line {n}: the requirements have no such line"));
            continue;
        };
        let hits: Vec<usize> = l.match_indices(q.as_str()).map(|(i, _)| i).collect();
        if hits.is_empty() || q.trim().is_empty() {
            out.push(format!("line {n}: `{q}` is not on that line of the requirements"));
        }
        for i in hits {
            covered[n - 1][i..i + q.len()].iter_mut().for_each(|c| *c = true);
        }
    }
    for (k, l) in lines.iter().enumerate() {
        let left: String = l.char_indices().map(|(i, ch)| if covered[k][i] || !ch.is_alphanumeric() { ' ' } else { ch }).collect();
        let words: Vec<&str> = left.split_whitespace().collect();
        if !words.is_empty() {
            out.push(format!("line {}: `{}` is in no requirement or context: a requirement left out", k + 1, words.join(" ")));
        }
    }
    for r in &cl.req {
        let at = format!("line {}: `{}`", r.line, r.quote);
        if r.answer.is_empty() && r.na.is_none() {
            out.push(format!("{at}: no row, item or answer (and no reason it does not apply)"));
        }
        for k in r.figures.keys() {
            if !r.answer.contains(k) {
                out.push(format!("{at}: a figure for {k}, which is not among its answers"));
            }
        }
        for a in &r.answer {
            let found = match resolve(a, tables, root) {
                Ok(f) => f,
                Err(e) => {
                    out.push(format!("{at}: {e}"));
                    continue;
                }
            };
            let fig = r.figures.get(a).copied();
            match found {
                Found::Row(t, row) => {
                    if let Some(Figure::One(f)) = fig {
                        if !same(row.limit, f) || !row.required.is_some_and(|b| same(b, f)) {
                            out.push(format!("{at}: {}.{} has limit {} and required {:?} where the requirements give {f}", t.block.name, row.id, row.limit, row.required));
                        }
                    } else if fig.is_some() {
                        out.push(format!("{at}: {a} is a row: its figure is one number"));
                    }
                    if let Some(k) = r.kind {
                        if row.kind != k {
                            out.push(format!("{at}: {a} is a {} row, the requirements ask {}", row.kind.name(), k.name()));
                        }
                    }
                    if (t.block.stage == Stage::Planned || !row.built()) && !unmet.iter().any(|u| u.block == t.block.name && u.row == row.id && u.is_row()) {
                        out.push(format!("{at}: {a} is planned but not in make unmet"));
                    }
                }
                Found::Item(t, it) => {
                    if fig.is_some() {
                        out.push(format!("{at}: {a} is an item: it carries no figure"));
                    }
                    if it.proof.is_none() && !unmet.iter().any(|u| u.block == t.block.name && u.row == it.id && !u.is_row()) {
                        out.push(format!("{at}: {a} is not built but not in make unmet"));
                    }
                }
                Found::Value(v) => match (fig, v) {
                    (Some(Figure::One(f)), Figure::One(x)) if !same(f, x) => out.push(format!("{at}: {a} is {x} where the requirements give {f}")),
                    (Some(Figure::Sweep(f)), Figure::Sweep(x)) if !f.iter().zip(&x).all(|(a, b)| same(*a, *b)) => out.push(format!("{at}: {a} is {x:?} where the requirements give {f:?}")),
                    (Some(Figure::One(_)), Figure::Sweep(_)) | (Some(Figure::Sweep(_)), Figure::One(_)) => out.push(format!("{at}: {a}: a sweep's figure is [from, to, step], a value's one number")),
                    _ => {}
                },
                Found::Other => {
                    if fig.is_some() {
                        out.push(format!("{at}: {a} carries no figure"));
                    }
                }
            }
        }
    }
    out
}
