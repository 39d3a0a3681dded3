==========================================
vco_slow_cold, attempt 1: wider pairs
==========================================

Change
======

Both cross-coupled pairs of ``vco`` were doubled (NMOS 120 um, PMOS
224 um), with the pair gates on the tank and the varactor gates biased from
VDD and the tank common mode as before.

Run
===

The bench deck ``benches/vco.spice`` with the kit corner lines for ss
devices, wcs passives, -40 C and 1.14 V written in by hand, run with
``ngspice -b`` outside signoff. A second copy at tt checked the frequency
shift of pairs 1.5 times the old width.

Figure
======

Every point started at ss, -40 C, 1.14 V. The pairs added so much tank
capacitance that band 0 reached 6.147 GHz at most, which would miss
``vco_high_edge`` (at least 6.56 GHz). At tt, pairs 1.5 times the old width
moved the top of band 0 from 7.19 to 6.45 GHz. The change was dropped.
