# Piecewise model tests

import numpy as np
import pytest

from ifsense.devices import model

# Use nMOS-like values. The model works on magnitudes, so the same numbers stand for a pMOS
# whose voltages and current are all negated.
DEVICE = model.Parameters(
    vth=0.5, dibl=0.08, gain=4e-5, ith=1e-6, alpha=1.2, ec=5e6, lam=0.2, n=1.5, voff=0.04,
    length=130e-9, temp=25.0,
)

# Common numbers of the hand calculations below
#   kT/q = 8.617333262e-5 * 298.15 = 25.692579 mV, n kT/q = 38.538869 mV
#   Ec L = 5e6 * 130e-9 = 0.65 V, alpha Ec L = 0.78 V
#   beta = 4e-5 / 0.05 * (1 + 0.05 / 0.65) = 8.615385e-4 A/V^2
BETA = 8.615385e-4


# Sub-threshold at Vgs = 0.3 V, Vds = 20 mV
#   Vth(20 mV) = 0.5 - 0.08 * (0.02 - 0.05) = 0.5024 V
#   (Vgs - Vth - Voff) / (n kT/q) = (0.3 - 0.5024 - 0.04) / 0.038538869 = -6.289754, exp = 1.855216e-3
#   drain factor (1 - exp(-0.02 / kT/q)) / (1 - exp(-0.05 / kT/q)) = 0.5408760 / 0.8571682 = 0.6310033
#   Ids = 1e-6 * 1.855216e-3 * 0.6310033 = 1.170648e-9 A
# Linear at Vgs = 1.0 V, Vds = 0.1 V
#   Vth(0.1 V) = 0.5 - 0.08 * 0.05 = 0.496 V, Vgt = 0.504 V
#   Vdsat = 0.65 * 0.504 / (0.78 + 0.504) = 0.255140 V, above Vds
#   Ids = beta (Vgt - alpha Vds / 2) Vds / (1 + Vds / Ec L)
#       = 8.615385e-4 * (0.504 - 0.06) * 0.1 / (1 + 0.1 / 0.65) = 3.3152e-5 A
# Saturation at Vgs = 1.0 V, Vds = 1.0 V
#   Vth(1.0 V) = 0.5 - 0.08 * 0.95 = 0.424 V, Vgt = 0.576 V
#   Vdsat = 0.65 * 0.576 / (0.78 + 0.576) = 0.3744 / 1.356 = 0.2761062 V, below Vds
#   Ids = beta Ec L / 2 (Vgt - alpha Vdsat) (1 + lambda (Vds - Vdsat))
#       = 2.8e-4 * (0.576 - 0.3313274) * (1 + 0.2 * 0.7238938) = 2.8e-4 * 0.2446726 * 1.1447788 = 7.842687e-5 A
@pytest.mark.parametrize("vgs, vds, region, expected", [
    (0.3, 0.02, 0, 1.170648e-9),
    (1.0, 0.1, 1, 3.3152e-5),
    (1.0, 1.0, 2, 7.842687e-5),
], ids=["sub-threshold", "linear", "saturation"])
def test_one_point_in_each_region(vgs, vds, region, expected):
    found = float(model.current(DEVICE, vgs, vds))
    print(f"region {region} at Vgs {vgs} V, Vds {vds} V: {found:.7e} A, hand {expected:.7e} A")
    assert int(model.regions(DEVICE, vgs, vds)) == region
    assert found == pytest.approx(expected, rel=1e-6)


def test_threshold_falls_with_drain_voltage():
    # Vth(1.2 V) = 0.5 - 0.08 * (1.2 - 0.05) = 0.408 V, a fall of 92 mV from the 50 mV sweep
    assert float(model.threshold_at(DEVICE, 0.05)) == 0.5
    assert float(model.threshold_at(DEVICE, 1.2)) == pytest.approx(0.408, abs=1e-12)
    assert float(model.threshold_at(DEVICE, 0.02)) == pytest.approx(0.5024, abs=1e-12)

    # check the sub-threshold current at 0.3 V rises by exp(0.092 / 0.038538869) / (1 - exp(-0.05 / kT/q))
    # = 10.882982 / 0.8571682 = 12.696438 from 50 mV to 1.2 V
    ratio = float(model.current(DEVICE, 0.3, 1.2) / model.current(DEVICE, 0.3, 0.05))
    print(f"sub-threshold current ratio 1.2 V over 50 mV: {ratio:.7f}")
    assert ratio == pytest.approx(12.696438, rel=1e-6)


def test_gain_factor_gives_the_slope_of_the_50_mv_sweep():
    assert model.beta(DEVICE) == pytest.approx(BETA, rel=1e-6)

    # The 50 mV sweep is linear from Vgt = 0.05 * alpha Ec L / (Ec L - 0.05) = 0.05 * 0.78 / 0.6 = 65 mV,
    # where its slope is beta 0.05 / (1 + 0.05 / Ec L) = gain.
    step = 1e-4
    for overdrive in (0.07, 0.1, 0.3, 0.6):
        vgs = DEVICE.vth + overdrive
        assert int(model.regions(DEVICE, [vgs - step, vgs + step], 0.05).min()) == 1
        slope = float(np.diff(model.current(DEVICE, [vgs - step, vgs + step], 0.05))[0] / (2 * step))
        print(f"slope at Vgt {overdrive * 1e3:.0f} mV: {slope:.9e} A/V")
        assert slope == pytest.approx(DEVICE.gain, rel=1e-9)

    # Note that 50 mV above threshold the point is still saturated (Vdsat = 0.65 * 0.05 / 0.83 = 39.16 mV),
    # and there the slope is 0.81664 gain.
    vgs = DEVICE.vth + 0.05
    assert int(model.regions(DEVICE, vgs, 0.05)) == 2
    slope = float(np.diff(model.current(DEVICE, [vgs - 1e-7, vgs + 1e-7], 0.05))[0] / 2e-7)
    print(f"slope at Vgt 50 mV: {slope / DEVICE.gain:.6f} gain")
    assert slope / DEVICE.gain == pytest.approx(0.81664, rel=1e-4)


def test_slope_kink_at_the_linear_boundary_of_the_50_mv_sweep():
    # At Vgt = 65 mV (Vdsat = Vds = 50 mV, alpha Ec L + Vgt = 0.845 V) the saturation side has the slope
    #   beta [Ec L / 2 Vgt (2 alpha Ec L + Vgt) / 0.845^2 - lambda Ec L / 2 Vgt^2 / 0.845 * Ec L alpha Ec L / 0.845^2]
    #   = beta [0.325 * 0.065 * 1.625 / 0.714025 - 0.2 * 0.001625 * 0.710059] = beta * 0.0478462
    # and the linear side beta * 0.05 / (1 + 0.05 / 0.65) = beta * 0.0464286, a ratio of 1.030533.
    # The notes' model keeps the current continuous at Vdsat but not its Vgs derivative, so the greatest
    # slope of the model's own 50 mV sweep lies just inside saturation, 3.05% above gain.
    edge = DEVICE.vth + 0.065
    step = 1e-7
    below = float(np.diff(model.current(DEVICE, [edge - 2 * step, edge - step], 0.05))[0] / step)
    above = float(np.diff(model.current(DEVICE, [edge + 1e-4, edge + 1e-3], 0.05))[0] / 9e-4)
    print(f"slope below the edge {below / DEVICE.gain:.6f} gain, above it {above / DEVICE.gain:.9f} gain")
    assert below / DEVICE.gain == pytest.approx(1.030533, rel=1e-5)
    assert above / DEVICE.gain == pytest.approx(1.0, rel=1e-9)


def drain_edge(params, vgs):
    """Bisect Vds down to the two neighbouring floats where linear turns to saturated."""
    low, high = 1e-3, 2.0
    assert int(model.regions(params, vgs, low)) == 1 and int(model.regions(params, vgs, high)) == 2
    while True:
        middle = (low + high) / 2
        if middle in (low, high):
            return low, high
        if int(model.regions(params, vgs, middle)) == 1:
            low = middle
        else:
            high = middle


@pytest.mark.parametrize("vgs", [0.7, 1.0, 1.2])
def test_linear_meets_saturation_at_vdsat(vgs):
    low, high = drain_edge(DEVICE, vgs)
    linear = float(model.current(DEVICE, vgs, low))
    saturated = float(model.current(DEVICE, vgs, high))
    difference = abs(saturated - linear) / linear
    print(f"Vgs {vgs} V: Vdsat {high:.15f} V, linear {linear:.15e} A, saturated {saturated:.15e} A, "
          f"relative difference {difference:.2e}")
    assert difference < 1e-12


# At Vgs = Vth(Vds) the sub-threshold expression gives ith exp(-Voff / n kT/q) times the drain factor:
#   exp(-0.04 / 0.038538869) = 0.3541930
#   at 50 mV the drain factor is 1, so Ids = 1e-6 * 0.3541930 = 3.541930e-7 A
#   at 1.2 V it is (1 - exp(-1.2 / kT/q)) / 0.8571682 = 1.1666322, so Ids = 4.132130e-7 A
# The strong-inversion expressions are zero at Vgt = 0, so the notes' piecewise model drops by
# the whole sub-threshold current as Vgs crosses Vth.
@pytest.mark.parametrize("vds, weak", [(0.05, 3.541930e-7), (1.2, 4.132130e-7)])
def test_current_jumps_at_threshold(vds, weak):
    vgs = float(model.threshold_at(DEVICE, vds))
    above = float(np.nextafter(vgs, 2.0))
    found_weak = float(model.current(DEVICE, vgs, vds))
    found_strong = float(model.current(DEVICE, above, vds))
    print(f"Vds {vds} V at Vth {vgs:.6f} V: sub-threshold {found_weak:.7e} A, strong inversion {found_strong:.2e} A")
    assert int(model.regions(DEVICE, vgs, vds)) == 0
    assert int(model.regions(DEVICE, above, vds)) > 0
    assert found_weak == pytest.approx(weak, rel=1e-6)
    assert 0.0 <= found_strong < 1e-30


# ln(10) n kT/q with n = 1.3
#   25 C: kT/q = 8.617333262e-5 * 298.15 = 25.692579 mV, 2.302585 * 1.3 * 25.692579 = 76.90715 mV
#   125 C: kT/q = 8.617333262e-5 * 398.15 = 34.309912 mV, 2.302585 * 1.3 * 34.309912 = 102.70194 mV
@pytest.mark.parametrize("temp, expected", [(25.0, 76.90715), (125.0, 102.70194)])
def test_slope_in_mv_per_decade(temp, expected):
    found = float(model.slope_mv_per_decade(1.3, temp))
    print(f"n = 1.3 at {temp} C: {found:.5f} mV per decade")
    assert found == pytest.approx(expected, rel=1e-6)


def test_slope_at_25_c_rounds_to_76_9():
    assert round(float(model.slope_mv_per_decade(1.3, 25.0)), 1) == 76.9
