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
