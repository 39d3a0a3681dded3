=============================
anchorclock design failures
=============================

Each note gives what failed, its cause and the fix. Notes are grouped by
block and kept in the order met.

1 Loop and benches
==================

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - Behavioural divider never toggled.
     - The XSPICE flip-flop with its inverted output fed to its data input
       started in the unknown state and kept it.
     - Toggle flip-flops (d_tff) in the behavioural stand-ins.
   * - Behavioural oscillator's operating point was 6.4e24 V.
     - The phase integrator's leak resistor set its DC level.
     - The integrating current is gated off at time zero.
   * - Closed-loop CPU time over the plan's 25 minutes.
     - Each sg13_lv PSP device costs about 6.8 us a Newton iteration, with
       2.5 to 4 iterations a step, about five times the plan's estimate.
     - A device budget near 210 MOS for the whole pll, and a run of 185
       reference cycles. Still 29 minutes at tt (listed below).
   * - The whole pll's operating point did not converge (gmin and source
       stepping both failed).
     - The output mux's dynamic select nodes and the floating VCTRL node,
       together with the oscillator's unstable equilibrium.
     - The loop bench seeds the pll's operating point with .nodeset values
       from operating points of the oscillator group and of the detector
       group, holds only VCTRL and C1 with .ic, adds a 1 Tohm node shunt,
       and starts the tank with a 20 ps current pulse.
   * - Preset VCTRL from a stiff source missed 6.4 GHz by about 0.5 %.
     - The varactors move VCTRL by tens of millivolts while the tank
       amplitude builds up, so a floating VCTRL settles away from a value
       set through a source.
     - The tuning runs let VCTRL float on the loop filter as in the pll.
       A first fix fitted the frequency against the VCTRL average they
       reach, which still left the loop settling at 31 mV below the preset,
       because the average relaxes into C1 while the frequency hardly moves.
       The frequency is now fitted against the preset on C1, and VCTRL and C1
       both start there.
   * - VCTRL load measured 0.56 to 1.25 pF against the plan's 0.2 pF.
     - The varactors' own capacitance couples VCTRL to the tank, and the
       channel charge under the AC-coupled gates follows VCTRL.
     - Loop filter rescaled to R 8.85 kohm, C1 18 pF and C2 drawn 0.15 pF,
       with a nominal pump current of 130 uA, so C1/C2 stays near 15 with
       the load counted.
   * - The loop bench takes 29 minutes at tt, over its 25-minute target.
     - About 215 PSP devices at 2.5 to 4 Newton iterations a step, and 185
       reference cycles at a 3.125 ps step.
     - None yet. Listed in signoff/pending with its figures.
   * - The loop at slow misses the lock spread (5.30 ps against 5).
     - The pump current follows VDD over rppd and is 17 % low at slow, so
       the loop is slower and the phase step has not settled when the run
       ends.
     - None yet. Listed in signoff/pending.
   * - The closed loop at tt locks with FB about 28 ps ahead of REF, while
       the pfdcp bench puts FB 7 to 35 ps behind.
     - Not settled. The bench loads VCTRL with a plain capacitor equal to
       the measured varactor load, while in the loop the varactors put a
       ripple of about 60 mV at twice the tank frequency on VCTRL.
     - None yet. Both stay inside the 80 ps row.

2 Oscillator
============

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - First core conducted 0.47 mA at its trip point.
     - Cross-coupled pairs of 10 and 20 um left the tail at 21 mV.
     - Pairs widened to 60 um NMOS and 112 um PMOS.
   * - The band code had no effect.
     - Gate leakage floated the bank switch channels up to 1.1 V, so the switches never turned on.
     - A 0.3 um pull-down on each switch node, gated by its band bit.
   * - Varactor Q near 1 and the tank amplitude down to 0.1 to 0.3 V.
     - The kit's RF model puts about 40 ohm of gate resistance on every instance whatever its fingers.
     - Each varactor is 22 parallel devices (the kit device's own m=22).
   * - Varactors stopped tuning above VCTRL 0.6 V at ss and -40 C (overlap -3.3 %), and KVCO spread from 263 to 1288 MHz/V at tt.
     - Gates on the tank sat at its 0.7 V common mode.
     - Gates AC-coupled through 1.35 pF and biased near 1 V by an rppd divider.
   * - An .ic kick moved the band frequencies by up to 1 % and stopped one run with a time step too small.
     - The kick shifted the charge on the varactor coupling capacitors, which settles over about 6 ns.
     - The benches start the tank with a 20 ps current pulse.
   * - A 50:1 tail mirror gave 2.0 mA.
     - The tail dips into triode each half cycle.
     - Ratio 56 at l = 0.4 um, 2.6 mA at tt.
   * - Open: band 7 at VCTRL 0.35 V does not start from a small kick at ss, -40 C and 1.14 V.
     - The NMOS and PMOS stack carries only 0.43 mA at its trip point there, and doubling both pairs reaches 0.72 mA.
     - None yet. Listed in signoff/pending.

3 Dividers and output mux
=========================

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The first divide-by-2 stops above 6.0 GHz at the slow corner.
     - The two-stage rise of qb takes longer than half a clock period with the soft clock from vcobuf.
     - Not fixed in the first attempt. Listed in signoff/pending.
   * - Retiming latches clocked from CK and CKB lost D2.
     - The slow edge of q1 arrives about 106 ps after CK rises at tt and 143 ps at slow, so the latch node stayed near mid-rail.
     - The first attempt drives D2 from two skewed inverters.
   * - A master-slave retimer launching on CK falling edges lost D2 between 4.0 and 5.8 GHz at fast.
     - The slow edge of q1 landed on the sampling edge.
     - Dropped.
   * - The first div2 master latch stuck at 0.43 V.
     - Its keeper held against the weak high from the NMOS pass device.
     - Keeper lengthened to 1.0 um and the inverter skewed low.
   * - div2 stalled with medium keepers.
     - The slave keeper loaded the master through the PMOS pass device.
     - The keeper on each written side made weak (0.15/1.0 um).
   * - CLKOUT swung only to 0.7 V at 3.2 GHz at tt.
     - Output NAND of 1.6 um and driver of 8 um.
     - NAND 3 um, driver 12/6 um.
   * - The mux never switched from D2.
     - A single weak pull-down inverter left D2 low at 0.18 V and the mux passed 0.42 V.
     - The skew moved into the first of two inverters.
   * - A runt pulse when switching from D8 to D2.
     - D2 driven inverted removed the slot in which all taps are low.
     - D2 made non-inverting.
   * - The tspc bench search ended early.
     - Values set with let after a run were lost at the next run.
     - Values kept in the const plot.
   * - The divbuf operating point did not converge.
     - Dynamic nodes of the divider chain float at DC.
     - The bench starts cold (uic) and settles for 36 periods.
   * - Second attempt: the first divide-by-2 still stops at 6.4 GHz at
       slow after its devices were widened about twice.
     - The first stage drives a full-size divider clock, so q1 edges take
       about 100 ps at slow, and vcobuf's self-biased stages have a gain of
       about 2 there, which leaves CK close to a sine at 7 GHz.
     - None yet. A lighter first-stage load and a regenerative buffer are
       the next steps.
   * - Second attempt: the retiming latch still lost data.
     - At 6.4 GHz the q1 edges arrive 61 to 74 ps (fast) and 90 to 129 ps
       (slow) after CK rises, against a 78 ps half period.
     - None yet. q1 must be faster first.
   * - No CLKOUT at slow.
     - D2 reaches the outmux NAND through two series transmission gates at
       0.40 to 0.95 V only.
     - None yet.

4 Bias, detector, pump and filter
=================================

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The bias core stuck at 1.3 uA.
     - A device drain sat on a stray node.
     - Drain connected to pg.
   * - The up current was 11 uA.
     - A single sg13_lv_pmos finger wider than 10 um simulates at about a fifth of its current.
     - Every finger kept at 10 um or less with ng.
   * - An 11 to 14 mV error in the pump reference.
     - The V-to-I follower ran in triode.
     - Wider reference diode and longer error-amplifier devices.
   * - Up and down currents mismatched by 10 to 15 % over the window.
     - lv NMOS output conductance is about 0.3/V even at L = 2 to 4 um.
     - Wide-swing NMOS cascodes biased at 0.4 VDD, code legs on the V-to-I side.
   * - cpamp offset of 14 to 48 mV at slow with its input at 0.8 V.
     - The first stage left saturation.
     - Input pair and load mirror resized (W/L 8 at L = 1 um).
   * - Static phase error of -45 ps.
     - The dummy switch opened 56 ps before the OUT switch closed and dumped about 4 fC into OUT each cycle.
     - The OUT switch is driven from the flop's own node so it closes first.
   * - Reset pulse 253 ps at tt.
     - Weak flop pull-ups and reset driver under the switch loads.
     - Stronger pull-ups, reset gate and driver, giving about 160 ps.
   * - Charge per cycle numerically off by up to 25 ps.
     - A maximum step of a two-hundredth of the period was too coarse for the pump pulses.
     - 10 ps maximum step in the pfdcp bench.
   * - The worst static phase error flipped sign between samples, so mean +-3 sigma reached 70 to 79 ps.
     - Full-swing gates on switches whose sources follow OUT made the error depend on VCTRL.
     - Sharper gate edges, larger mirrors and a detector trim that keeps FB lagging at every point.
   * - Static phase error at slow rose to 107 ps after the pump rescale.
     - The bench's VCTRL carried only the drawn 0.15 pF, so its ripple was three times the loop's.
     - The pfdcp bench loads VCTRL with the oscillator capacitance measured by the vctrl bench.
   * - One sample read -42 ps with a third of the expected charge change.
     - UPB starts half-way at the operating point, so the first pulse kicked VCTRL by 65 mV.
     - The bench holds HOLD high for the first 0.4 ns.
   * - A single C1 plate broke the kit's 8 pF limit for one MIM.
     - C1 was sized from the total alone.
     - C1 drawn as three 6 pF plates.

5 Blocks at every corner and crossing
=====================================

The failures below were met while the blocks were taken to every corner and
to the crossings of the specified ranges (ss at -40 C and 1.14 V, ff at
125 C and 1.14 V, and passives against transistors).

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - div2 stopped dividing at tt 1.14 V, at tt -40 C and at ss -40 C
       1.14 V, so FB, FBH and CLK100 stopped.
     - The NMOS pass device lifted the latch node to 0.5 to 0.6 V only.
     - Transmission-gate master-slave latches with a local CK inverter and
       weak keepers. The divs bench holds its rates at 1.14 V and both
       temperature ends.
   * - FB rose in 108 ps in the closed loop.
     - The div2 output inverter drove the detector, the FBH divider and the
       wire.
     - div4 ends in a two-inverter driver (23 ps at tt, 31 ps at slow).
   * - The output mux left CLKOUT high with SEL on 1.6 GHz, and its select
       nodes were pumped above VDD.
     - The select passed through three series PMOS into an undriven node.
     - Static capture and apply latches, the apply written only in the slot
       where every tap is low.
   * - The first static apply latches flipped late or never within the
       slot, and a new SEL could reach them while the slot was closing.
     - A keeper fed from the loaded select line, a cross-coupled pair that
       rose through its weak PMOS, a slot decoded by three series PMOS, and
       capture gates opened by D8 itself.
     - Clocked-inverter apply latches with clocked keepers, the slot decoded
       by a NAND3 of the inverted taps, capture gates clocked by D8 two
       inverters late.
   * - CLKOUT swung to 0.65 V on D2, or the D2 pulse shrank to 66 to 119 ps.
     - Two series pass gates into a large NAND, then NAND gating or extra
       tap buffers that slowed one edge.
     - One pass gate a tap, a small NAND with OE and a three-inverter taper.
   * - The divbuf bench printed a duty cycle for a run that dropped a pulse.
     - It averaged two cycles and never counted CLKOUT edges.
     - Exact full-swing rise counts for each tap over a whole FB period, and
       the worst single D2 cycle as the figure.
   * - The vco bench passed a band that never started at ss, -40 C, 1.14 V.
     - Frequency was timed from crossings with no amplitude check, and
       vector() filled missing points with their index.
     - Each point needs a settled amplitude of at least 0.4 V and full CK
       swing; vectors start at a marker, and the edge figures print only
       when every point counts.
   * - Bands 6 and 7 did not start at ss, -40 C, 1.14 V.
     - With the pair gates on the tank, the NMOS and PMOS gate drives had
       to fit in 1.14 V, and the tail fell into triode at 0.48 mA.
     - AC-coupled pair gates with rppd level shifts.
   * - Band 3 moved 100 MHz between -40 and 125 C, and KVCO fell to a third
       at the top of the window at ss, -40 C.
     - The varactor gate bias came from VDD and the tank common mode and
       did not follow the varactor threshold.
     - Gate bias from a diode-connected varactor replica; drift 4 to
       24 MHz.
   * - The closed loop at slow kept drifting for its whole run.
     - The varactor gate bias node relaxed with a 130 to 190 ns time
       constant after the tank started.
     - A stiffer replica bias and divider at that node.
   * - The tspc bench printed its search bounds as edges and 0 GHz for
       self-oscillation, and gave nothing at ss, -40 C, 1.14 V.
     - A bisection between fixed bounds, a 1 ns self-oscillation window and
       an operating point that did not converge.
     - A grid walked outward from 6.4 GHz with bounds printed under their
       own names, a 12 ns self-oscillation run and a cold start.
   * - The first TSPC stage divides 6.4 GHz by 3 at ss, -40 C, 1.14 V.
     - The stage is too slow for 6.4 GHz at that crossing.
     - None yet (listed as ``tspc_slow_cold``).
   * - At slow D2 stopped falling below 20 % of the supply at 6.4 GHz once
       the static-select mux was in.
     - The new mux loads D2 more than the old one.
     - None yet; the D2 tap is rebuilt with the retiming latch.
   * - cpamp let the dummy node rise 0.24 to 0.79 V above VCTRL while only
       DN was on.
     - It sank a fixed 100 uA against up to 234 uA of up current.
     - A sink in cp that tracks the pump current and a 150 uA sink in
       cpamp.
   * - The first faster cpamp rang (27 to 45 degrees of phase margin).
     - The output PMOS gate and the dummy node put the second pole near
       the unity-gain frequency.
     - 1.4 kohm in series with a 0.29 pF Miller capacitor.
   * - pfdcp put FB 7 to 35 ps behind REF while the loop locked 28 ps ahead.
     - The bench fed FB from a fast source and read the phase at the
       sources, while the loop's FB came from the slow div4 output and the
       detector's FB flop fires late on a slow edge.
     - FB from div4 with its loads, REF through the loop's source, the
       phase read at the detector pins.
   * - Pump charge read with VCTRL drifting 30 mV across one window.
     - The running tank was still starting, and the current into the pump's
       own output capacitance was counted as pump charge.
     - A quiet window before each pulse window is taken off, with window
       edges on tank zero crossings.
   * - The model's divide-ratio check saw 32 and 33 tank edges between FB
       edges.
     - The divider's delay drifts against the tank while VCTRL ramps.
     - N from the FB period over the mean tank period.
   * - The oscillator's operating point failed at ff in decks with the
       divider chain, div4 and the output mux.
     - The mux latches have no defined state without a SEL history.
     - An initial condition on the select and apply latches for the
       operating point only.
   * - Bandwidth and phase margin miss at tt and fast.
     - KVCO of the bands that reach 6.4 GHz spans more than the 2.33 to 1
       that 2.4 to 5.6 MHz allows (411 to 1144 MHz/V at tt), low at the
       window's bottom and high near 0.55 V.
     - Open. A varactor in three parts on replica taps with an 80:1 tail
       holds KVCO at 492 to 977 MHz/V in the limiting bands and meets both
       rows in the model bench with C1 at 24 pF (bandwidth attempts 3 to
       7), but the loop on it is not settled at every corner yet (below).
   * - A varactor in three parts kept KVCO near 390 MHz/V at 0.35 V at fast
       and with wcs passives.
     - The taps are fractions of VDD, so at 1.26 V the middle and top C-V
       steps move up and leave the bottom of the window to the lowest
       part's flank.
     - Nine cells in the bottom part and the middle tap at 0.40 VDD
       (557 MHz/V at fast, band 4, 0.35 V in held runs).
   * - KVCO at 0.80 V fell to 468 MHz/V at ss with bcs passives.
     - At 1.14 V the top part's gate bias sits just under VDD, so no C-V
       step can lie above about 0.6 V.
     - The top part carries 12 of the 25 cells.
   * - With the three-part varactor and C1 at 18 pF the phase margin at
       fast was 54.1 deg at band 4, 0.35 V.
     - The crossover there (3.15 MHz) came within a factor of three of the
       1.0 MHz filter zero.
     - C1 at 24 pF in four plates, which moves the zero to 0.75 MHz
       (58.8 deg or more at every corner).
   * - The model's tuning runs on the three-part varactor failed at fast
       with "timestep too small" in bands 2, 3, 6 and 7.
     - Their operating point from a cold guess was marginal. It converged
       with three C1 plates and failed with four, and the only difference
       in the netlist was the fourth plate.
     - On the candidate line every tuning run starts from band 0's
       operating point as a node guess, as the loop bench's tuning runs
       already did. It is not in the design yet.
   * - The loop on the three-part varactor with C1 at 24 pF did not settle
       within its runs at tt (lock drift -1.57 ps, pre-step drift -6.06 ps)
       and at slow (pre-step drift -3.28 ps).
     - VCTRL settled 7 to 10 mV above the preset, so the preset from tuning
       runs timed 30 to 35 ns after the start was about 6 MHz off on this
       cell, and the lower zero lengthens the loop's slow tail.
     - Tuning runs timed over tank cycles 1216 to 1280, about 190 to
       200 ns after the start, in a copy of the tree. The tt loop then
       locks (spread 1.11 ps, pre-step drift -0.93 ps), but each run takes
       about 227,500 accepted steps against 220,000, and slow and fast are
       not run yet, so it stays open.
   * - The dead-pump case reported lock.
     - Four windows within one count let a 17.7 MHz error through (1.4
       counts over four windows).
     - Six lock windows, which catch 16.7 MHz or more.
   * - The loop bench passed its time limit on a slower machine.
     - One run of 185 reference cycles, 349,013 accepted steps.
     - A lock run and a step run side by side, each under 220,000 steps.
   * - The step run had not settled before its step.
     - It started 28 ps from the static error with a 2 to 3 MHz preset
       error.
     - A secant correction of the preset and the step at cycle 60.
   * - The lock runs at tt and slow still drifted at their end (-1.92 and
       -2.75 ps over the last 20 cycles), and every step run drifted before
       its step, in the sign-off run at commit 108e344.
     - The VCTRL preset comes from 6 ns tuning runs, in which the tank is
       timed before the varactor gate bias has settled, so it sits 20 to
       37 mV below the settled lock point.
     - The chosen band is timed again in 42 ns runs from 30 ns on, against
       the VCTRL it settles at, and the preset is a secant root of those
       runs. The step run starts FB 5 ps behind REF, near the static error.
   * - Held tuning runs at 0.33 V found no 256th tank cycle. The loop
       bench's first settled runs used the same window, so its runs were
       stopped before they reached it.
     - A 40 ns run holds only about 245 cycles where the band runs near
       6.1 GHz, so the timed window ended past the run.
     - 42 ns runs timed over tank cycles 192 to 224.
   * - The model's tuning curves ran 37 MHz low near the lock point at tt,
       and KVCO near 0.35 V read 315 MHz/V where held runs gave 412 MHz/V.
     - The VCTRL ramp began 2.5 ns after the start while the varactor gates
       were still recovering, the 12 ns ramp dragged the gates tens of
       millivolts behind it, and the source on VCTRL removed the filter's
       ripple, which lowers the tank frequency by 4 to 8 MHz.
     - A 15 ns hold, 36 ns ramps up and down with the mean of the two, the
       cycle-mean VCTRL, and the source driving VCTRL through 1 kohm with
       the filter returned to it. KVCO of band 4 at tt then agrees with
       held runs within 1 % at 0.35 and 0.65 V and reads 7 % low near
       0.45 V, where it rises fastest.
   * - The vctrl bench read the tank's start-up instead of the VCTRL load
       (3375 and -584 fF), then lost its low-end figure.
     - The ramp came 3 ns after the start while the varactor gate bias was
       still recovering, and a vector made in the first run was read after
       the second.
     - The ramp waits 60 ns, the figures are kept as strings, and a load
       outside 0.1 to 5 pF prints nothing.

6 Run cost, benches and logic
=============================

The notes below were met while the sign-off was cut to an hour and the
benches and the logic were mended. They are grouped as in the sections
above.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - A step run started in lock at lag 0 drifted 21 ps before its step,
       so it printed no agreement.
     - The tank's start-up (varactor gate recovery and the VCTRL lift)
       moves FB 63 to 68 ps ahead over the first 50 ns at tt, and the
       model's offset for a lag-0 start made it worse.
     - At tt one whole-pll run locks from a 110 ps lag and takes the step
       after its lock window.
   * - The lock run's slow tail was taken for a preset error.
     - Correcting the start lag charges C1, which drains through the
       filter zero (about 1.5 ps of drift left at 80 cycles in the model).
     - The model picks a C1 and VCTRL start offset on the corner's own
       pump, filter and start-up advance.
   * - The preset from 42 ns runs left C1 about 2.7 mV (3 MHz) high at tt.
     - VCTRL still relaxes into C1 at 30 to 35 ns, and the frequency was
       fitted against the mean VCTRL.
     - Three settled runs of 64 ns timed at 55 to 60 ns, fitted against the
       preset itself.
   * - A 10-cycle baseline showed the cycle-to-cycle alternation as drift.
     - The half-window drift needs as many even as odd cycles in each half.
     - A 12-cycle baseline in the in-lock run.
   * - The in-lock run's start-lag search ended at its bound at fast.
     - FB first rises at 1.39 ns, before the first point of the start-up
       profile, so the model sees less of the early advance.
     - None. The lag is not printed, and the 2 ps pre-step gate judges the
       run (1.10 ps in a separate run at fast).
   * - The whole-pll run with 40 cycles before its step drifted 2.72 ps
       over its lock window at tt in the first CI run at commit 13b4993,
       and 2.62 ps at fast in a ``make loop-corners`` run, so neither
       printed lock figures.
     - The model's start offset leaves a C1 tail of 5 to 10 ps, which
       decays with the filter zero over about 20 cycles, and its size
       moves with small changes of the tuning runs.
     - The whole-pll run locks for 68 cycles before the step (120 cycles,
       about 209,000 steps at tt).
   * - The phase margin printed 357.5 deg for a loop with R = 7.9 ohm.
     - 180 + arg G wraps once arg G passes -180 deg.
     - The margin is folded into (-180, 180] deg.
   * - The model's tuning runs read KVCO 3 to 5 % low at 0.45 to 0.50 V and
       up to 4.5 MHz off against 50 ns held-VCTRL runs.
     - The mean of the up and down ramps cancels the varactor gate drag
       only to first order.
     - Each cycle's VCTRL is referred to the varactor gates. The tt phase
       margin then reads 54.85 deg and is missed.
   * - Held-VCTRL reference runs with 20 ns levels drifted 0.6 to 1.6 MHz
       in 4 ns.
     - VCTRL relaxes into C1 for tens of nanoseconds.
     - Reference runs of 50 ns.
   * - The pfdcp bench printed no value in any signoff run.
     - ngspice's compose read a list with -40 as arithmetic.
     - Negative entries written as (-40).
   * - A vector was missing after the next transient in pfdcp.
     - A let vector lives in the plot that was current.
     - Values carried between runs in set strings.
   * - FB glitched at 10 ps and first rose at 3.8 ns in pfdcp.
     - The initial conditions set only part of div4's latches.
     - Every latch node of div4 set.
   * - The first compared cycle's charge moved by 0.18 fC in pfdcp.
     - The detector flops precharge for about 1 ns after HOLD falls.
     - The first quiet window starts 1 ns after HOLD falls.
   * - A rescaled tspc grid point was skipped.
     - In ngspice, continue inside a while nested in a foreach goes on with
       the foreach.
     - The rerun goes through an else branch.
   * - tspc failed 6.4 GHz on one D2 edge at slow when judged from 2.5 ns.
     - The buffer's self-bias settles with a time constant near 1.3 ns and
       the D2 duty cycle drifts until about 9 ns at slow.
     - tspc judges each point after 8 ns and divbuf from 8.75 ns.
   * - The first tank drive gain was 6 % low.
     - The buffer's input load takes about 8 % of the source at 6.4 GHz.
     - The drive gain starts at 1.075 and is corrected from the amplitude
       measured at tp and tn.
   * - A steady CLKOUT width from four pulses read 0.01 ps above the width
       next to an OE step.
     - Too few pulses in the steady sample.
     - The steady width is taken from every pulse away from an OE step.
   * - Loss of lock was set for almost any drift in the first RTL cut.
     - An unsigned cast in the compare.
     - A signed constant. Synthesis had kept 1 of 96 history flops, which
       showed it before any simulation.
   * - The first START cases passed on the old logic.
     - They stopped at the LOCKED read, which hid the missing time-out.
     - They go on polling for CAL_FAIL.
   * - A four-edge REF gap could clear LOCKED with a slip limit of three
       counts.
     - Either end of the six-window span can read one count low when FBH
       lands on the sampling edge.
     - Loss of lock needs a move of four counts over six windows.

7 Oscillator, buffer and phase lock
===================================

The notes below were met while the oscillator was made settled and
supply-quiet, the tank buffer was given its margin and lock was qualified on
phase.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - A 200 ns held run in the vco bench toggled by 0.22 MHz.
     - ``meas ... when`` keeps about 7 significant digits, about 0.1 ps
       near 200 ns.
     - Crossings are interpolated on the sample vectors.
   * - The first pushing timings in the vco bench were rejected.
     - A 2 ns window holds 12 or 13 crossings by phase, and later timings
       asked for two more than the first.
     - Later timings need the first timing's cycle count plus one.
   * - Buffers of three to five inverters after the self-biased stage moved
       CK duty 5 to 10 points at 7 GHz, slow, and five stuck low.
     - Each stage adds its own skew and the odd chains have no restoring
       pair.
     - Two inverters after the self-biased stage, scaled up.
   * - Cross-coupled inverters between CK and CKB latched.
     - Too strong against the buffer's drive.
     - Not used.
   * - No ratioed D2 tap held full swing at slow, 6.4 and 7.0 GHz, and at
       0.8 of the tank drive.
     - q1 is high for 64 to 70 % of its period there, and a delayed-AND tap
       loaded q1 until its low pulses missed 0.2 V.
     - The first stage's output buffer skews Q to a faster fall (about 60 %
       high) and the tap is a plain inverter pair.
   * - The first phflag cut never cleared PHOK, even at 300 ps.
     - The inverter after its 10 kohm, 18 fF RC rose over about 160 ps, so
       the master latch never reached a level before the sampling edge.
     - A 2.6 kohm RC, a skewed inverter and a second inverter.
   * - The phflag slave sat near mid-rail for over 1 ns.
     - Its keeper was fed from PHOK with 10 fF of logic load.
     - The slave keeps its own loop and PHOK is a separate inverter.
   * - PHOK never cleared at tt.
     - A 0.3/0.13 um slave keeper held against the transmission gate
       within the reset pulse.
     - 0.15/0.25 um keepers.
   * - The phflag bisection stopped at slow.
     - A metastable point left PHOK at 0.43 V 1 ns after the comparison.
     - PHOK under 90 % of VDD counts as cleared.
   * - The per-sample static error moved by -11.5 to +5.9 ps with the flag
       on UP and DN.
     - The flag instance was placed before the pump, so the pump drew other
       mismatch.
     - The flag is placed last in the pfdcp deck, and the shift is -3.1 to
       -3.7 ps, as in the nominal run.
   * - The dead-pump and unstable-loop cases reported 0 % PHOK and a 0 ps
       peak.
     - The harness cleared its phase-error record when HOLD rose, and those
       cases end in CAL_FAIL with HOLD high.
     - The record is cleared at HOLD release.
   * - A held VCTRL moved a candidate oscillator by 2.6 MHz between 60 and
       200 ns (the 100 ns tail).
     - The off bank switches' nodes float. The tank swing forward-biases
       their junctions, so they sit about 70 mV below VSS and creep back
       through the off devices for over 200 ns. Holding IBVCO or the gate
       biases with a source left the tail; band 7, every switch on, had
       none.
     - A 50 kohm rppd pull-up to VDD on both nodes of every switch.
   * - Weak PMOS pull-ups gated by the band bit made the model bench's
       transient operating point fail in all four tuning decks.
     - The gated pull-ups left the off nodes without a DC path at the
       operating point.
     - Always-on rppd pull-ups.
   * - The frequency was still 4 MHz off 20 ns after start-up.
     - The tank common mode falls 20 to 35 mV as the swing builds and pulls
       the varactor gates down through the coupling capacitors, which
       recovered with a time constant of about 10 ns.
     - Gate resistors at a quarter and replica feeds four times stronger
       (about 3.5 ns), at 2.6 mA more supply current and 7 % less swing.
   * - KVCO peaked at 1064 MHz/V at ss, -40 C, 1.14 V.
     - A smaller swing sharpens the averaged C-V steps.
     - Tail mirror 100:1 and part c at 8 cells.
   * - A vco bench timed at 30 ns cost about 47 CPU minutes a corner, and
       the model bench with its ramp from 30 ns 14 to 15 minutes, which CI
       cannot carry beside the other benches.
     - Every point restarts the tank, and the varactor gates need about
       27.5 ns to come within 0.5 MHz at every corner. A VCTRL step needs
       about 18 ns (recovery from about 60 MHz with a 2.3 ns time
       constant), so stepping saves little.
     - The benches keep their 4 ns and 5 ns timing, the settling row shows
       the error of that timing and stands in the pending list, and the
       settling and pushing runs are made at each corner's own condition
       only.
   * - The tt whole-pll run took 242,224 accepted steps against 220,000.
     - The new cells add breakpoints and devices, about 400 accepted steps a
       nanosecond against 320 at 50 a VCO cycle.
     - The step comes after 52 cycles instead of 68, where the drift was
       already 0.65 ps against the 1 ps gate.
   * - The loop bench's tuning runs failed at slow and fast in
       ``make loop-corners`` (run 1 of the README, section 5.1).
     - The oscillator group's DC operating point did not converge at fast
       (every node NaN after gmin and source stepping), and the transient
       operating point of band 4 failed at slow. A fourth C1 plate tipped
       it, and the output mux latches had no held state.
     - The latches are held in every tuning run, and the operating point
       falls back on the first point of a short transient.
   * - A CI run stopped at its tt loop bench for 19 minutes.
     - The transient operating point, used at first at every corner, takes
       tens of minutes at tt, where the DC one converges in 2 s.
     - The DC operating point is tried first.
   * - ``make loop-corners`` at fast ran out of the bench's 55 minutes.
     - It ran at the lowest priority beside a CI run, whose benches kept
       12 to 20 ngspice busy on 8 cores.
     - The run was made again with a core of its own (run 4 of the README,
       section 5.1) and met every loop row.

8 Run cost and clean-up
=======================

The notes below were met while the sign-off was brought back within its
time and CPU budget and repeated code was merged.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The sign-off at commit 75b135a took 62.8 minutes and 325 CPU
       minutes, over the 60 and 320 allowed.
     - The loop bench ran all eight bands at mid-window and the chosen
       band's window ends one after another (13 minutes of tuning on the
       critical path at tt), and ran 52 cycles after the step. The model
       bench held VCTRL 50 ns before each load step, in three runs that the
       model, its filter fault and the loop bench each make at every
       corner.
     - Band runs start from bands 2 to 4 side by side and widen only while
       6.4 GHz lies outside them, the window ends run side by side, and 32
       cycles follow the step, which still hold the largest difference
       (cycle 6) and the overshoot peak (cycles 22 to 28). The load runs
       hold 30 ns and take off the charge drift measured before the step.
   * - The sign-off with those cuts (commit 6d4f529) took 53 minutes but
       337 CPU minutes, and benches that had not changed took 14 to 18 %
       more CPU than in the run before.
     - For about ten minutes 15 to 22 ngspice ran on the 8 cores: the model
       bench ran four tuning decks at once at each corner beside the loop
       bench's three tuning runs, and the CPU time of every process grew
       with the load.
     - The model bench runs two tuning decks at once, and the loop bench
       drops the window-end runs, taking its first guess from the band's
       mid-window frequency (the window ends serve only where the settled
       runs miss 6.4 GHz). Tuning gave presets within 0.06 mV of the
       earlier ones at tt, slow and fast.
   * - A load run that stepped the three VCTRL points 8 ns apart was 22 %
       off at its second point, and a 20 ns hold was 2 % off.
     - A 0.2 V jump between points, or the start-up, leaves a drift of tens
       of nA that bends within the 5 ns fit.
     - Three runs are kept, each held 30 ns (25 ns was 1.7 % off at ss,
       -40 C).
   * - A drift test passed with the drift correction taken out of the code,
       and a filter check passed C2 anywhere from 0 to 1.15 pF.
     - ``pytest.approx`` adds an absolute tolerance of 1e-12, larger than a
       whole value in farads or seconds.
     - Every such comparison sets ``abs=0``.
   * - Each fast tuning run wrote 94 MB of log.
     - The transient operating point's raw file holds device-internal nodes
       (names with a ``#``), which went into every ``.nodeset``; ngspice
       ignores them and repeats the whole line in its warning.
     - The node guesses leave those names out.
   * - A model script's search used several cores.
     - SciPy's impulse response runs through a threaded BLAS.
     - The model and logic benches set one BLAS thread before NumPy loads.
   * - Icarus rejected the lock detector's reset constant.
     - Icarus 13 does not take named or ``default:`` patterns in a packed
       struct constant.
     - The constant is written positionally.
   * - A logic case could not read a field of the lock detector's state.
     - cocotb on Icarus does not see packed struct members.
     - The RTL names the condition the case reads (``last_window``).
   * - A capacitor on IBVCO slowed the oscillator's settling (31 ns where
       it was 25 ns at ss, -40 C, 1.14 V).
     - It cut the start-up kick through the tail device's Cgd less than it
       slowed the recovery.
     - None in the design. A 0.2 um tail mirror, halved varactor gate
       resistors and a stronger replica feed for part a settle by 11.5 ns
       (``doc/attempts/vco_settling-3.rst``).
   * - Stronger replica feeds on all three varactor parts moved the
       frequency by 45 MHz at tt.
     - The replica nodes of parts b and c rose by 92 and 151 mV.
     - Only part a's feed was made stronger, with its diode widened.

9 Oscillator start and run budget
=================================

The notes below were met while every bench that starts the oscillator was
moved off the DC operating point at full supply and the sign-off was cut to
make room for the drawn divider and the noise model.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The loop bench stopped before its first run at tt with a 1.14 V
       supply (run at commit ffb2a67): the tuning deck's DC operating point
       failed gmin and source stepping, and the transient's own operating
       point stopped on a time step too small.
     - The oscillator group's only DC point is the cross-coupled pair's
       balanced, unstable state, which the solver need not find from a
       guess at full supply.
     - The pll is powered up from zero under HOLD, with its tank held
       balanced by a 1 ohm bench resistor, and every tuning and loop run
       holds the tank, tap, detector and bias nets at the voltages of that
       run's end by .ic before the tank's kick.
   * - Loop runs that powered up from zero and closed the loop at once
       drifted 32.9 ps before the step at tt, 1.14 V (commit 2ef9bdf with
       the bench change, outside CI).
     - The pump's mirror gates (about 19 pF charged by 50 to 100 uA) take
       150 to 200 ns to settle after EN, so the pump was weak while the
       tank's start-up ran FB 200 ps ahead. The tank also settles about
       80 ns after power-up, where it settles in 27.5 ns from a held state.
     - Loop runs start from the held state of a power-up run, so the pump
       is settled when REF starts, as after the logic's start-up wait.
   * - Holding every node of the power-up run's end by .ic stopped the
       tuning runs at 1.26 V on a time step too small within 40 fs.
     - A capacitor's inner node and its plate, 55 mohm apart, and the
       bias core's nodes held alone left currents that the first step could
       not settle.
     - Only nets are held; the operating point finds each block's inner
       nodes about them.
   * - The loop at tt, 1.14 V drifted 2.07 ps before its step, where the same
       bench met every row at 1.26 V.
     - The divider taps of the held state were wherever the dividers,
       leaking with no clock, had stopped. With FB low the first FB edge
       came 1.2 ns after the kick, while the start-up lift still moved
       VCTRL, and the model that picks the start offset does not follow
       that first cycle.
     - The taps are held in one fixed state (D2 low, D4, D8 and FB high),
       so the first FB edge comes about 5 ns after the kick at both supply
       ends.
   * - The model bench gave no value at any corner in a CI run at commit
       42c47a8 on a machine that needed 1.8 times the CPU of the run at
       600cd23, and the sign-off failed.
     - Its 25-minute time-out was about twice its wall time on the machine
       of the run at 600cd23, and the loop bench's 55 minutes left 3 to
       spare on the slower one.
     - The time-outs are 55 minutes for the model bench and 110 for the
       loop bench, guards against a hung run only; the loop runs stay held
       by accepted steps.
