# =============================================================================
# measure.py        edge, frequency, duty, phase and power measures
# =============================================================================
"""Waveform measures shared by the command benches.

Every function raises MeasureError rather than return a made-up value, so a
bench that cannot measure fails.
"""

import math

import numpy as np


class MeasureError(ValueError):
    pass


# -----------------------------------------------------------------------------
# Waveform files
# -----------------------------------------------------------------------------

def read_wrdata(path, names):
    """Columns of an ngspice wrdata file as {name: array}, time under 't'.

    wrdata writes a time column before every vector, so a file of n vectors
    has 2n columns; every time column must match the first.
    """
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: unreadable waveform file ({error})")
    if data.shape[0] < 2:
        raise MeasureError(f"{path}: fewer than two rows")
    if data.shape[1] != 2 * len(names):
        raise MeasureError(f"{path}: {data.shape[1]} columns for {len(names)} vectors")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    time = data[:, 0]
    for column in range(2, data.shape[1], 2):
        if not np.array_equal(data[:, column], time):
            raise MeasureError(f"{path}: time columns differ")
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    waves = {"t": time}
    for index, name in enumerate(names):
        waves[name] = data[:, 2 * index + 1]
    return waves


def _check(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise MeasureError("time and value must be equal 1-D arrays of two or more points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("a sample is not finite")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time does not increase")
    return t, v


# -----------------------------------------------------------------------------
# Edges
# -----------------------------------------------------------------------------

def crossings(t, v, level, edge="rise"):
    """Times at which v crosses level, linearly interpolated."""
    t, v = _check(t, v)
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be rise or fall, not {edge!r}")
    above = v >= level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = v[index], v[index + 1]
    return t[index] + (level - v0) / (v1 - v0) * (t[index + 1] - t[index])


def frequency(t, v, level, start=None, stop=None, least_cycles=2):
    """Mean frequency from the first to the last rising edge in [start, stop]."""
    edges = crossings(t, v, level, "rise")
    edges = _window(edges, start, stop)
    if edges.size < least_cycles + 1:
        raise MeasureError(f"{edges.size} rising edges, need {least_cycles + 1}")
    return (edges.size - 1) / (edges[-1] - edges[0])


def duty(t, v, level, start=None, stop=None, least_cycles=2):
    """Mean high time over whole periods, as a fraction of the period."""
    rises = _window(crossings(t, v, level, "rise"), start, stop)
    falls = crossings(t, v, level, "fall")
    if rises.size < least_cycles + 1:
        raise MeasureError(f"{rises.size} rising edges, need {least_cycles + 1}")
    high = 0.0
    for first, second in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > first) & (falls < second)]
        if inside.size != 1:
            raise MeasureError(f"{inside.size} falling edges in one period")
        high += inside[0] - first
    return high / (rises[-1] - rises[0])


def _window(edges, start, stop):
    if start is not None:
        edges = edges[edges >= start]
    if stop is not None:
        edges = edges[edges <= stop]
    return edges


# -----------------------------------------------------------------------------
# Detector phase error
# -----------------------------------------------------------------------------

def phase_errors(ref_edges, fb_edges, period):
    """FB edge time less its REF edge time, one value per REF edge.

    Each REF edge is paired with the FB edge nearest to it, which must lie
    within half a period; positive means FB lags REF.
    """
    ref_edges = np.asarray(ref_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    if ref_edges.size == 0 or fb_edges.size == 0:
        raise MeasureError("no edges to pair")
    if not period > 0:
        raise MeasureError("period must be positive")
    nearest = np.searchsorted(fb_edges, ref_edges)
    errors = []
    for ref, index in zip(ref_edges, nearest):
        candidates = [fb_edges[k] for k in (index - 1, index) if 0 <= k < fb_edges.size]
        fb = min(candidates, key=lambda edge: abs(edge - ref))
        if abs(fb - ref) >= period / 2:
            raise MeasureError(f"no FB edge within half a period of REF at {ref:.4e} s")
        errors.append(fb - ref)
    return np.array(errors)


def spread(values):
    """Peak-to-peak of a sequence."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise MeasureError("no values")
    return float(values.max() - values.min())


def settled_from(errors, window, limit):
    """First index from which every window of errors spreads at most limit.

    Returns None where the last window still spreads more.
    """
    errors = np.asarray(errors, dtype=float)
    if errors.size < window:
        raise MeasureError(f"{errors.size} cycles, need {window}")
    first = None
    for start in range(errors.size - window, -1, -1):
        if spread(errors[start:start + window]) > limit:
            break
        first = start
    return first


def half_drift(values):
    """Mean of the second half of an even-length sequence less that of the first.

    Each half holds as many even as odd cycles, so a cycle-to-cycle
    alternation does not show as drift.
    """
    values = _even_sequence(values)
    half = values.size // 2
    return float(values[half:].mean() - values[:half].mean())


def alternation(values):
    """Mean of the even-numbered values less that of the odd-numbered ones."""
    values = _even_sequence(values)
    return float(values[0::2].mean() - values[1::2].mean())


def _even_sequence(values):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 2 or values.size % 2:
        raise MeasureError("need a 1-D sequence of an even number of values, two or more")
    if not np.all(np.isfinite(values)):
        raise MeasureError("a value is not finite")
    return values


def worst(values):
    """The value of largest magnitude, sign kept; the first of equal ones."""
    values = [float(value) for value in values]
    if not values:
        raise MeasureError("no values")
    if any(math.isnan(value) for value in values):
        raise MeasureError("a value is not a number")
    return max(values, key=abs)


# -----------------------------------------------------------------------------
# Divider range on a frequency grid
# -----------------------------------------------------------------------------

DIVIDE_STATES = ("divides", "fails", "undecided")


def divide_range(grid, points, centre):
    """Ends of the unbroken run of dividing grid points that holds centre.

    grid is every frequency of the grid; points maps the frequencies that
    were run to one of DIVIDE_STATES. Each side is walked outward from
    centre up to its first point that does not divide. Returns (low, high,
    low_at_end, high_at_end), where an end is None when that side met an
    undecided point and a flag is true where the run reached the grid's own
    end. Returns None when centre itself does not divide.
    """
    grid = [float(value) for value in grid]
    if len(grid) < 2 or any(b <= a for a, b in zip(grid, grid[1:])):
        raise MeasureError("the grid must hold two or more rising frequencies")
    if not all(math.isfinite(value) for value in grid):
        raise MeasureError("a grid frequency is not finite")
    states = {}
    for frequency, state in points.items():
        frequency = float(frequency)
        if state not in DIVIDE_STATES:
            raise MeasureError(f"unknown state {state!r} at {frequency:g}")
        matches = [value for value in grid if math.isclose(value, frequency, rel_tol=1e-9)]
        if not matches:
            raise MeasureError(f"{frequency:g} is not on the grid")
        states[matches[0]] = state
    middle = [value for value in grid if math.isclose(value, float(centre), rel_tol=1e-9)]
    if not middle:
        raise MeasureError(f"the centre {centre:g} is not on the grid")
    start = grid.index(middle[0])
    if grid[start] not in states:
        raise MeasureError("the centre was not run")
    if states[grid[start]] != "divides":
        return None

    ends = []
    for step in (-1, 1):
        index = start
        end, at_end = grid[start], False
        while True:
            index += step
            if index < 0 or index >= len(grid):
                at_end = True
                break
            state = states.get(grid[index])
            if state is None:
                raise MeasureError(f"{grid[index]:g} was not run, though its neighbour divides")
            if state == "fails":
                break
            if state == "undecided":
                end = None
                break
            end = grid[index]
        ends.append((end, at_end))

    (low, low_at_end), (high, high_at_end) = ends
    return low, high, low_at_end, high_at_end


# -----------------------------------------------------------------------------
# Load margin over a list of extra loads
# -----------------------------------------------------------------------------

def load_margin(loads, walks):
    """Largest extra load at which every walk still divides.

    loads is the rising list of extra loads; walks maps each frequency to
    {load: state}, run from the first load upward and stopped at will. A
    walk ends at its first load that fails (an edge), at an undecided load
    or a load not run (a lower bound only), or at the list's end. Returns
    (margin, at_end), the smallest last dividing load over the walks, or
    None when a walk fails at the first load. A smallest value that is only
    a lower bound is no figure either, so that is None too.
    """
    loads = [float(value) for value in loads]
    if len(loads) < 2 or any(b <= a for a, b in zip(loads, loads[1:])):
        raise MeasureError("the loads must be two or more rising values")
    if not all(math.isfinite(value) for value in loads):
        raise MeasureError("a load is not finite")
    if not walks:
        raise MeasureError("no walks")

    ends = []
    for frequency, states in walks.items():
        known = {}
        for load, state in states.items():
            if state not in DIVIDE_STATES:
                raise MeasureError(f"unknown state {state!r} at {frequency:g}, {load:g}")
            matches = [value for value in loads if math.isclose(value, float(load), rel_tol=1e-9)]
            if not matches:
                raise MeasureError(f"{load:g} is not on the load list")
            known[matches[0]] = state
        if loads[0] not in known:
            raise MeasureError(f"{frequency:g} was not run at the first load")
        last, kind = None, "end"
        for index, load in enumerate(loads):
            state = known.get(load)
            if state == "divides":
                last = load
                continue
            kind = "edge" if state == "fails" else "bound"
            if any(value in known for value in loads[index + 1:]):
                raise MeasureError(f"{frequency:g} was run past its first load that did not divide")
            break
        if last is None:
            if kind == "edge":
                return None
            kind = "bound"
        ends.append((last, kind))

    if any(last is None for last, kind in ends):
        return None
    margin = min(last for last, kind in ends)
    if not any(last == margin and kind != "bound" for last, kind in ends):
        return None
    return margin, margin == loads[-1]


# -----------------------------------------------------------------------------
# Power
# -----------------------------------------------------------------------------

def mean_level(t, v, start, stop):
    """Mean of v over [start, stop], trapezoidal average."""
    t, v = _check(t, v)
    if not (t[0] <= start < stop <= t[-1]):
        raise MeasureError("averaging window outside the waveform")
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.interp(times, t, v)
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times)) / (stop - start))


def mean_power(t, current, vdd, start, stop):
    """Mean supply power over [start, stop], trapezoidal average.

    current is the current into the supply source's positive node, as ngspice
    gives it, so a load drawing from the supply shows a negative current.
    """
    return -vdd * mean_level(t, current, start, stop)
