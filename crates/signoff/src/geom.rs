//! Flat Manhattan geometry read from GDS with gds21: rectangles per layer,
//! labels, union-find connectivity and coverage on compressed grids.
//! Coordinates are GDS database units (`Flat::dbu_nm` nanometres each).
//! Deliberately not crates/layout's geometry: a check that shared the
//! generator's code could share its bugs.

use anyhow::{anyhow, bail, Context, Result};
use gds21::{GdsElement, GdsLibrary, GdsStrans};
use std::collections::{BTreeMap, HashMap};
use std::path::Path;

/// A GDS layer/datatype pair.
pub type Layer = (i16, i16);

/// An axis-aligned rectangle, `x0 < x1`, `y0 < y1`.
#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct Rect {
    pub x0: i64,
    pub y0: i64,
    pub x1: i64,
    pub y1: i64,
}

impl Rect {
    pub fn new(xa: i64, ya: i64, xb: i64, yb: i64) -> Rect {
        Rect {
            x0: xa.min(xb),
            y0: ya.min(yb),
            x1: xa.max(xb),
            y1: ya.max(yb),
        }
    }
    pub fn area(&self) -> i128 {
        (self.x1 - self.x0) as i128 * (self.y1 - self.y0) as i128
    }
    pub fn is_empty(&self) -> bool {
        self.x0 >= self.x1 || self.y0 >= self.y1
    }
    /// Positive-area overlap.
    pub fn overlaps(&self, o: &Rect) -> bool {
        self.x0 < o.x1 && o.x0 < self.x1 && self.y0 < o.y1 && o.y0 < self.y1
    }
    /// Overlap or abutment along an edge of positive length (a corner alone is not contact).
    pub fn touches(&self, o: &Rect) -> bool {
        let ox = self.x1.min(o.x1) - self.x0.max(o.x0);
        let oy = self.y1.min(o.y1) - self.y0.max(o.y0);
        ox >= 0 && oy >= 0 && (ox > 0 || oy > 0)
    }
    pub fn intersect(&self, o: &Rect) -> Option<Rect> {
        let r = Rect {
            x0: self.x0.max(o.x0),
            y0: self.y0.max(o.y0),
            x1: self.x1.min(o.x1),
            y1: self.y1.min(o.y1),
        };
        (!r.is_empty()).then_some(r)
    }
    pub fn grow(&self, d: i64) -> Rect {
        Rect {
            x0: self.x0 - d,
            y0: self.y0 - d,
            x1: self.x1 + d,
            y1: self.y1 + d,
        }
    }
    pub fn contains_point(&self, x: i64, y: i64) -> bool {
        self.x0 <= x && x <= self.x1 && self.y0 <= y && y <= self.y1
    }
    pub fn contains(&self, o: &Rect) -> bool {
        self.x0 <= o.x0 && self.y0 <= o.y0 && o.x1 <= self.x1 && o.y1 <= self.y1
    }
    /// The parts of `self` outside `o`: at most four rectangles (the slabs
    /// below and above `o` at full width, then the pieces beside it).
    pub fn minus(&self, o: &Rect) -> Vec<Rect> {
        let Some(c) = self.intersect(o) else {
            return vec![*self];
        };
        let mut v = Vec::with_capacity(4);
        if self.y0 < c.y0 {
            v.push(Rect { y1: c.y0, ..*self });
        }
        if c.y1 < self.y1 {
            v.push(Rect { y0: c.y1, ..*self });
        }
        if self.x0 < c.x0 {
            v.push(Rect {
                x0: self.x0,
                x1: c.x0,
                ..c
            });
        }
        if c.x1 < self.x1 {
            v.push(Rect {
                x0: c.x1,
                x1: self.x1,
                ..c
            });
        }
        v
    }
    pub fn union_bbox(&self, o: &Rect) -> Rect {
        Rect {
            x0: self.x0.min(o.x0),
            y0: self.y0.min(o.y0),
            x1: self.x1.max(o.x1),
            y1: self.y1.max(o.y1),
        }
    }
}

/// The bounding box of some rectangles.
pub fn bbox(rs: &[Rect]) -> Option<Rect> {
    rs.iter().copied().reduce(|a, b| a.union_bbox(&b))
}

/// A text label.
#[derive(Debug, Clone, PartialEq)]
pub struct Label {
    pub layer: Layer,
    pub text: String,
    pub x: i64,
    pub y: i64,
}

/// A flattened cell.
#[derive(Debug, Clone, Default)]
pub struct Flat {
    pub top: String,
    /// Nanometres per database unit.
    pub dbu_nm: f64,
    pub shapes: BTreeMap<Layer, Vec<Rect>>,
    pub labels: Vec<Label>,
}

impl Flat {
    pub fn layer(&self, l: Layer) -> &[Rect] {
        self.shapes.get(&l).map(|v| v.as_slice()).unwrap_or(&[])
    }
    /// Nanometres to database units (rounded).
    pub fn nm(&self, nm: f64) -> i64 {
        (nm / self.dbu_nm).round() as i64
    }
    /// Database units to nanometres.
    pub fn to_nm(&self, v: f64) -> f64 {
        v * self.dbu_nm
    }
    /// Bounding box of every shape.
    pub fn bbox(&self) -> Option<Rect> {
        bbox(&self.shapes.values().flatten().copied().collect::<Vec<_>>())
    }
}

/// Read a GDS library.
pub fn load_gds(gds: &Path) -> Result<GdsLibrary> {
    GdsLibrary::load(gds).map_err(|e| anyhow!("reading GDS {}: {e:?}", gds.display()))
}

/// Cells of a library that no other cell instantiates.
pub fn top_cells(lib: &GdsLibrary) -> Vec<String> {
    let mut used = std::collections::HashSet::new();
    for s in &lib.structs {
        for e in &s.elems {
            match e {
                GdsElement::GdsStructRef(r) => {
                    used.insert(r.name.clone());
                }
                GdsElement::GdsArrayRef(r) => {
                    used.insert(r.name.clone());
                }
                _ => {}
            }
        }
    }
    lib.structs
        .iter()
        .filter(|s| !used.contains(&s.name))
        .map(|s| s.name.clone())
        .collect()
}

/// A Manhattan transform: `p -> R(p) + (dx, dy)`, R one of the 8 orientations.
#[derive(Debug, Clone, Copy)]
struct Xf {
    // matrix [[a b] [c d]]
    a: i64,
    b: i64,
    c: i64,
    d: i64,
    dx: i64,
    dy: i64,
}

impl Xf {
    const ID: Xf = Xf {
        a: 1,
        b: 0,
        c: 0,
        d: 1,
        dx: 0,
        dy: 0,
    };
    fn apply(&self, x: i64, y: i64) -> (i64, i64) {
        (
            self.a * x + self.b * y + self.dx,
            self.c * x + self.d * y + self.dy,
        )
    }
    /// self ∘ o (apply o first)
    fn compose(&self, o: &Xf) -> Xf {
        Xf {
            a: self.a * o.a + self.b * o.c,
            b: self.a * o.b + self.b * o.d,
            c: self.c * o.a + self.d * o.c,
            d: self.c * o.b + self.d * o.d,
            dx: self.a * o.dx + self.b * o.dy + self.dx,
            dy: self.c * o.dx + self.d * o.dy + self.dy,
        }
    }
    fn from_strans(st: Option<&GdsStrans>, x: i64, y: i64, cell: &str) -> Result<Xf> {
        let mut m = Xf {
            dx: x,
            dy: y,
            ..Xf::ID
        };
        if let Some(st) = st {
            if st.abs_mag || st.abs_angle {
                bail!("reference to {cell}: absolute magnification/angle is not supported");
            }
            if let Some(mag) = st.mag {
                if (mag - 1.0).abs() > 1e-12 {
                    bail!("reference to {cell}: magnification {mag} is not supported");
                }
            }
            let ang = st.angle.unwrap_or(0.0);
            let q = (ang / 90.0).round();
            if (ang - q * 90.0).abs() > 1e-9 {
                bail!("reference to {cell}: rotation {ang} degrees is not Manhattan");
            }
            let (cs, sn) = match (q as i64).rem_euclid(4) {
                0 => (1, 0),
                1 => (0, 1),
                2 => (-1, 0),
                _ => (0, -1),
            };
            // reflection about x first, then rotation
            let refl = if st.reflected { -1 } else { 1 };
            m.a = cs;
            m.b = -sn * refl;
            m.c = sn;
            m.d = cs * refl;
        }
        Ok(m)
    }
}

/// Decompose a closed rectilinear polygon (even-odd fill) into rectangles.
pub fn polygon_rects(pts: &[(i64, i64)]) -> Result<Vec<Rect>> {
    let mut p: Vec<(i64, i64)> = pts.to_vec();
    if p.len() >= 2 && p.first() == p.last() {
        p.pop();
    }
    // drop repeated points
    p.dedup();
    if p.len() >= 2 && p.first() == p.last() {
        p.pop();
    }
    let n = p.len();
    for i in 0..n {
        let (a, b) = (p[i], p[(i + 1) % n]);
        if a.0 != b.0 && a.1 != b.1 {
            bail!("polygon edge {a:?}-{b:?} is not horizontal or vertical (only Manhattan shapes are read)");
        }
    }
    if n < 4 {
        bail!("polygon with {n} distinct points is degenerate");
    }
    let mut vedges = Vec::new(); // (x, ylo, yhi)
    for i in 0..n {
        let (a, b) = (p[i], p[(i + 1) % n]);
        if a.0 == b.0 && a.1 != b.1 {
            vedges.push((a.0, a.1.min(b.1), a.1.max(b.1)));
        }
    }
    let mut ys: Vec<i64> = p.iter().map(|q| q.1).collect();
    ys.sort();
    ys.dedup();
    let mut out = Vec::new();
    for w in ys.windows(2) {
        let (ya, yb) = (w[0], w[1]);
        let mut xs: Vec<i64> = vedges
            .iter()
            .filter(|e| e.1 <= ya && yb <= e.2)
            .map(|e| e.0)
            .collect();
        xs.sort();
        if !xs.len().is_multiple_of(2) {
            bail!("polygon is not closed or self-intersects at y {ya}..{yb}");
        }
        for pair in xs.chunks(2) {
            if pair[0] < pair[1] {
                out.push(Rect::new(pair[0], ya, pair[1], yb));
            }
        }
    }
    // merge vertically adjacent slabs with identical x extents
    out.sort_by_key(|r| (r.x0, r.x1, r.y0));
    let mut merged: Vec<Rect> = Vec::new();
    for r in out {
        if let Some(m) = merged.last_mut() {
            if m.x0 == r.x0 && m.x1 == r.x1 && m.y1 == r.y0 {
                m.y1 = r.y1;
                continue;
            }
        }
        merged.push(r);
    }
    Ok(merged)
}

/// Rectangles of a Manhattan path (pathtype 0 flush, 2 half-width extended).
fn path_rects(pts: &[(i64, i64)], width: i64, pathtype: i16) -> Result<Vec<Rect>> {
    if width <= 0 {
        return Ok(vec![]);
    }
    if width % 2 != 0 {
        bail!("path width {width} is odd: its edges fall off the grid");
    }
    let ext = match pathtype {
        0 => 0,
        2 => width / 2,
        t => bail!("path type {t} is not supported (only 0 and 2)"),
    };
    let h = width / 2;
    let mut v = Vec::new();
    let n = pts.len();
    for i in 0..n.saturating_sub(1) {
        let (a, b) = (pts[i], pts[i + 1]);
        if a == b {
            continue;
        }
        // extend inner joints by half width so corners are filled; ends by ext
        let e0 = if i == 0 { ext } else { h };
        let e1 = if i + 2 == n { ext } else { h };
        if a.1 == b.1 {
            let (lo, hi, elo, ehi) = if a.0 < b.0 {
                (a.0, b.0, e0, e1)
            } else {
                (b.0, a.0, e1, e0)
            };
            v.push(Rect::new(lo - elo, a.1 - h, hi + ehi, a.1 + h));
        } else if a.0 == b.0 {
            let (lo, hi, elo, ehi) = if a.1 < b.1 {
                (a.1, b.1, e0, e1)
            } else {
                (b.1, a.1, e1, e0)
            };
            v.push(Rect::new(a.0 - h, lo - elo, a.0 + h, hi + ehi));
        } else {
            bail!("path segment {a:?}-{b:?} is not Manhattan");
        }
    }
    Ok(v)
}

/// Flatten cell `top` of a GDS file (SREF/AREF with Manhattan transforms).
pub fn flatten(gds: &Path, top: &str) -> Result<Flat> {
    let lib = load_gds(gds)?;
    flatten_lib(&lib, top).with_context(|| format!("flattening {top} of {}", gds.display()))
}

/// Flatten cell `top` of a library.
pub fn flatten_lib(lib: &GdsLibrary, top: &str) -> Result<Flat> {
    let dbu_nm = lib.units.db_unit() * 1e9;
    if dbu_nm.is_nan() || dbu_nm <= 0.0 {
        bail!(
            "GDS database unit {} m is not positive",
            lib.units.db_unit()
        );
    }
    let by_name: HashMap<&str, &gds21::GdsStruct> =
        lib.structs.iter().map(|s| (s.name.as_str(), s)).collect();
    if !by_name.contains_key(top) {
        bail!("cell {top} is not in the GDS (cells: {:?})", top_cells(lib));
    }
    let mut flat = Flat {
        top: top.to_string(),
        dbu_nm,
        ..Default::default()
    };
    let mut stack = Vec::new();
    walk(&by_name, top, Xf::ID, &mut flat, &mut stack)?;
    Ok(flat)
}

fn walk(
    cells: &HashMap<&str, &gds21::GdsStruct>,
    name: &str,
    xf: Xf,
    flat: &mut Flat,
    stack: &mut Vec<String>,
) -> Result<()> {
    if stack.iter().any(|s| s == name) {
        bail!("cell {name} instantiates itself (through {stack:?})");
    }
    if stack.len() > 64 {
        bail!("hierarchy deeper than 64 at {name}");
    }
    let s = cells
        .get(name)
        .ok_or_else(|| anyhow!("cell {name} is referenced but not defined"))?;
    stack.push(name.to_string());
    let tr = |xf: &Xf, r: Rect| -> Rect {
        let (a, b) = xf.apply(r.x0, r.y0);
        let (c, d) = xf.apply(r.x1, r.y1);
        Rect::new(a, b, c, d)
    };
    for e in &s.elems {
        match e {
            GdsElement::GdsBoundary(b) => {
                let pts: Vec<(i64, i64)> = b.xy.iter().map(|p| (p.x as i64, p.y as i64)).collect();
                let rs = polygon_rects(&pts)
                    .with_context(|| format!("boundary on {}/{} in {name}", b.layer, b.datatype))?;
                let v = flat.shapes.entry((b.layer, b.datatype)).or_default();
                v.extend(rs.into_iter().map(|r| tr(&xf, r)));
            }
            GdsElement::GdsBox(b) => {
                let pts: Vec<(i64, i64)> = b.xy.iter().map(|p| (p.x as i64, p.y as i64)).collect();
                let rs = polygon_rects(&pts)
                    .with_context(|| format!("box on {}/{} in {name}", b.layer, b.boxtype))?;
                let v = flat.shapes.entry((b.layer, b.boxtype)).or_default();
                v.extend(rs.into_iter().map(|r| tr(&xf, r)));
            }
            GdsElement::GdsPath(p) => {
                let pts: Vec<(i64, i64)> = p.xy.iter().map(|p| (p.x as i64, p.y as i64)).collect();
                let rs = path_rects(&pts, p.width.unwrap_or(0) as i64, p.path_type.unwrap_or(0))
                    .with_context(|| format!("path on {}/{} in {name}", p.layer, p.datatype))?;
                let v = flat.shapes.entry((p.layer, p.datatype)).or_default();
                v.extend(rs.into_iter().map(|r| tr(&xf, r)));
            }
            GdsElement::GdsTextElem(t) => {
                let (x, y) = xf.apply(t.xy.x as i64, t.xy.y as i64);
                flat.labels.push(Label {
                    layer: (t.layer, t.texttype),
                    text: t.string.clone(),
                    x,
                    y,
                });
            }
            GdsElement::GdsStructRef(r) => {
                let m = Xf::from_strans(r.strans.as_ref(), r.xy.x as i64, r.xy.y as i64, &r.name)?;
                walk(cells, &r.name, xf.compose(&m), flat, stack)?;
            }
            GdsElement::GdsArrayRef(r) => {
                let (cols, rows) = (r.cols as i64, r.rows as i64);
                if cols < 1 || rows < 1 {
                    bail!("array of {} has {cols} x {rows} elements", r.name);
                }
                let o = (r.xy[0].x as i64, r.xy[0].y as i64);
                let pc = (r.xy[1].x as i64, r.xy[1].y as i64);
                let pr = (r.xy[2].x as i64, r.xy[2].y as i64);
                let (cdx, cdy) = (pc.0 - o.0, pc.1 - o.1);
                let (rdx, rdy) = (pr.0 - o.0, pr.1 - o.1);
                if cdx % cols != 0 || cdy % cols != 0 || rdx % rows != 0 || rdy % rows != 0 {
                    bail!(
                        "array of {}: pitch is not a whole number of database units",
                        r.name
                    );
                }
                for i in 0..cols {
                    for j in 0..rows {
                        let x = o.0 + i * cdx / cols + j * rdx / rows;
                        let y = o.1 + i * cdy / cols + j * rdy / rows;
                        let m = Xf::from_strans(r.strans.as_ref(), x, y, &r.name)?;
                        walk(cells, &r.name, xf.compose(&m), flat, stack)?;
                    }
                }
            }
            GdsElement::GdsNode(_) => {}
        }
    }
    stack.pop();
    Ok(())
}

/// Union-find.
#[derive(Debug, Clone)]
pub struct Dsu {
    p: Vec<usize>,
}

impl Dsu {
    pub fn new(n: usize) -> Dsu {
        Dsu {
            p: (0..n).collect(),
        }
    }
    pub fn find(&mut self, mut x: usize) -> usize {
        while self.p[x] != x {
            self.p[x] = self.p[self.p[x]];
            x = self.p[x];
        }
        x
    }
    pub fn union(&mut self, a: usize, b: usize) {
        let (a, b) = (self.find(a), self.find(b));
        if a != b {
            self.p[a] = b;
        }
    }
}

/// Pairs `(i, j)`, `i` in `a`, `j` in `b`, for which `pred` holds, found by a
/// sweep in x (both predicates used here need x-intervals to meet).
pub fn pairs(a: &[Rect], b: &[Rect], pred: impl Fn(&Rect, &Rect) -> bool) -> Vec<(usize, usize)> {
    let mut bi: Vec<usize> = (0..b.len()).collect();
    bi.sort_by_key(|&j| b[j].x0);
    let mut out = Vec::new();
    for (i, r) in a.iter().enumerate() {
        // every b with x0 <= r.x1
        let end = bi.partition_point(|&j| b[j].x0 <= r.x1);
        for &j in &bi[..end] {
            if b[j].x1 >= r.x0 && pred(r, &b[j]) {
                out.push((i, j));
            }
        }
    }
    out
}

/// `rs` less the union of `by`, as rectangles.
pub fn subtract(rs: &[Rect], by: &[Rect]) -> Vec<Rect> {
    let mut cuts: Vec<Vec<usize>> = vec![vec![]; rs.len()];
    for (i, j) in pairs(rs, by, |a, b| a.overlaps(b)) {
        cuts[i].push(j);
    }
    rs.iter()
        .zip(cuts)
        .flat_map(|(r, js)| {
            js.iter().fold(vec![*r], |pieces, &j| {
                pieces.iter().flat_map(|p| p.minus(&by[j])).collect()
            })
        })
        .collect()
}

/// A compressed grid over some coordinates: cell (i, j) spans
/// `xs[i]..xs[i+1]` by `ys[j]..ys[j+1]`.
pub struct Grid {
    pub xs: Vec<i64>,
    pub ys: Vec<i64>,
    pub cells: Vec<bool>,
}

impl Grid {
    pub fn new(mut xs: Vec<i64>, mut ys: Vec<i64>) -> Grid {
        xs.sort();
        xs.dedup();
        ys.sort();
        ys.dedup();
        let n = xs.len().saturating_sub(1) * ys.len().saturating_sub(1);
        Grid {
            xs,
            ys,
            cells: vec![false; n],
        }
    }
    /// The compressed grid whose lines are every edge of some rectangles.
    pub fn from_rects<'a>(rects: impl IntoIterator<Item = &'a Rect>) -> Grid {
        let (mut xs, mut ys) = (Vec::new(), Vec::new());
        for r in rects {
            xs.extend([r.x0, r.x1]);
            ys.extend([r.y0, r.y1]);
        }
        Grid::new(xs, ys)
    }
    pub fn nx(&self) -> usize {
        self.xs.len().saturating_sub(1)
    }
    pub fn ny(&self) -> usize {
        self.ys.len().saturating_sub(1)
    }
    pub fn idx(&self, i: usize, j: usize) -> usize {
        j * self.nx() + i
    }
    /// Cell index ranges covered by a rectangle whose edges are grid lines
    /// (clipped to the grid).
    pub fn span(&self, r: &Rect) -> (std::ops::Range<usize>, std::ops::Range<usize>) {
        let i0 = self.xs.partition_point(|&x| x < r.x0);
        let i1 = self.xs.partition_point(|&x| x < r.x1);
        let j0 = self.ys.partition_point(|&y| y < r.y0);
        let j1 = self.ys.partition_point(|&y| y < r.y1);
        (i0..i1.min(self.nx()), j0..j1.min(self.ny()))
    }
    pub fn mark(&mut self, r: &Rect) {
        let (ri, rj) = self.span(r);
        for j in rj {
            for i in ri.clone() {
                let k = self.idx(i, j);
                self.cells[k] = true;
            }
        }
    }
}

/// Area of `r` not covered by the union of `by` (0 means covered).
pub fn uncovered_area(r: &Rect, by: &[Rect]) -> i128 {
    let clip: Vec<Rect> = by.iter().filter_map(|b| b.intersect(r)).collect();
    let mut g = Grid::from_rects(std::iter::once(r).chain(clip.iter()));
    for c in &clip {
        g.mark(c);
    }
    let mut a = 0i128;
    for j in 0..g.ny() {
        for i in 0..g.nx() {
            if !g.cells[g.idx(i, j)] {
                a += (g.xs[i + 1] - g.xs[i]) as i128 * (g.ys[j + 1] - g.ys[j]) as i128;
            }
        }
    }
    a
}

/// Area and area-weighted centroid (x, y) of the union of some rectangles.
pub fn union_area_centroid(rs: &[Rect]) -> (i128, f64, f64) {
    let mut g = Grid::from_rects(rs);
    for r in rs {
        g.mark(r);
    }
    let (mut a, mut sx, mut sy) = (0i128, 0f64, 0f64);
    for j in 0..g.ny() {
        for i in 0..g.nx() {
            if g.cells[g.idx(i, j)] {
                let (w, h) = (g.xs[i + 1] - g.xs[i], g.ys[j + 1] - g.ys[j]);
                let ca = w as i128 * h as i128;
                a += ca;
                sx += ca as f64 * (g.xs[i] + g.xs[i + 1]) as f64 / 2.0;
                sy += ca as f64 * (g.ys[j] + g.ys[j + 1]) as f64 / 2.0;
            }
        }
    }
    if a == 0 {
        (0, 0.0, 0.0)
    } else {
        (a, sx / a as f64, sy / a as f64)
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn l_shape_decomposes() {
        let pts = [(0, 0), (10, 0), (10, 5), (5, 5), (5, 10), (0, 10), (0, 0)];
        let rs = polygon_rects(&pts).unwrap();
        let a: i128 = rs.iter().map(|r| r.area()).sum();
        assert_eq!(a, 75);
        assert!(polygon_rects(&[(0, 0), (10, 0), (5, 5), (0, 0)]).is_err());
    }

    #[test]
    fn touch_and_overlap() {
        let a = Rect::new(0, 0, 10, 10);
        assert!(a.touches(&Rect::new(10, 0, 20, 10)));
        assert!(!a.touches(&Rect::new(10, 10, 20, 20)));
        assert!(!a.overlaps(&Rect::new(10, 0, 20, 10)));
        assert!(a.overlaps(&Rect::new(9, 9, 20, 20)));
    }

    #[test]
    fn coverage_and_centroid() {
        let r = Rect::new(0, 0, 10, 10);
        assert_eq!(
            uncovered_area(&r, &[Rect::new(-1, -1, 5, 11), Rect::new(5, -1, 11, 11)]),
            0
        );
        assert_eq!(uncovered_area(&r, &[Rect::new(-1, -1, 5, 11)]), 50);
        let (a, x, y) = union_area_centroid(&[Rect::new(0, 0, 2, 2), Rect::new(1, 0, 4, 2)]);
        assert_eq!(a, 8);
        assert!((x - 2.0).abs() < 1e-9 && (y - 1.0).abs() < 1e-9);
    }

    #[test]
    fn rect_minus_rect() {
        let r = Rect::new(0, 0, 10, 30);
        // a band across the middle leaves the two ends, which do not touch
        let v = r.minus(&Rect::new(-5, 10, 15, 20));
        assert_eq!(v, vec![Rect::new(0, 0, 10, 10), Rect::new(0, 20, 10, 30)]);
        assert!(!v[0].touches(&v[1]));
        // a hole leaves four pieces of the right area
        let v = r.minus(&Rect::new(2, 10, 8, 20));
        assert_eq!(v.len(), 4);
        assert_eq!(v.iter().map(|p| p.area()).sum::<i128>(), 300 - 60);
        assert_eq!(r.minus(&Rect::new(20, 0, 30, 10)), vec![r]);
        assert!(r.minus(&r.grow(1)).is_empty());
        // several cutters, overlapping each other
        let left = subtract(
            &[r, Rect::new(100, 0, 110, 10)],
            &[Rect::new(0, 0, 10, 12), Rect::new(0, 10, 10, 25)],
        );
        assert_eq!(
            left,
            vec![Rect::new(0, 25, 10, 30), Rect::new(100, 0, 110, 10)]
        );
    }

    #[test]
    fn manhattan_transforms() {
        let st = GdsStrans {
            reflected: false,
            abs_mag: false,
            abs_angle: false,
            mag: None,
            angle: Some(90.0),
        };
        let m = Xf::from_strans(Some(&st), 100, 0, "c").unwrap();
        assert_eq!(m.apply(10, 0), (100, 10));
        let st = GdsStrans {
            reflected: true,
            abs_mag: false,
            abs_angle: false,
            mag: None,
            angle: None,
        };
        let m = Xf::from_strans(Some(&st), 0, 0, "c").unwrap();
        assert_eq!(m.apply(3, 4), (3, -4));
        let st = GdsStrans {
            reflected: false,
            abs_mag: false,
            abs_angle: false,
            mag: None,
            angle: Some(45.0),
        };
        assert!(Xf::from_strans(Some(&st), 0, 0, "c").is_err());
    }

    #[test]
    fn paths_become_rects() {
        let rs = path_rects(&[(0, 0), (100, 0)], 10, 0).unwrap();
        assert_eq!(rs, vec![Rect::new(0, -5, 100, 5)]);
        let rs = path_rects(&[(0, 0), (100, 0)], 10, 2).unwrap();
        assert_eq!(rs, vec![Rect::new(-5, -5, 105, 5)]);
    }
}
