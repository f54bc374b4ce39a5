Real-number model
=================

The model in model/gavota_model.sv describes the follower as two relay comparators, a
push-pull current into the load and two charge pumps on C_CMP. It runs in Icarus with
rtl/ddpm_mod.sv as its stream source, and it takes every figure from block runs of the
transistor leaves at the corner in question. We use it to predict THD over amplitude and
the offset spread over mismatch, which would cost hours of transistor time.

Equations
---------

Each branch compares its input with a trip point that depends on vcmp. The trip points are
tabulated from DC sweeps (the loci below), because the weighting of input and vcmp follows
the unequal nMOS and pMOS slopes and the loci bend strongly at ff_70c_450mv.

- Branch n decides high when out lies above T_n(vcmp).
- Branch p decides high when in lies above its trip T_d(vcmp) at the averaged duty d. The
  stream is averaged by a single pole with the averager's time constant, and T_d is
  interpolated along the input between the two nearest of five loci, taken at shares 0,
  0.25, 0.5, 0.75 and 1 of the calibration change.
- Each decision reaches x_p or x_n after the branch delay, and the output-stage and pump
  gates follow x after their own delays.
- In (1, 0) the output rises at I_rise / C_L, in (0, 1) it falls at I_fall / C_L, and it
  holds otherwise.
- In (0, 0) vcmp rises at its up slew, in (1, 1) it falls at its down slew.

The averager delivers the calibration current as a share of the stream, so the mixing is
done in current at a_p and not along either voltage axis. With only the cal_g low and high
loci, the model had to interpolate across 42 mV of trip in one step. At ff_70c_450mv the
loci are far from straight, and mixing them along the input compressed the top of the swing
by about 12 mV (5.0 % THD at code 8), while mixing along vcmp clipped the output near
188 mV. With the intermediate loci, each interpolation spans a quarter of the change.

The state is integrated with a fixed step of a twentieth of the branch delay, and at most
10 ns. The testbench drives a sine around vdd/2, clocks the modulator at 500 kHz and writes
the output averaged over each microsecond, so that the limit cycle does not alias into the
harmonics.

Parameters
----------

The model_params bench prints every parameter as "name = number". Each block is loaded by
its next stage, and the runs go through the corner's header and netlist, so gavota_core is
taken from its layout when signoff extracts it.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Meaning
     - Block run
   * - locus_n_NN_mv, locus_low_NN_mv, locus_high_NN_mv
     - vcmp at which branch n, and branch p at cal_g low and high, trips for input NN
       (21 inputs, 10 mV apart, about vdd/2)
     - gavota_core, sum_network and cal_filter with dm_chain as load; vcmp swept from 0 to
       vdd at each input, trip where x crosses vdd/2
   * - locus_quarter_NN_mv, locus_half_NN_mv, locus_three_quarters_NN_mv
     - the same trip of branch p with 0.25, 0.5 and 0.75 of the calibration change added
       to a_p
     - the same sweeps at cal_g low, plus a core and cal_filter at cal_g low and another at
       cal_g high, each with a_p held at vdd/2; the share of the difference of their a_p
       currents is injected into a_p of the swept branch
   * - vcmp_operating_mv, vcmp_weight
     - vcmp with the output at vdd/2, and the input trip's slope against vcmp there
     - the same sweeps
   * - trip_low_mv, trip_high_mv, cal_strength_mv
     - input trips of branch p at the operating vcmp, relative to vdd/2, and their difference
     - the same sweeps
   * - output_rise_slew_v_per_s, output_fall_slew_v_per_s, output_rise_current_na,
       output_fall_current_na, output_rise_load_pf, output_fall_load_pf
     - slew over vdd/2 - 20 mV to vdd/2 + 20 mV, mean current through an ammeter there,
       and their ratio
     - output_stage into the 40 pF cap_cmim load, (x_p, x_n) switched from hold to (1, 0)
       or (0, 1) with 0.2 us edges
   * - vcmp_rise_slew_v_per_s, vcmp_fall_slew_v_per_s
     - slew of vcmp over the same window
     - cm_extractor with (x_p, x_n) held at (0, 0) and (1, 1)
   * - branch_delay_us, branch_rise_fall_difference_us
     - mean delay from the input crossing its static trip to x crossing vdd/2, and the
       rising minus the falling delay
     - first stage, dm_chain, cm_extractor and output_stage, the input of branch n ramped
       at the mean output slew with vcmp at its operating point
   * - output_gate_delay_us, pump_delay_us
     - x to the MPout and MNout gates, and x to the pump gates
     - the same run
   * - cal_time_constant_us, cal_current_change_na
     - time for the current into a_p to cover 63 % of its change when cal_g steps from
       low to high, and that change
     - gavota_core, cal_filter and cal_driver, with a_p held at vdd/2

The branch delay is taken on branch n alone. On branch p the calibration half sees the
ramp as well, and its averager lags by tens of microseconds, which moves the trip during
the ramp. The gate and pump delays are a few nanoseconds and can come out slightly
negative, since those gates switch away from vdd/2; the model takes them as zero then.

The figures below come from signoff sim of model_params at each corner, with the six other
leaves from their schematics and gavota_core extracted from its layout (transistors).

.. list-table::
   :header-rows: 1

   * - Parameter
     - ss_0c_350mv
     - tt_27c_400mv
     - ff_70c_450mv
   * - output_rise_slew_v_per_s
     - 351
     - 4,259
     - 14,463
   * - output_fall_slew_v_per_s
     - 361
     - 1,455
     - 3,086
   * - vcmp_rise_slew_v_per_s
     - 595
     - 15,051
     - 73,291
   * - vcmp_fall_slew_v_per_s
     - 2,405
     - 8,789
     - 17,868
   * - output_rise_current_na
     - 15.4
     - 171
     - 522
   * - output_fall_current_na
     - 15.9
     - 58.3
     - 111
   * - branch_delay_us
     - 25.9
     - 1.93
     - 0.297
   * - cal_strength_mv
     - 23.7
     - 41.2
     - 41.8
   * - cal_time_constant_us
     - 2,516
     - 94.6
     - 19.3

Project rows hold the output rise and fall slews and the vcmp rise slew to 251 V/s, the
peak slope of a 40 mV tone at 1 kHz, and the vcmp fall slew to the plan's 600 V/s, at every
corner. The other three slews miss the plan's 600 V/s at ss_0c_350mv (doc/failures.rst).

Agreement with the transistors
------------------------------

The model bench runs the same block runs, then the model and the whole transistor buffer
with the stimulus of the THD bench (40 mV peak at 100 Hz through 10 kOhm and 1 pF, 40 pF
load, code 8, modulator through d_cosim, the same settling time and time-step caps). Both
THD figures are taken over the last whole period. The row model_agreement requires
thd_error_pp, the magnitude of their difference, to be 1.0 pp or less at tt_27c_400mv.

Runs at tt_27c_400mv. The last three rows are signoff sim of the model bench, and the first
is the same model and transistor decks run by hand on the netlist of an offset run. The
transistor figure comes from the six leaves as schematics and gavota_core extracted.

.. list-table::
   :header-rows: 1

   * - Model version
     - model_thd_pct
     - transistor_thd_pct
     - thd_error_pp
   * - trip loci as quadratics about vdd/2, mixed along vcmp
     - 0.405
     - 0.660
     - 0.255
   * - loci tabulated, mixed along vcmp
     - 0.819
     - 0.660
     - 0.168
   * - loci tabulated, mixed along the input
     - 0.560
     - 0.660
     - 0.101
   * - five loci on branch p at shares of the calibration change
     - 0.851
     - 0.660
     - 0.191

The quadratic loci could not be fitted at ff_70c_450mv, where some sweeps found no trip
within the supply. At tt the model with the two loci mixed along the input gave a gain
of 0.955 against 0.975 from the transistors, and the model with five loci gives 0.979.
With a DC input at vdd/2 and code 8, its output averaged over each microsecond moves by
0.16 mV pp over 1 ms.

Model at the other corners
--------------------------

The row model_agreement is judged at tt alone. The table below compares model runs at
40 mV peak, 100 Hz and code 8 with the thd bench of the whole transistor buffer in CI (gavota_core
extracted, six leaves as schematics). The model parameters come from signoff sim of model_params at each
corner with the five loci of branch p.

.. list-table::
   :header-rows: 1

   * - Corner
     - Model THD
     - Transistor THD
     - Difference
   * - ss_0c_350mv
     - 0.51 %
     - 1.56 %
     - -1.05 pp
   * - tt_27c_400mv
     - 0.85 %
     - 0.53 %
     - +0.32 pp
   * - ff_70c_450mv
     - 1.35 %
     - 1.42 %
     - -0.07 pp

At ff_70c_450mv the model now follows the transistors over the whole period. Its second
harmonic is 0.47 mV against 0.54 mV, and the output lies 4.0 mV below the input at the top
of the swing and 3.2 mV at the bottom, against 4.6 and 1.9 mV. With the loci at cal_g low
and high alone, the same run gave 5.0 % (second harmonic 1.76 mV and 11.7 mV of
compression at the top). The share of 1 reproduces the cal_g high locus of ff_70c_450mv
within about 1 mV, which was run by hand on the trip deck. The trimmed code at ff is 9
where the transistors are run at 8. The code was not the cause of the earlier error, since
the two-locus model gave 5.0 % at code 8 and 5.6 % at code 9.

At ss_0c_350mv the model still gives a third of the transistor THD. Its second harmonic is
0.18 mV against 0.57 mV, and at the zero crossings its output lags the input by about
5 mV, against about 2 mV for the transistors. The likely cause is the averager,
whose time constant is 2.5 ms at ss. The calibration halves take in and vcmp at their
gates, so the calibration current follows the signal through that pole, while the model
treats the loci as static and averages the duty alone. This has not been checked with a
block run, and the model's figures at ss must not be taken as predictions.

At tt the model moved from 0.56 % to 0.85 % with the intermediate loci, which still meets
model_agreement against the model bench's own transistor run (0.66 %, with gavota_core
extracted, in the table above). The thd bench in CI gave 0.53 % with the same netlist,
options and stimulus.

Transistor THD and rounding
---------------------------

The two transistor runs differed in how the deck was written, not in what it held. The
model bench listed the load first and the modulator after the input, and it gave the stop
time and step cap of .tran as numbers where the thd bench has expressions. Either change
alters the rounding from the first steps on. The follower's limit cycle then takes another
path, and the outputs part by more than 0.1 mV within 30 to 60 us. Over the measured period
they differ mostly in bursts of ringing, near 4 ms and at the end of the run, which reach
1.4 mV averaged over 20 us and fall into harmonics 2 to 10.

.. list-table::
   :header-rows: 1

   * - Deck at tt_27c_400mv
     - Element order
     - .tran
     - THD
   * - thd bench
     - thd bench
     - expressions
     - 0.534 %
   * - thd bench, reordered
     - model bench
     - expressions
     - 0.609 %
   * - model bench, before
     - model bench
     - numbers
     - 0.660 %
   * - model bench, reordered
     - thd bench
     - numbers
     - 0.536 %

The one-period THD of the transistors is therefore known to about 0.13 pp at tt, which
is small against the 1.0 pp of model_agreement but not against differences such as those
between layouts in doc/layout.rst. The model bench now writes its transistor deck exactly as
the thd bench reads once its includes are expanded, and tests/test_model_bench.py checks
the elements, parameters and .tran line against benches/thd.sp. Both benches then give
0.534 % at tt, and thd_error_pp rises to 0.32 pp.

On the present circuit (calibration halves gated from inp alone), the .ci/run of commit
bd00584 gave a transistor THD of 0.756171 % in both the thd bench and the model bench, and a
model THD of 0.756 %, so thd_error_pp was 0.0005 pp. The model's agreement there is closer
than the 0.13 pp to which one period is known, so it says no more than that the model lies
within that band. The tables above are from the buffer before the trim change.

Records outside CI
------------------

Two make targets in mk/model.mk read the parameters from a signoff run. MODEL_RUN names the
output folder (build/signoff/gavota by default, as signoff run fills it), or several
folders such as one signoff sim folder for each corner; each corner's
spec/model_params/CORNER/command.log must be found in exactly one of them, and a missing
parameter stops the target.

.. list-table::
   :header-rows: 1

   * - Target
     - Writes into build/model
     - Content
   * - model-thd
     - model_thd.csv, model_thd.png
     - THD at 10 to 80 mV peak in 10 mV steps, 100 Hz, at each corner, at the code that
       the model's static trim gives
   * - model-seeds
     - model_seeds_CORNER.csv, model_seeds_CORNER.png
     - offset before trim (code 8) and after trim over 200 mismatch seeds, at the corners
       in MODEL_SEED_CORNERS (tt_27c_400mv by default)
   * - model-doc-plots
     - (copies the PNGs to doc/)
     -

The trim follows the trim bench. The static offsets with cal_g held low and high come from
the shifted loci, the code is interpolated, and a model transient with a DC input at vdd/2
confirms the offset after trim, averaged over 0.4 ms after settling.

Each seed moves the loci along the input. The threshold and current-factor spreads are the
kit's Pelgrom coefficients (3.9 mV um and 0.5 % um for sg13_lv_nmos, 2.2 mV um and 0.33 % um
for sg13_lv_pmos), divided by the root of each device's area as drawn in xschem/. The
devices are the fingers of INV1P, INV1N, SUMP and SUMN, the two calibration halves, the
averager diodes and the mirrors into a_p. A branch's trip moves by each finger's threshold
shift weighted by its current over its subthreshold slope, with the slopes of the first
circuit (45 and 31 mV at tt, 29 and 28.5 mV at ss, 82 and 44 mV at ff). A calibration
current that is off by a fraction scales trip_low_mv or trip_high_mv by the same fraction.

Model records, with the parameters that model_params printed at each corner in the .ci/run
of commit 5b19458 (gavota_core extracted), made by ``make model-thd model-seeds
MODEL_RUN=<that run's build/signoff/gavota>``. signoff sim of model_params at each corner
before that run gave the same slews and the same THD records.

- Offset over 200 seeds at tt_27c_400mv: before trim (code 8, static interpolation) mean
  -0.61 mV and sigma 1.80 mV, from -6.31 to 3.87 mV; after trim (model transient) mean
  -1.82 mV and sigma 0.67 mV, all 200 within 6 mV, the largest -3.32 mV. Codes 5 to 10
  were chosen. The 20 transistor seeds of the trim bench gave a sigma of 2.13 mV before
  trim and a mean of -1.34 mV after it.
- THD against amplitude, 100 Hz, at the trimmed code (model with five loci on branch p):

.. list-table::
   :header-rows: 1

   * - Amplitude (mV peak)
     - ss_0c_350mv, code 7
     - tt_27c_400mv, code 8
     - ff_70c_450mv, code 9
   * - 10
     - 0.11 %
     - 0.92 %
     - 2.47 %
   * - 20
     - 0.24 %
     - 0.73 %
     - 1.46 %
   * - 30
     - 0.36 %
     - 1.00 %
     - 1.87 %
   * - 40
     - 0.51 %
     - 0.85 %
     - 2.73 %
   * - 50
     - 0.67 %
     - 0.87 %
     - 2.58 %
   * - 60
     - 0.86 %
     - 0.91 %
     - 7.31 %
   * - 70
     - 1.08 %
     - 0.98 %
     - 11.5 %
   * - 80
     - 1.30 %
     - 1.13 %
     - 14.9 %

At ff_70c_450mv the trim picks code 9, where the model gives 2.7 % at 40 mV against
1.35 % at code 8. The transistors were run at code 8 alone, so this step between codes is
not confirmed. At ff the locus of branch n reaches vdd for outputs 50 mV or more below
vdd/2, so from 60 mV on the ff column shows the model's limit rather than the circuit.
