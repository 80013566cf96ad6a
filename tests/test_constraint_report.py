# Tests of the figures of the setup and hold report

import json
import math
from pathlib import Path

import pytest

from ifsense.timing import report


def point(trials, cpu, stages=("seeded",), steps=(4, 5), simulated=10e-9):
    seeded = stages[0] != "scan"
    return {"x": 0.0186, "y": 0.0186, "trials": trials, "cpu": cpu, "simulated": trials * simulated,
            "decks": len(stages), "seeded": seeded, "attempt": stages[-1], "stages": list(stages),
            "seeds": {"passfail": [90e-12, 1e-12], "pushout": [120e-12, 1e-12]} if seeded else None,
            "steps": {"passfail": steps[0], "pushout": steps[1]}}


def table(points, pin="D", timing_type="setup_rising", edge="rise"):
    return {"pin": pin, "timing_type": timing_type, "edge": edge, "table": f"{edge}_constraint",
            "index_1": [0.0186, 0.5], "index_2": [0.0186, 0.26, 0.5], "added": {"1": [], "2": [0.26]},
            "passfail": [[91.75e-12, 1e-12, 1e-12], [2e-12, 3e-12, 3e-12]],
            "pushout": [[123.5e-12, 1e-12, 1e-12], [2e-12, 3e-12, 3e-12]],
            "predictions": [], "checks": [], "states": [{"levels": {"RESET_B": 1}, "points": points}]}


def carried(pin="D", timing_type="hold_rising", edge="fall"):
    entry = table([], pin, timing_type, edge)
    del entry["states"]
    return {**entry, "carried": {"passfail": "liberty/pass-fail/tt/c.lib", "pushout": "liberty/pushout/tt/c.lib"}}


def test_the_cost_of_a_table_against_a_hand_count():
    # a seeded search closed in one deck (11), one resumed (12 in the first deck and 6 in the second),
    # one run wide (20) and one full scan from the start (33)
    points = [point(11, 5.5), point(18, 8.0, stages=("seeded", "resumed"), steps=(3, 3)),
              point(20, 9.0, stages=("seeded", "wide"), steps=(7, 7)), point(33, 15.0, stages=("scan",), steps=(8, 8))]
    cost = report.table_cost(table(points))
    assert cost["searches"] == 4
    assert cost["trials"] == 82
    assert cost["cpu_min"] == pytest.approx(37.5 / 60)
    assert cost["per_second"] == pytest.approx(82 / 37.5)
    # every seeded search with all its decks: (11 + 18 + 20) / 3
    assert cost["seeded_trials"] == pytest.approx(49 / 3)
    # bisection steps of the seeded search that closed in one deck only: (4 + 5) / 2
    assert cost["bisection"] == pytest.approx(4.5)
    assert cost["simulated_ns"] == pytest.approx(10.0)
    assert (cost["resumed"], cost["wide"], cost["full"], cost["unseeded"]) == (1, 1, 0, 1)
    # 2 by 3 grid, one side state: 2 * 6 + 2 * 5
    assert cost["bound"] == 22


def test_a_resumed_search_counts_the_trials_of_both_decks():
    closed = report.table_cost(table([point(12, 6.0)]))
    resumed = report.table_cost(table([point(12, 6.0), point(12 + 5, 8.0, stages=("seeded", "resumed"))]))
    assert closed["seeded_trials"] == pytest.approx(12.0)
    assert resumed["seeded_trials"] == pytest.approx((12 + 17) / 2)
    assert resumed["resumed"] == 1


def test_the_bound_grows_with_the_side_states():
    entry = table([point(11, 5.5)])
    entry["states"].append({"levels": {"RESET_B": 0}, "points": [point(11, 5.5)]})
    assert report.table_cost(entry)["bound"] == 44


def test_a_table_without_a_seeded_search_has_no_mean():
    cost = report.table_cost(table([point(33, 15.0, stages=("scan",))]))
    assert math.isnan(cost["bisection"]) and math.isnan(cost["seeded_trials"])


def test_a_record_that_predates_the_stages_is_read_from_its_attempts():
    points = [point(11, 5.5), point(20, 9.0, stages=("seeded", "wide")), point(40, 20.0, stages=("seeded", "full")),
              point(33, 15.0, stages=("scan",))]
    for entry, attempt in zip(points, (0, 1, 2, 0)):
        del entry["stages"]
        entry["attempt"] = attempt
    cost = report.table_cost(table(points))
    assert (cost["resumed"], cost["wide"], cost["full"]) == (0, 1, 1)
    assert cost["seeded_trials"] == pytest.approx(71 / 3) and cost["bisection"] == pytest.approx(4.5)
    points[0]["attempt"] = "seeded"
    with pytest.raises(report.ReportError, match="neither its stages nor an attempt"):
        report.table_cost(table(points))


def test_the_summary_pools_the_searches_and_reads_the_same_in_either_order():
    # one minute and three minutes of CPU; seeded searches of 10 and 20 trials, and of 13
    first = report.table_cost(table([point(10, 20.0), point(20, 40.0)]))
    second = report.table_cost(table([point(13, 180.0)]))
    line = report.summary("At tt", [first, second])
    assert line == report.summary("At tt", [second, first])
    # pooled (10 + 20 + 13) / 3, not the mean of the tables' means (15 + 13) / 2
    assert "took 14.3 trials" in line
    assert "2.0 CPU minutes on average (least 1.0, most 3.0)" in line


def test_swapped_cpu_minutes_give_the_same_least_and_most():
    one = report.table_cost(table([point(10, 30.0), point(14, 90.0)]))
    other = report.table_cost(table([point(10, 90.0), point(14, 30.0)]))
    assert report.summary("x", [one]) == report.summary("x", [other])
    uneven = [report.table_cost(table([point(10, 600.0)])), report.table_cost(table([point(30, 60.0)]))]
    assert "least 1.0, most 10.0" in report.summary("x", uneven)
    assert "least 1.0, most 10.0" in report.summary("x", uneven[::-1])


def test_the_smallest_slews_value_is_the_first_of_each_figure_in_ps():
    entry = table([point(11, 5.5)])
    assert report._smallest(entry, "passfail") == pytest.approx(91.75)
    assert report._smallest(entry, "pushout") == pytest.approx(123.5)


def test_a_report_without_a_named_run_or_a_record_fails(tmp_path):
    with pytest.raises(report.ReportError, match="name the run"):
        report.write(build=tmp_path, out=tmp_path / "out.md", run_name="", signoff_run="x")
    with pytest.raises(report.ReportError, match="name its run"):
        report.write(build=tmp_path, out=tmp_path / "out.md", run_name="a run", cost=tmp_path / "ci-cost.txt")
    with pytest.raises(report.ReportError, match="no constraint record"):
        report.write(build=tmp_path, out=tmp_path / "out.md", run_name="a run", signoff_run="a run")
    with pytest.raises(report.ReportError, match="--before-run"):
        report.write(build=tmp_path, out=tmp_path / "out.md", run_name="a run", signoff_run="a run",
                     before=tmp_path / "old.md")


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


# Whole reports

CELL = "sg13g2_dfrbpq_1"

OLD_REPORT = """# Setup and hold

## Tables

### tt

| cell | table | grid after refinement | added (data, clock) | searches | mean trials of a seeded search | CPU minutes | smallest slews, pass-fail and pushout (ps) | worst unseen error, pass-fail and pushout (ps) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| sg13g2_dfrbpq_1 | D setup_rising rise_constraint | 6 x 12 | 2, 8 | 253 | 12.5 | 29.6 | 91.75, 123.50 | -3.31, -2.83 |

## Cost of the search

| cell | corner | table | searches | mean trials of a seeded search | CPU minutes |
| --- | --- | --- | --- | --- | --- |
| sg13g2_dfrbpq_1 | ss | D setup_rising rise_constraint | 1 | 2 | 3 |
"""


def build(tmp_path, corners=("tt",), tables=None):
    for corner in corners:
        folder = tmp_path / "constraints" / corner
        folder.mkdir(parents=True)
        entries = tables if tables is not None else [table([point(11, 5.5), point(33, 15.0, stages=("scan",))])]
        (folder / f"{CELL}.json").write_text(json.dumps({"cell": CELL, "corner": corner, "tables": entries}))
    signoff = tmp_path / "signoff" / "ifsense-pushout"
    signoff.mkdir(parents=True)
    (signoff / "report.json").write_text(json.dumps({"figures": {}, "checks": {}}))
    return tmp_path


def written(tmp_path, **options):
    out = tmp_path / "out.md"
    options.setdefault("unseen_not_run", "the tests write no unseen-point results")
    report.write(build=tmp_path, out=out, run_name="a run", signoff_run="a run", **options)
    return out.read_text()


def test_a_carried_or_sampled_table_is_passed_over_with_a_note(tmp_path):
    sampled = {**carried("D", "setup_rising", "fall"), "states": [{"levels": {}, "points": [point(11, 5.5)]}],
               "sampled": [[0.0186, 0.0186]]}
    build(tmp_path, tables=[carried(), sampled, table([point(11, 5.5), point(33, 15.0, stages=("scan",))])])
    text = written(tmp_path)
    print(text)
    assert (f"searched at the sample's points alone, so left out of the figures: {CELL} D hold_rising "
            f"fall_constraint, {CELL} D setup_rising fall_constraint.") in text
    rows = [line for line in text.splitlines() if line.startswith(f"| {CELL} | D ")]
    assert len(rows) == 1 and "D setup_rising rise_constraint" in rows[0]
    assert "over the 1 searched tables" in text


def test_the_figures_of_a_previous_report_go_beside_the_new(tmp_path):
    build(tmp_path, corners=("tt", "ss"))
    old = tmp_path / "old.md"
    old.write_text(OLD_REPORT)
    text = written(tmp_path, before=old, before_run="the run of ecfe79a")
    print(text)
    rows = [line.split(" | ") for line in text.splitlines() if line.startswith(f"| {CELL} | D setup")]
    # tt from the old report, ss not in its tables section
    assert rows[0][10:13] == ["253", "12.5", "29.6"]
    assert rows[1][10:13] == ["-", "-", "-"]
    assert "the run of ecfe79a" in text


def test_the_new_report_reads_back_as_a_previous_report(tmp_path):
    build(tmp_path)
    first = tmp_path / "first.md"
    first.write_text(written(tmp_path))
    found = report.Before(first)
    assert found.get("tt", CELL, "D setup_rising rise_constraint") == {
        "searches": 2.0, "seeded_trials": 11.0, "cpu_min": pytest.approx(20.5 / 60, abs=0.05)}


def test_a_missing_or_garbled_previous_report_fails(tmp_path):
    build(tmp_path)
    with pytest.raises(report.ReportError, match="cannot be read"):
        written(tmp_path, before=tmp_path / "none.md", before_run="x")
    garbled = tmp_path / "garbled.md"
    garbled.write_text("# Setup and hold\n\nno tables here\n")
    with pytest.raises(report.ReportError, match="holds no table"):
        written(tmp_path, before=garbled, before_run="x")
    garbled.write_text(OLD_REPORT.replace("| 253 | 12.5 |", "| 253 | many |"))
    with pytest.raises(report.ReportError, match="is no number"):
        written(tmp_path, before=garbled, before_run="x")
    garbled.write_text(OLD_REPORT.replace("| searches | mean", "| search count | mean"))
    with pytest.raises(report.ReportError, match="no column 'searches'"):
        written(tmp_path, before=garbled, before_run="x")


def test_a_table_missing_from_a_corner_of_the_previous_report_fails(tmp_path):
    build(tmp_path, tables=[table([point(11, 5.5)]), table([point(11, 5.5)], edge="fall")])
    old = tmp_path / "old.md"
    old.write_text(OLD_REPORT)
    with pytest.raises(report.ReportError, match="D setup_rising fall_constraint at tt is missing"):
        written(tmp_path, before=old, before_run="x")


def test_a_given_bench_file_must_read(tmp_path):
    build(tmp_path)
    with pytest.raises(report.ReportError, match="missing"):
        written(tmp_path, bench=tmp_path / "none.json")
    bench = tmp_path / "bench.json"
    bench.write_text(json.dumps({"cell": CELL, "corner": "tt", "kind": "setup", "edge": "rise",
                                 "one_deck": {"trials": 28, "starts": 1, "cpu": 5.0},
                                 "per_trial": {"trials": 28, "starts": 28, "cpu": 16.0},
                                 "ratios": {"cpu": 3.2, "starts": 28.0}, "commit": "abc", "date": "today"}))
    with pytest.raises(report.ReportError, match="no goal"):
        written(tmp_path, bench=bench)
    bench.write_text("{")
    with pytest.raises(report.ReportError, match="cannot be read as JSON"):
        written(tmp_path, max_step_bench=bench)


def test_the_benchmark_sections_name_their_commits(tmp_path):
    build(tmp_path)
    point_file, steps_file, table_file = (tmp_path / name for name in ("point.json", "steps.json", "table.json"))
    point_file.write_text(json.dumps({
        "cell": CELL, "corner": "tt", "kind": "setup", "edge": "rise", "goal": 3.0,
        "one_deck": {"trials": 28, "starts": 1, "cpu": 5.65}, "per_trial": {"trials": 28, "starts": 28, "cpu": 15.98},
        "ratios": {"cpu": 2.83, "starts": 28.0}, "commit": "c008878", "date": "2026-12-21 04:41 UTC"}))
    steps_file.write_text(json.dumps({
        "cell": CELL, "corner": "tt", "points": [{}] * 8, "current": "50p", "commit": "c008879", "date": "d2",
        "steps": [{"step": "50p", "cpu": 102.8, "ratio": 1.0, "same": True, "shift_ps": 0.0},
                  {"step": "100p", "cpu": 85.8, "ratio": 0.83, "same": False, "shift_ps": 6.25}]}))
    table_file.write_text(json.dumps({
        "cell": CELL, "corner": "tt", "pin": "D", "timing_type": "hold_rising", "edge": "fall", "jobs": 8,
        "step": "10p", "ratio": 0.41, "goal": 0.45, "machine": "8 cores, AMD EPYC",
        "figures": {"saved": {"grid": [9, 9], "searches": 200, "checks": 120, "trials": 3400, "seeded_trials": 10.4,
                              "cpu_min": 12.4, "wall_min": 1.9},
                    "zero": {"grid": [11, 11], "searches": 441, "checks": 0, "trials": None, "seeded_trials": 10.9,
                             "cpu_min": 30.2, "wall_min": 4.1}},
        "commit": "c00887a", "date": "d3"}))
    text = written(tmp_path, bench=point_file, max_step_bench=steps_file, table_bench=table_file)
    print(text)
    assert "2.83 times the CPU time and 28 times the simulator starts" in text
    assert "goal for the CPU ratio is 3 or more, which this run misses" in text
    assert "| 100p | 85.80 | 0.83 | no | 6.25 |" in text
    assert "| grid | 9 x 9 | 11 x 11 |" in text and "| trials | 3400 | - |" in text
    assert "| checks by two trials | 120 | 0 |" in text and "took 0.41 of the CPU time of the other, within the 0.45" in text
    for commit in ("c008878", "c008879", "c00887a"):
        assert f"commit {commit}" in text
    table_file.write_text(table_file.read_text().replace('"ratio": 0.41', '"ratio": 0.46'))
    assert "took 0.46 of the CPU time of the other, over the 0.45" in written(
        tmp_path, bench=point_file, max_step_bench=steps_file, table_bench=table_file)


def bench_run(tmp_path, name, ratio, one_deck=6.3, goal=3.0, edge="rise"):
    path = tmp_path / f"{name}.json"
    path.write_text(json.dumps({
        "cell": CELL, "corner": "tt", "kind": "setup", "edge": edge, "goal": goal,
        "one_deck": {"trials": 28, "starts": 2, "cpu": one_deck}, "per_trial": {"trials": 28, "starts": 28,
                                                                               "cpu": one_deck * ratio},
        "ratios": {"cpu": ratio, "starts": 14.0}, "commit": name, "date": f"{name} date"}))
    return path


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_several_bench_runs_are_listed_and_counted_against_the_goal(tmp_path, order):
    build(tmp_path)
    runs = [bench_run(tmp_path, "e84d364", 3.18), bench_run(tmp_path, "e84d365", 2.69, 8.2),
            bench_run(tmp_path, "e84d366", 3.0)]
    text = written(tmp_path, bench=[runs[index] for index in order])
    print(text)
    assert "in 3 runs one after another" in text
    assert "| commit e84d365 (e84d365 date) | 28 | 2, 28 | 8.20 | 22.06 | 2.69 |" in text
    assert "lies between 2.69 and 3.18" in text and "which 2 of the 3 runs meet" in text


def test_bench_runs_of_other_points_or_goals_fail(tmp_path):
    build(tmp_path)
    with pytest.raises(report.ReportError, match="different points or goals"):
        written(tmp_path, bench=[bench_run(tmp_path, "a", 3.1), bench_run(tmp_path, "b", 3.1, edge="fall")])
    with pytest.raises(report.ReportError, match="different points or goals"):
        written(tmp_path, bench=[bench_run(tmp_path, "a", 3.1), bench_run(tmp_path, "b", 3.1, goal=2.0)])


# the tables of the earlier committed files

def committed_folder(tmp_path):
    """The case file as the committed pass-fail and pushout files of one cell at tt."""
    text = (Path(__file__).parent / "cases" / "constraint_tables.lib").read_text()
    for criterion in ("pass-fail", "pushout"):
        folder = tmp_path / criterion / "tt"
        folder.mkdir(parents=True)
        (folder / "constraint_cell.lib").write_text(text)
    return tmp_path


def moved_record(moves):
    """A record of the case's D setup rise table (0.11 to 0.14 ns), each value moved by moves (ps)."""
    values = [[0.11e-9 + moves[0] * 1e-12, 0.12e-9], [0.13e-9, 0.14e-9 + moves[1] * 1e-12]]
    table = {"pin": "D", "related_pin": "CLK", "timing_type": "setup_rising", "when": None, "edge": "rise",
             "table": "rise_constraint", "index_1": [0.02, 0.5], "index_2": [0.02, 0.8], "passfail": values,
             "pushout": [[value for value in row] for row in values]}
    return {("constraint_cell", "tt"): {"tables": [table]}}


def test_a_grid_point_that_moved_past_half_a_picosecond_is_listed_and_one_inside_is_not(tmp_path):
    lines = report.moved_lines(moved_record((0.6, -0.4)), committed_folder(tmp_path), "the earlier run")
    text = "\n".join(lines)
    print(text)
    assert "| constraint_cell | tt | D setup_rising rise_constraint | 4 | 0.60, 0.60 | 1, 1 |" in text
    listed = [line for line in lines if line.startswith("- ")]
    assert len(listed) == 2 and all("(0.02, 0.02) ns: 110.00 ps before, 110.60 ps now" in line for line in listed)


@pytest.mark.parametrize("moves", [(0.7, 0.9, 1.1, 1.3), (1.3, 1.1, 0.9, 0.7)])
def test_only_the_largest_moves_of_a_table_are_listed_in_either_order_and_all_are_counted(tmp_path, moves):
    record = moved_record((0.0, 0.0))
    table = record[("constraint_cell", "tt")]["tables"][0]
    base = [[0.11e-9, 0.12e-9], [0.13e-9, 0.14e-9]]
    values = [[base[i][j] + moves[2 * i + j] * 1e-12 for j in range(2)] for i in range(2)]
    table["passfail"], table["pushout"] = values, [list(row) for row in values]
    lines = report.moved_lines(record, committed_folder(tmp_path), "the earlier run")
    text = "\n".join(lines)
    print(text)
    assert "| 4 | 1.30, 1.30 | 4, 4 |" in text
    listed = [line for line in lines if line.startswith("- ")]
    assert len(listed) == 2 * report.LISTED
    # the value now at the point of the smallest move, and at that of the largest
    flat = [value for row in values for value in row]
    smallest, largest = (f"{flat[moves.index(pick(moves))] * 1e12:.2f} ps now" for pick in (min, max))
    assert not any(smallest in line for line in listed)
    assert sum(largest in line for line in listed) == 2


def test_a_table_missing_from_the_committed_files_fails(tmp_path):
    record = moved_record((0.0, 0.0))
    record[("constraint_cell", "tt")]["tables"][0]["pin"] = "SI"
    with pytest.raises(report.ReportError, match="no SI setup_rising"):
        report.moved_lines(record, committed_folder(tmp_path), "the earlier run")


def test_each_banded_search_is_listed_with_its_band_and_a_monotone_one_is_not():
    banded = {**point(13, 4.0, ("seeded", "band")), "x": 1.263, "y": 0.0186,
              "bands": {"passfail": 0.0, "pushout": 0.25e-12}, "picks": {"passfail": -350e-12, "pushout": -311.25e-12}}
    plain = {**point(11, 3.0), "bands": {"passfail": 0.0, "pushout": 0.0}, "picks": {"passfail": 1e-12, "pushout": 2e-12}}
    records = {("sg13g2_dlhrq_1", "ss"): {"tables": [table([plain, banded], timing_type="hold_falling", edge="fall")]}}
    lines = report.band_lines(records)
    print("\n".join(lines))
    rows = [line for line in lines if line.startswith("| sg13g2_dlhrq_1")]
    assert rows == ["| sg13g2_dlhrq_1 | ss | D hold_falling fall_constraint | RESET_B=1 | 1.263, 0.0186 | pushout | "
                    "0.25 | -311.25 |"]
    assert "No search of these tables was banded." in report.band_lines({("c", "tt"): {"tables": [table([plain])]}})


def test_a_report_of_tables_that_no_signoff_run_judged_says_so(tmp_path):
    build(tmp_path)
    (tmp_path / "signoff" / "ifsense-pushout" / "report.json").unlink()
    out = tmp_path / "out.md"
    report.write(build=tmp_path, out=out, run_name="a run", unseen_not_run="the tables are not written yet")
    text = out.read_text()
    assert "No signoff run has judged them" in text and "No signoff run has judged these tables." in text
    assert "| tt | not given |" not in text


# the time-step study

def study_probe(judge, corner, step, difference, slews=(0.0186, 0.0186), criterion="passfail"):
    return {"cell": "c", "judge": judge, "corner": corner, "criterion": criterion, "step": step,
            "slews_ns": {"constrained": slews[0], "related": slews[1]}, "boundary_s": -99e-12 + difference,
            "reference_s": -99e-12, "difference_s": difference}


def study_file(tmp_path, **changes):
    probes = [study_probe("flip-flop", "tt", "50p", 1.75e-12), study_probe("flip-flop", "tt", "25p", 0.25e-12),
              study_probe("flip-flop", "tt", "50p", -0.5e-12, (2.5074, 2.5074), "pushout"),
              study_probe("flip-flop", "tt", "25p", -0.5e-12, (2.5074, 2.5074), "pushout"),
              study_probe("latch-hold", "tt", "50p", 0.25e-12), study_probe("latch-hold", "tt", "25p", 0.0)]
    record = {"reference": "2p", "steps": ["50p", "25p"], "bound_s": 0.5e-12, "chosen": "25p", "probes": probes,
              "cpu_s": {"2p": 410.5, "50p": 20.25, "25p": 35.0}, "machine": {"cores": 8, "cpu": "AMD EPYC"},
              "commit": "c0ffee1", "date": "d4", **changes}
    path = tmp_path / "step_study.json"
    path.write_text(json.dumps(record))
    return path


def test_the_step_study_gives_the_worst_difference_of_each_kind_and_the_chosen_step(tmp_path):
    lines = report.step_study_lines(study_file(tmp_path))
    text = "\n".join(lines)
    print(text)
    assert "| deck kind | corner | 50p | 25p |" in text
    assert "| flip-flop | tt | +1.75 | -0.50 |" in lines
    assert "| latch-hold | tt | +0.25 | +0.00 |" in lines
    assert "| 2p | 410.5 |" in lines and "| 50p | 20.2 |" in lines
    assert "The chosen step is 25p" in text and "within 0.5 ps of its value at 2p" in text
    assert "commit c0ffee1 (d4) on a machine of 8 cores (AMD EPYC)" in text


def test_a_step_study_without_a_chosen_step_says_so(tmp_path):
    text = "\n".join(report.step_study_lines(study_file(tmp_path, chosen=None)))
    assert "No listed step keeps every probe within 0.5 ps of its value at 2p." in text


def test_the_step_study_section_goes_into_the_report(tmp_path):
    build(tmp_path)
    text = written(tmp_path, step_study=study_file(tmp_path))
    assert "## Benchmarks" in text and "### Time-step study" in text and "The chosen step is 25p" in text


def test_a_missing_or_garbled_step_study_fails(tmp_path):
    with pytest.raises(report.ReportError, match="missing"):
        report.step_study_lines(tmp_path / "none.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"reference": "2p", "steps": ["50p"')
    with pytest.raises(report.ReportError, match="cannot be read as JSON"):
        report.step_study_lines(garbled)

    # a probe with no number, a step with no probe, a field missing and a chosen step past the bound
    path = study_file(tmp_path)
    record = json.loads(path.read_text())
    record["probes"][1]["difference_s"] = "small"
    path.write_text(json.dumps(record))
    with pytest.raises(report.ReportError, match=r"probes\[1\].difference_s: 'small' is no number"):
        report.step_study_lines(path)
    record["probes"] = record["probes"][2:]
    record["probes"][-1]["step"] = "50p"
    path.write_text(json.dumps(record))
    with pytest.raises(report.ReportError, match="no probe of latch-hold at tt at 25p"):
        report.step_study_lines(path)
    for changes, message in (({"cpu_s": {"2p": 1.0, "50p": 1.0}}, "no cpu_s.25p"),
                             ({"chosen": "50p"}, "past the bound"), ({"chosen": "10p"}, "none of 50p, 25p"),
                             ({"machine": {"cores": 8}}, "no machine.cpu")):
        with pytest.raises(report.ReportError, match=message):
            report.step_study_lines(study_file(tmp_path, **changes))


def test_a_step_study_missing_a_kind_at_one_corner_fails(tmp_path):
    path = study_file(tmp_path)
    record = json.loads(path.read_text())
    record["probes"] += [study_probe("flip-flop", "ss", step, 0.0) for step in ("50p", "25p")]
    path.write_text(json.dumps(record))
    with pytest.raises(report.ReportError, match="no probe of latch-hold at ss at 50p"):
        report.step_study_lines(path)


def unseen_file(tmp_path, classes):
    checks = tmp_path / "checks"
    checks.mkdir(exist_ok=True)
    entries = [{"cell": CELL, "pin": "D", "timing_type": timing_type, "edge": edge, "criterion": criterion,
                "pass": True, "worst": {"error_s": -1.25e-12, "share": 0.5}}
               for timing_type, edge in classes for criterion in ("pass-fail", "pushout")]
    (checks / "unseen_tt.json").write_text(json.dumps({"classes": entries}))


def test_a_table_without_its_unseen_points_fails_unless_a_reason_is_given(tmp_path):
    build(tmp_path)
    with pytest.raises(report.ReportError, match="unseen_tt.json: missing"):
        written(tmp_path, unseen_not_run="")
    unseen_file(tmp_path, [("setup_rising", "fall")])
    with pytest.raises(report.ReportError, match="D setup_rising rise_constraint at tt: the unseen-point results hold "
                                                 "no class of the table"):
        written(tmp_path, unseen_not_run="")
    unseen_file(tmp_path, [("setup_rising", "rise")])
    text = written(tmp_path, unseen_not_run="")
    assert "| -1.25, -1.25 |" in text and "did not run" not in text
    (tmp_path / "checks" / "unseen_tt.json").unlink()
    assert "The unseen-point gate did not run on these tables: a reason." in written(tmp_path, unseen_not_run="a reason")


def test_a_cost_section_without_the_faults_of_the_pushout_run_fails(tmp_path):
    build(tmp_path)
    for cell in report.kit.CELLS:
        (tmp_path / "arcs").mkdir(exist_ok=True)
        (tmp_path / "arcs" / f"{cell}.json").write_text(json.dumps({"cell": cell, "arcs": []}))
    cost = tmp_path / "ci-cost.txt"
    cost.write_text("sample constraints|60|0|30\n")
    with pytest.raises(report.ReportError, match="no checks.faults"):
        written(tmp_path, cost=cost, cost_run="a run")


# the price of a cell from the seconds a trial

def price_file(tmp_path, cell_seconds=1.4, base_seconds=0.8, ratio=None):
    path = tmp_path / "price.json"
    path.write_text(json.dumps({
        "cell": "sg13g2_sdfbbp_1", "base": "sg13g2_dfrbpq_1", "corner": "tt", "jobs": 2,
        "figures": {"sg13g2_sdfbbp_1": {"seconds_per_trial": cell_seconds},
                    "sg13g2_dfrbpq_1": {"seconds_per_trial": base_seconds}},
        "ratio": cell_seconds / base_seconds if ratio is None else ratio, "commit": "p1", "date": "d"}))
    return path


def base_records():
    # a table of 600 CPU seconds in one side state and one of 1800 in two: 2400 s over 3 series
    one = table([point(11, 600.0)])
    two = table([point(11, 900.0)], edge="fall")
    two["states"].append({"levels": {"RESET_B": 0}, "points": [point(11, 900.0)]})
    return {("sg13g2_dfrbpq_1", "tt"): {"tables": [one, two, carried()]}}


def test_the_price_of_a_corner_against_a_hand_calculation(tmp_path, monkeypatch):
    monkeypatch.setattr(report.constraint_tables, "points", lambda cell, corner, header, arcs: (None, [None] * 24))
    lines = report.price_lines(price_file(tmp_path), base_records(), tmp_path)
    text = "\n".join(lines)
    print(text)
    # 2400 s / 3 series = 13.33 CPU minutes a series; 24 series at 1.75 times: 24 * 13.333 * 1.75 = 560 minutes
    assert "took 1.400 CPU seconds against 0.800, 1.75 times as long" in text
    assert "took 13.3 CPU minutes on average at tt" in text
    assert "the 24 series of sg13g2_sdfbbp_1 at tt are priced at 560 CPU minutes (9.3 CPU hours)" in text


def test_a_price_whose_ratio_disagrees_or_whose_base_has_no_record_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(report.constraint_tables, "points", lambda cell, corner, header, arcs: (None, [None] * 24))
    with pytest.raises(report.ReportError, match="is not that of the seconds a trial"):
        report.price_lines(price_file(tmp_path, ratio=1.5), base_records(), tmp_path)
    with pytest.raises(report.ReportError, match="no constraint record to price"):
        report.price_lines(price_file(tmp_path), {}, tmp_path)
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"cell": "sg13g2_sdfbbp_1"')
    with pytest.raises(report.ReportError, match="cannot be read as JSON"):
        report.price_lines(garbled, base_records(), tmp_path)
