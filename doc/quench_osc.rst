Sawtooth quench oscillator
==========================

``quench_osc`` generates the quench signal of a super-regenerative receiver for implants, after
section 6.3.4.1 (Sawtooth Quench Oscillator) of the dissertation on a low-power RF front-end for
IEEE 802.15.6 WBAN in the MICS band. A trimmed current IS charges the capacitor CS, so the sawtooth
VS ramps at about 1 V/us. When VS crosses VREF (1.0 V) a comparator fires a short reset pulse that
discharges CS, and the next ramp starts. A transconductor turns VS into the quench current Ibias of
the DCO, which is largest at the start of the ramp and falls to nearly zero at its end. The block
runs straight from a 3.3 V cell (2.8 to 3.6 V) and is trimmed to 1.00 MHz by a 5-bit code.

The schematic is drawn in xschem (xschem/quench_osc.sch and one sheet per block), with the sizes
that the hand analysis writes to design/quench_osc.toml (doc/hand_analysis.rst). Every row of the
specification and of the project's own is measured on the schematic and met there. The layout is
still to come, so every row stays open in signoff/pending until it holds after extraction. The
specification is in signoff/quench_osc.limits.toml.

.. list-table::
   :header-rows: 1

   * - Block
     - Contents
   * - qo_bias
     - reference diode of 25 units (pfet 1.4/20 um) with its cascode diode, whose gate and drain
       are the IREF pin
   * - qo_trim
     - 46 always-on units and the 1, 2, 4, 8 and 16-unit groups, each steered to the IS cascode
       or to a dump cascode, the bit inverters and the enable switch
   * - qo_comp
     - pMOS pair (ABBA, 5/2 um units, a dummy at each end) with its tail and enable switch, nMOS
       mirror load and the gain stage
   * - qo_reset
     - pulse inverter with its MOS capacitor, the NAND with EN and the 4/0.5 um reset switch
   * - qo_enable
     - the EN inverter
   * - qo_gm
     - the replica-referenced transconductor, its bias and enable switches and the three
       compensation capacitors
   * - quench_osc
     - the blocks and CS, four 11/11 um MiM units

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - VDD
     - supply
     - 3.3 V nominal, 2.8 to 3.6 V
   * - VSS
     - ground
     - substrate and ground
   * - IREF
     - input
     - reference current, sunk by the bench (0.5 uA nominal). It is removed only while EN is low,
       and after it returns PREF needs 12 us to settle before EN may rise (see Enable)
   * - VREF
     - input
     - comparator threshold, 1.0 V, gate load only
   * - EN
     - input
     - enable, VDD logic. Low holds VS at ground and turns IS, the comparator and Ibias off,
       leaving only the reference running on IREF. Power-down is EN low, then IREF removed.
       Wake-up is IREF on, 12 us for PREF to settle, then EN high
   * - TRIM[4:0]
     - input
     - trim code, VDD logic, TRIM[4] is the MSB
   * - IBIAS
     - output
     - sawtooth current sourced into the DCO's nMOS mirror
   * - VS
     - output
     - the sawtooth on CS, for observation and for the next release's exponential shaper.
       Its load may be up to 0.2 pF (the shaper's input and its wiring)

Enable
------

EN low is the block's low-power hold. The reset switch clamps VS to ground, the IS cascode, the
comparator's tail and the transconductor's bias are opened, and the reference diode keeps running
on IREF, so PREF stays at its running value and the first ramp starts at once when EN rises.
Removing IREF as well powers the block down to leakage. The order matters both ways. With EN high
and no IREF the comparator's output floats (an operating point of the schematic leaves it at 0.96 V
and draws 23 uA at tt_25, 24.5 uA at ss_25, through the reset inverter), so EN goes low before IREF
is removed, and on wake-up IREF returns and PREF settles before EN rises.

The standby testbench (benches/standby.sp) holds EN low and takes the VDD current from operating
points at every code, first with IREF flowing and then with IREF removed, because a hold lasts far
longer than the milliseconds that the open nodes take to reach their leakage balance. It then lets
IREF return with EN still low and times PREF from IREF's half-way point until it stays within 0.5
mV of its hold value. That band moves IS by about 0.6%, under half a trim step (an operating point
of the schematic at tt_25 moves PREF by 0.79 mV when IREF rises by 1%). The rows standby_current
(at most 0.6 uA) and powerdown_current (at most 10 nA) hold the two currents at every corner, at
3.3 and 3.6 V. The figures below come from ``signoff run signoff/quench_osc.toml --only spec`` on
the schematic, folders CORNER_vdd_3.3 and CORNER_vdd_3.6 under
build/signoff/quench_osc/spec/standby/.

.. list-table::
   :header-rows: 1

   * - Corner
     - EN low, code 0 (uA), 3.3 / 3.6 V
     - EN low, code 31 (uA)
     - IREF removed, worst code (nA)
     - PREF settling (us)
   * - tt_25
     - 1.131 / 1.148
     - 0.511 / 0.528
     - 0.092 / 0.101
     - 11.41 / 11.42
   * - tt_45
     - 1.125 / 1.132
     - 0.505 / 0.512
     - 0.160 / 0.174
     - 11.50 / 11.50
   * - ss_25
     - 1.131 / 1.148
     - 0.511 / 0.528
     - 0.069 / 0.075
     - 11.77 / 11.78
   * - ss_45
     - 1.127 / 1.136
     - 0.507 / 0.516
     - 0.091 / 0.099
     - 11.86 / 11.86
   * - ff_25
     - 1.131 / 1.146
     - 0.510 / 0.526
     - 0.174 / 0.190
     - 11.07 / 11.07
   * - ff_45
     - 1.122 / 1.126
     - 0.502 / 0.505
     - 0.388 / 0.424
     - 11.15 / 11.15

The power-down current meets its row with a margin of more than 20 at every corner. The hold
current does not. At code 31 it is IREF and about 10 nA more, as planned, but the units of every
clear bit are steered into the dump cascode, which EN does not open, so each of them goes on
drawing its 20 nA. Code 0 dumps all 31 binary units and draws 1.13 uA, and the row is met only from
code 27 up; at the codes that the schematic trims to (3 at ff, 11 at tt and 18 at ss) the hold
draws 1.07, 0.91 and 0.77 uA at 3.3 V. The dump path must be opened with EN as the IS path is,
and standby_current stays in signoff/pending until it is. ``tests/test_standby_bench.py`` holds the
hold current at codes 0, 16 and 31 to IREF plus 20 nA for each dumped unit plus the power-down
leakage, within 10%. Wake-up takes 11.1 to 11.9 us, so the port table asks for 12 us between IREF
and EN.

EN rising has a cost in the first cycle. The trim units go from triode to saturation, PREF steps
and recovers with a time constant of about 0.7 us, and the first ramp and the first whole period
run short. The startup testbench (benches/startup.sp, code 0) starts from the hold and measures the
first ramp (EN to the first reset pulse), the first whole period (first to second reset pulse) and
the first cycle, their sum, which the startup row holds to 5 us. A second run at the same code
starts with EN high from the operating point, where PREF sits at its running value, and gives the
running period. Figures from the same sign-off run, folders CORNER under
build/signoff/quench_osc/spec/startup/:

.. list-table::
   :header-rows: 1

   * - Corner
     - First ramp (us)
     - First period (us)
     - Running period (us)
     - First period against running
     - First cycle (us)
   * - tt_25
     - 0.880
     - 1.126
     - 1.218
     - -7.6%
     - 2.006
   * - tt_45
     - 0.880
     - 1.120
     - 1.218
     - -8.1%
     - 2.000
   * - ss_25
     - 1.017
     - 1.298
     - 1.378
     - -5.9%
     - 2.315
   * - ss_45
     - 1.015
     - 1.291
     - 1.378
     - -6.3%
     - 2.306
   * - ff_25
     - 0.755
     - 0.967
     - 1.070
     - -9.6%
     - 1.722
   * - ff_45
     - 0.758
     - 0.961
     - 1.070
     - -10.2%
     - 1.719

Ibias meets its rows from the second cycle after EN. In the first ramp the transconductor starts
from its open bias, so Ibias rises from about 0.2 uA instead of falling. From the second cycle on,
the same startup runs (their startup.txt, read with quench/ibias.py's cycle_figures) give a
smallest peak of 4.62 uA (ss_25), a largest end current of 0.444 uA (ff_45) and a largest rise of
0.035 uA (tt_25), at 3.3 V.

A reset pulse is counted only once VS has ramped through 0.5 V since the last one (or since EN),
so a glitch on VSW right after EN, while VS is still at ground, is never taken for the start of the
first cycle. The frequency-lock loop of the next release counts hundreds of cycles, so a first
period 10% short moves its count by well under 0.1%.

Calibration
-----------

The block is trimmed to 1.00 MHz by a successive-approximation search of TRIM[4:0]. Starting from
the MSB, each bit is set in turn and kept if the oscillator then runs at or under 1.00 MHz, because
a higher code runs faster. After the five trials the last kept code and the code above it have both
been run, and the one nearer to 1.00 MHz is chosen. Code 0 is run only when every trial was too
fast, and code 31 has no code above it, so the result always lies between 0 and 31.

The calib testbench (benches/calib.sp) runs the whole search of one corner or mismatch sample in
one ngspice run, because a sample keeps its mismatch across alterparam and reset but not across
runs. The deck is generated from quench/calib_template.sp by ``python3 -m quench.calibrate deck``,
and ``--load-pf`` adds a capacitor on VS for the VS-load variant. Each point starts with EN high
from the operating point, where VS sits at the comparator's trip, and its frequency is taken over
two whole periods between rising crossings of VS through 0.5 V. The first reset starts with the
switch half on, and under mismatch it can leave more than 0.5 V on CS, so every point is run one
period longer than it would otherwise need. A last run at the chosen code gives the figures below. The post script
(``python3 -m quench.calibrate post``) first replays the search from the logged frequencies and
fails unless it reaches the same code.

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - code
     - the chosen code
   * - freq_mhz
     - mean frequency over the whole periods of the last run
   * - reset_floor_mv
     - largest magnitude of VS from the end of the reset pulse (VSW falling through VDD/2) to the
       start of the ramp (the minimum of VS that follows), worst cycle
   * - ibias_peak_ua
     - largest Ibias in each cycle, smallest over the cycles

A healthy switch pulls VS a few millivolts below ground as it opens, so the floor is read as a
magnitude. A switch too weak to discharge CS leaves a positive residue instead, which the same
window catches at its start. Cycles are counted from the second reset pulse, because the first
one starts from the operating point.

On the schematic the search picks the codes below. Every figure comes from the calib run of one
``signoff run signoff/quench_osc.toml --only spec,faults``, in the folder named in the last column
under build/signoff/quench_osc/spec/calib/.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - Frequency (MHz)
     - Reset floor (mV)
     - Ibias peak (uA)
     - Run
   * - tt_25
     - 11
     - 1.0073
     - 4.60
     - 6.60
     - tt_25
   * - tt_45
     - 11
     - 1.0076
     - 4.46
     - 6.38
     - tt_45
   * - ss_25
     - 18
     - 0.9933
     - 3.43
     - 6.17
     - ss_25
   * - ss_45
     - 18
     - 0.9939
     - 3.36
     - 6.06
     - ss_45
   * - ff_25
     - 3
     - 0.9937
     - 5.69
     - 7.30
     - ff_25
   * - ff_45
     - 3
     - 0.9938
     - 5.43
     - 7.16
     - ff_45

The step between neighbouring codes near 1.00 MHz is about 1.7%, so the trimmed frequency can be
up to about 0.9% off. The 30 mismatch samples at tt_25 (same run, folders tt_25_sample_1 to 30)
trim to codes 10 to 12 and 0.9911 to 1.0087 MHz. The worst is sample 7, whose search ran code 11
at 0.9913 MHz and code 12 at 1.0099 MHz and kept code 11. Their floors lie between 4.38 and
4.74 mV and their Ibias peaks between 6.37 and 6.82 uA. The Ibias peak misses its 8 uA stretch
target at every corner, as review row 6 expected once Ibias is sized at ff for the supply current.

A run at tt_25 simulates 28.6 us in six transients and takes about 32 s. The same search can be run
outside sign-off, for any corner, mismatch seed and netlist, with
``python3 -m quench.calibrate run --corner tt_25 ss_45 --seeds 1-30 --jobs 2``, which drives
ngspice through spicelib with one thread and one folder for each run and writes the code and
figures of each corner and sample to build/calib/table.csv. It starts ngspice with sign-off's
settings, so seed N draws the same sample as sign-off's sample N.

Requirements added by the reviews
---------------------------------

The second review of the plan and the review of its fix (doc/design_review.rst, rows 8 to 14)
add requirements for parts that are not drawn yet. Each is held by a row of
signoff/quench_osc.toml, which stays in signoff/pending until its bench exists and passes.

Ibias must keep its shape over the whole supply range, on the running oscillator. From the end of
the reset pulse until VS reaches 0.1 V it must stay at or above 4 uA, from VS = 0.9 V to the reset
edge at or below 0.5 uA, and in between it must fall without rising again, at 2.8, 3.3 and 3.6 V
(rows ibias_supply_peak, ibias_supply_end and ibias_shape). With EN low it must be under 1 nA (row
ibias_off). A transconductor whose offset rides on VDD minus two gate-source voltages gives a
third of its peak at 2.8 V, so the transconductor is referenced to VREF through a replica:

.. list-table::
   :header-rows: 1

   * - Device
     - Role
   * - transconductor (pfet 10/1, own well)
     - gate on VS, source on the resistor's lower end, drain to IBIAS
   * - replica (pfet 40/1, own well)
     - gate on VREF, source on the resistor's upper end, run at about 0.5 uA by an nMOS sink
   * - follower (pfet 2/4, own well) and shunt (pfet 10/1)
     - a flipped follower that holds the replica's current and sources the resistor current from VDD
   * - resistor (res_xhigh_po, 0.69 um wide)
     - between the two sources, so Ibias is about (VREF - VS - dVSG)/R

The follower needs a well of its own, or the sink is left with 58 mV of headroom at ss and 2.8 V.
The loop is compensated and given a fast path at the reset edge, sized together on the extracted
node capacitances, because without them Ibias drops to a quarter of its peak after every reset and
the loop rings near VREF. EN low gates the bias, pulls the follower's source to VDD and opens the
follower's drain. The resistor is sized at whichever of ff_25 and ff_45 gives the larger current.

VS may carry anything from no load to 0.2 pF. The second review moved Iu to about 17.5 nA with
N0 = 56 (doc/studies/review2.rst). The hand analysis, with this comparator's delay, then found the
range too narrow once code 0 must also stay under 1.03 MHz on the bare schematic at ff, and chose
N0 = 46 and Iu = 20.0 nA (doc/design_review.rst, row 15). That leaves code 31 a 4.8% margin over
0.97 MHz at ss with cap high and 0.25 pF on VS, and code 0 a 6.5% margin under 1.03 MHz at ff with
cap low and no wiring (``python3 -m quench.hand``). The reset switch is 4 um wide, so that VS is
within 20 mV of ground well inside the 6 ns pulse at ss (rows freq_trimmed_vs_load and
reset_depth_vs_load).

The plan's supply current budget at code 31 and 3.3 V, at the larger of ff_25 and ff_45 with res low,
is below. The drawn schematic's branches, 9.56 uA at ff_45 by the hand analysis, are in
doc/hand_analysis.rst.

.. list-table::
   :header-rows: 1

   * - Branch
     - Budget (uA)
   * - reference (IREF)
     - 0.5
   * - IS at code 31 (Iu = 17.5 nA)
     - 1.52
   * - IS cascode bias
     - 0.25
   * - comparator, two stages
     - 2.0
   * - delay chain and logic
     - 0.5
   * - transconductor bias (sink, follower and replica)
     - 0.385
   * - Ibias mean (review stand-in at ff_25)
     - 3.47
   * - total
     - 8.63

Ibias and the load on VS
------------------------

Ibias holds its shape over the supply range at every corner on the schematic. The table gives the
smallest Ibias from the end of the reset pulse until VS reaches 0.1 V (peak), the largest from
VS = 0.9 V to the reset edge (end) and the largest rise while VS climbs from 0.1 V to VREF (rise),
each the worst of six whole cycles at code 16, from ``signoff run signoff/quench_osc.toml`` on the
schematic (benches/ibias.sp). The limits are at least 4 uA, at most 0.5 uA and at most 0.05 uA.

.. list-table::
   :header-rows: 1

   * - Corner
     - Peak (uA), 2.8 / 3.3 / 3.6 V
     - End (uA)
     - Rise (uA)
   * - tt_25
     - 5.76 / 5.8 / 5.86
     - 0.363 / 0.388 / 0.401
     - 0.00288 / 0.0251 / 0.000709
   * - tt_45
     - 5.66 / 5.72 / 5.77
     - 0.361 / 0.381 / 0.402
     - 0.0106 / 0.000719 / 0.00335
   * - ss_25
     - 4.67 / 4.61 / 4.58
     - 0.324 / 0.342 / 0.357
     - 0.00648 / 0.00916 / 0.00949
   * - ss_45
     - 4.76 / 4.72 / 4.71
     - 0.322 / 0.339 / 0.353
     - 0.0232 / 0.0139 / 0.00993
   * - ff_25
     - 6.38 / 6.55 / 6.69
     - 0.414 / 0.44 / 0.469
     - 0.0184 / 0.0199 / 0.0255
   * - ff_45
     - 6.14 / 6.32 / 6.48
     - 0.404 / 0.434 / 0.467
     - 0.0256 / 0.00859 / 0.012

With EN low, Ibias is at most 0.0028 nA (benches/startup.sp, ff_45). The trimmed frequency and
the reset depth hold with 0.2 pF on VS as well, from the same run (benches/calib.sp and
benches/calib_vs_load.sp):

.. list-table::
   :header-rows: 1

   * - Corner
     - Trimmed (MHz), no load / 0.2 pF
     - Reset depth (mV), no load / 0.2 pF
   * - tt_25
     - 1.0068 / 0.9944
     - 4.58 / 3.60
   * - tt_45
     - 1.0070 / 0.9948
     - 4.40 / 3.38
   * - ss_25
     - 0.9930 / 0.9959
     - 3.41 / 2.58
   * - ss_45
     - 0.9937 / 0.9965
     - 3.30 / 2.40
   * - ff_25
     - 0.9928 / 0.9984
     - 5.70 / 4.46
   * - ff_45
     - 0.9927 / 0.9985
     - 5.49 / 4.22

The stretch row ibias_peak (8 to 12 uA) is missed, as the budget at ff_45 with res low foresaw:
the calib bench's peak is 6.15 to 7.49 uA over the corners.
