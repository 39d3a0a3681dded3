=====================================================================
vco_pushing, attempt 3: cascoded master bias, low-density gate feeds
=====================================================================

Change
======

Attempt 2 was taken further in scratch copies of ``spice/vco.spice`` and
``spice/bias.spice`` (``build/push/v3/``, not committed).

- The beta-multiplier core of the bias copy has NMOS cascodes on both
  branches (XM1C 8/0.5 um, XM2C 32/0.5 um) and PMOS cascodes on both
  (XM3C, XM4C 8/0.5 um), with their gates on two small diodes fed from the
  core (``vcn`` about 0.59 V, ``vcp`` about 0.33 V at tt). The IBVCO output
  has its own PMOS cascode (XM7C 40/0.5 um). R1 is 22 um long, which keeps
  IBVCO at 51 uA at tt.
- The gate reference current in the cell is 2 x IBVCO (103 uA), and every
  PMOS feed runs at a quarter of the current density of attempt 2, so the
  part b feed stays in saturation with 0.22 V across it at tt. Part b is
  fed 103 uA (160/1 um) into two stacked 10/0.2 um replicas, part c 412 uA
  (640/1 um) into its replica on 333 ohm.
- Part a is unchanged.

The operating points without oscillation (tt, 27 C, VDD 1.17 to 1.23 V)
give the slopes in the table below.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Present cell
     - Attempt 3
   * - ``vga``
     - 0.90 V/V
     - 0.90 V/V
   * - ``vgb``
     - 0.60 V/V
     - 0.058 V/V
   * - ``vgc``
     - 0.25 V/V
     - 0.037 V/V
   * - IBVCO
     - 2.5 % over 60 mV
     - 0.17 % over 60 mV
   * - IBVCO, ss, wcs, 125 C, 1.11 to 1.17 V
     - 2.7 % over 60 mV
     - 0.9 % over 60 mV

A cascode on the IBVCO output alone would not have been enough, because
the core current itself moved 2.2 % over 60 mV (M2 and M3 see the supply
step on their drains).

Run
===

``signoff sim build/push/push.toml push3 -D cellset=v3 --corner tt -j 1 --out build/push/runs/v3_tt``,
the private pushing run described in attempt 2, and the same with
``push4 --corner slow`` (band 4, run ``v3_slow``) and ``push3 --corner fast``
(band 3, run ``v3_fast``). Two diagnostic runs held ``vga`` with a source at
its 1.20 V value (cell set ``d1``, run ``d1_tt``), once more with the buffer
supply left at 1.20 V (deck ``push3nb``, run ``d1nb_tt``).

Figure
======

The results are given in the table below.

.. list-table::
   :header-rows: 1

   * - Run
     - Corner, band
     - f at 200 ns
     - Pushing
     - Settling, 30 to 200 ns
   * - v3_tt
     - tt, 3
     - 6.41468 GHz
     - -870 MHz/V
     - 0.208 MHz
   * - v3_slow
     - slow, 4
     - 6.33617 GHz
     - -993 MHz/V
     - 0.191 MHz
   * - v3_fast
     - fast, 3
     - 6.37029 GHz
     - -755 MHz/V
     - 0.139 MHz
   * - d1_tt, ``vga`` held
     - tt, 3
     - 6.41451 GHz
     - -439 MHz/V
     - 0.104 MHz
   * - d1nb_tt, ``vga`` held, buffer supply fixed
     - tt, 3
     - 6.41451 GHz
     - -362 MHz/V
     - 0.104 MHz

Parts b, c and the bias current now give little. What is left at tt is
part a (about -430 MHz/V), the buffer supply (about -77 MHz/V, through the
input capacitance of ``vcobuf``) and the rest of the core (about
-360 MHz/V). The tank amplitude still rises about 0.35 V/V with the supply
at a fixed IBVCO.

The new references do not track the varactor threshold the way the VDD
taps did. At ss, wcs, -40 C and 1.14 V, ``vgb`` is 1.080 V against 1.010 V
in the present cell and its feed is starved (0.57 V/V there), and ``vgc``
rises 30 mV from -40 to 125 C at tt where the present cell's falls 76 mV.
The band drift of band plan section 3 would have to be run again.

Not checked: KVCO, band edges, start-up of the cascoded bias, the
crossings, and the power-down of the bias copy.
