//! Device sizes as a designer writes them down: a MOSFET as fingers of one
//! width, a MIM capacitor as its capm rectangle, a poly resistor as one of
//! the kit's fixed widths and a length.

use serde::Serialize;

/// One MOSFET as the layout draws it: `fingers` gates of `w_um` each.
#[derive(Debug, Clone, Copy, PartialEq, Serialize)]
pub struct MosSize {
    pub w_um: f64,
    pub l_um: f64,
    pub fingers: u32,
}

impl MosSize {
    pub fn total_w(&self) -> f64 {
        self.w_um * self.fingers as f64
    }
    /// gate area W*L, um^2
    pub fn area(&self) -> f64 {
        self.total_w() * self.l_um
    }
    pub fn w_over_l(&self) -> f64 {
        self.total_w() / self.l_um
    }
    /// The schematic instance of a kit MOSFET of this size, nets [d, g, s, b].
    pub fn element(&self, name: &str, model: &'static str, [d, g, s, b]: [&str; 4]) -> netlist::Element {
        netlist::Element::Mos(netlist::MosInst {
            name: name.into(),
            model,
            d: d.into(),
            g: g.into(),
            s: s.into(),
            b: b.into(),
            w_um: self.w_um,
            l_um: self.l_um,
            fingers: self.fingers,
        })
    }
}

/// Snap a length in um to the 5 nm grid.
pub fn on_grid(um: f64) -> f64 {
    (um * 200.0).round() / 200.0
}

/// A sky130_fd_pr__cap_mim_m3_1 of W x L um (capm).
#[derive(Debug, Clone, Copy, PartialEq, Serialize)]
pub struct MimSize {
    pub w_um: f64,
    pub l_um: f64,
}

impl MimSize {
    pub fn farads(&self) -> f64 {
        kit::models::mim_farads(self.w_um, self.l_um)
    }
    /// The square MIM capacitor of (nearly) this capacitance, on the grid.
    pub fn of_farads(c: f64) -> MimSize {
        // C = 2 fF/um^2 (s + 0.15)^2
        let s = on_grid((c / 2.0e-15).sqrt() - 0.15);
        MimSize { w_um: s, l_um: s }
    }
}

/// A sky130_fd_pr__res_high_po_<w> of one of the kit's fixed widths.
#[derive(Debug, Clone, Copy, PartialEq, Serialize)]
pub struct ResSize {
    pub w_um: f64,
    pub l_um: f64,
}

impl ResSize {
    pub fn ohms(&self) -> f64 {
        kit::models::res_high_po_ohms(self.w_um, self.l_um)
    }
    /// The resistor of this width nearest `ohms`, its length on the grid.
    pub fn of_ohms(w_um: f64, ohms: f64) -> ResSize {
        let l = kit::models::res_high_po_length(w_um, ohms);
        ResSize { w_um, l_um: on_grid(l) }
    }
}

/// `units` equal MIM capacitors in parallel, drawn as an interleaved
/// array (a matched pair's one side).
#[derive(Debug, Clone, Copy, PartialEq, Serialize)]
pub struct MimArray {
    pub unit: MimSize,
    pub units: u32,
}

impl MimArray {
    pub fn farads(&self) -> f64 {
        self.unit.farads() * self.units as f64
    }
    /// `units` square units adding up to (nearly) `c`.
    pub fn of_farads(c: f64, units: u32) -> MimArray {
        MimArray { unit: MimSize::of_farads(c / units as f64), units }
    }
}

/// `units` equal res_high_po units in series (each unit its own heads), as
/// an interleaved row draws them.
#[derive(Debug, Clone, Copy, PartialEq, Serialize)]
pub struct ResChain {
    pub unit: ResSize,
    pub units: u32,
}

impl ResChain {
    pub fn ohms(&self) -> f64 {
        self.unit.ohms() * self.units as f64
    }
    /// `units` units of width `w_um` adding up to (nearly) `ohms`.
    pub fn of_ohms(w_um: f64, ohms: f64, units: u32) -> ResChain {
        ResChain { unit: ResSize::of_ohms(w_um, ohms / units as f64), units }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn passives_round_trip() {
        let c = MimSize::of_farads(1.67e-12);
        assert!((c.farads() / 1.67e-12 - 1.0).abs() < 0.002, "{c:?}");
        assert_eq!(MimSize { w_um: 10.0, l_um: 10.0 }.farads(), 2.0e-15 * 10.15 * 10.15);
        let r = ResSize::of_ohms(1.41, 1080.0);
        assert!((r.ohms() / 1080.0 - 1.0).abs() < 0.01, "{r:?} {}", r.ohms());
        assert_eq!(on_grid(3.4987), 3.5);
        let a = MimArray::of_farads(1.67e-12, 2);
        assert!((a.farads() / 1.67e-12 - 1.0).abs() < 0.002 && a.units == 2, "{a:?}");
        let ch = ResChain::of_ohms(0.35, 94e3, 8);
        assert!((ch.ohms() / 94e3 - 1.0).abs() < 0.01, "{ch:?} {}", ch.ohms());
        assert!((ch.unit.ohms() * 8.0 - ch.ohms()).abs() < 1e-9);
    }
}
