# ----------------------------------------------------------------------------
# test_logic_tb.py : closing line and runs of the logic bench runner
# ----------------------------------------------------------------------------

import pathlib

import pytest

import logic_tb

CASES = pathlib.Path(__file__).resolve().parent / "cases"
ROOT  = CASES.parent.parent


def text(name):
    return (CASES / name).read_text()


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_clean_run_counts_zero():
    assert logic_tb.failures(text("logic_tb_clean.log")) == 0


def test_failures_are_counted_from_the_closing_line():
    assert logic_tb.failures(text("logic_tb_three.log")) == 3


def test_bench_with_two_failures(tmp_path):
    assert logic_tb.run(ROOT, ["tests/cases/logic_tb_counts.sv"], tmp_path) == 2


# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------

def test_missing_closing_line_fails():
    with pytest.raises(logic_tb.BenchError, match="did not finish"):
        logic_tb.failures(text("logic_tb_unfinished.log"))


def test_garbled_closing_line_fails():
    with pytest.raises(logic_tb.BenchError, match="garbled"):
        logic_tb.failures(text("logic_tb_garbled.log"))


def test_two_closing_lines_fail():
    with pytest.raises(logic_tb.BenchError, match="2 closing lines"):
        logic_tb.failures(text("logic_tb_twice.log"))


def test_empty_output_fails():
    with pytest.raises(logic_tb.BenchError):
        logic_tb.failures("")


def test_compile_error_fails(tmp_path):
    with pytest.raises(logic_tb.BenchError, match="iverilog failed"):
        logic_tb.run(ROOT, ["tests/cases/logic_tb_broken.sv"], tmp_path)


def test_stalled_simulation_fails(tmp_path):
    with pytest.raises(logic_tb.BenchError, match="did not finish"):
        logic_tb.run(ROOT, ["tests/cases/logic_tb_stalls.sv"], tmp_path)


def test_missing_simulator_prints_no_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert logic_tb.main() != 0
    captured = capsys.readouterr()
    assert "failures" not in captured.out
    assert "iverilog is not on PATH" in captured.err
