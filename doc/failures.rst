Design failures
===============

Each entry is a failure met while the buffer was brought up, first at tt_27c_400mv and
then at ss_0c_350mv and ff_70c_450mv, with its cause and the fix that went into the design
or the testbenches. Figures come from ngspice runs of the schematic, one bench at one
corner, unless an entry says otherwise. Variants that were only simulated are named by
what they changed.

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
which is not made yet (see "Unit inverter centred on vdd/2"). It is listed in
signoff/pending.

The fast corner stopped at the 50 ns step cap
---------------------------------------------

At ff_70c_450mv the offset deck stopped with "timestep too small" at node in or a_p, at
0.16 to 1.7 ms, under every option set we tried with the 50 ns cap: trapezoidal (xmu 0.3)
and gear at reltol 1e-3, gear with itl4 of 30 and 100, gmin 1e-12, rshunt 1e12, abstol
1e-14 with vntol 1e-7, and trtol 3. It also stopped with ideal resistors in place of every
rppd, with the modulator replaced by a pulse source, and with the 10 kOhm source shorted,
so neither the resistor model nor d_cosim is the cause. Gear at reltol 1e-4 and gear with
chgtol 1e-16 finished, at 1.5 and 1.8 times the CPU time of the runs that stopped.

In every stopped run the last accepted step was at the 50 ns cap while a_p and a_n crossed
their trip points together, driven by vcmp. Caps of 40 and 30 ns still stopped, and caps
of 20 and 10 ns finished under both integration methods. The decks now cap the step at
10 ns when vdd is above 0.425 V and keep 50 ns elsewhere, with the project's trapezoidal
options unchanged. We have no deeper explanation than the step size, so a fast-corner run
that stops is still read as a design question first.

The averager followed the current at the fast corner
----------------------------------------------------

The diode averager in cal_filter has a time constant of C n U_T / I, so it is about nine
times faster at ff than at tt, and the loop followed the 250 kHz slot rate at code 8
(offset bench at ff: output ripple 10.6 mV pp, first circuit with gear). Larger diode
capacitors fix ff and slow ss by the same factor, because the current spreads about 270
times between the corners.

Fix: an rppd and cap_cmim pole between each diode and its mirror gates. The pole is fixed,
so it filters at ff, where the diode alone averages over a few us, and it does not matter
at tt and ss, where the diode pole is far slower. Offset bench at ff, output ripple at
code 8:

.. list-table::
   :header-rows: 1

   * - Averager
     - Ripple (mV pp)
   * - diode only, 1.35 pF
     - 10.6
   * - diode 1.35 pF, then 2.5 MOhm and 2 pF
     - 1.11
   * - diode 4 pF, then 2.5 MOhm and 2 pF
     - 0.55
   * - diode 0.6 pF, then 7.4 MOhm and 0.75 pF (built)
     - 1.19

The pole averages the logarithm of the diode current at ff, which shows up as offset at
code 8 (-2.3 mV at ff with the built sizes) and not as gain.

A large pole capacitor stalled the slow corner
----------------------------------------------

With 2.5 MOhm and 4 pF after a 1.35 pF diode capacitor, the offset bench at ss_0c_350mv
did not settle in 6.5 ms (output still 6.5 mV from the input and moving). The benches start
from the operating point with cal_g low, where the pull-down half is off and its diode node
sits at vdd. The half then charges the diode capacitor and the pole capacitor, which act
in parallel at ss, with about 0.2 nA (60 mV in 1.6 ms). A smaller diode capacitor alone
did not help (offset still 4.5 mV).

Fix: the diode and pole capacitors together stay near the 1.35 pF of the first circuit
(0.6 and 0.75 pF), and the pole gets its time constant from a longer rppd (7.4 MOhm, about
15 mm at 0.5 um). The start-up bench at ss then settles in 0.59 ms. The two resistors take
about 7,400 um2 of drawn poly each, which puts cal_filter over the plan's area line.

Trim halves out of balance
--------------------------

The trimsweep at tt gave code 0 at +21.5 mV and code 15 at -15.2 mV, with steps of 2.9 mV
near code 4 and 1.9 mV near code 14, and missed span_high (14.8 mV). The pull-up half,
through the nMOS mirror, was about 27 % stronger than the pull-down half.

Fix: the mirror ratios are 3/5 on the nMOS side and 3/4 on the pMOS side, against 2/3 on
both before. Trimsweep at tt (variant with the built averager but larger capacitors):
span_low 19.35 mV, span_high 15.59 mV, step_max 2.61 mV, with code 8 at -2.6 mV.

The slow corner was slew-limited
--------------------------------

At ss_0c_350mv the bandwidth was 623 Hz. An operating-point run of each driver into vdd/2
gave MPout 4.2 nA and MPcmp 0.86 nA, so the rising edges of the output and of vcmp were the
limits (95 V/s and 230 V/s, against 600 V/s in the plan). The pMOS drivers lose far more
than the nMOS ones at ss, where the pMOS to nMOS strength ratio is 0.26 against 1.45 at tt.

Fix, first try: MPout 2/0.5 (27 nA at ss), MNout 0.15/10 (24 nA) and MPcmp 0.25/1 (about
2.5 nA). The bandwidth at ss rose to 2435 Hz, but the step overshoot reached 14.4 % at tt
and 17.9 % at ss, against the 20 % row.

The overshoot at tt is not slew times delay alone. The output follows the input step within
a few us and then relaxes by the code-8 offset (about 2.5 mV) over some 50 us, because the
calibration halves see in and vcmp and their averaged current needs the averager's time to
follow the new levels. So the drive was brought back as far as the bandwidth allows.

Fix: MPout 1/0.5 (15 nA at ss), MNout 0.15/20 (16 nA, as in the first circuit) and MPcmp
0.25/1. Bandwidth at ss 1718 Hz, step overshoot 12.8 % at tt (rising edge) and 8.3 % at ss
(falling edge), from single bench runs of that variant.

cal_g edges kicked the input node
---------------------------------

Each cal_g edge moved in by 1.2 mV pp at tt and 2.6 mV pp at ff (offset bench,
in_ripple_pp_mv), against 0.5 mV in the plan. The switch charge lands on cps and cns and
reaches in through the gate-drain capacitance of the calibration devices.

Fix, partial: half-size dummy switches on cps and cns, driven by cal_gb from the first
inverter of cal_driver, take back part of that charge. in_ripple_pp_mv fell to 0.84 mV at
tt and 2.2 mV at ff, so the budget is still missed.

Unit inverter centred on vdd/2
------------------------------

A DC sweep of the unit inverter (pMOS 2.4/2, nMOS 0.15/20) gave trip points of 0.150,
0.175 and 0.237 V at ss, tt and ff. Moving the tt trip to vdd/2 needs the pMOS about four
times stronger than the nMOS than now, and every way we tried moved the ff trip point by
about twice as much as the tt one, because the pMOS gains most at ff:

.. list-table::
   :header-rows: 1

   * - nMOS
     - pMOS
     - ss (V)
     - tt (V)
     - ff (V)
   * - 0.15/20
     - 2.4/2
     - 0.150
     - 0.175
     - 0.237
   * - 0.15/40
     - 4.8/2
     - 0.162
     - 0.196
     - 0.272
   * - 0.15/20
     - 9.6/2
     - 0.169
     - 0.199
     - 0.272
   * - 0.15/20
     - 4/1
     - 0.164
     - 0.194
     - 0.265

With nMOS 0.15/40 and pMOS 4.8/2 the OTA power at tt fell from 27.6 to 23.9 nW (offset
bench), but at ff vcmp sat at 0.435 V, 15 mV from the rail, and with the RC averager added
vcmp reached the rail and the output drifted away from the input. The unit stays as it was,
so vcmp still settles about 2 (V_in - V_T) from the input and the summing pair carries more
than the unit current at tt. This is listed in signoff/pending.

Static operating points latched in the trim bench
-------------------------------------------------

In the first whole run on the revised circuit, 17 of 20 seeds were trimmed (offset_trimmed
0.85). The three others had static offsets of -32, -54 and -100 mV and a gain of 0.009 at
their code: their operating points had latched with the output near 0.1 V whatever the
input. Mismatch cannot move the offset that far, and a transient from the same operating
point left that state within 20 us and settled at +17.6 mV for the seed that had read
-100 mV. A nodeset on the output did not change the operating point.

Fix: the trim bench takes each static state as a 0.1 ms transient from its operating point,
averaged over the last 40 us, and the gain bench does the same over 0.6 ms. In the next
run all 20 seeds were trimmed, between -3.25 and -0.55 mV.

The extracted core overshot the step
------------------------------------

With gavota_core extracted from its first layout in place of its schematic, the step bench
gave 39.5 % overshoot at tt_27c_400mv (rising edge) and 31.0 % at ss_0c_350mv (falling
edge), against 12.8 % and 8.3 % with the schematic core and the 20 % of step_overshoot
(.ci/run on a clean clone of commit "List step_overshoot as missed with the extracted
core"). Every other row stayed met.

That layout ran the a_p and a_n buses side by side on metal2, 0.4 um apart, and took both
nets to the far end of the nMOS strips, so extraction gave 5.3 fF of wiring on each
decision node, 2.66 fF of it between the two. Removing that one capacitor from the
extracted netlist gave 28.8 % at tt, and removing every capacitor between a_p or a_n and a
signal net gave 17.8 % (rising edge, signoff sim of the step bench on hand-edited copies
of the extracted netlist). Removing instead the capacitors between inp and inn, vcmp,
cal_g and cal_gb gave 31.3 %.

The two corners fail in different ways. At ss the output starts to fall 10 to 30 us after
the input, slews at 0.36 V/ms and passes the input by about 4 mV before the decision
turns, so the overshoot is slew times the delay of the a_n decision. At tt the fast loop
carries the output up to the input level or past it (211.3 mV against an input of 210 mV),
and the code-8 offset of -2.6 mV then returns over about 100 us as the calibration averager
follows the new level, so most of the overshoot is that relaxation. How far the fast loop
goes depends on the loads of a_p and a_n, but not in a simple way. On the first layout
below, 1 fF less on a_p gave 1.2 % at tt and 21.1 % at ss, and 1 fF less on a_n gave
42.6 % at tt and 17.4 % at ss. On the third, with both nodes made equal at 2.0 fF or at
2.8 fF, tt gave 18.7 % and 21.1 % (hand-edited extracted netlists, tt only). Moving the
step by 7 us and 13 us against the stream gave 20.8 % and 21.1 % at tt on the first
layout, so the figure is not an accident of the step's timing.

Fix, in three layouts (step bench at tt and ss, each run with the project's extracted
netlist of that layout):

- The a_p and a_n buses 1.0 um apart, and the strips moved west so that their right-hand
  terminals, used as drains, sit under the middle of the pMOS row. Wiring on a_p 3.3 fF
  and on a_n 2.3 fF. Overshoot 20.5 % at tt (rising) and 21.0 % at ss (falling), still
  missed. The inp bus was also taken away from inn, vcmp and the switch gates.
- Each pMOS of the pair takes its inner terminal as its drain, so the a_p bus shrinks to
  8.4 um and the a_n bus to 1.2 um. Wiring on a_p 2.9 fF and on a_n 1.7 fF. Overshoot
  19.2 % at tt (rising), 19.0 % at ss (falling) and 8.8 % at ff (rising), met. This is
  the layout that is kept.
- The same with the two buses swapped in height and the strips in the order N P P N, to
  bring a_p closer to a_n (2.8 and 2.0 fF). Overshoot 19.4 % at tt and 19.5 % at ss, no
  better.

The row is met by less than 1 percentage point at tt and ss. A wider margin needs a
shorter decision path at ss or a code-8 offset nearer zero at tt, which are changes to the
circuit and not to the layout.

The leaf meters moved the slow corner's offset
----------------------------------------------

Cause: the zero-volt sources that the offset bench puts on each leaf's vdd (mk/metered.mk)
make ngspice's DC operating point at ss_0c_350mv fail where the plain deck converges by
gmin stepping (both decks cut to 2 us and run by hand from the .ci/run's ss folder). The
run then starts from ngspice's transient operating point, and after the 5 ms settle the
code-8 offset reads -1.84 mV against +0.63 mV with the plain deck (offset bench, signoff
sim at ss with the core extracted, and the .ci/run). The two runs level off about 2.5 mV
apart, so at ss the buffer's rest point depends on where the run starts
(doc/corners.rst).

Fix: none yet. offset_code8 holds either way (10 mV), tt and ff moved by less than
0.03 mV, and the meters stay in the offset bench alone. A deck that starts from a known
state, or a code-8 offset nearer zero (CC2), would remove the dependence.

The slew budget at the slow corner was missed
---------------------------------------------

The plan asks for 600 V/s each from the output and vcmp at ss_0c_350mv, on the argument
that tracking moves them in turns. The model_params bench (block runs with the next stage
as load, dV/dt over 40 mV around vdd/2, signoff sim at each corner with the core
extracted) gave at ss 351 V/s for the output's rise, 361 V/s for its fall, 595 V/s for the
vcmp rise and 2405 V/s for the vcmp fall. The branch delay through dm_chain was 25.9 us at
ss against the plan's 5 us. At tt and ff every slew is above 1400 V/s.

Cause: the output stage was brought back to MPout 1/0.5 and MNout 0.15/20 so that the step
overshoot stays under 20 % (see "The slow corner was slew-limited"), and the OTA draws about
2 nA at ss. The bandwidth row is met at ss all the same (1714 Hz, .ci/run), so the turns
argument overstates what the loop needs.

Fix: none to the circuit. The project rows on the model_params bench hold each slew to the
251 V/s at which a 40 mV tone of 1 kHz, the bandwidth row's, peaks, at every corner. The
vcmp fall, which meets the plan's figure everywhere, keeps 600 V/s. The planted fault
weak_output (MNout at a quarter of its width) is caught by the output fall row, 88.5 V/s at
ss on a patched copy (signoff sim of model_params).

Two makes at once broke the co-simulation card
-----------------------------------------------

Cause: two `make crossings` started together both remade build/cosim/ddpm_mod_model.sp
through the same temporary file, and one failed on the missing file.

Fix: none in the Makefile. The sweep targets are started one at a time, as mk/sweeps.mk
says, and the second batch was started again once the first had built.

Trim offset moved with the input level
--------------------------------------

The built halves (a pMOS on inp and one on vcmp into the nMOS averager, an nMOS on inp and
one on vcmp out of the pMOS averager) gave a static gain of 1.147 at code 0 and 0.821 at
code 15 at tt (gain bench, schematic core). A fixed offset d needs a trim current of
2 [f(in) - f(in + d)], where f is the unit's pull-up minus pull-down current. The vcmp pMOS
dominates the pull-up half and grows far faster than that with the input, and the inp
nMOS does the same in the pull-down half.

Fix: every calibration device is gated from inp, and each half has a pMOS and an nMOS
component. The pull-up half sinks P + 0.5 N from a_p (a half-unit pMOS into the nMOS
averager, and a half-unit nMOS pair through a small pMOS mirror of gain 0.5 into it), and
the pull-down half sources 2 P + N (the nMOS pair out of the pMOS averager, and the pMOS
through a small nMOS mirror of gain 2 out of it). Both halves have one shape, and the main
mirrors (2.5 and 1.25) weight them equally, so the trim current at code 8 is zero at every
input and corner. The gavota_core leaf lost vcmp and gained the ports cal_upn and cal_dnp.

What did not work. Each variant below was one run of the gain bench's deck at each corner,
with variant netlists of gavota_core and cal_filter on the schematic. Gains are code 0 and
code 15 (code 15 interpolated between the static states).

.. list-table::
   :header-rows: 1

   * - Variant
     - tt_27c_400mv
     - ss_0c_350mv
     - ff_70c_450mv
   * - built halves
     - 1.147 / 0.821
     - 1.014 / 0.983
     - 1.362 / 0.947
   * - attempt 1: halves of their own shape, P + 0.67 N and 2.5 P + N
     - 1.022 / 0.953
     - 0.949 / 1.084
     - 0.977 / (a static point latched low)
   * - attempt 2: P + 0.55 N and 2.2 P + N
     - 0.998 / 0.917
     - 0.940 / 1.074
     - not run
   * - attempt 3: one shape, P + 0.6 N
     - 1.013 / 0.892
     - 0.945 / 1.048
     - 0.945 / 0.930
   * - one shape, P + 0.5 N, wide short mirrors
     - 0.979 / 0.951
     - 0.935 / 1.103
     - 0.892 / 0.950
   * - one shape, P + 0.5 N, long narrow mirrors (built)
     - 0.977 / 0.905
     - 0.926 / 1.051
     - 0.973 / 0.966

Attempt 1 holds the end codes best at tt, but its halves differ in shape, so at code 8
their difference follows the input: the thd bench at tt gave a gain of 1.060 on the
schematic, past the follower rows' 1.05. With one shape the code-8 gain is set by the
circuit and not by the trim. A DC screen of the node equation on the unit's own I-V curves
(reproducing the built halves to 0.005) shows why no fixed weighting holds 0.95 to 1.05 at
both end codes at every corner: the P : N weight that a fixed offset needs moves by about
three times between ss (slopes 28.5 and 28.9 mV) and ff (40.7 and 99 mV, the 0.15/20 nMOS in
moderate inversion), and the best weighting of the screen still leaves about 5.5 %. The gain
rows at codes 0 and 15 stay in signoff/pending with these figures.

Step overshoot was slew times loop delay
----------------------------------------

With the trim current at code 8 no longer following the input, the step overshoot at tt rose
from 13.7 % to 20.9 % on the schematic (step bench, attempt 3). Read on the waveform, the
output slewed at 4.4 V/ms for about 6 us and stopped 4 to 5 mV past its final value in both
the built and the new circuit. The built circuit hid part of it, because its code-8 offset
changed with the level by about 1.6 mV over the 20 mV step, in the direction that shortened
the rising excursion. Changing the averager capacitors for equal time constants moved the
overshoot by less than 1 % (10.2, 14 and 17 um cap_cmim on cal_up: 20.9, 21.2 and 21.6 %).

Fix: the rppd degeneration of MPout went from 800 to 2400 squares and that of MNout from 800
to 1200. It drops about 2 mV at ss, where the output current is 15 nA, so the slow corner's
slews hardly move, and it halves the rise slew at tt. On the built circuit with the core
extracted the step bench gave 9.9 % rising and 4.0 % falling at tt and 18.2 % falling at ss
(signoff sim).

A stronger pull-up mirror lagged at the slow corner
---------------------------------------------------

The trimsweep bench at tt gave span_low 15.04 mV against the 15 mV row, because the code-8
offset sits at +2.8 mV. Five mirror fingers of 0.34/6 in place of 0.3/6 (2.83 against 1.25)
widened span_low to 15.19 mV and raised trim_step to 2.88 mV, but in the .ci/run of that
commit, stopped once its step bench had finished at ss, the step overshoot at ss was 28.3 %
on the falling edge against 18.2 % before. With the halves no longer of equal weight, the
code-8 trim current follows the input again, and at ss it lags by the averager's
milliseconds after each step.

Fix: the mirror went back to 0.3/6, and the spans keep their small margin (doc/corners.rst).
Wider spans need both mirrors scaled together, and the largest step grows with them.

Input kick of the calibration switches
--------------------------------------

Each cal_g edge reaches the input through the gate-drain capacitance of the calibration
devices, whose drains the switches swing. With the redrawn core the offset bench gave
0.78 mV pp at tt and 2.11 mV pp at ff against the plan's 0.5 mV.

Attempt: the calibration pMOS went to half a unit (1.2/2) with the trim change, which
halves their gate-drain capacitance. The .ci/run of commit bd00584 gave 0.55 mV pp at tt and
1.40 mV pp at ff, still above the plan's line, so input_kick stays in signoff/pending.

A 20 mV step below vdd/2 overshot at the slow corner
----------------------------------------------------

The step bench with its step moved 10 mV below vdd/2 (from vdd/2 - 20 mV to vdd/2 and
back, ``--at centre=-0.01``) gave 30.1 % on the falling edge at ss_0c_350mv, against
18.2 % for the centred step, and 25.7 % with the step 30 mV below vdd/2. At +30 mV it gave
0.2 %, at tt 7.8 % and at ff 15.2 % (signoff sim of the step bench, core extracted, one run
each). The row step_overshoot_low now holds the step at -10 mV at every corner.

Cause: slew times the branch delay, which is longest where the output sits near the unit's
trip point, below vdd/2. Read on the falling edge at ss: the loop was in (0, 0) when the
input fell, so vcmp rose by 22 mV for 37 us before x_n answered, and the output then
discharged in one run of 75 us. During the run a_n sat at 27 mV. It reached the threshold
of the first chain inverter (about 150 mV) 17 us after the output had passed its final
value, and the output stopped 6.0 mV below it. A block bench of branch n (vcmp held, out
ramped through its trip at 350 V/s) took 29 us from the trip to x_n with vcmp at 139 mV
and 24 us at 119 mV, because the first stage's current is smallest where out and vcmp sit
near the unit's trip point. a_n carries 17.5 fF (the cal_filter dummy drains 3.6 fF, SUMN
3.6, the chain inverter 2.0, wiring 3.7, INV1N the rest), and the delay grows as the
square root of it. The chain inverter's sizes moved it by 2 us or less.

The overshoot also depends on where the idle relay cycle stands when the step arrives. A
hand-written deck outside the project (the whole buffer with the stream from a 250 kHz pulse
source, 100 ns step cap, a train of 20 mV steps held 2.6 ms each) gave 29 to 30 % at
-10 mV and 17 to 31 % for the centred step on the three falling edges of each run at ss,
so the step bench's 18.2 % is one timing among them.

Three attempts, none kept:

- Swing clamps on a_p and a_n, always on: an nMOS source follower from vdd with its gate
  on the first chain inverter's output limits the low swing, a pMOS follower the high
  swing. The block delay at ss fell from 29 to 15 us. The step bench at ss gave 0.2 % at
  -10 mV falling but 33.6 % rising, and 25.6 % rising for the centred step, because the
  pMOS follower clamps a_n only at 250 mV there. The offset bench at tt gave 34.9 nW
  (dm_chain from 2.9 to 7.7 nW), because a clamped node keeps the first stage in
  saturation and the chain inverter near its threshold. With an nMOS diode as the high
  clamp the hand-written deck drew 36.4 nW at tt, against 28.8 nW as built.
- A weaker MPcmp, so that vcmp moves less during one branch delay. 0.15/1 gave 3.1 % at
  -10 mV, 10.5 % centred, 6.3 % at -30 mV and 7.5 % at +30 mV at ss, 6.3 % at tt, 27.9 nW
  at tt and 1199 Hz at ss, but a vcmp rise slew of 208 V/s against the 251 V/s of its
  row. 0.2/1 (397 V/s, 1452 Hz, 28.9 nW) gave 17.1 % at -10 mV and 0.7 % centred at ss,
  but 19.5 % rising at -10 mV and 11.3 % centred at tt, and the hand-written deck found
  rising edges of up to 27.9 % at -10 mV and 20.9 % centred at tt over six timings each,
  against 10.8 and 6.5 % as built. MNcmp at 0.15/80 beside it gave 18.6 % rising at tt.
  0.175/1 gave 300 V/s, and 23.6 % at +30 mV at ss in the hand-written deck. Each size
  moves the miss between the corners and the halves of the swing.
- Swing clamps closed only during an output run, through nMOS switches on the run state
  of x_p and x_n, so that the idle states keep today's power. This changed the
  architecture and was reviewed first (doc/design_review.rst): enabled from its own branch
  a clamp chatters near the trip at ff, the follower loop rings with a damping ratio near
  0.2 at tt, and the glitch states between (0, 0) and (1, 1) close the clamps. In the
  hand-written deck with MPcmp at 0.2/1 it gave 11.5 % at worst at ss, and without the
  MPcmp change 4.9 % at ff against 11.8 % as built, but every variant stopped with timestep too small at tt (50 ns cap, between 0.65 and
  3.3 ms), also with the review's wiring and diode clamps, so it cannot run in the benches.

Fix: none kept. The circuit is unchanged, and step_overshoot_low stays in signoff/pending
with its figure. A step that overshoots by less than 20 % at every timing needs the branch
delay at ss about halved, which a swing clamp gives only at 5 to 8 nW more at tt, or a
first stage that draws more at ss against tt than the lv devices allow.
