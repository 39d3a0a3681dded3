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

7 Review of the landed loop, logic and model
============================================

The loop, the logic and the model as they first landed together were read
against the specification, with runs at the corners and crossings. The
table gives each failing case, its severity, the fix or the reason for none,
and the test or run that covers it. Findings whose fix belongs to the
oscillator redesign or to the lock-on-phase cell are marked open and stand
in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - T1
     - CI took 115 and 118 of its 120 minutes (694 and 716 CPU minutes on 8
       cores), so any addition or a machine 1.7 times slower stops every
       landing.
     - high
     - In CI the whole transistor loop runs at tt only, as one run of 120
       reference cycles that locks from a 110 ps lag for 68 cycles and then
       takes the 300 ps step. At slow and fast the specification's two runs serve. The
       preset comes from 64 ns settled runs, and the start offsets on C1 and
       VCTRL from the model, so no run waits out a slow tail. The model's
       tuning runs are referred to the varactor gates (32 ns a band, from
       87 ns), and the pump bench reads two cycles from a set divider state.
       The loop and model benches start first.
     - The clean-clone CI run with its bench table (README, section 5),
       and ``make loop-corners`` recorded there.
   * - T2
     - The phase margin was 180 + arg G with arg G in (-180, 180], so
       R = 7.9 ohm at fast printed 357.5 deg for a margin near -2.5 deg, and
       the lock-time entry still printed 16.15 us.
     - high
     - The margin is folded into (-180, 180], the worst-case pick takes the
       folded figure, and the model bench calls no lock-time entry where the
       margin at the lock point is not positive.
     - ``tests/test_model.py``: a loop with R near zero must give a negative
       margin, and worst picks with a negative margin in both orders.
   * - T3
     - START written while LOCKED is set left the time-out disarmed, so a
       band that cannot lock never ended in CAL_FAIL, and START on the
       window that sets LOCKED gave a one-cycle LOCKED and OE pulse with
       HOLD high.
     - high
     - START re-arms the time-out from any state, and the lock detector is
       cleared in the same cycle that the sequencer leaves tracking.
     - Logic bench cases ``start_while_locked`` and
       ``start_on_lock_window`` (row logic_bench). Both fail on the old
       logic.
   * - T4
     - The reset test began with reset asserted, so no reset edge occurred
       and a register without reset gave ``reset_unknowns = 0``.
     - medium
     - Reset starts released and is asserted before the first clock, and
       46 internal registers of the sequencer, lock detector and register
       block are checked as well as the outputs.
     - ``tests/test_logic_reset_fault.py`` applies
       ``tests/faults/logic_state_no_reset.patch`` to a copy and expects 3
       unknowns, and 0 on a clean copy (row logic_reset).
   * - T5
     - LOCKED is a frequency lock, so a dead pump 5 to 12 MHz from the
       target reports lock at every corner, and ``lock_us`` does not move
       when the loop does.
     - medium
     - ``phflag`` compares UP and DN every reference cycle against an RC
       delay (threshold 159 ps at tt, 222 ps at slow, 117 ps at fast), and
       LOCKED needs both the count and PHOK high at every sample of the
       stated windows. ``lock_us`` is the later of LOCKED and the model's
       phase error settling to a 5 ps spread over 20 cycles.
     - phflag bench rows (threshold within 80 to 300 ps, mean +-3 sigma over
       12 samples, held at 73 ps, cleared at 300 ps and under HOLD), logic
       bench cases ``dead_pump_blind_*`` and ``unstable_loop`` (both fail on
       the frequency-lock RTL) and ``static_error_73ps``, and the loop
       bench's ``loop_phase_flag``.
   * - T6
     - The lock detector compared the count sum with its value at lock, so
       three two-edge REF gaps or one four-edge gap cleared LOCKED and
       CLKOUT while the loop's phase came back.
     - medium-low
     - Loss of lock compares the sum with its value six windows back and
       needs a move of four counts, one count of sampling margin above a
       four-edge gap.
     - Logic bench cases ``ref_gaps_two_edges``, ``ref_gap_four_edges``
       and ``slip_after_lock``.
   * - T7
     - TARGET was read live during the search, so a rewrite ended in
       CAL_FAIL for a reachable target.
     - low
     - The sequencer takes TARGET when a search starts.
     - Logic bench case ``target_rewrite_in_search``.
   * - T8
     - OE gated the output driver directly, so turning CLKOUT on or off
       made pulses of 50 ps against 137.5 ps steady at tt, and runts.
     - high
     - OE passes its own capture latch and the slot latch of the static
       select, so CLKOUT starts and stops on whole pulses.
     - ``outmux_runt`` steps OE at 32 phases and SEL at 16 at every corner
       and prints the narrowest pulse of both (row outmux_runt).
   * - T9
     - ``tspc``, ``divbuf`` and ``outmux_runt`` fed the tank through
       400 ohm a side, which left 0.588 V peak differential at slow where
       the benches stated 0.82 V.
     - high
     - The benches drive the chain through ``benches/tank_drive.spice``,
       whose amplitude is the ``vco`` bench's least tank amplitude near
       6.4 GHz at each corner and crossing. Each bench checks the amplitude
       at tp and tn with the buffer's input load, prints it, and judges
       nothing before the D2 duty cycle has settled (8 ns).
     - ``tspc``, ``divbuf`` and ``outmux_runt`` print ``tank_amp_v`` (rows
       tspc_drive_amplitude and divbuf_drive_amplitude, reported). At ss,
       -40 C, 1.14 V the first stage divides 6.4 GHz by 2 and the D2 tap
       fails, so the pending item ``tspc_slow_cold`` was corrected.
   * - T10
     - The CK drive has a few femtofarads of margin at slow at the real
       amplitude.
     - high
     - vcobuf is 2.4 times wider with a larger coupling capacitor, the first
       stage's output buffer falls faster, and the D2 tap is a plain
       inverter pair.
     - Rows ``ck_margin`` (at least 20 fF on CK and CKB at 6.4 and 7.0 GHz;
       30 fF at slow) and ``low_drive`` (the chain divides at 0.8 of the
       tank drive), every corner. At ss, -40 C, 1.14 V 7.0 GHz and the low
       drive still fail (pending item ``tspc_slow_cold``).
   * - T11
     - The oscillator pushes about -1.0 GHz/V on VDD at tt.
     - high
     - Open. The new oscillator still pushes about -1 GHz/V. Seven
       attempts (``doc/attempts/vco_pushing-1`` to ``-7``) split it into
       part a's gate bias (about -430 MHz/V, its gate sits 23 mV under VDD),
       the NMOS pair gate shift from VDD (about -220 MHz/V), the buffer
       supply (about -77 MHz/V) and the rest of the core. The best reaches
       -320 MHz/V at tt but misses the settling row and pushes -721 MHz/V
       at slow, so none is in the design. Three attempts at the edge shift
       itself (``doc/attempts/supply_step_edge-1`` to ``-3``) show that
       the widest loop the bandwidth and phase margin rows allow still
       needs pushing under 126 MHz/V at slow.
     - Rows ``vco_pushing`` (vco bench) and ``supply_step_edge`` (model),
       both pending.
   * - T12
     - ``reference_spur`` and ``area_estimate`` printed nothing and were
       not listed, the jitter line said the model was built, and the fast
       phase margin miss was put at the wrong window point.
     - medium
     - The pending list names every row that prints nothing, and the model
       bench prints the worst window point of each loop figure.
     - ``signoff/pending`` as read against the sign-off run in the README,
       and the model bench's ``bw_worst_*`` and ``pm_worst_*`` figures.
   * - T13
     - ``tspc_low_edge`` failed only because no ``f_min_ghz`` was printed
       when the chain divided at every grid point down to 1.0 GHz.
     - medium
     - The bench prints the ends of the unbroken run of dividing grid
       points that holds 6.4 GHz, the grid's end (1 or 12 GHz) where the run
       reaches it, and nothing where 6.4 GHz fails.
     - ``tests/test_measure.py``: divide_range cases with a hole at
       6.4 GHz (no figure), a range to both grid ends, an undecided side and
       garbled maps. Row tspc_low_edge is met at every corner at the grid's
       end of 1.0 GHz.
   * - T14
     - A loop run over 220,000 accepted steps printed a note and its
       figures, and the bench passed.
     - low-medium
     - Each transistor run's accepted steps are a figure with its own row
       (at most 220,000).
     - Rows of the ``loop`` bench's step counts.
   * - T15
     - ``pfdcp`` handled codes 0, 1 and 3 only and loaded VCTRL with
       stand-ins that rose with VCTRL, and the ``vco`` bench accepted a CK
       count one edge short.
     - low
     - ``pfdcp`` runs codes 0, 1 and 3 from one list and fails on any
       other, and loads VCTRL with the ``vctrl`` bench's load at the case's
       VCTRL and corner (1227, 996 and 689 fF at tt). The ``vco`` bench
       counts exactly one CK rise and fall a tank cycle. The slow reset
       pulse of 232 ps moves no static error.
     - Rows static_phase_error, pump_lead_recovery and vctrl_load_mid;
       scratch runs at tt with code 4 in the list, and at 0 C outside the
       load table, printed no figure. No unit test covers the deck's
       table lookup.
   * - T16
     - KVCO spans 206 to 1318 MHz/V over the window, so bandwidth and phase
       margin miss.
     - medium
     - The varactor is three parts on replica biases at 0.64, 0.40 and
       0.10 VDD, and C1 is 24 pF. KVCO over the window of the bands that
       reach 6.4 GHz is about 600 to 890 MHz/V at tt.
     - Rows ``bandwidth`` and ``phase_margin`` at every corner (model
       bench), and the filter fault ``lpf_half_r`` now fails a row that
       passes without it.

8 Review of the plan for the run cost and the lock work
=======================================================

The plan for this work and for the oscillator work after it was read in the
same way. The table gives the cases found.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - Q1
     - At 14 to 16 ms a step, one 220,000-step run costs 51 to 57 CPU
       minutes, so whole transistor runs at three corners cannot fit a
       60-minute CI beside everything else.
     - high
     - At slow and fast the specification's two runs serve in CI, and the
       whole transistor lock at those corners is ``make loop-corners``,
       recorded in the README.
     - ``loop`` bench at slow and fast, and ``make loop-corners``.
   * - Q2
     - A phase flag set below a quarter of a VCO period would never lock a
       die at the 73 ps static error measured at slow, a lock time judged
       at 5 ps absolute would fail at fast, and loss of lock on the flag
       alone would undo the REF-gap fix.
     - high
     - The flag's threshold is 111 to 236 ps (mean +-3 sigma) over the
       corners, above 80 ps plus its spread and below 300 ps. ``lock_us``
       judges the phase on its 20-cycle spread, and loss of lock on the
       flag needs it clear at every sample of a whole window.
     - phflag rows, logic bench cases ``static_error_73ps``,
       ``phase_flag_short_clear``, ``phase_flag_window_clear``,
       ``ref_gaps_two_edges`` and ``ref_gap_four_edges``.
   * - Q3
     - Moving the varactor's replica divider to a fixed reference gave
       -0.31 GHz/V, so a pushing limit needs a budget and more levers.
     - medium
     - The bar is 150 MHz/V from a 10 mV step and a 6 ps edge budget. The
       model prints the edge shift from the measured pushing through the
       loop's error response, which gives about 8 ps at 150 MHz/V with this
       filter, so the budget asks for about 110 MHz/V. Both rows are missed
       and stand in the pending list.
     - Rows ``vco_pushing`` and ``supply_step_edge``.
   * - Q4
     - A settling figure taken between 20 and 60 ns misses a tail of about
       100 ns that moved a candidate's preset by 4.2 MHz.
     - high
     - The tail came from the off bank switches and is removed by pull-ups.
       The cell comes within 0.5 MHz of its 200 ns frequency 27.5 ns after
       start-up at every corner. The vco bench prints the difference, but
       its points stay timed at 4 ns and the model's ramp starts at 5 ns,
       because benches timed at 30 ns do not fit the sign-off's CPU
       budget (``doc/attempts/vco_settling-2.rst``). The loop bench's
       tuning runs are timed at 30 ns. A 0.2 um tail mirror, halved
       varactor gate resistors and a stronger replica feed for part a
       settle by 11.5 ns at every corner and crossing and meet the row
       timed at 12 ns (``doc/attempts/vco_settling-3.rst``), for 4 to 7 %
       of the tank swing and about 25 CPU minutes more in the vco bench.
       That cell is not in the design yet.
     - Row ``vco_settling`` (pending at the 4 ns timing).
   * - Q5
     - Printing the lowest dividing grid point would pass
       ``tspc_low_edge`` with a hole at 6.4 GHz.
     - high
     - The bench prints the ends of the unbroken range through 6.4 GHz
       only.
     - The same ``divide_range`` tests as T13.

9 Fourth review: oscillator start and run budget
================================================

The landings of the run-cost and oscillator work were read again, and the
loop bench was run at a supply inside the specified range that the sign-off
corners do not reach. The table gives the cases found, the fix and the run
that closes each.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - H1
     - At tt with a 1.14 V supply the loop bench stopped before its first
       run: the tuning deck's DC operating point failed gmin and source
       stepping, the transient's own operating point stopped on a time
       step too small on VCTRL, and every node read nan (run at commit
       ffb2a67).
     - high
     - The pll is powered up from zero under HOLD with the tank held
       balanced, and every tuning and loop run starts from that run's
       held tank, tap, detector and bias nets with the tank's kick. The
       vco and model benches power up from zero in every run. The divider
       benches start from a held divider state, and the flag bench from
       the settled lock state.
     - ``make loop-supply`` (loop bench at tt, 1.14 V and 1.26 V), with the
       runs in the README, and the block benches at the crossings
       (``doc/crossings.rst``, section 6).
   * - R1
     - The sign-off took 51 of its 60 minutes and 310 of its 320 CPU
       minutes, with the drawn divider, the noise model and the flow still
       to add.
     - high
     - The flag bench starts its threshold runs from the settled lock
       state, the divider benches from a held divider state with one
       judged D8 period, and the vco bench powers up once a condition.
       The model bench's power-up start costs what its old start saved, so
       the bench and its filter fault cost as before. The CI run at
       600cd23 took 276.7 CPU minutes against 309.7, so 33 are freed and
       the 250 asked of this work are not met yet.
     - The clean-clone CI run and its CPU table in the README.

10 Fourth review: logic, model and loop bench
=============================================

The same landings were read for the logic, the bring-up code, the model and
the loop bench, each case run against the RTL, C and model of the time. The
table gives the cases and what closes each.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - L1
     - Against a register file that reads 0xFF, the bring-up returned 0
       (lock) after one STATUS read and never read the ID.
     - high
     - The bring-up reads the ID first and returns its own code (3) with
       nothing written unless it matches, and reports lock only with
       LOCKED and CAL_DONE set and CAL_FAIL clear.
     - Logic bench cases ``no_device_ff`` and ``no_device_00`` and the C
       tests on Python register files (both fail on the old code).
   * - L2
     - FB slips of 1, 2 and 4 cycles one cycle after LOCKED left LOCKED
       high, and a loop 25 MHz out of range kept LOCKED for 30 windows.
     - high
     - The lock detector counts both FBH edges and checks the FB phase at
       every window end and, for a fall behind, in every cycle. The
       watchdog times heartbeat changes to half an FBH cycle and reports a
       REF gap, and only a move ahead around a reported gap is excused.
     - Logic bench cases ``slip_1_cycles`` to ``slip_8_cycles`` at tt, slow
       and fast, ``out_of_range_25mhz``, and the REF-gap cases, which still
       hold LOCKED.
   * - L3
     - A second REF loss 5 to 12 periods after the first was seen in 1 to 3
       of 100 samples.
     - medium
     - A toggle handshake: each loss toggles a request, and the lost flag
       clears only on a heartbeat change with the acknowledge equal to it.
     - Logic bench cases ``ref_loss_twice`` with gaps of 3, 5, 8, 12 and
       40 periods (5, 8 and 12 fail on the old RTL).
   * - L4
     - The model's VCTRL reached -13.7 to +14.9 V in drift runs.
     - medium
     - Not done yet. The clamp needs the pump's compliance measured at
       each corner, and the model bench does not measure it yet. It stands
       in the pending list (``model_vctrl_clamp``).
     - None yet.
   * - L5
     - CI used the two runs at slow and fast, where the whole runs took
       26.4 and 30.4 CPU minutes against 24.4 and 28.2.
     - medium
     - The loop bench runs the whole pll at every corner in CI, and
       ``make loop-corners`` runs it at the two crossings.
     - ``loop`` bench rows at tt, slow and fast in the CI run, and the
       ``make loop-corners`` runs in the README.
