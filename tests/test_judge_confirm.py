# A searched latch setup and clock-gate setup against plain transients of the kit's cells

import pytest

from ifsense import kit
from ifsense.arcs import discover
from ifsense.liberty import header as headers
from ifsense.netlist import spice
from ifsense.spice import runner
from ifsense.timing import criteria, search, search_deck

SLEW = 0.0186e-9
LOAD = 1e-15


def searched(cell, port, pin, timing_type, edge, node=None):
    corner = kit.corner("tt")
    header = headers.read(kit.shipped_liberty(corner))
    path = kit.cell_netlist()
    found, _, facts = discover.analyse(spice.read(path)[cell], path)
    description, arcs, _ = discover.timing(found, facts)
    arc = next(arc for arc in arcs if arc["timing_type"] == timing_type and arc["pin"] == pin)
    point = next(item for item in search_deck.searches(found, facts, description, arc, port, node) if item.edge == edge)
    return corner, header, found, spice.subckt_text(path, cell), point


def written_and_short(tmp_path, corner, header, found, netlist, point):
    """The written pass-fail setup and the same less twice its bracket width, from a search of the point."""
    text, _ = search_deck.render(found, netlist, corner, header, point, SLEW, SLEW, LOAD)
    trials = search.trial_log(runner.run(text, tmp_path / "search")["figures"], point.judge)
    written = search.pick(trials, "passfail", point.judge)
    greatest, least = search.boundary(trials, "passfail", point.judge)
    print(f"{point.cell} {point.pin} {point.kind} {point.edge}: {written * 1e12:.2f} ps, bracket "
          f"{(least - greatest) * 1e12:.3f} ps")
    return written, written - 2 * (least - greatest)


def waveforms(tmp_path, corner, header, found, netlist, point, offsets):
    for number, offset in enumerate(offsets):
        text, timing = search_deck.render_trial(found, netlist, corner, header, point, SLEW, SLEW, LOAD, offset)
        table = runner.run(text, tmp_path / f"trial{number}")["tables"]["trial.txt"]
        yield table["time"], table[f"v({point.output})"], timing


def test_a_plain_transient_passes_at_the_written_latch_setup_and_fails_two_brackets_short(tmp_path):
    corner, header, found, netlist, point = searched("sg13g2_dlhrq_1", "Q", "D", "setup_falling", "rise")
    assert point.judge == "latch-setup"
    offsets = written_and_short(tmp_path, corner, header, found, netlist, point)
    outcomes = [criteria.pass_fail(times, values, point.expected, corner.vdd, timing.end)
                for times, values, timing in waveforms(tmp_path, corner, header, found, netlist, point, offsets)]
    assert outcomes == [True, False]


@pytest.mark.parametrize("edge, judge", [("rise", "gate-one"), ("fall", "gate-zero")])
def test_a_plain_transient_passes_at_the_written_clock_gate_setup_and_fails_two_brackets_short(tmp_path, edge, judge):
    corner, header, found, netlist, point = searched("sg13g2_slgcp_1", "GCLK", "GATE", "setup_rising", edge, "int_GATE")
    assert point.judge == judge
    offsets = written_and_short(tmp_path, corner, header, found, netlist, point)
    outcomes = []
    for times, values, timing in waveforms(tmp_path, corner, header, found, netlist, point, offsets):
        if judge == "gate-one":
            outcomes.append(criteria.gate_stores_one(times, values, corner.vdd, timing.clock, timing.end))
        else:
            outcomes.append(criteria.gate_stores_zero(times, values, corner.vdd, timing.clock - timing.ramp / 2,
                                                      timing.end))
    assert outcomes == [True, False]
