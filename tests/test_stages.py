# Stage, loop and supply tests

from pathlib import Path

import pytest

from ifsense.arcs import discover
from ifsense.netlist import circuit as circuits
from ifsense.netlist import loops, spice, stages
from ifsense.netlist.circuit import Circuit, Transistor
from ifsense.netlist.spice import NetlistError

HERE = Path(__file__).resolve().parent
FIXTURE = HERE / "fixtures" / "sg13g2_cells.spice"
CASES = HERE / "cases"
DEVICE = "w=420.00n l=130.00n ng=1 m=1"


@pytest.fixture(scope="module")
def kit_cells():
    return spice.read(FIXTURE)


def built(kit_cells, name):
    return circuits.build(kit_cells[name], FIXTURE)


def write(tmp_path, text):
    path = tmp_path / "cell.spice"
    path.write_text(text)
    return path


def by_outputs(found):
    return {stage.outputs: stage for stage in found}


def loop_sets(found):
    return {frozenset(loop.nets) for loop in loops.storage_loops(found)}


# sg13g2_dfrbpq_1 in detail

def test_dfrbpq_1_gives_eleven_stages(kit_cells):
    circuit = built(kit_cells, "sg13g2_dfrbpq_1")
    found = stages.find_stages(circuit)
    for stage in found:
        print(f"stage {stage.index}: {stage.kind}, {stage.describe()}")
    expected = {
        ("static", ("CLK",), ("clkneg",)),
        ("static", ("clkneg",), ("clkpos",)),
        ("static", ("D", "RESET_B"), ("Db",)),
        ("transmission-gate", ("clkneg", "clkpos"), ("Db", "net6")),
        ("clocked", ("RESET_B", "clkneg", "clkpos", "net4"), ("net6",)),
        ("static", ("net6",), ("net4",)),
        ("transmission-gate", ("clkneg", "clkpos"), ("net4", "net5")),
        ("clocked", ("clkneg", "clkpos", "net2"), ("net5",)),
        ("static", ("RESET_B", "net5"), ("net2",)),
        ("static", ("net5",), ("net1",)),
        ("static", ("net1",), ("Q",)),
    }
    seen = [(stage.kind, tuple(sorted(stage.inputs)), stage.outputs) for stage in found]
    assert len(seen) == 11
    assert set(seen) == expected


def test_dfrbpq_1_stage_functions(kit_cells):
    found = by_outputs(stages.find_stages(built(kit_cells, "sg13g2_dfrbpq_1")))

    # name the inverters
    for source, target in (("CLK", "clkneg"), ("clkneg", "clkpos"), ("net6", "net4"), ("net5", "net1"), ("net1", "Q")):
        assert found[(target,)].describe() == f"inverter {source} to {target}"

    # check the two NANDs
    for output in ("Db", "net2"):
        stage = found[(output,)]
        table = stage.function(output)
        assert table == {(0, 0): "1", (0, 1): "1", (1, 0): "1", (1, 1): "0"}, output

    # name the gates of the transmission gates, nMOS first
    assert found[("Db", "net6")].inputs == ("clkneg", "clkpos")
    assert found[("Db", "net6")].describe() == "transmission gate Db-net6"
    assert found[("net4", "net5")].inputs == ("clkpos", "clkneg")
    assert found[("net4", "net5")].describe() == "transmission gate net4-net5"


def test_dfrbpq_1_master_reset_pull_up_is_not_clocked(kit_cells):
    stage = by_outputs(stages.find_stages(built(kit_cells, "sg13g2_dfrbpq_1")))[("net6",)]
    assert stage.inputs == ("RESET_B", "clkneg", "clkpos", "net4")
    table = stage.function("net6")

    # RESET_B low pulls net6 up in both clock phases
    for clocks in ((0, 1), (1, 0)):
        for net4 in (0, 1):
            assert table[(0,) + clocks + (net4,)] == "1"

    # RESET_B high leaves a clocked inverter of net4
    assert [table[(1, 0, 1, net4)] for net4 in (0, 1)] == ["1", "0"]
    assert [table[(1, 1, 0, net4)] for net4 in (0, 1)] == ["Z", "Z"]


def test_dfrbpq_1_gives_two_loops(kit_cells):
    found = stages.find_stages(built(kit_cells, "sg13g2_dfrbpq_1"))
    found_loops = loops.storage_loops(found)
    for loop in found_loops:
        print("loop", loop.nets, "through stages", loop.stages)
    assert len(found_loops) == 2
    assert loop_sets(found) == {frozenset({"net6", "net4"}), frozenset({"net5", "net2"})}


# loops of the other kit cells

@pytest.mark.parametrize("cell, expected", [
    ("sg13g2_dfrbp_2", {frozenset({"net6", "net4"}), frozenset({"net5", "net2"})}),
    ("sg13g2_dlhrq_1", {frozenset({"qint", "qint_b"})}),
    ("sg13g2_sdfbbp_1", {frozenset({"DbbTG", "DbLatchM"}), frozenset({"DbbLatch2", "pre_q"})}),
    ("sg13g2_slgcp_1", {frozenset({"net6", "int_GATE"})}),
])
def test_kit_cell_loops(kit_cells, cell, expected):
    found = stages.find_stages(built(kit_cells, cell))
    print(cell, sorted(sorted(loop) for loop in loop_sets(found)))
    assert len(loops.storage_loops(found)) == len(expected)
    assert loop_sets(found) == expected


def test_dfrbp_2_stages_match_dfrbpq_1_plus_q_n(kit_cells):
    single = {(s.kind, tuple(sorted(s.inputs)), s.outputs) for s in stages.find_stages(built(kit_cells, "sg13g2_dfrbpq_1"))}
    double = {(s.kind, tuple(sorted(s.inputs)), s.outputs) for s in stages.find_stages(built(kit_cells, "sg13g2_dfrbp_2"))}
    assert double - single == {("static", ("net5",), ("Q_N",))}
    assert single <= double


def test_dlhrq_1_stores_through_a_clocked_multiplexer(kit_cells):
    found = by_outputs(stages.find_stages(built(kit_cells, "sg13g2_dlhrq_1")))
    stage = found[("qint",)]
    assert stage.kind == stages.MULTIPLEXER
    assert len(stage.drivers["qint"]) == 2
    assert stage.describe().startswith("clocked multiplexer")


def test_sdfbbp_1_slave_is_driven_by_a_clocked_multiplexer(kit_cells):
    found = by_outputs(stages.find_stages(built(kit_cells, "sg13g2_sdfbbp_1")))
    stage = found[("DbbLatch2",)]
    assert stage.kind == stages.MULTIPLEXER
    assert set(stage.inputs) == {"CLKb", "CLKbb", "DbLatchM", "pre_q"}

    # the scan mux in front of the master is a clocked multiplexer too
    assert found[("Db",)].kind == stages.MULTIPLEXER


# switch-level evaluation of known gates

def test_clocked_inverter_floats_while_its_clocks_are_off(kit_cells):
    circuit = built(kit_cells, "sg13g2_dfrbpq_1")
    stage = by_outputs(stages.find_stages(circuit))[("net5",)]
    devices = stages.driver_devices(circuit, stage, "net5")[0]
    assert sorted(d.name for d in devices) == ["XN10", "XN11", "XP10", "XP11"]

    # clkneg high and clkpos low turn it on, the other phase floats net5
    hand = {(1, 0, 0): "1", (1, 0, 1): "0", (0, 1, 0): "Z", (0, 1, 1): "Z"}
    for (clkneg, clkpos, net2), value in hand.items():
        levels = {"clkneg": clkneg, "clkpos": clkpos, "net2": net2}
        assert stages.evaluate(circuit, devices, "net5", levels) == value, levels
    assert stage.function("net5") == hand


def test_nand_by_hand(kit_cells):
    circuit = built(kit_cells, "sg13g2_dfrbpq_1")
    names = {"XN0", "XN1", "XP0", "XP1"}
    devices = [t for t in circuit.transistors if t.name in names]
    hand = {(0, 0): "1", (0, 1): "1", (1, 0): "1", (1, 1): "0"}
    for (data, reset), value in hand.items():
        assert stages.evaluate(circuit, devices, "Db", {"D": data, "RESET_B": reset}) == value


def test_evaluate_gives_x_on_a_fight_and_z_when_floating():
    circuit = Circuit("fight", ("Y", "A", "B", "VDD", "VSS"), [], "VDD", "VSS")
    devices = [Transistor("P0", "p", "Y", "A", "VDD", "VDD"), Transistor("N0", "n", "Y", "B", "VSS", "VSS")]
    hand = {(0, 0): "1", (0, 1): "X", (1, 0): "Z", (1, 1): "0"}
    for (a, b), value in hand.items():
        assert stages.evaluate(circuit, devices, "Y", {"A": a, "B": b}) == value


def test_clock_copies_and_consistent_assignments(kit_cells):
    found = stages.find_stages(built(kit_cells, "sg13g2_dfrbpq_1"))
    assert stages.copies(found, "CLK") == {"CLK": 0, "clkneg": 1, "clkpos": 0}
    origin = stages.roots(found)
    assert origin["clkneg"] == ("CLK", 1) and origin["clkpos"] == ("CLK", 0)
    inputs = ("clkneg", "clkpos")
    assert [stages.consistent(inputs, pair, origin) for pair in ((0, 0), (0, 1), (1, 0), (1, 1))] == [False, True, True, False]


# supplies by name and by bulk

INVERTER = """* inverter with supplies {power} and {ground}
.subckt inv Y A {ports}
XN0 Y A {ground} {ground} sg13_lv_nmos {device}
XP0 Y A {source} {bulk} sg13_lv_pmos {device}
.ends
"""


def test_power_found_by_bulk_under_another_name(tmp_path):
    text = INVERTER.format(power="VHI", ground="VSS", ports="VHI VSS", source="VHI", bulk="VHI", device=DEVICE)
    path = write(tmp_path, text)
    circuit = circuits.build(spice.read(path)["inv"], path)
    assert (circuit.power, circuit.ground) == ("VHI", "VSS")
    assert (circuit.inputs, circuit.outputs) == (("A",), ("Y",))


def test_named_power_and_pmos_bulk_that_disagree_fail(tmp_path):
    text = INVERTER.format(power="VDD", ground="VSS", ports="VDD VHI VSS", source="VDD", bulk="VHI", device=DEVICE)
    path = write(tmp_path, text)
    with pytest.raises(NetlistError, match=r"inv: the power supply is not one net.*VDD.*VHI"):
        circuits.build(spice.read(path)["inv"], path)


def test_ground_found_by_bulk_under_another_name(tmp_path):
    text = INVERTER.format(power="VDD", ground="VLO", ports="VDD VLO", source="VDD", bulk="VDD", device=DEVICE)
    path = write(tmp_path, text)
    circuit = circuits.build(spice.read(path)["inv"], path)
    assert (circuit.power, circuit.ground) == ("VDD", "VLO")


# bad netlists

def test_garbled_device_line_names_file_and_line():
    path = CASES / "garbled_device.spice"
    subckt = spice.read(path)["garbled_device"]
    with pytest.raises(NetlistError, match=rf"{path}:3: device XN0 has 2 terminals before its model VSS"):
        circuits.build(subckt, path)


def test_unknown_model_names_file_and_line():
    path = CASES / "unknown_model.spice"
    subckt = spice.read(path)["unknown_model"]
    with pytest.raises(NetlistError, match=rf"{path}:3: device XN0 of unknown_model has unknown model sg13_lv_nfet"):
        circuits.build(subckt, path)


def test_missing_subcircuit_names_the_file(tmp_path):
    path = CASES / "latch_high.spice"
    with pytest.raises(NetlistError, match=rf"{path}: no subcircuit nosuch_cell"):
        spice.subckt_text(path, "nosuch_cell")
    with pytest.raises(discover.DiscoveryError, match=rf"{path}: no subcircuit nosuch_cell"):
        discover.run(["nosuch_cell"], jobs=1, netlist=path, build=tmp_path)
    assert not (tmp_path / "arcs").exists()


def test_instance_of_a_missing_subcircuit_fails(tmp_path):
    text = ".subckt top Y A VDD VSS\nX1 Y A VDD VSS sg13g2_inv_1\n.ends\n"
    path = write(tmp_path, text)
    with pytest.raises(NetlistError, match=rf"{path}:2: device X1 of top has unknown model sg13g2_inv_1"):
        circuits.build(spice.read(path)["top"], path)


def test_lone_pass_device_fails(tmp_path):
    text = f"""* two inverters joined by an nMOS alone
.subckt lone Y A B C VDD VSS
XN0 n1 A VSS VSS sg13_lv_nmos {DEVICE}
XP0 n1 A VDD VDD sg13_lv_pmos {DEVICE}
XN1 Y B VSS VSS sg13_lv_nmos {DEVICE}
XP1 Y B VDD VDD sg13_lv_pmos {DEVICE}
XN2 n1 C Y VSS sg13_lv_nmos {DEVICE}
.ends
"""
    path = write(tmp_path, text)
    circuit = circuits.build(spice.read(path)["lone"], path)
    with pytest.raises(NetlistError, match=r"lone: pass devices XN2 between \['Y', 'n1'\] are not one nMOS and one pMOS"):
        stages.find_stages(circuit)
