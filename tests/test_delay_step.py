# The largest transient step of the delay decks: every figure of a deck at the steps of delay.max_step
# against the same deck at a 0.5 ps step

import pytest

from ifsense import kit
from ifsense.arcs import discover
from ifsense.liberty import header as liberty_header
from ifsense.netlist import spice
from ifsense.spice import pool
from ifsense.timing import delay, stimulus, tables

FINE_STEP = "0.5p"
# a figure at the product's steps lies within this share of the 5% / 2 ps bound of the fine figure
AGREE_SHARE = 0.1
LOADS = [1e-15, 4e-15, 7e-15, 10e-15, 12.2e-15, 23.4e-15, 108e-15, 300e-15]
# (cell, corner, output, related pin, timing type, when, output edge, input transition in s): a fast
# output at ff, the slow scan output at ss, and a preset at ss
CASES = [
    ("sg13g2_dfrbpq_1", "ff", "Q", "CLK", "rising_edge", None, "rise", 2.5074e-9),
    ("sg13g2_sdfbbp_1", "ss", "Q_N", "CLK", "rising_edge", "SCE", "rise", 1.263e-9),
    ("sg13g2_dfrbp_2", "ss", "Q_N", "RESET_B", "preset", None, "rise", 0.6e-9),
]


@pytest.mark.parametrize("load, step", [
    (1e-15, "5p"), (10e-15, "5p"), (10.001e-15, "20p"), (300e-15, "20p"),
])
def test_the_step_of_each_load(load, step):
    assert delay.max_step(load) == step


def edge_of(case):
    """The first edge of an arc, after its first history, as discovery gives it."""
    cell, _, output, related, timing_type, when, output_edge, _ = case
    netlist = kit.cell_netlist()
    found, _, facts = discover.analyse(spice.read(netlist)[cell], netlist)
    description, arcs, _ = discover.timing(found, facts)
    arc = next(arc for arc in arcs if (arc["pin"], arc["related_pin"], arc["timing_type"], arc["when"]) ==
               (output, related, timing_type, when))
    state, move = next((state, move) for state in arc["side_states"] for move in state["moves"] if move[1] == output_edge)
    name, vectors = stimulus.sequences(found, facts, description, arc, state["levels"], move)[0]
    text = "&".join(f"{pin}={level}" for pin, level in sorted(state["levels"].items()))
    return found, delay.Edge(related, output, move[0], output_edge, tuple(vectors), text, name)


def test_each_load_of_a_deck_runs_at_its_own_step_and_ends_once_its_output_settles():
    cell, corner_name, slew = CASES[1][0], CASES[1][1], CASES[1][7]
    corner = kit.corner(corner_name)
    header = liberty_header.read(kit.shipped_liberty(corner))
    found, edge = edge_of(CASES[1])
    text = delay.render(cell, found.circuit, spice.subckt_text(kit.cell_netlist(), cell), corner, header, edge, slew,
                        [300e-15, 1e-15], (("Q_N", "0"),))
    trans = [line.split()[1:] for line in text.splitlines() if line.startswith("tran ")]
    ends = [float(line.split("at=")[1]) for line in text.splitlines() if line.startswith("meas tran end_level_")]
    assert [step for step, _ in trans] == ["20p", "5p"]
    stops = [float(stop) for _, stop in trans]
    assert stops[0] - stops[1] == pytest.approx(delay.settle(300e-15) - delay.settle(1e-15), rel=1e-6, abs=0)
    assert ends == pytest.approx([stop - delay.END_MARGIN for stop in stops], rel=1e-9)


@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    """Delay and transition of every load of each case at the product's steps and at FINE_STEP."""
    build = tmp_path_factory.mktemp("build")
    decks, where = [], {}
    for case in CASES:
        cell, corner_name, slew = case[0], case[1], case[7]
        corner = kit.corner(corner_name)
        header = liberty_header.read(kit.shipped_liberty(corner))
        found, edge = edge_of(case)
        netlist = spice.subckt_text(kit.cell_netlist(), cell)
        preload = delay.render_preload(cell, found.circuit, netlist, corner, edge, max(LOADS))
        saved = pool.run_decks([("preload", preload)], jobs=1, build=build)["preload"]["figures"]
        state = delay.node_voltages(delay.state_nodes(found.circuit), saved, "preload", delay.DelayError)
        for name, steps in (("rule", None), ("fine", FINE_STEP)):
            text = delay.render(cell, found.circuit, netlist, corner, header, edge, slew, LOADS, state)
            if steps is not None:
                text = "\n".join(f"tran {steps} {line.split()[2]}" if line.startswith("tran ") else line
                                 for line in text.splitlines())
            label = f"{cell} {corner_name} {name}"
            decks.append((label, text))
            where[label] = (case, edge, corner, header, name)
    results = pool.run_decks(decks, jobs=None, desc="step study", build=build)
    out = {}
    for label, (case, edge, corner, header, name) in where.items():
        out[(case, name)] = [delay.result(results[label]["figures"], number, edge, corner, header, label)
                             for number in range(len(LOADS))]
    return out


@pytest.mark.parametrize("case", CASES, ids=[f"{case[0]}-{case[1]}" for case in CASES])
def test_every_figure_at_the_steps_of_each_load_lies_within_a_tenth_of_the_bound_of_the_fine_step(figures, case):
    for load, rule, fine in zip(LOADS, figures[(case, "rule")], figures[(case, "fine")]):
        for name, value, reference in zip(("delay", "transition"), rule, fine):
            bound = max(tables.RELATIVE_BOUND * abs(reference), tables.ABSOLUTE_BOUND)
            print(f"{case[0]} {case[1]} {load * 1e15:g} fF {name}: {value * 1e12:.3f} ps against "
                  f"{reference * 1e12:.3f} ps, {abs(value - reference) / bound:.3f} of the bound")
            assert abs(value - reference) <= AGREE_SHARE * bound
