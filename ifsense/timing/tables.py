# Table lookup and grid refinement

import bisect
import math


class TableError(Exception):
    pass


def _interval(index, value, axis):
    """Position of `value` on an ascending index: the lower point and the share of the interval."""
    if len(index) < 2:
        raise TableError(f"axis {axis} has {len(index)} points; interpolation needs two")
    if any(later <= earlier for earlier, later in zip(index, index[1:])):
        raise TableError(f"axis {axis} is not strictly ascending: {list(index)}")
    if not index[0] <= value <= index[-1]:
        raise TableError(f"{value:g} lies outside axis {axis} ({index[0]:g} to {index[-1]:g})")
    lower = min(bisect.bisect_right(index, value) - 1, len(index) - 2)
    share = (value - index[lower]) / (index[lower + 1] - index[lower])
    return lower, share


def interpolate(index_1, index_2, values, x, y):
    """Bilinear lookup of values[i][j] at (index_1 = x, index_2 = y), inside the grid only."""
    if len(values) != len(index_1) or any(len(row) != len(index_2) for row in values):
        raise TableError(f"a table of {len(values)} rows does not fit axes of {len(index_1)} and {len(index_2)} points")
    i, u = _interval(index_1, x, 1)
    j, v = _interval(index_2, y, 2)
    low = values[i][j] * (1 - v) + values[i][j + 1] * v
    high = values[i + 1][j] * (1 - v) + values[i + 1][j + 1] * v
    result = low * (1 - u) + high * u
    if not math.isfinite(result):
        raise TableError(f"the table holds a value that is not finite near ({x:g}, {y:g})")
    return result


class RefinementError(TableError):
    pass


RELATIVE_BOUND = 0.05
ABSOLUTE_BOUND = 2e-12


def within(table_value, direct, relative=RELATIVE_BOUND, absolute=ABSOLUTE_BOUND):
    """True where a table value lies within 5% or 2 ps, whichever is larger, of a direct run."""
    return abs(table_value - direct) <= max(relative * abs(direct), absolute)


def candidates(index_1, index_2):
    """Every interval midpoint on each grid line and the centre of every grid cell."""
    middles_1 = [(low + high) / 2 for low, high in zip(index_1, index_1[1:])]
    middles_2 = [(low + high) / 2 for low, high in zip(index_2, index_2[1:])]
    points = [(x, y, "midpoint") for x in middles_1 for y in index_2]
    points += [(x, y, "midpoint") for x in index_1 for y in middles_2]
    points += [(x, y, "centre") for x in middles_1 for y in middles_2]
    return points


def misses(index_1, index_2, grids, direct):
    """Check points where interpolation misses the direct value, for each named grid of values."""
    found = []
    for x, y, kind in candidates(index_1, index_2):
        for name, values in grids.items():
            table_value = interpolate(index_1, index_2, values, x, y)
            value = direct[(x, y)][name]
            if not within(table_value, value):
                found.append({"x": x, "y": y, "kind": kind, "figure": name, "table": table_value, "direct": value})
    return found


def additions(index_1, index_2, found):
    """Axis points to add: a miss off a grid line adds its coordinate on that axis."""
    add_1 = sorted({miss["x"] for miss in found if miss["x"] not in index_1})
    add_2 = sorted({miss["y"] for miss in found if miss["y"] not in index_2})
    return add_1, add_2
