======================================================
anchorclock block benches at the corners and crossings
======================================================

1 Conditions
============

Every block must work over the whole specified range, so each block bench
was run at the three sign-off corners and at the crossings that those
corners do not reach. The conditions are given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 20 20 15 15 30

   * - Name
     - Devices
     - Supply
     - Temperature
     - Passives (rppd, cap_cmim)
   * - tt
     - tt
     - 1.20 V
     - 27 C
     - typical
   * - slow
     - ss
     - 1.14 V
     - 125 C
     - wcs
   * - fast
     - ff
     - 1.26 V
     - -40 C
     - bcs
   * - ss cold
     - ss
     - 1.14 V
     - -40 C
     - wcs
   * - ff hot low
     - ff
     - 1.14 V
     - 125 C
     - bcs
   * - ss bcs
     - ss
     - 1.14 V
     - 125 C
     - bcs
   * - ff wcs
     - ff
     - 1.26 V
     - -40 C
     - wcs

The crossings were run with ``signoff sim CONFIG BENCH --corner C`` and
``--at temp=... --at vdd=...``. The passive crossings are corners of a
private configuration that adds ``ss_bcs`` and ``ff_wcs`` to the project's
own. Every figure below is from the schematic, with one ngspice run at a
time, in this session's runs.

2 Results
=========

The table gives each bench's figures at each condition. A dash means that
the bench printed nothing for that figure, because the circuit did not do
what the bench measures. n.r. means that the bench was not rerun there
after its last change.

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 12 12 12 12 12

   * - Bench, figure
     - tt
     - slow
     - fast
     - ss cold
     - ff hot low
     - ss bcs
     - ff wcs
   * - vco, f_low_ghz
     - 5.746
     - 5.707
     - 5.779
     - 5.703
     - 5.830
     - 5.987
     - 5.505
   * - vco, f_high_ghz
     - 7.319
     - 7.360
     - 7.231
     - 7.460
     - 7.280
     - 7.464
     - 7.133
   * - vco, overlap_pct
     - 63.5
     - 54.7
     - 69.0
     - 61.1
     - 65.6
     - 59.7
     - 65.9
   * - vco, dead_points
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - vco, drift_margin_mhz
     - 106.2
     - 101.9
     - 121.8
     - 103.7
     - 83.3
     - 105.0
     - 87.1
   * - divs, div4_mhz
     - 200.001
     - 200.001
     - 199.999
     - 200.001
     - 199.999
     - 200.001
     - 199.999
   * - divs, fb_rise_ps
     - 23.1
     - 31.1
     - 17.6
     - 26.8
     - 23.3
     - 31.1
     - 17.6
   * - tspc, f_min_ghz
     - 1.0 (grid end)
     - 1.0 (grid end)
     - 1.0 (grid end)
     - --
     - 1.0 (grid end)
     - n.r.
     - n.r.
   * - tspc, f_max_ghz
     - 8.5
     - 6.4
     - 10
     - --
     - 8.5
     - n.r.
     - n.r.
   * - tspc, self_ghz
     - 1.96
     - 1.38
     - 3.14
     - --
     - 3.53
     - n.r.
     - n.r.
   * - tspc, tank_amp_v
     - 0.697
     - 0.716
     - 0.657
     - 0.618
     - 0.650
     - n.r.
     - n.r.
   * - divbuf, duty_pct (nominal)
     - 46.6
     - --
     - 48.4
     - --
     - 46.4
     - n.r.
     - n.r.
   * - divbuf, tank_amp_v
     - 0.691
     - 0.718
     - 0.650
     - 0.624
     - 0.655
     - n.r.
     - n.r.
   * - outmux_runt, outmux_runt_ps
     - 135.9
     - --
     - 150.3
     - --
     - 141.9
     - n.r.
     - n.r.
   * - pfdcp, phase_error_ps (nominal)
     - 18.8
     - 17.7
     - 20.9
     - 12.3
     - 23.5
     - --
     - --
   * - pfdcp, lead_error_ps (nominal)
     - -7.2
     - -7.7
     - 6.2
     - -11.3
     - -9.8
     - --
     - --
   * - pfdcp, reset_pulse_ps
     - 163.0
     - 232.8
     - 120.4
     - 218.8
     - 155.5
     - --
     - --
   * - starthold, vctrl_ns
     - 766
     - 952
     - 612
     - 1026
     - 613
     - 648
     - 907
   * - startup, tank_ns
     - 13.2
     - 39.8
     - 22.8
     - 25.6
     - 43.2
     - 40.0
     - 29.0

The vco figures are from the oscillator with the low-impedance varactor
bias. The pfdcp figures are from the bench that loads VCTRL with the vctrl
bench's load at each condition, in runs ``build/after_C`` of
``signoff sim signoff/anchorclock.toml pfdcp --corner C --samples 0``, with
``--at temp`` and ``--at vdd`` for the crossings (``after_sscold`` and
``after_ffhot``). Its
load table has no column for the two passive crossings, so it prints
nothing there. The reset pulse at slow and at ss cold is longer than the
120 to 200 ps planned, and the static phase error there is no larger than
at tt. The start-up figures are from the oscillator before that change, and
the vco bench's -40 C and 125 C rows at 1.14 V are run by signoff at every
corner. The vco bench was rerun at tt, slow and fast (with their -40 C and
125 C rows at 1.14 V) at commit 706fb85, where CK must rise and fall
exactly once a tank cycle over the timed cycles. Its figures at the first
five conditions did not move. The ss bcs and ff wcs columns of the vco
rows are from the bench before that change.

The tspc rows are from runs at commit 877db04 and the divbuf rows from runs
at commit f13a74f, in which both benches drive tp and tn from
``benches/tank_drive.spice``. That source holds the least tank amplitude
that the vco bench gives between 6.24 and 6.56 GHz at the run's corner,
supply and temperature, and each bench sets its gain until the amplitude it
measures at tp-tn lies from 1.5 % below to 0.5 % above it. The table of the
include has no rows for the passive crossings, so the benches print no
figure there. The earlier benches drove the chain through 400 ohm a side
from 0.82 V peak differential, which left 0.587 V at tp-tn at slow.

The outmux_runt row is from runs at commit 349bd3b, in which the bench
steps OE at 32 phases and SEL at 16 through the shared tank drive
(``build/outmux/fin2_C``). Next to an OE step the narrowest pulse is no
narrower than the steady one at any condition that prints a width.

The model bench was run at the two supply and temperature crossings after
its tuning runs were referred to the varactor gates. At ff hot low it gives
a bandwidth of 2.35 to 5.73 MHz and a worst phase margin of 52.2 deg (band
5 at 0.35 V). At ss cold it prints nothing, because on band 4 the FB
periods hold 66, 38 and 34 tank cycles, so the divider chain does not
divide there. The loop bench at the crossings is in section 5.

A tspc range that reaches the end of the grid (1.0 or 12 GHz) is printed
as that end. It is a bound on the safe side, not an edge of the divider.
Each tspc point is judged after 8 ns and divbuf from 8.75 ns, because at
slow the D2 duty cycle drifts for about 9 ns after a cold start while the
buffer's self-bias settles. Judged from 2.5 ns, slow failed 6.4 GHz on one
D2 edge that a 20 ns run at the same drive gets right from 5 ns on.

3 Cases that stop working
=========================

The cases below stop working inside the specified range. Each stands in
``signoff/pending``.

- At ss, -40 C, 1.14 V and the tank's 0.618 V, the first TSPC stage
  divides 6.4 GHz by 2 (q1 3.200, D4 1.600 and D8 0.800 GHz over a 20 ns
  run), but the D2 tap swings only from 0.66 to 1.19 V. The tspc bench
  fails 6.4 GHz (no D2 fall below 20 % of the supply) while every point
  from 6.0 GHz down divides, so it prints no range. At 0.647 V the D2 tap
  falls to 0.33 V, still above 20 % of the supply. The earlier benches put
  0.602 V on tp-tn there, and the first stage then divided by 3 (D8 at
  0.533 GHz), so the first stage has little margin at this crossing
  (``tspc_slow_cold``).
- At slow, with the tank's 0.716 V, the chain divides with every edge from
  1.0 to 6.4 GHz, but at 6.6 GHz D2 never falls below 20 % of the supply,
  so the range ends at 6.4 GHz against 7.0. divbuf gets no CLKOUT rise on
  D2 at slow and none on any tap at ss, -40 C, 1.14 V. With bcs passives
  the select cannot leave D2 once chosen, because the slot needs D2 low.
  These cases wait for the retimed D2 tap of the divider chain.
- At ff with wcs passives the bands near 6.4 GHz tune at 184 to
  1321 MHz/V, and the model gives a bandwidth of 1.3 to 7.4 MHz and a phase
  margin of 50.1 deg (``model`` bench). At ss with bcs passives the phase
  margin is 54.9 deg. Both belong to the flatter varactor of the band plan.

4 Oscillator, buffer and flag at the crossings
==============================================

The three-part oscillator, the wider tank buffer and the phase flag were
run again at the crossings. The vco figures come from the bench timed at
2.5 to 4 ns, on the oscillator before the wider buffer was merged, and
the tspc and divbuf figures from the tank drive table of the earlier
oscillator, whose amplitudes are 0.62 to 0.72 V against 0.87 to 0.98 V
now. The table gives the figures, each from one ``signoff sim`` run of the
bench at that condition.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Bench, figure
     - ss cold
     - ff hot low
     - ss bcs
     - ff wcs
     - tt
     - slow, fast
   * - vco, f_low_ghz / f_high_ghz
     - (in the slow run)
     - 5.965 / 7.018
     - 6.176 / 7.317
     - 5.692 / 6.822
     - 5.903 / 7.022
     - 5.935 / 7.172, 5.882 / 6.890
   * - vco, overlap_pct
     - (in the slow run)
     - 68.5
     - 67.0
     - 65.6
     - 65.7
     - 60.6, 69.8
   * - vco, drift_margin_mhz
     - 56.58 (slow run)
     - 106.26
     - 85.36
     - 85.35
     - 49.28
     - 56.58, 79.66
   * - phflag, threshold_ps mean +-3 sigma
     - 218.2 to 245.6
     - 125.3 to 141.5
     - n.r.
     - n.r.
     - 151.3 to 167.3
     - 208.9 to 236.0, 111.0 to 122.5
   * - tspc, f_min_ghz / f_max_ghz
     - 1 / 6.8
     - 1 / 10
     - n.r.
     - n.r.
     - 1 / 10
     - 1 / 7, 1 / 12
   * - tspc, ck_margin_ff
     - -
     - 60 (list end)
     - n.r.
     - n.r.
     - 60 (list end)
     - 30, 60 (list end)
   * - divbuf, duty_pct (nominal)
     - 33.742
     - 51.723
     - n.r.
     - n.r.
     - 51.224
     - 59.988, 50.505

The vco runs at ss bcs and ff wcs used a private configuration with the two
passive crossings as extra corners, which is not a project file. Every vco
row holds at every condition, with no dead point. The flag holds at 73 ps
and clears at 300 ps and under HOLD in every sample at every condition
run. At ss cold the chain stops at 6.8 GHz and fails the 0.8 low drive,
and divbuf prints a duty of 33.7 %, both in ``tspc_slow_cold`` and
``duty_3g2`` of the pending list. The cases of section 3 that named the D2
tap at slow are mended by the plain tap driver: the chain divides to
7.0 GHz at slow with 30 fF more on CK and CKB.

5 Loop at the crossings
=======================

The loop bench was run at ss, -40 C, 1.14 V and at ff, 125 C, 1.14 V on
the cells of section 4, with the band search of the run-cost work, in the
corners' own two-run mode (``signoff sim signoff/anchorclock.toml loop
--corner slow --at temp=-40`` and ``--corner fast --at temp=125 --at
vdd=1.14``). At ss cold bands 2 to 4 all ran above 6.4 GHz, so the search
added band 5, which was 56 MHz low against band 4's 57 MHz high. Every
loop row holds at both conditions, as the table shows.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - ss cold
     - ff hot low
     - Limit
   * - Band, preset VCTRL (V)
     - 5, 0.651
     - 3, 0.521
     -
   * - Phase error at the start (ps)
     - 107.94
     - 107.72
     - at least 100
   * - Lock spread over 20 cycles (ps)
     - 0.03
     - 0.27
     - at most 5
   * - Static phase error (ps)
     - -3.09
     - 7.83
     - +-80
   * - Model agreement on the 300 ps step (%)
     - 5.49
     - 7.68
     - at most 20
   * - Correction 5 cycles after the step (%)
     - 33.9
     - 39.3
     - at least 10
   * - Tank cycles in every FB period, PHOK in lock
     - 32, 1
     - 32, 1
     - 32, 1
   * - Accepted steps of the whole-pll run
     - 118,652
     - 120,859
     - at most 220,000

The lock spread and static error come from the settling run, with the
oscillator and dividers behavioural, and the rest from the run on
transistors. The largest model-to-transistor difference falls 6 to 7
cycles after the step, and the overshoot peaks at cycle 30 (ss cold) and
25 (ff hot low), inside the 32 cycles the bench runs after the step.

6 Benches with the power-up and held starts
===========================================

Every bench that starts the oscillator now starts it from power-up or from
the held state of a power-up run, and the flag and divider benches were
shortened. Each changed bench was run again, outside CI, at tt with 1.14 V
and 1.26 V and at the two crossings of section 1. The runs are named by
their output folder, and every figure is from the schematic or, for the
model bench, from the model on schematic block runs.

The flag bench (commit 10b659e, 3 samples at each condition) gave the
thresholds below, and the per-cycle rows were 1 in every sample.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Condition
     - Threshold, three samples (ps)
     - Run
   * - ss, -40 C, 1.14 V
     - 232.8, 234.6, 227.4
     - ``new3_ss_m40``
   * - ff, 125 C, 1.14 V
     - 133.4, 135.2, 129.9
     - ``new3_ff_125_114``
   * - tt, 1.14 V
     - 176.0, 177.8, 170.7
     - ``new3_tt_114``
   * - tt, 1.26 V
     - 145.9, 147.7, 142.3
     - ``new3_tt_126``

The divider benches (commit c9dc710 for tspc, 1af5def for divbuf, nominal
divbuf runs) gave the figures below. At tt with 1.14 V and 1.26 V the tank
table has no amplitude, so divbuf and outmux_runt print nothing and tspc
prints only its self-oscillation, as designed. Their operating points
converged there.

.. list-table::
   :header-rows: 1
   :widths: 20 40 20 20

   * - Condition
     - tspc
     - divbuf duty
     - outmux_runt
   * - ss, -40 C, 1.14 V
     - divides 1 to 7 GHz, CK margin 20 fF, 7.0 GHz at 0.8 drive fails
     - 59.18 %
     - 126.2 ps
   * - ff, 125 C, 1.14 V
     - divides 1 to 10 GHz, CK margin 60 fF, low drive met
     - 51.81 %
     - 150.8 ps

The model bench (commit 79d5223) gave every figure at each condition.

.. list-table::
   :header-rows: 1
   :widths: 25 20 15 15 25

   * - Condition
     - Bandwidth (MHz)
     - Phase margin
     - Lock time
     - Edge shift after 10 mV
   * - tt, 1.14 V
     - 2.914 to 4.681
     - 58.57 deg
     - 17.43 us
     - 61.2 ps
   * - tt, 1.26 V
     - 3.442 to 4.835
     - 58.09 deg
     - 17.43 us
     - 45.6 ps
   * - ss, -40 C, 1.14 V
     - 2.718 to 4.940
     - 57.12 deg
     - 17.43 us
     - 51.8 ps
   * - ff, 125 C, 1.14 V
     - 3.240 to 4.453
     - 58.61 deg
     - 17.43 us
     - 49.3 ps

At ss, -40 C, 1.14 V the model bench used to stop with FB periods of 66,
38 and 34 tank cycles. From power-up every band it counts gives 32.
