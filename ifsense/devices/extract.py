# Threshold, DIBL, slope and current figures

import numpy as np

VDS_LOW = 0.05


class ExtractionError(Exception):
    pass


def _check(vgs, ids, name):
    vgs, ids = np.asarray(vgs, float), np.asarray(ids, float)
    if vgs.ndim != 1 or vgs.shape != ids.shape or len(vgs) < 5:
        raise ExtractionError(f"{name}: the sweep needs matching columns of five points or more")
    if not (np.all(np.isfinite(vgs)) and np.all(np.isfinite(ids))):
        raise ExtractionError(f"{name}: the sweep holds a value that is not finite")
    if np.any(np.diff(vgs) <= 0):
        raise ExtractionError(f"{name}: the gate voltage does not rise steadily")
    return vgs, ids


def max_slope(vgs, ids):
    """Return the index of the greatest slope dIds/dVgs (the first, where two are equal)."""
    vgs, ids = _check(vgs, ids, "linear sweep")
    slope = np.gradient(ids, vgs)
    return int(np.argmax(slope)), slope


def threshold(vgs, ids, vds=VDS_LOW):
    """Extrapolate the tangent at maximum slope to Ids = 0 and take Vds/2 off."""
    index, slope = max_slope(vgs, ids)
    if slope[index] <= 0:
        raise ExtractionError("linear sweep: the current never rises with the gate voltage")
    return float(vgs[index] - ids[index] / slope[index] - vds / 2)


def current_at(vgs, ids, voltage):
    """Interpolate the current at a gate voltage inside the sweep."""
    vgs, ids = _check(vgs, ids, "sweep")
    if not vgs[0] <= voltage <= vgs[-1]:
        raise ExtractionError(f"gate voltage {voltage:.4f} V lies outside the sweep")
    return float(np.interp(voltage, vgs, ids))


def voltage_at(vgs, ids, current):
    """Interpolate in log10(Ids) the gate voltage at which the current first reaches a value."""
    vgs, ids = _check(vgs, ids, "sweep")
    if current <= 0:
        raise ExtractionError(f"target current {current:g} A is not positive")
    above = np.nonzero(ids >= current)[0]
    if len(above) == 0 or above[0] == 0:
        raise ExtractionError(f"current {current:g} A is not crossed inside the sweep")
    upper = above[0]
    lower = upper - 1
    if ids[lower] <= 0:
        raise ExtractionError(f"current {current:g} A is crossed from a non-positive current")
    low, high = np.log10(ids[lower]), np.log10(ids[upper])
    share = (np.log10(current) - low) / (high - low)
    return float(vgs[lower] + share * (vgs[upper] - vgs[lower]))


def figures(lin, sat, vdd, vds=VDS_LOW):
    """Compute the step 1 figures from the 50 mV and VDD sweeps, each (vgs, ids) in magnitudes."""
    vth = threshold(*lin, vds=vds)
    ith = current_at(*lin, vth)
    vth_vdd = voltage_at(*sat, ith)
    low = voltage_at(*lin, ith / 100)
    dibl = vth - vth_vdd
    sat_vgs, sat_ids = _check(*sat, "saturated sweep")
    if abs(sat_vgs[0]) > 1e-9 or abs(sat_vgs[-1] - vdd) > 1e-6:
        raise ExtractionError(f"saturated sweep runs from {sat_vgs[0]:g} to {sat_vgs[-1]:g} V, not 0 to {vdd:g} V")
    return {
        "vth": vth,
        "ith": ith,
        "vth_vdd": vth_vdd,
        "dibl_mv": dibl * 1e3,
        "dibl_mv_per_v": dibl * 1e3 / (vdd - vds),
        "s_mv_per_decade": (vth - low) * 1e3 / 2,
        "ion": float(sat_ids[-1]),
        "ioff": float(sat_ids[0]),
    }
