# Tests of the CI budget judged by .ci/budget

import subprocess

import pytest

from ifsense import kit

BUDGET = kit.ROOT / ".ci" / "budget"
ROW = "miss:ci-budget:core-minutes                            .ci/run counted 101.1 core-minutes\n"
OTHER = "unbuilt:4:drift                                        not built yet\n"


def judge(tmp_path, times, rows):
    times_file, pending = tmp_path / "times.txt", tmp_path / "pending"
    if times is not None:
        times_file.write_text(times)
    if rows is not None:
        pending.write_text("key reason\n" + "".join(rows))
    done = subprocess.run(["bash", str(BUDGET), str(times_file), str(pending)], capture_output=True, text=True)
    print(done.stdout)
    return done.returncode, done.stdout


def minutes(value):
    """The times builtin's output for children that used `value` core-minutes, split over user and system."""
    user = value - 0.5
    return f"0m0.010s 0m0.004s\n{int(user)}m{(user - int(user)) * 60:.3f}s 0m30.000s\n"


@pytest.mark.parametrize("used, rows, status, said", [
    (99.9, [OTHER], 0, "core-minutes used by this run: 99.9"),
    (100.0, [OTHER], 1, "holds no miss:ci-budget:core-minutes row"),
    (100.0, [ROW, OTHER], 0, "as miss:ci-budget:core-minutes"),
    (91.0, [ROW], 0, "row of"),
    (90.9, [ROW], 1, "must go"),
    (60.0, [OTHER], 0, "core-minutes used by this run: 60.0"),
])
def test_the_budget_and_the_row_just_inside_and_past_each_limit(tmp_path, used, rows, status, said):
    code, out = judge(tmp_path, minutes(used), rows)
    assert code == status
    assert said in out


def test_the_reading_adds_user_and_system_time_of_the_children(tmp_path):
    code, out = judge(tmp_path, "0m59.000s 0m1.000s\n95m30.000s 4m30.000s\n", [OTHER])
    assert (code, "core-minutes used by this run: 100.0" in out) == (1, True)


@pytest.mark.parametrize("times, rows, said", [
    (None, [OTHER], "times file"),
    ("0m0.010s 0m0.004s\n", [OTHER], "could not be read"),
    ("0m0.010s 0m0.004s\n95 minutes 4m30.000s\n", [OTHER], "could not be read"),
    (minutes(50.0), None, "pending list"),
])
def test_a_missing_or_garbled_input_fails(tmp_path, times, rows, said):
    code, out = judge(tmp_path, times, rows)
    assert code == 1
    assert said in out
