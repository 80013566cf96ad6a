# Table grids and values of a written Liberty file

import math

from ifsense.liberty import reader
from ifsense.liberty.header import _index, _templates

DELAY_TABLES = {"rise": "cell_rise", "fall": "cell_fall"}
CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")
CONSTRAINT_TYPES = ("setup_rising", "setup_falling", "hold_rising", "hold_falling", "recovery_rising",
                    "recovery_falling", "removal_rising", "removal_falling", "min_pulse_width")


def _cell(path):
    """The library and the one cell group of a file."""
    library = reader.read(path)
    cells = library.get_groups("cell")
    if len(cells) != 1:
        raise reader.LibertyError(f"{path}: holds {len(cells)} cells, not one")
    return library, cells[0]


def _fields(timing):
    """The related_pin, timing_type and when of a timing group, None where one is not given."""
    return {name: (reader.text(timing.get_attributes(name)[0]) if timing.get_attributes(name) else None)
            for name in ("related_pin", "timing_type", "when")}


def _timings(path, pin):
    """The library and every timing group of a pin of the file's one cell, each with its
    related_pin, timing_type and when."""
    library, cell = _cell(path)
    found = [(timing, _fields(timing)) for group in cell.get_groups("pin") if reader.text(group.args[0]) == pin
             for timing in group.get_groups("timing")]
    return library, found


def _delay_groups(timings, arc):
    """The delay groups among a pin's timing groups from the arc's related pin with the arc's own when."""
    return [timing for timing, fields in timings if fields["related_pin"] == arc["related_pin"] and
            bare(fields["when"]) == bare(arc.get("when")) and fields["timing_type"] not in CONSTRAINT_TYPES]


def _timing(path, arc):
    """The delay group from the arc's related pin to its pin with the arc's own when: the
    unconditional group of an arc without one.

    The timing type is not matched, so a grid is found for a record whose arc was renamed after
    the committed file was written. A delay arc has one such group for each pair of pins and when.
    """
    library, timings = _timings(path, arc["pin"])
    found = _delay_groups(timings, arc)
    if len(found) != 1:
        condition = f"delay groups when {arc['when']}" if arc.get("when") else "unconditional delay groups"
        raise reader.LibertyError(f"{path}: {len(found)} {condition} of {arc['pin']} from {arc['related_pin']}, not one")
    return library, found[0]


def _grid(library, timing, kind, path, where):
    """index_1, index_2 and value rows of one table of a timing group, with the template's index
    where the table has none of its own."""
    found = timing.get_groups(kind)
    if len(found) != 1:
        raise reader.LibertyError(f"{where} holds {len(found)} {kind} tables")
    group = found[0]
    where = f"{where} {kind}"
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
        if not all(math.isfinite(value) for value in rows[-1]):
            raise reader.LibertyError(f"{where}: a value is not finite")
    if len(rows) != len(axes[0]) or any(len(row) != len(axes[1]) for row in rows):
        lengths = ", ".join(str(length) for length in sorted({len(row) for row in rows}))
        raise reader.LibertyError(f"{where}: {len(rows)} rows of {lengths} values do not fit the "
                                  f"{len(axes[0])} by {len(axes[1])} grid")
    return axes[0], axes[1], rows


def constraint_grid(path, pin, timing_type, kind):
    """index_1 and index_2 of the rise_constraint or fall_constraint table of the one timing group of a
    pin with this timing type, whatever its related pin and when."""
    library, timings = _timings(path, pin)
    found = [timing for timing, fields in timings if fields["timing_type"] == timing_type]
    where = f"{path}: {pin} {timing_type}"
    if len(found) != 1:
        raise reader.LibertyError(f"{where}: {len(found)} timing groups, not one")
    index_1, index_2, _ = _grid(library, found[0], kind, path, where)
    return index_1, index_2


def table(path, arc, kind):
    """index_1, index_2 and value rows of one table of an arc's unconditional timing group."""
    library, timing = _timing(path, arc)
    return _grid(library, timing, kind, path, f"{path}: {arc['pin']} from {arc['related_pin']}")


def absent(path, arc, direction):
    """True where a file holds no delay group of the arc's pins and when with a table of the direction,
    so that the arc is new to it."""
    _, timings = _timings(path, arc["pin"])
    return not any(timing.get_groups(DELAY_TABLES[direction]) for timing in _delay_groups(timings, arc))


def grid(path, arc, direction):
    index_1, index_2, _ = table(path, arc, DELAY_TABLES[direction])
    return index_1, index_2


def bare(when):
    """A when condition without its spaces, so "!SCE & D" matches "!SCE&D"."""
    return None if when is None else "".join(when.split())


def conditional_directions(path):
    """The output directions whose delay tables each conditional delay group of a file's one cell
    holds, keyed by (pin, related_pin, timing_type, when without spaces)."""
    _, cell = _cell(path)
    found = {}
    for group in cell.get_groups("pin"):
        for timing in group.get_groups("timing"):
            fields = _fields(timing)
            if fields["when"] is None or fields["timing_type"] in CONSTRAINT_TYPES:
                continue
            directions = {direction for direction, kind in DELAY_TABLES.items() if timing.get_groups(kind)}
            for pin in group.args:
                for related_pin in (fields["related_pin"] or "").split():
                    key = (reader.text(pin), related_pin, fields["timing_type"] or "combinational", bare(fields["when"]))
                    found.setdefault(key, set()).update(directions)
    return found


def constraint_table(path, pin, related_pin, timing_type, kind, when=None):
    """index_1, index_2 and value rows of the rise_constraint or fall_constraint table of the one
    timing group of a pin with this related pin, timing type and when (None for a group without one)."""
    if kind not in CONSTRAINT_TABLES:
        raise reader.LibertyError(f"{kind!r} is not a constraint table; the tables are {', '.join(CONSTRAINT_TABLES)}")
    library, timings = _timings(path, pin)
    found = [timing for timing, fields in timings if fields["related_pin"] == related_pin and
             fields["timing_type"] == timing_type and bare(fields["when"]) == bare(when)]
    condition = f" when {when}" if when is not None else " without when"
    where = f"{path}: {pin} {timing_type} from {related_pin}{condition}"
    if len(found) != 1:
        raise reader.LibertyError(f"{where}: {len(found)} timing groups, not one")
    return _grid(library, found[0], kind, path, where)
