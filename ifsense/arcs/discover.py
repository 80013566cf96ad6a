# Discovery stage

import datetime
import json

from ifsense import kit, pending
from ifsense.arcs import behaviour, confirm, roles
from ifsense.netlist import circuit as circuits
from ifsense.netlist import spice
from ifsense.spice import pool


class DiscoveryError(Exception):
    pass


def analyse(subckt, path):
    """Stages, loops, roles and the switch-level sequences of one cell."""
    found = roles.discover(circuits.build(subckt, path))
    sequences, facts = behaviour.confirmations(found)
    return found, sequences, facts


def record(found, facts, results, note, path):
    stages = [
        {"index": stage.index, "kind": stage.kind, "description": stage.describe(), "devices": list(stage.devices),
         "inputs": list(stage.inputs), "outputs": list(stage.outputs)}
        for stage in found.stages
    ]
    roles_out = {}
    for pin, entry in found.roles.items():
        roles_out[pin] = {key: value for key, value in entry.items() if key != "copies"}
    return {
        "cell": found.cell, "netlist": str(path), "substitution": note, "kind": found.kind,
        "inputs": list(found.circuit.inputs), "outputs": list(found.circuit.outputs),
        "supplies": {"power": found.circuit.power, "ground": found.circuit.ground},
        "stages": stages,
        "loops": [{"nets": list(loop.nets), "stages": list(loop.stages)} for loop in found.loops],
        "roles": roles_out, "output_sources": found.outputs, "facts": facts,
        "assumptions": found.assumptions, "confirmations": results,
        "confirmed": all(result["passed"] for result in results) if results else None,
    }


def table(entry):
    lines = [f"{entry['cell']}: {entry['kind']}, {len(entry['stages'])} stages, {len(entry['loops'])} loops"
             + (f" ({entry['substitution']})" if entry["substitution"] else "")]
    lines.append(f"  {'pin':<10} {'role':<14} {'level':<8} rule")
    for pin, role in entry["roles"].items():
        level = role.get("kind", "")
        if "active" in role:
            level = f"{level} {'high' if role['active'] else 'low'}".strip()
        lines.append(f"  {pin:<10} {role['role']:<14} {level:<14} {role['rule'] or '-'}")
    for name, facts in (("edge", entry["facts"].get("edge")), ("transparent", entry["facts"].get("transparent"))):
        if facts is not None:
            lines.append(f"  {name}: {facts}")
    for item in entry["assumptions"]:
        lines.append(f"  assumption: {item}")
    if entry["confirmed"] is None:
        lines.append("  not confirmed: the cell holds no storage loop, so no role is guessed or run")
    for result in entry["confirmations"]:
        lines.append(f"  {'confirmed' if result['passed'] else 'NOT CONFIRMED'}: {result['name']} ({result['pin']})")
        lines += [f"    {miss}" for miss in result["misses"]]
    return "\n".join(lines)


def listed_misses(path=kit.ROOT / "signoff" / "pending"):
    return {key for key, _ in pending.read_rows(path) if key.startswith("miss:discovery:")}


def run(cells, jobs, netlist=None, corner_name="tt", build=pool.BUILD):
    """Discover each cell, confirm its roles in ngspice and write build/arcs/CELL.json."""
    path = netlist or kit.cell_netlist()
    subckts = spice.read(path)
    analysed = {}
    notes = {}
    for name in cells:
        used, note = kit.resolve_cell(name, subckts) if netlist is None else (name, None)
        if used not in subckts:
            raise DiscoveryError(f"{path}: no subcircuit {used}")
        if note:
            print(f"note: {note}")
        notes[used] = note
        found, sequences, facts = analyse(subckts[used], path)
        analysed[used] = (found, sequences, facts)

    corner = kit.corner(corner_name)
    results = confirm.run({cell: (found, sequences, path) for cell, (found, sequences, _) in analysed.items()}, corner, jobs, build)
    out = build / "arcs"
    out.mkdir(parents=True, exist_ok=True)
    entries = {}
    for cell, (found, _, facts) in analysed.items():
        entry = record(found, facts, results[cell], notes[cell], path)
        entry.update(corner=corner.name, commit=kit.commit(),
                     date=datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC"))
        (out / f"{cell}.json").write_text(json.dumps(entry, indent=1) + "\n")
        print(table(entry))
        entries[cell] = entry

    failed = [f"miss:discovery:{cell}" for cell, entry in entries.items() if entry["confirmed"] is False]
    unlisted = [key for key in failed if key not in listed_misses()]
    if unlisted:
        raise DiscoveryError(f"confirmations failed and are not on signoff/pending: {', '.join(unlisted)}")
    return entries
