Design failures
===============

Each entry is a failure met while the first transistor-level buffer was brought up at
tt_27c_400mv, with its cause and the fix that went into the design or the testbenches.
Figures come from ngspice runs of the schematic.

Trim filter on a_p gave the comparator memory
---------------------------------------------

The plan averaged the calibration inverter's output on a cap_cmim hung from a_p through
rppd. A DC sweep of the first stage showed what that does. The rppd of about 1 MOhm is
far below the first-stage output resistance, so a_p is clamped to the filter node within
a few mV, and the comparator decision follows the integral of the error current on 30 pF.
The 20 mV step overshoots at ss_0c_350mv for the same reason.

Fix: the averaging moved to nodes that drive gates only. Each half of the calibration
inverter feeds a diode-connected transistor whose gate carries a cap_cmim, and a mirror of
two fingers against three drains the averaged current into a_p. The diode node is an exact
averaging filter, because its capacitor current averages to zero over a period, so the
mirror current averages to the diode's input current. The time constant is C n U_T / I,
which is 45 us at tt for code 8 with 1.35 pF.

Calibration halves did not balance over corners
-----------------------------------------------

The first calibration inverter used one long nMOS and one pMOS of its own sizes. At equal
length the lv nMOS of this kit is about 70 times stronger than the pMOS in subthreshold, and
the ratio moves with the corner, so the static offsets were -35 mV and far beyond the
sweep at the two gate states.

Fix: both halves are made of the unit inverter's own devices (pMOS 2.4/2, nMOS 0.15/20),
one finger on inp and one on vcmp. At the trip point the unit's pull-up and pull-down
currents are equal by definition, so the halves balance at every corner and the span scales
with n U_T. The static offsets are +21.9 mV and -17.2 mV at tt (trim bench, nominal run).

pMOS gating switch limited the pull-up half
-------------------------------------------

With the switch on the drain side its source sits near 0.28 V and its body at vdd, so a
1 um switch ran in weak inversion and set the pull-up current. It was widened to 4 um.
The switches stay on the drain side, because on the rail side every cal_g edge kicked the
input node by up to 15 mV through the calibration devices' gate capacitance.

Common-mode pumps were too strong
---------------------------------

With MPcmp at 0.5/0.5 and 1.35 pF on vcmp, vcmp ran a 110 mV triangle at 500 kHz and the
output stood 46 mV below the input, because the DM decision windows were too short to fire
the output stage. MPcmp is now 0.15/1, MNcmp 0.15/40, each with rppd degeneration, on
3.8 pF. vcmp ripple is about 16 mV peak to peak at tt.

rppd in the filter stopped the simulator
----------------------------------------

An rppd in series with the filter capacitors made every transient stop with "timestep too
small". With an ideal resistor in its place the same deck ran. The filter needs no resistor
(see the first entry), so it has none. rppd stays in the output stage and the pumps as
source degeneration, which limits slew at ff and costs little at ss.

Timestep too small in the subthreshold nodes
--------------------------------------------

Transients stopped at random times, at node in or a_p, with any tolerance we tried
(gear and trapezoidal, reltol 1e-4 to 5e-3, gmin, rshunt, cshunt, KLU). The default charge
tolerance of 1e-14 C is above the charge of these nodes, so the step control let the
solver step over subthreshold transitions and Newton then failed. Capping the step at 50 ns
made every run finish, at tt, ss and ff, with trapezoidal integration (xmu 0.3), reltol
1e-3, gmin 1e-11 and KLU. The cost is about 40 to 60 s of CPU per simulated ms at tt.

Stream stuck low in the first benches
-------------------------------------

ddpm_mod's register is cleared by a falling edge of rst_n. The benches started rst_n low
and released it before the first clock edge, so Icarus never saw the reset, the register
stayed unknown and the stream stayed at 0 V. Runs looked healthy but were at code 0. The
benches now hold rst_n low across the first clock edge, and the trim bench checks the
stream's high time against the code.

Follower gain moves with the trim code
--------------------------------------

The thd bench at tt gave a gain of 0.987 at code 8, but 1.167 at code 0 and 0.863 at
code 15. The unit inverter trips near 0.17 V, so vcmp settles about 60 mV below the input.
The in device and the vcmp device of a calibration half then carry unequal currents, and
their changes with the signal do not cancel as they would at vdd/2. At code 8 the two halves
mostly cancel each other. The fix is a unit inverter that trips at vdd/2 (a longer nMOS),
which is not made yet. It is listed in signoff/pending.
