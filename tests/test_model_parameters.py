# ------------------------------------------------------------------------------
# test_model_parameters.py  parameter sets, spectra and the model command
# ------------------------------------------------------------------------------
import json
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from model import modulator as model
from model import parameters

ROOT = Path(__file__).resolve().parent.parent
KEYS = {"ota1_dc_gain", "ota1_ugf_hz", "ota2_dc_gain", "ota2_ugf_hz", "rc1_s", "rc2_s",
        "summer_gain", "summer_bw_hz", "alpha", "dac_gain", "ota1_offset_v", "thresholds_fs",
        "unit_currents", "noise_v_rthz", "jitter_s"}


# ------------------------------------------------------------------------------
# Parameter sets
# ------------------------------------------------------------------------------

def test_ideal_set():
    ideal = parameters.check({})
    assert set(ideal) == KEYS
    assert ideal["rc1_s"] == pytest.approx(2.6e-9)
    assert ideal["rc2_s"] == pytest.approx(4.68e-9)
    assert ideal["alpha"] == 0.22
    assert ideal["jitter_s"] == 0.5e-12
    assert np.allclose(ideal["thresholds_fs"], [-6 / 7, -4 / 7, -2 / 7, 0, 2 / 7, 4 / 7, 6 / 7])
    assert math.isinf(ideal["ota1_dc_gain"]) and math.isinf(ideal["summer_bw_hz"])


def test_given_values_are_kept():
    found = parameters.check({"alpha": 0.27, "ota1_dc_gain": 300, "unit_currents": [1.01] + [0.99] * 6})
    assert found["alpha"] == 0.27 and found["ota1_dc_gain"] == 300.0
    assert np.mean(found["unit_currents"]) == pytest.approx(1.0)
    assert found["unit_currents"][0] > found["unit_currents"][1]


@pytest.mark.parametrize("raw", [
    {"ota3_dc_gain": 300},
    {"alpha": "0.22"},
    {"alpha": True},
    {"alpha": float("nan")},
    {"alpha": 1.2},
    {"rc1_s": 2.6},
    {"rc2_s": float("inf")},
    {"jitter_s": 0.5},
    {"noise_v_rthz": 10.0},
    {"ota1_offset_v": 1.0},
    {"summer_bw_hz": 500.0},
    {"thresholds_fs": [0.0] * 6},
    {"thresholds_fs": "0 0 0 0 0 0 0"},
    {"thresholds_fs": [0.0, 0.1, 0.2, None, 0.4, 0.5, 0.6]},
    {"thresholds_fs": [-1.2, -0.8, -0.4, 0.0, 0.4, 0.8, 3.0]},
    {"unit_currents": [7.14e-6] * 7},
    {"unit_currents": [2.0, 0.0, 1.0, 1.0, 1.0, 1.0, 1.0]},
])
def test_bad_parameter_fails(raw):
    with pytest.raises(parameters.ParameterError):
        parameters.check(raw)


def test_unknown_key_is_named():
    with pytest.raises(parameters.ParameterError, match="ota3_dc_gain"):
        parameters.check({"ota3_dc_gain": 300, "alpha": 0.2})


def test_infinite_gain_is_ideal():
    assert math.isinf(parameters.check({"ota1_dc_gain": float("inf")})["ota1_dc_gain"])


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(parameters.ParameterError):
        parameters.read(tmp_path / "absent.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"alpha": 0.22,')
    with pytest.raises(parameters.ParameterError):
        parameters.read(garbled)
    listed = tmp_path / "listed.json"
    listed.write_text("[0.22]")
    with pytest.raises(parameters.ParameterError):
        parameters.read(listed)


def test_deck_values_with_suffixes(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text(".param r_a  = 10.0k\n.param c_a = 260f\n.param r_b = 1.5meg\n"
                    ".param r_c = {r_a/4}\n* .param r_d = 1k\n")
    assert parameters.read_params(deck) == pytest.approx({"r_a": 1e4, "c_a": 2.6e-13, "r_b": 1.5e6})


def test_missing_circuit_value_fails(tmp_path):
    for deck in ("loop_filter.sp", "summer.sp", "dac_ref.sp"):
        text = (ROOT / "circuits" / deck).read_text()
        (tmp_path / deck).write_text(text.replace(".param r_g ", ".param r_gx "))
    with pytest.raises(parameters.ParameterError, match="r_g"):
        parameters.circuit_values(tmp_path)


# ------------------------------------------------------------------------------
# Spectra
# ------------------------------------------------------------------------------

n = np.arange(model.RECORD)


def sine(amplitude, bin_number, phase=0.0):
    return amplitude * np.sin(2 * np.pi * bin_number * n / model.RECORD + phase)


def test_sndr_of_a_tone_and_a_noise_tone():
    codes = sine(0.5, model.TONE_BIN) + sine(0.5e-3, 300, 0.4)
    assert model.record_sndr_db(codes, model.TONE_BIN) == pytest.approx(60.0, abs=0.01)


def test_sndr_ignores_dc_and_out_of_band():
    codes = sine(0.5, model.TONE_BIN) + sine(0.5e-3, 300) + 0.01 + sine(0.3, 700)
    assert model.record_sndr_db(codes, model.TONE_BIN) == pytest.approx(60.0, abs=0.01)


@pytest.mark.parametrize("low, high", [(3e-3, 1e-3), (1e-3, 3e-3), (1e-4, 1e-4)])
def test_im3_takes_the_weaker_tone_and_the_stronger_product(low, high):
    first, second = model.IM3_BINS
    codes = (sine(0.3, first) + sine(0.316, second)
             + sine(low, 2 * first - second, 0.2) + sine(high, 2 * second - first, 1.3))
    expected = 20 * math.log10(0.3 / max(low, high))
    assert model.record_im3_dbc(codes, model.IM3_BINS) == pytest.approx(expected, abs=0.01)


def test_garbled_record_fails():
    codes = sine(0.5, model.TONE_BIN)
    codes[11] = np.inf
    with pytest.raises(model.ModelError):
        model.record_sndr_db(codes, model.TONE_BIN)
    with pytest.raises(model.ModelError):
        model.record_sndr_db(codes[:100], model.TONE_BIN)


def test_record_without_tone_fails():
    with pytest.raises(model.ModelError):
        model.record_sndr_db(np.zeros(model.RECORD), model.TONE_BIN)
    with pytest.raises(model.ModelError):
        model.record_im3_dbc(np.zeros(model.RECORD), model.IM3_BINS)


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def command(path):
    return subprocess.run([sys.executable, "-m", "model.modulator", str(path)], cwd=ROOT,
                          capture_output=True, text=True, timeout=300)


def test_command_prints_three_figures(tmp_path):
    path = tmp_path / "tt.json"
    path.write_text(json.dumps({"alpha": 0.22, "jitter_s": 0.5e-12}))
    result = command(path)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert [line.split(" = ")[0] for line in lines] == ["peak_sndr_db", "peak_at_dbfs", "im3_dbc"]
    sndr, at_dbfs, im3 = (float(line.split(" = ")[1]) for line in lines)
    assert 64.0 < sndr < 72.0 and -6.0 <= at_dbfs <= 0.0 and im3 > 70.0


@pytest.mark.parametrize("text", ['{"alpha": 0.22, "beta": 1}', '{"alpha": ', '{"unit_currents": [1, 1]}'])
def test_command_fails_on_bad_input(tmp_path, text):
    path = tmp_path / "bad.json"
    path.write_text(text)
    result = command(path)
    assert result.returncode != 0
    assert result.stdout == ""


def test_command_fails_on_missing_file(tmp_path):
    result = command(tmp_path / "absent.json")
    assert result.returncode != 0
    assert result.stdout == ""
