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
          has its gate on its own source, drain or bulk net
shield    every capm shape is covered by met5 and lies in a met4 ring that is closed except
          for exactly one gap, through which exactly one met4 wire (the top plate's exit) leaves
========= ===============================================================================

A ring is closed when the merged tap has a hole, so a gap of a single 5 nm grid step opens it. The
dummies are judged on a netlist that KLayout extracts with a MOS4 device on every gate and the
kit's connectivity from poly and diffusion through licon, li, mcon and the metals up to met5. The
bulk of an nMOS is the substrate, one net with every p-tap, and the bulk of a pMOS is its n-well,
tied by its n-tap. A row spans breaks in the diffusion, because a pair with odd finger counts and the trim array cut
it between units. In --list mode the trim array's cascode row (every gate on PCAS) is not a
mirror row and needs no dummies. A description file names no table, so there every row counts.
For the shield, a gap is where the space inside the met4 ring reaches the ring's
own bounding box. An opening at a corner of that box means an L or a bar rather than a ring.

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

A missing GDS, a cell that the GDS does not hold, an unknown feature or table, and a description
that is not TOML are reported on stderr with exit code 2, before any cell is checked.

Tests and the planted fault
---------------------------

``tests/test_layout_features.py`` runs the check on edited copies of built cells, which
``tests/cases/layout_cases.py`` writes into a temporary folder, and on a small MiM-like cell. The
copies have a tap or met1 ring cut by one grid step, no tap at all, or the left dummy of
pmirror_1to2 removed. The MiM cell comes clean, with met5 one grid step short of the capm, with a
closed ring, with two wires through the gap, and with an L in place of the ring. The clean cells
must pass and every edited one must be missed.

Sign-off plants ``tests/faults/guard_ring_deleted.patch``, which draws the single MOS cells without
their guard ring, and expects ``make layout-check`` to fail and print "outside any closed tap ring".
