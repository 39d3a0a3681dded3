=====================================================================
vco_pushing, attempt 2: current-fed gate references for parts b and c
=====================================================================

Change
======

A scratch copy of ``spice/vco.spice`` (``build/push/v2/vco_a2.spice``, not
committed) drops the VDD ladders and VDD feeds of varactor parts b and c.
Their gate bias nodes are fed instead by PMOS mirrors of a reference current
taken from IBVCO, and each node sits on diode-connected replicas to VSS, so
no resistor ties a gate bias to VDD. Part a and the rest of the cell are
unchanged. The devices added are listed in the table below.

.. list-table::
   :header-rows: 1

   * - Device
     - Size
     - Purpose
   * - XMK, XMKC
     - 24/0.4 um, 4 fingers each
     - 4 x IBVCO (206 uA), cascode gate on ``vgb``
   * - XMPK
     - 80/1 um, 8 fingers
     - PMOS diode of the reference mirror
   * - XMPb
     - 80/1 um, 8 fingers
     - feed of part b, about 200 uA
   * - XMRb, XMRb2
     - 16/0.2 um, 2 fingers each
     - two stacked replicas, ``vgb`` at 0.987 V
   * - XMPc
     - 160/1 um, 16 fingers
     - feed of part c, about 400 uA
   * - XMRc, XRSc
     - 48/0.2 um in 32 fingers, rppd 0.5/4.4 um m=15
     - replica on 333 ohm, ``vgc`` at 0.634 V

Operating points without oscillation (ngspice ``dc`` on the bias and the
cell, tt, 27 C, VDD 1.17 to 1.23 V) give the gate bias slopes below.

.. list-table::
   :header-rows: 1

   * - Node
     - Present cell
     - Attempt 2
   * - ``vga``
     - 0.90 V/V
     - 0.90 V/V
   * - ``vgb``
     - 0.60 V/V
     - 0.22 V/V
   * - ``vgc``
     - 0.25 V/V
     - 0.15 V/V
   * - IBVCO
     - 2.5 % over 60 mV
     - 2.5 % over 60 mV

Run
===

The pushing run of ``benches/vco.spice`` alone (run 43: band 3, VCTRL
through 1 kohm at 0.479 VDD, held to 200 ns, the oscillator, bias and
buffer supplies stepped to +30 mV at 200 ns and to -30 mV at 230 ns, each
timed 30 ns after its step), in a private copy with the band fixed, with
``signoff sim build/push/push.toml push3 -D cellset=v2 --corner tt -j 1 --out build/push/runs/v2_tt``.
The present cell ran the same way (``-D cellset=cells``, run folder
``build/push/runs/base_tt``).

Figure
======

The results at tt are given in the table below.

.. list-table::
   :header-rows: 1

   * - Cell
     - f at 200 ns
     - Pushing
     - Settling, 30 to 200 ns
   * - Present cell (base_tt)
     - 6.41373 GHz
     - -1006 MHz/V
     - 0.025 MHz
   * - Attempt 2 (v2_tt)
     - 6.41236 GHz
     - -942 MHz/V
     - 0.003 MHz

The gain is only 64 MHz/V, because parts b and c move the frequency little
at mid-window. A diagnostic run with ``vga`` held by a source at its
1.20 V value in the present cell (``build/push/runs/d0_tt``) gave
-580 MHz/V, so part a alone gives about -426 MHz/V at the hold point. The
reference current still carries the 2.5 % of IBVCO, and the part b feed has
only about 0.2 V across it, which limits ``vgb``.

Not checked: KVCO, band edges, start-up, the other corners, and the
temperature drift of the new references.
