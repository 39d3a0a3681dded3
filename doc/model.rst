==============================
anchorclock phase-domain model
==============================

1 Function
==========

The model is a discrete-time phase-domain loop in Python (NumPy and SciPy)
of the tristate detector, the pump, the loop filter, the VCO and the
divide-by-N. Every parameter is measured on the schematic at the corner
being judged, by the command bench ``model`` (``model/bench.py``), which
then prints the loop's bandwidth, phase margin and lock time. The loop bench
calls the same measurement (``model.blocks.measure_blocks``) and compares the
model's phase-step response with the transistors.

The model steps one reference period a call (``PhaseLoop.advance``). A REF
edge sets UP, an FB edge sets DN, and both clear together. Between these
events the pump current is constant, so the filter voltages follow closed
forms, and the VCO phase is the integral of f(VCTRL) along that trajectory.
FB rises each time the VCO has run N cycles since the last FB edge. The pump
therefore acts when the edges arrive and the VCO follows VCTRL within the
period, so the detector's sampling delay is contained in the model and is
not an added term. While HOLD is set the detector is held clear and VCTRL is
pulled to the hold voltage through the hold source resistance. Without REF
the detector sees FB alone and DN stays on. The detector's reset pulse is
not modelled, so a mismatch of the up and down currents gives no static
phase error in the model.

The parameters and the runs that measure them are listed below. Every run
uses the corner's models, supply and temperature through the sign-off
header, and ``set num_threads=1``.

.. list-table::
   :header-rows: 1
   :widths: 22 48 30

   * - Parameter
     - Run
     - Cells
   * - Icp up and down, codes 0 to 3
     - DC sweep of a source on the pump output from 0.35 to 0.80 V, one
       switch pair held on
     - bias, cp, cpamp
   * - f(VCTRL), bands 0 to 7
     - VCTRL held at 0.25 V for 15 ns, then ramped to 0.90 V and back
       over 36 ns each way by a source through 1 kohm, with the filter
       returned to the source, trap at 3.125 ps (50 steps of a 6.4 GHz
       cycle). Each table point (0.30 to 0.85 V in 50 mV steps) is the
       mean of two straight-line fits of cycle frequency on the cycle's
       mean VCTRL within 30 mV, one on the way up and one on the way down.
       Four runs of two bands go side by side.
     - bias, vco, coil, lpf, divchain, div4, outmux, the loop's wire loads
   * - N
     - FB period over the mean tank period, in the same runs, on the band
       nearest 6.4 GHz at mid-window
     - as above
   * - VCTRL load beside the filter
     - charge through a 20 mV VCTRL step, read at the same tank phase, at
       0.35, 0.575 and 0.80 V, oscillator running
     - bias, cp (idle), vhold (off), vco, coil, vcobuf, tspc_div2
   * - R, C1, C2 drawn
     - AC admittance of lpf from 1 kHz to 10 GHz, fitted to R in series
       with C1, beside C2, within 1 % at every point
     - lpf
   * - Hold voltage and resistance
     - operating point of vhold open and loaded 50 mV low
     - vhold

The operating point of the tuning runs holds the outmux select and apply
latches at their SEL = 0 state, because from a cold guess it does not
converge at ff with divchain, div4 and outmux together. The latches are free
from the first time step.

The C2 of the loop is the drawn C2 plus the measured VCTRL load,
interpolated at the VCTRL in question. ``loop_params`` files carry the load
at 0.575 V. A tank whose differential peak falls below 0.3 V in the ramp,
an FB period that is not a whole number of tank cycles within 0.4, or a
filter that does not fit stops the bench with no figure. The model bench
took 33 CPU minutes at tt (``bench_cpu_s`` 1956), most of them in the
tuning runs, and 14 to 16 minutes of wall time at each corner on a machine
running other benches beside it. The loop bench measures only its own band.

2 Bandwidth and phase margin
============================

The open-loop gain of the type-II third-order loop is

.. math::

   G(s) = \frac{I_{cp} K_{VCO}}{N s} Z(s) H(s), \quad
   Z(s) = \frac{1 + s R C_1}{s C_t (1 + s R C_1 C_2 / C_t)}, \quad
   H(s) = \frac{1 - e^{-sT}}{sT}

with KVCO in Hz/V, C\ :sub:`t` = C1 + C2, Icp the mean of the up and down
currents, and T the reference period. H(s) is the detector's zero-order
hold. The bandwidth (``bw_mhz``) is the unity-gain frequency of G, and the
phase margin (``pm_deg``) is 180° plus the phase of G there. The divider's
latency is not measured and not in G. A latency of 0.5 ns would take 0.7°
off the margin at 4 MHz.

Both are computed at every table point of the window (0.35 to 0.80 V), on
every band that reaches 6.4 GHz somewhere in the window, with that point's
local KVCO, Icp and VCTRL load, at ICP code 1 (the logic's reset value). A
die whose tank is shifted by process is thereby covered wherever in the
window it locks. The bench prints the value furthest outside its limit, or
the one nearest to it where every point passes, and lists every point in its
log. It also prints both figures at the corner's own lock point
(``bw_lock_mhz``, ``pm_lock_deg``), on the band that runs nearest 6.4 GHz at
0.575 V, as the band search would choose it. These two are reported only.

3 Lock time
===========

The bench writes its band table and parameters into its run folder and
calls the logic's lock-time entry (``benches/logic.py lock-time``), which
runs the RTL and the bring-up code in Icarus with this model as the loop
and prints ``lock_us`` from reset release to LOCKED. A failed entry stops
the bench.

4 Results
=========

The figures below come from the model with parameters measured on the
schematic, one run a corner of
``signoff sim signoff/anchorclock.toml model --corner C -j 1 --out build/coord/model2_C``
(``build/coord/model_tt2`` at tt), with the tuning runs of section 1.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - tt
     - slow
     - fast
   * - Bandwidth over the window (MHz)
     - 2.34 to 5.87
     - 2.39 to 5.01
     - 1.50 to 7.07
   * - Phase margin, worst over the window (deg)
     - 55.23
     - 57.40
     - 43.37
   * - Lock point, band and VCTRL (V)
     - 4, 0.648
     - 4, 0.650
     - 3, 0.566
   * - Bandwidth and phase margin at the lock point
     - 5.32 MHz, 58.2°
     - 4.25 MHz, 61.2°
     - 6.44 MHz, 53.0°
   * - Lock time (µs)
     - 16.15
     - 16.15
     - 16.15
   * - KVCO over the window (MHz/V)
     - 411 to 1144
     - 448 to 1032
     - 206 to 1318
   * - Icp code 1, up / down (µA)
     - 130.6 / 129.7
     - 108.1 / 108.1
     - 156.0 / 154.7
   * - R (kΩ), C1 (pF), C2 drawn (pF)
     - 8.849, 18.01, 0.153
     - 9.918, 19.81, 0.168
     - 7.900, 16.21, 0.138
   * - VCTRL load at 0.35 / 0.575 / 0.80 V (fF)
     - 1227 / 998 / 689
     - 1160 / 909 / 678
     - 1291 / 1099 / 723
   * - Bench CPU time, lock-time run included (s)
     - 1956
     - 1733
     - 1786

The specification's limits are 2.4 to 5.6 MHz for the bandwidth, 55° for
the phase margin and 20 µs for the lock time.

Bandwidth misses at every corner and the phase margin at fast. The local
KVCO of the bands that reach 6.4 GHz is lowest at 0.35 V (411, 448 and
206 MHz/V) and highest near 0.55 to 0.60 V (1144, 1032 and 1318 MHz/V).
Bandwidth follows KVCO almost in proportion, and the limit spans 2.33 to 1,
so no choice of R, C1, C2 or Icp meets the row at every point of the window
with these tuning curves. At fast the crossover reaches 7.07 MHz, where the
loop delay and the filter pole cost the phase margin. Before the tuning
runs waited for the varactor gates (a 12 ns ramp from 2.5 ns), the same
corners gave 2.08, 2.68 and 1.37 MHz at the low end and hid the high end.

The tuning curves of every band at the three corners are shown below. They
are drawn by ``doc/plot_tuning.py`` from the band tables in
``tests/cases``, which ``model/write_cases.py`` copies from the runs above.

.. image:: tuning_curves.png

5 Crossings
===========

The bench was run once at each crossing of the specification's ranges, on
the schematic, with the earlier tuning runs (a 12 ns ramp from 2.5 ns), with
the results below. They have not been run again with the runs of section 1. The runs were
``signoff sim build/cfg/model.toml model --corner slow --at temp=-40``,
``--corner fast --at temp=125 --at vdd=1.14``, ``--corner ss_bcs`` and
``--corner ff_wcs``, each with ``-j 1`` and its own ``--out`` folder under
``build/model``. The passive corners against the transistors are private
corners (``ss_bcs``: ss, 125 °C, 1.14 V, bcs passives, and ``ff_wcs``: ff,
−40 °C, 1.26 V, wcs passives).

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Crossing
     - Result
   * - ss, −40 °C, 1.14 V
     - No figure. FB rose once in most tuning runs, with half periods of
       3.6 ns to over 8.7 ns where 2.5 ns is expected, so the divider chain
       does not divide there and N cannot be measured.
   * - ff, 125 °C, 1.14 V
     - No figure. With the outmux latch condition the operating point
       converges, but the VCTRL load at 0.80 V reads −359 fF and the bench
       stops. The tank amplitude falls from 0.83 to 0.78 V between the two
       charge readings, so the varactors' charge moves with the amplitude
       as well as with VCTRL. A longer settling time before the step is
       needed there and was not tried.
   * - ss_bcs
     - Bandwidth 2.571 MHz, met. Phase margin 54.90°, missed by 0.1° at
       band 5 and 0.35 V (KVCO 481 MHz/V, VCTRL load 950 fF). Lock time
       16.15 µs. The lock point (band 5, 0.612 V) gives 3.55 MHz and
       58.1°.
   * - ff_wcs
     - Bandwidth 1.305 to 7.368 MHz over the window (prints 7.368, band 1
       at 0.60 V), missed at both ends. Phase margin 50.12° at band 1 and
       0.80 V, missed. KVCO spans 184 to 1321 MHz/V and the VCTRL load 295
       to 1373 fF. The lock point (band 2, 0.628 V) gives 6.99 MHz and
       60.1°, so the bandwidth misses there too. Lock time 16.15 µs.

6 Tests
=======

``tests/test_model.py`` holds the model's own tests. The known answer is a
loop whose pole sits 16 times above its zero with the gain set on the phase
peak, so fc is 4 f\ :sub:`z` (4.2441 MHz) and the phase margin
atan 4 − atan ¼ = 61.93° less the hold's 180 fc / f\ :sub:`ref` (3.82°).
A start 5 MHz fast must move FB 3.906 ps early on the first edge and follow
a pump-averaged continuous loop within 2 % of its 28.4 ps peak. Missing and
garbled tables and parameter files must raise an error, and the worst pick
is tried with unequal values in both orders. The measurement functions are
tried on made-up tank waveforms with a known tuning slope and divide ratio,
a dying tank, an FB period half a cycle off, and a known filter.

7 Planted fault
===============

``tests/faults/lpf_half_r.patch`` draws the filter resistor at half its
length (4.43 kΩ). On a patched copy the model bench at slow printed a
bandwidth of 1.763 MHz and a phase margin of 43.26°, against 2.677 MHz and
61.83° on the design, so both rows turn from met to missed there.
