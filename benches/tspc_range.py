# =============================================================================
# tspc_range.py        divider range figures from the tspc grid
# =============================================================================
import os
import re
import sys
from pathlib import Path

from measure import MeasureError, divide_range, load_margin

CENTRE_GHZ = 6.4
GRID = re.compile(r"tspc grid GHz:((?:\s+\S+)+)\s*$")
POINT = re.compile(r"tspc point (\S+) GHz: (divides|fails|undecided)\s*$")
LOADS = re.compile(r"tspc margin fF:((?:\s+\S+)+)\s*$")
MARGIN = re.compile(r"tspc margin (\S+) GHz (\S+) fF: (divides|fails|undecided)\s*$")


def numbers(words, line, what):
    """Floats from the fields of one log line."""
    try:
        return [float(word) for word in words]
    except ValueError:
        raise MeasureError(f"{what} not read: {line!r}")


def read_map(text):
    """The grid and the state of every point run, from the deck's log."""
    grid, points = None, {}
    for line in text.splitlines():
        if not line.startswith("tspc grid") and not line.startswith("tspc point"):
            continue
        if line.startswith("tspc grid"):
            match = GRID.match(line)
            if not match or grid is not None:
                raise MeasureError(f"grid line not read: {line!r}")
            grid = numbers(match[1].split(), line, "grid line")
            continue
        match = POINT.match(line)
        if not match:
            raise MeasureError(f"point line not read: {line!r}")
        [frequency] = numbers([match[1]], line, "point line")
        if frequency in points:
            raise MeasureError(f"{frequency:g} GHz reported twice")
        points[frequency] = match[2]
    if grid is None:
        raise MeasureError("no grid line in the log")
    if not points:
        raise MeasureError("no point lines in the log")
    return grid, points


def read_margin(text):
    """The load list and each frequency's walk, from the deck's log."""
    loads, walks = None, {}
    for line in text.splitlines():
        if not line.startswith("tspc margin"):
            continue
        match = LOADS.match(line)
        if match:
            if loads is not None:
                raise MeasureError(f"second load list: {line!r}")
            loads = numbers(match[1].split(), line, "load list")
            continue
        match = MARGIN.match(line)
        if not match:
            raise MeasureError(f"margin line not read: {line!r}")
        frequency, load = numbers(match.group(1, 2), line, "margin line")
        walk = walks.setdefault(frequency, {})
        if load in walk:
            raise MeasureError(f"{frequency:g} GHz at {load:g} fF reported twice")
        walk[load] = match[3]
    if loads is None:
        raise MeasureError("no load list in the log")
    return loads, walks


def margin_lines(text):
    """ck_margin_ff, or a note where there is no figure."""
    loads, walks = read_margin(text)
    if not walks:
        return ["no margin runs, so no ck_margin_ff is printed"]
    found = load_margin(loads, walks)
    if found is None:
        return ["a walk fails at its first load or ends undecided, so no ck_margin_ff is printed"]
    margin, at_end = found
    lines = [f"ck_margin_ff = {margin:g}"]
    if at_end:
        lines.append("ck_margin_ff is the load list's largest value, not an edge")
    return lines


def figures(text):
    """Lines to print: the range ends, or only a note where there is none."""
    grid, points = read_map(text)
    found = divide_range(grid, points, CENTRE_GHZ)
    if found is None:
        state = "undecided" if points.get(CENTRE_GHZ) == "undecided" else "not divided"
        return [f"{CENTRE_GHZ:g} GHz is {state}, so no range is printed"] + margin_lines(text)
    low, high, low_at_end, high_at_end = found
    lines = []
    if low is None:
        lines.append("an undecided point below 6.4 GHz leaves the low end open")
    else:
        lines.append(f"f_min_ghz = {low:g}")
        if low_at_end:
            lines.append("f_min_ghz is the grid's lowest point, not an edge")
    if high is None:
        lines.append("an undecided point above 6.4 GHz leaves the high end open")
    else:
        lines.append(f"f_max_ghz = {high:g}")
        if high_at_end:
            lines.append("f_max_ghz is the grid's highest point, not an edge")
    return lines + margin_lines(text)


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("tspc_range: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    log = Path(folder) / "run.log"
    try:
        text = log.read_text()
        lines = figures(text)
    except (OSError, MeasureError) as error:
        print(f"tspc_range: {log}: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
