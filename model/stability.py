# =============================================================================
# stability.py        open-loop gain, bandwidth and phase margin
# =============================================================================

import math

import numpy as np
from scipy import optimize, signal

from model.loop import ModelError


# -----------------------------------------------------------------------------
# Open-loop gain
# -----------------------------------------------------------------------------

def filter_impedance(s, r_ohm, c1_f, c2_f):
    """Z(s) = (1 + s R C1) / (s Ct (1 + s R C1 C2 / Ct)),  Ct = C1 + C2"""
    ct = c1_f + c2_f
    return (1 + s * r_ohm * c1_f) / (s * ct * (1 + s * r_ohm * c1_f * c2_f / ct))


def sample_hold(s, f_ref_hz):
    """H(s) = (1 - exp(-s T)) / (s T),  T = 1 / f_ref"""
    period = 1 / f_ref_hz
    return (1 - np.exp(-s * period)) / (s * period)


def open_loop_gain(f_hz, icp_a, r_ohm, c1_f, c2_f, kvco_hz_v, n, f_ref_hz):
    """G(s) = Icp KVCO Z(s) H(s) / (N s)

    The detector gives Icp / 2 pi per radian and the VCO 2 pi KVCO rad/s per
    volt, so the two factors of 2 pi cancel with KVCO in Hz/V.
    """
    s = 2j * np.pi * np.asarray(f_hz, dtype=float)
    return (icp_a * kvco_hz_v * filter_impedance(s, r_ohm, c1_f, c2_f)
            * sample_hold(s, f_ref_hz) / (n * s))


# -----------------------------------------------------------------------------
# Bandwidth and phase margin
# -----------------------------------------------------------------------------

def unity_gain_hz(icp_a, r_ohm, c1_f, c2_f, kvco_hz_v, n, f_ref_hz):
    """fc with |G(j 2 pi fc)| = 1, searched from 1 kHz to f_ref / 2."""
    def excess(log_f):
        gain = open_loop_gain(10 ** log_f, icp_a, r_ohm, c1_f, c2_f, kvco_hz_v, n, f_ref_hz)
        return math.log10(abs(gain))

    low, high = 3.0, math.log10(f_ref_hz / 2)
    if not (kvco_hz_v > 0 and icp_a > 0):
        raise ModelError(f"loop gain needs positive Icp and KVCO ({icp_a}, {kvco_hz_v})")
    if excess(low) <= 0 or excess(high) >= 0:
        raise ModelError("the open-loop gain does not cross unity between 1 kHz and f_ref / 2")
    return 10 ** optimize.brentq(excess, low, high, xtol=1e-9)


# arg G is returned in (-180, 180], so once the loop's phase passes -180 deg
# the sum 180 + arg G lands near 360. It is folded back into (-180, 180] to
# give the negative margin of an unstable loop. Below f_ref / 2 the phase of
# G stays between -360 and -90 deg, so the fold is never ambiguous.
def phase_margin_deg(fc_hz, icp_a, r_ohm, c1_f, c2_f, kvco_hz_v, n, f_ref_hz):
    """PM = 180 + arg G(j 2 pi fc), in degrees, folded into (-180, 180]"""
    gain = open_loop_gain(fc_hz, icp_a, r_ohm, c1_f, c2_f, kvco_hz_v, n, f_ref_hz)
    margin = 180.0 + math.degrees(np.angle(gain))
    return margin - 360.0 if margin > 180.0 else margin


# -----------------------------------------------------------------------------
# Worst case over the window
# -----------------------------------------------------------------------------

def limit_margin(value, low=None, high=None):
    """Distance inside the nearer limit, negative outside it."""
    margins = []
    if low is not None:
        margins.append(value - low)
    if high is not None:
        margins.append(high - value)
    if not margins:
        raise ModelError("a limit is needed to pick a worst case")
    return min(margins)


def worst_index(values, low=None, high=None):
    """Index of the value furthest outside its limit, or nearest to it where all pass."""
    values = [float(value) for value in values]
    if not values or not all(math.isfinite(value) for value in values):
        raise ModelError(f"no finite values to pick from: {values}")
    return min(range(len(values)), key=lambda k: limit_margin(values[k], low, high))


def worst(values, low=None, high=None):
    """Value furthest outside its limit, or nearest to it where all pass."""
    values = [float(value) for value in values]
    return values[worst_index(values, low, high)]


def loaded_c2(c2_drawn_f, load_points, vctrl):
    """C2 with the VCTRL node load, interpolated over the measured points."""
    points = sorted(load_points)
    return c2_drawn_f + float(np.interp(vctrl, [v for v, _ in points], [c for _, c in points]))


def window_points(table, f_target_hz, window):
    """(band, VCTRL) for each table point of the window, on every band that
    reaches f_target somewhere in the window."""
    low, high = window
    pairs = []
    for band in table.bands:
        vctrl, frequency = table.points(band)
        inside = (vctrl >= low - 1e-9) & (vctrl <= high + 1e-9)
        span = frequency[inside]
        if span.size < 2 or not (span.min() <= f_target_hz <= span.max()):
            continue
        pairs += [(band, float(v)) for v in vctrl[inside]]
    if not pairs:
        raise ModelError(f"no band reaches {f_target_hz / 1e9:.4f} GHz inside the window")
    return pairs


# -----------------------------------------------------------------------------
# Supply step
# -----------------------------------------------------------------------------

# A supply step moves the oscillator by pushing x step at once, and the loop
# pulls the phase back. The output phase is that frequency step through
# E(s) / s^2, E = 1 / (1 + G), with the detector's hold as a first-order Pade
# delay of half a reference period. Peak phase over 2 pi f_vco is the edge
# shift in seconds.
def supply_step_edge_s(pushing_hz_v, step_v, icp_a, r_ohm, c1_f, c2_f, kvco_hz_v, n,
                       f_ref_hz, f_vco_hz):
    """Largest output edge shift after a supply step, in seconds."""
    values = (icp_a, r_ohm, c1_f, kvco_hz_v, n, f_ref_hz, f_vco_hz)
    if not all(math.isfinite(v) and v > 0 for v in values) or not c2_f >= 0:
        raise ModelError(f"supply step needs positive loop values, got {values + (c2_f,)}")
    if not (math.isfinite(pushing_hz_v) and math.isfinite(step_v)):
        raise ModelError(f"pushing {pushing_hz_v} Hz/V and step {step_v} V must be finite")
    ct = c1_f + c2_f
    gain = icp_a * kvco_hz_v / n
    tau_z = r_ohm * c1_f
    tau_p = r_ohm * c1_f * c2_f / ct
    delay = 1 / (4 * f_ref_hz)
    lag = np.polymul([tau_p, 1.0], [delay, 1.0])
    numerator = ct * lag
    denominator = np.polyadd(np.polymul([ct, 0.0, 0.0], lag),
                             gain * np.polymul([tau_z, 1.0], [-delay, 1.0]))
    if np.any(np.real(np.roots(denominator)) >= 0):
        raise ModelError("the loop does not settle after a supply step")
    fc = unity_gain_hz(icp_a, r_ohm, c1_f, c2_f, kvco_hz_v, n, f_ref_hz)
    time = np.linspace(0.0, 20 / fc, 40001)
    _, response = signal.impulse((numerator, denominator), T=time)
    return abs(pushing_hz_v * step_v) * float(np.max(np.abs(response))) / f_vco_hz
