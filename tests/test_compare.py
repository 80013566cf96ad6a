# Arc comparison tests

import copy
from pathlib import Path

import pytest

from ifsense import cli
from ifsense.arcs import compare, confirm, discover, forms
from ifsense.liberty import cell as cell_writer

CASES = Path(__file__).resolve().parent / "cases"
CELL = "dff_reset_in_data"
NETLIST = CASES / f"{CELL}.spice"
PLANTED = CASES / f"{CELL}.lib"
SENSE = "Q/RESET_B clear"
HOLD = "D/CLK hold_rising"


# identities given in the test

def pin(direction, function=None, clock=False, clock_gate=None, state_function=None):
    entry = {"direction": direction, "function": function, "clock": clock, "clock_gate": clock_gate}
    if state_function is not None:
        entry["state_function"] = state_function
    return entry


def arc(name, related_pin, timing_type, timing_sense=None, when=None):
    return {"pin": name, "related_pin": related_pin, "timing_type": timing_type, "timing_sense": timing_sense,
            "when": when}


def flop():
    """A scan flip-flop with an active-low clear."""
    return {
        "cell": "scan_flop",
        "clock_gating_integrated_cell": None,
        "group": {"kind": "ff", "variables": ["IQ", "IQN"],
                  "functions": {"next_state": "SCE&SCD | !SCE&D", "clocked_on": "CLK", "clear": "!RESET_B"}},
        "pins": {
            "CLK": pin("input", clock=True),
            "D": pin("input"),
            "SCD": pin("input"),
            "SCE": pin("input"),
            "RESET_B": pin("input"),
            "Q": pin("output", "IQ"),
        },
        "arcs": [
            arc("Q", "CLK", "rising_edge", "non_unate"),
            arc("Q", "RESET_B", "clear", "positive_unate"),
            arc("D", "CLK", "setup_rising"),
            arc("D", "CLK", "hold_rising"),
            arc("SCD", "CLK", "setup_rising"),
            arc("SCD", "CLK", "hold_rising"),
        ],
    }


def find(identity, name, related_pin, timing_type):
    return next(entry for entry in identity["arcs"]
                if (entry["pin"], entry["related_pin"], entry["timing_type"]) == (name, related_pin, timing_type))


def differences(mine, theirs):
    """Compare and print the rows; return the differences by label."""
    rows = compare.compare(mine, theirs)
    for label, discovered, shipped, difference in rows:
        print(f"  {label}: {discovered} | {shipped} | {difference or 'same'}")
    return {label: difference for label, _, _, difference in rows if difference is not None}


def pending(tmp_path, *rows):
    path = tmp_path / "pending"
    path.write_text("".join(f"{key}  {reason}\n" for key, reason in rows))
    return path


# functions and groups

def test_identical_identities_give_no_difference():
    mine = flop()
    print("comparing the scan flop with a copy of itself")
    assert differences(mine, copy.deepcopy(mine)) == {}


def test_function_in_another_form_is_the_same():
    shipped = flop()
    shipped["group"]["functions"]["next_state"] = "(SCE*SCD)+(!SCE*D)"
    print("comparing next_state SCE&SCD | !SCE&D with (SCE*SCD)+(!SCE*D)")
    assert differences(flop(), shipped) == {}


@pytest.mark.parametrize("swap", [False, True], ids=["discovered-first", "shipped-first"])
def test_unequal_function_differs(swap):
    other = flop()
    other["group"]["functions"]["next_state"] = "SCE&D | !SCE&SCD"
    mine, theirs = (other, flop()) if swap else (flop(), other)
    print(f"comparing next_state {mine['group']['functions']['next_state']} "
          f"with {theirs['group']['functions']['next_state']}")
    found = differences(mine, theirs)
    assert list(found) == ["group next_state"]
    assert mine["group"]["functions"]["next_state"] in found["group next_state"]


# arcs

@pytest.mark.parametrize("swap", [False, True], ids=["discovered-first", "shipped-first"])
def test_wrong_sense_and_missing_arc_both_differ(swap):
    other = flop()
    find(other, "Q", "RESET_B", "clear")["timing_sense"] = "negative_unate"
    other["arcs"].remove(find(other, "D", "CLK", "hold_rising"))
    mine, theirs = (other, flop()) if swap else (flop(), other)
    print(f"comparing a wrong sense of {SENSE} and a missing {HOLD}, "
          f"{'shipped' if swap else 'discovered'} side complete")
    found = differences(mine, theirs)
    assert set(found) == {SENSE, HOLD}
    assert "timing_sense" in found[SENSE]
    side = "only in the shipped library" if swap else "only here"
    assert found[HOLD] == f"{HOLD} is {side}"


def test_when_written_otherwise_is_the_same():
    mine, shipped = flop(), flop()
    find(mine, "D", "CLK", "setup_rising")["when"] = "!SCE"
    find(shipped, "D", "CLK", "setup_rising")["when"] = "SCE'"
    print("comparing when !SCE with when SCE'")
    assert differences(mine, shipped) == {}


def test_different_when_differs():
    mine, shipped = flop(), flop()
    find(mine, "D", "CLK", "setup_rising")["when"] = "!SCE"
    find(shipped, "D", "CLK", "setup_rising")["when"] = "SCE"
    print("comparing when !SCE with when SCE")
    found = differences(mine, shipped)
    assert list(found) == ["D/CLK setup_rising"]
    assert "when !SCE here and SCE in the shipped library" in found["D/CLK setup_rising"]


def test_conditional_shipped_arc_stands_beside_the_unconditional_one():
    shipped = flop()
    shipped["arcs"].insert(1, arc("Q", "CLK", "rising_edge", "non_unate", "SCE"))
    print("comparing one Q/CLK rising_edge with a shipped pair, one of them when SCE")
    rows = compare.compare(flop(), shipped)
    found = differences(flop(), shipped)
    results = {label: difference for label, _, _, difference in rows if label.startswith("Q/CLK")}
    assert results == {"Q/CLK rising_edge": None,
                       "Q/CLK rising_edge when SCE": "Q/CLK rising_edge when SCE is only in the shipped library"}
    assert list(found) == ["Q/CLK rising_edge when SCE"]


# latch against the kit's statetable

def gate(data_in):
    """A clock gate discovered as a latch, and the kit's statetable form of it."""
    discovered = {
        "cell": "gate",
        "clock_gating_integrated_cell": "latch_posedge_precontrol",
        "group": {"kind": "latch", "variables": ["IQ", "IQN"], "functions": {"enable": "!CLK", "data_in": data_in}},
        "pins": {
            "CLK": pin("input", clock=True, clock_gate="clock"),
            "GATE": pin("input", clock_gate="enable"),
            "SCE": pin("input", clock_gate="test"),
            "GCLK": pin("output", "CLK&IQ", clock_gate="out"),
        },
        "arcs": [arc("GCLK", "CLK", "combinational", "positive_unate")],
    }
    shipped = copy.deepcopy(discovered)
    shipped["group"] = {
        "kind": "statetable", "variables": ["int_GATE"], "functions": {}, "inputs": ["CLK", "GATE", "SCE"],
        "table": [
            [["L", "L", "L"], ["-"], ["L"]],
            [["L", "L", "H"], ["-"], ["H"]],
            [["L", "H", "L"], ["-"], ["H"]],
            [["L", "H", "H"], ["-"], ["H"]],
            [["H", "-", "-"], ["-"], ["N"]],
        ],
    }
    shipped["pins"]["GCLK"] = pin("output", clock_gate="out", state_function="CLK * int_GATE")
    shipped["pins"]["int_GATE"] = pin("internal")
    return discovered, shipped


def test_latch_storing_alike_is_a_difference_of_form():
    print("comparing a latch (enable !CLK, data_in GATE | SCE) with the statetable")
    found = differences(*gate("GATE | SCE"))
    assert list(found) == ["group kind"]
    kind, text, shown = found["group kind"]
    assert (kind, shown) == ("form", None)
    assert "next state agrees on all 16 assignments" in text


def test_latch_storing_otherwise_needs_a_row():
    print("comparing a latch (enable !CLK, data_in GATE) with the statetable")
    rows = compare.compare(*gate("GATE"))
    found = differences(*gate("GATE"))
    assert list(found) == ["group kind"]
    assert "next state differs at assignment" in found["group kind"]

    # count it without the row and not with it
    lines, unlisted = compare.report("gate", "shipped", rows, [])
    print("\n".join(lines))
    assert unlisted == 1 and "differs, NOT LISTED" in "\n".join(lines)
    lines, unlisted = compare.report("gate", "shipped", rows, [("miss:discovery:gate", "the group kind stores otherwise")])
    print("\n".join(lines))
    assert unlisted == 0


def test_output_function_matches_the_state_function():
    print("comparing GCLK function CLK&IQ with state_function CLK * int_GATE")
    rows = compare.compare(*gate("GATE | SCE"))
    assert [row for row in rows if row[0] == "GCLK function"] == [
        ("GCLK function", "CLK&IQ", "CLK * int_GATE", None)]


# Yosys on both forms of the clock gate

IDENTITIES = CASES / "identities.lib"
SHIPPED_GATE = "ident_lgcp"


def latch_form(tmp_path):
    """The latch form of the clock gate in a Liberty file of its own."""
    discovered, _ = gate("GATE | SCE")
    path = tmp_path / f"{SHIPPED_GATE}.lib"
    text = cell_writer.cell_text({**discovered, "cell": SHIPPED_GATE})
    path.write_text(cell_writer.library_text("ifsense_forms", [text], cell_writer.minimal_header(1.2, 25)))
    return path


def test_form_shown_by_yosys_needs_no_row(tmp_path):
    ours = latch_form(tmp_path)
    print(f"running Yosys on {ours.name} and on {SHIPPED_GATE} of {IDENTITIES.name}")
    rows = compare.show_forms(compare.compare(*gate("GATE | SCE")),
                              lambda: forms.shown(SHIPPED_GATE, ours, IDENTITIES))
    lines, unlisted = compare.report("gate", "shipped", rows, [])
    print("\n".join(lines))
    assert unlisted == 0
    line = lines[-1]
    assert line.startswith("form: gate: the state group is latch (IQ, IQN) here and statetable")
    assert "agrees on all 16 assignments" in line
    assert ("Yosys read_liberty reads this form and stops on the shipped one "
            f"(ERROR: Missing function on output int_GATE of cell {SHIPPED_GATE})") in line
    assert "read_liberty -lib reads both" in line


def test_form_not_shown_by_yosys_counts():
    rows = compare.compare(*gate("GATE | SCE"))
    lines, unlisted = compare.report("gate", "shipped", rows, [])
    print("\n".join(lines))
    assert unlisted == 1
    assert "Yosys has not read both forms" in lines[-1]


def test_unread_form_of_ours_fails(tmp_path):
    ours = tmp_path / f"{SHIPPED_GATE}.lib"
    ours.write_text(forms.cell_library(IDENTITIES, SHIPPED_GATE))
    print(f"showing the form with the statetable as the discovered form in {ours.name}")
    with pytest.raises(forms.FormError, match="stops on the discovered form") as error:
        forms.shown(SHIPPED_GATE, ours, IDENTITIES)
    print(error.value)


@pytest.mark.parametrize("yosys", [True, False], ids=["yosys", "no-yosys"])
def test_comparison_of_forms_needs_yosys(tmp_path, monkeypatch, capsys, yosys):
    latch_form(tmp_path)
    discovered, shipped = gate("GATE | SCE")
    if not yosys:
        monkeypatch.setattr(forms.shutil, "which", lambda name: None)
    print(f"comparing the clock gate forms {'with' if yosys else 'without'} yosys on PATH")
    arguments = ({SHIPPED_GATE: discovered}, (IDENTITIES, "shipped", {SHIPPED_GATE: shipped}), pending(tmp_path), tmp_path)
    if yosys:
        discover._compare(*arguments)
        out = capsys.readouterr().out
        print(out)
        assert f"form: {SHIPPED_GATE}: the state group is latch" in out and "one of form" in out
    else:
        with pytest.raises(discover.DiscoveryError, match="yosys is not on PATH") as error:
            discover._compare(*arguments)
        print(error.value)


# step-5 arc types

LATER = [
    (arc("CLK", "CLK", "min_pulse_width"), "unbuilt:5:pulse-width"),
    (arc("RESET_B", "CLK", "recovery_rising"), "unbuilt:5:recovery-removal:scan_flop/RESET_B"),
    (arc("RESET_B", "CLK", "removal_rising"), "unbuilt:5:recovery-removal:scan_flop/RESET_B"),
    (arc("RESET_B", "SCE", "non_seq_setup_rising"), "unbuilt:5:non-sequential:scan_flop"),
]


@pytest.mark.parametrize("extra, key", LATER, ids=[entry["timing_type"] for entry, _ in LATER])
def test_later_arc_stands_under_its_step_five_row(extra, key):
    shipped = flop()
    shipped["arcs"].append(extra)
    label = f"{extra['pin']}/{extra['related_pin']} {extra['timing_type']}"
    print(f"comparing a shipped-only {label}, expecting row {key}")
    assert compare.later_row("scan_flop", extra) == key
    rows = compare.compare(flop(), shipped)
    assert differences(flop(), shipped) == {label: ("later", key)}

    # count it without the row and not with it
    lines, unlisted = compare.report("scan_flop", "shipped", rows, [])
    print("\n".join(lines))
    assert unlisted == 1
    lines, unlisted = compare.report("scan_flop", "shipped", rows, [(key, "not measured yet here")])
    print("\n".join(lines))
    assert unlisted == 0


# pending rows

SETUP = "D/CLK setup_rising"


@pytest.mark.parametrize("rows, expected", [
    ([("miss:discovery:scan_flop", "the library writes SCD/CLK setup_rising without a when")], False),
    ([("miss:discovery:scan_flop", "the library writes D/CLK setup_rising without a when")], True),
    ([("miss:discovery:other_flop", "the library writes D/CLK setup_rising without a when")], False),
    ([], False),
], ids=["other-pin", "named", "other-cell", "no-row"])
def test_listed_needs_the_whole_label(rows, expected):
    print(f"looking for {SETUP} in {rows or 'no rows'}")
    assert compare.listed("scan_flop", SETUP, rows) is expected


@pytest.mark.parametrize("reason, expected", [
    ("the library has Q/CLK rising_edge when SCE beside it", False),
    ("the library has Q/CLK rising_edge twice", True),
])
def test_listed_tells_an_arc_from_its_when_twin(reason, expected):
    print(f"looking for Q/CLK rising_edge in {reason!r}")
    assert compare.listed("scan_flop", "Q/CLK rising_edge", [("miss:discovery:scan_flop", reason)]) is expected
    assert compare.listed("scan_flop", "Q/CLK rising_edge when SCE", [("miss:discovery:scan_flop", reason)]) is not expected


@pytest.mark.parametrize("named, expected", [
    ((SENSE, HOLD), 0),
    ((SENSE,), 1),
    ((HOLD,), 1),
    ((), 2),
], ids=["both", "sense-only", "hold-only", "neither"])
def test_report_counts_the_unlisted_differences(named, expected):
    shipped = flop()
    find(shipped, "Q", "RESET_B", "clear")["timing_sense"] = "negative_unate"
    shipped["arcs"].remove(find(shipped, "D", "CLK", "hold_rising"))
    rows = compare.compare(flop(), shipped)
    reason = f"the planted library differs at {' and '.join(named)}" if named else "a row naming no arc"
    lines, unlisted = compare.report("scan_flop", "planted", rows, [("miss:discovery:scan_flop", reason)])
    print("\n".join(lines))
    assert unlisted == expected


# discovery against the planted Liberty

@pytest.fixture(scope="module")
def build(tmp_path_factory):
    return tmp_path_factory.mktemp("compare")


def discover_planted(build, pending_path):
    print(f"discovering {CELL} against {PLANTED.name}")
    return discover.run([CELL], jobs=2, netlist=NETLIST, build=build, liberty=PLANTED, pending_path=pending_path)


def test_planted_differences_stop_the_run(build, tmp_path, capsys):
    with pytest.raises(discover.DiscoveryError, match="^2 differences") as error:
        discover_planted(build, pending(tmp_path))
    out = capsys.readouterr().out
    print(out)
    print(error.value)
    assert f"{SENSE}: timing_sense positive_unate here and negative_unate in the shipped library" in out
    assert f"{HOLD} is only here" in out
    assert PLANTED.name in str(error.value)


def test_planted_differences_on_pending_pass(build, tmp_path, capsys):
    rows = pending(tmp_path, (f"miss:discovery:{CELL}", f"the planted library gives {SENSE} the wrong sense "
                                                        f"and leaves out {HOLD}"))
    entries = discover_planted(build, rows)
    out = capsys.readouterr().out
    print(out)
    assert CELL in entries
    assert "every difference" in out and "differs, NOT LISTED" not in out


def test_one_planted_difference_unlisted_counts_one(build, tmp_path, capsys):
    rows = pending(tmp_path, (f"miss:discovery:{CELL}", f"the planted library gives {SENSE} the wrong sense"))
    with pytest.raises(discover.DiscoveryError, match="^1 differences") as error:
        discover_planted(build, rows)
    print(capsys.readouterr().out)
    print(error.value)


# command errors

@pytest.fixture
def no_decks(monkeypatch):
    """Fail the test if any ngspice deck is run."""
    def refuse(*args, **kwargs):
        pytest.fail("an ngspice run started before the error")
    monkeypatch.setattr(confirm, "run", refuse)


def one_line(capsys):
    captured = capsys.readouterr()
    print(captured.out)
    print(f"stderr: {captured.err}")
    assert "Traceback" not in captured.err
    lines = captured.err.splitlines()
    assert len(lines) == 1 and lines[0].startswith("ifsense:")
    return lines[0]


def compare_with(liberty):
    return cli.main(["discover", "--netlist", str(NETLIST), CELL, "--compare", "--liberty", str(liberty)])


def test_missing_liberty_fails_in_one_line(tmp_path, capsys, no_decks):
    missing = tmp_path / "missing.lib"
    print(f"comparing with {missing}")
    assert compare_with(missing) == 1
    assert str(missing) in one_line(capsys)


def test_garbled_liberty_fails_in_one_line(tmp_path, capsys, no_decks):
    garbled = tmp_path / "garbled.lib"
    garbled.write_text("library (garbled) {\n  cell (dff_reset_in_data) {\n    pin (Q { direction : output;\n")
    print(f"comparing with {garbled}")
    assert compare_with(garbled) == 1
    assert str(garbled) in one_line(capsys)


def test_liberty_without_the_cell_fails_in_one_line(capsys, no_decks):
    other = CASES / "identities.lib"
    print(f"comparing with {other}, which holds no {CELL}")
    assert compare_with(other) == 1
    line = one_line(capsys)
    assert str(other) in line and CELL in line


def test_missing_netlist_fails_in_one_line(tmp_path, capsys, no_decks):
    missing = tmp_path / "missing.spice"
    print(f"discovering from {missing}")
    assert cli.main(["discover", "--netlist", str(missing), "x"]) == 1
    assert str(missing) in one_line(capsys)


def test_missing_kit_fails_in_one_line(tmp_path, monkeypatch, capsys, no_decks):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    print(f"discovering with PDK_ROOT={tmp_path}")
    assert cli.main(["discover", "sg13g2_dfrbpq_1"]) == 1
    assert "PDK_ROOT" in one_line(capsys)


def test_liberty_needs_compare(capsys, no_decks):
    print("giving --liberty without --compare")
    assert cli.main(["discover", "--netlist", str(NETLIST), CELL, "--liberty", str(PLANTED)]) == 1
    assert "--compare" in one_line(capsys)


def test_garbled_function_fails_before_any_deck(tmp_path, capsys, no_decks):
    garbled = tmp_path / "function.lib"
    garbled.write_text(PLANTED.read_text().replace('next_state : "D";', 'next_state : "D&&";'))
    print(f"comparing with {garbled}, whose next_state is D&&")
    assert compare_with(garbled) == 1
    assert str(garbled) in one_line(capsys)
