CPU time of the benches
=======================

Every bench is one ngspice run on one core, with the time step capped at 50 ns, and at
10 ns at ff_70c_450mv (doc/failures.rst). The table gives the minutes of each run in the
.ci/run on a clean clone of the commit that changed the circuit last, on an 8-core machine,
measured from the run's first file to its last. signoff kept all eight cores busy for most
of the run, so each figure is close to the core-minutes of that run.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt_27c_400mv
     - ss_0c_350mv
     - ff_70c_450mv
     - Simulated time
   * - thd (40 mV)
     - 15.4
     - 15.6
     - 36.4
     - 10.6 ms (15 ms at ss)
   * - thd (60 mV, stretch row)
     - 17.2
     - not run
     - not run
     - 10.6 ms
   * - offset
     - 2.5
     - 6.1
     - 6.7
     - 2.3 ms (6.7 ms at ss)
   * - step, both edges
     - 8.2
     - 10.6
     - 19.7
     - 5.8 ms (10.2 ms at ss)
   * - bandwidth
     - 6.6
     - 9.1
     - 14.7
     - 4.35 ms (8.75 ms at ss)
   * - startup
     - 7.8
     - 5.7
     - 19.5
     - 5.5 ms
   * - trimsweep
     - 11.6
     - not run
     - not run
     - 9.5 ms
   * - trim, 20 seeds
     - 28.8 in all, 1.3 to 1.6 each
     - not run
     - not run
     - six static runs of 0.1 ms and 0.66 ms with the stream
   * - cm_taps fault (startup)
     - 6.9
     - 6.8
     - 12.7
     - 5.5 ms

The gain bench is not in the table, because no row reads it and signoff leaves it out.

The whole .ci/run took 3139 s (52 minutes) of wall time and about 268 core-minutes, the
sum of the table. It meets the
120-minute limit of a CI run on this machine, but it misses both the 30-minute aim and the
180 core-minutes that a 2-core machine allows, which is listed in signoff/pending. The fast
corner costs about 3 core-minutes per simulated ms, against about 1.5 at tt and 1 at ss,
because its relay loop runs at about 0.8 MHz (doc/corners.rst), and the THD run at ff alone
takes 36 minutes. Shortening the runs further would cut the settling that the benches need
(5 ms at ss, doc/failures.rst), so the next step is less activity at ff in the design.

What was shortened from the first circuit's runs: the settling at ss (6 to 5 ms), the
bandwidth tones (two periods each, the last measured), the trim bench's transient (0.4 ms
of settling and 8 T0 measured, against 0.8 ms and 16 T0) and the start-up run (6.5 to
5.5 ms). The step bench grew by a second edge. A try with codes swept upwards from code 0 at
0.36 ms a code saved 3 ms of the trimsweep, but the codes next to 0 had not settled
(step_max 3.05 mV, against 2.81 mV with the old order in this CI run), so the old
sweep stays.
