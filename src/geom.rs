/// Axis-aligned rectangle in nm.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct Rect {
    pub x0: i64,
    pub y0: i64,
    pub x1: i64,
    pub y1: i64,
}

impl Rect {
    pub fn new(x0: i64, y0: i64, x1: i64, y1: i64) -> Rect {
        Rect { x0: x0.min(x1), y0: y0.min(y1), x1: x0.max(x1), y1: y0.max(y1) }
    }

    /// A square or rectangle of the given size centred on (x, y).
    pub fn centred(x: i64, y: i64, width: i64, height: i64) -> Rect {
        Rect::new(x - width / 2, y - height / 2, x - width / 2 + width, y - height / 2 + height)
    }

    pub fn grow(&self, dx: i64, dy: i64) -> Rect {
        Rect::new(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)
    }

    pub fn width(&self) -> i64 {
        self.x1 - self.x0
    }

    pub fn height(&self) -> i64 {
        self.y1 - self.y0
    }

    pub fn centre(&self) -> (i64, i64) {
        ((self.x0 + self.x1) / 2, (self.y0 + self.y1) / 2)
    }

    pub fn union(&self, other: &Rect) -> Rect {
        Rect::new(self.x0.min(other.x0), self.y0.min(other.y0), self.x1.max(other.x1), self.y1.max(other.y1))
    }

    /// Where this rectangle of a subcell lands when the subcell is placed as `instance`.
    pub fn placed(&self, instance: &Instance) -> Rect {
        let flip = if instance.mirrored { -1 } else { 1 };
        Rect::new(
            self.x0 + instance.x,
            flip * self.y0 + instance.y,
            self.x1 + instance.x,
            flip * self.y1 + instance.y,
        )
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct Shape {
    pub layer: &'static str,
    pub rect: Rect,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Label {
    pub layer: &'static str,
    pub text: String,
    pub x: i64,
    pub y: i64,
}

/// A placed subcell, mirrored about its own x axis before the shift when `mirrored`.
#[derive(Debug, Clone, PartialEq)]
pub struct Instance {
    pub cell: String,
    pub x: i64,
    pub y: i64,
    pub mirrored: bool,
}

/// One layout cell: shapes, port labels and placed subcells.
#[derive(Debug, Clone, PartialEq, Default)]
pub struct Cell {
    pub name: String,
    pub shapes: Vec<Shape>,
    pub labels: Vec<Label>,
    pub instances: Vec<Instance>,
}

impl Cell {
    pub fn new(name: impl Into<String>) -> Cell {
        Cell { name: name.into(), ..Default::default() }
    }

    pub fn add(&mut self, layer: &'static str, rect: Rect) {
        self.shapes.push(Shape { layer, rect });
    }

    pub fn label(&mut self, layer: &'static str, text: &str, at: (i64, i64)) {
        self.labels.push(Label { layer, text: text.to_string(), x: at.0, y: at.1 });
    }

    pub fn on(&self, layer: &str) -> impl Iterator<Item = &Rect> {
        self.shapes.iter().filter(move |s| s.layer == layer).map(|s| &s.rect)
    }

    /// Bounding box of the cell's own shapes.
    pub fn bbox(&self) -> Option<Rect> {
        self.shapes.iter().map(|s| s.rect).reduce(|a, b| a.union(&b))
    }
}

/// The nearest multiple of `grid` at or above `nm`.
pub fn snap_up(nm: i64, grid: i64) -> i64 {
    (nm + grid - 1).div_euclid(grid) * grid
}

/// The nearest multiple of `grid` at or below `nm`.
pub fn snap_down(nm: i64, grid: i64) -> i64 {
    nm.div_euclid(grid) * grid
}

/// Positions of `count` cuts of size `cut` and spacing `space`, centred in [lo, hi].
pub fn cut_row(lo: i64, hi: i64, cut: i64, space: i64, grid: i64) -> Vec<i64> {
    let length = hi - lo;
    if length < cut {
        return Vec::new();
    }
    let count = (length - cut) / (cut + space) + 1;
    let span = count * cut + (count - 1) * space;
    let start = lo + snap_down((length - span) / 2, grid);
    (0..count).map(|i| start + i * (cut + space)).collect()
}
