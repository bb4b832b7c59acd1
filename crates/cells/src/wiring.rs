//! Channel wiring for a cell of stacked rows: every terminal of a net ends
//! in a via on a horizontal met2 track (one track per net and level), and
//! the tracks of one net join on a vertical met3 trunk. Tracks of different
//! nets share a level only where their spans do not meet (a net and its
//! mirror image in the two halves of a differential cell); trunks of
//! different nets keep a trunk pitch wherever their heights overlap. A
//! supply may have two trunks, mirror images (`mirror_trunk`). The
//! floorplan says which net takes which level; `Wiring` draws the tracks,
//! the trunks and their vias, and refuses a crossing on one layer.

use anyhow::{bail, Result};
use kit::layers as ly;
use kit::rules as r;
use layout::{Cell, Point, Rect, MET2_TRACK_W};
use std::collections::BTreeMap;

/// Centre-to-centre distance of two levels: a via2's met2 pad (0.28 tall)
/// beside a track (0.26), m2.2 apart.
pub const LEVEL_PITCH: i64 = 420;
/// Width of a met3 trunk: a via2 with m3.4 on both sides, rounded up.
pub const TRUNK_W: i64 = 400;
/// Trunk to trunk, centre to centre (m3.2).
pub const TRUNK_PITCH: i64 = TRUNK_W + r::MET3_SPACE;
/// The met2 pad of a via2 (via2.4 sideways, via2.4a along the track).
const VIA2_PAD: (i64, i64) = (r::VIA2 + 2 * r::MET2_ENC_VIA2_END, r::VIA2 + 2 * r::MET2_ENC_VIA2);
/// Half the length of a via1's met2 pad along the track.
const VIA1_PAD_HALF: i64 = r::VIA / 2 + r::MET2_ENC_VIA_END;

/// A track's x extent, nm.
type Span = (i64, i64);

/// How a terminal reaches its track.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Via {
    /// from met1 below (a strap or a riser): via1
    V1,
    /// from met3 above (a riser from a capacitor's plate): via2
    V2,
}

#[derive(Debug, Clone)]
struct Tap {
    net: String,
    x: i64,
    y: i64,
    via: Via,
}

/// The wiring of one cell, gathered while the floorplan draws its rows and
/// drawn at the end (`draw`).
#[derive(Debug, Default)]
pub struct Wiring {
    taps: Vec<Tap>,
    /// extra track spans: (net, y) -> (x0, x1)
    spans: Vec<(String, i64, i64, i64)>,
    trunks: BTreeMap<String, i64>,
    /// met3 that is not a trunk (a plate's riser), by net: trunks of other
    /// nets keep their pitch from it
    met3: Vec<(String, Rect)>,
    /// nets whose trunk runs down to the cell's bottom edge (ports), and
    /// that edge
    to_edge: BTreeMap<String, i64>,
    /// nets with a second trunk, the mirror image of the first about x = 0
    mirrored: std::collections::BTreeSet<String>,
}

impl Wiring {
    pub fn new() -> Wiring {
        Wiring::default()
    }

    /// A terminal of `net` at (x, y) on the track of level y. The caller
    /// has drawn the met1 (or met3) that reaches the point.
    pub fn tap(&mut self, net: &str, x: i64, y: i64, via: Via) {
        self.taps.push(Tap { net: net.into(), x, y, via });
    }

    /// The track of `net` at level y reaches at least from x0 to x1 (a
    /// span kept equal to its mirror image's, or one across a ring).
    pub fn span(&mut self, net: &str, y: i64, x0: i64, x1: i64) {
        self.spans.push((net.into(), y, x0.min(x1), x0.max(x1)));
    }

    /// The trunk of `net` at x (fixed by the floorplan).
    pub fn trunk_at(&mut self, net: &str, x: i64) {
        self.trunks.insert(net.into(), x);
    }

    pub fn trunk_x(&self, net: &str) -> Option<i64> {
        self.trunks.get(net).copied()
    }

    /// `net` gets a second trunk, the mirror image of its own about x = 0,
    /// on every level the first one joins, and tracks that are their own
    /// mirror images (a supply that runs beside a differential cell's
    /// nets: each half sees the same).
    pub fn mirror_trunk(&mut self, net: &str) {
        self.mirrored.insert(net.into());
    }

    /// Where the trunks of `net` stand if its (first) trunk stands at x.
    fn trunk_xs(&self, net: &str, x: i64) -> Vec<i64> {
        if self.mirrored.contains(net) && x != 0 {
            vec![x, -x]
        } else {
            vec![x]
        }
    }

    /// met3 of `net` that other nets' trunks must keep clear of.
    pub fn met3_obstacle(&mut self, net: &str, rc: Rect) {
        self.met3.push((net.into(), rc));
    }

    /// The trunk of `net` runs down to y (the cell's bottom edge).
    pub fn trunk_to(&mut self, net: &str, y: i64) {
        self.to_edge.insert(net.into(), y);
    }

    /// Move everything gathered so far by (dx, dy) (a band drawn at y = 0,
    /// then stacked).
    pub fn shift(&mut self, dx: i64, dy: i64) {
        for t in &mut self.taps {
            (t.x, t.y) = (t.x + dx, t.y + dy);
        }
        for s in &mut self.spans {
            (s.1, s.2, s.3) = (s.1 + dy, s.2 + dx, s.3 + dx);
        }
        for x in self.trunks.values_mut() {
            *x += dx;
        }
        for (_, rc) in &mut self.met3 {
            *rc = rc.shift(dx, dy);
        }
        for y in self.to_edge.values_mut() {
            *y += dy;
        }
    }

    /// Take over another wiring's taps, spans, trunks and obstacles.
    pub fn extend(&mut self, o: Wiring) {
        self.taps.extend(o.taps);
        self.spans.extend(o.spans);
        self.trunks.extend(o.trunks);
        self.met3.extend(o.met3);
        self.to_edge.extend(o.to_edge);
        self.mirrored.extend(o.mirrored);
    }

    /// The lowest level of any tap.
    pub fn lowest(&self) -> Option<i64> {
        self.taps.iter().map(|t| t.y).min()
    }

    /// Levels of a net's taps and spans, low to high.
    fn levels(&self, net: &str) -> Vec<i64> {
        let mut v: Vec<i64> = self.taps.iter().filter(|t| t.net == net).map(|t| t.y).chain(self.spans.iter().filter(|s| s.0 == net).map(|s| s.1)).collect();
        v.sort();
        v.dedup();
        v
    }

    /// The y range a trunk of `net` covers.
    pub fn trunk_range(&self, net: &str) -> Option<(i64, i64)> {
        let lv = self.levels(net);
        let (lo, hi) = (*lv.first()? - TRUNK_W / 2, *lv.last()? + TRUNK_W / 2);
        let lo = self.to_edge.get(net).map_or(lo, |&e| e.min(lo));
        Some((lo, hi))
    }

    /// Make each differential net's tracks the mirror images (about x = 0)
    /// of its partner's: the k-th level of one (from below) spans at least
    /// the mirror image of the other's k-th level. Tracks that share a level
    /// are mirror images already.
    pub fn symmetric(&mut self, pairs: &[(&str, &str)]) {
        let tracks = self.track_spans();
        for (a, b) in pairs {
            let ta: Vec<(i64, (i64, i64))> = tracks.iter().filter(|((n, _), _)| n == a).map(|((_, y), s)| (*y, *s)).collect();
            let tb: Vec<(i64, (i64, i64))> = tracks.iter().filter(|((n, _), _)| n == b).map(|((_, y), s)| (*y, *s)).collect();
            if ta.len() != tb.len() {
                continue;
            }
            for ((ya, sa), (yb, sb)) in ta.iter().zip(&tb) {
                if ya == yb {
                    continue;
                }
                self.span(a, *ya, -sb.1, -sb.0);
                self.span(b, *yb, -sa.1, -sa.0);
            }
        }
    }

    /// Every track's span: (net, y) -> (x0, x1), pads and trunks included.
    fn track_spans(&self) -> BTreeMap<(String, i64), (i64, i64)> {
        let mut tracks: BTreeMap<(String, i64), (i64, i64)> = BTreeMap::new();
        for t in &self.taps {
            let half = match t.via {
                Via::V1 => VIA1_PAD_HALF,
                Via::V2 => VIA2_PAD.0 / 2,
            };
            let e = tracks.entry((t.net.clone(), t.y)).or_insert((t.x - half, t.x + half));
            *e = (e.0.min(t.x - half), e.1.max(t.x + half));
        }
        for (net, y, x0, x1) in &self.spans {
            let e = tracks.entry((net.clone(), *y)).or_insert((*x0, *x1));
            *e = (e.0.min(*x0), e.1.max(*x1));
        }
        for ((net, _), span) in tracks.iter_mut() {
            if let Some(&x) = self.trunks.get(net) {
                let half = VIA2_PAD.0 / 2;
                for x in self.trunk_xs(net, x) {
                    *span = (span.0.min(x - half), span.1.max(x + half));
                }
                if self.mirrored.contains(net) {
                    *span = (span.0.min(-span.1), span.1.max(-span.0));
                }
            }
        }
        tracks
    }

    /// Nets that have taps.
    pub fn nets(&self) -> Vec<String> {
        let mut v: Vec<String> = self.taps.iter().map(|t| t.net.clone()).collect();
        v.sort();
        v.dedup();
        v
    }

    /// Whether a trunk of `net` at x keeps its pitch from every other trunk
    /// and met3 obstacle whose height meets its own.
    pub fn trunk_free(&self, net: &str, x: i64) -> bool {
        let Some((y0, y1)) = self.trunk_range(net) else { return true };
        for x in self.trunk_xs(net, x) {
            for (other, &ox) in &self.trunks {
                if other == net {
                    continue;
                }
                if let Some((o0, o1)) = self.trunk_range(other) {
                    if o0 < y1 + r::MET3_SPACE && y0 < o1 + r::MET3_SPACE && self.trunk_xs(other, ox).iter().any(|ox| (ox - x).abs() < TRUNK_PITCH) {
                        return false;
                    }
                }
            }
            let me = Rect::new(x - TRUNK_W / 2, y0, x + TRUNK_W / 2, y1);
            if self.met3.iter().any(|(n, rc)| n != net && me.gap(rc) < r::MET3_SPACE) {
                return false;
            }
        }
        true
    }

    /// Place the trunk of `net` at the free x nearest `want` within
    /// [lo, hi], on the trunk grid; `None` if there is none.
    pub fn place_trunk(&mut self, net: &str, want: i64, lo: i64, hi: i64) -> Option<i64> {
        let mut best: Option<i64> = None;
        let mut x = r::snap_down(lo);
        while x <= hi {
            if self.trunk_free(net, x) && best.is_none_or(|b| (x - want).abs() < (b - want).abs()) {
                best = Some(x);
            }
            x += 2 * r::GRID;
        }
        if let Some(b) = best {
            self.trunks.insert(net.into(), b);
        }
        best
    }

    /// Draw every track, trunk and via; refuses two nets' tracks meeting on
    /// one level, a tap of a net without a trunk on a level of its own
    /// when the net spans several levels, and trunks closer than their
    /// pitch.
    pub fn draw(&self, cell: &mut Cell) -> Result<()> {
        let tracks = self.track_spans();
        // one track per net and level; the net joins its levels on its trunk
        let mut by_net: BTreeMap<&str, Vec<i64>> = BTreeMap::new();
        for (net, y) in tracks.keys() {
            by_net.entry(net.as_str()).or_default().push(*y);
        }
        for (net, ys) in &by_net {
            if ys.len() > 1 && !self.trunks.contains_key(*net) {
                bail!("wiring: net {net} has tracks on {} levels and no trunk to join them", ys.len());
            }
        }
        // no two nets' tracks meet on a level (pads included)
        let mut by_y: BTreeMap<i64, Vec<(&str, Span)>> = BTreeMap::new();
        for ((net, y), s) in &tracks {
            by_y.entry(*y).or_default().push((net.as_str(), *s));
        }
        let ys: Vec<i64> = by_y.keys().copied().collect();
        for (y, v) in &by_y {
            for (i, (na, a)) in v.iter().enumerate() {
                for (nb, b) in &v[i + 1..] {
                    if a.0 < b.1 + r::MET2_SPACE && b.0 < a.1 + r::MET2_SPACE {
                        bail!("wiring: the tracks of {na} ({}..{}) and {nb} ({}..{}) meet on the level y = {y} nm; give one of them a level of its own", a.0, a.1, b.0, b.1);
                    }
                }
            }
        }
        // levels of different tracks a level pitch apart where they overlap in x
        for w in ys.windows(2) {
            if w[1] - w[0] < LEVEL_PITCH {
                for (na, a) in &by_y[&w[0]] {
                    for (nb, b) in &by_y[&w[1]] {
                        if na != nb && a.0 < b.1 && b.0 < a.1 {
                            bail!("wiring: the levels y = {} ({na}) and y = {} ({nb}) are closer than {LEVEL_PITCH} nm where they overlap", w[0], w[1]);
                        }
                    }
                }
            }
        }
        // trunks keep their pitch
        let names: Vec<&String> = self.trunks.keys().collect();
        for (i, a) in names.iter().enumerate() {
            if !self.trunk_free(a, self.trunks[*a]) {
                let clash = names[i + 1..].iter().chain(names[..i].iter()).find(|b| {
                    let (Some(ra), Some(rb)) = (self.trunk_range(a), self.trunk_range(b)) else { return false };
                    ra.0 < rb.1 && rb.0 < ra.1 && (self.trunks[*a] - self.trunks[**b]).abs() < TRUNK_PITCH
                });
                bail!("wiring: the trunk of {a} at x = {} nm is closer than {TRUNK_PITCH} nm to {}", self.trunks[*a], clash.map_or("a plate's met3".to_string(), |b| format!("the trunk of {b}")));
            }
        }
        // draw
        for ((_, y), (x0, x1)) in &tracks {
            cell.add(ly::MET2, Rect::new(*x0, y - MET2_TRACK_W / 2, *x1, y + MET2_TRACK_W / 2));
        }
        for t in &self.taps {
            match t.via {
                Via::V1 => {
                    cell.via1(Point::new(t.x, t.y));
                }
                Via::V2 => via2(cell, t.x, t.y),
            }
        }
        for (net, &x) in &self.trunks {
            let Some((y0, y1)) = self.trunk_range(net) else { continue };
            for x in self.trunk_xs(net, x) {
                cell.add(ly::MET3, Rect::new(x - TRUNK_W / 2, y0, x + TRUNK_W / 2, y1));
                for y in self.levels(net) {
                    via2(cell, x, y);
                }
            }
        }
        Ok(())
    }
}

/// via2 centred on (x, y) with its met2 pad along the track; the met3
/// above is the caller's (a trunk or a riser at least `TRUNK_W` wide).
pub fn via2(cell: &mut Cell, x: i64, y: i64) {
    cell.add(ly::VIA2, Rect::centred(Point::new(x, y), r::VIA2, r::VIA2));
    cell.add(ly::MET2, Rect::centred(Point::new(x, y), VIA2_PAD.0, VIA2_PAD.1));
}

/// via3 centred on (x, y) with met3 and met4 pads (m3 via3.4/3.5, m4.3).
pub fn via3(cell: &mut Cell, x: i64, y: i64) {
    let c = Point::new(x, y);
    cell.add(ly::VIA3, Rect::centred(c, r::VIA3, r::VIA3));
    cell.add(ly::MET3, Rect::centred(c, TRUNK_W, r::VIA3 + 2 * r::MET3_ENC_VIA3_END));
    cell.add(ly::MET4, Rect::centred(c, TRUNK_W, TRUNK_W));
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn tracks_meet_their_trunk_and_refuse_a_crossing() {
        let mut w = Wiring::new();
        w.tap("a", 1000, 0, Via::V1);
        w.tap("a", 3000, 2 * LEVEL_PITCH, Via::V1);
        w.trunk_at("a", 0);
        w.tap("b", 6000, 0, Via::V1);
        let mut c = Cell::new("t");
        w.draw(&mut c).unwrap();
        // both of a's tracks reach its trunk; one trunk; via2 on each level
        assert_eq!(c.on(ly::VIA2).count(), 2);
        assert_eq!(c.on(ly::MET3).count(), 1);
        assert!(c.on(ly::MET2).any(|m| m.x0 <= -100 && m.x1 >= 3000));
        assert!(c.shapes.iter().all(|(_, x)| x.on_grid()));
        // b's track on a's level, reaching across a's span: refused
        w.span("b", 0, 1000, 6000);
        let e = w.draw(&mut Cell::new("t")).unwrap_err().to_string();
        assert!(e.contains("meet on the level"), "{e}");
    }

    #[test]
    fn a_mirrored_trunk_is_drawn_twice_and_keeps_others_off_both() {
        let mut w = Wiring::new();
        w.tap("s", -3000, 0, Via::V1);
        w.tap("s", -2000, 10 * LEVEL_PITCH, Via::V1);
        w.mirror_trunk("s");
        w.trunk_at("s", -1000);
        w.tap("b", 1200, 2000, Via::V1);
        w.tap("b", 1200, 3000, Via::V1);
        // b may not stand beside the mirror image at x = 1000
        assert!(!w.trunk_free("b", 1200));
        assert!(w.trunk_free("b", 1000 + TRUNK_PITCH));
        w.trunk_at("b", 1000 + TRUNK_PITCH);
        let mut c = Cell::new("t");
        w.draw(&mut c).unwrap();
        let m3: Vec<Rect> = c.on(ly::MET3).copied().collect();
        assert!(m3.iter().any(|m| m.cx() == -1000) && m3.iter().any(|m| m.cx() == 1000), "{m3:?}");
        // s's tracks are their own mirror images and reach both trunks
        for y in [0, 10 * LEVEL_PITCH] {
            let t: Vec<Rect> = c.on(ly::MET2).filter(|m| m.cy() == y && m.height() == MET2_TRACK_W).copied().collect();
            assert!(t.iter().any(|m| m.x0 == -m.x1 && m.x1 > 1000), "{y}: {t:?}");
        }
        assert_eq!(c.on(ly::VIA2).count(), 2 * 2 + 2);
    }

    #[test]
    fn trunks_keep_their_pitch() {
        let mut w = Wiring::new();
        w.tap("a", 0, 0, Via::V1);
        w.tap("a", 0, 5000, Via::V1);
        w.tap("b", 2000, 1000, Via::V1);
        w.tap("b", 2000, 6000, Via::V1);
        w.trunk_at("a", 0);
        assert_eq!(w.place_trunk("b", 100, -5000, 5000), Some(TRUNK_PITCH));
        w.trunk_at("b", TRUNK_PITCH - 10);
        let e = w.draw(&mut Cell::new("t")).unwrap_err().to_string();
        assert!(e.contains("closer than"), "{e}");
    }
}
