# ---------------------------------------------------------------------------
# grid.py  Bilinear lookup and index grid refinement
# ---------------------------------------------------------------------------

import bisect
import json
import math

from egret.errors import EgretError

# interpolation share of the 5% or 2 ps budget
LIMIT_FRACTION = 0.025
LIMIT_FLOOR_NS = 0.001
MAX_POINTS = 13


def _interval(index, value):
    if len(index) < 2:
        raise EgretError("an index needs two or more points")
    if any(b <= a for a, b in zip(index, index[1:])):
        raise EgretError(f"index is not increasing: {index}")
    if not index[0] <= value <= index[-1]:
        raise EgretError(f"{value:g} lies outside the index {index[0]:g} to {index[-1]:g}")
    return min(max(bisect.bisect_right(index, value) - 1, 0), len(index) - 2)


def bilinear(index_1, index_2, values, x, y):
    """Liberty's table lookup between the four entries around (x, y)."""
    i = _interval(index_1, x)
    j = _interval(index_2, y)
    if len(values) != len(index_1) or any(len(row) != len(index_2) for row in values):
        raise EgretError("table shape does not match its index")
    u = (x - index_1[i]) / (index_1[i + 1] - index_1[i])
    v = (y - index_2[j]) / (index_2[j + 1] - index_2[j])
    return ((1 - u) * (1 - v) * values[i][j] + u * (1 - v) * values[i + 1][j]
            + (1 - u) * v * values[i][j + 1] + u * v * values[i + 1][j + 1])


def miss(approx, exact, fraction=LIMIT_FRACTION, floor=LIMIT_FLOOR_NS):
    """How far past its limit an interpolated value lies (<= 0 is within)."""
    if not (math.isfinite(approx) and math.isfinite(exact)):
        raise EgretError("non-finite value in a grid check")
    return abs(approx - exact) - max(fraction * abs(exact), floor)


def key(value):
    return float(f"{value:.9g}")


def midpoint(a, b):
    return key((a + b) / 2)


def lattice(index):
    points = []
    for a, b in zip(index, index[1:]):
        points += [a, midpoint(a, b)]
    return points + [index[-1]]


def _linear(a, b, fa, fb, x):
    return fa + (fb - fa) * (x - a) / (b - a)


def misses(index_1, index_2, values, limits=None):
    """Intervals of each axis whose centre misses bilinear, with the worst excess.

    values maps (x, y) on the lattice of both indexes to {table: value}, and
    limits(table) gives the (fraction, floor) of a table, by default the
    interpolation share of LIMIT_FRACTION or LIMIT_FLOOR_NS. A miss
    on an interval centre of one axis, at a grid value of the other, counts
    against that axis. A miss at the centre of a cell counts against each axis
    along which straight-line interpolation through the exact values at the
    cell's edge centres misses too, or, where neither does alone, against the
    axis with the larger error.
    """
    names = sorted(values[(index_1[0], index_2[0])])
    bound = {name: limits(name) if limits else (LIMIT_FRACTION, LIMIT_FLOOR_NS) for name in names}
    tables = {name: [[values[(x, y)][name] for y in index_2] for x in index_1] for name in names}
    worst_1, worst_2 = {}, {}
    where = []

    def record(store, interval, excess):
        store[interval] = max(store.get(interval, -math.inf), excess)

    for x in lattice(index_1):
        for y in lattice(index_2):
            on_1 = x in index_1
            on_2 = y in index_2
            if on_1 and on_2:
                continue
            for name in names:
                exact = values[(x, y)][name]
                excess = miss(bilinear(index_1, index_2, tables[name], x, y), exact, *bound[name])
                if excess <= 0:
                    continue
                where.append((excess, name, x, y))
                if on_2:
                    record(worst_1, _interval(index_1, x), excess)
                elif on_1:
                    record(worst_2, _interval(index_2, y), excess)
                else:
                    i, j = _interval(index_1, x), _interval(index_2, y)
                    x0, x1, y0, y1 = index_1[i], index_1[i + 1], index_2[j], index_2[j + 1]
                    along_1 = miss(_linear(x0, x1, values[(x0, y)][name], values[(x1, y)][name], x), exact,
                                   *bound[name])
                    along_2 = miss(_linear(y0, y1, values[(x, y0)][name], values[(x, y1)][name], y), exact,
                                   *bound[name])
                    if along_1 > 0:
                        record(worst_1, i, excess)
                    if along_2 > 0:
                        record(worst_2, j, excess)
                    if along_1 <= 0 and along_2 <= 0:
                        if along_1 >= along_2:
                            record(worst_1, i, excess)
                        else:
                            record(worst_2, j, excess)
    return worst_1, worst_2, sorted(where, reverse=True)


def _grow(index, worst, limit):
    room = limit - len(index)
    if room <= 0 or not worst:
        return index, False
    chosen = sorted(worst, key=lambda i: (-worst[i], i))[:room]
    grown = sorted(set(index) | {midpoint(index[i], index[i + 1]) for i in chosen})
    # a centre that rounds onto an end point adds nothing
    return grown, len(grown) > len(index)


def refine(index_1, index_2, evaluate, limit=MAX_POINTS, log=print, limits=None):
    """Add interval centres until bilinear lookup meets the limit or both axes are full.

    evaluate(points) returns {(x, y): {table: value}} for a list of points, and
    limits(table) the (fraction, floor) of a table as misses() takes it.
    Returns the new indexes and the misses that remain.
    """
    index_1 = [key(v) for v in index_1]
    index_2 = [key(v) for v in index_2]
    values = {}
    while True:
        wanted = [(x, y) for x in lattice(index_1) for y in lattice(index_2) if (x, y) not in values]
        if wanted:
            found = evaluate(wanted)
            missing = [p for p in wanted if p not in found]
            if missing:
                raise EgretError(f"grid refinement: no value at {missing[0]}")
            values.update(found)
        worst_1, worst_2, where = misses(index_1, index_2, values, limits)
        log(f"grid {len(index_1)}x{len(index_2)}: {len(where)} misses"
            + (f", worst {where[0][1]} at ({where[0][2]:g}, {where[0][3]:g}) by {where[0][0] * 1e3:.2f} ps"
               if where else ""))
        if not where:
            return index_1, index_2, []
        index_1, grown_1 = _grow(index_1, worst_1, limit)
        index_2, grown_2 = _grow(index_2, worst_2, limit)
        if not (grown_1 or grown_2):
            return index_1, index_2, where


def load_grids(path):
    try:
        data = json.loads(open(path).read())
    except FileNotFoundError:
        raise EgretError(f"grid file missing: {path}") from None
    except json.JSONDecodeError as error:
        raise EgretError(f"grid file {path} is not JSON: {error}") from None
    if not isinstance(data, dict) or "cells" not in data:
        raise EgretError(f"grid file {path} has no 'cells'")
    return data


def _checked(path, where, index_1, index_2):
    for name, index in (("index_1", index_1), ("index_2", index_2)):
        if not isinstance(index, list) or len(index) < 2 or len(index) > MAX_POINTS:
            raise EgretError(f"{path}: {where} {name} must hold 2 to {MAX_POINTS} values")
        if any(isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v) or v <= 0
               for v in index):
            raise EgretError(f"{path}: {where} {name} holds a value that is not a positive number")
        if any(b <= a for a, b in zip(index, index[1:])):
            raise EgretError(f"{path}: {where} {name} is not increasing")
    return index_1, index_2


def cell_grids(path, cell):
    """Frozen delay grid of each output pin of a cell, as {pin: (index_1, index_2)}."""
    data = load_grids(path)
    entry = data["cells"].get(cell)
    if entry is None:
        raise EgretError(f"no frozen grid for {cell} in {path}")
    pins = entry.get("pins") if isinstance(entry, dict) else None
    if not isinstance(pins, dict) or not pins:
        raise EgretError(f"{path}: {cell} has no grid per output pin")
    found = {}
    for pin, grid in pins.items():
        if not isinstance(grid, dict):
            raise EgretError(f"{path}: {cell} {pin} is not a grid")
        found[pin] = _checked(path, f"{cell} {pin}", grid.get("index_1"), grid.get("index_2"))
    return found
