//! The drawn hpo_pair.
//!
//! One row D A B B A A B B A D of vertical units, `UNIT_GAP` apart under one
//! rpm and one npc, in a p+ ring at poly.9 whose psdm covers the whole
//! inside. Routing is mirror-symmetric about the row's centre: each
//! resistor is chained in x order with its links alternately over the top
//! and the bottom heads (A: 1-4 top, 4-5 bottom, 5-8 top; B: 2-3 top, 3-6
//! bottom, 6-7 top), so both its ends are bottom heads. Every link is met2
//! with `VIAS` via1s on each head, so A and B have as many vias in series
//! (adjacent units are linked on met2 too, for that reason). A's links run
//! on the outer track over the top heads and the inner one over the bottom
//! heads, B's the other way round. Each end runs down on met2 across the
//! ring to a pin below it; the dummies' heads are tied to the ring's sides
//! on met1.

use super::HpoPair;
use crate::route::track;
use anyhow::{bail, Context, Result};
use kit::layers as ly;
use kit::rules as r;
use layout::place::{self, Array, Pattern, PlacedUnit, Slot};
use layout::{Cell, Direction, GuardRing, PinUse, Point, PolyRes, Rect, ResGeom, TapType, MET2_TRACK_PITCH, MET2_TRACK_W};

/// Poly to poly between neighbouring units: poly.2 under the row's one
/// rpm/psdm/npc, plus 10 nm, so that a body one 10 nm step wider (a width
/// the kit does not list: tests/faults/hpo_pair/odd_width.py) stays
/// DRC-clean.
pub const UNIT_GAP: i64 = r::HPO_SPACE + 10;
/// The rpm, the npc and the ring reach this much (per mille of L) past the
/// bodies' ends, so that bodies 1.1 % longer (the LVS tolerance test,
/// tests/faults/hpo_pair/long.py) still lie inside them.
const LENGTH_MARGIN_PERMILLE: i64 = 11;
/// At most this many via1s per head connection.
const VIAS: i64 = 2;
/// via1 to via1 on a head: their met1 pads m1.2 apart, so that each stays
/// clean alone.
const VIA_PITCH: i64 = r::VIA + 2 * r::MET1_ENC_VIA + r::MET1_SPACE;
/// Length of each end's met2 pin below the ring.
const PIN_LEN: i64 = 500;

/// The design unit with its body `permille` longer, the extra rounded to
/// two grid steps so that the centred body stays on grid.
fn longer(design: PolyRes, permille: i64) -> PolyRes {
    let step = 2 * r::GRID;
    let extra = (design.l * permille / 1000 + step / 2) / step * step;
    PolyRes { l: design.l + extra, ..design }
}

/// Via1s centred on (cx, y) across a head `w` wide; returns the x span of
/// their met2 pads.
fn head_vias(c: &mut Cell, cx: i64, y: i64, w: i64) -> (i64, i64) {
    let pad = r::VIA + 2 * r::MET1_ENC_VIA;
    let n = ((w - pad) / VIA_PITCH + 1).clamp(1, VIAS);
    let x0 = cx - (n - 1) * VIA_PITCH / 2;
    for k in 0..n {
        c.via1(Point::new(x0 + k * VIA_PITCH, y));
    }
    let half = r::VIA / 2 + r::MET2_ENC_VIA_END;
    (x0 - half, x0 + (n - 1) * VIA_PITCH + half)
}

impl HpoPair {
    pub fn layout(&self) -> Result<Cell> {
        let z = &self.sizing;
        let design = PolyRes::new(z.unit.w_um, z.unit.l_um).context("hpo_pair unit")?;
        let core = if z.mirrored { Pattern::mirrored_centroid(z.units as usize) } else { Pattern::common_centroid(z.units as usize) };
        let pattern = core.context("hpo_pair row")?.with_dummy_ends();
        let long = longer(design, LENGTH_MARGIN_PERMILLE);
        if z.gap_nm < UNIT_GAP || z.gap_nm % r::GRID != 0 {
            bail!("hpo_pair: the unit gap {} nm is off the grid or under {UNIT_GAP} nm (poly.2 with a 10 nm margin)", z.gap_nm);
        }
        let arr = Array::new(&pattern, z.gap_nm, 0);
        let mut row = Cell::new("row");
        let placed = arr.place(&mut row, 0, |_| design);
        let cores = placed.core_hull().context("an empty row")?;
        let units: Vec<PlacedUnit<ResGeom>> = placed.units;
        // each unit its own part, drawn into the cell after the ring
        let mut parts: Vec<Cell> = units.iter().map(|u| Cell { shapes: row.shapes[u.shapes.clone()].to_vec(), ..Cell::new("unit") }).collect();

        // ---------------- one rpm and npc over the row ----------------
        // (separate ones leave rpm.2 / npc.2 gaps at this pitch); they and
        // the ring reach `LENGTH_MARGIN_PERMILLE` past the bodies' ends
        let spare = (long.l - design.l) / 2;
        let reach = cores.grow_xy(0, spare);
        let mut main = Cell::new("hpo_pair");
        let rpm = units.iter().fold(reach.grow(r::RPM_ENC_POLY), |a, u| a.hull(&u.geom.rpm));
        main.add(ly::RPM, rpm);
        main.add(ly::NPC, reach.grow(r::HPO_NPC_ENC_POLY));

        // ---------------- links ----------------
        // over the heads
        let head_h = r::HPO_HEAD + r::HPO_TERM_INTO_BODY;
        let (y_bot, y_top) = (cores.y0 + head_h / 2, cores.y1 - head_h / 2);
        let d = MET2_TRACK_PITCH / 2;
        let track_y = |s: Slot, top: bool| match (s == Slot::A, top) {
            (true, true) => y_top + d,
            (true, false) => y_bot + d,
            (false, true) => y_top - d,
            (false, false) => y_bot - d,
        };
        let w = design.width.nm();
        // links alternate top, bottom, top, ...: an even number of units has
        // an odd number of links, so both ends of a chain are bottom heads
        for s in [Slot::A, Slot::B] {
            let chain: Vec<&PlacedUnit<ResGeom>> = units.iter().filter(|u| u.slot == s).collect();
            for (k, pair) in chain.windows(2).enumerate() {
                let y = track_y(s, k % 2 == 0);
                let (x0, _) = head_vias(&mut main, pair[0].core.cx(), y, w);
                let (_, x1) = head_vias(&mut main, pair[1].core.cx(), y, w);
                track(&mut main, x0, x1, y);
            }
        }
        // the ends' vias on their resistor's bottom track
        let ends = [("a1", Slot::A, true), ("a2", Slot::A, false), ("b1", Slot::B, true), ("b2", Slot::B, false)];
        let mut end_at = vec![];
        for (name, s, first) in ends {
            let mut chain = units.iter().filter(|u| u.slot == s);
            let u = if first { chain.next() } else { chain.next_back() }.context("a resistor without units")?;
            let (x, y) = (u.core.cx(), track_y(s, false));
            let (x0, x1) = head_vias(&mut main, x, y, w);
            track(&mut main, x0, x1, y);
            end_at.push((name, x, y));
        }

        // ---------------- p+ ring ----------------
        // poly.9 from every body (with the length margin); one psdm from the
        // ring over the row lets it stand that close
        let mut pring = Cell::new("ring");
        let mut content = main.shapes.clone();
        for p in &parts {
            content.extend(p.shapes.iter().copied());
        }
        let inner = place::ring_inner(&content).hull(&reach.grow(r::HPO_DIFF_SPACE));
        let ring = GuardRing { tap: TapType::P, inner }.draw(&mut pring);
        pring.add(ly::PSDM, inner);
        pring.pin("vss", ly::MET1, ring.bottom(), Direction::Inout, PinUse::Ground);

        // ---------------- ends down to pins below the ring ----------------
        let pin_y1 = ring.outer.y0.min(ring.bottom().y0);
        let hw = MET2_TRACK_W / 2;
        for (name, x, y) in end_at {
            main.add(ly::MET2, Rect::new(x - hw, pin_y1 - PIN_LEN, x + hw, y));
            main.pin(name, ly::MET2, Rect::new(x - hw, pin_y1 - PIN_LEN, x + hw, pin_y1), Direction::Inout, PinUse::Analog);
        }

        // ---------------- dummies: both heads to the ring's sides ----------------
        for (i, u) in units.iter().enumerate().filter(|(_, u)| u.slot == Slot::Dummy) {
            let left = u.core.cx() < cores.cx();
            for h in &u.geom.heads {
                let tie = if left { Rect::new(ring.left().x0, h.y0, h.x1, h.y1) } else { Rect::new(h.x0, h.y0, ring.right().x1, h.y1) };
                parts[i].add(ly::MET1, tie);
            }
        }

        // ---------------- assemble ----------------
        let b = [&main, &pring].into_iter().chain(&parts).filter_map(|c| c.bbox()).reduce(|a, b| a.hull(&b)).context("nothing drawn")?;
        let mut cell = main;
        cell.merge(pring);
        for p in parts {
            cell.merge(p);
        }
        cell.boundary = Some(b);
        cell.translate(-b.x0, -b.y0);
        Ok(cell)
    }
}
