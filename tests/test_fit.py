# Piecewise model fit tests

import dataclasses

import numpy as np
import pytest

from ifsense.devices import fit, model
from ifsense.devices.sweeps import Sweeps

# Sweeps hold magnitudes, so a pMOS is fitted exactly like an nMOS. The second set stands for
# the pMOS sizes at the ss corner (1.08 V, 125 C) with its own alpha, Ec, lambda, n and Voff.
NMOS = model.Parameters(
    vth=0.56, dibl=0.08, gain=4.5e-5, ith=1.7e-6, alpha=1.3, ec=6e6, lam=0.3, n=1.6, voff=0.05,
    length=130e-9, temp=25.0,
)
PMOS = model.Parameters(
    vth=0.47, dibl=0.063, gain=1.8e-5, ith=5e-7, alpha=1.1, ec=1.5e7, lam=0.5, n=1.45, voff=0.02,
    length=130e-9, temp=125.0,
)
STRONG = ("alpha", "ec", "lam")

# The nMOS set's 50 mV sweep has its greatest slope 69 mV above Vth, just inside saturation, where the
# notes' model has a kink in dIds/dVgs (see the model tests). There fit.gain() reads 0.948% more than the
# gain that made the data, and no gain can be consistent because the whole strong-inversion current
# scales with it. The fit then carries that excess into alpha, Ec and lambda, which come back 1.29%,
# 1.18% and 0.91% off, so the bound is 2%. Given the exact gain, the same fit recovers them to 1e-14.
# The pMOS set's greatest slope lies in the linear region, so its gain is consistent and the bound is
# 1e-9. The current jump at Vth plays no part, because the sub-threshold window lies below Vth and
# strong inversion starts at ten times the current at Vth.
CASES = [
    pytest.param(NMOS, 1.2, 0.00948, 0.02, id="nmos"),
    pytest.param(PMOS, 1.08, 0.0, 1e-9, id="pmos"),
]


def make_sweeps(params, vdd):
    """Sweep the model on the grids of the device stage."""
    vgs = np.round(np.arange(0.0, vdd + 5e-7, 0.001), 6)
    vds = np.round(np.arange(0.002, vdd + 5e-7, 0.002), 6)
    levels = np.array([round(float(level), 6) for level in np.linspace(params.vth, vdd, 6)])
    return Sweeps(
        lin_vgs=vgs, lin_ids=model.current(params, vgs, model.VDS_LOW),
        sat_vgs=vgs.copy(), sat_ids=model.current(params, vgs, vdd),
        family_vgs=levels, family_vds=vds, family_ids=np.array([model.current(params, level, vds) for level in levels]),
    )


def figures(params):
    return {"vth": params.vth, "dibl_mv_per_v": params.dibl * 1e3, "ith": params.ith}


def run_fit(params, vdd, sweeps=None):
    sweeps = make_sweeps(params, vdd) if sweeps is None else sweeps
    return fit.fit_device(sweeps, figures(params), vdd, params.temp, params.length)


@pytest.mark.parametrize("params, vdd, excess, bound", CASES)
def test_fit_recovers_known_parameters(params, vdd, excess, bound):
    sweeps = make_sweeps(params, vdd)
    read_gain = fit.gain(sweeps)
    print(f"greatest slope of the 50 mV sweep {read_gain / params.gain - 1:.3e} above gain")
    assert read_gain / params.gain - 1 == pytest.approx(excess, abs=1e-5)

    found = run_fit(params, vdd, sweeps)
    assert found.params.gain == read_gain
    for name in ("vth", "dibl", "ith", "length", "temp"):
        assert getattr(found.params, name) == pytest.approx(getattr(params, name), rel=1e-12, abs=0)

    for name in STRONG:
        error = getattr(found.params, name) / getattr(params, name) - 1
        print(f"{name}: {getattr(found.params, name):.6g}, chosen {getattr(params, name):.6g}, error {error:.2e}")
        assert abs(error) < bound

    print(f"n {found.params.n:.9f}, Voff {found.params.voff:.9f} V over {found.weak_points} points; "
          f"whole range n {found.n_whole:.9f}, Voff {found.voff_whole:.9f} V")
    assert found.params.n == pytest.approx(params.n, rel=1e-6)
    assert found.params.voff == pytest.approx(params.voff, abs=1e-6)
    assert found.n_whole == pytest.approx(params.n, rel=1e-6)
    assert found.voff_whole == pytest.approx(params.voff, abs=1e-6)


def test_fit_catches_a_doubled_or_negated_parameter():
    # Fit data whose parameters differ from the nMOS set by a factor of 2 or a sign, and check
    # that the nMOS bounds above tell each apart from the nMOS values.
    changes = {"alpha": 2.0 * NMOS.alpha, "ec": 2.0 * NMOS.ec, "lam": 2.0 * NMOS.lam, "n": 2.0 * NMOS.n,
               "voff": -NMOS.voff}
    for name, value in changes.items():
        found = run_fit(dataclasses.replace(NMOS, **{name: value}), 1.2)
        recovered = getattr(found.params, name)
        if name == "voff":
            assert recovered != pytest.approx(NMOS.voff, abs=1e-6)
        elif name == "n":
            assert recovered != pytest.approx(NMOS.n, rel=1e-6)
        else:
            assert abs(recovered / getattr(NMOS, name) - 1) > 0.02
        print(f"{name} changed to {value:.4g}: fit gives {recovered:.4g}")


@pytest.mark.parametrize("params, vdd", [(NMOS, 1.2), (PMOS, 1.08)], ids=["nmos", "pmos"])
def test_rerun_gives_identical_parameters(params, vdd):
    first = run_fit(params, vdd)
    second = run_fit(params, vdd)
    assert first.params.as_dict() == second.params.as_dict()
    assert (first.n_whole, first.voff_whole, first.evaluations) == (second.n_whole, second.voff_whole, second.evaluations)


def thin_window(params, vdd, keep):
    """Keep only the first few 50 mV points of the two decades below the current at Vth."""
    sweeps = make_sweeps(params, vdd)
    vgs, ids = sweeps.lin_vgs, sweeps.lin_ids
    window = (vgs < params.vth) & (ids > 0) & (ids <= params.ith) & (ids >= params.ith / 100)
    dropped = np.flatnonzero(window)[keep:]
    kept = np.setdiff1d(np.arange(len(vgs)), dropped)
    return dataclasses.replace(sweeps, lin_vgs=vgs[kept], lin_ids=ids[kept])


def test_four_points_in_the_window_raise():
    with pytest.raises(fit.FitError, match="only 4 points lie in the two decades below the current at Vth"):
        run_fit(NMOS, 1.2, thin_window(NMOS, 1.2, 4))


def test_five_points_in_the_window_fit():
    found = run_fit(NMOS, 1.2, thin_window(NMOS, 1.2, 5))
    print(f"five window points: n {found.params.n:.9f}, Voff {found.params.voff:.9f} V")
    assert found.weak_points == 5
    assert found.params.n == pytest.approx(NMOS.n, rel=1e-6)


def few_strong_points(params, vdd, count):
    """Keep every point below ten times the current at Vth, and count strong points on one drain sweep."""
    sweeps = make_sweeps(params, vdd)
    lin = sweeps.lin_ids < fit.STRONG_FACTOR * params.ith
    sat = sweeps.sat_ids < fit.STRONG_FACTOR * params.ith
    vds = np.linspace(0.1, vdd, count)
    return dataclasses.replace(
        sweeps, lin_vgs=sweeps.lin_vgs[lin], lin_ids=sweeps.lin_ids[lin],
        sat_vgs=sweeps.sat_vgs[sat], sat_ids=sweeps.sat_ids[sat],
        family_vgs=np.array([vdd]), family_vds=vds, family_ids=model.current(params, vdd, vds)[np.newaxis, :],
    )


def test_nine_strong_points_raise():
    with pytest.raises(fit.FitError, match="only 9 points lie in strong inversion"):
        run_fit(NMOS, 1.2, few_strong_points(NMOS, 1.2, 9))


def test_ten_strong_points_fit():
    found = run_fit(NMOS, 1.2, few_strong_points(NMOS, 1.2, 10))
    assert found.strong_points == 10


@pytest.mark.parametrize("steep_first", [True, False])
def test_gain_is_the_greatest_slope_in_either_order(steep_first):
    # Slopes of 3e-5 and 1e-5 A/V meet at 0.6 V; the greater one is the gain whichever comes first
    vgs = np.round(np.arange(0.0, 1.2 + 5e-7, 0.001), 6)
    low, high = (3e-5, 1e-5) if steep_first else (1e-5, 3e-5)
    ids = np.where(vgs < 0.3, 0.0, np.where(vgs < 0.6, low * (vgs - 0.3), low * 0.3 + high * (vgs - 0.6)))
    sweeps = Sweeps(vgs, ids, vgs, ids, np.array([1.2]), np.array([0.1]), np.array([[1e-6]]))
    assert fit.gain(sweeps) == pytest.approx(3e-5, rel=1e-9)
