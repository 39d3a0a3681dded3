# =============================================================================
# test_model.py        loop equations, worst pick, inputs, phase flag
# =============================================================================

import math
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.integrate import solve_ivp

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import blocks, loop, stability  # noqa: E402
from model.loop import BandTable, LoopParams, ModelError, PhaseLoop  # noqa: E402

F_REF = 200e6
N     = 32
KVCO  = 650e6


def linear_table(kvco=KVCO):
    rows = []
    for band in range(8):
        for vctrl in np.round(np.arange(0.30, 0.851, 0.05), 3):
            rows.append((band, vctrl, N * F_REF + (3 - band) * 150e6 + kvco * (vctrl - 0.575)))
    return BandTable(rows)


def params(icp=130e-6):
    return LoopParams([icp] * 4, [icp] * 4, 8.85e3, 18e-12, 1.2e-12)


# -----------------------------------------------------------------------------
# Known answer
# -----------------------------------------------------------------------------

# R 10 kohm, C1 15 pF, C2 1 pF put the pole 16 times above the zero, so the
# phase peaks at fc = 4 fz = 4.2441 MHz with atan 4 - atan 1/4 = 61.928 deg.
# |Z| there is 4 / (w Ct), so Icp KVCO = N w^2 Ct / (4 |H|) puts fc exactly on
# the peak. The detector's hold then takes 180 fc / f_ref = 3.820 deg off.
def textbook_loop(f_ref):
    r, c1, c2 = 10e3, 15e-12, 1e-12
    omega = 4 / (r * c1)
    half = omega / (2 * f_ref)
    hold = math.sin(half) / half
    gain = N * omega ** 2 * (c1 + c2) / (4 * hold)
    return r, c1, c2, gain, omega / (2 * math.pi)


def test_textbook_bandwidth_and_margin():
    r, c1, c2, gain, fc_expected = textbook_loop(F_REF)
    icp = 100e-6
    fc = stability.unity_gain_hz(icp, r, c1, c2, gain / icp, N, F_REF)
    pm = stability.phase_margin_deg(fc, icp, r, c1, c2, gain / icp, N, F_REF)
    assert fc_expected == pytest.approx(4.2441e6, rel=1e-4)
    assert fc == pytest.approx(fc_expected, rel=1e-6)
    assert pm == pytest.approx(61.928 - 3.820, abs=0.01)


def test_margin_without_hold():
    r, c1, c2, gain, fc_expected = textbook_loop(1e15)
    fc = stability.unity_gain_hz(1e-4, r, c1, c2, gain / 1e-4, N, 1e15)
    assert fc == pytest.approx(fc_expected, rel=1e-6)
    assert stability.phase_margin_deg(fc, 1e-4, r, c1, c2, gain / 1e-4, N, 1e15) == \
        pytest.approx(61.928, abs=0.01)


# With R near zero the filter is C1 + C2 alone, so the loop is a double
# integrator and the only phase left at fc is the hold's lag of 180 fc / f_ref.
# The margin is that lag with a minus sign, not 360 deg less it.
def test_margin_of_unstable_loop_is_negative():
    r, c1, c2, icp = 1e-3, 15e-12, 1e-12, 100e-6
    kvco = N * (2 * math.pi * 3e6) ** 2 * (c1 + c2) / icp
    fc = stability.unity_gain_hz(icp, r, c1, c2, kvco, N, F_REF)
    pm = stability.phase_margin_deg(fc, icp, r, c1, c2, kvco, N, F_REF)
    assert fc == pytest.approx(3e6, rel=0.01)
    assert pm == pytest.approx(-180 * fc / F_REF, abs=0.01)
    assert -3.0 < pm < -2.5


# -----------------------------------------------------------------------------
# Worst pick
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("values, expected", [
    ([3.0, 5.5], 5.5), ([5.5, 3.0], 5.5),
    ([6.2, 2.3], 6.2), ([2.3, 6.2], 6.2),
    ([2.5, 4.0], 2.5), ([4.0, 2.5], 2.5),
])
def test_worst_bandwidth(values, expected):
    assert stability.worst(values, 2.4, 5.6) == expected


@pytest.mark.parametrize("values, expected", [([56.0, 70.0], 56.0), ([70.0, 56.0], 56.0),
                                              ([54.0, 53.0], 53.0), ([53.0, 54.0], 53.0),
                                              ([-2.5, 43.4], -2.5), ([43.4, -2.5], -2.5)])
def test_worst_phase_margin(values, expected):
    assert stability.worst(values, 55.0) == expected


@pytest.mark.parametrize("values, expected", [([60.0, 43.4, 55.2], 1), ([55.2, 60.0, 43.4], 2),
                                              ([3.0, 5.9, 2.3], 1), ([2.3, 3.0, 5.9], 2)])
def test_worst_index(values, expected):
    low, high = (55.0, None) if max(values) > 10 else (2.4, 5.6)
    assert stability.worst_index(values, low, high) == expected


def test_worst_needs_values():
    with pytest.raises(ModelError):
        stability.worst([], 2.4, 5.6)
    with pytest.raises(ModelError):
        stability.worst([float("nan"), 3.0], 2.4, 5.6)


# -----------------------------------------------------------------------------
# Inputs that must fail
# -----------------------------------------------------------------------------

def test_missing_table(tmp_path):
    with pytest.raises(ModelError):
        BandTable.from_csv(tmp_path / "none.csv")


@pytest.mark.parametrize("text", [
    "",
    "band,vctrl,f_hz\n0,0.3,6e9\n0,0.4,6.1e9\n",
    "band,vctrl_v,f_hz\n0,0.3,6e9\n0,0.4\n",
    "band,vctrl_v,f_hz\n0,0.3,6e9\n0,0.4,fast\n",
    "band,vctrl_v,f_hz\n0,0.3,6e9\n",
    "band,vctrl_v,f_hz\n0,0.3,6e9\n0,0.3,6.1e9\n",
    "band,vctrl_v,f_hz\n0,0.3,6e9\n0,0.4,-6.1e9\n",
])
def test_garbled_table(tmp_path, text):
    path = tmp_path / "table.csv"
    path.write_text(text)
    with pytest.raises(ModelError):
        BandTable.from_csv(path)


def test_table_round_trip(tmp_path):
    table = linear_table()
    table.to_csv(tmp_path / "table.csv", ["generated for a test"])
    again = BandTable.from_csv(tmp_path / "table.csv")
    assert again.frequency(5, 0.61) == pytest.approx(table.frequency(5, 0.61), rel=1e-9)
    assert again.kvco(5, 0.61) == pytest.approx(KVCO, rel=1e-6)
    assert again.frequency(5, 2.0) == again.frequency(5, 0.85)


def test_missing_params(tmp_path):
    with pytest.raises(ModelError):
        LoopParams.from_json(tmp_path / "none.json")


@pytest.mark.parametrize("text", [
    "{",
    "[1, 2]",
    '{"icp_up_a": [1e-4, 1e-4, 1e-4, 1e-4], "icp_dn_a": [1e-4, 1e-4, 1e-4, 1e-4], "r_ohm": 9e3}',
    '{"icp_up_a": [1e-4, 1e-4, 1e-4], "icp_dn_a": [1e-4, 1e-4, 1e-4, 1e-4], '
    '"r_ohm": 9e3, "c1_f": 1.8e-11, "c2_f": 1.2e-12}',
    '{"icp_up_a": [1e-4, 1e-4, 1e-4, 1e-4], "icp_dn_a": [1e-4, 1e-4, 1e-4, 1e-4], '
    '"r_ohm": -9e3, "c1_f": 1.8e-11, "c2_f": 1.2e-12}',
    '{"icp_up_a": [1e-4, 1e-4, 1e-4, 1e-4], "icp_dn_a": [1e-4, 1e-4, 1e-4, 1e-4], '
    '"r_ohm": 9e3, "c1_f": 1.8e-11, "c2_f": 1.2e-12, "c3_f": 1e-12}',
    '{"icp_up_a": [1e-4, 1e-4, 1e-4, 1e-4], "icp_dn_a": [1e-4, 1e-4, 1e-4, 1e-4], '
    '"r_ohm": 9e3, "c1_f": 1.8e-11, "c2_f": 1.2e-12, "phase_flag_s": 0}',
])
def test_garbled_params(tmp_path, text):
    path = tmp_path / "params.json"
    path.write_text(text)
    with pytest.raises(ModelError):
        LoopParams.from_json(path)


def test_params_round_trip(tmp_path):
    params().to_json(tmp_path / "params.json", "generated for a test")
    assert LoopParams.from_json(tmp_path / "params.json") == params()


def test_agreement_inputs():
    assert loop.agreement_pct([0, -300e-12], [0, -240e-12, 5.0], 300e-12) == pytest.approx(20.0)
    with pytest.raises(ModelError):
        loop.agreement_pct([], [1e-12], 300e-12)
    with pytest.raises(ModelError):
        loop.agreement_pct([1e-12], [1e-12], 0.0)


# -----------------------------------------------------------------------------
# Start offset
# -----------------------------------------------------------------------------

def averaged_loop(p, kvco, offset_hz, cycles):
    """Continuous pump-averaged loop, voltages from lock, phase error in
    seconds with FB late positive. FB slips by (f - f0) / f0 of each second."""
    icp = p.icp_a(1)
    period = 1 / p.f_ref_hz
    f0 = p.n * p.f_ref_hz

    def rates(_, state):
        v2, v1, error = state
        current = icp * error / period
        return [(current - (v2 - v1) / p.r_ohm) / p.c2_f,
                (v2 - v1) / (p.r_ohm * p.c1_f),
                -kvco * v2 / f0]

    shift = offset_hz / kvco
    times = period * np.arange(cycles + 1)
    solution = solve_ivp(rates, (0, times[-1]), [shift, shift, 0.0], t_eval=times,
                         rtol=1e-10, atol=1e-18, max_step=period / 20)
    return solution.y[2][1:]


def offset_run(offset_hz, cycles):
    p = params()
    table = linear_table()
    run = PhaseLoop(p, table)
    lock = table.lock_voltage(3, N * F_REF)
    run.reset(lock + offset_hz / KVCO)
    ref, fb = [], []
    for _ in range(cycles + 1):
        ref.append(run.time)
        run.advance(3, 1, False)
        fb += run.fb_edges
    return loop.phase_errors(ref, fb)[1:cycles + 1]


def test_start_offset_first_cycle():
    # 5 MHz fast runs FB 5 ns x 5 MHz / 6.4 GHz = 3.906 ps early on the first edge
    errors = offset_run(5e6, 1) - offset_run(0.0, 1)
    assert errors[0] == pytest.approx(-5e-9 * 5e6 / (N * F_REF), rel=1e-3, abs=0)


def test_start_offset_trajectory():
    cycles = 200
    moved = offset_run(5e6, cycles) - offset_run(0.0, cycles)
    expected = averaged_loop(params(), KVCO, 5e6, cycles)
    peak = np.max(np.abs(expected))
    assert np.argmax(np.abs(moved)) == pytest.approx(np.argmax(np.abs(expected)), abs=2)
    assert np.max(np.abs(moved - expected)) < 0.02 * peak
    assert abs(moved[-1]) < 0.02 * peak


# -----------------------------------------------------------------------------
# Phase step
# -----------------------------------------------------------------------------

def test_step_starts_at_minus_step_and_settles():
    errors = loop.step_response(params(), linear_table(), 3, 0.575, 1, 300e-12, 300)
    assert errors[0] == pytest.approx(-300e-12, abs=0.5e-12)
    assert abs(errors[-1]) < 3e-12
    assert np.all(errors[:5] < 0)


def test_hold_pulls_to_vhold():
    p = params()
    run = PhaseLoop(p, linear_table())
    run.reset(0.75)
    for _ in range(400):
        run.advance(3, 1, True)
    assert run.vctrl == pytest.approx(p.vhold_v, abs=1e-3)


# -----------------------------------------------------------------------------
# Phase error and flag
# -----------------------------------------------------------------------------

def free_run(p, ratio, cycles):
    """Pump off, VCO at ratio times N F_REF from FB at time 0; (errors, flags)."""
    table = linear_table()
    run = PhaseLoop(p, table)
    run.reset(table.lock_voltage(3, ratio * N * F_REF))
    errors, flags = [], []
    for _ in range(cycles):
        run.advance(3, 1, False, pump_on=False)
        errors.append(run.error)
        flags.append(run.phok)
    return np.array(errors), np.array(flags), run


# 0.1 % slow puts FB edge k at k T / 0.999, closing an UP pulse of k T / 999
def test_slow_vco_gives_growing_up_pulses():
    errors, _, _ = free_run(params(), 0.999, 12)
    period = 1 / F_REF
    assert errors[0] == 0.0
    assert errors[1:] == pytest.approx(np.arange(1, 12) * period / 999, rel=1e-6)


# 0.1 % fast opens DN k T / 1001 before REF edge k + 1, still open at the period's end
def test_fast_vco_gives_growing_dn_pulses():
    errors, _, _ = free_run(params(), 1.001, 12)
    period = 1 / F_REF
    assert errors == pytest.approx(-np.arange(1, 13) * period / 1001, rel=1e-6)


@pytest.mark.parametrize("threshold, first_clear", [(140e-12, 28), (50e-12, 10)])
def test_flag_clears_at_threshold(threshold, first_clear):
    p = params()
    p.phase_flag_s = threshold
    _, flags, _ = free_run(p, 0.999, 40)
    assert flags[:first_clear].all()
    assert not flags[first_clear:].any()


def test_flag_held_under_hold():
    _, flags, run = free_run(params(), 0.999, 40)
    error = run.error
    for _ in range(5):
        run.advance(3, 1, True)
    assert run.error == error
    assert not run.phok
    run.reset()
    run.phok = True
    run.advance(3, 1, True)
    assert run.phok and run.error == error


def locked_error(offset_s, cycles=1500, threshold=140e-12):
    p = params()
    p.phase_flag_s = threshold
    table = linear_table()
    run = PhaseLoop(p, table, offset_s)
    run.reset(table.lock_voltage(3, N * F_REF))
    for _ in range(cycles):
        run.advance(3, 1, False)
    return run.error, run.phok


@pytest.mark.parametrize("offset", [73e-12, -73e-12])
def test_offset_sets_static_phase_error(offset):
    error, flag = locked_error(offset)
    assert error == pytest.approx(offset, abs=1e-12)
    assert flag
    assert not locked_error(offset, threshold=60e-12)[1]


# -----------------------------------------------------------------------------
# Block measurements
# -----------------------------------------------------------------------------

def ramp_tank(f_of_v, amplitude=0.8, step=1e-12, drag=0.0, ripple=0.0, gate_sign=1.0):
    """Tank difference voltage under the bench's VCTRL ramp, phase integrated.

    drag lifts the varactor gates with the ramp's direction, so the tank sees
    VCTRL less the drag, and the gate vector returned carries the drag times
    gate_sign. ripple adds a second-harmonic ripple to the VCTRL returned.
    The ramp is held 5 ns at its foot, so the cycles fall on the fit windows
    as the tolerances below were set for.
    """
    corners, stop = blocks.ramp_corners(5e-9)
    t = np.arange(0, stop, step)
    vctrl = np.interp(t, *zip(*corners))
    lift = drag * np.sign(np.gradient(vctrl, t))
    seen = vctrl - lift
    phase = np.concatenate(([0.0], np.cumsum(0.5 * (f_of_v(seen[1:]) + f_of_v(seen[:-1])) * step)))
    vctrl = vctrl + ripple * np.cos(4 * np.pi * phase)
    gate = 1.05 + gate_sign * lift
    return t, amplitude * np.sin(2 * np.pi * phase), vctrl, gate, phase


def test_tuning_curve_known_slope():
    t, vd, vctrl, gate, _ = ramp_tank(lambda v: 6.4e9 + 800e6 * (v - 0.575))
    frequencies, swing = blocks.tuning_curve(t, vd, vctrl, gate, 1.05)
    expected = 6.4e9 + 800e6 * (blocks.TABLE_POINTS - 0.575)
    assert np.max(np.abs(frequencies - expected)) < 1e6
    assert swing == pytest.approx(0.8, rel=0.01)


@pytest.mark.parametrize("drag, ripple", [(0.03, 0.0), (0.0, 0.02)])
def test_tuning_curve_cancels_drag_and_ripple(drag, ripple):
    def f_of_v(v):
        return 6.4e9 + 800e6 * (v - 0.575)
    t, vd, vctrl, gate, _ = ramp_tank(f_of_v, drag=drag, ripple=ripple)
    frequencies, _ = blocks.tuning_curve(t, vd, vctrl, gate, 1.05)
    assert np.max(np.abs(frequencies - f_of_v(blocks.TABLE_POINTS))) < 1e6


# On a curved tuning curve the mean of the up and down fits keeps an error of
# f'' drag^2 / 2 (29 MHz here), which only the gate reference removes. A gate
# read with the wrong sign doubles the drag instead. The straight-line fit
# over +-FIT_HALF itself reads f'' FIT_HALF^2 / 6 (2.4 MHz) low.
def curved(v):
    return 6.4e9 + 800e6 * (v - 0.575) - 8e9 * (v - 0.575) ** 2


def curved_fit():
    return curved(blocks.TABLE_POINTS) - 8e9 * blocks.FIT_HALF ** 2 / 3


def test_tuning_curve_refers_to_the_gates():
    t, vd, vctrl, gate, _ = ramp_tank(curved, drag=0.06)
    frequencies, _ = blocks.tuning_curve(t, vd, vctrl, gate, 1.05)
    assert np.max(np.abs(frequencies - curved_fit())) < 0.5e6


@pytest.mark.parametrize("gate_sign", [0.0, -1.0])
def test_tuning_curve_without_gate_reference_is_off(gate_sign):
    t, vd, vctrl, gate, _ = ramp_tank(curved, drag=0.06, gate_sign=gate_sign)
    frequencies, _ = blocks.tuning_curve(t, vd, vctrl, gate, 1.05)
    assert np.max(np.abs(frequencies - curved_fit())) > 10e6


def test_tuning_curve_dead_tank_fails():
    t, vd, vctrl, gate, _ = ramp_tank(lambda v: 6.4e9 + 0 * v, amplitude=0.1)
    with pytest.raises(blocks.BenchError):
        blocks.tuning_curve(t, vd, vctrl, gate, 1.05)


@pytest.mark.parametrize("ratio", [32, 16])
def test_divide_counts(ratio):
    t, vd, _, _, phase = ramp_tank(lambda v: 6.4e9 + 800e6 * (v - 0.575))
    fb = np.where(np.mod(phase - 0.3, ratio) < ratio / 2, 1.2, 0.0)
    assert set(blocks.divide_counts(t, vd, fb, 1.2)) == {ratio}


def test_divide_counts_half_cycle_fails():
    t, vd, _, _, phase = ramp_tank(lambda v: 6.4e9 + 0 * v)
    edges = 0.3 + np.array([0.0, 32.0, 64.5, 96.5])
    fb = np.zeros_like(t)
    for edge in edges:
        fb[(phase >= edge) & (phase < edge + 16)] = 1.2
    with pytest.raises(blocks.BenchError):
        blocks.divide_counts(t, vd, fb, 1.2)


def test_filter_fit_known_values():
    f = np.logspace(3, 10, 141)
    s = 2j * np.pi * f
    r, c1, c2 = 8.85e3, 18e-12, 0.15e-12
    fitted = blocks.fit_filter(f, s * c2 + s * c1 / (1 + s * r * c1))
    assert fitted == pytest.approx((r, c1, c2), rel=1e-4, abs=0)


def test_filter_fit_wrong_shape_fails():
    f = np.logspace(3, 10, 141)
    s = 2j * np.pi * f
    with pytest.raises(blocks.BenchError):
        blocks.fit_filter(f, s * 1e-12 + 1e-4)


def test_garbled_wrdata(tmp_path):
    path = tmp_path / "run.data"
    path.write_text("0 1 0\n1 2 1\n")
    with pytest.raises(blocks.BenchError):
        blocks.read_columns(path, 2)
    with pytest.raises(blocks.BenchError):
        blocks.read_columns(tmp_path / "none.data", 1)


# -----------------------------------------------------------------------------
# Supply step
# -----------------------------------------------------------------------------

# With C2 = 0 and no hold, E(s) / s^2 = 1 / (s^2 + 2 zeta wn s + wn^2), whose
# impulse response peaks at exp(-zeta acos(zeta) / sqrt(1 - zeta^2)) / wn.
def test_supply_step_known_answer():
    icp, r, c1, kvco = 100e-6, 10e3, 15e-12, 700e6
    wn = math.sqrt(icp * kvco / N / c1)
    zeta = r * c1 * wn / 2
    peak = math.exp(-zeta * math.acos(zeta) / math.sqrt(1 - zeta ** 2)) / wn
    expected = 100e6 * 0.01 * peak / 6.4e9
    edge = stability.supply_step_edge_s(100e6, 0.01, icp, r, c1, 0.0, kvco, N, 1e15, 6.4e9)
    assert zeta == pytest.approx(0.906, abs=0.001)
    assert edge == pytest.approx(expected, rel=0.005)


def test_supply_step_scales_with_pushing_not_its_sign():
    args = (0.01, 130e-6, 8.85e3, 18e-12, 1.2e-12, 700e6, N, F_REF, 6.4e9)
    one = stability.supply_step_edge_s(-150e6, *args)
    two = stability.supply_step_edge_s(300e6, *args)
    assert two == pytest.approx(2 * one, rel=1e-6)
    assert 5e-12 < one < 12e-12


@pytest.mark.parametrize("bad", [dict(icp_a=0.0), dict(r_ohm=float("nan")), dict(c2_f=-1e-12),
                                 dict(pushing_hz_v=float("inf"))])
def test_supply_step_bad_inputs_fail(bad):
    values = dict(pushing_hz_v=100e6, step_v=0.01, icp_a=130e-6, r_ohm=8.85e3, c1_f=18e-12,
                  c2_f=1.2e-12, kvco_hz_v=700e6, n=N, f_ref_hz=F_REF, f_vco_hz=6.4e9)
    values.update(bad)
    with pytest.raises(ModelError):
        stability.supply_step_edge_s(**values)


def test_supply_step_unstable_loop_fails():
    with pytest.raises(ModelError):
        stability.supply_step_edge_s(100e6, 0.01, 130e-6, 1e-3, 18e-12, 1.2e-12, 700e6, N,
                                     F_REF, 6.4e9)


# -----------------------------------------------------------------------------
# Held points of the tuning session
# -----------------------------------------------------------------------------

def held_tank(f_of_t, amplitude=0.8):
    t = np.arange(0, 30e-9, 3.125e-12)
    phase = np.concatenate(([0.0], np.cumsum(0.5 * (f_of_t(t[1:]) + f_of_t(t[:-1])) * 3.125e-12)))
    return t, amplitude * np.sin(2 * np.pi * phase + 0.3), 1.1 + 0.01 * np.sin(4 * np.pi * phase)


def test_held_point_known_answer():
    for f in (6.4e9, 6.41e9):
        t, vd, gate = held_tank(lambda t: f + 0 * t)
        frequency, bias = blocks.held_point(t, vd, gate, 20e-9, 22e-9)
        assert frequency == pytest.approx(f, rel=2e-5)
        assert bias == pytest.approx(1.1, abs=1e-3)


def test_held_point_dead_tank_fails():
    t, vd, gate = held_tank(lambda t: 6.4e9 + 0 * t, amplitude=0.1)
    with pytest.raises(blocks.BenchError):
        blocks.held_point(t, vd, gate, 20e-9, 22e-9)


# 3 MHz/ns, as a tank 10 ns after power-up at 1.14 V
def test_held_point_still_settling_fails():
    t, vd, gate = held_tank(lambda t: 6.4e9 + 3e6 * t / 1e-9)
    with pytest.raises(blocks.BenchError):
        blocks.held_point(t, vd, gate, 20e-9, 22e-9)


def test_held_point_short_window_fails():
    t, vd, gate = held_tank(lambda t: 1e9 + 0 * t)
    with pytest.raises(blocks.BenchError):
        blocks.held_point(t, vd, gate, 20e-9, 22e-9)


def test_reach_at_the_window_ends():
    assert blocks.reaches(blocks.F_VCO + 5e6, blocks.WINDOW[0])
    assert not blocks.reaches(blocks.F_VCO + 15e6, blocks.WINDOW[0])
    assert blocks.reaches(blocks.F_VCO - 5e6, blocks.WINDOW[1])
    assert not blocks.reaches(blocks.F_VCO - 15e6, blocks.WINDOW[1])


def test_band_switch_settling():
    assert blocks.switch_settle(2, 3) == blocks.SETTLE_BIT0
    assert blocks.switch_settle(3, 4) == blocks.SETTLE_BIT2
    assert blocks.switch_settle(1, 2) == blocks.SETTLE_BIT1
    assert blocks.switch_settle(7, 6) == blocks.SETTLE_BIT0


def test_load_steps_follow_each_other():
    steps, stop = blocks.load_steps()
    assert [point for point, *_ in steps] == list(blocks.LOAD_POINTS)
    assert steps[0][3] == blocks.LOAD_WAIT
    assert all(b[3] - a[3] == pytest.approx(blocks.LOAD_AFTER + blocks.LOAD_MOVE)
               for a, b in zip(steps[:-1], steps[1:]))
    assert stop == pytest.approx(steps[-1][3] + blocks.LOAD_AFTER)


# -----------------------------------------------------------------------------
# VCTRL load from the charge over a step
# -----------------------------------------------------------------------------

# A 1.08 pF load stepped by 20 mV from LOAD_WAIT over 2 ns, under a ripple
# charge ten times larger at the tank frequency and a steady leakage.
def load_run(capacitance=1.08e-12, step=0.02, leak_a=0.0, f=6.4e9):
    t = np.arange(0, blocks.LOAD_WAIT + 4e-9, 3.125e-12)
    ramp = np.clip((t - blocks.LOAD_WAIT) / 2e-9, 0.0, 1.0)
    vd = 0.8 * np.sin(2 * np.pi * f * t + 0.4)
    q = (capacitance * step * ramp + 10 * capacitance * abs(step) * np.sin(2 * np.pi * f * t)
         + leak_a * t)
    return t, q, vd


def test_step_capacitance_known_answer():
    for capacitance in (0.8e-12, 1.3e-12):
        t, q, vd = load_run(capacitance)
        assert blocks.step_capacitance(t, q, vd, 0.02) == pytest.approx(capacitance, rel=2e-3, abs=0)


def test_step_capacitance_falling_step_is_positive():
    t, q, vd = load_run(0.84e-12, step=-0.02)
    assert blocks.step_capacitance(t, q, vd, -0.02) == pytest.approx(0.84e-12, rel=2e-3, abs=0)


def test_step_capacitance_takes_off_the_drift():
    for leak in (1e-6, -1e-6):
        t, q, vd = load_run(leak_a=leak)
        assert blocks.step_capacitance(t, q, vd, 0.02) == pytest.approx(1.08e-12, rel=2e-3, abs=0)


def test_step_capacitance_dead_or_garbled_run_fails():
    t, q, vd = load_run()
    with pytest.raises(blocks.BenchError):
        blocks.step_capacitance(t, q, np.where(t > blocks.LOAD_WAIT - 6e-9, 0.0, vd), 0.02)
    q[len(q) // 2] = np.nan
    with pytest.raises(blocks.BenchError):
        blocks.step_capacitance(t, q, vd, 0.02)
