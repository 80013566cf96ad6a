# Fit stage tests

import dataclasses
import json
import math
import re
import shutil

import numpy as np
import pytest

from ifsense import kit
from ifsense.devices import errors, fitting, model, playback, sizes, stage, sweeps


def test_failed_fit_must_be_listed():
    failed = {"p_w420_l130_ng1": "did not converge", "n_w420_l130_ng1": "did not converge"}
    listed = {"miss:fit:n_w420_l130_ng1/tt"}
    assert fitting.unlisted(failed, "tt", listed) == ["miss:fit:p_w420_l130_ng1/tt"]
    assert fitting.unlisted(failed, "ss", listed) == ["miss:fit:n_w420_l130_ng1/ss", "miss:fit:p_w420_l130_ng1/ss"]


def test_listed_failures_pass():
    failed = {"n_w420_l130_ng1": "did not converge"}
    assert fitting.unlisted(failed, "tt", {"miss:fit:n_w420_l130_ng1/tt"}) == []
    assert fitting.unlisted({}, "tt", set()) == []


def test_listed_misses_read_from_the_pending_list(tmp_path):
    path = tmp_path / "pending"
    path.write_text("miss:fit:n_w420_l130_ng1/tt  the strong-inversion fit did not converge\n"
                    "unbuilt:4:drift  drift sensitivity is not built yet\n")
    assert fitting.listed_misses(path) == {"miss:fit:n_w420_l130_ng1/tt"}


def test_playback_figures_must_agree():
    python = {"linear": {"median": 2.0, "worst": -10.0}}
    assert fitting._agrees(python, {"linear": {"median": 2.0019, "worst": -10.009}}, "linear") == []
    assert len(fitting._agrees(python, {"linear": {"median": 2.0021, "worst": -10.011}}, "linear")) == 2
    assert len(fitting._agrees(python, {"linear": {"median": None, "worst": None}}, "linear")) == 2


# the stage on one size at tt, its sweeps and playback in ngspice

DEVICE = "n_w420_l130_ng1"
DEVICE_CELL = "sg13g2_dfrbpq_1"
BOLTZMANN = 1.380649e-23
ELEMENTARY_CHARGE = 1.602176634e-19
HAND_SHARE = 1e-6


@pytest.fixture(scope="module")
def stage_build(tmp_path_factory):
    """The extraction and the fit of one size at tt, as ifsense devices writes them."""
    corner = kit.corner("tt")
    found = {size: count for size, count in sizes.read_sizes([DEVICE_CELL]).items() if size.key == DEVICE}
    assert len(found) == 1, f"{DEVICE_CELL} has no device {DEVICE}"
    build = tmp_path_factory.mktemp("devices")
    print(f"sweeping and fitting {DEVICE} at tt in {build}")
    stage.run_corner(corner, found, 1, build, "tests/test_fitting.py", [])
    result = fitting.run_corner(corner, found, 1, build=build)
    return corner, found, build, result["devices"][DEVICE]


@pytest.fixture
def build(stage_build, tmp_path):
    """A copy of the stage's build folder, with its deck cache, for a test to change."""
    corner, found, source, entry = stage_build
    shutil.copytree(source, tmp_path / "build")
    return corner, found, tmp_path / "build", entry


def extraction(build_folder):
    return json.loads((build_folder / "devices" / "tt.json").read_text())


def rewrite_slope(build_folder, slope):
    data = extraction(build_folder)
    data["devices"][DEVICE]["s_mv_per_decade"] = slope
    (build_folder / "devices" / "tt.json").write_text(json.dumps(data))


def test_s_proof_matches_ln10_n_kt_over_q_by_hand(stage_build):
    corner, _, build_folder, entry = stage_build
    written = json.loads((build_folder / "devices" / "tt.fit.json").read_text())["devices"][DEVICE]
    s_extracted = extraction(build_folder)["devices"][DEVICE]["s_mv_per_decade"]

    # compute S from the fitted n at 25 C with the SI constants
    thermal = BOLTZMANN * (corner.temp + 273.15) / ELEMENTARY_CHARGE
    slope = math.log(10) * written["n"] * thermal * 1e3
    proof = abs(slope - s_extracted) / s_extracted * 100
    print(f"{DEVICE}: n {written['n']:.6f}, kT/q {thermal * 1e3:.6f} mV, ln(10) n kT/q {slope:.4f} mV/dec, "
          f"extracted S {s_extracted:.4f} mV/dec, proof {proof:.4f}% (stage {written['s_proof_err_pct']:.4f}%)")
    assert written == entry
    assert written["s_extracted"] == s_extracted
    assert written["s_fit"] == pytest.approx(slope, rel=HAND_SHARE, abs=0)
    assert written["s_proof_err_pct"] == pytest.approx(proof, rel=HAND_SHARE, abs=0)
    assert 0 < written["s_proof_err_pct"] < fitting.S_PROOF_BOUND_PCT


def test_playback_deviation_matches_the_played_sweeps(build, monkeypatch):
    corner, found, build_folder, _ = build
    played = {}
    real = playback.run

    def keep(*args):
        played.update(real(*args))
        return played

    monkeypatch.setattr(playback, "run", keep)
    entry = fitting.run_corner(corner, found, 1, build=build_folder)["devices"][DEVICE]

    # the worst relative gap of the played currents from the Python model over every point
    params = model.Parameters(**{field.name: entry[field.name] for field in dataclasses.fields(model.Parameters)})
    vgs, vds, ids = played[DEVICE].points(corner.vdd, model.VDS_LOW)
    expected = model.current(params, vgs, vds)
    worst = float(np.max(np.abs(ids - expected) / np.abs(expected)) * 100)
    print(f"{DEVICE}: {len(ids)} played points, worst gap {worst:.4g}%, stage {entry['playback_deviation_pct']:.4g}%")
    assert entry["playback_deviation_pct"] == pytest.approx(worst, rel=HAND_SHARE, abs=0)


def scaled(sweeps, index, factor):
    """Sweeps with the current of one point, counted as Sweeps.points counts them, scaled by a factor."""
    flat = np.concatenate([sweeps.lin_ids, sweeps.sat_ids, sweeps.family_ids.ravel()])
    flat[index] *= factor
    lin, sat, family = np.split(flat, np.cumsum([len(sweeps.lin_ids), len(sweeps.sat_ids)]))
    return dataclasses.replace(sweeps, lin_ids=lin, sat_ids=sat, family_ids=family.reshape(sweeps.family_ids.shape))


def planting(share):
    """A stand-in for playback.run that moves one saturated point of the playback by `share`. The point
    is the tenth of its region by the size of its fit error, so that no median or worst error moves."""
    real = playback.run

    def run(fitted, corner, fits, stored, jobs, build_folder):
        played = real(fitted, corner, fits, stored, jobs, build_folder)
        params = fits[DEVICE].params
        vgs, vds, measured = stored[DEVICE].points(corner.vdd, model.VDS_LOW)
        region = model.regions(params, vgs, vds)
        error = np.abs(errors.point_errors(region, model.current(params, vgs, vds), measured))
        saturated = np.flatnonzero(region == 2)
        index = int(saturated[np.argsort(error[saturated])[len(saturated) // 10]])
        print(f"planting {share * 100:g}% at Vgs {vgs[index]:.3f} V, Vds {vds[index]:.3f} V")
        return {**played, DEVICE: scaled(played[DEVICE], index, 1 + share)}

    return run


@pytest.mark.parametrize("share, passes", [(0.00095, True), (0.00105, False)])
def test_planted_playback_deviation_is_reported_and_bounded(build, monkeypatch, share, passes):
    corner, found, build_folder, _ = build
    monkeypatch.setattr(playback, "run", planting(share))
    if not passes:
        with pytest.raises(fitting.FitStageError, match=rf"{DEVICE}: playback deviates 0\.105% ") as error:
            fitting.run_corner(corner, found, 1, build=build_folder)
        print(error.value)
        return
    entry = fitting.run_corner(corner, found, 1, build=build_folder)["devices"][DEVICE]
    print(f"planted {share * 100:g}%, stage {entry['playback_deviation_pct']:.6g}%")
    assert entry["playback_deviation_pct"] == pytest.approx(share * 100, rel=1e-4, abs=0)


@pytest.mark.parametrize("side", ["S above", "S below"])
@pytest.mark.parametrize("share, passes", [(0.0495, True), (0.0505, False)])
def test_s_proof_just_past_its_bound_fails(build, side, share, passes):
    corner, found, build_folder, entry = build
    slope = entry["s_fit"] / (1 - share) if side == "S above" else entry["s_fit"] / (1 + share)
    rewrite_slope(build_folder, slope)
    print(f"{side}: extracted S {slope:.4f} mV/dec against ln(10) n kT/q {entry['s_fit']:.4f} mV/dec")
    if not passes:
        with pytest.raises(fitting.FitStageError, match=rf"{DEVICE}: ln\(10\) n kT/q .* 5\.05% apart") as error:
            fitting.run_corner(corner, found, 1, build=build_folder)
        print(error.value)
        return
    written = fitting.run_corner(corner, found, 1, build=build_folder)["devices"][DEVICE]
    assert written["s_proof_err_pct"] == pytest.approx(share * 100, rel=1e-9, abs=0)


def spoil_missing(folder):
    (folder / "devices" / "tt.json").unlink()


def spoil_garbled(folder):
    (folder / "devices" / "tt.json").write_text('{"corner": "tt", "devices": {')


def spoil_device(folder):
    data = extraction(folder)
    del data["devices"][DEVICE]
    (folder / "devices" / "tt.json").write_text(json.dumps(data))


def spoil_slope_text(folder):
    rewrite_slope(folder, "110.2")


def spoil_slope_zero(folder):
    rewrite_slope(folder, 0.0)


def spoil_sweep(folder):
    (folder / "devices" / "sweeps" / "tt" / f"{DEVICE}.npz").unlink()


@pytest.mark.parametrize("spoil, message", [
    (spoil_missing, "tt.json: the extraction is missing"),
    (spoil_garbled, "tt.json: not an extraction"),
    (spoil_device, f"tt.json: no figures of {DEVICE}"),
    (spoil_slope_text, f"tt.json: {DEVICE} s_mv_per_decade is missing or not a finite number"),
    (spoil_slope_zero, f"tt.json: {DEVICE} has an S of 0.0 mV/dec"),
    (spoil_sweep, f"{DEVICE}.npz: the sweep file is missing"),
], ids=["missing", "garbled", "no-device", "slope-text", "slope-zero", "no-sweep"])
def test_missing_or_garbled_inputs_fail(build, spoil, message):
    corner, found, build_folder, _ = build
    spoil(build_folder)
    with pytest.raises((fitting.FitStageError, sweeps.SweepError), match=re.escape(message)) as error:
        fitting.run_corner(corner, found, 1, build=build_folder)
    print(error.value)
    assert "\n" not in str(error.value)
