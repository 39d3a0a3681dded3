=====================================================================
supply_step_edge, attempt 3: both changes, and the widest loop
=====================================================================

Change
======

The loop of attempt 1 (pump code 3, R of 6.5 kohm at tt) with the
oscillator pushing of attempt 2 (vco_pushing attempt 7, band 4).

The pushing that 6 ps allows was then found for the widest loop that the
bandwidth and phase margin rows allow. The code 3 pump current, R and C1
were scaled, each by one factor at every corner. For each R and C1 the
pump current was raised until the highest window point at any corner
reached 5.6 MHz, and the loop was kept where every window point lay
within 2.4 to 5.6 MHz with at least 55 deg of phase margin. R was taken
from 0.4 to 1.6 times its present value in steps of 0.1, with C1 at 0.75,
1, 1.5, 2, 3 and 4 times, and then from 0.25 to 0.45 times with C1 at
1.15 to 1.5 times near the best loop. The loop that allows the most
pushing at slow has R at 0.35 and C1 at 1.5 times the present values and
2.00 times the code 3 current (387 uA, 3.10 kohm and 36.0 pF at tt).

Run
===

The replay of the CI run at 75b135a described in attempt 1, with scratch
scripts that are not project files. Both changes:
``python3 build/stepedge/attempt3.py``, whose first lines are the figures
below and whose further output is the coarse search. The finer search
near the best loop: ``python3 build/stepedge/refine.py`` (150 s of CPU).
The best loop: ``python3 build/stepedge/widest.py 1.99688961 0.35 1.5``.
The lock point alone at 5.6 MHz: ``python3 build/stepedge/lockbound.py``.

Figure
======

The table gives the edge shift with both changes.

.. list-table::
   :header-rows: 1

   * - Corner
     - fc at the lock point
     - Pushing
     - Edge shift
   * - tt
     - 4.861 MHz
     - -320 MHz/V
     - 14.12 ps
   * - slow
     - 4.148 MHz
     - -721 MHz/V
     - 36.80 ps
   * - fast
     - 5.265 MHz
     - -200 MHz/V
     - 8.12 ps

The next table gives the widest loop and the pushing that keeps the edge
shift at 6 ps with it.

.. list-table::
   :header-rows: 1

   * - Corner
     - Bandwidth over the window
     - Least phase margin
     - fc at the lock point
     - Edge shift per 100 MHz/V
     - Pushing for 6 ps
   * - tt
     - 3.705 to 5.237 MHz
     - 60.44 deg
     - 4.895 MHz
     - 4.07 ps
     - 147.5 MHz/V
   * - slow
     - 2.978 to 4.782 MHz
     - 62.60 deg
     - 4.145 MHz
     - 4.77 ps
     - 125.9 MHz/V
   * - fast
     - 3.672 to 5.600 MHz
     - 55.66 deg
     - 5.341 MHz
     - 3.71 ps
     - 161.7 MHz/V

Loops of the search that miss the phase margin row allow at most 130.9,
153.5 and 169.1 MHz/V at slow, tt and fast. With the lock point alone set
to 5.6 MHz at each corner, which no single design can do, 6 ps would allow
162.2, 165.1 and 168.2 MHz/V.

Analysis
========

A supply step moves the oscillator at once, and the loop can take the
resulting phase out only as fast as its bandwidth allows. The peak edge
shift is therefore close to the frequency step over 2 pi fc f_vco, and the
model gives 0.79 to 0.89 of that in every run above. The bandwidth row
holds every window point, on every band that reaches 6.4 GHz, under 5.6
MHz. KVCO varies by a factor of 1.5 to 1.7 over the window and Icp R
moves with the corner, so the lock point sits at 4.1 to 5.3 MHz even in the widest loop.
The shape of the filter gains little, because every loop that meets both
rows allows between 105 and 126 MHz/V at slow. The row therefore needs an
oscillator whose pushing stays under about 125 MHz/V at slow, 147 MHz/V at
tt and 161 MHz/V at fast. That is 7.0, 8.9 and 5.7 times less than the
present cell at tt, slow and fast, and 2.2, 5.7 and 1.2 times less than
the cell of vco_pushing attempt 7, which is the best of the seven pushing
attempts and is not in the design. With the tuning range, KVCO and
bandwidth rows as they stand, the row is out of reach for this oscillator
and loop.
