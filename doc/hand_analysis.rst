Hand analysis of the quench oscillator
======================================

The oscillator is a current charging a capacitor up to a threshold, so its period is first of all
CS * VREF / IS. At the design point (IS = 1 uA, CS = 1 pF, VREF = 1.0 V) that is 1.00 us, and the
rest of this note is about the corrections to it, the trim that takes them out, and the supply
current. Everything here is computed by ``quench/hand.py``, and every number in this note comes
from one run of it, ``python3 -m quench.hand``, unless another command is named. The script writes
the sizes that the schematic and the generator use to ``design/quench_osc.toml`` when given
``--write``.

How the script gets its device data
-----------------------------------

Thick-oxide devices in the kit do not mirror by W/L. A 20/20 um pFET at the reference's gate
voltage carries 0.12 uA, a 1/1 um one 0.62 uA and a 4/4 um one 0.16 uA, against 0.255 uA by
the W/L ratio (an operating point of the kit's model at tt_25, run while sizing). So the script
never scales currents by W/L. It runs ``quench/devices.sp``, one device of each kind at its bias,
at every corner, and takes from it the reference gate voltage, the bias currents, the input pair's
gm, the reset switch's on-resistance, the resistor's value and the transconductor's VSG from 0.05 to
12.8 uA. The rest is arithmetic on those numbers. The IS array is the exception: every unit is the
same 1.4/20 um device as the reference diode, so IS is exactly (N0 + code) * IREF / Nref. The
reference units stand in the rows of the trim array, which is why the design file lists them under
block qo_trim.

The period
----------

The script carries every term of

    T = C * (VREF + Vos - Vfloor) / IS + t_cmp + t_rst

* C is CS from the kit's MiM model, with its dw: each 11/11 um unit counts as (11 + dw)^2, where dw
  is 0.15 um typical, 0.245 um at cap high and 0.055 um at cap low. Four units give 0.995 pF
  typical, 1.128 pF high (+13.4%) and 0.870 pF low (-12.5%). The pair's tail, the transconductor's
  source and the loop nodes all ride up with VS, so their capacitance barely loads it, and the
  script adds only the junctions and a tenth of the rest, 15 fF. The layout's wiring (50 fF) and
  the port's load (up to 0.2 pF) are added where noted.
* t_cmp is the comparator's delay for a ramp. Before the crossing the VS side of the pair takes the
  whole tail current, so the first stage's output sits near the tail node, about VREF + VSG (2.0 V).
  After the crossing the pair's difference current gm * S * t has to pull that node down to the
  gain stage's threshold, the load's VGS (0.88 V). With the node at about 13 fF this takes
  sqrt(2 C dV / (gm S)), about 45 ns at tt_25. The gain stage and the gates add about 14 ns.
  This large-signal recovery, not the small-signal gain, sets the delay, and it is why the plan's
  feasibility run saw about 60 to 70 ns.
* t_rst is the reset pulse, which the slow pull-up of the pulse node (the 0.42/2 um pFET into the
  4/4 um MOS capacitor) sets to about 6.4 ns at tt_25. The switch's time constant with CS is only
  0.54 ns, so VS settles within 20 mV in 2.2 ns, well inside the pulse.
* Vfloor is the switch's charge injection when it opens: half its channel charge and its overlap,
  about -9.9 mV on 1 pF at 3.3 V. Vos is zero by design. Its mismatch sigma is 7.7 mV, which is
  0.8% of the period per sigma, and the trim takes it out.

At tt_25 and code 16 this gives:

.. list-table::
   :header-rows: 1

   * - Term
     - Value
   * - IS = 62 units of 20.0 nA
     - 1.24 uA
   * - C (CS and VS node, no wiring)
     - 1.010 pF
   * - ramp, C * (VREF - Vfloor) / IS
     - 822 ns
   * - t_cmp
     - 59.0 ns
   * - t_rst
     - 6.4 ns
   * - period
     - 887.6 ns
   * - frequency, first-order term alone
     - 1.228 MHz
   * - frequency
     - 1.127 MHz

The hand bench (benches/hand.sp, the running schematic at tt_25 and code 16, one whole period after
the first reset out of the operating point) measures 1.0902 MHz, so the hand figure is 3.4% high
(row hand_prediction, 3.352%, in ``signoff run signoff/quench_osc.toml`` at commit 56bf112). The row
fails at 10%. On the extracted block cells the same deck runs slower and the prediction is more than
10% high (failing). The script counts neither the extracted capacitance on VS, mostly the met5
shield over CS's top-plate wiring, nor the extracted capacitance of the comparator's nodes in t_cmp.
``tests/test_hand_sim.py`` runs the deck once more at tt_25 and fails if its frequency is 10% or
more from the design file's prediction.

Choosing N0 and Iu
------------------

The trim must reach both ends of the corner spread. At the slow end is ss with cap high, the
layout's 50 fF and the full 0.2 pF load on VS, where code 31 must still reach 0.97 MHz. At the
fast end is ff with cap low on the bare schematic, where code 0 must stay under 1.03 MHz. Between
the two the capacitance alone moves by a factor of 1.58, so the array's range (N0 + 31) / N0 has to
be larger still. A smaller N0 widens the range but makes the step at code 0, one unit in N0,
larger. The third review's 30-sample run showed the largest step under mismatch to be 1.27 times
the nominal one, and the step limit is 3%.

The script tries every N0 from 40 to 64 and every reference count Nref from 18 to 40 (Iu =
0.5 uA / Nref). For each pair it takes the worse of the two range margins and the step margin, and
it keeps the best pair. Because the reference gate, and so every bias and delay, moves with Iu,
it characterises the devices again at the chosen Nref until the choice holds. The result is:

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - N0
     - 46
   * - Nref (reference diode units)
     - 25
   * - Iu
     - 20.0 nA
   * - IS at code 31
     - 1.54 uA
   * - code 31, ss, cap high, 0.25 pF on VS
     - 1.017 MHz (4.8% above 0.97 MHz)
   * - code 0, ff, cap low, bare schematic
     - 0.963 MHz (6.5% under 1.03 MHz)
   * - IS step at code 0, nominal
     - 2.17% (8% margin to 3% after the growth for mismatch)

The plan had N0 = 56 and Iu = 17.5 nA. With this comparator's delay and the bare schematic at ff,
N0 = 56 leaves at most 1.6% of margin at one end, and the third review measured code 0 at
1.071 MHz on the bare schematic at ff_25 with N0 = 50 (doc/design_review.rst, row 15).

The code that lands nearest 1.00 MHz at each corner, from the same run:

.. list-table::
   :header-rows: 1

   * - Corner
     - Bare schematic
     - With 50 fF wiring
     - With wiring and 0.2 pF
     - Range with wiring (MHz)
   * - tt_25
     - 9
     - 11
     - 22
     - 0.808 to 1.323
   * - ss_25
     - 16
     - 19
     - 30
     - 0.719 to 1.177
   * - ff_25
     - 2
     - 5
     - 15
     - 0.913 to 1.495

The code-31 margin at ss does not hold with the extracted block cells: with 0.2 pF on VS, code 31
runs under 0.97 MHz at ss_25 and ss_45. By the script, the typical corner with the layout's 50 fF
trims near code 11 without a load and near 22 with the full 0.2 pF; the extracted block cells trim
at higher codes. The largest step is 2.1% in frequency at every corner, smaller than the IS step
because the delays do not scale with the code.

Supply current
--------------

The limit is 10 uA at code 31 and 3.3 V. The script adds the branches at each corner. The
reference branch also biases the IS cascode, because the IREF pin is the gate of the diode-connected
cascode under the reference diode, so the plan's separate 0.25 uA cascode bias is not needed. The
array's current does not depend on the code, because the units that are not steered to VS go to the
dump cascode. The delay chain's share is the switched charge on its nodes plus the crowbar of the
pulse inverter while the comparator's output rises. Ibias is averaged over the ramp from
(VREF - VS - dVSG) / R.

.. list-table::
   :header-rows: 1

   * - Branch (uA)
     - tt_25
     - ff_25 (res low)
     - ff_45 (res low)
   * - reference (IREF)
     - 0.50
     - 0.50
     - 0.50
   * - IS array at code 31
     - 1.54
     - 1.54
     - 1.54
   * - IS cascode bias
     - 0
     - 0
     - 0
   * - comparator, two stages
     - 2.24
     - 2.50
     - 2.60
   * - delay chain and logic
     - 0.59
     - 0.68
     - 0.66
   * - transconductor bias
     - 0.99
     - 1.07
     - 1.10
   * - Ibias mean
     - 2.78
     - 3.21
     - 3.16
   * - total
     - 8.64
     - 9.50
     - 9.56

The comparator's two stages take more than the plan's 1 uA each, because the 3/1 um bias devices
see a larger VSD than the reference and their short channel gives more current. ff_45 is the
worst corner, with 4% to spare. ``tests/test_hand_sim.py`` compares the static branches with an
operating point of the schematic at tt_25 (code 31, VS held at 0.5 V, tests/cases/branches_op.sp),
where the schematic draws 7.99 uA in all against 8.05 uA for the same static branches by hand
(the reference, the array at code 31, the comparator, the transconductor's bias and Ibias at
VS = 0.5 V, without the delay chain or the mean of Ibias that the table adds). The comparator
draws 2.19 against 2.24 uA, the transconductor's bias 0.93 against 0.99 uA and Ibias 2.82 against
2.77 uA (the deck run through ``quench.bench`` at commit 56bf112). The test holds the total within
15%, the comparator and the bias within 20% and Ibias within 25%.

Start-up, noise and jitter
--------------------------

With EN low the reset switch holds VS at ground while the reference stays biased. When EN rises
the first ramp starts at once, so the second reset pulse comes after two periods at code 0: 2.4 us
at tt_25 and 2.7 us at ss_25, against the 5 us limit. The reference gate takes about 3 us to
settle again from the step that EN's switches couple into it (30 mV, with a time constant of about
0.7 us from 9 pF of unit gates on 0.5 uA), so the first periods run up to 20% short. The hand
bench therefore starts with EN high from the operating point, where the reference gate sits at
its running value, and measures the period between the second and third resets.

The input pair and its load give 74 nV/sqrt(Hz) of thermal noise referred to the input, 0.97 mV
rms over the first stage's small-signal noise bandwidth (gm / 4C, about 170 MHz). The crossing,
though, is decided while the first stage is still pulling its output down from the tail node,
which takes about 52 ns at tt_25, so the noise that moves it is the noise averaged over that time,
a bandwidth of 1/(2 t) or 9.6 MHz. That leaves 0.23 mV rms, which the ramp turns into 0.19 ns of
crossing jitter, and the period, which holds two independent crossings, jitters by 0.030% rms
against the 0.5% stretch row. The first version of the script took the small-signal bandwidth for
the crossing too and predicted 0.13%, four times the jitter bench's figure, which is what showed
the decision window to be the right one.

The start-up, noise and jitter benches (benches/startup.sp, noise.sp and jitter.sp) measure the
same on the schematic, in ``signoff run signoff/quench_osc.toml`` at commit 56bf112. At tt_25 the
second reset pulse comes 1.72 us after EN rises, 27% sooner than the estimate. The dump path opens
with EN as the IS path does, so all the switched units sit in triode during the hold, and as EN
rises their drains pull the reference gate down by 78 to 89 mV at code 0, not 30 mV (the review of
that change, doc/design_review.rst, row 25). The first ramp takes 0.691 us and the first whole
period 1.032 us, against a running period of 1.218 us (doc/quench_osc.rst, Enable). ``make
crosscheck`` holds the first cycle to twice the hand period within 25% and lists its failure as a
known miss, because the estimate leaves that step out; it holds the running period to the hand
period at code 0 within 10% (1.218 against 1.182 us).

The comparator alone, held at its trip point, has 99.7 nV/sqrt(Hz) at 1 MHz and 1.12 mV rms from
10 kHz up to 218 MHz, which is pi/2 times the first stage's unity-gain frequency (139 MHz) and so
the noise bandwidth of one pole there (noise bench, tt_25). With that density as a white trnoise
source on VREF (2 ns samples), the period jitters by 0.018 to 0.037% over 20 periods at the six
corners, 0.025% on their mean. trnoise differs from run to run, and one run's 20 periods scatter
by about 16%. ngspice 45 gives no way to fix its sequence: ``.option seed``, ``setseed`` and
``set rndseed`` each left a trnoise source different from one run to the next in runs of a
three-line deck, while ``.option seed`` did fix a trrandom source (held Gaussian samples).
``make crosscheck`` holds the density, bandwidth and rms each to the estimate within a factor of
sqrt(2). For the jitter it runs the jitter deck once more at tt_25, on the cells of sign-off's run,
with the trnoise source swapped for a trrandom source of the same density and sample time under
the runner's ``.option seed=1``, so that its figure is the same from one run to the next
(tests/test_noise_bench.py holds a trrandom source to repeat under that seed). It holds that
run's source to its amplitude, whose rms a held sample keeps whole (1576.1 against 1576.4 uV), and
its jitter to the estimate scaled to the deck's density, within a factor of sqrt(2).

That jitter comparison is a listed miss. Until c72205a it held the mean of sign-off's six trnoise
runs to the estimate at the hand's own density (73.7 nV/sqrt(Hz)), where the bench drives VREF
with the noise bench's 99.7 nV/sqrt(Hz), so two errors cancelled in part, and the verdict moved
with the noise: 0.84 times the estimate at 56bf112 and 0.70 times, past sqrt(2), in the pinned
clean-clone CI run at c72205a. At the deck's density the estimate is 0.0400%, and the seeded run
gives 0.0272% at 6308b92 (0.68 times; sign-off's trnoise run at tt_25 gave 0.0271% in the same CI
run). So for the same input noise the estimate gives about 1.5 times the bench's jitter: the
crossing behaves as if the noise were averaged over about twice the first stage's recovery time
that the estimate takes (0.68 squared is 0.46). The estimate does not model why, so the comparison
stays in as a miss.

What the hand analysis leaves out
---------------------------------

It does not model the transconductor's loop at the reset edge, which sets the Ibias peak rows
(doc/design_review.rst, rows 10 and 11), or the mismatch of the trimmed frequency. Both are left
to the benches. Its capacitance and junction figures are estimates (an 11.6 nm oxide and 0.6 fF
per um of drain), and the comparator delay assumes the pair stays in weak inversion.
