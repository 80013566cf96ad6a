# Pending list tests

from pathlib import Path

import pytest

from ifsense.pending import check_rows, main, read_rows

ROOT = Path(__file__).resolve().parent.parent
REASON = "the part is not built yet"


def write(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text(text)
    return path


def problems_of(*keys):
    return check_rows([(key, REASON) for key in keys])


def test_good_file_reads(tmp_path):
    path = write(tmp_path, "# open items\n\nunbuilt:1:fit  the fit is not built\nifsense:arcs:x/tt   tool: signoff reads x wrongly\n")
    assert read_rows(path) == [("unbuilt:1:fit", "the fit is not built"), ("ifsense:arcs:x/tt", "tool: signoff reads x wrongly")]
    assert check_rows(read_rows(path)) == []


@pytest.mark.parametrize("line", [
    "unbuilt:1:fit",
    "unbuilt:1:fit the fit is not built",
    "unbuilt:1:fit  not built",
    "unbuilt:1 fit  the fit is not built",
    "unbuilt::fit  the fit is not built",
    "unbuilt:1:  the fit is not built",
])
def test_garbled_row_names_file_and_line(tmp_path, line):
    path = write(tmp_path, f"# open items\n{line}\n")
    with pytest.raises(ValueError, match=f"{path}:2"):
        read_rows(path)


def test_missing_file_fails(tmp_path, capsys):
    with pytest.raises(FileNotFoundError):
        read_rows(tmp_path / "absent")
    assert main(["--check", str(tmp_path / "absent")]) == 1
    assert "missing" in capsys.readouterr().err


def test_repeated_key_fails():
    assert any("repeated" in problem for problem in problems_of("unbuilt:1:fit", "unbuilt:1:fit"))


@pytest.mark.parametrize("key", ["later:1:fit", "ifsense", "ifsense:bogus", "ifsense:lock", "unbuilt:1", "nokit:arcs:x"])
def test_unknown_key_family_fails(key):
    assert problems_of(key)


@pytest.mark.parametrize("key", [
    "ifsense:reference",
    "ifsense:reference:tt",
    "ifsense-pushout:reference:ss",
    "ifsense:goals:kit_median_error_tt_constraints_pct",
    "ifsense:goals:*",
    "ifsense:goals",
    "miss:unseen:sg13g2_dfrbpq_1/tt",
    "miss:unseen-points:x",
    "miss:timed-path:dfrbpq_to_dlhrq",
    "miss:kit-median:tt",
    "miss:kit_median:tt",
])
def test_missed_accuracy_gate_fails(key):
    assert any("must fail CI" in problem for problem in problems_of(key))


def test_a_row_for_the_core_minutes_of_a_run_fails_and_the_release_price_passes():
    problems = check_rows([("miss:ci-budget:core-minutes", "CI counted 105.2 core-minutes"),
                                   ("miss:ci-budget:release", "priced at 132.6 core-minutes")])
    assert len(problems) == 1 and problems[0].startswith("miss:ci-budget:core-minutes: ")


@pytest.mark.parametrize("key", ["ifsense:arcs", "ifsense:goals:area", "arcs:sg13g2_dfrbpq_1/tt/CLK", "miss:discovery:sg13g2_slgcp_1"])
def test_other_known_keys_pass(key):
    assert problems_of(key) == []


def test_unbuilt_step_five_passes_and_six_fails():
    assert problems_of("unbuilt:5:leakage") == []
    assert problems_of("unbuilt:6:leakage")
    assert problems_of("unbuilt:0:leakage")


def test_check_exits_one_and_names_problem(tmp_path, capsys):
    path = write(tmp_path, "miss:kit-median:tt  median error of 31% at tt\n")
    assert main(["--check", str(path)]) == 1
    assert "miss:kit-median:tt" in capsys.readouterr().err
    assert main([str(path)]) == 0


def test_committed_list_passes(capsys):
    path = ROOT / "signoff" / "pending"
    rows = read_rows(path)
    print(f"{len(rows)} rows in {path}")
    assert check_rows(rows) == []
    assert main(["--check", str(path)]) == 0


def test_an_unbuilt_row_fails_once_its_gate_part_exists(monkeypatch, tmp_path):
    from ifsense import pending

    built, missing = tmp_path / "paths.py", tmp_path / "unseen.py"
    built.write_text("# a built part\n")
    monkeypatch.setattr(pending, "GATE_PARTS", {"timed-paths": built, "unseen-points": missing})
    assert problems_of("unbuilt:3:unseen-points") == []
    found = problems_of("unbuilt:3:timed-paths", "unbuilt:3:timed-paths:tt")
    assert len(found) == 2 and all("part exists" in problem for problem in found)


def test_the_timed_paths_row_fails_now_that_the_check_is_built():
    assert any("timed-paths" in problem for problem in problems_of("unbuilt:3:timed-paths"))
