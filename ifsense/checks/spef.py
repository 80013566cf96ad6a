# SPEF of the timed-path design

import re
from dataclasses import dataclass, field
from pathlib import Path

from ifsense import kit

DESIGN = kit.ROOT / "tests" / "cases" / "timed_paths.v"
SPEF = kit.ROOT / "build" / "checks" / "timed_paths.spef"

# Every pin of a kit cell that is not listed here is an input
OUTPUT_PINS = {
    "sg13g2_dfrbp_2": ("Q", "Q_N"),
    "sg13g2_dfrbpq_1": ("Q",),
    "sg13g2_dlhrq_1": ("Q",),
    "sg13g2_sdfbbp_1": ("Q", "Q_N"),
    "sg13g2_slgcp_1": ("GCLK",),
}

# Resistance (ohm) and capacitance (fF) of each branch from a net's driver to one of its loads.
# These are fixed test values chosen for the check, not extracted from any layout.
WIRE_TEST_VALUES = {
    "clk": (600.0, 6.0),
    "d_launch": (400.0, 4.0),
    "clear_b": (500.0, 5.0),
    "reset_b": (500.0, 5.0),
    "d_latch": (800.0, 7.0),
    "gate": (400.0, 4.0),
    "enable": (400.0, 4.0),
    "scan_enable": (400.0, 4.0),
    "set_b": (400.0, 4.0),
    "d_gated": (400.0, 4.0),
    "n_launch": (1500.0, 12.0),
    "n_gclk": (1000.0, 10.0),
    "q_capture": (800.0, 8.0),
    "q_latch": (800.0, 8.0),
    "q_gated": (800.0, 8.0),
}

# Each branch is a ladder of pi sections
SEGMENTS = 2

HEADER = """\
*SPEF "IEEE 1481-1998"
*DESIGN "{design}"
*DATE ""
*VENDOR "ifsense"
*PROGRAM "ifsense.checks.spef"
*VERSION "1"
*DESIGN_FLOW "NETLIST_TYPE_VERILOG"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 FF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY
"""


class SpefError(Exception):
    pass


@dataclass
class Instance:
    name: str
    cell: str
    connections: dict


@dataclass
class Design:
    name: str
    ports: dict
    wires: list
    instances: list


@dataclass
class Network:
    net: str
    driver: str
    loads: list
    kinds: dict
    capacitors: dict = field(default_factory=dict)
    resistors: list = field(default_factory=list)

    @property
    def capacitance(self):
        return sum(self.capacitors.values())

    @property
    def resistance(self):
        return sum(value for _, _, value in self.resistors)


def read_verilog(path=DESIGN):
    """Read a flat structural Verilog module of cell instances with named connections."""
    path = Path(path)
    if not path.is_file():
        raise SpefError(f"{path}: the netlist is missing")
    source = re.sub(r"/\*.*?\*/", " ", path.read_text(), flags=re.S)
    source = re.sub(r"//[^\n]*", " ", source)
    match = re.search(r"\bmodule\s+(\w+)\s*\(([^)]*)\)\s*;(.*?)\bendmodule\b", source, re.S)
    if not match:
        raise SpefError(f"{path}: no module ... endmodule")
    name, header, body = match.groups()
    order = [port.strip() for port in header.split(",") if port.strip()]
    ports, wires, instances = {}, [], []

    for statement in (text.strip() for text in body.split(";")):
        if not statement:
            continue
        words = statement.split(None, 1)
        if words[0] in ("input", "output", "wire"):
            names = [item.strip() for item in words[1].split(",")]
            if words[0] == "wire":
                wires.extend(names)
            else:
                ports.update((item, words[0]) for item in names)
            continue
        found = re.fullmatch(r"(\w+)\s+(\w+)\s*\((.*)\)", statement, re.S)
        if not found:
            raise SpefError(f"{path}: cannot read the statement {' '.join(statement.split())!r}")
        cell, instance, pins = found.groups()
        connections = {}
        for pin, net in re.findall(r"\.(\w+)\s*\(\s*(\w*)\s*\)", pins):
            if net:
                connections[pin] = net
        instances.append(Instance(instance, cell, connections))

    missing = [port for port in order if port not in ports]
    if missing:
        raise SpefError(f"{path}: ports without a direction: {', '.join(missing)}")
    return Design(name, {port: ports[port] for port in order}, wires, instances)


def pin_node(instance, pin):
    return f"{instance}:{pin}"


def networks(design, values=None):
    """Build the RC ladder of every net from its driver to each load, in port and wire order."""
    values = WIRE_TEST_VALUES if values is None else values
    found = []
    for net in [*design.ports, *design.wires]:
        # Find the driver and the loads
        drivers, loads, kinds = [], [], {}
        direction = design.ports.get(net)
        if direction == "input":
            drivers.append(net)
            kinds[net] = ("port", "I")
        elif direction == "output":
            loads.append(net)
            kinds[net] = ("port", "O")
        for instance in design.instances:
            if instance.cell not in OUTPUT_PINS:
                raise SpefError(f"instance {instance.name}: {instance.cell} is not one of the five kit cells")
            for pin, connected in instance.connections.items():
                if connected != net:
                    continue
                node = pin_node(instance.name, pin)
                output = pin in OUTPUT_PINS[instance.cell]
                (drivers if output else loads).append(node)
                kinds[node] = (instance.cell, "O" if output else "I")
        if len(drivers) != 1 or not loads:
            raise SpefError(f"net {net} has {len(drivers)} drivers and {len(loads)} loads")
        if net not in values:
            raise SpefError(f"net {net} has no test value of R and C")

        # Lay one ladder from the driver to each load
        resistance, capacitance = values[net]
        network = Network(net, drivers[0], loads, kinds)
        network.capacitors[drivers[0]] = 0.0
        count = 0
        for load in loads:
            previous = drivers[0]
            for segment in range(1, SEGMENTS + 1):
                if segment == SEGMENTS:
                    node = load
                else:
                    count += 1
                    node = f"{net}:{count}"
                network.capacitors.setdefault(node, 0.0)
                network.capacitors[previous] += capacitance / SEGMENTS / 2
                network.capacitors[node] += capacitance / SEGMENTS / 2
                network.resistors.append((previous, node, resistance / SEGMENTS))
                previous = node
        found.append(network)
    return found


def text(design, found):
    lines = [HEADER.format(design=design.name).rstrip("\n")]
    lines.append("// Wire R and C are fixed test values for the timed-path check, not extracted from a layout.")
    lines.append("")
    lines.append("*PORTS")
    lines += [f"{port} {'I' if direction == 'input' else 'O'}" for port, direction in design.ports.items()]
    for network in found:
        lines += ["", f"*D_NET {network.net} {network.capacitance:.6g}", "*CONN"]
        for node in [network.driver, *network.loads]:
            kind, direction = network.kinds[node]
            if kind == "port":
                lines.append(f"*P {node} {direction}")
            else:
                lines.append(f"*I {node} {direction} *D {kind}")
        lines.append("*CAP")
        lines += [f"{index} {node} {value:.6g}" for index, (node, value) in enumerate(network.capacitors.items(), 1)]
        lines.append("*RES")
        lines += [f"{index} {first} {second} {value:.6g}"
                  for index, (first, second, value) in enumerate(network.resistors, 1)]
        lines.append("*END")
    return "\n".join(lines) + "\n"


def write(design_path=DESIGN, spef_path=SPEF):
    """Write the SPEF of a design and return its networks."""
    design = read_verilog(design_path)
    found = networks(design)
    spef_path = Path(spef_path)
    spef_path.parent.mkdir(parents=True, exist_ok=True)
    spef_path.write_text(text(design, found))
    return design, found
