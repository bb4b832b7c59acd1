//! `GuardRing`: a closed tap ring around a region, contacted all round
//! (licon, li1, mcon, met1). GDS has no holes, so every layer is drawn as
//! four rectangles that overlap at the corners.
//!
//! A p+ ring (psdm) ties the substrate around nfets; an n+ ring (nsdm) sits
//! in an nwell that also covers the region inside, so pfets drawn there
//! share the well.

use crate::cell::{Cell, MET1_STRAP_W};
use crate::geom::{cut_row, Rect};
use kit::layers as ly;
use kit::rules as r;

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum TapType {
    /// p+ tap in psdm, on the substrate
    P,
    /// n+ tap in nsdm, inside an nwell
    N,
}

/// Tap width: a licon with licon.5c-like 0.06 on both sides.
pub const RING_TAP_W: i64 = r::LICON + 2 * r::DIFF_ENC_LICON_END;

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct GuardRing {
    pub tap: TapType,
    /// the clear region inside the ring (the tap's inner edges)
    pub inner: Rect,
}

/// What `GuardRing::draw` drew. Sides are ordered bottom, top, left, right.
#[derive(Debug, Clone, PartialEq)]
pub struct RingGeom {
    pub tap: [Rect; 4],
    pub met1: [Rect; 4],
    /// outer edge of the tap
    pub outer: Rect,
    pub nwell: Option<Rect>,
}

impl RingGeom {
    pub fn bottom(&self) -> Rect {
        self.met1[0]
    }
    pub fn top(&self) -> Rect {
        self.met1[1]
    }
    pub fn left(&self) -> Rect {
        self.met1[2]
    }
    pub fn right(&self) -> Rect {
        self.met1[3]
    }
}

/// How far inside the ring's inner tap edge other shapes must stay, per
/// layer, so that nothing inside crowds the ring: difftap.3 for diffusion,
/// poly.5 (rounded up) for poly, licon.9 + psd.5a for poly licons, li.3 and m1.2 from the ring's own li1 and
/// met1, and implant edges may touch but not cross. `None`: no constraint.
pub fn inner_margin(layer: kit::layers::GdsLayer) -> Option<i64> {
    let li_inner = RING_TAP_W / 2 - r::LI_W / 2; // ring li1 stops this far outside the inner edge
    let m1_inner = RING_TAP_W / 2 - MET1_STRAP_W / 2;
    match layer {
        l if l == ly::DIFF || l == ly::TAP => Some(r::TAP_DIFF_SPACE),
        l if l == ly::POLY => Some(2 * r::POLY_TAP_SPACE),
        l if l == ly::LI1 => Some(r::LI_SPACE - li_inner),
        // Magic counts the tap as p-diffusion for licon.9 + psd.5a
        l if l == ly::LICON => Some((r::LI_SPACE - li_inner).max(r::POLY_LICON_PDIFF_SPACE)),
        l if l == ly::MET1 || l == ly::MCON => Some(r::MET1_SPACE - m1_inner),
        l if l == ly::NSDM || l == ly::PSDM => Some(r::SDM_ENC_DIFF),
        l if l == ly::NPC => Some(0),
        _ => None,
    }
}

/// A strap ring of half width `h` on the ring's centre lines: rows at
/// `yb`/`yt` from `x0` to `x1`, columns at `xl`/`xr` between the rows.
fn strap_ring(x0: i64, x1: i64, (yb, yt): (i64, i64), (xl, xr): (i64, i64), h: i64) -> [Rect; 4] {
    [
        Rect::new(x0, yb - h, x1, yb + h),
        Rect::new(x0, yt - h, x1, yt + h),
        Rect::new(xl - h, yb - h, xl + h, yt + h),
        Rect::new(xr - h, yb - h, xr + h, yt + h),
    ]
}

impl GuardRing {
    pub fn ptap(inner: Rect) -> GuardRing {
        GuardRing { tap: TapType::P, inner }
    }
    pub fn ntap(inner: Rect) -> GuardRing {
        GuardRing { tap: TapType::N, inner }
    }

    /// The ring's side rectangles at a given width around `inner`, grown
    /// outwards from the inner edge by `d0` (inner) to `d0 + wd` (outer).
    fn sides(&self, d0: i64, wd: i64) -> [Rect; 4] {
        let i = self.inner;
        let (a, b) = (d0, d0 + wd);
        [
            Rect::new(i.x0 - b, i.y0 - b, i.x1 + b, i.y0 - a),
            Rect::new(i.x0 - b, i.y1 + a, i.x1 + b, i.y1 + b),
            Rect::new(i.x0 - b, i.y0 - b, i.x0 - a, i.y1 + b),
            Rect::new(i.x1 + a, i.y0 - b, i.x1 + b, i.y1 + b),
        ]
    }

    pub fn draw(&self, cell: &mut Cell) -> RingGeom {
        let tw = RING_TAP_W;
        let i = self.inner;
        let tap = self.sides(0, tw);
        for t in &tap {
            cell.add(ly::TAP, *t);
        }
        // implant: the tap grown by nsd/psd.5a on both sides
        let imp = self.sides(-r::SDM_ENC_DIFF, tw + 2 * r::SDM_ENC_DIFF);
        let il = if self.tap == TapType::P { ly::PSDM } else { ly::NSDM };
        for s in &imp {
            cell.add(il, *s);
        }
        let outer = i.grow(tw);
        let nwell = if self.tap == TapType::N {
            Some(cell.add(ly::NWELL, outer.grow(r::NWELL_ENC_NTAP)))
        } else {
            None
        };
        // centre lines of the four sides
        let (yb, yt) = (i.y0 - tw / 2, i.y1 + tw / 2);
        let (xl, xr) = (i.x0 - tw / 2, i.x1 + tw / 2);
        let hl = r::LICON / 2;
        // licons: full rows along bottom and top (licon.7: the tap runs 0.12
        // past the end licons), columns on the sides between them, licon.2
        // apart from the row ends
        let xs = cut_row(outer.x0 + r::TAP_ENC_LICON_END, outer.x1 - r::TAP_ENC_LICON_END, r::LICON, r::LICON_SPACE);
        let ys = cut_row(yb + hl + r::LICON_SPACE, yt - hl - r::LICON_SPACE, r::LICON, r::LICON_SPACE);
        for &x in &xs {
            for yc in [yb, yt] {
                cell.add(ly::LICON, Rect::new(x, yc - hl, x + r::LICON, yc + hl));
            }
        }
        for &y in &ys {
            for xc in [xl, xr] {
                cell.add(ly::LICON, Rect::new(xc - hl, y, xc + hl, y + r::LICON));
            }
        }
        // li1 over the licons, li.5 past the end licons of the rows
        // (and across the side columns, so the corners always overlap)
        let hw = r::LI_W / 2;
        let lx0 = (xs[0] - r::LI_ENC_LICON_END).min(xl - hw);
        let lx1 = (xs[xs.len() - 1] + r::LICON + r::LI_ENC_LICON_END).max(xr + hw);
        let li = strap_ring(lx0, lx1, (yb, yt), (xl, xr), hw);
        for l in &li {
            cell.add(ly::LI1, *l);
        }
        // mcons likewise, then met1
        let hm = r::MCON / 2;
        let hs = MET1_STRAP_W / 2;
        // m1.5: met1 runs 0.06 past the end mcons of the rows
        let mxs = cut_row(
            lx0.max(xl - hs + r::MET1_ENC_MCON_END),
            lx1.min(xr + hs - r::MET1_ENC_MCON_END),
            r::MCON,
            r::MCON_SPACE,
        );
        let mys = cut_row(yb + hm + r::MCON_SPACE, yt - hm - r::MCON_SPACE, r::MCON, r::MCON_SPACE);
        for &x in &mxs {
            for yc in [yb, yt] {
                cell.add(ly::MCON, Rect::new(x, yc - hm, x + r::MCON, yc + hm));
            }
        }
        for &y in &mys {
            for xc in [xl, xr] {
                cell.add(ly::MCON, Rect::new(xc - hm, y, xc + hm, y + r::MCON));
            }
        }
        let mx0 = (mxs[0] - r::MET1_ENC_MCON_END).min(xl - hs);
        let mx1 = (mxs[mxs.len() - 1] + r::MCON + r::MET1_ENC_MCON_END).max(xr + hs);
        let met1 = strap_ring(mx0, mx1, (yb, yt), (xl, xr), hs);
        for m in &met1 {
            cell.add(ly::MET1, *m);
        }
        RingGeom { tap, met1, outer, nwell }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn ring_is_four_overlapping_rectangles_per_layer() {
        let g = GuardRing::ptap(Rect::new(0, 0, 10_000, 6_000));
        let mut c = Cell::new("t");
        let rg = g.draw(&mut c);
        for layer in [ly::TAP, ly::LI1, ly::MET1, ly::PSDM] {
            let v: Vec<_> = c.on(layer).copied().collect();
            assert_eq!(v.len(), 4, "layer {layer:?}");
            // bottom and top each overlap both sides: the ring is closed
            for (h, s) in [(0, 2), (0, 3), (1, 2), (1, 3)] {
                assert!(v[h].overlaps(&v[s]), "layer {layer:?} sides {h} {s} do not overlap");
            }
        }
        assert_eq!(rg.outer, Rect::new(-RING_TAP_W, -RING_TAP_W, 10_000 + RING_TAP_W, 6_000 + RING_TAP_W));
        assert!(rg.nwell.is_none());
        assert!(c.shapes.iter().all(|(_, r)| r.on_grid()));
        // contacted all round: licons on every side
        let n = c.on(ly::LICON).count();
        assert!(n > 40, "{n}");
    }

    #[test]
    fn cuts_keep_their_spacing() {
        let g = GuardRing::ntap(Rect::new(0, 0, 3_000, 2_000));
        let mut c = Cell::new("t");
        let rg = g.draw(&mut c);
        assert_eq!(rg.nwell.unwrap(), rg.outer.grow(r::NWELL_ENC_NTAP));
        for (layer, sp) in [(ly::LICON, r::LICON_SPACE), (ly::MCON, r::MCON_SPACE)] {
            let v: Vec<_> = c.on(layer).copied().collect();
            for (k, a) in v.iter().enumerate() {
                for b in &v[k + 1..] {
                    assert!(a.gap(b) >= sp || (a.x0 != b.x0 && a.y0 != b.y0 && a.gap(b) >= 0 && euclid(a, b) >= sp as f64), "{a:?} {b:?}");
                }
            }
        }
    }

    fn euclid(a: &Rect, b: &Rect) -> f64 {
        let dx = ((b.x0 - a.x1).max(a.x0 - b.x1)).max(0) as f64;
        let dy = ((b.y0 - a.y1).max(a.y0 - b.y1)).max(0) as f64;
        (dx * dx + dy * dy).sqrt()
    }
}
