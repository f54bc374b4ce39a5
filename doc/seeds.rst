Trim span of the mismatch seeds
===============================

The trim bench finds each seed's code from two static runs, with cal_g held low (code 0)
and high (as code 16 would give). The offset at code n is interpolated between them, and
the code-8 offset stands for the untrimmed offset. A seed can be trimmed when the
interpolated offset crosses zero at some code from 0 to 15. The offset_trimmed row checks
this with the stream running at tt_27c_400mv only. This note checks the same 20 seeds
(1 to 20, the fixed seeds of that row) against the span at the two outer corners.

The figures on this page were taken on the buffer before its calibration halves were
gated from inp alone (doc/failures.rst), and the sweep was not run again since.

We ran the static states alone, on the schematic of commit d321ded (with the wire load
estimates, before the core was drawn):

::

   make seed-spans

This runs ``signoff sim signoff/gavota.toml trim --corner CORNER --samples 20 --at
static_only=1`` at ss_0c_350mv and ff_70c_450mv, three runs at a time, into
build/sweeps/seeds/CORNER/, and writes build/sweeps/seed_spans.txt with every seed's row.
static_only makes benches/trim.py stop after the two static states (SIGNOFF_STATIC_ONLY,
0 by default, so the CI runs are unchanged). The drift in the table is the final average
minus the average over a window of the same length that ends halfway through the run.

Each static state is a 100 us run from the operating point at tt and ff, averaged over its
last 40 us, with steps of 10 ns at ff as in the offset bench. At ss the runs last 1 ms and
are averaged over the last 0.4 ms. A first run at ss with 100 us left seeds 7, 15, 18 and 19
at a latched operating point, with the output 30 to 98 mV below the input in both states.
The loop at ss does not leave that state within 100 us, so those seeds read outside the
span.

Results
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_0c_350mv
     - ff_70c_450mv
   * - offset with cal_g low (mV)
     - 7.65 to 16.05
     - 14.37 to 27.86
   * - offset with cal_g high (mV)
     - -16.26 to -7.14
     - -21.95 to -18.22
   * - offset at code 8 (mV)
     - -3.53 to 3.23
     - -3.29 to 3.81
   * - code of the zero crossing
     - 5.47 to 10.49
     - 6.51 to 9.27
   * - seeds inside the span
     - 20 of 20
     - 20 of 20

Every seed crosses zero between codes 5 and 11 at both corners, so the span leaves more
than four codes of margin on either side. At tt the trimmed seeds land at codes 6 to 9
(README).

Notes
-----

- At ss, seeds 7, 15 and 19 leave the latched state during the first half of the 1 ms run,
  so their drift reads 18 to 62 mV. It does not show whether their final window had
  settled. Their final offsets lie within the spread of the other seeds.
- At ss the cal_g low offset still drifts by about 1 mV over 0.5 ms in every seed (seed
  18 by 6.5 mV). At ff both states drift by up to 0.8 mV over 50 us. Neither drift comes
  near the margin of the span.
- The ff figures come from the first run of the target. The ss run length was changed after
  it, and the ff runs were not repeated, because the change does not apply above 0.375 V.
- Only the static states were run. The stream at the found code was not simulated at ss
  or ff, so the offset after trim at these corners is not known from this note.
