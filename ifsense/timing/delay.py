# Delay and slew decks of one arc at one table point

import math
from dataclasses import dataclass

from ifsense import kit
from ifsense.spice import deck

VECTOR_STEP = 1e-9
SET_RAMP = 20e-12
SETTLE = 1e-9
SETTLE_PER_FARAD = 20e-9 / 1e-12
MAX_STEP = "20p"
# The largest step of the transient of each load: (largest load, step) in order, and MAX_STEP above
# them. The decks also set ngspice's charge tolerance (chgtol) to 1e-17 C, far below the 1 to 300 fC
# that the output moves: at ngspice's default of 1e-14 C the step control left the 20-80% time of
# sg13g2_dfrbpq_1 Q from CLK at ff (2.5074 ns input transition, 1 fF) 0.57 ps high and its delay
# 0.49 ps low at a 50 ps step, against a 0.5 ps step (probe decks from time zero in this checkout on
# commit d793b9e, 2026-12-22). tests/test_delay_step.py finds every figure of its decks within a
# tenth of the 5% / 2 ps bound of the figure at a 0.5 ps step.
LOAD_STEPS = ((10e-15, "5p"),)
# The measured ramp of a deck that starts from a saved state begins this long after time zero.
LEAD = 20e-12
SETTLED_SHARE = 0.05
END_MARGIN = 10e-12


class DelayError(Exception):
    pass


@dataclass(frozen=True)
class Edge:
    """One measured edge: the related pin's edge and the output's, with the side state that allows it."""
    pin: str
    output: str
    edge: str
    output_edge: str
    vectors: tuple
    state: str
    history: str = ""


def full_ramp(slew, header, edge):
    """The 0-100% time of a straight ramp whose slew-threshold time is `slew` seconds."""
    lower = header.fraction(f"slew_lower_threshold_pct_{edge}")
    upper = header.fraction(f"slew_upper_threshold_pct_{edge}")
    return slew * header.slew_derate / (upper - lower)


def settle(load):
    return SETTLE + SETTLE_PER_FARAD * load


def preload(vectors):
    """PWL corners (time, level) of each input for one vector a step with short ramps, and the final levels."""
    current = dict(vectors[0])
    points = {name: [(0.0, value)] for name, value in current.items()}
    for number, vector in enumerate(vectors[1:], start=1):
        for name, value in vector.items():
            if value == current[name]:
                continue
            time = number * VECTOR_STEP
            points[name] += [(time, current[name]), (time + SET_RAMP, value)]
            current[name] = value
    return points, current


def max_step(load):
    """The largest transient step for an output load in farads."""
    return next((step for limit, step in LOAD_STEPS if load <= limit), MAX_STEP)


def branch(measured, load):
    """The time at which the measured ramp starts after the vectors of an edge, with the output settled
    for load farads."""
    return (len(measured.vectors) - 1) * VECTOR_STEP + SET_RAMP + settle(load)


def state_nodes(circuit):
    """The nodes whose voltages a preload deck saves: the cell's outputs and every internal net of its instance."""
    nets = {net for device in circuit.transistors for net in (device.drain, device.gate, device.source)}
    return list(circuit.outputs) + [f"x1.{net}" for net in sorted(nets - set(circuit.ports) - circuit.supplies)]


def node_voltages(nodes, figures, where, error):
    """The (node, voltage) pairs of a preload deck's printed figures node0, node1, ..., every node once;
    a missing, extra or non-finite figure raises error."""
    names = [f"node{number}" for number in range(len(nodes))]
    if sorted(figures) != sorted(names):
        raise error(f"{where}: the preload deck printed {len(figures)} node voltages, not the {len(nodes)} of the cell")
    state = []
    for node, name in zip(nodes, names):
        value = figures[name]
        if not isinstance(value, float) or not math.isfinite(value):
            raise error(f"{where}: the preload deck printed {value!r} for {node}")
        state.append((node, f"{value:.6g}"))
    return tuple(state)


def render_preload(cell, circuit, netlist, corner, measured, load):
    """The preload deck of an edge: its vectors alone, with load farads on the output, run to the time
    at which the measured ramp starts, printing there the voltage of every node of state_nodes. It
    depends on neither the input transition nor the load of a table point, so one deck serves every
    point of a table."""
    corners, _ = preload(list(measured.vectors))
    vdd = corner.vdd
    sources = {name: " ".join(f"{time:.9g} {level * vdd:.6g}" for time, level in series) for name, series in corners.items()}
    missing = [pin for pin in circuit.inputs if pin not in sources]
    if missing:
        raise DelayError(f"{cell}: the sequence never sets {', '.join(missing)}")
    start = branch(measured, load)
    return deck.render(
        "delay_preload.sp", cell=cell, name=f"{measured.output} from {measured.pin} {measured.edge} at "
        f"{measured.state}, {measured.history or 'history'}", nodes=state_nodes(circuit),
        corner_lib=str(kit.corner_lib()), section=corner.section, temp=f"{corner.temp:g}", netlist=netlist,
        vdd=f"{vdd:g}", sources=[{"pin": pin, "pwl": sources[pin]} for pin in circuit.inputs],
        ports=circuit.instance_ports(), output=measured.output, load=f"{load:.6g}", step=MAX_STEP,
        stop=f"{start + END_MARGIN:.9g}", branch=f"{start:.9g}")


def render(cell, circuit, netlist, corner, header, measured, slew, loads, state):
    """A deck for one edge at one input transition and a list of output loads, in seconds and farads,
    from the state that the edge's preload deck saved: the (node, voltage) pairs of node_voltages.

    Every input holds the level that the vectors leave, and the measured ramp starts LEAD after
    time zero. The loads share one circuit and one model load. Each load's transient ends once its
    own output has settled after the edge, with its own largest step (max_step).
    """
    ramp = full_ramp(slew, header, measured.edge)
    _, levels = preload(list(measured.vectors))
    final = 1 if measured.edge == "rise" else 0
    missing = [pin for pin in circuit.inputs if pin not in levels]
    if missing:
        raise DelayError(f"{cell}: the sequence never sets {', '.join(missing)}")
    if levels[measured.pin] == final:
        raise DelayError(f"{measured.pin} already sits at {final} before its measured {measured.edge} edge")
    if not state:
        raise DelayError(f"{cell}: a delay deck needs the state that its preload deck saved")
    vdd = corner.vdd
    sources = {pin: f"0 {level * vdd:.6g}" for pin, level in levels.items()}
    sources[measured.pin] = (f"0 {levels[measured.pin] * vdd:.6g} {LEAD:.9g} {levels[measured.pin] * vdd:.6g} "
                             f"{LEAD + ramp:.9g} {final * vdd:.6g}")
    start = LEAD
    stops = [start + ramp + settle(value) for value in loads]
    rising = measured.output_edge == "rise"
    lower = header.fraction(f"slew_lower_threshold_pct_{measured.output_edge}") * vdd
    upper = header.fraction(f"slew_upper_threshold_pct_{measured.output_edge}") * vdd
    ports = circuit.instance_ports()
    return deck.render(
        "delay.sp", cell=cell, name=f"{measured.output} from {measured.pin} {measured.edge} at {measured.state}, "
        f"{measured.history or 'history'}, slew {slew:.6g} s", corner_lib=str(kit.corner_lib()), section=corner.section,
        temp=f"{corner.temp:g}", netlist=netlist, vdd=f"{vdd:g}",
        sources=[{"pin": pin, "pwl": sources[pin]} for pin in circuit.inputs], ports=ports, output=measured.output,
        initial=state, points=[f"{value:.6g}" for value in loads], steps=[max_step(value) for value in loads],
        stops=[f"{stop:.9g}" for stop in stops], ends=[f"{stop - END_MARGIN:.9g}" for stop in stops],
        pin=measured.pin, edge=measured.edge,
        trig=f"{header.fraction(f'input_threshold_pct_{measured.edge}') * vdd:.6g}",
        targ=f"{header.fraction(f'output_threshold_pct_{measured.output_edge}') * vdd:.6g}",
        output_edge=measured.output_edge, start=f"{start:.9g}",
        first=f"{(lower if rising else upper):.6g}", second=f"{(upper if rising else lower):.6g}",
    )


def result(figures, number, measured, corner, header, label):
    """Delay and slew in seconds of the deck's load `number`, after checking the output settled at both rails."""
    vdd = corner.vdd
    low, high = SETTLED_SHARE * vdd, (1 - SETTLED_SHARE) * vdd
    rising = measured.output_edge == "rise"
    before, after = figures[f"start_level_{number}"], figures[f"end_level_{number}"]
    if (rising and before > low) or (not rising and before < high):
        raise DelayError(f"{label}: {measured.output} sits at {before:.3f} V before the edge, not at its start rail")
    if (rising and after < high) or (not rising and after > low):
        raise DelayError(f"{label}: {measured.output} ends at {after:.3f} V, not settled at its final rail")
    return figures[f"delay_{number}"], figures[f"transition_{number}"] / header.slew_derate
