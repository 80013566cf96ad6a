# The criteria of the latch and the clock gate, decided by the search deck's own judge macro in
# ngspice on synthetic waveforms

import dataclasses
import shutil

import pytest

from ifsense import kit
from ifsense.arcs import discover
from ifsense.liberty import header as headers
from ifsense.netlist import spice
from ifsense.spice import deck, runner
from ifsense.timing import criteria, search, search_deck

CASES = kit.ROOT / "tests" / "cases"
SLEW = 0.0186e-9
LOAD = 1e-15
REFERENCE = 100e-12


@pytest.fixture(scope="module")
def corner():
    value = kit.corner("tt")
    return value, headers.read(kit.shipped_liberty(value))


def kit_points(cell, port, node=None):
    path = kit.cell_netlist()
    found, _, facts = discover.analyse(spice.read(path)[cell], path)
    description, arcs, _ = discover.timing(found, facts)
    out = []
    for arc in arcs:
        if arc["timing_type"] in ("setup_rising", "hold_rising", "setup_falling", "hold_falling"):
            out += search_deck.searches(found, facts, description, arc, port, node)
    return found, out


@pytest.fixture(scope="module")
def gate(corner):
    return kit_points("sg13g2_slgcp_1", "GCLK", "int_GATE")


@pytest.fixture(scope="module")
def latch(corner):
    return kit_points("sg13g2_dlhrq_1", "Q")


def pick(points, pin, kind, edge):
    return next(point for point in points if (point.pin, point.kind, point.edge) == (pin, kind, edge))


def pwl(points):
    return " ".join(f"{time:.9g} {value:.6g}" for time, value in points)


def probe(tmp_path, corner, found, point, output, node=((0, 0),), data=None):
    """Run the judge of a point on waveforms given as (time, volts) lists; returns the trial."""
    corner_value, header = corner
    timing = search_deck.stimulus(found, corner_value, header, point, SLEW, SLEW)
    values = search_deck._common(found, [], corner_value, point, SLEW, SLEW, LOAD, timing)
    folder = tmp_path / "templates"
    folder.mkdir(exist_ok=True)
    shutil.copyfile(CASES / "judge_probe.sp", folder / "judge_probe.sp")
    shutil.copyfile(deck.TEMPLATES / "constraint_judge.sp", folder / "constraint_judge.sp")
    data = data or [(0, 0), (timing.clock, 0)]
    text = deck.render("judge_probe.sp", folder=folder, **{**values, "node": "x1.stored"}, node_name="stored",
                       node_pwl=pwl(node), output_pwl=pwl(output), data_pwl=pwl(data), reference=f"{REFERENCE:.6g}")
    figures = runner.run(text, tmp_path / f"run{len(list(tmp_path.iterdir()))}")["figures"]
    return search.trial_log(figures, point.judge)[0]


def times_of(found, corner, point):
    corner_value, header = corner
    timing = search_deck.stimulus(found, corner_value, header, point, SLEW, SLEW)
    return timing.clock, timing.end, timing.clock - timing.ramp / 2


# the clock gate storing 0: GCLK over the whole CLK-high phase, pushout on the stored enable node

def test_a_clock_gate_storing_zero_with_a_flat_gclk_and_node_passes_both(tmp_path, corner, gate):
    found, points = gate
    point = pick(points, "GATE", "setup", "fall")
    assert (point.judge, point.node) == ("gate-zero", "int_GATE")
    clock, end, _ = times_of(found, corner, point)
    level = point.node_level * 1.2
    trial = probe(tmp_path, corner, found, point, [(0, 0), (end + 1e-9, 0)], [(0, level), (end + 1e-9, level)])
    assert (trial["passfail"], trial["pushout"]) == (1.0, 1.0)


def test_a_runt_gclk_pulse_while_storing_zero_fails_both(tmp_path, corner, gate):
    found, points = gate
    point = pick(points, "GATE", "setup", "fall")
    clock, end, _ = times_of(found, corner, point)
    level = point.node_level * 1.2
    runt = [(0, 0), (clock + 50e-12, 0), (clock + 100e-12, 0.4), (clock + 150e-12, 0), (end + 1e-9, 0)]
    trial = probe(tmp_path, corner, found, point, runt, [(0, level), (end + 1e-9, level)])
    assert (trial["passfail"], trial["pushout"]) == (0.0, 0.0)


def test_a_gclk_pulse_late_in_the_high_phase_while_storing_zero_fails(tmp_path, corner, gate):
    found, points = gate
    point = pick(points, "GATE", "setup", "fall")
    clock, end, _ = times_of(found, corner, point)
    level = point.node_level * 1.2
    late = [(0, 0), (end - 300e-12, 0), (end - 250e-12, 1.2), (end - 200e-12, 0), (end + 1e-9, 0)]
    trial = probe(tmp_path, corner, found, point, late, [(0, level), (end + 1e-9, level)])
    assert trial["passfail"] == 0.0


def test_gclk_at_8_percent_and_the_stored_node_at_30_percent_pass_pass_fail_and_fail_pushout(tmp_path, corner, gate):
    found, points = gate
    point = pick(points, "GATE", "setup", "fall")
    clock, end, _ = times_of(found, corner, point)
    level = point.node_level * 1.2
    away = level - 0.36 if point.node_level else level + 0.36
    gclk = [(0, 0), (clock + 50e-12, 0), (clock + 150e-12, 0.096), (clock + 250e-12, 0), (end + 1e-9, 0)]
    node = [(0, level), (clock + 50e-12, level), (clock + 150e-12, away), (clock + 250e-12, level), (end + 1e-9, level)]
    trial = probe(tmp_path, corner, found, point, gclk, node)
    assert (trial["passfail"], trial["pushout"]) == (1.0, 0.0)
    assert trial["delay"] == pytest.approx(0.36, abs=1e-3)


@pytest.mark.parametrize("excursion, passes", [(0.119, 1.0), (0.121, 0.0)])
def test_the_stored_node_just_inside_and_just_past_p(tmp_path, corner, gate, excursion, passes):
    found, points = gate
    point = pick(points, "GATE", "setup", "fall")
    clock, end, _ = times_of(found, corner, point)
    level = point.node_level * 1.2
    away = level - excursion if point.node_level else level + excursion
    node = [(0, level), (clock + 50e-12, level), (clock + 150e-12, away), (clock + 250e-12, level), (end + 1e-9, level)]
    trial = probe(tmp_path, corner, found, point, [(0, 0), (end + 1e-9, 0)], node)
    assert (trial["passfail"], trial["pushout"]) == (1.0, passes)


def test_a_node_excursion_before_the_clock_edge_is_not_judged(tmp_path, corner, gate):
    found, points = gate
    point = pick(points, "GATE", "setup", "fall")
    clock, end, _ = times_of(found, corner, point)
    level = point.node_level * 1.2
    away = level - 0.6 if point.node_level else level + 0.6
    node = [(0, level), (clock - 300e-12, level), (clock - 200e-12, away), (clock - 100e-12, level), (end + 1e-9, level)]
    trial = probe(tmp_path, corner, found, point, [(0, 0), (end + 1e-9, 0)], node)
    assert (trial["passfail"], trial["pushout"]) == (1.0, 1.0)


# the clock gate storing 1: GCLK rises once and stays high to the end of the CLK-high phase

def rise(clock, end, delay, top=1.2):
    return [(0, 0), (clock + delay - 20e-12, 0), (clock + delay + 20e-12, top), (end + 1e-9, top)]


def test_a_clock_gate_storing_one_with_a_clean_rise_passes_both(tmp_path, corner, gate):
    found, points = gate
    point = pick(points, "GATE", "setup", "rise")
    assert point.judge == "gate-one"
    clock, end, _ = times_of(found, corner, point)
    trial = probe(tmp_path, corner, found, point, rise(clock, end, REFERENCE))
    assert (trial["passfail"], trial["pushout"]) == (1.0, 1.0)
    assert trial["delay"] == pytest.approx(REFERENCE, abs=0.5e-12)


def test_a_gclk_pulse_that_falls_back_before_clk_falls_fails_both(tmp_path, corner, gate):
    found, points = gate
    point = pick(points, "GATE", "setup", "rise")
    clock, end, _ = times_of(found, corner, point)
    pulse = [(0, 0), (clock + 80e-12, 0), (clock + 120e-12, 1.2), (clock + 400e-12, 1.2), (clock + 440e-12, 0),
             (end + 1e-9, 0)]
    trial = probe(tmp_path, corner, found, point, pulse)
    assert (trial["passfail"], trial["pushout"]) == (0.0, 0.0)


def test_a_gclk_that_dips_and_rises_again_fails_both(tmp_path, corner, gate):
    found, points = gate
    point = pick(points, "GATE", "setup", "rise")
    clock, end, _ = times_of(found, corner, point)
    twice = [(0, 0), (clock + 80e-12, 0), (clock + 120e-12, 1.2), (clock + 300e-12, 1.2), (clock + 340e-12, 0.3),
             (clock + 380e-12, 1.2), (end + 1e-9, 1.2)]
    trial = probe(tmp_path, corner, found, point, twice)
    assert (trial["passfail"], trial["pushout"]) == (0.0, 0.0)


def test_a_runt_gclk_pulse_while_storing_one_fails_both(tmp_path, corner, gate):
    found, points = gate
    point = pick(points, "GATE", "setup", "rise")
    clock, end, _ = times_of(found, corner, point)
    runt = [(0, 0), (clock + 80e-12, 0), (clock + 150e-12, 0.9), (clock + 220e-12, 0), (end + 1e-9, 0)]
    trial = probe(tmp_path, corner, found, point, runt)
    assert (trial["passfail"], trial["pushout"]) == (0.0, 0.0)


@pytest.mark.parametrize("ratio, passes", [(1.09, 1.0), (1.11, 0.0)])
def test_the_clk_to_gclk_delay_just_inside_and_just_past_the_pushout(tmp_path, corner, gate, ratio, passes):
    found, points = gate
    point = pick(points, "GATE", "setup", "rise")
    clock, end, _ = times_of(found, corner, point)
    trial = probe(tmp_path, corner, found, point, rise(clock, end, ratio * REFERENCE))
    assert (trial["passfail"], trial["pushout"]) == (1.0, passes)


# the latch: the output settles at the stored value and holds it after the gate closes

def test_a_latch_output_that_settles_and_then_droops_after_the_gate_closes_fails(tmp_path, corner, latch):
    found, points = latch
    point = pick(points, "D", "hold", "rise")
    assert point.judge == "latch-hold"
    clock, end, _ = times_of(found, corner, point)
    rail = point.expected * 1.2
    droop = 1.2 - rail
    q = [(0, rail), (clock + 200e-12, rail), (clock + 600e-12, droop), (end + 1e-9, droop)]
    trial = probe(tmp_path, corner, found, point, q)
    assert (trial["passfail"], trial["pushout"]) == (0.0, 0.0)


@pytest.mark.parametrize("excursion, passes", [(0.119, 1.0), (0.121, 0.0)])
def test_a_latch_hold_excursion_just_inside_and_just_past_p(tmp_path, corner, latch, excursion, passes):
    found, points = latch
    point = pick(points, "D", "hold", "rise")
    clock, end, _ = times_of(found, corner, point)
    rail = point.expected * 1.2
    away = rail - excursion if point.expected else rail + excursion
    q = [(0, rail), (clock + 100e-12, rail), (clock + 150e-12, away), (clock + 200e-12, rail), (end + 1e-9, rail)]
    trial = probe(tmp_path, corner, found, point, q)
    assert (trial["passfail"], trial["pushout"]) == (1.0, passes)


def test_a_latch_hold_excursion_before_the_gate_closes_is_not_judged(tmp_path, corner, latch):
    found, points = latch
    point = pick(points, "D", "hold", "rise")
    clock, end, _ = times_of(found, corner, point)
    rail = point.expected * 1.2
    q = [(0, rail), (clock - 300e-12, rail), (clock - 200e-12, 0.6), (clock - 100e-12, rail), (end + 1e-9, rail)]
    trial = probe(tmp_path, corner, found, point, q)
    assert (trial["passfail"], trial["pushout"]) == (1.0, 1.0)


@pytest.mark.parametrize("ratio, passes", [(1.09, 1.0), (1.11, 0.0)])
def test_the_latch_setup_delay_from_the_data_edge_just_inside_and_just_past_the_pushout(tmp_path, corner, latch,
                                                                                       ratio, passes):
    found, points = latch
    point = pick(points, "D", "setup", "rise")
    assert point.judge == "latch-setup"
    clock, end, _ = times_of(found, corner, point)
    # the data edge crosses 50% at clock - 200 ps, and the output follows it by ratio times the reference
    data = [(0, 0), (clock - 210e-12, 0), (clock - 190e-12, 1.2), (end + 1e-9, 1.2)]
    crossing = clock - 200e-12 + ratio * REFERENCE
    q = [(0, 0), (crossing - 20e-12, 0), (crossing + 20e-12, 1.2), (end + 1e-9, 1.2)]
    trial = probe(tmp_path, corner, found, point, q, data=data)
    assert trial["delay"] == pytest.approx(ratio * REFERENCE, abs=0.5e-12)
    assert (trial["passfail"], trial["pushout"]) == (1.0, passes)


def test_a_latch_setup_whose_output_returns_to_the_old_value_fails_both(tmp_path, corner, latch):
    found, points = latch
    point = pick(points, "D", "setup", "rise")
    clock, end, _ = times_of(found, corner, point)
    data = [(0, 0), (clock - 30e-12, 0), (clock - 10e-12, 1.2), (end + 1e-9, 1.2)]
    q = [(0, 0), (clock + 50e-12, 0), (clock + 150e-12, 0.7), (clock + 300e-12, 0), (end + 1e-9, 0)]
    trial = probe(tmp_path, corner, found, point, q, data=data)
    assert (trial["passfail"], trial["pushout"]) == (0.0, 0.0)


# the plain-transient forms of the clock-gate criteria, which the second simulations use

def test_the_plain_transient_form_of_storing_one():
    times = [0, 1e-9, 1.04e-9, 3e-9]
    assert criteria.gate_stores_one(times, [0, 0, 1.2, 1.2], 1.2, 0.9e-9, 3e-9)
    assert not criteria.gate_stores_one(times, [0, 0, 1.2, 1.0], 1.2, 0.9e-9, 3e-9)
    assert not criteria.gate_stores_one(times, [0, 0, 0.5, 0], 1.2, 0.9e-9, 3e-9)
    assert criteria.gate_stores_one(times, [0, 0, 1.2, 1.081], 1.2, 0.9e-9, 3e-9)
    assert not criteria.gate_stores_one(times, [0, 0, 1.2, 1.079], 1.2, 0.9e-9, 3e-9)


def test_the_plain_transient_form_of_storing_zero():
    times = [0, 1e-9, 1.1e-9, 1.2e-9, 3e-9]
    assert criteria.gate_stores_zero(times, [0, 0, 0.119, 0, 0], 1.2, 0.9e-9, 3e-9)
    assert not criteria.gate_stores_zero(times, [0, 0, 0.121, 0, 0], 1.2, 0.9e-9, 3e-9)
    assert criteria.gate_stores_zero(times, [0, 0.6, 0, 0, 0], 1.2, 1.05e-9, 3e-9) is False
    assert criteria.gate_stores_zero(times, [0.6, 0, 0, 0, 0], 1.2, 0.95e-9, 3e-9)


def test_a_waveform_that_ends_before_the_high_phase_does_fails():
    with pytest.raises(ValueError, match="ends"):
        criteria.gate_stores_zero([0, 1e-9], [0, 0], 1.2, 0.5e-9, 2e-9)
    with pytest.raises(ValueError, match="ends"):
        criteria.gate_stores_one([0, 1e-9, 1.5e-9], [0, 1.2, 1.2], 1.2, 0.5e-9, 2e-9)


# cases of a second reading: a runt before a full rise, a crossing that ngspice would print rounded, a
# pulse at the start of the clock's rise, and the other branches of the excursions

def test_a_runt_gclk_pulse_before_a_full_rise_while_storing_one_fails_both(tmp_path, corner, gate):
    found, points = gate
    point = pick(points, "GATE", "setup", "rise")
    clock, end, _ = times_of(found, corner, point)
    runt_then_rise = [(0, 0), (clock + 20e-12, 0), (clock + 40e-12, 0.5), (clock + 60e-12, 0.05),
                      (clock + REFERENCE - 20e-12, 0.05), (clock + REFERENCE + 20e-12, 1.2), (end + 1e-9, 1.2)]
    trial = probe(tmp_path, corner, found, point, runt_then_rise)
    assert (trial["passfail"], trial["pushout"]) == (0.0, 0.0)
    times, values = zip(*runt_then_rise)
    assert not criteria.gate_stores_one(list(times), list(values), 1.2, clock, end)


def test_a_clean_rise_through_90_percent_at_a_time_of_many_digits_passes(tmp_path, corner, gate):
    found, points = gate
    point = pick(points, "GATE", "setup", "rise")
    clock, end, _ = times_of(found, corner, point)
    # ngspice prints a time to six digits, so a window that starts at the printed crossing would open
    # 4 fs early and take in the sample 2 fs before the crossing
    crossing = float(f"{clock + REFERENCE:.6g}") + 4e-15
    slope = 1.2 / 40e-12
    start = crossing - 1.08 / slope
    rise_at = [(0, 0), (start, 0), (crossing - 2e-15, 1.08 - 2e-15 * slope), (start + 40e-12, 1.2), (end + 1e-9, 1.2)]
    trial = probe(tmp_path, corner, found, point, rise_at)
    assert (trial["passfail"], trial["pushout"]) == (1.0, 1.0)


def test_a_gclk_pulse_while_the_clock_rises_and_storing_zero_fails(tmp_path, corner, gate):
    found, points = gate
    point = pick(points, "GATE", "setup", "fall")
    clock, end, rise_start = times_of(found, corner, point)
    assert clock - rise_start > 4e-12
    middle = (rise_start + clock) / 2
    early = [(0, 0), (middle - 1e-12, 0), (middle, 0.3), (middle + 1e-12, 0), (end + 1e-9, 0)]
    level = point.node_level * 1.2
    trial = probe(tmp_path, corner, found, point, early, [(0, level), (end + 1e-9, level)])
    assert (trial["passfail"], trial["pushout"]) == (0.0, 0.0)


@pytest.mark.parametrize("excursion, passes", [(0.119, 1.0), (0.121, 0.0)])
def test_a_latch_hold_of_one_just_inside_and_just_past_p(tmp_path, corner, latch, excursion, passes):
    found, points = latch
    point = pick(points, "D", "hold", "fall")
    assert point.expected == 1
    clock, end, _ = times_of(found, corner, point)
    q = [(0, 1.2), (clock + 100e-12, 1.2), (clock + 150e-12, 1.2 - excursion), (clock + 200e-12, 1.2),
         (end + 1e-9, 1.2)]
    trial = probe(tmp_path, corner, found, point, q)
    assert (trial["passfail"], trial["pushout"]) == (1.0, passes)


@pytest.mark.parametrize("excursion, passes", [(0.119, 1.0), (0.121, 0.0)])
def test_a_stored_node_that_holds_zero_at_the_high_rail_just_inside_and_just_past_p(tmp_path, corner, gate,
                                                                                  excursion, passes):
    found, points = gate
    point = dataclasses.replace(pick(points, "GATE", "setup", "fall"), node_level=1)
    clock, end, _ = times_of(found, corner, point)
    node = [(0, 1.2), (clock + 50e-12, 1.2), (clock + 150e-12, 1.2 - excursion), (clock + 250e-12, 1.2),
            (end + 1e-9, 1.2)]
    trial = probe(tmp_path, corner, found, point, [(0, 0), (end + 1e-9, 0)], node)
    assert (trial["passfail"], trial["pushout"]) == (1.0, passes)


def test_every_deck_kind_steps_at_most_5_ps(corner, latch, gate):
    assert search_deck.MAX_STEP == "5p"
    corner_value, header = corner
    for found, points in (latch, gate):
        for point in points:
            text, _ = search_deck.render(found, [], corner_value, header, point, SLEW, SLEW, LOAD)
            assert {line.split()[1] for line in text.splitlines() if line.startswith("tran ")} == {"5p"}