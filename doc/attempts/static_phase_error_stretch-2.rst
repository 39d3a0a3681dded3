==========================================================================
static_phase_error_stretch, attempt 2: pump bench with the measured load
==========================================================================

Change
======

The circuits are those of commit fc11502. The ``pfdcp`` bench loads VCTRL with
the load that the ``vctrl`` bench measures with the tank running, at the
corner and at the VCTRL of each case (1227, 996 and 689 fF at 0.35, 0.575
and 0.80 V at tt), where it had used 649, 742 and 834 fF at every corner.
The running oscillator of the mid-window, code 1 case is replaced by its
stand-in, which moved that case by 1.3 ps at tt and 0.7 ps at slow. Each
case is one run of two compared cycles from a set divider state, without
the earlier lead-in cycle.

Run
===

``signoff sim signoff/anchorclock.toml pfdcp --corner C -j 1 --out
build/after_C_s12`` for C in tt, slow and fast, 12 mismatch samples each,
on the schematic, at commit 4771206.

Figure
======

The worst signed error over the nine cases, mean ±3σ of 12 samples, is
given below against the specification's stretch limit of ±40 ps. The
binding ±80 ps row is met at every corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Samples' range (ps)
     - Mean ±3σ (ps)
     - Stretch row
   * - tt
     - −19.38 to 30.55
     - −34.30 to 62.59
     - missed
   * - slow
     - −26.41 to 34.59
     - −52.72 to 75.19
     - missed
   * - fast
     - 15.42 to 28.58
     - 8.56 to 34.31
     - met

At tt and slow the worst case still flips sign between samples, between
0.35 V at code 0 (positive) and 0.80 V at code 0 (negative), which widens σ
as in attempt 1.
