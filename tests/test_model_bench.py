# ----------------------------------------------------------------------------
# test_model_bench.py : arithmetic and inputs of the model bench
# ----------------------------------------------------------------------------

import math
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "model"))

import model_bench   # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_spread_is_the_ratio_to_nominal():
    assert model_bench.spread(15417.27, 14015.7) == pytest.approx(1.1, rel=1e-6)
    assert model_bench.spread(207.9175, 237.62) == pytest.approx(0.875, rel=1e-6)


def test_constant_current_charges_as_itself():
    volts = [0.1 * step for step in range(9)]
    assert model_bench.charge_current(volts, [80e-6] * 9) == pytest.approx(80e-6, rel=1e-12)


def test_falling_current_gives_the_harmonic_mean():
    # I = 2 uA / (1 + v) from 0 to 1 V takes C x 1.5 / 2 uA, so 1.3333 uA
    volts = [step / 400 for step in range(401)]
    amps = [2e-6 / (1 + volt) for volt in volts]
    assert model_bench.charge_current(volts, amps) == pytest.approx(2e-6 / 1.5, rel=1e-5)


def test_trip_code_from_the_replica_equation():
    # 10 uA for 50 ns to 0.5 V needs 1 pF, five 0.1 pF units above 0.5 pF
    assert model_bench.trip_code(10e-6, 50e-9, 0.5, 0.5e-12, 2.0e-12) == pytest.approx(5.0, rel=1e-9)
    # twice the current needs twice the capacitance
    assert model_bench.trip_code(20e-6, 50e-9, 0.5, 0.5e-12, 2.0e-12) == pytest.approx(15.0, rel=1e-9)


def test_search_keeps_the_code_below_its_trip_point():
    assert model_bench.search_code(6.384) == 6
    assert model_bench.search_code(5.999) == 5
    assert model_bench.search_code(14.99) == 14
    assert model_bench.search_code(15.7) == 15
    assert model_bench.search_code(-0.3) == 0


def test_target_code_is_half_a_unit_below_the_trip_code():
    assert model_bench.target_code(6.384) == pytest.approx(5.884)
    assert model_bench.target_code(1.0) == pytest.approx(0.5)


def test_error_is_relative_to_the_transistor_filter_in_both_orders():
    assert model_bench.error_pct(4.1, 4.0) == pytest.approx(2.5, rel=1e-9)
    assert model_bench.error_pct(4.0, 4.1) == pytest.approx(100 * 0.1 / 4.1, rel=1e-9)
    assert model_bench.error_pct(3.9, 4.0) == pytest.approx(2.5, rel=1e-9)


def test_opamp_shift_is_signed_against_the_ideal_corner_in_both_orders():
    assert model_bench.shift_pct(3.9, 4.0) == pytest.approx(-2.5, rel=1e-9)
    assert model_bench.shift_pct(4.0, 3.9) == pytest.approx(100 * 0.1 / 3.9, rel=1e-9)


def test_printed_figures_are_read():
    text = "a0_db = 65.715\nnoise line\n  gbw_mhz =  101.14  \n"
    assert model_bench.read_figures(text, ["a0_db", "gbw_mhz"]) == {"a0_db": 65.715, "gbw_mhz": 101.14}


def test_params_are_set_in_the_deck():
    text = "title\n.param code = 6\n.param a0 = 1000\nx1 a b c\n"
    result = model_bench.set_params(text, {"code": 14, "a0": "2000"})
    assert ".param code = 14" in result and ".param a0 = 2000" in result and "= 6" not in result


def test_ramp_is_read():
    volts, amps = model_bench.read_ramp(" 0.00000000e+00  8.8e-05\n 1.0e-02  8.79e-05\n")
    assert volts == [0.0, 0.01] and amps == [8.8e-05, 8.79e-05]


# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------

def test_missing_figure_fails():
    with pytest.raises(model_bench.BenchError, match="printed no gbw_mhz"):
        model_bench.read_figures("a0_db = 65.7\n", ["a0_db", "gbw_mhz"])


def test_garbled_figure_fails():
    with pytest.raises(model_bench.BenchError, match="not a number"):
        model_bench.read_figures("a0_db = 65.7dB\n", ["a0_db"])
    with pytest.raises(model_bench.BenchError, match="not finite"):
        model_bench.read_figures("a0_db = nan\n", ["a0_db"])


def test_figure_printed_twice_fails():
    with pytest.raises(model_bench.BenchError, match="twice"):
        model_bench.read_figures("code = 6\ncode = 7\n", ["code"])


def test_garbled_ramp_fails():
    with pytest.raises(model_bench.BenchError, match="columns"):
        model_bench.read_ramp("0.0 8.8e-05 1\n")
    with pytest.raises(model_bench.BenchError, match="not numeric"):
        model_bench.read_ramp("0.0 8.8e-05\n0.01 x\n")


def test_ramp_without_current_fails():
    with pytest.raises(model_bench.BenchError, match="not positive"):
        model_bench.charge_current([0.0, 0.5], [80e-6, 0.0])
    with pytest.raises(model_bench.BenchError, match="at least two"):
        model_bench.charge_current([0.0], [80e-6])


def test_replica_bank_that_shrinks_with_the_code_fails():
    with pytest.raises(model_bench.BenchError, match="does not grow"):
        model_bench.trip_code(10e-6, 50e-9, 0.5, 2.0e-12, 0.5e-12)


def test_zero_corner_fails():
    with pytest.raises(model_bench.BenchError, match="not positive"):
        model_bench.error_pct(4.0, 0.0)
    with pytest.raises(model_bench.BenchError, match="two positive values"):
        model_bench.spread(math.nan, 14015.7)


def test_deck_without_the_param_fails():
    with pytest.raises(model_bench.BenchError, match="no single .param gbw"):
        model_bench.set_params("title\n.param code = 6\n", {"gbw": 1e8})
