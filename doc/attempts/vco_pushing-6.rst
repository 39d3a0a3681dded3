=====================================================================
vco_pushing, attempt 6: PMOS pair gates on a VDD-referenced node
=====================================================================

Change
======

The cell of attempt 5 with the PMOS pair gate dividers returned to a node
``vpr`` below VDD instead of VSS, in ``build/push/v6/`` (not committed).
``vpr`` is a diode-connected 8/1 um PMOS from VDD loaded by a 24/0.4 um
NMOS mirror of IBVCO in four fingers, with a 10 um square cap_cmim to VSS,
and sits at 0.247 V at tt. XRP1 and XRP2 to ``vpr`` are rppd 0.5/7.5 um and
XRP3 and XRP4 to the tank 0.5/6.2 um, so the PMOS gates stay 0.24 V under
the tank common mode at tt. With the PMOS gates moving with VDD the tank
common mode follows the supply at 1.06 V/V instead of 1.34 V/V (operating
points without oscillation, tt, 27 C).

Run
===

``signoff sim build/push/push.toml push3 -D cellset=v6 --corner tt -j 1 --out build/push/runs/v6_tt``,
the private pushing run of attempt 2, and the same with ``push4 --corner
slow`` (run ``v6_slow``) and ``push3 --corner fast`` (run ``v6_fast``). The
present cell ran the same way at each corner (cell set ``cells``, runs
``base_tt``, ``base_slow`` and ``base_fast``).

Figure
======

The results are compared with the present cell in the table below.

.. list-table::
   :header-rows: 1

   * - Corner, band
     - Present cell
     - Attempt 6
     - Attempt 6 settling, 30 to 200 ns
   * - tt, 3
     - -1006 MHz/V (6.41373 GHz)
     - -618 MHz/V (6.42941 GHz)
     - 0.266 MHz
   * - slow, 4
     - -1006 MHz/V (6.36025 GHz)
     - -806 MHz/V (6.31092 GHz)
     - 0.613 MHz
   * - fast, 3
     - -887 MHz/V (6.33693 GHz)
     - -525 MHz/V (6.43229 GHz)
     - 0.046 MHz

The PMOS side adds only 28 MHz/V at tt to attempt 5. At the slow corner
the frequency moves 0.61 MHz between 30 and 200 ns, over the 0.5 MHz
allowed. The cause was not run down. The nodes ``vnr`` and ``vpr`` carry
the pair gate divider currents and so see the shift of the tank common
mode while the swing builds. Part a is still biased from VDD and gives about
-430 MHz/V at tt, so the goal of 150 MHz/V is out of reach on this path
until part a has a gate bias that ignores the supply.

Not checked: the crossings, KVCO and band edges at slow and fast, start-up,
and the band drift of band plan section 3.
