use crate::block::{Block, Placed, Tap, INSTANCE_GAP, LANE_PITCH, RISER, RISER_PITCH, WELL_GAP};
use crate::blocks::same_size;
use crate::design::Design;
use crate::error::{illegal, Result};
use crate::geom::{Nm, Point};
use crate::netlist::{MosKind, NetId};
use crate::primitives::device_row::Slot;
use crate::primitives::{DeviceRow, Function, Gate, Mos, TrimArray};
use crate::tech::rules::M2_2;
use crate::tech::Layer;
use crate::Cell;

pub const NAME: &str = "qo_trim";

/// Units in each row of the array: 13 rows of 8, two of them spare dummies
pub const PER_ROW: u32 = 8;



/// The trim array and the reference diode in one n-well, the cascodes of the dump path and of
/// the reference in a row of their own, the steering and enable switches in another, and the
/// five bit inverters.
pub fn cell(design: &Design) -> Result<Cell> {
    use MosKind::{N, P};
    let trim = design.trim;
    let reference = design.mos(NAME, "reference units", P, trim.nref)?;
    let always = design.mos(NAME, "always-on units", P, trim.n0)?;
    let binary = design.mos(NAME, "binary units, 1+2+4+8+16", P, 31)?;
    let dummy = design.mos_any_count(NAME, "dummy units")?;
    let reference_cascode = design.mos(NAME, "reference cascode", P, 2)?;
    let cascode = design.mos(NAME, "IS cascode", P, 5)?;
    let dump_cascode = design.mos(NAME, "dump cascode", P, 3)?;
    let switch = design.mos(NAME, "steering and enable switches", P, 12)?;
    let inverter_p = design.mos(NAME, "bit inverters, p", P, 5)?;
    let inverter_n = design.mos(NAME, "bit inverters, n", N, 5)?;
    for other in [&always, &binary, &dummy] {
        same_size(NAME, &reference, other, "the reference, trim and dummy units")?;
    }
    same_size(NAME, &dump_cascode, &reference_cascode, "the dump and reference cascodes")?;

    // cells
    let unit = Mos::new(P, reference.w_um(), reference.l_um(), 1)?;
    let array = TrimArray::new(unit, trim.n0, PER_ROW, Mos::new(P, cascode.w_um(), cascode.l_um(), 5)?)?.with_reference(trim.nref, RISER_PITCH)?;
    if dummy.count != array.spare() {
        return illegal(format!(
            "{NAME}: the design file gives {} dummy units, and the array's spare slots hold {}",
            dummy.count,
            array.spare()
        ));
    }
    let array_cell = array.cell("array")?;
    let cascode_cell = DeviceRow::new(
        P,
        dump_cascode.w_um(),
        dump_cascode.l_um(),
        vec![Slot::on("iref"), Slot::on("iref"), Slot::on("iref"), Slot::Break, Slot::on("iref"), Slot::on("iref")],
        &["dump", "dumpd", "dump", "dumpd", "pref", "iref", "pref"],
        "vdd",
        "vdd",
    )?
    .cell("cascodes")?;
    let mut slots = Vec::new();
    let mut columns = vec!["sum"];
    for k in 0..5 {
        let (on_gate, off_gate) = (format!("tb{k}"), format!("t{k}"));
        let drain = ["d0", "d1", "d2", "d3", "d4"][k];
        if k % 2 == 0 {
            slots.extend([Slot::on(&on_gate), Slot::on(&off_gate)]);
            columns.extend([drain, "dump"]);
        } else {
            slots.extend([Slot::on(&off_gate), Slot::on(&on_gate)]);
            columns.extend([drain, "sum"]);
        }
    }
    slots.extend([Slot::Break, Slot::on("enb"), Slot::Break, Slot::on("enb")]);
    columns.extend(["out", "vs", "dumpd", "vss"]);
    let switch_cell = DeviceRow::new(P, switch.w_um(), switch.l_um(), slots, &columns, "vdd", "vdd")?.cell("switches")?;
    let inverter_cell = Gate::new(Function::Inv, inverter_n.w_um(), inverter_n.l_um(), inverter_p.w_um(), inverter_p.l_um())?.cell("inverter")?;

    let mut block = Block::new(NAME);
    let vdd = block.port("vdd");
    let vss = block.port("vss");
    let iref = block.port("iref");
    let pref = block.port("pref");
    let mut t: Vec<NetId> = (0..5).rev().map(|k| block.port(&format!("t{k}"))).collect::<Vec<_>>();
    t.reverse();
    let enb = block.port("enb");
    let vs = block.port("vs");
    let tb: Vec<NetId> = (0..5).map(|k| block.net(&format!("tb{k}"))).collect();
    let d: Vec<NetId> = (0..5).map(|k| block.net(&format!("d{k}"))).collect();
    let sum = block.net("sum");
    let out = block.net("out");
    let dump = block.net("dump");
    let dumpd = block.net("dumpd");

    // channel 2 at the bottom, the small devices above it, channel 1, then the array
    let lane2 = |k: Nm| RISER / 2 + k * LANE_PITCH;
    let small_y = lane2(9) + RISER / 2 + INSTANCE_GAP.value;
    // the small devices start clear of the risers that come down from the array's straps and
    // its cascode, which stand in its first 12 um
    let mut x = 12_000;
    let mut inverters = Vec::new();
    for k in 0..5 {
        let placed = block.place(&format!("inv{k}"), &inverter_cell, Point { x, y: small_y }, &[("A", t[k]), ("Y", tb[k]), ("VDD", vdd), ("VSS", vss)])?;
        x = placed.bbox.x1 + WELL_GAP.value;
        inverters.push(placed);
    }
    let mut joins: Vec<(&str, NetId)> = vec![("sum", sum), ("dump", dump), ("out", out), ("vs", vs), ("dumpd", dumpd), ("vss", vss), ("enb", enb), ("vdd", vdd)];
    let names: Vec<(String, String, String)> = (0..5).map(|k| (format!("d{k}"), format!("t{k}"), format!("tb{k}"))).collect();
    for (k, (dn, tn, tbn)) in names.iter().enumerate() {
        joins.extend([(dn.as_str(), d[k]), (tn.as_str(), t[k]), (tbn.as_str(), tb[k])]);
    }
    let switches = block.place("switches", &switch_cell, Point { x, y: small_y }, &joins)?;
    x = switches.bbox.x1 + WELL_GAP.value;
    let cascodes = block.place("cascodes", &cascode_cell, Point { x, y: small_y }, &[("dump", dump), ("dumpd", dumpd), ("pref", pref), ("iref", iref), ("vdd", vdd)])?;
    let small_top = [&switches, &cascodes].iter().map(|p| p.bbox.y1).chain(inverters.iter().map(|p| p.bbox.y1)).max().unwrap();
    let lane1 = |k: Nm| small_top + INSTANCE_GAP.value + RISER / 2 + k * LANE_PITCH;
    let array_y = lane1(12) + RISER / 2 + INSTANCE_GAP.value;
    let mut array_joins: Vec<(&str, NetId)> = vec![("VDD", vdd), ("PREF", pref), ("SUM", sum), ("PCAS", iref), ("OUT", out)];
    let upper: Vec<String> = (0..5).map(|k| format!("D{k}")).collect();
    for (k, name) in upper.iter().enumerate() {
        array_joins.push((name.as_str(), d[k]));
    }
    let array = block.place("array", &array_cell, Point { x: 0, y: array_y }, &array_joins)?;

    // channel 2: the drains of the steering switches down to the lanes, the array's straps
    // and cascode output down past the small devices
    // The drains' feet sit just clear of the row's met2 tracks below them, and so under the
    // gates' feet, whose risers go the other way.
    let above_tracks = |p: &Placed, nets: &[&str]| -> Nm {
        nets.iter().flat_map(|n| p.shapes(n, Layer::Met2)).map(|r| r.y1).max().expect("a row with tracks") + M2_2.value + RISER / 2
    };
    let switch_feet = above_tracks(&switches, &["sum", "dump"]);
    let low = |pin| Tap::at_y(pin, switch_feet);
    for k in 0..5 {
        let strap = array.pin(&format!("D{k}"));
        block.join(d[k], lane2(k as Nm), &[Tap::at_y(strap, strap.y0), low(switches.pin(&format!("d{k}")))]);
    }
    let strap = array.pin("SUM");
    block.join(sum, lane2(5), &[Tap::at_y(strap, strap.y0), low(switches.column("sum"))]);
    let cascode_out = array.column("OUT");
    block.join(out, lane2(6), &[Tap::at_y(cascode_out, cascode_out.y0), low(switches.pin("out"))]);
    let cascode_low = above_tracks(&cascodes, &["dump", "dumpd", "pref"]);
    block.join(dump, lane2(7), &[low(switches.column("dump")), Tap::at_y(cascodes.column("dump"), cascode_low)]);
    block.join(dumpd, lane2(8), &[low(switches.pin("dumpd")), Tap::at_y(cascodes.column("dumpd"), cascode_low)]);
    let mut vss_taps = vec![low(switches.pin("vss"))];
    for inverter in &inverters {
        let ring = inverter.pin("VSS");
        vss_taps.push(Tap::at_x(ring, ring.center().x));
    }
    block.join(vss, lane2(9), &vss_taps);

    // channel 1: the bits and their complements from the inverters up to the switches' gates,
    // and the reference's nets from the array down to the cascodes
    for k in 0..5 {
        // The input lands on its upper via and the output on its lower one, each a via2 on the
        // inverter's own met2, because a second via1 on a pad would merge with the first.
        let landing = |port: &str, upper: bool| {
            let pads = inverters[k].shapes(port, Layer::Met2).into_iter().filter(|r| r.height() < 2 * r.width());
            if upper { pads.max_by_key(|r| r.y0) } else { pads.min_by_key(|r| r.y0) }.expect("a landing")
        };
        let a = landing("A", true);
        let y = landing("Y", false);
        block.join(t[k], lane1(k as Nm), &[Tap::via2(a.center()), Tap::at_x(switches.pin(&format!("t{k}")), 0)]);
        let y_foot = Point { x: y.x1 - RISER / 2 - 10, y: y.center().y };
        block.join(tb[k], lane1(5 + k as Nm), &[Tap::via2(y_foot).jog(-400), Tap::at_x(switches.pin(&format!("tb{k}")), 0)]);
    }
    let pref_strap = array.pin("PREF");
    let pref_foot = Point { x: pref_strap.center().x, y: pref_strap.y0 + RISER / 2 };
    block.via2(pref_foot, pref);
    block.riser(pref_foot, lane1(10), pref);
    let cascode_pref = cascodes.shapes("pref", Layer::Met1).into_iter().filter(|r| r.height() > r.width()).max_by_key(|r| r.x0).expect("a pref column");
    block.join(pref, lane1(10), &[Tap::top(cascode_pref)]);
    block.lane(lane1(10), cascode_pref.center().x, pref_foot.x, pref);
    let pcas = array.pin("PCAS");
    let cascode_gate = cascodes.pin("iref");
    block.join(iref, lane1(11), &[Tap::at_x(pcas, pcas.x1), Tap::at_x(cascode_gate, cascode_gate.x0)]);
    let array_ring = array.ring_bottom("VDD");
    let mut vdd_taps = vec![Tap::at_x(array_ring, pref_foot.x - 1000)];
    for inverter in &inverters {
        let ring = inverter.ring_top("VDD");
        vdd_taps.push(Tap::at_x(ring, ring.x1));
    }
    let ring = switches.ring_top("vdd");
    vdd_taps.push(Tap::at_x(ring, ring.x1));
    let ring = cascodes.ring_top("vdd");
    vdd_taps.push(Tap::at_x(ring, ring.x0));
    block.join(vdd, lane1(12), &vdd_taps);

    // ports
    block.label(Layer::Met1, array.pin("VDD"), vdd);
    block.label(Layer::Met1, inverters[0].pin("VSS"), vss);
    block.label(Layer::Met1, pcas, iref);
    block.label(Layer::Met2, pref_strap, pref);
    for k in 0..5 {
        block.label(Layer::Met1, inverters[k].pin("A"), t[k]);
    }
    block.label(Layer::Met1, switches.pin("enb"), enb);
    block.label(Layer::Met1, switches.pin("vs"), vs);

    // the complements named where the layout check looks for them
    for k in 0..5 {
        block.label(Layer::Met1, switches.pin(&format!("tb{k}")), tb[k]);
    }
    block.finish()
}
