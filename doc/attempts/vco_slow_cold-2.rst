==================================================
vco_slow_cold, attempt 2: level-shifted pair gates
==================================================

Change
======

The pair gates of ``vco`` were AC-coupled and set by rppd dividers, NMOS
gates about 0.15 V above the tank and PMOS gates about 0.25 V below it, so
the tail current source stays in saturation. The tail mirror went from 56:1
to 48:1. The varactor gates were still biased from VDD and the tank common
mode.

Run
===

The bench deck ``benches/vco.spice`` with the kit corner lines for ss
devices, wcs passives, -40 C and 1.14 V written in by hand, run with
``ngspice -b`` outside signoff, and the same copy at tt.

Figure
======

All 40 points counted at ss, -40 C, 1.14 V (dead_points 0), with the tank
at 0.56 V or more. The tank common mode rose from about 0.6 to 0.8 V and
lifted the varactor gate bias with it. KVCO over the window of the bands
that reach 6.4 GHz fell to 339 MHz/V at the top of the window at
ss, -40 C, against 718 to 1171 MHz/V at tt. The varactor bias was changed
in attempt 3.
