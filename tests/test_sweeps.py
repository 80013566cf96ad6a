# Sweep file tests

import dataclasses

import numpy as np
import pytest

from ifsense.devices import sweeps
from ifsense.devices.sweeps import FIELDS, SweepError, Sweeps

VDD = 1.2
VDS_LOW = 0.05


def example():
    """Build sweeps of unequal lengths: 7 gate points, 3 levels of 4 drain points."""
    gate = np.linspace(0.0, VDD, 7)
    drain = np.array([0.3, 0.6, 0.9, 1.2])
    levels = np.array([0.5, 0.85, 1.2])
    return Sweeps(
        lin_vgs=gate, lin_ids=1e-6 * (1 + np.arange(7.0)),
        sat_vgs=gate + 1e-3, sat_ids=1e-5 * (1 + np.arange(7.0)),
        family_vgs=levels, family_vds=drain, family_ids=1e-4 * (1 + np.arange(12.0)).reshape(3, 4),
    )


def test_save_then_load_round_trips(tmp_path):
    original = example()
    path = tmp_path / "sweeps" / "tt" / "n_w420_l130_ng1.npz"
    sweeps.save(path, original)
    loaded = sweeps.load(path)
    for name in FIELDS:
        np.testing.assert_array_equal(getattr(loaded, name), getattr(original, name))


def test_save_then_load_round_trips_without_npz_suffix(tmp_path):
    original = example()
    path = tmp_path / "n_w420_l130_ng1.sweep"
    sweeps.save(path, original)
    assert [item.name for item in tmp_path.iterdir()] == [path.name]
    loaded = sweeps.load(path)
    for name in FIELDS:
        np.testing.assert_array_equal(getattr(loaded, name), getattr(original, name))


def test_missing_file_raises(tmp_path):
    with pytest.raises(SweepError, match="the sweep file is missing"):
        sweeps.load(tmp_path / "absent.npz")


def test_random_bytes_raise(tmp_path):
    path = tmp_path / "garbled.npz"
    path.write_bytes(np.random.default_rng(7).bytes(4096))
    with pytest.raises(SweepError, match="the sweep file is garbled"):
        sweeps.load(path)


def truncated(path):
    sweeps.save(path, example())
    path.write_bytes(path.read_bytes()[:200])


def empty(path):
    path.write_bytes(b"")


def plain_array(path):
    with open(path, "wb") as handle:
        np.save(handle, np.arange(4.0))


# Each of these once leaked a numpy or zipfile exception past sweeps.load
@pytest.mark.parametrize("spoil", [truncated, empty, plain_array], ids=["truncated", "empty", "plain-array"])
def test_other_garbled_files_raise(tmp_path, spoil):
    path = tmp_path / "garbled.npz"
    spoil(path)
    with pytest.raises(SweepError, match="the sweep file is garbled"):
        sweeps.load(path)


@pytest.mark.parametrize("lacking", FIELDS)
def test_file_lacking_a_field_raises(tmp_path, lacking):
    path = tmp_path / "short.npz"
    arrays = {name: getattr(example(), name) for name in FIELDS if name != lacking}
    np.savez(path, **arrays)
    with pytest.raises(SweepError, match=rf"the sweep file lacks '?{lacking}\b"):
        sweeps.load(path)


@pytest.mark.parametrize("bad", [np.nan, np.inf], ids=["nan", "inf"])
@pytest.mark.parametrize("name", ["lin_ids", "sat_vgs", "family_ids"])
def test_value_that_is_not_finite_raises(tmp_path, name, bad):
    spoilt = example()
    values = getattr(spoilt, name).copy()
    values.flat[2] = bad
    path = tmp_path / "spoilt.npz"
    sweeps.save(path, dataclasses.replace(spoilt, **{name: values}))
    with pytest.raises(SweepError, match=f"{name} is empty or holds a value that is not finite"):
        sweeps.load(path)


def test_empty_column_raises(tmp_path):
    path = tmp_path / "empty.npz"
    sweeps.save(path, dataclasses.replace(example(), sat_vgs=np.array([]), sat_ids=np.array([])))
    with pytest.raises(SweepError, match="sat_vgs is empty"):
        sweeps.load(path)


@pytest.mark.parametrize("name", ["lin_ids", "sat_vgs", "family_ids", "family_vgs", "family_vds"])
def test_mismatched_lengths_raise(tmp_path, name):
    short = example()
    values = getattr(short, name)
    values = values[:, :-1] if values.ndim == 2 else values[:-1]
    path = tmp_path / "short.npz"
    sweeps.save(path, dataclasses.replace(short, **{name: values}))
    with pytest.raises(SweepError, match="the sweep columns do not match in length"):
        sweeps.load(path)


def test_points_returns_every_point_with_its_drain_voltage():
    found = example()
    vgs, vds, ids = found.points(VDD, VDS_LOW)
    gate, drain, levels = len(found.lin_vgs), len(found.family_vds), len(found.family_vgs)
    print(f"{len(vgs)} points from {gate} gate points and {levels} levels of {drain} drain points")
    assert len(vgs) == len(vds) == len(ids) == 2 * gate + levels * drain == 26

    # check the 50 mV sweep, the VDD sweep, then each level of the family
    np.testing.assert_array_equal(vds[:gate], VDS_LOW)
    np.testing.assert_array_equal(vgs[:gate], found.lin_vgs)
    np.testing.assert_array_equal(ids[:gate], found.lin_ids)
    np.testing.assert_array_equal(vds[gate:2 * gate], VDD)
    np.testing.assert_array_equal(vgs[gate:2 * gate], found.sat_vgs)
    np.testing.assert_array_equal(ids[gate:2 * gate], found.sat_ids)
    for index, level in enumerate(found.family_vgs):
        block = slice(2 * gate + index * drain, 2 * gate + (index + 1) * drain)
        np.testing.assert_array_equal(vds[block], found.family_vds)
        np.testing.assert_array_equal(vgs[block], level)
        np.testing.assert_array_equal(ids[block], found.family_ids[index])
