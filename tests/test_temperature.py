# ----------------------------------------------------------------------------
# test_temperature.py : code steps and worst corner of the temperature sweep
# ----------------------------------------------------------------------------

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "model"))

import model_bench   # noqa: E402
import temperature   # noqa: E402


def log(code, model, transistor):
    return (f"a0_db = 65.7\ncode = {code}\ntarget_code = {code + 0.3}\nf3db_model_mhz = {model}\n"
            f"f3db_transistor_mhz = {transistor}\nf3db_err_pct = {100 * abs(model - transistor) / transistor}\n")


def sweep(root, runs):
    for name, text in runs.items():
        folder = root / name
        folder.mkdir(parents=True)
        if text is not None:
            (folder / "command.log").write_text(text)
    return root


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_runs_are_sorted_by_process_and_temperature(tmp_path):
    root = sweep(tmp_path, {"ss_hot_temp_85.0": log(1, 4.0, 4.0), "ss_hot_temp_-40.0": log(2, 4.0, 4.0),
                            "ff_cold_temp_5.0": log(13, 4.0, 4.0), "notes": None})
    runs = temperature.read_runs(root)
    assert [(process, temp) for process, temp, _ in runs] == [("ff", 5.0), ("ss", -40.0), ("ss", 85.0)]


def test_corner_error_is_signed_against_4_mhz():
    assert temperature.corner_error_pct(4.1) == pytest.approx(2.5)
    assert temperature.corner_error_pct(3.8) == pytest.approx(-5.0)


def test_code_steps_in_both_directions():
    falling = [("ss", -40.0, {"code": 2}), ("ss", -25.0, {"code": 2}), ("ss", 5.0, {"code": 1})]
    rising = [("ff", -40.0, {"code": 12}), ("ff", 50.0, {"code": 13})]
    assert temperature.code_steps(falling) == [("ss", -25.0, 5.0, 2, 1)]
    assert temperature.code_steps(rising) == [("ff", -40.0, 50.0, 12, 13)]


def test_no_step_across_two_processes():
    runs = [("ff", 85.0, {"code": 12}), ("ss", -40.0, {"code": 2})]
    assert temperature.code_steps(runs) == []


def test_worst_is_the_largest_magnitude_in_both_orders():
    high = ("ss", 5.0, {"f3db_model_mhz": 4.16})
    low = ("ss", -10.0, {"f3db_model_mhz": 3.80})
    key = lambda figures: temperature.corner_error_pct(figures["f3db_model_mhz"])
    assert temperature.worst([high, low], key) is low
    assert temperature.worst([low, high], key) is low
    assert temperature.worst([high, ("ss", 20.0, {"f3db_model_mhz": 3.9})], key) is high


def test_summary_gives_the_model_code_and_the_transistor_error_at_it():
    runs = [("ss", -10.0, {"code": 2, "f3db_model_mhz": 3.94, "f3db_transistor_mhz": 3.90}),
            ("ss", 5.0, {"code": 1, "f3db_model_mhz": 4.16, "f3db_transistor_mhz": 4.12})]
    assert temperature.summary(runs).splitlines() == [
        "ss: model code 2 to 1 between -10 C and 5 C",
        "worst model corner error = +4.00 % (ss at 5 C, code 1)",
        "worst transistor corner error at the model's code = +3.00 % (ss at 5 C, code 1)"]


# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------

def test_empty_folder_fails(tmp_path):
    with pytest.raises(model_bench.BenchError, match="no model runs"):
        temperature.read_runs(tmp_path)


def test_failed_run_is_recorded_and_fails(tmp_path, capsys):
    root = sweep(tmp_path / "runs", {"ss_hot_temp_5.0": log(1, 4.16, 4.13),
                                     "ss_hot_temp_20.0": "error: model_bench: ngspice ended with 1\n",
                                     "ss_hot_temp_35.0": None})
    assert temperature.main([str(root), "--output", str(tmp_path / "out")]) == 1
    record = (tmp_path / "out" / "temperature.csv").read_text()
    assert "ss,20,failed" in record and "ss,35,failed" in record
    assert "failed runs: ss at 20 C, ss at 35 C" in (tmp_path / "out" / "temperature.txt").read_text()


def test_garbled_figure_fails_the_run(tmp_path):
    root = sweep(tmp_path, {"ff_hot_temp_5.0": log(13, 4.0, 4.0).replace("code = 13", "code = thirteen")})
    assert temperature.read_runs(root)[0][2] is None
