CPU time of the benches
=======================

Every bench is one ngspice run on one core, with the time step capped at 50 ns, and at
10 ns at ff_70c_450mv (doc/failures.rst). The buffer's rows run with gavota_core extracted
from its layout and the other six leaves from their schematics. The table gives the
minutes of each run in the .ci/run on a clean clone of commit bd00584, on an 8-core machine
with an empty HOME, measured from the first to the last file of each run's folder. make
check starts both configurations side by side, so for most of the run nine or more runs
shared the eight cores, and the model's seed record (Icarus, one process) ran beside its
last ten minutes. The runs read longer than their CPU time.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt_27c_400mv
     - ss_0c_350mv
     - ff_70c_450mv
     - Simulated time
   * - thd (40 mV)
     - 18.3
     - 16.9
     - 37.1
     - 10.6 ms (15 ms at ss)
   * - offset, with the leaf meters
     - 9.8
     - 13.5
     - 14.8
     - 2.3 ms (6.7 ms at ss)
   * - step, both edges
     - 22.0
     - 24.2
     - 33.5
     - 5.8 ms (10.2 ms at ss)
   * - bandwidth
     - 14.8
     - 16.5
     - 25.0
     - 4.35 ms (8.75 ms at ss)
   * - startup
     - 19.9
     - 20.0
     - 25.9
     - 2 ms once started, else 5.5 ms
   * - gain (six static points)
     - 5.2
     - 4.4
     - 6.2
     - six runs of 0.6 ms
   * - thd (60 mV, stretch row)
     - 37.9
     - not run
     - not run
     - 10.6 ms
   * - trimsweep
     - 27.1
     - not run
     - not run
     - 9.5 ms
   * - trim, 20 seeds
     - 31.6 in all, 1.4 to 1.7 each
     - not run
     - not run
     - six static runs of 0.1 ms and 0.66 ms with the stream
   * - model_params
     - 3.7
     - 3.2
     - 3.8
     - DC sweeps and short block transients
   * - model (block runs, model, transistor follower)
     - 19.5
     - not run
     - not run
     - 10.6 ms for the follower
   * - modulator (Icarus)
     - under 0.1
     - no corner
     - no corner
     - 
   * - flow (OpenROAD, OpenSTA, Icarus)
     - 0.7
     - no corner
     - no corner
     - 
   * - cm_taps fault (offset_code8), three corners
     - 8.6 in all
     - 
     - 
     - 2.3 ms (6.7 ms at ss)
   * - weak_output fault (output_fall_slew), three corners
     - 9.8 in all
     - 
     - 
     - as model_params
   * - ddpm_bits fault (modulator_bench)
     - under 0.1
     - no corner
     - no corner
     - 
   * - gavota_core: thd_extracted
     - 18.1
     - not run
     - not run
     - 10.6 ms

The DRC, LVS and extraction of gavota_core and its core_dummy fault take well under a
minute.

The whole .ci/run took 2958 s (49.3 minutes) of wall time. GNU time over ``bash .ci/run``
gave 17,329 s of user time and 343 s of system time, about 295 core-minutes.
signoff/gavota_core.toml ended after 17 minutes, SIGNOFF PASS, and signoff/gavota.toml after
48 minutes, SIGNOFF OPEN on the two gain rows of signoff/pending, with its three faults
caught in 587 s. This meets the 120-minute limit of a CI run on 8 cores, but it misses the
150 core-minutes that a 2-core machine needs and the 30-minute aim, which signoff/pending
lists as ci_time. The gain bench added about 16 run-minutes. The fast corner costs the
most: its relay loop toggles at about 0.85 MHz, and device evaluation takes 86 % of each ff
analysis (see below).

The .ci/run of commit 992cfdf, before the trim change and without the gain bench, took
2485 s of wall time and 244 core-minutes (14,371 s of user time and 282 s of system time),
as recorded with its review.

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
