==========================================
phase_margin, attempt 1: C1 of 24 pF
==========================================

Change
======

A fourth 6 pF plate was added to C1 in ``lpf`` (C1 24 pF at tt, R and C2
unchanged), to lower the filter zero under the crossover that the flat
varactor curve gives at the window's low end.

Run
===

A scratch copy of the tree with only that change, on the schematic:
``signoff sim build/cfg/model.toml model --corner fast -j 1 --out
build/model/att1_fast``, run in the copy. The vco is the one with the
level-shifted pair and the replica varactor bias.

Figure
======

The worst phase margin over the window at fast rose from 43.44° to 49.73°
(band 4 at 0.35 V, KVCO 176 MHz/V), still under the specification's 55°.
The worst bandwidth fell from 1.373 to 1.277 MHz. With the measured tables
of tt and slow the model gives 2.03 MHz and 62.6° at tt and 2.62 MHz and
64.5° at slow. The change was not kept, because it moves the bandwidth
further from its limit and does not reach the margin.
