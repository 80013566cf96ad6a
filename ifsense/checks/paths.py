# Timed paths: OpenSTA arrivals against ngspice

import argparse
import json
import math
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from ifsense import kit
from ifsense.checks import spef
from ifsense.liberty import reader
from ifsense.netlist import spice
from ifsense.spice import deck, pool

BUILD = kit.ROOT / "build" / "checks"
LIB_DIR = kit.ROOT / "build" / "lib"
TIMED_PATHS_TCL = kit.ROOT / "tcl" / "timed_paths.tcl"
SDF_READ_TCL = kit.ROOT / "tcl" / "sdf_read.tcl"
CRITERIA = ("pass-fail", "pushout")
BOUND = 0.10

# Port slew (ns, 20-80%), its full straight ramp, the load of each output port (fF) and the clock period (ns)
SLEW = 0.1
RAMP = SLEW / 0.6
LOAD = 10.0
PERIOD = 20.0

# A measured edge must land this long after its start edge (ns), so a crossing of a later event is never taken
WINDOW = 2.0

# Transient step and stop (ns). In one comparison run at tt while the check was written, a 2 ps step
# moved no arrival by more than 0.2 ps
STEP = 0.005
STOP = 26.0


class CheckError(Exception):
    pass


@dataclass(frozen=True)
class Edge:
    start: str
    end: str
    at: float


@dataclass(frozen=True)
class TimedPath:
    name: str
    kind: str
    port: str
    start: str
    end: str
    edges: tuple


# The paths: start port of the ramp, OpenSTA start and end, and each edge with the time of its start edge in the deck.
# A data path is found by find_timing_paths; a clock path ends on a clock pin and is read from the propagated clock.
PATHS = (
    TimedPath("launch_to_capture", "data", "clk", "u_launch/CLK", "u_capture/D",
              (Edge("rise", "rise", 10.0), Edge("rise", "fall", 16.0))),
    TimedPath("latch_transparent", "data", "d_latch", "d_latch", "q_latch",
              (Edge("rise", "rise", 22.0), Edge("fall", "fall", 24.0))),
    TimedPath("clear_to_q", "data", "clear_b", "clear_b", "q_capture",
              (Edge("fall", "fall", 20.0),)),
    TimedPath("gated_clock", "clock", "clk", "clk", "u_gated/CLK",
              (Edge("rise", "rise", 10.0), Edge("fall", "fall", 12.0))),
    TimedPath("gated_clock_to_q", "data", "clk", "u_gated/CLK", "q_gated",
              (Edge("rise", "rise", 10.0), Edge("rise", "fall", 16.0))),
)

# Levels held while the paths are timed, given to OpenSTA as case analysis
HELD = {"reset_b": 1, "gate": 1, "enable": 1, "scan_enable": 0, "set_b": 1}

# Level of each input port at the start of the deck, then its edges (ns, new level).
# The resets are released and the latch and the clock gate opened before the first clock edge,
# which loads 0 into every flip-flop, so the next edge launches a rise.
STIMULUS = {
    "clk": (0, ((4.0, 1), (6.0, 0), (10.0, 1), (12.0, 0), (16.0, 1), (18.0, 0))),
    "d_launch": (0, ((7.0, 1), (13.0, 0))),
    "clear_b": (0, ((1.0, 1), (20.0, 0))),
    "reset_b": (0, ((1.0, 1),)),
    "d_latch": (0, ((22.0, 1), (24.0, 0))),
    "gate": (0, ((2.0, 1),)),
    "enable": (0, ((2.0, 1),)),
    "scan_enable": (0, ()),
    "set_b": (1, ()),
    "d_gated": (0, ((7.0, 1), (13.0, 0))),
}


def keys(paths=PATHS):
    return [(path.name, edge.end) for path in paths for edge in path.edges]


def check_tables(design, paths=PATHS):
    """Stop where the path, held and stimulus tables disagree with each other or with the netlist."""
    inputs = [port for port, direction in design.ports.items() if direction == "input"]
    if sorted(inputs) != sorted(STIMULUS):
        raise CheckError(f"the stimulus drives {sorted(STIMULUS)}, the netlist's inputs are {sorted(inputs)}")
    for port, level in HELD.items():
        first, edges = STIMULUS[port]
        if (edges[-1][1] if edges else first) != level:
            raise CheckError(f"port {port} is held at {level} but the deck leaves it elsewhere")
    for path in paths:
        first, edges = STIMULUS[path.port]
        rising = {at for at, level in edges if level == 1}
        falling = {at for at, level in edges if level == 0}
        for edge in path.edges:
            if edge.at not in (rising if edge.start == "rise" else falling):
                raise CheckError(f"path {path.name}: port {path.port} has no {edge.start} at {edge.at} ns in the deck")


# Liberty

def liberty_files(corner, criterion, lib_dir=LIB_DIR):
    """The five written files of one criterion and corner."""
    folder = Path(lib_dir) / criterion / corner.name
    files = [folder / f"{cell}.lib" for cell in kit.CELLS]
    missing = [str(path) for path in files if not path.is_file()]
    if missing:
        raise CheckError(f"Liberty missing: {', '.join(missing)}")
    for cell, path in zip(kit.CELLS, files):
        expected = f"ifsense_{criterion.replace('-', '_')}_{corner.name}_{cell}"
        match = re.search(r"^\s*library\s*\(\s*\"?([\w.]+)\"?\s*\)", path.read_text(), re.M)
        if not match or match.group(1) != expected:
            raise CheckError(f"{path}: library name {match.group(1) if match else 'missing'}, expected {expected}")
    return files


def check_conditions(files, corner):
    """Stop on a Liberty whose nominal voltage or temperature is not the corner's."""
    for path in files:
        try:
            source = Path(path).read_text()
        except OSError as error:
            raise CheckError(f"{path}: the Liberty can't be read ({error.strerror})") from None
        for name, wanted in (("nom_voltage", corner.vdd), ("nom_temperature", corner.temp)):
            match = re.search(rf"^\s*{name}\s*:\s*([-+\d.eE]+)\s*;", source, re.M)
            if not match:
                raise CheckError(f"{path}: no {name}")
            try:
                value = float(match.group(1))
            except ValueError:
                raise CheckError(f"{path}: {name} is garbled: {match.group(1)!r}") from None
            if abs(value - wanted) > 1e-3:
                raise CheckError(f"{path}: {name} is {match.group(1)}, corner {corner.name} has {wanted:g}")


# OpenSTA

def tcl_list(items):
    return " ".join("{" + str(item) + "}" for item in items)


def settings(liberty, verilog, top, spef_path, sdf_path, clock="", period=PERIOD, slew=SLEW, load=LOAD / 1000,
             held=None, paths=()):
    """The ifsense array that tcl/timed_paths.tcl and tcl/sdf_read.tcl read."""
    held = HELD if held is None else held
    rows = [" ".join([path.name, path.kind, path.start, path.end, edge.start, edge.end])
            for path in paths for edge in path.edges]
    return {
        "liberty": tcl_list(liberty),
        "verilog": str(verilog),
        "top": top,
        "spef": str(spef_path or ""),
        "sdf": str(sdf_path),
        "clock": clock,
        "period": f"{period:g}",
        "slew": f"{slew:g}",
        "load": f"{load:g}",
        "held": tcl_list(f"{port} {level}" for port, level in held.items()),
        "paths": tcl_list(rows),
    }


def run_sta(values, script, run_file):
    """Write the settings and a line that sources the script, run sta and return its output."""
    if shutil.which("sta") is None:
        raise CheckError("sta (OpenSTA) is not on PATH")
    run_file = Path(run_file)
    run_file.parent.mkdir(parents=True, exist_ok=True)
    lines = [f"set ifsense({key}) {{{value}}}" for key, value in values.items()]
    lines.append(f"source {{{script}}}")
    run_file.write_text("\n".join(lines) + "\n")
    done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(run_file)], cwd=run_file.parent,
                          capture_output=True, text=True, stdin=subprocess.DEVNULL)
    output = done.stdout + done.stderr
    run_file.with_suffix(".log").write_text(output)
    complaints(output, run_file.name)
    if done.returncode != 0:
        raise CheckError(f"sta {run_file.name} exited with {done.returncode}")
    return output


def complaints(output, where):
    """Stop on the first warning or error OpenSTA printed."""
    for line in output.splitlines():
        if re.search(r"\b(warning|error)\b", line, re.IGNORECASE):
            raise CheckError(f"OpenSTA ({where}): {line.strip()}")


def read_arrivals(output, paths=PATHS):
    """Arrivals (ns) by path and edge from the report lines of tcl/timed_paths.tcl."""
    expected = keys(paths)
    arrivals = {}
    for line in output.splitlines():
        words = line.split()
        if not words or words[0] == "wrote":
            continue
        if words[0] == "no_path" and len(words) == 3:
            raise CheckError(f"OpenSTA found no path for {words[1]} {words[2]}")
        if words[0] != "arrival" or len(words) != 4:
            raise CheckError(f"OpenSTA printed a line the check cannot read: {line.strip()}")
        key = (words[1], words[2])
        if key not in expected:
            raise CheckError(f"OpenSTA reported {words[1]} {words[2]}, which is not a listed path edge")
        if key in arrivals:
            raise CheckError(f"OpenSTA reported {words[1]} {words[2]} twice")
        try:
            value = float(words[3])
        except ValueError:
            raise CheckError(f"OpenSTA arrival of {words[1]} {words[2]} is garbled: {words[3]!r}") from None
        if not math.isfinite(value):
            raise CheckError(f"OpenSTA arrival of {words[1]} {words[2]} is not finite: {words[3]}")
        arrivals[key] = value
    missing = [f"{name} {edge}" for name, edge in expected if (name, edge) not in arrivals]
    if missing:
        raise CheckError(f"OpenSTA printed no arrival of {', '.join(missing)}")
    return arrivals


def read_back(output):
    """Count the cell arcs the SDF annotated; every one must be."""
    match = re.search(r"^\s*cell arcs\s+(\d+)\s+(\d+)\s+(\d+)\s*$", output, re.M)
    if not match:
        raise CheckError("the SDF read-back printed no count of annotated cell arcs")
    total, annotated, missing = (int(value) for value in match.groups())
    if total == 0 or annotated != total or missing:
        raise CheckError(f"the SDF read-back annotated {annotated} of {total} cell arcs")
    return {"cell_arcs": total, "annotated": annotated}


# Conditions in the SDF
# write_sdf takes COND from sdf_cond, and read_sdf annotates an IOPATH or check without COND to every
# conditional arc of its pins, so a lost sdf_cond passes read_back. The conditions are therefore counted.
# Each timing group with a when, of a type that write_sdf writes, is one arc set of OpenSTA for each of
# its related pins, and gives one COND entry per instance: a (COND ... (IOPATH ...)) under DELAY, or one
# timing check with a COND on a port. A check whose rise and fall margins differ is written twice, once
# for each data edge, so the checks of an instance are counted once for each kind, ports and COND texts.

SDF_TYPES = {
    "combinational", "combinational_rise", "combinational_fall", "three_state_enable", "three_state_enable_rise",
    "three_state_enable_fall", "rising_edge", "falling_edge", "clear", "preset", "setup_rising", "setup_falling",
    "hold_rising", "hold_falling", "recovery_rising", "recovery_falling", "removal_rising", "removal_falling",
}
SDF_TOKEN = re.compile(r'"[^"]*"|[()]|[^\s()"]+|(?P<bad>")')


def conditional_groups(files, instances):
    """COND entries that each instance must have in the SDF, from the conditional timing groups of its cell."""
    counts = {}
    try:
        for path in files:
            for cell in reader.read(path).get_groups("cell"):
                name = reader.text(cell.args[0]) if cell.args else ""
                counts[name] = 0
                for timing in (timing for pin in cell.get_groups("pin") for timing in pin.get_groups("timing")):
                    fields = {attribute: (reader.text(timing.get_attributes(attribute)[0])
                                          if timing.get_attributes(attribute) else None)
                              for attribute in ("related_pin", "timing_type", "when")}
                    if fields["when"] is not None and (fields["timing_type"] or "combinational") in SDF_TYPES:
                        counts[name] += len((fields["related_pin"] or "").split())
    except reader.LibertyError as error:
        raise CheckError(str(error)) from None

    missing = sorted({instance.cell for instance in instances} - set(counts))
    if missing:
        raise CheckError(f"no Liberty file holds the cell {', '.join(missing)}")
    return {instance.name: counts[instance.cell] for instance in instances}


def _sdf_tree(text, where):
    stack = [[]]
    for match in SDF_TOKEN.finditer(text):
        token = match.group()
        if match.lastgroup == "bad":
            raise CheckError(f"{where}: a quote at character {match.start()} is never closed")
        if token == "(":
            stack.append([])
        elif token == ")":
            if len(stack) == 1:
                raise CheckError(f"{where}: a ')' at character {match.start()} closes nothing")
            closed = stack.pop()
            stack[-1].append(closed)
        else:
            stack[-1].append(token)
    if len(stack) > 1:
        raise CheckError(f"{where}: {len(stack) - 1} '(' never closed")
    if len(stack[0]) != 1 or not isinstance(stack[0][0], list) or stack[0][0][:1] != ["DELAYFILE"]:
        raise CheckError(f"{where}: the file is not one DELAYFILE group")
    return stack[0][0]


def _lists(items, where):
    for item in items:
        if not isinstance(item, list) or not item:
            raise CheckError(f"{where}: {item!r} stands where a group must")
    return items


def _groups(items, keyword, where):
    return [item for item in _lists(items, where) if item[0] == keyword]


def _port(port_tchk, where):
    # take the COND text and the port, without its edge
    condition = None
    if isinstance(port_tchk, list) and port_tchk[:1] == ["COND"]:
        if len(port_tchk) < 3:
            raise CheckError(f"{where}: a COND without a condition or a port")
        condition, port_tchk = " ".join(map(str, port_tchk[1:-1])), port_tchk[-1]
    if isinstance(port_tchk, list):
        if len(port_tchk) != 2 or port_tchk[0] not in ("posedge", "negedge"):
            raise CheckError(f"{where}: cannot read the port {port_tchk}")
        port_tchk = port_tchk[1]
    return condition, port_tchk


def conditional_entries(sdf_path):
    """COND entries by instance of an SDF file, counted as conditional_groups counts the Liberty."""
    sdf_path = Path(sdf_path)
    if not sdf_path.is_file():
        raise CheckError(f"no SDF at {sdf_path}")
    where = f"SDF {sdf_path}"
    root = _sdf_tree(sdf_path.read_text(errors="replace"), where)

    counts = {}
    for cell in _groups(root[1:], "CELL", where):
        instances = _groups(cell[1:], "INSTANCE", where)
        if len(instances) != 1 or not all(isinstance(item, str) for item in instances[0]):
            raise CheckError(f"{where}: a CELL without exactly one INSTANCE")
        name = " ".join(instances[0][1:])

        # count the conditional IOPATHs
        count = 0
        for delay in _groups(cell[1:], "DELAY", where):
            for kind in _lists(delay[1:], where):
                count += len(_groups(kind[1:], "COND", where))

        # count the conditional checks, once over both data edges
        checks = set()
        for timing_check in _groups(cell[1:], "TIMINGCHECK", where):
            for check in _lists(timing_check[1:], where):
                if len(check) < 3:
                    raise CheckError(f"{where}: instance {name}: the check {check[0]} has no two ports")
                ports = (_port(check[1], where), _port(check[2], where))
                if any(condition is not None for condition, _ in ports):
                    checks.add((check[0], ports))
        counts[name] = counts.get(name, 0) + count + len(checks)
    return counts


def compare_conditions(expected, found):
    """Stop on an instance whose COND entries in the SDF differ in number from its conditional timing groups."""
    wrong = [f"{name or 'the top'} {found.get(name, 0)} against {expected.get(name, 0)}"
             for name in sorted(set(expected) | set(found)) if found.get(name, 0) != expected.get(name, 0)]
    if wrong:
        raise CheckError(f"COND entries of the SDF against conditional timing groups of the Liberty: {'; '.join(wrong)}")
    return sum(expected.values())


# ngspice

def node(name):
    """The deck node of a SPEF node: a port by name, an instance pin or inner node with its colon doubled to __."""
    return name.replace(":", "__")


def pwl(first, edges, vdd):
    points = [(0.0, first * vdd)]
    level = first
    for at, new in edges:
        points += [(at, level * vdd), (at + RAMP, new * vdd)]
        level = new
    return " ".join(f"{time:.6g}n {volts:.6g}" for time, volts in points)


def deck_text(design, networks, corner, paths=PATHS):
    netlist = kit.cell_netlist()
    subckts = spice.read(netlist)

    # Connect each instance in the kit's port order
    instances = []
    for instance in design.instances:
        nodes = []
        for port in subckts[instance.cell].ports:
            if port == "VDD":
                nodes.append("vdd")
            elif port == "VSS":
                nodes.append("0")
            elif port in instance.connections or port in spef.OUTPUT_PINS[instance.cell]:
                nodes.append(node(spef.pin_node(instance.name, port)))
            else:
                raise CheckError(f"instance {instance.name}: input {port} is not connected")
        instances.append({"name": instance.name, "cell": instance.cell, "nodes": " ".join(nodes)})

    # Lay the same wires as the SPEF
    resistors, capacitors = [], []
    for network in networks:
        resistors += [{"first": node(first), "second": node(second), "value": f"{value:.6g}"}
                      for first, second, value in network.resistors]
        capacitors += [{"node": node(name), "value": f"{value:.6g}"} for name, value in network.capacitors.items()]

    # Measure each edge from its start port to its end node
    measures = []
    for path in paths:
        end = node(path.end.replace("/", ":"))
        for edge in path.edges:
            measures.append({"name": f"{path.name}_{edge.end}", "start": path.port, "end": end,
                             "start_edge": edge.start, "end_edge": edge.end, "after": f"{edge.at - 0.5:g}"})

    outputs = [port for port, direction in design.ports.items() if direction == "output"]
    return deck.render(
        "timed_paths.sp",
        design=design.name,
        corner=corner.name,
        corner_lib=kit.corner_lib(),
        section=corner.section,
        cell_netlist=netlist,
        temp=f"{corner.temp:g}",
        vdd=f"{corner.vdd:g}",
        half=f"{corner.vdd / 2:g}",
        ramp=f"{RAMP:.6g}",
        sources=[{"port": port, "pwl": pwl(first, edges, corner.vdd)} for port, (first, edges) in STIMULUS.items()],
        instances=instances,
        resistors=resistors,
        capacitors=capacitors,
        loads=[{"port": port, "value": f"{LOAD:g}"} for port in outputs],
        step=f"{STEP:g}",
        stop=f"{STOP:g}",
        measures=measures,
    )


def read_figures(figures, paths=PATHS):
    """Arrivals (ns) by path and edge from the deck's figures (s)."""
    arrivals = {}
    for path in paths:
        for edge in path.edges:
            name = f"{path.name}_{edge.end}"
            if name not in figures:
                raise CheckError(f"ngspice gave no figure {name}")
            try:
                value = float(figures[name]) * 1e9
            except (TypeError, ValueError):
                raise CheckError(f"ngspice figure {name} is not a number: {figures[name]!r}") from None
            if not 0 < value < WINDOW:
                raise CheckError(f"ngspice figure {name} is {value:.4g} ns, outside 0 to {WINDOW:g} ns after its start edge")
            arrivals[(path.name, edge.end)] = value
    return arrivals


# Comparison

@dataclass
class Comparison:
    rows: list
    worst: float
    passed: bool


def compare(sta, reference, bound=BOUND, expected=None):
    """Relative error |sta - spice| / spice of every path edge; passes when the worst is at most the bound."""
    expected = list(sta) if expected is None else expected
    rows = []
    for key in expected:
        if key not in sta:
            raise CheckError(f"no OpenSTA arrival of {key[0]} {key[1]}")
        if key not in reference:
            raise CheckError(f"no ngspice arrival of {key[0]} {key[1]}")
        if reference[key] <= 0:
            raise CheckError(f"ngspice arrival of {key[0]} {key[1]} is {reference[key]:g} ns, so no error can be formed")
        error = abs(sta[key] - reference[key]) / reference[key]
        rows.append({"path": key[0], "edge": key[1], "sta_ns": sta[key], "spice_ns": reference[key], "error": error})
    if not rows:
        raise CheckError("no path edge to compare")
    worst = max(row["error"] for row in rows)
    return Comparison(rows, worst, worst <= bound)


def table(comparison, bound=BOUND):
    lines = [f"  {'path':<20} {'edge':<5} {'OpenSTA ns':>11} {'ngspice ns':>11} {'error':>7}"]
    for row in comparison.rows:
        lines.append(f"  {row['path']:<20} {row['edge']:<5} {row['sta_ns']:>11.4f} {row['spice_ns']:>11.4f} "
                     f"{row['error'] * 100:>6.2f}%")
    verdict = "pass" if comparison.passed else "FAIL"
    lines.append(f"  worst error {comparison.worst * 100:.2f}% against the bound of {bound * 100:g}%: {verdict}")
    return "\n".join(lines)


# Check

def run(corner_name, criterion=None, lib_dir=LIB_DIR, liberty=None, build=BUILD):
    corner = kit.corner(corner_name)
    build = Path(build)

    # Remove the last result, so a failed run leaves none behind
    name = f"{criterion}_{corner.name}" if criterion and not liberty else corner.name
    result_path = build / f"timed_paths_{name}.json"
    result_path.unlink(missing_ok=True)

    # Find the Liberty
    if liberty:
        files = [Path(path).resolve() for path in liberty]
        missing = [str(path) for path in files if not path.is_file()]
        if missing:
            raise CheckError(f"Liberty missing: {', '.join(missing)}")
        label = "given"
    else:
        if criterion is None:
            raise CheckError("give --criterion (pass-fail or pushout) or --liberty FILE")
        files = [path.resolve() for path in liberty_files(corner, criterion, lib_dir)]
        label = criterion
    check_conditions(files, corner)
    print(f"timed paths at {corner.name} ({corner.section}, {corner.vdd:g} V, {corner.temp:g} C), Liberty {label}:")
    for path in files:
        print(f"  {path}")

    # Write the SPEF
    design, networks = spef.write(spef.DESIGN, build / "timed_paths.spef")
    check_tables(design)
    print(f"wrote {build / 'timed_paths.spef'} ({len(networks)} nets, test values of R and C)")

    # Time the paths and write the SDF
    sdf_path = build / f"timed_paths_{name}.sdf"
    values = settings(files, spef.DESIGN, design.name, build / "timed_paths.spef", sdf_path, clock="clk", paths=PATHS)
    output = run_sta(values, TIMED_PATHS_TCL, build / f"timed_paths_{name}.tcl")
    sta = read_arrivals(output)
    if not sdf_path.is_file():
        raise CheckError(f"OpenSTA wrote no SDF at {sdf_path}")
    print(f"OpenSTA gave {len(sta)} arrivals and wrote {sdf_path}")

    # Read the SDF back
    output = run_sta(values, SDF_READ_TCL, build / f"sdf_read_{name}.tcl")
    annotated = read_back(output)
    annotated["conditional"] = compare_conditions(conditional_groups(files, design.instances),
                                                  conditional_entries(sdf_path))
    print(f"SDF read back with no warning, {annotated['annotated']} of {annotated['cell_arcs']} cell arcs annotated, "
          f"{annotated['conditional']} COND entries as the conditional timing groups of the Liberty")

    # Run the transistor paths
    text = deck_text(design, networks, corner)
    print(f"running the ngspice deck of {len(keys())} path edges")
    results = pool.run_decks([(f"timed_paths_{corner.name}", text)], jobs=1, desc="timed paths", build=build)
    reference = read_figures(results[f"timed_paths_{corner.name}"]["figures"])

    # Compare and record
    comparison = compare(sta, reference, expected=keys())
    print(table(comparison))
    record = {
        "corner": corner.name,
        "criterion": criterion if not liberty else None,
        "liberty": [str(path) for path in files],
        "slew_ns": SLEW,
        "load_ff": LOAD,
        "bound": BOUND,
        "spef": str(build / "timed_paths.spef"),
        "sdf": str(sdf_path),
        "sdf_read": annotated,
        "paths": comparison.rows,
        "worst_error": comparison.worst,
        "pass": comparison.passed,
    }
    result_path.write_text(json.dumps(record, indent=2) + "\n")
    print(f"wrote {result_path}")
    return comparison


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ifsense.checks.paths",
                                     description="Compare OpenSTA arrivals of the timed paths with ngspice.")
    parser.add_argument("--corner", default="tt", choices=sorted(kit.corners()), help="corner (default tt)")
    parser.add_argument("--criterion", choices=CRITERIA, help="criterion of the written Liberty")
    parser.add_argument("--lib-dir", default=str(LIB_DIR), help="folder of the written Liberty (default build/lib)")
    parser.add_argument("--liberty", nargs="+", help="Liberty files to read instead of the written ones")
    args = parser.parse_args(argv)
    try:
        comparison = run(args.corner, args.criterion, args.lib_dir, args.liberty)
    except (CheckError, spef.SpefError, kit.KitError, spice.NetlistError, pool.DecksFailed) as error:
        print(f"timed paths: FAIL: {error}", file=sys.stderr)
        return 1
    return 0 if comparison.passed else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
