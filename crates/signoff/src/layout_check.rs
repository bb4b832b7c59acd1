//! The project's layout check, for what extraction cannot see: matched
//! devices (MOSFET gates, MIM capacitors, high-resistance poly resistors) on
//! a common centroid with their dummies, closed guard rings, the two halves
//! of a differential cell drawn as mirror images, and rules that neither
//! DRC deck checks (implant enclosure of diff/tap, NPC over poly contacts),
//! and wide gate fingers contacted at both ends of their poly.
//! Reads the GDS with gds21.

use crate::geom::{
    flatten, pairs, subtract, uncovered_area, union_area_centroid, Dsu, Flat, Grid, Layer, Rect,
};
use anyhow::{bail, Result};
use kit::layers::{self as ly, GdsLayer};
use serde::{Deserialize, Serialize};
use std::collections::{BTreeMap, BTreeSet, VecDeque};
use std::path::Path;

/// What the layout is meant to hold.
///
/// JSON: `{"top": .., "pairs": [MatchedIntent, ..], "rings": [RingIntent, ..],
/// "mirror": MirrorIntent}` (`mirror` may be left out); an intent written
/// before groups could be several, with one `"pair"`, reads too (it becomes
/// the first group).
#[derive(Debug, Clone, Serialize, Deserialize, PartialEq)]
#[serde(from = "IntentFile")]
pub struct LayoutIntent {
    pub top: String,
    /// Matched groups; each one's facts and findings start with its name.
    pub pairs: Vec<MatchedIntent>,
    pub rings: Vec<RingIntent>,
    /// The two halves of a differential cell are mirror images; None: not
    /// checked.
    #[serde(skip_serializing_if = "Option::is_none")]
    pub mirror: Option<MirrorIntent>,
}

/// The JSON form, which also takes the single `pair` of older intents.
#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct IntentFile {
    top: String,
    #[serde(default)]
    pair: Option<MatchedIntent>,
    #[serde(default)]
    pairs: Vec<MatchedIntent>,
    #[serde(default)]
    rings: Vec<RingIntent>,
    #[serde(default)]
    mirror: Option<MirrorIntent>,
}

impl From<IntentFile> for LayoutIntent {
    fn from(f: IntentFile) -> LayoutIntent {
        LayoutIntent {
            top: f.top,
            pairs: f.pair.into_iter().chain(f.pairs).collect(),
            rings: f.rings,
            mirror: f.mirror,
        }
    }
}

/// What a matched device is drawn as.
#[derive(Debug, Clone, Copy, Default, Serialize, Deserialize, PartialEq, Eq)]
#[serde(rename_all = "lowercase")]
pub enum DeviceKind {
    /// A MOSFET gate: poly AND diff, on its poly net.
    #[default]
    Mos,
    /// A MIM unit (sky130_fd_pr__cap_mim_m3_1): capm AND met3, on its top
    /// plate's net (the met4 over the via3s inside capm).
    Mim,
    /// A res_high_po body: the poly.res marker AND poly, on the named ends
    /// its chain of series units reaches.
    Res,
}

impl DeviceKind {
    /// What a layout engineer calls one device of the kind.
    fn noun(self) -> &'static str {
        match self {
            DeviceKind::Mos => "gate",
            DeviceKind::Mim => "MIM unit",
            DeviceKind::Res => "resistor body",
        }
    }
}

/// Where the dummies of a matched group must stand.
#[derive(Debug, Clone, Copy, Default, Serialize, Deserialize, PartialEq, Eq)]
#[serde(rename_all = "lowercase")]
pub enum DummyPattern {
    /// At both ends of every row of A/B devices; rows run along the axis
    /// that lines the A/B devices up in fewer, longer rows.
    #[default]
    Ends,
    /// At both ends of every row and of every column: an array ringed by
    /// dummy units.
    Around,
    /// No dummies asked for (e.g. MIM units interleaved AB/BA): the
    /// centroid and area checks stay, the dummies are only counted.
    None,
}

/// A matched group: devices of one kind on net A and on net B share a
/// centroid and have equal area (gate, capm or poly.res area), and
/// dummies on the dummy net stand where `dummies` says.
#[derive(Debug, Clone, Serialize, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct MatchedIntent {
    /// The prefix of the group's facts and findings.
    #[serde(default = "default_group_name")]
    pub name: String,
    #[serde(default)]
    pub kind: DeviceKind,
    /// For a resistor: one of its two ends.
    #[serde(alias = "a_gate_net")]
    pub a_net: String,
    #[serde(alias = "b_gate_net")]
    pub b_net: String,
    #[serde(alias = "dummy_gate_net")]
    pub dummy_net: String,
    /// Largest distance between A's and B's area centroids (nm, Euclidean).
    pub centroid_tol_nm: i64,
    #[serde(default)]
    pub dummies: DummyPattern,
}

fn default_group_name() -> String {
    "pair".into()
}

/// The two halves of a differential cell are mirror images about a
/// vertical axis: each net of a pair sees the same wiring as the other.
///
/// For each pair (A, B) and each conducting layer (poly less poly.res, li1,
/// met1-4), A's shapes and B's shapes have equal area (within tolerance)
/// and A's x-centroid, mirrored about the axis, lies on B's. Heights (y)
/// are not compared. The devices on A and on B (gates, MIM units,
/// resistor bodies) have equal area per kind.
///
/// A common-centroid array is matched by its interleaving, not by being a
/// mirror image net by net (D A B B A D, or ABBA over BAAB, is not): with
/// `exempt_groups`, what lies inside the region of a matched group of the
/// same intent is left out of the comparison (see [`MirrorIntent::exempt_groups`]);
/// the group check judges it by its centroid.
///
/// JSON: `{"pairs": [["outp", "outn"], ..], "area_tol": 0.02,
/// "area_tol_um2": 0.05, "centroid_tol_nm": 50}`, with `"axis_x2_nm"`,
/// `"exempt_groups"` (default false) and `"exempt_margin_nm"` (default
/// 3000) optional.
#[derive(Debug, Clone, Serialize, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct MirrorIntent {
    /// Differential net pairs (A, B), e.g. `("outp", "outn")`.
    pub pairs: Vec<(String, String)>,
    /// Twice the axis's x (nm), so that an axis on a half nanometre is a
    /// whole number. None: the centre of the prBoundary (235/4), or of the
    /// bounding box of all shapes when the cell has no prBoundary.
    #[serde(default, skip_serializing_if = "Option::is_none")]
    pub axis_x2_nm: Option<i64>,
    /// Relative area tolerance, of the larger area (0.02 = 2 %).
    pub area_tol: f64,
    /// Absolute area tolerance (um2): areas agree within the larger of
    /// this and `area_tol` of the larger area.
    pub area_tol_um2: f64,
    /// Largest distance (nm) between A's x-centroid, mirrored, and B's.
    pub centroid_tol_nm: i64,
    /// Leave the matched groups' arrays out: shapes on every conducting
    /// layer, and devices, are compared only with their parts outside the
    /// region of every group of the intent (the bounding box of its A, B
    /// and dummy devices, as the group check classifies them, grown by
    /// `exempt_margin_nm`). A shape across a region's edge counts with its
    /// part outside. False: everything is compared.
    #[serde(default)]
    pub exempt_groups: bool,
    /// How far (nm) a group's region reaches past its devices' bounding
    /// box, to take in the array's own terminals.
    #[serde(default = "default_exempt_margin_nm")]
    pub exempt_margin_nm: i64,
}

/// The default of [`MirrorIntent::exempt_margin_nm`] (nm).
pub const DEFAULT_EXEMPT_MARGIN_NM: i64 = 3000;

fn default_exempt_margin_nm() -> i64 {
    DEFAULT_EXEMPT_MARGIN_NM
}

#[derive(Debug, Clone, Copy, Serialize, Deserialize, PartialEq)]
pub enum RingKind {
    /// p+ tap (psdm) ring, around nfets and passives on the substrate.
    PTap,
    /// n+ tap (nsdm) ring, around pfets.
    NTap,
}

/// A guard ring: closed, and enclosing every device (gate, MIM unit,
/// resistor body) on the listed nets.
#[derive(Debug, Clone, Serialize, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct RingIntent {
    pub kind: RingKind,
    #[serde(alias = "guards_gate_nets")]
    pub guards_nets: Vec<String>,
}

impl LayoutIntent {
    /// An intent that cannot be checked as meant is an error, not a finding.
    pub fn validate(&self) -> Result<()> {
        for (k, r) in self.rings.iter().enumerate() {
            if r.guards_nets.is_empty() || r.guards_nets.iter().any(|n| n.is_empty()) {
                bail!("layout intent of {}: ring {k} guards no net (or an empty name)", self.top);
            }
        }
        let mut seen = BTreeSet::new();
        for g in &self.pairs {
            if !seen.insert(g.name.as_str()) {
                bail!(
                    "layout intent of {}: two matched groups are named {:?}",
                    self.top,
                    g.name
                );
            }
            let nets = [&g.a_net, &g.b_net, &g.dummy_net];
            if nets.iter().any(|n| n.is_empty())
                || g.a_net == g.b_net
                || g.dummy_net == g.a_net
                || g.dummy_net == g.b_net
            {
                bail!(
                    "layout intent of {}: group {} needs three different nets for A, B and the dummies (have {:?})",
                    self.top,
                    g.name,
                    nets
                );
            }
            if g.centroid_tol_nm < 0 {
                bail!(
                    "layout intent of {}: group {} has a negative centroid tolerance",
                    self.top,
                    g.name
                );
            }
        }
        if let Some(m) = &self.mirror {
            if m.pairs.is_empty() {
                bail!("layout intent of {}: mirror lists no net pairs", self.top);
            }
            let mut used = BTreeSet::new();
            for (a, b) in &m.pairs {
                if a.is_empty() || b.is_empty() || a == b {
                    bail!(
                        "layout intent of {}: mirror pair {a:?}/{b:?} needs two different nets",
                        self.top
                    );
                }
                for n in [a, b] {
                    if !used.insert(n.as_str()) {
                        bail!(
                            "layout intent of {}: net {n:?} is in two mirror pairs",
                            self.top
                        );
                    }
                }
            }
            // written so that NaN fails too
            if !(m.area_tol >= 0.0 && m.area_tol_um2 >= 0.0) || m.centroid_tol_nm < 0 {
                bail!(
                    "layout intent of {}: mirror tolerances must not be negative",
                    self.top
                );
            }
            if m.exempt_margin_nm < 0 {
                bail!(
                    "layout intent of {}: the mirror's exempt_margin_nm must not be negative",
                    self.top
                );
            }
            if m.exempt_groups && self.pairs.is_empty() {
                bail!(
                    "layout intent of {}: the mirror exempts matched groups, but there are none",
                    self.top
                );
            }
        }
        Ok(())
    }
}

#[derive(Debug, Clone, Serialize, Deserialize, PartialEq)]
pub struct LayoutCheckReport {
    pub pass: bool,
    /// Each failure in words.
    pub findings: Vec<String>,
    /// What was measured (centroids, areas, counts).
    pub facts: BTreeMap<String, String>,
}

/// Implant enclosure of diff and tap that the generator must hold (nm).
pub const IMPLANT_ENCLOSURE_NM: f64 = 125.0;
/// NPC enclosure of a licon on poly (nm).
pub const NPC_ENCLOSURE_NM: f64 = 100.0;
/// Sheet resistance of sky130 poly (ohm/square), behind
/// [`ONE_END_GATE_MAX_OHMS`].
pub const POLY_SHEET_OHMS: f64 = 48.0;
/// The most poly resistance (ohm) that a MOSFET gate finger contacted at
/// one end only may have in front of its gate, reckoned as a distributed
/// gate: R_sheet*W/(3L). A finger past it must have its poly contacted
/// (a licon on poly outside the diffusion) at both ends; one contacted at
/// both ends (about R_sheet*W/(12L)) passes at any width.
///
/// Why (measured): Magic's R+C extraction of lab1_ota puts 0.6 to 0.8
/// kohm of poly in front of each 10 um x 0.5 um finger of its second stage
/// (M6/M7, gates contacted at one end only), and that costs about 5 degrees
/// of phase margin at the ff corner. Such a
/// finger has R_sheet*W/(3L) = 48*10/(3*0.5) = 320 ohm.
///
/// One-end contact allowed up to 7.5 um at L = 0.5 um (15 squares: W <=
/// 15 L at any L; see [`one_end_max_width_nm`]): R_sheet*W/(3L) stays
/// under 240 ohm, three quarters of the 320 ohm that measured 5 degrees.
/// The 10 um x 0.5 um finger at one end fails (contacted at both ends it
/// has 80 ohm and passes). Today's one-end fingers of the other cells
/// pass: 2 um x 0.5 um in nquad and lab1_ota's rows (64 ohm), lab1_ota's
/// 2 um x 0.3 um (107 ohm) and 5 um x 1 um (80 ohm), ota5t's 5 um x 2 um
/// pair (40 ohm) and 10 um x 1 um load (160 ohm), and the load of its
/// minimum-length drawing variant, 2 um x 0.15 um (213 ohm, the closest).
///
/// A limit on resistance lets a longer gate be wider, while a finger's own
/// delay, R_sheet*W/(3L) times its gate capacitance Cox*W*L, goes as W^2
/// whatever L is: a 7.5 um x 0.5 um finger at one end has (7.5/10)^2 of the
/// 10 um finger's delay (about 2.8 degrees where that one cost 5), and
/// ota5t's 10 um x 1 um load is as slow as lab1_ota's M6/M7 finger; it
/// passes because its resistance is half, in a slower cell. Contact long
/// fingers at both ends rather than argue.
pub const ONE_END_GATE_MAX_OHMS: f64 = 240.0;

/// The widest finger of gate length `l_nm` that may be contacted at one
/// end only (nm): R_sheet*W/(3L) = [`ONE_END_GATE_MAX_OHMS`], i.e. 15 L
/// (7.5 um at L = 0.5 um).
pub fn one_end_max_width_nm(l_nm: f64) -> f64 {
    3.0 * l_nm * ONE_END_GATE_MAX_OHMS / POLY_SHEET_OHMS
}
/// At most this many findings of one kind are listed one by one.
const MAX_LISTED: usize = 20;

fn lid(l: GdsLayer) -> Layer {
    (l.layer, l.datatype)
}

/// Conducting layers, bottom up. Poly is drawn poly less the poly.res
/// marker: a resistor body is a device, not a wire.
const CONDUCTORS: [GdsLayer; 6] = [ly::POLY, ly::LI1, ly::MET1, ly::MET2, ly::MET3, ly::MET4];
const POLY_K: usize = 0;
const MET3_K: usize = 4;
const MET4_K: usize = 5;

/// Cuts, the two conductors they join (index into CONDUCTORS), and the
/// layer over which the cut is a device's contact instead.
const CUTS: [(GdsLayer, usize, usize, Option<GdsLayer>); 5] = [
    (ly::LICON, POLY_K, 1, None),
    (ly::MCON, 1, 2, None),
    (ly::VIA, 2, 3, None),
    (ly::VIA2, 3, MET3_K, None),
    // over capm a via3 lands on the MIM top plate, not on the met3 bottom
    // plate under it
    (ly::VIA3, MET3_K, MET4_K, Some(ly::CAPM)),
];

// met4 text purposes (the kit's table stops at met3)
const MET4_LABEL: GdsLayer = GdsLayer {
    layer: 71,
    datatype: 5,
};
const MET4_PIN: GdsLayer = GdsLayer {
    layer: 71,
    datatype: 16,
};

/// Label layers and the conductor (index into CONDUCTORS) they name.
const LABELS: [(GdsLayer, usize); 10] = [
    (ly::LI1_LABEL, 1),
    (ly::LI1_PIN, 1),
    (ly::MET1_LABEL, 2),
    (ly::MET1_PIN, 2),
    (ly::MET2_LABEL, 3),
    (ly::MET2_PIN, 3),
    (ly::MET3_LABEL, MET3_K),
    (ly::MET3_PIN, MET3_K),
    (MET4_LABEL, MET4_K),
    (MET4_PIN, MET4_K),
];

/// Shapes of `cuts` that overlap `by`.
fn over(cuts: &[Rect], by: &[Rect]) -> BTreeSet<usize> {
    pairs(cuts, by, |a, b| a.overlaps(b))
        .into_iter()
        .map(|(c, _)| c)
        .collect()
}

/// Connectivity of the conducting layers, with net names from labels.
pub struct Nets {
    /// Shapes per conductor (index into CONDUCTORS).
    pub layers: Vec<Vec<Rect>>,
    /// First node index of each conductor.
    pub base: [usize; 6],
    pub dsu: Dsu,
    /// Names per component root.
    pub names: BTreeMap<usize, BTreeSet<String>>,
}

impl Nets {
    pub fn build(flat: &Flat, findings: &mut Vec<String>) -> Nets {
        let layers: Vec<Vec<Rect>> = CONDUCTORS
            .iter()
            .map(|l| {
                let rs = flat.layer(lid(*l));
                if *l == ly::POLY {
                    subtract(rs, flat.layer(lid(ly::POLY_RES)))
                } else {
                    rs.to_vec()
                }
            })
            .collect();
        let mut base = [0usize; 6];
        let mut n = 0;
        for (k, rs) in layers.iter().enumerate() {
            base[k] = n;
            n += rs.len();
        }
        let mut dsu = Dsu::new(n);
        // same layer: touch or overlap
        for (k, rs) in layers.iter().enumerate() {
            for (i, j) in pairs(rs, rs, |a, b| a.touches(b)) {
                if i < j {
                    dsu.union(base[k] + i, base[k] + j);
                }
            }
        }
        // cuts: join the lower and upper shapes a cut overlaps
        for (cut, lo, hi, contact_over) in CUTS {
            let cuts = flat.layer(lid(cut));
            if cuts.is_empty() {
                continue;
            }
            let skip = contact_over
                .map(|l| over(cuts, flat.layer(lid(l))))
                .unwrap_or_default();
            let mut lower: Vec<Vec<usize>> = vec![vec![]; cuts.len()];
            let mut upper: Vec<Vec<usize>> = vec![vec![]; cuts.len()];
            for (c, i) in pairs(cuts, &layers[lo], |a, b| a.overlaps(b)) {
                lower[c].push(base[lo] + i);
            }
            for (c, i) in pairs(cuts, &layers[hi], |a, b| a.overlaps(b)) {
                upper[c].push(base[hi] + i);
            }
            for c in 0..cuts.len() {
                if lower[c].is_empty() || upper[c].is_empty() || skip.contains(&c) {
                    continue;
                }
                let first = lower[c][0];
                for &n in lower[c].iter().chain(upper[c].iter()) {
                    dsu.union(first, n);
                }
            }
        }
        // labels
        let mut names: BTreeMap<usize, BTreeSet<String>> = BTreeMap::new();
        for lab in &flat.labels {
            let Some(&(_, k)) = LABELS.iter().find(|(l, _)| lid(*l) == lab.layer) else {
                continue;
            };
            match layers[k]
                .iter()
                .position(|r| r.contains_point(lab.x, lab.y))
            {
                Some(i) => {
                    let root = dsu.find(base[k] + i);
                    names.entry(root).or_default().insert(lab.text.clone());
                }
                None => findings.push(format!(
                    "label {:?} on {}/{} at ({}, {}) um sits on no {} shape",
                    lab.text,
                    lab.layer.0,
                    lab.layer.1,
                    um(flat, lab.x as f64),
                    um(flat, lab.y as f64),
                    layer_name(CONDUCTORS[k])
                )),
            }
        }
        for set in names.values() {
            if set.len() > 1 {
                findings.push(format!("one net carries several names (shorted?): {set:?}"));
            }
        }
        Nets {
            layers,
            base,
            dsu,
            names,
        }
    }

    /// The names of the net holding shape `i` of conductor `k`.
    pub fn names_of(&mut self, k: usize, i: usize) -> BTreeSet<String> {
        let r = self.dsu.find(self.base[k] + i);
        self.names.get(&r).cloned().unwrap_or_default()
    }
}

fn layer_name(l: GdsLayer) -> &'static str {
    match (l.layer, l.datatype) {
        (66, 20) => "poly",
        (67, 20) => "li1",
        (68, 20) => "met1",
        (69, 20) => "met2",
        (70, 20) => "met3",
        (71, 20) => "met4",
        _ => "conductor",
    }
}

fn um(flat: &Flat, v: f64) -> String {
    format!("{:.3}", flat.to_nm(v) / 1000.0)
}

fn at(flat: &Flat, r: &Rect) -> String {
    format!(
        "({}, {})-({}, {}) um",
        um(flat, r.x0 as f64),
        um(flat, r.y0 as f64),
        um(flat, r.x1 as f64),
        um(flat, r.y1 as f64)
    )
}

/// A matched-device candidate: pieces of one kind's shape, merged where
/// they touch.
#[derive(Debug, Clone)]
pub struct Device {
    pub kind: DeviceKind,
    pub rects: Vec<Rect>,
    pub bbox: Rect,
    /// The names of its net (see [`DeviceKind`]); empty when unnamed.
    pub nets: BTreeSet<String>,
}

impl Device {
    fn on(&self) -> String {
        if self.nets.is_empty() {
            "(unnamed)".into()
        } else {
            self.nets.iter().cloned().collect::<Vec<_>>().join("/")
        }
    }
}

/// `a AND b`, each piece with the index of its shape on `a`.
fn and(a: &[Rect], b: &[Rect]) -> Vec<(Rect, usize)> {
    pairs(a, b, |p, q| p.overlaps(q))
        .into_iter()
        .filter_map(|(i, j)| a[i].intersect(&b[j]).map(|r| (r, i)))
        .collect()
}

/// Pieces grouped where they touch (one group per device), and the group
/// of each piece.
fn touching_groups(rects: &[Rect]) -> (Vec<Vec<usize>>, Vec<usize>) {
    let mut d = Dsu::new(rects.len());
    for (i, j) in pairs(rects, rects, |a, b| a.touches(b)) {
        d.union(i, j);
    }
    let mut by_root: BTreeMap<usize, Vec<usize>> = BTreeMap::new();
    for i in 0..rects.len() {
        by_root.entry(d.find(i)).or_default().push(i);
    }
    let groups: Vec<Vec<usize>> = by_root.into_values().collect();
    let mut owner = vec![0; rects.len()];
    for (g, idx) in groups.iter().enumerate() {
        for &i in idx {
            owner[i] = g;
        }
    }
    (groups, owner)
}

fn device(kind: DeviceKind, rects: Vec<Rect>, nets: BTreeSet<String>) -> Device {
    let bbox = crate::geom::bbox(&rects).expect("a device has a piece");
    Device {
        kind,
        rects,
        bbox,
        nets,
    }
}

/// Every matched-device candidate of a flat cell, each kind sorted by
/// position.
pub fn devices(flat: &Flat, nets: &mut Nets) -> Vec<Device> {
    let mut out = Vec::new();
    for mut v in [
        gates(flat, nets),
        mim_units(flat, nets),
        res_bodies(flat, nets),
    ] {
        v.sort_by_key(|d| (d.bbox.x0, d.bbox.y0));
        out.extend(v);
    }
    out
}

/// Gates: poly (resistor bodies excluded) AND diff, on the poly's net.
fn gates(flat: &Flat, nets: &mut Nets) -> Vec<Device> {
    let pieces = and(&nets.layers[POLY_K], flat.layer(lid(ly::DIFF)));
    let rects: Vec<Rect> = pieces.iter().map(|p| p.0).collect();
    let (groups, _) = touching_groups(&rects);
    groups
        .into_iter()
        .map(|idx| {
            let names = idx
                .iter()
                .flat_map(|&i| nets.names_of(POLY_K, pieces[i].1))
                .collect();
            device(
                DeviceKind::Mos,
                idx.iter().map(|&i| rects[i]).collect(),
                names,
            )
        })
        .collect()
}

/// MIM units: capm AND met3, on the net of the met4 that the via3s inside
/// the unit's capm reach (its top plate).
fn mim_units(flat: &Flat, nets: &mut Nets) -> Vec<Device> {
    let capm = flat.layer(lid(ly::CAPM));
    let rects: Vec<Rect> = and(capm, flat.layer(lid(ly::MET3)))
        .into_iter()
        .map(|p| p.0)
        .collect();
    let (groups, owner) = touching_groups(&rects);
    let via3 = flat.layer(lid(ly::VIA3));
    let contacts: Vec<Rect> = over(via3, capm).into_iter().map(|c| via3[c]).collect();
    let mut unit_of: Vec<BTreeSet<usize>> = vec![BTreeSet::new(); contacts.len()];
    for (c, r) in pairs(&contacts, &rects, |a, b| a.overlaps(b)) {
        unit_of[c].insert(owner[r]);
    }
    let mut names: Vec<BTreeSet<String>> = vec![BTreeSet::new(); groups.len()];
    let tops = pairs(&contacts, &nets.layers[MET4_K], |a, b| a.overlaps(b));
    for (c, m) in tops {
        let top = nets.names_of(MET4_K, m);
        for &u in &unit_of[c] {
            names[u].extend(top.iter().cloned());
        }
    }
    groups
        .into_iter()
        .zip(names)
        .map(|(idx, n)| device(DeviceKind::Mim, idx.iter().map(|&i| rects[i]).collect(), n))
        .collect()
}

/// Resistor bodies: the poly.res marker AND poly. A resistor of units in
/// series has unnamed nodes between them: bodies are chained through
/// unnamed nets (never through named ones, so two resistors that share a
/// named end stay apart), and each body takes the names its chain reaches.
fn res_bodies(flat: &Flat, nets: &mut Nets) -> Vec<Device> {
    let rects: Vec<Rect> = and(flat.layer(lid(ly::POLY_RES)), flat.layer(lid(ly::POLY)))
        .into_iter()
        .map(|p| p.0)
        .collect();
    let (groups, owner) = touching_groups(&rects);
    // the heads: poly beside the marker, a wire
    let mut heads: Vec<BTreeSet<usize>> = vec![BTreeSet::new(); groups.len()];
    for (r, p) in pairs(&rects, &nets.layers[POLY_K], |a, b| a.touches(b)) {
        heads[owner[r]].insert(nets.dsu.find(nets.base[POLY_K] + p));
    }
    let mut chain = Dsu::new(groups.len());
    let mut first_on: BTreeMap<usize, usize> = BTreeMap::new();
    let mut named: Vec<BTreeSet<String>> = vec![BTreeSet::new(); groups.len()];
    for (b, hs) in heads.iter().enumerate() {
        for h in hs {
            match nets.names.get(h) {
                Some(ns) => named[b].extend(ns.iter().cloned()),
                None => {
                    let f = *first_on.entry(*h).or_insert(b);
                    chain.union(b, f);
                }
            }
        }
    }
    let mut reach: BTreeMap<usize, BTreeSet<String>> = BTreeMap::new();
    for (b, n) in named.into_iter().enumerate() {
        reach.entry(chain.find(b)).or_default().extend(n);
    }
    groups
        .into_iter()
        .enumerate()
        .map(|(b, idx)| {
            let n = reach[&chain.find(b)].clone();
            device(DeviceKind::Res, idx.iter().map(|&i| rects[i]).collect(), n)
        })
        .collect()
}

/// Check a layout against its intent.
pub fn layout_check(gds: &Path, intent: &LayoutIntent) -> Result<LayoutCheckReport> {
    let flat = flatten(gds, &intent.top)?;
    check_flat(&flat, intent)
}

/// The check on an already flattened cell.
pub fn check_flat(flat: &Flat, intent: &LayoutIntent) -> Result<LayoutCheckReport> {
    intent.validate()?;
    let mut findings = Vec::new();
    let mut facts = BTreeMap::new();
    let mut nets = Nets::build(flat, &mut findings);
    let devs = devices(flat, &mut nets);
    for (key, kind) in [
        ("cell.gates", DeviceKind::Mos),
        ("cell.mim_units", DeviceKind::Mim),
        ("cell.res_bodies", DeviceKind::Res),
    ] {
        let n = devs.iter().filter(|d| d.kind == kind).count();
        facts.insert(key.into(), n.to_string());
    }
    let named: BTreeSet<String> = nets.names.values().flatten().cloned().collect();
    facts.insert(
        "cell.named_nets".into(),
        named.iter().cloned().collect::<Vec<_>>().join(" "),
    );
    for g in &intent.pairs {
        check_group(flat, g, &devs, &mut findings, &mut facts);
    }
    for (k, r) in intent.rings.iter().enumerate() {
        check_ring(flat, k, r, &devs, &mut findings, &mut facts);
    }
    if let Some(m) = &intent.mirror {
        check_mirror(
            flat,
            m,
            &intent.pairs,
            &mut nets,
            &devs,
            &mut findings,
            &mut facts,
        );
    }
    // an intent that asks nothing of a cell with no device checks nothing:
    // never a vacuous pass (with devices, their implants, NPC and gate
    // contacts are still checked)
    if intent.pairs.is_empty() && intent.rings.is_empty() && intent.mirror.is_none() && devs.is_empty() {
        findings.push(format!("nothing to check: the intent of {} asks for no matched group, ring or mirror, and the cell has no device", intent.top));
    }
    check_implants(flat, &mut findings, &mut facts);
    check_npc(flat, &mut findings, &mut facts);
    check_gate_contacts(flat, &nets, &devs, &mut findings, &mut facts);
    Ok(LayoutCheckReport {
        pass: findings.is_empty(),
        findings,
        facts,
    })
}

#[derive(Clone, Copy, PartialEq, Debug)]
enum Class {
    A,
    B,
    D,
    Other,
}

/// What a device is to a group: A, B, a dummy, or none of them (another
/// kind, or on none of the group's nets); None when it is on more than
/// one of the group's nets.
fn class_of(g: &MatchedIntent, d: &Device) -> Option<Class> {
    if d.kind != g.kind {
        return Some(Class::Other);
    }
    let hits: Vec<Class> = [
        (&g.a_net, Class::A),
        (&g.b_net, Class::B),
        (&g.dummy_net, Class::D),
    ]
    .into_iter()
    .filter(|(n, _)| d.nets.contains(*n))
    .map(|(_, c)| c)
    .collect();
    match hits[..] {
        [c] => Some(c),
        [] => Some(Class::Other),
        _ => None,
    }
}

/// A group's region for the mirror check: the bounding box of its A, B
/// and dummy devices grown by `margin` (database units); None when it has
/// none.
fn group_region(g: &MatchedIntent, devs: &[Device], margin: i64) -> Option<Rect> {
    let boxes: Vec<Rect> = devs
        .iter()
        .filter(|d| matches!(class_of(g, d), Some(Class::A | Class::B | Class::D)))
        .map(|d| d.bbox)
        .collect();
    crate::geom::bbox(&boxes).map(|b| b.grow(margin))
}

fn check_group(
    flat: &Flat,
    g: &MatchedIntent,
    devs: &[Device],
    findings: &mut Vec<String>,
    facts: &mut BTreeMap<String, String>,
) {
    let p = &g.name;
    let noun = g.kind.noun();
    let mut ambiguous = Vec::new();
    let mut all: Vec<(&Device, Class)> = Vec::new();
    for d in devs.iter().filter(|d| d.kind == g.kind) {
        let c = class_of(g, d).unwrap_or_else(|| {
            ambiguous.push(format!(
                "{p}: the {noun} at {} is on {}: more than one of {}, {} and {}",
                at(flat, &d.bbox),
                d.on(),
                g.a_net,
                g.b_net,
                g.dummy_net
            ));
            Class::Other
        });
        all.push((d, c));
    }
    push_limited(
        findings,
        &format!("{noun}s on several of the group's nets"),
        ambiguous,
    );
    let pick = |c: Class| -> Vec<&Device> {
        all.iter()
            .filter(|(_, k)| *k == c)
            .map(|(d, _)| *d)
            .collect()
    };
    let (a, b, d) = (pick(Class::A), pick(Class::B), pick(Class::D));
    // a MOSFET pair keeps the keys its datasheets have always read
    let keys = match g.kind {
        DeviceKind::Mos => ["a_gates", "b_gates", "dummy_gates"],
        _ => ["a_devices", "b_devices", "dummies"],
    };
    for (key, v) in keys.iter().zip([&a, &b, &d]) {
        facts.insert(format!("{p}.{key}"), v.len().to_string());
    }
    if a.is_empty() || b.is_empty() {
        if a.is_empty() {
            findings.push(format!("{p}: no {noun} on net {} (A)", g.a_net));
        }
        if b.is_empty() {
            findings.push(format!("{p}: no {noun} on net {} (B)", g.b_net));
        }
        return;
    }
    let ar: Vec<Rect> = a.iter().flat_map(|g| g.rects.iter().copied()).collect();
    let br: Vec<Rect> = b.iter().flat_map(|g| g.rects.iter().copied()).collect();
    let (aa, ax, ay) = union_area_centroid(&ar);
    let (ba, bx, by) = union_area_centroid(&br);
    let nm2 = flat.dbu_nm * flat.dbu_nm;
    facts.insert(
        format!("{p}.a_area_um2"),
        format!("{:.6}", aa as f64 * nm2 / 1e6),
    );
    facts.insert(
        format!("{p}.b_area_um2"),
        format!("{:.6}", ba as f64 * nm2 / 1e6),
    );
    facts.insert(
        format!("{p}.a_centroid_um"),
        format!("({}, {})", um(flat, ax), um(flat, ay)),
    );
    facts.insert(
        format!("{p}.b_centroid_um"),
        format!("({}, {})", um(flat, bx), um(flat, by)),
    );
    let off_nm = flat.to_nm(((ax - bx).powi(2) + (ay - by).powi(2)).sqrt());
    facts.insert(format!("{p}.centroid_offset_nm"), format!("{off_nm:.1}"));
    if off_nm > g.centroid_tol_nm as f64 {
        findings.push(format!(
            "{p}: centroids of {} ({}, {}) um and {} ({}, {}) um are {off_nm:.1} nm apart (tolerance {} nm)",
            g.a_net,
            um(flat, ax),
            um(flat, ay),
            g.b_net,
            um(flat, bx),
            um(flat, by),
            g.centroid_tol_nm
        ));
    }
    if aa != ba {
        findings.push(format!(
            "{p}: {noun} areas differ: {} {:.6} um2, {} {:.6} um2",
            g.a_net,
            aa as f64 * nm2 / 1e6,
            g.b_net,
            ba as f64 * nm2 / 1e6
        ));
    }
    let ab: Vec<&Device> = a.iter().chain(b.iter()).copied().collect();
    let (rows, cols) = (lines(&ab, true), lines(&ab, false));
    match g.dummies {
        DummyPattern::Ends => {
            // rows run along the axis that lines the A/B devices up in
            // fewer, longer lines (a quad: two rows of four, not four
            // columns of two); on a tie, along the one of larger spread
            let along_x = match rows.len().cmp(&cols.len()) {
                std::cmp::Ordering::Less => true,
                std::cmp::Ordering::Greater => false,
                std::cmp::Ordering::Equal => {
                    let cx: Vec<i64> = ab.iter().map(|d| d.bbox.x0 + d.bbox.x1).collect();
                    let cy: Vec<i64> = ab.iter().map(|d| d.bbox.y0 + d.bbox.y1).collect();
                    let spread = |v: &[i64]| v.iter().max().unwrap() - v.iter().min().unwrap();
                    spread(&cx) >= spread(&cy)
                }
            };
            facts.insert(
                format!("{p}.row_axis"),
                if along_x { "x" } else { "y" }.into(),
            );
            let rows = if along_x { rows } else { cols };
            facts.insert(format!("{p}.rows"), rows.len().to_string());
            check_lines(flat, g, along_x, "row", &rows, &all, findings);
        }
        DummyPattern::Around => {
            facts.insert(format!("{p}.rows"), rows.len().to_string());
            facts.insert(format!("{p}.columns"), cols.len().to_string());
            check_lines(flat, g, true, "row", &rows, &all, findings);
            check_lines(flat, g, false, "column", &cols, &all, findings);
        }
        DummyPattern::None => {}
    }
}

/// A rectangle's (along lo, along hi, across lo, across hi) for lines
/// along x, or along y.
fn iv(r: &Rect, along_x: bool) -> (i64, i64, i64, i64) {
    if along_x {
        (r.x0, r.x1, r.y0, r.y1)
    } else {
        (r.y0, r.y1, r.x0, r.x1)
    }
}

/// The lines of A/B devices along x (rows) or along y (columns): devices
/// whose across intervals overlap, ordered from the bottom (or the left).
fn lines<'a>(ab: &[&'a Device], along_x: bool) -> Vec<Vec<&'a Device>> {
    let mut dsu = Dsu::new(ab.len());
    for i in 0..ab.len() {
        for j in 0..i {
            let (_, _, p0, p1) = iv(&ab[i].bbox, along_x);
            let (_, _, q0, q1) = iv(&ab[j].bbox, along_x);
            if p0 < q1 && q0 < p1 {
                dsu.union(i, j);
            }
        }
    }
    let mut by_root: BTreeMap<usize, Vec<usize>> = BTreeMap::new();
    for i in 0..ab.len() {
        by_root.entry(dsu.find(i)).or_default().push(i);
    }
    let mut v: Vec<Vec<&Device>> = by_root
        .into_values()
        .map(|m| m.into_iter().map(|i| ab[i]).collect())
        .collect();
    v.sort_by_key(|m| m.iter().map(|d| iv(&d.bbox, along_x).2).min());
    v
}

/// One direction of the dummy rule: the nearest device of the kind beyond
/// each end of every line must be a dummy.
fn check_lines(
    flat: &Flat,
    g: &MatchedIntent,
    along_x: bool,
    line: &str,
    lines: &[Vec<&Device>],
    all: &[(&Device, Class)],
    findings: &mut Vec<String>,
) {
    let iv = |r: &Rect| iv(r, along_x);
    let (lo_end, hi_end, across) = if along_x {
        ("left", "right", "y")
    } else {
        ("bottom", "top", "x")
    };
    let (p, noun) = (&g.name, g.kind.noun());
    for (li, members) in lines.iter().enumerate() {
        let ext = |f: fn((i64, i64, i64, i64)) -> i64| members.iter().map(move |d| f(iv(&d.bbox)));
        let (lo, hi) = (ext(|v| v.0).min().unwrap(), ext(|v| v.1).max().unwrap());
        let (plo, phi) = (ext(|v| v.2).min().unwrap(), ext(|v| v.3).max().unwrap());
        let in_line = |d: &Device| {
            let (_, _, q0, q1) = iv(&d.bbox);
            q0 < phi && plo < q1
        };
        // nearest device beyond each end, in the line
        let before = all
            .iter()
            .filter(|(d, _)| in_line(d) && iv(&d.bbox).1 <= lo)
            .max_by_key(|(d, _)| iv(&d.bbox).1);
        let after = all
            .iter()
            .filter(|(d, _)| in_line(d) && iv(&d.bbox).0 >= hi)
            .min_by_key(|(d, _)| iv(&d.bbox).0);
        let name = format!(
            "{line} {li} ({across} {}..{} um)",
            um(flat, plo as f64),
            um(flat, phi as f64)
        );
        for (end, near) in [(lo_end, before), (hi_end, after)] {
            match near {
                Some((_, Class::D)) => {}
                Some((d, _)) => findings.push(format!(
                    "{p}: {name}: the {noun} beyond the pair at the {end} end is on net {} at {}, not a dummy ({})",
                    d.on(),
                    at(flat, &d.bbox),
                    g.dummy_net
                )),
                None => findings.push(format!(
                    "{p}: {name}: dummy missing at the {end} end (no {} {noun} beyond the outermost {}/{} {noun})",
                    g.dummy_net, g.a_net, g.b_net
                )),
            }
        }
    }
}

fn check_ring(
    flat: &Flat,
    k: usize,
    r: &RingIntent,
    devs: &[Device],
    findings: &mut Vec<String>,
    facts: &mut BTreeMap<String, String>,
) {
    let implant = match r.kind {
        RingKind::PTap => ly::PSDM,
        RingKind::NTap => ly::NSDM,
    };
    let ring: Vec<Rect> = and(flat.layer(lid(ly::TAP)), flat.layer(lid(implant)))
        .into_iter()
        .map(|p| p.0)
        .collect();
    let key = format!("ring{k}");
    facts.insert(format!("{key}.kind"), format!("{:?}", r.kind));
    facts.insert(format!("{key}.tap_pieces"), ring.len().to_string());
    let guarded: Vec<&Device> = devs
        .iter()
        .filter(|d| r.guards_nets.iter().any(|n| d.nets.contains(n)))
        .collect();
    facts.insert(format!("{key}.guarded_devices"), guarded.len().to_string());
    let nets = r.guards_nets.join(", ");
    if guarded.is_empty() {
        findings.push(format!(
            "{key} ({:?}): no device on the guarded nets {nets} was found",
            r.kind
        ));
        return;
    }
    if ring.is_empty() {
        facts.insert(format!("{key}.closed"), "false".into());
        findings.push(format!(
            "guard ring open or missing around {nets} (no {:?} tap shapes)",
            r.kind
        ));
        return;
    }
    // compressed grid over ring and devices, with a free margin outside
    let all: Vec<Rect> = ring
        .iter()
        .copied()
        .chain(guarded.iter().flat_map(|g| g.rects.iter().copied()))
        .collect();
    let bb = crate::geom::bbox(&all).unwrap().grow(1);
    let mut g = Grid::from_rects(std::iter::once(&bb).chain(all.iter()));
    for q in &ring {
        g.mark(q);
    }
    let (nx, ny) = (g.nx(), g.ny());
    let mut seen = vec![false; nx * ny];
    let mut queue = VecDeque::new();
    // every border cell is outside (the margin is free)
    for i in 0..nx {
        for j in [0, ny - 1] {
            let c = g.idx(i, j);
            if !g.cells[c] && !seen[c] {
                seen[c] = true;
                queue.push_back((i, j));
            }
        }
    }
    for j in 0..ny {
        for i in [0, nx - 1] {
            let c = g.idx(i, j);
            if !g.cells[c] && !seen[c] {
                seen[c] = true;
                queue.push_back((i, j));
            }
        }
    }
    while let Some((i, j)) = queue.pop_front() {
        let mut nb = Vec::with_capacity(4);
        if i > 0 {
            nb.push((i - 1, j));
        }
        if i + 1 < nx {
            nb.push((i + 1, j));
        }
        if j > 0 {
            nb.push((i, j - 1));
        }
        if j + 1 < ny {
            nb.push((i, j + 1));
        }
        for (a, b) in nb {
            let c = g.idx(a, b);
            if !g.cells[c] && !seen[c] {
                seen[c] = true;
                queue.push_back((a, b));
            }
        }
    }
    let mut open_nets = BTreeSet::new();
    let mut open_count = 0;
    for dev in &guarded {
        let reach = dev.rects.iter().any(|q| {
            let (ri, rj) = g.span(q);
            rj.into_iter()
                .any(|j| ri.clone().any(|i| seen[g.idx(i, j)]))
        });
        if reach {
            open_count += 1;
            open_nets.extend(
                dev.nets
                    .iter()
                    .filter(|n| r.guards_nets.contains(n))
                    .cloned(),
            );
        }
    }
    facts.insert(format!("{key}.closed"), (open_count == 0).to_string());
    facts.insert(format!("{key}.unguarded_devices"), open_count.to_string());
    if open_count > 0 {
        findings.push(format!(
            "guard ring open or missing around {} ({:?} ring; {open_count} of {} guarded devices reachable from outside)",
            open_nets.into_iter().collect::<Vec<_>>().join(", "),
            r.kind,
            guarded.len()
        ));
    }
}

/// A number without trailing zeros: 2, 0.05, 2.5.
fn plain(v: f64) -> String {
    let s = format!("{v:.6}");
    let s = s.trim_end_matches('0').trim_end_matches('.');
    if s.is_empty() || s == "-" {
        "0".into()
    } else {
        s.into()
    }
}

/// Whether two areas (um2) agree within the mirror's tolerance; if not,
/// the tolerance that applied, in words.
fn area_mismatch(m: &MirrorIntent, a: f64, b: f64) -> Option<String> {
    let rel = m.area_tol * a.max(b);
    let tol = rel.max(m.area_tol_um2);
    // a hair of slack: the areas are exact, the tolerance is a product
    if (a - b).abs() <= tol + 1e-9 {
        return None;
    }
    Some(if rel >= m.area_tol_um2 {
        format!("{} %", plain(m.area_tol * 100.0))
    } else {
        format!("{} um2", plain(m.area_tol_um2))
    })
}

fn check_mirror(
    flat: &Flat,
    m: &MirrorIntent,
    groups: &[MatchedIntent],
    nets: &mut Nets,
    devs: &[Device],
    findings: &mut Vec<String>,
    facts: &mut BTreeMap<String, String>,
) {
    // the axis, as twice its x in database units
    let boundary = crate::geom::bbox(flat.layer(lid(ly::BOUNDARY)));
    let (x2, from) = match (m.axis_x2_nm, boundary, flat.bbox()) {
        (Some(v), _, _) => (v as f64 / flat.dbu_nm, "intent"),
        (None, Some(b), _) => ((b.x0 + b.x1) as f64, "prBoundary 235/4"),
        (None, None, Some(b)) => ((b.x0 + b.x1) as f64, "bounding box"),
        (None, None, None) => {
            findings.push("mirror: the cell is empty".into());
            return;
        }
    };
    facts.insert("mirror.axis_x_um".into(), um(flat, x2 / 2.0));
    facts.insert("mirror.axis_from".into(), from.into());
    // the matched groups' regions, left out of the comparison
    let mut exempt = Vec::new();
    if m.exempt_groups {
        let margin = flat.nm(m.exempt_margin_nm as f64);
        for g in groups {
            let region = group_region(g, devs, margin);
            facts.insert(
                format!("mirror.exempt.{}", g.name),
                match &region {
                    Some(r) => at(flat, r),
                    None => "none (no device of the group)".into(),
                },
            );
            exempt.extend(region);
        }
    }
    let outside = |rs: Vec<Rect>| -> Vec<Rect> {
        if exempt.is_empty() {
            rs
        } else {
            subtract(&rs, &exempt)
        }
    };
    let um2 = |a: i128| a as f64 * flat.dbu_nm * flat.dbu_nm / 1e6;
    let named: BTreeSet<&String> = nets.names.values().flatten().collect();
    let missing: Vec<String> = m
        .pairs
        .iter()
        .map(|(a, b)| {
            [a, b]
                .into_iter()
                .filter(|n| !named.contains(n))
                .cloned()
                .collect::<Vec<_>>()
        })
        .map(|v| v.join(" or "))
        .collect();
    for ((a, b), missing) in m.pairs.iter().zip(missing) {
        let p = format!("mirror {a}/{b}");
        let key = format!("mirror.{a}/{b}");
        if !missing.is_empty() {
            findings.push(format!("{p}: no net named {missing} (no label names it)"));
            continue;
        }
        // each side's shapes per conducting layer
        let mut side: [Vec<Vec<Rect>>; 2] = [
            vec![vec![]; CONDUCTORS.len()],
            vec![vec![]; CONDUCTORS.len()],
        ];
        for (k, rs) in nets.layers.iter().enumerate() {
            for (i, r) in rs.iter().enumerate() {
                let root = nets.dsu.find(nets.base[k] + i);
                let Some(ns) = nets.names.get(&root) else {
                    continue;
                };
                for (s, n) in [a, b].into_iter().enumerate() {
                    if ns.contains(n) {
                        side[s][k].push(*r);
                    }
                }
            }
        }
        let side = side.map(|layers| layers.into_iter().map(&outside).collect::<Vec<_>>());
        for (k, l) in CONDUCTORS.iter().enumerate() {
            let (ra, rb) = (&side[0][k], &side[1][k]);
            if ra.is_empty() && rb.is_empty() {
                continue;
            }
            let lname = layer_name(*l);
            let (aa, ax, _) = union_area_centroid(ra);
            let (ba, bx, _) = union_area_centroid(rb);
            let (aa, ba) = (um2(aa), um2(ba));
            facts.insert(
                format!("{key}.{lname}.area_um2"),
                format!("{aa:.6} {ba:.6}"),
            );
            if rb.is_empty() || ra.is_empty() {
                let (has, area, lacks) = if rb.is_empty() {
                    (a, aa, b)
                } else {
                    (b, ba, a)
                };
                findings.push(format!(
                    "{p}: {lname} carries {has} ({area:.3} um2) but not {lacks}"
                ));
                continue;
            }
            if let Some(tol) = area_mismatch(m, aa, ba) {
                findings.push(format!(
                    "{p}: {lname} area {aa:.3} um2 against {ba:.3} um2 (tolerance {tol})"
                ));
            }
            let mirrored = x2 - ax;
            let off = flat.to_nm((mirrored - bx).abs());
            facts.insert(
                format!("{key}.{lname}.centroid_offset_nm"),
                format!("{off:.1}"),
            );
            // a hair of slack: the centroids are quotients
            if off > m.centroid_tol_nm as f64 + 1e-6 {
                findings.push(format!(
                    "{p}: {lname} x-centroid of {a} {} um mirrors to {} um (axis x = {} um), {b}'s is {} um: {off:.1} nm apart (tolerance {} nm)",
                    um(flat, ax),
                    um(flat, mirrored),
                    um(flat, x2 / 2.0),
                    um(flat, bx),
                    m.centroid_tol_nm
                ));
            }
        }
        for (kind, dkey) in [
            (DeviceKind::Mos, "gates"),
            (DeviceKind::Mim, "mim_units"),
            (DeviceKind::Res, "res_bodies"),
        ] {
            let on = |n: &String| -> Vec<Rect> {
                outside(
                    devs.iter()
                        .filter(|d| d.kind == kind && d.nets.contains(n))
                        .flat_map(|d| d.rects.iter().copied())
                        .collect(),
                )
            };
            let (ra, rb) = (on(a), on(b));
            if ra.is_empty() && rb.is_empty() {
                continue;
            }
            let noun = kind.noun();
            let (aa, ba) = (
                um2(union_area_centroid(&ra).0),
                um2(union_area_centroid(&rb).0),
            );
            facts.insert(format!("{key}.{dkey}.area_um2"), format!("{aa:.6} {ba:.6}"));
            if rb.is_empty() || ra.is_empty() {
                let (has, area, lacks) = if rb.is_empty() {
                    (a, aa, b)
                } else {
                    (b, ba, a)
                };
                findings.push(format!(
                    "{p}: {noun} area {area:.3} um2 on {has}, none on {lacks}"
                ));
            } else if let Some(tol) = area_mismatch(m, aa, ba) {
                findings.push(format!(
                    "{p}: {noun} area {aa:.3} um2 against {ba:.3} um2 (tolerance {tol})"
                ));
            }
        }
    }
}

fn push_limited(findings: &mut Vec<String>, what: &str, list: Vec<String>) {
    let n = list.len();
    for s in list.into_iter().take(MAX_LISTED) {
        findings.push(s);
    }
    if n > MAX_LISTED {
        findings.push(format!("... and {} more {what}", n - MAX_LISTED));
    }
}

fn check_implants(flat: &Flat, findings: &mut Vec<String>, facts: &mut BTreeMap<String, String>) {
    let n = flat.layer(lid(ly::NSDM));
    let p = flat.layer(lid(ly::PSDM));
    let both: Vec<Rect> = n.iter().chain(p.iter()).copied().collect();
    let d = flat.nm(IMPLANT_ENCLOSURE_NM);
    let mut bad = Vec::new();
    let mut checked = 0;
    for (lname, l) in [("diff", ly::DIFF), ("tap", ly::TAP)] {
        for r in flat.layer(lid(l)) {
            checked += 1;
            let in_n = uncovered_area(r, n) == 0;
            let in_p = uncovered_area(r, p) == 0;
            if !in_n && !in_p {
                bad.push(format!(
                    "{lname} at {} is not inside nsdm or psdm",
                    at(flat, r)
                ));
            } else if uncovered_area(&r.grow(d), &both) != 0 {
                bad.push(format!(
                    "{lname} at {} is not enclosed by its implant by {:.3} um",
                    at(flat, r),
                    IMPLANT_ENCLOSURE_NM / 1000.0
                ));
            }
        }
    }
    facts.insert(
        "rules.implant_enclosure_checked".into(),
        checked.to_string(),
    );
    facts.insert(
        "rules.implant_enclosure_violations".into(),
        bad.len().to_string(),
    );
    push_limited(findings, "implant enclosure violations", bad);
}

fn check_npc(flat: &Flat, findings: &mut Vec<String>, facts: &mut BTreeMap<String, String>) {
    let licon = flat.layer(lid(ly::LICON));
    let poly = flat.layer(lid(ly::POLY));
    let npc = flat.layer(lid(ly::NPC));
    let d = flat.nm(NPC_ENCLOSURE_NM);
    let mut on_poly = BTreeSet::new();
    for (i, _) in pairs(licon, poly, |a, b| a.overlaps(b)) {
        on_poly.insert(i);
    }
    let mut bad = Vec::new();
    for &i in &on_poly {
        let r = &licon[i];
        if uncovered_area(r, npc) != 0 {
            bad.push(format!(
                "licon on poly at {} has no npc over it",
                at(flat, r)
            ));
        } else if uncovered_area(&r.grow(d), npc) != 0 {
            bad.push(format!(
                "licon on poly at {} is not enclosed by npc by {:.3} um",
                at(flat, r),
                NPC_ENCLOSURE_NM / 1000.0
            ));
        }
    }
    facts.insert("rules.poly_licons".into(), on_poly.len().to_string());
    facts.insert("rules.npc_violations".into(), bad.len().to_string());
    push_limited(findings, "npc violations", bad);
}

/// The side of a gate rectangle `g` that a piece `p` outside it abuts
/// along an edge of positive length: 0 bottom, 1 top, 2 left, 3 right.
fn side_of(g: &Rect, p: &Rect) -> Option<usize> {
    let ox = g.x1.min(p.x1) - g.x0.max(p.x0);
    let oy = g.y1.min(p.y1) - g.y0.max(p.y0);
    if ox > 0 && p.y1 == g.y0 {
        Some(0)
    } else if ox > 0 && p.y0 == g.y1 {
        Some(1)
    } else if oy > 0 && p.x1 == g.x0 {
        Some(2)
    } else if oy > 0 && p.x0 == g.x1 {
        Some(3)
    } else {
        None
    }
}

/// A gate finger wider than [`one_end_max_width_nm`] of its length (poly
/// resistance past [`ONE_END_GATE_MAX_OHMS`]) must have its poly contacted
/// on both sides of the diffusion.
///
/// A finger is a gate (poly AND diff, its touching pieces merged); it runs
/// across the diffusion between the two sides where its poly leaves the
/// diffusion (on a gate whose poly leaves on more than two sides, the
/// sides the diffusion does not go on from). Its width is its extent
/// between those two sides, its length its extent across. An end is
/// contacted when a licon lands on the poly that joins the gate on that
/// side without crossing a diffusion (poly less diff less the poly.res
/// marker, joined where it touches).
///
/// Facts: `rules.gate_fingers_checked` (every finger),
/// `rules.gate_fingers_past_limit` (wider than their one-end limit,
/// contacted at both ends or not), `rules.gate_one_end_worst_ohms` (the
/// most R_sheet*W/(3L) of a finger not contacted at both ends),
/// `rules.gate_one_end_max_ohms` (the limit) and
/// `rules.gate_contact_violations`.
fn check_gate_contacts(
    flat: &Flat,
    nets: &Nets,
    devs: &[Device],
    findings: &mut Vec<String>,
    facts: &mut BTreeMap<String, String>,
) {
    let diff = flat.layer(lid(ly::DIFF));
    let outside = subtract(&nets.layers[POLY_K], diff);
    let mut joined = Dsu::new(outside.len());
    for (i, j) in pairs(&outside, &outside, |a, b| a.touches(b)) {
        if i < j {
            joined.union(i, j);
        }
    }
    let contacted: BTreeSet<usize> =
        pairs(&outside, flat.layer(lid(ly::LICON)), |a, b| a.overlaps(b))
            .into_iter()
            .map(|(p, _)| joined.find(p))
            .collect();
    let gates: Vec<&Device> = devs.iter().filter(|d| d.kind == DeviceKind::Mos).collect();
    let (mut pieces, mut owner) = (Vec::new(), Vec::new());
    for (k, g) in gates.iter().enumerate() {
        pieces.extend(g.rects.iter().copied());
        owner.extend(std::iter::repeat_n(k, g.rects.len()));
    }
    // the poly pieces leaving each gate, per side
    let mut exits: Vec<[Vec<usize>; 4]> = vec![Default::default(); gates.len()];
    for (r, p) in pairs(&pieces, &outside, |a, b| a.touches(b)) {
        if let Some(s) = side_of(&pieces[r], &outside[p]) {
            exits[owner[r]][s].push(p);
        }
    }
    // where the diffusion goes on from each gate (its source and drain)
    let mut diff_sides: Vec<[bool; 4]> = vec![[false; 4]; gates.len()];
    let sd = subtract(diff, flat.layer(lid(ly::POLY)));
    for (r, q) in pairs(&pieces, &sd, |a, b| a.touches(b)) {
        if let Some(s) = side_of(&pieces[r], &sd[q]) {
            diff_sides[owner[r]][s] = true;
        }
    }
    let mut wide = 0;
    // the most R_sheet*W/(3L) of a finger not contacted at both ends
    let mut worst = 0.0f64;
    let mut bad = Vec::new();
    for (k, g) in gates.iter().enumerate() {
        let has = |s: usize| !exits[k][s].is_empty();
        // the finger runs along y when its poly leaves at the bottom and top
        let exits_y_vs_x = (has(0) as u8 + has(1) as u8).cmp(&(has(2) as u8 + has(3) as u8));
        let along_y = match exits_y_vs_x {
            std::cmp::Ordering::Greater => true,
            std::cmp::Ordering::Less => false,
            // the source and drain lie across the width
            std::cmp::Ordering::Equal => match diff_sides[k] {
                [false, false, l, r] if l || r => true,
                [b, t, false, false] if b || t => false,
                _ => g.bbox.y1 - g.bbox.y0 >= g.bbox.x1 - g.bbox.x0,
            },
        };
        let b = &g.bbox;
        let (w, l, ends) = if along_y {
            (b.y1 - b.y0, b.x1 - b.x0, [(0, "bottom"), (1, "top")])
        } else {
            (b.x1 - b.x0, b.y1 - b.y0, [(2, "left"), (3, "right")])
        };
        let at_ends: Vec<&str> = ends
            .iter()
            .filter(|(s, _)| {
                exits[k][*s]
                    .iter()
                    .any(|&p| contacted.contains(&joined.find(p)))
            })
            .map(|(_, name)| *name)
            .collect();
        let ohms = POLY_SHEET_OHMS * w as f64 / (3.0 * l as f64);
        if at_ends.len() < 2 {
            worst = worst.max(ohms);
        }
        let max = one_end_max_width_nm(flat.to_nm(l as f64));
        // a hair of slack: the limit is a product (exact on the grid)
        if flat.to_nm(w as f64) <= max + 1e-6 {
            continue;
        }
        wide += 1;
        let (how, which) = match at_ends[..] {
            [_, _] => continue,
            [one] => ("at one end only", format!("contacted at the {one}")),
            _ => ("at neither end", "no licon on its poly".to_string()),
        };
        bad.push(format!(
            "gate at ({}, {}) um: a {} um finger contacted {how} (one-end contact allowed up to {} um); {which}, L {} um (R_sheet*W/(3L) {:.0} ohm, limit {ONE_END_GATE_MAX_OHMS:.0}), on {}",
            um(flat, (b.x0 + b.x1) as f64 / 2.0),
            um(flat, (b.y0 + b.y1) as f64 / 2.0),
            um(flat, w as f64),
            format_args!("{:.3}", max / 1000.0),
            um(flat, l as f64),
            ohms,
            g.on()
        ));
    }
    facts.insert("rules.gate_fingers_checked".into(), gates.len().to_string());
    facts.insert(
        "rules.gate_one_end_max_ohms".into(),
        format!("{ONE_END_GATE_MAX_OHMS:.0}"),
    );
    facts.insert("rules.gate_fingers_past_limit".into(), wide.to_string());
    facts.insert(
        "rules.gate_one_end_worst_ohms".into(),
        format!("{worst:.0}"),
    );
    facts.insert(
        "rules.gate_contact_violations".into(),
        bad.len().to_string(),
    );
    push_limited(findings, "gate fingers not contacted at both ends", bad);
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::geom::Label;

    #[test]
    fn intents_written_for_one_mos_pair_still_read() {
        let old = r#"{"top": "ota5t",
            "pair": {"a_gate_net": "inp", "b_gate_net": "inn", "dummy_gate_net": "vss", "centroid_tol_nm": 10},
            "rings": [{"kind": "PTap", "guards_gate_nets": ["inp", "inn"]}]}"#;
        let it: LayoutIntent = serde_json::from_str(old).unwrap();
        let want = MatchedIntent {
            name: "pair".into(),
            kind: DeviceKind::Mos,
            a_net: "inp".into(),
            b_net: "inn".into(),
            dummy_net: "vss".into(),
            centroid_tol_nm: 10,
            dummies: DummyPattern::Ends,
        };
        assert_eq!(it.pairs, vec![want]);
        assert_eq!(it.rings[0].guards_nets, ["inp", "inn"]);
        assert_eq!(it.mirror, None);
        // written back in the new shape, read back the same
        let text = serde_json::to_string(&it).unwrap();
        assert!(
            text.contains(r#""pairs":[{"name":"pair","kind":"mos""#),
            "{text}"
        );
        assert!(!text.contains("mirror"), "{text}");
        assert_eq!(serde_json::from_str::<LayoutIntent>(&text).unwrap(), it);
    }

    #[test]
    fn mirror_and_no_dummies_read() {
        let json = r#"{"top": "ota", "pairs": [
            {"name": "cap", "kind": "mim", "a_net": "a", "b_net": "b", "dummy_net": "vss", "centroid_tol_nm": 5, "dummies": "none"}],
            "mirror": {"pairs": [["outp", "outn"], ["x1", "x2"]], "area_tol": 0.02, "area_tol_um2": 0.05, "centroid_tol_nm": 50}}"#;
        let it: LayoutIntent = serde_json::from_str(json).unwrap();
        it.validate().unwrap();
        assert_eq!(it.pairs[0].dummies, DummyPattern::None);
        let m = it.mirror.clone().unwrap();
        assert_eq!(m.pairs[0], ("outp".to_string(), "outn".to_string()));
        assert_eq!(m.axis_x2_nm, None);
        // written before groups could be exempted: none is
        assert_eq!((m.exempt_groups, m.exempt_margin_nm), (false, 3000));
        let text = serde_json::to_string(&it).unwrap();
        assert!(text.contains(r#""dummies":"none""#), "{text}");
        assert_eq!(serde_json::from_str::<LayoutIntent>(&text).unwrap(), it);
        let with_axis = json.replace(r#""area_tol":"#, r#""axis_x2_nm": 20005, "area_tol":"#);
        let it: LayoutIntent = serde_json::from_str(&with_axis).unwrap();
        assert_eq!(it.mirror.unwrap().axis_x2_nm, Some(20005));
        let exempt = json.replace(
            r#""area_tol":"#,
            r#""exempt_groups": true, "exempt_margin_nm": 1500, "area_tol":"#,
        );
        let it: LayoutIntent = serde_json::from_str(&exempt).unwrap();
        it.validate().unwrap();
        let m = it.mirror.clone().unwrap();
        assert_eq!((m.exempt_groups, m.exempt_margin_nm), (true, 1500));
        let text = serde_json::to_string(&it).unwrap();
        assert_eq!(serde_json::from_str::<LayoutIntent>(&text).unwrap(), it);
        // a misspelled key is refused, a missing tolerance too
        for bad in [
            json.replace(r#""area_tol_um2""#, r#""area_tol_nm2""#),
            json.replace(r#""centroid_tol_nm": 50"#, r#""centroid_tol": 50"#),
            json.replace(r#", "area_tol_um2": 0.05"#, ""),
            json.replace(r#""area_tol":"#, r#""exempt_group": true, "area_tol":"#),
        ] {
            assert!(serde_json::from_str::<LayoutIntent>(&bad).is_err(), "{bad}");
        }
    }

    #[test]
    fn several_groups_of_any_kind_read_and_typos_are_refused() {
        let new = r#"{"top": "rc", "pairs": [
            {"name": "cap", "kind": "mim", "a_net": "a", "b_net": "b", "dummy_net": "vss", "centroid_tol_nm": 5, "dummies": "around"},
            {"name": "res", "kind": "res", "a_net": "a1", "b_net": "b1", "dummy_net": "vss", "centroid_tol_nm": 5}]}"#;
        let it: LayoutIntent = serde_json::from_str(new).unwrap();
        assert_eq!(it.pairs.len(), 2);
        assert_eq!(
            (it.pairs[0].kind, it.pairs[0].dummies),
            (DeviceKind::Mim, DummyPattern::Around)
        );
        assert_eq!(
            (it.pairs[1].kind, it.pairs[1].dummies),
            (DeviceKind::Res, DummyPattern::Ends)
        );
        assert!(it.rings.is_empty());
        it.validate().unwrap();
        // a misspelled key would silently fall back to a default
        for bad in [
            new.replace(r#""dummies": "around""#, r#""dummy": "around""#),
            new.replace(r#""kind": "mim""#, r#""kind": "cap""#),
            new.replace(r#""pairs""#, r#""groups""#),
        ] {
            assert!(serde_json::from_str::<LayoutIntent>(&bad).is_err(), "{bad}");
        }
        let mut twice = it.clone();
        twice.pairs[1].name = "cap".into();
        assert!(format!("{:#}", twice.validate().unwrap_err())
            .contains("two matched groups are named \"cap\""));
        let mut same = it;
        same.pairs[0].dummy_net = "a".into();
        assert!(same.validate().is_err());
    }

    #[test]
    fn the_readme_example_reads() {
        let readme = include_str!("../README.md");
        let json = readme
            .split("```json\n")
            .nth(1)
            .unwrap()
            .split("```")
            .next()
            .unwrap();
        let it: LayoutIntent = serde_json::from_str(json).unwrap();
        it.validate().unwrap();
        assert_eq!(it.pairs.len(), 2);
        assert_eq!(it.rings[0].guards_nets, ["a1", "b1", "vss"]);
        // the second example: a mirror
        let json = readme
            .split("```json\n")
            .nth(2)
            .unwrap()
            .split("```")
            .next()
            .unwrap();
        let it: LayoutIntent = serde_json::from_str(json).unwrap();
        it.validate().unwrap();
        assert_eq!(it.pairs[0].dummies, DummyPattern::None);
        let m = it.mirror.unwrap();
        assert_eq!(m.pairs.len(), 2);
        assert_eq!((m.exempt_groups, m.exempt_margin_nm), (true, 3000));
    }

    fn flat(shapes: &[(GdsLayer, [i64; 4])], labels: &[(&str, i64, i64)]) -> Flat {
        let mut f = Flat {
            top: "t".into(),
            dbu_nm: 1.0,
            ..Default::default()
        };
        for (l, r) in shapes {
            f.shapes
                .entry(lid(*l))
                .or_default()
                .push(Rect::new(r[0], r[1], r[2], r[3]));
        }
        for (text, x, y) in labels {
            f.labels.push(Label {
                layer: lid(ly::LI1_LABEL),
                text: text.to_string(),
                x: *x,
                y: *y,
            });
        }
        f
    }

    /// Two resistors of two series units each (poly bridges at the top),
    /// with ends a/vdd and b/vdd, the vdd ends joined on li: each chain
    /// stops at the named vdd, so the resistors stay apart.
    #[test]
    fn resistor_chains_stop_at_named_nets() {
        let mut shapes = Vec::new();
        for x in [0, 200, 400, 600] {
            shapes.push((ly::POLY, [x, 0, x + 100, 300]));
            shapes.push((ly::POLY_RES, [x, 100, x + 100, 200]));
            shapes.push((ly::LICON, [x + 20, 20, x + 80, 80]));
            shapes.push((ly::LI1, [x, 0, x + 100, 100]));
        }
        shapes.push((ly::POLY, [0, 250, 300, 300]));
        shapes.push((ly::POLY, [400, 250, 700, 300]));
        // vdd: li down from both right units, joined below the left ones
        shapes.push((ly::LI1, [200, -200, 300, 0]));
        shapes.push((ly::LI1, [600, -200, 700, 0]));
        shapes.push((ly::LI1, [200, -200, 700, -100]));
        let f = flat(
            &shapes,
            &[
                ("a", 50, 50),
                ("vdd", 250, 50),
                ("b", 450, 50),
                ("vdd", 650, 50),
            ],
        );
        let mut findings = Vec::new();
        let mut nets = Nets::build(&f, &mut findings);
        assert!(findings.is_empty(), "{findings:?}");
        let on: Vec<Vec<String>> = devices(&f, &mut nets)
            .iter()
            .map(|d| d.nets.iter().cloned().collect())
            .collect();
        assert_eq!(on, [["a", "vdd"], ["a", "vdd"], ["b", "vdd"], ["b", "vdd"]]);
        // a body on two of a group's nets is named, not silently dropped
        let group = |dummy: &str| LayoutIntent {
            top: "t".into(),
            pairs: vec![MatchedIntent {
                name: "r".into(),
                kind: DeviceKind::Res,
                a_net: "a".into(),
                b_net: "b".into(),
                dummy_net: dummy.into(),
                centroid_tol_nm: 0,
                dummies: DummyPattern::Ends,
            }],
            rings: vec![],
            mirror: None,
        };
        let rep = check_flat(&f, &group("vss")).unwrap();
        assert_eq!(
            (
                rep.facts["r.a_devices"].as_str(),
                rep.facts["r.b_devices"].as_str()
            ),
            ("2", "2")
        );
        let rep = check_flat(&f, &group("vdd")).unwrap();
        assert!(
            rep.findings[0].starts_with("r: the resistor body at (0.000, 0.100)-(0.100, 0.200) um is on a/vdd: more than one of a, b and vdd"),
            "{:?}",
            rep.findings
        );
    }
}
