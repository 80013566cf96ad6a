# Tests of the trial-log pick and the criteria

import pytest

from ifsense.timing import criteria, search, search_deck

WHERE = "test point"


def trial(name, offset, passfail, pushout=None):
    pushout = passfail if pushout is None else pushout
    return {"name": name, "offset": offset, "passfail": float(passfail), "pushout": float(pushout),
            "delay": 1e-10, "low": 0.0, "high": 1.2}


def figures(trials):
    """Printed figures of a log, offsets as counts of lattice steps as the deck prints them."""
    out = {}
    for item in trials:
        for field in search.FIELDS:
            value = item[field]
            out[f"{item['name']}_{field}"] = round(value / search.RESOLUTION) if field == "offset" else value
    return out


# a closed bracket at 91.5 to 91.75 ps, with scan failures well below it
LOG = [trial("s0", -100e-12, 0), trial("s1", 50e-12, 0), trial("s2", 100e-12, 1), trial("f0", 91.5e-12, 0),
       trial("f1", 91.75e-12, 1), trial("r", 300e-12, 1)]


@pytest.mark.parametrize("order", [1, -1])
def test_the_pick_is_the_greatest_failing_offset_plus_the_bracket_in_either_order(order):
    trials = search.trial_log(figures(LOG[::order]), WHERE)
    assert search.boundary(trials, "passfail", WHERE) == pytest.approx((91.5e-12, 91.75e-12), abs=1e-18)
    assert search.pick(trials, "passfail", WHERE) == pytest.approx(91.75e-12, abs=1e-18)


def test_the_least_failing_offset_is_not_picked():
    trials = search.trial_log(figures(LOG), WHERE)
    assert search.pick(trials, "passfail", WHERE) > 90e-12


def test_a_log_that_is_not_monotone_fails():
    trials = search.trial_log(figures(LOG + [trial("s3", 200e-12, 0)]), WHERE)
    with pytest.raises(search.SearchError, match="not monotone"):
        search.pick(trials, "passfail", WHERE)


def test_an_unclosed_bracket_fails():
    trials = search.trial_log(figures(LOG[:3]), WHERE)
    with pytest.raises(search.SearchError, match="not closed"):
        search.pick(trials, "passfail", WHERE)


def test_a_log_without_a_pass_fails():
    trials = search.trial_log(figures([trial("s0", -100e-12, 0), trial("s1", 50e-12, 0)]), WHERE)
    with pytest.raises(search.SearchError, match="not closed"):
        search.pick(trials, "passfail", WHERE)


@pytest.mark.parametrize("change", [("s1_passfail", 0.5), ("s1_delay", float("nan"))])
def test_a_garbled_trial_fails(change):
    values = figures(LOG)
    values[change[0]] = change[1]
    with pytest.raises(search.SearchError):
        search.trial_log(values, WHERE)


def test_a_trial_with_a_missing_field_fails():
    values = figures(LOG)
    del values["f0_high"]
    with pytest.raises(search.SearchError, match="f0"):
        search.trial_log(values, WHERE)


# criteria on synthetic waveforms, 1.2 V, clock edge at 1 ns, window end at 3 ns

VDD, CLOCK, END = 1.2, 1e-9, 3e-9


def rising(at):
    return [0.0, at - 10e-12, at + 10e-12, 4e-9], [0.0, 0.0, 1.2, 1.2]


def test_a_runt_pulse_fails_both_criteria():
    times = [0.0, 1.10e-9, 1.15e-9, 1.20e-9, 4e-9]
    values = [0.0, 0.0, 0.7, 0.0, 0.0]
    assert not criteria.pass_fail(times, values, 1, VDD, END)
    assert not criteria.pushout(times, values, 1, VDD, CLOCK, END, 150e-12, 0.1)


def test_a_delay_just_inside_the_pushout_bound_passes_and_one_just_past_fails():
    reference = 150e-12
    inside = rising(CLOCK + 1.099 * reference)
    past = rising(CLOCK + 1.101 * reference)
    assert criteria.pass_fail(*inside, 1, VDD, END) and criteria.pass_fail(*past, 1, VDD, END)
    assert criteria.pushout(*inside, 1, VDD, CLOCK, END, reference, 0.1)
    assert not criteria.pushout(*past, 1, VDD, CLOCK, END, reference, 0.1)


def test_an_output_at_the_wrong_rail_fails_pass_fail():
    assert not criteria.pass_fail(*rising(1.2e-9), 0, VDD, END)


def test_an_offset_off_the_lattice_fails():
    values = figures(LOG)
    values["f0_offset"] = 366.5
    with pytest.raises(search.SearchError, match="lattice"):
        search.trial_log(values, WHERE)


# scan, windows and seeds

@pytest.mark.parametrize("width", [0.36e-9, 4.93e-9, 8.66e-9])
def test_the_full_scan_lies_on_the_lattice_and_inside_the_offset_range(width):
    scan, steps = search_deck.full_scan(width)
    spacing = scan[1] - scan[0]
    assert len(scan) <= search_deck.SCAN and spacing == 2 ** steps
    assert all(isinstance(offset, int) for offset in scan)
    assert -width <= scan[0] * search.RESOLUTION < -width + spacing * search.RESOLUTION
    assert width - spacing * search.RESOLUTION < scan[-1] * search.RESOLUTION <= width
    assert scan[0] % spacing == 0 and all(later - earlier == spacing for earlier, later in zip(scan, scan[1:]))


# The least window is SEED_WINDOW, 8 lattice steps
@pytest.mark.parametrize("uncertainty, span", [(0.0, 8), (0.9e-12, 8), (1.0e-12, 16), (20e-12, 256)])
def test_a_window_is_a_power_of_two_of_lattice_steps_around_the_prediction(uncertainty, span):
    (low, high), steps = search_deck.window(91.6e-12, uncertainty)
    assert high - low == span == 2 ** steps
    assert low * search.RESOLUTION < 91.6e-12 - uncertainty + 1e-18
    assert high * search.RESOLUTION > 91.6e-12 + uncertainty - 1e-18


def _done(values):
    return {key: {criterion: (value, value + search.RESOLUTION) for criterion in search.CRITERIA}
            for key, value in values.items()}


def test_an_inner_point_takes_the_bilinear_extension_of_its_three_neighbours():
    done = _done({(0, 0): 90e-12, (1, 0): 250e-12, (0, 1): 30e-12})
    seeds = search_deck.predict(done, 1, 1, [0, 1], [0, 1])
    guess, uncertainty = seeds["passfail"]
    assert guess == pytest.approx(190e-12, rel=1e-9, abs=0)
    assert uncertainty == pytest.approx(40e-12, rel=1e-9, abs=0)


def test_a_first_row_point_extends_the_two_before_it_by_their_spacing():
    done = _done({(0, 0): 90e-12, (0, 1): 30e-12})
    guess, uncertainty = search_deck.predict(done, 0, 2, [0.0, 1.0], [0.0, 0.5, 2.0])["pushout"]
    assert guess == pytest.approx(30e-12 - 180e-12, rel=1e-9, abs=0)
    assert uncertainty == pytest.approx(90e-12, rel=1e-9, abs=0)


def test_a_point_without_neighbours_has_no_prediction():
    assert search_deck.predict(_done({(0, 0): 90e-12}), 1, 0, [0, 1], [0, 1]) is None


def test_seeds_read_the_boundary_and_never_the_written_pick(monkeypatch):
    trials = search.trial_log(figures(LOG), WHERE)
    done = {(0, 0): {criterion: search.boundary(trials, criterion, WHERE) for criterion in search.CRITERIA}}
    done[(1, 0)] = done[(0, 0)]
    done[(0, 1)] = done[(0, 0)]
    before = search_deck.predict(done, 1, 1, [0, 1], [0, 1])
    monkeypatch.setattr(search, "pick", lambda *arguments: -1.0)
    done = {key: {criterion: search.boundary(trials, criterion, WHERE) for criterion in search.CRITERIA}
            for key in done}
    assert search_deck.predict(done, 1, 1, [0, 1], [0, 1]) == before


def test_a_seeded_deck_has_an_anchor_trial_and_a_scanned_one_has_none():
    steps = {"passfail": 2, "pushout": 1}
    assert search_deck.trial_names(0, steps) == ["r", "a", "f0", "f1", "o0"]
    assert search_deck.trial_names(3, steps) == ["r", "s0", "s1", "s2", "f0", "f1", "o0"]
    assert search.TRIAL.match("a") and not search.TRIAL.match("a0")


def test_a_plane_is_extended_with_the_floor_as_its_uncertainty():
    index = [0.0, 1.0, 3.0]
    surface = {(i, j): (90 + 60 * index[i] - 30 * index[j]) * 1e-12 for i in range(3) for j in range(3) if (i, j) != (2, 2)}
    guess, uncertainty = search_deck.predict(_done(surface), 2, 2, index, index)["passfail"]
    assert guess == pytest.approx((90 + 180 - 90) * 1e-12, rel=1e-9, abs=0)
    assert uncertainty == pytest.approx(search_deck.PLANE_FLOOR)


def test_a_bend_along_a_row_widens_the_uncertainty_by_twice_its_gap():
    index = [0.0, 1.0, 2.0]
    # the step from column 1 to 2 grows by 4 ps a row, so the bent extensions reach the true 76 ps, 4 ps above
    surface = {(i, j): (10 * i + 20 * j + 4 * i * j) * 1e-12 for i in range(3) for j in range(3) if (i, j) != (2, 2)}
    guess, uncertainty = search_deck.predict(_done(surface), 2, 2, index, index)["pushout"]
    assert guess == pytest.approx(72e-12, rel=1e-9, abs=0)
    assert uncertainty == pytest.approx(2 * 4e-12 + search_deck.PLANE_FLOOR, rel=1e-9, abs=0)


# a log that is not monotone within a band of its boundary

STEP = search.RESOLUTION


def banded(counts, failing, name="b"):
    """Trials at lattice counts (offset count x 0.25 ps above 91 ps), failing at those of failing."""
    return [trial(f"{name}{number}", 91e-12 + count * STEP, 0 if count in failing else 1)
            for number, count in enumerate(counts)]


# a pocket: a pass at count 2 below the failure at count 3
POCKET = {0, 1, 3}


@pytest.mark.parametrize("order", [1, -1])
def test_a_pocket_within_two_steps_is_swept_and_written_as_the_greatest_failing_trial_plus_one_step(order):
    log = [trial("a", -100e-12, 0), trial("r", 300e-12, 1)] + banded(range(0, 9), POCKET)
    log = log[::order]
    assert search.boundary(log, "passfail", WHERE) == pytest.approx((91.75e-12, 92e-12), abs=1e-18)
    assert search.pick(log, "passfail", WHERE) == pytest.approx(92e-12, abs=1e-18)
    assert search.band_width(log, "passfail", WHERE) == pytest.approx(STEP, abs=1e-18)
    assert search.band_width(LOG, "passfail", WHERE) == 0.0


def test_a_monotone_log_is_unchanged_by_the_band_rule():
    trials = search.trial_log(figures(LOG), WHERE)
    assert search.band(trials, "passfail", WHERE) is None
    assert search.boundary(trials, "passfail", WHERE) == pytest.approx((91.5e-12, 91.75e-12), abs=1e-18)


def test_a_band_that_is_not_swept_names_the_counts_to_sweep():
    # a bisection that visited counts 4, 2 and 3: the pass at 2 lies below the failure at 3
    log = [trial("a", -100e-12, 0), trial("r", 300e-12, 1)] + banded([4, 2, 3], POCKET, "f")
    with pytest.raises(search.Band) as found:
        search.boundary(log, "passfail", WHERE)
    print(found.value)
    origin = round(91e-12 / STEP)
    assert (found.value.low, found.value.high) == (origin + 2, origin + 3 + search.BAND_ABOVE)


@pytest.mark.parametrize("failing, widest", [({0, 3}, 2), ({0, 4}, 3)])
def test_a_band_just_inside_two_steps_is_accepted_and_one_just_past_fails(failing, widest):
    log = [trial("a", -100e-12, 0), trial("r", 300e-12, 1)] + banded(range(0, 10), failing)
    if widest <= search.BAND_STEPS:
        assert search.pick(log, "passfail", WHERE) == pytest.approx(91e-12 + (widest + 2) * STEP, abs=1e-18)
        assert search.band_width(log, "passfail", WHERE) == pytest.approx(widest * STEP, abs=1e-18)
    else:
        with pytest.raises(search.SearchError, match="not monotone over 3 lattice steps, more than the 2") as found:
            search.boundary(log, "passfail", WHERE)
        assert not isinstance(found.value, search.Band)


def test_a_band_swept_short_of_four_steps_above_its_failure_is_not_accepted():
    log = [trial("a", -100e-12, 0), trial("r", 300e-12, 1)] + banded(range(0, 7), POCKET)
    with pytest.raises(search.Band):
        search.boundary(log, "passfail", WHERE)
