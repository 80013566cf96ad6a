# Piecewise model playback in ngspice

import math
import re
from dataclasses import dataclass

import numpy as np

from ifsense.devices import model, stage
from ifsense.devices import sweeps as sweep_files

BOUND_PCT = 0.1
POINT_TOLERANCE = 1e-9
LITERAL_DIGITS = 11
NAME = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")
# ngspice accepts a DC point once two Newton iterations agree within reltol (1e-3 by default),
# so a behavioural source may return the previous point's linear extrapolation, which alone
# reached the 0.1% bound. Tight tolerances force the second iteration at the swept bias.
SOLVER_OPTIONS = ".options reltol=1e-9 abstol=1e-18"
REGION_NAMES = {0: "sub-threshold", 1: "linear", 2: "saturation"}
TERMINALS = {"nmos": ("V(g,s)", "V(d,s)", "d s"), "pmos": ("V(s,g)", "V(s,d)", "s d")}


class PlaybackError(Exception):
    pass


@dataclass(frozen=True)
class Deviation:
    percent: float
    sweep: str
    vgs: float
    vds: float
    model_ids: float
    played_ids: float
    region: int

    def __str__(self):
        return (f"Vgs {self.vgs:g} V, Vds {self.vds:g} V ({self.sweep}, {REGION_NAMES[self.region]}): "
                f"model {self.model_ids:.6g} A, playback {self.played_ids:.6g} A")


def literal(value):
    """Write a double as a sum of two numbers of eleven significant digits each.

    ngspice keeps only eleven significant digits of a number in a B source expression, which
    moves a threshold by up to 5e-12 V. The remainder carries the rest, so the sum is the double.
    """
    high = f"{value:.{LITERAL_DIGITS - 1}e}"
    low = f"{value - float(high):+.{LITERAL_DIGITS - 1}e}"
    if float(high) + float(low) != value:
        raise PlaybackError(f"{value!r} cannot be written exactly as {high}{low}")
    return f"({high})" if float(low) == 0 else f"({high}{low})"


def _number(value, what):
    """Write a finite parameter exactly, refusing anything else."""
    if isinstance(value, bool) or not isinstance(value, (int, float, np.floating, np.integer)):
        raise PlaybackError(f"{what} is {value!r}, not a number")
    value = float(value)
    if not math.isfinite(value):
        raise PlaybackError(f"{what} is {value}, not a finite number")
    return literal(value)


def subckt_lines(name, params, polarity):
    """Write the piecewise model of the MOS DC notes as a subcircuit d g s b with one B source."""
    if not isinstance(name, str) or not NAME.match(name):
        raise PlaybackError(f"subcircuit name {name!r} is not a plain SPICE name")
    if polarity not in TERMINALS:
        raise PlaybackError(f"polarity {polarity!r} is neither nmos nor pmos")
    if not isinstance(params, model.Parameters):
        raise PlaybackError(f"{name}: the parameters are {type(params).__name__}, not model.Parameters")
    values = params.as_dict()
    number = {key: _number(value, f"{name}: parameter {key}") for key, value in values.items()}
    for key in ("gain", "ith", "alpha", "ec", "n", "length"):
        if values[key] <= 0:
            raise PlaybackError(f"{name}: parameter {key} is {values[key]!r}, where it must be positive")
    if values["temp"] <= -273.15:
        raise PlaybackError(f"{name}: temperature {values['temp']!r} C lies below absolute zero")

    # derived constants, taken from the model's own functions
    thermal = model.thermal_voltage(params.temp)
    ecl = _number(params.ec * params.length, f"{name}: Ec L")
    beta = _number(model.beta(params), f"{name}: beta")
    vt = _number(thermal, f"{name}: kT/q")
    weak_scale = _number(1 - np.exp(-model.VDS_LOW / thermal), f"{name}: weak scale")
    vds_low = _number(model.VDS_LOW, "50 mV")

    # magnitudes, with reverse drain bias clamped to zero because the model is written for Vds >= 0
    vgs_node, vds_node, nodes = TERMINALS[polarity]
    vds = f"max({vds_node},0)"
    vgt = f"({vgs_node}-({number['vth']}-{number['dibl']}*({vds}-{vds_low})))"

    # ngspice evaluates both arms of a ternary. Below threshold the strong-inversion arms take
    # an overdrive of 1 V, as the model does, and above it the weak exponent stops at zero overdrive.
    vgt_on = f"(({vgt}>0)?{vgt}:1)"
    vdsat = f"({ecl}*{vgt_on}/({number['alpha']}*{ecl}+{vgt_on}))"
    weak = (f"{number['ith']}*exp((min({vgt},0)-{number['voff']})/({number['n']}*{vt}))"
            f"*(1-exp(-{vds}/{vt}))/{weak_scale}")
    linear = f"{beta}*({vgt_on}-{number['alpha']}/2*{vds})*{vds}/(1+{vds}/{ecl})"
    saturated = (f"{beta}*{ecl}/2*({vgt_on}-{number['alpha']}*{vdsat})"
                 f"*(1+{number['lam']}*({vds}-{vdsat}))")
    expression = f"(({vgt}>0)?(({vds}<{vdsat})?({linear}):({saturated})):({weak}))"

    lines = [f".subckt {name} d g s b"]
    lines += [f"* {key} = {value!r}" for key, value in values.items()]
    lines.append(f"b1 {nodes} I = {expression}")
    lines.append(f".ends {name}")
    return lines


def subckt_name(key):
    return f"playback_{key}"


def check_points(key, played, stored):
    """Refuse a playback swept at other points than the PSP device."""
    pairs = {
        "Ids-Vgs at 50 mV": (played.lin_vgs, stored.lin_vgs),
        "Ids-Vgs at VDD": (played.sat_vgs, stored.sat_vgs),
        "Ids-Vds family drain": (played.family_vds, stored.family_vds),
        "Ids-Vds family gate levels": (played.family_vgs, stored.family_vgs),
    }
    for sweep, (mine, theirs) in pairs.items():
        mine, theirs = np.asarray(mine, float), np.asarray(theirs, float)
        if mine.shape != theirs.shape:
            raise PlaybackError(f"{key}: the playback {sweep} has {mine.size} points where PSP has {theirs.size}")
        shift = float(np.max(np.abs(mine - theirs))) if mine.size else 0.0
        if not shift <= POINT_TOLERANCE:
            raise PlaybackError(f"{key}: the playback {sweep} points differ from PSP's by {shift:.3g} V, "
                                f"more than {POINT_TOLERANCE:g} V")
    if played.family_ids.shape != stored.family_ids.shape:
        raise PlaybackError(f"{key}: the playback family holds {played.family_ids.shape} currents "
                            f"where PSP holds {stored.family_ids.shape}")


def run(found, corner, fits, stored, jobs, build):
    """Sweep each size's fitted model with the PSP decks; return {key: Sweeps} of the playback."""
    variants, levels = {}, {}
    for size in found:
        if size.key not in fits:
            raise PlaybackError(f"{size.key} at {corner.name}: no fit to play back")
        if size.key not in stored:
            raise PlaybackError(f"{size.key} at {corner.name}: no PSP sweeps to play back against")
        name = subckt_name(size.key)
        lines = subckt_lines(name, fits[size.key].params, size.polarity)
        variants[size.key] = {"model": name, "instance": "", "extra": [SOLVER_OPTIONS, *lines]}
        levels[size.key] = [float(level) for level in stored[size.key].family_vgs]

    # sweep with the very decks of the PSP device
    curves = stage.gate_sweeps(found, corner, jobs, build, variants=variants, desc="Playback Ids-Vgs")
    families = stage.drain_sweeps(found, corner, levels, jobs, build, variants=variants, desc="Playback Ids-Vds")

    played = {}
    for size in found:
        (lin_vgs, lin_ids), (sat_vgs, sat_ids) = curves[size.key]
        family_vds, family_ids = families[size.key]
        played[size.key] = sweep_files.Sweeps(
            lin_vgs=lin_vgs, lin_ids=lin_ids, sat_vgs=sat_vgs, sat_ids=sat_ids,
            family_vgs=np.array(levels[size.key]), family_vds=family_vds, family_ids=family_ids,
        )
        check_points(f"{size.key} at {corner.name}", played[size.key], stored[size.key])
    return played


def supply(played):
    """Read VDD off the ends of the gate and drain sweeps, which must agree."""
    ends = {"Ids-Vgs at 50 mV": played.lin_vgs, "Ids-Vgs at VDD": played.sat_vgs, "Ids-Vds family": played.family_vds}
    last = {sweep: float(values[-1]) for sweep, values in ends.items() if len(values)}
    if len(last) != len(ends):
        raise PlaybackError("the playback holds an empty sweep")
    vdd = last["Ids-Vgs at VDD"]
    if any(abs(value - vdd) > POINT_TOLERANCE for value in last.values()):
        raise PlaybackError(f"the sweeps end at different voltages, so VDD is unknown: {last}")
    return vdd


def _labelled_points(played, vdd):
    vgs, vds, ids = played.points(vdd, model.VDS_LOW)
    labels = ["Ids-Vgs at 50 mV"] * len(played.lin_vgs) + ["Ids-Vgs at VDD"] * len(played.sat_vgs)
    for level in played.family_vgs:
        labels += [f"Ids-Vds at Vgs {level:g} V"] * len(played.family_vds)
    return vgs, vds, ids, labels


def deviations(params, played, vdd=None):
    """Return {region: Deviation}, the worst relative deviation of the playback from the model in each region."""
    vdd = supply(played) if vdd is None else vdd
    vgs, vds, ids, labels = _labelled_points(played, vdd)
    if not np.all(np.isfinite(ids)):
        raise PlaybackError("the playback holds a current that is not finite")
    expected = model.current(params, vgs, vds)
    if not np.all(np.isfinite(expected)):
        raise PlaybackError("the model gives a current that is not finite at a swept point")
    region = model.regions(params, vgs, vds)
    gap = np.abs(ids - expected)

    # A zero model current matches only a zero playback current
    with np.errstate(divide="ignore", invalid="ignore"):
        percent = np.where(expected != 0, gap / np.abs(expected) * 100, np.where(gap == 0, 0.0, np.inf))

    found = {}
    for name in REGION_NAMES:
        where = np.flatnonzero(region == name)
        if where.size == 0:
            continue
        index = int(where[np.argmax(percent[where])])
        found[name] = Deviation(
            percent=float(percent[index]), sweep=labels[index], vgs=float(vgs[index]), vds=float(vds[index]),
            model_ids=float(expected[index]), played_ids=float(ids[index]), region=name,
        )
    return found


def compare(params, played, vdd=None):
    """Return (percent, Deviation), the worst relative deviation of the playback from the model and its point."""
    found = deviations(params, played, vdd)
    if not found:
        raise PlaybackError("the playback holds no swept point")
    worst = max(found.values(), key=lambda deviation: deviation.percent)
    return worst.percent, worst


def within(deviation_pct):
    return bool(deviation_pct <= BOUND_PCT)
