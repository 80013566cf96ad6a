# Device sizes of the cells

from collections import Counter, defaultdict
from dataclasses import dataclass

from ifsense import kit
from ifsense.netlist import spice

POLARITY = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
JUNCTIONS = ("ad", "as", "pd", "ps")


class SizeError(Exception):
    pass


@dataclass(frozen=True, order=True)
class Size:
    polarity: str
    w_nm: int
    l_nm: int
    ng: int
    junctions: tuple = ()

    @property
    def model(self):
        return {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}[self.polarity]

    @property
    def key(self):
        return f"{self.polarity[0]}_w{self.w_nm}_l{self.l_nm}_ng{self.ng}"

    @property
    def instance(self):
        """Return the instance parameters as the kit's netlist gives them."""
        words = [f"w={self.w_nm}n", f"l={self.l_nm}n", f"ng={self.ng}"]
        words += [f"{name}={value:.6g}" for name, value in self.junctions]
        return " ".join(words)


def resolve_cells(names, subckts):
    """Map each asked cell to the kit's cell, printing every substitution."""
    used, notes = [], []
    for name in names:
        cell, note = kit.resolve_cell(name, subckts)
        if note:
            print(f"note: {note}")
            notes.append({"asked": name, "used": cell, "note": note})
        used.append(cell)
    return used, notes


def read_sizes(cells, subckts=None, path=None):
    """Return {Size: Counter(cell -> devices)} for the low-voltage MOS devices of the cells."""
    path = path or kit.cell_netlist()
    if subckts is None:
        subckts = spice.read(path)
    found, keys = defaultdict(Counter), {}
    for cell in cells:
        if cell not in subckts:
            raise SizeError(f"{path}: no subcircuit {cell}")
        for device in subckts[cell].devices:
            if device.model not in POLARITY:
                raise SizeError(f"{path}:{device.line}: {cell} device {device.name} has unknown model {device.model}")
            try:
                w, l = device.params["w"], device.params["l"]
            except KeyError as missing:
                raise SizeError(f"{path}:{device.line}: device {device.name} has no {missing}") from None
            junctions = tuple((name, device.params[name]) for name in JUNCTIONS if name in device.params)
            size = Size(POLARITY[device.model], round(w * 1e9), round(l * 1e9), int(device.params.get("ng", 1)), junctions)
            other = keys.setdefault(size.key, size)
            if other != size:
                raise SizeError(f"{path}:{device.line}: device {device.name} of {cell} is {size.key} "
                                f"with junctions {size.junctions}, where another has {other.junctions}")
            found[size][cell] += int(device.params.get("m", 1))
    return dict(sorted(found.items()))
