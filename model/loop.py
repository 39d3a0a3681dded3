# =============================================================================
# loop.py        discrete-time phase-domain loop
# =============================================================================
"""Tristate detector, pump, filter and VCO, one reference period at a time.

Between detector events the pump current is constant, so the filter voltages
follow closed forms. The VCO phase is the integral of f(VCTRL) along that
trajectory, and FB rises each time it has run N cycles. Because the pump acts
when the edges arrive and the VCO follows VCTRL within the period, the
detector's sampling delay is part of the model rather than an added term.
"""

import csv
import json
import math
import os
from dataclasses import asdict, dataclass, fields

import numpy as np


class ModelError(ValueError):
    pass


# Written to a neighbour and renamed, so a reader never sees half a file
def write_whole(path, text):
    path = str(path)
    spare = f"{path}.part"
    with open(spare, "w") as handle:
        handle.write(text)
    os.replace(spare, path)


# -----------------------------------------------------------------------------
# Parameters
# -----------------------------------------------------------------------------

@dataclass
class LoopParams:
    icp_up_a: list
    icp_dn_a: list
    r_ohm: float
    c1_f: float
    c2_f: float
    n: int = 32
    f_ref_hz: float = 200e6
    vhold_v: float = 0.575
    rhold_ohm: float = 3e3
    vdd_v: float = 1.2

    # phflag threshold, the phflag bench's mean over 12 samples at tt
    phase_flag_s: float = 159.3e-12

    def __post_init__(self):
        for name in ("icp_up_a", "icp_dn_a"):
            currents = getattr(self, name)
            if not isinstance(currents, (list, tuple)) or len(currents) != 4:
                raise ModelError(f"{name} must hold four currents, one per ICP code")
            currents = [float(value) for value in currents]
            if not all(math.isfinite(value) and value > 0 for value in currents):
                raise ModelError(f"{name} must be positive: {currents}")
            setattr(self, name, currents)
        for name in ("r_ohm", "c1_f", "c2_f", "f_ref_hz", "vhold_v", "rhold_ohm", "vdd_v",
                     "phase_flag_s"):
            value = float(getattr(self, name))
            if not math.isfinite(value) or value <= 0:
                raise ModelError(f"{name} must be positive and finite, not {value}")
            setattr(self, name, value)
        if isinstance(self.n, bool) or int(self.n) != self.n or self.n < 1:
            raise ModelError(f"n must be a positive integer, not {self.n}")
        self.n = int(self.n)

    @classmethod
    def from_json(cls, path):
        try:
            with open(path) as handle:
                data = json.load(handle)
        except (OSError, ValueError) as error:
            raise ModelError(f"{path}: unreadable loop parameters ({error})")
        if not isinstance(data, dict):
            raise ModelError(f"{path}: loop parameters must be an object")
        data.pop("source", None)
        known = {item.name for item in fields(cls)}
        unknown = set(data) - known
        if unknown:
            raise ModelError(f"{path}: unknown keys {sorted(unknown)}")
        try:
            return cls(**data)
        except TypeError as error:
            raise ModelError(f"{path}: {error}")

    def to_json(self, path, source=None):
        data = {"source": source} if source else {}
        data.update(asdict(self))
        write_whole(path, json.dumps(data, indent=2) + "\n")

    def icp_a(self, code):
        """Mean of the up and down currents, the detector gain times 2 pi."""
        return 0.5 * (self.icp_up_a[code] + self.icp_dn_a[code])


# -----------------------------------------------------------------------------
# Band table
# -----------------------------------------------------------------------------

class BandTable:
    """f(VCTRL) of each band, piecewise linear, held flat beyond the table."""

    COLUMNS = ["band", "vctrl_v", "f_hz"]

    def __init__(self, rows):
        curves = {}
        for band, vctrl, frequency in rows:
            if int(band) != band or band < 0:
                raise ModelError(f"band must be a whole number, not {band}")
            if not (math.isfinite(vctrl) and math.isfinite(frequency)) or frequency <= 0:
                raise ModelError(f"band {band}: bad point ({vctrl}, {frequency})")
            curves.setdefault(int(band), []).append((float(vctrl), float(frequency)))
        if not curves:
            raise ModelError("band table is empty")
        self.curves = {}
        for band, points in sorted(curves.items()):
            points.sort()
            vctrl = np.array([v for v, _ in points])
            frequency = np.array([f for _, f in points])
            if vctrl.size < 2:
                raise ModelError(f"band {band} has fewer than two points")
            if np.any(np.diff(vctrl) <= 0):
                raise ModelError(f"band {band} repeats a VCTRL point")
            self.curves[band] = (vctrl, frequency, np.gradient(frequency, vctrl))

    @classmethod
    def from_csv(cls, path):
        try:
            with open(path, newline="") as handle:
                lines = [line for line in handle if line.strip() and not line.startswith("#")]
        except OSError as error:
            raise ModelError(f"{path}: unreadable band table ({error})")
        reader = csv.reader(lines)
        header = next(reader, None)
        if header is None or [name.strip() for name in header] != cls.COLUMNS:
            raise ModelError(f"{path}: header must be {','.join(cls.COLUMNS)}")
        rows = []
        for number, row in enumerate(reader, start=2):
            if len(row) != 3:
                raise ModelError(f"{path}: data line {number} has {len(row)} fields")
            try:
                rows.append((int(row[0]), float(row[1]), float(row[2])))
            except ValueError:
                raise ModelError(f"{path}: data line {number} is not numeric: {row}")
        return cls(rows)

    def to_csv(self, path, comments=()):
        lines = [f"# {text}" for text in comments] + [",".join(self.COLUMNS)]
        for band, (vctrl, frequency, _) in self.curves.items():
            lines += [f"{band},{v:.4f},{f:.6e}" for v, f in zip(vctrl, frequency)]
        write_whole(path, "\n".join(lines) + "\n")

    @property
    def bands(self):
        return list(self.curves)

    def _curve(self, band):
        try:
            return self.curves[band]
        except KeyError:
            raise ModelError(f"band {band} is not in the table")

    def points(self, band):
        vctrl, frequency, _ = self._curve(band)
        return vctrl.copy(), frequency.copy()

    def frequency(self, band, vctrl):
        points, frequency, _ = self._curve(band)
        return np.interp(vctrl, points, frequency)

    def kvco(self, band, vctrl):
        """Local slope in Hz/V, from central differences at the table points."""
        points, _, slope = self._curve(band)
        inside = (np.asarray(vctrl) >= points[0]) & (np.asarray(vctrl) <= points[-1])
        return np.where(inside, np.interp(vctrl, points, slope), 0.0)

    def lock_voltage(self, band, f_hz, near=None):
        """VCTRL at which the band runs at f_hz, the crossing nearest `near`."""
        points, frequency, _ = self._curve(band)
        offset = frequency - f_hz
        roots = []
        for k in range(points.size - 1):
            if offset[k] == 0:
                roots.append(points[k])
            elif offset[k] * offset[k + 1] < 0:
                roots.append(points[k] - offset[k] * (points[k + 1] - points[k])
                             / (offset[k + 1] - offset[k]))
        if offset[-1] == 0:
            roots.append(points[-1])
        if not roots:
            raise ModelError(f"band {band} does not reach {f_hz / 1e9:.4f} GHz")
        if near is None:
            near = 0.5 * (points[0] + points[-1])
        return float(min(roots, key=lambda v: abs(v - near)))


# -----------------------------------------------------------------------------
# Filter trajectory
# -----------------------------------------------------------------------------

class Filter:
    """R in series with C1, C2 on VCTRL, pump current I into VCTRL.

    Pump driving, with Ct = C1 + C2 and tau = R C1 C2 / Ct:
        vm(t) = vm(0) + I t / Ct                    charge over Ct
        d(t)  = I tau / C2 + (d(0) - I tau / C2) exp(-t / tau)   d = v2 - v1
        v2    = vm + d C1 / Ct,   v1 = vm - d C2 / Ct

    Hold, pump off, VCTRL pulled to vhold through rhold:
        d/dt [v2 - vh, v1 - vh] = A [v2 - vh, v1 - vh]
        A = [[-(1/R + 1/Rh) / C2, 1/(R C2)], [1/(R C1), -1/(R C1)]]
    """

    def __init__(self, params):
        r, c1, c2, rh = params.r_ohm, params.c1_f, params.c2_f, params.rhold_ohm
        self.c1, self.c2, self.ct = c1, c2, c1 + c2
        self.tau = r * c1 * c2 / self.ct
        self.vhold = params.vhold_v
        a = np.array([[-(1 / r + 1 / rh) / c2, 1 / (r * c2)],
                      [1 / (r * c1), -1 / (r * c1)]])
        self.hold_rates, self.hold_modes = np.linalg.eig(a)
        self.hold_inverse = np.linalg.inv(self.hold_modes)

    def driven(self, v2, v1, current, t):
        vm = (self.c1 * v1 + self.c2 * v2) / self.ct + current * t / self.ct
        d_end = current * self.tau / self.c2
        d = d_end + (v2 - v1 - d_end) * np.exp(-t / self.tau)
        return vm + d * self.c1 / self.ct, vm - d * self.c2 / self.ct

    def held(self, v2, v1, t):
        weights = self.hold_inverse @ np.array([v2 - self.vhold, v1 - self.vhold])
        decay = np.exp(np.outer(np.atleast_1d(t), self.hold_rates)) * weights
        states = decay @ self.hold_modes.T + self.vhold
        if np.ndim(t) == 0:
            return states[0, 0], states[0, 1]
        return states[:, 0], states[:, 1]


# -----------------------------------------------------------------------------
# Loop
# -----------------------------------------------------------------------------

GRID = 65      # samples of f(VCTRL) along each segment between events


class PhaseLoop:
    """The loop one reference period at a time.

    After each period, error holds the detector's phase error of that period
    (the widest UP or DN pulse that closed in it or was still open at its end,
    UP positive) and phok whether it lies under the phase flag threshold. Both
    keep their last values under HOLD, as the flag cell does. A non-zero
    offset_s adds a constant pump current that the loop balances with
    detector pulses of about that width, a static phase error.
    """

    def __init__(self, params, table, offset_s=0.0):
        self.params = params
        self.table = table
        self.filter = Filter(params)
        self.offset_s = float(offset_s)
        self.error = None
        self.phok = False
        self.reset()

    # FB is taken to have risen at time 0, so the first REF edge finds DN
    # set and both flops clear. Without it the first FB edge would be paired
    # with a REF edge a whole period earlier.
    def reset(self, vctrl=None):
        start = self.params.vhold_v if vctrl is None else float(vctrl)
        self.vctrl = start
        self.vc1 = start
        self.up = False
        self.dn = True
        self.pulse_start = 0.0
        self.cycles_to_fb = float(self.params.n)
        self.time = 0.0
        self.fb_edges = []

    def _trajectory(self, current, hold, t):
        if hold:
            return self.filter.held(self.vctrl, self.vc1, t)
        return self.filter.driven(self.vctrl, self.vc1, current, t)

    def _segment(self, band, current, hold, span, scale):
        """Run up to span seconds or to the next FB edge; returns (time, cycles, edge)."""
        t = np.linspace(0.0, span, GRID)
        v2, _ = self._trajectory(current, hold, t)
        f = scale * self.table.frequency(band, v2)
        steps = 0.5 * (f[1:] + f[:-1]) * np.diff(t)
        cycles = np.concatenate(([0.0], np.cumsum(steps)))
        if cycles[-1] < self.cycles_to_fb:
            elapsed, run, edge = span, cycles[-1], False
        else:
            k = int(np.searchsorted(cycles, self.cycles_to_fb)) - 1
            k = max(k, 0)
            h = t[k + 1] - t[k]
            slope = (f[k + 1] - f[k]) / h
            need = self.cycles_to_fb - cycles[k]
            if abs(slope) * h < 1e-9 * f[k]:
                dt = need / f[k]
            else:
                dt = (-f[k] + math.sqrt(max(f[k] ** 2 + 2 * slope * need, 0.0))) / slope
            elapsed, run, edge = min(t[k] + dt, span), self.cycles_to_fb, True
        self.vctrl, self.vc1 = (float(x) for x in self._trajectory(current, hold, elapsed))
        return elapsed, run, edge

    def advance(self, band, icp_code, hold, ref_present=True, pump_on=True,
                freq_scale=1.0, f_ref_hz=None):
        p = self.params
        period = 1.0 / (f_ref_hz if f_ref_hz else p.f_ref_hz)
        i_up, i_dn = p.icp_up_a[icp_code], p.icp_dn_a[icp_code]
        i_offset = p.icp_a(icp_code) * self.offset_s / period
        start = self.time
        self.fb_edges = []
        widest = [0.0]

        def pulse(width):
            if abs(width) > abs(widest[0]):
                widest[0] = width

        # REF edge
        if hold:
            self.up = self.dn = False
            self.pulse_start = None
        elif ref_present:
            if self.dn:
                pulse(self.pulse_start - start)
                self.up = self.dn = False
                self.pulse_start = None
            elif not self.up:
                self.up = True
                self.pulse_start = start

        # segments between FB edges
        elapsed = 0.0
        total = 0.0
        while elapsed < period:
            current = 0.0
            if pump_on and not hold:
                current = i_up * self.up - i_dn * self.dn - i_offset
            span, cycles, edge = self._segment(band, current, hold, period - elapsed, freq_scale)
            elapsed += span
            total += cycles
            if not edge:
                self.cycles_to_fb -= cycles
                break
            self.cycles_to_fb = float(p.n)
            self.fb_edges.append(start + elapsed)
            if not hold:
                if self.up:
                    pulse(start + elapsed - self.pulse_start)
                    self.up = False
                    self.pulse_start = None
                elif not self.dn:
                    self.dn = True
                    self.pulse_start = start + elapsed

        self.time = start + period

        # phase flag, held under HOLD
        if not hold:
            if self.pulse_start is not None:
                age = self.time - self.pulse_start
                pulse(age if self.up else -age)
            self.error = widest[0]
            self.phok = abs(self.error) < p.phase_flag_s
        return total


# -----------------------------------------------------------------------------
# Phase-step response
# -----------------------------------------------------------------------------

SETTLE_CYCLES = 20


def phase_errors(ref_edges, fb_edges):
    """FB edge nearest each REF edge, less the REF edge (FB late positive)."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    if fb_edges.size == 0:
        raise ModelError("no FB edge to compare")
    index = np.searchsorted(fb_edges, ref_edges)
    left = fb_edges[np.clip(index - 1, 0, fb_edges.size - 1)]
    right = fb_edges[np.clip(index, 0, fb_edges.size - 1)]
    nearest = np.where(np.abs(left - ref_edges) <= np.abs(right - ref_edges), left, right)
    return nearest - ref_edges


def step_response(params, table, band, vctrl_lock, icp_code, step_s, cycles):
    """Phase error on each REF edge from the stretched one on, starting in lock."""
    if cycles < 1:
        raise ModelError("cycles must be one or more")
    target = params.n * params.f_ref_hz
    loop = PhaseLoop(params, table)
    loop.reset(table.lock_voltage(band, target, near=vctrl_lock))
    for _ in range(SETTLE_CYCLES):
        loop.advance(band, icp_code, False)

    period = 1.0 / params.f_ref_hz
    ref, fb = [], []
    loop.advance(band, icp_code, False, f_ref_hz=1.0 / (period + step_s))
    fb += loop.fb_edges
    for _ in range(cycles + 1):
        ref.append(loop.time)
        loop.advance(band, icp_code, False)
        fb += loop.fb_edges
    return phase_errors(ref, fb)[:cycles]


def agreement_pct(model_errors_s, transistor_errors_s, step_s):
    """Largest |model - transistor| over the common cycles, as % of the step."""
    model = np.asarray(model_errors_s, dtype=float).ravel()
    transistor = np.asarray(transistor_errors_s, dtype=float).ravel()
    count = min(model.size, transistor.size)
    if count == 0:
        raise ModelError("no common cycles to compare")
    if not (np.all(np.isfinite(model[:count])) and np.all(np.isfinite(transistor[:count]))):
        raise ModelError("a phase error is not finite")
    if not math.isfinite(step_s) or step_s == 0:
        raise ModelError(f"step must be finite and non-zero, not {step_s}")
    return float(100.0 * np.max(np.abs(model[:count] - transistor[:count])) / abs(step_s))
