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
lock), clocks a free-running 10-bit counter in its own domain. The counter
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
     - windows after the anchor window that set LOCKED, and the span of
       the loss-of-lock check
   * - ``SLIP_COUNTS``
     - 4
     - change of the sum over ``LOCK_WINDOWS`` windows that clears LOCKED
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

The detector accumulates the difference FBH count less TARGET over successive
128-cycle windows and never clears the sum while the loop runs. LOCKED is set
only after the sum has stayed within one count over several windows in a row.
LOCKED is cleared and the sticky LOL flag is set once the sum has moved by
``SLIP_COUNTS`` (four) or more over the last ``LOCK_WINDOWS`` windows. A VCO
that sits at a band's edge and slips cycles therefore reads as unlocked, even
where each window misses the target by less than one count.

As built, the windows follow one another without a gap once HOLD is released,
so the sum is the FBH phase in whole cycles against CLK100. The sum starts at
zero, which is the first anchor. A window whose sum lies more than one count
from the anchor becomes the new anchor, and LOCKED is set when
``LOCK_WINDOWS`` windows in a row stay within one count of it. A frequency
error of a third of a count a window (17 MHz at the VCO) or more moves the sum
by two counts within any six windows, so it never sets LOCKED. Six windows
were needed by the dead-pump case of section 8 on earlier band tables, where
the held VCO sat 17.7 MHz from the target. On the present tables it sits
51.5 MHz from it.

Once LOCKED is set, each window compares the sum with its value six windows
back. Either end of that span may read one count low where the FBH edge falls
close to the CLK100 edge, so the change read is within one count of the true
one. An error of five sixths of a count a window (42 MHz at the VCO) or more
therefore clears LOCKED within six windows, and a loop that jumps out of lock
clears it on the first window.

The reference for this check slides because CLK100 comes from REF. A REF gap
of n edges removes n/2 CLK100 cycles while FBH runs on, so the sum steps by
n/2 counts and keeps the step after the loop's phase has returned to zero.
Compared with the sum at lock, every such step would add up into a false LOL.
With the sliding span, gaps that total up to four REF edges within six
windows (7.68 µs) step the sum by two counts, read as three at most, and hold
LOCKED and CLKOUT. A slower drift that starts after lock may hold LOCKED,
because the count alone cannot tell it from a run of REF gaps.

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
LOL. It is held until CLK100 runs again and acknowledges it through a
four-phase handshake. The acknowledgement sets the sticky LOL in the CLK100
domain and, with AUTO set, restarts the search.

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
       6:4 band in use, read-only apart from LOL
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
the caller supplies. ``anchorclock_bringup`` writes SOFT_RESET, TARGET and
ICP, clears LOL, writes START with the caller's AUTO, SEL, MANUAL and OE
bits, and polls STATUS. It returns the values below.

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
edges with a random divider delay (fixed seed). The C code runs in a bridge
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

The bench prints one line a case, the names of the failed cases,
``reset_unknowns``, ``failures`` and ``cases``. A failed case stays in the
list. The model bench takes its lock time from the entry below, which runs
``lock_CORNER`` on the given table and parameters and prints ``lock_us``
(reset release to LOCKED) or exits non-zero.

::

   python3 benches/logic.py lock-time --table CSV --params JSON

The planted fault ``tests/faults/logic_no_neighbour.patch`` makes the search
decide after its third window, so band 0 is never counted. A second planted
fault, ``tests/faults/logic_state_no_reset.patch``, leaves the sequencer's
state register without its asynchronous reset. The pytest
``tests/test_logic_reset_fault.py`` applies it to a copy of ``rtl/`` and
expects the reset test to give ``reset_unknowns = 3`` (the state register,
EN and HOLD before the first clock), with 0 from an unpatched copy.

9 Results
=========

The figures below come from the RTL in Icarus with the model as the loop, on
the band tables and loop parameters that ``model/write_cases.py`` wrote from
schematic runs at each corner. They come from ``signoff sim
signoff/anchorclock.toml logic -j 1 --out build/logic`` at commit f974633,
which took 2 minutes 7 seconds of wall time on one core. The results are
listed below.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - Value
     - Limit
   * - ``reset_unknowns``
     - 0
     - 0
   * - ``failures`` (of 69 cases)
     - 0
     - 0
   * - VCTRL at LOCKED over the sweep, tt (16 cases)
     - 0.494 to 0.629 V
     - 0.35 to 0.80 V
   * - VCTRL at LOCKED over the sweep, slow (17 cases)
     - 0.442 to 0.606 V
     - 0.35 to 0.80 V
   * - VCTRL at LOCKED over the sweep, fast (14 cases)
     - 0.540 to 0.650 V
     - 0.35 to 0.80 V
   * - reset release to LOCKED over the sweep
     - 15.95 to 16.38 µs
     -
   * - failure code for a target out of reach, after the call
     - 8.44 µs
     - 20 µs
   * - LOCKED low and lost flag set after REF stops
     - 100 ns
     - 200 ns
   * - CAL_FAIL read after START in lock on an unreachable band
     - 4,004 cycles
     - 4,000 to 4,008 cycles
   * - count sum after five two-edge gaps, after one four-edge gap
     - 3, 2
     -
   * - LOL after the tank moves one count a window short
     - 4.0 windows
     - 16 windows
   * - CPU time of the run (user and system)
     - 126 s
     -

The lock-time entry gives ``lock_us = 16.150`` at tt, slow and fast, from
``python3 benches/logic.py lock-time --table
tests/cases/band_table_CORNER.csv --params tests/cases/loop_params_CORNER.json``
(about 4 s of CPU time each, at commit b29baac).
The loop settles within the first window after HOLD is released at each
corner, so the lock time is set by the start-up wait, the search and the lock
windows.

With ``tests/faults/logic_no_neighbour.patch`` applied to a copy of commit
b29baac, the bench (``python3 benches/logic.py`` in that copy) gives
``failures = 4`` of 69. The
three ``target_above_band0`` cases return the failure code only after
40.12 µs, and one slow sweep point (6.33 GHz) locks at 0.803 V.

The six cases added with this revision were also run on the RTL before it,
with the same bench. The two START cases read LOCKED four cycles after START
and never see CAL_FAIL, and each shows LOCKED and OE high for one cycle under
HOLD. Both gap cases drop LOCKED and OE and set LOL, and the TARGET rewrite
ends in CAL_FAIL on band 0. The slip case passes there as well, with LOL after
2.0 windows. The reset testbench of the earlier revision gives
``reset_unknowns = 0`` on a copy with ``logic_state_no_reset.patch`` applied,
where the present one gives 3.

The RTL synthesizes with ``make rtl`` (``yosys -p "read_slang rtl/*.sv; synth
-top anchorclock_logic"``) to 1,482 generic cells and 283 flip-flops with no
latch, against 1,343 cells and 211 flip-flops before the sliding loss-of-lock
check and the sequencer's copy of TARGET were added. The RTL passes ``verilator --lint-only -Wall`` with the file-name check off.
