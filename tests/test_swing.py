# ------------------------------------------------------------------------------
# test_swing.py  integrator swing comparison
# ------------------------------------------------------------------------------
import json

import numpy as np
import pytest

from measure import swing
from measure.modulator import SETTLE
from measure.records import MeasurementError
from measure.spectrum import RECORD

PERIOD = 3.125e-9


def test_tone_of_the_deck():
    amplitude, frequency = swing.tone_input(".param amplitude=0.25 frequency=2.5meg\n")
    assert amplitude == pytest.approx(0.25)
    assert frequency == pytest.approx(2.5e6)
    with pytest.raises(MeasurementError):
        swing.tone_input(".param amplitude=0.25\n")


def test_judged_window():
    edges = PERIOD * (0.5 + np.arange(SETTLE + RECORD + 1))
    start, end = swing.judged_window(edges)
    assert start == pytest.approx(edges[SETTLE])
    assert end - start == pytest.approx(RECORD * PERIOD)
    with pytest.raises(MeasurementError):
        swing.judged_window(edges[:-1])


def test_peak_inside_the_window_only():
    time = np.linspace(0.0, 1e-6, 20001)
    wave = 0.3 * np.sin(2 * np.pi * 2.5e6 * time)
    wave[time < 0.1e-6] = 0.9
    assert swing.peak_in(time, wave, 0.2e-6, 0.9e-6) == pytest.approx(0.3, rel=1e-4)
    assert swing.peak_in(time, -wave, 0.2e-6, 0.9e-6) == pytest.approx(0.3, rel=1e-4)
    with pytest.raises(MeasurementError):
        swing.peak_in(time, wave, 2e-6, 3e-6)


def test_error_is_relative_to_the_transistors():
    assert swing.error_pct(0.22, 0.2) == pytest.approx(10.0)
    assert swing.error_pct(0.18, 0.2) == pytest.approx(10.0)
    assert swing.error_pct(0.2, 0.1) == pytest.approx(100.0)
    assert swing.error_pct(0.1, 0.2) == pytest.approx(50.0)
    with pytest.raises(MeasurementError):
        swing.error_pct(0.1, 0.0)


def test_model_swing_takes_the_judged_cycles_through_the_source():
    from model import modulator

    first = 0.5 * PERIOD
    edges = first + PERIOD * np.arange(SETTLE + RECORD + 1)
    x1, x2, codes = swing.model_swing({}, 0.25, 2.5e6, edges)
    gain = swing.R_IN / (swing.R_IN + swing.SOURCE_R)
    record = modulator.run({}, lambda t: gain * 0.25 * np.sin(2 * np.pi * 2.5e6 * (t + first)),
                           SETTLE + RECORD + 1)
    judged = (record.time_s >= SETTLE * PERIOD) & (record.time_s <= (SETTLE + RECORD) * PERIOD)
    assert x1 == pytest.approx(np.max(np.abs(record.x1_v[judged])))
    assert x2 == pytest.approx(np.max(np.abs(record.x2_v[judged])))
    assert np.array_equal(codes, record.codes)
    assert 0.05 < x2 < 0.4 and 0.05 < x1 < 0.4


def test_missing_and_garbled_inputs_fail(tmp_path):
    with pytest.raises(SystemExit):
        swing.main([str(tmp_path)])
    (tmp_path / "parameters.json").write_text(json.dumps({"alpha": 0.2}))
    with pytest.raises(SystemExit):
        swing.main([str(tmp_path)])
    (tmp_path / "modulator.txt").write_text("0 0 0 garbage\n")
    with pytest.raises(SystemExit):
        swing.main([str(tmp_path)])
