use crate::block::{Block, Placed, Tap, INSTANCE_GAP, LANE_PITCH, RISER, RISER_PITCH, WELL_GAP};
use crate::blocks::bridge;
use crate::design::Design;
use crate::error::{illegal, Result};
use crate::geom::{Nm, Point};
use crate::netlist::MosKind;
use crate::primitives::device_row::Slot;
use crate::primitives::{DeviceRow, Mim, PolyResistor};
use crate::tech::rules::{CAPM_2B, M2_2};
use crate::tech::Layer;
use crate::Cell;

pub const NAME: &str = "qo_gm";

/// Fingers of the replica, each the transconductor's width, so that the two match finger for
/// finger
pub const REPLICA_FINGERS: u32 = 4;

/// The transconductor. The pMOS sit in a row on top: the switched bias of the follower and the
/// sink, the follower's off switch, the follower in its well on lift, the shunt, the replica in
/// its well on upper and the transconductor in its well on lower. Under a channel of lanes lie
/// the nMOS switches, the sink, the three MiM capacitors and the resistor, whose ends sit under
/// the replica and the transconductor.
pub fn cell(design: &Design) -> Result<Cell> {
    use MosKind::{N, P};
    let follower_bias = design.mos(NAME, "follower bias", P, 1)?;
    let sink_bias = design.mos(NAME, "sink bias", P, 1)?;
    let bias_switch = design.mos(NAME, "bias enable switches", P, 2)?;
    let sink = design.mos(NAME, "sink diode and sink", N, 2)?;
    let off_n = design.mos(NAME, "sink off switch and follower drain switch", N, 2)?;
    let off_p = design.mos(NAME, "follower off switch", P, 1)?;
    let gm = design.mos(NAME, "transconductor", P, 1)?;
    let replica = design.mos(NAME, "replica", P, 1)?;
    let follower = design.mos(NAME, "follower", P, 1)?;
    let shunt = design.mos(NAME, "shunt", P, 1)?;
    let c_sense = design.capacitor(NAME, "sense to VSS", 1)?;
    let c_vs_sense = design.capacitor(NAME, "VS to sense", 1)?;
    let c_vs_lift = design.capacitor(NAME, "VS to follower source", 1)?;
    let resistor = design.resistor(NAME, "degeneration", 1)?;

    // the sink's bias is drawn as two fingers of the follower's, a 1:2 mirror from PREF
    if (sink_bias.l, sink_bias.w) != (follower_bias.l, 2 * follower_bias.w) {
        return illegal(format!("{NAME}: the sink bias is drawn as two fingers of the follower bias, so it must be twice as wide at the same length"));
    }
    if replica.l != gm.l || replica.w != REPLICA_FINGERS as Nm * gm.w {
        return illegal(format!("{NAME}: the replica is drawn as {REPLICA_FINGERS} fingers of the transconductor, so it must be {REPLICA_FINGERS} times as wide at the same length"));
    }
    for c in [&c_sense, &c_vs_sense, &c_vs_lift] {
        if c.w != c.l {
            return illegal(format!("{NAME}: the MiM capacitors are drawn square, not {} by {} um", c.w_um(), c.l_um()));
        }
    }

    // cells
    let bias_cell = DeviceRow::new(
        P,
        follower_bias.w_um(),
        follower_bias.l_um(),
        vec![Slot::on("pref"), Slot::on("pref"), Slot::on("pref")],
        &["lsw", "vdd", "ssw", "vdd"],
        "vdd",
        "vdd",
    )?
    .cell("bias")?;
    let switch_cell = DeviceRow::new(P, bias_switch.w_um(), bias_switch.l_um(), vec![Slot::on("enb"), Slot::Break, Slot::Break, Slot::on("enb")], &["lsw", "lift", "vdd", "nbias", "ssw"], "vdd", "vdd")?
        .cell("switches")?;
    let off_cell = DeviceRow::new(P, off_p.w_um(), off_p.l_um(), vec![Slot::on("en")], &["lift", "vdd"], "vdd", "vdd")?.cell("off")?;
    let follower_cell = DeviceRow::new(P, follower.w_um(), follower.l_um(), vec![Slot::on("sense")], &["ldrn", "lift"], "lift", "lift")?.cell("follower")?;
    let shunt_cell = DeviceRow::new(P, shunt.w_um(), shunt.l_um(), vec![Slot::on("lift")], &["upper", "vdd"], "vdd", "vdd")?.cell("shunt")?;
    let mut slots = Vec::new();
    let mut columns = vec!["sense"];
    for k in 0..REPLICA_FINGERS {
        slots.push(Slot::on("vref"));
        columns.push(if k % 2 == 0 { "upper" } else { "sense" });
    }
    let replica_cell = DeviceRow::new(P, gm.w_um(), gm.l_um(), slots, &columns, "upper", "upper")?.cell("replica")?;
    let gm_cell = DeviceRow::new(P, gm.w_um(), gm.l_um(), vec![Slot::on("vs")], &["lower", "ibias"], "lower", "lower")?.cell("gm")?;
    let sink_cell = DeviceRow::new(N, sink.w_um(), sink.l_um(), vec![Slot::on("nbias"), Slot::on("nbias")], &["nbias", "vss", "sense"], "vss", "vss")?.cell("sink")?;
    let off_n_cell = DeviceRow::new(N, off_n.w_um(), off_n.l_um(), vec![Slot::on("enb"), Slot::Break, Slot::on("en")], &["nbias", "vss", "vss", "ldrn"], "vss", "vss")?.cell("offn")?;
    let c_sense_cell = Mim::new(c_sense.w_um(), 1, 1)?.bare_cell("csense")?;
    let c_vs_sense_cell = Mim::new(c_vs_sense.w_um(), 1, 1)?.bare_cell("cvssense")?;
    let c_vs_lift_cell = Mim::new(c_vs_lift.w_um(), 1, 1)?.bare_cell("cvslift")?;
    let resistor_cell = PolyResistor::new(resistor.w_um(), resistor.l_um())?.cell("resistor")?;

    let mut block = Block::new(NAME);
    let vdd = block.port("vdd");
    let vss = block.port("vss");
    let vs = block.port("vs");
    let vref = block.port("vref");
    let pref = block.port("pref");
    let en = block.port("en");
    let enb = block.port("enb");
    let ibias = block.port("ibias");
    let sense = block.net("sense");
    let lift = block.net("lift");
    let upper = block.net("upper");
    let lower = block.net("lower");
    let lsw = block.net("lsw");
    let ssw = block.net("ssw");
    let nbias = block.net("nbias");
    let ldrn = block.net("ldrn");

    // lower tier: nMOS, capacitors and resistor on one bottom edge
    let mut x = 0;
    let off_n = block.place("offn", &off_n_cell, Point { x, y: 0 }, &[("nbias", nbias), ("vss", vss), ("ldrn", ldrn), ("enb", enb), ("en", en)])?;
    x = off_n.bbox.x1 + INSTANCE_GAP.value;
    let sink = block.place("sink", &sink_cell, Point { x, y: 0 }, &[("nbias", nbias), ("vss", vss), ("sense", sense)])?;
    x = sink.bbox.x1 + CAPM_2B.value;
    let c_sense = block.place("csense", &c_sense_cell, Point { x, y: 0 }, &[("C", sense), ("B", vss)])?;
    x = c_sense.bbox.x1 + CAPM_2B.value;
    let c_vs_sense = block.place("cvssense", &c_vs_sense_cell, Point { x, y: 0 }, &[("C", vs), ("B", sense)])?;
    x = c_vs_sense.bbox.x1 + CAPM_2B.value;
    let c_vs_lift = block.place("cvslift", &c_vs_lift_cell, Point { x, y: 0 }, &[("C", vs), ("B", lift)])?;
    x = c_vs_lift.bbox.x1 + INSTANCE_GAP.value;
    let resistor = block.place("resistor", &resistor_cell, Point { x, y: 0 }, &[("A", upper), ("B", lower), ("VSS", vss)])?;
    // the lanes' met3 keeps capm.2b from the capacitors' bottom plates
    let plates = [&c_sense, &c_vs_sense, &c_vs_lift].iter().map(|p| p.pin("B").y1 + CAPM_2B.value - INSTANCE_GAP.value).max().unwrap();
    let lower_top = [&off_n, &sink, &resistor].iter().map(|p| p.bbox.y1).max().unwrap().max(plates);

    // channel, then the pMOS tier
    let base = lower_top + INSTANCE_GAP.value;
    let lanes = 10;
    let y = base + lanes as Nm * LANE_PITCH - M2_2.value + INSTANCE_GAP.value;
    let mut x = 0;
    let bias = block.place("bias", &bias_cell, Point { x, y }, &[("pref", pref), ("lsw", lsw), ("ssw", ssw), ("vdd", vdd)])?;
    x = bias.bbox.x1 + WELL_GAP.value;
    let switches = block.place("switches", &switch_cell, Point { x, y }, &[("enb", enb), ("lsw", lsw), ("lift", lift), ("nbias", nbias), ("ssw", ssw), ("vdd", vdd)])?;
    x = switches.bbox.x1 + WELL_GAP.value;
    let off_p = block.place("offp", &off_cell, Point { x, y }, &[("en", en), ("lift", lift), ("vdd", vdd)])?;
    x = off_p.bbox.x1 + WELL_GAP.value;
    let follower = block.place("follower", &follower_cell, Point { x, y }, &[("sense", sense), ("ldrn", ldrn), ("lift", lift)])?;
    x = follower.bbox.x1 + WELL_GAP.value;
    let shunt = block.place("shunt", &shunt_cell, Point { x, y }, &[("lift", lift), ("upper", upper), ("vdd", vdd)])?;
    x = shunt.bbox.x1 + WELL_GAP.value;
    let replica = block.place("replica", &replica_cell, Point { x, y }, &[("vref", vref), ("sense", sense), ("upper", upper)])?;
    x = replica.bbox.x1 + WELL_GAP.value;
    let gm = block.place("gm", &gm_cell, Point { x, y }, &[("vs", vs), ("lower", lower), ("ibias", ibias)])?;

    // pins
    let bar = |p: &Placed, port: &str| p.pin(port);
    let bar_at = |p: &Placed, port: &str, x: Nm| Tap::at_x(p.pin(port), x);
    let plate = |p: &Placed| {
        let b = p.pin("B");
        Tap::met3(Point { x: b.x0 + RISER / 2, y: b.y1 - RISER / 2 })
    };
    let pad = |p: &Placed| Tap::met3(p.pin("C").center());
    let gm_ring = gm.ring_bottom("lower");
    let replica_ring = replica.ring_bottom("upper");
    let replica_track = replica.shapes("sense", Layer::Met2).into_iter().max_by_key(|r| r.width()).expect("a track");
    let (head_a, head_b) = (resistor.pin("A"), resistor.pin("B"));
    let sink_top = sink.ring_top("vss");

    // the channel, each net with its taps from above and from below
    let nets = [
        (vss, vec![], vec![Tap::at_x(sink_top, sink_top.center().x), plate(&c_sense)]),
        (lower, vec![Tap::at_x(gm_ring, gm_ring.x0)], vec![Tap::at_x(head_b, head_b.center().x)]),
        (upper, vec![Tap::at_x(replica_ring, replica_ring.x0), Tap::at_y(shunt.column("upper"), 0)], vec![Tap::at_x(head_a, head_a.center().x)]),
        (
            sense,
            vec![Tap::via2(Point { x: replica_track.x1 - RISER, y: replica_track.center().y }), bar_at(&follower, "sense", bar(&follower, "sense").center().x)],
            vec![plate(&c_vs_sense), pad(&c_sense), Tap::top(sink.column("sense"))],
        ),
        (
            lift,
            vec![
                Tap::at_x(follower.ring_bottom("lift"), follower.bbox.x1),
                bar_at(&shunt, "lift", bar(&shunt, "lift").x1),
                Tap::at_y(off_p.column("lift"), 0).reach(-RISER_PITCH),
                Tap::at_y(switches.column("lift"), 0),
            ],
            vec![plate(&c_vs_lift)],
        ),
        (vs, vec![bar_at(&gm, "vs", bar(&gm, "vs").center().x)], vec![pad(&c_vs_sense), pad(&c_vs_lift)]),
        (ldrn, vec![Tap::at_y(follower.column("ldrn"), 0)], vec![Tap::top(off_n.column("ldrn")).reach(RISER_PITCH)]),
        (
            nbias,
            vec![Tap::at_y(switches.column("nbias"), 0)],
            vec![bar_at(&sink, "nbias", bar(&sink, "nbias").x0), Tap::top(off_n.column("nbias")).reach(-RISER_PITCH)],
        ),
        (enb, vec![bar_at(&switches, "enb", bar(&switches, "enb").center().x)], vec![bar_at(&off_n, "enb", bar(&off_n, "enb").center().x)]),
        (en, vec![bar_at(&off_p, "en", bar(&off_p, "en").center().x)], vec![bar_at(&off_n, "en", bar(&off_n, "en").center().x)]),
    ];
    block.channel(base, lanes, &nets)?;

    // over the pMOS tier
    let top = [&bias, &switches, &off_p, &follower, &shunt, &replica, &gm].iter().map(|p| p.bbox.y1).max().unwrap();
    let over = |k: Nm| top + INSTANCE_GAP.value + RISER / 2 + k * LANE_PITCH;
    block.join(lsw, over(0), &[Tap::top(bias.column("lsw")), Tap::top(switches.column("lsw"))]);
    block.join(ssw, over(1), &[Tap::top(bias.column("ssw")), Tap::top(switches.column("ssw"))]);
    let (off_top, shunt_top) = (off_p.ring_top("vdd"), shunt.ring_top("vdd"));
    block.join(vdd, over(2), &[Tap::at_x(off_top, off_top.x1), Tap::at_x(shunt_top, shunt_top.x0)]);

    // supplies along the bottom sides of the rings
    bridge(&mut block, (&bias, "vdd"), (&off_p, "vdd"), vdd);
    bridge(&mut block, (&off_n, "vss"), (&resistor, "VSS"), vss);

    block.label(Layer::Met1, bar(&gm, "vs"), vs);
    block.label(Layer::Met1, bar(&replica, "vref"), vref);
    block.label(Layer::Met1, bar(&bias, "pref"), pref);
    block.label(Layer::Met1, bar(&off_p, "en"), en);
    block.label(Layer::Met1, bar(&switches, "enb"), enb);
    block.label(Layer::Met1, gm.column("ibias"), ibias);
    block.label(Layer::Met1, bias.pin("vdd"), vdd);
    block.label(Layer::Met1, off_n.pin("vss"), vss);
    for (net, at) in [(sense, sink.column("sense")), (lift, follower.ring_bottom("lift")), (upper, replica_ring), (lower, gm_ring)] {
        block.label(Layer::Met1, at, net);
    }
    block.finish()
}
