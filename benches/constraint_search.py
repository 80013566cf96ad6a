# Constraint search bench: one deck against one ngspice process a trial

import argparse
import contextlib
import datetime
import json
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from ifsense import kit
from ifsense.liberty import header as headers
from ifsense.spice import deck, runner
from ifsense.timing import constraint_tables, search, search_deck

SINGLE = "constraint_single.sp"
OUT = kit.ROOT / "build" / "bench" / "constraint_search.json"


class BenchError(Exception):
    pass


def search_values(found, netlist, corner, header, point, constrained_slew, related_slew, load):
    """Template values of the full-scan search deck, built as search_deck.render builds them."""
    timing = search_deck.stimulus(found, corner, header, point, constrained_slew, related_slew)
    vdd = corner.vdd
    settled = (f"q_end >= {(1 - search_deck.RAIL_SHARE) * vdd:.6g}" if point.expected
               else f"q_end <= {search_deck.RAIL_SHARE * vdd:.6g}")
    scan, step = search_deck.full_scan(timing.width)
    steps = {criterion: step for criterion in search.CRITERIA}
    return dict(
        **search_deck._common(found, netlist, corner, point, constrained_slew, related_slew, load, timing),
        trials=search_deck.trial_names(len(scan), steps), far=round(timing.width / search.RESOLUTION),
        quantum=f"{search.RESOLUTION:.9g}", settled=settled, limit=f"{1 + search_deck.PUSHOUT:g}",
        unset=search_deck.UNSET, scan=scan, windows={}, steps=steps, criteria=search.CRITERIA,
        prefixes=search.PREFIXES,
    )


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


class Trials:
    """Runs each trial as its own deck and keeps every figure and the CPU time."""

    def __init__(self, values, folder, pool=None):
        self.values, self.folder, self.pool = values, folder, pool
        self.figures, self.cpu, self.starts = {}, 0.0, 0

    def __call__(self, batch, reference):
        texts = [deck.render(SINGLE, **self.values, label=name, lattice=lattice_text(count), reference=reference)
                 for name, count in batch]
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
    """Final brackets of both ways, which must agree; also the trials whose offset or outcome differ."""
    brackets = {}
    for criterion in search.CRITERIA:
        one = search.boundary(one_deck, criterion, "one deck")
        other = search.boundary(per_trial, criterion, "per trial")
        if one != other:
            raise BenchError(f"{criterion} brackets differ: one deck ({one[0]:.4g}, {one[1]:.4g}) s, "
                             f"per trial ({other[0]:.4g}, {other[1]:.4g}) s")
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


def choose(cell, corner, header, kind, edge):
    found, points = constraint_tables.points(cell, corner, header)
    chosen = [point for _, point in points if point.kind == kind and point.edge == edge]
    if not chosen:
        raise BenchError(f"{cell} has no {kind} search of a {edge} edge")
    return found, chosen[0]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Time one constraint search as one deck and as one ngspice "
                                                 "process a trial.")
    parser.add_argument("--cell", default="sg13g2_dfrbpq_1")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--kind", choices=("setup", "hold"), default="setup")
    parser.add_argument("--edge", choices=("rise", "fall"), default="rise")
    parser.add_argument("--constrained-slew", type=float, help="ns, the template's smallest index_1 if not given")
    parser.add_argument("--related-slew", type=float, help="ns, the template's smallest index_2 if not given")
    parser.add_argument("--build", type=Path, default=Path("/tmp/ifsense-bench"))
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("--out", type=Path, default=OUT)
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")

    # set up the point
    corner = kit.corner(args.corner)
    header = headers.read(kit.shipped_liberty(corner))
    template = header.template(headers.CONSTRAINT_TEMPLATE)
    x = args.constrained_slew if args.constrained_slew is not None else min(template["index_1"])
    y = args.related_slew if args.related_slew is not None else min(template["index_2"])
    scale = header.scale("time")
    load = header.template(headers.DELAY_TEMPLATE)["index_2"][0] * header.scale("capacitance")
    found, point = choose(args.cell, corner, header, args.kind, args.edge)
    netlist = constraint_tables.netlist_copy(args.cell)
    state = "&".join(f"{name}={level}" for name, level in point.levels) or "no side pin"
    print(f"{args.cell} {point.pin} {args.kind} {args.edge} at {state}, {args.corner}, slews {x:g} ns and {y:g} ns, "
          f"load {load:.3g} F")

    # render the search deck, and check that the bench's values still render it
    text, steps = search_deck.render(found, netlist, corner, header, point, x * scale, y * scale, load, seeds=None)
    values = search_values(found, netlist, corner, header, point, x * scale, y * scale, load)
    if deck.render("constraint.sp", **values) != text or values["steps"] != steps:
        raise BenchError("the bench's copy of the search deck's values no longer renders search_deck.render's deck")
    folder = args.build / "bench"

    # run the search in one deck
    print(f"one deck: 1 + {len(values['scan'])} + {' + '.join(str(steps[name]) for name in search.CRITERIA)} trials",
          flush=True)
    start = time.perf_counter()
    ran = runner.run(text, folder / "one-deck")
    wall = time.perf_counter() - start
    one_log = search.trial_log(ran["figures"], "one deck")
    one_deck = {"trials": len(one_log), "starts": 1, "cpu": ran["cpu"], "wall": wall}
    print(f"  {ran['cpu']:.2f} s CPU", flush=True)

    # run the search one trial a process
    print(f"per trial, {args.jobs} job(s):", flush=True)
    start = time.perf_counter()
    with ProcessPoolExecutor(args.jobs) if args.jobs > 1 else contextlib.nullcontext() as pool:
        trials = Trials(values, folder / "trials", pool)
        decide(values["far"], values["scan"], steps, trials)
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
    record = {"cell": args.cell, "corner": args.corner, "kind": args.kind, "edge": args.edge, "pin": point.pin,
              "levels": dict(point.levels), "slews_ns": {"constrained": x, "related": y}, "load_F": load,
              "jobs": args.jobs, "one_deck": one_deck, "per_trial": per_trial, "ratios": ratios,
              "brackets_s": {criterion: list(pair) for criterion, pair in brackets.items()}, "differ": differ,
              "commit": kit.commit(), "ngspice": kit.ngspice_version(), "models": kit.models_hash(),
              "date": datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")}
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(json.dumps(record, indent=1) + "\n")
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, search.SearchError, runner.RunError, kit.KitError) as error:
        sys.exit(f"error: {error}")
