//! `Mos`: a multi-finger nfet_01v8 / pfet_01v8 drawn from its sizes.
//!
//! Gates run vertically; finger i's channel is `w` tall and `l` wide. Every
//! source/drain strip gets a licon column, an li1 strip, mcons and a met1
//! strap; strips alternate S D S D ... from the left, so even strips are
//! sources. All gates join in a poly bar on one side (`GateSide`) carrying a
//! poly licon over every gate, NPC around those licons and an li1 bar; the
//! caller puts the gate's mcon pad where the routing wants it
//! (`MosGeom::gate_pad`).

use crate::cell::{Cell, MET1_STRAP_W};
use crate::geom::{cut_row, hull_of, Point, Rect};
use anyhow::{bail, Result};
use kit::layers as ly;
use kit::rules::{self as r, snap_down};

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum MosType {
    /// sky130_fd_pr__nfet_01v8
    Nfet,
    /// sky130_fd_pr__pfet_01v8
    Pfet,
}

impl MosType {
    pub fn model(&self) -> &'static str {
        match self {
            MosType::Nfet => kit::models::NFET,
            MosType::Pfet => kit::models::PFET,
        }
    }
}

/// Which side of the diffusion the gate bar and its contacts go.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum GateSide {
    Top,
    Bottom,
}

/// A transistor as a designer sizes it: `fingers` gates of width `w` and
/// length `l` (nanometres, on the 5 nm grid).
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct Mos {
    pub kind: MosType,
    pub w: i64,
    pub l: i64,
    pub fingers: u32,
    pub gate_side: GateSide,
}

/// Diffusion length from the outer gate edge to the diffusion end:
/// licon.11 + licon + licon.5c.
pub const SD_END: i64 = r::LICON_GATE_SPACE + r::LICON + r::DIFF_ENC_LICON_END;
/// Diffusion length between two gates: licon.11 + licon + licon.11.
pub const SD_MID: i64 = 2 * r::LICON_GATE_SPACE + r::LICON;
/// Distance from the diffusion edge to the poly bar on the gate side. It
/// holds licon.14 / licon.9+psd.5a for the poly licons, and keeps the gate's
/// met1 pad 0.14 above the met1 strap ends (which stop at most 0.08 past the
/// diffusion).
pub const GATE_BAR_OFFSET: i64 = 250;
/// Poly bar height: licon plus licon.8 on both sides.
pub const GATE_BAR_H: i64 = r::LICON + 2 * r::POLY_ENC_LICON;
/// Height of the met1 pad `Cell::mcon` draws.
const MCON_PAD_H: i64 = 330;

/// What `Mos::draw` drew, for routing.
#[derive(Debug, Clone, PartialEq)]
pub struct MosGeom {
    pub kind: MosType,
    pub diff: Rect,
    /// poly over the channel, one per finger, left to right
    pub gates: Vec<Rect>,
    /// met1 straps over the S/D strips, left to right; even = source
    pub sd: Vec<Rect>,
    pub gate_poly: Rect,
    pub gate_li: Rect,
    /// centre y of the gate's li bar (where `gate_pad` puts mcons)
    pub gate_pad_y: i64,
    pub implant: Rect,
    pub bbox: Rect,
}

impl MosGeom {
    pub fn sources(&self) -> impl Iterator<Item = &Rect> {
        self.sd.iter().step_by(2)
    }
    pub fn drains(&self) -> impl Iterator<Item = &Rect> {
        self.sd.iter().skip(1).step_by(2)
    }
    /// x of the S/D strap nearest the middle: a gate pad above a strap keeps
    /// its 0.14 met1 spacing to the straps on both sides for any length.
    pub fn centre_strap_x(&self) -> i64 {
        self.sd[self.gates.len() / 2].cx()
    }
    /// Draw the gate's mcon and met1 pad on the li bar at `x`; returns the pad.
    pub fn gate_pad(&self, cell: &mut Cell, x: i64) -> Rect {
        assert!(
            x - r::MCON / 2 >= self.gate_li.x0 && x + r::MCON / 2 <= self.gate_li.x1,
            "gate pad at x={x} is off the li bar {:?}",
            self.gate_li
        );
        cell.mcon(Point::new(x, self.gate_pad_y))
    }
    /// Where the gate pad sits (same rect `gate_pad` returns) without drawing.
    pub fn gate_pad_rect(&self, x: i64) -> Rect {
        Rect::centred(Point::new(x, self.gate_pad_y), MET1_STRAP_W, MCON_PAD_H)
    }
}

impl Mos {
    /// Sizes in micrometres as the schematic gives them; errors say which
    /// value breaks which rule.
    pub fn new(kind: MosType, w_um: f64, l_um: f64, fingers: u32, gate_side: GateSide) -> Result<Mos> {
        let w = to_nm(w_um, "w")?;
        let l = to_nm(l_um, "l")?;
        if w < r::NFET_MIN_W {
            bail!("finger width {w_um} um is below difftap.2 (0.42 um); widen the finger or use fewer fingers");
        }
        if l < r::POLY_MIN_W {
            bail!("gate length {l_um} um is below poly.1a (0.15 um)");
        }
        if fingers == 0 {
            bail!("a transistor needs at least one finger");
        }
        Ok(Mos { kind, w, l, fingers, gate_side })
    }

    pub fn nfet_01v8(w_um: f64, l_um: f64, fingers: u32) -> Result<Mos> {
        Mos::new(MosType::Nfet, w_um, l_um, fingers, GateSide::Top)
    }

    pub fn pfet_01v8(w_um: f64, l_um: f64, fingers: u32) -> Result<Mos> {
        Mos::new(MosType::Pfet, w_um, l_um, fingers, GateSide::Top)
    }

    pub fn with_gate(mut self, side: GateSide) -> Mos {
        self.gate_side = side;
        self
    }

    /// Centre-to-centre pitch of the S/D strips.
    pub fn pitch(&self) -> i64 {
        self.l + SD_MID
    }

    /// Diffusion width (x).
    pub fn diff_len(&self) -> i64 {
        let nf = self.fingers as i64;
        2 * SD_END + nf * self.l + (nf - 1) * SD_MID
    }

    /// Draw with the diffusion's lower-left corner at `at`.
    pub fn draw(&self, cell: &mut Cell, at: Point) -> MosGeom {
        let (w, l, nf) = (self.w, self.l, self.fingers as usize);
        let mut s: Vec<(kit::layers::GdsLayer, Rect)> = vec![];
        let diff = Rect::new(0, 0, self.diff_len(), w);
        s.push((ly::DIFF, diff));

        // S/D strips: licon column, li1 strip, mcons, met1 strap
        let licon_ys = cut_row(r::DIFF_ENC_LICON_END, w - r::DIFF_ENC_LICON_END, r::LICON, r::LICON_SPACE);
        let mut sd = vec![];
        let mut strip_top = 0;
        for j in 0..=nf {
            let cx = SD_END - r::LICON_GATE_SPACE - r::LICON / 2 + j as i64 * self.pitch();
            for &y in &licon_ys {
                s.push((ly::LICON, Rect::new(cx - r::LICON / 2, y, cx + r::LICON / 2, y + r::LICON)));
            }
            let li = Rect::new(
                cx - r::LI_W / 2,
                licon_ys[0] - r::LI_ENC_LICON_END,
                cx + r::LI_W / 2,
                licon_ys[licon_ys.len() - 1] + r::LICON + r::LI_ENC_LICON_END,
            );
            s.push((ly::LI1, li));
            let mys = cut_row(li.y0, li.y1, r::MCON, r::MCON_SPACE);
            for &y in &mys {
                s.push((ly::MCON, Rect::new(cx - r::MCON / 2, y, cx + r::MCON / 2, y + r::MCON)));
            }
            let m1 = Rect::new(
                cx - MET1_STRAP_W / 2,
                mys[0] - r::MET1_ENC_MCON_END,
                cx + MET1_STRAP_W / 2,
                mys[mys.len() - 1] + r::MCON + r::MET1_ENC_MCON_END,
            );
            strip_top = strip_top.max(m1.y1);
            s.push((ly::MET1, m1));
            sd.push(m1);
        }
        debug_assert!(strip_top + r::MET1_SPACE <= w + GATE_BAR_OFFSET + r::POLY_ENC_LICON + r::LICON / 2 - MCON_PAD_H / 2);

        // gates and the poly bar
        let bar_y0 = w + GATE_BAR_OFFSET;
        let bar_y1 = bar_y0 + GATE_BAR_H;
        let mut gates = vec![];
        let mut plicons = vec![];
        for i in 0..nf {
            let x0 = SD_END + i as i64 * self.pitch();
            let g = Rect::new(x0, 0, x0 + l, w);
            gates.push(g);
            s.push((ly::POLY, Rect::new(x0, -r::POLY_ENDCAP, x0 + l, bar_y1)));
            let cx = snap_down(x0 + l / 2);
            let c = Rect::new(cx - r::LICON / 2, bar_y0 + r::POLY_ENC_LICON, cx + r::LICON / 2, bar_y0 + r::POLY_ENC_LICON + r::LICON);
            s.push((ly::LICON, c));
            plicons.push(c);
        }
        let ph = hull_of(&plicons).unwrap();
        let gate_poly = Rect::new(
            gates[0].x0.min(ph.x0 - r::POLY_ENC_LICON_END),
            bar_y0,
            gates[nf - 1].x1.max(ph.x1 + r::POLY_ENC_LICON_END),
            bar_y1,
        );
        s.push((ly::POLY, gate_poly));
        s.push((ly::NPC, ph.grow(r::NPC_ENC_POLY_LICON)));
        // the li bar also spans every strap's x so a pad can sit above any strap
        let gate_li = Rect::new(
            (ph.x0 - r::LI_ENC_LICON_END).min(sd[0].cx() - r::LICON / 2),
            ph.y0,
            (ph.x1 + r::LI_ENC_LICON_END).max(sd[nf].cx() + r::LICON / 2),
            ph.y1,
        );
        s.push((ly::LI1, gate_li));
        let gate_pad_y = gate_li.cy();

        // implant and, for a pfet, its own nwell (merges with a ring's)
        let implant = diff.grow(r::SDM_ENC_DIFF);
        match self.kind {
            MosType::Nfet => s.push((ly::NSDM, implant)),
            MosType::Pfet => {
                s.push((ly::PSDM, implant));
                s.push((ly::NWELL, diff.grow(r::NWELL_ENC_PDIFF)));
            }
        }

        // place: mirror for a bottom gate, then move to `at`
        let place = |rc: Rect| -> Rect {
            let rc = if self.gate_side == GateSide::Bottom { rc.mirror_y(w) } else { rc };
            rc.shift(at.x, at.y)
        };
        let mut all = vec![];
        for (layer, rc) in s {
            let p = place(rc);
            cell.add(layer, p);
            all.push(p);
        }
        let pad_y = if self.gate_side == GateSide::Bottom { w - gate_pad_y } else { gate_pad_y } + at.y;
        MosGeom {
            kind: self.kind,
            diff: place(diff),
            gates: gates.into_iter().map(place).collect(),
            sd: sd.into_iter().map(place).collect(),
            gate_poly: place(gate_poly),
            gate_li: place(gate_li),
            gate_pad_y: pad_y,
            implant: place(implant),
            bbox: hull_of(&all).unwrap(),
        }
    }
}

/// Micrometres to nanometres, refusing values off the 5 nm grid.
pub fn to_nm(um: f64, what: &str) -> Result<i64> {
    let nm = (um * 1000.0).round() as i64;
    if ((um * 1000.0) - nm as f64).abs() > 1e-6 || nm % r::GRID != 0 {
        bail!("{what} = {um} um is not on the 5 nm grid; round it to a multiple of 0.005 um");
    }
    Ok(nm)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn n_fingers_draw_n_gates_and_n_plus_one_straps() {
        for nf in 1..=5u32 {
            let m = Mos::nfet_01v8(2.0, 0.5, nf).unwrap();
            let mut c = Cell::new("t");
            let g = m.draw(&mut c, Point::new(0, 0));
            assert_eq!(g.gates.len(), nf as usize);
            assert_eq!(g.sd.len(), nf as usize + 1);
            // every gate is w tall and l long, over the diffusion
            for gt in &g.gates {
                assert_eq!((gt.width(), gt.height()), (500, 2000));
                assert!(g.diff.contains(gt));
            }
            assert!(c.shapes.iter().all(|(_, r)| r.on_grid()), "off-grid shape with nf={nf}");
        }
    }

    #[test]
    fn rule_distances_hold() {
        for (kind, l) in [(MosType::Nfet, 0.15), (MosType::Pfet, 1.0)] {
            let m = Mos::new(kind, 0.42, l, 3, GateSide::Top).unwrap();
            let mut c = Cell::new("t");
            let g = m.draw(&mut c, Point::new(0, 0));
            // straps keep met1 spacing to each other and to a pad above any strap
            for p in g.sd.windows(2) {
                assert!(p[0].gap(&p[1]) >= r::MET1_SPACE);
            }
            let pad = g.gate_pad_rect(g.centre_strap_x());
            for s in &g.sd {
                assert!(s.gap(&pad) >= r::MET1_SPACE, "{s:?} {pad:?}");
            }
            // poly licons keep licon.14 / licon.9 from the diffusion
            let need = if kind == MosType::Pfet { r::POLY_LICON_PDIFF_SPACE } else { r::POLY_LICON_DIFF_SPACE };
            for lc in c.on(ly::LICON).filter(|lc| lc.y0 > g.diff.y1) {
                assert!(lc.y0 - g.diff.y1 >= need);
            }
            // implant encloses the diffusion by 0.125
            assert_eq!(g.implant, g.diff.grow(r::SDM_ENC_DIFF));
        }
    }

    #[test]
    fn bottom_gate_mirrors() {
        let m = Mos::nfet_01v8(1.0, 0.5, 2).unwrap().with_gate(GateSide::Bottom);
        let mut c = Cell::new("t");
        let g = m.draw(&mut c, Point::new(100, 1000));
        assert!(g.gate_poly.y1 < g.diff.y0);
        assert!(g.gate_pad_y < g.diff.y0);
        assert_eq!(g.diff, Rect::new(100, 1000, 100 + m.diff_len(), 2000));
    }

    #[test]
    fn off_grid_and_narrow_sizes_are_refused() {
        assert!(Mos::nfet_01v8(1.0005, 0.5, 1).is_err());
        assert!(Mos::nfet_01v8(0.3, 0.5, 1).unwrap_err().to_string().contains("difftap.2"));
    }
}
