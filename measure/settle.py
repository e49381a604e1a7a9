# ------------------------------------------------------------------------------
# settle.py  DAC settling after the clock edge
# ------------------------------------------------------------------------------
"""usage: python3 -m measure.settle [folder]

Reads settle.txt (wrdata of v(clk) and the differential DAC current) from the
folder or $SIGNOFF_DIR and prints settle_ns and delay_ns.
"""

import sys

import numpy as np

from measure.records import MeasurementError, figure, read_wrdata, rising_crossings, run_folder

RECORD_FILE = "settle.txt"
TOLERANCE = 0.01
FINAL_WINDOW = 0.3e-9


def deciding_edge(time, clk, current):
    """The clk edge that caused the step, with the current before it and at the end.

    The final value is the mean over the last FINAL_WINDOW of the record. The
    deciding edge is the last clk rising edge ahead of which the current still
    lay more than half the step away from the final value, and the initial value
    is the mean over FINAL_WINDOW just before that edge.
    """
    final = np.mean(current[time >= time[-1] - FINAL_WINDOW])
    edges = rising_crossings(time, clk, 0.5 * np.max(clk))
    edges = edges[edges > time[0] + FINAL_WINDOW]
    if len(edges) == 0:
        raise MeasurementError("the record holds no clk edge")

    def before(edge):
        return np.mean(current[(time >= edge - FINAL_WINDOW) & (time < edge)])

    levels = np.array([before(edge) for edge in edges])
    away = np.nonzero(np.abs(levels - final) > 0.5 * np.abs(levels - final).max())[0]
    if abs(final) <= 0 or len(away) == 0:
        raise MeasurementError("the record holds no step")
    edge, initial = edges[away[-1]], levels[away[-1]]
    if abs(final - initial) < 0.1 * abs(final):
        raise MeasurementError("the record holds no full-scale step")
    return edge, initial, final


def settling(time, clk, current):
    """Settling time and current centroid, both from the clk edge that caused the step."""
    edge, initial, final = deciding_edge(time, clk, current)
    step = final - initial

    after_edge = time >= edge
    outside = np.nonzero(after_edge & (np.abs(current - final) > TOLERANCE * abs(final)))[0]
    if len(outside) == 0:
        raise MeasurementError("the current never leaves its final band after the edge")
    last = outside[-1]
    if time[last] >= time[-1] - FINAL_WINDOW:
        raise MeasurementError("the current has not settled by the end of the record")

    # interpolate the last exit from the band
    band = TOLERANCE * abs(final)
    previous, following = abs(current[last] - final), abs(current[last + 1] - final)
    fraction = (previous - band) / (previous - following) if previous != following else 0.0
    exit_time = time[last] + fraction * (time[last + 1] - time[last])
    remaining = (final - current[after_edge]) / step
    centroid = np.trapezoid(remaining, time[after_edge])
    return exit_time - edge, centroid


def main(arguments):
    folder = run_folder(arguments)
    try:
        time, (clk, current) = read_wrdata(folder / RECORD_FILE, 2)
        settle, delay = settling(time, clk, current)
        print(figure("settle_ns", settle * 1e9))
        print(figure("delay_ns", delay * 1e9))
    except MeasurementError as error:
        sys.exit("measure.settle: %s" % error)


if __name__ == "__main__":
    main(sys.argv[1:])
