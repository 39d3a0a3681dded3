=================
anchorclock logic
=================

1 Function
==========

The logic runs on CLK100, the reference divided by two in a transistor
divider, and holds the start-up sequencer, the band search, the lock and
loss-of-lock detectors, the reference watchdog and the register block. The
reset (``rst_ni``) is active low, asserted asynchronously and released
synchronously in each clock domain. FBH, the VCO divided by 64 (100 MHz in
lock), clocks a free-running 10-bit counter in its own domain. PHOK comes
from the transistor phase flag cell (``spice/phflag.spice``). It is high
while the detector's phase error of each reference cycle stays under the
cell's threshold and keeps its last value while HOLD is asserted. It enters
the CLK100 domain through two flops. The counter
crosses into CLK100 in Gray code through two flops, so a sample taken at any
phase is off by at most one count. Every count below is the difference of two
such samples over a window of CLK100 cycles.

The source is SystemVerilog in ``rtl/``, one module a file, with every
constant in ``anchorclock_pkg``. The top level is ``anchorclock_logic``. Its
ports are listed below.

.. list-table::
   :header-rows: 1
   :widths: 20 10 70

   * - Port
     - Dir
     - Function
   * - ``clk_i``
     - in
     - CLK100
   * - ``rst_ni``
     - in
     - asynchronous reset, active low
   * - ``clk_fbh_i``
     - in
     - FBH
   * - ``phok_i``
     - in
     - PHOK from the phase flag cell, asynchronous to CLK100
   * - ``reg_addr_i[3:0]``, ``reg_wdata_i[7:0]``, ``reg_we_i``
     - in
     - register port, sampled on the rising edge of CLK100
   * - ``reg_rdata_o[7:0]``
     - out
     - register read data, one cycle after the address
   * - ``en_o``
     - out
     - EN, bias and VCO enable
   * - ``hold_o``
     - out
     - HOLD, VCTRL held by vhold and the detector flops held clear
   * - ``band_o[2:0]``
     - out
     - BAND, the VCO bank code (band 0 is the fastest)
   * - ``icp_o[1:0]``
     - out
     - ICP, the pump current code
   * - ``sel_o[1:0]``
     - out
     - SEL, the output tap
   * - ``oe_o``
     - out
     - OE, CLKOUT enable
   * - ``locked_o``
     - out
     - LOCKED

The package constants that set the timing are listed below. A band plan that
changes the count window changes ``WINDOW_CYCLES``, and TARGET then follows
it (TARGET equals the window length at N = 32).

.. list-table::
   :header-rows: 1
   :widths: 30 15 55

   * - Constant
     - Value
     - Meaning
   * - ``STARTUP_CYCLES``
     - 256
     - start-up wait, CLK100 cycles (2.56 µs)
   * - ``SETTLE_CYCLES``
     - 16
     - gap before each search count
   * - ``WINDOW_CYCLES``
     - 128
     - count window
   * - ``LOCK_WINDOWS``
     - 6
     - windows after the anchor window that set LOCKED
   * - ``SLIP_CYCLES``
     - 1
     - FB phase move that clears LOCKED with PHOK low
   * - ``DRIFT_CYCLES``
     - 2
     - FB phase move that clears LOCKED in any case
   * - ``GAP_HALVES``
     - 6
     - FBH half cycles between heartbeat changes that report a REF gap
   * - ``TIMEOUT_CYCLES``
     - 4000
     - calibration time-out from START (40 µs)

2 Start-up
==========

START (CTRL bit 0) raises EN and HOLD, sets band 4 and starts the start-up
wait of ``STARTUP_CYCLES``. The search must not begin before the bias, the
tank amplitude and the held VCTRL have settled, and the wait must keep at
least 50 % margin over the slowest corner's settling from a transistor
start-up run with EN stepped from discharged nodes. The wait is 256 cycles
(2.56 us). The ``starthold`` and ``startup`` benches put the slowest settling
at 1.03 us (held VCTRL at ss, -40 C, 1.14 V, schematic), and their rows hold
each settling time under 1.706 us, the wait less 50 %. With MANUAL (CTRL
bit 4) set, the band is taken from the BAND register at the end of the wait
and the search is skipped.

START acts in the same way from any state, locked or not, and restarts a wait
already running. In the cycle that takes it, the time-out is armed, the lock
detector is cleared and TARGET is copied for the search.

3 Lock and loss of lock
=======================

Lock is judged on two measures, the FBH count and the phase flag. The count
alone is a frequency lock. It cannot tell a dead pump with the VCO a few MHz
from the target, or a loop that swings about the target, from a settled
loop. The phase flag alone would accept a loop that is momentarily aligned.

The detector accumulates the difference FBH count less TARGET over successive
128-cycle windows and never clears the sum while the loop runs. The windows
follow one another without a gap once HOLD is released, so the sum is the FBH
phase in whole cycles against CLK100. In each window the detector also
records whether the synchronized PHOK was high at every CLK100 sample and
whether it was low at every sample. The sum starts at zero, which is the
first anchor. A window is counted towards lock when its sum lies within one
count of the anchor and PHOK was high at every sample. Any other window
becomes the new anchor. LOCKED is set when ``LOCK_WINDOWS`` windows in a row
are counted. The first window after HOLD is released holds the acquisition,
in which PHOK is low, so lock normally comes at the end of the seventh
window.

A frequency error of a third of a count a window (17 MHz at the VCO) or more
moves the sum by two counts within any six windows, so the count never sets
LOCKED there. Below that, the phase error of a loop that is not settled
sweeps through the flag's threshold within each window. With the pump off
and the VCO 8 MHz from the target, the phase error moves by 6.25 ps a
reference cycle, and the model holds PHOK high for at most 22 consecutive
reference cycles against the 256 of a window.

Once LOCKED is set, loss of lock is judged on the FB phase. A second counter
runs on the falling edge of FBH and crosses into CLK100 in the same way, so
the two counts together give the number of FB cycles, and one slipped
reference cycle moves the phase by one count. The phase is accumulated like
the sum above, against twice TARGET a window, and its value at lock is the
reference. Each read may be one count low where an FBH edge falls close to
the CLK100 edge. LOCKED is cleared and the sticky LOL flag is set on any of
the conditions below.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Check
     - Condition
   * - window phase
     - at a window end, the phase of the window before differs from the
       reference by ``DRIFT_CYCLES`` (two), or by ``SLIP_CYCLES`` (one) with
       PHOK low at some sample since the reference was taken
   * - fall behind
     - in any cycle, the phase so far in the window, taken against the FB
       count that the window's cycles should hold, lies ``DRIFT_CYCLES``
       behind the reference, or ``SLIP_CYCLES`` behind with PHOK low in
       that cycle
   * - phase flag
     - PHOK low at every sample of a window

The window check looks one window back because a REF gap is reported some
cycles after CLK100 runs again, which can fall in the next window. The
check in every cycle catches a slip that the loop wins back within a
window. After one FB edge that comes one reference period late, the loop
pulls the phase forward by a whole cycle within about 100 reference
periods, so the window ends see no change. A loop that runs 25 MHz short
of the target (half an FBH count a window) slips one cycle a window and is
caught by either check.

CLK100 comes from REF, so a REF gap of n edges removes n/2 CLK100 cycles
while FBH runs on. The phase steps ahead by n cycles, and the loop, which
sees a long DN pulse, wins back one of them while PHOK is low for some tens
of reference cycles (five gaps of two edges moved the phase by one cycle
each, one gap of four edges by three, in the logic bench). The watchdog
reports each gap to the detector (section 5). A window in which a gap is
reported, and the window after it, excuse a move ahead, and the reference
takes the phase at the end of the window after the report. A move behind
is never excused, because a REF gap cannot cause one. The phase flag check
needs a whole window of PHOK low so that a gap never clears LOCKED through
it, and a PHOK low for part of a window clears LOCKED only together with a
phase move.

The detector is cleared in the cycle in which the sequencer leaves tracking,
whether by START, by an AUTO restart, by SOFT_RESET or by the time-out. LOCKED
therefore never rises while HOLD is asserted, and neither does OE unless
CTRL.OE is set.

With AUTO (CTRL bit 1) set, LOL restarts the search from the start-up wait.
Without AUTO the detector keeps running and may set LOCKED again, while LOL
stays set until it is cleared by writing 1 to it.

When LOCKED is not reached within ``TIMEOUT_CYCLES`` of START, CAL_FAIL is
set and the block parks with HOLD asserted. The time-out is disarmed at the
first lock and armed again by each search, including a START written while
LOCKED is set.

4 Band search
=============

The search counts three bands as a binary search over the eight bands,
starting at band 4. A band whose count is at least TARGET keeps its bit, so
the search moves towards the slower bands while the count is high. A fourth
window then counts the neighbour of the third band on the side of TARGET
(band 7 again where the third band is band 7 and still counts high), and the
count nearer TARGET chooses the band. A tie keeps the third band. Each window
is preceded by a settle gap of ``SETTLE_CYCLES``, so the search takes four
times 144 cycles (5.76 µs) after the start-up wait. The search and the lock
detector use the TARGET value copied when the search started, so a write to
TARGET takes effect at the next START or AUTO restart.

CAL_FAIL is set from the measured counts when the chosen band is band 0 and
counts more than two below TARGET, or band 7 and counts more than two above
it. The block then parks with HOLD asserted, and CAL_DONE is set in either
case.

5 Reference watchdog
====================

CLK100 stops with REF, which would freeze the lock detector with LOCKED set
while the pump drives VCTRL to a rail. A heartbeat toggling every two CLK100
cycles is synchronized into the FBH domain, where eight FBH cycles without a
change raise a lost flag. The flag clears ``locked_o`` at once and reads as
LOL.

The heartbeat is also sampled on the falling FBH edge, and the two samples
time each heartbeat change to half an FBH cycle. In lock a change comes
every four halves. An interval of ``GAP_HALVES`` (six) or more means that
CLK100 missed at least one cycle, and toggles a gap flag that crosses into
CLK100 through two flops and reaches the lock detector. Timed to whole
cycles, an FBH running a little fast after a cycle slip would also give
intervals one cycle long, and the gap report would excuse the slip. At
half-cycle resolution FBH must run 25 % fast to do so.

Each loss is passed to CLK100 by a toggle handshake. Raising the lost flag
toggles a request, which CLK100 takes through two flops and copies into its
acknowledge. The cycle in which request and acknowledge differ sets the
sticky LOL, clears the lock detector and, with AUTO set, restarts the search.
The acknowledge returns to the FBH domain through two flops, and the lost
flag clears only on a heartbeat change with the acknowledge equal to the
request. An acknowledge left frozen while CLK100 is stopped therefore never
clears a later loss. A loss that starts before the previous one was
acknowledged (REF back for fewer than about three CLK100 cycles) is merged
with it, and the lost flag stays set through both. A loss that starts after
the acknowledge but before the flag has cleared toggles the request again,
so CLK100 sees it as a second loss.

6 Registers
===========

The register block is written on a rising edge of CLK100 with ``reg_we_i``
high and read one cycle after the address is presented. Unused addresses read
0. The registers are listed below.

.. list-table::
   :header-rows: 1
   :widths: 8 12 12 68

   * - Addr
     - Name
     - Reset
     - Bits
   * - 0
     - CTRL
     - 0x00
     - 0 START (self-clearing, reads 0), 1 AUTO, 3:2 SEL, 4 MANUAL band,
       5 OE (CLKOUT before lock), 7 SOFT_RESET (self-clearing, reads 0)
   * - 1
     - STATUS
     - 0x40
     - 0 LOCKED, 1 CAL_DONE, 2 CAL_FAIL, 3 LOL (sticky, write 1 to clear),
       6:4 band in use, 7 PHOK (synchronized), read-only apart from LOL
   * - 2
     - BAND
     - 0x00
     - 2:0 manual band
   * - 3
     - ICP
     - 0x01
     - 1:0 pump current code (1 is the nominal 130 µA)
   * - 4
     - TARGET
     - 128
     - FBH count per window at a 200 MHz reference, taken at each search
       start
   * - 5
     - COUNT
     - 0x00
     - last window's count, read-only, 255 at most
   * - 6
     - ID
     - 0xAC
     - read-only

SOFT_RESET returns the sequencer, the detectors and STATUS to their reset
state and drops EN and HOLD. It leaves CTRL, BAND, ICP and TARGET as written.
OE is LOCKED or CTRL.OE, so CLKOUT stays low until lock unless CTRL.OE is
set.

7 Bring-up code
===============

``sw/anchorclock.c`` reaches the registers only through two functions that
the caller supplies. ``anchorclock_bringup`` reads ID first and writes
nothing unless it reads 0xAC, because a bus with no block behind it reads a
constant (0xFF or 0x00 are usual) that can pass for any STATUS value. It
then writes SOFT_RESET, TARGET and ICP, clears LOL, writes START with the
caller's AUTO, SEL, MANUAL and OE bits, and polls STATUS. Lock is reported
only with LOCKED and CAL_DONE set and CAL_FAIL clear. The return values are
listed below.

.. list-table::
   :header-rows: 1
   :widths: 10 90

   * - Value
     - Meaning
   * - 0
     - LOCKED seen
   * - 1
     - CAL_FAIL seen (a target out of reach, or the hardware time-out)
   * - 2
     - neither within 5,000 polls
   * - 3
     - no device, ID read other than 0xAC

Each STATUS read takes at least one CLK100 cycle, so 5,000 polls last at
least 50 µs, longer than the hardware time-out. The limit is a count of polls
and never a wall-clock time. The library is built by ``make -C sw``, which
runs ``gcc -O2 -Wall -Wextra -Werror -std=c11 -fPIC -shared`` into
``build/sw/libanchorclock.so``.

8 Verification
==============

The ``logic`` bench (``python3 benches/logic.py``) runs two parts. An Icarus
testbench (``tests/logic/reset_tb.sv``) starts with reset released and
asserts it 1 ns later, before the first clock edge, so that every flop sees a
reset edge. It checks once before that first edge, through six cycles in
reset and 40 after the release, and on a read of every address. The figure
``reset_unknowns`` counts each output port and each register of the logic
that is ever unknown at a check. A register without reset is still unknown at
the first check, because no clock edge has yet loaded it. A missing or failed
simulation, or a register that the testbench names and the RTL lacks, prints
no figure.

The second part is a cocotb testbench on Icarus. The bench drives REF and
CLK100, runs the phase-domain model (``model/loop.py``) as the loop one
reference period at a time, and places FBH edges from the model's feedback
edges with a random divider delay (fixed seed). It drives PHOK from the
model's phase error of each reference cycle, taken as the widest UP or DN
pulse that closed in that cycle or was still open at its end, against the
threshold ``phase_flag_s`` of the loop parameters, which the model bench sets
to the phflag bench's mean threshold at its corner (159.3 ps at tt, 222.4 ps
at slow, 116.7 ps at fast). PHOK changes 0.37 of a reference period after the REF edge, away
from both clocks, and keeps its value under HOLD. The C code runs in a bridge
thread through ctypes, and each register callback resumes the simulator. The
band tables and loop parameters are ``tests/cases/band_table_CORNER.csv`` and
``tests/cases/loop_params_CORNER.json``. Each case is bounded by 400 µs of
simulated time, and a case that the simulation never reaches counts as
failed. The cases are listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Case
     - Pass condition
   * - ``lock_CORNER``
     - code 0 at 6.4 GHz, VCTRL at LOCKED within 0.35 to 0.80 V, LOCKED
       held and no LOL over two more windows
   * - ``sweep_CORNER_FMHZ``
     - the reference moved so that the VCO target steps by 10 MHz between the
       held frequencies of the two bands around 6.4 GHz, code 0 and VCTRL at
       LOCKED within 0.35 to 0.80 V
   * - ``target_above_band0_CORNER``, ``target_below_band7_CORNER``
     - TARGET four counts beyond band 0 or band 7 at the held VCTRL, code 1
       within 20 µs of the call, LOCKED never set
   * - ``vco_low_at_band_top``
     - the chosen band scaled at HOLD release so that its top is 1 % below
       the target, code not 0 and LOCKED never set
   * - ``dead_pump_6g43``
     - 6.43 GHz target with the pump off, code not 0 and LOCKED never set
   * - ``ref_loss``
     - REF stopped for 5 µs in lock with AUTO, LOCKED low and the lost flag
       set within 200 ns, LOL read once REF returns, a new search and a
       relock within the window
   * - ``auto_after_lol``
     - the tank moved 6 % fast in lock with AUTO, LOL set, a new search, a
       different band and a relock within the window
   * - ``soft_reset_third_window``
     - SOFT_RESET in the middle of the third search window, EN and HOLD
       low, STATUS and CTRL clear, no restart, then a clean lock
   * - ``manual_band``
     - MANUAL with the band nearest 6.4 GHz, lock on that band with one
       HOLD interval
   * - ``registers``
     - reset values, read and write of every register, read-only and
       self-clearing bits, SEL, ICP and OE outputs
   * - ``start_while_locked``
     - in lock, BAND set to the band held farthest from 6.4 GHz (out of
       reach at every VCTRL) and MANUAL with START written, CAL_FAIL read
       4,000 to 4,008 cycles after the write, no LOCKED read or rising and
       neither LOCKED nor OE high while HOLD is asserted
   * - ``start_on_lock_window``
     - as above from a search that is about to lock, with MANUAL and START
       landing on the cycle that ends the window which sets LOCKED
   * - ``ref_gaps_two_edges``
     - five gaps of two REF edges 5 µs apart in lock, LOCKED and OE never
       fall, no lost reference and no LOL
   * - ``ref_gap_four_edges``
     - one gap of four REF edges in lock, the same conditions
   * - ``slip_after_lock``
     - in lock, the tank scaled so that the band's top lies one count a
       window below the target, LOL with LOCKED clear within 16 windows
   * - ``target_rewrite_in_search``
     - TARGET rewritten to an unreachable value in the second search window,
       lock on the band of an undisturbed search with VCTRL within 0.35 to
       0.80 V, LOCKED held for two more windows, TARGET reading the new value
   * - ``dead_pump_blind_CORNER``
     - pump off, target 8 MHz above the held frequency of band 3 (0.16 counts
       a window), the search choosing band 3, code not 0 and LOCKED never set
   * - ``unstable_loop``
     - R of the tt parameters divided by 1000, code not 0 and LOCKED never set
   * - ``static_error_73ps``
     - a constant pump current that the loop balances with 73 ps detector
       pulses, code 0, VCTRL at LOCKED within 0.35 to 0.80 V, LOCKED held for
       two more windows and the settled phase error within 5 ps of 73 ps
   * - ``phase_flag_short_clear``
     - in lock, PHOK forced low for 120 CLK100 cycles, STATUS.PHOK read set
       before and clear during it, LOCKED held and no LOL over two more
       windows
   * - ``phase_flag_window_clear``
     - in lock, PHOK forced low for 264 CLK100 cycles, LOCKED cleared within
       260 cycles of the start and LOL set
   * - ``ref_loss_twice_GAP``
     - in lock without AUTO, REF stopped for 1 µs, back for GAP reference
       periods (3, 5, 8, 12 and 40), and stopped for 1 µs again, the lost flag
       set and LOCKED low at the end of each loss, the lost flag clear 32
       cycles after REF returns and LOL read set
   * - ``slip_K_cycles_CORNER``
     - in lock, the next FB edge K reference periods late (K is 1, 2, 4 and
       8), LOL read with LOCKED clear within four windows
   * - ``out_of_range_25mhz``
     - in lock, the tank scaled so that the band's top lies 25 MHz below the
       target, LOL read with LOCKED clear within 16 windows
   * - ``no_device_ff``, ``no_device_00``
     - every read of the bring-up code returns 0xFF or 0x00, code 3 and no
       START written to the block

The bench prints one line a case, the names of the failed cases,
``reset_unknowns``, ``failures`` and ``cases``. A failed case stays in the
list. The model bench takes its lock time from the entry below, which runs
``lock_CORNER`` on the given table and parameters. It prints ``lock_us``, the
time from reset release to the later of LOCKED and the settling of the
model's phase error, or exits non-zero. The phase error has settled from the
first reference cycle after which every run of 20 cycles spreads by 5 ps or
less, as the loop bench judges lock. A loop that never settles, or never sets
LOCKED, gives no figure.

::

   python3 benches/logic.py lock-time --table CSV --params JSON

The planted fault ``tests/faults/logic_no_neighbour.patch`` makes the search
decide after its third window, so band 0 is never counted. A second planted
fault, ``tests/faults/logic_state_no_reset.patch``, leaves the sequencer's
state register without its asynchronous reset. The pytest
``tests/test_logic_reset_fault.py`` applies it to a copy of ``rtl/`` and
expects the reset test to give ``reset_unknowns = 3`` (the state register,
EN and HOLD before the first clock), with 0 from an unpatched copy.

``tests/logic/test_logic_bench.py`` runs the lock-time entry on the tt files
and on a copy with every pump current divided by 10, which must give a later
``lock_us``, and on a copy with R divided by 1000, which must give none. It
also runs the bring-up code on register files in Python: one reading 0xFF
and one reading 0x00 everywhere must give code 3 with nothing written, and
an ID of 0xAC with STATUS reading LOCKED alone, LOCKED and CAL_DONE, or
either with CAL_FAIL must give codes 2, 0 and 1.

9 Results
=========

The figures below come from the RTL in Icarus with the model as the loop, on
the band tables and loop parameters that ``model/write_cases.py`` wrote from
schematic runs at each corner on the three-part oscillator (model bench runs
``build/model5_C``), each with its corner's flag threshold. They come from
the logic bench of ``signoff sim signoff/anchorclock.toml logic -j 1`` at
commit c476120, which runs 85 cases. The results are listed below.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - Value
     - Limit
   * - ``reset_unknowns``
     - 0
     - 0
   * - ``failures`` (of 85 cases)
     - 0
     - 0
   * - VCTRL at LOCKED over the sweep, tt (12 cases)
     - 0.482 to 0.615 V
     - 0.35 to 0.80 V
   * - VCTRL at LOCKED over the sweep, slow (14 cases)
     - 0.452 to 0.630 V
     - 0.35 to 0.80 V
   * - VCTRL at LOCKED over the sweep, fast (10 cases)
     - 0.579 to 0.685 V
     - 0.35 to 0.80 V
   * - reset release to LOCKED over the sweep
     - 17.18 to 17.73 µs
     -
   * - failure code for a target out of reach, after the call
     - 8.46 µs
     - 20 µs
   * - LOCKED low and lost flag set after REF stops
     - 95 ns
     - 200 ns
   * - lost flag set at the end of both REF losses, gaps of 3 to 40 periods
     - 5 of 5
     -
   * - CAL_FAIL read after START in lock on an unreachable band
     - 4,004 cycles
     - 4,000 to 4,008 cycles
   * - FB phase after each of five two-edge gaps, after one four-edge gap
     - +1 each, +3
     -
   * - REF gaps reported, five two-edge gaps, one four-edge gap
     - 5, 1
     -
   * - LOL read after a slip of 1, 2, 4 or 8 cycles, tt, slow, fast
     - 6 to 8 cycles
     - 4 windows
   * - REF gaps reported during the twelve slips
     - 0
     -
   * - LOL after the band top moves 25 MHz below the target
     - 0.20 windows
     - 16 windows
   * - LOL after the tank moves one count a window short
     - 0.20 windows
     - 16 windows
   * - PHOK high in the model, dead pump in band 3 at tt, slow, fast
     - 3.1 %, 3.9 %, 2.2 %
     -
   * - PHOK high in the model, R divided by 1000 (peak error 2,961 ps)
     - 3.4 %
     -
   * - settled phase error with the 73 ps offset
     - 72.7 ps
     - 68 to 78 ps
   * - LOCKED low after PHOK is held low
     - 253 cycles
     - 260 cycles
   * - CPU time of the run (user and system)
     - 134 s
     -

The lock-time entry gives the figures below from ``python3 benches/logic.py
lock-time --table tests/cases/band_table_CORNER.csv --params
tests/cases/loop_params_CORNER.json`` at commit afdbb7c, about 2.6 s of CPU
time each.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - slow
     - fast
   * - LOCKED after reset release (µs)
     - 17.430
     - 17.430
     - 17.430
   * - phase error settled after reset release (µs)
     - 9.285
     - 9.145
     - 9.015
   * - ``lock_us``
     - 17.430
     - 17.430
     - 17.430

HOLD is released about 8.3 µs after reset release, and the phase error
settles within 1 µs of it at each corner. PHOK is low in part of the first
window, so LOCKED comes at the end of the seventh window and sets
``lock_us``, 1.28 µs later than the count alone (16.15 µs). With the tt pump
currents divided by 2 and by 4 the entry still gives 17.430 µs (settled at
9.115 and 9.895 µs). Divided by 10, the phase error settles at 11.935 µs,
PHOK is low in part of the second window as well and ``lock_us`` is
18.710 µs.

With ``tests/faults/logic_no_neighbour.patch`` applied to a copy of commit
a7c427b, which holds the same logic and bench, the same command gives
``failures = 3`` of 85. The three
``target_above_band0`` cases return the failure code only after 40.14 µs.
With ``tests/faults/logic_state_no_reset.patch`` applied to a copy, the reset
test gives ``reset_unknowns = 3`` (``tests/test_logic_reset_fault.py``).

The cases added with the bring-up ID check, the watchdog handshake and the
FB phase check were also run on the RTL and bring-up code of commit
2ef9bdf, before those changes (``python3 benches/logic.py --only`` on a copy
with that commit's ``rtl/`` and ``sw/``). Both ``no_device`` cases fail
there: on 0xFF the code returns 0 after one STATUS read, and on 0x00 it
returns 2 after 5,000 polls, both with START written. ``ref_loss_twice_5``,
``_8`` and ``_12`` fail with the lost flag clear at the end of the second
loss, while ``_3`` and ``_40`` pass. Ten of the twelve slip cases and
``out_of_range_25mhz`` fail with no LOL. Only ``slip_8_cycles_tt`` and
``slip_8_cycles_fast`` clear LOCKED there, one window after the slip.

The RTL synthesizes with ``make rtl`` (``yosys -p "read_slang rtl/*.sv; synth
-top anchorclock_logic"``) to 2,296 generic cells and 329 flip-flops with no
latch, 21 of them on the falling edge of FBH. Before the FB phase check and
the handshake it gave 1,501 cells and 287 flip-flops. The RTL passes
``verilator --lint-only -Wall`` with the file-name check off.
