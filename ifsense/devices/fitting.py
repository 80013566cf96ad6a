# Fit, playback and error stage

import datetime
import json
import math

from ifsense import kit, pending
from ifsense.devices import errors, fit, model, playback
from ifsense.devices import sweeps as sweep_files
from ifsense.spice import pool

S_PROOF_BOUND_PCT = 5.0
EXTRACTED = ("vth", "dibl_mv_per_v", "ith", "s_mv_per_decade")


class FitStageError(Exception):
    pass


def _agrees(python, played, region):
    """Check that the playback's error figures lie within 0.1% of the Python ones."""
    problems = []
    for name in ("median", "worst"):
        first, second = python[region][name], played[region][name]
        if first is None or second is None:
            if first is not second:
                problems.append(f"{region} {name}: one side has no points")
            continue
        if abs(second - first) > playback.BOUND_PCT / 100 * abs(first):
            problems.append(f"{region} {name}: playback {second:.6g} against Python {first:.6g}")
    return problems


def listed_misses(path=kit.ROOT / "signoff" / "pending"):
    return {key for key, _ in pending.read_rows(path) if key.startswith("miss:fit:")}


def unlisted(failed, corner_name, listed):
    """Name the failed fits that signoff/pending does not list as miss:fit:DEVICE/CORNER."""
    return [key for key in sorted(f"miss:fit:{device}/{corner_name}" for device in failed) if key not in listed]


def _extraction(path, keys):
    """The extracted figures of each size from build/devices/CORNER.json, refusing a missing or garbled file."""
    if not path.is_file():
        raise FitStageError(f"{path}: the extraction is missing; run ifsense devices")
    try:
        data = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise FitStageError(f"{path}: not an extraction ({error})") from None
    devices = data.get("devices") if isinstance(data, dict) else None
    if not isinstance(devices, dict):
        raise FitStageError(f"{path}: the extraction holds no devices table")

    # require the figures that the fit and the S proof read
    for key in keys:
        entry = devices.get(key)
        if not isinstance(entry, dict):
            raise FitStageError(f"{path}: no figures of {key}")
        for name in EXTRACTED:
            value = entry.get(name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise FitStageError(f"{path}: {key} {name} is missing or not a finite number")
        if entry["s_mv_per_decade"] <= 0:
            raise FitStageError(f"{path}: {key} has an S of {entry['s_mv_per_decade']} mV/dec")
    return devices


def run_corner(corner, found, jobs, build=pool.BUILD, command="ifsense devices"):
    """Fit every size at one corner, play the fits back and write build/devices/CORNER.fit.json."""
    out = build / "devices"
    extracted = _extraction(out / f"{corner.name}.json", [size.key for size in found])
    stored = {size.key: sweep_files.load(out / "sweeps" / corner.name / f"{size.key}.npz") for size in found}

    # fit each size, keeping the failures by name
    fits, failed = {}, {}
    for size in found:
        try:
            fits[size.key] = fit.fit_device(stored[size.key], extracted[size.key], corner.vdd, corner.temp,
                                             size.l_nm * 1e-9)
        except fit.FitError as error:
            failed[size.key] = str(error)
            print(f"fit failed for {size.key} at {corner.name}: {error}")
    fitted = {size: count for size, count in found.items() if size.key in fits}

    # play the fits back in ngspice
    played = playback.run(fitted, corner, fits, stored, jobs, build)

    entries, problems = {}, []
    for size in fitted:
        key, params = size.key, fits[size.key].params
        vgs, vds, measured = stored[key].points(corner.vdd, model.VDS_LOW)
        _, _, play_ids = played[key].points(corner.vdd, model.VDS_LOW)
        region = model.regions(params, vgs, vds)

        # compare the playback with the Python model
        deviation, where = playback.compare(params, played[key], corner.vdd)
        if not playback.within(deviation):
            problems.append(f"{key}: playback deviates {deviation:.4g}% from the Python model at {where}")
        python_summary = errors.summarise(region, errors.point_errors(region, model.current(params, vgs, vds), measured))
        played_summary = errors.summarise(region, errors.point_errors(region, play_ids, measured))
        for name in errors.REGION_NAMES:
            problems += [f"{key}: {text}" for text in _agrees(python_summary, played_summary, name)]

        # prove the slope against the fitted n
        s_fit = float(model.slope_mv_per_decade(params.n, params.temp))
        s_extracted = extracted[key]["s_mv_per_decade"]
        proof = abs(s_fit - s_extracted) / s_extracted * 100
        if proof > S_PROOF_BOUND_PCT:
            problems.append(f"{key}: ln(10) n kT/q is {s_fit:.4g} mV/dec against the extracted S of "
                            f"{s_extracted:.4g} mV/dec, {proof:.3g}% apart, above the {S_PROOF_BOUND_PCT:g}% bound")

        errors.histogram_png(out / "histograms" / corner.name / f"{key}.png", f"{key} at {corner.name}", played_summary)
        entries[key] = {
            **params.as_dict(),
            "n_whole": fits[key].n_whole, "voff_whole": fits[key].voff_whole,
            "weak_points": fits[key].weak_points, "strong_points": fits[key].strong_points,
            "s_extracted": s_extracted, "s_fit": s_fit,
            "s_proof_err_pct": proof,
            "playback_deviation_pct": deviation,
            "errors": {name: {field: value for field, value in entry.items() if field != "edges"}
                       for name, entry in played_summary.items()},
        }

    result = {
        "corner": corner.name, "vdd": corner.vdd, "temp": corner.temp, "command": command, "commit": kit.commit(),
        "date": datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC"),
        "devices": entries, "failed": failed,
    }
    (out / f"{corner.name}.fit.json").write_text(json.dumps(result, indent=1) + "\n")
    if problems:
        raise FitStageError(f"fit checks failed at {corner.name}:\n  " + "\n  ".join(problems))
    missing = unlisted(failed, corner.name, listed_misses())
    if missing:
        raise FitStageError(f"fits failed and are not on signoff/pending: {', '.join(missing)}")
    return result
