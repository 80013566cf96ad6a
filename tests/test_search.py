# Tests of the trial-log pick and the criteria

import pytest

from ifsense.timing import constraint, criteria, search

WHERE = "test point"


def trial(name, offset, passfail, pushout=None):
    pushout = passfail if pushout is None else pushout
    return {"name": name, "offset": offset, "passfail": float(passfail), "pushout": float(pushout),
            "delay": 1e-10, "low": 0.0, "high": 1.2}


def figures(trials):
    out = {}
    for item in trials:
        for field in search.FIELDS:
            out[f"{item['name']}_{field}"] = item[field]
    return out


# a closed bracket at 91.4 to 91.6 ps, with scan failures well below it
LOG = [trial("s0", -100e-12, 0), trial("s1", 50e-12, 0), trial("s2", 100e-12, 1), trial("f0", 91.4e-12, 0),
       trial("f1", 91.6e-12, 1), trial("r", 300e-12, 1)]


@pytest.mark.parametrize("order", [1, -1])
def test_the_pick_is_the_greatest_failing_offset_plus_the_bracket_in_either_order(order):
    trials = search.trial_log(figures(LOG[::order]), WHERE)
    assert search.boundary(trials, "passfail", WHERE) == (91.4e-12, 91.6e-12)
    assert search.pick(trials, "passfail", WHERE) == pytest.approx(91.6e-12, abs=1e-18)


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


# seeds

def test_a_seeded_scan_covers_both_boundaries_with_the_margin():
    bounds = {"passfail": (91.4e-12, 91.6e-12), "pushout": (123.3e-12, 123.5e-12)}
    scan = constraint.seeded_scan([bounds], 0.0)
    assert len(scan) == constraint.SEEDED_SCAN
    assert scan[0] == pytest.approx(91.4e-12 - constraint.SEED_MARGIN)
    assert scan[-1] == pytest.approx(123.5e-12 + constraint.SEED_MARGIN)


def test_a_seeded_scan_follows_the_trend_of_the_row():
    first = {"passfail": (100e-12, 100.2e-12), "pushout": (120e-12, 120.2e-12)}
    second = {"passfail": (40e-12, 40.2e-12), "pushout": (60e-12, 60.2e-12)}
    scan = constraint.seeded_scan([first, second], 0.0)
    assert scan[0] == pytest.approx(40e-12 - 60e-12 - constraint.SEED_MARGIN - 30e-12)
    assert scan[-1] == pytest.approx(60.2e-12 + constraint.SEED_MARGIN + 30e-12)


def test_seeds_read_the_boundary_and_never_the_written_pick(monkeypatch):
    trials = search.trial_log(figures(LOG), WHERE)
    bounds = {criterion: search.boundary(trials, criterion, WHERE) for criterion in search.CRITERIA}
    before = constraint.seeded_scan([bounds], 0.2e-9)
    monkeypatch.setattr(search, "pick", lambda *arguments: -1.0)
    bounds = {criterion: search.boundary(trials, criterion, WHERE) for criterion in search.CRITERIA}
    assert constraint.seeded_scan([bounds], 0.2e-9) == before
