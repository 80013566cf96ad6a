# ngspice runner

import math
import os
import re
import resource
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from ifsense import kit

# A measure between two crossings or over an interval prints where it looked after its value
FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)(?:\s+(?:targ=\s*\S+\s+trig=|from=\s*\S+\s+to=)\s*\S+)?\s*$")
DECLARATION = re.compile(r"^\*@\s*(figures|may_fail|tables)\s*:(.*)$")
FAILED_MEASURE = [
    re.compile(r"^\s*meas(?:ure)?\s+\w+\s+(\w+)\b.*\bfailed!", re.IGNORECASE),
    re.compile(r"^\s*Error:\s*measure\s+(\w+)\b", re.IGNORECASE),
]
NO_CONVERGENCE = re.compile(
    r"timestep too small|iteration limit reached|gmin stepping failed|source stepping failed"
    r"|singular matrix|transient solution failed|dc solution failed|no convergence|simulation interrupted",
    re.IGNORECASE,
)
ERROR = re.compile(r"\berror\b|\bfatal\b|not available|unknown (?:model|subckt|device)|can't find", re.IGNORECASE)
# ngspice can stop a transient with "Timestep too small" at its stop time, when the last step before it
# rounds to almost nothing. The interval is then integrated whole, so that message alone is let pass,
# where the time that it prints equals a stop time of the deck to the six digits that it prints.
STOPPED_AT = re.compile(r"timestep too small; time = (\S+), timestep = \S+", re.IGNORECASE)
PRINTED_DIGITS = 6
# What ngspice prints in batch mode after such a stop, and it then exits with status 1 where the stop
# came in the deck's last transient
AFTER_STOP = ("tran simulation(s) aborted", "Error: incomplete or empty netlist",
              'or no ".plot", ".print", or ".fourier" lines in batch mode;', "no simulations run!")
TRAN = re.compile(r"^\s*tran\s+\S+\s+(\S+)", re.IGNORECASE)
# A search deck runs a trial's transient again at a smaller step where ngspice stopped it short, and
# prints this line for each such run. Each one lets one "Timestep too small" before the stop time pass,
# so a log holding more such stops than retries still fails: its last transient did not run through.
RETRY = re.compile(r"^retry: tran \S+ \S+$")
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class RunError(Exception):
    """A deck that ran but whose output cannot be trusted."""


class NgspiceMissing(RunError):
    pass


@dataclass(frozen=True)
class Declared:
    figures: tuple
    may_fail: tuple
    tables: tuple
    stops: tuple = ()


def _seconds(text):
    """A time of a tran line in seconds, or None where it is no plain number with an optional suffix."""
    scale = SUFFIX.get(text[-1:].lower(), 1.0)
    try:
        value = float(text[:-1] if scale != 1.0 else text) * scale
    except ValueError:
        return None
    return value if math.isfinite(value) else None


def stopped_at_end(line, stops):
    """Whether a line is ngspice's "Timestep too small" at one of the deck's stop times."""
    match = STOPPED_AT.search(line)
    if not match:
        return False
    time = _seconds(match.group(1))
    if time is None:
        return False
    # half a unit of the last printed digit, with room for the float's own rounding
    return any(abs(time - stop) <= 0.5 * 10 ** (math.floor(math.log10(stop)) - PRINTED_DIGITS + 1) * (1 + 1e-9)
               for stop in stops if stop > 0)


def declarations(text):
    """Read the `*@ figures:`, `*@ may_fail:` and `*@ tables:` lines of a deck, and the stop times of its
    tran lines."""
    found = {"figures": [], "may_fail": [], "tables": []}
    stops = []
    for line in text.splitlines():
        match = DECLARATION.match(line.strip())
        if match:
            found[match.group(1)].extend(match.group(2).split())
        match = TRAN.match(line)
        stop = _seconds(match.group(1)) if match else None
        if stop is not None:
            stops.append(stop)
    overlap = set(found["figures"]) & set(found["may_fail"])
    if overlap:
        raise RunError(f"names declared both as figures and as measures that may fail: {sorted(overlap)}")
    for kind, names in found.items():
        if len(set(names)) != len(names):
            raise RunError(f"a {kind} name is declared twice")
    return Declared(tuple(found["figures"]), tuple(found["may_fail"]), tuple(found["tables"]), tuple(sorted(set(stops))))


def prepare_folder(folder):
    """Empty the run folder and lay the kit's .spiceinit with one thread beside the deck."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    source = kit.spiceinit()
    if not source.is_file():
        raise kit.KitError(f"the kit's .spiceinit is missing at {source}")
    text = source.read_text().rstrip("\n") + "\nset num_threads=1\n"
    (folder / ".spiceinit").write_text(text)


def retries(log):
    """The transients that the deck ran again after a stop short of its judged window."""
    return sum(1 for line in log.splitlines() if RETRY.match(line.strip()))


def stopped_only(log, declared):
    """Whether a log holds transients stopped at their stop time, or short of it as often as the deck ran
    one again, and no other non-convergence."""
    found = [line for line in log.splitlines() if NO_CONVERGENCE.search(line)]
    early = [line for line in found if not stopped_at_end(line, declared.stops)]
    return (bool(found) and all(STOPPED_AT.search(line) for line in early)
            and len(early) <= retries(log))


def check_log(log, declared, deck="deck.sp"):
    """Return the declared figures of an ngspice log, raising on anything untrusted."""
    values = {}
    after_stop = []
    retried = retries(log)
    for number, line in enumerate(log.splitlines(), start=1):
        # pass over the lines that ngspice prints after a stop at the stop time, in their order
        if after_stop and line.strip() == after_stop[0]:
            after_stop.pop(0)
            continue
        if line.strip():
            after_stop = []
        failed = None
        for pattern in FAILED_MEASURE:
            match = pattern.match(line)
            if match:
                failed = match.group(1)
        if failed is not None:
            if failed not in declared.may_fail:
                raise RunError(f"{deck}: measure {failed} failed and is not declared as one that may fail (log line {number})")
            continue
        if "checkvalid" in line and any(name in line.split() for name in declared.may_fail):
            continue
        if NO_CONVERGENCE.search(line):
            if not stopped_at_end(line, declared.stops):
                # a stop short of the stop time passes only where the deck ran that transient again
                if not (STOPPED_AT.search(line) and retried > 0):
                    raise RunError(f"{deck}: ngspice did not converge: {line.strip()}")
                retried -= 1
            after_stop = list(AFTER_STOP)
            continue
        if ERROR.search(line):
            raise RunError(f"{deck}: ngspice error: {line.strip()}")
        match = FIGURE.match(line)
        if match and match.group(1) in declared.figures:
            name, text = match.groups()
            if name in values:
                raise RunError(f"{deck}: figure {name} is printed twice")
            try:
                value = float(text)
            except ValueError:
                raise RunError(f"{deck}: figure {name} is garbled: {text!r}") from None
            if not math.isfinite(value):
                raise RunError(f"{deck}: figure {name} is not finite: {text}")
            values[name] = value
    missing = [name for name in declared.figures if name not in values]
    if missing:
        raise RunError(f"{deck}: figures missing from the log: {', '.join(missing)}")
    return values


def read_table(path):
    """Read a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise RunError(f"{path.name}: the deck wrote no such table")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise RunError(f"{path.name}: the table has no rows")
    names, rows = lines[0], lines[1:]
    columns = [[] for _ in names]
    for number, row in enumerate(rows, start=2):
        if len(row) != len(names):
            raise RunError(f"{path.name}:{number}: {len(row)} values for {len(names)} columns")
        for index, text in enumerate(row):
            try:
                value = float(text)
            except ValueError:
                raise RunError(f"{path.name}:{number}: garbled value {text!r}") from None
            if not math.isfinite(value):
                raise RunError(f"{path.name}:{number}: value {text} is not finite")
            columns[index].append(value)
    return {name: tuple(values) for name, values in zip(names, columns)}


def run(text, folder):
    """Run one deck in a run folder and return its figures, its tables and ngspice's CPU seconds."""
    declared = declarations(text)
    if shutil.which("ngspice") is None:
        raise NgspiceMissing("ngspice is not on PATH; install ngspice 45 or put it on PATH")
    folder = Path(folder)
    prepare_folder(folder)
    (folder / "deck.sp").write_text(text)
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(kit.pdk_root()), OMP_NUM_THREADS="1")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    done = subprocess.run(
        ["ngspice", "-b", "deck.sp"], cwd=folder, env=env, capture_output=True, text=True, stdin=subprocess.DEVNULL
    )
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    log = done.stdout + done.stderr
    (folder / "deck.log").write_text(log)
    if done.returncode != 0 and not (done.returncode == 1 and stopped_only(log, declared)):
        tail = " | ".join(log.strip().splitlines()[-3:])
        raise RunError(f"{folder / 'deck.sp'}: ngspice exited with {done.returncode}: {tail}")
    figures = check_log(log, declared, deck=str(folder / "deck.sp"))
    tables = {name: read_table(folder / name) for name in declared.tables}
    return {"figures": figures, "tables": tables, "cpu": cpu}
