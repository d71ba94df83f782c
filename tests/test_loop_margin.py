# ----------------------------------------------------------------------------
# test_loop_margin.py : crossings and margins of loop gains with known answers
# ----------------------------------------------------------------------------

import math
import pathlib

import numpy as np
import pytest

import loop_margin

CASES = pathlib.Path(__file__).resolve().parent / "cases"
FREQUENCY = np.logspace(5, 10, 401)


def shaped(points_db, points_deg):
    """Frequencies and a loop gain whose level and phase run straight in log f between the given (Hz, value) points."""
    frequency = np.union1d(FREQUENCY, [f for f, _ in points_db + points_deg])
    where = np.log10(frequency)
    level = np.interp(where, np.log10([f for f, _ in points_db]), [v for _, v in points_db])
    phase = np.interp(where, np.log10([f for f, _ in points_deg]), [v for _, v in points_deg])
    return frequency, 10 ** (level / 20) * np.exp(1j * np.radians(phase))


def write_table(path, frequency, vectors):
    names = list(vectors)
    with open(path, "w") as handle:
        handle.write(" ".join(["frequency"] + [name for name in names for _ in (0, 1)]) + "\n")
        for index, value in enumerate(frequency):
            parts = [f"{value:.9e}"]
            for name in names:
                parts += [f"{vectors[name][index].real:.9e}", f"{vectors[name][index].imag:.9e}"]
            handle.write(" ".join(parts) + "\n")


# ----------------------------------------------------------------------------
# Known margins
# ----------------------------------------------------------------------------

def test_constant_phase_loop_has_its_margin():
    gain = (100e6 / FREQUENCY) * np.exp(-1j * np.radians(127.7))
    loop = loop_margin.analyse(FREQUENCY, gain)
    assert loop.margin_deg == pytest.approx(52.3, abs=0.01)
    assert loop.ugf == pytest.approx(100e6, rel=1e-3)
    assert loop.returns == 0


def test_two_pole_loop_against_its_closed_form():
    pole1, pole2, dc = 1e5, 400e6, 3000.0

    def gain(f):
        return dc / ((1 + 1j * f / pole1) * (1 + 1j * f / pole2))

    low, high = 1e6, 1e10
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(gain(middle)) > 1 else (low, middle)
    expected = 180 + math.degrees(np.angle(gain(low)))
    loop = loop_margin.analyse(FREQUENCY, gain(FREQUENCY))
    assert 45 < expected < 65
    assert loop.margin_deg == pytest.approx(expected, abs=0.05)
    assert loop.ugf == pytest.approx(low, rel=2e-3)


def test_factor_of_two_and_sign_show():
    gain = (100e6 / FREQUENCY) * np.exp(-1j * np.radians(150))
    assert loop_margin.analyse(FREQUENCY, gain).margin_deg == pytest.approx(30.0, abs=0.01)
    gain = (100e6 / FREQUENCY) * np.exp(-1j * np.radians(120))
    assert loop_margin.analyse(FREQUENCY, gain).margin_deg == pytest.approx(60.0, abs=0.01)
    flipped = loop_margin.analyse(FREQUENCY, -gain)
    assert flipped.margin_deg == pytest.approx(-120.0, abs=0.01)


def test_margin_past_a_half_turn_is_negative():
    gain = (100e6 / FREQUENCY) * np.exp(-1j * np.radians(200))
    assert loop_margin.analyse(FREQUENCY, gain).margin_deg == pytest.approx(-20.0, abs=0.01)


# ----------------------------------------------------------------------------
# Several crossings, the worst in either place
# ----------------------------------------------------------------------------

def returning(first_deg, rising_deg, last_deg):
    level = [(1e5, 40), (180e6, 0), (240e6, -3), (300e6, 0), (360e6, 2), (450e6, 0), (1e10, -60)]
    phase = [(1e5, -90), (180e6, first_deg - 180), (300e6, rising_deg - 180), (450e6, last_deg - 180), (1e10, -250)]
    return shaped(level, phase)


def test_least_margin_at_the_first_crossing():
    loop = loop_margin.analyse(*returning(30, 70, 55))
    assert [round(c.margin_deg, 1) for c in loop.crossings] == [30.0, 70.0, 55.0]
    assert [c.rising for c in loop.crossings] == [False, True, False]
    assert loop.margin_deg == pytest.approx(30.0, abs=0.1)
    assert loop.ugf == pytest.approx(180e6, rel=1e-3)
    assert loop.returns == 1


def test_least_margin_at_the_last_crossing():
    loop = loop_margin.analyse(*returning(55, 70, 30))
    assert loop.margin_deg == pytest.approx(30.0, abs=0.1)
    assert loop.ugf == pytest.approx(180e6, rel=1e-3)
    assert loop.crossings[-1].frequency == pytest.approx(450e6, rel=1e-3)


def test_least_margin_at_the_rising_crossing():
    loop = loop_margin.analyse(*returning(55, 25, 60))
    assert loop.margin_deg == pytest.approx(25.0, abs=0.1)
    assert loop.crossings[1].rising


def test_two_returns_are_counted_and_described():
    level = [(1e5, 40), (100e6, 0), (120e6, -1), (150e6, 1), (200e6, -1), (250e6, 1), (400e6, 0), (1e10, -50)]
    loop = loop_margin.analyse(*shaped(level, [(1e5, -90), (1e10, -150)]))
    assert loop.returns == 2
    text = "\n".join(loop_margin.describe("dm loop of int2 at code 0", loop))
    assert text.count("returns above 0 dB") == 2
    assert "dm loop of int2 at code 0" in text


# ----------------------------------------------------------------------------
# Tian's two injections
# ----------------------------------------------------------------------------

def probe_runs(gm, upstream, downstream):
    """tv and ia of a probe between a driven node (upstream) and a loaded one (downstream) that controls gm."""
    tvs, ias = [], []
    for zu, zl in zip(upstream, downstream):
        # unknowns v(up), v(down), probe current from down to up
        matrix = np.array([[-1 / zu, -gm, 1], [0, -1 / zl, -1], [-1, 1, 0]], complex)
        up, down, _ = np.linalg.solve(matrix, np.array([0, 0, 1], complex))
        tvs.append(-up / down)
        _, _, current = np.linalg.solve(matrix, np.array([0, -1, 0], complex))
        ias.append(current)
    return np.array(tvs), np.array(ias)


def test_tian_gives_the_return_ratio_of_a_bilateral_cut():
    omega = 2 * np.pi * FREQUENCY
    upstream = 5e3 / (1 + 1j * omega * 5e3 * 2e-12)
    downstream = 2e3 / (1 + 1j * omega * 2e3 * 1e-12)
    tv, ia = probe_runs(2e-2, upstream, downstream)
    expected = 2e-2 * upstream * downstream / (upstream + downstream)
    assert np.allclose(loop_margin.tian(tv, ia), expected, rtol=1e-9)
    assert not np.allclose(tv, expected, rtol=1e-2)


def test_tian_on_a_gate_is_the_voltage_ratio():
    tv = (100e6 / FREQUENCY) * np.exp(-1j * np.radians(120))
    assert np.allclose(loop_margin.tian(tv, np.ones_like(tv)), tv)


# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------

def test_no_crossing_fails():
    with pytest.raises(loop_margin.MarginError):
        loop_margin.analyse(FREQUENCY, 10 * np.exp(-1j * np.radians(100)) * np.ones_like(FREQUENCY))
    with pytest.raises(loop_margin.MarginError):
        loop_margin.analyse(FREQUENCY, 0.5 * np.exp(-1j * np.radians(100)) * np.ones_like(FREQUENCY))


def test_coarse_sweep_at_a_crossing_fails():
    frequency = np.array([1e6, 1e8, 1e9])
    gain = np.array([10, 0.5 * np.exp(-1j * np.radians(100)), 0.1])
    with pytest.raises(loop_margin.MarginError):
        loop_margin.analyse(frequency, gain)


def test_bad_samples_fail():
    gain = 100e6 / FREQUENCY * np.exp(-1j)
    with pytest.raises(loop_margin.MarginError):
        loop_margin.analyse(FREQUENCY[::-1], gain)
    bad = gain.copy()
    bad[10] = np.nan
    with pytest.raises(loop_margin.MarginError):
        loop_margin.analyse(FREQUENCY, bad)
    with pytest.raises(loop_margin.MarginError):
        loop_margin.analyse(FREQUENCY[:1], gain[:1])


def test_table_reads_back(tmp_path):
    tv = (100e6 / FREQUENCY) * np.exp(-1j * np.radians(127.7))
    path = tmp_path / "loop.txt"
    write_table(path, FREQUENCY, {"tv": tv, "ia": np.ones_like(tv)})
    frequency, vectors = loop_margin.read_table(path, ["tv", "ia"])
    loop = loop_margin.analyse(frequency, loop_margin.tian(vectors["tv"], vectors["ia"]))
    assert loop.margin_deg == pytest.approx(52.3, abs=0.01)


def test_missing_table_fails(tmp_path):
    with pytest.raises(loop_margin.MarginError):
        loop_margin.read_table(tmp_path / "absent.txt", ["tv", "ia"])


def test_garbled_tables_fail(tmp_path):
    with pytest.raises(loop_margin.MarginError):
        loop_margin.read_table(CASES / "loop_garbled.txt", ["tv", "ia"])
    header = "frequency tv tv ia ia\n"
    garbled = {
        "empty.txt": "",
        "header.txt": "frequency tv tv\n1e6 1 0\n2e6 1 0\n",
        "short.txt": header + "1e6 1 0 1 0\n2e6 1 0 1\n",
        "word.txt": header + "1e6 1 0 1 0\n2e6 1 0 one 0\n",
        "nan.txt": header + "1e6 1 0 1 0\n2e6 nan 0 1 0\n",
        "single.txt": header + "1e6 1 0 1 0\n",
    }
    for name, text in garbled.items():
        path = tmp_path / name
        path.write_text(text)
        with pytest.raises(loop_margin.MarginError):
            loop_margin.read_table(path, ["tv", "ia"])


def test_post_fails_on_a_missing_file(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert loop_margin.main(["loop_margin.py", "vi_loop.txt"]) == 1
    assert capsys.readouterr().out.startswith("error:")


def test_post_prints_the_figures(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    frequency, gain = returning(55, 70, 30)
    write_table(tmp_path / "vi_loop.txt", frequency, {"tv": gain, "ia": np.ones(len(frequency))})
    assert loop_margin.main(["loop_margin.py", "vi_loop.txt"]) == 0
    out = capsys.readouterr().out
    assert "pm_deg = 30.0" in out
    assert "returns = 1" in out
    assert "ugf_mhz = 180.0" in out
