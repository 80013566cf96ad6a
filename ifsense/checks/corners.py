# Corners read together in OpenSTA

import argparse
import math
import re
import sys
from pathlib import Path

from ifsense import kit
from ifsense.checks import paths, spef
from ifsense.checks.paths import CheckError

BUILD = paths.BUILD
LIB_DIR = paths.LIB_DIR
CORNERS_TCL = kit.ROOT / "tcl" / "corners.tcl"
CRITERIA = paths.CRITERIA

CELL = re.compile(r"^\s*cell\s*\(\s*\"?([\w.]+)\"?\s*\)", re.M)
MARKER = re.compile(r"^checked corner (\S+)$")
PATH_TYPE = re.compile(r"^Path Type: (min|max)$")
CORNER = re.compile(r"^Corner: (\S+)$")
SLACK = re.compile(r"^(-?\d+(?:\.\d+)?)\s+slack \((?:MET|VIOLATED)\)$")


# Liberty

def written_files(criterion, lib_dir=LIB_DIR):
    """Every .lib file of each corner's folder, as signoff reads them. Each kit cell must have its file."""
    found = {}
    for corner in kit.corners():
        folder = Path(lib_dir) / criterion / corner
        missing = [f"{cell}.lib" for cell in kit.CELLS if not (folder / f"{cell}.lib").is_file()]
        if missing:
            raise CheckError(f"Liberty missing in {folder}: {', '.join(missing)}")
        found[corner] = sorted(path.resolve() for path in folder.glob("*.lib"))
    return found


def given_files(pairs):
    """Files by corner from CORNER=FILE pairs, in the kit's order of corners."""
    found = {}
    for pair in pairs:
        corner, equals, file = pair.partition("=")
        if not equals or not corner or not file:
            raise CheckError(f"--liberty {pair}: give CORNER=FILE")
        kit.corner(corner)
        found.setdefault(corner, []).append(Path(file).resolve())
    missing = [str(path) for files in found.values() for path in files if not path.is_file()]
    if missing:
        raise CheckError(f"Liberty missing: {', '.join(missing)}")
    if len(found) < 2:
        raise CheckError(f"--liberty names the corner {', '.join(found)} only, and a check of corners needs two")
    return {corner: found[corner] for corner in kit.corners() if corner in found}


def cells(files):
    """The cells of one corner's files, each of which must be in exactly one file."""
    found = {}
    for path in files:
        for name in CELL.findall(path.read_text(errors="replace")):
            if name in found:
                raise CheckError(f"cell {name} is in both {found[name]} and {path}")
            found[name] = path
    return found


def check_cells(files):
    """Stop on a corner with no cell or with other cells than the first corner."""
    names = {corner: set(cells(corner_files)) for corner, corner_files in files.items()}
    first = next(iter(names))
    for corner, found in names.items():
        if not found:
            raise CheckError(f"the files of corner {corner} hold no cell")
        if found != names[first]:
            only_first = ", ".join(sorted(names[first] - found)) or "none"
            only_here = ", ".join(sorted(found - names[first])) or "none"
            raise CheckError(f"corners {first} and {corner} hold other cells "
                             f"(only at {first}: {only_first}; only at {corner}: {only_here})")
    return names[first]


# OpenSTA reports

def read_reports(output, corners):
    """Worst min and max slack of each corner. Each corner's report ends at its marker line."""
    slacks = {}
    block = []
    for line in output.splitlines():
        match = MARKER.match(line.strip())
        if not match:
            block.append(line.strip())
            continue
        corner = match.group(1)
        if corner not in corners:
            raise CheckError(f"OpenSTA reported corner {corner}, which was not defined")
        if corner in slacks:
            raise CheckError(f"OpenSTA reported corner {corner} twice")
        slacks[corner] = read_report(block, corner)
        block = []
    missing = [corner for corner in corners if corner not in slacks]
    if missing:
        raise CheckError(f"OpenSTA printed no report of corner {', '.join(missing)}")
    return slacks


def read_report(lines, corner):
    """The worst min and max slack of one corner's report_checks, over every path group it printed."""
    found = {}
    kind = named = None
    for line in lines:
        if match := PATH_TYPE.match(line):
            kind, named = match.group(1), None
        elif match := CORNER.match(line):
            named = match.group(1)
        elif match := SLACK.match(line):
            if kind is None or named != corner:
                raise CheckError(f"the report of corner {corner} holds a slack of no path of that corner: {line}")
            found[kind] = min(found.get(kind, math.inf), float(match.group(1)))
            kind = named = None
    missing = [kind for kind in ("min", "max") if kind not in found]
    if missing:
        raise CheckError(f"the report of corner {corner} holds no {' or '.join(missing)} path")
    return found


# Check

def run(criterion=None, lib_dir=LIB_DIR, liberty=None, build=BUILD, verilog=None, top=None):
    build = Path(build)
    label = "given" if liberty else criterion

    # Find the Liberty
    if liberty:
        files = given_files(liberty)
    else:
        if criterion is None:
            raise CheckError("give --criterion (pass-fail or pushout) or --liberty CORNER=FILE")
        files = written_files(criterion, lib_dir)
    for corner, corner_files in files.items():
        paths.check_conditions(corner_files, kit.corner(corner))
    names = check_cells(files)
    print(f"corners {label}: {' '.join(files)} read together, {len(names)} cells at each")
    for corner, corner_files in files.items():
        for path in corner_files:
            print(f"  {corner} {path}")

    # Set up the design
    if verilog is None:
        spef_path = build / "corners.spef"
        design, _ = spef.write(spef.DESIGN, spef_path)
        values = paths.settings([], spef.DESIGN, design.name, spef_path, "", clock="clk")
        print(f"  design {spef.DESIGN} with the parasitics of {spef_path}")
    else:
        if not Path(verilog).is_file():
            raise CheckError(f"Verilog missing: {verilog}")
        values = paths.settings([], Path(verilog).resolve(), top, "", "", clock="clk", held={})
        print(f"  design {verilog}, top {top}, without parasitics")
    values["corners"] = paths.tcl_list(files)
    for corner, corner_files in files.items():
        values[f"liberty_{corner}"] = paths.tcl_list(corner_files)

    # Report each corner
    run_file = build / f"corners_{label}.tcl"
    print(f"  OpenSTA log {run_file.with_suffix('.log')}")
    output = paths.run_sta(values, CORNERS_TCL, run_file)
    slacks = read_reports(output, list(files))
    for corner, found in slacks.items():
        print(f"  {corner}: worst slack min {found['min']:g}, max {found['max']:g}")
    return slacks


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ifsense.checks.corners",
                                     description="Read the corners of a library together in OpenSTA and report "
                                                 "each, failing on any warning.")
    parser.add_argument("--criterion", choices=CRITERIA, help="criterion of the written Liberty")
    parser.add_argument("--lib-dir", default=str(LIB_DIR), help="folder of the written Liberty (default build/lib)")
    parser.add_argument("--liberty", nargs="+", metavar="CORNER=FILE",
                        help="Liberty files to read instead of the written ones, each with its corner")
    parser.add_argument("--verilog", help="design to time instead of the timed paths, with its clock on port clk")
    parser.add_argument("--top", help="top module of --verilog")
    parser.add_argument("--build", default=str(BUILD), help="folder of the OpenSTA script and log (default build/checks)")
    args = parser.parse_args(argv)
    if not args.criterion and not args.liberty:
        parser.error("give --criterion (pass-fail or pushout) or --liberty CORNER=FILE")
    if bool(args.verilog) != bool(args.top):
        parser.error("give --verilog and --top together")
    label = "given" if args.liberty else args.criterion
    try:
        run(args.criterion, args.lib_dir, args.liberty, args.build, args.verilog, args.top)
    except (CheckError, spef.SpefError, kit.KitError) as error:
        print(error)
        print(f"corners {label}: FAIL")
        return 1
    print(f"corners {label}: PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
