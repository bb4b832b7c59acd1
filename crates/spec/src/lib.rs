//! A block's specification table (`specs/<block>.toml`) and grading against it.
//!
//! The table is the only place a limit lives: the checker, the datasheet,
//! `make unmet` and CI read it and nothing else. It also names, for every
//! row and every cross-check, the bench (`benches/<block>/<bench>.sp`) and
//! the result key that give the figure (CACE's idea: the datasheet names
//! each parameter's testbench), so the runner needs no knowledge of blocks.

pub mod misses;
pub mod proof;

use anyhow::{bail, Context, Result};
use kit::Corner;
use serde::{Deserialize, Serialize};
use std::collections::{BTreeMap, BTreeSet};
use std::path::{Path, PathBuf};

/// Is a figure bounded from below or from above?
#[derive(Debug, Clone, Copy, PartialEq, Eq, Serialize, Deserialize)]
#[serde(rename_all = "lowercase")]
pub enum Sense {
    Min,
    Max,
}

/// A binding row gates a grade (and CI); a stretch row is measured and
/// printed only; a compared row is measured and printed beside a figure of
/// one of the papers (its `limit`; the row's reason names the paper and
/// section), never graded (the requirements: "only compared, never
/// graded").
#[derive(Debug, Clone, Copy, PartialEq, Eq, Serialize, Deserialize)]
#[serde(rename_all = "lowercase")]
pub enum Kind {
    Binding,
    Stretch,
    Compared,
}

impl Kind {
    pub fn name(self) -> &'static str {
        match self {
            Kind::Binding => "binding",
            Kind::Stretch => "stretch",
            Kind::Compared => "compared",
        }
    }
}

/// Where a block stands.
/// - `Planned`: no circuit yet; every binding row is unmet, the checker
///   refuses the table.
/// - `Schematic`: a reference schematic meets the table before layout; the
///   binding rows stay unmet until they are met after extraction.
/// - `Gated`: laid out and signed off; a miss of a binding row, before or
///   after layout, fails CI.
#[derive(Debug, Clone, Copy, PartialEq, Eq, Serialize, Deserialize)]
#[serde(rename_all = "lowercase")]
pub enum Stage {
    Planned,
    Schematic,
    Gated,
}

/// Which measurement set a row (or check) is taken over: at every corner
/// (default) or once, over the Monte Carlo draws at the typical corner.
#[derive(Debug, Clone, Copy, PartialEq, Eq, Serialize, Deserialize, Default)]
#[serde(rename_all = "lowercase")]
pub enum Over {
    #[default]
    Corners,
    MonteCarlo,
}

/// A statistic over the Monte Carlo draws of one key.
#[derive(Debug, Clone, Copy, PartialEq, Eq, Serialize, Deserialize, PartialOrd, Ord)]
#[serde(rename_all = "lowercase")]
pub enum Stat {
    /// sample standard deviation (n - 1)
    Sigma,
    Mean,
    Min,
    Max,
    Median,
    /// the largest magnitude
    AbsMax,
}

impl Stat {
    pub const ALL: [Stat; 6] = [Stat::Sigma, Stat::Mean, Stat::Min, Stat::Max, Stat::Median, Stat::AbsMax];

    pub fn name(self) -> &'static str {
        match self {
            Stat::Sigma => "sigma",
            Stat::Mean => "mean",
            Stat::Min => "min",
            Stat::Max => "max",
            Stat::Median => "median",
            Stat::AbsMax => "absmax",
        }
    }

    /// The statistic of the draws; `None` for too few (sigma needs two).
    pub fn of(self, xs: &[f64]) -> Option<f64> {
        if xs.is_empty() || xs.iter().any(|x| !x.is_finite()) {
            return None;
        }
        let n = xs.len() as f64;
        let mean = xs.iter().sum::<f64>() / n;
        Some(match self {
            Stat::Sigma => {
                if xs.len() < 2 {
                    return None;
                }
                (xs.iter().map(|x| (x - mean).powi(2)).sum::<f64>() / (n - 1.0)).sqrt()
            }
            Stat::Mean => mean,
            Stat::Min => xs.iter().copied().fold(f64::INFINITY, f64::min),
            Stat::Max => xs.iter().copied().fold(f64::NEG_INFINITY, f64::max),
            Stat::AbsMax => xs.iter().map(|x| x.abs()).fold(0.0, f64::max),
            Stat::Median => {
                let mut s = xs.to_vec();
                s.sort_by(|a, b| a.total_cmp(b));
                let k = s.len() / 2;
                if s.len() % 2 == 1 {
                    s[k]
                } else {
                    0.5 * (s[k - 1] + s[k])
                }
            }
        })
    }
}

#[derive(Debug, Clone, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct SpecRow {
    /// Stable row id, e.g. `dc_gain`.
    pub id: String,
    pub desc: String,
    /// The bench that measures the figure (`benches/<block>/<bench>.sp`)
    /// and the result key it prints (`@@ key=value`, or `@@ draw.<k>.key=`
    /// for a Monte Carlo bench).
    pub bench: String,
    pub key: String,
    /// Monte Carlo rows: the statistic of the draws that is graded.
    #[serde(default)]
    pub stat: Option<Stat>,
    pub limit: f64,
    pub sense: Sense,
    pub unit: String,
    pub kind: Kind,
    /// The figure the requirements give; `None` where they give no number
    /// (then `reason` says where the limit comes from).
    #[serde(default)]
    pub required: Option<f64>,
    /// Why the limit differs from `required`, or where it comes from.
    #[serde(default)]
    pub reason: String,
    /// Rows whose figure is a magnitude (offset) are graded on |value|.
    #[serde(default)]
    pub magnitude: bool,
    #[serde(default)]
    pub over: Over,
    /// The row is taken at every setting of this sweep (`[sweeps.<name>]`)
    /// and its figure is the worst of them (a cut-off error over the 12
    /// cut-off settings, a gain error over the 81 gain settings).
    #[serde(default)]
    pub sweep: Option<String>,
    /// The record of attempts at a binding row not met: a row that analysis
    /// (`out_of_reach`) and at least three recorded attempts show out of
    /// reach stays in the unmet list with its best figure and this record.
    #[serde(default)]
    pub attempts: Vec<Attempt>,
    #[serde(default)]
    pub out_of_reach: Option<String>,
    /// A row whose bench is not written yet (a later part of its block's
    /// work, said here): no bench runs for it, it gets no grade, and it
    /// stands in the unmet list as not built.
    #[serde(default)]
    pub pending: Option<String>,
}

/// One recorded attempt at a row: what was tried and the figure it reached.
#[derive(Debug, Clone, Serialize, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Attempt {
    pub date: String,
    pub what: String,
    pub figure: f64,
}

/// A setting a row is taken over: `from` to `to` in steps of `step`, ends
/// included (the requirements' "0.3 to 3.6 MHz in 0.3 MHz steps").
#[derive(Debug, Clone, Serialize, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Sweep {
    pub desc: String,
    pub from: f64,
    pub to: f64,
    pub step: f64,
    pub unit: String,
}

impl Sweep {
    /// The settings, computed from whole steps (no accumulated rounding).
    pub fn values(&self) -> Vec<f64> {
        let n = ((self.to - self.from) / self.step).round() as i64;
        (0..=n.max(0)).map(|k| self.from + k as f64 * self.step).collect()
    }
}

/// What an item of the requirements is: the block's layout, a view delivered with
/// it, a fault the requirements list with the gate that must catch it, or a
/// lab's reference circuit, student
/// template, checker, bench or code.
#[derive(Debug, Clone, Copy, PartialEq, Eq, Serialize, Deserialize)]
#[serde(rename_all = "lowercase")]
pub enum ItemKind {
    Cell,
    View,
    Fault,
    Reference,
    Template,
    Checker,
    Bench,
    /// code a student reads: sizing, synthesis
    Code,
}

impl ItemKind {
    pub fn name(self) -> &'static str {
        match self {
            ItemKind::Cell => "cell",
            ItemKind::View => "view",
            ItemKind::Fault => "fault",
            ItemKind::Reference => "reference",
            ItemKind::Template => "template",
            ItemKind::Checker => "checker",
            ItemKind::Bench => "bench",
            ItemKind::Code => "code",
        }
    }
}

/// An item of the requirements that is not a spec row. It leaves the unmet list
/// only when the test named by `proof` (`<file>::<test fn>`, from the
/// repository root) has passed in this build and said so (`proof::Proof`).
/// No `proof`: not built.
#[derive(Debug, Clone, Serialize, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Item {
    pub id: String,
    pub kind: ItemKind,
    pub desc: String,
    /// the requirements' words it answers
    #[serde(default)]
    pub requirement: String,
    #[serde(default)]
    pub proof: Option<String>,
    /// A fault item: the entries of tests/faults/manifest.toml
    /// (`<block>/<name>`) whose verdicts its proof checks.
    #[serde(default)]
    pub faults: Vec<String>,
}

impl Item {
    /// The test function that proves the item, if any.
    pub fn proof_test(&self) -> Option<(&str, &str)> {
        self.proof.as_deref().and_then(|p| p.split_once("::"))
    }
}

/// A digital block in Verilog that a table's benches run beside the circuit:
/// ngspice's d_cosim code model runs it in Icarus (`simulation="ivlng"`).
/// Each run compiles the sources (paths from the repository root) once
/// with `iverilog -s <top>` into `<run root>/cosim/<name>.vvp` and fills
/// `{{COSIM_<NAME>}}` (upper-cased) with that file's absolute path.
#[derive(Debug, Clone, Serialize, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Cosim {
    pub name: String,
    pub top: String,
    pub sources: Vec<String>,
}

/// Two figures that must agree: a row's figure and the same quantity from an
/// independent bench or estimate. Each side is an address (see `Addr`).
#[derive(Debug, Clone, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Check {
    pub id: String,
    pub desc: String,
    pub a: String,
    pub b: String,
    /// a / b must lie within [1/ratio, ratio], signs equal
    #[serde(default)]
    pub ratio: Option<f64>,
    /// |a - b| <= diff (signed figures, in their unit). Given with `ratio`,
    /// it is a floor for a figure that is ideally zero (a symmetric
    /// circuit's offset): within diff of each other, or within the ratio.
    #[serde(default)]
    pub diff: Option<f64>,
    pub unit: String,
    #[serde(default)]
    pub over: Over,
    /// Only on this kind of netlist (default: both), for a check whose
    /// estimate holds for one of them alone (Magic's extraction counts part
    /// of a MIM capacitor twice; the schematic has no such excess).
    #[serde(default)]
    pub netlist: Option<NetlistKind>,
}

/// The netlist a run characterized: the schematic (or a student's), or the
/// one extracted from the layout.
#[derive(Debug, Clone, Copy, PartialEq, Eq, Serialize, Deserialize)]
#[serde(rename_all = "lowercase")]
pub enum NetlistKind {
    Schematic,
    Extracted,
}

impl Check {
    /// Does the check apply to a run of this netlist?
    pub fn applies(&self, extracted: bool) -> bool {
        match self.netlist {
            None => true,
            Some(NetlistKind::Schematic) => !extracted,
            Some(NetlistKind::Extracted) => extracted,
        }
    }
}

/// An estimate from a bench's device op points (`{{OPS}}`): circuit theory
/// applied to the instances the table names, so the runner names none.
#[derive(Debug, Clone, Serialize, Deserialize, PartialEq)]
#[serde(tag = "kind", rename_all = "snake_case", deny_unknown_fields)]
pub enum Estimate {
    /// Input-referred offset sigma by Pelgrom: sqrt(sum over matched pairs
    /// of (gm_pair / gm_input)^2 (s_a^2 + s_b^2)), s the kit's threshold
    /// sigma of each device (A_VT / sqrt(W L)).
    Pelgrom { id: String, from: String, input: [String; 2], pairs: Vec<[String; 2]> },
    /// Thermal input noise of a differential pair with its load (the baseband LPF paper's
    /// section 4, eq. 8): v^2 = 8 k T (gamma_1 gm1 + gamma_3 gm3) / gm1^2, gamma from
    /// the kit sweep (benches/gmid) at each device's gm/ID.
    ThermalNoise { id: String, from: String, input: [String; 2], load: [String; 2] },
    /// Slew rate I / C: the summed drain currents of `current` (the tail's
    /// devices) over `cap`, a MIM capacitor instance of the netlist or a
    /// condition (`cload`).
    /// `cap` is one name or a list (a capacitor drawn as parallel units:
    /// their values add).
    SlewRate {
        id: String,
        from: String,
        current: Vec<String>,
        #[serde(deserialize_with = "one_or_many")]
        cap: Vec<String>,
    },
    /// The kit's own value of a set of passive instances at the corner, by
    /// the model's formulas: MIM capacitors add (in parallel), res_high_po
    /// add (in series), each at the corner's process and temperature.
    /// `magic_excess` adds, for each MIM unit, what Magic's extraction counts
    /// between its plates beyond the device (kit::models::magic_mim_excess_farads):
    /// the value to hold an extracted netlist's figure against.
    KitValue {
        id: String,
        from: String,
        instances: Vec<String>,
        #[serde(default)]
        magic_excess: bool,
    },
    /// Sigma of the ratio of two such sets, a / b, from the kit's local
    /// mismatch constants (Pelgrom: MIM 0.47 % um over sqrt((w+dw)(l+dw));
    /// res_high_po body 2.06 % um over sqrt(w l), heads 6.3 % over sqrt(w)):
    /// sqrt(var(a)/a^2 + var(b)/b^2).
    RatioSigma { id: String, from: String, a: Vec<String>, b: Vec<String> },
    /// The supply current from the op point's devices, not from the bench's
    /// supply source: the condition `bias` (the bias current the benches
    /// draw from the supply into the bias pin) plus |id| of every MOSFET
    /// at the DUT's top level with its drain or its source (not both) on
    /// the port `supply`. A resistor on the supply makes it unknown (its
    /// current is not among the op points); capacitors carry none at DC.
    SupplyCurrent { id: String, from: String, supply: String, bias: String },
    /// The output offset sigma of a chain of op-amps with resistive
    /// feedback: each op-amp's input offset sigma by Pelgrom (as `Pelgrom`,
    /// at its own op point) times its DC noise gain to the output, summed
    /// in power.
    OffsetThrough { id: String, from: String, stages: Vec<OffsetStage> },
}

/// One op-amp of `Estimate::OffsetThrough`: its input pair and matched
/// pairs (Pelgrom), and its DC noise gain to the output written as
/// `one` + the sum of R(a) / R(b) over `ratios`, times the product of
/// R(a) / R(b) over `through` (the DC gains of the stages after it). R(x)
/// is the kit value at the corner of every resistor instance whose name
/// starts with x (one chain of series units).
#[derive(Debug, Clone, Serialize, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct OffsetStage {
    pub input: [String; 2],
    pub pairs: Vec<[String; 2]>,
    #[serde(default)]
    pub one: f64,
    #[serde(default)]
    pub ratios: Vec<[String; 2]>,
    #[serde(default)]
    pub through: Vec<[String; 2]>,
}

impl Estimate {
    pub fn id(&self) -> &str {
        match self {
            Estimate::Pelgrom { id, .. } | Estimate::ThermalNoise { id, .. } | Estimate::SlewRate { id, .. } | Estimate::KitValue { id, .. } | Estimate::RatioSigma { id, .. } | Estimate::SupplyCurrent { id, .. } | Estimate::OffsetThrough { id, .. } => id,
        }
    }
    pub fn from(&self) -> &str {
        match self {
            Estimate::Pelgrom { from, .. } | Estimate::ThermalNoise { from, .. } | Estimate::SlewRate { from, .. } | Estimate::KitValue { from, .. } | Estimate::RatioSigma { from, .. } | Estimate::SupplyCurrent { from, .. } | Estimate::OffsetThrough { from, .. } => from,
        }
    }
}

/// A name or a list of names.
fn one_or_many<'de, D: serde::Deserializer<'de>>(d: D) -> std::result::Result<Vec<String>, D::Error> {
    #[derive(Deserialize)]
    #[serde(untagged)]
    enum Names {
        One(String),
        Many(Vec<String>),
    }
    Ok(match Names::deserialize(d)? {
        Names::One(s) => vec![s],
        Names::Many(v) => v,
    })
}

/// A bench parameter: one value, or `[short, full]` (the short form in CI,
/// the full one with `--full`).
#[derive(Debug, Clone, Copy, PartialEq, Serialize, Deserialize)]
#[serde(untagged)]
pub enum Param {
    One(f64),
    Forms([f64; 2]),
}

impl Param {
    pub fn value(&self, full: bool) -> f64 {
        match *self {
            Param::One(v) => v,
            Param::Forms([s, f]) => {
                if full {
                    f
                } else {
                    s
                }
            }
        }
    }
}

/// Bench conditions shared by every row of a block.
#[derive(Debug, Clone, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Conditions {
    /// input common mode, V (for a test cell, the DC level its benches
    /// hold the device terminals at)
    pub vcm: f64,
    /// load on each output, F (lives in the bench; 0 for a block without)
    #[serde(default)]
    pub cload: f64,
    /// bias current into the bias pin, A (0 when the block biases itself)
    #[serde(default)]
    pub ibias: f64,
    /// short Monte Carlo (CI) and full Monte Carlo (`make mc`) run counts
    pub mc_runs: u32,
    pub mc_runs_full: u32,
    pub mc_seed: u32,
}

impl Conditions {
    /// The conditions as bench placeholders (`VCM`, `CLOAD`, `IBIAS`).
    pub fn as_params(&self) -> Vec<(&'static str, f64)> {
        vec![("vcm", self.vcm), ("cload", self.cload), ("ibias", self.ibias)]
    }
}

/// How the post-layout netlist is extracted.
#[derive(Debug, Clone, Serialize, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Extraction {
    /// `magic`
    pub tool: String,
    /// `c`: coupling capacitance; `rc`: also resistance
    pub mode: String,
    /// the process corners the extracted netlist is simulated at
    pub corners: Vec<String>,
    /// other modes extracted and characterized beside the graded one, each
    /// a datasheet column of its own (`["c"]` beside `rc`); never graded
    #[serde(default)]
    pub beside: Vec<String>,
    /// mode `rc`: a node of the wire resistance with more resistors than
    /// this is kept by the reduction (signoff::rc)
    #[serde(default)]
    pub rc_max_degree: Option<usize>,
    /// mode `rc`: a node whose time constant is longer than this is kept, s
    #[serde(default)]
    pub rc_tau_max_s: Option<f64>,
    /// mode `rc`: each MOSFET's body moved onto its own source (a
    /// modelling choice; the table says why)
    #[serde(default)]
    pub rc_tie_bodies: Option<bool>,
    /// Magic's settings (`[extraction.magic]`): the sign-off refuses a
    /// table that extracts with Magic without them
    #[serde(default)]
    pub magic: Option<MagicExtraction>,
}

/// The settings the sign-off's Magic extraction script runs with, every
/// one of them (signoff::magic::pex_script writes them, pex_ran reads them
/// back).
#[derive(Debug, Clone, Serialize, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct MagicExtraction {
    /// the kit's tech file's extraction style (`extract style`)
    pub style: String,
    /// mode `rc`: `extresist tolerance`
    pub extresist_tolerance: f64,
    /// `ext2spice cthresh`, fF: a capacitance under it is dropped
    pub cthresh_ff: f64,
    /// `ext2spice rthresh`, ohm: a lumped resistance under it is dropped
    pub rthresh_ohm: f64,
}

/// The PVT sweep's grid (`um pvt`): every process x temperature x supply.
#[derive(Debug, Clone, Serialize, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct PvtGrid {
    pub processes: Vec<kit::Process>,
    /// degrees Celsius
    pub temps: Vec<f64>,
    /// volts
    pub vdds: Vec<f64>,
}

/// The layout check's tolerances for a laid-out block.
#[derive(Debug, Clone, Serialize, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct LayoutCheck {
    /// every matched group: A and B centroids within this, nm
    pub centroid_tol_nm: i64,
    /// a differential cell's mirror check; required where the cell names
    /// mirrored pairs, refused where it names none
    #[serde(default)]
    pub mirror: Option<MirrorCheck>,
}

/// Each net of a pair against its partner, layer by layer.
#[derive(Debug, Clone, Serialize, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct MirrorCheck {
    /// areas within this share of the larger ...
    pub area_tol: f64,
    /// ... or within this, um2
    pub area_tol_um2: f64,
    /// x centroids mirrored about the cell's axis within this, nm
    pub centroid_tol_nm: i64,
    /// around each matched array, what the mirror check leaves to the
    /// centroid check, nm
    pub exempt_margin_nm: i64,
}

#[derive(Debug, Clone, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Block {
    pub name: String,
    pub subckt: String,
    pub ports: Vec<String>,
    pub stage: Stage,
    pub title: String,
    /// Why the ports are what they are, where that is not obvious.
    #[serde(default)]
    pub ports_note: String,
    /// What the layout was before, where a redesign changed its size
    /// (the datasheet prints it beside the cell's outline).
    #[serde(default)]
    pub layout_note: String,
    /// The bench folder, relative to the repository root (the table's
    /// folder's parent); default `benches/<name>`.
    #[serde(default)]
    pub benches: Option<String>,
    /// Figures the datasheet prints beside the rows at every corner, never
    /// graded (`<bench>.<key>` of a corner bench the rows run): what a row's
    /// figure is made of.
    #[serde(default)]
    pub shown: Vec<Shown>,
}

/// One figure the datasheet shows beside the rows.
#[derive(Debug, Clone, Serialize, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Shown {
    pub figure: String,
    pub desc: String,
    pub unit: String,
}

/// The first milestone: the limits were confirmed or revised from hand
/// analysis and are fixed from then on.
#[derive(Debug, Clone, Serialize, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Milestone {
    pub name: String,
    /// the frozen copy of the table's rows, relative to the repository root
    pub frozen: String,
    pub note: String,
}

/// The frozen copy a milestone keeps (`Milestone::frozen`): every row's
/// limit and how it is graded, the corners the rows are taken at and the
/// Monte Carlo's count and seed. Each part is required: a copy that lacks
/// one freezes nothing there.
#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Frozen {
    pub conditions: FrozenConditions,
    pub corners: Vec<Corner>,
    pub rows: Vec<FrozenRow>,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct FrozenConditions {
    pub mc_runs: u32,
    pub mc_runs_full: u32,
    pub mc_seed: u32,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct FrozenRow {
    pub id: String,
    pub limit: f64,
    pub sense: Sense,
    pub kind: Kind,
    #[serde(default)]
    pub required: Option<f64>,
    #[serde(default)]
    pub magnitude: bool,
    #[serde(default)]
    pub over: Over,
    /// a Monte Carlo row's statistic
    #[serde(default)]
    pub stat: Option<Stat>,
}

#[derive(Debug, Clone, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct SpecTable {
    pub block: Block,
    pub conditions: Conditions,
    /// Further bench placeholders (`{{NAME}}` for each key, upper-cased).
    #[serde(default)]
    pub params: BTreeMap<String, Param>,
    pub corners: Vec<Corner>,
    pub extraction: Option<Extraction>,
    /// A laid-out block's PVT grid (`um pvt` refuses a table without one).
    #[serde(default)]
    pub pvt: Option<PvtGrid>,
    /// A laid-out block's layout-check tolerances (the sign-off refuses a
    /// table without them).
    #[serde(default)]
    pub layout_check: Option<LayoutCheck>,
    #[serde(default)]
    pub milestone: Option<Milestone>,
    pub rows: Vec<SpecRow>,
    #[serde(default)]
    pub checks: Vec<Check>,
    #[serde(default)]
    pub estimates: Vec<Estimate>,
    /// Settings a row is taken over (`sweep = "<name>"`).
    #[serde(default)]
    pub sweeps: BTreeMap<String, Sweep>,
    /// The requirements' items of this block that are not rows.
    #[serde(default)]
    pub items: Vec<Item>,
    /// A noise bench's contributions grouped and held against a paper's
    /// equations (`NoiseSpec`).
    #[serde(default)]
    pub noise: Option<NoiseSpec>,
    /// What a graded netlist of this block may hold and what its grade may
    /// cost (`Admission`). A table without one admits any kit device
    /// within the checker's general bounds.
    #[serde(default)]
    pub admit: Option<Admission>,
    /// Digital blocks the benches co-simulate with ngspice (`Cosim`).
    #[serde(default)]
    pub cosim: Vec<Cosim>,
    /// The repository root the table was loaded from (not in the file).
    #[serde(skip)]
    pub root: PathBuf,
}

/// A table's admission terms: the kit devices its lab uses, and bounds by
/// count set from the reference's own counts times a stated factor (the
/// checker applies them to a student's netlist and to a grade's runs).
#[derive(Debug, Clone, Serialize, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Admission {
    /// full kit names, lower case (`sky130_fd_pr__nfet_01v8`)
    pub kit_devices: Vec<String>,
    /// kit devices after flattening (a student's netlist)
    #[serde(default)]
    pub devices: Option<CountBound>,
    /// distinct nets after flattening, the ports included
    #[serde(default)]
    pub nets: Option<CountBound>,
    /// points of one analysis of a grade's benches (ngspice `stop after`)
    #[serde(default)]
    pub timepoints: Option<CountBound>,
    /// Newton iterations of one ngspice run of a grade (`Total iterations`)
    #[serde(default)]
    pub iterations: Option<CountBound>,
}

/// A bound by count: the reference's own count, the factor, and their
/// product rounded up, all three written so that a reader sees where the
/// bound comes from (and a stale one fails validation).
#[derive(Debug, Clone, Copy, Serialize, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct CountBound {
    pub reference: u64,
    pub factor: f64,
    pub bound: u64,
}

impl Admission {
    pub fn validate(&self) -> Result<()> {
        let mut seen = BTreeSet::new();
        if self.kit_devices.is_empty() {
            bail!("[admit]: kit_devices names at least one kit device");
        }
        for d in &self.kit_devices {
            if !d.starts_with("sky130_fd_pr__") || !ident(d) || !seen.insert(d) {
                bail!("[admit]: kit_devices are full kit names (sky130_fd_pr__...), lower case, each once: {d}");
            }
        }
        for (what, b) in [("devices", &self.devices), ("nets", &self.nets), ("timepoints", &self.timepoints), ("iterations", &self.iterations)] {
            if let Some(b) = b {
                if b.reference == 0 || !(b.factor >= 1.0 && b.factor <= 100.0) || b.bound != (b.reference as f64 * b.factor).ceil() as u64 {
                    bail!("[admit] {what}: the bound is the reference's count times a factor from 1 to 100, rounded up: {} x {} is not {}", b.reference, b.factor, b.bound);
                }
            }
        }
        Ok(())
    }
}

/// The contributions of a noise bench (`print line all` of its `.noise`
/// plots between `@@ vectors <label>` and `@@ end vectors`), grouped by the
/// flat netlist's instance names, and the figures made of them: the output
/// noise of the last Tow-Thomas biquad's Ra and op-amp by the paper's eqs. 2
/// and 3 against the groups `eq2` and `eq3` over [fmin, fmax] (the largest
/// dB difference, keys `eq2_key`, `eq3_key`), the share of the output noise
/// power from the groups `share` at the frequency `share_f` (key
/// `share_key`), the ranking of every group there, and the output noise at
/// share_f from ngspice's total and from the sum of the contributions
/// (keys `out_psd_share`, `out_psd_sum_share`, V^2/Hz).
#[derive(Debug, Clone, Serialize, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct NoiseSpec {
    pub bench: String,
    /// `[params]` names of the band and the share frequency, Hz
    pub fmin: String,
    pub fmax: String,
    pub share_f: String,
    /// the last biquad's elements, one side's (instance-name prefixes: a
    /// resistor is a chain of series units, a capacitor parallel units)
    pub rin: String,
    pub ra: String,
    pub rb: String,
    pub rq: String,
    pub cq: String,
    pub ci: String,
    /// the same with one-pole op-amps of the op-amp's gain-bandwidth
    /// product (`opamp.gbw_key` of `opamp.gbw_bench`): not graded, shown
    pub eq2_gbw_key: String,
    pub eq3_gbw_key: String,
    /// the op-amp whose input noise eq. 3 takes: `bench` of the table of
    /// `table` run on the subcircuit `instance` calls, at each corner
    pub opamp: OpampNoise,
    pub eq2: String,
    pub eq3: String,
    pub eq2_key: String,
    pub eq3_key: String,
    pub share: Vec<String>,
    pub share_key: String,
    /// the contributors, each a set of instance-name prefixes of the flat
    /// netlist; an instance in none is ranked under its own first name
    /// segment (up to the first `_`)
    pub groups: Vec<NoiseGroup>,
}

impl NoiseSpec {
    /// The keys of its bench that the runner makes from the contributions
    /// (the bench prints none of them).
    pub fn derived_keys(&self) -> Vec<String> {
        vec![self.eq2_key.clone(), self.eq3_key.clone(), self.eq2_gbw_key.clone(), self.eq3_gbw_key.clone(), self.share_key.clone(), "out_psd_share".into(), "out_psd_sum_share".into()]
    }
}

#[derive(Debug, Clone, Serialize, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct OpampNoise {
    pub instance: String,
    pub table: String,
    pub bench: String,
    pub gbw_bench: String,
    pub gbw_key: String,
}

#[derive(Debug, Clone, Serialize, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct NoiseGroup {
    pub id: String,
    pub desc: String,
    pub instances: Vec<String>,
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

/// What an address in a table names: `<bench>.<key>` (a corner figure),
/// `<bench>.<key>.<stat>` (a Monte Carlo statistic) or `estimate.<id>`.
#[derive(Debug, Clone, PartialEq, Eq)]
pub enum Addr {
    Figure { bench: String, key: String },
    Stat { bench: String, key: String, stat: Stat },
    Estimate(String),
}

fn ident(s: &str) -> bool {
    !s.is_empty() && s.chars().all(|c| c.is_ascii_lowercase() || c.is_ascii_digit() || c == '_')
}

impl Addr {
    pub fn parse(s: &str) -> Result<Addr> {
        let parts: Vec<&str> = s.split('.').collect();
        if !parts.iter().all(|p| ident(p)) {
            bail!("`{s}` is not an address: use <bench>.<key>, <bench>.<key>.<stat> or estimate.<id> (lower case, digits, _)");
        }
        match parts.as_slice() {
            ["estimate", id] => Ok(Addr::Estimate(id.to_string())),
            [b, k] => Ok(Addr::Figure { bench: b.to_string(), key: k.to_string() }),
            [b, k, st] => {
                let stat = Stat::ALL.iter().copied().find(|x| x.name() == *st).with_context(|| format!("`{s}`: {st} is not a statistic (sigma, mean, min, max, median, absmax)"))?;
                Ok(Addr::Stat { bench: b.to_string(), key: k.to_string(), stat })
            }
            _ => bail!("`{s}` is not an address: use <bench>.<key>, <bench>.<key>.<stat> or estimate.<id>"),
        }
    }
    pub fn bench(&self) -> Option<&str> {
        match self {
            Addr::Figure { bench, .. } | Addr::Stat { bench, .. } => Some(bench),
            Addr::Estimate(_) => None,
        }
    }
}

impl SpecRow {
    /// Is the row's bench written (the row measured and graded)?
    pub fn built(&self) -> bool {
        self.pending.is_none()
    }

    /// The address of the row's figure.
    pub fn figure(&self) -> String {
        match self.stat {
            Some(s) => format!("{}.{}.{}", self.bench, self.key, s.name()),
            None => format!("{}.{}", self.bench, self.key),
        }
    }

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
                if a2 <= b2 {
                    a
                } else {
                    b
                }
            }
            Sense::Max => {
                if a2 >= b2 {
                    a
                } else {
                    b
                }
            }
        }
    }

    pub fn revised(&self) -> bool {
        match self.required {
            Some(b) => (b - self.limit).abs() > 1e-12 * b.abs().max(1e-30),
            None => false,
        }
    }
}

impl Check {
    /// Do two values agree? Signs count: a ratio check fails on opposite
    /// signs, unless both lie within the diff floor of each other.
    pub fn agree(&self, a: f64, b: f64) -> bool {
        if !(a.is_finite() && b.is_finite()) {
            return false;
        }
        if let (Some(r), Some(d)) = (self.ratio, self.diff) {
            let within_ratio = b != 0.0 && a.signum() == b.signum() && a / b <= r && a / b >= 1.0 / r;
            return (a - b).abs() <= d || within_ratio;
        }
        if let Some(r) = self.ratio {
            if b == 0.0 || a.signum() != b.signum() {
                return a == b;
            }
            let q = a / b;
            return q <= r && q >= 1.0 / r;
        }
        if let Some(d) = self.diff {
            return (a - b).abs() <= d;
        }
        false
    }
}

impl SpecTable {
    pub fn load(path: &Path) -> Result<SpecTable> {
        let text = std::fs::read_to_string(path).with_context(|| format!("cannot read spec table {}", path.display()))?;
        let mut t: SpecTable = toml::from_str(&text).with_context(|| format!("spec table {} is malformed", path.display()))?;
        // specs/<block>.toml sits one folder below the repository root
        let abs = path.canonicalize().unwrap_or_else(|_| path.to_path_buf());
        t.root = abs.parent().and_then(|p| p.parent()).map(Path::to_path_buf).unwrap_or_else(|| PathBuf::from("."));
        t.validate().with_context(|| format!("spec table {}", path.display()))?;
        Ok(t)
    }

    pub fn row(&self, id: &str) -> Option<&SpecRow> {
        self.rows.iter().find(|r| r.id == id)
    }

    /// How the table differs from its milestone's frozen copy, one line per
    /// difference (empty: none): a row added, gone, or with another limit,
    /// sense, kind, required figure, magnitude, measurement set or statistic;
    /// a corner added, gone, moved or at another process, passives,
    /// temperature or supply; another Monte Carlo count or seed. An error
    /// when the table has no milestone or its copy cannot be read.
    pub fn milestone_drift(&self) -> Result<Vec<String>> {
        let m = self.milestone.as_ref().with_context(|| format!("{} has no milestone", self.block.name))?;
        let path = self.root.join(&m.frozen);
        let text = std::fs::read_to_string(&path).with_context(|| format!("cannot read the milestone copy {}", path.display()))?;
        let f: Frozen = toml::from_str(&text).with_context(|| format!("the milestone copy {} is malformed", path.display()))?;
        Ok(self.drift_from(&f))
    }

    /// `milestone_drift` against a frozen copy already read.
    pub fn drift_from(&self, f: &Frozen) -> Vec<String> {
        let mut d = Vec::new();
        for fr in &f.rows {
            let Some(r) = self.row(&fr.id) else {
                d.push(format!("row {}: in the milestone, gone from the table", fr.id));
                continue;
            };
            let mut diff = |what: &str, now: String, then: String| {
                if now != then {
                    d.push(format!("row {}: {what} {now}, the milestone's {then}", fr.id));
                }
            };
            diff("limit", format!("{:e}", r.limit), format!("{:e}", fr.limit));
            diff("sense", format!("{:?}", r.sense), format!("{:?}", fr.sense));
            diff("kind", r.kind.name().into(), fr.kind.name().into());
            diff("required", format!("{:?}", r.required), format!("{:?}", fr.required));
            diff("magnitude", r.magnitude.to_string(), fr.magnitude.to_string());
            diff("over", format!("{:?}", r.over), format!("{:?}", fr.over));
            diff("stat", format!("{:?}", r.stat), format!("{:?}", fr.stat));
        }
        for r in self.rows.iter().filter(|r| !f.rows.iter().any(|fr| fr.id == r.id)) {
            d.push(format!("row {}: in the table, not in the milestone", r.id));
        }
        let names = |cs: &[Corner]| cs.iter().map(|c| c.name.clone()).collect::<Vec<_>>();
        if names(&self.corners) != names(&f.corners) {
            d.push(format!("corners {:?}, the milestone's {:?}", names(&self.corners), names(&f.corners)));
        }
        for fc in &f.corners {
            if let Some(c) = self.corner(&fc.name) {
                if c != fc {
                    d.push(format!(
                        "corner {}: {:?} {:?} {} C {} V, the milestone's {:?} {:?} {} C {} V",
                        c.name, c.process, c.passives, c.temp, c.vdd, fc.process, fc.passives, fc.temp, fc.vdd
                    ));
                }
            }
        }
        let (c, fc) = (&self.conditions, &f.conditions);
        for (what, now, then) in [("mc_runs", c.mc_runs, fc.mc_runs), ("mc_runs_full", c.mc_runs_full, fc.mc_runs_full), ("mc_seed", c.mc_seed, fc.mc_seed)] {
            if now != then {
                d.push(format!("{what} {now}, the milestone's {then}"));
            }
        }
        d
    }

    pub fn corner(&self, name: &str) -> Option<&Corner> {
        self.corners.iter().find(|c| c.name == name)
    }

    pub fn estimate(&self, id: &str) -> Option<&Estimate> {
        self.estimates.iter().find(|e| e.id() == id)
    }

    /// The block's bench folder.
    pub fn bench_dir(&self) -> PathBuf {
        let rel = self.block.benches.clone().unwrap_or_else(|| format!("benches/{}", self.block.name));
        self.root.join(rel)
    }

    /// Benches run at every corner: those of corner rows, of corner checks
    /// and of every estimate's op points.
    pub fn corner_benches(&self) -> BTreeSet<String> {
        let mut s = BTreeSet::new();
        for r in self.rows.iter().filter(|r| r.over == Over::Corners && r.built()) {
            s.insert(r.bench.clone());
        }
        for c in self.checks.iter().filter(|c| c.over == Over::Corners) {
            for a in [&c.a, &c.b] {
                if let Ok(Addr::Figure { bench, .. }) = Addr::parse(a) {
                    s.insert(bench);
                }
            }
        }
        for e in &self.estimates {
            s.insert(e.from().to_string());
        }
        s
    }

    /// Benches run once over the Monte Carlo draws (mismatch section).
    pub fn mc_benches(&self) -> BTreeSet<String> {
        let mut s = BTreeSet::new();
        for r in self.rows.iter().filter(|r| r.over == Over::MonteCarlo && r.built()) {
            s.insert(r.bench.clone());
        }
        for c in self.checks.iter().filter(|c| c.over == Over::MonteCarlo) {
            for a in [&c.a, &c.b] {
                if let Ok(Addr::Stat { bench, .. }) = Addr::parse(a) {
                    s.insert(bench);
                }
            }
        }
        s
    }

    /// The rules a table must keep: unique ids, well-formed addresses, a
    /// reason for every revised or added limit, and a revision of at most a
    /// factor of 2 (6 dB, 10 degrees).
    pub fn validate(&self) -> Result<()> {
        let mut seen = BTreeSet::new();
        for c in &self.cosim {
            if !ident(&c.name) || !ident(&c.top) || !seen.insert(&c.name) {
                bail!("[[cosim]] {}: name and top are lower case, digits and _, each name once", c.name);
            }
            if c.sources.is_empty() || c.sources.iter().any(|s| s.is_empty() || s.starts_with('/') || s.split('/').any(|p| p == "..")) {
                bail!("[[cosim]] {}: sources are the Verilog files, paths inside the repository", c.name);
            }
        }
        let mut seen = BTreeSet::new();
        for r in &self.rows {
            if !seen.insert(&r.id) {
                bail!("row id {} appears twice", r.id);
            }
            if !r.limit.is_finite() {
                bail!("row {}: limit is not a number", r.id);
            }
            if !ident(&r.bench) || !ident(&r.key) {
                bail!("row {}: bench `{}` and key `{}` must be lower case, digits and _", r.id, r.bench, r.key);
            }
            match (r.over, r.stat) {
                (Over::MonteCarlo, None) => bail!("row {}: a Monte Carlo row names its statistic (stat = \"sigma\", ...)", r.id),
                (Over::Corners, Some(_)) => bail!("row {}: a statistic belongs to a Monte Carlo row (over = \"montecarlo\")", r.id),
                _ => {}
            }
            match r.required {
                Some(b) if r.revised() => {
                    if r.reason.trim().is_empty() {
                        bail!("row {}: limit {} differs from the requirements' {} without a reason", r.id, r.limit, b);
                    }
                    revision_within_bounds(r, b)?;
                }
                None if r.reason.trim().is_empty() => bail!("row {}: the requirements give no figure; say where the limit comes from (reason)", r.id),
                _ => {}
            }
            if let Some(sw) = &r.sweep {
                if !self.sweeps.contains_key(sw) {
                    bail!("row {}: sweep {sw} is not one of the table's [sweeps]", r.id);
                }
            }
            if r.out_of_reach.is_some() && r.attempts.len() < 3 {
                bail!("row {}: a row is out of reach only after three recorded attempts ({} recorded)", r.id, r.attempts.len());
            }
            if r.pending.as_deref().is_some_and(|w| w.trim().is_empty()) {
                bail!("row {}: a pending row says why (which part of the work writes its bench)", r.id);
            }
            if r.out_of_reach.is_some() && r.kind != Kind::Binding {
                bail!("row {}: only a binding row is declared out of reach", r.id);
            }
        }
        for (n, sw) in &self.sweeps {
            let k = (sw.to - sw.from) / sw.step;
            if !ident(n) || !(sw.step > 0.0) || !(k >= 1.0) || (k - k.round()).abs() > 1e-6 {
                bail!("sweep {n}: a name of lower case, digits and _, and from < to in whole steps > 0");
            }
        }
        for s in &self.block.shown {
            match Addr::parse(&s.figure) {
                Ok(Addr::Figure { bench, .. }) if self.corner_benches().contains(&bench) => {}
                _ => bail!("shown {}: a <bench>.<key> of a bench the table runs at its corners", s.figure),
            }
        }
        let mut iids = BTreeSet::new();
        for it in &self.items {
            if !ident(&it.id) || !iids.insert(&it.id) || self.row(&it.id).is_some() {
                bail!("item {}: ids are unique (among rows too), lower case, digits and _", it.id);
            }
            if let Some(p) = &it.proof {
                match p.split_once("::") {
                    Some((f, t)) if f.ends_with(".rs") && ident(t) => {}
                    _ => bail!("item {}: proof `{p}` is not <file.rs>::<test fn>", it.id),
                }
            }
            if it.kind == ItemKind::Fault && it.proof.is_some() && it.faults.is_empty() {
                bail!("item {}: a fault item with a proof names its entries of tests/faults/manifest.toml (faults)", it.id);
            }
            if !it.faults.is_empty() && (it.kind != ItemKind::Fault || it.faults.iter().any(|f| f.split_once('/').is_none())) {
                bail!("item {}: faults are <block>/<name> entries of tests/faults/manifest.toml, on a fault item", it.id);
            }
        }
        let mut ids = BTreeSet::new();
        for e in &self.estimates {
            if !ids.insert(e.id()) || !ident(e.id()) || !ident(e.from()) {
                bail!("estimate {}: ids are unique, lower case, digits and _; so is its bench", e.id());
            }
        }
        let mut cids = BTreeSet::new();
        for c in &self.checks {
            if !cids.insert(&c.id) {
                bail!("check id {} appears twice", c.id);
            }
            match (c.ratio, c.diff) {
                (Some(r), None) if r >= 1.0 => {}
                (None, Some(d)) if d >= 0.0 => {}
                (Some(r), Some(d)) if r >= 1.0 && d >= 0.0 => {}
                _ => bail!("check {}: give ratio (>= 1), diff (>= 0), or both (a ratio with a floor near zero)", c.id),
            }
            for a in [&c.a, &c.b] {
                let addr = Addr::parse(a).with_context(|| format!("check {}", c.id))?;
                match (&addr, c.over) {
                    (Addr::Estimate(id), _) if self.estimate(id).is_none() => bail!("check {}: no estimate {id} in the table", c.id),
                    (Addr::Stat { .. }, Over::Corners) => bail!("check {}: {a} is a Monte Carlo statistic; set over = \"montecarlo\"", c.id),
                    (Addr::Figure { .. }, Over::MonteCarlo) => bail!("check {}: {a} is a corner figure; a Monte Carlo check compares statistics or estimates", c.id),
                    _ => {}
                }
            }
        }
        if let Some(n) = &self.noise {
            for k in [&n.fmin, &n.fmax, &n.share_f] {
                if !self.params.contains_key(k) {
                    bail!("noise: {k} is not one of the table's [params]");
                }
            }
            let ids: BTreeSet<&String> = n.groups.iter().map(|g| &g.id).collect();
            if ids.len() != n.groups.len() || n.groups.iter().any(|g| !ident(&g.id) || g.instances.is_empty()) {
                bail!("noise: group ids are unique, lower case, digits and _, each with its instances");
            }
            for g in [&n.eq2, &n.eq3].into_iter().chain(&n.share) {
                if !ids.contains(g) {
                    bail!("noise: {g} is not one of its groups");
                }
            }
        }
        if self.corners.is_empty() {
            bail!("no corners");
        }
        let mut names = BTreeSet::new();
        for c in &self.corners {
            if !names.insert(&c.name) || !ident(&c.name) || c.name == "mc" {
                bail!("corner names are unique, lower case, and not `mc` (the Monte Carlo's): {}", c.name);
            }
        }
        if let Some(x) = &self.extraction {
            for c in &x.corners {
                if self.corner(c).is_none() {
                    bail!("extraction corner {c} is not one of the table's corners");
                }
            }
            if let Some(m) = &x.magic {
                if x.tool != "magic" {
                    bail!("[extraction.magic] gives Magic's settings but the extraction's tool is {:?}", x.tool);
                }
                let word = |s: &str| !s.is_empty() && s.chars().all(|c| c.is_ascii_alphanumeric() || c == '_');
                let style_ok = match m.style.split_once('(') {
                    Some((name, rest)) => word(name) && rest.strip_suffix(')').is_some_and(|v| v.is_empty() || word(v)),
                    None => word(&m.style),
                };
                if !style_ok {
                    bail!("[extraction.magic]: style {:?} is not a style name (letters, digits, _, a variant in parentheses: ngspice())", m.style);
                }
                if !(m.extresist_tolerance.is_finite() && m.extresist_tolerance > 0.0) || [m.cthresh_ff, m.rthresh_ohm].iter().any(|v| !(v.is_finite() && *v >= 0.0)) {
                    bail!("[extraction.magic]: extresist_tolerance above 0, cthresh_ff and rthresh_ohm 0 or more");
                }
            }
        }
        if let Some(g) = &self.pvt {
            if g.processes.is_empty() || g.temps.is_empty() || g.vdds.is_empty() || g.temps.iter().chain(&g.vdds).any(|x| !x.is_finite()) || g.vdds.iter().any(|v| *v <= 0.0) {
                bail!("[pvt]: processes, temps and vdds each name at least one point, every supply above 0 V");
            }
        }
        if let Some(l) = &self.layout_check {
            let m_ok = l.mirror.as_ref().map_or(true, |m| m.area_tol >= 0.0 && m.area_tol_um2 >= 0.0 && m.centroid_tol_nm >= 0 && m.exempt_margin_nm >= 0);
            if l.centroid_tol_nm < 0 || !m_ok {
                bail!("[layout_check]: every tolerance is 0 or more");
            }
        }
        for k in self.params.keys() {
            if !ident(k) || self.conditions.as_params().iter().any(|(n, _)| n == k) {
                bail!("param {k}: lower case, digits and _, and not a condition's name");
            }
        }
        if let Some(a) = &self.admit {
            a.validate()?;
        }
        Ok(())
    }
}

/// The checklist that ties the requirements to the tables
/// (specs/requirements.toml) sits beside them and is not a table.
pub const CHECKLIST: &str = "requirements.toml";

/// Is this file of specs/ a block's table?
pub fn is_table(p: &Path) -> bool {
    p.extension().map(|x| x == "toml").unwrap_or(false) && p.file_name().map(|n| n != CHECKLIST).unwrap_or(false)
}

/// Every block's table in a specs folder (the checklist left out), by file
/// name.
pub fn tables_in(specs: &Path) -> Result<Vec<SpecTable>> {
    let mut paths: Vec<_> = std::fs::read_dir(specs).with_context(|| format!("cannot read {}", specs.display()))?.filter_map(|e| e.ok().map(|e| e.path())).filter(|p| is_table(p)).collect();
    paths.sort();
    paths.iter().map(|p| SpecTable::load(p)).collect()
}

/// A limit may move by a factor of 2 at most: 6 dB on a dB row, 10 degrees on
/// a phase row, a ratio of 2 otherwise.
pub fn revision_within_bounds(r: &SpecRow, required: f64) -> Result<()> {
    let ok = match r.unit.as_str() {
        "dB" => (r.limit - required).abs() <= 6.0 + 1e-9,
        "deg" => (r.limit - required).abs() <= 10.0 + 1e-9,
        _ => {
            if required == 0.0 || r.limit == 0.0 || required.signum() != r.limit.signum() {
                false
            } else {
                let ratio = (r.limit / required).abs();
                (0.5 - 1e-9..=2.0 + 1e-9).contains(&ratio)
            }
        }
    };
    if !ok {
        bail!("row {}: limit {} is more than a factor of 2 (6 dB, 10 deg) from the requirements' {}", r.id, r.limit, required);
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    /// Magic's settings are the table's `[extraction.magic]`, and only
    /// there: a copy asking for a capacitance threshold in `[extraction]`
    /// itself is refused naming the field; a style that is not a style
    /// name, a negative threshold, a tolerance of 0, an unknown setting or
    /// Magic's settings under another tool are refused too.
    #[test]
    fn magic_settings_only_in_their_section_and_in_range() {
        let root = Path::new(env!("CARGO_MANIFEST_DIR")).ancestors().nth(2).unwrap().to_path_buf();
        let text = std::fs::read_to_string(root.join("specs/ota5t.toml")).unwrap();
        let d = std::env::temp_dir().join(format!("spec-magic-{}", std::process::id()));
        std::fs::create_dir_all(d.join("specs")).unwrap();
        let p = d.join("specs/ota5t.toml");
        let load = |t: &str| {
            std::fs::write(&p, t).unwrap();
            SpecTable::load(&p)
        };
        let m = load(&text).unwrap().extraction.unwrap().magic.expect("specs/ota5t.toml has [extraction.magic]");
        assert_eq!(m, MagicExtraction { style: "ngspice()".into(), extresist_tolerance: 10.0, cthresh_ff: 0.0, rthresh_ohm: 0.0 });
        let with = text.replacen("[extraction]\n", "[extraction]\ncthresh = 1e-15\n", 1);
        assert_ne!(with, text);
        assert!(format!("{:#}", load(&with).unwrap_err()).contains("cthresh"));
        let changed = |from: &str, to: &str| {
            assert_eq!(text.matches(from).count(), 1, "{from:?} as written");
            load(&text.replace(from, to))
        };
        assert_eq!(changed("\ncthresh_ff = 0\n", "\ncthresh_ff = 0.5\n").unwrap().extraction.unwrap().magic.unwrap().cthresh_ff, 0.5);
        for (from, to, why) in [
            ("\nstyle = \"ngspice()\"\n", "\nstyle = \"ngspice() ; exit\"\n", "style"),
            ("\nstyle = \"ngspice()\"\n", "\nstyle = \"\"\n", "style"),
            ("\ncthresh_ff = 0\n", "\ncthresh_ff = -1\n", "cthresh_ff"),
            ("\nrthresh_ohm = 0\n", "\nrthresh_ohm = nan\n", "rthresh_ohm"),
            ("\nextresist_tolerance = 10\n", "\nextresist_tolerance = 0\n", "extresist_tolerance"),
            ("\nrthresh_ohm = 0\n", "\nrthresh_ohm = 0\nsimplify = true\n", "simplify"),
            ("\ntool = \"magic\"\n", "\ntool = \"other\"\n", "tool"),
        ] {
            let e = format!("{:#}", changed(from, to).unwrap_err());
            assert!(e.contains(why), "{to:?}: {e}");
        }
        std::fs::remove_dir_all(&d).ok();
    }

    /// Every table with a milestone holds to its frozen copy today; a copy
    /// of lab1_ota's table with one corner's temperature changed (the ss
    /// corner at 27 C, not 125 C) drifts, naming the corner, and so does
    /// each other frozen term changed in memory.
    #[test]
    fn a_table_that_drifts_from_its_milestone_is_named() {
        let root = Path::new(env!("CARGO_MANIFEST_DIR")).ancestors().nth(2).unwrap().to_path_buf();
        for b in ["lab1_ota", "lab2_biquads"] {
            let t = SpecTable::load(&root.join(format!("specs/{b}.toml"))).unwrap();
            assert_eq!(t.milestone_drift().unwrap(), Vec::<String>::new(), "{b}");
        }
        // the copy, beside a copy of its milestone
        let d = std::env::temp_dir().join(format!("spec-milestone-drift-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&d);
        std::fs::create_dir_all(d.join("specs/milestones")).unwrap();
        std::fs::copy(root.join("specs/milestones/lab1_ota.toml"), d.join("specs/milestones/lab1_ota.toml")).unwrap();
        let text = std::fs::read_to_string(root.join("specs/lab1_ota.toml")).unwrap();
        let ss = "name = \"ss\"\nprocess = \"ss\"\ntemp = 125\n";
        assert_eq!(text.matches(ss).count(), 1, "the ss corner as written");
        std::fs::write(d.join("specs/lab1_ota.toml"), text.replace(ss, &ss.replace("125", "27"))).unwrap();
        let t = SpecTable::load(&d.join("specs/lab1_ota.toml")).unwrap();
        let drift = t.milestone_drift().unwrap();
        assert!(drift.len() == 1 && drift[0].starts_with("corner ss:") && drift[0].contains("27 C") && drift[0].contains("125 C"), "{drift:?}");
        // the copy as it was holds
        std::fs::write(d.join("specs/lab1_ota.toml"), &text).unwrap();
        let t = SpecTable::load(&d.join("specs/lab1_ota.toml")).unwrap();
        assert!(t.milestone_drift().unwrap().is_empty());
        // each other term, one at a time
        let sigma = t.rows.iter().position(|r| r.id == "offset_sigma").unwrap();
        let cases: Vec<(&str, Box<dyn Fn(&mut SpecTable)>)> = vec![
            ("corner ss:", Box::new(|t| t.corners[1].vdd = 1.8)),
            ("corner ff:", Box::new(|t| t.corners[2].process = kit::Process::Fs)),
            ("corner tt:", Box::new(|t| t.corners[0].passives = Some(kit::Process::Hh))),
            ("corners [", Box::new(|t| t.corners.swap(1, 2))),
            ("corners [", Box::new(|t| { t.corners.pop(); })),
            ("mc_runs 20", Box::new(|t| t.conditions.mc_runs = 20)),
            ("mc_runs_full 100", Box::new(|t| t.conditions.mc_runs_full = 100)),
            ("mc_seed 7", Box::new(|t| t.conditions.mc_seed = 7)),
            ("row offset_sigma: stat", Box::new(move |t| t.rows[sigma].stat = Some(Stat::Max))),
            ("row offset_sigma: over", Box::new(move |t| { t.rows[sigma].over = Over::Corners; t.rows[sigma].stat = None; })),
            ("row offset_sigma: limit", Box::new(move |t| t.rows[sigma].limit *= 1.5)),
            ("row offset_sigma: in the milestone, gone", Box::new(move |t| { t.rows.remove(sigma); })),
        ];
        for (want, change) in cases {
            let mut c = t.clone();
            change(&mut c);
            let drift = c.milestone_drift().unwrap();
            assert!(drift.iter().any(|x| x.starts_with(want)), "{want}: {drift:?}");
        }
        // a copy that freezes no corners is refused
        let frozen = std::fs::read_to_string(d.join("specs/milestones/lab1_ota.toml")).unwrap();
        let cut = frozen.find("[[corners]]").unwrap();
        let rows = frozen.find("[[rows]]").unwrap();
        std::fs::write(d.join("specs/milestones/lab1_ota.toml"), format!("{}{}", &frozen[..cut], &frozen[rows..])).unwrap();
        let e = format!("{:#}", t.milestone_drift().unwrap_err());
        assert!(e.contains("malformed") && e.contains("corners"), "{e}");
        std::fs::remove_dir_all(&d).ok();
    }

    fn row(sense: Sense, limit: f64) -> SpecRow {
        SpecRow {
            id: "x".into(),
            desc: String::new(),
            bench: "b".into(),
            key: "x".into(),
            stat: None,
            limit,
            sense,
            unit: "dB".into(),
            kind: Kind::Binding,
            required: Some(limit),
            reason: String::new(),
            magnitude: false,
            over: Over::Corners,
            sweep: None,
            attempts: vec![],
            out_of_reach: None,
            pending: None,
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
        r.required = Some(60.0);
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

    #[test]
    fn statistics() {
        let xs = [1.0, 2.0, 3.0, 4.0];
        assert!((Stat::Sigma.of(&xs).unwrap() - (5.0f64 / 3.0).sqrt()).abs() < 1e-12);
        assert_eq!(Stat::Mean.of(&xs), Some(2.5));
        assert_eq!(Stat::Median.of(&xs), Some(2.5));
        assert_eq!(Stat::Median.of(&[3.0, 1.0, 2.0]), Some(2.0));
        assert_eq!(Stat::Min.of(&xs), Some(1.0));
        assert_eq!(Stat::Max.of(&xs), Some(4.0));
        assert_eq!(Stat::AbsMax.of(&[-5.0, 2.0]), Some(5.0));
        assert_eq!(Stat::Sigma.of(&[1.0]), None);
        assert_eq!(Stat::Mean.of(&[]), None);
    }

    /// Every order of unequal draws (each of the 24 of four) gives the same
    /// statistic: a fold seeded from the wrong end, or min and max swapped,
    /// fails in some order.
    #[test]
    fn statistics_in_every_order() {
        let xs = [3.0, -7.0, 5.0, 1.0];
        let mut orders = vec![];
        for a in 0..4usize {
            for b in (0..4).filter(|&b| b != a) {
                for c in (0..4).filter(|&c| c != a && c != b) {
                    // the one index left (0 + 1 + 2 + 3 = 6)
                    let d = 6 - a - b - c;
                    orders.push([xs[a], xs[b], xs[c], xs[d]]);
                }
            }
        }
        assert_eq!(orders.len(), 24);
        for o in &orders {
            assert_eq!(Stat::Min.of(o), Some(-7.0), "{o:?}");
            assert_eq!(Stat::Max.of(o), Some(5.0), "{o:?}");
            assert_eq!(Stat::AbsMax.of(o), Some(7.0), "{o:?}");
            assert_eq!(Stat::Median.of(o), Some(2.0), "{o:?}");
            assert_eq!(Stat::Mean.of(o), Some(0.5), "{o:?}");
        }
        // all negative: the largest magnitude is not the max
        assert_eq!(Stat::AbsMax.of(&[-2.0, -9.0, -4.0]), Some(9.0));
        assert_eq!(Stat::Max.of(&[-2.0, -9.0, -4.0]), Some(-2.0));
    }

    /// The worse of two unequal figures, given in both orders, for a min, a
    /// max and a magnitude row of each sense.
    #[test]
    fn worst_in_both_orders_for_each_sense() {
        let (lo, hi) = (-5.0, 3.0);
        let min = row(Sense::Min, 0.0);
        let max = row(Sense::Max, 0.0);
        let (mut mag_max, mut mag_min) = (max.clone(), min.clone());
        mag_max.magnitude = true;
        mag_min.magnitude = true;
        for (r, want, what) in [(&min, lo, "min"), (&max, hi, "max"), (&mag_max, lo, "magnitude max: |-5| > |3|"), (&mag_min, hi, "magnitude min: |3| < |-5|")] {
            assert_eq!(r.worst(lo, hi), want, "{what}");
            assert_eq!(r.worst(hi, lo), want, "{what}, reversed");
        }
    }

    #[test]
    fn addresses() {
        assert_eq!(Addr::parse("ac_ol.gbw_hz").unwrap(), Addr::Figure { bench: "ac_ol".into(), key: "gbw_hz".into() });
        assert_eq!(Addr::parse("mc.offset_v.sigma").unwrap(), Addr::Stat { bench: "mc".into(), key: "offset_v".into(), stat: Stat::Sigma });
        assert_eq!(Addr::parse("estimate.pelgrom").unwrap(), Addr::Estimate("pelgrom".into()));
        for bad in ["", "gbw", "a.b.c.d", "mc.x.variance", "AC.gbw", "a..b", "a.b c"] {
            assert!(Addr::parse(bad).is_err(), "{bad}");
        }
    }

    #[test]
    fn checks_compare_signed_figures() {
        let c = Check { id: "c".into(), desc: String::new(), a: "a.x".into(), b: "b.x".into(), ratio: Some(1.3), diff: None, unit: "V".into(), over: Over::Corners, netlist: None };
        assert!(c.agree(1.0, 1.2));
        assert!(!c.agree(1.0, 2.0), "a factor of 2");
        assert!(!c.agree(-1.0e-3, 1.0e-3), "a swapped sign");
        assert!(c.agree(-1.0e-3, -1.1e-3));
        assert!(!c.agree(f64::NAN, 1.0));
        let d = Check { ratio: None, diff: Some(5.0), ..c };
        assert!(d.agree(60.0, 64.9));
        assert!(!d.agree(60.0, 65.1));
        assert!(!d.agree(30.0, 60.0));
        // both: a floor near zero, the ratio beyond it
        let e = Check { ratio: Some(1.2), diff: Some(1e-6), ..d };
        assert!(e.agree(3e-13, -2e-13) && e.agree(17e-3, 16e-3));
        assert!(!e.agree(17e-3, -17e-3) && !e.agree(17e-3, 8.5e-3) && !e.agree(5e-6, 2e-6));
    }

    #[test]
    fn sweeps_count_whole_steps() {
        let s = |from, to, step| Sweep { desc: String::new(), from, to, step, unit: "Hz".into() };
        let fc = s(0.3e6, 3.6e6, 0.3e6).values();
        assert_eq!(fc.len(), 12);
        assert!((fc[11] - 3.6e6).abs() < 1e-3 && (fc[6] - 2.1e6).abs() < 1e-3);
        assert_eq!(s(-40.0, 0.0, 0.5).values().len(), 81);
    }

    /// A pending row names why, runs no bench and is graded nowhere.
    #[test]
    fn a_pending_row_runs_no_bench() {
        let specs = Path::new(env!("CARGO_MANIFEST_DIR")).join("../../specs/lab2_biquads.toml");
        let mut t = SpecTable::load(&specs).unwrap();
        // the one row of its bench, made pending: its bench runs no more
        let r = t.rows.iter().find(|r| r.id == "idd").expect("lab 2's idd row (the op bench's only row)").clone();
        t.rows.iter_mut().find(|x| x.id == r.id).unwrap().pending = Some("a later part".into());
        t.estimates.clear();
        t.checks.retain(|c| !c.a.starts_with("op.") && !c.b.starts_with("op.") && !c.a.starts_with("estimate.") && !c.b.starts_with("estimate."));
        assert!(!t.corner_benches().contains(&r.bench) && !t.mc_benches().contains(&r.bench));
        t.rows.iter_mut().find(|x| x.id == r.id).unwrap().pending = Some("  ".into());
        assert!(t.validate().unwrap_err().to_string().contains("says why"));
        t.rows.iter_mut().find(|x| x.id == r.id).unwrap().pending = None;
        assert!(t.validate().is_ok() && t.corner_benches().contains(&r.bench));
    }

    /// `[admit]`: full kit names each once; each count bound the
    /// reference's count times its factor, rounded up, and nothing else.
    #[test]
    fn admission_terms_are_validated() {
        let b = |reference, factor, bound| Some(CountBound { reference, factor, bound });
        let good = Admission { kit_devices: vec!["sky130_fd_pr__nfet_01v8".into()], devices: b(57, 3.0, 171), nets: b(475, 1.5, 713), timepoints: None, iterations: b(139, 10.0, 1390) };
        assert!(good.validate().is_ok());
        for bad in [
            Admission { kit_devices: vec![], ..good.clone() },
            Admission { kit_devices: vec!["nfet_01v8".into()], ..good.clone() },
            Admission { kit_devices: vec!["sky130_fd_pr__NFET_01v8".into()], ..good.clone() },
            Admission { kit_devices: vec!["sky130_fd_pr__nfet_01v8".into(), "sky130_fd_pr__nfet_01v8".into()], ..good.clone() },
            Admission { devices: b(57, 3.0, 172), ..good.clone() },
            Admission { nets: b(475, 1.5, 712), ..good.clone() },
            Admission { timepoints: b(0, 4.0, 0), ..good.clone() },
            Admission { iterations: b(139, 0.5, 70), ..good.clone() },
        ] {
            assert!(bad.validate().is_err(), "{bad:?}");
        }
    }

    #[test]
    fn every_committed_table_loads() {
        let specs = Path::new(env!("CARGO_MANIFEST_DIR")).join("../../specs");
        let mut n = 0;
        for e in std::fs::read_dir(&specs).unwrap() {
            let p = e.unwrap().path();
            if is_table(&p) {
                let t = SpecTable::load(&p).unwrap_or_else(|e| panic!("{e:#}"));
                assert!(t.bench_dir().ends_with(format!("benches/{}", t.block.name)));
                n += 1;
            }
        }
        assert!(n >= 2);
    }
}
