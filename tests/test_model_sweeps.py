# ----------------------------------------------------------------------------
# test_model_sweeps.py : measures of the model sweeps on known responses
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

import sweeps

FREQ = np.logspace(4, 8, 4001)


def table(response):
    return np.column_stack([FREQ, response.real, response.imag])


def first_order(corner):
    return 1 / (1 + 1j * FREQ / corner)


def with_zero(zero, corner):
    return (1 - (FREQ / zero) ** 2) / (1 + 1j * FREQ / corner) ** 3


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_gain_of_a_flat_response():
    freq, gain = sweeps.gain_db(table(np.full(len(FREQ), 0.5 + 0j)))
    assert np.allclose(gain, 20 * math.log10(0.5))
    assert np.array_equal(freq, FREQ)


def test_corner_of_a_single_pole():
    freq, gain = sweeps.gain_db(table(first_order(4e6)))
    expected = 4e6 * math.sqrt(10 ** 0.3 / (1 + (1e4 / 4e6) ** 2) - 1)
    assert sweeps.corner_hz(freq, gain) == pytest.approx(expected, rel=1e-4)


def test_attenuation_of_a_single_pole():
    freq, gain = sweeps.gain_db(table(first_order(1e6)))
    expected = 10 * math.log10((1 + 64) / (1 + 0.01 ** 2))
    assert sweeps.attenuation_db(freq, gain) == pytest.approx(expected, abs=1e-3)


def test_ripple_of_a_known_wave():
    gain = 0.25 * np.cos(2 * np.pi * np.log10(FREQ)) - 1.0
    assert sweeps.ripple_db(FREQ, gain) == pytest.approx(0.5, abs=1e-4)


def test_ripple_stops_at_its_edge():
    gain = np.where(FREQ <= 3.3e6, 0.0, -10.0)
    assert sweeps.ripple_db(FREQ, gain) == 0.0
    assert sweeps.ripple_db(FREQ, gain, stop=4e6) == pytest.approx(10.0)


def test_notch_at_its_zero():
    freq, gain = sweeps.gain_db(table(with_zero(8.5e6, 4e6) + 1e-6))
    assert sweeps.notch_hz(freq, gain, 4e6) == pytest.approx(8.5e6, rel=1e-4)


def test_figures_of_a_response():
    figures = sweeps.response_figures(table(with_zero(8.5e6, 4e6) * 0.5))
    assert figures["notch_mhz"] == pytest.approx(8.5, rel=1e-4)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(0.5), abs=1e-4)
    assert figures["f3db_mhz"] < figures["notch_mhz"]


def two_tone_files(folder, product_db, gain, spur=0.0):
    step = 0.25e-9
    time = np.arange(0, sweeps.WINDOW_S[1] + step / 2, step)
    source = 0.15 * np.sin(2 * np.pi * 8e6 * time) + 0.15 * np.sin(2 * np.pi * 15e6 * time)
    output = (0.15 * 10 ** (-product_db / 20) * gain * np.cos(2 * np.pi * 1e6 * time)
              + 0.01 * np.sin(2 * np.pi * 8e6 * time) + spur * np.sin(2 * np.pi * 2.5e6 * time))
    np.savetxt(folder / "im3_wave.txt", np.column_stack([time, source, time, output]))
    (folder / "im3_gain.txt").write_text(f"gain_1mhz = {gain:e}\n")


def test_im3_of_known_files(tmp_path):
    two_tone_files(tmp_path, 72.0, 0.84)
    assert sweeps.im3_figure(tmp_path)[0] == pytest.approx(72.0, abs=0.02)


def test_floor_of_one_spur(tmp_path):
    two_tone_files(tmp_path, 72.0, 0.84, spur=1e-6)
    spur_in = 1e-6 / math.sqrt(len(sweeps.FLOOR_HZ)) / 0.84
    assert sweeps.im3_figures(tmp_path)[1] == pytest.approx(20 * math.log10(0.15 / spur_in), abs=0.02)


def test_product_in_the_floor_fails(tmp_path):
    two_tone_files(tmp_path, 72.0, 0.84, spur=0.15 * 10 ** (-72 / 20) * 0.84 * 4)
    with pytest.raises(sweeps.MeasureError, match="floor"):
        sweeps.im3_figure(tmp_path)


def test_intercept_of_a_third_order_product():
    assert sweeps.iip3_mv(100, 60.0) == pytest.approx(100 * 10 ** 1.5)


# ----------------------------------------------------------------------------
# Worst of a sweep, in both orders
# ----------------------------------------------------------------------------

ROWS = [{"code": 3, "ripple_db": 0.42, "atten8_db": 41.0},
        {"code": 9, "ripple_db": 0.91, "atten8_db": 29.5}]


@pytest.mark.parametrize("rows", [ROWS, ROWS[::-1]])
def test_worst_ripple_in_either_order(rows):
    assert sweeps.worst(rows, "ripple_db", largest=True)["code"] == 9


@pytest.mark.parametrize("rows", [ROWS, ROWS[::-1]])
def test_least_attenuation_in_either_order(rows):
    assert sweeps.worst(rows, "atten8_db", largest=False)["code"] == 9


LEVELS = [{"tone_mv": 150, "im3_db": 78.1}, {"tone_mv": 400, "im3_db": 60.5}]


@pytest.mark.parametrize("rows", [LEVELS, LEVELS[::-1]])
def test_least_im3_in_either_order(rows):
    assert sweeps.worst(rows, "im3_db", largest=False)["tone_mv"] == 400


# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------

def test_no_rows_fail():
    with pytest.raises(sweeps.MeasureError):
        sweeps.worst([], "ripple_db", largest=True)


def test_unmeasured_row_fails():
    with pytest.raises(sweeps.MeasureError):
        sweeps.worst(ROWS + [{"code": 4, "ripple_db": math.nan, "atten8_db": 40.0}], "ripple_db", largest=True)


def test_gain_that_never_falls_fails():
    freq, gain = sweeps.gain_db(table(np.ones(len(FREQ), dtype=complex)))
    with pytest.raises(sweeps.MeasureError):
        sweeps.corner_hz(freq, gain)


def test_response_without_notch_fails():
    freq, gain = sweeps.gain_db(table(first_order(4e6)))
    with pytest.raises(sweeps.MeasureError):
        sweeps.notch_hz(freq, gain, 4e6)


def test_frequency_outside_the_sweep_fails():
    freq, gain = sweeps.gain_db(table(first_order(4e6)))
    with pytest.raises(sweeps.MeasureError):
        sweeps.gain_at(freq[:2000], gain[:2000], 8e6)


@pytest.mark.parametrize("garble", ["nan", "falling", "columns", "zero"])
def test_garbled_response_fails(garble):
    rows = table(first_order(4e6))
    if garble == "nan":
        rows[100, 1] = math.nan
    elif garble == "falling":
        rows[[100, 101], 0] = rows[[101, 100], 0]
    elif garble == "columns":
        rows = rows[:, :2]
    else:
        rows[100, 1:] = 0
    with pytest.raises(sweeps.MeasureError):
        sweeps.gain_db(rows)


def test_two_tone_files_missing_fail(tmp_path):
    with pytest.raises(OSError):
        sweeps.im3_figure(tmp_path)


def test_garbled_two_tone_file_fails(tmp_path):
    two_tone_files(tmp_path, 72.0, 0.84)
    lines = (tmp_path / "im3_wave.txt").read_text().splitlines()
    lines[5000] = lines[5000].rsplit(" ", 1)[0]
    (tmp_path / "im3_wave.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(sweeps.MeasureError):
        sweeps.im3_figure(tmp_path)


def test_unknown_model_parameter_fails():
    with pytest.raises(sweeps.RunError):
        sweeps.instance(dict(sweeps.PARAMETERS, gain=1000))


def test_missing_model_library_fails(tmp_path, capsys):
    assert sweeps.main(["response", "--osdi", str(tmp_path / "none.osdi"), "--out", str(tmp_path)]) == 1
    assert "not compiled" in capsys.readouterr().err


@pytest.mark.parametrize("words", [["im3", "--levels", "150,x"], ["im3", "--levels", "-150"],
                                   ["im3", "--gbw", "fast"], ["noise"]])
def test_garbled_command_line_fails(words):
    with pytest.raises(SystemExit) as stop:
        sweeps.main(words)
    assert stop.value.code != 0
