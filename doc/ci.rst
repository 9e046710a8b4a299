CI time on two cores
====================

CI must end within 60 minutes on a 2-core machine, and the layout will add extraction and slower
extracted benches. Each time is of a clean clone of main, run as CI runs it, with an empty HOME and
pinned to two cores::

    git clone "$MAIN" ci && cd ci    # MAIN: the checkout of main under test
    env -i HOME= PATH="$PATH" PDK_ROOT="$PDK_ROOT" PYTHON_EXE="$PYTHON_EXE" taskset -c 0,1 .ci/run

The machine has more cores than two, and the other cores were not kept idle during the runs
below, so a time can be a few percent longer than an idle 2-core machine would give.

.. list-table::
   :header-rows: 1

   * - Commit
     - .ci/run (s)
     - pytest (s)
     - quench_osc spec (s)
     - quench_osc faults (s)
     - Result
   * - a4ef11e, before the repairs
     - 2738
     - 403 (446 tests, one worker)
     - 1414
     - 769
     - exit 0, SIGNOFF OPEN
   * - 41e9d11, after the repairs
     - 1540
     - 114 (702 tests, two workers)
     - 831
     - 420
     - exit 0, SIGNOFF OPEN; make crosscheck 18 of 19, 1 listed miss

The issue that asked for the repairs reports 43 minutes for an earlier commit, also pinned to two
cores. The run at a4ef11e was made while the other cores ran helpers' simulations; the run at
41e9d11 while they were idle. In that run the other steps (building the crate twice, 38 s and
9 s, cargo test, the layout check, the primitives' sign-off and make crosscheck) took the
remaining 175 s together.

What changed
------------

The CI rules of ../shared/architecture.md (Flow and repository) are applied as follows.

- pytest runs with pytest-xdist, one worker for each core it may run on (``os.sched_getaffinity``,
  conftest.py), and every test file stays on one worker (``--dist loadfile``), so a module's
  shared runs are made once. Each worker has its own run folders.
- pytest runs no whole oscillator transient that sign-off already runs. The post scripts are
  tested on waveforms that the tests build, and each deck has one short run of its own in pytest.
  The comparisons that need a whole transient read sign-off's run folders afterwards, in
  ``make crosscheck`` (``python3 -m quench.crosscheck``), which ``make test`` runs after sign-off.
- Each bench simulates only the periods that its figures need:

.. list-table::
   :header-rows: 1

   * - Bench
     - Before
     - After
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

The before and after lengths are those of the decks at a4ef11e and at the commit of the after
row (supply and drift: the sum of their points' stop times). Measuring the trim steps on the second
period after each change of code moved the trim figures at tt_25, in the runs made when the bench
changed, from 1.2056 to 1.2561% for the smallest step and from 2.0812 to 2.0584% for the largest;
the sign-off run at 56bf112 gives 1.2332 and 2.0592%.
