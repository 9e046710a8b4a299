Layout check
============

LVS compares the devices and their connections, so a cell whose guard ring has been left out, whose
mirror has lost an end dummy, or whose MiM capacitor sticks out from under its met5 shield still
passes it. ``checks/layout_features.py`` reads the GDS with KLayout's Python module and confirms
these features cell by cell. It also confirms that every pMOS group whose bodies are tied to its
sources sits in an n-well of its own, and gives the area of that well, whose capacitance is counted
in the compensation. It prints one line for every feature of every cell, starting with ``ok`` or
``MISS``, and exits with 1 if anything is missed.

::

    ok   nmos_w2_l1_f4 ring: 4 gates inside a closed tap ring
    MISS pmirror_1to2 dummies: row 1 ends in a live gate at x=7.580 um (gate IN, source VDD, drain OUT, bulk VDD)

The features
------------

========= ===============================================================================
Feature   Confirmed when
========= ===============================================================================
ring      every gate (poly over diff) and every poly resistor body (poly under 66/13) lies
          in the hole of a closed tap ring, and the met1 over that ring is closed as well
dummies   in every row of gates (every diffusion strip at one height), the gate at each end
          has its gate on its own bulk net, or on both its source and its drain
shield    every capm shape is covered by met5 and lies in a met4 ring that is closed except
          for exactly one gap, through which exactly one met4 wire (the top plate's exit) leaves
wells     every net of the cell's ``wells`` list is the net of exactly one n-well, no label of
          another name sits on that net, the well holds at least one pMOS gate, and every pMOS
          in it has its bulk and its source or drain on the listed net
========= ===============================================================================

A ring is closed when the merged tap has a hole, so a gap of a single 5 nm grid step opens it.

The dummies are judged on a netlist that KLayout extracts with a MOS4 device on every gate and the
kit's connectivity from poly and diffusion through licon, li, mcon and the metals up to met5. The
bulk of an nMOS is the substrate, one net with every p-tap, and the bulk of a pMOS is its n-well,
tied by its n-tap. A gate tied to only one side of its channel is no dummy, because the
diode-connected unit of a mirror has its gate on its drain and would otherwise pass for one when it
ends a row. A row spans breaks in the diffusion, because a pair with odd finger counts and the trim
array cut it between units. A row whose gates are all on nets that are named as no mirror nets is
left out, because it carries no matched current and needs no dummies. In --list mode this is the
trim array's cascode row (every gate on PCAS). A description names such nets in its own
``not_mirror`` list, described below, and without one every row counts.

For the shield, a gap is where the space inside the met4 ring reaches the ring's own bounding box.
An opening at a corner of that box means an L or a bar rather than a ring. A ring cut twice falls
into two pieces, neither of which holds the capm, so the met4 pieces are also judged together and
the check then reports the number of gaps. The exit wire must reach the ring's outer edge, and one
that stops a grid step short leaves through no gap.

The wells are judged on the same extracted netlist. Every merged n-well is taken with its net and
the labels on that net (on li or any metal), and every pMOS belongs to the well that holds its gate.
A listed net is found by its label, compared without regard to case. A label only names the metal
it sits on and never joins two pieces that carry the same name, so each group's tap must be wired
to its sources. The extraction treats the body of a poly resistor (poly under 66/13) as no wire and
a via3 over a capm as landing on the capacitor's top plate rather than on the met3 under it, so the
two ends of a resistor and the two plates of a MiM capacitor stay on their own nets. Without these
two rules qo_gm's wells were reported as joined to several nets, because upper and lower sit at the
two ends of a poly resistor and the cell's MiM capacitors join VS to other nets.

A well that carries the labels of two nets is reported as joining them ("the n-well at ... is
tapped to a and b, so it joins them"). A group that sits in another net's well is reported with
the net of that well, and a net found on two wells is reported with both positions. Note that two
listed wells shorted together fall into the last case, so the message says that a and b each tap
two n-wells and does not name the short.

The wells check has blind spots that should be kept in mind:

* The extractor does not tell source from drain, so a pMOS passes when either diffusion is on the
  well's net. A device with its source on vdd and its drain on the listed net sits in the group's
  well unnoticed.
* Only listed nets are judged, so a VDD well or a source-tied well left off the list may hold
  any pMOS.
* A listed net must carry a label somewhere in the cell, because the check finds its well by
  name. Without one the check can only report that no label names the net.

Running it
----------

The check needs ``klayout.db``, which the project's venv does not have, so it runs under the EDA
Python named by ``$PYTHON_EXE``. ``make layout-check`` builds the views and runs it on every cell of
design/primitives.toml, and ``make test`` includes that target::

    $PYTHON_EXE checks/layout_features.py --list design/primitives.toml --gds build/gds

In this mode each cell is read from ``build/gds/CELL.gds`` and gets the features of the table that
it sits in.

============================ ===================
Table                        Features
============================ ===================
mos, ring, gate, resistor    ring
mirror, pair, trim_array     ring, dummies
mim                          shield
strap                        none, the GDS must hold the cell
============================ ===================

A table that is not in this list stops the check, because a new kind of cell needs its features
chosen first. The mapping is ``TABLE_FEATURES`` at the top of the check.

A single GDS can also be checked against a description of our own, which names the cells and the
features that each must have. Only the cells listed are checked::

    $PYTHON_EXE checks/layout_features.py build/gds/pmirror_1to2.gds mirror.toml

    [[cell]]
    name = "pmirror_1to2"
    features = ["ring", "dummies"]

The oscillator's block cells (qo_trim, qo_comp, qo_cs, qo_gm, qo_reset and qo_enable) are each
written to their own ``build/gds/NAME.gds``. They are described in ``checks/blocks.toml`` and
checked with ``--cells``, which reads every cell of the description from the folder given::

    $PYTHON_EXE checks/layout_features.py --cells checks/blocks.toml --gds build/gds

    [[cell]]
    name = "qo_comp"
    features = ["ring", "dummies", "wells"]
    wells = ["tail"]
    not_mirror = ["pref", "enb", "o1"]

A block holds switches, cascodes and logic beside its mirrors, and the rows of those need no
dummies. The optional ``not_mirror`` key lists the gate nets of such rows, by the labels on their
metal. A row is left out when every one of its gates is on a listed net, and a row with a single
gate on another net is checked as a mirror row. The names are compared without regard to case,
because xschem writes its nets in lower case while the layout labels may be in upper case (pcas
matches PCAS). The key is accepted in a single-GDS description as well.

The ``wells`` key lists the source nets of the pMOS groups that need a well of their own, and the
wells feature cannot be asked for without it. Its names are compared without regard to case, like
those of not_mirror. qo_comp is checked with tail (the input pair) and qo_gm with upper, lower and
lift (the replica, the transconductor and the follower). No table of the design list has the wells
feature, so it is only checked from a description.

A missing GDS, a GDS that KLayout cannot read (a truncated file, or a file of no layout format), a
cell that the GDS does not hold, an unknown feature or table, and a description or design list that
is not TOML text are reported on stderr with exit code 2, before any cell is checked. So are a
``[[cell]]`` key other than name, features, not_mirror and wells, a not_mirror that is not a list
of strings, a not_mirror on a cell without the dummies feature, a wells list that is empty or holds
anything but names, a net listed twice in wells, and a wells key or feature without the other. In
--cells mode a cell whose GDS is missing is such an error, never a skip, so a block that has not
been drawn yet stops the check.

Tests and the planted fault
---------------------------

``tests/test_layout_features.py`` runs the check on edited copies of built cells, which
``tests/cases/layout_cases.py`` writes into a temporary folder, and on small cells of its own. The
cells for the wells are drawn by ``tests/cases/well_cases.py``, each with pMOS groups on nets a and
b (and sometimes a group on vdd) in wells of their own. The clean cells must pass and every edited
one must be missed. Where the check looks at several rings, rows or plates, the fault is placed in
the first and in the last of them.

====================== ====================================================================================
Cell                   Copies
====================== ====================================================================================
nmos_w2_l1_f4          tap or met1 ring cut by one grid step, no tap at all
inv_wp0p84_wn0p42_l0p5 tap or met1 cut by one grid step in its lower ring, and in its upper ring
pmirror_1to2           left dummy removed, right dummy removed
ptrim_n8_w1_l1         either dummy of the lowest unit row removed, the right dummy of the highest
diode row              a row of our own that ends in its diode-connected unit, on the right and on the left
cascode row            a row of our own without dummies, every gate on pcas, and with its left or its
                       right gate on bias instead
mim_u11_2x2            met5 notched by one grid step over the first plate, and over the last
MiM-like cell          clean, exit wire flush with the ring, met5 one grid step short of the capm, a closed
                       ring, two wires through the gap, an exit wire one grid step short of the ring's
                       edge, a second gap of one grid step, a second gap in another side, an L in place
                       of the ring, a stray capm outside the ring on the left and on the right
garbled input          the first half of a built GDS, a text file named .gds, and a GDS given in place
                       of the description or the design list
block description      an unknown key, a not_mirror that is a string or holds a number, a not_mirror
                       without the dummies feature, a cell whose GDS is missing
well groups            clean, a in a well tapped to vdd, a and b in one well, a in two wells (apart and
                       joined by met1), a pMOS on vdd and out in the well of a, and one with its drain on a
resistor and MiM       a and b at the two ends of a poly resistor, and of the same strip without its 66/13
                       marker; a on the met3 plate and b on the met4 top plate of a MiM capacitor, and the
                       same without its capm
wells description      wells without the feature or the feature without wells, a wells list that is empty,
                       a string or holds a number, a net listed twice
====================== ====================================================================================

Most of the wells cells are checked again with the list in the other order, and must give the
same verdict. The resistor and MiM cells pass only because of the two extraction rules above,
and their copies without the marker or the capm show that the cells really join a and b there.
Three cases are marked as expected failures (``xfail(strict=True)``), so they will be reported as
soon as the check learns to catch them. They are the pMOS with its drain on a, which the source
and drain blindness lets through, and the resistor and MiM copies asked for the "joins them"
message, which a short between two listed wells does not give.

Sign-off plants ``tests/faults/guard_ring_deleted.patch``, which draws the single MOS cells without
their guard ring, and expects ``make layout-check`` to fail and print "outside any closed tap ring".
