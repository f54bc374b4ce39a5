Operating point by corner
=========================

The OTA current spreads about 150 times between ss_0c_350mv and ff_70c_450mv, and every
time constant of the loop follows it. These tables show where the current goes and how
fast the loop and the trim averager are at each corner, so that the slow corner can be
checked for bandwidth, the typical corner for power and the fast corner for ripple and run
time.

The power by leaf comes from the offset bench in CI (code 8, DC input at vdd/2, stream
running, window of 16 T0 before reset), with gavota_core extracted. The offset bench alone
includes a copy of gavota_ota that mk/metered.mk writes with a zero-volt source in each
leaf's vdd; the other benches keep the plain level. The loop speed and trim averaging
tables come from an earlier run of the same bench on the schematic, outside CI, on a
metered copy of gavota_ota made by hand. At ss the bench settles for 5 ms, as the CI decks
do.

Power by leaf
-------------

Mean power from vdd in nW, from the .ci/run of commit "Record the review rows CC1 to CC6 and
RM1 to RM5, thd_extracted on the layout, and make sim from a fresh clone; drop the
output_power pending row" (offset bench, power_<leaf>_nw). cal_driver runs from vddh and is
printed apart (driver_power_nw). The offset bench fails unless the leaves add up to the vdd
source within 1 %.

.. list-table::
   :header-rows: 1

   * - Leaf
     - ss_0c_350mv
     - tt_27c_400mv
     - ff_70c_450mv
   * - gavota_core
     - 0.161
     - 4.13
     - 97.2
   * - cal_filter
     - 0.166
     - 3.03
     - 28.1
   * - sum_network
     - 0.326
     - 8.64
     - 34.6
   * - dm_chain
     - 0.086
     - 2.82
     - 86.3
   * - cm_extractor
     - 0.741
     - 9.92
     - 36.7
   * - output_stage
     - 0.024
     - 0.181
     - 10.8
   * - OTA power
     - 1.50
     - 28.7
     - 293.7
   * - cal_driver, from vddh
     - 8.77
     - 28.5
     - 110.7

The output stage takes 0.18 nW at tt, within the 3 nW of the plan's budget for the idle
limit cycle (RV4 in doc/design_review.rst). At tt the summing network and cm_extractor take
65 % of the power. The summing pair conducts more than the unit current because the unit
trips 25 mV below vdd/2 (see doc/failures.rst), and cm_extractor's gates cross through
their switching region at every edge of x_p and x_n, about 460 edges per ms.

The meters moved the code-8 offset at ss from +0.63 mV to -1.84 mV (and the offset with the
clock stopped from 9.4 to 8.1 mV); tt and ff moved by less than 0.03 mV. At ss the plain
deck's operating point converges by gmin stepping, and the metered deck's fails and
ngspice falls back to its transient operating point (checked with both decks cut to 2 us,
and signoff notes it in the .ci/run), so the two runs start from different states. Their
offsets over successive 0.5 ms windows, from the two signoff sim runs of the offset bench
at ss with the core extracted:

.. list-table::
   :header-rows: 1

   * - Window from (ms)
     - 0.5
     - 1.5
     - 2.5
     - 3.5
     - 4.0
     - 4.5
     - 5.0 (measured)
   * - plain deck (mV)
     - +11.74
     - +11.34
     - +5.18
     - +1.19
     - +0.81
     - +0.68
     - +0.63
   * - metered deck (mV)
     - +7.15
     - +1.69
     - -0.98
     - -1.44
     - -1.64
     - -1.81
     - -1.84

Both level off about 2.5 mV apart, each still creeping down by less than 0.2 mV per
0.5 ms at the end, with the output ripple under 0.07 mV pp. The two runs seem to settle
to different rest points, so at ss the offset at code 8 depends on where the run started
by at least 2.5 mV. The output holds while both comparators agree, which allows such a
band; whether it is the band of the code-8 offset return of CC2 was not examined. The row
offset_code8 (10 mV) holds either way.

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
