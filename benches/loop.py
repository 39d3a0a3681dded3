#!/usr/bin/env python3
# =============================================================================
# loop.py        closed-loop transistor run of the whole pll
# =============================================================================
"""Command bench `loop`, run by signoff once a corner.

The band and the preset VCTRL come from short oscillator runs at the loop's
own time step and loads. The whole pll then starts with FB lagging REF,
settles, takes a 300 ps stretch of one reference period, and runs on until
the step has settled. Figures go to stdout as `name = number`.
"""

import argparse
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]

# -----------------------------------------------------------------------------
# Run plan
# -----------------------------------------------------------------------------

F_REF      = 200e6
N_DIV      = 32
F_VCO      = F_REF * N_DIV
T_REF      = 1 / F_REF
MAX_STEP   = 1 / (F_VCO * 50)     # trap at 50 steps a VCO cycle
START_LAG  = 120e-12              # FB behind REF at the first comparison
PHASE_STEP = 300e-12              # one reference period stretched by this
STEP_CYCLE = 80                   # reference edge that is moved
END_CYCLE  = 220                  # reference edges in the whole run
WINDOW     = 20                   # cycles judged for lock
LOCK_SPAN  = 5e-12                # spread that counts as settled
EDGE       = 30e-12               # REF source edge, 0 to 100 %
R_SOURCE   = 200.0                # REF source impedance
C_LOAD     = 100e-15              # CLKOUT load
ICP_CODE   = (1, 0)               # ICP0, ICP1: nominal 75 uA
WINDOW_LOW, WINDOW_MID, WINDOW_HIGH = 0.35, 0.575, 0.80


class BenchError(RuntimeError):
    pass


# -----------------------------------------------------------------------------
# ngspice
# -----------------------------------------------------------------------------

def spiceinit(folder):
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    for model in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"):
        path = kit / model
        if not path.is_file():
            raise BenchError(f"kit model {path} is missing")
        lines.append(f"osdi {path}")
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def run_ngspice(folder, name, deck):
    path = folder / f"{name}.spice"
    path.write_text(deck)
    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder,
                                stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0 or re.search(r"^\s*Error|simulation interrupted|Timestep too small",
                                           text, re.M | re.I):
        raise BenchError(f"ngspice failed in {log}")
    return text


def preamble(title):
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise BenchError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    return (f"{title}\n.include {header}\n.include {netlist}\n"
            f".include {ROOT / 'spice' / 'pll.spice'}\n.option method=trap\n")


def analysis_stats(log):
    steps = re.search(r"Accepted timepoints\s*=\s*(\d+)", log)
    seconds = re.search(r"Total analysis time \(seconds\)\s*=\s*([0-9.eE+-]+)", log)
    if not steps or not seconds:
        raise BenchError("ngspice printed no run statistics")
    return int(steps.group(1)), float(seconds.group(1))


# -----------------------------------------------------------------------------
# Band and preset
# -----------------------------------------------------------------------------

def tune_deck(vdd, bands, vctrl_points, stop):
    """vco, coil and divchain loaded as in the pll, at fixed band and VCTRL."""
    deck = preamble("loop tuning runs")
    deck += f"""
.param band=0 vset={WINDOW_MID}
vdd  vdd 0 {vdd}
ven  en  0 {vdd}
vb0  b0  0 {{ {vdd}*(band - 2*floor(band/2)) }}
vb1  b1  0 {{ {vdd}*(floor(band/2) - 2*floor(band/4)) }}
vb2  b2  0 {{ {vdd}*floor(band/4) }}
vctl ctl 0 {{vset}}
rctl ctl vctrl 1k
xbias en ibcp ibamp ibvco ibbuf vdd 0 bias
xvco  tp tn vctrl b0 b1 b2 ibvco vdd 0 vco
xcoil tp tn 0 coil
xdiv  tp tn d2 d4 d8 vdd 0 divchain
xdiv4 d8 fb vdd 0 div4
xmux  d2 d4 d8 0 0 {vdd} out vdd 0 outmux
cout  out 0 {C_LOAD}
cwvctrl vctrl 0 8f
cwtp tp 0 6f
cwtn tn 0 6f
cwd2 d2 0 4f
cwd4 d4 0 4f
cwd8 d8 0 6f
cwfb fb 0 6f
rload ibcp 0 1k
rloadb ibamp 0 1k
.ic v(tp)={vdd / 2 + 0.1} v(tn)={vdd / 2 - 0.1} v(vctrl)={{vset}}
.control
"""
    runs = [(band, v) for band in bands for v in vctrl_points]
    for band, v in runs:
        deck += f"""alterparam band={band}
alterparam vset={v}
reset
tran {MAX_STEP} {stop} 0 {MAX_STEP}
meas tran tcyc trig v(d2) val={vdd / 2} rise=4 targ v(d2) val={vdd / 2} rise=12
print {band} {v} 16/tcyc
"""
    deck += ".endc\n.end\n"
    return deck, runs


def tune(folder, vdd):
    """Band nearest 6.4 GHz at mid-window and the VCTRL that gives 6.4 GHz."""
    stop = 6e-9
    deck, runs = tune_deck(vdd, range(8), [WINDOW_MID], stop)
    mids = parse_tune(run_ngspice(folder, "tune_bands", deck), len(runs))
    band = int(np.argmin(np.abs(np.array(mids) - F_VCO)))
    points = [WINDOW_LOW, WINDOW_MID, WINDOW_HIGH]
    deck, runs = tune_deck(vdd, [band], [WINDOW_LOW, WINDOW_HIGH], stop)
    ends = parse_tune(run_ngspice(folder, "tune_curve", deck), len(runs))
    curve = [ends[0], mids[band], ends[1]]
    fit = np.polyfit(points, curve, 2)
    roots = [r.real for r in np.roots(fit - np.array([0, 0, F_VCO]))
             if abs(r.imag) < 1e-9 and WINDOW_LOW - 0.1 <= r.real <= WINDOW_HIGH + 0.1]
    if not roots:
        raise BenchError(f"band {band} does not reach {F_VCO / 1e9} GHz: {curve}")
    preset = min(roots, key=lambda r: abs(r - WINDOW_MID))
    return band, preset, mids, curve


def parse_tune(log, count):
    values = re.findall(r"16/tcyc\s*=\s*([0-9.eE+-]+)", log)
    if len(values) != count:
        raise BenchError(f"tuning runs gave {len(values)} frequencies, expected {count}")
    return [float(v) for v in values]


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


def pll_deck(vdd, band, preset, ref_pwl, stop, vectors):
    bits = [vdd * ((band >> k) & 1) for k in range(3)]
    icp0, icp1 = (vdd * bit for bit in ICP_CODE)
    deck = preamble("anchorclock closed loop")
    deck += f"""
vdd   vdd   0 {vdd}
vsrc  src   0 pwl({ref_pwl})
rsrc  src   ref {R_SOURCE}
xpll  ref en hold b0 b1 b2 icp0 icp1 sel0 sel1 oe clkout clk100 fbh vdd 0 pll
ven   en    0 {vdd}
vhold hold  0 0
vb0   b0    0 {bits[0]}
vb1   b1    0 {bits[1]}
vb2   b2    0 {bits[2]}
vicp0 icp0  0 {icp0}
vicp1 icp1  0 {icp1}
vsel0 sel0  0 0
vsel1 sel1  0 0
voe   oe    0 {vdd}
cout  clkout 0 {C_LOAD}
.ic v(xpll.vctrl)={preset:.5f} v(xpll.xlpf.nc1)={preset:.5f}
+ v(xpll.tp)={vdd / 2 + 0.1} v(xpll.tn)={vdd / 2 - 0.1}
.control
save {' '.join(vectors)}
tran {MAX_STEP} {stop} 0 {MAX_STEP}
wrdata loop.data {' '.join(vectors)}
rusage all
.endc
.end
"""
    return deck


VECTORS = ["v(ref)", "v(xpll.fb)", "i(vdd)", "v(xpll.vctrl)"]
NAMES   = ["ref", "fb", "ivdd", "vctrl"]


def first_fb_edge(folder, vdd, band, preset):
    """First FB rising edge with REF held low, which fixes the start lag."""
    deck = pll_deck(vdd, band, preset, "0 0 1e-6 0", 12e-9, VECTORS)
    run_ngspice(folder, "start", deck)
    waves = measure.read_wrdata(folder / "loop.data", NAMES)
    edges = measure.crossings(waves["t"], waves["fb"], vdd / 2, "rise")
    edges = edges[edges > 1e-9]
    if edges.size == 0:
        raise BenchError("FB never rose in the start run")
    return float(edges[0])


def judge(waves, vdd, step_cycle):
    ref = measure.crossings(waves["t"], waves["ref"], vdd / 2, "rise")
    fb = measure.crossings(waves["t"], waves["fb"], vdd / 2, "rise")
    errors = measure.phase_errors(ref, fb, T_REF)
    if errors.size < step_cycle + 2 * WINDOW:
        raise BenchError(f"only {errors.size} reference cycles")
    before = errors[step_cycle - WINDOW:step_cycle]
    after = errors[step_cycle:]
    settled = measure.settled_from(after, WINDOW, LOCK_SPAN)
    last = errors[-WINDOW:]
    power = measure.mean_power(waves["t"], waves["ivdd"], vdd, ref[-WINDOW - 1], ref[-1])
    return {
        "step_ps": errors[0] * 1e12,
        "lock_error_ps": measure.spread(last) * 1e12,
        "pre_step_spread_ps": measure.spread(before) * 1e12,
        "step_response_ps": (errors[step_cycle] - before.mean()) * 1e12,
        "settle_ns": (settled * T_REF * 1e9) if settled is not None else float("nan"),
        "settled_cycles_after": (after.size - settled) if settled is not None else 0,
        "power_mw": power * 1e3,
        "vctrl_end_v": float(waves["vctrl"][-1]),
        "cycles": errors.size,
    }, errors


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cycles", type=int, default=END_CYCLE)
    parser.add_argument("--step-cycle", type=int, default=STEP_CYCLE)
    args = parser.parse_args()

    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    spiceinit(folder)

    band, preset, mids, curve = tune(folder, vdd)
    print(f"band = {band}")
    print(f"preset_vctrl_v = {preset:.4f}")
    for k, f in enumerate(mids):
        print(f"f_mid_band{k}_ghz = {f / 1e9:.4f}")

    lead = first_fb_edge(folder, vdd, band, preset)
    first_ref = lead - START_LAG
    while first_ref < 2e-9:
        first_ref += T_REF
    stop = first_ref + (args.cycles - 0.5) * T_REF + PHASE_STEP
    pwl = ref_source(vdd, first_ref, args.cycles, args.step_cycle, PHASE_STEP)
    log = run_ngspice(folder, "loop", pll_deck(vdd, band, preset, pwl, stop, VECTORS))
    steps, seconds = analysis_stats(log)

    waves = measure.read_wrdata(folder / "loop.data", NAMES)
    figures, errors = judge(waves, vdd, args.step_cycle)
    np.savetxt(folder / "phase_errors.txt", errors * 1e12, fmt="%.3f")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    print(f"accepted_steps = {steps}")
    print(f"analysis_cpu_s = {seconds:.1f}")
    print(f"bench_cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.1f}")
    if figures["settled_cycles_after"] < WINDOW:
        print("note: the phase step had not settled 20 cycles before the run ended")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError, KeyError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
