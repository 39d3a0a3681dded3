=====================================================================
vco_pushing, attempt 7: part a gate bias from a reference, 1.055 V
=====================================================================

Change
======

The cell of attempt 6 with part a biased like part b, in
``build/push/v7/vco_a7.spice`` (not committed). The VDD ladder (XRDa1,
XRDa2) and the VDD feed XRRa are removed. ``vga`` is fed 206 uA by a PMOS
mirror of the gate reference current (320/1 um in 32 fingers) into two
stacked 12/0.2 um replicas in two fingers each. The gate then sits at
1.055 V at tt instead of 1.177 V, which leaves the feed 0.15 V of
headroom. The number of part a cells is unchanged.

The operating points without oscillation give the values of ``vga`` in
the table below, at each corner's own supply and slope over 60 mV.

.. list-table::
   :header-rows: 1

   * - Corner
     - Present cell
     - Attempt 7
   * - tt, 27 C, 1.20 V
     - 1.177 V, 0.90 V/V
     - 1.055 V, 0.17 V/V
   * - ss, wcs, 125 C, 1.14 V
     - 1.114 V, 0.91 V/V
     - 1.055 V, 0.62 V/V
   * - ss, wcs, -40 C, 1.14 V
     - 1.139 V, 0.99 V/V
     - 1.101 V, 0.71 V/V
   * - ff, bcs, -40 C, 1.26 V
     - 1.230 V, 0.88 V/V
     - 1.000 V, 0.05 V/V

At ss the two stacked replicas need more than the feed can give, so the
feed is starved and ``vga`` follows the supply again.

Run
===

The whole vco bench at tt,
``signoff sim build/push/push.toml vco -D cellset=v7 --corner tt -j 1 --out build/push/runs/v7_full_tt``
(``benches/vco.spice`` with the scratch cells, 1167 s of CPU), and the
private pushing run of attempt 2 at slow and fast on band 4
(``push4 --corner slow``, run ``v7_slow``, and ``push4 --corner fast``,
run ``v7_fast``).

Figure
======

The vco bench at tt gives the figures in the table below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Attempt 7
   * - dead_points
     - 0
   * - f_low_ghz, f_high_ghz
     - 5.905, 7.020
   * - overlap_pct
     - 66.4
   * - kvco_min_mhz_v, kvco_max_mhz_v (bands 2 to 5)
     - 568, 949
   * - amp_min_v
     - 0.966
   * - drift_margin_mhz
     - 98.4
   * - settle_mhz (band 4; 0.35 V, hold point, 0.80 V)
     - 0.608 (0.540, 0.544, 0.608)
   * - pushing_mhz_v (band 4)
     - -320

The pushing runs at the other corners are given below.

.. list-table::
   :header-rows: 1

   * - Run
     - f at 200 ns
     - Pushing
     - Settling, 30 to 200 ns
   * - v7_slow (band 4)
     - 6.33746 GHz
     - -721 MHz/V
     - 0.930 MHz
   * - v7_fast (band 4)
     - 6.43289 GHz
     - -200 MHz/V
     - 0.154 MHz

A part a gate that ignores the supply takes the pushing at tt to
-320 MHz/V, with KVCO still inside 470 to 980 MHz/V. The settling fails at
tt (0.61 MHz against 0.5 MHz) and at slow. At slow the part a feed is
starved, so the pushing there is still -721 MHz/V. Two stacked replicas
move by about two thresholds over process (1.101 V at ss, -40 C against
1.000 V at ff, -40 C), so a single replica on a tap that holds against the
supply and temperature would be needed to keep the feed in saturation at
ss.

Not checked: KVCO, band edges and drift at slow and fast, the crossings,
and start-up.
