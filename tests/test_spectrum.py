# ------------------------------------------------------------------------------
# test_spectrum.py  SNDR of known records
# ------------------------------------------------------------------------------
import math

import numpy as np
import pytest

from measure.records import MeasurementError
from measure.spectrum import RECORD, sndr_db
from model import loop

n = np.arange(RECORD)


def tone(amplitude, bin_number, phase=0.3):
    return amplitude * np.sin(2 * np.pi * bin_number * n / RECORD + phase)


def test_tone_against_one_noise_tone():
    # the bin-6 tone stands for noise: its power, scaled by 7/5, is the noise
    codes = tone(1.0, 2) + tone(0.01, 6, 1.1)
    expected = 10 * math.log10(1.0 / (1e-4 * 7 / 5))
    assert sndr_db(codes) == pytest.approx(expected, abs=0.01)


def test_noise_twice_as_large_reads_6_db_lower():
    codes = tone(1.0, 2) + tone(0.02, 6, 1.1)
    expected = 10 * math.log10(1.0 / (4e-4 * 7 / 5))
    assert sndr_db(codes) == pytest.approx(expected, abs=0.01)


def test_out_of_band_noise_is_ignored():
    codes = tone(1.0, 2) + tone(0.01, 6) + tone(0.5, 40)
    assert sndr_db(codes) == pytest.approx(10 * math.log10(1 / 1.4e-4), abs=0.01)


def test_ideal_loop_record():
    coefficients = loop.design(0.17)
    u = 0.5 * np.sin(2 * np.pi * 2.5e6 * np.arange(300) / 320e6)
    codes, _, _, _ = loop.simulate(u, coefficients)
    figure = sndr_db(codes[44:])
    assert 58.0 < figure < 70.0


def test_short_record_fails():
    with pytest.raises(MeasurementError):
        sndr_db(np.zeros(255))


def test_garbled_record_fails():
    codes = tone(1.0, 2)
    codes[7] = np.nan
    with pytest.raises(MeasurementError):
        sndr_db(codes)


def test_no_tone_fails():
    with pytest.raises(MeasurementError):
        sndr_db(np.zeros(RECORD))
