CI time
=======

CI must end within 60 minutes on a 2-core machine. Once the layout exists every row runs on the
extracted netlist, which simulates slower than the schematic, and the cells' DRC, LVS and
extraction are added, so the schematic's CI is held to 25 minutes on two cores to leave room for
them. Each time below is of a clean clone of main, run as CI runs it, with an empty HOME, either
pinned to two cores or on all eight cores of this machine::

    git clone "$MAIN" ci && cd ci    # MAIN: the checkout of main under test
    env -i HOME= PATH="$PATH" PDK_ROOT="$PDK_ROOT" PYTHON_EXE="$PYTHON_EXE" taskset -c 0,1 .ci/run

The run on all cores leaves out ``taskset -c 0,1``. The other cores were not kept idle during every
pinned run, so a time can be a few percent longer than an idle 2-core machine would give.

Time of each part
-----------------

pytest, spec and faults are the times that pytest and ``signoff run signoff/quench_osc.toml``
print. The rest is what is left of the whole: building the crate and the views, the venv, cargo
test, the layout check, the primitives' sign-off and ``make crosscheck``.

.. list-table::
   :header-rows: 1

   * - Commit
     - Cores
     - .ci/run (s)
     - pytest (s)
     - quench_osc spec (s)
     - quench_osc faults (s)
     - the rest (s)
   * - a4ef11e, before the repairs
     - 2
     - 2738
     - 403 (one worker)
     - 1414
     - 769
     - 152
   * - 41e9d11, after the repairs
     - 2
     - 1540
     - 114
     - 831
     - 420
     - 175
   * - 4bbacee, every period bench at a 5 ns step
     - 2
     - 1412
     - 129
     - 762
     - 316
     - 205
   * - e9ed79a, schematic only
     - 2
     - 1374
     - 127
     - 744
     - 301
     - 202
   * - 2b7d933, the first three block cells
     - 2
     - 1359
     - 116
     - 712
     - 332
     - 199
   * - f2a0b30, the three block cells mended
     - 2
     - 1480
     - 130
     - 779
     - 342
     - 229
   * - 85e9088, the six block cells
     - 2
     - 1435
     - 131
     - 723
     - 338
     - 243
   * - c72205a, the six block cells mended
     - 2
     - 1514
     - 124
     - 810
     - 361
     - 219
   * - 6308b92, the block cells' lookups shared
     - 2
     - 1510
     - 123
     - 775
     - 390
     - 222
   * - 829fe5a, the seeded jitter run in crosscheck
     - 2
     - 1750
     - 149
     - 897
     - 367
     - 337
   * - 2eb3712, after the repairs
     - 8
     - 536
     - not recorded
     - 214
     - 150
     - not recorded
   * - e9ed79a, schematic only
     - 8
     - 468
     - 45
     - 181
     - 107
     - 135
   * - 29d5806, with the three block cells
     - 8
     - 633
     - 45
     - 227
     - 216
     - 145

The issue that asked for this work gives 43 minutes on two cores and 18 minutes on eight for a
commit before a4ef11e. Every run above ended with exit 0 and SIGNOFF OPEN, except the pinned run
at c72205a: its sign-off ended SIGNOFF OPEN as the others did, and ``make crosscheck`` then failed
on the jitter comparison, which the next paragraph takes up. The pinned run at d1efa3e is not in
the table: it stopped after 276 s, when the primitives' MiM spacing fault could no longer be built
(the block layer refused qo_cs for it), which c72205a mended. ``make crosscheck``,
which a4ef11e did not have yet, held 18 of its 19 comparisons in each run on the schematic alone,
with one listed miss. From 2b7d933 on, the noise bench runs on the extracted comparator, and
crosscheck holds 17 of 19 with two listed misses (doc/layout.rst). From 6308b92 on it holds 17 of
20 with three: the jitter comparison now runs the jitter deck once more at tt_25 with a seeded
trrandom source in place of the trnoise, which ngspice cannot seed, and scales the hand's figure
to the deck's noise density; it misses by a factor of about 1.5 (doc/hand_analysis.rst), and the
new twentieth comparison holds that run's source to its amplitude. Before, the mean of sign-off's
six trnoise runs against the hand's figure at its own density held in every other run in the
table and failed in the pinned run at c72205a, which read 0.70 times the estimate, past sqrt(2).
The seeded run adds about a minute to ``make crosscheck`` on one core.

CPU time of each bench
----------------------

``python3 -m quench.bench_times RUN`` adds up each bench's runs in a sign-off run folder from the
time stamps of their logs: a run starts when signoff writes run.log.cmd and ends at the last
write of run.log. Every ngspice run is one thread, so in a run on all cores, where signoff starts
no more runs than there are cores, that time is the run's CPU time. At 2eb3712 the stamps add up to
2612 s and ``/usr/bin/time`` counted 2647 s of CPU for the whole sign-off run. A run pinned to
fewer cores than signoff counts gives stamps of up to three times the CPU time (the run at b418898
on six of the eight cores), so the table comes from runs on all cores: the sign-off run at 2eb3712
and the clean-clone run at e9ed79a. Each figure is the runs' simulation and post-script time.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - CPU min at 2eb3712
     - CPU min at e9ed79a
   * - calib
     - 36
     - 8.47
     - 6.12
   * - jitter
     - 6
     - 4.94
     - 4.43
   * - trim
     - 6
     - 4.64
     - 3.11
   * - trim_dc
     - 30
     - 3.15
     - 2.85
   * - ibias
     - 18
     - 2.95
     - 2.61
   * - supply
     - 6
     - 2.53
     - 1.49
   * - calib_vs_load
     - 6
     - 1.41
     - 0.97
   * - drift
     - 3
     - 0.98
     - 0.79
   * - standby
     - 12
     - 0.71
     - 0.73
   * - startup
     - 6
     - 0.58
     - 0.48
   * - noise
     - 6
     - 0.06
     - 0.07
   * - hand
     - 1
     - 0.04
     - 0.03
   * - all benches of the spec check
     - 136
     - 30.50
     - 23.67
   * - fault reset_switch_min_width_depth (calib)
     - 6
     - 1.88
     - 1.26
   * - fault reset_switch_min_width_supply (supply)
     - 6
     - 2.29
     - 1.63
   * - fault trim_msb_half_width_monotonic (trim)
     - 6
     - 4.40
     - 3.01
   * - fault trim_msb_half_width_step (trim)
     - 6
     - 4.45
     - 3.01
   * - all four faults
     - 24
     - 13.02
     - 8.91

About 5 s of every run is ngspice reading the kit's models, which is why trim_dc (30
operating-point runs), ibias (18 runs) and standby (12 runs) cost more than their short transients
suggest. The jitter bench keeps its 2 ns step and its 21 periods, because its trnoise source is
sampled every 2 ns and the RMS of fewer periods would scatter more.

Budget left for extraction
--------------------------

At e9ed79a the oscillator's simulations (spec and faults) take 1045 s of the 1374 s on two
cores, and everything else 329 s. Once the layout exists the rows run on the rc-extracted netlist
instead of the schematic, so the simulations grow by the extracted netlist's slowdown r, and the
cells' DRC, LVS and extraction add a time L. CI stays within 60 minutes while 329 + L + 1045 r is
at most 3600 s, and within the 50 minutes past which a run is a defect while it is at most 3000 s.
With L = 0 that allows r up to 3.13 and 2.56, and every 100 s of L lowers both by 0.096. For
scale, the primitives' sign-off took 105 s on two cores at e9ed79a, 50 s of it DRC, LVS and
extraction of its 40 small cells. r is measured once the layout exists, on the calib bench at
tt_25.

Block cells
-----------

At 2b7d933 the first three block cells (qo_trim, qo_comp and qo_cs, doc/layout.rst) joined the
oscillator's sign-off. Their DRC, LVS and extraction take 10, 2 and 2 s in the pinned run, the
layout check of the three cells a few seconds, and cargo's block tests under a second. The
comparator-short fault rebuilds the crate and the blocks in its copy of the project and runs the
LVS of qo_comp, which lengthened the faults check from about 300 s to 332 s on two cores. In all,
the block cells add under a minute, inside the run-to-run scatter of the spec check. f2a0b30
changed only the generator's checks and the placement of a few feet in qo_trim, and its pinned run
took 121 s longer than 2b7d933's, 67 s of it in the spec check and 14 s in pytest, whose benches
and tests of the schematic did not change. We take that as the machine's scatter between runs.
At f2a0b30 the oscillator's simulations take 1121 s of the 1480 s and everything else 359 s, so
the extracted netlist's slowdown r may reach 2.89 for 60 minutes and 2.36 for 50, less 0.09 for
every further 100 s of layout checks. On all eight cores the faults check took 216 s at 29d5806
against 107 s at e9ed79a, almost all of it in the two trim MSB faults, whose runs ended 190 to
200 s after the faults started while the comparator fault was done in 14 s. Each of their six
trim runs took 29 to 65 s, about as long as the spec check's own, but the runs overlapped only
two or three at a time. We have not found why signoff did not start them together. The pinned
runs grew by only 31 to 41 s, where every run waits for one of two cores anyway.

With all six block cells, the cells' DRC, extraction and LVS take 14, 15 and 15 s in the pinned run
at 85e9088 and 19, 13 and 13 s at c72205a. Between the two no bench changed, and the spec check
took 87 s longer at c72205a, which we take as scatter again. The oscillator's simulations take
1061 of the 1435 s at 85e9088 and 1171 of the 1514 s at c72205a, and everything else 374 and
343 s. With the slower of the two, c72205a, the extracted netlist's slowdown r may reach 2.78 for
60 minutes and 2.27 for 50, less 0.085 for every further 100 s of layout checks.

6308b92 changed no cell's geometry and no bench, and 829fe5a added the seeded jitter run to
``make crosscheck`` (about 65 s on one core, counted in the rest). The pinned run at 829fe5a took
240 s longer than 6308b92's, 122 s of it in the spec check, whose benches did not change, and 26 s
in pytest; for the first 74 s of it a pytest run of the same tests shared the machine on the other
six cores. With its figures the simulations take 1264 of the 1750 s and everything else 486 s, so
r may reach 2.46 for 60 minutes and 1.99 for 50, the tightest of these estimates.

How the benches were shortened
------------------------------

pytest runs with pytest-xdist, one worker for each core it may run on (``os.sched_getaffinity``,
conftest.py), and each test file stays on one worker (``--dist loadfile``), so a module's shared
runs are made once, in run folders of its own. pytest runs no whole oscillator transient that
sign-off runs. The post scripts are tested on waveforms that the tests build, and each deck has one
short run in pytest that proves the deck and its script agree. The comparisons that need a whole
transient read sign-off's run folders afterwards, in ``make crosscheck``. The project's runner
(quench/bench.py) starts ngspice with sign-off's settings, whose HSPICE compatibility mode reads the
kit's models in about 6 s where the default mode took 21 s (trim_dc at tt_25).

Each bench simulates only the periods that its figures need, and writes only what its post script
reads (the supply bench writes its current at code 31 and 3.3 V, the one point where the
supply_current row reads it):

.. list-table::
   :header-rows: 1

   * - Bench
     - At a4ef11e
     - Now
   * - calib, each point of the search
     - two whole periods after the first reset and a period to spare
     - one whole period, and room for it to start one reset later (2.6 slowest periods)
   * - trim
     - 151.4 us, a run for each code
     - at most 123 us, ended after code 31 (80.8 to 104 us over the corners): a counter of resets
       steps the code at every third reset, and the second period after each change is measured
   * - supply
     - 61.5 us
     - 31.9 us
   * - drift
     - 46.1 us
     - 24 us
   * - hand
     - 11 us
     - 2.6 us, one whole period after the first reset
   * - startup
     - 8 us
     - 5.4 us from the hold, and 3.1 us with EN high from the operating point for the running
       period
   * - jitter
     - 30 us
     - 24 us with EN high from the operating point

The lengths are those of the decks at a4ef11e and now (supply and drift: the sum of their points'
stop times). Every bench of the running oscillator held its time step to 2 ns until 649860d, and
the Ibias bench to 1 ns. A period's numerical scatter, against runs at 1 ns, is about 0.02% at
2 ns, and most of the run time goes on the ramp, which needs no such step. The calib,
calib_vs_load and supply benches now step at up to 5 ns, and the trim bench at up to 10 ns with a
tenfold tighter relative tolerance (reltol = 1e-4). The drift, hand, startup and jitter benches
keep 2 ns, Ibias keeps 1 ns for the shape of its current, and the standby bench's PREF settling
run keeps its 20 ns.

Figures of the long and short benches
-------------------------------------

The long benches are the decks and post scripts of a4ef11e, run on this schematic with
``studies/bench_length/long_decks.sh`` (``signoff sim`` of each bench at one corner). The runs at
other steps rerun a sign-off run's own deck with only its step changed, with
``studies/bench_length/rerun_step.sh``. The 2eb3712 column is the sign-off run at 2eb3712, before
any step changed, and the e9ed79a column is the clean-clone run above.

.. list-table::
   :header-rows: 1

   * - Row (bench)
     - Corner
     - Long, a4ef11e
     - Short, 2eb3712
     - Now, e9ed79a
     - Short at 1 ns
   * - freq_trimmed (calib), MHz
     - tt_25
     - 1.00679
     - 1.00679
     - 1.00669
     - 1.00691
   * -
     - ss_45
     - 0.99365
     - 0.99365
     - 0.99362
     - 0.99368
   * - reset_depth (calib), mV
     - tt_25
     - 4.539
     - 4.539
     - 4.559
     - 4.518
   * -
     - ss_45
     - 3.298
     - 3.298
     - 3.334
     - 3.414
   * - freq_trimmed_mc (calib), MHz, farthest sample
     - tt_25
     - 0.99127 (sample 7)
     - 0.99127 (sample 7)
     - 0.99133 (sample 23)
     - not run
   * - trim_monotonic (trim), %
     - tt_25
     - 1.2594
     - 1.2332
     - 1.2528
     - 1.2520
   * -
     - ss_45
     - 1.2475
     - 1.2591
     - 1.2552
     - 1.2514
   * -
     - ff_25
     - not run
     - 1.2666
     - 1.2538
     - 1.2651
   * - trim_step (trim), %
     - tt_25
     - 2.0775
     - 2.0592
     - 2.0749
     - 2.0700
   * -
     - ss_45
     - 2.0752
     - 2.0536
     - 2.0758
     - 2.0727
   * -
     - ff_25
     - not run
     - 2.0576
     - 2.0733
     - 2.0784
   * - supply_sensitivity (supply), %
     - tt_25
     - 0.3973
     - 0.3887
     - 0.4342
     - 0.4212
   * -
     - ss_45
     - 0.4645
     - 0.4746
     - 0.4480
     - 0.4553
   * - supply_current (supply), uA
     - tt_25
     - 8.270
     - 8.273
     - 8.269
     - 8.267
   * -
     - ss_45
     - 7.697
     - 7.701
     - 7.702
     - 7.697
   * - temp_drift (drift, 25 C corners only), %
     - tt_25
     - 0.03057
     - 0.03069
     - 0.03069
     - 0.04442
   * -
     - ss_25
     - 0.07075
     - 0.07665
     - 0.07665
     - 0.07770
   * - hand_prediction (hand, tt_25 only), %
     - tt_25
     - 3.361
     - 3.352
     - 3.352
     - not run
   * - startup (startup), us
     - tt_25
     - 1.7235
     - 1.7235
     - 1.7235
     - not run
   * -
     - ss_45
     - 2.0023
     - 2.0023
     - 2.0023
     - not run
   * - period_jitter (jitter, trnoise), %
     - tt_25
     - 0.0291
     - 0.0192
     - 0.0238
     - not run
   * -
     - ss_45
     - 0.0198
     - 0.0208
     - 0.0233
     - not run

The long and short calib searches choose the same codes, so their figures at the chosen code come
from the same final run. The trim figures move by up to 0.026% of frequency between the long and
short decks, which is the scatter of one period. Against the runs at 1 ns, the benches whose step
changed now lie within 0.022% of frequency (the trimmed frequency at tt_25, against 0.012% at 2 ns)
and within 0.08 mV of reset depth (0.12 mV at 2 ns), and the trim and supply figures lie nearer to
1 ns than they did at 2 ns. The jitter bench's trnoise differs from run to run, so its figure
scatters by about 16% between runs of the same deck. The MSB fault's 15 to 16 step of about -10%
and the reset fault's residue are far larger than any of these moves.

Two steps were tried and not kept. The trim and drift benches at 5 ns with the default tolerance
moved the smallest trim step at ff_25 from 1.2651% (1 ns) to 1.1645% and the drift at ff_25 from
0.037% to 0.108% (sign-off run at 649860d), so the drift bench keeps 2 ns and the trim bench took the
tighter tolerance instead. The supply and drift benches at 10 ns with the tighter tolerance spread
by 1.2 to 18% where 1 ns gives 0.04 to 0.47%, because each of their points measures one period soon
after an operating point.

Faults
------

signoff runs each [[fault]] on the one row that it names, and a row is measured by exactly one
bench, so each fault runs one bench at every corner. The trim MSB's two rows are both figures of
the trim bench. The reset switch's depth row is a figure of the calib bench, and its frequency row
is the supply sensitivity, which holds the code fixed; signoff/quench_osc.toml gives the reasons.
The reset switch patch touches the schematic and the design file only, so its entries rebuild only
the xschem netlist, while the trim MSB patch also touches the generator and rebuilds every view.
