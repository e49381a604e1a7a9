# ------------------------------------------------------------------------------
# test_flow_arrival.py  arrival of t for the flow's input delays
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches" / "dev"))

from measure.records import MeasurementError  # noqa: E402
from tarrival import arrival_figures, main, transitions  # noqa: E402

SUPPLY = 1.2
PERIOD = 3.125e-9
STEP = 1e-12
time = np.arange(0, 10 * PERIOD, STEP)
FIRST_EDGE = PERIOD / 2


def clock():
    phase = np.mod(time - FIRST_EDGE, PERIOD)
    return np.where(phase < PERIOD / 2, SUPPLY, 0.0)


def output(delay, slew, pattern):
    """Ramps of 20-80% time slew, centred delay after the edges that pattern toggles."""
    wave = np.zeros_like(time)
    level = 0.0
    ramp = slew / 0.6
    for edge_number, value in enumerate(pattern):
        centre = FIRST_EDGE + edge_number * PERIOD + delay
        target = SUPPLY * value
        if target != level:
            start = centre - ramp / 2
            moving = np.clip((time - start) / ramp, 0.0, 1.0)
            after = time >= start
            wave[after] = level + (target - level) * moving[after]
            level = target
    return wave


PATTERN = [1, 1, 0, 1, 0, 0, 1, 0, 0]


def test_known_delay_and_slew():
    arrival, slew, rising = transitions(time, clock(), output(0.6e-9, 80e-12, PATTERN))
    assert arrival == pytest.approx(np.full(5, 0.6e-9), abs=2e-12)
    assert slew == pytest.approx(np.full(5, 80e-12), abs=2e-12)
    assert list(rising) == [False, True, False, True, False]


@pytest.mark.parametrize("first, second", [(0.4e-9, 0.9e-9), (0.9e-9, 0.4e-9)])
def test_earliest_and_latest_over_outputs(first, second):
    outputs = [output(first, 50e-12, PATTERN), output(second, 110e-12, PATTERN)]
    earliest, latest, slew = arrival_figures(time, clock(), outputs)
    assert earliest == pytest.approx(0.4e-9, abs=2e-12)
    assert latest == pytest.approx(0.9e-9, abs=2e-12)
    assert slew == pytest.approx(110e-12, abs=2e-12)


def test_falling_clock_edge_is_not_the_reference():
    inverted = SUPPLY - clock()
    earliest, _, _ = arrival_figures(time, inverted, [output(0.6e-9, 50e-12, PATTERN)])
    assert earliest == pytest.approx(0.6e-9 + PERIOD / 2, abs=2e-12)


def test_output_that_never_falls_fails():
    with pytest.raises(MeasurementError):
        arrival_figures(time, clock(), [output(0.6e-9, 50e-12, [0, 0, 0, 1, 1, 1, 1, 1, 1])])


def test_missing_and_garbled_records_fail(tmp_path):
    with pytest.raises(SystemExit):
        main([str(tmp_path)])
    (tmp_path / "tarrival.txt").write_text(" ".join(["0"] * 16) + "\n" + " ".join(["1e-12"] * 15) + " x\n")
    with pytest.raises(SystemExit):
        main([str(tmp_path)])
