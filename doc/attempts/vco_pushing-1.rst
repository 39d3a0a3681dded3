=====================================================================
vco_pushing, attempt 1: where the pushing comes from
=====================================================================

Change
======

No change to the cell. The pushing of the cell with the faster gate network
(vD of vco_settling attempt 1, the same bias as the final cell but
with the tail at 80:1) was split into its sources by holding one group of
bias nodes at a time with a source, at the value it has at 1.20 V.

Run
===

Scratch runs with ``build/osc/char.py`` (not a project file) at tt, band 3,
VCTRL held at 0.575 V. The supply of the oscillator and of the bias block
(``vddv`` and ``vdda``) steps from 1.20 V to 1.23 V at 40 ns and to 1.17 V
at 80 ns, and the tank is timed over the last 10 ns before each step and
before the end at 120 ns. The buffer, divider and latch load stay at
1.20 V. For example
``python3 build/osc/char.py build/osc/cells/vD.spice tt 3 build/osc/runs/vD_push_g --vddstep 40:0.03,80:-0.03 --stop 120 --hold xvco.vga=1.1734,xvco.vgbb=0.9807,xvco.vgc=0.6511``.

Figure
======

The pushing is the frequency at 1.23 V less that at 1.17 V, over 60 mV.

.. list-table::
   :header-rows: 1

   * - Nodes held
     - At 1.23 V
     - At 1.17 V
     - Pushing
   * - None (vD_push)
     - 6.44886 GHz
     - 6.50075 GHz
     - -865 MHz/V
   * - Replica source taps vsa, vsb, vsc (vD_push_taps)
     - 6.45664 GHz
     - 6.49434 GHz
     - -628 MHz/V
   * - Varactor gate bias nodes (vD_push_g)
     - 6.46567 GHz
     - 6.48322 GHz
     - -292 MHz/V
   * - Gate bias nodes and IBVCO (vD_push_gi)
     - 6.46441 GHz
     - 6.47620 GHz
     - -196 MHz/V

The varactor gate biases give about two thirds of the pushing. Holding the
taps alone removes little of it, because the top part's replica is starved
(its gate sits 27 mV under VDD at tt) and its feed resistor hangs from VDD,
so that gate follows VDD almost one to one. The bias current's own supply
dependence (2.4 % over 60 mV at the IBVCO output) gives about 100 MHz/V, and
the core with its gate biases and tail current held still gives about
-200 MHz/V, from the tank common mode, which moves about 1.5 times as much
as VDD through the pair gate dividers, and from the tank amplitude.

The 150 MHz/V needed asks for all three to be cut. A tap reference that does
not follow VDD also has to hold against temperature to within a few tens of
millivolts, or the band drift of band plan section 3 grows. The bias
block's current times an rppd resistor would follow temperature by a factor
of 1.57 between -40 and 125 C (IBVCO 42.9 to 67.2 uA at tt, 1.20 V, run
``build/osc/runs/ib``), so it was not tried as the tap source.
