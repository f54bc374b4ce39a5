CPU time of the benches
=======================

Every bench is one ngspice run on one core, with the time step capped at 50 ns, and at
10 ns at ff_70c_450mv (doc/failures.rst). The buffer's rows run with gavota_core extracted
from its layout and the other six leaves from their schematics. The table gives the
minutes of each run in the .ci/run on a clean clone of commit 5b19458 ("Add the real-number
model with its parameter bench, the modulator's testbenches and OpenROAD flow, and the
weak_output and ddpm_bits faults; run thd and bandwidth at the crossings"), on an 8-core
machine with an empty HOME, measured from the start of each run (its first command file) to
its last file. make check starts both configurations side by side, so for most of the run
nine or more runs shared the eight cores, and for its last 20 minutes the model's THD and
seed records (Icarus, one process) ran beside it. The runs read longer than their CPU time,
by about a fifth to a quarter against the .ci/run of commit f165f48 for the same decks.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt_27c_400mv
     - ss_0c_350mv
     - ff_70c_450mv
     - Simulated time
   * - thd (40 mV)
     - 23.5
     - 23.1
     - 50.0
     - 10.6 ms (15 ms at ss)
   * - offset, with the leaf meters
     - 4.1
     - 9.2
     - 11.0
     - 2.3 ms (6.7 ms at ss)
   * - step, both edges
     - 11.1
     - 13.4
     - 26.0
     - 5.8 ms (10.2 ms at ss)
   * - bandwidth
     - 10.5
     - 13.7
     - 20.2
     - 4.35 ms (8.75 ms at ss)
   * - startup
     - 3.7
     - 2.6
     - 8.0
     - 2 ms once started, else 5.5 ms
   * - thd (60 mV, stretch row)
     - 20.4
     - not run
     - not run
     - 10.6 ms
   * - trimsweep
     - 14.2
     - not run
     - not run
     - 9.5 ms
   * - trim, 20 seeds
     - 41.2 in all, 1.8 to 2.3 each
     - not run
     - not run
     - six static runs of 0.1 ms and 0.66 ms with the stream
   * - model_params
     - 4.6
     - 5.9
     - 4.6
     - DC sweeps and short block transients
   * - model (block runs, model, transistor follower)
     - 25.2
     - not run
     - not run
     - 10.6 ms for the follower
   * - modulator (Icarus)
     - under 0.1
     - no corner
     - no corner
     -
   * - flow (OpenROAD, OpenSTA, Icarus)
     - 1.0
     - no corner
     - no corner
     -
   * - cm_taps fault (offset_code8)
     - 1.9
     - 8.7
     - 6.1
     - 2.3 ms (6.7 ms at ss)
   * - weak_output fault (output_fall_slew)
     - 4.9
     - 6.3
     - 5.2
     - as model_params
   * - ddpm_bits fault (modulator_bench)
     - under 0.1
     - no corner
     - no corner
     -
   * - gavota_core: thd_extracted
     - 23.6
     - not run
     - not run
     - 10.6 ms

The gain bench is not in the table, because no row reads it and signoff leaves it out. The
DRC, LVS and extraction of gavota_core and its core_dummy fault take well under a minute.

The whole .ci/run took 3803 s (63.4 minutes) of wall time. GNU time over ``bash .ci/run``
gave 22,480 s of user time and 369 s of system time, about 381 core-minutes. The spec runs
of signoff/gavota.toml took 3119 s and its three faults 606 s after them. signoff/gavota_core.toml
ran beside them and ended after 24 minutes, SIGNOFF PASS. The run meets the 90-minute limit
on 8 cores, but it misses the 30-minute aim and the 180 core-minutes that a 2-core machine
allows, which signoff/pending lists as ci_time. The wall time is set by the thd run at ff
(50 minutes here) and the fault reruns after it. The model, its parameter bench, the
modulator, the flow and the two new faults added about 58 minutes of runs to the table. The
fast corner costs about 4 core-minutes per simulated ms, because its relay loop runs at about
0.8 MHz (doc/corners.rst).

The .ci/run of commit f165f48, before the model, took 2978 s of wall time and 277
core-minutes (16,360 s of user time and 273 s of system time), with the same decks for the
transistor rows.

What was shortened:

- The cm_taps fault is judged by offset_code8 in place of startup, with the metered copy of
  gavota_ota remade by its build step. In the .ci/run of commit f165f48 it was caught at all three
  corners (offsets of -181, -132 and -210 mV at tt, ss and ff) in 13.2 minutes of runs,
  against 25.4 for the start-up reruns in the .ci/run of commit "Run start-up and bandwidth
  at the crossings; the bandwidth post takes a corner's settle".
- The two configurations run side by side (see above).
- The model bench's transistor follower runs at tt_27c_400mv alone, the corner of
  model_agreement, and the weak_output fault is judged on the short model_params bench.
- The start-up run ends at 2 ms when the output has stayed within 2 mV pp and within 10 mV
  of the input, with vcmp off both rails, from 1 to 2 ms. Any other run goes on to 5.5 ms
  and is judged as before. With the schematic core (signoff sim, one run each) this took
  tt from 7.8 to 3.6 minutes, ss from 5.7 to 2.5 and ff from 19.5 to 8.0, with the same
  start-up times (0.09, 0.72 and 0.03 ms).
- Earlier, the settling at ss (6 to 5 ms), the bandwidth tones (two periods each, the last
  measured), the trim bench's transient (0.4 ms of settling and 8 T0 measured) and the
  start-up run (6.5 to 5.5 ms).

What was measured and not taken:

- The fast corner's solver settings, on the offset bench at ff with the previous circuit,
  one hand run of its deck each with ngspice's rusage (CPU time moved by up to 70 % with the
  machine's load, so Newton iterations are compared). The unchanged deck took 305,779 time
  points and 1.035 million iterations, 86 % of the analysis in device evaluation of about
  90 PSP transistors; 72 % of the accepted steps sit at the 10 ns cap. x_p, x_n and the pump
  gates toggle at 0.845 MHz with or without the clock, and each stream edge pulls the step
  down to 0.3 ps for about 40 points (about 10 % of the points). A 20 ns cap saved 6 % of
  the iterations and moved the ripple by 0.11 mV; 15 ns saved 7 % and moved the step
  overshoot at ff from 8.81 to 3.35 % (the rising edge depends on where the relay cycle is
  when the step arrives); gear cost 19 % more; reltol 2e-3 saved 15 % and moved the driver
  power by 4.4 %; abstol 1e-11 saved 4 % with every figure in place; slower clock edges
  and 1 ns bridge delays saved nothing. None reaches 150 core-minutes, which needs fewer
  iterations per point or a quieter relay loop at ff.
- A shorter hold after reset at ff (0.8 in place of 1.2 ms) gave offset_stopped_mv within
  0.011 mV on that run and would cut about 17 % off the ff offset run and its cm_taps rerun.
  It was not taken, because it was not run on the present circuit.
- A step cap of 20 ns at ff in place of 10 ns (offset bench): 13.3 minutes under load
  against 6.7, with the same figures, so the cap is not what the fast corner pays for.
