# Setup and hold search decks of the flip-flops

from dataclasses import dataclass

from ifsense import kit
from ifsense.arcs.behaviour import _outputs
from ifsense.arcs.emit import Cell
from ifsense.spice import deck
from ifsense.timing import delay, search
from ifsense.timing.stimulus import walk

SCAN = 16
SEEDED_SCAN = 6
SEED_MARGIN = 40e-12
SEED_RAMP_SHARE = 0.3
WINDOW = 0.3e-9
SETTLE = 2e-9
PUSHOUT = 0.10
RAIL_SHARE = 0.1
UNSET = -1


class ConstraintError(Exception):
    pass


@dataclass(frozen=True)
class Search:
    """One constraint point: a pin's edge against the clock edge in one side state."""
    cell: str
    pin: str
    clock: str
    kind: str
    edge: str
    levels: tuple
    vectors: tuple
    expected: int
    output: str


def searches(found, facts, description, arc, port):
    """The searches of a setup or hold arc: both edges of the pin at every side state."""
    cell = Cell(found, facts, description)
    pin, clock = arc["pin"], arc["related_pin"]
    kind = arc["timing_type"].split("_")[0]
    out = []
    for state in arc["side_states"]:
        side = dict(state["levels"])
        for edge, (old, new) in (("rise", (0, 1)), ("fall", (1, 0))):
            captured = cell.stored({**side, pin: old if kind == "hold" else new})
            other = 1 - captured
            chosen = None
            for preload in (cell.load(value) for value in (0, 1)):
                vectors = preload + [{**side, pin: old, clock: 1 - cell.active}]
                if walk(vectors).get(pin) != old:
                    continue
                seen = _outputs(found, vectors)
                if seen[-1][port] != str(cell.shown(port, other)):
                    continue
                steps = [{pin: new}, {clock: cell.active}] if kind == "setup" else [{clock: cell.active}, {pin: new}]
                after = _outputs(found, vectors + steps)
                if after[-1][port] == str(cell.shown(port, captured)):
                    chosen = vectors
                    break
            if chosen is None:
                raise ConstraintError(f"{found.cell}: no sequence shows {pin} {kind} {edge} at {side} on {port}")
            out.append(Search(found.cell, pin, clock, kind, edge, tuple(sorted(side.items())), tuple(chosen),
                              cell.shown(port, captured), port))
    return out


def trial_names(steps, scan=SCAN):
    return ["r", *[f"s{number}" for number in range(scan)],
            *[f"{search.PREFIXES[criterion]}{step}" for criterion in search.CRITERIA for step in range(steps)]]


@dataclass(frozen=True)
class Timing:
    sources: list
    clock: float
    end: float
    scan: list
    steps: int
    width: float


def seeded_scan(boundaries, clock_ramp_change):
    """A short scan around a neighbouring point's validated boundaries (greatest failing, least passing).

    boundaries holds the boundaries of both criteria at the neighbour, and at the point before it
    where one is done, whose trend moves the scan. The scan reaches SEED_MARGIN plus a share of the
    change of the clock's full ramp beyond them on either side.
    """
    latest = boundaries[-1]
    low = min(edge for pair in latest.values() for edge in pair)
    high = max(edge for pair in latest.values() for edge in pair)
    margin = SEED_MARGIN + SEED_RAMP_SHARE * abs(clock_ramp_change)
    if len(boundaries) > 1:
        trend = [latest[name][0] - boundaries[-2][name][0] for name in latest]
        low += min(0.0, *trend)
        high += max(0.0, *trend)
        margin = SEED_MARGIN + max(abs(value) for value in trend) / 2
    low, high = low - margin, high + margin
    return [low + (high - low) * number / (SEEDED_SCAN - 1) for number in range(SEEDED_SCAN)]


def stimulus(found, corner, header, point, constrained_slew, related_slew, scan=None):
    """Sources of a trial: the preload, then the pin's edge at the offset parameter and the clock edge."""
    circuit = found.circuit
    vdd = corner.vdd
    pin_ramp = delay.full_ramp(constrained_slew, header, point.edge)
    clock_ramp = delay.full_ramp(related_slew, header, "rise")
    width = WINDOW + pin_ramp + clock_ramp
    full = [-width + 2 * width * number / (SCAN - 1) for number in range(SCAN)]
    if scan is None:
        scan = full
    elif min(scan) < full[0] or max(scan) > full[-1]:
        scan = [min(max(offset, full[0]), full[-1]) for offset in scan]
    steps = 0
    while (scan[1] - scan[0]) / 2 ** steps > search.RESOLUTION:
        steps += 1

    # preload with one vector a step, then the pin's edge at the offset and the clock edge
    vectors = list(point.vectors)
    corners, current = delay.preload(vectors)
    points = {name: [(time, f"{level * vdd:g}") for time, level in series] for name, series in corners.items()}
    loaded = (len(vectors) - 1) * delay.VECTOR_STEP + delay.SET_RAMP
    clock = loaded + 0.5e-9 + width + pin_ramp / 2 + clock_ramp / 2
    old = current[point.pin]
    sign = "-" if point.kind == "setup" else "+"
    points[point.pin] += [(f"{{{clock:.9g} {sign} offset - {pin_ramp / 2:.9g}}}", f"{old * vdd:g}"),
                          (f"{{{clock:.9g} {sign} offset + {pin_ramp / 2:.9g}}}", f"{(1 - old) * vdd:g}")]
    points[point.clock] += [(clock - clock_ramp / 2, f"{current[point.clock] * vdd:g}"),
                            (clock + clock_ramp / 2, f"{(1 - current[point.clock]) * vdd:g}")]
    sources = []
    for name in circuit.inputs:
        if name not in points:
            raise ConstraintError(f"{found.cell}: the sequence never sets {name}")
        text = " ".join(f"{time if isinstance(time, str) else f'{time:.9g}'} {value}" for time, value in points[name])
        sources.append({"pin": name, "pwl": text})
    return Timing(sources, clock, clock + width + pin_ramp + SETTLE, scan, steps, width)


def _common(found, netlist, corner, point, constrained_slew, related_slew, load, timing):
    ports = found.circuit.instance_ports()
    state = "&".join(f"{name}={level}" for name, level in point.levels) or "no side pin"
    return dict(
        kind=point.kind, cell=found.cell, corner_lib=str(kit.corner_lib()), section=corner.section,
        name=f"{point.pin} {point.edge} against {point.clock} at {state}, slews {constrained_slew:.6g} s and "
        f"{related_slew:.6g} s", temp=f"{corner.temp:g}", netlist=netlist, vdd=f"{corner.vdd:g}",
        sources=timing.sources, ports=ports, output=point.output, load=f"{load:.6g}", step=delay.MAX_STEP,
        stop=f"{timing.end + 0.1e-9:.9g}", half=f"{corner.vdd / 2:.6g}", end=f"{timing.end:.9g}",
        clock=f"{timing.clock:.9g}",
    )


def render(found, netlist, corner, header, point, constrained_slew, related_slew, load, scan=None):
    """A search deck: a reference trial, a fixed scan and a fixed-count bisection for each criterion."""
    timing = stimulus(found, corner, header, point, constrained_slew, related_slew, scan)
    vdd = corner.vdd
    settled = (f"q_end >= {(1 - RAIL_SHARE) * vdd:.6g}" if point.expected else f"q_end <= {RAIL_SHARE * vdd:.6g}")
    text = deck.render(
        "constraint.sp", **_common(found, netlist, corner, point, constrained_slew, related_slew, load, timing),
        trials=trial_names(timing.steps, len(timing.scan)), far=f"{timing.width:.9g}", settled=settled, limit=f"{1 + PUSHOUT:g}",
        unset=UNSET, scan=[f"{offset:.9g}" for offset in timing.scan], steps=timing.steps, prefixes=search.PREFIXES,
    )
    return text, timing.steps


def render_trial(found, netlist, corner, header, point, constrained_slew, related_slew, load, offset):
    """A plain transient at one offset that writes the output waveform, for a second look at a search."""
    timing = stimulus(found, corner, header, point, constrained_slew, related_slew)
    return deck.render(
        "constraint_trial.sp", **_common(found, netlist, corner, point, constrained_slew, related_slew, load, timing),
        offset=f"{offset:.9g}",
    ), timing
