# Tests of the corners check

import re
from pathlib import Path

import pytest

from ifsense.checks import corners

CASES = Path(__file__).resolve().parent / "cases"
TT = CASES / "corner_dff_tt.lib"
SS = CASES / "corner_dff_ss.lib"


def check(tmp_path, capsys, *pairs):
    code = corners.main(["--liberty", *pairs, "--verilog", str(CASES / "corner_dff.v"), "--top", "corner_dff",
                         "--build", str(tmp_path)])
    output = capsys.readouterr().out
    print(output)
    return code, output.splitlines()


def test_agreeing_corners_pass(tmp_path, capsys):
    code, lines = check(tmp_path, capsys, f"tt={TT}", f"ss={SS}")
    assert code == 0
    assert any(line.startswith("  tt: worst slack") for line in lines)
    assert any(line.startswith("  ss: worst slack") for line in lines)
    assert lines[-1] == "corners given: PASS"


def test_missing_timing_group_fails(tmp_path, capsys):
    code, lines = check(tmp_path, capsys, f"tt={TT}", f"ss={CASES / 'corner_dff_ss_no_hold.lib'}")
    assert code == 1
    assert "Warning 1111" in lines[-2] and "timing group hold not found" in lines[-2]
    assert lines[-1] == "corners given: FAIL"


def test_missing_file_fails(tmp_path, capsys):
    code, lines = check(tmp_path, capsys, f"tt={TT}", f"ss={tmp_path / 'corner_dff_ss.lib'}")
    assert code == 1
    assert lines[-2].startswith("Liberty missing")
    assert lines[-1] == "corners given: FAIL"


def test_garbled_liberty_fails(tmp_path, capsys):
    # Drop the closing parenthesis of one table
    garbled = tmp_path / "corner_dff_ss.lib"
    garbled.write_text(SS.read_text().replace('values ("0.12");', 'values ("0.12";'))
    code, lines = check(tmp_path, capsys, f"tt={TT}", f"ss={garbled}")
    assert code == 1
    assert "syntax error" in lines[-2]
    assert lines[-1] == "corners given: FAIL"


def test_missing_marker_fails():
    report = "\n".join(["Path Type: min", "Corner: tt", "0.01   slack (MET)",
                        "Path Type: max", "Corner: tt", "19.9   slack (MET)", "checked corner tt"])
    assert corners.read_reports(report, ["tt"]) == {"tt": {"min": 0.01, "max": 19.9}}
    with pytest.raises(corners.CheckError, match="no report of corner ss"):
        corners.read_reports(report, ["tt", "ss"])


def test_wrong_corner_name_fails(tmp_path, capsys):
    code, lines = check(tmp_path, capsys, f"tt={TT}", f"nokit={SS}")
    assert code == 1
    assert "unknown corner 'nokit'" in lines[-2]
    assert lines[-1] == "corners given: FAIL"


# Cells of each corner

def renamed(folder, source, cell, name):
    """A copy of a case library whose flip-flop is called otherwise."""
    path = folder / name
    path.write_text(source.read_text().replace("cell (corner_dff)", f"cell ({cell})"))
    return path


def no_cell(folder):
    path = folder / "no_cell.lib"
    path.write_text("library (ifsense_no_cell) {\n  nom_voltage : 1.08;\n  nom_temperature : 125;\n}\n")
    return path


def test_agreeing_cells_pass():
    assert corners.check_cells({"tt": [TT], "ss": [SS]}) == {"corner_dff"}


@pytest.mark.parametrize("first", ["tt", "ss"])
def test_corners_with_other_cells_fail(tmp_path, first):
    files = {"tt": [TT], "ss": [renamed(tmp_path, SS, "corner_dff_other", "other_ss.lib")]}
    files = {first: files[first], **files}
    second = next(corner for corner in files if corner != first)
    mine = {"tt": "corner_dff", "ss": "corner_dff_other"}
    message = (f"corners {first} and {second} hold other cells "
               f"(only at {first}: {mine[first]}; only at {second}: {mine[second]})")
    with pytest.raises(corners.CheckError, match=re.escape(message)) as failed:
        corners.check_cells(files)
    print(failed.value)


@pytest.mark.parametrize("extra_at", ["tt", "ss"])
def test_corner_with_an_extra_cell_fails(tmp_path, extra_at):
    spare = renamed(tmp_path, TT if extra_at == "tt" else SS, "corner_dff_spare", "spare.lib")
    files = {"tt": [TT], "ss": [SS]}
    files[extra_at] = files[extra_at] + [spare]
    only = {"tt": "none", "ss": "none"}
    only[extra_at] = "corner_dff_spare"
    message = f"corners tt and ss hold other cells (only at tt: {only['tt']}; only at ss: {only['ss']})"
    with pytest.raises(corners.CheckError, match=re.escape(message)) as failed:
        corners.check_cells(files)
    print(failed.value)


def test_last_of_three_corners_with_other_cells_fails(tmp_path):
    files = {"tt": [TT], "ss": [SS], "ff": [renamed(tmp_path, TT, "corner_dff_other", "other_ff.lib")]}
    with pytest.raises(corners.CheckError, match="corners tt and ff hold other cells") as failed:
        corners.check_cells(files)
    print(failed.value)


@pytest.mark.parametrize("empty", ["tt", "ss"])
def test_corner_without_a_cell_fails(tmp_path, empty):
    files = {"tt": [TT], "ss": [SS]}
    files[empty] = [no_cell(tmp_path)]
    with pytest.raises(corners.CheckError, match=f"the files of corner {empty} hold no cell") as failed:
        corners.check_cells(files)
    print(failed.value)


def test_cell_in_two_files_of_a_corner_fails(tmp_path):
    copy = renamed(tmp_path, SS, "corner_dff", "copy_ss.lib")
    with pytest.raises(corners.CheckError, match="cell corner_dff is in both") as failed:
        corners.check_cells({"tt": [TT], "ss": [SS, copy]})
    print(failed.value)


def test_command_line_with_other_cells_fails(tmp_path, capsys):
    other = renamed(tmp_path, SS, "corner_dff_other", "other_ss.lib")
    code, lines = check(tmp_path, capsys, f"tt={TT}", f"ss={other}")
    assert code == 1
    assert lines[-2] == ("corners tt and ss hold other cells "
                         "(only at tt: corner_dff; only at ss: corner_dff_other)")
    assert lines[-1] == "corners given: FAIL"


# Reports of OpenSTA

def path(kind, corner, slack, group="clock"):
    state = "VIOLATED" if slack < 0 else "MET"
    return [f"Path Group: {group}", f"Path Type: {kind}", f"Corner: {corner}", "", "    Delay      Time   Description",
            f"{slack:>19.4f}   slack ({state})", ""]


def test_report_of_one_corner_is_read():
    lines = [line.strip() for line in path("min", "tt", 0.01) + path("max", "tt", 19.9)]
    assert corners.read_report(lines, "tt") == {"min": 0.01, "max": 19.9}


@pytest.mark.parametrize("kind", ["min", "max"])
@pytest.mark.parametrize("slacks", [(0.05, 0.01), (0.01, 0.05), (0.02, -0.03), (-0.03, 0.02)])
def test_worst_slack_over_path_groups_in_either_order(kind, slacks):
    other = "max" if kind == "min" else "min"
    lines = (path(kind, "tt", slacks[0], "clock") + path(other, "tt", 19.9)
             + path(kind, "tt", slacks[1], "asynchronous"))
    found = corners.read_report([line.strip() for line in lines], "tt")
    print(f"{kind} slacks {slacks}: {found}")
    assert found == {kind: min(slacks), other: 19.9}


@pytest.mark.parametrize("kind", ["min", "max"])
def test_slack_under_another_corner_fails(kind):
    lines = path("min", "tt", 0.01) + path("max", "tt", 19.9)
    lines += path(kind, "ss", 0.015)
    with pytest.raises(corners.CheckError, match="the report of corner tt holds a slack of no path of that corner") as failed:
        corners.read_report([line.strip() for line in lines], "tt")
    print(failed.value)

    # the same within a whole report, the ss path printed before the tt marker
    output = "\n".join(lines + ["checked corner tt"] + path("min", "ss", 0.015) + path("max", "ss", 19.85)
                       + ["checked corner ss"])
    with pytest.raises(corners.CheckError, match="the report of corner tt holds a slack of no path"):
        corners.read_reports(output, ["tt", "ss"])


@pytest.mark.parametrize("lines", [
    ["0.0100   slack (MET)"],
    ["Corner: tt", "0.0100   slack (MET)"],
    ["Path Type: min", "0.0100   slack (MET)"],
])
def test_slack_of_no_named_path_fails(lines):
    lines = lines + [line.strip() for line in path("min", "tt", 0.01) + path("max", "tt", 19.9)]
    with pytest.raises(corners.CheckError, match="holds a slack of no path of that corner") as failed:
        corners.read_report(lines, "tt")
    print(failed.value)


@pytest.mark.parametrize("lines, missing", [
    (path("min", "tt", 0.01), "max"),
    (path("max", "tt", 19.9), "min"),
    ([], "min or max"),
    ([line.replace("slack (MET)", "slack") for line in path("min", "tt", 0.01)] + path("max", "tt", 19.9), "min"),
    ([line.replace("0.0100", "0.01x") for line in path("min", "tt", 0.01)] + path("max", "tt", 19.9), "min"),
])
def test_report_without_a_min_or_max_path_fails(lines, missing):
    with pytest.raises(corners.CheckError, match=f"the report of corner tt holds no {missing} path") as failed:
        corners.read_report([line.strip() for line in lines], "tt")
    print(failed.value)
