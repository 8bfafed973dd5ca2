import math
from pathlib import Path

from .errors import TrimError, WindowMissed

COLUMNS = ("time", "v(vdd)", "v(vok)", "v(bod)")


def read_waveform(path):
    """Columns time, v(vdd), v(vok) and v(bod) of an ngspice wrdata file (single scale, with names)."""
    path = Path(path)
    if not path.is_file():
        raise TrimError(f"ngspice wrote no waveform {path}")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines or tuple(word.lower() for word in lines[0]) != COLUMNS:
        raise TrimError(f"{path}: expected the columns {' '.join(COLUMNS)} on the first line")

    rows = []
    for number, words in enumerate(lines[1:], 2):
        try:
            row = tuple(float(word) for word in words)
        except ValueError:
            row = ()
        if len(row) != len(COLUMNS) or not all(map(math.isfinite, row)):
            raise TrimError(f"{path}:{number}: cannot read '{' '.join(words)}' as {len(COLUMNS)} numbers")
        if rows and row[0] < rows[-1][0]:
            raise TrimError(f"{path}:{number}: time runs backwards")
        rows.append(row)
    if len(rows) < 2:
        raise TrimError(f"{path}: fewer than two time points")
    return tuple(map(list, zip(*rows)))


def crossing(time, vdd, output, after=0.0, rises=True, name="vok"):
    """Supply at the first instant after the given time where the output passes vdd/2, upwards
    when rises is set and downwards otherwise.

    The output must lie on the starting side at the first point at or after that time, else the
    edge came before the window and WindowMissed is raised, as it is when there is none.
    """
    if not len(time) == len(vdd) == len(output):
        raise TrimError(f"time, vdd and {name} differ in length")
    points = [index for index, instant in enumerate(time) if instant >= after]
    if len(points) < 2:
        raise TrimError(f"the waveform ends before {after:g} s")

    sign = 1 if rises else -1
    margin = [sign * (level - supply / 2) for supply, level in zip(vdd, output)]
    first = points[0]
    if margin[first] >= 0:
        state = "high" if rises else "low"
        raise WindowMissed(f"{name} was already {state} at the start of the window ({vdd[first]:.4f} V)", early=True)
    for index in points[1:]:
        if margin[index - 1] < 0 <= margin[index]:
            fraction = margin[index - 1] / (margin[index - 1] - margin[index])
            return vdd[index - 1] + fraction * (vdd[index] - vdd[index - 1])
    direction = "rose" if rises else "fell"
    raise WindowMissed(f"{name} never {direction} through vdd/2 up to the window's end at {vdd[-1]:.4f} V", early=False)


def highest(time, vdd, values, start, until, name="vok"):
    """Highest of values from the first instant at which vdd reaches start up to the end, which
    must come at until or later."""
    if not len(time) == len(vdd) == len(values):
        raise TrimError(f"time, vdd and {name} differ in length")
    if not time or time[-1] < until:
        raise TrimError(f"the waveform ends before {until:g} s")
    first = next((index for index, supply in enumerate(vdd) if supply >= start), None)
    if first is None:
        raise TrimError(f"the supply never reached {start:g} V, so {name} has no window")
    return max(values[first:])
