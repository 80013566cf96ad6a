# Piecewise model fit

from dataclasses import dataclass

import lmfit
import numpy as np

from ifsense.devices import model

# Start values and bounds are fixed, so a rerun gives the same parameters
WEAK_START = {"n": (1.5, 1.0, 4.0), "voff": (0.0, -0.3, 0.3)}
STRONG_START = {"alpha": (1.2, 0.5, 3.0), "ec": (5e6, 1e5, 1e8), "lam": (0.1, 0.0, 3.0)}

# Strong inversion is fitted where the current is ten times the current at Vth or more,
# because the piecewise model does not describe moderate inversion
STRONG_FACTOR = 10.0
MAX_EVALUATIONS = 2000


class FitError(Exception):
    pass


@dataclass
class Fit:
    params: model.Parameters
    n_whole: float
    voff_whole: float
    weak_points: int
    strong_points: int
    evaluations: int


def _parameters(starts):
    found = lmfit.Parameters()
    for name, (start, low, high) in starts.items():
        found.add(name, value=start, min=low, max=high)
    return found


def _minimize(residual, starts, what):
    result = lmfit.minimize(residual, _parameters(starts), method="least_squares", max_nfev=MAX_EVALUATIONS)
    if not result.success:
        raise FitError(f"{what} fit did not converge: {result.message}")
    values = {name: float(result.params[name].value) for name in starts}
    if not all(np.isfinite(list(values.values()))):
        raise FitError(f"{what} fit gave a parameter that is not finite: {values}")
    return values, result.nfev


def gain(sweeps):
    """Greatest slope of the 50 mV sweep."""
    return float(np.max(np.gradient(sweeps.lin_ids, sweeps.lin_vgs)))


def fit_device(sweeps, figures, vdd, temp, length):
    """Fit n and Voff below threshold, then alpha, Ec and lambda above it."""
    base = {
        "vth": figures["vth"], "dibl": figures["dibl_mv_per_v"] / 1e3, "gain": gain(sweeps),
        "ith": figures["ith"], "length": length, "temp": temp,
    }
    strong_start = {name: start for name, (start, _, _) in STRONG_START.items()}

    def weak_residual(params, vgs, ids):
        trial = model.Parameters(**base, **strong_start, n=params["n"].value, voff=params["voff"].value)
        return np.log10(model.current(trial, vgs, model.VDS_LOW)) - np.log10(ids)

    # fit the two decades below the current at Vth, where S is defined
    vgs, ids = sweeps.lin_vgs, sweeps.lin_ids
    below = (vgs < base["vth"]) & (ids > 0)
    window = below & (ids <= base["ith"]) & (ids >= base["ith"] / 100)
    if window.sum() < 5:
        raise FitError(f"only {window.sum()} points lie in the two decades below the current at Vth")
    weak, evaluations = _minimize(lambda p: weak_residual(p, vgs[window], ids[window]), WEAK_START, "sub-threshold")

    # fit the whole sub-threshold range for comparison
    whole, count = _minimize(lambda p: weak_residual(p, vgs[below], ids[below]), WEAK_START, "whole sub-threshold")
    evaluations += count

    # fit strong inversion on every sweep
    point_vgs, point_vds, point_ids = sweeps.points(vdd, model.VDS_LOW)
    start = model.Parameters(**base, **strong_start, **weak)
    strong = (point_vgs > model.threshold_at(start, point_vds)) & (point_ids >= STRONG_FACTOR * base["ith"])
    if strong.sum() < 10:
        raise FitError(f"only {strong.sum()} points lie in strong inversion")

    def strong_residual(params):
        trial = model.Parameters(**base, **weak, **{name: params[name].value for name in STRONG_START})
        found = model.current(trial, point_vgs[strong], point_vds[strong])
        return (found - point_ids[strong]) / point_ids[strong]

    values, count = _minimize(strong_residual, STRONG_START, "strong-inversion")
    return Fit(
        params=model.Parameters(**base, **weak, **values),
        n_whole=whole["n"], voff_whole=whole["voff"],
        weak_points=int(window.sum()), strong_points=int(strong.sum()), evaluations=evaluations + count,
    )
