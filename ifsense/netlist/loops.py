# Storage loops

from dataclasses import dataclass

from ifsense.netlist.spice import NetlistError
from ifsense.netlist.stages import CONDITIONAL, STATIC, TRANSMISSION

MAX_CYCLES = 10000


@dataclass
class Loop:
    nets: tuple
    stages: tuple

    def key(self):
        return (frozenset(self.nets), frozenset(self.stages))


def edges(stages):
    """Signal edges (from net, to net, stage index); a transmission gate passes both ways."""
    found = []
    for stage in stages:
        if stage.kind == TRANSMISSION:
            first, second = stage.ends
            found += [(first, second, stage.index), (second, first, stage.index)]
            continue
        for net in stage.inputs:
            for output in stage.outputs:
                found.append((net, output, stage.index))
    return found


def cycles(stages):
    """Every simple cycle of nets in which no stage is used twice."""
    following = {}
    for start, end, index in edges(stages):
        following.setdefault(start, []).append((end, index))
    order = {net: position for position, net in enumerate(sorted(following))}
    found = []

    # search from each net, visiting only nets later in the order
    for start in sorted(following):
        path, used = [start], []
        stack = [iter(following.get(start, []))]
        while stack:
            step = next(stack[-1], None)
            if step is None:
                stack.pop()
                path.pop()
                if used:
                    used.pop()
                continue
            net, index = step
            if index in used:
                continue
            if net == start:
                found.append(Loop(tuple(path), tuple(used + [index])))
                if len(found) > MAX_CYCLES:
                    raise NetlistError(f"more than {MAX_CYCLES} cycles of stages; the netlist is not a cell")
                continue
            if net in path or order.get(net, -1) <= order[start]:
                continue
            path.append(net)
            used.append(index)
            stack.append(iter(following.get(net, [])))
    return found


def storage_loops(stages):
    """Cycles that hold an inverting static stage and a conditional element."""
    by_index = {stage.index: stage for stage in stages}
    loops, seen = [], set()
    for cycle in cycles(stages):
        kinds = [by_index[index].kind for index in cycle.stages]
        inverting = False
        for position, index in enumerate(cycle.stages):
            stage = by_index[index]
            source, target = cycle.nets[position], cycle.nets[(position + 1) % len(cycle.nets)]
            if stage.kind == STATIC and stage.inverting(source, target):
                inverting = True
        if inverting and any(kind in CONDITIONAL for kind in kinds) and cycle.key() not in seen:
            seen.add(cycle.key())
            loops.append(cycle)
    loops.sort(key=lambda loop: sorted(loop.nets))
    return loops
