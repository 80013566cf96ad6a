# Liberty files of the characterised cells

import datetime
import json
from pathlib import Path

from ifsense import kit
from ifsense.arcs import compare, logic
from ifsense.liberty import cell as cells
from ifsense.liberty import header as headers
from ifsense.spice import pool
from ifsense.timing import tables

CRITERIA = ("pass-fail", "pushout")
PUSHOUT = 0.10
DIRECTIONS = {"rise": ("cell_rise", "rise_transition"), "fall": ("cell_fall", "fall_transition")}


class WriterError(Exception):
    pass


def output(build, criterion, corner, cell):
    return build / "lib" / criterion / corner / f"{cell}.lib"


def library_name(criterion, corner, cell):
    return f"ifsense_{criterion.replace('-', '_')}_{corner}_{cell}"


def levels_of(text):
    levels = {}
    for part in text.split("&"):
        pin, _, value = part.partition("=")
        if value not in ("0", "1"):
            raise WriterError(f"side state {text!r} is garbled")
        levels[pin] = int(value)
    return levels


def split_states(per_state):
    """Group side states whose delays and slews agree within the arc bound, slowest group first.

    per_state holds one {"delay": rows, "transition": rows} table for each state on the same grid.
    Each group is led by its slowest remaining state, and takes every state whose own delays and slews
    the leader's table meets within the arc bound.
    """
    def peak(number):
        return max(value for row in per_state[number]["delay"] for value in row)

    remaining = sorted(range(len(per_state)), key=peak, reverse=True)
    groups = []
    while remaining:
        leader = remaining[0]
        members = [number for number in remaining if all(
            tables.within(lead, value)
            for name in ("delay", "transition")
            for row, lead_row in zip(per_state[number][name], per_state[leader][name])
            for value, lead in zip(row, lead_row))]
        groups.append(members)
        remaining = [number for number in remaining if number not in members]
    return groups


def _when(states, numbers):
    """The condition that holds in exactly the given side states."""
    chosen = [levels_of(states[number]) for number in numbers]
    pins = sorted({pin for levels in chosen for pin in levels})
    ones = [tuple(levels[pin] for pin in pins) for levels in chosen]
    return logic.expression(pins, ones)


class Templates:
    """Table templates: the header's delay template, and one of each other grid in use."""

    def __init__(self, header):
        self.header = header
        self.base = header.template(headers.DELAY_TEMPLATE)
        self.used = {}

    def name(self, index_1, index_2):
        index_1 = tuple(round(value, 10) for value in index_1)
        index_2 = tuple(round(value, 10) for value in index_2)
        if index_1 == tuple(self.base["index_1"]) and index_2 == tuple(self.base["index_2"]):
            self.used[headers.DELAY_TEMPLATE] = self.base
            return headers.DELAY_TEMPLATE
        for name, template in self.used.items():
            if template["index_1"] == index_1 and template["index_2"] == index_2:
                return name
        name = f"ifsense_delay_{len(index_1)}x{len(index_2)}_{len(self.used)}"
        self.used[name] = {**{key: self.base[key] for key in ("variable_1", "variable_2")},
                           "index_1": index_1, "index_2": index_2}
        return name


def _values(rows, header):
    text = [", ".join(f"{headers.convert(value, 'time', header):.6g}" for value in row) for row in rows]
    return ["values ( \\"] + [f'  "{row}"' + (", \\" if number < len(text) - 1 else " \\") for number, row in enumerate(text)] + [");"]


def table_lines(kind, template, rows, header):
    return cells.group(kind, template, _values(rows, header))


def _tables(direction, table, templates, header, numbers=None):
    template = templates.name(table["index_1"], table["index_2"])
    if numbers is None:
        rows = table["slowest"]
    else:
        rows = {name: [[max(table["per_state"][number][name][i][j] for number in numbers)
                        for j in range(len(table["index_2"]))] for i in range(len(table["index_1"]))]
                for name in ("delay", "transition")}
    delay_kind, slew_kind = DIRECTIONS[direction]
    return table_lines(delay_kind, template, rows["delay"], header) + table_lines(slew_kind, template, rows["transition"], header)


def cell_library(criterion, corner, header, arcs_entry, tables_entry, area, comment):
    """The text of one cell's Liberty file at one corner under one criterion."""
    cell = arcs_entry["cell"]
    identity = compare.identity(arcs_entry)
    identity["area"] = area
    templates = Templates(header)
    by_arc = {}
    for table in tables_entry["arcs"]:
        by_arc.setdefault(table["arc_number"], {})[table["direction"]] = table

    # keep the delay arcs, each with its tables and a when arc for each group of side states set apart
    arcs, bodies = [], {}
    for number, arc in enumerate(arcs_entry["arcs"]):
        if number not in by_arc:
            continue
        directions = by_arc[number]
        plain = {key: arc[key] for key in compare.ARC_KEYS}
        arcs.append(plain)
        bodies[id(plain)] = [line for direction, table in directions.items()
                             for line in _tables(direction, table, templates, header)]

        # one timing group for each when, holding the tables of each direction split by it
        conditional = {}
        for direction, table in directions.items():
            groups = split_states(table["per_state"])
            if len(groups) < 2:
                continue
            for group in groups:
                when = _when(table["states"], group)
                if when not in conditional:
                    conditional[when] = {**plain, "when": when}
                    arcs.append(conditional[when])
                    bodies[id(conditional[when])] = []
                bodies[id(conditional[when])] += _tables(direction, table, templates, header, group)
    identity["arcs"] = arcs

    # add capacitance to inputs and the characterised ranges
    slews = [value for table in tables_entry["arcs"] for value in table["index_1"]]
    loads = [value for table in tables_entry["arcs"] for value in table["index_2"]]
    pin_lines = {}
    for name, pin in identity["pins"].items():
        if pin["direction"] == "input":
            found = tables_entry["capacitance"].get(name)
            if found is None:
                raise WriterError(f"{cell}: input {name} has no measured capacitance")
            rise = headers.convert(found["rise"], "capacitance", header)
            fall = headers.convert(found["fall"], "capacitance", header)
            pin_lines[name] = [f"capacitance : {(rise + fall) / 2:.6g};", f"rise_capacitance : {rise:.6g};",
                               f"fall_capacitance : {fall:.6g};"]
            if slews:
                pin_lines[name].append(f"max_transition : {max(slews):.6g};")
        elif pin["direction"] == "output" and loads:
            pin_lines[name] = [f"max_capacitance : {max(loads):.6g};"]
    body = cells.cell_text(identity, pin_lines, lambda arc: bodies[id(arc)])
    header_lines = headers.lines(header, templates.used)
    return f"/* {comment} */\n" + cells.library_text(library_name(criterion, corner, cell), [body], header_lines)


def comment(command, criterion, tables_entry, header_path):
    date = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    return (f"Generated by ifsense ({command}) at commit {kit.commit()} on {date}. Tables from ngspice runs at commit "
            f"{tables_entry['commit']} ({tables_entry['date']}) with {tables_entry['ngspice']}, models sha256 "
            f"{tables_entry['models']}. Criterion {criterion}, pushout p = {PUSHOUT:.0%} (setup and hold not written "
            f"yet, so both criteria hold the same tables). Units, thresholds, conditions and templates from "
            f"{Path(header_path).name}. Area from the SIZE of the cell in the kit's LEF.")


def run(cells_, corner_name, criteria=CRITERIA, build=pool.BUILD, command="ifsense liberty"):
    """Write build/lib/CRITERION/CORNER/CELL.lib from build/arcs and build/tables."""
    corner = kit.corner(corner_name)
    header_path = kit.shipped_liberty(corner)
    header = headers.read(header_path)
    written = []
    for cell in cells_:
        arcs_path = build / "arcs" / f"{cell}.json"
        tables_path = build / "tables" / corner.name / f"{cell}.json"
        for path in (arcs_path, tables_path):
            if not path.is_file():
                raise WriterError(f"{path}: missing; run ifsense discover and ifsense characterise first")
        arcs_entry = json.loads(arcs_path.read_text())
        tables_entry = json.loads(tables_path.read_text())
        area = kit.cell_area(cell)
        for criterion in criteria:
            if criterion not in CRITERIA:
                raise WriterError(f"unknown criterion {criterion!r}; the criteria are {', '.join(CRITERIA)}")
            text = cell_library(criterion, corner.name, header, arcs_entry, tables_entry, area,
                                comment(command, criterion, tables_entry, header_path))
            out = output(build, criterion, corner.name, cell)
            out.parent.mkdir(parents=True, exist_ok=True)
            out.write_text(text)
            written.append(out)
            print(f"wrote {out.relative_to(build.parent) if build.parent in out.parents else out}")
    return written
