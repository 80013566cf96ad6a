# Tests of the Liberty writer

import shutil
import subprocess

import pytest

from ifsense.liberty import header as headers
from ifsense.liberty import reader, tables, writer
from tests.test_timing import header_file

INDEX_1 = [0.01, 0.1]
INDEX_2 = [0.001, 0.1]

ARCS = {
    "cell": "ff_test",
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
    ],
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


def write(tmp_path, entry=None, criterion="pushout"):
    header = headers.read(header_file(tmp_path))
    text = writer.cell_library(criterion, "tt", header, ARCS, entry or tables_entry(), 12.5, "written by a test")
    path = tmp_path / "ff_test.lib"
    path.write_text(text)
    return path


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


def test_the_file_has_its_own_library_name_and_no_constraint_group_yet(tmp_path):
    path = write(tmp_path, criterion="pass-fail")
    assert reader.library_name(path) == "ifsense_pass_fail_tt_ff_test"
    assert "setup_rising" not in path.read_text()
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


def test_opensta_reads_the_written_file_without_a_warning(tmp_path):
    assert shutil.which("sta"), "OpenSTA (sta) is not on PATH"
    path = write(tmp_path)
    done = subprocess.run(["sta", "-no_init", "-exit"], input=f"read_liberty {path}\n", capture_output=True, text=True)
    assert done.returncode == 0
    assert "Warning" not in done.stdout + done.stderr and "Error" not in done.stdout + done.stderr
