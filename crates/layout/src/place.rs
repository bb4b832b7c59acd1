//! Placement: where the units of matched devices go, for any device.
//!
//! Three layers, as gLayout has them: a device draws one unit
//! (`Placeable`); a `Pattern` says which device each slot of a row or a
//! 2-D array holds (A, B, ... or a dummy: ABBA, ABBA over BAAB, N devices
//! interdigitated, dummies at the ends or all around); `Row` and `Array`
//! draw units into a pattern's slots. `ring_around` puts a guard ring around
//! a group and `mirror_x` draws a half beside its mirror image. A cell's
//! floorplan then reads as a short list of such arrays, and its routing
//! takes each unit's geometry from the `Placed` it gets back.

use crate::cell::{Cell, Shape};
use crate::devices::{GuardRing, MimCap, MimGeom, Mos, MosGeom, PolyRes, ResGeom, RingGeom, TapType};
use crate::geom::{Point, Rect};
use anyhow::{bail, Result};
use kit::rules as r;
use std::fmt;

/// What a slot holds: one of the matched devices (0 = A, 1 = B, ...) or a
/// dummy unit.
#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum Slot {
    Dev(usize),
    Dummy,
}

/// Letters of the devices in a pattern's text; `D` is the dummy, so the
/// fourth device is `E`.
const LETTERS: &[u8] = b"ABCEFGHIJKLMNOPQRSTUVWXYZ";

impl Slot {
    pub const A: Slot = Slot::Dev(0);
    pub const B: Slot = Slot::Dev(1);

    pub fn letter(self) -> char {
        match self {
            Slot::Dummy => 'D',
            Slot::Dev(i) => LETTERS.get(i).map(|&c| c as char).unwrap_or('?'),
        }
    }

    fn from_letter(c: char) -> Option<Slot> {
        if c == 'D' {
            return Some(Slot::Dummy);
        }
        LETTERS.iter().position(|&l| l as char == c).map(Slot::Dev)
    }
}

/// Which device each slot holds, row by row; `rows[0]` is the bottom row.
/// Written as text top row first, rows separated by `/`: "ABBA/BAAB" is
/// ABBA over BAAB.
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Pattern {
    rows: Vec<Vec<Slot>>,
}

impl fmt::Display for Pattern {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        let rows: Vec<String> = self.rows.iter().rev().map(|r| r.iter().map(|s| s.letter()).collect()).collect();
        f.write_str(&rows.join("/"))
    }
}

impl Pattern {
    /// From text, top row first ("DABBAD", "ABBA/BAAB").
    pub fn parse(s: &str) -> Result<Pattern> {
        let mut rows = vec![];
        for (k, row) in s.split('/').enumerate() {
            let mut v = vec![];
            for c in row.trim().chars() {
                match Slot::from_letter(c) {
                    Some(x) => v.push(x),
                    None => bail!("pattern {s:?}: row {k} holds {c:?}; use A, B, C, E... for devices and D for a dummy"),
                }
            }
            if v.is_empty() {
                bail!("pattern {s:?}: row {k} is empty");
            }
            rows.push(v);
        }
        rows.reverse();
        Ok(Pattern { rows })
    }

    /// One row of the given slots, left to right.
    pub fn row(slots: Vec<Slot>) -> Pattern {
        Pattern { rows: vec![slots] }
    }

    /// `n` units of one device in a row.
    pub fn repeat(slot: Slot, n: usize) -> Pattern {
        Pattern::row(vec![slot; n])
    }

    /// Two devices of `units` units each in one row with a common centroid:
    /// ABBA, ABBAABBA, ... (`units` even), or AB for one unit each
    /// (centroids half a unit apart: refused unless asked for by `row`).
    pub fn common_centroid(units: usize) -> Result<Pattern> {
        Pattern::interdigitated(2, units)
    }

    /// `devices` devices of `units` units each in one row, each group of
    /// one unit per device mirrored after the last (ABC CBA ABC CBA ...), so
    /// that every device shares one centroid; `units` must be even.
    pub fn interdigitated(devices: usize, units: usize) -> Result<Pattern> {
        if devices == 0 || units == 0 {
            bail!("an interdigitated row needs at least one device and one unit each");
        }
        if devices > 1 && units % 2 == 1 {
            bail!("{devices} devices of {units} units each cannot share a centroid in one row; give each an even number of units");
        }
        let mut v = vec![];
        for k in 0..units {
            let group: Vec<Slot> = (0..devices).map(Slot::Dev).collect();
            if k % 2 == 0 {
                v.extend(group);
            } else {
                v.extend(group.into_iter().rev());
            }
        }
        Ok(Pattern::row(v))
    }

    /// Two devices of `units` units each in one row that share a centroid
    /// and are each other's mirror image: the row read backwards is the row
    /// with A and B swapped (ABBABAAB for four units). A differential pair
    /// drawn so sees the same wiring on both sides of the cell's axis, and
    /// its two chains' ends stand at mirrored places. Of the patterns that
    /// do this, the one with the shortest run of one device (then the
    /// first in order). `units` must be a multiple of 4 (with two units the
    /// two demands contradict each other).
    pub fn mirrored_centroid(units: usize) -> Result<Pattern> {
        if units == 0 || !units.is_multiple_of(4) || units > 16 {
            bail!("a mirrored common-centroid row needs a multiple of 4 units per device, at most 16 (have {units})");
        }
        let n = 2 * units;
        // A takes one slot of each mirror pair (i, n-1-i); its slots must sum
        // to units * (n-1) / 2
        let want = units * (n - 1) / 2;
        let mut best: Option<(usize, Vec<Slot>)> = None;
        for mask in 0u32..(1 << units) {
            let a: Vec<usize> = (0..units).map(|i| if mask & (1 << i) != 0 { n - 1 - i } else { i }).collect();
            if a.iter().sum::<usize>() != want {
                continue;
            }
            let row: Vec<Slot> = (0..n).map(|k| if a.contains(&k) { Slot::A } else { Slot::B }).collect();
            let run = row.chunk_by(|x, y| x == y).map(<[Slot]>::len).max().unwrap_or(0);
            if best.as_ref().is_none_or(|(r, _)| run < *r) {
                best = Some((run, row));
            }
        }
        let (_, row) = best.expect("a multiple of 4 units always has a mirrored common centroid");
        Ok(Pattern::row(row))
    }

    /// Two devices in a 2-D common centroid, two rows of `cols` units: the
    /// top row ABBA..., the bottom row its complement BAAB... (`cols` even).
    /// Each device then has `cols` units and both centroids sit at the
    /// array's centre in x and in y.
    pub fn common_centroid_2d(cols: usize) -> Result<Pattern> {
        if cols == 0 || cols % 2 == 1 {
            bail!("ABBA over BAAB needs an even number of columns (have {cols})");
        }
        let top: Vec<Slot> = (0..cols).map(|i| if (i + 1) % 4 < 2 { Slot::A } else { Slot::B }).collect();
        let bottom: Vec<Slot> = top.iter().map(|s| if *s == Slot::A { Slot::B } else { Slot::A }).collect();
        Ok(Pattern { rows: vec![bottom, top] })
    }

    /// A dummy at both ends of every row.
    pub fn with_dummy_ends(mut self) -> Pattern {
        for row in &mut self.rows {
            row.insert(0, Slot::Dummy);
            row.push(Slot::Dummy);
        }
        self
    }

    /// A ring of dummies around the array: a dummy at both ends of every
    /// row, and a row of dummies below and above.
    pub fn with_dummies_around(self) -> Pattern {
        let mut p = self.with_dummy_ends();
        let w = p.rows.iter().map(Vec::len).max().unwrap_or(0);
        p.rows.insert(0, vec![Slot::Dummy; w]);
        p.rows.push(vec![Slot::Dummy; w]);
        p
    }

    pub fn rows(&self) -> &[Vec<Slot>] {
        &self.rows
    }

    /// Units of one slot kind.
    pub fn count(&self, s: Slot) -> usize {
        self.rows.iter().flatten().filter(|x| **x == s).count()
    }

    /// The devices the pattern holds (0..n).
    pub fn devices(&self) -> usize {
        self.rows.iter().flatten().filter_map(|s| if let Slot::Dev(i) = s { Some(i + 1) } else { None }).max().unwrap_or(0)
    }

    /// Centroid of a device's slots, in slot units (column, row); `None` if
    /// it has none. Columns count from the row's left end.
    pub fn centroid(&self, s: Slot) -> Option<(f64, f64)> {
        let mut n = 0.0;
        let (mut x, mut y) = (0.0, 0.0);
        for (j, row) in self.rows.iter().enumerate() {
            for (i, t) in row.iter().enumerate() {
                if *t == s {
                    n += 1.0;
                    x += i as f64;
                    y += j as f64;
                }
            }
        }
        (n > 0.0).then(|| (x / n, y / n))
    }

    /// Every device has as many units as A, and the same centroid.
    pub fn is_common_centroid(&self) -> bool {
        let n = self.devices();
        let Some(c0) = self.centroid(Slot::A) else { return false };
        (0..n).all(|i| self.count(Slot::Dev(i)) == self.count(Slot::A) && self.centroid(Slot::Dev(i)) == Some(c0))
    }
}

/// A device a placement can put in a slot: it has a core rectangle that
/// units are spaced by (a MOSFET's diffusion, a capacitor's bottom plate, a
/// resistor's poly) and draws itself with the core's lower-left at a point.
pub trait Placeable {
    type Geom;
    /// Width and height of the core (nm).
    fn size(&self) -> (i64, i64);
    /// Draw with the core's lower-left corner at `at`.
    fn place(&self, cell: &mut Cell, at: Point) -> Self::Geom;
}

impl Placeable for Mos {
    type Geom = MosGeom;
    fn size(&self) -> (i64, i64) {
        (self.diff_len(), self.w)
    }
    fn place(&self, cell: &mut Cell, at: Point) -> MosGeom {
        self.draw(cell, at)
    }
}

impl Placeable for MimCap {
    type Geom = MimGeom;
    fn size(&self) -> (i64, i64) {
        let f = self.footprint();
        (f.width(), f.height())
    }
    fn place(&self, cell: &mut Cell, at: Point) -> MimGeom {
        self.draw(cell, at)
    }
}

/// A MIM dummy: the unit with its top plate tied to its own bottom plate,
/// on the same footprint.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct ShortedMim(pub MimCap);

impl Placeable for ShortedMim {
    type Geom = MimGeom;
    fn size(&self) -> (i64, i64) {
        self.0.size()
    }
    fn place(&self, cell: &mut Cell, at: Point) -> MimGeom {
        self.0.draw_shorted(cell, at)
    }
}

impl Placeable for PolyRes {
    type Geom = ResGeom;
    fn size(&self) -> (i64, i64) {
        let f = self.footprint();
        (f.width(), f.height())
    }
    fn place(&self, cell: &mut Cell, at: Point) -> ResGeom {
        self.draw(cell, at)
    }
}

/// A unit and its dummy may be different types with one geometry: a
/// pattern's `unit` then hands out a `Box<dyn Placeable>`.
impl<P: Placeable + ?Sized> Placeable for Box<P> {
    type Geom = P::Geom;
    fn size(&self) -> (i64, i64) {
        (**self).size()
    }
    fn place(&self, cell: &mut Cell, at: Point) -> P::Geom {
        (**self).place(cell, at)
    }
}

/// One unit as placed: where in the pattern, its core and what it drew.
#[derive(Debug, Clone)]
pub struct PlacedUnit<G> {
    pub row: usize,
    pub col: usize,
    pub slot: Slot,
    pub core: Rect,
    pub geom: G,
    /// The unit's own shapes: their indices in the cell it was drawn into.
    pub shapes: std::ops::Range<usize>,
}

/// The units of a row or an array, bottom row first, left to right.
#[derive(Debug, Clone)]
pub struct Placed<G> {
    pub units: Vec<PlacedUnit<G>>,
}

impl<G> Placed<G> {
    /// The units of one device (or the dummies), in placement order.
    pub fn of(&self, s: Slot) -> impl Iterator<Item = &PlacedUnit<G>> {
        self.units.iter().filter(move |u| u.slot == s)
    }
    pub fn geoms(&self) -> impl Iterator<Item = &G> {
        self.units.iter().map(|u| &u.geom)
    }
    pub fn row(&self, k: usize) -> impl Iterator<Item = &PlacedUnit<G>> {
        self.units.iter().filter(move |u| u.row == k)
    }
    /// Hull of every unit's core.
    pub fn core_hull(&self) -> Option<Rect> {
        crate::geom::hull_of(self.units.iter().map(|u| &u.core))
    }
}

/// Where a row starts in x.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Align {
    /// the row's cores centred on x = 0 (the start snapped down to the grid)
    Centre,
    /// the first core's left edge at this x
    Left(i64),
}

/// A pattern placed in rows: the units of each row left to right `gap_x`
/// apart (core to core), the rows `gap_y` apart, each row as high as its
/// tallest core. `unit` gives the device drawn in each kind of slot, so a
/// dummy may differ from the matched units.
#[derive(Debug, Clone)]
pub struct Array<'p> {
    pub pattern: &'p Pattern,
    pub gap_x: i64,
    pub gap_y: i64,
    pub align: Align,
}

impl<'p> Array<'p> {
    pub fn new(pattern: &'p Pattern, gap_x: i64, gap_y: i64) -> Array<'p> {
        Array { pattern, gap_x, gap_y, align: Align::Centre }
    }

    pub fn aligned(mut self, a: Align) -> Self {
        self.align = a;
        self
    }

    /// Width of one row of cores.
    pub fn row_width<U: Placeable>(&self, row: usize, unit: &impl Fn(usize, usize, Slot) -> U) -> i64 {
        let slots = &self.pattern.rows()[row];
        slots.iter().enumerate().map(|(i, s)| unit(row, i, *s).size().0).sum::<i64>() + self.gap_x * (slots.len() as i64 - 1)
    }

    /// Draw every unit, the bottom row's cores starting at `y`.
    pub fn place<U: Placeable>(&self, cell: &mut Cell, y: i64, unit: impl Fn(Slot) -> U) -> Placed<U::Geom> {
        self.place_each(cell, y, |_, _, s| unit(s))
    }

    /// `place`, the device of each slot chosen by its row, column and kind.
    pub fn place_each<U: Placeable>(&self, cell: &mut Cell, y: i64, unit: impl Fn(usize, usize, Slot) -> U) -> Placed<U::Geom> {
        let mut units = vec![];
        let mut yr = y;
        for (j, slots) in self.pattern.rows().iter().enumerate() {
            let mut x = match self.align {
                Align::Centre => r::snap_down(-self.row_width(j, &unit) / 2),
                Align::Left(x0) => x0,
            };
            let mut h = 0;
            for (i, s) in slots.iter().enumerate() {
                let u = unit(j, i, *s);
                let (w, hu) = u.size();
                let at = Point::new(x, yr);
                let first = cell.shapes.len();
                let geom = u.place(cell, at);
                let shapes = first..cell.shapes.len();
                units.push(PlacedUnit { row: j, col: i, slot: *s, core: Rect::new(x, yr, x + w, yr + hu), geom, shapes });
                x += w + self.gap_x;
                h = h.max(hu);
            }
            yr += h + self.gap_y;
        }
        Placed { units }
    }
}

/// A row of the pattern's single row, centred on x = 0 with its cores'
/// bottoms on `y`: the commonest placement.
pub fn row<U: Placeable>(cell: &mut Cell, pattern: &Pattern, gap: i64, y: i64, unit: impl Fn(Slot) -> U) -> Placed<U::Geom> {
    Array::new(pattern, gap, 0).place(cell, y, unit)
}

/// The clear region a guard ring needs around `content`: each shape grown
/// by what its layer must keep from the ring's tap (`inner_margin`), the
/// hull snapped outwards to the grid.
pub fn ring_inner(content: &[Shape]) -> Rect {
    let mut inner: Option<Rect> = None;
    for (l, rc) in content {
        if let Some(m) = crate::devices::guard_ring::inner_margin(*l) {
            let g = rc.grow(m);
            inner = Some(inner.map_or(g, |i| i.hull(&g)));
        }
    }
    let i = inner.expect("a guard ring around nothing");
    Rect::new(r::snap_down(i.x0), r::snap_down(i.y0), r::snap_up(i.x1), r::snap_up(i.y1))
}

/// A guard ring of `tap` drawn into `cell` around `content` (shapes that
/// may live in another cell).
pub fn ring_around(cell: &mut Cell, tap: TapType, content: &[Shape]) -> RingGeom {
    GuardRing { tap, inner: ring_inner(content) }.draw(cell)
}

/// `half` and its mirror image about the vertical line x = `axis2 / 2`
/// (doubled so that a half-grid axis stays exact), pin and label names of
/// the mirror image renamed by `rename` (outp to outn, say).
pub fn mirror_x(half: &Cell, axis2: i64, rename: impl Fn(&str) -> String) -> Cell {
    let mut c = half.clone();
    for (l, rc) in &half.shapes {
        c.add(*l, rc.mirror_x(axis2));
    }
    for lb in &half.labels {
        c.label(&rename(&lb.text), lb.metal, Point::new(axis2 - lb.at.x, lb.at.y));
    }
    for p in &half.pins {
        c.pin(&rename(&p.name), p.metal, p.rect.mirror_x(axis2), p.direction, p.use_);
    }
    c
}

#[cfg(test)]
mod tests {
    use super::*;
    use kit::layers as ly;

    #[test]
    fn patterns_read_and_print_top_row_first() {
        let p = Pattern::parse("ABBA/BAAB").unwrap();
        assert_eq!(p.rows()[0], [Slot::B, Slot::A, Slot::A, Slot::B]);
        assert_eq!(p.to_string(), "ABBA/BAAB");
        assert!(Pattern::parse("A?B").unwrap_err().to_string().contains("'?'"));
        assert!(Pattern::parse("AB//BA").is_err());
    }

    #[test]
    fn common_centroid_patterns_share_a_centroid() {
        assert_eq!(Pattern::common_centroid(2).unwrap().to_string(), "ABBA");
        assert_eq!(Pattern::common_centroid(4).unwrap().to_string(), "ABBAABBA");
        assert!(Pattern::common_centroid(3).is_err());
        assert_eq!(Pattern::interdigitated(3, 2).unwrap().to_string(), "ABCCBA");
        assert_eq!(Pattern::common_centroid_2d(4).unwrap().to_string(), "ABBA/BAAB");
        assert_eq!(Pattern::common_centroid_2d(2).unwrap().to_string(), "AB/BA");
        assert!(Pattern::common_centroid_2d(3).is_err());
        for p in [
            Pattern::common_centroid(2).unwrap(),
            Pattern::common_centroid(6).unwrap(),
            Pattern::interdigitated(3, 4).unwrap(),
            Pattern::common_centroid_2d(4).unwrap(),
            Pattern::common_centroid_2d(8).unwrap().with_dummies_around(),
            Pattern::common_centroid(2).unwrap().with_dummy_ends(),
        ] {
            assert!(p.is_common_centroid(), "{p}");
        }
        // and patterns that are not
        for s in ["AB", "AABB", "ABAB/ABAB", "ABBA/ABBA/AABB"] {
            assert!(!Pattern::parse(s).unwrap().is_common_centroid(), "{s}");
        }
    }

    #[test]
    fn mirrored_centroid_rows_are_their_own_swapped_mirror() {
        for units in [4, 8, 12] {
            let p = Pattern::mirrored_centroid(units).unwrap();
            assert!(p.is_common_centroid(), "{p}");
            let row = &p.rows()[0];
            let swapped: Vec<Slot> = row.iter().rev().map(|s| if *s == Slot::A { Slot::B } else { Slot::A }).collect();
            assert_eq!(&swapped, row, "{p}");
            assert_eq!(p.count(Slot::A), units);
        }
        assert_eq!(Pattern::mirrored_centroid(4).unwrap().to_string(), "ABBABAAB");
        assert!(Pattern::mirrored_centroid(2).is_err() && Pattern::mirrored_centroid(6).is_err());
    }

    #[test]
    fn dummies_go_at_the_ends_or_all_around() {
        let p = Pattern::common_centroid_2d(4).unwrap();
        assert_eq!(p.clone().with_dummy_ends().to_string(), "DABBAD/DBAABD");
        let q = p.with_dummies_around();
        assert_eq!(q.to_string(), "DDDDDD/DABBAD/DBAABD/DDDDDD");
        assert_eq!(q.count(Slot::Dummy), 16);
        assert_eq!(q.devices(), 2);
    }

    #[test]
    fn array_places_cores_gap_apart() {
        let p = Pattern::common_centroid_2d(4).unwrap().with_dummy_ends();
        let pair = Mos::nfet_01v8(2.0, 0.5, 2).unwrap();
        let dummy = Mos::nfet_01v8(2.0, 0.5, 1).unwrap();
        let unit = |s: Slot| if s == Slot::Dummy { dummy } else { pair };
        let mut c = Cell::new("t");
        let pl = Array::new(&p, r::DIFF_SPACE, 3000).place(&mut c, 0, unit);
        assert_eq!(pl.units.len(), 12);
        for row in 0..2 {
            let cores: Vec<Rect> = pl.row(row).map(|u| u.core).collect();
            for w in cores.windows(2) {
                assert_eq!(w[1].x0 - w[0].x1, r::DIFF_SPACE);
            }
            // centred on x = 0 within a grid step
            let (x0, x1) = (cores[0].x0, cores[cores.len() - 1].x1);
            assert!((x0 + x1).abs() <= 2 * r::GRID, "{x0} {x1}");
        }
        // rows gap_y apart; every geometry is the unit drawn at its core
        let r0 = pl.row(0).next().unwrap().core;
        let r1 = pl.row(1).next().unwrap().core;
        assert_eq!(r1.y0 - r0.y1, 3000);
        for u in &pl.units {
            assert_eq!(u.geom.diff, u.core);
            assert!(c.shapes[u.shapes.clone()].iter().all(|(_, x)| u.geom.bbox.contains(x)));
        }
        assert_eq!(pl.units.last().unwrap().shapes.end, c.shapes.len());
        assert_eq!(pl.of(Slot::A).count(), 4);
        assert!(c.shapes.iter().all(|(_, x)| x.on_grid()));
    }

    #[test]
    fn ring_clears_the_group_and_mirror_renames() {
        let p = Pattern::common_centroid(2).unwrap().with_dummy_ends();
        let m = Mos::nfet_01v8(1.0, 0.5, 2).unwrap();
        let mut c = Cell::new("t");
        let pl = row(&mut c, &p, r::DIFF_SPACE, 0, |_| m);
        let content = c.shapes.clone();
        let rg = ring_around(&mut c, TapType::P, &content);
        let hull = pl.core_hull().unwrap();
        assert!(rg.tap[0].y1 + r::TAP_DIFF_SPACE <= hull.y0 && rg.tap[2].x1 + r::TAP_DIFF_SPACE <= hull.x0);
        let mut h = Cell::new("h");
        h.pin("outp", ly::MET1, Rect::new(100, 0, 300, 200), crate::Direction::Output, crate::PinUse::Analog);
        let both = mirror_x(&h, 0, |n| n.replace("outp", "outn"));
        assert_eq!(both.pins[1].name, "outn");
        assert_eq!(both.pins[1].rect, Rect::new(-300, 0, -100, 200));
    }
}
