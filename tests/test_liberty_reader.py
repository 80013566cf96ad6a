# Tests of the Liberty reader

from pathlib import Path

import pytest

from ifsense.kit import kit_dir
from ifsense.liberty.reader import LibertyError, identity, library_name, read
from ifsense.liberty.tables import constraint_table, table

CASES = Path(__file__).resolve().parent / "cases"
IDENTITIES = CASES / "identities.lib"
CONSTRAINTS = CASES / "constraint_tables.lib"
KIT_LIBRARY = kit_dir() / "libs.ref" / "sg13g2_stdcell" / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"


def pin(direction, function=None, state_function=None, internal_node=None, clock=False, clock_gate=None):
    return {
        "direction": direction,
        "function": function,
        "state_function": state_function,
        "internal_node": internal_node,
        "clock": clock,
        "clock_gate": clock_gate,
    }


def arc(name, related_pin, timing_type, timing_sense=None, when=None):
    return {
        "pin": name,
        "related_pin": related_pin,
        "timing_type": timing_type,
        "timing_sense": timing_sense,
        "when": when,
    }


def show(found):
    print(f"  group {found['group'] and found['group']['kind']}, pins {', '.join(found['pins'])}")
    for entry in found["arcs"]:
        print(f"  arc {entry['related_pin']} -> {entry['pin']} {entry['timing_type']}"
              f" sense {entry['timing_sense']} when {entry['when']}")


def test_library_name():
    print(f"reading the library name of {IDENTITIES.name}")
    assert library_name(IDENTITIES) == "ifsense_identities"


def test_flip_flop_identity():
    print("reading ident_dfrs")
    found = identity(IDENTITIES, "ident_dfrs")
    show(found)
    assert found == {
        "cell": "ident_dfrs",
        "clock_gating_integrated_cell": None,
        "group": {
            "kind": "ff",
            "variables": ["IQ", "IQN"],
            "functions": {
                "clear": "!RESET_B",
                "clear_preset_var1": "L",
                "clear_preset_var2": "H",
                "clocked_on": "CLK",
                "next_state": "D",
                "preset": "!SET_B",
            },
        },
        "pins": {
            "Q": pin("output", function="IQ"),
            "Q_N": pin("output", function="IQN"),
            "CLK": pin("input", clock=True),
            "D": pin("input"),
            "RESET_B": pin("input"),
            "SET_B": pin("input"),
        },
        "arcs": [
            arc("Q", "CLK", "rising_edge", "non_unate"),
            arc("Q", "RESET_B", "clear", "positive_unate"),
            arc("Q", "SET_B", "preset", "negative_unate", when="RESET_B"),
            arc("Q_N", "CLK", "rising_edge", "non_unate"),
            arc("Q_N", "RESET_B", "combinational"),
            arc("Q_N", "SET_B", "combinational"),
            arc("CLK", "CLK", "min_pulse_width"),
            arc("D", "CLK", "setup_rising"),
            arc("D", "CLK", "hold_rising"),
            arc("RESET_B", "CLK", "recovery_rising"),
        ],
    }


def test_latch_identity():
    print("reading ident_dlhr")
    found = identity(IDENTITIES, "ident_dlhr")
    show(found)
    assert found == {
        "cell": "ident_dlhr",
        "clock_gating_integrated_cell": None,
        "group": {
            "kind": "latch",
            "variables": ["IQ", "IQN"],
            "functions": {"clear": "!RESET_B", "data_in": "D", "enable": "GATE"},
        },
        "pins": {
            "Q": pin("output", function="IQ"),
            "D": pin("input"),
            "GATE": pin("input", clock=True),
            "RESET_B": pin("input"),
        },
        "arcs": [
            arc("Q", "D", "combinational", "positive_unate"),
            arc("Q", "GATE", "rising_edge", "non_unate"),
            arc("Q", "RESET_B", "clear", "positive_unate"),
            arc("D", "GATE", "setup_falling"),
            arc("D", "GATE", "hold_falling"),
        ],
    }


def test_clock_gate_identity():
    print("reading ident_lgcp")
    found = identity(IDENTITIES, "ident_lgcp")
    show(found)
    assert found == {
        "cell": "ident_lgcp",
        "clock_gating_integrated_cell": "latch_posedge_precontrol",
        "group": {
            "kind": "statetable",
            "variables": ["int_GATE"],
            "functions": {},
            "inputs": ["CLK", "GATE", "SCE"],
            "table": [
                [["L", "L", "L"], ["-"], ["L"]],
                [["L", "L", "H"], ["-"], ["H"]],
                [["L", "H", "L"], ["-"], ["H"]],
                [["L", "H", "H"], ["-"], ["H"]],
                [["H", "-", "-"], ["-"], ["N"]],
            ],
        },
        "pins": {
            "int_GATE": pin("internal", internal_node="int_GATE"),
            "GCLK": pin("output", state_function="CLK * int_GATE", clock_gate="out"),
            "CLK": pin("input", clock=True, clock_gate="clock"),
            "GATE": pin("input", clock_gate="enable"),
            "SCE": pin("input", clock_gate="test"),
        },
        "arcs": [
            arc("GCLK", "CLK", "combinational", "positive_unate"),
            arc("GATE", "CLK", "setup_rising"),
            arc("GATE", "CLK", "hold_rising"),
            arc("SCE", "CLK", "setup_rising", when="!GATE"),
        ],
    }


@pytest.fixture(scope="module")
def kit_library():
    print(f"parsing {KIT_LIBRARY.name}")
    read(KIT_LIBRARY)
    return KIT_LIBRARY


def test_kit_scan_flip_flop(kit_library):
    print("reading sg13g2_sdfbbp_1 from the kit")
    found = identity(kit_library, "sg13g2_sdfbbp_1")
    show(found)
    group = found["group"]
    assert group["kind"] == "ff"
    assert group["variables"] == ["IQ", "IQN"]
    assert group["functions"]["clear_preset_var1"] == "H"
    assert group["functions"]["next_state"] == "(SCE*SCD)+(!SCE*D)"

    # Check the clocked arcs of Q
    clocked = [entry for entry in found["arcs"]
               if entry["pin"] == "Q" and entry["related_pin"] == "CLK" and entry["timing_type"] == "rising_edge"]
    assert len(clocked) == 2
    assert [entry["when"] for entry in clocked].count("SCE") == 1

    assert set(found["pins"]) == {"Q", "Q_N", "CLK", "D", "RESET_B", "SCD", "SCE", "SET_B"}


def test_kit_clock_gate(kit_library):
    print("reading sg13g2_slgcp_1 from the kit")
    found = identity(kit_library, "sg13g2_slgcp_1")
    show(found)
    group = found["group"]
    assert group["kind"] == "statetable"
    assert group["inputs"] == ["CLK", "GATE", "SCE"]
    assert group["variables"] == ["int_GATE"]
    assert len(group["table"]) == 5
    assert found["pins"]["int_GATE"]["internal_node"] == "int_GATE"
    assert found["pins"]["GCLK"]["state_function"] == "CLK * int_GATE"
    assert found["pins"]["GCLK"]["clock_gate"] == "out"


HEADER = 'library (broken) {\n  time_unit : "1ns";\n'

BROKEN = {
    "garbled": (HEADER + "  cell (broken_cell) {\n    pin (A) {\n      direction : input;\n  }\n", "broken_cell", "cannot parse"),
    "no_library": ("cell (broken_cell) {\n  area : 1;\n}\n", "broken_cell", "no library group"),
    "no_related_pin": (
        HEADER + "  cell (broken_cell) {\n    pin (Y) {\n      direction : output;\n"
        "      timing () {\n        timing_type : rising_edge;\n      }\n    }\n  }\n}\n",
        "broken_cell",
        "timing group without related_pin",
    ),
    "short_row": (
        HEADER + '  cell (broken_cell) {\n    statetable ("CLK GATE", "IQ") {\n'
        '      table : "L L : - : L,\\\n               H : - : N";\n    }\n  }\n}\n',
        "broken_cell",
        "statetable row 'H : - : N'",
    ),
    "two_groups": (
        HEADER + '  cell (broken_cell) {\n    ff (IQ,IQN) {\n      next_state : "D";\n      clocked_on : "CLK";\n    }\n'
        '    latch (LQ,LQN) {\n      data_in : "D";\n      enable : "CLK";\n    }\n  }\n}\n',
        "broken_cell",
        "not supported",
    ),
}


@pytest.mark.parametrize("case", BROKEN)
def test_broken_file_is_refused(tmp_path, case):
    source, cell, fragment = BROKEN[case]
    path = tmp_path / f"{case}.lib"
    path.write_text(source)
    print(f"reading {cell} from {path.name}")
    with pytest.raises(LibertyError) as caught:
        identity(path, cell)
    message = str(caught.value)
    print(f"  refused: {message}")
    assert message.startswith(f"{path}:")
    assert fragment in message
    assert "\n" not in message
    if fragment not in ("cannot parse", "no library group"):
        assert cell in message


def test_missing_file_is_refused(tmp_path):
    path = tmp_path / "absent.lib"
    print(f"reading {path.name}, which does not exist")
    with pytest.raises(LibertyError) as caught:
        read(path)
    print(f"  refused: {caught.value}")
    assert str(caught.value).startswith(f"{path}:")


def test_missing_cell_is_refused():
    print(f"reading sg13g2_inv_1 from {IDENTITIES.name}")
    with pytest.raises(LibertyError) as caught:
        identity(IDENTITIES, "sg13g2_inv_1")
    print(f"  refused: {caught.value}")
    assert str(caught.value) == f"{IDENTITIES}: no cell sg13g2_inv_1"


# constraint tables

def test_constraint_table_takes_the_template_index():
    print(f"reading the setup of D from {CONSTRAINTS.name}")
    index_1, index_2, rows = constraint_table(CONSTRAINTS, "D", "CLK", "setup_rising", "rise_constraint")
    assert (index_1, index_2) == ((0.02, 0.5), (0.02, 0.8))
    assert rows == [[0.11, 0.12], [0.13, 0.14]]
    assert constraint_table(CONSTRAINTS, "D", "CLK", "setup_rising", "fall_constraint")[2] == [[0.21, 0.22], [0.23, 0.24]]


def test_constraint_table_takes_the_group_of_its_when_and_its_own_index():
    print("reading the setup of D when !SE & SI, written without spaces")
    index_1, index_2, rows = constraint_table(CONSTRAINTS, "D", "CLK", "setup_rising", "rise_constraint", "!SE&SI")
    assert (index_1, index_2) == ((0.02, 0.5, 1.25), (0.02, 0.8))
    assert rows == [[0.31, 0.32], [0.33, 0.34], [0.35, 0.36]]


def test_the_delay_reader_passes_over_the_constraint_groups():
    print("reading cell_rise of Q from CLK beside the constraint groups")
    assert table(CONSTRAINTS, {"pin": "Q", "related_pin": "CLK"}, "cell_rise")[2] == [[0.05, 0.06], [0.07, 0.08]]


CONSTRAINT_FAULTS = {
    "two groups": (("D", "CLK", "hold_rising", "rise_constraint"), "2 timing groups, not one"),
    "no group": (("D", "CLK", "setup_falling", "rise_constraint"), "0 timing groups, not one"),
    "no group of that when": (("D", "CLK", "setup_rising", "rise_constraint", "SE"), "0 timing groups, not one"),
    "no table": (("D", "CLK", "setup_rising", "fall_constraint", "!SE & SI"), "holds 0 fall_constraint tables"),
    "garbled values": (("SE", "CLK", "setup_rising", "rise_constraint"), "garbled values"),
    "nan": (("SE", "CLK", "setup_rising", "fall_constraint"), "not finite"),
    "extra row": (("SE", "CLK", "hold_rising", "rise_constraint"), "3 rows of 2 values do not fit the 2 by 2 grid"),
    "extra column": (("SI", "CLK", "setup_rising", "fall_constraint"), "2 rows of 3 values do not fit the 2 by 2 grid"),
    "no values": (("SE", "CLK", "hold_rising", "fall_constraint"), "no values"),
    "unknown template": (("SI", "CLK", "setup_rising", "rise_constraint"), "no index_1"),
    "delay group": (("Q", "CLK", "rising_edge", "rise_constraint"), "holds 0 rise_constraint tables"),
}


@pytest.mark.parametrize("case", CONSTRAINT_FAULTS)
def test_a_constraint_table_that_cannot_be_read_fails(case):
    arguments, fragment = CONSTRAINT_FAULTS[case]
    print(f"reading {' '.join(str(item) for item in arguments)} ({case})")
    with pytest.raises(LibertyError) as caught:
        constraint_table(CONSTRAINTS, *arguments)
    print(f"  refused: {caught.value}")
    assert str(caught.value).startswith(f"{CONSTRAINTS}: {arguments[0]} {arguments[2]} from CLK")
    assert fragment in str(caught.value)


def test_a_delay_table_is_no_constraint_table():
    with pytest.raises(LibertyError, match="not a constraint table"):
        constraint_table(CONSTRAINTS, "D", "CLK", "setup_rising", "cell_rise")
