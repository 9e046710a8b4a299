Primitives
==========

Every primitive is drawn by cotile from one Rust description, which also writes its SPICE
subcircuit and its LEF macro, so the three views cannot drift apart. Coordinates are integer
nanometres on the 5 nm grid, and every rule value lives once in src/tech.rs under the name that
the kit's KLayout deck (or, where only Magic checks it, Magic) gives it. The matrix of cells that
sign-off judges is design/primitives.toml.

Thick-oxide MOS
---------------

A device is a row of gate fingers on one diffusion. Source and drain columns alternate with the
gates, each column 0.29 um long (the MV diffusion minimum, which also leaves 0.06 um between a
contact and the gate). The gates are contacted above the diffusion, 0.19 um from it for an nMOS
and 0.235 um for a pMOS (licon.14, and licon.9 with psdm.5a), and joined by an li and met1 bar.
Below the diffusion the source columns run down to a met1 source bar, and a net that owns more
than one column (the drains of a multi-finger device) gets a met2 track with a via on each of its
columns. Every device carries its own guard ring: a p-tap ring for an nMOS and an n-well ring with
its n-tap for a pMOS. The ring's tap keeps 0.38 um from the diffusion, because Magic grows hvntm
by 0.185 um around MV n-diffusion and cuts it back by the same amount around p-tap. The hvi marker
covers the whole cell, and for a pMOS it equals the n-well.

Ports are D, G, S and B, labelled on met1. The SPICE view has one line per finger
(``sky130_fd_pr__nfet_g5v0d10v5`` or ``..._pfet_...``, W per finger, L, nf=1), which is what
Magic extracts before netgen merges parallel fingers.

Ratioed current mirror
----------------------

A mirror a:b is one row of a + b identical units and a dummy gate at each end. A unit has an even
number of fingers, so neighbouring units share a source column. The input units are spread along
the row (1:2 is BAB, 1:4 is BBABB, 2:3 is BABAB), their drains run up into the gate bar as the
diode, and the output drains share a met2 track. The dummies have gate, source and drain on the
supply: their gates run down past the tracks and are contacted on the source bar, and the source
bar runs out into the guard ring, which is on the same supply. Ports are IN, OUT and VSS (nMOS) or
VDD (pMOS).

Common-centroid differential pair
---------------------------------

A pair is two sides, A and B, of identical pMOS units in one row, in the order A B B A, so that
both sides share one centroid and a gradient along the row cancels to first order. A shorted
dummy gate stands at each end, with its gate, source and drain on S. The row sits in an n-well
ring whose n-tap is on the common source S, because the comparator ties the pair's well to its
tail. The A gates are contacted on a bar just above the diffusion, and the B gates run up past it
to a second bar 0.37 um higher, so the two gate bars never cross. DA and DB each own a met2 track
below the diffusion, and the source columns run down to the met1 source bar, which runs out into
the ring.

.. list-table::
   :header-rows: 1

   * - Port
     - Net
     - Labelled on
   * - DA
     - drain of side A
     - met2 track
   * - GA
     - gate of side A
     - met1 gate bar
   * - DB
     - drain of side B
     - met2 track
   * - GB
     - gate of side B
     - upper met1 gate bar
   * - S
     - common source, n-well and ring
     - met1 ring

With an even finger count every unit starts and ends on a source column, so neighbouring units
share their sources and the row is one diffusion. Two fingers per unit give these columns, where
each dummy stands between the two S columns at its end::

    S S DA S DB S DB S DA S S

With an odd count the drain of an A unit would meet the drain of a B unit. The diffusion is cut
there, one gate length wide to keep the gate pitch, and each side starts again on its own drain.
One finger per unit gives three islands (``S S DA / DB S DB / DA S S``), mirror-symmetric about
the centre, and every active finger then has a drain column at a diffusion edge on one side and
a source and another gate on the other.

The SPICE view has one line per finger, dummies included (all four terminals on S), and LVS
drops the shorted dummies before it compares. Only pfet is drawn, and an nfet pair is refused.
Each side is one device of at most 100 fingers, so a unit has 1 to 50.

Binary-weighted trim array
--------------------------

The trim array is the oscillator's IS source: a pMOS mirror whose units all share the gate PREF,
with sources and wells on VDD. The units form binary groups of 1, 2, 4, 8 and 16, each with its
own drain net (D0 to D4), and N0 always-on units whose drains join SUM. A single cascode pMOS
(source SUM, gate PCAS, drain OUT) takes the summed current, so the steering switches of the
block above connect to D0 to D4 and to SUM. A unit is one finger, and every finger, dummy and
cascode finger is its own line in the SPICE view.

The oscillator's block qo_trim draws the array with the reference diode's units in the same rows
(``TrimArray::with_reference``). They are dealt among the groups like another group, their drains
run up into the row's PREF bar, and the straps of D0 to D4, SUM and PREF run down to the bottom
of the array at a pitch of 0.67 um, where the block's risers take them (doc/layout.rst). The
primitive matrix draws the array without them.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Function
   * - VDD
     - met1 (ring)
     - sources, wells and dummies
   * - PREF
     - met2
     - gate of every unit
   * - D0 to D4
     - met1
     - drains of the 1, 2, 4, 8 and 16-unit groups
   * - SUM
     - met1
     - drains of the N0 always-on units and source of the cascode
   * - PCAS
     - met1
     - cascode gate
   * - OUT
     - met2 (met1 for a cascode of one or two fingers)
     - cascode drain

The 31 + N0 units stand in rows of ``units_per_row`` (even, at most 16 rows), and a short row is
filled up with extra dummies so that the array stays a rectangle. Units stand in pairs on their
own diffusion, the shared source in the middle and each unit's drain at an end. A shared drain
column would force the two units beside it into the same group, which the 1-unit group can never
satisfy. The pairs are 0.3 um apart (hvdifftap.15a), which costs little next to a 20 um gate. A
shorted dummy stands at both ends of every row, so the outer units see the same neighbours as the
inner ones.

The placement is point-symmetric. Each slot and its mirror through the centre of the array hold
the same kind of unit. Every even group, and so D1 to D4, has its centroid exactly at the centre. The
1-unit group takes a slot next to the centre (half a pitch off at most), and the one other odd
count, N0 or the spare dummies, takes its mirror. The pairs are dealt along the first half of the
array in proportion to each group's size, so the groups interleave along the rows. For the
oscillator (N0 = 46, ten units a row, eight rows) this gives, bottom row first, with ``.`` for a
dummy and ``a`` for an always-on unit::

   .a4a3a2a4aa.
   .1a4aa3a4aa.
   ..a4a3aa4a2.
   .aa4a03aa4a.
   .a4aa3.a4aa.
   .2a4aa3a4a..
   .aa4a3aa4a1.
   .aa4a2a3a4a.

Under each row are six met2 tracks, one for each drain net, whose drain columns drop to them
through a via. The tracks run out to the left onto vertical met1 straps, one per net, which carry
the labels. Each row's gate bar runs out to the right onto a vertical met2 strap for PREF. Below
the tracks the row's met1 source bar sits over an n-tap strip that runs into the ring. Magic's
latch-up rule (LU.3) wants every p-diffusion within 15 um of an n-tap contact, and the ring alone
is too far from the middle rows of a tall array. The cascode stands below the rows, and its source
bar runs out to the SUM strap. One n-well guard ring, tied to VDD, holds the array and the
cascode.

Guard ring
----------

A ring is a closed loop of tap, li and met1, 0.29 um wide, around an inner box, with contacts
along every side and none in the corners (licon.7 needs 0.12 um of tap along the strip). The
p-tap ring sits in psdm and ties the substrate to VSS. The n-well ring sits in nsdm inside an
n-well that covers the inner box and reaches 0.33 um past the tap (difftap.19), tied to VDD. A ring
on its own in the matrix holds a minimum device at its centre whose body it contacts, because LVS
needs a device to judge. The ports are then D, G, S and VSS (or VDD).

Magic's latch-up rules want every point of a source or drain within 15 um of a tap contact's
centre, measured along x and y apart: N-diffusion of a p-tap (LU.2) and P-diffusion of an n-tap
in the same well (LU.3). A contact sits 0.06 um inside the tap's edge, so a box up to 29.71 um on
its shorter side keeps every point inside within reach of the ring. A larger box gets tap strips
across its shorter side, evenly spaced and no more than 29.71 um apart, each a 0.29 um strip of
tap, li and met1 with its own line of contacts, joined to the ring at both ends. The
42.505 x 50.755 um box of the matrix gets one strip down its middle, and the probe device stands
at the centre of the right-hand band.

Shielded MiM capacitor
----------------------

A MiM capacitor is an array of square cap_mim_m3_1 units, 1 to 8 rows by 1 to 8 columns, with a
unit side from 1 um (capm.1) to 30 um. The units are placed at exactly the minimum capm spacing
(capm.2a, 0.84 um), so the pitch is the unit plus 0.84 um. One met3 plate at VSS lies under the
whole array and is the bottom plate of every unit. Each unit's capm is contacted by an array of
via3 cuts, 0.14 um inside its edge (capm.4), up to one met4 sheet over the whole array, which is
the top plate net C. We draw a sheet and not one met4 plate per unit with narrow joins, because
Magic's met4.5a treats the two ends of a join between plates wider than 3 um as separate
features and flags them.

The top plate is shielded on every side. A met4 ring at VSS, 1.42 um wide (one via4 and the met5
enclosure on each side), runs 0.4 um (m4.5ab) outside the sheet, and a met5 plane at VSS covers
the ring out to its outer edge, so every capm shape is covered with a margin of 1.82 um. The
plane reaches the ring through via4 cuts along its sides, and the ring reaches the bottom plate
through via3 cuts in its four corners, well clear of the capm (capm.5). The ring is closed but
for one gap on its bottom side, under the middle unit of the bottom row. C leaves the array
through that gap on a 1 um met4 exit, 0.4 um from the ring on each side, and is labelled where
the exit crosses the ring.

===== ================================= ==========================
Port  Function                          Label
===== ================================= ==========================
C     top plate (capm, via3, met4)      met4, in the ring's gap
VSS   bottom plate, ring and plane      met4, on the ring
===== ================================= ==========================

The SPICE view has one line per unit, ``sky130_fd_pr__cap_mim_m3_1`` with the top plate first
and w and l in um, as LVS lists a MIM. The shield is not free. The 2x2 array of 11 um units
extracts 114 fF of wiring capacitance, most of it from C to VSS through the plane, beside the
0.97 pF of its units at 2 fF/um2.

Routing strap
-------------

A strap is a straight wire on met1, met2, met3 or met4 between two points that share x or y,
with a via stack at each end down to met1. Its width must be a multiple of 0.01 um, so that the
wire centres on its end points, and runs from the width of the stack's widest cut with its metal
around it (0.32 um on met1 and met2, 0.37 um on met3 and 0.38 um on met4) up to 20 um. Every cut
level of a stack is an array of minimum cuts at minimum spacing, with 0.085 um of metal around
each via and via2 and 0.09 um around each via3. The pads of the lower metals are as wide as the
strap, or 0.49 um on met3 where m3.6 needs the area, and a strap must be at least twice its
largest pad long so that its two stacks keep clear of each other.

A strap on its own is no device, so LVS would have nothing to judge. Beside the start of the
strap we place a minimum nfet_g5v0d10v5 (W = 0.42 um, L = 0.5 um) in a p-tap ring, as in a
ring cell. Its gate is the strap's net, reached by a met2 jumper from a via1 landing on the gate
bar over the ring to the start stack, so a met1 strap carries a via1 at its start as well. Its
source and body are VSS. The cell is drawn with the strap along x and turned to its direction,
and, like every cell, moved to the origin, so only the strap's length and direction are kept.

===== ======================================= =========================
Port  Function                                Label
===== ======================================= =========================
A     the strap and its stacks, probe gate    the strap's layer
VSS   probe source and body, p-tap ring       met1
D     probe drain                             met1
===== ======================================= =========================

Poly resistor
-------------

A resistor is a straight res_xhigh_po body, w wide and l long, with a contact head at each end,
inside a p-tap ring at VSS that is 0.48 um from the poly (poly.9). The kit models five widths
only, 0.35, 0.69, 1.41, 2.85 and 5.73 um (rpm.1b to rpm.1f), and Magic extracts each as a
subcircuit of its own, so the SPICE view names that subcircuit, for example
``XR0 A B VSS sky130_fd_pr__res_xhigh_po_0p69 W=0.69 L=40``. The third terminal is the substrate.

The poly runs the whole length. The resistor marker (poly_rs, 66/13) covers exactly the body, so
the length that Magic extracts is the drawn l. urpm (79/20) reaches 0.2 um past the poly and is
at least 1.27 um wide (urpm.1a), npc reaches 0.095 um past it, and psdm covers the inside of the
ring. There is no rpm, which is the implant of the 320 ohm/sq res_high_po. Magic reads all poly
in urpm off the marker, and 80 nm into the marker, as the contact, so li and met1 cover exactly
that region. The contacts themselves are 0.19 x 2 um slots (licon.1b, licon.1c), 0.51 um apart
across a wide body. Because of the 80 nm at each end, the shortest body is 0.51 um, not the
model's 0.5 um.

===== ===========================
Port  Connects to
===== ===========================
A     the head at the left end
B     the head at the right end
VSS   the p-tap ring (substrate)
===== ===========================

Inverter and NAND
-----------------

The inverter and the 2-input NAND have one finger per device, with the nMOS size (wn, ln) and
the pMOS size (wp, lp) set apart. The nMOS row sits in a p-tap ring at VSS. The pMOS row is
mirrored so that its gates face the nMOS gates, and sits above in an n-well ring at VDD, with
0.76 um between the two taps (difftap.20 plus difftap.19). One hvi shape covers both rings.

Both rings stay closed, so the signals cross them on met2. Y runs straight up over the first
column of both rows, narrow between its landings to clear the gate pads. Each gate pad is grown
to hold a via, and where ln and lp differ the gate nets jog between the rings, each at a level of
its own so that no two cross. In the NAND the nMOS are in series with A next to Y, and the two
pMOS share a VDD column between two Y columns, which their row joins on a met2 track.

=========== =================
Function    Ports
=========== =================
inv         A Y VDD VSS
nand2       A B Y VDD VSS
=========== =================

The matrix holds the oscillator's pulse inverter (wp 0.42/lp 2 um, wn 1/ln 0.5 um), its enable
inverter (wp 0.84 um, wn 0.42 um, both 0.5 um long) and a NAND of 1/0.5 um devices.

Illegal sizes
-------------

cotile refuses, with a message that names the cell and the rule, and writes nothing: W under
0.42 um (difftap.2), L under 0.5 um (poly.13), zero fingers, a mirror with a zero side or an odd
finger count, a pair unit of more than 50 fingers, a ring too small for its probe device, a MiM
unit under 1 um or over 30 um, a MiM array with no rows or columns or more than 8, a strap that
is bent, too narrow for its stacks, too short or not on met1 to met4, a resistor width that the
kit has no model for, a resistor body under 0.51 um or over 200 um, a gate device over 20 um, a
value off the grid, and any kit but sky130. An nfet pair is refused in the same way.
A trim array is refused for N0 outside 1 to 64, an odd units_per_row, a row so short that the
array would need more than 16 rows or so long that it holds more than every unit, and an nfet
type. Its unit and cascode are held to the same W and L limits as a MOS.

Every cell is checked against LU.2 and LU.3 as it is drawn (src/latchup.rs), the same way Magic
measures them, and a cell with some source or drain out of reach is refused with the point, its
distance and the rule. The gates are left out, as in Magic. A p-tap counts only where no n-well
lies between it and the diffusion, and an n-tap only for diffusion in its own well. The rings of
the mirror, the pair, the trim array and the single MOS carry no strips of their own, so a unit
that is too wide for its row is refused. With the sizes of tests/primitives.rs these are the
widest units drawn, each refused 5 nm wider:

============================================== ===========
Cell                                           widest W
============================================== ===========
nfet or pfet mirror 1:8, two 4 um fingers       28.165 um
pair, eight 1 um fingers per unit               27.4 um
nfet, forty 1 um fingers                        28.19 um
trim array, 32 units a row, 1 um units          26.13 um
trim array cascode, sixty 1 um fingers          28.27 um
============================================== ===========

Sign-off of the matrix
----------------------

``signoff run signoff/primitives.toml`` ends SIGNOFF PASS on every cell of the matrix: no DRC
error in the KLayout deck or in Magic's full rules, LVS clean with device sizes, extraction and
LEF clean. The matrix holds each kind of ring at 42.505 x 50.755 um as well, a box that needs a
tap strip. The MiM and strap cells keep capacitance-only extraction, because Magic's resistance
extraction can fail on a cell with no MOS. The run also plants the fault
tests/faults/mim_spacing_cut.patch in a copy of the project, which places the MiM units 50 nm
closer than capm.2a, and DRC must catch it. That copy builds only the primitives' cells
(``make primitives``), because the block layer refuses qo_cs, whose capacitor is a MiM array, for
the same spacing before any DRC runs. Its
one binding row holds every mirror to its drawn ratio after extraction at all six corners
(benches/mirror.sp): the largest error in that run is 1.1e-9 %, because the bench holds each
output at its own diode's voltage and the extracted wiring is capacitance only.

The stretch row for mismatch reads a sigma of 0.76% over 30 samples for nmirror_1to4, whose unit
is two 1/12 um fingers. The kit's Vt mismatch is 8.2 mV/sqrt(W L) per finger, so the input pair
of fingers against the output's eight gives 2.37 mV x sqrt(1/2 + 1/8) = 1.87 mV. An operating point
of one finger at 0.5 uA (a one-line ngspice run at tt) gives gm/Id = 4.96 /V, so the expected
sigma is 0.93%. The estimate and the simulated figure differ by 20%, a little more than the 13%
spread of a sigma taken from 30 samples, which is close enough to rule out a factor of 2. With the first unit tried (2/4 um
fingers) the same run read 2.67%, which is why the 1:4 mirror has long units: the product of Vt
mismatch and gm/Id falls as 1/L in strong inversion, whatever the width.
