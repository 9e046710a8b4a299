use crate::block::Block;
use crate::design::Design;
use crate::error::{illegal, Result};
use crate::geom::Point;
use crate::primitives::Mim;
use crate::tech::Layer;
use crate::Cell;

pub const NAME: &str = "qo_cs";

/// CS: square MiM units in a 2 by 2 array under the met5 plane and met4 ring of the primitive.
pub fn cell(design: &Design) -> Result<Cell> {
    let units = design.capacitor(NAME, "CS", 4)?;
    if units.w != units.l {
        return illegal(format!("{NAME}: the CS units are drawn square, not {} by {} um", units.w_um(), units.l_um()));
    }
    let mim = Mim::new(units.w_um(), 2, 2)?.cell("cs")?;
    let mut block = Block::new(NAME);
    let vs = block.port("vs");
    let vss = block.port("vss");
    let cs = block.place("cs", &mim, Point { x: 0, y: 0 }, &[("C", vs), ("VSS", vss)])?;
    let (layer, pin) = cs.pin_on("C");
    block.label(layer, pin, vs);
    let (layer, pin) = cs.pin_on("VSS");
    block.label(layer, pin, vss);
    debug_assert_eq!(layer, Layer::Met4);
    block.finish()
}
