==========================================
phase_margin, attempt 2: R 12 kΩ, C1 24 pF
==========================================

Change
======

The rppd of ``lpf`` was drawn 46.33 µm long (R 12 kΩ at tt) and C1 was
given a fourth 6 pF plate (24 pF at tt), C2 unchanged. The zero moves down
by a factor of 1.8 and the gain rises, so the crossover at the window's low
end clears the zero.

Run
===

A scratch copy of the tree with only that change, on the schematic:
``signoff sim build/cfg/model.toml model --corner fast -j 1 --out
build/model/att3_fast``, run in the copy. The vco is the one with the
level-shifted pair and the replica varactor bias.

Figure
======

At fast the phase margin at the low end rose to 59.5° (band 4 at 0.35 V),
but the worst over the window became 53.09° at band 3 and 0.75 V, where
KVCO is 957 MHz/V and the crossover, now 6.8 MHz, nears the C2 pole. The
row still misses the specification's 55°. The change was not kept.
