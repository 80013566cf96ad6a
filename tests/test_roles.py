# Pin role tests

from pathlib import Path

import pytest

from ifsense.arcs import behaviour, discover
from ifsense.netlist import circuit as circuits
from ifsense.netlist import simulate, spice, stages

HERE = Path(__file__).resolve().parent
FIXTURE = HERE / "fixtures" / "sg13g2_cells.spice"
CASES = HERE / "cases"


@pytest.fixture(scope="module")
def kit_cells():
    return spice.read(FIXTURE)


def analyse_kit(kit_cells, name):
    return discover.analyse(kit_cells[name], FIXTURE)


def analyse_case(name):
    path = CASES / f"{name}.spice"
    return discover.analyse(spice.read(path)[name], path)


def printed(found, facts, path):
    text = discover.table(discover.record(found, facts, [], None, path))
    print(text)
    return text


def role(found, pin):
    entry = found.roles[pin]
    return (entry["role"], entry["rule"], entry.get("active"), entry.get("kind"))


def sequence(sequences, name):
    return next(item for item in sequences if item["name"] == name)


# flip-flops with reset

@pytest.mark.parametrize("cell", ["sg13g2_dfrbpq_1", "sg13g2_dfrbp_2"])
def test_flip_flop_with_reset(kit_cells, cell):
    found, sequences, facts = analyse_kit(kit_cells, cell)
    printed(found, facts, FIXTURE)
    assert found.kind == "flip-flop"
    assert role(found, "CLK") == ("clock", 1, None, None)
    assert role(found, "RESET_B") == ("asynchronous", 2, 0, "clear")
    assert role(found, "D") == ("data", 4, None, None)
    assert set(found.roles) == {"CLK", "RESET_B", "D"}
    assert facts["edge"] == "rising"
    assert facts["positive"] == ["Q"]
    assert found.assumptions == []

    # RESET_B also gates the data into the master
    data_gate = next(stage for stage in found.stages if stage.outputs == ("Db",))
    assert set(data_gate.inputs) == {"D", "RESET_B"}


def test_dfrbp_2_q_n_is_the_complement(kit_cells):
    found, sequences, facts = analyse_kit(kit_cells, "sg13g2_dfrbp_2")
    assert found.circuit.outputs == ("Q", "Q_N")
    assert set(found.outputs) == {"Q", "Q_N"}
    assert "Q_N" not in facts["positive"]
    load = sequence(sequences, "clock loads data")
    settled = [step for step in load["expect"] if step["Q"] in "01"]
    assert len(settled) == 4
    assert all(step["Q_N"] == ("1" if step["Q"] == "0" else "0") for step in settled)


# latch and scan flip-flop

def test_dlhrq_1_latch(kit_cells):
    found, sequences, facts = analyse_kit(kit_cells, "sg13g2_dlhrq_1")
    printed(found, facts, FIXTURE)
    assert found.kind == "latch"
    assert role(found, "GATE") == ("enable", 5, None, None)
    assert role(found, "RESET_B") == ("asynchronous", 2, 0, "clear")
    assert role(found, "D") == ("data", 4, None, None)
    assert facts["transparent"] == 1
    assert [item["name"] for item in sequences] == ["latch is transparent while enabled", "clear forces the output"]


def test_sdfbbp_1_scan_flip_flop(kit_cells):
    found, sequences, facts = analyse_kit(kit_cells, "sg13g2_sdfbbp_1")
    text = printed(found, facts, FIXTURE)
    assert found.kind == "flip-flop"
    assert role(found, "CLK") == ("clock", 1, None, None)
    assert role(found, "SET_B") == ("asynchronous", 2, 0, "preset")
    assert role(found, "RESET_B") == ("asynchronous", 2, 0, "clear")
    assert role(found, "SCE") == ("scan_select", 3, 1, None)
    assert role(found, "SCD")[:2] == ("scan_data", 3)
    assert role(found, "D")[0] == "data"
    assert facts["edge"] == "rising" and facts["positive"] == ["Q"]
    assert found.assumptions == ["SCD is taken as scan data and SCE as active high by pin name, because the selection is symmetric"]
    assert f"  assumption: {found.assumptions[0]}" in text.splitlines()


def test_sdfbbp_1_reset_acts_through_resetbb(kit_cells):
    found, _, _ = analyse_kit(kit_cells, "sg13g2_sdfbbp_1")
    assert stages.copies(found.stages, "RESET_B") == {"RESET_B": 0, "resetbb": 1}
    forced = found.roles["RESET_B"]["forces"]["net"]
    stage = next(stage for stage in found.stages if forced in stage.outputs)
    assert "resetbb" in stage.inputs and "RESET_B" not in stage.inputs

    # no loop stage sees RESET_B itself
    loop_stages = {index for loop in found.loops for index in loop.stages}
    assert all("RESET_B" not in found.stages[index].inputs for index in loop_stages)


def test_slgcp_1_clock_gate(kit_cells):
    found, sequences, facts = analyse_kit(kit_cells, "sg13g2_slgcp_1")
    text = printed(found, facts, FIXTURE)
    assert found.kind == "clock-gate"
    assert role(found, "CLK") == ("clock", 1, None, None)
    assert role(found, "GATE") == ("enable", 5, None, None)
    assert role(found, "SCE") == ("test_enable", 5, None, None)
    assert found.assumptions == ["SCE is taken as the test enable by pin name, because the two enables are symmetric"]
    assert f"  assumption: {found.assumptions[0]}" in text.splitlines()
    assert [item["pin"] for item in sequences] == ["GATE", "SCE"]


# cases the project wrote

@pytest.mark.parametrize("name", ["dff_reset_buffered", "dff_reset_in_data"])
def test_reset_is_a_clear(name):
    found, _, facts = analyse_case(name)
    printed(found, facts, CASES / f"{name}.spice")
    assert found.kind == "flip-flop"
    assert role(found, "CLK") == ("clock", 1, None, None)
    assert role(found, "RESET_B") == ("asynchronous", 2, 0, "clear")
    assert role(found, "D") == ("data", 4, None, None)
    assert facts["edge"] == "rising"


def test_buffered_reset_reaches_the_loops_only_through_rb():
    found, _, _ = analyse_case("dff_reset_buffered")
    assert stages.copies(found.stages, "RESET_B") == {"RESET_B": 0, "rb_n": 1, "rb": 0}
    loop_stages = {index for loop in found.loops for index in loop.stages}
    assert all("RESET_B" not in found.stages[index].inputs for index in loop_stages)


def test_reset_in_data_path_is_not_data():
    found, _, _ = analyse_case("dff_reset_in_data")
    assert found.pins("data") == ["D"]
    gate = next(stage for stage in found.stages if stage.outputs == ("d_nand",))
    assert set(gate.inputs) == {"D", "RESET_B"}


def test_latch_high():
    found, sequences, facts = analyse_case("latch_high")
    assert found.kind == "latch"
    assert role(found, "GATE") == ("enable", 5, None, None)
    assert role(found, "D") == ("data", 4, None, None)
    assert found.pins("asynchronous") == []
    assert facts["transparent"] == 1
    assert [item["name"] for item in sequences] == ["latch is transparent while enabled"]


def test_symmetric_enables_are_split_by_name_order():
    found, _, facts = analyse_case("clock_gate_symmetric")
    text = printed(found, facts, CASES / "clock_gate_symmetric.spice")
    assert found.kind == "clock-gate"
    assert role(found, "CLK") == ("clock", 1, None, None)
    assert role(found, "EN_A") == ("enable", 5, None, None)
    assert role(found, "EN_B") == ("test_enable", 5, None, None)
    assert len(found.assumptions) == 1
    assert "EN_B is taken as the test enable and EN_A as the enable by name order" in found.assumptions[0]
    assert f"  assumption: {found.assumptions[0]}" in text.splitlines()


def test_no_loop_is_combinational():
    found, sequences, facts = analyse_case("no_loop")
    text = printed(found, facts, CASES / "no_loop.spice")
    assert found.kind == "combinational"
    assert found.loops == []
    assert {pin: entry["role"] for pin, entry in found.roles.items()} == {"A": "input", "B": "input", "C": "input"}
    assert found.outputs == {"Y": {"storage": None, "inversions": None}}
    assert (sequences, facts, found.assumptions) == ([], {}, [])
    assert text.splitlines()[0] == "no_loop: combinational, 2 stages, 0 loops"


# switch-level simulation of a flip-flop

@pytest.mark.parametrize("first", [1, 0])
@pytest.mark.parametrize("cell", ["sg13g2_dfrbpq_1", "sg13g2_dfrbp_2"])
def test_flip_flop_loads_unequal_data_in_both_orders(kit_cells, cell, first):
    circuit = circuits.build(kit_cells[cell], FIXTURE)
    found = stages.find_stages(circuit)
    second = 1 - first
    vectors = [
        {"RESET_B": 1, "CLK": 0, "D": first},
        {"CLK": 1},
        {"D": second},
        {"CLK": 0},
        {"CLK": 1},
        {"D": first},
        {"CLK": 0},
    ]
    states = simulate.run(circuit, found, vectors)
    column = [state["Q"] for state in states]
    print(f"{cell}, D {first} then {second}: Q {column}")
    assert column == ["X", str(first), str(first), str(first), str(second), str(second), str(second)]
    if "Q_N" in circuit.outputs:
        assert [state["Q_N"] for state in states][1:] == [str(1 - int(value)) for value in column[1:]]


# confirmation sequences

@pytest.mark.parametrize("cell", ["sg13g2_dfrbpq_1", "sg13g2_sdfbbp_1"])
def test_forcing_sequence_clocks_data_opposite_to_the_forced_value(kit_cells, cell):
    found, sequences, facts = analyse_kit(kit_cells, cell)
    clock = found.pins("clock")[0]
    for item in sequences:
        if item["holds"] != "forced":
            continue
        forced = item["expect"][2][facts["positive"][0]]
        levels = {}
        for step, vector in enumerate(item["vectors"]):
            levels.update(vector)
            rising = vector.get(clock) == 1 and step > 2
            if rising:
                print(f"{item['name']} ({item['pin']}): step {step} rising edge with D {levels['D']}, output forced to {forced}")
                assert str(levels["D"]) != forced
