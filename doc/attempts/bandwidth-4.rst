=====================================================================
bandwidth, attempt 4: three varactor parts, bank at 0.7, tail 80:1
=====================================================================

Change
======

As attempt 3, with the parts moved and the bank resized. The replica taps
are at 0.64, 0.42 and 0.10 VDD with 12, 4 and 7 cells a side. The bank
capacitors and switches were scaled to 0.7 of their area (cap_cmim 5.8, 8.2
and 11.6 µm square, switches 14, 28 and 56 µm) and the fixed capacitor was
set to 6.3 µm square, so that the step at 6.4 GHz falls to about 105 to
125 MHz and 6.4 GHz lies between bands 3 and 4 at the hold point at tt.

Run
===

Schematic runs of a work copy of the cell (``build/vco3/work/vB.spice``,
not a project file) in the staircase deck of attempt 3:
``python3 build/vco3/work/char.py build/vco3/work/vB.spice C B build/vco3/work/r/vB_C_B``
for every band whose frequency at 0.575 V lies within 170 MHz of 6.4 GHz
(found with 14 ns runs at 0.575 V). Bands that did not reach 6.4 GHz in the
window are left out of the table.

Figure
======

The table gives the least and greatest local KVCO over 0.35 to 0.80 V of
the bands that reach 6.4 GHz (40 mV steps, settled).

.. list-table::
   :header-rows: 1

   * - Corner
     - Bands
     - KVCO
   * - tt
     - 3, 4
     - 527 to 800 MHz/V
   * - slow
     - 3, 4, 5
     - 527 to 829 MHz/V
   * - ss, -40 C, 1.14 V
     - 4, 5
     - 539 to 915 MHz/V
   * - ss, bcs passives
     - 5, 6
     - 531 to 788 MHz/V
   * - ff, wcs passives
     - 1, 2
     - 458 to 875 MHz/V

Over these corners KVCO spans 458 to 915 MHz/V. Only the low end at ff
with wcs passives misses the 470 MHz/V needed, in band 2 at 0.35 V, where
the taps have moved up with the 1.26 V supply. The runs at fast and at ff,
125 C, 1.14 V were stopped in favour of attempt 5, and band 6 at ss,
-40 C and band 7 at ss with bcs passives were not run. The change was
carried into attempt 5 with one more cell in the bottom part.
