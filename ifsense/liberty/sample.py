# Committed Liberty copied into build/lib, with the fixed sample rebuilt over it

import shutil

from ifsense import kit
from ifsense.liberty import writer
from ifsense.spice import pool
from ifsense.timing import characterise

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


def run(jobs=None, path=SAMPLE, build=pool.BUILD):
    """Rebuild each sampled cell on its committed grid over the copies."""
    pairs = read(path)
    copy_committed(build=build)
    corners = {}
    for cell, corner in pairs:
        corners.setdefault(corner, []).append(cell)
    for corner, names in corners.items():
        characterise.run(names, corner, jobs, build=build, refine=False, committed_dir=COMMITTED / GRID_FROM)
        writer.run(names, corner, build=build, command="ifsense sample")
