# Tests of the constraint search bench

import importlib.util
import json
import os
from pathlib import Path

import pytest

from ifsense.timing import search, search_deck

BENCH_PATH = Path(__file__).resolve().parents[1] / "benches" / "constraint_search.py"
WIDTH = 0.362e-9
REFERENCE = "1.46559E-10"


def load_bench():
    spec = importlib.util.spec_from_file_location("constraint_search", BENCH_PATH)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


bench = load_bench()


class Synthetic:
    """Outcomes that pass from a lattice count on, one count for each criterion."""

    def __init__(self, boundaries):
        self.boundaries = boundaries
        self.log = []

    def __call__(self, batch, reference):
        out = []
        for name, count in batch:
            trial = {"name": name, "offset": round(count) * search.RESOLUTION, "delay": 1e-10, "low": 0.0,
                     "high": 1.2, "printed": REFERENCE}
            for criterion, boundary in self.boundaries.items():
                trial[criterion] = 1.0 if count >= boundary else 0.0
            self.log.append((name, count, reference))
            out.append(trial)
        return out


def run(boundaries):
    scan, step = search_deck.full_scan(WIDTH)
    steps = {criterion: step for criterion in search.CRITERIA}
    judge = Synthetic(boundaries)
    found = bench.decide(round(WIDTH / search.RESOLUTION), scan, steps, judge)
    return scan, steps, judge, found


def trials_of(judge):
    return [{"name": name, "offset": round(count) * search.RESOLUTION,
             **{criterion: 1.0 if count >= boundary else 0.0 for criterion, boundary in judge.boundaries.items()}}
            for name, count, _ in judge.log]


def test_the_scan_spans_the_window_in_a_power_of_two_spacing():
    scan, step = search_deck.full_scan(WIDTH)
    print(f"scan {scan[0]} to {scan[-1]} steps, {step} bisection steps")
    spacing = scan[1] - scan[0]
    assert spacing == 2 ** step
    assert -WIDTH <= scan[0] * search.RESOLUTION < -WIDTH + spacing * search.RESOLUTION
    assert WIDTH - spacing * search.RESOLUTION < scan[-1] * search.RESOLUTION <= WIDTH


@pytest.mark.parametrize("place", ["above the first", "on a scan offset", "just below a scan offset",
                                   "on the last", "one above the last but one"])
def test_the_trials_one_by_one_close_on_the_boundary_of_both_criteria(place):
    scan, _ = search_deck.full_scan(WIDTH)
    passfail = {"above the first": scan[0] + 1, "on a scan offset": scan[5], "just below a scan offset": scan[7] - 1,
                "on the last": scan[-1], "one above the last but one": scan[-2] + 1}[place]
    boundaries = {"passfail": passfail, "pushout": passfail + 131}
    if boundaries["pushout"] > scan[-1]:
        boundaries["pushout"] = scan[-1]
    scan, steps, judge, found = run(boundaries)
    print(f"{place}: boundaries {boundaries}, brackets {found}")

    # same trials as the search deck, each on the lattice and judged against the printed reference
    names = [name for name, _, _ in judge.log]
    assert sorted(names) == sorted(search_deck.trial_names(len(scan), steps))
    assert [reference for _, _, reference in judge.log] == ["1"] + [REFERENCE] * (len(names) - 1)
    assert all(count == round(count) for _, count, _ in judge.log)

    # closed on the boundary, and the log agrees
    trials = trials_of(judge)
    for criterion, boundary in boundaries.items():
        assert found[criterion] == (boundary - 1, boundary)
        greatest, least = search.boundary(trials, criterion, place)
        assert (greatest, least) == ((boundary - 1) * search.RESOLUTION, boundary * search.RESOLUTION)


def test_a_boundary_past_the_scan_leaves_the_bracket_open():
    scan, _ = search_deck.full_scan(WIDTH)
    _, _, judge, found = run({"passfail": scan[-1] + 1, "pushout": scan[-1] + 1})
    print(f"brackets {found}")
    assert found["passfail"] == (scan[-1] - 1, scan[-1])
    with pytest.raises(search.SearchError, match="not closed"):
        search.boundary(trials_of(judge), "passfail", "past the scan")


def test_a_boundary_below_the_scan_leaves_the_brackets_unset():
    scan, _ = search_deck.full_scan(WIDTH)
    _, _, judge, found = run({"passfail": scan[0], "pushout": scan[0]})
    print(f"brackets {found}")
    assert found == {criterion: (search_deck.UNSET, search_deck.UNSET) for criterion in search.CRITERIA}
    with pytest.raises(search.SearchError, match="not closed"):
        search.boundary(trials_of(judge), "pushout", "below the scan")


def log(passfail, pushout):
    """A closed log with the given boundaries in lattice counts."""
    counts = sorted({passfail - 1, passfail, pushout - 1, pushout, passfail - 40, pushout + 40})
    return [{"name": f"s{number}", "offset": count * search.RESOLUTION, "passfail": float(count >= passfail),
             "pushout": float(count >= pushout)} for number, count in enumerate(counts)]


def test_equal_brackets_pass_and_name_no_difference():
    brackets, differ = bench.compare(log(300, 400), log(300, 400))
    print(brackets)
    assert brackets["passfail"] == (299 * search.RESOLUTION, 300 * search.RESOLUTION)
    assert differ == []


@pytest.mark.parametrize("one, other", [((300, 400), (301, 400)), ((301, 400), (300, 400)),
                                        ((300, 400), (300, 399)), ((300, 399), (300, 400))])
def test_brackets_one_lattice_step_apart_pass_with_the_bracket_of_the_deck(one, other):
    brackets, _ = bench.compare(log(*one), log(*other))
    assert brackets["passfail"] == ((one[0] - 1) * search.RESOLUTION, one[0] * search.RESOLUTION)


@pytest.mark.parametrize("one, other", [((300, 400), (302, 400)), ((302, 400), (300, 400)),
                                        ((300, 400), (300, 398)), ((300, 398), (300, 400))])
def test_brackets_two_lattice_steps_apart_stop_the_bench(one, other):
    with pytest.raises(bench.BenchError, match="brackets differ by more than a lattice step"):
        bench.compare(log(*one), log(*other))


def test_a_trial_at_another_offset_or_under_another_name_is_named():
    one, other = log(300, 400), log(300, 400)
    other[0] = {**other[0], "offset": other[0]["offset"] - 10 * search.RESOLUTION}
    other[-1] = {**other[-1], "name": "s99"}
    _, differ = bench.compare(one, other)
    assert differ == [one[0]["name"], one[-1]["name"], "s99"]


def test_an_open_bracket_in_either_way_fails():
    closed, open_ = log(300, 400), [trial for trial in log(300, 400) if trial["passfail"] == 0.0]
    for first, second in ((closed, open_), (open_, closed)):
        with pytest.raises(search.SearchError, match="not closed"):
            bench.compare(first, second)


def test_a_figure_printed_twice_or_never_fails():
    text = f"r_offset = 1448\nr_delay = {REFERENCE}\n"
    assert bench.printed(text, "r_delay") == REFERENCE
    with pytest.raises(bench.BenchError, match="2 times"):
        bench.printed(text + f"r_delay = {REFERENCE}\n", "r_delay")
    with pytest.raises(bench.BenchError, match="0 times"):
        bench.printed(text, "s0_delay")


class Recorded:
    """Stands in for the runner, whose deck text is the trial name here, and logs the given figures."""

    def __init__(self, figures):
        self.figures = figures

    def __call__(self, text, folder):
        figures = self.figures[text]
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "deck.log").write_text("".join(f"{key} = {value}\n" for key, value in figures.items()))
        return {"figures": {key: float(value) for key, value in figures.items()}, "tables": {}, "cpu": 0.5}


def trial_figures(name, count, passfail=1, pushout=1):
    return {f"{name}_offset": str(count), f"{name}_passfail": str(passfail), f"{name}_pushout": str(pushout),
            f"{name}_delay": REFERENCE, f"{name}_low": "0", f"{name}_high": "1.2"}



@pytest.fixture
def recorded(monkeypatch, tmp_path):
    def make(figures):
        monkeypatch.setattr(bench.runner, "run", Recorded(figures))
        return bench.Trials(lambda label, count, reference: label, tmp_path)
    return make


def test_the_trials_keep_figures_cpu_and_the_printed_delay(recorded):
    trials = recorded({"r": trial_figures("r", 1448), "s0": trial_figures("s0", -1536, 0, 0)})
    (first,) = trials([("r", 1448)], "1")
    (second,) = trials([("s0", -1536)], first["printed"])
    assert first["printed"] == REFERENCE and second["passfail"] == 0.0
    assert trials.starts == 2 and trials.cpu == 1.0 and len(trials.figures) == 12


def test_a_trial_printed_at_another_offset_fails(recorded):
    trials = recorded({"s0": trial_figures("s0", -1535)})
    with pytest.raises(bench.BenchError, match="printed itself"):
        trials([("s0", -1536)], "1")


def test_a_trial_with_a_missing_or_garbled_figure_fails(recorded):
    missing = trial_figures("s0", -1536)
    del missing["s0_pushout"]
    garbled = trial_figures("s1", -1280, passfail=0.5)
    trials = recorded({"s0": missing, "s1": garbled})
    with pytest.raises(search.SearchError, match="has no s0_pushout"):
        trials([("s0", -1536)], "1")
    with pytest.raises(search.SearchError, match="outcome 0.5"):
        trials([("s1", -1280)], "1")


def test_a_trial_run_twice_fails(recorded):
    trials = recorded({"s0": trial_figures("s0", -1536)})
    trials([("s0", -1536)], "1")
    with pytest.raises(bench.BenchError, match="ran twice"):
        trials([("s0", -1536)], "1")


def test_a_single_trial_deck_holds_the_search_decks_own_trial_text():
    from ifsense import kit
    from ifsense.arcs import discover
    from ifsense.liberty import header as headers
    from ifsense.netlist import spice

    # set up the setup search of the kit's flip-flop
    cell, slew, load = "sg13g2_dfrbpq_1", 0.0186e-9, 1e-15
    corner = kit.corner("tt")
    header = headers.read(kit.shipped_liberty(corner))
    path = kit.cell_netlist()
    found, _, facts = discover.analyse(spice.read(path)[cell], path)
    description, arcs, _ = discover.timing(found, facts)
    setup = next(arc for arc in arcs if arc["timing_type"] == "setup_rising")
    point = search_deck.searches(found, facts, description, setup, "Q")[0]
    netlist = spice.subckt_text(path, cell)
    text, _ = search_deck.render(found, netlist, corner, header, point, slew, slew, load)
    render = bench.single_render(found, netlist, corner, header, point, slew, slew, load)
    single = render("f3", 368, REFERENCE)

    # the trial is the search deck's, word for word
    circuit, _, control = single.partition(".control\n")
    body = control.split("set n_now = 368\n", 1)[1].removesuffix(".endc\n.end\n").strip("\n")
    print(f"{len(body.splitlines())} trial lines")
    assert body.startswith("tran ") and 'echo "f3_high = $&q_high"' in body
    assert body in text
    assert f'set reference = "{REFERENCE}"' in control

    # the circuit too, but the constrained pin's edge, which is written at the trial's offset
    timing = search_deck.plan(found, corner, header, point, slew, slew).timing
    source = f"v{point.pin} {point.pin} 0 pwl({timing.pwl_at(368 * search.RESOLUTION)})"
    mine = circuit.split(".lib ", 1)[1].splitlines()
    theirs = text.split(".lib ", 1)[1].split(".control\n", 1)[0].splitlines()
    assert source in mine
    differ = [(one, other) for one, other in zip(mine, theirs) if one != other]
    assert len(mine) == len(theirs) and differ == [(source, differ[0][1])]
    assert differ[0][1].startswith(f"v{point.pin} {point.pin} 0 pwl(")


def trials_at(outcomes, delay=150e-12):
    """A log of trials named by outcomes: name to (count, passfail, pushout)."""
    return [{"name": name, "offset": count * search.RESOLUTION, "passfail": float(passfail),
             "pushout": float(pushout), "delay": delay, "low": 0.0, "high": 1.2}
            for name, (count, passfail, pushout) in outcomes.items()]


OUTCOMES = {"r": (1448, 1, 1), "s0": (-1536, 0, 0), "s1": (-1280, 1, 0), "f0": (-1408, 0, 0), "o0": (-1152, 1, 1)}


def test_equal_step_logs_agree_with_no_gap():
    found = bench.compare_steps(trials_at(OUTCOMES), trials_at(OUTCOMES), "D setup rise")
    print(found)
    assert found == {"differ": [], "delay": 0.0, "reference": 0.0, "shift": 0.0}


def test_a_differing_outcome_is_named_and_a_delay_gap_measured_where_both_pass():
    other = trials_at({**OUTCOMES, "f0": (-1408, 1, 0)}, delay=151e-12)
    found = bench.compare_steps(trials_at(OUTCOMES), other, "D setup rise")
    print(found)
    assert found["differ"] == ["f0"]
    assert found["delay"] == pytest.approx(1e-12, rel=1e-9, abs=0) and found["reference"] == pytest.approx(1e-12, rel=1e-9, abs=0)
    assert found["shift"] == pytest.approx(128 * search.RESOLUTION, rel=1e-9, abs=0)

    # a failing trial's delay is no figure
    other = trials_at(OUTCOMES)
    other[1] = {**other[1], "delay": 900e-12}
    assert bench.compare_steps(trials_at(OUTCOMES), other, "D setup rise")["delay"] == 0.0


def test_a_trial_missing_at_one_step_fails():
    fewer = {name: value for name, value in OUTCOMES.items() if name != "o0"}
    for first, second in ((OUTCOMES, fewer), (fewer, OUTCOMES)):
        with pytest.raises(bench.BenchError, match="trial o0 is in one log only"):
            bench.compare_steps(trials_at(first), trials_at(second), "D setup rise")


def test_the_step_rows_hold_cpu_ratio_and_the_worst_gaps():
    runs = {"50p": {"a": {"cpu": 4.0, "trials": trials_at(OUTCOMES)}, "b": {"cpu": 6.0, "trials": trials_at(OUTCOMES)}},
            "100p": {"a": {"cpu": 2.0, "trials": trials_at({**OUTCOMES, "s1": (-1280, 0, 0)}, delay=152e-12)},
                     "b": {"cpu": 3.0, "trials": trials_at(OUTCOMES)}}}
    rows = bench.summarise_steps(["50p", "100p"], runs)
    print("\n".join(bench.step_lines(rows)))
    assert [row["same"] for row in rows] == [True, False]
    assert rows[1]["ratio"] == 0.5 and rows[1]["differ"] == {"a": ["s1"]}
    assert rows[1]["delay_ps"] == pytest.approx(2.0) and rows[1]["reference_ps"] == pytest.approx(2.0)
    assert rows[1]["shift_ps"] == pytest.approx(128 * search.RESOLUTION * 1e12, rel=1e-9, abs=0)
    del runs["100p"]["b"]
    with pytest.raises(bench.BenchError, match="not those searched"):
        bench.summarise_steps(["50p", "100p"], runs)


def test_the_table_mode_parses_its_defaults():
    args = bench.parse(["--table"])
    assert (args.mode, args.cell, args.pin, args.type, args.edge) == ("table", "sg13g2_dfrbpq_1", "D", "hold_rising",
                                                                      "fall")
    assert args.build == Path("/tmp/ifsense-bench-table") and args.jobs == 1
    assert bench.parse([]).edge == "rise"
    assert bench.parse(["--max-step", "50p", "100p"]).max_step == ["50p", "100p"]


@pytest.mark.parametrize("argv, message", [
    (["--cell", "sg13g2_inv_1"], "sg13g2_inv_1 is no cell with constraint tables"),
    (["--type", "recovery_rising"], "recovery_rising is no constraint timing type"),
    (["--edge", "up"], "'up' is neither rise nor fall"),
    (["--jobs", "0"], "at least 1"),
])
def test_a_bad_table_argument_fails(argv, message):
    with pytest.raises(bench.BenchError, match=message):
        bench.parse(["--table", *argv])


def test_the_table_is_never_built_in_the_projects_build_folder():
    from ifsense.spice import pool

    with pytest.raises(bench.BenchError, match="folder of its own"):
        bench.parse(["--table", "--build", str(pool.BUILD)])


def test_a_bad_step_fails():
    for steps, message in ((["50p", "fast"], "'fast' is no SPICE time"), (["50p", "50p"], "given twice")):
        with pytest.raises(bench.BenchError, match=message):
            bench.parse(["--max-step", *steps])


def test_a_bad_table_argument_stops_the_script_with_one_line():
    import subprocess
    import sys

    done = subprocess.run([sys.executable, str(BENCH_PATH), "--table", "--edge", "up"], capture_output=True, text=True)
    print(done.stderr)
    assert done.returncode != 0 and done.stdout == ""
    assert done.stderr.splitlines() == ["error: edge 'up' is neither rise nor fall"]


def test_the_table_figures_come_from_the_record():
    point = {"trials": 12, "cpu": 6.0, "simulated": 1e-8, "decks": 1, "seeded": True, "attempt": 0,
             "steps": {"passfail": 4, "pushout": 4}}
    full = {**point, "trials": 31, "seeded": False}
    table = {"pin": "D", "timing_type": "hold_rising", "edge": "fall", "index_1": [1, 2, 3], "index_2": [1, 2],
             "states": [{"points": [full, point, point]}],
             "cost": {"trials": 55, "cpu": 18.0, "simulated": 3e-8, "decks": 3, "searches": 3, "checks": 2}}
    other = {**table, "edge": "rise"}
    figures = bench.table_figures({"tables": [other, table]}, "D", "hold_rising", "fall")
    print("\n".join(bench.figure_lines({"saved": {**figures, "wall_min": 1.0}, "zero": {**figures, "wall_min": 2.0}})))
    assert figures == {"grid": [3, 2], "searches": 3, "checks": 2, "trials": 55, "seeded_trials": 12.0, "cpu_min": 0.3}
    with pytest.raises(bench.BenchError, match="0 D hold_rising fall tables"):
        bench.table_figures({"tables": [other]}, "D", "hold_rising", "fall")


def test_the_table_mode_builds_the_table_under_both_rules_from_empty_caches_and_records(monkeypatch, tmp_path):
    build, out = tmp_path / "table", tmp_path / "constraint_table.json"
    for rule in ("saved", "zero"):
        (build / rule / "cache").mkdir(parents=True)
        (build / rule / "cache" / "old").write_text("a recalled deck")
    seen = {}

    def run(cells, corner, jobs, build, only, edge, rule):
        path = build / "constraints" / corner / f"{cells[0]}.json"
        seen[rule] = dict(cache=(build / "cache").exists(), record=json.loads(path.read_text()), jobs=jobs,
                          shared=os.environ.get(bench.CACHE_VARIABLE), folder=build.name)
        cpu = {"saved": 24.0, "zero": 60.0}[rule]
        point = {"trials": 12, "cpu": cpu, "simulated": 1e-8, "decks": 1, "seeded": True, "attempt": 0,
                 "steps": {"passfail": 4, "pushout": 4}}
        table = {"pin": "D", "timing_type": only, "edge": edge, "index_1": [1, 2], "index_2": [1, 2],
                 "states": [{"points": [point] * 4}],
                 "cost": {"trials": 48, "cpu": 4 * cpu, "simulated": 4e-8, "decks": 4, "searches": 4}}
        path.write_text(json.dumps({"tables": [table]}))

    # run the mode with the discovered arcs and the table run stood in for, and a shared cache named
    searched = type("Point", (), {"pin": "D", "edge": "fall"})
    monkeypatch.setattr(bench.constraint_tables, "points",
                        lambda *arguments: (None, [({"timing_type": "hold_rising"}, searched)]))
    monkeypatch.setattr(bench.constraint_tables, "run", run)
    monkeypatch.setenv(bench.CACHE_VARIABLE, str(tmp_path / "shared"))
    bench.main(["--table", "--build", str(build), "--out", str(out), "--jobs", "3"])
    print(seen)
    for rule in ("saved", "zero"):
        assert seen[rule] == {"cache": False, "record": {"tables": []}, "jobs": 3, "shared": None, "folder": rule}
    written = json.loads(out.read_text())
    assert written["figures"]["zero"]["cpu_min"] == 4.0 and written["figures"]["saved"]["cpu_min"] == 1.6
    # 1.6 against 4.0 CPU minutes
    assert written["ratio"] == pytest.approx(0.4) and written["goal"] == 0.45
    assert written["timing_type"] == "hold_rising" and written["edge"] == "fall"


# the time-step study

def test_a_spice_time_reads_in_seconds():
    for text, value in (("50p", 50e-12), ("5P", 5e-12), ("2e-12", 2e-12), ("0.5n", 0.5e-9), ("1.5e1p", 15e-12)):
        assert bench.seconds(text) == pytest.approx(value, rel=1e-12, abs=0)
    for text in ("fast", "50 p", "50ps", "", "-5p"):
        with pytest.raises(bench.BenchError, match="no SPICE time"):
            bench.seconds(text)


# 0.5 ps as a difference of two lattice offsets, which rounds to a hair above it
INSIDE = 7 * search.RESOLUTION - 5 * search.RESOLUTION


@pytest.mark.parametrize("order", [("50p", "25p", "10p"), ("10p", "25p", "50p"), ("25p", "50p", "10p")])
def test_the_largest_step_within_the_bound_is_picked_in_any_order(order):
    probes = {"50p": [("a", 0.75e-12), ("b", 0.0)], "25p": [("a", INSIDE), ("b", -INSIDE)],
              "10p": [("a", 0.25e-12), ("b", 0.0)]}
    print(f"inside {INSIDE!r} s, steps in the order {order}")
    assert INSIDE > 0.5e-12
    assert bench.pick_step({step: probes[step] for step in order}) == "25p"


@pytest.mark.parametrize("past", [0.5e-12 + search.RESOLUTION, 0.51e-12, -0.51e-12])
def test_a_probe_just_past_the_bound_rules_its_step_out(past):
    for order in (("50p", "5p"), ("5p", "50p")):
        probes = {"50p": [("a", 0.0), ("b", past)], "5p": [("a", 0.5e-12), ("b", -0.5e-12)]}
        assert bench.pick_step({step: probes[step] for step in order}) == "5p"
    assert bench.pick_step({"50p": [("a", 0.0), ("b", past)]}) is None


@pytest.mark.parametrize("order", [("50p", "25p", "10p", "5p"), ("5p", "10p", "25p", "50p")])
def test_a_step_within_the_bound_above_a_smaller_step_that_misses_it_is_not_picked(order):
    probes = {"50p": [("a", 0.25e-12)], "25p": [("a", 0.5e-12)], "10p": [("a", 0.75e-12)], "5p": [("a", 0.25e-12)]}
    assert bench.pick_step({step: probes[step] for step in order}) == "5p"
    probes["5p"] = [("a", 1e-12)]
    assert bench.pick_step({step: probes[step] for step in order}) is None


def test_steps_are_compared_by_value_not_as_text():
    probes = {"5p": [("a", 0.0)], "10p": [("a", 0.0)], "2.5e-11": [("a", 0.0)]}
    assert bench.pick_step(probes) == "2.5e-11"


def test_a_probe_missing_at_one_step_fails():
    probes = {"50p": [("a", 0.0), ("b", 0.0)], "25p": [("a", 0.0)]}
    with pytest.raises(bench.BenchError, match="probe b is missing at 25p"):
        bench.pick_step(probes)
    with pytest.raises(bench.BenchError, match="probe a is given twice at 50p"):
        bench.pick_step({"50p": [("a", 0.0), ("a", 0.0)]})
    with pytest.raises(bench.BenchError, match="not a number of seconds"):
        bench.pick_step({"50p": [("a", float("nan"))]})
    with pytest.raises(bench.BenchError, match="no probe"):
        bench.pick_step({"50p": []})


def test_a_garbled_step_fails():
    with pytest.raises(bench.BenchError, match="'25 ps' is no SPICE time"):
        bench.pick_step({"50p": [("a", 0.0)], "25 ps": [("a", 0.0)]})
    with pytest.raises(bench.BenchError, match="given twice"):
        bench.pick_step({"50p": [("a", 0.0)], "5e-11": [("a", 0.0)]})


def test_the_step_study_parses_its_steps():
    args = bench.parse(["--step-study", "50p", "25p", "10p", "5p", "--jobs", "4"])
    assert (args.mode, args.step_study, args.jobs) == ("step-study", ["50p", "25p", "10p", "5p"], 4)
    assert args.build == Path("/tmp/ifsense-step")
    for steps, message in ((["50p", "fast"], "'fast' is no SPICE time"), (["50p", "5e-11"], "given twice"),
                           (["50p", "2e-12"], "2p is the reference step")):
        with pytest.raises(bench.BenchError, match=message):
            bench.parse(["--step-study", *steps])


# Greatest failing offsets (s) at each step, by deck kind: the flip-flop's moves 0.75 ps at 50p and
# 0.5 ps at 25p, every other kind stays put
SHIFTS = {"50p": 0.75e-12, "25p": 0.5e-12, "10p": 0.0, "2p": 0.0}


def study_points(cell, corner, header):
    """Stands in for the discovered searches: the study's own and a decoy of another edge."""
    searches = []
    for judge, (table_cell, pin, timing_type, edge) in bench.STUDY.items():
        if table_cell == cell:
            point = type("Point", (), {"pin": pin, "edge": edge, "judge": judge})
            searches.append(({"timing_type": timing_type}, point))
    decoy = type("Point", (), {"pin": "D", "edge": "rise", "judge": "flip-flop"})
    return f"found {cell}", searches + [({"timing_type": "hold_rising"}, decoy)]


class Study:
    """Stands in for the searches of the study: each returns its boundaries at once, shifted by SHIFTS
    for the flip-flop at ss, and a (corner, step) in failing raises as a log that is not monotone."""

    def __init__(self, out, build):
        self.calls, self.failing, self.shifts, self.out = [], set(), dict(SHIFTS), out
        self.argv = ["--step-study", "50p", "25p", "10p", "--jobs", "4", "--build", str(build), "--out", str(out)]

    def measure(self, requests, corner, header, load, jobs, build, desc, saved, step):
        self.calls.append((corner.name, step, jobs, saved))
        if (corner.name, step) in self.failing:
            raise search.SearchError(f"{requests[0].label}: passfail outcomes are not monotone in the offset")
        out = {}
        for request in requests:
            shift = self.shifts[step] if request.point.judge == "flip-flop" and corner.name == "ss" else 0.0
            bounds = {criterion: (-100e-12 + shift, -99.75e-12 + shift) for criterion in search.CRITERIA}
            out[request.label] = {"bounds": bounds, "cpu": 2.0 if step == "2p" else 1.0}
        return out


@pytest.fixture
def study(monkeypatch, tmp_path):
    found = Study(tmp_path / "constraint_step_study.json", tmp_path / "runs")
    monkeypatch.setattr(bench.constraint_tables, "points", study_points)
    monkeypatch.setattr(bench.constraint_tables, "netlist_copy", lambda cell: f"netlist of {cell}")
    monkeypatch.setattr(bench.constraint_tables, "measure", found.measure)
    return found


def test_the_step_study_picks_the_largest_step_and_writes_every_probe(study):
    bench.main(study.argv)
    record = json.loads(study.out.read_text())
    print({key: value for key, value in record.items() if key != "probes"})

    # every corner at the reference step and each listed one, from the saved state on four jobs
    assert study.calls == [(corner, step, 4, True) for corner in ("tt", "ss", "ff")
                           for step in ("2p", "50p", "25p", "10p")]

    # five kinds, three slews, two criteria, three corners and three steps
    assert len(record["probes"]) == 5 * 3 * 2 * 3 * 3
    assert record["chosen"] == "25p" and record["reference"] == "2p"
    assert record["worst"]["50p"]["difference_s"] == pytest.approx(0.75e-12, rel=1e-9, abs=0)
    assert record["worst"]["50p"]["where"] == "flip-flop ss (0.0186, 0.0186) passfail"
    assert record["cpu_s"] == {"2p": 90.0, "50p": 45.0, "25p": 45.0, "10p": 45.0}
    probe = record["probes"][0]
    assert set(probe) >= {"cell", "corner", "judge", "slews_ns", "step", "criterion", "boundary_s", "reference_s",
                          "difference_s"}
    assert record["machine"]["cores"] >= 1 and record["machine"]["cpu"] and record["commit"] and record["date"]


def test_a_step_study_without_a_step_in_the_bound_names_the_worst_probe(study):
    study.shifts.update({"25p": 0.75e-12, "10p": -0.75e-12})
    with pytest.raises(bench.BenchError, match=r"at 10p flip-flop ss \(0.0186, 0.0186\) passfail moves by -0.75 ps"):
        bench.main(study.argv)
    assert json.loads(study.out.read_text())["chosen"] is None


def test_a_failed_search_stops_the_study_and_writes_nothing(study):
    study.failing = {("ss", "10p"), ("ff", "2p")}
    with pytest.raises(bench.BenchError, match="2 search run.s. failed, first ss at 10p: flip-flop"):
        bench.main(study.argv)
    assert not study.out.exists()
