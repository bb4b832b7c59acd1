//! One datasheet per block, written from its spec table and the measured
//! reports only: figures per corner before and after layout, with margins.

use crate::Signoff;
use checker::{eng, Report, MC_CORNER};
use spec::{Kind, Over, Sense, SpecTable};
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

/// One figure of a block's hand analysis, beside the bench that measures it.
pub struct HandRow {
    pub label: &'static str,
    pub figure: &'static str,
    pub corner: &'static str,
    pub unit: &'static str,
    pub hand: f64,
}

/// The hand analysis of a block, where it has one (the sizing code's).
pub fn hand_rows(block: &str) -> Vec<HandRow> {
    match block {
        "ota5t" => {
            let h = cells::ota5t::Sizing::design().hand_calc();
            let r = |label, figure, corner, unit, hand| HandRow { label, figure, corner, unit, hand };
            vec![
                r("DC gain", "dc_gain_db", "tt", "dB", h.a0_db_tt),
                r("GBW", "gbw_hz", "tt", "Hz", h.gbw_tt),
                r("GBW", "gbw_hz", "ss", "Hz", h.gbw_ss),
                r("phase margin", "pm_deg", "tt", "deg", h.pm_tt_deg),
                r("systematic offset", "offset_sys_v", "ss", "V", h.offset_sys_ss),
                r("supply current", "idd_a", "tt", "A", h.idd),
                r("offset sigma (Pelgrom)", "offset_sigma_v", "mc", "V", h.sigma_total),
            ]
        }
        _ => Vec::new(),
    }
}

pub fn render(table: &SpecTable, pre: Option<&Report>, post: Option<&Report>, so: Option<&Signoff>) -> String {
    let mut o = String::new();
    let b = &table.block;
    let c = &table.conditions;
    let _ = writeln!(o, "# {}: {}\n", b.name, b.title);
    let _ = writeln!(o, "Written by `make` from specs/{}.toml and the runs under build/{}/; do not edit by hand.\n", b.name, b.name);
    let _ = writeln!(
        o,
        "Conditions: input common mode {} V, load {} per output, bias {}. Ports: {}.\n",
        c.vcm,
        eng(c.cload, "F"),
        eng(c.ibias, "A"),
        b.ports.join(" ")
    );
    let corners: Vec<String> = table
        .corners
        .iter()
        .map(|k| format!("{} ({} {} C {} V)", k.name, k.process.section(false), k.temp, k.vdd))
        .collect();
    let _ = writeln!(o, "Corners: {}. Monte Carlo: {} runs, seed {}, local mismatch at the typical corner.\n", corners.join(", "), c.mc_runs, c.mc_seed);
    let _ = writeln!(o, "Each cell: figure (margin to the limit; negative is a miss). pre = schematic, post = Magic extraction.\n");
    let mut hdr = String::from("| row | kind | limit | brief |");
    let mut sep = String::from("|---|---|---|---|");
    for k in &table.corners {
        let _ = write!(hdr, " {} pre | {} post |", k.name, k.name);
        sep.push_str("---|---|");
    }
    let _ = writeln!(o, "{hdr}\n{sep}");
    for row in &table.rows {
        let s = if row.sense == Sense::Min { ">=" } else { "<=" };
        let kind = if row.kind == Kind::Binding { "binding" } else { "stretch" };
        let brief = row.brief.map(|v| eng(v, &row.unit)).unwrap_or_else(|| "none".into());
        let id = if row.revised() { format!("{} (revised)", row.id) } else { row.id.clone() };
        let mut line = format!("| {id} | {kind} | {s} {} | {brief} |", eng(row.limit, &row.unit));
        match row.over {
            Over::Corners => {
                for k in &table.corners {
                    let _ = write!(line, " {} | {} |", cell(pre, &row.id, &k.name, &row.unit), cell(post, &row.id, &k.name, &row.unit));
                }
            }
            Over::MonteCarlo => {
                let _ = write!(line, " {} | {} |", cell(pre, &row.id, MC_CORNER, &row.unit), cell(post, &row.id, MC_CORNER, &row.unit));
                for _ in 1..table.corners.len() {
                    line.push_str(" | |");
                }
            }
        }
        let _ = writeln!(o, "{line}");
    }
    for row in table.rows.iter().filter(|r| r.revised() || (r.brief.is_none() && !r.reason.is_empty())) {
        let _ = writeln!(o, "\n{}: {}", row.id, row.reason);
    }
    // Each figure beside the independent bench that checks it.
    let pairs = [
        ("GBW: AC / small-step settling", "gbw_hz", "gbw_step_hz", "Hz", false),
        ("DC gain: AC / DC sweep slope", "dc_gain_db", "dc_gain_sweep_db", "dB", false),
        ("PM: loop-gain probe / open-loop phase", "pm_deg", "pm_ol_deg", "deg", false),
        ("supply current: op / transient average", "idd_a", "idd_tran_a", "A", false),
        ("offset sigma: Monte Carlo / Pelgrom (tt op point)", "offset_sigma_v", "offset_sigma_pelgrom_v", "V", true),
    ];
    let _ = writeln!(o, "\nCross-checks: each figure / the same figure from an independent bench (pre-layout, post-layout).\n");
    let mut hdr = String::from("| check |");
    let mut sep = String::from("|---|");
    for k in &table.corners {
        let _ = write!(hdr, " {} |", k.name);
        sep.push_str("---|");
    }
    let _ = writeln!(o, "{hdr}\n{sep}");
    let pel = pre.and_then(|r| r.measured.as_ref()).and_then(|m| m.cross("tt", "offset_sigma_pelgrom_v"));
    for (label, a, b, unit, mc) in pairs {
        let mut line = format!("| {label} |");
        for (i, k) in table.corners.iter().enumerate() {
            let mut cellv = Vec::new();
            for r in [pre, post] {
                let Some(m) = r.and_then(|r| r.measured.as_ref()) else { continue };
                let (x, y) = if mc {
                    if i > 0 {
                        continue;
                    }
                    (m.mc.get(a).copied(), pel)
                } else {
                    (m.figure(&k.name, a), m.cross(&k.name, b))
                };
                if let (Some(x), Some(y)) = (x, y) {
                    cellv.push(format!("{} / {}", eng(x, unit), eng(y, unit)));
                }
            }
            let _ = write!(line, " {} |", cellv.join("; "));
        }
        let _ = writeln!(o, "{line}");
    }
    let hand = hand_rows(&table.block.name);
    if let (false, Some(m)) = (hand.is_empty(), pre.and_then(|r| r.measured.as_ref())) {
        let _ = writeln!(o, "\nHand analysis (the sizing code's gm/ID model) against the pre-layout benches:\n");
        let _ = writeln!(o, "| figure | corner | hand | simulated | simulated against hand (ratio, or difference in dB and deg) |\n|---|---|---|---|---|");
        for h in &hand {
            let sim = if h.corner == MC_CORNER { m.mc.get(h.figure).copied() } else { m.figure(h.corner, h.figure) };
            let (simv, ratio) = match sim {
                Some(v) if h.unit == "dB" || h.unit == "deg" => (eng(v, h.unit), format!("{:+.2} {}", v - h.hand, h.unit)),
                Some(v) => (eng(v, h.unit), format!("{:.2}", v.abs() / h.hand.abs())),
                None => ("n/a".into(), "-".into()),
            };
            let _ = writeln!(o, "| {} | {} | {} | {simv} | {ratio} |", h.label, h.corner, eng(h.hand, h.unit));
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
