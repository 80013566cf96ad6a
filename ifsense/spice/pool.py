# Worker pool and result cache

import fcntl
import hashlib
import os
import shutil
from functools import lru_cache
from pathlib import Path

import joblib
from tqdm import tqdm

from ifsense import kit
from ifsense.spice import runner

BUILD = kit.ROOT / "build"
CACHE_VARIABLE = "IFSENSE_CACHE"


class CacheError(Exception):
    pass


class DecksFailed(Exception):
    def __init__(self, failures):
        self.failures = failures
        lines = [f"{len(failures)} deck(s) failed:"] + [f"  {label}: {message}" for label, message in failures]
        super().__init__("\n".join(lines))


@lru_cache(maxsize=None)
def memory(location):
    return joblib.Memory(location=location, verbose=0)


def _cached(location):
    return memory(location).cache(runner.run, ignore=["folder"])


def cache_folder(build=BUILD):
    """The deck cache: the folder that IFSENSE_CACHE names, or else BUILD/cache.

    Signoff builds each fault in a copy of the project, and the variable lets those builds share the
    cache of the project that runs CI.
    """
    value = os.environ.get(CACHE_VARIABLE)
    if value is None:
        return Path(build) / "cache"
    path = Path(value)
    if not path.is_absolute():
        raise CacheError(f"{CACHE_VARIABLE}={value!r} is not an absolute folder")
    if not path.parent.is_dir():
        raise CacheError(f"{CACHE_VARIABLE}={value!r}: the folder {path.parent} does not exist")
    if path.exists() and not path.is_dir():
        raise CacheError(f"{CACHE_VARIABLE}={value!r} is a file, not a folder")
    return path


def _task(label, text, build, cache=None):
    """Run or recall one deck in this worker's own run folder.

    Signoff builds its planted faults side by side, and two builds can ask for the same deck at
    once. A lock on the deck's text in the cache folder lets one of them run it while the other
    waits and then recalls it.
    """
    cache = Path(cache or cache_folder(build))
    cached = _cached(str(cache))
    folder = Path(build) / "runs" / f"worker{os.getpid()}"
    locks = cache / "locks"
    locks.mkdir(parents=True, exist_ok=True)
    with open(locks / f"{hashlib.sha256(text.encode()).hexdigest()}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        hit = cached.check_call_in_cache(text, None)
        try:
            result = cached(text, folder)
        except runner.RunError as error:
            return label, None, str(error), hit
        except kit.KitError as error:
            return label, None, str(error), hit
    return label, result, None, hit


def run_decks(decks, jobs=None, desc="decks", build=BUILD, keep_going=False):
    """Run (label, text) pairs on a pool; raise after all ran if any failed.

    With keep_going the failures are returned beside the results, as (label, message) pairs, for a
    caller that runs a failed deck again in another form.
    """
    decks = list(decks)
    jobs = jobs or os.cpu_count() or 1
    cache = str(cache_folder(build))
    runs = Path(build) / "runs"
    if runs.exists():
        shutil.rmtree(runs)
    runs.mkdir(parents=True)
    results, failures, cached = {}, [], 0
    calls = (joblib.delayed(_task)(label, text, str(build), cache) for label, text in decks)
    outcome = joblib.Parallel(n_jobs=jobs, backend="loky", return_as="generator_unordered")(calls)
    with tqdm(total=len(decks), desc=desc, unit="deck", mininterval=0.5) as bar:
        for label, result, error, hit in outcome:
            cached += bool(hit)
            if error is None:
                results[label] = result
            else:
                failures.append((label, error))
            bar.set_postfix(done=len(results), cached=cached, failed=len(failures), refresh=False)
            bar.update()
    if keep_going:
        return results, sorted(failures)
    if failures:
        raise DecksFailed(sorted(failures))
    return results
