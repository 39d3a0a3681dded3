=====================================================================
vco_pushing, attempt 4: tail mirror back to 80:1 on attempt 3
=====================================================================

Change
======

The cell of attempt 3 with the tail mirror at 80:1 (XMT 480/0.4 um in 80
fingers) instead of 100:1, in ``build/push/v4/`` (not committed). At 100:1
the tank runs near its voltage limit, so its amplitude follows the supply.
With less tail current the amplitude is set by the current, which
attempt 3 holds within 0.17 % over 60 mV.

Run
===

``signoff sim build/push/push.toml push3 -D cellset=v4 --corner tt -j 1 --out build/push/runs/v4_tt``,
the private pushing run of attempt 2 (band 3, hold point, supplies
stepped by 30 mV either side).

Figure
======

The results at tt are compared with attempt 3 in the table below.

.. list-table::
   :header-rows: 1

   * - Run
     - f at 200 ns
     - Amplitude at 200 ns
     - Amplitude slope
     - Pushing
     - Settling, 30 to 200 ns
   * - v3_tt (100:1)
     - 6.41468 GHz
     - 1.013 V
     - 0.35 V/V
     - -870 MHz/V
     - 0.208 MHz
   * - v4_tt (80:1)
     - 6.46732 GHz
     - 0.907 V
     - 0.13 V/V
     - -802 MHz/V
     - -0.016 MHz

The amplitude now moves a third as much with the supply, but the pushing
falls by only 68 MHz/V, so the amplitude is not the main path left in the
core. The cell's own comment gives the reason for 100:1. At 80:1 the swing
spread 0.77 to 0.97 V over the corners, and the smaller swing lifted KVCO
to 1064 MHz/V at ss, -40 C. The amplitude of 0.907 V at tt also leaves less
margin to the 0.83 V that band plan section 1 gives as the least near
6.4 GHz. The attempt was not taken further.

Not checked: the other corners, KVCO, band edges and start-up.
