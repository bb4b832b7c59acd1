//! GDS writer (via gds21): one flat top cell, 1 nm database unit, 1 um user
//! unit. A pin is written as its metal on the drawing and pin purposes, and
//! its name as text on both the pin purpose (Magic makes a port of it) and
//! the label purpose (KLayout's LVS deck reads only that).

use crate::cell::Cell;
use crate::geom::{Point, Rect};
use anyhow::{anyhow, Context, Result};
use gds21::{GdsBoundary, GdsElement, GdsLibrary, GdsPoint, GdsStruct, GdsTextElem, GdsUnits};
use kit::layers::{self as ly, GdsLayer};
use std::path::Path;

fn xy(v: i64) -> Result<i32> {
    i32::try_from(v).map_err(|_| anyhow!("coordinate {v} nm does not fit GDS's 32-bit range; the cell is too large"))
}

fn boundary(layer: GdsLayer, r: &Rect) -> Result<GdsElement> {
    let pts = [(r.x0, r.y0), (r.x1, r.y0), (r.x1, r.y1), (r.x0, r.y1), (r.x0, r.y0)];
    let xy = pts.iter().map(|&(x, y)| Ok(GdsPoint::new(xy(x)?, xy(y)?))).collect::<Result<Vec<_>>>()?;
    Ok(GdsElement::GdsBoundary(GdsBoundary {
        layer: layer.layer,
        datatype: layer.datatype,
        xy,
        ..Default::default()
    }))
}

fn text(s: &str, layer: GdsLayer, at: Point) -> Result<GdsElement> {
    Ok(GdsElement::GdsTextElem(GdsTextElem {
        string: s.to_string(),
        layer: layer.layer,
        texttype: layer.datatype,
        xy: GdsPoint::new(xy(at.x)?, xy(at.y)?),
        ..Default::default()
    }))
}

/// The gds21 library holding `cell` as its only structure.
pub fn to_library(cell: &Cell) -> Result<GdsLibrary> {
    for (l, r) in &cell.shapes {
        if !r.on_grid() || r.width() <= 0 || r.height() <= 0 {
            return Err(anyhow!(
                "cell {}: shape {:?} on {}/{} is empty or off the {} nm grid; fix the generator that drew it",
                cell.name, r, l.layer, l.datatype, kit::rules::GRID
            ));
        }
    }
    let mut s = GdsStruct::new(cell.name.clone());
    for (l, r) in &cell.shapes {
        s.elems.push(boundary(*l, r)?);
    }
    for p in &cell.pins {
        let (pin, lbl) = ly::pin_purposes(p.metal).ok_or_else(|| {
            anyhow!("pin {} is on layer {}/{}, which has no pin purpose; put pins on li1, met1, met2, met3 or met4", p.name, p.metal.layer, p.metal.datatype)
        })?;
        s.elems.push(boundary(pin, &p.rect)?);
        s.elems.push(text(&p.name, pin, p.rect.centre())?);
        s.elems.push(text(&p.name, lbl, p.rect.centre())?);
    }
    for l in &cell.labels {
        let (_, lbl) = ly::pin_purposes(l.metal)
            .ok_or_else(|| anyhow!("label {} is on a layer with no label purpose", l.text))?;
        s.elems.push(text(&l.text, lbl, l.at)?);
    }
    if let Some(b) = &cell.boundary {
        s.elems.push(boundary(ly::BOUNDARY, b)?);
    }
    let mut lib = GdsLibrary::new(cell.name.clone());
    lib.units = GdsUnits::new(1e-3, 1e-9);
    lib.structs.push(s);
    Ok(lib)
}

pub fn write_gds(cell: &Cell, path: &Path) -> Result<()> {
    let lib = to_library(cell)?;
    lib.save(path).map_err(|e| anyhow!("{e:?}")).with_context(|| format!("writing {}", path.display()))
}

/// Read back the rectangles of a GDS's first structure (for tests and
/// checks): (layer, rect) for every 4-corner boundary, plus the texts.
/// A text: layer/texttype, string, position.
pub type Text = (GdsLayer, String, Point);

pub fn read_rects(path: &Path) -> Result<(Vec<crate::cell::Shape>, Vec<Text>)> {
    let lib = GdsLibrary::load(path).map_err(|e| anyhow!("reading {}: {e:?}", path.display()))?;
    let s = lib.structs.first().ok_or_else(|| anyhow!("{} has no structure", path.display()))?;
    let mut rects = vec![];
    let mut texts = vec![];
    for e in &s.elems {
        match e {
            GdsElement::GdsBoundary(b) => {
                let xs: Vec<i64> = b.xy.iter().map(|p| p.x as i64).collect();
                let ys: Vec<i64> = b.xy.iter().map(|p| p.y as i64).collect();
                let r = Rect::new(
                    *xs.iter().min().unwrap_or(&0),
                    *ys.iter().min().unwrap_or(&0),
                    *xs.iter().max().unwrap_or(&0),
                    *ys.iter().max().unwrap_or(&0),
                );
                rects.push((GdsLayer { layer: b.layer, datatype: b.datatype }, r));
            }
            GdsElement::GdsTextElem(t) => texts.push((
                GdsLayer { layer: t.layer, datatype: t.texttype },
                t.string.clone(),
                Point::new(t.xy.x as i64, t.xy.y as i64),
            )),
            _ => {}
        }
    }
    Ok((rects, texts))
}
