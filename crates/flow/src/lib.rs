//! The reference flow, in the order a block travels it:
//! views (SPICE, GDS, LEF) -> sign-off (DRC x2, LVS, layout check, LEF check,
//! extraction) -> characterization before and after layout -> datasheet.
//! `unmet` gathers the one list of binding figures not yet met.

pub mod checklist;
pub mod datasheet;
pub mod figures;
pub mod pvt;
pub mod record;
pub mod tuning;
pub mod unmet;
pub mod va;

use anyhow::{bail, Context, Result};
use serde::{Deserialize, Serialize};
use signoff::{DeviceKind, DummyPattern, LayoutIntent, MatchedIntent, PexMode, RingIntent, RingKind};
use spec::SpecTable;
use std::path::{Path, PathBuf};
use std::time::Instant;

/// Blocks that have a reference circuit (a generator in `cells`).
pub const CELLS: &[&str] = &["ota5t", "lab1_ota", "nquad", "mim_pair", "hpo_pair", "lab2_biquads", "lab3_cap_array", "lab3_filter", "lab4_gain_array", "lab5_aft"];
/// Of those, the ones laid out (a GDS and a LEF besides the schematic).
pub const LAID_OUT: &[&str] = &["ota5t", "lab1_ota", "nquad", "mim_pair", "hpo_pair"];

/// The repository's root: where `specs/` lives.
pub fn repo_root() -> PathBuf {
    let here = Path::new(env!("CARGO_MANIFEST_DIR"));
    here.ancestors().nth(2).map(Path::to_path_buf).unwrap_or_else(|| PathBuf::from("."))
}

pub fn spec_path(block: &str) -> PathBuf {
    repo_root().join("specs").join(format!("{block}.toml"))
}

pub fn load_table(block: &str) -> Result<SpecTable> {
    SpecTable::load(&spec_path(block))
}

/// build/<block>/, where `make` leaves every view and report.
pub fn cell_dir(block: &str) -> PathBuf {
    repo_root().join("build").join(block)
}

pub fn jobs() -> usize {
    std::thread::available_parallelism().map(|n| n.get()).unwrap_or(2)
}

/// Write a cell's views into `dir`: its schematic, and its GDS and LEF where
/// it is laid out.
pub fn views(block: &str, dir: &Path) -> Result<()> {
    match block {
        "ota5t" => cells::ota5t::Ota5t::new(cells::ota5t::Sizing::design()).write_views(dir),
        "nquad" => cells::nquad::Nquad::new(cells::nquad::Sizing::design()).write_views(dir),
        "mim_pair" => cells::mim_pair::MimPair::new(cells::mim_pair::Sizing::design()).write_views(dir),
        "hpo_pair" => cells::hpo_pair::HpoPair::new(cells::hpo_pair::Sizing::design()).write_views(dir),
        "lab1_ota" => cells::lab1_ota::Lab1Ota::new(cells::lab1_ota::Sizing::design()).write_views(dir),
        // schematic only: labs 2 and 3 are not laid out
        "lab2_biquads" => cells::lab2_biquads::Lab2Biquads::new().write_views(dir),
        "lab3_cap_array" => cells::lab3_cap_array::Lab3CapArray::new().write_views(dir),
        "lab4_gain_array" => cells::lab4_gain_array::Lab4GainArray::new().write_views(dir),
        "lab3_filter" => cells::lab3_cap_array::in_filter::write_views(dir),
        // lab 5's analog half (the search is Verilog, outside it)
        "lab5_aft" => cells::lab5_aft::Lab5AftAnalog::new().write_views(dir),
        _ => bail!("no generator for block {block}; known: {}", CELLS.join(", ")),
    }
}

/// A matched group of the layout check: devices on nets A and B sharing a
/// centroid within `tol` nm (the table's), with their dummies.
fn matched(name: &str, kind: DeviceKind, a: &str, b: &str, dummy: &str, dummies: DummyPattern, tol: i64) -> MatchedIntent {
    MatchedIntent { name: name.into(), kind, a_net: a.into(), b_net: b.into(), dummy_net: dummy.into(), centroid_tol_nm: tol, dummies }
}

fn nets(n: &[&str]) -> Vec<String> {
    n.iter().map(|s| s.to_string()).collect()
}

/// What the layout check expects of a block's cell (its table loaded):
/// see `intent_of`.
pub fn intent(block: &str) -> Result<LayoutIntent> {
    intent_of(&load_table(block)?)
}

/// What the layout check expects of a cell, from its description: which
/// nets form each matched group and its dummies, and what each guard ring
/// guards; the tolerances are the table's `[layout_check]` (a table
/// without it, or a differential cell's without its mirror tolerances, is
/// refused; mirror tolerances for a cell with no mirrored pairs too).
pub fn intent_of(table: &SpecTable) -> Result<LayoutIntent> {
    use DeviceKind::{Mim, Mos, Res};
    use DummyPattern::{Around, Ends};
    let block = table.block.name.as_str();
    let lc = table.layout_check.as_ref().with_context(|| format!("specs/{block}.toml has no [layout_check] (centroid_tol_nm): the layout check has no tolerance to hold the cell to"))?;
    let tol = lc.centroid_tol_nm;
    let matched = |name: &str, kind, a: &str, b: &str, dummy: &str, dummies| matched(name, kind, a, b, dummy, dummies, tol);
    let p_ring = |n: &[&str]| RingIntent { kind: RingKind::PTap, guards_nets: nets(n) };
    let mut mirror = None;
    let mirror_pairs: &[(&str, &str)] = if block == "lab1_ota" { &cells::lab1_ota::floorplan::MIRROR_PAIRS } else { &[] };
    match (&lc.mirror, mirror_pairs.is_empty()) {
        (None, false) => bail!("specs/{block}.toml has no [layout_check.mirror]: {block} is differential and its mirror check needs the table's tolerances"),
        (Some(_), true) => bail!("specs/{block}.toml gives [layout_check.mirror] but {block} names no mirrored pairs: the tolerances would check nothing"),
        (Some(m), false) => {
            mirror = Some(signoff::MirrorIntent {
                pairs: mirror_pairs.iter().map(|(a, b)| (a.to_string(), b.to_string())).collect(),
                axis_x2_nm: None,
                area_tol: m.area_tol,
                area_tol_um2: m.area_tol_um2,
                centroid_tol_nm: m.centroid_tol_nm,
                // the matched arrays are judged by their centroids
                exempt_groups: true,
                exempt_margin_nm: m.exempt_margin_nm,
            })
        }
        (None, true) => {}
    }
    let (pairs, rings) = match block {
        "lab1_ota" => {
            (
                vec![
                    matched("pair", Mos, "inp", "inn", "vss", Ends),
                    // the Miller capacitors by their top plates (z1, z2): AB/BA, no dummies
                    matched("cc", Mim, "z1", "z2", "vss", DummyPattern::None),
                    matched("cs", Mim, "cmsp", "cmsn", "vss", DummyPattern::None),
                    matched("rz", Res, "d1", "d2", "vss", Ends),
                    matched("rs", Res, "cmsp", "cmsn", "vss", Ends),
                ],
                vec![
                    // every nfet in a p+ ring (the pair in its own), the
                    // resistor rows and capacitor arrays in theirs
                    p_ring(&["inp", "inn", "ibias", "cmt", "cmx", "vcmref", "cmsp", "cmsn", "z1", "z2"]),
                    // the pfets in the n+ ring (by their gates on cmfb and
                    // cref; M6/M7's, on d1/d2, share it)
                    RingIntent { kind: RingKind::NTap, guards_nets: nets(&["cmfb", "cref"]) },
                ],
            )
        }
        "ota5t" => (
            vec![matched("pair", Mos, "inp", "inn", "vss", Ends)],
            vec![
                // the nfets (pair, dummies, tail, bias) in the p+ ring
                RingIntent { kind: RingKind::PTap, guards_nets: nets(&["inp", "inn", "ibias", "vss"]) },
                // the pfet mirror (gates on the internal node x) in the n+ ring
                RingIntent { kind: RingKind::NTap, guards_nets: nets(&["x"]) },
            ],
        ),
        // ABBA over BAAB: a dummy at both ends of each row
        "nquad" => (vec![matched("pair", Mos, "ga", "gb", "vss", Ends)], vec![p_ring(&["ga", "gb", "vss"])]),
        // ABBA over BAAB ringed by dummy units; capacitors named by their top plates
        "mim_pair" => (vec![matched("caps", Mim, "a1", "b1", "vss", Around)], vec![p_ring(&["a1", "b1", "vss"])]),
        // ABBAABBA with a dummy at both ends
        "hpo_pair" => (vec![matched("res", Res, "a1", "b1", "vss", Ends)], vec![p_ring(&["a1", "b1", "vss"])]),
        _ => bail!("no layout intent for block {block}"),
    };
    Ok(LayoutIntent { top: block.into(), pairs, rings, mirror })
}

/// The outcome of every sign-off gate on one layout.
#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct Signoff {
    pub drc_klayout: usize,
    pub drc_klayout_rules: std::collections::BTreeMap<String, usize>,
    pub drc_magic: usize,
    pub drc_magic_rules: std::collections::BTreeMap<String, usize>,
    pub lvs_match: bool,
    pub lvs_problems: Vec<String>,
    pub layout_check_pass: bool,
    pub layout_findings: Vec<String>,
    pub lef_pass: bool,
    pub lef_findings: Vec<String>,
    /// the extraction that produced the post-layout netlist
    pub pex_mode: String,
    /// the capacitance threshold the graded extraction ran with, F, read
    /// back from its script (`pex_ran`'s cthresh); None when no extraction
    /// ran
    #[serde(default)]
    pub pex_cthresh: Option<f64>,
    /// the graded extraction's mode and Magic settings, read back from the
    /// script that ran (`signoff::magic::pex_ran`); None when no extraction
    /// ran, or in a sign-off made before they were recorded
    #[serde(default)]
    pub pex_ran: Option<signoff::magic::PexRan>,
    pub pex_netlist: Option<PathBuf>,
    /// the extractions made beside it (`c` beside `rc`), by mode
    #[serde(default)]
    pub pex_beside: Vec<(String, PathBuf)>,
    /// an R+C extraction's counts before and after each step (signoff::rc)
    #[serde(default)]
    pub pex_rc: Option<signoff::magic::RcSteps>,
    /// whether extraction was asked for (damaged copies skip it)
    pub pex_requested: bool,
    /// seconds per step, for the stage-time print
    pub seconds: Vec<(String, f64)>,
    /// the cell's outline (width, height), um, from its LEF
    #[serde(default)]
    pub size_um: Option<(f64, f64)>,
    /// who made this sign-off (`record`); None in one made before runs
    /// were recorded
    #[serde(default, skip_serializing_if = "Option::is_none")]
    pub run: Option<record::Run>,
}

/// The SIZE of a LEF macro, um.
fn lef_size(lef: &Path) -> Option<(f64, f64)> {
    let t = std::fs::read_to_string(lef).ok()?;
    let l = t.lines().map(str::trim).find(|l| l.starts_with("SIZE "))?;
    let w: Vec<&str> = l.trim_end_matches(';').split_whitespace().collect();
    match w[..] {
        ["SIZE", a, "BY", b] => Some((a.parse().ok()?, b.parse().ok()?)),
        _ => None,
    }
}

impl Signoff {
    /// The DRC gates alone, from the two decks' reports, for tests of the
    /// DRC verdict: nothing else ran, so every other gate reads as not
    /// passed (`pass()` is false) and only `drc_clean()` and the DRC lines
    /// of `failures()` say anything.
    pub fn from_drc(klayout: &signoff::DrcReport, magic: &signoff::DrcReport) -> Signoff {
        let not_run = || vec!["not run (a DRC-only sign-off)".to_string()];
        Signoff {
            drc_klayout: klayout.total,
            drc_klayout_rules: klayout.by_rule.clone(),
            drc_magic: magic.total,
            drc_magic_rules: magic.by_rule.clone(),
            lvs_match: false,
            lvs_problems: not_run(),
            layout_check_pass: false,
            layout_findings: not_run(),
            lef_pass: false,
            lef_findings: not_run(),
            pex_mode: String::new(),
            pex_cthresh: None,
            pex_ran: None,
            pex_netlist: None,
            pex_beside: vec![],
            pex_rc: None,
            pex_requested: false,
            seconds: vec![],
            size_um: None,
            run: None,
        }
    }
    /// The DRC verdict: both decks report zero.
    pub fn drc_clean(&self) -> bool {
        self.drc_klayout == 0 && self.drc_magic == 0
    }
    pub fn pass(&self) -> bool {
        self.drc_clean() && self.lvs_match && self.layout_check_pass && self.lef_pass && (self.pex_netlist.is_some() || !self.pex_requested)
    }
    /// Each failed gate, in words.
    pub fn failures(&self) -> Vec<String> {
        let mut f = Vec::new();
        if self.drc_klayout != 0 {
            f.push(format!("KLayout DRC: {} errors {:?}", self.drc_klayout, self.drc_klayout_rules));
        }
        if self.drc_magic != 0 {
            f.push(format!("Magic drc(full): {} errors {:?}", self.drc_magic, self.drc_magic_rules));
        }
        if !self.lvs_match {
            f.push(format!("LVS: {}", self.lvs_problems.join("; ")));
        }
        if !self.layout_check_pass {
            f.push(format!("layout check: {}", self.layout_findings.join("; ")));
        }
        if !self.lef_pass {
            f.push(format!("LEF check: {}", self.lef_findings.join("; ")));
        }
        if self.pex_requested && self.pex_netlist.is_none() {
            f.push("extraction: no post-layout netlist".into());
        }
        f
    }
}

fn timed<T>(log: &mut Vec<(String, f64)>, what: &str, f: impl FnOnce() -> Result<T>) -> Result<T> {
    let t = Instant::now();
    let r = f();
    log.push((what.to_string(), t.elapsed().as_secs_f64()));
    r
}

/// The reduction of an R+C extraction, from the table: both settings are
/// required where the mode is `rc` or `rc` is extracted beside (a missing
/// one is an error, never a default).
pub fn rc_reduction(x: &spec::Extraction) -> Result<signoff::rc::Reduction> {
    if x.mode != "rc" && !x.beside.iter().any(|b| b == "rc") {
        return Ok(signoff::rc::Reduction::default());
    }
    let (Some(max_degree), Some(tau_max_s), Some(tie_bodies)) = (x.rc_max_degree, x.rc_tau_max_s, x.rc_tie_bodies) else {
        bail!("an R+C extraction needs rc_max_degree, rc_tau_max_s and rc_tie_bodies in the table's [extraction]");
    };
    if max_degree == 0 && tau_max_s != 0.0 || !(tau_max_s >= 0.0) || !tau_max_s.is_finite() {
        bail!("rc_max_degree {max_degree} and rc_tau_max_s {tau_max_s} do not make a reduction (0 and 0 keep every node)");
    }
    Ok(signoff::rc::Reduction { max_degree, tau_max_s, tie_bodies })
}

/// Magic's extraction settings from the table's `[extraction.magic]`; a
/// table without them is refused (never a default).
pub fn pex_settings(x: &spec::Extraction) -> Result<signoff::magic::PexSettings> {
    let m = x.magic.as_ref().context("the table's [extraction] has no [extraction.magic] (style, extresist_tolerance, cthresh_ff, rthresh_ohm): the extraction has no settings to run with")?;
    let s = signoff::magic::PexSettings { style: m.style.clone(), extresist_tolerance: m.extresist_tolerance, cthresh_ff: m.cthresh_ff, rthresh_ohm: m.rthresh_ohm };
    s.check().context("[extraction.magic]")?;
    Ok(s)
}

/// How the sign-off extracts a block, all from its table: the graded
/// mode, the modes extracted beside it, the R+C reduction and Magic's
/// settings.
#[derive(Debug, Clone)]
pub struct PexPlan {
    /// the table's name of the graded mode
    pub mode: String,
    pub graded: PexMode,
    pub beside: Vec<(String, PexMode)>,
    pub reduction: signoff::rc::Reduction,
    pub settings: signoff::magic::PexSettings,
}

/// The table's `[extraction]` as the sign-off runs it; a table without
/// it, with a mode not c or rc, a mode both graded and beside, or without
/// Magic's settings is refused.
pub fn pex_plan(table: &SpecTable) -> Result<PexPlan> {
    let x = table.extraction.as_ref().with_context(|| format!("{} has no [extraction] section: a laid-out block says how it is extracted", table.block.name))?;
    let pex_mode = |m: &str| -> Result<PexMode> {
        match m {
            "c" => Ok(PexMode::C),
            "rc" => Ok(PexMode::RC),
            other => bail!("extraction mode {other:?} in the spec table is not one of c, rc"),
        }
    };
    let graded = pex_mode(&x.mode)?;
    let mut beside = vec![];
    for b in &x.beside {
        let bm = pex_mode(b)?;
        if bm == graded {
            bail!("extraction mode {b:?} is both graded and beside in the spec table");
        }
        beside.push((b.clone(), bm));
    }
    let reduction = rc_reduction(x)?;
    let settings = pex_settings(x).with_context(|| format!("specs/{}.toml", table.block.name))?;
    Ok(PexPlan { mode: x.mode.clone(), graded, beside, reduction, settings })
}

/// Run every sign-off gate on `dir/<block>.gds` against `dir/<block>.spice`.
/// Each gate runs to the end even when an earlier one failed, so a report
/// names every miss. `with_pex` is off for damaged copies.
pub fn signoff(kit: &kit::Kit, table: &SpecTable, dir: &Path, with_pex: bool) -> Result<Signoff> {
    let top = &table.block.subckt;
    let gds = dir.join(format!("{top}.gds"));
    let sch = dir.join(format!("{top}.spice"));
    let lef = dir.join(format!("{top}.lef"));
    for f in [&gds, &sch, &lef] {
        if !f.is_file() {
            bail!("{} is missing: write the views first (um views {top})", f.display());
        }
    }
    // KLayout's DRC, the longest step, runs beside the Magic and netgen
    // steps where there are two cores or more: two tool processes at once,
    // never more than the cores
    let klayout = || {
        let mut v = Vec::new();
        let r = timed(&mut v, "drc klayout", || signoff::drc_klayout(kit, &gds, top, &dir.join("drc_klayout")));
        (r, v)
    };
    let mut secs = Vec::new();
    let ((kl, kl_secs), rest) = if jobs() >= 2 {
        std::thread::scope(|s| {
            let h = s.spawn(klayout);
            let rest = signoff_rest(kit, table, dir, with_pex, &gds, &sch, &lef, &mut secs);
            (h.join().unwrap_or_else(|_| (Err(anyhow::anyhow!("the KLayout DRC thread panicked")), vec![])), rest)
        })
    } else {
        let k = klayout();
        (k, signoff_rest(kit, table, dir, with_pex, &gds, &sch, &lef, &mut secs))
    };
    let kl = kl?;
    secs.splice(0..0, kl_secs);
    let mut s = rest?.finish(kl, secs, lef_size(&lef));
    s.run = Some(record::Run::now(&repo_root())?);
    std::fs::write(dir.join("signoff.json"), serde_json::to_string_pretty(&s)?)?;
    Ok(s)
}

/// What a sign-off found besides KLayout's DRC.
struct SignoffRest {
    mg: signoff::DrcReport,
    lv: signoff::LvsReport,
    lc: signoff::LayoutCheckReport,
    lf: signoff::LefCheckReport,
    mode: String,
    ran: Option<signoff::magic::PexRan>,
    pex: Option<PathBuf>,
    pex_beside: Vec<(String, PathBuf)>,
    pex_rc: Option<signoff::magic::RcSteps>,
    with_pex: bool,
}

impl SignoffRest {
    fn finish(self, kl: signoff::DrcReport, seconds: Vec<(String, f64)>, size_um: Option<(f64, f64)>) -> Signoff {
        let SignoffRest { mg, lv, lc, lf, mode, ran, pex, pex_beside, pex_rc, with_pex } = self;
        Signoff {
            drc_klayout: kl.total,
            drc_klayout_rules: kl.by_rule,
            drc_magic: mg.total,
            drc_magic_rules: mg.by_rule,
            lvs_match: lv.matched,
            lvs_problems: lv.problems,
            layout_check_pass: lc.pass,
            layout_findings: lc.findings,
            lef_pass: lf.pass,
            lef_findings: lf.findings,
            pex_mode: mode,
            pex_cthresh: ran.as_ref().map(|r| r.settings.cthresh_ff * 1e-15),
            pex_ran: ran,
            pex_netlist: pex,
            pex_beside,
            pex_rc,
            pex_requested: with_pex,
            seconds,
            size_um,
            run: None,
        }
    }
}

/// Magic's DRC, LVS, the layout and LEF checks and the extractions.
#[allow(clippy::too_many_arguments)]
fn signoff_rest(kit: &kit::Kit, table: &SpecTable, dir: &Path, with_pex: bool, gds: &Path, sch: &Path, lef: &Path, secs: &mut Vec<(String, f64)>) -> Result<SignoffRest> {
    let top = &table.block.subckt;
    let mg = timed(secs, "drc magic", || signoff::drc_magic(kit, gds, top, &dir.join("drc_magic")))?;
    let lay = timed(secs, "extract (lvs)", || signoff::extract_lvs(kit, &gds, top, &dir.join("lvs")))?;
    let lv = timed(secs, "lvs netgen", || signoff::lvs_cell(kit, &lay, &sch, top, &table.block.ports, &dir.join("lvs")))?;
    let it = intent_of(table)?;
    let lc = timed(secs, "layout check", || signoff::layout_check(&gds, &it))?;
    let lf = timed(secs, "lef check", || signoff::lef_check(&lef, &gds, &table.block.ports))?;
    let plan = pex_plan(table)?;
    let (mode, reduction, settings) = (plan.mode.clone(), plan.reduction, &plan.settings);
    let mut pex_beside = vec![];
    let mut pex_rc = None;
    let pex = if with_pex {
        let m = plan.graded;
        let p = timed(secs, &format!("extract (pex {mode})"), || {
            signoff::extract_pex_with(kit, &gds, top, &table.block.ports, m, reduction, settings, &dir.join("pex"))
        })?;
        if m == PexMode::RC {
            let stats = p.parent().map(|d| d.join("rc_stats.json")).context("the R+C netlist has no folder")?;
            let t = std::fs::read_to_string(&stats).with_context(|| format!("the R+C extraction wrote no {}", stats.display()))?;
            pex_rc = Some(serde_json::from_str(&t).with_context(|| format!("reading {}", stats.display()))?);
        }
        for (b, bm) in &plan.beside {
            let q = timed(secs, &format!("extract (pex {b})"), || {
                signoff::extract_pex_with(kit, &gds, top, &table.block.ports, *bm, reduction, settings, &dir.join("pex"))
            })?;
            pex_beside.push((b.clone(), q));
        }
        Some(p)
    } else {
        None
    };
    // what the graded extraction ran with, read back from its script: the
    // table's, or the sign-off stops (never a record of what was meant)
    let ran = pex.as_deref().map(signoff::magic::pex_ran).transpose()?;
    if let Some(r) = &ran {
        if r.mode != plan.graded || r.settings != plan.settings {
            bail!("the extraction's script ran {:?} with {:?}, the table says {} with {:?}", r.mode, r.settings, plan.mode, plan.settings);
        }
    }
    Ok(SignoffRest { mg, lv, lc, lf, mode, ran, pex, pex_beside, pex_rc, with_pex })
}

/// Characterize a netlist of the block (pre- or post-layout) with the
/// checker, and keep the report as dir/<which>.json. The schematic is
/// admitted as a student's would be (kit devices only: no ideal element in a
/// signed-off block); the extracted netlist with its parasitic R and C.
pub fn characterize(kit: &kit::Kit, table: &SpecTable, netlist: &Path, dir: &Path, which: &str, mc_runs: Option<u32>) -> Result<checker::Report> {
    characterize_for(kit, table, netlist, dir, which, mc_runs, sim::Purpose::Characterize)
}

/// `characterize` for a purpose: an extraction made beside the graded one
/// is a column of rows only (`Purpose::Grade`: the benches the rows name;
/// the cross-checks' benches run on the schematic and the graded netlist).
pub fn characterize_for(kit: &kit::Kit, table: &SpecTable, netlist: &Path, dir: &Path, which: &str, mc_runs: Option<u32>, purpose: sim::Purpose) -> Result<checker::Report> {
    let how = if which.starts_with("post") { checker::Admit::Extracted } else { checker::Admit::KitDevices };
    let work = dir.join("sim").join(which);
    if work.exists() {
        std::fs::remove_dir_all(&work).with_context(|| format!("cannot clear {}", work.display()))?;
    }
    let r = checker::check(kit, table, netlist, how, &work, jobs(), mc_runs, purpose)?;
    record::write_with_run(&dir.join(format!("{which}.json")), &r)?;
    Ok(r)
}

/// A JSON file the flow wrote: `None` when it is not there (that step has
/// not run), an error naming the file and why when it cannot be read or
/// parsed (never taken for a step that did not run).
pub fn read_json<T: serde::de::DeserializeOwned>(path: &Path) -> Result<Option<T>> {
    let t = match std::fs::read_to_string(path) {
        Ok(t) => t,
        Err(e) if e.kind() == std::io::ErrorKind::NotFound => return Ok(None),
        Err(e) => return Err(e).with_context(|| format!("cannot read {}", path.display())),
    };
    serde_json::from_str(&t).map(Some).with_context(|| format!("{} does not parse (garbled or from another version): delete it and build again", path.display()))
}

/// dir/<which>.json (`pre`, `post`, `post_c`): see `read_json`.
pub fn read_report(dir: &Path, which: &str) -> Result<Option<checker::Report>> {
    read_json(&dir.join(format!("{which}.json")))
}

/// dir/signoff.json: see `read_json`.
pub fn read_signoff(dir: &Path) -> Result<Option<Signoff>> {
    read_json(&dir.join("signoff.json"))
}

/// A block after `build`: its sign-off, its reports before and after layout,
/// its datasheet, and the time each stage took.
pub struct Built {
    /// `None` for a block not yet laid out (stage schematic)
    pub signoff: Option<Signoff>,
    pub pre: checker::Report,
    pub post: Option<checker::Report>,
    pub datasheet: String,
    pub stages: Vec<(String, f64)>,
    /// The table's rows out of reach (analysis and three recorded attempts,
    /// `out_of_reach`): still graded and failed, they stand in `make unmet`
    /// with their record rather than stopping the build.
    pub out_of_reach: Vec<String>,
    /// Why the datasheet's plots could not be drawn (a run without the
    /// data a plot shows): a failure listed with the others, after the
    /// benches' own, which say why the data are missing.
    pub plots_error: Option<String>,
}

impl Built {
    /// Every gate's failure, in words; empty when the block passes.
    pub fn failures(&self) -> Vec<String> {
        let mut f = self.signoff.as_ref().map(Signoff::failures).unwrap_or_default();
        if let Some(e) = &self.plots_error {
            f.push(format!("plots: {e}"));
        }
        for (which, r) in [("pre-layout", Some(&self.pre)), ("post-layout", self.post.as_ref())] {
            let Some(r) = r else {
                if self.signoff.is_none() {
                    continue;
                }
                f.push(format!("{which}: not run (no extracted netlist)"));
                continue;
            };
            if let Some(why) = &r.rejected {
                f.push(format!("{which}: netlist rejected: {why}"));
            }
            for g in r.failed_binding().into_iter().filter(|g| !self.excused(g)) {
                f.push(format!("{which}: {} at {}: {} against {}", g.row, g.corner, figure(g.value), g.limit));
            }
            if r.rejected.is_none() && r.grades.is_empty() {
                f.push(format!("{which}: nothing graded"));
            }
        }
        f
    }

    /// A failed grade of a row out of reach, with its figure: a row whose
    /// bench gave none is a bench that could not run, never excused.
    fn excused(&self, g: &spec::Grade) -> bool {
        self.out_of_reach.contains(&g.row) && g.value.is_some_and(f64::is_finite)
    }

    /// The failed grades of rows out of reach, in words: printed, never a pass.
    pub fn unmet_out_of_reach(&self) -> Vec<String> {
        let mut f = vec![];
        for (which, r) in [("pre-layout", Some(&self.pre)), ("post-layout", self.post.as_ref())] {
            for g in r.into_iter().flat_map(|r| r.failed_binding()).filter(|g| self.excused(g)) {
                f.push(format!("{which}: {} at {}: {} against {}", g.row, g.corner, figure(g.value), g.limit));
            }
        }
        f
    }
}

/// A grade's figure as a failure line prints it: the number, or that the
/// bench gave none.
fn figure(v: Option<f64>) -> String {
    v.map_or_else(|| "no figure".to_string(), |v| format!("{v}"))
}

/// Take a reference block through every gate into build/<block>/: views,
/// sign-off, characterization before and after layout, datasheet. A block
/// at stage schematic has no layout yet: its schematic is characterized.
pub fn build(kit: &kit::Kit, block: &str, mc_runs: Option<u32>) -> Result<Built> {
    let t = load_table(block)?;
    if t.block.stage == spec::Stage::Planned {
        bail!("{block} is at stage planned: there is no reference circuit to build");
    }
    let dir = cell_dir(block);
    std::fs::create_dir_all(&dir)?;
    // a PVT sweep of an earlier schematic must not reach this datasheet
    let _ = std::fs::remove_file(dir.join("pvt.json"));
    let mut stages = Vec::new();
    timed(&mut stages, "views", || views(block, &dir))?;
    let so = if LAID_OUT.contains(&block) { Some(timed(&mut stages, "sign-off", || signoff(kit, &t, &dir, true))?) } else { None };
    let pre = timed(&mut stages, "characterize pre-layout", || characterize(kit, &t, &dir.join(format!("{block}.spice")), &dir, "pre", mc_runs))?;
    let post = match so.as_ref().and_then(|s| s.pex_netlist.as_ref()) {
        Some(p) => {
            // beside the other views, where a person looks for it
            let here = dir.join(format!("{block}.pex.spice"));
            std::fs::copy(p, &here).with_context(|| format!("cannot copy {} to {}", p.display(), here.display()))?;
            let mode = so.as_ref().map(|s| s.pex_mode.clone()).context("a post-layout netlist with no sign-off")?;
            let mut r = timed(&mut stages, &format!("characterize post-layout ({mode}, graded)"), || characterize(kit, &t, &here, &dir, "post", mc_runs))?;
            with_schematic_estimates(&t, &mut r, &pre);
            record::write_with_run(&dir.join("post.json"), &r)?;
            Some(r)
        }
        None => None,
    };
    // the extractions beside the graded one, each a datasheet column
    let mut beside = vec![];
    for (mode, p) in so.as_ref().map(|s| s.pex_beside.clone()).unwrap_or_default() {
        let which = format!("post_{mode}");
        let here = dir.join(format!("{block}.pex_{mode}.spice"));
        std::fs::copy(&p, &here).with_context(|| format!("cannot copy {} to {}", p.display(), here.display()))?;
        let r = timed(&mut stages, &format!("characterize post-layout ({mode}, beside)"), || characterize_for(kit, &t, &here, &dir, &which, mc_runs, sim::Purpose::Grade))?;
        beside.push((mode, r));
    }
    // lab 1's behavioural model graded beside the reference's pre-layout
    // figures (about a second: no kit device to load)
    let _ = std::fs::remove_file(va::report_path(&dir));
    if block == va::BLOCK {
        let r = timed(&mut stages, "behavioural model", || {
            let pf = va::read_params(&va::params_path())?;
            let corners: Vec<&str> = t.corners.iter().map(|c| c.name.as_str()).collect();
            va::grade_model(kit, &t, &va::va_path(), &pf, &pre, &corners, &dir.join("sim").join("va"))
        })?;
        va::write(&dir, r)?;
    }
    // the plots of these runs (build/<block>/plots), which the datasheet links
    let plots_error = timed(&mut stages, "plots", || figures::write(&t, &dir)).err().map(|e| format!("{e:#}"));
    let ds = datasheet_of(&t, &dir, Some(&pre), post.as_ref(), so.as_ref())?;
    std::fs::write(dir.join("datasheet.md"), &ds)?;
    if let Some(so) = &so {
        stages.extend(so.seconds.iter().map(|(s, t)| (format!("  {s}"), *t)));
    }
    let out_of_reach = t.rows.iter().filter(|r| r.out_of_reach.is_some()).map(|r| r.id.clone()).collect();
    Ok(Built { signoff: so, pre, post, datasheet: ds, stages, out_of_reach, plots_error })
}

/// Magic names the extracted devices anew (X0, X1, ...), so the estimates,
/// which name the schematic's instances, cannot be made on the extracted
/// netlist. Mismatch and bias currents are device properties that layout
/// does not move: the post-layout figures are checked against the
/// schematic's estimates, and the checks are taken again.
pub fn with_schematic_estimates(t: &SpecTable, post: &mut checker::Report, pre: &checker::Report) {
    let (Some(m), Some(p)) = (post.measured.as_mut(), pre.measured.as_ref()) else { return };
    for (corner, figs) in &p.corners {
        for (k, v) in figs.iter().filter(|(k, _)| k.starts_with("estimate.")) {
            m.corners.entry(corner.clone()).or_default().entry(k.clone()).or_insert(*v);
        }
    }
    post.checks = checker::checks(t, m, sim::Purpose::Characterize);
}

/// The reports of the extractions made beside the graded one
/// (`dir/post_<mode>.json`), in the sign-off's order; one the sign-off
/// names that is missing or garbled is an error.
pub fn read_beside(dir: &Path, so: Option<&Signoff>) -> Result<Vec<(String, checker::Report)>> {
    let Some(s) = so else { return Ok(vec![]) };
    let mut out = vec![];
    for (m, _) in &s.pex_beside {
        let which = format!("post_{m}");
        let r = read_report(dir, &which)?.with_context(|| format!("the sign-off extracted {m} beside the graded netlist but {} is missing", dir.join(format!("{which}.json")).display()))?;
        out.push((m.clone(), r));
    }
    Ok(out)
}

/// Lab 1's committed xschem views (file name in labs/lab1/, text): the
/// symbol, the student's template with the SPICE template's note, and the
/// testbench at the table's conditions (the typical corner's supply).
pub fn lab1_xschem_views(t: &SpecTable) -> Result<Vec<(&'static str, String)>> {
    use cells::lab1_ota::xschem;
    let spice = repo_root().join("labs/lab1/lab1_ota_template.spice");
    let text = std::fs::read_to_string(&spice).with_context(|| format!("cannot read {}", spice.display()))?;
    // the note: the template's comment lines before its .subckt line
    let note: Vec<&str> = text.lines().take_while(|l| !l.starts_with(".subckt")).map(|l| l.strip_prefix("* ").or(l.strip_prefix('*')).unwrap_or(l)).collect();
    let vdd = t.corners.first().map(|c| c.vdd).context("the table has no corner")?;
    let vocm = t.params.get("vocm").map(|p| p.value(false)).context("the table has no vocm")?;
    Ok(vec![
        ("lab1_ota.sym", xschem::symbol()),
        ("lab1_ota_template.sch", xschem::template(&note.join("\n"))),
        ("lab1_ota_tb.sch", xschem::testbench(t.conditions.cload, t.conditions.ibias, vdd, vocm)),
    ])
}

/// Lab 2's xschem template (labs/lab2/lab2_biquads_template.sch): the
/// table's ports as pins and the SPICE template's note, no device; the
/// student places lab 1's symbol (labs/lab1/lab1_ota.sym) four times,
/// named as the SPICE template names them.
pub fn lab2_xschem_views(t: &SpecTable) -> Result<Vec<(&'static str, String)>> {
    let spice = repo_root().join("labs/lab2/lab2_biquads_template.spice");
    let text = std::fs::read_to_string(&spice).with_context(|| format!("cannot read {}", spice.display()))?;
    let note: Vec<&str> = text.lines().take_while(|l| !l.starts_with(".subckt")).map(|l| l.strip_prefix("* ").or(l.strip_prefix('*')).unwrap_or(l)).collect();
    let pins: Vec<(&str, &str)> = t
        .block
        .ports
        .iter()
        .map(|p| {
            let sym = match p.as_str() {
                "vdd" | "vss" => "iopin",
                "outp" | "outn" => "opin",
                _ => "ipin",
            };
            (p.as_str(), sym)
        })
        .collect();
    let title = "lab2_biquads: your two Tow-Thomas biquads. Copy this file to lab2_biquads.sch (labs/lab2/README.md), place labs/lab1/lab1_ota.sym four times named xota11, xota12, xota21, xota22 and the kit's resistors and MIM capacitors named as the SPICE template names them, keep the pins.";
    Ok(vec![("lab2_biquads_template.sch", cells::lab1_ota::xschem::template_of(title, &note.join("\n"), &pins))])
}

/// Lab 3's xschem template (labs/lab3/lab3_cap_array_template.sch): the
/// table's ports as pins and the SPICE template's note, no device; the
/// student places lab 1's symbol (labs/lab1/lab1_ota.sym) once and the
/// kit's devices, named as the SPICE template names them.
pub fn lab3_xschem_views(t: &SpecTable) -> Result<Vec<(&'static str, String)>> {
    let spice = repo_root().join("labs/lab3/lab3_cap_array_template.spice");
    let text = std::fs::read_to_string(&spice).with_context(|| format!("cannot read {}", spice.display()))?;
    let note: Vec<&str> = text.lines().take_while(|l| !l.starts_with(".subckt")).map(|l| l.strip_prefix("* ").or(l.strip_prefix('*')).unwrap_or(l)).collect();
    let pins: Vec<(&str, &str)> = t
        .block
        .ports
        .iter()
        .map(|p| {
            let sym = match p.as_str() {
                "vdd" | "vss" => "iopin",
                "outp" | "outn" => "opin",
                _ => "ipin",
            };
            (p.as_str(), sym)
        })
        .collect();
    let title = "lab3_cap_array: your capacitor array in a first-order section. Copy this file to lab3_cap_array.sch (labs/lab3/README.md), place labs/lab1/lab1_ota.sym once named xota and the kit's resistors, MIM capacitors and nfets named as the SPICE template names them, keep the pins.";
    Ok(vec![("lab3_cap_array_template.sch", cells::lab1_ota::xschem::template_of(title, &note.join("\n"), &pins))])
}

/// Lab 5's xschem template (labs/lab5/lab5_aft_analog_template.sch): the
/// table's ports as pins and the SPICE template's note, no device; the
/// student places the kit's devices, named as the SPICE template names them.
pub fn lab5_xschem_views(t: &SpecTable) -> Result<Vec<(&'static str, String)>> {
    let spice = repo_root().join("labs/lab5/lab5_aft_analog_template.spice");
    let text = std::fs::read_to_string(&spice).with_context(|| format!("cannot read {}", spice.display()))?;
    let note: Vec<&str> = text.lines().take_while(|l| !l.starts_with(".subckt")).map(|l| l.strip_prefix("* ").or(l.strip_prefix('*')).unwrap_or(l)).collect();
    let pins: Vec<(&str, &str)> = t
        .block
        .ports
        .iter()
        .map(|p| {
            let sym = match p.as_str() {
                "vdd" | "vss" => "iopin",
                "cmp" | "vcap" => "opin",
                _ => "ipin",
            };
            (p.as_str(), sym)
        })
        .collect();
    let title = "lab5_aft_analog: the analog half of lab 5's tuning loop. Copy this file to lab5_aft_analog.sch (labs/lab5/README.md), place the kit's resistors, MIM capacitors, nfets and pfets named as the SPICE template names them, keep the pins.";
    Ok(vec![("lab5_aft_analog_template.sch", cells::lab1_ota::xschem::template_of(title, &note.join("\n"), &pins))])
}

/// Lab 4's xschem template (labs/lab4/lab4_gain_array_template.sch): the
/// table's ports as pins and the SPICE template's note, no device; the
/// student places lab 1's symbol (labs/lab1/lab1_ota.sym) once and the
/// kit's devices, named as the SPICE template names them.
pub fn lab4_xschem_views(t: &SpecTable) -> Result<Vec<(&'static str, String)>> {
    let spice = repo_root().join("labs/lab4/lab4_gain_array_template.spice");
    let text = std::fs::read_to_string(&spice).with_context(|| format!("cannot read {}", spice.display()))?;
    let note: Vec<&str> = text.lines().take_while(|l| !l.starts_with(".subckt")).map(|l| l.strip_prefix("* ").or(l.strip_prefix('*')).unwrap_or(l)).collect();
    let pins: Vec<(&str, &str)> = t
        .block
        .ports
        .iter()
        .map(|p| {
            let sym = match p.as_str() {
                "vdd" | "vss" => "iopin",
                "outp" | "outn" => "opin",
                _ => "ipin",
            };
            (p.as_str(), sym)
        })
        .collect();
    let title = "lab4_gain_array: your gain resistor array in an inverting stage. Copy this file to lab4_gain_array.sch (labs/lab4/README.md), place labs/lab1/lab1_ota.sym once named xota and the kit's resistors, MIM capacitors and fets named as the SPICE template names them, keep the pins.";
    Ok(vec![("lab4_gain_array_template.sch", cells::lab1_ota::xschem::template_of(title, &note.join("\n"), &pins))])
}

/// The datasheet of a block from its reports, with the PVT sweep's worst
/// case when `um pvt` has run (build/<block>/pvt.json; a garbled one is an
/// error, never a datasheet without its PVT section).
pub fn datasheet_of(t: &SpecTable, dir: &Path, pre: Option<&checker::Report>, post: Option<&checker::Report>, so: Option<&Signoff>) -> Result<String> {
    datasheet_with(t, dir, pre, post, so, pvt::read(dir)?.as_ref())
}

/// The datasheet with the given PVT sweep (the tests give the one
/// delivered beside the committed datasheet where CI ran none). Each
/// section names its run from the JSONs' records (`record`).
pub fn datasheet_with(t: &SpecTable, dir: &Path, pre: Option<&checker::Report>, post: Option<&checker::Report>, so: Option<&Signoff>, sweep: Option<&pvt::Pvt>) -> Result<String> {
    let beside = read_beside(dir, so)?;
    let runs = report_runs(dir, so)?;
    let mut ds = datasheet::render_with(t, pre, &beside, post, so, &runs);
    if let Some(p) = sweep {
        ds.push_str(&datasheet::render_pvt(t, p));
    }
    if t.block.name == "lab4_gain_array" {
        ds.push_str(&datasheet::render_lab4_settings(t, pre, runs.pre.as_ref()));
    }
    // the behavioural model's comparison, where `um va` has run
    if t.block.name == va::BLOCK {
        match va::read(dir) {
            Some(r) => ds.push_str(&datasheet::render_va(&r, runs.pre.as_ref())),
            None => ds.push_str("
## Behavioural model

Not graded in this build: `um va lab1_ota` writes build/lab1_ota/va.json.
"),
        }
    }
    ds.push_str(&figures::render(t, dir)?);
    Ok(ds)
}

/// The run records of the reports in `dir` (pre.json, post.json and the
/// extractions' beside the sign-off names): None for one without.
pub fn report_runs(dir: &Path, so: Option<&Signoff>) -> Result<datasheet::Runs> {
    let mut beside = vec![];
    for (m, _) in so.map(|s| s.pex_beside.as_slice()).unwrap_or_default() {
        beside.push((m.clone(), record::read_run(&dir.join(format!("post_{m}.json")))?));
    }
    Ok(datasheet::Runs { pre: record::read_run(&dir.join("pre.json"))?, post: record::read_run(&dir.join("post.json"))?, beside })
}

/// The datasheet from what build/<block>/ holds (`um datasheet`, `um pvt`).
pub fn datasheet_in(t: &SpecTable, dir: &Path) -> Result<String> {
    let (pre, post, so) = (read_report(dir, "pre")?, read_report(dir, "post")?, read_signoff(dir)?);
    datasheet_of(t, dir, pre.as_ref(), post.as_ref(), so.as_ref())
}

/// Each JSON under `dir` that the datasheet is rendered from, with its run
/// record (None: the datasheet says "run not recorded").
pub fn datasheet_runs(t: &SpecTable, dir: &Path) -> Result<Vec<(String, Option<record::Run>)>> {
    let (pre, post, so) = (read_report(dir, "pre")?, read_report(dir, "post")?, read_signoff(dir)?);
    let runs = report_runs(dir, so.as_ref())?;
    let mut v = vec![];
    if pre.is_some() {
        v.push(("pre.json".to_string(), runs.pre));
    }
    for (m, r) in runs.beside {
        v.push((format!("post_{m}.json"), r));
    }
    if post.is_some() {
        v.push(("post.json".to_string(), runs.post));
    }
    if let Some(s) = so {
        v.push(("signoff.json".to_string(), s.run));
    }
    if let Some(p) = pvt::read(dir)? {
        v.push(("pvt.json".to_string(), p.run));
    }
    if t.block.name == va::BLOCK {
        if let Some(r) = va::read(dir) {
            v.push(("va.json".to_string(), r.run));
        }
    }
    Ok(v)
}

/// Deliver the datasheet of what `dir` holds to `to` (`make`: `um build
/// <block> --datasheet`, `um pvt <block> --datasheet`): refused, naming
/// the files, where a JSON it is rendered from has no run record (an older
/// run): a delivered datasheet names the run of every section. `um
/// datasheet` still renders such runs, for reading.
pub fn deliver(t: &SpecTable, dir: &Path, to: &Path) -> Result<String> {
    let missing: Vec<String> = datasheet_runs(t, dir)?.into_iter().filter(|(_, r)| r.is_none()).map(|(f, _)| dir.join(f).display().to_string()).collect();
    if !missing.is_empty() {
        bail!("{} is not delivered: {} {} no run record (made before runs were recorded); run `um build {}` again", to.display(), missing.join(", "), if missing.len() == 1 { "has" } else { "have" }, t.block.name);
    }
    let ds = datasheet_in(t, dir)?;
    std::fs::write(to, &ds).with_context(|| format!("cannot write {}", to.display()))?;
    // the plots it links, beside it
    figures::deliver(t, dir, to)?;
    Ok(ds)
}

#[cfg(test)]
mod tests {
    use super::*;

    /// The layout check runs at the table's tolerances: every laid-out
    /// block's intent carries its table's centroid tolerance on every
    /// matched group (and lab1_ota's its mirror tolerances); a copy of a
    /// table with one value changed moves the intent with it; a copy
    /// without [layout_check], or lab1_ota's without its mirror section, is
    /// refused, and mirror tolerances on a cell with no mirrored pairs too.
    #[test]
    fn the_layout_intent_follows_the_table() {
        for b in LAID_OUT {
            let t = load_table(b).unwrap();
            let lc = t.layout_check.clone().unwrap_or_else(|| panic!("{b}: no [layout_check]"));
            let it = intent_of(&t).unwrap();
            assert!(!it.pairs.is_empty() && it.pairs.iter().all(|p| p.centroid_tol_nm == lc.centroid_tol_nm), "{b}");
            match (&it.mirror, &lc.mirror) {
                (Some(m), Some(w)) => assert_eq!((m.area_tol, m.area_tol_um2, m.centroid_tol_nm, m.exempt_margin_nm), (w.area_tol, w.area_tol_um2, w.centroid_tol_nm, w.exempt_margin_nm), "{b}"),
                (None, None) => {}
                other => panic!("{b}: {other:?}"),
            }
        }
        let text = std::fs::read_to_string(spec_path("lab1_ota")).unwrap();
        let d = std::env::temp_dir().join(format!("um-intent-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&d);
        std::fs::create_dir_all(d.join("specs")).unwrap();
        let copy = d.join("specs/lab1_ota.toml");
        let with = |from: &str, to: &str| -> Result<LayoutIntent> {
            assert_eq!(text.matches(from).count(), 1, "{from:?} as written");
            std::fs::write(&copy, text.replace(from, to)).unwrap();
            intent_of(&SpecTable::load(&copy)?)
        };
        let it = with("\ncentroid_tol_nm = 10\n", "\ncentroid_tol_nm = 7\n").unwrap();
        assert!(it.pairs.iter().all(|p| p.centroid_tol_nm == 7));
        let it = with("\narea_tol = 0.02\n", "\narea_tol = 0.03\n").unwrap();
        assert_eq!(it.mirror.unwrap().area_tol, 0.03);
        let it = with("\ncentroid_tol_nm = 500\n", "\ncentroid_tol_nm = 400\n").unwrap();
        assert_eq!(it.mirror.unwrap().centroid_tol_nm, 400);
        let e = format!("{:#}", with("[layout_check.mirror]\n", "[unused_mirror]\n").unwrap_err());
        assert!(e.contains("unused_mirror"), "an unknown section is refused by the table: {e}");
        let cut = |from: &str| {
            let start = text.find(from).unwrap();
            let end = start + text[start..].find("\n\n").unwrap();
            format!("{}{}", &text[..start], &text[end..])
        };
        std::fs::write(&copy, cut("[layout_check.mirror]\n")).unwrap();
        let e = format!("{:#}", intent_of(&SpecTable::load(&copy).unwrap()).unwrap_err());
        assert!(e.contains("[layout_check.mirror]"), "{e}");
        // both sections gone: the mirror one (above), then [layout_check]
        let no_mirror = cut("[layout_check.mirror]\n");
        let start = no_mirror.find("[layout_check]\n").unwrap();
        let end = start + no_mirror[start..].find("\n\n").unwrap();
        std::fs::write(&copy, format!("{}{}", &no_mirror[..start], &no_mirror[end..])).unwrap();
        let e = format!("{:#}", intent_of(&SpecTable::load(&copy).unwrap()).unwrap_err());
        assert!(e.contains("[layout_check]"), "{e}");
        // mirror tolerances on ota5t, which names no mirrored pairs
        let ota = std::fs::read_to_string(spec_path("ota5t")).unwrap();
        let copy5 = d.join("specs/ota5t.toml");
        std::fs::write(&copy5, ota.replace("[layout_check]\ncentroid_tol_nm = 10\n", "[layout_check]\ncentroid_tol_nm = 10\n\n[layout_check.mirror]\narea_tol = 0.02\narea_tol_um2 = 0.05\ncentroid_tol_nm = 500\nexempt_margin_nm = 3000\n")).unwrap();
        let e = format!("{:#}", intent_of(&SpecTable::load(&copy5).unwrap()).unwrap_err());
        assert!(e.contains("no mirrored pairs"), "{e}");
        std::fs::remove_dir_all(&d).ok();
    }

    /// Magic runs with the table's settings: for each laid-out block, the
    /// script the sign-off writes for its graded mode and each mode beside
    /// (`pex_plan`, `signoff::magic::pex_script`) reads back to the table's
    /// mode and `[extraction.magic]`; a copy of lab1_ota's table with one
    /// value changed moves that line of the script and its read-back, and
    /// nothing else; a copy without `[extraction.magic]` is refused naming
    /// it. (The gate tests hold the script that ran to the table:
    /// tests/common.rs, follows_table.)
    #[test]
    fn the_extraction_script_follows_the_table() {
        use signoff::magic::{pex_script, pex_script_settings};
        let script = |plan: &PexPlan, m: PexMode| pex_script(Path::new("/b/c.gds"), "c", Path::new("/b/o.spice"), Path::new("/b/done"), m, &plan.settings).unwrap();
        for b in LAID_OUT {
            let t = load_table(b).unwrap();
            let x = t.extraction.clone().unwrap();
            let m = x.magic.clone().unwrap_or_else(|| panic!("{b}: no [extraction.magic]"));
            let plan = pex_plan(&t).unwrap();
            for (name, mode) in std::iter::once((x.mode.clone(), plan.graded)).chain(plan.beside.clone()) {
                let ran = pex_script_settings(&script(&plan, mode)).unwrap();
                assert_eq!(ran.mode.tcl(), name, "{b}");
                let s = &ran.settings;
                assert_eq!((s.style.as_str(), s.extresist_tolerance, s.cthresh_ff, s.rthresh_ohm), (m.style.as_str(), m.extresist_tolerance, m.cthresh_ff, m.rthresh_ohm), "{b} {name}");
            }
        }
        let text = std::fs::read_to_string(spec_path("lab1_ota")).unwrap();
        let d = std::env::temp_dir().join(format!("um-pex-plan-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&d);
        std::fs::create_dir_all(d.join("specs")).unwrap();
        let copy = d.join("specs/lab1_ota.toml");
        let plan_of = |t: &str| -> Result<PexPlan> {
            std::fs::write(&copy, t).unwrap();
            pex_plan(&SpecTable::load(&copy)?)
        };
        let base = plan_of(&text).unwrap();
        let base_script = script(&base, base.graded);
        for (from, to, line) in [
            ("\nstyle = \"ngspice()\"\n", "\nstyle = \"ngspice(orig)\"\n", "extract style {ngspice(orig)}"),
            ("\nextresist_tolerance = 10\n", "\nextresist_tolerance = 20\n", "extresist tolerance {20}"),
            ("\ncthresh_ff = 0\n", "\ncthresh_ff = 0.01\n", "ext2spice cthresh {0.01}"),
            ("\nrthresh_ohm = 0\n", "\nrthresh_ohm = 1\n", "ext2spice rthresh {1}"),
        ] {
            assert_eq!(text.matches(from).count(), 1, "{from:?} as written");
            let plan = plan_of(&text.replace(from, to)).unwrap();
            let s = script(&plan, plan.graded);
            let differ: Vec<(&str, &str)> = s.lines().zip(base_script.lines()).filter(|(a, b)| a != b).collect();
            assert_eq!(differ.len(), 1, "{to:?}: {differ:?}");
            assert_eq!(differ[0].0.trim(), line);
            assert_eq!(pex_script_settings(&s).unwrap().settings, plan.settings);
        }
        // the graded mode follows the table too
        let plan = plan_of(&text.replace("\nmode = \"rc\"", "\nmode = \"c\"").replace("\nbeside = [\"c\"]", "\nbeside = [\"rc\"]")).unwrap();
        assert_eq!(pex_script_settings(&script(&plan, plan.graded)).unwrap().mode, PexMode::C);
        let start = text.find("[extraction.magic]\n").unwrap();
        let end = text[start..].find("\n\n").map(|e| start + e).unwrap_or(text.len());
        let e = format!("{:#}", plan_of(&format!("{}{}", &text[..start], &text[end..])).unwrap_err());
        assert!(e.contains("[extraction.magic]"), "{e}");
        std::fs::remove_dir_all(&d).ok();
    }

    /// A datasheet rendered from JSONs without run records (an older run)
    /// reads, each section saying "run not recorded"; `make`'s delivery
    /// (`deliver`, what `um build --datasheet` and `um pvt --datasheet`
    /// call) refuses it naming the files and writes nothing; with records
    /// it delivers, and the datasheet names the runs. The Makefile
    /// delivers datasheets only that way.
    #[test]
    fn a_datasheet_without_run_records_is_not_delivered() {
        let d = std::env::temp_dir().join(format!("um-deliver-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&d);
        std::fs::create_dir_all(&d).unwrap();
        let t = load_table("ota5t").unwrap();
        let pre = checker::Report { block: "ota5t".into(), netlist: "ota5t.spice".into(), rejected: None, notes: vec![], grades: vec![t.rows[0].grade("tt", Some(t.rows[0].limit))], checks: vec![], measured: None };
        let so = Signoff::from_drc(&drc("klayout", None), &drc("magic", None));
        std::fs::write(d.join("pre.json"), serde_json::to_string(&pre).unwrap()).unwrap();
        std::fs::write(d.join("signoff.json"), serde_json::to_string(&so).unwrap()).unwrap();
        let ds = datasheet_in(&t, &d).unwrap();
        let shown: Vec<&str> = ds.lines().filter(|l| l.starts_with("Run: ") || l.starts_with("Runs: ")).collect();
        assert!(shown.len() >= 4 && shown.iter().all(|l| l.contains(record::NOT_RECORDED)), "{shown:?}");
        let to = d.join("delivered.md");
        let e = format!("{:#}", deliver(&t, &d, &to).unwrap_err());
        assert!(e.contains("pre.json") && e.contains("signoff.json") && e.contains("no run record"), "{e}");
        assert!(!to.exists());
        // one recorded, one not: still refused, naming the other
        let run = record::Run::now(&repo_root()).unwrap();
        std::fs::write(d.join("pre.json"), record::to_json_with(&pre, &run).unwrap()).unwrap();
        let e = format!("{:#}", deliver(&t, &d, &to).unwrap_err());
        assert!(!e.contains("pre.json") && e.contains("signoff.json"), "{e}");
        let so = Signoff { run: Some(run.clone()), ..so };
        std::fs::write(d.join("signoff.json"), serde_json::to_string(&so).unwrap()).unwrap();
        let ds = deliver(&t, &d, &to).unwrap();
        assert_eq!(std::fs::read_to_string(&to).unwrap(), ds);
        assert!(!ds.contains(record::NOT_RECORDED), "{ds}");
        assert!(ds.contains(&format!("Run: signoff.json: {}.", run.shown())), "{ds}");
        // the Makefile writes datasheets/ only through --datasheet
        let mk = std::fs::read_to_string(repo_root().join("Makefile")).unwrap();
        for l in mk.lines().filter(|l| l.contains("datasheets/") && l.contains(".md")) {
            assert!(l.contains("--datasheet datasheets/") && !l.contains("> datasheets"), "{l}");
        }
        std::fs::remove_dir_all(&d).ok();
    }

    #[test]
    fn lef_size_reads_the_macro_outline() {
        let d = std::env::temp_dir().join(format!("um-lef-size-{}", std::process::id()));
        std::fs::create_dir_all(&d).unwrap();
        let p = d.join("c.lef");
        std::fs::write(&p, "VERSION 5.8 ;\nMACRO c\n    SIZE 54.510 BY 174.055 ;\nEND c\n").unwrap();
        assert_eq!(lef_size(&p), Some((54.51, 174.055)));
        std::fs::write(&p, "MACRO c\nEND c\n").unwrap();
        assert_eq!(lef_size(&p), None);
        assert_eq!(lef_size(&d.join("none.lef")), None);
        std::fs::remove_dir_all(&d).ok();
    }

    /// Each file the unmet list and the datasheet read, garbled or cut
    /// short, fails naming the file; absent, it is a step not run.
    #[test]
    fn garbled_reports_fail_naming_the_file() {
        let d = std::env::temp_dir().join(format!("um-garbled-{}", std::process::id()));
        std::fs::create_dir_all(&d).unwrap();
        let t = load_table("ota5t").unwrap();
        // nothing there: nothing read, the datasheet says not measured
        assert!(read_report(&d, "pre").unwrap().is_none() && read_signoff(&d).unwrap().is_none() && pvt::read(&d).unwrap().is_none());
        assert!(unmet::reports_in(&d).unwrap().is_empty());
        assert!(datasheet_in(&t, &d).is_ok());
        for (file, text) in [("pre.json", "{\"netlist\": "), ("post.json", "not json"), ("pvt.json", "{}"), ("signoff.json", "[1, 2")] {
            std::fs::write(d.join(file), text).unwrap();
            let e = format!("{:#}", datasheet_in(&t, &d).unwrap_err());
            assert!(e.contains(file) && e.contains("does not parse"), "{file}: {e}");
            if file.starts_with("p") && file != "pvt.json" {
                let e = format!("{:#}", unmet::reports_in(&d).unwrap_err());
                assert!(e.contains(file), "{file}: {e}");
            }
            std::fs::remove_file(d.join(file)).unwrap();
        }
        // a file that is there but cannot be read (a folder in its place)
        std::fs::create_dir_all(d.join("pre.json")).unwrap();
        let e = format!("{:#}", read_report(&d, "pre").unwrap_err());
        assert!(e.contains("cannot read") && e.contains("pre.json"), "{e}");
        std::fs::remove_dir_all(&d).ok();
    }

    /// An extraction the sign-off made beside the graded one whose report
    /// is missing fails the datasheet (it used to drop the column).
    #[test]
    fn a_missing_beside_report_fails() {
        let d = std::env::temp_dir().join(format!("um-beside-{}", std::process::id()));
        std::fs::create_dir_all(&d).unwrap();
        let mut so = Signoff::from_drc(&drc("klayout", None), &drc("magic", None));
        so.pex_beside = vec![("c".into(), d.join("x.pex_c.spice"))];
        let e = format!("{:#}", read_beside(&d, Some(&so)).unwrap_err());
        assert!(e.contains("post_c.json is missing"), "{e}");
        std::fs::remove_dir_all(&d).ok();
    }

    fn drc(deck: &str, rule: Option<&str>) -> signoff::DrcReport {
        signoff::DrcReport {
            deck: deck.into(),
            total: rule.map_or(0, |_| 1),
            by_rule: rule.map(|r| (r.to_string(), 1)).into_iter().collect(),
            report_path: PathBuf::from("/nonexistent"),
        }
    }

    /// The DRC verdict has two terms, KLayout's count and Magic's: one
    /// error in either alone fails it (and `failures()` names that deck and
    /// its rule, and no other deck), and only zero in both passes.
    #[test]
    /// A failed row the table marks out of reach is printed apart and does
    /// not stop the build; the same failure on any other row does, and so does
    /// a row out of reach whose bench gave no figure.
    fn an_out_of_reach_row_fails_apart() {
        let g = |row: &str, pass: bool, value: Option<f64>| spec::Grade { row: row.into(), corner: "tt".into(), value, limit: 1.0, margin: value.map(|v| 1.0 - v), pass, binding: true, note: String::new() };
        let report = |grades| checker::Report { block: "b".into(), netlist: "n".into(), rejected: None, notes: vec![], grades, checks: vec![], measured: None };
        let built = |grades, oor: &[&str]| Built { signoff: None, pre: report(grades), post: None, datasheet: String::new(), stages: vec![], out_of_reach: oor.iter().map(|s| s.to_string()).collect(), plots_error: None };
        let b = built(vec![g("ntf", false, Some(2.2)), g("ripple", true, Some(0.2))], &["ntf"]);
        assert!(b.failures().is_empty(), "{:?}", b.failures());
        assert_eq!(b.unmet_out_of_reach().len(), 1);
        // another row failing beside it stops the build
        let b = built(vec![g("ntf", false, Some(2.2)), g("ripple", false, Some(1.2))], &["ntf"]);
        assert_eq!(b.failures().len(), 1);
        assert!(b.failures()[0].contains("ripple"), "{:?}", b.failures());
        // with nothing marked, the row out of reach's failure stops it too
        let b = built(vec![g("ntf", false, Some(2.2)), g("ripple", true, Some(0.2))], &[]);
        assert_eq!(b.failures().len(), 1);
        assert!(b.unmet_out_of_reach().is_empty());
        // a row out of reach with no figure (its bench failed) stops it
        let b = built(vec![g("ntf", false, None), g("ripple", true, Some(0.2))], &["ntf"]);
        assert_eq!(b.failures().len(), 1);
        assert!(b.unmet_out_of_reach().is_empty());
        // a report with no grade at all is never a pass
        let b = built(vec![], &["ntf"]);
        assert_eq!(b.failures(), ["pre-layout: nothing graded"]);
    }

    #[test]
    fn drc_verdict_fails_on_either_deck_alone() {
        let (kl0, kl1) = (drc("klayout", None), drc("klayout", Some("m1.2")));
        let (mg0, mg1) = (drc("magic", None), drc("magic", Some("Metal1 spacing < 0.14um (met1.2)")));
        let both_clean = Signoff::from_drc(&kl0, &mg0);
        assert!(both_clean.drc_clean());
        assert!(both_clean.failures().iter().all(|f| !f.starts_with("KLayout") && !f.starts_with("Magic")), "{:?}", both_clean.failures());
        // a DRC-only sign-off never passes as a whole: nothing else ran
        assert!(!both_clean.pass());

        let kl_only = Signoff::from_drc(&kl1, &mg0);
        assert!(!kl_only.drc_clean());
        let f = kl_only.failures();
        assert!(f.iter().any(|l| l.starts_with("KLayout DRC: 1 errors") && l.contains("m1.2")), "{f:?}");
        assert!(!f.iter().any(|l| l.starts_with("Magic")), "{f:?}");

        let mg_only = Signoff::from_drc(&kl0, &mg1);
        assert!(!mg_only.drc_clean());
        let f = mg_only.failures();
        assert!(f.iter().any(|l| l.starts_with("Magic drc(full): 1 errors") && l.contains("(met1.2)")), "{f:?}");
        assert!(!f.iter().any(|l| l.starts_with("KLayout")), "{f:?}");

        assert!(!Signoff::from_drc(&kl1, &mg1).drc_clean());
    }
}
