CPU time of the benches
=======================

Every bench is one ngspice run on one core, with the time step capped at 50 ns, and at
10 ns at ff_70c_450mv (doc/failures.rst). The buffer's rows run with gavota_core extracted
from its layout and the other six leaves from their schematics. The table gives the
minutes of each run in the .ci/run on a clean clone of commit "List step_overshoot as
missed with the extracted core", on an 8-core machine, measured from the run's first file
to its last. signoff kept all eight cores busy for most of the run, so each figure is close
to the core-minutes of that run.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt_27c_400mv
     - ss_0c_350mv
     - ff_70c_450mv
     - Simulated time
   * - thd (40 mV)
     - 19.5
     - 19.3
     - 46.0
     - 10.6 ms (15 ms at ss)
   * - offset
     - 3.1
     - 6.9
     - 7.5
     - 2.3 ms (6.7 ms at ss)
   * - step, both edges
     - 8.8
     - 11.3
     - 23.8
     - 5.8 ms (10.2 ms at ss)
   * - bandwidth
     - 7.5
     - 10.0
     - 16.0
     - 4.35 ms (8.75 ms at ss)
   * - startup
     - 3.1
     - 2.3
     - 7.7
     - 2 ms once started, else 5.5 ms
   * - thd (60 mV, stretch row)
     - 20.8
     - not run
     - not run
     - 10.6 ms
   * - trimsweep
     - 13.8
     - not run
     - not run
     - 9.5 ms
   * - trim, 20 seeds
     - 41.8 in all, 1.7 to 2.5 each
     - not run
     - not run
     - six static runs of 0.1 ms and 0.66 ms with the stream
   * - cm_taps fault (startup)
     - 6.9
     - 6.7
     - 13.3
     - 5.5 ms
   * - gavota_core: thd_extracted
     - 16.6
     - not run
     - not run
     - 10.6 ms


The gain bench is not in the table, because no row reads it and signoff leaves it out. The
DRC, LVS and extraction of gavota_core and its core_dummy fault take well under a minute.

The whole .ci/run took 4576 s (76 minutes) of wall time and about 313 core-minutes,
the sum of the table. It meets the 90-minute limit of the CI run, but it misses both the
30-minute aim and the 180 core-minutes that a 2-core machine allows, which is listed in
signoff/pending. The fast corner costs about 4 core-minutes per simulated ms, because its
relay loop runs at about 0.8 MHz (doc/corners.rst), and the THD run at ff alone takes
46 minutes.

The extracted core made every run slower than with the schematic core, by about 25 % at tt
(thd 15.4 to 19.5 minutes, trimsweep 11.6 to 13.8) and ff (thd 36.4 to 46.0), against the
previous .ci/run.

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
