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
START_LAG    = 110e-12            # lock run, FB behind REF at the first comparison
NEAR_LAG     = 5e-12              # step run, FB behind by about the static error
PHASE_STEP   = 300e-12            # one reference period stretched by this
LOCK_CYCLES  = 112                # reference edges in the lock run
STEP_CYCLE   = 60                 # step run, first reference edge moved
STEP_CYCLES  = 112                # reference edges in the step run
WINDOW       = 20                 # cycles judged for lock
DRIFT_LIMIT  = 1e-12              # half-window mean change that counts as locked
STEP_DRIFT   = 2e-12              # the same before the step, under 1 % of the step
STEP_BUDGET  = 220000             # accepted steps a whole-pll run may take
EDGE         = 30e-12             # REF source edge, 0 to 100 %
R_SOURCE     = 200.0              # REF source impedance
C_LOAD       = 100e-15            # CLKOUT load
ICP_CODE     = (1, 0)             # ICP0, ICP1: nominal 130 uA
WINDOW_LOW, WINDOW_MID, WINDOW_HIGH = 0.35, 0.575, 0.80
SHORT_TUNE   = (6e-9, 16, 32)     # stop, first and last timed tank cycles
SETTLED_TUNE = (42e-9, 192, 224)  # timed from about 30 ns, the gate bias settled
SETTLED_SPAN = 0.06               # second point of the settled secant, V above
KICK         = 2e-3               # tank start, a short current pulse
KICK_AT      = 0.2e-9
HOLD_RELEASE = 0.1e-9             # detector reset at the operating point
OSCILLATOR_NETS = {"tp", "tn", "d2", "d4", "d8", "fb", "ibvco", "ibbuf"}
CORE_NETS    = {"up", "upb", "dn", "dnb", "ibcp", "ibamp"}
TUNE_NETS    = OSCILLATOR_NETS | {"out", "ibcp", "ibamp"}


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

def tune_deck(vdd, bands, vctrl_points, timing, guesses=None):
    """vco, coil, filter and divchain loaded as in the pll, band fixed.

    VCTRL floats on the loop filter from its preset, as it does in the pll.
    The varactors lift it by tens of millivolts while the tank amplitude
    builds up, and it relaxes into C1 over tens of nanoseconds, but the
    frequency follows the preset on C1, so the preset is what is fitted. The
    100 Mohm path only fixes the operating point. timing is the run's stop
    time and the first and last tank cycles it is timed over.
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
"""
    if guesses:
        deck += ".nodeset\n" + "\n".join(f"+ v({node})={value:.6g}"
                                          for node, value in sorted(guesses.items())) + "\n"
    deck += ".control\nop\nprint all\n"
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
let tunef = {last - first}/(tb - ta)
let tunev = vavg
print tunef tunev
"""
    deck += ".endc\n.end\n"
    return deck, runs


def tune(folder, vdd):
    """Band nearest 6.4 GHz at mid-window, the VCTRL preset that gives
    6.4 GHz once the tank and the varactor gate bias have settled, the
    oscillator's operating point, and the frequency reached at that preset.

    Short runs pick the band and a first preset. The varactor gates take
    about 7 ns to recover from the start-up dip in the tank common mode, and
    a band timed before that runs about 35 MHz fast, so the preset is then
    found again from runs timed after 30 ns, against the VCTRL they settle at.
    """
    # The transient operating point of some bands fails at fast unless it
    # starts from band 0's, so every tuning run gets that as a node guess.
    deck, _ = tune_deck(vdd, [], [], SHORT_TUNE)
    log = run_ngspice(folder, "tune_op", deck)
    start = operating_point(log, OSCILLATOR_NETS)
    guesses = {node: value for node, value in operating_point(log, TUNE_NETS).items()
               if node not in ("vctrl", "xlpf.nc1")}

    # band and first preset from short runs
    deck, runs = tune_deck(vdd, range(8), [WINDOW_MID], SHORT_TUNE, guesses)
    mids = parse_tune(run_ngspice(folder, "tune_bands", deck), len(runs))
    band = int(np.argmin(np.abs(np.array([f for f, _ in mids]) - F_VCO)))
    deck, runs = tune_deck(vdd, [band], [WINDOW_LOW, WINDOW_HIGH], SHORT_TUNE, guesses)
    low, high = parse_tune(run_ngspice(folder, "tune_curve", deck), len(runs))
    presets = [WINDOW_LOW, WINDOW_MID, WINDOW_HIGH]
    curve = [low, mids[band], high]
    fit = np.polyfit(presets, [f for f, _ in curve], 2)
    roots = [r.real for r in np.roots(fit - np.array([0, 0, F_VCO]))
             if abs(r.imag) < 1e-9 and WINDOW_LOW - 0.1 <= r.real <= WINDOW_HIGH + 0.1]
    if not roots:
        raise BenchError(f"band {band} does not reach {F_VCO / 1e9} GHz: {curve}")
    first = min(roots, key=lambda r: abs(r - WINDOW_MID))

    # settled secant across the first preset, then one more step
    pair = {}
    for name, point in (("tune_settled_a", first), ("tune_settled_b", first + SETTLED_SPAN)):
        deck, _ = tune_deck(vdd, [band], [point], SETTLED_TUNE, guesses)
        pair[name] = deck
    logs = run_side_by_side(folder, pair)
    (fa, va), = parse_tune(logs["tune_settled_a"], 1)
    (fb, vb), = parse_tune(logs["tune_settled_b"], 1)
    slope = (fb - fa) / (vb - va)
    if not slope > 0:
        raise BenchError(f"band {band} tunes the wrong way near {first:.3f} V")
    target = va + (F_VCO - fa) / slope
    deck, _ = tune_deck(vdd, [band], [target], SETTLED_TUNE, guesses)
    (reached, vreached), = parse_tune(run_ngspice(folder, "tune_preset", deck), 1)
    refined = vreached + (F_VCO - reached) / slope
    if not WINDOW_LOW - 0.1 <= refined <= WINDOW_HIGH + 0.1:
        raise BenchError(f"refined preset {refined:.3f} V is outside the window")
    return band, refined, [f for f, _ in mids], curve, start, reached


def operating_point(log, nets):
    """Node voltages of an operating point, as pll-level names.

    Nodes inside an instance keep their path; top-level nets are kept only
    where the pll has a net of that name.
    """
    voltages = {}
    for name, value in re.findall(r"^([a-z][a-z0-9_.]*) = ([-+0-9.eE]+)$", log, re.M):
        if "." in name or name in nets:
            voltages[name] = float(value)
    if not voltages:
        raise BenchError("no operating point was printed")
    return voltages


def core_deck(vdd):
    """Detector, pump, filter and static dividers, detector held in reset."""
    icp0, icp1 = (vdd * bit for bit in ICP_CODE)
    return preamble("loop core operating point") + f"""
vdd    vdd  0 {vdd}
ven    en   0 {vdd}
vhold  hold 0 {vdd}
vref   ref  0 0
vfb    fb   0 0
vicp0  icp0 0 {icp0}
vicp1  icp1 0 {icp1}
xbias   en ibcp ibamp ibvco ibbuf vdd 0 bias
xpfd    ref fb hold up upb dn dnb vdd 0 pfd
xcp     up upb dn dnb vctrl icp0 icp1 ibcp ibamp vdd 0 cp
xlpf    vctrl 0 lpf
xvhold  vctrl hold vdd 0 vhold
xdivref ref clk100 vdd 0 div2
xdivfb  fb fbh vdd 0 div2
.control
op
print all
.endc
.end
"""


def parse_tune(log, count):
    pairs = re.findall(r"^tunef\s*=\s*([0-9.eE+-]+)\s*\ntunev\s*=\s*([0-9.eE+-]+)", log, re.M)
    if len(pairs) != count:
        raise BenchError(f"tuning runs gave {len(pairs)} results, expected {count}")
    return [(float(f), float(v)) for f, v in pairs]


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


def pll_deck(vdd, band, preset, start, ref_pwl, stop, data):
    """preset is the pair (VCTRL, C1) of starting voltages."""
    bits = [vdd * ((band >> k) & 1) for k in range(3)]
    icp0, icp1 = (vdd * bit for bit in ICP_CODE)
    deck = preamble("anchorclock closed loop")
    deck += f"""
vdd   vdd   0 {vdd}
vsrc  src   0 pwl({ref_pwl})
rsrc  src   ref {R_SOURCE}
xpll  ref en hold b0 b1 b2 icp0 icp1 sel0 sel1 oe clkout clk100 fbh vdd 0 pll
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
ikick 0 xpll.tp pulse(0 {KICK} {KICK_AT} 10p 10p 20p)
{initial_conditions(start, preset)}
.control
save {' '.join(VECTORS)}
tran {MAX_STEP} {stop} 0 {MAX_STEP}
wrdata {data} {' '.join(VECTORS)}
rusage all
.endc
.end
"""
    return deck


def initial_conditions(start, preset):
    """Block operating points as a first guess, the preset as a condition.

    The whole pll's operating point does not converge from a cold guess, so
    the operating points of the oscillator group and of the detector group
    seed it. HOLD is asserted at the operating point, as in the detector
    group's, and released at once. Only VCTRL and C1 are held to the preset.
    """
    guesses = {node: value for node, value in start.items()
               if node not in ("vctrl", "xlpf.nc1")}
    lines = [f"+ v(xpll.{node})={value:.6g}" for node, value in sorted(guesses.items())]
    vctrl, c1 = preset
    return (".nodeset\n" + "\n".join(lines) +
            f"\n.ic v(xpll.vctrl)={vctrl:.6g} v(xpll.xlpf.nc1)={c1:.6g}")


VECTORS = ["v(ref)", "v(xpll.fb)", "i(vdd)", "v(xpll.vctrl)"]
NAMES   = ["ref", "fb", "ivdd", "vctrl"]


def first_fb_edge(folder, vdd, band, preset, start):
    """First FB rising edge with REF held low, which fixes the start lag."""
    deck = pll_deck(vdd, band, preset, start, "0 0 1e-6 0", 12e-9, "start.data")
    run_ngspice(folder, "start", deck)
    waves = measure.read_wrdata(folder / "start.data", NAMES)
    edges = measure.crossings(waves["t"], waves["fb"], vdd / 2, "rise")
    edges = edges[edges > 1e-9]
    if edges.size == 0:
        raise BenchError("FB never rose in the start run")
    return float(edges[0])


def run_deck(vdd, band, preset, start, first_ref, cycles, step_cycle, step, data):
    stop = first_ref + (cycles - 0.5) * T_REF + step
    pwl = ref_source(vdd, first_ref, cycles, step_cycle, step)
    return pll_deck(vdd, band, preset, start, pwl, stop, data)


def detector_errors(waves, vdd):
    ref = measure.crossings(waves["t"], waves["ref"], vdd / 2, "rise")
    fb = measure.crossings(waves["t"], waves["fb"], vdd / 2, "rise")
    return ref, measure.phase_errors(ref, fb, T_REF)


# -----------------------------------------------------------------------------
# Judgement
# -----------------------------------------------------------------------------

def judge_lock(waves, vdd, cycles):
    """Lock run figures; the three lock figures only once the run has settled."""
    ref, errors = detector_errors(waves, vdd)
    if errors.size != cycles:
        raise BenchError(f"lock run gave {errors.size} reference cycles, expected {cycles}")
    last = errors[-WINDOW:]
    drift = measure.half_drift(last)
    settled = abs(drift) <= DRIFT_LIMIT
    figures = {
        "step_ps": errors[0] * 1e12,
        "lock_drift_ps": drift * 1e12,
        "alternation_ps": abs(measure.alternation(last)) * 1e12,
        "vctrl_end_v": float(waves["vctrl"][-1]),
    }
    if settled:
        figures["lock_error_ps"] = measure.spread(last) * 1e12
        figures["static_error_ps"] = float(last.mean()) * 1e12
        power = measure.mean_power(waves["t"], waves["ivdd"], vdd, ref[-WINDOW], ref[-1])
        figures["power_mw"] = power * 1e3
    return figures, errors, settled


def judge_step(waves, vdd, cycles, step_cycle):
    """Step figures and the errors after the step, less the lock baseline."""
    ref, errors = detector_errors(waves, vdd)
    if errors.size != cycles:
        raise BenchError(f"step run gave {errors.size} reference cycles, expected {cycles}")
    before = errors[step_cycle - WINDOW:step_cycle]
    drift = measure.half_drift(before)
    settled = abs(drift) <= STEP_DRIFT
    response = errors[step_cycle:] - before.mean()
    after = measure.settled_from(response, WINDOW, 5e-12)
    figures = {
        "pre_step_drift_ps": drift * 1e12,
        "pre_step_spread_ps": measure.spread(before) * 1e12,
        "step_response_ps": response[0] * 1e12,
        "vctrl_lock_v": measure.mean_level(waves["t"], waves["vctrl"],
                                           ref[step_cycle - WINDOW], ref[step_cycle]),
    }
    if after is not None:
        figures["step_settle_ns"] = after * T_REF * 1e9
    return figures, errors, response, settled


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


# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--lock-cycles", type=int, default=LOCK_CYCLES)
    parser.add_argument("--step-cycles", type=int, default=STEP_CYCLES)
    parser.add_argument("--step-cycle", type=int, default=STEP_CYCLE)
    args = parser.parse_args()
    if not (WINDOW <= args.step_cycle <= args.step_cycles - WINDOW and args.lock_cycles >= WINDOW):
        raise BenchError("run lengths leave no room for the judged windows")

    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    spiceinit(folder)

    # band, preset and operating points
    band, target, mids, _, start, reached = tune(folder, vdd)

    # model parameters of this band beside the transistor runs
    model_folder = folder / "model"
    model_folder.mkdir(exist_ok=True)
    model_run = Background(model_blocks.measure_blocks, model_folder, vdd, [band])
    model_run.start()

    start.update(operating_point(run_ngspice(folder, "core", core_deck(vdd)), CORE_NETS))
    preset = (target, target)
    print(f"band = {band}")
    print(f"preset_vctrl_v = {target:.4f}")
    print(f"fit_error_mhz = {(reached - F_VCO) / 1e6:.3f}")
    for k, f in enumerate(mids):
        print(f"f_mid_band{k}_ghz = {f / 1e9:.4f}")

    # lock and step runs side by side
    lead = first_fb_edge(folder, vdd, band, preset, start)
    decks = {
        "lock": run_deck(vdd, band, preset, start, lead - START_LAG, args.lock_cycles,
                         args.lock_cycles, 0.0, "lock.data"),
        "step": run_deck(vdd, band, preset, start, lead - NEAR_LAG, args.step_cycles,
                         args.step_cycle, PHASE_STEP, "step.data"),
    }
    logs = run_side_by_side(folder, decks)
    stats = {name: analysis_stats(log) for name, log in logs.items()}

    # A failed model measurement leaves agreement_pct unprinted, so its row
    # fails, while the lock figures still stand on their own runs.
    try:
        params, table = model_run.join()
    except (BenchError, model_loop.ModelError, measure.MeasureError) as error:
        params = table = None
        print(f"note: model block measurement failed ({error}); no agreement_pct")

    # lock run
    waves = measure.read_wrdata(folder / "lock.data", NAMES)
    figures, errors, locked = judge_lock(waves, vdd, args.lock_cycles)
    np.savetxt(folder / "lock_errors.txt", errors * 1e12, fmt="%.3f")
    report(figures)
    if not locked:
        print(f"note: lock run still drifting by {figures['lock_drift_ps']:.2f} ps over its"
              f" last {WINDOW} cycles, so no lock figure is printed")

    # step run
    waves = measure.read_wrdata(folder / "step.data", NAMES)
    figures, errors, response, settled = judge_step(waves, vdd, args.step_cycles,
                                                    args.step_cycle)
    np.savetxt(folder / "step_errors.txt", errors * 1e12, fmt="%.3f")
    report(figures)
    if not settled:
        print(f"note: step run still drifting by {figures['pre_step_drift_ps']:.2f} ps"
              " before the step, so no agreement is printed")

    # model against the step run
    if params is not None:
        icp_code = ICP_CODE[0] + 2 * ICP_CODE[1]
        model_errors = model_loop.step_response(params, table, band, figures["vctrl_lock_v"],
                                                icp_code, PHASE_STEP, response.size)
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
        if steps > STEP_BUDGET:
            print(f"note: the {name} run took more than {STEP_BUDGET} accepted steps")
    print(f"bench_cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError, model_loop.ModelError, KeyError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
