# Report of the setup and hold tables

import json
import math
from pathlib import Path

from ifsense import kit
from ifsense.liberty import header as headers
from ifsense.liberty import reader
from ifsense.liberty import report as liberty_report
from ifsense.liberty import tables as liberty_tables
from ifsense.liberty.report import ReportError, _field, _load
from ifsense.spice import pool
from ifsense.timing import constraint_tables, search, search_deck, tables

REPORT = kit.ROOT / "reports" / "constraints.md"
COST_ITEMS = ("sample constraints", "unseen points")
# Columns of the tables section that a later report reads back through --before
BEFORE_COLUMNS = {"searches": "searches", "seeded_trials": "mean trials of a seeded search", "cpu_min": "CPU minutes"}


# Records written before the resumed search hold the number of the last attempt alone
OLD_ATTEMPTS = {0: [], 1: ["wide"], 2: ["full"]}


def _searches(table):
    return [point for state in table["states"] for point in state["points"]]


def stages(point, table):
    """The stages that a search ran, read from the attempt number in a record that predates them."""
    if "stages" in point:
        return point["stages"]
    if point.get("attempt") not in OLD_ATTEMPTS:
        raise ReportError(f"{table_name(table)}: a search names neither its stages nor an attempt of 0, 1 or 2")
    return ["seeded" if point["seeded"] else "scan", *OLD_ATTEMPTS[point["attempt"]]]


def _mean(values):
    return sum(values) / len(values) if values else float("nan")


def _shown(value, form="{:.1f}"):
    return "-" if value is None or isinstance(value, float) and math.isnan(value) else form.format(value)


def table_name(table):
    return f"{table['pin']} {table['timing_type']} {table['table']}"


def table_cost(table):
    """Searches, trials, CPU minutes, the mean trials of a seeded search and the stages run of one
    table's record.

    The mean counts every seeded search with the trials of all its decks, so a resumed search counts
    both of its decks. Trials per bisection count the seeded searches that closed in their first deck.
    """
    points = _searches(table)
    ran = [stages(point, table) for point in points]
    seeded = [point for point in points if point["seeded"]]
    closed = [point for point, names in zip(points, ran) if names == ["seeded"]]
    steps = [point["steps"][criterion] for point in closed for criterion in search.CRITERIA]
    trials = sum(point["trials"] for point in points)
    cpu = sum(point["cpu"] for point in points)
    rows, columns = len(table["index_1"]), len(table["index_2"])
    return {"searches": len(points), "trials": trials, "cpu_min": cpu / 60,
            "bound": (2 * rows * columns + 2 * (rows + columns)) * len(table["states"]),
            "seeded": len(seeded), "seeded_sum": sum(point["trials"] for point in seeded),
            "seeded_trials": _mean([point["trials"] for point in seeded]), "bisection": _mean(steps),
            "simulated_ns": sum(point["simulated"] for point in points) * 1e9 / trials,
            "per_second": trials / cpu, "decks": sum(point["decks"] for point in points) / len(points),
            **{name: sum(name in names for names in ran) for name in ("resumed", "wide", "full")},
            "unseeded": len(points) - len(seeded)}


def summary(name, costs):
    """A sentence of the mean trials of a seeded search, pooled over the tables, and of the CPU minutes
    a table took."""
    seeded = sum(cost["seeded"] for cost in costs)
    mean = sum(cost["seeded_sum"] for cost in costs) / seeded if seeded else float("nan")
    minutes = [cost["cpu_min"] for cost in costs]
    return (f"{name} a seeded search took {_shown(mean)} trials on average over the {len(costs)} searched tables, "
            f"and a table took {_mean(minutes):.1f} CPU minutes on average (least {min(minutes):.1f}, "
            f"most {max(minutes):.1f}).")


def _smallest(table, criterion):
    return table[criterion][0][0] * 1e12


def _unseen(build, corner, not_run=""):
    """The worst unseen-point error of each arc class and criterion at a corner. A missing result fails
    unless not_run gives the reason that the gate did not run."""
    path = build / "checks" / f"unseen_{corner}.json"
    if not path.is_file():
        if not_run:
            return {}
        raise ReportError(f"{path}: missing; run ifsense check unseen, or give the reason that it did not run")
    found = {}
    for entry in _field(_load(path, "unseen-point results"), path, "classes"):
        worst = entry["worst"]
        key = (entry["cell"], entry["pin"], entry["timing_type"], entry["edge"])
        found.setdefault(key, {})[entry["criterion"]] = (worst["error_s"] * 1e12, worst["share"], entry["pass"])
    return found


# Figures of a previous report

class Before:
    """Searches, mean trials of a seeded search and CPU minutes of each table of a previous report."""

    def __init__(self, path):
        self.path = Path(path)
        try:
            text = self.path.read_text()
        except (OSError, UnicodeDecodeError) as error:
            raise ReportError(f"{self.path}: the report given by --before cannot be read ({error})") from None
        self.figures, self.covered = {}, set()
        section, corner, columns = None, None, None
        for number, line in enumerate(text.splitlines(), 1):
            if line.startswith("## "):
                section, corner, columns = line[3:].strip(), None, None
            elif line.startswith("### ") and section == "Tables":
                corner, columns = line[4:].strip(), None
            elif corner and line.startswith("|"):
                cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
                if columns is None:
                    columns = cells
                    missing = [title for title in ("cell", "table", *BEFORE_COLUMNS.values()) if title not in columns]
                    if missing:
                        raise ReportError(f"{self.path}:{number}: the table of {corner} has no column {missing[0]!r}")
                elif all(set(cell) <= {"-", " "} and cell for cell in cells):
                    continue
                else:
                    self._row(corner, columns, cells, number)
            elif not line.strip():
                columns = None
        if not self.figures:
            raise ReportError(f"{self.path}: the report given by --before holds no table under ## Tables")

    def _row(self, corner, columns, cells, number):
        if len(cells) != len(columns):
            raise ReportError(f"{self.path}:{number}: {len(cells)} cells in a row of {len(columns)} columns")
        row = dict(zip(columns, cells))
        figures = {}
        for key, title in BEFORE_COLUMNS.items():
            try:
                figures[key] = None if row[title] == "-" else float(row[title])
            except ValueError:
                raise ReportError(f"{self.path}:{number}: {title} {row[title]!r} is no number") from None
        self.figures[(corner, row["cell"], row["table"])] = figures
        self.covered.add((corner, row["cell"]))

    def get(self, corner, cell, name):
        """The figures of a table, or None where the report has no table of the cell at the corner."""
        figures = self.figures.get((corner, cell, name))
        if figures is None and (corner, cell) in self.covered:
            raise ReportError(f"{self.path}: {cell} {name} at {corner} is missing from the report given by --before")
        return figures


# Tables

def corner_lines(build, corner, records, before=None, unseen_not_run=""):
    """The table section of one corner, and the costs of its searched tables. A table without its unseen
    points fails unless unseen_not_run gives the reason."""
    unseen = _unseen(build, corner, unseen_not_run)
    titles = ["cell", "table", "grid after refinement", "added (data, clock)", BEFORE_COLUMNS["searches"],
              "bound 2nm + 2(n + m)", "trials", BEFORE_COLUMNS["seeded_trials"], "resumed, wide, full scan",
              BEFORE_COLUMNS["cpu_min"]]
    if before is not None:
        titles += ["searches before", "mean trials before", "CPU minutes before"]
    titles += ["smallest slews, pass-fail and pushout (ps)", "worst unseen error, pass-fail and pushout (ps)"]
    lines = [f"### {corner}", "", "| " + " | ".join(titles) + " |", "|" + " --- |" * len(titles)]
    costs, carried = [], []
    for cell, record in records.items():
        for table in record["tables"]:
            name = table_name(table)
            if "states" not in table or table.get("sampled"):
                carried.append(f"{cell} {name}")
                continue
            cost = table_cost(table)
            costs.append(cost)
            errors = unseen.get((cell, table["pin"], table["timing_type"], table["edge"]))
            if not errors and not unseen_not_run:
                raise ReportError(f"{cell} {name} at {corner}: the unseen-point results hold no class of the table")
            unseen_text = (", ".join(f"{errors[kind][0]:+.2f}" for kind in ("pass-fail", "pushout")) if errors
                           else "not run")
            cells = [cell, name, f"{len(table['index_1'])} x {len(table['index_2'])}",
                     f"{len(table['added']['1'])}, {len(table['added']['2'])}", str(cost["searches"]),
                     str(cost["bound"]), str(cost["trials"]), _shown(cost["seeded_trials"]),
                     f"{cost['resumed']}, {cost['wide']}, {cost['full']}", f"{cost['cpu_min']:.1f}"]
            if before is not None:
                old = before.get(corner, cell, name) or {}
                cells += [_shown(old.get("searches"), "{:.0f}"), _shown(old.get("seeded_trials")),
                          _shown(old.get("cpu_min"))]
            cells += [f"{_smallest(table, 'passfail'):.2f}, {_smallest(table, 'pushout'):.2f}", unseen_text]
            lines.append("| " + " | ".join(cells) + " |")
    lines.append("")
    if unseen_not_run and any(line.endswith("| not run |") for line in lines):
        lines += [f"The unseen-point gate did not run on these tables: {unseen_not_run}.", ""]
    if carried:
        lines += [f"Carried from the committed files, or searched at the sample's points alone, so left out of "
                  "the figures: "
                  f"{', '.join(carried)}.", ""]
    if costs:
        lines += [summary(f"At {corner}", costs), ""]
    return lines, costs


def band_lines(records):
    """Every search whose log was not monotone within a band of its boundary, with the band's width."""
    rows = []
    for (cell, corner), record in records.items():
        for table in record["tables"]:
            for state in table.get("states", []):
                side = "&".join(f"{name}={level}" for name, level in state["levels"].items()) or "no side pin"
                for point in state["points"]:
                    for criterion, width in point.get("bands", {}).items():
                        if width > 0:
                            rows.append(f"| {cell} | {corner} | {table_name(table)} | {side} | "
                                        f"{point['x']:g}, {point['y']:g} | {criterion} | {width * 1e12:.2f} | "
                                        f"{point['picks'][criterion] * 1e12:.2f} |")
    lines = ["## Banded searches", "",
             f"A search whose outcomes are not monotone only within {search.BAND_STEPS} lattice steps below its "
             "greatest failing trial is swept at every lattice offset of that band and "
             f"{search.BAND_ABOVE} steps above it, and writes its greatest failing trial plus one step. The band "
             "runs from the lowest pass at or below that trial to the trial.", ""]
    if not rows:
        return lines + ["No search of these tables was banded.", ""]
    return lines + ["| cell | corner | table | side state | slews (ns) | criterion | band (ps) | written (ps) |",
                    "| --- | --- | --- | --- | --- | --- | --- | --- |"] + rows + [""]


def cost_lines(records):
    lines = ["| cell | corner | table | trials per bisection (seeded, closed in one deck, each criterion) | "
             "trials per CPU second | simulated ns per trial | decks per search |",
             "| --- | --- | --- | --- | --- | --- | --- |"]
    for (cell, corner), record in records.items():
        for table in record["tables"]:
            if "states" not in table:
                continue
            cost = table_cost(table)
            lines.append(f"| {cell} | {corner} | {table_name(table)} | {_shown(cost['bisection'], '{:.2f}')} | "
                         f"{cost['per_second']:.2f} | {cost['simulated_ns']:.1f} | {cost['decks']:.2f} |")
    return lines + [""]


# Benchmarks

def bench_lines(paths):
    """One point searched as one deck and with one ngspice process a trial, in one run or in several runs
    of the same bench, each named by its commit and date."""
    paths = [paths] if isinstance(paths, (str, Path)) else list(paths)
    if not paths:
        raise ReportError("no result of benches/constraint_search.py is given")
    runs = []
    for path in paths:
        data = _load(path, "result of benches/constraint_search.py")
        ways = {name: {key: _field(data, path, name, key) for key in ("trials", "starts", "cpu")}
                for name in ("one_deck", "per_trial")}
        ratio, starts, goal = (_field(data, path, *keys) for keys in (("ratios", "cpu"), ("ratios", "starts"), ("goal",)))
        point = " ".join(str(_field(data, path, key)) for key in ("cell", "corner", "kind", "edge"))
        runs.append((data, path, ways, ratio, starts, goal, point))
    if len({run[6] for run in runs}) > 1 or len({run[5] for run in runs}) > 1:
        raise ReportError(f"{', '.join(str(path) for path in paths)}: the runs bench different points or goals")
    data, path, ways, ratio, starts, goal, point = runs[0]
    if len(runs) == 1:
        lines = ["### One point", "",
                 f"`benches/constraint_search.py` searched one point ({point}) in one deck and again with one ngspice "
                 f"process a trial, on commit {_field(data, path, 'commit')} ({_field(data, path, 'date')}).", "",
                 "| way | trials | simulator starts | CPU seconds |", "| --- | --- | --- | --- |"]
        for name, way in ways.items():
            lines.append(f"| {name.replace('_', ' ')} | {way['trials']} | {way['starts']} | {way['cpu']:.2f} |")
        return lines + ["", f"One process a trial takes {ratio:.2f} times the CPU time and {starts:.0f} times the "
                        f"simulator starts of the one-deck search. The bench's goal for the CPU ratio is {goal:g} or "
                        f"more, which this run {'meets' if ratio >= goal else 'misses'}.", ""]
    met = sum(run[3] >= goal for run in runs)
    lines = ["### One point", "",
             f"`benches/constraint_search.py` searched one point ({point}) in one deck and again with one ngspice "
             f"process a trial, in {len(runs)} runs one after another.", "",
             "| run | trials | simulator starts (one deck, a trial each) | CPU seconds, one deck | "
             "CPU seconds, a process a trial | CPU ratio |", "| --- | --- | --- | --- | --- | --- |"]
    for data, path, ways, ratio, starts, _, _ in runs:
        lines.append(f"| commit {_field(data, path, 'commit')} ({_field(data, path, 'date')}) | "
                     f"{ways['one_deck']['trials']} | {ways['one_deck']['starts']}, {ways['per_trial']['starts']} | "
                     f"{ways['one_deck']['cpu']:.2f} | {ways['per_trial']['cpu']:.2f} | {ratio:.2f} |")
    ratios = sorted(run[3] for run in runs)
    return lines + ["", f"The CPU ratio lies between {ratios[0]:.2f} and {ratios[-1]:.2f}. The bench's goal for it is "
                    f"{goal:g} or more, which {met} of the {len(runs)} runs meet.", ""]


def max_step_lines(path):
    """The search at several largest time steps, each against the first."""
    data = _load(path, "largest-step result of benches/constraint_search.py")
    rows = _field(data, path, "steps")
    points = _field(data, path, "points")
    lines = ["### Largest time step", "",
             f"The bench searched {len(points)} points of {_field(data, path, 'cell')} at "
             f"{_field(data, path, 'corner')} with the full scan at each largest time step, on commit "
             f"{_field(data, path, 'commit')} ({_field(data, path, 'date')}). Each step is compared with the first, "
             f"and the search deck uses {_field(data, path, 'current')}. Same outcomes means that every trial passed "
             "or failed alike, and the bracket shift is the largest move of a criterion's greatest failing offset, "
             "which moves the written value as much.", "",
             "| largest step | CPU seconds | ratio | same outcomes | bracket shift (ps) |",
             "| --- | --- | --- | --- | --- |"]
    for number, row in enumerate(rows):
        where = f"{path}: steps[{number}]"
        step, cpu, ratio, same, shift = (_field(row, where, key)
                                         for key in ("step", "cpu", "ratio", "same", "shift_ps"))
        lines.append(f"| {step} | {cpu:.2f} | {ratio:.2f} | {'yes' if same else 'no'} | {shift:.2f} |")
    return lines + [""]


def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ReportError(f"{where}: {value!r} is no number")
    return value


def step_study_lines(path):
    """The worst difference of each deck kind and corner at each largest step from the reference step,
    and the step that the study chose."""
    data = _load(path, "step-study result of benches/constraint_search.py")
    reference, steps, chosen, probes = (_field(data, path, key) for key in ("reference", "steps", "chosen", "probes"))
    bound = _number(_field(data, path, "bound_s"), f"{path}: bound_s")
    cores, model = (_field(data, path, "machine", key) for key in ("cores", "cpu"))
    if not isinstance(steps, list) or not steps or not all(isinstance(step, str) for step in steps):
        raise ReportError(f"{path}: steps is no list of step texts")
    if chosen is not None and chosen not in steps:
        raise ReportError(f"{path}: the chosen step {chosen!r} is none of {', '.join(steps)}")
    if not isinstance(probes, list) or not probes:
        raise ReportError(f"{path}: no probe")
    seconds = {step: _number(_field(data, path, "cpu_s", step), f"{path}: cpu_s.{step}")
               for step in [reference, *steps]}

    # the worst difference of each deck kind and corner at each step
    worst, slews = {}, set()
    for number, probe in enumerate(probes):
        where = f"{path}: probes[{number}]"
        judge, corner, step = (_field(probe, where, key) for key in ("judge", "corner", "step"))
        difference = _number(_field(probe, where, "difference_s"), f"{where}.difference_s")
        slews.add(tuple(_number(_field(probe, where, "slews_ns", axis), f"{where}.slews_ns.{axis}")
                        for axis in ("constrained", "related")))
        if step not in steps:
            raise ReportError(f"{where}: step {step!r} is none of {', '.join(steps)}")
        found = worst.setdefault((judge, corner), {})
        if step not in found or abs(difference) > abs(found[step]):
            found[step] = difference
    judges, corners = ({key[side] for key in worst} for side in (0, 1))
    for judge in judges:
        for corner in corners:
            missing = [step for step in steps if step not in worst.get((judge, corner), {})]
            if missing:
                raise ReportError(f"{path}: no probe of {judge} at {corner} at {missing[0]}")

    # a chosen step must hold every probe within the bound
    if chosen is not None:
        moved = max(abs(found[chosen]) for found in worst.values())
        if moved > bound * (1 + 1e-6):
            raise ReportError(f"{path}: the chosen step {chosen} moves a probe by {moved * 1e12:.2f} ps, "
                              f"past the bound of {bound * 1e12:g} ps")

    shown = ", ".join(f"({x:g}, {y:g})" for x, y in sorted(slews))
    lines = ["### Time-step study", "",
             f"The bench searched every deck kind at every corner with the full scan at each largest time step and "
             f"at {reference}, each trial from the saved preload state, at the slews {shown} ns. It ran on commit "
             f"{_field(data, path, 'commit')} ({_field(data, path, 'date')}) on a machine of {cores} cores ({model}). "
             f"A value is the difference, in ps, of the greatest failing offset from its value at {reference}, "
             "the largest in size over both criteria and the slews.", "",
             "| deck kind | corner | " + " | ".join(steps) + " |", "| --- | --- |" + " --- |" * len(steps)]
    for (judge, corner), found in worst.items():
        lines.append(f"| {judge} | {corner} | " + " | ".join(f"{found[step] * 1e12:+.2f}" for step in steps) + " |")
    lines += ["", "| largest step | CPU seconds |", "| --- | --- |"]
    lines += [f"| {step} | {seconds[step]:.1f} |" for step in [*steps, reference]]
    lines.append("")
    if chosen is None:
        lines.append(f"No listed step keeps every probe within {bound * 1e12:g} ps of its value at {reference}.")
    else:
        lines.append(f"The chosen step is {chosen}, the largest listed step at which every probe lies within "
                     f"{bound * 1e12:g} ps of its value at {reference}.")
    return lines + [""]


def _machine(machine):
    """A machine as the benches record it ({"cores": N, "cpu": MODEL}) in words; an older text as it is."""
    if isinstance(machine, dict):
        return f"{machine.get('cores', '?')} cores, {machine.get('cpu', 'CPU not given')}"
    return str(machine)


def table_bench_lines(path):
    """One whole table built from scratch under the saved rule and under the rule from time zero."""
    data = _load(path, "whole-table result of benches/constraint_search.py")
    figures = _field(data, path, "figures")
    rules = ("saved", "zero")
    rows = [("grid", "grid"), ("searches", "searches"), ("checks by two trials", "checks"), ("trials", "trials"),
            ("mean trials of a seeded search", "seeded_trials"), ("CPU minutes", "cpu_min"),
            ("wall minutes", "wall_min")]

    def shown(rule, key):
        value = _field(figures, f"{path}: figures", rule, key)
        if key == "grid":
            return " x ".join(str(size) for size in value)
        return "-" if value is None else f"{value:.1f}" if isinstance(value, float) else str(value)

    table = " ".join(str(_field(data, path, key)) for key in ("pin", "timing_type", "edge"))
    ratio, goal = _field(data, path, "ratio"), _field(data, path, "goal")
    lines = ["### One whole table", "",
             f"The bench built the {table} table of {_field(data, path, 'cell')} at {_field(data, path, 'corner')} "
             f"from scratch twice with {_field(data, path, 'jobs')} parallel runs and the largest step "
             f"{_field(data, path, 'step')}, on commit {_field(data, path, 'commit')} ({_field(data, path, 'date')}, "
             f"{_machine(_field(data, path, 'machine'))}): under the rule of today, from the saved preload state with checks "
             "by two trials, and under the rule before it, from time zero with every check searched in full. "
             f"The saved rule took {ratio:.2f} of the CPU time of the other, "
             f"{'within' if ratio <= goal else 'over'} the {goal:g} asked for.",
             "", "| figure | saved state, checks by two trials | time zero, checks searched |", "| --- | --- | --- |"]
    lines += [f"| {title} | {shown('saved', key)} | {shown('zero', key)} |" for title, key in rows]
    return lines + [""]


def price_lines(path, records, build):
    """The price of one corner of a cell's setup and hold, from the CPU seconds a trial of it against one of
    the bench's base flip-flop and the CPU minutes that a series (a table in one side state) of the base
    flip-flop took at that corner in the records."""
    data = _load(path, "price result of benches/constraint_search.py --price")
    cell, base, corner = (_field(data, path, key) for key in ("cell", "base", "corner"))
    ratio = _field(data, path, "ratio")
    figures = _field(data, path, "figures")
    seconds = {name: _field(figures, f"{path}: figures", name, "seconds_per_trial") for name in (cell, base)}
    if abs(seconds[cell] / seconds[base] - ratio) > 1e-6 * ratio:
        raise ReportError(f"{path}: the ratio {ratio:g} is not that of the seconds a trial of the two cells")
    record = records.get((base, corner))
    if record is None:
        raise ReportError(f"{base} at {corner}: no constraint record to price {cell} from")
    searched = [table for table in record["tables"] if "states" in table]
    if not searched:
        raise ReportError(f"{base} at {corner}: the record holds no searched table")
    per_series = sum(table_cost(table)["cpu_min"] for table in searched) / sum(len(table["states"]) for table in searched)
    kit_corner = kit.corner(corner)
    header = headers.read(kit.shipped_liberty(kit_corner))
    _, series = constraint_tables.points(cell, kit_corner, header, Path(build) / "arcs")
    minutes = len(series) * per_series * ratio
    return ["### Price of a cell", "",
            f"`benches/constraint_search.py --price` searched D setup rise of {cell} and of {base} at {corner} with the "
            f"full scan at the four corner slews of the header's grid, on commit {_field(data, path, 'commit')} "
            f"({_field(data, path, 'date')}): a trial took {seconds[cell]:.3f} CPU seconds against {seconds[base]:.3f}, "
            f"{ratio:.2f} times as long. A series of {base} (a table in one side state) took {per_series:.1f} CPU "
            f"minutes on average at {corner} in the run above, so the {len(series)} series of {cell} at {corner} are "
            f"priced at {minutes:.0f} CPU minutes ({minutes / 60:.1f} CPU hours) on that machine.", ""]


# A committed grid point that moves by more than this (s) is counted, and the largest such moves of each
# table and criterion, at most LISTED of them, are listed
MOVED = 0.5e-12
LISTED = 3


def moved_lines(records, committed, committed_run, why=""):
    """The grid points that the earlier committed tables share with the records, and those that moved.

    committed is a folder of Liberty files laid out as liberty/ (CRITERION/CORNER/CELL.lib). Axis points
    match where they agree to the six digits that Liberty prints.
    """
    lines = [f"## Against the committed tables of {committed_run}", "",
             f"Every grid point that a table shares with the committed table of {committed_run} is compared, under "
             f"both criteria. The points that moved by more than {MOVED * 1e12:g} ps are counted, and the {LISTED} "
             "largest such moves of each table and criterion are listed below the table.", "",
             "| cell | corner | table | shared points | largest move, pass-fail and pushout (ps) | "
             f"points moved by more than {MOVED * 1e12:g} ps, pass-fail and pushout |",
             "| --- | --- | --- | --- | --- | --- |"]
    listed = []
    for (cell, corner), record in records.items():
        for table in record["tables"]:
            if "carried" in table:
                continue
            largest, counted, shared = {}, {}, 0
            for criterion, name in (("pass-fail", "passfail"), ("pushout", "pushout")):
                path = Path(committed) / criterion / corner / f"{cell}.lib"
                try:
                    index_1, index_2, rows = liberty_tables.constraint_table(
                        path, table["pin"], table["related_pin"], table["timing_type"], table["table"], table["when"])
                    scale = headers.time_scale(path)
                except (reader.LibertyError, OSError) as error:
                    raise ReportError(f"{path}: no {table_name(table)} to compare ({error})") from None
                old = {(f"{x:.6g}", f"{y:.6g}"): value * scale for x, row in zip(index_1, rows)
                       for y, value in zip(index_2, row)}
                largest[name] = 0.0
                shared = 0
                moves = []
                for x, row in zip(table["index_1"], table[name]):
                    for y, value in zip(table["index_2"], row):
                        key = (f"{x:.6g}", f"{y:.6g}")
                        if key not in old:
                            continue
                        shared += 1
                        move = value - old[key]
                        largest[name] = max(largest[name], abs(move))
                        if abs(move) > MOVED + 1e-15:
                            moves.append((abs(move), f"- {cell} {corner} {table_name(table)} {criterion} at "
                                                     f"({x:g}, {y:g}) ns: {old[key] * 1e12:.2f} ps before, "
                                                     f"{value * 1e12:.2f} ps now"))
                counted[name] = len(moves)
                listed += [line for _, line in sorted(moves, key=lambda item: -item[0])[:LISTED]]
            lines.append(f"| {cell} | {corner} | {table_name(table)} | {shared} | {largest['passfail'] * 1e12:.2f}, "
                         f"{largest['pushout'] * 1e12:.2f} | {counted['passfail']}, {counted['pushout']} |")
    lines.append("")
    if listed:
        lines += [f"The largest moves past {MOVED * 1e12:g} ps, at most {LISTED} of each table and criterion:", ""]
        lines += listed + [""]
        if why:
            lines += [why, ""]
    else:
        lines += [f"No shared point moved by more than {MOVED * 1e12:g} ps.", ""]
    return lines


def write(build=pool.BUILD, out=REPORT, run_name="", signoff_run="", cost=None, cost_run="", bench=None,
          max_step_bench=None, table_bench=None, before=None, before_run="", committed=None, committed_run="",
          moved_why="", step_study=None, unseen_not_run="", price=None):
    """Write reports/constraints.md from build/constraints, the unseen-point results, the pushout
    signoff report, the benchmarks, a previous report and the CI cost file."""
    if not run_name:
        raise ReportError("name the run that made the tables")
    if cost and not signoff_run:
        raise ReportError("the cost in CI reads the signoff report of the pushout run: name its run")
    if before is not None and not before_run:
        raise ReportError("name the run of the report given by --before (--before-run)")
    if committed is not None and not committed_run:
        raise ReportError("name the run of the tables given by --moved-from (--moved-from-run)")
    records = {key: record for key, record in liberty_report.constraint_records(build).items()
               if key[0] in constraint_tables.CELLS}
    if not records:
        raise ReportError(f"{build / 'constraints'}: no constraint record")
    earlier = Before(before) if before is not None else None
    signoff = (_load(build / "signoff" / "ifsense-pushout" / "report.json", "signoff report of the pushout run")
               if signoff_run else {})
    figures = signoff.get("figures", {})

    lines = ["# Setup and hold", "",
             "Generated by `ifsense report --constraints`. Run the command again rather than editing this file.", "",
             f"The tables come from {run_name}. "
             + (f"The signoff figures come from {signoff_run}." if signoff_run else
                "No signoff run has judged them, as they are not written into the committed Liberty yet."), "",
             "Each table is searched on the header's CONSTRAINT_4x4 grid and refined in rounds. A round adds lines "
             "where a cubic through the searched neighbours predicts that linear interpolation misses by more than "
             f"{constraint_tables.PREDICTED_SHARE:.0%} of the bound ({tables.RELATIVE_BOUND:.0%} or "
             f"{tables.ABSOLUTE_BOUND * 1e12:g} ps), then searches every cell centre and edge midpoint directly and "
             "adds the coordinates of each miss. Every search writes the pass-fail and the pushout value "
             f"(p = {search_deck.PUSHOUT:.0%}) from the same trials, each the passing end of a "
             f"{search.RESOLUTION * 1e12:g} ps bracket, the largest over the side states.", "",
             "The mean trials of a seeded search count every search that started from seeds, with the trials of all "
             "its decks. A resumed search counts both of its decks, and a search that ran wide or with the full scan "
             "counts those decks too. The searches that started with the full scan are left out. The bound "
             "2nm + 2(n + m) of the final n by m grid is given for each side state of the table, so it is doubled "
             "for a table searched in two."]
    if earlier is not None:
        lines[-1] += (f" The before columns are copied from the report of {before_run} ({earlier.path.name}) as it "
                      "printed them, and a dash marks a table that it did not hold. A report written before the "
                      "resumed search counted its mean over the seeded searches that closed in their first deck only.")
    lines += ["", "## Tables", ""]
    every = []
    for corner in kit.corners():
        mine = {cell: record for (cell, name), record in records.items() if name == corner}
        if mine:
            found, costs = corner_lines(build, corner, mine, earlier, unseen_not_run)
            lines += found
            every += costs
    if every:
        lines += [summary("Over every corner", every), ""]

    lines += band_lines(records)

    if committed is not None:
        lines += moved_lines(records, committed, committed_run, moved_why)

    lines += ["## Against the kit's tables", "",
              "signoff reference gives the median error of the pushout library's constraints against the kit's "
              "tables of the corner. The goal bounds it at 25%.", ""]
    if signoff_run:
        lines += ["| corner | median constraint error (%) |", "| --- | --- |"]
        for corner in kit.corners():
            figure = figures.get(f"kit_median_error_{corner}_constraints_pct")
            lines.append(f"| {corner} | {'not given' if figure is None else f'{figure:.1f}'} |")
    else:
        lines.append("No signoff run has judged these tables.")
    lines.append("")

    lines += ["## Cost of the search", "",
              "A search starts with a reference trial with the data far from the clock edge. The first three points "
              "of a table run a fixed scan and a bisection for each criterion. Every other point is seeded from the "
              f"points searched before it and runs an anchor trial {search_deck.WINDOW * 1e9:g} ns below its windows "
              "and a bisection of a window around the predicted boundary of each criterion. A seeded search whose "
              "bracket does not close is resumed by a second deck on the same timing, which bisects the open "
              "criteria alone. A seeded deck that fails or whose log is not monotone runs again in a window "
              f"{constraint_tables.WIDER} times as wide, and a resumed or wide search that does not close runs the "
              "full scan. Trials per CPU second and CPU minutes are measured on the ngspice processes of the run.", ""]
    lines += cost_lines(records)

    benches = [(bench, bench_lines), (max_step_bench, max_step_lines), (step_study, step_study_lines),
               (table_bench, table_bench_lines)]
    if any(path for path, _ in benches) or price:
        lines += ["## Benchmarks", ""]
        for path, render in benches:
            if path:
                lines += render(path)
        if price:
            lines += price_lines(price, records, build)

    if cost:
        rows = [row for row in liberty_report.cost_rows(cost) if row[0] in COST_ITEMS]
        arcs_entries = [_load(build / "arcs" / f"{cell}.json", "run ifsense discover") for cell in kit.CELLS]
        prices = liberty_report.release(records.values(), arcs_entries)
        sentences = prices.sentences()
        lines += ["## Cost in CI", "", f"CI items of the constraint part, from {cost_run or 'the CI run named above'}. "
                  + " ".join([sentences["search"], sentences["sample"], sentences["unseen"]]), "",
                  "| item | CPU minutes | wall minutes | CPU minutes at release |", "| --- | --- | --- | --- |"]
        lines += [f"| {name} | {cpu:.1f} | {wall:.1f} | {prices.minutes(name, cpu):.1f} |" for name, cpu, wall in rows]
        faults = _field(signoff, "the signoff report of the pushout run", "checks", "faults")
        _field(faults, "the faults check of the pushout run", "seconds")
        lines += [f"| signoff faults (all faults of the pushout run, wall time only) | | "
                  f"{faults.get('seconds', 0) / 60:.1f} | |", ""]
    out.write_text("\n".join(lines) + "\n")
    return out
