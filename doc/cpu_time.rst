CPU time of the benches
=======================

Every bench is one ngspice run on one core, with the step capped at 50 ns (see
doc/failures.rst). The table gives the minutes of each run in the whole `signoff run` of
signoff/gavota.toml made on an 8-core machine, measured from the run's first file to its raw
file. The machine was fully loaded during that run, so the figures are upper bounds for
one core. Runs marked "stopped" ended early with "timestep too small" and gave no figure.

THD was timed first, at tt_27c_400mv alone, before the other benches were written: 16.7
core-minutes for 12 ms of simulated time with two runs in parallel.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt_27c_400mv
     - ss_0c_350mv
     - ff_70c_450mv
     - Simulated time
   * - thd (40 mV)
     - 17.0
     - 17.3
     - 4.3, stopped at 1.5 ms
     - 10.6 ms (16 ms at ss)
   * - thd (60 mV, stretch row)
     - about 17
     - not run
     - not run
     - 10.6 ms
   * - offset
     - 3.2
     - 7.7
     - 5.6, stopped
     - 2.3 ms (7.7 ms at ss)
   * - step
     - 5.8
     - 9.9
     - 2.1, stopped
     - 3.6 ms (9 ms at ss)
   * - bandwidth
     - 12.1
     - 13.9
     - 11.5, stopped
     - 7.1 ms (12.5 ms at ss)
   * - startup
     - 12.0
     - 8.5
     - 11.7, stopped
     - 8 ms (now 6.5 ms)
   * - trimsweep
     - 12.7
     - not run
     - not run
     - 10 ms
   * - trim, 20 seeds
     - 42 in all, about 2.1 each
     - not run
     - not run
     - two operating points and 1.3 ms
   * - cm_taps fault (startup)
     - 6.9
     - 6.9
     - 6.9, the faulted buffer never starts, so the run finishes
     - 6.5 ms

The whole run took 43 minutes of wall time and 202 core-minutes, with two more THD runs of
about 17 minutes each sharing the machine. .ci/run on a clean clone, which runs the same
configuration alone, took 42 minutes of wall time (2523 s) and 207 core-minutes, so it does
not meet its 30-minute aim yet. The ff runs are the first thing to fix, because a
step that is short enough for the fast corner costs about five times more.
