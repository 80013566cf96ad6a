# Runner, deck and pool tests

import os
from pathlib import Path

import jinja2
import pytest

from ifsense.spice import deck, pool, runner

CASES = Path(__file__).resolve().parent / "cases"


def case(name):
    return (CASES / name).read_text()


def run_case(name, folder):
    return runner.run(case(name), folder)


def test_declared_failed_measure_is_accepted(tmp_path):
    result = run_case("declared_failed_measure.sp", tmp_path / "run")
    assert result["figures"] == {"half": pytest.approx(5e-10, rel=1e-6, abs=0)}


def test_undeclared_failed_measure_raises(tmp_path):
    with pytest.raises(runner.RunError, match="measure never failed and is not declared"):
        run_case("undeclared_failed_measure.sp", tmp_path / "run")


def test_stale_vector_is_never_read(tmp_path):
    # leave a table in the run folder
    folder = tmp_path / "run"
    written = run_case("table_written.sp", folder)
    assert written["tables"]["sweep.dat"]["v(out)"] == pytest.approx((0, 0.125, 0.25, 0.375, 0.5))
    with pytest.raises(runner.RunError, match="sweep.dat: the deck wrote no such table"):
        run_case("table_not_written.sp", folder)

    # reset the sentinel before each trial
    figures = run_case("sentinel_before_each_run.sp", folder)["figures"]
    assert figures == {"first": pytest.approx(5e-10, rel=1e-6, abs=0), "second": -1.0}

    # show the stale value a single sentinel leaves
    stale = run_case("sentinel_once.sp", folder)["figures"]
    assert stale["second"] == stale["first"]


def test_missing_figure_raises(tmp_path):
    with pytest.raises(runner.RunError, match="figures missing from the log: gain"):
        run_case("missing_figure.sp", tmp_path / "run")


def test_garbled_figure_raises(tmp_path):
    with pytest.raises(runner.RunError, match="figure gain is garbled"):
        run_case("garbled_figure.sp", tmp_path / "run")


def test_repeated_figure_raises(tmp_path):
    with pytest.raises(runner.RunError, match="figure gain is printed twice"):
        run_case("repeated_figure.sp", tmp_path / "run")


def test_nonfinite_figure_raises(tmp_path):
    with pytest.raises(runner.RunError, match="figure gain is not finite: -inf"):
        run_case("nonfinite_figure.sp", tmp_path / "run")


def test_ngspice_missing_raises(tmp_path, monkeypatch):
    empty = tmp_path / "bin"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    with pytest.raises(runner.NgspiceMissing, match="ngspice is not on PATH"):
        run_case("resistor_divider.sp", tmp_path / "run")


@pytest.mark.parametrize("name, message", [
    ("unknown_model.sp", "ngspice exited with 1"),
    ("control_error.sp", "ngspice error"),
])
def test_ngspice_error_raises(tmp_path, name, message):
    with pytest.raises(runner.RunError, match=message):
        run_case(name, tmp_path / "run")


def test_kit_models_load(tmp_path):
    folder = tmp_path / "run"
    figures = run_case("kit_nmos_currents.sp", folder)["figures"]
    print(f"kit nMOS at tt: ion {figures['ion']:.4g} A, ioff {figures['ioff']:.4g} A")
    assert (folder / ".spiceinit").read_text().endswith("\nset num_threads=1\n")
    assert 0 < figures["ioff"] < figures["ion"] / 1e3


def test_undefined_template_name_raises(tmp_path):
    (tmp_path / "gain.sp").write_text("* gain of {{ name }}\nr1 in out {{ value }}\n.end\n")
    text = deck.render("gain.sp", folder=tmp_path, name="divider", value="1k")
    assert text.splitlines()[0] == "* gain of divider"
    with pytest.raises(jinja2.UndefinedError, match="value"):
        deck.render("gain.sp", folder=tmp_path, name="divider")


def test_pool_reports_every_failed_deck(tmp_path, monkeypatch):
    good, bad = case("resistor_divider.sp"), case("undeclared_failed_measure.sp")
    with pytest.raises(pool.DecksFailed) as failed:
        pool.run_decks([("bad", bad), ("good", good)], jobs=2, build=tmp_path)
    assert [label for label, _ in failed.value.failures] == ["bad"]
    assert "measure never failed" in str(failed.value)

    # recall in this process without ngspice: the good deck ran to the end and was cached, the bad one was not
    empty = tmp_path / "bin"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    assert pool.run_decks([("good", good)], jobs=1, build=tmp_path)["good"]["figures"] == {"gain": 0.25}
    with pytest.raises(pool.DecksFailed, match="ngspice is not on PATH"):
        pool.run_decks([("bad", bad)], jobs=1, build=tmp_path)


def test_cache_hits_on_same_text(tmp_path, monkeypatch):
    text = case("resistor_divider.sp")
    cached = pool._cached(str(tmp_path / "cache"))
    assert not cached.check_call_in_cache(text, None)
    first = pool.run_decks([("divider", text)], jobs=1, build=tmp_path)
    assert first["divider"]["figures"] == {"gain": 0.25}
    assert cached.check_call_in_cache(text, None)

    # recall without ngspice on PATH
    empty = tmp_path / "bin"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    assert pool.run_decks([("divider", text)], jobs=1, build=tmp_path) == first
    label, result, error, hit = pool._task("divider", text, str(tmp_path))
    assert (result, error, hit) == (first["divider"], None, True)


def test_a_measure_between_crossings_or_over_an_interval_gives_its_value():
    declared = runner.Declared(("delay", "charge"), (), ())
    log = ("delay               =  1.374710e-09 targ=  1.548421e-08 trig=  1.410950e-08\n"
           "charge              =  -2.1e-15 from=  6.000000e-09 to=  7.500000e-09\n")
    assert runner.check_log(log, declared) == {"delay": 1.37471e-09, "charge": -2.1e-15}


def test_a_figure_followed_by_other_text_is_not_read():
    declared = runner.Declared(("delay",), (), ())
    with pytest.raises(runner.RunError, match="missing"):
        runner.check_log("delay = 1.0e-9 at= 2e-9 extra\n", declared)


STOPPED = 'doAnalyses: TRAN:  Timestep too small; time = {time}, timestep = 6.25e-23: trouble with node "vsupply#branch"\n'


def test_a_transient_stopped_at_its_stop_time_is_read():
    # the message and stop time of a search deck of sg13g2_sdfbbp_1 at tt, whose 32 outcomes and delays
    # were the same with the stop 10.5 ps earlier, where ngspice printed no such message
    declared = runner.declarations("*@ figures: delay\ntran 50p 2.03435e-08\n")
    assert declared.stops == (2.03435e-08,)
    assert runner.check_log("delay = 1e-10\n" + STOPPED.format(time="2.03435e-08"), declared) == {"delay": 1e-10}


def test_a_transient_stopped_before_its_stop_time_fails():
    declared = runner.declarations("*@ figures: delay\ntran 50p 2.03435e-08\n")
    for time in ("2.03434e-08", "1.0e-08", "2.03436e-08"):
        with pytest.raises(runner.RunError, match="did not converge"):
            runner.check_log("delay = 1e-10\n" + STOPPED.format(time=time), declared)


def test_a_garbled_stop_message_or_a_deck_without_tran_fails():
    declared = runner.declarations("*@ figures: delay\ntran 50p 2.03435e-08\n")
    with pytest.raises(runner.RunError, match="did not converge"):
        runner.check_log("delay = 1e-10\n" + STOPPED.format(time="2.03435e-08x"), declared)
    bare = runner.declarations("*@ figures: delay\n")
    assert bare.stops == ()
    with pytest.raises(runner.RunError, match="did not converge"):
        runner.check_log("delay = 1e-10\n" + STOPPED.format(time="2.03435e-08"), bare)


def test_stop_times_with_a_suffix_are_read_in_seconds():
    declared = runner.declarations("tran 0.01n 12n\ntran 50p 3e-09\n.tran 1p 5p\n")
    assert declared.stops == pytest.approx((3e-09, 1.2e-08), rel=1e-9, abs=0)


# what ngspice prints after a stop at the stop time in batch mode, as in a search deck of
# sg13g2_dfrbpq_1 at tt (D hold rise, slews 1.263 and 2.5074 ns) whose last transient stopped so
AFTER_STOP = ("\n\ntran simulation(s) aborted\nError: incomplete or empty netlist\n"
              '       or no ".plot", ".print", or ".fourier" lines in batch mode;\nno simulations run!\n')


def test_the_lines_after_a_stop_at_the_stop_time_are_read_past():
    declared = runner.declarations("*@ figures: delay\ntran 5p 1.4481e-08\n")
    log = STOPPED.format(time="1.4481e-08") + AFTER_STOP + "delay = 1e-10\n"
    assert runner.check_log(log, declared) == {"delay": 1e-10}
    assert runner.stopped_only(log, declared)


def test_the_same_lines_without_a_stop_or_out_of_order_fail():
    declared = runner.declarations("*@ figures: delay\ntran 5p 1.4481e-08\n")
    with pytest.raises(runner.RunError, match="ngspice error: Error: incomplete or empty netlist"):
        runner.check_log("delay = 1e-10\n" + AFTER_STOP, declared)
    swapped = AFTER_STOP.replace("tran simulation(s) aborted\n", "").replace("no simulations run!\n",
                                                                             "no simulations run!\ntran simulation(s) aborted\n")
    with pytest.raises(runner.RunError, match="ngspice error"):
        runner.check_log(STOPPED.format(time="1.4481e-08") + swapped + "delay = 1e-10\n", declared)


def test_an_exit_status_is_let_pass_only_after_a_stop_at_the_stop_time_alone():
    declared = runner.declarations("*@ figures: delay\ntran 5p 1.4481e-08\n")
    assert not runner.stopped_only("delay = 1e-10\n", declared)
    early = STOPPED.format(time="1.0e-08") + STOPPED.format(time="1.4481e-08")
    assert not runner.stopped_only(early, declared)
    assert not runner.stopped_only(STOPPED.format(time="1.4481e-08") + "singular matrix\n", declared)


@pytest.mark.parametrize("status, read", [(1, True), (2, False)])
def test_a_deck_whose_last_transient_stops_at_its_stop_time_is_read(tmp_path, monkeypatch, status, read):
    fake = tmp_path / "bin"
    fake.mkdir()
    log = STOPPED.format(time="1.4481e-08") + AFTER_STOP + "delay = 1e-10\n"
    script = fake / "ngspice"
    script.write_text(f"#!/bin/sh\ncat <<'END'\n{log}END\nexit {status}\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{fake}:{os.environ['PATH']}")
    deck_text = "* stopped\n*@ figures: delay\ntran 5p 1.4481e-08\n"
    if read:
        assert runner.run(deck_text, tmp_path / "run")["figures"] == {"delay": 1e-10}
    else:
        with pytest.raises(runner.RunError, match="ngspice exited with 2"):
            runner.run(deck_text, tmp_path / "run")


# A stop short of the stop time, as ngspice printed it for a trial of sg13g2_dfrbpq_1 D hold fall at tt
# (slews 1.5741 and 2.1963 ns) whose clock ramp ends at 11.93425 ns, and the line that the search deck
# prints before it runs that transient again at a smaller step
SHORT = STOPPED.format(time="1.19342e-08") + "\n\ntran simulation(s) aborted\n"
RETRIED = "retry: tran 2p 1.82695e-08\n"
DECK = "*@ figures: delay\ntran 5p 1.82695e-08\nif time[length(time) - 1] < 1.81695e-08\n  tran 2p 1.82695e-08\nend\n"


def test_a_stop_short_of_the_stop_time_passes_where_the_deck_ran_it_again():
    declared = runner.declarations(DECK)
    log = RETRIED + "delay = 1e-10\n" + SHORT
    assert runner.check_log(log, declared) == {"delay": 1e-10}
    assert runner.stopped_only(log, declared)


@pytest.mark.parametrize("log", [
    "delay = 1e-10\n" + SHORT,
    RETRIED + "delay = 1e-10\n" + SHORT + SHORT,
    RETRIED + "delay = 1e-10\n" + "singular matrix\n",
    "retry: tran 2p\ndelay = 1e-10\n" + SHORT,
])
def test_more_short_stops_than_retries_or_another_failure_fail(log):
    declared = runner.declarations(DECK)
    with pytest.raises(runner.RunError, match="did not converge"):
        runner.check_log(log, declared)
    assert not runner.stopped_only(log, declared)


def test_two_retries_let_two_short_stops_pass_in_either_order_of_the_lines():
    declared = runner.declarations(DECK)
    retried = RETRIED + RETRIED.replace("2p", "1p")
    for log in (retried + "delay = 1e-10\n" + SHORT + SHORT, SHORT + "delay = 1e-10\n" + SHORT + retried):
        assert runner.check_log(log, declared) == {"delay": 1e-10}
