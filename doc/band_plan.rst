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
corner.

The plan keeps eight bands, the three-bit bank, the 128-cycle count window
and the four search windows. It makes the bank step smaller and centres the
varactor swing on the hold point:

- The bank capacitors and their switches are scaled to 0.7 of their present
  size, so the step at 6.4 GHz falls from 149 to 182 MHz to 102 to 127 MHz.
- The fixed tank capacitor grows from 5.8 x 5.8 um to 7.7 x 7.7 um and takes
  up part of the capacitance removed from the bank, so the bands around
  6.4 GHz stay where they are.
- The source tap of the varactor's replica bias moves from 0.479 to
  0.521 VDD (about 50 mV up), so the varactor reaches about as far above the
  hold point as below it. The tap stays a fixed fraction of VDD, as the hold
  point does, so the supply moves both together.
- The varactor cells and the VCTRL load are unchanged.

These changes close the drift rule with at least 57 MHz to spare. They do not
flatten KVCO over the window, which the bandwidth and phase margin need.
Section 4 gives that requirement, the split varactors tried so far, and the
next step.

The table compares the present core, with its replica varactor bias, with
the new plan. The architecture (sections 3 and 5) gives the earlier planning
figures, a KVCO of about 650 MHz/V and lock in 11.3 us.

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Quantity
     - Present
     - New
   * - Bands
     - 8, three-bit binary bank
     - 8, three-bit binary bank
   * - Bank unit, each side
     - cap_cmim 6.95 x 6.95 um, switch 20 um
     - cap_cmim 5.8 x 5.8 um, switch 14 um
   * - Step at 6.4 GHz
     - 149 to 182 MHz
     - 102 to 127 MHz
   * - Band reach from the hold point
     - 163 to 263 MHz
     - 181 to 230 MHz
   * - Drift, -40 to 125 C, bands near 6.4 GHz
     - up to 24 MHz
     - up to 22 MHz
   * - Count window
     - 128 CLK100 cycles, 50 MHz a count
     - unchanged
   * - Search
     - four windows
     - unchanged
   * - KVCO over the window, bands that reach 6.4 GHz
     - 431 to 1672 MHz/V
     - 364 to 1615 MHz/V, 470 to 980 MHz/V needed (section 4)
   * - Icp x R
     - 1.15 V (130 uA x 8.85 kOhm)
     - unchanged
   * - Lock time from reset
     - 12.9 us
     - 12.9 us

Every figure below comes from the schematic. The runs are listed in
section 8 by name. The present figures are from the core with level-shifted
pair gates and a single-cell replica varactor bias fed to the gates through
6 kOhm. The new figures are from a trial
copy of ``vco`` with the changes above, which is not yet the cell in
``spice/``.

2 Band reach and drift
======================

The reach of a band is how far its frequency moves from the hold point when
VCTRL goes to 0.80 V (up) or to 0.35 V (down). The drift is the change of
its frequency at the hold point between -40 and 125 C at one process corner
and supply. A band chosen at -40 C needs its upward reach at 125 C, and a
band chosen at 125 C its downward reach at -40 C, so the tables give these
two. Frequencies at the hold
point are interpolated linearly between the bench's VCTRL points.

On the earlier core, whose varactor gates were biased from VDD and the tank
common mode, band 3 moved from 6.497 GHz at -40 C to 6.396 GHz at 125 C at
tt and 0.575 V, about 100 MHz (``signoff sim`` of the vco bench with
``--corner tt --at temp=-40,125``). The replica bias follows the varactor
threshold and brings the drift to the figures below.

The table gives the two bands nearest 6.4 GHz at each process corner for the
present core (runs P-tt, P-slow, P-fast).

.. list-table::
   :header-rows: 1

   * - Corner
     - Hold point
     - Band
     - At -40 C
     - At 125 C
     - Drift
     - Up at 125 C
     - Down at -40 C
   * - tt, 1.20 V
     - 0.575 V
     - 3 / 4
     - 6.530 / 6.365 GHz
     - 6.511 / 6.347 GHz
     - 20 / 18 MHz
     - 174 / 163 MHz
     - 254 / 236 MHz
   * - ss, wcs, 1.14 V
     - 0.546 V
     - 3 / 4
     - 6.528 / 6.346 GHz
     - 6.504 / 6.326 GHz
     - 24 / 20 MHz
     - 189 / 177 MHz
     - 231 / 215 MHz
   * - ff, bcs, 1.26 V
     - 0.604 V
     - 3 / 4
     - 6.516 / 6.367 GHz
     - 6.509 / 6.364 GHz
     - 7 / 4 MHz
     - 179 / 168 MHz
     - 263 / 245 MHz

The same figures for the trial copy with the new bank and bias (runs N-tt,
N-slow, N-fast) are given below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Hold point
     - Band
     - At -40 C
     - At 125 C
     - Drift
     - Up at 125 C
     - Down at -40 C
   * - tt, 1.20 V
     - 0.575 V
     - 3 / 4
     - 6.492 / 6.377 GHz
     - 6.477 / 6.365 GHz
     - 15 / 13 MHz
     - 190 / 181 MHz
     - 227 / 215 MHz
   * - ss, wcs, 1.14 V
     - 0.546 V
     - 3 / 4
     - 6.494 / 6.367 GHz
     - 6.472 / 6.349 GHz
     - 22 / 19 MHz
     - 202 / 193 MHz
     - 213 / 201 MHz
   * - ff, bcs, 1.26 V
     - 0.604 V
     - 3 / 4
     - 6.475 / 6.373 GHz
     - 6.474 / 6.375 GHz
     - 1 / -2 MHz
     - 195 / 187 MHz
     - 230 / 218 MHz

The band set still covers 6.4 GHz with the passives against the
transistors. With ss devices and bcs passives at 125 C band 7 sits at
6.309 GHz at the hold point and the lowest frequency is 6.123 GHz (run
N-ss_bcs). With ff devices and wcs passives at -40 C band 0 sits at
6.593 GHz and the highest frequency is 6.899 GHz (run N-ff_wcs). Both keep
the specification's band edges of at most 6.24 GHz and at least 6.56 GHz.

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

The table works this out for both designs.

.. list-table::
   :header-rows: 1

   * - Design, corner
     - step / 2
     - f_count
     - D
     - e + D
     - Least reach
     - Margin
   * - Present, tt
     - 82.5 MHz
     - 50 MHz
     - 20 MHz
     - 152.5 MHz
     - 163 MHz
     - 10.5 MHz
   * - Present, ss
     - 91.0 MHz
     - 50 MHz
     - 24 MHz
     - 165.0 MHz
     - 177 MHz
     - 12.0 MHz
   * - Present, ff
     - 74.5 MHz
     - 50 MHz
     - 7 MHz
     - 131.5 MHz
     - 168 MHz
     - 36.5 MHz
   * - New, tt
     - 57.5 MHz
     - 50 MHz
     - 15 MHz
     - 122.5 MHz
     - 181 MHz
     - 58.5 MHz
   * - New, ss
     - 63.5 MHz
     - 50 MHz
     - 22 MHz
     - 135.5 MHz
     - 193 MHz
     - 57.5 MHz
   * - New, ff
     - 51.0 MHz
     - 50 MHz
     - 2 MHz
     - 103.0 MHz
     - 187 MHz
     - 84.0 MHz

The present core meets the rule by 10.5 MHz at tt, which a 10 mV error of
the hold point at about 1 GHz/V uses up. The new plan leaves at least
57 MHz at every process corner.

The vco bench checks the rule on the actual bands as well. It takes the two
bands either side of 6.4 GHz at the hold point, reruns them at the other
temperature extreme at the window end that matters, and prints the smaller
margin as drift_margin_mhz. On the present core at 1.14 V this gives 85.3 MHz
at tt, 99.8 MHz at ss and 23.6 MHz at ff (runs D). The least is band 5 at ff,
chosen at -40 C about 130 MHz below 6.4 GHz, which reaches 6.424 GHz at
0.80 V and 125 C.

4 KVCO over the window
======================

The model judges bandwidth and phase margin at every VCTRL point of the
window, with the local KVCO of every band that reaches 6.4 GHz there. With
the present filter and pump, fc is about 0.0054 MHz for each MHz/V of KVCO
(section 5). With the +-5 % supply on Icp R, the specification's 2.4 to
5.6 MHz asks for KVCO between about 470 and 990 MHz/V, and the 55 deg phase
margin near 5.5 MHz sets about the same top. KVCO must therefore stay within
about 470 to 980 MHz/V over 0.35 to 0.80 V in every band that reaches
6.4 GHz, at every corner, a ratio of 2.1.
The new bank and the centred bias do not change the shape of the varactor's
C-V curve, so they do not meet this.

The table gives the least and greatest KVCO over the window of the bands
that reach 6.4 GHz, from the bench's 0.1125 V segments (runs P, N and T) or
from finer steps (runs V and W).

.. list-table::
   :header-rows: 1

   * - Design
     - Conditions
     - KVCO
     - Ratio
   * - Present core
     - tt, slow, fast, crossings and passive corners (runs P)
     - 431 to 1672 MHz/V
     - 3.9
   * - New bank and bias
     - tt, ss, ff at -40 and 125 C, passive crossings (runs N)
     - 364 to 1615 MHz/V
     - 4.4
   * - Four parts, biases 0.12 V apart, 22 cells in all
     - ff with wcs at -40 C, ss with bcs at 125 C (runs T)
     - 368 to 1007 MHz/V
     - 2.7
   * - Four parts, biases 0.16 V apart, 28 cells in all
     - ff with wcs at -40 C, ss with bcs at 125 C (runs V), bands near 6.4 GHz
     - 336 to 1129 MHz/V
     - 3.4
   * - Six parts, biases 0.13 V apart, 36 cells, no fixed capacitor
     - ff with wcs at -40 C (bands 0, 1), ss with bcs at 125 C (bands 1 to 3) (runs W)
     - 672 to 1536 MHz/V
     - 2.3

Splitting the varactor into parts with offset gate biases lowers the peak,
but each part's C-V step is about 0.3 V wide at L = 0.2 um, so four parts
0.12 or 0.16 V apart still add up to one broad hump. Six parts 0.13 V apart
give a ratio of 2.0 inside each corner (722 to 1536 MHz/V at ff, wcs, -40 C
and 672 to 1283 MHz/V at ss, bcs, 125 C), but the hump sits near 0.70 V at
the first and near 0.50 V at the second.

The shift most likely follows the tank amplitude rather than the threshold,
although no run has yet held one fixed while moving the other. The varactor
sees the tank swing through its coupling capacitor, so its capacitance is an
average over the swing. The differential peak amplitude is 0.45 to 0.48 V
with ff devices and wcs passives and 0.82 to 0.85 V with ss devices and bcs
passives (runs P-ff_wcs, P-ss_bcs, W), because the tail current comes from
the beta-multiplier and moves with the rppd corner. A larger swing spreads
and lowers the step.

The plan for KVCO is a second step, to be tried before the bank is resized:

- Hold the tank amplitude within about 10 % over the corners, with a tail
  reference that does not follow the rppd corner or with an amplitude loop
  on the tail.
- Five or six varactor parts whose C-V steps are spread from about 0.25 to
  0.90 V, beyond both window ends, so the window sees the flat middle of the
  sum.
- About 1.5 times the present varactor area, so the reach stays near
  160 MHz each side at a flat KVCO near 700 MHz/V.
- The bank and fixed capacitor sized after that, for the step of section 3.

With a flat KVCO of 700 MHz/V the reach from the hold point is about
0.225 V x 700 MHz/V = 158 MHz each side. Section 3 then leaves 22 MHz at ss
(158 against 135.5 MHz), so the step may have to fall further, to about
100 MHz at every corner (e + D at most 122 MHz). The eight bands then span
about 7 x 100 = 700 MHz at the hold point. One band moves by 449 MHz over the
process and passive corners in runs N (band 4 from 6.130 GHz at ff, wcs,
-40 C to 6.579 GHz at ss, bcs, 125 C), which leaves about 125 MHz at each
end.

5 Loop filter
=============

The bandwidth is the open-loop unity-gain frequency fc, as the architecture
defines it (section 4). With C1/C2 = 15, C2 counting the VCTRL load, the
crossover is

    fc = Icp R KVCO / (2 pi N) x C1 / (C1 + C2)

so Icp R = 2 pi x 32 x (16/15) x fc / KVCO = 858 MHz / KVCO in volts for
fc = 4 MHz. Icp R follows VDD only, because the pump's reference is a
fraction of VDD across rppd. With the present 1.15 V (130 uA x 8.85 kOhm),
fc = 1.15 V x KVCO x (15/16) / (2 pi x 32) = 0.0054 MHz for each MHz/V,
which gives the 450 to 1040 MHz/V of section 4. The phase margin, with the
zero at a quarter and the pole at four times the nominal fc and a delay of
2.8 ns (half a reference period and 0.3 ns of divider), is

    PM = atan(fc / fz) - atan(fc / fp) - 360 deg x fc x 2.8 ns

which gives 57.9 deg at 4 MHz and falls to 55 deg near 5.5 MHz. Icp R stays
1.15 V, and a flat KVCO near 700 MHz/V puts fc at 3.8 MHz.

The varactors load VCTRL with 0.69 to 0.98 pF at the window ends and 0.73 to
0.76 pF at 0.575 V (runs L), against 0.56 to 1.25 pF on the earlier core.
With the drawn C2 of 0.15 pF the largest C2 is 1.13 pF, and the present C1
of 18 pF keeps C1/C2 at 15.9 and the zero at 1.0 MHz. A varactor of 1.5
times the area would raise the load to about 1.5 pF and C2 to 1.6 pF, so C1
would have to grow to 24 pF with R at 6.6 kOhm and Icp at 174 uA to keep
Icp R, C1/C2 and the zero.

6 Count window
==============

FBH is the oscillator divided by 64, 100 MHz at lock. A window of 128 CLK100
cycles lasts 1.28 us and counts 128 FBH cycles at 6.4 GHz, which is TARGET.
One count is 64 / 1.28 us = 50 MHz at the oscillator. The window stays at
128 cycles. A 256-cycle search window would halve f_count to 25 MHz and cut
e by 25 MHz, but it does not fit the lock-time limit (section 7).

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
be caught (the dead-pump case of the logic bench), and the model bench's
lock-time run gives 16.15 us at tt, slow and fast, inside this budget. A 256-cycle search window would add
5.12 us and break the limit, so the search keeps 128-cycle windows. The
acquisition starts at most e = 101 to 113.5 MHz from 6.4 GHz in the new
plan, against 124.5 to 141 MHz today, so it is not expected to grow. The
model's lock-time run must confirm it with the new band tables.

8 Runs
======

The runs behind every figure are listed below. All are schematic runs.

.. list-table::
   :header-rows: 1

   * - Run
     - Command or deck
     - Conditions
   * - P-tt
     - ``signoff sim build/cfg/vco.toml vco --corner tt --at temp=-40 -j 1 --out build/vco/tt_cold`` and the same with ``temp=125`` (``build/vco/tt_hot``)
     - tt, 1.20 V, -40 and 125 C
   * - P-slow
     - ``signoff sim build/cfg/vco.toml vco --corner slow -j 1 --out build/vco/slow`` (both temperatures, the row's crossing gives -40 C)
     - ss, wcs, 1.14 V, -40 and 125 C
   * - P-fast
     - ``signoff sim build/cfg/vco.toml vco --corner fast -j 1 --out build/vco/fast`` and ``--corner fast --at temp=125 ... --out build/vco/fast_hot``
     - ff, bcs, 1.26 V, -40 and 125 C
   * - P-ss_bcs, P-ff_wcs
     - ``signoff sim build/cfg/vco.toml vco --corner ss_bcs`` and ``--corner ff_wcs``, ``-j 1``, folders ``build/vco/ss_bcs`` and ``build/vco/ff_wcs``
     - ss with bcs passives, 1.14 V, 125 C; ff with wcs passives, 1.26 V, -40 C
   * - L-tt, L-slow, L-fast
     - ``signoff sim build/cfg/vco.toml vctrl --corner C -j 1 --out build/vco/vctrl_C``, and ``ngspice -b`` on a copy of each run's deck with the window end set to 0.575 V
     - tt, slow, fast
   * - N-tt, N-slow, N-fast, N-ss_bcs, N-ff_wcs
     - ``ngspice -b`` on a copy of ``benches/vco.spice`` with hand-written corner lines and the trial copy of ``vco`` (neither is a project file)
     - tt, ss with wcs, ff with bcs at -40 and 125 C; ss with bcs at 125 C; ff with wcs at -40 C
   * - D
     - ``signoff sim build/cfg/vco.toml vco --corner C -j 1 --out build/vco/drift_C``, C = tt, slow, fast, with the drift row's ``at`` of -40 and 125 C at 1.14 V
     - tt, slow, fast at -40 and 125 C, 1.14 V
   * - T
     - as N, with a four-part varactor, biases 0.12 V apart
     - ff with wcs at -40 C, ss with bcs at 125 C
   * - V
     - as N, with a four-part varactor of 28 cells, biases 0.16 V apart, VCTRL in 0.05 V steps
     - ff with wcs at -40 C, ss with bcs at 125 C (a tt run was stopped after band 2)
   * - W
     - as N, with a six-part varactor of 36 cells, biases 0.13 V apart, no fixed capacitor, VCTRL in 0.075 V steps
     - ff with wcs at -40 C, ss with bcs at 125 C (stopped after band 4)
