# The search deck against trials in decks of their own

import re

import pytest

from ifsense import kit
from ifsense.arcs import discover
from ifsense.liberty import header as headers
from ifsense.netlist import spice
from ifsense.spice import runner
from ifsense.timing import search, search_deck

CELL = "sg13g2_dfrbpq_1"
SLEW = 0.0186e-9
LOAD = 1e-15
EXTREMES = ("low", "high")
# Rough boundaries (s) of the smallest slews at tt, wide of the mark on purpose: the windows need not
# hold the boundary, because only single trials are compared
SEEDS = {"setup": (95e-12, 30e-12), "hold": (-60e-12, 30e-12)}


@pytest.fixture(scope="module")
def setting():
    corner = kit.corner("tt")
    header = headers.read(kit.shipped_liberty(corner))
    path = kit.cell_netlist()
    found, _, facts = discover.analyse(spice.read(path)[CELL], path)
    description, arcs, _ = discover.timing(found, facts)
    points = []
    for arc in arcs:
        if arc["timing_type"] in ("setup_rising", "hold_rising"):
            points += search_deck.searches(found, facts, description, arc, "Q")
    return corner, header, found, spice.subckt_text(path, CELL), points


def seeds_of(point):
    guess, uncertainty = SEEDS[point.kind]
    return {"passfail": (guess, uncertainty), "pushout": (guess + 25e-12, uncertainty)}


def printed(log, name):
    found = [match.group(2) for match in map(runner.FIGURE.match, log.splitlines()) if match and match.group(1) == name]
    assert len(found) == 1, f"{name} is printed {len(found)} times"
    return found[0]


def test_the_search_deck_loads_the_models_once_and_moves_the_edge_by_its_pwl_vector(setting):
    corner, header, found, netlist, points = setting
    for point in points:
        for seeds in (None, seeds_of(point)):
            text, _ = search_deck.render(found, netlist, corner, header, point, SLEW, SLEW, LOAD, seeds)
            lines = [line.strip() for line in text.splitlines()]
            trials = len(runner.declarations(text).figures) // len(search.FIELDS)
            print(f"{point.kind} {point.edge} {'seeded' if seeds else 'full scan'}: {trials} trials")
            assert sum(line.startswith(".lib ") for line in lines) == 1
            assert not [line for line in lines if re.match(r"(reset|alterparam|\.param)\b", line)]
            assert sum(line.startswith(f"tran {search_deck.MAX_STEP} ") for line in lines) == trials
            # each trial runs its transient again at each smaller step where ngspice stopped it short
            assert sum(line.startswith("tran ") for line in lines) == trials * (1 + len(search_deck.RETRY_STEPS))
            assert sum(line == f"alter @v{point.pin}[pwl] = pwl_edge" for line in lines) == trials


def test_a_sweep_deck_runs_every_count_of_its_band_on_the_timing_of_its_search(setting):
    corner, header, found, netlist, points = setting
    point = points[0]
    sweep = search_deck.Sweep("1.5e-10", 361, 366)
    text, steps = search_deck.render(found, netlist, corner, header, point, SLEW, SLEW, LOAD, seeds_of(point),
                                     sweep=sweep)
    seeded, _ = search_deck.render(found, netlist, corner, header, point, SLEW, SLEW, LOAD, seeds_of(point))
    lines = [line.strip() for line in text.splitlines()]
    names = sorted({name.rsplit("_", 1)[0] for name in runner.declarations(text).figures})
    assert names == sorted(f"b{number}" for number in range(6)) and steps == {}
    assert [line for line in lines if line.startswith("set n_now")] == [f"set n_now = {count}" for count in sweep.counts]
    assert 'set reference = "1.5e-10"' in lines
    assert sum(line.startswith(f"tran {search_deck.MAX_STEP} ") for line in lines) == 6
    # the same sources and transient as the search it sweeps
    def sources(deck):
        return {line.strip() for line in deck.splitlines() if line.strip().startswith(("v", "tran ", "let pwl_edge"))}

    assert sources(text) == sources(seeded)
    with pytest.raises(search_deck.ConstraintError, match="resumes a search, sweeps its band or checks a point, one at most"):
        search_deck.render(found, netlist, corner, header, point, SLEW, SLEW, LOAD, seeds_of(point), sweep=sweep,
                           resume=search_deck.Resume("1.5e-10", {"passfail": (0, 4)}))


@pytest.mark.parametrize("kind", ["setup", "hold"])
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_a_trial_of_the_search_deck_equals_the_same_trial_in_a_deck_of_its_own(setting, tmp_path, kind, edge):
    corner, header, found, netlist, points = setting
    point = next(item for item in points if item.kind == kind and item.edge == edge)
    seeds = seeds_of(point)
    text, _ = search_deck.render(found, netlist, corner, header, point, SLEW, SLEW, LOAD, seeds)
    folder = tmp_path / "search"
    figures = runner.run(text, folder)["figures"]
    log = (folder / "deck.log").read_text()
    trials = search.trial_log(figures, f"{kind} {edge}")
    reference = printed(log, "r_delay")

    # run the reference, the anchor and the last trial of each bisection on their own
    names = ["r", "a", sorted(name for name in (trial["name"] for trial in trials) if name.startswith("f"))[-1],
             sorted(name for name in (trial["name"] for trial in trials) if name.startswith("o"))[-1]]
    for name in names:
        trial = next(item for item in trials if item["name"] == name)
        count = round(trial["offset"] / search.RESOLUTION)
        single = search_deck.render_single(found, netlist, corner, header, point, SLEW, SLEW, LOAD, seeds, name,
                                           count, reference if name != "r" else "1")
        alone = tmp_path / name
        runner.run(single, alone)
        alone_log = (alone / "deck.log").read_text()
        shown = {field: (printed(log, f"{name}_{field}"), printed(alone_log, f"{name}_{field}"))
                 for field in search.FIELDS}
        print(f"{kind} {edge} {name} at {count} steps: " + ", ".join(f"{field} {one}" for field, (one, _) in shown.items()))
        # the outcome and delay to the printed digits, the output's extremes within a millivolt
        differ = {field: pair for field, pair in shown.items() if field not in EXTREMES and pair[0] != pair[1]}
        assert not differ, f"{name}: {differ}"
        for field in EXTREMES:
            assert abs(float(shown[field][0]) - float(shown[field][1])) <= 1e-3, f"{name}: {field} {shown[field]}"
