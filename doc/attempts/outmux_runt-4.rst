=============================================================
outmux_runt, attempt 4: OE through the slot latch, OE steps
=============================================================

Change
======

OE had gated the output NAND directly, so a change of OE cut or started a
CLKOUT pulse wherever it fell. OE now passes a capture latch that follows
it while D8 is high and an apply latch written in the slot, both as for
SEL, and the latched enable drives the NAND. The enable therefore changes
only while every tap is low. The NAND's enable PMOS was cut to 0.6 um,
since it only holds nb high while CLKOUT is off. The bench steps OE at 32
phases of D8 with D2 selected, ahead of the 16 SEL steps. It prints the
narrowest pulse of each part, of the high pulses next to an OE step, and
of the other pulses before the SEL steps (the steady width). Nothing is
judged before 8.75 ns. The chain is driven through the shared tank drive
at the vco bench's least amplitude near 6.4 GHz.

Run
===

``signoff sim signoff/anchorclock.toml outmux_runt --corner C -j 1 --out
build/outmux/fin2_C`` with C in tt, slow and fast, and the crossings
``--corner slow --at temp=-40`` and ``--corner fast --at temp=125 --at
vdd=1.14``. Schematic.

Figure
======

The table gives the figures in picoseconds, with the tank amplitude at
tp-tn in volts. No pulse width was printed at slow (0.717 V) or at ss,
-40 C, 1.14 V (0.619 V).

.. list-table::
   :header-rows: 1

   * - Condition
     - Tank (V)
     - Steady
     - Next to OE steps
     - OE steps
     - SEL steps
     - outmux_runt_ps
   * - tt
     - 0.698
     - 144.26
     - 144.31
     - 144.26
     - 135.89
     - 135.89
   * - fast
     - 0.657
     - 150.39
     - 150.45
     - 150.39
     - 150.29
     - 150.29
   * - ff, 125 C, 1.14 V
     - 0.651
     - 144.22
     - 144.28
     - 144.22
     - 141.89
     - 141.89

The pulses next to an OE step are never narrower than the steady pulse, so
OE cuts no pulse. The same bench on the outmux of fc11502 at tt gave
62.5 ps next to the OE steps, a pulse short of full swing, a failed window
at every OE step and no OE figure. The row stays out of reach because the
steady pulse itself is below 156 ps. A waveform dump of an earlier tt run
with a 400 ohm drive (``build/outmux/dump_tt``) showed steady CLKOUT high
pulses alternating near 144 and 150 ps, following high pulses of 137 and
142 ps at the D2 tap. The SEL figure at tt is the first D2 high pulse
after a change to D2, 8 ps below the steady pulse.

Short dumps of the same decks with the matched drive show why slow and
ss, -40 C, print no pulse width (``build/outmux/slowdump2``,
``build/outmux/ss40dump``). At slow, from 100 to 120 tank periods, the D2
tap swings from 0.18 to 1.10 V with slow edges, the mux node n follows it
but never falls below 0.29 V, and CLKOUT toggles twice in 20 periods. The
previous outmux does the same in the same deck
(``build/outmux/slowdump_old``). The slot there opens about 0.4 tank period
late, when D2 is already rising, because the D2 inverter of the slot decode
follows the weak D2 low level slowly. At ss, -40 C, the D2 tap divides
irregularly and its low level stays above 0.3 V, so the slot never opens
and CLKOUT stays low for the whole run.
