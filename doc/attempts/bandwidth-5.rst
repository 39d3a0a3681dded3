=====================================================================
bandwidth, attempt 5: bottom part of 8 cells, fixed capacitor 6.0 µm
=====================================================================

Change
======

As attempt 4, with 8 cells in the bottom part (tap 0.10 VDD) instead of 7,
and the fixed capacitor reduced from 6.3 to 6.0 µm square to keep the bands
where they were. The top and middle parts keep 12 cells at 0.64 VDD and 4
cells at 0.42 VDD.

Run
===

Schematic runs of a work copy of the cell (``build/vco3/work/vC.spice``,
identical to ``build/vco3/vco_C.spice``) in the staircase deck of attempt 3:
``python3 build/vco3/work/char.py build/vco3/work/vC.spice C B build/vco3/work/r/vC_C_B``.
The bands were those of attempt 4 that reach 6.4 GHz, the outermost first.
The vco bench as committed (2.5 to 4 ns timing) was run on the same cell
for the rows, for example
``signoff sim build/cfg/vco3.toml vco_early --corner slow --at temp=-40 -j 1 --out build/vco3/early_slow_cold``,
where ``vco_early`` is a copy of that bench in the private configuration.

Figure
======

The table gives the least and greatest local KVCO over 0.35 to 0.80 V of
the bands run that reach 6.4 GHz (40 mV steps, settled).

.. list-table::
   :header-rows: 1

   * - Corner
     - Bands run
     - KVCO
   * - tt
     - 3, 4
     - 555 to 820 MHz/V
   * - slow
     - 5
     - 531 to 767 MHz/V
   * - fast
     - 4
     - 450 to 740 MHz/V
   * - ss, -40 C, 1.14 V
     - 4 (6 does not reach 6.4 GHz)
     - 576 to 938 MHz/V
   * - ss, bcs passives
     - 7
     - 510 to 741 MHz/V
   * - ff, wcs passives
     - 1, 2
     - 491 to 882 MHz/V

Over these bands KVCO spans 450 to 938 MHz/V. The low end at fast, in band
4 at 0.35 V, misses the 470 MHz/V needed. Every row of the committed vco
bench was met at tt, slow, fast, ss at -40 C and 1.14 V, ff at 125 C and
1.14 V, and both passive crossings (dead_points 0, band edges, overlap at
least 63 %, drift margin at least 33.3 MHz). The cell was put into a work copy of the tree and
then replaced by attempt 6. Bands 3 and 4 at slow, 5 at ss at -40 C, 2 and
3 at fast, 5 and 6 with bcs passives and every band at ff, 125 C, 1.14 V
were not run.
