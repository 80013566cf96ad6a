# Yosys on both forms of a state group

import re
import shutil
import subprocess
import tempfile
from pathlib import Path

COMMANDS = ("read_liberty", "read_liberty -lib")
COMPLAINT = re.compile(r"\b(Warning|Error|ERROR)\b")
TOKENS = re.compile(r'/\*.*?\*/|"(?:\\.|[^"\\])*"|[{}]', re.DOTALL)


class FormError(Exception):
    pass


def cell_library(library, cell):
    """The header of a library with one of its cells, as the text of a Liberty file."""
    text = Path(library).read_text()
    first = re.search(r"^[ \t]*cell\s*\(", text, re.MULTILINE)
    start = re.search(rf'^[ \t]*cell\s*\(\s*"?{re.escape(cell)}"?\s*\)\s*{{', text, re.MULTILINE)
    if first is None or start is None:
        raise FormError(f"{library}: no cell {cell} to give Yosys")

    # match the braces of the cell, skipping comments and strings
    depth = 0
    for token in TOKENS.finditer(text, start.end() - 1):
        depth += {"{": 1, "}": -1}.get(token.group(), 0)
        if depth == 0:
            return f"{text[:first.start()]}{text[start.start():token.end()]}\n}}\n"
    raise FormError(f"{library}: cell {cell} has no closing brace")


def read(path, command):
    """Run one Yosys command on a Liberty file; the outcome is reads, warns on or stops on, with the first complaint."""
    if shutil.which("yosys") is None:
        raise FormError("yosys is not on PATH, so no state group can be shown to be a difference of form")
    path = Path(path)
    try:
        done = subprocess.run(["yosys", "-p", f"{command} {path.name}"], cwd=path.parent, capture_output=True,
                              text=True, timeout=120, stdin=subprocess.DEVNULL)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise FormError(f"yosys {command} {path} did not finish: {error}") from None
    complaints = [line.strip() for line in (done.stdout + done.stderr).splitlines() if COMPLAINT.search(line)]
    if done.returncode != 0:
        return "stops on", complaints[0].rstrip(".") if complaints else f"exit code {done.returncode}"
    if complaints:
        return "warns on", complaints[0].rstrip(".")
    return "reads", None


def shown(cell, ours, library):
    """Run Yosys on the discovered form (ours) and on the cell of the shipped library, and say what it did."""
    ours = Path(ours)
    if not ours.is_file():
        raise FormError(f"{ours}: no Liberty of the discovered form of {cell} to give Yosys")
    with tempfile.TemporaryDirectory(prefix="ifsense-forms-") as folder:
        shipped = Path(folder) / f"{cell}.lib"
        shipped.write_text(cell_library(library, cell))
        clauses, read_both = [], True
        for command in COMMANDS:
            outcome, complaint = read(ours, command)
            if outcome != "reads":
                raise FormError(f"{cell}: Yosys {command} {outcome} the discovered form in {ours} ({complaint}), "
                                f"so its state group is no form that Yosys reads")
            outcome, complaint = read(shipped, command)
            if outcome == "reads":
                clauses.append(f"{command} reads both")
            else:
                read_both = False
                clauses.append(f"{command} reads this form and {outcome} the shipped one ({complaint})")
    sentence = f"Yosys {clauses[0]}, and {clauses[1]}"
    return sentence + (", so either form serves and the difference is of form only" if read_both else "")
