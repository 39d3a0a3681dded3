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
     - Logic bench with the model across one band step; not built yet
       (pending ``logic``, ``bringup``).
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
       3). The model's use of the figure is not built yet (pending
       ``model``).
   * - R6
     - Comparing model and transistors from a preset start spends the 20 %
       agreement limit on the start-frequency error and on the trap
       integrator's frequency offset.
     - high
     - The transistor run settles first, then a 300 ps phase step is applied
       and compared from lock; the preset comes from oscillator runs at the
       loop's own time step and loads.
     - ``loop`` bench applies the step and prints the settling; the
       comparison with the model is not built yet (pending
       ``model_agreement``).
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
     - The SEL-stepping variant of ``divbuf`` is not built yet. A scratch
       run at tt saw a 27.5 ps low pulse while D2 was selected (pending
       ``outmux_runt``).
   * - R9
     - A lost reference freezes the lock detector with LOCKED set.
     - low
     - A watchdog in the FBH domain clears LOCKED and sets LOL.
     - Logic bench case with REF stopped; not built yet (pending ``logic``).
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
     - Rule written into the logic's description; not built yet (pending
       ``logic``).
   * - S2
     - A band chosen at one temperature extreme leaves about 23 MHz of its
       span for all drift to the other, while the varactor threshold alone
       moves the tank by about 75 MHz.
     - Budget drift into each band's span and hold 6.4 GHz within the window
       on the band chosen at the other extreme.
     - Still open and listed (pending ``band_drift_row``). The run
       ``signoff sim signoff/anchorclock.toml vco --corner tt --at
       temp=-40,125`` (schematic) put band 3 at VCTRL 0.575 V at
       6.497 GHz at -40 C and 6.396 GHz at 125 C, a drift of about
       100 MHz.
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
     - Not built yet (pending ``startup_bench``).
   * - S5
     - Bandwidth and phase margin are computed at one lock point a corner,
       while a die can lock near either window end where KVCO is lower.
     - The model computes bandwidth and phase margin at every VCTRL point
       with the local KVCO of the bands near 6.4 GHz and prints the worst.
     - Rule written into the model's description; not built yet (pending
       ``model``).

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
