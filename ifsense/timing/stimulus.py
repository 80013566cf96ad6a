# Input sequences that set a cell's state before a measured edge

from ifsense.arcs.behaviour import _outputs
from ifsense.arcs.emit import Cell


class StimulusError(Exception):
    pass


def walk(vectors):
    """The input levels that a sequence of vectors leaves."""
    levels = {}
    for vector in vectors:
        levels.update(vector)
    return levels


def _orders(cell, target, related_pin):
    """Ways to walk from a loaded state to the target levels: at once, clock first, clock last."""
    clock = cell.clock
    rest = {pin: level for pin, level in target.items() if pin not in (clock, related_pin)}
    final = {related_pin: target[related_pin]}
    yield [{**target}]
    if clock in target and clock != related_pin:
        yield [{clock: target[clock]}, rest, final] if rest else [{clock: target[clock]}, final]
        yield [rest, {clock: target[clock]}, final] if rest else [{clock: target[clock]}, final]


def loads(cell):
    """Every way to load a stored value before the side state is applied, as (name, vectors): the
    clock or enable storing 0 and 1, and each asynchronous pin asserted and released at each level
    of the clock or enable.

    The levels at the measured edge are the same after each, but the charge left on the nodes
    between stacked devices of the clocked stages is not, and it moves the delay and transition of
    the edge (sg13g2_sdfbbp_1 Q_N from SET_B at ff, after RESET_B released with CLK high).
    """
    found, clock = cell.found, cell.clock
    ways = [(f"{clock} stores {value}", cell.load(value)) for value in (0, 1)]
    for pin in found.pins("asynchronous"):
        active = found.roles[pin]["active"]
        for level in (0, 1):
            ways.append((f"{pin} asserted and released at {clock}={level}",
                         [{**cell.base, clock: level, pin: active}, {pin: 1 - active}]))
    return ways


def sequences(found, facts, description, arc, levels, move):
    """Every history that leaves the arc's output at its start level with the side state applied, as
    (name, vectors).

    The measured edge of the related pin follows the last vector. A history is the side state set
    at once, or one of the loads of a stored value followed by the side state set at once, clock
    first or clock last. Each candidate is run at switch level and kept only if the output sits at
    the start level before the edge and moves after it; each history keeps its first order that
    does. An empty list means that none does, as for a clear while a transparent latch already
    shows 0.
    """
    cell = Cell(found, facts, description)
    related_pin, port = arc["related_pin"], arc["pin"]
    edge, output_edge = move
    before = 0 if edge == "rise" else 1
    start = 0 if output_edge == "rise" else 1
    target = {**levels, related_pin: before}
    unknown = set(target) - set(found.circuit.inputs)
    if unknown:
        raise StimulusError(f"{found.cell}: side state names pins {sorted(unknown)} that the cell does not have")

    preloads = [("set at once", [{**cell.base, **target}])]
    if found.kind != "combinational":
        preloads += loads(cell)
    found_ways = []
    for name, preload in preloads:
        for order in _orders(cell, target, related_pin):
            vectors = preload + [step for step in order if step]
            levels_now = walk(vectors)
            if any(levels_now.get(pin) != level for pin, level in target.items()):
                continue
            seen = _outputs(found, vectors + [{related_pin: 1 - before}])
            if seen[-2][port] == str(start) and seen[-1][port] == str(1 - start):
                found_ways.append((name, vectors))
                break
    return found_ways

