# Device report

import json
from pathlib import Path

from ifsense import kit
from ifsense.devices import errors

COLUMNS = [
    ("corner", "corner", None),
    ("device", "device", None),
    ("count", "devices", None),
    ("vth", "Vth (mV)", 1e3),
    ("vth_vdd", "Vth at VDD (mV)", 1e3),
    ("dibl_mv", "DIBL (mV)", 1),
    ("dibl_mv_per_v", "DIBL (mV/V)", 1),
    ("s_mv_per_decade", "S (mV/dec)", 1),
    ("ion", "Ion (uA)", 1e6),
    ("ioff", "Ioff (pA)", 1e12),
]


class ReportError(Exception):
    pass


def load(build, names, suffix=""):
    results = []
    for name in names:
        path = Path(build) / "devices" / f"{name}{suffix}.json"
        if not path.is_file():
            raise ReportError(f"{path} is missing; run ifsense devices --corner {name}")
        try:
            results.append(json.loads(path.read_text()))
        except json.JSONDecodeError as error:
            raise ReportError(f"{path}: {error}") from None
    return results


def _cell(value, scale):
    if scale is None:
        return str(value)
    number = value * scale
    return f"{number:.4g}" if abs(number) < 1000 else f"{number:.0f}"


FIT_COLUMNS = [
    ("corner", "corner", None),
    ("device", "device", None),
    ("alpha", "alpha", 1),
    ("ec", "Ec (V/um)", 1e-6),
    ("lam", "lambda (1/V)", 1),
    ("n", "n (two decades)", 1),
    ("n_whole", "n (whole range)", 1),
    ("voff", "Voff (mV)", 1e3),
    ("s_extracted", "S (mV/dec)", 1),
    ("s_fit", "ln(10) n kT/q (mV/dec)", 1),
    ("s_proof_err_pct", "S proof error (%)", 1),
    ("playback_deviation_pct", "playback deviation (%)", 1),
]


def _fit_lines(fits):
    lines = [
        "## Piecewise model fit",
        "",
        "The piecewise drain-current model of the MOSFET DC Models handout (sections \"Sub-threshold Region",
        "Model\" and \"IDS Model in Strong Inversion\") is fitted with lmfit to every size. Vth and DIBL come",
        "from the extraction, so the threshold falls linearly with Vds, and the gain factor from the greatest",
        "slope of the 50 mV sweep. n and Voff are fitted over the two decades below the current at Vth, where",
        "S is defined, and the n of a fit over the whole sub-threshold range is given beside it. alpha, Ec",
        "and lambda are fitted where the current is ten times the current at Vth or more. The S proof",
        "compares ln(10) n kT/q at the corner's temperature with the extracted S (bound 5%). The playback",
        "deviation is the worst difference between the model played back in ngspice as a behavioural",
        "source and the Python model, over every swept point (bound 0.1%).",
        "",
        "| corner | command | commit | date |",
        "| --- | --- | --- | --- |",
    ]
    for result in fits:
        lines.append(f"| {result['corner']} | `{result['command']}` | {result['commit']} | {result['date']} |")
    failed = [f"{key} at {result['corner']}: {message}" for result in fits for key, message in result["failed"].items()]
    lines.append("")
    if failed:
        lines += ["Fits that did not converge (listed in signoff/pending):", ""] + [f"- {item}" for item in failed] + [""]
    lines.append("| " + " | ".join(title for _, title, _ in FIT_COLUMNS) + " |")
    lines.append("|" + " --- |" * len(FIT_COLUMNS))
    for result in fits:
        for key, figures in result["devices"].items():
            row = dict(figures, corner=result["corner"], device=key)
            cells = []
            for name, _, scale in FIT_COLUMNS:
                value = row[name]
                cells.append(f"{value:.3g}" if name == "playback_deviation_pct" else _cell(value, scale))
            lines.append("| " + " | ".join(cells) + " |")
    lines += [
        "",
        "## Fit error",
        "",
        "The fit error is taken from the ngspice playback against the PSP sweeps at every swept point: the",
        "relative error above threshold and the error of log10(Ids) below it. The counts fall in bins of",
        "|error| with edges 0, 1, 2, 5, 10, 20, 50 % above threshold and 0, 0.01, 0.02, 0.05, 0.1, 0.2,",
        "0.5 decades below it (a value on an edge counts in the upper bin). Histograms are written to",
        "build/devices/histograms/CORNER/DEVICE.png. The largest errors lie close above Vth, where the",
        "strong-inversion expression of the piecewise model falls to zero (the first family level sits at",
        "Vth), and deep below threshold, where the two-decade n is greater than the whole-range n.",
        "",
        "| device | region | points | counts | median | worst |",
        "| --- | --- | --- | --- | --- | --- |",
    ]
    for result in fits:
        for key, figures in result["devices"].items():
            lines += errors.markdown_rows(f"{result['corner']} {key}", figures["errors"])
    return lines


def write(results, path, fits=()):
    """Write the committed device report from the corner results."""
    lines = [
        "# Device figures",
        "",
        "This file is generated by `ifsense devices` (ifsense/devices/report.py); do not edit it.",
        "It gives the step 1 figures of every device size of the five cells at each corner, extracted",
        "from the project's own ngspice sweeps of the kit's PSP models by the method of the MOSFET DC",
        "Models handout (sections on Vth extraction, DIBL, sub-threshold slope, Ion and Ioff).",
        "Voltages and currents are magnitudes for both polarities, at L = 130 nm.",
        "",
        "| corner | command | commit | date | ngspice | VDD (V) | temperature (°C) |",
        "| --- | --- | --- | --- | --- | --- | --- |",
    ]
    for result in results:
        lines.append(
            f"| {result['corner']} | `{result['command']}` | {result['commit']} | {result['date']} "
            f"| {result['ngspice']} | {result['vdd']:g} | {result['temp']:g} |"
        )
    notes = {entry["note"] for result in results for entry in result["substitutions"]}
    lines.append("")
    if notes:
        lines += ["Cell substitutions:", ""] + [f"- {note}" for note in sorted(notes)] + [""]
    else:
        lines += [f"Every cell was found in kit {kit.KIT} under its own name.", ""]
    lines.append("| " + " | ".join(title for _, title, _ in COLUMNS) + " |")
    lines.append("|" + " --- |" * len(COLUMNS))
    for result in results:
        for key, figures in result["devices"].items():
            row = dict(figures, corner=result["corner"], device=key)
            lines.append("| " + " | ".join(_cell(row[name], scale) for name, _, scale in COLUMNS) + " |")
    if fits:
        lines += [""] + _fit_lines(fits)
    Path(path).write_text("\n".join(lines) + "\n")
