# ----------------------------------------------------------------------------
# test_runlog.py : operating-point check of ngspice logs
# ----------------------------------------------------------------------------

import pathlib

import pytest

import runlog

CASES = pathlib.Path(__file__).parent / "cases"


def test_clean_log_passes():
    assert runlog.check_run_log(CASES / "runlog_clean.log") == 0


def test_fallback_is_found_on_its_line():
    text = (CASES / "runlog_fallback.log").read_text()
    assert runlog.operating_point_fallbacks(text) == [15]
    with pytest.raises(runlog.RunLogError, match="line 15"):
        runlog.check_run_log(CASES / "runlog_fallback.log")


def test_missing_log_fails(tmp_path):
    with pytest.raises(runlog.RunLogError):
        runlog.check_run_log(tmp_path / "run.log")


def test_log_without_a_finished_analysis_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Circuit: * run at tt\nError: no such vector\n")
    with pytest.raises(runlog.RunLogError, match="no finished analysis"):
        runlog.check_run_log(log)


def test_command_line_reads_signoff_dir(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text((CASES / "runlog_fallback.log").read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert runlog.main([]) == 1
    (tmp_path / "run.log").write_text((CASES / "runlog_clean.log").read_text())
    assert runlog.main([]) == 0
    assert "op_fallbacks = 0" in capsys.readouterr().out
