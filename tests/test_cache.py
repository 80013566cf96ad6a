# Tests of the deck cache that IFSENSE_CACHE names

import concurrent.futures
import time

import pytest

from ifsense.spice import pool
from tests.test_runner import case


def test_the_cache_lies_in_the_build_folder_by_default(tmp_path):
    assert pool.cache_folder(tmp_path / "build") == tmp_path / "build" / "cache"


def test_the_variable_names_the_cache_of_every_build_folder(tmp_path, monkeypatch):
    monkeypatch.setenv("IFSENSE_CACHE", str(tmp_path / "shared"))
    assert pool.cache_folder(tmp_path / "build") == tmp_path / "shared"


@pytest.mark.parametrize("value, message", [("build/cache", "'build/cache' is not an absolute folder"),
                                            ("", "'' is not an absolute folder"),
                                            ("/no/such/folder/cache", "the folder /no/such/folder does not exist")])
def test_a_relative_or_orphaned_cache_fails_before_any_deck_runs(tmp_path, monkeypatch, value, message):
    monkeypatch.setenv("IFSENSE_CACHE", value)
    with pytest.raises(pool.CacheError) as failed:
        pool.run_decks([("divider", case("resistor_divider.sp"))], jobs=1, build=tmp_path)
    print(failed.value)
    assert message in str(failed.value) and "\n" not in str(failed.value)
    assert not (tmp_path / "runs").exists()


def test_two_build_folders_share_the_decks_of_one_cache(tmp_path, monkeypatch):
    monkeypatch.setenv("IFSENSE_CACHE", str(tmp_path / "shared"))
    text = case("resistor_divider.sp")
    first = pool.run_decks([("divider", text)], jobs=1, build=tmp_path / "project")
    assert pool._cached(str(tmp_path / "shared")).check_call_in_cache(text, None)
    assert not (tmp_path / "project" / "cache").exists()

    # recall in a second build folder, whose runs stay its own
    label, result, error, hit = pool._task("divider", text, str(tmp_path / "copy"))
    assert hit and error is None and result == first["divider"]
    assert pool.run_decks([("divider", text)], jobs=1, build=tmp_path / "copy") == first
    assert (tmp_path / "copy" / "runs").is_dir() and not (tmp_path / "copy" / "cache").exists()


def test_two_builds_that_ask_for_one_deck_at_once_run_it_once(tmp_path, monkeypatch):
    ran = []

    def slow_run(text, folder):
        ran.append(folder)
        time.sleep(1.0)
        return {"figures": {"v": 1.0}, "tables": {}, "cpu": 0.5}

    # two threads stand in for two fault builds, each in its own build folder
    monkeypatch.setattr(pool.runner, "run", slow_run)
    shared = tmp_path / "shared"
    with concurrent.futures.ThreadPoolExecutor(2) as threads:
        found = list(threads.map(lambda build: pool._task("deck", "* one deck\n.end\n", str(build), shared),
                                 [tmp_path / "first", tmp_path / "second"]))
    print(found)
    assert len(ran) == 1
    assert sorted(hit for _, _, _, hit in found) == [False, True]
    assert all(result == {"figures": {"v": 1.0}, "tables": {}, "cpu": 0.5} for _, result, _, _ in found)
