# Tests of the sequences that set a cell's state before a measured edge

from pathlib import Path

import pytest

from ifsense import kit
from ifsense.arcs import discover, functions
from ifsense.liberty import header as liberty_header
from ifsense.arcs.behaviour import _outputs
from ifsense.netlist import spice
from ifsense.timing import delay, stimulus

FIXTURE = Path(__file__).resolve().parent / "fixtures" / "sg13g2_cells.spice"


@pytest.fixture(scope="module")
def latch():
    found, _, facts = discover.analyse(spice.read(FIXTURE)["sg13g2_dlhrq_1"], FIXTURE)
    description, arcs, _ = discover.timing(found, facts)
    clear = next(arc for arc in arcs if arc["timing_type"] == "clear")
    return found, facts, description, clear


def test_a_clear_starts_from_a_stored_one_in_a_closed_latch(latch):
    found, facts, description, clear = latch
    ways = stimulus.sequences(found, facts, description, clear, {"GATE": 0, "D": 0}, ["fall", "fall"])
    assert ways
    vectors = ways[0][1]
    seen = _outputs(found, vectors + [{"RESET_B": 0}])
    print(vectors, seen)
    assert seen[-2]["Q"] == "1" and seen[-1]["Q"] == "0"
    final = {}
    for vector in vectors:
        final.update(vector)
    assert final == {"GATE": 0, "D": 0, "RESET_B": 1}


def test_a_clear_of_a_transparent_latch_showing_zero_has_no_edge(latch):
    found, facts, description, clear = latch
    assert stimulus.sequences(found, facts, description, clear, {"GATE": 1, "D": 0}, ["fall", "fall"]) == []


def test_a_side_state_naming_an_unknown_pin_fails(latch):
    found, facts, description, clear = latch
    with pytest.raises(stimulus.StimulusError, match="SET_B"):
        stimulus.sequences(found, facts, description, clear, {"GATE": 0, "SET_B": 1}, ["fall", "fall"])


def test_a_deck_holds_the_final_levels_and_starts_the_measured_ramp_after_the_lead():
    vectors = ({"CLK": 0, "D": 1, "RESET_B": 0}, {"RESET_B": 1}, {"CLK": 1}, {"CLK": 0, "D": 0})
    edge = delay.Edge("CLK", "Q", "rise", "fall", vectors, "D=0", "RESET_B asserted and released at CLK=0")
    found, _, facts = discover.analyse(spice.read(FIXTURE)["sg13g2_dfrbpq_1"], FIXTURE)
    header = liberty_header.read(kit.shipped_liberty(kit.corner("tt")))
    text = delay.render("sg13g2_dfrbpq_1", found.circuit, ["* netlist"], kit.corner("tt"), header, edge, 100e-12,
                        [1e-15], (("Q", "1.2"), ("x1.net1", "0.5")))
    sources = {line.split()[0]: line.split("pwl(")[1].rstrip(")").split() for line in text.splitlines()
               if line.startswith("v") and "pwl(" in line}
    ramp = delay.full_ramp(100e-12, header, "rise")
    vdd = kit.corner("tt").vdd
    assert sources["vD"] == ["0", "0"] and sources["vRESET_B"] == ["0", f"{vdd:g}"]
    assert [float(value) for value in sources["vCLK"]] == pytest.approx([0, 0, delay.LEAD, 0, delay.LEAD + ramp, vdd],
                                                                         rel=1e-6, abs=0)
    assert ".ic v(Q)=1.2 v(x1.net1)=0.5" in text
    with pytest.raises(delay.DelayError, match="already sits"):
        delay.render("sg13g2_dfrbpq_1", found.circuit, ["* netlist"], kit.corner("tt"), header,
                     delay.Edge("D", "Q", "rise", "rise", vectors[:1], "CLK=0"), 100e-12, [1e-15], (("Q", "0"),))
    with pytest.raises(delay.DelayError, match="saved"):
        delay.render("sg13g2_dfrbpq_1", found.circuit, ["* netlist"], kit.corner("tt"), header, edge, 100e-12,
                     [1e-15], ())


def test_the_preload_runs_the_vectors_to_the_start_of_the_ramp_and_prints_every_node():
    vectors = ({"CLK": 0, "D": 1, "RESET_B": 1}, {"CLK": 1}, {"CLK": 0})
    edge = delay.Edge("CLK", "Q", "rise", "fall", vectors, "D=1", "CLK stores 1")
    found, _, facts = discover.analyse(spice.read(FIXTURE)["sg13g2_dfrbpq_1"], FIXTURE)
    text = delay.render_preload("sg13g2_dfrbpq_1", found.circuit, ["* netlist"], kit.corner("tt"), edge, 300e-15)
    branch = 2 * delay.VECTOR_STEP + delay.SET_RAMP + delay.settle(300e-15)
    nodes = delay.state_nodes(found.circuit)
    measures = [line for line in text.splitlines() if line.startswith("meas tran node")]
    assert len(measures) == len(nodes) and nodes[0] == "Q"
    assert all(line.endswith(f"at={branch:.9g}") for line in measures)


@pytest.mark.parametrize("damage", ["missing", "nan", "extra"])
def test_a_missing_garbled_or_extra_node_voltage_fails(damage):
    nodes = ["Q", "x1.a"]
    figures = {"node0": 1.2, "node1": 0.0}
    if damage == "missing":
        del figures["node1"]
    elif damage == "nan":
        figures["node1"] = float("nan")
    else:
        figures["node2"] = 0.1
    with pytest.raises(delay.DelayError):
        delay.node_voltages(nodes, figures, "preload", delay.DelayError)
    assert delay.node_voltages(nodes, {"node0": 1.2, "node1": 0.0}, "preload", delay.DelayError) == (
        ("Q", "1.2"), ("x1.a", "0"))


@pytest.fixture(scope="module")
def flip_flop():
    found, _, facts = discover.analyse(spice.read(FIXTURE)["sg13g2_dfrbpq_1"], FIXTURE)
    description, arcs, _ = discover.timing(found, facts)
    return found, facts, description, arcs


def test_a_stored_zero_is_loaded_by_the_clock_and_by_the_reset_at_each_clock_level(flip_flop):
    found, facts, description, arcs = flip_flop
    arc = next(arc for arc in arcs if arc["pin"] == "Q" and arc["related_pin"] == "CLK")
    ways = stimulus.sequences(found, facts, description, arc, {"D": 1, "RESET_B": 1}, ["rise", "rise"])
    assert [name for name, _ in ways] == ["CLK stores 0", "RESET_B asserted and released at CLK=0",
                                          "RESET_B asserted and released at CLK=1"]
    for name, vectors in ways:
        seen = _outputs(found, vectors + [{"CLK": 1}])
        assert seen[-2]["Q"] == "0" and seen[-1]["Q"] == "1", name
        assert stimulus.walk(vectors) == {"CLK": 0, "D": 1, "RESET_B": 1}, name
    released = dict(ways)["RESET_B asserted and released at CLK=1"]
    assert released[:2] == [{"CLK": 1, "D": 0, "RESET_B": 0}, {"RESET_B": 1}]


def test_a_stored_one_is_loaded_by_the_clock_alone_where_no_pin_presets(flip_flop):
    found, facts, description, arcs = flip_flop
    arc = next(arc for arc in arcs if arc["pin"] == "Q" and arc["related_pin"] == "CLK")
    ways = stimulus.sequences(found, facts, description, arc, {"D": 0, "RESET_B": 1}, ["rise", "fall"])
    assert [name for name, _ in ways] == ["CLK stores 1"]


class Corner:
    vdd = 1.2


class Header:
    slew_derate = 1.0


EDGE = delay.Edge("CLK", "Q", "rise", "fall", (), "D=0")


def test_a_settled_run_gives_its_delay_and_transition():
    figures = {"delay_0": 150e-12, "transition_0": 40e-12, "start_level_0": 1.19, "end_level_0": 0.01}
    assert delay.result(figures, 0, EDGE, Corner, Header, "test") == (150e-12, 40e-12)


@pytest.mark.parametrize("levels", [(1.0, 0.01), (1.19, 0.2)])
def test_an_output_off_its_rail_before_or_after_the_edge_fails(levels):
    figures = {"delay_0": 150e-12, "transition_0": 40e-12, "start_level_0": levels[0], "end_level_0": levels[1]}
    with pytest.raises(delay.DelayError):
        delay.result(figures, 0, EDGE, Corner, Header, "test")
