# Pending list reader and check

import argparse
import re
import sys
from pathlib import Path

DEFAULT = Path("signoff/pending")

NAME = re.compile(r"ifsense(?:[-*][\w*.-]*)?")
CHECKS = ("logic", "liberty", "arcs", "reference", "spec", "rebuilt", "goals", "faults")
ARC_CHECKS = ("liberty", "arcs")
STEPS = ("1", "2", "3", "4", "5")
MISSED_GATES = ("unseen", "timed-path", "kit-median")
KIT_MEDIAN = "kit_median_error_"
PACKAGE = Path(__file__).resolve().parent

# An unbuilt row may name an accuracy gate only while the part that the gate guards is missing
GATE_PARTS = {
    "timed-paths": PACKAGE / "checks" / "paths.py",
    "kit-median": PACKAGE / "liberty" / "writer.py",
    "unseen-points": PACKAGE / "checks" / "unseen.py",
}

# The key ends at the first run of two or more spaces or a tab.
ROW = re.compile(r"(?P<key>\S(?:.*?\S)?)(?: {2,}|\t+)(?P<reason>\S.*?)\s*")


def read_rows(path):
    path = Path(path)
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        where = f"{path}:{number}"
        match = ROW.fullmatch(line.strip())
        if not match:
            raise ValueError(f"{where}: no reason after the key (key, two spaces, reason)")
        key, reason = match["key"], match["reason"]
        if re.search(r"\s", key):
            raise ValueError(f"{where}: the key {key!r} holds a space")
        if any(not part for part in key.split(":")):
            raise ValueError(f"{where}: the key {key!r} has an empty part")
        if len(reason.split()) < 3:
            raise ValueError(f"{where}: the reason of {key} is under three words")
        rows.append((key, reason))
    return rows


def _could_cover(item, figure_prefix):
    # A wildcard item that could match a kit-median figure parks it too.
    literal = item.split("*")[0]
    return literal.startswith(figure_prefix) or ("*" in item and figure_prefix.startswith(literal))


def _signoff_problem(key, parts):
    check = parts[1]
    item = parts[2] if len(parts) > 2 else ""
    if check == "lock":
        return f"{key}: the lock can't be left open"
    if check not in CHECKS:
        return f"{key}: {check} is not a check of kind models ({', '.join(CHECKS)})"
    if check == "reference":
        return f"{key}: parks the kit-median accuracy gate, which must fail CI"
    if check == "goals" and _could_cover(item or "*", KIT_MEDIAN):
        return f"{key}: parks a kit-median goal, which must fail CI"
    return None


def _project_problem(key, parts):
    family = parts[0]
    if family == "unbuilt":
        if len(parts) < 3:
            return f"{key}: an unbuilt key is unbuilt:STEP:ITEM"
        if parts[1] not in STEPS:
            return f"{key}: step {parts[1]} is not one of 1 to 5"
        gate = parts[2].split(":")[0]
        if gate in GATE_PARTS and GATE_PARTS[gate].is_file():
            return f"{key}: names the {gate} accuracy gate, whose part exists, so the gate must run and fail CI when missed"
        return None
    if family == "miss":
        if len(parts) < 3:
            return f"{key}: a miss key is miss:FIGURE:ITEM"
        figure = parts[1].replace("_", "-")
        if figure.startswith(MISSED_GATES):
            return f"{key}: parks a missed accuracy gate, which must fail CI"
        if (figure, parts[2]) == ("ci-budget", "core-minutes"):
            return f"{key}: the core-minutes of a CI run are a plain gate of .ci/budget, which no row stands for"
        return None
    if family in ARC_CHECKS and len(parts) >= 2:
        return None
    if family == "reference":
        return f"{key}: parks the kit-median accuracy gate, which must fail CI"
    return f"{key}: unknown key family (ifsense:CHECK[:ITEM], unbuilt:STEP:ITEM, miss:FIGURE:ITEM, or a left-out arc)"


def check_rows(rows):
    problems = []
    seen = set()
    for key, reason in rows:
        if key in seen:
            problems.append(f"{key}: the key is repeated")
        seen.add(key)
        parts = key.split(":", 2)
        if NAME.fullmatch(parts[0]) and len(parts) > 1:
            problem = _signoff_problem(key, parts)
        else:
            problem = _project_problem(key, parts)
        if problem:
            problems.append(problem)
    return problems


def _table(rows):
    width = max((len(key) for key, _ in rows), default=3)
    lines = [f"{'key':<{width}}  reason", f"{'-' * width}  {'-' * 6}"]
    lines += [f"{key:<{width}}  {reason}" for key, reason in rows]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ifsense.pending", description="Print and check the pending list.")
    parser.add_argument("--check", action="store_true", help="exit 1 on any problem of the list")
    parser.add_argument("file", nargs="?", default=str(DEFAULT))
    args = parser.parse_args(argv)

    try:
        rows = read_rows(args.file)
    except FileNotFoundError:
        print(f"pending: {args.file} is missing", file=sys.stderr)
        return 1
    except ValueError as error:
        print(f"pending: {error}", file=sys.stderr)
        return 1
    if not args.check:
        print(_table(rows))
        print(f"{len(rows)} rows in {args.file}")
        return 0
    problems = check_rows(rows)
    for problem in problems:
        print(f"problem: {problem}", file=sys.stderr)
    if problems:
        print(f"pending: {len(problems)} problems in {args.file}", file=sys.stderr)
        return 1
    print(f"pending: {len(rows)} rows of {args.file} pass their check")
    return 0


if __name__ == "__main__":
    sys.exit(main())
