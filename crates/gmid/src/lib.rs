//! gm/ID tables of the sky130 1.8 V fets, from the kit's models.
//!
//! `generate` runs the sweep bench `benches/gmid/sweep.sp` over devices,
//! lengths, corners and temperatures and writes
//! `benches/gmid/tables/<device>.csv`; `table` reads those files and answers
//! the sizing look-ups (id/W, gm/gds, fT, gamma, Vgs at a gm/ID); `facts`
//! prints the summary benches/gmid/README.md quotes.

pub mod generate;
pub mod table;

pub use generate::{generate, run, write_tables, Device, Generated, Plan};
pub use table::{Point, Row, Sweep, Table};

use anyhow::Result;
use kit::Process;
use std::fmt::Write;

/// The committed tables, compiled in: the one source of the kit's gm/ID
/// facts for sizing code and estimates (regenerate with `make gmid`).
pub fn nfet() -> &'static Table {
    static T: std::sync::OnceLock<Table> = std::sync::OnceLock::new();
    T.get_or_init(|| Table::parse(include_str!("../../../benches/gmid/tables/nfet_01v8.csv"), "benches/gmid/tables/nfet_01v8.csv").expect("the committed nfet table parses"))
}

pub fn pfet() -> &'static Table {
    static T: std::sync::OnceLock<Table> = std::sync::OnceLock::new();
    T.get_or_init(|| Table::parse(include_str!("../../../benches/gmid/tables/pfet_01v8.csv"), "benches/gmid/tables/pfet_01v8.csv").expect("the committed pfet table parses"))
}

/// The table of a kit model name (`sky130_fd_pr__nfet_01v8`), if there is one.
pub fn of_model(model: &str) -> Option<&'static Table> {
    match model {
        m if m == kit::models::NFET => Some(nfet()),
        m if m == kit::models::PFET => Some(pfet()),
        _ => None,
    }
}

/// Equal to print precision: ngspice echoes 6 significant digits, so two
/// printings of the same quantity may differ by one unit in the last digit
/// at most (another libm's rounding), never more.
pub fn same_printed(a: f64, b: f64) -> bool {
    if a == b {
        return true;
    }
    let m = a.abs().max(b.abs());
    let ulp = 10f64.powi(m.log10().floor() as i32 - 5);
    (a - b).abs() <= 1.0001 * ulp
}

fn eng(v: f64) -> String {
    if v == 0.0 || !v.is_finite() {
        return format!("{v}");
    }
    let e = (v.abs().log10() / 3.0).floor() as i32 * 3;
    let e = e.clamp(-15, 12);
    let p = match e {
        -15 => "f",
        -12 => "p",
        -9 => "n",
        -6 => "u",
        -3 => "m",
        0 => "",
        3 => "k",
        6 => "M",
        9 => "G",
        _ => "T",
    };
    format!("{:.3}{p}", v / 10f64.powi(e))
}

/// The summary of a set of tables (name, table), as markdown.
pub fn facts(tables: &[(&str, &Table)]) -> Result<String> {
    let mut o = String::new();
    let pts = [(Process::Tt, 27.0), (Process::Ss, 125.0), (Process::Ff, -40.0)];
    writeln!(o, "### gamma (channel thermal noise over 4kT gm)\n")?;
    writeln!(o, "| device | all points | tt 27 C, gm/ID 5 to 20 | tt 27 C at gm/ID 15, by L |")?;
    writeln!(o, "|---|---|---|---|")?;
    for (name, t) in tables {
        let (lo, hi) = t.rows.iter().fold((f64::MAX, f64::MIN), |(a, b), r| (a.min(r.gamma), b.max(r.gamma)));
        let mid: Vec<f64> = t
            .rows
            .iter()
            .filter(|r| r.corner == Process::Tt && r.temp_c == 27.0 && r.gm_id >= 5.0 && r.gm_id <= 20.0)
            .map(|r| r.gamma)
            .collect();
        let (mlo, mhi) = mid.iter().fold((f64::MAX, f64::MIN), |(a, b), g| (a.min(*g), b.max(*g)));
        let mut by_l = Vec::new();
        for l in t.lengths(Process::Tt, 27.0) {
            by_l.push(format!("{l}: {:.2}", t.at(Process::Tt, 27.0, l, 15.0)?.gamma));
        }
        writeln!(o, "| {name} | {lo:.2} to {hi:.2} | {mlo:.2} to {mhi:.2} | {} |", by_l.join(", "))?;
    }
    writeln!(o, "\n### gamma by L and gm/ID band, over every corner and temperature\n")?;
    writeln!(o, "| device | L | gm/ID 4 to 10 | 10 to 16 | 16 to 20 | above 20 |")?;
    writeln!(o, "|---|---|---|---|---|---|")?;
    for (name, t) in tables {
        for l in t.lengths(Process::Tt, 27.0) {
            let mut cells = Vec::new();
            for (lo, hi) in [(0.0, 10.0), (10.0, 16.0), (16.0, 20.0), (20.0, f64::MAX)] {
                let g: Vec<f64> = t
                    .rows
                    .iter()
                    .filter(|r| table::same(r.l_um, l) && r.gm_id >= lo && r.gm_id < hi)
                    .map(|r| r.gamma)
                    .collect();
                cells.push(if g.is_empty() {
                    "-".to_string()
                } else {
                    let (a, b) = g.iter().fold((f64::MAX, f64::MIN), |(a, b), x| (a.min(*x), b.max(*x)));
                    format!("{a:.2} to {b:.2}")
                });
            }
            writeln!(o, "| {name} | {l} | {} |", cells.join(" | "))?;
        }
    }
    for (title, f, unit) in [
        ("|Vth| (V) at gm/ID 15", (|p: &Point| p.vth) as fn(&Point) -> f64, "V"),
        ("|Vgs| (V) at gm/ID 15", |p: &Point| p.vgs, "V"),
        ("gm/gds at gm/ID 15", |p: &Point| p.gm_gds, ""),
        ("gm/gds at gm/ID 10", |p: &Point| p.gm_gds, "@10"),
        ("fT (Hz) at gm/ID 15", |p: &Point| p.ft_hz, "Hz"),
    ] {
        writeln!(o, "\n### {title}\n")?;
        let ls = tables.first().map(|(_, t)| t.lengths(Process::Tt, 27.0)).unwrap_or_default();
        let head: Vec<String> = ls.iter().map(|l| format!("L={l}")).collect();
        writeln!(o, "| device | corner | {} |", head.join(" | "))?;
        writeln!(o, "|---|---|{}", "---|".repeat(ls.len()))?;
        for (name, t) in tables {
            for (c, temp) in pts {
                let mut cells = Vec::new();
                let g = if unit == "@10" { 10.0 } else { 15.0 };
                for &l in &ls {
                    cells.push(match t.at(c, temp, l, g) {
                        Ok(p) if unit == "Hz" => eng(f(&p)),
                        Ok(p) if unit == "V" => format!("{:.3}", f(&p)),
                        Ok(p) => format!("{:.0}", f(&p)),
                        Err(_) => "-".into(),
                    });
                }
                writeln!(o, "| {name} | {} {temp} C | {} |", table::corner_name(c), cells.join(" | "))?;
            }
        }
    }
    writeln!(o, "\n### |Vth| (V) at gm/ID 15, every corner and temperature\n")?;
    writeln!(
        o,
        "| device | L | tt -40 | tt 27 | tt 125 | ss -40 | ss 27 | ss 125 | ff -40 | ff 27 | ff 125 |"
    )?;
    writeln!(o, "|---|---|---|---|---|---|---|---|---|---|---|")?;
    for (name, t) in tables {
        for l in [0.5, 1.0] {
            let mut cells = Vec::new();
            for c in [Process::Tt, Process::Ss, Process::Ff] {
                for temp in [-40.0, 27.0, 125.0] {
                    cells.push(t.at(c, temp, l, 15.0).map(|p| format!("{:.3}", p.vth)).unwrap_or_else(|_| "-".into()));
                }
            }
            writeln!(o, "| {name} | {l} | {} |", cells.join(" | "))?;
        }
    }
    writeln!(o, "\n### id/W (A/um) at tt 27 C\n")?;
    writeln!(o, "| device | gm/ID | by L |")?;
    writeln!(o, "|---|---|---|")?;
    for (name, t) in tables {
        for g in [10.0, 15.0, 20.0] {
            let mut cells = Vec::new();
            for l in t.lengths(Process::Tt, 27.0) {
                cells.push(format!(
                    "{l}: {}",
                    t.at(Process::Tt, 27.0, l, g).map(|p| eng(p.id_per_w)).unwrap_or_else(|_| "-".into())
                ));
            }
            writeln!(o, "| {name} | {g} | {} |", cells.join(", "))?;
        }
    }
    Ok(o)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn print_precision() {
        assert!(same_printed(2.58268e-9, 2.58268e-9));
        assert!(same_printed(2.58268e-9, 2.58269e-9));
        assert!(!same_printed(2.58268e-9, 2.58270e-9));
        assert!(same_printed(127.101, 127.102));
        assert!(!same_printed(127.101, 127.103));
        assert!(same_printed(0.58946, 0.589461));
        assert!(!same_printed(0.58946, 0.58948));
        assert!(!same_printed(1.0, -1.0));
    }

    #[test]
    fn engineering_notation() {
        assert_eq!(eng(2.92096e6), "2.921M");
        assert_eq!(eng(4.42607e-6), "4.426u");
        assert_eq!(eng(1.2e9), "1.200G");
        assert_eq!(eng(0.5), "500.000m");
    }

    #[test]
    fn facts_from_a_small_table() {
        let h = table::COLUMNS.join(",");
        let mut text = h.clone();
        for (c, t) in [("tt", 27), ("ss", 125), ("ff", -40)] {
            for l in ["0.5", "1"] {
                text.push_str(&format!(
                    "\n{c},{t},{l},0.6,0.5,1e-7,20,150,1e8,0.9,0.55\n{c},{t},{l},0.6,0.62,3e-6,10,100,1e9,1.1,0.55"
                ));
            }
        }
        let t = Table::parse(&text, "t").unwrap();
        let f = facts(&[("nfet", &t)]).unwrap();
        assert!(f.contains("| nfet | 0.90 to 1.10 | 0.90 to 1.10 | 0.5: 1.00, 1: 1.00 |"), "{f}");
        assert!(f.contains("| nfet | tt 27 C | 125 | 125 |"), "{f}");
        assert!(f.contains("| nfet | 0.5 | - | 0.550 | - | - | - | 0.550 | 0.550 | - | - |"), "{f}");
    }
}
