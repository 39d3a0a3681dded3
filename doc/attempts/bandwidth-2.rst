==========================================
bandwidth, attempt 2: R 12 kΩ, C1 24 pF
==========================================

Change
======

The rppd of ``lpf`` was drawn 46.33 µm long (R 12 kΩ at tt) and C1 was
given a fourth 6 pF plate (24 pF at tt), C2 unchanged, so that the gain
rises at the low end of the window without the phase margin there falling
under the zero.

Run
===

A scratch copy of the tree with only that change, on the schematic:
``signoff sim build/cfg/model.toml model --corner fast -j 1 --out
build/model/att3_fast``, run in the copy. The vco is the one with the
level-shifted pair and the replica varactor bias.

Figure
======

At fast the bandwidth over the window spans 1.527 MHz (band 4 at 0.35 V) to
7.151 MHz (band 3 at 0.65 V), against the specification's 2.4 to 5.6 MHz,
so both ends miss. The bench prints 7.151 MHz, the value furthest outside.
The change was not kept. The spread of the bandwidth follows the spread of
KVCO over the window (176 to 985 MHz/V), which no filter narrows enough.
