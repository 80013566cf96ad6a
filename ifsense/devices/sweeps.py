# Sweep files

import zipfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np

FIELDS = ("lin_vgs", "lin_ids", "sat_vgs", "sat_ids", "family_vgs", "family_vds", "family_ids")


class SweepError(Exception):
    pass


@dataclass
class Sweeps:
    lin_vgs: np.ndarray
    lin_ids: np.ndarray
    sat_vgs: np.ndarray
    sat_ids: np.ndarray
    family_vgs: np.ndarray
    family_vds: np.ndarray
    family_ids: np.ndarray

    def points(self, vdd, vds_low):
        """Return (vgs, vds, ids) of every swept point: 50 mV sweep, VDD sweep, then the family."""
        vgs = [self.lin_vgs, self.sat_vgs] + [np.full_like(self.family_vds, level) for level in self.family_vgs]
        vds = [np.full_like(self.lin_vgs, vds_low), np.full_like(self.sat_vgs, vdd)] + [self.family_vds] * len(self.family_vgs)
        ids = [self.lin_ids, self.sat_ids] + list(self.family_ids)
        return np.concatenate(vgs), np.concatenate(vds), np.concatenate(ids)


def save(path, sweeps):
    Path(path).parent.mkdir(parents=True, exist_ok=True)

    # Write through a handle, because np.savez adds .npz to a bare path
    with open(path, "wb") as handle:
        np.savez(handle, **{name: getattr(sweeps, name) for name in FIELDS})


def load(path):
    """Read a sweep file, refusing a missing, garbled or non-finite one."""
    path = Path(path)
    if not path.is_file():
        raise SweepError(f"{path}: the sweep file is missing; run ifsense devices")
    try:
        with open(path, "rb") as handle:
            data = np.load(handle)
            if not isinstance(data, np.lib.npyio.NpzFile):
                raise SweepError(f"{path}: the sweep file is garbled: it is not an archive of named sweeps")
            with data:
                missing = [name for name in FIELDS if name not in data.files]
                if missing:
                    raise SweepError(f"{path}: the sweep file lacks {', '.join(missing)}")
                arrays = {name: np.asarray(data[name], float) for name in FIELDS}
    except (OSError, ValueError, EOFError, zipfile.BadZipFile) as error:
        raise SweepError(f"{path}: the sweep file is garbled: {error}") from None
    for name, values in arrays.items():
        if values.size == 0 or not np.all(np.isfinite(values)):
            raise SweepError(f"{path}: {name} is empty or holds a value that is not finite")
    shapes = [
        arrays["lin_vgs"].shape == arrays["lin_ids"].shape,
        arrays["sat_vgs"].shape == arrays["sat_ids"].shape,
        arrays["family_ids"].shape == (len(arrays["family_vgs"]), len(arrays["family_vds"])),
    ]
    if not all(shapes):
        raise SweepError(f"{path}: the sweep columns do not match in length")
    return Sweeps(**arrays)
