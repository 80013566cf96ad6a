# Device bench against the package's extraction

import json
import math
import os
import re
import sys
from pathlib import Path

# report name, then the name in the bench log and in the JSON
FIGURES = {
    "vth": "vth",
    "vth_vdd": "vth_vdd",
    "dibl": "dibl_mv",
    "s": "s_mv_per_decade",
    "ion": "ion",
    "ioff": "ioff",
}

# The deck also prints ith and vlow on their own, which are read and checked but not compared.
BENCH_NAMES = set(FIGURES.values()) | {"ith", "vlow"}

# The spec rows gate the figures, and this copy only words the summary lines.
BOUND_PCT = 5.0

KEY_PATTERN = r"[np]_w\d+_l\d+_ng\d+"
KEY_START = re.compile(rf"^\s*{KEY_PATTERN}_")
FIGURE_LINE = re.compile(rf"^\s*({KEY_PATTERN})_(\w+?)\s*=\s*(\S+)\s*$")


class PostError(Exception):
    pass


def relative_error_pct(value, reference):
    if reference == 0:
        raise PostError(f"reference value is zero, so no relative error against {value}")
    return abs(value - reference) / abs(reference) * 100.0


def worst(errors):
    if not errors:
        raise PostError("no errors to pick the worst from")
    key = max(errors, key=lambda name: errors[name])
    return key, errors[key]


def over_bound(pct, bound):
    return pct > bound


def finite_number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise PostError(f"{where} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise PostError(f"{where} is not finite: {text!r}")
    return value


def parse_log(text):
    devices = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not KEY_START.match(line):
            continue

        # read one figure line
        match = FIGURE_LINE.match(line)
        if not match or match.group(2) not in BENCH_NAMES:
            raise PostError(f"run.log line {number} is garbled: {line.strip()!r}")
        key, name, text_value = match.groups()
        value = finite_number(text_value, f"run.log line {number} ({key}_{name})")

        # refuse a figure printed twice
        figures = devices.setdefault(key, {})
        if name in figures:
            raise PostError(f"run.log prints {key}_{name} twice (line {number})")
        figures[name] = value

    if not devices:
        raise PostError("run.log holds no device figures")

    # require every figure of every device
    for key, figures in sorted(devices.items()):
        missing = sorted(BENCH_NAMES - set(figures))
        if missing:
            raise PostError(f"run.log lacks {', '.join(missing)} for {key}")
    return devices


def read_json(path, corner):
    try:
        return json.loads(path.read_text())
    except FileNotFoundError:
        raise PostError(f"{path} is missing, so run 'ifsense devices --corner {corner}' first") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise PostError(f"{path} is not valid JSON: {error}") from None


def load_package(path, corner, vdd, temp):
    data = read_json(path, corner)
    if not isinstance(data, dict) or not isinstance(data.get("devices"), dict):
        raise PostError(f"{path} has no devices table")

    # match the corner that signoff runs
    if data.get("corner") != corner:
        raise PostError(f"{path} is for corner {data.get('corner')!r}, not {corner!r}")
    for name, wanted in (("vdd", vdd), ("temp", temp)):
        found = data.get(name)
        if isinstance(found, bool) or not isinstance(found, (int, float)):
            raise PostError(f"{path} has no numeric {name}")
        if abs(found - wanted) > 1e-9:
            raise PostError(f"{path} has {name} {found}, but signoff runs {corner} at {wanted}")

    # read the compared figures
    devices = {}
    for key, entry in data["devices"].items():
        if not isinstance(entry, dict):
            raise PostError(f"{path} entry {key} is not a table")
        figures = {}
        for name in FIGURES.values():
            if name not in entry:
                raise PostError(f"{path} lacks {name} for {key}")
            value = entry[name]
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise PostError(f"{path} {key} {name} is not a number: {value!r}")
            if not math.isfinite(value):
                raise PostError(f"{path} {key} {name} is not finite: {value!r}")
            figures[name] = float(value)
        devices[key] = figures
    return devices


def compare(bench, package):
    # require the same sizes on both sides
    only_bench = sorted(set(bench) - set(package))
    only_package = sorted(set(package) - set(bench))
    if only_bench or only_package:
        raise PostError(
            "device keys differ between the bench and the package "
            f"(only in the bench: {', '.join(only_bench) or 'none'}; "
            f"only in the JSON: {', '.join(only_package) or 'none'}), "
            "so the sizes typed in benches/devices.sp no longer match the kit's netlists"
        )

    results = {}
    for figure, name in FIGURES.items():
        errors = {
            key: relative_error_pct(package[key][name], bench[key][name])
            for key in sorted(bench)
        }
        results[figure] = worst(errors)
    return results


def load_fit(path, corner, keys):
    """Return the worst S proof error and the worst playback deviation of the fit results."""
    data = read_json(path, corner)
    if not isinstance(data, dict) or data.get("corner") != corner or not isinstance(data.get("devices"), dict):
        raise PostError(f"{path} holds no fit results for corner {corner}")
    if data.get("failed"):
        raise PostError(f"{path}: fits failed for {', '.join(sorted(data['failed']))}, so the proof is incomplete")
    if set(data["devices"]) != set(keys):
        raise PostError(f"{path}: the fitted devices differ from the bench's")

    proofs, deviations = {}, {}
    for key, entry in data["devices"].items():
        for name, table in (("s_proof_err_pct", proofs), ("playback_deviation_pct", deviations)):
            value = entry.get(name) if isinstance(entry, dict) else None
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise PostError(f"{path} {key} {name} is missing or not a finite number")
            table[key] = float(value)
    return worst(proofs), worst(deviations)


def required_env(environ, name):
    value = environ.get(name)
    if not value:
        raise PostError(f"{name} is not set")
    return value


def run(environ):
    corner = required_env(environ, "SIGNOFF_CORNER")
    log_path = Path(required_env(environ, "SIGNOFF_DIR")) / "run.log"
    vdd = finite_number(required_env(environ, "SIGNOFF_VDD"), "SIGNOFF_VDD")
    temp = finite_number(required_env(environ, "SIGNOFF_TEMP"), "SIGNOFF_TEMP")

    # read the bench log
    try:
        log_text = log_path.read_text(errors="replace")
    except FileNotFoundError:
        raise PostError(f"{log_path} is missing") from None
    bench = parse_log(log_text)
    print(f"read the bench figures of {len(bench)} devices from {log_path}")

    # read the package's figures
    json_path = Path("build") / "devices" / f"{corner}.json"
    package = load_package(json_path, corner, vdd, temp)
    print(f"read the package figures of {len(package)} devices from {json_path}")

    # print the worst error of each figure
    results = compare(bench, package)
    for figure, (key, pct) in results.items():
        name = FIGURES[figure]
        verdict = "over" if over_bound(pct, BOUND_PCT) else "within"
        print(
            f"{figure} is worst at {key}, package {package[key][name]:.6g} against bench "
            f"{bench[key][name]:.6g}, {pct:.6f} % ({verdict} {BOUND_PCT:g} %)"
        )
    for figure, (key, pct) in results.items():
        print(f"{figure}_err_pct = {pct:.6f}")

    # print the S proof and the playback deviation of the fits
    fit_path = Path("build") / "devices" / f"{corner}.fit.json"
    (proof_key, proof), (deviation_key, deviation) = load_fit(fit_path, corner, package)
    print(f"S proof is worst at {proof_key}, {proof:.6f} %; playback deviates most at {deviation_key}, {deviation:.3g} %")
    print(f"s_proof_err_pct = {proof:.6f}")
    print(f"playback_deviation_pct = {deviation:.6g}")
    return results


def main(environ=None):
    try:
        run(os.environ if environ is None else environ)
    except PostError as error:
        print(f"devices_post: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
