//! A flat layout cell: rectangles on GDS layers, text labels, pins and an
//! outline. Contact helpers draw the cut with its rule enclosures so that a
//! router only says where a connection goes.

use crate::geom::{hull_of, Point, Rect};
use kit::layers::{self as ly, GdsLayer};
use kit::rules as r;

/// A text label on a metal (written on the metal's label purpose only).
#[derive(Debug, Clone, PartialEq)]
pub struct Label {
    pub text: String,
    /// the metal drawing layer the text names (LI1, MET1, MET2, MET3, MET4)
    pub metal: GdsLayer,
    pub at: Point,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Direction {
    Input,
    Output,
    Inout,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum PinUse {
    Signal,
    Analog,
    Power,
    Ground,
}

/// A port of the cell: a metal rectangle that carries the net's name.
#[derive(Debug, Clone, PartialEq)]
pub struct Pin {
    pub name: String,
    /// metal drawing layer (LI1, MET1, MET2, MET3 or MET4)
    pub metal: GdsLayer,
    pub rect: Rect,
    pub direction: Direction,
    pub use_: PinUse,
}

/// A rectangle on a layer.
pub type Shape = (GdsLayer, Rect);

/// One flat cell. Shapes may overlap (GDS has no holes; rings are drawn as
/// overlapping rectangles).
#[derive(Debug, Clone, Default, PartialEq)]
pub struct Cell {
    pub name: String,
    pub shapes: Vec<Shape>,
    pub labels: Vec<Label>,
    pub pins: Vec<Pin>,
    /// the prBoundary (235/4); the LEF SIZE comes from it
    pub boundary: Option<Rect>,
}

impl Cell {
    pub fn new(name: impl Into<String>) -> Cell {
        Cell { name: name.into(), ..Default::default() }
    }

    pub fn add(&mut self, layer: GdsLayer, rect: Rect) -> Rect {
        self.shapes.push((layer, rect));
        rect
    }

    pub fn label(&mut self, text: &str, metal: GdsLayer, at: Point) {
        self.labels.push(Label { text: text.into(), metal, at });
    }

    /// Add a pin; its metal rectangle is also drawn on the drawing layer.
    pub fn pin(&mut self, name: &str, metal: GdsLayer, rect: Rect, direction: Direction, use_: PinUse) {
        self.add(metal, rect);
        self.pins.push(Pin { name: name.into(), metal, rect, direction, use_ });
    }

    /// All rectangles on one layer.
    pub fn on(&self, layer: GdsLayer) -> impl Iterator<Item = &Rect> {
        self.shapes.iter().filter(move |(l, _)| *l == layer).map(|(_, r)| r)
    }

    /// Hull of every shape (the boundary is not a shape).
    pub fn bbox(&self) -> Option<Rect> {
        hull_of(self.shapes.iter().map(|(_, r)| r))
    }

    pub fn bbox_on(&self, layers: &[GdsLayer]) -> Option<Rect> {
        hull_of(self.shapes.iter().filter(|(l, _)| layers.contains(l)).map(|(_, r)| r))
    }

    /// Move everything by (dx, dy).
    pub fn translate(&mut self, dx: i64, dy: i64) {
        for (_, r) in &mut self.shapes {
            *r = r.shift(dx, dy);
        }
        for l in &mut self.labels {
            l.at = Point::new(l.at.x + dx, l.at.y + dy);
        }
        for p in &mut self.pins {
            p.rect = p.rect.shift(dx, dy);
        }
        if let Some(b) = &mut self.boundary {
            *b = b.shift(dx, dy);
        }
    }

    /// Take over every shape, label and pin of `other`.
    pub fn merge(&mut self, other: Cell) {
        self.shapes.extend(other.shapes);
        self.labels.extend(other.labels);
        self.pins.extend(other.pins);
    }

    /// mcon centred on `c` (li must already cover it) with its met1 pad:
    /// 0.03 enclosure sideways, 0.06 above and below (m1.4, m1.5), and tall
    /// enough alone for met1 minimum area (m1.6).
    pub fn mcon(&mut self, c: Point) -> Rect {
        self.add(ly::MCON, Rect::centred(c, r::MCON, r::MCON));
        let w = r::MCON + 2 * r::MET1_ENC_MCON + 30; // 0.26: also holds a via
        self.add(ly::MET1, Rect::centred(c, w, 330))
    }

    /// via1 centred on `c` with a met1 pad long in y and a met2 pad long in
    /// x (via.4a/via.5a, m2.4/m2.5): vertical met1, horizontal met2.
    /// Returns (met1 pad, met2 pad).
    pub fn via1(&mut self, c: Point) -> (Rect, Rect) {
        self.add(ly::VIA, Rect::centred(c, r::VIA, r::VIA));
        let m1 = self.add(
            ly::MET1,
            Rect::centred(c, r::VIA + 2 * r::MET1_ENC_VIA, r::VIA + 2 * r::MET1_ENC_VIA_END),
        );
        let m2 = self.add(
            ly::MET2,
            Rect::centred(c, r::VIA + 2 * r::MET2_ENC_VIA_END, r::VIA + 2 * r::MET2_ENC_VIA),
        );
        (m1, m2)
    }

    /// Rectangles of `self` that differ from `other` (both directions), for
    /// tests that a variant changes only what it names.
    pub fn shape_diff(&self, other: &Cell) -> (Vec<Shape>, Vec<Shape>) {
        let mut a = self.shapes.clone();
        let mut b = other.shapes.clone();
        a.sort();
        b.sort();
        let only_a = a.iter().filter(|s| b.binary_search(s).is_err()).cloned().collect();
        let only_b = b.iter().filter(|s| a.binary_search(s).is_err()).cloned().collect();
        (only_a, only_b)
    }
}

/// Width of met1 S/D straps and trunks: wide enough to hold a via (via.4a).
pub const MET1_STRAP_W: i64 = r::VIA + 2 * r::MET1_ENC_VIA;
/// Width of met2 tracks: wide enough to hold a via (m2.4).
pub const MET2_TRACK_W: i64 = r::VIA + 2 * r::MET2_ENC_VIA;
/// Centre-to-centre pitch of met2 tracks carrying vias.
pub const MET2_TRACK_PITCH: i64 = MET2_TRACK_W + r::MET2_SPACE;
