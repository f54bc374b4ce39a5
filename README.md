# gavota

gavota is a 0.4 V, nanowatt unity-gain buffer for the MPPT sampler of an energy-harvesting
PMU on IHP SG13G2. It takes the sampled fractional open-circuit voltage through about
10 kOhm and drives the 40 pF hold capacitor that the MPPT comparator reads, from the
0.35 to 0.45 V cold-start rail over 0 to 70 C. The amplifier is a digital-based OTA
(DB-OTA) after Toledo et al., "Dynamic and Static Calibration of Ultra-Low-Voltage,
Digital-Based Operational Transconductance Amplifiers" (Electronics, 2020), Section 2. Its
offset is trimmed by a gated calibration inverter driven with a 4-bit dyadic digital pulse
modulated (DDPM) stream from the 1.2 V always-on domain.

## Block diagram

```
 in --10k--+--> INV1P ----------------+-- a_p --> dm_chain --> x_p, x_pb --+--> output_stage --> out --> 40 pF
           |                          |                                  |      MPout/MNout
           +--> CALINV pull-up half --+-> cal_filter (diode, cap_cmim,   +--> cm_extractor --> vcmp
 vcmp -----+--> CALINV pull-down half-+   mirror into a_p)               |      MPcmp/MNcmp, C_CMP
           +--> SUMP -----------------+                                  |
 out ----------> INV1N ----------------+-- a_n --> dm_chain --> x_n, x_nb --+
 vcmp ---------> SUMN -----------------+

 code[3:0], clk, rst_n --> ddpm_mod (vddh) --> stream --> cal_driver (vddh) --> cal_g --> CALINV gating switches
```

Each summing inverter shares its output node with the first inverter of its branch, so a_p
trips where (V_in + V_CMP)/2 equals the inverter trip point. When (x_p, x_n) is (1, 0) MPout
charges the load and in (0, 1) MNout discharges it. In (1, 1) and (0, 0) the output holds and
the pumps move vcmp. Code n holds cal_g high for n of the 16 slots of T0 = 32 us. The
calibration inverter's halves feed diode-connected transistors whose gate capacitors
average the stream, and mirrors drain the averaged trim current into a_p.

## Results

The figures are simulations of the schematic (xschem leaves with estimated wire loads),
with the modulator in Icarus through d_cosim. Nothing is extracted yet.

| row | limit | tt_27c_400mv | ss_0c_350mv | ff_70c_450mv |
|---|---|---|---|---|
| follower gain (follow_typical, follow_corners) | 0.95 to 1.05 | 0.987 | 1.005 | no value, the run stops |
| THD, 40 mV at 100 Hz (thd_typical, thd_corners) | 3 % at tt, 5 % | 1.34 % | 3.86 % | no value, the run stops |
| THD, 60 mV (thd_60mv, stretch) | 2 % | 0.81 % | | |
| offset at code 8 (offset_code8) | 10 mV | -0.34 mV | -5.48 mV | no value, the run stops |
| offset after trim, 20 seeds (offset_trimmed) | 18 of 20 within 6 mV | 20 of 20, -1.0 to -4.6 mV | | |
| closed-loop bandwidth (bandwidth) | 1 kHz | 8 kHz or more | 623 Hz | no value, the run stops |
| step overshoot (step_overshoot) | 20 % | 0.50 % | 0.14 % | no value, the run stops |
| step settling from 2 ms (step_settle) | 2 mV | 0.10 mV | 0.11 mV | no value, the run stops |
| start-up (startup) | 5 ms | 0.11 ms | 2.79 ms | no value, the run stops |
| OTA power at code 8 (power, power_low stretch) | 30 nW, 15 nW | 27.8 nW | 0.77 nW | |
| cal_driver power from vddh | reported apart | 25.2 nW | 6.2 nW | |
| trim span, code 0 from code 8 (trim_span_low) | 15 mV | 21.9 mV | | |
| trim span, code 15 from code 8 (trim_span_high) | 15 mV | 14.8 mV | | |
| largest trim step (trim_step) | 3 mV | 2.92 mV | | |
| output ripple at code 8 | 1 mV pp | 0.93 mV | 0.10 mV | |
| vcmp ripple at code 8 | 20 mV pp | 19.0 mV | 29.5 mV | |

Every figure comes from the whole `signoff run signoff/gavota.toml` of .ci/run on a clean
clone, on the schematic. The modulator's own power is not simulated,
because it runs in Icarus. At ff_70c_450mv every run stops with "timestep too small"
before it gives a figure (doc/cpu_time.rst).

The rows that are not met are listed in signoff/pending with their best figure.

![follower at tt](doc/follower_tt.png)

doc/follower_tt.png is the input and output of the thd run at tt_27c_400mv, plotted by
benches/follower.py, which `make sim` runs. It writes build/sim/follower_tt.png, of which
this file is a copy. The thick input trace is the kick of each cal_g edge on the 10 kOhm source.

## Ports

| port | direction | description |
|---|---|---|
| in | input | sampled voltage, 0.1 to 0.3 V at 0.4 V supply, through about 10 kOhm |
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

`make sim` builds the leaf netlists from xschem/ into build/xschem/ and the Icarus module for
ngspice's d_cosim into build/cosim/, installs the Python packages, runs the follower at
typical and writes build/sim/follower_tt.png. `make check` runs the tests (`make test` alone
runs only pytest) and `signoff run` on every configuration in signoff/, then prints
signoff/pending. It is the test command of this project and the body of .ci/run. Both install
requirements.txt and the gavota package (in place, without dependencies) once into the Python
that `PYTHON` names (python3 by default), and build/python.stamp records it. Delete the stamp
to install again. signoff runs the post scripts with `python3`, so `PYTHON` must be that
interpreter.

`make thd-codes` runs the THD bench at typical with codes 0 and 15 (about 15 minutes each,
two at a time with -j2) and writes their thd_pct and gain into build/thd_codes.txt.
`make gain-corners` runs the static gain bench at every corner into build/gain_corners.txt,
because signoff leaves out a bench that no row reads.

## Tools

- signoff, the project's sign-off tool. Only a run whose last line is SIGNOFF PASS is
  signed off. SIGNOFF OPEN means that everything that failed is on the pending list.
- ngspice 45 with OSDI and XSPICE d_cosim, Icarus Verilog 13, xschem, GNU make.
- The IHP SG13G2 PDK under $PDK_ROOT (ihp-sg13g2), with its ngspice models.
- Python 3.11 with the packages pinned in requirements.txt (spicelib, numpy, matplotlib,
  pytest). The measurement code is the package gavota/.
