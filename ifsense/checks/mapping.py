# Yosys mapping check

import argparse
import json
import re
import shutil
import subprocess
import sys
import tempfile
import time
from dataclasses import dataclass, field
from pathlib import Path

from ifsense import kit

DESIGN = kit.ROOT / "tests" / "cases" / "mapping.v"
TOP = "mapping"
WRITTEN = kit.ROOT / "build" / "lib"
CRITERIA = ("pass-fail", "pushout")

# Internal storage cells of Yosys, fine-grained and coarse, and memories
STORAGE = re.compile(r"\$_(DFF|DFFE|DFFSR|DFFSRE|SDFF|SDFFE|SDFFCE|ALDFF|ALDFFE|DLATCH|DLATCHSR|SR|FF)_\w*"
                     r"|\$(dff|dffe|adff|adffe|sdff|sdffe|sdffce|dffsr|dffsre|aldff|aldffe|dlatch|adlatch|dlatchsr|sr|ff)"
                     r"|\$mem\w*")
ENABLED = re.compile(r"\$_(DFFE|DFFSRE|SDFFE|SDFFCE|ALDFFE)_\w*|\$(dffe|adffe|sdffe|sdffce|dffsre|aldffe)")

LIBERTY_READ = re.compile(r"Executing Liberty frontend: (.+)$")
CONVERTED = re.compile(r"^Converted (\d+) FFs\.$")
SELECTED = re.compile(r"^Selected (rising|falling) edge ICG \\(\S+) from Liberty file$")
MAPPING_MODULE = re.compile(r"^Mapping DFF/DLATCH cells in module `\\?(\S+)':$")
MAPPED = re.compile(r"^\s*mapped (\d+) (\$\S+) cells to \\(\S+) cells\.$")
SKIPPED = re.compile(r"^(?:Inference failed on|Found unsupported) expression .* of cell '([^']+)'.*$")
EMULATED = re.compile(r"^Warning: Emulating (.+) for (\S+)$")
STUCK = re.compile(r"ERROR: FF (\S+) \(type (\$\S+)\) cannot be legalized: ([^/]+?)(?= / |$)")
ERROR = re.compile(r"(^|\s)ERROR:")
VERSION = re.compile(r"^Yosys (\d+\.\d+\S*)")


class MappingError(Exception):
    pass


@dataclass
class Result:
    libraries: list
    design: Path
    top: str
    required: list = field(default_factory=list)
    version: str = ""
    seconds: float = 0.0
    cells: list = field(default_factory=list)
    mapped: dict = field(default_factory=dict)
    sources: dict = field(default_factory=dict)
    clock_gates: dict = field(default_factory=dict)
    gated: int = 0
    registers: int = 0
    unmapped: list = field(default_factory=list)
    ungated: list = field(default_factory=list)
    unknown: list = field(default_factory=list)
    unused: dict = field(default_factory=dict)
    emulated: list = field(default_factory=list)
    warnings: list = field(default_factory=list)
    log: str = ""

    @property
    def placed(self):
        """Library cells that serve registers of the design, clock gates left out."""
        return sum(count for name, count in self.mapped.items() if name not in self.clock_gates)

    @property
    def unplaced(self):
        return [name for name in self.required if not self.mapped.get(name)]

    @property
    def passed(self):
        if not (self.registers and self.placed):
            return False
        return not (self.unmapped or self.ungated or self.unknown or self.unplaced)

    def lines(self):
        """One line for each mapped cell kind, then the notes and the problems."""
        lines = []
        for name, count in sorted(self.mapped.items()):
            if name in self.clock_gates:
                lines.append(f"mapped {name}: {count} (clock gate of {self.gated} registers)")
            else:
                sources = ", ".join(f"{kind} {number}" for kind, number in sorted(self.sources.get(name, {}).items()))
                lines.append(f"mapped {name}: {count}" + (f" (from {sources})" if sources else ""))
        lines += [f"yosys: {text}" for text in self.warnings if not text.startswith("Warning: Emulating")]
        lines += [f"note: Yosys emulated {text}" for text in self.emulated]
        for name, reasons in sorted(self.unused.items()):
            why = f" ({'; '.join(reasons)})" if reasons else ""
            lines.append(f"note: {name} served no register of the design{why}")
        lines += [f"unmapped: {text}" for text in self.unmapped]
        lines += [f"not gated: {text}" for text in self.ungated]
        lines += [f"unknown cell: {text}" for text in self.unknown]
        lines += [f"not placed: {name}, which the run must place" for name in self.unplaced]
        return lines

    def verdict(self):
        if self.passed:
            return "mapping: pass"
        problems = []
        if self.unmapped:
            problems.append(f"{_count(self.unmapped, 'cell')} left unmapped ({', '.join(self.unmapped)})")
        if self.ungated:
            problems.append(f"{_count(self.ungated, 'register')} whose enable was not gated ({', '.join(self.ungated)})")
        if self.unknown:
            problems.append(f"{_count(self.unknown, 'cell')} of a type that no given library holds "
                            f"({', '.join(self.unknown)})")
        if self.unplaced:
            problems.append(f"{_count(self.unplaced, 'cell')} that the run must place left unplaced "
                            f"({', '.join(self.unplaced)})")
        if not problems:
            problems.append("no register of the design was mapped onto a library cell")
        return "mapping: FAIL " + "; ".join(problems)


def _count(items, noun):
    return f"{len(items)} {noun}{'' if len(items) == 1 else 's'}"


def liberty_files(items):
    """Expand folders to their .lib files and check that every file is there."""
    files = []
    for item in items:
        path = Path(item)
        if path.is_dir():
            found = sorted(path.glob("*.lib"))
            if not found:
                raise MappingError(f"{path}: the folder holds no .lib file")
            files += found
        elif path.is_file():
            files.append(path)
        else:
            raise MappingError(f"{path}: no such Liberty file or folder")
    if not files:
        raise MappingError("no Liberty file is given")
    for path in files:
        if '"' in str(path.resolve()):
            raise MappingError(f"{path}: a Liberty path with a double quote can't be passed to Yosys")
    return list(dict.fromkeys(path.resolve() for path in files))


def written_library(criterion, corner, root=None):
    """The five files of one criterion and corner, as the writer lays them out."""
    folder = Path(root or WRITTEN) / criterion / corner
    missing = [f"{cell}.lib" for cell in kit.CELLS if not (folder / f"{cell}.lib").is_file()]
    if missing:
        raise MappingError(f"{folder}: the written library lacks {', '.join(missing)}")
    return [folder / f"{cell}.lib" for cell in kit.CELLS]


def script(libraries, design, top, gated, mapped):
    quoted = [f'"{path}"' for path in libraries]
    options = " ".join(f"-liberty {path}" for path in quoted)
    lines = [f"read_liberty -lib {path}" for path in quoted]
    lines += [
        f'read_verilog -sv "{design}"',
        f"synth -flatten -top {top}",
        f"clockgate {options}",
        f'write_json "{gated}"',
        f"debug dfflibmap {options}",
        f'write_json "{mapped}"',
        "stat",
    ]
    return "\n".join(lines) + "\n"


def run_yosys(text, folder, yosys="yosys"):
    """Run a Yosys script in a folder and return the log."""
    tool = shutil.which(yosys)
    if tool is None:
        raise MappingError(f"{yosys} is not on PATH")
    path = folder / "mapping.ys"
    log = folder / "yosys.log"
    path.write_text(text)
    try:
        done = subprocess.run([tool, "-q", "-l", str(log), "-s", str(path)], cwd=folder, capture_output=True,
                              text=True)
    except FileNotFoundError:
        raise MappingError(f"{yosys} could not be started") from None
    output = log.read_text(errors="replace") if log.is_file() else ""
    errors = _errors(output + "\n" + done.stdout + "\n" + done.stderr)
    if done.returncode != 0 or errors:
        where = _liberty_of_error(output)
        message = " / ".join(errors) or (done.stderr.strip() or done.stdout.strip())[-500:] or "no message"
        raise MappingError(f"yosys exited with {done.returncode}{where}: {message}")
    return output


def _errors(output):
    lines = output.splitlines()
    found = []
    for number, line in enumerate(lines):
        if ERROR.search(line):
            text = line.strip()
            # Liberty syntax errors give their reason on the next line
            if number + 1 < len(lines) and lines[number + 1].startswith("  ") and lines[number + 1].strip():
                text += " " + lines[number + 1].strip()
            if text not in found:
                found.append(text)
    return found


def _liberty_of_error(output):
    # Name the Liberty file being read when Yosys stopped, because its syntax errors name no file
    last = None
    for line in output.splitlines():
        match = LIBERTY_READ.search(line)
        if match:
            last = match[1].strip()
        elif ERROR.search(line):
            return f" while reading {last}" if last else ""
        elif re.match(r"^\d+\. Executing ", line):
            last = None
    return ""


def _net_names(module):
    """The name of every bit, public names first."""
    names = {}
    for name, net in module.get("netnames", {}).items():
        public = not name.startswith("$") and not net.get("hide_name")
        bits = net["bits"]
        for index, bit in enumerate(bits):
            if isinstance(bit, str):
                continue
            label = name if len(bits) == 1 else f"{name}[{net.get('offset', 0) + index}]"
            if bit not in names or (public and not names[bit][1]):
                names[bit] = (label, public)
    return {bit: label for bit, (label, _) in names.items()}


def _describe(name, cell, names):
    """Type and name of a cell, with the net it drives and its source line where known."""
    details = []
    for port in ("Q", "RD_DATA", "Y"):
        bits = cell.get("connections", {}).get(port, [])
        labels = [names[bit] for bit in bits if not isinstance(bit, str) and bit in names]
        if labels:
            details.append(", ".join(labels))
            break
    source = cell.get("attributes", {}).get("src")
    if source:
        details.append(Path(source.split("|")[0]).name)
    return f"{cell['type']} {name}" + (f" ({'; '.join(details)})" if details else "")


def _top(netlist, top, what):
    modules = netlist.get("modules")
    if not isinstance(modules, dict) or top not in modules:
        raise MappingError(f"the {what} netlist written by Yosys holds no module {top}")
    return modules, modules[top]


def _read_json(path, what):
    try:
        return json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise MappingError(f"the {what} netlist written by Yosys can't be read: {error}") from None


def _log_counts(output, top):
    """Gated registers, chosen clock gates and dfflibmap counts from the log."""
    converted = [int(match[1]) for match in map(CONVERTED.match, output.splitlines()) if match]
    if len(converted) != 1:
        raise MappingError(f"the Yosys log holds {len(converted)} 'Converted N FFs.' lines of clockgate, not one")
    selected = {match[2] for match in map(SELECTED.match, output.splitlines()) if match}
    if converted[0] and not selected:
        raise MappingError(f"clockgate converted {converted[0]} registers but the log names no ICG it selected")
    modules = [match[1] for match in map(MAPPING_MODULE.match, output.splitlines()) if match]
    if top not in modules:
        raise MappingError(f"the Yosys log shows no dfflibmap run on module {top}")
    sources = {}
    for match in map(MAPPED.match, output.splitlines()):
        if match:
            counts = sources.setdefault(match[3], {})
            counts[match[2]] = counts.get(match[2], 0) + int(match[1])
    skipped = {}
    for line in output.splitlines():
        match = SKIPPED.match(line.strip())
        if match and line.strip() not in skipped.setdefault(match[1], []):
            skipped[match[1]].append(line.strip())
    emulated = [(match[1], match[2]) for match in map(EMULATED.match, output.splitlines()) if match]
    version = next((match[1] for match in map(VERSION.match, output.splitlines()) if match), "")
    return converted[0], selected, sources, skipped, emulated, version


def check(output, gated_netlist, mapped_netlist, result):
    """Fill the result from the log and the netlists after clockgate and after dfflibmap."""
    top = result.top
    converted, selected, sources, skipped, emulated, version = _log_counts(output, top)
    result.version, result.gated = version, converted
    result.warnings = [line.strip() for line in output.splitlines() if line.startswith("Warning:")]

    # library cells are the blackbox modules that read_liberty -lib made
    modules, gated_top = _top(gated_netlist, top, "gated")
    _, mapped_top = _top(mapped_netlist, top, "mapped")
    result.cells = sorted(name for name, module in modules.items()
                          if name != top and module.get("attributes", {}).get("blackbox"))
    unknown_icg = selected - set(result.cells)
    if unknown_icg:
        raise MappingError(f"clockgate selected {', '.join(sorted(unknown_icg))}, which no given library holds")
    absent = [name for name in result.required if name not in result.cells]
    if absent:
        raise MappingError(f"the run must place {', '.join(absent)}, which no given library holds")

    # refuse a design that synth left without a register
    names = _net_names(gated_top)
    cells = gated_top.get("cells", {})
    result.registers = sum(1 for cell in cells.values() if STORAGE.fullmatch(cell["type"]))
    if not result.registers:
        raise MappingError(f"{result.design.name}: module {top} holds no register after synth, so there is nothing to map")

    # registers that still have an enable after clockgate
    result.ungated = [_describe(name, cell, names) for name, cell in sorted(cells.items())
                      if ENABLED.fullmatch(cell["type"])]

    # registers that dfflegalize built from several cells, named as they stood before dfflibmap
    for how, where in emulated:
        name = where[len(top) + 1:] if where.startswith(f"{top}.") else where
        register = _describe(name, cells[name], names) if name in cells else where
        result.emulated.append(f"{register} by {how}")

    # cells after dfflibmap
    names = _net_names(mapped_top)
    counts = {}
    for name, cell in sorted(mapped_top.get("cells", {}).items()):
        kind = cell["type"]
        if STORAGE.fullmatch(kind):
            result.unmapped.append(_describe(name, cell, names))
        elif not kind.startswith("$"):
            if kind in result.cells:
                counts[kind] = counts.get(kind, 0) + 1
            else:
                result.unknown.append(_describe(name, cell, names))
    result.mapped = counts
    result.clock_gates = {name: counts.get(name, 0) for name in selected}
    result.sources = sources

    # the log's dfflibmap counts must agree with the netlist
    for name in set(counts) | set(sources):
        logged = sum(sources.get(name, {}).values())
        if name in selected:
            if counts.get(name, 0) < 1 or logged:
                raise MappingError(f"the Yosys log and the netlist disagree on the clock gate {name}")
        elif logged != counts.get(name, 0):
            raise MappingError(f"the Yosys log maps {logged} cells to {name} but the netlist holds {counts.get(name, 0)}")
    result.unused = {name: skipped.get(name, []) for name in result.cells if name not in counts}
    return result


def run(libraries, design=DESIGN, top=TOP, yosys="yosys", progress=print, must_place=()):
    """Map the design with dfflibmap and clockgate over the given Liberty files and list what is left.
    Each cell of must_place has to serve at least one register."""
    files = liberty_files(libraries)
    design = Path(design).resolve()
    if not design.is_file():
        raise MappingError(f"{design}: no such design file")
    if not re.fullmatch(r"[A-Za-z_]\w*", top):
        raise MappingError(f"{top!r} is not a plain module name")
    progress(f"mapping: {len(files)} Liberty files: {', '.join(_shown(path) for path in files)}")
    progress(f"mapping: yosys on {_shown(design)}, top {top}")
    required = list(dict.fromkeys(must_place))
    if required:
        progress(f"mapping: the run must place {', '.join(required)}")
    result = Result(libraries=files, design=design, top=top, required=required)
    started = time.monotonic()
    with tempfile.TemporaryDirectory(prefix="ifsense-mapping-") as temporary:
        folder = Path(temporary)
        gated, mapped = folder / "gated.json", folder / "mapped.json"
        try:
            output = run_yosys(script(files, design, top, gated, mapped), folder, yosys)
        except MappingError as error:
            raise MappingError(_name_stuck_cell(str(error), gated, top)) from None
        result.seconds = time.monotonic() - started
        result.log = output
        check(output, _read_json(gated, "gated"), _read_json(mapped, "mapped"), result)
    progress(f"mapping: yosys {result.version or '(version not logged)'} finished in {result.seconds:.1f} s")
    return result


def _name_stuck_cell(message, gated, top):
    """Name the register that dfflegalize stopped on, as it stood after clockgate."""
    match = STUCK.search(message)
    if not match or not gated.is_file():
        return message
    try:
        _, module = _top(_read_json(gated, "gated"), top, "gated")
    except MappingError:
        return message
    name = match[1][len(top) + 1:] if match[1].startswith(f"{top}.") else match[1]
    if name not in module.get("cells", {}):
        return message
    register = _describe(name, module["cells"][name], _net_names(module))
    return message[:match.start()] + f"dfflibmap left {register} unmapped: {match[3]}" + message[match.end():]


def _shown(path):
    path = Path(path)
    try:
        return str(path.relative_to(Path.cwd()))
    except ValueError:
        return str(path)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ifsense.checks.mapping",
                                     description="Map a small design onto Liberty files with Yosys dfflibmap and clockgate.")
    parser.add_argument("liberty", nargs="*", help="Liberty files or folders of them")
    parser.add_argument("--criterion", choices=CRITERIA, help="check build/lib/CRITERION/CORNER/*.lib")
    parser.add_argument("--corner", help="corner of the written library (tt, ss or ff)")
    parser.add_argument("--design", default=str(DESIGN), help="Verilog design (default tests/cases/mapping.v)")
    parser.add_argument("--top", default=TOP, help=f"top module (default {TOP})")
    parser.add_argument("--must-place", action="append", default=[], metavar="CELL",
                        help="fail unless CELL serves a register of the design (repeat for more cells)")
    args = parser.parse_args(argv)

    try:
        if args.liberty and (args.criterion or args.corner):
            raise MappingError("give Liberty files or --criterion with --corner, not both")
        if args.liberty:
            libraries = args.liberty
        elif args.criterion and args.corner:
            kit.corner(args.corner)
            libraries = written_library(args.criterion, args.corner)
        else:
            raise MappingError("give Liberty files or folders, or --criterion and --corner")
        result = run(libraries, args.design, args.top, progress=lambda line: print(line, flush=True),
                     must_place=args.must_place)
    except (MappingError, kit.KitError) as error:
        print(f"mapping: FAIL {error}", flush=True)
        return 1
    for line in result.lines():
        print(line)
    print(result.verdict())
    return 0 if result.passed else 1


if __name__ == "__main__":
    sys.exit(main())
