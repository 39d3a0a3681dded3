=========================
anchorclock band plan
=========================

1 Design
========

The oscillator covers 6.4 GHz with eight bands, set by a three-bit binary
cap_cmim bank, and tunes inside each band with a MOS varactor on VCTRL. At
calibration the sequencer holds VCTRL at the hold point of ``vhold``
(0.479 VDD, 0.575 V at 1.2 V), counts FBH against CLK100 in the bands it
tries, and keeps the band whose count is nearest TARGET. The loop then tunes
inside the 0.35 to 0.80 V window. The band is not searched again when the
temperature changes, so a band chosen at -40 C must still reach 6.4 GHz
inside the window at 125 C, and the other way round, at every process
corner. This holds only at the supply at which the band was searched: a
supply change after the search moves the band by the supply pushing of
section 8 and can leave 6.4 GHz outside the window, so the search must run
again after the supply moves. With AUTO set, the loss of lock restarts it.

The varactor is split into three parts. Each part is AC-coupled to the tank
and its gates are biased by a diode-connected replica whose source sits on
an rppd tap of VDD, so each C-V step follows the varactor threshold over
process and temperature. The three taps spread the steps over the window,
which keeps the local KVCO within a ratio of about 1.9 where a single part
gave 3.9. The parts are listed in the table below.

.. list-table::
   :header-rows: 1

   * - Part
     - Cells a side
     - Replica tap
     - Coupling capacitor
     - Gate resistor
   * - a (gates ``gp``, ``gn``)
     - 12
     - 0.64 VDD
     - 1.10 pF
     - 750 ohm
   * - b
     - 4
     - 0.40 VDD
     - 0.37 pF
     - 2.7 kohm
   * - c
     - 8
     - 0.10 VDD
     - 0.74 pF
     - 1.5 kohm

A cell is an sg13_lv_nmos of 10/0.2 um in five fingers with the rf model.
The bank units are cap_cmim squares of 5.8, 8.2 and 11.6 um with switches of
14, 28 and 56 um, and the fixed tank capacitor is 5.7 um square. Both nodes
of every bank switch are pulled to VDD through 50 kohm, so an off switch
keeps its junctions reverse-biased under the tank swing. The tail mirror is
100:1 on IBVCO, which runs the tank near its voltage limit and holds the
least amplitude near 6.4 GHz at 0.83 V or more at every corner.

The table compares the cell now in ``spice/vco.spice`` with the single-part
core it replaced. The previous figures are from the runs of the earlier
edition of this plan. The new figures name their runs, which are listed in
section 9.

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Quantity
     - Previous core
     - Present cell
   * - Bands
     - 8, three-bit binary bank
     - 8, three-bit binary bank
   * - Step at 6.4 GHz
     - 149 to 182 MHz
     - 91 to 129 MHz (runs V)
   * - KVCO over the window, bands that reach 6.4 GHz, settled
     - 431 to 1672 MHz/V
     - 516 to 984 MHz/V (runs S)
   * - Least tank amplitude near 6.4 GHz
     - 0.62 to 0.72 V
     - 0.83 to 0.99 V (runs V)
   * - Frequency 0.5 MHz from its 200 ns value, tt
     - 40 ns after start (run P-prev)
     - 25 ns after start, 27.5 ns at every corner (runs H)
   * - Supply pushing at mid-window, tt
     - -947 MHz/V (run P-prev)
     - -938 MHz/V (run P-tt)
   * - VCTRL load, 0.35 / 0.575 / 0.80 V, tt
     - 0.69 to 0.98 pF at the ends, 0.73 to 0.76 pF mid-window
     - 1.28 / 1.08 / 0.84 pF (run L-tt)
   * - Core supply current, tt, band 3
     - 3.7 mA (run P-prev)
     - 8.5 mA (run H)
   * - Devices (MOS, rppd, cap_cmim)
     - 15, 13, 14
     - 21, 29, 20

Every figure below comes from the schematic.

2 Band reach and drift
======================

The reach of a band is how far its frequency moves from the hold point when
VCTRL goes to 0.80 V (up) or to 0.35 V (down). The drift is the change of
its frequency at the hold point between -40 and 125 C at one process corner
and supply. A band chosen at -40 C needs its upward reach at 125 C, and a
band chosen at 125 C its downward reach at -40 C.

The vco bench times each point 2 to 4 ns after the start, before the
varactor gates have settled, so its frequencies read between 8 MHz low
(ss, wcs, -40 C) and 41 MHz high (ff, bcs, -40 C) against the settled
runs of section 8. The offset is nearly the same in adjacent bands, so the
bench gives the step well. It is not the same at both temperatures, so the
drift from the bench is checked against settled runs in section 3.

The table gives the two or three bands nearest 6.4 GHz at each process
corner and passive crossing, at 1.14 V and the hold point of 0.546 V
(runs V-tt, V-slow, V-fast, V-ss_bcs, V-ff_wcs).

.. list-table::
   :header-rows: 1

   * - Corner
     - Band
     - At -40 C
     - At 125 C
     - Drift
   * - tt
     - 3 / 4 / 5
     - 6.536 / 6.411 / 6.309 GHz
     - 6.513 / 6.387 / 6.285 GHz
     - 23 / 24 / 24 MHz
   * - ss, wcs
     - 4 / 5
     - 6.451 / 6.337 GHz
     - 6.409 / 6.295 GHz
     - 42 / 42 MHz
   * - ff, bcs
     - 3 / 4
     - 6.472 / 6.362 GHz
     - 6.482 / 6.370 GHz
     - -10 / -8 MHz
   * - ss, bcs
     - 6 / 7
     - 6.433 / 6.343 GHz
     - 6.418 / 6.327 GHz
     - 15 / 16 MHz
   * - ff, wcs
     - 2 / 3
     - 6.445 / 6.329 GHz
     - 6.422 / 6.306 GHz
     - 23 / 23 MHz

At ss with wcs passives the drift is about twice that of the previous core
(22 MHz in the earlier plan). The tank amplitude there rises from 0.89 to
0.95 V between -40 and 125 C, which may account for part of it, but no run
has separated the two.

3 Search accuracy against reach
===============================

The search ends on a band whose hold-point frequency lies within half a
step plus one count of 6.4 GHz:

    e = step / 2 + f_count

A change of temperature after the search moves the band by up to the drift
D. A band chosen at -40 C below 6.4 GHz must then reach up by e + D at
125 C, and a band chosen at 125 C above 6.4 GHz must reach down by e + D at
-40 C. The margin is the least of the two reaches of the two bands nearest
6.4 GHz, less e + D. The step is the distance between those two bands at the
hold point, f_count is 50 MHz (section 6) and D is the larger drift of the
two.

The table works the rule out on the bench's bands at 1.14 V. The step is
the larger of the distances between adjacent bands near 6.4 GHz at either
temperature, and the reach is the least upward reach at 125 C and downward
reach at -40 C of those bands.

.. list-table::
   :header-rows: 1

   * - Corner
     - step / 2
     - f_count
     - D
     - e + D
     - Least reach
     - Margin
   * - tt
     - 63.0 MHz
     - 50 MHz
     - 24.4 MHz
     - 137.4 MHz
     - 164.3 MHz
     - 26.9 MHz
   * - ss, wcs
     - 56.9 MHz
     - 50 MHz
     - 42.2 MHz
     - 149.1 MHz
     - 161.4 MHz
     - 12.3 MHz
   * - ff, bcs
     - 56.1 MHz
     - 50 MHz
     - 10.3 MHz
     - 116.4 MHz
     - 169.5 MHz
     - 53.2 MHz
   * - ss, bcs
     - 45.6 MHz
     - 50 MHz
     - 15.9 MHz
     - 111.5 MHz
     - 158.6 MHz
     - 47.1 MHz
   * - ff, wcs
     - 58.0 MHz
     - 50 MHz
     - 23.1 MHz
     - 131.1 MHz
     - 177.1 MHz
     - 46.0 MHz

The rule holds on the bench's figures at every corner, with 12.3 MHz to
spare at ss with wcs passives, where the drift is largest.

Settled runs give a larger drift there. Band 4 at ss, wcs, 1.14 V and the
hold point runs at 6.4585 GHz at -40 C (staircase I_st_slow_cold_4,
interpolated) and 6.3920 GHz at 125 C (run Ip_slow_4, at 200 ns), a drift
of 66.5 MHz against 42.2 MHz from the bench, because the bench reads 7 MHz
low at -40 C and 17 MHz high at 125 C. With the settled step of 113.5 MHz
(band 5 at -40 C runs at 6.3447 GHz, run Ip_sc_5), e + D is 172.8 MHz. The
settled reaches are 173.5 MHz up for band 4 at 125 C (runs Ip_slow_4 and
Ip_slow_4_080), 186.5 MHz down for band 4 at -40 C and 177.6 MHz down for
band 5 at -40 C (runs Ip_sc_5 and Ip_sc_5_035), so the margin is about
0.7 MHz. The upward reach of band 5 at 125 C was not run settled. The
other corners were not checked with settled runs. A 10 mV error of the hold point at
about 800 MHz/V would use most of that. The vco bench checks the rule on
the actual bands as well, as ``drift_margin_mhz`` (row vco_band_drift),
and gives 49.28 MHz at tt, 56.58 MHz at slow, 79.66 MHz at fast,
85.36 MHz with ss devices and bcs passives and 85.35 MHz with ff devices
and wcs passives.

4 KVCO over the window
======================

The model judges bandwidth and phase margin at every VCTRL point of the
window, with the local KVCO of every band that reaches 6.4 GHz there. With
the pump and filter of section 5, the specification's 2.4 to 5.6 MHz and
the 55 deg phase margin ask for KVCO between about 470 and 980 MHz/V over
0.35 to 0.80 V in every such band, at every corner.

The settled KVCO comes from staircase runs that hold VCTRL for 30 ns at
0.31 V and then step it by 40 mV every 15 ns up to 0.83 V, timing the tank
over the last 8 ns of each step. The local KVCO at a point is the slope
between its two neighbours. The table gives the least and greatest figure
over the window for the bands that set the limits.

.. list-table::
   :header-rows: 1

   * - Corner
     - Band
     - Frequency, 0.35 to 0.80 V
     - KVCO
     - Amplitude
   * - tt
     - 3
     - 6.264 to 6.605 GHz
     - 637 to 848 MHz/V
     - 1.02 to 1.04 V
   * - ss, -40 C, 1.14 V
     - 4
     - 6.272 to 6.643 GHz
     - 580 to 984 MHz/V
     - 0.87 to 0.90 V
   * - ff, bcs, -40 C, 1.26 V (fast)
     - 4
     - 6.093 to 6.405 GHz
     - 516 to 774 MHz/V
     - 0.98 to 1.01 V
   * - ss, bcs, 125 C, 1.14 V
     - 7
     - 6.166 to 6.477 GHz
     - 534 to 780 MHz/V
     - 0.98 to 0.99 V
   * - ff, wcs, -40 C, 1.26 V
     - 1
     - 6.271 to 6.635 GHz
     - 607 to 889 MHz/V
     - 0.89 to 0.92 V

Over these runs KVCO spans 516 to 984 MHz/V, a ratio of 1.9. The peak
at ss, -40 C, 1.14 V is 4 MHz/V over the guide. The frequency column is
interpolated at the window ends from the 40 mV steps.

The C-V steps follow the taps, which are fractions of VDD, while the window
is fixed in volts. At 1.14 V the steps sit lower in the window and KVCO
peaks near 0.43 V, at 1.26 V they sit higher and KVCO peaks near 0.55 to
0.67 V. A smaller tank swing sharpens the averaged C-V steps, which is why
the 100:1 tail was chosen (at 80:1 the peak at ss, -40 C, 1.14 V was
1064 MHz/V with a swing of 0.78 V). Taps on a reference that follows neither
VDD nor temperature would align the corners, and would also remove most of
the supply pushing (section 8).

5 Loop filter
=============

The bandwidth is the open-loop unity-gain frequency fc, as the architecture
defines it (section 4). With C1/C2 about 15, C2 counting the VCTRL load, the
crossover is

    fc = Icp R KVCO / (2 pi N) x C1 / (C1 + C2)

Icp R stays 1.15 V (130 uA x 8.85 kOhm), which puts fc near 0.0054 MHz for
each MHz/V of KVCO. C1 is 24 pF in four plates of 6 pF, R 8.85 kohm and the
drawn C2 0.15 pF. The zero lies at 0.75 MHz, about a sixth of the largest fc
and a quarter of the smallest.

The vctrl bench gives the capacitance on VCTRL besides the filter in the
table below (runs L-tt, L-slow, L-fast).

.. list-table::
   :header-rows: 1

   * - Corner
     - At 0.35 V
     - At 0.575 V
     - At 0.80 V
   * - tt
     - 1283 fF
     - 1083 fF
     - 842 fF
   * - slow
     - 1225 fF
     - 1014 fF
     - 792 fF
   * - fast
     - 1358 fF
     - 1167 fF
     - 951 fF

With the drawn C2 the largest C2 is 1.50 pF, so C1/C2 is at least 16.

The model bench meets the bandwidth and phase margin at tt, slow and fast
(runs M-tt, M-slow, M-fast), as the next table shows. Each figure is the
worst over the window and the bands that reach 6.4 GHz.

.. list-table::
   :header-rows: 1

   * - Corner
     - Bandwidth
     - Phase margin
     - KVCO (model)
   * - tt
     - 4.6898 MHz (band 2, 0.50 V)
     - 58.515 deg (band 2, 0.45 V)
     - 605.59 to 896.04 MHz/V
   * - slow
     - 2.7706 MHz (band 5, 0.80 V)
     - 59.301 deg (band 3, 0.40 V)
     - 535.72 to 898.70 MHz/V
   * - fast
     - 4.9633 MHz (band 1, 0.55 V)
     - 57.606 deg (band 1, 0.50 V)
     - 529.41 to 888.42 MHz/V

The tuning curves of these runs are drawn in ``tuning_curves.png``
(``python3 doc/plot_tuning.py --runs build/model_{corner}``).

6 Count window
==============

FBH is the oscillator divided by 64, 100 MHz at lock. A window of 128 CLK100
cycles lasts 1.28 us and counts 128 FBH cycles at 6.4 GHz, which is TARGET.
One count is 64 / 1.28 us = 50 MHz at the oscillator. A 256-cycle search
window would halve f_count to 25 MHz, but it does not fit the lock-time
limit (section 7).

7 Lock time from reset
======================

The lock time from reset is budgeted below in CLK100 cycles of 10 ns.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Step
     - Cycles
     - Time
   * - Start-up wait (bias, tank, held VCTRL)
     - 256
     - 2.56 us
   * - Search, 4 x (16 + 128)
     - 576
     - 5.76 us
   * - Acquisition, from the model
     -
     - 2.00 us
   * - Lock detection, 6 x 128
     - 768
     - 7.68 us
   * - Total
     -
     - 18.00 us

This leaves 2.0 us against the specification's 20 us. The lock detector
needs six windows because a held error of a third of a count a window must
be caught (the dead-pump case of the logic bench). The model bench's
lock-time run on the present cell gives 16.15 us at tt, slow and fast
(runs M-tt, M-slow, M-fast).

8 Settling and supply
=====================

The frequency at a held VCTRL settles as the varactor gates recover from
the drop of the tank common mode at start-up. Runs H hold VCTRL for 200 ns
in the band nearest 6.4 GHz and time the tank over 5 ns windows. The table
gives the error against the frequency at 200 ns of the window ending at the
time named, and the earliest window end after which every window stays
within 0.5 MHz.

.. list-table::
   :header-rows: 1

   * - Corner
     - Band
     - VCTRL
     - f at 200 ns
     - At 20 ns
     - At 25 ns
     - At 30 ns
     - Earliest
   * - tt
     - 3
     - 0.35 / 0.575 / 0.80 V
     - 6.2641 / 6.4464 / 6.6058 GHz
     - +0.64 / +0.81 / +0.87 MHz
     - +0.16 / +0.25 / +0.29 MHz
     - 0.00 / +0.08 / +0.08 MHz
     - 22.5 / 22.5 / 25 ns
   * - ss, wcs, 125 C, 1.14 V
     - 4
     - 0.35 / 0.546 / 0.80 V
     - 6.2312 / 6.3920 / 6.5655 GHz
     - +0.31 / +0.43 / +0.30 MHz
     - +0.06 / +0.14 / +0.10 MHz
     - +0.02 / +0.05 / +0.01 MHz
     - 20 / 20 / 20 ns
   * - ff, bcs, -40 C, 1.26 V
     - 3
     - 0.35 / 0.604 / 0.80 V
     - 6.1895 / 6.3728 / 6.5161 GHz
     - +0.86 / +1.04 / +1.22 MHz
     - +0.25 / +0.33 / +0.40 MHz
     - +0.08 / +0.11 / +0.14 MHz
     - 22.5 / 25 / 25 ns
   * - ss, wcs, -40 C, 1.14 V
     - 5
     - 0.35 / 0.546 / 0.80 V
     - 6.1670 / 6.3447 / 6.5225 GHz
     - -1.44 / -1.52 / -1.55 MHz
     - -0.64 / -0.68 / -0.66 MHz
     - -0.26 / -0.27 / -0.29 MHz
     - 27.5 / 27.5 / 27.5 ns
   * - ff, bcs, 125 C, 1.14 V
     - 3
     - 0.546 V
     - 6.4571 GHz
     - +0.15 MHz
     - +0.01 MHz
     - -0.07 MHz
     - 17.5 ns
   * - ss, bcs, 125 C, 1.14 V
     - 6
     - 0.546 V
     - 6.4061 GHz
     - +0.10 MHz
     - +0.04 MHz
     - +0.01 MHz
     - 15 ns
   * - ff, wcs, -40 C, 1.26 V
     - 2
     - 0.604 V
     - 6.3447 GHz
     - +1.34 MHz
     - +0.43 MHz
     - +0.08 MHz
     - 25 ns

A tuning run timed over 25 to 30 ns after the start reads within 0.29 MHz
of the frequency at 200 ns at every corner and VCTRL run, and the earliest
window end that meets 0.5 MHz everywhere is 27.5 ns. At 10 ns the error is
still 2.8 to 14.8 MHz, so a timing point of 5 to 10 ns is not reached. The
frequency between 60 and 200 ns moves by 0.06 MHz at most.

Runs P hold VCTRL at 0.575 V in the band nearest 6.4 GHz and step the
supply of the oscillator and the bias block from its nominal value up by
30 mV at 40 ns and down to 30 mV below nominal at 80 ns, timing the tank
over the last 10 ns of each level. The buffer and divider stay at the
nominal supply. The pushing is the frequency difference over 60 mV.

.. list-table::
   :header-rows: 1

   * - Corner
     - Band
     - At VDD + 30 mV
     - At VDD - 30 mV
     - Pushing
   * - tt
     - 3
     - 6.41942 GHz
     - 6.47571 GHz
     - -938 MHz/V
   * - slow
     - 4
     - 6.38583 GHz
     - 6.44501 GHz
     - -986 MHz/V
   * - fast
     - 3
     - 6.32694 GHz
     - 6.37436 GHz
     - -790 MHz/V

The 150 MHz/V needed is missed at every corner. On an earlier copy of this
cell with an 80:1 tail (vco_pushing attempt 1) the replica taps and feeds
on VDD gave about two thirds of the pushing, the bias current's own supply
dependence about 100 MHz/V and the core about 200 MHz/V. The tank runs near its voltage
limit with the 100:1 tail, so its amplitude also follows VDD (1.046 against
1.015 V at tt). The fix needs gate-bias taps on a reference that holds
against both supply and temperature, which the kit's rppd and MOS devices
alone do not give, and a tail current with less supply dependence.

9 Runs
======

The runs behind every figure are listed below. All are schematic runs.
Scratch runs use ``build/osc/char.py`` (not a project file), which writes a
deck with the vco bench's loads (coil, ``vcobuf``, ``tspc_div2``, the latch
clock inverter and wire capacitors), the real bias block, VCTRL held from a
source through 1 kohm and 0.4 pF and the kit's corner libraries, and times
the tank from its zero crossings.

.. list-table::
   :header-rows: 1

   * - Run
     - Command
     - Conditions
   * - V-tt, V-slow, V-fast
     - ``signoff sim signoff/anchorclock.toml vco --corner C -j 1 --out build/vco_C``, which also runs the rows' crossings at 1.14 V, -40 and 125 C
     - tt, slow, fast and their crossings
   * - V-fast_hot
     - ``signoff sim signoff/anchorclock.toml vco --corner fast --at temp=125 --at vdd=1.14 -j 1 --out build/vco_fast_hot``
     - ff, bcs, 125 C, 1.14 V
   * - V-ss_bcs, V-ff_wcs
     - ``signoff sim build/cfg/osc.toml vco --corner C -j 1 --out build/vco_C``, where ``build/cfg/osc.toml`` (not a project file) is the project's configuration with the two corners added
     - ss with bcs passives, 1.14 V, 125 C; ff with wcs passives, 1.26 V, -40 C; both at the rows' crossings
   * - L-tt, L-slow, L-fast
     - ``signoff sim signoff/anchorclock.toml vctrl --corner C -j 1 --out build/vctrl_C``
     - tt, slow, fast
   * - M-tt, M-slow, M-fast
     - ``signoff sim signoff/anchorclock.toml model --corner C -j 1 --out build/model_C``
     - tt, slow, fast
   * - S
     - ``python3 build/osc/char.py build/osc/cells/vI.spice C B build/osc/runs/I_st_C_B --stairs 0.31:0.83:0.04:15:30``
     - section 4
   * - H
     - ``python3 build/osc/char.py build/osc/cells/vI.spice C B build/osc/runs/Ip_C_B --vctrl V``, 200 ns
     - section 8
   * - P
     - ``python3 build/osc/char.py build/osc/cells/vI.spice C B build/osc/runs/Ipush_C_B --vctrl 0.575 --vddstep 40:0.03,80:-0.03 --stop 120``
     - section 8
   * - P-prev
     - as H and P with ``build/osc/cells/P.spice``, the ``vco`` of commit 6c3617b, runs ``P_tt_3_prof`` and ``Ppush_tt_3``
     - tt, band 3, 0.575 V

The scratch cell ``build/osc/cells/vI.spice`` is the same netlist as
``spice/vco.spice`` at commit 7347a30, without its comments.
