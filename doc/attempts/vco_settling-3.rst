=====================================================================
vco_settling, attempt 3: a faster tail mirror and gate network
=====================================================================

1 Change
========

The oscillator of commit 1349364 was held at a fixed VCTRL with single
node groups held by sources, to find what sets the frequency tail after
start-up. Two causes were found and four changes to ``spice/vco.spice``
followed from them.

- The tail mirror is drawn at 0.2 um instead of 0.4 um (3 and 300 um wide,
  still 100:1). The tail node jumps at start-up and kicks IBVCO through the
  tail device's Cgd. With the 0.4 um mirror IBVCO recovered through the
  diode with a time constant of about 6 ns (run ``b_sc5``: 0.4795 V at
  0.5 ns, 0.4739 V at 4 ns, 0.4697 V settled), and the tail current and
  tank common mode drifted with it.
- The varactor gate resistors are halved (375 ohm, 1.35 and 0.75 kohm).
- Part a's replica feed is four times stronger (204 ohm and a 352 um
  diode), so its node ``vga`` recovers from the gates' charge with a time
  constant of about 2 ns and sits 7.5 mV higher.
- The pair gate dividers are drawn at half (NMOS side) and a third (PMOS
  side) of their former values. By calculation this brings the RC of the
  gate levels from 1.6 and 3.3 ns down to about 1 ns.

The vco bench's timing point ``t_point`` moves from 4 to 12 ns.

2 Runs
======

Scratch runs use ``build/s3/run.py`` (not a project file). It writes a
deck with the vco bench's loads (coil, ``vcobuf``, ``tspc_div2``, the latch
clock inverter and wire capacitors), the real bias block, VCTRL through
1 kohm and 0.4 pF, the same 2 mA kick and the header and cells that
``signoff sim signoff/anchorclock.toml vco --corner C -j 1 --out
build/hdr_C`` wrote. It times the tank over 2 ns windows of rising
crossings, as the bench does, and gives the error of each window against
the last one. The earliest time is the first window end after which every
window stays within 0.5 MHz. A run is made by

``python3 build/s3/run.py build/s3/cells/CELL.spice CONDITION BAND build/s3/runs/NAME --stop 40 [--vctrl V] [--hold NODE=V]``

with ``--stop 40`` for the search and ``--stop 200`` for the final cell.
The conditions are listed below.

.. list-table::
   :header-rows: 1

   * - Condition
     - Process and passives
     - Temperature
     - VDD
     - Band
   * - tt
     - tt, typical
     - 27 C
     - 1.20 V
     - 3
   * - slow
     - ss, wcs
     - 125 C
     - 1.14 V
     - 4
   * - fast
     - ff, bcs
     - -40 C
     - 1.26 V
     - 3
   * - slowcold
     - ss, wcs
     - -40 C
     - 1.14 V
     - 5
   * - fasthot
     - ff, bcs
     - 125 C
     - 1.14 V
     - 3

VCTRL is the hold point (0.479 VDD) unless named. A 40 ns run costs 19 to
26 CPU seconds and a 200 ns run 90 to 133.

3 Figures
=========

3.1 Where the tail comes from
-----------------------------

The table gives the earliest time of 40 ns runs of the present cell with
node groups held at their settled values, and of two capacitor trials.

.. list-table::
   :header-rows: 1

   * - Run (tt, slowcold)
     - Held or added
     - tt
     - slowcold
   * - ``b_tt3``, ``b_sc5``
     - nothing
     - 21.0 ns
     - 25.0 ns
   * - ``hI_tt3``, ``hI_sc5``
     - IBVCO
     - 16.0 ns
     - 8.5 ns
   * - ``hR_tt3``, ``hR_sc5``
     - replica nodes ``vga``, ``vgb``, ``vgc``
     - 18.0 ns
     - 21.5 ns
   * - ``hIR_tt3``
     - IBVCO and the replica nodes
     - 10.5 ns
     -
   * - ``ci4_*``, ``ci12_*``
     - 4 or 12 pF from IBVCO to VSS
     - 25.5, 23.0 ns
     - 31.0, 30.5 ns
   * - ``ct2_*``, ``ct5_*``
     - 2 or 5 pF from the tail node to VSS
     - 20.5, 19.5 ns
     - 24.5, 25.5 ns

A capacitor on IBVCO slows its recovery more than it cuts the kick, and a
tail capacitor leaves the kick in place. With the mirror at 0.2 um (cell
``t2``) the slowcold run settles at 8.5 ns, as with IBVCO held, and tt at
16.5 ns. At tt the rest is part a's replica node and the gate RC. With
the gate resistors halved, holding ``vga`` alone gave 9.0 ns and holding
``vgb`` and ``vgc`` gave 13.0 ns (runs ``t2gHa_tt3`` and ``t2gHbc_tt3``).
The bank switch and buffer input nodes move too but do not set the tail.
Over 15 to 40 ns the off switch node of band 3 rises by 18 mV while the
frequency moves by less than 0.1 MHz (``t2rg_tt3``). Tying the buffer's
input bias resistors to a fixed source changed the 8 ns error from 4.74 to
4.05 MHz (``t2rB_tt3`` against ``t2r_tt3``).

The cells of the search are listed below with their 40 ns runs.

.. list-table::
   :header-rows: 1

   * - Cell
     - Change against the present cell
     - tt
     - slowcold
     - fast
   * - ``t2``
     - mirror at 0.2 um
     - 16.5 ns
     - 8.5 ns
     -
   * - ``t2r``
     - ``t2``, every replica feed four times stronger
     - 12.5 ns
     - 6.5 ns
     - 14.0 ns
   * - ``t2rg``
     - ``t2r``, gate resistors halved
     - 10.5 ns
     -
     -
   * - ``t2ga4``
     - ``t2``, gate resistors halved, part a's feed and diode four times
     - 10.0 ns
     - 9.5 ns
     - 11.0 ns
   * - ``v3``
     - ``t2ga4``, pair gate dividers at a half and a third
     -
     -
     - 10.0 ns

Cell ``t2r`` moved ``vgb`` and ``vgc`` by 92 and 151 mV and the tt
frequency by 45 MHz, so only part a's feed was kept, with its diode
widened to hold ``vga``. Cell ``t2ga4`` also settled at 9.5 ns at slow and
9.0 ns at fasthot. Doubling part b's feed or part a's once more
(``v1``, ``v2``) gained 0.5 ns at fast. Cell ``v3`` is the one carried on below.

3.2 Cell v3 over 200 ns
-----------------------

The table gives the error of cell ``v3`` at 8, 10 and 12 ns and
the earliest time, in runs of 200 ns against the window ending at 200 ns
(runs ``L_CONDITIONBAND_V``).

.. list-table::
   :header-rows: 1

   * - Condition
     - VCTRL
     - f at 200 ns
     - At 8 ns
     - At 10 ns
     - At 12 ns
     - Earliest
   * - tt
     - 0.35 / 0.575 / 0.80 V
     - 6.2362 / 6.4167 / 6.5847 GHz
     - +1.59 / +1.72 / +1.08 MHz
     - +0.51 / +0.47 / +0.23 MHz
     - +0.08 / +0.05 / -0.14 MHz
     - 10.5 / 10.0 / 9.5 ns
   * - slow
     - 0.35 / 0.546 / 0.80 V
     - 6.1871 / 6.3456 / 6.5230 GHz
     - +1.19 / +1.06 / +0.17 MHz
     - +0.46 / +0.35 / -0.04 MHz
     - +0.13 / +0.08 / -0.11 MHz
     - 10.0 / 9.5 / 7.5 ns
   * - fast
     - 0.35 / 0.604 / 0.80 V
     - 6.1608 / 6.3372 / 6.4891 GHz
     - +1.58 / +1.91 / +1.67 MHz
     - +0.55 / +0.50 / +0.43 MHz
     - +0.09 / +0.05 / -0.01 MHz
     - 10.5 / 10.5 / 10.0 ns
   * - slowcold
     - 0.35 / 0.546 / 0.80 V
     - 6.1050 / 6.2834 / 6.4628 GHz
     - -1.32 / -1.37 / -1.47 MHz
     - -0.74 / -0.79 / -0.64 MHz
     - -0.36 / -0.34 / -0.29 MHz
     - 11.5 / 11.5 / 11.0 ns
   * - fasthot
     - 0.35 / 0.546 / 0.80 V
     - 6.2653 / 6.4107 / 6.6045 GHz
     - +1.23 / +1.15 / +0.58 MHz
     - +0.24 / +0.10 / -0.10 MHz
     - -0.08 / -0.28 / -0.34 MHz
     - 9.5 / 9.5 / 8.5 ns

The earliest time that meets 0.5 MHz everywhere is 11.5 ns, set by
slowcold, where the tank amplitude and common mode still settle after
IBVCO has. At 12 ns every run is within 0.36 MHz.

The cost at the hold point is given below, against 40 ns runs of the
present cell. The tank amplitude is the differential peak in the last
window, and the supply current is that of the oscillator's own supply.

.. list-table::
   :header-rows: 1

   * - Condition
     - Amplitude, present
     - Amplitude, v3
     - Supply, present
     - Supply, v3
   * - tt
     - 1.016 V
     - 0.966 V (-4.9 %)
     - 8.54 mA
     - 9.10 mA
   * - slowcold
     - 0.862 V
     - 0.827 V (-4.1 %)
     - 6.67 mA
     - 7.18 mA
   * - fast
     - 0.991 V
     - 0.961 V (-3.0 %)
     - 9.70 mA
     - 10.47 mA

3.3 The vco bench at 12 ns
--------------------------

The vco bench was run with cell ``v3`` and ``t_point`` at 12 ns by
``signoff sim signoff/anchorclock.toml vco --corner C -j 1 --out
build/vco12_C`` for tt, slow and fast. Each corner also runs its
conditions at 1.14 V, -40 C and 125 C, which hold the two crossings (ss
and ff at -40 C and at 125 C). For comparison the present cell was run
with the same 12 ns timing at slow (``build/vco12_slow_oldcell``, in a
copy of the tree at commit 1349364 with only ``t_point`` changed). The
table gives the figures of the corners' own conditions.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
     - slow, present cell
   * - Settling, 0.35 / hold / 0.80 V
     - 0.046 / 0.107 / -0.043 MHz
     - 0.128 / 0.026 / -0.182 MHz
     - 0.083 / -0.013 / 0.016 MHz
     - 1.620 / 1.975 / 1.328 MHz
   * - Settling figure (limit 0.5 MHz)
     - 0.107 MHz
     - 0.182 MHz
     - 0.083 MHz
     - 1.975 MHz
   * - Lowest frequency
     - 5.857 GHz
     - 5.884 GHz
     - 5.831 GHz
     - 5.899 GHz
   * - Highest frequency
     - 6.964 GHz
     - 7.104 GHz
     - 6.812 GHz
     - 7.112 GHz
   * - Least overlap
     - 66.5 %
     - 62.4 %
     - 69.2 %
     - 61.7 %
   * - KVCO over the window
     - 675 to 889 MHz/V
     - 606 to 867 MHz/V
     - 596 to 862 MHz/V
     - 583 to 855 MHz/V
   * - Tank amplitude, mid and least
     - 0.965, 0.916 V
     - 0.898, 0.850 V
     - 0.969, 0.923 V
     - 0.961, 0.912 V
   * - Oscillator supply
     - 9.26 mA
     - 8.10 mA
     - 10.43 mA
     - 7.71 mA
   * - Pushing
     - -1009 MHz/V
     - -949 MHz/V
     - -946 MHz/V
     - -1006 MHz/V

The crossings are given below. Every condition has no dead point.

.. list-table::
   :header-rows: 1

   * - Condition
     - Drift margin
     - KVCO
     - Least amplitude
     - Oscillator supply
   * - tt, -40 C, 1.14 V
     - 101.3 MHz
     - 654 to 981 MHz/V
     - 0.832 V
     - 8.10 mA
   * - tt, 125 C, 1.14 V
     - 108.1 MHz
     - 657 to 883 MHz/V
     - 0.887 V
     - 9.35 mA
   * - ss, -40 C, 1.14 V
     - 86.7 MHz
     - 615 to 1026 MHz/V
     - 0.790 V
     - 7.13 mA
   * - ss, -40 C, 1.14 V, present cell
     - 14.5 MHz
     - 618 to 1005 MHz/V
     - 0.824 V
     - 6.63 mA
   * - ff, -40 C, 1.14 V
     - 86.3 MHz
     - 684 to 949 MHz/V
     - 0.870 V
     - 9.29 mA
   * - ff, 125 C, 1.14 V
     - 97.6 MHz
     - 660 to 843 MHz/V
     - 0.905 V
     - 10.92 mA

The settling row is met at every corner with the 12 ns timing, and the
present cell misses it at the same timing (1.975 MHz at slow). The band
edges, overlap and drift rows stay met. The tank amplitude falls by 4 to
7 %, with the least amplitude near 6.4 GHz at 0.79 V at ss, -40 C, 1.14 V
where it was 0.82 V, and KVCO at that condition peaks 2 % higher. The
oscillator draws 0.4 to 0.8 mA more. Pushing is missed as before.

The bench took 1082, 1019 and 1167 CPU seconds at tt, slow and fast
(``/usr/bin/time``), against 10.0, 9.5 and 10.5 CPU minutes timed at 4 ns
in the CI run at commit 75b135a, so the 12 ns timing adds about 25 CPU
minutes over the three corners. The present cell at 12 ns took 1079 s at
slow.

4 Outcome
=========

Cell ``v3`` meets the settling row at 12 ns, but it is not in the design
yet. Its 12 ns timing adds about 25 CPU minutes to the vco bench, and the
loop and model benches would then time their tuning runs at 12 ns as well.
The sign-off had no room for that beside the flag bench's new corners, and
the cell's lower amplitude would first need the divider, model and loop
benches and the whole transistor loop at slow and fast run again. The cell
is kept on the work branch ``work-settle3`` (commit c4158e1). The row stays
in the pending list with this record as its third attempt.

