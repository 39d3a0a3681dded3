=====================================================================
vco_pushing, attempt 5: NMOS pair gates shifted from a reference
=====================================================================

Change
======

The cell of attempt 3 with the NMOS pair gate level shift taken from an
internal reference instead of VDD, in ``build/push/v5/`` (not committed).
The node ``vnr`` is fed 103 uA by a PMOS mirror of the gate reference
current (160/1 um) into two stacked 10/0.2 um replicas, with a 10 um square
cap_cmim to VSS, and sits at 0.948 V at tt. XRN1 and XRN2 now run from
``vnr`` (rppd 0.5/4.2 um) and XRN3 and XRN4 to the tank are 0.5/9.3 um, so
the NMOS gates sit 0.10 V above the tank common mode at tt (0.135 V in
attempt 3).

The operating points without oscillation (tt, 27 C, VDD 1.17 to 1.23 V)
give the slopes below.

.. list-table::
   :header-rows: 1

   * - Node
     - Attempt 3
     - Attempt 5
   * - Tank common mode (``TP``)
     - 1.29 V/V
     - 1.34 V/V
   * - NMOS pair gate (``hn``)
     - 1.19 V/V
     - 0.63 V/V
   * - Tail node
     - 1.00 V/V
     - 0.28 V/V

The tail node sits at 0.212 V at tt, 24 mV lower than in attempt 3.

Run
===

``signoff sim build/push/push.toml push3 -D cellset=v5 --corner tt -j 1 --out build/push/runs/v5_tt``,
the private pushing run of attempt 2. A diagnostic run held ``vga`` with a
source at its 1.20 V value (cell set ``d5``, run ``d5_tt``).

Figure
======

The results at tt are given in the table below.

.. list-table::
   :header-rows: 1

   * - Run
     - f at 200 ns
     - Pushing
     - Settling, 30 to 200 ns
   * - v3_tt (attempt 3)
     - 6.41468 GHz
     - -870 MHz/V
     - 0.208 MHz
   * - v5_tt
     - 6.42438 GHz
     - -646 MHz/V
     - 0.156 MHz
   * - d5_tt, ``vga`` held
     - 6.42409 GHz
     - -217 MHz/V
     - 0.189 MHz

Taking the NMOS gate shift off VDD removes about 220 MHz/V, the largest
single step in the core. With part a held the cell is at -217 MHz/V, of
which about 77 MHz/V comes through the buffer supply (attempt 3).

Not checked: the other corners, the tail headroom at ss, -40 C (where the
tail fell into triode before the level shift was added), KVCO, band edges
and start-up.
