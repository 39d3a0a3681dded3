# =============================================================================
# test_measure.py        known-answer tests of the waveform measures
# =============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import loop  # noqa: E402
import measure  # noqa: E402
import tspc_range  # noqa: E402
from measure import MeasureError  # noqa: E402


def square(frequency, duty_fraction, delay, stop, step, rise=20e-12):
    """Trapezoidal clock of 0/1.2 V with finite edges."""
    t = np.arange(0.0, stop, step)
    phase = ((t - delay) * frequency) % 1.0
    period = 1.0 / frequency
    high = duty_fraction * period
    local = phase * period
    v = np.where(local < rise, local / rise,
                 np.where(local < high, 1.0,
                          np.where(local < high + rise, 1.0 - (local - high) / rise, 0.0)))
    v = np.where(t < delay, 0.0, v)
    return t, 1.2 * v


# edges

def test_rising_edges_at_known_times():
    t, v = square(1e9, 0.5, 0.1e-9, 5e-9, 1e-12)
    rises = measure.crossings(t, v, 0.6, "rise")
    expected = 0.1e-9 + 10e-12 + np.arange(rises.size) * 1e-9
    assert rises.size == 5
    assert np.allclose(rises, expected, atol=0.2e-12)


def test_falling_edges_are_not_rising_edges():
    t, v = square(1e9, 0.3, 0.0, 4e-9, 1e-12)
    rises = measure.crossings(t, v, 0.6, "rise")
    falls = measure.crossings(t, v, 0.6, "fall")
    assert np.allclose(falls[:3] - rises[:3], 0.3e-9, atol=0.5e-12)


def test_unknown_edge_fails():
    t, v = square(1e9, 0.5, 0.0, 3e-9, 1e-12)
    with pytest.raises(MeasureError):
        measure.crossings(t, v, 0.6, "both")


# frequency and duty

def test_frequency_known_answer():
    t, v = square(6.4e9, 0.5, 0.0, 4e-9, 0.5e-12)
    assert measure.frequency(t, v, 0.6) == pytest.approx(6.4e9, rel=1e-3)


def test_frequency_needs_edges():
    t = np.linspace(0, 1e-9, 100)
    with pytest.raises(MeasureError):
        measure.frequency(t, np.zeros_like(t), 0.6)


def test_duty_known_answer_both_sides_of_half():
    for fraction in (0.4, 0.6):
        t, v = square(3.2e9, fraction, 0.0, 5e-9, 0.25e-12)
        assert measure.duty(t, v, 0.6) == pytest.approx(fraction, abs=0.002)


def test_duty_of_inverted_clock_is_complement():
    t, v = square(3.2e9, 0.4, 0.0, 5e-9, 0.25e-12)
    assert measure.duty(t, 1.2 - v, 0.6) == pytest.approx(0.6, abs=0.002)


# phase error

def test_phase_error_sign_is_fb_minus_ref():
    ref = np.arange(10) * 5e-9
    late = measure.phase_errors(ref, ref + 150e-12, 5e-9)
    early = measure.phase_errors(ref, ref - 150e-12, 5e-9)
    assert np.allclose(late, 150e-12)
    assert np.allclose(early, -150e-12)


def test_phase_error_pairs_nearest_edge():
    ref = np.arange(6) * 5e-9
    fb = np.concatenate(([-5e-9 + 40e-12], ref + 40e-12, [30e-9 + 40e-12]))
    assert np.allclose(measure.phase_errors(ref, fb, 5e-9), 40e-12)
    assert np.allclose(measure.phase_errors(ref, fb - 80e-12, 5e-9), -40e-12)


def test_phase_error_without_partner_fails():
    ref = np.arange(4) * 5e-9
    with pytest.raises(MeasureError):
        measure.phase_errors(ref, np.array([100e-9]), 5e-9)


def test_spread_and_settling():
    errors = np.concatenate((np.linspace(100e-12, 0, 30), np.full(40, 1e-12)))
    assert measure.spread(errors[-20:]) == pytest.approx(0.0)
    start = measure.settled_from(errors, 20, 5e-12)
    assert 20 <= start <= 30
    assert measure.settled_from(np.linspace(100e-12, 0, 40), 20, 5e-12) is None


def test_half_drift_known_answer_both_directions():
    falling = np.linspace(10e-12, 0, 20)
    step = 10e-12 / 19
    assert measure.half_drift(falling) == pytest.approx(-10 * step, rel=1e-9, abs=0)
    assert measure.half_drift(falling[::-1]) == pytest.approx(10 * step, rel=1e-9, abs=0)


def test_half_drift_ignores_alternation():
    flat = np.tile([-26.9e-12, -28.9e-12], 10)
    assert measure.half_drift(flat) == pytest.approx(0.0, abs=1e-18)
    assert measure.half_drift(flat + np.arange(20) * 0.1e-12) == pytest.approx(1e-12, rel=1e-6, abs=0)


def test_alternation_known_answer_both_phases():
    flat = np.tile([-26.9e-12, -28.9e-12], 10)
    assert measure.alternation(flat) == pytest.approx(2e-12, rel=1e-6, abs=0)
    assert measure.alternation(flat[1:].tolist() + [-26.9e-12]) == pytest.approx(-2e-12, rel=1e-6, abs=0)
    assert measure.alternation(np.full(20, 5e-12)) == pytest.approx(0.0, abs=1e-18)


def test_half_drift_and_alternation_refuse_bad_input():
    for bad in ([], [1.0], [1.0, 2.0, 3.0], [1.0, float("nan")], [[1.0, 2.0], [3.0, 4.0]]):
        with pytest.raises(MeasureError):
            measure.half_drift(bad)
        with pytest.raises(MeasureError):
            measure.alternation(bad)


def test_worst_keeps_sign_in_both_orders():
    assert measure.worst([-30.0, 20.0]) == -30.0
    assert measure.worst([20.0, -30.0]) == -30.0
    assert measure.worst([30.0, -20.0]) == 30.0
    assert measure.worst([-20.0, 30.0]) == 30.0


def test_worst_of_nothing_fails():
    with pytest.raises(MeasureError):
        measure.worst([])
    with pytest.raises(MeasureError):
        measure.worst([1.0, float("nan")])


# power

def test_power_known_answer():
    t = np.linspace(0, 10e-9, 1001)
    current = np.where(t < 5e-9, -10e-3, -20e-3)
    assert measure.mean_power(t, current, 1.2, 5e-9, 10e-9) == pytest.approx(24e-3, rel=1e-3)
    assert measure.mean_power(t, current, 1.2, 0.0, 5e-9) == pytest.approx(12e-3, rel=2e-3)


def test_mean_level_known_answer():
    t = np.linspace(0, 10e-9, 1001)
    v = np.where(t < 4e-9, 0.5, 0.7)
    assert measure.mean_level(t, v, 4e-9, 10e-9) == pytest.approx(0.7, rel=1e-6)
    assert measure.mean_level(t, v, 2e-9, 6e-9) == pytest.approx(0.6, abs=1e-3)


def test_power_window_outside_fails():
    t = np.linspace(0, 10e-9, 11)
    with pytest.raises(MeasureError):
        measure.mean_power(t, -np.ones_like(t), 1.2, 5e-9, 20e-9)


# divider range

GRID = [1.0, 2.5, 4.0, 5.0, 5.4, 5.8, 6.0, 6.4, 6.6, 6.8, 7.0, 7.5, 8.5, 10.0, 12.0]


def divide_map(passing, failing=(), undecided=()):
    points = {value: "divides" for value in passing}
    points.update({value: "fails" for value in failing})
    points.update({value: "undecided" for value in undecided})
    return points


def test_divide_range_known_edges():
    points = divide_map([5.8, 6.0, 6.4, 6.6, 6.8], failing=[5.4, 7.0])
    assert measure.divide_range(GRID, points, 6.4) == (5.8, 6.8, False, False)


def test_divide_range_hole_at_centre_gives_nothing():
    points = divide_map([1.0, 2.5, 4.0, 5.0, 5.4, 5.8, 6.0, 6.6, 6.8], failing=[6.4])
    assert measure.divide_range(GRID, points, 6.4) is None
    text = "tspc grid GHz: " + " ".join(f"{value:g}" for value in GRID) + "\n"
    text += "".join(f"tspc point {value:g} GHz: {state}\n" for value, state in points.items())
    text += margin_log({7.0: {0: "divides", 10: "fails"}, 6.4: {0: "fails"}})
    assert not [line for line in tspc_range.figures(text) if "=" in line]


def test_divide_range_stops_at_a_hole_below_centre():
    points = divide_map([1.0, 2.5, 4.0, 5.0, 5.8, 6.0, 6.4, 6.6, 6.8, 7.0, 7.5], failing=[5.4, 8.5])
    assert measure.divide_range(GRID, points, 6.4) == (5.8, 7.5, False, False)


def test_divide_range_to_both_grid_ends():
    points = divide_map(GRID)
    assert measure.divide_range(GRID, points, 6.4) == (1.0, 12.0, True, True)
    text = "tspc grid GHz: " + " ".join(f"{value:g}" for value in GRID) + "\n"
    text += "".join(f"tspc point {value:g} GHz: divides\n" for value in reversed(GRID))
    text += margin_log({7.0: {0: "divides", 10: "fails"}, 6.4: {0: "divides"}})
    lines = tspc_range.figures(text)
    assert "f_min_ghz = 1" in lines and "f_max_ghz = 12" in lines
    assert sum("not an edge" in line for line in lines) == 2


def test_divide_range_undecided_side_gives_no_end():
    points = divide_map([5.8, 6.0, 6.4, 6.6], failing=[5.4], undecided=[6.8])
    assert measure.divide_range(GRID, points, 6.4) == (5.8, None, False, False)


def test_divide_range_refuses_bad_maps():
    with pytest.raises(MeasureError):
        measure.divide_range(GRID, divide_map([6.0, 6.4]), 6.4)
    with pytest.raises(MeasureError):
        measure.divide_range(GRID, divide_map([6.4, 6.5], failing=[6.0]), 6.4)
    with pytest.raises(MeasureError):
        measure.divide_range(GRID, {6.4: "maybe"}, 6.4)
    with pytest.raises(MeasureError):
        measure.divide_range(list(reversed(GRID)), divide_map(GRID), 6.4)
    with pytest.raises(MeasureError):
        measure.divide_range(GRID, divide_map([6.0], failing=[6.6]), 6.4)


def test_range_log_garbled_or_missing_fails():
    grid = "tspc grid GHz: " + " ".join(f"{value:g}" for value in GRID) + "\n"
    with pytest.raises(MeasureError):
        tspc_range.figures(grid + "tspc point 6.4 GHz: divides\ntspc point 6.6 GHz divides\n")
    with pytest.raises(MeasureError):
        tspc_range.figures(grid + "tspc point 6.4 GHz: divides\ntspc point 6.4 GHz: fails\n")
    with pytest.raises(MeasureError):
        tspc_range.figures("tspc point 6.4 GHz: fails\n")
    with pytest.raises(MeasureError):
        tspc_range.figures(grid)
    with pytest.raises(MeasureError):
        tspc_range.figures("tspc grid GHz: 5.8 six 7.0\ntspc point 5.8 GHz: fails\n")
    with pytest.raises(MeasureError):
        tspc_range.figures(grid + "tspc point 6.4 GHz: divides\ntspc point 6,6 GHz: fails\n")


def test_range_script_fails_without_log(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert tspc_range.main() == 1
    monkeypatch.delenv("SIGNOFF_DIR")
    assert tspc_range.main() == 1


# extra load margin

LOADS = [0, 10, 20, 30, 40, 60]


def walk(last_dividing, then="fails"):
    """States from the first load up to last_dividing, then one more load."""
    states = {load: "divides" for load in LOADS if load <= last_dividing}
    following = [load for load in LOADS if load > last_dividing]
    if following and then:
        states[following[0]] = then
    return states


def margin_log(walks):
    text = "tspc margin fF: " + " ".join(f"{load:g}" for load in LOADS) + "\n"
    for frequency, states in walks.items():
        for load, state in states.items():
            text += f"tspc margin {frequency:g} GHz {load:g} fF: {state}\n"
    return text


def test_load_margin_known_answer():
    walks = {7.0: walk(20), 6.4: walk(40)}
    assert measure.load_margin(LOADS, walks) == (20, False)


def test_load_margin_takes_the_smaller_walk_in_both_orders():
    assert measure.load_margin(LOADS, {7.0: walk(10), 6.4: walk(30)}) == (10, False)
    assert measure.load_margin(LOADS, {7.0: walk(30), 6.4: walk(10)}) == (10, False)
    assert measure.load_margin(LOADS, {6.4: walk(10), 7.0: walk(30)}) == (10, False)


def test_load_margin_walk_cut_short_at_the_other_margin():
    walks = {7.0: walk(20), 6.4: walk(20, then=None)}
    assert measure.load_margin(LOADS, walks) == (20, False)


def test_load_margin_at_list_end_is_flagged():
    assert measure.load_margin(LOADS, {7.0: walk(60), 6.4: walk(60)}) == (60, True)


def test_load_margin_first_load_failing_gives_nothing():
    assert measure.load_margin(LOADS, {7.0: {0: "fails"}, 6.4: walk(60)}) is None
    assert measure.load_margin(LOADS, {7.0: walk(60), 6.4: {0: "undecided"}}) is None


def test_load_margin_lower_bound_only_gives_nothing():
    assert measure.load_margin(LOADS, {7.0: walk(30, then=None), 6.4: walk(60)}) is None
    assert measure.load_margin(LOADS, {7.0: walk(30, then="undecided"), 6.4: walk(40)}) is None


def test_load_margin_refuses_bad_walks():
    with pytest.raises(MeasureError):
        measure.load_margin(LOADS, {})
    with pytest.raises(MeasureError):
        measure.load_margin(LOADS, {7.0: {10: "divides"}})
    with pytest.raises(MeasureError):
        measure.load_margin(LOADS, {7.0: {0: "maybe"}})
    with pytest.raises(MeasureError):
        measure.load_margin(LOADS, {7.0: {0: "divides", 15: "fails"}})
    with pytest.raises(MeasureError):
        measure.load_margin(LOADS, {7.0: {0: "divides", 10: "fails", 20: "divides"}})
    with pytest.raises(MeasureError):
        measure.load_margin([0, 20, 10], {7.0: walk(10)})


def test_margin_lines_figure_and_notes():
    assert tspc_range.margin_lines(margin_log({7.0: walk(20), 6.4: walk(40)})) == ["ck_margin_ff = 20"]
    lines = tspc_range.margin_lines(margin_log({7.0: walk(60), 6.4: walk(60)}))
    assert lines[0] == "ck_margin_ff = 60" and "not an edge" in lines[1]
    lines = tspc_range.margin_lines(margin_log({7.0: {0: "fails"}}))
    assert not [line for line in lines if "=" in line]


def test_margin_log_garbled_or_missing_fails():
    good = margin_log({7.0: walk(20)})
    with pytest.raises(MeasureError):
        tspc_range.margin_lines(good.replace("7 GHz 10 fF: divides", "7 GHz 10 fF divides"))
    with pytest.raises(MeasureError):
        tspc_range.margin_lines(good + "tspc margin 7 GHz 10 fF: fails\n")
    with pytest.raises(MeasureError):
        tspc_range.margin_lines(good.split("\n", 1)[1])
    with pytest.raises(MeasureError):
        tspc_range.margin_lines("tspc margin fF: 0 ten 20\n")
    with pytest.raises(MeasureError):
        tspc_range.margin_lines(good.replace("7 GHz 10 fF: divides", "7 GHz 1O fF: divides"))
    with pytest.raises(MeasureError):
        tspc_range.margin_lines(good.replace("7 GHz 10 fF: divides", "seven GHz 10 fF: divides"))
    with pytest.raises(MeasureError):
        tspc_range.margin_lines(good + "tspc margin fF: 0 10\n")


# files

def test_wrdata_round_trip(tmp_path):
    path = tmp_path / "w.data"
    t = np.linspace(0, 1e-9, 5)
    rows = np.column_stack((t, t * 2, t, t * 3))
    np.savetxt(path, rows)
    waves = measure.read_wrdata(path, ["a", "b"])
    assert np.allclose(waves["b"], t * 3)


def test_wrdata_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_wrdata(tmp_path / "none.data", ["a"])


def test_wrdata_garbled_fails(tmp_path):
    path = tmp_path / "w.data"
    path.write_text("0 1 0 2\n1e-12 x 1e-12 3\n")
    with pytest.raises(MeasureError):
        measure.read_wrdata(path, ["a", "b"])


def test_wrdata_wrong_column_count_fails(tmp_path):
    path = tmp_path / "w.data"
    np.savetxt(path, np.ones((3, 3)))
    with pytest.raises(MeasureError):
        measure.read_wrdata(path, ["a", "b"])


# loop bench judgement

def loop_waves(errors, vdd=1.2, edge=30e-12, power=20e-3):
    """REF and FB as ramps of one edge each, FB later than REF by errors[k]."""
    period = loop.T_REF
    errors = np.asarray(errors, dtype=float)
    rises = 1e-9 + np.arange(errors.size) * period
    times = np.unique(np.concatenate([
        [0.0, rises[-1] + period / 2],
        rises - edge / 2, rises + edge / 2, rises + period / 2 - edge / 2, rises + period / 2 + edge / 2,
        rises + errors - edge / 2, rises + errors + edge / 2,
        rises + errors + period / 2 - edge / 2, rises + errors + period / 2 + edge / 2]))

    def clock(delays):
        phase = (times[:, None] - rises[None, :] - delays[None, :])
        high = np.clip(np.minimum(phase / edge + 0.5, (period / 2 - phase) / edge + 0.5), 0, 1)
        return vdd * high.max(axis=1)

    return {"t": times, "ref": clock(np.zeros_like(errors)), "fb": clock(errors),
            "ivdd": np.full(times.size, -power / vdd), "vctrl": np.full(times.size, 0.6)}


def test_lock_judgement_known_answer():
    errors = np.concatenate((np.linspace(110e-12, -20e-12, 60), np.tile([-26.9e-12, -28.9e-12], 26)))
    figures, measured, locked = loop.judge_lock(loop_waves(errors), 1.2, errors.size)
    assert locked
    assert np.allclose(measured, errors, atol=0.05e-12)
    assert figures["step_ps"] == pytest.approx(110, abs=0.05)
    assert figures["lock_error_ps"] == pytest.approx(2.0, abs=0.05)
    assert figures["static_error_ps"] == pytest.approx(-27.9, abs=0.05)
    assert figures["alternation_ps"] == pytest.approx(2.0, abs=0.05)
    assert figures["power_mw"] == pytest.approx(20.0, rel=1e-3)


def test_lock_judgement_withholds_figures_while_drifting():
    errors = np.linspace(110e-12, 0, 112)
    figures, _, locked = loop.judge_lock(loop_waves(errors), 1.2, errors.size)
    assert not locked
    assert "lock_error_ps" not in figures
    assert "static_error_ps" not in figures
    assert "power_mw" not in figures
    assert figures["lock_drift_ps"] == pytest.approx(-9.9, abs=0.05)


def test_lock_judgement_wrong_cycle_count_fails():
    errors = np.full(40, 10e-12)
    with pytest.raises(loop.BenchError):
        loop.judge_lock(loop_waves(errors), 1.2, 41)


def test_step_judgement_subtracts_baseline():
    before = np.tile([-26.9e-12, -28.9e-12], 20)
    after = -27.9e-12 - 300e-12 * np.exp(-np.arange(72) / 10.0)
    errors = np.concatenate((before, after))
    figures, _, response, settled = loop.judge_step(loop_waves(errors), 1.2, errors.size, 40, 20)
    assert settled
    assert response[0] == pytest.approx(-300e-12, abs=0.05e-12)
    assert figures["step_response_ps"] == pytest.approx(-300, abs=0.05)
    assert figures["pre_step_spread_ps"] == pytest.approx(2.0, abs=0.05)
    assert figures["vctrl_lock_v"] == pytest.approx(0.6)
    assert figures["correction_pct"] == pytest.approx(100 * (1 - np.exp(-0.5)), abs=0.05)


def test_step_judgement_flags_drift_before_step():
    errors = np.concatenate((np.linspace(60e-12, 0, 40), np.full(72, -300e-12)))
    figures, _, _, settled = loop.judge_step(loop_waves(errors), 1.2, errors.size, 40, 20)
    assert not settled
    assert "correction_pct" not in figures


def test_step_judgement_short_baseline():
    # twelve cycles in lock; the drift of the earlier start-up is outside the baseline
    errors = np.concatenate((np.linspace(40e-12, 5e-12, 4), np.tile([4e-12, 6e-12], 6),
                             5e-12 - 300e-12 * np.exp(-np.arange(52) / 10.0)))
    figures, _, response, settled = loop.judge_step(loop_waves(errors), 1.2, errors.size, 16, 12)
    assert settled
    assert response[0] == pytest.approx(-300e-12, abs=0.05e-12)
    assert figures["pre_step_drift_ps"] == pytest.approx(0.0, abs=0.05)


def test_correction_sign_both_ways():
    before = np.zeros(20)
    right = -300e-12 * np.exp(-np.arange(60) / 10.0)
    wrong = -300e-12 * (1 + np.arange(60) / 20.0)
    for after, sign in ((right, 1), (wrong, -1)):
        errors = np.concatenate((before, after))
        figures, *_ = loop.judge_step(loop_waves(errors), 1.2, errors.size, 20, 20)
        assert np.sign(figures["correction_pct"]) == sign
    figures, *_ = loop.judge_step(loop_waves(np.concatenate((before, wrong))), 1.2, 80, 20, 20)
    assert figures["correction_pct"] == pytest.approx(-25.0, abs=0.05)


def test_step_judgement_without_room_fails():
    errors = np.zeros(30)
    with pytest.raises(loop.BenchError):
        loop.judge_step(loop_waves(errors), 1.2, errors.size, 26, 10)
    with pytest.raises(loop.BenchError):
        loop.judge_step(loop_waves(errors), 1.2, errors.size, 8, 10)


def test_lock_judgement_without_power():
    errors = np.concatenate((np.linspace(110e-12, -20e-12, 60), np.full(20, -3e-12)))
    figures, _, locked = loop.judge_lock(loop_waves(errors), 1.2, errors.size, power=False)
    assert locked
    assert "power_mw" not in figures
    assert figures["static_error_ps"] == pytest.approx(-3.0, abs=0.05)


# loop bench: tank, FB edge and count

def tank_and_fb(count, stop=40e-9, step=2e-12, f_tank=6.4e9, delay=40e-12, rise=50e-12):
    """Tank sine and an FB ramp clock that rises `delay` after every
    count-th tank rising zero crossing."""
    t = np.arange(0.0, stop, step)
    tp = 0.6 + 0.4 * np.sin(2 * np.pi * f_tank * t)
    tn = 1.2 - tp
    edges = np.arange(1, 10000) * count / f_tank + delay
    edges = edges[edges < stop]
    fb = np.zeros_like(t)
    period = count / f_tank
    for edge in edges:
        up = np.clip((t - edge) / rise + 0.5, 0, 1)
        down = np.clip((t - edge - period / 2) / rise + 0.5, 0, 1)
        fb = np.maximum(fb, up - down)
    return {"t": t, "tp": tp, "tn": tn, "fb": 1.2 * fb}


def test_fb_edge_known_answer():
    waves = tank_and_fb(32, delay=40e-12, rise=50e-12)
    rise, delay = loop.fb_edge(waves, 1.2)
    assert rise == pytest.approx(40e-12, abs=1e-12)
    assert delay == pytest.approx(40e-12, abs=1e-12)


def test_fb_edge_delay_within_one_tank_cycle():
    waves = tank_and_fb(32, delay=200e-12, rise=50e-12)
    _, delay = loop.fb_edge(waves, 1.2)
    assert delay == pytest.approx(200e-12 - 1 / 6.4e9, abs=1e-12)


def test_fb_edge_without_edge_fails():
    waves = tank_and_fb(32)
    waves["fb"] = np.zeros_like(waves["t"])
    with pytest.raises(loop.BenchError):
        loop.fb_edge(waves, 1.2)


def test_fb_count_known_answers():
    assert loop.fb_count(tank_and_fb(32), 1.2, 0.0)[0] == 32
    assert loop.fb_count(tank_and_fb(33), 1.2, 0.0)[0] == 33
    assert loop.fb_count(tank_and_fb(31), 1.2, 0.0)[0] == 31


def test_fb_count_mixed_periods_give_no_count():
    first, second = tank_and_fb(32, stop=20e-9), tank_and_fb(33, stop=40e-9)
    late = second["t"] >= 20e-9
    waves = {name: np.where(late, second[name], np.interp(second["t"], first["t"], first[name]))
             for name in ("tp", "tn", "fb")}
    waves["t"] = second["t"]
    count, why = loop.fb_count(waves, 1.2, 0.0)
    assert count is None and why


def test_fb_count_without_fb_fails():
    waves = tank_and_fb(32)
    waves["fb"] = np.zeros_like(waves["t"])
    count, why = loop.fb_count(waves, 1.2, 0.0)
    assert count is None and "FB" in why


# loop bench: preset root and step budget

def test_settled_root_known_answer():
    fit = np.polyfit([0.60, 0.645, 0.69], [6.35e9, 6.40e9, 6.44e9], 2)
    assert loop.settled_root(fit, (0.60, 0.69)) == pytest.approx(0.645, abs=1e-6)


def test_settled_root_out_of_reach_fails():
    fit = np.polyfit([0.60, 0.645, 0.69], [6.20e9, 6.25e9, 6.30e9], 2)
    with pytest.raises(loop.MissedRoot):
        loop.settled_root(fit, (0.60, 0.69))


def test_settled_root_wrong_way_fails():
    fit = np.polyfit([0.60, 0.645, 0.69], [6.45e9, 6.40e9, 6.35e9], 2)
    with pytest.raises(loop.BenchError) as error:
        loop.settled_root(fit, (0.60, 0.69))
    assert not isinstance(error.value, loop.MissedRoot)


def test_step_budget_stop_time():
    assert loop.budget_stop(600e-9) == 600e-9
    with pytest.raises(loop.BenchError):
        loop.budget_stop(700e-9)


def profile_tuning(advance_ps):
    """Tuning whose tank runs advance_ps ahead over its first 50 ns, or never."""
    t = np.linspace(2.5e-9, 60e-9, 24)
    f = 6.4e9
    ahead = advance_ps * 1e-12 * (1 - np.exp(-t / 10e-9))
    settled = [(0.60, 6.35e9, 0.601, 0.600), (0.645, f, 0.646, 0.645), (0.69, 6.44e9, 0.691, 0.69)]
    return loop.Tuning(4, 0.645, {4: f}, settled, {}, startup=list(zip(t, (t + ahead) * f)))


def test_startup_advance_known_answer():
    tuning = profile_tuning(75.0)
    ahead = tuning.advance([2.5e-9, 60e-9, 1e-6])
    assert ahead[0] == pytest.approx(0.0, abs=1e-15)
    assert ahead[1] == pytest.approx(75e-12 * (np.exp(-0.25) - np.exp(-6.0)), rel=1e-6, abs=0)
    assert ahead[2] == ahead[1]


def test_start_state_sign_follows_lag_and_start_up():
    pump = [65e-6, 130e-6, 195e-6, 260e-6]
    loop_params = (pump, pump, 8.85e3, 18e-12, 0.15e-12)
    still = profile_tuning(0.0)
    lag, behind = loop.start_state(loop_params, 800e6, still, 3e-9, [110e-12], 76, 20)
    assert lag == 110e-12
    assert -0.02 <= behind < -0.002
    _, ahead = loop.start_state(loop_params, 800e6, still, 3e-9, [-110e-12], 76, 20)
    assert ahead == pytest.approx(-behind, abs=0.0015)
    # a tank that starts fast puts FB ahead, so a start lag is taken against it
    lag, _ = loop.start_state(loop_params, 800e6, profile_tuning(75.0), 3e-9,
                              [0.0, 40e-12, 80e-12], 30, 12)
    assert lag > 0


def test_lock_judgement_window_before_step():
    errors = np.concatenate((np.linspace(110e-12, 0, 20), np.full(20, -2e-12),
                             -300e-12 * np.exp(-np.arange(52) / 10.0)))
    figures, _, locked = loop.judge_lock(loop_waves(errors), 1.2, errors.size, upto=40)
    assert locked
    assert figures["step_ps"] == pytest.approx(110, abs=0.05)
    assert figures["lock_error_ps"] == pytest.approx(0.0, abs=0.05)
    assert figures["static_error_ps"] == pytest.approx(-2.0, abs=0.05)
    with pytest.raises(loop.BenchError):
        loop.judge_lock(loop_waves(errors), 1.2, errors.size, upto=10)


def test_profile_parse_known_answer_and_gaps():
    log = "".join(f"rise{count} = {count / 6.4e9 + 1e-9:.6e}\n" for count in range(16, 65, 16))
    points = loop.parse_profile(log, 64)
    assert [c for _, c in points] == [16.0, 32.0, 48.0, 64.0]
    assert points[0][0] == pytest.approx(16 / 6.4e9 + 1e-9, rel=1e-6, abs=0)
    with pytest.raises(loop.BenchError):
        loop.parse_profile(log.replace("rise48", "rose48"), 64)
    with pytest.raises(loop.BenchError):
        loop.parse_profile(log.replace("rise48 = 8.5", "rise48 = 1.5"), 64)


def test_tune_parse_needs_every_value():
    log = "tunef = 6.4e9\ntunev = 0.61\ntunec = 0.60\n"
    assert loop.parse_tune(log, 1) == [(6.4e9, 0.61, 0.60)]
    with pytest.raises(loop.BenchError):
        loop.parse_tune(log.replace("tunec", "tunex"), 1)
    with pytest.raises(loop.BenchError):
        loop.parse_tune(log, 2)


def test_next_band_widens_towards_6g4():
    assert loop.next_band({2: 6.53e9, 3: 6.42e9, 4: 6.30e9}) is None
    assert loop.next_band({2: 6.40e9, 3: 6.29e9, 4: 6.17e9}) is None
    assert loop.next_band({2: 6.35e9, 3: 6.24e9, 4: 6.12e9}) == 1
    assert loop.next_band({1: 6.38e9, 2: 6.35e9, 3: 6.24e9, 4: 6.12e9}) == 0
    assert loop.next_band({2: 6.62e9, 3: 6.50e9, 4: 6.45e9}) == 5
    assert loop.next_band({2: 6.62e9, 3: 6.50e9, 4: 6.45e9, 5: 6.41e9}) == 6


def test_next_band_stops_at_the_band_range():
    assert loop.next_band({k: 6.3e9 - k * 0.1e9 for k in range(5)}) is None
    assert loop.next_band({k: 6.9e9 - k * 0.05e9 for k in range(2, 8)}) is None
    with pytest.raises(loop.BenchError):
        loop.next_band({})


def test_start_at_search_bound_is_not_printed(capsys):
    loop.report_start("inlock", 60e-12, -0.00125)
    loop.report_start("inlock", loop.EXTRA_LAGS[-1], loop.OFFSETS[0] + 0.0005)
    lines = capsys.readouterr().out.splitlines()
    assert lines[:2] == ["inlock_offset_mv = -1.25", "inlock_extra_lag_ps = 60.00"]
    assert all(line.startswith("note:") for line in lines[2:]) and len(lines) == 4


# C1 holds 24 times the VCTRL node's charge per volt, so the relaxed VCTRL
# sits near C1's mean, not VCTRL's.
def test_relaxed_lift_weights_c1():
    settled = [(0.575, 6.4e9, 0.600, 0.580), (0.620, 6.43e9, 0.640, 0.626)]
    lift = loop.relaxed_lift(settled, 24e-12, 1e-12)
    assert lift == pytest.approx(((24 * 0.580 + 0.600) / 25 - 0.575
                                  + (24 * 0.626 + 0.640) / 25 - 0.620) / 2, abs=1e-9)
    assert lift == pytest.approx(0.00618, abs=1e-5)


@pytest.mark.parametrize("settled, c1, c2", [([], 24e-12, 1e-12),
                                             ([(0.575, 6.4e9, 0.6, 0.58)], 0.0, 1e-12),
                                             ([(0.575, 6.4e9, 0.6, 0.58)], 24e-12, -1e-12)])
def test_relaxed_lift_bad_inputs_fail(settled, c1, c2):
    with pytest.raises(loop.BenchError):
        loop.relaxed_lift(settled, c1, c2)


RAW = """Title: x
Plotname: Transient Analysis
Flags: real
No. Variables: 4
No. Points: 2
Variables:
\t0\ttime\ttime
\t1\tv(tp)\tvoltage
\t2\ti(v1)\tcurrent
\t3\tv(xvco.gp)\tvoltage
Values:
 0\t0.000000000000000e+00
\t6.750000000000000e-01
\t-3.3e-04
\t1.125000000000000e+00

 1\t2.0e-16
\t6.8e-01
\t-3.3e-04
\t1.2e+00
"""


def test_raw_points_known_answer(tmp_path):
    path = tmp_path / "held.raw"
    path.write_text(RAW)
    assert loop.raw_points(path) == [{"tp": 0.675, "xvco.gp": 1.125}, {"tp": 0.68, "xvco.gp": 1.2}]


def test_raw_points_skip_device_nodes(tmp_path):
    path = tmp_path / "held.raw"
    path.write_text(RAW.replace("v(xvco.gp)", "v(n.xvco.xmva1.nsg13_lv_nmos#dp)"))
    assert loop.raw_points(path) == [{"tp": 0.675}, {"tp": 0.68}]


@pytest.mark.parametrize("text", ["", RAW.replace("Values:", "Numbers:"),
                                  RAW.replace("1.125000000000000e+00", "nan"),
                                  RAW.replace("No. Variables: 4", "No. Variables: 5"),
                                  RAW.replace("\t1.2e+00\n", "")])
def test_raw_points_garbled_fail(tmp_path, text):
    path = tmp_path / "held.raw"
    path.write_text(text)
    with pytest.raises(loop.BenchError):
        loop.raw_points(path)


def test_raw_points_missing_fails(tmp_path):
    with pytest.raises(loop.BenchError):
        loop.raw_points(tmp_path / "none.raw")


def held_points(**moves):
    """Two points of a power-up run, each named node moved by its value in V."""
    first = {f"xpll.{net}": 0.6 for net in loop.ANALOG_NETS}
    first.update({"xpll.xcp.pd": 0.59, "xpll.vctrl": 0.50, "xpll.xdiv.xdiv3.qb": 1.14, "ref": 0.0})
    last = {name: value + moves.get(name.split(".")[-1], 0.0) for name, value in first.items()}
    return [first, last]


def test_settled_state_known_answer():
    held = loop.settled_state(held_points(qb=-1.14, pd=0.01, vctrl=0.01))
    assert held["xdiv.xdiv3.qb"] == 0.0
    assert held["tp"] == 0.6
    assert "ref" not in held


@pytest.mark.parametrize("moves", [{"tp": 0.002}, {"tn": -0.002}, {"ibvco": 0.0015},
                                   {"ibcp": -0.0011}])
def test_settled_state_fails_on_a_moving_analog_net(moves):
    with pytest.raises(loop.BenchError):
        loop.settled_state(held_points(**moves))


def test_settled_state_needs_two_points_and_every_net():
    with pytest.raises(loop.BenchError):
        loop.settled_state(held_points()[:1])
    points = held_points()
    for point in points:
        del point["xpll.ibbuf"]
    with pytest.raises(loop.BenchError):
        loop.settled_state(points)


def test_held_conditions_hold_nets_only():
    held = {"tp": 0.72, "tn": 0.72, "xvco.gp": 1.1}
    lines = loop.held_conditions(held, {"tp", "tn"}, prefix="xpll.")
    assert lines == ".ic v(xpll.tn)=0.72 v(xpll.tp)=0.72"
    with pytest.raises(loop.BenchError):
        loop.held_conditions(held, {"tp", "d2"})
