# Trials from the saved preload state against the same trials from time zero, for every deck kind

import pytest

from ifsense import kit
from ifsense.spice import runner
from ifsense.timing import search, search_deck
from tests.test_judge_confirm import LOAD, SLEW, searched

# one point of each deck kind: cell, output, pin, timing type, edge, the stored enable node
KINDS = {
    "flip-flop": ("sg13g2_dfrbpq_1", "Q", "D", "hold_rising", "fall", None),
    "latch-setup": ("sg13g2_dlhrq_1", "Q", "D", "setup_falling", "rise", None),
    "latch-hold": ("sg13g2_dlhrq_1", "Q", "D", "hold_falling", "fall", None),
    "gate-one": ("sg13g2_slgcp_1", "GCLK", "GATE", "setup_rising", "rise", "int_GATE"),
    "gate-zero": ("sg13g2_slgcp_1", "GCLK", "GATE", "setup_rising", "fall", "int_GATE"),
}
# the quantity that pushout bounds: a delay in s, or for latch-hold and gate-zero an excursion in V
CLOSE = {"flip-flop": 0.1e-12, "latch-setup": 0.1e-12, "latch-hold": 1e-3, "gate-one": 0.1e-12, "gate-zero": 1e-3}


# Trials this many lattice steps past the pass-fail boundary are compared, away from the metastable
# trials right at it, whose delays a microvolt of state moves by tens of picoseconds
PAST = 20
# The excursion of the stored enable node of a clock gate storing 0 falls by about 6 mV a half
# picosecond of offset close to its pushout limit, and the saved state raises it by a few millivolts,
# so its boundary moves by two lattice steps (miss:saved-state:gate-zero-pushout of signoff/pending)
ERRATIC = {("gate-zero", "pushout")}


@pytest.fixture(scope="module")
def searches(tmp_path_factory):
    """The search of each deck kind from time zero and from the saved state, with the deck's parts."""
    found_logs = {}
    for kind, (cell, port, pin, timing_type, edge, node) in KINDS.items():
        folder = tmp_path_factory.mktemp(kind)
        corner, header, found, netlist, point = searched(cell, port, pin, timing_type, edge, node)
        assert point.judge == kind
        text = search_deck.render_preload(found, netlist, corner, point, LOAD)
        state = search_deck.saved_state(found, runner.run(text, folder / "preload")["figures"], "preload")
        logs = {}
        for name, given in (("zero", None), ("saved", state)):
            text, _ = search_deck.render(found, netlist, corner, header, point, SLEW, SLEW, LOAD, state=given)
            logs[name] = search.trial_log(runner.run(text, folder / name)["figures"], f"{kind} {name}")
        found_logs[kind] = (corner, header, found, netlist, point, state, logs, folder)
    return found_logs


@pytest.mark.parametrize("kind, criterion", [
    pytest.param(kind, criterion, marks=pytest.mark.xfail(strict=True, reason="miss:saved-state:gate-zero-pushout"))
    if (kind, criterion) in ERRATIC else (kind, criterion) for kind in KINDS for criterion in search.CRITERIA])
def test_the_boundary_from_the_saved_state_lies_within_one_lattice_step_of_that_from_time_zero(searches, kind,
                                                                                              criterion):
    logs = searches[kind][6]
    zero, start = (search.pick(logs[name], criterion, kind) for name in ("zero", "saved"))
    print(f"{kind} {criterion}: {zero * 1e12:.2f} ps from time zero, {start * 1e12:.2f} ps from the saved state")
    assert abs(zero - start) <= search.RESOLUTION * 1.001


def trials_both_ways(searches, kind):
    """The reference trial and the trial PAST steps above the pass-fail boundary of a deck kind, from time
    zero and from the saved state."""
    corner, header, found, netlist, point, state, logs, folder = searches[kind]
    greatest, _ = search.boundary(logs["zero"], "passfail", kind)
    counts = (round(greatest / search.RESOLUTION) + PAST,)
    trials = {}
    for name, given in (("zero", None), ("saved", state)):
        text, _ = search_deck.render(found, netlist, corner, header, point, SLEW, SLEW, LOAD, state=given, check=counts)
        log = search.trial_log(runner.run(text, folder / f"{name} {counts}")["figures"], f"{kind} {name}")
        trials[name] = {trial["name"]: trial for trial in log}
    return trials


@pytest.mark.parametrize("kind", KINDS)
def test_the_reference_trial_from_the_saved_state_matches_the_trial_from_time_zero(searches, kind):
    trials = trials_both_ways(searches, kind)
    zero, start = trials["zero"]["r"], trials["saved"]["r"]
    print(f"{kind}: {zero['delay']:.6g} from time zero, {start['delay']:.6g} from the saved state")
    assert (zero["passfail"], zero["pushout"]) == (start["passfail"], start["pushout"]) == (1.0, 1.0)
    assert abs(zero["delay"] - start["delay"]) <= CLOSE[kind]


# Five picoseconds past the pass-fail boundary of a clock gate storing 0, its stored enable node has
# flipped, and the saved state moves that excursion by just over 1 mV
# (miss:saved-state:trials-near-boundary of signoff/pending)
NEAR_MISSES = {"gate-zero"}


@pytest.mark.parametrize("kind", [pytest.param(kind, marks=pytest.mark.xfail(
    strict=True, reason="miss:saved-state:trials-near-boundary")) if kind in NEAR_MISSES else kind for kind in KINDS])
def test_a_trial_past_the_boundary_from_the_saved_state_matches_the_trial_from_time_zero(searches, kind):
    trials = trials_both_ways(searches, kind)
    zero, start = trials["zero"]["c0"], trials["saved"]["c0"]
    print(f"{kind}: {zero['delay']:.6g} from time zero, {start['delay']:.6g} from the saved state")
    assert zero["passfail"] == start["passfail"] == 1.0
    assert abs(zero["delay"] - start["delay"]) <= CLOSE[kind]


def test_setup_and_hold_on_one_edge_of_a_pin_get_different_preload_decks():
    corner = kit.corner("tt")
    decks = {}
    for timing_type in ("setup_rising", "hold_rising"):
        _, _, found, netlist, point = searched("sg13g2_dfrbpq_1", "Q", "D", timing_type, "rise")
        decks[timing_type] = search_deck.render_preload(found, netlist, corner, point, LOAD)
        print(f"{timing_type}: stores {point.expected} after {len(point.vectors)} preload vectors")
    assert decks["setup_rising"] != decks["hold_rising"]


def test_a_preload_that_prints_a_missing_or_garbled_node_voltage_fails():
    _, _, found, _, _ = searched("sg13g2_dfrbpq_1", "Q", "D", "hold_rising", "fall")
    nodes = search_deck.state_nodes(found)
    figures = {f"node{number}": 0.6 for number in range(len(nodes))}
    assert len(search_deck.saved_state(found, figures, "preload")) == len(nodes)
    with pytest.raises(search_deck.ConstraintError, match=f"printed {len(nodes) - 1} node voltages, not the {len(nodes)}"):
        search_deck.saved_state(found, {name: value for name, value in figures.items() if name != "node0"}, "preload")
    with pytest.raises(search_deck.ConstraintError, match="printed nan for"):
        search_deck.saved_state(found, {**figures, "node1": float("nan")}, "preload")
