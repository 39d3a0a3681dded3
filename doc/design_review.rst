=====================================
anchorclock design review of the plan
=====================================

1 Findings
==========

The plan was reviewed before design work by readers who had only the
requirements and the plan. Each finding below was shown with a failing case,
and the plan was fixed before the circuits were drawn. The table gives each
finding, its severity, the fix and the run that covers it. Where the covering
run belongs to a part that is not built yet, the row says so, and the part
stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 27 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - Band overlap at the slow corner. cap_cmim is 10 % high there while the
       MOS varactor does not follow, so a varactor swing of 1.5 bank steps
       leaves about 25 % overlap, and 2 % with the varactor 25 % weak.
     - high
     - Varactor swing over the window at least 2.0 bank steps at tt (1.8 at
       slow), KVCO about 650 MHz/V, Icp lowered to 75 uA.
     - ``vco`` bench at every corner prints each adjacent pair's overlap and
       dCv/dCu (rows vco_band_overlap, vco_low_edge, vco_high_edge).
   * - R2
     - The pump drives VCTRL during HOLD and fights the hold divider, pulling
       the band being counted by up to a band step.
     - high
     - HOLD also keeps both detector flops in reset.
     - ``hold`` bench (pfd, cp, lpf, vhold, HOLD set, FB 5 % off REF):
       VCTRL drift over 160 reference cycles, own row hold_drift, 5 mV.
   * - R3
     - A three-window binary search can end a band step plus a count from
       the target, and a target above band 0 ends only in the time-out.
     - high
     - A fourth window counts the uncounted neighbour, the nearer count
       wins, and CAL_FAIL is decided from measured counts.
     - Logic bench with the model across one band step at each corner's
       band table (row logic_bench).
   * - R4
     - The TSPC output rises through one more stacked stage than it falls,
       which alone puts the 3.2 GHz duty near 38 %.
     - high
     - The 3.2 GHz tap is to be retimed by a latch clocked by CKB, so both
       edges leave CK falling edges through matched stacks. Two attempts
       lost data and the first cut uses a skewed inverter pair instead
       (pending ``retiming_latch``).
     - ``divbuf`` bench, 12 mismatch samples at every corner (row duty_3g2,
       pending), printing the D2 path's rise and fall delays from CK.
   * - R5
     - About 0.2 pF already sits on VCTRL, so C1/C2 falls to 11 to 13 and the
       phase margin to 53 to 55 degrees.
     - high
     - C2 counts every capacitance on VCTRL, and the drawn C2 is C1/15 less
       the measured load.
     - ``vctrl`` bench prints the node's load at both window ends. It
       measured 0.57 to 1.26 pF at tt, so the filter was rescaled (section
       3). The model bench measures the load at three VCTRL points and
       adds it to C2 at each point.
   * - R6
     - Comparing model and transistors from a preset start spends the 20 %
       agreement limit on the start-frequency error and on the trap
       integrator's frequency offset.
     - high
     - The transistor run settles first, then a 300 ps phase step is applied
       and compared from lock; the preset comes from oscillator runs at the
       loop's own time step and loads.
     - ``loop`` bench applies the step in lock and prints agreement_pct
       (7.7 to 8.7 % in the sign-off run at commit 05f5987).
   * - R7
     - The plan's own bench times add up to about 350 CPU minutes.
     - medium
     - Mismatch samples of 30 s, faults on short benches, CI budgeted at
       200 CPU minutes.
     - The README records CI's wall and CPU minutes and the loop's accepted
       steps and CPU seconds; the faults are not built yet.
   * - R8
     - Changing SEL at a random phase of the taps can send a runt pulse to
       CLKOUT, and a re-search runs CLKOUT fast.
     - low
     - Glitch-free selection and OE, which holds CLKOUT low until LOCKED.
     - ``outmux_runt`` bench steps SEL at 16 phases of D8 (row
       outmux_runt, 156 ps). The narrowest pulse is the first D2 pulse after
       a change to D2 (section 4, L2).
   * - R9
     - A lost reference freezes the lock detector with LOCKED set.
     - low
     - A watchdog in the FBH domain clears LOCKED and sets LOL.
     - Logic bench case with REF stopped (row logic_bench).
   * - R10
     - The tspc bench loaded the first stage with the second alone, about
       half the real load.
     - low
     - D2, D4 and D8 are loaded by outmux inputs and the pll's wires.
     - ``tspc`` bench at every corner (rows tspc_low_edge, tspc_high_edge).

2 Second review
===============

A second reading of the plan found the cases below. Each held for the plan as
it was written. The table gives the fix taken here and where the case now
stands.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - No.
     - Failing case
     - Fix
     - Status
   * - S1
     - LOCKED and LOL compare each window's count with TARGET within one and
       three, so a VCO stuck 1 % off frequency (count 126 or 127 of 128)
       keeps LOCKED set and never raises LOL.
     - The lock detector accumulates FBH less TARGET over windows without
       clearing it, sets LOCKED only while the sum stays within one over
       several windows, and clears LOCKED and sets LOL once it moves by two.
     - Built in the lock detector (six windows). The logic bench's
       1 %-low and dead-pump cases hold it (row logic_bench).
   * - S2
     - A band chosen at one temperature extreme leaves about 23 MHz of its
       span for all drift to the other, while the varactor threshold alone
       moves the tank by about 75 MHz.
     - Budget drift into each band's span and hold 6.4 GHz within the window
       on the band chosen at the other extreme.
     - The varactor gate bias now follows the varactor threshold, and the
       drift near 6.4 GHz fell from about 100 MHz to 4 to 24 MHz. Row
       vco_band_drift reruns the bands either side of 6.4 GHz at the other
       temperature extreme. The band plan and its review are in section 6.
   * - S3
     - The pfdcp bench ran at the highest ICP code only, where a fixed charge
       error gives the least phase error.
     - The ``pfdcp`` bench runs the lowest, nominal and highest codes at
       each VCTRL point and prints the worst signed error.
     - Fixed in the ``pfdcp`` bench (row static_phase_error).
   * - S4
     - Nothing checks that bias, tank amplitude and held VCTRL settle within
       the 96-cycle start-up wait.
     - A transistor start-up bench from discharged nodes with EN stepped at
       every corner, its time passed to the model.
     - Benches ``startup`` and ``starthold``, rows startup_bias,
       startup_tank and startup_vctrl (wait of 2.56 us less 50 %).
   * - S5
     - Bandwidth and phase margin are computed at one lock point a corner,
       while a die can lock near either window end where KVCO is lower.
     - The model computes bandwidth and phase margin at every VCTRL point
       with the local KVCO of the bands near 6.4 GHz and prints the worst.
     - Built in the ``model`` bench (rows bandwidth and phase_margin, both
       pending because KVCO over the window spans more than the limit
       allows).

3 Changes after the plan
========================

The table below lists the changes that the block runs forced on the plan.
Each was checked against the loop equations before it was made.

.. list-table::
   :header-rows: 1
   :widths: 35 35 30

   * - Failing case
     - Change
     - Covered by
   * - The varactors load VCTRL with 0.57 to 1.26 pF at tt, not 0.2 pF, so
       the planned filter (17.5 kohm, 9.1 pF, 0.41 pF) has C1/C2 near 7 and a
       phase margin under 50 degrees.
     - R 8.85 kohm, C1 18 pF (three plates), C2 drawn 0.15 pF, Icp 130 uA
       nominal (codes 97.5 to 195 uA), so fc stays near 4 MHz at the
       measured KVCO of about 730 MHz/V and C1/C2 stays near 15.
     - ``vctrl``, ``pfdcp``, ``hold`` and ``loop`` benches; bandwidth and
       phase margin wait for the model.
   * - Varactor gates on the tank sit at its 0.7 V common mode and stop
       tuning above VCTRL 0.6 V at ss and -40 C.
     - Varactor gates AC-coupled and biased near 1 V.
     - ``vco`` bench at every corner.
   * - The closed-loop run costs about five times the plan's CPU estimate.
     - Device budget near 210 MOS, and a run of 185 reference cycles.
     - ``loop`` bench prints its accepted steps and CPU seconds.

4 Review of the first loop
==========================

The first closed loop on transistors was reviewed with runs at conditions
the three sign-off corners do not reach. The table gives each failing case,
its severity, the fix and the bench or row that now covers it. Figures are
from the schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - L1
     - div2 stops at tt 1.14 V, tt -40 C and ss -40 C 1.14 V, since its
       NMOS pass lifts the latch node to 0.5 to 0.6 V only.
     - high
     - Transmission-gate master-slave div2 with a local CK inverter.
     - ``divs`` bench, rows div4_rate, div2_rate, fbh_rate and their
       1.14 V rows at -40 and 125 C.
   * - L2
     - SEL on 1.6 GHz leaves CLKOUT high; select nodes float and are
       pumped above VDD.
     - high
     - Static capture and apply latches written in the all-low slot,
       driving the pass gates through static inverters.
     - ``divbuf`` runs every SEL setting; ``outmux_runt`` (row
       outmux_runt, pending: 137 to 148 ps against 156 ps, the D2 tap's own
       duty cycle sets it).
   * - L3
     - The vco bench timed a dead band.
     - high
     - Each point needs a settled amplitude of at least 0.4 V and full CK
       swing, or the edge figures are not printed.
     - ``vco`` bench, dead_points.
   * - L4
     - divbuf averaged two cycles and missed a dropped pulse.
     - high
     - Exact rise counts per tap over a whole FB period, worst single D2
       cycle.
     - ``divbuf`` bench (row duty_3g2, pending).
   * - L5
     - The loop locked 28 ps ahead while pfdcp put FB 7 to 35 ps behind.
     - high
     - pfdcp takes FB from div4 with its loads, REF through the loop's
       source, and reads the phase at the detector pins. It gave -25.4 ps
       on the loop's old blocks against the loop's -29.1 ps. The loop bench
       prints its own static_error_ps.
     - Rows static_phase_error and pump_lead_recovery.
   * - L6
     - The loop bench took 349,013 accepted steps, past its limit on a
       slower machine.
     - high
     - A lock run and a step run side by side in the one bench, each under
       220,000 steps (196,304 at most in the sign-off run at commit
       05f5987), with a time-out of 110 minutes for 59 to 64 minutes there.
     - ``loop`` bench prints accepted steps for each run.
   * - L7
     - Bands 6 and 7 dead at ss -40 C 1.14 V.
     - high
     - AC-coupled, level-shifted pair gates and a replica varactor bias.
     - Row vco_slow_cold (dead_points 0 at 1.14 V, -40 C at every corner).
   * - L8
     - The tspc bench printed bounds as edges and 0 GHz self-oscillation.
     - medium
     - Grid sweep, bounds under their own names, self-oscillation from a
       12 ns run or nothing.
     - ``tspc`` bench (rows tspc_low_edge and tspc_high_edge pending).
   * - L9
     - cpamp sank less than the up current.
     - medium
     - A tracking sink in cp and a 150 uA sink in cpamp.
     - pfdcp FB-leading cases (row pump_lead_recovery).
   * - L10
     - Held VCTRL settling near the 0.96 us start-up wait.
     - medium
     - Wait of 256 CLK100 cycles (2.56 us); slowest settling 1.03 us at
       ss -40 C 1.14 V.
     - Rows startup_bias, startup_tank and startup_vctrl.
   * - L11
     - The lock plot showed VCTRL as a ripple band.
     - low
     - VCTRL averaged over each reference cycle.
     - ``doc/plot_lock.py``.
   * - L12
     - A comment called the pump current 75 uA.
     - low
     - Mended (130 uA).
     - Reading of ``benches/loop.py``.
   * - L13
     - The phase error in lock alternated by 2 ps on successive cycles.
     - low
     - Cause: the old div2 drew clock charge that depended on its data.
       The new div4 ends in a driver, and the bench prints alternation_ps
       (0.11 to 0.48 ps in the sign-off run, against 2.00 ps before).
     - ``loop`` bench.

5 Review of the plan for the remaining work
===========================================

The table gives the cases found in the plan for this work and how each was
closed.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - P1
     - A run sized at tt misses lock at slow.
     - high
     - Runs of 112 reference cycles sized from slow, from a VCTRL preset
       found in tuning runs timed after the varactor gates settle. In
       scratch runs at each corner the lock run ends with a drift of 0.09
       (tt), 0.26 (slow) and -0.02 ps (fast) over its last 20 cycles.
     - ``loop`` bench at slow (row lock_corners).
   * - P2
     - Comparing from the preset spends the agreement limit.
     - high
     - The model is compared on the step run's 300 ps step applied in lock.
     - ``loop`` bench, agreement_pct.
   * - P3
     - The band re-plan moves KVCO, Icp R, the VCTRL load, the count window
       and the lock time.
     - high
     - Written as a plan and reviewed (section 6) before any block change.
     - ``doc/band_plan.rst``.
   * - P4
     - TARGET in whole counts never moves a band's offset off the grid.
     - medium
     - The logic bench moves the VCO target in 10 MHz steps across a band
       step with a random FBH phase.
     - Row logic_bench.
   * - P5
     - out_of_reach needs three different attempt records.
     - medium
     - One file an attempt under ``doc/attempts/``.
     - ``doc/attempts/``.

6 Review of the band plan
=========================

The band plan for the temperature drift was read by a reviewer who had only
the specification and the plan, and who worked by hand calculation. The
findings are below. The plan is not yet carried into the oscillator, so
the open findings stay with it.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 47

   * - No.
     - Failing case
     - Severity
     - Fix or status
   * - B1
     - Read as the closed-loop -3 dB figure, the bandwidth would be about
       1.6 times fc and fail at tt.
     - high
     - The locked row defines bandwidth as the open-loop unity-gain
       frequency, which the plan and the model use.
   * - B2
     - At the passive crossings KVCO spans 596 to 1498 MHz/V, so fc reaches
       6.0 to 6.2 MHz.
     - high
     - Open. Coupling capacitors several times the varactor, or a flattened
       varactor, are to be tried with the plan.
   * - B3
     - The reach rule is not worked at the passive crossings, where the
       bands either side of 6.4 GHz are 6 and 7 or 1 and 2.
     - high
     - Open, with the crossing runs at both temperatures.
   * - B4
     - Supply crossings (ss at 1.26 V, ff at 1.14 V) cut the upward reach by
       about 33 MHz.
     - medium
     - Open.
   * - B5
     - A die whose search keeps the farther band locks up to 136 MHz from
       the hold point, where KVCO is lower than the plan's range.
     - medium
     - Open. A finer VCTRL grid over the lock span is needed.
   * - B6
     - The allowed KVCO ratio is 1.78, not 2.1.
     - low
     - Corrected in the plan.
   * - B7
     - The 0.3 ns divider delay in the phase-margin budget is not measured.
     - low
     - Open.
   * - B8
     - A 256-cycle search window with 128-cycle lock detection gives
       18.0 us, within 20 us.
     - low
     - Checked in the plan. The lock detector now needs six windows (the
       dead-pump case), so a 256-cycle search would give 23.1 us, and the
       search keeps 128 cycles.
   * - B9
     - Coverage is quoted at the easier temperature at each end.
     - low
     - Open.
