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
    mos: Vec<DeviceEntry>,
    #[serde(default)]
    mirror: Vec<MirrorEntry>,
    #[serde(default)]
    pair: Vec<DeviceEntry>,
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

/// A [[mos]] or a [[pair]] entry
#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct DeviceEntry {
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

/// The value of `text` among two named choices, or an error that names both.
fn either<T: Copy>(what: &str, text: &str, [(a, first), (b, second)]: [(&str, T); 2]) -> Result<T> {
    match text {
        t if t == a => Ok(first),
        t if t == b => Ok(second),
        other => Err(Error::Input(format!("{what} '{other}' is neither {a} nor {b}"))),
    }
}

fn mos_kind(text: &str) -> Result<MosKind> {
    either("device type", text, [("nfet", MosKind::N), ("pfet", MosKind::P)])
}

fn strap_layer(text: &str) -> Result<Layer> {
    STRAP_LAYERS
        .iter()
        .copied()
        .find(|l| l.lef_name() == Some(text))
        .ok_or_else(|| Error::Input(format!("strap layer '{text}' is not one of met1, met2, met3 and met4")))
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

/// Draws the cell of every entry of one table, each error prefixed with the entry's name.
fn draw<E>(cells: &mut Vec<Cell>, entries: &[E], name: fn(&E) -> &str, cell: impl Fn(&E) -> Result<Cell>) -> Result<()> {
    for e in entries {
        check_name(name(e))?;
        cells.push(cell(e).map_err(in_cell(name(e)))?);
    }
    Ok(())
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
    draw(&mut cells, &file.mos, |e| &e.name, |e| Mos::new(mos_kind(&e.kind)?, e.w, e.l, e.fingers)?.cell(&e.name))?;
    draw(&mut cells, &file.mirror, |e| &e.name, |e| {
        let (a, b) = ratio(&e.ratio)?;
        let unit = Mos::new(mos_kind(&e.kind)?, e.w, e.l, e.fingers)?;
        Mirror::new(unit, a, b)?.cell(&e.name)
    })?;
    draw(&mut cells, &file.pair, |e| &e.name, |e| Pair::new(mos_kind(&e.kind)?, e.w, e.l, e.fingers)?.cell(&e.name))?;
    draw(&mut cells, &file.ring, |e| &e.name, |e| {
        let kind = either("ring type", &e.kind, [("ptap", RingKind::PTap), ("nwell", RingKind::NWell)])?;
        GuardRing::new(kind, e.width, e.height)?.cell(&e.name)
    })?;
    draw(&mut cells, &file.mim, |e| &e.name, |e| Mim::new(e.unit, e.rows, e.cols)?.cell(&e.name))?;
    draw(&mut cells, &file.strap, |e| &e.name, |e| Strap::new(strap_layer(&e.layer)?, e.width, e.from, e.to)?.cell(&e.name))?;
    draw(&mut cells, &file.resistor, |e| &e.name, |e| PolyResistor::new(e.w, e.l)?.cell(&e.name))?;
    draw(&mut cells, &file.gate, |e| &e.name, |e| {
        let function = either("function", &e.function, [("inv", Function::Inv), ("nand2", Function::Nand2)])?;
        Gate::new(function, e.wn, e.ln, e.wp, e.lp)?.cell(&e.name)
    })?;
    draw(&mut cells, &file.trim_array, |e| &e.name, |e| {
        let kind = trim_kind(&e.kind)?;
        let unit = Mos::new(kind, e.w, e.l, 1)?;
        let cascode = Mos::new(kind, e.cascode_w, e.cascode_l, e.cascode_fingers).map_err(|e| match e {
            Error::Illegal(m) => Error::Illegal(m.replacen("illegal size: ", "illegal size: cascode ", 1)),
            other => other,
        })?;
        TrimArray::new(unit, e.n0, e.units_per_row, cascode)?.cell(&e.name)
    })?;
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
