//! Process, supply and temperature corners.

use serde::{Deserialize, Serialize};

/// A process section of the combined model library. The five MOSFET
/// corners keep the passives nominal; `ll` and `hh` move the resistors and
/// MIM capacitors low and high together (their fets are typical).
#[derive(Debug, Clone, Copy, PartialEq, Eq, Serialize, Deserialize, Hash)]
#[serde(rename_all = "lowercase")]
pub enum Process {
    Tt,
    Ss,
    Ff,
    Sf,
    Fs,
    Ll,
    Hh,
}

impl Process {
    /// Section name in `sky130.lib.spice`; `mismatch` selects the `_mm`
    /// variant, in which each device draws its own threshold shift.
    pub fn section(self, mismatch: bool) -> String {
        let s = match self {
            Process::Tt => "tt",
            Process::Ss => "ss",
            Process::Ff => "ff",
            Process::Sf => "sf",
            Process::Fs => "fs",
            Process::Ll => "ll",
            Process::Hh => "hh",
        };
        if mismatch {
            format!("{s}_mm")
        } else {
            s.to_string()
        }
    }
}

/// One PVT corner, as a spec table names it.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Corner {
    pub name: String,
    pub process: Process,
    /// degrees Celsius
    pub temp: f64,
    /// volts
    pub vdd: f64,
    /// The resistors' and MIM capacitors' corner (`ll` or `hh`) with this
    /// corner's fets; `None`: those of the fets' section (nominal for the
    /// five fet corners). The combined library has no such section: it is
    /// composed (`composite_section`).
    #[serde(default, skip_serializing_if = "Option::is_none")]
    pub passives: Option<Process>,
}

impl Corner {
    /// The library section this corner loads: the process's, or
    /// `<fets>_<passives>` (`ss_hh`), `_mm` for a Monte Carlo.
    pub fn section(&self, mismatch: bool) -> String {
        match self.passives {
            None => self.process.section(mismatch),
            Some(p) => {
                let s = format!("{}_{}", self.process.section(false), p.section(false));
                if mismatch {
                    format!("{s}_mm")
                } else {
                    s
                }
            }
        }
    }

    /// The process whose passives this corner has.
    pub fn passives_process(&self) -> Process {
        self.passives.unwrap_or(self.process)
    }
}

/// Is this line of a library section one that sets the resistors' or the
/// MIM capacitors' corner (`.include continuous/parameters_res_*.spice`,
/// `parameters_cap_*`, and the legacy `rescap/res_*` models)?
fn passive_line(l: &str) -> bool {
    let t = l.trim().to_ascii_lowercase();
    t.starts_with(".include") && (t.contains("parameters_res_") || t.contains("parameters_cap_") || t.contains("rescap/res_"))
}

/// The text of a composed section `name` of the combined library
/// `lib_text`: the lines of section `fets` with every line that sets the
/// passives' corner replaced, in order, by those of section `passives`
/// (both sections hold the same number of them, or it is an error).
pub fn composite_section(lib_text: &str, name: &str, fets: &str, passives: &str) -> Result<String, String> {
    let body = |s: &str| -> Result<Vec<&str>, String> {
        let lines: Vec<&str> = lib_text.lines().collect();
        let start = lines
            .iter()
            .position(|l| {
                let mut t = l.split_whitespace();
                t.next().is_some_and(|w| w.eq_ignore_ascii_case(".lib")) && t.next().is_some_and(|w| w.eq_ignore_ascii_case(s)) && t.next().is_none()
            })
            .ok_or_else(|| format!("no section {s} in the library"))?;
        let end = lines[start + 1..].iter().position(|l| l.trim_start().to_ascii_lowercase().starts_with(".endl")).ok_or_else(|| format!("section {s} has no .endl"))?;
        Ok(lines[start + 1..start + 1 + end].to_vec())
    };
    let (f, p) = (body(fets)?, body(passives)?);
    let pl: Vec<&str> = p.iter().copied().filter(|l| passive_line(l)).collect();
    let fl = f.iter().filter(|l| passive_line(l)).count();
    if fl != pl.len() || fl == 0 {
        return Err(format!("sections {fets} and {passives} set the passives on {fl} and {} lines: no composed section", pl.len()));
    }
    let mut next = pl.into_iter();
    let mut o = format!(".lib {name}\n* composed: the fets of section {fets}, the resistors and MIM capacitors of section {passives}\n");
    for l in f {
        o.push_str(if passive_line(l) { next.next().unwrap_or(l) } else { l });
        o.push('\n');
    }
    o.push_str(&format!(".endl {name}\n"));
    Ok(o)
}

/// A section name of a corner (`ss_hh`, `tt_mm`, `ff_ll_mm`) split into
/// its fet process and passives' process; `None` for a name of neither form.
pub fn parse_section(s: &str) -> Option<(Process, Option<Process>)> {
    let s = s.trim_end_matches("_mm");
    let p = |w: &str| serde_json::from_str::<Process>(&format!("\"{w}\"")).ok();
    match s.split_once('_') {
        None => Some((p(s)?, None)),
        Some((a, b)) => Some((p(a)?, Some(p(b)?))),
    }
}

/// Every composed section among `sections` (names the library does not
/// hold), appended to `lib_text` as `composite_section` writes them.
pub fn with_composites(lib_text: &str, sections: &[String]) -> Result<String, String> {
    let mut o = lib_text.to_string();
    for s in sections {
        let has = lib_text.lines().any(|l| {
            let mut t = l.split_whitespace();
            t.next().is_some_and(|w| w.eq_ignore_ascii_case(".lib")) && t.next().is_some_and(|w| w.eq_ignore_ascii_case(s)) && t.next().is_none()
        });
        if has {
            continue;
        }
        let mm = s.ends_with("_mm");
        let Some((f, Some(p))) = parse_section(s) else { return Err(format!("no section {s} in the library, nor a composed one (<fets>_<passives>)")) };
        let fets = f.section(mm);
        o.push('\n');
        o.push_str(&composite_section(lib_text, s, &fets, &p.section(false))?);
    }
    Ok(o)
}
