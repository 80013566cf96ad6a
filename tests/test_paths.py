# Tests of the timed-path check

import re
from pathlib import Path

import pytest

from ifsense.arcs.logic import sdf_condition
from ifsense.checks import paths, spef
from ifsense.liberty import reader
from ifsense.timing.tables import interpolate

CASES = Path(__file__).resolve().parent / "cases"
KEY = ("launch_to_capture", "rise")


def report(dropped=()):
    return "\n".join(f"arrival {name} {edge} 0.200000" for name, edge in paths.keys() if (name, edge) not in dropped)


def test_error_just_past_the_bound_fails():
    past = paths.compare({KEY: 0.2202}, {KEY: 0.2000})
    print(paths.table(past))
    assert past.worst == pytest.approx(0.101)
    assert not past.passed


def test_error_inside_the_bound_passes():
    inside = paths.compare({KEY: 0.1802}, {KEY: 0.2000})
    print(paths.table(inside))
    assert inside.worst == pytest.approx(0.099)
    assert inside.passed


def test_missing_sta_line_fails():
    assert len(paths.read_arrivals(report())) == len(paths.keys())
    with pytest.raises(paths.CheckError, match="printed no arrival of latch_transparent fall"):
        paths.read_arrivals(report(dropped=[("latch_transparent", "fall")]))


def test_missing_spice_figure_fails():
    sta = paths.read_arrivals(report())
    reference = dict(sta)
    del reference[("clear_to_q", "fall")]
    with pytest.raises(paths.CheckError, match="no ngspice arrival of clear_to_q fall"):
        paths.compare(sta, reference, expected=paths.keys())


def test_sta_warning_fails():
    with pytest.raises(paths.CheckError, match="Warning: timed_paths.v line 4"):
        paths.complaints(report() + "\nWarning: timed_paths.v line 4, module sg13g2_x not found.", "run.tcl")


def test_spef_totals_of_the_clock_wire(tmp_path):
    # The clock port feeds three clock pins (u_launch, u_capture and u_gate), each through its own branch
    resistance, capacitance = spef.WIRE_TEST_VALUES["clk"]
    total_resistance = 3 * resistance
    total_capacitance = 3 * capacitance

    # Read the written net back
    path = tmp_path / "timed_paths.spef"
    spef.write(spef.DESIGN, path)
    text = path.read_text()
    print(f"wrote {path}")
    assert "*C_UNIT 1 FF" in text and "*R_UNIT 1 OHM" in text
    block = text.split("\n*D_NET clk ", 1)[1].split("\n*END", 1)[0]
    capacitors = block.split("*CAP\n", 1)[1].split("*RES\n", 1)[0].splitlines()
    resistors = block.split("*RES\n", 1)[1].splitlines()

    assert float(block.split()[0]) == pytest.approx(total_capacitance)
    assert sum(float(line.split()[2]) for line in capacitors) == pytest.approx(total_capacitance)
    assert sum(float(line.split()[3]) for line in resistors) == pytest.approx(total_resistance)


def test_sdf_iopath_matches_the_liberty_table(tmp_path):
    library = CASES / "sdf_buffer.lib"
    slew, load = 0.15, 0.02

    # Write the SDF of one buffer through the check's own script
    sdf = tmp_path / "sdf_buffer.sdf"
    values = paths.settings([library], CASES / "sdf_buffer.v", "sdf_buffer", "", sdf, slew=slew, load=load, held={})
    print(paths.run_sta(values, paths.TIMED_PATHS_TCL, tmp_path / "sdf_buffer.tcl"))
    match = re.search(r"\(IOPATH A Y \(([^()]*)\) \(([^()]*)\)\)", sdf.read_text())
    assert match, "the SDF holds no IOPATH A Y"

    # Read the tables at the arc's transition and load
    parsed = reader.read(library)
    template = parsed.get_group("lu_table_template", "delay_3x3")
    index_1 = [float(value) for value in template.get_array("index_1")[0]]
    index_2 = [float(value) for value in template.get_array("index_2")[0]]
    timing = parsed.get_group("cell", "sdf_buffer_cell").get_group("pin", "Y").get_groups("timing")[0]
    for name, written in (("cell_rise", match.group(1)), ("cell_fall", match.group(2))):
        table = [[float(value) for value in row] for row in timing.get_group(name).get_array("values")]
        expected = interpolate(index_1, index_2, table, slew, load)
        found = [float(value) for value in written.split(":") if value]
        print(f"{name}: SDF {found}, table {expected:.6f} ns")
        assert found and all(value == pytest.approx(expected, rel=0.01) for value in found)


COND_LIBRARY = CASES / "sdf_cond.lib"
COND_DESIGN = CASES / "sdf_cond.v"


def cond_sdf(folder, library=COND_LIBRARY):
    """Write the SDF of the condition case through the check's own script and read it back."""
    sdf = folder / "sdf_cond.sdf"
    values = paths.settings([library], COND_DESIGN, "sdf_cond", "", sdf, held={})
    paths.run_sta(values, paths.TIMED_PATHS_TCL, folder / "sdf_cond.tcl")
    output = paths.run_sta(values, paths.SDF_READ_TCL, folder / "sdf_read.tcl")
    print(sdf.read_text())
    return sdf, paths.read_back(output)


def cond_groups(library=COND_LIBRARY):
    return paths.conditional_groups([library], spef.read_verilog(COND_DESIGN).instances)


def test_sdf_cond_of_the_case_is_that_of_its_when():
    for pin in reader.read(COND_LIBRARY).get_group("cell", "sdf_cond_flop").get_groups("pin"):
        for timing in pin.get_groups("timing"):
            if timing.get_attributes("when"):
                when, written = (reader.text(timing.get_attributes(name)[0]) for name in ("when", "sdf_cond"))
                print(f"{reader.text(pin.args[0])}: when {when}, sdf_cond {written}")
                assert written == sdf_condition(when)


def test_opensta_writes_cond_from_sdf_cond_and_the_count_passes(tmp_path):
    sdf, annotated = cond_sdf(tmp_path)
    text = sdf.read_text()
    assert "(COND CLK == 1'b1\n     (IOPATH RESET_B Q " in text and "(COND CLK == 1'b0\n     (IOPATH RESET_B Q " in text
    assert "(SETUP (COND SE == 1'b0 (posedge D)) (COND SE == 1'b0 (posedge CLK))" in text
    assert "(HOLD (COND SE == 1'b0 (negedge D)) (COND SE == 1'b0 (posedge CLK))" in text
    assert "(SETUP (COND D == 1'b1 && SI == 1'b0 || D == 1'b0 && SI == 1'b1 SE) (COND " in text

    # count two clear groups and three checks, those of D written for both data edges
    expected, found = cond_groups(), paths.conditional_entries(sdf)
    print(f"Liberty {expected}, SDF {found}, {annotated}")
    assert expected == {"u_flop": 5}
    assert paths.compare_conditions(expected, found) == 5


def test_sdf_without_cond_passes_the_read_back_and_fails_the_count(tmp_path):
    library = tmp_path / "sdf_cond.lib"
    library.write_text("".join(line for line in COND_LIBRARY.read_text().splitlines(keepends=True)
                               if "sdf_cond :" not in line))
    sdf, annotated = cond_sdf(tmp_path, library)
    assert "COND" not in sdf.read_text()
    assert annotated["annotated"] == annotated["cell_arcs"] == 3
    with pytest.raises(paths.CheckError, match="u_flop 0 against 5") as failed:
        paths.compare_conditions(cond_groups(library), paths.conditional_entries(sdf))
    print(failed.value)


@pytest.mark.parametrize("found", [{"u_flop": 3}, {"u_flop": 5}, {}, {"u_flop": 4, "u_other": 1}])
def test_unequal_counts_fail(found):
    with pytest.raises(paths.CheckError, match="against") as failed:
        paths.compare_conditions({"u_flop": 4}, found)
    print(failed.value)


def test_an_sdf_missing_a_cond_entry_fails(tmp_path):
    sdf, _ = cond_sdf(tmp_path)
    lines = sdf.read_text().splitlines(keepends=True)
    start = next(number for number, line in enumerate(lines) if "(COND CLK == 1'b1" in line)
    sdf.write_text("".join(lines[:start] + lines[start + 2:]))
    found = paths.conditional_entries(sdf)
    print(f"one COND IOPATH taken out: {found}")
    with pytest.raises(paths.CheckError, match="u_flop 4 against 5"):
        paths.compare_conditions(cond_groups(), found)


@pytest.mark.parametrize("text, message", [
    (None, "no SDF"),
    ("(DELAYFILE (CELL (INSTANCE u_flop) (DELAY (ABSOLUTE (COND A (IOPATH A Y (1))))", "never closed"),
    ("(DELAYFILE (CELL (INSTANCE u_flop)))) ", "closes nothing"),
    ('(DELAYFILE (DESIGN "sdf_cond))', "never closed"),
    ("(CELL (INSTANCE u_flop))", "not one DELAYFILE"),
    ("(DELAYFILE (CELL (INSTANCE u_flop) (TIMINGCHECK (SETUP (COND SE D)))))", "no two ports"),
    ("(DELAYFILE (CELL (CELLTYPE \"x\") (DELAY ABSOLUTE)))", "INSTANCE"),
    ("(DELAYFILE (CELL (INSTANCE u_flop) (DELAY ABSOLUTE)))", "'ABSOLUTE' stands where a group must"),
])
def test_a_missing_or_unreadable_sdf_fails(tmp_path, text, message):
    sdf = tmp_path / "broken.sdf"
    if text is not None:
        sdf.write_text(text)
    with pytest.raises(paths.CheckError, match=message) as failed:
        paths.conditional_entries(sdf)
    print(failed.value)
