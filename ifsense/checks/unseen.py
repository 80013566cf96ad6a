# Unseen points of the setup and hold tables

import argparse
import json
import math
import random
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from ifsense import kit
from ifsense.liberty import header as headers
from ifsense.liberty import reader
from ifsense.liberty import tables as liberty_tables
from ifsense.liberty import writer
from ifsense.netlist import spice
from ifsense.spice import pool, runner
from ifsense.timing import characterise, constraint_tables, search, search_deck, tables

CASES = kit.ROOT / "tests" / "cases" / "unseen_points.toml"
PENDING = kit.ROOT / "signoff" / "pending"
CRITERIA = {"pass-fail": "passfail", "pushout": "pushout"}
CLASS_KEYS = ("cell", "pin", "related_pin", "timing_type", "when", "edge")
POINT_KEYS = ("corner", "index_1", "index_2")

# Each search is seeded from the written value with this uncertainty (s). A bracket that does not
# close runs again with the full scan, and the search lattice makes the result the same either way.
UNCERTAINTY = 8e-12

# A point closer than this to a grid line (s) lies on it
ON_LINE = 0.1e-12

# A drawn point is drawn again when it lands on a grid line, at most this many times
DRAWS = 100


class CheckError(Exception):
    pass


@dataclass(frozen=True)
class ArcClass:
    cell: str
    pin: str
    related_pin: str
    timing_type: str
    when: str
    edge: str

    @property
    def key(self):
        return (self.cell, self.pin, self.related_pin, self.timing_type, "".join(self.when.split()), self.edge)

    @property
    def name(self):
        condition = f" when {self.when}" if self.when else ""
        return f"{self.cell} {self.pin} {self.timing_type} {self.edge}{condition}"

    @property
    def table(self):
        return constraint_tables.EDGES[self.edge]


@dataclass(frozen=True)
class Point:
    arc_class: ArcClass
    corner: str
    index_1: float
    index_2: float


# The list

def read_list(path=CASES):
    """Arc classes and points of the committed list; every line must be read."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: the list of unseen points is missing")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise CheckError(f"{path}: garbled ({error})") from None
    if list(data) != ["class"] or not isinstance(data["class"], list) or not data["class"]:
        raise CheckError(f"{path}: holds {', '.join(data) or 'nothing'}, not a list of [[class]] tables")

    classes, points, seen = [], [], set()
    for number, entry in enumerate(data["class"], 1):
        where = f"{path}: class {number}"
        if not isinstance(entry, dict) or sorted(entry) != sorted(CLASS_KEYS + ("points",)):
            raise CheckError(f"{where}: the keys must be exactly {', '.join(CLASS_KEYS)} and points")
        if not all(isinstance(entry[key], str) for key in CLASS_KEYS):
            raise CheckError(f"{where}: {', '.join(CLASS_KEYS)} must be strings")
        if entry["timing_type"] not in constraint_tables.CONSTRAINT_TYPES:
            raise CheckError(f"{where}: timing_type {entry['timing_type']!r} is not one of "
                             f"{', '.join(constraint_tables.CONSTRAINT_TYPES)}")
        if entry["edge"] not in constraint_tables.EDGES:
            raise CheckError(f"{where}: edge {entry['edge']!r} is not rise or fall")
        arc_class = ArcClass(*(entry[key] for key in CLASS_KEYS))
        if arc_class.key in seen:
            raise CheckError(f"{where}: {arc_class.name} is listed twice")
        seen.add(arc_class.key)
        classes.append(arc_class)

        # read its points
        if not isinstance(entry["points"], list) or not entry["points"]:
            raise CheckError(f"{where} ({arc_class.name}): no points")
        for item in entry["points"]:
            if not isinstance(item, dict) or sorted(item) != sorted(POINT_KEYS):
                raise CheckError(f"{where} ({arc_class.name}): a point must give exactly {', '.join(POINT_KEYS)}")
            values = [item["index_1"], item["index_2"]]
            if not isinstance(item["corner"], str) or \
                    not all(isinstance(value, (int, float)) and not isinstance(value, bool) for value in values) or \
                    not all(math.isfinite(value) and value > 0 for value in values):
                raise CheckError(f"{where} ({arc_class.name}): garbled point {item}")
            points.append(Point(arc_class, item["corner"], float(values[0]), float(values[1])))
    return classes, points


def in_last(value, index):
    return index[-2] < value < index[-1]


def check_coverage(classes, points, corner, grid):
    """Stop where a class has no point at the corner in the last interval of both axes of the header grid."""
    index_1, index_2 = grid
    for arc_class in classes:
        mine = [point for point in points if point.arc_class == arc_class and point.corner == corner]
        if not any(in_last(point.index_1, index_1) and in_last(point.index_2, index_2) for point in mine):
            raise CheckError(f"{arc_class.name}: no listed point at {corner} lies in the last interval of both "
                             f"axes ({index_1[-2]:g} to {index_1[-1]:g} ns and {index_2[-2]:g} to {index_2[-1]:g} ns)")


def check_classes(listed, found, where):
    """Stop where the listed classes and the classes found elsewhere differ."""
    listed_keys = {arc_class.key: arc_class for arc_class in listed}
    found_keys = {arc_class.key: arc_class for arc_class in found}
    unlisted = [found_keys[key].name for key in found_keys if key not in listed_keys]
    if unlisted:
        raise CheckError(f"{where} has arc classes that the list of unseen points lacks: {'; '.join(unlisted)}")
    lost = [listed_keys[key].name for key in listed_keys if key not in found_keys]
    if lost:
        raise CheckError(f"{where} lacks listed arc classes: {'; '.join(lost)}")


# Written tables

def liberty_path(lib_dir, criterion, corner, cell):
    path = Path(lib_dir) / criterion / corner / f"{cell}.lib"
    if not path.is_file():
        raise CheckError(f"{path}: the written Liberty is missing")
    return path


def written_classes(path):
    """Every setup and hold table of a written Liberty file, as arc classes."""
    library = reader.read(path)
    found = []
    for cell in library.get_groups("cell"):
        for pin in cell.get_groups("pin"):
            for timing in pin.get_groups("timing"):
                fields = {name: reader.text(timing.get_attributes(name)[0]) if timing.get_attributes(name) else ""
                          for name in ("related_pin", "timing_type", "when")}
                if not fields["timing_type"].startswith(("setup_", "hold_")):
                    continue
                for edge, kind in constraint_tables.EDGES.items():
                    if timing.get_groups(kind):
                        found.append(ArcClass(reader.text(cell.args[0]), reader.text(pin.args[0]),
                                              fields["related_pin"], fields["timing_type"], fields["when"], edge))
    return found


def locate(value, index, axis, where):
    """Stop on a point outside the grid or on one of its lines."""
    if not index[0] < value < index[-1]:
        raise CheckError(f"{where}: {value:g} lies outside axis {axis} ({index[0]:g} to {index[-1]:g})")
    near = min(index, key=lambda line: abs(line - value))
    if abs(near - value) < ON_LINE * 1e9:
        raise CheckError(f"{where}: {value:g} lies on the grid line {near:g} of axis {axis}")


def written_table(path, arc_class):
    """index_1 and index_2 (ns) and value rows (s) of the written table of an arc class."""
    index_1, index_2, rows = liberty_tables.constraint_table(path, arc_class.pin, arc_class.related_pin,
                                                             arc_class.timing_type, arc_class.table,
                                                             arc_class.when or None)
    scale = headers.read(path).scale("time")
    return ([value * scale * 1e9 for value in index_1], [value * scale * 1e9 for value in index_2],
            [[value * scale for value in row] for row in rows])


def written_value(path, point):
    """The written table's value at a point (s), by the project's interpolation."""
    index_1, index_2, rows = written_table(path, point.arc_class)
    where = f"{path}: {point.arc_class.name} at ({point.index_1:g}, {point.index_2:g}) ns"
    locate(point.index_1, index_1, 1, where)
    locate(point.index_2, index_2, 2, where)
    return tables.interpolate(index_1, index_2, rows, point.index_1, point.index_2)


# Comparison

def direct_values(results):
    """The direct value of each criterion: the largest pick over the side states, as the table is written."""
    if not results:
        raise CheckError("no side state was searched")
    return {criterion: max(result["picks"][criterion] for result in results) for criterion in search.CRITERIA}


def score(table_value, direct):
    bound = max(tables.RELATIVE_BOUND * abs(direct), tables.ABSOLUTE_BOUND)
    error = table_value - direct
    return {"table_s": table_value, "direct_s": direct, "error_s": error, "bound_s": bound,
            "share": abs(error) / bound, "pass": tables.within(table_value, direct)}


def worst(rows):
    """The row of each arc class and criterion whose error takes the largest share of its bound."""
    found = {}
    for row in rows:
        key = (row["class"], row["criterion"])
        if key not in found or row["share"] > found[key]["share"]:
            found[key] = row
    return found


def summary(rows):
    """One entry of each arc class and criterion: its worst point, its count of points and its verdict."""
    out = []
    for (name, criterion), row in worst(rows).items():
        mine = [item for item in rows if item["class"] == name and item["criterion"] == criterion]
        out.append({"class": name, **{key: row[key] for key in CLASS_KEYS}, "criterion": criterion,
                    "points": len(mine), "pass": all(item["pass"] for item in mine),
                    "worst": {key: row[key] for key in ("index_1", "index_2", "table_s", "direct_s", "error_s",
                                                         "bound_s", "share")}})
    return out


def table_text(entries, verdicts=("pass", "FAIL")):
    lines = [f"  {'arc class':<52} {'criterion':<9} {'index_1':>8} {'index_2':>8} {'table ps':>9} {'direct ps':>9} "
             f"{'error ps':>8} {'bound ps':>8}"]
    for entry in entries:
        worst_row = entry["worst"]
        lines.append(f"  {entry['class']:<52} {entry['criterion']:<9} {worst_row['index_1']:>8.5g} "
                     f"{worst_row['index_2']:>8.5g} {worst_row['table_s'] * 1e12:>9.2f} "
                     f"{worst_row['direct_s'] * 1e12:>9.2f} "
                     f"{worst_row['error_s'] * 1e12:>8.2f} {worst_row['bound_s'] * 1e12:>8.2f}  "
                     f"{verdicts[0] if entry['pass'] else verdicts[1]}")
    return "\n".join(lines)


# Direct searches

def discovered(cells, corner, header, arcs_dir):
    """The searches of every setup and hold class of the cells, by class key, with the class and its cell's analysis."""
    found_classes = {}
    for cell in cells:
        found, searches = constraint_tables.points(cell, corner, header, arcs_dir)
        for arc, item in searches:
            arc_class = ArcClass(cell, arc["pin"], arc["related_pin"], arc["timing_type"], arc.get("when") or "",
                                 item.edge)
            found_classes.setdefault(arc_class.key, (arc_class, found, []))[2].append(item)
    return found_classes


def label(point, item):
    state = "&".join(f"{name}={level}" for name, level in item.levels) or "no side pin"
    return f"{point.arc_class.name} at {state} ({point.index_1:g}, {point.index_2:g}) {point.corner}"


def evaluate(points, corner, header, found_classes, criteria, lib_dir, runs, jobs):
    """Compare the written tables with direct searches on the kit's netlist at each point of one corner."""
    load = header.template(headers.DELAY_TEMPLATE)["index_2"][0] * header.scale("capacitance")
    scale = header.scale("time")

    # take the subcircuits from the kit's SPICE file, never from the characteriser's copy, which a
    # planted fault can change
    netlist_path = kit.cell_netlist()
    cells = sorted({point.arc_class.cell for point in points})
    netlists = {cell: spice.subckt_text(netlist_path, cell) for cell in cells}

    # read the written values and queue a search at every side state
    requests, owners, written = {}, {}, []
    for point in points:
        if point.arc_class.key not in found_classes:
            raise CheckError(f"{point.arc_class.name}: no discovered arc of this class")
        _, found, items = found_classes[point.arc_class.key]
        values = {CRITERIA[criterion]: written_value(liberty_path(lib_dir, criterion, corner.name,
                                                                  point.arc_class.cell), point)
                  for criterion in criteria}
        seeds = seeds_of(point, values, lib_dir, corner)
        owners[point] = []
        for item in items:
            name = label(point, item)
            requests[name] = constraint_tables.Request(name, found, netlists[point.arc_class.cell], item,
                                                 point.index_1 * 1e-9 / scale, point.index_2 * 1e-9 / scale, seeds)
            owners[point].append(name)
        written.append((point, values))

    # run the searches from time zero, never from a saved state that the characteriser's decks share
    results = constraint_tables.measure(list(requests.values()), corner, header, load, jobs, runs,
                                        desc=f"unseen points {corner.name}", saved=False)

    # compare with the largest pick over the side states
    rows = []
    for point, values in written:
        searched = [results[name] for name in owners[point]]
        direct = direct_values(searched)
        for criterion in criteria:
            name = CRITERIA[criterion]
            rows.append({"class": point.arc_class.name, **{key: getattr(point.arc_class, key) for key in CLASS_KEYS},
                         "criterion": criterion, "corner": corner.name, "index_1": point.index_1,
                         "index_2": point.index_2, "states": len(searched),
                         "trials": sum(item["trials"] for item in searched),
                         "seeded": all(item["seeded"] for item in searched), **score(values[name], direct[name])})
    return rows


def seeds_of(point, values, lib_dir, corner):
    """Seeds of both criteria from the written values. A criterion that is not compared is seeded from
    its own Liberty where that reads. Otherwise the search runs the full scan, which gives the same
    result at a higher cost."""
    seeds = {}
    for criterion, name in CRITERIA.items():
        if name in values:
            seeds[name] = (values[name], UNCERTAINTY)
            continue
        try:
            path = liberty_path(lib_dir, criterion, corner.name, point.arc_class.cell)
            seeds[name] = (written_value(path, point), UNCERTAINTY)
        except (CheckError, reader.LibertyError, tables.TableError) as error:
            print(f"note: {point.arc_class.name} at ({point.index_1:g}, {point.index_2:g}): full scan, as no seed "
                  f"of {criterion} was read ({error})")
            return None
    return seeds


# Gate

def unbuilt_rows(cell, corner, pending=PENDING):
    """The rows of the pending list that let a cell go without setup and hold tables at a corner: a row
    of the cell at any corner, because the writer writes them at every corner or at none."""
    return writer.unbuilt_rows(cell, pending)


def written_cells(cells, criteria, lib_dir, corner, pending=PENDING):
    """The cells whose written Liberty at this corner holds setup and hold tables.

    A cell whose setup and hold are not measured yet at some corner has none in either
    variant at any corner, and must stand on the pending list as unbuilt:3:constraints:CELL or
    CELL/CORNER.
    Tables in one variant and not in the other fail.
    """
    measured = []
    for cell in cells:
        holding = [bool(written_classes(liberty_path(lib_dir, criterion, corner, cell))) for criterion in criteria]
        rows = unbuilt_rows(cell, corner, pending)
        if all(holding) and rows:
            raise CheckError(f"{cell} at {corner}: setup and hold are written, while {pending} lists them as not built "
                             f"({' and '.join(rows)})")
        if all(holding):
            measured.append(cell)
            continue
        if any(holding):
            raise CheckError(f"{cell} at {corner}: setup and hold are written under "
                             f"{', '.join(c for c, held in zip(criteria, holding) if held)} only")
        if not rows:
            raise CheckError(f"{cell} at {corner}: no setup or hold table is written, and {pending} holds no row "
                             f"unbuilt:3:constraints:{cell} or unbuilt:3:constraints:{cell}/{corner}")
    return measured


def passed_over(cells, measured, corner, pending=PENDING):
    """Why each cell that is not measured at this corner is passed over, by cell."""
    return {cell: f"no setup or hold table is written yet, and {pending} lists "
                  f"{' and '.join(unbuilt_rows(cell, corner, pending))}"
            for cell in cells if cell not in measured}


def gate(corners, cells, criteria, jobs=None, build=pool.BUILD, cases=CASES, runs=None, pending=PENDING):
    """Run the listed points at each corner; returns True when every arc class is within the bound and
    every corner judged at least one point. Cells without setup and hold tables are passed over."""
    build = Path(build)
    lib_dir, arcs_dir, out = build / "lib", build / "arcs", build / "checks"
    runs = Path(runs) if runs else out / "unseen"
    classes, points = read_list(cases)
    known = set(kit.corners())
    strange = sorted({point.corner for point in points} - known)
    if strange:
        raise CheckError(f"{cases}: points at unknown corners {', '.join(strange)}")
    classes = [arc_class for arc_class in classes if arc_class.cell in cells]
    passed, empty = True, []
    for corner_name in corners:
        corner = kit.corner(corner_name)
        result_path = out / f"unseen_{corner.name}.json"
        result_path.unlink(missing_ok=True)

        # check the list against the header grid, the discovered arcs and the written tables
        header = headers.read(kit.shipped_liberty(corner))
        template = header.template(headers.CONSTRAINT_TEMPLATE)
        to_ns = header.scale("time") * 1e9
        grid = tuple([value * to_ns for value in template[f"index_{axis}"]] for axis in (1, 2))
        check_coverage(classes, points, corner.name, grid)
        found_classes = discovered(cells, corner, header, arcs_dir)
        check_classes(classes, [entry[0] for entry in found_classes.values()],
                      f"the discovered arcs of {', '.join(cells)}")
        measured = written_cells(cells, criteria, lib_dir, corner.name, pending)
        for criterion in criteria:
            for cell in measured:
                path = liberty_path(lib_dir, criterion, corner.name, cell)
                check_classes([item for item in classes if item.cell == cell], written_classes(path), str(path))

        # name the cells passed over
        skipped = passed_over(cells, measured, corner.name, pending)
        for cell, reason in skipped.items():
            print(f"unseen points at {corner.name}: {cell} is passed over, as {reason}")

        # judge nothing where no point is left, and fail the corner
        judged = [arc_class for arc_class in classes if arc_class.cell in measured]
        mine = [point for point in points if point.corner == corner.name and point.arc_class in judged]
        record = {"corner": corner.name, "list": str(cases), "cells": list(cells), "criteria": list(criteria),
                  "bound": {"relative": tables.RELATIVE_BOUND, "absolute_s": tables.ABSOLUTE_BOUND},
                  "passed_over": [{"cell": cell, "reason": reason} for cell, reason in skipped.items()],
                  "judged": len(mine)}
        if not mine:
            reason = ("every selected cell is passed over" if not measured
                      else f"no listed point at {corner.name} belongs to {', '.join(measured)}")
            print(f"unseen points at {corner.name}: nothing judged, as {reason}")
            empty.append(corner.name)
            passed = False
            record.update({"nothing_judged": reason, "classes": [], "points": [], "pass": False})
            write_record(result_path, record)
            continue

        # search, compare and record
        print(f"unseen points at {corner.name}: {len(mine)} points of {len(judged)} arc classes, "
              f"{', '.join(criteria)} against direct searches on {kit.cell_netlist()}")
        rows = evaluate(mine, corner, header, found_classes, criteria, lib_dir, runs, jobs)
        entries = summary(rows)
        print(table_text(entries))
        verdict = all(entry["pass"] for entry in entries)
        passed &= verdict
        record.update({"classes": entries, "points": rows, "pass": verdict})
        write_record(result_path, record)

    # fail the run on any corner that judged nothing, whatever the others found
    if empty:
        print(f"unseen points: nothing judged at {', '.join(empty)}")
    return passed


def write_record(path, record):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(record, indent=1) + "\n")
    print(f"wrote {path}")


# Scoring

def draw_points(classes, corner, count, generator, grids):
    """count points of each class drawn uniformly over its grid, none on a grid line."""
    out = []
    for arc_class in classes:
        index_1, index_2 = grids[arc_class.key]
        for _ in range(count):
            for _ in range(DRAWS):
                x = round(generator.uniform(index_1[0], index_1[-1]), 5)
                y = round(generator.uniform(index_2[0], index_2[-1]), 5)
                try:
                    locate(x, index_1, 1, arc_class.name)
                    locate(y, index_2, 2, arc_class.name)
                except CheckError:
                    continue
                out.append(Point(arc_class, corner, x, y))
                break
            else:
                raise CheckError(f"{arc_class.name}: {DRAWS} draws in a row landed on a grid line")
    return out


def draw(corners, cells, criteria, count, seed, jobs=None, build=pool.BUILD, cases=CASES, runs=None):
    """Score the written tables at freshly drawn points; the errors are printed, never judged."""
    build = Path(build)
    lib_dir, arcs_dir, out = build / "lib", build / "arcs", build / "checks"
    runs = Path(runs) if runs else out / "unseen"
    classes, _ = read_list(cases)
    classes = [arc_class for arc_class in classes if arc_class.cell in cells]
    generator = random.Random(seed)
    for corner_name in corners:
        corner = kit.corner(corner_name)

        # collect the written grid lines of every criterion
        grids = {}
        for arc_class in classes:
            lines_1, lines_2 = set(), set()
            for criterion in criteria:
                index_1, index_2, _ = written_table(liberty_path(lib_dir, criterion, corner.name, arc_class.cell),
                                                    arc_class)
                lines_1 |= set(index_1)
                lines_2 |= set(index_2)
            grids[arc_class.key] = (sorted(lines_1), sorted(lines_2))

        points = draw_points(classes, corner.name, count, generator, grids)
        print(f"unseen points drawn at {corner.name} (seed {seed}): {len(points)} points of {len(classes)} arc classes")
        header = headers.read(kit.shipped_liberty(corner))
        rows = evaluate(points, corner, header, discovered(cells, corner, header, arcs_dir), criteria, lib_dir, runs,
                        jobs)
        for row in rows:
            print(f"  {row['class']:<52} {row['criterion']:<9} {row['index_1']:>8.5g} {row['index_2']:>8.5g} "
                  f"{row['table_s'] * 1e12:>9.2f} {row['direct_s'] * 1e12:>9.2f} {row['error_s'] * 1e12:>8.2f} "
                  f"{row['share'] * 100:>6.1f}% of the bound")
        print(table_text(summary(rows), ("within", "outside")))
        outside = sum(not row["pass"] for row in rows)
        print(f"unseen points drawn at {corner.name}: {outside} of {len(rows)} comparisons outside the bound")
        result_path = out / f"unseen_draw_{corner.name}.json"
        out.mkdir(parents=True, exist_ok=True)
        record = {"corner": corner.name, "seed": seed, "count": count, "criteria": list(criteria),
                  "classes": summary(rows), "points": rows}
        result_path.write_text(json.dumps(record, indent=1) + "\n")
        print(f"wrote {result_path} (a score, not a gate)")


ERRORS = (CheckError, kit.KitError, reader.LibertyError, tables.TableError, spice.NetlistError, pool.DecksFailed,
          runner.RunError, search.SearchError, search_deck.ConstraintError, constraint_tables.ConstraintsError,
          characterise.CharacteriseError)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ifsense check unseen",
                                     description="Compare the written setup and hold tables with direct searches at "
                                                 "the listed slew pairs off every grid line.")
    parser.add_argument("--corner", action="append", choices=sorted(kit.corners()), help="corner (repeat; default all)")
    parser.add_argument("--cell", action="append", choices=constraint_tables.CELLS,
                        help="cell (repeat; default every cell whose setup and hold are searched)")
    parser.add_argument("--criterion", action="append", choices=list(CRITERIA),
                        help="criterion of the written Liberty (repeat; default both)")
    parser.add_argument("--jobs", type=int, default=None, help="parallel ngspice runs (default: cores)")
    parser.add_argument("--build", default=str(pool.BUILD),
                        help="folder of lib, arcs and checks (default build/); the runs go to BUILD/checks/unseen")
    parser.add_argument("--draw", type=int, metavar="N",
                        help="score N freshly drawn points of each arc class instead of the list; never gates")
    parser.add_argument("--seed", type=int, default=1, help="seed of the drawn points (default 1)")
    args = parser.parse_args(argv)
    corners = list(dict.fromkeys(args.corner or kit.corners()))
    cells = list(dict.fromkeys(args.cell or constraint_tables.CELLS))
    criteria = list(dict.fromkeys(args.criterion or CRITERIA))

    # score freshly drawn points
    if args.draw is not None:
        if args.draw < 1:
            parser.error("--draw needs at least one point")
        try:
            draw(corners, cells, criteria, args.draw, args.seed, args.jobs, args.build)
        except ERRORS as error:
            print(f"unseen points drawn: cannot score: {error}")
            return 1
        return 0

    # gate on the list
    try:
        passed = gate(corners, cells, criteria, args.jobs, args.build)
    except ERRORS as error:
        print(error)
        passed = False
    print(f"unseen points: {'PASS' if passed else 'FAIL'}")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
