# Liberty text of a discovered cell

from ifsense.arcs import logic

INDENT = "  "

CLOCK_GATE_PINS = {
    "clock": "clock_gate_clock_pin",
    "enable": "clock_gate_enable_pin",
    "test": "clock_gate_test_pin",
    "out": "clock_gate_out_pin",
    "obs": "clock_gate_obs_pin",
}

GROUP_ATTRIBUTES = {
    "ff": ("next_state", "clocked_on", "clocked_on_also", "clear", "preset",
           "clear_preset_var1", "clear_preset_var2"),
    "latch": ("data_in", "enable", "clear", "preset", "clear_preset_var1", "clear_preset_var2"),
}

# The state the outputs take while clear and preset are both asserted is a bare letter, not a function
CLEAR_PRESET_STATES = ("clear_preset_var1", "clear_preset_var2")


def quote(text):
    return f'"{text}"'


def number(value):
    return f"{float(value or 0):.10g}"


def indent(lines, depth=1):
    return [INDENT * depth + line if line else line for line in lines]


def group(kind, name, lines):
    return [f"{kind} ({name}) {{", *indent(lines), "}"]


def state_group(state):
    kind = state["kind"]
    if kind not in GROUP_ATTRIBUTES:
        raise ValueError(f"state group kind {kind!r} is neither ff nor latch")
    functions = state["functions"]
    unknown = set(functions) - set(GROUP_ATTRIBUTES[kind])
    if unknown:
        raise ValueError(f"{kind} group has no attribute {', '.join(sorted(unknown))}")

    # write the attributes in a fixed order
    lines = []
    for attribute in GROUP_ATTRIBUTES[kind]:
        value = functions.get(attribute)
        if value is None:
            continue
        if attribute in CLEAR_PRESET_STATES:
            lines.append(f"{attribute} : {value};")
        else:
            lines.append(f"{attribute} : {quote(value)};")
    return group(kind, ", ".join(state["variables"]), lines)


def timing_group(arc, body=None):
    lines = [f"related_pin : {quote(arc['related_pin'])};", f"timing_type : {arc['timing_type']};"]
    if arc.get("timing_sense") is not None:
        lines.append(f"timing_sense : {arc['timing_sense']};")

    # give write_sdf the condition as well
    # OpenSTA writes SDF COND from sdf_cond alone and ignores when there. On a setup or hold group it puts
    # sdf_cond on both ports of the check, so sdf_cond_start and sdf_cond_end are left out.
    if arc.get("when") is not None:
        lines.append(f"when : {quote(arc['when'])};")
        lines.append(f"sdf_cond : {quote(logic.sdf_condition(arc['when']))};")
    lines.extend(body or [])
    return group("timing", "", lines)


def pin_group(name, pin, arcs, extra=None, timing_body=None):
    lines = [f"direction : {pin['direction']};"]
    if pin.get("clock"):
        lines.append("clock : true;")
    if pin.get("clock_gate") is not None:
        lines.append(f"{CLOCK_GATE_PINS[pin['clock_gate']]} : true;")
    if pin.get("function") is not None:
        lines.append(f"function : {quote(pin['function'])};")
    lines.extend(extra or [])

    # add the arcs ending on this pin
    for arc in arcs:
        if arc["pin"] == name:
            body = timing_body(arc) if timing_body else None
            lines.extend(timing_group(arc, body))
    return group("pin", name, lines)


def cell_lines(identity, pin_lines_by_name=None, timing_body=None):
    pin_lines_by_name = pin_lines_by_name or {}
    lines = [f"area : {number(identity.get('area'))};"]
    if identity.get("clock_gating_integrated_cell") is not None:
        lines.append(f"clock_gating_integrated_cell : {quote(identity['clock_gating_integrated_cell'])};")
    if identity.get("group") is not None:
        lines.extend(state_group(identity["group"]))

    # check every arc lands on a pin of the cell
    arcs = identity.get("arcs", [])
    for arc in arcs:
        for end in (arc["pin"], arc["related_pin"]):
            if end not in identity["pins"]:
                raise ValueError(f"arc {arc['related_pin']} to {arc['pin']} names no pin {end} of {identity['cell']}")

    for name, pin in identity["pins"].items():
        lines.extend(pin_group(name, pin, arcs, pin_lines_by_name.get(name, []), timing_body))
    return group("cell", identity["cell"], lines)


def cell_text(identity, pin_lines=None, timing_body=None):
    return "\n".join(cell_lines(identity, pin_lines, timing_body)) + "\n"


def library_text(name, cells, header_lines):
    lines = list(header_lines)
    for cell in cells:
        lines.append("")
        lines.extend(cell.rstrip("\n").split("\n"))
    return "\n".join(group("library", name, lines)) + "\n"


# OpenSTA warns on every timing group without a table under table_lookup, so a library of
# cells without values declares generic_cmos. Pass table_lookup once the groups carry tables.
def minimal_header(vdd, temperature, delay_model="generic_cmos"):
    lines = [
        f"delay_model : {delay_model};",
        'time_unit : "1ns";',
        'voltage_unit : "1V";',
        'current_unit : "1uA";',
        'pulling_resistance_unit : "1kohm";',
        'leakage_power_unit : "1nW";',
        "capacitive_load_unit (1, pf);",
        "nom_process : 1;",
        f"nom_voltage : {number(vdd)};",
        f"nom_temperature : {number(temperature)};",
    ]

    # add the delay and slew thresholds
    for edge in ("rise", "fall"):
        lines.append(f"input_threshold_pct_{edge} : 50;")
        lines.append(f"output_threshold_pct_{edge} : 50;")
        lines.append(f"slew_lower_threshold_pct_{edge} : 20;")
        lines.append(f"slew_upper_threshold_pct_{edge} : 80;")
    lines.append("slew_derate_from_library : 1;")

    conditions = ["process : 1;", f"voltage : {number(vdd)};", f"temperature : {number(temperature)};"]
    lines.extend(group("operating_conditions", "nominal", conditions))
    lines.append("default_operating_conditions : nominal;")
    return lines
