//! `MimCap`: a sky130_fd_pr__cap_mim_m3_1 unit drawn from its capm size.
//!
//! Magic extracts the device where capm lies on met3: the met3 under capm is
//! the bottom plate (second terminal), and via3 inside capm lands on the
//! capm top plate, which met4 carries out (first terminal). W is capm's x
//! extent, L its y extent.
//!
//! Every unit, dummy or not, has the same met3 plate: capm grown by
//! `PLATE_ENC`, wide enough that a dummy's tie via3 (outside capm, capm.5)
//! and its met4 cover fit on it. Units of one array then differ only in
//! what lies inside their footprints.
//!
//! Routing (measured in both decks): met3 that runs on unbroken from a plate
//! (a stub, even flush with its corner) passes; any other met3, same net or
//! not, that faces a capm across a gap keeps `CAPM_MET3_SPACE` from it
//! (Magic's capm.11 cannot tell nets apart). Met4 may cross a neighbour's
//! plate outside its capm, `MET4_WIDE_SPACE` from its top plate.

use super::mos::to_nm;
use crate::cell::Cell;
use crate::geom::{cut_row, hull_of, Point, Rect};
use anyhow::{bail, Result};
use kit::layers as ly;
use kit::rules as r;

/// Met3 plate beyond capm on every side: capm.5, a via3 and m4.3 past it.
pub const PLATE_ENC: i64 = r::CAPM_VIA3_SPACE + r::VIA3 + r::MET4_ENC_VIA3;
/// The met4 top plate stops this far inside capm (kit::rules::MIM_TOP_INSET).
pub const TOP_INSET: i64 = r::MIM_TOP_INSET;

/// Smallest capm-to-capm gap between units with separate plates: Magic's
/// capm.11 from the neighbour's plate binds (KLayout's capm.2b alone would
/// allow capm.3 + 1.2 + capm.3 = 1.48).
pub const UNIT_GAP: i64 = PLATE_ENC + r::CAPM_MET3_SPACE;


/// A MIM unit of capm `w` (x) by `l` (y), nanometres on the 5 nm grid.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct MimCap {
    pub w: i64,
    pub l: i64,
}

/// What `MimCap::draw` drew, for routing: the top plate is reached on met4,
/// the bottom plate on met3.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct MimGeom {
    pub capm: Rect,
    /// the met3 bottom plate (= the footprint, placed)
    pub bot: Rect,
    /// the met4 top plate over capm
    pub top: Rect,
    pub bbox: Rect,
}

impl MimCap {
    /// Sizes in micrometres as the schematic gives them (W, L).
    pub fn new(w_um: f64, l_um: f64) -> Result<MimCap> {
        let w = to_nm(w_um, "MIM W")?;
        let l = to_nm(l_um, "MIM L")?;
        for (v, um, what) in [(w, w_um, "W"), (l, l_um, "L")] {
            if v < r::CAPM_MIN_W {
                bail!("MIM {what} = {um} um is below capm.1 (1.0 um); draw at least 1 um, or use fewer, larger units");
            }
        }
        Ok(MimCap { w, l })
    }

    /// Nominal capacitance (kit model: 2.0 fF/um^2 over (W+0.15)(L+0.15)).
    pub fn farads(&self) -> f64 {
        kit::models::mim_farads(self.w as f64 / 1000.0, self.l as f64 / 1000.0)
    }

    /// What Magic's C-only extraction adds between the plates beyond the
    /// device (`draw` units; about 4.5 % of a 10x10): subtract it, or expect
    /// it, when comparing extracted against schematic capacitance.
    pub fn magic_pex_excess_farads(&self) -> f64 {
        kit::models::magic_mim_excess_farads(self.w as f64 / 1000.0, self.l as f64 / 1000.0)
    }

    /// The met3 bottom plate relative to the draw origin (its lower-left).
    pub fn footprint(&self) -> Rect {
        Rect::new(0, 0, self.w + 2 * PLATE_ENC, self.l + 2 * PLATE_ENC)
    }

    /// A unit with the footprint's lower-left at `at`: capm, met3 plate, a
    /// via3 array inside capm and the met4 top plate over it.
    pub fn draw(&self, cell: &mut Cell, at: Point) -> MimGeom {
        let bot = cell.add(ly::MET3, self.footprint().shift(at.x, at.y));
        let capm = cell.add(ly::CAPM, bot.grow(-PLATE_ENC));
        let top = cell.add(ly::MET4, capm.grow(-TOP_INSET));
        via3_array(cell, top.grow(-r::MET4_ENC_VIA3));
        MimGeom { capm, bot, top, bbox: bot }
    }

    /// A dummy unit with its top plate tied to its own bottom plate: the
    /// unit of `draw`, plus a via3 column on the plate right of capm
    /// (capm.5 away) under a met4 bridge from the top plate. Same footprint.
    pub fn draw_shorted(&self, cell: &mut Cell, at: Point) -> MimGeom {
        let g = self.draw(cell, at);
        let x0 = g.capm.x1 + r::CAPM_VIA3_SPACE;
        via3_array(cell, Rect::new(x0, g.top.y0 + r::MET4_ENC_VIA3, x0 + r::VIA3, g.top.y1 - r::MET4_ENC_VIA3));
        let bridge = cell.add(ly::MET4, Rect::new(g.top.x1 - r::MET4_W, g.top.y0, x0 + r::VIA3 + r::MET4_ENC_VIA3, g.top.y1));
        MimGeom { bbox: hull_of(&[g.bot, bridge]).unwrap(), ..g }
    }
}

/// As many via3 as fit in `area` at via3.2 spacing, centred.
fn via3_array(cell: &mut Cell, area: Rect) {
    for x in cut_row(area.x0, area.x1, r::VIA3, r::VIA3_SPACE) {
        for y in cut_row(area.y0, area.y1, r::VIA3, r::VIA3_SPACE) {
            cell.add(ly::VIA3, Rect::new(x, y, x + r::VIA3, y + r::VIA3));
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn drawn(m: &MimCap, shorted: bool) -> (Cell, MimGeom) {
        let mut c = Cell::new("t");
        let at = Point::new(-1_005, 2_340);
        let g = if shorted { m.draw_shorted(&mut c, at) } else { m.draw(&mut c, at) };
        (c, g)
    }

    fn sizes() -> Vec<MimCap> {
        [(1.0, 1.0), (1.0, 7.3), (5.0, 5.0), (5.055, 4.995), (10.0, 10.0), (23.4, 2.05)]
            .iter()
            .map(|&(w, l)| MimCap::new(w, l).unwrap())
            .collect()
    }

    #[test]
    fn capm_is_w_by_l_inside_the_footprint() {
        for m in sizes() {
            for shorted in [false, true] {
                let (c, g) = drawn(&m, shorted);
                assert_eq!((g.capm.width(), g.capm.height()), (m.w, m.l));
                assert_eq!(g.bot, m.footprint().shift(-1_005, 2_340));
                assert_eq!(g.bbox, g.bot, "everything stays on the footprint");
                assert_eq!(c.bbox().unwrap(), g.bot);
                assert!(c.shapes.iter().all(|(_, r)| r.on_grid()), "off grid at {m:?}");
                assert_eq!(c.on(ly::CAPM).count(), 1);
                assert_eq!(c.on(ly::MET3).count(), 1);
            }
        }
    }

    #[test]
    fn rule_distances_hold() {
        for m in sizes() {
            for shorted in [false, true] {
                let (c, g) = drawn(&m, shorted);
                // capm.3: met3 around capm
                assert!(g.bot.grow(-r::MET3_ENC_CAPM).contains(&g.capm));
                let vias: Vec<Rect> = c.on(ly::VIA3).copied().collect();
                let met4: Vec<Rect> = c.on(ly::MET4).copied().collect();
                let inside = vias.iter().filter(|v| g.capm.contains(v)).count();
                assert!(inside >= 4, "{m:?}: {inside} top-plate vias");
                for v in &vias {
                    assert_eq!((v.width(), v.height()), (r::VIA3, r::VIA3));
                    if g.capm.overlaps(v) {
                        // capm.4, and the top plate's m4.3
                        assert!(g.capm.grow(-r::CAPM_ENC_VIA3).contains(v), "{v:?}");
                        assert!(g.top.grow(-r::MET4_ENC_VIA3).contains(v), "{v:?}");
                    } else {
                        // capm.5, via3.4 and m4.3 on the bridge
                        assert!(shorted);
                        assert!(v.gap(&g.capm) >= r::CAPM_VIA3_SPACE, "{v:?}");
                        assert!(g.bot.grow(-r::MET3_ENC_VIA3).contains(v), "{v:?}");
                        assert!(met4.iter().any(|m| m.grow(-r::MET4_ENC_VIA3).contains(v)), "{v:?}");
                    }
                }
                for (k, a) in vias.iter().enumerate() {
                    for b in &vias[k + 1..] {
                        assert!(a.gap(b) >= r::VIA3_SPACE, "{a:?} {b:?}");
                    }
                }
                assert_eq!(vias.len() > inside, shorted, "tie vias only on the dummy");
                assert!(met4.iter().all(|m| m.width() >= r::MET4_W && m.height() >= r::MET4_W));
            }
        }
    }

    #[test]
    fn sizes_are_checked() {
        let m = MimCap::new(5.0, 10.0).unwrap();
        assert_eq!((m.w, m.l), (5_000, 10_000));
        assert!((m.farads() - 2.0e-15 * 5.15 * 10.15).abs() < 1e-20);
        assert_eq!(m.footprint(), Rect::new(0, 0, 5_810, 10_810));
        // Magic's extra plate-to-plate C, measured: 2.56778 fF (5x5), 9.35346 fF (10x10)
        for (um, fff) in [(5.0, 2.56778), (10.0, 9.35346), (1.0, 0.16432)] {
            let got = MimCap::new(um, um).unwrap().magic_pex_excess_farads() * 1e15;
            assert!((got - fff).abs() < 1e-3, "{um}: {got} fF");
        }
        let e = MimCap::new(0.995, 2.0).unwrap_err().to_string();
        assert!(e.contains("capm.1") && e.contains("W"), "{e}");
        let e = MimCap::new(2.0, 0.5).unwrap_err().to_string();
        assert!(e.contains("capm.1") && e.contains("L"), "{e}");
        let e = MimCap::new(2.0, 3.0001).unwrap_err().to_string();
        assert!(e.contains("grid"), "{e}");
    }
}
