# Playback of the piecewise model in ngspice

import re
from collections import Counter
from dataclasses import replace

import numpy as np
import pytest

from ifsense import kit
from ifsense.devices import fit, model, playback, sizes, stage
from ifsense.devices import sweeps as sweep_files
from ifsense.spice import runner

# Thresholds lie off the 1 mV gate grid, as extracted ones do. The model jumps at Vgt = 0 and
# ngspice sweeps Vgs by adding steps, so a grid point at exactly Vth would fall on either side.
PARAMS = {
    "nmos": model.Parameters(vth=0.5604, dibl=0.078, gain=7.7e-4, ith=1.7e-6, alpha=0.96, ec=8.2e6,
                             lam=0.046, n=1.84, voff=-0.0155, length=130e-9, temp=25.0),
    "pmos": model.Parameters(vth=0.4906, dibl=0.063, gain=4.5e-4, ith=5.1e-7, alpha=0.93, ec=1.35e7,
                             lam=0.05, n=1.77, voff=-0.0106, length=130e-9, temp=25.0),
}
SIZES = {"nmos": sizes.Size("nmos", 740, 130, 1), "pmos": sizes.Size("pmos", 1120, 130, 1)}
LEVELS = [0.45, 0.5, 0.6, 0.8, 1.0, 1.2]

# A threshold of sixteen digits 1 nV below the gate level 0.5604 V, where the current goes as
# the square of the overdrive and a threshold cut to eleven digits would be 0.46% off
EDGE = replace(PARAMS["nmos"], vth=0.5603999989876543)
EDGE_SIZE = sizes.Size("nmos", 420, 130, 1)
EDGE_LEVELS = [0.5604, 0.6, 0.8, 1.0, 1.1, 1.2]


def grid_sweeps(vdd, model_params=None, levels=LEVELS):
    """Sweeps on the deck grid, holding zero currents or the model's own currents."""
    gate = np.round(np.arange(round(vdd / stage.STEP) + 1) * stage.STEP, 9)
    drain = np.round(np.arange(1, round(vdd / stage.FAMILY_STEP) + 1) * stage.FAMILY_STEP, 9)
    levels = np.array(levels)
    if model_params is None:
        lin, sat, family = np.zeros_like(gate), np.zeros_like(gate), np.zeros((len(levels), len(drain)))
    else:
        lin = model.current(model_params, gate, model.VDS_LOW)
        sat = model.current(model_params, gate, vdd)
        family = np.array([model.current(model_params, level, drain) for level in levels])
    return sweep_files.Sweeps(lin_vgs=gate, lin_ids=lin, sat_vgs=gate, sat_ids=sat,
                              family_vgs=levels, family_vds=drain, family_ids=family)


def fit_of(params):
    return fit.Fit(params, n_whole=params.n, voff_whole=params.voff, weak_points=0, strong_points=0, evaluations=0)


def fits_of(polarities):
    return {SIZES[name].key: fit_of(PARAMS[name]) for name in polarities}


@pytest.fixture(scope="module")
def corner():
    return kit.corner("tt")


@pytest.fixture(scope="module")
def playback_run(tmp_path_factory, corner):
    build = tmp_path_factory.mktemp("playback")
    found = {SIZES[name]: Counter() for name in SIZES}
    stored = {SIZES[name].key: grid_sweeps(corner.vdd) for name in SIZES}
    played = playback.run(found, corner, fits_of(SIZES), stored, jobs=2, build=build)
    edge = playback.run({EDGE_SIZE: Counter()}, corner, {EDGE_SIZE.key: fit_of(EDGE)},
                        {EDGE_SIZE.key: grid_sweeps(corner.vdd, levels=EDGE_LEVELS)}, jobs=1, build=build)
    return {"build": build, "found": found, "stored": stored, "played": {**played, **edge}}


# subcircuit text

def test_subckt_orients_each_polarity():
    nmos = "\n".join(playback.subckt_lines("play_n", PARAMS["nmos"], "nmos"))
    pmos = "\n".join(playback.subckt_lines("play_p", PARAMS["pmos"], "pmos"))
    assert nmos.startswith(".subckt play_n d g s b") and nmos.endswith(".ends play_n")
    assert "\nb1 d s I = " in nmos and "V(g,s)" in nmos and "V(d,s)" in nmos
    assert "\nb1 s d I = " in pmos and "V(s,g)" in pmos and "V(s,d)" in pmos
    assert "V(g,s)" not in pmos and "V(d,s)" not in pmos


def test_subckt_prints_every_digit():
    params = replace(PARAMS["nmos"], vth=0.7 * 0.8, lam=1 / 30)
    text = "\n".join(playback.subckt_lines("play_n", params, "nmos"))
    assert "* vth = 0.5599999999999999" in text and "* lam = 0.03333333333333333" in text
    assert playback.literal(params.vth) in text and playback.literal(params.lam) in text
    assert playback.literal(model.thermal_voltage(params.temp)) in text


@pytest.mark.parametrize("value", [0.5604, 0.7 * 0.8, 1 / 30, -0.0155, 8.2e6, 1.3e-7, 1.7e-6, 0.0])
def test_literal_sums_to_the_double(value):
    text = playback.literal(value)
    parts = re.findall(r"[+-]?\d\.\d+e[+-]\d+", text)
    assert sum(float(part) for part in parts) == value
    assert all(len(part.lstrip("+-").split("e")[0].replace(".", "")) == playback.LITERAL_DIGITS for part in parts)


def test_ngspice_reads_the_literal_whole(tmp_path):
    value = 0.5000000000046
    deck = "\n".join([
        "* literal precision",
        "*@ figures: kept cut",
        "vk k 0 0",
        "vm m 0 0",
        f"bk k 0 I = ({playback.literal(value)}-0.5)*1e12",
        f"bm m 0 I = ({value!r}-0.5)*1e12",
        ".control",
        "op",
        "let kept = -i(vk)",
        "let cut = -i(vm)",
        "print kept cut",
        ".endc",
        ".end",
    ]) + "\n"
    figures = runner.run(deck, tmp_path / "run")["figures"]
    print(f"ngspice reads {value!r} as 0.5 + {abs(figures['cut']):.3g}e-12 "
          f"and the split as 0.5 + {figures['kept']:.6g}e-12")
    assert figures["kept"] == pytest.approx(4.6, rel=1e-4)
    assert abs(figures["cut"]) < 1e-3


@pytest.mark.parametrize("polarity", ["nmos", "pmos"])
def test_subckt_conducts_nothing_at_zero_and_reverse_drain_bias(tmp_path, polarity):
    sign = 1 if polarity == "nmos" else -1
    biases = {"on": (1.2, 0.0), "off": (0.0, 0.0), "reverse": (1.2, -0.1)}
    lines = ["* playback at zero drain bias", f"*@ figures: {' '.join(biases)}",
             *playback.subckt_lines("play", PARAMS[polarity], polarity),
             "vd d 0 0", "vg g 0 0", "x1 d g 0 0 play", ".control"]
    for name, (vgs, vds) in biases.items():
        lines += [f"alter vg dc = {sign * vgs}", f"alter vd dc = {sign * vds}", "op",
                  f"let {name} = i(vd)", f"print {name}"]
    lines += [".endc", ".end"]
    figures = runner.run("\n".join(lines) + "\n", tmp_path / "run")["figures"]
    print(f"{polarity} at zero and reverse drain bias: {figures}")
    assert figures == {name: 0.0 for name in biases}


@pytest.mark.parametrize("field, value", [
    ("vth", float("nan")), ("gain", float("inf")), ("n", float("-inf")), ("voff", "-0.0155"),
    ("ec", None), ("alpha", True), ("ith", 0.0), ("length", -130e-9), ("temp", -300.0),
])
def test_garbled_parameter_refuses_to_render(field, value):
    params = replace(PARAMS["nmos"], **{field: value})
    with pytest.raises(playback.PlaybackError, match=field if field != "temp" else "temperature"):
        playback.subckt_lines("play_n", params, "nmos")


@pytest.mark.parametrize("name, polarity", [("play n", "nmos"), ("1play", "nmos"), ("play_n", "nokit")])
def test_garbled_name_or_polarity_refuses_to_render(name, polarity):
    with pytest.raises(playback.PlaybackError):
        playback.subckt_lines(name, PARAMS["nmos"], polarity)


# ngspice playback against the model

@pytest.mark.parametrize("polarity", ["nmos", "pmos"])
def test_playback_matches_model_in_every_region(playback_run, corner, polarity):
    params = PARAMS[polarity]
    played = playback_run["played"][SIZES[polarity].key]
    found = playback.deviations(params, played, corner.vdd)
    for region, deviation in found.items():
        print(f"{polarity} {playback.REGION_NAMES[region]}: worst {deviation.percent:.3g}% at "
              f"Vgs {deviation.vgs:g} V, Vds {deviation.vds:g} V ({deviation.sweep})")
    assert sorted(found) == [0, 1, 2]
    assert all(playback.within(deviation.percent) for deviation in found.values())
    worst, where = playback.compare(params, played)
    assert worst == max(deviation.percent for deviation in found.values()) and playback.within(worst)
    print(f"{polarity} worst: {worst:.3g}% at {where}")


@pytest.mark.parametrize("polarity", ["nmos", "pmos"])
def test_each_arm_at_one_point(playback_run, polarity):
    params = PARAMS[polarity]
    played = playback_run["played"][SIZES[polarity].key]
    top = LEVELS.index(1.2)
    points = [
        (0, played.lin_vgs, played.lin_ids, 0.3, model.VDS_LOW),
        (1, played.family_vds, played.family_ids[top], 0.01, None),
        (2, played.family_vds, played.family_ids[top], 1.2, None),
    ]
    for region, scale, currents, at, vds in points:
        index = int(np.argmin(np.abs(scale - at)))
        vgs, vds = (scale[index], vds) if vds is not None else (1.2, scale[index])
        assert int(model.regions(params, vgs, vds)) == region
        expected = float(model.current(params, vgs, vds))
        assert abs(currents[index] - expected) / expected * 100 <= playback.BOUND_PCT


def test_playback_holds_a_threshold_of_sixteen_digits(playback_run, corner):
    played = playback_run["played"][EDGE_SIZE.key]
    index = int(np.argmin(np.abs(played.family_vds - model.VDS_LOW)))
    vds = played.family_vds[index]
    overdrive = float(EDGE_LEVELS[0] - model.threshold_at(EDGE, vds))
    assert 0 < overdrive < 2e-9 and int(model.regions(EDGE, EDGE_LEVELS[0], vds)) == 2

    expected = float(model.current(EDGE, EDGE_LEVELS[0], vds))
    cut = float(model.current(replace(EDGE, vth=float(f"{EDGE.vth:.10e}")), EDGE_LEVELS[0], vds))
    error = abs(played.family_ids[0, index] - expected) / expected * 100
    cut_error = abs(cut / expected - 1) * 100
    print(f"1 nV overdrive: playback off by {error:.3g}%, an eleven-digit threshold by {cut_error:.3g}%")
    assert not playback.within(cut_error)
    assert playback.within(error)
    assert playback.within(playback.compare(EDGE, played)[0])


def test_shifted_points_raise(playback_run, corner):
    stored = dict(playback_run["stored"])
    key = SIZES["pmos"].key
    shifted = grid_sweeps(corner.vdd)
    shifted.lin_vgs = shifted.lin_vgs + 2e-9
    stored[key] = shifted
    with pytest.raises(playback.PlaybackError, match="differ from PSP"):
        playback.run(playback_run["found"], corner, fits_of(SIZES), stored, jobs=2, build=playback_run["build"])


@pytest.mark.parametrize("shift, fails", [(0.9e-9, False), (1.1e-9, True)])
def test_point_shift_limit(playback_run, corner, shift, fails):
    played = playback_run["played"][SIZES["nmos"].key]
    stored = grid_sweeps(corner.vdd)
    stored.family_vds = stored.family_vds - shift
    if fails:
        with pytest.raises(playback.PlaybackError):
            playback.check_points("n", played, stored)
    else:
        playback.check_points("n", played, stored)


def test_missing_point_raises(playback_run, corner):
    played = playback_run["played"][SIZES["nmos"].key]
    stored = grid_sweeps(corner.vdd)
    stored.sat_vgs = stored.sat_vgs[:-1]
    with pytest.raises(playback.PlaybackError, match="points"):
        playback.check_points("n", played, stored)


def test_missing_fit_raises(tmp_path, corner):
    found = {SIZES[name]: Counter() for name in SIZES}
    stored = {SIZES[name].key: grid_sweeps(corner.vdd) for name in SIZES}
    with pytest.raises(playback.PlaybackError, match="no fit"):
        playback.run(found, corner, fits_of(["nmos"]), stored, jobs=1, build=tmp_path)


# worst deviation and bound

@pytest.mark.parametrize("first, second", [(0.05, 0.08), (0.08, 0.05)])
@pytest.mark.parametrize("other", [150, 500])
def test_compare_picks_the_worst_in_both_orders(corner, first, second, other):
    params = PARAMS["nmos"]
    played = grid_sweeps(corner.vdd, params)
    played.family_ids[-1, 100] *= 1 + first / 100
    played.family_ids[-1, other] *= 1 + second / 100
    worst, where = playback.compare(params, played)
    assert worst == pytest.approx(max(first, second), rel=1e-9)
    assert where.vds == pytest.approx(played.family_vds[100 if first > second else other])


def test_nonfinite_playback_raises(corner):
    played = grid_sweeps(corner.vdd, PARAMS["nmos"])
    played.sat_ids[10] = np.nan
    with pytest.raises(playback.PlaybackError, match="not finite"):
        playback.compare(PARAMS["nmos"], played)


@pytest.mark.parametrize("sweep", ["sat_vgs", "family_vds"])
def test_sweeps_ending_apart_raise(corner, sweep):
    played = grid_sweeps(corner.vdd, PARAMS["nmos"])
    setattr(played, sweep, getattr(played, sweep)[:-1])
    with pytest.raises(playback.PlaybackError, match="VDD is unknown"):
        playback.compare(PARAMS["nmos"], played)


@pytest.mark.parametrize("percent, inside", [(0.0999, True), (0.1, True), (0.1001, False)])
def test_within_bound(percent, inside):
    assert playback.within(percent) is inside
