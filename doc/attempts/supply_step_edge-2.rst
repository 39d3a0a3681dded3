=====================================================================
supply_step_edge, attempt 2: oscillator of vco_pushing attempt 7
=====================================================================

Change
======

The oscillator of vco_pushing attempt 7 (part a gate biased from the
reference at 1.055 V instead of the VDD ladder) in the present loop, which
runs at pump code 1 with the present filter. The pushing of that cell
replaces the present cell's pushing at the lock point. Its pushing was
measured on band 4 at each corner (-320 MHz/V at tt in run ``v7_full_tt``,
-721 MHz/V at slow in ``v7_slow`` and -200 MHz/V at fast in
``v7_fast``).

Run
===

The replay of the CI run at 75b135a described in attempt 1, with the
present loop and the pushing above,
``python3 build/stepedge/attempt2.py`` (a scratch script, not a project
file).

Note that the present cell locks on band 3 at tt, band 4 at slow and
band 2 at fast, and the pushing of attempt 7 was measured on band 4 only.
Its KVCO (568 to 949 MHz/V at tt) was not measured at slow and fast, so
the loop uses the present cell's tuning curves at every corner.

Figure
======

The table gives the edge shift with the pushing of attempt 7. The loop
figures are those of the CI run.

.. list-table::
   :header-rows: 1

   * - Corner
     - fc at the lock point
     - Phase margin at the lock point
     - Pushing
     - Edge shift
   * - tt
     - 4.358 MHz
     - 60.21 deg
     - -320 MHz/V
     - 16.21 ps
   * - slow
     - 3.782 MHz
     - 62.73 deg
     - -721 MHz/V
     - 41.59 ps
   * - fast
     - 4.686 MHz
     - 58.48 deg
     - -200 MHz/V
     - 9.37 ps

The edge shift scales with the pushing, at 5.06, 5.77 and 4.69 ps for
every 100 MHz/V at tt, slow and fast. Attempt 7 brings tt to 2.7 times
and fast to 1.6 times the limit, while slow, where the part a feed is
starved, stays 6.9 times over. The cell of attempt 7 is not in the design,
because its settling fails at tt and slow.
