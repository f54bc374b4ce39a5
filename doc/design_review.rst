Design review
=============

The plan was reviewed before design work, and a second review of the plan added three
cases (R1 to R3). The table keeps each finding with its failing case, severity, fix and the
run that covers it. Runs named here are benches of signoff/gavota.toml on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - At tt the loop follows the DDPM stream slot by slot, with a 9 to 17 mV triangle at
       the output, extra power and a broken step_settle.
     - serious
     - The stream is averaged before the comparator. The averaging sits on diode nodes
       that drive only gates (see R1), not on a_p.
     - offset bench prints ripple_pp_mv at every corner.
   * - DR2
     - The trim is averaged through a sign, so for every code but 8 the offset lands at an
       edge of the 40 mV zone and trim_step reads about 13 mV.
     - serious
     - Same filter. The comparator sees a trim current that moves by its ripple only.
     - trimsweep bench at tt (trim_span_low, trim_span_high, trim_step).
   * - DR3
     - A calibration inverter driven from in alone weights in against vcmp and sets the
       follower gain near 1.3.
     - serious
     - Each half has one unit device on inp and one on vcmp.
     - thd bench gain at every corner (follow rows). At tt the thd bench at code 0 gave a
       gain of 1.167 (THD 0.96 %) and at code 15 a gain of 0.863 (THD 1.31 %), from
       `signoff sim` with code=0,15 on the schematic. The fix does not hold at the end
       codes yet (doc/failures.rst).
   * - DR4
     - A stopped clock leaves the stream in its last slot, so offset_stopped_mv lands in
       either static state.
     - serious
     - rst_n clears the output register asynchronously. Stopping means rst_n asserted,
       then the clock halted.
     - offset bench refuses offset_stopped_mv unless cal_g is low after reset.
   * - DR5
     - Swapping the gates of MPcmp and MNcmp does not reverse the CM loop, so the planned
       fault passes start-up.
     - serious
     - The fault cm_taps feeds cm_extractor from the inverted taps of dm_chain.
     - [[fault]] cm_taps with fails = "spec:startup".
   * - DR6
     - Output slew times loop delay of 3 mV was taken as the idle ripple, against the
       2 mV of step_settle.
     - serious
     - The output holds in (1, 1) and (0, 0), so idle ripple comes from branch delay
       mismatch, budgeted at 0.5 mV.
     - step bench at every corner (step_settle), ripple_pp_mv in the offset bench.
   * - DR7
     - The trim span had no margin against the 3 mV step and the 15 mV distance.
     - minor
     - Span of 38 to 44 mV, cal_g edges under 20 ns, no series resistor in cal_driver.
     - trimsweep bench at tt.
   * - DR8
     - 12 nA into 44 pF gives a combined tracking rate below the 251 V/s of 40 mV at
       1 kHz.
     - minor
     - 600 V/s for each of the output and vcmp at ss_0c_350mv.
     - bandwidth bench at every corner.
   * - DR9
     - vcmp ripple is about 10 mV against a 4 mV line.
     - minor
     - Budget of 20 mV peak to peak, seen at half weight in common mode.
     - offset bench prints vcmp_ripple_pp_mv.
   * - DR10
     - At 4 core-minutes a THD run the CI budget is nearly spent.
     - minor
     - One THD deck is timed first and a table of core-minutes is kept.
     - doc/cpu_time.rst.
   * - R1
     - The trim filter on a_p gives the comparator memory: a_p follows the error plus its
       integral over tau, and the step at ss_0c_350mv overshoots by about 65 %.
     - serious
     - Held for the plan. The capacitor left a_p. The trim current is averaged on the gate
       nodes of two mirrors whose drains feed a_p (doc/failures.rst).
     - step bench at every corner (step_overshoot).
   * - R2
     - At ff_70c_450mv the CM loop toggles every few ns and one 100 Hz period needs
       millions of steps, which the CI budget cannot hold.
     - serious
     - Held. The output stage and the pumps got rppd degeneration, which limits their
       current at ff. The ff runs are timed in doc/cpu_time.rst.
     - thd bench at ff_70c_450mv, timed.
   * - R3
     - The start-up bench passes a buffer that never starts, because its output stays near
       0 V, which is its own final value.
     - serious
     - Held. Every node starts at 0 V (uic), and startup_ms counts only when the final
       output lies within 10 mV of the input and vcmp is 20 mV or more off both rails.
       Otherwise it reports the whole run as not settled.
     - startup bench at every corner, and the cm_taps fault.
