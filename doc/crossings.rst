Corner crossings
================

The three corners of the specification pair slow transistors with the low supply and
0 C, and fast transistors with the high supply and 70 C, which spreads the OTA current
about 150 times (doc/corners.rst). The crossings below take the corners apart: each
transistor corner at the other end of the supply, nMOS and pMOS skewed against each other,
and the passives at both ends with typical transistors. CI does not run them.

Every figure below was taken on the buffer before the calibration halves were gated from
inp alone (doc/failures.rst, "Trim offset moved with the input level"). The crossings were
not run again on the present circuit, so they say nothing yet of its step overshoot or gain
there.

Two crossings were run again on the present circuit, with the core extracted, one signoff
sim call each from signoff/crossings/gavota_crossings.toml. At tt_27c_400mv_bcs the step
bench gave 26.0 % overshoot on the rising edge and 0.25 % on the falling edge (settling
0.06 mV), against 30.7 % before, so step_overshoot is still missed there. At ff_70c_350mv the thd
bench gave a gain of 0.981 and 0.33 % THD, against 0.939 and 1.54 % before, so follow_corners
is met there now. The other crossings and benches were not run again.

The corners are in signoff/crossings/gavota_crossings.toml. It includes
signoff/gavota.toml, so the benches, rows and limits are the same as in CI, and its folder
keeps it out of the configurations that ``make signoff`` runs. vddh and the passives
follow the transistor corner, as in the specification's corners, and with tt and the
skewed corners they stay typical.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Transistors
     - vdd (V)
     - Temperature (C)
     - res, cap, hbt
     - vddh (V)
   * - ff_70c_350mv
     - ff
     - 0.35
     - 70
     - bcs
     - 1.32
   * - ss_0c_450mv
     - ss
     - 0.45
     - 0
     - wcs
     - 1.08
   * - sf_27c_400mv
     - sf
     - 0.40
     - 27
     - typ
     - 1.20
   * - fs_27c_400mv
     - fs
     - 0.40
     - 27
     - typ
     - 1.20
   * - tt_27c_400mv_wcs
     - tt
     - 0.40
     - 27
     - wcs
     - 1.20
   * - tt_27c_400mv_bcs
     - tt
     - 0.40
     - 27
     - bcs
     - 1.20

signoff accepts sf and fs as process names and loads the kit's mos_sf and mos_fs sections
for them. Its diode models fall back to typical at sf and fs, which does not matter here,
because the buffer has no diodes.

We ran the gain and offset benches at every crossing, and then the step bench, on the
schematic of commit d321ded (with the wire load estimates, before the core was drawn):

::

   make crossings CROSSING_BENCHES="gain offset"
   make crossings CROSSING_BENCHES=step CROSSING_NAME=crossings_step SWEEP_JOBS=2
   make crossings CROSSING_BENCHES=offset CROSSING_CORNERS=ff_70c_350mv \
       CROSSING_AT="--at maxstep=1e-8" CROSSING_NAME=crossings_ff_350mv_10ns SWEEP_JOBS=1

``make crossings`` makes one signoff sim call per bench and crossing, and the table
takes each run's figures and met or missed verdicts as signoff sim printed them. The
tables are in build/sweeps/ under the names given by CROSSING_NAME. The runs recorded
here were made with an earlier version of the target, which compared the figures with the
locked limits in gavota.sweeps and judged the power row only where it is specified. signoff
sim judges every row of a bench at the corner that it is given, so a rerun prints power
verdicts at every crossing.

Static gain
-----------

The gain bench holds cal_g low and high and interpolates the gain at codes 0, 8 and 15 from
the outputs at vdd/2 and 20 mV either side. No row reads it (the follower rows read the thd
bench with the stream running), so its figures are recorded only.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Gain, code 0
     - Gain, code 8
     - Gain, code 15
     - Offset, cal_g low (mV)
     - Offset, cal_g high (mV)
   * - ff_70c_350mv
     - 1.405
     - 1.072
     - 0.781
     - 24.28
     - -22.20
   * - ss_0c_450mv
     - 1.053
     - 1.006
     - 0.966
     - 12.12
     - -16.57
   * - sf_27c_400mv
     - 1.119
     - 1.013
     - 0.921
     - 12.96
     - -16.65
   * - fs_27c_400mv
     - 1.150
     - 0.977
     - 0.826
     - 22.76
     - -26.59
   * - tt_27c_400mv_wcs
     - 1.149
     - 0.974
     - 0.821
     - 18.14
     - -20.57
   * - tt_27c_400mv_bcs
     - 1.144
     - 0.972
     - 0.821
     - 17.89
     - -20.74

The gain still moves with the code at every crossing, as at the specification's corners
(then listed as calinv_gain in signoff/pending). At ff_70c_350mv the static gain at code 8 is 1.072,
outside 0.95 to 1.05, but the thd bench was not run there, so the follower rows were not
judged.

Offset and power
----------------

The offset bench runs the stream at code 8 with the input at vdd/2. The rows are
offset_code8 (10 mV) and power (30 nW). The power row is specified at tt_27c_400mv, so it is
judged at the two crossings with tt transistors at 0.4 V and 27 C only, and recorded
elsewhere.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Offset (mV)
     - OTA power (nW)
     - Driver power (nW)
     - Output ripple (mV pp)
     - Rows
   * - ff_70c_350mv, 50 ns steps
     - no figures
     - no figures
     - no figures
     - no figures
     - not run to the end
   * - ff_70c_350mv, 10 ns steps
     - -3.70
     - 104.2
     - 106.3
     - 0.20
     - offset_code8 met
   * - ss_0c_450mv
     - 4.44
     - 12.7
     - 7.5
     - 7.17
     - offset_code8 met
   * - sf_27c_400mv
     - -1.71
     - 24.2
     - 26.6
     - 0.07
     - offset_code8 met
   * - fs_27c_400mv
     - -3.57
     - 37.6
     - 25.2
     - 0.13
     - offset_code8 met
   * - tt_27c_400mv_wcs
     - -2.38
     - 28.5
     - 26.0
     - 0.14
     - offset_code8 met, power met
   * - tt_27c_400mv_bcs
     - -2.43
     - 28.8
     - 26.0
     - 0.29
     - offset_code8 met, power met

At ff_70c_350mv the offset bench kept its steps at 50 ns, because the deck caps them at
10 ns only above 0.425 V. ngspice stopped there at 6.57 ms with timestep too small on node
in, during the hold after reset, and signoff voided the run. The run was repeated with the
deck's maxstep parameter set to 10 ns from the command line, as the bench uses at
ff_70c_450mv. The crossing configuration now sets maxstep to 10 ns at ff_70c_350mv itself,
and the offset bench gave the same -3.70 mV and 104 nW through it (schematic, ``make
crossings CROSSING_BENCHES=offset CROSSING_CORNERS=ff_70c_350mv
CROSSING_NAME=crossings_ff_350mv_maxstep SWEEP_JOBS=1``). The decks themselves are
unchanged, and the three corners of CI do not reach this case.

Two figures outside the rows are worth noting:

- At ss_0c_450mv the output ripple is 7.2 mV pp and the vcmp ripple 55 mV pp, against
  0.06 mV and 35.7 mV at ss_0c_350mv. No row limits the ripple, and the thd bench was not
  run there.
- At fs_27c_400mv the OTA power is 37.6 nW, above the 30 nW of the power row, which is
  specified at tt only.

Step response
-------------

The step bench takes a 20 mV input step up and back down with 1 us edges into 40 pF at
code 8, and judges the worse edge against step_overshoot (20 %) and step_settle (2 mV from
2 ms after the edge). A second run at tt_27c_400mv_bcs alone, into
build/sweeps/crossings_step_bcs/, gave the same figures.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Overshoot (%)
     - Settling error (mV)
     - Rows
   * - ff_70c_350mv
     - 1.82
     - 0.34
     - met
   * - ss_0c_450mv
     - 59.2
     - 0.03
     - step_overshoot missed
   * - sf_27c_400mv
     - 0.11
     - 0.02
     - met
   * - fs_27c_400mv
     - 11.5
     - 0.11
     - met
   * - tt_27c_400mv_wcs
     - 5.94
     - 0.12
     - met
   * - tt_27c_400mv_bcs
     - 23.5
     - 0.05
     - step_overshoot missed

Both misses come from the rising edge:

- At tt_27c_400mv_bcs the rising edge swings the full 19.6 mV and overshoots by 23.5 %,
  against 12.8 % at tt_27c_400mv. The falling edge overshoots by 0.3 %.
- At ss_0c_450mv the output had not settled from the operating point when the step came.
  The bench settles for 0.6 ms at 0.375 V and above, and the output was then 224 mV
  against an input of 215 mV, so the rising edge swung only 10.7 mV and its overshoot
  reads 59 %. The output peaked at 241.3 mV, 6.3 mV above its final value, which is 32 %
  of the 20 mV step, so the row is missed on either reading. The falling edge overshoots
  by 0.07 %.

The crossing configuration now gives ss_0c_450mv the 5 ms settling of the slow corner.
With the 50 ns cap the step deck then stopped at the falling edge (7.6 ms) with timestep
too small at the vddh source, and with a 20 ns cap, which the configuration also sets, it
finished. The overshoot was 0.55 % (rising edge) and the settling error 0.02 mV, so
step_overshoot is met there (schematic, ``signoff sim
signoff/crossings/gavota_crossings.toml step --corner ss_0c_450mv --at maxstep=2e-8
--schematic``, before the cap went into the configuration).

With gavota_core extracted from its present layout, the step at tt_27c_400mv_bcs
overshoots by 30.7 % on the rising edge (``signoff sim
signoff/crossings/gavota_crossings.toml step --corner tt_27c_400mv_bcs``), against 19.2 %
at tt_27c_400mv. The passives' bcs corner makes the overshoot at tt worse with either view
of the core, and doc/failures.rst traces the overshoot at tt to the return of the code-8
offset after the step.

Start-up and bandwidth
----------------------

The startup and bandwidth benches ran at every crossing on the schematic of commit
"Redraw the core's decision and input wiring so the extracted core meets step_overshoot"
(SWEEP_VIEW is --schematic, so the drawn core was not used):

::

   make crossings CROSSING_BENCHES="startup bandwidth" \
       CROSSING_NAME=crossings_startup_bandwidth SWEEP_JOBS=4

The start-up row is 5 ms and the bandwidth row 1 kHz. The bandwidth bench's highest tone
is 8 kHz, so 8000 Hz means that every tone kept a gain above 0.707.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Start-up (ms)
     - Bandwidth (Hz)
     - Rows
   * - ff_70c_350mv
     - 0.036
     - 8000 or more
     - met
   * - ss_0c_450mv
     - 0.175
     - 8000 or more (gain 0.955 at 1 kHz)
     - startup met, bandwidth see below
   * - sf_27c_400mv
     - 0.095
     - 8000 or more
     - met
   * - fs_27c_400mv
     - 0.079
     - 8000 or more
     - met
   * - tt_27c_400mv_wcs
     - 0.068
     - 8000 or more
     - met
   * - tt_27c_400mv_bcs
     - 0.083
     - 8000 or more
     - met

At ss_0c_450mv the bandwidth deck settled for the 5 ms that the crossing sets, but its
post still took the settling time from vdd alone and refused the record, so signoff gave
no figure there. The post now reads the corner's settle parameter when one is given. The
figure in the table comes from running the post by hand on that run's raw file with
SIGNOFF_SETTLE=5e-3. The bench was then run through signoff with gavota_core extracted
(``signoff sim signoff/crossings/gavota_crossings.toml bandwidth --corner ss_0c_450mv``, at commit
"Note the leaf meters' effect on the slow corner's offset in doc/failures.rst; say that the
decoy sits ahead of an installed copy"): every tone kept its gain above 0.707 (0.962 at
1 kHz, 0.788 at 8 kHz), so the bandwidth is 8000 Hz or more and the row is met.

Follower THD and gain
---------------------

The thd bench ran at every crossing with gavota_core extracted from its layout and the
other leaves from their schematics, at commit "Note the leaf meters' effect on the slow
corner's offset in doc/failures.rst; say that the decoy sits ahead of an installed copy",
at 40 mV only:

::

   make crossings CROSSING_BENCHES=thd CROSSING_AT="--at amp=0.04" SWEEP_VIEW= \
       CROSSING_CORNERS="ss_0c_450mv sf_27c_400mv fs_27c_400mv tt_27c_400mv_wcs tt_27c_400mv_bcs" \
       CROSSING_NAME=crossings_thd SWEEP_JOBS=4
   make crossings CROSSING_BENCHES=thd CROSSING_CORNERS=ff_70c_350mv SWEEP_VIEW= \
       CROSSING_AT="--at amp=0.04 --at maxstep=1e-8" CROSSING_NAME=crossings_thd_ff_350mv SWEEP_JOBS=1

The step cap of 10 ns at ff_70c_350mv is that of the fast corner, because the deck caps the
steps at 10 ns only above 0.425 V and the offset bench stopped there with 50 ns. The rows
are follow_corners (gain 0.95 to 1.05) and thd_corners (5 %).

.. list-table::
   :header-rows: 1

   * - Crossing
     - THD (%)
     - Gain
     - Rows
   * - ff_70c_350mv
     - 1.54
     - 0.939
     - follow_corners missed
   * - ss_0c_450mv
     - 0.87
     - 0.990
     - met
   * - sf_27c_400mv
     - 0.87
     - 0.987
     - met
   * - fs_27c_400mv
     - 0.50
     - 0.970
     - met
   * - tt_27c_400mv_wcs
     - 0.53
     - 0.974
     - met
   * - tt_27c_400mv_bcs
     - 0.57
     - 0.974
     - met

THD stays under 1.6 % at every crossing. The follower gain at ff_70c_350mv is 0.939, below
the 0.95 of follow_corners. We have not examined the cause. The gain moves with the code at
every corner (then listed as calinv_gain in signoff/pending), and at this crossing the static gain at code 8
was 1.072 on the schematic (table above), on the other side of one. The miss is listed in signoff/pending as crossing_follow_gain.

Summary
-------

Every bench gave figures at every crossing, except the offset bench at ff_70c_350mv with
its own 50 ns steps, which gave figures with 10 ns steps. Of the rows that were judged,
these were missed:

- step_overshoot at ss_0c_450mv (59.2 %) and at tt_27c_400mv_bcs (23.5 %). With the
  slow corner's settling and a 20 ns cap, ss_0c_450mv meets it (0.55 %), and with the
  extracted core tt_27c_400mv_bcs misses it by more (30.7 %).

- follow_corners at ff_70c_350mv (gain 0.939), with the core extracted.

offset_code8 and step_settle were met at every crossing, and power at both tt crossings.
startup and bandwidth were met at every crossing. thd_corners was met at every crossing (1.54 % at most).
