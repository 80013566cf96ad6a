# A searched setup against plain transients of the kit's flip-flop

import json

import pytest

from ifsense import kit
from ifsense.arcs import discover
from ifsense.liberty import header as headers
from ifsense.netlist import spice
from ifsense.spice import runner
from ifsense.timing import criteria, search, search_deck

CELL = "sg13g2_dfrbpq_1"
SLEW = 0.0186e-9
LOAD = 1e-15


@pytest.fixture(scope="module")
def setting():
    corner = kit.corner("tt")
    header = headers.read(kit.shipped_liberty(corner))
    path = kit.cell_netlist()
    found, _, facts = discover.analyse(spice.read(path)[CELL], path)
    description, arcs, _ = discover.timing(found, facts)
    setup = next(arc for arc in arcs if arc["timing_type"] == "setup_rising")
    return corner, header, found, spice.subckt_text(path, CELL), search_deck.searches(found, facts, description, setup, "Q")


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_a_plain_transient_passes_at_the_written_setup_and_fails_two_brackets_short(setting, tmp_path, edge):
    corner, header, found, netlist, points = setting
    point = next(item for item in points if item.edge == edge)
    text, _ = search_deck.render(found, netlist, corner, header, point, SLEW, SLEW, LOAD)
    figures = runner.run(text, tmp_path / "search")["figures"]
    trials = search.trial_log(figures, f"{CELL} setup {edge}")
    written = search.pick(trials, "passfail", f"{CELL} setup {edge}")
    greatest, least = search.boundary(trials, "passfail", f"{CELL} setup {edge}")
    print(f"{edge}: setup {written * 1e12:.2f} ps, bracket {(least - greatest) * 1e12:.3f} ps")

    outcomes = []
    for offset in (written, written - 2 * (least - greatest)):
        text, timing = search_deck.render_trial(found, netlist, corner, header, point, SLEW, SLEW, LOAD, offset)
        table = runner.run(text, tmp_path / f"trial{len(outcomes)}")["tables"]["trial.txt"]
        times, values = table["time"], table[f"v({point.output})"]
        outcomes.append(criteria.pass_fail(times, values, point.expected, corner.vdd, timing.end))
    assert outcomes == [True, False]
