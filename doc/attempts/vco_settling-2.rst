=====================================================================
vco_settling, attempt 2: the vco bench timed at 30 ns
=====================================================================

Change
======

The vco bench with the present oscillator, buffer and divider (commit
da02018), every band, drift and settling point timed over the 2 ns before
30 ns instead of 4 ns. Nothing else was changed.

Run
===

``signoff sim signoff/anchorclock.toml vco --corner tt -j 1 --out build/base_tt``
in a work copy of the tree at da02018. The tt condition and the -40 C,
1.14 V condition finished; the run was stopped in its 125 C condition. The
log stamps give the time of each ngspice run.

Figure
======

At tt the settling figure is 0.052 MHz against the 0.5 MHz limit, so the
row is met at that timing. The other figures of the same condition are a
lowest frequency of 5.925 GHz, a least overlap of 68.6 %, KVCO of 638 to
928 MHz/V over the bands that reach 6.4 GHz, a drift margin of 104.7 MHz
and pushing of -1055 MHz/V.

The -40 C, 1.14 V condition took about 935 s of one core: 590 s for the 40
band runs of 30 ns (14.5 s a run), 28 s for the two drift runs, 188 s for
two 200 ns settling runs and 129 s for the hold-point settling and pushing
run. A corner runs three conditions, so the bench costs about 47 CPU
minutes a corner, against 3.5 for the bench timed at 4 ns. Together with
the model bench's ramp from 30 ns (14 to 15 CPU minutes a corner and the
same again for the filter fault) this does not fit the sign-off's 320 CPU
minutes, so the change was not kept. Runs with VCTRL stepped inside one
run (``build/cmp_tt``, 16 ns steps) were within 0.71 MHz of the 16 ns
timing only 12 ns after a step, so stepping the points would save about a
third of the band runs at most.
