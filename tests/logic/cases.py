# =============================================================================
# cases.py        self-checking cases of the logic bench
# =============================================================================
import dataclasses
import json
import math
import os
import random
import re
import traceback
from pathlib import Path

import cocotb
from cocotb.triggers import FallingEdge, Timer, with_timeout

from benches import measure
from harness import (AUTO, BAND, CAL_FAIL, CODE_CAL_FAILED, CODE_LOCKED, CODE_NO_DEVICE, COUNT,
                     CTRL, ICP, ID, LOCKED, LOL, MANUAL, OE, PHOK, SOFT_RESET, START, STATUS,
                     TARGET, WINDOW_HIGH_V, WINDOW_LOW_V, Bench, load_library)
from model import loop

ROOT = Path(__file__).resolve().parents[2]
CORNERS = ("tt", "slow", "fast")

SWEEP_CENTRE_HZ   = 6.4e9
SWEEP_STEP_HZ     = 10e6
DEAD_PUMP_HZ      = 6.43e9
CAL_FAIL_LIMIT_US = 20.0
REF_LOSS_US       = 5.0
REF_LOSS_LIMIT_NS = 200.0
POLL_LIMIT        = 5000
CASE_LIMIT_US     = 400
TIMEOUT_SLACK     = 8        # CLK100 cycles from the START strobe to a STATUS read
GAP_SPACING_US    = 5.0
TWO_EDGE_GAPS     = 5
SLIP_RATE         = 1.0      # counts a window short of TARGET, band at its top
SLIP_LIMIT        = 16       # windows from the tank change to LOL
BLIND_BAND        = 3
BLIND_OFFSET_HZ   = 8e6      # held VCO to target, inside one count over six windows
UNSTABLE_R_SCALE  = 1e-3
STATIC_ERROR_S    = 73e-12
STATIC_TOLERANCE  = 5e-12
SETTLE_CYCLES_REF = 20       # reference cycles judged for a settled phase
SETTLE_SPREAD_S   = 5e-12
SHORT_CLEAR       = 120      # CLK100 cycles, under one window
LONG_CLEAR        = 264      # CLK100 cycles, a whole window at any alignment
CLEAR_SLACK       = 4        # CLK100 cycles of synchronizer and register delay
TWO_LOSS_US       = 1.0      # each REF loss of the double-loss cases
TWO_LOSS_GAPS     = (3, 5, 8, 12, 40)  # REF periods between the two losses
LOST_CLEAR        = 32       # CLK100 cycles from REF's return to a clear lost flag
SLIPS             = (1, 2, 4, 8)  # FB cycles of the slip cases
SLIP_WINDOWS      = 4        # windows from a slip to LOL
OUT_OF_RANGE_HZ   = 25e6     # band top below the target, one FB cycle a window


def package_value(name):
    text = (ROOT / "rtl" / "anchorclock_pkg.sv").read_text()
    match = re.search(rf"parameter\s+int\s+unsigned\s+{name}\s*=\s*(\d+)\s*;", text)
    if not match:
        raise ValueError(f"{name} not found in the RTL package")
    return int(match.group(1))


WINDOW_CYCLES  = package_value("WINDOW_CYCLES")
SETTLE_CYCLES  = package_value("SETTLE_CYCLES")
TIMEOUT_CYCLES = package_value("TIMEOUT_CYCLES")
LOCK_WINDOWS   = package_value("LOCK_WINDOWS")
SUM_WIDTH      = package_value("SUM_WIDTH")
TRACK_STATE    = 4           # StTrack in anchorclock_seq


# -----------------------------------------------------------------------------
# Corner data
# -----------------------------------------------------------------------------

class Corner:
    def __init__(self, name, table_path, params_path):
        self.name = name
        self.table = loop.BandTable.from_csv(table_path)
        self.params = loop.LoopParams.from_json(params_path)
        self.f_target_hz = self.params.n * self.params.f_ref_hz
        self.target = WINDOW_CYCLES * self.params.n // 32
        vhold = self.params.vhold_v
        self.held_hz = [float(self.table.frequency(band, vhold)) for band in range(8)]

    def count_at(self, band, f_ref_hz):
        """FBH count of a band held at vhold, in one window."""
        return self.held_hz[band] * WINDOW_CYCLES / (32.0 * f_ref_hz)

    def far_band(self):
        """The band held farthest from the target, and whether any VCTRL reaches it."""
        band = max(range(8), key=lambda b: abs(self.held_hz[b] - self.f_target_hz))
        _, frequency = self.table.points(band)
        return band, float(frequency.min()) <= self.f_target_hz <= float(frequency.max())

    def sweep(self):
        """VCO targets across the band step that holds the sweep centre."""
        for band in range(7):
            fast, slow = self.held_hz[band], self.held_hz[band + 1]
            if slow <= SWEEP_CENTRE_HZ <= fast:
                start = math.ceil(slow / SWEEP_STEP_HZ) * SWEEP_STEP_HZ
                count = int((fast - start) // SWEEP_STEP_HZ) + 1
                return [start + k * SWEEP_STEP_HZ for k in range(count)]
        raise ValueError(f"{self.name}: no band step holds {SWEEP_CENTRE_HZ / 1e9} GHz")


# -----------------------------------------------------------------------------
# Checks
# -----------------------------------------------------------------------------

class Record:
    def __init__(self):
        self.faults = []
        self.notes = []

    def check(self, condition, text):
        if not condition:
            self.faults.append(text)

    def note(self, text):
        self.notes.append(text)


def lock_window(record, bench, what="lock"):
    vctrl = bench.lock_vctrl
    record.check(vctrl is not None, f"no {what} seen on LOCKED")
    if vctrl is not None:
        record.note(f"{what} VCTRL {vctrl:.3f} V")
        record.check(WINDOW_LOW_V <= vctrl <= WINDOW_HIGH_V,
                     f"{what} VCTRL outside {WINDOW_LOW_V}..{WINDOW_HIGH_V} V")


def lock_us(bench):
    return (bench.lock_ps - bench.release_ps) * 1e-6


def settle_ps(bench):
    """REF edge from which the phase error stays settled, None if it never does."""
    if len(bench.errors) < SETTLE_CYCLES_REF:
        return None
    first = measure.settled_from([error for _, error in bench.errors], SETTLE_CYCLES_REF,
                                 SETTLE_SPREAD_S)
    return None if first is None else bench.errors[first][0]


def flag_share(bench):
    """Share of reference cycles since HOLD release with PHOK high in the model."""
    if not bench.errors:
        return 0.0
    high = sum(abs(error) < bench.params.phase_flag_s for _, error in bench.errors)
    return high / len(bench.errors)


def detector_sum(dut):
    """Count sum of the lock detector, the first field of its packed state."""
    state = dut.u_seq.u_lock_detect.detect_q.value
    return state[len(state) - 1:len(state) - SUM_WIDTH].to_signed()


def phase_sum(dut):
    """FB-cycle phase of the lock detector, the third field of its packed state."""
    state = dut.u_seq.u_lock_detect.detect_q.value
    top = len(state) - 2 * SUM_WIDTH
    return state[top - 1:top - SUM_WIDTH].to_signed()


async def lock_nominal(record, bench, corner, rng, ctrl=0, offset_s=0.0):
    """Reset and bring-up at the nominal REF, True when the code reports lock."""
    bench.configure(corner.params, corner.table, corner.params.f_ref_hz, rng, offset_s)
    await bench.reset()
    code = await bench.bringup(corner.target, ctrl=ctrl)
    record.check(code == CODE_LOCKED, f"bring-up returned {code}")
    return code == CODE_LOCKED


async def hold_lock(record, bench, cycles=2 * WINDOW_CYCLES):
    await bench.cycles(cycles)
    status = await bench.read(STATUS)
    record.check(status & LOCKED, f"LOCKED dropped after lock (STATUS {status:#04x})")
    record.check(not status & LOL, f"LOL set after lock (STATUS {status:#04x})")


# -----------------------------------------------------------------------------
# Cases
# -----------------------------------------------------------------------------

async def case_lock(bench, corner, rng, f_vco_hz=None, hold=True):
    record = Record()
    f_vco_hz = f_vco_hz or corner.f_target_hz
    bench.configure(corner.params, corner.table, f_vco_hz / corner.params.n, rng)
    await bench.reset()
    code = await bench.bringup(corner.target)
    record.check(code == CODE_LOCKED, f"bring-up returned {code}")
    lock_window(record, bench)
    if bench.lock_ps is not None:
        record.note(f"lock {lock_us(bench):.2f} us, band {int(bench.dut.band_o.value)}")
    if code == CODE_LOCKED and hold:
        await hold_lock(record, bench)
    return record


async def case_target_unreachable(bench, corner, rng, above):
    record = Record()
    f_ref_hz = corner.params.f_ref_hz
    bench.configure(corner.params, corner.table, f_ref_hz, rng)
    if above:
        target = math.ceil(corner.count_at(0, f_ref_hz)) + 4
    else:
        target = math.floor(corner.count_at(7, f_ref_hz)) - 4
    record.note(f"TARGET {target}")
    await bench.reset()
    code = await bench.bringup(target)
    elapsed_us = (bench.return_ps - bench.start_ps) * 1e-6
    record.note(f"code {code} after {elapsed_us:.2f} us")
    record.check(code == CODE_CAL_FAILED, f"bring-up returned {code}, not 1")
    record.check(elapsed_us <= CAL_FAIL_LIMIT_US,
                 f"failure code after {elapsed_us:.2f} us, limit {CAL_FAIL_LIMIT_US}")
    record.check(bench.lock_ps is None, "LOCKED was set")
    return record


async def case_vco_low_at_top(bench, corner, rng):
    record = Record()
    bench.configure(corner.params, corner.table, corner.params.f_ref_hz, rng)
    top = {}

    def slow_down(band):
        _, frequency = corner.table.points(band)
        bench.freq_scale = 0.99 * corner.f_target_hz / float(frequency.max())
        top["band"] = band

    bench.on_hold_release = slow_down
    await bench.reset()
    code = await bench.bringup(corner.target)
    record.note(f"code {code}, band {top.get('band')}, scale {bench.freq_scale:.4f}")
    record.check("band" in top, "HOLD never released")
    record.check(code != CODE_LOCKED, "bring-up reported lock")
    record.check(bench.lock_ps is None, "LOCKED was set")
    return record


async def case_dead_pump(bench, corner, rng):
    record = Record()
    bench.configure(corner.params, corner.table, DEAD_PUMP_HZ / corner.params.n, rng)
    bench.pump_on = False
    await bench.reset()
    code = await bench.bringup(corner.target)
    band = int(bench.dut.band_o.value)
    offset = corner.held_hz[band] - DEAD_PUMP_HZ
    record.note(f"code {code}, band {band}, held VCO {offset / 1e6:+.1f} MHz from target")
    record.check(code != CODE_LOCKED, "bring-up reported lock")
    record.check(bench.lock_ps is None, "LOCKED was set")
    return record


async def case_ref_loss(bench, corner, rng):
    record = Record()
    if not await lock_nominal(record, bench, corner, rng, ctrl=AUTO):
        return record
    await bench.cycles(64)

    # stop REF and CLK100
    stop_ps = bench.next_edge_ps
    bench.ref_present = False
    bench.locked_fall_ps = None
    bench.lost_rise_ps = None
    await Timer(REF_LOSS_US, unit="us")
    for name, time_ps in (("LOCKED low", bench.locked_fall_ps), ("LOL", bench.lost_rise_ps)):
        if time_ps is None:
            record.check(False, f"{name} not seen while REF was off")
        else:
            delay_ns = (time_ps - stop_ps) * 1e-3
            record.note(f"{name} {delay_ns:.0f} ns after REF stopped")
            record.check(delay_ns <= REF_LOSS_LIMIT_NS, f"{name} after {delay_ns:.0f} ns")

    # REF back, AUTO searches again
    bench.forget_lock()
    bench.ref_present = True
    await bench.cycles(8)
    status = await bench.read(STATUS)
    record.check(status & LOL, f"LOL not set once REF returned (STATUS {status:#04x})")
    status = await bench.poll_status(LOCKED, POLL_LIMIT)
    record.check(status is not None, "no relock after REF returned")
    record.check(bench.hold_rise_ps, "no new search after REF returned")
    lock_window(record, bench, "relock")
    return record


async def case_auto_after_lol(bench, corner, rng):
    record = Record()
    if not await lock_nominal(record, bench, corner, rng, ctrl=AUTO):
        return record
    first_band = int(bench.dut.band_o.value)

    # tank jumps 6 % fast, beyond the band's reach
    bench.forget_lock()
    bench.freq_scale = 1.06
    status = await bench.poll_status(LOL, POLL_LIMIT)
    record.check(status is not None, "LOL never set")
    status = await bench.poll_status(LOCKED, POLL_LIMIT)
    record.check(status is not None, "no relock after LOL")
    record.check(bench.hold_rise_ps, "AUTO did not search again")
    band = int(bench.dut.band_o.value)
    record.note(f"band {first_band} then {band}")
    record.check(band != first_band, "band unchanged after the tank moved 6 %")
    lock_window(record, bench, "relock")
    return record


async def case_soft_reset(bench, corner, rng):
    record = Record()
    bench.configure(corner.params, corner.table, corner.params.f_ref_hz, rng)
    await bench.reset()
    await bench.write(CTRL, START)

    # third window starts a settle gap after the second band change
    changes = 0
    band = int(bench.dut.band_o.value)
    for _ in range(4000):
        await FallingEdge(bench.dut.clk_i)
        if int(bench.dut.band_o.value) != band:
            band = int(bench.dut.band_o.value)
            changes += 1
            if changes == 2:
                break
    record.check(changes == 2, "search never reached its third window")
    await bench.cycles(SETTLE_CYCLES + WINDOW_CYCLES // 2)
    await bench.write(CTRL, SOFT_RESET)
    await bench.cycles(4)

    dut = bench.dut
    record.check(int(dut.en_o.value) == 0, "EN still set after SOFT_RESET")
    record.check(int(dut.hold_o.value) == 0, "HOLD still set after SOFT_RESET")
    status = await bench.read(STATUS)
    record.check(status & 0x0f == 0, f"STATUS {status:#04x} after SOFT_RESET")
    control = await bench.read(CTRL)
    record.check(control == 0, f"CTRL reads {control:#04x} after SOFT_RESET")
    await bench.cycles(2 * WINDOW_CYCLES)
    record.check(int(dut.en_o.value) == 0, "block restarted by itself after SOFT_RESET")

    code = await bench.bringup(corner.target)
    record.check(code == CODE_LOCKED, f"bring-up after SOFT_RESET returned {code}")
    lock_window(record, bench)
    return record


async def case_manual_band(bench, corner, rng):
    record = Record()
    band = min(range(8), key=lambda b: abs(corner.held_hz[b] - corner.f_target_hz))
    bench.configure(corner.params, corner.table, corner.params.f_ref_hz, rng)
    await bench.reset()
    await bench.write(BAND, band)
    code = await bench.bringup(corner.target, ctrl=MANUAL)
    record.check(code == CODE_LOCKED, f"bring-up returned {code}")
    record.check(int(bench.dut.band_o.value) == band, f"band {int(bench.dut.band_o.value)}, not {band}")
    record.check(len(bench.hold_rise_ps) == 1, "HOLD asserted more than once")
    lock_window(record, bench)
    return record


async def case_registers(bench, corner, rng):
    record = Record()
    dut = bench.dut
    bench.configure(corner.params, corner.table, corner.params.f_ref_hz, rng)
    await bench.reset()

    # reset values
    expected = {CTRL: 0x00, STATUS: 0x40, BAND: 0x00, ICP: 0x01, TARGET: 128, COUNT: 0x00,
                ID: 0xAC}
    for address, value in expected.items():
        read = await bench.read(address)
        record.check(read == value, f"register {address} resets to {read:#04x}, not {value:#04x}")
    for address in range(7, 16):
        read = await bench.read(address)
        record.check(read == 0, f"unused register {address} reads {read:#04x}")

    # read and write
    for address, value, back in ((BAND, 0xFD, 0x05), (ICP, 0xFE, 0x02), (TARGET, 0x5A, 0x5A),
                                 (CTRL, 0x6A, 0x2A), (ID, 0x00, 0xAC), (COUNT, 0x55, 0x00)):
        await bench.write(address, value)
        read = await bench.read(address)
        record.check(read == back, f"register {address} written {value:#04x} reads {read:#04x}")
    record.check(int(dut.icp_o.value) == 2, "ICP output does not follow ICP")
    record.check(int(dut.sel_o.value) == 2, "SEL output does not follow CTRL")
    record.check(int(dut.oe_o.value) == 1, "OE low with CTRL.OE set")

    # STATUS is read-only apart from LOL
    await bench.write(STATUS, 0xF7)
    read = await bench.read(STATUS)
    record.check(read == 0x40, f"STATUS written reads {read:#04x}")

    # OE stays low before lock, START and SOFT_RESET clear themselves
    await bench.write(CTRL, 0x00)
    await bench.cycles(2)
    record.check(int(dut.oe_o.value) == 0, "OE high before lock with CTRL.OE clear")
    await bench.write(CTRL, START | AUTO)
    await bench.cycles(2)
    read = await bench.read(CTRL)
    record.check(read == AUTO, f"CTRL reads {read:#04x} after START")
    record.check(int(dut.en_o.value) == 1 and int(dut.hold_o.value) == 1,
                 "START did not raise EN and HOLD")
    await bench.write(CTRL, SOFT_RESET | AUTO | OE)
    await bench.cycles(2)
    read = await bench.read(CTRL)
    record.check(read == AUTO | OE, f"CTRL reads {read:#04x} after SOFT_RESET")
    record.check(int(dut.en_o.value) == 0, "EN set after SOFT_RESET")
    read = await bench.read(TARGET)
    record.check(read == 0x5A, f"SOFT_RESET changed TARGET to {read:#04x}")
    return record


async def timeout_after_start(record, bench, start_ps):
    """CAL_FAIL from the time-out counted from a START, with no LOCKED on the way."""
    def cycles():
        return (bench.sim_ps - start_ps) / bench.period_ps / 2

    # the bring-up code stops at either bit, the wait for CAL_FAIL goes on
    status = await bench.poll_status(LOCKED | CAL_FAIL, POLL_LIMIT)
    if status is not None and status & LOCKED:
        record.check(False, f"LOCKED read {cycles():.0f} cycles after START")
        status = await bench.poll_status(CAL_FAIL, POLL_LIMIT)
    if status is None:
        record.check(False, f"no CAL_FAIL within {POLL_LIMIT} polls of START")
    else:
        record.note(f"STATUS {status:#04x} {cycles():.0f} cycles after START")
        record.check(TIMEOUT_CYCLES <= cycles() <= TIMEOUT_CYCLES + TIMEOUT_SLACK,
                     f"CAL_FAIL {cycles():.0f} cycles after START, time-out {TIMEOUT_CYCLES}")
    rises = [time_ps for time_ps in bench.lock_rise_ps if time_ps > start_ps]
    record.check(not rises, f"LOCKED rose {len(rises)} times after START")
    record.check(not bench.held_outputs_ps,
                 f"LOCKED or OE high with HOLD asserted, {len(bench.held_outputs_ps)} samples")


async def case_start_while_locked(bench, corner, rng):
    record = Record()
    band, reachable = corner.far_band()
    record.check(not reachable, f"band {band} reaches the target")
    if not await lock_nominal(record, bench, corner, rng):
        return record

    # START on a manual band that cannot lock
    await bench.write(BAND, band)
    bench.held_outputs_ps = []
    start_ps = bench.sim_ps
    await bench.write(CTRL, MANUAL | START)
    await timeout_after_start(record, bench, start_ps)
    return record


async def case_start_on_lock_window(bench, corner, rng):
    record = Record()
    dut = bench.dut
    band, reachable = corner.far_band()
    record.check(not reachable, f"band {band} reaches the target")
    bench.configure(corner.params, corner.table, corner.params.f_ref_hz, rng)
    await bench.reset()
    await bench.write(TARGET, corner.target)
    await bench.write(BAND, band)
    await bench.write(CTRL, START)

    # The write below lands START on the cycle that ends the window which
    # would set LOCKED, two cycles after this falling edge.
    for _ in range(8 * TIMEOUT_CYCLES):
        await FallingEdge(dut.clk_i)
        if (int(dut.u_seq.state_q.value) == TRACK_STATE
                and int(dut.u_seq.u_lock_detect.last_window.value)
                and int(dut.u_seq.timer_q.value) == WINDOW_CYCLES - 3):
            break
    else:
        record.check(False, "the search never reached the window that sets LOCKED")
        return record
    start_ps = bench.sim_ps
    await bench.write(CTRL, MANUAL | START)
    record.check(int(dut.u_seq.start_i.value) and int(dut.u_seq.window_end.value)
                 and int(dut.u_seq.u_lock_detect.near_anchor.value),
                 "START did not land on a window within one count of the anchor")
    await timeout_after_start(record, bench, start_ps)
    return record


async def keep_lock_through_gaps(bench, corner, rng, edges, gaps):
    record = Record()
    if not await lock_nominal(record, bench, corner, rng):
        return record

    bench.locked_fall_ps = None
    bench.oe_fall_ps = None
    bench.lost_rise_ps = None
    bench.gap_reports = 0
    phases = [phase_sum(bench.dut)]
    for _ in range(gaps):
        bench.ref_skip = edges
        await Timer(GAP_SPACING_US, unit="us")
        phases.append(phase_sum(bench.dut))
    record.note(f"phase sum {', '.join(str(phase) for phase in phases)}, "
                f"{bench.gap_reports} REF gaps reported")
    await bench.cycles((LOCK_WINDOWS + 2) * WINDOW_CYCLES)

    for name, time_ps in (("LOCKED", bench.locked_fall_ps), ("OE", bench.oe_fall_ps)):
        if time_ps is not None:
            record.check(False, f"{name} fell {(time_ps - bench.start_ps) * 1e-6:.2f} us "
                                f"after the bring-up call")
    record.check(bench.lost_rise_ps is None, "the watchdog flagged a lost reference")
    status = await bench.read(STATUS)
    record.check(status & LOCKED, f"LOCKED clear after the gaps (STATUS {status:#04x})")
    record.check(not status & LOL, f"LOL set after the gaps (STATUS {status:#04x})")
    total = detector_sum(bench.dut)
    record.note(f"count sum {total} after {gaps} gaps of {edges} REF edges")
    return record


async def case_ref_gaps(bench, corner, rng):
    return await keep_lock_through_gaps(bench, corner, rng, 2, TWO_EDGE_GAPS)


async def case_ref_gap_four(bench, corner, rng):
    return await keep_lock_through_gaps(bench, corner, rng, 4, 1)


async def case_slip_after_lock(bench, corner, rng):
    record = Record()
    if not await lock_nominal(record, bench, corner, rng):
        return record

    # tank slowed so that the band's top runs short of the target
    band = int(bench.dut.band_o.value)
    _, frequency = corner.table.points(band)
    count_hz = 32.0 * corner.params.f_ref_hz / WINDOW_CYCLES
    bench.freq_scale = (corner.f_target_hz - SLIP_RATE * count_hz) / float(frequency.max())
    change_ps = bench.sim_ps
    status = await bench.poll_status(LOL, POLL_LIMIT)
    if status is None:
        record.check(False, "LOL never set")
        return record
    windows = (bench.sim_ps - change_ps) / bench.period_ps / 2 / WINDOW_CYCLES
    record.note(f"LOL {windows:.1f} windows after the change, scale {bench.freq_scale:.4f}")
    record.check(not status & LOCKED, f"LOCKED with LOL (STATUS {status:#04x})")
    record.check(windows <= SLIP_LIMIT, f"LOL after {windows:.1f} windows, limit {SLIP_LIMIT}")
    return record


async def case_cycle_slip(bench, corner, rng, cycles):
    record = Record()
    if not await lock_nominal(record, bench, corner, rng):
        return record

    # the next FB edge comes whole reference periods late
    bench.loop.cycles_to_fb += cycles * corner.params.n
    slip_ps = bench.sim_ps
    bench.gap_reports = 0
    status = await bench.poll_status(LOL, SLIP_WINDOWS * WINDOW_CYCLES // 2)
    elapsed = (bench.sim_ps - slip_ps) / bench.period_ps / 2
    record.note(f"{bench.gap_reports} REF gaps reported")
    if status is None:
        record.check(False, f"no LOL within {SLIP_WINDOWS} windows of a {cycles}-cycle slip")
        status = await bench.read(STATUS)
        record.note(f"STATUS {status:#04x} {elapsed:.0f} cycles after the slip, "
                    f"phase sum {phase_sum(bench.dut)}")
        return record
    record.note(f"LOL read {elapsed:.0f} cycles after the slip")
    record.check(not status & LOCKED, f"LOCKED with LOL (STATUS {status:#04x})")
    return record


async def case_out_of_range(bench, corner, rng):
    record = Record()
    if not await lock_nominal(record, bench, corner, rng):
        return record

    # band top a little below the target
    band = int(bench.dut.band_o.value)
    _, frequency = corner.table.points(band)
    bench.freq_scale = (corner.f_target_hz - OUT_OF_RANGE_HZ) / float(frequency.max())
    change_ps = bench.sim_ps
    status = await bench.poll_status(LOL, SLIP_LIMIT * WINDOW_CYCLES // 2)
    windows = (bench.sim_ps - change_ps) / bench.period_ps / 2 / WINDOW_CYCLES
    if status is None:
        record.check(False, f"no LOL within {SLIP_LIMIT} windows, scale {bench.freq_scale:.4f}")
        return record
    record.note(f"LOL {windows:.2f} windows after the change, scale {bench.freq_scale:.4f}")
    record.check(not status & LOCKED, f"LOCKED with LOL (STATUS {status:#04x})")
    return record


async def case_target_rewrite(bench, corner, rng):
    record = Record()
    dut = bench.dut
    await lock_nominal(record, bench, corner, rng)
    expected = int(dut.band_o.value)

    # second search, TARGET rewritten in its second window
    rewrite = math.ceil(corner.count_at(0, corner.params.f_ref_hz)) + 4
    await bench.write(CTRL, SOFT_RESET)
    bench.forget_lock()
    await bench.write(CTRL, START)
    band = int(dut.band_o.value)
    for _ in range(4 * TIMEOUT_CYCLES):
        await FallingEdge(dut.clk_i)
        if int(dut.band_o.value) != band:
            break
    else:
        record.check(False, "the search never left band 4")
        return record
    await bench.cycles(SETTLE_CYCLES + WINDOW_CYCLES // 2)
    await bench.write(TARGET, rewrite)
    record.note(f"TARGET {corner.target} rewritten to {rewrite}")

    status = await bench.poll_status(LOCKED | CAL_FAIL, POLL_LIMIT)
    record.check(status is not None and status & LOCKED and not status & CAL_FAIL,
                 f"STATUS {status if status is None else hex(status)}, not LOCKED")
    band = int(dut.band_o.value)
    record.note(f"band {band}, first search band {expected}")
    record.check(band == expected, f"band {band}, not {expected}")
    lock_window(record, bench)
    if status is not None and status & LOCKED:
        await hold_lock(record, bench)
    read = await bench.read(TARGET)
    record.check(read == rewrite, f"TARGET reads {read}, not {rewrite}")
    return record


async def case_dead_pump_blind(bench, corner, rng):
    record = Record()
    f_vco_hz = corner.held_hz[BLIND_BAND] + BLIND_OFFSET_HZ
    bench.configure(corner.params, corner.table, f_vco_hz / corner.params.n, rng)
    bench.pump_on = False
    await bench.reset()
    code = await bench.bringup(corner.target)
    band = int(bench.dut.band_o.value)
    drift = BLIND_OFFSET_HZ * WINDOW_CYCLES / (32.0 * bench.f_ref_hz)
    record.note(f"code {code}, band {band}, target {f_vco_hz / 1e9:.4f} GHz, "
                f"{drift:.2f} counts a window, PHOK high {100 * flag_share(bench):.1f} %")
    record.check(band == BLIND_BAND, f"search chose band {band}, not {BLIND_BAND}")
    record.check(code != CODE_LOCKED, "bring-up reported lock")
    record.check(bench.lock_ps is None, "LOCKED was set")
    return record


async def case_unstable_loop(bench, corner, rng):
    record = Record()
    params = dataclasses.replace(corner.params, r_ohm=corner.params.r_ohm * UNSTABLE_R_SCALE)
    bench.configure(params, corner.table, params.f_ref_hz, rng)
    await bench.reset()
    code = await bench.bringup(corner.target)
    peak = max((abs(error) for _, error in bench.errors), default=0.0)
    record.note(f"code {code}, R {params.r_ohm:.2f} ohm, peak phase error {peak * 1e12:.0f} ps, "
                f"PHOK high {100 * flag_share(bench):.1f} %")
    record.check(code != CODE_LOCKED, "bring-up reported lock")
    record.check(bench.lock_ps is None, "LOCKED was set")
    return record


async def case_static_error(bench, corner, rng):
    record = Record()
    locked = await lock_nominal(record, bench, corner, rng, offset_s=STATIC_ERROR_S)
    lock_window(record, bench)
    if not locked:
        return record
    await hold_lock(record, bench)
    last = [error for _, error in bench.errors[-SETTLE_CYCLES_REF:]]
    mean = sum(last) / len(last)
    record.note(f"static phase error {mean * 1e12:.1f} ps")
    record.check(abs(mean - STATIC_ERROR_S) <= STATIC_TOLERANCE,
                 f"static phase error {mean * 1e12:.1f} ps, not {STATIC_ERROR_S * 1e12:.0f} ps")
    return record


async def case_phase_flag_clear(bench, corner, rng, cycles, loses):
    record = Record()
    if not await lock_nominal(record, bench, corner, rng):
        return record
    await bench.cycles(WINDOW_CYCLES)
    status = await bench.read(STATUS)
    record.check(status & PHOK, f"PHOK clear in lock (STATUS {status:#04x})")

    # PHOK held low, then back to the model
    bench.locked_fall_ps = None
    bench.phok_force = 0
    clear_ps = bench.sim_ps
    await bench.cycles(cycles - 2)
    status = await bench.read(STATUS)
    record.check(not status & PHOK, f"PHOK set while held low (STATUS {status:#04x})")
    bench.phok_force = None
    await bench.cycles(2 * WINDOW_CYCLES)

    status = await bench.read(STATUS)
    fall = bench.locked_fall_ps
    if fall is not None:
        record.note(f"LOCKED fell {(fall - clear_ps) / bench.period_ps / 2:.0f} cycles "
                    f"after PHOK went low for {cycles} cycles")
    if loses:
        record.check(fall is not None, f"LOCKED held through {cycles} cycles of PHOK low")
        record.check(fall is None or fall - clear_ps <= (2 * WINDOW_CYCLES + CLEAR_SLACK)
                     * 2 * bench.period_ps, "LOCKED fell more than two windows after PHOK")
        record.check(status & LOL, f"LOL clear after PHOK low for a window (STATUS {status:#04x})")
    else:
        record.check(fall is None, f"LOCKED fell with PHOK low for {cycles} cycles")
        record.check(status & LOCKED and not status & LOL,
                     f"lock lost after PHOK low for {cycles} cycles (STATUS {status:#04x})")
    return record


async def case_no_device(bench, corner, rng, bus_value):
    record = Record()
    bench.configure(corner.params, corner.table, corner.params.f_ref_hz, rng)
    await bench.reset()
    bench.bus_value = bus_value
    code = await bench.bringup(corner.target)
    bench.bus_value = None
    record.note(f"code {code} after {bench.reads} reads of a bus reading {bus_value:#04x}")
    record.check(code == CODE_NO_DEVICE, f"bring-up returned {code}, not {CODE_NO_DEVICE}")
    await bench.cycles(4)
    record.check(int(bench.dut.en_o.value) == 0, "START reached the block")
    return record


async def case_two_ref_losses(bench, corner, rng, gap):
    record = Record()
    dut = bench.dut
    if not await lock_nominal(record, bench, corner, rng):
        return record
    await bench.cycles(64)

    # two losses, REF back for gap periods between them
    bench.ref_budget = 0
    stop_ps = bench.next_edge_ps
    for loss in (1, 2):
        bench.lost_rise_ps = None
        await Timer(TWO_LOSS_US, unit="us")
        lost = int(dut.u_watchdog.lost_q.value)
        locked = int(dut.locked_o.value)
        rise = "never" if bench.lost_rise_ps is None else \
            f"{(bench.lost_rise_ps - stop_ps) * 1e-3:.0f} ns"
        record.note(f"loss {loss}: lost flag {lost}, LOCKED {locked}, lost rose {rise}")
        record.check(lost, f"lost flag clear at the end of loss {loss}")
        record.check(not locked, f"LOCKED high at the end of loss {loss}")
        if loss == 1:
            bench.ref_budget = gap
            stop_ps = bench.next_edge_ps + gap * bench.period_ps
            await Timer(round(stop_ps - bench.sim_ps), unit="ps")
    bench.ref_budget = None

    # REF back for good
    bench.forget_lock()
    await bench.cycles(LOST_CLEAR)
    record.check(not int(dut.u_watchdog.lost_q.value),
                 f"lost flag still set {LOST_CLEAR} cycles after REF returned")
    status = await bench.read(STATUS)
    record.check(status & LOL, f"LOL clear after the losses (STATUS {status:#04x})")
    return record


# -----------------------------------------------------------------------------
# Plans
# -----------------------------------------------------------------------------

def load_corners(cases_dir):
    return {name: Corner(name, Path(cases_dir) / f"band_table_{name}.csv",
                         Path(cases_dir) / f"loop_params_{name}.json") for name in CORNERS}


def bench_plan(corners):
    plan = []
    for name, corner in corners.items():
        plan.append((f"lock_{name}", case_lock, (corner,)))
    for name, corner in corners.items():
        for f_vco_hz in corner.sweep():
            plan.append((f"sweep_{name}_{f_vco_hz / 1e6:.0f}mhz", case_lock,
                         (corner, f_vco_hz, False)))
    for name, corner in corners.items():
        plan.append((f"target_above_band0_{name}", case_target_unreachable, (corner, True)))
        plan.append((f"target_below_band7_{name}", case_target_unreachable, (corner, False)))
    typical = corners["tt"]
    plan += [
        ("vco_low_at_band_top", case_vco_low_at_top, (typical,)),
        ("dead_pump_6g43", case_dead_pump, (typical,)),
        ("ref_loss", case_ref_loss, (typical,)),
        ("auto_after_lol", case_auto_after_lol, (typical,)),
        ("soft_reset_third_window", case_soft_reset, (typical,)),
        ("manual_band", case_manual_band, (typical,)),
        ("registers", case_registers, (typical,)),
        ("start_while_locked", case_start_while_locked, (typical,)),
        ("start_on_lock_window", case_start_on_lock_window, (typical,)),
        ("ref_gaps_two_edges", case_ref_gaps, (typical,)),
        ("ref_gap_four_edges", case_ref_gap_four, (typical,)),
        ("slip_after_lock", case_slip_after_lock, (typical,)),
        ("target_rewrite_in_search", case_target_rewrite, (typical,)),
    ]
    for name, corner in corners.items():
        plan.append((f"dead_pump_blind_{name}", case_dead_pump_blind, (corner,)))
    plan += [
        ("unstable_loop", case_unstable_loop, (typical,)),
        ("static_error_73ps", case_static_error, (typical,)),
        ("phase_flag_short_clear", case_phase_flag_clear, (typical, SHORT_CLEAR, False)),
        ("phase_flag_window_clear", case_phase_flag_clear, (typical, LONG_CLEAR, True)),
        ("no_device_ff", case_no_device, (typical, 0xFF)),
        ("no_device_00", case_no_device, (typical, 0x00)),
    ]
    for gap in TWO_LOSS_GAPS:
        plan.append((f"ref_loss_twice_{gap}", case_two_ref_losses, (typical, gap)))
    for name, corner in corners.items():
        for cycles in SLIPS:
            plan.append((f"slip_{cycles}_cycles_{name}", case_cycle_slip, (corner, cycles)))
    plan.append(("out_of_range_25mhz", case_out_of_range, (typical,)))
    return plan


# -----------------------------------------------------------------------------
# Runner
# -----------------------------------------------------------------------------

def lock_time_entry(bench, record, entry):
    """Reset release to the later of LOCKED and a settled phase error."""
    settled = settle_ps(bench)
    record.check(settled is not None, "the phase error never settled")
    if settled is None or bench.lock_ps is None:
        return
    record.note(f"LOCKED {lock_us(bench):.3f} us, phase settled "
                f"{(settled - bench.release_ps) * 1e-6:.3f} us after reset release")
    entry["lock_us"] = (max(bench.lock_ps, settled) - bench.release_ps) * 1e-6


def emit(handle, entry):
    handle.write(json.dumps(entry) + "\n")
    handle.flush()


@cocotb.test()
async def logic_bench(dut):
    mode = os.environ["LOGIC_MODE"]
    seed = int(os.environ.get("LOGIC_SEED", "1"))
    bench = Bench(dut, load_library(os.environ["LOGIC_LIBRARY"]))
    bench.start()

    with open(os.environ["LOGIC_RESULTS"], "w") as handle:
        if mode == "lock-time":
            corner = Corner("given", os.environ["LOGIC_TABLE"], os.environ["LOGIC_PARAMS"])
            plan = [("lock_time", case_lock, (corner,))]
        else:
            plan = bench_plan(load_corners(os.environ["LOGIC_CASES"]))
            only = os.environ.get("LOGIC_ONLY", "")
            if only:
                plan = [entry for entry in plan if re.search(only, entry[0])]
        emit(handle, {"plan": [name for name, _, _ in plan]})

        for index, (name, function, arguments) in enumerate(plan):
            rng = random.Random(seed * 1000 + index)
            entry = {"case": name}
            try:
                record = await with_timeout(function(bench, *arguments[:1], rng, *arguments[1:]),
                                            CASE_LIMIT_US, "us")
                if name == "lock_time":
                    lock_time_entry(bench, record, entry)
                entry.update(passed=not record.faults, faults=record.faults, notes=record.notes)
            except Exception as error:
                entry.update(passed=False, faults=[f"error: {error!r}"],
                             notes=[traceback.format_exc(limit=3)])
            emit(handle, entry)
