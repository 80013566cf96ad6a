# Tests of the units, tables, refinement and side-state choices

import math
from pathlib import Path

import pytest

from ifsense import kit
from ifsense.liberty import header as headers
from ifsense.liberty import reader, writer
from ifsense.timing import characterise, delay, tables

# a library header with the time unit left open and the library left open for its cells
HEADER_TEXT = (Path(__file__).parent / "cases" / "liberty_header.txt").read_text() + "}\n"


def header_file(tmp_path, unit="1ns"):
    path = tmp_path / "header.lib"
    path.write_text(HEADER_TEXT % unit)
    return path


# units

def test_picoseconds_convert_to_the_declared_nanosecond(tmp_path):
    header = headers.read(header_file(tmp_path))
    assert headers.convert(125e-12, "time", header) == pytest.approx(0.125, rel=1e-12, abs=0)
    assert headers.convert(2.5e-15, "capacitance", header) == pytest.approx(0.0025, rel=1e-12, abs=0)


def test_a_declared_picosecond_unit_is_honoured(tmp_path):
    header = headers.read(header_file(tmp_path, "1ps"))
    assert headers.convert(125e-12, "time", header) == pytest.approx(125.0, rel=1e-12, abs=0)


@pytest.mark.parametrize("unit", ["1 nanosecond", "ns", "1nV", ""])
def test_a_garbled_time_unit_fails(tmp_path, unit):
    with pytest.raises(reader.LibertyError):
        headers.read(header_file(tmp_path, unit))


def test_an_unknown_quantity_fails(tmp_path):
    header = headers.read(header_file(tmp_path))
    with pytest.raises(reader.LibertyError):
        headers.convert(1.0, "energy", header)


def test_the_header_template_and_thresholds_are_read(tmp_path):
    header = headers.read(header_file(tmp_path))
    assert header.template("TIMING_DELAY_7x7ds1")["index_2"] == (0.001, 0.1)
    assert header.fraction("slew_upper_threshold_pct_rise") == 0.8
    assert delay.full_ramp(60e-12, header, "rise") == pytest.approx(100e-12, rel=1e-9, abs=0)


# interpolation

INDEX_1 = (0.1, 0.2, 0.5)
INDEX_2 = (1.0, 3.0, 4.0)
VALUES = ((1.0, 2.0, 7.0), (3.0, 5.0, 11.0), (13.0, 17.0, 19.0))


def test_interpolation_off_the_grid_in_the_last_interval_of_both_axes():
    # hand value: u = (0.35 - 0.2) / 0.3 = 0.5, v = (3.25 - 3) / 1 = 0.25 on the cell 5, 11, 17, 19
    low = 5.0 * 0.75 + 11.0 * 0.25
    high = 17.0 * 0.75 + 19.0 * 0.25
    assert tables.interpolate(INDEX_1, INDEX_2, VALUES, 0.35, 3.25) == pytest.approx(0.5 * low + 0.5 * high, abs=1e-9)


def test_interpolation_in_the_first_cell_and_on_grid_points():
    # hand value: u = 0.25, v = 0.5 on the cell 1, 2, 3, 5
    expected = 0.75 * (0.5 * 1.0 + 0.5 * 2.0) + 0.25 * (0.5 * 3.0 + 0.5 * 5.0)
    assert tables.interpolate(INDEX_1, INDEX_2, VALUES, 0.125, 2.0) == pytest.approx(expected, abs=1e-9)
    assert tables.interpolate(INDEX_1, INDEX_2, VALUES, 0.5, 4.0) == pytest.approx(19.0, abs=1e-9)


@pytest.mark.parametrize("point", [(0.05, 2.0), (0.2, 4.5)])
def test_interpolation_outside_the_grid_fails(point):
    with pytest.raises(tables.TableError):
        tables.interpolate(INDEX_1, INDEX_2, VALUES, *point)


def test_a_table_that_does_not_fit_its_axes_fails():
    with pytest.raises(tables.TableError):
        tables.interpolate(INDEX_1, INDEX_2, VALUES[:2], 0.15, 2.0)


# the arc bound

def test_the_bound_is_five_percent_or_two_picoseconds():
    assert tables.within(104.9e-12, 100e-12)
    assert not tables.within(105.1e-12, 100e-12)
    assert tables.within(11.9e-12, 10e-12)
    assert not tables.within(12.1e-12, 10e-12)


# slowest side state and the when split

def filled_table(values, index_1=(0.1, 0.2), index_2=(1.0, 2.0), refine=False):
    edges = [delay.Edge("CLK", "Q", "rise", "rise", (), f"D={number}") for number in range(len(values))]
    table = characterise.Table("test table", edges, index_1, index_2, refine)
    for number, function in enumerate(values):
        for x in index_1:
            for y in index_2:
                table.values[(number, x, y)] = function(x, y)
    return table


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_the_slowest_side_state_is_written_in_either_order(order):
    runs = [lambda x, y: (100e-12, 30e-12), lambda x, y: (120e-12, 20e-12)]
    table = filled_table([runs[number] for number in order])
    assert table.slowest(0.1, 1.0) == {"delay": 120e-12, "transition": 30e-12}
    assert table.written()["delay"] == [[120e-12, 120e-12], [120e-12, 120e-12]]


def per_state(delays):
    return [{"delay": [[value, value], [value, value]], "transition": [[50e-12] * 2] * 2} for value in delays]


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_side_states_just_past_the_bound_are_split(order):
    delays = [100e-12, 105.2e-12]
    groups = writer.split_states(per_state([delays[number] for number in order]))
    assert len(groups) == 2
    assert groups[0] == [order.index(1)]


def test_side_states_just_inside_the_bound_are_not_split():
    assert writer.split_states(per_state([100e-12, 104.8e-12])) == [[1, 0]]


def test_the_when_of_a_group_holds_in_its_states_only():
    states = ["CLK=0&D=0", "CLK=0&D=1", "CLK=1&D=0", "CLK=1&D=1"]
    assert writer._when(states, [0, 1]) == "!CLK"
    assert writer._when(states, [3]) == "CLK&D"


# grid refinement

def refine(function, index_1=(0.0, 1.0, 2.0), index_2=(0.0, 1.0, 2.0)):
    table = filled_table([function], index_1, index_2, refine=True)
    for _ in range(50):
        if table.done:
            return table
        for number, x, y in table.needed():
            table.values[(number, x, y)] = function(x, y)
        table.advance()
    raise AssertionError("refinement did not finish in 50 rounds")


def test_a_point_is_added_where_a_cell_centre_misses_and_the_midpoints_do_not():
    # the bump is zero on every line of the first grid and 20 ps at the centre of its first cell
    def function(x, y):
        bump = 20e-12 * math.sin(math.pi * x) ** 2 * math.sin(math.pi * y) ** 2 if x < 1 and y < 1 else 0.0
        return (100e-12 * (1 + x + y) + bump, 50e-12)

    table = refine(function)
    assert table.index_1 == [0.0, 0.5, 1.0, 2.0]
    assert table.index_2 == [0.0, 0.5, 1.0, 2.0]
    assert table.added == {1: [0.5], 2: [0.5]}


def test_a_plane_needs_no_added_point():
    table = refine(lambda x, y: (100e-12 * (1 + x + 2 * y), 50e-12 * (1 + y)))
    assert table.added == {1: [], 2: []}
    assert table.checked == [16]


def test_refinement_stops_after_the_fixed_count_with_the_table_named():
    def step(x, y):
        return (100e-12 if x < 0.3 else 200e-12, 50e-12)

    with pytest.raises(tables.RefinementError, match="test table"):
        refine(step)


# histories of one side state

def history_table(values):
    """A table of one side state D=0 after one history a value, and a second side state D=1."""
    edges = [delay.Edge("CLK", "Q", "rise", "rise", (), "D=0", f"history {number}") for number in range(len(values))]
    edges.append(delay.Edge("CLK", "Q", "rise", "rise", (), "D=1", "history 0"))
    table = characterise.Table("test table", edges, (0.1, 0.2), (1.0, 2.0), False)
    for number, value in enumerate(list(values) + [(90e-12, 10e-12)]):
        for x in table.index_1:
            for y in table.index_2:
                table.values[(number, x, y)] = value
    return table


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_a_side_state_is_written_with_the_largest_delay_and_transition_over_its_histories(order):
    runs = [(100e-12, 42e-12), (103e-12, 39e-12)]
    table = history_table([runs[number] for number in order])
    assert list(table.groups()) == ["D=0", "D=1"]
    assert table.groups()["D=0"] == [0, 1]
    first = table.written(table.groups()["D=0"])
    assert first["delay"] == [[103e-12] * 2] * 2
    assert first["transition"] == [[42e-12] * 2] * 2
    assert table.written(table.groups()["D=1"])["transition"] == [[10e-12] * 2] * 2


def test_the_record_holds_one_table_a_side_state_and_one_a_history():
    table = history_table([(100e-12, 42e-12), (103e-12, 39e-12)])
    table.arc = {"pin": "Q", "related_pin": "CLK", "timing_type": "rising_edge", "timing_sense": "non_unate",
                 "when": None}
    table.arc_number, table.direction, table.still, table.refine = 0, "rise", [], False
    arc = characterise.record("cell", kit.corner("tt"), "header.lib", {}, [table], {})["arcs"][0]
    assert arc["states"] == ["D=0", "D=1"]
    assert [rows["transition"][0][0] for rows in arc["per_state"]] == [42e-12, 10e-12]
    assert arc["histories"] == [["history 0", "history 1"], ["history 0"]]
    assert [rows["delay"][0][0] for rows in arc["per_history"][0]] == [100e-12, 103e-12]


# the share of the bound that a check point of refinement must keep

@pytest.mark.parametrize("error, added", [(0.99e-12, False), (1.01e-12, True)])
def test_a_midpoint_just_inside_half_the_bound_adds_nothing_and_one_just_past_adds_its_line(error, added):
    # linear in y but for a bump of `error` at y = 1.5, the midpoint of the last interval of index_2;
    # the values stay under 40 ps, so the 2 ps floor is the bound and half of it 1 ps
    def function(x, y):
        return (10e-12 + 5e-12 * y + (error if y == 1.5 else 0.0), 10e-12)

    table = refine(function)
    assert (1.5 in table.index_2) == added


def test_a_bend_along_the_load_axis_adds_load_points_alone():
    # the transition bends along index_2 only, so the centres miss with the midpoints along index_2
    table = refine(lambda x, y: (100e-12 + 10e-12 * x, 20e-12 + 80e-12 * (1 - math.exp(-y / 0.5))))
    assert table.added[1] == []
    assert table.added[2]


@pytest.mark.parametrize("found, added", [
    # a centre with a miss along index_2 at its y adds y alone
    ([{"x": 0.5, "y": 1.5, "kind": "centre"}, {"x": 0.0, "y": 1.5, "kind": "midpoint"}], ([], [1.5])),
    # a centre with a miss along index_1 at its x adds x alone
    ([{"x": 0.5, "y": 1.5, "kind": "centre"}, {"x": 0.5, "y": 2.0, "kind": "midpoint"}], ([0.5], [])),
    # a centre that no midpoint explains adds both
    ([{"x": 0.5, "y": 1.5, "kind": "centre"}, {"x": 1.5, "y": 0.0, "kind": "midpoint"}], ([0.5, 1.5], [1.5])),
])
def test_a_missing_centre_adds_the_axis_of_the_midpoints_that_miss_beside_it(found, added):
    assert tables.additions([0.0, 1.0, 2.0], [0.0, 1.0, 2.0], found, by_lines=True) == added
    # without by_lines every coordinate off a grid line is added
    plain = tables.additions([0.0, 1.0, 2.0], [0.0, 1.0, 2.0], found)
    assert 0.5 in plain[0] and 1.5 in plain[1]
