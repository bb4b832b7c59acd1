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
            (Some(v), Some(m)) => format!("{} ({}{})", eng(v, unit), if m >= 0.0 { "+" } else { "" }, eng(m, unit)) + if g.pass { "" } else if g.binding { " FAIL" } else { " miss" },
            _ => "n/a".into(),
        },
        None => "-".into(),
    }
}

/// Text for a Markdown table cell: a `|` would end the cell.
fn cell_text(s: &str) -> String {
    s.replace('|', "\\|")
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
        "lab1_ota" => {
            let h = cells::lab1_ota::Sizing::design().hand();
            let mut v = Vec::new();
            for (i, c) in ["tt", "ss", "ff"].into_iter().enumerate() {
                v.push(r("dc_gain", c, h.gain_db[i]));
                v.push(r("gbw", c, h.gbw[i]));
                v.push(r("pm", c, h.pm_deg[i]));
            }
            v.extend([
                r("pm_cmfb", "tt", h.pm_cmfb_deg),
                r("offset_sigma", "mc", h.sigma),
                r("idd", "tt", h.idd),
                r("noise", "tt", h.noise_eq8[0]),
                r("slew", "tt", h.slew),
            ]);
            v
        }
        _ => Vec::new(),
    }
}

/// Notes printed under a block's hand analysis: what each hand figure is.
pub fn hand_notes(block: &str) -> Vec<String> {
    match block {
        "lab1_ota" => {
            let h = cells::lab1_ota::Sizing::design().hand();
            vec![
                format!("GBW by hand is gm1/(2 pi Cc), the gain-bandwidth product; the row is the |A| = 1 crossing, which the nulling-resistor zero lifts above the product (ac_ol.gbw_product_hz is the product, held against the settling error area)."),
                format!("Noise by hand is eq. 8, thermal only (gamma of the pair {:.2} from the kit sweep); the bench's total at 1 MHz adds the flicker part, about as large.", h.gamma_pair_tt),
                format!("The filter asks (eq. 7, f_c = 3.6 MHz, |Ac| = 1, delta = 8 %) GBW >= {:.1} MHz; noise of 8 nV/rtHz would ask gm1 >= {:.2} mS for the thermal part alone, against {:.2} mS spent.", h.gbw_eq7 / 1e6, h.gm1_for_noise * 1e3, h.gm1[0] * 1e3),
                format!("Systematic offset: none by symmetry; M1 two fingers short gives -(ID/gm1) ln(16/14) = {:.2} mV by hand (the planted fault).", h.offset_two_short_tt * 1e3),
                format!("CMFB: crossing {:.1} MHz by hand (fast path G / 2 pi Cc), slow-path doublet at {:.1} MHz, fast-path pole {:.0} MHz.", h.f_cm / 1e6, h.f_slow / 1e6, h.f_fast / 1e6),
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
    // a condition a block's benches do not use is 0 in its table: left out
    let mut conds = vec![];
    if c.vcm != 0.0 {
        conds.push(format!("input common mode {} V", c.vcm));
    }
    if c.cload != 0.0 {
        conds.push(format!("load {} per output", eng(c.cload, "F")));
    }
    if c.ibias != 0.0 {
        conds.push(format!("bias {}", eng(c.ibias, "A")));
    }
    let conds = if conds.is_empty() { String::new() } else { format!("Conditions: {}. ", conds.join(", ")) };
    let _ = writeln!(o, "{conds}Ports: {}.\n", b.ports.join(" "));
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
                (Some(r), Some(d)) => format!("within {} of each other, or ratio within {r}, same sign", eng(d, &ck.unit)),
                (Some(r), _) => format!("ratio within {r}, same sign"),
                (_, Some(d)) => format!("within {}", eng(d, &ck.unit)),
                _ => String::new(),
            };
            let only = match ck.netlist {
                Some(spec::NetlistKind::Schematic) => " (schematic only)",
                Some(spec::NetlistKind::Extracted) => " (extracted only)",
                None => "",
            };
            let mut line = format!("| {}: {}{only} | {} | {} | {tol} |", ck.id, cell_text(&ck.desc), ck.a, ck.b);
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
        for n in hand_notes(&table.block.name) {
            let _ = writeln!(o, "\n{n}");
        }
    }

    // GBW x CL / Itotal at each corner, where the table has both rows
    if let (Some(g), Some(i), Some(m)) = (table.row("gbw"), table.row("idd"), pre.and_then(|r| r.measured.as_ref())) {
        let foms: Vec<(String, f64)> = table
            .corners
            .iter()
            .filter_map(|k| Some((k.name.clone(), m.get(&k.name, &g.figure())? * c.cload / m.get(&k.name, &i.figure())?)))
            .collect();
        if !foms.is_empty() {
            // MHz pF / mA
            let w = foms.iter().map(|x| x.1).fold(f64::INFINITY, f64::min);
            let list: Vec<String> = foms.iter().map(|(k, f)| format!("{k} {:.0}", f * 1e3)).collect();
            let _ = writeln!(o, "\nFigure of merit GBW x CL / Itotal (MHz pF/mA, pre-layout): {}; worst {:.0}.", list.join(", "), w * 1e3);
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
            let _ = writeln!(o, "| {} | {kind} | {brief} | {} | {decision} | {} |", row.id, eng(row.limit, &row.unit), cell_text(&row.reason));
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
