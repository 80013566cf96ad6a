# Setup and hold tables of the flip-flops at one corner

import datetime
import json
from dataclasses import dataclass, field

from ifsense import kit
from ifsense.liberty import header as headers
from ifsense.liberty import tables as liberty_tables
from ifsense.netlist import spice
from ifsense.spice import pool
from ifsense.timing import characterise, search, search_deck, tables

FLIP_FLOPS = ("sg13g2_dfrbp_2", "sg13g2_dfrbpq_1", "sg13g2_sdfbbp_1")
CONSTRAINT_TYPES = ("setup_rising", "hold_rising")
EDGES = {"rise": "rise_constraint", "fall": "fall_constraint"}
FULL_START = ((0, 0), (1, 0), (0, 1))
# Setup and hold grow like the square root of slew near the smallest slews and cross zero, where
# 2 ps is the bound, so an axis takes up to twice as many added points as a delay table's
MAX_ADDED = 2 * characterise.MAX_ADDED
CHECK_SPREAD = 2.0
CHECK_FLOOR = 1e-12
# Liberty prints an axis point to five or six digits, so a committed point matches within this share
TOLERANCE = 1e-5


class ConstraintsError(Exception):
    pass


def netlist_copy(cell):
    """The characteriser's copy of a cell's subcircuit, as the kit's SPICE file gives it."""
    return spice.subckt_text(kit.cell_netlist(), cell)


def points(cell, corner, header, arcs_dir=None):
    """The searches of every setup and hold arc of a flip-flop."""
    entry, found, facts, description = characterise.discovered(cell, arcs_dir)
    if entry["kind"] != "flip-flop":
        raise ConstraintsError(f"{cell} is a {entry['kind']}; the search covers flip-flops only")
    port = next(name for name, pin in entry["pins"].items() if pin.get("function") == description["group"]["variables"][0])
    out = []
    for arc in entry["arcs"]:
        if arc["timing_type"] in CONSTRAINT_TYPES:
            out += [(arc, point) for point in search_deck.searches(found, facts, description, arc, port)]
    return found, out


@dataclass(frozen=True)
class Request:
    label: str
    found: object
    netlist: list
    point: search_deck.Search
    x: float
    y: float
    seeds: dict = None


ATTEMPTS = ("", " wide", " full scan")
WIDER = 8


def _seeds(seeds, attempt):
    """The seeds of an attempt: as given, then with WIDER times the uncertainty, then none (the full scan)."""
    if seeds is None or attempt == 2:
        return None
    if attempt == 1:
        return {criterion: (guess, WIDER * max(uncertainty, search_deck.SEED_WINDOW / 2))
                for criterion, (guess, uncertainty) in seeds.items()}
    return seeds


def measure(requests, corner, header, load, jobs=None, build=pool.BUILD, desc="constraints"):
    """Run search decks and validate their logs. A seeded search whose bracket does not close, or
    whose deck fails (a transient that does not converge near a metastable offset), runs again in a
    window WIDER times as wide, and then with the full scan. A search of the full scan that fails
    stops the run. Returns, by label, the boundaries and picks of both criteria and the cost."""
    scale = header.scale("time")
    pending = {request.label: request for request in requests}
    spent = {label: {"trials": 0, "cpu": 0.0, "simulated": 0.0, "decks": 0} for label in pending}
    results = {}
    for attempt, suffix in enumerate(ATTEMPTS):
        decks, steps = [], {}
        for label, request in list(pending.items()):
            if attempt and request.seeds is None:
                continue
            seeds = _seeds(request.seeds, attempt)
            text, steps[label] = search_deck.render(request.found, request.netlist, corner, header, request.point,
                                                   request.x * scale, request.y * scale, load, seeds)
            decks.append((label + suffix, text))
        if not decks:
            break
        ran, failures = pool.run_decks(decks, jobs=jobs, desc=desc + suffix, build=build, keep_going=True)
        failed = dict(failures)

        # validate every log before any is used
        for label in steps:
            request = pending[label]
            if label + suffix in failed:
                if request.seeds is None or attempt == len(ATTEMPTS) - 1:
                    raise pool.DecksFailed([(label + suffix, failed[label + suffix])])
                print(f"note: {label + suffix} failed ({failed[label + suffix]}), so it runs again"
                      f"{ATTEMPTS[attempt + 1]}")
                spent[label]["decks"] += 1
                continue
            result = ran[label + suffix]
            trials = search.trial_log(result["figures"], label)
            timing = search_deck.plan(request.found, corner, header, request.point, request.x * scale,
                                     request.y * scale, _seeds(request.seeds, attempt)).timing
            cost = spent[label]
            cost["trials"] += len(trials)
            cost["cpu"] += result["cpu"]
            cost["simulated"] += len(trials) * (timing.end + 0.1e-9)
            cost["decks"] += 1
            try:
                bounds = {criterion: search.boundary(trials, criterion, label) for criterion in search.CRITERIA}
            except search.SearchError as error:
                if request.seeds is None or attempt == len(ATTEMPTS) - 1:
                    raise
                print(f"note: {error}, so it runs again{ATTEMPTS[attempt + 1]}")
                continue
            results[label] = {"bounds": bounds, "picks": {criterion: search.pick(trials, criterion, label)
                                                          for criterion in search.CRITERIA},
                              "steps": steps[label], "seeded": request.seeds is not None, "attempt": attempt, **cost}
            del pending[label]
    if pending:
        raise ConstraintsError(f"{next(iter(pending))}: no attempt of the search was run")
    return results


@dataclass
class Series:
    """One search over the grid of its table: a pin's edge in one side state."""
    found: object
    netlist: list
    arc: dict
    point: search_deck.Search
    results: dict = field(default_factory=dict)

    def label(self, x, y, corner):
        state = "&".join(f"{name}={level}" for name, level in self.point.levels)
        point = self.point
        return f"{point.cell} {point.pin} {point.kind} {point.edge} at {state} ({x:g}, {y:g}) {corner}"


@dataclass
class Table:
    key: tuple
    index_1: list
    index_2: list
    series: list
    added: dict = field(default_factory=lambda: {1: [], 2: []})
    checks: list = field(default_factory=list)
    finished: bool = False
    levels: list = None

    def values(self, criterion, x, y):
        """The written value at a point: the largest over the side states."""
        return max(item.results[(x, y)]["picks"][criterion] for item in self.series)

    def grid(self, criterion):
        return [[self.values(criterion, x, y) for y in self.index_2] for x in self.index_1]

    def passing(self, criterion, x, y):
        """The least passing offset of the validated logs at a point, the largest over the side states.
        Refinement reads this and never the written value, so a fault in the pick changes no deck."""
        return max(item.results[(x, y)]["bounds"][criterion][1] for item in self.series)

    def passing_grid(self, criterion):
        return [[self.passing(criterion, x, y) for y in self.index_2] for x in self.index_1]


def _grid_seeds(item, table, i, j):
    done = {(a, b): item.results[(x, y)]["bounds"] for a, x in enumerate(table.index_1)
            for b, y in enumerate(table.index_2) if (x, y) in item.results}
    return search_deck.predict(done, i, j, table.index_1, table.index_2)


def _nodes(index, value, count):
    """Indices of the count grid points nearest to value on an axis, or of value itself on a grid line."""
    if value in index:
        return [index.index(value)]
    upper = next(number for number, point in enumerate(index) if point > value)
    nodes = [upper - 1, upper]
    while len(nodes) < count:
        options = [number for number in (nodes[0] - 1, nodes[-1] + 1) if 0 <= number < len(index)]
        if not options:
            break
        nodes = sorted(nodes + [min(options, key=lambda number: abs(index[number] - value))])
    return nodes


def _lagrange(points, values, value):
    total = 0.0
    for k, (point, level) in enumerate(zip(points, values)):
        term = level
        for other, spot in enumerate(points):
            if other != k:
                term *= (value - spot) / (point - spot)
        total += term
    return total


def polynomial(index_1, index_2, values, x, y, count):
    """Tensor-product Lagrange interpolation through the count nearest grid points on each axis."""
    rows, columns = _nodes(index_1, x, count), _nodes(index_2, y, count)
    along = [_lagrange([index_2[b] for b in columns], [values[a][b] for b in columns], y) for a in rows]
    return _lagrange([index_1[a] for a in rows], along, x)


def _check_seeds(item, table, x, y):
    """Predicted boundaries at a check point: a cubic through the nearest grid points on each axis.

    The uncertainty is CHECK_SPREAD times the gap between that cubic and the quadratic through three
    points, with CHECK_FLOOR at least. A boundary outside the window costs a wider second search.
    """
    seeds = {}
    for criterion in search.CRITERIA:
        values = [[item.results[(a, b)]["bounds"][criterion][0] for b in table.index_2] for a in table.index_1]
        cubic = polynomial(table.index_1, table.index_2, values, x, y, 4)
        quadratic = polynomial(table.index_1, table.index_2, values, x, y, 3)
        seeds[criterion] = (cubic, max(CHECK_FLOOR, CHECK_SPREAD * abs(cubic - quadratic)))
    return seeds


def levels(axis, base, where):
    """The refinement level of each point of a committed axis, keyed by the point as refinement
    computed it: 0 for the header's points, and k for the midpoint of two neighbours on the axis of
    the points below level k. A point that is no such midpoint fails."""
    found = {}
    for value in axis:
        match = [point for point in base if abs(point - value) <= TOLERANCE * max(1.0, abs(point))]
        if match:
            found[match[0]] = 0
    if len(found) != len(base):
        raise ConstraintsError(f"{where}: the committed axis lacks a point of the header's grid")
    depth = 0
    while len(found) < len(axis):
        depth += 1
        known = sorted(found)
        middles = [(low + high) / 2 for low, high in zip(known, known[1:])]
        added = 0
        for value in axis:
            match = [point for point in middles if abs(point - value) <= TOLERANCE * max(1.0, abs(point))]
            if match and match[0] not in found:
                found[match[0]] = depth
                added += 1
        if not added:
            strange = [value for value in axis if not any(abs(point - value) <= TOLERANCE * max(1.0, abs(point))
                                                          for point in found)]
            raise ConstraintsError(f"{where}: {strange[0]:g} is no midpoint that refinement can add")
    return found


def committed_grid(path, arc, edge):
    """index_1 and index_2 of a constraint table in a committed Liberty file."""
    index_1, index_2, _ = liberty_tables.constraint_table(path, arc["pin"], arc["related_pin"], arc["timing_type"],
                                                          EDGES[edge], arc.get("when"))
    return list(index_1), list(index_2)


def run(cells, corner_name, jobs=None, build=pool.BUILD, committed_dir=None, only=None, edge=None):
    """Search setup and hold and write build/constraints/CORNER/CELL.json.

    The points of the header's grid are searched in rounds. The first three of a table run the full
    scan, and each later one is seeded from its neighbours. Without committed_dir the tables are
    then refined: every interval midpoint and grid-cell centre is searched, seeded by interpolation,
    and a point where the table misses it by more than 5% or 2 ps adds its coordinates to the grid.
    With committed_dir the grids of the committed Liberty are searched as they are, level by level
    of their refinement and without the checks, so that each point's deck is the one that the
    refinement ran. only names one
    timing type, and edge one edge of it, whose tables are searched again while the other tables of
    the cell's record stay.
    """
    if edge and not only:
        raise ConstraintsError("an edge is searched again only within a timing type (only)")
    corner = kit.corner(corner_name)
    header = headers.read(kit.shipped_liberty(corner))
    template = header.template(headers.CONSTRAINT_TEMPLATE)
    load = header.template(headers.DELAY_TEMPLATE)["index_2"][0] * header.scale("capacitance")

    # gather the series of every table
    tables_ = {}
    for cell in cells:
        found, searches = points(cell, corner, header)
        netlist = netlist_copy(cell)
        for arc, point in searches:
            if only and arc["timing_type"] != only or edge and point.edge != edge:
                continue
            key = (cell, point.pin, arc["timing_type"], point.edge)
            if key not in tables_:
                index_1, index_2 = list(template["index_1"]), list(template["index_2"])
                tables_[key] = Table(key, index_1, index_2, [])
                if committed_dir is not None:
                    path = committed_dir / corner.name / f"{cell}.lib"
                    committed = committed_grid(path, arc, point.edge)
                    tables_[key].levels = [levels(axis, base, f"{path}: {arc['pin']} {arc['timing_type']} "
                                                  f"{point.edge} index_{number + 1}")
                                           for number, (axis, base) in enumerate(zip(committed, (index_1, index_2)))]
            tables_[key].series.append(Series(found, netlist, arc, point))

    def search_round(wanted, desc):
        """Search (series, x, y, seeds) in one round of decks and keep each result with its series."""
        requests, owners = [], {}
        for item, x, y, seeds in wanted:
            label = item.label(x, y, corner.name)
            requests.append(Request(label, item.found, item.netlist, item.point, x, y, seeds))
            owners[label] = (item, x, y)
        for label, result in measure(requests, corner, header, load, jobs, build, desc=desc).items():
            item, x, y = owners[label]
            item.results[(x, y)] = result

    # search the grid points in rounds, seeding each from the points done before it
    number = 0
    while True:
        wanted = []
        for table in tables_.values():
            for item in table.series:
                for i, x in enumerate(table.index_1):
                    for j, y in enumerate(table.index_2):
                        if (x, y) in item.results:
                            continue
                        seeds = None if (i, j) in FULL_START else _grid_seeds(item, table, i, j)
                        if seeds is not None or (i, j) in FULL_START:
                            wanted.append((item, x, y, seeds))
        if not wanted:
            break
        number += 1
        search_round(wanted, f"constraints {corner.name} grid round {number}")

    # rebuild a committed grid level by level, each point seeded as the refinement that added it was
    if committed_dir is not None:
        deepest = max(level for table in tables_.values() for axis in table.levels for level in axis.values())
        for depth in range(1, deepest + 1):
            wanted = []
            for table in tables_.values():
                table.index_1 = sorted(x for x, level in table.levels[0].items() if level < depth)
                table.index_2 = sorted(y for y, level in table.levels[1].items() if level < depth)
                wanted += [(item, x, y, _check_seeds(item, table, x, y)) for x, a in table.levels[0].items()
                           for y, b in table.levels[1].items() if max(a, b) == depth for item in table.series]
            search_round(wanted, f"constraints {corner.name} committed level {depth}")
        for table in tables_.values():
            table.index_1, table.index_2 = sorted(table.levels[0]), sorted(table.levels[1])

    # refine: search every midpoint and centre, add the coordinates of each miss, until none misses
    if committed_dir is None:
        number = 0
        while not all(table.finished for table in tables_.values()):
            wanted = [(item, x, y, _check_seeds(item, table, x, y)) for table in tables_.values() if not table.finished
                      for x, y, _ in tables.candidates(table.index_1, table.index_2) for item in table.series
                      if (x, y) not in item.results]
            number += 1
            search_round(wanted, f"constraints {corner.name} check round {number}")
            for table in tables_.values():
                if not table.finished:
                    _decide(table, number)

    return write(tables_, cells, corner, build, committed_dir, only, edge)


def _decide(table, number):
    """Compare the table with the direct searches at its check points, and add the points of each miss."""
    grids = {criterion: table.passing_grid(criterion) for criterion in search.CRITERIA}
    direct = {(x, y): {criterion: table.passing(criterion, x, y) for criterion in search.CRITERIA}
              for x, y, _ in tables.candidates(table.index_1, table.index_2)}
    found = tables.misses(table.index_1, table.index_2, grids, direct)
    worst = max((abs(miss["table"] - miss["direct"]) for miss in found), default=0.0)
    table.checks.append({"round": number, "points": len(direct), "misses": found, "worst_miss": worst})
    add_1, add_2 = tables.additions(table.index_1, table.index_2, found)
    if not add_1 and not add_2:
        table.finished = True
        return
    table.added[1] += add_1
    table.added[2] += add_2
    for axis, added in table.added.items():
        if len(added) > MAX_ADDED:
            cell, pin, kind, edge = table.key
            raise ConstraintsError(f"{cell} {pin} {kind} {edge}: refinement added {len(added)} points on axis {axis}, "
                                   f"more than {MAX_ADDED}")
    table.index_1 = sorted(table.index_1 + add_1)
    table.index_2 = sorted(table.index_2 + add_2)
    for item in table.series:
        missing = [(x, y) for x in table.index_1 for y in table.index_2 if (x, y) not in item.results]
        if missing:
            raise ConstraintsError(f"{item.label(*missing[0], '')}: a new grid point was never searched")


def _table_record(table):
    cell, pin, kind, edge = table.key
    arc = table.series[0].arc
    record = {"cell": cell, "pin": pin, "related_pin": arc["related_pin"], "timing_type": kind, "when": arc.get("when"),
              "edge": edge, "table": EDGES[edge], "index_1": table.index_1, "index_2": table.index_2,
              "added": {str(axis): points for axis, points in table.added.items()}, "checks": table.checks}
    for criterion in search.CRITERIA:
        record[criterion] = table.grid(criterion)
    record["states"] = []
    for item in table.series:
        results = [{"x": x, "y": y, **{name: value for name, value in result.items() if name != "bounds"},
                    "bounds": {criterion: list(pair) for criterion, pair in result["bounds"].items()}}
                   for (x, y), result in sorted(item.results.items())]
        record["states"].append({"levels": dict(item.point.levels), "points": results})
    record["cost"] = {name: sum(point[name] for state in record["states"] for point in state["points"])
                      for name in ("trials", "cpu", "simulated", "decks")}
    record["cost"]["searches"] = sum(len(state["points"]) for state in record["states"])
    return record


def write(tables_, cells, corner, build, committed_dir, only=None, edge=None):
    out = build / "constraints" / corner.name
    out.mkdir(parents=True, exist_ok=True)
    date = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    for cell in cells:
        mine = [_table_record(table) for key, table in tables_.items() if key[0] == cell]
        path = out / f"{cell}.json"
        if only:
            if not path.is_file():
                raise ConstraintsError(f"{path}: missing, so the {only} tables cannot be put beside the others")
            kept = [table for table in json.loads(path.read_text())["tables"]
                    if table["timing_type"] != only or edge and table["edge"] != edge]
            mine = kept + mine
        record = {"cell": cell, "corner": corner.name, "pushout": search_deck.PUSHOUT, "units": {"time": "s"},
                  "grid": "committed" if committed_dir else "refined", "tables": mine, "commit": kit.commit(),
                  "date": date, "ngspice": kit.ngspice_version(), "models": kit.models_hash()}
        path.write_text(json.dumps(record, indent=1) + "\n")
        print(f"{cell} at {corner.name}: setup and hold in ps (rows: constrained-pin transition, "
              "columns: clock transition)")
        for table in mine:
            for criterion in search.CRITERIA:
                print(f"  {table['pin']} {table['timing_type']} {table['table']} {criterion}")
                for x, row in zip(table["index_1"], table[criterion]):
                    print(f"    {x:8.4g}  " + "  ".join(f"{value * 1e12:8.1f}" for value in row))
            cost = table["cost"]
            print(f"    {cost['searches']} searches, {cost['trials']} trials, {cost['cpu'] / 60:.1f} CPU minutes")
    return tables_
