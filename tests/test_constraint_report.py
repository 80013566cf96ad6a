# Tests of the figures of the setup and hold report

import json
import math

import pytest

from ifsense.timing import report


def point(trials, cpu, seeded=True, attempt=0, steps=(4, 5), simulated=10e-9):
    return {"x": 0.0186, "y": 0.0186, "trials": trials, "cpu": cpu, "simulated": trials * simulated, "decks": 1,
            "seeded": seeded, "attempt": attempt, "steps": {"passfail": steps[0], "pushout": steps[1]}}


def table(points):
    return {"pin": "D", "timing_type": "setup_rising", "edge": "rise", "table": "rise_constraint",
            "index_1": [0.0186, 0.5], "index_2": [0.0186, 0.5], "added": {"1": [], "2": [0.26]},
            "passfail": [[91.75e-12, 1e-12], [2e-12, 3e-12]], "pushout": [[123.5e-12, 1e-12], [2e-12, 3e-12]],
            "states": [{"levels": {"RESET_B": 1}, "points": points}]}


def test_the_cost_of_a_table_against_a_hand_count():
    # two seeded searches of 11 and 12 trials, one wide retry and one full scan of 33 trials
    points = [point(11, 5.5), point(12, 6.5, steps=(5, 5)), point(20, 9.0, attempt=1, steps=(7, 7)),
              point(33, 15.0, seeded=False, attempt=0, steps=(8, 8))]
    cost = report.table_cost(table(points))
    assert cost["searches"] == 4
    assert cost["trials"] == 76
    assert cost["cpu_min"] == pytest.approx(36.0 / 60)
    assert cost["per_second"] == pytest.approx(76 / 36.0)
    # bisection trials of the first-attempt seeded searches only: (4 + 5 + 5 + 5) / 4
    assert cost["bisection"] == pytest.approx(4.75)
    assert cost["seeded_trials"] == pytest.approx(11.5)
    assert cost["simulated_ns"] == pytest.approx(10.0)
    assert (cost["wide"], cost["full"], cost["unseeded"]) == (1, 0, 1)


def test_a_table_without_a_seeded_search_has_no_bisection_mean():
    cost = report.table_cost(table([point(33, 15.0, seeded=False)]))
    assert math.isnan(cost["bisection"]) and math.isnan(cost["seeded_trials"])


def test_the_smallest_slews_value_is_the_first_of_each_figure_in_ps():
    entry = table([point(11, 5.5)])
    assert report._smallest(entry, "passfail") == pytest.approx(91.75)
    assert report._smallest(entry, "pushout") == pytest.approx(123.5)


def test_a_report_without_a_named_run_or_a_record_fails(tmp_path):
    with pytest.raises(report.ReportError, match="name the run"):
        report.write(build=tmp_path, out=tmp_path / "out.md", run_name="", signoff_run="x")
    with pytest.raises(report.ReportError, match="no constraint record"):
        report.write(build=tmp_path, out=tmp_path / "out.md", run_name="a run", signoff_run="a run")


def test_the_worst_unseen_error_is_read_per_class_and_criterion(tmp_path):
    checks = tmp_path / "checks"
    checks.mkdir()
    entries = [{"cell": "c", "pin": "D", "timing_type": "setup_rising", "edge": "rise", "criterion": criterion,
                "pass": True, "worst": {"error_s": error, "share": 0.5}}
               for criterion, error in (("pass-fail", -1.5e-12), ("pushout", 2.25e-12))]
    (checks / "unseen_tt.json").write_text(json.dumps({"classes": entries}))
    found = report._unseen(tmp_path, "tt")
    assert found[("c", "D", "setup_rising", "rise")]["pass-fail"][0] == pytest.approx(-1.5)
    assert found[("c", "D", "setup_rising", "rise")]["pushout"][0] == pytest.approx(2.25)
