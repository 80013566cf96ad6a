# Device extraction stage

import datetime
import json

import numpy as np

from ifsense import kit
from ifsense.devices import extract, sizes
from ifsense.devices import sweeps as sweep_files
from ifsense.netlist import spice
from ifsense.spice import deck, pool

STEP = 0.001
FAMILY_STEP = 0.002
FAMILY_LEVELS = 6


def _values(size, corner, model=None, instance=None, extra=()):
    return {
        "key": size.key, "model": model or size.model, "instance": size.instance if instance is None else instance,
        "extra": list(extra),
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


def gate_sweeps(found, corner, jobs, build, variants=None, desc="Ids-Vgs"):
    """Sweep the gate at 50 mV and at VDD; return {key: (lin, sat)} with (vgs, ids) magnitudes."""
    variants = variants or {}
    decks = []
    for size in found:
        values = _values(size, corner, **variants.get(size.key, {}))
        decks.append((size.key, deck.render("idvg.sp", vds_low=extract.VDS_LOW, step=STEP, **values)))
    swept = pool.run_decks(decks, jobs=jobs, desc=f"{desc} {corner.name}", build=build)
    return {
        size.key: (
            _sweep(swept[size.key]["tables"]["lin.dat"], f"{size.key} linear"),
            _sweep(swept[size.key]["tables"]["sat.dat"], f"{size.key} saturated"),
        )
        for size in found
    }


def drain_sweeps(found, corner, levels, jobs, build, variants=None, desc="Ids-Vds"):
    """Sweep the drain at each gate level; return {key: (vds, ids)} with ids one row a level."""
    variants = variants or {}
    decks = []
    for size in found:
        values = _values(size, corner, **variants.get(size.key, {}))
        decks.append((size.key, deck.render("idvd.sp", levels=list(levels[size.key]), step=FAMILY_STEP, **values)))
    swept = pool.run_decks(decks, jobs=jobs, desc=f"{desc} {corner.name}", build=build)
    found_curves = {}
    for size in found:
        tables = swept[size.key]["tables"]
        curves = [_sweep(tables[f"family{index}.dat"], f"{size.key} family") for index in range(len(levels[size.key]))]
        found_curves[size.key] = (curves[0][0], np.array([ids for _, ids in curves]))
    return found_curves


def family_levels(vth, vdd):
    """Six gate levels from Vth to VDD, rounded as the deck prints them."""
    return [round(float(level), 6) for level in np.linspace(vth, vdd, FAMILY_LEVELS)]


def run_corner(corner, found, jobs, build, command, substitutions):
    """Sweep every size at one corner and write build/devices/CORNER.json."""
    curves = gate_sweeps(found, corner, jobs, build)
    devices = {}
    for size in found:
        lin, sat = curves[size.key]
        try:
            devices[size.key] = extract.figures(lin, sat, corner.vdd)
        except extract.ExtractionError as error:
            raise extract.ExtractionError(f"{size.key} at {corner.name}: {error}") from None

    levels = {size.key: family_levels(devices[size.key]["vth"], corner.vdd) for size in found}
    families = drain_sweeps(found, corner, levels, jobs, build)

    out = build / "devices"
    sweeps = out / "sweeps" / corner.name
    sweeps.mkdir(parents=True, exist_ok=True)
    entries = {}
    for size in found:
        (lin_vgs, lin_ids), (sat_vgs, sat_ids) = curves[size.key]
        family_vds, family_ids = families[size.key]
        sweep_files.save(sweeps / f"{size.key}.npz", sweep_files.Sweeps(
            lin_vgs=lin_vgs, lin_ids=lin_ids, sat_vgs=sat_vgs, sat_ids=sat_ids,
            family_vgs=np.array(levels[size.key]), family_vds=family_vds, family_ids=family_ids,
        ))
        cells = found[size]
        entries[size.key] = {
            "polarity": size.polarity, "model": size.model,
            "w_um": size.w_nm / 1000, "l_um": size.l_nm / 1000, "ng": size.ng, "junctions": dict(size.junctions),
            "count": sum(cells.values()), "cells": dict(cells), **devices[size.key],
        }

    result = {
        "corner": corner.name, "section": corner.section, "vdd": corner.vdd, "temp": corner.temp,
        "command": command, "commit": kit.commit(),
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
    return found, [run_corner(kit.corner(name), found, jobs, build, command, substitutions) for name in corner_names]
