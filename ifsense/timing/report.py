# Report of the setup and hold tables

import json
from pathlib import Path

from ifsense import kit
from ifsense.liberty import report as liberty_report
from ifsense.liberty.report import ReportError, _load
from ifsense.spice import pool
from ifsense.timing import constraint_tables, search

REPORT = kit.ROOT / "reports" / "constraints.md"
COST_ITEMS = ("sample constraints", "unseen points")


def _searches(table):
    return [point for state in table["states"] for point in state["points"]]


def table_cost(table):
    """Searches, trials, CPU minutes and the bisection trials of one table's record."""
    points = _searches(table)
    seeded = [point for point in points if point["seeded"] and point["attempt"] == 0]
    steps = [point["steps"][criterion] for point in seeded for criterion in search.CRITERIA]
    trials = sum(point["trials"] for point in points)
    cpu = sum(point["cpu"] for point in points)
    return {"searches": len(points), "trials": trials, "cpu_min": cpu / 60, "simulated_ns": sum(
        point["simulated"] for point in points) * 1e9 / trials, "per_second": trials / cpu,
        "bisection": sum(steps) / len(steps) if steps else float("nan"),
        "seeded_trials": sum(point["trials"] for point in seeded) / len(seeded) if seeded else float("nan"),
        "wide": sum(point["attempt"] == 1 for point in points), "full": sum(point["attempt"] == 2 for point in points),
        "unseeded": sum(not point["seeded"] for point in points)}


def _smallest(table, criterion):
    return table[criterion][0][0] * 1e12


def _unseen(build, corner):
    path = build / "checks" / f"unseen_{corner}.json"
    if not path.is_file():
        return {}
    found = {}
    for entry in json.loads(path.read_text())["classes"]:
        worst = entry["worst"]
        key = (entry["cell"], entry["pin"], entry["timing_type"], entry["edge"])
        found.setdefault(key, {})[entry["criterion"]] = (worst["error_s"] * 1e12, worst["share"], entry["pass"])
    return found


def corner_lines(build, corner, records):
    unseen = _unseen(build, corner)
    lines = [f"### {corner}", "",
             "| cell | table | grid after refinement | added (data, clock) | searches | mean trials of a seeded search | "
             "CPU minutes | smallest slews, pass-fail and pushout (ps) | worst unseen error, pass-fail and pushout (ps) |",
             "| --- | --- | --- | --- | --- | --- | --- | --- | --- |"]
    for cell, record in records.items():
        for table in record["tables"]:
            cost = table_cost(table)
            key = (cell, table["pin"], table["timing_type"], table["edge"])
            errors = unseen.get(key)
            unseen_text = ", ".join(f"{errors[name][0]:+.2f}" for name in ("pass-fail", "pushout")) if errors else "not run"
            lines.append(
                f"| {cell} | {table['pin']} {table['timing_type']} {table['table']} | {len(table['index_1'])} x "
                f"{len(table['index_2'])} | {len(table['added']['1'])}, {len(table['added']['2'])} | {cost['searches']} | "
                f"{cost['seeded_trials']:.1f} | {cost['cpu_min']:.1f} | {_smallest(table, 'passfail'):.2f}, "
                f"{_smallest(table, 'pushout'):.2f} | {unseen_text} |")
    lines.append("")
    return lines


def cost_lines(records):
    lines = ["| cell | corner | table | trials per bisection (seeded, each criterion) | trials per CPU second | "
             "simulated ns per trial | CPU minutes | searches run again wide, with the full scan |",
             "| --- | --- | --- | --- | --- | --- | --- | --- |"]
    for (cell, corner), record in records.items():
        for table in record["tables"]:
            cost = table_cost(table)
            lines.append(f"| {cell} | {corner} | {table['pin']} {table['timing_type']} {table['table']} | "
                         f"{cost['bisection']:.2f} | {cost['per_second']:.2f} | {cost['simulated_ns']:.1f} | "
                         f"{cost['cpu_min']:.1f} | {cost['wide']}, {cost['full']} |")
    return lines + [""]


def write(build=pool.BUILD, out=REPORT, run_name="", signoff_run="", cost=None, cost_run="", bench=None):
    """Write reports/constraints.md from build/constraints, the unseen-point results, the pushout
    signoff report, the benchmark and the CI cost file."""
    if not run_name or not signoff_run:
        raise ReportError("name the run that made the tables and the run that made the signoff report")
    records = {}
    for corner in kit.corners():
        for cell in constraint_tables.FLIP_FLOPS:
            path = build / "constraints" / corner / f"{cell}.json"
            if path.is_file():
                records[(cell, corner)] = _load(path, "constraint record")
    if not records:
        raise ReportError(f"{build / 'constraints'}: no constraint record")
    signoff = _load(build / "signoff" / "ifsense-pushout" / "report.json", "signoff report of the pushout run")
    figures = signoff.get("figures", {})

    lines = ["# Setup and hold", "",
             "Generated by `ifsense report --constraints`. Run the command again rather than editing this file.", "",
             f"The tables come from {run_name}. The signoff figures come from {signoff_run}.", "",
             "Each table is searched on the header's CONSTRAINT_4x4 grid and refined until bilinear interpolation "
             "lies within 5% or 2 ps of a direct search at every interval midpoint and grid-cell centre. Every "
             f"search writes the pass-fail and the pushout value (p = {constraint_tables.search_deck.PUSHOUT:.0%}) from the "
             "same trials, each the passing end of a 0.25 ps bracket, the largest over the side states.", "",
             "## Tables", ""]
    for corner in kit.corners():
        mine = {cell: record for (cell, name), record in records.items() if name == corner}
        if mine:
            lines += corner_lines(build, corner, mine)

    lines += ["## Against the kit's tables", "",
              "signoff reference gives the median error of the pushout library's constraints against the kit's "
              "tables of the corner. The goal bounds it at 25%.", "",
              "| corner | median constraint error (%) |", "| --- | --- |"]
    for corner in kit.corners():
        figure = figures.get(f"kit_median_error_{corner}_constraints_pct")
        lines.append(f"| {corner} | {'not given' if figure is None else f'{figure:.1f}'} |")
    lines.append("")

    lines += ["## Cost of the search", "",
              "A search is one deck: a reference trial with the data far from the clock edge, then either a fixed "
              "scan and a bisection for each criterion (the first three points of a table and any search whose "
              "window missed twice), or an anchor trial 0.3 ns below the windows and a bisection of a window around "
              "the boundary predicted from the points already searched for each criterion. Trials per CPU second "
              "and CPU minutes are measured on the ngspice processes of the run.", ""]
    lines += cost_lines(records)
    if bench:
        data = _load(bench, "benchmark result")
        lines += ["One point searched both ways by `benches/constraint_search.py` "
                  f"({data.get('cell')} {data.get('corner')} {data.get('kind')} {data.get('edge')}):", "",
                  "| way | trials | simulator starts | CPU seconds |", "| --- | --- | --- | --- |"]
        for name in ("one_deck", "per_trial"):
            way = data[name]
            lines.append(f"| {name.replace('_', ' ')} | {way['trials']} | {way['starts']} | {way['cpu']:.2f} |")
        lines += ["", f"One process a trial takes {data['ratios']['cpu']:.2f} times the CPU time and "
                  f"{data['ratios']['starts']:.0f} times the simulator starts of the one-deck search (commit "
                  f"{data['commit']}, {data['date']}).", ""]
    if cost:
        rows = [row for row in liberty_report.cost_rows(cost) if row[0] in COST_ITEMS]
        lines += [f"CI items of the constraint part, from {cost_run or 'the CI run named above'}:", "",
                  "| item | CPU minutes | wall minutes |", "| --- | --- | --- |"]
        lines += [f"| {name} | {cpu:.1f} | {wall:.1f} |" for name, cpu, wall in rows]
        faults = signoff["checks"].get("faults", {})
        lines += [f"| signoff faults (all faults of the pushout run, wall time only) | | "
                  f"{faults.get('seconds', 0) / 60:.1f} |", ""]
    out.write_text("\n".join(lines) + "\n")
    return out
