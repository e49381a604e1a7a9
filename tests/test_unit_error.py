# ------------------------------------------------------------------------------
# test_unit_error.py  unit error of known arrays
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from measure.records import MeasurementError
from measure.unit_error import main, unit_error_pct

time = np.arange(0, 70e-9, 20e-12)
UNIT = 7.14e-6


def record(currents, sign=-1.0):
    slot = np.clip((time // 10e-9).astype(int), 0, 6)
    return sign * np.asarray(currents)[slot]


@pytest.mark.parametrize("error", [0.5, -0.5, 2.0])
def test_known_unit_error(error):
    currents = [UNIT] * 7
    currents[3] = UNIT * (1 + error / 100)
    mean = (6 + 1 + error / 100) / 7
    expected = 100 * ((1 + error / 100) / mean - 1)
    assert unit_error_pct(time, record(currents)) == pytest.approx(expected, abs=1e-6)


def test_other_units_move_the_mean():
    currents = [UNIT * 1.01, UNIT, UNIT, UNIT, UNIT, UNIT, UNIT * 0.97]
    expected = 100 * (1 / (6.98 / 7) - 1)
    assert unit_error_pct(time, record(currents, sign=1.0)) == pytest.approx(expected, abs=1e-6)


def test_dead_unit_fails():
    currents = [UNIT] * 7
    currents[5] = 0.0
    with pytest.raises(MeasurementError):
        unit_error_pct(time, record(currents))


def test_short_record_fails():
    with pytest.raises(MeasurementError):
        unit_error_pct(time[:1000], record([UNIT] * 7)[:1000])


def test_missing_file_fails(tmp_path):
    with pytest.raises(SystemExit):
        main([str(tmp_path)])
