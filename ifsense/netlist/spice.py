# Kit SPICE netlist reader

import re
from dataclasses import dataclass, field
from pathlib import Path

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?[a-z]*", re.IGNORECASE)


class NetlistError(Exception):
    pass


@dataclass
class Device:
    name: str
    nets: tuple
    model: str
    params: dict
    line: int


@dataclass
class Subckt:
    name: str
    ports: tuple
    devices: list = field(default_factory=list)
    line: int = 0


def parse_value(text):
    """Read a SPICE number with its unit suffix (1.48u, 420.00n, 1meg)."""
    match = NUMBER.fullmatch(text.strip())
    if not match:
        raise ValueError(f"not a number: {text!r}")
    scale = SUFFIXES.get((match.group(2) or "").lower(), 1.0)
    return float(match.group(1)) * scale


def _logical_lines(path):
    """Join continuation lines, drop comments, keep the first physical line number."""
    pending = None
    for number, raw in enumerate(Path(path).read_text().splitlines(), start=1):
        text = raw.split("$", 1)[0].rstrip()
        stripped = text.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if pending is None:
                raise NetlistError(f"{path}:{number}: a continuation line follows no statement")
            pending = (pending[0], pending[1] + " " + stripped[1:])
            continue
        if pending is not None:
            yield pending
        pending = (number, stripped)
    if pending is not None:
        yield pending


def _device(path, number, words):
    nets, params = [], {}
    for word in words[1:]:
        if "=" in word:
            key, _, value = word.partition("=")
            if not key or not value:
                raise NetlistError(f"{path}:{number}: garbled parameter {word!r}")
            try:
                params[key.lower()] = parse_value(value)
            except ValueError:
                raise NetlistError(f"{path}:{number}: parameter {word!r} is not a number") from None
        elif params:
            raise NetlistError(f"{path}:{number}: {word!r} follows the parameters")
        else:
            nets.append(word)
    if len(nets) < 2:
        raise NetlistError(f"{path}:{number}: device {words[0]} has no model")
    return Device(words[0], tuple(nets[:-1]), nets[-1], params, number)


def read(path):
    """Return the subcircuits of a SPICE file by name."""
    subckts, current = {}, None
    for number, text in _logical_lines(path):
        words = text.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f"{path}:{number}: .subckt inside {current.name}")
            if len(words) < 2:
                raise NetlistError(f"{path}:{number}: .subckt without a name")
            current = Subckt(words[1], tuple(w for w in words[2:] if "=" not in w), line=number)
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(f"{path}:{number}: .ends without .subckt")
            subckts[current.name] = current
            current = None
        elif keyword.startswith("."):
            continue
        elif current is None:
            raise NetlistError(f"{path}:{number}: device {words[0]} outside a subcircuit")
        elif keyword[0] in "xm":
            current.devices.append(_device(path, number, words))
        else:
            raise NetlistError(f"{path}:{number}: unexpected element {words[0]!r}")
    if current is not None:
        raise NetlistError(f"{path}:{current.line}: subcircuit {current.name} has no .ends")
    return subckts


def subckt_text(path, name):
    """Return the lines of one subcircuit as the file gives them."""
    lines, inside = [], False
    for raw in Path(path).read_text().splitlines():
        words = raw.split()
        if words[:2] and words[0].lower() == ".subckt" and len(words) > 1 and words[1] == name:
            inside = True
        if inside:
            lines.append(raw.rstrip())
            if words and words[0].lower() == ".ends":
                return lines
    raise NetlistError(f"{path}: no subcircuit {name}")
