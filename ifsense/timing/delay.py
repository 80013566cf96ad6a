# Delay and slew decks of one arc at one table point

from dataclasses import dataclass

from ifsense import kit
from ifsense.spice import deck

VECTOR_STEP = 1e-9
SET_RAMP = 20e-12
SETTLE = 1e-9
SETTLE_PER_FARAD = 20e-9 / 1e-12
MAX_STEP = "50p"
# The largest step of the transient of each load, finer where the output edge is fast: (largest load,
# step) in order, and MAX_STEP above them. With the 50 ps step for every load, the 20-80% slew of
# sg13g2_sdfbbp_1 Q_N from CLK when SCE at ss, 1.263 ns input slew and 1 fF, came out 42.25 ps against
# 39.66 ps with a 2 ps step, 2.6 ps (6.5%) high, and with 5 ps it is 39.79 ps; at 23.4 fF the 50 ps step
# gives 169.81 ps against 168.32 ps (0.9%), and the delays of that point moved by 0.2 ps at most (probe
# runs of 2026-12-21 on commit affb425). The 5 ps step of the lightest load costs a deck of
# sg13g2_dfrbpq_1 at tt with the header's seven loads about a fifth more CPU time.
LOAD_STEPS = ((10e-15, "5p"),)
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


def waveforms(vectors, pin, edge, ramp, vdd, settle_time):
    """PWL sources: one vector a step with short ramps, then the measured ramp after the output settles."""
    points, current = preload(vectors)
    start = (len(vectors) - 1) * VECTOR_STEP + SET_RAMP + settle_time
    final = 1 if edge == "rise" else 0
    if current[pin] == final:
        raise DelayError(f"{pin} already sits at {final} before its measured {edge} edge")
    points[pin] += [(start, current[pin]), (start + ramp, final)]
    text = {name: " ".join(f"{time:.9g} {value * vdd:.6g}" for time, value in series) for name, series in points.items()}
    return text, start


def max_step(load):
    """The largest transient step for an output load in farads."""
    return next((step for limit, step in LOAD_STEPS if load <= limit), MAX_STEP)


def render(cell, circuit, netlist, corner, header, measured, slew, loads):
    """A deck for one edge at one input slew and a list of output loads, in seconds and farads.

    The loads share one circuit and one model load, and the output settles for the largest of them
    before the edge. Each load's transient ends once its own output has settled after the edge, with
    its own largest step (max_step).
    """
    ramp = full_ramp(slew, header, measured.edge)
    load = max(loads)
    sources, start = waveforms(list(measured.vectors), measured.pin, measured.edge, ramp, corner.vdd, settle(load))
    missing = [pin for pin in circuit.inputs if pin not in sources]
    if missing:
        raise DelayError(f"{cell}: the sequence never sets {', '.join(missing)}")
    stops = [start + ramp + settle(value) for value in loads]
    vdd = corner.vdd
    rising = measured.output_edge == "rise"
    lower = header.fraction(f"slew_lower_threshold_pct_{measured.output_edge}") * vdd
    upper = header.fraction(f"slew_upper_threshold_pct_{measured.output_edge}") * vdd
    ports = circuit.instance_ports()
    return deck.render(
        "delay.sp", cell=cell, name=f"{measured.output} from {measured.pin} {measured.edge} at {measured.state}, "
        f"slew {slew:.6g} s", corner_lib=str(kit.corner_lib()), section=corner.section,
        temp=f"{corner.temp:g}", netlist=netlist, vdd=f"{vdd:g}",
        sources=[{"pin": pin, "pwl": sources[pin]} for pin in circuit.inputs], ports=ports, output=measured.output,
        points=[f"{value:.6g}" for value in loads], steps=[max_step(value) for value in loads],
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
