# Shared fixtures of the unit tests

import pytest


@pytest.fixture(autouse=True)
def own_deck_cache(monkeypatch):
    """Keep each test's decks in the cache of the build folder it names. make test sets IFSENSE_CACHE
    for the fault builds, and a test that names a build folder of its own must not share that cache."""
    monkeypatch.delenv("IFSENSE_CACHE", raising=False)
