# The delay tables against plain transients after a history that the clock edge alone never leaves:
# sg13g2_sdfbbp_1 Q_N falling from SET_B at ff, after RESET_B asserted and released with CLK high.
# The levels at the edge are those of a clock-loaded state, but the charge left between stacked
# devices of the clocked inverters is not, and at ff (-40 C) it does not leak away before the edge.

from pathlib import Path

import pytest

from ifsense import kit
from ifsense.liberty import header as liberty_header
from ifsense.liberty import tables as liberty_tables
from ifsense.netlist import circuit as circuits
from ifsense.netlist import spice
from ifsense.spice import deck, runner
from ifsense.timing import tables

CASES = Path(__file__).resolve().parent / "cases"
CELL = "sg13g2_sdfbbp_1"
CORNER = "ff"
ARC = {"pin": "Q_N", "related_pin": "SET_B", "when": "CLK&RESET_B"}
# RESET_B asserted with CLK high, released a vector later with CLK still high, then SET_B falls
VECTORS = [{"CLK": 1, "D": 0, "SCD": 0, "SCE": 0, "RESET_B": 0, "SET_B": 1}, {"RESET_B": 1}]
VECTOR_STEP = 1e-9
SET_RAMP = 20e-12
SETTLE_BEFORE = 2e-9
SETTLE_AFTER = 1e-9
LOAD = 1e-15
STEP = "1p"
# a grid point of the committed tables and a point off the grid between two transitions
SLEWS = [2.5074e-9, 2.2e-9]
FIGURES = {"delay": "cell_fall", "transition": "fall_transition"}
CRITERIA = ("pass-fail", "pushout")


def direct_deck(cell, corner, output, pin, edge, output_edge, vectors, slew, loads):
    """A plain transient from time zero: one vector a VECTOR_STEP, SETTLE_BEFORE, then pin's straight
    ramp whose 20-80% time is slew, with each load in turn on output alone, at a STEP largest step."""
    header = liberty_header.read(kit.shipped_liberty(corner))
    vdd = corner.vdd
    levels, points = dict(vectors[0]), {name: [(0.0, level)] for name, level in vectors[0].items()}
    for number, vector in enumerate(vectors[1:], start=1):
        for name, level in vector.items():
            if level != levels[name]:
                points[name] += [(number * VECTOR_STEP, levels[name]), (number * VECTOR_STEP + SET_RAMP, level)]
                levels[name] = level
    start = (len(vectors) - 1) * VECTOR_STEP + SET_RAMP + SETTLE_BEFORE
    lower, upper = (header.fraction(f"slew_{side}_threshold_pct_{output_edge}") for side in ("lower", "upper"))
    ramp = slew * header.slew_derate / (upper - lower)
    final = 1 if edge == "rise" else 0
    assert levels[pin] == 1 - final
    points[pin] += [(start, 1 - final), (start + ramp, final)]
    circuit = circuits.build(spice.read(kit.cell_netlist())[cell])
    stop = start + ramp + SETTLE_AFTER
    first, second = (lower, upper) if output_edge == "rise" else (upper, lower)
    text = deck.render(
        "delay_direct.sp", folder=CASES, cell=cell, corner_lib=str(kit.corner_lib()), section=corner.section,
        temp=f"{corner.temp:g}", netlist=spice.subckt_text(kit.cell_netlist(), cell), vdd=f"{vdd:g}",
        sources=[{"pin": name, "pwl": " ".join(f"{time:.9g} {level * vdd:g}" for time, level in points[name])}
                 for name in circuit.inputs],
        ports=circuit.instance_ports(), output=output, loads=[f"{load:g}" for load in loads], step=STEP,
        stop=f"{stop:.9g}", pin=pin, edge=edge, output_edge=output_edge, half=f"{vdd / 2:g}", start=f"{start:.9g}",
        end=f"{stop - 10e-12:.9g}", first=f"{first * vdd:.6g}", second=f"{second * vdd:.6g}")
    return text, header


def direct_figures(figures, header, corner, output_edge, count):
    """(delay, transition) in seconds of each load of a direct deck, the output settled at both rails."""
    out = []
    for number in range(count):
        before, after = figures[f"start_level_{number}"], figures[f"end_level_{number}"]
        low, high = (before, after) if output_edge == "rise" else (after, before)
        assert low < 0.05 * corner.vdd and high > 0.95 * corner.vdd
        out.append((figures[f"delay_{number}"], figures[f"transition_{number}"] / header.slew_derate))
    return out


def direct(tmp_path, slew):
    """Delay and 20-80% fall time of Q_N in seconds after the history of VECTORS."""
    corner = kit.corner(CORNER)
    text, header = direct_deck(CELL, corner, "Q_N", "SET_B", "fall", "fall", VECTORS, slew, [LOAD])
    (delay, transition), = direct_figures(runner.run(text, tmp_path)["figures"], header, corner, "fall", 1)
    return {"delay": delay, "transition": transition}


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    return {slew: direct(tmp_path_factory.mktemp(f"slew{slew * 1e12:.0f}"), slew) for slew in SLEWS}


def committed(criterion, figure, slew):
    """The committed table of the conditional group at (slew, LOAD), in seconds."""
    path = kit.ROOT / "liberty" / criterion / CORNER / f"{CELL}.lib"
    header = liberty_header.read(path)
    time, capacitance = header.scale("time"), header.scale("capacitance")
    index_1, index_2, rows = liberty_tables.table(path, ARC, FIGURES[figure])
    return tables.interpolate(list(index_1), list(index_2), rows, slew / time, LOAD / capacitance) * time


@pytest.mark.parametrize("criterion", CRITERIA)
@pytest.mark.parametrize("slew", SLEWS)
@pytest.mark.parametrize("figure", ["delay", "transition"])
def test_the_committed_table_holds_after_the_reset_released_with_the_clock_high(measured, criterion, slew, figure):
    table, value = committed(criterion, figure, slew), measured[slew][figure]
    bound = max(tables.RELATIVE_BOUND * abs(value), tables.ABSOLUTE_BOUND)
    print(f"{criterion} {figure} at {slew * 1e9:g} ns: table {table * 1e12:.2f} ps, direct {value * 1e12:.2f} ps, "
          f"error {(table - value) * 1e12:+.2f} ps against {bound * 1e12:.2f} ps")
    assert abs(table - value) <= bound
