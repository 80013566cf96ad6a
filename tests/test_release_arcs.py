# Release arcs of sg13g2_sdfbbp_1 against a second simulation
#
# signoff run --only arcs names these arcs as not simulated, since no allowed input sequence shows
# them, so this deck of its own stands in for that check of their delay and transition tables at the
# first grid point of the tt tables.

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
TRANSITIONS = {"rise": "rise_transition", "fall": "fall_transition"}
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
    release_transition: float | None
    conditional_transition: float | None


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
        where = f"{LIBERTY}: when {fields['when']}"
        index_1, index_2, rows = tables._grid(library, timing, kinds[0], LIBERTY, where)
        edge = TABLE_EDGES[kinds[0]]

        # take the transition of the delay's own edge, on the same grid
        transitions = [kind for kind in TRANSITIONS.values() if timing.get_groups(kind)]
        if transitions != [TRANSITIONS[edge]]:
            raise AssertionError(f"{where}: a {edge} delay table beside the transition tables {transitions}")
        slews, loads, transition_rows = tables._grid(library, timing, TRANSITIONS[edge], LIBERTY, where)
        if (slews[0], loads[0]) != (index_1[0], index_2[0]):
            raise AssertionError(f"{where}: the transition table starts at {slews[0]}, {loads[0]}, the delay table "
                                 f"at {index_1[0]}, {index_2[0]}")
        found.append((tables.bare(fields["when"]), edge, SENSE_EDGES.get(sense), index_1[0] * time,
                      index_2[0] * capacitance, rows[0][0] * time, transition_rows[0][0] * time))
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
                     conditional[0][5] if conditional else None, conditional[0][0] if conditional else None,
                     release[0][6] if release else None, conditional[0][6] if conditional else None)


def bound(value):
    return max(TOLERANCE_SHARE * value, TOLERANCE_FLOOR)


def release_problems(pin, measured, committed):
    """Compare one output's measured release with its committed tables, returning every mismatch."""
    if committed is None:
        return [f"{pin}: no release group from {RELATED_PIN} holds at {LEVELS}"]
    if committed.release is None:
        return [f"{pin}: no release group when {RELEASE_WHEN}"]
    problems = []
    if measured["edge"] != committed.edge or measured["edge"] != committed.sense:
        problems.append(f"{pin}: the deck's output edge is {measured['edge']}, the table's {committed.edge} "
                        f"and its timing_sense gives {committed.sense}")

    # check each figure against the release group, the largest over the side states, then against the
    # group of the deck's side state, else the release group
    tables_of = {"delay": (committed.release, committed.conditional),
                 "transition": (committed.release_transition, committed.conditional_transition)}
    for name, (release, conditional) in tables_of.items():
        value = measured[name]
        if release < value - bound(value):
            problems.append(f"{pin}: release {name} table {release * 1e12:.2f} ps lies below the measured "
                            f"{value * 1e12:.2f} ps by more than {bound(value) * 1e12:.2f} ps")
        reference = conditional if conditional is not None else release
        if abs(value - reference) > bound(reference):
            problems.append(f"{pin}: measured {name} {value * 1e12:.2f} ps against the table's "
                            f"{reference * 1e12:.2f} ps, more than {bound(reference) * 1e12:.2f} ps apart")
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
    kinds = ("delay", "transition", "start", "end")
    stop = START + ramp + SETTLE
    trig = header.fraction("input_threshold_pct_rise") * vdd

    # hold every other input and ramp SET_B
    lines = [
        f"* release of {CELL} from {RELATED_PIN} rising, slew {slew:.6g} s",
        "*@ figures: " + " ".join(f"{kind}_{figure(pin)}" for pin in EDGES for kind in kinds),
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

    # measure the delays, the transitions between the slew thresholds and both rails of each output
    lines += [".control", f"tran 1p {stop:.9g}"]
    for pin, edge in EDGES.items():
        targ = header.fraction(f"output_threshold_pct_{edge}") * vdd
        low = header.fraction(f"slew_lower_threshold_pct_{edge}") * vdd
        high = header.fraction(f"slew_upper_threshold_pct_{edge}") * vdd
        first, second = (low, high) if edge == "rise" else (high, low)
        lines += [
            f"meas tran delay_{figure(pin)} trig v({RELATED_PIN}) val={trig:.6g} rise=1 td={START:.9g} "
            f"targ v({pin}) val={targ:.6g} {edge}=1 td={START:.9g}",
            f"meas tran transition_{figure(pin)} trig v({pin}) val={first:.6g} {edge}=1 td={START:.9g} "
            f"targ v({pin}) val={second:.6g} {edge}=1 td={START:.9g}",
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
                measured[pin] = {"delay": figures[f"delay_{figure(pin)}"], "edge": rail_edge(before, after, corner.vdd),
                                 "transition": figures[f"transition_{figure(pin)}"] / header.slew_derate}
    return committed, measured


def picoseconds(value):
    return f"{value * 1e12:.2f} ps" if value is not None else "none"


def test_release_delays_and_transitions_match_the_committed_tables(release):
    committed, measured = release
    for pin, found in committed.items():
        print(f"{pin} {measured[pin]['edge']} at slew {found.slew * 1e12:.1f} ps, load {found.load * 1e15:.1f} fF: "
              f"delay measured {picoseconds(measured[pin]['delay'])}, release table {picoseconds(found.release)}, "
              f"when {found.conditional_when} {picoseconds(found.conditional)}; transition measured "
              f"{picoseconds(measured[pin]['transition'])}, release table {picoseconds(found.release_transition)}, "
              f"when {found.conditional_when} {picoseconds(found.conditional_transition)}")
        assert measured[pin]["edge"] == EDGES[pin], f"{pin} moved {measured[pin]['edge']}, not {EDGES[pin]}"
        problems = release_problems(pin, measured[pin], found)
        assert not problems, "; ".join(problems)


@pytest.mark.parametrize("case, message", [
    ("doubled", "measured delay"),
    ("halved", "release delay table"),
    ("swapped", "output edge is rise"),
    ("swapped table", "the table's rise"),
    ("transition doubled", "measured transition"),
    ("transition halved", "release transition table"),
    ("transition of Q_N", "measured transition"),
])
def test_a_wrong_table_or_sense_fails(release, case, message):
    committed, measured = release
    found, seen = committed["Q"], dict(measured["Q"])
    delay, transition = seen["delay"], seen["transition"]
    if case == "doubled":
        found = dataclasses.replace(found, release=2 * delay, conditional=2 * delay)
    elif case == "halved":
        found = dataclasses.replace(found, release=delay / 2, conditional=delay / 2)
    elif case == "swapped":
        seen["edge"] = "rise"
    elif case == "swapped table":
        found = dataclasses.replace(found, edge="rise", sense="rise")
    elif case == "transition doubled":
        found = dataclasses.replace(found, release_transition=2 * transition, conditional_transition=2 * transition)
    elif case == "transition halved":
        found = dataclasses.replace(found, release_transition=transition / 2, conditional_transition=transition / 2)
    else:
        other = committed["Q_N"]
        found = dataclasses.replace(found, release_transition=other.release_transition,
                                    conditional_transition=other.conditional_transition)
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


def test_a_transition_table_of_the_other_edge_fails(tmp_path):
    header = liberty_header.read(LIBERTY)
    spoilt = tmp_path / LIBERTY.name
    spoilt.write_text(LIBERTY.read_text().replace("fall_transition", "rise_transition"))
    library, timings = tables._timings(spoilt, "Q")
    with pytest.raises(AssertionError, match=r"a fall delay table beside the transition tables \['rise_transition'\]") \
            as error:
        committed_release(library, timings, header)
    print(error.value)
