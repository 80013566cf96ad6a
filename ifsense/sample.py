# Committed Liberty copied into build/lib, with the fixed sample rebuilt over it

import datetime
import json
import math
import re
import shutil
from dataclasses import dataclass, field
from pathlib import Path

from ifsense import kit
from ifsense.liberty import header as headers
from ifsense.liberty import reader, writer
from ifsense.liberty import tables as liberty_tables
from ifsense.spice import pool
from ifsense.timing import characterise, constraint_tables

COMMITTED = kit.ROOT / "liberty"
SAMPLE = COMMITTED / "sample"
GRID_FROM = "pushout"
PIN = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
FORMS = "CELL CORNER, CELL CORNER PIN TIMING_TYPE EDGE or CELL CORNER PIN TIMING_TYPE EDGE X Y"
NO_COST = {"searches": 0, "trials": 0, "cpu": 0.0, "simulated": 0.0, "decks": 0}


class SampleError(Exception):
    pass


@dataclass(frozen=True)
class Table:
    """One setup or hold table of the sample, searched again at the header grid's points and at the
    further points (x, y) that the sample names, on its committed grid."""
    cell: str
    corner: str
    pin: str
    timing_type: str
    edge: str
    points: tuple = ()
    where: str = field(default="", compare=False)

    @property
    def key(self):
        return self.cell, self.corner, self.pin, self.timing_type, self.edge


@dataclass(frozen=True)
class Sample:
    cells: list
    tables: list


def _shown(path):
    path = Path(path)
    return str(path.relative_to(kit.ROOT)) if path.is_relative_to(kit.ROOT) else str(path)


def _point(words, where):
    """The transitions (ns) of a point line, which must be positive and finite."""
    try:
        point = tuple(float(word) for word in words)
    except ValueError:
        raise SampleError(f"{where}: the point {' '.join(words)!r} is no pair of transitions in ns") from None
    if not all(math.isfinite(value) and value > 0 for value in point):
        raise SampleError(f"{where}: the point {' '.join(words)!r} holds a transition that is not a positive number")
    return point


def _on_axis(value, axis):
    return any(abs(point - value) <= constraint_tables.TOLERANCE * max(1.0, abs(point)) for point in axis)


def check_points(tables, committed=COMMITTED):
    """Fail unless each sampled table is a table of its committed file and each of its points a point of
    that table's grid."""
    for table in tables:
        path = committed / GRID_FROM / table.corner / f"{table.cell}.lib"
        kind = writer.CONSTRAINT_TABLES[table.edge]
        try:
            index_1, index_2 = liberty_tables.constraint_grid(path, table.pin, table.timing_type, kind)
        except (reader.LibertyError, OSError) as error:
            raise SampleError(f"{table.where}: {table.pin} {table.timing_type} {kind} is no table of "
                              f"{_shown(path)} ({error})") from None
        for x, y in table.points:
            if not (_on_axis(x, index_1) and _on_axis(y, index_2)):
                raise SampleError(f"{table.where}: ({x:g}, {y:g}) ns is no point of the {len(index_1)} by "
                                  f"{len(index_2)} grid of {table.pin} {table.timing_type} {kind} in {_shown(path)}")


def read(path=SAMPLE, committed=COMMITTED):
    """The sampled cells, as (cell, corner) pairs whose delay tables are rebuilt, and the sampled
    setup and hold tables, each with the further points that the sample names. A table line needs
    the line of its cell and corner, because the Liberty of a cell is not written without its delay
    tables, and a point line needs the line of its table."""
    if not path.is_file():
        raise SampleError(f"{path}: the sample list is missing")
    cells, keys, points, seen = [], {}, {}, {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split("#")[0].split()
        if not words:
            continue
        where = f"{_shown(path)}:{number}"
        if len(words) not in (2, 5, 7):
            raise SampleError(f"{where}: expected {FORMS}, found {line.strip()!r}")
        cell, corner, *rest = words
        if cell not in kit.CELLS:
            raise SampleError(f"{where}: {cell!r} is none of the five cells")
        if corner not in kit.corners():
            raise SampleError(f"{where}: unknown corner {corner!r}; the corners are {', '.join(kit.corners())}")
        entry = (cell, corner)
        if rest:
            pin, timing_type, edge, *point = rest
            if not PIN.fullmatch(pin):
                raise SampleError(f"{where}: {pin!r} is no pin name")
            if timing_type not in writer.CONSTRAINT_TYPES:
                raise SampleError(f"{where}: unknown timing type {timing_type!r}; the types are "
                                  f"{', '.join(writer.CONSTRAINT_TYPES)}")
            if edge not in writer.CONSTRAINT_TABLES:
                raise SampleError(f"{where}: unknown edge {edge!r}; the edges are {', '.join(writer.CONSTRAINT_TABLES)}")
            entry = (cell, corner, pin, timing_type, edge)
            if point:
                entry += _point(point, where)
                points.setdefault(entry[:5], []).append((entry[5:], where))
            else:
                keys[entry] = where
        if entry in seen:
            raise SampleError(f"{where}: {line.strip()!r} is given on line {seen[entry]} already")
        seen[entry] = number
        if not rest:
            cells.append(entry)
    if not cells:
        raise SampleError(f"{path}: the sample list names no cell")
    for key, found in points.items():
        if key not in keys:
            raise SampleError(f"{found[0][1]}: no line '{' '.join(key)}' names the table of the point")
    tables = [Table(*key, tuple(point for point, _ in points.get(key, [])), where) for key, where in keys.items()]
    for table in tables:
        if (table.cell, table.corner) not in cells:
            raise SampleError(f"{table.where}: no line '{table.cell} {table.corner}' rebuilds the delay tables, "
                              "without which the Liberty of the table is not written")
    check_points(tables, committed)
    return Sample(cells, tables)


def copy_committed(source=COMMITTED, build=pool.BUILD):
    """Copy every committed Liberty file into build/lib, where signoff reads them."""
    files = sorted(source.glob("*/*/*.lib"))
    if not files:
        raise SampleError(f"{source}: no committed Liberty file")
    target = build / "lib"
    if target.exists():
        shutil.rmtree(target)
    for path in files:
        out = target / path.relative_to(source)
        out.parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(path, out)
    print(f"copied {len(files)} committed Liberty files into {target}")
    return files


def _time_scale(path):
    """Seconds in the time unit of a committed file, which must have been written at the writer's p."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise SampleError(f"{_shown(path)}: cannot read ({error.strerror or error})") from None
    if f"pushout p = {writer.PUSHOUT:.0%}" not in text.split("*/")[0]:
        raise SampleError(f"{_shown(path)}: the first comment gives no pushout p = {writer.PUSHOUT:.0%}, the p of "
                          "the record")
    try:
        return headers.time_scale(path)
    except reader.LibertyError as error:
        raise SampleError(str(error)) from None


# The sentence of a committed file's first comment that names the searches of its setup and hold, as
# writer.comment writes it, whether the tables were searched for that file or carried into it
SEARCHED = re.compile(r"ngspice searches at commit \S+ \([^)]*\) with \S+, models sha256 [0-9a-f]+, on the \w+ grid")


def searched_by(path):
    """The searches that made the setup and hold of a committed file, as its first comment names them."""
    try:
        head = Path(path).read_text().split("*/")[0]
    except OSError as error:
        raise SampleError(f"{_shown(path)}: cannot read ({error.strerror or error})") from None
    found = SEARCHED.findall(head)
    if len(set(found)) != 1:
        raise SampleError(f"{_shown(path)}: the first comment names {len(set(found))} runs of setup and hold "
                          "searches, not one, so the carried tables would name no run")
    return found[0]


def carried_tables(arcs_entry, files, scale):
    """Every setup and hold table of a flip-flop's committed files, one for each setup_rising and
    hold_rising arc and edge, in the form of a searched table.

    files gives the committed file of each figure (passfail, pushout). The values are in seconds and
    the index is in the corner's time unit (scale seconds), as the searched tables hold them. The
    grids of the two files must agree. Each table names the files and the searches that the files
    name, so that a file written from it keeps the run that made the values.
    """
    cell = arcs_entry["cell"]
    seconds = {figure: _time_scale(path) for figure, path in files.items()}
    searches = {figure: searched_by(path) for figure, path in files.items()}
    found = []
    for arc in arcs_entry["arcs"]:
        if arc["timing_type"] not in writer.CONSTRAINT_TYPES:
            continue
        for edge, name in writer.CONSTRAINT_TABLES.items():
            when = f" when {arc['when']}" if arc.get("when") else ""
            where = f"{cell}: {arc['pin']} {arc['timing_type']} {name}{when}"
            grids, values = {}, {}
            for figure, path in files.items():
                try:
                    index_1, index_2, rows = liberty_tables.constraint_table(
                        path, arc["pin"], arc["related_pin"], arc["timing_type"], name, arc.get("when"))
                except reader.LibertyError as error:
                    raise SampleError(f"{where} is not carried: {error}") from None
                ratio = seconds[figure] / scale
                grids[figure] = ([value * ratio for value in index_1], [value * ratio for value in index_2])
                values[figure] = [[value * seconds[figure] for value in row] for row in rows]

            # compare the grids of the two files
            (first, one), (second, other) = grids.items()
            same = all(len(axis) == len(twin) and all(math.isclose(a, b, rel_tol=1e-9) for a, b in zip(axis, twin))
                       for axis, twin in zip(one, other))
            if not same:
                raise SampleError(f"{where}: the grids of {_shown(files[first])} and {_shown(files[second])} differ, "
                                  "so the table is not carried")

            found.append({"cell": cell, "pin": arc["pin"], "related_pin": arc["related_pin"],
                          "timing_type": arc["timing_type"], "when": arc.get("when"), "edge": edge, "table": name,
                          "index_1": grids["pushout"][0], "index_2": grids["pushout"][1], **values,
                          "carried": {figure: _shown(path) for figure, path in files.items()},
                          "searched": dict(searches),
                          "cost": dict(NO_COST)})
    return found


def carry(cell, corner_name, build=pool.BUILD, committed=COMMITTED):
    """Write build/constraints/CORNER/CELL.json holding every setup and hold table of the cell's
    committed files, each marked as carried from them."""
    corner = kit.corner(corner_name)
    arcs_path = build / "arcs" / f"{cell}.json"
    if not arcs_path.is_file():
        raise SampleError(f"{arcs_path}: missing; run ifsense discover first")
    arcs_entry = json.loads(arcs_path.read_text())
    scale = headers.read(kit.shipped_liberty(corner)).scale("time")
    files = {figure: committed / criterion / corner.name / f"{cell}.lib" for criterion, figure in writer.FIGURES.items()}
    found = carried_tables(arcs_entry, files, scale)

    # record the run that carried them, which searched nothing yet
    record = {"cell": cell, "corner": corner.name, "pushout": writer.PUSHOUT, "units": {"time": "s"},
              "grid": "committed", "tables": found, "commit": kit.commit(),
              "date": datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC"),
              "ngspice": kit.ngspice_version(), "models": kit.models_hash()}
    writer.check_record(cell, corner.name, record)
    path = build / "constraints" / corner.name / f"{cell}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(record, indent=1) + "\n")
    print(f"carried {len(found)} setup and hold tables of {cell} at {corner.name} from "
          f"{' and '.join(_shown(file) for file in files.values())}")
    return record


def searches(cell, corner, tables, record, build=pool.BUILD):
    """The (timing type, edge) pairs to search again for the sampled tables of a cell and corner.

    constraint_tables.run searches every pin of a timing type and edge, so each such pin must be
    sampled, or the sample would name fewer tables than the build searches.
    """
    pairs = []
    for table in tables:
        pins = {entry["pin"] for entry in record["tables"]
                if (entry["timing_type"], entry["edge"]) == (table.timing_type, table.edge)}
        if table.pin not in pins:
            raise SampleError(f"{table.where}: {build / 'arcs' / f'{cell}.json'} holds no {table.pin} "
                              f"{table.timing_type} arc")
        unlisted = sorted(pins - {other.pin for other in tables
                                  if (other.timing_type, other.edge) == (table.timing_type, table.edge)})
        if unlisted:
            raise SampleError(f"{table.where}: the {table.timing_type} {table.edge} tables of {cell} at {corner} "
                              f"are searched together, so list {', '.join(unlisted)} too")
        if (table.timing_type, table.edge) not in pairs:
            pairs.append((table.timing_type, table.edge))
    return pairs


def sampled_tables(cell, corner, tables, jobs=None, build=pool.BUILD):
    """Carry the committed setup and hold of a sampled cell and search its sampled tables again.

    A cell without table lines is carried whole, so that its Liberty can be written, unless
    signoff/pending lists its setup and hold as not built and the writer leaves them out.
    """
    if cell not in constraint_tables.CELLS:
        if tables:
            raise SampleError(f"{tables[0].where}: the setup and hold of {cell} are not searched")
        return
    rows = writer.unbuilt_rows(cell)
    if rows:
        if tables:
            raise SampleError(f"{tables[0].where}: {' and '.join(rows)} of signoff/pending lists the setup and hold "
                              f"of {cell} as not built, so none of its tables is written at any corner")
        print(f"note: {cell} at {corner} has no setup and hold to carry, as {' and '.join(rows)} of signoff/pending "
              "lists")
        return
    record = carry(cell, corner, build)
    for timing_type, edge in searches(cell, corner, tables, record, build):
        search_points(cell, corner, timing_type, edge, tables, jobs, build)


def search_points(cell, corner, timing_type, edge, tables, jobs=None, build=pool.BUILD):
    """Search the sampled points of a cell's tables of one timing type and edge again on their committed
    grid, over the tables that build/constraints carries."""
    points = {(cell, table.pin, timing_type, edge): table.points for table in tables
              if (table.cell, table.corner, table.timing_type, table.edge) == (cell, corner, timing_type, edge)}
    if not points:
        raise SampleError(f"the sample names no {timing_type} {edge} table of {cell} at {corner}")
    count = sum(len(extra) for extra in points.values())
    print(f"searching {cell} {timing_type} {edge} at {corner} again at the header's points and {count} more "
          "of its committed grid")
    constraint_tables.run([cell], corner, jobs, build=build, committed_dir=COMMITTED / GRID_FROM,
                          only=timing_type, edge=edge, sample_points=points)


PARTS = ("tables", "constraints", "liberty")


def run(jobs=None, path=SAMPLE, build=pool.BUILD, parts=PARTS):
    """Rebuild the sample on its committed grids over the copies of the committed files.

    The parts run in order: the copies and the delay, slew and capacitance tables of each sampled
    cell, the sampled points of the setup and hold tables, and the Liberty files. CI times each part
    on its own.
    """
    unknown = [part for part in parts if part not in PARTS]
    if unknown:
        raise SampleError(f"unknown part {unknown[0]!r}; the parts are {', '.join(PARTS)}")
    listed = read(path)
    if "tables" in parts:
        copy_committed(build=build)
    corners = {}
    for cell, corner in listed.cells:
        corners.setdefault(corner, []).append(cell)
    for corner, names in corners.items():
        if "tables" in parts:
            characterise.run(names, corner, jobs, build=build, refine=False, committed_dir=COMMITTED / GRID_FROM)
        if "constraints" in parts:
            for cell in names:
                mine = [table for table in listed.tables if (table.cell, table.corner) == (cell, corner)]
                sampled_tables(cell, corner, mine, jobs, build)
        if "liberty" in parts:
            writer.run(names, corner, build=build, command="ifsense sample", committed=COMMITTED / GRID_FROM)
