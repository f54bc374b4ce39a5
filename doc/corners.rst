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

Mean power from vdd in nW, from the .ci/run of commit bd00584 (offset bench,
power_<leaf>_nw). cal_driver runs from vddh and is printed apart (driver_power_nw). The
offset bench fails unless the leaves add up to the vdd source within 1 %.

.. list-table::
   :header-rows: 1

   * - Leaf
     - ss_0c_350mv
     - tt_27c_400mv
     - ff_70c_450mv
   * - gavota_core
     - 0.060
     - 2.90
     - 87.7
   * - cal_filter
     - 0.180
     - 3.95
     - 33.1
   * - sum_network
     - 0.342
     - 9.61
     - 46.0
   * - dm_chain
     - 0.071
     - 2.89
     - 81.7
   * - cm_extractor
     - 0.731
     - 9.92
     - 36.8
   * - output_stage
     - 0.010
     - 0.169
     - 10.5
   * - OTA power
     - 1.40
     - 29.4
     - 295.8
   * - cal_driver, from vddh, 15 ns edges at the stream pin
     - 12.3
     - 31.7
     - 114.6

Against the buffer before its calibration halves were gated from inp alone (28.7 nW at tt),
gavota_core fell by 1.2 nW with the half-unit calibration devices, cal_filter rose by 0.9 nW
with its small mirrors, and sum_network rose by 1.0 nW while the code-8 offset moved from
-2.3 to +2.9 mV. A higher output puts vcmp lower, which we take to be the cause, but no run
separated the two. cal_driver drives twice as many switch gates and rose
from 28.5 to 31.7 nW at tt.

The output stage takes 0.17 nW at tt, within the 3 nW of the plan's budget for the idle
limit cycle (RV4 in doc/design_review.rst). At tt the summing network and cm_extractor take
65 % of the power. The summing pair conducts more than the unit current because the unit
trips 25 mV below vdd/2 (see doc/failures.rst), and cm_extractor's gates cross through
their switching region at every edge of x_p and x_n, about 460 edges per ms.

On the buffer before the trim change, the meters moved the code-8 offset at ss from +0.63 mV to -1.84 mV (and the offset with the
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

The table below was taken on the buffer before the trim change. The diode node of the
pull-up half (cal_up) was timed after reset, when cal_g goes low and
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

On the present circuit the model_params bench times the averaged current into a_p after
cal_g switches from low to high, with a_p held at vdd/2. The .ci/run of commit bd00584 gave
1856 us at ss, 85.9 us at tt and 15.8 us at ff, and the offset bench gave an output ripple
at code 8 of 0.03, 0.23 and 0.82 mV pp.

The ratio of the diode poles between ss and ff is about 190, which is why the fixed pole is
needed at ff and the diode capacitor cannot simply be made larger (doc/failures.rst).

Follower gain of the static states
----------------------------------

The gain bench holds cal_g low (code 0) and high (code 16), takes the input at vdd/2 and
20 mV either side, and interpolates the outputs at codes 0, 8 and 15. Each point is a
0.6 ms transient from its operating point. It runs in CI at every corner, with the rows
gain_code0 and gain_code15. Figures from the .ci/run of commit bd00584, core extracted.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_0c_350mv
     - tt_27c_400mv
     - ff_70c_450mv
   * - gain at code 0
     - 0.920
     - 0.986
     - 0.977
   * - gain at code 8, interpolated
     - 0.992
     - 0.944
     - 0.972
   * - gain at code 15
     - 1.055
     - 0.907
     - 0.967
   * - follower gain at code 8, stream running (thd bench)
     - 1.032
     - 0.979
     - 0.993

With both calibration halves of one shape, the trim current at code 8 is nearly zero at
every input, so the running gain at code 8 is set by the loop, not by the trim. The
interpolated gain at code 8 is not the running one, we take it because the offset is not linear in
the trim current over 35 mV, and the trim bench's gain_at_code, which interpolates in the
same way, reads low for the same reason. The end codes keep errors of up to 9 % (doc/failures.rst),
listed in signoff/pending.

Margins
-------

The margin of each row is the distance of its worst corner from the limit, as a share of
the limit (for the gain rows, of the 0.05 half band), in the .ci/run of commit bd00584.
Rows under 20 %:

.. list-table::
   :header-rows: 1

   * - Row
     - Worst figure
     - Limit
     - Margin
     - Attempts
   * - trim_span_low
     - 15.04 mV (tt)
     - 15 mV or more
     - 0.3 %
     - 13 % stronger pull-up mirror: 15.19 mV, but 28.3 % step overshoot at ss
       (doc/failures.rst)
   * - power
     - 29.44 nW (tt)
     - 30 nW
     - 1.9 %
     - none in this work; the trim change added 0.7 nW
   * - trim_span_high
     - 15.58 mV (tt)
     - 15 mV or more
     - 3.8 %
     - as trim_span_low
   * - offset_trimmed
     - 19 of 20 seeds
     - 18 of 20
     - 5.6 %
     - none in this work
   * - step_overshoot
     - 18.2 % (ss, falling edge)
     - 20 %
     - 9 %
     - rppd degeneration of MPout and MNout (doc/failures.rst)
   * - trim_step
     - 2.72 mV (tt)
     - 3 mV
     - 9 %
     - as trim_span_low
   * - output_rise_slew
     - 287 V/s (ss)
     - 251 V/s
     - 14 %
     - the degeneration took it from 351 V/s

The aims of 18 mV for both spans and 2.4 mV for the largest step cannot hold together: code
15 lies seven steps from code 8, and 18 mV over seven steps is a mean step of 2.57 mV. The
power aim of 24 nW at tt was not attempted; sum_network and cm_extractor take 66 % of it.
