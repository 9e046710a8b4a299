use crate::block::{Block, Placed, Tap, INSTANCE_GAP, LANE_PITCH, RISER, RISER_PITCH, WELL_GAP};
use crate::blocks::bridge;
use crate::design::Design;
use crate::error::{illegal, Result};
use crate::geom::{um_text, Nm, Point, Rect};
use crate::netlist::MosKind;
use crate::primitives::device_row::Slot;
use crate::primitives::{DeviceRow, Function, Gate};
use crate::tech::rules::M2_2;
use crate::tech::Layer;
use crate::Cell;

pub const NAME: &str = "qo_reset";

/// The reset path in one row: the pulse inverter, its MOS capacitor, the NAND with EN and the
/// reset switch, whose drain column on VS is the cell's right-hand edge.
pub fn cell(design: &Design) -> Result<Cell> {
    use MosKind::{N, P};
    let inverter_p = design.mos(NAME, "pulse inverter, p", P, 1)?;
    let inverter_n = design.mos(NAME, "pulse inverter, n", N, 1)?;
    let capacitor = design.mos(NAME, "pulse capacitor", N, 1)?;
    let nand_p = design.mos(NAME, "NAND, p", P, 2)?;
    let nand_n = design.mos(NAME, "NAND, n", N, 2)?;
    let switch = design.mos(NAME, "reset switch", N, 1)?;

    let inverter_cell = Gate::new(Function::Inv, inverter_n.w_um(), inverter_n.l_um(), inverter_p.w_um(), inverter_p.l_um())?.cell("inverter")?;
    let capacitor_cell = DeviceRow::new(N, capacitor.w_um(), capacitor.l_um(), vec![Slot::on("cmpb")], &["vss", "vss"], "vss", "vss")?.cell("capacitor")?;
    let nand_cell = Gate::new(Function::Nand2, nand_n.w_um(), nand_n.l_um(), nand_p.w_um(), nand_p.l_um())?.cell("nand")?;
    let switch_cell = DeviceRow::new(N, switch.w_um(), switch.l_um(), vec![Slot::on("vsw")], &["vss", "vs"], "vss", "vss")?.cell("switch")?;

    let mut block = Block::new(NAME);
    let vdd = block.port("vdd");
    let vss = block.port("vss");
    let cmp = block.port("cmp");
    let en = block.port("en");
    let vs = block.port("vs");
    let vsw = block.port("vsw");
    let cmpb = block.net("cmpb");

    // one row on a common bottom edge, the two gates' n-wells apart
    let inverter = block.place("inverter", &inverter_cell, Point { x: 0, y: 0 }, &[("A", cmp), ("Y", cmpb), ("VDD", vdd), ("VSS", vss)])?;
    let x = inverter.bbox.x1 + INSTANCE_GAP.value;
    let capacitor = block.place("capacitor", &capacitor_cell, Point { x, y: 0 }, &[("cmpb", cmpb), ("vss", vss)])?;
    let x = (capacitor.bbox.x1 + INSTANCE_GAP.value).max(inverter.bbox.x1 + WELL_GAP.value);
    let nand = block.place("nand", &nand_cell, Point { x, y: 0 }, &[("A", cmpb), ("B", en), ("Y", vsw), ("VDD", vdd), ("VSS", vss)])?;
    let x = nand.bbox.x1 + INSTANCE_GAP.value;
    let switch = block.place("switch", &switch_cell, Point { x, y: 0 }, &[("vsw", vsw), ("vs", vs), ("vss", vss)])?;

    // lanes over the row
    let top = [&inverter, &capacitor, &nand, &switch].iter().map(|p| p.bbox.y1).max().unwrap();
    let lane = |k: Nm| top + INSTANCE_GAP.value + RISER / 2 + k * LANE_PITCH;
    let inverter_y = inverter.column("Y");
    let nand_y = nand.column("Y");
    for (name, gate, y, w) in [("pulse inverter", &inverter, inverter_y, inverter_n.w_um()), ("NAND", &nand, nand_y, nand_n.w_um())] {
        below_own_via(name, gate, Tap::at_y(y, y.y0), w)?;
    }
    let capacitor_gate = capacitor.pin("cmpb");
    let nand_a = upper_landing(&nand, "A");
    block.join(cmpb, lane(0), &[Tap::at_y(inverter_y, inverter_y.y0), Tap::at_x(capacitor_gate, capacitor_gate.center().x), Tap::via2(nand_a.center())]);
    let switch_gate = switch.pin("vsw");
    block.join(vsw, lane(1), &[Tap::at_y(nand_y, nand_y.y0).jog(-RISER_PITCH), Tap::at_x(switch_gate, switch_gate.center().x)]);
    let (a, b) = (inverter.ring_top("VDD"), nand.ring_top("VDD"));
    block.join(vdd, lane(2), &[Tap::at_x(a, a.x1), Tap::at_x(b, b.x1)]);

    // VSS along the bottom sides of every ring
    bridge(&mut block, (&inverter, "VSS"), (&switch, "vss"), vss);

    block.label(Layer::Met1, inverter.pin("A"), cmp);
    block.label(Layer::Met1, nand.pin("B"), en);
    block.label(Layer::Met1, switch.pin("vs"), vs);
    block.label(Layer::Met1, switch_gate, vsw);
    block.label(Layer::Met1, inverter.pin("VDD"), vdd);
    block.label(Layer::Met1, inverter.pin("VSS"), vss);
    block.finish()
}

/// The met2 landing of a gate input in the pull-up half, where a via2 can stand.
fn upper_landing(gate: &Placed, port: &str) -> Rect {
    gate.shapes(port, Layer::Met2).into_iter().filter(|r| r.height() < 2 * r.width()).max_by_key(|r| r.y0).expect("a landing")
}

/// Refuses an output column too short for a riser's foot under the gate's own via and landing
/// at the column's top, whose met2 must keep m2.2 from the foot's pad.
fn below_own_via(name: &str, gate: &Placed, tap: Tap, w_um: f64) -> Result<()> {
    let pad_top = tap.foot().y + RISER / 2;
    let column = tap.pin;
    let landing = gate
        .shapes("Y", Layer::Met2)
        .into_iter()
        .filter(|r| r.x0 < column.x1 && r.x1 > column.x0 && r.y1 > tap.foot().y)
        .map(|r| r.y0)
        .min()
        .expect("the gate's output landing");
    if landing - pad_top < M2_2.value {
        let short = M2_2.value - (landing - pad_top);
        return illegal(format!(
            "{NAME}: the {name}'s nMOS is {w_um} um wide, which leaves its output column {} um short of a riser's foot below the gate's own via",
            um_text(short)
        ));
    }
    Ok(())
}
