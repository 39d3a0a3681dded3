# =============================================================================
# harness.py        clocks, model loop and register port of the bench
# =============================================================================
import ctypes
import heapq

import cocotb
from cocotb.task import bridge, resume
from cocotb.triggers import FallingEdge, Lock, Timer

from model import loop

READ_FN = ctypes.CFUNCTYPE(ctypes.c_uint8, ctypes.c_void_p, ctypes.c_uint8)
WRITE_FN = ctypes.CFUNCTYPE(None, ctypes.c_void_p, ctypes.c_uint8, ctypes.c_uint8)

# register map and bits
CTRL, STATUS, BAND, ICP, TARGET, COUNT, ID = range(7)
START, AUTO, MANUAL, OE, SOFT_RESET = 0x01, 0x02, 0x10, 0x20, 0x80
LOCKED, CAL_DONE, CAL_FAIL, LOL, PHOK = 0x01, 0x02, 0x04, 0x08, 0x80

# results of anchorclock_bringup
CODE_LOCKED, CODE_CAL_FAILED, CODE_TIMEOUT, CODE_NO_DEVICE = 0, 1, 2, 3

WINDOW_LOW_V  = 0.35
WINDOW_HIGH_V = 0.80

# PHOK changes this far into the reference period, away from both clocks
PHOK_DELAY    = 0.37


class BenchError(RuntimeError):
    pass


def load_library(path):
    library = ctypes.CDLL(str(path))
    library.anchorclock_bringup.argtypes = [READ_FN, WRITE_FN, ctypes.c_void_p,
                                            ctypes.c_uint8, ctypes.c_uint8, ctypes.c_uint8]
    library.anchorclock_bringup.restype = ctypes.c_int
    return library


def known(value):
    return value.is_resolvable


class Bench:
    """REF, CLK100 (REF/2) and FBH around the RTL, FBH taken from the model."""

    def __init__(self, dut, library):
        self.dut = dut
        self.library = library
        self.bus = Lock()
        self.sim_ps = 0
        self.clk_level = 0
        self.fbh_level = 0
        self.sequence = 0
        self.events = []
        self.loop = None
        self.bus_errors = []
        self.reads = 0
        self.bus_value = None
        self.gap_level = 0
        self.gap_reports = 0

    # -------------------------------------------------------------------------
    # Case set-up
    # -------------------------------------------------------------------------
    def configure(self, params, table, f_ref_hz, rng, offset_s=0.0):
        self.params = params
        self.table = table
        self.loop = loop.PhaseLoop(params, table, offset_s)
        self.f_ref_hz = f_ref_hz
        self.period_ps = 1e12 / f_ref_hz
        self.ref_present = True
        self.ref_skip = 0
        self.ref_budget = None
        self.pump_on = True
        self.freq_scale = 1.0
        self.on_hold_release = None
        self.phok_force = None
        self.phok_level = 0
        self.dut.phok_i.value = 0
        self.errors = []

        # random FBH phase from a divider delay and the FB edge FBH rises on
        self.fbh_delay_ps = rng.uniform(0.0, 2.0 * self.period_ps)
        self.fbh_parity = rng.randrange(2)

        self.vco_on = False
        self.hold_level = 0
        self.events.clear()
        self.lock_ps = None
        self.lock_vctrl = None
        self.locked_level = 0
        self.lock_rise_ps = []
        self.locked_fall_ps = None
        self.oe_level = 0
        self.oe_fall_ps = None
        self.lost_rise_ps = None
        self.held_outputs_ps = []
        self.hold_rise_ps = []
        self.bus_errors = []
        self.reads = 0
        self.bus_value = None
        self.gap_level = 0
        self.gap_reports = 0

    def forget_lock(self):
        self.lock_ps = None
        self.lock_vctrl = None
        self.hold_rise_ps = []

    def start(self):
        self.dut.clk_i.value = 0
        self.dut.clk_fbh_i.value = 0
        self.dut.phok_i.value = 0
        self.dut.rst_ni.value = 0
        self.dut.reg_addr_i.value = 0
        self.dut.reg_wdata_i.value = 0
        self.dut.reg_we_i.value = 0
        self.next_edge_ps = 1000.0
        cocotb.start_soon(self._drive())

    # -------------------------------------------------------------------------
    # Clock and loop driver
    # -------------------------------------------------------------------------
    async def _wait_until(self, time_ps):
        target = int(round(time_ps))
        if target > self.sim_ps:
            await Timer(target - self.sim_ps, unit="ps")
            self.sim_ps = target

    async def _drive(self):
        dut = self.dut
        while True:
            edge = self.next_edge_ps
            while self.events and self.events[0][0] <= edge:
                time_ps, _, signal, level = heapq.heappop(self.events)
                await self._wait_until(time_ps)
                signal.value = level
            await self._wait_until(edge)
            present = self.ref_present and not self.ref_skip
            if self.ref_skip:
                self.ref_skip -= 1

            # a burst of REF edges that stops by itself
            if present and self.ref_budget is not None:
                present = self.ref_budget > 0
                self.ref_budget = max(self.ref_budget - 1, 0)
            if present:
                self.clk_level ^= 1
                dut.clk_i.value = self.clk_level
            if self.loop is not None:
                self._sample()
                self._advance(edge, present)
            self.next_edge_ps = edge + self.period_ps

    def _sample(self):
        dut = self.dut
        locked = int(dut.locked_o.value) if known(dut.locked_o.value) else 0
        if locked and not self.locked_level:
            self.lock_rise_ps.append(self.sim_ps)
        if locked and self.lock_ps is None:
            self.lock_ps = self.sim_ps
            self.lock_vctrl = self.loop.vctrl
        if self.locked_level and not locked and self.locked_fall_ps is None:
            self.locked_fall_ps = self.sim_ps
        self.locked_level = locked

        # LOCKED or OE seen while HOLD is asserted
        hold = int(dut.hold_o.value) if known(dut.hold_o.value) else 0
        oe = int(dut.oe_o.value) if known(dut.oe_o.value) else 0
        if hold and (locked or oe):
            self.held_outputs_ps.append(self.sim_ps)
        if self.oe_level and not oe and self.oe_fall_ps is None:
            self.oe_fall_ps = self.sim_ps
        self.oe_level = oe

        lost = dut.u_watchdog.lost_q.value
        if known(lost) and int(lost) and self.lost_rise_ps is None:
            self.lost_rise_ps = self.sim_ps

        # REF gaps reported to the lock detector
        if hasattr(dut, "gap_q") and known(dut.gap_q.value):
            gap = int(dut.gap_q.value)
            self.gap_reports += gap != self.gap_level
            self.gap_level = gap

    def _advance(self, edge_ps, ref_present):
        dut = self.dut
        outputs = (dut.en_o.value, dut.hold_o.value, dut.band_o.value, dut.icp_o.value)
        if not all(known(value) for value in outputs):
            self.vco_on = False
            return
        en, hold, band, icp = (int(value) for value in outputs)
        if not en:
            if self.vco_on:
                self.events.clear()
                dut.clk_fbh_i.value = 0
                dut.phok_i.value = self.phok_level
            self.vco_on = False
            return
        if not self.vco_on:
            self.loop.reset()
            self.vco_on = True
            self.origin_ps = edge_ps
            self.fbh_level = self.fbh_parity

        if hold and not self.hold_level:
            self.hold_rise_ps.append(self.sim_ps)
        if self.hold_level and not hold:
            self.errors = []
            if self.on_hold_release is not None:
                self.on_hold_release(band)
        self.hold_level = hold

        self.loop.advance(band, icp, bool(hold), ref_present=ref_present,
                          pump_on=self.pump_on, freq_scale=self.freq_scale,
                          f_ref_hz=self.f_ref_hz)
        for fb_s in self.loop.fb_edges:
            self.fbh_level ^= 1
            self.sequence += 1
            time_ps = self.origin_ps + fb_s * 1e12 + self.fbh_delay_ps
            heapq.heappush(self.events, (time_ps, self.sequence, dut.clk_fbh_i, self.fbh_level))

        # PHOK from this period's phase error
        if not hold:
            self.errors.append((edge_ps, self.loop.error))
        level = int(self.loop.phok) if self.phok_force is None else self.phok_force
        if level != self.phok_level:
            self.phok_level = level
            self.sequence += 1
            heapq.heappush(self.events, (edge_ps + PHOK_DELAY * self.period_ps, self.sequence,
                                         dut.phok_i, level))

    # -------------------------------------------------------------------------
    # Reset and register port
    # -------------------------------------------------------------------------
    async def reset(self, cycles=4):
        self.dut.rst_ni.value = 0
        for _ in range(cycles):
            await FallingEdge(self.dut.clk_i)
        self.dut.rst_ni.value = 1
        self.release_ps = self.sim_ps

        # the reset synchronizer releases the logic two edges later
        for _ in range(cycles):
            await FallingEdge(self.dut.clk_i)

    async def cycles(self, count):
        for _ in range(count):
            await FallingEdge(self.dut.clk_i)

    async def write(self, address, data):
        async with self.bus:
            await FallingEdge(self.dut.clk_i)
            self.dut.reg_addr_i.value = address
            self.dut.reg_wdata_i.value = data
            self.dut.reg_we_i.value = 1
            await FallingEdge(self.dut.clk_i)
            self.dut.reg_we_i.value = 0

    async def read(self, address):
        async with self.bus:
            await FallingEdge(self.dut.clk_i)
            self.dut.reg_addr_i.value = address
            self.dut.reg_we_i.value = 0
            await FallingEdge(self.dut.clk_i)
            value = self.dut.reg_rdata_o.value
            self.reads += 1
            # a bus with no block behind it reads one constant
            if self.bus_value is not None:
                return self.bus_value
            if not known(value):
                raise BenchError(f"register {address} reads {value}")
            return int(value)

    # -------------------------------------------------------------------------
    # C bring-up through ctypes
    # -------------------------------------------------------------------------
    def _read_blocking(self, context, address):
        try:
            return resume(self.read)(address)
        except Exception as error:
            self.bus_errors.append(repr(error))
            return 0

    def _write_blocking(self, context, address, data):
        try:
            resume(self.write)(address, data)
        except Exception as error:
            self.bus_errors.append(repr(error))

    async def bringup(self, target, icp=1, ctrl=0):
        read_callback = READ_FN(self._read_blocking)
        write_callback = WRITE_FN(self._write_blocking)

        def run():
            return self.library.anchorclock_bringup(read_callback, write_callback, None,
                                                    target, icp, ctrl)

        self.start_ps = self.sim_ps
        code = await bridge(run)()
        self.return_ps = self.sim_ps
        if self.bus_errors:
            raise BenchError(f"register access failed: {self.bus_errors[0]}")
        return code

    async def poll_status(self, mask, limit):
        """STATUS read until a bit of mask is set, at most limit reads."""
        for _ in range(limit):
            status = await self.read(STATUS)
            if status & mask:
                return status
        return None
