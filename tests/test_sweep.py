# Exhaustive edge sweep tests

import json
from pathlib import Path

import numpy
import pytest

from ifsense import cli, kit
from ifsense.arcs import confirm, discover, emit, sweep
from ifsense.netlist import spice
from ifsense.spice import pool, runner

CASES = Path(__file__).resolve().parent / "cases"
LATCH = CASES / "latch_clear.spice"
VDD = 1.2


def analysed(name):
    path = CASES / f"{name}.spice"
    found, _, facts = discover.analyse(spice.read(path)[name], path)
    description, arcs, _ = discover.timing(found, facts)
    graph = sweep.Graph(found, emit.Cell(found, facts, description).load(0))
    print(f"{name}: {len(graph.states)} states, {len(graph.edges)} edges")
    return found, facts, description, arcs, graph


def edges_of(graph, pin, edge, port):
    """(levels before the edge, switch-level move of the output) of every edge of a pin in one direction."""
    found = [(graph.levels(key), item["moves"][port]) for (key, name), item in graph.edges.items()
             if name == pin and graph.edge(key, name) == edge]
    for levels, move in found:
        print(f"  {pin} {edge} at {levels}: {port} {move or '-'}")
    return found


def figures(start, end, peak, delay=None):
    return {"start": start, "end": end, "low": min(start, end, peak), "high": max(start, end, peak), "peak": peak,
            "delay": delay, "deck": "test/0", "step": 0}


# switch level

def test_latch_clear_release_moves_q_only_while_the_latch_is_open():
    *_, graph = analysed("latch_clear")
    releases = edges_of(graph, "RESET_B", "rise", "Q")
    assert [levels for levels, move in releases if move] == [{"D": 1, "GATE": 1, "RESET_B": 0}]
    assert [move for levels, move in releases if levels["GATE"] == 1 and levels["D"] == 1] == ["rise"]
    closed = [move for levels, move in releases if levels["GATE"] == 0]
    assert len(closed) == 2 and set(closed) == {None}


def test_flip_flop_clear_release_moves_no_output():
    *_, graph = analysed("dff_reset_buffered")
    releases = edges_of(graph, "RESET_B", "rise", "Q")
    assert len(releases) == 4 and {move for _, move in releases} == {None}


# judging and cover without ngspice

def replayed(graph, glitch_visits):
    """ngspice figures that agree with every switch-level edge, and the given visits where it shows a glitch."""
    visits = {}
    for (key, pin), item in graph.edges.items():
        visits[(key, pin)] = {}
        for port in graph.outputs:
            before, after = (VDD * int(values[port]) for values in (graph.states[key], graph.states[item["to"]]))
            if item["moves"][port] == "glitch":
                visits[(key, pin)][port] = [figures(before, after, abs(before - peak)) for peak in glitch_visits]
            else:
                visits[(key, pin)][port] = [figures(before, after, after, 100e-12 if before != after else None)]
    return visits


@pytest.mark.parametrize("peaks, verdict", [
    ((0.004, 0.45), "not confirmed"),
    ((0.45, 0.004), "not confirmed"),
    ((0.004, 0.9), "confirmed"),
    ((0.9, 0.004), "confirmed"),
])
def test_a_glitch_is_confirmed_only_where_it_crosses_half_the_supply(peaks, verdict):
    _, _, _, arcs, graph = analysed("dff_reset_buffered")
    found = sweep.events(graph, replayed(graph, peaks), VDD)
    glitches = [event for event in found if event["move"] == "glitch"]
    for event in glitches:
        print(f"  {sweep.label(event)} from Q={event['figures']['start']}: {event['verdict']}")

    # the clock falls once with Q low and once with Q high, and each glitch is judged alike
    assert {event["figures"]["start"] for event in glitches} == {0.0, VDD}
    assert {event["verdict"] for event in glitches} == {verdict}
    uncovered = sweep.cover("dff_reset_buffered", found, arcs, [])
    assert [sweep.label(event) for event in uncovered] == ([] if verdict == "not confirmed" else ["CLK-Q-glitch"] * 2)
    assert all(event["arcs"] for event in found if event["move"] != "glitch")


def test_judge_keeps_a_move_that_ngspice_alone_shows():
    rise = figures(0.0, VDD, VDD, 150e-12)
    assert [(move, verdict) for move, verdict, _ in sweep.judge(None, [rise], VDD)] == [("rise", "ngspice only")]
    assert [(move, verdict) for move, verdict, _ in sweep.judge("fall", [rise], VDD)] == [
        ("fall", "not confirmed"), ("rise", "ngspice only")]
    with pytest.raises(sweep.SweepError, match="off the rails"):
        sweep.judge("rise", [figures(0.0, 0.6, 0.6)], VDD)


# figures of one step

START = 2e-9
END = START + confirm.STEP - confirm.SAMPLE_BEFORE_END
SAMPLE = 7e-12


def output(corners):
    """A table of one output over three steps, straight between its (time, volts) corners, sampled every
    7 ps and at each corner."""
    times, volts = zip(*corners)
    time = numpy.union1d(numpy.arange(0.0, 3 * confirm.STEP, SAMPLE), times)
    return time, numpy.interp(time, times, volts)


@pytest.mark.parametrize("before, after", [(0.0, VDD), (VDD, 0.0)], ids=["rise", "fall"])
def test_step_figures_of_a_straight_edge(before, after):
    # cross half the supply 200 ps into the step, 175 ps after the middle of the input ramp
    time, voltage = output([(0.0, before), (START + 100e-12, before), (START + 300e-12, after)])
    found = sweep.step_figures(time, voltage, START, VDD)
    print(found)
    assert abs(found["delay"] - (200e-12 - confirm.RAMP / 2)) < 1e-15
    assert (found["start"], found["end"]) == (before, after)
    assert (found["low"], found["high"], found["peak"]) == (0.0, VDD, after)


@pytest.mark.parametrize("start, corners, peak, low, high", [
    (0.0, [(0.3e-9, -0.1), (0.8e-9, 0.5)], 0.5, -0.1, 0.5),
    (0.0, [(0.3e-9, 0.5), (0.8e-9, -0.1)], 0.5, -0.1, 0.5),
    (VDD, [(0.3e-9, 0.7), (0.8e-9, 1.3)], 0.7, 0.7, 1.3),
    (VDD, [(0.3e-9, 1.3), (0.8e-9, 0.7)], 0.7, 0.7, 1.3),
], ids=["low, dip first", "low, bump first", "high, dip first", "high, bump first"])
def test_the_peak_is_the_extreme_toward_the_other_rail(start, corners, peak, low, high):
    time, voltage = output([(0.0, start), (START, start)] + [(START + offset, volts) for offset, volts in corners]
                           + [(START + 1.2e-9, start)])
    found = sweep.step_figures(time, voltage, START, VDD)
    print(f"from {start} V over {corners}: {found}")
    assert (found["peak"], found["low"], found["high"]) == (peak, low, high)
    assert found["delay"] is None and abs(found["peak"] - found["start"]) * 1e3 == pytest.approx(500.0, abs=1e-9)


@pytest.mark.parametrize("crossing, counted", [
    (START - 5e-12, False),
    (START + 5e-12, True),
    (END - 5e-12, True),
    (END + 5e-12, False),
], ids=["before the step", "after its start", "before its end", "after its end"])
def test_a_crossing_counts_only_inside_the_step(crossing, counted):
    time, voltage = output([(0.0, 0.0), (crossing - 20e-12, 0.0), (crossing + 20e-12, VDD)])
    found = sweep.step_figures(time, voltage, START, VDD)
    print(f"crossing at {crossing * 1e9:.3f} ns: delay {found['delay']}")
    if counted:
        assert abs(found["delay"] - (crossing - START - confirm.RAMP / 2)) < 1e-15
    else:
        assert found["delay"] is None


def test_the_first_of_two_crossings_is_the_delay():
    time, voltage = output([(0.0, 0.0), (START + 150e-12, 0.0), (START + 250e-12, VDD), (START + 550e-12, VDD),
                            (START + 650e-12, 0.0)])
    found = sweep.step_figures(time, voltage, START, VDD)
    assert abs(found["delay"] - (200e-12 - confirm.RAMP / 2)) < 1e-15 and found["end"] == 0.0


@pytest.mark.parametrize("first, last", [(START, END - 1e-12), (START + 1e-12, 3 * confirm.STEP)],
                         ids=["ends early", "starts late"])
def test_a_table_short_of_the_step_fails(first, last):
    time = numpy.linspace(first, last, 500)
    with pytest.raises(sweep.SweepError, match="short of the step") as error:
        sweep.step_figures(time, numpy.zeros_like(time), START, VDD)
    print(error.value)


def test_a_table_without_an_output_column_fails():
    *_, graph = analysed("latch_clear")
    item = {"name": "latch_clear/0", "steps": [next(iter(graph.edges))], "first": 0}
    result = {"tables": {"sweep.dat": {"time": (0.0, 1e-9, 2e-9), "v(d)": (0.0, 0.0, 0.0)}}}
    with pytest.raises(sweep.SweepError, match="the table holds no column of Q"):
        sweep.visits_of(graph, item, result, VDD)


@pytest.mark.parametrize("delays, text", [
    ((169.4e-12, 171.2e-12), "169-171 ps"),
    ((171.2e-12, 169.4e-12), "169-171 ps"),
    ((170.2e-12, 169.8e-12), "170 ps"),
])
def test_figure_gives_the_least_and_greatest_delay(delays, text):
    group = [{"move": "fall", "verdict": "confirmed", "figures": figures(VDD, 0.0, 0.0, delay)} for delay in delays]
    assert sweep._figure(group) == text


@pytest.mark.parametrize("peaks", [(0.004, 0.9), (0.9, 0.004)])
def test_figure_and_swing_give_the_largest_swing(peaks):
    group = [{"move": "glitch", "verdict": "not confirmed", "figures": figures(0.0, 0.0, peak)} for peak in peaks]
    assert sweep._figure(group) == "4-900 mV swing"
    confirmed = [dict(event, verdict="confirmed") if event["figures"]["peak"] == 0.9 else event for event in group]
    assert sweep._figure(confirmed) == "900 mV swing"

    _, _, _, _, graph = analysed("dff_reset_buffered")
    edges = sweep.tried(graph, replayed(graph, peaks), VDD)
    swings = {edge["outputs"]["Q"]["swing_mV"] for edge in edges if edge["outputs"]["Q"]["switch"] == "glitch"}
    assert swings == {900.0}


CLEAR = {"pin": "Q", "related_pin": "RESET_B", "timing_type": "clear", "timing_sense": "positive_unate", "when": None}
EDGE = {"pin": "Q", "related_pin": "CLK", "timing_type": "rising_edge", "timing_sense": "non_unate", "when": None}
PASS = {"pin": "Q", "related_pin": "D", "timing_type": "combinational", "timing_sense": "positive_unate", "when": "!SCE"}
SETUP = {"pin": "D", "related_pin": "CLK", "timing_type": "setup_rising", "timing_sense": None, "when": None}


@pytest.mark.parametrize("arc, pin, edge, move, allowed", [
    (CLEAR, "RESET_B", "fall", "fall", True),
    (CLEAR, "RESET_B", "rise", "rise", False),
    (EDGE, "CLK", "rise", "fall", True),
    (EDGE, "CLK", "rise", "glitch", True),
    (EDGE, "CLK", "fall", "glitch", False),
    (PASS, "D", "rise", "rise", True),
    (PASS, "D", "rise", "fall", False),
    (SETUP, "CLK", "rise", "rise", False),
])
def test_cover_rule(arc, pin, edge, move, allowed):
    event = {"pin": pin, "edge": edge, "output": "Q", "move": move, "levels": {"CLK": 0, "D": 0, "RESET_B": 1, "SCE": 0}}
    assert sweep.allows(arc, event) is allowed
    if arc["when"]:
        assert not sweep.allows(arc, {**event, "levels": {**event["levels"], "SCE": 1}})


# the whole run on the latch, with its decks in ngspice

def released(arc):
    """A release arc of discovery: a clear or preset arc with a when of its own."""
    return arc["timing_type"] in ("clear", "preset") and arc["when"] is not None


def record_folder(build, leave_out=None):
    found, facts, description, arcs, _ = analysed("latch_clear")
    (build / "arcs").mkdir(parents=True)
    kept = [arc for arc in arcs if not (leave_out and leave_out(arc))]
    entry = discover.record(found, facts, [], None, LATCH, description, kept, [])
    (build / "arcs" / "latch_clear.json").write_text(json.dumps(entry))
    return build


@pytest.fixture(scope="module")
def latch_build(tmp_path_factory):
    """The latch's record without the release arc of its clear, so that the release is uncovered."""
    return record_folder(tmp_path_factory.mktemp("sweep"), leave_out=released)


def test_the_release_arc_of_discovery_covers_the_release(tmp_path, capsys):
    build = record_folder(tmp_path / "build")
    listing = tmp_path / "pending"
    listing.write_text("\n")
    assert sweep.run(["latch_clear"], 1, netlist=LATCH, build=build, pending_path=listing) is True
    summary = json.loads((build / "arcs" / "latch_clear.sweep.json").read_text())
    release = [event for event in summary["events"] if event["pin"] == "RESET_B" and event["edge"] == "rise"]
    print(release)
    assert summary["uncovered"] == [] and [event["arcs"] for event in release] == [["Q/RESET_B preset when GATE&D"]]


@pytest.mark.parametrize("rows, passed", [
    ("", False),
    ("unbuilt:3:arc:latch_clear/RESET_B-Q-fall  names another event than the release", False),
    ("unbuilt:3:arc:latch_clear/RESET_B-Q-rise  the clear released through the open latch is not built", True),
    ("miss:discovery:latch_clear  no arc holds RESET_B-Q-rise, the clear released through the open latch", True),
])
def test_an_uncovered_event_fails_unless_pending_names_it(latch_build, tmp_path, capsys, rows, passed):
    listing = tmp_path / "pending"
    listing.write_text(rows + "\n")
    result = sweep.run(["latch_clear"], 1, netlist=LATCH, build=latch_build, pending_path=listing)
    printed = capsys.readouterr().out
    print(printed)
    assert result is passed
    assert printed.rstrip().splitlines()[-1].startswith("sweep: PASS" if passed else "sweep: FAIL")

    # ngspice shows the release while the latch is open and nothing while it is closed
    summary = json.loads((latch_build / "arcs" / "latch_clear.sweep.json").read_text())
    releases = [event for event in summary["events"] if event["pin"] == "RESET_B" and event["edge"] == "rise"]
    assert [(event["levels"], event["verdict"]) for event in releases] == [
        ({"D": 1, "GATE": 1, "RESET_B": 0}, "confirmed")]
    assert summary["uncovered"] == ["RESET_B-Q-rise"] and summary["passed"] is passed
    others = [event for event in summary["events"] if event not in releases]
    assert others and all(event["verdict"] == "confirmed" and event["arcs"] for event in others)


# the sweep's delays against a plain transient

PLAIN_STEP = "5p"
# The sweep's largest step of 43 ps puts the delays of latch_clear 3% above those of a 1 ps step
PLAIN_SHARE = 0.05
PLAIN_FLOOR = 2e-12


def plain_deck(corner):
    """latch_clear open and not cleared, with 5 fF on Q and D rising at 1 ns and falling at 3 ns in 50 ps."""
    vdd = corner.vdd
    lines = [
        "* D to Q of latch_clear while GATE is high",
        "*@ figures: delay_rise delay_fall",
        f".lib {kit.corner_lib()} {corner.section}",
        f".include {LATCH}",
        f".temp {corner.temp:g}",
        f"vsupply vdd 0 {vdd:g}",
        f"vgate GATE 0 {vdd:g}",
        f"vreset RESET_B 0 {vdd:g}",
        f"vd D 0 pwl(0 0 1n 0 1.05n {vdd:g} 3n {vdd:g} 3.05n 0)",
        "x1 Q D GATE RESET_B vdd 0 latch_clear",
        "cq Q 0 5f",
        ".control",
        f"tran {PLAIN_STEP} 5n 0 {PLAIN_STEP}",
    ]
    lines += [f"meas tran delay_{edge} trig v(D) val={vdd / 2:g} {edge}=1 targ v(Q) val={vdd / 2:g} {edge}=1"
              for edge in ("rise", "fall")]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def test_sweep_delays_match_a_plain_transient(latch_build, tmp_path):
    listing = tmp_path / "pending"
    listing.write_text("unbuilt:3:arc:latch_clear/RESET_B-Q-rise  the clear released through the open latch\n")
    assert sweep.run(["latch_clear"], 1, netlist=LATCH, build=latch_build, pending_path=listing) is True
    summary = json.loads((latch_build / "arcs" / "latch_clear.sweep.json").read_text())

    print(f"running the plain transient of latch_clear in {tmp_path}")
    plain = runner.run(plain_deck(kit.corner("tt")), tmp_path / "plain")["figures"]
    for edge in ("rise", "fall"):
        found = [event for event in summary["events"] if event["pin"] == "D" and event["edge"] == edge
                 and event["output"] == "Q" and event["levels"]["GATE"] == 1 and event["levels"]["RESET_B"] == 1]
        assert [(event["move"], event["verdict"]) for event in found] == [(edge, "confirmed")]
        delay, reference = found[0]["figures"]["delay"], plain[f"delay_{edge}"]
        bound = max(PLAIN_SHARE * reference, PLAIN_FLOOR)
        print(f"D {edge}: sweep {delay * 1e12:.2f} ps, plain transient {reference * 1e12:.2f} ps, "
              f"bound {bound * 1e12:.2f} ps")
        assert abs(delay - reference) <= bound


# failures on one line

def one_line(capsys, status):
    captured = capsys.readouterr()
    print(f"status {status}, stdout {captured.out!r}, stderr {captured.err!r}")
    assert status == 1 and captured.err.count("\n") == 1 and captured.err.startswith("sweep: FAIL: ")
    return captured


@pytest.mark.parametrize("netlist, cell, message", [
    (CASES / "garbled_device.spice", "garbled_device", "device XN0 has 2 terminals"),
    (LATCH, "no_such_cell", "no subcircuit no_such_cell"),
])
def test_garbled_netlist_and_missing_cell_fail_on_one_line(capsys, netlist, cell, message):
    captured = one_line(capsys, cli.main(["discover", "--sweep", "--netlist", str(netlist), cell]))
    assert captured.out == "" and message in captured.err


def test_missing_record_fails_on_one_line(capsys, tmp_path):
    captured = one_line(capsys, sweep.main(["latch_clear"], 1, netlist=LATCH, build=tmp_path))
    assert "no discovery record of latch_clear" in captured.err


def test_failed_ngspice_run_fails_on_one_line(capsys, monkeypatch, latch_build):
    def failing(decks, **options):
        raise pool.DecksFailed([(decks[0][0], "deck.sp: ngspice exited with 1: Error: no simulations run!")])

    monkeypatch.setattr(pool, "run_decks", failing)
    captured = one_line(capsys, sweep.main(["latch_clear"], 1, netlist=LATCH, build=latch_build))
    assert "ngspice failed on 1 of 1 sweep decks, first on latch_clear/0" in captured.err
    assert "sweep: PASS" not in captured.out
