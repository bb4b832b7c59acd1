//! A block's specification table (`specs/<block>.toml`) and grading against it.
//!
//! The table is the only place a limit lives: the checker, the datasheet,
//! `make unmet` and CI read it and nothing else.

use anyhow::{bail, Context, Result};
use kit::Corner;
use serde::{Deserialize, Serialize};
use std::path::Path;

/// Is a figure bounded from below or from above?
#[derive(Debug, Clone, Copy, PartialEq, Eq, Serialize, Deserialize)]
#[serde(rename_all = "lowercase")]
pub enum Sense {
    Min,
    Max,
}

/// A binding row gates a grade (and CI); a stretch row is measured and
/// printed only.
#[derive(Debug, Clone, Copy, PartialEq, Eq, Serialize, Deserialize)]
#[serde(rename_all = "lowercase")]
pub enum Kind {
    Binding,
    Stretch,
}

/// Where a block stands. `Gated`: a reference circuit exists and a miss of a
/// binding row fails CI. `Planned`: no circuit yet; every binding row is in
/// the unmet list.
#[derive(Debug, Clone, Copy, PartialEq, Eq, Serialize, Deserialize)]
#[serde(rename_all = "lowercase")]
pub enum Stage {
    Gated,
    Planned,
}

#[derive(Debug, Clone, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct SpecRow {
    /// Stable row id, e.g. `dc_gain`.
    pub id: String,
    /// The figure a bench measures, e.g. `dc_gain_db`; see `sim::figures`.
    pub figure: String,
    pub desc: String,
    pub limit: f64,
    pub sense: Sense,
    pub unit: String,
    pub kind: Kind,
    /// The figure as the brief (or the issue) gave it; `None` where the brief
    /// names a row without a number.
    #[serde(default)]
    pub brief: Option<f64>,
    /// Why the limit differs from `brief`; required when it does.
    #[serde(default)]
    pub reason: String,
    /// Rows whose figure is a magnitude (offset) are graded on |value|.
    #[serde(default)]
    pub magnitude: bool,
    /// Which measurement set the row is graded on: at every corner (default)
    /// or once, from the Monte Carlo at the typical corner.
    #[serde(default)]
    pub over: Over,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq, Serialize, Deserialize, Default)]
#[serde(rename_all = "lowercase")]
pub enum Over {
    #[default]
    Corners,
    MonteCarlo,
}

/// Bench conditions shared by every row of a block.
#[derive(Debug, Clone, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Conditions {
    /// input common mode, V
    pub vcm: f64,
    /// load on each output, F (lives in the bench)
    pub cload: f64,
    /// bias current into the bias pin, A (0 when the block biases itself)
    #[serde(default)]
    pub ibias: f64,
    /// short Monte Carlo (CI) and full Monte Carlo (`make mc`) run counts
    pub mc_runs: u32,
    pub mc_runs_full: u32,
    pub mc_seed: u32,
}

/// How the post-layout netlist is extracted.
#[derive(Debug, Clone, Serialize, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Extraction {
    /// `magic`
    pub tool: String,
    /// `c`: coupling capacitance; `rc`: also resistance
    pub mode: String,
    /// capacitances below this are dropped, F (0 keeps every one)
    pub cthresh: f64,
    /// the process corners the extracted netlist is simulated at
    pub corners: Vec<String>,
}

#[derive(Debug, Clone, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Block {
    pub name: String,
    pub subckt: String,
    pub ports: Vec<String>,
    pub stage: Stage,
    pub title: String,
}

#[derive(Debug, Clone, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct SpecTable {
    pub block: Block,
    pub conditions: Conditions,
    pub corners: Vec<Corner>,
    pub extraction: Option<Extraction>,
    pub rows: Vec<SpecRow>,
}

/// The outcome of one row at one corner.
#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct Grade {
    pub row: String,
    pub corner: String,
    pub value: Option<f64>,
    pub limit: f64,
    /// value beyond the limit in the good direction (negative: a miss),
    /// in the row's unit; `None` when nothing was measured.
    pub margin: Option<f64>,
    pub pass: bool,
    pub binding: bool,
    /// why it failed when no number says it (bench error, bad netlist)
    pub note: String,
}

impl SpecRow {
    /// Grade one measured value. A value exactly at the limit passes; one
    /// just past it fails. A missing or non-finite value fails.
    pub fn grade(&self, corner: &str, value: Option<f64>) -> Grade {
        let v = value.filter(|v| v.is_finite()).map(|v| if self.magnitude { v.abs() } else { v });
        let margin = v.map(|v| match self.sense {
            Sense::Min => v - self.limit,
            Sense::Max => self.limit - v,
        });
        let pass = margin.map(|m| m >= 0.0).unwrap_or(false);
        Grade {
            row: self.id.clone(),
            corner: corner.to_string(),
            value: v,
            limit: self.limit,
            margin,
            pass,
            binding: self.kind == Kind::Binding,
            note: if v.is_none() { "not measured".into() } else { String::new() },
        }
    }

    /// The worse of two values for this row (min rows: the lower).
    pub fn worst(&self, a: f64, b: f64) -> f64 {
        let (a2, b2) = if self.magnitude { (a.abs(), b.abs()) } else { (a, b) };
        match self.sense {
            Sense::Min => {
                if a2 <= b2 { a } else { b }
            }
            Sense::Max => {
                if a2 >= b2 { a } else { b }
            }
        }
    }

    pub fn revised(&self) -> bool {
        match self.brief {
            Some(b) => (b - self.limit).abs() > 1e-12 * b.abs().max(1e-30),
            None => false,
        }
    }
}

impl SpecTable {
    pub fn load(path: &Path) -> Result<SpecTable> {
        let text = std::fs::read_to_string(path)
            .with_context(|| format!("cannot read spec table {}", path.display()))?;
        let t: SpecTable = toml::from_str(&text)
            .with_context(|| format!("spec table {} is malformed", path.display()))?;
        t.validate().with_context(|| format!("spec table {}", path.display()))?;
        Ok(t)
    }

    pub fn row(&self, id: &str) -> Option<&SpecRow> {
        self.rows.iter().find(|r| r.id == id)
    }

    pub fn corner(&self, name: &str) -> Option<&Corner> {
        self.corners.iter().find(|c| c.name == name)
    }

    /// The rules a table must keep: unique ids, a reason for every revised
    /// limit, and a revision of at most a factor of 2 (6 dB, 10 degrees).
    pub fn validate(&self) -> Result<()> {
        let mut seen = std::collections::HashSet::new();
        for r in &self.rows {
            if !seen.insert(&r.id) {
                bail!("row id {} appears twice", r.id);
            }
            if !r.limit.is_finite() {
                bail!("row {}: limit is not a number", r.id);
            }
            if let Some(b) = r.brief {
                if r.revised() {
                    if r.reason.trim().is_empty() {
                        bail!("row {}: limit {} differs from the brief's {} without a reason", r.id, r.limit, b);
                    }
                    revision_within_bounds(r, b)?;
                }
            }
        }
        if self.corners.is_empty() {
            bail!("no corners");
        }
        if let Some(x) = &self.extraction {
            for c in &x.corners {
                if self.corner(c).is_none() {
                    bail!("extraction corner {c} is not one of the table's corners");
                }
            }
        }
        Ok(())
    }
}

/// A limit may move by a factor of 2 at most: 6 dB on a dB row, 10 degrees on
/// a phase row, a ratio of 2 otherwise.
fn revision_within_bounds(r: &SpecRow, brief: f64) -> Result<()> {
    let ok = match r.unit.as_str() {
        "dB" => (r.limit - brief).abs() <= 6.0 + 1e-9,
        "deg" => (r.limit - brief).abs() <= 10.0 + 1e-9,
        _ => {
            if brief == 0.0 || r.limit == 0.0 || brief.signum() != r.limit.signum() {
                false
            } else {
                let ratio = (r.limit / brief).abs();
                ratio <= 2.0 + 1e-9 && ratio >= 0.5 - 1e-9
            }
        }
    };
    if !ok {
        bail!("row {}: limit {} is more than a factor of 2 (6 dB, 10 deg) from the brief's {}", r.id, r.limit, brief);
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    fn row(sense: Sense, limit: f64) -> SpecRow {
        SpecRow {
            id: "x".into(),
            figure: "x".into(),
            desc: String::new(),
            limit,
            sense,
            unit: "dB".into(),
            kind: Kind::Binding,
            brief: Some(limit),
            reason: String::new(),
            magnitude: false,
            over: Over::Corners,
        }
    }

    #[test]
    fn at_limit_passes_just_past_fails() {
        let r = row(Sense::Min, 30.0);
        assert!(r.grade("tt", Some(30.0)).pass);
        assert!(!r.grade("tt", Some(29.999)).pass);
        let r = row(Sense::Max, 3e-3);
        assert!(r.grade("tt", Some(3e-3)).pass);
        assert!(!r.grade("tt", Some(3.001e-3)).pass);
        assert!(!r.grade("tt", None).pass);
        assert!(!r.grade("tt", Some(f64::NAN)).pass);
    }

    #[test]
    fn magnitude_rows_grade_abs() {
        let mut r = row(Sense::Max, 3e-3);
        r.magnitude = true;
        assert!(!r.grade("tt", Some(-3.5e-3)).pass);
        assert!(r.grade("tt", Some(-2.5e-3)).pass);
    }

    #[test]
    fn revision_bounds() {
        let mut r = row(Sense::Min, 54.0);
        r.brief = Some(60.0);
        r.reason = "hand analysis".into();
        assert!(revision_within_bounds(&r, 60.0).is_ok());
        r.limit = 53.9;
        assert!(revision_within_bounds(&r, 60.0).is_err());
        r.unit = "Hz".into();
        r.limit = 40e6;
        assert!(revision_within_bounds(&r, 80e6).is_ok());
        r.limit = 39e6;
        assert!(revision_within_bounds(&r, 80e6).is_err());
    }
}
