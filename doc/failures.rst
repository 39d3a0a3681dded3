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
     - A device budget near 210 MOS for the whole pll, and a run of 210
       reference cycles.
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
     - The tuning runs let VCTRL float on the loop filter as in the pll, and
       the preset is taken from the VCTRL average they reach.
   * - VCTRL load measured 0.56 to 1.25 pF against the plan's 0.2 pF.
     - The varactors' own capacitance couples VCTRL to the tank, and the
       channel charge under the AC-coupled gates follows VCTRL.
     - Loop filter rescaled to R 8.85 kohm, C1 18 pF and C2 drawn 0.15 pF,
       with a nominal pump current of 130 uA, so C1/C2 stays near 15 with
       the load counted.
