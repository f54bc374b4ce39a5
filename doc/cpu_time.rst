CPU time of the benches
=======================

Every bench is one ngspice run on one core, with the time step capped at 50 ns, and at
10 ns at ff_70c_450mv (doc/failures.rst). The buffer's rows run with gavota_core extracted
from its layout and the other six leaves from their schematics. The table gives the
minutes of each run in the .ci/run on a clean clone of commit "Record the review rows CC1
to CC6 and RM1 to RM5, thd_extracted on the layout, and make sim from a fresh clone; drop
the output_power pending row", on an 8-core machine with an empty HOME, measured from the
run's first file to its last. make check starts both configurations side by side, so for
the first 21 minutes nine runs shared the eight cores (eight of signoff/gavota.toml and the
thd run of signoff/gavota_core.toml), and the runs of that stretch read up to an eighth
longer than their CPU time.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt_27c_400mv
     - ss_0c_350mv
     - ff_70c_450mv
     - Simulated time
   * - thd (40 mV)
     - 20.9
     - 20.8
     - 42.6
     - 10.6 ms (15 ms at ss)
   * - offset, with the leaf meters
     - 3.8
     - 8.2
     - 9.1
     - 2.3 ms (6.7 ms at ss)
   * - step, both edges
     - 9.1
     - 11.2
     - 21.0
     - 5.8 ms (10.2 ms at ss)
   * - bandwidth
     - 9.1
     - 11.3
     - 16.9
     - 4.35 ms (8.75 ms at ss)
   * - startup
     - 2.9
     - 2.1
     - 6.8
     - 2 ms once started, else 5.5 ms
   * - thd (60 mV, stretch row)
     - 16.6
     - not run
     - not run
     - 10.6 ms
   * - trimsweep
     - 11.9
     - not run
     - not run
     - 9.5 ms
   * - trim, 20 seeds
     - 40.4 in all, 1.8 to 2.3 each
     - not run
     - not run
     - six static runs of 0.1 ms and 0.66 ms with the stream
   * - cm_taps fault (offset_code8)
     - 1.8
     - 6.8
     - 4.6
     - 2.3 ms (6.7 ms at ss)
   * - gavota_core: thd_extracted
     - 21.1
     - not run
     - not run
     - 10.6 ms

The gain bench is not in the table, because no row reads it and signoff leaves it out. The
DRC, LVS and extraction of gavota_core and its core_dummy fault take well under a minute.

The whole .ci/run took 2978 s (49.6 minutes) of wall time. GNU time over ``bash .ci/run``
gave 16,360 s of user time and 273 s of system time, about 277 core-minutes. The faults'
share is the cm_taps reruns, 13.2 minutes of the table and 408 s of wall time after the
spec runs of signoff/gavota.toml (2555 s). signoff/gavota_core.toml ran beside them and
ended after 21 minutes, SIGNOFF PASS. The run meets the 90-minute limit on 8 cores, but it
misses the 30-minute aim and the 180 core-minutes that a 2-core machine allows, which
signoff/pending lists as ci_time. The wall time is set by the thd run at ff (42.6 minutes)
and the fault reruns after it. The fast corner costs about 4 core-minutes per simulated ms,
because its relay loop runs at about 0.8 MHz (doc/corners.rst).

The design review's .ci/run of the commit before (CC6 in doc/design_review.rst), with the
configurations one after the other and cm_taps judged by start-up, took 4190 s of wall time and 278 core-minutes of user time, with 771 s
of fault reruns. Side by side the configurations saved about 20 minutes of wall time, and
the fault on offset_code8 took 408 s in place of 771 s. The CPU time hardly moved, because
the fault's share was small and every other run is unchanged.

What was shortened:

- The cm_taps fault is judged by offset_code8 in place of startup, with the metered copy of
  gavota_ota remade by its build step. In the .ci/run above it was caught at all three
  corners (offsets of -181, -132 and -210 mV at tt, ss and ff) in 13.2 minutes of runs,
  against 25.4 for the start-up reruns in the .ci/run of commit "Run start-up and bandwidth
  at the crossings; the bandwidth post takes a corner's settle".
- The two configurations run side by side (see above).
- The start-up run ends at 2 ms when the output has stayed within 2 mV pp and within 10 mV
  of the input, with vcmp off both rails, from 1 to 2 ms. Any other run goes on to 5.5 ms
  and is judged as before. With the schematic core (signoff sim, one run each) this took
  tt from 7.8 to 3.6 minutes, ss from 5.7 to 2.5 and ff from 19.5 to 8.0, with the same
  start-up times (0.09, 0.72 and 0.03 ms).
- Earlier, the settling at ss (6 to 5 ms), the bandwidth tones (two periods each, the last
  measured), the trim bench's transient (0.4 ms of settling and 8 T0 measured) and the
  start-up run (6.5 to 5.5 ms).

What was measured and not taken:

- A step cap of 20 ns at ff in place of 10 ns (offset bench): 13.3 minutes under load
  against 6.7, with the same figures, so the cap is not what the fast corner pays for.
