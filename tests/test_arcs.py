# State group, function and arc emission tests

from pathlib import Path

import pytest

from ifsense.arcs import discover, emit
from ifsense.arcs.roles import RoleError
from ifsense.netlist import spice

HERE = Path(__file__).resolve().parent
FIXTURE = HERE / "fixtures" / "sg13g2_cells.spice"
CASES = HERE / "cases"


@pytest.fixture(scope="module")
def kit_cells():
    return spice.read(FIXTURE)


def emitted(subckt, path):
    found, _, facts = discover.analyse(subckt, path)
    description, arcs, sequences = discover.timing(found, facts)
    entry = discover.record(found, facts, [], None, path, description, arcs, [])
    print("\n".join(discover.arc_table(entry)))
    return description, arcs, sequences


def case(name):
    path = CASES / f"{name}.spice"
    return emitted(spice.read(path)[name], path)


def arc_list(arcs):
    return [(arc["pin"], arc["related_pin"], arc["timing_type"], arc["timing_sense"], arc["when"], len(arc["side_states"]))
            for arc in arcs]


# timing sense of (related edge, output edge) pairs

@pytest.mark.parametrize("moves, expected", [
    ([["rise", "rise"], ["fall", "fall"]], "positive_unate"),
    ([["fall", "rise"]], "negative_unate"),
    ([["rise", "rise"], ["rise", "fall"]], "non_unate"),
    ([["rise", "fall"], ["rise", "rise"]], "non_unate"),
])
def test_sense(moves, expected):
    assert emit.sense(moves) == expected


# small cases the project wrote

def test_flip_flop_with_buffered_reset():
    description, arcs, _ = case("dff_reset_buffered")
    assert description["group"] == {"kind": "ff", "variables": ["IQ", "IQN"],
                                    "functions": {"next_state": "D", "clocked_on": "CLK", "clear": "!RESET_B"}}
    assert description["pins"]["Q"]["function"] == "IQ" and description["pins"]["CLK"]["clock"]
    assert arc_list(arcs) == [
        ("Q", "CLK", "rising_edge", "non_unate", None, 2),
        ("Q", "RESET_B", "clear", "positive_unate", None, 4),
        ("D", "CLK", "setup_rising", None, None, 1),
        ("D", "CLK", "hold_rising", None, None, 1),
    ]


def test_latch_high():
    description, arcs, _ = case("latch_high")
    assert description["group"]["kind"] == "latch"
    assert description["group"]["functions"] == {"data_in": "D", "enable": "GATE"}
    assert arc_list(arcs) == [
        ("Q", "GATE", "rising_edge", "non_unate", None, 2),
        ("Q", "D", "combinational", "positive_unate", None, 1),
        ("D", "GATE", "setup_falling", None, None, 1),
        ("D", "GATE", "hold_falling", None, None, 1),
    ]


def test_symmetric_clock_gate():
    description, arcs, _ = case("clock_gate_symmetric")
    assert description["clock_gating_integrated_cell"] == "latch_posedge_precontrol"
    assert description["group"]["functions"] == {"data_in": "EN_A | EN_B", "enable": "!CLK"}
    assert {pin: entry["clock_gate"] for pin, entry in description["pins"].items()} == {
        "CLK": "clock", "EN_A": "enable", "EN_B": "test", "GCLK": "out"}
    assert description["pins"]["GCLK"]["function"] == "CLK&IQ"
    assert arc_list(arcs) == [
        ("GCLK", "CLK", "combinational", "positive_unate", None, 3),
        ("EN_A", "CLK", "setup_rising", None, None, 1),
        ("EN_A", "CLK", "hold_rising", None, None, 1),
        ("EN_B", "CLK", "setup_rising", None, None, 1),
        ("EN_B", "CLK", "hold_rising", None, None, 1),
    ]


def test_clear_dominant_gives_var1_low():
    description, arcs, sequences = case("dff_clear_dominant")
    functions = description["group"]["functions"]
    assert (functions["clear"], functions["preset"]) == ("!RESET_B", "!SET_B")
    assert (functions["clear_preset_var1"], functions["clear_preset_var2"]) == ("L", "H")
    together = next(item for item in sequences if item["name"] == "clear and preset asserted together")
    assert [step["Q"] for step in together["expect"][2:]] == ["0", "0", "0"]
    assert [step["Q_N"] for step in together["expect"][2:]] == ["1", "1", "1"]


# the five kit cells

@pytest.mark.parametrize("cell", ["sg13g2_dfrbpq_1", "sg13g2_dfrbp_2"])
def test_kit_flip_flops(kit_cells, cell):
    description, arcs, _ = emitted(kit_cells[cell], FIXTURE)
    assert description["group"]["functions"] == {"next_state": "D", "clocked_on": "CLK", "clear": "!RESET_B"}
    expected = [("Q", "CLK", "rising_edge", "non_unate", None, 2)]
    if cell == "sg13g2_dfrbp_2":
        expected.append(("Q_N", "CLK", "rising_edge", "non_unate", None, 2))
    expected.append(("Q", "RESET_B", "clear", "positive_unate", None, 4))
    if cell == "sg13g2_dfrbp_2":
        expected.append(("Q_N", "RESET_B", "preset", "negative_unate", None, 4))
    expected += [("D", "CLK", "setup_rising", None, None, 1), ("D", "CLK", "hold_rising", None, None, 1)]
    assert arc_list(arcs) == expected


def test_kit_latch(kit_cells):
    description, arcs, _ = emitted(kit_cells["sg13g2_dlhrq_1"], FIXTURE)
    assert description["group"]["functions"] == {"data_in": "D", "enable": "GATE", "clear": "!RESET_B"}
    assert arc_list(arcs) == [
        ("Q", "GATE", "rising_edge", "non_unate", None, 2),
        ("Q", "D", "combinational", "positive_unate", None, 1),
        ("Q", "RESET_B", "clear", "positive_unate", None, 4),
        ("Q", "RESET_B", "preset", "positive_unate", "GATE&D", 1),
        ("D", "GATE", "setup_falling", None, None, 1),
        ("D", "GATE", "hold_falling", None, None, 1),
    ]


def test_kit_scan_flip_flop(kit_cells):
    description, arcs, _ = emitted(kit_cells["sg13g2_sdfbbp_1"], FIXTURE)
    assert description["group"]["functions"] == {
        "next_state": "SCE&SCD | !SCE&D", "clocked_on": "CLK", "clear": "!RESET_B", "preset": "!SET_B",
        "clear_preset_var1": "H", "clear_preset_var2": "L",
    }
    assert arc_list(arcs) == [
        ("Q", "CLK", "rising_edge", "non_unate", None, 8),
        ("Q_N", "CLK", "rising_edge", "non_unate", None, 8),
        ("Q", "CLK", "rising_edge", "non_unate", "SCE", 4),
        ("Q_N", "CLK", "rising_edge", "non_unate", "SCE", 4),
        ("Q", "SET_B", "preset", "negative_unate", None, 16),
        ("Q_N", "SET_B", "clear", "positive_unate", None, 16),
        ("Q", "RESET_B", "clear", "positive_unate", None, 16),
        ("Q_N", "RESET_B", "preset", "negative_unate", None, 16),
        ("Q", "SET_B", "clear", "negative_unate", "!RESET_B", 16),
        ("Q_N", "SET_B", "preset", "positive_unate", "!RESET_B", 16),
        ("SCE", "CLK", "setup_rising", None, None, 2),
        ("SCE", "CLK", "hold_rising", None, None, 2),
        ("SCD", "CLK", "setup_rising", None, None, 2),
        ("SCD", "CLK", "hold_rising", None, None, 2),
        ("D", "CLK", "setup_rising", None, None, 2),
        ("D", "CLK", "hold_rising", None, None, 2),
    ]

    # the side states in which each constrained pin decides the stored value
    states = {arc["pin"]: [state["levels"] for state in arc["side_states"]] for arc in arcs if arc["timing_type"] == "setup_rising"}
    quiet = {"RESET_B": 1, "SET_B": 1}
    assert states["D"] == [{"SCE": 0, "SCD": 0, **quiet}, {"SCE": 0, "SCD": 1, **quiet}]
    assert states["SCD"] == [{"SCE": 1, "D": 0, **quiet}, {"SCE": 1, "D": 1, **quiet}]
    assert states["SCE"] == [{"SCD": 0, "D": 1, **quiet}, {"SCD": 1, "D": 0, **quiet}]



def test_the_scan_flip_flop_has_clock_arcs_of_its_own_when_the_scan_select_is_active(kit_cells):
    _, arcs, sequences = emitted(kit_cells["sg13g2_sdfbbp_1"], FIXTURE)
    scan = [arc for arc in arcs if arc["related_pin"] == "CLK" and arc["when"] == "SCE"]
    assert [arc["pin"] for arc in scan] == ["Q", "Q_N"]
    for arc in scan:
        assert {state["levels"]["SCE"] for state in arc["side_states"]} == {1}
    # the sequence stores 0, 1 and 0 through SCD, with D left at 0
    run = next(item for item in sequences if item["name"] == scan[0]["sequences"][0])
    assert [step.get("SCD") for step in run["vectors"]] == [0, None, 1, None, 0, None]
    assert {step.get("D", 0) for step in run["vectors"]} == {0}
    assert [step["Q"] for step in run["expect"][1:]] == ["0", "0", "1", "1", "0"]


def test_a_flip_flop_without_a_scan_select_has_no_conditional_clock_arc(kit_cells):
    _, arcs, _ = emitted(kit_cells["sg13g2_dfrbp_2"], FIXTURE)
    assert [arc for arc in arcs if arc["related_pin"] == "CLK" and arc["when"]] == []

# the release of a clear or preset pin (emit._release_arcs)

def test_a_clear_released_through_an_open_latch_is_a_preset_arc_when_the_latch_shows_1():
    description, arcs, sequences = case("latch_clear")
    released = [arc for arc in arcs if arc["related_pin"] == "RESET_B" and arc["when"]]
    assert arc_list(released) == [("Q", "RESET_B", "preset", "positive_unate", "GATE&D", 1)]
    assert released[0]["side_states"] == [{"levels": {"GATE": 1, "D": 1}, "moves": [["rise", "rise"]]}]
    run = next(item for item in sequences if item["name"] == released[0]["sequences"][0])
    assert [step["Q"] for step in run["expect"]] == ["0", "1"]


def test_a_flip_flop_clear_release_gives_no_arc():
    _, arcs, _ = case("dff_reset_buffered")
    assert [arc for arc in arcs if arc["when"] and arc["timing_type"] in ("clear", "preset")] == []


def test_a_preset_released_under_an_asserted_clear_is_a_clear_arc(kit_cells):
    _, arcs, _ = emitted(kit_cells["sg13g2_sdfbbp_1"], FIXTURE)
    released = {arc["pin"]: arc for arc in arcs if arc["related_pin"] == "SET_B" and arc["when"]}
    assert {state["levels"]["RESET_B"] for arc in released.values() for state in arc["side_states"]} == {0}
    assert released["Q"]["side_states"][0]["moves"] == [["rise", "fall"]]
    assert released["Q_N"]["side_states"][0]["moves"] == [["rise", "rise"]]


def test_kit_clock_gate(kit_cells):
    description, arcs, _ = emitted(kit_cells["sg13g2_slgcp_1"], FIXTURE)
    assert description["group"] == {"kind": "latch", "variables": ["IQ", "IQN"],
                                    "functions": {"data_in": "GATE | SCE", "enable": "!CLK"}}
    assert description["state_node"] == "int_GATE"
    assert description["pins"]["GCLK"] == {"direction": "output", "function": "CLK&IQ", "clock": False, "clock_gate": "out"}
    assert [(arc["pin"], arc["timing_type"], arc["when"]) for arc in arcs] == [
        ("GCLK", "combinational", None),
        ("GATE", "setup_rising", None), ("GATE", "hold_rising", None),
        ("SCE", "setup_rising", None), ("SCE", "hold_rising", None),
    ]


def test_no_loop_has_no_arcs():
    description, arcs, sequences = case("no_loop")
    assert description is None and arcs == [] and sequences == []


# sequences are held to their checks at switch level

def test_wrong_check_is_refused(kit_cells):
    found, _, facts = discover.analyse(kit_cells["sg13g2_dfrbpq_1"], FIXTURE)
    book = emit.Sequences(found)
    vectors = [{"CLK": 0, "D": 1, "RESET_B": 1}, {"CLK": 1}]
    book.add("CLK loads 1", "CLK", vectors, [(1, "Q", 1)])
    assert book.finish()[0]["expect"][1]["Q"] == "1"
    book.add("CLK loads 1", "CLK", vectors, [(1, "Q", 0)])
    with pytest.raises(RoleError, match="Q is 1 at step 1 at switch level, not 0"):
        book.finish()


def test_sequences_of_one_name_must_agree(kit_cells):
    found, _, _ = discover.analyse(kit_cells["sg13g2_dfrbpq_1"], FIXTURE)
    book = emit.Sequences(found)
    book.add("load", "CLK", [{"CLK": 0, "D": 1, "RESET_B": 1}, {"CLK": 1}], [])
    with pytest.raises(RoleError, match="both named 'load'"):
        book.add("load", "CLK", [{"CLK": 0, "D": 0, "RESET_B": 1}, {"CLK": 1}], [])
