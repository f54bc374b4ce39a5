Design review
=============

The plan was reviewed before design work, and a second review of the plan added three
cases (R1 to R3). The first circuit was then reviewed as netlists and waveforms (CR1 to
CR9), and the plan revised after it was reviewed again (RV1 to RV4). The closed corners and
the drawn core were reviewed last (CC1 to CC6), with the plan of the model, the modulator
and the datasheet (RM1 to RM5). The tables keep each finding with its failing case,
severity, fix and the run that covers it. Runs named in the first two tables are benches of
signoff/gavota.toml on the schematic; since the core was drawn, they run with it extracted.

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
     - [[fault]] cm_taps, judged by offset_code8 since CC6 (it fails start-up too).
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

Review of the first circuit and of the revised plan
---------------------------------------------------

Figures in the fix column come from single bench runs on the schematic (doc/failures.rst
names the variants); the runs in the last column give the current figures in CI.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 34 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - CR1
     - At ff the diode averager passes the slot rate: output ripple 10.6 mV pp, step
       settle error 5.3 mV.
     - serious
     - A fixed rppd and cap_cmim pole (7.4 MOhm, 0.75 pF) between each diode and its
       mirror gates. Ripple at ff, code 8: 1.19 mV pp.
     - offset bench (ripple_pp_mv) and step bench at every corner.
   * - CR2
     - At ss the bandwidth is 623 Hz, set by the rising edges of out and vcmp.
     - serious
     - MPout 1/0.5 and MPcmp 0.25/1 (MNout as before). Bandwidth at ss 1718 Hz on a
       variant with these drivers; stronger drivers put the step overshoot near 20 %.
     - bandwidth bench at every corner; power row at tt.
   * - CR3
     - The gain is 1.167 at code 0 and 0.863 at code 15 at tt.
     - serious
     - Open. The halves are balanced (CR5), which centres the trim, but the gain at the
       end codes is not addressed. See doc/failures.rst.
     - gain bench at every corner (gain_code0, gain_code15), trim bench (gain_at_code),
       make thd-codes at tt.
   * - CR4
     - The unit trips 25 mV below vdd/2 at tt.
     - serious
     - Open. Units that trip at vdd/2 at tt moved the ff trip point 47 mV above vdd/2
       and put vcmp at the rail (doc/failures.rst).
     - power row at tt in CI; ``make input-range`` (doc/input_range.rst).
   * - CR5
     - The trim curve bows: code 8 sits 2.7 mV from the interpolation, and span_high
       misses by 0.2 mV.
     - serious
     - Mirror ratios 3/5 and 3/4 balance the halves. Trimsweep at tt: 19.35, 15.59 and
       2.61 mV on a variant.
     - trimsweep and trim benches at tt.
   * - CR6
     - cal_g edges kick in by 1.5 mV pp at tt and 2.6 mV pp at ff.
     - minor
     - Half-size dummy switches on cal_gb: 0.84 mV pp at tt and 2.2 mV pp at ff, still
       above the 0.5 mV line.
     - offset bench prints in_ripple_pp_mv at every corner.
   * - CR7
     - The step bench tests a rising edge only.
     - minor
     - A rising and then a falling step in one deck, judged on the worse edge.
     - step bench at every corner.
   * - CR8
     - Every ff run stops with timestep too small.
     - serious
     - A 10 ns step cap at ff; caps of 30 ns and more stopped, whatever the options
       (doc/failures.rst).
     - every bench at ff_70c_450mv.
   * - CR9
     - CI took 2150 s with no ff value.
     - minor
     - Shorter settling at ss, shorter tone, trim, trimsweep and start-up runs.
     - doc/cpu_time.rst, with the wall time of the whole .ci/run.
   * - RV1
     - A constant calibration current is no offset trim: the trim fades across the
       swing.
     - serious
     - The calibration halves keep their inp and vcmp devices, so the trim current
       follows both inputs. The ratio law did not hold in simulation, and the end-code
       gain stays open with CR3.
     - gain bench at every corner.
   * - RV2
     - Codes 1 and 15 repeat every 32 us and need a longer average than code 8.
     - serious
     - The fixed pole of CR1. Only code 8 is run in CI.
     - offset bench at code 8 at every corner in CI; trimsweep at tt in CI runs codes 1
       and 15. Codes 1 and 15 are not run at ff.
   * - RV3
     - A diode averager's time constant spans too far for one fixed window.
     - serious
     - Diode pole plus fixed pole, with the two capacitors together at 1.35 pF, so the
       slow corner settles as before (start-up at ss 0.59 ms on the built averager).
     - start-up and offset benches at ss.
   * - RV4
     - a_p carries the mirror drains and a_n none, so the branch delays differ.
     - minor
     - Six matching drains on a_n, held off, in cal_filter. The output stage's own power
       is printed by the offset bench through the metered gavota_ota of CC5.
     - offset bench at every corner (power_output_stage_nw).

Review of the closed corners and the drawn core, and of the model plan
----------------------------------------------------------------------

CC1 to CC6 were found on the landed buffer with the core extracted, from its whole .ci/run
on a clean clone and from a fresh clone. RM1 to RM5 were found by working the plan of the
model, the modulator's bench and flow and the datasheet through cases, before they were
built. The last column names the run of the built parts that covers each.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 34 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - CC1
     - thd_extracted stays pending, because signoff/gavota_core.toml listed the six other
       leaves as cells without a layout, and signoff holds a row to the schematic while
       any listed cell of its bench has none.
     - serious
     - signoff/gavota_core.toml lists gavota_core alone and takes the other leaves'
       netlists through [spice] include.
     - signoff run of signoff/gavota_core.toml in CI, with no pending row.
   * - CC2
     - The 19.2 % step overshoot at tt is the return of the code-8 offset (-2.3 mV) over
       about 60 us after the output reaches the input, not ringing; 30.7 % at the crossing
       tt_27c_400mv_bcs.
     - moderate
     - Not mended yet: a code-8 offset near zero, or a trim current that does not follow
       the input level, comes after the specification is built.
     - step bench at every corner with both edges; crossing record (doc/crossings.rst).
   * - CC3
     - ``make sim`` on a fresh clone stopped without the core's GDS, and ran the thd bench
       at 60 mV as well.
     - serious
     - ``make sim`` builds the layout first and runs the follower at 40 mV alone.
     - ``make sim`` on a fresh clone with a Python that lacks the packages.
   * - CC4
     - One editable install of gavota served every checkout on the machine, so a clean
       clone's post scripts could measure with another commit's package.
     - moderate
     - signoff starts the post scripts and the trim bench as ``python3 -m benches.NAME`` in
       the project's root, where Python finds the checkout's package first; make no
       longer installs gavota.
     - tests/test_checkout_package.py, with a decoy gavota first on PYTHONPATH.
   * - CC5
     - The output stage's own power and the leaf table came from a copy of gavota_ota
       outside CI.
     - minor
     - The offset bench alone includes a copy of gavota_ota, written by mk/metered.mk, with
       a zero-volt source in each leaf's vdd, and prints each leaf's power.
     - offset bench at every corner in CI (power_<leaf>_nw).
   * - CC6
     - 278 core-minutes and 70 minutes on 8 cores; a 2-core machine would not land.
     - moderate
     - The two configurations run side by side; cm_taps is judged by offset_code8 in place
       of start-up. The model's transistor run will run at tt only (RM2).
     - doc/cpu_time.rst with the measured wall time of the .ci/run; ci_time stays pending
       while the whole of CI takes more than 180 core-minutes.
   * - RM1
     - A self-checking modulator bench that reports mismatches through an error or a
       non-zero exit makes signoff take the run as failed, and a crash is no catch, so the
       ddpm_bits fault would not count.
     - serious
     - The bench prints failures, codes_checked and unknown_outputs as counts, describes
       each mismatch in words, and exits non-zero only when Icarus did not compile or run.
     - modulator bench in CI. In the .ci/run of commit 5b19458 the ddpm_bits fault was
       caught as a count (36 failures) with the bench exiting normally.
   * - RM2
     - A bench runs only at the corners of the rows that read it, so model parameters read
       by a row at one corner have no CI run at the others.
     - serious
     - A short parameter bench with project rows at all three corners; slews as dV/dt over
       a fixed window; the model's make targets use the parameters that a named CI run
       printed.
     - model_params bench at every corner in CI, with project rows on its four slews. The
       weak_output fault has build = "make netlists" and was caught by output_fall_slew at
       ss_0c_350mv in the .ci/run of commit 5b19458 (88.5 V/s against 251 V/s; 567 and
       1276 V/s at tt and ff).
   * - RM3
     - The flow's stock power report is vectorless at the slow and fast corners, neither
       code 8 nor 1.2 V.
     - serious
     - One OpenSTA step after the flow with the typical 1.2 V Liberty and code-8 activity.
     - flow bench in CI (modulator_power_nw, from a VCD of the routed netlist at code 8);
       the datasheet's modulator power line names its Liberty and activity.
   * - RM4
     - input_kick, unit_trip, input_range_edges and ci_time would have to vanish for the
       next part of the work to close.
     - serious
     - They stay in signoff/pending with their current figures until their parts are
       mended.
     - signoff/pending.
   * - RM5
     - Ammeters in every deck can stop the long ff runs.
     - serious
     - The metering sits in the copy of gavota_ota that only the offset bench includes
       (CC5). The offset bench with the meters finished at ff_70c_450mv with the core
       extracted (signoff sim, and the .ci/run).
     - offset bench at ff_70c_450mv in CI.

Review of the built specification and of the changed trim
---------------------------------------------------------

BR1 to BR10 were found on the buffer with the whole specification built, from its clean-clone
.ci/run, own decks on its netlists, and a fresh clone read as an integrator would. TR1 to TR6
were found by working the changed trim plan (every calibration device on inp, a pMOS and an
nMOS component in each half) through cases before it was built, with DC sweeps of one unit
and a screen of the node equation. The last column names a run that CI or a recorded make
target makes.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 34 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - BR1
     - The trim offset follows the input level: static gain 1.15 at code 0 and 0.80 at
       code 16 at tt, because the vcmp pMOS dominates the pull-up half and the inp nMOS
       the pull-down half.
     - serious
     - Every calibration device on inp, each half with a pMOS and an nMOS component of one
       shape (doc/failures.rst, "Trim offset moved with the input level"). The end-code
       gains still miss 0.95 at tt (code 15) and ss (code 0).
     - gain bench at every corner in CI (rows gain_code0 and gain_code15, pending); trim
       bench prints gain_at_code and gain_near_one for each seed.
   * - BR2
     - The 19.2 % step overshoot at tt is two level-dependent halves settling apart.
     - serious
     - One shape for both halves removes the level dependence at code 8; what remained
       was slew times loop delay, cut by rppd degeneration of MPout and MNout: 9.9 %
       at tt, 18.2 % at ss and 13.1 % at ff in the .ci/run of commit bd00584.
     - step bench at every corner in CI.
   * - BR3
     - The trim path (cal_driver and ddpm_mod) draws about twelve times the OTA.
     - serious
     - Not in this work: the static trim mode and a cheaper modulator come next.
     - offset bench (driver_power_nw) and flow bench (modulator_power_nw) in CI.
   * - BR4
     - The thd bench and the model bench's transistor follower gave 0.534 % and 0.658 %
       at one condition.
     - serious
     - The model's deck now reads as the thd deck, element for element, with the same
       .param and .tran lines. Element order or a numeric .tran moved one period's THD by
       up to 0.13 pp, because the relay loop takes another path (doc/model.rst). Both gave
       0.756171 % in the .ci/run of commit bd00584.
     - model bench in CI (transistor_thd_pct against thd_pct of the thd bench at tt);
       tests/test_model_bench.py.
   * - BR5
     - The model misses the averaging lag at ss and the kit's width and length draws.
     - serious
     - Not in this work.
     - model bench at tt in CI.
   * - BR6
     - A declaration initialiser passes the reset test.
     - moderate
     - Not in this work.
     - modulator bench in CI.
   * - BR7
     - The datasheet reads as a results note.
     - serious
     - Partly: the datasheet opens with the power by supply, and the README table has a
       margin column. The integrator's sections come with the drawn buffer.
     - doc/datasheet.rst from the .ci/run it names.
   * - BR8
     - ``make sim`` ran silent for 32 minutes and reported a row it did not run.
     - moderate
     - A progress line each minute, a summary of the two rows it ran with each cell's
       netlist source, and the THD and gain on the plot.
     - ``make sim``; tests/test_run_folder.py.
   * - BR9
     - Review cells named a gain bench that CI never ran, and RV2 had no cover.
     - moderate
     - The gain bench runs in CI with rows, and this table names the runs.
     - this table against signoff/gavota.toml.
   * - BR10
     - The power spread from ss to ff is the topology's.
     - recorded
     - None in this work.
     - offset bench leaf powers at every corner in CI (doc/corners.rst).
   * - TR1
     - Every trim component now passes the averagers, whose time constant is ms at ss,
       so the signal-dependent trim lags there.
     - serious
     - One shape for both halves makes the code-8 trim current zero, so nothing lags at
       code 8; the averager caps were cut to 14 and 10.2 um squares.
     - thd and step benches at ss in CI (code 8); the end codes at ss are not run.
   * - TR2
     - Weights of 0.65 and 2.4 do not cancel at code 8 (code-8 gain about 1.04).
     - moderate
     - One shape for both halves (doc/failures.rst); the thd bench at tt gave 1.060 on
       the first variant, which had two shapes.
     - thd bench at every corner in CI (follow rows).
   * - TR3
     - Fixed weights cannot follow the large-signal need over 40 mV, so the end codes keep
       a THD and gain error.
     - moderate
     - None with fixed weights; the THD rows stay at code 8.
     - ``make thd-codes`` at tt (codes 0 and 15).
   * - TR4
     - The spans and the code-8 offset carry the new mirrors' mismatch.
     - minor
     - Mirror devices of 1.8 um2 or more; the seeds' spans are not printed yet.
     - trim bench, 20 seeds, in CI.
   * - TR5
     - The cal pMOS has under 100 mV across it at ss at the low input peak.
     - minor
     - Small and main nMOS diodes of 0.3/6, whose gate voltage stays above 0.1 V.
     - thd bench at ss in CI.
   * - TR6
     - The averagers charge from 0 V at start-up, slowly at ss.
     - minor
     - Smaller averager caps; start-up at ss measured.
     - start-up bench at every corner in CI.
   * - ST1
     - A step 10 mV below vdd/2 overshoots 30.1 % at ss. The run-gated swing clamp
       proposed for it chattered at ff and stopped the simulator at tt.
     - serious
     - None kept (doc/failures.rst).
     - step bench in CI (step_overshoot_low, pending).
