use std::fmt::Write;

use crate::geom::{um_text, Nm};

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct NetId(pub usize);

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash)]
pub enum MosKind {
    N,
    P,
}

impl MosKind {
    pub fn model(self) -> &'static str {
        match self {
            MosKind::N => "sky130_fd_pr__nfet_g5v0d10v5",
            MosKind::P => "sky130_fd_pr__pfet_g5v0d10v5",
        }
    }
}

/// One gate finger of a thick-oxide MOS.
#[derive(Clone, Debug, PartialEq)]
pub struct Mosfet {
    pub name: String,
    pub kind: MosKind,
    pub drain: NetId,
    pub gate: NetId,
    pub source: NetId,
    pub bulk: NetId,
    pub w: Nm,
    pub l: Nm,
}

pub const MIM_MODEL: &str = "sky130_fd_pr__cap_mim_m3_1";

/// One MiM capacitor (cap_mim_m3_1): capm over met3, w by l.
#[derive(Clone, Debug, PartialEq)]
pub struct MimCap {
    pub name: String,
    pub top: NetId,
    pub bottom: NetId,
    pub w: Nm,
    pub l: Nm,
}

/// A res_xhigh_po body between heads `a` and `b`, over the substrate net `body`.
#[derive(Clone, Debug, PartialEq)]
pub struct Resistor {
    pub name: String,
    pub a: NetId,
    pub b: NetId,
    pub body: NetId,
    pub w: Nm,
    pub l: Nm,
}

impl Resistor {
    /// The kit subcircuit of this width (sky130_fd_pr__res_xhigh_po_0p69 for 0.69 um), which
    /// is what Magic extracts from a drawn body.
    pub fn model(&self) -> String {
        format!("sky130_fd_pr__res_xhigh_po_{}p{:02}", self.w / 1000, self.w % 1000 / 10)
    }
}

#[derive(Clone, Debug, PartialEq)]
pub enum Device {
    Mos(Mosfet),
    Mim(MimCap),
    Resistor(Resistor),
}

/// A subcircuit: its nets, the ports among them in order, and its devices.
#[derive(Clone, Debug, Default)]
pub struct Circuit {
    pub name: String,
    pub nets: Vec<String>,
    pub ports: Vec<NetId>,
    pub devices: Vec<Device>,
}

impl Circuit {
    pub fn new(name: impl Into<String>) -> Circuit {
        Circuit { name: name.into(), ..Default::default() }
    }

    /// Returns the net of this name, adding it if it is new.
    pub fn net(&mut self, name: &str) -> NetId {
        match self.nets.iter().position(|n| n == name) {
            Some(i) => NetId(i),
            None => {
                self.nets.push(name.to_string());
                NetId(self.nets.len() - 1)
            }
        }
    }

    pub fn port(&mut self, name: &str) -> NetId {
        let id = self.net(name);
        if !self.ports.contains(&id) {
            self.ports.push(id);
        }
        id
    }

    pub fn net_name(&self, id: NetId) -> &str {
        &self.nets[id.0]
    }

    pub fn is_port(&self, id: NetId) -> bool {
        self.ports.contains(&id)
    }

    pub fn add_mos(&mut self, kind: MosKind, d: NetId, g: NetId, s: NetId, b: NetId, w: Nm, l: Nm) {
        let name = format!("M{}", self.devices.len());
        self.devices.push(Device::Mos(Mosfet { name, kind, drain: d, gate: g, source: s, bulk: b, w, l }));
    }

    pub fn add_mim(&mut self, top: NetId, bottom: NetId, w: Nm, l: Nm) {
        let name = format!("C{}", self.devices.len());
        self.devices.push(Device::Mim(MimCap { name, top, bottom, w, l }));
    }

    pub fn add_resistor(&mut self, a: NetId, b: NetId, body: NetId, w: Nm, l: Nm) {
        let name = format!("R{}", self.devices.len());
        self.devices.push(Device::Resistor(Resistor { name, a, b, body, w, l }));
    }

    pub fn mosfets(&self) -> impl Iterator<Item = &Mosfet> {
        self.devices.iter().filter_map(|d| match d {
            Device::Mos(m) => Some(m),
            _ => None,
        })
    }

    pub fn mim_caps(&self) -> impl Iterator<Item = &MimCap> {
        self.devices.iter().filter_map(|d| match d {
            Device::Mim(c) => Some(c),
            _ => None,
        })
    }

    pub fn resistors(&self) -> impl Iterator<Item = &Resistor> {
        self.devices.iter().filter_map(|d| match d {
            Device::Resistor(r) => Some(r),
            _ => None,
        })
    }

    /// The SPICE subcircuit: one X line per MOS finger (W, L in um), per MiM unit (w, l in um,
    /// top plate first, as the kit's model has them) and per resistor body.
    pub fn spice(&self) -> String {
        let mut out = String::new();
        let ports: Vec<&str> = self.ports.iter().map(|p| self.net_name(*p)).collect();
        writeln!(out, "* {} (written by cotile)", self.name).unwrap();
        writeln!(out, ".subckt {} {}", self.name, ports.join(" ")).unwrap();
        for device in &self.devices {
            match device {
                Device::Mos(m) => writeln!(
                    out,
                    "X{} {} {} {} {} {} W={} L={} nf=1",
                    m.name,
                    self.net_name(m.drain),
                    self.net_name(m.gate),
                    self.net_name(m.source),
                    self.net_name(m.bulk),
                    m.kind.model(),
                    um_text(m.w),
                    um_text(m.l)
                ),
                Device::Mim(c) => writeln!(
                    out,
                    "X{} {} {} {MIM_MODEL} w={} l={}",
                    c.name,
                    self.net_name(c.top),
                    self.net_name(c.bottom),
                    um_text(c.w),
                    um_text(c.l)
                ),
                Device::Resistor(r) => writeln!(
                    out,
                    "X{} {} {} {} {} W={} L={}",
                    r.name,
                    self.net_name(r.a),
                    self.net_name(r.b),
                    self.net_name(r.body),
                    r.model(),
                    um_text(r.w),
                    um_text(r.l)
                ),
            }
            .unwrap();
        }
        writeln!(out, ".ends {}", self.name).unwrap();
        out
    }
}
