//! The oscillator's design file (design/quench_osc.toml): the sizes that the hand analysis
//! writes and the block cells draw.

use std::path::Path;

use serde::Deserialize;

use crate::error::{Error, Result};
use crate::geom::{nm_from_um, Nm};
use crate::netlist::MosKind;

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct DesignFile {
    trim: Trim,
    #[serde(default)]
    prediction: Option<toml::Value>,
    #[serde(default)]
    device: Vec<DeviceEntry>,
    #[serde(default)]
    capacitor: Vec<PassiveEntry>,
    #[serde(default)]
    resistor: Vec<PassiveEntry>,
}

#[derive(Clone, Copy, Debug, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Trim {
    pub n0: u32,
    pub nref: u32,
    pub iu_na: f64,
    pub iref_ua: f64,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct DeviceEntry {
    block: String,
    role: String,
    #[serde(rename = "type")]
    kind: String,
    w: f64,
    l: f64,
    count: u32,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct PassiveEntry {
    block: String,
    role: String,
    w: f64,
    l: f64,
    count: u32,
}

/// One sized group of the design file: a device type, its W and L in nm, and how many.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Sized {
    pub kind: Option<MosKind>,
    pub w: Nm,
    pub l: Nm,
    pub count: u32,
}

impl Sized {
    pub fn w_um(&self) -> f64 {
        self.w as f64 / 1000.0
    }

    pub fn l_um(&self) -> f64 {
        self.l as f64 / 1000.0
    }
}

#[derive(Clone, Debug)]
struct Entry {
    table: &'static str,
    block: String,
    role: String,
    size: Sized,
}

/// The sizes of every block, looked up by block and role.
#[derive(Clone, Debug)]
pub struct Design {
    pub trim: Trim,
    entries: Vec<Entry>,
}

impl Design {
    pub fn parse(text: &str) -> Result<Design> {
        let file: DesignFile = toml::from_str(text).map_err(|e| Error::Input(e.to_string()))?;
        let _ = file.prediction;
        let mut entries = Vec::new();
        for d in &file.device {
            let kind = match d.kind.as_str() {
                "nfet" => MosKind::N,
                "pfet" => MosKind::P,
                other => return Err(Error::Input(format!("{} {}: device type '{other}' is neither nfet nor pfet", d.block, d.role))),
            };
            entries.push(entry("device", &d.block, &d.role, Some(kind), d.w, d.l, d.count)?);
        }
        for c in &file.capacitor {
            entries.push(entry("capacitor", &c.block, &c.role, None, c.w, c.l, c.count)?);
        }
        for r in &file.resistor {
            entries.push(entry("resistor", &r.block, &r.role, None, r.w, r.l, r.count)?);
        }
        for (i, a) in entries.iter().enumerate() {
            if entries[i + 1..].iter().any(|b| b.table == a.table && b.block == a.block && b.role == a.role) {
                return Err(Error::Input(format!("{} '{}' of {} is listed twice", a.table, a.role, a.block)));
            }
        }
        Ok(Design { trim: file.trim, entries })
    }

    pub fn read(path: &Path) -> Result<Design> {
        let text = std::fs::read_to_string(path).map_err(|e| Error::Input(format!("{}: {e}", path.display())))?;
        Design::parse(&text).map_err(|e| match e {
            Error::Input(m) => Error::Input(format!("{}: {m}", path.display())),
            other => other,
        })
    }

    fn find(&self, table: &str, block: &str, role: &str) -> Result<Sized> {
        self.entries
            .iter()
            .find(|e| e.table == table && e.block == block && e.role == role)
            .map(|e| e.size)
            .ok_or_else(|| Error::Input(format!("{block}: the design file has no {table} '{role}'")))
    }

    /// The MOS group of this role, refused unless it is of the kind and count the block draws.
    pub fn mos(&self, block: &str, role: &str, kind: MosKind, count: u32) -> Result<Sized> {
        let size = self.find("device", block, role)?;
        let name = |k: MosKind| match k {
            MosKind::N => "nfet",
            MosKind::P => "pfet",
        };
        if size.kind != Some(kind) {
            return Err(Error::Input(format!("{block}: device '{role}' is a {}, and the block draws a {}", name(size.kind.unwrap()), name(kind))));
        }
        if size.count != count {
            return Err(Error::Input(format!("{block}: device '{role}' counts {}, and the block draws {count}", size.count)));
        }
        Ok(size)
    }

    /// A MOS group whose count the layout does not follow, such as the schematic's dummies.
    pub fn mos_any_count(&self, block: &str, role: &str) -> Result<Sized> {
        self.find("device", block, role)
    }

    pub fn capacitor(&self, block: &str, role: &str, count: u32) -> Result<Sized> {
        let size = self.find("capacitor", block, role)?;
        if size.count != count {
            return Err(Error::Input(format!("{block}: capacitor '{role}' counts {}, and the block draws {count}", size.count)));
        }
        Ok(size)
    }

    pub fn resistor(&self, block: &str, role: &str, count: u32) -> Result<Sized> {
        let size = self.find("resistor", block, role)?;
        if size.count != count {
            return Err(Error::Input(format!("{block}: resistor '{role}' counts {}, and the block draws {count}", size.count)));
        }
        Ok(size)
    }
}

fn entry(table: &'static str, block: &str, role: &str, kind: Option<MosKind>, w: f64, l: f64, count: u32) -> Result<Entry> {
    let what = format!("{block} {role}");
    let size = Sized { kind, w: nm_from_um(&format!("{what} w"), w)?, l: nm_from_um(&format!("{what} l"), l)?, count };
    if count == 0 {
        return Err(Error::Input(format!("{what}: count is 0")));
    }
    Ok(Entry { table, block: block.to_string(), role: role.to_string(), size })
}
