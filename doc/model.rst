===========================================
anchorclock phase-domain model (not built)
===========================================

1 Function
==========

The model is a discrete-time phase-domain loop in Python with NumPy and
SciPy. It is not written yet and stands in ``signoff/pending`` under
``model``. It takes Icp up and down, f(VCTRL) for each band as a table, N, R,
C1 and C2 with the measured VCTRL load (``vctrl`` bench) from block runs at the
same corner.

2 Bandwidth and phase margin
============================

Bandwidth and phase margin are computed at every VCTRL point of the window,
with the local KVCO of each band that reaches 6.4 GHz there. The bench prints
the value furthest outside its limit, or nearest to it where all pass, so a
die that locks near a window end is covered as well as one at mid-window.
