==============================================================
vco_slow_cold, attempt 3: level-shifted pairs, replica bias
==============================================================

Change
======

The pair gates of ``vco`` stay AC-coupled and level-shifted as in attempt
2, and the tail mirror is 46:1. The varactor gates are biased from a
diode-connected replica of the varactor whose source sits at 0.48 VDD, so the
gate bias follows the varactor threshold over process and temperature.

Run
===

``signoff sim build/cfg/vco.toml vco --corner slow --at temp=-40 -j 1 --out build/vco/slow_cold``,
which runs ss, wcs passives, -40 C and 1.14 V. The row's ``at`` adds the
same crossing to the tt and fast runs
(``signoff sim build/cfg/vco.toml vco --corner tt -j 1 --out build/vco/tt``
and the same with ``--corner fast``).

Figure
======

dead_points is 0 at ss, tt and ff at -40 C and 1.14 V, so the row is met on
the schematic. At ss, -40 C, 1.14 V the band set spans 5.704 to 7.451 GHz,
the least adjacent overlap is 60.7 %, the tank holds at least 0.539 V
differential peak, and KVCO over the window of the bands that reach 6.4 GHz
lies between 671 and 1308 MHz/V.
