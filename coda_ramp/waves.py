"""Waveform tables written by ngspice's wrdata, and the crossings measured on them."""

import math
import os
import sys
from pathlib import Path

import numpy as np


def read_table(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by vector name."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such waveform file")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 3:
        raise ValueError(f"{path}: fewer than two rows of data")
    names = [name.lower() for name in lines[0]]
    if len(set(names)) != len(names) or any(_is_number(name) for name in names):
        raise ValueError(f"{path}: the first line is not a header of vector names (set wr_vecnames)")
    rows = []
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(names):
            raise ValueError(f"{path}:{number}: {len(words)} values under {len(names)} names")
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number in {' '.join(words)[:80]}") from None
        if not all(map(math.isfinite, row)):
            raise ValueError(f"{path}:{number}: a value is not finite")
        rows.append(row)
    data = np.array(rows)
    return {name: data[:, index] for index, name in enumerate(names)}


def _is_number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True


def run_file(name):
    """A file in this run's folder ($SIGNOFF_DIR), which must be set."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise ValueError("SIGNOFF_DIR is not set, so there is no run folder to read")
    return Path(folder) / name


def column(table, name):
    """One column, named as in the deck (v(x) and x both find v(x))."""
    for key in (name.lower(), f"v({name.lower()})"):
        if key in table:
            return table[key]
    raise ValueError(f"no column {name} among {', '.join(table)}")


def crossings(t, y, level, edge="rise"):
    """Times at which y passes level, by linear interpolation. edge is rise, fall or both."""
    if edge not in ("rise", "fall", "both"):
        raise ValueError(f"edge is rise, fall or both, not {edge!r}")
    t, y = np.asarray(t, float), np.asarray(y, float) - level
    if t.shape != y.shape or t.size < 2:
        raise ValueError("crossings needs two equal vectors of two points or more")
    if np.any(np.diff(t) < 0):
        raise ValueError("time runs backwards")
    below, above = y[:-1], y[1:]
    rising = (below < 0) & (above >= 0)
    falling = (below >= 0) & (above < 0)
    chosen = {"rise": rising, "fall": falling, "both": rising | falling}[edge]
    index = np.nonzero(chosen)[0]
    share = below[index] / (below[index] - above[index])
    return t[index] + share * (t[index + 1] - t[index])


def first_crossing(t, y, level, edge="rise", after=-math.inf):
    """The first crossing after a time; ValueError where there is none."""
    found = [time for time in crossings(t, y, level, edge) if time > after]
    if not found:
        raise ValueError(f"the signal never crosses {level:g} ({edge}) after {after:g}")
    return found[0]


def value_at(t, y, time):
    """y at a time inside the record, by linear interpolation."""
    t = np.asarray(t, float)
    if not t[0] <= time <= t[-1]:
        raise ValueError(f"{time:g} lies outside the record ({t[0]:g} to {t[-1]:g})")
    return float(np.interp(time, t, y))


def window_mean(t, y, start, stop):
    """The mean of y over a window, by the trapezoid rule on the record's own points."""
    if not stop > start:
        raise ValueError("a window must end after it starts")
    t, y = np.asarray(t, float), np.asarray(y, float)
    grid = np.union1d(t[(t > start) & (t < stop)], [start, stop])
    values = np.array([value_at(t, y, time) for time in grid]) if grid.size < 3 else np.interp(grid, t, y)
    if not (t[0] <= start and stop <= t[-1]):
        raise ValueError(f"the window {start:g} to {stop:g} lies outside the record")
    return float(np.trapezoid(values, grid) / (stop - start))


def print_figures(bench, measure):
    """Run measure(), which reads the bench's records and returns its figures, and print each figure as
    'name = value'. A bad record prints one line, named after the bench, on stderr and gives 1."""
    try:
        found = measure()
    except ValueError as error:
        print(f"{bench}: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0
