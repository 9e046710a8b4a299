use std::fs;
use std::path::{Path, PathBuf};

use gds21::{GdsBoundary, GdsElement, GdsLibrary, GdsPoint, GdsStruct, GdsTextElem, GdsUnits};
use lef21::{
    LefDecimal, LefGeometry, LefLayerGeometries, LefLibrary, LefMacro, LefMacroClass, LefPin,
    LefPinDirection, LefPinUse, LefPoint, LefPort, LefShape,
};

use crate::error::{Error, Result};
use crate::geom::{Nm, Rect};
use crate::latchup;
use crate::layout::Layout;
use crate::netlist::{Circuit, NetId};
use crate::tech::Layer;

/// One description of a cell, from which its SPICE, GDS and LEF views are written.
#[derive(Clone, Debug)]
pub struct Cell {
    pub circuit: Circuit,
    pub layout: Layout,
}

impl Cell {
    pub fn name(&self) -> &str {
        &self.circuit.name
    }

    /// The cell of a drawn circuit and layout, moved to the origin. A layout that keeps some
    /// diffusion beyond the latch-up distance of its taps (LU.2 or LU.3) is refused.
    pub fn new(circuit: Circuit, layout: Layout) -> Result<Cell> {
        let mut cell = Cell { circuit, layout };
        cell.normalize();
        latchup::check(&cell.layout)?;
        Ok(cell)
    }

    /// Moves the layout so that its bounding box starts at the origin.
    pub fn normalize(&mut self) {
        if let Some(b) = self.layout.bbox() {
            self.layout.translate(-b.x0, -b.y0);
        }
    }

    pub fn size(&self) -> (Nm, Nm) {
        self.layout.bbox().map_or((0, 0), |b| (b.width(), b.height()))
    }

    /// Each n-well of the cell with the net of its taps and its area in nm2, as the well's
    /// capacitance to the substrate adds to that net. A well whose taps carry no net is named by
    /// None.
    pub fn wells(&self) -> Vec<(Option<NetId>, i128)> {
        let wells: Vec<Rect> = self.layout.on(Layer::Nwell).map(|s| s.rect).collect();
        let mut group: Vec<usize> = (0..wells.len()).collect();
        for i in 0..wells.len() {
            for j in 0..i {
                let (a, b) = (&wells[i], &wells[j]);
                let joined = a.x0 <= b.x1 && b.x0 <= a.x1 && a.y0 <= b.y1 && b.y0 <= a.y1;
                let (gi, gj) = (group[i], group[j]);
                if joined && gi != gj {
                    group.iter_mut().filter(|g| **g == gi).for_each(|g| *g = gj);
                }
            }
        }
        let mut found = Vec::new();
        let mut roots: Vec<usize> = group.clone();
        roots.sort_unstable();
        roots.dedup();
        for root in roots {
            let members: Vec<Rect> = (0..wells.len()).filter(|i| group[*i] == root).map(|i| wells[i]).collect();
            let taps: Vec<Rect> = self.layout.on(Layer::Tap).filter(|t| members.iter().any(|w| w.contains(&t.rect))).map(|t| t.rect).collect();
            let net = self.layout.on(Layer::Li).filter(|s| taps.iter().any(|t| t.overlaps(&s.rect))).find_map(|s| s.net);
            found.push((net, union_area(&members)));
        }
        found
    }

    pub fn spice(&self) -> String {
        self.circuit.spice()
    }

    pub fn gds(&self) -> GdsLibrary {
        let mut top = GdsStruct::new(self.name());
        for s in &self.layout.shapes {
            let (layer, datatype) = s.layer.gds();
            top.elems.push(GdsElement::GdsBoundary(GdsBoundary {
                layer,
                datatype,
                xy: outline(&s.rect),
                ..Default::default()
            }));
        }
        for l in &self.layout.labels {
            let (layer, texttype) = l.layer.label_gds().expect("labels sit on routing layers");
            top.elems.push(GdsElement::GdsTextElem(GdsTextElem {
                string: self.circuit.net_name(l.net).to_string(),
                layer,
                texttype,
                xy: GdsPoint::new(l.at.x as i32, l.at.y as i32),
                ..Default::default()
            }));
        }
        let mut lib = GdsLibrary::new(self.name());
        lib.units = GdsUnits::new(1e-3, 1e-9);
        lib.structs.push(top);
        lib
    }

    pub fn lef(&self) -> LefLibrary {
        let (w, h) = self.size();
        let mut mac = LefMacro::new(self.name());
        mac.class = Some(LefMacroClass::Block { tp: None });
        mac.origin = Some(LefPoint::new(0, 0));
        mac.size = Some((um(w), um(h)));
        for port in &self.circuit.ports {
            let name = self.circuit.net_name(*port).to_string();
            let use_ = match name.as_str() {
                "VDD" => LefPinUse::Power,
                "VSS" => LefPinUse::Ground,
                _ => LefPinUse::Signal,
            };
            let layers = self.lef_layers(|net| net == Some(*port));
            mac.pins.push(LefPin {
                name,
                ports: vec![LefPort { class: None, layers }],
                direction: Some(LefPinDirection::Inout),
                use_: Some(use_),
                ..Default::default()
            });
        }
        mac.obs = self.lef_layers(|net| net.map_or(true, |n| !self.circuit.is_port(n)));
        let mut lib = LefLibrary::new();
        lib.version = Some(LefDecimal::new(58, 1));
        lib.macros.push(mac);
        lib
    }

    fn lef_layers(&self, keep: impl Fn(Option<NetId>) -> bool) -> Vec<LefLayerGeometries> {
        let mut out = Vec::new();
        for layer in [Layer::Li, Layer::Met1, Layer::Met2, Layer::Met3, Layer::Met4, Layer::Met5] {
            let geometries: Vec<LefGeometry> = self
                .layout
                .on(layer)
                .filter(|s| keep(s.net))
                .map(|s| {
                    LefGeometry::Shape(LefShape::Rect(
                        LefPoint::new(um(s.rect.x0), um(s.rect.y0)),
                        LefPoint::new(um(s.rect.x1), um(s.rect.y1)),
                    ))
                })
                .collect();
            if !geometries.is_empty() {
                out.push(LefLayerGeometries {
                    layer_name: layer.lef_name().unwrap().to_string(),
                    geometries,
                    ..Default::default()
                });
            }
        }
        out
    }

    /// Writes DIR/gds/NAME.gds, DIR/lef/NAME.lef and DIR/spice/NAME.spice.
    pub fn write_views(&self, dir: &Path) -> Result<Vec<PathBuf>> {
        let name = self.name();
        let gds_path = dir.join("gds").join(format!("{name}.gds"));
        let lef_path = dir.join("lef").join(format!("{name}.lef"));
        let spice_path = dir.join("spice").join(format!("{name}.spice"));
        let lef_text = self.lef().to_string().map_err(|e| Error::Output(format!("{name}.lef: {e:?}")))?;
        let mut gds_bytes = Vec::new();
        self.gds()
            .write(&mut gds_bytes)
            .map_err(|e| Error::Output(format!("{name}.gds: {e:?}")))?;
        write_atomic(&gds_path, &gds_bytes)?;
        write_atomic(&lef_path, lef_text.as_bytes())?;
        write_atomic(&spice_path, self.spice().as_bytes())?;
        Ok(vec![gds_path, lef_path, spice_path])
    }
}

fn um(nm: Nm) -> LefDecimal {
    LefDecimal::new(nm, 3).normalize()
}

fn outline(r: &Rect) -> Vec<GdsPoint> {
    let p = |x: Nm, y: Nm| GdsPoint::new(x as i32, y as i32);
    vec![p(r.x0, r.y0), p(r.x1, r.y0), p(r.x1, r.y1), p(r.x0, r.y1), p(r.x0, r.y0)]
}

/// Writes beside the target and renames, so a failed run never leaves half a file.
fn write_atomic(path: &Path, bytes: &[u8]) -> Result<()> {
    let dir = path.parent().unwrap_or(Path::new("."));
    fs::create_dir_all(dir).map_err(|e| Error::Output(format!("{}: {e}", dir.display())))?;
    let tmp = path.with_extension("partial");
    fs::write(&tmp, bytes).map_err(|e| Error::Output(format!("{}: {e}", tmp.display())))?;
    fs::rename(&tmp, path).map_err(|e| Error::Output(format!("{}: {e}", path.display())))
}

/// The area that a set of rectangles covers, each point counted once.
fn union_area(rects: &[Rect]) -> i128 {
    let mut xs: Vec<Nm> = rects.iter().flat_map(|r| [r.x0, r.x1]).collect();
    let mut ys: Vec<Nm> = rects.iter().flat_map(|r| [r.y0, r.y1]).collect();
    xs.sort_unstable();
    xs.dedup();
    ys.sort_unstable();
    ys.dedup();
    let mut area = 0i128;
    for x in xs.windows(2) {
        for y in ys.windows(2) {
            let cell = Rect::new(x[0], y[0], x[1], y[1]);
            if rects.iter().any(|r| r.contains(&cell)) {
                area += cell.area();
            }
        }
    }
    area
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn overlapping_wells_count_their_shared_area_once() {
        let (a, b) = (Rect::new(0, 0, 10, 10), Rect::new(5, 5, 15, 15));
        assert_eq!(union_area(&[a, b]), 175);
        assert_eq!(union_area(&[b, a]), 175);
        assert_eq!(union_area(&[a, Rect::new(20, 0, 30, 10)]), 200);
        assert_eq!(union_area(&[a, a]), 100);
        assert_eq!(union_area(&[]), 0);
    }
}
