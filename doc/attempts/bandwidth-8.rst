=====================================================================
bandwidth, attempt 8: settled three-part varactor, tail 100:1
=====================================================================

Change
======

The cell of attempt 6 was rebuilt and changed as follows, and put into
``spice/vco.spice`` with C1 of 24 pF in ``spice/lpf.spice`` (R and C2 as
before, as in attempt 7).

- Both nodes of every bank switch are pulled to VDD through 50 kohm, which
  removes the 100 ns start-up tail (vco_settling attempt 1).
- The varactor gate resistors are a quarter of attempt 6 and the replica
  feeds of parts b and c four times stronger, so the gates recover from
  start-up with a time constant of about 3.5 ns instead of 10 ns.
- The tail mirror is 100:1 instead of 80:1, part c has 8 cells a side
  instead of 9 (coupling capacitor 22.2 um square) and its tap sits at
  0.10 VDD.

Part a's gates are named ``gp`` and ``gn``, which the model bench reads for
its gate-referred VCTRL. The ports are unchanged.

Run
===

Settled staircases with ``build/osc/char.py`` (not a project file), VCTRL
held 30 ns at 0.31 V and stepped by 40 mV every 15 ns to 0.83 V, the tank
timed over the last 8 ns of each step, for example
``python3 build/osc/char.py build/osc/cells/vI.spice slow_cold 4 build/osc/runs/I_st_slow_cold_4 --stairs 0.31:0.83:0.04:15:30``.
The model bench on the committed cell:
``signoff sim signoff/anchorclock.toml model --corner C -j 1 --out build/model_C``
for C in tt, slow and fast.

Figure
======

The table gives the least and greatest settled KVCO over 0.35 to 0.80 V
(40 mV steps) of the bands that set the limits in attempts 4 to 6: the
highest band that reaches 6.4 GHz at ss, -40 C, 1.14 V (the peak), the
lowest such band at fast and with bcs passives (the low end), and the
band at tt and with wcs passives that reaches furthest up.

.. list-table::
   :header-rows: 1

   * - Corner
     - Band
     - Frequency, 0.35 to 0.80 V
     - KVCO
     - Amplitude
   * - tt
     - 3
     - 6.264 to 6.605 GHz
     - 637 to 848 MHz/V
     - 1.02 to 1.04 V
   * - ss, -40 C, 1.14 V
     - 4
     - 6.272 to 6.643 GHz
     - 580 to 984 MHz/V
     - 0.87 to 0.90 V
   * - ff, bcs, -40 C, 1.26 V (fast)
     - 4
     - 6.093 to 6.405 GHz
     - 516 to 774 MHz/V
     - 0.98 to 1.01 V
   * - ss, bcs, 125 C, 1.14 V
     - 7
     - 6.166 to 6.477 GHz
     - 534 to 780 MHz/V
     - 0.98 to 0.99 V
   * - ff, wcs, -40 C, 1.26 V
     - 1
     - 6.271 to 6.635 GHz
     - 607 to 889 MHz/V
     - 0.89 to 0.92 V

Over these runs KVCO spans 516 to 984 MHz/V. The peak at ss, -40 C,
1.14 V (band 4 at 0.43 V) is 4 MHz/V over the 980 MHz/V of band plan
section 4, and the low end has 46 MHz/V to spare. The other bands and
corners were not run with the staircase. The vco bench's coarser
figures over every band that reaches 6.4 GHz lie inside this span:
616.7 to 899.5 MHz/V at tt, 565.0 to 886.8 at slow, 651.8 to 881.1 at
fast, 610.8 to 854.4 at ff, 125 C, 1.14 V, 552.9 to 832.5 with ss devices
and bcs passives and 662.8 to 926.3 with ff devices and wcs passives.

The model bench meets both rows at every corner, as the next table shows.
The bandwidth is the figure furthest from the middle of the 2.4 to 5.6 MHz
range over the window and the bands that reach 6.4 GHz.

.. list-table::
   :header-rows: 1

   * - Corner
     - Bandwidth (worst point)
     - Phase margin (worst point)
     - KVCO over the window
     - Lock time
     - ``bench_cpu_s``
   * - tt
     - 4.6898 MHz (band 2, 0.50 V)
     - 58.515 deg (band 2, 0.45 V)
     - 605.59 to 896.04 MHz/V
     - 16.15 us
     - 516.2
   * - slow
     - 2.7706 MHz (band 5, 0.80 V)
     - 59.301 deg (band 3, 0.40 V)
     - 535.72 to 898.70 MHz/V
     - 16.15 us
     - 479.4
   * - fast
     - 4.9633 MHz (band 1, 0.55 V)
     - 57.606 deg (band 1, 0.50 V)
     - 529.41 to 888.42 MHz/V
     - 16.15 us
     - 559.2

The loop bench was not run on this cell.
