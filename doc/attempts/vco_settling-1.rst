=====================================================================
vco_settling, attempt 1: the 100 ns tail and the gate network
=====================================================================

Change
======

The cell of bandwidth attempt 6 was rebuilt from its record, since it was
not in git, and held at a fixed VCTRL for 200 ns to find what moves after
start-up. Two changes followed from it.

- Every bank switch got a pull-up to VDD on both of its nodes, so an off
  switch sits at VDD. The runs below used a weak PMOS (0.3/0.5 um, gate on
  the band bit). The final cell uses 50 kohm of rppd instead, because with
  the PMOS the model bench's transient operating point did not converge
  (``signoff sim signoff/anchorclock.toml model --corner tt -j 1 --out
  build/model_tt``, all four tuning decks).
- The varactor gate resistors were cut to a quarter (0.75, 2.7 and
  1.5 kohm for parts a, b and c) and the replica feeds were made four times
  stronger (feed resistor, replica width and the ladders of parts b and c).

Run
===

Scratch runs outside signoff, with the vco bench's loads (coil,
``vcobuf``, ``tspc_div2``, the latch clock inverter and wire capacitors),
the real bias block, VCTRL held at 0.575 V through 1 kohm and 0.4 pF, the
same 2 mA kick, and the kit's corner libraries written into the deck. Each
run lasts 200 ns and times the tank over 5 ns windows. The deck writer and
timer is ``build/osc/char.py`` (not a project file), for example
``python3 build/osc/char.py CELL tt 3 build/osc/runs/NAME``, and a node is
held with ``--hold node=volts``. All runs are at tt, band 3, unless named.

Figure
======

The rebuilt cell drifts for the whole run, as attempt 7 saw in the loop.
Holding IBVCO or the three replica nodes with a source leaves the tail in
place. Band 7, with every switch on, has none. The nodes of an off switch
start about 70 mV below VSS, because the tank swing forward-biases their
junctions, and creep back for more than 200 ns through the off devices.

.. list-table::
   :header-rows: 1

   * - Cell, condition
     - At 20 ns
     - At 60 ns
     - At 200 ns
   * - Rebuilt attempt 6 (run vA_tt_3_prof)
     - 6.45943 GHz
     - 6.44674 GHz
     - 6.44414 GHz
   * - Same, IBVCO held (vA_H1)
     - 6.45065 GHz
     - 6.43834 GHz
     - 6.43505 GHz
   * - Same, replica nodes held (vA_H2)
     - 6.45048 GHz
     - 6.44645 GHz
     - 6.44407 GHz
   * - Same, band 7 (vA_b7)
     - 6.04777 GHz
     - 6.03843 GHz
     - 6.03832 GHz
   * - Pull-ups added (vB_b3)
     - 6.46785 GHz
     - 6.45496 GHz
     - 6.45472 GHz
   * - Pull-ups, faster gate network (vD_b3)
     - 6.47463 GHz
     - 6.47410 GHz
     - 6.47413 GHz

With the pull-ups the frequency moves 0.24 MHz between 60 and 200 ns. What
is left is the varactor gates' common mode. The tank common mode falls 20
to 35 mV while the swing builds and pulls the gates down through the
coupling capacitors, and they recover through the gate resistors and the
replica nodes, with a time constant of about 10 ns in the rebuilt cell and
about 3.5 ns with the faster gate network. With the replica nodes held by
sources on that network (vD_Hg) the frequency is 3.8 MHz off at 10 ns and
0.2 MHz off at 20 ns, so the gate resistors alone set about 3 ns. The faster
network as run in vD costs 7.6 % of the tank amplitude (0.929 against
1.005 V) and 4.7 mA of supply current. The final cell keeps part a's ladder
at its old strength, because its replica carries little current, and draws
2.6 mA more than the cell with pull-ups alone (run E_st_tt_3 against
vB_b3). The earliest timing point of the final cell is given in the band
plan (section 8).
