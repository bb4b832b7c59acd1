//! The project's own layout check, for what extraction cannot see: a
//! common-centroid pair with its dummies, closed guard rings, and rules
//! that neither DRC deck checks (implant enclosure of diff/tap, NPC over
//! poly contacts). Reads the GDS with gds21.

use crate::geom::{
    flatten, pairs, uncovered_area, union_area_centroid, Dsu, Flat, Grid, Layer, Rect,
};
use anyhow::Result;
use kit::layers::{self as ly, GdsLayer};
use serde::{Deserialize, Serialize};
use std::collections::{BTreeMap, BTreeSet, VecDeque};
use std::path::Path;

/// What the layout is meant to hold.
#[derive(Debug, Clone, Serialize, Deserialize, PartialEq)]
pub struct LayoutIntent {
    pub top: String,
    pub pair: Option<PairIntent>,
    #[serde(default)]
    pub rings: Vec<RingIntent>,
}

/// A matched pair: gates on net A and net B share a centroid, have equal
/// area, and each row ends in a dummy gate.
#[derive(Debug, Clone, Serialize, Deserialize, PartialEq)]
pub struct PairIntent {
    pub a_gate_net: String,
    pub b_gate_net: String,
    pub dummy_gate_net: String,
    pub centroid_tol_nm: i64,
}

#[derive(Debug, Clone, Copy, Serialize, Deserialize, PartialEq, Eq)]
pub enum RingKind {
    /// p+ tap (psdm) ring, around nfets.
    PTap,
    /// n+ tap (nsdm) ring, around pfets.
    NTap,
}

/// A guard ring: closed, and enclosing every gate on the listed nets.
#[derive(Debug, Clone, Serialize, Deserialize, PartialEq)]
pub struct RingIntent {
    pub kind: RingKind,
    pub guards_gate_nets: Vec<String>,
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
/// At most this many findings of one kind are listed one by one.
const MAX_LISTED: usize = 20;

fn lid(l: GdsLayer) -> Layer {
    (l.layer, l.datatype)
}

/// Conducting layers, bottom up.
const CONDUCTORS: [GdsLayer; 5] = [ly::POLY, ly::LI1, ly::MET1, ly::MET2, ly::MET3];

/// Cuts and the two conductors they join (index into CONDUCTORS).
const CUTS: [(GdsLayer, usize, usize); 4] = [
    (ly::LICON, 0, 1),
    (ly::MCON, 1, 2),
    (ly::VIA, 2, 3),
    (ly::VIA2, 3, 4),
];

/// Label layers and the conductor (index into CONDUCTORS) they name.
const LABELS: [(GdsLayer, usize); 8] = [
    (ly::LI1_LABEL, 1),
    (ly::LI1_PIN, 1),
    (ly::MET1_LABEL, 2),
    (ly::MET1_PIN, 2),
    (ly::MET2_LABEL, 3),
    (ly::MET2_PIN, 3),
    (ly::MET3_LABEL, 4),
    (ly::MET3_PIN, 4),
];

/// Connectivity of the conducting layers, with net names from labels.
pub struct Nets {
    /// (conductor index, rect) per node.
    pub nodes: Vec<(usize, Rect)>,
    /// First node index of each conductor.
    pub base: [usize; 5],
    pub dsu: Dsu,
    /// Names per component root.
    pub names: BTreeMap<usize, BTreeSet<String>>,
}

impl Nets {
    pub fn build(flat: &Flat, findings: &mut Vec<String>) -> Nets {
        let mut nodes = Vec::new();
        let mut base = [0usize; 5];
        for (k, l) in CONDUCTORS.iter().enumerate() {
            base[k] = nodes.len();
            nodes.extend(flat.layer(lid(*l)).iter().map(|r| (k, *r)));
        }
        let mut dsu = Dsu::new(nodes.len());
        let layer_rects = |k: usize| -> Vec<Rect> { flat.layer(lid(CONDUCTORS[k])).to_vec() };
        // same layer: touch or overlap
        for (k, &b0) in base.iter().enumerate() {
            let rs = layer_rects(k);
            for (i, j) in pairs(&rs, &rs, |a, b| a.touches(b)) {
                if i < j {
                    dsu.union(b0 + i, b0 + j);
                }
            }
        }
        // cuts: join the lower and upper shapes a cut overlaps
        for (cut, lo, hi) in CUTS {
            let cuts = flat.layer(lid(cut));
            if cuts.is_empty() {
                continue;
            }
            let (lr, hr) = (layer_rects(lo), layer_rects(hi));
            let mut lower: Vec<Vec<usize>> = vec![vec![]; cuts.len()];
            let mut upper: Vec<Vec<usize>> = vec![vec![]; cuts.len()];
            for (c, i) in pairs(cuts, &lr, |a, b| a.overlaps(b)) {
                lower[c].push(base[lo] + i);
            }
            for (c, i) in pairs(cuts, &hr, |a, b| a.overlaps(b)) {
                upper[c].push(base[hi] + i);
            }
            for c in 0..cuts.len() {
                if lower[c].is_empty() || upper[c].is_empty() {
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
            let rs = flat.layer(lid(CONDUCTORS[k]));
            match rs.iter().position(|r| r.contains_point(lab.x, lab.y)) {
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
        for (root, set) in &names {
            if set.len() > 1 {
                let _ = root;
                findings.push(format!("one net carries several names (shorted?): {set:?}"));
            }
        }
        Nets {
            nodes,
            base,
            dsu,
            names,
        }
    }

    /// The name of the net holding node `n` (the first, if several).
    pub fn name_of(&mut self, n: usize) -> Option<String> {
        let r = self.dsu.find(n);
        self.names.get(&r).and_then(|s| s.iter().next().cloned())
    }
}

fn layer_name(l: GdsLayer) -> &'static str {
    match (l.layer, l.datatype) {
        (66, 20) => "poly",
        (67, 20) => "li1",
        (68, 20) => "met1",
        (69, 20) => "met2",
        (70, 20) => "met3",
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

/// A transistor gate: poly over diff, merged where pieces touch.
#[derive(Debug, Clone)]
pub struct Gate {
    pub rects: Vec<Rect>,
    pub bbox: Rect,
    pub net: Option<String>,
}

/// Gates of a flat cell and their nets.
pub fn gates(flat: &Flat, nets: &mut Nets) -> Vec<Gate> {
    let poly = flat.layer(lid(ly::POLY));
    let diff = flat.layer(lid(ly::DIFF));
    let mut pieces: Vec<(Rect, usize)> = Vec::new();
    for (i, j) in pairs(poly, diff, |a, b| a.overlaps(b)) {
        if let Some(r) = poly[i].intersect(&diff[j]) {
            pieces.push((r, i));
        }
    }
    let rects: Vec<Rect> = pieces.iter().map(|p| p.0).collect();
    let mut d = Dsu::new(rects.len());
    for (i, j) in pairs(&rects, &rects, |a, b| a.touches(b)) {
        d.union(i, j);
    }
    let mut groups: BTreeMap<usize, Vec<usize>> = BTreeMap::new();
    for i in 0..rects.len() {
        groups.entry(d.find(i)).or_default().push(i);
    }
    let mut out = Vec::new();
    for (_, idx) in groups {
        let rs: Vec<Rect> = idx.iter().map(|&i| rects[i]).collect();
        let bb = crate::geom::bbox(&rs).unwrap();
        let net = nets.name_of(nets.base[0] + pieces[idx[0]].1);
        out.push(Gate {
            rects: rs,
            bbox: bb,
            net,
        });
    }
    out.sort_by_key(|g| (g.bbox.x0, g.bbox.y0));
    out
}

/// Check a layout against its intent.
pub fn layout_check(gds: &Path, intent: &LayoutIntent) -> Result<LayoutCheckReport> {
    let flat = flatten(gds, &intent.top)?;
    Ok(check_flat(&flat, intent))
}

/// The check on an already flattened cell.
pub fn check_flat(flat: &Flat, intent: &LayoutIntent) -> LayoutCheckReport {
    let mut findings = Vec::new();
    let mut facts = BTreeMap::new();
    let mut nets = Nets::build(flat, &mut findings);
    let gs = gates(flat, &mut nets);
    facts.insert("cell.gates".into(), gs.len().to_string());
    let named: BTreeSet<String> = nets.names.values().flatten().cloned().collect();
    facts.insert(
        "cell.named_nets".into(),
        named.iter().cloned().collect::<Vec<_>>().join(" "),
    );
    if let Some(p) = &intent.pair {
        check_pair(flat, p, &gs, &mut findings, &mut facts);
    }
    for (k, r) in intent.rings.iter().enumerate() {
        check_ring(flat, k, r, &gs, &mut findings, &mut facts);
    }
    check_implants(flat, &mut findings, &mut facts);
    check_npc(flat, &mut findings, &mut facts);
    LayoutCheckReport {
        pass: findings.is_empty(),
        findings,
        facts,
    }
}

#[derive(Clone, Copy, PartialEq, Debug)]
enum Class {
    A,
    B,
    D,
    Other,
}

fn check_pair(
    flat: &Flat,
    p: &PairIntent,
    gs: &[Gate],
    findings: &mut Vec<String>,
    facts: &mut BTreeMap<String, String>,
) {
    let class = |g: &Gate| match g.net.as_deref() {
        Some(n) if n == p.a_gate_net => Class::A,
        Some(n) if n == p.b_gate_net => Class::B,
        Some(n) if n == p.dummy_gate_net => Class::D,
        _ => Class::Other,
    };
    let cls: Vec<Class> = gs.iter().map(class).collect();
    let pick = |c: Class| -> Vec<&Gate> {
        gs.iter()
            .zip(&cls)
            .filter(|(_, k)| **k == c)
            .map(|(g, _)| g)
            .collect()
    };
    let (a, b, d) = (pick(Class::A), pick(Class::B), pick(Class::D));
    facts.insert("pair.a_gates".into(), a.len().to_string());
    facts.insert("pair.b_gates".into(), b.len().to_string());
    facts.insert("pair.dummy_gates".into(), d.len().to_string());
    if a.is_empty() || b.is_empty() {
        if a.is_empty() {
            findings.push(format!("pair: no gate on net {} (A)", p.a_gate_net));
        }
        if b.is_empty() {
            findings.push(format!("pair: no gate on net {} (B)", p.b_gate_net));
        }
        return;
    }
    let ar: Vec<Rect> = a.iter().flat_map(|g| g.rects.iter().copied()).collect();
    let br: Vec<Rect> = b.iter().flat_map(|g| g.rects.iter().copied()).collect();
    let (aa, ax, ay) = union_area_centroid(&ar);
    let (ba, bx, by) = union_area_centroid(&br);
    let nm2 = flat.dbu_nm * flat.dbu_nm;
    facts.insert(
        "pair.a_area_um2".into(),
        format!("{:.6}", aa as f64 * nm2 / 1e6),
    );
    facts.insert(
        "pair.b_area_um2".into(),
        format!("{:.6}", ba as f64 * nm2 / 1e6),
    );
    facts.insert(
        "pair.a_centroid_um".into(),
        format!("({}, {})", um(flat, ax), um(flat, ay)),
    );
    facts.insert(
        "pair.b_centroid_um".into(),
        format!("({}, {})", um(flat, bx), um(flat, by)),
    );
    let off_nm = flat.to_nm(((ax - bx).powi(2) + (ay - by).powi(2)).sqrt());
    facts.insert("pair.centroid_offset_nm".into(), format!("{off_nm:.1}"));
    if off_nm > p.centroid_tol_nm as f64 {
        findings.push(format!(
            "pair: centroids of {} ({}, {}) um and {} ({}, {}) um are {off_nm:.1} nm apart (tolerance {} nm)",
            p.a_gate_net,
            um(flat, ax),
            um(flat, ay),
            p.b_gate_net,
            um(flat, bx),
            um(flat, by),
            p.centroid_tol_nm
        ));
    }
    if aa != ba {
        findings.push(format!(
            "pair: gate areas differ: {} {:.6} um2, {} {:.6} um2",
            p.a_gate_net,
            aa as f64 * nm2 / 1e6,
            p.b_gate_net,
            ba as f64 * nm2 / 1e6
        ));
    }
    // Row axis: the one along which the pair's gate centres spread more.
    let ab: Vec<&Gate> = a.iter().chain(b.iter()).copied().collect();
    let cx: Vec<i64> = ab.iter().map(|g| g.bbox.x0 + g.bbox.x1).collect();
    let cy: Vec<i64> = ab.iter().map(|g| g.bbox.y0 + g.bbox.y1).collect();
    let spread = |v: &[i64]| v.iter().max().unwrap() - v.iter().min().unwrap();
    let along_x = spread(&cx) >= spread(&cy);
    facts.insert(
        "pair.row_axis".into(),
        if along_x { "x" } else { "y" }.into(),
    );
    // (along lo, along hi, across lo, across hi)
    let iv = |r: &Rect| {
        if along_x {
            (r.x0, r.x1, r.y0, r.y1)
        } else {
            (r.y0, r.y1, r.x0, r.x1)
        }
    };
    // rows: A/B gates whose across-intervals overlap
    let mut dsu = Dsu::new(ab.len());
    for i in 0..ab.len() {
        for j in 0..i {
            let (_, _, p0, p1) = iv(&ab[i].bbox);
            let (_, _, q0, q1) = iv(&ab[j].bbox);
            if p0 < q1 && q0 < p1 {
                dsu.union(i, j);
            }
        }
    }
    let mut rows: BTreeMap<usize, Vec<usize>> = BTreeMap::new();
    for i in 0..ab.len() {
        rows.entry(dsu.find(i)).or_default().push(i);
    }
    facts.insert("pair.rows".into(), rows.len().to_string());
    let (lo_end, hi_end) = if along_x {
        ("left", "right")
    } else {
        ("bottom", "top")
    };
    for (ri, members) in rows.values().enumerate() {
        let lo = members.iter().map(|&i| iv(&ab[i].bbox).0).min().unwrap();
        let hi = members.iter().map(|&i| iv(&ab[i].bbox).1).max().unwrap();
        let plo = members.iter().map(|&i| iv(&ab[i].bbox).2).min().unwrap();
        let phi = members.iter().map(|&i| iv(&ab[i].bbox).3).max().unwrap();
        let in_row = |g: &Gate| {
            let (_, _, q0, q1) = iv(&g.bbox);
            q0 < phi && plo < q1
        };
        // nearest gate beyond each end, in the row
        let before = gs
            .iter()
            .zip(&cls)
            .filter(|(g, _)| in_row(g) && iv(&g.bbox).1 <= lo)
            .max_by_key(|(g, _)| iv(&g.bbox).1);
        let after = gs
            .iter()
            .zip(&cls)
            .filter(|(g, _)| in_row(g) && iv(&g.bbox).0 >= hi)
            .min_by_key(|(g, _)| iv(&g.bbox).0);
        for (end, near) in [(lo_end, before), (hi_end, after)] {
            match near {
                Some((_, Class::D)) => {}
                Some((g, _)) => findings.push(format!(
                    "pair: row {ri}: the gate beyond the pair at the {end} end is on net {} at {}, not a dummy ({})",
                    g.net.as_deref().unwrap_or("(unnamed)"),
                    at(flat, &g.bbox),
                    p.dummy_gate_net
                )),
                None => findings.push(format!(
                    "pair: row {ri}: dummy missing at the {end} end (no {} gate beyond the outermost {}/{} gate)",
                    p.dummy_gate_net, p.a_gate_net, p.b_gate_net
                )),
            }
        }
    }
}

fn check_ring(
    flat: &Flat,
    k: usize,
    r: &RingIntent,
    gs: &[Gate],
    findings: &mut Vec<String>,
    facts: &mut BTreeMap<String, String>,
) {
    let implant = match r.kind {
        RingKind::PTap => ly::PSDM,
        RingKind::NTap => ly::NSDM,
    };
    let taps = flat.layer(lid(ly::TAP));
    let imp = flat.layer(lid(implant));
    let mut ring: Vec<Rect> = Vec::new();
    for (i, j) in pairs(taps, imp, |a, b| a.overlaps(b)) {
        if let Some(x) = taps[i].intersect(&imp[j]) {
            ring.push(x);
        }
    }
    let key = format!("ring{k}");
    facts.insert(format!("{key}.kind"), format!("{:?}", r.kind));
    facts.insert(format!("{key}.tap_pieces"), ring.len().to_string());
    let guarded: Vec<&Gate> = gs
        .iter()
        .filter(|g| {
            g.net
                .as_ref()
                .is_some_and(|n| r.guards_gate_nets.contains(n))
        })
        .collect();
    facts.insert(format!("{key}.guarded_gates"), guarded.len().to_string());
    let nets = r.guards_gate_nets.join(", ");
    if guarded.is_empty() {
        findings.push(format!(
            "{key} ({:?}): no gate on the guarded nets {nets} was found",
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
    // compressed grid over ring and gates, with a free margin outside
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
    for gate in &guarded {
        let reach = gate.rects.iter().any(|q| {
            let (ri, rj) = g.span(q);
            rj.into_iter()
                .any(|j| ri.clone().any(|i| seen[g.idx(i, j)]))
        });
        if reach {
            open_count += 1;
            open_nets.insert(gate.net.clone().unwrap_or_default());
        }
    }
    facts.insert(format!("{key}.closed"), (open_count == 0).to_string());
    facts.insert(format!("{key}.unguarded_gates"), open_count.to_string());
    if open_count > 0 {
        findings.push(format!(
            "guard ring open or missing around {} ({:?} ring; {open_count} of {} guarded gates reachable from outside)",
            open_nets.into_iter().collect::<Vec<_>>().join(", "),
            r.kind,
            guarded.len()
        ));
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
