# Device figure extraction tests

import numpy as np
import pytest

from ifsense.devices.extract import ExtractionError, current_at, figures, max_slope, threshold, voltage_at

VDD = 1.2
VGS = np.linspace(0.0, VDD, 1201)

# Build a curve that is exponential up to 0.45 V (I0 = 1 pA, S = 80 mV per decade) and
# a straight line above it that reaches zero at 0.425 V and meets the exponential at 0.45 V.
# The line is steeper (1/0.025 = 40 per volt of the current at 0.45 V) than the exponential
# (ln 10 / 0.08 = 28.8 per volt), so the greatest slope lies on the line.
I0 = 1e-12
S = 0.08
JOIN = 0.45
ZERO = 0.425
GAIN = I0 * 10 ** (JOIN / S) / (JOIN - ZERO)
SHIFT = 0.06


def device(vgs):
    vgs = np.asarray(vgs, float)
    return np.where(vgs <= JOIN, I0 * 10 ** (np.minimum(vgs, JOIN) / S), GAIN * (vgs - ZERO))


def device_figures():
    lin = (VGS, device(VGS))
    sat = (VGS, device(VGS + SHIFT))
    return figures(lin, sat, VDD)


def test_threshold_of_piecewise_linear_curve():
    # Slope 1e-4 A/V from 0.4 V, then 5e-5 A/V above 0.8 V; the tangent meets zero at 0.4 V, so Vth = 0.4 - 0.025 = 0.375 V
    ids = np.where(VGS < 0.4, 0.0, np.where(VGS < 0.8, 1e-4 * (VGS - 0.4), 4e-5 + 5e-5 * (VGS - 0.8)))
    assert threshold(VGS, ids) == pytest.approx(0.375, abs=1e-12)


@pytest.mark.parametrize("steep_first, vth", [(True, 0.275), (False, 0.475)])
def test_greatest_slope_wins_in_either_order(steep_first, vth):
    # Steep first: 3e-5 A/V from 0.3 V meets zero at 0.3 V, Vth = 0.275 V.
    # Steep last: 1e-5 A/V from 0.3 V gives 3e-6 A at 0.6 V, then 3e-5 A/V meets zero at 0.5 V, Vth = 0.475 V.
    low, high = (3e-5, 1e-5) if steep_first else (1e-5, 3e-5)
    ids = np.where(VGS < 0.3, 0.0, np.where(VGS < 0.6, low * (VGS - 0.3), low * 0.3 + high * (VGS - 0.6)))
    index, slope = max_slope(VGS, ids)
    assert slope[index] == pytest.approx(3e-5, rel=1e-9)
    assert (VGS[index] < 0.6) == steep_first
    assert threshold(VGS, ids) == pytest.approx(vth, abs=1e-12)


def test_slope_of_exponential_curve():
    # The line meets zero at 0.425 V, so Vth = 0.4 V and Ith = 1 pA * 10^(0.4/0.08) = 1e-7 A.
    # Ith/100 = 1e-9 A flows at 0.08 * log10(1e-9/1e-12) = 0.24 V, so S = (0.4 - 0.24) / 2 = 80 mV per decade.
    found = device_figures()
    assert found["vth"] == pytest.approx(0.4, rel=1e-9)
    assert found["ith"] == pytest.approx(1e-7, rel=1e-9)
    assert found["s_mv_per_decade"] == pytest.approx(80.0, rel=1e-9)

    # read S from a pure exponential
    ids = I0 * 10 ** (VGS / S)
    decade = voltage_at(VGS, ids, 1e-6) - voltage_at(VGS, ids, 1e-7)
    assert decade == pytest.approx(S, rel=1e-9)


def test_dibl_of_shifted_curves():
    # The VDD curve is the 50 mV curve moved 60 mV lower, so it carries 1e-7 A at 0.34 V.
    # DIBL = 0.4 - 0.34 = 60 mV, and 60 / (1.2 - 0.05) = 52.1739 mV per volt.
    found = device_figures()
    assert found["vth_vdd"] == pytest.approx(0.34, rel=1e-9)
    assert found["dibl_mv"] == pytest.approx(60.0, rel=1e-9)
    assert found["dibl_mv_per_v"] == pytest.approx(60.0 / 1.15, rel=1e-9)


def test_ion_and_ioff_are_end_points_of_vdd_sweep():
    # Ion = GAIN * (1.2 + 0.06 - 0.425); Ioff = 1 pA * 10^(0.06/0.08)
    found = device_figures()
    assert found["ion"] == pytest.approx(GAIN * 0.835, rel=1e-9)
    assert found["ioff"] == pytest.approx(I0 * 10 ** 0.75, rel=1e-9)


def test_nan_in_sweep_raises():
    ids = device(VGS)
    ids[600] = np.nan
    with pytest.raises(ExtractionError, match="not finite"):
        threshold(VGS, ids)


def test_garbled_sweep_raises():
    with pytest.raises(ExtractionError, match="matching columns"):
        threshold(VGS, device(VGS)[:-1])
    with pytest.raises(ExtractionError, match="matching columns"):
        current_at(VGS[1:], device(VGS), 0.5)


def test_current_never_crossed_raises():
    ids = device(VGS)
    assert voltage_at(VGS, ids, ids[-1]) == pytest.approx(VDD)
    with pytest.raises(ExtractionError, match="not crossed"):
        voltage_at(VGS, ids, ids[-1] * 1.001)
    assert 0 < voltage_at(VGS, ids, ids[0] * 1.001) < VGS[1]
    with pytest.raises(ExtractionError, match="not crossed"):
        voltage_at(VGS, ids, ids[0] * 0.999)
    with pytest.raises(ExtractionError, match="not crossed"):
        figures((VGS, ids), (VGS, ids * 1e-6), VDD)


def test_sweep_short_of_vdd_raises():
    lin, sat = (VGS, device(VGS)), (VGS, device(VGS + SHIFT))
    assert figures(lin, sat, VDD + 0.5e-6)["vth"] == pytest.approx(0.4, rel=1e-9)
    with pytest.raises(ExtractionError, match="not 0 to"):
        figures(lin, sat, VDD + 2e-6)
