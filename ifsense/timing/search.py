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
TRIAL = re.compile(r"^(r|a|s\d+|w?[fo]\d+)$")


class SearchError(Exception):
    pass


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


def boundary(trials, criterion, where):
    """The greatest failing and the least passing offset of a validated log.

    The outcomes must be monotone in the offset and the two one lattice step apart. Seeds and
    refinement read this, never the written value.
    """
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
