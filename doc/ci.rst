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
   * - @PINNED_COMMIT@, now
     - 2
     - @PINNED_TOTAL@
     - @PINNED_PYTEST@
     - @PINNED_SPEC@
     - @PINNED_FAULTS@
     - @PINNED_REST@
   * - 2eb3712, after the repairs
     - 8
     - 536
     - not recorded
     - 214
     - 150
     - not recorded
   * - @ALL_COMMIT@, now
     - 8
     - @ALL_TOTAL@
     - @ALL_PYTEST@
     - @ALL_SPEC@
     - @ALL_FAULTS@
     - @ALL_REST@

The issue that asked for this work gives 43 minutes on two cores and 18 minutes on eight for a
commit before a4ef11e. Every run above ended with exit 0 and SIGNOFF OPEN, and ``make
crosscheck`` held 18 of its 19 comparisons with one listed miss.

CPU time of each bench
----------------------

``python3 -m quench.bench_times RUN`` adds up each bench's runs in a sign-off run folder from the
time stamps of their logs: a run starts when signoff writes run.log.cmd and ends at the last
write of run.log. Every ngspice run is one thread, so in a run on all cores, where signoff starts
no more runs than there are cores, that time is the run's CPU time. At 2eb3712 the stamps add up to
2612 s and ``/usr/bin/time`` counted 2647 s of CPU for the whole sign-off run. A run pinned to
fewer cores than signoff counts gives stamps up to twice the CPU time (the run at b418898 on six
of the eight cores), so the table comes from runs on all cores: the sign-off run at 2eb3712 and
the clean-clone run at @ALL_COMMIT@.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - CPU min at 2eb3712
     - CPU min at @ALL_COMMIT@
@BENCH_ROWS@

The spec check's benches take @SPEC_CPU_NOW@ CPU minutes against 30.5 at 2eb3712, and the four
faults @FAULT_CPU_NOW@ against 13.0. About 5 s of every run is ngspice reading the kit's models,
which is why trim_dc (30 operating-point runs), ibias (18 runs) and standby (12 runs) cost more
than their short transients suggest.

Budget left for extraction
--------------------------

At @PINNED_COMMIT@ the oscillator's simulations (spec and faults) take @PINNED_SIM@ s of the
@PINNED_TOTAL@ s on two cores, and the rest @PINNED_FIXED@ s. Once the layout exists the rows run
on the rc-extracted netlist instead of the schematic, so the simulations grow by the extracted
netlist's slowdown r, and the cells' DRC, LVS and extraction add a time L. CI stays within 60
minutes while @PINNED_FIXED@ + L + @PINNED_SIM@ r is at most 3600 s, and within the 50 minutes
past which a run is a defect while it is at most 3000 s. With L = 0 that allows r up to
@R60@ and @R50@, and every 100 s of L lowers both by @R_PER_100@. The primitives' sign-off, which
checks 40 small cells, took about 120 s of the rest on two cores. r is measured once the layout
exists, on the calib bench at tt_25, as the architecture asks.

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
stop times). Every bench held its time step to 2 ns until 649860d. A period's numerical scatter,
against runs at 1 ns, is about 0.02% at 2 ns, and most of the run time goes on the ramp, which needs
no such step. The calib, calib_vs_load and supply benches now step at up to 5 ns, and the trim
bench at up to 10 ns with a tenfold tighter relative tolerance (reltol = 1e-4). The drift, hand,
ibias, startup, standby and jitter benches keep 2 ns.

Figures of the long and short benches
-------------------------------------

The long benches are the decks and post scripts of a4ef11e, run on this schematic with
``studies/bench_length/long_decks.sh`` (``signoff sim`` of each bench at one corner). The runs at
other steps rerun a sign-off run's own deck with only its step changed, with
``studies/bench_length/rerun_step.sh``. The 2eb3712 column is the sign-off run at 2eb3712, before
any step changed, and the @PINNED_COMMIT@ column is the clean-clone run above.

.. list-table::
   :header-rows: 1

   * - Row (bench)
     - Corner
     - Long, a4ef11e
     - Short, 2eb3712
     - Now, @PINNED_COMMIT@
     - Short at 1 ns
@LONG_ROWS@

The long and short calib searches choose the same codes, so their figures at the chosen code are
the same runs. The trim figures move by up to 0.026% between the long and short decks and between
steps, which is the scatter of one period, and the step changes move no figure by more than the
2 ns figure already differed from the 1 ns one. Two steps were tried and not kept. The trim and
drift benches at 5 ns with the default tolerance moved the smallest trim step at ff_25 from 1.2651%
(1 ns) to 1.1645% and the drift at ff_25 from 0.037% to 0.108% (sign-off run at 649860d), so the
drift bench keeps 2 ns and the trim bench took the tighter tolerance instead. The supply and drift
benches at 10 ns with the tighter tolerance spread by 1.4 to 18% where 1 ns gives 0.4%, because
each of their points measures one period soon after an operating point.

Faults
------

signoff runs each [[fault]] on the one row that it names, and a row is measured by exactly one
bench, so each fault runs one bench at every corner. The trim MSB's two rows are both figures of
the trim bench. The reset switch's depth row is a figure of the calib bench, and its frequency row
is the supply sensitivity, which holds the code fixed; signoff/quench_osc.toml gives the reasons.
The reset switch patch touches the schematic and the design file only, so its entries rebuild only
the xschem netlist, while the trim MSB patch also touches the generator and rebuilds every view.
