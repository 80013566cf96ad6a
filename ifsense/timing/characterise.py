# Delay, slew and capacitance tables of each cell at one corner

import bisect
import datetime
import json

from ifsense import kit
from ifsense.arcs import discover, functions
from ifsense.liberty import header as headers
from ifsense.liberty import reader
from ifsense.liberty import tables as liberty_tables
from ifsense.netlist import spice
from ifsense.spice import pool
from ifsense.timing import capacitance, delay, stimulus, tables

DELAY_TYPES = ("combinational", "rising_edge", "falling_edge", "clear", "preset")
MAX_ADDED = 8
# A check point passes refinement where interpolation lies within this share of the 5% / 2 ps bound.
# Along a grid line the error of linear interpolation inside an interval is zero at both ends and,
# where the figure bends one way only (convex or concave there), concave or convex itself, so its
# largest value is at most twice its value at the midpoint: a midpoint within half the bound keeps
# the whole interval within the bound. At ss the transition of sg13g2_dfrbp_2 Q_N from RESET_B
# (0.6 ns) was -4.28% at the 12.2 fF midpoint of the 1 to 23.4 fF interval and -5.64% at 7 fF.
CHECK_SHARE = 0.5


class CharacteriseError(Exception):
    pass


def _bounds(index, value):
    """The grid points of an axis at `value`, or the two around it."""
    if value in index:
        return [value]
    position = bisect.bisect_right(index, value)
    return [index[position - 1], index[position]]


class Table:
    """The delay and slew of one arc for one output edge, over every side state that allows it and
    every history that loads its starting state (stimulus.sequences). Each edge is one side state
    after one history; the written table is the largest over them."""

    def __init__(self, name, edges, index_1, index_2, refine):
        self.name, self.edges = name, edges
        self.index_1, self.index_2 = list(index_1), list(index_2)
        self.refine = refine
        self.values = {}
        self.added = {1: [], 2: []}
        self.checked = []
        self.done = False

    def grid(self):
        return [(x, y) for x in self.index_1 for y in self.index_2]

    def needed(self):
        """(edge number, x, y) runs still to make for the next decision."""
        need = [(number, x, y) for x, y in self.grid() for number in range(len(self.edges))
                if (number, x, y) not in self.values]
        if need or not self.refine:
            return need
        return [(number, x, y) for x, y, _ in tables.candidates(self.index_1, self.index_2)
                for number in self.near(x, y) if (number, x, y) not in self.values]

    def near(self, x, y):
        """The side states that are slowest, in delay or in transition, at a corner of the grid cell around (x, y)."""
        corners = [(a, b) for a in _bounds(self.index_1, x) for b in _bounds(self.index_2, y)]
        numbers = set()
        for a, b in corners:
            for figure in (0, 1):
                numbers.add(max(range(len(self.edges)), key=lambda number: self.values[(number, a, b)][figure]))
        return sorted(numbers)

    def slowest(self, x, y, numbers=None):
        numbers = range(len(self.edges)) if numbers is None else numbers
        runs = [self.values[(number, x, y)] for number in numbers]
        return {"delay": max(run[0] for run in runs), "transition": max(run[1] for run in runs)}

    def groups(self):
        """The side states in order, each with the numbers of its edges (one for each history)."""
        groups = {}
        for number, edge in enumerate(self.edges):
            groups.setdefault(edge.state, []).append(number)
        return groups

    def written(self, numbers=None):
        rows = {"delay": [], "transition": []}
        for x in self.index_1:
            points = [self.slowest(x, y, numbers) for y in self.index_2]
            for name in rows:
                rows[name].append([point[name] for point in points])
        return rows

    def advance(self):
        """Decide once every run of the round is in: stop, or add axis points where interpolation misses."""
        if any((number, x, y) not in self.values for x, y in self.grid() for number in range(len(self.edges))):
            return
        if not self.refine:
            self.done = True
            return
        if self.needed():
            return
        direct = {(x, y): self.slowest(x, y, self.near(x, y)) for x, y, _ in tables.candidates(self.index_1, self.index_2)}
        found = tables.misses(self.index_1, self.index_2, self.written(), direct, share=CHECK_SHARE)
        self.checked.append(len(direct))
        if not found:
            self.done = True
            return
        add_1, add_2 = tables.additions(self.index_1, self.index_2, found, by_lines=True)
        self.added[1] += add_1
        self.added[2] += add_2
        for axis, count in ((1, len(self.added[1])), (2, len(self.added[2]))):
            if count > MAX_ADDED:
                raise tables.RefinementError(f"{self.name}: refinement needs more than {MAX_ADDED} added points on "
                                             f"axis {axis} ({count}); the table is not written")
        self.index_1 = sorted(self.index_1 + add_1)
        self.index_2 = sorted(self.index_2 + add_2)


def _edges(found, facts, description, arc, direction):
    """The measured edges of an arc for one output edge: one for each side state and each history
    that loads its starting state, and the side states that allow no edge."""
    edges, still = [], []
    for state in arc["side_states"]:
        for move in state.get("moves", []):
            if move[1] != direction:
                continue
            ways = stimulus.sequences(found, facts, description, arc, state["levels"], move)
            text = "&".join(f"{pin}={level}" for pin, level in sorted(state["levels"].items()))
            if not ways:
                still.append(text)
                continue
            edges += [delay.Edge(arc["related_pin"], arc["pin"], move[0], move[1], tuple(vectors), text, name)
                      for name, vectors in ways]
    if still and not edges:
        raise CharacteriseError(f"{found.cell}: {arc['pin']} never makes its {direction} edge from {arc['related_pin']} "
                                f"in any side state")
    return edges, still


def discovered(cell, arcs_dir=None):
    """The discovery record of a cell (build/arcs/CELL.json) and its switch-level analysis of the kit's netlist."""
    arcs_dir = arcs_dir or pool.BUILD / "arcs"
    path = arcs_dir / f"{cell}.json"
    if not path.is_file():
        raise CharacteriseError(f"{path}: no discovered arcs; run ifsense discover first")
    entry = json.loads(path.read_text())
    netlist_path = kit.cell_netlist()
    found, _, facts = discover.analyse(spice.read(netlist_path)[cell], netlist_path)
    return entry, found, facts, functions.describe(found, facts)


def _committed_grid(committed, arc, direction, new_arcs):
    """The grid of an arc in a committed file, or None for an arc that the file lacks where new_arcs
    lets such an arc start from the header's grid and be refined."""
    try:
        return liberty_tables.grid(committed, arc, direction)
    except reader.LibertyError as error:
        if not new_arcs or not liberty_tables.absent(committed, arc, direction):
            raise
        print(f"note: {committed} holds no {arc['pin']}/{arc['related_pin']} {arc['timing_type']} {direction} "
              f"({error}), so its table starts from the header's grid and is refined")
        return None


def plan(cell, corner, header, refine=True, committed=None, arcs_dir=None, new_arcs=False):
    """The delay tables of one cell, with the decks' shared parts.

    With committed (a Liberty file) each table starts from the committed grid, refined where refine
    is set. new_arcs lets an arc that the committed file lacks start from the header's grid and be
    refined, for a run that adds arcs to the committed files.
    """
    entry, found, facts, description = discovered(cell, arcs_dir)
    template = header.template(headers.DELAY_TEMPLATE)
    jobs = []
    for number, arc in enumerate(entry["arcs"]):
        if arc["timing_type"] not in DELAY_TYPES:
            continue
        for direction in ("rise", "fall"):
            edges, still = _edges(found, facts, description, arc, direction)
            if not edges:
                continue
            index_1, index_2, refined = template["index_1"], template["index_2"], refine
            if committed is not None:
                grid = _committed_grid(committed, arc, direction, new_arcs)
                if grid is not None:
                    index_1, index_2 = grid
                else:
                    refined = True
            when = f" when {arc['when']}" if arc.get("when") else ""
            name = f"{cell} {arc['pin']}/{arc['related_pin']} {arc['timing_type']}{when} {direction} at {corner.name}"
            table = Table(name, edges, index_1, index_2, refined)
            table.arc, table.arc_number, table.direction = arc, number, direction
            table.still = still
            jobs.append(table)
    return entry, found, jobs


def preload_states(cell_jobs, corner, jobs, build, netlists, load_scale):
    """Run the preload deck of every edge of every table, with the largest load of the table's grid on
    the output (index_2 in units of load_scale farads), and give each table the saved states of its
    edges (table.saved)."""
    decks, where = [], {}
    for cell, (found, items) in cell_jobs.items():
        for table in items:
            table.saved = {}
            load = max(table.index_2) * load_scale
            for number, edge in enumerate(table.edges):
                text = delay.render_preload(cell, found.circuit, netlists[cell], corner, edge, load)
                label = f"{table.name} #{number} preload"
                decks.append((label, text))
                where[label] = (found, table, number)
    results = pool.run_decks(decks, jobs=jobs, desc=f"delay preloads {corner.name}", build=build)
    for label, (found, table, number) in where.items():
        table.saved[number] = delay.node_voltages(delay.state_nodes(found.circuit), results[label]["figures"], label,
                                                  CharacteriseError)


def run_tables(cell_jobs, corner, header, jobs, build):
    """Run the preload decks, then every table of every cell in rounds on one pool, until each is complete."""
    time_scale, load_scale = header.scale("time"), header.scale("capacitance")
    netlists = {cell: spice.subckt_text(kit.cell_netlist(), cell) for cell in cell_jobs}
    preload_states(cell_jobs, corner, jobs, build, netlists, load_scale)
    rounds = 0
    while True:
        open_tables = [(cell, table) for cell, (found, items) in cell_jobs.items() for table in items if not table.done]
        if not open_tables:
            return rounds
        rounds += 1
        decks, where = [], {}
        for cell, table in open_tables:
            found = cell_jobs[cell][0]
            rows = {}
            for number, x, y in table.needed():
                rows.setdefault((number, x), []).append(y)
            for (number, x), loads in rows.items():
                loads = sorted(loads)
                label = f"{table.name} #{number} slew {x:g}"
                text = delay.render(cell, found.circuit, netlists[cell], corner, header, table.edges[number],
                                    x * time_scale, [y * load_scale for y in loads], table.saved[number])
                decks.append((label, text))
                where[label] = (table, number, x, loads)
        if decks:
            results = pool.run_decks(decks, jobs=jobs, desc=f"delays {corner.name} round {rounds}", build=build)
            for label, (table, number, x, loads) in where.items():
                for position, y in enumerate(loads):
                    seconds = delay.result(results[label]["figures"], position, table.edges[number], corner, header,
                                           f"{label} load {y:g}")
                    table.values[(number, x, y)] = seconds
        for _, table in open_tables:
            table.advance()


def record(cell, corner, header_path, entry, items, pins):
    arcs = []
    for table in items:
        groups = list(table.groups().values())
        arcs.append({
            "arc": {key: table.arc[key] for key in ("pin", "related_pin", "timing_type", "timing_sense", "when")},
            "arc_number": table.arc_number, "direction": table.direction,
            "index_1": table.index_1, "index_2": table.index_2,
            "states": list(table.groups()), "states_without_edge": table.still,
            "per_state": [table.written(numbers) for numbers in groups],
            "histories": [[table.edges[number].history for number in numbers] for numbers in groups],
            "per_history": [[table.written([number]) for number in numbers] for numbers in groups],
            "slowest": table.written(),
            "added": table.added, "checked": table.checked, "refined": table.refine,
        })
    return {
        "cell": cell, "corner": corner.name, "header": str(header_path), "units": {"time": "s", "capacitance": "F"},
        "arcs": arcs, "capacitance": pins, "discovered": {"commit": entry.get("commit"), "date": entry.get("date")},
        "commit": kit.commit(), "ngspice": kit.ngspice_version(), "models": kit.models_hash(),
        "date": datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC"),
    }


def run(cells, corner_name, jobs=None, build=pool.BUILD, refine=True, committed_dir=None, new_arcs=False):
    """Characterise the delay arcs and input capacitances of the cells at one corner (plan gives the
    grids of committed_dir and new_arcs)."""
    corner = kit.corner(corner_name)
    header_path = kit.shipped_liberty(corner)
    header = headers.read(header_path)
    cell_jobs, entries = {}, {}
    for cell in cells:
        committed = None
        if committed_dir is not None:
            committed = committed_dir / corner.name / f"{cell}.lib"
            if not committed.is_file():
                raise CharacteriseError(f"{committed}: no committed Liberty to take the grid from")
        entry, found, items = plan(cell, corner, header, refine=refine, committed=committed, new_arcs=new_arcs)
        cell_jobs[cell] = (found, items)
        entries[cell] = entry
    rounds = run_tables(cell_jobs, corner, header, jobs, build)
    pins = capacitance.run(cell_jobs, corner, header, jobs, build)
    out = build / "tables" / corner.name
    out.mkdir(parents=True, exist_ok=True)
    written = {}
    for cell, (found, items) in cell_jobs.items():
        data = record(cell, corner, header_path, entries[cell], items, pins[cell])
        data["rounds"] = rounds
        (out / f"{cell}.json").write_text(json.dumps(data, indent=1) + "\n")
        written[cell] = data
        print(f"{cell} at {corner.name}: {len(items)} tables, grids "
              + ", ".join(f"{len(table.index_1)}x{len(table.index_2)}" for table in items))
    return written
