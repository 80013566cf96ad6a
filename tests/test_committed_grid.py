# Tests of the grids that a rebuild takes from a committed file, for arcs with and without a when of their own

import pytest

from ifsense.liberty import reader, tables
from ifsense.timing import characterise


def table(kind, first):
    return (f'        {kind} (scalar) {{\n          index_1 ("0.01, 0.1");\n          index_2 ("0.001, 0.1");\n'
            f'          values ("{first}, {first + 1}", "{first + 2}, {first + 4}");\n        }}\n')


def committed(tmp_path, release=True):
    """A one-cell file with a clear arc of Q from RESET_B and, if asked, the release arc when GATE&D."""
    groups = ('      timing () {\n        related_pin : "RESET_B";\n        timing_type : clear;\n'
              '        timing_sense : positive_unate;\n' + table("cell_fall", 1) + "      }\n")
    if release:
        groups += ('      timing () {\n        related_pin : "RESET_B";\n        timing_type : preset;\n'
                   '        timing_sense : positive_unate;\n        when : "GATE&D";\n'
                   '        sdf_cond : "GATE == 1\'b1 && D == 1\'b1";\n' + table("cell_rise", 11) + "      }\n")
    path = tmp_path / "committed.lib"
    path.write_text('library (committed) {\n  time_unit : "1ns";\n  cell (latch_test) {\n    pin (Q) {\n'
                    '      direction : output;\n' + groups + "    }\n  }\n}\n")
    return path


CLEAR = {"pin": "Q", "related_pin": "RESET_B", "timing_type": "clear", "when": None}
RELEASE = {"pin": "Q", "related_pin": "RESET_B", "timing_type": "preset", "when": "GATE & D"}


def test_each_arc_finds_the_group_of_its_when(tmp_path):
    path = committed(tmp_path)
    assert tables.table(path, CLEAR, "cell_fall")[2] == [[1, 2], [3, 5]]
    assert tables.table(path, RELEASE, "cell_rise")[2] == [[11, 12], [13, 15]]
    assert not tables.absent(path, RELEASE, "rise") and tables.absent(path, RELEASE, "fall")


def test_a_new_arc_starts_from_the_header_grid_only_where_new_arcs_are_allowed(tmp_path, capsys):
    path = committed(tmp_path, release=False)
    assert tables.absent(path, RELEASE, "rise")
    with pytest.raises(reader.LibertyError, match="0 delay groups when GATE & D of Q from RESET_B"):
        characterise._committed_grid(path, RELEASE, "rise", new_arcs=False)
    assert characterise._committed_grid(path, RELEASE, "rise", new_arcs=True) is None
    assert "starts from the header's grid and is refined" in capsys.readouterr().out
    assert characterise._committed_grid(path, CLEAR, "fall", new_arcs=True) == ((0.01, 0.1), (0.001, 0.1))


def test_two_groups_of_one_when_fail_even_where_new_arcs_are_allowed(tmp_path):
    path = committed(tmp_path)
    text = path.read_text()
    start = text.index("      timing () {")
    path.write_text(text[:start] + text[start:text.index("    }\n  }\n}")] * 2 + "    }\n  }\n}\n")
    with pytest.raises(reader.LibertyError, match="2 unconditional delay groups"):
        characterise._committed_grid(path, CLEAR, "fall", new_arcs=True)


def test_a_garbled_committed_file_fails_where_new_arcs_are_allowed(tmp_path):
    path = committed(tmp_path)
    path.write_text(path.read_text()[:200])
    with pytest.raises(reader.LibertyError):
        characterise._committed_grid(path, RELEASE, "rise", new_arcs=True)
