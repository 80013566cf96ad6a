# Setup and hold tables of the flip-flops, the latch and the clock gate at one corner

import datetime
import json
import math
from dataclasses import dataclass, field

from ifsense import kit
from ifsense.liberty import header as headers
from ifsense.liberty import tables as liberty_tables
from ifsense.netlist import spice
from ifsense.spice import pool
from ifsense.timing import characterise, search, search_deck, tables

FLIP_FLOPS = ("sg13g2_dfrbp_2", "sg13g2_dfrbpq_1", "sg13g2_sdfbbp_1")
# The cells whose setup and hold are searched, the flip-flops first, and their timing types: the
# latch's constraints lie on the falling (closing) edge of its gate
CELLS = FLIP_FLOPS + ("sg13g2_dlhrq_1", "sg13g2_slgcp_1")
CONSTRAINT_TYPES = ("setup_rising", "hold_rising", "setup_falling", "hold_falling")
KINDS = ("flip-flop", "latch", "clock-gate")
EDGES = {"rise": "rise_constraint", "fall": "fall_constraint"}
FULL_START = ((0, 0), (1, 0), (0, 1))
# Setup and hold grow like the square root of slew near the smallest slews and cross zero, where
# 2 ps is the bound, so an axis takes up to twice as many added points as a delay table's
MAX_ADDED = 2 * characterise.MAX_ADDED
# A line is added where the predicted error of linear interpolation passes this share of the bound
PREDICTED_SHARE = 0.5
CHECK_SPREAD = 2.0
# The residual of the cubic changed by up to a quarter of itself between the middle and the ends of a
# new line in the first refined tables
RESIDUAL_SHARE = 0.3
CHECK_FLOOR = 0.75e-12
# Liberty prints an axis point to five or six digits, so a committed point matches within this share
TOLERANCE = 1e-5


class ConstraintsError(Exception):
    pass


def netlist_copy(cell):
    """The characteriser's copy of a cell's subcircuit, as the kit's SPICE file gives it."""
    return spice.subckt_text(kit.cell_netlist(), cell)


def points(cell, corner, header, arcs_dir=None):
    """The searches of every setup and hold arc of a flip-flop, a latch or a clock gate. The judged
    output is the one whose function is the stored variable, or a clock gate's gated clock, and a
    clock gate storing 0 is judged for pushout on the state node that discovery found."""
    entry, found, facts, description = characterise.discovered(cell, arcs_dir)
    if entry["kind"] not in KINDS:
        raise ConstraintsError(f"{cell} is a {entry['kind']}; the search covers {', '.join(KINDS)} cells")
    if entry["kind"] == "clock-gate":
        port = next((name for name, pin in entry["pins"].items() if pin.get("clock_gate") == "out"), None)
        node = entry.get("state_node")
        if node is None:
            raise ConstraintsError(f"{cell}: discovery found no stored enable node")
    else:
        port = next((name for name, pin in entry["pins"].items()
                     if pin.get("function") == description["group"]["variables"][0]), None)
        node = None
    if port is None:
        raise ConstraintsError(f"{cell}: no output shows the stored value")
    out = []
    for arc in entry["arcs"]:
        if arc["timing_type"] in CONSTRAINT_TYPES:
            out += [(arc, point) for point in search_deck.searches(found, facts, description, arc, port, node)]
    return found, out


@dataclass(frozen=True)
class Request:
    """One search, or with check the lattice counts of a check by two trials a criterion."""
    label: str
    found: object
    netlist: list
    point: search_deck.Search
    x: float
    y: float
    seeds: dict = None
    check: tuple = None


# The decks of a search, by stage: a seeded search whose bracket does not close is resumed on its own
# timing for the criteria still open, and one whose deck fails or whose log is not monotone runs
# again in a window WIDER times as wide. Either ends with the full scan where it does not close. A log
# that is not monotone only within a band of its boundary is swept there on the same timing.
ATTEMPTS = {"seeded": "", "scan": "", "resumed": " resumed", "wide": " wide", "full": " full scan", "band": " band"}
LATER = {"seeded": "wide", "resumed": "full", "wide": "full"}
RULES = ("saved", "zero")
WIDER = 8
# A resumed window reaches this many seeded windows from the end that the seeded window found: in
# the first refined tables a seeded window missed by one or two lattice steps, rarely by more than
# its own span
RESUMED_SPANS = 2


def _seeds(seeds, stage):
    """The seeds of a stage: as given (a resumed search runs on its seeded timing), WIDER times the
    uncertainty in a wide search, none in the full scan."""
    if seeds is None or stage in ("scan", "full"):
        return None
    if stage == "wide":
        return {criterion: (guess, WIDER * max(uncertainty, search_deck.SEED_WINDOW / 2))
                for criterion, (guess, uncertainty) in seeds.items()}
    return seeds


def resume_windows(trials, windows, where):
    """Windows (lattice counts) that resume a seeded search whose bracket did not close.

    The log's greatest failing and least passing trial of each open criterion bound its boundary.
    Where they lie within RESUMED_SPANS seeded windows, the new window spans them, so both its ends
    are trials of the search and the bracket closes. Otherwise it reaches RESUMED_SPANS seeded
    windows from the end that the seeded window found: down from the least passing trial where every
    trial of the window passed, up from the greatest failing one where every trial failed.
    """
    out = {}
    for criterion in search.CRITERIA:
        greatest, least = (round(value / search.RESOLUTION) for value in search.edges(trials, criterion, where))
        if least - greatest <= 1:
            continue
        low, high = windows[criterion]
        wide = RESUMED_SPANS * (high - low)
        if least - greatest <= wide:
            out[criterion] = (greatest, greatest + 2 ** search_deck._steps(least - greatest))
        elif least <= high:
            out[criterion] = (least - wide, least)
        else:
            out[criterion] = (greatest, greatest + wide)
    return out


def _bounds(log, where):
    """The boundaries of both criteria of a log, or the error of the first that fails. A band that is
    not swept yet is named only where every other criterion holds a boundary or a band too."""
    bounds, bands, error = {}, [], None
    for criterion in search.CRITERIA:
        try:
            bounds[criterion] = search.boundary(log, criterion, where)
        except search.Band as found:
            bands.append(found)
        except search.SearchError as found:
            error = error or found
    if error is not None:
        raise error
    if bands:
        raise search.Band("; ".join(str(found) for found in bands), min(found.low for found in bands),
                          max(found.high for found in bands))
    return bounds


def _swept(before, trials, sweep, where):
    """The log of a search after the deck that swept its band: the trials of the sweep in place of
    those of the log before it at the same offsets. The sweep must hold each of its counts once."""
    counts = sorted(round(trial["offset"] / search.RESOLUTION) for trial in trials)
    if counts != sweep.counts:
        raise search.SearchError(f"{where}: the band deck ran the lattice counts {counts}, not {sweep.low} to "
                                 f"{sweep.high} once each")
    return [trial for trial in before if round(trial["offset"] / search.RESOLUTION) not in counts] + trials


def preload_states(requests, corner, load, jobs=None, build=pool.BUILD, desc="constraints", step=None):
    """The saved preload state of each request's series, by label, from one preload deck a series.

    A preload deck that fails, or prints a missing or garbled node voltage, stops the run naming the
    first point of its series. Its CPU time, one short transient a series, is counted in no point.
    """
    series = {}
    for request in requests:
        text = search_deck.render_preload(request.found, request.netlist, corner, request.point, load, step)
        series.setdefault(text, []).append(request)
    named = [(f"{members[0].label} preload", text) for text, members in series.items()]
    ran = pool.run_decks(named, jobs=jobs, desc=f"{desc} preloads", build=build)
    states = {}
    for (name, text) in named:
        members = series[text]
        state = search_deck.saved_state(members[0].found, ran[name]["figures"], name)
        states.update({request.label: state for request in members})
    return states


def measure(requests, corner, header, load, jobs=None, build=pool.BUILD, desc="constraints", saved=True, step=None):
    """Run search decks and validate their logs.

    A seeded search whose bracket does not close is resumed in a second deck on the same timing,
    whose trials join the first deck's log (resume_windows). A seeded search whose deck fails (a
    transient that does not converge near a metastable offset) or whose log is not monotone runs
    again in a window WIDER times as wide. A resumed or wide search that does not close runs the
    full scan, and a full scan that fails stops the run. A log that is not monotone only within a band
    of search.BAND_STEPS below its greatest failing trial is swept at every offset of the band in a
    deck on the same timing (search.boundary), and a sweep that does not settle it goes on as the log
    before it would. With saved every trial starts from the state that the preload deck of its series
    saved (preload_states), and without it from time zero. step is the largest time step of every
    deck (search_deck.MAX_STEP where it is not given). Returns, by label, the boundaries,
    picks and bands of both criteria, the stages run and the cost.
    """
    scale = header.scale("time")
    states = preload_states(requests, corner, load, jobs, build, desc, step) if saved else {}
    pending = {request.label: request for request in requests}
    stage = {label: "seeded" if request.seeds is not None else "scan" for label, request in pending.items()}
    spent = {label: {"trials": 0, "cpu": 0.0, "simulated": 0.0, "decks": 0} for label in pending}
    stages = {label: [] for label in pending}
    first, resumes, sweeps = {}, {}, {}
    results = {}
    while pending:
        decks, steps = [], {}
        for label, request in pending.items():
            now = stage[label]
            timed = sweeps[label][0] if now == "band" else now
            text, steps[label] = search_deck.render(
                request.found, request.netlist, corner, header, request.point, request.x * scale,
                request.y * scale, load, _seeds(request.seeds, timed),
                resume=resumes.get(label) if now == "resumed" else None,
                sweep=sweeps[label][2] if now == "band" else None, state=states.get(label), step=step)
            decks.append((label + ATTEMPTS[now], text))
        counts = {name: sum(stage[label] == name for label in pending) for name in ATTEMPTS}
        shown = ", ".join(f"{count} {name}" for name, count in counts.items() if count and name not in ("seeded", "scan"))
        ran, failures = pool.run_decks(decks, jobs=jobs, desc=desc + (f" ({shown})" if shown else ""), build=build,
                                       keep_going=True)
        failed = dict(failures)

        # validate every log before any is used
        for label in list(steps):
            request, now = pending[label], stage[label]
            name = label + ATTEMPTS[now]
            timed = sweeps[label][0] if now == "band" else now
            stages[label].append(now)
            spent[label]["decks"] += 1
            later = LATER.get(timed)
            if name in failed:
                if later is None:
                    raise pool.DecksFailed([(name, failed[name])])
                print(f"note: {name} failed ({failed[name]}), so it runs again{ATTEMPTS[later]}")
                stage[label] = later
                continue
            result = ran[name]
            trials = search.trial_log(result["figures"], name)
            timing = search_deck.plan(request.found, corner, header, request.point, request.x * scale,
                                      request.y * scale, _seeds(request.seeds, timed), saved=label in states
                                      ).timing
            cost = spent[label]
            cost["trials"] += len(trials)
            cost["cpu"] += result["cpu"]
            cost["simulated"] += len(trials) * (timing.end + 0.1e-9)
            if now == "band":
                log = _swept(sweeps[label][1], trials, sweeps[label][2], name)
            else:
                log = first.get(label, []) + trials if now == "resumed" else trials
            try:
                bounds = _bounds(log, label)
            except search.Band as band:
                # A sweep that finds a failure above the band's greatest failing trial is swept again up to
                # four steps above it. The band stays within BAND_STEPS of its lowest pass, so the failure
                # can rise BAND_STEPS times at most.
                if stages[label].count("band") > search.BAND_STEPS:
                    raise search.SearchError(f"{name}: {stages[label].count('band')} sweeps left the band "
                                             f"unswept ({band})") from None
                if now == "band":
                    reference = sweeps[label][2].reference
                elif now == "resumed":
                    reference = resumes[label].reference
                else:
                    reference = f"{result['figures']['r_delay']:.6g}"
                sweeps[label] = (timed, log, search_deck.Sweep(reference, band.low, band.high))
                print(f"note: {band}, so it is swept")
                stage[label] = "band"
                continue
            except search.SearchError as error:
                if later is None:
                    raise
                if now == "seeded":
                    try:
                        windows = search_deck.plan(request.found, corner, header, request.point, request.x * scale,
                                                   request.y * scale, request.seeds).windows
                        resumes[label] = search_deck.Resume(f"{result['figures']['r_delay']:.6g}",
                                                            resume_windows(trials, windows, label))
                        first[label] = trials
                        later = "resumed"
                    except search.SearchError:
                        pass
                print(f"note: {error}, so it runs again{ATTEMPTS[later]}")
                stage[label] = later
                continue
            results[label] = {"bounds": bounds, "picks": {criterion: search.pick(log, criterion, label)
                                                          for criterion in search.CRITERIA},
                              "bands": {criterion: search.band_width(log, criterion, label)
                                        for criterion in search.CRITERIA},
                              "steps": steps[label], "seeded": request.seeds is not None, "attempt": now,
                              "stages": stages[label], "seeds": request.seeds, **cost}
            del pending[label]
    return results


def check_points(requests, corner, header, load, jobs=None, build=pool.BUILD, desc="checks", step=None):
    """Run the check deck of each request, on the timing that its seeds plan and from the saved state of
    its series. Returns, by label, the trial log (None where the deck failed, which the caller takes
    as a failed check) and the cost."""
    scale = header.scale("time")
    states = preload_states(requests, corner, load, jobs, build, desc, step)
    decks = []
    for request in requests:
        text, _ = search_deck.render(request.found, request.netlist, corner, header, request.point,
                                     request.x * scale, request.y * scale, load, request.seeds, step=step,
                                     state=states[request.label], check=request.check)
        decks.append((request.label, text))
    ran, failures = pool.run_decks(decks, jobs=jobs, desc=desc, build=build, keep_going=True)
    found = {}
    for request in requests:
        timing = search_deck.plan(request.found, corner, header, request.point, request.x * scale,
                                  request.y * scale, request.seeds, saved=True).timing
        if request.label not in ran:
            print(f"note: {request.label} failed ({dict(failures)[request.label]}), so the point is searched")
            found[request.label] = {"log": None, "trials": 0, "cpu": 0.0, "simulated": 0.0, "decks": 1}
            continue
        result = ran[request.label]
        log = search.trial_log(result["figures"], request.label)
        found[request.label] = {"log": log, "trials": len(log), "cpu": result["cpu"],
                                "simulated": len(log) * (timing.end + 0.1e-9), "decks": 1}
    return found


@dataclass
class Series:
    """One search over the grid of its table: a pin's edge in one side state. checks holds the checks
    by two trials at points that no search has reached."""
    found: object
    netlist: list
    arc: dict
    point: search_deck.Search
    results: dict = field(default_factory=dict)
    checks: dict = field(default_factory=dict)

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
    predictions: list = field(default_factory=list)
    finished: bool = False
    levels: list = None
    sampled: list = None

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


def polynomial(index_1, index_2, values, x, y, count):
    """Tensor-product Lagrange interpolation through the count nearest grid points on each axis."""
    rows, columns = tables.nearest_nodes(index_1, x, count), tables.nearest_nodes(index_2, y, count)
    along = [tables.lagrange([index_2[b] for b in columns], [values[a][b] for b in columns], y) for a in rows]
    return tables.lagrange([index_1[a] for a in rows], along, x)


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


def _sampled(table, extra, where):
    """The header's points of a table and the further points of its committed grid that a sample
    names, each as the committed levels key it."""
    found = [(x, y) for x in table.index_1 for y in table.index_2]
    for x, y in extra:
        keys = [[point for point in axis if abs(point - value) <= TOLERANCE * max(1.0, abs(point))]
                for axis, value in zip(table.levels, (x, y))]
        if not all(keys):
            raise ConstraintsError(f"{where}: ({x:g}, {y:g}) is no point of the committed grid")
        if (keys[0][0], keys[1][0]) not in found:
            found.append((keys[0][0], keys[1][0]))
    return found


def run(cells, corner_name, jobs=None, build=pool.BUILD, committed_dir=None, only=None, edge=None, sample_points=None,
        rule="saved"):
    """Search setup and hold and write build/constraints/CORNER/CELL.json.

    The points of the header's grid are searched in rounds. The first three of a table run the full
    scan, and each later one is seeded from its neighbours. Without committed_dir the tables are
    then refined (refine). With committed_dir the grids of the committed Liberty are searched as they
    are, level by level of their midpoints and without the checks, each point seeded from the cubic
    through the levels below it. only names one timing type, and edge one edge of it, whose tables
    are searched again while the other tables of the cell's record stay.

    sample_points gives, by (cell, pin, timing type, edge), further points of the committed grid of each
    table searched: then only the header's points and those are searched, each further point seeded
    from the cubic through the header's grid, and the rest of the table stays as the cell's record
    carries it from the committed file.

    rule "saved" starts every trial from the saved preload state of its series and checks refinement
    points by two trials. rule "zero", the rule before both, which benches/constraint_search.py times
    against it, starts every trial from time zero and searches every check point in full.
    """
    if rule not in RULES:
        raise ConstraintsError(f"unknown rule {rule!r}; the rules are {', '.join(RULES)}")
    if edge and not only:
        raise ConstraintsError("an edge is searched again only within a timing type (only)")
    if sample_points is not None and (committed_dir is None or not only):
        raise ConstraintsError("points of a table are searched on its committed grid within a timing type (only)")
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
                if sample_points is not None:
                    if key not in sample_points:
                        raise ConstraintsError(f"{cell} {point.pin} {arc['timing_type']} {point.edge} at "
                                               f"{corner.name}: no points are given for the table")
                    tables_[key].sampled = _sampled(tables_[key], sample_points[key], f"{path}: {point.pin} "
                                                    f"{arc['timing_type']} {point.edge}")
            tables_[key].series.append(Series(found, netlist, arc, point))

    def search_round(wanted, desc):
        """Search (series, x, y, seeds) in one round of decks and keep each result with its series."""
        requests, owners = [], {}
        for item, x, y, seeds in wanted:
            label = item.label(x, y, corner.name)
            requests.append(Request(label, item.found, item.netlist, item.point, x, y, seeds))
            owners[label] = (item, x, y)
        for label, result in measure(requests, corner, header, load, jobs, build, desc=desc,
                                     saved=rule == "saved").items():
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

    # search the sampled points off the header's grid, seeded from the cubic through it
    if sample_points is not None:
        wanted = [(item, x, y, _check_seeds(item, table, x, y)) for table in tables_.values()
                  for x, y in table.sampled for item in table.series if (x, y) not in item.results]
        if wanted:
            searched(wanted, search_round, f"constraints {corner.name} sampled points")

    # rebuild a committed grid level by level of its midpoints, each level's lines searched as refinement
    # searches new lines
    elif committed_dir is not None:
        deepest = max(level for table in tables_.values() for axis in table.levels for level in axis.values())
        for depth in range(1, deepest + 1):
            lines = []
            for table in tables_.values():
                table.index_1 = sorted(x for x, level in table.levels[0].items() if level < depth)
                table.index_2 = sorted(y for y, level in table.levels[1].items() if level < depth)
                add_1 = sorted(x for x, level in table.levels[0].items() if level == depth)
                add_2 = sorted(y for y, level in table.levels[1].items() if level == depth)
                if add_1 or add_2:
                    lines.append(Lines(table, add_1, add_2))
            search_lines(lines, search_round, f"constraints {corner.name} committed level {depth}")

    def check_round(wanted, desc):
        """Check (table, x, y, windows) by two trials a criterion in every series of the table, and return
        the (id of the table, x, y) that pass: in every series the trial at the high end passes, and in one at
        least the trial at the low end fails, so the largest boundary over the series lies between."""
        requests, owners = [], {}
        for table, x, y, windows in wanted:
            counts = tuple(sorted({count for pair in windows.values() for count in pair}))
            for item in table.series:
                label = f"{item.label(x, y, corner.name)} check"
                requests.append(Request(label, item.found, item.netlist, item.point, x, y,
                                        _check_seeds(item, table, x, y), counts))
                owners[label] = (table, item, x, y, windows)
        ran = check_points(requests, corner, header, load, jobs, build, desc)
        outcomes = {}
        for label, result in ran.items():
            table, item, x, y, windows = owners[label]
            found = None if result["log"] is None else search.check_outcomes(result["log"], windows, label)
            item.checks[(x, y)] = {"windows": {criterion: list(pair) for criterion, pair in windows.items()},
                                   "outcomes": found, **{name: value for name, value in result.items() if name != "log"}}
            outcomes.setdefault((id(table), x, y), []).append(found)
        return {(id(table), x, y) for table, x, y, _ in wanted if check_passed(outcomes[(id(table), x, y)])}

    # refine: add the lines that the prediction asks for, then check centres and edge midpoints
    if committed_dir is None:
        refine(list(tables_.values()), search_round, corner.name, check_round=check_round if rule == "saved" else None)

    return write(tables_, cells, corner, build, committed_dir, only, edge)


def check_passed(outcomes):
    """Whether a point passes its check, from the check_outcomes of each series of its table (None for a
    deck that failed): the table writes the largest boundary over the series, so under each criterion
    every series must pass at the high end and one at least must fail at the low end."""
    if not outcomes or any(found is None for found in outcomes):
        return False
    return all(all(found[criterion][1] for found in outcomes) and any(found[criterion][0] for found in outcomes)
               for criterion in search.CRITERIA)


def _check_windows(table, x, y):
    """The lattice counts (low, high) of a check of each criterion at a point: the table's value
    there, less and plus the bound, rounded inward to the lattice."""
    windows = {}
    for criterion in search.CRITERIA:
        value = tables.interpolate(table.index_1, table.index_2, table.passing_grid(criterion), x, y)
        low, high = tables.check_window(value)
        windows[criterion] = (math.ceil(round(low / search.RESOLUTION, 6)), math.floor(round(high / search.RESOLUTION, 6)))
    return windows


def _banded_near(table, x, y):
    """True where a grid point at a corner of the cell that holds (x, y) was banded under either criterion
    in any series. A point on a grid line takes the points of that line either side of it."""
    def around(axis, value):
        below = max(point for point in axis if point <= value)
        above = min(point for point in axis if point >= value)
        return {below, above}

    corners = [(a, b) for a in around(table.index_1, x) for b in around(table.index_2, y)]
    return any(width > 0 for item in table.series for corner in corners
               for width in item.results[corner].get("bands", {}).values())


def refine(tables_, search_round, corner_name="", share=PREDICTED_SHARE, check_round=None):
    """Refine the grid of each table until interpolation meets the bound.

    A round first adds lines where the error of linear interpolation, which a cubic through the
    searched neighbours on each grid line predicts, passes share of the bound, and searches their
    points, until no prediction passes. Then every cell centre of the grid and every interval
    midpoint on its four edges is checked, and a miss of either criterion adds its coordinates off
    the grid. The prediction sees a saddle, whose errors along the two axes cancel at a centre, and
    the centre check sees a kink that no fit through the grid points can.
    search_round(wanted, desc) searches (series, x, y, seeds) and keeps each result with its series.
    check_round(wanted, desc) checks (table, x, y, windows) by two trials a criterion and returns
    the (id of the table, x, y) that pass; a point that fails its check, or whose cell has a banded
    corner, is searched in full. Without check_round every check is a full search.
    """
    number = 0
    while not all(table.finished for table in tables_):
        number += 1
        predicted = 0
        while True:
            lines = []
            for table in tables_:
                if table.finished:
                    continue
                grids = {criterion: table.passing_grid(criterion) for criterion in search.CRITERIA}
                add_1, add_2, found = tables.predicted_lines(table.index_1, table.index_2, grids, share=share)
                if add_1 or add_2:
                    table.predictions.append({"round": number, "added": {"1": add_1, "2": add_2},
                                              "predictions": found})
                    _count_added(table, add_1, add_2)
                    lines.append(Lines(table, add_1, add_2))
            if not lines:
                break
            predicted += 1
            search_lines(lines, search_round, f"constraints {corner_name} round {number} predicted lines {predicted}")

        # check the centres and edge midpoints, search those that fail, and add the coordinates of each miss
        points = [(table, x, y) for table in tables_ if not table.finished
                  for x, y, _ in tables.edge_checks(table.index_1, table.index_2)
                  if any((x, y) not in item.results for item in table.series)]
        passed = set()
        if check_round is not None:
            quick = [(table, x, y, _check_windows(table, x, y)) for table, x, y in points
                     if not _banded_near(table, x, y)]
            if quick:
                passed = check_round(quick, f"constraints {corner_name} round {number} checks")
        wanted = [(item, x, y, _check_seeds(item, table, x, y)) for table, x, y in points
                  if (id(table), x, y) not in passed for item in table.series if (x, y) not in item.results]
        searched(wanted, search_round, f"constraints {corner_name} round {number} searched checks")
        lines = [found for table in tables_ if not table.finished
                 for found in [_decide(table, number, {(x, y) for owner, x, y in passed if owner == id(table)})] if found]
        search_lines(lines, search_round, f"constraints {corner_name} round {number} missed lines")
        for table in tables_:
            for item in table.series:
                missing = [(x, y) for x in table.index_1 for y in table.index_2 if (x, y) not in item.results]
                if missing:
                    raise ConstraintsError(f"{item.label(*missing[0], corner_name)}: a grid point was never searched")


def _count_added(table, add_1, add_2):
    for axis, added in ((1, add_1), (2, add_2)):
        table.added[axis] += added
        if len(table.added[axis]) > MAX_ADDED:
            cell, pin, kind, edge = table.key
            raise ConstraintsError(f"{cell} {pin} {kind} {edge}: refinement added {len(table.added[axis])} points on "
                                   f"axis {axis}, more than {MAX_ADDED}")


class Lines:
    """The points of new grid lines of a table, searched in phases along each line.

    A point on one new line belongs to it. The middle point of a line is searched first, seeded from
    the cubic through the grid before the addition (_check_seeds). The cubic misses where the table
    bends across the line, which is why the line was added, and that miss (the residual, searched less
    cubic) changes slowly along the line. So the two ends are seeded next from the cubic plus the
    middle's residual, and then the middle of every gap between searched points of the line, phase
    by phase, from the cubic plus the residual interpolated between the searched points on either
    side. A point where two new lines cross is searched last, with the residuals of both lines added,
    because the cubic misses there across both.
    """

    def __init__(self, table, add_1, add_2):
        self.table = table
        self.old = (list(table.index_1), list(table.index_2))
        table.index_1, table.index_2 = sorted(table.index_1 + add_1), sorted(table.index_2 + add_2)
        self.lines = [[(x, y) for y in table.index_2 if y not in add_2] for x in add_1]
        self.lines += [[(x, y) for x in table.index_1 if x not in add_1] for y in add_2]
        self.done = [set() for _ in self.lines]
        self.crossings = [(x, y) for x in add_1 for y in add_2]
        self.cubic = {}

    def _cubic(self, item, x, y):
        key = (id(item), x, y)
        if key not in self.cubic:
            grid = type("Grid", (), {"index_1": self.old[0], "index_2": self.old[1]})
            self.cubic[key] = _check_seeds(item, grid, x, y)
        return self.cubic[key]

    def next(self):
        """The searches of the next phase, seeded from what the phases before it found. A phase whose
        points were all searched before (as checks of the grid) is passed over."""
        while True:
            wanted, more = self._phase()
            if wanted or not more:
                return wanted

    def _phase(self):
        wanted, more = [], False
        for line, done in zip(self.lines, self.done):
            last = len(line) - 1
            if not done:
                chosen, seeding = [last // 2], lambda item, position: self._cubic(item, *line[position])
            elif len(done) == 1:
                chosen, seeding = [0, last], lambda item, position: self._beside(item, line, position)
            else:
                known = sorted(done)
                chosen = [(low + high) // 2 for low, high in zip(known, known[1:]) if high - low > 1]
                seeding = lambda item, position: self._along(item, line, position)
            for position in chosen:
                x, y = line[position]
                wanted += [(item, x, y, seeding(item, position)) for item in self.table.series
                           if (x, y) not in item.results]
            done.update(chosen)
            more |= bool(chosen)
        if more or not self.crossings:
            return wanted, more
        crossings, self.crossings = self.crossings, []
        return [(item, x, y, self._across(item, x, y)) for x, y in crossings for item in self.table.series
                if (x, y) not in item.results], True

    def _residual(self, item, line, point, criterion):
        """The residual of the cubic at a point on a line, interpolated between the searched points of the
        line on either side, and the change of the residual between them."""
        done = self.done[self.lines.index(line)]
        axis = 1 if line[0][0] == line[-1][0] else 0
        spot = point[axis]
        low = max((number for number in done if line[number][axis] < spot), key=lambda number: line[number][axis])
        high = min((number for number in done if line[number][axis] > spot), key=lambda number: line[number][axis])
        residuals = [item.results[line[number]]["bounds"][criterion][0]
                     - self._cubic(item, *line[number])[criterion][0] for number in (low, high)]
        share = (spot - line[low][axis]) / (line[high][axis] - line[low][axis])
        return residuals[0] + share * (residuals[1] - residuals[0]), abs(residuals[1] - residuals[0])

    def _beside(self, item, line, position):
        """Seeds at an end of a line from the residual at its middle, the one point searched on it yet."""
        (middle,) = self.done[self.lines.index(line)]
        seeds = {}
        for criterion in search.CRITERIA:
            residual = (item.results[line[middle]]["bounds"][criterion][0]
                        - self._cubic(item, *line[middle])[criterion][0])
            seeds[criterion] = (self._cubic(item, *line[position])[criterion][0] + residual,
                                max(CHECK_FLOOR, RESIDUAL_SHARE * abs(residual)))
        return seeds

    def _along(self, item, line, position):
        seeds = {}
        for criterion in search.CRITERIA:
            residual, change = self._residual(item, line, line[position], criterion)
            seeds[criterion] = (self._cubic(item, *line[position])[criterion][0] + residual,
                                max(CHECK_FLOOR, CHECK_SPREAD * change / 2))
        return seeds

    def _across(self, item, x, y):
        """Seeds where two new lines cross: the cubic plus the residual of each line at the crossing."""
        lines = [next(line for line in self.lines if line[0][0] == line[-1][0] == x),
                 next(line for line in self.lines if line[0][1] == line[-1][1] == y)]
        seeds = {}
        for criterion in search.CRITERIA:
            found = [self._residual(item, line, (x, y), criterion) for line in lines]
            seeds[criterion] = (self._cubic(item, x, y)[criterion][0] + sum(residual for residual, _ in found),
                                max(CHECK_FLOOR, CHECK_SPREAD * sum(change for _, change in found) / 2))
        return seeds


def search_lines(lines, search_round, desc):
    """Search the new lines of several tables phase by phase, each phase of every table in one round."""
    phase = 0
    while True:
        wanted = [search for found in lines for search in found.next()]
        if not wanted:
            return
        phase += 1
        searched(wanted, search_round, f"{desc} phase {phase}")


def searched(wanted, search_round, desc):
    """Run a round and stop unless every point of it holds the validated boundaries of both criteria."""
    search_round(wanted, desc)
    for item, x, y, _ in wanted:
        result = item.results.get((x, y))
        bounds = result.get("bounds") if isinstance(result, dict) else None
        if not isinstance(bounds, dict) or any(
                not isinstance(bounds.get(criterion), (tuple, list)) or len(bounds[criterion]) != 2
                or not all(isinstance(value, float) and math.isfinite(value) for value in bounds[criterion])
                or bounds[criterion][1] <= bounds[criterion][0] for criterion in search.CRITERIA):
            raise ConstraintsError(f"{item.label(x, y, '')}: {desc} gave no validated boundaries ({result!r})")


def _decide(table, number, passed=()):
    """Compare the table with the direct searches at its centres and edge midpoints that no check by two
    trials passed (passed), and return the lines that the misses add, or finish the table where none
    misses."""
    checks = tables.edge_checks(table.index_1, table.index_2)
    searched_points = [(x, y, kind) for x, y, kind in checks if (x, y) not in passed]
    grids = {criterion: table.passing_grid(criterion) for criterion in search.CRITERIA}
    direct = {(x, y): {criterion: table.passing(criterion, x, y) for criterion in search.CRITERIA}
              for x, y, _ in searched_points}
    found = tables.misses(table.index_1, table.index_2, grids, direct, searched_points)
    worst = max((abs(miss["table"] - miss["direct"]) for miss in found), default=0.0)
    table.checks.append({"round": number, "points": len(checks), "by_two_trials": len(checks) - len(direct),
                         "misses": found, "worst_miss": worst})
    add_1, add_2 = tables.additions(table.index_1, table.index_2, found)
    if not add_1 and not add_2:
        table.finished = True
        return None
    _count_added(table, add_1, add_2)
    return Lines(table, add_1, add_2)


def _table_record(table):
    cell, pin, kind, edge = table.key
    arc = table.series[0].arc
    record = {"cell": cell, "pin": pin, "related_pin": arc["related_pin"], "timing_type": kind, "when": arc.get("when"),
              "edge": edge, "table": EDGES[edge], "index_1": table.index_1, "index_2": table.index_2,
              "added": {str(axis): points for axis, points in table.added.items()}, "predictions": table.predictions,
              "checks": table.checks}
    for criterion in search.CRITERIA:
        record[criterion] = table.grid(criterion)
    record["states"] = []
    for item in table.series:
        results = [{"x": x, "y": y, **{name: value for name, value in result.items() if name != "bounds"},
                    "bounds": {criterion: list(pair) for criterion, pair in result["bounds"].items()}}
                   for (x, y), result in sorted(item.results.items())]
        checks = [{"x": x, "y": y, **check} for (x, y), check in sorted(item.checks.items())]
        record["states"].append({"levels": dict(item.point.levels), "points": results, "checks": checks})
    record["cost"] = {name: sum(entry[name] for state in record["states"] for entry in state["points"] + state["checks"])
                      for name in ("trials", "cpu", "simulated", "decks")}
    record["cost"]["searches"] = sum(len(state["points"]) for state in record["states"])
    record["cost"]["checks"] = sum(len(state["checks"]) for state in record["states"])
    return record


def _on_grid(axis, value):
    return next((number for number, point in enumerate(axis)
                 if abs(point - value) <= TOLERANCE * max(1.0, abs(point))), None)


def _sampled_record(table, carried, where):
    """A table searched at its sampled points: the carried table of the committed file with the picks
    of those points in place of its values."""
    searched = _table_record(table)
    if not carried.get("carried"):
        raise ConstraintsError(f"{where}: the record carries no {searched['pin']} {searched['timing_type']} "
                               f"{searched['table']} from the committed files, so its sampled points have no table")
    record = {**carried, "states": searched["states"], "cost": searched["cost"],
              "sampled": [[x, y] for x, y in table.sampled]}
    for criterion in search.CRITERIA:
        record[criterion] = [list(row) for row in carried[criterion]]
        for x, y in table.sampled:
            i, j = _on_grid(carried["index_1"], x), _on_grid(carried["index_2"], y)
            if i is None or j is None:
                raise ConstraintsError(f"{where}: ({x:g}, {y:g}) is no point of the carried "
                                       f"{searched['pin']} {searched['timing_type']} {searched['table']}")
            record[criterion][i][j] = table.values(criterion, x, y)
    return record


def write(tables_, cells, corner, build, committed_dir, only=None, edge=None):
    out = build / "constraints" / corner.name
    out.mkdir(parents=True, exist_ok=True)
    date = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    for cell in cells:
        mine = [table for key, table in tables_.items() if key[0] == cell]
        path = out / f"{cell}.json"
        if not only:
            mine = [_table_record(table) for table in mine]
        else:
            if not path.is_file():
                raise ConstraintsError(f"{path}: missing, so the {only} tables cannot be put beside the others")
            before = json.loads(path.read_text())["tables"]
            kept = [table for table in before if table["timing_type"] != only or edge and table["edge"] != edge]
            found = []
            for table in mine:
                if table.sampled is None:
                    found.append(_table_record(table))
                    continue
                _, pin, kind, side = table.key
                twins = [entry for entry in before if (entry["pin"], entry["timing_type"], entry["edge"]) ==
                         (pin, kind, side) and entry.get("when") == table.series[0].arc.get("when")]
                if len(twins) != 1:
                    raise ConstraintsError(f"{path}: {len(twins)} {pin} {kind} {side} tables, not one, to take "
                                           "the sampled points")
                found.append(_sampled_record(table, twins[0], path))
            mine = kept + found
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
