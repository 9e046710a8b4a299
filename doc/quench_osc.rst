Sawtooth quench oscillator
==========================

``quench_osc`` generates the quench signal of a super-regenerative receiver for implants, after
section 6.3.4.1 (Sawtooth Quench Oscillator) of the dissertation on a low-power RF front-end for
IEEE 802.15.6 WBAN in the MICS band. A trimmed current IS charges the capacitor CS, so the sawtooth
VS ramps at about 1 V/us. When VS crosses VREF (1.0 V) a comparator fires a short reset pulse that
discharges CS, and the next ramp starts. A transconductor turns VS into the quench current Ibias of
the DCO, which is largest at the start of the ramp and falls to nearly zero at its end. The block
runs straight from a 3.3 V cell (2.8 to 3.6 V) and is trimmed to 1.00 MHz by a 5-bit code.

None of the block is built yet. The specification is in signoff/quench_osc.limits.toml, and every
row still open is listed in signoff/pending.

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

Requirements added by the second review
---------------------------------------

Two cases of the second review of the plan (doc/design_review.rst, rows 8 and 9) add
requirements for parts that are not drawn yet. Each is a row of signoff/quench_osc.toml and
stays in signoff/pending until its bench exists and passes.

* Ibias must keep its shape over the whole supply range, not only at 3.3 V. With VS at 0 V it
  must be at least 4 uA, with VS at VREF at most 0.5 uA, and it must fall all the way along the
  ramp, at 2.8, 3.3 and 3.6 V (rows ibias_supply_peak, ibias_supply_end and ibias_shape). A
  transconductor whose offset rides on VDD minus two gate-source voltages cannot do this, so the
  transconductor is referenced to VREF through a replica, which removes VDD and both gate-source
  voltages from Ibias.
* The trim range must hold with anything from no load to 0.2 pF on VS. N0 and Iu are therefore
  sized at ss with cap high and the full load for the top code, and at ff with cap low and no load
  for code 0 (row freq_trimmed_vs_load, which runs the calib search with 0.2 pF on VS).
