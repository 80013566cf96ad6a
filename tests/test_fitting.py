# Fit stage bookkeeping tests

from ifsense.devices import fitting


def test_failed_fit_must_be_listed():
    failed = {"p_w420_l130_ng1": "did not converge", "n_w420_l130_ng1": "did not converge"}
    listed = {"miss:fit:n_w420_l130_ng1/tt"}
    assert fitting.unlisted(failed, "tt", listed) == ["miss:fit:p_w420_l130_ng1/tt"]
    assert fitting.unlisted(failed, "ss", listed) == ["miss:fit:n_w420_l130_ng1/ss", "miss:fit:p_w420_l130_ng1/ss"]


def test_listed_failures_pass():
    failed = {"n_w420_l130_ng1": "did not converge"}
    assert fitting.unlisted(failed, "tt", {"miss:fit:n_w420_l130_ng1/tt"}) == []
    assert fitting.unlisted({}, "tt", set()) == []


def test_listed_misses_read_from_the_pending_list(tmp_path):
    path = tmp_path / "pending"
    path.write_text("miss:fit:n_w420_l130_ng1/tt  the strong-inversion fit did not converge\n"
                    "unbuilt:4:drift  drift sensitivity is not built yet\n")
    assert fitting.listed_misses(path) == {"miss:fit:n_w420_l130_ng1/tt"}


def test_playback_figures_must_agree():
    python = {"linear": {"median": 2.0, "worst": -10.0}}
    assert fitting._agrees(python, {"linear": {"median": 2.0019, "worst": -10.009}}, "linear") == []
    assert len(fitting._agrees(python, {"linear": {"median": 2.0021, "worst": -10.011}}, "linear")) == 2
    assert len(fitting._agrees(python, {"linear": {"median": None, "worst": None}}, "linear")) == 2
