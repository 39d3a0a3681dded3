==========================================
bandwidth, attempt 1: R of 10.5 kΩ
==========================================

Change
======

The rppd of ``lpf`` was drawn 40.54 µm long instead of 34.17 µm (R 10.5 kΩ
at tt, C1 18 pF and C2 0.15 pF unchanged), to lift the crossover at the
window's low end, where the flat varactor curve leaves KVCO at 176 MHz/V at
fast.

Run
===

A scratch copy of the tree with only that change, on the schematic:
``signoff sim build/cfg/model.toml model --corner fast -j 1 --out
build/model/att2_fast``, run in the copy. The vco is the one with the
level-shifted pair and the replica varactor bias.

Figure
======

The worst bandwidth over the window at fast rose from 1.373 to 1.478 MHz
(band 4 at 0.35 V), still under the specification's 2.4 MHz, while band 3
at 0.65 V rose to 6.44 MHz, over the 5.6 MHz limit. The worst phase margin
rose from 43.44° to 49.26°. The change was not kept. Any R that lifts the
low end by the 1.75 times it needs puts the top of the window further over
the limit, because KVCO spans 5.6 to 1 over the window at fast.
