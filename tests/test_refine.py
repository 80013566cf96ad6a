# Refinement of a constraint table on synthetic surfaces

import math

import pytest

from ifsense.timing import constraint_tables, search, tables

AXIS = [0.0, 1.0, 2.0, 3.0]
PS = 1e-12


class Item:
    """One series of a table, whose results the synthetic rounds fill."""

    def __init__(self):
        self.results = {}

    def label(self, x, y, corner):
        return f"point ({x:g}, {y:g}) {corner}"


def table_of(index_1=AXIS, index_2=AXIS):
    return constraint_tables.Table(("cell", "D", "setup_rising", "rise"), list(index_1), list(index_2), [Item()])


def rounds(surface, lattice=False):
    """A search_round that gives every point the boundaries of a surface (s) of x and y, on the
    lattice where asked, and counts the points it searched."""
    asked = []

    def search_round(wanted, desc):
        for item, x, y, seeds in wanted:
            bounds = {}
            for criterion in search.CRITERIA:
                value = surface(criterion, x, y)
                if lattice:
                    value = math.ceil(value / search.RESOLUTION) * search.RESOLUTION
                bounds[criterion] = (value - search.RESOLUTION, value)
            item.results[(x, y)] = {"bounds": bounds, "picks": {name: pair[1] for name, pair in bounds.items()}}
            asked.append((x, y, seeds))
        print(f"{desc}: {len(wanted)} points")

    return search_round, asked


def grid_searched(table, search_round):
    search_round([(item, x, y, None) for item in table.series for x in table.index_1 for y in table.index_2], "grid")


def bowl(curvature):
    """A surface bent along index_1 alone, whose linear error at every midpoint is curvature / 4, with
    four unequal corners. It stays within 40 ps, so the 2 ps floor is the bound."""
    return lambda criterion, x, y: (-20 * PS + curvature * x * x + 1 * PS * y + (3 * PS if criterion == "pushout" else 0))


@pytest.mark.parametrize("error, added", [(0.99 * PS, []), (1.01 * PS, [0.5, 1.5, 2.5])])
def test_a_predicted_error_just_inside_half_the_bound_adds_no_line_and_one_just_past_adds_it(error, added):
    surface = bowl(4 * error)
    grids = {criterion: [[surface(criterion, x, y) for y in AXIS] for x in AXIS] for criterion in search.CRITERIA}
    corners = [grids["passfail"][i][j] for i in (0, -1) for j in (0, -1)]
    assert len(set(corners)) == 4
    add_1, add_2, found = tables.predicted_lines(AXIS, AXIS, grids)
    print(f"predicted error {error / PS:.2f} ps: adds {add_1} on index_1, {add_2} on index_2")
    assert add_1 == pytest.approx(added) and add_2 == []
    assert all(item["axis"] == 1 for item in found)


def test_the_prediction_takes_the_larger_bound_of_a_large_value():
    # 5% of about 200 ps is 10 ps, so half the bound is 5 ps and an error of 4 ps adds nothing
    surface = lambda criterion, x, y: 200 * PS + 16 * PS * x * x / 9
    grids = {name: [[surface(name, x, y) for y in AXIS] for x in AXIS] for name in search.CRITERIA}
    assert tables.predicted_lines(AXIS, AXIS, grids)[:2] == ([], [])


def test_a_saddle_whose_errors_cancel_at_the_centres_is_seen_by_the_prediction():
    saddle = lambda criterion, x, y: 10 * PS * (x * x - y * y) / 9
    index = [0.0, 3.0, 6.0, 9.0]
    grids = {name: [[saddle(name, x, y) for y in index] for x in index] for name in search.CRITERIA}

    # the centres of the cells meet bilinear interpolation exactly
    checks = [point for point in tables.edge_checks(index, index) if point[2] == "centre"]
    direct = {(x, y): {name: saddle(name, x, y) for name in search.CRITERIA} for x, y, _ in checks}
    assert tables.misses(index, index, grids, direct, checks) == []

    # and the prediction along each axis adds the lines
    add_1, add_2, _ = tables.predicted_lines(index, index, grids)
    assert add_1 == [1.5, 4.5, 7.5] and add_2 == [1.5, 4.5, 7.5]


def kink(criterion, x, y):
    """A smooth plane with a pyramid of 6 ps inside the cell (1, 2) by (1, 2), zero on its edges."""
    height = 6 * PS * max(0.0, 1 - abs(x - 1.5) / 0.4 - abs(y - 1.5) / 0.4)
    return 50 * PS + 10 * PS * x - 4 * PS * y + height


def test_a_kink_between_grid_lines_is_caught_by_the_direct_centre_search():
    table = table_of()
    search_round, _ = rounds(kink)
    grid_searched(table, search_round)
    grids = {name: table.passing_grid(name) for name in search.CRITERIA}
    assert tables.predicted_lines(table.index_1, table.index_2, grids)[:2] == ([], [])

    constraint_tables.refine([table], search_round, "tt")
    first = table.checks[0]
    print(f"first checks: {first['points']} points, misses at {[(miss['x'], miss['y']) for miss in first['misses']]}")
    assert {(miss["x"], miss["y"], miss["kind"]) for miss in first["misses"]} == {(1.5, 1.5, "centre")}
    assert 1.5 in table.index_1 and 1.5 in table.index_2
    assert table.finished and not table.checks[-1]["misses"]


def test_the_searches_of_a_refined_table_stay_within_twice_its_grid_and_its_edges():
    surface = lambda criterion, x, y: (-60 + 120 * math.sqrt(x + 0.01) * math.sqrt(y + 0.05)
                                       + (25 + 30 * math.sqrt(x) if criterion == "pushout" else 0)) * PS
    table = table_of([0.0186, 0.51636, 1.263, 2.5074], [0.0186, 0.51636, 1.263, 2.5074])
    search_round, asked = rounds(surface, lattice=True)
    grid_searched(table, search_round)
    constraint_tables.refine([table], search_round, "tt")
    n, m = len(table.index_1), len(table.index_2)
    print(f"{n} by {m} grid, {len(asked)} searches")
    assert n > 4 and len(asked) <= 2 * n * m + 2 * (n + m)


def test_points_on_a_new_line_are_seeded_from_the_residual_of_the_cubic_along_it():
    # bent across index_1 (a square root the cubic cannot follow) and smooth along index_2
    surface = lambda criterion, x, y: (40 * math.sqrt(x) + 8 * y + (20 if criterion == "pushout" else 0)) * PS
    index = [0.0, 1.0, 2.0, 3.0, 4.0]
    table = table_of(index, index)
    search_round, asked = rounds(surface)
    grid_searched(table, search_round)
    lines = constraint_tables.Lines(table, [0.5], [])
    phases = []
    while True:
        wanted = lines.next()
        if not wanted:
            break
        search_round(wanted, "line")
        phases.append(wanted)
    assert [[(x, y) for _, x, y, _ in phase] for phase in phases][:2] == [[(0.5, 2.0)], [(0.5, 0.0), (0.5, 4.0)]]

    # the middle point misses by the cubic's error, and every later point is seeded within a lattice step
    middle = phases[0][0][3]["passfail"][0]
    assert abs(middle - surface("passfail", 0.5, 2.0)) > 1 * PS
    for phase in phases[1:]:
        for _, x, y, seeds in phase:
            assert seeds["passfail"][0] == pytest.approx(surface("passfail", x, y) - search.RESOLUTION,
                                                         abs=search.RESOLUTION)


@pytest.mark.parametrize("damage", ["missing", "garbled"])
def test_a_missing_or_garbled_search_result_stops_the_refinement(damage):
    table = table_of()
    search_round, _ = rounds(kink)
    grid_searched(table, search_round)

    def broken(wanted, desc):
        search_round(wanted, desc)
        item, x, y, _ = wanted[0]
        if damage == "missing":
            del item.results[(x, y)]
        else:
            item.results[(x, y)]["bounds"]["pushout"] = (float("nan"), 1e-12)

    with pytest.raises(constraint_tables.ConstraintsError, match="no validated boundaries"):
        constraint_tables.refine([table], broken, "tt")


# checks by two trials

def checks_of(surface, failing=()):
    """A check_round that runs the two trials of each point on the lattice boundary of a surface, and
    counts the points it checked. A point of failing stands for a check deck that ngspice failed."""
    checked = []

    def check_round(wanted, desc):
        passed = set()
        for table, x, y, windows in wanted:
            checked.append((x, y))
            outcomes = []
            for item in table.series:
                found = {}
                for criterion, (low, high) in windows.items():
                    boundary = math.ceil(round(surface(criterion, x, y) / search.RESOLUTION, 9))
                    found[criterion] = (low < boundary, high >= boundary)
                outcomes.append(None if (x, y) in failing else found)
            if constraint_tables.check_passed(outcomes):
                passed.add((id(table), x, y))
        print(f"{desc}: {len(wanted)} points checked, {len(passed)} passed")
        return passed

    return check_round, checked


def bump(error):
    """A plane through 10 ps at (1.5, 1.5) with a bump of error there that vanishes on the grid lines,
    so linear interpolation misses by error at that centre alone."""
    def surface(criterion, x, y):
        plane = (4 + 2 * x + 2 * y + (20 if criterion == "pushout" else 0)) * PS
        tent = max(0.0, 1 - 2 * abs(x - 1.5)) * max(0.0, 1 - 2 * abs(y - 1.5))
        return plane + error * tent * (1 if criterion == "passfail" else 0)
    return surface


@pytest.mark.parametrize("error, searched", [(2.0 * PS, False), (2.25 * PS, True), (-1.75 * PS, False),
                                             (-2.25 * PS, True)])
def test_a_check_just_inside_the_bound_passes_and_one_just_past_runs_the_full_search(error, searched):
    table = table_of()
    search_round, asked = rounds(bump(error), lattice=True)
    grid_searched(table, search_round)
    check_round, checked = checks_of(bump(error))
    constraint_tables.refine([table], search_round, "tt", check_round=check_round)
    first = table.checks[0]
    print(first)
    assert (1.5, 1.5) in checked
    assert any((x, y) == (1.5, 1.5) for x, y, _ in asked[16:]) == searched
    assert first["by_two_trials"] == first["points"] - searched
    assert bool(first["misses"]) == searched and (1.5 in table.index_1) == searched


def test_a_check_deck_that_fails_runs_the_full_search():
    table = table_of()
    search_round, asked = rounds(bump(0.0), lattice=True)
    grid_searched(table, search_round)
    check_round, _ = checks_of(bump(0.0), failing={(0.5, 2.5)})
    constraint_tables.refine([table], search_round, "tt", check_round=check_round)
    assert [(x, y) for x, y, _ in asked[16:]] == [(0.5, 2.5)]
    assert table.finished and table.checks[0]["by_two_trials"] == table.checks[0]["points"] - 1


def test_a_check_next_to_a_banded_grid_point_runs_the_full_search():
    table = table_of()
    search_round, asked = rounds(bump(0.0), lattice=True)
    grid_searched(table, search_round)
    table.series[0].results[(2.0, 3.0)]["bands"] = {"passfail": 0.0, "pushout": 0.25e-12}
    check_round, checked = checks_of(bump(0.0))
    constraint_tables.refine([table], search_round, "tt", check_round=check_round)
    near = {(x, y) for x, y, _ in asked[16:]}
    print(sorted(near))
    # the cell centre beside (2, 3) and the midpoints of the edge y = 3 either side of it
    assert near == {(1.5, 2.5), (2.5, 2.5), (1.5, 3.0), (2.5, 3.0)}
    assert not near & set(checked)


@pytest.mark.parametrize("value, low, high", [(100 * PS, 381, 419), (10.1 * PS, 33, 48), (0.5 * PS, -6, 10),
                                              (-300 * PS, -1257, -1143)])
def test_the_check_window_takes_the_bound_of_its_smallest_magnitude_and_rounds_inward(value, low, high):
    table = table_of([0.0, 1.0], [0.0, 1.0])
    table.series[0].results = {(x, y): {"bounds": {name: (value - search.RESOLUTION, value) for name in search.CRITERIA}}
                               for x in (0.0, 1.0) for y in (0.0, 1.0)}
    windows = constraint_tables._check_windows(table, 0.5, 0.5)
    print(windows)
    assert windows == {"passfail": (low, high), "pushout": (low, high)}
    # every offset of the window lies within the bound of the table value
    for count in (low, high):
        assert tables.within(value, count * search.RESOLUTION)


@pytest.mark.parametrize("outcomes, passed", [
    ([{"passfail": (True, True), "pushout": (True, True)}], True),
    ([{"passfail": (True, True), "pushout": (False, True)}], False),
    ([{"passfail": (True, True), "pushout": (True, False)}], False),
    ([{"passfail": (True, True), "pushout": (True, True)}, {"passfail": (False, True), "pushout": (False, True)}], True),
    ([{"passfail": (False, True), "pushout": (False, True)}, {"passfail": (True, True), "pushout": (True, True)}], True),
    ([{"passfail": (True, True), "pushout": (True, True)}, {"passfail": (False, False), "pushout": (False, True)}], False),
    ([{"passfail": (True, True), "pushout": (True, True)}, None], False),
    ([], False),
])
def test_a_point_passes_when_every_series_passes_high_and_one_fails_low(outcomes, passed):
    assert constraint_tables.check_passed(outcomes) == passed
