# Discovered arc identities beside the shipped ones

import itertools
import re

from ifsense.arcs import logic
from ifsense.arcs.emit import label as arc_label

FUNCTIONS = ("next_state", "clocked_on", "clocked_on_also", "data_in", "enable", "enable_also", "clear", "preset")
VARIABLES = ("clear_preset_var1", "clear_preset_var2")
LATER = {"min_pulse_width", "minimum_period"}


ARC_KEYS = ("pin", "related_pin", "timing_type", "timing_sense", "when")


def identity(entry):
    """The comparable part of a discovery record (build/arcs/CELL.json)."""
    return {
        "cell": entry["cell"],
        "clock_gating_integrated_cell": entry["clock_gating_integrated_cell"],
        "group": entry["group"],
        "pins": entry["pins"],
        "arcs": [{key: arc[key] for key in ARC_KEYS} for arc in entry["arcs"]],
    }


def later_row(cell, arc):
    """The step-5 row of signoff/pending under which a shipped arc type stands, or None."""
    kind = arc["timing_type"]
    if kind in LATER:
        return "unbuilt:5:pulse-width"
    if kind.startswith(("recovery_", "removal_")):
        return f"unbuilt:5:recovery-removal:{cell}/{arc['pin']}"
    if kind.startswith("non_seq_"):
        return f"unbuilt:5:non-sequential:{cell}"
    return None


def _rename(group):
    """Map the state variables of a group to IQ and IQN."""
    if not group:
        return {}
    return dict(zip(group.get("variables", []), ("IQ", "IQN")))


def _same_function(mine, theirs, rename):
    if mine is None or theirs is None:
        return mine is None and theirs is None
    return logic.equivalent(mine, theirs, rename=rename)


def _statetable_next(group, levels):
    """Next state of a one-state statetable for input levels and the present state IQ."""
    for inputs, present, following in group["table"]:
        values = list(zip(group["inputs"], inputs)) + [("IQ", present[0])]
        unknown = [value for _, value in values if value not in ("L", "H", "-")]
        if unknown:
            raise logic.LogicError(f"statetable value {unknown[0]!r} is not L, H or -, which the comparison reads")
        if all(value == "-" or levels[name] == {"L": 0, "H": 1}[value] for name, value in values):
            return {"L": 0, "H": 1, "N": levels["IQ"]}.get(following[0])
    return None


def _latch_next(group, levels):
    functions = group["functions"]
    clear = logic.evaluate(functions["clear"], levels) if "clear" in functions else 0
    preset = logic.evaluate(functions["preset"], levels) if "preset" in functions else 0
    if clear or preset:
        return 0 if clear else 1
    if logic.evaluate(functions["enable"], levels):
        return logic.evaluate(functions["data_in"], levels)
    return levels["IQ"]


def _group_behaviour(mine, theirs):
    """Whether a latch group and a one-state statetable store alike; the count of assignments tried."""
    if mine["kind"] != "latch" or theirs["kind"] != "statetable" or len(theirs["variables"]) != 1:
        return None, 0
    names = list(theirs["inputs"]) + ["IQ"]
    used = set()
    for text in mine["functions"].values():
        if text not in ("L", "H", "N", "T", "X"):
            used |= set(logic.variables(text))
    if not used <= set(names):
        return False, 0
    count = 0
    for values in itertools.product((0, 1), repeat=len(names)):
        levels = dict(zip(names, values))
        count += 1
        if _latch_next(mine, levels) != _statetable_next(theirs, levels):
            return False, count
    return True, count


def _group_text(group):
    if not group:
        return "none"
    if group["kind"] == "statetable":
        return f"statetable ({' '.join(group['inputs'])} : {' '.join(group['variables'])})"
    return f"{group['kind']} ({', '.join(group['variables'])})"


def _pair(mine, theirs):
    """Pair arcs of one pin, related pin and type: equal `when` first, then in order."""
    pairs, left, right = [], list(mine), list(theirs)
    for arc in list(left):
        match = next((other for other in right if _same_function(arc["when"], other["when"], {})), None)
        if match is not None:
            pairs.append((arc, match))
            left.remove(arc)
            right.remove(match)
    while left and right:
        pairs.append((left.pop(0), right.pop(0)))
    pairs += [(arc, None) for arc in left] + [(None, arc) for arc in right]
    return pairs


def compare(mine, theirs):
    """Rows (label, discovered, shipped, difference or None) for one cell."""
    rows = []

    def row(label, discovered, shipped, difference):
        rows.append((label, discovered, shipped, difference))

    # state group and its functions
    group, other = mine["group"], theirs["group"]
    rename = _rename(other)
    if (group or {}).get("kind") == (other or {}).get("kind"):
        row("group kind", _group_text(group), _group_text(other), None)
        for name in FUNCTIONS + VARIABLES:
            first = (group or {}).get("functions", {}).get(name)
            second = (other or {}).get("functions", {}).get(name)
            if first is None and second is None:
                continue
            same = first == second if name in VARIABLES else _same_function(first, second, rename)
            row(f"group {name}", first or "-", second or "-", None if same else f"{name} is {first or 'absent'} here and "
                f"{second or 'absent'} in the shipped library")
    else:
        same, count = _group_behaviour(group, other) if group and other else (None, 0)
        kinds = f"the state group is {_group_text(group)} here and {_group_text(other)} in the shipped library"

        # a group that stores alike differs in form only, once Yosys has read both forms
        if same:
            difference = ("form", f"{kinds}; the next state agrees on all {count} assignments of inputs and state", None)
        else:
            difference = kinds + (f"; the next state differs at assignment {count}" if same is False else "")
        row("group kind", _group_text(group), _group_text(other), difference)
        for name, text in ((group or {}).get("functions") or {}).items():
            row(f"group {name}", text, "-", None)
    first, second = mine["clock_gating_integrated_cell"], theirs["clock_gating_integrated_cell"]
    if first or second:
        row("clock_gating_integrated_cell", first or "-", second or "-",
            None if first == second else f"clock_gating_integrated_cell is {first} here and {second} in the shipped library")

    # pins, with a statetable's internal node read as IQ
    shipped_pins = {name: pin for name, pin in theirs["pins"].items() if pin["direction"] != "internal"}
    for name in list(mine["pins"]) + [name for name in shipped_pins if name not in mine["pins"]]:
        pin, shipped = mine["pins"].get(name), shipped_pins.get(name)
        if pin is None or shipped is None:
            row(f"pin {name}", "present" if pin else "-", "present" if shipped else "-",
                f"pin {name} is {'only here' if pin else 'only in the shipped library'}")
            continue
        if pin["direction"] != shipped["direction"]:
            row(f"{name} direction", pin["direction"], shipped["direction"], f"{name} is {pin['direction']} here and "
                f"{shipped['direction']} in the shipped library")
        function = shipped.get("function") or shipped.get("state_function")
        if pin.get("function") or function:
            same = _same_function(pin.get("function"), function, rename)
            row(f"{name} function", pin.get("function") or "-", function or "-",
                None if same else f"{name} computes {pin.get('function')} here and {function} in the shipped library")
        if pin.get("clock_gate") or shipped.get("clock_gate"):
            same = pin.get("clock_gate") == shipped.get("clock_gate")
            row(f"{name} clock_gate", pin.get("clock_gate") or "-", shipped.get("clock_gate") or "-",
                None if same else f"{name} is clock-gate pin {pin.get('clock_gate')} here and {shipped.get('clock_gate')} "
                f"in the shipped library")

    # timing arcs by pin, related pin and type
    groups = {}
    for side, arcs in ((0, mine["arcs"]), (1, theirs["arcs"])):
        for arc in arcs:
            groups.setdefault((arc["pin"], arc["related_pin"], arc["timing_type"]), ([], []))[side].append(arc)
    for key, (first_arcs, second_arcs) in groups.items():
        single = len(first_arcs) == len(second_arcs) == 1
        for arc, shipped in _pair(first_arcs, second_arcs):
            label = arc_label({**(arc or shipped), "when": None} if single else arc or shipped)
            if arc is None:
                later = later_row(mine["cell"], shipped)
                row(label, "-", shipped["timing_sense"] or "", ("later", later) if later else
                    f"{label} is only in the shipped library")
            elif shipped is None:
                row(label, arc["timing_sense"] or "", "-", f"{label} is only here")
            else:
                problems = []
                if arc["timing_sense"] != shipped["timing_sense"]:
                    problems.append(f"timing_sense {arc['timing_sense']} here and {shipped['timing_sense']} in the shipped library")
                if not _same_function(arc["when"], shipped["when"], rename):
                    problems.append(f"when {arc['when'] or 'absent'} here and {shipped['when'] or 'absent'} in the shipped library")
                text = f"{arc['timing_sense'] or ''} {('when ' + arc['when']) if arc['when'] else ''}".strip()
                shipped_text = f"{shipped['timing_sense'] or ''} {('when ' + shipped['when']) if shipped['when'] else ''}".strip()
                row(label, text or "-", shipped_text or "-", f"{label}: {', '.join(problems)}" if problems else None)
    return rows


def listed(cell, label, rows):
    """A miss:discovery row of the cell whose reason names the label as a whole.

    D/CLK setup_rising is not named by SCD/CLK setup_rising, and Q/CLK rising_edge is not named by
    Q/CLK rising_edge when SCE.
    """
    reason = dict(rows).get(f"miss:discovery:{cell}")
    return reason is not None and re.search(rf"(?<![\w/]){re.escape(label)}(?!\w| when)", reason) is not None


def show_forms(rows, show):
    """The rows with each difference of form given what show() says Yosys did with both forms."""
    return [(label, discovered, shipped,
             ("form", difference[1], show()) if isinstance(difference, tuple) and difference[0] == "form" else difference)
            for label, discovered, shipped, difference in rows]


def report(cell, library, rows, pending_rows):
    """Lines to print and the count of differences that signoff/pending does not hold."""
    keys = dict(pending_rows)
    width = max(len(label) for label, *_ in rows)
    lines = [f"{cell}: discovered against {library}",
             f"  {'item':<{width}}  {'discovered':<28}  {'shipped':<28}  result"]
    differences, unlisted = [], 0
    for label, discovered, shipped, difference in rows:
        if difference is None:
            result = "same"
        elif isinstance(difference, str):
            covered = listed(cell, label, pending_rows)
            result = "differs, listed" if covered else "differs, NOT LISTED"
            unlisted += not covered
            differences.append(f"difference: {cell}: {difference} "
                               f"({'listed' if covered else 'not listed'} as miss:discovery:{cell})")
        elif difference[0] == "later":
            result = f"later: {difference[1]}" if difference[1] in keys else f"later, NOT LISTED: {difference[1]}"
            if difference[1] not in keys:
                unlisted += 1
                differences.append(f"difference: {cell}: {label} stands under no row {difference[1]}")
        elif difference[2] is None:
            result = "form, NOT SHOWN"
            unlisted += 1
            differences.append(f"difference: {cell}: {difference[1]}, but Yosys has not read both forms")
        else:
            result = "form"
            differences.append(f"form: {cell}: {difference[1]}; {difference[2]}")
        lines.append(f"  {label:<{width}}  {discovered:<28}  {shipped:<28}  {result}")
    return lines + differences, unlisted
