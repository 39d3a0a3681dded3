=====================================================================
bandwidth, attempt 7: three-part varactor in the loop, C1 of 24 pF
=====================================================================

Change
======

The cell of attempt 6 replaced ``vco`` (three varactor parts on replica
taps at 0.64, 0.40 and 0.10 VDD with 12, 4 and 9 cells a side, tail mirror
80:1, bank at 0.7 of its area, fixed capacitor 5.7 um square). A fourth
6 pF plate was added to C1 in ``lpf`` (24 pF, R and C2 unchanged), because
with 18 pF the phase margin at fast was 54.1 deg in band 4 at 0.35 V. The
model's tuning runs were given band 0's operating point as a node guess,
since the transient operating point of bands 2, 3, 6 and 7 failed at fast
on this cell without it. The pump bench's VCTRL stand-ins were set to this
cell's load.

Run
===

A work copy of the tree with these changes, on the schematic, one run a
corner:
``signoff sim signoff/anchorclock.toml model --corner C -j 1 --out build/coord/s7_model_C``
and ``signoff sim signoff/anchorclock.toml loop --corner C -j 1 --out build/coord/s7_loop_C``
for C in tt and slow. The loop run at fast was stopped before its end.

Figure
======

The model bench meets both rows at every corner, as the table shows.

.. list-table::
   :header-rows: 1

   * - Corner
     - Bandwidth over the window
     - Worst phase margin
     - KVCO over the window
   * - tt
     - 3.135 to 4.521 MHz
     - 59.38 deg
     - 564 to 857 MHz/V
   * - slow
     - 2.575 to 4.129 MHz
     - 60.25 deg
     - 495 to 842 MHz/V
   * - fast
     - 3.114 to 4.754 MHz
     - 58.78 deg
     - 532 to 839 MHz/V

The transistor loop on the same cell does not settle within its runs. At tt
the lock run drifts by -1.57 ps over its last 20 cycles (the bench needs
1 ps), the step run drifts by -6.06 ps before its step (2 ps needed), and
both runs take about 227,000 accepted steps against 220,000. At slow the
lock run settles (0.56 ps spread, static error -0.84 ps, 8.51 mW) but the
step run drifts by -3.28 ps before its step, so no agreement is printed.
VCTRL settles 7 to 10 mV above the preset at tt, so the preset, which comes
from tuning runs timed 30 to 35 ns after the start, is about 6 MHz off for
this cell. A run of the model's loop at tt from a 5 MHz start error (a
scratch script, not a project file) gives a
drift of about 4 ps over cycles 40 to 60 with either C1, and 0.8 ps over
cycles 92 to 112 with 24 pF against 0.3 ps with 18 pF. The change is not
in the design. The rows stay missed with the figures of the present
oscillator.

A further run in a copy of the tree took the loop bench's settled tuning
runs over tank cycles 1216 to 1280 (about 190 to 200 ns after the start) in
place of 192 to 224. The preset at tt moved from 0.6476 to 0.6570 V and its
error from 5.25 to 1.09 MHz, and the loop then locks at tt (spread 1.11 ps,
lock drift -0.54 ps, static error 0.24 ps, pre-step drift -0.93 ps,
agreement 7.29 %, power 10.44 mW). Both runs still take about 227,500
accepted steps against the 220,000 budget, and slow and fast were not run
with that change, so the cell is not in the design yet. Run:
``signoff sim signoff/anchorclock.toml loop --corner tt -j 1 --out build/cand_loop_tt``
in that copy.
