//! The block layer: a block cell is a composition of primitive instances, nets and pins, from
//! which one flat GDS cell, one SPICE subcircuit and one LEF macro are written, as for a
//! primitive. Instances keep the spacing rules between their rings, nets are joined by straps
//! and vias, and a block whose metal leaves a net in pieces or shorts two nets is refused.

use std::collections::HashMap;

use crate::error::{Error, Result};
use crate::geom::{bbox, um_text, Nm, Point, Rect};
use crate::layout::Layout;
use crate::netlist::{Circuit, Device, NetId};
use crate::tech::rules::{CAPM_2A, CAPM_2B, CAPM_3, M1_2, M2_2, M2_4, M2_5, M3_2, VIA2_1A, VIA_1A, VIA_4A, VIA_5A};
use crate::tech::{Layer, Rule};
use crate::Cell;

/// Between the bounding boxes of two instances: the wide-met4 spacing, which also keeps an
/// n-well 0.43 um from the p-tap of a neighbouring ring (difftap.20)
pub const INSTANCE_GAP: Rule = Rule { name: "m4.5ab", value: 400 };

/// Between two thick-oxide n-wells that must not merge (Magic's mvnwell spacing)
pub const WELL_GAP: Rule = Rule { name: "nwell.8", value: 2000 };

/// Width of a met3 riser and a met2 lane, the via2 with its met2 around it
pub const RISER: Nm = VIA2_1A.value + 2 * 85;

/// Pitch of lanes and of risers of different nets
pub const LANE_PITCH: Nm = RISER + M2_2.value;
pub const RISER_PITCH: Nm = RISER + M3_2.value;

/// Metals that carry nets, bottom to top, and the cut above each
const METALS: [Layer; 6] = [Layer::Li, Layer::Met1, Layer::Met2, Layer::Met3, Layer::Met4, Layer::Met5];
const CUT_ABOVE: [Layer; 5] = [Layer::Mcon, Layer::Via, Layer::Via2, Layer::Via3, Layer::Via4];

/// A primitive as placed in a block: its extent and the pins that its labels mark.
#[derive(Clone, Debug)]
pub struct Placed {
    pub name: String,
    pub bbox: Rect,
    pins: Vec<(String, Layer, Rect)>,
    shapes: Vec<(String, Layer, Rect)>,
}

impl Placed {
    /// The labelled shape of a port of the primitive, in block coordinates.
    pub fn pin(&self, port: &str) -> Rect {
        self.pin_on(port).1
    }

    pub fn pin_on(&self, port: &str) -> (Layer, Rect) {
        self.pins
            .iter()
            .find(|(name, _, _)| name == port)
            .map(|(_, layer, rect)| (*layer, *rect))
            .unwrap_or_else(|| panic!("{} has no pin {port}", self.name))
    }

    /// Every shape of a port's net on one layer, in block coordinates.
    pub fn shapes(&self, port: &str, layer: Layer) -> Vec<Rect> {
        self.shapes.iter().filter(|(name, l, _)| name == port && *l == layer).map(|(_, _, r)| *r).collect()
    }

    /// The leftmost upright met1 shape of a port: a device row's source or drain column.
    pub fn column(&self, port: &str) -> Rect {
        self.shapes(port, Layer::Met1).into_iter().filter(|r| r.height() > r.width()).min_by_key(|r| r.x0).unwrap_or_else(|| panic!("{} has no met1 column of {port}", self.name))
    }

    /// The top side of a port's met1 ring: of the highest shapes, the widest.
    pub fn ring_top(&self, port: &str) -> Rect {
        self.shapes(port, Layer::Met1).into_iter().max_by_key(|r| (r.y1, r.width())).unwrap_or_else(|| panic!("{} has no met1 ring on {port}", self.name))
    }

    /// The bottom side of a port's met1 ring: of the lowest shapes, the widest.
    pub fn ring_bottom(&self, port: &str) -> Rect {
        self.shapes(port, Layer::Met1).into_iter().min_by_key(|r| (r.y0, -r.width())).unwrap_or_else(|| panic!("{} has no met1 ring on {port}", self.name))
    }
}

/// A pin that a riser starts from: the foot goes as near `near` as the pin allows, and the riser
/// first jogs `jog` sideways on met3.
#[derive(Clone, Copy, Debug)]
pub struct Tap {
    pub pin: Rect,
    pub near: Point,
    pub jog: Nm,
    /// how far the foot's via2 stands from its via1 along met2, where the via2's pad would
    /// come too near a neighbour's
    pub reach: Nm,
    pub on: Landing,
}

/// The layer that a tap's riser starts from
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Landing {
    /// a met1 pin, under a foot of via1 and via2
    Met1,
    /// met2 wide enough round `near` for a via2 with its pad
    Met2,
    /// met3, which the riser joins as it stands
    Met3,
}

impl Tap {
    /// At the top of a column
    pub fn top(pin: Rect) -> Tap {
        Tap { pin, near: Point { x: 0, y: Nm::MAX }, jog: 0, reach: 0, on: Landing::Met1 }
    }

    /// Near a height on a column
    pub fn at_y(pin: Rect, y: Nm) -> Tap {
        Tap { pin, near: Point { x: 0, y }, jog: 0, reach: 0, on: Landing::Met1 }
    }

    /// Near x on a bar
    pub fn at_x(pin: Rect, x: Nm) -> Tap {
        Tap { pin, near: Point { x, y: 0 }, jog: 0, reach: 0, on: Landing::Met1 }
    }

    /// A via2 straight onto the met2 of a pin at `at`, where its pad clears the other nets
    pub fn via2(at: Point) -> Tap {
        Tap { pin: Rect::new(at.x, at.y, at.x, at.y), near: at, jog: 0, reach: 0, on: Landing::Met2 }
    }

    /// A riser straight from met3 at `at`
    pub fn met3(at: Point) -> Tap {
        Tap { pin: Rect::new(at.x, at.y, at.x, at.y), near: at, jog: 0, reach: 0, on: Landing::Met3 }
    }

    pub fn jog(self, jog: Nm) -> Tap {
        Tap { jog, ..self }
    }

    pub fn reach(self, reach: Nm) -> Tap {
        Tap { reach, ..self }
    }

    /// Where the foot's first cut stands: the via1 on a met1 pin, else the via2 or the riser
    pub fn foot(&self) -> Point {
        match self.on {
            Landing::Met1 => via1_at(self.pin, self.near),
            Landing::Met2 | Landing::Met3 => self.near,
        }
    }

    /// The x of the riser that `Block::join` stands on this tap
    pub fn riser_x(&self) -> Nm {
        let reach = if self.on == Landing::Met1 { self.reach } else { 0 };
        self.foot().x + reach + self.jog
    }
}

/// Where a foot's via1 stands on a met1 pin: on a column's centre line as near `near` as its
/// ends allow, on a bar as low as via.4a allows and as near `near` as its ends allow.
fn via1_at(pin: Rect, near: Point) -> Point {
    let (cut, across, along) = (VIA_1A.value, VIA_4A.value, VIA_5A.value);
    if pin.height() > pin.width() {
        Point { x: pin.center().x, y: near.y.clamp(pin.y0 + along + cut / 2, pin.y1 - along - cut / 2) }
    } else {
        Point { x: near.x.clamp(pin.x0 + along + cut / 2, pin.x1 - along - cut / 2), y: pin.y0 + across + cut / 2 }
    }
}

pub struct Block {
    pub circuit: Circuit,
    pub layout: Layout,
    instances: Vec<(String, Rect, bool)>,
}

impl Block {
    pub fn new(name: &str) -> Block {
        Block { circuit: Circuit::new(name), layout: Layout::default(), instances: Vec::new() }
    }

    pub fn name(&self) -> &str {
        &self.circuit.name
    }

    pub fn port(&mut self, name: &str) -> NetId {
        self.circuit.port(name)
    }

    pub fn net(&mut self, name: &str) -> NetId {
        self.circuit.net(name)
    }

    fn refuse<T>(&self, message: String) -> Result<T> {
        Err(Error::Illegal(format!("{}: {message}", self.name())))
    }

    /// Places a primitive cell with its lower left corner at `at`. Every port of the cell is
    /// joined to a net of the block, by the port's name; the cell's inner nets stay its own.
    pub fn place(&mut self, instance: &str, cell: &Cell, at: Point, joins: &[(&str, NetId)]) -> Result<Placed> {
        if self.instances.iter().any(|(name, _, _)| name == instance) {
            return self.refuse(format!("instance {instance} is placed twice"));
        }
        for (port, _) in joins {
            if !cell.circuit.ports.iter().any(|p| cell.circuit.net_name(*p) == *port) {
                return self.refuse(format!("instance {instance} ({}) has no port {port}", cell.name()));
            }
        }
        let mut map = Vec::with_capacity(cell.circuit.nets.len());
        for (id, name) in cell.circuit.nets.iter().enumerate() {
            let net = if cell.circuit.is_port(NetId(id)) {
                match joins.iter().find(|(port, _)| port == name) {
                    Some((_, net)) => *net,
                    None => return self.refuse(format!("port {name} of instance {instance} ({}) is joined to no net", cell.name())),
                }
            } else {
                self.circuit.net(&format!("{instance}_{name}"))
            };
            map.push(net);
        }

        // the instance keeps its distance from every other
        let mut layout = cell.layout.clone();
        layout.translate(at.x, at.y);
        let extent = layout.bbox().expect("a primitive has shapes");
        let well = layout.on(Layer::Nwell).next().is_some();
        for (other, other_box, other_well) in &self.instances {
            let rule = if well && *other_well { WELL_GAP } else { INSTANCE_GAP };
            if extent.overlaps(other_box) {
                return self.refuse(format!("instances {instance} and {other} overlap"));
            }
            if extent.grow(rule.value).overlaps(other_box) {
                let gap = (other_box.x0 - extent.x1).max(extent.x0 - other_box.x1).max(other_box.y0 - extent.y1).max(extent.y0 - other_box.y1);
                return self.refuse(format!(
                    "instances {instance} and {other} are {} um apart, under the {} um of {}",
                    um_text(gap),
                    um_text(rule.value),
                    rule.name
                ));
            }
        }
        self.instances.push((instance.to_string(), extent, well));

        // devices, shapes and pins in the block's nets
        for device in &cell.circuit.devices {
            let mut device = device.clone();
            match &mut device {
                Device::Mos(m) => {
                    m.name = format!("{instance}_{}", m.name);
                    for n in [&mut m.drain, &mut m.gate, &mut m.source, &mut m.bulk] {
                        *n = map[n.0];
                    }
                }
                Device::Mim(c) => {
                    c.name = format!("{instance}_{}", c.name);
                    c.top = map[c.top.0];
                    c.bottom = map[c.bottom.0];
                }
                Device::Resistor(r) => {
                    r.name = format!("{instance}_{}", r.name);
                    for n in [&mut r.a, &mut r.b, &mut r.body] {
                        *n = map[n.0];
                    }
                }
            }
            self.circuit.devices.push(device);
        }
        let mut pins = Vec::new();
        for label in &layout.labels {
            let shape = layout.under(label).expect("a label sits on a shape of its net");
            pins.push((cell.circuit.net_name(label.net).to_string(), label.layer, shape));
        }
        let mut shapes = Vec::new();
        for shape in &mut layout.shapes {
            if let Some(n) = shape.net.filter(|n| cell.circuit.is_port(*n)) {
                shapes.push((cell.circuit.net_name(n).to_string(), shape.layer, shape.rect));
            }
            shape.net = shape.net.map(|n| map[n.0]);
        }
        self.layout.shapes.extend(layout.shapes);
        Ok(Placed { name: instance.to_string(), bbox: extent, pins, shapes })
    }

    pub fn wire(&mut self, layer: Layer, rect: Rect, net: NetId) {
        self.layout.wire(layer, rect, net);
    }

    /// A path of `width` through `points` on one layer, each segment running on past its
    /// corners by half the width so that the turns are filled.
    pub fn path(&mut self, layer: Layer, width: Nm, points: &[Point], net: NetId) {
        let half = width / 2;
        for pair in points.windows(2) {
            let (a, b) = (pair[0], pair[1]);
            assert!(a.x == b.x || a.y == b.y, "a path runs straight between its points");
            self.layout.wire(layer, Rect::new(a.x - half, a.y - half, b.x + half, b.y + half), net);
        }
    }

    pub fn label(&mut self, layer: Layer, rect: Rect, net: NetId) {
        self.layout.label(layer, rect, net);
    }

    /// The foot of a riser on a met1 pin, as near `near` as the pin allows: a via1 with its met1
    /// grown along the pin by via.5a and across it by via.4a (on a bar, as low as that allows),
    /// and a via2 stacked on it. Returns the centre, where the riser starts on met3.
    pub fn foot(&mut self, pin: Rect, near: Point, net: NetId) -> Point {
        let at = self.via1(pin, near, net);
        self.via2(at, net);
        at
    }

    /// The via1 of a foot with its met1 and its met2 pad, which is no wider than the via needs.
    pub fn via1(&mut self, pin: Rect, near: Point, net: NetId) -> Point {
        let (cut, across, along) = (VIA_1A.value, VIA_4A.value, VIA_5A.value);
        let upright = pin.height() > pin.width();
        let at = via1_at(pin, near);
        let via = Rect::new(at.x - cut / 2, at.y - cut / 2, at.x + cut / 2, at.y + cut / 2);
        self.layout.add(Layer::Via, via, None);
        let patch = if upright { via.grow_xy(across, along) } else { via.grow_xy(along, across) };
        self.layout.wire(Layer::Met1, patch, net);
        self.layout.wire(Layer::Met2, via.grow_xy(M2_4.value, M2_5.value), net);
        at
    }

    /// A via2 centred on `at` with its met2 and met3 pads.
    pub fn via2(&mut self, at: Point, net: NetId) {
        let half = VIA2_1A.value / 2;
        self.layout.add(Layer::Via2, Rect::new(at.x - half, at.y - half, at.x + half, at.y + half), None);
        let pad = Rect::new(at.x - RISER / 2, at.y - RISER / 2, at.x + RISER / 2, at.y + RISER / 2);
        self.layout.wire(Layer::Met2, pad, net);
        self.layout.wire(Layer::Met3, pad, net);
    }

    /// A met3 riser from a foot up or down to a met2 lane at `lane`, with the via2 there.
    pub fn riser(&mut self, foot: Point, lane: Nm, net: NetId) {
        let end = Point { x: foot.x, y: lane };
        self.path(Layer::Met3, RISER, &[foot, end], net);
        self.via2(end, net);
    }

    /// A met2 lane at height y from x0 to x1.
    pub fn lane(&mut self, y: Nm, x0: Nm, x1: Nm, net: NetId) {
        self.path(Layer::Met2, RISER, &[Point { x: x0, y }, Point { x: x1, y }], net);
    }

    /// Joins pins on met1 with risers to one lane, each pin with its foot and any jog.
    pub fn join(&mut self, net: NetId, lane: Nm, taps: &[Tap]) {
        let mut xs: Vec<Nm> = Vec::new();
        for tap in taps {
            let mut foot = match tap.on {
                Landing::Met1 if tap.reach != 0 => {
                    let at = self.via1(tap.pin, tap.near, net);
                    let end = Point { x: at.x + tap.reach, y: at.y };
                    self.path(Layer::Met2, VIA_1A.value + 2 * M2_4.value, &[at, end], net);
                    self.via2(end, net);
                    end
                }
                Landing::Met1 => self.foot(tap.pin, tap.near, net),
                Landing::Met2 => {
                    self.via2(tap.near, net);
                    tap.near
                }
                Landing::Met3 => tap.near,
            };

            // a jog sideways on met3 first, where the foot sits too near another net's riser
            if tap.jog != 0 {
                let side = Point { x: foot.x + tap.jog, y: foot.y };
                self.path(Layer::Met3, RISER, &[foot, side], net);
                foot = side;
            }

            // a riser too near another of its net shares that one's via2, joined on met3
            match xs.iter().find(|other| (**other - foot.x).abs() < RISER_PITCH) {
                Some(other) => {
                    let end = Point { x: foot.x, y: lane };
                    self.path(Layer::Met3, RISER, &[foot, end, Point { x: *other, y: lane }], net);
                }
                None => {
                    self.riser(foot, lane, net);
                    xs.push(foot.x);
                }
            }
        }
        let (x0, x1) = (*xs.iter().min().unwrap(), *xs.iter().max().unwrap());
        self.lane(lane, x0, x1, net);
    }

    /// Joins nets across a channel of `lanes` lanes whose lowest lies at `base`, one lane to a
    /// net. Each net has taps above the channel, whose risers come down to its lane, and taps
    /// below, whose risers go up. Where a net comes down near where another goes up, it takes a
    /// lane at least two above the other's, so that the via2 pads at the two risers' ends keep
    /// m3.2. Returns the top of the highest lane.
    pub fn channel(&mut self, base: Nm, lanes: usize, nets: &[(NetId, Vec<Tap>, Vec<Tap>)]) -> Result<Nm> {
        let count = nets.len();
        let near = |a: &[Tap], b: &[Tap]| a.iter().any(|t| b.iter().any(|u| (t.riser_x() - u.riser_x()).abs() < RISER_PITCH));
        let mut above: Vec<Vec<usize>> = vec![Vec::new(); count];
        for (i, (_, from_above, _)) in nets.iter().enumerate() {
            for (j, (_, _, from_below)) in nets.iter().enumerate() {
                if i != j && near(from_above, from_below) {
                    above[i].push(j);
                }
            }
        }

        // each net, once every net that it must pass over has a lane, takes the lowest free lane
        // that lies two above all of theirs; nets bound to no other come last, into the gaps
        let bound: Vec<bool> = (0..count).map(|i| !above[i].is_empty() || above.iter().any(|a| a.contains(&i))).collect();
        let mut lane: Vec<Option<usize>> = vec![None; count];
        for _ in 0..count {
            let ready = |i: &usize| lane[*i].is_none() && above[*i].iter().all(|j| lane[*j].is_some());
            let Some(i) = (0..count).filter(|i| bound[*i]).find(ready).or_else(|| (0..count).find(ready)) else {
                let stuck = (0..count).find(|i| lane[*i].is_none()).expect("a net without a lane");
                let mut names: Vec<&str> = cycle(&above, stuck, &lane).iter().map(|i| self.circuit.net_name(nets[*i].0)).collect();
                names.sort();
                return self.refuse(format!("the channel at {} um cannot stack the lanes of {}: each comes down where another goes up", um_text(base), names.join(", ")));
            };
            let floor = above[i].iter().map(|j| lane[*j].unwrap() + 2).max().unwrap_or(0);
            lane[i] = (floor..).find(|k| !lane.contains(&Some(*k)));
        }
        let needed = lane.iter().map(|k| k.unwrap() + 1).max().unwrap_or(0);
        if needed > lanes {
            return self.refuse(format!("the channel at {} um needs {needed} lanes, {} more than the {lanes} it was given", um_text(base), needed - lanes));
        }
        for (i, (net, from_above, from_below)) in nets.iter().enumerate() {
            let taps: Vec<Tap> = from_above.iter().chain(from_below).copied().collect();
            self.join(*net, base + RISER / 2 + lane[i].unwrap() as Nm * LANE_PITCH, &taps);
        }
        Ok(base + lanes as Nm * LANE_PITCH - M2_2.value)
    }

    /// The cell, once every port is labelled and the metal joins each net into one piece and
    /// no two nets into one. One hvi covers every instance's, so that the gaps between their
    /// rings need not keep the hvi spacing.
    pub fn finish(mut self) -> Result<Cell> {
        for port in &self.circuit.ports {
            let Some(label) = self.layout.labels.iter().find(|l| l.net == *port) else {
                return self.refuse(format!("port {} has no label", self.circuit.net_name(*port)));
            };
            if self.layout.under(label).is_none() {
                let at = Rect::new(label.at.x, label.at.y, label.at.x, label.at.y);
                return self.refuse(format!(
                    "the label of port {} at {} lies on no {} of its net",
                    self.circuit.net_name(*port),
                    place(&at),
                    label.layer.deck_name()
                ));
            }
        }
        if let Some(hvi) = bbox(self.layout.on(Layer::Hvi).map(|s| &s.rect).collect::<Vec<_>>()) {
            self.layout.add(Layer::Hvi, hvi, None);
        }
        connectivity(&self.layout, &self.circuit).map_err(|m| Error::Illegal(format!("{}: {m}", self.name())))?;
        plates(&self.layout, &self.circuit).map_err(|m| Error::Illegal(format!("{}: {m}", self.name())))?;
        for (layer, rule) in [(Layer::Met1, M1_2), (Layer::Met2, M2_2), (Layer::Met3, M3_2)] {
            spacing(&self.layout, &self.circuit, layer, rule).map_err(|m| Error::Illegal(format!("{}: {m}", self.name())))?;
        }
        Cell::new(self.circuit, self.layout)
    }
}

/// The nets of a loop of `above` among the nets without a lane, found by following the edges
/// from `start` until one repeats.
fn cycle(above: &[Vec<usize>], start: usize, lane: &[Option<usize>]) -> Vec<usize> {
    let mut path = vec![start];
    loop {
        let last = *path.last().unwrap();
        let next = *above[last].iter().find(|j| lane[**j].is_none()).expect("a net that waits waits on another");
        if let Some(at) = path.iter().position(|i| *i == next) {
            return path[at..].to_vec();
        }
        path.push(next);
    }
}

/// Spatial bins of one layer's shapes, for finding what a rectangle touches.
struct Bins {
    size: Nm,
    map: HashMap<(Nm, Nm), Vec<usize>>,
}

impl Bins {
    const SIZE: Nm = 5000;

    fn new() -> Bins {
        Bins { size: Bins::SIZE, map: HashMap::new() }
    }

    fn cells(&self, r: &Rect) -> impl Iterator<Item = (Nm, Nm)> {
        let s = self.size;
        let (x0, x1, y0, y1) = (r.x0.div_euclid(s), r.x1.div_euclid(s), r.y0.div_euclid(s), r.y1.div_euclid(s));
        (x0..=x1).flat_map(move |x| (y0..=y1).map(move |y| (x, y)))
    }

    fn insert(&mut self, r: &Rect, index: usize) {
        let cells: Vec<_> = self.cells(r).collect();
        for c in cells {
            self.map.entry(c).or_default().push(index);
        }
    }

    fn near(&self, r: &Rect) -> Vec<usize> {
        let mut found: Vec<usize> = self.cells(r).filter_map(|c| self.map.get(&c)).flatten().copied().collect();
        found.sort_unstable();
        found.dedup();
        found
    }
}

fn find(parent: &mut [usize], mut i: usize) -> usize {
    while parent[i] != i {
        parent[i] = parent[parent[i]];
        i = parent[i];
    }
    i
}

/// Two rectangles conduct into each other where they share area or an edge of some length.
fn touch(a: &Rect, b: &Rect) -> bool {
    let dx = a.x1.min(b.x1) - a.x0.max(b.x0);
    let dy = a.y1.min(b.y1) - a.y0.max(b.y0);
    dx >= 0 && dy >= 0 && (dx > 0 || dy > 0)
}

fn place(r: &Rect) -> String {
    format!("({}, {}) um", um_text(r.x0), um_text(r.y0))
}

/// Refuses a layout in which shapes of two nets on one metal come closer than the layer's
/// spacing without touching (touching shapes are a short, which the connectivity reports). Corners
/// are measured on the diagonal, as the decks measure them.
pub fn spacing(layout: &Layout, circuit: &Circuit, layer: Layer, rule: Rule) -> std::result::Result<(), String> {
    let shapes: Vec<(Rect, NetId)> = layout.on(layer).filter_map(|s| s.net.map(|n| (s.rect, n))).collect();
    let mut bins = Bins::new();
    for (i, (rect, _)) in shapes.iter().enumerate() {
        bins.insert(&rect.grow(rule.value), i);
    }
    for (i, (a, net_a)) in shapes.iter().enumerate() {
        for j in bins.near(a) {
            let (b, net_b) = &shapes[j];
            if j <= i || net_a == net_b || touch(a, b) {
                continue;
            }
            let dx = (b.x0 - a.x1).max(a.x0 - b.x1).max(0);
            let dy = (b.y0 - a.y1).max(a.y0 - b.y1).max(0);
            if dx * dx + dy * dy < rule.value * rule.value {
                let first = if a.x0 <= b.x0 { a } else { b };
                let mut names = [circuit.net_name(*net_a), circuit.net_name(*net_b)];
                names.sort();
                return Err(format!(
                    "{} of {} and {} near {} lie closer than the {} um of {}",
                    layer.deck_name(),
                    names[0],
                    names[1],
                    place(first),
                    um_text(rule.value),
                    rule.name
                ));
            }
        }
    }
    Ok(())
}

/// Refuses two capm shapes closer than capm.2a, and met3 of another net or another bottom plate
/// within capm.2b of a MiM capacitor's bottom plate (its capm grown by capm.3). Met3 of the
/// plate's own net may join it anywhere, and the units of one array may stand closer where one
/// met3 plate holds them all.
pub fn plates(layout: &Layout, circuit: &Circuit) -> std::result::Result<(), String> {
    let met3: Vec<(Rect, Option<NetId>)> = layout.on(Layer::Met3).map(|s| (s.rect, s.net)).collect();
    let plates: Vec<(Rect, Option<NetId>)> = layout
        .on(Layer::Capm)
        .map(|c| (c.rect.grow(CAPM_3.value), met3.iter().find(|(r, _)| r.overlaps(&c.rect)).and_then(|(_, n)| *n)))
        .collect();
    let name = |n: Option<NetId>| n.map_or("no net".to_string(), |n| circuit.net_name(n).to_string());
    let apart = |a: &Rect, b: &Rect| {
        let dx = (b.x0 - a.x1).max(a.x0 - b.x1).max(0);
        let dy = (b.y0 - a.y1).max(a.y0 - b.y1).max(0);
        dx * dx + dy * dy >= CAPM_2B.value * CAPM_2B.value
    };
    let capms: Vec<Rect> = layout.on(Layer::Capm).map(|c| c.rect).collect();
    for (i, a) in capms.iter().enumerate() {
        for b in &capms[i + 1..] {
            let dx = (b.x0 - a.x1).max(a.x0 - b.x1).max(0);
            let dy = (b.y0 - a.y1).max(a.y0 - b.y1).max(0);
            if dx * dx + dy * dy < CAPM_2A.value * CAPM_2A.value {
                return Err(format!("the capm at {} and {} lie closer than the {} um of {}", place(a), place(b), um_text(CAPM_2A.value), CAPM_2A.name));
            }
        }
    }
    for (i, (plate, net)) in plates.iter().enumerate() {
        for (other, other_net) in &plates[i + 1..] {
            let shared = other_net == net && met3.iter().any(|(r, n)| n == net && r.contains(plate) && r.contains(other));
            if !shared && !apart(plate, other) {
                return Err(format!("the bottom plates at {} and {} lie closer than the {} um of {}", place(plate), place(other), um_text(CAPM_2B.value), CAPM_2B.name));
            }
        }
        for (rect, other_net) in &met3 {
            if other_net != net && !apart(plate, rect) {
                return Err(format!(
                    "m3 of {} near {} lies closer than the {} um of {} to the bottom plate of {}",
                    name(*other_net),
                    place(rect),
                    um_text(CAPM_2B.value),
                    CAPM_2B.name,
                    name(*net)
                ));
            }
        }
    }
    Ok(())
}

/// Refuses a layout whose metal and cuts leave a net of the circuit in more than one piece, or
/// join two nets. A via3 over a capm lands on the capacitor's top plate, not on the met3 under it.
pub fn connectivity(layout: &Layout, circuit: &Circuit) -> std::result::Result<(), String> {
    let shapes: Vec<(Layer, Rect, NetId)> =
        layout.shapes.iter().filter(|s| METALS.contains(&s.layer)).filter_map(|s| s.net.map(|n| (s.layer, s.rect, n))).collect();
    let mut bins: HashMap<Layer, Bins> = METALS.iter().map(|l| (*l, Bins::new())).collect();
    for (i, (layer, rect, _)) in shapes.iter().enumerate() {
        bins.get_mut(layer).unwrap().insert(rect, i);
    }
    let mut parent: Vec<usize> = (0..shapes.len()).collect();
    let join = |parent: &mut Vec<usize>, a: usize, b: usize, at: &Rect, layer: Layer| -> std::result::Result<(), String> {
        let (na, nb) = (shapes[a].2, shapes[b].2);
        if na != nb {
            return Err(format!(
                "nets {} and {} are shorted on {} at {}",
                circuit.net_name(na),
                circuit.net_name(nb),
                layer.deck_name(),
                place(at)
            ));
        }
        let (ra, rb) = (find(parent, a), find(parent, b));
        parent[ra] = rb;
        Ok(())
    };

    for (i, (layer, rect, _)) in shapes.iter().enumerate() {
        for j in bins[layer].near(rect) {
            if j > i && touch(rect, &shapes[j].1) {
                let overlap = Rect::new(rect.x0.max(shapes[j].1.x0), rect.y0.max(shapes[j].1.y0), rect.x1.min(shapes[j].1.x1), rect.y1.min(shapes[j].1.y1));
                join(&mut parent, i, j, &overlap, *layer)?;
            }
        }
    }
    // a cut joins every shape it touches below and above; a via3 on a capm joins the top plate
    // instead, so the met4 over one capm is one node
    let capm: Vec<Rect> = layout.on(Layer::Capm).map(|s| s.rect).collect();
    let mut plates: Vec<Option<usize>> = vec![None; capm.len()];
    for (k, cut_layer) in CUT_ABOVE.iter().enumerate() {
        let (below, above) = (METALS[k], METALS[k + 1]);
        for cut in layout.on(*cut_layer).map(|s| s.rect) {
            let upper: Vec<usize> = bins[&above].near(&cut).into_iter().filter(|j| shapes[*j].1.overlaps(&cut)).collect();
            let plate = if *cut_layer == Layer::Via3 { capm.iter().position(|c| c.overlaps(&cut)) } else { None };
            let lower: Vec<usize> = match plate {
                Some(p) => plates[p].into_iter().collect(),
                None => bins[&below].near(&cut).into_iter().filter(|j| shapes[*j].1.overlaps(&cut)).collect(),
            };
            let touched: Vec<usize> = lower.iter().chain(&upper).copied().collect();
            for pair in touched.windows(2) {
                join(&mut parent, pair[0], pair[1], &cut, *cut_layer)?;
            }
            if let (Some(p), Some(first)) = (plate, upper.first()) {
                plates[p].get_or_insert(*first);
            }
        }
    }

    // every net in one piece
    let mut pieces: HashMap<NetId, Vec<usize>> = HashMap::new();
    for i in 0..shapes.len() {
        let root = find(&mut parent, i);
        let roots = pieces.entry(shapes[i].2).or_default();
        if !roots.iter().any(|r| find(&mut parent, *r) == root) {
            roots.push(i);
        }
    }
    let mut nets: Vec<_> = pieces.into_iter().filter(|(_, roots)| roots.len() > 1).collect();
    nets.sort();
    if let Some((net, roots)) = nets.first() {
        let at: Vec<String> = roots.iter().take(3).map(|i| format!("{} on {}", place(&shapes[*i].1), shapes[*i].0.deck_name())).collect();
        return Err(format!("net {} is left unconnected: its metal falls into {} pieces, at {}", circuit.net_name(*net), roots.len(), at.join(", ")));
    }
    for port in &circuit.ports {
        if !shapes.iter().any(|s| s.2 == *port) {
            return Err(format!("port {} has no metal", circuit.net_name(*port)));
        }
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    fn wired(shapes: &[(Layer, Rect, usize)], cuts: &[(Layer, Rect)]) -> (Layout, Circuit) {
        let mut circuit = Circuit::new("t");
        let a = circuit.port("A");
        let b = circuit.port("B");
        let mut layout = Layout::default();
        for (layer, rect, net) in shapes {
            layout.wire(*layer, *rect, [a, b][*net]);
        }
        for (layer, rect) in cuts {
            layout.add(*layer, *rect, None);
        }
        (layout, circuit)
    }

    #[test]
    fn shared_edges_conduct_and_corners_do_not() {
        let r = Rect::new(0, 0, 100, 100);
        assert!(touch(&r, &Rect::new(100, 0, 200, 50)));
        assert!(!touch(&r, &Rect::new(100, 100, 200, 200)));
        assert!(!touch(&r, &Rect::new(105, 0, 200, 50)));
    }

    #[test]
    fn a_via_joins_two_metals() {
        let m1 = Rect::new(0, 0, 1000, 300);
        let m2 = Rect::new(700, 0, 2000, 300);
        let via = Rect::new(775, 75, 925, 225);
        let (layout, circuit) = wired(&[(Layer::Met1, m1, 0), (Layer::Met2, m2, 0), (Layer::Met1, Rect::new(0, 1000, 300, 1300), 1)], &[(Layer::Via, via)]);
        assert_eq!(connectivity(&layout, &circuit), Ok(()));
        let (layout, circuit) = wired(&[(Layer::Met1, m1, 0), (Layer::Met2, m2, 0), (Layer::Met1, Rect::new(0, 1000, 300, 1300), 1)], &[]);
        let m = connectivity(&layout, &circuit).unwrap_err();
        assert!(m.contains("net A is left unconnected: its metal falls into 2 pieces"), "{m}");
    }

    #[test]
    fn two_nets_that_touch_are_a_short_in_either_order() {
        for (first, second) in [(0, 1), (1, 0)] {
            let (layout, circuit) = wired(&[(Layer::Met2, Rect::new(0, 0, 500, 300), first), (Layer::Met2, Rect::new(500, 0, 900, 300), second)], &[]);
            let m = connectivity(&layout, &circuit).unwrap_err();
            assert!(m.contains("are shorted on m2 at (0.5, 0) um"), "{m}");
        }
    }

    #[test]
    fn a_via3_on_a_capm_lands_on_the_top_plate() {
        let plate = Rect::new(0, 0, 2000, 2000);
        let (mut layout, circuit) = wired(&[(Layer::Met3, plate.grow(140), 1), (Layer::Met4, plate, 0)], &[(Layer::Via3, Rect::new(900, 900, 1100, 1100))]);
        layout.add(Layer::Capm, plate, None);
        assert_eq!(connectivity(&layout, &circuit), Ok(()));
    }

    #[test]
    fn a_via_over_two_nets_is_a_short() {
        let (layout, circuit) = wired(
            &[(Layer::Met1, Rect::new(0, 0, 100, 300), 0), (Layer::Met1, Rect::new(120, 0, 400, 300), 1), (Layer::Met2, Rect::new(0, 0, 300, 300), 0)],
            &[(Layer::Via, Rect::new(25, 75, 175, 225))],
        );
        assert!(connectivity(&layout, &circuit).unwrap_err().contains("are shorted on via"));
    }

    #[test]
    fn two_nets_on_one_capm_are_a_short() {
        let plate = Rect::new(0, 0, 4000, 2000);
        let (mut layout, circuit) = wired(
            &[(Layer::Met4, Rect::new(0, 0, 1500, 2000), 0), (Layer::Met4, Rect::new(2500, 0, 4000, 2000), 1)],
            &[(Layer::Via3, Rect::new(500, 900, 700, 1100)), (Layer::Via3, Rect::new(3000, 900, 3200, 1100))],
        );
        layout.add(Layer::Capm, plate, None);
        assert!(connectivity(&layout, &circuit).unwrap_err().contains("are shorted on via3"));
    }

    #[test]
    fn spacing_is_measured_on_the_diagonal_at_corners() {
        let a = Rect::new(0, 0, 300, 300);
        for (b, legal) in [(Rect::new(400, 400, 800, 800), true), (Rect::new(395, 395, 800, 800), false), (Rect::new(440, 0, 800, 300), true), (Rect::new(435, 0, 800, 300), false)] {
            for order in [[a, b], [b, a]] {
                let (layout, circuit) = wired(&[(Layer::Met2, order[0], 0), (Layer::Met2, order[1], 1)], &[]);
                let found = spacing(&layout, &circuit, Layer::Met2, M2_2);
                assert_eq!(found.is_ok(), legal, "{b:?}: {found:?}");
            }
        }
    }

    #[test]
    fn a_port_without_metal_is_refused() {
        let (layout, circuit) = wired(&[(Layer::Met1, Rect::new(0, 0, 300, 300), 0)], &[]);
        assert_eq!(connectivity(&layout, &circuit), Err("port B has no metal".to_string()));
    }
}
