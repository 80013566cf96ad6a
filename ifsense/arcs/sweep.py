# Exhaustive edge sweep

import datetime
import json
import sys
from collections import deque
from pathlib import Path

import numpy

from ifsense import kit, pending
from ifsense.arcs import compare, confirm, discover, emit, logic
from ifsense.netlist import simulate, spice
from ifsense.spice import deck, pool

STEPS_PER_DECK = 120
PRINT_STEP = "50p"

# A largest step that divides the 2 ns step lands a hair before the next input edge, where ngspice stops
# with timestep too small (seen at 20 ps on sg13g2_sdfbbp_1), so the largest step divides neither 2 ns nor the ramp
MAX_STEP = "43p"
PAIRS_PER_LINE = 6
FLIP = {"0": "1", "1": "0"}
EDGE = {"1": "rise", "0": "fall"}
MOVES = ("rise", "fall", "glitch", "unknown")
OUTPUT_MOVES = {"rising_edge": ("rise", "fall"), "falling_edge": ("rise", "fall"), "combinational": ("rise", "fall"),
                "combinational_rise": ("rise",), "combinational_fall": ("fall",), "clear": ("fall",), "preset": ("rise",)}
PIN_EDGES = {"rising_edge": ("rise",), "falling_edge": ("fall",)}


class SweepError(Exception):
    pass


def move(before, middle, after):
    """Switch-level move of a net over one edge: rise, fall, glitch, unknown, or None where it holds."""
    if before == middle == after:
        return None
    if before in "01" and after in "01":
        if before != after:
            return EDGE[after]
        return "glitch"
    return "unknown"


class Graph:
    """Reachable switch-level states of a cell and every single-pin edge out of each."""

    def __init__(self, found, preload):
        self.found = found
        circuit = found.circuit
        self.inputs, self.outputs = list(circuit.inputs), list(circuit.outputs)
        self.preload = preload
        first = simulate.run(circuit, found.stages, preload)[-1]
        self.nets = sorted(first)
        self.root = self.key(first)
        self.states = {self.root: first}
        self.edges = {}

        # settle each edge twice: with the pin at its new level, and at X for the moves on the way
        queue = deque([self.root])
        while queue:
            key = queue.popleft()
            values = self.states[key]
            levels = {pin: values[pin] for pin in self.inputs}
            for pin in self.inputs:
                after = simulate.settle(circuit, found.stages, {**levels, pin: FLIP[levels[pin]]}, values)
                middle = simulate.settle(circuit, found.stages, {**levels, pin: "X"}, values)
                target = self.key(after)
                moves = {port: move(values[port], middle[port], after[port]) for port in self.outputs}
                self.edges[(key, pin)] = {"to": target, "moves": moves}
                if target not in self.states:
                    self.states[target] = after
                    queue.append(target)

    def key(self, values):
        return tuple(values[net] for net in self.nets)

    def levels(self, key):
        values = self.states[key]
        return {pin: int(values[pin]) for pin in self.inputs}

    def edge(self, key, pin):
        return EDGE[FLIP[self.states[key][pin]]]

    def path(self, start, goal):
        """The shortest run of steps (state, pin) from `start` to a state that `goal` accepts, or None."""
        if goal(start):
            return []
        parents = {start: None}
        queue = deque([start])
        while queue:
            key = queue.popleft()
            for pin in self.inputs:
                target = self.edges[(key, pin)]["to"]
                if target in parents:
                    continue
                parents[target] = (key, pin)
                if goal(target):
                    steps = []
                    while parents[target] is not None:
                        steps.append(parents[target])
                        target = parents[target][0]
                    return steps[::-1]
                queue.append(target)
        return None

    def walk(self):
        """Runs of steps, each run from the root, that take every edge at least once."""
        untried = {key: list(self.inputs) for key in self.states}
        runs, steps, current = [], [], self.root
        while any(untried.values()):

            # go to the nearest state with an untried edge and take that edge
            path = self.path(current, lambda key: bool(untried[key]))
            if path is None:
                if current == self.root:
                    raise SweepError(f"{self.found.cell}: states with untried edges are not reached from the preload")
                runs.append(steps)
                steps, current = [], self.root
                continue
            for key, pin in path:
                if pin in untried[key]:
                    untried[key].remove(pin)
                current = self.edges[(key, pin)]["to"]
            steps += path + [(current, untried[current].pop(0))]
            current = self.edges[steps[-1]]["to"]
        if steps:
            runs.append(steps)
        return runs


def decks(graph, steps_per_deck=STEPS_PER_DECK):
    """Share the walk out into decks, each of which replays the preload and a path from the root first."""
    found = []
    for run in graph.walk():
        for first in range(0, len(run), steps_per_deck):
            share = run[first:first + steps_per_deck]
            steps = graph.path(graph.root, lambda key: key == share[0][0]) + share
            vectors = [dict(vector) for vector in graph.preload]
            vectors += [{pin: int(FLIP[graph.states[key][pin]])} for key, pin in steps]
            found.append({"name": f"{graph.found.cell}/{len(found)}", "steps": steps, "first": len(graph.preload),
                          "vectors": vectors})
    return found


def _lines(pwl):
    numbers = pwl.split()
    width = 2 * PAIRS_PER_LINE
    return [" ".join(numbers[start:start + width]) for start in range(0, len(numbers), width)]


def render(found, sweep_deck, corner, netlist_path):
    circuit = found.circuit
    sources = confirm.waveforms(sweep_deck["vectors"], None, corner.vdd)
    return deck.render(
        "sweep.sp", cell=found.cell, name=sweep_deck["name"], corner_lib=str(kit.corner_lib()), section=corner.section,
        temp=corner.temp, vdd=corner.vdd, netlist=spice.subckt_text(netlist_path, found.cell),
        sources=[{"pin": pin, "lines": _lines(sources[pin])} for pin in circuit.inputs], ports=circuit.instance_ports(),
        outputs=list(circuit.outputs), load=confirm.LOAD, print_step=PRINT_STEP, max_step=MAX_STEP,
        stop=f"{len(sweep_deck['vectors']) * confirm.STEP:.6g}",
    )


def step_figures(time, voltage, start, vdd):
    """Levels of an output over one step: at the edge, at the sample before the next, the extremes between (the
    peak is the one toward the other rail), and the delay to the first crossing of half the supply in the step,
    timed from the middle of the input ramp."""
    end = start + confirm.STEP - confirm.SAMPLE_BEFORE_END
    if start < time[0] or end > time[-1]:
        raise SweepError(f"the table runs from {time[0] * 1e9:.4g} ns to {time[-1] * 1e9:.4g} ns, short of the step "
                         f"from {start * 1e9:.4g} ns to {end * 1e9:.4g} ns")
    inside = (time > start) & (time < end)
    times = numpy.concatenate(([start], time[inside], [end]))
    values = numpy.concatenate((numpy.interp([start], time, voltage), voltage[inside], numpy.interp([end], time, voltage)))
    above = values > vdd / 2
    crossings = numpy.nonzero(above[1:] != above[:-1])[0]
    delay = None
    if len(crossings):
        index = crossings[0]
        share = (vdd / 2 - values[index]) / (values[index + 1] - values[index])
        delay = float(times[index] + share * (times[index + 1] - times[index]) - start - confirm.RAMP / 2)
    low, high = float(values.min()), float(values.max())
    return {"start": float(values[0]), "end": float(values[-1]), "low": low, "high": high,
            "peak": high if values[0] < vdd / 2 else low, "delay": delay}


def shown(figures, vdd):
    """The move that ngspice shows: rise, fall, glitch (half the supply crossed and back), or None."""
    before, after = confirm.level(figures["start"], vdd), confirm.level(figures["end"], vdd)
    if "X" in (before, after):
        raise SweepError(f"the output goes from {figures['start']:.3f} V to {figures['end']:.3f} V, "
                         f"off the rails, so the step cannot be judged")
    if before != after:
        return EDGE[after]
    crossed = figures["high"] > vdd / 2 if before == "0" else figures["low"] < vdd / 2
    return "glitch" if crossed else None


def judge(switch, visits, vdd):
    """Verdicts (move, verdict, figures) of one output over one edge, from its switch-level move and the
    ngspice figures of each visit of that edge.

    A move is confirmed where ngspice shows it at any visit. A move that ngspice shows and the switch
    level does not is kept as seen in ngspice only, so that it is covered like a confirmed one.
    """
    seen = [(shown(figures, vdd), figures) for figures in visits]
    if not seen:
        raise SweepError("the edge was never run in ngspice")
    found = []
    if switch is not None:
        matching = [figures for moved, figures in seen if moved == switch]
        found.append((switch, "confirmed", matching[0]) if matching else (switch, "not confirmed", seen[0][1]))
    for moved, figures in seen:
        if moved not in (None, switch) and moved not in [item[0] for item in found]:
            found.append((moved, "ngspice only", figures))
    return found


def allows(arc, event):
    """Whether an emitted arc covers an output event (see the README, section Edge sweep)."""
    kind = arc["timing_type"]
    if kind not in OUTPUT_MOVES or arc["pin"] != event["output"] or arc["related_pin"] != event["pin"]:
        return False
    if event["edge"] not in PIN_EDGES.get(kind, ("rise", "fall")):
        return False
    moves = ("rise", "fall") if event["move"] == "glitch" else (event["move"],)
    for output_move in moves:
        if output_move not in OUTPUT_MOVES[kind]:
            return False
        if arc["timing_sense"] == "positive_unate" and output_move != event["edge"]:
            return False
        if arc["timing_sense"] == "negative_unate" and output_move == event["edge"]:
            return False
    if not arc.get("when"):
        return True
    side = {pin: level for pin, level in event["levels"].items() if pin != event["pin"]}
    try:
        return logic.evaluate(arc["when"], side) == 1
    except logic.LogicError as error:
        raise SweepError(f"when {arc['when']!r} of {emit.label(arc)}: {error}") from None


def label(event):
    return f"{event['pin']}-{event['output']}-{event['move']}"


def listing(cell, event_label, rows):
    """The row of signoff/pending that names an uncovered event, or None."""
    key = f"unbuilt:3:arc:{cell}/{event_label}"
    if key in dict(rows):
        return key
    return f"miss:discovery:{cell}" if compare.listed(cell, event_label, rows) else None


def _column(table, port):
    names = {name.lower(): name for name in table}
    name = names.get(f"v({port.lower()})")
    if name is None:
        raise SweepError(f"the table holds no column of {port}")
    return numpy.asarray(table[name])


def visits_of(graph, sweep_deck, result, vdd):
    """{(state, pin): {output: [figures of each visit]}} of one deck's run."""
    table = result["tables"]["sweep.dat"]
    time = numpy.asarray(table["time"])
    columns = {port: _column(table, port) for port in graph.outputs}
    found = {}
    for number, step in enumerate(sweep_deck["steps"]):
        position = sweep_deck["first"] + number
        entry = found.setdefault(step, {port: [] for port in graph.outputs})
        for port in graph.outputs:
            try:
                figures = step_figures(time, columns[port], position * confirm.STEP, vdd)
            except SweepError as error:
                raise SweepError(f"{sweep_deck['name']} step {position}, {port}: {error}") from None
            entry[port].append({**figures, "deck": sweep_deck["name"], "step": position})
    return found


def events(graph, visits, vdd):
    """One entry for every edge tried, output and move, with its verdict and the ngspice figures behind it."""
    found = []
    for (key, pin), edge in graph.edges.items():
        for port in graph.outputs:
            runs = visits.get((key, pin), {}).get(port, [])
            try:
                verdicts = judge(edge["moves"][port], runs, vdd)
            except SweepError as error:
                where = f"deck {runs[0]['deck']} step {runs[0]['step']}" if runs else "the sweep"
                raise SweepError(f"{graph.found.cell}: {pin} {graph.edge(key, pin)} in {where}, {port}: {error}") from None
            for output_move, verdict, figures in verdicts:
                found.append({"pin": pin, "edge": graph.edge(key, pin), "output": port, "move": output_move,
                              "levels": graph.levels(key), "verdict": verdict, "figures": figures})
    return found


def tried(graph, visits, vdd):
    """Every edge tried, with the switch-level move of each output and what ngspice showed at each visit."""
    found = []
    for (key, pin), edge in graph.edges.items():
        outputs = {}
        for port in graph.outputs:
            runs = visits[(key, pin)][port]
            outputs[port] = {"switch": edge["moves"][port], "ngspice": [shown(figures, vdd) for figures in runs],
                             "swing_mV": round(max(abs(figures["peak"] - figures["start"]) for figures in runs) * 1e3, 1)}
        found.append({"pin": pin, "edge": graph.edge(key, pin), "levels": graph.levels(key), "outputs": outputs})
    return found


def cover(cell, found, arcs, rows):
    """Name the arcs that allow each event that ngspice shows, and the pending row of each that none allows."""
    for event in found:
        event["arcs"], event["row"] = [], None
        if event["verdict"] == "not confirmed":
            continue
        event["arcs"] = [emit.label(arc) for arc in arcs if allows(arc, event)]
        if not event["arcs"]:
            event["row"] = listing(cell, label(event), rows)
    return [event for event in found if event["verdict"] != "not confirmed" and not event["arcs"]]


def _figure(group):
    """Delays of an edge, or else the largest swing of the output from where it started, over a group of events."""
    shown_events = [event for event in group if event["verdict"] != "not confirmed"] or group
    figures = [event["figures"] for event in shown_events]
    if group[0]["move"] in ("rise", "fall") and all(figure["delay"] is not None for figure in figures):
        values, unit = sorted(round(figure["delay"] * 1e12) for figure in figures), "ps"
    else:
        values, unit = sorted(round(abs(figure["peak"] - figure["start"]) * 1e3) for figure in figures), "mV swing"
    return f"{values[0]} {unit}" if values[0] == values[-1] else f"{values[0]}-{values[-1]} {unit}"


def _count(number, noun):
    return f"{number} {noun}{'' if number == 1 else 's'}"


def _volts(value):
    return f"{round(value, 3) + 0.0:.3f} V"


def _states_text(group):
    """The side states of a group of events: the levels they share, and the pins that take every level."""
    sides = [{pin: level for pin, level in event["levels"].items() if pin != event["pin"]} for event in group]
    shared = {pin: level for pin, level in sides[0].items() if all(side[pin] == level for side in sides)}
    varying = [pin for pin in sides[0] if pin not in shared]
    text = " ".join(f"{pin}={level}" for pin, level in shared.items())
    if not varying:
        return text
    if len({tuple(side.values()) for side in sides}) == 2 ** len(varying):
        return f"{text}, every level of {' '.join(varying)}".lstrip(", ")
    return f"{text} in {len(group)} states".strip()


def table(summary):
    """The lines that the command prints for one cell."""
    found = summary["events"]
    counts = {verdict: sum(event["verdict"] == verdict for event in found)
              for verdict in ("confirmed", "not confirmed", "ngspice only")}
    lines = [f"{summary['cell']}: {summary['states']} states, {summary['edges']} edges tried, "
             f"{summary['steps']} steps in {_count(len(summary['decks']), 'ngspice deck')} at {summary['corner']}",
             f"  {counts['confirmed'] + counts['not confirmed']} events at switch level, {counts['confirmed']} confirmed "
             f"in ngspice, {counts['not confirmed']} not confirmed, {counts['ngspice only']} in ngspice only",
             f"  {'pin':<8} {'edge':<5} {'output':<7} {'move':<7} {'switch':>6} {'ngspice':>7}  {'figure':<16} cover"]
    groups = {}
    for event in found:
        groups.setdefault((event["pin"], event["edge"], event["output"], event["move"]), []).append(event)
    order = {name: number for number, name in enumerate(summary["inputs"] + summary["outputs"] + list(MOVES))}
    for (pin, edge, port, output_move), group in sorted(groups.items(), key=lambda item: [order[name] for name in item[0]]):
        switch = sum(event["verdict"] != "ngspice only" for event in group)
        seen = sum(event["verdict"] != "not confirmed" for event in group)
        uncovered = [event for event in group if event["verdict"] != "not confirmed" and not event["arcs"]]
        if not seen:
            text = "not confirmed, needs no arc"
        else:
            arcs = list(dict.fromkeys(name for event in group for name in event["arcs"]))
            text = ", ".join(arcs)
            if uncovered:
                row = uncovered[0]["row"]
                text += f"{', ' if arcs else ''}NO ARC in {len(uncovered)} of {seen} states, " \
                        + (f"listed as {row}" if row else "NOT LISTED")
        lines.append(f"  {pin:<8} {edge:<5} {port:<7} {output_move:<7} {switch:>6} {seen:>7}  {_figure(group):<16} {text}")
        if uncovered:
            figures = uncovered[0]["figures"]
            lines.append(f"    no arc at {_states_text(uncovered)}: {port} from {_volts(figures['start'])} to "
                         f"{_volts(figures['end'])}, {_figure(uncovered)} (first at {figures['deck']} step {figures['step']})")
    return lines


def _record(build, cell):
    """The arcs that discovery wrote to build/arcs/CELL.json."""
    path = Path(build) / "arcs" / f"{cell}.json"
    if not path.is_file():
        raise SweepError(f"{path}: no discovery record of {cell}, which ifsense discover writes")
    try:
        record = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise SweepError(f"{path}: not a discovery record ({error})") from None
    if not isinstance(record, dict) or record.get("cell") != cell:
        raise SweepError(f"{path}: not the discovery record of {cell}")
    arcs = record.get("arcs")
    if not isinstance(arcs, list) or any(not isinstance(arc, dict) or not set(compare.ARC_KEYS) <= set(arc) for arc in arcs):
        raise SweepError(f"{path}: the arcs of the record lack {', '.join(compare.ARC_KEYS)}")
    return path, arcs


def prepare(cells, netlist, build):
    """The state graph, the recorded arcs and the decks of each cell, before any deck runs."""
    path = kit.cell_netlist() if netlist is None else Path(netlist)
    if not path.is_file():
        raise SweepError(f"{path}: no such netlist file")
    subckts = spice.read(path)
    prepared = {}
    for name in cells:
        used, note = kit.resolve_cell(name, subckts) if netlist is None else (name, None)
        if used not in subckts:
            raise SweepError(f"{path}: no subcircuit {used}")
        if note:
            print(f"note: {note}")
        found, _, facts = discover.analyse(subckts[used], path)
        if found.kind == "combinational":
            raise SweepError(f"{used}: the cell holds no storage loop, so discovery emits no arc to cover")
        record, arcs = _record(build, used)
        description, _, _ = discover.timing(found, facts)
        graph = Graph(found, emit.Cell(found, facts, description).load(0))
        prepared[used] = {"graph": graph, "arcs": arcs, "record": record, "netlist": path, "decks": decks(graph)}
    return prepared


def _states(graph):
    loops = sorted({net for loop in graph.found.loops for net in loop.nets})
    return [{"inputs": graph.levels(key), "outputs": {port: values[port] for port in graph.outputs},
             "loops": {net: values[net] for net in loops}} for key, values in graph.states.items()]


def run(cells, jobs, netlist=None, corner_name="tt", build=pool.BUILD, pending_path=discover.PENDING):
    """Sweep each cell, confirm its events in ngspice and check their cover; return whether the sweep passes."""
    build = Path(build)
    try:
        rows = pending.read_rows(pending_path)
    except ValueError as error:
        raise SweepError(str(error)) from None
    prepared = prepare(cells, netlist, build)
    corner = kit.corner(corner_name)

    # price the ngspice part before it runs
    texts = [(item["name"], render(entry["graph"].found, item, corner, entry["netlist"]))
             for entry in prepared.values() for item in entry["decks"]]
    steps = sum(len(item["vectors"]) for entry in prepared.values() for item in entry["decks"])
    print(f"sweep: {_count(len(texts), 'ngspice deck')} of {steps} steps of {confirm.STEP * 1e9:g} ns in all, "
          f"at most {STEPS_PER_DECK} edges a deck, for {', '.join(prepared)} at {corner.name}")
    try:
        results = pool.run_decks(texts, jobs=jobs, desc=f"edge sweep {corner.name}", build=build)
    except pool.DecksFailed as error:
        label_text, message = error.failures[0]
        raise SweepError(f"ngspice failed on {len(error.failures)} of {len(texts)} sweep decks, first on {label_text}: "
                         f"{message}") from None
    cpu = sum(result["cpu"] for result in results.values())
    print(f"sweep: ngspice took {cpu:.1f} CPU seconds over {_count(len(texts), 'deck')} "
          f"(a deck recalled from the cache counts its first run)")

    failed = []
    for cell, entry in prepared.items():
        graph = entry["graph"]

        # gather the visits of each edge over the decks of the cell
        visits = {}
        for item in entry["decks"]:
            for step, runs in visits_of(graph, item, results[item["name"]], corner.vdd).items():
                merged = visits.setdefault(step, {port: [] for port in graph.outputs})
                for port in graph.outputs:
                    merged[port] += runs[port]

        # judge and cover the events, then write and print them
        found = events(graph, visits, corner.vdd)
        uncovered = cover(cell, found, entry["arcs"], rows)
        unlisted = list(dict.fromkeys(label(event) for event in uncovered if event["row"] is None))
        summary = {
            "cell": cell, "inputs": graph.inputs, "outputs": graph.outputs, "netlist": str(entry["netlist"]),
            "record": str(entry["record"]), "corner": corner.name,
            "commit": kit.commit(), "date": datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC"),
            "states": len(graph.states), "edges": len(graph.edges), "decks": [item["name"] for item in entry["decks"]],
            "steps": sum(len(item["vectors"]) for item in entry["decks"]),
            "cpu": sum(results[item["name"]]["cpu"] for item in entry["decks"]),
            "uncovered": list(dict.fromkeys(label(event) for event in uncovered)), "unlisted": unlisted,
            "passed": not unlisted, "state_list": _states(graph), "edge_list": tried(graph, visits, corner.vdd),
            "events": found,
        }
        out = build / "arcs" / f"{cell}.sweep.json"
        out.write_text(json.dumps(summary, indent=1) + "\n")
        print("\n".join(table(summary)))
        failed += [f"{cell}/{name}" for name in unlisted]
    if failed:
        verb = "stands" if len(failed) == 1 else "stand"
        print(f"sweep: FAIL ({_count(len(failed), 'event')} {verb} on no arc and no row of signoff/pending: "
              f"{', '.join(failed)})")
    else:
        print("sweep: PASS")
    return not failed


def main(cells, jobs, netlist=None, build=pool.BUILD, pending_path=discover.PENDING):
    """Run the sweep and give the exit status; a failure before the verdict is printed on one line."""
    try:
        return 0 if run(cells, jobs, netlist=netlist, build=build, pending_path=pending_path) else 1
    except Exception as error:
        if not isinstance(error, OSError) and not type(error).__module__.startswith("ifsense"):
            raise
        print(f"sweep: FAIL: {' '.join(str(error).split())}", file=sys.stderr)
        return 1
