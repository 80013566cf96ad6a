# The transition tables inside the first load interval (1 to 23.4 fF of the header's load axis)
# against plain transients with a converged step, where the error of linear interpolation peaks at
# 4 to 10 fF rather than at the 12.2 fF midpoint. The direct figure is the largest over the group's
# side states and the histories that load each (stimulus.sequences), as the table is.

import pytest

from ifsense import kit
from ifsense.arcs import discover
from ifsense.liberty import header as liberty_header
from ifsense.liberty import tables as liberty_tables
from ifsense.netlist import spice
from ifsense.spice import pool
from ifsense.timing import stimulus, tables
from tests.test_delay_history import direct_deck, direct_figures

LOADS = [4e-15, 7e-15, 10e-15]
FIGURES = {"rise": "rise_transition", "fall": "fall_transition"}
# (corner, cell, output, related pin, timing type, when, output edge, input transition in s)
TABLES = [
    ("tt", "sg13g2_dlhrq_1", "Q", "RESET_B", "preset", "GATE&D", "rise", 2.2e-9),
    ("ss", "sg13g2_dfrbp_2", "Q_N", "RESET_B", "preset", None, "rise", 0.6e-9),
    ("ff", "sg13g2_dfrbp_2", "Q_N", "RESET_B", "preset", None, "rise", 0.6e-9),
    ("ff", "sg13g2_dfrbpq_1", "Q", "CLK", "rising_edge", None, "rise", 2.5074e-9),
]


def label(table):
    corner, cell, output, related, timing_type, when, edge, slew = table
    return f"{corner} {cell} {output}/{related} {timing_type}{' when ' + when if when else ''} {edge} {slew * 1e9:g} ns"


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    """The largest transition over the side states and histories of each table, at each load."""
    decks, where = [], {}
    for table in TABLES:
        corner_name, cell, output, related, timing_type, when, output_edge, slew = table
        corner = kit.corner(corner_name)
        netlist = kit.cell_netlist()
        found, _, facts = discover.analyse(spice.read(netlist)[cell], netlist)
        description, arcs, _ = discover.timing(found, facts)
        arc = next(arc for arc in arcs if (arc["pin"], arc["related_pin"], arc["timing_type"], arc["when"]) ==
                   (output, related, timing_type, when))
        for state in arc["side_states"]:
            for move in state["moves"]:
                if move[1] != output_edge:
                    continue
                for name, vectors in stimulus.sequences(found, facts, description, arc, state["levels"], move):
                    text, header = direct_deck(cell, corner, output, related, move[0], output_edge, vectors, slew,
                                               LOADS)
                    key = f"{label(table)} {state['levels']} {name}"
                    decks.append((key, text))
                    where[key] = (table, corner, header, output_edge)
    results = pool.run_decks(decks, jobs=None, desc="direct", build=tmp_path_factory.mktemp("build"))
    largest = {}
    for key, (table, corner, header, output_edge) in where.items():
        figures = direct_figures(results[key]["figures"], header, corner, output_edge, len(LOADS))
        for load, (_, transition) in zip(LOADS, figures):
            largest[(table, load)] = max(largest.get((table, load), 0.0), transition)
    return largest


def committed(table, criterion, load):
    corner_name, cell, output, related, _, when, output_edge, slew = table
    path = kit.ROOT / "liberty" / criterion / corner_name / f"{cell}.lib"
    header = liberty_header.read(path)
    time, capacitance = header.scale("time"), header.scale("capacitance")
    index_1, index_2, rows = liberty_tables.table(path, {"pin": output, "related_pin": related, "when": when},
                                                  FIGURES[output_edge])
    return tables.interpolate(list(index_1), list(index_2), rows, slew / time, load / capacitance) * time


@pytest.mark.parametrize("criterion", ["pass-fail", "pushout"])
@pytest.mark.parametrize("number, load", [(number, load) for number in range(len(TABLES)) for load in LOADS])
def test_the_committed_transition_holds_inside_the_first_load_interval(measured, criterion, number, load):
    table = TABLES[number]
    value, direct = committed(table, criterion, load), measured[(table, load)]
    bound = max(tables.RELATIVE_BOUND * abs(direct), tables.ABSOLUTE_BOUND)
    print(f"{label(table)} {criterion} {load * 1e15:g} fF: table {value * 1e12:.2f} ps, direct {direct * 1e12:.2f} ps, "
          f"error {(value - direct) * 1e12:+.2f} ps against {bound * 1e12:.2f} ps")
    assert abs(value - direct) <= bound
