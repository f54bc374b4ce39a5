gavota_core layout
==================

gavota_core holds the input pair of the buffer, which is the first inverter of each DM
branch (INV1P on inp, INV1N on inn), and the calibration inverter CALINV with its gating
switches. We draw it in Magic from layout/gavota_core.tcl, which places the kit's
sg13_lv_pmos and sg13_lv_nmos generator cells and draws the wiring, ties and port labels
itself. ``make layout`` writes build/layout/gavota_core.gds, and ``make layout-png`` draws
doc/gavota_core_layout.png from it.

The cell is 45.6 um by 19.5 um (889.2 um2) and contains the 20 devices of
xschem/gavota_core.sch.

.. image:: gavota_core_layout.png

Floorplan
---------

The pMOS devices share one n-well along the top of the cell, and the nMOS devices lie
below it.

- The pMOS row of the pair is placed at a 3.6 um pitch in the order D P N N P D (XMPD1,
  XMP1PA, XMP1NA, XMP1NB, XMP1PB, XMPD2), so both inverters have their centroid at the
  middle of the row and every active device has a neighbour on each side.
- The nMOS devices are 20 um long and 0.15 um wide, so each lies as a horizontal strip.
  The six strips of the pair are stacked at a 1.2 um pitch in the same order (XMND1,
  XMN1PA, XMN1NA, XMN1NB, XMN1PB, XMND2), which puts the common centroid on the vertical
  axis.
- The dummies at the ends of both groups have gate, drain and source on their own rail.
  The pMOS dummies are tied to the n-tap (vdd), and the nMOS dummies to the metal1 spine
  that carries vss down to the p-tap. LVS drops them as shorted dummies.
- CALINV continues the pMOS row to the right (XMCP1 on inp, XMCP2 on vcmp), followed by
  the gating switch XMSWP and its dummy switch XMDSWP on cps. Its nMOS halves XMCN1 and
  XMCN2 are two more strips to the right of the pair, with XMSWN and XMDSWN below them on
  cns.
- One n-tap row under the pMOS devices is the well tie (vdd), and one p-tap row along the
  bottom edge is the only substrate tie (vss).

Metal1 stays on the devices, metal2 runs horizontally and metal3 vertically, so buses and
risers meet only at vias. The switches' drain and source contacts are only 0.51 um apart,
so each is carried out sideways on metal1 before it is lifted to metal2.

Every port is labelled on metal in the top cell.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Connects
   * - inp, inn
     - Metal2
     - gates of INV1P and INV1N, inp also to XMCP1 and XMCN1
   * - vcmp
     - Metal2
     - gates of XMCP2 and XMCN2
   * - a_p, a_n
     - Metal2
     - drains of INV1P and INV1N
   * - cal_up, cal_dn
     - Metal2
     - drains of XMSWP and XMSWN
   * - cal_g
     - Metal2
     - gates of the switches XMSWP and XMSWN
   * - cal_gb
     - Metal2
     - gates of the dummy switches XMDSWP and XMDSWN
   * - vdd
     - Metal1
     - n-tap row
   * - vss
     - Metal1
     - p-tap row

Verification
------------

All results below come from one run of the whole configuration after ``make layout``::

    signoff run signoff/gavota_core.toml --out build/signoff_core/full

The configuration reads the GDS but does not build it, so ``make signoff`` builds the
layout first.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - drc
     - no violation in the kit's KLayout deck (one thread, antenna and density rules not run)
   * - lvs
     - 20 devices and 11 ports match
   * - pex
     - 58.87 fF of wiring capacitance, no resistors (parasitics = "c")
   * - faults
     - core_dummy caught by lvs
   * - spec
     - thd_extracted 0.652 % at tt_27c_400mv (at most 3 %), failed as "no layout yet"

The thd_extracted row runs the thd bench (40 mV peak at 100 Hz, code 8, stream running)
on the whole follower with gavota_core replaced by its extracted netlist. THD at tt is
0.652 % at a gain of 0.974, against 0.609 % at the same gain with every leaf from its
schematic (``signoff sim signoff/gavota_core.toml thd --corner tt_27c_400mv --schematic``).
The other six leaves of the bench are still simulated from their schematics, and
signoff fails a row whose bench holds any leaf without a layout, so the figure is reported
as spec.thd_extracted.schematic and the row stays failed until those leaves are drawn.
Every other check of the run passed, and lef, rebuilt and goals had nothing to judge.

Magic extracts capacitance only, and no inductance. The wiring capacitance on each node
is the sum of the extracted capacitors that touch it.

.. list-table::
   :header-rows: 1

   * - Node
     - Wiring (fF)
   * - vss
     - 30.38
   * - inp
     - 27.73
   * - inn
     - 13.29
   * - vdd
     - 11.18
   * - vcmp
     - 9.82
   * - a_p
     - 5.32
   * - a_n
     - 5.27
   * - cps
     - 3.64
   * - cal_g
     - 2.95
   * - cal_gb
     - 2.86
   * - cns
     - 2.86
   * - cal_up
     - 1.62
   * - cal_dn
     - 0.81

The two outputs of the pair (a_p and a_n) agree within 1 %. inp carries about twice the
wiring of inn, because its bus also reaches CALINV at the far end of the cell, and 4.9 fF
of it couples to inn.

Note that Magic gives the dummy switches, whose drain and source are one net, source
areas of 4.29 um2 (XMDSWP on cps) and 1.54 um2 (XMDSWN on cns), against 0.68 um2 and
0.10 um2 on their drain side, so the junction capacitance on cps and cns is overstated in
the extracted netlist. We keep Magic's values.

Coupling between signal nets
----------------------------

The extracted core puts 2.66 fF between a_p and a_n, whose metal2 buses run side by side
0.4 um apart, 4.87 fF between inp and inn, and 3.73 fF between inp and vcmp. In the whole
buffer this coupling raises the step overshoot at tt from 12.8 % to 39.5 %, and to 17.8 %
with every capacitor between signal nets removed (doc/failures.rst). The buses are not
moved yet, so step_overshoot is listed in signoff/pending.

Planted fault
-------------

tests/faults/core_dummy.patch removes the tie between the gate of the nMOS dummy XMND1 and
the vss spine, so the dummy's gate and drain float. The fault's build step remakes the GDS
with ``make layout`` in the copy, and lvs then reports an extra sg13_lv_nmos and an
unmatched net at the dummy's drain.
