# Trial logs of the setup and hold searches and the written value

import math
import re

CRITERIA = ("passfail", "pushout")
PREFIXES = {"passfail": "f", "pushout": "o"}
# Trials of a deck that resumes a search whose bracket did not close carry this prefix as well
RESUMED = "w"
# Offsets are printed as counts of this lattice step, which is also the final bracket width
RESOLUTION = 0.25e-12
FIELDS = ("offset", "passfail", "pushout", "delay", "low", "high")
# Trials of a deck that sweeps the band of a log that is not monotone carry this prefix, and those of
# a deck that checks a point by two trials a criterion this one
SWEPT = "b"
CHECKED = "c"
TRIAL = re.compile(rf"^(r|a|s\d+|w?[fo]\d+|{SWEPT}\d+|{CHECKED}\d+)$")
# A log whose passes below its greatest failing trial lie within BAND_STEPS lattice steps of it is
# swept at every offset of that band and BAND_ABOVE steps above, and written from the sweep. Close to
# metastability the outcomes of the latch and the flip-flops flip over a step or two.
BAND_STEPS = 2
BAND_ABOVE = 4


class SearchError(Exception):
    pass


class Band(SearchError):
    """A log that is not monotone within BAND_STEPS of its greatest failing trial and is not swept
    yet: every lattice count from low to high must be run."""

    def __init__(self, message, low, high):
        super().__init__(message)
        self.low, self.high = low, high


def trial_log(figures, where):
    """Trials of a search deck, one dict each, from its printed figures."""
    names = sorted({name.rsplit("_", 1)[0] for name in figures if name.rsplit("_", 1)[-1] in FIELDS})
    trials = []
    for name in names:
        if not TRIAL.match(name):
            raise SearchError(f"{where}: garbled trial name {name!r}")
        try:
            trial = {field: figures[f"{name}_{field}"] for field in FIELDS}
        except KeyError as missing:
            raise SearchError(f"{where}: trial {name} has no {missing.args[0]}") from None
        for criterion in CRITERIA:
            if trial[criterion] not in (0.0, 1.0):
                raise SearchError(f"{where}: trial {name} has outcome {trial[criterion]} under {criterion}")
        if not all(math.isfinite(value) for value in trial.values()):
            raise SearchError(f"{where}: trial {name} holds a value that is not finite")
        if trial["offset"] != round(trial["offset"]):
            raise SearchError(f"{where}: trial {name} has offset {trial['offset']}, not a whole count of lattice steps")
        trial["offset"] = round(trial["offset"]) * RESOLUTION
        trials.append({"name": name, **trial})
    if not trials:
        raise SearchError(f"{where}: the log holds no trial")
    return trials


def edges(trials, criterion, where):
    """The greatest failing and the least passing offset of a log whose outcomes are monotone in the
    offset: every failing trial lies below every passing one. The two need not be one step apart."""
    failing = [trial["offset"] for trial in trials if trial[criterion] == 0.0]
    passing = [trial["offset"] for trial in trials if trial[criterion] == 1.0]
    if not failing or not passing:
        raise SearchError(f"{where}: the {criterion} bracket is not closed ({len(failing)} failing and "
                          f"{len(passing)} passing trials)")
    greatest, least = max(failing), min(passing)
    if greatest >= least:
        raise SearchError(f"{where}: {criterion} outcomes are not monotone in the offset (a failure at "
                          f"{greatest:.4g} s lies above a pass at {least:.4g} s)")
    return greatest, least


def _count(offset):
    return round(offset / RESOLUTION)


def band(trials, criterion, where):
    """The lattice counts of the lowest pass at or below the greatest failing trial and of that trial,
    or None where the outcomes are monotone. A band wider than BAND_STEPS fails."""
    failing = [trial["offset"] for trial in trials if trial[criterion] == 0.0]
    passing = [trial["offset"] for trial in trials if trial[criterion] == 1.0]
    if not failing or not passing:
        raise SearchError(f"{where}: the {criterion} bracket is not closed ({len(failing)} failing and "
                          f"{len(passing)} passing trials)")
    greatest = _count(max(failing))
    below = [_count(offset) for offset in passing if _count(offset) <= greatest]
    if not below:
        return None
    lowest = min(below)
    if greatest - lowest > BAND_STEPS:
        raise SearchError(f"{where}: {criterion} outcomes are not monotone over {greatest - lowest} lattice steps, "
                          f"more than the {BAND_STEPS} of a band (a pass at {lowest * RESOLUTION:.4g} s lies below a "
                          f"failure at {greatest * RESOLUTION:.4g} s)")
    return lowest, greatest


def band_width(trials, criterion, where):
    """The width in seconds of a log's band, from its lowest pass below the greatest failing trial to
    that trial, and 0 where the outcomes are monotone."""
    found = band(trials, criterion, where)
    return 0.0 if found is None else (found[1] - found[0]) * RESOLUTION


def boundary(trials, criterion, where):
    """The greatest failing and the least passing offset of a validated log.

    The outcomes must be monotone in the offset and the two one lattice step apart, or else not
    monotone only within a band of BAND_STEPS below the greatest failing trial, every lattice offset
    of which and BAND_ABOVE steps above it the log holds. The boundary of a swept band lies above its
    greatest failing trial, wherever a bisection landed in it, and a band not swept yet raises Band.
    Seeds and refinement read this, never the written value.
    """
    found = band(trials, criterion, where)
    if found is not None:
        lowest, greatest = found
        counts = {_count(trial["offset"]) for trial in trials}
        wanted = range(lowest, greatest + BAND_ABOVE + 1)
        if not all(count in counts for count in wanted):
            raise Band(f"{where}: {criterion} outcomes are not monotone within {greatest - lowest} lattice steps of "
                       f"the boundary (a pass at {lowest * RESOLUTION:.4g} s, a failure at "
                       f"{greatest * RESOLUTION:.4g} s), and the band is not swept", wanted[0], wanted[-1])
        return greatest * RESOLUTION, (greatest + 1) * RESOLUTION
    greatest, least = edges(trials, criterion, where)
    if least - greatest > RESOLUTION * (1 + 1e-6):
        raise SearchError(f"{where}: the {criterion} bracket is not closed ({least - greatest:.3g} s wide, "
                          f"above {RESOLUTION:.3g} s)")
    return greatest, least


def pick(trials, criterion, where):
    """The written constraint: the greatest failing offset plus the final bracket width."""
    greatest, least = boundary(trials, criterion, where)
    width = least - greatest
    failing = [trial["offset"] for trial in trials if trial[criterion] == 0.0]
    return max(failing) + width


def check_outcomes(trials, windows, where):
    """Whether, for each criterion, the trial at the low count of its window (lattice counts) failed
    and the one at the high count passed, as (low failed, high passed)."""
    outcomes = {}
    for trial in trials:
        count = round(trial["offset"] / RESOLUTION)
        for criterion in CRITERIA:
            outcomes[(criterion, count)] = trial[criterion]
    found = {}
    for criterion, (low, high) in windows.items():
        for count in (low, high):
            if (criterion, count) not in outcomes:
                raise SearchError(f"{where}: the check ran no trial at lattice count {count} for {criterion}")
        found[criterion] = (outcomes[(criterion, low)] == 0.0, outcomes[(criterion, high)] == 1.0)
    return found
