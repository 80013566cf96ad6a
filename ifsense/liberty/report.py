# Report of the written Liberty

import json
from pathlib import Path

from ifsense import kit
from ifsense.liberty import reader, writer
from ifsense.spice import pool

REPORT = kit.ROOT / "reports" / "liberty.md"


class ReportError(Exception):
    pass


def _load(path, what):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: missing ({what})")
    return json.loads(path.read_text())


def _items(report, cell, corner, check="arcs"):
    items = report["checks"].get(check, {}).get("items", [])
    mine = [item for item in items if item["name"].startswith(f"{cell}/{corner}/")]
    return sum(item["status"] == "pass" for item in mine), len(mine)


def cost_rows(path):
    """(item, CPU minutes, wall minutes) from the lines that make test appends to build/ci-cost.txt."""
    rows = []
    for line in Path(path).read_text().splitlines():
        parts = line.split("|")
        if len(parts) != 4:
            continue
        name, user, system, wall = parts
        rows.append((name, (float(user) + float(system)) / 60, float(wall) / 60))
    if not rows:
        raise ReportError(f"{path}: no timed item")
    return rows


def corner_lines(corner, tables, reports, paths, build):
    lines = [f"### {corner}", "",
             "| cell | timing groups (with when) | delay tables | grid points after refinement | added points (transition, load) | signoff arcs items passed (pass-fail, pushout) |",
             "| --- | --- | --- | --- | --- | --- |"]
    for cell in kit.CELLS:
        written = reader.identity(writer.output(build, "pushout", corner, cell), cell)["arcs"]
        conditional = sum(arc["when"] is not None for arc in written)
        entry = tables[cell]
        points = sum(len(table["index_1"]) * len(table["index_2"]) for table in entry["arcs"])
        added_1 = sum(len(table["added"]["1"]) for table in entry["arcs"])
        added_2 = sum(len(table["added"]["2"]) for table in entry["arcs"])
        passed = []
        for criterion in writer.CRITERIA:
            good, total = _items(reports[criterion], cell, corner)
            passed.append(f"{good} of {total}")
        lines.append(f"| {cell} | {len(written)} ({conditional}) | {len(entry['arcs'])} | {points} | {added_1}, {added_2} | {', '.join(passed)} |")
    lines.append("")
    medians = [f"{reports[criterion]['figures'].get(f'kit_median_error_{corner}_plain_pct', float('nan')):.2f}%"
               for criterion in writer.CRITERIA]
    lines.append(f"Kit median delay and slew error (signoff reference, pass-fail and pushout files): {', '.join(medians)}.")
    lines.append("")
    if paths is not None:
        lines += [f"Timed paths on {', '.join(Path(name).name for name in paths['liberty'])}:", "",
                  "| timed path | edge | OpenSTA arrival (ps) | ngspice arrival (ps) | error |", "| --- | --- | --- | --- | --- |"]
        for row in paths["paths"]:
            lines.append(f"| {row['path']} | {row['edge']} | {row['sta_ns'] * 1e3:.1f} | {row['spice_ns'] * 1e3:.1f} | "
                         f"{row['error'] * 100:.2f}% |")
        lines += ["", f"Worst timed-path error at {corner}: {paths['worst_error'] * 100:.2f}% (bound 10%).", ""]
    return lines


def write(build=pool.BUILD, cost=None, out=REPORT, run_name="", signoff_run="", cost_run=""):
    tables = {corner: {cell: _load(build / "tables" / corner / f"{cell}.json", "run ifsense characterise")
                       for cell in kit.CELLS} for corner in kit.corners()}
    reports = {criterion: _load(build / "signoff" / f"ifsense-{criterion}" / "report.json",
                                f"run signoff run signoff/ifsense.toml -D criterion={criterion}")
               for criterion in writer.CRITERIA}
    lines = ["# Liberty of the five cells", "",
             "This report is written by `ifsense report` from build/tables, the signoff reports of both criteria, "
             "the timed-path results and the CI cost file. Rerun that command to renew it.", "",
             f"The tables come from {run_name}. The signoff figures come from {signoff_run}.", ""]
    for corner in kit.corners():
        paths_file = build / "checks" / f"timed_paths_pushout_{corner}.json"
        paths = _load(paths_file, "run ifsense check paths") if paths_file.is_file() else None
        lines += corner_lines(corner, tables[corner], reports, paths, build)
    if cost is not None:
        rows = cost_rows(cost)
        lines += ["## Cost of CI", "", f"Measured in {cost_run}, as CPU minutes (user and system time of each item and "
                  "its children) and wall minutes.", "",
                  "| item | CPU minutes | wall minutes |", "| --- | --- | --- |"]
        lines += [f"| {name} | {cpu:.1f} | {wall:.1f} |" for name, cpu, wall in rows]
        lines.append(f"| all items | {sum(row[1] for row in rows):.1f} | {sum(row[2] for row in rows):.1f} |")
        lines += ["", "Wall seconds of each check inside the two signoff runs, as their reports give them (the faults "
                  "run in the pushout run only):", "", "| check | pass-fail | pushout |", "| --- | --- | --- |"]
        names = list(dict.fromkeys(name for criterion in writer.CRITERIA for name in reports[criterion]["checks"]))
        for name in names:
            seconds = [reports[criterion]["checks"].get(name, {}).get("seconds") for criterion in writer.CRITERIA]
            lines.append(f"| {name} | " + " | ".join("-" if value is None else f"{value:.0f}" for value in seconds) + " |")
        lines.append("")
    Path(out).write_text("\n".join(lines))
    print(f"wrote {out}")
