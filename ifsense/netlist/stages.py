# Transmission gates, channel-connected stages and switch-level evaluation

import itertools
from collections import deque
from dataclasses import dataclass, field

from ifsense.netlist.spice import NetlistError

STATIC, CLOCKED, MULTIPLEXER, TRANSMISSION = "static", "clocked", "clocked-mux", "transmission-gate"
CONDITIONAL = {CLOCKED, MULTIPLEXER, TRANSMISSION}


@dataclass
class Stage:
    index: int
    kind: str
    devices: tuple
    inputs: tuple
    outputs: tuple
    ends: tuple = ()
    drivers: dict = field(default_factory=dict)
    tables: dict = field(default_factory=dict)
    driver_tables: dict = field(default_factory=dict)

    def function(self, output):
        """Return {assignment of inputs: value} of one output."""
        return self.tables[output]

    def inverting(self, net, output):
        """True where raising the input can lower the output of a static stage."""
        position = self.inputs.index(net)
        for assignment, value in self.tables[output].items():
            if assignment[position] == 0:
                raised = assignment[:position] + (1,) + assignment[position + 1:]
                if value == "1" and self.tables[output][raised] == "0":
                    return True
        return False

    def single_input(self):
        return self.kind == STATIC and len(self.inputs) == 1 and len(self.outputs) == 1

    def describe(self):
        if self.kind == TRANSMISSION:
            return f"transmission gate {self.ends[0]}-{self.ends[1]}"
        if self.single_input():
            table = self.tables[self.outputs[0]]
            name = "inverter" if table[(0,)] == "1" else "buffer"
            return f"{name} {self.inputs[0]} to {self.outputs[0]}"
        label = {STATIC: "static gate", CLOCKED: "clocked gate", MULTIPLEXER: "clocked multiplexer"}[self.kind]
        return f"{label} of {', '.join(self.inputs)} to {', '.join(self.outputs)}"


def _reaches(circuit, start, target, excluded):
    """Find a channel path from a net to a supply that avoids the excluded devices."""
    if start == target:
        return True
    if start in circuit.inputs:
        return True
    seen, queue = {start}, deque([start])
    while queue:
        net = queue.popleft()
        for transistor in circuit.channels_of.get(net, []):
            if transistor.name in excluded:
                continue
            other = transistor.source if transistor.drain == net else transistor.drain
            if other == target or other in circuit.inputs:
                return True
            if other in circuit.supplies or other in seen:
                continue
            seen.add(other)
            queue.append(other)
    return False


def pass_devices(circuit):
    """Devices whose two channel nets each have their own pull-up and pull-down paths."""
    found = []
    for transistor in circuit.transistors:
        ends = set(transistor.channel)
        if ends & circuit.supplies or len(ends) != 2:
            continue
        parallel = {other.name for other in circuit.transistors if set(other.channel) == ends}
        if all(_reaches(circuit, net, supply, parallel) for net in ends for supply in (circuit.power, circuit.ground)):
            found.append(transistor)
    return found


def evaluate(circuit, devices, output, levels):
    """Switch-level value of a net driven by a group of devices: '0', '1', 'Z' or 'X'."""
    up = down = False
    seen, queue = {output}, deque([output])
    while queue:
        net = queue.popleft()
        for transistor in devices:
            if net not in transistor.channel or not transistor.conducts(levels[transistor.gate]):
                continue
            other = transistor.source if transistor.drain == net else transistor.drain
            if other == circuit.power:
                up = True
            elif other == circuit.ground:
                down = True
            elif other not in seen:
                seen.add(other)
                queue.append(other)
    return "X" if up and down else "1" if up else "0" if down else "Z"


def _table(circuit, devices, inputs, output):
    table = {}
    for assignment in itertools.product((0, 1), repeat=len(inputs)):
        table[assignment] = evaluate(circuit, devices, output, dict(zip(inputs, assignment)))
    return table


def _groups(devices, supplies, cut=()):
    """Channel-connected groups of devices, joined through nets other than supplies and cut nets."""
    parent = {device.name: device.name for device in devices}

    def root(name):
        while parent[name] != name:
            parent[name] = parent[parent[name]]
            name = parent[name]
        return name

    by_net = {}
    for device in devices:
        for net in device.channel:
            if net not in supplies and net not in cut:
                by_net.setdefault(net, []).append(device.name)
    for names in by_net.values():
        for name in names[1:]:
            parent[root(name)] = root(names[0])
    groups = {}
    for device in devices:
        groups.setdefault(root(device.name), []).append(device)
    return list(groups.values())


def find_stages(circuit):
    """Take out transmission gates, group the rest by channel and class each stage."""
    passing = pass_devices(circuit)
    pairs = {}
    for transistor in passing:
        pairs.setdefault(frozenset(transistor.channel), []).append(transistor)
    stages = []
    for ends, devices in sorted(pairs.items(), key=lambda item: sorted(item[0])):
        polarities = sorted(device.polarity for device in devices)
        if polarities != ["n", "p"]:
            names = ", ".join(device.name for device in devices)
            raise NetlistError(f"{circuit.name}: pass devices {names} between {sorted(ends)} are not one nMOS and one pMOS")
        gates = tuple(device.gate for device in sorted(devices, key=lambda device: device.polarity))
        stages.append(Stage(0, TRANSMISSION, tuple(d.name for d in devices), gates, tuple(sorted(ends)), tuple(sorted(ends))))

    # group the remaining devices by channel connection
    passing_names = {device.name for device in passing}
    rest = [t for t in circuit.transistors if t.name not in passing_names]
    used = set(circuit.gates_of) | set(circuit.ports) | {net for stage in stages for net in stage.ends}
    groups = {}
    for group in sorted(_groups(rest, circuit.supplies), key=lambda g: min(d.name for d in g)):
        nets = {net for device in group for net in device.channel} - circuit.supplies
        outputs = tuple(sorted(net for net in nets if net in used))
        inputs = tuple(sorted({device.gate for device in group}))
        if not outputs:
            raise NetlistError(f"{circuit.name}: devices {[d.name for d in group]} drive no net that is used")
        if set(inputs) & nets:
            raise NetlistError(f"{circuit.name}: a stage of {[d.name for d in group]} feeds its own gate")
        stage = Stage(0, STATIC, tuple(d.name for d in group), inputs, outputs)
        for output in outputs:
            stage.tables[output] = _table(circuit, group, inputs, output)
        groups[stage.devices] = group
        stages.append(stage)

    # keep only assignments in which copies of one net agree, then class each stage
    origin = roots(stages)
    for stage in stages:
        if stage.kind == TRANSMISSION:
            continue
        for output in stage.outputs:
            stage.tables[output] = {
                assignment: value for assignment, value in stage.tables[output].items()
                if consistent(stage.inputs, assignment, origin)
            }
        kinds = []
        by_name = {device.name: device for device in groups[stage.devices]}
        for output in stage.outputs:
            stage.drivers[output] = _drivers(circuit, groups[stage.devices], stage.inputs, output, origin)
            stage.driver_tables[output] = [
                {assignment: evaluate(circuit, [by_name[name] for name in driver], output, dict(zip(stage.inputs, assignment)))
                 for assignment in stage.tables[output]}
                for driver in stage.drivers[output]
            ]
            three_state = ["Z" in table.values() for table in stage.driver_tables[output]]
            if len(three_state) > 1 and all(three_state):
                kinds.append(MULTIPLEXER)
            elif all(value in "01" for value in stage.tables[output].values()):
                kinds.append(STATIC)
            else:
                kinds.append(CLOCKED)
        stage.kind = MULTIPLEXER if MULTIPLEXER in kinds else CLOCKED if CLOCKED in kinds else STATIC

    # number the stages in a fixed order
    stages.sort(key=lambda stage: (stage.outputs, stage.devices))
    for index, stage in enumerate(stages):
        stage.index = index
    return stages


def roots(stages):
    """Trace each net back through single-input static stages: {net: (root, inversions mod 2)}."""
    source = {}
    for stage in stages:
        if stage.kind != TRANSMISSION and len(stage.inputs) == 1 and len(stage.outputs) == 1:
            table = stage.tables[stage.outputs[0]]
            if set(table.values()) <= {"0", "1"} and table[(0,)] != table[(1,)]:
                source[stage.outputs[0]] = (stage.inputs[0], int(table[(0,)] == "1"))
    found = {}
    for net in source:
        root, parity, steps = net, 0, 0
        while root in source and steps <= len(source):
            root, inversion = source[root]
            parity ^= inversion
            steps += 1
        found[net] = (root, parity)
    return found


def consistent(inputs, assignment, origin):
    """True unless two copies of one net take levels their inversions forbid."""
    levels = {}
    for net, level in zip(inputs, assignment):
        root, parity = origin.get(net, (net, 0))
        if levels.setdefault(root, level ^ parity) != level ^ parity:
            return False
    return True


def _drivers(circuit, group, inputs, output, origin):
    """Split a stage into the drivers of one net: halves that share a data input are one driver."""
    by_root = {}
    for net in inputs:
        by_root.setdefault(origin.get(net, (net, 0))[0], set()).add(origin.get(net, (net, 0))[1])
    controls = {net for net in inputs if by_root[origin.get(net, (net, 0))[0]] == {0, 1}}
    halves = [half for half in _groups(group, circuit.supplies, cut={output})
              if any(output in device.channel for device in half)]
    merged = [({device.gate for device in half} - controls, list(half)) for half in halves]
    joined = True
    while joined:
        joined = False
        for first, second in itertools.combinations(range(len(merged)), 2):
            if merged[first][0] & merged[second][0]:
                data, devices = merged.pop(second)
                merged[first][0].update(data)
                merged[first][1].extend(devices)
                joined = True
                break
    return sorted(tuple(sorted(device.name for device in devices)) for _, devices in merged)


def driver_devices(circuit, stage, output):
    by_name = {t.name: t for t in circuit.transistors}
    return [[by_name[name] for name in driver] for driver in stage.drivers[output]]


def copies(stages, net):
    """Nets that carry a buffered or inverted copy of a net: {net: inversions mod 2}."""
    found, queue = {net: 0}, deque([net])
    while queue:
        current = queue.popleft()
        for stage in stages:
            if stage.single_input() and stage.inputs[0] == current:
                output = stage.outputs[0]
                parity = found[current] ^ (stage.tables[output][(0,)] == "1")
                if output in found:
                    if found[output] != parity:
                        raise NetlistError(f"net {output} is both a true and an inverted copy of {net}")
                    continue
                found[output] = parity
                queue.append(output)
    return found


def check_transmission_gates(circuit, stages):
    """Each transmission gate's two gates must carry complementary copies of one net."""
    origin = roots(stages)
    for stage in stages:
        if stage.kind != TRANSMISSION:
            continue
        gate_n, gate_p = stage.inputs
        (root_n, parity_n), (root_p, parity_p) = origin.get(gate_n, (gate_n, 0)), origin.get(gate_p, (gate_p, 0))
        if root_n != root_p or parity_n == parity_p:
            raise NetlistError(f"{circuit.name}: the gates {gate_n} and {gate_p} of {stage.describe()} are not complementary")
