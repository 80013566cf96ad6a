# Setup and hold tables of the flip-flops at one corner

import datetime
import json

from ifsense import kit
from ifsense.liberty import header as headers
from ifsense.netlist import spice
from ifsense.spice import pool
from ifsense.timing import characterise, constraint, delay, search

CONSTRAINT_TYPES = ("setup_rising", "hold_rising")
EDGES = {"rise": "rise_constraint", "fall": "fall_constraint"}


class ConstraintsError(Exception):
    pass


def points(cell, corner, header, arcs_dir=None):
    """The searches of every setup and hold arc of a flip-flop, with the cell's netlist lines."""
    entry, found, facts, description = characterise.discovered(cell, arcs_dir)
    if entry["kind"] != "flip-flop":
        raise ConstraintsError(f"{cell} is a {entry['kind']}; the search covers flip-flops only")
    port = next(name for name, pin in entry["pins"].items() if pin.get("function") == description["group"]["variables"][0])
    out = []
    for arc in entry["arcs"]:
        if arc["timing_type"] in CONSTRAINT_TYPES:
            out += [(arc, point) for point in constraint.searches(found, facts, description, arc, port)]
    return found, out


def _label(cell, point, x, y, corner, attempt):
    state = "&".join(f"{name}={level}" for name, level in point.levels)
    suffix = " full scan" if attempt else ""
    return f"{cell} {point.pin} {point.kind} {point.edge} at {state} ({x:g}, {y:g}) {corner.name}{suffix}"


def run(cells, corner_name, jobs=None, build=pool.BUILD):
    """Search setup and hold on the header's constraint grid and write build/constraints/CORNER/CELL.json.

    The first column of clock transitions is searched with the full scan. Each later point of a row
    is seeded from the validated boundaries of the points before it, and a seeded search whose bracket
    does not close is run once more with the full scan.
    """
    corner = kit.corner(corner_name)
    header = headers.read(kit.shipped_liberty(corner))
    template = header.template(headers.CONSTRAINT_TEMPLATE)
    time_scale = header.scale("time")
    load = header.template(headers.DELAY_TEMPLATE)["index_2"][0] * header.scale("capacitance")
    index_1, index_2 = list(template["index_1"]), list(template["index_2"])
    rows = []
    for cell in cells:
        found, searches = points(cell, corner, header)
        netlist = spice.subckt_text(kit.cell_netlist(), cell)
        rows += [(cell, found, netlist, arc, point, x) for arc, point in searches for x in index_1]

    # walk every row along the clock transitions, one column a round
    done = {}
    for column, y in enumerate(index_2):
        pending = {}
        for number, (cell, found, netlist, arc, point, x) in enumerate(rows):
            scan = None
            if column:
                before = [done[(number, earlier)][1] for earlier in index_2[max(0, column - 2):column]]
                change = (delay.full_ramp(y * time_scale, header, "rise")
                          - delay.full_ramp(index_2[column - 1] * time_scale, header, "rise"))
                scan = constraint.seeded_scan(before, change)
            pending[(number, y)] = (cell, found, netlist, arc, point, x, scan)
        for attempt in range(2):
            decks, where = [], {}
            for key, (cell, found, netlist, arc, point, x, scan) in pending.items():
                label = _label(cell, point, x, y, corner, attempt)
                text, _ = constraint.render(found, netlist, corner, header, point, x * time_scale, y * time_scale,
                                            load, None if attempt else scan)
                decks.append((label, text))
                where[label] = key
            if not decks:
                break
            results = pool.run_decks(decks, jobs=jobs, desc=f"constraints {corner.name} column {column + 1}"
                                     + (" again" if attempt else ""), build=build)
            for label, key in where.items():
                trials = search.trial_log(results[label]["figures"], label)
                try:
                    bounds = {criterion: search.boundary(trials, criterion, label) for criterion in search.CRITERIA}
                except search.SearchError:
                    if attempt or pending[key][6] is None:
                        raise
                    print(f"note: {label}: the seeded bracket did not close, so the full scan runs")
                    continue
                done[key] = (label, bounds, trials, pending[key][3], pending[key][4], pending[key][5])
                del pending[key]

    # pick each point under both criteria and keep the largest over the side states
    tables = {}
    for (_, y), (label, bounds, trials, arc, point, x) in done.items():
        cell = point.cell
        key = (cell, point.pin, arc["timing_type"], point.edge)
        table = tables.setdefault(key, {"cell": cell, "pin": point.pin, "related_pin": point.clock,
                                        "timing_type": arc["timing_type"], "when": arc["when"],
                                        "table": EDGES[point.edge], "index_1": index_1, "index_2": index_2,
                                        "points": {}})
        entry = table["points"].setdefault(f"{x:g},{y:g}", {"x": x, "y": y, "states": []})
        state = {"levels": dict(point.levels), "trials": len(trials)}
        for criterion in search.CRITERIA:
            state[criterion] = search.pick(trials, criterion, label)
            state[f"{criterion}_bracket"] = bounds[criterion][1] - bounds[criterion][0]
        entry["states"].append(state)
    out = build / "constraints" / corner.name
    out.mkdir(parents=True, exist_ok=True)
    date = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    for cell in cells:
        mine = [table for key, table in tables.items() if key[0] == cell]
        for table in mine:
            for criterion in search.CRITERIA:
                table[criterion] = [[max(state[criterion] for state in table["points"][f"{x:g},{y:g}"]["states"])
                                     for y in table["index_2"]] for x in table["index_1"]]
        record = {"cell": cell, "corner": corner.name, "pushout": constraint.PUSHOUT, "units": {"time": "s"},
                  "tables": mine, "commit": kit.commit(), "date": date}
        (out / f"{cell}.json").write_text(json.dumps(record, indent=1) + "\n")
        print(f"{cell} at {corner.name}: setup and hold in ps (rows: constrained-pin transition, "
              "columns: clock transition)")
        for table in mine:
            for criterion in search.CRITERIA:
                print(f"  {table['pin']} {table['timing_type']} {table['table']} {criterion}")
                for x, row in zip(table["index_1"], table[criterion]):
                    print(f"    {x:8.4g}  " + "  ".join(f"{value * 1e12:8.1f}" for value in row))
    return tables
