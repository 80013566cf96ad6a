# Switch-level simulation of a cell

import itertools

from ifsense.netlist.stages import TRANSMISSION


class SimulationError(Exception):
    pass


def _merge(values):
    values = set(values)
    return values.pop() if len(values) == 1 and values <= {"0", "1"} else "X"


def _outcomes(stage, output, values):
    """Values a stage gives for the known levels of its inputs, trying both levels of each X."""
    unknown = [position for position, net in enumerate(stage.inputs) if values.get(net, "X") not in ("0", "1")]
    base = [int(values[net]) if position not in unknown else 0 for position, net in enumerate(stage.inputs)]
    found = set()
    for levels in itertools.product((0, 1), repeat=len(unknown)):
        assignment = list(base)
        for position, level in zip(unknown, levels):
            assignment[position] = level
        value = stage.tables[output].get(tuple(assignment))
        if value is not None:
            found.add(value)
    return found


def _gate_state(by_name, stage, values):
    """A transmission gate is 'on', 'off' or 'maybe' for the levels of its gates."""
    states = []
    for name in stage.devices:
        transistor = by_name[name]
        level = values.get(transistor.gate, "X")
        states.append(None if level == "X" else transistor.conducts(int(level)))
    if True in states:
        return "on"
    return "off" if all(state is False for state in states) else "maybe"


def settle(circuit, stages, levels, state=None):
    """Settle every net for input levels ('0', '1', 'X'), starting from a stored state."""
    values = {net: "X" for net in set(circuit.gates_of) | set(circuit.channels_of)}
    values.update(state or {})
    values[circuit.power], values[circuit.ground] = "1", "0"
    for pin in circuit.inputs:
        values[pin] = levels.get(pin, "X")
    gates = [stage for stage in stages if stage.kind == TRANSMISSION]
    logic = [stage for stage in stages if stage.kind != TRANSMISSION]
    limit = 4 * len(values) + 10
    by_name = {transistor.name: transistor for transistor in circuit.transistors}

    # update each net in place, stage outputs in the order of their stages
    driver = {output: stage for stage in logic for output in stage.outputs}
    order = [output for stage in logic for output in stage.outputs]
    order += sorted(net for net in values if net not in driver and net not in circuit.supplies and net not in circuit.inputs)
    for _ in range(limit):
        changed = False
        for net in order:
            outcomes = _outcomes(driver[net], net, values) if net in driver else {"Z"}

            # Copies of one net can disagree for a moment while they settle, so wait for them
            if not outcomes:
                changed = True
                continue
            possible = {value for value in outcomes if value != "Z"}
            if "Z" in outcomes:
                passed = False
                for stage in gates:
                    if net in stage.ends:
                        other = stage.ends[1] if stage.ends[0] == net else stage.ends[0]
                        gate = _gate_state(by_name, stage, values)
                        if gate != "off":
                            possible.add(values[other])
                            passed = passed or gate == "on"
                if not passed:
                    possible.add(values[net])
            value = _merge(possible)
            if value != values[net]:
                values[net] = value
                changed = True
        if not changed:
            return values
    raise SimulationError(f"{circuit.name}: the nets did not settle in {limit} passes")


def run(circuit, stages, vectors, state=None):
    """Apply input vectors in turn; return the settled nets after each."""
    levels, found = {}, []
    for vector in vectors:
        levels.update({pin: str(level) for pin, level in vector.items()})
        state = settle(circuit, stages, levels, state)
        found.append(state)
    return found
