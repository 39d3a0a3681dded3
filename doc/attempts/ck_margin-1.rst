===============================================================
ck_margin, attempt 1: larger tank buffer, skewed first stage
===============================================================

Change
======

The self-biased input inverter of ``vcobuf`` grows from 20/10 um to
30/15 um, its coupling capacitor from 10 x 10 um to 15 x 10 um, and the
CK driver from 10/5 um to 24/12 um, on both tank sides. The output
inverter of ``tspc_div2`` is skewed towards a fast fall (PMOS 3.1 to
2.4 um, NMOS 3.6 to 5.4 um), so Q of the first stage spends less of its
period high. The D2 tap driver of ``divchain`` is a plain inverter pair
(first inverter 2.0/1.0 um in place of 1.0/0.3 um).

Buffers of three, four and five inverters were tried first in a copy of
the tspc deck. Every chain longer than two inverters let the CK duty cycle
drift from 50 % by 5 to 10 points at 7 GHz at slow, and the five-inverter
chain stuck low. Small cross-coupled inverters between the two sides
latched. A second AC-coupled, self-biased stage did not give full swing
into a 40/20 um driver. The two-inverter buffer keeps CK at 50 % and was
kept. The ratioed tap could not hold D2 to full swing at 7 GHz at slow and
at the 0.8 drive with any of twelve sizings, because the first stage's Q
was high for 64 to 70 % of its period there. A NAND of Q and a delayed Q
loaded Q so much that its low pulses at 7 GHz no longer reached 0.2 V.

Run
===

``signoff sim signoff/anchorclock.toml tspc --corner C -j 1 --out build/C1``
with C in tt, slow and fast, and the crossings ``--corner slow --at
temp=-40`` (``build/sscold1``) and ``--corner fast --at temp=125 --at
vdd=1.14`` (``build/ffhot1``). Schematic. The bench walks 0, 10, 20, 30,
40 and 60 fF on CK and on CKB at 7.0 GHz, then at 6.4 GHz up to the last
load that divided at 7.0 GHz, and runs both frequencies at 0.8 of the
table's amplitude.

Figure
======

The table gives the bench's figures at each condition.

.. list-table::
   :header-rows: 1

   * - Condition
     - Tank (V)
     - f_max_ghz
     - ck_margin_ff
     - low_drive_ok
   * - tt
     - 0.695
     - 10
     - 60 (list end)
     - 1
   * - slow
     - 0.711
     - 7
     - 30
     - 1
   * - fast
     - 0.651
     - 12 (grid end)
     - 60 (list end)
     - 1
   * - ss, -40 C, 1.14 V
     - 0.619
     - 6.8
     - none
     - none
   * - ff, 125 C, 1.14 V
     - 0.651
     - 10
     - 60 (list end)
     - 1

At slow 7.0 GHz fails at 40 fF. At ss, -40 C, 1.14 V the chain divides
from 1 to 6.8 GHz with every edge, where it printed no range before, but
7.0 GHz fails with no extra load, and both frequencies fail at 0.8 of the
amplitude. In a copy of the deck CK still swings from 0 to 1.13 V with
28 ps edges at 7.0 GHz there, so the first stage itself is too slow. At
the 0.8 drive CK reaches only 0.07 to 1.03 V with 42 ps edges at 6.4 GHz.
Three resizings of the first stage's input and output paths did not
divide 7.0 GHz at that crossing either. Before the change the same bench
at slow gave 6.4 GHz as the top of the range, and the chain failed
6.4 GHz with 20 fF more on CK.
