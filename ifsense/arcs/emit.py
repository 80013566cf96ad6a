# Timing arcs, their side states and their confirmation sequences

from ifsense.arcs import logic
from ifsense.arcs.behaviour import _outputs, _quiet
from ifsense.arcs.functions import active_level, assignments, both_asserted, data_pins, inactive, outputs, related
from ifsense.arcs.roles import RoleError

EDGE = {1: "rise", 0: "fall"}
EDGE_WORD = {"rise": "rising", "fall": "falling"}


def label(arc):
    """Short name of an arc, as the comparison and the pending list give it."""
    text = f"{arc['pin']}/{arc['related_pin']} {arc['timing_type']}"
    return f"{text} when {arc['when']}" if arc.get("when") else text


def sense(moves):
    """Timing sense of (related edge, output edge) pairs."""
    same = {related_edge == output_edge for related_edge, output_edge in moves}
    return "positive_unate" if same == {True} else "negative_unate" if same == {False} else "non_unate"


class Sequences:
    """Confirmation sequences by name; arcs that need the same run share one."""

    def __init__(self, found):
        self.found = found
        self.items = {}

    def add(self, name, pin, vectors, checks):
        """Book a sequence, or add the checks to the one with the same vectors; return its name."""
        entry = next((item for item in self.items.values() if item["vectors"] == vectors), None)
        if entry is None:
            if name in self.items:
                raise RoleError(f"{self.found.cell}: two different sequences are both named {name!r}")
            entry = self.items[name] = {"name": name, "pin": pin, "vectors": vectors, "checks": []}
        entry["checks"] += [check for check in checks if check not in entry["checks"]]
        return entry["name"]

    def finish(self):
        """Simulate each sequence at switch level and hold it to its checks."""
        done = []
        for entry in self.items.values():
            seen = _outputs(self.found, entry["vectors"])
            for step, port, value in entry["checks"]:
                if seen[step][port] != str(value):
                    raise RoleError(f"{self.found.cell}: {entry['name']}: {port} is {seen[step][port]} at step {step} "
                                    f"at switch level, not {value}")
            done.append({**entry, "expect": seen, "holds": "arc"})
        return done


class Cell:
    """What the arcs of one cell are built from."""

    def __init__(self, found, facts, description):
        self.found, self.facts = found, facts
        self.clock = related(found)
        self.names = data_pins(found)
        self.ones = {tuple(key) for key in description["stored"]["ones"]}
        self.expression = description["stored"]["expression"]
        self.ports = outputs(found, facts)
        self.active = active_level(found, facts)
        base = {pin: 0 for pin in found.circuit.inputs}
        base.update(_quiet(found))
        base.update(inactive(found))
        base[self.clock] = 1 - self.active
        self.base = base

    def stored(self, levels):
        return int(tuple(levels[name] for name in self.names) in self.ones)

    def shown(self, port, value):
        """The level of an output when the stored value is `value`."""
        return value if self.ports[port] else 1 - value

    def load(self, value):
        """Vectors that leave the stored value at `value`, the clock or enable inactive at the end."""
        levels = next(levels for levels in assignments(self.names) if self.stored(levels) == value)
        if self.found.kind == "latch":
            return [{**self.base, self.clock: self.active, **levels}, {self.clock: 1 - self.active}]
        return [{**self.base, **levels}, {self.clock: self.active}, {self.clock: 1 - self.active}]

    def deciding(self, pin):
        """Assignments of the other data pins under which `pin` decides the stored value, and the `when` text."""
        others = [name for name in self.names if name != pin]
        difference = logic.difference(self.expression, pin, self.names)
        states = [levels for levels in assignments(others) if logic.evaluate(difference, levels) == 1]
        return states, None if difference == "1" else difference


def _edge_stores(cell, levels_of):
    """Vectors of a flip-flop that store 0, then 1 and 0 again by one clock edge each, from the data
    levels of each stored value, and the value stored after each vector (None before the first edge)."""
    clock, opened, closed = cell.clock, cell.active, 1 - cell.active
    vectors = [{**cell.base, clock: closed, **levels_of[0]}, {clock: opened}, {clock: closed, **levels_of[1]},
               {clock: opened}, {clock: closed, **levels_of[0]}, {clock: opened}]
    return vectors, [None, 0, 0, 1, 1, 0]


def _edge_arcs(cell, book):
    """Clock (or opening enable) edge to each output, from every data assignment."""
    found, clock = cell.found, cell.clock
    edge = EDGE[cell.active]
    opened, closed = cell.active, 1 - cell.active
    levels_of = {value: next(levels for levels in assignments(cell.names) if cell.stored(levels) == value) for value in (0, 1)}

    # store 0, then 1 and 0 again by one edge each
    if found.kind == "latch":
        vectors = [{**cell.base, clock: opened, **levels_of[0]}, {clock: closed}, dict(levels_of[1]), {clock: opened},
                   {clock: closed}, dict(levels_of[0]), {clock: opened}]
        stored = [0, 0, 0, 1, 1, 1, 0]
    else:
        vectors, stored = _edge_stores(cell, levels_of)
    checks = [(step, port, cell.shown(port, value)) for port in cell.ports for step, value in enumerate(stored) if value is not None]
    name = book.add(f"{clock} {EDGE_WORD[edge]} edges store 1 and 0", clock, vectors, checks)

    arcs = []
    for port in cell.ports:
        side_states = []
        for levels in assignments(cell.names):
            move = EDGE[cell.shown(port, cell.stored(levels))]
            side_states.append({"levels": {**levels, **inactive(found)}, "moves": [[edge, move]]})
        kind = f"{EDGE_WORD[edge]}_edge"
        moves = [move for state in side_states for move in state["moves"]]
        arcs.append({"pin": port, "related_pin": clock, "timing_type": kind, "timing_sense": sense(moves), "when": None,
                     "side_states": side_states, "sequences": [name]})
    return arcs


def _async_arcs(cell, book):
    """Each clear or preset pin to each output, at every level of the clock and data pins."""
    found, clock = cell.found, cell.clock
    arcs = []
    for pin in found.pins("asynchronous"):
        active = found.roles[pin]["active"]
        quiet = inactive(found, skip=[pin])
        for port in cell.ports:
            side_states, forced = [], set()
            for levels in assignments([clock] + cell.names):
                seen = _outputs(found, [{**cell.base, **quiet, **levels}, {pin: active}])
                forced.add(seen[1][port])
                side_states.append({"levels": {**levels, **quiet}})
            if len(forced) != 1 or not forced <= {"0", "1"}:
                raise RoleError(f"{found.cell}: {pin} at level {active} gives {port} {sorted(forced)} over the side states")
            value = int(forced.pop())
            moves = [[EDGE[active], EDGE[value]]]
            for state in side_states:
                state["moves"] = moves

            # confirm at the first side state that leaves the output at the other level, with no clock edge first
            name = None
            preload = cell.load(value if not cell.ports[port] else 1 - value)
            for state in sorted(side_states, key=lambda state: state["levels"][clock] == cell.active):
                vectors = preload + [dict(state["levels"]), {pin: active}, {pin: 1 - active}]
                step = len(preload)
                seen = _outputs(found, vectors)
                if seen[step][port] == str(1 - value):
                    checks = [(step, port, 1 - value), (step + 1, port, value)]
                    name = book.add(f"{pin} asserted forces {port} to {value}", pin, vectors, checks)
                    break
            if name is None:
                raise RoleError(f"{found.cell}: no side state leaves {port} at {1 - value} before {pin} is asserted")
            kind = "clear" if value == 0 else "preset"
            arcs.append({"pin": port, "related_pin": pin, "timing_type": kind, "timing_sense": sense(moves), "when": None,
                         "side_states": side_states, "sequences": [name]})
    return arcs


def _release_arcs(cell, book):
    """Each clear or preset pin, released, to each output that the release moves.

    The release of an asynchronous pin moves an output where the state that it forced does not hold
    once it lets go: a transparent latch that then shows its data (the clear of sg13g2_dlhrq_1
    released while the latch is open and D is high), or another asynchronous pin that is still
    asserted (the preset of sg13g2_sdfbbp_1 released while the clear stays asserted). Every level of
    the clock, the data pins and the other asynchronous pins is tried at switch level, and the arc
    holds the levels at which the output moves, with a when that holds in exactly those. A
    release that moves the output to 0 is a clear arc, and one that moves it to 1 a preset arc.
    """
    found, clock = cell.found, cell.clock
    arcs = []
    for pin in found.pins("asynchronous"):
        active = found.roles[pin]["active"]
        others = [other for other in found.pins("asynchronous") if other != pin]
        names = [clock] + cell.names + others
        for port in cell.ports:
            moving = {}
            for levels in assignments(names):
                seen = _outputs(found, [{**cell.base, **levels, pin: active}, {pin: 1 - active}])
                before, after = seen[0][port], seen[1][port]
                if before != after and {before, after} <= {"0", "1"}:
                    moving.setdefault(int(after), []).append(levels)
            for value, states in moving.items():
                moves = [[EDGE[1 - active], EDGE[value]]]
                when = logic.expression(names, [tuple(levels[name] for name in names) for levels in states])
                vectors = [{**cell.base, **states[0], pin: active}, {pin: 1 - active}]
                name = book.add(f"{pin} released moves {port} to {value} when {when}", pin, vectors,
                                [(0, port, 1 - value), (1, port, value)])
                arcs.append({"pin": port, "related_pin": pin, "timing_type": "clear" if value == 0 else "preset",
                             "timing_sense": sense(moves), "when": when,
                             "side_states": [{"levels": dict(levels), "moves": moves} for levels in states],
                             "sequences": [name]})
    return arcs


def _transparent_arcs(cell, book):
    """Latch data to output while the enable is open, or clock to the gated clock."""
    found, clock = cell.found, cell.clock
    arcs = []
    if found.kind == "clock-gate":
        for port in cell.ports:
            side_states = []
            for levels in assignments(cell.names):
                if cell.stored(levels):
                    side_states.append({"levels": levels, "moves": [["rise", "rise"], ["fall", "fall"]]})
            first = side_states[0]["levels"]
            vectors = [{**cell.base, clock: 0, **first}, {clock: 1}, {clock: 0}]
            name = book.add(f"{clock} passes to {port} while enabled", clock, vectors, [(0, port, 0), (1, port, 1), (2, port, 0)])
            arcs.append({"pin": port, "related_pin": clock, "timing_type": "combinational", "timing_sense": "positive_unate",
                         "when": None, "side_states": side_states, "sequences": [name]})
        return arcs
    for pin in cell.names:
        states, when = cell.deciding(pin)
        for port in cell.ports:
            side_states = []
            for levels in states:
                low = cell.shown(port, cell.stored({**levels, pin: 0}))
                high = cell.shown(port, cell.stored({**levels, pin: 1}))
                side = {**levels, clock: cell.active, **inactive(found)}
                side_states.append({"levels": side, "moves": [["rise", EDGE[high]], ["fall", EDGE[low]]]})
            side = side_states[0]["levels"]
            vectors = [{**cell.base, **side, pin: 0}, {pin: 1}, {pin: 0}]
            low, high = (cell.shown(port, cell.stored({**side, pin: level})) for level in (0, 1))
            name = book.add(f"{pin} passes to the outputs while {clock} is open", pin, vectors,
                            [(0, port, low), (1, port, high), (2, port, low)])
            moves = [move for state in side_states for move in state["moves"]]
            arcs.append({"pin": port, "related_pin": pin, "timing_type": "combinational", "timing_sense": sense(moves),
                         "when": when, "side_states": side_states, "sequences": [name]})
    return arcs


def _scan_edge_arcs(cell, book, edge_arcs):
    """The clock-edge arcs again under the scan select at its active level, in the kit's form.

    The kit's Liberty of a scan flip-flop writes each clock-to-output arc twice: unconditional, and
    when the scan select is active, the shift path, with tables of its own. The conditional arc
    holds the side states of the unconditional one in which the scan select is active, and a
    sequence of its own stores 1 and 0 through the scan data pin.
    """
    found, clock = cell.found, cell.clock
    edge = EDGE[cell.active]
    arcs = []
    for pin in found.pins("scan_select"):
        level = found.roles[pin]["active"]
        when = pin if level else f"!{pin}"
        levels_of = {value: next(levels for levels in assignments(cell.names)
                                 if levels[pin] == level and cell.stored(levels) == value) for value in (0, 1)}
        vectors, stored = _edge_stores(cell, levels_of)
        checks = [(step, port, cell.shown(port, value)) for port in cell.ports for step, value in enumerate(stored)
                  if value is not None]
        name = book.add(f"{clock} {EDGE_WORD[edge]} edges store 1 and 0 when {when}", clock, vectors, checks)
        for arc in edge_arcs:
            side_states = [state for state in arc["side_states"] if state["levels"][pin] == level]
            moves = [move for state in side_states for move in state["moves"]]
            arcs.append({**arc, "timing_sense": sense(moves), "when": when, "side_states": side_states, "sequences": [name]})
    return arcs


def _constraint_arcs(cell, book):
    """Setup and hold of every data pin against the capturing edge, in every deciding side state.

    The arc has no when, as in the kit's Liberty: its side states are those in which the pin decides
    the stored value, and the table written is the largest over them.
    """
    found, clock = cell.found, cell.clock
    closing = {"flip-flop": cell.active, "latch": 1 - cell.active, "clock-gate": 1}[found.kind]
    suffix = "rising" if closing else "falling"
    port = next(port for port, positive in cell.ports.items() if positive)
    arcs = []
    for pin in cell.names:
        states, _ = cell.deciding(pin)
        side_states, names = [], []
        for levels in states:
            side = {**levels, **inactive(found)}
            low, high = cell.stored({**levels, pin: 0}), cell.stored({**levels, pin: 1})
            text = " ".join(f"{name}={value}" for name, value in levels.items()) or "no other data pin"
            if found.kind == "flip-flop":
                opened = 1 - cell.active
                vectors = [{**cell.base, **side, clock: opened, pin: 0}, {clock: cell.active}, {clock: opened, pin: 1},
                           {clock: cell.active}, {pin: 0}, {clock: opened}, {clock: cell.active}, {pin: 1}]
                checks = [(1, port, low), (3, port, high), (4, port, high), (5, port, high), (6, port, low), (7, port, low)]
            elif found.kind == "latch":
                vectors = [{**cell.base, **side, clock: cell.active, pin: 1}, {clock: 1 - cell.active}, {pin: 0},
                           {clock: cell.active}, {clock: 1 - cell.active}, {pin: 1}]
                checks = [(1, port, high), (2, port, high), (3, port, low), (4, port, low), (5, port, low)]
            else:
                vectors = [{**cell.base, **side, clock: 0, pin: 1}, {clock: 1}, {pin: 0}, {clock: 0}, {clock: 1}, {pin: 1},
                           {clock: 0}]
                checks = [(1, port, high), (2, port, high), (4, port, low), (5, port, low)]
            names.append(book.add(f"{clock} captures {pin} ({text})", pin, vectors, checks))
            side_states.append({"levels": side})
        for kind in ("setup", "hold"):
            arcs.append({"pin": pin, "related_pin": clock, "timing_type": f"{kind}_{suffix}", "timing_sense": None,
                         "when": None, "side_states": side_states, "sequences": list(names)})
    return arcs


def emit(found, facts, description):
    """Every arc of a sequential cell with its side states, and the sequences that confirm them."""
    if found.kind == "combinational":
        return [], []
    cell = Cell(found, facts, description)
    book = Sequences(found)
    arcs = []
    if found.kind in ("flip-flop", "latch"):
        arcs += _edge_arcs(cell, book)
    if found.kind == "flip-flop":
        arcs += _scan_edge_arcs(cell, book, list(arcs))
    if found.kind in ("latch", "clock-gate"):
        arcs += _transparent_arcs(cell, book)
    arcs += _async_arcs(cell, book)
    arcs += _release_arcs(cell, book)
    arcs += _constraint_arcs(cell, book)

    # the clear and preset pins asserted together give the clear_preset_var values
    functions = description["group"]["functions"]
    if "clear_preset_var1" in functions:
        vectors, seen = both_asserted(found, facts)
        checks = [(step, port, int(seen[step][port])) for step in range(2, len(vectors)) for port in cell.ports]
        book.add("clear and preset asserted together", found.pins("asynchronous")[0], vectors, checks)
    return arcs, book.finish()
