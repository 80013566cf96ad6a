# Tests of the Liberty report's cost table

import json

import pytest

from ifsense.liberty import report


def test_cost_lines_give_cpu_and_wall_minutes(tmp_path):
    path = tmp_path / "ci-cost.txt"
    path.write_text("sample|90.0|30.0|60.0\nCommand exited with non-zero status 1\nsignoff pushout|600|0|120\n")
    assert report.cost_rows(path) == [("sample", 2.0, 1.0), ("signoff pushout", 10.0, 2.0)]


def test_a_cost_file_without_a_timed_item_fails(tmp_path):
    path = tmp_path / "ci-cost.txt"
    path.write_text("Command terminated by signal 9\n")
    with pytest.raises(report.ReportError):
        report.cost_rows(path)


# Release pricing

def arcs_entry(cell, states):
    """A discovery record whose setup and hold arcs have the given counts of side states."""
    arcs = [{"pin": "D", "related_pin": "CLK", "timing_type": "combinational", "side_states": [{}] * 4}]
    for number, count in enumerate(states):
        kind = "setup_rising" if number % 2 == 0 else "hold_falling"
        arcs.append({"pin": f"P{number}", "related_pin": "CLK", "timing_type": kind,
                     "side_states": [{"levels": {"S": level}} for level in range(count)]})
    return {"cell": cell, "arcs": arcs}


def record(sizes, trials=21, cpu=31.5, carried=0):
    """A constraint record of searched tables of the given grid sizes, the first holding every trial in
    two seeded searches (10.5 trials each on average by default), and carried 2 by 4 tables."""
    tables = []
    for number, (rows, columns) in enumerate(sizes):
        first = trials // 2
        points = ([{"trials": first, "cpu": cpu * first / trials, "seeded": True},
                   {"trials": trials - first, "cpu": cpu * (trials - first) / trials, "seeded": True}]
                  if number == 0 else [])
        tables.append({"index_1": [0.0] * rows, "index_2": [0.0] * columns, "states": [{"points": points}]})
    tables += [{"index_1": [0.0] * 2, "index_2": [0.0] * 4, "carried": {}} for _ in range(carried)]
    return {"tables": tables}


def test_the_trial_price_comes_from_the_searched_tables_of_the_records():
    records = [record([(4, 4)], trials=20, cpu=30.0, carried=1)]
    assert report.trial_seconds(records) == pytest.approx(1.5)
    with pytest.raises(report.ReportError, match="no searched trial"):
        report.trial_seconds([record([], carried=2)])


def test_the_trials_of_a_search_are_the_mean_of_the_seeded_searches_alone():
    seeded = [{"trials": 9, "cpu": 1.0, "seeded": True}, {"trials": 12, "cpu": 1.0, "seeded": True}]
    scanned = {"trials": 40, "cpu": 1.0, "seeded": False}
    for points in (seeded + [scanned], [scanned] + seeded[::-1]):
        assert report.search_trials([{"tables": [{"states": [{"points": points}]}]}]) == pytest.approx(10.5)
    with pytest.raises(report.ReportError, match="no seeded search"):
        report.search_trials([{"tables": [{"states": [{"points": [scanned]}]}, {"carried": {}}]}])


def test_unseen_points_at_release_against_a_hand_count():
    # a setup arc in 2 side states and a hold arc in 1, in one cell; a latch arc in 1 in another
    entries = [arcs_entry("a", [2, 1]), arcs_entry("b", [1])]
    # 2 edges x 3 corners x 2 points x (2 + 1 + 1) side states
    assert report.unseen_searches(entries) == 48
    prices = report.release([record([(4, 4)], carried=1)], entries)
    # 48 searches x 10.5 trials x 1.5 s
    assert prices.minutes("unseen points", 4.9) == pytest.approx(48 * 10.5 * 1.5 / 60)
    assert prices.minutes("unseen points", 4.9) == pytest.approx(12.6)
    dropped = report.release([record([(4, 4)], carried=1)], [arcs_entry("a", [1, 1]), arcs_entry("b", [1])])
    assert dropped.minutes("unseen points", 4.9) == pytest.approx(9.45)


def test_sample_constraints_at_release_against_a_hand_count():
    prices = report.release([record([(4, 4)], carried=1)], [arcs_entry("a", [1])])
    # measured 5 minutes, and the 16 points of the header's grid of the latch setup, the latch hold and the
    # clock gate storing 0 and storing 1, each 10.5 trials of 1.5 s
    assert prices.header_points == 16
    assert prices.minutes("sample constraints", 5.0) == pytest.approx(5.0 + 4 * 16 * 10.5 * 1.5 / 60)
    assert prices.minutes("sample constraints", 5.0) == pytest.approx(21.8)


SLOW = report.Measured(3.0, "a run on a slow machine")
SLOWEST = report.Measured(4.0, "a search of a large cell")


def test_every_item_is_priced_on_the_slowest_machine_and_every_search_at_the_slowest_trial():
    reports = {"pass-fail": signoff_report(90.0, 30)}
    prices = report.release([record([(4, 4)])], [arcs_entry("a", [2, 1])], reports, written={"pass-fail": 4},
                            slowest=SLOWEST, machine=SLOW)
    # a trial took 1.5 s here and 3.0 s on the slow machine: every item twice its measured minutes
    assert prices.factor == pytest.approx(2.0)
    assert prices.minutes("unit tests", 2.5) == pytest.approx(5.0)
    assert prices.minutes("signoff pass-fail", 10.0) == pytest.approx((10.0 + 8 * 3.0 / 60) * 2)
    # searches at 4.0 s a trial, the slowest measured: 2 edges x 3 corners x 2 points x 3 side states unseen
    # and 64 sampled, each 10.5 trials
    assert prices.search_seconds == pytest.approx(4.0)
    assert prices.minutes("unseen points", 1.0) == pytest.approx(36 * 10.5 * 4.0 / 60)
    assert prices.minutes("sample constraints", 5.0) == pytest.approx(10.0 + 64 * 10.5 * 4.0 / 60)
    assert "(a run on a slow machine)" in prices.sentences()["search"]
    assert "(a search of a large cell)" in prices.sentences()["search"]


@pytest.mark.parametrize("machine, slowest, factor, seconds", [
    (3.0, 4.0, 2.0, 4.0),
    (3.0, 2.0, 2.0, 3.0),
    (1.2, 1.0, 1.0, 1.5),
    (1.2, 2.0, 1.0, 2.0),
])
def test_the_price_never_falls_below_this_run_and_takes_the_slower_of_the_two_trials(machine, slowest, factor, seconds):
    prices = report.release([record([(4, 4)])], [arcs_entry("a", [1])], slowest=report.Measured(slowest, "one run"),
                            machine=report.Measured(machine, "another run"))
    assert (prices.factor, prices.search_seconds) == (pytest.approx(factor), pytest.approx(seconds))


def test_items_that_do_not_grow_keep_their_minutes_and_an_unknown_item_fails():
    prices = report.release([record([(4, 4)])], [arcs_entry("a", [1])])
    for name in ("unit tests", "devices", "discovery", "sample tables", "sample liberty", "timed paths pushout tt",
                 "mapping pass-fail ff without sg13g2_dfrbpq_1", "pending"):
        assert prices.minutes(name, 2.5) == 2.5
    with pytest.raises(report.ReportError, match="no release price"):
        prices.minutes("signoff pushout", 2.5)
    with pytest.raises(report.ReportError, match="no release price"):
        prices.minutes("mappings", 2.5)


def signoff_report(seconds=90.0, items=30):
    return {"checks": {"arcs": {"seconds": seconds, "items": [{"name": f"i{number}", "status": "pass"}
                                                              for number in range(items)]}}}


def test_signoff_at_release_prices_the_missing_tables_at_an_arcs_item():
    # two setup and hold arcs: 3 corners x 2 edges x 2 arcs = 12 tables at release
    reports = {"pass-fail": signoff_report(90.0, 30), "pushout": signoff_report(60.0, 10)}
    prices = report.release([record([(4, 4)])], [arcs_entry("a", [2, 1])], reports,
                            written={"pass-fail": 4, "pushout": 12})
    assert prices.release_tables == 12
    # 8 missing tables x 3 s; none missing under pushout
    assert prices.minutes("signoff pass-fail", 10.0) == pytest.approx(10.0 + 8 * 3.0 / 60)
    assert prices.minutes("signoff pushout", 10.0) == pytest.approx(10.0)
    with pytest.raises(report.ReportError, match="more than the 12"):
        report.release([record([(4, 4)])], [arcs_entry("a", [2, 1])], reports, written={"pass-fail": 13, "pushout": 0})


def test_a_missing_field_of_the_signoff_report_fails():
    broken = signoff_report()
    del broken["checks"]["arcs"]["seconds"]
    with pytest.raises(report.ReportError, match=r"report.json: no checks.arcs.seconds$"):
        report.release([record([(4, 4)])], [arcs_entry("a", [1])], {"pushout": broken}, written={"pushout": 0})
    for broken in ({"checks": {}}, {}, signoff_report(items=0)):
        with pytest.raises(report.ReportError, match="checks"):
            report.arcs_item_seconds(broken, "report.json")


def test_the_written_tables_are_counted_from_the_liberty_files(tmp_path):
    folder = tmp_path / "lib" / "pushout" / "tt"
    folder.mkdir(parents=True)
    table = ('rise_constraint (t) { index_1 ("1, 2"); index_2 ("1, 2"); values ("1, 2", "3, 4"); }\n'
             'fall_constraint (t) { index_1 ("1, 2"); index_2 ("1, 2"); values ("1, 2", "3, 4"); }\n')
    (folder / "c.lib").write_text(
        'library (l) {\n cell (c) {\n  pin (D) {\n   direction : input;\n'
        f'   timing () {{ related_pin : "CLK"; timing_type : setup_rising;\n{table} }}\n'
        f'   timing () {{ related_pin : "CLK"; timing_type : hold_falling;\n{table} }}\n'
        '  }\n  pin (Q) {\n   direction : output;\n'
        '   timing () { related_pin : "CLK"; timing_type : rising_edge;\n'
        '    cell_rise (t) { index_1 ("1, 2"); index_2 ("1, 2"); values ("1, 2", "3, 4"); }\n   }\n  }\n }\n}\n')
    assert report.written_tables(tmp_path, "pushout") == 4
    assert report.written_tables(tmp_path, "pass-fail") == 0


def test_the_budget_line_judges_each_sum_and_names_the_next_cut_at_release_only_past_the_budget():
    line = report.budget_line(99.9, 100.0)
    assert line.startswith("As measured the items take 99.9 core-minutes, under 100. "
                           "At release they take 100.0 core-minutes, not under 100. The next cut of the plan is the "
                           "unseen gate's searches from the saved preload state on the kit's netlist, then the sample, "
                           "never the trials per bisection")
    assert report.budget_line(100.0, 99.9) == ("As measured the items take 100.0 core-minutes, not under 100. "
                                               "At release they take 99.9 core-minutes, under 100.")


def test_the_cost_section_sums_both_columns(tmp_path):
    for cell in report.kit.CELLS:
        (tmp_path / "arcs").mkdir(exist_ok=True)
        (tmp_path / "arcs" / f"{cell}.json").write_text(json.dumps(arcs_entry(cell, [1, 1])))
    folder = tmp_path / "constraints" / "tt"
    folder.mkdir(parents=True)
    (folder / "sg13g2_dfrbpq_1.json").write_text(json.dumps(record([(4, 4)], carried=1)))
    cost = tmp_path / "ci-cost.txt"
    cost.write_text("unit tests|60|0|60\nsample constraints|300|0|100\nunseen points|60|0|30\n"
                    "signoff pass-fail|600|0|90\nsignoff pushout|600|0|200\n")
    reports = {"pass-fail": signoff_report(90.0, 30), "pushout": signoff_report(60.0, 10)}
    lines = report.cost_lines(cost, "a run", reports, tmp_path)
    text = "\n".join(lines)
    print(text)
    # 5 cells x 2 arcs x 2 edges x 3 corners = 60 tables, none written; 2 edges x 3 corners x 2 points x 10 arcs
    assert "| sample constraints | 5.0 | 1.7 | 21.8 |" in text
    assert "| unseen points | 1.0 | 0.5 | 31.5 |" in text
    assert "| signoff pass-fail | 10.0 | 1.5 | 13.0 |" in text
    assert "| signoff pushout | 10.0 | 3.3 | 16.0 |" in text
    assert "| all items | 27.0 | 8.0 | 83.3 |" in text
    assert "As measured the items take 27.0 core-minutes, under 100." in text


# renewing the cost section alone

def test_the_cost_section_is_written_again_and_the_rest_kept(tmp_path, monkeypatch):
    out = tmp_path / "liberty.md"
    out.write_text("# Liberty of the five cells\n\nThe tables come from an earlier run.\n\n## Cost of CI\n\n| old |\n")
    monkeypatch.setattr(report, "_load", lambda path, what: {"checks": {}})
    monkeypatch.setattr(report, "cost_lines", lambda cost, cost_run, reports, build, slowest, machine:
                        ["## Cost of CI", "", "| new |", ""])
    report.renew_cost(tmp_path, tmp_path / "ci-cost.txt", out, "the CI run of commit abc")
    text = out.read_text()
    print(text)
    assert text.startswith("# Liberty of the five cells\n\nThe tables come from an earlier run.\n")
    assert "| old |" not in text and "| new |" in text and "written again from the CI run of commit abc" in text

    # a second renewal keeps one note, of the later run
    report.renew_cost(tmp_path, tmp_path / "ci-cost.txt", out, "the CI run of commit def")
    text = out.read_text()
    assert text.count("written again from") == 1 and "commit def" in text


@pytest.mark.parametrize("body, message", [("# Report\n", "0 sections"),
                                           ("## Cost of CI\n\n## Cost of CI\n", "2 sections")])
def test_a_report_without_one_cost_section_is_not_renewed(tmp_path, monkeypatch, body, message):
    out = tmp_path / "liberty.md"
    out.write_text(body)
    monkeypatch.setattr(report, "_load", lambda path, what: {"checks": {}})
    with pytest.raises(report.ReportError, match=message):
        report.renew_cost(tmp_path, tmp_path / "ci-cost.txt", out, "the CI run of commit abc")


@pytest.mark.parametrize("given", [[], ["--slowest-trial", "0.7", "--slowest-trial-run", "a run"],
                                   ["--slowest-trial", "0.7", "--slowest-trial-run", "a run", "--machine-trial", "0.42"]])
def test_a_cost_table_without_both_measured_trials_and_their_runs_fails(tmp_path, capsys, given):
    from ifsense import cli

    status = cli.main(["report", "--cost", str(tmp_path / "ci-cost.txt"), "--cost-only", "--cost-run", "a run", *given])
    assert status != 0
    assert "give --slowest-trial and --machine-trial with the run of each" in capsys.readouterr().err
