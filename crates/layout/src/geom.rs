//! Integer-nanometre geometry. Every coordinate the generator writes is a
//! multiple of `kit::rules::GRID` (5 nm); `Rect::on_grid` says whether one is.

use kit::rules::GRID;

#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash, PartialOrd, Ord, Default)]
pub struct Point {
    pub x: i64,
    pub y: i64,
}

impl Point {
    pub const fn new(x: i64, y: i64) -> Point {
        Point { x, y }
    }
}

/// An axis-aligned rectangle, lower-left (x0, y0) to upper-right (x1, y1).
#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash, PartialOrd, Ord, Default)]
pub struct Rect {
    pub x0: i64,
    pub y0: i64,
    pub x1: i64,
    pub y1: i64,
}

impl Rect {
    /// From two corners in any order.
    pub fn new(xa: i64, ya: i64, xb: i64, yb: i64) -> Rect {
        Rect { x0: xa.min(xb), y0: ya.min(yb), x1: xa.max(xb), y1: ya.max(yb) }
    }
    /// A `w` by `h` rectangle centred on `c` (w and h even multiples of the grid
    /// keep the result on grid).
    pub fn centred(c: Point, w: i64, h: i64) -> Rect {
        Rect::new(c.x - w / 2, c.y - h / 2, c.x + w - w / 2, c.y + h - h / 2)
    }
    pub fn width(&self) -> i64 {
        self.x1 - self.x0
    }
    pub fn height(&self) -> i64 {
        self.y1 - self.y0
    }
    pub fn area(&self) -> i64 {
        self.width() * self.height()
    }
    pub fn centre(&self) -> Point {
        Point::new((self.x0 + self.x1) / 2, (self.y0 + self.y1) / 2)
    }
    pub fn cx(&self) -> i64 {
        (self.x0 + self.x1) / 2
    }
    pub fn cy(&self) -> i64 {
        (self.y0 + self.y1) / 2
    }
    /// Grown by `d` on every side (negative shrinks).
    pub fn grow(&self, d: i64) -> Rect {
        Rect::new(self.x0 - d, self.y0 - d, self.x1 + d, self.y1 + d)
    }
    pub fn grow_xy(&self, dx: i64, dy: i64) -> Rect {
        Rect::new(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)
    }
    pub fn shift(&self, dx: i64, dy: i64) -> Rect {
        Rect { x0: self.x0 + dx, y0: self.y0 + dy, x1: self.x1 + dx, y1: self.y1 + dy }
    }
    /// Smallest rectangle holding both.
    pub fn hull(&self, o: &Rect) -> Rect {
        Rect { x0: self.x0.min(o.x0), y0: self.y0.min(o.y0), x1: self.x1.max(o.x1), y1: self.y1.max(o.y1) }
    }
    /// Mirror about the horizontal line y = `axis2 / 2` (axis given doubled so
    /// that half-grid axes stay exact).
    pub fn mirror_y(&self, axis2: i64) -> Rect {
        Rect::new(self.x0, axis2 - self.y0, self.x1, axis2 - self.y1)
    }
    /// Mirror about the vertical line x = `axis2 / 2`.
    pub fn mirror_x(&self, axis2: i64) -> Rect {
        Rect::new(axis2 - self.x0, self.y0, axis2 - self.x1, self.y1)
    }
    /// True if the interiors overlap or the edges touch.
    pub fn touches(&self, o: &Rect) -> bool {
        self.x0 <= o.x1 && o.x0 <= self.x1 && self.y0 <= o.y1 && o.y0 <= self.y1
    }
    /// True if the interiors overlap.
    pub fn overlaps(&self, o: &Rect) -> bool {
        self.x0 < o.x1 && o.x0 < self.x1 && self.y0 < o.y1 && o.y0 < self.y1
    }
    pub fn contains(&self, o: &Rect) -> bool {
        self.x0 <= o.x0 && self.y0 <= o.y0 && self.x1 >= o.x1 && self.y1 >= o.y1
    }
    pub fn on_grid(&self) -> bool {
        [self.x0, self.y0, self.x1, self.y1].iter().all(|v| v.rem_euclid(GRID) == 0)
    }
    /// Euclidean-free (Manhattan) gap between two rectangles: the larger of the
    /// x and y gaps, 0 or negative if they touch or overlap.
    pub fn gap(&self, o: &Rect) -> i64 {
        let gx = (o.x0 - self.x1).max(self.x0 - o.x1);
        let gy = (o.y0 - self.y1).max(self.y0 - o.y1);
        gx.max(gy)
    }
}

/// Hull of many rectangles, `None` if there are none.
pub fn hull_of<'a>(rects: impl IntoIterator<Item = &'a Rect>) -> Option<Rect> {
    rects.into_iter().fold(None, |acc: Option<Rect>, r| Some(acc.map_or(*r, |a| a.hull(r))))
}

/// Positions of `n` cuts of size `cut` at pitch `cut + space` centred in the
/// span [a, b]; as many as fit, at least one (centred) if `allow_one`.
pub fn cut_row(a: i64, b: i64, cut: i64, space: i64) -> Vec<i64> {
    let len = b - a;
    if len < cut {
        return vec![];
    }
    let pitch = cut + space;
    let n = (len - cut) / pitch + 1;
    let used = n * cut + (n - 1) * space;
    let start = a + kit::rules::snap_down((len - used) / 2);
    (0..n).map(|i| start + i * pitch).collect()
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn cut_rows_fit_and_centre() {
        let v = cut_row(0, 1000, 170, 170);
        assert_eq!(v.len(), 3);
        assert!(v[0] >= 0 && v[2] + 170 <= 1000);
        assert!(v.iter().all(|x| x % GRID == 0));
        assert!(cut_row(0, 100, 170, 170).is_empty());
    }

    #[test]
    fn mirror_and_gap() {
        let r = Rect::new(0, 0, 10, 20);
        assert_eq!(r.mirror_y(40), Rect::new(0, 20, 10, 40));
        assert_eq!(r.gap(&Rect::new(30, 0, 40, 5)), 20);
        assert!(r.gap(&Rect::new(5, 5, 6, 6)) < 0);
    }
}
