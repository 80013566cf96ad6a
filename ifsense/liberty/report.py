# Report of the written Liberty

import json
from dataclasses import dataclass, field
from pathlib import Path

from ifsense import kit
from ifsense.liberty import header as headers
from ifsense.liberty import reader, writer
from ifsense.spice import pool

REPORT = kit.ROOT / "reports" / "liberty.md"

# Pricing of the CI items at release
UNSEEN_POINTS = 2
RELEASE_CORNERS = 3
BUDGET = 100
UNCHANGED = ("unit tests", "devices", "discovery", "sample tables", "sample liberty", "timed paths", "mapping",
             "corners", "pending")
# The tables that join the sample at release, one of each deck kind but the flip-flop, which it holds
RELEASE_SAMPLE = ("latch setup", "latch hold", "clock gate storing 0", "clock gate storing 1")


class ReportError(Exception):
    pass


def _load(path, what):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: missing ({what})")
    try:
        return json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise ReportError(f"{path}: cannot be read as JSON ({what}): {error}") from None


def _field(data, where, *keys):
    """data[keys[0]][keys[1]]..., failing with one line that names the first missing key."""
    value = data
    for number, key in enumerate(keys):
        if not isinstance(value, dict) or key not in value:
            raise ReportError(f"{where}: no {'.'.join(keys[:number + 1])}")
        value = value[key]
    return value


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


def constraint_records(build):
    """The constraint records of build/constraints by (cell, corner), corner by corner."""
    records = {}
    for corner in kit.corners():
        for cell in kit.CELLS:
            path = build / "constraints" / corner / f"{cell}.json"
            if path.is_file():
                records[(cell, corner)] = _load(path, "constraint record")
    return records


def _constraint_arcs(entry):
    return [arc for arc in entry["arcs"] if arc["timing_type"].startswith(("setup_", "hold_"))]


def search_trials(records):
    """Mean trials of a seeded search, with the trials of all its decks, over the searched tables of the records."""
    points = [point for record in records for table in record["tables"] if "states" in table
              for state in table["states"] for point in state["points"] if point.get("seeded")]
    if not points:
        raise ReportError("build/constraints holds no seeded search, so a search cannot be priced")
    return sum(point["trials"] for point in points) / len(points)


def trial_seconds(records):
    """CPU seconds a trial over every searched table of the records. Carried tables ran nothing."""
    points = [point for record in records for table in record["tables"] if "states" in table
              for state in table["states"] for point in state["points"]]
    trials = sum(point["trials"] for point in points)
    if not trials:
        raise ReportError("build/constraints holds no searched trial, so a search cannot be priced")
    return sum(point["cpu"] for point in points) / trials


def unseen_searches(arcs_entries):
    """Searches of every listed point of every arc class (a setup or hold arc at one edge) at every
    corner, in each side state of the arc."""
    total = 0
    for entry in arcs_entries:
        for arc in _constraint_arcs(entry):
            states = _field(arc, f"{entry['cell']} {arc['pin']} {arc['timing_type']}", "side_states")
            total += len(writer.CONSTRAINT_TABLES) * RELEASE_CORNERS * UNSEEN_POINTS * len(states)
    return total


def release_tables(arcs_entries):
    """Setup and hold tables of the files of one criterion at release: both edges of each arc at every corner."""
    return RELEASE_CORNERS * len(writer.CONSTRAINT_TABLES) * sum(len(_constraint_arcs(entry)) for entry in arcs_entries)


def written_tables(build, criterion):
    """Setup and hold tables in build/lib/CRITERION/*/*.lib."""
    count = 0
    for path in sorted((build / "lib" / criterion).glob("*/*.lib")):
        try:
            library = reader.read(path)
        except reader.LibertyError as error:
            raise ReportError(str(error)) from None
        for cell in library.get_groups("cell"):
            for pin in cell.get_groups("pin"):
                for timing in pin.get_groups("timing"):
                    kind = timing.get_attributes("timing_type")
                    if kind and reader.text(kind[0]).startswith(("setup_", "hold_")):
                        tables = sum(len(timing.get_groups(name)) for name in writer.CONSTRAINT_TABLES.values())
                        count += tables * len(pin.args)
    return count


def arcs_item_seconds(report, where):
    """Wall seconds of one item of the signoff arcs check."""
    seconds = _field(report, where, "checks", "arcs", "seconds")
    items = _field(report, where, "checks", "arcs", "items")
    if not isinstance(items, list) or not items:
        raise ReportError(f"{where}: checks.arcs.items holds no item")
    return seconds / len(items)


@dataclass(frozen=True)
class Measured:
    """CPU seconds a trial, and the run that measured them."""
    seconds: float
    run: str


@dataclass
class Release:
    """Prices of the CI items once every Liberty file holds setup and hold, on the slowest machine measured.

    machine gives the CPU seconds a trial of the sample's decks took on that machine, so every item of
    this run is scaled by the ratio of those to this run's own (never below 1). slowest gives the
    slowest seconds a trial measured on any machine and of any cell, at which every search that
    joins at release is priced.
    """
    trial_seconds: float
    search_trials: float
    header_points: int
    unseen_searches: int
    release_tables: int = 0
    slowest: Measured = None
    machine: Measured = None
    missing: dict = field(default_factory=dict)
    item_seconds: dict = field(default_factory=dict)

    @property
    def factor(self):
        return max(1.0, self.machine.seconds / self.trial_seconds) if self.machine else 1.0

    @property
    def search_seconds(self):
        return max(self.slowest.seconds if self.slowest else 0.0, self.trial_seconds * self.factor)

    @property
    def sample_searches(self):
        return len(RELEASE_SAMPLE) * self.header_points

    @property
    def sample_minutes(self):
        """The searches of the header's points of one table of each deck kind that joins the sample."""
        return self.sample_searches * self.search_trials * self.search_seconds / 60

    @property
    def unseen_minutes(self):
        return self.unseen_searches * self.search_trials * self.search_seconds / 60

    def minutes(self, name, measured):
        """CPU minutes of a CI item at release from its measured CPU minutes."""
        if any(name == item or name.startswith(f"{item} ") for item in UNCHANGED):
            return measured * self.factor
        if name == "sample constraints":
            return measured * self.factor + self.sample_minutes
        if name == "unseen points":
            return self.unseen_minutes
        criterion = name.removeprefix("signoff ")
        if criterion in self.missing:
            return (measured + self.missing[criterion] * self.item_seconds[criterion] / 60) * self.factor
        raise ReportError(f"CI item {name!r} has no release price")

    def sentences(self):
        """The pricing in words, by part: the machines, the unchanged items, sample constraints, unseen
        points and signoff."""
        files = len(writer.CRITERIA) * RELEASE_CORNERS * len(kit.CELLS)
        unchanged = f"{', '.join(UNCHANGED[:-1])} and {UNCHANGED[-1]}"
        if self.machine:
            scaled = (f"Each item is priced on the slowest machine measured, where a trial of the sample's decks took "
                      f"{self.machine.seconds:.2f} CPU seconds ({self.machine.run}) against "
                      f"{self.trial_seconds:.2f} in this run, so its CPU minutes here are multiplied by "
                      f"{self.factor:.2f}.")
        else:
            scaled = f"Each item is priced on this machine, where a trial took {self.trial_seconds:.2f} CPU seconds."
        slowest = f" ({self.slowest.run})" if self.slowest and self.slowest.seconds >= self.search_seconds else ""
        found = {
            "search": f"The release column prices each item as it runs once all {files} Liberty files hold setup and "
                      f"hold. {scaled} A search that joins at release is priced at {self.search_trials:.1f} trials, the mean of a "
                      "seeded search over the searched tables of build/constraints, of "
                      f"{self.search_seconds:.2f} CPU seconds, the slowest seconds a trial measured on any machine"
                      f"{slowest}.",
            "unchanged": f"{unchanged[0].upper()}{unchanged[1:]} do not grow.",
            "sample": f"Sample constraints adds the searches of the header's {self.header_points} points of one "
                      f"table of each deck kind that joins the sample ({', '.join(RELEASE_SAMPLE[:-1])} and "
                      f"{RELEASE_SAMPLE[-1]}), {self.sample_searches} searches.",
            "unseen": f"Unseen points searches {UNSEEN_POINTS} listed points of every arc class (a setup or hold arc "
                      f"of the five cells at one edge) at each of {RELEASE_CORNERS} corners and in each side state of "
                      f"the arc, {self.unseen_searches} searches in all, in place of its measured time.",
        }
        if self.missing:
            counts = " and ".join(f"{self.missing[name]} to add under {name} at {self.item_seconds[name]:.1f} s a table"
                                  for name in self.missing)
            found["signoff"] = (
                "Each signoff run adds to its measured time the setup and hold tables that its files lack today. "
                f"The files of a criterion hold {self.release_tables} at release, both edges of every discovered "
                f"setup and hold arc at each corner, less the tables that the files in build/lib hold now ({counts}). "
                "A table is priced at the seconds of one item of the run's arcs check (the check's wall seconds over "
                "its items), because the signoff report gives no CPU time for a check. The faults inside the "
                "pushout run do not grow.")
        return found


def release(records, arcs_entries, reports=None, build=pool.BUILD, written=None, slowest=None, machine=None):
    """The release prices from the constraint records, the discovery records of the five cells and,
    for the signoff items, the signoff report of each criterion. written gives the setup and hold
    tables of each criterion's files today, counted from build/lib where it is not given. slowest and
    machine are the Measured trials of Release."""
    records = list(records)
    template = headers.read(kit.shipped_liberty(kit.corner("tt"))).template(headers.CONSTRAINT_TEMPLATE)
    found = Release(trial_seconds(records), search_trials(records), len(template["index_1"]) * len(template["index_2"]),
                    unseen_searches(arcs_entries), release_tables(arcs_entries), slowest, machine)
    for criterion, report in (reports or {}).items():
        where = build / "signoff" / f"ifsense-{criterion}" / "report.json"
        now = written[criterion] if written is not None else written_tables(build, criterion)
        if now > found.release_tables:
            raise ReportError(f"build/lib/{criterion} holds {now} setup and hold tables, more than the "
                              f"{found.release_tables} of the discovered arcs")
        found.missing[criterion] = found.release_tables - now
        found.item_seconds[criterion] = arcs_item_seconds(report, where)
    return found


# The cuts of the plan where CI at release passes the budget, in their order
NEXT_CUTS = ("the unseen gate's searches from the saved preload state on the kit's netlist", "the sample")
NEVER_CUT = "the trials per bisection, the files that signoff judges or the arc classes of the accuracy gates"


def budget_line(measured, at_release):
    def judged(minutes):
        return f"{minutes:.1f} core-minutes, {'under' if minutes < BUDGET else 'not under'} {BUDGET}"
    line = f"As measured the items take {judged(measured)}. At release they take {judged(at_release)}."
    if at_release >= BUDGET:
        line += (f" The next cut of the plan is {NEXT_CUTS[0]}, then {NEXT_CUTS[1]}, never {NEVER_CUT}.")
    return line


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


def cost_lines(cost, cost_run, reports, build=pool.BUILD, slowest=None, machine=None):
    """The cost section: each CI item measured and priced at release, and the checks inside signoff."""
    rows = cost_rows(cost)
    arcs_entries = [_load(build / "arcs" / f"{cell}.json", "run ifsense discover") for cell in kit.CELLS]
    prices = release(constraint_records(build).values(), arcs_entries, reports, build, slowest=slowest,
                     machine=machine)
    sentences = prices.sentences()
    priced = [(name, cpu, wall, prices.minutes(name, cpu)) for name, cpu, wall in rows]
    lines = ["## Cost of CI", "", f"Measured in {cost_run}, as CPU minutes (user and system time of each item and "
             "its children) and wall minutes.", "",
             " ".join(sentences[part] for part in ("search", "unchanged", "sample", "unseen", "signoff")
                      if part in sentences), "",
             "| item | CPU minutes | wall minutes | CPU minutes at release |", "| --- | --- | --- | --- |"]
    lines += [f"| {name} | {cpu:.1f} | {wall:.1f} | {later:.1f} |" for name, cpu, wall, later in priced]
    totals = [sum(row[column] for row in priced) for column in (1, 2, 3)]
    lines.append(f"| all items | {totals[0]:.1f} | {totals[1]:.1f} | {totals[2]:.1f} |")
    lines += ["", budget_line(totals[0], totals[2])]
    lines += ["", "Wall seconds of each check inside the two signoff runs, as their reports give them (the faults "
              "run in the pushout run only):", "", "| check | pass-fail | pushout |", "| --- | --- | --- |"]
    names = list(dict.fromkeys(name for criterion in writer.CRITERIA for name in reports[criterion]["checks"]))
    for name in names:
        seconds = [reports[criterion]["checks"].get(name, {}).get("seconds") for criterion in writer.CRITERIA]
        lines.append(f"| {name} | " + " | ".join("-" if value is None else f"{value:.0f}" for value in seconds) + " |")
    return lines + [""]


def write(build=pool.BUILD, cost=None, out=REPORT, run_name="", signoff_run="", cost_run="", slowest=None, machine=None):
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
        lines += cost_lines(cost, cost_run, reports, build, slowest, machine)
    Path(out).write_text("\n".join(lines))
    print(f"wrote {out}")


COST_HEADING = "## Cost of CI"


def renew_cost(build=pool.BUILD, cost=None, out=REPORT, cost_run="", slowest=None, machine=None):
    """Write the cost section of an existing report again from a CI run, and keep the rest as written.

    The delay tables of every cell and corner are made by a characterisation run outside CI, so a
    CI run can renew the cost of CI without them. The report's first lines then name both runs.
    """
    if cost is None or not cost_run:
        raise ReportError("give the CI cost file and name its run (--cost and --cost-run)")
    path = Path(out)
    if not path.is_file():
        raise ReportError(f"{path}: no report to renew; write it whole first")
    text = path.read_text()
    if text.count(COST_HEADING) != 1:
        raise ReportError(f"{path}: holds {text.count(COST_HEADING)} sections {COST_HEADING!r}, not one")
    reports = {criterion: _load(build / "signoff" / f"ifsense-{criterion}" / "report.json",
                                f"run signoff run signoff/ifsense.toml -D criterion={criterion}")
               for criterion in writer.CRITERIA}
    opening = "The cost of CI below was written again from "
    kept = "\n".join(line for line in text[:text.index(COST_HEADING)].splitlines() if not line.startswith(opening))
    note = f"{opening}{cost_run}, after the rest of this report, which its first lines name."
    lines = [kept.rstrip("\n"), "", note, ""] + cost_lines(cost, cost_run, reports, build, slowest, machine)
    path.write_text("\n".join(lines))
    print(f"wrote {path}")

