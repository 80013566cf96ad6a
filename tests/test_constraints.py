# Tests of the grid rounds, the committed levels and the retries of the setup and hold search

import pytest

from ifsense.timing import constraint_tables, search_deck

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


def test_a_retry_widens_the_window_and_then_runs_the_full_scan():
    seeds = {"passfail": (91e-12, 1e-12), "pushout": (123e-12, 10e-12)}
    assert constraint_tables._seeds(seeds, 0) == seeds
    wide = constraint_tables._seeds(seeds, 1)
    assert wide["passfail"] == (91e-12, constraint_tables.WIDER * search_deck.SEED_WINDOW / 2)
    assert wide["pushout"] == (123e-12, constraint_tables.WIDER * 10e-12)
    assert constraint_tables._seeds(seeds, 2) is None
    assert constraint_tables._seeds(None, 0) is None


def test_a_check_point_is_seeded_from_the_cubic_through_the_grid():
    index = [0.0, 1.0, 2.0, 3.0, 4.0]

    class Item:
        results = {(x, y): {"bounds": {name: ((10 * x ** 3 + 2 * y) * 1e-12, 0.0) for name in ("passfail", "pushout")}}
                   for x in index for y in index}

    class Table:
        index_1 = index_2 = index

    guess, uncertainty = constraint_tables._check_seeds(Item, Table, 1.5, 2.0)["passfail"]
    # the cubic is exact on x**3, and the quadratic through 0, 1 and 2 lies 3.75 ps above it there
    assert guess == pytest.approx((10 * 1.5 ** 3 + 4) * 1e-12)
    assert uncertainty == pytest.approx(constraint_tables.CHECK_SPREAD * 3.75e-12)


# retries of a failed deck

class Plan:
    class timing:
        end = 5e-9


def log():
    """Figures of a closed log: pass-fail between 366 and 367 lattice steps, pushout between 493 and 494."""
    trials = {"r": (1440, 1, 1), "a": (-1000, 0, 0), "f0": (366, 0, 0), "f1": (367, 1, 0), "o0": (493, 1, 0),
              "o1": (494, 1, 1)}
    out = {}
    for name, (offset, passfail, pushout) in trials.items():
        out.update({f"{name}_offset": offset, f"{name}_passfail": passfail, f"{name}_pushout": pushout,
                    f"{name}_delay": 1.5e-10, f"{name}_low": 0.0, f"{name}_high": 1.2})
    return out


@pytest.fixture
def faked(monkeypatch):
    ran = []

    def run_decks(decks, jobs=None, desc="decks", build=None, keep_going=False):
        results, failures = {}, []
        for label, text in decks:
            ran.append(label)
            if label in fake_failures:
                failures.append((label, "ngspice did not converge: Timestep too small"))
            else:
                results[label] = {"figures": log(), "tables": {}, "cpu": 1.0}
        return results, failures

    fake_failures = set()
    monkeypatch.setattr(constraint_tables.pool, "run_decks", run_decks)
    monkeypatch.setattr(search_deck, "render", lambda *arguments: ("deck", {"passfail": 1, "pushout": 1}))
    monkeypatch.setattr(search_deck, "plan", lambda *arguments: Plan)
    return ran, fake_failures


def request(seeds):
    return constraint_tables.Request("point", None, [], None, 0.0186, 0.0186, seeds)


def test_a_seeded_deck_that_fails_runs_again_wide(faked):
    ran, failures = faked
    failures.add("point")
    found = constraint_tables.measure([request({"passfail": (91e-12, 1e-12), "pushout": (123e-12, 1e-12)})],
                                None, type("Header", (), {"scale": staticmethod(lambda quantity: 1e-9)}), 1e-15)
    assert ran == ["point", "point wide"]
    assert found["point"]["attempt"] == 1 and found["point"]["decks"] == 2
    assert found["point"]["bounds"]["passfail"] == pytest.approx((91.5e-12, 91.75e-12))


def test_a_full_scan_that_fails_stops_the_run(faked):
    ran, failures = faked
    failures.add("point")
    with pytest.raises(constraint_tables.pool.DecksFailed, match="Timestep too small"):
        constraint_tables.measure([request(None)], None, type("Header", (), {"scale": staticmethod(lambda quantity: 1e-9)}),
                            1e-15)
    assert ran == ["point"]


def test_a_seeded_deck_that_fails_every_attempt_stops_the_run(faked):
    ran, failures = faked
    failures.update({"point", "point wide", "point full scan"})
    with pytest.raises(constraint_tables.pool.DecksFailed, match="point full scan"):
        constraint_tables.measure([request({"passfail": (91e-12, 1e-12), "pushout": (123e-12, 1e-12)})], None,
                            type("Header", (), {"scale": staticmethod(lambda quantity: 1e-9)}), 1e-15)
    assert ran == ["point", "point wide", "point full scan"]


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
