# Liberty files of the characterised cells

import datetime
import json
import math
from pathlib import Path

from ifsense import kit
from ifsense.pending import read_rows
from ifsense.arcs import compare, logic
from ifsense.liberty import cell as cells
from ifsense.liberty import header as headers
from ifsense.liberty import reader
from ifsense.liberty import tables as liberty_tables
from ifsense.spice import pool
from ifsense.timing import constraint_tables, tables

CRITERIA = ("pass-fail", "pushout")
PUSHOUT = 0.10
DIRECTIONS = {"rise": ("cell_rise", "rise_transition"), "fall": ("cell_fall", "fall_transition")}
FIGURES = {"pass-fail": "passfail", "pushout": "pushout"}
PENDING = kit.ROOT / "signoff" / "pending"
CONSTRAINT_TYPES = constraint_tables.CONSTRAINT_TYPES
CONSTRAINT_TABLES = {"rise": "rise_constraint", "fall": "fall_constraint"}
RECORD_FIELDS = ("pin", "related_pin", "timing_type", "when", "edge", "table", "index_1", "index_2", *FIGURES.values())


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


# One arc set a cell: the when split of a delay table is decided once over the corners (review cases
# W2 and W3), so every corner's file holds the same timing groups in the same order. A split maps
# (arc number, direction) to its groups of side states, each a list of state texts, in the order of
# the table's states; a table that is not split maps to one group.

def _ordered(states, groups):
    """Groups of state texts, each in the order of states, the groups by their first state."""
    position = {state: number for number, state in enumerate(states)}
    return sorted((sorted(group, key=position.__getitem__) for group in groups), key=lambda group: position[group[0]])


def decide(entries):
    """The split of every delay table of a cell, decided over the records of its corners.

    entries maps each corner to the cell's build/tables record. Two side states share a group only
    where they share one at every corner, so a split that any corner needs is written at all of
    them. Every corner must hold the same tables with the same side states, or the cell fails.
    """
    if not entries:
        raise WriterError("no corner to decide the when split over")
    found = {}
    for corner, entry in entries.items():
        for table in entry["arcs"]:
            found.setdefault((table["arc_number"], table["direction"]), {})[corner] = table
    splits = {}
    for key, by_corner in found.items():
        lacking = [corner for corner in entries if corner not in by_corner]
        if lacking:
            raise WriterError(f"arc {key[0]} {key[1]}: measured at {', '.join(sorted(by_corner))} and not at "
                              f"{', '.join(lacking)}, so it would be written at some corners only")
        states = None
        labels = {}
        for corner, table in by_corner.items():
            if states is None:
                states = list(table["states"])
            elif list(table["states"]) != states:
                raise WriterError(f"arc {key[0]} {key[1]}: the side states at {corner} ({', '.join(table['states'])}) "
                                  f"differ from those of another corner ({', '.join(states)})")
            for group_number, group in enumerate(split_states(table["per_state"])):
                for number in group:
                    labels.setdefault(number, []).append(group_number)
        groups = {}
        for number, label in labels.items():
            groups.setdefault(tuple(label), []).append(states[number])
        splits[key] = _ordered(states, groups.values())
    return splits


def committed_splits(arcs_entry, tables_entry, path):
    """The split of every delay table of a cell as a committed Liberty file holds it.

    Each conditional timing group of a delay arc that holds the tables of a direction takes the
    side states of that direction's table in which its when holds; the group of an arc that has a
    when of its own (a release arc) is the arc itself and splits nothing. The groups must cover each
    state once, and each when must be the one that the writer derives from its states.
    """
    try:
        committed = reader.identity(path, arcs_entry["cell"])
    except (OSError, reader.LibertyError) as error:
        raise WriterError(f"{path}: the committed timing groups cannot be read ({error})") from None
    directions = liberty_tables.conditional_directions(path)
    splits = {}
    for table in tables_entry["arcs"]:
        arc = arcs_entry["arcs"][table["arc_number"]]
        states = list(table["states"])
        key = (table["arc_number"], table["direction"])
        where = f"{path}: {arc['pin']} from {arc['related_pin']} {arc['timing_type']} {table['direction']}"
        whens = [item["when"] for item in committed["arcs"]
                 if item["when"] is not None and liberty_tables.bare(item["when"]) != liberty_tables.bare(arc.get("when"))
                 and (item["pin"], item["related_pin"], item["timing_type"])
                 == (arc["pin"], arc["related_pin"], arc["timing_type"])
                 and table["direction"] in directions.get((item["pin"], item["related_pin"], item["timing_type"],
                                                           liberty_tables.bare(item["when"])), ())]
        if not whens:
            splits[key] = [states]
            continue
        groups = []
        for when in whens:
            try:
                group = [state for state in states if logic.evaluate(when, levels_of(state))]
            except logic.LogicError as error:
                raise WriterError(f"{where}: when {when!r} cannot be judged on the side states ({error})") from None
            if not group or liberty_tables.bare(_when(states, [states.index(state) for state in group])) \
                    != liberty_tables.bare(when):
                raise WriterError(f"{where}: when {when!r} is not the condition of any group of the side states "
                                  f"{', '.join(states)}")
            groups.append(group)
        covered = [state for group in groups for state in group]
        if sorted(covered) != sorted(states):
            raise WriterError(f"{where}: the committed when groups do not cover each side state once "
                              f"({', '.join(covered)} against {', '.join(states)})")
        splits[key] = _ordered(states, groups)
    return splits


class Templates:
    """Table templates: the header's delay and constraint templates, and one of each other grid in use."""

    BASES = {"delay": headers.DELAY_TEMPLATE, "constraint": headers.CONSTRAINT_TEMPLATE}
    VARIABLES = {"delay": ("input_net_transition", "total_output_net_capacitance"),
                 "constraint": ("constrained_pin_transition", "related_pin_transition")}

    def __init__(self, header):
        self.header = header
        self.used = {}

    def name(self, index_1, index_2, kind="delay"):
        # look the header's template up at first use, so a cell without constraint tables needs none
        base_name = self.BASES[kind]
        base = self.header.template(base_name)
        variables = {"variable_1": self.VARIABLES[kind][0], "variable_2": self.VARIABLES[kind][1]}
        if any(base.get(key) != value for key, value in variables.items()):
            raise WriterError(f"{self.header.name}: template {base_name} has the variables "
                              f"{base.get('variable_1')}, {base.get('variable_2')}, not {', '.join(variables.values())}")

        index_1 = tuple(round(value, 10) for value in index_1)
        index_2 = tuple(round(value, 10) for value in index_2)
        if index_1 == tuple(base["index_1"]) and index_2 == tuple(base["index_2"]):
            self.used[base_name] = base
            return base_name
        for name, template in self.used.items():
            if template["index_1"] == index_1 and template["index_2"] == index_2 and \
                    all(template.get(key) == value for key, value in variables.items()):
                return name
        name = f"ifsense_{kind}_{len(index_1)}x{len(index_2)}_{len(self.used)}"
        self.used[name] = {**variables, "index_1": index_1, "index_2": index_2}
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


def _constraint_rows(cell, table, figure):
    """The index and the rows in seconds of one figure of a constraint table of a record.

    The rows of both figures are checked, so a broken record fails under either criterion.
    """
    name = f"{cell}: {table['pin']} {table['timing_type']} {table['table']}"
    index = []
    for axis in ("index_1", "index_2"):
        points = table[axis]
        if not isinstance(points, list) or len(points) < 2 or not all(_finite(value) for value in points) or \
                any(later <= earlier for earlier, later in zip(points, points[1:])):
            raise WriterError(f"{name}: {axis} {points!r} is not an ascending list of at least two numbers")
        index.append(points)
    for other in FIGURES.values():
        rows = table[other]
        if not isinstance(rows, list) or len(rows) != len(index[0]) or \
                any(not isinstance(row, list) or len(row) != len(index[1]) for row in rows):
            raise WriterError(f"{name}: the {other} rows do not fit the {len(index[0])} by {len(index[1])} grid")
        for row in rows:
            for value in row:
                if not _finite(value):
                    raise WriterError(f"{name}: the {other} value {value!r} is not a finite number")
    return index[0], index[1], table[figure]


def _finite(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def check_record(cell, corner, record):
    """Fail unless a constraint record is this cell's at this corner, in seconds, at the writer's p,
    with its provenance and a list of tables, each carried one naming the committed files it came from."""
    where = f"{cell}: constraint record"
    for key, wanted in (("cell", cell), ("corner", corner), ("units", {"time": "s"})):
        if record.get(key) != wanted:
            raise WriterError(f"{where}: {key} is {record.get(key)!r}, not {wanted!r}")
    if not _finite(record.get("pushout")) or abs(record["pushout"] - PUSHOUT) > 1e-12:
        raise WriterError(f"{where}: pushout p is {record.get('pushout')!r}, not {PUSHOUT:g}")
    missing = [key for key in ("commit", "date", "ngspice", "models", "grid") if not record.get(key)]
    if missing:
        raise WriterError(f"{where}: no {', '.join(missing)}")
    if not isinstance(record.get("tables"), list):
        raise WriterError(f"{where}: no list of tables")

    # a carried table names the committed file of each figure and the searches that made it
    for table in record["tables"]:
        carried = table.get("carried") if isinstance(table, dict) else None
        if carried is None:
            continue
        searched = table.get("searched")
        for name, given in (("committed file", carried), ("run of searches", searched)):
            if not isinstance(given, dict) or not all(isinstance(given.get(figure), str) and given[figure]
                                                      for figure in FIGURES.values()):
                raise WriterError(f"{where}: the carried {table.get('pin')} {table.get('timing_type')} "
                                  f"{table.get('table')} names no {name} for each of {', '.join(FIGURES.values())}")


def constraint_groups(criterion, corner, arcs_entry, record, templates, header, unbuilt=None):
    """The setup and hold timing groups of a flip-flop, a latch or a clock gate, one for each discovered
    arc, with the record's rise and fall tables of the criterion's figure. A cell whose setup and hold
    are not measured yet has none, and unbuilt names its row of signoff/pending."""
    cell = arcs_entry["cell"]
    kind = arcs_entry.get("kind")
    if kind is None:
        raise WriterError(f"{cell}: the discovery record names no kind of cell")
    if kind not in constraint_tables.KINDS:
        if record is not None:
            raise WriterError(f"{cell}: a constraint record is given for a {kind}, and only the setup and hold of "
                              f"{', '.join(constraint_tables.KINDS)} cells are measured")
        return []
    if record is None and unbuilt:
        return []
    if record is None:
        raise WriterError(f"{cell}: no constraint record; run ifsense constraints first")
    check_record(cell, corner, record)

    # file the tables by timing group and edge, each once
    where = f"{cell}: constraint record"
    found = {}
    for table in record["tables"]:
        missing = [name for name in RECORD_FIELDS if name not in table]
        if missing:
            raise WriterError(f"{where}: a table of {table.get('pin')} {table.get('timing_type')} lacks {', '.join(missing)}")
        if CONSTRAINT_TABLES.get(table["edge"]) != table["table"]:
            raise WriterError(f"{where}: {table['pin']} {table['timing_type']} names edge {table['edge']!r} "
                              f"with table {table['table']!r}")
        key = (table["pin"], table["related_pin"], table["timing_type"], table["when"])
        if table["table"] in found.setdefault(key, {}):
            raise WriterError(f"{where}: {table['pin']} {table['timing_type']} {table['table']} is given twice")
        found[key][table["table"]] = table

    # write one group for each discovered setup and hold arc, in discovery order
    groups = []
    wanted = {}
    for arc in arcs_entry["arcs"]:
        if arc["timing_type"] in CONSTRAINT_TYPES:
            wanted[(arc["pin"], arc["related_pin"], arc["timing_type"], arc["when"])] = arc
    for key, arc in wanted.items():
        body = []
        for name in CONSTRAINT_TABLES.values():
            table = found.get(key, {}).get(name)
            if table is None:
                condition = f" when {arc['when']}" if arc["when"] is not None else ""
                raise WriterError(f"{where}: no {name} of {arc['pin']} {arc['timing_type']} from "
                                  f"{arc['related_pin']}{condition}")
            index_1, index_2, rows = _constraint_rows(cell, table, FIGURES[criterion])
            body += table_lines(name, templates.name(index_1, index_2, "constraint"), rows, header)
        groups.append(({key: arc[key] for key in compare.ARC_KEYS}, body))
    stray = [key for key in found if key not in wanted]
    if stray:
        pin, related_pin, timing_type, when = stray[0]
        raise WriterError(f"{where}: {pin} {timing_type} from {related_pin} when {when} is no discovered arc")
    return groups


def cell_library(criterion, corner, header, arcs_entry, tables_entry, area, comment, constraints_entry=None,
                 unbuilt=None, splits=None):
    """The text of one cell's Liberty file at one corner under one criterion.

    splits gives the when split of each delay table (decide, committed_splits); without it the split
    is decided over this corner's tables alone.
    """
    cell = arcs_entry["cell"]
    if splits is None:
        splits = decide({corner: tables_entry})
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
            groups = splits.get((number, direction))
            if groups is None:
                raise WriterError(f"{cell}: no when split is decided for {arc['pin']} from {arc['related_pin']} "
                                  f"{direction}")
            if len(groups) < 2:
                continue
            for texts in groups:
                unknown = [text for text in texts if text not in table["states"]]
                if unknown:
                    raise WriterError(f"{cell}: the split of {arc['pin']} from {arc['related_pin']} {direction} names "
                                      f"the side state {unknown[0]}, which the table at {corner} lacks")
                group = [table["states"].index(text) for text in texts]
                when = _when(table["states"], group)
                if when not in conditional:
                    conditional[when] = {**plain, "when": when}
                    arcs.append(conditional[when])
                    bodies[id(conditional[when])] = []
                bodies[id(conditional[when])] += _tables(direction, table, templates, header, group)

    # add the setup and hold groups of a flip-flop
    for arc, body in constraint_groups(criterion, corner, arcs_entry, constraints_entry, templates, header, unbuilt):
        arcs.append(arc)
        bodies[id(arc)] = body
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


def _listed(names):
    if len(names) == 1:
        return f"table {names[0]} is"
    return f"tables {', '.join(names[:-1])} and {names[-1]} are"


def _carried(criterion, record, sampled=False):
    """The carried tables of a constraint record, named by the committed file of the criterion that
    they were read from and the searches that made them: those carried whole, or with sampled those
    searched again at the points that the sample names."""
    found = {}
    for table in record["tables"]:
        if table.get("carried") and bool(table.get("sampled")) == sampled:
            when = f" when {table['when']}" if table.get("when") else ""
            figure = FIGURES[criterion]
            found.setdefault((table["carried"][figure], table["searched"][figure]), []).append(
                f"{table['pin']} {table['timing_type']} {table['table']}{when}")
    return found


def comment(command, criterion, tables_entry, header_path, constraints_entry=None):
    date = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    if constraints_entry is None:
        constraints = ("This cell has no setup or hold tables, so its setup and hold arcs are not written and "
                       "both criteria hold the same tables.")
    else:
        searched = (f"the {criterion} boundaries of ngspice searches at commit {constraints_entry['commit']} "
                    f"({constraints_entry['date']}) with {constraints_entry['ngspice']}, models sha256 "
                    f"{constraints_entry['models']}, on the {constraints_entry['grid']} grid.")
        carried = _carried(criterion, constraints_entry)
        sentences = [f"Setup and hold {_listed(names)} carried unchanged from the committed file {path}, where "
                     f"they are the {criterion} boundaries of {searches}."
                     for (path, searches), names in carried.items()]
        sampled = _carried(criterion, constraints_entry, sampled=True)
        sentences += [f"Setup and hold {_listed(names)} carried from the committed file {path}, where the values are the "
                      f"{criterion} boundaries of {searches}, but for the points that the sample names."
                      for (path, searches), names in sampled.items()]
        listed = sum(len(names) for found in (carried, sampled) for names in found.values())
        if not listed:
            sentences.append(f"Setup and hold are {searched}")
        elif len(constraints_entry["tables"]) > listed:
            sentences.append(f"The other setup and hold tables are {searched}")
        if sampled:
            sentences.append(f"The points that the sample names are {searched}")
        constraints = " ".join(sentences)
    return (f"Generated by ifsense ({command}) at commit {kit.commit()} on {date}. Delay, slew and capacitance from "
            f"ngspice runs at commit {tables_entry['commit']} ({tables_entry['date']}) with {tables_entry['ngspice']}, "
            f"models sha256 {tables_entry['models']}. Criterion {criterion}, pushout p = {PUSHOUT:.0%}. {constraints} "
            f"Units, thresholds, conditions and templates from {Path(header_path).name}. Area from the SIZE of the "
            f"cell in the kit's LEF.")


def unbuilt_rows(cell, pending=PENDING):
    """The rows of signoff/pending that list a flip-flop's setup and hold as not built, at every corner
    (unbuilt:3:constraints:CELL) or at one (unbuilt:3:constraints:CELL/CORNER).

    A cell's setup and hold groups are written at all three corners or at none (review case W2), so a
    row of any corner withdraws them from every corner's file.
    """
    if not Path(pending).is_file():
        return []
    whole = f"unbuilt:3:constraints:{cell}"
    return [key for key, _ in read_rows(pending) if key == whole or key.startswith(whole + "/")]


def _constraint_record(build, corner, cell, arcs_entry, pending=PENDING):
    """build/constraints/CORNER/CELL.json of a flip-flop, a latch or a clock gate, and None for a cell of
    another kind, which has none. A cell that signoff/pending lists as unbuilt at any corner is written
    without setup and hold at every corner, and its record, where one is built, is left out. Otherwise
    a missing record fails."""
    if arcs_entry.get("kind") not in constraint_tables.KINDS:
        return None, None
    path = build / "constraints" / corner / f"{cell}.json"
    rows = unbuilt_rows(cell, pending)
    if rows:
        listed = " and ".join(rows)
        if path.is_file():
            print(f"note: {cell} at {corner} is written without the setup and hold of {path}, because {listed} of "
                  "signoff/pending lists them as not built at a corner, and a cell's setup and hold are written at "
                  "every corner or at none")
        else:
            print(f"note: {cell} at {corner} is written without setup and hold, as {listed} of signoff/pending lists")
        return None, rows[0]
    if not path.is_file():
        raise WriterError(f"{path}: missing; run ifsense constraints first")
    try:
        record = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise WriterError(f"{path}: not JSON ({error})") from None
    if not isinstance(record, dict):
        raise WriterError(f"{path}: not a constraint record")
    check_record(cell, corner, record)
    return record, None


def _read(path):
    try:
        return json.loads(Path(path).read_text())
    except OSError as error:
        raise WriterError(f"{path}: cannot be read ({error.strerror or error})") from None
    except json.JSONDecodeError as error:
        raise WriterError(f"{path}: not JSON ({error})") from None


def splits_of(cell, corner_name, arcs_entry, tables_entry, build=pool.BUILD, committed=None):
    """The when splits of a cell: decided over the tables of every corner in build, or, with committed
    (a folder of CORNER/CELL.lib), as the committed file of the corner holds them, so that a rebuild of
    one corner writes the committed timing groups (review case W3)."""
    if committed is not None:
        return committed_splits(arcs_entry, tables_entry, Path(committed) / corner_name / f"{cell}.lib")
    entries = {}
    for name in kit.corners():
        path = build / "tables" / name / f"{cell}.json"
        if not path.is_file():
            raise WriterError(f"{path}: missing. The when split of {cell} is decided over the tables of every corner; "
                              "to write one corner with the committed timing groups, name the committed criterion "
                              "(ifsense liberty --committed CRITERION)")
        entries[name] = tables_entry if name == corner_name else _read(path)
    return decide(entries)


def run(cells_, corner_name, criteria=CRITERIA, build=pool.BUILD, command="ifsense liberty", pending=PENDING,
        committed=None):
    """Write build/lib/CRITERION/CORNER/CELL.lib from build/arcs and build/tables.

    Without committed the when splits are decided over the tables of every corner in build. With
    committed (a folder of CORNER/CELL.lib of one criterion) they are those of the committed files.
    That a rebuilt file and the committed files of the other corners hold the same timing groups is
    judged by ifsense check corners, which reads them together, so that a planted fault that changes
    an arc is still written and judged by the check that it names.
    """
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
        arcs_entry = _read(arcs_path)
        tables_entry = _read(tables_path)
        splits = splits_of(cell, corner.name, arcs_entry, tables_entry, build, committed)
        constraints_entry, unbuilt = _constraint_record(build, corner.name, cell, arcs_entry, pending)
        area = kit.cell_area(cell)
        for criterion in criteria:
            if criterion not in CRITERIA:
                raise WriterError(f"unknown criterion {criterion!r}; the criteria are {', '.join(CRITERIA)}")
            text = cell_library(criterion, corner.name, header, arcs_entry, tables_entry, area,
                                comment(command, criterion, tables_entry, header_path, constraints_entry),
                                constraints_entry, unbuilt, splits)
            out = output(build, criterion, corner.name, cell)
            out.parent.mkdir(parents=True, exist_ok=True)
            out.write_text(text)
            written.append(out)
            print(f"wrote {out.relative_to(build.parent) if build.parent in out.parents else out}")
    return written
