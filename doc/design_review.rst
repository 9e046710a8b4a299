Design review
=============

Every finding of a design review of the quench oscillator has a row in the table below, with
the case that fails, its severity, what was changed and what covers it. Where the test or run
that covers a row exists, the row names it. Until then, the row names the issue that will add it
and the row of signoff/pending that keeps it open, and it is updated when that test or run lands.
A row is never dropped, and a case that turns out to be wrong stays with the reason. Rows 1 to 7
come from the first review of the plan, made before any design work, and their figures from that
review's own calculations and stand-in runs, which are not part of the project. Rows 8 and 9 come
from the second review, and their figures from the study in doc/studies/review2.rst.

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
       undershoots by about 20 mV at ff.
     - Issue 6: a calibration test with floors of -8 mV and +8 mV in both orders against a
       12 mV cycle, and the calib bench at all corners. Pending:
       ``quench_osc:spec:reset_depth``.
   * - 2
     - The calibration trims the minimum-width switch fault away
     - With a self-timed 10 ns pulse a 0.42 um switch leaves 0.13 to 0.28 V on CS, code 0 still
       runs at 0.94 to 0.98 MHz, and the search lands within half a step at every corner, so
       freq_trimmed passes under the fault.
     - high
     - The fault's frequency entry is supply_sensitivity, which holds the code fixed (a 7.5%
       spread under the fault at tt against 0.3% healthy, in a stand-in). The pulse stays
       short, and the fault run records whether freq_trimmed fails too.
     - Issue 6: the reset fault's two [[fault]] entries, on reset_depth and
       supply_sensitivity. Pending: ``unbuilt:fault:reset_switch_min_width``.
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
     - Issue 3: a hand-analysis line per branch, compared with an operating point of the
       schematic at tt_25. Issue 5: the supply bench at all six corners. Pending:
       ``quench_osc:spec:supply_current``, ``unbuilt:hand_analysis``.
   * - 7
     - The trim range runs out at ss with cap high after extraction
     - The MiM model widens w and l by dw, so cap high is +12.4% for one 22 um plate, +13.6%
       for 10 um units and +15.7% for 5 um units. About 50 fF of extracted load lands on VS
       (34 fF from the met5 shield alone). Code 31 then gives 0.964 to 0.969 MHz at ss.
     - medium
     - The hand analysis carries dw and the VS parasitic, and N0 = 56 puts the extracted tt
       corner near code 16, ss near 25 and ff near 7 with a code-0 step of 1.8%. The chosen
       code is clamped to 0 to 31. Row 9 moves Iu from 15.6 to 17.5 nA.
     - Issue 3: N0 and Iu in the hand analysis. Issue 6: a calibration test at code 31, and the
       calib bench's code at all corners after extraction. Pending:
       ``quench_osc:spec:freq_trimmed``, ``unbuilt:layout:quench_osc``.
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
       (at most 0.5 uA) and ibias_shape hold Ibias at 2.8, 3.3 and 3.6 V.
     - The study doc/studies/review2.rst (``python3 studies/review2/run.py``) on stand-ins.
       Issue 3 draws the transconductor, and its bench comes with issues 3 and 5. Pending:
       ``quench_osc:spec:ibias_supply_peak``, ``quench_osc:spec:ibias_supply_end``,
       ``quench_osc:spec:ibias_shape``.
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
     - The same study. The calib_vs_load bench comes with issues 3 and 5. Pending:
       ``quench_osc:spec:freq_trimmed_vs_load``.

The first review also found these parts of the plan sound, in its own stand-in runs: the
comparator and reset loop at tt (a 9.5 ns pulse and a 1.10 us period at 1 uA), the
transconductor's shape at tt_25 (9.05 uA at VS = 0 and 0.29 uA at VS = 1 V, which row 8 shows to
hold at 3.3 V only), start-up at code 0 (about 2.6 us at tt and 3.3 us at ss with cap high), the
delay chain's current (0.27 uA), the supply and temperature spread of a healthy loop (within
0.3%), and the monotonicity margin at the 15 to 16 transition (4.5 sigma with a 4% unit, which
takes about 30 to 70 um2 of gate per unit at 15.6 nA). The layout, DRC and LVS faults, the
generator's handling of illegal sizes and the CI run time were judged from the plan alone.
