# Confirmation runs of the role guesses in ngspice

from ifsense import kit
from ifsense.netlist import spice
from ifsense.spice import deck, pool

STEP = 2e-9
CLOCK_DELAY = 1e-9
RAMP = 50e-12
SAMPLE_BEFORE_END = 0.1e-9
LOAD = "5f"
RAIL_SHARE = 0.1


def level(voltage, vdd):
    """Read a node as '0' or '1' within 10% of a rail, else 'X'."""
    if voltage <= RAIL_SHARE * vdd:
        return "0"
    if voltage >= (1 - RAIL_SHARE) * vdd:
        return "1"
    return "X"


def waveforms(vectors, clock, vdd):
    """Piecewise-linear sources: pins change at the start of a step, the clock a nanosecond later."""
    current = dict(vectors[0])
    points = {pin: [(0.0, current[pin])] for pin in current}
    for step, vector in enumerate(vectors[1:], start=1):
        for pin, value in vector.items():
            if pin not in points:
                raise ValueError(f"pin {pin} is first set at step {step}, not at step 0")
            if value == current[pin]:
                continue
            start = step * STEP + (CLOCK_DELAY if pin == clock else 0.0)
            points[pin] += [(start, current[pin]), (start + RAMP, value)]
            current[pin] = value
    return {pin: " ".join(f"{time:.6g} {value * vdd:.6g}" for time, value in series) for pin, series in points.items()}


def render(found, sequence, corner, netlist_path, clock):
    circuit = found.circuit
    sources = waveforms(sequence["vectors"], clock, corner.vdd)
    missing = [pin for pin in circuit.inputs if pin not in sources]
    if missing:
        raise ValueError(f"{found.cell}: the sequence {sequence['name']!r} never sets {', '.join(missing)}")
    ports = circuit.instance_ports()
    samples = []
    for step, expected in enumerate(sequence["expect"]):
        for port, value in expected.items():
            if value in "01":
                samples.append({"name": f"s{step}_{port}".lower(), "net": port,
                                "time": f"{(step + 1) * STEP - SAMPLE_BEFORE_END:.6g}"})
    return deck.render(
        "confirm.sp", cell=found.cell, name=sequence["name"], corner_lib=str(kit.corner_lib()), section=corner.section,
        temp=corner.temp, vdd=corner.vdd, netlist=spice.subckt_text(netlist_path, found.cell),
        sources=[{"pin": pin, "pwl": sources[pin]} for pin in circuit.inputs], ports=ports,
        outputs=list(circuit.outputs), load=LOAD, print_step="10p", stop=f"{len(sequence['vectors']) * STEP:.6g}",
        samples=samples,
    )


def judge(sequence, figures, vdd):
    """Compare each sampled output with the switch-level expectation."""
    misses = []
    for step, expected in enumerate(sequence["expect"]):
        for port, value in expected.items():
            if value not in "01":
                continue
            voltage = figures[f"s{step}_{port}".lower()]
            seen = level(voltage, vdd)
            if seen != value:
                misses.append(f"step {step}: {port} is {voltage:.3f} V ({seen}), expected {value}")
    return misses


def run(found_cells, corner, jobs, build=pool.BUILD):
    """Run every confirmation of every cell; return {cell: [result]}."""
    decks, index = [], {}
    for cell, (found, sequences, netlist_path) in found_cells.items():
        clock = (found.pins("clock") or found.pins("enable"))[0] if found.kind != "combinational" else None
        for number, sequence in enumerate(sequences):
            label = f"{cell}/{number}"
            decks.append((label, render(found, sequence, corner, netlist_path, clock)))
            index[label] = (cell, sequence)
    results = pool.run_decks(decks, jobs=jobs, desc=f"confirmations {corner.name}", build=build) if decks else {}
    found_results = {cell: [] for cell in found_cells}
    for label in sorted(index, key=lambda name: (name.split("/")[0], int(name.split("/")[1]))):
        cell, sequence = index[label]
        misses = judge(sequence, results[label]["figures"], corner.vdd)
        found_results[cell].append({"name": sequence["name"], "pin": sequence["pin"], "passed": not misses, "misses": misses})
    return found_results
