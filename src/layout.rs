use crate::geom::{bbox, Point, Rect};
use crate::netlist::NetId;
use crate::tech::Layer;

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Shape {
    pub layer: Layer,
    pub rect: Rect,
    /// The net a conducting shape belongs to; None for wells, implants and markers
    pub net: Option<NetId>,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Label {
    pub layer: Layer,
    pub at: Point,
    pub net: NetId,
}

/// Flat geometry of one cell.
#[derive(Clone, Debug, Default)]
pub struct Layout {
    pub shapes: Vec<Shape>,
    pub labels: Vec<Label>,
}

impl Layout {
    pub fn add(&mut self, layer: Layer, rect: Rect, net: Option<NetId>) {
        self.shapes.push(Shape { layer, rect, net });
    }

    pub fn wire(&mut self, layer: Layer, rect: Rect, net: NetId) {
        self.add(layer, rect, Some(net));
    }

    pub fn label(&mut self, layer: Layer, rect: Rect, net: NetId) {
        self.labels.push(Label { layer, at: rect.center(), net });
    }

    pub fn on(&self, layer: Layer) -> impl Iterator<Item = &Shape> {
        self.shapes.iter().filter(move |s| s.layer == layer)
    }

    /// The shape of the label's net, on its layer, that the label's point lies on.
    pub fn under(&self, label: &Label) -> Option<Rect> {
        let at = Rect::new(label.at.x, label.at.y, label.at.x, label.at.y);
        self.on(label.layer).find(|s| s.net == Some(label.net) && s.rect.contains(&at)).map(|s| s.rect)
    }

    pub fn layer_bbox(&self, layer: Layer) -> Option<Rect> {
        bbox(self.on(layer).map(|s| &s.rect))
    }

    pub fn bbox(&self) -> Option<Rect> {
        bbox(self.shapes.iter().map(|s| &s.rect))
    }

    pub fn translate(&mut self, dx: i64, dy: i64) {
        for s in &mut self.shapes {
            s.rect = s.rect.translate(dx, dy);
        }
        for l in &mut self.labels {
            l.at = Point { x: l.at.x + dx, y: l.at.y + dy };
        }
    }

    /// Mirrors every shape and label about the x axis.
    pub fn flip_y(&mut self) {
        for s in &mut self.shapes {
            s.rect = s.rect.flip_y();
        }
        for l in &mut self.labels {
            l.at.y = -l.at.y;
        }
    }

    pub fn extend(&mut self, other: Layout) {
        self.shapes.extend(other.shapes);
        self.labels.extend(other.labels);
    }
}
