use crate::block::{Block, Tap, INSTANCE_GAP, LANE_PITCH, RISER, WELL_GAP};
use crate::blocks::{bridge, same_size};
use crate::design::Design;
use crate::error::Result;
use crate::geom::{Nm, Point};
use crate::netlist::MosKind;
use crate::primitives::device_row::Slot;
use crate::primitives::{DeviceRow, Pair};
use crate::tech::Layer;
use crate::Cell;

pub const NAME: &str = "qo_comp";


/// The comparator: the pMOS pair in a well of its own on the tail, with the tail source and its
/// enable switch beside it, and the nMOS mirror load and the gain stage under the pair. The tail
/// source shares its row with the gain stage's pMOS load.
pub fn cell(design: &Design) -> Result<Cell> {
    use MosKind::{N, P};
    let tail = design.mos(NAME, "tail", P, 1)?;
    let switch = design.mos(NAME, "tail enable switch", P, 1)?;
    let pair = design.mos(NAME, "input pair ABBA and dummies", P, 6)?;
    let load = design.mos(NAME, "mirror load", N, 2)?;
    let gain = design.mos(NAME, "gain stage", N, 1)?;
    let gain_load = design.mos(NAME, "gain stage load", P, 1)?;
    same_size(NAME, &tail, &gain_load, "the tail and the gain stage load")?;

    let pair_cell = Pair::new(P, pair.w_um(), pair.l_um(), 1)?.cell("pair")?;
    let bias_cell = DeviceRow::new(P, tail.w_um(), tail.l_um(), vec![Slot::on("pref"), Slot::on("pref")], &["out", "vdd", "tsw"], "vdd", "vdd")?.cell("bias")?;
    let switch_cell = DeviceRow::new(P, switch.w_um(), switch.l_um(), vec![Slot::on("enb")], &["tail", "tsw"], "vdd", "vdd")?.cell("switch")?;
    let load_cell = DeviceRow::new(
        N,
        load.w_um(),
        load.l_um(),
        vec![Slot::Dummy, Slot::on("dia"), Slot::Break, Slot::on("dia"), Slot::Dummy],
        &["vss", "vss", "dia", "o1", "vss", "vss"],
        "vss",
        "vss",
    )?
    .cell("load")?;
    let gain_cell = DeviceRow::new(N, gain.w_um(), gain.l_um(), vec![Slot::on("o1")], &["out", "vss"], "vss", "vss")?.cell("gain")?;

    let mut block = Block::new(NAME);
    let vdd = block.port("vdd");
    let vss = block.port("vss");
    let vs = block.port("vs");
    let vref = block.port("vref");
    let pref = block.port("pref");
    let enb = block.port("enb");
    let out = block.port("out");
    let tail_net = block.net("tail");
    let tsw = block.net("tsw");
    let dia = block.net("dia");
    let o1 = block.net("o1");

    // pMOS above, switch, tail source and pair from the left; nMOS below the pair, the load
    // first
    let (sw_w, _) = switch_cell.size();
    let (bias_w, _) = bias_cell.size();
    let bias_x = sw_w + WELL_GAP.value;
    let pair_x = bias_x + bias_w + WELL_GAP.value;
    let (_, gain_h) = gain_cell.size();
    let (load_w, load_h) = load_cell.size();
    let load = block.place("load", &load_cell, Point { x: pair_x, y: 0 }, &[("dia", dia), ("o1", o1), ("vss", vss)])?;
    let gain_x = pair_x + load_w + INSTANCE_GAP.value;
    let gain = block.place("gain", &gain_cell, Point { x: gain_x, y: 0 }, &[("o1", o1), ("out", out), ("vss", vss)])?;

    // Three lanes between the rows. o1 is the first stage's high-impedance output, so it takes
    // the shortest lane and keeps away from out, whose coupling the gain stage would multiply.
    let n_top = gain_h.max(load_h);
    let lane = |k: Nm| n_top + INSTANCE_GAP.value + RISER / 2 + k * LANE_PITCH;
    let p_y = lane(2) + RISER / 2 + INSTANCE_GAP.value;
    let switch = block.place("switch", &switch_cell, Point { x: 0, y: p_y }, &[("enb", enb), ("tail", tail_net), ("tsw", tsw), ("vdd", vdd)])?;
    let bias = block.place("bias", &bias_cell, Point { x: bias_x, y: p_y }, &[("pref", pref), ("out", out), ("tsw", tsw), ("vdd", vdd)])?;
    let pair = block.place("pair", &pair_cell, Point { x: pair_x, y: p_y }, &[("DA", dia), ("GA", vref), ("DB", o1), ("GB", vs), ("S", tail_net)])?;

    // nets between the rows, each on a lane of its own
    let load_bar = load.pin("dia");
    block.join(dia, lane(1), &[Tap::top(pair.column("DA")), Tap::at_x(load_bar, load_bar.x0)]);
    let gain_bar = gain.pin("o1");
    block.join(o1, lane(0), &[Tap::top(pair.column("DB")), Tap::top(load.pin("o1")), Tap::at_x(gain_bar, gain_bar.x1)]);
    block.join(out, lane(2), &[Tap::top(bias.pin("out")), Tap::top(gain.pin("out"))]);

    // tail and tsw over the pMOS row
    let p_top = switch.bbox.y1.max(bias.bbox.y1).max(pair.bbox.y1);
    let top_lane = |k: Nm| p_top + INSTANCE_GAP.value + RISER / 2 + k * LANE_PITCH;
    block.join(tsw, top_lane(0), &[Tap::top(switch.pin("tsw")), Tap::top(bias.pin("tsw"))]);
    let ring_top = pair.ring_top("S");
    block.join(tail_net, top_lane(1), &[Tap::top(switch.pin("tail")), Tap::at_x(ring_top, ring_top.x0)]);

    // the supplies' rings joined along their bottom sides
    bridge(&mut block, (&switch, "vdd"), (&bias, "vdd"), vdd);
    bridge(&mut block, (&load, "vss"), (&gain, "vss"), vss);

    block.label(Layer::Met1, pair.pin("GB"), vs);
    block.label(Layer::Met1, pair.pin("GA"), vref);
    block.label(Layer::Met1, bias.pin("pref"), pref);
    block.label(Layer::Met1, switch.pin("enb"), enb);
    block.label(Layer::Met1, bias.pin("out"), out);
    block.label(Layer::Met1, switch.pin("vdd"), vdd);
    block.label(Layer::Met1, gain.pin("vss"), vss);
    block.label(Layer::Met1, gain_bar, o1);
    block.label(Layer::Met1, ring_top, tail_net);
    block.finish()
}
