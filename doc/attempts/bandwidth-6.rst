=====================================================================
bandwidth, attempt 6: bottom part of 9 cells, middle tap at 0.40 VDD
=====================================================================

Change
======

As attempt 5, with 9 cells in the bottom part, the middle part's tap
lowered from 0.42 to 0.40 VDD, and the fixed capacitor reduced from 6.0 to
5.7 µm square to keep the bands where they were. The top part keeps 12
cells at 0.64 VDD. Attempt 7 puts this cell into the loop.

Run
===

Schematic runs of the cell (work copy ``build/vco3/work/vD.spice``,
the cell of attempt 7) in the staircase deck of attempt 3:
``python3 build/vco3/work/char.py build/vco3/work/vD.spice C B build/vco3/work/r/vD_C_B``.
Only the band and corner that set each limit in attempt 5 were run: the
lowest band that reaches 6.4 GHz at fast and with wcs passives (the low
end), the highest such band at ss, -40 C, 1.14 V (the peak) and the lowest
such band with bcs passives (the top of the window).

Figure
======

The table gives the least and greatest local KVCO over 0.35 to 0.80 V
(40 mV steps, settled).

.. list-table::
   :header-rows: 1

   * - Corner
     - Band
     - Frequency over the window
     - KVCO
     - Amplitude
   * - fast
     - 4
     - 6.115 to 6.419 GHz
     - 492 to 753 MHz/V
     - 0.92 to 0.98 V
   * - ss, -40 C, 1.14 V
     - 4
     - 6.275 to 6.636 GHz
     - 568 to 970 MHz/V
     - 0.85 to 0.89 V
   * - ff, wcs passives
     - 2
     - 6.178 to 6.516 GHz
     - 541 to 843 MHz/V
     - 0.80 to 0.86 V
   * - ss, bcs passives
     - 7
     - 6.147 to 6.446 GHz
     - 508 to 766 MHz/V
     - 1.00 to 1.02 V

In these runs KVCO spans 492 to 970 MHz/V, inside the 470 to 980 MHz/V
that the bandwidth and phase margin need. Held runs of 60 ns, timed over
the last 10 ns, check the two limits. At ss, -40 C, 1.14 V, band 4 runs at
6.29501, 6.33407 and 6.37279 GHz with VCTRL at 0.37, 0.41 and 0.45 V, which
gives 976.5 MHz/V at 0.39 V, only 3.5 MHz/V under the limit. With wcs
passives, band 2 runs at 6.16464 and 6.18958 GHz at 0.33 and 0.37 V, which
gives 623 MHz/V at 0.35 V, where the staircase read 541 MHz/V because its
first step is still settling after start-up. At fast, band 4 runs at
6.10322 and 6.12548 GHz at 0.33 and 0.37 V, which gives 557 MHz/V at
0.35 V against 492 MHz/V from the staircase. With the held figures the
limits are 508 MHz/V (bcs passives, band 7 at 0.79 V, from the staircase)
and 976.5 MHz/V. The held runs were made as
follows, with the point changed for each run:
``python3 build/vco3/work/char.py build/vco3/work/vD.spice slow_cold 4 build/vco3/work/r/vD_held_slow_cold_4_0.41 --points 0.41:0.41:0.04 --first 60 --meas 10``.

The other bands and corners were not run on this cell. Attempt 5 differs
only in the bottom and middle parts, so they are expected to lie between
these limits, but that is not shown.

The vco bench as committed (2.5 to 4 ns timing) gives dead_points 0 on
this cell at ss, -40 C, 1.14 V, slow, ss with bcs passives and ff with wcs
passives, with drift margins of 44.8, 102.3, 84.7 and 38.8 MHz, for example
``signoff sim build/cfg/vco3.toml vco_early --corner slow --at temp=-40 -j 1 --out build/vco3/D_early_slow_cold``.
