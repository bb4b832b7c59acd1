//! The datasheet's pictures. A figure is data first: panels of curves,
//! histogram bars, limit lines and marked points, all in SI units, as the
//! flow gathers them from a block's runs. The same `Figure` is written as
//! JSON beside its PNG (what a test compares with the reports) and drawn
//! by plotters' bitmap backend, so the picture shows exactly the data
//! kept.
//!
//! Text is drawn with DejaVu Sans read from the system (Debian's
//! fonts-dejavu-core; scripts/setup installs it): a missing font is an
//! error naming the package, never a picture without its labels.

use anyhow::{anyhow, bail, Context, Result};
use plotters::coord::ranged1d::{AsRangedCoord, ValueFormatter};
use plotters::coord::Shift;
use plotters::prelude::*;
use serde::{Deserialize, Serialize};
use std::path::Path;
use std::sync::OnceLock;

/// Where the font is looked for, in order.
pub const FONT_PATHS: &[&str] = &["/usr/share/fonts/truetype/dejavu/DejaVuSans.ttf"];
const FAMILY: &str = "sans-serif";

/// A picture: a title over panels laid out in `cols` columns.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Figure {
    pub title: String,
    /// pixels
    pub width: u32,
    pub height: u32,
    pub cols: usize,
    pub panels: Vec<Panel>,
}

/// One set of axes.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize, Default)]
pub struct Panel {
    pub title: String,
    pub x: Axis,
    pub y: Axis,
    #[serde(default)]
    pub curves: Vec<Curve>,
    #[serde(default)]
    pub bars: Vec<Bars>,
    /// horizontal lines (a limit, a hand-analysis level), at y
    #[serde(default)]
    pub hlines: Vec<Line>,
    /// vertical lines, at x
    #[serde(default)]
    pub vlines: Vec<Line>,
    #[serde(default)]
    pub marks: Vec<Mark>,
    #[serde(default)]
    pub legend: Legend,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq, Serialize, Deserialize, Default)]
pub enum Legend {
    #[default]
    UpperRight,
    UpperLeft,
    LowerLeft,
    LowerRight,
    None,
}

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize, Default)]
pub struct Axis {
    pub label: String,
    #[serde(default)]
    pub log: bool,
    /// the unit the tick labels carry with an SI prefix ("Hz", "V"); empty:
    /// plain numbers times `scale`
    #[serde(default)]
    pub unit: String,
    /// tick labels show value x scale where `unit` is empty (1 for none,
    /// 100 for a percentage)
    #[serde(default = "one")]
    pub scale: f64,
    /// the range shown; None: the data's, padded
    #[serde(default)]
    pub range: Option<(f64, f64)>,
}

fn one() -> f64 {
    1.0
}

/// A colour of the datasheets' palette (corners and processes keep theirs
/// across pictures).
#[derive(Debug, Clone, Copy, PartialEq, Eq, Serialize, Deserialize)]
pub enum Hue {
    Black,
    Blue,
    Red,
    Green,
    Orange,
    Purple,
    Gray,
}

impl Hue {
    /// The colour's name, for words that stand in for a legend.
    pub fn name(self) -> &'static str {
        match self {
            Hue::Black => "black",
            Hue::Blue => "blue",
            Hue::Red => "red",
            Hue::Green => "green",
            Hue::Orange => "orange",
            Hue::Purple => "purple",
            Hue::Gray => "gray",
        }
    }

    fn rgb(self) -> RGBColor {
        match self {
            Hue::Black => RGBColor(20, 20, 20),
            Hue::Blue => RGBColor(31, 90, 180),
            Hue::Red => RGBColor(200, 40, 40),
            Hue::Green => RGBColor(30, 140, 60),
            Hue::Orange => RGBColor(230, 130, 0),
            Hue::Purple => RGBColor(130, 60, 170),
            Hue::Gray => RGBColor(120, 120, 120),
        }
    }
}

/// A series: a line through its points, or the points alone.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Curve {
    pub label: String,
    pub color: Hue,
    #[serde(default)]
    pub dashed: bool,
    /// points only, no line
    #[serde(default)]
    pub scatter: bool,
    pub x: Vec<f64>,
    pub y: Vec<f64>,
}

/// A histogram: counts between consecutive edges.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Bars {
    pub label: String,
    pub color: Hue,
    pub edges: Vec<f64>,
    pub counts: Vec<f64>,
}

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Line {
    pub label: String,
    pub color: Hue,
    pub at: f64,
    #[serde(default)]
    pub dashed: bool,
}

/// A marked point with its words beside it.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Mark {
    pub label: String,
    pub color: Hue,
    pub x: f64,
    pub y: f64,
}

impl Curve {
    pub fn new(label: impl Into<String>, color: Hue, x: Vec<f64>, y: Vec<f64>) -> Curve {
        Curve { label: label.into(), color, dashed: false, scatter: false, x, y }
    }
}

impl Axis {
    pub fn new(label: impl Into<String>) -> Axis {
        Axis { label: label.into(), log: false, unit: String::new(), scale: 1.0, range: None }
    }
    pub fn log(mut self) -> Axis {
        self.log = true;
        self
    }
    pub fn unit(mut self, u: &str) -> Axis {
        self.unit = u.into();
        self
    }
    pub fn scale(mut self, s: f64) -> Axis {
        self.scale = s;
        self
    }
    pub fn range(mut self, lo: f64, hi: f64) -> Axis {
        self.range = Some((lo, hi));
        self
    }
}

/// A value with an SI prefix and its unit, three significant digits at
/// most: 1.5e7 Hz -> "15 MHz", -2e-3 V -> "-2 mV".
pub fn si(v: f64, unit: &str) -> String {
    if v == 0.0 || !v.is_finite() {
        return format!("{v}{}{unit}", if unit.is_empty() { "" } else { " " });
    }
    const P: [(i32, &str); 11] = [(-15, "f"), (-12, "p"), (-9, "n"), (-6, "u"), (-3, "m"), (0, ""), (3, "k"), (6, "M"), (9, "G"), (12, "T"), (15, "P")];
    let e = (v.abs().log10() + 1e-9).floor() as i32;
    let e3 = (e.div_euclid(3) * 3).clamp(-15, 15);
    let p = P.iter().find(|(x, _)| *x == e3).map(|(_, p)| *p).unwrap_or("");
    let m = v / 10f64.powi(e3);
    format!("{}{}{p}{unit}", trim(m), if unit.is_empty() && p.is_empty() { "" } else { " " })
}

/// A number with three significant digits, trailing zeros cut.
pub fn trim(m: f64) -> String {
    let digits = if m == 0.0 || !m.is_finite() { 0 } else { (2 - m.abs().log10().floor() as i32).clamp(0, 15) as usize };
    let s = format!("{m:.digits$}");
    let s = if s.contains('.') { s.trim_end_matches('0').trim_end_matches('.').to_string() } else { s };
    if s == "-0" { "0".into() } else { s }
}

/// A tick's label; on a linear axis a value within 1e-9 of the axis's
/// span of zero is 0 (a tick the axis placed at a rounding error from it).
fn tick(a: &Axis, v: f64, span: f64) -> String {
    let v = if !a.log && v.abs() < 1e-9 * span { 0.0 } else { v };
    if a.unit.is_empty() {
        trim(v * a.scale)
    } else {
        si(v, &a.unit)
    }
}

/// The font, registered once per process.
fn font() -> Result<()> {
    static DONE: OnceLock<std::result::Result<(), String>> = OnceLock::new();
    DONE.get_or_init(|| {
        let Some(p) = FONT_PATHS.iter().find(|p| Path::new(p).is_file()) else {
            return Err(format!("no font for the plots' text: {} is missing; install Debian's fonts-dejavu-core (scripts/setup does)", FONT_PATHS.join(", ")));
        };
        let bytes = std::fs::read(p).map_err(|e| format!("cannot read the font {p}: {e}"))?;
        let bytes: &'static [u8] = Box::leak(bytes.into_boxed_slice());
        plotters::style::register_font(FAMILY, FontStyle::Normal, bytes).map_err(|_| format!("{p} is not a font ab_glyph can read"))
    })
    .clone()
    .map_err(|e| anyhow!(e))
}

impl Figure {
    /// Every number finite, every curve's x and y of one length, every
    /// histogram with one more edge than counts; a log axis with no value
    /// at or under 0. A figure that fails is not drawn.
    pub fn check(&self) -> Result<()> {
        if self.panels.is_empty() {
            bail!("figure {:?} has no panel", self.title);
        }
        for p in &self.panels {
            let at = || format!("figure {:?}, panel {:?}", self.title, p.title);
            let mut xs: Vec<f64> = vec![];
            let mut ys: Vec<f64> = vec![];
            for c in &p.curves {
                if c.x.len() != c.y.len() || c.x.is_empty() {
                    bail!("{}: curve {:?} has {} x and {} y values", at(), c.label, c.x.len(), c.y.len());
                }
                xs.extend(&c.x);
                ys.extend(&c.y);
            }
            for b in &p.bars {
                if b.edges.len() != b.counts.len() + 1 || b.counts.is_empty() {
                    bail!("{}: histogram {:?} has {} edges for {} counts", at(), b.label, b.edges.len(), b.counts.len());
                }
                xs.extend(&b.edges);
                ys.extend(&b.counts);
            }
            xs.extend(p.vlines.iter().map(|l| l.at));
            ys.extend(p.hlines.iter().map(|l| l.at));
            xs.extend(p.marks.iter().map(|m| m.x));
            ys.extend(p.marks.iter().map(|m| m.y));
            if let Some(v) = xs.iter().chain(&ys).find(|v| !v.is_finite()) {
                bail!("{}: a value is not finite ({v})", at());
            }
            if p.x.log && xs.iter().any(|v| *v <= 0.0) {
                bail!("{}: a value at or under 0 on a log x axis", at());
            }
            if p.y.log && ys.iter().any(|v| *v <= 0.0) && p.bars.is_empty() {
                bail!("{}: a value at or under 0 on a log y axis", at());
            }
            if xs.is_empty() {
                bail!("{}: nothing to draw", at());
            }
        }
        Ok(())
    }

    /// Draw the figure to `png`.
    pub fn draw(&self, png: &Path) -> Result<()> {
        self.check()?;
        font()?;
        // drawn into memory, then encoded at PNG's best compression (the
        // backend's own encoder writes files about twice the size)
        let mut buf = vec![255u8; self.width as usize * self.height as usize * 3];
        {
        let root = BitMapBackend::with_buffer(&mut buf, (self.width, self.height)).into_drawing_area();
        root.fill(&WHITE).map_err(de)?;
        let body = root.titled(&self.title, (FAMILY, 22).into_font()).map_err(de)?;
        let cols = self.cols.max(1);
        let rows = self.panels.len().div_ceil(cols);
        let areas = body.split_evenly((rows, cols));
        for (p, a) in self.panels.iter().zip(areas.iter()) {
            let (x0, x1) = range(&p.x, p.curves.iter().flat_map(|c| c.x.iter().copied()).chain(p.bars.iter().flat_map(|b| b.edges.iter().copied())).chain(p.vlines.iter().map(|l| l.at)).chain(p.marks.iter().map(|m| m.x)));
            let (y0, y1) = range(
                &p.y,
                p.curves.iter().flat_map(|c| c.y.iter().copied()).chain(p.bars.iter().flat_map(|b| b.counts.iter().copied().chain([0.0]))).chain(p.hlines.iter().map(|l| l.at)).chain(p.marks.iter().map(|m| m.y)),
            );
            match (p.x.log, p.y.log) {
                (false, false) => panel(a, p, x0..x1, y0..y1)?,
                (true, false) => panel(a, p, (x0..x1).log_scale(), y0..y1)?,
                (false, true) => panel(a, p, x0..x1, (y0..y1).log_scale())?,
                (true, true) => panel(a, p, (x0..x1).log_scale(), (y0..y1).log_scale())?,
            }
        }
        root.present().map_err(de)?;
        }
        let file = std::fs::File::create(png).with_context(|| format!("cannot write {}", png.display()))?;
        let enc = image::codecs::png::PngEncoder::new_with_quality(std::io::BufWriter::new(file), image::codecs::png::CompressionType::Best, image::codecs::png::FilterType::Adaptive);
        image::ImageEncoder::write_image(enc, &buf, self.width, self.height, image::ColorType::Rgb8).with_context(|| format!("cannot encode {}", png.display()))?;
        Ok(())
    }

    /// Write the figure's data to `json` and its picture to `png`, both
    /// of the figure with every value rounded to 7 significant digits
    /// (`rounded`): the picture shows what the JSON keeps.
    pub fn write(&self, json: &Path, png: &Path) -> Result<()> {
        let f = self.rounded();
        f.draw(png)?;
        std::fs::write(json, serde_json::to_string(&f)? + "\n").with_context(|| format!("cannot write {}", json.display()))
    }

    /// The figure with every value to 7 significant digits: a small JSON,
    /// still 100 times finer than any figure a report is held to.
    pub fn rounded(&self) -> Figure {
        let r = |v: &mut f64| {
            if v.is_finite() && *v != 0.0 {
                *v = format!("{:.6e}", *v).parse().unwrap_or(*v);
            }
        };
        let mut f = self.clone();
        for p in &mut f.panels {
            for c in &mut p.curves {
                c.x.iter_mut().chain(c.y.iter_mut()).for_each(r);
            }
            for b in &mut p.bars {
                b.edges.iter_mut().chain(b.counts.iter_mut()).for_each(r);
            }
            for l in p.hlines.iter_mut().chain(p.vlines.iter_mut()) {
                r(&mut l.at);
            }
            for m in &mut p.marks {
                r(&mut m.x);
                r(&mut m.y);
            }
        }
        f
    }

    /// Every value of `self` within `rel` of `other`'s (relative, and
    /// 1e-30 absolute), everything else equal: a figure read back from its
    /// JSON against the one it was written from.
    pub fn close_to(&self, other: &Figure, rel: f64) -> bool {
        self.close_within(other, rel, 1e-30)
    }

    /// As `close_to`, each number within `rel` of the larger plus `abs` in
    /// its own unit (a gain near 0 dB repeats to an absolute, not a
    /// relative, tolerance).
    pub fn close_within(&self, other: &Figure, rel: f64, abs: f64) -> bool {
        let (mut a, mut b) = (serde_json::to_value(self).unwrap_or_default(), serde_json::to_value(other).unwrap_or_default());
        fn walk(a: &mut serde_json::Value, b: &mut serde_json::Value, rel: f64, abs: f64) -> bool {
            use serde_json::Value::*;
            match (a, b) {
                (Number(x), Number(y)) => {
                    let (x, y) = (x.as_f64().unwrap_or(f64::NAN), y.as_f64().unwrap_or(f64::NAN));
                    (x - y).abs() <= rel * x.abs().max(y.abs()) + abs
                }
                (Array(x), Array(y)) => x.len() == y.len() && x.iter_mut().zip(y.iter_mut()).all(|(p, q)| walk(p, q, rel, abs)),
                (Object(x), Object(y)) => x.len() == y.len() && x.iter_mut().all(|(k, p)| y.get_mut(k).is_some_and(|q| walk(p, q, rel, abs))),
                (x, y) => x == y,
            }
        }
        walk(&mut a, &mut b, rel, abs)
    }

    /// A figure read back from its JSON.
    pub fn read(json: &Path) -> Result<Figure> {
        let t = std::fs::read_to_string(json).with_context(|| format!("cannot read {}", json.display()))?;
        serde_json::from_str(&t).with_context(|| format!("{} does not parse as a figure", json.display()))
    }
}

fn de<E: std::fmt::Debug>(e: E) -> anyhow::Error {
    anyhow!("plotting: {e:?}")
}

/// The axis's range: as given, else the data's (a log axis its positive
/// values), padded by 5 % (a log axis by 5 % of its decades).
fn range(a: &Axis, vals: impl Iterator<Item = f64>) -> (f64, f64) {
    if let Some(r) = a.range {
        return r;
    }
    let v: Vec<f64> = vals.filter(|v| v.is_finite() && (!a.log || *v > 0.0)).collect();
    let (lo, hi) = v.iter().fold((f64::INFINITY, f64::NEG_INFINITY), |(l, h), &x| (l.min(x), h.max(x)));
    if !lo.is_finite() {
        return if a.log { (1.0, 10.0) } else { (0.0, 1.0) };
    }
    if a.log {
        let (l, h) = (lo.log10(), hi.log10());
        let pad = ((h - l) * 0.05).max(0.05);
        (10f64.powf(l - pad), 10f64.powf(h + pad))
    } else {
        let pad = if hi > lo { (hi - lo) * 0.05 } else { lo.abs().max(1e-30) * 0.1 };
        (lo - pad, hi + pad)
    }
}

fn panel<X, Y>(area: &DrawingArea<BitMapBackend<'_>, Shift>, p: &Panel, xs: X, ys: Y) -> Result<()>
where
    X: AsRangedCoord<Value = f64>,
    Y: AsRangedCoord<Value = f64>,
    X::CoordDescType: ValueFormatter<f64>,
    Y::CoordDescType: ValueFormatter<f64>,
{
    let mut chart = ChartBuilder::on(area)
        .caption(&p.title, (FAMILY, 16).into_font())
        .margin(8)
        .margin_right(18)
        .x_label_area_size(40)
        .y_label_area_size(78)
        .build_cartesian_2d(xs, ys)
        .map_err(de)?;
    let (xr, yr) = (chart.x_range(), chart.y_range());
    let (xs, ys) = ((xr.end - xr.start).abs(), (yr.end - yr.start).abs());
    let xf = |v: &f64| tick(&p.x, *v, xs);
    let yf = |v: &f64| tick(&p.y, *v, ys);
    chart
        .configure_mesh()
        .x_desc(&p.x.label)
        .y_desc(&p.y.label)
        .x_label_formatter(&xf)
        .y_label_formatter(&yf)
        .x_labels(8)
        .y_labels(7)
        .label_style((FAMILY, 13).into_font())
        .axis_desc_style((FAMILY, 14).into_font())
        .max_light_lines(2)
        .light_line_style(RGBColor(238, 238, 238))
        .bold_line_style(RGBColor(205, 205, 205))
        .draw()
        .map_err(de)?;
    let legend = |c: RGBColor, dashed: bool| {
        move |(x, y): (i32, i32)| {
            if dashed {
                PathElement::new(vec![(x, y), (x + 7, y), (x + 7, y), (x + 7, y)], c.stroke_width(2)).into_dyn()
            } else {
                PathElement::new(vec![(x, y), (x + 20, y)], c.stroke_width(2)).into_dyn()
            }
        }
    };
    for b in &p.bars {
        let c = b.color.rgb();
        chart
            .draw_series(b.counts.iter().enumerate().map(|(i, n)| Rectangle::new([(b.edges[i], 0.0), (b.edges[i + 1], *n)], c.mix(0.35).filled())))
            .map_err(de)?
            .label(&b.label)
            .legend(move |(x, y)| Rectangle::new([(x, y - 5), (x + 20, y + 5)], c.mix(0.35).filled()));
        chart.draw_series(b.counts.iter().enumerate().filter(|(_, n)| **n > 0.0).map(|(i, n)| Rectangle::new([(b.edges[i], 0.0), (b.edges[i + 1], *n)], c.stroke_width(1)))).map_err(de)?;
    }
    let lin = |v: f64, log: bool| if log { v.log10() } else { v };
    let (bx, by) = ((lin(xr.start, p.x.log), lin(xr.end, p.x.log)), (lin(yr.start, p.y.log), lin(yr.end, p.y.log)));
    for c in &p.curves {
        let col = c.color.rgb();
        let pts: Vec<(f64, f64)> = c.x.iter().copied().zip(c.y.iter().copied()).filter(|(x, y)| (!p.x.log || *x > 0.0) && (!p.y.log || *y > 0.0)).collect();
        // plotters does not clip: what lies outside the axes is cut away
        // here (a line at the axes' edge where it leaves them)
        let t: Vec<(f64, f64)> = pts.iter().map(|&(x, y)| (lin(x, p.x.log), lin(y, p.y.log))).collect();
        let back = |(x, y): (f64, f64)| (if p.x.log { 10f64.powf(x) } else { x }, if p.y.log { 10f64.powf(y) } else { y });
        let runs: Vec<Vec<(f64, f64)>> = clip(&t, bx, by).into_iter().map(|r| r.into_iter().map(back).collect()).collect();
        let drawn = if c.scatter {
            chart.draw_series(runs.iter().flatten().map(|&(x, y)| Circle::new((x, y), 3, col.filled()))).map_err(de)?
        } else if c.dashed {
            chart.draw_series(runs.into_iter().map(|r| DashedLineSeries::new(r, 7, 5, col.stroke_width(2))).flatten()).map_err(de)?
        } else {
            chart.draw_series(runs.into_iter().map(|r| PathElement::new(r, col.stroke_width(2)))).map_err(de)?
        };
        if !c.label.is_empty() {
            if c.scatter {
                drawn.label(&c.label).legend(move |(x, y)| Circle::new((x + 10, y), 3, col.filled()));
            } else {
                drawn.label(&c.label).legend(legend(col, c.dashed));
            }
        }
    }
    for l in &p.hlines {
        let col = l.color.rgb();
        let pts = vec![(xr.start, l.at), (xr.end, l.at)];
        let drawn = if l.dashed { chart.draw_series(DashedLineSeries::new(pts, 9, 6, col.stroke_width(2))).map_err(de)? } else { chart.draw_series(LineSeries::new(pts, col.stroke_width(2))).map_err(de)? };
        if !l.label.is_empty() {
            drawn.label(&l.label).legend(legend(col, l.dashed));
        }
    }
    for l in &p.vlines {
        let col = l.color.rgb();
        let pts = vec![(l.at, yr.start), (l.at, yr.end)];
        let drawn = if l.dashed { chart.draw_series(DashedLineSeries::new(pts, 9, 6, col.stroke_width(1))).map_err(de)? } else { chart.draw_series(LineSeries::new(pts, col.stroke_width(1))).map_err(de)? };
        if !l.label.is_empty() {
            drawn.label(&l.label).legend(legend(col, l.dashed));
        }
    }
    for m in &p.marks {
        let col = m.color.rgb();
        let font = (FAMILY, 13).into_font().color(&col);
        let at = EmptyElement::at((m.x, m.y)) + Circle::new((0, 0), 5, col.stroke_width(2));
        if m.label.is_empty() {
            chart.draw_series(std::iter::once(at)).map_err(de)?;
        } else {
            chart.draw_series(std::iter::once(at + Text::new(m.label.clone(), (7, -17), font))).map_err(de)?;
        }
    }
    let pos = match p.legend {
        Legend::UpperRight => Some(SeriesLabelPosition::UpperRight),
        Legend::UpperLeft => Some(SeriesLabelPosition::UpperLeft),
        Legend::LowerLeft => Some(SeriesLabelPosition::LowerLeft),
        Legend::LowerRight => Some(SeriesLabelPosition::LowerRight),
        Legend::None => None,
    };
    let labelled = p.curves.iter().any(|c| !c.label.is_empty()) || !p.bars.is_empty() || p.hlines.iter().chain(&p.vlines).any(|l| !l.label.is_empty());
    if let (Some(pos), true) = (pos, labelled) {
        chart
            .configure_series_labels()
            .position(pos)
            .background_style(WHITE.mix(0.85))
            .border_style(RGBColor(160, 160, 160))
            .label_font((FAMILY, 13).into_font())
            .draw()
            .map_err(de)?;
    }
    Ok(())
}

/// The runs of a polyline inside the box [x0, x1] x [y0, y1] (either
/// order), each ended where the line crosses the box's edge (Liang-Barsky
/// on each segment).
fn clip(pts: &[(f64, f64)], bx: (f64, f64), by: (f64, f64)) -> Vec<Vec<(f64, f64)>> {
    let (x0, x1) = (bx.0.min(bx.1), bx.0.max(bx.1));
    let (y0, y1) = (by.0.min(by.1), by.0.max(by.1));
    let inside = |(x, y): (f64, f64)| x >= x0 && x <= x1 && y >= y0 && y <= y1;
    let mut runs: Vec<Vec<(f64, f64)>> = vec![];
    let mut cur: Vec<(f64, f64)> = vec![];
    if pts.len() == 1 && inside(pts[0]) {
        return vec![pts.to_vec()];
    }
    for w in pts.windows(2) {
        let (a, b) = (w[0], w[1]);
        let (dx, dy) = (b.0 - a.0, b.1 - a.1);
        let (mut t0, mut t1) = (0f64, 1f64);
        let mut keep = true;
        for (p, q) in [(-dx, a.0 - x0), (dx, x1 - a.0), (-dy, a.1 - y0), (dy, y1 - a.1)] {
            if p == 0.0 {
                if q < 0.0 {
                    keep = false;
                }
            } else {
                let r = q / p;
                if p < 0.0 {
                    t0 = t0.max(r);
                } else {
                    t1 = t1.min(r);
                }
            }
        }
        if !keep || t0 > t1 {
            if !cur.is_empty() {
                runs.push(std::mem::take(&mut cur));
            }
            continue;
        }
        let s = (a.0 + t0 * dx, a.1 + t0 * dy);
        let e = (a.0 + t1 * dx, a.1 + t1 * dy);
        if cur.is_empty() || t0 > 0.0 {
            if !cur.is_empty() {
                runs.push(std::mem::take(&mut cur));
            }
            cur.push(s);
        }
        cur.push(e);
        if t1 < 1.0 {
            runs.push(std::mem::take(&mut cur));
        }
    }
    if !cur.is_empty() {
        runs.push(cur);
    }
    runs
}

/// Linear interpolation of y at x on a curve whose x rises (None outside
/// it): what a test reads off a plotted series.
pub fn y_at(x: &[f64], y: &[f64], at: f64) -> Option<f64> {
    let i = x.windows(2).position(|w| w[0] <= at && at <= w[1])?;
    let (x0, x1, y0, y1) = (x[i], x[i + 1], y[i], y[i + 1]);
    Some(if x1 == x0 { y0 } else { y0 + (y1 - y0) * (at - x0) / (x1 - x0) })
}

/// Where a curve first falls through `level` (x rising), interpolated
/// linearly in x between the two points around it, as ngspice's
/// `meas ... when v=level fall=1` does.
pub fn first_fall(x: &[f64], y: &[f64], level: f64) -> Option<f64> {
    let i = y.windows(2).position(|w| w[0] >= level && w[1] < level)?;
    let (x0, x1, y0, y1) = (x[i], x[i + 1], y[i], y[i + 1]);
    Some(x0 + (x1 - x0) * (level - y0) / (y1 - y0))
}

/// Where a curve last falls through `level` (`fall=last`).
pub fn last_fall(x: &[f64], y: &[f64], level: f64) -> Option<f64> {
    let i = y.windows(2).rposition(|w| w[0] >= level && w[1] < level)?;
    let (x0, x1, y0, y1) = (x[i], x[i + 1], y[i], y[i + 1]);
    Some(x0 + (x1 - x0) * (level - y0) / (y1 - y0))
}

/// What a PNG holds, read back: its size and how much of it is drawn.
#[derive(Debug, Clone, PartialEq)]
pub struct Picture {
    pub width: u32,
    pub height: u32,
    /// share of pixels that are not white
    pub inked: f64,
    /// distinct colours
    pub colors: usize,
}

/// Read a PNG back (size, ink, colours): a test's view of a picture.
pub fn inspect(png: &Path) -> Result<Picture> {
    let img = image::open(png).with_context(|| format!("{} does not read as a picture", png.display()))?.to_rgb8();
    let (w, h) = img.dimensions();
    let mut colors = std::collections::HashSet::new();
    let mut ink = 0usize;
    for p in img.pixels() {
        if p.0 != [255, 255, 255] {
            ink += 1;
        }
        if colors.len() < 100_000 {
            colors.insert(p.0);
        }
    }
    Ok(Picture { width: w, height: h, inked: ink as f64 / (w as f64 * h as f64).max(1.0), colors: colors.len() })
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn si_prefixes_and_trimming() {
        assert_eq!(si(1.5e7, "Hz"), "15 MHz");
        assert_eq!(si(-2e-3, "V"), "-2 mV");
        assert_eq!(si(936.13e-6, "V"), "936 uV");
        assert_eq!(si(1.0, "Hz"), "1 Hz");
        assert_eq!(si(1e3, ""), "1 k");
        assert_eq!(trim(0.5), "0.5");
        assert_eq!(trim(0.061234), "0.0612");
        assert_eq!(trim(-0.0001), "-0.0001");
        assert_eq!(trim(-0.0), "0");
        assert_eq!(trim(123.4), "123");
    }

    #[test]
    fn lines_are_clipped_at_the_axes() {
        // in, out over the top, back in: two runs ended at the edge
        let r = clip(&[(0.0, 0.0), (1.0, 2.0), (2.0, 0.0), (3.0, 0.0)], (0.0, 3.0), (0.0, 1.0));
        assert_eq!(r, vec![vec![(0.0, 0.0), (0.5, 1.0)], vec![(1.5, 1.0), (2.0, 0.0), (3.0, 0.0)]]);
        // wholly outside: nothing; a box given high to low: the same
        assert!(clip(&[(0.0, 5.0), (1.0, 6.0)], (0.0, 1.0), (0.0, 1.0)).is_empty());
        assert_eq!(clip(&[(0.0, 0.5), (1.0, 0.5)], (1.0, 0.0), (1.0, 0.0)), vec![vec![(0.0, 0.5), (1.0, 0.5)]]);
    }

    #[test]
    fn crossings_interpolate_as_meas_does() {
        let x = [1.0, 2.0, 3.0, 4.0];
        let y = [3.0, 1.0, -1.0, 1.0];
        assert_eq!(first_fall(&x, &y, 0.0), Some(2.5));
        assert_eq!(first_fall(&x, &y, 2.0), Some(1.5));
        assert_eq!(last_fall(&x, &[3.0, 1.0, 2.0, -2.0], 0.0), Some(3.5));
        assert_eq!(first_fall(&x, &y, 5.0), None);
        assert_eq!(y_at(&x, &y, 3.5), Some(0.0));
        assert_eq!(y_at(&x, &y, 0.5), None);
    }

    fn sample() -> Figure {
        let f: Vec<f64> = (0..=80).map(|k| 10f64.powf(k as f64 / 10.0)).collect();
        let db: Vec<f64> = f.iter().map(|f| 60.0 - 20.0 * (1.0 + (f / 1e3).powi(2)).sqrt().log10()).collect();
        Figure {
            title: "sample".into(),
            width: 640,
            height: 400,
            cols: 1,
            panels: vec![Panel {
                title: "a pole".into(),
                x: Axis::new("frequency").log().unit("Hz"),
                y: Axis::new("gain (dB)"),
                curves: vec![Curve::new("tt", Hue::Blue, f.clone(), db)],
                hlines: vec![Line { label: "0 dB".into(), color: Hue::Gray, at: 0.0, dashed: true }],
                marks: vec![Mark { label: "1 MHz".into(), color: Hue::Red, x: 1e6, y: 0.0 }],
                ..Panel::default()
            }],
        }
    }

    /// A figure draws to a PNG of its size with ink and colours on it, and
    /// its JSON reads back to the same figure.
    #[test]
    fn a_figure_draws_and_reads_back() {
        let d = std::env::temp_dir().join(format!("plots-draw-{}", std::process::id()));
        std::fs::create_dir_all(&d).unwrap();
        let f = sample();
        f.write(&d.join("s.json"), &d.join("s.png")).unwrap();
        let p = inspect(&d.join("s.png")).unwrap();
        assert_eq!((p.width, p.height), (640, 400));
        assert!(p.inked > 0.02 && p.colors > 3, "{p:?}");
        let back = Figure::read(&d.join("s.json")).unwrap();
        assert!(back.close_to(&f, 1e-6), "{back:?}");
        let mut moved = back.clone();
        moved.panels[0].curves[0].y[40] *= 1.0 + 1e-5;
        assert!(!moved.close_to(&f, 1e-6));
        // a blank picture reads as blank
        let blank = Figure { panels: vec![], ..f.clone() };
        assert!(blank.draw(&d.join("b.png")).is_err(), "a figure with no panel is refused");
        std::fs::remove_dir_all(&d).ok();
    }

    /// Figures that cannot be drawn faithfully are refused, naming what.
    #[test]
    fn bad_figures_are_refused() {
        let mut f = sample();
        f.panels[0].curves[0].y.pop();
        assert!(format!("{:#}", f.check().unwrap_err()).contains("81 x and 80 y"));
        let mut f = sample();
        f.panels[0].curves[0].y[3] = f64::NAN;
        assert!(format!("{:#}", f.check().unwrap_err()).contains("not finite"));
        let mut f = sample();
        f.panels[0].curves[0].x[0] = 0.0;
        assert!(format!("{:#}", f.check().unwrap_err()).contains("log x axis"));
        let mut f = sample();
        f.panels[0].bars.push(Bars { label: "h".into(), color: Hue::Gray, edges: vec![0.0, 1.0], counts: vec![1.0, 2.0] });
        assert!(format!("{:#}", f.check().unwrap_err()).contains("2 edges for 2 counts"));
    }
}
