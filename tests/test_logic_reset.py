# ----------------------------------------------------------------------------
# test_logic_reset.py : closing line and runs of the reset test runner
# ----------------------------------------------------------------------------

import pathlib
import shutil
import subprocess

import pytest

import logic_reset

CASES = pathlib.Path(__file__).resolve().parent / "cases"
ROOT  = CASES.parent.parent
BENCH = "benches/logic/lrc_cal_reset_tb.sv"


def text(name):
    return (CASES / name).read_text()


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_clean_log_counts_zero():
    assert logic_reset.unknown_outputs(text("logic_reset_clean.log")) == 0


def test_unknown_outputs_are_counted_from_the_closing_line():
    assert logic_reset.unknown_outputs(text("logic_reset_twelve.log")) == 12


def test_rtl_has_no_unknown_output(tmp_path):
    assert logic_reset.run(ROOT, logic_reset.SOURCES, tmp_path) == 0


def patched(folder, patch):
    """A copy of rtl/lrc_search.sv with a test patch applied, which must apply cleanly."""
    copy = folder / "copy"
    (copy / "rtl").mkdir(parents=True)
    shutil.copy(ROOT / "rtl" / "lrc_search.sv", copy / "rtl")
    applied = subprocess.run(["patch", "-p1", "--batch", "--forward", "-d", str(copy), "-i", str(CASES / patch)],
                             capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    return str(copy / "rtl" / "lrc_search.sv")


# cal_done without its reset is unknown at the check 1 ns after rst_n first
# falls and at the first rising edge, whose flop load then clears it.
def test_cal_done_out_of_reset(tmp_path):
    sources = [BENCH, patched(tmp_path, "lrc_search_done_unreset.patch"), "rtl/lrc_cal.sv"]
    assert logic_reset.run(ROOT, sources, tmp_path) == 2


# found without its reset leaves all four bits of code unknown from the first
# fall of rst_n up to the first cal_done. That is the check 1 ns after the
# fall and 50 rising edges (4 in reset, 46 to the end of the first search).
def test_found_out_of_reset(tmp_path):
    sources = [BENCH, patched(tmp_path, "lrc_search_found_unreset.patch"), "rtl/lrc_cal.sv"]
    assert logic_reset.run(ROOT, sources, tmp_path) == 4 * (1 + 50)


# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------

def test_missing_closing_line_fails():
    with pytest.raises(logic_reset.BenchError, match="did not finish"):
        logic_reset.unknown_outputs(text("logic_reset_unfinished.log"))


def test_garbled_closing_line_fails():
    with pytest.raises(logic_reset.BenchError, match="garbled"):
        logic_reset.unknown_outputs(text("logic_reset_garbled.log"))


def test_two_closing_lines_fail():
    with pytest.raises(logic_reset.BenchError, match="2 closing lines"):
        logic_reset.unknown_outputs(text("logic_reset_twice.log"))


def test_closing_line_of_the_logic_bench_fails():
    with pytest.raises(logic_reset.BenchError, match="no 'unknown_outputs = N' line"):
        logic_reset.unknown_outputs(text("logic_tb_clean.log"))


def test_empty_output_fails():
    with pytest.raises(logic_reset.BenchError):
        logic_reset.unknown_outputs("")


def test_compile_error_fails(tmp_path):
    with pytest.raises(logic_reset.BenchError, match="iverilog failed"):
        logic_reset.run(ROOT, ["tests/cases/logic_tb_broken.sv"], tmp_path)


def test_stalled_simulation_fails(tmp_path):
    with pytest.raises(logic_reset.BenchError, match="did not finish"):
        logic_reset.run(ROOT, ["tests/cases/logic_tb_stalls.sv"], tmp_path)


# A search that never ends stops the sequence before its closing line.
def test_search_without_cal_done_fails(tmp_path):
    sources = [BENCH, "tests/cases/lrc_search_idle.sv", "rtl/lrc_cal.sv"]
    with pytest.raises(logic_reset.BenchError, match="did not finish"):
        logic_reset.run(ROOT, sources, tmp_path)


def test_missing_simulator_prints_no_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert logic_reset.main() != 0
    captured = capsys.readouterr()
    assert "unknown_outputs" not in captured.out
    assert "iverilog is not on PATH" in captured.err
