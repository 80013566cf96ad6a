# Discovery stage

import datetime
import json
from pathlib import Path

from ifsense import kit, pending
from ifsense.arcs import behaviour, compare, confirm, emit, forms, functions, logic, roles
from ifsense.liberty import cell as cell_writer
from ifsense.liberty import reader
from ifsense.netlist import circuit as circuits
from ifsense.netlist import spice
from ifsense.spice import pool

PENDING = kit.ROOT / "signoff" / "pending"


class DiscoveryError(Exception):
    pass


def analyse(subckt, path):
    """Stages, loops, roles and the switch-level sequences of one cell."""
    found = roles.discover(circuits.build(subckt, path))
    sequences, facts = behaviour.confirmations(found)
    return found, sequences, facts


def timing(found, facts):
    """Group, functions and arcs of one cell, with the sequences that confirm the arcs."""
    if found.kind == "combinational":
        return None, [], []
    description = functions.describe(found, facts)
    arcs, sequences = emit.emit(found, facts, description)
    return description, arcs, sequences


def record(found, facts, results, note, path, description=None, arcs=(), arc_results=()):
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
        "confirmed": all(result["passed"] for result in list(results) + list(arc_results)) if results else None,
        "group": (description or {}).get("group"),
        "clock_gating_integrated_cell": (description or {}).get("clock_gating_integrated_cell"),
        "state_node": (description or {}).get("state_node"),
        "pins": (description or {}).get("pins", {}),
        "arcs": [_arc_record(arc, arc_results) for arc in arcs],
        "arc_confirmations": list(arc_results),
    }


def _arc_record(arc, arc_results):
    by_name = {result["name"]: result for result in arc_results}
    results = [by_name[name] for name in arc["sequences"] if name in by_name]
    entry = {key: value for key, value in arc.items()}
    entry["confirmed"] = all(result["passed"] for result in results) if len(results) == len(arc["sequences"]) else None
    entry["seen"] = [miss for result in results for miss in result["misses"]]
    return entry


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
    if entry["group"]:
        lines += arc_table(entry)
    return "\n".join(lines)


def arc_table(entry):
    """The group, the functions and the arcs of a cell as the command prints them."""
    group = entry["group"]
    if group is None:
        return ["  no state group: the cell holds no storage loop"]
    lines = [f"  group: {group['kind']} ({', '.join(group['variables'])})"
             + (f", clock_gating_integrated_cell {entry['clock_gating_integrated_cell']}"
                if entry["clock_gating_integrated_cell"] else "")]
    lines += [f"    {name:<18} {text}" for name, text in group["functions"].items()]
    lines += [f"    {pin:<18} function {pin_entry['function']}" for pin, pin_entry in entry["pins"].items()
              if pin_entry["function"]]
    lines.append(f"  {'pin':<8} {'related':<8} {'timing_type':<14} {'timing_sense':<15} {'when':<20} {'states':>6}  confirmed")
    for arc in entry["arcs"]:
        confirmed = {True: "yes", False: "NO", None: "not run"}[arc["confirmed"]]
        lines.append(f"  {arc['pin']:<8} {arc['related_pin']:<8} {arc['timing_type']:<14} {arc['timing_sense'] or '-':<15} "
                     f"{arc['when'] or '-':<20} {len(arc['side_states']):>6}  {confirmed}")
    for result in entry["arc_confirmations"]:
        if not result["passed"]:
            lines.append(f"  NOT CONFIRMED: {result['name']}")
            lines += [f"    {miss}" for miss in result["misses"]]
    return lines


def _netlist(netlist):
    if netlist is None:
        return kit.cell_netlist()
    path = Path(netlist)
    if not path.is_file():
        raise DiscoveryError(f"{path}: no such netlist file")
    return path


def _shipped(cells, corner_name, liberty):
    """Read the shipped identities first, so that a bad Liberty stops the run before any deck."""
    path = Path(liberty) if liberty else kit.shipped_liberty(kit.corner(corner_name))
    identities = {cell: reader.identity(path, cell) for cell in cells}
    for cell, shipped in identities.items():
        texts = [arc["when"] for arc in shipped["arcs"]]
        texts += [pin.get("function") or pin.get("state_function") for pin in shipped["pins"].values()]
        if shipped["group"] and shipped["group"]["kind"] != "statetable":
            texts += [text for name, text in shipped["group"]["functions"].items() if name in compare.FUNCTIONS]
        for text in texts:
            if text is not None:
                try:
                    logic.parse(text)
                except logic.LogicError as error:
                    raise DiscoveryError(f"{path}: cell {cell}: {error}") from None
    return path, reader.library_name(path), identities


def run(cells, jobs, netlist=None, corner_name="tt", build=pool.BUILD, compare_corner=None, liberty=None,
        pending_path=PENDING):
    """Discover each cell, confirm its roles and arcs in ngspice, write build/arcs/CELL.json and compare."""
    path = _netlist(netlist)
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
        analysed[used] = analyse(subckts[used], path)
    shipped = _shipped(list(analysed), compare_corner, liberty) if compare_corner or liberty else None

    # confirm the roles and then the arcs of every cell in one pool
    corner = kit.corner(corner_name)
    described, runs = {}, {}
    for cell, (found, sequences, facts) in analysed.items():
        described[cell] = timing(found, facts)
        runs[cell] = (found, sequences + described[cell][2], path)
    results = confirm.run(runs, corner, jobs, build)

    out = build / "arcs"
    out.mkdir(parents=True, exist_ok=True)
    entries = {}
    for cell, (found, sequences, facts) in analysed.items():
        description, arcs, _ = described[cell]
        roles_done, arcs_done = results[cell][:len(sequences)], results[cell][len(sequences):]
        entry = record(found, facts, roles_done, notes[cell], path, description, arcs, arcs_done)
        entry.update(corner=corner.name, commit=kit.commit(),
                     date=datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC"))
        (out / f"{cell}.json").write_text(json.dumps(entry, indent=1) + "\n")
        if entry["group"]:
            header = cell_writer.minimal_header(corner.vdd, corner.temp)
            text = cell_writer.library_text(f"ifsense_arcs_{cell}", [cell_writer.cell_text(compare.identity(entry))], header)
            (out / f"{cell}.lib").write_text(f"/* Arc identities of {cell} without values, written by ifsense discover */\n{text}")
        print(table(entry))
        entries[cell] = entry
    _check_confirmed(entries, pending_path)
    if shipped:
        _compare(entries, shipped, pending_path, out)
    return entries


def _check_confirmed(entries, pending_path):
    """Stop on a failed confirmation that signoff/pending does not list with its arc."""
    rows = pending.read_rows(pending_path)
    unlisted = []
    for cell, entry in entries.items():
        if entry["confirmed"] is not False:
            continue
        key = f"miss:discovery:{cell}"
        if key not in dict(rows):
            unlisted.append(key)
            continue
        for arc in entry["arcs"]:
            if arc["confirmed"] is False and not compare.listed(cell, emit.label(arc), rows):
                unlisted.append(f"{key} ({emit.label(arc)})")

        # a run of no arc, such as clear and preset asserted together, is named by its own name
        used = {name for arc in entry["arcs"] for name in arc["sequences"]}
        for result in entry.get("arc_confirmations", []):
            if not result["passed"] and result["name"] not in used and not compare.listed(cell, result["name"], rows):
                unlisted.append(f"{key} ({result['name']})")
    if unlisted:
        raise DiscoveryError(f"confirmations failed and are not on signoff/pending: {', '.join(unlisted)}")


def _compare(entries, shipped, pending_path, out):
    path, library, identities = shipped
    rows = pending.read_rows(pending_path)
    total = 0
    for cell, entry in entries.items():
        found = compare.compare(compare.identity(entry), identities[cell])
        try:
            found = compare.show_forms(found, lambda: forms.shown(cell, out / f"{cell}.lib", path))
        except forms.FormError as error:
            raise DiscoveryError(str(error)) from None
        lines, unlisted = compare.report(cell, library, found, rows)
        print("\n".join(lines))
        total += unlisted
    if total:
        raise DiscoveryError(f"{total} differences from the arcs of {path.name} stand on no row of signoff/pending")
    print(f"every difference from the arcs of {path.name} stands on signoff/pending or is one of form")
