# Fit error tests

import numpy as np
import pytest

from ifsense.devices.errors import (
    REGION_NAMES, ErrorsError, bin_counts, histogram_png, markdown_rows, point_errors, summarise,
)


def test_relative_error_by_hand():
    # (1.1e-4 - 1.0e-4) / 1.0e-4 = +10 %
    error = point_errors([1, 2], [1.1e-4, 0.9e-4], [1.0e-4, 1.0e-4])
    assert error == pytest.approx([10.0, -10.0], abs=1e-9)


def test_log_error_by_hand():
    # log10(2e-9) - log10(1e-9) = log10(2) = 0.30103 decades
    assert point_errors([0], [2e-9], [1e-9])[0] == pytest.approx(0.30103, abs=1e-5)


@pytest.mark.parametrize("region, modelled, measured, count", [
    ([0, 0], [1e-9, 0.0], [1e-9, 1e-9], 1),
    ([0, 0], [-1e-9, 1e-9], [1e-9, -1e-9], 2),
    ([1, 2, 2], [1e-4, 1e-4, 1e-4], [0.0, 1e-4, 0.0], 2),
])
def test_bad_current_raises_with_count(region, modelled, measured, count):
    with pytest.raises(ErrorsError, match=f"^{count} points"):
        point_errors(region, modelled, measured)


def test_garbled_input_raises():
    with pytest.raises(ErrorsError, match="not finite"):
        point_errors([1], [np.nan], [1e-4])
    with pytest.raises(ErrorsError, match="region other than"):
        summarise([3], [1.0])
    with pytest.raises(ErrorsError, match="differ in shape"):
        summarise([0, 1], [1.0])


def test_value_on_edge_goes_to_upper_bin():
    # Bin i holds edges[i] <= |error| < edges[i + 1]
    counts = bin_counts(np.array([0.999, 1.0, 1.001]), [0, 1, 2, 5, 10, 20, 50, np.inf])
    assert list(counts) == [1, 2, 0, 0, 0, 0, 0]


def test_counts_add_up():
    rng = np.random.default_rng(1)
    region = rng.integers(0, 3, 500)
    error = rng.normal(0, 5, 500) * np.where(region == 0, 0.05, 1.0)
    summary = summarise(region, error)
    assert sum(sum(summary[name]["counts"]) for name in REGION_NAMES) == 500
    for code, name in enumerate(REGION_NAMES):
        assert sum(summary[name]["counts"]) == summary[name]["points"] == np.sum(region == code)


def test_counts_and_median_by_hand():
    summary = summarise([1, 1, 1, 2], [0.5, -3.0, 60.0, 1.0])
    assert summary["linear"]["counts"] == [1, 0, 1, 0, 0, 0, 1]
    assert summary["linear"]["median"] == 3.0
    assert summary["saturation"]["counts"] == [0, 1, 0, 0, 0, 0, 0]


@pytest.mark.parametrize("error, worst, index", [
    ([2.0, 7.0], 7.0, 1),
    ([7.0, 2.0], 7.0, 0),
    ([2.0, -7.0], -7.0, 1),
    ([-7.0, 2.0], -7.0, 0),
])
def test_worst_pick(error, worst, index):
    entry = summarise([2, 2], error)["saturation"]
    assert (entry["worst"], entry["worst_index"]) == (worst, index)


def test_worst_index_points_into_whole_arrays():
    entry = summarise([0, 1, 0, 1], [0.3, 4.0, -0.4, 1.0])["sub-threshold"]
    assert (entry["worst"], entry["worst_index"]) == (-0.4, 2)


def test_empty_region_gives_none():
    entry = summarise([1, 1], [1.0, 2.0])["sub-threshold"]
    assert entry["points"] == 0 and entry["median"] is None and entry["worst"] is None
    assert entry["counts"] == [0] * 7 and entry["unit"] == "decades"


def test_markdown_rows():
    rows = markdown_rows("n_w1480 tt", summarise([0, 1, 1], [0.30103, 10.0, -12.345]))
    assert rows[0] == "| n_w1480 tt | sub-threshold | 1 | 0 / 0 / 0 / 0 / 0 / 1 / 0 | 0.301 decades | +0.301 decades |"
    assert rows[1] == "| n_w1480 tt | linear | 2 | 0 / 0 / 0 / 0 / 2 / 0 / 0 | 11.2 % | -12.3 % |"
    assert rows[2] == "| n_w1480 tt | saturation | 0 | 0 / 0 / 0 / 0 / 0 / 0 / 0 | none | none |"


def test_png_is_written(tmp_path):
    path = tmp_path / "tt" / "n_w1480.png"
    histogram_png(path, "n_w1480 at tt", summarise([0, 1, 2, 2], [0.01, 3.0, -20.0, 0.5]))
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
