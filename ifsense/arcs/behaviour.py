# Role checks by switch-level simulation and the confirmation sequences

from ifsense.arcs.roles import RoleError
from ifsense.netlist import simulate


def _quiet(found):
    """Levels that leave the asynchronous, scan and test pins inactive."""
    levels = {}
    for pin, entry in found.roles.items():
        if entry["role"] in ("asynchronous", "scan_select"):
            levels[pin] = 1 - entry["active"]
        elif entry["role"] in ("scan_data", "test_enable") or (entry["role"] == "enable" and found.kind == "clock-gate"):
            levels[pin] = 0
    return levels


def _outputs(found, vectors):
    states = simulate.run(found.circuit, found.stages, vectors)
    return [{port: state[port] for port in found.circuit.outputs} for state in states]


def _sequence(name, pin, vectors, expected, check):
    return {"name": name, "pin": pin, "vectors": vectors, "expect": expected, "holds": check}


def _clock_sequence(found, clock, data, level):
    """Load 1 at the edge into `level`, hold through the other edge, then load 0."""
    quiet = _quiet(found)
    other = 1 - level
    return [
        {**quiet, clock: other, data: 1},
        {clock: level},
        {data: 0},
        {clock: other},
        {clock: level},
    ]


def flip_flop(found):
    clock = found.pins("clock")[0]
    data = found.pins("data")[0]
    for level, edge in ((1, "rising"), (0, "falling")):
        vectors = _clock_sequence(found, clock, data, level)
        seen = _outputs(found, vectors)
        loaded, low = seen[1], seen[4]
        if all(value in "01" for value in loaded.values()) and seen[2] == loaded and seen[3] == loaded and \
                all(low[port] == ("1" if loaded[port] == "0" else "0") for port in loaded):
            positive = [port for port, value in loaded.items() if value == "1"]
            return edge, positive, vectors, seen
    raise RoleError(f"{found.cell}: {clock} loads {data} on neither edge in switch-level simulation")


def latch(found):
    enable = found.pins("enable")[0]
    data = found.pins("data")[0]
    quiet = _quiet(found)
    for level in (1, 0):
        vectors = [{**quiet, enable: level, data: 1}, {data: 0}, {data: 1}, {enable: 1 - level}, {data: 0}, {enable: level}]
        seen = _outputs(found, vectors)
        ports = list(seen[0])
        flips = all(seen[0][port] != seen[1][port] and seen[0][port] in "01" and seen[1][port] in "01" for port in ports)
        holds = seen[4] == seen[3] == seen[2] and seen[5] == seen[1]
        if flips and holds:
            positive = [port for port in ports if seen[0][port] == "1"]
            return level, positive, vectors, seen
    raise RoleError(f"{found.cell}: {enable} makes the latch transparent at neither level in switch-level simulation")


def clock_gate(found, enable):
    clock = found.pins("clock")[0]
    quiet = _quiet(found)
    vectors = [{**quiet, clock: 0}, {clock: 1}, {clock: 0, enable: 1}, {clock: 1}, {enable: 0}, {clock: 0}, {clock: 1}]
    seen = _outputs(found, vectors)
    for port in found.circuit.outputs:
        column = [step[port] for step in seen]
        if column != ["0", "0", "0", "1", "1", "0", "0"]:
            raise RoleError(f"{found.cell}: {port} does not pass {clock} only while {enable} was 1 before {clock} rose "
                            f"(switch-level steps {column})")
    return vectors, seen


def confirmations(found):
    """Check each role guess by switch-level simulation and give the sequence that ngspice must confirm."""
    found_sequences, facts = [], {}
    if found.kind == "flip-flop":
        edge, positive, vectors, seen = flip_flop(found)
        facts.update(edge=edge, positive=positive)
        found_sequences.append(_sequence("clock loads data", found.pins("clock")[0], vectors, seen, "load"))
    elif found.kind == "latch":
        level, positive, vectors, seen = latch(found)
        facts.update(transparent=level, positive=positive)
        found_sequences.append(_sequence("latch is transparent while enabled", found.pins("enable")[0], vectors, seen, "transparent"))
    elif found.kind == "clock-gate":
        facts.update(positive=list(found.circuit.outputs))
        for pin in found.pins("enable") + found.pins("test_enable"):
            vectors, seen = clock_gate(found, pin)
            found_sequences.append(_sequence(f"clock passes only while {pin} is 1", pin, vectors, seen, "gate"))
    else:
        return [], facts

    # clear or preset: the forced value of the true output, whatever the clock does
    clock = (found.pins("clock") or found.pins("enable"))[0]
    data = found.pins("data")[0] if found.pins("data") else None
    load = facts["transparent"] if "transparent" in facts else 1 if facts.get("edge") == "rising" else 0
    true = facts["positive"][0]
    for pin in found.pins("asynchronous"):
        active = found.roles[pin]["active"]
        for stored in (0, 1):
            vectors = _clock_sequence(found, clock, data, load)[:2]
            vectors[0][data] = stored
            vectors += [{pin: active}, {clock: 0, data: stored}, {clock: 1}, {clock: 0}]
            seen = _outputs(found, vectors)
            forced = {seen[step][true] for step in (2, 3, 4, 5)}
            if forced in ({"0"}, {"1"}) and seen[1][true] == str(stored) and forced != {str(stored)}:
                found.roles[pin]["kind"] = "preset" if forced == {"1"} else "clear"
                found_sequences.append(_sequence(f"{found.roles[pin]['kind']} forces the output", pin, vectors, seen, "forced"))
                break
        else:
            raise RoleError(f"{found.cell}: {pin} at level {active} does not force the output in switch-level simulation")

    # scan select picks scan data
    for pin in found.pins("scan_select"):
        active = found.roles[pin]["active"]
        scan = found.pins("scan_data")[0]
        level = 1 if facts.get("edge", "rising") == "rising" else 0
        vectors = [{**_quiet(found), clock: 1 - level, data: 0, scan: 1}, {clock: level},
                   {clock: 1 - level, pin: active}, {clock: level}, {clock: 1 - level, scan: 0, data: 1}, {clock: level}]
        seen = _outputs(found, vectors)
        if [seen[step][true] for step in (1, 3, 5)] != ["0", "1", "0"]:
            raise RoleError(f"{found.cell}: {pin} does not select {scan} in switch-level simulation")
        found_sequences.append(_sequence("scan select picks scan data", pin, vectors, seen, "select"))
    return found_sequences, facts
