gavota_core layout
==================

gavota_core holds the input pair of the buffer, which is the first inverter of each DM
branch (INV1P on inp, INV1N on inn), and the calibration inverter CALINV with its gating
switches. We draw it in Magic from layout/gavota_core.tcl, which places the kit's
sg13_lv_pmos and sg13_lv_nmos generator cells and draws the wiring, ties and port labels
itself. ``make layout`` writes build/layout/gavota_core.gds, and ``make layout-png`` draws
doc/gavota_core_layout.png from it.

The cell is 61.6 um by 20.9 um (1287.4 um2) and contains the 26 devices of
xschem/gavota_core.sch.

.. image:: gavota_core_layout.png

Floorplan
---------

The pMOS devices share one n-well along the top of the cell, and the nMOS devices lie
below it.

- The pMOS row of the pair is placed at a 3.6 um pitch in the order D P N N P D (XMPD1,
  XMP1PA, XMP1NA, XMP1NB, XMP1PB, XMPD2), so both inverters have their centroid at the
  middle of the row and every active device has a neighbour on each side. Each active
  device takes its terminal nearer the middle as its drain, so a_p spans 8.4 um between
  XMP1PA and XMP1PB and a_n only 1.2 um between XMP1NA and XMP1NB.
- The nMOS devices are 20 um long and 0.15 um wide, so each lies as a horizontal strip.
  The six strips of the pair are stacked at a 1.2 um pitch in the same order (XMND1,
  XMN1PA, XMN1NA, XMN1NB, XMN1PB, XMND2), which puts the common centroid on the vertical
  axis. The strips lie west of the pMOS row's middle, with their right-hand terminals
  (the drains) at x = 7.8 um under the middle of the row and their left-hand terminals on
  the vss spine.
- The dummies at the ends of both groups have gate, drain and source on their own rail.
  The pMOS dummies are tied to the n-tap (vdd), and the nMOS dummies to the metal1 spine
  that carries vss down to the p-tap at the strips' west end. LVS drops them as shorted
  dummies.
- CALINV continues the pMOS row to the right with its two half-unit pMOS on inp, XMCPU
  (pull-up half, into cal_up) and XMCPD (pull-down half, into cal_dnp), followed by the
  two pMOS switch groups, each a gating switch with its half-size dummy on the opposite
  phase. Its four nMOS strips lie to the right of the pair, stacked XMCNU1, XMCNU2,
  XMCND2, XMCND1. Each series pair is joined at its west ends, all four gates share one
  inp riser, and vss leaves the two inner strips on a metal1 spine to the p-tap. cnu and
  cnd run east on metal2 to the nMOS switch groups, which stand in a column east of the
  strips.
- One n-tap row under the pMOS devices is the well tie (vdd), and one p-tap row along the
  bottom edge is the only substrate tie (vss).

Metal1 stays on the devices, metal2 runs horizontally and metal3 vertically, so buses and
risers meet only at vias. The switches' drain and source contacts are only 0.51 um apart,
so each is carried out sideways on metal1 before it is lifted to metal2.

The wiring keeps the two decision nodes light and apart, because the step overshoot
follows their capacitance (doc/failures.rst). The a_n bus (y = -2.3 um) and the a_p bus
(y = -3.6 um) overlap over 1.2 um only, and their metal3 drops to the strips are 2 um
apart. The inp bus lies 1.4 um or more, centre to centre, from the inn and switch
gate buses. Every cal_g and cal_gb riser runs in metal3 straight up to its bus, none closer
than 3 um to the inp bus or its risers.

Every port is labelled on metal in the top cell.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Connects
   * - inp, inn
     - Metal2
     - gates of INV1P and INV1N, inp also to the six calibration devices
   * - a_p, a_n
     - Metal2
     - drains of INV1P and INV1N
   * - cal_up, cal_dn
     - Metal2
     - drains of the switches XMSWPU and XMSWND
   * - cal_upn, cal_dnp
     - Metal2
     - drains of the switches XMSWNU and XMSWPD
   * - cal_g
     - Metal2
     - gates of XMSWPU and XMSWND, and of the dummies XMDSWNU and XMDSWPD
   * - cal_gb
     - Metal2
     - gates of XMSWNU and XMSWPD, and of the dummies XMDSWPU and XMDSWND
   * - vdd
     - Metal1
     - n-tap row
   * - vss
     - Metal1
     - p-tap row

Verification
------------

All results below come from the whole ``signoff run signoff/gavota_core.toml`` in the
.ci/run on a clean clone of commit bd00584, which ended SIGNOFF PASS with 62.2 fF of wiring.

The configuration reads the GDS but does not build it, so ``make signoff`` builds the
layout first.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - drc
     - no violation in the kit's KLayout deck (one thread, antenna and density rules not run)
   * - lvs
     - 26 devices and 12 ports match (netgen counts 30 with the dummies)
   * - pex
     - 62.2 fF of wiring capacitance, no resistors (parasitics = "c")
   * - faults
     - core_dummy caught by lvs
   * - spec
     - thd_extracted 0.756 % at tt_27c_400mv (at most 3 %), met on the extracted core

The thd_extracted row runs the thd bench (40 mV peak at 100 Hz, code 8, stream running)
on the whole follower with gavota_core replaced by its extracted netlist, and the other six
leaves from their schematics. signoff/gavota_core.toml lists gavota_core as its only cell and
takes the six other netlists through [spice] include, so signoff judges the row on the
layout. THD at tt is 0.756 % at a gain of 0.979, the same figure as the thd bench of
signoff/gavota.toml in the same run. The schematic core was not run through the same bench
on this commit.

Magic extracts capacitance only, and no inductance. The wiring capacitance on each node
is the sum of the extracted capacitors that touch it.

.. list-table::
   :header-rows: 1

   * - Node
     - Wiring (fF)
   * - vss
     - 37.97
   * - inp
     - 31.07
   * - vdd
     - 12.00
   * - inn
     - 11.99
   * - cal_gb
     - 5.83
   * - cal_g
     - 5.59
   * - a_p
     - 2.89
   * - a_n
     - 1.74
   * - cal_up
     - 1.72
   * - cal_dnp
     - 1.61
   * - cal_upn
     - 0.83
   * - cal_dn
     - 0.82

The switch nodes inside the cell carry 1.4 to 3.6 fF each. a_p and a_n carry the same wiring
as in the previous layout, because the pair and its wiring did not move. inp grew from 22.6
to 31.1 fF, because it now reaches all six calibration devices. Both inputs are driven from
low impedances in the buffer (the 1 pF source node and the 40 pF output), so that wiring
hardly moves them.

Coupling between signal nets
----------------------------

The first layout put 2.66 fF between a_p and a_n, whose metal2 buses ran side by side 0.4 um
apart, and 5.3 fF of wiring on each, which raised the step overshoot at tt from 12.8 % to
39.5 %. The present layout keeps 0.47 fF between them, with 2.9 fF of wiring on a_p and
1.7 fF on a_n, and the overshoot is 9.9 % at tt and 18.2 % at ss in the CI run
(doc/failures.rst). Keeping inp away from the switch gates holds the coupling of cal_g and
cal_gb into inp at 0.05 and 0.02 fF (from the extraction of the redrawn core, read before
the CI run on the same GDS).

Planted fault
-------------

tests/faults/core_dummy.patch removes the tie between the gate of the nMOS dummy XMND1 and
the vss spine, so the dummy's gate and drain float. The fault's build step remakes the GDS
with ``make layout`` in the copy, and lvs then reports an extra sg13_lv_nmos and an
unmatched net at the dummy's drain.
