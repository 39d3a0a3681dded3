#!/usr/bin/env python3
# =============================================================================
# loop.py        closed-loop transistor run of the whole pll
# =============================================================================
"""Command bench `loop`, run by signoff once a corner."""

import argparse
import os
import re
import resource
import sys
import threading
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
import measure  # noqa: E402
from model import blocks as model_blocks  # noqa: E402
from model.blocks import BenchError, run_ngspice, run_side_by_side, spiceinit  # noqa: E402
from model import loop as model_loop  # noqa: E402

# -----------------------------------------------------------------------------
# Run plan
# -----------------------------------------------------------------------------

F_REF        = 200e6
N_DIV        = 32
F_VCO        = F_REF * N_DIV
T_REF        = 1 / F_REF
MAX_STEP     = 1 / (F_VCO * 50)   # trap at 50 steps a VCO cycle
START_LAG    = 110e-12            # lock and settling runs, FB behind REF at the first comparison
PHASE_STEP   = 300e-12            # one reference period stretched by this
LOCK_CYCLES  = 76                 # reference edges in the settling run
STEP_CYCLE   = 52                 # whole pll from START_LAG, first reference edge moved
STEP_AFTER   = 32                 # reference edges from the moved one on, past the overshoot
INLOCK_CYCLE = 30                 # whole pll from the settling run's end, first edge moved
WINDOW       = 20                 # cycles judged for lock
BASELINE     = {"whole": 20, "two": 12}   # cycles before the step, baseline and drift gate
EXTRA_LAGS   = np.arange(-20e-12, 201e-12, 10e-12)  # start lags tried ahead of the tank's start-up
OFFSETS      = (-0.03, 0.02)      # C1 and VCTRL start offsets tried, V
DRIFT_LIMIT  = 1e-12              # half-window mean change that counts as locked
STEP_DRIFT   = 2e-12              # the same before the step, under 1 % of the step
CORRECTION   = 5                  # cycles after the step at which the correction is read
STEP_BUDGET  = 220000             # accepted steps a transistor loop run may take
EDGE         = 30e-12             # REF source edge, 0 to 100 %
R_SOURCE     = 200.0              # REF and behavioural FB source impedance
C_LOAD       = 100e-15            # CLKOUT load
ICP_CODE     = (1, 0)             # ICP0, ICP1: nominal 130 uA
WINDOW_LOW, WINDOW_MID, WINDOW_HIGH = 0.35, 0.575, 0.80
HELD_RAW     = "held.raw"
HELD_STOP    = 120e-9             # power-up under HOLD, past the bias and tank settling
HELD_STEP    = 50e-12             # nothing oscillates in the power-up run
HELD_SPAN    = 40e-9              # the last span of the power-up run, written every 10 ns
HELD_DRIFT   = 1e-3               # V, most an analog held net may move over HELD_SPAN
ANALOG_NETS  = {"tp", "tn", "ibcp", "ibamp", "ibvco", "ibbuf"}
TAP_LEVELS   = {"d2": 0, "d4": 1, "d8": 1, "fb": 1}   # first FB edge about 5 ns after the kick
TUNE_TIMING  = (34e-9, 176, 192)  # stop, first and last timed tank cycles, to 30 ns at 6.4 GHz
BANDS        = range(8)           # band 0 tunes highest
FIRST_BANDS  = (2, 3, 4)          # mid-window runs first, nearest 6.4 GHz at tt, slow and fast
SETTLED_SPAN = (-0.045, 0.0, 0.045)  # settled runs, V about the first guess
KVCO_GUESS   = 800e6              # Hz/V, first guess from a band's mid-window frequency
PROFILE_STEP = 16                 # tank cycles between start-up profile points
ROOT_REACH   = 0.02               # a settled root may lie this far outside its points
LOAD_GUESS   = 1.1e-12            # varactor load on C2, start offset and relaxed VCTRL only
KICK         = 2e-3               # tank start, a short current pulse
KICK_AT      = model_blocks.KICK_AT   # as in the tuning runs
HOLD_RELEASE = 0.1e-9             # detector reset at the operating point
OSCILLATOR_NETS = {"tp", "tn", "d2", "d4", "d8", "fb", "ibvco", "ibbuf"}
CORE_NETS    = {"up", "upb", "dn", "dnb", "ibcp", "ibamp"}


# -----------------------------------------------------------------------------
# ngspice
# -----------------------------------------------------------------------------

def preamble(title):
    return model_blocks.preamble(title) + f".include {ROOT / 'spice' / 'pll.spice'}\n"


def analysis_stats(log):
    steps = re.search(r"Accepted timepoints\s*=\s*(\d+)", log)
    seconds = re.search(r"Total analysis time \(seconds\)\s*=\s*([0-9.eE+-]+)", log)
    if not steps or not seconds:
        raise BenchError("ngspice printed no run statistics")
    return int(steps.group(1)), float(seconds.group(1))


# -----------------------------------------------------------------------------
# Band and preset
# -----------------------------------------------------------------------------

def tune_deck(vdd, bands, vctrl_points, timing, held, profile=False):
    """vco, coil, filter and divchain loaded as in the pll, band fixed.

    The run starts from the held state of the power-up run (held, by node),
    VCTRL and C1 at the preset, and they float on the loop filter, as they
    do in the pll. The varactors lift VCTRL by tens of millivolts while the
    tank amplitude builds up, and it drains into C1 over some 50 ns. A run is
    timed at the vco bench's timing point and reports the frequency with the
    mean VCTRL and C1 over the timed cycles. With profile, it also reports
    every PROFILE_STEP-th rising tank crossing. The 100 Mohm path only fixes
    the DC level of VCTRL.
    """
    stop, first, last = timing
    deck = preamble("loop tuning runs")
    deck += f"""
.param band=0 vset={WINDOW_MID}
vdd  vdd 0 {vdd}
ven  en  0 {vdd}
vb0  b0  0 {{ {vdd}*(band - 2*floor(band/2)) }}
vb1  b1  0 {{ {vdd}*(floor(band/2) - 2*floor(band/4)) }}
vb2  b2  0 {{ {vdd}*floor(band/4) }}
vctl ctl 0 {{vset}}
rctl ctl vctrl 100meg
{model_blocks.oscillator_group()}.ic v(vctrl)={{vset}} v(xlpf.nc1)={{vset}}
{held_conditions(held, OSCILLATOR_NETS)}
.control
"""
    runs = [(band, v) for band in bands for v in vctrl_points]
    for band, v in runs:
        deck += f"""alterparam band={band}
alterparam vset={v}
reset
tran {MAX_STEP} {stop} 0 {MAX_STEP}
let vd = v(tp) - v(tn)
meas tran ta when vd=0 rise={first}
meas tran tb when vd=0 rise={last}
meas tran vavg avg v(vctrl) from=$&ta to=$&tb
meas tran cavg avg v(xlpf.nc1) from=$&ta to=$&tb
let tunef = {last - first}/(tb - ta)
let tunev = vavg
let tunec = cavg
print tunef tunev tunec
"""
        if profile:
            for count in range(PROFILE_STEP, last + 1, PROFILE_STEP):
                deck += f"meas tran rise{count} when vd=0 rise={count}\n"
    deck += ".endc\n.end\n"
    return deck, runs


@dataclass
class Tuning:
    band: int
    preset: float          # C1 and VCTRL start that settles at 6.4 GHz
    mids: dict             # frequency at mid-window by band, measured bands only
    settled: list          # (preset, f, mean VCTRL, mean C1) of the settled runs
    held: dict             # held state of the power-up run, pll-level names
    lift: float = 0.0      # relaxed VCTRL less the preset, settled runs' mean
    startup: list = field(default_factory=list)  # (time, tank cycles) from the kick on

    def curve(self):
        """Quadratic f(mean VCTRL) through the settled runs."""
        return np.polyfit([v for _, _, v, _ in self.settled],
                          [f for _, f, _, _ in self.settled], 2)

    def kvco(self):
        """df/dVCTRL at the settled VCTRL that gives 6.4 GHz."""
        fit = self.curve()
        return float(np.polyval(np.polyder(fit), settled_root(fit, self.vctrl_span())))

    def vctrl_span(self):
        values = [v for _, _, v, _ in self.settled]
        return min(values), max(values)

    def advance(self, times):
        """How far the tank's start-up has moved FB edges ahead of a tank
        at its settled frequency, s, at each of times (held at the ends)."""
        t, cycles = np.array(self.startup).T
        f = self.settled[len(self.settled) // 2][1]
        ahead = cycles / f - t
        return np.interp(times, t, ahead - ahead[0])

    def shift(self):
        """VCTRL less the preset once the start-up lift has drained into C1."""
        return self.lift


class MissedRoot(BenchError):
    """Settled runs whose curve does not reach 6.4 GHz near them."""


def settled_root(fit, span):
    """Where the quadratic fit gives F_VCO, within ROOT_REACH of span."""
    low, high = span
    roots = [r.real for r in np.roots(fit - np.array([0, 0, F_VCO]))
             if abs(r.imag) < 1e-9 and low - ROOT_REACH <= r.real <= high + ROOT_REACH]
    if not roots:
        raise MissedRoot(f"settled runs over {low:.3f} to {high:.3f} V do not reach "
                         f"{F_VCO / 1e9} GHz")
    root = min(roots, key=lambda r: abs(r - 0.5 * (low + high)))
    if not np.polyval(np.polyder(fit), root) > 0:
        raise BenchError(f"the band tunes the wrong way near {root:.3f} V")
    return float(root)


def tune(folder, vdd, c1, c2):
    """Band nearest 6.4 GHz at mid-window, the preset on C1 and VCTRL that
    settles at 6.4 GHz, and the held state every run starts from.

    Band runs pick the band and a first guess, and three runs about it, side
    by side, give the tuning curve against the mean VCTRL of the timed
    cycles. Every run is timed at 30 ns, where the oscillator has settled
    and the start-up lift of VCTRL has not yet drained into C1. C1 and the
    VCTRL node share that charge, so each run's relaxed VCTRL is their charge-weighted
    mean, and the preset is the root of the curve less the mean lift.
    """
    held = held_state(folder, vdd)

    # band from mid-window runs, widened until they bracket 6.4 GHz
    mids = mid_runs(folder, vdd, FIRST_BANDS, held)
    while (extra := next_band(mids)) is not None:
        mids.update(mid_runs(folder, vdd, [extra], held))
    band = min(mids, key=lambda k: abs(mids[k] - F_VCO))

    # runs about a first guess from the band's mid-window frequency, and
    # about one from its window ends where the settled runs miss 6.4 GHz
    first = WINDOW_MID + (F_VCO - mids[band]) / KVCO_GUESS
    try:
        settled, startup, root = settled_runs(folder, vdd, band, first, held)
    except MissedRoot as error:
        print(f"note: settled runs about {first:.3f} V gave no preset ({error}), "
              f"so the first guess comes from the window ends")
        first = window_guess(folder, vdd, band, mids[band], held)
        settled, startup, root = settled_runs(folder, vdd, band, first, held)
    lift = relaxed_lift(settled, c1, c2 + LOAD_GUESS)
    tuning = Tuning(band, 0.0, mids, settled, held, lift=lift, startup=startup)
    preset = root - lift
    if not WINDOW_LOW - 0.1 <= preset <= WINDOW_HIGH + 0.1:
        raise BenchError(f"preset {preset:.3f} V is outside the window")
    tuning.preset = preset
    return tuning


def window_guess(folder, vdd, band, mid, held):
    """VCTRL at 6.4 GHz on a quadratic through the band's window ends and
    mid-window frequency (mid), the ends run side by side."""
    ends = {f"tune_end_{k}": tune_deck(vdd, [band], [v], TUNE_TIMING, held)[0]
            for k, v in enumerate((WINDOW_LOW, WINDOW_HIGH))}
    logs = run_side_by_side(folder, ends)
    low, high = (parse_tune(logs[f"tune_end_{k}"], 1)[0][0] for k in range(2))
    fit = np.polyfit([WINDOW_LOW, WINDOW_MID, WINDOW_HIGH], [low, mid, high], 2)
    roots = [r.real for r in np.roots(fit - np.array([0, 0, F_VCO]))
             if abs(r.imag) < 1e-9 and WINDOW_LOW - 0.1 <= r.real <= WINDOW_HIGH + 0.1]
    if not roots:
        raise BenchError(f"band {band} does not reach {F_VCO / 1e9} GHz: {[low, mid, high]}")
    return min(roots, key=lambda r: abs(r - WINDOW_MID))


def settled_runs(folder, vdd, band, first, held):
    """Three runs about first, side by side: the (preset, f, VCTRL, C1)
    points, the start-up profile of the middle one and the curve's root."""
    points = [first + span for span in SETTLED_SPAN]
    decks = {f"tune_settled_{k}": tune_deck(vdd, [band], [point], TUNE_TIMING, held,
                                            profile=k == 1)[0]
             for k, point in enumerate(points)}
    logs = run_side_by_side(folder, decks)
    settled = [(point,) + parse_tune(logs[f"tune_settled_{k}"], 1)[0]
               for k, point in enumerate(points)]
    startup = parse_profile(logs["tune_settled_1"], TUNE_TIMING[2])
    runs = Tuning(band, 0.0, {}, settled, held)
    return settled, startup, settled_root(runs.curve(), runs.vctrl_span())


def mid_runs(folder, vdd, bands, held):
    """Frequency at mid-window of each band, one deck a band, side by side."""
    decks = {f"tune_band_{band}": tune_deck(vdd, [band], [WINDOW_MID], TUNE_TIMING, held)[0]
             for band in bands}
    logs = run_side_by_side(folder, decks)
    return {band: parse_tune(logs[f"tune_band_{band}"], 1)[0][0] for band in bands}


def next_band(mids):
    """Band to run next at mid-window, one past the measured ones on the side
    of 6.4 GHz, or None once mids (frequency by band) bracket it or the
    bands run out."""
    if not mids:
        raise BenchError("no band was measured at mid-window")
    if min(mids.values()) <= F_VCO <= max(mids.values()):
        return None
    band = min(mids) - 1 if max(mids.values()) < F_VCO else max(mids) + 1
    return band if band in BANDS else None


def relaxed_lift(settled, c1, c2):
    """Mean of VCTRL less the preset once C1 (c1) and the VCTRL node (c2)
    have shared their charge, over (preset, f, mean VCTRL, mean C1) runs."""
    if not settled or not (c1 > 0 and c2 > 0):
        raise BenchError(f"relaxed VCTRL needs runs and positive C1 and C2 ({c1}, {c2})")
    return float(np.mean([(c1 * c + c2 * v) / (c1 + c2) - p for p, _, v, c in settled]))


# A DC operating point of the cross-coupled pair at full supply need not
# converge (tt at 1.14 V fails gmin and source stepping, and the transient's
# own operating point stops on a time step too small). The pll is therefore
# powered up as the chip is: VDD, EN and HOLD rise from zero together, with
# REF held low, until the bias and the tank's DC level have settled. A 1 ohm
# bench resistor across the tank keeps it from starting, so the run ends in
# the pair's balanced state and can take long steps. The dynamic dividers,
# clocked by nothing, leak and toggle now and then, so only the analog nets
# must have settled. Every tuning and loop run then starts with the tank,
# divider tap, detector and bias nets held by .ic at their voltages there,
# VCTRL and C1 at the preset, and the tank's kick.
def held_deck(vdd):
    """The whole pll powered up from zero under HOLD, tank held balanced."""
    return preamble("power-up under HOLD") + f"""
{model_blocks.power_up(vdd)}vref  ref   0 0
xpll  ref en hold b0 b1 b2 icp0 icp1 sel0 sel1 oe clkout clk100 fbh phok vdd 0 pll
vhold hold  0 {logic_level(vdd, True)}
vb0   b0    0 0
vb1   b1    0 0
vb2   b2    0 0
vicp0 icp0  0 {logic_level(vdd, ICP_CODE[0])}
vicp1 icp1  0 {logic_level(vdd, ICP_CODE[1])}
vsel0 sel0  0 0
vsel1 sel1  0 0
voe   oe    0 {logic_level(vdd, True)}
cout  clkout 0 {C_LOAD}
cphok phok  0 10f
rbal  xpll.tp xpll.tn 1
.option interp
.control
set filetype=ascii
tran {HELD_SPAN / 4:.4e} {HELD_STOP:.4e} {HELD_STOP - HELD_SPAN:.4e} {HELD_STEP:.4e}
write {HELD_RAW}
.endc
.end
"""


def logic_level(vdd, high):
    """A logic input that rises with the supply, or stays low."""
    return f"pwl(0 0 {model_blocks.SUPPLY_RISE:.4e} {vdd})" if high else "0"


def held_state(folder, vdd):
    """The settled state of the power-up run, the divider taps set to one
    fixed state. The taps' levels at the run's end are wherever the leaking
    dividers stopped, and with FB low there the first FB edge came 1.2 ns
    after the kick, while the start-up lift still moved VCTRL, and the loop
    at tt, 1.14 V still drifted 2 ps before its step."""
    run_ngspice(folder, "held", held_deck(vdd))
    held = settled_state(raw_points(folder / HELD_RAW))
    held.update({tap: vdd * level for tap, level in TAP_LEVELS.items()})
    return held


def settled_state(points):
    """Node voltages inside the pll at the last of points, by pll-level
    name, once no analog net has moved since the first by more than
    HELD_DRIFT."""
    if len(points) < 2:
        raise BenchError("the power-up run wrote fewer than two points")
    first, last = points[0], points[-1]
    held = {name[5:]: value for name, value in last.items() if name.startswith("xpll.")}
    missing = ANALOG_NETS - set(held)
    if missing:
        raise BenchError(f"the power-up run wrote no {sorted(missing)}")
    moving = {name: abs(last[f"xpll.{name}"] - first[f"xpll.{name}"]) for name in ANALOG_NETS}
    worst = max(moving, key=moving.get)
    if moving[worst] > HELD_DRIFT:
        raise BenchError(f"the power-up run has not settled: {worst} moved "
                         f"{moving[worst] * 1e3:.2f} mV over its last {HELD_SPAN * 1e9:.0f} ns")
    return held


def held_conditions(held, nets, prefix=""):
    """.ic lines holding nets at their held voltages. Only nets are held: the
    operating point then finds every block's inner nodes about them, where
    holding inner nodes as well (a capacitor's inner node beside its plate,
    55 mohm apart, or the bias core alone) stopped the run on a time step
    too small at 1.26 V."""
    kept = sorted((name, value) for name, value in held.items() if name in nets)
    if len(kept) != len(nets):
        raise BenchError(f"the held state lacks {sorted(set(nets) - set(held))}")
    return "\n".join(".ic " + " ".join(f"v({prefix}{name})={value:.6g}"
                                        for name, value in kept[k:k + 8])
                      for k in range(0, len(kept), 8))


def raw_points(path):
    """Every point of an ASCII raw file, as node voltages by node name."""
    try:
        lines = Path(path).read_text(errors="replace").splitlines()
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [line.split()[1] for line in lines[start:start + count]]
        values_at = lines.index("Values:") + 1
        body = [line.split() for line in lines[values_at:] if line.strip()]
        points = []
        for k in range(0, len(body), count):
            block = body[k:k + count]
            if len(block) != count or len(block[0]) != 2:
                raise ValueError("a point is cut short")
            points.append([float(block[0][1])] + [float(row[0]) for row in block[1:]])
    except (OSError, StopIteration, ValueError, IndexError) as error:
        raise BenchError(f"{path}: not a readable raw file ({error})")
    if not points or not all(np.all(np.isfinite(point)) for point in points):
        raise BenchError(f"{path}: expected finite points")
    # Device-internal nodes (with a "#") are left out, because ngspice
    # cannot hold them by .ic.
    return [{name[2:-1]: value for name, value in zip(names, point)
             if name.startswith("v(") and name.endswith(")") and "#" not in name}
            for point in points]


def parse_profile(log, last):
    """(time, tank cycles) of the start-up profile points, in order."""
    found = {int(count): float(t) for count, t in
             re.findall(r"^rise(\d+)\s*=\s*([0-9.eE+-]+)", log, re.M)}
    counts = list(range(PROFILE_STEP, last + 1, PROFILE_STEP))
    if sorted(found) != counts:
        raise BenchError(f"start-up profile has {len(found)} points, expected {len(counts)}")
    points = [(found[count], float(count)) for count in counts]
    if any(b[0] <= a[0] for a, b in zip(points, points[1:])):
        raise BenchError("start-up profile times do not increase")
    return points


def parse_tune(log, count):
    """(frequency, mean VCTRL, mean C1) of each tuning run, in order."""
    found = re.findall(r"^tunef\s*=\s*([0-9.eE+-]+)\s*\ntunev\s*=\s*([0-9.eE+-]+)"
                       r"\s*\ntunec\s*=\s*([0-9.eE+-]+)", log, re.M)
    if len(found) != count:
        raise BenchError(f"tuning runs gave {len(found)} results, expected {count}")
    return [tuple(float(value) for value in row) for row in found]


# -----------------------------------------------------------------------------
# Start offset
# -----------------------------------------------------------------------------

def start_state(loop_params, kvco, tuning, lead, lags, end, window, startup=True):
    """Start lag and C1 and VCTRL offset from the preset, from lags, that
    leave the `window` cycles before `end` closest to lock without drift,
    from the phase-domain model. Returns (lag, offset).

    Correcting a start lag charges C1, and the tank's own start-up runs FB
    tens of picoseconds ahead over the first 50 ns. Without an offset the
    charge from both drains away with the filter zero's time constant, so a
    run would need well over 100 cycles to meet its drift gate. The model
    takes the start-up as the measured advance of the tank, period by
    period, from the first FB edge (lead) on, or none for the behavioural
    oscillator. A window's score is twice its worst half-window drift (at
    its end and half a window earlier) plus its largest phase error.
    """
    up, dn, r, c1, c2 = loop_params
    icp = ICP_CODE[0] + 2 * ICP_CODE[1]
    params = model_loop.LoopParams(icp_up_a=list(up), icp_dn_a=list(dn), r_ohm=r, c1_f=c1,
                                   c2_f=c2 + LOAD_GUESS, n=N_DIV, f_ref_hz=F_REF)
    centre = WINDOW_MID
    table = model_loop.BandTable([(0, v, F_VCO + kvco * (v - centre))
                                  for v in np.arange(0.0, 1.3, 0.1)])
    ends = sorted({max(window, end - window // 2), end})

    def score(lag, offset):
        periods = [T_REF - lag] + [T_REF] * end
        edges = lead - T_REF + np.concatenate(([0.0], np.cumsum(periods)))
        ahead = tuning.advance(np.maximum(edges, lead)) if startup else np.zeros(edges.size)
        scales = 1 + np.diff(ahead) / np.array(periods)
        phase = model_loop.PhaseLoop(params, table)
        phase.reset(centre + offset)
        phase.advance(0, icp, False, f_ref_hz=1 / periods[0], freq_scale=scales[0])
        ref, fb = [], list(phase.fb_edges)
        for k in range(end + 1):
            ref.append(phase.time)
            phase.advance(0, icp, False, freq_scale=scales[min(k + 1, end)])
            fb += phase.fb_edges
        errors = model_loop.phase_errors(ref, fb)[:end]
        drift = max(abs(measure.half_drift(errors[stop - window:stop])) for stop in ends)
        return 2 * drift + np.abs(errors[end - window:end]).max()

    best = None
    for lag in lags:
        for offset in np.arange(OFFSETS[0], OFFSETS[1] + 0.0001, 0.001):
            value = score(lag, offset)
            if best is None or value < best[0]:
                best = (value, float(lag), float(offset))
    _, lag, coarse = best
    for offset in np.arange(coarse - 0.00075, coarse + 0.0008, 0.00025):
        value = score(lag, offset)
        if value < best[0]:
            best = (value, lag, float(offset))
    return best[1], best[2]


# -----------------------------------------------------------------------------
# Whole pll
# -----------------------------------------------------------------------------

def ref_source(vdd, first_edge, cycles, step_cycle, step):
    """PWL of REF: rising edges at first_edge + k T, later ones moved by step."""
    points = [(0.0, 0.0)]
    for k in range(cycles):
        rise = first_edge + k * T_REF + (step if k >= step_cycle else 0.0)
        for t, v in ((rise - EDGE / 2, 0.0), (rise + EDGE / 2, vdd),
                     (rise + T_REF / 2 - EDGE / 2, vdd), (rise + T_REF / 2 + EDGE / 2, 0.0)):
            points.append((t, v))
    return " ".join(f"{t:.6e} {v:.4g}" for t, v in points)


def transient(vectors, stop, data):
    return f""".control
save {' '.join(vectors)}
tran {MAX_STEP} {stop:.6e} 0 {MAX_STEP}
wrdata {data} {' '.join(vectors)}
rusage all
.endc
.end
"""


def pll_deck(vdd, band, preset, held, ref_pwl, stop, data, vectors):
    """preset is the pair (VCTRL, C1) of starting voltages."""
    bits = [vdd * ((band >> k) & 1) for k in range(3)]
    icp0, icp1 = (vdd * bit for bit in ICP_CODE)
    deck = preamble("anchorclock closed loop")
    deck += f"""
vdd   vdd   0 {vdd}
vsrc  src   0 pwl({ref_pwl})
rsrc  src   ref {R_SOURCE}
xpll  ref en hold b0 b1 b2 icp0 icp1 sel0 sel1 oe clkout clk100 fbh phok vdd 0 pll
ven   en    0 {vdd}
vhold hold  0 pwl(0 {vdd} {HOLD_RELEASE:.4e} {vdd} {HOLD_RELEASE + EDGE:.4e} 0)
vb0   b0    0 {bits[0]}
vb1   b1    0 {bits[1]}
vb2   b2    0 {bits[2]}
vicp0 icp0  0 {icp0}
vicp1 icp1  0 {icp1}
vsel0 sel0  0 0
vsel1 sel1  0 0
voe   oe    0 {vdd}
cout  clkout 0 {C_LOAD}
cphok phok  0 10f
ikick 0 xpll.tp pulse(0 {KICK} {KICK_AT} 10p 10p 20p)
{initial_conditions(held, preset)}
"""
    return deck + transient(vectors, stop, data)


def initial_conditions(held, preset):
    """The tank, tap, detector and bias nets of the held state held by .ic,
    and the preset on VCTRL and C1. HOLD is asserted at the operating point,
    as in the power-up run, and released at once."""
    vctrl, c1 = preset
    return (held_conditions(held, OSCILLATOR_NETS | CORE_NETS, prefix="xpll.")
            + f"\n.ic v(xpll.vctrl)={vctrl:.6g} v(xpll.xlpf.nc1)={c1:.6g}")


PLL_VECTORS  = ["v(ref)", "v(xpll.fb)", "i(vdd)", "v(xpll.vctrl)", "v(xpll.xlpf.nc1)"]
TANK_VECTORS = PLL_VECTORS + ["v(xpll.tp)", "v(xpll.tn)", "v(phok)"]
LOOP_NAMES   = ["ref", "fb", "ivdd", "vctrl", "c1"]
TANK_NAMES   = LOOP_NAMES + ["tp", "tn", "phok"]


def budget_stop(stop):
    """A transistor loop run's stop time, held to the step budget at 50 steps a VCO cycle."""
    if stop * F_VCO * 50 > STEP_BUDGET:
        raise BenchError(f"a {stop * 1e9:.1f} ns run exceeds {STEP_BUDGET} steps at 50 a VCO cycle")
    return stop


def start_run(folder, name, vdd, band, preset, held):
    """First FB rising edge with REF held low, and the run's waves."""
    deck = pll_deck(vdd, band, preset, held, "0 0 1e-6 0", 12e-9, f"{name}.data", TANK_VECTORS)
    run_ngspice(folder, name, deck)
    waves = measure.read_wrdata(folder / f"{name}.data", TANK_NAMES)
    return first_rise(waves, vdd, name), waves


def first_rise(waves, vdd, name):
    edges = measure.crossings(waves["t"], waves["fb"], vdd / 2, "rise")
    edges = edges[edges > 1e-9]
    if edges.size == 0:
        raise BenchError(f"FB never rose in the {name} run")
    return float(edges[0])


def run_deck(vdd, band, preset, held, first_ref, cycles, step_cycle, step, data, vectors):
    stop = budget_stop(first_ref + (cycles - 0.5) * T_REF + step)
    pwl = ref_source(vdd, first_ref, cycles, step_cycle, step)
    return pll_deck(vdd, band, preset, held, pwl, stop, data, vectors)


def detector_errors(waves, vdd):
    ref = measure.crossings(waves["t"], waves["ref"], vdd / 2, "rise")
    fb = measure.crossings(waves["t"], waves["fb"], vdd / 2, "rise")
    return ref, measure.phase_errors(ref, fb, T_REF)


# -----------------------------------------------------------------------------
# Settling run: behavioural oscillator and dividers
# -----------------------------------------------------------------------------

def fb_edge(waves, vdd):
    """10 to 90 % rise time of the last FB edge, and its delay after the
    tank's last rising zero crossing before it (within one tank cycle)."""
    t, fb = waves["t"], waves["fb"]
    low = measure.crossings(t, fb, 0.1 * vdd, "rise")
    high = measure.crossings(t, fb, 0.9 * vdd, "rise")
    mid = measure.crossings(t, fb, 0.5 * vdd, "rise")
    if high.size == 0 or low.size == 0:
        raise BenchError("FB made no full rising edge")
    top = high[-1]
    before = low[low < top]
    middle = mid[(mid < top)]
    if before.size == 0 or middle.size == 0 or middle[-1] < before[-1]:
        raise BenchError("FB's last rising edge is not whole")
    rise = top - before[-1]
    tank = measure.crossings(t, waves["tp"] - waves["tn"], 0.0, "rise")
    tank = tank[tank <= middle[-1]]
    if tank.size < 2:
        raise BenchError("no tank cycle before FB's last edge")
    return float(rise), float(middle[-1] - tank[-1])


def settling_deck(vdd, curve, span, load, edge, preset, phase, ref_pwl, stop, data, held):
    """Detector, pump, filter, hold, bias and the REF and FB div2 on
    transistors. The oscillator and its dividers are a phase integrator at
    f(VCTRL)/32 whose FB edge has the measured rise time and delay and
    drives the detector's FB through R_SOURCE. VCTRL carries the measured
    varactor load beside the filter's own C2."""
    icp0, icp1 = (vdd * bit for bit in ICP_CODE)
    a2, a1, a0 = curve
    low, high = span[0] - 0.05, span[1] + 0.05
    rise, delay = edge
    sharpness = 2.197 / (2 * np.pi * F_REF * rise)   # tanh argument over 10 to 90 %
    x = f"min(max(v(vctrl), {low:.4f}), {high:.4f})"
    rate = f"(({a2:.8e})*{x}*{x} + ({a1:.8e})*{x} + ({a0:.8e}))/{N_DIV}"
    vctrl, c1 = preset
    deck = preamble("anchorclock settling run, behavioural oscillator and dividers")
    deck += f"""
vdd    vdd  0 {vdd}
ven    en   0 {vdd}
vhold  hold 0 pwl(0 {vdd} {HOLD_RELEASE:.4e} {vdd} {HOLD_RELEASE + EDGE:.4e} 0)
vicp0  icp0 0 {icp0}
vicp1  icp1 0 {icp1}
vsrc   src  0 pwl({ref_pwl})
rsrc   src  ref {R_SOURCE}
xbias   en ibcp ibamp ibvco ibbuf vdd 0 bias
xpfd    ref fb hold up upb dn dnb vdd 0 pfd
xcp     up upb dn dnb vctrl icp0 icp1 ibcp ibamp vdd 0 cp
xlpf    vctrl 0 lpf
xvhold  vctrl hold vdd 0 vhold
xdivref ref clk100 vdd 0 div2
xdivfb  fb fbh vdd 0 div2
cwvctrl vctrl 0 8f
cwup    up    0 2f
cwupb   upb   0 2f
cwdn    dn    0 2f
cwdnb   dnb   0 2f
cwfb    fb    0 6f
cwibcp  ibcp  0 4f
cwibamp ibamp 0 4f
cvar    vctrl 0 {load:.6e}
bfreq   0 phase i = {rate}
cphase  phase 0 1
rphase  phase 0 1e15
bfb     fbs 0 v = {vdd / 2} * (1 + tanh({sharpness:.5g} * sin(6.283185307 * (v(phase) - {delay:.6e} * {rate}))))
rfb     fbs fb {R_SOURCE}
"""
    deck += held_conditions(held, CORE_NETS) + "\n"
    deck += f".ic v(vctrl)={vctrl:.6g} v(xlpf.nc1)={c1:.6g} v(phase)={phase:.6g}\n"
    return deck + transient(SETTLING_VECTORS, stop, data)


SETTLING_VECTORS = ["v(ref)", "v(fb)", "i(vdd)", "v(vctrl)", "v(xlpf.nc1)"]


# -----------------------------------------------------------------------------
# Judgement
# -----------------------------------------------------------------------------

def judge_lock(waves, vdd, cycles, power=True, upto=None):
    """Lock run figures over the WINDOW cycles before upto (default the
    end); the lock figures only once the run has settled there."""
    ref, errors = detector_errors(waves, vdd)
    if errors.size != cycles:
        raise BenchError(f"lock run gave {errors.size} reference cycles, expected {cycles}")
    upto = cycles if upto is None else upto
    if not WINDOW <= upto <= cycles:
        raise BenchError(f"no {WINDOW}-cycle lock window before cycle {upto}")
    last = errors[upto - WINDOW:upto]
    drift = measure.half_drift(last)
    settled = abs(drift) <= DRIFT_LIMIT
    figures = {
        "step_ps": errors[0] * 1e12,
        "lock_drift_ps": drift * 1e12,
        "alternation_ps": abs(measure.alternation(last)) * 1e12,
    }
    if settled:
        figures["lock_error_ps"] = measure.spread(last) * 1e12
        figures["static_error_ps"] = float(last.mean()) * 1e12
        if power:
            watts = measure.mean_power(waves["t"], waves["ivdd"], vdd, ref[upto - WINDOW],
                                       ref[upto - 1])
            figures["power_mw"] = watts * 1e3
    return figures, errors, settled


def judge_step(waves, vdd, cycles, step_cycle, baseline):
    """Step figures and the errors after the step, less the lock baseline
    of the `baseline` cycles before it."""
    ref, errors = detector_errors(waves, vdd)
    if errors.size != cycles:
        raise BenchError(f"step run gave {errors.size} reference cycles, expected {cycles}")
    if not 2 <= baseline <= step_cycle or cycles - step_cycle <= CORRECTION:
        raise BenchError("the step run leaves no room for its baseline and correction")
    before = errors[step_cycle - baseline:step_cycle]
    drift = measure.half_drift(before)
    settled = abs(drift) <= STEP_DRIFT
    response = errors[step_cycle:] - before.mean()
    after = measure.settled_from(response, WINDOW, 5e-12)
    figures = {
        "pre_step_drift_ps": drift * 1e12,
        "pre_step_spread_ps": measure.spread(before) * 1e12,
        "step_response_ps": response[0] * 1e12,
        "vctrl_lock_v": measure.mean_level(waves["t"], waves["vctrl"],
                                           ref[step_cycle - baseline], ref[step_cycle]),
    }
    if settled:
        figures["correction_pct"] = 100 * (response[0] - response[CORRECTION]) / response[0]
    if after is not None:
        figures["step_settle_ns"] = after * T_REF * 1e9
    return figures, errors, response, settled


def phase_flag(waves, vdd, upto, cycles):
    """1 when PHOK stays above 90 % of VDD from the reference edge `cycles`
    before edge `upto` to edge `upto`, else 0."""
    ref = measure.crossings(waves["t"], waves["ref"], vdd / 2, "rise")
    if not 0 < cycles <= upto < ref.size:
        raise BenchError(f"no {cycles} reference cycles before edge {upto} for PHOK")
    keep = (waves["t"] >= ref[upto - cycles]) & (waves["t"] <= ref[upto])
    return int(waves["phok"][keep].min() > 0.9 * vdd)


def fb_count(waves, vdd, start):
    """Tank cycles in every FB period from start on, or the reason there is no single count."""
    keep = waves["t"] >= start
    t = waves["t"][keep]
    try:
        counts = model_blocks.divide_counts(t - start + 2e-9, (waves["tp"] - waves["tn"])[keep],
                                            waves["fb"][keep], vdd)
    except BenchError as error:
        return None, str(error)
    if len(set(counts)) != 1:
        return None, f"FB periods hold {sorted(set(counts))} tank cycles"
    return counts[0], f"{len(counts)} FB periods"


class Background(threading.Thread):
    """A call on its own thread; join() hands back its result or raises."""

    def __init__(self, call, *args):
        super().__init__(daemon=True)
        self.call, self.args = call, args
        self.result, self.error = None, None

    def run(self):
        try:
            self.result = self.call(*self.args)
        except Exception as error:  # raised again on the main thread
            self.error = error

    def join(self, timeout=None):
        super().join(timeout)
        if self.error is not None:
            raise BenchError(f"block measurement for the model failed: {self.error}")
        return self.result


def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")


def report_start(name, lag, offset):
    """A start found at the end of its search range is used but not printed."""
    for label, value, scale, low, high, step in (
            ("offset_mv", offset, 1e3, *OFFSETS, 0.001),
            ("extra_lag_ps", lag, 1e12, EXTRA_LAGS[0], EXTRA_LAGS[-1], 1e-12)):
        if value is None:
            continue
        if low + step <= value <= high - step:
            print(f"{name}_{label} = {value * scale:.2f}")
        else:
            print(f"note: the {name} run's start {label} sits at its search bound")


def save_errors(folder, name, errors):
    np.savetxt(folder / f"{name}_errors.txt", errors * 1e12, fmt="%.3f")


# -----------------------------------------------------------------------------
# Runs of each mode
# -----------------------------------------------------------------------------

def whole_runs(folder, vdd, tuning, loop_params, kvco):
    """One whole-pll run: lock from START_LAG, then the step in lock."""
    preset = (tuning.preset, tuning.preset)
    lead, _ = start_run(folder, "start", vdd, tuning.band, preset, tuning.held)
    _, offset = start_state(loop_params, kvco, tuning, lead, [START_LAG], STEP_CYCLE, WINDOW)
    report_start("lock", None, offset)
    cycles = STEP_CYCLE + STEP_AFTER
    deck = run_deck(vdd, tuning.band, (tuning.preset + offset,) * 2, tuning.held,
                    lead - START_LAG, cycles, STEP_CYCLE, PHASE_STEP, "lock.data", TANK_VECTORS)
    stats = {"pll": analysis_stats(run_ngspice(folder, "lock", deck))}

    waves = measure.read_wrdata(folder / "lock.data", TANK_NAMES)
    figures, errors, locked = judge_lock(waves, vdd, cycles, upto=STEP_CYCLE)
    save_errors(folder, "lock", errors)
    report(figures)
    print("note: step_ps, lock_error_ps, static_error_ps and power_mw are from the whole pll's"
          f" run (transistors), over its {WINDOW} cycles before the step")
    if not locked:
        print(f"note: the run still drifts by {figures['lock_drift_ps']:.2f} ps over the"
              f" {WINDOW} cycles before the step, so no lock figure is printed")
    return stats, "lock", STEP_CYCLE, cycles, BASELINE["whole"]


def two_runs(folder, vdd, tuning, loop_params, kvco, model_run):
    """Settling run on the behavioural oscillator, then the whole pll
    started from its end in lock. The settling run waits for the model's
    block measurement, which holds the VCTRL load."""
    preset = (tuning.preset, tuning.preset)
    lead, waves = start_run(folder, "start", vdd, tuning.band, preset, tuning.held)
    edge = fb_edge(waves, vdd)
    blocks = model_run.join()
    load = float(np.interp(tuning.preset, *zip(*blocks.load_f)))
    curve, span = tuning.curve(), tuning.vctrl_span()
    _, offset = start_state(loop_params, kvco, tuning, lead, [START_LAG], LOCK_CYCLES, WINDOW,
                            startup=False)
    settle_at = tuning.preset + tuning.shift() + offset
    print(f"fb_rise_ps = {edge[0] * 1e12:.2f}")
    print(f"fb_delay_ps = {edge[1] * 1e12:.2f}")
    print(f"vctrl_load_pf = {load * 1e12:.4f}")
    report_start("settling", None, offset)

    # settling run, its start edge first
    phase = 0.7
    deck = settling_deck(vdd, curve, span, load, edge, (settle_at, settle_at), phase,
                         "0 0 1e-6 0", 4e-9, "settling_start.data", tuning.held)
    run_ngspice(folder, "settling_start", deck)
    first = first_rise(measure.read_wrdata(folder / "settling_start.data", LOOP_NAMES),
                       vdd, "settling start")
    stop = first - START_LAG + (LOCK_CYCLES - 0.5) * T_REF
    pwl = ref_source(vdd, first - START_LAG, LOCK_CYCLES, LOCK_CYCLES, 0.0)
    deck = settling_deck(vdd, curve, span, load, edge, (settle_at, settle_at), phase,
                         pwl, stop, "settling.data", tuning.held)
    log = run_ngspice(folder, "settling", deck)
    stats = {"settling": analysis_stats(log)}

    waves = measure.read_wrdata(folder / "settling.data", LOOP_NAMES)
    figures, errors, locked = judge_lock(waves, vdd, LOCK_CYCLES, power=False)
    save_errors(folder, "settling", errors)
    report(figures)
    print("note: step_ps, lock_error_ps and static_error_ps are from the settling run"
          " (behavioural oscillator and dividers, every other block on transistors)")
    if not locked:
        print(f"note: settling run still drifting by {figures['lock_drift_ps']:.2f} ps over its"
              f" last {WINDOW} cycles, so no lock figure and no transistor run")
        return stats, None, None, None, None, blocks

    # Whole pll from the settling run's end: C1 less the tuning runs' VCTRL
    # shift, FB behind REF by its static error. The tank's start-up then runs
    # FB tens of picoseconds ahead, so the model adds a start lag and a C1
    # offset that leave the baseline before the step in lock.
    static = figures["static_error_ps"] * 1e-12
    extra, offset = start_state(loop_params, kvco, tuning, lead, EXTRA_LAGS, INLOCK_CYCLE,
                                BASELINE["two"])
    c1 = float(waves["c1"][-1]) - tuning.shift()
    print(f"inlock_c1_v = {c1:.5f}")
    report_start("inlock", extra, offset)
    cycles = INLOCK_CYCLE + STEP_AFTER
    deck = run_deck(vdd, tuning.band, (c1 + offset,) * 2, tuning.held, lead - static - extra,
                    cycles, INLOCK_CYCLE, PHASE_STEP, "inlock.data", TANK_VECTORS)
    stats["pll"] = analysis_stats(run_ngspice(folder, "inlock", deck))
    return stats, "inlock", INLOCK_CYCLE, cycles, BASELINE["two"], blocks


# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--mode", choices=("auto", "whole"), default="whole",
                        help="auto: the settling and in-lock runs at slow and fast")
    args = parser.parse_args()

    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    mode = "whole" if args.mode == "whole" or corner == "tt" else "two"
    spiceinit(folder)
    print(f"note: {mode} mode at {corner}")

    # band, preset and operating points
    r, c1, c2 = model_blocks.filter_values(folder, vdd)
    tuning = tune(folder, vdd, c1, c2)
    model_folder = folder / "model"
    model_folder.mkdir(exist_ok=True)
    model_run = Background(model_blocks.measure_all, model_folder, vdd, [tuning.band])
    model_run.start()
    kvco = tuning.kvco()
    print(f"band = {tuning.band}")
    print(f"preset_vctrl_v = {tuning.preset:.5f}")
    print(f"kvco_mhz_v = {kvco / 1e6:.1f}")
    for k, f in sorted(tuning.mids.items()):
        print(f"f_mid_band{k}_ghz = {f / 1e9:.4f}")

    # pump and filter for the start offsets
    up, dn = model_blocks.pump_currents(folder, vdd)
    loop_params = tuple([float(np.interp(tuning.preset, model_blocks.PUMP_POINTS, side[k]))
                         for k in range(4)] for side in (up, dn)) + (r, c1, c2)

    # lock and step runs
    blocks = None
    if mode == "whole":
        stats, run, step_cycle, step_cycles, baseline = whole_runs(folder, vdd, tuning,
                                                                   loop_params, kvco)
    else:
        stats, run, step_cycle, step_cycles, baseline, blocks = two_runs(
            folder, vdd, tuning, loop_params, kvco, model_run)

    # A failed model measurement leaves agreement_pct unprinted, so its row
    # fails, while the lock figures still stand on their own runs.
    if blocks is None:
        try:
            blocks = model_run.join()
        except (BenchError, model_loop.ModelError, measure.MeasureError) as error:
            print(f"note: model block measurement failed ({error}); no agreement_pct")

    # step in lock
    if step_cycle is not None:
        waves = measure.read_wrdata(folder / f"{run}.data", TANK_NAMES)
        figures, errors, response, settled = judge_step(waves, vdd, step_cycles, step_cycle,
                                                        baseline)
        if run != "lock":
            save_errors(folder, run, errors)
        report(figures)
        if settled:
            print(f"phok_locked = {phase_flag(waves, vdd, step_cycle, baseline)}")
        ref = measure.crossings(waves["t"], waves["ref"], vdd / 2, "rise")
        count, why = fb_count(waves, vdd, ref[0])
        if count is None:
            print(f"note: no fb_count, {why}")
        else:
            print(f"fb_count = {count}")
        print("note: fb_count, correction_pct and agreement_pct are from the whole pll's run"
              " (transistors" + (")" if mode == "whole" else
                                 ", started from the settling run's end)"))
        if not settled:
            print(f"note: the run still drifts by {figures['pre_step_drift_ps']:.2f} ps"
                  " before the step, so no correction or agreement is printed")

        # model against the step run
        if blocks is not None:
            icp_code = ICP_CODE[0] + 2 * ICP_CODE[1]
            model_errors = model_loop.step_response(blocks.params, blocks.table, tuning.band,
                                                    figures["vctrl_lock_v"], icp_code,
                                                    PHASE_STEP, response.size)
            np.savetxt(folder / "step_compare.txt",
                       np.column_stack((response, model_errors)) * 1e12, fmt="%.3f",
                       header="transistor_ps model_ps, from the stretched REF edge on")
            if settled:
                agreement = model_loop.agreement_pct(model_errors, response, PHASE_STEP)
                print(f"agreement_pct = {agreement:.4f}")

    # run cost
    for name, (steps, seconds) in stats.items():
        print(f"{name}_accepted_steps = {steps}")
        print(f"{name}_analysis_cpu_s = {seconds:.1f}")
    print(f"bench_cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError, model_loop.ModelError, KeyError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
