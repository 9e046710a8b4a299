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
finger count, a pair unit of more than 50 fingers, a ring too small for its probe device, a value
off the grid, and any kit but sky130. An nfet pair is refused in the same way.

Sign-off of the matrix
----------------------

``signoff run signoff/primitives.toml`` ends SIGNOFF PASS on all 18 cells: no DRC error in the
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
