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
what the bench measures.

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
   * - tspc, f_max_ghz
     - 8.0
     - --
     - 10
     - --
     - 8.0
     - --
     - 10
   * - tspc, self_ghz
     - 1.96
     - 1.38
     - 3.14
     - --
     - 3.53
     - 1.38
     - 3.14
   * - divbuf, duty_pct (nominal)
     - 46.4
     - --
     - 48.5
     - --
     - 46.1
     - --
     - 48.4
   * - outmux_runt, outmux_runt_ps
     - 136.8
     - --
     - 150.3
     - --
     - 141.8
     - --
     - 150.4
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
corner.

3 Cases that stop working
=========================

The cases below stop working inside the specified range. Each stands in
``signoff/pending``.

- At ss, -40 C, 1.14 V the first TSPC stage divides 6.4 GHz by 3, so the
  chain has no range there and the model bench's tuning runs see no
  correct FB (``tspc_slow_cold``).
- At slow and with ss devices and bcs passives, D2 does not swing fully at
  6.4 GHz with the static-select output mux on it, so the tspc range,
  divbuf and outmux_runt benches print nothing. With bcs passives the
  select cannot leave D2 once chosen, because the slot needs D2 low. Both
  wait for the retimed D2 tap of the divider chain.
- At ff with wcs passives the bands near 6.4 GHz tune at 184 to
  1321 MHz/V, and the model gives a bandwidth of 1.3 to 7.4 MHz and a phase
  margin of 50.1 deg (``model`` bench). At ss with bcs passives the phase
  margin is 54.9 deg. Both belong to the flatter varactor of the band plan.
