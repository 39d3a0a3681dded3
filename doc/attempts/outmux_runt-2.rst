============================================================
outmux_runt, attempt 2: NAND gating of each tap, NAND3 merge
============================================================

Change
======

The taps were decoded into three one-hot enables (e2, e4, e8) ahead of
three apply latches, each a clocked inverter with a clocked keeper. Each
tap entered a NAND3 with its enable and OE, and a NAND3 merged the three
into a two-inverter driver. The slot was still a NOR3 with a three-PMOS
stack.

Run
===

ngspice on ``benches/outmux_runt.spice`` with the kit's typical models
(mos_tt, res_typ, cap_typ, 27 °C, 1.2 V) and the trial outmux, in a
scratch folder outside signoff. Schematic.

Figure
======

The narrowest pulse was 98.8 ps, again the first D2 pulse after a change
to D2. The steady D2 high pulse fell to about 119 ps, because both NAND3
stacks slow the same edge. The enable arrived after D2 had risen, since
the NOR3 slot rose 60 to 70 ps after D2 fell. Not kept.
