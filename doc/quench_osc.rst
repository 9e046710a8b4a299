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
that the hand analysis writes to design/quench_osc.toml (doc/hand_analysis.rst). The layout and
calibration, Ibias and VS-load benches are still to come. The specification is in
signoff/quench_osc.limits.toml, and every row still open is listed in signoff/pending.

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
     - reference current, sunk by the bench (0.5 uA nominal)
   * - VREF
     - input
     - comparator threshold, 1.0 V, gate load only
   * - EN
     - input
     - enable, VDD logic. Low holds VS at ground and turns IS, the comparator and Ibias off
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
   * - replica (pfet 10/1, own well)
     - gate on VREF, source on the resistor's upper end, run at about 0.23 uA by an nMOS sink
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
is below. The drawn schematic's branches, 9.40 uA at ff_45 by the hand analysis, are in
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
