use crate::block::Block;
use crate::design::Design;
use crate::error::Result;
use crate::geom::Point;
use crate::netlist::MosKind;
use crate::primitives::{Function, Gate};
use crate::tech::Layer;
use crate::Cell;

pub const NAME: &str = "qo_enable";

/// The EN inverter, which makes ENB for the bias switches of the other blocks.
pub fn cell(design: &Design) -> Result<Cell> {
    let p = design.mos(NAME, "enable inverter, p", MosKind::P, 1)?;
    let n = design.mos(NAME, "enable inverter, n", MosKind::N, 1)?;
    let inverter = Gate::new(Function::Inv, n.w_um(), n.l_um(), p.w_um(), p.l_um())?.cell("inverter")?;

    let mut block = Block::new(NAME);
    let vdd = block.port("vdd");
    let vss = block.port("vss");
    let en = block.port("en");
    let enb = block.port("enb");
    let placed = block.place("inv", &inverter, Point { x: 0, y: 0 }, &[("A", en), ("Y", enb), ("VDD", vdd), ("VSS", vss)])?;
    block.label(Layer::Met1, placed.pin("VDD"), vdd);
    block.label(Layer::Met1, placed.pin("VSS"), vss);
    block.label(Layer::Met1, placed.pin("A"), en);
    block.label(Layer::Met1, placed.pin("Y"), enb);
    block.finish()
}
