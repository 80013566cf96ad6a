# Tests of the grid rounds, the committed levels and the retries of the setup and hold search

import pytest

from ifsense.timing import constraint_tables, search, search_deck

BASE = [0.0186, 0.51636, 1.263, 2.5074]


def test_the_levels_of_a_committed_axis_follow_its_refinement():
    axis = [0.0186, 0.08082, 0.14304, 0.26748, 0.51636, 0.88968, 1.263, 1.8852, 2.5074]
    found = constraint_tables.levels(axis, BASE, "axis")
    assert found == pytest.approx({0.0186: 0, 0.51636: 0, 1.263: 0, 2.5074: 0, 0.26748: 1, 0.88968: 1, 1.8852: 1,
                                   0.14304: 2, 0.08082: 3})
    assert len(found) == len(axis)


def test_a_committed_point_printed_to_six_digits_takes_the_midpoint_as_refinement_computed_it():
    found = constraint_tables.levels([0.0186, 0.26748, 0.39192, 0.51636, 1.263, 2.5074], BASE, "axis")
    assert (0.26748 + 0.51636) / 2 in found and found[(0.26748 + 0.51636) / 2] == 2


@pytest.mark.parametrize("axis, message", [
    ([0.0186, 0.51636, 0.7, 1.263, 2.5074], "no midpoint"),
    ([0.0186, 0.51636, 2.5074], "lacks a point"),
    ([0.0186, 0.26749, 0.51636, 1.263, 2.5074], "no midpoint"),
])
def test_an_axis_that_refinement_cannot_make_fails(axis, message):
    with pytest.raises(constraint_tables.ConstraintsError, match=message):
        constraint_tables.levels(axis, BASE, "axis")


def test_a_wide_search_widens_the_window_and_the_full_scan_drops_it():
    seeds = {"passfail": (91e-12, 0.5e-12), "pushout": (123e-12, 10e-12)}
    assert constraint_tables._seeds(seeds, "seeded") == seeds
    assert constraint_tables._seeds(seeds, "resumed") == seeds
    wide = constraint_tables._seeds(seeds, "wide")
    assert wide["passfail"] == (91e-12, constraint_tables.WIDER * search_deck.SEED_WINDOW / 2)
    assert wide["pushout"] == (123e-12, constraint_tables.WIDER * 10e-12)
    assert constraint_tables._seeds(seeds, "full") is None
    assert constraint_tables._seeds(None, "seeded") is None


# resuming a search whose bracket did not close

def trials_at(outcomes):
    """Trials of a log from (name, lattice count, passfail, pushout)."""
    return [{"name": name, "offset": count * search.RESOLUTION, "passfail": float(passfail),
             "pushout": float(pushout), "delay": 1e-10, "low": 0.0, "high": 1.2}
            for name, count, passfail, pushout in outcomes]


WINDOWS = {"passfail": (360, 368), "pushout": (488, 496)}


def test_a_window_that_passed_throughout_resumes_down_from_its_least_passing_trial():
    # pass-fail passed at every trial of its window, pushout closed
    log = trials_at([("r", 1440, 1, 1), ("a", -840, 0, 0), ("f0", 364, 1, 0), ("f1", 362, 1, 0), ("f2", 361, 1, 0),
                     ("o0", 492, 1, 1), ("o1", 490, 1, 0), ("o2", 491, 1, 0)])
    windows = constraint_tables.resume_windows(log, WINDOWS, "point")
    assert windows == {"passfail": (361 - 16, 361)}


def test_a_window_that_failed_throughout_resumes_up_from_its_greatest_failing_trial():
    log = trials_at([("r", 1440, 1, 1), ("a", -840, 0, 0), ("f0", 364, 1, 0), ("f1", 362, 0, 0), ("f2", 363, 1, 0),
                     ("o0", 492, 1, 0), ("o1", 494, 1, 0), ("o2", 495, 1, 0)])
    windows = constraint_tables.resume_windows(log, WINDOWS, "point")
    assert windows == {"pushout": (495, 495 + 16)}


def test_edges_of_the_log_within_the_wide_span_make_a_window_whose_ends_were_tried():
    # pass-fail passed throughout, and the anchor failed 10 steps lower
    log = trials_at([("r", 1440, 1, 1), ("a", 351, 0, 0), ("f0", 364, 1, 0), ("f1", 362, 1, 0), ("f2", 361, 1, 0),
                     ("o0", 492, 1, 1), ("o1", 490, 1, 0), ("o2", 491, 1, 0)])
    windows = constraint_tables.resume_windows(log, WINDOWS, "point")
    assert windows == {"passfail": (351, 351 + 16)}
    low, high = windows["passfail"]
    assert low == 351 and high >= 361


def test_a_log_that_is_not_monotone_is_not_resumed():
    log = trials_at([("r", 1440, 1, 1), ("a", -840, 1, 0), ("f0", 364, 0, 0), ("f1", 366, 1, 0), ("f2", 365, 1, 0),
                     ("o0", 492, 1, 1), ("o1", 490, 1, 0), ("o2", 491, 1, 0)])
    with pytest.raises(search.SearchError, match="not monotone"):
        constraint_tables.resume_windows(log, WINDOWS, "point")


def test_a_check_point_is_seeded_from_the_cubic_through_the_grid():
    index = [0.0, 1.0, 2.0, 3.0, 4.0]

    class Item:
        results = {(x, y): {"bounds": {name: ((10 * x ** 3 + 2 * y) * 1e-12, 0.0) for name in ("passfail", "pushout")}}
                   for x in index for y in index}

    class Table:
        index_1 = index_2 = index

    guess, uncertainty = constraint_tables._check_seeds(Item, Table, 1.5, 2.0)["passfail"]
    # the cubic is exact on x**3, and the quadratic through 0, 1 and 2 lies 3.75 ps above it there
    assert guess == pytest.approx((10 * 1.5 ** 3 + 4) * 1e-12, rel=1e-9, abs=0)
    assert uncertainty == pytest.approx(constraint_tables.CHECK_SPREAD * 3.75e-12, rel=1e-9, abs=0)


# retries of a failed or open deck

class Plan:
    windows = WINDOWS

    class timing:
        end = 5e-9


def figures(trials):
    out = {}
    for name, (offset, passfail, pushout) in trials.items():
        out.update({f"{name}_offset": offset, f"{name}_passfail": passfail, f"{name}_pushout": pushout,
                    f"{name}_delay": 1.5e-10, f"{name}_low": 0.0, f"{name}_high": 1.2})
    return out


def log():
    """Figures of a closed log: pass-fail between 366 and 367 lattice steps, pushout between 493 and 494."""
    return figures({"r": (1440, 1, 1), "a": (-1000, 0, 0), "f0": (366, 0, 0), "f1": (367, 1, 0), "o0": (493, 1, 0),
                    "o1": (494, 1, 1)})


def open_log():
    """Figures of a log whose pass-fail window passed throughout: its boundary lies below 364 steps."""
    return figures({"r": (1440, 1, 1), "a": (-1000, 0, 0), "f0": (364, 1, 0), "f1": (362, 1, 0), "f2": (361, 1, 0),
                    "o0": (493, 1, 0), "o1": (494, 1, 1)})


def resumed_log():
    return figures({"wf0": (353, 1, 0), "wf1": (349, 0, 0), "wf2": (351, 1, 0), "wf3": (350, 1, 0)})


@pytest.fixture
def faked(monkeypatch):
    ran, rendered = [], []

    def run_decks(decks, jobs=None, desc="decks", build=None, keep_going=False):
        results, failures = {}, []
        for label, text in decks:
            ran.append(label)
            if label in fake_failures:
                failures.append((label, "ngspice did not converge: Timestep too small"))
            else:
                results[label] = {"figures": logs.get(label, log)(), "tables": {}, "cpu": 1.0}
        return results, failures

    def render(*arguments, resume=None, sweep=None, **keywords):
        rendered.append(resume or sweep)
        return "deck", {"passfail": 1, "pushout": 1}

    fake_failures, logs = set(), {}
    monkeypatch.setattr(constraint_tables, "preload_states",
                        lambda requests, *arguments: {request.label: (("x1.net1", "0.6"),) for request in requests})
    monkeypatch.setattr(constraint_tables.pool, "run_decks", run_decks)
    monkeypatch.setattr(search_deck, "render", render)
    monkeypatch.setattr(search_deck, "plan", lambda *arguments, saved=False: Plan)
    return ran, fake_failures, logs, rendered


HEADER = type("Header", (), {"scale": staticmethod(lambda quantity: 1e-9)})


def request(seeds):
    return constraint_tables.Request("point", None, [], None, 0.0186, 0.0186, seeds)


SEEDS = {"passfail": (91e-12, 1e-12), "pushout": (123e-12, 1e-12)}


def test_a_seeded_deck_that_fails_runs_again_wide(faked):
    ran, failures, _, _ = faked
    failures.add("point")
    found = constraint_tables.measure([request(SEEDS)], None, HEADER, 1e-15)
    assert ran == ["point", "point wide"]
    assert found["point"]["stages"] == ["seeded", "wide"] and found["point"]["decks"] == 2
    assert found["point"]["bounds"]["passfail"] == pytest.approx((91.5e-12, 91.75e-12), rel=1e-9, abs=0)


def test_an_open_bracket_is_resumed_on_the_seeded_timing_and_the_two_logs_joined(faked):
    ran, _, logs, rendered = faked
    logs.update({"point": open_log, "point resumed": resumed_log})
    found = constraint_tables.measure([request(SEEDS)], None, HEADER, 1e-15)
    assert ran == ["point", "point resumed"]
    resume = rendered[-1]
    assert resume.windows == {"passfail": (361 - 16, 361)} and resume.reference == "1.5e-10"
    point = found["point"]
    assert point["stages"] == ["seeded", "resumed"] and point["trials"] == 7 + 4
    assert point["bounds"]["passfail"] == pytest.approx((349 * 0.25e-12, 350 * 0.25e-12), rel=1e-9, abs=0)
    assert point["bounds"]["pushout"] == pytest.approx((493 * 0.25e-12, 494 * 0.25e-12), rel=1e-9, abs=0)
    # the pick reads the joined log: the greatest failing trial of the resumed deck, plus one step
    assert point["picks"]["passfail"] == pytest.approx(350 * 0.25e-12, rel=1e-9, abs=0)


def test_a_resumed_search_that_does_not_close_runs_the_full_scan(faked):
    ran, _, logs, _ = faked
    logs.update({"point": open_log, "point resumed": lambda: figures({"wf0": (340, 1, 0)})})
    found = constraint_tables.measure([request(SEEDS)], None, HEADER, 1e-15)
    assert ran == ["point", "point resumed", "point full scan"]
    assert found["point"]["stages"] == ["seeded", "resumed", "full"]


def test_a_full_scan_that_fails_stops_the_run(faked):
    ran, failures, _, _ = faked
    failures.add("point")
    with pytest.raises(constraint_tables.pool.DecksFailed, match="Timestep too small"):
        constraint_tables.measure([request(None)], None, HEADER, 1e-15)
    assert ran == ["point"]


def test_a_seeded_deck_that_fails_every_stage_stops_the_run(faked):
    ran, failures, _, _ = faked
    failures.update({"point", "point wide", "point full scan"})
    with pytest.raises(constraint_tables.pool.DecksFailed, match="point full scan"):
        constraint_tables.measure([request(SEEDS)], None, HEADER, 1e-15)
    assert ran == ["point", "point wide", "point full scan"]


# a log that is not monotone within a band of its boundary

def outcomes(count):
    """Pass-fail at a lattice count of a point whose outcomes flip over the counts 364 to 366 (a pass at
    365 below the failure at 366); pushout closes at 493 to 494 throughout."""
    return 0 if count < 364 or count in (364, 366) else 1


def bisected(counts):
    """Figures of a seeded log whose pass-fail bisection visited counts."""
    trials = {"r": (1440, 1, 1), "a": (-1000, 0, 0), "o0": (493, 1, 0), "o1": (494, 1, 1)}
    trials.update({f"f{number}": (count, outcomes(count), 0) for number, count in enumerate(counts)})
    return figures(trials)


def swept(low=365, high=370, leave_out=None):
    return figures({f"b{number}": (count, outcomes(count), 0)
                    for number, count in enumerate(range(low, high + 1)) if count != leave_out})


@pytest.mark.parametrize("visited", [[368, 366, 365], [364, 366, 365, 367]])
def test_two_bisections_through_one_band_write_the_same_value_after_its_sweep(faked, visited):
    ran, _, logs, rendered = faked
    logs.update({"point": lambda: bisected(visited), "point band": swept})
    found = constraint_tables.measure([request(SEEDS)], None, HEADER, 1e-15)
    assert ran == ["point", "point band"]
    sweep = rendered[-1]
    assert (sweep.low, sweep.high, sweep.reference) == (365, 366 + 4, "1.5e-10")
    point = found["point"]
    assert point["stages"] == ["seeded", "band"] and point["decks"] == 2
    assert point["picks"]["passfail"] == pytest.approx(367 * 0.25e-12, rel=1e-9, abs=0)
    assert point["bounds"]["passfail"] == pytest.approx((366 * 0.25e-12, 367 * 0.25e-12), rel=1e-9, abs=0)
    assert point["bands"] == {"passfail": pytest.approx(0.25e-12, rel=1e-9, abs=0), "pushout": 0.0}


def test_a_sweep_that_misses_an_offset_fails(faked):
    _, _, logs, _ = faked
    logs.update({"point": lambda: bisected([368, 366, 365]), "point band": lambda: swept(leave_out=368)})
    with pytest.raises(search.SearchError, match="ran the lattice counts .* not 365 to 370 once each"):
        constraint_tables.measure([request(SEEDS)], None, HEADER, 1e-15)


def test_a_sweep_that_finds_a_failure_above_the_band_is_swept_again_up_to_four_steps_above_it(faked):
    ran, _, logs, rendered = faked
    rising = lambda low, high: figures({f"b{number}": (count, 0 if count in (364, 366, 367) else 1, 0)
                                        for number, count in enumerate(range(low, high + 1))})
    logs.update({"point": lambda: bisected([368, 366, 365]), "point band": lambda: rising(*sweeps[-1])})
    sweeps = [(365, 370)]
    real_render = constraint_tables.search_deck.render

    def render(*arguments, sweep=None, **keywords):
        if sweep is not None:
            sweeps.append((sweep.low, sweep.high))
        return real_render(*arguments, sweep=sweep, **keywords)

    constraint_tables.search_deck.render = render
    try:
        found = constraint_tables.measure([request(SEEDS)], None, HEADER, 1e-15)
    finally:
        constraint_tables.search_deck.render = real_render
    assert ran == ["point", "point band", "point band"]
    assert sweeps[1:] == [(365, 370), (365, 371)]
    assert found["point"]["picks"]["passfail"] == pytest.approx(368 * 0.25e-12, rel=1e-9, abs=0)
    assert found["point"]["bands"]["passfail"] == pytest.approx(2 * 0.25e-12, rel=1e-9, abs=0)


def test_a_sweep_that_finds_a_wider_band_runs_again_wide(faked):
    ran, _, logs, _ = faked
    wider = lambda: figures({f"b{number}": (count, 0 if count in (364, 369) else 1, 0)
                             for number, count in enumerate(range(365, 371))})
    logs.update({"point": lambda: bisected([368, 366, 365]), "point band": wider})
    found = constraint_tables.measure([request(SEEDS)], None, HEADER, 1e-15)
    assert ran == ["point", "point band", "point wide"]
    assert found["point"]["stages"] == ["seeded", "band", "wide"]


# the cubic that seeds a check point

def surface(x, y):
    return 1 + 2 * x + 3 * y + 0.5 * x * y + 0.25 * x ** 3 - 0.1 * y ** 2


@pytest.mark.parametrize("x, y", [(0.3, 0.7), (2.2, 2.4), (0.3, 2.4), (2.2, 0.1), (1.0, 2.45)])
def test_the_cubic_is_exact_off_the_grid_and_in_the_last_interval_of_both_axes(x, y):
    index_1 = [0.0186, 0.51636, 1.263, 2.5074]
    index_2 = [0.0186, 0.26748, 0.51636, 1.263, 2.5074]
    values = [[surface(a, b) for b in index_2] for a in index_1]
    # the four corners of the table all differ
    assert len({values[0][0], values[0][-1], values[-1][0], values[-1][-1]}) == 4
    assert constraint_tables.polynomial(index_1, index_2, values, x, y, 4) == pytest.approx(surface(x, y), abs=1e-9)


def test_the_cubic_takes_a_grid_line_as_it_is():
    index = [0.0, 1.0, 2.0, 4.0]
    values = [[surface(a, b) for b in index] for a in index]
    assert constraint_tables.polynomial(index, index, values, 2.0, 1.0, 4) == pytest.approx(surface(2.0, 1.0), abs=1e-12)


# a table searched at the points of a sample

INDEX_1, INDEX_2 = [0.0186, 0.26748, 0.51636], [0.0186, 0.20526, 0.3297, 0.51636]


class Item:
    """One side state of a sampled table, whose picks at a point (x, y) are 1000 x + y ps, and 1 ps
    more under pushout."""
    arc = {"related_pin": "CLK", "when": None}
    point = type("Point", (), {"levels": (("RESET_B", 1),)})

    def __init__(self, points):
        self.checks = {}
        self.results = {(x, y): {"picks": {"passfail": (1000 * x + y) * 1e-12, "pushout": (1000 * x + y + 1) * 1e-12},
                                 "bounds": {"passfail": (0.0, 1e-12), "pushout": (0.0, 1e-12)},
                                 "trials": 10, "cpu": 2.0, "simulated": 1e-7, "decks": 1} for x, y in points}


def sampled_table(extra):
    """A table of the header axes (the first and last point of each axis) whose sample adds extra."""
    table = constraint_tables.Table(("sg13g2_dfrbpq_1", "D", "hold_rising", "fall"), [INDEX_1[0], INDEX_1[-1]],
                                    [INDEX_2[0], INDEX_2[-1]], [])
    table.levels = [{value: 0 if value in (axis[0], axis[-1]) else 1 for value in axis} for axis in (INDEX_1, INDEX_2)]
    table.sampled = constraint_tables._sampled(table, extra, "sample")
    table.series.append(Item(table.sampled))
    return table


def carried():
    """The carried table, each value (row, column) in ns as -(100 row + column) ps, another under pushout."""
    values = {figure: [[-(100 * row + column + shift) * 1e-12 for column in range(len(INDEX_2))]
                       for row in range(len(INDEX_1))] for figure, shift in (("passfail", 0), ("pushout", 50))}
    return {"pin": "D", "related_pin": "CLK", "timing_type": "hold_rising", "when": None, "edge": "fall",
            "table": "fall_constraint", "index_1": INDEX_1, "index_2": INDEX_2, **values,
            "carried": {"passfail": "pass-fail.lib", "pushout": "pushout.lib"},
            "searched": {"passfail": "searches", "pushout": "searches"}, "cost": {}}


def test_a_sampled_table_holds_the_picks_at_its_points_and_the_carried_values_elsewhere():
    table = sampled_table([(0.26748, 0.0186)])
    record = constraint_tables._sampled_record(table, carried(), "record")
    print(record["passfail"])
    assert sorted(map(tuple, record["sampled"])) == sorted(
        [(0.0186, 0.0186), (0.0186, 0.51636), (0.51636, 0.0186), (0.51636, 0.51636), (0.26748, 0.0186)])
    for i, x in enumerate(INDEX_1):
        for j, y in enumerate(INDEX_2):
            for figure, shift in (("passfail", 0), ("pushout", 1)):
                wanted = (1000 * x + y + shift) * 1e-12 if [x, y] in record["sampled"] else carried()[figure][i][j]
                assert record[figure][i][j] == pytest.approx(wanted, abs=1e-18), (figure, x, y)
    assert record["carried"] == carried()["carried"] and record["cost"]["searches"] == 5


def test_a_sampled_point_as_liberty_prints_it_takes_the_midpoint_as_refinement_computed_it():
    table = constraint_tables.Table(("sg13g2_dfrbpq_1", "D", "hold_rising", "fall"), [0.0186, 0.51636], [0.0186], [])
    middle = (0.0186 + 0.51636) / 2
    table.levels = [{0.0186: 0, middle: 1, 0.51636: 0}, {0.0186: 0}]
    found = constraint_tables._sampled(table, [(0.267480, 0.0186)], "sample")
    assert found[-1] == (middle, 0.0186) and len(found) == 3


def test_a_point_off_the_committed_grid_fails():
    with pytest.raises(constraint_tables.ConstraintsError, match=r"sample: \(0.3, 0.0186\) is no point of the "
                                                                 "committed grid"):
        sampled_table([(0.3, 0.0186)])


def test_a_point_off_the_carried_grid_or_a_table_carried_from_no_file_fails():
    table = sampled_table([(0.26748, 0.20526)])
    narrow = {**carried(), "index_2": [0.0186, 0.3297, 0.51636]}
    with pytest.raises(constraint_tables.ConstraintsError, match="is no point of the carried D hold_rising"):
        constraint_tables._sampled_record(table, narrow, "record")
    searched = {key: value for key, value in carried().items() if key != "carried"}
    with pytest.raises(constraint_tables.ConstraintsError, match="carries no D hold_rising fall_constraint"):
        constraint_tables._sampled_record(table, searched, "record")


def test_points_of_a_table_are_searched_only_on_its_committed_grid_within_a_timing_type():
    with pytest.raises(constraint_tables.ConstraintsError, match="on its committed grid within a timing type"):
        constraint_tables.run(["sg13g2_dfrbpq_1"], "tt", sample_points={})
