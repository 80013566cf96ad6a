# Kit paths, corners and cell names

import hashlib
import os
import re
import subprocess
import tomllib
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

KIT = "ihp-sg13g2"
KIT_PREFIX = "sg13g2"
ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "ifsense.limits.toml"

CELLS = (
    "sg13g2_dfrbp_2",
    "sg13g2_dfrbpq_1",
    "sg13g2_dlhrq_1",
    "sg13g2_sdfbbp_1",
    "sg13g2_slgcp_1",
)


class KitError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float

    @property
    def section(self):
        return f"mos_{self.process}"


def pdk_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def kit_dir():
    return pdk_root() / KIT


def models_dir():
    return kit_dir() / "libs.tech" / "ngspice" / "models"


def corner_lib():
    return models_dir() / "cornerMOSlv.lib"


def spiceinit():
    return kit_dir() / "libs.tech" / "ngspice" / ".spiceinit"


def require_kit():
    """Stop with one line where PDK_ROOT holds no copy of the kit."""
    if not kit_dir().is_dir():
        raise KitError(f"kit {KIT} is not under PDK_ROOT={pdk_root()} (no folder {kit_dir()})")


def cell_netlist():
    require_kit()
    path = kit_dir() / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    if not path.is_file():
        raise KitError(f"the kit's cell netlist is missing at {path}")
    return path


def shipped_liberty(corner):
    """The kit's Liberty of a corner: sg13g2_stdcell_typ_1p20V_25C.lib at tt."""
    require_kit()
    process = {"tt": "typ", "ss": "slow", "ff": "fast"}.get(corner.process)
    if process is None:
        raise KitError(f"corner {corner.name}: process {corner.process} has no shipped Liberty in kit {KIT}")
    voltage = f"{corner.vdd:.2f}".replace(".", "p")
    temperature = f"{corner.temp:g}".replace("-", "m")
    path = kit_dir() / "libs.ref" / "sg13g2_stdcell" / "lib" / f"sg13g2_stdcell_{process}_{voltage}V_{temperature}C.lib"
    if not path.is_file():
        raise KitError(f"the kit's Liberty of corner {corner.name} is missing at {path}")
    return path


@lru_cache(maxsize=None)
def corners(limits=LIMITS):
    """Read the corners from the locked sign-off limits."""
    path = Path(limits)
    if not path.is_file():
        raise KitError(f"{path}: the locked sign-off limits are missing")
    with open(path, "rb") as handle:
        data = tomllib.load(handle)
    found = {}
    for entry in data.get("corner", []):
        try:
            corner = Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]))
        except KeyError as missing:
            raise KitError(f"{path}: a corner has no {missing}") from None
        if corner.name in found:
            raise KitError(f"{path}: corner {corner.name} is given twice")
        found[corner.name] = corner
    if not found:
        raise KitError(f"{path}: no [[corner]] is given")
    return found


def corner(name):
    known = corners()
    if name not in known:
        raise KitError(f"unknown corner {name!r}; the corners are {', '.join(known)}")
    return known[name]


@lru_cache(maxsize=None)
def ngspice_version():
    try:
        done = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise KitError("ngspice is not on PATH; install ngspice 45 or put it on PATH") from None
    match = re.search(r"ngspice-(\S+)", done.stdout + done.stderr)
    if not match:
        raise KitError("ngspice -v printed no version")
    return f"ngspice-{match.group(1)}"


def _included(path, seen):
    if path in seen:
        return
    seen.append(path)
    if path.suffix == ".osdi":
        return
    for line in path.read_text(errors="replace").splitlines():
        match = re.match(r"\s*\.include\s+(\S+)", line, re.IGNORECASE)
        if match:
            _included((path.parent / match.group(1).strip("'\"")).resolve(), seen)


@lru_cache(maxsize=None)
def models_hash():
    """Hash the MOS corner library, every file it includes and the OSDI models."""
    files = []
    _included(corner_lib().resolve(), files)
    for line in spiceinit().read_text().splitlines():
        match = re.match(r"\s*osdi\s+'?\$PDK_ROOT/\$PDK/(\S+?)'?\s*$", line)
        if match:
            files.append(kit_dir() / match.group(1))
    digest = hashlib.sha256()
    for path in files:
        if not path.is_file():
            raise KitError(f"model file {path} is missing")
        digest.update(path.name.encode())
        digest.update(path.read_bytes())
    return digest.hexdigest()


def commit():
    """Name the checked-out commit, marked dirty where the tree differs from it."""
    done = subprocess.run(
        ["git", "describe", "--always", "--dirty", "--abbrev=12"],
        cwd=ROOT, capture_output=True, text=True, stdin=subprocess.DEVNULL,
    )
    if done.returncode != 0:
        raise KitError(f"git describe failed in {ROOT}: {done.stderr.strip()}")
    return done.stdout.strip()


def resolve_cell(name, kit_cells):
    """Return (cell, note): the kit's cell of that name, else its nearest sibling."""
    if name in kit_cells:
        return name, None
    match = re.fullmatch(r"([a-z0-9]+)_(\w+?)_(\d+)", name)
    if not match or match.group(1) != KIT_PREFIX:
        raise KitError(f"cell {name!r} is not a cell of kit {KIT}, whose cells are named {KIT_PREFIX}_FAMILY_DRIVE")
    family, drive = f"{match.group(1)}_{match.group(2)}", int(match.group(3))
    siblings = []
    for other in kit_cells:
        found = re.fullmatch(re.escape(family) + r"_(\d+)", other)
        if found:
            siblings.append((abs(int(found.group(1)) - drive), int(found.group(1)), other))
    if not siblings:
        raise KitError(f"cell {name!r}: kit {KIT} has no cell of family {family}")
    used = min(siblings)[2]
    return used, f"{name} is not in kit {KIT}; its nearest sibling {used} is used"


def cell_lef():
    require_kit()
    path = kit_dir() / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_stdcell.lef"
    if not path.is_file():
        raise KitError(f"the kit's cell LEF is missing at {path}")
    return path


def cell_area(cell, lef=None):
    """Width times height of the cell's SIZE statement in the kit's LEF, in square micrometres."""
    path = Path(lef) if lef else cell_lef()
    inside = False
    for line in path.read_text().splitlines():
        words = line.split()
        if words[:2] == ["MACRO", cell]:
            inside = True
        elif inside and words[:1] == ["END"] and words[1:2] == [cell]:
            break
        elif inside and words[:1] == ["SIZE"]:
            match = re.fullmatch(r"SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", line.strip())
            if not match:
                raise KitError(f"{path}: garbled SIZE of {cell}: {line.strip()}")
            return float(match.group(1)) * float(match.group(2))
    raise KitError(f"{path}: no SIZE for MACRO {cell}")
