# Release arcs of sg13g2_sdfbbp_1 against a second simulation
#
# signoff run --only arcs names these arcs as not simulated, since no allowed input sequence shows
# them, so this deck of its own stands in for that check at the first grid point of the tt tables.

import dataclasses
from dataclasses import dataclass

import pytest

from ifsense import kit
from ifsense.arcs import logic
from ifsense.liberty import header as liberty_header
from ifsense.liberty import reader, tables
from ifsense.spice import runner

CELL = "sg13g2_sdfbbp_1"
LIBERTY = kit.ROOT / "liberty" / "pushout" / "tt" / f"{CELL}.lib"
RELATED_PIN = "SET_B"
RELEASE_WHEN = "!RESET_B"
EDGES = {"Q": "fall", "Q_N": "rise"}
LEVELS = {"CLK": 0, "D": 0, "SCD": 0, "SCE": 0, "RESET_B": 0}
SENSE_EDGES = {"negative_unate": "fall", "positive_unate": "rise"}
TABLE_EDGES = {"cell_rise": "rise", "cell_fall": "fall"}
TOLERANCE_SHARE = 0.05
TOLERANCE_FLOOR = 2e-12
SETTLED_SHARE = 0.05
START = 0.5e-9
SETTLE = 1.5e-9


@dataclass(frozen=True)
class Committed:
    """A pin's release groups at their first grid point, in seconds and farads."""
    edge: str
    sense: str | None
    slew: float
    load: float
    release: float | None
    conditional: float | None
    conditional_when: str | None


def committed_release(library, timings, header):
    """Read the release group and the conditional group whose when holds at LEVELS, or None where
    the pin has neither."""
    time, capacitance = header.scale("time"), header.scale("capacitance")

    # take the first grid point of each group from SET_B whose when holds
    found = []
    for timing, fields in timings:
        if fields["related_pin"] != RELATED_PIN or not fields["when"]:
            continue
        if fields["timing_type"] in tables.CONSTRAINT_TYPES or not logic.evaluate(fields["when"], LEVELS):
            continue
        kinds = [kind for kind in TABLE_EDGES if timing.get_groups(kind)]
        if len(kinds) != 1:
            raise AssertionError(f"{LIBERTY}: the group when {fields['when']} holds {len(kinds)} delay tables")
        senses = timing.get_attributes("timing_sense")
        sense = reader.text(senses[0]) if senses else None
        index_1, index_2, rows = tables._grid(library, timing, kinds[0], LIBERTY, f"{LIBERTY}: when {fields['when']}")
        found.append((tables.bare(fields["when"]), TABLE_EDGES[kinds[0]], SENSE_EDGES.get(sense),
                      index_1[0] * time, index_2[0] * capacitance, rows[0][0] * time))
    if not found:
        return None

    # split the release group from the conditional ones
    release = [entry for entry in found if entry[0] == tables.bare(RELEASE_WHEN)]
    conditional = [entry for entry in found if entry[0] != tables.bare(RELEASE_WHEN)]
    if len(release) > 1 or len(conditional) > 1:
        raise AssertionError(f"{LIBERTY}: {len(release)} release and {len(conditional)} conditional groups hold")
    points = {entry[1:5] for entry in found}
    if len(points) != 1:
        raise AssertionError(f"{LIBERTY}: the groups disagree on edge, sense or first grid point: {sorted(points)}")
    edge, sense, slew, load = points.pop()
    return Committed(edge, sense, slew, load, release[0][5] if release else None,
                     conditional[0][5] if conditional else None, conditional[0][0] if conditional else None)


def bound(value):
    return max(TOLERANCE_SHARE * value, TOLERANCE_FLOOR)


def release_problems(pin, measured, committed):
    """Compare one output's measured release with its committed tables, returning every mismatch."""
    if committed is None:
        return [f"{pin}: no release group from {RELATED_PIN} holds at {LEVELS}"]
    problems = []
    delay = measured["delay"]

    # check the release group, the largest over the side states, and the sense
    if committed.release is None:
        problems.append(f"{pin}: no release group when {RELEASE_WHEN}")
    elif committed.release < delay - bound(delay):
        problems.append(f"{pin}: release table {committed.release * 1e12:.2f} ps lies below the measured "
                        f"{delay * 1e12:.2f} ps by more than {bound(delay) * 1e12:.2f} ps")
    if measured["edge"] != committed.edge or measured["edge"] != committed.sense:
        problems.append(f"{pin}: the deck's output edge is {measured['edge']}, the table's {committed.edge} "
                        f"and its timing_sense gives {committed.sense}")

    # compare with the group of the deck's side state, else with the release group
    reference = committed.conditional if committed.conditional is not None else committed.release
    if reference is not None and abs(delay - reference) > bound(reference):
        problems.append(f"{pin}: measured {delay * 1e12:.2f} ps against the table's {reference * 1e12:.2f} ps, "
                        f"more than {bound(reference) * 1e12:.2f} ps apart")
    return problems


def figure(pin):
    # ngspice prints measure names in lower case
    return pin.lower()


def deck_text(slew, loads, header, corner):
    """A deck of the cell with RESET_B low and SET_B rising on a straight ramp after START."""
    vdd = corner.vdd
    lower = header.fraction("slew_lower_threshold_pct_rise")
    upper = header.fraction("slew_upper_threshold_pct_rise")
    ramp = slew * header.slew_derate / (upper - lower)
    stop = START + ramp + SETTLE
    trig = header.fraction("input_threshold_pct_rise") * vdd

    # hold every other input and ramp SET_B
    lines = [
        f"* release of {CELL} from {RELATED_PIN} rising, slew {slew:.6g} s",
        "*@ figures: " + " ".join(f"{kind}_{figure(pin)}" for pin in EDGES for kind in ("delay", "start", "end")),
        f".lib {kit.corner_lib()} {corner.section}",
        f".include {kit.cell_netlist()}",
        f".temp {corner.temp:g}",
        f"vsupply vdd 0 {vdd:g}",
    ]
    lines += [f"v{pin} {pin} 0 {level * vdd:g}" for pin, level in LEVELS.items()]
    lines += [
        f"v{RELATED_PIN} {RELATED_PIN} 0 pwl(0 0 {START:.9g} 0 {START + ramp:.9g} {vdd:g})",
        f"x1 Q Q_N CLK D RESET_B SCD SCE SET_B vdd 0 {CELL}",
    ]
    lines += [f"c{pin} {pin} 0 {load:.6g}" for pin, load in loads.items()]

    # measure the delays and both rails of each output
    lines += [".control", f"tran 1p {stop:.9g}"]
    for pin, edge in EDGES.items():
        targ = header.fraction(f"output_threshold_pct_{edge}") * vdd
        lines += [
            f"meas tran delay_{figure(pin)} trig v({RELATED_PIN}) val={trig:.6g} rise=1 td={START:.9g} "
            f"targ v({pin}) val={targ:.6g} {edge}=1 td={START:.9g}",
            f"meas tran start_{figure(pin)} find v({pin}) at={START:.9g}",
            f"meas tran end_{figure(pin)} find v({pin}) at={stop:.9g}",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def rail_edge(before, after, vdd):
    low, high = SETTLED_SHARE * vdd, (1 - SETTLED_SHARE) * vdd
    if before > high and after < low:
        return "fall"
    if before < low and after > high:
        return "rise"
    return None


@pytest.fixture(scope="module")
def release(tmp_path_factory):
    """The committed release groups of Q and Q_N and their delays and edges from one deck a slew."""
    header = liberty_header.read(LIBERTY)
    corner = kit.corner("tt")

    # read the committed groups of both outputs
    committed = {}
    for pin in EDGES:
        library, timings = tables._timings(LIBERTY, pin)
        committed[pin] = committed_release(library, timings, header)
        assert committed[pin] is not None, f"{LIBERTY}: no release group of {pin} from {RELATED_PIN}"
    loads = {pin: found.load for pin, found in committed.items()}

    # run a deck for each first slew, loading both outputs with their own first load
    measured = {}
    for slew in sorted({found.slew for found in committed.values()}):
        folder = tmp_path_factory.mktemp("release")
        print(f"running {CELL} release from {RELATED_PIN} at slew {slew * 1e12:.1f} ps in {folder}")
        figures = runner.run(deck_text(slew, loads, header, corner), folder)["figures"]
        for pin, found in committed.items():
            if found.slew == slew:
                before, after = figures[f"start_{figure(pin)}"], figures[f"end_{figure(pin)}"]
                measured[pin] = {"delay": figures[f"delay_{figure(pin)}"], "edge": rail_edge(before, after, corner.vdd)}
    return committed, measured


def test_release_delays_match_the_committed_tables(release):
    committed, measured = release
    for pin, found in committed.items():
        print(f"{pin} {measured[pin]['edge']}: measured {measured[pin]['delay'] * 1e12:.2f} ps, release table "
              f"{found.release * 1e12:.2f} ps, when {found.conditional_when} "
              f"{found.conditional * 1e12 if found.conditional is not None else float('nan'):.2f} ps, "
              f"slew {found.slew * 1e12:.1f} ps, load {found.load * 1e15:.1f} fF")
        assert measured[pin]["edge"] == EDGES[pin], f"{pin} moved {measured[pin]['edge']}, not {EDGES[pin]}"
        problems = release_problems(pin, measured[pin], found)
        assert not problems, "; ".join(problems)


@pytest.mark.parametrize("case, message", [
    ("doubled", "apart"),
    ("halved", "lies below"),
    ("swapped", "output edge is rise"),
    ("swapped table", "the table's rise"),
])
def test_a_wrong_table_or_sense_fails(release, case, message):
    committed, measured = release
    found, seen = committed["Q"], dict(measured["Q"])
    delay = seen["delay"]
    if case == "doubled":
        found = dataclasses.replace(found, release=2 * delay, conditional=2 * delay)
    elif case == "halved":
        found = dataclasses.replace(found, release=delay / 2, conditional=delay / 2)
    elif case == "swapped":
        seen["edge"] = "rise"
    else:
        found = dataclasses.replace(found, edge="rise", sense="rise")
    problems = release_problems("Q", seen, found)
    print(f"{case}: {problems}")
    assert any(message in problem for problem in problems)


def test_a_missing_release_group_fails(release):
    _, measured = release
    header = liberty_header.read(LIBERTY)
    library, timings = tables._timings(LIBERTY, "Q")

    # leave out the release group, then every group from SET_B
    kept = [(timing, fields) for timing, fields in timings if tables.bare(fields["when"]) != tables.bare(RELEASE_WHEN)]
    problems = release_problems("Q", measured["Q"], committed_release(library, kept, header))
    print(f"without the group when {RELEASE_WHEN}: {problems}")
    assert any("no release group when" in problem for problem in problems)

    kept = [(timing, fields) for timing, fields in timings if fields["related_pin"] != RELATED_PIN]
    problems = release_problems("Q", measured["Q"], committed_release(library, kept, header))
    print(f"without any group from {RELATED_PIN}: {problems}")
    assert problems and "no release group from" in problems[0]
