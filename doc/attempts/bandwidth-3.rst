======================================================================
bandwidth, attempt 3: three varactor parts, tail 80:1, present bank
======================================================================

Change
======

The varactor of ``vco`` was split into three parts, each with its own
diode-connected replica bias whose source sits on one shared rppd ladder
from VDD, at 0.66, 0.533 and 0.10 VDD with 6, 8 and 7 cells a side. Every
bias device of a part, its gate feeds and its coupling capacitor were scaled
from the single-part core by the part's share of the 22 cells, and the
coupling capacitors were made 1.5 times larger in area. The tail mirror was
raised from 46:1 to 80:1, which lifts the least tank amplitude from 0.53 to
0.80 V differential peak and narrows its spread over the corners from 1.66
to 1.28. The bank and the fixed capacitor were left as they were.

Run
===

Schematic runs of a work copy of the cell (``build/vco3/work/vA.spice``,
not a project file) with a work deck that holds VCTRL at 0.33 V for 36 ns
and then steps it by 40 mV every 20 ns up to 0.81 V, timing the tank over
the last 10 ns of each step. The deck carries the vco bench's load (coil,
``vcobuf``, ``tspc_div2``, the latch clock inverter and the wire
capacitors) and the real bias block. For a corner C and band B:
``python3 build/vco3/work/char.py build/vco3/work/vA.spice C B build/vco3/work/r/vA_C_B``.
A single held 42 ns run at 0.37 V agrees with the staircase within 0.85 MHz
on the present core.

Figure
======

The table gives the least and greatest local KVCO over 0.35 to 0.80 V of
one band near 6.4 GHz at each corner (40 mV steps, settled).

.. list-table::
   :header-rows: 1

   * - Corner
     - Band
     - Frequency over the window
     - KVCO
     - Amplitude
   * - tt
     - 3
     - 6.213 to 6.513 GHz
     - 523 to 710 MHz/V
     - 0.94 to 0.99 V
   * - slow
     - 3
     - 6.255 to 6.561 GHz
     - 511 to 736 MHz/V
     - 0.94 to 0.98 V
   * - fast
     - 3
     - 6.173 to 6.460 GHz
     - 387 to 675 MHz/V
     - 0.91 to 0.97 V
   * - ss, -40 C, 1.14 V
     - 3
     - 6.303 to 6.645 GHz
     - 541 to 833 MHz/V
     - 0.86 to 0.90 V
   * - ff, 125 C, 1.14 V
     - 3
     - 6.228 to 6.552 GHz
     - 549 to 762 MHz/V
     - 0.91 to 0.99 V
   * - ss, bcs passives
     - 5
     - 6.194 to 6.478 GHz
     - 468 to 680 MHz/V
     - 1.00 to 1.03 V
   * - ff, wcs passives
     - 2
     - 6.167 to 6.478 GHz
     - 386 to 750 MHz/V
     - 0.80 to 0.85 V

Over all corners KVCO spans 386 to 833 MHz/V, against the 470 to 980 MHz/V
that the bandwidth and phase margin need. The lowest part sits too low, so
at 1.26 V (fast and ff with wcs passives) KVCO falls to 386 MHz/V at
0.35 V, and at 1.14 V and 125 C the top of the window falls to 468 MHz/V.
The bands sit about 110 MHz lower than on the present core, and the reach
from the hold point is about 145 MHz each side, which the present step of
150 to 180 MHz does not cover for the drift check. The change was not kept
as it stands.
