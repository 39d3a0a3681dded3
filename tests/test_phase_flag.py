# =============================================================================
# test_phase_flag.py        known-answer tests of the loop bench's PHOK read
# =============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import loop  # noqa: E402
from model.blocks import BenchError  # noqa: E402

VDD = 1.2


def waves(dips=(), cycles=10):
    """REF at 200 MHz from 1 ns on, PHOK high except over the given dips."""
    t = np.arange(0.0, 1e-9 + cycles * 5e-9, 2e-12)
    ref = np.where(((t - 1e-9) % 5e-9 < 2.5e-9) & (t >= 1e-9), VDD, 0.0)
    phok = np.full(t.size, VDD)
    for start, stop in dips:
        phok[(t >= start) & (t < stop)] = 0.0
    return {"t": t, "ref": ref, "phok": phok}


def edge(k):
    return 1e-9 + k * 5e-9


def test_high_over_the_window():
    assert loop.phase_flag(waves(), VDD, 8, 4) == 1


@pytest.mark.parametrize("cycle", [4, 7])
def test_one_low_cycle_inside_the_window_clears(cycle):
    dip = (edge(cycle) + 0.3e-9, edge(cycle + 1) + 0.3e-9)
    assert loop.phase_flag(waves([dip]), VDD, 8, 4) == 0


def test_low_before_the_window_is_not_counted():
    dip = (edge(2) + 0.3e-9, edge(3) + 0.3e-9)
    assert loop.phase_flag(waves([dip]), VDD, 8, 4) == 1


def test_low_after_the_last_edge_is_not_counted():
    dip = (edge(8) + 0.3e-9, edge(9) + 0.3e-9)
    assert loop.phase_flag(waves([dip]), VDD, 8, 4) == 1


def test_half_level_clears():
    data = waves()
    data["phok"][(data["t"] > edge(6)) & (data["t"] < edge(6) + 1e-9)] = 0.5 * VDD
    assert loop.phase_flag(data, VDD, 8, 4) == 0


def test_window_past_the_run_fails():
    with pytest.raises(BenchError):
        loop.phase_flag(waves(cycles=6), VDD, 8, 4)


def test_missing_phok_fails():
    data = waves()
    del data["phok"]
    with pytest.raises(KeyError):
        loop.phase_flag(data, VDD, 8, 4)
