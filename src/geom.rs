use crate::error::{illegal, Result};

/// Length in nanometres. Every drawn coordinate is a multiple of [`GRID`].
pub type Nm = i64;

pub const GRID: Nm = 5;

/// Converts a length in micrometres to nanometres, refusing values off the 5 nm grid.
pub fn nm_from_um(what: &str, um: f64) -> Result<Nm> {
    if !um.is_finite() {
        return illegal(format!("{what} = {um} um is not a number"));
    }
    let nm = (um * 1000.0).round();
    if (nm - um * 1000.0).abs() > 1e-3 || (nm as Nm) % GRID != 0 {
        return illegal(format!("{what} = {um} um is off the {GRID} nm grid"));
    }
    Ok(nm as Nm)
}

/// Rounds down to the grid.
pub fn snap_down(value: Nm) -> Nm {
    value.div_euclid(GRID) * GRID
}

/// Rounds up to the grid.
pub fn snap_up(value: Nm) -> Nm {
    -snap_down(-value)
}

/// Formats nanometres as micrometres with no trailing zeros (1500 -> "1.5").
pub fn um_text(nm: Nm) -> String {
    let sign = if nm < 0 { "-" } else { "" };
    let whole = nm.abs() / 1000;
    let frac = nm.abs() % 1000;
    if frac == 0 {
        format!("{sign}{whole}")
    } else {
        let digits = format!("{frac:03}");
        format!("{sign}{whole}.{}", digits.trim_end_matches('0'))
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash)]
pub struct Point {
    pub x: Nm,
    pub y: Nm,
}

/// Axis-aligned rectangle, always stored with x0 <= x1 and y0 <= y1.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash)]
pub struct Rect {
    pub x0: Nm,
    pub y0: Nm,
    pub x1: Nm,
    pub y1: Nm,
}

impl Rect {
    pub fn new(xa: Nm, ya: Nm, xb: Nm, yb: Nm) -> Rect {
        Rect { x0: xa.min(xb), y0: ya.min(yb), x1: xa.max(xb), y1: ya.max(yb) }
    }

    pub fn width(&self) -> Nm {
        self.x1 - self.x0
    }

    pub fn height(&self) -> Nm {
        self.y1 - self.y0
    }

    pub fn area(&self) -> i128 {
        self.width() as i128 * self.height() as i128
    }

    pub fn center(&self) -> Point {
        Point { x: snap_down((self.x0 + self.x1) / 2), y: snap_down((self.y0 + self.y1) / 2) }
    }

    pub fn grow(&self, by: Nm) -> Rect {
        Rect::new(self.x0 - by, self.y0 - by, self.x1 + by, self.y1 + by)
    }

    pub fn grow_xy(&self, dx: Nm, dy: Nm) -> Rect {
        Rect::new(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)
    }

    pub fn translate(&self, dx: Nm, dy: Nm) -> Rect {
        Rect::new(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)
    }

    /// Mirrors about the x axis.
    pub fn flip_y(&self) -> Rect {
        Rect::new(self.x0, -self.y1, self.x1, -self.y0)
    }

    pub fn union(&self, other: &Rect) -> Rect {
        Rect::new(self.x0.min(other.x0), self.y0.min(other.y0), self.x1.max(other.x1), self.y1.max(other.y1))
    }

    pub fn contains(&self, other: &Rect) -> bool {
        self.x0 <= other.x0 && self.y0 <= other.y0 && self.x1 >= other.x1 && self.y1 >= other.y1
    }

    /// True where the two share area (touching edges do not count).
    pub fn overlaps(&self, other: &Rect) -> bool {
        self.x0 < other.x1 && other.x0 < self.x1 && self.y0 < other.y1 && other.y0 < self.y1
    }

    /// The parts of this rectangle outside `other`, as up to four rectangles.
    pub fn minus(&self, other: &Rect) -> Vec<Rect> {
        if !self.overlaps(other) {
            return vec![*self];
        }
        let mut parts = Vec::new();
        if other.y0 > self.y0 {
            parts.push(Rect::new(self.x0, self.y0, self.x1, other.y0));
        }
        if other.y1 < self.y1 {
            parts.push(Rect::new(self.x0, other.y1, self.x1, self.y1));
        }
        let (y0, y1) = (self.y0.max(other.y0), self.y1.min(other.y1));
        if other.x0 > self.x0 {
            parts.push(Rect::new(self.x0, y0, other.x0, y1));
        }
        if other.x1 < self.x1 {
            parts.push(Rect::new(other.x1, y0, self.x1, y1));
        }
        parts
    }

    pub fn on_grid(&self) -> bool {
        [self.x0, self.y0, self.x1, self.y1].iter().all(|v| v % GRID == 0)
    }
}

/// Bounding box of a set of rectangles, or None for an empty set.
pub fn bbox<'a>(rects: impl IntoIterator<Item = &'a Rect>) -> Option<Rect> {
    rects.into_iter().fold(None, |acc, r| Some(acc.map_or(*r, |a: Rect| a.union(r))))
}

/// Places `count` cuts of size `cut` at `pitch` along [lo, hi], centred on the grid.
/// Returns the lower edge of each cut.
pub fn cut_positions(lo: Nm, hi: Nm, cut: Nm, pitch: Nm) -> Vec<Nm> {
    let span = hi - lo;
    if span < cut {
        return Vec::new();
    }
    let count = (span - cut) / pitch + 1;
    let used = (count - 1) * pitch + cut;
    let start = lo + snap_down((span - used) / 2);
    (0..count).map(|i| start + i * pitch).collect()
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn grid_conversion() {
        assert_eq!(nm_from_um("w", 0.42).unwrap(), 420);
        assert_eq!(nm_from_um("w", 2.0).unwrap(), 2000);
        assert!(nm_from_um("w", 0.423).is_err());
        assert!(nm_from_um("w", f64::NAN).is_err());
        assert_eq!(um_text(1500), "1.5");
        assert_eq!(um_text(420), "0.42");
        assert_eq!(um_text(-5), "-0.005");
        assert_eq!(um_text(2000), "2");
    }

    #[test]
    fn minus_leaves_what_is_outside() {
        let a = Rect::new(0, 0, 100, 50);
        assert_eq!(a.minus(&Rect::new(200, 0, 300, 50)), vec![a]);
        assert_eq!(a.minus(&Rect::new(100, 0, 300, 50)), vec![a], "touching edges take nothing");
        assert!(a.minus(&a.grow(5)).is_empty());
        let parts = a.minus(&Rect::new(40, 10, 60, 20));
        assert_eq!(parts.iter().map(|r| r.area()).sum::<i128>(), a.area() - 200);
        for (i, p) in parts.iter().enumerate() {
            assert!(a.contains(p) && !p.overlaps(&Rect::new(40, 10, 60, 20)));
            assert!(parts[i + 1..].iter().all(|q| !p.overlaps(q)));
        }
        assert_eq!(a.minus(&Rect::new(-10, -10, 50, 60)), vec![Rect::new(50, 0, 100, 50)]);
    }

    #[test]
    fn cuts_are_centred() {
        let cuts = cut_positions(0, 1000, 170, 340);
        assert_eq!(cuts.len(), 3);
        assert_eq!(cuts[0] - 0, 1000 - (cuts[2] + 170));
        assert!(cut_positions(0, 100, 170, 340).is_empty());
    }
}
