# ------------------------------------------------------------------------------
# settle.py  DAC settling after the clock edge
# ------------------------------------------------------------------------------
"""usage: python3 -m measure.settle [folder]

Reads settle.txt (wrdata of v(clk) and the differential DAC current) from the
folder or $SIGNOFF_DIR and prints settle_ns and delay_ns.
"""

import os
import sys
from pathlib import Path

import numpy as np

from measure.records import MeasurementError, figure, read_wrdata, rising_crossings

RECORD_FILE = "settle.txt"
TOLERANCE = 0.01
FINAL_WINDOW = 0.3e-9


def settling(time, clk, current):
    """Settling time and current centroid, both from the clk edge that caused the step.

    The final value is the mean over the last FINAL_WINDOW of the record. The step
    starts where the current first leaves the initial value by more than 1% of the
    step; its clock edge is the last clk rising edge before that.
    """
    initial = current[0]
    final = np.mean(current[time >= time[-1] - FINAL_WINDOW])
    step = final - initial
    if abs(final) <= 0 or abs(step) < 0.1 * abs(final):
        raise MeasurementError("the record holds no full-scale step")
    moved = np.nonzero(np.abs(current - initial) > TOLERANCE * abs(step))[0]
    start = time[moved[0]]
    edges = rising_crossings(time, clk, 0.5 * np.max(clk))
    edges = edges[edges < start]
    if len(edges) == 0:
        raise MeasurementError("no clk edge before the step")
    edge = edges[-1]
    outside = np.nonzero(np.abs(current - final) > TOLERANCE * abs(final))[0]
    if time[outside[-1]] >= time[-1] - FINAL_WINDOW:
        raise MeasurementError("the current has not settled by the end of the record")
    last = outside[-1]
    # interpolate the last exit from the band
    band = TOLERANCE * abs(final)
    before, after = abs(current[last] - final), abs(current[last + 1] - final)
    fraction = (before - band) / (before - after) if before != after else 0.0
    exit_time = time[last] + fraction * (time[last + 1] - time[last])
    after_edge = time >= edge
    remaining = (final - current[after_edge]) / step
    centroid = np.trapezoid(remaining, time[after_edge])
    return exit_time - edge, centroid


def main(arguments):
    folder = arguments[0] if arguments else os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("no folder given and SIGNOFF_DIR is unset")
    try:
        time, (clk, current) = read_wrdata(Path(folder) / RECORD_FILE, 2)
        settle, delay = settling(time, clk, current)
        print(figure("settle_ns", settle * 1e9))
        print(figure("delay_ns", delay * 1e9))
    except MeasurementError as error:
        sys.exit("measure.settle: %s" % error)


if __name__ == "__main__":
    main(sys.argv[1:])
