# =============================================================================
# tspc_range.py        divider range figures from the tspc grid
# =============================================================================
import os
import re
import sys
from pathlib import Path

from measure import MeasureError, divide_range

CENTRE_GHZ = 6.4
GRID = re.compile(r"tspc grid GHz:((?:\s+\S+)+)\s*$")
POINT = re.compile(r"tspc point (\S+) GHz: (divides|fails|undecided)\s*$")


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
            try:
                grid = [float(word) for word in match[1].split()]
            except ValueError:
                raise MeasureError(f"grid line not read: {line!r}")
            continue
        match = POINT.match(line)
        if not match:
            raise MeasureError(f"point line not read: {line!r}")
        try:
            frequency = float(match[1])
        except ValueError:
            raise MeasureError(f"point line not read: {line!r}")
        if frequency in points:
            raise MeasureError(f"{frequency:g} GHz reported twice")
        points[frequency] = match[2]
    if grid is None:
        raise MeasureError("no grid line in the log")
    if not points:
        raise MeasureError("no point lines in the log")
    return grid, points


def figures(text):
    """Lines to print: the range ends, or only a note where there is none."""
    grid, points = read_map(text)
    found = divide_range(grid, points, CENTRE_GHZ)
    if found is None:
        state = "undecided" if points.get(CENTRE_GHZ) == "undecided" else "not divided"
        return [f"{CENTRE_GHZ:g} GHz is {state}, so no range is printed"]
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
    return lines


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
