# Constraint decks under the real and the faulty hold pick

import ast
import json
import math
import operator
import re
import shutil

import pytest

from ifsense import kit
from ifsense.arcs import discover
from ifsense.liberty import header as headers
from ifsense.netlist import spice
from ifsense.spice import pool, runner
from ifsense.timing import constraint_tables, search, search_deck

CELL = "sg13g2_dfrbpq_1"
CORNER = "tt"
LABEL = re.compile(r" (setup|hold) (rise|fall) at .* \((\S+), (\S+)\) \w+(?: wide| full scan| resumed| band| check)?$")
BASE_DELAY = 120e-12
PUSHED_DELAY = 1.5 * BASE_DELAY

# Boundaries in ps of the constrained-pin slew x and the clock slew y in ns. The square terms keep them
# off a bilinear table, though within the refinement's bounds, so the first check round adds no point.
PASSFAIL = {
    ("setup", "rise"): lambda x, y: 45 + 80 * x - 30 * y + 2.5 * x * x - 1.5 * y * y,
    ("setup", "fall"): lambda x, y: 70 + 60 * x - 45 * y + 2.0 * x * x + 1.8 * y * y,
    ("hold", "rise"): lambda x, y: -60 - 75 * x + 30 * y - 2.0 * x * x + 1.0 * y * y,
    ("hold", "fall"): lambda x, y: -45 - 90 * x + 70 * y - 1.5 * x * x - 2.5 * y * y,
}
PUSHOUT_ABOVE = {
    ("setup", "rise"): lambda x, y: 22 + 6 * x + 2 * y + 0.5 * x * x,
    ("setup", "fall"): lambda x, y: 18 + 4 * y + 1.0 * y * y,
    ("hold", "rise"): lambda x, y: 26 + 8 * x - 1.5 * x * x,
    ("hold", "fall"): lambda x, y: 30 - 5 * y + 1.2 * y * y,
}


class EmulatorError(Exception):
    pass


def boundary_ps(kind, edge, criterion, x, y):
    passfail = PASSFAIL[(kind, edge)](x, y)
    return passfail if criterion == "passfail" else passfail + PUSHOUT_ABOVE[(kind, edge)](x, y)


def first_passing(kind, edge, criterion, x, y):
    """The least lattice count at or above the synthetic boundary."""
    return math.ceil(round(boundary_ps(kind, edge, criterion, x, y) / (search.RESOLUTION * 1e12), 9))


# the time that a trial's transient reached, which the deck compares with the judged window's end
REACHED = "time[length(time) - 1]"
OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv,
             ast.Lt: operator.lt, ast.LtE: operator.le, ast.Gt: operator.gt, ast.GtE: operator.ge,
             ast.USub: operator.neg, ast.UAdd: operator.pos}


class Deck:
    """The .control block of one search deck, run line by line against a model of the flip-flop.

    The output holds its old level in a failing trial and moves to the captured level at the clock edge
    plus a delay in a passing one, a pushed-out delay below the pushout boundary.
    """

    def __init__(self, label, text):
        self.label = label
        match = LABEL.search(label)
        if not match:
            raise EmulatorError(f"{label}: no kind, edge and slews in the label")
        self.kind, self.edge = match.group(1), match.group(2)
        x, y = float(match.group(3)), float(match.group(4))
        self.first = {criterion: first_passing(self.kind, self.edge, criterion, x, y) for criterion in search.CRITERIA}
        declared = runner.declarations(text)
        self.declared, self.may_fail = declared.figures, declared.may_fail
        circuit, marker, control = text.partition("\n.control\n")
        if not marker:
            raise EmulatorError(f"{label}: no .control block")
        self.lines = control.splitlines()

        # read the supply, the clock edge, the lattice step and the captured level
        self.vdd = float(self._find(r"^vsupply vdd 0 (\S+)$", circuit))
        sign = "-" if self.kind == "setup" else r"\+"
        clock, quantum = self._find(rf"^let pwl_edge\[\d+\] = (\S+) {sign} \(\$n_now\) \* (\S+) - \S+$", control)
        self.clock = float(clock)
        if float(quantum) != search.RESOLUTION:
            raise EmulatorError(f"{label}: lattice step {quantum} s, not {search.RESOLUTION} s")
        self.pin = self._find(r"^alter @v(\w+)\[pwl\] = pwl_edge$", control)
        captured = 1 if self._find(r"^if q_end (>=|<=) \S+$", control) == ">=" else 0
        self.captured, self.old = captured * self.vdd, (1 - captured) * self.vdd
        self.lattice = None
        self.pwl = None
        self.reached = None

        self.variables, self.vectors, self.figures = {}, {}, {}
        self.switch = None

    def _find(self, pattern, text):
        found = re.findall(pattern, text, re.MULTILINE)
        if not found:
            raise EmulatorError(f"{self.label}: no line matches {pattern!r}")
        return found[0]

    def substitute(self, text):
        def vector(match):
            if match.group(1) not in self.vectors:
                raise EmulatorError(f"{self.label}: vector {match.group(1)} is not in the current plot")
            return f"{self.vectors[match.group(1)]:.15g}"

        def variable(match):
            if match.group(1) not in self.variables:
                raise EmulatorError(f"{self.label}: variable {match.group(1)} is never set")
            return self.variables[match.group(1)]

        return re.sub(r"\$(\w+)", variable, re.sub(r"\$&(\w+)", vector, text))

    def evaluate(self, text):
        def value(node):
            if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
                return float(node.value)
            if isinstance(node, ast.Name):
                if node.id not in self.vectors:
                    raise EmulatorError(f"{self.label}: vector {node.id} is not in the current plot")
                return self.vectors[node.id]
            if isinstance(node, ast.UnaryOp) and type(node.op) in OPERATORS:
                return OPERATORS[type(node.op)](value(node.operand))
            if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
                return OPERATORS[type(node.op)](value(node.left), value(node.right))
            if isinstance(node, ast.Compare) and len(node.ops) == 1 and type(node.ops[0]) in OPERATORS:
                return float(OPERATORS[type(node.ops[0])](value(node.left), value(node.comparators[0])))
            raise EmulatorError(f"{self.label}: cannot evaluate {text!r}")

        # an emulated transient always reaches its stop time, so a deck never retries it
        if REACHED in text:
            if self.reached is None:
                raise EmulatorError(f"{self.label}: the reached time is read before a transient runs")
            text = text.replace(REACHED, f"{self.reached:.15g}")
        return value(ast.parse(self.substitute(text), mode="eval").body)

    def transient(self):
        """A new plot, and the output of a trial at the current lattice count."""
        if self.lattice is None:
            raise EmulatorError(f"{self.label}: a transient runs before the pin's edge is placed")
        self.vectors = {}
        passes = self.lattice >= self.first["passfail"]
        pushed = self.lattice < self.first["pushout"]
        self.switch = self.clock + (PUSHED_DELAY if pushed else BASE_DELAY) if passes else None

    def placed(self):
        """The lattice count at which the altered PWL puts the pin's edge, from the middle of its last ramp."""
        middle = (self.pwl[-4] + self.pwl[-2]) / 2
        steps = (middle - self.clock) / search.RESOLUTION * (-1 if self.kind == "setup" else 1)
        if abs(steps - round(steps)) > 1e-6:
            raise EmulatorError(f"{self.label}: the PWL puts the edge {steps} lattice steps from the clock edge")
        return round(steps)

    def level(self, time):
        return self.captured if self.switch is not None and time >= self.switch else self.old

    def measure(self, words):
        name, how, node = words[2], words[3], words[4]
        options = dict(word.split("=", 1) for word in words[4:] if "=" in word and not word.startswith("v("))
        if not re.fullmatch(r"v\(\w+\)(=\S+)?", node):
            raise EmulatorError(f"{self.label}: measure {name} of {node}")
        if how == "find":
            self.vectors[name] = self.level(float(options["at"]))
        elif how == "when":
            if options.get("cross") != "LAST":
                raise EmulatorError(f"{self.label}: measure {name} is not of the last crossing")
            if self.switch is not None and self.switch > float(options["td"]):
                self.vectors[name] = self.switch
            elif name not in self.may_fail:
                raise EmulatorError(f"{self.label}: measure {name} failed and may not")
        elif how in ("min", "max"):
            start, stop = float(options["from"]), float(options["to"])
            levels = [self.level(start), self.level(stop)]
            self.vectors[name] = min(levels) if how == "min" else max(levels)
        else:
            raise EmulatorError(f"{self.label}: measure {name} by {how}")

    def echo(self, text):
        match = re.fullmatch(r"(\w+) = (\S+)", self.substitute(text))
        if not match:
            raise EmulatorError(f"{self.label}: echo {text!r} prints no figure")
        name, value = match.groups()
        if name not in self.declared or name in self.figures:
            raise EmulatorError(f"{self.label}: figure {name} is not declared or printed twice")
        self.figures[name] = float(value)

    def run(self):
        active, stack = True, []
        for number, line in enumerate(self.lines, 1):
            words = line.strip()
            if words == ".endc":
                break

            # track the branches, inside untaken ones too
            if words.startswith("if "):
                taken = active and bool(self.evaluate(words[3:]))
                stack.append((active, taken))
                active = taken
                continue
            if words == "else":
                active = stack[-1][0] and not stack[-1][1]
                continue
            if words == "end":
                active = stack.pop()[0]
                continue
            if not active or not words or words.startswith("*"):
                continue

            # run the statement
            if match := re.fullmatch(r'set (\w+) = "?([^"]*)"?', words):
                self.variables[match.group(1)] = self.substitute(match.group(2))
            elif match := re.fullmatch(r"let (\w+) = (.+)", words):
                self.vectors[match.group(1)] = self.evaluate(match.group(2))
            elif match := re.fullmatch(r"compose pwl_edge values (.+)", words):
                self.pwl = [float(value) for value in match.group(1).split()]
            elif match := re.fullmatch(r"let pwl_edge\[(\d+)\] = (.+)", words):
                if self.pwl is None:
                    raise EmulatorError(f"{self.label}: vector pwl_edge is set before it is composed")
                self.pwl[int(match.group(1))] = self.evaluate(match.group(2))
            elif match := re.fullmatch(r"alter @v(\w+)\[pwl\] = pwl_edge", words):
                self.lattice = self.placed()
            elif match := re.fullmatch(r"tran \S+ (\S+)", words):
                self.transient()
                self.reached = float(match.group(1))
            elif words.startswith("meas tran "):
                self.measure(words.split())
            elif match := re.fullmatch(r'echo "(.*)"', words):
                self.echo(match.group(1))
            else:
                raise EmulatorError(f"{self.label}: line {number} of the control block is not emulated: {words!r}")
        if stack:
            raise EmulatorError(f"{self.label}: {len(stack)} if blocks left open")
        missing = [name for name in self.declared if name not in self.figures]
        if missing:
            raise EmulatorError(f"{self.label}: {len(missing)} declared figures never printed, {missing[0]} first")
        return self.figures


class DecksDiffer(Exception):
    pass


class Emulator:
    """Stands in for pool.run_decks: every deck is emulated in order and kept with its label.

    Given the decks of an earlier run, it stops at the first deck that differs from them, because a
    run that strays can go on for thousands of decks before the refinement gives up.
    """

    def __init__(self, expected=None):
        self.expected = expected
        self.decks, self.logs = [], {}

    def __call__(self, decks, jobs=None, desc="decks", build=None, keep_going=False):
        out = {}
        for label, text in decks:
            if label in out:
                raise EmulatorError(f"{label}: two decks of one label in a batch")
            if self.expected is not None:
                number = len(self.decks)
                if number >= len(self.expected):
                    raise DecksDiffer(f"{desc}: deck {number} {label!r} is one more than the "
                                      f"{len(self.expected)} decks of the real pick")
                if (label, text) != self.expected[number]:
                    other = self.expected[number][0]
                    text_only = ", with another text" if label == other else ""
                    raise DecksDiffer(f"{desc}: deck {number} is {label!r} where the real pick ran "
                                      f"{other!r}{text_only}")
            self.decks.append((label, text))
            if label.endswith(" preload"):
                # the model of the flip-flop has no state before its clock edge, so every node reads 0.6 V
                figures = {name: 0.6 for name in runner.declarations(text).figures}
            else:
                figures = Deck(label, text).run()
                self.logs[label] = search.trial_log(figures, label)
            out[label] = {"figures": figures, "tables": {}, "cpu": 0.0}
        print(f"{desc}: {len(out)} decks emulated")
        return (out, []) if keep_going else out


real_pick = search.pick


def least_offset_pick(trials, criterion, where):
    """The planted hold pick: the least failing offset of the log plus the bracket width."""
    if " hold " not in where:
        return real_pick(trials, criterion, where)
    greatest, least = search.boundary(trials, criterion, where)
    failing = [trial["offset"] for trial in trials if trial[criterion] == 0.0]
    return min(failing) + least - greatest


@pytest.fixture
def setting(tmp_path, monkeypatch):
    # take the discovered arcs, else discover them without the ngspice confirmation
    arcs = tmp_path / "arcs"
    arcs.mkdir()
    source = pool.BUILD / "arcs" / f"{CELL}.json"
    if source.is_file():
        shutil.copy(source, arcs)
        print(f"arcs of {CELL} copied from {source}")
    else:
        path = kit.cell_netlist()
        found, _, facts = discover.analyse(spice.read(path)[CELL], path)
        description, found_arcs, _ = discover.timing(found, facts)
        entry = discover.record(found, facts, [], None, path, description, found_arcs)
        (arcs / f"{CELL}.json").write_text(json.dumps(entry, indent=1) + "\n")
        print(f"arcs of {CELL} discovered from {path}")

    # The stamp of every deck names the simulator, so a fixed name keeps ngspice out of the test. The
    # models hash is read once, because every deck would read the model files again otherwise.
    models = kit.models_hash()
    monkeypatch.setattr(kit, "ngspice_version", lambda: "ngspice-none (decks emulated)")
    monkeypatch.setattr(kit, "models_hash", lambda: models)
    monkeypatch.setattr(pool, "BUILD", tmp_path)
    return tmp_path


def constraint_run(build, monkeypatch, pick, expected=None):
    emulator = Emulator(expected)
    monkeypatch.setattr(pool, "run_decks", emulator)
    monkeypatch.setattr(search, "pick", pick)
    error = None
    try:
        constraint_tables.run([CELL], CORNER, build=build)
    except (constraint_tables.ConstraintsError, DecksDiffer) as raised:
        error = raised
    record = None
    path = build / "constraints" / CORNER / f"{CELL}.json"
    if path.is_file():
        record = json.loads(path.read_text())
    print(f"{pick.__name__}: {len(emulator.decks)} decks" + (f", stopped: {error}" if error else ""))
    return emulator, record, error


def tables_of(record, kind):
    return {table["edge"]: table for table in record["tables"] if table["timing_type"] == kind}


def lattice_steps(seconds):
    return round(seconds / search.RESOLUTION)


def least_failing_distance(emulator, table, point, criterion):
    """Lattice steps from the least failing trial of a hold point's last log to its greatest failing one."""
    state = "&".join(f"{name}={level}" for name, level in table["states"][0]["levels"].items())
    label = (f"{CELL} {table['pin']} hold {table['edge']} at {state} ({point['x']:g}, {point['y']:g}) {CORNER}"
             f"{constraint_tables.ATTEMPTS[point['attempt']]}")
    failing = [trial["offset"] for trial in emulator.logs[label] if trial[criterion] == 0.0]
    return lattice_steps(max(failing) - min(failing))


def search_decks(arcs, x, y):
    """A renderer of the search decks at one point, and the searches of the cell."""
    corner = kit.corner(CORNER)
    header = headers.read(kit.shipped_liberty(corner))
    load = header.template(headers.DELAY_TEMPLATE)["index_2"][0] * header.scale("capacitance")
    found, points = constraint_tables.points(CELL, corner, header, arcs)
    netlist = constraint_tables.netlist_copy(CELL)

    def render(arc, point, seeds=None):
        label = constraint_tables.Series(found, netlist, arc, point).label(x, y, CORNER)
        text, bisection = search_deck.render(found, netlist, corner, header, point, x * 1e-9, y * 1e-9, load, seeds)
        return label, text, bisection

    return render, points


def test_the_emulated_deck_closes_on_the_synthetic_boundary(setting):
    x, y = 0.51636, 1.263
    render, points = search_decks(setting / "arcs", x, y)
    assert len(points) == 4
    for arc, point in points:
        first = {criterion: first_passing(point.kind, point.edge, criterion, x, y) for criterion in search.CRITERIA}

        # emulate the full scan, then a window of 1 ps uncertainty around the boundary with its anchor
        seeded = {criterion: (boundary_ps(point.kind, point.edge, criterion, x, y) * 1e-12, 1e-12)
                  for criterion in search.CRITERIA}
        for seeds in (None, seeded):
            label, text, bisection = render(arc, point, seeds)
            ran = Emulator()([(label, text)])
            trials = search.trial_log(ran[label]["figures"], label)
            scan = [trial for trial in trials if trial["name"].startswith("s")]
            print(f"{point.kind} {point.edge}: {len(scan)} scan and {sum(bisection.values())} bisection trials")
            assert bool(scan) == (seeds is None)
            anchors = [trial for trial in trials if trial["name"] == "a"]
            assert len(anchors) == (0 if scan else 1)
            assert all(trial[criterion] == 0.0 for trial in anchors for criterion in search.CRITERIA)
            assert len(trials) == 1 + len(scan) + len(anchors) + sum(bisection.values())

            # check the bracket of each criterion
            for criterion, count in first.items():
                bracket = ((count - 1) * search.RESOLUTION, count * search.RESOLUTION)
                assert search.boundary(trials, criterion, label) == bracket


@pytest.mark.parametrize("change, message", [
    (("alter @vD[pwl] = pwl_edge\n", "alterparam lattice = 0\n"), "not emulated"),
    (('echo "r_high = $&q_high"\n', ""), "never printed"),
    (("set reference = 1\n", ""), "variable reference is never set"),
    (("compose pwl_edge values", "compose pwl_other values"), "not emulated"),
    (("vsupply vdd 0 ", "vsupply vdd 1 "), "no line matches"),
])
def test_a_garbled_deck_is_not_emulated(setting, change, message):
    render, points = search_decks(setting / "arcs", 0.0186, 0.0186)
    arc, point = next((arc, point) for arc, point in points if point.kind == "hold")
    label, text, _ = render(arc, point)
    assert change[0] in text
    with pytest.raises(EmulatorError, match=message):
        Emulator()([(label, text.replace(change[0], change[1], 1))])


def test_the_faulty_hold_pick_changes_no_deck_and_lowers_only_the_hold(setting, monkeypatch):
    # run the real pick, then the faulty one against its decks
    real, real_record, real_error = constraint_run(setting / "real", monkeypatch, real_pick)
    assert real_error is None, f"the run with the real pick stopped: {real_error}"
    assert len(real.decks) <= 400
    faulty, faulty_record, faulty_error = constraint_run(setting / "faulty", monkeypatch, least_offset_pick,
                                                         real.decks)

    # compare the decks in order
    assert faulty_error is None, f"the run with the faulty pick stopped: {faulty_error}"
    assert faulty.decks == real.decks

    # compare the setup tables
    assert tables_of(faulty_record, "setup_rising") == tables_of(real_record, "setup_rising")

    # check the hold tables lie lower, by the least failing trial's distance at some point
    real_hold, faulty_hold = tables_of(real_record, "hold_rising"), tables_of(faulty_record, "hold_rising")
    assert sorted(real_hold) == ["fall", "rise"]
    for edge, table in real_hold.items():
        other = faulty_hold[edge]
        assert (other["index_1"], other["index_2"]) == (table["index_1"], table["index_2"])
        assert len(table["states"]) == 1
        points = {(point["x"], point["y"]): point for point in table["states"][0]["points"]}
        for criterion in search.CRITERIA:
            gaps = [(lattice_steps(table[criterion][i][j] - other[criterion][i][j]),
                     least_failing_distance(real, table, points[(x, y)], criterion))
                    for i, x in enumerate(table["index_1"]) for j, y in enumerate(table["index_2"])]
            print(f"hold {edge} {criterion}: up to {max(gaps)[0]} lattice steps lower")
            assert all(gap >= 0 for gap, _ in gaps)
            assert other[criterion] != table[criterion]
            assert any(0 < distance <= gap for gap, distance in gaps)
