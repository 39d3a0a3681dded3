==============================================
lock_corners, attempt 1: lock run of 112 cycles
==============================================

Change
======

The loop bench was split into a lock run and a step run of 112 reference
cycles each, side by side, so that each stays under 220,000 accepted steps.
The lock run starts with FB 110 ps behind REF from a VCTRL preset refined by
one secant step from a tuning run at the fitted value. It prints
``lock_error_ps`` only when the mean of the last 10 cycles differs from the
mean of the 10 before by at most 1 ps. The blocks were those in the tree at
21:40 UTC, with the reworked vco, div2 and div4 and the earlier cpamp and cp.

Run
===

::

    signoff sim build/cfg/loop.toml loop --corner slow -j 1 --out build/loop/slow2

Figure
======

No ``lock_error_ps`` was printed at slow, because the lock run had not
settled: the last 20 cycles drifted by -6.44 ps from one half to the other,
and the phase error was still falling through 15 ps at cycle 111. The first
FB period after the start was 74 ps long, so the error rose from 107.9 ps at
the first comparison to 181.5 ps at the second. The lock run took 191,040
accepted steps and 1,965 CPU seconds (schematic, ss, 1.14 V, 125 C).

An open-loop run of the oscillator group at the same preset (VCTRL and C1 at
0.6123 V, band 4, 100 ns, ss, 1.14 V, 125 C) showed the cause. The tank
frequency falls from 6.399 GHz at 2.5 ns to 6.385 GHz at 80 ns and is still
falling, while the varactor gate bias ``xvco.vgb`` rises from 0.970 to
0.984 V. The loop therefore tracks a drifting oscillator for the whole run. A
second open-loop run with the bias resistor ``XRR`` cut to a tenth of its
length still drifted (``vgb`` up 15 mV and the tank down 23 MHz from 2.5 to
50 ns), so that resistor alone does not set the time constant. The slow node
lies in the varactor bias network and was not identified further.
