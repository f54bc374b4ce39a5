Operating point by corner
=========================

The OTA current spreads about 150 times between ss_0c_350mv and ff_70c_450mv, and every
time constant of the loop follows it. These tables show where the current goes and how
fast the loop and the trim averager are at each corner, so that the slow corner can be
checked for bandwidth, the typical corner for power and the fast corner for ripple and run
time.

All figures come from the offset bench (code 8, DC input at vdd/2, stream running, window
of 16 T0 before reset) on the schematic, run outside CI on a copy of gavota_ota with one
zero-volt source in each leaf's vdd. That copy is not part of the product, and the leaves
are the same netlists as in CI. At ss the bench settled for 5 ms, as the CI decks do.

Supply current by leaf
----------------------

Mean current from vdd in nA. cal_driver runs from vddh and is printed apart by the offset
bench (driver_power_nw).

.. list-table::
   :header-rows: 1

   * - Leaf
     - ss_0c_350mv
     - tt_27c_400mv
     - ff_70c_450mv
   * - gavota_core
     - 0.48
     - 10.09
     - 215.9
   * - cal_filter
     - 0.34
     - 7.32
     - 62.1
   * - sum_network
     - 1.07
     - 21.56
     - 76.7
   * - dm_chain
     - 0.24
     - 7.17
     - 192.1
   * - cm_extractor
     - 2.06
     - 24.73
     - 81.8
   * - output_stage
     - 0.06
     - 0.64
     - 23.8
   * - all leaves
     - 4.23
     - 71.49
     - 652.3
   * - OTA power (nW)
     - 1.48
     - 28.60
     - 293.5

At tt the summing network and cm_extractor take 65 % of the current. The summing pair
conducts more than the unit current because the unit trips 25 mV below vdd/2 (see
doc/failures.rst), and cm_extractor's gates cross through their switching region at every
edge of x_p and x_n, about 460 edges per ms.

Loop speed
----------

The vcmp slew is the 75th percentile of dV/dt on the rising and falling ramps of vcmp. The
loop delay is estimated from the relay loop as the vcmp ripple over the sum of the two slew
rates. It is an estimate from the waveform, not a measured edge-to-edge delay.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_0c_350mv
     - tt_27c_400mv
     - ff_70c_450mv
   * - vcmp ripple (mV pp)
     - 35.7
     - 23.2
     - 19.4
   * - vcmp slew up (V/s)
     - 593
     - 14,800
     - 68,900
   * - vcmp slew down (V/s)
     - 2,470
     - 8,290
     - 18,400
   * - x_p edges per ms
     - 27
     - 463
     - 1,641
   * - loop delay estimate (us)
     - 11.7
     - 1.0
     - 0.22

At ss the loop delay estimate is twice the plan's 5 us. The bandwidth row still holds
(bandwidth bench), but the step overshoot at ss comes from this delay. At ff the relay loop
runs at about 0.8 MHz, and that activity sets the CPU time of every ff deck (about 3
core-minutes per simulated ms, doc/cpu_time.rst).

Trim averaging
--------------

The diode node of the pull-up half (cal_up) was timed after reset, when cal_g goes low and
the half's current doubles from its code-8 average. The time to 1/e of the step is the
diode pole at the full half current. At code 8 the pole is about twice as slow, and the
fixed pole of the filter (7.4 MOhm and 0.75 pF, about 5.5 us) follows it on the way to the
mirror gates.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_0c_350mv
     - tt_27c_400mv
     - ff_70c_450mv
   * - cal_up step after reset (mV)
     - 6.3
     - 27.6
     - 32.2
   * - time to 1/e (us)
     - 541
     - 25.6
     - 2.8
   * - output ripple at code 8 (mV pp)
     - 0.06
     - 0.15
     - 0.84

The ratio of the diode poles between ss and ff is about 190, which is why the fixed pole is
needed at ff and the diode capacitor cannot simply be made larger (doc/failures.rst).

Follower gain of the static states
----------------------------------

The gain bench holds cal_g low (code 0) and high (code 16), takes the input at vdd/2 and
20 mV either side, and interpolates the outputs at codes 0, 8 and 15. Each point is a
0.6 ms transient from its operating point. Figures from `make gain-corners` on the
schematic. At ff the operating point at vdd/2 with cal_g high failed, so signoff voided
that run; the ff gains below come from the four outer points of the same run, which
finished, and the ff offset at cal_g high is not given.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_0c_350mv
     - tt_27c_400mv
     - ff_70c_450mv
   * - gain at code 0
     - 1.014
     - 1.147
     - 1.36
   * - gain at code 8
     - 0.998
     - 0.973
     - 1.14
   * - gain at code 15
     - 0.983
     - 0.821
     - 0.947
   * - offset with cal_g low (mV)
     - 12.2
     - 18.0
     - 20.5
   * - offset with cal_g high (mV)
     - -12.8
     - -20.7
     - not given

With the stream running at code 8 the thd bench gives gains of 0.991, 0.974 and 0.964 at
ss, tt and ff (CI run of doc/cpu_time.rst), so the static interpolation at code 8 does not
predict the running gain at ff. The gain at the end codes is still outside 0.95 to 1.05 at
tt and ff, which signoff/pending lists as calinv_gain.
