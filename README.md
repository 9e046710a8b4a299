# cotile

cotile is a Rust library of typed layout primitives for the SKY130 thick-oxide devices
(nfet_g5v0d10v5, pfet_g5v0d10v5, res_xhigh_po and later cap_mim_m3_1). Each primitive is one description
from which its SPICE subcircuit, GDS cell and LEF macro are written, on the 5 nm grid and to
the rules of the kit's decks. The first block built from it is the trimmable sawtooth quench
oscillator of a super-regenerative implant receiver (`quench_osc`, described in
doc/quench_osc.rst).

## Building and testing

On a fresh machine these two commands do all the set-up:

    make          # builds every view from source into build/, and netlists the xschem schematic
    make test     # cargo test, pytest, the layout check, both sign-off runs, the comparisons after
                  # sign-off (make crosscheck), then prints signoff/pending

`make test` creates a Python venv in .venv from requirements.txt. CI runs `.ci/run`, which
installs what the Makefile needs and then calls `make test`.

## Tools

The project needs these tools on PATH: Rust (cargo), Python 3.11, ngspice 45, Magic, Netgen,
KLayout, xschem and `signoff`, with the sky130A PDK under `$PDK_ROOT`.

`signoff` is the project's sign-off command. `make test` runs it on both configurations:

| Configuration | What it judges |
|---|---|
| signoff/primitives.toml | every primitive of design/primitives.toml: DRC (KLayout and Magic), LVS against its own SPICE, extraction, LEF, and the mirror ratio after extraction (benches/mirror.sp) |
| signoff/quench_osc.toml | the oscillator against its specification, on its xschem schematic until the top is laid out; DRC and LVS of each block cell that has a layout against its xschem subcircuit; most rows are still open |

Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything
that failed is on the pending list, signoff/pending, which `make test` prints at the end. No
release is cut while that list holds a row.

## Primitives

| Primitive | Parameters | Ports |
|---|---|---|
| thick-oxide MOS, in its own guard ring | nfet or pfet, W per finger, L, fingers | D G S B |
| ratioed current mirror, dummies at both row ends | unit device (even fingers), ratio a:b | IN OUT VSS (or VDD) |
| common-centroid pMOS pair, ABBA with a dummy at each end, in an n-well ring on S | W per finger, L, fingers per unit | DA GA DB GB S |
| guard ring: p-tap at VSS, or n-well with n-tap at VDD | inner box | D G S VSS (or VDD) |
| binary-weighted trim array (1, 2, 4, 8, 16 and N0 units) with its cascode, in an n-well ring | pfet unit W/L, n0, units_per_row, cascode W/L and fingers | VDD PREF D0 D1 D2 D3 D4 SUM PCAS OUT |
| MiM capacitor array, units at capm.2a, met5 plane and met4 ring at VSS over the top plate | unit side, rows, columns | C VSS |
| routing strap with via stacks down to met1 at both ends (and a probe device for LVS) | layer, width, end points | A VSS D |
| res_xhigh_po poly resistor in a p-tap ring | w (a kit width), l | A B VSS |
| thick-oxide inverter or 2-input NAND, each row in its own ring | function, wn, ln, wp, lp | A [B] Y VDD VSS |

A guard ring on its own holds a minimum device at its centre, whose body the ring contacts,
so that LVS has something to judge, and a strap drives the gate of one for the same reason.
checks/layout_features.py (doc/layout_check.rst) confirms the rings, end dummies and MiM
shields in the GDS, which LVS cannot see. Illegal sizes (W under 0.42 um, L under 0.5 um, zero
fingers, a zero side of a ratio, anything off the grid), a diffusion more than 15 um from every
tap of its kind (Magic's LU.2 and LU.3; large guard rings get tap strips instead) and any kit but
sky130 are refused with a message, and nothing is written.

    build/bin/cotile design/primitives.toml --out build

writes build/gds/CELL.gds, build/lef/CELL.lef and build/spice/CELL.spice for every cell.

## Block cells

The oscillator's blocks are composed of primitive instances by the block layer (src/block.rs,
doc/layout.rst), drawn to the sizes of design/quench_osc.toml, which the hand analysis writes:

    build/bin/cotile --blocks design/quench_osc.toml --out build      # make blocks

writes the same three views of qo_trim (the trim array with the reference diode), qo_gm (the
transconductor), qo_comp, qo_reset, qo_enable and qo_cs, and prints each cell's size and area and
the area of each of its n-wells by the net that it is tapped to. A block that leaves a port unjoined or a net in
pieces, shorts two nets, places two instances closer than their rings allow, or asks for a size
that the design file lacks is refused with a message, and nothing is written.
`$PYTHON_EXE doc/layout_png.py GDS CELL OUT.png` draws a cell for the documents.

## Repository

| Path | Contains |
|---|---|
| Cargo.toml, src/ | the generator: technology, geometry, netlist, primitives, the block layer and the oscillator's block cells, the command line |
| design/ | cell lists and sizes that the generator reads |
| benches/ | ngspice decks |
| checks/ | the layout check for guard rings, end dummies, source-tied wells and the MiM shield (doc/layout_check.rst), run under `$PYTHON_EXE` |
| quench/ | Python: bench runner, a netlist's subcircuit swapped for an extracted one (`python3 -m quench.swap_cell`), hand analysis (`python3 -m quench.hand`, doc/hand_analysis.rst), the benches' post scripts, the calibration search (`python3 -m quench.calibrate`), the comparisons made after sign-off (`python3 -m quench.crosscheck`), the documents' tables (`python3 -m quench.doc_figures`) and each bench's CPU time in a sign-off run (`python3 -m quench.bench_times`) |
| xschem/ | the oscillator's schematic, one sheet and symbol per block, drawn with the kit's thick-oxide symbols |
| signoff/ | the two sign-off configurations, their locked limits and the pending list |
| doc/ | block description, hand analysis, design review, studies, the CI times on two cores (doc/ci.rst) and the tables generated from one sign-off run (doc/figures/, by `python3 -m quench.doc_figures`) |
| studies/ | decks and scripts of the studies in doc/studies, of the benches' lengths and time steps in doc/ci.rst, and of the Ibias bench with the extracted qo_gm (studies/gm_extracted, doc/design_review.rst row 26) |
| tests/ | cargo and pytest tests; tests/cases/ holds our own inputs |
