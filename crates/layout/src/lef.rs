//! LEF writer (via lef21): one MACRO whose SIZE is the cell's prBoundary,
//! its pins with direction and use, and obstructions on the metals drawn.

use crate::cell::{Cell, Direction, PinUse};
use crate::geom::Rect;
use anyhow::{anyhow, Result};
use kit::layers::{self as ly, GdsLayer};
use lef21::{
    LefDecimal, LefGeometry, LefLayerGeometries, LefLibrary, LefMacro, LefMacroClass, LefPin, LefPinDirection, LefPinUse,
    LefPoint, LefPort, LefShape,
};
use std::path::Path;

/// The LEF (tech-LEF) name of a metal drawing layer.
pub fn lef_layer_name(metal: GdsLayer) -> Option<&'static str> {
    match metal {
        m if m == ly::LI1 => Some("li1"),
        m if m == ly::MET1 => Some("met1"),
        m if m == ly::MET2 => Some("met2"),
        m if m == ly::MET3 => Some("met3"),
        m if m == ly::MET4 => Some("met4"),
        m if m == ly::MET5 => Some("met5"),
        _ => None,
    }
}

fn um(nm: i64) -> LefDecimal {
    LefDecimal::new(nm, 3)
}

fn rect_shape(r: &Rect, o: (i64, i64)) -> LefGeometry {
    LefGeometry::Shape(LefShape::Rect(
        LefPoint::new(um(r.x0 - o.0), um(r.y0 - o.1)),
        LefPoint::new(um(r.x1 - o.0), um(r.y1 - o.1)),
    ))
}

/// Whether the macro is a core-row cell or a free block.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum MacroClass {
    Core,
    Block,
}

pub fn to_lef(cell: &Cell, class: MacroClass) -> Result<LefLibrary> {
    let b = cell.boundary.ok_or_else(|| {
        anyhow!("cell {} has no prBoundary; set Cell::boundary before writing LEF (it gives SIZE)", cell.name)
    })?;
    let o = (b.x0, b.y0);
    let mut m = LefMacro::new(cell.name.clone());
    m.class = Some(match class {
        MacroClass::Core => LefMacroClass::Core { tp: None },
        MacroClass::Block => LefMacroClass::Block { tp: None },
    });
    m.origin = Some(LefPoint::new(um(0), um(0)));
    m.size = Some((um(b.width()), um(b.height())));
    m.foreign = Some(lef21::LefForeign { cell_name: cell.name.clone(), pt: None, orient: lef21::Unsupported });
    // one LEF pin per name, with every rectangle of that name as a port shape
    let mut names: Vec<&str> = vec![];
    for p in &cell.pins {
        if !names.contains(&p.name.as_str()) {
            names.push(&p.name);
        }
    }
    for n in names {
        let ps: Vec<_> = cell.pins.iter().filter(|p| p.name == n).collect();
        let first = ps[0];
        let mut layers: Vec<LefLayerGeometries> = vec![];
        for p in &ps {
            let lname = lef_layer_name(p.metal)
                .ok_or_else(|| anyhow!("pin {} is on a layer with no LEF name; use li1..met5", p.name))?;
            let g = rect_shape(&p.rect, o);
            match layers.iter_mut().find(|l| l.layer_name == lname) {
                Some(l) => l.geometries.push(g),
                None => layers.push(LefLayerGeometries {
                    layer_name: lname.into(),
                    geometries: vec![g],
                    ..Default::default()
                }),
            }
        }
        let mut pin = LefPin { name: n.into(), ports: vec![LefPort { class: None, layers }], ..Default::default() };
        pin.direction = Some(match first.direction {
            Direction::Input => LefPinDirection::Input,
            Direction::Output => LefPinDirection::Output { tristate: false },
            Direction::Inout => LefPinDirection::Inout,
        });
        pin.use_ = Some(match first.use_ {
            PinUse::Signal => LefPinUse::Signal,
            PinUse::Analog => LefPinUse::Analog,
            PinUse::Power => LefPinUse::Power,
            PinUse::Ground => LefPinUse::Ground,
        });
        m.pins.push(pin);
    }
    // obstruct every metal drawn, over the hull of its shapes
    for metal in [ly::LI1, ly::MET1, ly::MET2, ly::MET3, ly::MET4, ly::MET5] {
        if let Some(h) = cell.bbox_on(&[metal]) {
            m.obs.push(LefLayerGeometries {
                layer_name: lef_layer_name(metal).unwrap().into(),
                geometries: vec![rect_shape(&h, o)],
                ..Default::default()
            });
        }
    }
    let mut lib = LefLibrary::new();
    lib.version = Some(LefDecimal::new(58, 1));
    lib.macros.push(m);
    Ok(lib)
}

/// The LEF text. lef21 writes `MACRO name ;`, which the LEF grammar (and
/// Magic's reader) does not accept; the semicolon is dropped here.
pub fn lef_text(cell: &Cell, class: MacroClass) -> Result<String> {
    let t = to_lef(cell, class)?.to_string().map_err(|e| anyhow!("formatting LEF of {}: {e:?}", cell.name))?;
    Ok(t
        .lines()
        .map(|l| match l.trim_end().strip_prefix("MACRO ").and_then(|r| r.strip_suffix(';')) {
            Some(name) => format!("MACRO {}", name.trim()),
            None => l.to_string(),
        })
        .collect::<Vec<_>>()
        .join("\n")
        + "\n")
}

pub fn write_lef(cell: &Cell, class: MacroClass, path: &Path) -> Result<()> {
    std::fs::write(path, lef_text(cell, class)?).map_err(|e| anyhow!("writing {}: {e}", path.display()))
}
