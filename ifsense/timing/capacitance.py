# Input pin capacitance from the charge of one edge

from ifsense import kit
from ifsense.arcs.functions import assignments
from ifsense.liberty import header as headers
from ifsense.netlist import spice
from ifsense.spice import deck, pool
from ifsense.timing import delay

PERIOD = 2e-9
WINDOW = 1.5e-9
# the largest step of the two pulses' transient
STEP = "50p"
# ngspice counts a source's current from its + node through it, so the charge that a rising pin draws
# from its source integrates negative and the charge that a falling pin returns positive
SIGNS = {"rise": -1.0, "fall": 1.0}


class CapacitanceError(Exception):
    pass


def render(cell, circuit, netlist, corner, header, pin, levels, slew):
    """Two pulses on `pin` with the other inputs held; the charge of the second pulse's edges is measured."""
    ramp_rise = delay.full_ramp(slew, header, "rise")
    ramp_fall = delay.full_ramp(slew, header, "fall")
    vdd = corner.vdd
    times = [PERIOD * (number + 1) for number in range(4)]
    points = [(0.0, 0.0)]
    for number, time in enumerate(times):
        low, high = (0.0, vdd) if number % 2 == 0 else (vdd, 0.0)
        ramp = ramp_rise if number % 2 == 0 else ramp_fall
        points += [(time, low), (time + ramp, high)]
    pwl = "pwl(" + " ".join(f"{time:.9g} {value:.6g}" for time, value in points) + ")"
    sources = []
    for name in circuit.inputs:
        value = pwl if name == pin else f"{levels[name] * vdd:g}"
        sources.append({"pin": name, "value": value})
    ports = circuit.instance_ports()
    state = "&".join(f"{name}={level}" for name, level in sorted(levels.items())) or "no other input"
    return deck.render(
        "capacitance.sp", cell=cell, name=f"{pin} at {state}, slew {slew:.6g} s", corner_lib=str(kit.corner_lib()),
        section=corner.section, temp=f"{corner.temp:g}", netlist=netlist, vdd=f"{vdd:g}", sources=sources,
        ports=ports, step=STEP, stop=f"{times[3] + WINDOW:.9g}", pin=pin,
        rise_from=f"{times[2]:.9g}", rise_to=f"{times[2] + WINDOW:.9g}",
        fall_from=f"{times[3]:.9g}", fall_to=f"{times[3] + WINDOW:.9g}",
    )


def run(cell_jobs, corner, header, jobs, build):
    """Rise and fall capacitance of every input pin, the largest over the states of the other inputs."""
    slew = header.template(headers.DELAY_TEMPLATE)["index_1"][0] * header.scale("time")
    decks, where = [], {}
    for cell, (found, _) in cell_jobs.items():
        circuit = found.circuit
        netlist = spice.subckt_text(kit.cell_netlist(), cell)
        for pin in circuit.inputs:
            others = [name for name in circuit.inputs if name != pin]
            for levels in assignments(others):
                label = f"{cell} {pin} " + ("&".join(f"{name}={level}" for name, level in levels.items()) or "alone")
                decks.append((label, render(cell, circuit, netlist, corner, header, pin, levels, slew)))
                where[label] = (cell, pin, levels)
    results = pool.run_decks(decks, jobs=jobs, desc=f"capacitance {corner.name}", build=build)
    pins = {cell: {} for cell in cell_jobs}
    for label, (cell, pin, levels) in where.items():
        figures = results[label]["figures"]
        entry = pins[cell].setdefault(pin, {"rise": None, "fall": None, "rise_state": None, "fall_state": None,
                                            "slew": slew, "states": 0})
        entry["states"] += 1
        for edge, sign in SIGNS.items():
            charge = figures[f"charge_{edge}"]
            if not charge * sign > 0:
                raise CapacitanceError(f"{label}: charge_{edge} is {charge:.4g} C, where the pin's {edge} "
                                       f"{'draws' if edge == 'rise' else 'returns'} charge")
            value = abs(charge) / corner.vdd
            if entry[edge] is None or value > entry[edge]:
                entry[edge], entry[f"{edge}_state"] = value, levels
    return pins
