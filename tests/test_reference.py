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


@pytest.mark.parametrize("top, expected", [(0.75, 0.0), (0.752, 1.0), (0.746, 2.0), (0.55, 100.0)])
def test_known_errors(top, expected):
    assert reference_error_pct(time, vrefp, vrefn, np.full_like(time, top)) == pytest.approx(expected, abs=1e-6)


def test_only_the_end_counts():
    top = np.where(time < 1.0e-3, 0.3, 0.75)
    assert reference_error_pct(time, vrefp, vrefn, top) == pytest.approx(0.0, abs=1e-6)


def test_missing_references_fail():
    with pytest.raises(MeasurementError):
        reference_error_pct(time, vrefn, vrefn, vrefp)


def test_missing_file_fails(tmp_path):
    with pytest.raises(SystemExit):
        main([str(tmp_path)])
