# Tests of the sample list and of the setup and hold carried from the committed files

import json
import subprocess

import pytest

from ifsense import kit, sample
from ifsense.liberty import header as headers
from ifsense.liberty import writer
from tests.test_writer import ARCS, constraint_entry, header_file, tables_entry

CELL_LINE = "sg13g2_dfrbpq_1 tt"
TABLE_LINE = "sg13g2_dfrbpq_1 tt D hold_rising fall"


def sample_file(tmp_path, *lines):
    path = tmp_path / "sample"
    path.write_text("# a sample of the tests\n" + "".join(f"{line}\n" for line in lines))
    return path


# the sample list

def test_the_committed_sample_names_the_tables_that_the_faults_search():
    listed = sample.read()
    print("cells:", listed.cells)
    print("tables:", listed.tables)
    assert ("sg13g2_dfrbpq_1", "tt") in listed.cells
    assert [table.key for table in listed.tables] == [("sg13g2_dfrbpq_1", "tt", "D", "setup_rising", "fall"),
                                                      ("sg13g2_dfrbpq_1", "tt", "D", "hold_rising", "fall")]
    assert listed.tables[0].points == ()
    assert (0.26748, 0.20526) in listed.tables[1].points and len(listed.tables[1].points) == 5


def test_a_table_line_is_read_beside_its_cell_line(tmp_path):
    listed = sample.read(sample_file(tmp_path, TABLE_LINE + "  # the table of the faults", CELL_LINE))
    assert listed.cells == [("sg13g2_dfrbpq_1", "tt")]
    assert listed.tables == [sample.Table("sg13g2_dfrbpq_1", "tt", "D", "hold_rising", "fall")]
    assert listed.tables[0].where.endswith("sample:2")


def test_point_lines_join_the_table_of_their_line_in_the_order_given(tmp_path):
    listed = sample.read(sample_file(tmp_path, CELL_LINE, TABLE_LINE + " 0.39192 0.26748", TABLE_LINE,
                                     TABLE_LINE + " 0.0186 0.20526"))
    assert listed.tables == [sample.Table(*TABLE_LINE.split(), ((0.39192, 0.26748), (0.0186, 0.20526)))]
    assert listed.tables[0].where.endswith("sample:4")


@pytest.mark.parametrize("line, message", [
    ("sg13g2_dfrbpq_1", "expected CELL CORNER"),
    ("sg13g2_dfrbpq_1 tt D", "expected CELL CORNER"),
    ("sg13g2_dfrbpq_1 tt D hold_rising", "expected CELL CORNER"),
    ("sg13g2_dfrbpq_1 tt D hold_rising fall rise", "expected CELL CORNER"),
    ("sg13g2_nand2_1 tt", "none of the five cells"),
    ("sg13g2_dfrbpq_1 nokit", "unknown corner 'nokit'"),
    ("sg13g2_dfrbpq_1 tt D recovery_rising fall", "unknown timing type 'recovery_rising'"),
    ("sg13g2_dfrbpq_1 tt D hold_rising up", "unknown edge 'up'"),
    ("sg13g2_dfrbpq_1 tt D; hold_rising fall", "'D;' is no pin name"),
    (CELL_LINE, "given on line 2 already"),
    (TABLE_LINE + " 0.26748", "expected CELL CORNER"),
    (TABLE_LINE + " 0.26748 0.2O526", "'0.26748 0.2O526' is no pair of transitions in ns"),
    (TABLE_LINE + " 0.26748 -0.20526", "not a positive number"),
    (TABLE_LINE + " nan 0.20526", "not a positive number"),
])
def test_a_garbled_line_fails_with_its_file_and_line(tmp_path, line, message):
    path = sample_file(tmp_path, CELL_LINE, line)
    with pytest.raises(sample.SampleError) as failed:
        sample.read(path)
    print(failed.value)
    assert f"{path}:3: " in str(failed.value) and message in str(failed.value)


def test_a_point_given_twice_fails(tmp_path):
    path = sample_file(tmp_path, CELL_LINE, TABLE_LINE, TABLE_LINE + " 0.39192 0.26748", TABLE_LINE + " 0.39192 0.26748")
    with pytest.raises(sample.SampleError, match=f"{path}:5: .* is given on line 4 already"):
        sample.read(path)


def test_a_point_without_the_line_of_its_table_fails(tmp_path):
    path = sample_file(tmp_path, CELL_LINE, "sg13g2_dfrbpq_1 tt D setup_rising fall", TABLE_LINE + " 0.39192 0.26748")
    with pytest.raises(sample.SampleError, match=f"{path}:4: no line '{TABLE_LINE}' names the table of the point"):
        sample.read(path)


@pytest.mark.parametrize("line, message", [
    (TABLE_LINE + " 0.39192 0.3", r"\(0.39192, 0.3\) ns is no point of the \d+ by \d+ grid of D hold_rising "
                                  "fall_constraint in liberty/pushout/tt/sg13g2_dfrbpq_1.lib"),
    (TABLE_LINE + " 0.3 0.26748", r"\(0.3, 0.26748\) ns is no point"),
    (TABLE_LINE + " 3.0 0.26748", r"\(3, 0.26748\) ns is no point"),
])
def test_a_point_off_the_grid_of_the_committed_table_fails(tmp_path, line, message):
    path = sample_file(tmp_path, CELL_LINE, TABLE_LINE, line)
    with pytest.raises(sample.SampleError, match=f"{path}:3: {message}"):
        sample.read(path)


@pytest.mark.parametrize("line", ["sg13g2_dfrbpq_1 tt Q hold_rising fall", "sg13g2_dfrbpq_1 tt D setup_falling rise",
                                  "sg13g2_dfrbpq_1 tt RESET_B hold_rising fall"])
def test_a_table_that_the_committed_file_lacks_fails(tmp_path, line):
    path = sample_file(tmp_path, CELL_LINE, line)
    pin, timing_type, edge = line.split()[2:]
    with pytest.raises(sample.SampleError, match=f"{path}:3: {pin} {timing_type} {edge}_constraint is no table of "
                                                 "liberty/pushout/tt/sg13g2_dfrbpq_1.lib"):
        sample.read(path)


def test_a_table_of_a_missing_committed_file_fails(tmp_path):
    path = sample_file(tmp_path, CELL_LINE, TABLE_LINE)
    with pytest.raises(sample.SampleError, match="is no table of .*pushout/tt/sg13g2_dfrbpq_1.lib"):
        sample.read(path, committed=tmp_path / "nothing")


@pytest.mark.parametrize("cell_line", ["sg13g2_dlhrq_1 ss", "sg13g2_dfrbpq_1 ss"])
def test_a_table_line_without_the_line_of_its_cell_and_corner_fails(tmp_path, cell_line):
    path = sample_file(tmp_path, cell_line, TABLE_LINE)
    with pytest.raises(sample.SampleError, match=f"{path}:3: no line 'sg13g2_dfrbpq_1 tt'"):
        sample.read(path)


def test_a_sample_of_tables_alone_names_no_cell(tmp_path):
    with pytest.raises(sample.SampleError, match="names no cell"):
        sample.read(sample_file(tmp_path, TABLE_LINE))


# carried tables

INDEX = ["0.02", "0.5"]

# the values (ns) of each table under each figure, all different
VALUES = {
    "passfail": {("setup_rising", "rise_constraint"): [["0.09175", "0.087"], ["0.1", "0.0955"]],
                 ("setup_rising", "fall_constraint"): [["0.09525", "0.09"], ["0.105", "0.1"]],
                 ("hold_rising", "rise_constraint"): [["-0.07175", "-0.066"], ["-0.08", "-0.075"]],
                 ("hold_rising", "fall_constraint"): [["-0.0575", "-0.052"], ["-0.065", "-0.06"]]},
    "pushout": {("setup_rising", "rise_constraint"): [["0.1235", "0.118"], ["0.13", "0.125"]],
                ("setup_rising", "fall_constraint"): [["0.11725", "0.112"], ["0.125", "0.12"]],
                ("hold_rising", "rise_constraint"): [["-0.04575", "-0.04"], ["-0.055", "-0.05"]],
                ("hold_rising", "fall_constraint"): [["-0.02025", "-0.015"], ["-0.03", "-0.025"]]},
}


# the run of searches that the first comment of a committed file names
SEARCHES = "ngspice searches at commit def (yesterday) with ngspice-45, models sha256 0123abcd, on the refined grid"


def committed_file(path, figure, index_1=INDEX, leave_out=None, unit="1ns", scale=1.0):
    """A one-cell Liberty file of D against CLK as the writer leaves it, with each value and index
    multiplied by scale (1000 for a file in ps)."""
    def numbers(values):
        return ", ".join(f"{float(value) * scale:g}" for value in values)

    groups = []
    for timing_type in ("setup_rising", "hold_rising"):
        body = []
        for (kind, table), rows in VALUES[figure].items():
            if kind != timing_type or (kind, table) == leave_out:
                continue
            axis_1 = index_1 if table == "rise_constraint" else INDEX
            rows_text = ", ".join(f'"{numbers(row)}"' for row in rows)
            body.append(f'        {table} (CONSTRAINT_2x2) {{\n          index_1 ("{numbers(axis_1)}");\n'
                        f'          index_2 ("{numbers(INDEX)}");\n          values ({rows_text});\n        }}\n')
        groups.append(f'      timing () {{\n        related_pin : "CLK";\n        timing_type : {timing_type};\n'
                      + "".join(body) + "      }\n")
    criterion = "pass-fail" if figure == "passfail" else "pushout"
    path.write_text(f"/* Criterion {criterion}, pushout p = 10%. Setup and hold are the {criterion} boundaries of "
                    f"{SEARCHES}. */\nlibrary (carried_{figure}) {{\n"
                    f'  time_unit : "{unit}";\n  cell (ff_test) {{\n    pin (D) {{\n      direction : input;\n'
                    + "".join(groups) + "    }\n  }\n}\n")
    return path


def committed_files(tmp_path, **options):
    """The pass-fail and pushout files, with options given to the pushout one."""
    return {"passfail": committed_file(tmp_path / "pass-fail.lib", "passfail"),
            "pushout": committed_file(tmp_path / "pushout.lib", "pushout", **options)}


def test_every_table_is_carried_in_seconds_with_the_files_it_came_from(tmp_path):
    files = committed_files(tmp_path)
    found = sample.carried_tables(ARCS, files, 1e-9)
    print([(table["timing_type"], table["table"]) for table in found])
    assert [(table["timing_type"], table["edge"]) for table in found] == [
        ("setup_rising", "rise"), ("setup_rising", "fall"), ("hold_rising", "rise"), ("hold_rising", "fall")]
    for table in found:
        assert all(name in table for name in writer.RECORD_FIELDS)
        assert table["carried"] == {"passfail": str(files["passfail"]), "pushout": str(files["pushout"])}
        assert table["index_1"] == table["index_2"] == [0.02, 0.5]

    # check by hand: the pass-fail setup of D rising at (0.02, 0.5) is 0.087 ns, and the pushout hold
    # of D falling at (0.5, 0.02) is -0.03 ns
    assert found[0]["passfail"][0][1] == pytest.approx(87e-12, rel=1e-12, abs=0)
    assert found[3]["pushout"][1][0] == pytest.approx(-30e-12, rel=1e-12, abs=0)


def test_a_file_in_picoseconds_is_carried_in_seconds_on_the_corner_grid(tmp_path):
    files = committed_files(tmp_path, unit="1ps", scale=1000.0)
    found = sample.carried_tables(ARCS, files, 1e-9)
    assert found[0]["index_1"] == pytest.approx([0.02, 0.5], rel=1e-12, abs=0)
    assert found[0]["pushout"][0][0] == pytest.approx(123.5e-12, rel=1e-12, abs=0)
    assert found[0]["passfail"][0][0] == pytest.approx(91.75e-12, rel=1e-12, abs=0)


def test_unequal_grids_of_the_two_files_fail_naming_the_table(tmp_path):
    files = committed_files(tmp_path, index_1=["0.02", "0.6"])
    with pytest.raises(sample.SampleError, match="D setup_rising rise_constraint: the grids of .* differ") as failed:
        sample.carried_tables(ARCS, files, 1e-9)
    print(failed.value)


def test_a_committed_file_without_a_table_fails(tmp_path):
    files = committed_files(tmp_path, leave_out=("hold_rising", "fall_constraint"))
    with pytest.raises(sample.SampleError, match="D hold_rising fall_constraint is not carried") as failed:
        sample.carried_tables(ARCS, files, 1e-9)
    print(failed.value)


def test_a_missing_committed_file_fails(tmp_path):
    files = committed_files(tmp_path)
    files["passfail"].unlink()
    with pytest.raises(sample.SampleError, match="pass-fail.lib: cannot read"):
        sample.carried_tables(ARCS, files, 1e-9)


def test_a_committed_file_of_another_pushout_p_fails(tmp_path):
    files = committed_files(tmp_path)
    files["pushout"].write_text(files["pushout"].read_text().replace("p = 10%", "p = 20%"))
    with pytest.raises(sample.SampleError, match="no pushout p = 10%"):
        sample.carried_tables(ARCS, files, 1e-9)


# the record and the Liberty written from it

def carried_record(tmp_path, searched=()):
    """The record of carried tables of ARCS, with the searched tables of test_writer put in their place."""
    (tmp_path / "liberty").mkdir()
    files = {"passfail": committed_file(tmp_path / "liberty" / "pass-fail.lib", "passfail"),
             "pushout": committed_file(tmp_path / "liberty" / "pushout.lib", "pushout")}
    tables = [table for table in sample.carried_tables(ARCS, files, 1e-9)
              if (table["timing_type"], table["edge"]) not in searched]
    tables += [constraint_entry(*key) for key in searched]
    return {"cell": "ff_test", "corner": "tt", "pushout": 0.1, "units": {"time": "s"}, "grid": "committed",
            "commit": "abc", "date": "today", "ngspice": "ngspice-45", "models": "hash", "tables": tables}, files


def written(tmp_path, criterion, record):
    header_path = header_file(tmp_path)
    text = writer.cell_library(criterion, "tt", headers.read(header_path), ARCS, tables_entry(), 12.5,
                               writer.comment("a test", criterion, tables_entry(), header_path, record), record)
    return text, text[:text.index("*/")]


@pytest.mark.parametrize("criterion", writer.CRITERIA)
def test_the_comment_names_the_carried_tables_and_the_file_of_the_criterion(tmp_path, criterion):
    record, files = carried_record(tmp_path, searched=[("hold_rising", "fall")])
    writer.check_record("ff_test", "tt", record)
    text, head = written(tmp_path, criterion, record)
    print(head)
    figure = writer.FIGURES[criterion]
    assert (f"Setup and hold tables D setup_rising rise_constraint, D setup_rising fall_constraint and D hold_rising "
            f"rise_constraint are carried unchanged from the committed file {files[figure]}, where they are the "
            f"{criterion} boundaries of {SEARCHES}.") in head
    assert (f"The other setup and hold tables are the {criterion} boundaries of ngspice searches at commit abc "
            "(today)") in head
    assert {"passfail": "0.09175", "pushout": "0.1235"}[figure] in text


@pytest.mark.parametrize("criterion", writer.CRITERIA)
def test_the_comment_names_the_tables_searched_again_at_the_points_of_the_sample(tmp_path, criterion):
    record, files = carried_record(tmp_path)
    record["tables"][3]["sampled"] = [[0.02, 0.02]]
    text, head = written(tmp_path, criterion, record)
    print(head)
    figure = writer.FIGURES[criterion]
    assert (f"and D hold_rising rise_constraint are carried unchanged from the committed file {files[figure]}, where "
            f"they are the {criterion} boundaries of {SEARCHES}.") in head
    assert (f"Setup and hold table D hold_rising fall_constraint is carried from the committed file {files[figure]}, "
            f"where the values are the {criterion} boundaries of {SEARCHES}, but for the points that the sample "
            "names.") in head
    assert (f"The points that the sample names are the {criterion} boundaries of ngspice searches at commit abc "
            "(today)") in head
    assert "The other setup and hold tables" not in head


def test_a_record_of_carried_tables_alone_names_the_searches_of_the_committed_file_only(tmp_path):
    record, files = carried_record(tmp_path)
    _, head = written(tmp_path, "pushout", record)
    carried = (f"and D hold_rising fall_constraint are carried unchanged from the committed file {files['pushout']}, "
               f"where they are the pushout boundaries of {SEARCHES}.")
    assert carried in head
    assert head.count("ngspice searches") == 1 and "searches at commit abc" not in head


def test_a_file_written_from_carried_tables_is_carried_again_with_the_same_searches(tmp_path):
    record, files = carried_record(tmp_path)
    text, _ = written(tmp_path, "pushout", record)
    again = tmp_path / "again.lib"
    again.write_text(text)
    assert sample.searched_by(again) == SEARCHES


@pytest.mark.parametrize("head", ["/* Criterion pushout, pushout p = 10%. */",
                                  f"/* {SEARCHES}; {SEARCHES.replace('def', 'abc')}. */"])
def test_a_committed_file_that_names_no_run_or_two_runs_of_searches_fails(tmp_path, head):
    path = tmp_path / "committed.lib"
    path.write_text(head + "\nlibrary (x) { }\n")
    with pytest.raises(sample.SampleError, match="names [02] runs of setup and hold searches"):
        sample.searched_by(path)


@pytest.mark.parametrize("searched", [None, {"pushout": SEARCHES}, {"passfail": "", "pushout": SEARCHES}])
def test_a_carried_table_without_its_searches_fails(tmp_path, searched):
    record, _ = carried_record(tmp_path)
    record["tables"][2]["searched"] = searched
    with pytest.raises(writer.WriterError, match="the carried D hold_rising rise_constraint names no run of searches"):
        writer.check_record("ff_test", "tt", record)


def test_a_searched_record_keeps_its_comment(tmp_path):
    record, _ = carried_record(tmp_path, searched=[("setup_rising", "rise"), ("setup_rising", "fall"),
                                                   ("hold_rising", "rise"), ("hold_rising", "fall")])
    _, head = written(tmp_path, "pushout", record)
    assert "Setup and hold are the pushout boundaries of ngspice searches at commit abc" in head
    assert "carried" not in head


@pytest.mark.parametrize("carried", ["liberty/pushout/tt/ff_test.lib", {"pushout": "liberty/pushout/tt/ff_test.lib"},
                                     {"passfail": "", "pushout": "liberty/pushout/tt/ff_test.lib"}])
def test_a_carried_table_without_a_file_for_each_figure_fails(tmp_path, carried):
    record, _ = carried_record(tmp_path)
    record["tables"][1]["carried"] = carried
    with pytest.raises(writer.WriterError, match="the carried D setup_rising fall_constraint names no committed file"):
        writer.check_record("ff_test", "tt", record)


def test_the_constraint_unit_fault_still_applies_to_the_writer():
    done = subprocess.run(["patch", "--dry-run", "-p1", "-i", "tests/faults/constraint_unit.patch"], cwd=kit.ROOT,
                          capture_output=True, text=True)
    print(done.stdout + done.stderr)
    assert done.returncode == 0 and "offset" not in done.stdout and "fuzz" not in done.stdout


# the constraints part of the sample

def test_a_sampled_flip_flop_is_carried_whole_and_its_table_searched_again(tmp_path, monkeypatch):
    build = tmp_path / "build"
    (build / "arcs").mkdir(parents=True)
    (build / "arcs" / "sg13g2_dfrbpq_1.json").write_text(json.dumps({**ARCS, "cell": "sg13g2_dfrbpq_1"}))
    calls = []
    monkeypatch.setattr(sample.constraint_tables, "run", lambda *args, **options: calls.append((args, options)))
    tables = sample.read().tables
    sample.sampled_tables("sg13g2_dfrbpq_1", "tt", tables, jobs=2, build=build)

    record = json.loads((build / "constraints" / "tt" / "sg13g2_dfrbpq_1.json").read_text())
    writer.check_record("sg13g2_dfrbpq_1", "tt", record)
    assert [table["carried"]["pushout"] for table in record["tables"]] == ["liberty/pushout/tt/sg13g2_dfrbpq_1.lib"] * 4
    common = {"build": build, "committed_dir": sample.COMMITTED / "pushout"}
    assert calls == [((["sg13g2_dfrbpq_1"], "tt", 2), {**common, "only": "setup_rising", "edge": "fall",
                                                       "sample_points": {("sg13g2_dfrbpq_1", "D", "setup_rising",
                                                                          "fall"): ()}}),
                     ((["sg13g2_dfrbpq_1"], "tt", 2), {**common, "only": "hold_rising", "edge": "fall",
                                                       "sample_points": {("sg13g2_dfrbpq_1", "D", "hold_rising",
                                                                          "fall"): tables[1].points}})]


def test_a_table_of_no_arc_fails():
    record = {"tables": [{"pin": "D", "timing_type": "hold_rising", "edge": "fall"}]}
    table = sample.Table("sg13g2_dfrbpq_1", "tt", "SE", "hold_rising", "fall", where="sample:3")
    with pytest.raises(sample.SampleError, match="sample:3: .* holds no SE hold_rising arc"):
        sample.searches("sg13g2_dfrbpq_1", "tt", [table], record)


def test_a_table_searched_with_an_unlisted_pin_fails():
    record = {"tables": [{"pin": pin, "timing_type": "hold_rising", "edge": "fall"} for pin in ("D", "SCD", "SCE")]}
    table = sample.Table("sg13g2_sdfbbp_1", "tt", "D", "hold_rising", "fall", where="sample:3")
    with pytest.raises(sample.SampleError, match="are searched together, so list SCD, SCE too"):
        sample.searches("sg13g2_sdfbbp_1", "tt", [table], record)


def test_a_table_line_of_a_latch_listed_as_unbuilt_fails(tmp_path):
    table = sample.Table("sg13g2_dlhrq_1", "ss", "D", "setup_falling", "rise", where="sample:3")
    with pytest.raises(sample.SampleError, match="lists the setup and hold of sg13g2_dlhrq_1 as not built"):
        sample.sampled_tables("sg13g2_dlhrq_1", "ss", [table], build=tmp_path)
