DC input range
==============

The summing inverters trip where the mean of the input and vcmp equals the unit's trip
point, so the common-mode loop moves vcmp against every change of the DC input. The
input range ends where vcmp would have to leave the supply. The specification's rows are
given with the input at vdd/2, and this note records how offset and OTA power move when
the input is taken away from it.

The figures on this page were taken on the buffer before its calibration halves were
gated from inp alone (doc/failures.rst), and the sweep was not run again since.

We ran the offset bench (code 8, stream running, 10 kOhm source, 40 pF load) with its
input at vdd/2 + vin_offset, on the schematic of commit d321ded (with the wire load
estimates, before the core was drawn):

::

   make input-range

This runs ``signoff sim signoff/gavota.toml offset`` at tt_27c_400mv, ss_0c_350mv and
ff_70c_450mv with vin_offset at -80, -40, 0, +40 and +80 mV, three runs at a time, into
build/sweeps/input_range/, and writes build/sweeps/input_range.txt. vin_offset is a
parameter of benches/offset.sp that is 0 by default, so the CI runs are unchanged. Two
more points at tt, -60 and +20 mV, came from

::

   make input-range RANGE_CORNERS=tt_27c_400mv RANGE_OFFSETS="-0.06 0.02" \
       RANGE_NAME=input_range_tt_fine SWEEP_JOBS=1

which writes build/sweeps/input_range_tt_fine.txt. No other points were run.

These runs were made with an earlier version of the target, which compared the figures
with the locked limits in gavota.sweeps. The target now makes one signoff sim call per
point and takes the verdicts that it prints, and the range is bounded by the rows named in
RANGE_ROWS (offset_code8 and power). signoff sim judges power at every corner that it is
given, so a rerun reports the range at ff_70c_450mv as missed at every point, where the OTA
draws about 290 nW.

Results
-------

Offset is the output minus the input over the 16 T0 before reset. OTA power is taken from
vdd alone. The limits are those of the rows offset_code8 (10 mV at every corner) and power
(30 nW, specified at tt_27c_400mv only).

.. list-table::
   :header-rows: 1

   * - Corner
     - vin_offset (mV)
     - Offset (mV)
     - OTA power (nW)
     - Rows
   * - tt_27c_400mv
     - -80
     - no figures
     - no figures
     - not run to the end
   * - tt_27c_400mv
     - -60
     - -1.53
     - 37.4
     - power missed
   * - tt_27c_400mv
     - -40
     - -1.57
     - 28.6
     - met
   * - tt_27c_400mv
     - 0
     - -2.42
     - 28.6
     - met
   * - tt_27c_400mv
     - +20
     - -3.26
     - 32.7
     - power missed
   * - tt_27c_400mv
     - +40
     - -3.61
     - 38.4
     - power missed
   * - tt_27c_400mv
     - +80
     - -4.41
     - 55.0
     - power missed
   * - ss_0c_350mv
     - -80
     - 2.43
     - 2.10
     - met
   * - ss_0c_350mv
     - -40
     - 3.78
     - 1.27
     - met
   * - ss_0c_350mv
     - 0
     - 3.49
     - 1.48
     - met
   * - ss_0c_350mv
     - +40
     - 0.43
     - 2.77
     - met
   * - ss_0c_350mv
     - +80
     - -2.01
     - 5.96
     - met
   * - ff_70c_450mv
     - -80
     - -130.3
     - 406.8
     - offset missed
   * - ff_70c_450mv
     - -40
     - -1.89
     - 471
     - met
   * - ff_70c_450mv
     - 0
     - -2.26
     - 293.5
     - met
   * - ff_70c_450mv
     - +40
     - -4.72
     - 282.7
     - met
   * - ff_70c_450mv
     - +80
     - -8.38
     - 308.7
     - met

The runs at vin_offset 0 repeat the README figures of the offset bench (-2.42 mV and
28.6 nW at tt, 3.49 mV and 1.48 nW at ss, -2.26 mV and 293.5 nW at ff).

Of the points that were run, the rows hold over these inputs:

.. list-table::
   :header-rows: 1

   * - Corner
     - Rows met, vin_offset (mV)
     - Limited by
   * - tt_27c_400mv
     - -40 to 0
     - power at -60 and +20 mV
   * - ss_0c_350mv
     - -80 to +80
     - not reached
   * - ff_70c_450mv
     - -40 to +80
     - output at the low rail at -80 mV
   * - all three
     - -40 to 0
     - power at tt

The edges of these ranges lie somewhere between the last point met and the next point, and
they were not searched for.

Failures and limits
-------------------

- At tt_27c_400mv with vin_offset -80 mV, ngspice stopped at 1.19 ms with timestep too
  small on node in, so signoff voided the run and it gave no figures. That point was not
  run again with other settings.
- At ff_70c_450mv with vin_offset -80 mV, vcmp sits at vdd from the operating point on and
  the output stays at 15 mV for the whole run, so the buffer does not follow. We did not
  examine whether this is the end of the common-mode range or an operating point that
  latched, as in some static trim runs at ss (doc/seeds.rst).
- At tt_27c_400mv the OTA power is 28.6 nW from -40 mV to vdd/2 and grows on either side
  (37.4 nW at -60 mV, 32.7 nW at +20 mV, 55.0 nW at +80 mV). The power row is specified at
  vdd/2 only, so this is recorded here and not listed as a failure.
- At ff_70c_450mv with vin_offset -40 mV the output ripple is 3.9 mV pp, against 0.84 mV
  at vdd/2. No row limits the ripple.
