gavota datasheet
================

gavota is a unity-gain buffer for the MPPT sampler of an energy-harvesting PMU on IHP
SG13G2. It takes the sampled fractional open-circuit voltage through about 10 kOhm and
drives the 40 pF hold capacitor that the MPPT comparator reads. It runs from the 0.35 to
0.45 V cold-start rail over 0 to 70 C. At 0.4 V and 27 C with the trim running at code 8,
the OTA draws 29.4 nW from vdd, and the trim path draws 31.7 nW (cal_driver, with 15 ns
edges at the stream pin) and 311 nW (ddpm_mod) from the 1.2 V vddh, 372 nW in all. Nearly all of it keeps the DDPM stream
running. A static binary-weighted trim, with the clock stopped after trim, is later work.

The amplifier is a digital-based OTA (DB-OTA) after Toledo et al., "Dynamic and Static
Calibration of Ultra-Low-Voltage, Digital-Based Operational Transconductance Amplifiers"
(Electronics, 2020), Section 2. Two subthreshold inverter chains decide the sign of the
input and of the output against the common-mode voltage vcmp, and a push-pull stage moves
charge into the load until both decisions agree. The offset is trimmed by a gated
calibration inverter beside the first inverter of the non-inverting branch, driven by a
4-bit dyadic digital pulse modulated (DDPM) stream. The stream comes from ddpm_mod, a small
synthesised block in the 1.2 V always-on domain, through a transistor-level 1.2 V driver.

Block diagram
-------------

::

    in --10k--+--> INV1P -------------------+-- a_p --> dm_chain --> x_p --+--> output_stage --> out --> 40 pF
              +--> CALINV, P + 0.5 N (up) --+-> cal_filter into a_p          |      MPout/MNout
              +--> CALINV, 2 P + N (down) --+                                +--> cm_extractor --> vcmp
    vcmp ---------> SUMP -------------------+                                |      MNcmp/MPcmp, C_CMP
    out ----------> INV1N ------------------+-- a_n --> dm_chain --> x_n --+
    vcmp ---------> SUMN -------------------+

    code[3:0], clk, rst_n --> ddpm_mod (1.2 V) --> stream --> cal_driver (1.2 V) --> cal_g, cal_gb --> CALINV switches

When (x_p, x_n) is (1, 0) MPout charges the load, and when it is (0, 1) MNout discharges
it. In (1, 1) and (0, 0) the output holds and the pumps of cm_extractor move vcmp, so that
both branches see the same common mode. Code n holds cal_g high for n of the 16 slots of
T0 = 32 us, and cal_filter averages the calibration current before it reaches a_p. Every
calibration device is gated from inp, and both halves follow one shape of the unit's
pull-up and pull-down currents (P and N), so the trim current at code 8 is zero at every
input level and the follower gain at code 8 does not depend on the trim. Code 8
is the centre of the trim range, and code 0 is the state in which the stream rests once
rst_n has cleared the modulator.

Ports and supplies
------------------

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - in
     - input
     - Sampled voltage, driven through about 10 kOhm. The offset row held from vdd/2 - 40 mV
       to vdd/2 (before the trim change). The power row is judged at a DC input of vdd/2. At
       tt the OTA power passes 30 nW at vdd/2 - 40 mV and at vdd/2 + 40 mV.
   * - out
     - output
     - Buffered voltage into the 40 pF hold capacitor
   * - stream
     - input
     - DDPM trim stream from ddpm_mod, 0 to vddh
   * - vdd
     - supply
     - 0.35 to 0.45 V cold-start rail
   * - vddh
     - supply
     - 1.08 to 1.32 V always-on domain, cal_driver and ddpm_mod only
   * - vss
     - ground
     -

ddpm_mod (rtl/ddpm_mod.sv) runs from vddh on sg13g2_stdcell:

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - clk
     - input
     - 500 kHz slot clock (T0 = 16 slots = 32 us)
   * - rst_n
     - input
     - Asynchronous, active low. Clears the slot counter and the stream.
   * - code[3:0]
     - input
     - Trim code, 8 at the centre. A static pin.
   * - stream
     - output
     - High for code slots of every 16, spread as dyadic pulses

The specification's corners pair slow transistors with 0.35 V and 0 C (ss_0c_350mv, wcs
passives, vddh 1.08 V), typical ones with 0.4 V and 27 C (tt_27c_400mv, vddh 1.2 V), and
fast ones with 0.45 V and 70 C (ff_70c_450mv, bcs passives, vddh 1.32 V).

Where the figures come from
---------------------------

Every transistor figure is an ngspice run of the whole buffer, with gavota_core extracted
from its layout (capacitance only), the six other leaves from their xschem schematics with
estimated wire loads, and ddpm_mod in Icarus through d_cosim. The input comes through
10 kOhm with 1 us edges, the clock with real edges, and the load is five cap_cmim plates.
Unless a line says otherwise, a figure comes from the ``signoff run`` of signoff/gavota.toml
and signoff/gavota_core.toml in the .ci/run on a clean clone of commit bd00584, called the
CI run below.

Model figures come from the real-number model (doc/model.rst) with parameters that the
model_params bench printed at each corner in the CI run. Noise is not stated: ngspice has
no periodic noise analysis, and no .noise estimate was run.

Electrical characteristics
--------------------------

THD, gain, bandwidth and the step use 40 mV peak at 100 Hz around vdd/2 and code 8 with the
stream running, unless a line says otherwise. Min and max are over the three corners, and
typ is tt_27c_400mv.

.. list-table::
   :header-rows: 1

   * - Figure
     - Condition
     - Min
     - Typ
     - Max
     - Limit
     - Origin
   * - Follower gain
     - fundamental, in to out
     - 0.979 (tt)
     - 0.979
     - 1.032 (ss)
     - 0.95 to 1.05
     - transistors, thd bench
   * - THD
     - 40 mV peak, 100 Hz
     - 0.17 % (ff)
     - 0.76 %
     - 1.36 % (ss)
     - 3 % at tt, 5 % at every corner
     - transistors, thd bench
   * - THD, core extracted
     - as above, tt only
     -
     - 0.756 %
     -
     - 3 %
     - extracted core, gavota_core's thd bench
   * - THD, 60 mV peak
     - tt only
     -
     - 0.78 %
     -
     - 2 % (stretch)
     - transistors, thd bench at amp = 0.06
   * - Static gain at code 0
     - cal_g held low, vdd/2 +- 20 mV
     - 0.920 (ss), missed
     - 0.986
     - 0.986 (tt)
     - 0.95 to 1.05 (project row, pending)
     - transistors, gain bench
   * - Static gain at code 15
     - interpolated between cal_g low and high
     - 0.907 (tt), missed
     - 0.907
     - 1.055 (ss), missed
     - 0.95 to 1.05 (project row, pending)
     - transistors, gain bench
   * - Offset at code 8
     - DC input at vdd/2, nominal devices
     - 0.35 mV (ss)
     - 2.90 mV
     - 5.06 mV (ff)
     - 10 mV
     - transistors, offset bench
   * - Offset after trim
     - 20 mismatch seeds, tt
     - -0.10 mV
     - 1.88 mV (mean)
     - 7.04 mV
     - 6 mV on 18 of 20
     - transistors, trim bench
   * - Closed-loop bandwidth
     - -3 dB, 40 mV tones of 1 to 8 kHz
     - 1540 Hz (ss)
     - 8 kHz or more
     - 8 kHz or more
     - 1 kHz
     - transistors, bandwidth bench
   * - Step overshoot
     - 20 mV step, worse edge
     - 9.89 % (tt)
     - 9.89 %
     - 18.2 % (ss)
     - 20 %
     - transistors, step bench
   * - Step settling
     - error 2 ms after the step, worse edge
     - 0.06 mV (tt)
     - 0.06 mV
     - 0.58 mV (ff)
     - 2 mV
     - transistors, step bench
   * - Step overshoot, 10 mV below vdd/2
     - 20 mV step between vdd/2 - 20 mV and vdd/2, worse edge
     - 7.75 % (tt)
     - 7.75 %
     - 30.1 % (ss), missed
     - 20 % (project row, pending)
     - transistors, step bench at centre = -0.01
   * - Step settling, 10 mV below vdd/2
     - as above
     - 0.042 mV (tt)
     - 0.042 mV
     - 0.84 mV (ff)
     - 2 mV (project row)
     - transistors, step bench at centre = -0.01
   * - Start-up
     - output within 10 mV of the input
     - 0.04 ms (ff)
     - 0.21 ms
     - 0.83 ms (ss)
     - 5 ms
     - transistors, startup bench
   * - OTA power
     - DC input at vdd/2, code 8, stream running, from vdd
     - 1.40 nW (ss)
     - 29.4 nW
     - 296 nW (ff)
     - 30 nW at tt, 15 nW stretch
     - transistors, offset bench
   * - Model against transistors
     - THD, 40 mV, code 8, tt
     -
     - 0.0005 pp (model 0.756 %, transistors 0.756 %)
     -
     - 1.0 pp
     - model and transistors, model bench

The model_params bench measures each block with its next stage as load, and the model
takes its parameters from it (doc/model.rst). Its slews are held by project rows:

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_0c_350mv
     - tt_27c_400mv
     - ff_70c_450mv
     - Limit
   * - Output rise slew, MPout into 40 pF
     - 287 V/s
     - 2277 V/s
     - 6574 V/s
     - 251 V/s
   * - Output fall slew, MNout into 40 pF
     - 351 V/s
     - 1382 V/s
     - 2897 V/s
     - 251 V/s
   * - vcmp rise slew
     - 595 V/s
     - 15051 V/s
     - 73291 V/s
     - 251 V/s
   * - vcmp fall slew
     - 2405 V/s
     - 8789 V/s
     - 17868 V/s
     - 600 V/s
   * - Averaged trim current, time to 63 %
     - 1856 us
     - 85.9 us
     - 15.8 us
     - recorded

A 40 mV tone at 1 kHz, the bandwidth condition, peaks at 251 V/s. The plan's budget of
600 V/s for every slew at ss_0c_350mv is met by the vcmp fall alone (doc/failures.rst).

The THD against amplitude from the model is in the plots below. The output ripple at
code 8 is 0.23 mV pp at tt, 0.03 mV at ss and 0.82 mV at ff, and vcmp moves by 22.7, 39.1
and 18.8 mV pp (offset bench). The rppd degeneration of MPout halves its rise slew at tt,
which holds the step overshoot, and takes the ss rise from 351 to 287 V/s (doc/failures.rst).

Corner crossings
----------------

The crossings of process, supply, temperature and passives were run outside CI, on the
buffer before its calibration halves were gated from inp alone. Two were run again on the
present circuit with the core extracted: the step at tt_27c_400mv_bcs (26.0 %, still
missed) and the thd bench at ff_70c_350mv (gain 0.981, THD 0.33 %, now met).
There was one signoff sim call for each bench and crossing (doc/crossings.rst): ff at 0.35 V, ss at
0.45 V, sf and fs at 0.4 V, and tt with wcs and bcs passives. The thd and bandwidth benches
ran with the core extracted, the gain, offset, step and start-up benches on the schematic
before the core was drawn, and the step again with the core extracted at tt with bcs
passives.

.. list-table::
   :header-rows: 1

   * - Figure
     - Worst crossing, before the trim change
     - Limit
   * - THD, 40 mV
     - 1.54 % (ff_70c_350mv); 0.33 % there now
     - 5 %
   * - Follower gain
     - 0.939 (ff_70c_350mv), missed; 0.981 there now
     - 0.95 to 1.05
   * - Offset at code 8
     - 4.44 mV (ss_0c_450mv)
     - 10 mV
   * - Step overshoot
     - 30.7 % (tt_27c_400mv_bcs, core extracted), missed; 26.0 % there now, missed
     - 20 %
   * - Bandwidth
     - 8 kHz or more at every crossing
     - 1 kHz
   * - Start-up
     - 0.175 ms (ss_0c_450mv)
     - 5 ms

Input range
-----------

On the buffer before its calibration halves were gated from inp alone, the offset and power
rows held at every corner for a DC input from vdd/2 - 40 mV to vdd/2 (offset bench swept by
``make input-range``, schematic, doc/input_range.rst); the sweep was not run again since. At tt the OTA
power passed 30 nW at -60 and +20 mV, and at ff the buffer did not follow at -80 mV. On the
present circuit the OTA power at tt passes 30 nW at vdd/2 - 40 mV: the offset bench with
the core extracted gave 30.5 nW there and 38.3 nW at vdd/2 + 40 mV (signoff sim with
vin_offset at -40 and +40 mV, one run each).

Trim
----

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_27c_400mv
     - Limit
     - Origin
   * - Code 0 from code 8
     - 15.04 mV
     - 15 mV or more
     - transistors, trimsweep bench
   * - Code 15 from code 8
     - 15.58 mV
     - 15 mV or more
     - transistors, trimsweep bench
   * - Largest step between codes
     - 2.72 mV
     - 3 mV or less
     - transistors, trimsweep bench
   * - Offset with the clock stopped under reset, 1.2 ms after the stop
     - 18.1 mV (6.4 at ss, 39.6 at ff)
     - recorded
     - transistors, offset bench

With rst_n asserted and the clock stopped the stream rests low, cal_g stays low with the
pMOS gate on, and the buffer takes the offset of code 0. At ss the offset is still rising
1.2 ms after the stop (6.4 mV then), because the averager there takes about 1.9 ms to 63 %.

Mismatch
--------

.. list-table::
   :header-rows: 1

   * - Figure
     - 20 transistor seeds
     - 200 model seeds
   * - Offset before trim (code 8), mean
     - 0.13 mV
     - 1.37 mV
   * - Offset before trim, 1 sigma
     - 1.91 mV
     - 1.67 mV
   * - Offset before trim, range
     - -3.75 to 3.39 mV
     - -3.19 to 5.44 mV
   * - Offset after trim, range
     - -0.10 to 7.04 mV
     - -1.67 to 0.95 mV
   * - Offset after trim, 1 sigma
     - 1.49 mV
     - 0.68 mV
   * - Seeds within 6 mV after trim
     - 19 of 20
     - 200 of 200
   * - Codes chosen
     - 6 to 9
     - 7 to 11

The transistor seeds are the 20 fixed seeds of the offset_trimmed row at tt_27c_400mv. Each
seed takes the offsets with cal_g held low and high, interpolates its code and confirms it
in one transient with the stream running. The model seeds move the trip loci by each device's threshold and current-factor spread, from the kit's Pelgrom coefficients and the device areas as drawn (doc/model.rst), with the parameters of the CI run at tt_27c_400mv (`make model-seeds`). The model's trim takes the offsets with cal_g held low and high from the shifted loci and confirms the code in a model transient. The model's spread before trim (1.67 mV) is a little below that of the transistor seeds (1.91 mV). Its trimmed offsets sit about 2.2 mV lower and spread half as wide. We take the difference to be the transistor seeds' offset with the stream running against the interpolation between their static states (about +1.5 mV, 7.0 mV on one seed), which the model does not show, but no run separated the two.

Power
-----

.. list-table::
   :header-rows: 1

   * - Block
     - Supply
     - ss_0c_350mv
     - tt_27c_400mv
     - ff_70c_450mv
     - Origin
   * - OTA, code 8
     - vdd
     - 1.40 nW
     - 29.4 nW
     - 296 nW
     - transistors, offset bench
   * - cal_driver, code 8, 15 ns edges at the stream pin
     - vddh
     - 12.3 nW
     - 31.7 nW
     - 115 nW
     - transistors, offset bench
   * - ddpm_mod, code 8
     - vddh
     -
     - 311 nW
     -
     - routed netlist, OpenSTA

cal_driver's power is set mostly by the crossover current of its input inverter while the
stream pin is between levels. The figures hold with 15 ns edges at the stream pin, from the
bench's bridge; with the faster edges of a standard-cell output cal_driver draws less.

ddpm_mod's power is one OpenSTA run on the routed netlist with its parasitics and the
typical 1.2 V, 25 C Liberty of sg13g2_stdcell, with every pin's activity from a VCD of the
routed netlist in Icarus at code 8 and the 500 kHz clock. Of it, 6.7 nW is leakage. The stock flow's own power report is vectorless at the slow and fast
corners and is not used. doc/corners.rst splits the OTA power by leaf.

Logic
-----

ddpm_mod is a 4-bit slot counter, a bit select and an output register. Slot k (1 to 15)
carries code bit 3 - tz(k), where tz(k) is the number of trailing zeros of k, and slot 0
stays low, after Equation 10 of the reference. rst_n clears the counter and the register
asynchronously, so the stream rests low (cal_g low, pMOS gate on) while the part is held in
reset.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Limit
     - Origin
   * - Mismatched frames against the reference of superposed dyadic pulses
     - 0
     - 0
     - Icarus, tb/ddpm_mod_tb.sv, three frames of each code and a reset from every slot
   * - Codes compared
     - 16
     - 16
     - as above
   * - Unknown outputs after reset
     - 0
     - 0
     - Icarus, tb/ddpm_mod_reset_tb.sv, 12 asynchronous resets across the frame
   * - Router violations
     - 0
     - 0
     - OpenROAD flow, flow/run.sh
   * - Setup and hold slack, slow Liberty (1.08 V, 125 C), 5 % derate
     - 1598.3 ns setup, 0.374 ns hold
     - 0 ns or more
     - OpenSTA on the routed design and its SPEF
   * - Setup and hold slack, fast Liberty (1.32 V, -40 C), 5 % derate
     - 1599.2 ns setup, 0.128 ns hold
     - 0 ns or more
     - as above

The block is placed in a 60 um square core (die 95 um) on sg13g2_stdcell, because the
platform's TopMetal1 straps need about 54 um of core width. The clock period is 2000 ns, so
setup slack is large, and the hold slack comes from the delay cells that the flow puts on
the input paths.

.. image:: ddpm_mod_routed.png

What is not met
---------------

signoff/pending lists every row that is missed and every part that is not built, with its
best figure. At the CI run these were:

- Static gain at the end codes: 0.920 at code 0 at ss, 0.907 at code 15 at tt and 1.055 at
  code 15 at ss, against 0.95 to 1.05 (gain_code0, gain_code15). A fixed weighting of the
  calibration devices cannot follow the unit's slope ratio over the corners
  (doc/failures.rst).
- Step overshoot at the crossing tt_27c_400mv_bcs: 26.0 % on the present circuit, against
  20 %. The follower gain at ff_70c_350mv, missed before, is met at 0.981.
- Input range: the rows held at every corner from vdd/2 - 40 mV to vdd/2 only, before the
  trim change. On the present circuit the OTA power at tt passes 30 nW at vdd/2 - 40 mV.
- Step overshoot 10 mV below vdd/2: 30.1 % on the falling edge at ss against 20 %
  (step_overshoot_low). The output slews for the branch delay at ss, about 30 us where the
  output and vcmp sit near the unit's trip point, and three attempts to shorten it or the
  vcmp excursion each broke another row, the power or the simulator (doc/failures.rst).
- Step timing: the overshoot depends on where the idle relay cycle stands when the step
  arrives. The step bench runs one timing, and a hand-written deck gave 17 to 31 % for the
  centred step at ss over several timings (doc/failures.rst).
- Unit trip point: the unit inverter trips 25 mV below vdd/2 at tt (unit_trip).
- Input kick: cal_g edges move in by 0.55 mV pp at tt and 1.40 mV pp at ff, against the
  plan's 0.5 mV.
- CI time: 295 core-minutes and 49 minutes on 8 cores, against 150 core-minutes and the
  30-minute aim.
- The static binary-weighted trim beside DDPM is later work.

Every row of the specification is met at the three corners in the CI run. The stretch row
power_low (15 nW) is missed at 29.4 nW, thd_60mv is met at 0.78 %, and the project's
stretch row trim_gain_aim finds 2 of 20 seeds with an interpolated gain at their code within
0.97 to 1.03.

Plots
-----

Each plot is drawn by a make target from the run that it names.

.. image:: follower_tt.png

Input and output of the thd bench at tt_27c_400mv (40 mV peak, 100 Hz, code 8, core
extracted), from the CI run, drawn with the plotting call of benches/follower.py (`make sim`
draws the same plot from its own run).

.. image:: model_thd.png

Trimmed THD against amplitude at the three corners, from the model, with the parameters
that the model_params bench printed in the CI run (`make model-thd MODEL_RUN=...` and
`make model-doc-plots`), with the trim code that the model's own trim picks (9 at tt, 7 at ss,
11 at ff). At 40 mV the model gives 0.88 % at tt, 1.14 % at ss and 2.23 % at ff, against
0.76, 1.36 and 0.17 % from the transistors at code 8 in the thd bench. At ff the model trims
to code 11, and from 50 mV on the ff curve shows where the model's trip tables end rather
than the circuit (doc/model.rst), so it is not a prediction. The transistor THD was run at
40 mV at every corner and at 60 mV at tt.

.. image:: trim_tt.png

Offset against code at tt_27c_400mv, from the trimsweep bench of the CI run (`make
datasheet-plots`).

.. image:: offset_seeds.png

Offset before trim (code 8) and after trim, for the 20 transistor seeds of the trim bench in
the CI run and for the 200 model seeds of `make model-seeds` with the CI run's parameters.
The red lines mark the 6 mV window.

.. image:: gavota_core_layout.png

The drawn core, gavota_core, from layout/gavota_core.tcl (`make layout-png`). doc/layout.rst
gives its floorplan and extracted wiring.
