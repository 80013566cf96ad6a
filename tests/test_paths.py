# Tests of the timed-path check

import dataclasses
import math
import re
from pathlib import Path

import pytest

from ifsense import kit
from ifsense.arcs.logic import sdf_condition
from ifsense.checks import paths, spef
from ifsense.liberty import reader
from ifsense.timing.tables import interpolate

CASES = Path(__file__).resolve().parent / "cases"
KEY = ("launch_to_capture", "rise")
OTHER = ("latch_transparent", "fall")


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


@pytest.mark.parametrize("order", [(KEY, OTHER), (OTHER, KEY)])
def test_worst_error_is_the_greatest_in_either_order(order):
    # one edge just past the bound and one just inside it
    past = paths.compare({KEY: 0.2202, OTHER: 0.1802}, {KEY: 0.2000, OTHER: 0.2000}, expected=list(order))
    print(paths.table(past))
    assert [(row["path"], row["edge"]) for row in past.rows] == list(order)
    assert past.worst == pytest.approx(0.101)
    assert not past.passed

    # both inside, the greater one still reported
    inside = paths.compare({KEY: 0.2100, OTHER: 0.1802}, {KEY: 0.2000, OTHER: 0.2000}, expected=list(order))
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


# Nominal conditions of the Liberty

TT = kit.corner("tt")


def conditions_library(folder, voltage="1.2", temperature="25", name="conditions.lib"):
    lines = ["library (ifsense_conditions) {"]
    if voltage is not None:
        lines.append(f"  nom_voltage : {voltage};")
    if temperature is not None:
        lines.append(f"  nom_temperature : {temperature};")
    path = folder / name
    path.write_text("\n".join(lines + ["}"]) + "\n")
    return path


@pytest.mark.parametrize("voltage, temperature", [("1.2009", "25"), ("1.1991", "25"), ("1.2", "25.0009"),
                                                  ("1.2", "24.9991"), ("1.20", "2.5e1")])
def test_conditions_inside_the_limit_pass(tmp_path, voltage, temperature):
    path = conditions_library(tmp_path, voltage, temperature)
    paths.check_conditions([path], TT)
    print(f"nom_voltage {voltage}, nom_temperature {temperature}: accepted at tt")


@pytest.mark.parametrize("voltage, temperature, message", [
    ("1.2011", "25", "nom_voltage is 1.2011, corner tt has 1.2"),
    ("1.1989", "25", "nom_voltage is 1.1989, corner tt has 1.2"),
    ("1.2", "25.0011", "nom_temperature is 25.0011, corner tt has 25"),
    ("1.2", "24.9989", "nom_temperature is 24.9989, corner tt has 25"),
    ("1.08", "125", "nom_voltage is 1.08, corner tt has 1.2"),
])
def test_conditions_just_past_the_limit_fail(tmp_path, voltage, temperature, message):
    path = conditions_library(tmp_path, voltage, temperature)
    with pytest.raises(paths.CheckError, match=re.escape(message)) as failed:
        paths.check_conditions([path], TT)
    print(failed.value)


@pytest.mark.parametrize("voltage, temperature, message", [
    (None, "25", "no nom_voltage"),
    ("1.2", None, "no nom_temperature"),
    ("volts", "25", "no nom_voltage"),
    ("1.2.0", "25", "nom_voltage is garbled: '1.2.0'"),
    ("1.2", "2e5e1", "nom_temperature is garbled: '2e5e1'"),
])
def test_conditions_missing_or_garbled_fail(tmp_path, voltage, temperature, message):
    path = conditions_library(tmp_path, voltage, temperature)
    with pytest.raises(paths.CheckError, match=re.escape(message)) as failed:
        paths.check_conditions([path], TT)
    print(failed.value)


def test_conditions_of_every_file_are_checked(tmp_path):
    good = conditions_library(tmp_path, name="good.lib")
    bad = conditions_library(tmp_path, voltage="1.32", name="bad.lib")
    for files in ([good, bad], [bad, good]):
        with pytest.raises(paths.CheckError, match=f"{re.escape(str(bad))}: nom_voltage is 1.32") as failed:
            paths.check_conditions(files, TT)
        print(failed.value)
    with pytest.raises(paths.CheckError, match="the Liberty can't be read") as failed:
        paths.check_conditions([good, tmp_path / "none.lib"], TT)
    print(failed.value)


# Figures of the ngspice deck

def figures(value=0.5e-9, **changed):
    found = {f"{name}_{edge}": value for name, edge in paths.keys()}
    found.update(changed)
    return found


def test_figures_inside_the_window_are_read():
    arrivals = paths.read_figures(figures(latch_transparent_fall=1.9999e-9, clear_to_q_fall=1e-6 * 1e-9))
    print(arrivals)
    assert arrivals[OTHER] == pytest.approx(1.9999)
    assert arrivals[("clear_to_q", "fall")] == pytest.approx(1e-6)
    assert arrivals[KEY] == pytest.approx(0.5)
    assert set(arrivals) == set(paths.keys())


@pytest.mark.parametrize("value, message", [
    (2.0001e-9, "latch_transparent_fall is 2 ns, outside 0 to 2 ns"),
    (0.0, "latch_transparent_fall is 0 ns, outside 0 to 2 ns"),
    (-0.1e-9, "latch_transparent_fall is -0.1 ns, outside"),
    (math.nan, "latch_transparent_fall is nan ns, outside"),
    (math.inf, "latch_transparent_fall is inf ns, outside"),
])
def test_figure_just_outside_the_window_fails(value, message):
    with pytest.raises(paths.CheckError, match=re.escape(message)) as failed:
        paths.read_figures(figures(latch_transparent_fall=value))
    print(failed.value)


def test_missing_or_garbled_figure_fails():
    found = figures()
    del found["gated_clock_fall"]
    with pytest.raises(paths.CheckError, match="ngspice gave no figure gated_clock_fall") as failed:
        paths.read_figures(found)
    print(failed.value)
    for garbled in ("0.5n", None):
        with pytest.raises(paths.CheckError, match="ngspice figure clear_to_q_fall is not a number") as failed:
            paths.read_figures(figures(clear_to_q_fall=garbled))
        print(failed.value)


# Path, held and stimulus tables against the netlist

def timed_design():
    return spef.read_verilog(spef.DESIGN)


def test_tables_agree_with_the_netlist():
    paths.check_tables(timed_design())
    print(f"{len(paths.PATHS)} paths, {len(paths.HELD)} held ports and {len(paths.STIMULUS)} stimuli agree")


@pytest.mark.parametrize("change", ["extra", "dropped"])
def test_inputs_other_than_the_stimulus_fail(change):
    design = timed_design()
    ports = dict(design.ports)
    if change == "extra":
        ports["scan_in"] = "input"
    else:
        del ports["d_gated"]
    with pytest.raises(paths.CheckError, match="the stimulus drives .*, the netlist's inputs are") as failed:
        paths.check_tables(dataclasses.replace(design, ports=ports))
    print(failed.value)


@pytest.mark.parametrize("port, held, stimulus", [
    ("set_b", 0, None),
    ("gate", 1, (0, ((2.0, 1), (25.0, 0)))),
    ("scan_enable", 0, (1, ())),
])
def test_held_port_that_the_deck_leaves_elsewhere_fails(monkeypatch, port, held, stimulus):
    monkeypatch.setitem(paths.HELD, port, held)
    if stimulus is not None:
        monkeypatch.setitem(paths.STIMULUS, port, stimulus)
    with pytest.raises(paths.CheckError, match=f"port {port} is held at {held} but the deck leaves it elsewhere") as failed:
        paths.check_tables(timed_design())
    print(failed.value)


@pytest.mark.parametrize("edge, message", [
    (paths.Edge("rise", "rise", 11.0), "port clk has no rise at 11.0 ns"),
    (paths.Edge("fall", "fall", 10.0), "port clk has no fall at 10.0 ns"),
    (paths.Edge("rise", "rise", 12.0), "port clk has no rise at 12.0 ns"),
])
def test_path_edge_that_the_deck_does_not_make_fails(edge, message):
    good = paths.TimedPath("late_launch", "data", "clk", "u_launch/CLK", "u_capture/D", (paths.Edge("rise", "rise", 10.0),))
    paths.check_tables(timed_design(), paths=(good,))
    late = dataclasses.replace(good, edges=(paths.Edge("rise", "rise", 10.0), edge))
    with pytest.raises(paths.CheckError, match=f"path late_launch: {re.escape(message)} in the deck") as failed:
        paths.check_tables(timed_design(), paths=(good, late))
    print(failed.value)


# Count of the SDF read-back

def read_back_report(total=3, annotated=3, missing=0):
    return "\n".join([
        "                                                          Not   ",
        "Delay type                        Total    Annotated   Annotated",
        "----------------------------------------------------------------",
        f"cell arcs                         {total:>5}       {annotated:>5}       {missing:>5}",
        "internal net arcs                     0           0           0",
        "",
        "Unannotated Arcs",
    ])


def test_read_back_with_every_arc_annotated_passes():
    assert paths.read_back(read_back_report()) == {"cell_arcs": 3, "annotated": 3}


@pytest.mark.parametrize("total, annotated, missing", [(3, 2, 1), (3, 3, 1), (0, 0, 0), (3, 4, 0)])
def test_read_back_short_of_every_arc_fails(total, annotated, missing):
    with pytest.raises(paths.CheckError, match=f"annotated {annotated} of {total} cell arcs") as failed:
        paths.read_back(read_back_report(total, annotated, missing))
    print(failed.value)


@pytest.mark.parametrize("output", [
    "",
    read_back_report().replace("cell arcs", "cell_arcs"),
    read_back_report(annotated="3.0"),
    read_back_report(missing="-"),
])
def test_read_back_without_a_count_fails(output):
    with pytest.raises(paths.CheckError, match="printed no count of annotated cell arcs") as failed:
        paths.read_back(output)
    print(failed.value)
