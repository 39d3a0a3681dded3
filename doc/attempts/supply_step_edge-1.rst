=====================================================================
supply_step_edge, attempt 1: strongest pump code, R of 6.5 kohm
=====================================================================

Change
======

The loop runs at pump code 3 instead of code 1 (``ICP_RESET`` of
``rtl/anchorclock_pkg.sv``), about 194 uA at tt instead of 130 uA, and
the filter resistor in ``lpf`` is cut from 8.85 to 6.5 kohm at tt. C1, C2
and the oscillator are unchanged. The resistor is scaled by the same
factor (0.7346) at every corner, because its corner spread comes from the
rppd sheet resistance.

Code 3 with the present resistor takes the highest window point at fast
to 6.98 MHz and the least phase margin to 52.7 deg, so the resistor must
come down. Both rows pass at all three corners for a scale between 0.652
(the phase margin at fast falls to 55 deg) and 0.748 (the highest window
point at fast reaches 5.6 MHz). The largest scale gives the widest loop.
6.5 kohm sits just below it and leaves 0.08 MHz to the bandwidth limit at
fast.

Run
===

The model's own code (``window_figures`` and ``lock_point_figures`` of
``model/bench.py``, ``supply_step_edge_s`` of ``model/stability.py``) was
run on the block data of the clean-clone CI run at 75b135a. The model
bench folders ``/work/ci_clone4/build/signoff/anchorclock/spec/model/``
(tt, slow and fast) were copied to ``build/stepedge/ci``. The ngspice runs
were not repeated; ``blocks.measure_all`` read their logs and data files
back. Without a change this replay gives 52.548, 64.683 and 42.880 ps, the
figures of the CI run. The command was
``python3 build/stepedge/attempt1.py 0.73456`` (a scratch script, not a
project file), with the pushing measured in the same CI run.

Figure
======

The table gives the figures of the changed loop at each corner. The
bandwidth is given as its span over the window points of every band that
reaches 6.4 GHz.

.. list-table::
   :header-rows: 1

   * - Corner
     - R
     - Bandwidth over the window
     - Least phase margin
     - fc at the lock point
     - Pushing
     - Edge shift
   * - tt
     - 6.500 kohm
     - 3.692 to 5.188 MHz
     - 59.23 deg
     - 4.861 MHz
     - -1037.66 MHz/V
     - 45.80 ps
   * - slow
     - 7.286 kohm
     - 2.974 to 4.753 MHz
     - 60.58 deg
     - 4.148 MHz
     - -1121.23 MHz/V
     - 57.23 ps
   * - fast
     - 5.803 kohm
     - 3.564 to 5.518 MHz
     - 56.88 deg
     - 5.265 MHz
     - -914.87 MHz/V
     - 37.15 ps

At the largest scale (0.748, 6.62 kohm at tt) the edge shift is 45.38,
56.65 and 36.83 ps. The stronger pump raises fc at the lock point by 10 to
12 %, and the edge shift falls by 12 to 13 %. The row misses by a
factor of 6 to 10.

The lock-time run of the logic bench was given the CI run's loop
parameters with the code 3 currents in place of code 1, which the run
programs, and R scaled to 6.5 kohm at tt (``build/stepedge/lockparams.py``,
then ``python3 benches/logic.py lock-time --table ... --params ...``). It
locks in 17.43 us at every corner, as in the CI run, and the phase
settles 9.19, 9.35 and 9.10 us after reset release at tt, slow and fast
(9.35, 9.51 and 9.27 us in the CI run). The loop bench and the pump's own
benches were not run at code 3.
