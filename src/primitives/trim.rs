use crate::error::{illegal, Result};
use crate::geom::{cut_positions, snap_down, snap_up, Nm, Rect, GRID};
use crate::layout::Layout;
use crate::netlist::{Circuit, MosKind, NetId};
use crate::primitives::mos::Mos;
use crate::primitives::ring::{draw_ring, ring_inner_around, RingKind, RING};
use crate::primitives::row::{
    draw_dummy_tie, draw_gate_contacts, draw_row, gate_contact_gap, track_via, ContactColumn, Gate, BAR, COLUMN_M1, SD, TRACK,
};
use crate::tech::rules::*;
use crate::tech::Layer;
use crate::Cell;

/// Binary groups of 1, 2, 4, 8 and 16 units
pub const BITS: u8 = 5;
pub const BINARY_UNITS: u32 = (1 << BITS) - 1;
pub const MAX_ALWAYS: u32 = 64;
pub const MAX_ROWS: u32 = 16;

/// What stands at one gate position of a row.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash)]
pub enum Slot {
    /// gate, source and drain on VDD
    Dummy,
    /// an always-on unit, drain on SUM
    Always,
    /// a unit of bit k, drain on Dk (2^k units in the group)
    Group(u8),
    /// a unit of the reference diode, drain on PREF
    Reference,
}

/// The binary-weighted pMOS mirror of the oscillator's trim: groups of 1, 2, 4, 8 and 16 units
/// on D0 to D4, `always` units on SUM, all on one gate PREF, and a cascode from SUM to OUT.
/// The units stand in rows of `per_row`, with a dummy at each end of every row.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct TrimArray {
    pub unit: Mos,
    pub always: u32,
    pub per_row: u32,
    pub cascode: Mos,
    /// reference diode units in the same rows, drain and gate on PREF
    pub reference: u32,
    /// pitch of the straps on the left
    pub strap_pitch: Nm,
    /// straps run down to the cascode's source bar, where a block takes them
    pub straps_down: bool,
}

impl TrimArray {
    pub fn new(unit: Mos, always: u32, per_row: u32, cascode: Mos) -> Result<TrimArray> {
        if unit.kind != MosKind::P || cascode.kind != MosKind::P {
            return illegal("the trim array is a pfet source: its units and cascode must be pfet");
        }
        if unit.fingers != 1 {
            return illegal(format!("a trim unit is one finger, not {}", unit.fingers));
        }
        if always == 0 || always > MAX_ALWAYS {
            return illegal(format!("n0 = {always}: the always-on units number 1 to {MAX_ALWAYS}"));
        }
        let units = BINARY_UNITS + always;
        if per_row < 2 || per_row % 2 != 0 {
            return illegal(format!(
                "units_per_row = {per_row} must be even and at least 2, because the units stand in pairs on a shared source"
            ));
        }
        let rows = units.div_ceil(per_row);
        if rows > MAX_ROWS {
            return illegal(format!(
                "units_per_row = {per_row} is too small: {units} units would take {rows} rows, and an array has at most {MAX_ROWS}"
            ));
        }
        if per_row > units + 1 {
            return illegal(format!("units_per_row = {per_row} is more than the {units} units of the array"));
        }
        Ok(TrimArray { unit, always, per_row, cascode, reference: 0, strap_pitch: COLUMN_M1 + M1_2.value, straps_down: false })
    }

    /// The array with `count` units of the reference diode dealt among the trim units, straps
    /// at `strap_pitch` run down to the bottom of the array, and PREF's strap as well.
    pub fn with_reference(mut self, count: u32, strap_pitch: Nm) -> Result<TrimArray> {
        if count == 0 || count > MAX_ALWAYS {
            return illegal(format!("nref = {count}: the reference units number 1 to {MAX_ALWAYS}"));
        }
        self.reference = count;
        self.strap_pitch = strap_pitch.max(COLUMN_M1 + M1_2.value);
        self.straps_down = true;
        let rows = self.units().div_ceil(self.per_row);
        if rows > MAX_ROWS {
            return illegal(format!("{} units in rows of {} take {rows} rows, and an array has at most {MAX_ROWS}", self.units(), self.per_row));
        }
        let spare = self.spare();
        let odd = [1, self.always, count, spare].iter().filter(|n| *n % 2 == 1).count();
        if odd > 2 {
            return illegal(format!(
                "n0 = {}, {count} reference units and {spare} spare dummies: more than one count besides the 1-unit group is odd, so the array cannot be point-symmetric",
                self.always
            ));
        }
        Ok(self)
    }

    /// Every unit but the dummies: 31 binary, N0 always-on and the reference units
    pub fn units(&self) -> u32 {
        BINARY_UNITS + self.always + self.reference
    }

    /// Slots of the last rows that hold dummies because the units do not fill them
    pub fn spare(&self) -> u32 {
        self.units().div_ceil(self.per_row) * self.per_row - self.units()
    }

    pub fn placement(&self) -> Vec<Vec<Slot>> {
        placement_with(self.always, self.reference, self.per_row)
    }

    pub fn cell(&self, name: &str) -> Result<Cell> {
        let mut circuit = Circuit::new(name);
        let vdd = circuit.port("VDD");
        let pref = circuit.port("PREF");
        let mut track_nets: Vec<NetId> = (0..BITS).map(|k| circuit.port(&format!("D{k}"))).collect();
        let sum = circuit.port("SUM");
        track_nets.push(sum);
        let pcas = circuit.port("PCAS");
        let out = circuit.port("OUT");
        let nets = Nets { vdd, pref, tracks: track_nets };

        // unit rows and the cascode below them
        let mut rows: Vec<UnitRow> = self.placement().iter().map(|slots| self.draw_unit_row(slots, &nets, &mut circuit)).collect();
        let gates = vec![Gate::Active; self.cascode.fingers as usize];
        let columns = (0..=self.cascode.fingers).map(|j| if j % 2 == 0 { sum } else { out }).collect();
        let cascode_spec = self.cascode.row_spec(gates, columns, pcas, sum, vdd);
        let cascode = draw_row(&cascode_spec, &mut circuit);
        let cascode_top = self.cascode.w + gate_contact_gap(MosKind::P) + LICON_1.value;

        // rows stacked above the cascode
        let gap = row_gap();
        let pitch = rows[0].top - rows[0].tap.0 + gap;
        let base = cascode_top + gap - rows[0].tap.0;
        for (r, row) in rows.iter_mut().enumerate() {
            row.translate(base + r as Nm * pitch);
        }

        let mut layout = Layout::default();
        for row in &rows {
            layout.extend(row.layout.clone());
        }

        // straps on the left, SUM nearest the rows
        let left = rows[0].left;
        let strap_order = [BITS as usize, 0, 1, 2, 3, 4];
        let strap_x = |track: usize| -> Nm {
            let j = strap_order.iter().position(|t| *t == track).unwrap() as Nm;
            left - M1_2.value - COLUMN_M1 / 2 - j * self.strap_pitch
        };
        let mut strap_span: Vec<Option<(Nm, Nm)>> = vec![None; nets.tracks.len()];
        for row in &rows {
            for (track, rect) in &row.tracks {
                let x = strap_x(*track);
                let via_y = rect.y0 + M2_4.value;
                layout.add(Layer::Via, Rect::new(x - VIA_1A.value / 2, via_y, x + VIA_1A.value / 2, via_y + VIA_1A.value), None);
                let x0 = x - VIA_1A.value / 2 - M2_5.value;
                layout.wire(Layer::Met2, Rect::new(x0, rect.y0, rect.x1, rect.y1), nets.tracks[*track]);
                let span = (via_y - VIA_5A.value, via_y + VIA_1A.value + VIA_5A.value);
                strap_span[*track] = Some(strap_span[*track].map_or(span, |(a, b)| (a.min(span.0), b.max(span.1))));
            }
        }

        // the cascode's source bar runs out to the SUM strap
        let sum_x = strap_x(BITS as usize);
        let bar = cascode.source_bar;
        layout.wire(Layer::Met1, Rect::new(sum_x - COLUMN_M1 / 2, bar.y0, bar.x0, bar.y1), sum);
        let sum_span = strap_span[BITS as usize].expect("every array has always-on units");
        strap_span[BITS as usize] = Some((bar.y0, sum_span.1));
        if self.straps_down {
            for span in strap_span.iter_mut() {
                *span = span.map(|(_, top)| (bar.y0, top));
            }
        }

        let min_strap = snap_up(M1_6.value / COLUMN_M1) + GRID;
        let mut straps = Vec::new();
        for (track, span) in strap_span.iter().enumerate() {
            let (y0, y1) = span.expect("every group and the always-on units have a unit in some row");
            let y1 = y1.max(y0 + min_strap);
            let x = strap_x(track);
            let strap = Rect::new(x - COLUMN_M1 / 2, y0, x + COLUMN_M1 / 2, y1);
            layout.wire(Layer::Met1, strap, nets.tracks[track]);
            straps.push(strap);
        }

        // gate bars out to the PREF strap on the right
        let right = rows.iter().map(|r| r.right).max().unwrap();
        let pref_x = right + M1_2.value + PAD_W / 2;
        let mut pref_span: Option<(Nm, Nm)> = None;
        for row in &rows {
            let b = row.gate_bar;
            let vy = b.center().y;
            layout.wire(Layer::Met1, Rect::new(b.x0, b.y0, pref_x, b.y1), pref);
            layout.wire(Layer::Met1, Rect::new(pref_x - PAD_W / 2, vy - PAD_H / 2, pref_x + PAD_W / 2, vy + PAD_H / 2), pref);
            let via = Rect::new(pref_x - VIA_1A.value / 2, vy - VIA_1A.value / 2, pref_x + VIA_1A.value / 2, vy + VIA_1A.value / 2);
            layout.add(Layer::Via, via, None);
            let span = (via.y0 - M2_5.value, via.y1 + M2_5.value);
            pref_span = Some(pref_span.map_or(span, |(a, b)| (a.min(span.0), b.max(span.1))));
        }
        let (p0, p1) = pref_span.unwrap();
        let p0 = if self.straps_down { bar.y0 } else { p0 };
        let pref_strap = Rect::new(pref_x - COLUMN_M1 / 2, p0, pref_x + COLUMN_M1 / 2, p1);
        layout.wire(Layer::Met2, pref_strap, pref);

        // labels
        for (track, strap) in straps.iter().enumerate() {
            layout.label(Layer::Met1, *strap, nets.tracks[track]);
        }
        layout.label(Layer::Met2, pref_strap, pref);
        layout.label(Layer::Met1, cascode.gate_bar.expect("every cascode finger is active"), pcas);
        match cascode.tracks.iter().find(|(net, _)| *net == out) {
            Some((_, track)) => layout.label(Layer::Met2, *track, out),
            None => layout.label(Layer::Met1, cascode.columns[1], out),
        }
        layout.extend(cascode.layout);

        // Each row's n-tap and source bar run out into the ring, which is on the same supply. The
        // taps keep every unit within 15 um of an n-tap contact (LU.3), which the ring alone
        // cannot do for the middle rows of a tall array.
        let inner = ring_inner_around(&layout);
        for row in &rows {
            let (t0, t1) = row.tap;
            let tap = Rect::new(left, t0, inner.x1, t1);
            layout.add(Layer::Tap, tap, None);
            layout.wire(Layer::Li, tap, vdd);
            layout.add(Layer::Nsdm, tap.grow(NSDM_5A.value), None);
            let y = t0 + LICON_5C.value;
            let cut = LICON_1.value;
            for x in cut_positions(left + LICON_7.value, inner.x1 - LICON_7.value, cut, LICON_1.value + LICON_2.value) {
                layout.add(Layer::Licon, Rect::new(x, y, x + cut, y + cut), None);
            }
            for x in cut_positions(left + M1_5.value, inner.x1 + LICON_5C.value - CT_2.value, cut, CT_1.value + CT_2.value) {
                layout.add(Layer::Mcon, Rect::new(x, y, x + cut, y + cut), None);
            }
            layout.wire(Layer::Met1, Rect::new(left, t0, inner.x1 + RING / 2, row.source_top), vdd);
        }
        draw_ring(&mut layout, RingKind::NWell, inner, vdd);
        Cell::new(circuit, layout)
    }

    /// One row of unit pairs, in its own coordinates: diffusion from y = 0 to W, first pair at x = 0.
    /// Each pair of gates shares a source in the middle of its own diffusion, so every unit's
    /// drain is an end column of its pair and any two units may stand side by side.
    fn draw_unit_row(&self, slots: &[Slot], nets: &Nets, circuit: &mut Circuit) -> UnitRow {
        let (w, l) = (self.unit.w, self.unit.l);
        let pair = 2 * l + 3 * SD;
        let pair_pitch = pair + DIFFTAP_15A.value;
        let gap = gate_contact_gap(MosKind::P);
        let mut lay = Layout::default();

        // diffusion, devices and the nets of the columns
        let gate_x = |i: usize| (i / 2) as Nm * pair_pitch + SD + (i % 2) as Nm * (l + SD);
        let mut columns: Vec<(Nm, NetId, Option<usize>)> = Vec::new();
        for (k, two) in slots.chunks(2).enumerate() {
            let x0 = k as Nm * pair_pitch;
            lay.add(Layer::Diff, Rect::new(x0, 0, x0 + pair, w), None);
            for (side, slot) in two.iter().enumerate() {
                let track = track_of(*slot);
                let drain = match slot {
                    Slot::Reference => nets.pref,
                    _ => track.map_or(nets.vdd, |t| nets.tracks[t]),
                };
                let gate = if *slot == Slot::Dummy { nets.vdd } else { nets.pref };
                circuit.add_mos(MosKind::P, drain, gate, nets.vdd, nets.vdd, w, l);
                let x = x0 + SD / 2 + side as Nm * 2 * (l + SD);
                columns.push((x, drain, track));
            }
            columns.push((x0 + SD + l + SD / 2, nets.vdd, None));
        }
        columns.sort_by_key(|c| c.0);
        let width = (slots.len() / 2) as Nm * pair_pitch - DIFFTAP_15A.value;
        lay.add(Layer::Psdm, Rect::new(0, 0, width, w).grow(NSDM_5A.value), None);

        // source/drain contacts and li columns
        let contacts = ContactColumn::new(w);
        let (li_bottom, li_top) = (contacts.li_bottom, contacts.li_top);
        for (x, net, _) in &columns {
            contacts.draw(&mut lay, *x, *net);
        }

        // gate contacts, li and met1 bar
        let gy0 = w + gap;
        let gy1 = gy0 + LICON_1.value;
        let active: Vec<Nm> = (0..slots.len()).filter(|i| slots[*i] != Slot::Dummy).map(gate_x).collect();
        draw_gate_contacts(&mut lay, &active, l, gy0);

        // the reference units' drains run up into the gate bar, which reaches over them
        let diodes: Vec<Nm> = columns.iter().filter(|c| c.1 == nets.pref).map(|c| c.0).collect();
        let first = *active.first().expect("a row holds at least one unit");
        let last = active[active.len() - 1] + l;
        let first = diodes.iter().map(|x| x - COLUMN_M1 / 2).fold(first, Nm::min);
        let last = diodes.iter().map(|x| x + COLUMN_M1 / 2).fold(last, Nm::max);
        lay.wire(Layer::Li, Rect::new(first, gy0, last, gy1), nets.pref);
        let gate_bar = Rect::new(first, gy0 - M1_4.value, last, gy1 + M1_4.value);

        // a met2 track for every drain net, whether or not the row holds it
        let track_y = |k: usize| li_bottom - TRACK - k as Nm * (TRACK + M2_2.value);
        let column_bottom = |k: usize| track_y(k) + VIA_4A.value - VIA_5A.value;
        let mut tracks = Vec::new();
        for k in 0..nets.tracks.len() {
            let xs: Vec<Nm> = columns.iter().filter(|c| c.2 == Some(k)).map(|c| c.0).collect();
            if xs.is_empty() {
                continue;
            }
            let t = track_y(k);
            for x in &xs {
                lay.add(Layer::Via, track_via(*x, t), None);
            }
            let x1 = xs[xs.len() - 1] + VIA_1A.value / 2 + M2_5.value;
            tracks.push((k, Rect::new(xs[0], t, x1, t + TRACK)));
        }

        // met1 columns and the source bar
        let sb1 = column_bottom(nets.tracks.len() - 1) - M1_2.value;
        let sb0 = sb1 - BAR;
        for (x, drain, track) in &columns {
            let (net, bottom, top) = match track {
                Some(t) => (nets.tracks[*t], column_bottom(*t), li_top),
                None if *drain == nets.pref => (nets.pref, li_bottom, gy1 + M1_4.value),
                None => (nets.vdd, sb0, li_top),
            };
            lay.wire(Layer::Met1, Rect::new(x - COLUMN_M1 / 2, bottom, x + COLUMN_M1 / 2, top), net);
        }

        // dummy gates, tied down to the source bar
        let dy0 = sb0 + M1_5.value;
        for (i, slot) in slots.iter().enumerate() {
            if *slot == Slot::Dummy {
                draw_dummy_tie(&mut lay, gate_x(i), l, w, dy0, nets.vdd);
            }
        }

        // the tap keeps li.3 from the dummy ties and its implant off their poly
        let tap_top = snap_down((dy0 - LI_3.value).min(dy0 - LICON_8A.value - NSDM_5A.value));
        UnitRow {
            layout: lay,
            left: columns[0].0 - COLUMN_M1 / 2,
            right: columns[columns.len() - 1].0 + COLUMN_M1 / 2,
            gate_bar,
            tracks,
            tap: (tap_top - RING, tap_top),
            source_top: sb1,
            top: gy1,
        }
    }
}

struct Nets {
    vdd: NetId,
    pref: NetId,
    /// D0 to D4, then SUM, in the order of their tracks
    tracks: Vec<NetId>,
}

fn track_of(slot: Slot) -> Option<usize> {
    match slot {
        Slot::Dummy => None,
        Slot::Group(k) => Some(k as usize),
        Slot::Always => Some(BITS as usize),
        Slot::Reference => None,
    }
}

/// met1 pad under the via from a gate bar to the PREF strap
const PAD_W: Nm = VIA_1A.value + 2 * VIA_5A.value;
const PAD_H: Nm = VIA_1A.value + 2 * VIA_4A.value;

/// Space from the top of one row's gate contacts to the bottom of the next row's tap. The tap's
/// nsdm must clear the gate poly below, which is the widest of the rules that meet here.
fn row_gap() -> Nm {
    let pad_over = (PAD_H - LICON_1.value) / 2;
    let rules = [NSDM_5A.value + LICON_8A.value, LI_3.value, M1_2.value + pad_over];
    snap_up(*rules.iter().max().unwrap())
}

struct UnitRow {
    layout: Layout,
    /// outer edges of the first and last met1 columns
    left: Nm,
    right: Nm,
    gate_bar: Rect,
    /// track index and met2, from the first via to just past the last
    tracks: Vec<(usize, Rect)>,
    /// bottom and top of the row's n-tap, drawn once the ring is known
    tap: (Nm, Nm),
    source_top: Nm,
    /// the highest shape that the next row must clear
    top: Nm,
}

impl UnitRow {
    fn translate(&mut self, dy: Nm) {
        self.layout.translate(0, dy);
        self.gate_bar = self.gate_bar.translate(0, dy);
        for (_, t) in &mut self.tracks {
            *t = t.translate(0, dy);
        }
        self.tap = (self.tap.0 + dy, self.tap.1 + dy);
        self.source_top += dy;
        self.top += dy;
    }
}

/// The slots of every row, end dummies included. The array is filled point-symmetrically: each
/// slot and its mirror through the centre take the same kind, so every group with an even count
/// has its centroid exactly at the centre. The 1-unit group takes a slot next to the centre, and
/// the one other odd count (N0 or the spare dummies) takes its mirror. Pairs are dealt along the
/// first half of the array in proportion to each group's size, which interleaves the groups.
/// `per_row` must be even, which [`TrimArray::new`] checks.
pub fn placement(always: u32, per_row: u32) -> Vec<Vec<Slot>> {
    placement_with(always, 0, per_row)
}

/// The same with `reference` units of the reference diode dealt among them like a group.
pub fn placement_with(always: u32, reference: u32, per_row: u32) -> Vec<Vec<Slot>> {
    assert!(per_row >= 2 && per_row % 2 == 0, "units_per_row must be even");
    let columns = per_row as usize;
    let units = (BINARY_UNITS + always + reference) as usize;
    let rows = units.div_ceil(columns);
    let total = rows * columns;
    let mut kinds: Vec<(Slot, usize)> = vec![(Slot::Group(4), 16), (Slot::Always, always as usize)];
    if reference > 0 {
        kinds.push((Slot::Reference, reference as usize));
    }
    for k in (0..BITS - 1).rev() {
        kinds.push((Slot::Group(k), 1 << k));
    }
    kinds.push((Slot::Dummy, total - units));
    let odd = kinds.iter().filter(|(_, n)| n % 2 == 1).count();
    assert!(odd <= 2, "{odd} kinds of odd count cannot be placed point-symmetrically");
    let mut grid: Vec<Option<Slot>> = vec![None; total];
    let mirror = |p: usize| total - 1 - p;

    // the odd counts, next to the centre
    let off_centre = |p: usize| {
        let dx = (2 * (p % columns) as i64 - (columns as i64 - 1)).abs();
        let dy = (2 * (p / columns) as i64 - (rows as i64 - 1)).abs();
        (dx + dy, dy)
    };
    let centre = (0..total / 2).min_by_key(|p| off_centre(*p)).unwrap();
    let odd: Vec<Slot> = kinds.iter().filter(|(_, n)| n % 2 == 1).map(|(s, _)| *s).collect();
    let other = *odd.iter().find(|s| **s != Slot::Group(0)).expect("an even total has two odd counts");
    grid[centre] = Some(Slot::Group(0));
    grid[mirror(centre)] = Some(other);

    // the rest in mirrored pairs
    let half: Vec<usize> = (0..total / 2).filter(|p| *p != centre).collect();
    let needs: Vec<i64> = kinds.iter().map(|(_, n)| (n / 2) as i64).collect();
    let mut dealt = vec![0i64; kinds.len()];
    let h = half.len() as i64;
    for (i, p) in half.iter().enumerate() {
        let lag = |k: usize| (2 * i as i64 + 1) * needs[k] - 2 * h * dealt[k];
        let k = (0..kinds.len())
            .filter(|k| dealt[*k] < needs[*k])
            .max_by_key(|k| (lag(*k), -(*k as i64)))
            .expect("the pairs fill the half exactly");
        dealt[k] += 1;
        grid[*p] = Some(kinds[k].0);
        grid[mirror(*p)] = Some(kinds[k].0);
    }

    grid.chunks(columns)
        .map(|row| {
            let mut slots = vec![Slot::Dummy];
            slots.extend(row.iter().map(|s| s.expect("every slot is dealt")));
            slots.push(Slot::Dummy);
            slots
        })
        .collect()
}

/// Mean position of one kind of slot, in slot pitches from the centre of the array (x along the
/// rows, y across them).
pub fn centroid_offset(rows: &[Vec<Slot>], slot: Slot) -> (f64, f64) {
    let mut sum = (0.0, 0.0);
    let mut count = 0.0;
    for (r, row) in rows.iter().enumerate() {
        for (c, s) in row.iter().enumerate() {
            if *s == slot {
                sum.0 += c as f64;
                sum.1 += r as f64;
                count += 1.0;
            }
        }
    }
    let centre = ((rows[0].len() as f64 - 1.0) / 2.0, (rows.len() as f64 - 1.0) / 2.0);
    (sum.0 / count - centre.0, sum.1 / count - centre.1)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn count(rows: &[Vec<Slot>], slot: Slot) -> usize {
        rows.iter().flatten().filter(|s| **s == slot).count()
    }

    fn legal(always: u32) -> impl Iterator<Item = u32> {
        let units = BINARY_UNITS + always;
        (2..=units + 1).step_by(2).filter(move |c| units.div_ceil(*c) <= MAX_ROWS)
    }

    #[test]
    fn every_unit_is_placed_once() {
        for always in 1..=MAX_ALWAYS {
            for per_row in legal(always) {
                let rows = placement(always, per_row);
                for k in 0..BITS {
                    assert_eq!(count(&rows, Slot::Group(k)), 1 << k, "n0 {always}, {per_row} a row");
                }
                assert_eq!(count(&rows, Slot::Always), always as usize);
                let spare = rows.len() * per_row as usize - (BINARY_UNITS + always) as usize;
                assert_eq!(count(&rows, Slot::Dummy), 2 * rows.len() + spare);
                for row in &rows {
                    assert_eq!(row.len(), per_row as usize + 2);
                    assert_eq!((row[0], row[row.len() - 1]), (Slot::Dummy, Slot::Dummy));
                }
            }
        }
    }

    #[test]
    fn centroids_sit_at_the_centre() {
        for always in 1..=MAX_ALWAYS {
            for per_row in legal(always) {
                let rows = placement(always, per_row);
                let mut kinds: Vec<Slot> = (0..BITS).map(Slot::Group).collect();
                kinds.push(Slot::Always);
                for kind in kinds {
                    let (dx, dy) = centroid_offset(&rows, kind);
                    assert!(dx.abs() <= 1.0 && dy.abs() <= 1.0, "{kind:?} off by ({dx}, {dy}) at n0 {always}, {per_row} a row");
                    if kind != Slot::Group(0) && kind != Slot::Always {
                        assert_eq!((dx, dy), (0.0, 0.0), "{kind:?} at n0 {always}, {per_row} a row");
                    }
                }
            }
        }
    }

    #[test]
    fn the_oscillator_array_interleaves() {
        let rows = placement(46, 10);
        assert_eq!(rows.len(), 8);
        for (r, row) in rows.iter().enumerate() {
            assert!(row.contains(&Slot::Group(4)), "row {r} has no unit of the 16-unit group");
            assert!(row.contains(&Slot::Always), "row {r} has no always-on unit");
            let largest_run = row.chunk_by(|a, b| a == b).map(|run| run.len()).max().unwrap();
            assert!(largest_run <= 3, "row {r}: {row:?}");
        }
    }

    #[test]
    fn sizes_are_checked() {
        let unit = Mos::new(MosKind::P, 1.4, 20.0, 1).unwrap();
        let cascode = Mos::new(MosKind::P, 4.0, 1.0, 5).unwrap();
        assert!(TrimArray::new(unit, 46, 10, cascode).is_ok());
        assert!(TrimArray::new(unit, 0, 10, cascode).is_err());
        assert!(TrimArray::new(unit, 65, 10, cascode).is_err());
        assert!(TrimArray::new(unit, 46, 9, cascode).is_err());
        assert!(TrimArray::new(unit, 46, 4, cascode).is_err());
        assert!(TrimArray::new(unit, 46, 80, cascode).is_err());
        let n = Mos::new(MosKind::N, 1.4, 20.0, 1).unwrap();
        assert!(TrimArray::new(n, 46, 10, cascode).is_err());
        let two = Mos::new(MosKind::P, 1.4, 20.0, 2).unwrap();
        assert!(TrimArray::new(two, 46, 10, cascode).is_err());
    }
}
