//! The drawn mim_pair.
//!
//! Units on the placement layer: ABBA over BAAB ringed by shorted dummies,
//! plates `UNIT_GAP` apart in x and a routing channel apart in y. Each A
//! unit takes its bottom plate (met3) up and its top plate (met4) down into
//! the channels beside it; each B unit the other way round, so that every B
//! unit's wiring is an A unit's mirrored about its row. A channel holds at
//! most two met3 buses (bottom plates) and, above them, two met4 buses (top
//! plates): the one nearer a row serves that row's stubs only, so no stub
//! crosses a bus of another net on its own layer. Every met3 bus keeps
//! Magic's capm.11 (1.34 um) from every capm; stubs run on unbroken from
//! their plates, which that rule allows.
//!
//! Outside the dummy columns, vertical trunks join the buses: A's bottom
//! (a2, met3) and top (a1, met4) on the left, B's (b2, b1) on the right;
//! they are the pins. Each dummy drops from its plate through a via2 to a
//! met2 strap that runs to the p+ ring (vss) around everything.

use super::MimPair;
use anyhow::{bail, Context, Result};
use kit::layers as ly;
use kit::rules as r;
use layout::devices::mim::{PLATE_ENC, UNIT_GAP};
use layout::place::{Array, Pattern, PlacedUnit, Slot};
use layout::{Cell, Direction, GuardRing, MimCap, MimGeom, Placeable, PinUse, Point, Rect, ShortedMim};

/// Width of a bus, a trunk and a stub's narrow side.
const BUS_W: i64 = 400;
/// Stub width (met3 and met4), across the unit's centre.
const STUB_W: i64 = 1000;
/// capm to capm across a channel: capm.11 to a bus on either side of two
/// buses a met3 space apart.
const CHANNEL: i64 = 2 * r::CAPM_MET3_SPACE + 2 * BUS_W + r::MET3_SPACE;
/// The met3 trunk's inner edge from the dummy column's capm (capm.11); the
/// met4 trunk lies a met4 space further out, so the two nets of one
/// capacitor do not overlap along their trunks.
const TRUNK_FROM_CAPM: i64 = r::CAPM_MET3_SPACE;
/// Clear space between the array (and its trunks) and the ring's tap.
const RING_CLEAR: i64 = 500;
/// Via2 met2 enclosure at its ends, and the met2 strap's width.
const STRAP_W: i64 = 300;

/// Which net a bus or stub carries.
#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord)]
enum Net {
    ABot,
    ATop,
    BBot,
    BTop,
}

impl Net {
    fn met4(self) -> bool {
        matches!(self, Net::ATop | Net::BTop)
    }
    fn left(self) -> bool {
        matches!(self, Net::ABot | Net::ATop)
    }
}

/// A unit's two stubs: which way each plate leaves it (up = into the
/// channel above), and on which net.
fn stubs(slot: Slot) -> [(Net, bool); 2] {
    match slot {
        Slot::A => [(Net::ABot, true), (Net::ATop, false)],
        _ => [(Net::BBot, false), (Net::BTop, true)],
    }
}

impl MimPair {
    pub fn layout(&self) -> Result<Cell> {
        let z = &self.sizing;
        if z.units < 2 || z.units % 2 == 1 {
            bail!("ABBA over BAAB needs an even number of units per capacitor (have {})", z.units);
        }
        let unit = MimCap::new(z.unit.w_um, z.unit.l_um).context("mim_pair unit")?;
        let dummy = ShortedMim(unit);
        let core = Pattern::common_centroid_2d(z.units as usize)?;
        let pattern = if z.dummy_ring { core.with_dummies_around() } else { core };
        let gap_x = UNIT_GAP - 2 * PLATE_ENC;
        let gap_y = CHANNEL - 2 * PLATE_ENC;
        let arr = Array::new(&pattern, gap_x, gap_y);
        let mut cell = Cell::new("mim_pair");
        // the unit of each slot: a dummy or a unit
        let placed = arr.place_each(&mut cell, 0, |_, _, s| {
            let p: Box<dyn Placeable<Geom = MimGeom>> = if s == Slot::Dummy { Box::new(dummy) } else { Box::new(unit) };
            p
        });
        let live: Vec<&PlacedUnit<MimGeom>> = placed.units.iter().collect();

        // ---------------- channels: stubs and buses ----------------
        let rows = pattern.rows().len();
        let capm_top = |j: usize| placed.row(j).map(|u| u.geom.capm.y1).max().unwrap();
        let capm_bottom = |j: usize| placed.row(j).map(|u| u.geom.capm.y0).min().unwrap();
        // the band of the bus nearer row `j` in the channel above it (up) or below it
        let band = |j: usize, up: bool| -> (i64, i64) {
            if up {
                let y0 = capm_top(j) + r::CAPM_MET3_SPACE;
                (y0, y0 + BUS_W)
            } else {
                let y1 = capm_bottom(j) - r::CAPM_MET3_SPACE;
                (y1 - BUS_W, y1)
            }
        };
        // (net, band) -> x extent of the stubs it joins
        let mut buses: std::collections::BTreeMap<(Net, (i64, i64)), (i64, i64)> = Default::default();
        for u in live.iter().filter(|u| u.slot != Slot::Dummy) {
            if z.dummy_ring && (u.row == 0 || u.row + 1 == rows) {
                bail!("a matched unit sits in the dummy ring's row {}", u.row);
            }
            let g = &u.geom;
            let cx = r::snap_down(g.capm.cx());
            for (net, up) in stubs(u.slot) {
                let (b0, b1) = band(u.row, up);
                let (x0, x1) = (cx - STUB_W / 2, cx + STUB_W / 2);
                if net.met4() {
                    // from inside the top plate across capm's edge to the bus
                    let rc = if up { Rect::new(x0, g.top.y1 - STUB_W, x1, b1) } else { Rect::new(x0, b0, x1, g.top.y0 + STUB_W) };
                    cell.add(ly::MET4, rc);
                } else {
                    let rc = if up { Rect::new(x0, g.bot.y1 - STUB_W, x1, b1) } else { Rect::new(x0, b0, x1, g.bot.y0 + STUB_W) };
                    cell.add(ly::MET3, rc);
                }
                let e = buses.entry((net, (b0, b1))).or_insert((x0, x1));
                *e = (e.0.min(x0), e.1.max(x1));
            }
        }

        // ---------------- trunks outside the dummy columns ----------------
        let col_x0 = live.iter().map(|u| u.geom.capm.x0).min().unwrap();
        let col_x1 = live.iter().map(|u| u.geom.capm.x1).max().unwrap();
        let m3_left = (col_x0 - TRUNK_FROM_CAPM - BUS_W, col_x0 - TRUNK_FROM_CAPM);
        let m4_left = (m3_left.0 - r::MET4_SPACE - BUS_W, m3_left.0 - r::MET4_SPACE);
        let m3_right = (col_x1 + TRUNK_FROM_CAPM, col_x1 + TRUNK_FROM_CAPM + BUS_W);
        let m4_right = (m3_right.1 + r::MET4_SPACE, m3_right.1 + r::MET4_SPACE + BUS_W);
        let trunk_x = |n: Net| match (n.left(), n.met4()) {
            (true, false) => m3_left,
            (true, true) => m4_left,
            (false, false) => m3_right,
            (false, true) => m4_right,
        };
        let mut trunks: std::collections::BTreeMap<Net, (i64, i64)> = Default::default();
        for (&(net, (b0, b1)), &(x0, x1)) in &buses {
            let (t0, t1) = trunk_x(net);
            let rc = if net.left() { Rect::new(t0, b0, x1, b1) } else { Rect::new(x0, b0, t1, b1) };
            cell.add(if net.met4() { ly::MET4 } else { ly::MET3 }, rc);
            let e = trunks.entry(net).or_insert((b0, b1));
            *e = (e.0.min(b0), e.1.max(b1));
        }
        for (net, name) in [(Net::ATop, "a1"), (Net::ABot, "a2"), (Net::BTop, "b1"), (Net::BBot, "b2")] {
            let Some(&(y0, y1)) = trunks.get(&net) else { bail!("no unit reaches the {name} trunk") };
            let (x0, x1) = trunk_x(net);
            cell.pin(name, if net.met4() { ly::MET4 } else { ly::MET3 }, Rect::new(x0, y0, x1, y1), Direction::Inout, PinUse::Analog);
        }

        // ---------------- the ring, and every dummy tied to it ----------------
        let inner = cell.bbox().unwrap().grow(RING_CLEAR);
        let inner = Rect::new(r::snap_down(inner.x0), r::snap_down(inner.y0), r::snap_up(inner.x1), r::snap_up(inner.y1));
        let ring = GuardRing::ptap(inner).draw(&mut cell);
        let (first_col, last_col) = (0, pattern.rows()[0].len() - 1);
        for u in live.iter().filter(|u| u.slot == Slot::Dummy) {
            let g = &u.geom;
            // via2 in the plate's bottom margin, capm.8 from capm, m3.4 inside the plate
            let c = Point::new(g.capm.cx(), g.capm.y0 - r::CAPM_VIA2_SPACE - r::VIA2 / 2);
            cell.add(ly::VIA2, Rect::centred(c, r::VIA2, r::VIA2));
            let hs = STRAP_W / 2;
            let (end, strap) = if u.row == 0 {
                let y = ring.bottom().cy();
                (Point::new(c.x, y), Rect::new(c.x - hs, y, c.x + hs, c.y + r::VIA2 / 2 + r::MET2_ENC_VIA2_END))
            } else if u.row + 1 == rows {
                let y = ring.top().cy();
                (Point::new(c.x, y), Rect::new(c.x - hs, c.y - r::VIA2 / 2 - r::MET2_ENC_VIA2_END, c.x + hs, y))
            } else if u.col == first_col {
                let x = ring.left().cx();
                (Point::new(x, c.y), Rect::new(x, c.y - hs, c.x + r::VIA2 / 2 + r::MET2_ENC_VIA2_END, c.y + hs))
            } else if u.col == last_col || u.col == last_col + 1 {
                let x = ring.right().cx();
                (Point::new(x, c.y), Rect::new(c.x - r::VIA2 / 2 - r::MET2_ENC_VIA2_END, c.y - hs, x, c.y + hs))
            } else {
                bail!("a dummy inside the array at row {} column {}", u.row, u.col);
            };
            cell.add(ly::MET2, strap);
            cell.via1(end);
        }
        cell.pin("vss", ly::MET1, ring.bottom(), Direction::Inout, PinUse::Ground);

        let b = cell.bbox().unwrap();
        cell.boundary = Some(b);
        cell.translate(-b.x0, -b.y0);
        Ok(cell)
    }
}

#[cfg(test)]
mod tests {
    use super::super::{MimPair, Sizing};
    use kit::layers as ly;

    fn pair() -> MimPair {
        MimPair::new(Sizing::design())
    }

    #[test]
    fn layout_is_on_grid_bounded_and_pinned() {
        let c = pair().layout().unwrap();
        assert!(c.shapes.iter().all(|(_, x)| x.on_grid()));
        let b = c.boundary.unwrap();
        assert!(c.shapes.iter().all(|(_, x)| b.contains(x)));
        let mut names: Vec<_> = c.pins.iter().map(|p| p.name.as_str()).collect();
        names.sort();
        assert_eq!(names, ["a1", "a2", "b1", "b2", "vss"]);
        assert_eq!(c.on(ly::CAPM).count(), 24);
        // the 16 dummies each tie to the ring through one via2
        assert_eq!(c.on(ly::VIA2).count(), 16);
    }

    #[test]
    fn every_met3_bus_keeps_capm_11_from_every_capm() {
        let c = pair().layout().unwrap();
        let capm: Vec<_> = c.on(ly::CAPM).copied().collect();
        let plates: Vec<_> = c.on(ly::MET3).filter(|m| capm.iter().any(|k| m.contains(k))).copied().collect();
        for m in c.on(ly::MET3).filter(|m| !plates.contains(m)) {
            // a stub touches its plate; anything else keeps 1.34 um from every capm
            if plates.iter().any(|p| p.touches(m)) {
                continue;
            }
            for k in &capm {
                assert!(m.gap(k) >= kit::rules::CAPM_MET3_SPACE, "{m:?} is {} nm from {k:?}", m.gap(k));
            }
        }
    }
}
