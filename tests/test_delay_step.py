# The largest transient step of the delay decks, and a light-load slew against a second simulation

import pytest

from ifsense import kit
from ifsense.arcs import discover
from ifsense.liberty import header as liberty_header
from ifsense.netlist import spice
from ifsense.spice import runner
from ifsense.timing import delay, stimulus

CELL = "sg13g2_sdfbbp_1"
CORNER = "ss"
SLEW = 1.263e-9
LOADS = [1e-15, 23.4e-15]
FINE_STEP = "1p"
AGREE_SHARE = 0.01


@pytest.mark.parametrize("load, step", [
    (1e-15, "5p"), (10e-15, "5p"), (10.001e-15, "50p"), (300e-15, "50p"),
])
def test_the_step_of_each_load(load, step):
    assert delay.max_step(load) == step


def test_each_load_of_a_deck_runs_at_its_own_step_and_ends_once_its_output_settles(scan_edge):
    corner = kit.corner(CORNER)
    header = liberty_header.read(kit.shipped_liberty(corner))
    found, edge = scan_edge
    text = delay.render(CELL, found.circuit, spice.subckt_text(kit.cell_netlist(), CELL), corner, header, edge, SLEW,
                        [300e-15, 1e-15])
    trans = [line.split()[1:] for line in text.splitlines() if line.startswith("tran ")]
    ends = [float(line.split("at=")[1]) for line in text.splitlines() if line.startswith("meas tran end_level_")]
    assert [step for step, _ in trans] == ["50p", "5p"]
    stops = [float(stop) for _, stop in trans]
    assert stops[0] - stops[1] == pytest.approx(delay.settle(300e-15) - delay.settle(1e-15), rel=1e-6, abs=0)
    assert ends == pytest.approx([stop - delay.END_MARGIN for stop in stops], rel=1e-9)


@pytest.fixture(scope="module")
def scan_edge():
    """The edge of Q_N from the rising CLK, storing 0 through SCD with SCE high, as discovery gives it."""
    netlist = kit.cell_netlist()
    found, _, facts = discover.analyse(spice.read(netlist)[CELL], netlist)
    description, arcs, _ = discover.timing(found, facts)
    arc = next(arc for arc in arcs if arc["pin"] == "Q_N" and arc["related_pin"] == "CLK" and arc["when"] == "SCE")
    levels = next(state["levels"] for state in arc["side_states"] if state["levels"]["SCD"] == 0)
    vectors = stimulus.sequence(found, facts, description, arc, levels, ["rise", "rise"])
    text = "&".join(f"{pin}={level}" for pin, level in sorted(levels.items()))
    return found, delay.Edge("CLK", "Q_N", "rise", "rise", tuple(vectors), text)


@pytest.fixture(scope="module")
def slews(tmp_path_factory, monkeypatch_module, scan_edge):
    corner = kit.corner(CORNER)
    header = liberty_header.read(kit.shipped_liberty(corner))
    found, edge = scan_edge
    netlist = spice.subckt_text(kit.cell_netlist(), CELL)
    out = {}
    for name in ("rule", "fine"):
        if name == "fine":
            monkeypatch_module.setattr(delay, "LOAD_STEPS", ())
            monkeypatch_module.setattr(delay, "MAX_STEP", FINE_STEP)
        text = delay.render(CELL, found.circuit, netlist, corner, header, edge, SLEW, LOADS)
        figures = runner.run(text, tmp_path_factory.mktemp(name))["figures"]
        out[name] = [delay.result(figures, number, edge, corner, header, name) for number in range(len(LOADS))]
        print(name, [(f"{value[0] * 1e12:.2f} ps", f"{value[1] * 1e12:.2f} ps") for value in out[name]])
    return out


@pytest.fixture(scope="module")
def monkeypatch_module():
    with pytest.MonkeyPatch.context() as patch:
        yield patch


def test_the_light_load_slew_agrees_with_a_fine_step(slews):
    for (delay_rule, slew_rule), (delay_fine, slew_fine) in zip(slews["rule"], slews["fine"]):
        assert abs(slew_rule - slew_fine) <= AGREE_SHARE * slew_fine
        assert abs(delay_rule - delay_fine) <= AGREE_SHARE * delay_fine
