# Confirmation deck and judging tests

import copy
import json

import pytest

from ifsense import kit
from ifsense.arcs import confirm, discover
from ifsense.netlist import spice
from ifsense.spice import pool

CELL = "sg13g2_dlhrq_1"
VDD = 1.2


# rail levels

@pytest.mark.parametrize("voltage, expected", [
    (0.1 * VDD, "0"),
    (0.119, "0"),
    (0.121, "X"),
    (1.079, "X"),
    (1.081, "1"),
    ((1 - 0.1) * VDD, "1"),
])
def test_level_at_and_past_each_rail_share(voltage, expected):
    assert confirm.level(voltage, VDD) == expected


# piecewise-linear sources

def test_waveforms_delay_the_clock_by_a_nanosecond():
    vectors = [{"CLK": 0, "D": 1, "RESET_B": 1}, {"CLK": 1}, {"D": 0}, {"CLK": 0, "D": 1}]
    sources = confirm.waveforms(vectors, "CLK", VDD)

    # steps of 2 ns, edges of 50 ps, the clock 1 ns into its step
    assert sources["CLK"] == "0 0 3e-09 0 3.05e-09 1.2 7e-09 1.2 7.05e-09 0"
    assert sources["D"] == "0 1.2 4e-09 1.2 4.05e-09 0 6e-09 0 6.05e-09 1.2"
    assert sources["RESET_B"] == "0 1.2"


def test_waveforms_refuse_a_pin_first_set_after_step_0():
    with pytest.raises(ValueError, match="pin D is first set at step 2, not at step 0"):
        confirm.waveforms([{"CLK": 0}, {"CLK": 1}, {"D": 1}], "CLK", VDD)


# judging sampled figures

def test_judge_names_a_miss():
    sequence = {"expect": [{"Q": "X"}, {"Q": "0"}, {"Q": "1"}, {"Q": "1"}]}
    figures = {"s1_q": 0.05, "s2_q": 0.6, "s3_q": 1.19}
    assert confirm.judge(sequence, figures, VDD) == ["step 2: Q is 0.600 V (X), expected 1"]


def test_judge_raises_on_a_missing_figure():
    sequence = {"expect": [{"Q": "0"}, {"Q": "1"}]}
    with pytest.raises(KeyError, match="s1_q"):
        confirm.judge(sequence, {"s0_q": 0.0}, VDD)


# ngspice runs of one kit cell

@pytest.fixture(scope="module")
def build(tmp_path_factory):
    return tmp_path_factory.mktemp("confirm")


@pytest.fixture(scope="module")
def confirmed(build):
    print(f"running the confirmations of {CELL} at tt")
    return discover.run([CELL], jobs=2, corner_name="tt", build=build)


def test_kit_latch_passes_every_confirmation(confirmed, build):
    entry = confirmed[CELL]
    for result in entry["confirmations"]:
        print(f"{result['name']} ({result['pin']}): {'passed' if result['passed'] else result['misses']}")
    assert entry["corner"] == "tt" and entry["substitution"] is None
    assert [result["name"] for result in entry["confirmations"]] == [
        "latch is transparent while enabled", "clear forces the output",
    ]
    assert all(result["passed"] and result["misses"] == [] for result in entry["confirmations"])
    assert entry["confirmed"] is True
    written = json.loads((build / "arcs" / f"{CELL}.json").read_text())
    assert written["confirmed"] is True and written["kind"] == "latch"

    # every arc is confirmed by its own run
    for arc in written["arcs"]:
        print(f"{arc['pin']}/{arc['related_pin']} {arc['timing_type']}: {arc['sequences']} confirmed {arc['confirmed']}")
    assert written["group"]["functions"] == {"data_in": "D", "enable": "GATE", "clear": "!RESET_B"}
    # six arcs with the clear released while the latch is open, each confirmed by its own run
    assert len(written["arcs"]) == 6 and all(arc["confirmed"] is True and arc["seen"] == [] for arc in written["arcs"])
    assert len(written["arc_confirmations"]) == 5
    assert (build / "arcs" / f"{CELL}.lib").read_text().startswith("/* Arc identities of sg13g2_dlhrq_1")


def test_wrong_expectation_is_caught_on_real_figures(confirmed, build):
    path = kit.cell_netlist()
    found, sequences, _ = discover.analyse(spice.read(path)[CELL], path)
    corner = kit.corner("tt")
    sequence = sequences[0]
    text = confirm.render(found, sequence, corner, path, "GATE")
    figures = pool.run_decks([("latch", text)], jobs=1, build=build)["latch"]["figures"]
    print("sampled Q:", {name: round(value, 4) for name, value in sorted(figures.items())})
    assert confirm.judge(sequence, figures, corner.vdd) == []

    # flip the expected Q of step 1 in a copy
    wrong = copy.deepcopy(sequence)
    assert wrong["expect"][1]["Q"] == "0"
    wrong["expect"][1]["Q"] = "1"
    misses = confirm.judge(wrong, figures, corner.vdd)
    print("misses:", misses)
    assert len(misses) == 1
    assert misses[0].startswith("step 1: Q is ") and misses[0].endswith("V (0), expected 1")


def test_cell_without_confirmations_is_not_confirmed(tmp_path):
    path = kit.ROOT / "tests" / "cases" / "no_loop.spice"
    entry = discover.run(["no_loop"], jobs=1, netlist=path, build=tmp_path)["no_loop"]
    assert entry["kind"] == "combinational" and entry["confirmations"] == []
    assert entry["confirmed"] is None


@pytest.mark.parametrize("cell", ["dff_reset_buffered", "dff_reset_in_data", "latch_high", "clock_gate_symmetric",
                                  "dff_clear_dominant"])
def test_sequential_cases_pass_every_confirmation(tmp_path, cell):
    path = kit.ROOT / "tests" / "cases" / f"{cell}.spice"
    entry = discover.run([cell], jobs=2, netlist=path, build=tmp_path)[cell]
    print(discover.table(entry))
    assert entry["confirmations"] and entry["arc_confirmations"] and entry["confirmed"] is True
    assert all(arc["confirmed"] is True for arc in entry["arcs"])


def test_kit_scan_flip_flop_with_clear_and_preset_asserted(build):
    path = kit.cell_netlist()
    cell = "sg13g2_sdfbbp_1"
    found, _, facts = discover.analyse(spice.read(path)[cell], path)
    _, _, sequences = discover.timing(found, facts)
    together = next(item for item in sequences if item["name"] == "clear and preset asserted together")
    corner = kit.corner("tt")
    text = confirm.render(found, together, corner, path, "CLK")
    figures = pool.run_decks([("together", text)], jobs=1, build=build)["together"]["figures"]

    # RESET_B and SET_B low from step 2 on, with CLK low at step 3 and high at step 4
    for step in (2, 3, 4):
        q, q_n = figures[f"s{step}_q"], figures[f"s{step}_q_n"]
        print(f"step {step}: Q {q:.4f} V, Q_N {q_n:.4f} V")
        assert confirm.level(q, corner.vdd) == "1" and confirm.level(q_n, corner.vdd) == "0"
    assert confirm.judge(together, figures, corner.vdd) == []


# a failed arc confirmation stops the run unless its row names the arc

def failed_entry():
    arc = {"pin": "Q", "related_pin": "CLK", "timing_type": "rising_edge", "when": None, "confirmed": False, "sequences": []}
    return {"cell_x": {"confirmed": False, "arcs": [arc, {**arc, "timing_type": "clear", "related_pin": "R", "confirmed": True}]}}


@pytest.mark.parametrize("rows, passes", [
    ("", False),
    ("miss:discovery:cell_x  Q/CLK rising_edge stayed low at step 3 in ngspice\n", True),
    ("miss:discovery:cell_x  Q/RESET_B clear stayed high in ngspice\n", False),
    ("miss:discovery:cell_y  Q/CLK rising_edge stayed low at step 3 in ngspice\n", False),
])
def test_failed_arc_needs_its_row(tmp_path, rows, passes):
    path = tmp_path / "pending"
    path.write_text(rows)
    if passes:
        discover._check_confirmed(failed_entry(), path)
    else:
        with pytest.raises(discover.DiscoveryError, match="miss:discovery:cell_x"):
            discover._check_confirmed(failed_entry(), path)


@pytest.mark.parametrize("rows, passes", [
    ("miss:discovery:cell_x  Q/CLK rising_edge stayed low at step 3 in ngspice\n", False),
    ("miss:discovery:cell_x  Q/CLK rising_edge stayed low at step 3, and in the run with clear and preset asserted "
     "together Q_N was 0.6 V\n", True),
])
def test_failed_run_of_no_arc_needs_its_name(tmp_path, rows, passes):
    entries = failed_entry()
    entries["cell_x"]["arcs"][0]["sequences"] = ["CLK rising edges store 1 and 0"]
    entries["cell_x"]["arcs"][1]["sequences"] = []
    entries["cell_x"]["arc_confirmations"] = [
        {"name": "CLK rising edges store 1 and 0", "passed": False},
        {"name": "clear and preset asserted together", "passed": False},
    ]
    path = tmp_path / "pending"
    path.write_text(rows)
    if passes:
        discover._check_confirmed(entries, path)
    else:
        with pytest.raises(discover.DiscoveryError, match="clear and preset asserted together"):
            discover._check_confirmed(entries, path)
