# Transistor-level view of a cell

from dataclasses import dataclass, field

from ifsense.netlist.spice import NetlistError

MODELS = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}
POWER_NAMES = {"VDD", "VPWR", "VCC"}
GROUND_NAMES = {"VSS", "VGND", "GND"}


@dataclass(frozen=True)
class Transistor:
    name: str
    polarity: str
    drain: str
    gate: str
    source: str
    bulk: str

    @property
    def channel(self):
        return (self.drain, self.source)

    def conducts(self, level):
        """Switch-level conduction for a gate level of 0 or 1."""
        return level == 1 if self.polarity == "n" else level == 0


@dataclass
class Circuit:
    name: str
    ports: tuple
    transistors: list
    power: str
    ground: str
    inputs: tuple = ()
    outputs: tuple = ()
    gates_of: dict = field(default_factory=dict)
    channels_of: dict = field(default_factory=dict)

    @property
    def supplies(self):
        return {self.power, self.ground}

    def supply(self, net):
        return 1 if net == self.power else 0 if net == self.ground else None

    def instance_ports(self):
        """The ports of an instance in a deck, with the supplies on the nodes vdd and 0."""
        return " ".join("vdd" if port == self.power else "0" if port == self.ground else port for port in self.ports)


def _supply(name, ports, by_name, by_bulk, what):
    named = [port for port in ports if port.upper() in by_name]
    found = set(named) | by_bulk
    if len(found) != 1:
        raise NetlistError(f"{name}: the {what} is not one net (by name {named}, by bulk {sorted(by_bulk)})")
    return found.pop()


def build(subckt, path="netlist"):
    """Take a subcircuit of the kit's SPICE into a circuit of transistors."""
    transistors = []
    for device in subckt.devices:
        if len(device.nets) != 4:
            raise NetlistError(f"{path}:{device.line}: device {device.name} has {len(device.nets)} terminals before "
                               f"its model {device.model}, not the 4 of a MOS device (drain, gate, source, bulk)")
        if device.model not in MODELS:
            raise NetlistError(f"{path}:{device.line}: device {device.name} of {subckt.name} has unknown model {device.model}")
        drain, gate, source, bulk = device.nets
        transistors.append(Transistor(device.name, MODELS[device.model], drain, gate, source, bulk))
    if not transistors:
        raise NetlistError(f"{path}:{subckt.line}: subcircuit {subckt.name} holds no transistor")

    # find the supplies by name and by bulk connection
    power = _supply(subckt.name, subckt.ports, POWER_NAMES, {t.bulk for t in transistors if t.polarity == "p"}, "power supply")
    ground = _supply(subckt.name, subckt.ports, GROUND_NAMES, {t.bulk for t in transistors if t.polarity == "n"}, "ground")
    if power == ground:
        raise NetlistError(f"{subckt.name}: net {power} is both power and ground")

    circuit = Circuit(subckt.name, tuple(subckt.ports), transistors, power, ground)
    for transistor in transistors:
        circuit.gates_of.setdefault(transistor.gate, []).append(transistor)
        for net in transistor.channel:
            circuit.channels_of.setdefault(net, []).append(transistor)

    # take a port on channels as an output and a port on gates only as an input
    signals = [port for port in subckt.ports if port not in circuit.supplies]
    circuit.outputs = tuple(port for port in signals if port in circuit.channels_of)
    circuit.inputs = tuple(port for port in signals if port not in circuit.channels_of and port in circuit.gates_of)
    unused = [port for port in signals if port not in circuit.outputs and port not in circuit.inputs]
    if unused:
        raise NetlistError(f"{subckt.name}: ports {unused} reach no transistor")
    return circuit
