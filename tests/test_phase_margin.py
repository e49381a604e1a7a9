# ------------------------------------------------------------------------------
# test_phase_margin.py  phase margin of known return ratios
# ------------------------------------------------------------------------------
import math

import numpy as np
import pytest

from measure.phase_margin import phase_margin_deg
from measure.records import MeasurementError, read_complex_wrdata

frequency = np.logspace(0, 10, 2001)


def two_pole(gain, pole1, pole2):
    s = 1j * frequency
    return gain / ((1 + s / pole1) * (1 + s / pole2))


def exact_margin(gain, pole1, pole2):
    # |T| = 1: y^2/(p1 p2)^2 + y (1/p1^2 + 1/p2^2) + 1 - A^2 = 0 with y = f^2
    a = 1 / (pole1 * pole2) ** 2
    b = 1 / pole1 ** 2 + 1 / pole2 ** 2
    c = 1 - gain ** 2
    crossing = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    return 180 - math.degrees(math.atan(crossing / pole1) + math.atan(crossing / pole2))


@pytest.mark.parametrize("pole2", [1e6, 3e6, 3e5])
def test_two_pole_loop(pole2):
    ratio = two_pole(1e4, 1e2, pole2)
    assert phase_margin_deg(frequency, ratio) == pytest.approx(exact_margin(1e4, 1e2, pole2), abs=0.3)


def test_third_pole_lowers_margin():
    ratio = two_pole(1e4, 1e2, 1e6) / (1 + 1j * frequency / 2e6)
    assert phase_margin_deg(frequency, ratio) < exact_margin(1e4, 1e2, 1e6) - 10


def test_positive_feedback_fails():
    with pytest.raises(MeasurementError):
        phase_margin_deg(frequency, -two_pole(1e4, 1e2, 1e6))


def test_no_crossing_fails():
    with pytest.raises(MeasurementError):
        phase_margin_deg(frequency[:400], two_pole(1e4, 1e2, 1e6)[:400])


def test_no_gain_fails():
    with pytest.raises(MeasurementError):
        phase_margin_deg(frequency, two_pole(0.5, 1e2, 1e6))


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(MeasurementError):
        read_complex_wrdata(tmp_path / "stability_none.txt")
    garbled = tmp_path / "stability_bad.txt"
    garbled.write_text("1e3 1.0 0.0\n1e4 nan 0.0\n")
    with pytest.raises(MeasurementError):
        read_complex_wrdata(garbled)
    short = tmp_path / "stability_short.txt"
    short.write_text("1e3 1.0\n1e4 0.5\n")
    with pytest.raises(MeasurementError):
        read_complex_wrdata(short)
