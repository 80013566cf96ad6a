# Input capacitance against hand charges and a deck of its own

from pathlib import Path
from types import SimpleNamespace

import pytest

from ifsense import kit
from ifsense.arcs import discover
from ifsense.liberty import header as headers
from ifsense.netlist import circuit as circuits
from ifsense.netlist import spice
from ifsense.spice import pool, runner
from ifsense.timing import capacitance

CASES = Path(__file__).resolve().parent / "cases"
NETWORK = CASES / "capacitance_network.spice"
NETWORK_CELL = "capacitance_network"

# the elements of tests/cases/capacitance_network.spice: each pin's capacitor to ground and its
# resistors, by the node at their other end
CAPACITORS = {"A": 2e-15, "B": 1e-15}
RESISTORS = {"A": {"VSS": 1e6, "B": 3e6}, "B": {"A": 3e6, "VDD": 2e6}}

# The deck integrates each edge's current over 1.5 ns from the start of its ramp. On its 50 ps step the
# trapezoidal current of a driven capacitor rings, which puts the network's charges up to 0.7% from the
# hand values, against 0.01% on a 1 ps step
WINDOW = 1.5e-9
HAND_SHARE = 0.01

CELL = "sg13g2_dfrbpq_1"
PIN = "D"
LEVELS = {"CLK": 0, "D": 0, "RESET_B": 1}
OWN_STEP = "5p"
# The project's deck takes the 50 ps step of the delay decks, which puts D of sg13g2_dfrbpq_1 0.2% low
# on the rise and 0.5% high on the fall against a 5 ps step, so the bound leaves room for that
OWN_SHARE = 0.02


def tt_header():
    corner = kit.corner("tt")
    return corner, headers.read(kit.shipped_liberty(corner))


def first_slew(header):
    return header.template(headers.DELAY_TEMPLATE)["index_1"][0] * header.scale("time")


def straight_ramp(header, slew, edge):
    lower = header.fraction(f"slew_lower_threshold_pct_{edge}")
    upper = header.fraction(f"slew_upper_threshold_pct_{edge}")
    return slew * header.slew_derate / (upper - lower)


@pytest.fixture
def network_netlist(monkeypatch):
    monkeypatch.setattr(kit, "cell_netlist", lambda: NETWORK)


def network():
    circuit = circuits.Circuit(name=NETWORK_CELL, ports=("A", "B", "VDD", "VSS"), transistors=[], power="VDD",
                               ground="VSS", inputs=("A", "B"))
    return {NETWORK_CELL: (SimpleNamespace(circuit=circuit), [])}


def hand_capacitance(pin, levels, vdd, ramps):
    """Rise and fall capacitance of a network pin by hand: C V on its capacitor, and on each resistor
    the integral of (v - level) / R over the window, in which the straight ramp counts half."""
    fixed = {"VSS": 0.0, "VDD": vdd, **{name: level * vdd for name, level in levels.items()}}
    rise = CAPACITORS[pin] * vdd + sum((vdd * (WINDOW - ramps["rise"] / 2) - fixed[node] * WINDOW) / resistance
                                       for node, resistance in RESISTORS[pin].items())
    fall = -CAPACITORS[pin] * vdd + sum((vdd * ramps["fall"] / 2 - fixed[node] * WINDOW) / resistance
                                        for node, resistance in RESISTORS[pin].items())
    return {"rise": rise / vdd, "fall": -fall / vdd}


# the project's deck on a network of known elements

def test_known_network_gives_the_hand_capacitance_and_the_largest_state(network_netlist, tmp_path):
    corner, header = tt_header()
    slew = first_slew(header)
    ramps = {edge: straight_ramp(header, slew, edge) for edge in ("rise", "fall")}
    pins = capacitance.run(network(), corner, header, 1, tmp_path)[NETWORK_CELL]

    for pin, other in (("A", "B"), ("B", "A")):
        hand = {level: hand_capacitance(pin, {other: level}, corner.vdd, ramps) for level in (0, 1)}
        for edge in ("rise", "fall"):
            values = {level: hand[level][edge] for level in hand}
            largest = max(values, key=values.get)
            print(f"{pin} {edge}: measured {pins[pin][edge] * 1e15:.4f} fF at {pins[pin][f'{edge}_state']}, by hand "
                  + ", ".join(f"{values[level] * 1e15:.4f} fF at {other}={level}" for level in values))

            # check that the states lie far enough apart for the test to tell them
            assert abs(values[0] - values[1]) > 10 * HAND_SHARE * values[largest]
            assert pins[pin][edge] == pytest.approx(values[largest], rel=HAND_SHARE, abs=0)
            assert pins[pin][f"{edge}_state"] == {other: largest}
        assert pins[pin]["states"] == 2
        assert abs(pins[pin]["rise"] - pins[pin]["fall"]) > 10 * HAND_SHARE * pins[pin]["rise"]


# one kit pin against a charge integral of a deck of its own

def own_deck(slew, header, corner):
    """Two pulses on D with CLK low and RESET_B high, each edge integrated for 1.6 ns on a 5 ps step."""
    vdd = corner.vdd
    ramp = straight_ramp(header, slew, "rise")
    edges = [(1e-9, 0.0, vdd), (3e-9, vdd, 0.0), (5e-9, 0.0, vdd), (7e-9, vdd, 0.0)]
    pwl = "0 0 " + " ".join(f"{time:.9g} {before:g} {time + ramp:.9g} {after:g}" for time, before, after in edges)
    lines = [
        f"* charge of {CELL} {PIN} at {LEVELS}, slew {slew:.6g} s",
        "*@ figures: own_rise own_fall",
        f".lib {kit.corner_lib()} {corner.section}",
        f".include {kit.cell_netlist()}",
        f".temp {corner.temp:g}",
        f"vsupply vdd 0 {vdd:g}",
        f"vclk CLK 0 {LEVELS['CLK'] * vdd:g}",
        f"vreset RESET_B 0 {LEVELS['RESET_B'] * vdd:g}",
        f"vd D 0 pwl({pwl})",
        f"x1 Q CLK D RESET_B vdd 0 {CELL}",
        ".control",
        f"tran {OWN_STEP} 8.6n",
        "meas tran own_rise integ i(vd) from=5n to=6.6n",
        "meas tran own_fall integ i(vd) from=7n to=8.6n",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def test_kit_pin_matches_a_charge_integral_of_its_own(monkeypatch, tmp_path):
    corner, header = tt_header()
    slew = first_slew(header)
    path = kit.cell_netlist()
    found, _, _ = discover.analyse(spice.read(path)[CELL], path)
    assert set(found.circuit.inputs) == set(LEVELS)

    # run one side state of each pin, the state of LEVELS
    monkeypatch.setattr(capacitance, "assignments", lambda names: [{name: LEVELS[name] for name in names}])
    print(f"running the capacitance decks of {CELL} at {LEVELS} in {tmp_path}")
    measured = capacitance.run({CELL: (found, [])}, corner, header, 1, tmp_path / "build")[CELL][PIN]

    print(f"running the own deck of {CELL} {PIN}")
    figures = runner.run(own_deck(slew, header, corner), tmp_path / "own")["figures"]
    assert figures["own_rise"] < 0 < figures["own_fall"]
    own = {"rise": -figures["own_rise"] / corner.vdd, "fall": figures["own_fall"] / corner.vdd}
    for edge in ("rise", "fall"):
        print(f"{PIN} {edge}: capacitance deck {measured[edge] * 1e15:.4f} fF, own deck {own[edge] * 1e15:.4f} fF")
        assert measured[edge] == pytest.approx(own[edge], rel=OWN_SHARE, abs=0)
        assert measured[f"{edge}_state"] == {name: level for name, level in LEVELS.items() if name != PIN}


# the pick over side states without ngspice

def faked(charges):
    """A stand-in for pool.run_decks that answers each deck's label with the charges given for it."""
    def run_decks(decks, **options):
        return {label: {"figures": charges[label], "cpu": 0.0} for label, _ in decks}
    return run_decks


@pytest.mark.parametrize("order", ["largest first", "largest last"])
def test_the_largest_of_unequal_states_is_kept_in_either_order(monkeypatch, network_netlist, order):
    corner, header = tt_header()
    vdd = corner.vdd
    small, large = 1.0e-15 * vdd, 3.0e-15 * vdd
    first, second = (large, small) if order == "largest first" else (small, large)

    # the rise is largest in one state and the fall in the other
    charges = {
        f"{NETWORK_CELL} A B=0": {"charge_rise": -first, "charge_fall": second},
        f"{NETWORK_CELL} A B=1": {"charge_rise": -second, "charge_fall": first},
        f"{NETWORK_CELL} B A=0": {"charge_rise": -2e-15, "charge_fall": 2e-15},
        f"{NETWORK_CELL} B A=1": {"charge_rise": -2e-15, "charge_fall": 2e-15},
    }
    monkeypatch.setattr(pool, "run_decks", faked(charges))
    pins = capacitance.run(network(), corner, header, 1, None)[NETWORK_CELL]
    print(f"{order}: {pins['A']}")
    rise_state, fall_state = ({"B": 0}, {"B": 1}) if order == "largest first" else ({"B": 1}, {"B": 0})
    assert pins["A"]["rise"] == pytest.approx(3e-15, rel=1e-9, abs=0) and pins["A"]["rise_state"] == rise_state
    assert pins["A"]["fall"] == pytest.approx(3e-15, rel=1e-9, abs=0) and pins["A"]["fall_state"] == fall_state
    assert pins["B"]["rise"] == pytest.approx(2e-15 / vdd, rel=1e-9, abs=0) and pins["B"]["states"] == 2


@pytest.mark.parametrize("edge, charge", [
    ("rise", 1e-21),
    ("rise", 0.0),
    ("fall", -1e-21),
    ("fall", 0.0),
])
def test_a_charge_of_the_other_edge_fails(monkeypatch, network_netlist, edge, charge):
    corner, header = tt_header()
    charges = {label: {"charge_rise": -2e-15, "charge_fall": 2e-15}
               for label in (f"{NETWORK_CELL} A B=0", f"{NETWORK_CELL} A B=1", f"{NETWORK_CELL} B A=0",
                             f"{NETWORK_CELL} B A=1")}
    charges[f"{NETWORK_CELL} B A=1"][f"charge_{edge}"] = charge
    monkeypatch.setattr(pool, "run_decks", faked(charges))
    with pytest.raises(capacitance.CapacitanceError, match=rf"{NETWORK_CELL} B A=1: charge_{edge} is ") as error:
        capacitance.run(network(), corner, header, 1, None)
    print(error.value)


def test_a_failed_deck_fails(monkeypatch, network_netlist):
    corner, header = tt_header()

    def failing(decks, **options):
        raise pool.DecksFailed([(decks[0][0], "deck.sp: ngspice exited with 1: Error: no simulations run!")])

    monkeypatch.setattr(pool, "run_decks", failing)
    with pytest.raises(pool.DecksFailed, match=f"{NETWORK_CELL} A B=0"):
        capacitance.run(network(), corner, header, 1, None)
