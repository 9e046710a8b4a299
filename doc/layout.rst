Layout of the oscillator's blocks
=================================

Every block of the oscillator is one generated cell, drawn by the generator from the sizes in
design/quench_osc.toml, which the hand analysis writes. Nothing is drawn by hand. Each cell is
listed in signoff/quench_osc.toml with the xschem netlist as its schematic, so that DRC and LVS
judge each block on its own before the top is assembled. All six block cells are built. The top
(quench_osc) is not, and stands in signoff/pending as an unbuilt row.

========= ===================== ============ ==================================================
Cell      Size                  Area         Holds
========= ===================== ============ ==================================================
qo_trim   211.25 by 93.59 um    19,771 um2   the trim array and the reference diode, their
                                             cascodes, the steering and enable switches and the
                                             bit inverters
qo_gm     78.74 by 28.27 um     2,226 um2    the transconductor, its replica loop, bias and
                                             compensation
qo_cs     26.48 by 26.48 um     701 um2      the timing capacitor CS
qo_comp   32.56 by 16.185 um    527 um2      the comparator
qo_reset  18.73 by 9.01 um      169 um2      the pulse inverter, its MOS capacitor, the NAND
                                             with EN and the reset switch
qo_enable 3.08 by 6.205 um      19 um2       the EN inverter
========= ===================== ============ ==================================================

The sizes are those that ``cotile --blocks`` prints and the areas those of signoff's LVS figures
(``CELL.area_um2``) in the clean-clone CI run at c72205a (doc/ci.rst). The six cells add up to
23,413 um2, which exceeds the 20,000 um2 of the area row (a stretch row) before the top's wiring is
added. Nearly all of it is the trim array, whose 102 units of 1.4/20 um hold only 2,860 um2 of
gate.

The block layer
---------------

A block (src/block.rs) is built from primitive cells, each placed at a point with its ports
joined by name to nets of the block. The primitive's inner nets stay its own, its devices are
copied into the block's subcircuit under the instance's name, and its labels become pins that
the block routes to. The block is written as one flat GDS cell, one SPICE subcircuit and one LEF
macro, exactly as a primitive is.

Placement keeps the instances' bounding boxes 0.4 um apart (the wide met4 spacing, which also
keeps an n-well 0.43 um from a neighbouring p-tap) and two n-wells 2 um apart (Magic's spacing
of thick-oxide wells that must not merge). One hvi shape covers every instance's, so the gaps
between rings need not keep the hvi spacing.

Nets between instances are routed in two layers, since no MOS primitive uses met2 outside its
rows or met3 at all:

* a *foot* on a met1 pin: a via1 with its met1 grown by via.5a along the pin and via.4a across
  it, and a via2 stacked on it, or a via2 straight onto the primitive's own met2 where the first
  via1 would otherwise merge with a second;
* a met3 *riser* from the foot, straight up or down, optionally after a short jog on met3;
* a met2 *lane* in a channel between rows of instances, one lane per net, at a pitch of 0.51 um.

Risers of different nets keep 0.67 um between centres wherever they run side by side. Two risers
of one net that would come too close share one via2 and are joined on met3. Where a via2's pad
would come too near a neighbour's (a column beside a gate of 0.5 um length), the foot keeps only
its via1 and runs a short met2 stub aside to the via2. A MiM capacitor's met3 pins are risers'
feet as they stand.

In a channel with rows on both sides, some risers come down from the row above and some go up
from the row below. Where a net comes down within 0.67 um of where another goes up, the two
risers would meet unless the first net's lane lies above the second's, and at least two lanes
above, because the via2 pads at the ends of risers on neighbouring lanes would be only 0.14 um
apart. ``Block::channel`` stacks the lanes in that order, refuses a channel whose constraints
form a loop, naming the nets, and refuses one that needs more lanes than it was given.

When the block is finished, the generator follows the metal and the cuts of every net and
refuses the cell, with a message and no file written, where:

* a port of an instance is joined to no net, or a join names a port the instance lacks;
* two instances overlap, or stand closer than the spacing above;
* a net's metal falls into pieces, or two nets touch, through a shape, a cut or a capm;
* shapes of two nets on met1, met2 or met3 come closer than m1.2, m2.2 or m3.2 allow, measured on
  the diagonal at corners;
* met3 of another net, or another net's bottom plate, comes within 1.2 um (capm.2b) of a MiM
  capacitor's bottom plate (its capm grown by 0.14 um), which is also Magic's 1.34 um from the
  capm to unrelated met3;
* a port of the block has no label, or its label lies on no shape of its net on that layer;
* the design file lacks a size that the block draws, or gives it another device type or count
  (for qo_trim's dummy units, the count of the array's spare slots).

tests/blocks.rs and the tests in src/block.rs hold a case of each, with cases just inside and
just past the well spacing and the metal spacing.
The connectivity that the generator follows ignores diffusion and poly and treats a via3 over a
capm as landing on the top plate. It is a guard against our own routing mistakes, and LVS stays
the judge.

The trim array and the reference (qo_trim)
------------------------------------------

.. image:: figures/layout_qo_trim.png
   :width: 100%

The 25 units of the reference diode stand in the same rows as the 46 always-on units and the
1, 2, 4, 8 and 16-unit groups, 13 rows of 8 units with a dummy at each end of every row and two
spare slots filled with dummies. Sharing the rows puts the reference under the same gradients
as the units that copy it, and saves the ring that a separate diode would need. The slots are
dealt point-symmetrically about the array's centre, so the centroid of every group with an even
count lies exactly at the centre, and the 1-unit group and the reference (the two odd counts) sit
within one slot of it. The reference units' drains run up into their row's PREF gate bar. The
whole array, its cascode row of five 4/1 um fingers (SUM to OUT) and one n-tap row under every
unit row share one n-well ring at VDD.

Below the array, a channel of 13 lanes carries the bits, their complements, PREF, IREF and VDD.
Under it stand, from the left, the five bit inverters, the row of the ten steering switches with
the enable and dump-enable switches, and the row of the three dump cascodes and the two reference
cascodes (all 4/1 um, gates on IREF). A second channel of 10 lanes at the bottom carries the
group drains D0 to D4, SUM, OUT, the dump nodes and VSS. The switch row alternates the on and off
switch of each bit around the group's drain (SUM, D0, dump, D1, SUM and so on), so that SUM and
the dump node each need one met2 track in the row.

The band under the array (two channels and the small devices, 20 um high) runs the array's full
width, so about 4,000 um2 of the cell is lanes and empty space, and the unit rows themselves are
four times taller than their 1.4 um gate, mostly for their six met2 tracks. Both are the first
places to look when the area row is worked on.

The merge needed a change of the xschem hierarchy, so that this layout cell has exactly one
schematic subcircuit: qo_bias is gone, and qo_trim holds the reference units and cascodes with
the ports ``vdd vss iref pref t4 t3 t2 t1 t0 enb vs``. The trim cascodes' gates, which the top
used to tie to IREF through the port pcas, sit on iref inside the block. The flattened netlist
of quench_osc holds the same 179 devices on the same nets as before the change.

The comparator (qo_comp)
------------------------

.. image:: figures/layout_qo_comp.png
   :width: 100%

The pMOS input pair is the pair primitive with one 5/2 um finger per unit, in the order dummy,
A, B, B, A, dummy, with the diffusion cut between the sides (an odd finger count cannot share
every source). Its n-well ring is tied to the tail node, as the schematic ties the pair's bodies,
and the dummies' gates, sources and drains sit on the tail as well. Beside it stand the tail
source and the gain stage's pMOS load (both 3/1 um on PREF, one row with VDD in the middle) and
the 1/0.5 um tail enable switch, each row in its own n-well ring at VDD. Under the pair the nMOS
mirror load (1/1 um) stands as dummy, diode, break, output, dummy in a p-tap ring, and the 2/1 um
gain stage in a ring of its own beside it. o1, dia and out cross between the rows on three
lanes, and tail and tsw run over the top.

The noise bench holds qo_comp alone, so sign-off runs it on the extracted cell. The extraction
puts about 7 fF of wiring on o1, the first stage's output (1.6 to 1.8 fF each to dia, tail and
vss, 0.9 fF to vs and 0.8 fF to out, by ``signoff extract signoff/quench_osc.toml qo_comp``).
Most of it lies inside the pair primitive, where the DA and DB tracks run side by side under
the diffusion. With the lanes first drawn (dia nearest the nMOS, the gain stage under the tail
source) it was 7.6 fF. Moving the gain stage under the pair and giving o1 the shortest lane took
0.7 fF off, but put 0.5 fF more between o1 and out, which the gain stage multiplies, so the noise
bandwidth moved by under 1%. The first stage's unity-gain frequency at tt_25 falls from 139 MHz on
the schematic to 58 MHz on the extracted cell (noise bandwidth 218 and 92 MHz), while the noise
density at 1 MHz stays at 99.7 nV/rtHz. The schematic's figures come from the same noise deck
with the xschem netlist in place of the extracted cell. The hand analysis counts no wiring on o1, so ``make crosscheck`` lists its noise
bandwidth comparison (check_rms) as a miss until the first stage's node takes a wiring allowance,
which the extracted top will size.

The transconductor (qo_gm)
--------------------------

.. image:: figures/layout_qo_gm.png
   :width: 100%

The pMOS stand in one row on top, each group in an n-well ring of its own, from the left: the
follower and sink bias (1/2 um on PREF, the sink's 2/2 um device drawn as two fingers of the
follower's, so the row is a 1:2 mirror from PREF), the two 1/0.5 um bias enable switches on ENB,
the 0.42/0.5 um follower off switch on EN, the follower (2/4 um) in its well on lift, the shunt
(10/1 um), the replica in its well on upper and the transconductor in its well on lower. The
replica is drawn as four fingers of the transconductor's 10/1 um, so the two match finger for
finger, and LVS adds the four into the schematic's single 40/1 um device. Under a channel of 10
lanes stand, from the left, the nMOS off switches (0.42/0.5 um, ENB and EN), the sink diode and
sink (2/4 um), the three MiM capacitors and the res_xhigh_po resistor (0.69 by 36 um) in its
p-tap ring. The resistor's upper end lies under the replica and the shunt and its lower end near
the transconductor. VDD joins the first three rings along their bottom sides and the shunt's
over the top, and VSS runs along the bottom sides of the lower row.

The compensation capacitors (sense to VSS 6.92 um, VS to sense 3.39 um and VS to lift 1.43 um)
are bare MiM cells, since two of them have no plate at VSS: the top plate on met4 leaves to the
right down a via3 onto a met3 pad 1.2 um from the bottom plate, and the bottom plate is the met3
under the capm. No metal of another net passes over them. The capacitors stand 1.2 um apart and
the channel's lowest lane 1.2 um above their plates, as capm.2b asks.

The cell prints each well's area, because the well's capacitance to the substrate lands on the
net that it is tapped to:

======== =============== ===================================
Net      Well area       Group
======== =============== ===================================
upper    94.8 um2        the replica, four 10/1 um fingers
lower    44.9 um2        the transconductor
lift     29.9 um2        the follower
vdd      105.7 um2       four rings
======== =============== ===================================

The layout check finds the same areas in the GDS. With ``signoff extract signoff/quench_osc.toml
qo_gm`` the capacitance on the loop's nodes, measured by studies/gm_extracted/nodes.sp (a 1 A AC
current into each node at 1 GHz with VS held at 0.05 V, tt_25, code 16), is:

======== ============== ============== ========= ==================
Node     Schematic      Extracted      Change    Wiring (Magic)
======== ============== ============== ========= ==================
sense    158.0 fF       179.5 fF       +14%      26.1 fF
lift     36.6 fF        58.5 fF        +60%      20.1 fF
upper    62.8 fF        88.9 fF        +42%      29.1 fF
lower    18.2 fF        33.2 fF        +82%      15.2 fF
======== ============== ============== ========= ==================

The last column is the sum of the extraction's wiring capacitors on the node, a second figure for
the difference, and it agrees within 5 fF. The two need not agree exactly, because the deck sees
a coupling capacitor to a node that moves as less than its full value, and the drawn devices'
junctions differ from the schematic's formula for them. The wells make a good part of it (at the
120 aF/um2 that Magic gives a well's area, 11 fF on upper, 5 fF on lower and 4 fF on lift, before
their edges), and the drains and wires over them most of the rest. The hand sum for
sense on the schematic (Csense 101 fF, the bottom plate of the VS coupling capacitor 26 fF, the
replica's drains about 15 fF, the follower's gate about 15 fF and the sink's drain 1 fF) gives
158 fF. The compensation was sized on the schematic, so three of the four nodes carry more than
20% over what it assumed. doc/design_review.rst (row 26) gives the Ibias runs with the extracted
cell and the attempts to resize the capacitors. The figures come from ``python3
studies/gm_extracted/run.py --all`` at d1efa3e.

The reset path (qo_reset)
-------------------------

.. image:: figures/layout_qo_reset.png
   :width: 100%

One row on a common bottom edge, from the left: the pulse inverter (nMOS 1/0.5 um, pMOS
0.42/2 um), its MOS capacitor (nMOS 4/4 um with drain and source on VSS, gate on the inverter's
output), the NAND with EN (1/0.5 um) and the 4/0.5 um reset switch. The switch's drain column on
VS stands at the cell's right-hand edge, so that VS reaches it on the shortest path from CS, and its
gate bar carries the label VSW for the benches' probes. The inverter's output and the NAND's
output cross on two lanes over the row, VDD joins the two gates' n-well rings over the top, and
VSS runs along the bottom sides of all four rings.

The enable inverter (qo_enable)
-------------------------------

.. image:: figures/layout_qo_enable.png
   :width: 20%

The gate primitive's inverter (nMOS 0.42/0.5 um, pMOS 0.84/0.5 um), with EN on its input pad and
ENB on its output column.

The capacitor (qo_cs)
---------------------

.. image:: figures/layout_qo_cs.png
   :width: 40%

CS is the shielded MiM primitive as a cell of its own: four 11 um units in a 2 by 2 array at the
capm.2a spacing, one met3 bottom plate at VSS, the top plates joined on met4, a met5 plane at VSS
over the array and a met4 ring at VSS around it with one gap, through which VS leaves on met4.
xschem draws the four units in the subcircuit qo_cs (ports ``vs vss``), which the top
instantiates.

Checks
------

In the pinned clean-clone CI run at c72205a, each of the six cells is clean in the kit's KLayout
deck and in Magic's, and LVS matches it with its xschem subcircuit, no property errors and no
black box: qo_trim with 136 devices and 11 ports, qo_gm with 17 devices and 8 ports, qo_comp with 12
devices and 7 ports, qo_reset with 8 devices and 6 ports, qo_cs with 4 devices and 2 ports, and
qo_enable with 2 devices and 4 ports. The layout check (``checks/layout_features.py --cells
checks/blocks.toml``, doc/layout_check.rst) confirms the rings of every cell but qo_cs, the end
dummies of every unit row, of the pair and of the mirror load, the shield of qo_cs, and the
source-tied wells: the pair's well on tail, and one well each on upper, lower and lift in qo_gm.
Rows of switches, cascodes, inverters and single devices are named in checks/blocks.toml as no
mirror rows.

The comparator-short fault (tests/faults/comparator_inputs_shorted.patch) adds a met1 strap from
the pair's A gate bar (VREF) to its B gate bar (VS) in the layout of qo_comp only. It is drawn
with no net, as a stray shape would be, so the generator's own connectivity does not see it, and
sign-off's LVS of qo_comp must fail with the two ports shorted. It runs on every CI run. The
reset switch fault now rebuilds the block cells as well as the netlist, and qo_reset stays clean
in LVS with the narrow switch drawn in both.

The pictures are drawn from the GDS that ``make blocks`` writes (qo_trim, qo_comp and qo_cs at
f2a0b30, the others at d1efa3e), by ``$PYTHON_EXE doc/layout_png.py build/gds/CELL.gds CELL
doc/figures/layout_CELL.png``, qo_enable with ``--width 300``.
