# Fit error and histograms

from pathlib import Path

import numpy as np
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure

REGION_NAMES = ("sub-threshold", "linear", "saturation")
UNITS = ("decades", "%", "%")
PERCENT_EDGES = (0.0, 1.0, 2.0, 5.0, 10.0, 20.0, 50.0, np.inf)
DECADE_EDGES = (0.0, 0.01, 0.02, 0.05, 0.1, 0.2, 0.5, np.inf)
EDGES = (DECADE_EDGES, PERCENT_EDGES, PERCENT_EDGES)


class ErrorsError(Exception):
    pass


def _arrays(region, *values):
    region = np.asarray(region)
    values = [np.asarray(value, float) for value in values]
    if any(value.shape != region.shape for value in values) or region.ndim != 1:
        raise ErrorsError(f"the region and error arrays differ in shape: {[region.shape] + [v.shape for v in values]}")
    unknown = ~np.isin(region, (0, 1, 2))
    if unknown.any():
        raise ErrorsError(f"{unknown.sum()} points have a region other than 0, 1 or 2")
    for value in values:
        if not np.all(np.isfinite(value)):
            raise ErrorsError(f"{np.sum(~np.isfinite(value))} points hold a value that is not finite")
    return [region.astype(int)] + values


def point_errors(region, modelled, measured):
    """Relative error in percent above threshold and the error of log10(Ids) in decades below it."""
    region, modelled, measured = _arrays(region, modelled, measured)
    weak = region == 0

    # refuse currents that have no log or no relative error
    bad = (measured <= 0) | (weak & (modelled <= 0))
    if bad.any():
        raise ErrorsError(
            f"{bad.sum()} points have a current that is not positive "
            "(measured anywhere, or modelled below threshold)"
        )

    error = np.empty_like(measured)
    error[weak] = np.log10(modelled[weak]) - np.log10(measured[weak])
    error[~weak] = 100 * (modelled[~weak] - measured[~weak]) / measured[~weak]
    return error


def bin_counts(magnitude, edges):
    """Count magnitudes in bins; a value on an edge goes to the upper bin."""
    index = np.searchsorted(edges, magnitude, side="right") - 1
    return np.bincount(index, minlength=len(edges) - 1)[: len(edges) - 1]


def summarise(region, error):
    """Binned counts, median and worst error of each region."""
    region, error = _arrays(region, error)
    summary = {}
    for code, name in enumerate(REGION_NAMES):
        where = np.flatnonzero(region == code)
        magnitude = np.abs(error[where])
        entry = {
            "points": int(where.size), "unit": UNITS[code], "edges": [float(edge) for edge in EDGES[code]],
            "counts": [int(count) for count in bin_counts(magnitude, EDGES[code])],
            "median": None, "worst": None, "worst_index": None,
        }
        if where.size:
            worst = int(where[np.argmax(magnitude)])
            entry.update(median=float(np.median(magnitude)), worst=float(error[worst]), worst_index=worst)
        summary[name] = entry
    return summary


def _bin_labels(edges):
    labels = [f"{low:g}-{high:g}" for low, high in zip(edges[:-2], edges[1:-1])]
    return labels + [f">={edges[-2]:g}"]


def _value(value, unit, sign=""):
    return "none" if value is None else f"{value:{sign}.3g} {unit}"


def histogram_png(path, title, summary):
    """Write one PNG with a bar chart of the binned counts of each region."""
    figure = Figure(figsize=(4 * len(REGION_NAMES), 3.6))
    FigureCanvasAgg(figure)
    figure.suptitle(title)
    for place, name in enumerate(REGION_NAMES, start=1):
        entry = summary[name]
        axes = figure.add_subplot(1, len(REGION_NAMES), place)
        labels = _bin_labels(entry["edges"])
        axes.bar(range(len(labels)), entry["counts"])
        axes.set_xticks(range(len(labels)), labels, rotation=45, fontsize=7)
        axes.set_xlabel(f"|error| ({entry['unit']})")
        axes.set_ylabel("points")
        axes.set_title(
            f"{name}, N = {entry['points']}\nmedian {_value(entry['median'], entry['unit'])}, "
            f"worst {_value(entry['worst'], entry['unit'], '+')}",
            fontsize=9,
        )
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, format="png")


def markdown_rows(label, summary):
    """One Markdown table row of each region."""
    rows = []
    for name in REGION_NAMES:
        entry = summary[name]
        counts = " / ".join(str(count) for count in entry["counts"])
        rows.append(
            f"| {label} | {name} | {entry['points']} | {counts} | "
            f"{_value(entry['median'], entry['unit'])} | {_value(entry['worst'], entry['unit'], '+')} |"
        )
    return rows
