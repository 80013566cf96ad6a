# Constraint search bench

import argparse
import contextlib
import datetime
import functools
import json
import math
import os
import re
import shutil
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from ifsense import kit
from ifsense.liberty import header as headers
from ifsense.spice import pool, runner
from ifsense.timing import characterise, constraint_tables, report, search, search_deck

OUT = kit.ROOT / "build" / "bench"
GOAL = 3.0
BUILD = {"point": Path("/tmp/ifsense-bench"), "max-step": Path("/tmp/ifsense-bench"), "price": Path("/tmp/ifsense-price"),
         "table": Path("/tmp/ifsense-bench-table"), "step-study": Path("/tmp/ifsense-step")}
DEFAULT_EDGE = {"point": "rise", "max-step": None, "table": "fall", "step-study": None, "price": None}
# The deck pool takes its cache from this variable where it is set, instead of BUILD/cache
CACHE_VARIABLE = "IFSENSE_CACHE"
STEP = re.compile(r"^\d+(\.\d*)?(e[-+]?\d+)?[fpnu]?$", re.IGNORECASE)
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}
# Every step of the time-step study is compared with the search at this largest step
REFERENCE_STEP = "2p"
BOUND = 0.5e-12
# The table of each deck kind that the study searches: cell, constrained pin, timing type and edge
STUDY = {"flip-flop": ("sg13g2_dfrbpq_1", "D", "hold_rising", "fall"),
         "latch-setup": ("sg13g2_dlhrq_1", "D", "setup_falling", "fall"),
         "latch-hold": ("sg13g2_dlhrq_1", "D", "hold_falling", "fall"),
         "gate-one": ("sg13g2_slgcp_1", "GATE", "setup_rising", "rise"),
         "gate-zero": ("sg13g2_slgcp_1", "GATE", "setup_rising", "fall")}
# The flip-flop whose trial the price of another cell's trial is measured against
PRICE_BASE = "sg13g2_dfrbpq_1"
# Grid indices of the smallest, a middle and the largest slews of both axes of CONSTRAINT_4x4
STUDY_SLEWS = (0, 1, 3)
# The CPU time of a refined table under the saved rule, over that under the rule from time zero with
# every check searched in full, at the same step on the same machine
TABLE_GOAL = 0.45


class BenchError(Exception):
    pass


def lattice_text(count):
    return f"{count:.12g}"


def decide(far, scan, steps, judge):
    """Make the search deck's decisions from trials that each run in their own deck.

    judge(batch, reference) runs (name, lattice count) pairs against a reference text and returns
    each trial's passfail and pushout outcomes and its delay as ngspice printed it. Returns the final
    bracket of each criterion in lattice counts.
    """
    (first,) = judge([("r", far)], "1")
    reference = first["printed"]

    # scan, keeping the greatest failing offset below the last and the offset above it
    brackets = {criterion: (search_deck.UNSET, search_deck.UNSET) for criterion in search.CRITERIA}
    outcomes = judge([(f"s{number}", offset) for number, offset in enumerate(scan)], reference)
    for number, outcome in enumerate(outcomes[:-1]):
        for criterion in search.CRITERIA:
            if outcome[criterion] < 0.5:
                brackets[criterion] = (scan[number], scan[number + 1])

    # bisect both criteria side by side
    for step in range(max(steps.values(), default=0)):
        active = [criterion for criterion in search.CRITERIA if step < steps[criterion]]
        middles = {criterion: sum(brackets[criterion]) / 2 for criterion in active}
        batch = [(f"{search.PREFIXES[criterion]}{step}", middles[criterion]) for criterion in active]
        for criterion, outcome in zip(active, judge(batch, reference)):
            low, high = brackets[criterion]
            middle = middles[criterion]
            brackets[criterion] = (low, middle) if outcome[criterion] > 0.5 else (middle, high)
    return brackets


def printed(log, name):
    """A figure's text exactly as ngspice printed it."""
    found = [match.group(2) for match in map(runner.FIGURE.match, log.splitlines())
             if match and match.group(1) == name]
    if len(found) != 1:
        raise BenchError(f"the log prints {name} {len(found)} times, not once")
    return found[0]


def single_render(found, netlist, corner, header, point, constrained_slew, related_slew, load):
    """render(label, count, reference): one trial of the full-scan search in a deck of its own."""
    return functools.partial(search_deck.render_single, found, netlist, corner, header, point, constrained_slew,
                             related_slew, load, None)


class Trials:
    """Runs each trial as its own deck and keeps every figure and the CPU time."""

    def __init__(self, render, folder, pool=None):
        self.render, self.folder, self.pool = render, folder, pool
        self.figures, self.cpu, self.starts = {}, 0.0, 0

    def __call__(self, batch, reference):
        texts = [self.render(name, count, reference) for name, count in batch]
        folders = [self.folder / name for name, _ in batch]
        if self.pool is None:
            results = [runner.run(text, folder) for text, folder in zip(texts, folders)]
        else:
            results = list(self.pool.map(runner.run, texts, folders))

        # validate every trial before its outcome is used
        out = []
        for (name, count), result, folder in zip(batch, results, folders):
            (trial,) = search.trial_log(result["figures"], f"trial {name}")
            if trial["name"] != name or trial["offset"] != round(count) * search.RESOLUTION:
                raise BenchError(f"trial {name} at {count} steps printed itself as {trial['name']} at "
                                 f"{trial['offset']:.6g} s")
            if set(result["figures"]) & set(self.figures):
                raise BenchError(f"trial {name} ran twice")
            self.figures.update(result["figures"])
            self.cpu += result["cpu"]
            self.starts += 1
            out.append({**trial, "printed": printed((folder / "deck.log").read_text(), f"{name}_delay")})
            print(f"  {name:>4} at {lattice_text(count):>7} steps: passfail {trial['passfail']:.0f}, "
                  f"pushout {trial['pushout']:.0f}, {result['cpu']:.2f} s CPU", flush=True)
        return out


def compare(one_deck, per_trial):
    """Final brackets of both ways, which must lie within one lattice step of each other, as the deck
    starts from the saved preload state and each trial of its own from time zero; also the trials whose
    offset or outcome differ. Returns the brackets of the deck."""
    brackets = {}
    for criterion in search.CRITERIA:
        one = search.boundary(one_deck, criterion, "one deck")
        other = search.boundary(per_trial, criterion, "per trial")
        if abs(one[0] - other[0]) > search.RESOLUTION * 1.001:
            raise BenchError(f"{criterion} brackets differ by more than a lattice step: one deck ({one[0]:.4g}, "
                             f"{one[1]:.4g}) s, per trial ({other[0]:.4g}, {other[1]:.4g}) s")
        brackets[criterion] = one
    mine = {trial["name"]: trial for trial in per_trial}
    differ = []
    for trial in one_deck:
        other = mine.get(trial["name"])
        fields = ("offset", *search.CRITERIA)
        if other is None or any(trial[field] != other[field] for field in fields):
            differ.append(trial["name"])
    differ += sorted(set(mine) - {trial["name"] for trial in one_deck})
    return brackets, differ


def table(one_deck, per_trial):
    ratios = {"cpu": per_trial["cpu"] / one_deck["cpu"], "starts": per_trial["starts"] / one_deck["starts"]}
    rows = [("trials", "trials", "{:.0f}", None), ("simulator starts", "starts", "{:.0f}", "starts"),
            ("CPU seconds", "cpu", "{:.2f}", "cpu"), ("wall seconds", "wall", "{:.2f}", None)]
    lines = [f"{'':18}{'one deck':>10}{'per trial':>11}{'ratio':>8}"]
    for title, key, form, ratio in rows:
        shown = f"{ratios[ratio]:8.2f}" if ratio else ""
        lines.append(f"{title:18}{form.format(one_deck[key]):>10}{form.format(per_trial[key]):>11}{shown}")
    return lines, ratios


def choose(searches, cell, kind, edge):
    chosen = [point for _, point in searches if point.kind == kind and point.edge == edge]
    if not chosen:
        raise BenchError(f"{cell} has no {kind} search of a {edge} edge")
    return chosen[0]


def setting(corner_name):
    corner = kit.corner(corner_name)
    header = headers.read(kit.shipped_liberty(corner))
    load = header.template(headers.DELAY_TEMPLATE)["index_2"][0] * header.scale("capacitance")
    return corner, header, header.template(headers.CONSTRAINT_TEMPLATE), load


def stamp():
    return {"commit": kit.commit(), "ngspice": kit.ngspice_version(), "models": kit.models_hash(),
            "date": datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")}


def write(path, record):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(record, indent=1) + "\n")
    print(f"wrote {path}")


def point_bench(args):
    # set up the point
    corner, header, template, load = setting(args.corner)
    x = args.constrained_slew if args.constrained_slew is not None else min(template["index_1"])
    y = args.related_slew if args.related_slew is not None else min(template["index_2"])
    scale = header.scale("time")
    found, searches = constraint_tables.points(args.cell, corner, header)
    point = choose(searches, args.cell, args.kind, args.edge)
    netlist = constraint_tables.netlist_copy(args.cell)
    state = "&".join(f"{name}={level}" for name, level in point.levels) or "no side pin"
    print(f"{args.cell} {point.pin} {args.kind} {args.edge} at {state}, {args.corner}, slews {x:g} ns and {y:g} ns, "
          f"load {load:.3g} F")

    # save the preload state, then render the search deck that starts from it and plan its trials
    folder = args.build / "bench"
    start = time.perf_counter()
    preload = runner.run(search_deck.render_preload(found, netlist, corner, point, load), folder / "preload")
    state = search_deck.saved_state(found, preload["figures"], "preload")
    text, steps = search_deck.render(found, netlist, corner, header, point, x * scale, y * scale, load, seeds=None,
                                     state=state)
    planned = search_deck.plan(found, corner, header, point, x * scale, y * scale)
    if planned.steps != steps:
        raise BenchError(f"the plan bisects {planned.steps} steps and the deck {steps}")
    far = round(planned.timing.width / search.RESOLUTION)

    # run the search in one deck from the saved state, counting its preload deck
    print(f"one deck from the saved state: 1 + {len(planned.scan)} + "
          f"{' + '.join(str(steps[name]) for name in search.CRITERIA)} trials, after its preload deck", flush=True)
    ran = runner.run(text, folder / "one-deck")
    wall = time.perf_counter() - start
    one_log = search.trial_log(ran["figures"], "one deck")
    one_deck = {"trials": len(one_log), "starts": 2, "cpu": ran["cpu"] + preload["cpu"], "wall": wall}
    print(f"  {ran['cpu']:.2f} s CPU and {preload['cpu']:.2f} s for the preload", flush=True)

    # run the search one trial a process from time zero
    print(f"per trial from time zero, {args.jobs} job(s):", flush=True)
    render = single_render(found, netlist, corner, header, point, x * scale, y * scale, load)
    start = time.perf_counter()
    with ProcessPoolExecutor(args.jobs) if args.jobs > 1 else contextlib.nullcontext() as executor:
        trials = Trials(render, folder / "trials", executor)
        decide(far, planned.scan, steps, trials)
    wall = time.perf_counter() - start
    per_log = search.trial_log(trials.figures, "per trial")
    per_trial = {"trials": len(per_log), "starts": trials.starts, "cpu": trials.cpu, "wall": wall}

    # compare and report
    brackets, differ = compare(one_log, per_log)
    for criterion, (low, high) in brackets.items():
        print(f"{criterion} bracket ({low * 1e12:.2f}, {high * 1e12:.2f}) ps in both ways")
    if differ:
        print(f"note: trials {', '.join(differ)} differ in offset or outcome between the ways")
    lines, ratios = table(one_deck, per_trial)
    print("\n".join(lines))
    print(f"one process a trial takes {ratios['cpu']:.2f} times the CPU time of one deck (goal: {GOAL:g} or more)")
    record = {"cell": args.cell, "corner": args.corner, "kind": args.kind, "edge": args.edge, "pin": point.pin,
              "levels": dict(point.levels), "slews_ns": {"constrained": x, "related": y}, "load_F": load,
              "jobs": args.jobs, "one_deck": one_deck, "per_trial": per_trial, "ratios": ratios, "goal": GOAL,
              "brackets_s": {criterion: list(pair) for criterion, pair in brackets.items()}, "differ": differ,
              **stamp()}
    write(args.out or OUT / "constraint_search.json", record)


def compare_steps(base, other, where):
    """Compare the trial logs of one point searched at two largest steps.

    Returns the trials whose offset or outcome differs, the largest delay gap (s) of the trials at
    one offset that pass in both, the gap of the reference delay (s) and the largest shift of the
    greatest failing offset of a criterion (s), which moves the written value as much. A trial in one
    log only stops the bench.
    """
    first = {trial["name"]: trial for trial in base}
    second = {trial["name"]: trial for trial in other}
    alone = sorted(set(first) ^ set(second))
    if alone:
        raise BenchError(f"{where}: trial {alone[0]} is in one log only")
    if "r" not in first:
        raise BenchError(f"{where}: the logs hold no reference trial")
    differ = sorted((name for name, trial in first.items()
                     if any(trial[field] != second[name][field] for field in ("offset", *search.CRITERIA))),
                    key=trial_order)
    gaps = [abs(trial["delay"] - second[name]["delay"]) for name, trial in first.items()
            if trial["offset"] == second[name]["offset"] and trial["passfail"] == second[name]["passfail"] == 1.0]
    shifts = []
    for criterion in search.CRITERIA:
        failing = [[trial["offset"] for trial in log if trial[criterion] == 0.0] for log in (base, other)]
        if all(failing):
            shifts.append(abs(max(failing[0]) - max(failing[1])))
    return {"differ": differ, "delay": max(gaps, default=0.0),
            "reference": abs(first["r"]["delay"] - second["r"]["delay"]), "shift": max(shifts, default=0.0)}


def trial_order(name):
    prefix = name.rstrip("0123456789")
    return prefix, int(name[len(prefix):] or -1)


def summarise_steps(steps, runs):
    """One row a largest step from runs[step][label] = {"cpu", "trials"}, each against the first step."""
    first = steps[0]
    base_cpu = sum(run["cpu"] for run in runs[first].values())
    rows = []
    for step in steps:
        found = {label: compare_steps(runs[first][label]["trials"], run["trials"], f"{label} at {step}")
                 for label, run in runs[step].items()}
        if set(found) != set(runs[first]):
            raise BenchError(f"the points searched at {step} are not those searched at {first}")
        cpu = sum(run["cpu"] for run in runs[step].values())
        rows.append({"step": step, "cpu": cpu, "ratio": cpu / base_cpu,
                     "same": not any(item["differ"] for item in found.values()),
                     "delay_ps": max(item["delay"] for item in found.values()) * 1e12,
                     "reference_ps": max(item["reference"] for item in found.values()) * 1e12,
                     "shift_ps": max(item["shift"] for item in found.values()) * 1e12,
                     "differ": {label: item["differ"] for label, item in found.items() if item["differ"]}})
    return rows


def step_lines(rows):
    lines = [f"{'largest step':>12}{'CPU s':>10}{'ratio':>8}{'same outcomes':>15}{'delay gap ps':>14}"
             f"{'reference gap ps':>18}{'bracket shift ps':>18}"]
    for row in rows:
        lines.append(f"{row['step']:>12}{row['cpu']:10.2f}{row['ratio']:8.2f}{'yes' if row['same'] else 'no':>15}"
                     f"{row['delay_ps']:14.3f}{row['reference_ps']:18.3f}{row['shift_ps']:18.2f}")
    return lines


def max_step_bench(args):
    # set up the points: both kinds and edges, at the smallest and the largest slews of the grid
    corner, header, template, load = setting(args.corner)
    scale = header.scale("time")
    found, searches = constraint_tables.points(args.cell, corner, header)
    netlist = constraint_tables.netlist_copy(args.cell)
    slews = [(min(template["index_1"]), min(template["index_2"])), (max(template["index_1"]), max(template["index_2"]))]
    points = {}
    for kind in ("setup", "hold"):
        for edge in ("rise", "fall"):
            point = choose(searches, args.cell, kind, edge)
            for x, y in slews:
                points[f"{point.pin} {kind} {edge} ({x:g}, {y:g})"] = (point, x, y)
    print(f"{args.cell} at {args.corner}: {len(points)} full-scan searches at each of {', '.join(args.max_step)}, "
          f"{args.jobs} job(s)", flush=True)

    # run every deck, each in its own run folder
    futures, runs, failed = {}, {step: {} for step in args.max_step}, []
    with ProcessPoolExecutor(args.jobs) as executor:
        for step in args.max_step:
            for label, (point, x, y) in points.items():
                text, _ = search_deck.render(found, netlist, corner, header, point, x * scale, y * scale, load,
                                             seeds=None, step=step)
                folder = args.build / "max-step" / step / re.sub(r"[^\w.]+", "-", label).strip("-")
                futures[(step, label)] = executor.submit(runner.run, text, folder)
        for (step, label), future in futures.items():
            try:
                ran = future.result()
            except runner.RunError as error:
                failed.append(f"{label} at {step}: {error}")
                print(f"  {step:>5} {label}: failed", flush=True)
                continue
            trials = search.trial_log(ran["figures"], f"{label} at {step}")
            runs[step][label] = {"cpu": ran["cpu"], "trials": trials}
            print(f"  {step:>5} {label}: {len(trials)} trials, {ran['cpu']:.2f} s CPU", flush=True)
    if failed:
        raise BenchError(f"{len(failed)} deck(s) failed, first {failed[0]}")

    # compare each step with the first and report
    rows = summarise_steps(args.max_step, runs)
    print("\n".join(step_lines(rows)))
    for row in rows:
        for label, names in row["differ"].items():
            print(f"note: at {row['step']} {label} differs from {args.max_step[0]} in {', '.join(names)}")
    record = {"cell": args.cell, "corner": args.corner, "load_F": load, "jobs": args.jobs,
              "points": [{"label": label, "kind": point.kind, "edge": point.edge, "pin": point.pin,
                          "levels": dict(point.levels), "slews_ns": {"constrained": x, "related": y},
                          "cpu": {step: runs[step][label]["cpu"] for step in args.max_step},
                          "trials": len(runs[args.max_step[0]][label]["trials"])}
                         for label, (point, x, y) in points.items()],
              "steps": rows, "current": search_deck.MAX_STEP, **stamp()}
    write(args.out or OUT / "constraint_max_step.json", record)


def seconds(step):
    """A SPICE time such as 50p or 2e-12 in seconds."""
    if not isinstance(step, str) or not STEP.match(step):
        raise BenchError(f"largest step {step!r} is no SPICE time (such as 50p)")
    suffix = step[-1].lower()
    if suffix in SUFFIXES:
        return float(step[:-1]) * SUFFIXES[suffix]
    return float(step)


def worst(found):
    """The (where, difference) of a list whose difference is the largest in size."""
    return max(found, key=lambda probe: abs(probe[1]))


def pick_step(probes, bound=BOUND):
    """The largest step at which, and at every smaller step given, every probe lies within bound (s)
    of its value at REFERENCE_STEP, so that a step that meets the bound by chance between two that
    miss it is not picked.

    probes maps each step to its (where, difference in seconds) pairs, and every step must hold the
    same probes once each. Returns None where no step keeps every probe within the bound.
    """
    if not probes:
        raise BenchError("no step to pick from")
    values = {step: seconds(step) for step in probes}
    if len(set(values.values())) != len(values):
        raise BenchError(f"a largest step is given twice among {', '.join(probes)}")

    # check that every step holds the same probes, each once and finite
    names = {}
    for step, found in probes.items():
        names[step] = [where for where, _ in found]
        twice = sorted(where for where in set(names[step]) if names[step].count(where) > 1)
        if twice:
            raise BenchError(f"probe {twice[0]} is given twice at {step}")
        for where, difference in found:
            number = isinstance(difference, (int, float)) and not isinstance(difference, bool)
            if not number or not math.isfinite(difference):
                raise BenchError(f"probe {where} at {step} has difference {difference!r}, not a number of seconds")
    everywhere = set().union(*map(set, names.values()))
    if not everywhere:
        raise BenchError("no probe at any step")
    for step in probes:
        missing = sorted(everywhere - set(names[step]))
        if missing:
            raise BenchError(f"probe {missing[0]} is missing at {step}")

    # Differences of lattice offsets carry rounding error, so a probe meets the bound within a
    # millionth of it.
    chosen = None
    for step in sorted(probes, key=values.get):
        if not all(abs(difference) <= bound * (1 + 1e-6) for _, difference in probes[step]):
            break
        chosen = step
    return chosen


def machine():
    """Cores and CPU model of this machine, from /proc/cpuinfo."""
    path = Path("/proc/cpuinfo")
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise BenchError(f"{path}: cannot be read ({error})") from None
    cores = sum(line.split(":", 1)[0].strip() == "processor" for line in lines)
    models = [line.split(":", 1)[1].strip() for line in lines if line.split(":", 1)[0].strip() == "model name"]
    if not cores or not models:
        raise BenchError(f"{path}: {cores} processor and {len(models)} model name lines")
    return {"cores": cores, "cpu": models[0]}


def study_requests(corner, header, template):
    """Full-scan requests of every deck kind at the study's slews, each with its kind, cell and table."""
    if any(len(template[axis]) != 4 for axis in ("index_1", "index_2")):
        raise BenchError(f"{headers.CONSTRAINT_TEMPLATE} at {corner.name} is no 4 by 4 grid")
    missing = [judge for judge in search_deck.JUDGES if judge not in STUDY]
    if missing:
        raise BenchError(f"the study names no table of the deck kind {missing[0]}")
    searched, requests = {}, []
    for judge, (cell, pin, timing_type, edge) in STUDY.items():
        if cell not in searched:
            searched[cell] = constraint_tables.points(cell, corner, header)
        found, searches = searched[cell]
        chosen = [point for arc, point in searches if arc["timing_type"] == timing_type and point.pin == pin
                  and point.edge == edge and point.judge == judge]
        if len(chosen) != 1:
            raise BenchError(f"{cell} at {corner.name} has {len(chosen)} {pin} {timing_type} {edge} searches judged "
                             f"{judge}, not one")
        netlist = constraint_tables.netlist_copy(cell)
        for index in STUDY_SLEWS:
            x, y = template["index_1"][index], template["index_2"][index]
            request = constraint_tables.Request(f"{judge} ({x:g}, {y:g})", found, netlist, chosen[0], x, y, None)
            requests.append((request, {"judge": judge, "cell": cell, "pin": pin, "timing_type": timing_type,
                                       "edge": edge}))
    return requests


def study_lines(kinds, corners, steps, worst_of):
    """One row a deck kind and corner of the worst difference (ps) at each step."""
    lines = [f"{'deck kind':14}{'corner':>7}" + "".join(f"{step:>10}" for step in steps)]
    for judge in kinds:
        for corner in corners:
            lines.append(f"{judge:14}{corner:>7}" + "".join(f"{worst_of[(judge, corner, step)] * 1e12:+10.2f}"
                                                           for step in steps))
    return lines


def probe_name(probe):
    slews = probe["slews_ns"]
    return f"{probe['judge']} {probe['corner']} ({slews['constrained']:g}, {slews['related']:g}) {probe['criterion']}"


def step_study(args):
    steps = args.step_study
    corners = list(kit.corners())
    cpu = {step: 0.0 for step in [REFERENCE_STEP, *steps]}
    wall = dict(cpu)
    probes, failed, loads = [], [], {}
    for corner_name in corners:
        # set up the corner's searches
        corner, header, template, load = setting(corner_name)
        loads[corner_name] = load
        requests = study_requests(corner, header, template)
        print(f"{corner_name}: {len(requests)} full-scan searches at {REFERENCE_STEP} and at each of "
              f"{', '.join(steps)}, {args.jobs} job(s)", flush=True)

        # search at the reference step, then at every listed step
        results = {}
        for step in [REFERENCE_STEP, *steps]:
            start = time.perf_counter()
            try:
                results[step] = constraint_tables.measure(
                    [request for request, _ in requests], corner, header, load, args.jobs,
                    args.build / corner_name / step, f"step study {corner_name} at {step}", saved=True, step=step)
            except (search.SearchError, pool.DecksFailed, constraint_tables.ConstraintsError,
                    search_deck.ConstraintError) as error:
                first = str(error).splitlines()
                failed.append(f"{corner_name} at {step}: {' '.join(line.strip() for line in first[:2])}")
                print(f"  {corner_name} at {step}: failed", flush=True)
                continue
            spent, waited = sum(result["cpu"] for result in results[step].values()), time.perf_counter() - start
            cpu[step] += spent
            wall[step] += waited
            print(f"  {corner_name} at {step}: {spent:.1f} s CPU, {waited:.1f} s wall", flush=True)
        if REFERENCE_STEP not in results:
            continue

        # compare both criteria of every search with the reference
        for request, table in requests:
            for criterion in search.CRITERIA:
                reference = results[REFERENCE_STEP][request.label]["bounds"][criterion][0]
                for step in steps:
                    if step not in results:
                        continue
                    found = results[step][request.label]["bounds"][criterion][0]
                    probes.append({**table, "corner": corner_name, "criterion": criterion,
                                   "slews_ns": {"constrained": request.x, "related": request.y}, "step": step,
                                   "boundary_s": found, "reference_s": reference, "difference_s": found - reference})
    if failed:
        raise BenchError(f"{len(failed)} search run(s) failed, first {failed[0]}")

    # pick the step and report
    differences = {step: [(probe_name(probe), probe["difference_s"]) for probe in probes if probe["step"] == step]
                   for step in steps}
    chosen = pick_step(differences)
    worst_of = {}
    for probe in probes:
        key = (probe["judge"], probe["corner"], probe["step"])
        if abs(probe["difference_s"]) >= abs(worst_of.get(key, 0.0)):
            worst_of[key] = probe["difference_s"]
    print(f"worst difference of the greatest failing offset from {REFERENCE_STEP} (ps), either criterion:")
    print("\n".join(study_lines(STUDY, corners, steps, worst_of)))
    worst_at = {step: worst(differences[step]) for step in steps}
    for step in steps:
        name, difference = worst_at[step]
        print(f"at {step}: worst {name} {difference * 1e12:+.2f} ps, {cpu[step]:.1f} s CPU")
    print(f"at {REFERENCE_STEP}: {cpu[REFERENCE_STEP]:.1f} s CPU")
    record = {"reference": REFERENCE_STEP, "steps": steps, "bound_s": BOUND, "chosen": chosen,
              "current": search_deck.MAX_STEP,
              "corners": corners, "loads_F": loads, "jobs": args.jobs, "cpu_s": cpu, "wall_s": wall,
              "worst": {step: {"where": name, "difference_s": difference}
                        for step, (name, difference) in worst_at.items()},
              "probes": probes, "machine": machine(), **stamp()}
    write(args.out or OUT / "constraint_step_study.json", record)
    if chosen is None:
        smallest = min(steps, key=seconds)
        name, difference = worst_at[smallest]
        raise BenchError(f"no step keeps every probe within {BOUND * 1e12:g} ps of {REFERENCE_STEP}: at {smallest} "
                         f"{name} moves by {difference * 1e12:+.2f} ps")
    print(f"chosen step {chosen}: every probe lies within {BOUND * 1e12:g} ps of {REFERENCE_STEP}")


def table_figures(record, pin, kind, edge):
    """Grid, searches, trials, mean trials of a seeded search and CPU minutes of one table of a record."""
    chosen = [item for item in record["tables"]
              if item["pin"] == pin and item["timing_type"] == kind and item["edge"] == edge]
    if len(chosen) != 1:
        raise BenchError(f"the record holds {len(chosen)} {pin} {kind} {edge} tables, not one")
    (item,) = chosen
    cost = item["cost"]
    return {"grid": [len(item["index_1"]), len(item["index_2"])], "searches": cost["searches"],
            "checks": cost.get("checks", 0), "trials": cost["trials"],
            "seeded_trials": report.table_cost(item)["seeded_trials"], "cpu_min": cost["cpu"] / 60}


def figure_lines(figures):
    def shown(rule, key):
        value = figures[rule][key]
        if key == "grid":
            return " x ".join(str(size) for size in value)
        return "-" if value is None else f"{value:.1f}" if isinstance(value, float) else str(value)

    rows = [("grid", "grid"), ("searches", "searches"), ("checks by two trials", "checks"), ("trials", "trials"),
            ("mean trials of a seeded search", "seeded_trials"), ("CPU minutes", "cpu_min"),
            ("wall minutes", "wall_min")]
    lines = [f"{'':32}" + "".join(f"{rule:>10}" for rule in constraint_tables.RULES)]
    lines += [f"{title:32}" + "".join(f"{shown(rule, key):>10}" for rule in constraint_tables.RULES)
              for title, key in rows]
    return lines


def table_bench(args):
    corner, header, _, _ = setting(args.corner)
    _, searches = constraint_tables.points(args.cell, corner, header)
    if not any(arc["timing_type"] == args.type and point.pin == args.pin and point.edge == args.edge
               for arc, point in searches):
        raise BenchError(f"{args.cell} has no {args.pin} {args.type} table of a {args.edge} edge")
    if os.environ.pop(CACHE_VARIABLE, None) is not None:
        print(f"note: {CACHE_VARIABLE} is ignored, so the table's decks are cached in folders of their own")

    # build the table from scratch under each rule, each in a folder with an empty cache
    figures = {}
    for rule in constraint_tables.RULES:
        build = args.build / rule
        shutil.rmtree(build / "cache", ignore_errors=True)
        path = build / "constraints" / corner.name / f"{args.cell}.json"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps({"tables": []}) + "\n")
        print(f"{args.cell} {args.pin} {args.type} {args.edge} at {args.corner} under rule {rule} in {build}, "
              f"{args.jobs} job(s)", flush=True)
        start = time.perf_counter()
        constraint_tables.run([args.cell], args.corner, args.jobs, build=build, only=args.type, edge=args.edge,
                              rule=rule)
        figures[rule] = table_figures(json.loads(path.read_text()), args.pin, args.type, args.edge)
        figures[rule]["wall_min"] = (time.perf_counter() - start) / 60

    # compare and report
    ratio = figures["saved"]["cpu_min"] / figures["zero"]["cpu_min"]
    print("\n".join(figure_lines(figures)))
    print(f"the saved rule takes {ratio:.2f} of the CPU time of the rule from time zero (goal: {TABLE_GOAL:g} or less)")
    record = {"cell": args.cell, "corner": args.corner, "pin": args.pin, "timing_type": args.type,
              "edge": args.edge, "jobs": args.jobs, "build": str(args.build), "step": search_deck.MAX_STEP,
              "figures": figures, "ratio": ratio, "goal": TABLE_GOAL, "machine": machine(), **stamp()}
    write(args.out or OUT / "constraint_table.json", record)


def price_bench(args):
    """CPU seconds a trial of a cell against one of sg13g2_dfrbpq_1 at one corner: full-scan searches of the
    cell's D setup rise at the four corners of the header's grid, in every side state."""
    corner, header, template, load = setting(args.corner)
    slews = [(x * header.scale("time"), y * header.scale("time")) for x in (template["index_1"][0], template["index_1"][-1])
             for y in (template["index_2"][0], template["index_2"][-1])]
    figures = {}
    for cell in dict.fromkeys((PRICE_BASE, args.cell)):
        found, searches = constraint_tables.points(cell, corner, header, args.arcs)
        netlist = constraint_tables.netlist_copy(cell)
        chosen = [point for arc, point in searches if arc["pin"] == "D" and point.kind == "setup" and point.edge == "rise"]
        if not chosen:
            raise BenchError(f"{cell}: no setup of D storing 1 to price")
        requests = [constraint_tables.Request(f"{cell} {dict(point.levels)} ({x:g}, {y:g})", found, netlist, point, x, y,
                                              None) for point in chosen for x, y in slews]
        results = constraint_tables.measure(requests, corner, header, load, args.jobs, args.build / cell,
                                            desc=f"{cell} price")
        trials = sum(result["trials"] for result in results.values())
        cpu = sum(result["cpu"] for result in results.values())
        figures[cell] = {"searches": len(results), "trials": trials, "cpu": cpu, "seconds_per_trial": cpu / trials}
        print(f"{cell}: {len(results)} searches, {trials} trials, {cpu:.1f} CPU seconds, "
              f"{cpu / trials:.3f} CPU seconds a trial", flush=True)
    ratio = figures[args.cell]["seconds_per_trial"] / figures[PRICE_BASE]["seconds_per_trial"]
    print(f"a trial of {args.cell} takes {ratio:.2f} times the CPU time of one of {PRICE_BASE}")
    write(args.out or OUT / "constraint_price.json",
          {"cell": args.cell, "base": PRICE_BASE, "corner": args.corner, "jobs": args.jobs, "figures": figures,
           "ratio": ratio, "machine": machine(), **stamp()})


def parse(argv=None):
    parser = argparse.ArgumentParser(description="Time the constraint search: one point as one deck against one "
                                                 "ngspice process a trial, the search at several largest time steps "
                                                 "(--max-step), one whole refined table (--table), or study the "
                                                 f"largest step of every deck kind against {REFERENCE_STEP} "
                                                 "(--step-study).")
    mode = parser.add_mutually_exclusive_group()
    mode.add_argument("--max-step", nargs="+", metavar="STEP", help="largest time steps, first the one compared with")
    mode.add_argument("--table", action="store_true", help="build one refined table from scratch")
    mode.add_argument("--step-study", nargs="+", metavar="STEP",
                      help=f"largest time steps, each compared with {REFERENCE_STEP} at every corner")
    mode.add_argument("--price", action="store_true",
                      help=f"CPU seconds a trial of --cell against one of {PRICE_BASE}, at the four corner slews")
    parser.add_argument("--cell", default="sg13g2_dfrbpq_1")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--kind", choices=("setup", "hold"), default="setup", help="the point's kind")
    parser.add_argument("--edge", help="rise or fall; rise for the point and fall for the table if not given")
    parser.add_argument("--type", default="hold_rising", help="the table's timing type")
    parser.add_argument("--pin", default="D", help="the table's constrained pin")
    parser.add_argument("--constrained-slew", type=float, help="ns, the template's smallest index_1 if not given")
    parser.add_argument("--related-slew", type=float, help="ns, the template's smallest index_2 if not given")
    parser.add_argument("--build", type=Path, help="run folder, /tmp/ifsense-bench, for the table "
                                                   "/tmp/ifsense-bench-table and for the step study /tmp/ifsense-step "
                                                   "if not given")
    parser.add_argument("--arcs", type=Path, default=pool.BUILD / "arcs",
                        help="discovered arcs of the cells, for --price (default build/arcs)")
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("--out", type=Path, help="result file, one of build/bench if not given")
    args = parser.parse_args(argv)
    args.mode = ("table" if args.table else "max-step" if args.max_step else "step-study" if args.step_study
                 else "price" if args.price else "point")

    # check the arguments, each with one line
    if args.jobs < 1:
        raise BenchError("--jobs must be at least 1")
    args.edge = args.edge or DEFAULT_EDGE[args.mode]
    args.build = args.build or BUILD[args.mode]
    if args.mode == "price" and args.cell not in constraint_tables.CELLS:
        raise BenchError(f"{args.cell} is no cell with constraint tables ({', '.join(constraint_tables.CELLS)})")
    if args.mode not in ("max-step", "step-study", "price") and args.edge not in constraint_tables.EDGES:
        raise BenchError(f"edge {args.edge!r} is neither rise nor fall")
    if args.mode == "max-step":
        bad = [step for step in args.max_step if not STEP.match(step)]
        if bad:
            raise BenchError(f"largest step {bad[0]!r} is no SPICE time (such as 50p)")
        if len(set(args.max_step)) != len(args.max_step):
            raise BenchError("a largest step is given twice")
    if args.mode == "step-study":
        values = [seconds(step) for step in args.step_study]
        if len(set(values)) != len(values):
            raise BenchError("a largest step is given twice")
        if seconds(REFERENCE_STEP) in values:
            raise BenchError(f"{REFERENCE_STEP} is the reference step, which every study runs")
    if args.mode == "table":
        if args.cell not in constraint_tables.CELLS:
            raise BenchError(f"{args.cell} is no cell with constraint tables "
                             f"({', '.join(constraint_tables.CELLS)})")
        if args.type not in constraint_tables.CONSTRAINT_TYPES:
            raise BenchError(f"{args.type} is no constraint timing type "
                             f"({', '.join(constraint_tables.CONSTRAINT_TYPES)})")
        if args.build.resolve() == pool.BUILD.resolve():
            raise BenchError(f"the table must be built in a folder of its own, not in {pool.BUILD}")
    return args


def main(argv=None):
    args = parse(argv)
    {"point": point_bench, "max-step": max_step_bench, "table": table_bench, "step-study": step_study,
     "price": price_bench}[args.mode](args)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, search.SearchError, runner.RunError, kit.KitError, characterise.CharacteriseError,
            constraint_tables.ConstraintsError, search_deck.ConstraintError, pool.DecksFailed) as error:
        sys.exit(f"error: {error}")
