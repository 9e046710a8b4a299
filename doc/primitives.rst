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

Guard ring
----------

A ring is a closed loop of tap, li and met1, 0.29 um wide, around an inner box, with contacts
along every side and none in the corners (licon.7 needs 0.12 um of tap along the strip). The
p-tap ring sits in psdm and ties the substrate to VSS. The n-well ring sits in nsdm inside an
n-well that covers the inner box and reaches 0.33 um past the tap (difftap.19), tied to VDD. A ring
on its own in the matrix holds a minimum device at its centre whose body it contacts, because LVS
needs a device to judge. The ports are then D, G, S and VSS (or VDD).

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
finger count, a ring too small for its probe device, a resistor width that the kit has no model
for, a resistor body under 0.51 um or over 200 um, a gate device over 20 um, a value off the
grid, and any kit but sky130.

Sign-off of the matrix
----------------------

``signoff run signoff/primitives.toml`` ends SIGNOFF PASS on all 24 cells: no DRC error in the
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
