# ------------------------------------------------------------------------------
# test_reference.py  reference error of known records
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from measure.records import MeasurementError
from measure.reference import main, reference_error_pct

time = np.linspace(0, 1.1e-3, 1101)
vrefp = np.full_like(time, 0.75)
vrefn = np.full_like(time, 0.55)


@pytest.mark.parametrize("foot, expected", [(0.55, 0.0), (0.548, 1.0), (0.554, 2.0), (0.75, 100.0)])
def test_known_errors(foot, expected):
    assert reference_error_pct(time, vrefp, vrefn, np.full_like(time, foot)) == pytest.approx(expected, abs=1e-6)


def test_only_the_end_counts():
    foot = np.where(time < 1.0e-3, 0.75, 0.55)
    assert reference_error_pct(time, vrefp, vrefn, foot) == pytest.approx(0.0, abs=1e-6)


def test_missing_references_fail():
    with pytest.raises(MeasurementError):
        reference_error_pct(time, vrefn, vrefn, vrefp)


def test_missing_file_fails(tmp_path):
    with pytest.raises(SystemExit):
        main([str(tmp_path)])
