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


def within(table_value, direct, relative=RELATIVE_BOUND, absolute=ABSOLUTE_BOUND, share=1.0):
    """True where a table value lies within 5% or 2 ps, whichever is larger, of a direct run, or
    within share of that bound."""
    return abs(table_value - direct) <= share * max(relative * abs(direct), absolute)


def check_window(table_value, relative=RELATIVE_BOUND, absolute=ABSOLUTE_BOUND):
    """The span (low, high) around a table value in which any direct value lies within the bound of
    within: the bound is taken of the smallest magnitude in the span, or the absolute bound where the
    span crosses zero."""
    magnitude = abs(table_value)
    bound = max(absolute, relative * magnitude / (1 + relative))
    return table_value - bound, table_value + bound


def candidates(index_1, index_2):
    """Every interval midpoint on each grid line and the centre of every grid cell."""
    middles_1 = [(low + high) / 2 for low, high in zip(index_1, index_1[1:])]
    middles_2 = [(low + high) / 2 for low, high in zip(index_2, index_2[1:])]
    points = [(x, y, "midpoint") for x in middles_1 for y in index_2]
    points += [(x, y, "midpoint") for x in index_1 for y in middles_2]
    points += [(x, y, "centre") for x in middles_1 for y in middles_2]
    return points


def edge_checks(index_1, index_2):
    """The centre of every grid cell and the midpoint of every interval on the four edges of the table."""
    middles_1 = [(low + high) / 2 for low, high in zip(index_1, index_1[1:])]
    middles_2 = [(low + high) / 2 for low, high in zip(index_2, index_2[1:])]
    points = [(x, y, "centre") for x in middles_1 for y in middles_2]
    points += [(x, y, "midpoint") for x in middles_1 for y in (index_2[0], index_2[-1])]
    points += [(x, y, "midpoint") for x in (index_1[0], index_1[-1]) for y in middles_2]
    return points


def lagrange(points, values, value):
    """The polynomial through (points, values), at value."""
    total = 0.0
    for k, (point, level) in enumerate(zip(points, values)):
        term = level
        for other, spot in enumerate(points):
            if other != k:
                term *= (value - spot) / (point - spot)
        total += term
    return total


def nearest_nodes(index, value, count):
    """Indices of the count grid points nearest to value on an axis, or of value itself on a grid line."""
    if value in index:
        return [index.index(value)]
    upper = next(number for number, point in enumerate(index) if point > value)
    nodes = [upper - 1, upper]
    while len(nodes) < count:
        options = [number for number in (nodes[0] - 1, nodes[-1] + 1) if 0 <= number < len(index)]
        if not options:
            break
        nodes = sorted(nodes + [min(options, key=lambda number: abs(index[number] - value))])
    return nodes


def predicted_lines(index_1, index_2, grids, order=4, share=0.5):
    """Axis points to add where the error of linear interpolation, as a polynomial through the order
    nearest grid points on the same grid line predicts it, passes share of the bound.

    Every interval midpoint of every grid line of each axis is predicted, for each named grid of
    values. Returns the points to add on each axis and every prediction past the share.
    """
    found = []
    axes = ((1, index_1, index_2, lambda values, line: [row[line] for row in values]),
            (2, index_2, index_1, lambda values, line: values[line]))
    for axis, along, across, cut in axes:
        if len(along) < 3:
            continue
        middles = [((along[low] + along[high]) / 2, low, high) for low, high in zip(range(len(along)), range(1, len(along)))]
        nodes = [nearest_nodes(along, middle, order) for middle, _, _ in middles]
        for line, other in enumerate(across):
            for name, values in grids.items():
                levels = cut(values, line)
                for (middle, low, high), near in zip(middles, nodes):
                    fitted = lagrange([along[node] for node in near], [levels[node] for node in near], middle)
                    linear = (levels[low] + levels[high]) / 2
                    bound = max(RELATIVE_BOUND * abs(fitted), ABSOLUTE_BOUND)
                    if abs(linear - fitted) > share * bound:
                        point = (middle, other) if axis == 1 else (other, middle)
                        found.append({"axis": axis, "x": point[0], "y": point[1], "figure": name,
                                      "linear": linear, "predicted": fitted, "bound": bound})
    add_1 = sorted({item["x"] for item in found if item["axis"] == 1})
    add_2 = sorted({item["y"] for item in found if item["axis"] == 2})
    return add_1, add_2, found


def misses(index_1, index_2, grids, direct, points=None, share=1.0):
    """Check points where interpolation misses the direct value by more than share of the bound, for
    each named grid of values.

    The points are every midpoint and centre (candidates) unless given.
    """
    found = []
    for x, y, kind in candidates(index_1, index_2) if points is None else points:
        for name, values in grids.items():
            table_value = interpolate(index_1, index_2, values, x, y)
            value = direct[(x, y)][name]
            if not within(table_value, value, share=share):
                found.append({"x": x, "y": y, "kind": kind, "figure": name, "table": table_value, "direct": value})
    return found


def additions(index_1, index_2, found, by_lines=False):
    """Axis points to add: a miss off a grid line adds its coordinate on that axis.

    With by_lines, a centre that misses adds its coordinate on an axis only where a midpoint along
    that axis at the same coordinate misses too, and on both axes where none does. A bend along one
    axis then adds points to that axis alone, and the centre, on a grid line of the new grid, is a
    midpoint of the next check.
    """
    if not by_lines:
        add_1 = sorted({miss["x"] for miss in found if miss["x"] not in index_1})
        add_2 = sorted({miss["y"] for miss in found if miss["y"] not in index_2})
        return add_1, add_2
    along_1 = {miss["x"] for miss in found if miss["kind"] == "midpoint" and miss["x"] not in index_1}
    along_2 = {miss["y"] for miss in found if miss["kind"] == "midpoint" and miss["y"] not in index_2}
    add_1, add_2 = set(along_1), set(along_2)
    for miss in found:
        if miss["kind"] != "centre":
            continue
        if miss["x"] not in along_1 and miss["y"] not in along_2:
            add_1.add(miss["x"])
            add_2.add(miss["y"])
    return sorted(add_1), sorted(add_2)
