//! The cell list: which primitives, at which sizes, the `cotile` command draws.

use std::collections::HashSet;
use std::path::Path;

use serde::Deserialize;

use crate::error::{Error, Result};
use crate::netlist::MosKind;
use crate::primitives::strap::STRAP_LAYERS;
use crate::primitives::{Function, Gate, GuardRing, Mim, Mirror, Mos, Pair, PolyResistor, RingKind, Strap, TrimArray};
use crate::tech::Layer;
use crate::Cell;

pub const KIT: &str = "sky130";

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct ListFile {
    kit: String,
    #[serde(default)]
    mos: Vec<MosEntry>,
    #[serde(default)]
    mirror: Vec<MirrorEntry>,
    #[serde(default)]
    pair: Vec<PairEntry>,
    #[serde(default)]
    ring: Vec<RingEntry>,
    #[serde(default)]
    mim: Vec<MimEntry>,
    #[serde(default)]
    strap: Vec<StrapEntry>,
    #[serde(default)]
    resistor: Vec<ResistorEntry>,
    #[serde(default)]
    gate: Vec<GateEntry>,
    #[serde(default)]
    trim_array: Vec<TrimEntry>,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct MosEntry {
    name: String,
    #[serde(rename = "type")]
    kind: String,
    w: f64,
    l: f64,
    fingers: u32,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct MirrorEntry {
    name: String,
    #[serde(rename = "type")]
    kind: String,
    w: f64,
    l: f64,
    fingers: u32,
    ratio: String,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct PairEntry {
    name: String,
    #[serde(rename = "type")]
    kind: String,
    w: f64,
    l: f64,
    fingers: u32,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct RingEntry {
    name: String,
    #[serde(rename = "type")]
    kind: String,
    width: f64,
    height: f64,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct MimEntry {
    name: String,
    unit: f64,
    rows: u32,
    cols: u32,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct StrapEntry {
    name: String,
    layer: String,
    width: f64,
    from: [f64; 2],
    to: [f64; 2],
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct ResistorEntry {
    name: String,
    w: f64,
    l: f64,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct GateEntry {
    name: String,
    function: String,
    wn: f64,
    ln: f64,
    wp: f64,
    lp: f64,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct TrimEntry {
    name: String,
    #[serde(rename = "type")]
    kind: String,
    w: f64,
    l: f64,
    n0: u32,
    units_per_row: u32,
    cascode_w: f64,
    cascode_l: f64,
    cascode_fingers: u32,
}

fn mos_kind(text: &str) -> Result<MosKind> {
    match text {
        "nfet" => Ok(MosKind::N),
        "pfet" => Ok(MosKind::P),
        other => Err(Error::Input(format!("device type '{other}' is neither nfet nor pfet"))),
    }
}

fn ring_kind(text: &str) -> Result<RingKind> {
    match text {
        "ptap" => Ok(RingKind::PTap),
        "nwell" => Ok(RingKind::NWell),
        other => Err(Error::Input(format!("ring type '{other}' is neither ptap nor nwell"))),
    }
}

fn strap_layer(text: &str) -> Result<Layer> {
    STRAP_LAYERS
        .iter()
        .copied()
        .find(|l| l.lef_name() == Some(text))
        .ok_or_else(|| Error::Input(format!("strap layer '{text}' is not one of met1, met2, met3 and met4")))
}

fn function(text: &str) -> Result<Function> {
    match text {
        "inv" => Ok(Function::Inv),
        "nand2" => Ok(Function::Nand2),
        other => Err(Error::Input(format!("function '{other}' is neither inv nor nand2"))),
    }
}

fn trim_kind(text: &str) -> Result<MosKind> {
    match text {
        "pfet" => Ok(MosKind::P),
        "nfet" => Err(Error::Input("a trim array is a pfet current source, and cotile draws no nfet trim array".into())),
        other => Err(Error::Input(format!("device type '{other}' is not pfet"))),
    }
}

fn ratio(text: &str) -> Result<(u32, u32)> {
    let bad = || Error::Input(format!("ratio '{text}' is not of the form A:B"));
    let (a, b) = text.split_once(':').ok_or_else(bad)?;
    Ok((a.trim().parse().map_err(|_| bad())?, b.trim().parse().map_err(|_| bad())?))
}

fn check_name(name: &str) -> Result<()> {
    let mut chars = name.chars();
    let first_ok = chars.next().is_some_and(|c| c.is_ascii_alphabetic() || c == '_');
    if !first_ok || !name.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') {
        return Err(Error::Input(format!("cell name '{name}' is not a plain identifier")));
    }
    Ok(())
}

fn in_cell(name: &str) -> impl Fn(Error) -> Error + '_ {
    move |e| match e {
        Error::Illegal(m) => Error::Illegal(format!("{name}: {m}")),
        Error::Input(m) => Error::Input(format!("{name}: {m}")),
        other => other,
    }
}

/// Reads a cell list and draws every cell in it. Nothing is returned unless every cell is legal.
pub fn parse(text: &str) -> Result<Vec<Cell>> {
    let file: ListFile = toml::from_str(text).map_err(|e| Error::Input(e.to_string()))?;
    if file.kit != KIT {
        return Err(Error::Input(format!(
            "kit '{}' is not supported: cotile draws for {KIT} (sky130A under $PDK_ROOT) only",
            file.kit
        )));
    }
    let mut cells = Vec::new();
    for e in &file.mos {
        check_name(&e.name)?;
        let mos = Mos::new(mos_kind(&e.kind).map_err(in_cell(&e.name))?, e.w, e.l, e.fingers).map_err(in_cell(&e.name))?;
        cells.push(mos.cell(&e.name));
    }
    for e in &file.mirror {
        check_name(&e.name)?;
        let kind = mos_kind(&e.kind).map_err(in_cell(&e.name))?;
        let (a, b) = ratio(&e.ratio).map_err(in_cell(&e.name))?;
        let unit = Mos::new(kind, e.w, e.l, e.fingers).map_err(in_cell(&e.name))?;
        cells.push(Mirror::new(unit, a, b).map_err(in_cell(&e.name))?.cell(&e.name));
    }
    for e in &file.pair {
        check_name(&e.name)?;
        let kind = mos_kind(&e.kind).map_err(in_cell(&e.name))?;
        cells.push(Pair::new(kind, e.w, e.l, e.fingers).map_err(in_cell(&e.name))?.cell(&e.name));
    }
    for e in &file.ring {
        check_name(&e.name)?;
        let ring = GuardRing::new(ring_kind(&e.kind).map_err(in_cell(&e.name))?, e.width, e.height).map_err(in_cell(&e.name))?;
        cells.push(ring.cell(&e.name));
    }
    for e in &file.mim {
        check_name(&e.name)?;
        cells.push(Mim::new(e.unit, e.rows, e.cols).map_err(in_cell(&e.name))?.cell(&e.name));
    }
    for e in &file.strap {
        check_name(&e.name)?;
        let layer = strap_layer(&e.layer).map_err(in_cell(&e.name))?;
        cells.push(Strap::new(layer, e.width, e.from, e.to).map_err(in_cell(&e.name))?.cell(&e.name));
    }
    for e in &file.resistor {
        check_name(&e.name)?;
        cells.push(PolyResistor::new(e.w, e.l).map_err(in_cell(&e.name))?.cell(&e.name));
    }
    for e in &file.gate {
        check_name(&e.name)?;
        let f = function(&e.function).map_err(in_cell(&e.name))?;
        cells.push(Gate::new(f, e.wn, e.ln, e.wp, e.lp).map_err(in_cell(&e.name))?.cell(&e.name));
    }
    for e in &file.trim_array {
        check_name(&e.name)?;
        let kind = trim_kind(&e.kind).map_err(in_cell(&e.name))?;
        let unit = Mos::new(kind, e.w, e.l, 1).map_err(in_cell(&e.name))?;
        let cascode = Mos::new(kind, e.cascode_w, e.cascode_l, e.cascode_fingers)
            .map_err(|e| match e {
                Error::Illegal(m) => Error::Illegal(m.replacen("illegal size: ", "illegal size: cascode ", 1)),
                other => other,
            })
            .map_err(in_cell(&e.name))?;
        let trim = TrimArray::new(unit, e.n0, e.units_per_row, cascode).map_err(in_cell(&e.name))?;
        cells.push(trim.cell(&e.name));
    }
    let mut seen = HashSet::new();
    for c in &cells {
        if !seen.insert(c.name().to_string()) {
            return Err(Error::Input(format!("cell '{}' is listed twice", c.name())));
        }
    }
    if cells.is_empty() {
        return Err(Error::Input("the list holds no cell".into()));
    }
    Ok(cells)
}

pub fn read(path: &Path) -> Result<Vec<Cell>> {
    let text = std::fs::read_to_string(path).map_err(|e| Error::Input(format!("{}: {e}", path.display())))?;
    parse(&text).map_err(|e| match e {
        Error::Input(m) => Error::Input(format!("{}: {m}", path.display())),
        Error::Illegal(m) => Error::Illegal(format!("{}: {m}", path.display())),
        other => other,
    })
}
