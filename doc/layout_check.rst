Layout check
============

LVS compares the devices and their connections, so a cell whose guard ring has been left out, whose
mirror has lost an end dummy, or whose MiM capacitor sticks out from under its met5 shield still
passes it. ``checks/layout_features.py`` reads the GDS with KLayout's Python module and confirms
these features cell by cell. It prints one line for every feature of every cell, starting with
``ok`` or ``MISS``, and exits with 1 if anything is missed.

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

The oscillator's block cells (qo_trim, qo_comp, qo_cs and later qo_gm, qo_reset and qo_enable) are
each written to their own ``build/gds/NAME.gds``. They are described in ``checks/blocks.toml`` and
checked with ``--cells``, which reads every cell of the description from the folder given::

    $PYTHON_EXE checks/layout_features.py --cells checks/blocks.toml --gds build/gds

    [[cell]]
    name = "qo_comp"
    features = ["ring", "dummies"]
    not_mirror = ["pref", "enb", "o1"]

A block holds switches, cascodes and logic beside its mirrors, and the rows of those need no
dummies. The optional ``not_mirror`` key lists the gate nets of such rows, by the labels on their
metal. A row is left out when every one of its gates is on a listed net, and a row with a single
gate on another net is checked as a mirror row. The names are compared without regard to case,
because xschem writes its nets in lower case while the layout labels may be in upper case (pcas
matches PCAS). The key is accepted in a single-GDS description as well.

A missing GDS, a GDS that KLayout cannot read (a truncated file, or a file of no layout format), a
cell that the GDS does not hold, an unknown feature or table, and a description or design list that
is not TOML text are reported on stderr with exit code 2, before any cell is checked. So are a
``[[cell]]`` key other than name, features and not_mirror, a not_mirror that is not a list of
strings, and a not_mirror on a cell without the dummies feature. In --cells mode a cell whose GDS
is missing is such an error, never a skip, so a block that has not been drawn yet stops the check.

Tests and the planted fault
---------------------------

``tests/test_layout_features.py`` runs the check on edited copies of built cells, which
``tests/cases/layout_cases.py`` writes into a temporary folder, and on two small cells of its own.
The clean cells must pass and every edited one must be missed. Where the check looks at several
rings, rows or plates, the fault is placed in the first and in the last of them.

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
====================== ====================================================================================

Sign-off plants ``tests/faults/guard_ring_deleted.patch``, which draws the single MOS cells without
their guard ring, and expects ``make layout-check`` to fail and print "outside any closed tap ring".
