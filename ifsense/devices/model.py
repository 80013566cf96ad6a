# Piecewise drain-current model

from dataclasses import asdict, dataclass

import numpy as np

BOLTZMANN_OVER_Q = 8.617333262e-5
VDS_LOW = 0.05


@dataclass(frozen=True)
class Parameters:
    vth: float
    dibl: float
    gain: float
    ith: float
    alpha: float
    ec: float
    lam: float
    n: float
    voff: float
    length: float
    temp: float

    def as_dict(self):
        return asdict(self)


def thermal_voltage(temp):
    return BOLTZMANN_OVER_Q * (temp + 273.15)


def slope_mv_per_decade(n, temp):
    """Sub-threshold slope ln(10) n kT/q in mV per decade."""
    return np.log(10) * n * thermal_voltage(temp) * 1e3


def threshold_at(p, vds):
    """Lower the threshold linearly with Vds by the extracted DIBL."""
    return p.vth - p.dibl * (np.asarray(vds, float) - VDS_LOW)


def beta(p):
    """Gain factor mu_eff Cox W/L from the greatest slope of the 50 mV sweep."""
    return p.gain / VDS_LOW * (1 + VDS_LOW / (p.ec * p.length))


def saturation_voltage(p, vgt):
    ecl = p.ec * p.length
    return ecl * vgt / (p.alpha * ecl + vgt)


def regions(p, vgs, vds):
    """Name the region of each point: 0 sub-threshold, 1 linear, 2 saturation."""
    vgs, vds = np.broadcast_arrays(np.asarray(vgs, float), np.asarray(vds, float))
    vgt = vgs - threshold_at(p, vds)
    above = vgt > 0
    vdsat = np.where(above, saturation_voltage(p, np.where(above, vgt, 1.0)), 0.0)
    return np.where(~above, 0, np.where(vds < vdsat, 1, 2))


def current(p, vgs, vds):
    """Drain current magnitude in the three regions of the MOS DC notes."""
    vgs, vds = np.broadcast_arrays(np.asarray(vgs, float), np.asarray(vds, float))
    vt = thermal_voltage(p.temp)
    ecl = p.ec * p.length
    vgt = vgs - threshold_at(p, vds)
    region = regions(p, vgs, vds)

    # sub-threshold, normalised to carry ith at Vth + Voff and 50 mV
    vgt_off = np.where(region == 0, vgt, 0.0)
    weak = p.ith * np.exp((vgt_off - p.voff) / (p.n * vt))
    weak = weak * (1 - np.exp(-vds / vt)) / (1 - np.exp(-VDS_LOW / vt))

    # linear with velocity saturation and bulk charge
    vgt_on = np.where(region > 0, vgt, 1.0)
    linear = beta(p) * (vgt_on - p.alpha / 2 * vds) * vds / (1 + vds / ecl)

    # saturation with channel-length modulation, W Cox vsat = beta L Ec / 2
    vdsat = saturation_voltage(p, vgt_on)
    saturated = beta(p) * ecl / 2 * (vgt_on - p.alpha * vdsat) * (1 + p.lam * (vds - vdsat))

    return np.where(region == 0, weak, np.where(region == 1, linear, saturated))
