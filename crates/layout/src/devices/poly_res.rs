//! `PolyRes`: a sky130_fd_pr__res_high_po_<width> resistor drawn from its
//! width (one of the kit's five) and body length.
//!
//! The body runs vertically. Poly is the body plus a 2.08 um head at each
//! end; the poly.res marker covers exactly the body (its length is the L
//! Magic extracts). Each head carries 0.19 x 2.0 licon slots starting at the
//! marker edge, li1 and met1 over the head and 0.08 into the body (Magic's
//! terminal), and mcons. psdm, npc and rpm surround the whole poly: Magic
//! recognises the device only as rpm AND poly.res AND poly AND psdm AND npc,
//! and no deck reports a missing one (the device silently disappears), so
//! they are held here by construction.

use crate::cell::Cell;
use crate::devices::mos::to_nm;
use crate::geom::{cut_row, hull_of, Point, Rect};
use anyhow::{bail, Result};
use kit::layers as ly;
use kit::rules::{self as r, snap_up};

/// The kit's fixed res_high_po widths; Magic extracts any other width as
/// the generic `sky130_fd_pr__res_high_po`, which no fixed-width schematic
/// matches.
#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum HpoWidth {
    W0p35,
    W0p69,
    W1p41,
    W2p85,
    W5p73,
}

impl HpoWidth {
    pub const ALL: [HpoWidth; 5] = [HpoWidth::W0p35, HpoWidth::W0p69, HpoWidth::W1p41, HpoWidth::W2p85, HpoWidth::W5p73];

    /// The width in micrometres as a schematic gives it; any other is refused.
    pub fn from_um(w_um: f64) -> Result<HpoWidth> {
        match HpoWidth::ALL.iter().find(|w| (w.um() - w_um).abs() < 1e-6) {
            Some(w) => Ok(*w),
            None => bail!(
                "res_high_po width {w_um} um is not one of the kit's fixed widths (0.35, 0.69, 1.41, 2.85, 5.73 um): \
                 Magic would extract it as the generic sky130_fd_pr__res_high_po, which matches no fixed-width schematic; \
                 use one of those widths and set the resistance by length or series/parallel units"
            ),
        }
    }

    pub fn nm(self) -> i64 {
        match self {
            HpoWidth::W0p35 => 350,
            HpoWidth::W0p69 => 690,
            HpoWidth::W1p41 => 1410,
            HpoWidth::W2p85 => 2850,
            HpoWidth::W5p73 => 5730,
        }
    }

    pub fn um(self) -> f64 {
        self.nm() as f64 / 1000.0
    }

    /// The model (and extracted device) name, e.g. sky130_fd_pr__res_high_po_0p69.
    pub fn model(self) -> &'static str {
        kit::models::res_high_po(self.um()).expect("every HpoWidth is one of the kit's widths")
    }
}

/// A high-resistance poly resistor: fixed width, body (marker) length `l` in
/// nanometres on the 5 nm grid.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct PolyRes {
    pub width: HpoWidth,
    pub l: i64,
}

/// What `PolyRes::draw` drew, for routing and for placing neighbours.
#[derive(Debug, Clone, PartialEq)]
pub struct ResGeom {
    /// the poly.res marker: the body, w x L
    pub body: Rect,
    /// the resistor's poly, body and both heads
    pub poly: Rect,
    /// met1 pads over the heads, bottom then top
    pub heads: [Rect; 2],
    /// psdm
    pub implant: Rect,
    pub rpm: Rect,
    /// hull of everything drawn (rpm included)
    pub bbox: Rect,
}

impl PolyRes {
    /// Width and length in micrometres as the schematic gives them; errors
    /// say which value is wrong and what is legal.
    pub fn new(w_um: f64, l_um: f64) -> Result<PolyRes> {
        let width = HpoWidth::from_um(w_um)?;
        let l = to_nm(l_um, "res_high_po L")?;
        if l < r::HPO_MIN_L {
            bail!("res_high_po L = {l_um} um is below 0.51 um (Magic reads 0.08 of each end as terminal and wants 0.35 of body left); lengthen the body");
        }
        Ok(PolyRes { width, l })
    }

    /// The resistor's poly (body plus both heads), relative to the draw
    /// origin, which is its lower-left corner. rpm, psdm and npc reach
    /// further (see `ResGeom::bbox`).
    pub fn footprint(&self) -> Rect {
        Rect::new(0, 0, self.width.nm(), self.l + 2 * r::HPO_HEAD)
    }

    /// Draw with the footprint's lower-left corner at `at`.
    pub fn draw(&self, cell: &mut Cell, at: Point) -> ResGeom {
        draw_body(self.width.nm(), self.l, cell, at)
    }
}

fn draw_body(w: i64, l: i64, cell: &mut Cell, at: Point) -> ResGeom {
    let h = r::HPO_HEAD;
    let top = l + 2 * h;
    let mut s = vec![];
    let poly = Rect::new(0, 0, w, top);
    let body = Rect::new(0, h, w, h + l);
    s.push((ly::POLY, poly));
    s.push((ly::POLY_RES, body));

    let slot_xs = cut_row(r::HPO_POLY_ENC_SLOT, w - r::HPO_POLY_ENC_SLOT, r::HPO_SLOT_W, r::HPO_SLOT_SPACE);
    let mut heads = [Rect::default(); 2];
    for (i, (slot_y0, term)) in [
        (h - r::HPO_SLOT_L, Rect::new(0, 0, w, h + r::HPO_TERM_INTO_BODY)),
        (h + l, Rect::new(0, h + l - r::HPO_TERM_INTO_BODY, w, top)),
    ]
    .into_iter()
    .enumerate()
    {
        // slots start at the marker edge; li1 and met1 cover Magic's terminal
        for &x in &slot_xs {
            s.push((ly::LICON, Rect::new(x, slot_y0, x + r::HPO_SLOT_W, slot_y0 + r::HPO_SLOT_L)));
        }
        s.push((ly::LI1, term));
        let mxs = cut_row(term.x0 + r::MET1_ENC_MCON, term.x1 - r::MET1_ENC_MCON, r::MCON, r::MCON_SPACE);
        let mys = cut_row(term.y0 + r::MET1_ENC_MCON_END, term.y1 - r::MET1_ENC_MCON_END, r::MCON, r::MCON_SPACE);
        for &x in &mxs {
            for &y in &mys {
                s.push((ly::MCON, Rect::new(x, y, x + r::MCON, y + r::MCON)));
            }
        }
        s.push((ly::MET1, term));
        heads[i] = term;
    }

    let implant = poly.grow(r::HPO_PSDM_ENC_POLY);
    s.push((ly::PSDM, implant));
    s.push((ly::NPC, poly.grow(r::HPO_NPC_ENC_POLY)));
    // rpm.1a: a narrow resistor's rpm is widened to 1.27, centred
    let rpm_dx = snap_up((r::RPM_MIN_W - w + 1).max(2 * r::RPM_ENC_POLY) / 2);
    let rpm = poly.grow_xy(rpm_dx, r::RPM_ENC_POLY);
    s.push((ly::RPM, rpm));

    let mut all = vec![];
    for (layer, rc) in s {
        let p = rc.shift(at.x, at.y);
        cell.add(layer, p);
        all.push(p);
    }
    let place = |rc: Rect| rc.shift(at.x, at.y);
    ResGeom {
        body: place(body),
        poly: place(poly),
        heads: heads.map(place),
        implant: place(implant),
        rpm: place(rpm),
        bbox: hull_of(&all).unwrap(),
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn drawn(w: HpoWidth, l_um: f64) -> (PolyRes, Cell, ResGeom) {
        let p = PolyRes::new(w.um(), l_um).unwrap();
        let mut c = Cell::new("t");
        let g = p.draw(&mut c, Point::new(1000, -2000));
        (p, c, g)
    }

    #[test]
    fn every_legal_width_keeps_its_rules() {
        for w in HpoWidth::ALL {
            let (p, c, g) = drawn(w, 10.0);
            assert!(c.shapes.iter().all(|(_, r)| r.on_grid()), "{w:?} off grid");
            assert_eq!(g.poly, p.footprint().shift(1000, -2000));
            // the marker is exactly w x L, with a full head past each end
            assert_eq!((g.body.width(), g.body.height()), (w.nm(), 10_000));
            assert_eq!(g.body.y0 - g.poly.y0, r::HPO_HEAD);
            assert_eq!(g.poly.y1 - g.body.y1, r::HPO_HEAD);
            assert_eq!(c.on(ly::POLY_RES).count(), 1);
            // slots: 0.19 x 2.0, starting at the marker edge, licon.8a inside
            // the poly, Magic's 0.52 apart, as many as fit
            let slots: Vec<Rect> = c.on(ly::LICON).copied().collect();
            let per_end = (w.nm() - 2 * r::HPO_POLY_ENC_SLOT + r::HPO_SLOT_SPACE) / (r::HPO_SLOT_W + r::HPO_SLOT_SPACE);
            assert_eq!(slots.len() as i64, 2 * per_end, "{w:?}");
            for sl in &slots {
                assert_eq!((sl.width(), sl.height()), (r::HPO_SLOT_W, r::HPO_SLOT_L));
                assert!(sl.y1 == g.body.y0 || sl.y0 == g.body.y1, "{w:?} slot {sl:?} not at the marker edge");
                assert!(g.poly.grow(-r::HPO_POLY_ENC_SLOT).contains(sl));
                assert!(!sl.overlaps(&g.body));
                // li1 and met1 over the slot with li.5 at its ends
                let head = g.heads.iter().find(|hd| hd.contains(sl)).expect("slot under a head");
                assert!(sl.y0 - head.y0 >= r::LI_ENC_LICON_END && head.y1 - sl.y1 >= r::LI_ENC_LICON_END);
            }
            for (k, a) in slots.iter().enumerate() {
                for b in &slots[k + 1..] {
                    assert!(a.gap(b) >= r::HPO_SLOT_SPACE, "{w:?} {a:?} {b:?}");
                }
            }
            // heads: Magic's terminal, 2.16 long, 0.08 into the body
            for hd in &g.heads {
                assert_eq!((hd.width(), hd.height()), (w.nm(), r::HPO_HEAD + r::HPO_TERM_INTO_BODY));
                assert!(c.on(ly::LI1).any(|li| li == hd));
            }
            assert!(g.heads[0].y1 < g.heads[1].y0);
            // mcons inside a head's met1 with m1.4 / m1.5, ct.2 apart
            let mcons: Vec<Rect> = c.on(ly::MCON).copied().collect();
            assert!(mcons.len() >= 2 * 6);
            for m in &mcons {
                let hd = g.heads.iter().find(|hd| hd.contains(m)).expect("mcon on a head");
                assert!(m.x0 - hd.x0 >= r::MET1_ENC_MCON && hd.x1 - m.x1 >= r::MET1_ENC_MCON);
                assert!(m.y0 - hd.y0 >= r::MET1_ENC_MCON_END && hd.y1 - m.y1 >= r::MET1_ENC_MCON_END);
            }
            for (k, a) in mcons.iter().enumerate() {
                for b in &mcons[k + 1..] {
                    assert!(a.gap(b) >= r::MCON_SPACE);
                }
            }
            // implants and rpm around the whole poly
            assert_eq!(g.implant, g.poly.grow(r::HPO_PSDM_ENC_POLY));
            assert!(g.implant.width() >= r::SDM_MIN_W);
            assert!(c.on(ly::NPC).any(|n| *n == g.poly.grow(r::HPO_NPC_ENC_POLY)));
            assert_eq!(g.rpm.cx(), g.poly.cx());
            assert_eq!(g.rpm.width(), (w.nm() + 2 * r::RPM_ENC_POLY).max(r::RPM_MIN_W));
            assert_eq!((g.rpm.y0, g.rpm.y1), (g.poly.y0 - r::RPM_ENC_POLY, g.poly.y1 + r::RPM_ENC_POLY));
            assert_eq!(g.bbox, g.rpm.hull(&g.implant));
        }
    }

    #[test]
    fn widths_map_to_the_kit_models() {
        assert_eq!(HpoWidth::from_um(0.69).unwrap().model(), "sky130_fd_pr__res_high_po_0p69");
        for w in HpoWidth::ALL {
            assert_eq!(HpoWidth::from_um(w.um()).unwrap(), w);
            assert!(w.model().starts_with("sky130_fd_pr__res_high_po_"));
        }
    }

    #[test]
    fn illegal_sizes_are_refused() {
        let e = PolyRes::new(0.70, 10.0).unwrap_err().to_string();
        assert!(e.contains("0.35, 0.69, 1.41, 2.85, 5.73"), "{e}");
        assert!(PolyRes::new(1.0, 10.0).is_err());
        assert!(PolyRes::new(0.69, 10.0025).unwrap_err().to_string().contains("grid"));
        assert!(PolyRes::new(0.69, 0.505).unwrap_err().to_string().contains("0.51 um"));
        assert_eq!(PolyRes::new(0.69, 0.51).unwrap().l, 510);
    }
}
