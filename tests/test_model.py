# ----------------------------------------------------------------------------
# test_model.py : the Verilog-A filter model against known answers
# ----------------------------------------------------------------------------

import math
import re
import subprocess

import numpy as np
import pytest

import im3_post
import sweeps

IDEAL = {"a0": 1e7, "gbw": 1e13}

# element values of the ladder, Ohm and F
R_IN, R_1, R_21, R_12 = 7009.8, 14015.7, 9536.2, 11685.0
C_UNIT, C_COUPLING    = 237.62e-15, 29.80e-15
R_SOURCE              = 1e3

# elliptic prototype, 0.5 dB ripple and stop-band edge at twice the passband edge
RIPPLE_DB   = 0.50
NOTCH_RATIO = 2.270
FLOOR_DB    = 31.19


@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    return sweeps.compile_model(sweeps.SOURCE, tmp_path_factory.mktemp("model") / "lrc_filter.osdi")


def response(osdi, folder, **values):
    parameters = dict(sweeps.PARAMETERS, **values)
    sweeps.run_deck(sweeps.response_deck(osdi, parameters), folder)
    return sweeps.gain_db(im3_post.read_columns(folder / "response.txt", 3))


def corner(osdi, folder, **values):
    return sweeps.corner_hz(*response(osdi, folder, **values))


def ngspice_status(folder, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / "deck.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    return done.returncode, done.stdout + done.stderr


# ----------------------------------------------------------------------------
# Half circuit with ideal op-amps and no phase lead
# ----------------------------------------------------------------------------

def half_circuit(freq, code):
    """Differential response from the sources' EMF, solved from the ladder's
    three node equations at virtual ground."""
    c_int = (15 + code) * C_UNIT
    c_cpl = (15 + code) * C_COUPLING
    found = []
    for s in 2j * np.pi * np.asarray(freq):
        matrix = np.array([[1 / R_1 + s * c_int, 1 / R_21,    -s * c_cpl],
                           [-1 / R_12,           s * c_int,   1 / R_12],
                           [-s * c_cpl,          -1 / R_21,   1 / R_1 + s * c_int]])
        drive = np.array([1 / (R_IN + R_SOURCE), 0, 0])
        found.append(np.linalg.solve(matrix, drive)[2])
    return 20 * np.log10(np.abs(found))


# ----------------------------------------------------------------------------
# Prototype measures
# ----------------------------------------------------------------------------

def prototype_figures(freq, gain):
    """Ripple, notch over passband edge and stop-band floor of an elliptic response."""
    edge3 = sweeps.corner_hz(freq, gain)
    passband = freq < edge3
    dips = [i for i in range(1, np.count_nonzero(passband) - 1) if gain[i] < gain[i - 1] and gain[i] <= gain[i + 1]]
    assert dips, "no ripple minimum in the passband"
    peak = np.max(gain[passband])
    ripple = peak - gain[dips[0]]

    notch = sweeps.notch_hz(freq, gain, edge3)
    inside = np.nonzero((freq < notch) & (gain >= peak - RIPPLE_DB))[0]
    i = inside[-1]
    span = (peak - RIPPLE_DB - gain[i]) / (gain[i + 1] - gain[i])
    edge = 10 ** (math.log10(freq[i]) + span * math.log10(freq[i + 1] / freq[i]))

    floor = sweeps.gain_at(freq, gain, sweeps.REFERENCE) - np.max(gain[freq > notch])
    return ripple, notch / edge, floor


# ----------------------------------------------------------------------------
# Ideal op-amps, phase lead removed
# ----------------------------------------------------------------------------

def test_ideal_response_is_the_elliptic_prototype(osdi, tmp_path):
    freq, gain = response(osdi, tmp_path, rlead=0, **IDEAL)
    ripple, notch_ratio, floor = prototype_figures(freq, gain)
    assert ripple == pytest.approx(RIPPLE_DB, abs=0.01)
    assert notch_ratio == pytest.approx(NOTCH_RATIO, abs=0.005)
    assert floor == pytest.approx(FLOOR_DB, abs=0.1)


def test_ideal_dc_gain_from_the_source(osdi, tmp_path):
    freq, gain = response(osdi, tmp_path, rlead=0, **IDEAL)
    expected = 20 * math.log10(R_1 / (2 * (R_IN + R_SOURCE)))
    assert sweeps.gain_at(freq, gain, 10e3) == pytest.approx(expected, abs=0.002)


@pytest.mark.parametrize("code", [0, 6, 15])
def test_ideal_response_matches_half_circuit(osdi, tmp_path, code):
    freq, gain = response(osdi, tmp_path, rlead=0, code=code, **IDEAL)
    keep = freq < 20e6
    difference = 10 ** (gain[keep] / 20) - 10 ** (half_circuit(freq[keep], code) / 20)
    assert np.max(np.abs(difference)) < 1e-4


# ----------------------------------------------------------------------------
# Scaling and code
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("spread", ["cspread", "rspread"])
def test_doubled_spread_halves_corner(osdi, tmp_path, spread):
    base = corner(osdi, tmp_path / "base", **IDEAL)
    doubled = corner(osdi, tmp_path / "doubled", **IDEAL, **{spread: 2.0})
    assert doubled / base == pytest.approx(0.5, rel=0.005)


def test_corner_follows_bank_capacitance(osdi, tmp_path):
    lowest = corner(osdi, tmp_path / "code0", code=0, **IDEAL)
    highest = corner(osdi, tmp_path / "code15", code=15, **IDEAL)
    assert highest / lowest == pytest.approx(15 / 30, rel=0.005)


def test_corner_falls_with_every_code(osdi, tmp_path):
    corners = [corner(osdi, tmp_path / f"code{code}", code=code) for code in range(16)]
    assert all(later < earlier for earlier, later in zip(corners, corners[1:]))


# ----------------------------------------------------------------------------
# Op-amp terms
# ----------------------------------------------------------------------------

def test_finite_gbw_lowers_corner(osdi, tmp_path):
    ideal = corner(osdi, tmp_path / "ideal", rlead=0, **IDEAL)
    slow = corner(osdi, tmp_path / "slow", rlead=0, a0=1e7, gbw=80e6)
    assert slow < ideal * 0.99


def test_phase_lead_takes_back_the_peaking_of_a_finite_gbw(osdi, tmp_path):
    ideal = sweeps.ripple_db(*response(osdi, tmp_path / "ideal", rlead=0, **IDEAL))
    slow = sweeps.ripple_db(*response(osdi, tmp_path / "slow", rlead=0, a0=1e7, gbw=80e6))
    lead = sweeps.ripple_db(*response(osdi, tmp_path / "lead", a0=1e7, gbw=80e6))
    assert slow > ideal + 0.5
    assert abs(lead - ideal) < 0.2


def test_finite_dc_gain_lowers_gain(osdi, tmp_path):
    freq, ideal = response(osdi, tmp_path / "ideal", **IDEAL)
    _, finite = response(osdi, tmp_path / "finite", a0=100, gbw=1e13)
    assert sweeps.gain_at(freq, finite, 10e3) < sweeps.gain_at(freq, ideal, 10e3) - 0.1


def test_outputs_rest_at_vcm(osdi, tmp_path):
    parameters = dict(sweeps.PARAMETERS, vcm=0.8)
    deck = sweeps.response_deck(osdi, parameters).replace("ac " + sweeps.SWEEP, "op\nprint v(outp) v(outn)")
    status, log = ngspice_status(tmp_path, deck)
    assert status == 0
    values = [float(value) for value in re.findall(r"(?m)^v\(out[pn]\) = (\S+)", log)]
    assert values == pytest.approx([0.8, 0.8], abs=1e-6)


# ----------------------------------------------------------------------------
# Parameters that must fail
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("values", [{"gbw": -80e6}, {"gbw": 0}, {"a0": 0}, {"code": 16}, {"code": -1},
                                    {"rspread": 0}, {"cspread": -1}, {"vin_lin": 0}, {"vcm": 2.5}])
def test_parameter_out_of_range_stops_ngspice(osdi, tmp_path, values):
    parameters = dict(sweeps.PARAMETERS, **values)
    status, log = ngspice_status(tmp_path, sweeps.response_deck(osdi, parameters))
    assert status != 0
    assert "out of bounds" in log
    with pytest.raises(sweeps.RunError):
        sweeps.run_deck(sweeps.response_deck(osdi, parameters), tmp_path / "again")


@pytest.mark.parametrize("card", ["gbww=80e6", "gbw=fast", "gbw=", "gbw"])
def test_garbled_parameter_stops_ngspice(osdi, tmp_path, card):
    deck = re.sub(r"\bgbw=\S+", card, sweeps.response_deck(osdi, sweeps.PARAMETERS))
    assert card in deck
    status, _ = ngspice_status(tmp_path, deck)
    assert status != 0


def test_script_defaults_are_the_model_defaults():
    text = sweeps.SOURCE.read_text()
    found = dict(re.findall(r"parameter real (\w+)\s*=\s*(\S+)", text))
    assert {name: float(value) for name, value in found.items()} == pytest.approx(sweeps.PARAMETERS)


# ----------------------------------------------------------------------------
# Two tones
# ----------------------------------------------------------------------------

def im3(osdi, folder, tone, **values):
    parameters = dict(sweeps.PARAMETERS, **values)
    sweeps.run_deck(sweeps.im3_deck(osdi, parameters, tone), folder)
    return sweeps.im3_figure(folder)[0]


def test_linear_model_leaves_no_product(osdi, tmp_path):
    figure = im3(osdi, tmp_path, 0.4, vin_lin=1e3, vout_max=1e3)
    assert figure > 150


def test_product_rises_three_times_as_fast_as_the_tones(osdi, tmp_path):
    low = im3(osdi, tmp_path / "low", 0.05)
    high = im3(osdi, tmp_path / "high", 0.1)
    assert low - high == pytest.approx(20 * math.log10(4), abs=0.3)


def test_narrower_input_stage_gives_more_product(osdi, tmp_path):
    wide = im3(osdi, tmp_path / "wide", 0.15)
    narrow = im3(osdi, tmp_path / "narrow", 0.15, vin_lin=sweeps.PARAMETERS["vin_lin"] / 2)
    assert wide - narrow == pytest.approx(20 * math.log10(4), abs=0.5)


# ----------------------------------------------------------------------------
# Sweeps end to end
# ----------------------------------------------------------------------------

def test_response_sweep_writes_every_code(osdi, tmp_path, capsys):
    assert sweeps.main(["response", "--osdi", str(osdi), "--out", str(tmp_path)]) == 0
    rows = (tmp_path / "response.csv").read_text().splitlines()
    assert rows[0] == "code,f3db_mhz,ripple_db,atten8_db,notch_mhz,gain_db"
    assert [int(row.split(",")[0]) for row in rows[1:]] == list(range(16))
    assert "worst ripple" in (tmp_path / "response.txt").read_text()


def test_im3_sweep_writes_every_level(osdi, tmp_path):
    assert sweeps.main(["im3", "--osdi", str(osdi), "--out", str(tmp_path), "--levels", "50,100"]) == 0
    rows = (tmp_path / "im3.csv").read_text().splitlines()
    assert rows[0] == "tone_mv,im3_db,iip3_mv,floor_db"
    assert [float(row.split(",")[0]) for row in rows[1:]] == [50, 100]


def test_sweep_fails_on_a_failed_run(osdi, tmp_path, capsys):
    assert sweeps.main(["response", "--gbw", "-1", "--osdi", str(osdi), "--out", str(tmp_path)]) == 1
    assert "out of bounds" in capsys.readouterr().err
