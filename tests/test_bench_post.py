# Tests of the device bench post script

import importlib.util
import json
from pathlib import Path

import pytest

POST_PATH = Path(__file__).resolve().parents[1] / "benches" / "devices_post.py"


def load_post():
    spec = importlib.util.spec_from_file_location("devices_post", POST_PATH)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


post = load_post()

BENCH = {
    "n_w420_l130_ng1": {"vth": 0.5611, "vth_vdd": 0.4711, "dibl_mv": 90.0, "s_mv_per_decade": 110.2,
                        "ion": 1.605e-4, "ioff": 7.85e-12},
    "p_w420_l130_ng1": {"vth": 0.4878, "vth_vdd": 0.4153, "dibl_mv": 72.5, "s_mv_per_decade": 106.8,
                        "ion": 8.926e-5, "ioff": 2.0e-11},
}
FIT = {
    "n_w420_l130_ng1": {"s_proof_err_pct": 1.3, "playback_deviation_pct": 2e-9},
    "p_w420_l130_ng1": {"s_proof_err_pct": 1.8, "playback_deviation_pct": 5e-9},
}


def write_log(folder, devices, extra=""):
    folder.mkdir(parents=True, exist_ok=True)
    lines = ["Circuit: ifsense device bench", "No. of Data Rows : 2401"]
    for key, figures in devices.items():
        lines.append(f"{key}_vth = {figures['vth']:.6e}")
        lines.append(f"{key}_ith =  {1e-6:.6e}")
        lines.append(f"{key}_vth_vdd=  {figures['vth_vdd']:.6e}")
        lines.append(f"{key}_dibl_mv = {figures['dibl_mv']:.6e}")
        lines.append(f"{key}_vlow = {0.3:.6e}")
        lines.append(f"{key}_s_mv_per_decade = {figures['s_mv_per_decade']:.6e}")
        lines.append(f"{key}_ion = {figures['ion']:.6e}")
        lines.append(f"{key}_ioff = {figures['ioff']:.6e}")
    lines.append(extra)
    (folder / "run.log").write_text("\n".join(lines) + "\n")


def write_json(root, devices, corner="tt"):
    folder = root / "build" / "devices"
    folder.mkdir(parents=True, exist_ok=True)
    data = {"corner": corner, "section": f"mos_{corner}", "vdd": 1.2, "temp": 25, "devices": devices}
    (folder / f"{corner}.json").write_text(json.dumps(data))
    fits = {"corner": corner, "devices": {key: FIT[key] for key in devices if key in FIT}, "failed": {}}
    (folder / f"{corner}.fit.json").write_text(json.dumps(fits))


def environment(root):
    return {
        "SIGNOFF_CORNER": "tt",
        "SIGNOFF_DIR": str(root / "signoff_run"),
        "SIGNOFF_VDD": "1.2",
        "SIGNOFF_TEMP": "25",
    }


@pytest.fixture
def project(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    return tmp_path


def run_failing(project, capsys):
    print("running the post script, expecting a failure")
    assert post.main(environment(project)) != 0
    return capsys.readouterr().err


def test_relative_error_by_hand():
    # |0.44 - 0.40| / 0.40 = 10 %
    assert post.relative_error_pct(0.44, 0.40) == pytest.approx(10.0)
    assert post.relative_error_pct(-2.2e-4, -2.0e-4) == pytest.approx(10.0)


def test_relative_error_refuses_zero_reference():
    with pytest.raises(post.PostError):
        post.relative_error_pct(1.0, 0.0)


def test_worst_in_both_orders():
    assert post.worst({"a": 1.5, "b": 3.0}) == ("b", 3.0)
    assert post.worst({"b": 3.0, "a": 1.5}) == ("b", 3.0)
    assert post.worst({"a": 3.0, "b": 1.5}) == ("a", 3.0)


def test_over_bound_either_side():
    assert not post.over_bound(4.99, 5)
    assert post.over_bound(5.01, 5)
    assert not post.over_bound(5.0, 5)


def test_matching_run_prints_errors(project, capsys):
    package = {key: dict(figures) for key, figures in BENCH.items()}
    package["p_w420_l130_ng1"]["ion"] = BENCH["p_w420_l130_ng1"]["ion"] * 1.03
    write_log(project / "signoff_run", BENCH)
    write_json(project, package)

    assert post.main(environment(project)) == 0
    out = capsys.readouterr().out
    print(out)
    assert "ion_err_pct = 3.000000" in out
    assert "ion is worst at p_w420_l130_ng1" in out
    for figure in ("vth", "vth_vdd", "dibl", "s", "ioff"):
        assert f"{figure}_err_pct = 0.000000" in out
    assert "s_proof_err_pct = 1.800000" in out
    assert "playback_deviation_pct = 5e-09" in out


def test_failed_fit_fails(project, capsys):
    write_log(project / "signoff_run", BENCH)
    write_json(project, BENCH)
    path = project / "build" / "devices" / "tt.fit.json"
    data = json.loads(path.read_text())
    data["failed"] = {"p_w420_l130_ng1": "did not converge"}
    path.write_text(json.dumps(data))
    assert "fits failed" in run_failing(project, capsys)


def test_missing_fit_file_fails(project, capsys):
    write_log(project / "signoff_run", BENCH)
    write_json(project, BENCH)
    (project / "build" / "devices" / "tt.fit.json").unlink()
    assert "missing" in run_failing(project, capsys)


def test_missing_json_fails(project, capsys):
    write_log(project / "signoff_run", BENCH)
    assert "missing" in run_failing(project, capsys)


def test_missing_log_fails(project, capsys):
    write_json(project, BENCH)
    assert "missing" in run_failing(project, capsys)


def test_garbled_log_line_fails(project, capsys):
    write_log(project / "signoff_run", BENCH, extra="n_w420_l130_ng1_ioff = 7.8x-12")
    write_json(project, BENCH)
    assert "not a number" in run_failing(project, capsys)


def test_log_line_without_value_fails(project, capsys):
    write_log(project / "signoff_run", BENCH, extra="n_w550_l130_ng1_vth 0.55")
    write_json(project, BENCH)
    assert "garbled" in run_failing(project, capsys)


def test_missing_log_value_fails(project, capsys):
    folder = project / "signoff_run"
    write_log(folder, BENCH)
    text = (folder / "run.log").read_text().replace("p_w420_l130_ng1_vth_vdd", "failed measure of")
    (folder / "run.log").write_text(text)
    write_json(project, BENCH)
    assert "lacks vth_vdd for p_w420_l130_ng1" in run_failing(project, capsys)


def test_figure_printed_twice_fails(project, capsys):
    write_log(project / "signoff_run", BENCH, extra="n_w420_l130_ng1_ion = 1.7e-04")
    write_json(project, BENCH)
    assert "twice" in run_failing(project, capsys)


def test_non_finite_log_value_fails(project, capsys):
    write_log(project / "signoff_run", {**BENCH, "n_w550_l130_ng1": {**BENCH["n_w420_l130_ng1"], "ion": float("nan")}})
    write_json(project, {**BENCH, "n_w550_l130_ng1": BENCH["n_w420_l130_ng1"]})
    assert "not finite" in run_failing(project, capsys)


def test_non_finite_json_value_fails(project, capsys):
    package = {key: dict(figures) for key, figures in BENCH.items()}
    package["n_w420_l130_ng1"]["vth"] = float("inf")
    write_log(project / "signoff_run", BENCH)
    write_json(project, package)
    assert "not finite" in run_failing(project, capsys)


def test_missing_json_value_fails(project, capsys):
    package = {key: dict(figures) for key, figures in BENCH.items()}
    del package["p_w420_l130_ng1"]["dibl_mv"]
    write_log(project / "signoff_run", BENCH)
    write_json(project, package)
    assert "lacks dibl_mv" in run_failing(project, capsys)


def test_device_key_mismatch_fails(project, capsys):
    package = {key: dict(figures) for key, figures in BENCH.items()}
    package["n_w550_l130_ng1"] = package.pop("n_w420_l130_ng1")
    write_log(project / "signoff_run", BENCH)
    write_json(project, package)
    message = run_failing(project, capsys)
    assert "device keys differ" in message
    assert "n_w420_l130_ng1" in message and "n_w550_l130_ng1" in message


def test_wrong_corner_json_fails(project, capsys):
    write_log(project / "signoff_run", BENCH)
    write_json(project, BENCH)
    data = json.loads((project / "build/devices/tt.json").read_text())
    data["corner"] = "ss"
    (project / "build/devices/tt.json").write_text(json.dumps(data))
    assert "corner" in run_failing(project, capsys)
