# gavota

gavota is a 0.4 V, nanowatt unity-gain buffer for the MPPT sampler of an energy-harvesting
PMU on IHP SG13G2. It takes the sampled fractional open-circuit voltage through about
10 kOhm and drives the 40 pF hold capacitor that the MPPT comparator reads, from the
0.35 to 0.45 V cold-start rail over 0 to 70 C. The amplifier is a digital-based OTA
(DB-OTA) after Toledo et al., "Dynamic and Static Calibration of Ultra-Low-Voltage,
Digital-Based Operational Transconductance Amplifiers" (Electronics, 2020), Section 2. Its
offset is trimmed by a gated calibration inverter driven with a 4-bit dyadic digital pulse
modulated (DDPM) stream from the 1.2 V always-on domain. The datasheet, doc/datasheet.rst,
gives every figure with its condition, corners and origin.

## Block diagram

```
 in --10k--+--> INV1P ------------------+-- a_p --> dm_chain --> x_p, x_pb --+--> output_stage --> out --> 40 pF
           |                            |                                  |      MPout/MNout
           +--> CALINV pull-up half ----+-> cal_filter (small mirrors,      +--> cm_extractor --> vcmp
           |    (P + 0.5 N, cal_g low)  |   diode, rppd-cmim pole,         |      MPcmp/MNcmp, C_CMP
           +--> CALINV pull-down half --+   mirrors into a_p)              |
                (2 P + N, cal_g high)   |                                  |
 vcmp ---------> SUMP ------------------+                                  |
 out ----------> INV1N ------------------+-- a_n --> dm_chain --> x_n, x_nb --+
 vcmp ---------> SUMN -------------------+   (matching drains from cal_filter)

 code[3:0], clk, rst_n --> ddpm_mod (vddh) --> stream --> cal_driver (vddh) --> cal_g, cal_gb --> CALINV switches
```

Each summing inverter shares its output node with the first inverter of its branch, so a_p
trips where (V_in + V_CMP)/2 equals the inverter trip point. When (x_p, x_n) is (1, 0) MPout
charges the load and in (0, 1) MNout discharges it. In (1, 1) and (0, 0) the output holds and
the pumps move vcmp. Code n holds cal_g high for n of the 16 slots of T0 = 32 us.

Every calibration device is gated from inp, and each half has a pMOS and an nMOS component,
so that its current follows the unit inverter's pull-up and pull-down currents (P and N)
rather than a fixed level. The pull-up half (cal_g low) feeds P + 0.5 N into the nMOS
averager, the nMOS component through a small pMOS mirror. The pull-down half (cal_g high)
takes 2 P + N from the pMOS averager, the pMOS component through a small nMOS mirror. Both
halves therefore have one shape, and the main mirrors weight them so that the trim current
at code 8 is nearly zero at every input level and corner. Each averager is a diode with a
cap_cmim, followed by an rppd and cap_cmim pole of about 5.5 us for the fast corner. a_n
carries the same mirror drains, held off. Half-size dummy switches on the opposite phase
take back part of the charge of each switch edge. The rppd degeneration of MPout and MNout
halves the output's rise slew at tt and hardly moves it at ss, which holds the step
overshoot. doc/failures.rst gives the reasons for the sizes and the variants that did not
work, and doc/corners.rst the current by leaf at each corner.

## Results

The figures are simulations of the buffer with gavota_core extracted from its layout
(capacitance only) and the six other leaves from their xschem schematics with estimated
wire loads, with the modulator in Icarus through d_cosim. Every figure comes from the whole
`signoff run` of signoff/gavota.toml and signoff/gavota_core.toml in one .ci/run on a clean
clone of commit bd00584, which ended SIGNOFF PASS for gavota_core and SIGNOFF OPEN for
gavota, whose only misses are the two gain rows at the end codes in signoff/pending. The
margin is the worst corner's distance from the limit as a share of the limit (for the gain
rows, of the 0.05 half band); a negative margin is a miss.

| row | limit | tt_27c_400mv | ss_0c_350mv | ff_70c_450mv | margin |
|---|---|---|---|---|---|
| follower gain (follow_typical, follow_corners) | 0.95 to 1.05 | 0.979 | 1.032 | 0.993 | 37 % |
| THD, 40 mV at 100 Hz (thd_typical, thd_corners) | 3 % at tt, 5 % | 0.76 % | 1.36 % | 0.17 % | 73 % |
| THD with the core extracted (thd_extracted, gavota_core) | 3 % | 0.76 %, judged on the layout | | | 75 % |
| THD, 60 mV (thd_60mv, stretch) | 2 % | 0.78 % | | | 61 % |
| offset at code 8 (offset_code8) | 10 mV | 2.90 mV | 0.35 mV | 5.06 mV | 49 % |
| offset after trim, 20 seeds (offset_trimmed) | 18 of 20 within 6 mV | 19 of 20, -0.10 to 7.04 mV | | | 5.6 % |
| closed-loop bandwidth (bandwidth) | 1 kHz | 8 kHz or more | 1540 Hz | 8 kHz or more | 54 % |
| step overshoot, worse edge (step_overshoot) | 20 % | 9.9 % | 18.2 % | 13.1 % | 9 % |
| step settling from 2 ms, worse edge (step_settle) | 2 mV | 0.06 mV | 0.13 mV | 0.58 mV | 71 % |
| step overshoot 10 mV below vdd/2, worse edge (step_overshoot_low, pending) | 20 % | 7.75 % | 30.1 % | 15.2 % | -51 % |
| step settling 10 mV below vdd/2 (step_settle_low) | 2 mV | 0.042 mV | 0.054 mV | 0.84 mV | 58 % |
| start-up (startup) | 5 ms | 0.21 ms | 0.83 ms | 0.04 ms | 83 % |
| OTA power at code 8 (power, power_low stretch) | 30 nW, 15 nW | 29.4 nW | 1.40 nW | 296 nW | 1.9 % (stretch missed) |
| static gain at code 0 (gain_code0, pending) | 0.95 to 1.05 | 0.986 | 0.920 | 0.977 | -59 % |
| static gain at code 15 (gain_code15, pending) | 0.95 to 1.05 | 0.907 | 1.055 | 0.967 | -86 % |
| trim span, code 0 from code 8 (trim_span_low) | 15 mV | 15.04 mV | | | 0.3 % |
| trim span, code 15 from code 8 (trim_span_high) | 15 mV | 15.58 mV | | | 3.8 % |
| largest trim step (trim_step) | 3 mV | 2.72 mV | | | 9 % |
| model THD against transistors, 40 mV, code 8 (model_agreement) | 1.0 pp | 0.0005 pp (model 0.756 %, transistors 0.756 %) | | | 100 % |
| output rise slew (output_rise_slew) | 251 V/s | 2277 V/s | 287 V/s | 6574 V/s | 14 % |
| output fall slew (output_fall_slew) | 251 V/s | 1382 V/s | 351 V/s | 2897 V/s | 40 % |
| vcmp rise slew (vcmp_rise_slew) | 251 V/s | 15051 V/s | 595 V/s | 73291 V/s | 137 % |
| vcmp fall slew (vcmp_fall_slew) | 600 V/s | 8789 V/s | 2405 V/s | 17868 V/s | 301 % |
| cal_driver power from vddh, 15 ns edges at the stream pin | reported apart | 31.7 nW | 12.3 nW | 115 nW | |
| output stage's own power (power_output_stage_nw) | 3 nW (plan) | 0.17 nW | 0.01 nW | 10.5 nW | |
| output ripple at code 8 | 2 mV pp (plan) | 0.23 mV | 0.03 mV | 0.82 mV | |
| vcmp ripple at code 8 | 40 mV pp (plan) | 22.7 mV | 39.1 mV | 18.8 mV | |
| input kick, in_ripple_pp_mv | 0.5 mV pp (plan) | 0.55 mV | 0.17 mV | 1.40 mV | |
| offset with the clock stopped under reset, 1.2 ms after the stop | recorded | 18.1 mV | 6.4 mV, still rising | 39.6 mV | |

The modulator's rows are judged once, in Icarus and in the OpenROAD flow:

| row | limit | figure |
|---|---|---|
| mismatches against the reference of superposed dyadic pulses (modulator_bench) | 0 | 0 |
| codes compared over whole frames (modulator_codes) | 16 | 16 |
| unknown outputs after reset (modulator_reset) | 0 | 0 |
| router violations (flow_violations) | 0 | 0 |
| setup and hold slack at the slow Liberty, 5 % derate (flow_setup_slow, flow_hold_slow) | 0 ns | 1598.3 ns setup, 0.374 ns hold |
| setup and hold slack at the fast Liberty, 5 % derate (flow_setup_fast, flow_hold_fast) | 0 ns | 1599.2 ns setup, 0.128 ns hold |
| ddpm_mod power at code 8, typical 1.2 V Liberty, routed with parasitics | reported apart | 311 nW |

Four planted faults are caught in the .ci/run: cm_taps (cm_extractor on the inverted taps,
offset_code8), weak_output (MNout at a quarter of its width, output_fall_slew), core_dummy
(a floating dummy in the core's layout, LVS of gavota_core) and ddpm_bits (the slot select
in reversed bit order, modulator_bench).

At tt the buffer draws 29.4 nW from vdd and the trim path 31.7 nW (cal_driver) and 311 nW
(ddpm_mod) from vddh. The cal_driver figures hold with 15 ns edges at the stream pin, from the
bench's bridge; with the faster edges of a standard-cell output cal_driver draws less. At ss
the offset with the clock stopped is still rising 1.2 ms after the stop, because the
averager there takes about 1.9 ms to 63 %. The step overshoot, the spans, the step and the power keep less than
20 % margin, and doc/corners.rst lists them with what was tried. A 20 mV step between vdd/2 -
20 mV and vdd/2 overshoots 30.1 % at ss, and the overshoot of every step depends on where the
idle relay cycle stands when the step arrives (doc/failures.rst, signoff/pending). The trimmed seeds land at
codes 6 to 9. Their offsets after trim lie between -0.1 and 3.2 mV but for one seed at
7.0 mV, which lies off the interpolation between its static states by more than the 2 mV
of the plan; that seed was not examined further. The trim bench's gain at the chosen code,
interpolated between the static states, reads 0.90 to 1.00, and 2 of 20 seeds lie within
0.97 to 1.03 (the stretch row trim_gain_aim); the running gain at code 8 is 0.979 at tt
(thd bench). Of the crossings, tt_27c_400mv_bcs (step, 26.0 %, still missed) and
ff_70c_350mv (thd, gain 0.981, now met) were run again after the trim change; the others and
the input-range sweep were not (doc/crossings.rst, doc/input_range.rst).

![follower at tt](doc/follower_tt.png)

doc/follower_tt.png is the input and output of the thd bench at tt_27c_400mv from the same
CI run, drawn with the plotting call of benches/follower.py, which `make sim` runs to write
build/sim/follower_tt.png. The thick input trace is the kick of each cal_g edge on the
10 kOhm source. The output starts from the operating point with cal_g low (code 0) and
settles within the 0.6 ms before the measured period.

## Layout

The input core (INV1P, INV1N, CALINV and its switches) is drawn in Magic by
layout/gavota_core.tcl, with the pair in common-centroid rows between shorted dummies.
doc/layout.rst gives its floorplan, checks and extracted wiring.

![gavota_core layout](doc/gavota_core_layout.png)

## Ports

| port | direction | description |
|---|---|---|
| in | input | sampled voltage through about 10 kOhm. The offset row held from vdd/2 - 40 mV to vdd/2 (before the trim change, `make input-range`, doc/input_range.rst). The power row is judged at a DC input of vdd/2. At tt the OTA power passes 30 nW at vdd/2 - 40 mV and at vdd/2 + 40 mV (30.5 and 38.3 nW, offset bench with vin_offset at -40 and +40 mV, signoff sim, core extracted). |
| out | output | buffered voltage into the 40 pF hold capacitor |
| stream | input | DDPM trim stream from ddpm_mod, 0 to vddh |
| vdd | supply | 0.35 to 0.45 V cold-start rail |
| vddh | supply | 1.08 to 1.32 V always-on domain, cal_driver only |
| vss | ground | |

ddpm_mod (rtl/ddpm_mod.sv) has the inputs clk (500 kHz), rst_n (asynchronous, active low,
clears the output register) and code[3:0], and the output stream.

## Use

With the tools below on the path and $PDK_ROOT set, two commands set up a fresh clone and
run it:

```
make sim
make check
```

`make sim` builds the leaf netlists from xschem/ into build/xschem/, the Icarus module for
ngspice's d_cosim into build/cosim/ and the core's layout into build/layout/, and installs the
Python packages. It then runs the thd bench once at tt_27c_400mv with 40 mV (`signoff sim`
into build/sim/signoff/) and writes build/sim/follower_tt.png, with the THD and gain of the
last period in a box on the plot. `make sim SIM_RUN=folder` puts the run in another folder.
The run takes about 15 to 20 minutes on one core, and works on a fresh clone with a Python
that lacks the packages.

While the run goes on, a line each minute gives the elapsed time and the stage of ngspice's
run.log (netlists and extraction, operating point, transient). The log holds no simulated
time, because signoff's .spiceinit sets norefvalue and ngspice cannot clear it again. The
transient stops at 10.6 ms.

At the end we print our own summary from spec/values.csv:

- follow_typical and thd_typical, each with its figure, limit and corner;
- the netlist of every cell as it ran, read from the run's cells.spice (gavota_core extracted
  by Magic, the six other leaves from their schematics).

signoff's own printout, just above the summary, also lists follow_corners, thd_corners and
thd_60mv. Those lines repeat the figures of this one run at typical and 40 mV, so they tell
nothing of the other corners or of 60 mV. signoff calls every row met on the schematic
because six leaves are schematics, although the core is extracted. `make sim` fails if a
row misses its limit, or if post.log lacks thd_pct or gain.

`make check` runs the tests (`make test`
alone runs only pytest) and `signoff run` on every configuration in signoff/, side by side,
each into build/signoff-logs/, then prints the logs and signoff/pending. It is the test
command of this project and the body of .ci/run. Both install requirements.txt once into the
Python that `PYTHON` names (python3 by default), and build/python.stamp records it. Delete
the stamp to install again. The gavota package itself is never installed: signoff starts the
post scripts in the project's root as `python3 -m benches.NAME`, and pytest runs from there
too, so each checkout measures with its own package (tests/test_checkout_package.py).
signoff runs them with `python3`, so `PYTHON` must be that interpreter.

`make layout` draws the core into build/layout/gavota_core.gds, which `make check` does
first, and `make layout-png` draws doc/gavota_core_layout.png from it.

`make seed-spans`, `make crossings` and `make input-range` run the sweeps that CI leaves out:
the 20 trim seeds' static offsets at ss and ff (doc/seeds.rst), the gain, offset and step
benches at the crossings of process, supply, temperature and passives (doc/crossings.rst),
and the offset bench over the DC input (doc/input_range.rst).

`make modulator` runs the modulator's two Icarus testbenches into build/modulator/, and
`make flow` takes ddpm_mod through the OpenROAD flow into build/flow/ (about a minute);
`make flow-png` draws doc/ddpm_mod_routed.png from it. `make model-thd` and `make
model-seeds` run the real-number model (doc/model.rst) for THD against amplitude at every
corner and for 200 mismatch seeds, with the parameters that the model_params bench printed
in the signoff run under MODEL_RUN (build/signoff/gavota by default), into build/model/.
`make datasheet-plots RUN_LABEL=...` draws the trim curve and the seed histograms of
doc/datasheet.rst from the signoff run under RUN.

`make thd-codes` runs the THD bench at typical with codes 0 and 15 (about 15 minutes each,
two at a time with -j2) and writes their thd_pct and gain into build/thd_codes.txt.
`make gain-corners` runs the static gain bench at every corner into build/gain_corners.txt,
with its whole printout; CI runs the same bench for the rows gain_code0 and gain_code15.

## Tools

- signoff, the project's sign-off tool. Only a run whose last line is SIGNOFF PASS is
  signed off. SIGNOFF OPEN means that everything that failed is on the pending list.
- ngspice 45 with OSDI and XSPICE d_cosim, Icarus Verilog 13, xschem, Magic, GNU make,
  and KLayout's Python module for the layout plots.
- Yosys and OpenROAD with the stock OpenROAD flow scripts under $FLOW_HOME (platform
  ihp-sg13g2), for the modulator's flow.
- The IHP SG13G2 PDK under $PDK_ROOT (ihp-sg13g2), with its ngspice models.
- Python 3.11 with the packages pinned in requirements.txt (spicelib, numpy, matplotlib,
  pytest). The measurement code is the package gavota/.
