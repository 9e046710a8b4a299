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

Binary-weighted trim array
--------------------------

The trim array is the oscillator's IS source: a pMOS mirror whose units all share the gate PREF,
with sources and wells on VDD. The units form binary groups of 1, 2, 4, 8 and 16, each with its
own drain net (D0 to D4), and N0 always-on units whose drains join SUM. A single cascode pMOS
(source SUM, gate PCAS, drain OUT) takes the summed current, so the steering switches of the
block above connect to D0 to D4 and to SUM. A unit is one finger, and every finger, dummy and
cascode finger is its own line in the SPICE view.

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

Illegal sizes
-------------

cotile refuses, with a message that names the cell and the rule, and writes nothing: W under
0.42 um (difftap.2), L under 0.5 um (poly.13), zero fingers, a mirror with a zero side or an odd
finger count, a ring too small for its probe device, a value off the grid, and any kit but sky130.
A trim array is refused for N0 outside 1 to 64, an odd units_per_row, a row so short that the
array would need more than 16 rows or so long that it holds more than every unit, and an nfet
type. Its unit and cascode are held to the same W and L limits as a MOS.

Sign-off of the matrix
----------------------

``signoff run signoff/primitives.toml`` ends SIGNOFF PASS on all 19 cells: no DRC error in the
KLayout deck or in Magic's full rules, LVS clean with device sizes, extraction and LEF clean. Its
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
