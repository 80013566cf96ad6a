# Committed Liberty copied into build/lib, with the fixed sample rebuilt over it

import shutil

from ifsense import kit
from ifsense.liberty import writer
from ifsense.spice import pool
from ifsense.timing import characterise, constraint_tables

COMMITTED = kit.ROOT / "liberty"
SAMPLE = COMMITTED / "sample"
GRID_FROM = "pushout"


class SampleError(Exception):
    pass


def read(path=SAMPLE):
    """The (cell, corner) pairs of the sample list, one pair a line."""
    if not path.is_file():
        raise SampleError(f"{path}: the sample list is missing")
    pairs = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split("#")[0].split()
        if not words:
            continue
        if len(words) != 2 or words[0] not in kit.CELLS or words[1] not in kit.corners():
            raise SampleError(f"{path}:{number}: expected a cell of the five and a corner, found {line.strip()!r}")
        pairs.append((words[0], words[1]))
    if not pairs:
        raise SampleError(f"{path}: the sample list names no cell")
    return pairs


def copy_committed(source=COMMITTED, build=pool.BUILD):
    """Copy every committed Liberty file into build/lib, where signoff reads them."""
    files = sorted(source.glob("*/*/*.lib"))
    if not files:
        raise SampleError(f"{source}: no committed Liberty file")
    target = build / "lib"
    if target.exists():
        shutil.rmtree(target)
    for path in files:
        out = target / path.relative_to(source)
        out.parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(path, out)
    print(f"copied {len(files)} committed Liberty files into {target}")
    return files


PARTS = ("tables", "constraints", "liberty")


def run(jobs=None, path=SAMPLE, build=pool.BUILD, parts=PARTS):
    """Rebuild each sampled cell on its committed grids over the copies.

    The parts run in order: the copies and the delay, slew and capacitance tables, the setup and hold
    of each sampled flip-flop, and the Liberty files. CI times each part on its own.
    """
    unknown = [part for part in parts if part not in PARTS]
    if unknown:
        raise SampleError(f"unknown part {unknown[0]!r}; the parts are {', '.join(PARTS)}")
    pairs = read(path)
    if "tables" in parts:
        copy_committed(build=build)
    corners = {}
    for cell, corner in pairs:
        corners.setdefault(corner, []).append(cell)
    for corner, names in corners.items():
        if "tables" in parts:
            characterise.run(names, corner, jobs, build=build, refine=False, committed_dir=COMMITTED / GRID_FROM)
        flip_flops = [name for name in names if name in constraint_tables.FLIP_FLOPS]
        if "constraints" in parts and flip_flops:
            constraint_tables.run(flip_flops, corner, jobs, build=build, committed_dir=COMMITTED / GRID_FROM)
        if "liberty" in parts:
            writer.run(names, corner, build=build, command="ifsense sample")
