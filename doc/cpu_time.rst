CPU time of the benches
=======================

Every bench is one ngspice run on one core, with the time step capped at 50 ns, and at
10 ns at ff_70c_450mv (doc/failures.rst). The buffer's rows run with gavota_core extracted
from its layout and the other six leaves from their schematics. The table gives the
minutes of each run in the .ci/run on a clean clone of commit "Run start-up and bandwidth
at the crossings; the bandwidth post takes a corner's settle", on an 8-core machine,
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
     - 15.2
     - 15.3
     - 35.8
     - 10.6 ms (15 ms at ss)
   * - offset
     - 2.5
     - 5.9
     - 6.7
     - 2.3 ms (6.7 ms at ss)
   * - step, both edges
     - 8.1
     - 9.9
     - 19.4
     - 5.8 ms (10.2 ms at ss)
   * - bandwidth
     - 6.6
     - 8.8
     - 14.4
     - 4.35 ms (8.75 ms at ss)
   * - startup
     - 2.7
     - 2.0
     - 6.5
     - 2 ms once started, else 5.5 ms
   * - thd (60 mV, stretch row)
     - 16.1
     - not run
     - not run
     - 10.6 ms
   * - trimsweep
     - 11.4
     - not run
     - not run
     - 9.5 ms
   * - trim, 20 seeds
     - 27.6 in all, 1.3 to 1.6 each
     - not run
     - not run
     - six static runs of 0.1 ms and 0.66 ms with the stream
   * - cm_taps fault (startup)
     - 6.1
     - 5.9
     - 13.4
     - 5.5 ms
   * - gavota_core: thd_extracted
     - 17.8
     - not run
     - not run
     - 10.6 ms


The gain bench is not in the table, because no row reads it and signoff leaves it out. The
DRC, LVS and extraction of gavota_core and its core_dummy fault take well under a minute.

The whole .ci/run took 4040 s (67 minutes) of wall time and about 258 core-minutes,
the sum of the table. It meets the 90-minute limit of the CI run, but it misses both the
30-minute aim and the 180 core-minutes that a 2-core machine allows, which is listed in
signoff/pending. The fast corner costs about 3.4 core-minutes per simulated ms, because its
relay loop runs at about 0.8 MHz (doc/corners.rst), and the THD run at ff alone takes
36 minutes.

The redrawn core carries less wiring than the first layout (52.0 against 58.9 fF), and the
runs were about 20 % shorter than in the previous .ci/run (313 core-minutes, thd at ff 46.0
minutes, trim 41.8). That run was itself about 25 % slower than the one before it with the
schematic core. We did not run the two views apart on one machine load, so the share of
the layout in the change is not known.

What was shortened:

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
- The cm_taps fault judged by offset_code8 instead of startup: caught at all three corners
  (offset 179, 111 and 210 mV at tt, ss and ff) in 2.1, 7.4 and 5.2 minutes, a little over half
  the cost of the start-up runs. The fault stays on startup, because it is the case that
  shows the start-up bench failing a buffer that never starts.
