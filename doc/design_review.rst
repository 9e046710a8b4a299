Design review
=============

Every finding of a design review of the quench oscillator has a row in the table below, with
the case that fails, its severity, what was changed and what covers it. Where the test or run
that covers a row exists, the row names it. Until then, the row names the issue that will add it
and the row of signoff/pending that keeps it open, and it is updated when that test or run lands.
A row is never dropped, and a case that turns out to be wrong stays with the reason. Rows 1 to 7
come from the first review of the plan, made before any design work, and their figures from that
review's own calculations and stand-in runs, which are not part of the project. Rows 8 and 9 come
from the second review, and their figures from the study in doc/studies/review2.rst. Rows 10 to 14
come from the review of the change that rows 8 and 9 made (the replica-referenced transconductor,
and 0 to 0.2 pF on VS with Iu at 17.5 nA). That review was made by a reviewer who had no part in
the change and was given only the requirements and the change. Its figures come from its own
stand-in runs (an ideal IS into 1 pF, a behavioural comparator, the transconductor and reset switch
from the kit's devices, with 20 fF of well capacitance on each floating well), which were kept
outside the repository. The benches named in the last column will measure them again.

.. list-table::
   :header-rows: 1
   :widths: 3 14 26 6 26 25

   * - Row
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A healthy reset reads as a negative floor
     - The 4/0.5 um reset switch injects charge and pulls VS 6 to 10 mV below ground at every
       corner. A signed floor meets its lone max only by being negative, which sign-off fails,
       so reset_depth would fail everywhere and its fault could never turn a pass into a fail.
     - high
     - reset_floor_mv is the largest magnitude of VS from the reset edge to the start of the
       ramp, worst cycle. The switch stays between about 3 and 6 um wide, because 8 um
       undershoots by about 20 mV at ff. Row 13 raises the lower end to 4 um once VS may carry
       0.2 pF.
     - tests/test_calibrate.py reads floors of -8 mV and +8 mV as 8 mV, and a 12 mV cycle of
       either sign wins in either order. The calib bench reads 3.36 to 5.69 mV at the six
       corners on the schematic (worst ff_25), every one below ground, and a fine-step run at
       tt_25 agrees within 3%. The review's 6 to 10 mV was a stand-in's, and the hand analysis's
       9.9 mV counts half the channel charge, more than the switch leaves on CS. The reset fault
       reads 263 to 342 mV (table below). Pending: ``quench_osc:spec:reset_depth``, for the
       layout.
   * - 2
     - The calibration trims the minimum-width switch fault away
     - With a self-timed 10 ns pulse a 0.42 um switch leaves 0.13 to 0.28 V on CS, code 0 still
       runs at 0.94 to 0.98 MHz, and the search lands within half a step at every corner, so
       freq_trimmed passes under the fault.
     - high
     - The fault's frequency entry is supply_sensitivity, which holds the code fixed (a 7.5%
       spread under the fault at tt against 0.3% healthy, in a stand-in). The pulse stays
       short, and the fault run records whether freq_trimmed fails too.
     - The reset fault (tests/faults/reset_switch_min_width.patch) and its two [[fault]]
       entries, both caught by ``signoff run signoff/quench_osc.toml --only spec,faults``.
       Whether freq_trimmed fails too is in the table below: it does, at every corner.
   * - 3
     - No single step definition fails both trim rows under the MSB fault
     - With the 16-unit group at half width, codes 15 to 16 go from 63 to 56 units, a step of
       -10.4%. An absolute step keeps min_step_pct at +1.3%, and a signed step keeps
       max_step_pct at +1.97%.
     - high
     - min_step_pct is the smallest signed (f(k+1) - f(k))/f(k), and max_step_pct is the
       largest magnitude of the same ratio.
     - Issue 5: a measurement test with a reversal and steps of 3.1% and 2.9%, each in both
       orders, and the MSB fault's two [[fault]] entries. Pending:
       ``quench_osc:spec:trim_monotonic``, ``quench_osc:spec:trim_step``,
       ``unbuilt:fault:trim_msb_half_width``.
   * - 4
     - Temperature and supply set in a control loop are lost at reset
     - In ngspice 45, ``option temp=45`` or ``alter VDD dc=2.8`` before ``reset`` falls back
       to the deck's .temp and 3.3 V, while alterparam survives. The drift and supply benches
       would read about 0% and pass blind.
     - medium
     - Each point sets its temperature and supply after its last reset, and every run prints
       the temperature and supply that it used.
     - Issue 5: a short deck that runs the loop on a diode and fails unless the diode's
       current moves with temperature and supply. Pending: ``quench_osc:spec:temp_drift``,
       ``quench_osc:spec:supply_sensitivity``.
   * - 5
     - Two periods per code leave no full period at the slow corner
     - After a code change the next reset can come up to one period later. At ss with cap high
       the period is about 12% longer, about 7 of 32 windows hold no complete period, and the
       run is void.
     - medium
     - Each code is held for at least three periods of the slowest corner, and the last full
       period that ends before the next change is measured.
     - Issue 5: the trim bench at ss_25 and ss_45, and a test in which a window with no full
       period fails. Pending: ``quench_osc:spec:trim_monotonic``,
       ``quench_osc:spec:trim_step``.
   * - 6
     - The supply current fails at ff with res low
     - A level-shifted transconductor sized for a 9 uA peak at tt gives 11.5 to 12.5 uA peak and
       6.0 to 7.3 uA mean at ff_25 and ff_45, which puts the block at 10.8 to 12.1 uA.
     - high
     - Every branch, the IS cascode bias included, is budgeted at ff_45 with res low, and Ibias
       is sized there. The tt peak then falls to about 6 uA, and the stretch row ibias_peak is
       missed and printed.
     - ``python3 -m quench.hand`` adds the branches at every corner (9.56 uA at ff_45, the
       worst, doc/hand_analysis.rst), and tests/test_hand_sim.py compares the static branches
       with an operating point of the schematic at tt_25. Issue 5: the supply bench at all six
       corners. Pending: ``quench_osc:spec:supply_current``.
   * - 7
     - The trim range runs out at ss with cap high after extraction
     - The MiM model widens w and l by dw, so cap high is +12.4% for one 22 um plate, +13.6%
       for 10 um units and +15.7% for 5 um units. About 50 fF of extracted load lands on VS
       (34 fF from the met5 shield alone). Code 31 then gives 0.964 to 0.969 MHz at ss.
     - medium
     - The hand analysis carries dw and the VS parasitic, and N0 = 56 puts the extracted tt
       corner near code 16, ss near 25 and ff near 7 with a code-0 step of 1.8%. The chosen
       code is clamped to 0 to 31. Row 9 moves Iu from 15.6 to 17.5 nA.
     - ``python3 -m quench.hand`` carries dw, the wiring and the 0.2 pF load, and chooses N0 and
       Iu (N0 = 46, Iu = 20.0 nA after row 15). tests/test_calibrate.py runs the search, in
       Python and in the generated deck, on curves that end at code 0 and at code 31. On the
       schematic the calib bench picks code 18 at ss and 3 at ff (doc/quench_osc.rst), and after
       extraction it will be run again. Pending: ``quench_osc:spec:freq_trimmed``,
       ``unbuilt:layout:quench_osc``.
   * - 8
     - Ibias keeps its shape only near 3.3 V, and no binding row measures it
     - The level-shifted transconductor's current rides on VDD minus two VSG. A stand-in
       sized at ff_45 with res low, as in row 6, gives a 6.06 uA peak at 3.3 V but 2.07 uA at
       2.8 V (1.26 uA at ss_25), with nothing over the upper half of the ramp. At 3.6 V,
       0.84 uA (2.14 uA at ff_45) still flows at the end of the ramp, when the DCO should be
       quenched. Only the stretch row at 3.3 V looked at Ibias, so even a dead output would
       pass.
     - high
     - The transconductor is referenced to VREF through a matched replica, with the resistor
       between their sources, so neither VDD nor the gate-source voltages enter Ibias. Its
       stand-in holds the peak within 1.1% from 2.8 to 3.6 V at every corner and leaves at most
       0.13 uA at the end of the ramp. Rows ibias_supply_peak (at least 4 uA), ibias_supply_end
       (at most 0.5 uA) and ibias_shape hold Ibias at 2.8, 3.3 and 3.6 V, on the running
       oscillator. The change was reviewed in turn (rows 10 to 14).
     - The study doc/studies/review2.rst (``python3 studies/review2/run.py``) on stand-ins.
       benches/ibias.sp on the running oscillator at every corner and 2.8, 3.3 and 3.6 V
       (rows ibias_supply_peak, ibias_supply_end and ibias_shape, doc/quench_osc.rst). Pending
       until the layout: ``quench_osc:spec:ibias_supply_peak``,
       ``quench_osc:spec:ibias_supply_end``, ``quench_osc:spec:ibias_shape``.
   * - 9
     - A small load on VS takes the oscillator out of its trim range
     - VS is the bare CS node, offered for observation and for the next release's shaper, with
       no load limit, and every frequency bench leaves it open. At ss with cap high and 50 fF
       of parasitic, code 31 gives 1.056 MHz bare but 0.914 MHz with 0.2 pF on VS, and 0.11 pF
       is enough to fall below 0.97 MHz.
     - medium
     - The port table allows up to 0.2 pF on VS. N0 stays at 56 and Iu rises to 17.5 nA (the
       window is 16.6 to 18.4 nA), which leaves code 31 a 4.8% margin at ss with cap high and
       full load, and code 0 a 4.4% margin at ff with cap low and no load. The row
       freq_trimmed_vs_load runs the trim search with 0.2 pF on VS.
     - The same study, and benches/calib_vs_load.sp, the calib search with 0.2 pF on VS, at
       every corner (row freq_trimmed_vs_load). Pending until the layout:
       ``quench_osc:spec:freq_trimmed_vs_load``.
   * - 10
     - The replica loop slews at every reset edge
     - When VS drops, the replica's source node falls from about 1.95 V to 1.19 to 1.38 V,
       because only the 0.125 uA sink can pull the loop back. Ibias then drops to 1.99 uA
       10.9 ns after the reset at tt_25 and 3.3 V (7.57 uA at DC), is back within 5% after
       42 ns and overshoots by 0.63 uA. It drops to 1.72 uA at ss_25 and 2.8 V and to 2.06 uA
       at ff_45 and 3.6 V. Without any added well capacitance the dip at tt is still 2.13 uA.
     - high
     - Not sized yet. The loop needs a fast path at the reset edge. The best stand-in so far
       (100 fF from the replica's drain to VSS, 25 fF from VS to that node and 10 fF from VS to
       the follower's source) keeps Ibias at 4.77 uA or more at ss_25 and 2.8 V and 6.78 uA or
       more at ff_45 and 3.6 V, and settles in 99 to 124 ns. Its window is narrow (7 or 13 fF in
       place of 10 fF is worse, 20 fF rings), so the capacitors are sized on extracted node
       capacitance, and the 30 fF that they add to VS is taken into Iu. A 4 times larger
       replica current (3.89 uA), a 1 uA bleed (3.07 uA) and 3 or 10 pF on the source node
       (rings) were not enough.
     - benches/ibias.sp, whose peak is the smallest Ibias from the end of the reset pulse until
       VS reaches 0.1 V. Row 16 doubled the sink's current to cut the dip. Pending until the
       layout: ``quench_osc:spec:ibias_supply_peak``. The capacitors were sized on the
       schematic, and row 26 gives the runs with the extracted cell.
   * - 11
     - The replica loop loses its phase margin near the end of the ramp
     - The loop's phase margin is 40 to 52 degrees with VS at 0 V, 7.5 to 15 degrees at 0.9 V and
       -3 to -10 degrees at 1.0 V (crossover 10.6 MHz) at tt_25, ss_25 and ff_45. With VS held
       at 1.0 V, a 5 mV kick grows to 240 nA peak to peak on Ibias within 2 us at tt_25 and
       ss_25. In normal running VS stays above 0.95 V for only about 120 ns of each cycle, so it
       shows as lightly damped ringing near the DCO's quench point.
     - medium
     - 100 fF from the replica's drain to VSS gives 47 to 59 degrees at every VS, and the kick
       decays. Alone it deepens the dip of row 10 (0.56 uA, 202 ns to settle), so rows 10 and 11
       are sized together.
     - benches/ibias.sp's rise figure from VS = 0.1 V to VREF. The loop-gain runs with VS held
       at 0, 0.6 and 1.0 V were made by the review of row 16 (32 to 54 degrees) and are not in
       the repository. Pending until the layout: ``quench_osc:spec:ibias_shape``.
   * - 12
     - The transconductor has no defined off-state
     - Gating only its bias leaves the follower's source and the replica's drain with no DC path.
       With VS at ground the operating point then gives 12.5 to 26.6 uA of Ibias into the DCO.
       Gating the bias and pulling the follower's source to VDD draws 17 to 37 uA from VDD.
     - medium
     - EN low gates the bias, pulls the follower's source to VDD and opens the follower's
       drain. That leaves under 0.01 nA of Ibias and under 0.1 nA of supply current at ss_25 and
       2.8 V and at ff_45 and 3.6 V. On EN rising, the first cycle overshoots to 14.9 uA for
       about 150 ns at ff_45 and 3.6 V, which the startup bench prints.
     - The enable network in xschem/qo_gm.sch, and benches/startup.sp, which prints Ibias
       before EN rises (row ibias_off, at most 1 nA). Pending until the layout:
       ``quench_osc:spec:ibias_off``, ``quench_osc:spec:startup``.
   * - 13
     - The reset depth fails with 0.2 pF on VS at the narrow end of the switch
     - A 3/0.5 um switch with a 5 ns pulse, discharging from 1.07 V, leaves 37.5 mV at ss_45 and
       29.4 mV at ss_25 with 0.2 pF on VS (19.7 and 14.7 mV without it), against 20 mV.
     - medium
     - The switch is 4 to 6 um wide: 4 um leaves 9.8 mV at ss_45 with 0.2 pF and a 5 ns pulse,
       and 16.1 mV at ss_25 and 2.8 V. Keeping 3 um would need a pulse of at least 7 ns
       (6.3 mV). The upper end stays at 6 um because of the undershoot of row 1.
     - benches/calib_vs_load.sp, the calib search with 0.2 pF on VS, written by
       ``python3 -m quench.calibrate deck --load-pf 0.2`` (row reset_depth_vs_load). Pending until
       the layout: ``quench_osc:spec:reset_depth_vs_load``.
   * - 14
     - The transconductor's bias and its sizing corner were counted wrong
     - The bias branches take 0.385 uA, not 0.25 uA, because the replica's 0.125 uA also comes
       from VDD through the shunt device. ff_25 gives more current than ff_45 (a DC peak of
       8.74 against 8.60 uA and a mean at code 31 of 3.47 against 3.39 uA), because the
       gate-source difference between the transconductor at its peak and the replica (0.25 to
       0.28 V of the 1.0 V across the resistor) shrinks when cold.
     - low
     - The resistor and the supply budget are taken at the larger of ff_25 and ff_45, with
       0.385 uA for the bias. The block then comes to about 8.6 uA at code 31 (doc/quench_osc.rst).
     - ``python3 -m quench.hand`` prints the branches at ff_25 and ff_45 (9.50 and 9.56 uA). The
       drawn transconductor's bias comes to 0.99 uA at tt_25: 0.23 uA for the follower and
       0.38 uA each for the sink's bias and the replica (row 16). The supply bench covers it. Pending: ``quench_osc:spec:supply_current``.
   * - 15
     - Code 0 is too fast at ff on the schematic
     - With N0 = 50 and Iu = 20.8 nA (the first sizes of the hand analysis, whose range target was
       1.00 MHz with 50 fF of wiring), code 0 runs at 1.071 MHz at ff_25 and ff_45 on the bare
       schematic, above the 1.03 MHz limit, and at 1.018 MHz with 50 fF. The search cannot go
       below code 0. The hand analysis had put it at 0.954 MHz, because it loaded VS with 92 fF
       of gate and coupling capacitance that rides with VS.
     - high
     - N0 = 46 and Iu = 20.0 nA (25 reference units). The hand analysis now holds code 0 on the
       bare schematic at ff against the row's upper limit and code 31 at ss with the full load
       against its lower limit, with the step under mismatch as a third margin, and counts only
       junctions on VS. It predicts 0.963 MHz at code 0 (ff, bare) and 1.017 MHz at code 31 (ss,
       0.25 pF). The reviewer's scratch copy with N0 = 46 gave 0.989 MHz and 1.046 MHz.
     - ``python3 -m quench.hand`` (choose_trim). The calib bench picks code 3 at ff_25 and ff_45
       on the schematic (0.994 MHz), three codes above the end. Pending after extraction:
       ``quench_osc:spec:freq_trimmed``.
   * - 16
     - The transconductor leaves too much current at the end of the ramp, and rings after the
       reset at ss
     - On the schematic as first drawn (replica 10/1 um at 0.23 uA, resistor 40 um), Ibias from
       VS = 0.9 V to the reset edge reads 0.53 to 0.56 uA at tt_25 and 0.60 to 0.64 uA at ff_45
       (2.8 to 3.6 V), over 0.5 uA, and at ss_25 it dips after the reset and rises again by 0.29
       to 0.58 uA while VS climbs past 0.1 V (``python3 -m quench.bench benches/ibias.sp``).
     - high
     - The sink's bias device goes from 1/2 to 2/2 um, so the replica runs at about 0.5 uA and
       the loop slews twice as fast after each reset, and the replica goes from 10/1 to 40/1 um,
       so that its VSG at 0.5 uA matches the transconductor's at about 0.12 uA and the end
       current stays low. The resistor goes from 40 to 36 um to keep the peak. A wider replica
       (64/1 um) and a larger sense capacitor were tried and ring more.
     - benches/ibias.sp at every corner and 2.8, 3.3 and 3.6 V (rows ibias_supply_peak,
       ibias_supply_end, ibias_shape).
   * - 17
     - The end current has little room for mismatch at ff
     - With the replica (40/1 um) no longer the size of the transconductor (10/1 um), their Vt
       difference has a sigma of 4.24 mV with the kit's pfet mismatch of 12 mV um (the 8.2 mV um
       used so far is the nfet's). At ff_25 and 3.6 V a 3-sigma offset lifts the end current from
       0.466 to 0.524 uA, and 12 mismatch samples at ff with res and cap low reach 0.496 uA. The
       specification runs mismatch at tt_25 only, where 12 samples read 0.355 to 0.429 uA.
     - medium
     - None yet. Widening the transconductor towards 40/1 um would cut the sigma to 2.7 mV but
       puts about four times the gate on VS, and a wider replica (64/1 um, 15 mV less VSG) rings
       after the reset at ss (a rise of 0.18 uA). Both need the loop's compensation sized again
       on extracted capacitance, so they wait for the layout.
     - benches/ibias.sp at ff_25 and ff_45 (nominal). Mismatch at ff is not a row of the
       specification and is not run.
   * - 18
     - The first quench after EN rises leaves too much current at the end of the ramp
     - EN rising steps the reference gate down by 68 mV, which settles with a time constant of
       about 0.7 us. Until then the sink runs high, and at ff_45 and 3.6 V the first ramp ends
       at 0.553 uA (0.491 uA on the second). The ibias bench starts from the settled operating
       point and does not see it.
     - medium
     - Accepted and stated, after the third review of the plan (row 20). Steering the switched
       currents into a dump node removes the step but keeps 4.5 to 5.4 uA flowing with EN low and
       makes removing IREF the only low-power state, whose wake-up misses the start-up row. The
       hold is worth more to an implant than a clean first cycle, so the branches stay opened,
       and the datasheet will state that Ibias meets its rows from the cycles that follow and
       how far the first period lies from the running one. Opening the dump path too (row 25)
       deepens the step.
     - The startup bench prints the first ramp, the first whole period and the running period at
       code 0 (first_period_pct, a figure without a row). The ibias rows still hold Ibias on the
       running oscillator only.
   * - 19
     - Ibias rings after the first reset that follows EN
     - At ss_25 and code 16 the cycle after the first reset following EN rises by 0.110 uA at
       3.3 V and 0.134 uA at 3.6 V while VS climbs past 0.1 V (0.204 uA before the change of
       row 16). The loop's phase margin with VS at 0 V fell from 40 to 32 degrees with the wider
       replica, and the faster early ramps of row 18 push the ringing into the window.
     - low
     - Accepted and stated with row 18: it lies in the first cycles after EN, whose cost the
       plan now accepts. The compensation is sized again on the extracted node capacitances with
       the layout (row 10), which may move it.
     - Not covered, as row 18. The settled cycles read at most 0.033 uA (benches/ibias.sp).
   * - 20
     - With the switched currents dumped, removing IREF is the only low-power state, and waking
       from it misses the start-up row
     - The plan as the third review found it dumped the switched mirror currents with EN low,
       which drew 4.5 to 5.4 uA. IREF and EN switched on together at tt_25 and code 0 left PREF
       (about 8 pF) 27 mV off after 7 us, and the second reset came 9.1 us after EN (8.4 us at
       ss_25 and 2.8 V) against 5 us. With EN high and IREF removed, the comparator's output
       floats near 1 V and the reset inverter draws 23.3 uA.
     - high
     - The branches are opened, not dumped, so EN low is the low-power hold at IREF and a few
       tens of nA more. Power-down is EN low, then IREF removed, and wake-up is IREF back, PREF
       settled (12 us), then EN, as the port table of doc/quench_osc.rst says. The rows
       standby_current (at most 0.6 uA) and powerdown_current (at most 10 nA) hold it. On the
       schematic as first drawn, the dump cascode stayed connected with EN low, so every unit of a
       clear bit kept its 20 nA and code 0 drew 1.13 uA. The dump path now opens with EN through
       its own switch, as the IS path does (row 25).
     - benches/standby.sp at every corner, 3.3 and 3.6 V and all 32 codes (rows standby_current
       and powerdown_current, pending until the layout); tests/test_standby_bench.py holds the
       hold current at codes 0, 16 and 31 to IREF plus the power-down leakage within 10%.
   * - 21
     - Holding the comparator's output low makes an extra reset pulse at EN rising
     - With the tail dumped, the comparator's output rose for 20 to 34 ns about 10 ns after EN,
       and the startup post script counted it as the first reset (first_cycle_us 1.11 to
       1.41 us, one period short).
     - medium
     - Falls with row 20, because the output is no longer held. The startup post script counts
       a reset pulse only once VS has ramped through 0.5 V since EN or since the last reset.
     - tests/test_noise_bench.py: test_a_pulse_on_vsw_after_en_is_not_the_first_reset (a 1 ns
       pulse and one as long as a reset, right after EN) and
       test_reset_starts_skip_pulses_without_a_ramp.
   * - 22
     - The layout's n-well rule contradicts the schematic's source-tied bodies
     - Four pMOS groups have their bodies on their sources (the pair on tail, the replica on
       upper, the transconductor on lower, the follower on lift). Drawn in VDD wells, LVS fails
       on qo_comp and qo_gm. With the schematic changed to VDD bodies instead, Ibias at ss_25 and
       2.8 V falls to 3.18 uA (limit 4) with a 0.10 uA rise (limit 0.05).
     - medium
     - Each of the four groups sits in a well of its own tapped to its net, and the wells'
       capacitance is counted when the compensation is resized.
     - LVS of qo_comp and qo_gm in ``signoff run signoff/quench_osc.toml``, with the pair and its
       dummies in a well tied to tail, and the replica, the transconductor and the follower in
       wells tied to upper, lower and lift; the layout check's wells feature (doc/layout.rst).
       The rise row with the extracted qo_gm fails at 3 of 18 points (row 26); after the top's
       extraction the ibias rows are still to run (unbuilt:layout:quench_osc).
   * - 23
     - The checks of committed views need sign-off output that does not exist when pytest runs
     - The Verilog and datasheet comparisons read build/signoff/quench_osc, which sign-off
       empties at each run and which ``make test`` reaches only after pytest, so on a clean clone
       they fail or skip.
     - medium
     - Comparisons with sign-off's figures run as the make step ``make crosscheck`` after the
       oscillator's sign-off, read that run's folders and fail on a missing file, run or figure.
     - ``make crosscheck`` (quench/crosscheck.py, tests/test_crosscheck.py), which now also takes
       the comparisons with the hand analysis that need a whole transient. The Verilog model and
       the datasheet are not built yet (unbuilt:view:verilog, unbuilt:view:datasheet).
   * - 24
     - The noise bench never runs after extraction, and its figure reaches the jitter bench by
       copying
     - noise.sp instantiated qo_bias and qo_comp and no row used it, so sign-off never ran it,
       and jitter.sp keeps 99.7 nV/rtHz from the schematic.
     - low
     - The noise bench holds qo_comp alone with a reference of its own, qo_comp is a cell of the
       configuration, and the stretch row comparator_noise (at most 1240 nV/rtHz, the density at
       which the hand analysis's jitter relation reaches the 0.5% jitter row) makes sign-off run
       it. The jitter deck's density is compared with the noise bench's tt_25 figure.
     - Row comparator_noise; ``make crosscheck`` (quench/noise.py, check_density_param, within
       0.5%); tests/test_noise_bench.py.
   * - 25
     - Opening the dump path with EN deepens the step on PREF at EN rising
     - With both paths opened, all 77 switched units sit in triode with EN low, and when EN rises
       their drains swing down and pull PREF with them: at code 0 PREF dips by 78 to 89 mV
       instead of 49 to 55 mV (six corners, 2.8 to 3.6 V), the first ramp runs about 21% shorter
       (0.880 to 0.691 us at tt_25 and 3.3 V) and the first whole period lies 11.9 to 20.0% short
       of the running one instead of 5.8 to 10.4%. At code 16, ff_45 and 3.6 V, the first whole
       period now ends with 0.506 uA of Ibias (0.487 uA before). The first cycle at tt_25 comes
       to 1.72 us, 27% under the hand analysis's two settled periods. Headroom, IS at every code,
       the steps with and without mismatch, the hold, the power-down current, wake-up and
       start-up (at most 2.03 us) were found sound.
     - medium
     - None to the circuit: the hold rows need the path opened, and the cost lies in the first
       cycles, which rows 18 and 20 accept and the datasheet will state. The hand analysis does
       not model the step, so its comparison with the first cycle stays in as a listed miss.
     - The startup bench's first_period_pct; tests/test_noise_bench.py,
       test_startup_first_cycle_against_the_hand_analysis (a strict xfail), and the same
       comparison in ``make crosscheck``, listed as a miss.
   * - 26
     - The extracted replica loop overshoots into the rise window
     - With qo_gm extracted (``signoff extract``, wiring capacitance only) in place of the
       schematic cell, the loop's nodes carry more capacitance than the compensation was sized
       for: sense +14%, lift +60%, upper +42% and lower +82% at tt_25, mostly the source-tied
       wells and the drains over them (doc/layout.rst). After each reset Ibias dips and then
       overshoots by about 1.5 uA, with the overshoot's peak about 55 ns after the reset, where
       VS passes 0.1 V at ff and code 16, so the rise measured from VS = 0.1 V catches its tail.
       The cell as committed (d1efa3e) meets both points that the issue names (rise 0.013 uA at
       ss_25 and 2.8 V, 0.043 uA at ff_45 and 3.6 V), but 3 of the 18 points (six corners, 2.8
       to 3.6 V) exceed the 0.05 uA limit, worst 0.093 uA at ff_25 and 2.8 V. The largest end
       current is 0.491 uA (limit 0.5) and the smallest peak 5.01 uA. The same cell with its
       channel's lanes in another order (85e9088, a few fF moved between nets) failed 7 points,
       worst 0.101 uA at ff_25 and 3.6 V, with 0.4996 uA of end current. The schematic meets all
       18 points in the same runs.
     - high
     - None yet, and the capacitors stay as the schematic sized them. Each attempt resized them
       on the extracted cell of 85e9088 (sides in um of sense to VSS, VS to sense and VS to
       lift; points over a limit out of 18; worst rise): as drawn, 6.92, 3.39 and 1.43, 7 points
       and 0.101 uA; sense to VSS at 8 um, 6 and 0.080 uA; at 5, 6, 10 and 11 um, 11, 10, 10 and
       18 points; VS to lift at 1.0, 1.2 and 1.8 um, 15, 10 and 10 points (1.8 um rings at ss,
       0.449 uA); VS to sense at 3.0 and 3.8 um, 6 and 11 points; 27 sets of 8.5 to 9.5, 3.0 to
       3.8 and 1.3 to 1.6 um, at best 2 points (sense to VSS at 9 um, the others as drawn); the
       follower's bias doubled as well, 9 points. The 9 um capacitor drawn in the layout and
       extracted again gave 6 points (worst rise 0.087 uA, end 0.511 uA), and the schematic
       with it rang at 13 points (0.42 uA). The figure swings from one size, or one lane order,
       to the next because the overshoot's peak sits at the window's edge, so no size holds it.
       The loop needs more damping, for example a zero in the compensation (a resistor in
       series with the sense capacitor) or a faster follower node. Either changes the
       architecture, so it goes to a design review first, sized on the extracted top with its
       wire resistance (issue 17).
     - ``python3 studies/gm_extracted/run.py --all`` at 85e9088 and d1efa3e (the extracted qo_gm
       in benches/ibias.sp at every corner and supply, with ``--side NAME=UM`` for the attempts
       on the extracted netlist). Pending: ``quench_osc:spec:ibias_shape``, whose reason gives
       these figures.

Rows 20 to 24 are findings 10 to 14 of the third review of the plan (enable, layout, CI time and
hand-over views), made by one reviewer who had no part in the revised plan and got the
requirements and the plan. Its figures come from its own stand-in runs on the bare xschem netlist,
kept outside the repository. Row 25 comes from a review of the change that opens the dump path
with EN, made by a reviewer who had no part in it and was given only the requirements and the
change. Its runs, kept outside the repository on copies of the schematic's netlist before and
after the change, covered every corner at 2.8, 3.3 and 3.6 V for the hold, start-up and PREF, the
headroom at ss_25 and 2.8 V and at ff_45 and 3.6 V, the IS steps at five corner and supply cases
and 30 mismatch samples at tt_25, and the supply bench at ss_25 and ff_45. It did not run mismatch
on the hold current or the start-up, extracted netlists, or the calib, ibias, jitter, noise, drift
and hand benches.

The reset switch at minimum width
---------------------------------

The fault of rows 1 and 2 draws and netlists the reset switch at W = 0.42 um and leaves the rest
of the schematic unchanged. Its pulse then lasts about 10 ns at tt_25 and 12 ns at ss_45 (6.8 ns
healthy), since VS takes longer to fall back through VREF and release the comparator. Both of its
[[fault]] entries are caught by ``signoff run signoff/quench_osc.toml --only spec,faults``. The
reset depth fails at every corner, and the supply sensitivity fails at ss_25 (2.11%) and ss_45
(2.38%) against 2%, while the other corners stay between 1.03% and 1.23%. The schematic spreads far
less than the review's stand-in (7.5%), so this entry is caught at ss only and by less than half a
point. The fault's calib runs (build/signoff/quench_osc/faults/reset_switch_min_width_depth, at all
six corners) show that freq_trimmed fails too. The residue shortens every ramp by a quarter to a
third, which is more than the codes below the healthy ones can take back, so the search ends at
code 0 and still runs above 1.03 MHz.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - Frequency (MHz)
     - Reset floor (mV)
     - freq_trimmed
     - Supply spread (%)
   * - tt_25
     - 0
     - 1.1268
     - 300
     - fails
     - 1.10
   * - tt_45
     - 0
     - 1.1428
     - 309
     - fails
     - 1.03
   * - ss_25
     - 0
     - 1.0402
     - 331
     - fails
     - 2.11
   * - ss_45
     - 0
     - 1.0563
     - 342
     - fails
     - 2.38
   * - ff_25
     - 0
     - 1.2354
     - 263
     - fails
     - 1.23
   * - ff_45
     - 0
     - 1.2409
     - 270
     - fails
     - 1.10

Rows 16 to 19 come from the project's own runs of the drawn transconductor (row 16) and from a
review of its change (rows 17 to 19), made by a reviewer who had no part in it and was given only
the requirements and the change. That review's runs (kept outside the repository) found these
cases sound with the change: the Ibias rows at every corner and supply, with and without 0.2 pF
on VS (smallest peak 4.56 uA, largest end current 0.466 uA, largest rise 0.026 uA, reset floor
-6.0 mV), 12 mismatch samples at tt_25 and 3.6 V, the headroom of the sink, the replica, the shunt
and the transconductor at ss_25 and 2.8 V, the phase margin at VS = 0.6 and 1.0 V (39 to 54
degrees), EN low (at most 3 pA) and the supply current at code 31 (9.18 uA at ff_45). It noted
that the trapezoidal integration puts a ripple of about 0.03 uA on Ibias from step to step,
which gear integration removes. It did not run the trim search, extracted netlists, mismatch at
2.8 and 3.3 V, or EN rising at ff_25.

Row 26 comes from the project's own runs of the extracted transconductor cell, which issue 16
asked for because three of its four loop nodes carry more than 20% over the schematic. It is a
finding of those runs, not of a review.

Row 15 comes from a review of the trim and reference change that the hand analysis made (N0 = 50
and Iu = 20.8 nA in place of 56 and 17.5 nA, and the reference branch biasing the IS cascode),
made by a reviewer who had no part in it and was given only the requirements and the change. Its
runs (kept outside the repository, on the scratch netlist of that change, with ideal capacitors
for the loads) found these cases sound. The IS steps under mismatch (30 samples, VS at 0.5 V) lie
between 0.96% and 2.42%, with a unit mismatch of about 3.5%, so a reversal at 15 to 16 is about
5 sigma away. At ss_25 and 2.8 V every unit keeps 1.10 V against a saturation voltage of 0.13 V,
the cascode 0.27 V against 0.09 V, IS at code 31 is within 0.1% of 81/24 * 0.5 uA at VS = 0.1 and
1.1 V, and the IREF pin sits at 0.34 V, which the bench's sink must allow. The supply current at
code 31 came to 9.87 uA at ff_45 and 9.73 uA at ff_25 with the comparator's bias devices at 4/1 um,
which were then cut to 3/1 um (9.40 uA by the hand analysis). Start-up at code 0 with 0.2 pF took
2.31 us at ss_45. The reviewer did not run the trim search, mismatch of the frequency, drift,
supply sensitivity, the Ibias and reset depth rows, 2.8 and 3.6 V for the range, or the N0 = 46
variant at ff_45, ss_45 or under mismatch.

The first review also found these parts of the plan sound, in its own stand-in runs: the
comparator and reset loop at tt (a 9.5 ns pulse and a 1.10 us period at 1 uA), the
transconductor's shape at tt_25 (9.05 uA at VS = 0 and 0.29 uA at VS = 1 V, which row 8 shows to
hold at 3.3 V only), start-up at code 0 (about 2.6 us at tt and 3.3 us at ss with cap high), the
delay chain's current (0.27 uA), the supply and temperature spread of a healthy loop (within
0.3%), and the monotonicity margin at the 15 to 16 transition (4.5 sigma with a 4% unit, which
takes about 30 to 70 um2 of gate per unit at 15.6 nA). The layout, DRC and LVS faults, the
generator's handling of illegal sizes and the CI run time were judged from the plan alone. The
generator's refusal of illegal sizes is now tested by cargo (tests/primitives.rs and
tests/cell_list.rs).

The review of the change found these cases sound in its stand-in runs. Every device keeps its
headroom with the DCO's diode as load: the transconductor has 0.020 V beyond saturation at ff_45
with VS at -50 mV, the replica 0.053 V at ff_45 and 3.6 V with VS at 1.1 V, and the sink and shunt
0.38 V and 0.66 V at ss_25 and 2.8 V. The follower must sit in a well of its own, because in the
VDD well it leaves the sink only 58 mV. Ibias falls monotonically at DC from 7.03 uA at VS =
-50 mV (ss_25, 2.8 V) to 0.016 to 0.024 uA at 1.1 V. At code 31 and 3.3 V the transconductor with
IREF draws 4.27 uA at ff_45 and 4.36 uA at ff_25. The comparator's delay moves by at most 5 ns
between the trim corners, well inside the 4.3% and 4.8% margins that Iu = 17.5 nA leaves, and the
transconductor loads VS with 6.5 to 7.4 fF. Its input pair's 3-sigma offset of 16 mV adds about
0.04 uA at the end of the ramp, and start-up at code 0 with 0.2 pF on VS comes to about 3.0 us.
The unit of the IS array cannot be one 2/28.6 um device, because the model has no bin above
L = 20 um, so Iu is sized on the model in issue 3 (a 1.4/20 um unit gives 19.5 nA at tt, 11% above
its W/L ratio). Mismatch was not run, and the DCO's real mirror capacitance on IBIAS was not
modelled.
