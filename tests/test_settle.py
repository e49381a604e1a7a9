# ------------------------------------------------------------------------------
# test_settle.py  settling of known steps
# ------------------------------------------------------------------------------
import math

import numpy as np
import pytest

from measure.records import MeasurementError
from measure.settle import main, settling

STEP = 1e-12
time = np.arange(0, 6e-9, STEP)
EDGE = 1.0e-9


def record(initial, final, delay, tau):
    clk = np.where((time >= EDGE) & (time < EDGE + 1.5e-9), 1.2, 0.0)
    moving = time >= EDGE + delay
    current = np.full_like(time, initial)
    current[moving] = final + (initial - final) * np.exp(-(time[moving] - EDGE - delay) / tau)
    return clk, current


@pytest.mark.parametrize("initial, final", [(-50e-6, 50e-6), (50e-6, -50e-6), (-10e-6, 40e-6)])
def test_exponential_step(initial, final):
    delay, tau = 0.5e-9, 60e-12
    clk, current = record(initial, final, delay, tau)
    settle, centroid = settling(time, clk, current)
    expected = delay + tau * math.log(abs(final - initial) / (0.01 * abs(final)))
    assert settle == pytest.approx(expected, abs=3e-12)
    assert centroid == pytest.approx(delay + tau, abs=3e-12)


def test_slower_step_reads_longer():
    fast = settling(time, *record(-50e-6, 50e-6, 0.5e-9, 50e-12))[0]
    slow = settling(time, *record(-50e-6, 50e-6, 0.5e-9, 100e-12))[0]
    assert slow - fast == pytest.approx(50e-12 * math.log(200), abs=3e-12)


def test_unsettled_record_fails():
    clk, current = record(-50e-6, 50e-6, 0.5e-9, 2e-9)
    with pytest.raises(MeasurementError):
        settling(time, clk, current)


def test_no_step_fails():
    clk, current = record(50e-6, 50e-6, 0.5e-9, 60e-12)
    with pytest.raises(MeasurementError):
        settling(time, clk, current)


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(SystemExit):
        main([str(tmp_path)])
    (tmp_path / "settle.txt").write_text("0 0 0 1e-6\n1e-12 0 1e-12 garbage\n")
    with pytest.raises(SystemExit):
        main([str(tmp_path)])
