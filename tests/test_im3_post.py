# ----------------------------------------------------------------------------
# test_im3_post.py : IM3 measurement on signals with known answers
# ----------------------------------------------------------------------------

import math
import pathlib

import numpy as np
import pytest

import im3_post

CASES = pathlib.Path(__file__).parent / "cases"

STEP = 1e-9


def waves(tone_low=0.15, tone_high=0.15, product_db=60.0, gain=1.0):
    time = np.arange(0, 4e-6 + STEP / 2, STEP)
    source = tone_low * np.sin(2 * np.pi * 8e6 * time) + tone_high * np.sin(2 * np.pi * 15e6 * time)
    product = min(tone_low, tone_high) * 10 ** (-product_db / 20) * gain
    output = (product * np.cos(2 * np.pi * 1e6 * time + 0.3)
              + 0.004 * np.sin(2 * np.pi * 8e6 * time)
              + 0.9)
    return time, source, output


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_known_product():
    time, source, output = waves(product_db=60.0)
    assert im3_post.im3_below_tones(time, source, output, 1.0) == pytest.approx(60.0, abs=0.02)


def test_factor_of_two_is_seen():
    time, source, output = waves(product_db=60.0)
    doubled = 2 * (output - 0.9) + 0.9
    assert im3_post.im3_below_tones(time, source, doubled, 1.0) == pytest.approx(60.0 - 20 * math.log10(2), abs=0.02)


def test_gain_refers_product_to_input():
    time, source, output = waves(product_db=58.0, gain=1.7)
    assert im3_post.im3_below_tones(time, source, output, 1.7) == pytest.approx(58.0, abs=0.02)
    assert im3_post.im3_below_tones(time, source, output, 1.0) == pytest.approx(58.0 - 20 * math.log10(1.7), abs=0.02)


def test_weaker_tone_sets_the_figure_in_either_order():
    time, source, output = waves(tone_low=0.15, tone_high=0.12, product_db=60.0)
    first = im3_post.im3_below_tones(time, source, output, 1.0)
    time, source, output = waves(tone_low=0.12, tone_high=0.15, product_db=60.0)
    second = im3_post.im3_below_tones(time, source, output, 1.0)
    assert first == pytest.approx(60.0, abs=0.02)
    assert second == pytest.approx(60.0, abs=0.02)


# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------

def test_missing_tone_fails():
    time, source, output = waves()
    with pytest.raises(im3_post.MeasureError):
        im3_post.im3_below_tones(time, np.zeros_like(source), output, 1.0)


def test_zero_gain_fails():
    time, source, output = waves()
    with pytest.raises(im3_post.MeasureError):
        im3_post.im3_below_tones(time, source, output, 0.0)


def test_short_run_fails():
    time, source, output = waves()
    keep = time < 2.5e-6
    with pytest.raises(im3_post.MeasureError):
        im3_post.im3_below_tones(time[keep], source[keep], output[keep], 1.0)


def test_uneven_samples_fail():
    time, source, output = waves()
    time = time.copy()
    time[2500] += 0.4 * STEP
    with pytest.raises(im3_post.MeasureError):
        im3_post.im3_below_tones(time, source, output, 1.0)


def test_garbled_wave_file_fails(tmp_path):
    path = tmp_path / "im3_wave.txt"
    path.write_text("0 0.1 0 0.9\n1e-9 0.2 1e-9 nan?\n")
    with pytest.raises(im3_post.MeasureError):
        im3_post.read_columns(path, 4)


def test_missing_gain_fails(tmp_path):
    path = tmp_path / "im3_gain.txt"
    path.write_text("other = 1\n")
    with pytest.raises(im3_post.MeasureError):
        im3_post.read_value(path, "gain_1mhz")


def test_main_fails_without_files(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert im3_post.main() == 1
    assert "error" in capsys.readouterr().out


def test_main_prints_figure(tmp_path, monkeypatch, capsys):
    time, source, output = waves(product_db=61.0)
    table = np.column_stack([time, source, time, output])
    np.savetxt(tmp_path / "im3_wave.txt", table)
    (tmp_path / "im3_gain.txt").write_text("gain_1mhz = 1.000000e+00\n")
    (tmp_path / "run.log").write_text((CASES / "runlog_clean.log").read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert im3_post.main() == 0
    printed = capsys.readouterr().out
    assert float(printed.split("=")[1]) == pytest.approx(61.0, abs=0.02)


def test_main_fails_on_a_transient_operating_point(tmp_path, monkeypatch, capsys):
    time, source, output = waves(product_db=61.0)
    np.savetxt(tmp_path / "im3_wave.txt", np.column_stack([time, source, time, output]))
    (tmp_path / "im3_gain.txt").write_text("gain_1mhz = 1.000000e+00\n")
    (tmp_path / "run.log").write_text((CASES / "runlog_fallback.log").read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert im3_post.main() == 1
    assert "transient operating point" in capsys.readouterr().out
