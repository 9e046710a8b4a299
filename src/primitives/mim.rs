use crate::error::{illegal, Result};
use crate::geom::{bbox, cut_positions, nm_from_um, snap_down, um_text, Nm, Rect};
use crate::layout::Layout;
use crate::netlist::{Circuit, NetId};
use crate::tech::rules::*;
use crate::tech::Layer;
use crate::Cell;

pub const MAX_UNIT: Nm = 30_000;
pub const MAX_UNITS_PER_SIDE: u32 = 8;

/// Width of the met4 exit to the C pin, the narrowest legal unit
pub const EXIT: Nm = CAPM_1.value;

/// Clearance from the top plates' met4 to the shield ring
pub const SHIELD_GAP: Nm = M4_5AB.value;

/// Width of the shield ring: one via4 with met5's enclosure on either side
pub const SHIELD_RING: Nm = VIA4_1.value + 2 * M5_3.value;

/// How far the met5 plane reaches past every capm shape
pub const PLANE_MARGIN: Nm = SHIELD_GAP + SHIELD_RING;

/// An array of square cap_mim_m3_1 units at the minimum capm spacing, with one met3 bottom
/// plate at VSS and the top plates joined on met4 to C. A met5 plane and a met4 ring, both at
/// VSS, shield the top plates.
///
/// The top plates are one met4 sheet over the whole array. Narrow met4 joins between plates
/// wider than 3 um trip Magic's met4.5a, which measures the parts of a join near each plate as
/// separate features.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Mim {
    pub unit: Nm,
    pub rows: u32,
    pub cols: u32,
}

/// The shield around an array: the met5 plane, the met4 ring pieces and the ring's one gap.
#[derive(Clone, Debug, PartialEq)]
pub struct Shield {
    pub plane: Rect,
    pub inner: Rect,
    pub ring: Vec<Rect>,
    pub gap: Rect,
}

impl Mim {
    pub fn new(unit_um: f64, rows: u32, cols: u32) -> Result<Mim> {
        let unit = nm_from_um("unit", unit_um)?;
        if unit < CAPM_1.value {
            return illegal(format!("unit = {unit_um} um is under the {} minimum of {} um", CAPM_1.name, um_text(CAPM_1.value)));
        }
        if unit > MAX_UNIT {
            return illegal(format!("unit = {unit_um} um is over the {} um that a unit may have", um_text(MAX_UNIT)));
        }
        for (what, count) in [("rows", rows), ("cols", cols)] {
            if count == 0 || count > MAX_UNITS_PER_SIDE {
                return illegal(format!("{what} = {count}: an array has 1 to {MAX_UNITS_PER_SIDE} {what}"));
            }
        }
        Ok(Mim { unit, rows, cols })
    }

    pub fn pitch(&self) -> Nm {
        self.unit + CAPM_2A.value
    }

    /// The capm shape of every unit, row by row from the lower left.
    pub fn units(&self) -> Vec<Rect> {
        let mut units = Vec::new();
        for row in 0..self.rows as Nm {
            for col in 0..self.cols as Nm {
                let (x, y) = (col * self.pitch(), row * self.pitch());
                units.push(Rect::new(x, y, x + self.unit, y + self.unit));
            }
        }
        units
    }

    /// The exit's met4, below the middle unit of the bottom row, as an x range.
    fn exit(&self) -> (Nm, Nm) {
        let x0 = (self.cols / 2) as Nm * self.pitch() + snap_down((self.unit - EXIT) / 2);
        (x0, x0 + EXIT)
    }

    pub fn cell(&self, name: &str) -> Result<Cell> {
        let mut circuit = Circuit::new(name);
        let c = circuit.port("C");
        let vss = circuit.port("VSS");
        let mut layout = Layout::default();
        let units = self.units();
        let array = bbox(units.iter()).expect("an array has a unit");
        let exit = self.exit();
        let shield = shield(array, exit);

        // units, their contacts and the top plate
        self.draw_units(&units, &mut circuit, &mut layout, c, vss);
        layout.wire(Layer::Met4, array, c);
        let cut = VIA3_1.value;
        let cut_pitch = VIA3_1.value + VIA3_2.value;

        // exit through the ring's gap
        let out = Rect::new(exit.0, shield.plane.y0, exit.1, array.y0);
        layout.wire(Layer::Met4, out, c);
        layout.label(Layer::Met4, Rect::new(exit.0, shield.plane.y0, exit.1, shield.inner.y0), c);

        // bottom plate, ring and plane
        layout.wire(Layer::Met3, shield.plane, vss);
        for piece in &shield.ring {
            layout.wire(Layer::Met4, *piece, vss);
        }
        layout.wire(Layer::Met5, shield.plane, vss);
        let top = Rect::new(shield.plane.x0, shield.inner.y1, shield.plane.x1, shield.plane.y1);
        layout.label(Layer::Met4, top, vss);

        // via3 from the ring down to the bottom plate, in the four corners of the ring
        let (outer, inner) = (shield.plane, shield.inner);
        let edge = VIA3_5.value.max(M4_3.value);
        for (x0, x1) in [(outer.x0, inner.x0), (inner.x1, outer.x1)] {
            for (y0, y1) in [(outer.y0, inner.y0), (inner.y1, outer.y1)] {
                for x in cut_positions(x0 + edge, x1 - edge, cut, cut_pitch) {
                    for y in cut_positions(y0 + edge, y1 - edge, cut, cut_pitch) {
                        layout.add(Layer::Via3, Rect::new(x, y, x + cut, y + cut), None);
                    }
                }
            }
        }

        // via4 along the ring between its corners, up to the plane
        let via4 = VIA4_1.value;
        let via4_pitch = VIA4_1.value + VIA4_2.value;
        // the top and bottom lanes stop short so that they keep via4.2 from the side lanes
        let (bottom, top_lane) = (outer.y0 + M5_3.value, inner.y1 + M5_3.value);
        let clear = VIA4_2.value - M5_3.value;
        let across_x = [
            (inner.x0 + clear, inner.x1 - clear, top_lane),
            (inner.x0 + clear, shield.gap.x0 - VIA4_4.value, bottom),
            (shield.gap.x1 + VIA4_4.value, inner.x1 - clear, bottom),
        ];
        for (x0, x1, y) in across_x {
            for x in cut_positions(x0, x1, via4, via4_pitch) {
                layout.add(Layer::Via4, Rect::new(x, y, x + via4, y + via4), None);
            }
        }
        for x in [outer.x0 + M5_3.value, inner.x1 + M5_3.value] {
            for y in cut_positions(inner.y0, inner.y1, via4, via4_pitch) {
                layout.add(Layer::Via4, Rect::new(x, y, x + via4, y + via4), None);
            }
        }

        Cell::new(circuit, layout)
    }
}

impl Mim {
    /// Each unit's capm with its via3 cuts onto the top plate, and a MiM device from `top` to
    /// `bottom` for each.
    fn draw_units(&self, units: &[Rect], circuit: &mut Circuit, layout: &mut Layout, top: NetId, bottom: NetId) {
        let cut = VIA3_1.value;
        let cut_pitch = VIA3_1.value + VIA3_2.value;
        for u in units {
            circuit.add_mim(top, bottom, self.unit, self.unit);
            layout.add(Layer::Capm, *u, None);
            for x in cut_positions(u.x0 + CAPM_4.value, u.x1 - CAPM_4.value, cut, cut_pitch) {
                for y in cut_positions(u.y0 + CAPM_4.value, u.y1 - CAPM_4.value, cut, cut_pitch) {
                    layout.add(Layer::Via3, Rect::new(x, y, x + cut, y + cut), None);
                }
            }
        }
    }

    /// The array without its shield, for a capacitor whose bottom plate is not at VSS: the top
    /// plates (C) on a met4 sheet that leaves to the right, down a via3 onto a met3 pad, and the
    /// bottom plate (B) on met3. No metal of another net may pass over it, and met3 of any other
    /// net, the pad too, keeps capm.2b from the bottom plate.
    pub fn bare_cell(&self, name: &str) -> Result<Cell> {
        let mut circuit = Circuit::new(name);
        let c = circuit.port("C");
        let b = circuit.port("B");
        let mut layout = Layout::default();
        let units = self.units();
        let array = bbox(units.iter()).expect("an array has a unit");
        self.draw_units(&units, &mut circuit, &mut layout, c, b);
        let cut = VIA3_1.value;
        let plate = array.grow(CAPM_3.value);
        layout.wire(Layer::Met3, plate, b);
        layout.label(Layer::Met3, plate, b);

        // the top plate's exit, level with the middle of the array
        let pad_side = cut + 2 * VIA3_5.value;
        let y = snap_down(array.center().y - pad_side / 2);
        let pad = Rect::new(plate.x1 + CAPM_2B.value, y, plate.x1 + CAPM_2B.value + pad_side, y + pad_side);
        layout.wire(Layer::Met4, array, c);
        layout.wire(Layer::Met4, Rect::new(array.x0, pad.y0, pad.x1, pad.y1), c);
        layout.wire(Layer::Met3, pad, c);
        let via = pad.grow(-VIA3_5.value);
        layout.add(Layer::Via3, via, None);
        layout.label(Layer::Met3, pad, c);
        Cell::new(circuit, layout)
    }
}

/// The shield of an array whose capm shapes fill `array`: a met4 ring SHIELD_GAP outside the
/// top plates, cut across its bottom side where the exit (an x range) leaves, and a met5 plane
/// over the ring's outer edge.
pub fn shield(array: Rect, exit: (Nm, Nm)) -> Shield {
    let inner = array.grow(SHIELD_GAP);
    let outer = inner.grow(SHIELD_RING);
    let gap = Rect::new(exit.0 - M4_5AB.value, outer.y0, exit.1 + M4_5AB.value, inner.y0);
    let pieces = [
        Rect::new(outer.x0, inner.y1, outer.x1, outer.y1),
        Rect::new(outer.x0, outer.y0, inner.x0, inner.y1),
        Rect::new(inner.x1, outer.y0, outer.x1, inner.y1),
        Rect::new(inner.x0, outer.y0, gap.x0, inner.y0),
        Rect::new(gap.x1, outer.y0, inner.x1, inner.y0),
    ];
    let ring = pieces.into_iter().filter(|p| p.width() > 0 && p.height() > 0).collect();
    Shield { plane: outer, inner, ring, gap }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn on_ring(ring: &[Rect], x: Nm, y: Nm) -> bool {
        ring.iter().any(|r| r.x0 <= x && x <= r.x1 && r.y0 <= y && y <= r.y1)
    }

    /// Points along the ring's centre line that no piece covers.
    fn open_points(s: &Shield) -> Vec<(Nm, Nm)> {
        let mid = s.plane.grow(-SHIELD_RING / 2);
        let mut points = Vec::new();
        for x in (mid.x0 + 2..=mid.x1).step_by(5) {
            points.push((x, mid.y0));
            points.push((x, mid.y1));
        }
        for y in (mid.y0 + 2..=mid.y1).step_by(5) {
            points.push((mid.x0, y));
            points.push((mid.x1, y));
        }
        points.into_iter().filter(|(x, y)| !on_ring(&s.ring, *x, *y)).collect()
    }

    #[test]
    fn plane_covers_every_unit() {
        for (unit, rows, cols) in [(1.0, 1, 1), (5.0, 1, 1), (11.0, 2, 2), (3.0, 4, 4), (30.0, 8, 8), (2.5, 3, 5)] {
            let mim = Mim::new(unit, rows, cols).unwrap();
            let units = mim.units();
            let s = shield(bbox(units.iter()).unwrap(), mim.exit());
            for u in &units {
                assert!(s.plane.grow(-PLANE_MARGIN).contains(u), "{unit} um {rows}x{cols}");
                assert!(s.ring.iter().all(|r| !r.overlaps(&u.grow(SHIELD_GAP - 5))));
            }
        }
    }

    #[test]
    fn ring_is_closed_but_for_the_exit() {
        for (unit, rows, cols) in [(1.0, 1, 1), (5.0, 1, 1), (11.0, 2, 2), (3.0, 4, 4), (2.5, 3, 5)] {
            let mim = Mim::new(unit, rows, cols).unwrap();
            let exit = mim.exit();
            let s = shield(bbox(mim.units().iter()).unwrap(), exit);
            let open = open_points(&s);
            assert!(!open.is_empty(), "the ring has a gap");
            assert!(open.iter().all(|(x, y)| s.gap.x0 < *x && *x < s.gap.x1 && *y < s.inner.y0), "one gap, on the bottom side");
            assert_eq!((s.gap.x0, s.gap.x1), (exit.0 - M4_5AB.value, exit.1 + M4_5AB.value));
        }
    }
}
