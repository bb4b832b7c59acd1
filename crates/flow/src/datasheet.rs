//! One datasheet per block, written from its spec table and the measured
//! reports only: figures per corner before and after layout with margins,
//! the cross-checks the table names, the hand analysis beside the benches,
//! the milestone decision per row, and the PVT worst case.

use crate::Signoff;
use checker::{eng, Report, MC_CORNER};
use spec::{Kind, Over, Sense, SpecTable, Stage};
use std::fmt::Write as _;

fn cell(r: Option<&Report>, row: &str, corner: &str, unit: &str) -> String {
    let Some(r) = r else { return "-".into() };
    match r.grades.iter().find(|g| g.row == row && g.corner == corner) {
        Some(g) => match (g.value, g.margin) {
            (Some(v), Some(m)) => format!("{} ({}{})", eng(v, unit), if m >= 0.0 { "+" } else { "" }, eng(m, unit)) + if g.pass { "" } else { " FAIL" },
            _ => "n/a".into(),
        },
        None => "-".into(),
    }
}

/// One figure of a block's hand analysis: the row it predicts, at a corner
/// (or `mc`), in the row's unit.
#[derive(Debug, Clone)]
pub struct HandRow {
    pub row: &'static str,
    pub corner: &'static str,
    pub hand: f64,
}

/// The hand analysis of a block, where it has one (its sizing code's).
pub fn hand_rows(block: &str) -> Vec<HandRow> {
    let r = |row, corner, hand| HandRow { row, corner, hand };
    match block {
        "ota5t" => {
            let h = cells::ota5t::Sizing::design().hand_calc();
            vec![
                r("dc_gain", "tt", h.a0_db_tt),
                r("gbw", "tt", h.gbw_tt),
                r("gbw", "ss", h.gbw_ss),
                r("pm", "tt", h.pm_tt_deg),
                r("offset_sys", "ss", h.offset_sys_ss),
                r("idd", "tt", h.idd),
                r("offset_sigma", "mc", h.sigma_total),
            ]
        }
        _ => Vec::new(),
    }
}

/// Simulated against hand: a signed ratio, or a difference for dB and deg.
pub fn against(sim: f64, hand: f64, unit: &str) -> String {
    if unit == "dB" || unit == "deg" {
        format!("{:+.2} {unit}", sim - hand)
    } else {
        format!("{:.2}", sim / hand)
    }
}

/// The PVT sweep's worst case per row (see `crate::pvt`).
pub fn render_pvt(table: &SpecTable, p: &crate::pvt::Pvt) -> String {
    let mut o = String::new();
    let _ = writeln!(o, "\n## Worst case over {} PVT points (pre-layout)\n", p.points.len());
    let _ = writeln!(o, "Processes {}, temperatures {} C, supplies {} V; every corner row's bench at every point.\n", p.processes.join(" "), p.temps.iter().map(|t| format!("{t}")).collect::<Vec<_>>().join(" "), p.vdds.iter().map(|t| format!("{t}")).collect::<Vec<_>>().join(" "));
    let _ = writeln!(o, "| row | kind | limit | worst | at | margin | points failing |\n|---|---|---|---|---|---|---|");
    for row in table.rows.iter().filter(|r| r.over == Over::Corners) {
        let s = if row.sense == Sense::Min { ">=" } else { "<=" };
        let kind = if row.kind == Kind::Binding { "binding" } else { "stretch" };
        match p.worst(row) {
            Some((v, at, failing, measured)) => {
                let g = row.grade(&at, Some(v));
                let _ = writeln!(
                    o,
                    "| {} | {kind} | {s} {} | {} | {at} | {} | {failing} of {measured} |",
                    row.id,
                    eng(row.limit, &row.unit),
                    eng(g.value.unwrap_or(v), &row.unit),
                    g.margin.map(|m| eng(m, &row.unit)).unwrap_or_default()
                );
            }
            None => {
                let _ = writeln!(o, "| {} | {kind} | {s} {} | not measured | | | |", row.id, eng(row.limit, &row.unit));
            }
        }
    }
    if !p.errors.is_empty() {
        let _ = writeln!(o, "\nBench errors over the sweep: {}.", p.errors.len());
    }
    o
}

pub fn render(table: &SpecTable, pre: Option<&Report>, post: Option<&Report>, so: Option<&Signoff>) -> String {
    let mut o = String::new();
    let b = &table.block;
    let c = &table.conditions;
    let laid_out = b.stage == Stage::Gated;
    let _ = writeln!(o, "# {}: {}\n", b.name, b.title);
    let _ = writeln!(o, "Written by `make` from specs/{}.toml and the runs under build/{}/; do not edit by hand.\n", b.name, b.name);
    let _ = writeln!(o, "Conditions: input common mode {} V, load {} per output, bias {}. Ports: {}.\n", c.vcm, eng(c.cload, "F"), eng(c.ibias, "A"), b.ports.join(" "));
    if !b.ports_note.is_empty() {
        let _ = writeln!(o, "{}\n", b.ports_note);
    }
    let corners: Vec<String> = table.corners.iter().map(|k| format!("{} ({} {} C {} V)", k.name, k.process.section(false), k.temp, k.vdd)).collect();
    let _ = writeln!(o, "Corners: {}. Monte Carlo: {} runs, seed {}, local mismatch at the typical corner (a 30-run sigma is good to about +-13 %).\n", corners.join(", "), c.mc_runs, c.mc_seed);
    if laid_out {
        let _ = writeln!(o, "Each cell: figure (margin to the limit; negative is a miss). pre = schematic, post = Magic extraction.\n");
    } else {
        let _ = writeln!(o, "Stage: {:?}. Each cell: figure (margin to the limit; negative is a miss), schematic (pre-layout); no layout yet.\n", b.stage);
    }
    let mut hdr = String::from("| row | kind | limit | brief | bench |");
    let mut sep = String::from("|---|---|---|---|---|");
    for k in &table.corners {
        if laid_out {
            let _ = write!(hdr, " {} pre | {} post |", k.name, k.name);
            sep.push_str("---|---|");
        } else {
            let _ = write!(hdr, " {} |", k.name);
            sep.push_str("---|");
        }
    }
    let _ = writeln!(o, "{hdr}\n{sep}");
    for row in &table.rows {
        let s = if row.sense == Sense::Min { ">=" } else { "<=" };
        let kind = if row.kind == Kind::Binding { "binding" } else { "stretch" };
        let brief = row.brief.map(|v| eng(v, &row.unit)).unwrap_or_else(|| "none".into());
        let id = if row.revised() { format!("{} (revised)", row.id) } else { row.id.clone() };
        let mut line = format!("| {id} | {kind} | {s} {} | {brief} | {} |", eng(row.limit, &row.unit), row.figure());
        let put = |line: &mut String, corner: &str| {
            if laid_out {
                let _ = write!(line, " {} | {} |", cell(pre, &row.id, corner, &row.unit), cell(post, &row.id, corner, &row.unit));
            } else {
                let _ = write!(line, " {} |", cell(pre, &row.id, corner, &row.unit));
            }
        };
        match row.over {
            Over::Corners => {
                for k in &table.corners {
                    put(&mut line, &k.name);
                }
            }
            Over::MonteCarlo => {
                put(&mut line, MC_CORNER);
                for _ in 1..table.corners.len() {
                    line.push_str(if laid_out { " | |" } else { " |" });
                }
            }
        }
        let _ = writeln!(o, "{line}");
    }
    for row in table.rows.iter().filter(|r| r.revised() || (r.brief.is_none() && !r.reason.is_empty())) {
        let _ = writeln!(o, "\n{}: {}", row.id, row.reason);
    }

    // Each figure beside the independent bench or estimate that checks it.
    if !table.checks.is_empty() {
        let _ = writeln!(o, "\n## Cross-checks\n\nEach figure against the same quantity from an independent bench or an op-point estimate: a / b{}.\n", if laid_out { " (pre-layout; post-layout)" } else { "" });
        let mut hdr = String::from("| check | a | b | agree when |");
        let mut sep = String::from("|---|---|---|---|");
        for k in &table.corners {
            let _ = write!(hdr, " {} |", k.name);
            sep.push_str("---|");
        }
        let _ = writeln!(o, "{hdr}\n{sep}");
        for ck in &table.checks {
            let tol = match (ck.ratio, ck.diff) {
                (Some(r), _) => format!("ratio within {r}, same sign"),
                (_, Some(d)) => format!("within {}", eng(d, &ck.unit)),
                _ => String::new(),
            };
            let mut line = format!("| {}: {} | {} | {} | {tol} |", ck.id, ck.desc, ck.a, ck.b);
            let corners: Vec<&str> = match ck.over {
                Over::Corners => table.corners.iter().map(|k| k.name.as_str()).collect(),
                Over::MonteCarlo => vec![MC_CORNER],
            };
            for k in &corners {
                let mut v = Vec::new();
                for r in [pre, post].into_iter().flatten() {
                    if let Some(x) = r.checks.iter().find(|x| x.check == ck.id && x.corner == *k) {
                        let f = |y: Option<f64>| y.map(|y| eng(y, &ck.unit)).unwrap_or_else(|| "n/a".into());
                        v.push(format!("{} / {}{}", f(x.a), f(x.b), if x.pass { "" } else { " DISAGREE" }));
                    }
                }
                let _ = write!(line, " {} |", v.join("; "));
            }
            for _ in corners.len()..table.corners.len() {
                line.push_str(" |");
            }
            let _ = writeln!(o, "{line}");
        }
    }

    let hand = hand_rows(&table.block.name);
    if let (false, Some(r)) = (hand.is_empty(), pre) {
        let _ = writeln!(o, "\n## Hand analysis against the benches\n\nThe sizing code's hand model (crates/cells) against the pre-layout benches; signed figures keep their signs.\n");
        let _ = writeln!(o, "| row | corner | hand | simulated | simulated against hand (ratio, or difference in dB and deg) |\n|---|---|---|---|---|");
        for h in &hand {
            let Some(row) = table.row(h.row) else { continue };
            let sim = r.measured.as_ref().and_then(|m| m.get(h.corner, &row.figure()));
            let (simv, cmp) = match sim {
                Some(v) => (eng(v, &row.unit), against(v, h.hand, &row.unit)),
                None => ("n/a".into(), "-".into()),
            };
            let _ = writeln!(o, "| {} | {} | {} | {simv} | {cmp} |", h.row, h.corner, eng(h.hand, &row.unit));
        }
    }

    if let Some(m) = &table.milestone {
        let _ = writeln!(o, "\n## Milestone: {}\n\n{}\n", m.name, m.note);
        let _ = writeln!(o, "| row | kind | brief | limit | decision | reason |\n|---|---|---|---|---|---|");
        for row in &table.rows {
            let kind = if row.kind == Kind::Binding { "binding" } else { "stretch" };
            let brief = row.brief.map(|v| eng(v, &row.unit)).unwrap_or_else(|| "none".into());
            let decision = match row.brief {
                Some(_) if row.revised() => "revised",
                Some(_) => "confirmed",
                None => "added",
            };
            let _ = writeln!(o, "| {} | {kind} | {brief} | {} | {decision} | {} |", row.id, eng(row.limit, &row.unit), row.reason.replace('|', "/"));
        }
    }

    if let Some(s) = so {
        let _ = writeln!(o, "\nSign-off: KLayout DRC (sky130A_mr.drc, feol beol offgrid floating_met) {} errors; Magic drc(full) {} errors; LVS (Magic + netgen) {}; layout check {}; LEF check {}; extraction: Magic, mode {}, cthresh {}.",
            s.drc_klayout, s.drc_magic,
            if s.lvs_match { "match" } else { "MISMATCH" },
            if s.layout_check_pass { "pass" } else { "FAIL" },
            if s.lef_pass { "pass" } else { "FAIL" },
            s.pex_mode, s.pex_cthresh);
    }
    o
}
