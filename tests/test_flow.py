# ----------------------------------------------------------------------------
# test_flow.py : report parsing of the OpenROAD flow bench
# ----------------------------------------------------------------------------

import pathlib

import pytest

import flow

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def text(name):
    return (CASES / name).read_text()


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_slow_corner_figures():
    found = flow.corner_figures(text("flow_slack_slow.log"))
    assert found["setup_slack_ns"] == pytest.approx(28.1716, abs=1e-6)
    assert found["hold_slack_ns"] == pytest.approx(0.2136, abs=1e-6)
    assert [found[name] for name in flow.ELECTRICAL_COUNTS] == [0, 0, 0]


def test_negative_slack_keeps_its_sign():
    found = flow.corner_figures(text("flow_slack_failing.log"))
    assert found["setup_slack_ns"] == pytest.approx(12.5, abs=1e-6)
    assert found["hold_slack_ns"] == pytest.approx(-0.042, abs=1e-6)
    assert found["max_slew_violations"] == 1
    assert found["max_capacitance_violations"] == 1
    assert found["max_fanout_violations"] == 2


def test_route_drc_report_counts_each_violation():
    assert flow.route_drc(text("flow_route_drc.rpt")) == 11


def test_drc_report_agrees_with_the_router():
    assert flow.drc_violations(text("flow_route_drc.rpt"), text("flow_route.log")) == 11


def test_clean_route_has_an_empty_report():
    assert flow.drc_violations("", text("flow_route_clean.log")) == 0
    assert flow.antenna_count(text("flow_route_clean.log")) == 0


def test_antenna_count_is_the_last_check():
    assert flow.antenna_count(text("flow_route.log")) == 1


# ----------------------------------------------------------------------------
# Worst over the corners
# ----------------------------------------------------------------------------

SLOW = flow.corner_figures(text("flow_slack_slow.log"))
FAST = flow.corner_figures(text("flow_slack_fast.log"))
FAILING = flow.corner_figures(text("flow_slack_failing.log"))


def test_worst_setup_at_the_slow_corner_and_hold_at_the_fast():
    corners = {"slow": SLOW, "fast": FAST}
    assert flow.worst(corners, "setup_slack_ns") == pytest.approx(28.1716, abs=1e-6)
    assert flow.worst(corners, "hold_slack_ns") == pytest.approx(0.1108, abs=1e-6)


@pytest.mark.parametrize("slow, fast", [(FAILING, SLOW), (SLOW, FAILING)])
def test_worst_slack_in_either_order(slow, fast):
    corners = {"slow": slow, "fast": fast}
    assert flow.worst(corners, "setup_slack_ns") == pytest.approx(12.5, abs=1e-6)
    assert flow.worst(corners, "hold_slack_ns") == pytest.approx(-0.042, abs=1e-6)


# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------

def test_garbled_slack_fails():
    with pytest.raises(flow.BenchError, match="garbled"):
        flow.corner_figures(text("flow_slack_garbled.log"))


def test_cut_slack_output_fails():
    with pytest.raises(flow.BenchError, match="no line for hold_slack_ns"):
        flow.corner_figures(text("flow_slack_cut.log"))


def test_untimed_design_fails():
    with pytest.raises(flow.BenchError, match="no path was timed"):
        flow.corner_figures(text("flow_slack_untimed.log"))


def test_figure_given_twice_fails():
    doubled = text("flow_slack_slow.log") + "hold_slack_ns = 5.0\n"
    with pytest.raises(flow.BenchError, match="twice"):
        flow.corner_figures(doubled)


def test_fractional_count_fails():
    broken = text("flow_slack_slow.log").replace("max_fanout_violations = 0", "max_fanout_violations = 0.5")
    with pytest.raises(flow.BenchError, match="not a count"):
        flow.corner_figures(broken)


def test_garbled_drc_report_fails():
    with pytest.raises(flow.BenchError, match="garbled DRC report line 6"):
        flow.route_drc(text("flow_route_drc_garbled.rpt"))


def test_drc_report_against_another_count_fails():
    with pytest.raises(flow.BenchError, match="router counted 0"):
        flow.drc_violations(text("flow_route_drc.rpt"), text("flow_route_clean.log"))


def test_stopped_router_fails():
    with pytest.raises(flow.BenchError, match="closing violation count"):
        flow.drc_violations("", text("flow_route_stopped.log"))
    with pytest.raises(flow.BenchError, match="antenna check"):
        flow.antenna_count(text("flow_route_stopped.log"))


def test_no_corner_fails():
    with pytest.raises(flow.BenchError, match="no corner"):
        flow.worst({}, "setup_slack_ns")


def test_missing_report_fails(tmp_path):
    with pytest.raises(flow.BenchError, match="missing"):
        flow.read(tmp_path / "5_route_drc.rpt")


def test_hung_tool_is_stopped(tmp_path):
    with pytest.raises(flow.BenchError, match="did not finish"):
        flow.run(["sleep", "30"], tmp_path, tmp_path / "sleep.log", 0.5)


def test_missing_tool_prints_no_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert flow.main() != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "error: make is not on PATH" in captured.err
