#!/usr/bin/env python3
# =============================================================================
# bench.py        model bench, block runs then loop figures
# =============================================================================

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

# single-threaded linear algebra
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import blocks, stability  # noqa: E402
from model.loop import ModelError  # noqa: E402

ICP_CODE    = 1                    # the code the loop runs at
BW_LIMITS   = (2.4, 5.6)           # MHz
PM_LEAST    = 55.0                 # deg
SUPPLY_STEP = 0.01                 # V, supply step for the output edge shift
LOCK_ENTRY  = ROOT / "benches" / "logic.py"

# phflag threshold by corner, the phflag bench's mean over its 12 mismatch
# samples (README, section 2). The flag bench is not rerun here, because its
# bisection costs about 2 CPU minutes a corner and only the lock-time run
# reads the figure.
FLAG_THRESHOLD_S = {"tt": 159.31e-12, "slow": 223.30e-12, "fast": 117.01e-12}


class FigureError(RuntimeError):
    pass


# -----------------------------------------------------------------------------
# Bandwidth and phase margin over the window
# -----------------------------------------------------------------------------

def window_figures(measured, code=ICP_CODE):
    """(band, VCTRL, KVCO, fc, PM) at every window point of every band that
    reaches the target, each with its local Icp, KVCO and C2."""
    p = measured.params
    target = p.n * p.f_ref_hz
    rows = []
    for band, vctrl in stability.window_points(measured.curves, target, blocks.WINDOW):
        icp = 0.5 * (np.interp(vctrl, blocks.PUMP_POINTS, measured.icp_up_a[code])
                     + np.interp(vctrl, blocks.PUMP_POINTS, measured.icp_dn_a[code]))
        c2 = stability.loaded_c2(measured.c2_drawn_f, measured.load_f, vctrl)
        kvco = float(measured.curves.kvco(band, vctrl))
        fc = stability.unity_gain_hz(icp, p.r_ohm, p.c1_f, c2, kvco, p.n, p.f_ref_hz)
        pm = stability.phase_margin_deg(fc, icp, p.r_ohm, p.c1_f, c2, kvco, p.n, p.f_ref_hz)
        rows.append((band, vctrl, kvco, fc, pm))
    return rows


def lock_point_figures(measured, code=ICP_CODE):
    """(band, VCTRL, fc, PM, Icp, C2, KVCO) at this corner's own lock point, on
    the ramped band that runs nearest the target at mid-window."""
    p = measured.params
    target = p.n * p.f_ref_hz
    table = measured.curves
    band = min(table.bands, key=lambda b: abs(float(table.frequency(b, blocks.WINDOW_MID)) - target))
    vctrl = table.lock_voltage(band, target, near=blocks.WINDOW_MID)
    icp = 0.5 * (np.interp(vctrl, blocks.PUMP_POINTS, measured.icp_up_a[code])
                 + np.interp(vctrl, blocks.PUMP_POINTS, measured.icp_dn_a[code]))
    c2 = stability.loaded_c2(measured.c2_drawn_f, measured.load_f, vctrl)
    kvco = float(table.kvco(band, vctrl))
    fc = stability.unity_gain_hz(icp, p.r_ohm, p.c1_f, c2, kvco, p.n, p.f_ref_hz)
    pm = stability.phase_margin_deg(fc, icp, p.r_ohm, p.c1_f, c2, kvco, p.n, p.f_ref_hz)
    return band, vctrl, fc, pm, icp, c2, kvco


# -----------------------------------------------------------------------------
# Lock time through the logic's entry
# -----------------------------------------------------------------------------

def lock_time_us(table_path, params_path):
    if not LOCK_ENTRY.is_file():
        return None
    result = subprocess.run([sys.executable, str(LOCK_ENTRY), "lock-time",
                             "--table", str(table_path), "--params", str(params_path)],
                            cwd=ROOT, capture_output=True, text=True)
    for line in (result.stdout + result.stderr).splitlines()[-40:]:
        if "=" not in line:
            print(f"logic: {line}", file=sys.stderr)
    found = re.findall(r"^lock_us\s*=\s*([-+0-9.eE]+)\s*$", result.stdout, re.M)
    bands = re.findall(r"lock [-+0-9.]+ us, band (\d+)", result.stdout)
    if result.returncode != 0 or len(found) != 1 or len(bands) != 1:
        raise FigureError(f"lock-time run failed (exit {result.returncode})")
    return float(found[0]), int(bands[0])


# -----------------------------------------------------------------------------
# Bench
# -----------------------------------------------------------------------------

def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    if corner not in FLAG_THRESHOLD_S:
        raise FigureError(f"no phase flag threshold for corner {corner}")
    measured = blocks.measure_all(folder, vdd, push=True)
    p = measured.params
    p.phase_flag_s = FLAG_THRESHOLD_S[corner]

    # files for the lock-time run and for tests/cases
    source = (f"generated by model/bench.py at corner {corner} "
              f"({vdd} V, {os.environ.get('SIGNOFF_TEMP', '?')} C), run folder {folder}")
    table_path = folder / "band_table.csv"
    params_path = folder / "loop_params.json"
    measured.table.to_csv(table_path, [source])
    p.to_json(params_path, source)

    # loop figures
    rows = window_figures(measured)
    fz = 1 / (2 * np.pi * p.r_ohm * p.c1_f)
    bw_row = rows[stability.worst_index([fc / 1e6 for *_, fc, _ in rows], *BW_LIMITS)]
    pm_row = rows[stability.worst_index([pm for *_, pm in rows], PM_LEAST)]
    print(f"bw_mhz = {bw_row[3] / 1e6:.4f}")
    print(f"pm_deg = {pm_row[4]:.3f}")
    print(f"fz_mhz = {fz / 1e6:.4f}")
    for name, (band, vctrl, kvco, fc, margin) in (("bw", bw_row), ("pm", pm_row)):
        print(f"{name}_worst_band = {band}")
        print(f"{name}_worst_vctrl_v = {vctrl:.3f}")
        print(f"{name}_worst_kvco_mhz_v = {kvco / 1e6:.1f}")
        print(f"{name}_worst_fc_mhz = {fc / 1e6:.4f}")
        print(f"{name}_worst_pm_deg = {margin:.3f}")
    for band, vctrl, kvco, fc, margin in rows:
        print(f"band {band} at {vctrl:.3f} V: kvco {kvco / 1e6:.1f} MHz/V, "
              f"fc {fc / 1e6:.3f} MHz, pm {margin:.2f} deg", file=sys.stderr)
    band, vctrl, fc, lock_margin, icp, c2, kvco = lock_point_figures(measured)
    print(f"lock_band = {band}")
    print(f"lock_vctrl_v = {vctrl:.4f}")
    print(f"bw_lock_mhz = {fc / 1e6:.4f}")
    print(f"pm_lock_deg = {lock_margin:.3f}")

    # supply step at the lock point, pushed in the tuning session
    if measured.lock[0] != band or abs(measured.lock[1] - vctrl) > 1e-6:
        raise FigureError(f"the pushing ran at {measured.lock}, not at the lock point")
    push = measured.pushing_hz_v
    edge = stability.supply_step_edge_s(push, SUPPLY_STEP, icp, p.r_ohm, p.c1_f, c2, kvco,
                                        p.n, p.f_ref_hz, p.n * p.f_ref_hz)
    print(f"pushing_mhz_v = {push / 1e6:.2f}")
    print(f"supply_step_ps = {edge * 1e12:.3f}")
    kvcos = [kvco for _, _, kvco, _, _ in rows]
    print(f"kvco_min_mhz_v = {min(kvcos) / 1e6:.2f}")
    print(f"kvco_max_mhz_v = {max(kvcos) / 1e6:.2f}")

    # measured parameters
    for code in range(4):
        print(f"icp_up_ua_{code} = {p.icp_up_a[code] * 1e6:.3f}")
        print(f"icp_dn_ua_{code} = {p.icp_dn_a[code] * 1e6:.3f}")
    print(f"r_kohm = {p.r_ohm / 1e3:.4f}")
    print(f"c1_pf = {p.c1_f * 1e12:.4f}")
    print(f"c2_drawn_pf = {measured.c2_drawn_f * 1e12:.4f}")
    for vctrl, load in measured.load_f:
        print(f"c2_load_ff_{round(vctrl * 1000)}mv = {load * 1e15:.1f}")
    print(f"n = {p.n}")
    for band, counts in measured.fb_counts.items():
        print(f"band {band}: tank cycles in each FB period {counts}", file=sys.stderr)
    print(f"vhold_v = {p.vhold_v:.4f}")
    print(f"rhold_kohm = {p.rhold_ohm / 1e3:.4f}")
    for band in measured.curves.bands:
        vctrl, frequency = measured.curves.points(band)
        inside = (vctrl >= blocks.WINDOW[0] - 1e-9) & (vctrl <= blocks.WINDOW[1] + 1e-9)
        print(f"f_band{band}_ghz_low = {frequency[inside][0] / 1e9:.4f}")
        print(f"f_band{band}_ghz_high = {frequency[inside][-1] / 1e9:.4f}")
    for band, points in sorted(measured.held_hz.items()):
        for vctrl, frequency in points:
            print(f"band {band} held at {vctrl:.4f} V: {frequency / 1e9:.5f} GHz", file=sys.stderr)
        if band not in measured.curves.bands:
            print(f"f_band{band}_ghz_held = {points[0][1] / 1e9:.4f}")

    # A loop without margin never settles, so its lock-time run would fail
    # and with it the whole bench. No lock time is taken for it.
    if lock_margin <= 0:
        print(f"note: phase margin {lock_margin:.2f} deg at the lock point, the loop does not "
              f"settle, so no lock_us is printed", file=sys.stderr)
        lock = None
    else:
        lock = lock_time_us(table_path, params_path)
        # only a ramped band carries a tuning curve to lock on
        if lock is not None and lock[1] not in measured.curves.bands:
            raise FigureError(f"the logic locked on band {lock[1]}, which was held, not ramped")
        if lock is None:
            print(f"note: {LOCK_ENTRY.relative_to(ROOT)} is not there, so no lock_us is printed",
                  file=sys.stderr)
    if lock is not None:
        print(f"lock_us = {lock[0]:.3f}")
    print(f"bench_cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (blocks.BenchError, ModelError, FigureError, KeyError, ValueError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
