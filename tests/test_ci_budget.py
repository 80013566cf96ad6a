# Tests of the CI budget judged by .ci/budget

import shutil
import subprocess

import pytest

from ifsense import kit

BUDGET = kit.ROOT / ".ci" / "budget"
ROW = "miss:ci-budget:core-minutes  .ci/run counted 101.1 core-minutes in a run\n"
OTHER = "unbuilt:4:drift  not built yet at all\n"


def judge(tmp_path, times, rows=(OTHER,)):
    """Run .ci/budget on a times file in a project folder whose signoff/pending holds rows."""
    project = tmp_path / "project"
    (project / "signoff").mkdir(parents=True, exist_ok=True)
    (project / "signoff" / "pending").write_text("".join(rows))
    shutil.copy(BUDGET, project / "budget")
    times_file = project / "times.txt"
    if times is not None:
        times_file.write_text(times)
    done = subprocess.run(["bash", "budget", "times.txt"], cwd=project, capture_output=True, text=True)
    print(done.stdout)
    return done.returncode, done.stdout


def minutes(value):
    """The times builtin's output for children that used `value` core-minutes, split over user and system."""
    user = value - 0.5
    return f"0m0.010s 0m0.004s\n{int(user)}m{(user - int(user)) * 60:.3f}s 0m30.000s\n"


@pytest.mark.parametrize("used, status, said", [
    (99.9, 0, "kept under the budget of 100"),
    (100.0, 1, "used 100.0 core-minutes, not under the budget of 100"),
    (46.0, 0, "kept under the budget of 100"),
])
def test_a_run_just_under_and_at_the_budget(tmp_path, used, status, said):
    code, out = judge(tmp_path, minutes(used))
    assert code == status
    assert f"core-minutes used by this run: {used:.1f}" in out and said in out


@pytest.mark.parametrize("used", [60.0, 99.9, 100.0, 105.2])
def test_a_budget_row_of_the_pending_list_changes_no_verdict(tmp_path, used):
    without = judge(tmp_path, minutes(used), [OTHER])
    listed = judge(tmp_path, minutes(used), [ROW, OTHER])
    assert without == listed


def test_the_reading_adds_user_and_system_time_of_the_children(tmp_path):
    code, out = judge(tmp_path, "0m59.000s 0m1.000s\n95m30.000s 4m30.000s\n")
    assert (code, "core-minutes used by this run: 100.0" in out) == (1, True)


@pytest.mark.parametrize("times, said", [
    (None, "times file"),
    ("0m0.010s 0m0.004s\n", "could not be read"),
    ("0m0.010s 0m0.004s\n95 minutes 4m30.000s\n", "could not be read"),
    ("", "could not be read"),
])
def test_a_missing_or_garbled_times_file_fails(tmp_path, times, said):
    code, out = judge(tmp_path, times)
    assert code == 1
    assert said in out
