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


def sequence(found, facts, description, arc, levels, move):
    """Vectors that leave the arc's output at its start level with the side state applied.

    The measured edge of the related pin follows the last vector. Each candidate is run at switch
    level and kept only if the output sits at the start level before the edge and moves after it.
    None means that no sequence does, as for a clear while a transparent latch already shows 0.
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

    # try the plain state first, then each stored value loaded by the clock or enable
    preloads = [[{**cell.base, **target}]]
    if found.kind != "combinational":
        preloads += [cell.load(value) for value in (0, 1)]
    for preload in preloads:
        for order in _orders(cell, target, related_pin):
            vectors = preload + [step for step in order if step]
            levels_now = walk(vectors)
            if any(levels_now.get(pin) != level for pin, level in target.items()):
                continue
            seen = _outputs(found, vectors + [{related_pin: 1 - before}])
            if seen[-2][port] == str(start) and seen[-1][port] == str(1 - start):
                return vectors
    return None
