# Tests of the Liberty writer

import copy
import json
import math
import shutil
import subprocess

import pytest

from ifsense.liberty import header as headers
from ifsense.liberty import reader, tables, writer
from tests.test_timing import HEADER_TEXT

INDEX_1 = [0.01, 0.1]
INDEX_2 = [0.001, 0.1]
CONSTRAINT_INDEX = [0.02, 0.5, 1.25, 2.5]
REFINED_INDEX = [0.02, 0.26, 0.5, 1.25, 2.5]

CONSTRAINT_TEMPLATE = """  lu_table_template (CONSTRAINT_4x4) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.02, 0.5, 1.25, 2.5");
    index_2 ("0.02, 0.5, 1.25, 2.5");
  }
"""

ARCS = {
    "cell": "ff_test",
    "kind": "flip-flop",
    "clock_gating_integrated_cell": None,
    "group": {"kind": "ff", "variables": ["IQ", "IQN"], "functions": {"next_state": "D", "clocked_on": "CLK"}},
    "pins": {
        "CLK": {"direction": "input", "function": None, "clock": True, "clock_gate": None},
        "D": {"direction": "input", "function": None, "clock": False, "clock_gate": None},
        "Q": {"direction": "output", "function": "IQ", "clock": False, "clock_gate": None},
    },
    "arcs": [
        {"pin": "Q", "related_pin": "CLK", "timing_type": "rising_edge", "timing_sense": "non_unate", "when": None},
        {"pin": "D", "related_pin": "CLK", "timing_type": "setup_rising", "timing_sense": None, "when": None},
        {"pin": "D", "related_pin": "CLK", "timing_type": "hold_rising", "timing_sense": None, "when": None},
    ],
}

# first value (ps) of each table, unequal across criteria, edges and timing types
FIRST = {
    ("setup_rising", "rise"): {"passfail": 91.75, "pushout": 123.5},
    ("setup_rising", "fall"): {"passfail": 95.25, "pushout": 117.25},
    ("hold_rising", "rise"): {"passfail": -71.75, "pushout": -45.75},
    ("hold_rising", "fall"): {"passfail": -57.5, "pushout": -20.25},
}


def rows(base):
    """A 2 by 2 table in seconds whose four corners all differ."""
    return [[base, base + 10e-12], [base + 30e-12, base + 70e-12]]


def table(direction, delays, transition):
    per_state = [{"delay": rows(value), "transition": rows(transition)} for value in delays]
    slowest = {"delay": rows(max(delays)), "transition": rows(transition)}
    return {"arc_number": 0, "direction": direction, "index_1": INDEX_1, "index_2": INDEX_2,
            "states": [f"D={number}" for number in range(len(delays))], "per_state": per_state, "slowest": slowest,
            "added": {"1": [], "2": []}, "checked": [], "refined": True}


def tables_entry(fall_delays=(200e-12,)):
    return {
        "arcs": [table("rise", [150e-12], 40e-12), table("fall", list(fall_delays), 30e-12)],
        "capacitance": {"CLK": {"rise": 2.5e-15, "fall": 2.1e-15}, "D": {"rise": 1.5e-15, "fall": 1.7e-15}},
        "commit": "abc", "date": "today", "ngspice": "ngspice-45", "models": "hash",
    }


def constraint_rows(first_ps, index_1=CONSTRAINT_INDEX, index_2=CONSTRAINT_INDEX):
    """A table in seconds whose values all differ, starting at first_ps picoseconds."""
    return [[(first_ps + 10.5 * i - 4.25 * j) * 1e-12 for j in range(len(index_2))] for i in range(len(index_1))]


def constraint_entry(timing_type, edge, pin="D", when=None, index_1=CONSTRAINT_INDEX, index_2=CONSTRAINT_INDEX):
    first = FIRST[(timing_type, edge)]
    return {"cell": "ff_test", "pin": pin, "related_pin": "CLK", "timing_type": timing_type, "when": when,
            "edge": edge, "table": f"{edge}_constraint", "index_1": index_1, "index_2": index_2,
            **{figure: constraint_rows(value, index_1, index_2) for figure, value in first.items()},
            "added": {"1": [], "2": []}, "checks": [], "states": [], "cost": {}}


def constraint_record(entries=None):
    if entries is None:
        entries = [constraint_entry(timing_type, edge) for timing_type, edge in FIRST]
    return {"cell": "ff_test", "corner": "tt", "pushout": 0.1, "units": {"time": "s"}, "grid": "refined",
            "commit": "abc", "date": "today", "ngspice": "ngspice-45", "models": "hash", "tables": entries}


def header_file(tmp_path, unit="1ns"):
    """The unit-test header with a 4 by 4 constraint template beside its delay template."""
    text = HEADER_TEXT % unit
    path = tmp_path / "header.lib"
    path.write_text(text[:text.rindex("}")] + CONSTRAINT_TEMPLATE + "}\n")
    return path


def write(tmp_path, entry=None, criterion="pushout", record=None, arcs=ARCS, unit="1ns"):
    header = headers.read(header_file(tmp_path, unit))
    record = constraint_record() if record is None else record
    text = writer.cell_library(criterion, "tt", header, arcs, entry or tables_entry(), 12.5, "written by a test", record)
    path = tmp_path / "ff_test.lib"
    path.write_text(text)
    return path


def expected(timing_type, edge, figure, scale=1e-9):
    return [[value / scale for value in row] for row in constraint_entry(timing_type, edge)[figure]]


def test_tables_are_written_in_the_declared_nanosecond(tmp_path):
    path = write(tmp_path)
    arc = {"pin": "Q", "related_pin": "CLK"}
    index_1, index_2, values = tables.table(path, arc, "cell_fall")
    assert list(index_1) == INDEX_1 and list(index_2) == INDEX_2
    assert values == [[0.2, 0.21], [0.23, 0.27]]
    assert tables.table(path, arc, "rise_transition")[2] == [[0.04, 0.05], [0.07, 0.11]]


def test_capacitance_is_written_in_the_declared_picofarad(tmp_path):
    text = write(tmp_path).read_text()
    assert "rise_capacitance : 0.0025;" in text and "fall_capacitance : 0.0021;" in text
    assert "capacitance : 0.0023;" in text


def test_the_file_has_its_own_library_name(tmp_path):
    path = write(tmp_path, criterion="pass-fail")
    assert reader.library_name(path) == "ifsense_pass_fail_tt_ff_test"
    assert path.read_text().startswith("/* written by a test */")


def test_a_slower_side_state_past_the_bound_gets_a_when_arc(tmp_path):
    text = write(tmp_path, tables_entry(fall_delays=(200e-12, 220e-12))).read_text()
    assert text.count('when : "') == 2
    assert 'when : "D"' in text and 'when : "!D"' in text


def test_an_input_without_capacitance_fails(tmp_path):
    entry = tables_entry()
    del entry["capacitance"]["D"]
    with pytest.raises(writer.WriterError, match="D"):
        write(tmp_path, entry)


# setup and hold

def test_setup_and_hold_are_written_in_the_declared_nanosecond(tmp_path):
    path = write(tmp_path, criterion="pass-fail")
    index_1, index_2, values = tables.constraint_table(path, "D", "CLK", "setup_rising", "rise_constraint")
    print(f"setup of D rise at the first point: 91.75 ps written as {values[0][0]} ns")
    assert list(index_1) == CONSTRAINT_INDEX and list(index_2) == CONSTRAINT_INDEX
    assert values[0][0] == pytest.approx(0.09175, abs=1e-9)
    assert '"0.09175, ' in path.read_text()
    assert values == [pytest.approx(row, abs=1e-9) for row in expected("setup_rising", "rise", "passfail")]


def test_a_declared_picosecond_unit_is_honoured_by_the_constraint_tables(tmp_path):
    path = write(tmp_path, criterion="pass-fail", unit="1ps")
    values = tables.constraint_table(path, "D", "CLK", "setup_rising", "rise_constraint")[2]
    print(f"setup of D rise at the first point under 1ps: {values[0][0]}")
    assert values == [pytest.approx(row, abs=1e-6) for row in expected("setup_rising", "rise", "passfail", 1e-12)]


@pytest.mark.parametrize("criterion", writer.CRITERIA)
def test_each_criterion_takes_its_own_figure_on_each_edge(tmp_path, criterion):
    figure = {"pass-fail": "passfail", "pushout": "pushout"}[criterion]
    path = write(tmp_path, criterion=criterion)
    for timing_type, edge in FIRST:
        values = tables.constraint_table(path, "D", "CLK", timing_type, f"{edge}_constraint")[2]
        print(f"{criterion} {timing_type} {edge}: first value {values[0][0]} ns")
        assert values == [pytest.approx(row, abs=1e-9) for row in expected(timing_type, edge, figure)]


def test_rise_and_fall_constraint_keep_their_edges_in_any_record_order(tmp_path):
    entries = [constraint_entry(timing_type, edge) for timing_type, edge in reversed(list(FIRST))]
    path = write(tmp_path, record=constraint_record(entries))
    for timing_type in ("setup_rising", "hold_rising"):
        rise = tables.constraint_table(path, "D", "CLK", timing_type, "rise_constraint")[2]
        fall = tables.constraint_table(path, "D", "CLK", timing_type, "fall_constraint")[2]
        print(f"{timing_type}: rise starts at {rise[0][0]} ns, fall at {fall[0][0]} ns")
        assert rise == [pytest.approx(row, abs=1e-9) for row in expected(timing_type, "rise", "pushout")]
        assert fall == [pytest.approx(row, abs=1e-9) for row in expected(timing_type, "fall", "pushout")]


def test_a_refined_grid_gets_its_own_constraint_template(tmp_path):
    entries = [constraint_entry(timing_type, edge) for timing_type, edge in FIRST]
    entries[0] = constraint_entry("setup_rising", "rise", index_1=REFINED_INDEX)
    path = write(tmp_path, record=constraint_record(entries))
    index_1, index_2, values = tables.constraint_table(path, "D", "CLK", "setup_rising", "rise_constraint")
    assert list(index_1) == REFINED_INDEX and list(index_2) == CONSTRAINT_INDEX
    assert values == [pytest.approx([value / 1e-9 for value in row], abs=1e-9) for row in entries[0]["pushout"]]

    templates = headers.read(path).templates
    own = [name for name in templates if name.startswith("ifsense_constraint_5x4")]
    print(f"templates written: {', '.join(templates)}")
    assert len(own) == 1
    assert templates[own[0]] == {"variable_1": "constrained_pin_transition", "variable_2": "related_pin_transition",
                                 "index_1": tuple(REFINED_INDEX), "index_2": tuple(CONSTRAINT_INDEX)}
    assert f"rise_constraint ({own[0]})" in path.read_text()
    assert path.read_text().count("_constraint (CONSTRAINT_4x4)") == 3


def test_a_constraint_grid_equal_to_the_delay_grid_gets_a_constraint_template(tmp_path):
    entries = [constraint_entry(timing_type, edge, index_1=INDEX_1, index_2=INDEX_2) for timing_type, edge in FIRST]
    path = write(tmp_path, record=constraint_record(entries))
    text = path.read_text()
    assert "rise_constraint (TIMING_DELAY_7x7ds1)" not in text
    templates = headers.read(path).templates
    own = [name for name in templates if name.startswith("ifsense_constraint_2x2")]
    print(f"templates written: {', '.join(templates)}")
    assert len(own) == 1 and templates[own[0]]["variable_1"] == "constrained_pin_transition"
    assert text.count(f"_constraint ({own[0]})") == 4


def scan_arcs():
    """ARCS with a scan enable, whose setup and hold of D hold when SE is low."""
    arcs = copy.deepcopy(ARCS)
    arcs["pins"]["SE"] = {"direction": "input", "function": None, "clock": False, "clock_gate": None}
    for arc in arcs["arcs"]:
        if arc["pin"] == "D":
            arc["when"] = "!SE"
    return arcs


def test_the_when_of_the_record_is_written(tmp_path):
    entry = tables_entry()
    entry["capacitance"]["SE"] = {"rise": 1.5e-15, "fall": 1.5e-15}
    record = constraint_record([constraint_entry(timing_type, edge, when="!SE") for timing_type, edge in FIRST])
    path = write(tmp_path, entry, record=record, arcs=scan_arcs())
    assert path.read_text().count('when : "!SE";') == 2
    values = tables.constraint_table(path, "D", "CLK", "hold_rising", "fall_constraint", "!SE")[2]
    assert values == [pytest.approx(row, abs=1e-9) for row in expected("hold_rising", "fall", "pushout")]
    with pytest.raises(reader.LibertyError, match="0 timing groups"):
        tables.constraint_table(path, "D", "CLK", "hold_rising", "fall_constraint")


def test_the_groups_follow_the_discovery_order(tmp_path):
    first = write(tmp_path).read_text()
    shuffled = [constraint_entry(timing_type, edge) for timing_type, edge in reversed(list(FIRST))]
    assert write(tmp_path, record=constraint_record(shuffled)).read_text() == first
    assert first.index("timing_type : setup_rising") < first.index("timing_type : hold_rising")

    arcs = copy.deepcopy(ARCS)
    arcs["arcs"][1], arcs["arcs"][2] = arcs["arcs"][2], arcs["arcs"][1]
    swapped = write(tmp_path, arcs=arcs).read_text()
    assert swapped.index("timing_type : hold_rising") < swapped.index("timing_type : setup_rising")


def test_a_latch_listed_as_unbuilt_writes_no_setup_or_hold_group(tmp_path):
    arcs = {**ARCS, "kind": "latch"}
    header = headers.read(header_file(tmp_path))
    text = writer.cell_library("pushout", "tt", header, arcs, tables_entry(), 12.5, "written by a test",
                               unbuilt=["unbuilt:3:constraints:ff_test"])
    assert "setup_rising" not in text and "hold_rising" not in text and "_constraint" not in text


def test_a_latch_without_a_constraint_record_fails(tmp_path):
    header = headers.read(header_file(tmp_path))
    with pytest.raises(writer.WriterError, match="ff_test: no constraint record"):
        writer.cell_library("pushout", "tt", header, {**ARCS, "kind": "latch"}, tables_entry(), 12.5, "written by a test")


def test_a_latch_writes_its_setup_and_hold_on_the_falling_gate(tmp_path):
    falling = {"setup_rising": "setup_falling", "hold_rising": "hold_falling"}
    arcs = {**ARCS, "kind": "latch", "arcs": [{**arc, "timing_type": falling.get(arc["timing_type"], arc["timing_type"])}
                                              for arc in ARCS["arcs"]]}
    entries = [{**constraint_entry(timing_type, edge), "timing_type": falling[timing_type]} for timing_type, edge in FIRST]
    text = write(tmp_path, record=constraint_record(entries), arcs=arcs).read_text()
    assert "setup_rising" not in text and "hold_rising" not in text
    assert text.count("timing_type : setup_falling;") == 1 and text.count("timing_type : hold_falling;") == 1
    assert text.count("rise_constraint (") == 2 and text.count("fall_constraint (") == 2


# setup and hold failures

def test_a_flip_flop_without_a_constraint_record_fails(tmp_path):
    header = headers.read(header_file(tmp_path))
    with pytest.raises(writer.WriterError, match="ff_test: no constraint record"):
        writer.cell_library("pushout", "tt", header, ARCS, tables_entry(), 12.5, "written by a test")


def test_a_constraint_record_for_a_combinational_cell_fails(tmp_path):
    with pytest.raises(writer.WriterError, match="ff_test: a constraint record is given for a combinational"):
        write(tmp_path, arcs={**ARCS, "kind": "combinational"})


def test_a_discovery_record_without_a_kind_fails(tmp_path):
    arcs = {key: value for key, value in ARCS.items() if key != "kind"}
    with pytest.raises(writer.WriterError, match="ff_test: the discovery record names no kind"):
        write(tmp_path, arcs=arcs)


@pytest.mark.parametrize("gone", list(FIRST))
def test_a_missing_table_fails(tmp_path, gone):
    timing_type, edge = gone
    entries = [constraint_entry(*key) for key in FIRST if key != gone]
    print(f"writing without the {edge}_constraint of {timing_type}")
    with pytest.raises(writer.WriterError, match=f"ff_test: .*no {edge}_constraint of D {timing_type} from CLK"):
        write(tmp_path, record=constraint_record(entries))


@pytest.mark.parametrize("figure", ["passfail", "pushout"])
@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf, None, "0.1", True])
def test_a_value_that_is_not_a_finite_number_fails_under_either_criterion(tmp_path, figure, value):
    entries = [constraint_entry(*key) for key in FIRST]
    entries[3][figure][1][2] = value
    for criterion in writer.CRITERIA:
        with pytest.raises(writer.WriterError, match=f"ff_test: D hold_rising fall_constraint: the {figure} value"):
            write(tmp_path, criterion=criterion, record=constraint_record(entries))


def test_a_record_with_a_nan_is_read_from_json_and_refused(tmp_path):
    entries = [constraint_entry(*key) for key in FIRST]
    entries[0]["pushout"][0][0] = math.nan
    record = json.loads(json.dumps(constraint_record(entries)))
    with pytest.raises(writer.WriterError, match="not a finite number"):
        write(tmp_path, record=record)


@pytest.mark.parametrize("change", ["row", "column", "index"])
def test_rows_that_do_not_fit_the_grid_fail(tmp_path, change):
    entries = [constraint_entry(*key) for key in FIRST]
    if change == "row":
        entries[1]["passfail"].pop()
    elif change == "column":
        entries[1]["passfail"][2].append(1e-12)
    else:
        entries[1]["index_2"] = [0.02, 1.25, 0.5, 2.5]
    with pytest.raises(writer.WriterError, match="ff_test: D setup_rising fall_constraint"):
        write(tmp_path, criterion="pass-fail", record=constraint_record(entries))


def test_a_table_given_twice_fails(tmp_path):
    entries = [constraint_entry(*key) for key in FIRST] + [constraint_entry("setup_rising", "rise")]
    with pytest.raises(writer.WriterError, match="D setup_rising rise_constraint is given twice"):
        write(tmp_path, record=constraint_record(entries))


def test_a_table_of_no_discovered_arc_fails(tmp_path):
    stray = constraint_entry("setup_rising", "rise", pin="CLK")
    with pytest.raises(writer.WriterError, match="CLK setup_rising from CLK when None is no discovered arc"):
        write(tmp_path, record=constraint_record([constraint_entry(*key) for key in FIRST] + [stray]))


def test_a_table_whose_edge_and_name_disagree_fails(tmp_path):
    entries = [constraint_entry(*key) for key in FIRST]
    entries[0]["edge"] = "fall"
    with pytest.raises(writer.WriterError, match="names edge 'fall' with table 'rise_constraint'"):
        write(tmp_path, record=constraint_record(entries))


@pytest.mark.parametrize("key, value", [("units", {"time": "ps"}), ("pushout", 0.05), ("corner", "ss"),
                                        ("cell", "sg13g2_dfrbp_2"), ("grid", None), ("tables", None)])
def test_a_record_of_another_unit_p_corner_or_cell_fails(tmp_path, key, value):
    record = constraint_record()
    record[key] = value
    with pytest.raises(writer.WriterError, match=f"ff_test: constraint record: .*{key}"):
        write(tmp_path, record=record)


def test_a_table_without_a_field_fails(tmp_path):
    entries = [constraint_entry(*key) for key in FIRST]
    del entries[2]["pushout"]
    with pytest.raises(writer.WriterError, match="a table of D hold_rising lacks pushout"):
        write(tmp_path, criterion="pass-fail", record=constraint_record(entries))


# runs over a build folder

CORNERS = ("tt", "ss", "ff")


def build_folder(tmp_path, cell, kind, record=True, fall_delays=None):
    """A build folder holding one cell's discovery record, delay tables at every corner and, if asked,
    constraint records at the corners that record names (True: every corner). fall_delays gives the
    delays of the fall table's side states at each corner."""
    build = tmp_path / "build"
    files = {build / "arcs" / f"{cell}.json": {**ARCS, "cell": cell, "kind": kind}}
    for corner in CORNERS:
        delays = (fall_delays or {}).get(corner, (200e-12,))
        files[build / "tables" / corner / f"{cell}.json"] = tables_entry(delays)
        if record is True or record and corner in record:
            files[build / "constraints" / corner / f"{cell}.json"] = {**constraint_record(), "cell": cell,
                                                                      "corner": corner}
    for path, content in files.items():
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(content))
    return build


def test_run_writes_the_setup_and_hold_of_a_flip_flop_under_each_criterion(tmp_path):
    build = build_folder(tmp_path, "sg13g2_dfrbpq_1", "flip-flop")
    written = writer.run(["sg13g2_dfrbpq_1"], "tt", build=build)
    assert [path.parent.parent.name for path in written] == list(writer.CRITERIA)
    for path, criterion in zip(written, writer.CRITERIA):
        text = path.read_text()
        head = text[:text.index("*/")]
        print(f"{path.name} ({criterion}): {head}")
        assert f"Criterion {criterion}, pushout p = 10%." in head
        assert f"Setup and hold are the {criterion} boundaries" in head and "not written" not in head
        values = tables.constraint_table(path, "D", "CLK", "setup_rising", "rise_constraint")[2]
        figure = {"pass-fail": "passfail", "pushout": "pushout"}[criterion]
        assert values == [pytest.approx(row, abs=1e-9) for row in expected("setup_rising", "rise", figure)]


@pytest.mark.parametrize("row", ["other:row", "unbuilt:3:constraints:sg13g2_dfrbpq_1_2/tt"])
def test_run_fails_for_a_flip_flop_without_its_constraint_record_or_pending_row(tmp_path, row):
    build = build_folder(tmp_path, "sg13g2_dfrbpq_1", "flip-flop", record=False)
    pending = tmp_path / "pending"
    pending.write_text(f"{row}  setup and hold are not measured yet\n")
    with pytest.raises(writer.WriterError, match="constraints/tt/sg13g2_dfrbpq_1.json: missing"):
        writer.run(["sg13g2_dfrbpq_1"], "tt", build=build, pending=pending)
    assert not (build / "lib").exists()


@pytest.mark.parametrize("row", ["unbuilt:3:constraints:sg13g2_dfrbpq_1", "unbuilt:3:constraints:sg13g2_dfrbpq_1/tt"])
def test_run_writes_a_flip_flop_that_pending_lists_without_setup_and_hold(tmp_path, row):
    build = build_folder(tmp_path, "sg13g2_dfrbpq_1", "flip-flop", record=False)
    pending = tmp_path / "pending"
    pending.write_text(f"{row}  setup and hold are not measured yet\n")
    for path in writer.run(["sg13g2_dfrbpq_1"], "tt", build=build, pending=pending):
        text = path.read_text()
        assert "setup_rising" not in text and "hold_rising" not in text
        assert "has no setup or hold tables" in text


# all corners or none (review case W2): records at tt alone, and a row of the corners that lack one
@pytest.mark.parametrize("corner", CORNERS)
def test_setup_and_hold_missing_at_one_corner_are_written_at_none(tmp_path, capsys, corner):
    build = build_folder(tmp_path, "sg13g2_dfrbpq_1", "flip-flop", record=("tt",))
    pending = tmp_path / "pending"
    pending.write_text("unbuilt:3:constraints:sg13g2_dfrbpq_1/ss  not measured yet\n"
                       "unbuilt:3:constraints:sg13g2_dfrbpq_1/ff  not measured yet\n")
    for path in writer.run(["sg13g2_dfrbpq_1"], corner, build=build, pending=pending):
        text = path.read_text()
        assert "setup_rising" not in text and "hold_rising" not in text and "_constraint" not in text
    printed = capsys.readouterr().out
    print(printed)
    if corner == "tt":
        assert "written without the setup and hold of" in printed and "every corner or at none" in printed


# one arc set a cell (review cases W2 and W3)

SPLIT = (200e-12, 300e-12)
TOGETHER = (200e-12, 201e-12)


@pytest.mark.parametrize("order", [("tt", "ss"), ("ss", "tt")])
def test_a_split_that_one_corner_needs_is_decided_for_every_corner_in_either_order(order):
    needs, lacks = order
    entries = {corner: tables_entry(SPLIT if corner == needs else TOGETHER) for corner in order}
    assert len(writer.split_states(entries[lacks]["arcs"][1]["per_state"])) == 1
    splits = writer.decide(entries)
    assert splits[(0, "fall")] == [["D=0"], ["D=1"]]
    assert splits[(0, "rise")] == [["D=0"]]


def test_the_decided_split_is_the_coarsest_that_every_corner_allows():
    # tt sets D=0 apart from D=1 and D=2, ss sets D=2 apart from D=0 and D=1
    entries = {"tt": tables_entry((300e-12, 200e-12, 201e-12)), "ss": tables_entry((200e-12, 201e-12, 300e-12))}
    assert writer.decide(entries)[(0, "fall")] == [["D=0"], ["D=1"], ["D=2"]]
    entries["ss"] = tables_entry((300e-12, 200e-12, 201e-12))
    assert writer.decide(entries)[(0, "fall")] == [["D=0"], ["D=1", "D=2"]]


def test_run_writes_the_split_of_one_corner_at_every_corner(tmp_path):
    build = build_folder(tmp_path, "sg13g2_dfrbpq_1", "flip-flop", fall_delays={"ss": SPLIT, "tt": TOGETHER,
                                                                                 "ff": TOGETHER})
    groups = {}
    for corner in CORNERS:
        for path in writer.run(["sg13g2_dfrbpq_1"], corner, build=build):
            groups[(corner, path.parent.parent.name)] = reader.identity(path, "sg13g2_dfrbpq_1")["arcs"]
    assert len({json.dumps(arcs) for arcs in groups.values()}) == 1
    whens = [arc["when"] for arc in groups[("tt", "pushout")] if arc["timing_type"] == "rising_edge"]
    assert whens == [None, "!D", "D"]

    # at tt the group of D=1 holds the tables of D=1 alone: 201 ps at the first grid point
    path = build / "lib" / "pushout" / "tt" / "sg13g2_dfrbpq_1.lib"
    timing = [timing for timing, fields in tables._timings(path, "Q")[1] if fields["when"] == "D"]
    values = tables._grid(reader.read(path), timing[0], "cell_fall", path, "test")[2]
    assert values[0][0] == pytest.approx(0.201, abs=1e-9)


def test_run_without_the_tables_of_a_corner_fails_and_names_the_committed_way(tmp_path):
    build = build_folder(tmp_path, "sg13g2_dfrbpq_1", "flip-flop")
    (build / "tables" / "ff" / "sg13g2_dfrbpq_1.json").unlink()
    with pytest.raises(writer.WriterError, match="ff/sg13g2_dfrbpq_1.json: missing. The when split .* --committed"):
        writer.run(["sg13g2_dfrbpq_1"], "tt", build=build)
    assert not (build / "lib").exists()


def test_a_delay_arc_missing_at_one_corner_is_written_at_none(tmp_path):
    build = build_folder(tmp_path, "sg13g2_dfrbpq_1", "flip-flop")
    path = build / "tables" / "ss" / "sg13g2_dfrbpq_1.json"
    entry = json.loads(path.read_text())
    entry["arcs"] = entry["arcs"][:1]
    path.write_text(json.dumps(entry))
    for corner in CORNERS:
        with pytest.raises(writer.WriterError, match="arc 0 fall: measured at ff, tt and not at ss"):
            writer.run(["sg13g2_dfrbpq_1"], corner, build=build)
    assert not (build / "lib").exists()


def test_unequal_side_states_across_corners_fail():
    entries = {"tt": tables_entry(SPLIT), "ss": tables_entry(SPLIT)}
    entries["ss"]["arcs"][1]["states"] = ["D=1", "D=0"]
    with pytest.raises(writer.WriterError, match="side states at ss"):
        writer.decide(entries)


def committed_folder(tmp_path, fall_delays):
    """liberty/pushout of a full run over the corners, written into tmp_path/liberty."""
    build = build_folder(tmp_path / "full", "sg13g2_dfrbpq_1", "flip-flop", fall_delays=fall_delays)
    for corner in CORNERS:
        writer.run(["sg13g2_dfrbpq_1"], corner, build=build)
    shutil.copytree(build / "lib", tmp_path / "liberty")
    return tmp_path / "liberty" / "pushout"


def test_a_rebuild_of_one_corner_writes_the_committed_split_its_corner_would_not_make(tmp_path):
    committed = committed_folder(tmp_path, {"ss": SPLIT, "tt": TOGETHER, "ff": TOGETHER})
    build = build_folder(tmp_path, "sg13g2_dfrbpq_1", "flip-flop", fall_delays={"tt": TOGETHER})
    (build / "tables" / "ss" / "sg13g2_dfrbpq_1.json").unlink()
    for path in writer.run(["sg13g2_dfrbpq_1"], "tt", build=build, committed=committed):
        mine = reader.identity(path, "sg13g2_dfrbpq_1")["arcs"]
        theirs = reader.identity(committed.parent / path.parent.parent.name / "tt" / path.name, "sg13g2_dfrbpq_1")
        assert mine == theirs["arcs"]
        assert [arc["when"] for arc in mine if arc["timing_type"] == "rising_edge"] == [None, "!D", "D"]


def test_a_rebuild_of_one_corner_writes_no_split_that_the_committed_file_lacks(tmp_path):
    committed = committed_folder(tmp_path, {"ss": TOGETHER, "tt": TOGETHER, "ff": TOGETHER})
    build = build_folder(tmp_path, "sg13g2_dfrbpq_1", "flip-flop", fall_delays={"tt": SPLIT})
    path = writer.run(["sg13g2_dfrbpq_1"], "tt", build=build, committed=committed)[0]
    assert [arc["when"] for arc in reader.identity(path, "sg13g2_dfrbpq_1")["arcs"]] == [None, None, None]


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace('when : "D";', 'when : "CLK";'), "when 'CLK' cannot be judged on the side states"),
    (lambda text: text.replace('when : "D";', 'when : "D|!D";'), "not the condition of any group"),
    (lambda text: text.replace('when : "D";', 'when : "!D";'), "do not cover each side state once"),
    (lambda text: text.replace('when : "D";', 'when : "D &";'), "'D &' cannot be judged .* no operand"),
    (lambda text: text[:len(text) // 2], "cannot be read"),
])
def test_a_garbled_committed_split_fails(tmp_path, change, message):
    committed = committed_folder(tmp_path, {"ss": SPLIT, "tt": SPLIT, "ff": SPLIT})
    path = committed / "tt" / "sg13g2_dfrbpq_1.lib"
    path.write_text(change(path.read_text()))
    build = build_folder(tmp_path, "sg13g2_dfrbpq_1", "flip-flop")
    with pytest.raises(writer.WriterError, match=message) as failed:
        writer.run(["sg13g2_dfrbpq_1"], "tt", build=build, committed=committed)
    print(failed.value)


def test_a_missing_committed_file_fails(tmp_path):
    build = build_folder(tmp_path, "sg13g2_dfrbpq_1", "flip-flop")
    with pytest.raises(writer.WriterError, match="the committed timing groups cannot be read"):
        writer.run(["sg13g2_dfrbpq_1"], "tt", build=build, committed=tmp_path / "nowhere")


def test_run_fails_for_a_record_that_is_not_json(tmp_path):
    build = build_folder(tmp_path, "sg13g2_dfrbpq_1", "flip-flop")
    (build / "constraints" / "tt" / "sg13g2_dfrbpq_1.json").write_text('{"cell": "sg13g2_dfrbpq_1", ')
    with pytest.raises(writer.WriterError, match="sg13g2_dfrbpq_1.json: not JSON"):
        writer.run(["sg13g2_dfrbpq_1"], "tt", build=build)


def test_run_writes_a_latch_without_a_record_and_says_so(tmp_path):
    build = build_folder(tmp_path, "sg13g2_dlhrq_1", "latch", record=False)
    for path in writer.run(["sg13g2_dlhrq_1"], "tt", build=build):
        text = path.read_text()
        print(f"{path.parent.parent.name}: {text[:text.index('*/')]}")
        assert "This cell has no setup or hold tables, so its setup and hold arcs are not written" in text
        assert "pushout p = 10%" in text
        assert "setup_rising" not in text and "_constraint" not in text


@pytest.mark.parametrize("grid", ["template", "refined"])
def test_opensta_reads_the_written_file_without_a_warning(tmp_path, grid):
    assert shutil.which("sta"), "OpenSTA (sta) is not on PATH"
    entries = [constraint_entry(*key) for key in FIRST]
    if grid == "refined":
        entries[0] = constraint_entry("setup_rising", "rise", index_1=REFINED_INDEX)
    path = write(tmp_path, record=constraint_record(entries))
    done = subprocess.run(["sta", "-no_init", "-exit"], input=f"read_liberty {path}\n", capture_output=True, text=True)
    assert done.returncode == 0
    assert "Warning" not in done.stdout + done.stderr and "Error" not in done.stdout + done.stderr
