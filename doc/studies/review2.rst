Ibias over supply and the load on VS
====================================

The second review of the plan raised two cases against parts that are not drawn yet (rows 8
and 9 of doc/design_review.rst). The first says that the level-shifted transconductor only
works near 3.3 V. The second says that a small load on the VS port pushes the oscillator out
of its trim range. This study checks both with stand-ins built from the kit's devices and
derives the requirement that each case sets for the design.

Every figure below comes from one command, run from the project's root::

    python3 studies/review2/run.py

It runs studies/review2/review2.sp three times, one ngspice thread each, at ff_45 (res and cap
low), tt_25 and ss_25 (res and cap high), and prints each figure as ``name = number`` with the
corner in front (for example ``tt_25.peak_ua_shifted_2v8``). The ff_45 run also sizes the
resistors, and the other two runs reuse those lengths. The ``vs_load.*`` figures are worked out
by the same script from the capacitances that the three runs measure.

Ibias over supply
-----------------

Stand-ins
~~~~~~~~~

Both transconductors sink Ibias into a diode-connected nfet_g5v0d10v5 (W = 20 um, L = 2 um),
which stands in for the DCO's mirror input. Both take their bias from a 0.5 uA reference
through a pMOS mirror of 2/4 um units, and both use a res_xhigh_po resistor 0.69 um wide.

.. list-table:: Level-shifted transconductor of the plan
   :header-rows: 1

   * - Device
     - Size (um)
     - Connection
   * - follower
     - pfet 2/4
     - gate on VS, 0.5 uA from the mirror, n-well at VDD
   * - transconductor
     - pfet 10/1
     - gate on the lifted VS, source through the resistor to VDD, n-well at VDD
   * - resistor
     - 0.69 x 20.53
     - VDD to the transconductor's source

.. list-table:: Replica-referenced transconductor
   :header-rows: 1

   * - Device
     - Size (um)
     - Connection
   * - transconductor
     - pfet 10/1
     - gate on VS, drain to IBIAS, own n-well tied to its source
   * - replica
     - pfet 10/1
     - gate on VREF, 0.125 uA, own n-well tied to its source
   * - lift follower
     - pfet 2/4
     - gate on the replica's drain, 0.125 uA
   * - shunt
     - pfet 10/1
     - VDD to the replica's source, gate on the lift follower
   * - sink
     - nfet 2/4
     - 0.125 uA from the replica's drain, mirrored from a 0.125 uA nMOS diode
   * - resistor
     - 0.69 x 31.09
     - replica's source to the transconductor's source

In the replica-referenced stand-in the replica holds its source at VREF plus one VSG. A flipped
follower (lift follower and shunt) keeps the replica's current fixed at 0.125 uA and sources
the whole resistor current from VDD. The resistor therefore sees VREF - VS plus the small VSG
difference between the two matched devices, and VDD does not enter Ibias at all. All of the
resistor current leaves through IBIAS, so Ibias costs no more supply current than in the plan.

Both resistors are sized the way the plan sizes its own, at ff_45 with res low for an 8.6 uA
peak at 3.3 V and VS = 0. That gives 20.53 um for the level-shifted stand-in (55.0, 64.6 and
74.3 kOhm at ff_45, tt_25 and ss_25) and 31.09 um for the replica-referenced one (83.3, 98.0
and 112.7 kOhm). VS is swept from 0 to 1.0 V in 10 mV steps at each supply.

Results
~~~~~~~

Ibias in uA, from the figures ``CORNER.peak_ua_*``, ``mid_ua_*`` (VS = 0.5 V), ``end_ua_*``
(VS = 1.0 V) and ``mean_ua_*`` (mean over the ramp) of ``python3 studies/review2/run.py``.

.. list-table:: Level-shifted transconductor
   :header-rows: 1

   * - Corner
     - VDD (V)
     - Peak
     - VS = 0.5 V
     - End
     - Mean
   * - tt_25
     - 2.8
     - 2.07
     - 0.03
     - 0.00
     - 0.38
   * - tt_25
     - 3.3
     - 6.06
     - 2.09
     - 0.03
     - 2.39
   * - tt_25
     - 3.6
     - 8.68
     - 4.41
     - 0.84
     - 4.52
   * - ss_25
     - 2.8
     - 1.26
     - 0.00
     - 0.00
     - 0.18
   * - ss_25
     - 3.3
     - 4.62
     - 1.28
     - 0.01
     - 1.63
   * - ss_25
     - 3.6
     - 6.89
     - 3.21
     - 0.36
     - 3.33
   * - ff_45
     - 2.8
     - 3.78
     - 0.32
     - 0.00
     - 0.95
   * - ff_45
     - 3.3
     - 8.60
     - 3.81
     - 0.33
     - 4.01
   * - ff_45
     - 3.6
     - 11.71
     - 6.65
     - 2.14
     - 6.74

.. list-table:: Replica-referenced transconductor
   :header-rows: 1

   * - Corner
     - VDD (V)
     - Peak
     - VS = 0.5 V
     - End
     - Mean
   * - tt_25
     - 2.8
     - 7.53
     - 3.23
     - 0.11
     - 3.39
   * - tt_25
     - 3.3
     - 7.57
     - 3.27
     - 0.11
     - 3.42
   * - tt_25
     - 3.6
     - 7.59
     - 3.29
     - 0.12
     - 3.45
   * - ss_25
     - 2.8
     - 6.65
     - 2.87
     - 0.10
     - 3.01
   * - ss_25
     - 3.3
     - 6.68
     - 2.90
     - 0.11
     - 3.04
   * - ss_25
     - 3.6
     - 6.70
     - 2.92
     - 0.11
     - 3.06
   * - ff_45
     - 2.8
     - 8.55
     - 3.60
     - 0.11
     - 3.81
   * - ff_45
     - 3.3
     - 8.60
     - 3.65
     - 0.12
     - 3.85
   * - ff_45
     - 3.6
     - 8.64
     - 3.69
     - 0.13
     - 3.89

Both structures fall at every step of every sweep (``rise_ua_*``, the largest change between
neighbouring points, is negative everywhere). The supply current besides Ibias at 3.3 V, the
0.5 uA reference included, is 1.00 uA for the level-shifted stand-in and 0.88 to 0.89 uA for
the replica-referenced one (``rest_ua_shifted`` and ``rest_ua_replica``).

The stand-in of the plan lands where the plan expects it at 3.3 V (6.06 uA peak and 0.03 uA at
the end of the ramp at tt_25), and the case holds. At 2.8 V the peak at tt_25 drops to a third
(2.07 uA), which is worse than the half that the case estimated, and Ibias is already 0.03 uA at
VS = 0.5 V, so the upper half of every ramp carries nothing. At ss_25 and 2.8 V only 1.26 uA is
left. At 3.6 V Ibias still carries 0.84 uA at the end of the ramp at tt_25 and 2.14 uA at ff_45.
The case estimated 1.8 uA at tt from a linear model. The pMOS body effect and the
transconductor's own VSG take up part of the extra supply, so the stand-in leaves less than that
at tt, while ff_45 with res low leaves more. The peak misses the 4 uA of ibias_supply_peak at
2.8 V at every corner, and the end misses the 0.5 uA of ibias_supply_end at 3.6 V at tt_25 and
ff_45.

The replica-referenced stand-in holds its peak within 1.1% from 2.8 to 3.6 V at each corner and
leaves 0.10 to 0.13 uA at the end of the ramp. Its peak still follows the resistor corner (6.68
to 8.60 uA at 3.3 V), and its mean at ff_45 and 3.3 V is 3.85 uA, inside the 4.3 uA that the
supply budget gives Ibias. Only DC was simulated, so the flipped follower's loop still has to be
compensated and checked in a transient with the reset edge.

What it requires of Ibias
~~~~~~~~~~~~~~~~~~~~~~~~~

Ibias must be at least 4 uA with VS at 0 and at most 0.5 uA with VS at VREF, at 2.8, 3.3 and
3.6 V and at every corner (rows ibias_supply_peak and ibias_supply_end), and it must fall all
along the ramp (ibias_shape). The transconductor is therefore referenced to VREF through a
replica, with these sizes as the starting point for the schematic:

* The transconductor and the replica are pfet_g5v0d10v5 of equal size (10/1 um), each in its
  own n-well tied to its source, and the replica runs at 0.125 uA.
* A flipped follower sources the resistor current from VDD (shunt 10/1 um, lift follower 2/4 um
  at 0.125 uA). With the replica's sink it draws 0.38 uA besides the reference, against the
  0.5 uA that the budget holds for the level shift.
* The resistor is res_xhigh_po, 0.69 um wide and about 31 um long, sized at ff_45 with res low.

The peak at tt_25 then comes to about 7.6 uA, so the stretch row ibias_peak (8 to 12 uA) is
still missed. The replica's mean is 0.45 of its peak at ff_45, so the budget's 4.3 uA would
allow a peak of about 9.6 uA there and about 8.4 uA at tt_25 (scaled from the figures above).
Whether that is taken depends on the branch budget of the hand analysis.

The load on VS
--------------

The MiM array is ten 10 um units of cap_mim_m3_1, charged by an ideal 2 uA current, and its
capacitance is the charge over the time from 0.2 V to 0.8 V (``CORNER.array_pf``). The model
widens each side by dw as well as scaling the capacitance per area, so the corner spread depends
on the unit size.

.. list-table:: Capacitance of ten 10 um units
   :header-rows: 1

   * - Corner
     - Array (pF)
     - Against tt
   * - tt_25
     - 2.060
     - reference
   * - ss_25, cap high
     - 2.341
     - +13.6% (``vs_load.cap_high_pct``)
   * - ff_45, cap low
     - 1.800
     - -12.7% (``vs_load.cap_low_pct``)

Ten such units hold 2.06 pF, so the study keeps only the corner ratios and scales CS to
1.00 pF at tt (five units would give 1.03 pF). The period is::

    T = (CS + C_VS) * VREF / (Iu * (N0 + code)) + 73 ns

with VREF = 1.0 V, N0 = 56, Iu = 15.6 nA and about 50 fF of extracted load in C_VS, to which the
extra load on the port is added.

.. list-table:: Code 31 at ss with cap high, Iu = 15.6 nA
   :header-rows: 1

   * - Extra load on VS
     - Frequency
     - Figure
   * - none
     - 1.056 MHz
     - ``vs_load.f31_ss_bare_mhz``
   * - 0.2 pF
     - 0.914 MHz
     - ``vs_load.f31_ss_loaded_mhz``
   * - largest load for 0.97 MHz
     - 0.114 pF
     - ``vs_load.largest_load_pf``

The case holds. About 0.11 pF on VS already takes code 31 below 0.97 MHz at ss with cap high,
and 0.2 pF leaves it at 0.914 MHz.

What it requires of the trim
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

VS may carry up to 0.2 pF (the port table of doc/quench_osc.rst), and the trim range must
cover that load at one end and no load at the other. With N0 = 56, code 31 reaches 0.97 MHz at
ss with cap high and 0.2 pF only for Iu of at least 16.63 nA (``vs_load.unit_min_na``). Code 0
stays at or under 1.03 MHz at ff with cap low and no load only for Iu of at most 18.37 nA
(``vs_load.unit_max_na``), or 18.50 nA if cap low is taken as -12%
(``vs_load.unit_max_rounded_low_na``). Taken in steps of 0.1 nA, the Iu whose smaller margin
is the largest is 17.5 nA (``vs_load.unit_na``).

.. list-table:: Trim with N0 = 56 and Iu = 17.5 nA
   :header-rows: 1

   * - Quantity
     - Value
     - Figure
   * - margin of code 31 above 0.97 MHz (ss, cap high, 0.2 pF)
     - 4.8%
     - ``vs_load.margin_code31_pct``
   * - margin of code 0 under 1.03 MHz (ff, cap low, no load)
     - 4.4%
     - ``vs_load.margin_code0_pct``
   * - largest load on VS for code 31 at 0.97 MHz (ss, cap high)
     - 0.27 pF
     - ``vs_load.largest_load_new_pf``
   * - code for 1.00 MHz at tt, no load and 0.2 pF
     - 8.7 and 21.1
     - ``vs_load.code_tt_bare``, ``vs_load.code_tt_loaded``
   * - code for 1.00 MHz at ss with cap high and 0.2 pF
     - 29.4
     - ``vs_load.code_ss_loaded``
   * - code for 1.00 MHz at ff with cap low, no load
     - 0.9
     - ``vs_load.code_ff_bare``

IS at code 31 rises from 1.36 uA to 1.52 uA, which is 0.12 uA over the 1.4 uA line of the
supply budget and about what the replica-referenced transconductor saves against the level
shift. The step at code 0 stays at 1/56. The margins of 4.4% and 4.8% are what is left for the
comparator delay's spread, the array's mismatch and the error of the 50 fF estimate, so the
hand analysis must carry each of them against these margins. Note that the 73 ns delay was found
at a ramp of 1 V/us, while IS over the capacitance gives 1.06 V/us (code 0, ff) and 1.10 V/us
(code 31, ss) at the two ends of this window.
