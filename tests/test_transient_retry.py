# A trial whose transient ngspice stops short of the judged window's end runs again at a smaller step

import re

import pytest

from ifsense.spice import runner
from ifsense.timing import search, search_deck
from tests.test_judge_confirm import LOAD, searched

# A check point of sg13g2_dfrbpq_1 D hold fall at tt, and a trial next to its boundary from time zero
# whose transient at 5 ps stopped with "Timestep too small" where the clock ramp ends (table bench of
# commit e84d364), on the timing of the point's full scan
CONSTRAINED, RELATED = 1.5741e-9, 2.1963e-9
OFFSET = -4096
RETRY_LINES = re.compile(r"^if time\[length\(time\) - 1\] < \S+\n  echo \"retry: tran \S+ \S+\"\n  tran \S+ \S+\nend\n",
                         re.M)


@pytest.fixture(scope="module")
def deck():
    corner, header, found, netlist, point = searched("sg13g2_dfrbpq_1", "Q", "D", "hold_rising", "fall")
    text, _ = search_deck.render(found, netlist, corner, header, point, CONSTRAINED, RELATED, LOAD, check=(OFFSET,))
    return text, point


def test_every_transient_of_the_deck_is_followed_by_a_retry_at_each_smaller_step(deck):
    text, _ = deck
    transients = re.findall(r"^tran (\S+) (\S+)$", text, re.M)
    retries = re.findall(r"^  tran (\S+) (\S+)$", text, re.M)
    assert len(transients) == 2 and {step for step, _ in transients} == {search_deck.MAX_STEP}
    assert [step for step, _ in retries] == list(search_deck.RETRY_STEPS) * len(transients)
    assert {stop for _, stop in retries} == {stop for _, stop in transients}
    assert len(RETRY_LINES.findall(text)) == 2 * len(transients)


def test_the_trial_that_stopped_short_runs_through_at_a_smaller_step(deck, tmp_path):
    text, point = deck
    done = runner.run(text, tmp_path / "retried")
    log = (tmp_path / "retried" / "deck.log").read_text()
    print("\n".join(line for line in log.splitlines() if line.startswith("retry:") or "Timestep too small" in line))
    assert "retry: tran 2p " in log and "Timestep too small" in log
    trials = {trial["name"]: trial for trial in search.trial_log(done["figures"], point.judge)}
    assert trials[f"{search.CHECKED}0"]["offset"] == pytest.approx(OFFSET * search.RESOLUTION, rel=1e-9, abs=0)
    assert trials[f"{search.CHECKED}0"]["passfail"] in (0.0, 1.0)


def test_the_same_trial_without_its_retries_fails(deck, tmp_path):
    text, _ = deck
    bare = RETRY_LINES.sub("", text)
    assert "retry:" not in bare
    with pytest.raises(runner.RunError, match="ngspice exited with 1|did not converge|measure q_end failed"):
        runner.run(bare, tmp_path / "bare")
