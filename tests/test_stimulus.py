# Tests of the sequences that set a cell's state before a measured edge

from pathlib import Path

import pytest

from ifsense.arcs import discover, functions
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
    vectors = stimulus.sequence(found, facts, description, clear, {"GATE": 0, "D": 0}, ["fall", "fall"])
    assert vectors is not None
    seen = _outputs(found, vectors + [{"RESET_B": 0}])
    print(vectors, seen)
    assert seen[-2]["Q"] == "1" and seen[-1]["Q"] == "0"
    final = {}
    for vector in vectors:
        final.update(vector)
    assert final == {"GATE": 0, "D": 0, "RESET_B": 1}


def test_a_clear_of_a_transparent_latch_showing_zero_has_no_edge(latch):
    found, facts, description, clear = latch
    assert stimulus.sequence(found, facts, description, clear, {"GATE": 1, "D": 0}, ["fall", "fall"]) is None


def test_a_side_state_naming_an_unknown_pin_fails(latch):
    found, facts, description, clear = latch
    with pytest.raises(stimulus.StimulusError, match="SET_B"):
        stimulus.sequence(found, facts, description, clear, {"GATE": 0, "SET_B": 1}, ["fall", "fall"])


def test_the_measured_ramp_follows_the_settled_set_up():
    vectors = [{"CLK": 0, "D": 1}, {"CLK": 1}, {"CLK": 0, "D": 0}]
    sources, start = delay.waveforms(vectors, "CLK", "rise", 100e-12, 1.2, 2e-9)
    assert start == pytest.approx(2 * delay.VECTOR_STEP + delay.SET_RAMP + 2e-9)
    assert sources["CLK"].split()[-4:] == [f"{start:.9g}", "0", f"{start + 100e-12:.9g}", "1.2"]
    with pytest.raises(delay.DelayError):
        delay.waveforms(vectors, "D", "fall", 100e-12, 1.2, 2e-9)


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
