#!/usr/bin/env python3
# =============================================================================
# plot_lock.py        lock transient plot from a loop bench run
# =============================================================================
"""Writes doc/lock_transient.png from the folder of one loop bench run.

    python3 doc/plot_lock.py build/signoff/anchorclock.sim.loop/spec/loop/tt
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402

T_REF = 5e-9


def main():
    folder = Path(sys.argv[1])
    out = Path(sys.argv[2]) if len(sys.argv) > 2 else Path(__file__).parent / "lock_transient.png"
    errors = np.loadtxt(folder / "phase_errors.txt")
    waves = measure.read_wrdata(folder / "loop.data", ["ref", "fb", "ivdd", "vctrl"])

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    cycles = np.arange(errors.size)
    top.plot(cycles * T_REF * 1e6, errors, ".-", markersize=3)
    top.set_ylabel("FB - REF (ps)")
    top.grid(True, alpha=0.3)
    top.set_title(f"Closed loop on transistors, {folder.name} corner (schematic)")

    stride = max(1, waves["t"].size // 20000)
    bottom.plot(waves["t"][::stride] * 1e6, waves["vctrl"][::stride], linewidth=0.5)
    bottom.set_ylabel("VCTRL (V)")
    bottom.set_xlabel("time (us)")
    bottom.grid(True, alpha=0.3)

    figure.tight_layout()
    figure.savefig(out, dpi=100)


if __name__ == "__main__":
    main()
