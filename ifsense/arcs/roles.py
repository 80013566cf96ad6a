# Pin roles from topology

import re
from collections import deque
from dataclasses import dataclass, field

from ifsense.netlist import loops as loop_search
from ifsense.netlist.stages import (
    CONDITIONAL, MULTIPLEXER, STATIC, TRANSMISSION, check_transmission_gates, copies, find_stages,
)

TEST_PIN = re.compile(r"^(SCE|SE|TE|SCD|SD|SI|TI)$", re.IGNORECASE)


class RoleError(Exception):
    pass


@dataclass
class Discovery:
    cell: str
    circuit: object
    stages: list
    loops: list
    kind: str = "combinational"
    roles: dict = field(default_factory=dict)
    outputs: dict = field(default_factory=dict)
    assumptions: list = field(default_factory=list)

    def pins(self, role):
        return [pin for pin, entry in self.roles.items() if entry["role"] == role]


def _controlled(stage, pin_copies, loop_nets):
    """A conditional element is controlled by a pin where the pin's level decides which drivers can float."""
    if stage.kind == TRANSMISSION:
        return all(gate in pin_copies for gate in stage.inputs)
    shared = [net for net in stage.inputs if net in pin_copies]
    if not shared:
        return False
    phases = []
    for level in (0, 1):
        floating = []
        for output in stage.outputs:
            if output not in loop_nets:
                continue
            for driver in stage.driver_tables[output]:
                floating.append(any(
                    value == "Z"
                    for assignment, value in driver.items()
                    if all(assignment[stage.inputs.index(net)] == level ^ pin_copies[net] for net in shared)
                ))
        phases.append(tuple(floating))
    return phases[0] != phases[1]


def _forces(stage, output, pin_copies, level, held):
    """The single value a static stage's output takes for one pin level, whatever the other inputs; else None."""
    values = set()
    for assignment, value in stage.tables[output].items():
        fits = True
        for net, parity in pin_copies.items():
            if net in stage.inputs and assignment[stage.inputs.index(net)] != level ^ parity:
                fits = False
        for net, wanted in held.items():
            if net in stage.inputs and assignment[stage.inputs.index(net)] != wanted:
                fits = False
        if fits:
            values.add(value)
    return values.pop() if len(values) == 1 else None


def _selection(stage, output, pin_copies, pins_of):
    """For a 2:1 selection, return {select level: the one other pin the output follows}."""
    chosen = {}
    others = [net for net in stage.inputs if net not in pin_copies]
    for level in (0, 1):
        follows = []
        for net in others:
            position = stage.inputs.index(net)
            for assignment, value in stage.tables[output].items():
                if any(assignment[stage.inputs.index(c)] != level ^ p for c, p in pin_copies.items() if c in stage.inputs):
                    continue
                flipped = assignment[:position] + (1 - assignment[position],) + assignment[position + 1:]
                if flipped in stage.tables[output] and stage.tables[output][flipped] != value:
                    follows.append(net)
                    break
        if len(follows) != 1 or follows[0] not in pins_of:
            return None
        chosen[level] = pins_of[follows[0]]
    return chosen if chosen[0] != chosen[1] else None


def _forward(stages, starts, allowed):
    """Nets reached from the start nets through the allowed stages."""
    seen, queue = set(starts), deque(starts)
    while queue:
        net = queue.popleft()
        for stage in stages:
            if stage.index in allowed and net in stage.inputs:
                for output in stage.outputs:
                    if output not in seen:
                        seen.add(output)
                        queue.append(output)
    return seen


def discover(circuit):
    """Find stages, storage loops and the role of every pin by the ordered rules."""
    stages = find_stages(circuit)
    check_transmission_gates(circuit, stages)
    loops = loop_search.storage_loops(stages)
    found = Discovery(circuit.name, circuit, stages, loops)
    if not loops:
        found.kind = "combinational"
        for pin in circuit.inputs:
            found.roles[pin] = {"role": "input", "rule": None}
        for port in circuit.outputs:
            found.outputs[port] = {"storage": None, "inversions": None}
        return found

    by_index = {stage.index: stage for stage in stages}
    loop_nets = {net for loop in loops for net in loop.nets}
    in_loops = {index for loop in loops for index in loop.stages}
    pin_copies = {pin: copies(stages, pin) for pin in circuit.inputs}
    pins_of = {net: pin for pin in circuit.inputs for net in pin_copies[pin]}

    # rule 1: the clock controls every conditional element of the loops
    conditional = [by_index[index] for index in sorted(in_loops) if by_index[index].kind in CONDITIONAL]
    clocks = [pin for pin in circuit.inputs
              if all(_controlled(stage, pin_copies[pin], loop_nets) for stage in conditional)]
    if len(clocks) != 1:
        raise RoleError(f"{circuit.name}: {len(clocks)} inputs ({', '.join(clocks) or 'none'}) control every conditional element of the loops")
    clock = clocks[0]
    found.roles[clock] = {"role": "clock", "rule": 1, "copies": pin_copies[clock]}

    # rule 2: a pin level that forces a loop node through a static stage
    held = {}
    progress = True
    while progress:
        progress = False
        for pin in circuit.inputs:
            if pin in found.roles:
                continue
            for loop in loops:
                for index in loop.stages:
                    stage = by_index[index]
                    if stage.kind != STATIC or not set(pin_copies[pin]) & set(stage.inputs):
                        continue
                    output = next(net for net in stage.outputs if net in loop.nets)
                    for level in (0, 1):
                        value = _forces(stage, output, pin_copies[pin], level, held)
                        if value is not None and pin not in found.roles:
                            found.roles[pin] = {"role": "asynchronous", "rule": 2, "active": level,
                                                "forces": {"net": output, "value": int(value)}}
                            for net, parity in pin_copies[pin].items():
                                held[net] = (1 - level) ^ parity
                            progress = True

    # rule 3: the select of a 2:1 selection in front of a loop
    for pin in circuit.inputs:
        if pin in found.roles:
            continue
        for stage in stages:
            if stage.kind == TRANSMISSION or not set(pin_copies[pin]) & set(stage.inputs):
                continue
            for output in stage.outputs:
                chosen = _selection(stage, output, pin_copies[pin], pins_of)
                if chosen and all(other not in found.roles for other in chosen.values()):
                    scan = [level for level in (0, 1) if TEST_PIN.match(chosen[level])]
                    if len(scan) != 1:
                        raise RoleError(f"{circuit.name}: {pin} selects {chosen[0]} or {chosen[1]}, and neither name is a scan pin")
                    level = scan[0]
                    found.roles[pin] = {"role": "scan_select", "rule": 3, "active": level}
                    found.roles[chosen[level]] = {"role": "scan_data", "rule": 3}
                    found.roles[chosen[1 - level]] = {"role": "data", "rule": 3}
                    found.assumptions.append(
                        f"{chosen[level]} is taken as scan data and {pin} as active {'high' if level else 'low'} "
                        f"by pin name, because the selection is symmetric"
                    )

    # rule 4: data reaches a loop's input element through logic the clock does not control
    clock_stages = {stage.index for stage in stages if set(stage.inputs) & set(pin_copies[clock])}
    entry_nets = set()
    for stage in stages:
        if stage.index in in_loops or stage.kind not in CONDITIONAL:
            continue
        if stage.kind == TRANSMISSION:
            if set(stage.ends) & loop_nets:
                entry_nets |= set(stage.ends) - loop_nets
        elif set(stage.outputs) & loop_nets:
            entry_nets |= set(stage.inputs) - set(pin_copies[clock])
    for stage in stages:
        if stage.index in in_loops and stage.kind == MULTIPLEXER:
            entry_nets |= set(stage.inputs) - set(pin_copies[clock]) - loop_nets
    free = {stage.index for stage in stages if stage.index not in clock_stages and stage.kind != TRANSMISSION}
    data = []
    for pin in circuit.inputs:
        if pin not in found.roles and _forward(stages, list(pin_copies[pin]), free) & entry_nets:
            data.append(pin)
            found.roles[pin] = {"role": "data", "rule": 4}

    # rule 5: a single loop is a latch, or a clock gate where the clock reaches an output past the stored value
    if len(loops) == 1:
        gating = {stage.index for stage in stages if stage.kind == STATIC}
        reached = _forward(stages, list(pin_copies[clock]), gating)
        gated = any(
            stage.kind == STATIC and set(stage.inputs) & loop_nets and set(stage.inputs) & set(pin_copies[clock])
            for stage in stages
        )
        if gated and set(reached) & set(circuit.outputs):
            found.kind = "clock-gate"
            enables = sorted(data)
            tests = [pin for pin in enables if TEST_PIN.match(pin)]
            if len(enables) == 2 and len(tests) != 1:
                tests = [enables[-1]]
                found.assumptions.append(f"{enables[-1]} is taken as the test enable and {enables[0]} as the enable by name order, "
                                         f"because the two enables are symmetric and neither is named as a test pin")
            elif len(enables) == 2:
                found.assumptions.append(f"{tests[0]} is taken as the test enable by pin name, because the two enables are symmetric")
            for pin in enables:
                found.roles[pin] = {"role": "test_enable" if pin in tests else "enable", "rule": 5}
        else:
            found.kind = "latch"
            found.roles[clock] = {"role": "enable", "rule": 5, "copies": pin_copies[clock]}
    else:
        found.kind = "flip-flop"

    unknown = [pin for pin in circuit.inputs if pin not in found.roles]
    if unknown:
        raise RoleError(f"{circuit.name}: no rule gives a role to {', '.join(unknown)}")

    # rule 6: outputs driven by static stages from a storage node
    static = {stage.index for stage in stages if stage.kind == STATIC}
    for port in circuit.outputs:
        sources = [net for net in loop_nets if port in _forward(stages, [net], static)]
        if not sources:
            raise RoleError(f"{circuit.name}: output {port} is driven from no storage node")
        found.outputs[port] = {"storage": sorted(sources)}
    return found

