# Arc identities of a Liberty file

import re
from functools import lru_cache
from pathlib import Path

from liberty.parser import parse_liberty
from liberty.types import ArithExpression, EscapedString

STORAGE_KINDS = ("ff", "latch", "statetable")
CLOCK_GATE_ROLES = (
    ("clock_gate_clock_pin", "clock"),
    ("clock_gate_enable_pin", "enable"),
    ("clock_gate_test_pin", "test"),
    ("clock_gate_out_pin", "out"),
)
CONTINUATION = re.compile(r"\\[ \t]*\r?\n")


class LibertyError(Exception):
    pass


def text(value):
    """Return an attribute value or group argument as plain text without quotes."""
    # The parser keeps quoted strings and unquoted expressions as objects whose str() adds quotes
    if isinstance(value, (EscapedString, ArithExpression)):
        return str(value.value)
    if isinstance(value, list):
        return ", ".join(text(item) for item in value)
    return str(value)


@lru_cache(maxsize=4)
def _parsed(resolved, modified):
    return parse_liberty(Path(resolved).read_text())


def read(path):
    """Parse a Liberty file, once for each modification of it."""
    # Resolve and stamp the file
    try:
        resolved = Path(path).resolve(strict=True)
        modified = resolved.stat().st_mtime_ns
    except OSError as error:
        raise LibertyError(f"{path}: cannot open ({error.strerror or error})") from None

    # Parse it, with every parser failure made one line
    try:
        library = _parsed(str(resolved), modified)
    except (OSError, UnicodeDecodeError) as error:
        raise LibertyError(f"{path}: cannot read ({error})") from None
    except Exception as error:
        message = " ".join(str(error).split()) or type(error).__name__
        raise LibertyError(f"{path}: cannot parse ({message})") from None

    if library.group_name != "library":
        raise LibertyError(f"{path}: no library group (the file holds a {library.group_name} group)")
    return library


def library_name(path):
    library = read(path)
    if not library.args:
        raise LibertyError(f"{path}: the library group has no name")
    return text(library.args[0])


def _attribute(group, name, where):
    values = group.get_attributes(name)
    if not values:
        return None
    if len(values) > 1:
        raise LibertyError(f"{where}: {name} is given {len(values)} times")
    return text(values[0])


def _flag(value):
    return value is not None and value.lower() == "true"


def _cell(library, path, cell):
    found = [group for group in library.get_groups("cell") if group.args and text(group.args[0]) == cell]
    if not found:
        raise LibertyError(f"{path}: no cell {cell}")
    if len(found) > 1:
        raise LibertyError(f"{path}: cell {cell} is given {len(found)} times")
    return found[0]


def _table(source, inputs, states, where):
    # Join the continuation lines, then split rows on commas and fields on colons
    rows = []
    for line in CONTINUATION.sub(" ", source).split(","):
        row = " ".join(line.split())
        if not row:
            continue
        values = [field.split() for field in row.split(":")]
        if [len(field) for field in values] != [inputs, states, states]:
            raise LibertyError(
                f"{where}: statetable row '{row}' does not hold {inputs} inputs, "
                f"{states} current states and {states} next states"
            )
        rows.append(values)
    return rows


def _storage(group, where):
    kind = group.group_name
    where = f"{where}, {kind} group"
    arguments = [text(argument) for argument in group.args]
    names = dict.fromkeys(attribute.name for attribute in group.attributes if attribute.name != "table")
    functions = {name: _attribute(group, name, where) for name in names}

    if kind != "statetable":
        return {"kind": kind, "variables": arguments, "functions": functions}

    # Split the statetable's inputs and states
    if len(arguments) != 2:
        raise LibertyError(f"{where}: expected two arguments, inputs and states, found {len(arguments)}")
    inputs = arguments[0].split()
    variables = arguments[1].split()
    source = _attribute(group, "table", where)
    if source is None:
        raise LibertyError(f"{where}: no table")
    return {
        "kind": kind,
        "variables": variables,
        "functions": functions,
        "inputs": inputs,
        "table": _table(source, len(inputs), len(variables), where),
    }


def _pin(group, where):
    roles = [role for name, role in CLOCK_GATE_ROLES if _flag(_attribute(group, name, where))]
    if len(roles) > 1:
        raise LibertyError(f"{where}: more than one clock gate role ({', '.join(roles)})")
    return {
        "direction": _attribute(group, "direction", where),
        "function": _attribute(group, "function", where),
        "state_function": _attribute(group, "state_function", where),
        "internal_node": _attribute(group, "internal_node", where),
        "clock": _flag(_attribute(group, "clock", where)),
        "clock_gate": roles[0] if roles else None,
    }


def _arcs(group, pin, where):
    arcs = []
    for timing in group.get_groups("timing"):
        related = _attribute(timing, "related_pin", where)
        if related is None or not related.split():
            raise LibertyError(f"{where}: timing group without related_pin")
        timing_type = _attribute(timing, "timing_type", where) or "combinational"
        sense = _attribute(timing, "timing_sense", where)
        when = _attribute(timing, "when", where)
        for related_pin in related.split():
            arcs.append({
                "pin": pin,
                "related_pin": related_pin,
                "timing_type": timing_type,
                "timing_sense": sense,
                "when": when,
            })
    return arcs


def identity(path, cell):
    """Return the storage group, pins and timing arcs of a cell, without any table values."""
    group = _cell(read(path), path, cell)
    where = f"{path}: cell {cell}"

    # Find the one storage group
    storage = [child for child in group.groups if child.group_name in STORAGE_KINDS]
    if len(storage) > 1:
        kinds = ", ".join(child.group_name for child in storage)
        raise LibertyError(f"{where}: more than one ff, latch or statetable group is not supported ({kinds})")

    # Collect pins and arcs in file order
    # Only the cell's own pin groups count, so the copies inside test_cell are left out.
    pins = {}
    arcs = []
    for child in group.get_groups("pin"):
        for argument in child.args:
            name = text(argument)
            pin_where = f"{where}, pin {name}"
            if name in pins:
                raise LibertyError(f"{pin_where}: pin is given twice")
            pins[name] = _pin(child, pin_where)
            arcs.extend(_arcs(child, name, pin_where))

    return {
        "cell": cell,
        "clock_gating_integrated_cell": _attribute(group, "clock_gating_integrated_cell", where),
        "group": _storage(storage[0], where) if storage else None,
        "pins": pins,
        "arcs": arcs,
    }
