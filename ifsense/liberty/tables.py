# Table grids and values of a written Liberty file

from ifsense.liberty import reader
from ifsense.liberty.header import _index, _templates

DELAY_TABLES = {"rise": "cell_rise", "fall": "cell_fall"}
CONSTRAINT_TYPES = ("setup_rising", "setup_falling", "hold_rising", "hold_falling", "recovery_rising",
                    "recovery_falling", "removal_rising", "removal_falling", "min_pulse_width")


def _timing(path, arc):
    """The unconditional timing group from the arc's related pin to its pin.

    The timing type is not matched, so a grid is found for a record whose arc was renamed after
    the committed file was written. A delay arc has one such group for each pair of pins.
    """
    library = reader.read(path)
    cells = library.get_groups("cell")
    if len(cells) != 1:
        raise reader.LibertyError(f"{path}: holds {len(cells)} cells, not one")
    found = []
    for pin in cells[0].get_groups("pin"):
        if reader.text(pin.args[0]) != arc["pin"]:
            continue
        for timing in pin.get_groups("timing"):
            fields = {name: (reader.text(timing.get_attributes(name)[0]) if timing.get_attributes(name) else None)
                      for name in ("related_pin", "timing_type", "when")}
            if fields["related_pin"] == arc["related_pin"] and fields["when"] is None and \
                    fields["timing_type"] not in CONSTRAINT_TYPES:
                found.append(timing)
    if len(found) != 1:
        raise reader.LibertyError(f"{path}: {len(found)} unconditional delay groups of {arc['pin']} from "
                                  f"{arc['related_pin']}, not one")
    return library, found[0]


def table(path, arc, kind):
    """index_1, index_2 and value rows of one table of an arc's unconditional timing group."""
    library, timing = _timing(path, arc)
    found = timing.get_groups(kind)
    if len(found) != 1:
        raise reader.LibertyError(f"{path}: {arc['pin']} from {arc['related_pin']} holds {len(found)} {kind} tables")
    group = found[0]
    where = f"{path}: {arc['pin']} from {arc['related_pin']} {kind}"
    template = _templates(library, str(path)).get(reader.text(group.args[0]), {})
    axes = []
    for axis in (1, 2):
        own = group.get_groups(f"index_{axis}") or group.get_attributes(f"index_{axis}")
        if own:
            axes.append(_index(reader.text(own[0]), where))
        elif f"index_{axis}" in template:
            axes.append(tuple(template[f"index_{axis}"]))
        else:
            raise reader.LibertyError(f"{where}: no index_{axis}")
    values = group.get_attributes("values") or group.get_groups("values")
    if len(values) != 1:
        raise reader.LibertyError(f"{where}: no values")
    rows = []
    for item in values[0] if isinstance(values[0], list) else [values[0]]:
        try:
            rows.append([float(value) for value in reader.text(item).replace('"', "").split(",")])
        except ValueError:
            raise reader.LibertyError(f"{where}: garbled values") from None
    if len(rows) != len(axes[0]) or any(len(row) != len(axes[1]) for row in rows):
        raise reader.LibertyError(f"{where}: {len(rows)} rows do not fit the {len(axes[0])} by {len(axes[1])} grid")
    return axes[0], axes[1], rows


def grid(path, arc, direction):
    index_1, index_2, _ = table(path, arc, DELAY_TABLES[direction])
    return index_1, index_2
