# Header of the kit's Liberty of a corner

import re
from dataclasses import dataclass

from ifsense.liberty import reader
from ifsense.liberty.cell import group, number, quote

PREFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3}
UNIT = re.compile(r"^\s*(\d+(?:\.\d*)?)\s*([fpnumk]?)(s|f|v|a|w|ohm)\s*$", re.IGNORECASE)
QUANTITIES = {"time": "s", "capacitance": "f"}
THRESHOLDS = tuple(
    f"{kind}_{edge}" for kind in ("input_threshold_pct", "output_threshold_pct", "slew_lower_threshold_pct",
                                  "slew_upper_threshold_pct") for edge in ("rise", "fall")
)
UNITS = ("time_unit", "voltage_unit", "current_unit", "pulling_resistance_unit", "leakage_power_unit")
DELAY_TEMPLATE = "TIMING_DELAY_7x7ds1"
CONSTRAINT_TEMPLATE = "CONSTRAINT_4x4"


@dataclass(frozen=True)
class Header:
    name: str
    units: dict
    capacitive_load_unit: tuple
    thresholds: dict
    slew_derate: float
    nominal: dict
    operating_conditions: tuple
    templates: dict

    def scale(self, quantity):
        """Seconds or farads in one declared unit."""
        if quantity == "time":
            return unit_scale(self.units["time_unit"], "s")
        if quantity == "capacitance":
            size, prefix = self.capacitive_load_unit
            return unit_scale(f"{size}{prefix}f", "f")
        raise reader.LibertyError(f"no declared unit for {quantity!r}; the units are for time and capacitance")

    def fraction(self, name):
        return self.thresholds[name] / 100.0

    def template(self, name):
        if name not in self.templates:
            raise reader.LibertyError(f"{self.name}: no lu_table_template {name}")
        return self.templates[name]


def unit_scale(text, base):
    """The size of a unit such as "1ns" or "1pf" in seconds or farads."""
    match = UNIT.match(str(text))
    if not match or match.group(3).lower() != base:
        raise reader.LibertyError(f"unit {text!r} is not a {base} unit such as 1n{base}")
    return float(match.group(1)) * PREFIXES[match.group(2).lower()]


def time_scale(path):
    """Seconds in the time unit of a Liberty file, which must give time_unit once."""
    units = reader.read(path).get_attributes("time_unit")
    if len(units) != 1:
        raise reader.LibertyError(f"{path}: time_unit is given {len(units)} times, not once")
    return unit_scale(reader.text(units[0]), "s")


def convert(value, quantity, header):
    """Convert a value in seconds or farads to the header's declared unit."""
    if quantity not in QUANTITIES:
        raise reader.LibertyError(f"no declared unit for {quantity!r}; the units are for time and capacitance")
    return value / header.scale(quantity)


def _single(group_, name, where):
    values = group_.get_attributes(name)
    if len(values) != 1:
        raise reader.LibertyError(f"{where}: {name} is given {len(values)} times, not once")
    return reader.text(values[0])


def _index(text, where):
    try:
        values = [float(item) for item in text.replace('"', "").split(",")]
    except ValueError:
        raise reader.LibertyError(f"{where}: garbled index {text!r}") from None
    if len(values) < 2 or any(later <= earlier for earlier, later in zip(values, values[1:])):
        raise reader.LibertyError(f"{where}: the index {values} is not ascending")
    return tuple(values)


def _templates(library, where):
    found = {}
    for template in library.get_groups("lu_table_template"):
        name = reader.text(template.args[0])
        entry = {}
        for axis in (1, 2):
            variables = template.get_attributes(f"variable_{axis}")
            indices = template.get_groups(f"index_{axis}") or template.get_attributes(f"index_{axis}")
            if variables:
                entry[f"variable_{axis}"] = reader.text(variables[0])
                entry[f"index_{axis}"] = _index(reader.text(indices[0]), f"{where}: template {name}")
        found[name] = entry
    return found


def read(path):
    """Units, thresholds, nominal and operating conditions and table templates of a Liberty file."""
    library = reader.read(path)
    where = str(path)
    name = reader.library_name(path)
    units = {unit: _single(library, unit, where) for unit in UNITS}
    unit_scale(units["time_unit"], "s")
    load = library.get_attributes("capacitive_load_unit")
    if len(load) != 1:
        raise reader.LibertyError(f"{where}: capacitive_load_unit is given {len(load)} times, not once")
    size, prefix = (reader.text(item).strip().lower() for item in load[0])
    unit_scale(f"{size}{prefix}", "f")
    thresholds = {}
    for attribute in THRESHOLDS:
        try:
            thresholds[attribute] = float(_single(library, attribute, where))
        except ValueError:
            raise reader.LibertyError(f"{where}: {attribute} is not a number") from None
    nominal = {key: float(_single(library, f"nom_{key}", where)) for key in ("process", "voltage", "temperature")}
    default = _single(library, "default_operating_conditions", where)
    conditions = [entry for entry in library.get_groups("operating_conditions") if reader.text(entry.args[0]) == default]
    if len(conditions) != 1:
        raise reader.LibertyError(f"{where}: no operating_conditions group named {default}")
    operating = (default, {key: float(_single(conditions[0], key, where)) for key in ("process", "voltage", "temperature")})
    return Header(
        name=name, units=units, capacitive_load_unit=(size, prefix[:-1] if prefix.endswith("f") else prefix),
        thresholds=thresholds, slew_derate=float(_single(library, "slew_derate_from_library", where)),
        nominal=nominal, operating_conditions=operating, templates=_templates(library, where),
    )


def template_lines(name, template):
    lines = []
    for axis in (1, 2):
        if f"variable_{axis}" in template:
            lines.append(f"variable_{axis} : {template[f'variable_{axis}']};")
    for axis in (1, 2):
        if f"index_{axis}" in template:
            lines.append(f"index_{axis} ({quote(', '.join(number(value) for value in template[f'index_{axis}']))});")
    return group("lu_table_template", name, lines)


def lines(header, templates):
    """Header lines of a written library: the kit's units, thresholds and conditions, and the given templates."""
    out = ["delay_model : table_lookup;"]
    out += [f"{unit} : {quote(header.units[unit])};" for unit in UNITS]
    size, prefix = header.capacitive_load_unit
    out.append(f"capacitive_load_unit ({size}, {prefix}f);")
    out += [f"nom_{key} : {number(value)};" for key, value in header.nominal.items()]
    out += [f"{name} : {number(value)};" for name, value in header.thresholds.items()]
    out.append(f"slew_derate_from_library : {number(header.slew_derate)};")
    name, conditions = header.operating_conditions
    out += group("operating_conditions", name, [f"{key} : {number(value)};" for key, value in conditions.items()])
    out.append(f"default_operating_conditions : {name};")
    for name, template in templates.items():
        out += template_lines(name, template)
    return out
