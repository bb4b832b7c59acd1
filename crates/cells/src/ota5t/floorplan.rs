//! The drawn ota5t.
//!
//! Bottom to top:
//! - p+ guard ring (vss) around every nfet, holding
//!   - the tail row M5a M6 M5b (gates below, on the ibias track),
//!   - a met1 `tail` bar that the pair's sources and M5's drains reach,
//!   - the input pair row D A B B A D (A = M1, B = M2, dummies at the ends;
//!     gates above: B on the inn track, A risers to the inp track);
//! - n+ guard ring (vdd) in an nwell, holding the load row M3a M4a M4b M3b
//!   (gates above, all on x).
//!
//! Routing is Manhattan: met1 runs vertically (S/D straps, risers, the x and
//! out trunks left and right outside the rings), met2 horizontally (tracks
//! over the rows, which cross the rings' met1 freely). A net crosses a ring
//! only on met2. The x and out tracks span both trunks in every row so that
//! the two drain nets see the same wiring.

use super::sizing::MosSize;
use super::Ota5t;
use anyhow::{bail, Context, Result};
use kit::layers::{self as ly, GdsLayer};
use kit::rules as r;
use layout::devices::guard_ring::RING_TAP_W;
use crate::route::{extend_strap, track, tracks_over, VIA_M1_HALF};
use layout::place::{self, ring_around};
use layout::{Array, Cell, Direction, GateSide, GuardRing, Mos, MosGeom, Pattern, PinUse, Point, Rect, Slot, TapType, MET1_STRAP_W, MET2_TRACK_PITCH, MET2_TRACK_W};

/// Diffusion gap between neighbouring units of a row (difftap.3).
const UNIT_GAP: i64 = r::DIFF_SPACE;
/// Tap of the p+ ring to tap of the n+ ring: the nwell's enclosure of the
/// n-tap (diff/tap.10) plus p-tap to nwell (diff/tap.11), rounded up.
const RING_TO_RING: i64 = 400;
/// Trunk centre outside a ring's tap: m1.2 from the ring's met1 plus half a trunk, rounded up.
const TRUNK_OFFSET: i64 = 300;
/// Length of a met2 pin at the cell edge.
const EDGE_PIN_LEN: i64 = 500;

/// The cell and its p+ ring, drawn apart: the ring is drawn around what
/// the cell holds.
struct Parts {
    main: Cell,
    pring: Cell,
}

/// Geometry the tests compare with the schematic.
#[derive(Debug, Clone)]
pub struct Drawn {
    pub cell: Cell,
    /// drawn gate widths (nm) of the A units (M1), finger by finger
    pub m1_gate_widths: Vec<i64>,
    pub m2_gate_widths: Vec<i64>,
}

fn unit_mos(kind: layout::MosType, z: MosSize, fingers: u32, side: GateSide) -> Result<Mos> {
    Mos::new(kind, z.w_um, z.l_um, fingers, side)
}

/// Split a device into two equal units if it has an even number of
/// fingers, else keep it whole.
fn halves(z: MosSize) -> (u32, usize) {
    if z.fingers >= 2 && z.fingers.is_multiple_of(2) {
        (z.fingers / 2, 2)
    } else {
        (z.fingers, 1)
    }
}

/// Draw one row of `pattern`, `UNIT_GAP` apart, diffusion bottoms on `y`,
/// centred on x = 0.
fn row(cell: &mut Cell, pattern: &Pattern, y: i64, unit: impl Fn(Slot) -> Mos) -> Vec<MosGeom> {
    Array::new(pattern, UNIT_GAP, 0).place(cell, y, unit).units.into_iter().map(|u| u.geom).collect()
}

/// Row drawn into a scratch cell, to measure it before placing.
fn row_extent(pattern: &Pattern, unit: impl Fn(Slot) -> Mos) -> (Cell, Vec<MosGeom>) {
    let mut c = Cell::new("scratch");
    let g = row(&mut c, pattern, 0, unit);
    (c, g)
}

impl Ota5t {
    /// Draw the cell.
    pub fn try_layout(&self) -> Result<Drawn> {
        let z = &self.sizing;
        use layout::MosType::{Nfet, Pfet};
        if z.pair.fingers < 2 || !z.pair.fingers.is_multiple_of(2) {
            bail!("the pair is drawn A B B A, so M1/M2 need an even number of fingers (have {})", z.pair.fingers);
        }
        let pair_u = unit_mos(Nfet, z.pair, z.pair.fingers / 2, GateSide::Top).context("pair (M1, M2)")?;
        let dummy = unit_mos(Nfet, z.dummy, z.dummy.fingers, GateSide::Top).context("pair dummy")?;
        let (tf, tn) = halves(z.tail);
        let tail_u = unit_mos(Nfet, z.tail, tf, GateSide::Bottom).context("tail (M5)")?;
        let bias = unit_mos(Nfet, z.bias, z.bias.fingers, GateSide::Bottom).context("bias (M6)")?;
        let (lf, ln) = halves(z.load);
        let load_u = unit_mos(Pfet, z.load, lf, GateSide::Top).context("load (M3, M4)")?;

        let mut p = Parts { main: Cell::new("ota5t"), pring: Cell::new("pring") };

        // ---------------- nfets: pair row at y = 0 ----------------
        // D1 A1 B1 B2 A2 D2: everything else is derived from the row
        let pair_row = Pattern::common_centroid(2)?.with_dummy_ends();
        let pair_unit = |s: Slot| if s == Slot::Dummy { dummy } else { pair_u };
        let pg = row(&mut p.main, &pair_row, 0, pair_unit);
        let (d1, a1, b1, b2, a2, d2) = (&pg[0], &pg[1], &pg[2], &pg[3], &pg[4], &pg[5]);
        let a_units = [a1, a2];
        let b_units = [b1, b2];
        // one nsdm over the pair row (the units' own implants are 0.02 apart)
        let pair_imp = pg.iter().map(|g| g.implant).reduce(|a, b| a.hull(&b)).unwrap();

        // tracks over the pair: x low, dummy vss in the middle, out high
        let ty = tracks_over(&a1.sd[0], 3, "pair row")?;
        let (y_x, y_dvss, y_out) = (ty[0], ty[1], ty[2]);
        for d in [d1, d2] {
            if y_dvss - VIA_M1_HALF < d.sd[0].y0 || y_dvss + VIA_M1_HALF > d.sd[0].y1 {
                bail!("the dummy's straps do not reach the pair's middle track; give the dummy the pair's finger width");
            }
        }
        // gates: B pads on the inn track, A pads rise to the inp track above
        let y_pad = a1.gate_pad_y;
        let y_inn = y_pad;
        let y_inp = y_pad + MET2_TRACK_PITCH;
        let mut a_via_x = vec![];
        let mut b_via_x = vec![];
        for a in a_units {
            let x = a.centre_strap_x();
            let pad = a.gate_pad(&mut p.main, x);
            p.main.add(ly::MET1, Rect::new(pad.x0, pad.y0, pad.x1, y_inp + VIA_M1_HALF));
            p.main.via1(Point::new(x, y_inp));
            a_via_x.push(x);
        }
        for b in b_units {
            let x = b.centre_strap_x();
            b.gate_pad(&mut p.main, x);
            p.main.via1(Point::new(x, y_inn));
            b_via_x.push(x);
        }
        // drains: A to the x track, B to the out track
        for a in a_units {
            for d in a.drains() {
                p.main.via1(Point::new(d.cx(), y_x));
            }
        }
        for b in b_units {
            for d in b.drains() {
                p.main.via1(Point::new(d.cx(), y_out));
            }
        }

        // ---------------- tail row, below the pair ----------------
        // M5 in halves around M6 (A B A), or M5 beside M6 (A B)
        let tail_row = Pattern::parse(if tn == 2 { "ABA" } else { "AB" })?;
        let tail_unit = |s: Slot| if s == Slot::A { tail_u } else { bias };
        let (tscratch, tg0) = row_extent(&tail_row, tail_unit);
        // the tail row sits under the pair as close as diff, poly, li1 and
        // met1 spacing allow, with the met1 tail bar between the straps
        let pair_strap_bottom = pg.iter().flat_map(|g| g.sd.iter()).map(|s| s.y0).min().unwrap();
        let tail_strap_top = tg0.iter().flat_map(|g| g.sd.iter()).map(|s| s.y1).max().unwrap();
        let low = |c: &Cell, l: GdsLayer| c.on(l).map(|r| r.y0).min().unwrap();
        let high = |c: &Cell, l: GdsLayer| c.on(l).map(|r| r.y1).max().unwrap();
        let y_tail = [
            pair_strap_bottom - 2 * r::MET1_SPACE - MET1_STRAP_W - tail_strap_top,
            low(&p.main, ly::DIFF) - r::DIFF_SPACE - high(&tscratch, ly::DIFF),
            low(&p.main, ly::POLY) - r::POLY_SPACE - high(&tscratch, ly::POLY),
            low(&p.main, ly::LI1) - r::LI_SPACE - high(&tscratch, ly::LI1),
        ]
        .into_iter()
        .min()
        .unwrap();
        let y_tail = r::snap_down(y_tail);
        // the bar sits midway in the met1 gap
        let slack = pair_strap_bottom - (y_tail + tail_strap_top) - 2 * r::MET1_SPACE - MET1_STRAP_W;
        let bar_y0 = y_tail + tail_strap_top + r::MET1_SPACE + r::snap_down(slack / 2);
        let bar_y1 = bar_y0 + MET1_STRAP_W;
        let tg = row(&mut p.main, &tail_row, y_tail, tail_unit);
        let m5: Vec<&MosGeom> = if tn == 2 { vec![&tg[0], &tg[2]] } else { vec![&tg[0]] };
        let m6 = &tg[1];
        let tail_imp = tg.iter().map(|g| g.implant).reduce(|a, b| a.hull(&b)).unwrap();
        // one nsdm over both rows: no nsdm.2 gap between them
        p.main.add(ly::NSDM, pair_imp.hull(&tail_imp));

        // tail: pair sources down and M5 drains up to the bar
        let mut bar_x: Vec<i64> = vec![];
        for u in a_units.iter().chain(b_units.iter()) {
            for s in u.sources() {
                extend_strap(&mut p.main, s, bar_y0);
                bar_x.extend([s.x0, s.x1]);
            }
        }
        for u in &m5 {
            for d in u.drains() {
                extend_strap(&mut p.main, d, bar_y1);
                bar_x.extend([d.x0, d.x1]);
            }
        }
        let tail_bar = Rect::new(*bar_x.iter().min().unwrap(), bar_y0, *bar_x.iter().max().unwrap(), bar_y1);
        p.main.add(ly::MET1, tail_bar);

        // ibias: every tail-row gate pad and M6's drains on one track below
        let y_ib = m6.gate_pad_y;
        let mut ib_x: Vec<i64> = vec![];
        for u in &tg {
            let x = u.centre_strap_x();
            u.gate_pad(&mut p.main, x);
            ib_x.push(x);
        }
        for d in m6.drains() {
            extend_strap(&mut p.main, d, y_ib - VIA_M1_HALF);
            ib_x.push(d.cx());
        }
        ib_x.sort();
        ib_x.dedup();
        for &x in &ib_x {
            p.main.via1(Point::new(x, y_ib));
        }
        // vss: sources of M5 and M6 on a track over the tail row
        let y_tvss = tracks_over(&tg[0].sd[0], 1, "tail row")?[0];
        for u in &tg {
            for s in u.sources() {
                p.main.via1(Point::new(s.cx(), y_tvss));
            }
        }

        // dummies: their gate pads; straps on the middle track (wired to the ring below)
        let d1_pad = d1.gate_pad(&mut p.main, d1.centre_strap_x());
        let d2_pad = d2.gate_pad(&mut p.main, d2.centre_strap_x());
        for s in &d1.sd {
            p.main.via1(Point::new(s.cx(), y_dvss));
        }
        for s in &d2.sd {
            p.main.via1(Point::new(s.cx(), y_dvss));
        }

        // ---------------- p+ ring around all nfets ----------------
        let content = p.main.shapes.clone();
        let pr = ring_around(&mut p.pring, TapType::P, &content);
        // dummies' gates and straps to the ring, vss track to both sides
        p.main.add(ly::MET1, Rect::new(pr.left().x0, d1_pad.y0, d1_pad.x1, d1_pad.y1));
        p.main.add(ly::MET1, Rect::new(d2_pad.x0, d2_pad.y0, pr.right().x1, d2_pad.y1));
        track(&mut p.main, pr.left().cx() - MET2_TRACK_PITCH / 2, d1.sd.last().unwrap().cx() + MET2_TRACK_PITCH / 2, y_dvss);
        p.main.via1(Point::new(pr.left().cx(), y_dvss));
        track(&mut p.main, d2.sd[0].cx() - MET2_TRACK_PITCH / 2, pr.right().cx() + MET2_TRACK_PITCH / 2, y_dvss);
        p.main.via1(Point::new(pr.right().cx(), y_dvss));
        track(&mut p.main, pr.left().cx() - MET2_TRACK_PITCH / 2, pr.right().cx() + MET2_TRACK_PITCH / 2, y_tvss);
        p.main.via1(Point::new(pr.left().cx(), y_tvss));
        p.main.via1(Point::new(pr.right().cx(), y_tvss));

        // ---------------- pfets: load row above, in the n+ ring ----------------
        // M3 units at the ends, M4 in the middle (A B B A); two units: M3 M4
        let load_row = if ln == 2 { Pattern::common_centroid(2)? } else { Pattern::parse("AB")? };
        let (lscratch, lg0) = row_extent(&load_row, |_| load_u);
        // the ring clears the row and the gate pads drawn on it below
        let mut lcontent = lscratch.shapes.clone();
        lcontent.extend(lg0.iter().map(|g| (ly::MET1, g.gate_pad_rect(g.centre_strap_x()))));
        let nring_inner0 = place::ring_inner(&lcontent);
        // the n-ring's tap starts RING_TO_RING above the p-ring's
        let dy = pr.outer.y1 + RING_TO_RING + RING_TAP_W - nring_inner0.y0;
        let lg: Vec<MosGeom> = row(&mut p.main, &load_row, dy, |_| load_u);
        let nring_inner = nring_inner0.shift(0, dy);
        let nr = GuardRing::ntap(nring_inner).draw(&mut p.main);
        let load_imp = lg.iter().map(|g| g.implant).reduce(|a, b| a.hull(&b)).unwrap();
        p.main.add(ly::PSDM, load_imp);
        let (m3, m4): (Vec<&MosGeom>, Vec<&MosGeom>) =
            if ln == 2 { (vec![&lg[0], &lg[3]], vec![&lg[1], &lg[2]]) } else { (vec![&lg[0]], vec![&lg[1]]) };
        let tl = tracks_over(&lg[0].sd[0], 3, "load row")?;
        let (yl_x, yl_vdd, yl_out) = (tl[0], tl[1], tl[2]);
        for u in &lg {
            for s in u.sources() {
                p.main.via1(Point::new(s.cx(), yl_vdd));
            }
        }
        for u in &m3 {
            for d in u.drains() {
                p.main.via1(Point::new(d.cx(), yl_x));
            }
        }
        for u in &m4 {
            for d in u.drains() {
                p.main.via1(Point::new(d.cx(), yl_out));
            }
        }
        track(&mut p.main, nr.left().cx() - MET2_TRACK_PITCH / 2, nr.right().cx() + MET2_TRACK_PITCH / 2, yl_vdd);
        p.main.via1(Point::new(nr.left().cx(), yl_vdd));
        p.main.via1(Point::new(nr.right().cx(), yl_vdd));
        // all load gates are x
        let yl_g = lg[0].gate_pad_y;
        let mut lg_x = vec![];
        for u in &lg {
            let x = u.centre_strap_x();
            u.gate_pad(&mut p.main, x);
            p.main.via1(Point::new(x, yl_g));
            lg_x.push(x);
        }

        // ---------------- trunks outside the rings ----------------
        let xl = pr.outer.x0.min(nr.outer.x0) - TRUNK_OFFSET;
        let xr = pr.outer.x1.max(nr.outer.x1) + TRUNK_OFFSET;
        let half = MET2_TRACK_PITCH / 2;
        for y in [y_x, y_out, yl_x, yl_out] {
            track(&mut p.main, xl - half, xr + half, y);
        }
        track(&mut p.main, xl - half, lg_x.iter().max().unwrap() + half, yl_g);
        for y in [y_x, yl_x, yl_g] {
            p.main.via1(Point::new(xl, y));
        }
        for y in [y_out, yl_out] {
            p.main.via1(Point::new(xr, y));
        }
        p.main.add(ly::MET1, Rect::new(xl - MET1_STRAP_W / 2, y_x - VIA_M1_HALF, xl + MET1_STRAP_W / 2, yl_g + VIA_M1_HALF));
        let out_trunk = p.main.add(ly::MET1, Rect::new(xr - MET1_STRAP_W / 2, y_out - VIA_M1_HALF, xr + MET1_STRAP_W / 2, yl_out + VIA_M1_HALF));
        // Name the internal mirror node (label purpose only: a named net,
        // not a port) so the layout check can find the pfet gates it guards.
        p.main.label("x", ly::MET1, Point::new(xl, (y_x + yl_g) / 2));

        // ---------------- outline, edge tracks and pins ----------------
        let bx0 = xl - MET1_STRAP_W / 2 - EDGE_PIN_LEN - r::MET2_SPACE;
        let bx1 = xr + MET1_STRAP_W / 2 + EDGE_PIN_LEN + r::MET2_SPACE;
        let mut all = p.main.clone();
        all.merge(p.pring.clone());
        all.merge(p.main.clone());
        let bb = all.bbox().unwrap();
        let boundary = Rect::new(bx0, bb.y0, bx1, bb.y1);
        // input tracks mirror each other: inp from the left edge, inn to the right
        track(&mut p.main, bx0, a_via_x.iter().max().unwrap() + half, y_inp);
        track(&mut p.main, b_via_x.iter().min().unwrap() - half, bx1, y_inn);
        track(&mut p.main, bx0, ib_x.iter().max().unwrap() + half, y_ib);
        let edge = |x0: i64, y: i64| Rect::new(x0, y - MET2_TRACK_W / 2, x0 + EDGE_PIN_LEN, y + MET2_TRACK_W / 2);
        p.main.pin("inp", ly::MET2, edge(bx0, y_inp), Direction::Input, PinUse::Analog);
        p.main.pin("inn", ly::MET2, edge(bx1 - EDGE_PIN_LEN, y_inn), Direction::Input, PinUse::Analog);
        p.main.pin("ibias", ly::MET2, edge(bx0, y_ib), Direction::Input, PinUse::Analog);
        p.main.pin("out", ly::MET1, out_trunk, Direction::Output, PinUse::Analog);
        p.main.pin("vdd", ly::MET1, nr.top(), Direction::Inout, PinUse::Power);
        p.pring.pin("vss", ly::MET1, pr.bottom(), Direction::Inout, PinUse::Ground);

        let m1_w: Vec<i64> = a_units.iter().flat_map(|u| u.gates.iter().map(|g| g.height())).collect();
        let m2_w: Vec<i64> = b_units.iter().flat_map(|u| u.gates.iter().map(|g| g.height())).collect();

        // ---------------- assemble ----------------
        let mut cell = p.main;
        cell.merge(p.pring);
        cell.boundary = Some(boundary);
        // lower-left of the outline at the origin
        cell.translate(-boundary.x0, -boundary.y0);
        Ok(Drawn { cell, m1_gate_widths: m1_w, m2_gate_widths: m2_w })
    }
}

impl Ota5t {
    /// Centre-to-centre pitch (nm) of the input pair's fingers as drawn.
    pub fn pair_finger_pitch_nm(&self) -> Result<i64> {
        Ok(unit_mos(layout::MosType::Nfet, self.sizing.pair, self.sizing.pair.fingers / 2, GateSide::Top).context("pair (M1, M2)")?.pitch())
    }
}
