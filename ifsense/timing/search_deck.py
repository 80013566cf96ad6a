# Setup and hold search decks of the flip-flops

import math
from dataclasses import dataclass

from ifsense import kit
from ifsense.arcs.behaviour import _outputs
from ifsense.arcs.emit import Cell
from ifsense.netlist import simulate
from ifsense.spice import deck
from ifsense.timing import delay, search

SCAN = 16
SEED_WINDOW = 2e-12
PLANE_FLOOR = 1e-12
WINDOW = 0.3e-9
SETTLE = 2e-9
LEAD = 0.5e-9
PUSHOUT = 0.10
# The largest transient step of every search deck. At 5 ps every boundary of the time-step study (the
# smallest, middle and largest slews of one table of each deck kind at each corner) lay within 0.25 ps
# of its value at 2 ps, where 10 ps moved a clock gate storing 0 by 1.25 ps and 50 ps a flip-flop by 5 ps
MAX_STEP = "5p"
# The largest steps of a trial's transient run again, in turn, where ngspice stopped it short of the
# judged window's end. A trial of sg13g2_dfrbpq_1 D hold fall at tt, slews 1.5741 and 2.1963 ns, next to
# its boundary stopped with "Timestep too small" where the clock ramp ends, from time zero and from the
# saved state; at 2 ps both ran through, at 2.5 ps the one from time zero did not.
RETRY_STEPS = ("2p", "1p")


# A trial that starts from the saved preload state branches off this long after the last preload
# vector, half the lead before the earliest edge of any trial
BRANCH_LEAD = LEAD / 2


RAIL_SHARE = 0.1
UNSET = -1


class ConstraintError(Exception):
    pass


@dataclass(frozen=True)
class Search:
    """One constraint point: a pin's edge against the clock edge in one side state.

    judge names the criteria of the trial (JUDGES). node is the net that a clock gate storing 0 is
    judged on for pushout, and node_level the level at which it holds that 0.
    """
    cell: str
    pin: str
    clock: str
    kind: str
    edge: str
    levels: tuple
    vectors: tuple
    expected: int
    output: str
    judge: str = "flip-flop"
    node: str = None
    node_level: int = None


# The criteria of a trial by cell kind and stored value (see constraint_judge.sp):
#   flip-flop     the output settles at the stored value; pushout on the clock-to-output delay
#   latch-setup   the output settles at the stored value; pushout on the delay from the data edge
#   latch-hold    the output settles at the stored value; pushout on its peak excursion after the gate closes
#   gate-one      a clock gate storing 1: GCLK rises once and stays high to the end of the CLK-high
#                 phase; pushout on the CLK-to-GCLK delay
#   gate-zero     a clock gate storing 0: GCLK never leaves 10% of ground over the CLK-high phase;
#                 pushout on the stored enable node, which must stay within p of its level
JUDGES = ("flip-flop", "latch-setup", "latch-hold", "gate-one", "gate-zero")


def _chosen(found, cell, port, vectors_of, steps, before, after):
    """The first preload whose vectors leave the output at `before` and whose steps move it to `after`."""
    for preload in (cell.load(value) for value in (0, 1)):
        vectors = vectors_of(preload)
        seen = _outputs(found, vectors)
        if before is not None and seen[-1][port] != str(before):
            continue
        if _outputs(found, vectors + steps)[-1][port] == str(after):
            return vectors
    return None


def searches(found, facts, description, arc, port, node=None):
    """The searches of a setup or hold arc: both edges of the pin at every side state.

    A flip-flop and a clock gate wait with the clock inactive, and a latch with its gate open, for the
    closing edge. The output of a flip-flop or a latch shows the other value before the edges, but
    for the hold of a latch, which keeps the value that the output already shows. A clock gate's
    GCLK is low before the clock rises. node is a clock gate's stored enable node (the state node
    that discovery finds).
    """
    cell = Cell(found, facts, description)
    pin, clock = arc["pin"], arc["related_pin"]
    kind = arc["timing_type"].split("_")[0]
    waiting = cell.active if found.kind == "latch" else 1 - cell.active
    out = []
    for state in arc["side_states"]:
        side = dict(state["levels"])
        for edge, (old, new) in (("rise", (0, 1)), ("fall", (1, 0))):
            captured = cell.stored({**side, pin: old if kind == "hold" else new})
            shown = cell.shown(port, captured)
            steps = [{pin: new}, {clock: 1 - waiting}] if kind == "setup" else [{clock: 1 - waiting}, {pin: new}]

            def vectors_of(preload):
                return preload + [{**side, pin: old, clock: waiting}]

            judge, before, level = "flip-flop", cell.shown(port, 1 - captured), None
            if found.kind == "latch":
                judge = f"latch-{kind}"
                before = shown if kind == "hold" else before
            elif found.kind == "clock-gate":
                judge, before = ("gate-one" if captured else "gate-zero"), None
            chosen = _chosen(found, cell, port, vectors_of, steps, before, shown)
            if chosen is None:
                raise ConstraintError(f"{found.cell}: no sequence shows {pin} {kind} {edge} at {side} on {port}")
            if judge == "gate-zero":
                if node is None:
                    raise ConstraintError(f"{found.cell}: a clock gate storing 0 needs its stored enable node")
                settled = simulate.run(found.circuit, found.stages, list(chosen) + steps)[-1]
                if settled.get(node) not in ("0", "1"):
                    raise ConstraintError(f"{found.cell}: the stored enable node {node} is "
                                          f"{settled.get(node, 'missing')} at switch level")
                level = int(settled[node])
            out.append(Search(found.cell, pin, clock, kind, edge, tuple(sorted(side.items())), tuple(chosen),
                              shown, port, judge, node if judge == "gate-zero" else None, level))
    return out


def trial_names(scan, steps, resumed=False, swept=0, checked=0):
    """Trial names of a deck: the reference, the scan or else the anchor, and the bisection steps of each
    criterion. A deck that resumes a search has the bisection steps alone, with their own prefix, a
    deck that sweeps a band its swept offsets alone, and a check deck the reference and its trials."""
    if swept:
        return [f"{search.SWEPT}{number}" for number in range(swept)]
    if checked:
        return ["r", *[f"{search.CHECKED}{number}" for number in range(checked)]]
    if resumed:
        return [f"{search.RESUMED}{search.PREFIXES[criterion]}{step}" for criterion in search.CRITERIA
                for step in range(steps.get(criterion, 0))]
    return ["r", *([f"s{number}" for number in range(scan)] if scan else ["a"]),
            *[f"{search.PREFIXES[criterion]}{step}" for criterion in search.CRITERIA for step in range(steps[criterion])]]


@dataclass(frozen=True)
class Edge:
    """The constrained pin's PWL as numbers, of which the entries at times move with the offset."""
    pin: str
    values: list
    times: dict


@dataclass(frozen=True)
class Timing:
    """The times of a search's trials: the related pin's 50% crossing (clock), the end of the judged
    window, the half width of the offset range, the constrained pin's edge, the earliest time at which
    an edge of the trial starts (start) and the related pin's 0-100% ramp."""
    sources: list
    clock: float
    end: float
    width: float
    edge: Edge
    start: float = None
    ramp: float = None

    def pwl_at(self, offset):
        """The constrained pin's PWL with its edge at an offset in seconds."""
        values = list(self.edge.values)
        for index, (base, sign, half) in self.edge.times.items():
            values[index] = f"{base + sign * offset + half:.9g}"
        return " ".join(values)

    def moves(self, quantum):
        """Each moving entry of the PWL vector as an expression of the trial's lattice count, the variable n_now."""
        return [(index, f"{base:.9g} {'-' if sign < 0 else '+'} ($n_now) * {quantum} {'-' if half < 0 else '+'} "
                         f"{abs(half):.9g}") for index, (base, sign, half) in self.edge.times.items()]


def _steps(span):
    """Bisection steps that narrow a span of lattice steps (a power of two) to one step."""
    return max(0, math.ceil(math.log2(span))) if span > 1 else 0


def full_scan(width):
    """Every multiple of the scan spacing between -width and width, at most SCAN of them.

    The spacing is the least power of two of lattice steps that keeps the count within SCAN. An
    offset past width would move the pin's edge into the preload, so the scan stays inside.
    """
    span = 2 * width / search.RESOLUTION
    spacing = 2 ** _steps(span / (SCAN - 1))
    first = math.ceil(-width / search.RESOLUTION / spacing)
    last = math.floor(width / search.RESOLUTION / spacing)
    return [spacing * number for number in range(first, last + 1)], _steps(spacing)


def window(predicted, uncertainty):
    """A seeded window on the lattice: a power of two of lattice steps, at least SEED_WINDOW wide,
    that holds the predicted boundary with the uncertainty on either side."""
    low = math.floor((predicted - uncertainty) / search.RESOLUTION)
    high = math.ceil((predicted + uncertainty) / search.RESOLUTION)
    span = 2 ** _steps(max(SEED_WINDOW / search.RESOLUTION, high - low))
    low -= (span - (high - low)) // 2
    return (low, low + span), _steps(span)


def predict(done, i, j, index_1, index_2):
    """Predicted boundaries of grid point (i, j) from the validated boundaries of points done before it.

    done maps (i, j) to {criterion: (greatest failing, least passing)}. A point with its three
    neighbours (i-1, j), (i, j-1) and (i-1, j-1) done takes the bilinear extension of them. Its
    uncertainty is twice the largest gap to the extensions that also follow the change of the step
    along a row or a column from the row or column before, plus PLANE_FLOOR, or a quarter of the
    larger step between the neighbours where neither can be made. A point on the first row or column
    takes the straight-line extension of the two before it on its axis, with half the change that the
    extension added as the uncertainty. Returns None where no prediction can be made, and the point
    is then searched with the full scan.
    """
    out = {}
    for criterion in search.CRITERIA:
        value = {key: bounds[criterion][0] for key, bounds in done.items()}
        if (i - 1, j) in value and (i, j - 1) in value and (i - 1, j - 1) in value:
            row = value[(i, j - 1)] - value[(i - 1, j - 1)]
            guess = value[(i - 1, j)] + row
            bent = []
            if all(key in value for key in ((i - 2, j), (i - 2, j - 1))):
                steps = [value[(i - 1, j)] - value[(i - 1, j - 1)], value[(i - 2, j)] - value[(i - 2, j - 1)]]
                bent.append(value[(i, j - 1)] + _line([index_1[i - 1], index_1[i - 2]], steps, index_1[i]))
            if all(key in value for key in ((i, j - 2), (i - 1, j - 2))):
                steps = [row, value[(i, j - 2)] - value[(i - 1, j - 2)]]
                bent.append(value[(i - 1, j)] + _line([index_2[j - 1], index_2[j - 2]], steps, index_2[j]))
            if bent:
                uncertainty = 2 * max(abs(guess - other) for other in bent) + PLANE_FLOOR
            else:
                uncertainty = max(abs(row), abs(value[(i - 1, j)] - value[(i - 1, j - 1)])) / 4
        elif i >= 2 and all((i - back, j) in value for back in (1, 2)):
            slope = (value[(i - 1, j)] - value[(i - 2, j)]) / (index_1[i - 1] - index_1[i - 2])
            change = slope * (index_1[i] - index_1[i - 1])
            guess, uncertainty = value[(i - 1, j)] + change, abs(change) / 2
        elif j >= 2 and all((i, j - back) in value for back in (1, 2)):
            slope = (value[(i, j - 1)] - value[(i, j - 2)]) / (index_2[j - 1] - index_2[j - 2])
            change = slope * (index_2[j] - index_2[j - 1])
            guess, uncertainty = value[(i, j - 1)] + change, abs(change) / 2
        else:
            return None
        out[criterion] = (guess, uncertainty)
    return out


def _line(points, values, value):
    """The straight line through two points, at value."""
    (first, second), (low, high) = points, values
    return low + (high - low) * (value - first) / (second - first)


def _loaded(point):
    """The time at which the preload vectors of a point have all been applied."""
    return (len(point.vectors) - 1) * delay.VECTOR_STEP + delay.SET_RAMP


def branch_time(point):
    """The time of the preload at which every trial of a series that starts from the saved state branches off."""
    return _loaded(point) + BRANCH_LEAD


def stimulus(found, corner, header, point, constrained_slew, related_slew, least=None, saved=False):
    """Sources of a trial: the preload, then the pin's edge at the offset and the clock edge.

    The constrained pin's source is written at the reference offset, and its Edge gives the entries of
    its PWL vector that a trial moves. A trial that starts from the saved preload state (saved) has
    no preload: each source starts at the level that the preload leaves, and every time is counted
    from the branch time.

    The reference trial sits at an offset of width, WINDOW plus half of both full ramps, where the two
    edges lie WINDOW apart. The other
    trials reach down to the offset least (-width where it is not given). A setup deck ends SETTLE
    after its last edge. Every other time is the same in every deck of a point, because a hold
    boundary moved by up to 2.5 ps when the clock edge was placed earlier in the transient.
    """
    circuit = found.circuit
    vdd = corner.vdd
    # preload with one vector a step, then the pin's edge at the offset and the clock edge, which rises
    # but for the closing edge of a latch
    vectors = list(point.vectors)
    corners, current = delay.preload(vectors)
    pin_ramp = delay.full_ramp(constrained_slew, header, point.edge)
    clock_ramp = delay.full_ramp(related_slew, header, "fall" if current[point.clock] else "rise")
    width = WINDOW + pin_ramp / 2 + clock_ramp / 2
    least = -width if least is None else max(-width, least)
    points = {name: [(time, f"{level * vdd:g}") for time, level in series] for name, series in corners.items()}
    loaded = _loaded(point)
    if saved:
        points = {name: [(0.0, f"{level * vdd:g}")] for name, level in current.items()}
        loaded -= branch_time(point)
    clock = loaded + LEAD + width + pin_ramp / 2 + clock_ramp / 2
    if point.kind == "setup":
        end = clock + max(clock_ramp / 2, -least + pin_ramp / 2) + SETTLE
    else:
        end = clock + width + pin_ramp + SETTLE
    old = current[point.pin]
    sign = -1 if point.kind == "setup" else 1
    # The judged window opens at the clock's 50% crossing, where a stored node can still be settling, so
    # a corner there puts a time point on it. Without it the peak excursion of a clock gate's stored
    # enable node was the first time point after the crossing and jumped by 50 mV between offsets.
    points[point.clock] += [(clock - clock_ramp / 2, f"{current[point.clock] * vdd:g}"),
                            (clock, f"{vdd / 2:g}"),
                            (clock + clock_ramp / 2, f"{(1 - current[point.clock]) * vdd:g}")]
    sources = []
    for name in circuit.inputs:
        if name not in points:
            raise ConstraintError(f"{found.cell}: the sequence never sets {name}")
        sources.append({"pin": name, "pwl": " ".join(f"{time:.9g} {value}" for time, value in points[name])})

    # the pin's edge as two entries of its PWL vector that each trial sets from the offset
    values = [item for time, value in points[point.pin] for item in (f"{time:.9g}", value)]
    times = {len(values): (clock, sign, -pin_ramp / 2), len(values) + 2: (clock, sign, pin_ramp / 2)}
    values += ["0", f"{old * vdd:g}", "0", f"{(1 - old) * vdd:g}"]
    timing = Timing(sources, clock, end, width, Edge(point.pin, values, times), loaded + LEAD, clock_ramp)
    far = round(width / search.RESOLUTION)
    for source in sources:
        if source["pin"] == point.pin:
            source["pwl"] = timing.pwl_at(far * search.RESOLUTION)
    return timing


def state_nodes(found):
    """The nodes whose voltages a preload deck saves: the cell's outputs and every internal net of its instance."""
    return delay.state_nodes(found.circuit)


def render_preload(found, netlist, corner, point, load, step=None):
    """The preload deck of a series: its vectors alone, run to the branch time, printing the voltage of
    every node of state_nodes there. It depends on neither slew, so one deck serves every grid point.
    step is the transient's largest time step (MAX_STEP where it is not given)."""
    vectors = list(point.vectors)
    corners, _ = delay.preload(vectors)
    vdd = corner.vdd
    sources = [{"pin": name, "pwl": " ".join(f"{time:.9g} {level * vdd:g}" for time, level in corners[name])}
               for name in found.circuit.inputs]
    branch = branch_time(point)
    state = "&".join(f"{name}={level}" for name, level in point.levels) or "no side pin"
    return deck.render(
        "constraint_preload.sp", kind=point.kind, cell=found.cell,
        name=f"{point.pin} {point.edge} against {point.clock} at {state}, storing {point.expected}",
        nodes=state_nodes(found), corner_lib=str(kit.corner_lib()), section=corner.section, temp=f"{corner.temp:g}",
        netlist=netlist, vdd=f"{vdd:g}", sources=sources, ports=found.circuit.instance_ports(),
        output=point.output, load=f"{load:.6g}", step=step or MAX_STEP, stop=f"{branch + 10e-12:.9g}",
        branch=f"{branch:.9g}")


def saved_state(found, figures, where):
    """The (node, voltage) pairs of a preload deck's printed figures, every node of state_nodes once."""
    return delay.node_voltages(state_nodes(found), figures, where, ConstraintError)


def _common(found, netlist, corner, point, constrained_slew, related_slew, load, timing, step=None):
    ports = found.circuit.instance_ports()
    vdd = corner.vdd
    settled = f"q_end >= {(1 - RAIL_SHARE) * vdd:.6g}" if point.expected else f"q_end <= {RAIL_SHARE * vdd:.6g}"
    if point.judge not in JUDGES:
        raise ConstraintError(f"{found.cell}: unknown criteria {point.judge!r}")
    judged = {"flip-flop": {}, "latch-setup": {"since": f"{timing.start:.9g}"}, "gate-one": {},
              "latch-hold": {"excursion": f"{vdd:g} - q_low" if point.expected else "q_high"},
              "gate-zero": {"rise_start": f"{timing.clock - timing.ramp / 2:.9g}", "node": f"x1.{point.node}",
                            "node_excursion": f"{vdd:g} - n_low" if point.node_level else "n_high"}}[point.judge]
    may_fail = {"flip-flop": "t_last", "latch-setup": "t_last", "latch-hold": "", "gate-one": "t_last t_high t_drop t_back",
                "gate-zero": ""}[point.judge]
    state = "&".join(f"{name}={level}" for name, level in point.levels) or "no side pin"
    return dict(
        kind=point.kind, cell=found.cell, corner_lib=str(kit.corner_lib()), section=corner.section,
        name=f"{point.pin} {point.edge} against {point.clock} at {state}, slews {constrained_slew:.6g} s and "
        f"{related_slew:.6g} s", temp=f"{corner.temp:g}", netlist=netlist, vdd=f"{corner.vdd:g}",
        sources=timing.sources, ports=ports, output=point.output, load=f"{load:.6g}", step=step or MAX_STEP,
        retries=RETRY_STEPS,
        stop=f"{timing.end + 0.1e-9:.9g}", half=f"{corner.vdd / 2:.6g}", end=f"{timing.end:.9g}",
        clock=f"{timing.clock:.9g}", quantum=f"{search.RESOLUTION:.9g}", edge=timing.edge,
        moves=timing.moves(f"{search.RESOLUTION:.9g}"), settled=settled, limit=f"{1 + PUSHOUT:g}",
        rule=point.judge, may_fail=may_fail, high_level=f"{(1 - RAIL_SHARE) * vdd:.6g}",
        low_level=f"{RAIL_SHARE * vdd:.6g}", excursion_limit=f"{PUSHOUT * vdd:.6g}", **judged,
    )


@dataclass(frozen=True)
class Plan:
    timing: Timing
    scan: list
    windows: dict
    steps: dict
    anchor: int = None


def plan(found, corner, header, point, constrained_slew, related_slew, seeds=None, saved=False):
    """The trials of a search: without seeds a fixed scan, with seeds (a mapping of each criterion to
    its predicted boundary and uncertainty in seconds) a window for each criterion and an anchor
    trial WINDOW below the lowest window, and the transient that they need. The anchor must fail, so
    the log of a seeded search is checked for monotone outcomes from there to the reference trial.
    saved counts the times of a search that starts from the saved preload state from its branch time."""
    width = stimulus(found, corner, header, point, constrained_slew, related_slew).width
    if seeds is None:
        scan, step = full_scan(width)
        return Plan(stimulus(found, corner, header, point, constrained_slew, related_slew, saved=saved), scan, {},
                    {criterion: step for criterion in search.CRITERIA})
    windows, steps = {}, {}
    for criterion in search.CRITERIA:
        windows[criterion], steps[criterion] = window(*seeds[criterion])
    anchor = max(min(low for low, _ in windows.values()) - round(WINDOW / search.RESOLUTION),
                 math.ceil(-width / search.RESOLUTION))
    timing = stimulus(found, corner, header, point, constrained_slew, related_slew, anchor * search.RESOLUTION,
                      saved=saved)
    return Plan(timing, [], windows, steps, anchor)


@dataclass(frozen=True)
class Resume:
    """A search resumed where its bracket did not close: the reference delay as ngspice printed it in
    the search, and a window (lattice counts) for each criterion still open."""
    reference: str
    windows: dict


@dataclass(frozen=True)
class Sweep:
    """Every lattice count from low to high, run on the timing of a search whose log was not monotone
    within a band, against the reference delay of that search as ngspice printed it."""
    reference: str
    low: int
    high: int

    @property
    def counts(self):
        return list(range(self.low, self.high + 1))


def render(found, netlist, corner, header, point, constrained_slew, related_slew, load, seeds=None, step=None,
           resume=None, sweep=None, state=None, check=None):
    """A search deck: a reference trial, then a fixed-count bisection for each criterion.

    Without seeds the bisections start from the brackets of a fixed scan, and with seeds each starts
    from its window. step is the transient's largest time step (MAX_STEP where it is not given). A deck that resumes a seeded search
    runs on the timing that its seeds planned, with the search's reference delay and no reference or
    anchor trial, and bisects the windows of resume alone. A deck that sweeps a band runs on the
    timing of the search with the seeds given, against its reference delay, and runs every count of
    sweep in turn. A check deck runs the reference trial and then a trial at each lattice count of
    check, on the timing that its seeds plan. With state, the (node, voltage) pairs that the series'
    preload deck saved, every trial starts from that state at the branch time. Returns the deck and
    the bisection steps of each criterion.
    """
    if sum(given is not None for given in (resume, sweep, check)) > 1:
        raise ConstraintError(f"{found.cell}: a deck resumes a search, sweeps its band or checks a point, one at most")
    planned = plan(found, corner, header, point, constrained_slew, related_slew, seeds, saved=state is not None)
    timing = planned.timing
    windows, steps, prefixes = planned.windows, planned.steps, search.PREFIXES
    if resume is not None:
        if seeds is None:
            raise ConstraintError(f"{found.cell}: only a seeded search is resumed")
        windows = dict(resume.windows)
        steps = {criterion: _steps(high - low) for criterion, (low, high) in windows.items()}
        prefixes = {criterion: search.RESUMED + prefix for criterion, prefix in search.PREFIXES.items()}
    if sweep is not None or check is not None:
        windows, steps = {}, {}
    reference = resume.reference if resume else sweep.reference if sweep else None
    swept = sweep.counts if sweep else list(check) if check else []
    text = deck.render(
        "constraint.sp", **_common(found, netlist, corner, point, constrained_slew, related_slew, load, timing, step),
        trials=trial_names(len(planned.scan), steps, resume is not None, len(swept) if sweep else 0,
                           len(swept) if check else 0),
        far=round(timing.width / search.RESOLUTION), unset=UNSET, scan=[] if swept else planned.scan,
        windows=windows, anchor=planned.anchor, steps=steps, criteria=search.CRITERIA, prefixes=prefixes,
        reference=reference, swept=swept, swept_prefix=search.SWEPT if sweep else search.CHECKED,
        initial=state or (),
    )
    return text, steps


def render_single(found, netlist, corner, header, point, constrained_slew, related_slew, load, seeds, label, count,
                  reference, step=None):
    """One trial of a search in a deck of its own: the pin's edge written in the netlist at count
    lattice steps, on the timing of the search planned with seeds, judged by the search deck's own
    text against the reference delay as ngspice printed it."""
    timing = plan(found, corner, header, point, constrained_slew, related_slew, seeds).timing
    values = _common(found, netlist, corner, point, constrained_slew, related_slew, load, timing, step)
    values["sources"] = sources_at(timing, count * search.RESOLUTION)
    return deck.render("constraint_single.sp", **values, label=label, lattice=f"{count:.12g}", reference=reference)


def sources_at(timing, offset):
    """The sources of a deck with the constrained pin's edge written at an offset in seconds."""
    return [{**source, "pwl": timing.pwl_at(offset)} if source["pin"] == timing.edge.pin else source
            for source in timing.sources]


def render_trial(found, netlist, corner, header, point, constrained_slew, related_slew, load, offset):
    """A plain transient at one offset that writes the output waveform, for a second look at a search."""
    timing = stimulus(found, corner, header, point, constrained_slew, related_slew)
    values = _common(found, netlist, corner, point, constrained_slew, related_slew, load, timing)
    values["sources"] = sources_at(timing, offset)
    return deck.render("constraint_trial.sp", **values), timing
