==========================================================
outmux_runt, attempt 3: one-level pass-gate mux, fast slot
==========================================================

Change
======

The design in ``spice/outmux.spice``. The slot is decoded active low by a
NAND3 of the inverted taps (D4 through three inverters), so the new tap is
enabled one inverter before the old one is disabled. The apply latches of
attempt 2 drive one pass gate per tap into a NAND2 with OE and a
three-inverter taper. The capture gates open on D8 two inverters late,
and the D2 inverter of the slot decode trips near mid-supply.

Run
===

``signoff sim build/cfg/dividers.toml outmux_runt --corner tt -j 1 --out
build/dividers/outmux_runt_r3_tt``. Schematic.

Figure
======

The narrowest pulse is 136.84 ps at tt. In a waveform dump of the same
deck with the trial before the last change (140.16 ps), the narrowest
pulse was the first D2 high pulse after a change from D8 or D4 to D2, and
the steady D2 high pulse at CLKOUT was about 153 ps, so the row's 156 ps
is out of reach until the D2 tap's own duty cycle is mended in divchain,
whatever the mux does. At slow the chain stops dividing at 6.4 GHz and the
bench prints nothing.
