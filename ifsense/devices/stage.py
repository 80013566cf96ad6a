# Device extraction stage

import datetime
import json
import subprocess

import numpy as np

from ifsense import kit
from ifsense.devices import extract, sizes
from ifsense.netlist import spice
from ifsense.spice import deck, pool

STEP = 0.001
FAMILY_STEP = 0.002
FAMILY_LEVELS = 6


def commit():
    done = subprocess.run(
        ["git", "describe", "--always", "--dirty", "--abbrev=12"],
        cwd=kit.ROOT, capture_output=True, text=True, stdin=subprocess.DEVNULL,
    )
    if done.returncode != 0:
        raise kit.KitError(f"git describe failed in {kit.ROOT}: {done.stderr.strip()}")
    return done.stdout.strip()


def _values(size, corner):
    return {
        "key": size.key, "model": size.model, "instance": size.instance,
        "sign": 1 if size.polarity == "nmos" else -1,
        "corner": corner.name, "corner_lib": str(kit.corner_lib()), "section": corner.section,
        "temp": corner.temp, "vdd": corner.vdd,
    }


def _sweep(table, name):
    scale = table.get("v-sweep")
    current = table.get("ids")
    if scale is None or current is None:
        raise extract.ExtractionError(f"{name}: the table lacks the columns v-sweep and ids")
    return np.abs(np.asarray(scale)), np.asarray(current)


def run_corner(corner, found, jobs, build, command, substitutions):
    """Sweep every size at one corner and write build/devices/CORNER.json."""
    decks = []
    for size in found:
        text = deck.render("idvg.sp", vds_low=extract.VDS_LOW, step=STEP, **_values(size, corner))
        decks.append((size.key, text))
    swept = pool.run_decks(decks, jobs=jobs, desc=f"Ids-Vgs {corner.name}", build=build)

    devices, curves = {}, {}
    for size in found:
        tables = swept[size.key]["tables"]
        lin = _sweep(tables["lin.dat"], f"{size.key} linear")
        sat = _sweep(tables["sat.dat"], f"{size.key} saturated")
        try:
            values = extract.figures(lin, sat, corner.vdd)
        except extract.ExtractionError as error:
            raise extract.ExtractionError(f"{size.key} at {corner.name}: {error}") from None
        devices[size.key] = values
        curves[size.key] = {"lin": lin, "sat": sat}

    decks = []
    for size in found:
        levels = np.linspace(devices[size.key]["vth"], corner.vdd, FAMILY_LEVELS)
        text = deck.render("idvd.sp", levels=[round(float(v), 6) for v in levels], step=FAMILY_STEP,
                           **_values(size, corner))
        decks.append((size.key, text))
    families = pool.run_decks(decks, jobs=jobs, desc=f"Ids-Vds {corner.name}", build=build)

    out = build / "devices"
    sweeps = out / "sweeps" / corner.name
    sweeps.mkdir(parents=True, exist_ok=True)
    entries = {}
    for size in found:
        tables = families[size.key]["tables"]
        family = [_sweep(tables[f"family{index}.dat"], f"{size.key} family") for index in range(FAMILY_LEVELS)]
        levels = np.linspace(devices[size.key]["vth"], corner.vdd, FAMILY_LEVELS)
        np.savez(
            sweeps / f"{size.key}.npz",
            lin_vgs=curves[size.key]["lin"][0], lin_ids=curves[size.key]["lin"][1],
            sat_vgs=curves[size.key]["sat"][0], sat_ids=curves[size.key]["sat"][1],
            family_vgs=levels, family_vds=family[0][0], family_ids=np.array([ids for _, ids in family]),
        )
        cells = found[size]
        entries[size.key] = {
            "polarity": size.polarity, "model": size.model,
            "w_um": size.w_nm / 1000, "l_um": size.l_nm / 1000, "ng": size.ng, "junctions": dict(size.junctions),
            "count": sum(cells.values()), "cells": dict(cells), **devices[size.key],
        }

    result = {
        "corner": corner.name, "section": corner.section, "vdd": corner.vdd, "temp": corner.temp,
        "command": command, "commit": commit(),
        "date": datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC"),
        "ngspice": kit.ngspice_version(), "models_sha256": kit.models_hash(),
        "substitutions": substitutions, "devices": entries,
    }
    (out / f"{corner.name}.json").write_text(json.dumps(result, indent=1) + "\n")
    return result


def run(corner_names, jobs, cells=kit.CELLS, build=pool.BUILD, command="ifsense devices"):
    subckts = spice.read(kit.cell_netlist())
    used, substitutions = sizes.resolve_cells(cells, subckts)
    found = sizes.read_sizes(used, subckts)
    print(f"{len(found)} device sizes in {len(used)} cells: {', '.join(size.key for size in found)}")
    return [run_corner(kit.corner(name), found, jobs, build, command, substitutions) for name in corner_names]
