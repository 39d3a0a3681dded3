==============================================================
outmux_runt, attempt 1: two-level pass-gate mux, buffered taps
==============================================================

Change
======

The select was held in static latches. Capture latches followed SEL0 and
SEL1 while D8 was high. Apply latches were cross-coupled pairs written
through NMOS stacks gated by a NOR3 of D2, D4 (two inverters late) and D8.
The taps passed two inverters each before the two-level pass-gate mux of
the first design, so that the mux saw them later than the slot gate did.

Run
===

ngspice on ``benches/outmux_runt.spice`` with the kit's typical models
(mos_tt, res_typ, cap_typ, 27 °C, 1.2 V) and the trial outmux, in a
scratch folder outside signoff. Schematic.

Figure
======

The narrowest pulse was 104.5 ps, the first D2 high pulse after a change
from D8 to D2. The apply latch took about 230 ps from the D2 falling edge
to a settled select, because the partner node of the written side rose
through the pair's weak PMOS. The same taps with a faster apply latch
gave high pulses of about 66 ps in steady D2 operation. Not kept.
