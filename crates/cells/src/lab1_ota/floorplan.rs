//! The drawn lab1_ota: one cell, mirror-symmetric about x = 0 (the left
//! half carries outp, d1, z1, cmsp; the right half their mirror images).
//!
//! Bottom to top, each band in its own ring:
//! - sinks (p+ ring): two rows M8 M8 | M9 M9, units of a quarter of each;
//! - bias (p+ ring): M10 MC7 MC5 M5A M5 MB0 M11, then MC1 MC2;
//! - input pair (p+ ring of its own): M1/M2 in a 2-D common centroid,
//!   D A B B A D over D B A A B D (A = M1, B = M2, D = dummy);
//! - pfets (n+ ring in an nwell): M3 MC3 M4, then M6 MC4 MC6 M7;
//! - nulling resistors RZ1/RZ2, then sense resistors RS1/RS2: four series
//!   units each in a row that is its own mirror image with A and B swapped,
//!   D A B B A B A A B D (`Pattern::mirrored_centroid`), so that A's ends
//!   and B's stand at mirrored places;
//! - bypass capacitors CS1/CS2 and Miller capacitors CC1/CC2: each an AB/BA
//!   array of two units a side, bottom plates on the outputs.
//!
//! Every transistor row has its gates below (all fingers joined on a poly
//! bar) and its source/drain straps above; every terminal ends in a via on
//! a met2 track, one level per net (`Wiring`), and the tracks of one net
//! join on a vertical met3 trunk. Trunks of the differential nets stand at
//! mirrored x; the ports' trunks run down to pins on the bottom edge. The
//! CMFB sense trunks keep a clear lane on both sides, the sense node's
//! trunk stands on the axis and vss has two trunks, mirror images, so that
//! each half's nets see the same neighbours. vdd reaches the pfets on a
//! met4 plane over their band and a met4 spine on the axis (`vdd_plane`);
//! M6/M7's gate bars are strapped in met1 (`strap_gate`).

use super::Lab1Ota;
use crate::hpo_pair::{self, HpoPair};
use crate::mim_pair::{self, MimPair};
use crate::route::{extend_strap, VIA_M1_HALF};
use crate::wiring::{self, Via, Wiring, LEVEL_PITCH, TRUNK_PITCH, TRUNK_W};
use anyhow::{bail, Context, Result};
use kit::layers::{self as ly, GdsLayer};
use kit::rules as r;
use layout::place::ring_around;
use layout::{Cell, GateSide, Mos, MosGeom, MosType, PinUse, Point, Rect, RingGeom, TapType, MET1_STRAP_W};
use std::collections::BTreeMap;

/// Diffusion to diffusion inside a row (difftap.3).
const UNIT_GAP: i64 = r::DIFF_SPACE;
/// Between the bands (ring to ring, nwell included) and around the blocks.
const BAND_GAP: i64 = 1500;
/// First source/drain level above a row's diffusion bottom (inside the straps).
const SD_FIRST: i64 = 300;
/// Length of a port's pin on the bottom edge.
const PIN_LEN: i64 = 500;
/// Below the lowest level, to the bottom edge.
const EDGE_MARGIN: i64 = 600;

/// The differential nets, left half first; their mirror images on the right.
pub const MIRROR_PAIRS: [(&str, &str); 5] = [("inp", "inn"), ("outp", "outn"), ("d1", "d2"), ("z1", "z2"), ("cmsp", "cmsn")];

/// One transistor unit of a row and its nets.
#[derive(Debug, Clone, Copy)]
struct Unit {
    tag: &'static str,
    mos: Mos,
    d: &'static str,
    g: &'static str,
    s: &'static str,
    /// the gate bar strapped in met1 (`strap_gate`)
    strap: bool,
}

impl Unit {
    fn new(tag: &'static str, mos: Mos, d: &'static str, g: &'static str, s: &'static str) -> Unit {
        Unit { tag, mos, d, g, s, strap: false }
    }
    /// The gate bar strapped (a fast gate: the li bar alone puts a few
    /// hundred ohms between the one pad and the far fingers).
    fn strapped(self) -> Unit {
        Unit { strap: true, ..self }
    }
    fn width(&self) -> i64 {
        self.mos.diff_len()
    }
}

/// A gate bar strapped in met1: an mcon over every finger's poly contact,
/// joined on a strip as tall as the gate pad (which keeps m1.2 to the
/// source/drain straps at any x).
fn strap_gate(cell: &mut Cell, g: &MosGeom, pad: Rect) {
    let xs: Vec<i64> = g.gates.iter().map(|gt| r::snap_down(gt.cx())).collect();
    for &x in &xs {
        cell.add(ly::MCON, Rect::centred(Point::new(x, g.gate_pad_y), r::MCON, r::MCON));
    }
    let (x0, x1) = (xs[0].min(pad.cx()), xs[xs.len() - 1].max(pad.cx()));
    cell.add(ly::MET1, Rect::new(x0 - pad.width() / 2, pad.y0, x1 + pad.width() / 2, pad.y1));
}

/// What a drawn row gives back.
struct RowOut {
    geoms: Vec<(&'static str, MosGeom)>,
    /// y of each source/drain level and of each gate level, by net
    sd_y: BTreeMap<&'static str, i64>,
    /// y of the lowest source/drain level
    sd_base: i64,
}

/// What the drawing gives the tests beside the cell.
#[derive(Debug, Clone)]
pub struct Drawn {
    pub cell: Cell,
    /// drawn gate width x fingers per device tag (nm), for the tests
    pub gate_w_nm: BTreeMap<String, i64>,
    /// x of each net's met3 trunk (nm, in the cell's coordinates)
    pub trunks: BTreeMap<String, i64>,
    /// the cell's axis x, twice (nm)
    pub axis_x2: i64,
}

fn mos(kind: MosType, z: super::MosSize, fingers: u32, what: &str) -> Result<Mos> {
    Mos::new(kind, z.w_um, z.l_um, fingers, GateSide::Bottom).with_context(|| what.to_string())
}

/// Draw one row of `units` centred on x = 0, diffusion bottoms on `y`:
/// gates on levels below (level 0 on the gate pads), sources and drains on
/// levels from `SD_FIRST` above the diffusion bottom, as `gate_levels` and
/// `sd_levels` list the nets (nets on one level must not meet).
fn row(cell: &mut Cell, w: &mut Wiring, y: i64, units: &[Unit], sd_levels: &[&[&'static str]], gate_levels: &[&[&'static str]], implant: GdsLayer) -> Result<RowOut> {
    let total: i64 = units.iter().map(Unit::width).sum::<i64>() + UNIT_GAP * (units.len() as i64 - 1);
    let mut x = r::snap_down(-total / 2);
    let mut geoms = vec![];
    for u in units {
        let g = u.mos.draw(cell, Point::new(x, y));
        geoms.push((u.tag, g));
        x += u.width() + UNIT_GAP;
    }
    let imp = geoms.iter().map(|(_, g)| g.implant).reduce(|a, b| a.hull(&b)).unwrap();
    cell.add(implant, imp);
    let level_of = |levels: &[&[&'static str]], net: &str| levels.iter().position(|l| l.contains(&net));
    // the first level as low as every strap holds a via
    let sd_base = r::snap_up(geoms.iter().flat_map(|(_, g)| g.sd.iter()).map(|s| s.y0).max().unwrap() + VIA_M1_HALF).max(y + SD_FIRST);
    let mut sd_y = BTreeMap::new();
    for (u, (tag, g)) in units.iter().zip(&geoms) {
        // sources and drains
        for (k, strap) in g.sd.iter().enumerate() {
            let net = if k % 2 == 0 { u.s } else { u.d };
            let lv = level_of(sd_levels, net).with_context(|| format!("{tag}: no source/drain level for net {net}"))?;
            let yl = sd_base + lv as i64 * LEVEL_PITCH;
            extend_strap(cell, strap, yl + VIA_M1_HALF);
            w.tap(net, strap.cx(), yl, Via::V1);
            sd_y.insert(net, yl);
        }
        // the gate: its pad, a riser down to its level
        let lv = level_of(gate_levels, u.g).with_context(|| format!("{tag}: no gate level for net {}", u.g))?;
        let gx = g.centre_strap_x();
        let pad = g.gate_pad(cell, gx);
        if u.strap {
            strap_gate(cell, g, pad);
        }
        let yl = g.gate_pad_y - lv as i64 * LEVEL_PITCH;
        cell.add(ly::MET1, Rect::new(pad.x0, yl - VIA_M1_HALF, pad.x1, pad.y1));
        w.tap(u.g, gx, yl, Via::V1);
    }
    Ok(RowOut { geoms, sd_y, sd_base })
}

/// A band: rows stacked from y = 0 in a guard ring of `tap`; the ring's
/// supply (vss for p+, vdd for n+) joins each row's level of it.
struct Band {
    cell: Cell,
    ring_cell: Cell,
    wiring: Wiring,
    ring: RingGeom,
    rows: Vec<RowOut>,
}

type RowSpec<'a> = (Vec<Unit>, &'a [&'a [&'static str]], &'a [&'a [&'static str]]);

fn band(tap: TapType, rows: &[RowSpec]) -> Result<Band> {
    let mut cell = Cell::new("band");
    let mut w = Wiring::new();
    let implant = if tap == TapType::P { ly::NSDM } else { ly::PSDM };
    let supply = if tap == TapType::P { "vss" } else { "vdd" };
    let mut y = 0;
    let mut outs = vec![];
    for (units, sd, gates) in rows {
        // the row's lowest gate level sits a level pitch above the band so far
        let below = GATE_PAD_BELOW + (gates.len() as i64 - 1) * LEVEL_PITCH + VIA_M1_HALF;
        let y_row = if outs.is_empty() { below } else { y + LEVEL_PITCH + below };
        let out = row(&mut cell, &mut w, y_row, units, sd, gates, implant)?;
        let top_strap = out.geoms.iter().map(|(_, g)| g.bbox.y1).max().unwrap();
        let top_level = out.sd_base + (sd.len() as i64 - 1) * LEVEL_PITCH + VIA_M1_HALF;
        y = top_strap.max(top_level);
        outs.push(out);
    }
    let mut ring_cell = Cell::new("ring");
    let ring = ring_around(&mut ring_cell, tap, &cell.shapes);
    // the supply's levels reach the ring's sides
    let levels: Vec<i64> = outs.iter().filter_map(|o| o.sd_y.get(supply).copied()).collect();
    for yl in levels {
        for x in [ring.left().cx(), ring.right().cx()] {
            w.tap(supply, x, yl, Via::V1);
        }
    }
    Ok(Band { cell, ring_cell, wiring: w, ring, rows: outs })
}

/// Gate pad centre below the diffusion bottom (mos.rs: GATE_BAR_OFFSET and
/// half the bar).
const GATE_PAD_BELOW: i64 = layout::devices::mos::GATE_BAR_OFFSET + layout::devices::mos::GATE_BAR_H / 2;

/// A block drawn by another cell's generator (a resistor row or a
/// capacitor array in its own ring), centred on x = 0 with its bottom at
/// y = 0, its pins kept as terminals.
struct Block {
    cell: Cell,
    pins: Vec<(String, GdsLayer, Rect)>,
}

fn block(mut c: Cell, nets: &[(&str, &str)]) -> Result<Block> {
    let b = c.boundary.context("a block without an outline")?;
    c.translate(-r::snap_down(b.cx()), -b.y0);
    let mut pins = vec![];
    for p in std::mem::take(&mut c.pins) {
        let net = nets.iter().find(|(pin, _)| *pin == p.name).map(|(_, n)| n.to_string()).with_context(|| format!("block pin {} has no net", p.name))?;
        pins.push((net, p.metal, p.rect));
    }
    c.labels.clear();
    Ok(Block { cell: c, pins })
}

impl Lab1Ota {
    /// The layout.
    pub fn try_layout(&self) -> Result<Drawn> {
        let z = &self.sizing;
        use MosType::{Nfet, Pfet};
        let mut top = Cell::new("lab1_ota");
        let mut wiring = Wiring::new();
        let mut gate_w: BTreeMap<String, i64> = BTreeMap::new();

        // ---------------- sinks: M8 M8 | M9 M9, two rows ----------------
        let q = z.sink.fingers / 4;
        if q * 4 != z.sink.fingers {
            bail!("the sinks M8/M9 are drawn as four equal units each: give them a multiple of 4 fingers (have {})", z.sink.fingers);
        }
        let sink = mos(Nfet, z.sink, q, "sinks M8/M9")?;
        let sink_row = vec![
            Unit::new("M8", sink, "outp", "ibias", "vss"),
            Unit::new("M8", sink, "outp", "ibias", "vss"),
            Unit::new("M9", sink, "outn", "ibias", "vss"),
            Unit::new("M9", sink, "outn", "ibias", "vss"),
        ];
        let sd_sink: &[&[&str]] = &[&["vss"], &["outp", "outn"]];
        let g_sink: &[&[&str]] = &[&["ibias"]];
        let b_sink = band(TapType::P, &[(sink_row.clone(), sd_sink, g_sink), (sink_row, sd_sink, g_sink)])?;

        // ---------------- bias and CMFB nfets ----------------
        let u = |tag, m: super::MosSize, d, g, s| -> Result<Unit> { Ok(Unit::new(tag, mos(Nfet, m, m.fingers, tag)?, d, g, s)) };
        let bias_row = vec![
            u("M10", z.startup, "d1", "ibias", "vss")?,
            u("MC7", z.cm_fast_sink, "cmt", "cmt", "vss")?,
            u("MC5", z.cm_tail, "ctail", "ibias", "vss")?,
            u("M5A", z.tail, "tail", "ibias", "vss")?,
            u("M5", z.tail_cm, "tail", "cmt", "vss")?,
            u("MB0", z.bias, "ibias", "ibias", "vss")?,
            // drawn as M10's mirror image: a single finger's drain on its left
            u("M11", z.startup, "vss", "ibias", "d2")?,
        ];
        let cm_row = vec![u("MC1", z.cm_sense, "cmfb", "cmx", "ctail")?, u("MC2", z.cm_ref, "cref", "vcmref", "ctail")?];
        let b_bias = band(
            TapType::P,
            &[
                (bias_row, &[&["vss"], &["d1", "d2"], &["tail"], &["ibias"], &["ctail"], &["cmt"]], &[&["ibias"], &["cmt"]]),
                (cm_row, &[&["ctail"], &["cmfb"], &["cref"]], &[&["cmx"], &["vcmref"]]),
            ],
        )?;

        // ---------------- input pair: DABBAD over DBAABD ----------------
        if !z.pair.fingers.is_multiple_of(4) {
            bail!("the pair is drawn as four units a side (ABBA over BAAB): give M1/M2 a multiple of 4 fingers (have {})", z.pair.fingers);
        }
        let pf = z.pair.fingers / 4;
        let pu = mos(Nfet, z.pair, pf, "input pair M1/M2")?;
        let du = mos(Nfet, z.pair, z.pair_dummy.fingers / 4, "pair dummy")?;
        let a = Unit::new("M1", pu, "d1", "inp", "tail");
        let b = Unit::new("M2", pu, "d2", "inn", "tail");
        let d = Unit::new("MD", du, "vss", "vss", "vss");
        let row0 = vec![d, b, a, a, b, d];
        let row1 = vec![d, a, b, b, a, d];
        // the second row takes A's and B's levels the other way round, so
        // that each side's straps and risers add up to the same length
        let (sd0, g0): (&[&[&str]], &[&[&str]]) = (&[&["tail"], &["d1"], &["d2"], &["vss"]], &[&["inp"], &["inn"], &["vss"]]);
        let (sd1, g1): (&[&[&str]], &[&[&str]]) = (&[&["tail"], &["d2"], &["d1"], &["vss"]], &[&["inn"], &["inp"], &["vss"]]);
        let b_pair = band(TapType::P, &[(row0, sd0, g0), (row1, sd1, g1)])?;

        // ---------------- pfets ----------------
        let p = |tag, m: super::MosSize, d, g| -> Result<Unit> { Ok(Unit::new(tag, mos(Pfet, m, m.fingers, tag)?, d, g, "vdd")) };
        let load_row = vec![p("M3", z.load, "d1", "cmfb")?, p("MC3", z.cm_diode, "cmfb", "cmfb")?, p("M4", z.load, "d2", "cmfb")?];
        let cs_row = vec![p("M6", z.cs, "outp", "d1")?.strapped(), p("MC4", z.cm_fast_diode, "cref", "cref")?, p("MC6", z.cm_fast_mirror, "cmt", "cref")?, p("M7", z.cs, "outn", "d2")?.strapped()];
        let b_pfet = band(
            TapType::N,
            &[
                (load_row, &[&["vdd"], &["d1", "d2"], &["cmfb"]], &[&["cmfb"]]),
                (cs_row, &[&["vdd"], &["outp", "outn"], &["cref"], &["cmt"]], &[&["d1", "d2", "cref"]]),
            ],
        )?;
        for bnd in [&b_sink, &b_bias, &b_pair, &b_pfet] {
            for o in &bnd.rows {
                for (tag, g) in &o.geoms {
                    *gate_w.entry(tag.to_string()).or_insert(0) += g.gates.iter().map(|x| x.height()).sum::<i64>();
                }
            }
        }

        // the pfet rows' vdd levels and their ring (band coordinates)
        let pfet_vdd: Vec<i64> = b_pfet.rows.iter().filter_map(|o| o.sd_y.get("vdd").copied()).collect();
        let pfet_ring = b_pfet.ring.clone();
        let mut dys = vec![];
        let mut y = 0;
        for bnd in [b_sink, b_bias, b_pair, b_pfet] {
            let Band { mut cell, mut ring_cell, wiring: mut w, ring, .. } = bnd;
            let dy = y - ring.outer.y0.min(cell.bbox().unwrap().y0);
            dys.push(dy);
            cell.translate(0, dy);
            ring_cell.translate(0, dy);
            w.shift(0, dy);
            y = ring.outer.y1.max(ring.nwell.map_or(ring.outer.y1, |n| n.y1)) + dy + BAND_GAP;
            top.merge(cell);
            top.merge(ring_cell);
            wiring.extend(w);
        }

        // ---------------- resistor rows ----------------
        // rows that are their own mirror image with A and B swapped: A's
        // first end (a1) mirrors B's last (b2), A's last (a2) B's first (b1)
        let hpo = |ch: crate::size::ResChain, gap: i64| HpoPair::new(hpo_pair::Sizing { unit: ch.unit, units: ch.units, gap_nm: gap, mirrored: true });
        let rz = block(hpo(z.rz, hpo_pair::floorplan::UNIT_GAP).layout()?, &[("a1", "z1"), ("a2", "d1"), ("b1", "d2"), ("b2", "z2"), ("vss", "vss")])?;
        // each end of the sense row needs a riser of its own: wider gaps
        let rs = block(hpo(z.rs, 500).layout()?, &[("a1", "cmsp"), ("a2", "cmx"), ("b1", "cmx"), ("b2", "cmsn"), ("vss", "vss")])?;
        // d1 and d2 on levels of their own, between two vss levels: each
        // has the other on one side and vss on the other
        for (blk, levels) in [(rz, vec![vec!["z1", "z2"], vec!["vss"], vec!["d1"], vec!["d2"], vec!["vss"]]), (rs, vec![vec!["cmsp", "cmsn"], vec!["cmx"], vec!["vss"]])] {
            y = place_hpo(&mut top, &mut wiring, blk, &levels, y)?;
        }

        // ---------------- capacitor arrays ----------------
        let mim = |arr: crate::size::MimArray| MimPair::new(mim_pair::Sizing { unit: arr.unit, units: arr.units, dummy_ring: false });
        // A = CS1 (top cmsp, bottom cmx), B = CS2
        let cs = block(mim(z.cs_bypass).layout()?, &[("a1", "cmsp"), ("a2", "cmx"), ("b1", "cmsn"), ("b2", "cmx"), ("vss", "vss")])?;
        y = place_mim(&mut top, &mut wiring, cs, &[&["cmsp", "cmsn"], &["cmx"], &["vss"]], y)?;
        let cc = block(mim(z.cc).layout()?, &[("a1", "z1"), ("a2", "outp"), ("b1", "z2"), ("b2", "outn"), ("vss", "vss")])?;
        place_mim(&mut top, &mut wiring, cc, &[&["outp", "outn"], &["z1", "z2"], &["vss"]], y)?;

        // ---------------- trunks ----------------
        let bb = top.bbox().unwrap();
        let edge = wiring.lowest().unwrap_or(bb.y0).min(bb.y0) - EDGE_MARGIN - PIN_LEN;
        let ports = super::schematic::PORTS;
        for p in ports {
            wiring.trunk_to(p, edge);
        }
        let half = bb.x1.max(-bb.x0);
        // the CMFB sense trunks (each from its bypass capacitor down to its
        // pin) keep a clear lane on both sides: no other net's trunk runs
        // beside one and not beside the other
        for net in ["cmsp", "cmsn"] {
            let x = wiring.trunk_x(net).with_context(|| format!("no {net} trunk"))?;
            let (y0, y1) = wiring.trunk_range(net).with_context(|| format!("no {net} trunk"))?;
            wiring.met3_obstacle(net, Rect::new(x - TRUNK_W / 2 - SENSE_LANE, y0, x + TRUNK_W / 2 + SENSE_LANE, y1));
        }
        // vss, which runs the whole height beside them, in two trunks that
        // are mirror images
        wiring.mirror_trunk("vss");
        // the sense node's trunk on the axis, as far from cmsp's as from cmsn's
        if !wiring.trunk_free("cmx", 0) {
            bail!("the axis is not free for the trunk of cmx");
        }
        wiring.trunk_at("cmx", 0);
        // and clear of the CMFB's own nets (cmfb, cmt), which would take
        // the trunk pitches beside it (3.5 and 3.3 fF of coupling there;
        // 2.1 and 1.0 fF with the lane)
        let (y0, y1) = wiring.trunk_range("cmx").context("no cmx trunk")?;
        wiring.met3_obstacle("cmx", Rect::new(-TRUNK_W / 2 - SENSE_LANE, y0, TRUNK_W / 2 + SENSE_LANE, y1));
        // differential nets at mirrored x, the left one left of the axis
        for (a, b) in MIRROR_PAIRS {
            if wiring.trunk_x(a).is_some() {
                continue;
            }
            let want = -half / 2;
            let mut x = r::snap_down(-TRUNK_PITCH);
            let mut found = None;
            let mut best = i64::MAX;
            while x > -half {
                if wiring.trunk_free(a, x) && wiring.trunk_free(b, -x) && (x - want).abs() < best {
                    best = (x - want).abs();
                    found = Some(x);
                }
                x -= 2 * r::GRID;
            }
            let x = found.with_context(|| format!("no mirrored trunk positions left for {a}/{b}"))?;
            wiring.trunk_at(a, x);
            wiring.trunk_at(b, -x);
        }
        for net in wiring.nets() {
            if wiring.trunk_x(&net).is_some() {
                continue;
            }
            let want = 0;
            wiring.place_trunk(&net, want, -half, half).with_context(|| format!("no trunk position left for {net}"))?;
        }
        wiring.symmetric(&MIRROR_PAIRS);
        wiring.draw(&mut top)?;

        // ---------------- the vdd plane ----------------
        let dy = dys[3];
        let levels: Vec<i64> = pfet_vdd.iter().map(|y| y + dy).collect();
        vdd_plane(&mut top, &wiring, pfet_ring.outer.shift(0, dy), &levels, (pfet_ring.left().cx(), pfet_ring.right().cx()), edge)?;

        // ---------------- pins on the bottom edge, labels on the trunks ----------------
        for p in ports {
            let x = wiring.trunk_x(p).with_context(|| format!("port {p} has no trunk"))?;
            let dir = super::pin_direction(p);
            let use_ = match p {
                "vdd" => PinUse::Power,
                "vss" => PinUse::Ground,
                _ => PinUse::Analog,
            };
            top.pin(p, ly::MET3, Rect::new(x - TRUNK_W / 2, edge, x + TRUNK_W / 2, edge + PIN_LEN), dir, use_);
        }
        for net in wiring.nets() {
            if ports.contains(&net.as_str()) {
                continue;
            }
            if let (Some(x), Some((y0, y1))) = (wiring.trunk_x(&net), wiring.trunk_range(&net)) {
                top.label(&net, ly::MET3, Point::new(x, (y0 + y1) / 2));
            }
        }
        let b = top.bbox().unwrap();
        // the outline symmetric about the axis (x = 0 until the move below)
        let half = r::snap_up(b.x1.max(-b.x0));
        let b = Rect::new(-half, edge, half, r::snap_up(b.y1));
        top.boundary = Some(b);
        top.translate(-b.x0, -b.y0);
        let trunks = wiring.nets().into_iter().filter_map(|n| wiring.trunk_x(&n).map(|x| (n, x - b.x0))).collect();
        // identical rectangles drawn twice (a via on a trunk's level) once
        top.shapes.sort();
        top.shapes.dedup();
        Ok(Drawn { cell: top, gate_w_nm: gate_w, trunks, axis_x2: 2 * half })
    }
}

/// Clear met3 on each side of the CMFB sense trunks (cmsp, cmsn) and of
/// the sense node's (cmx).
const SENSE_LANE: i64 = 2000;
/// Half the width of the vdd spine (met4, centred on the axis).
const SPINE_HALF: i64 = 4000;
/// Height of a met3 bar on a vdd track (via2 and via3 in it, enclosed).
const BAR_H: i64 = 400;
/// A bar's shortest length: met3's minimum area at `BAR_H`, rounded up.
const BAR_MIN_LEN: i64 = 700;
/// via2 to via2 along a bar; the via3s sit half way between.
const BAR_VIA_PITCH: i64 = 800;

/// The vdd supply: a met4 plane over the pfet band, joined to every pfet
/// row's vdd track (met2) through met3 bars with via2s and via3s wherever
/// no other met3 passes, and a met4 spine on the axis from the plane down
/// to the cell's bottom edge, joined to the vdd trunk (met3, which ends in
/// the pin) by a via3 every 0.4 um below the band. Every row's sources join
/// one met4 plane: the second stage's current no longer flows through the
/// load row's track (met2) or the ring, where it lowered the loads' and
/// CMFB pfets' sources against M6/M7's (on Magic's R+C extraction at tt:
/// positive feedback in the CM loop and 121 uV of systematic offset with
/// a 0.4 um met3 trunk alone; a CM phase margin of 50 deg and 3 uV with
/// the plane).
fn vdd_plane(top: &mut Cell, w: &Wiring, band: Rect, levels: &[i64], span: (i64, i64), edge: i64) -> Result<()> {
    let x_vdd = w.trunk_x("vdd").context("no vdd trunk")?;
    let half = SPINE_HALF.max(r::snap_up(x_vdd.abs() + TRUNK_W));
    // every met3 drawn so far (trunks, risers, plates) stays clear of the bars
    let met3: Vec<Rect> = top.on(ly::MET3).copied().collect();
    top.add(ly::MET4, band);
    top.add(ly::MET4, Rect::new(-half, edge, half, band.y0 + TRUNK_W));
    // the trunk's via3s, from the pin up to the band
    let pitch = r::VIA3 + r::VIA3_SPACE;
    let mut y = edge + r::VIA3 / 2 + r::MET3_ENC_VIA3_END;
    while y + r::VIA3 / 2 + r::MET3_ENC_VIA3_END <= band.y0 {
        top.add(ly::VIA3, Rect::centred(Point::new(x_vdd, y), r::VIA3, r::VIA3));
        y += pitch;
    }
    // the bars: the track's span less every other met3 grown by m3.2
    let pad = r::VIA2 / 2 + r::MET2_ENC_VIA2_END;
    for &yl in levels {
        let (b0, b1) = (yl - BAR_H / 2, yl + BAR_H / 2);
        let mut blocked: Vec<(i64, i64)> = met3
            .iter()
            .filter(|m| m.y0 < b1 + r::MET3_SPACE && b0 - r::MET3_SPACE < m.y1)
            .map(|m| (m.x0 - r::MET3_SPACE, m.x1 + r::MET3_SPACE))
            .collect();
        blocked.sort();
        let mut free = vec![];
        let mut x = span.0;
        for (a, b) in blocked.into_iter().chain([(span.1, span.1)]) {
            if a > x {
                free.push((x, a.min(span.1)));
            }
            x = x.max(b);
        }
        for (a, b) in free {
            if b - a < BAR_MIN_LEN {
                continue;
            }
            top.add(ly::MET3, Rect::new(a, b0, b, b1));
            // via2s inside the track's span (their met2 pads on it), via3s between
            let enc = (r::VIA2 / 2 + r::MET3_ENC_VIA2).max(r::VIA3 / 2 + r::MET3_ENC_VIA3);
            let mut x = (a + enc).max(span.0 + pad);
            let mut k = 0;
            while x + enc <= b && x + pad <= span.1 {
                if k % 2 == 0 {
                    wiring::via2(top, x, yl);
                } else {
                    top.add(ly::VIA3, Rect::centred(Point::new(x, yl), r::VIA3, r::VIA3));
                }
                x += BAR_VIA_PITCH / 2;
                k += 1;
            }
        }
    }
    Ok(())
}

/// A resistor row above y: its pins (met2 stubs on its bottom edge) drop
/// on met1 to levels below it, its ring (vss) from both lower corners.
fn place_hpo(top: &mut Cell, w: &mut Wiring, mut blk: Block, levels: &[Vec<&str>], y: i64) -> Result<i64> {
    let n = levels.len() as i64;
    let y_block = y + n * LEVEL_PITCH + VIA_M1_HALF;
    blk.cell.translate(0, y_block);
    let level = |net: &str| -> Result<i64> {
        let k = levels.iter().position(|l| l.contains(&net)).with_context(|| format!("no level for {net} below the resistor row"))?;
        Ok(y + VIA_M1_HALF + k as i64 * LEVEL_PITCH)
    };
    // every riser runs down to the lowest level, so that a net and its
    // mirror image have risers of one length whichever level each takes
    let y_low = y + VIA_M1_HALF;
    for (net, metal, rc) in &blk.pins {
        let rc = rc.shift(0, y_block);
        let yl = level(net)?;
        if *metal == ly::MET2 {
            // down from the stub's foot on met1
            let x = rc.cx();
            top.via1(Point::new(x, rc.y0 + VIA_M1_HALF));
            top.add(ly::MET1, Rect::new(x - MET1_STRAP_W / 2, y_low - VIA_M1_HALF, x + MET1_STRAP_W / 2, rc.y0 + 2 * VIA_M1_HALF));
            w.tap(net, x, yl, Via::V1);
        } else if *metal == ly::MET1 && net == "vss" {
            // the ring's bottom side: down at both ends (each half alike)
            for x0 in [rc.x0, rc.x1 - MET1_STRAP_W] {
                top.add(ly::MET1, Rect::new(x0, yl - VIA_M1_HALF, x0 + MET1_STRAP_W, rc.y1));
                w.tap(net, x0 + MET1_STRAP_W / 2, yl, Via::V1);
            }
            // a further vss level (a shield) spans the ring's width
            for (k, l) in levels.iter().enumerate() {
                let yk = y + VIA_M1_HALF + k as i64 * LEVEL_PITCH;
                if l.contains(&"vss") && yk != yl {
                    w.span(net, yk, rc.x0 + MET1_STRAP_W / 2, rc.x1 - MET1_STRAP_W / 2);
                }
            }
        } else {
            bail!("resistor row pin {net} on an unexpected layer");
        }
    }
    let top_y = blk.cell.bbox().unwrap().y1;
    top.merge(blk.cell);
    Ok(top_y + BAND_GAP)
}

/// A capacitor array above y: its trunks (met3 bottom plates, met4 top
/// plates) come down on met3 to levels below it; the riser of a net that
/// reaches the array at one pin is that net's trunk. A net at two pins
/// (the bypass array's bottom plates, cmx) gets two risers alike, each as
/// short as its partners', and its trunk from the floorplan.
fn place_mim(top: &mut Cell, w: &mut Wiring, mut blk: Block, levels: &[&[&str]], y: i64) -> Result<i64> {
    let n = levels.len() as i64;
    // room for the via3s below the ring
    let y_block = y + n * LEVEL_PITCH + TRUNK_W + BAND_GAP;
    blk.cell.translate(0, y_block);
    let y_v3 = y_block - BAND_GAP / 2;
    let level = |net: &str| -> Result<i64> {
        let k = levels.iter().position(|l| l.contains(&net)).with_context(|| format!("no level for {net} below the capacitor array"))?;
        Ok(y + TRUNK_W / 2 + k as i64 * LEVEL_PITCH)
    };
    for (_, rc) in blk.cell.shapes.iter().filter(|(l, _)| *l == ly::MET3) {
        w.met3_obstacle("plates", *rc);
    }
    let y_low = y + TRUNK_W / 2;
    for (net, metal, rc) in &blk.pins {
        let rc = rc.shift(0, y_block);
        let yl = level(net)?;
        let x = rc.cx();
        let riser_top = if *metal == ly::MET3 {
            rc.y0 + TRUNK_W
        } else if *metal == ly::MET4 {
            top.add(ly::MET4, Rect::new(rc.x0, y_v3 - TRUNK_W / 2, rc.x1, rc.y0 + TRUNK_W));
            wiring::via3(top, x, y_v3);
            y_v3 + TRUNK_W / 2
        } else if *metal == ly::MET1 && net == "vss" {
            // the ring's bottom side: down at both ends (each half alike)
            for x0 in [rc.x0, rc.x1 - MET1_STRAP_W] {
                top.add(ly::MET1, Rect::new(x0, yl - VIA_M1_HALF, x0 + MET1_STRAP_W, rc.y1));
                w.tap(net, x0 + MET1_STRAP_W / 2, yl, Via::V1);
            }
            continue;
        } else {
            bail!("capacitor array pin {net} on an unexpected layer");
        };
        // down to the lowest level (see place_hpo)
        let riser = Rect::new(x - TRUNK_W / 2, y_low - TRUNK_W / 2, x + TRUNK_W / 2, riser_top);
        top.add(ly::MET3, riser);
        w.met3_obstacle(net, riser);
        w.tap(net, x, yl, Via::V2);
        if w.trunk_x(net).is_none() && blk.pins.iter().filter(|p| p.0 == *net).count() == 1 {
            w.trunk_at(net, x);
        }
    }
    let top_y = blk.cell.bbox().unwrap().y1;
    top.merge(blk.cell);
    Ok(top_y + BAND_GAP)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::lab1_ota::{schematic::PORTS, Sizing};

    fn drawn() -> Drawn {
        Lab1Ota::new(Sizing::design()).try_layout().unwrap_or_else(|e| panic!("{e:#}"))
    }

    #[test]
    fn layout_is_on_grid_bounded_symmetric_and_pinned_on_the_bottom_edge() {
        let d = drawn();
        let c = &d.cell;
        assert!(c.shapes.iter().all(|(_, x)| x.on_grid()));
        let b = c.boundary.unwrap();
        assert_eq!((b.x0, b.y0), (0, 0));
        assert!(c.shapes.iter().all(|(_, x)| b.contains(x)));
        assert_eq!(d.axis_x2, b.x1, "the axis is the outline's centre");
        let mut names: Vec<&str> = c.pins.iter().map(|p| p.name.as_str()).collect();
        names.sort();
        let mut want = PORTS.to_vec();
        want.sort();
        assert_eq!(names, want);
        for p in &c.pins {
            assert_eq!((p.metal, p.rect.y0), (ly::MET3, 0), "{p:?}");
        }
        // the differential nets' trunks stand at mirrored places
        for (a, bn) in MIRROR_PAIRS {
            // (a block of an odd number of grid steps across sits half a step off)
            assert!((d.trunks[a] + d.trunks[bn] - d.axis_x2).abs() <= r::GRID, "{a}/{bn}: {} {}", d.trunks[a], d.trunks[bn]);
            assert!(2 * d.trunks[a] < d.axis_x2, "{a} left of the axis");
        }
        // the pair: 16 fingers of M1 and of M2 drawn, and their gate widths
        assert_eq!(d.gate_w_nm["M1"], d.gate_w_nm["M2"]);
        assert_eq!(d.gate_w_nm["M1"], (Sizing::design().pair.total_w() * 1000.0).round() as i64);
    }
}
