# State group, pin functions and clock-gate attributes

import itertools

from ifsense.arcs import logic
from ifsense.arcs.behaviour import _outputs, _quiet
from ifsense.arcs.roles import RoleError
from ifsense.netlist import simulate

DATA_ROLES = {
    "flip-flop": ("scan_select", "scan_data", "data"),
    "latch": ("data",),
    "clock-gate": ("enable", "test_enable"),
}
VALUE = {"0": "L", "1": "H"}


def related(found):
    """The pin whose edge captures data: the clock, or the enable of a latch."""
    return found.pins("enable")[0] if found.kind == "latch" else found.pins("clock")[0]


def active_level(found, facts):
    """The level of the related pin that stores: the active clock edge, the open latch, a clock gate's high phase."""
    if found.kind == "flip-flop":
        return 1 if facts["edge"] == "rising" else 0
    return facts["transparent"] if found.kind == "latch" else 1


def data_pins(found):
    """Inputs that feed the stored value, in role order, then port order."""
    order = DATA_ROLES.get(found.kind, ())
    return [pin for role in order for pin in found.circuit.inputs if found.roles[pin]["role"] == role]


def inactive(found, skip=()):
    """Levels that leave every asynchronous pin but those skipped inactive."""
    return {pin: 1 - found.roles[pin]["active"] for pin in found.pins("asynchronous") if pin not in skip}


def assignments(names):
    return [dict(zip(names, levels)) for levels in itertools.product((0, 1), repeat=len(names))]


def outputs(found, facts):
    """{output: True where it carries the stored value, False where it carries its complement}."""
    return {port: port in facts["positive"] for port in found.circuit.outputs}


def _active_expression(found, kind):
    terms = [f"{'' if found.roles[pin]['active'] else '!'}{pin}"
             for pin in found.pins("asynchronous") if found.roles[pin].get("kind") == kind]
    return " | ".join(terms) or None


def _captured(found, facts, levels):
    """The value an active edge (or an open latch) stores for the given data levels."""
    true = facts["positive"][0]
    if found.kind == "flip-flop":
        active = active_level(found, facts)
        clock = related(found)
        vectors = [{**_quiet(found), **inactive(found), clock: 1 - active, **levels}, {clock: active}]
        value = _outputs(found, vectors)[-1][true]
    elif found.kind == "latch":
        vectors = [{**_quiet(found), **inactive(found), related(found): facts["transparent"], **levels}]
        value = _outputs(found, vectors)[-1][true]
    else:
        clock = related(found)
        value = _outputs(found, [{clock: 0, **levels}, {clock: 1}])[-1][true]
    if value not in "01":
        raise RoleError(f"{found.cell}: the stored value is {value} for {levels} at switch level")
    return int(value)


def stored_function(found, facts):
    """Truth table and expression of the stored value over the data pins."""
    names = data_pins(found)
    table = {}
    for levels in assignments(names):
        table[tuple(levels[name] for name in names)] = _captured(found, facts, levels)
    ones = {key for key, value in table.items() if value}
    return names, table, logic.expression(names, ones)


def both_asserted(found, facts):
    """Outputs with every clear and preset pin asserted together, at both clock levels."""
    clock = related(found)
    active = active_level(found, facts)
    names = data_pins(found)
    load = dict(zip(names, [0] * len(names)))
    asserted = {pin: found.roles[pin]["active"] for pin in found.pins("asynchronous")}
    vectors = [
        {**_quiet(found), **inactive(found), clock: 1 - active, **load},
        {clock: active},
        asserted,
        {clock: 1 - active},
        {clock: active},
    ]
    return vectors, _outputs(found, vectors)


def _clear_preset_vars(found, facts):
    vectors, seen = both_asserted(found, facts)
    settled = seen[2:]
    values = {}
    for port, positive in outputs(found, facts).items():
        column = {step[port] for step in settled}
        if len(column) != 1 or column <= {"X"}:
            raise RoleError(f"{found.cell}: with every clear and preset asserted, {port} is {sorted(column)} at switch level")
        values[port] = column.pop()
    true = facts["positive"][0]
    inverted = [port for port, positive in outputs(found, facts).items() if not positive]
    var2 = values[inverted[0]] if inverted else None
    return VALUE[values[true]], VALUE[var2] if var2 is not None else None


def _clock_gate_kind(found, names):
    tests = found.pins("test_enable")
    if not tests:
        return "latch_posedge"
    if all(pin in names for pin in tests):
        return "latch_posedge_precontrol"
    raise RoleError(f"{found.cell}: the test enable does not reach the stored enable, so the cell is no precontrol gate")


def _gate_runs(found):
    """All nets of a clock gate with CLK low and then high, after loading the first enable at 0 and at 1."""
    clock = related(found)
    enables = data_pins(found)
    runs = {}
    for stored in (0, 1):
        levels = {pin: stored if number == 0 else 0 for number, pin in enumerate(enables)}
        runs[stored] = simulate.run(found.circuit, found.stages, [{clock: 0, **levels}, {clock: 1}])
    return runs


def _gate_function(found, runs):
    """GCLK over the clock and the stored enable."""
    clock = related(found)
    port = found.circuit.outputs[0]
    table = {}
    for stored, states in runs.items():
        for clock_level in (0, 1):
            value = states[clock_level][port]
            if value not in "01":
                raise RoleError(f"{found.cell}: {port} is {value} with {clock} {clock_level} and the enable stored {stored}")
            table[(clock_level, stored)] = int(value)
    return logic.expression([clock, "IQ"], {key for key, value in table.items() if value})


def state_node(found, runs):
    """The loop net that holds the stored enable of a clock gate (1 when the enable was 1)."""
    loop_nets = sorted({net for loop in found.loops for net in loop.nets})
    nodes = [net for net in loop_nets if runs[0][-1][net] == "0" and runs[1][-1][net] == "1"]
    if not nodes:
        raise RoleError(f"{found.cell}: no loop net holds the stored enable")
    return nodes[0]


def describe(found, facts):
    """The state group, clock-gate kind and pin entries of a sequential cell."""
    names, table, stored = stored_function(found, facts)
    clock = related(found)
    group = {"kind": "ff" if found.kind == "flip-flop" else "latch", "variables": ["IQ", "IQN"], "functions": {}}
    functions = group["functions"]
    gate_kind = node = gate_function = None
    if found.kind == "flip-flop":
        functions["next_state"] = stored
        functions["clocked_on"] = clock if facts["edge"] == "rising" else f"!{clock}"
    elif found.kind == "latch":
        functions["data_in"] = stored
        functions["enable"] = clock if facts["transparent"] else f"!{clock}"
    else:
        functions["data_in"] = stored
        functions["enable"] = f"!{clock}"
        gate_kind = _clock_gate_kind(found, logic.variables(stored))
        runs = _gate_runs(found)
        node, gate_function = state_node(found, runs), _gate_function(found, runs)
    for kind in ("clear", "preset"):
        expression = _active_expression(found, kind)
        if expression:
            functions[kind] = expression
    if "clear" in functions and "preset" in functions:
        var1, var2 = _clear_preset_vars(found, facts)
        functions["clear_preset_var1"] = var1
        if var2 is None:
            var2 = {"L": "H", "H": "L"}[var1]
            found.assumptions.append("clear_preset_var2 is taken as the complement of var1, because the cell has no inverted output")
        functions["clear_preset_var2"] = var2

    # pins in port order
    pins = {}
    gate_roles = {"clock": "clock", "enable": "enable", "test_enable": "test"}
    for pin in found.circuit.inputs:
        role = found.roles[pin]["role"]
        entry = {"direction": "input", "function": None, "clock": pin == clock, "clock_gate": None}
        if gate_kind:
            entry["clock_gate"] = gate_roles.get(role)
        pins[pin] = entry
    for port, positive in outputs(found, facts).items():
        if gate_kind:
            pins[port] = {"direction": "output", "function": gate_function, "clock": False, "clock_gate": "out"}
        else:
            pins[port] = {"direction": "output", "function": "IQ" if positive else "IQN", "clock": False, "clock_gate": None}
    return {"group": group, "clock_gating_integrated_cell": gate_kind, "pins": pins, "state_node": node,
            "stored": {"names": names, "ones": sorted(key for key, value in table.items() if value), "expression": stored}}
