# Tests of the corners check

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
