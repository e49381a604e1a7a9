# ------------------------------------------------------------------------------
# tarrival.py  arrival and slew of t after the clk edge
# ------------------------------------------------------------------------------
"""usage: python3 benches/dev/tarrival.py [folder]

Reads tarrival.txt (wrdata of v(clk) and v(t0)..v(t6)) from the folder or
$SIGNOFF_DIR and prints the earliest and latest arrival of t after the rising
clk edge, and its slowest 20 to 80% transition.
"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from measure.records import MeasurementError, figure, read_wrdata, rising_crossings, run_folder  # noqa: E402

RECORD_FILE = "tarrival.txt"
OUTPUTS = 7
START_EDGE = 2


def crossings(time, wave, level):
    """Times at which wave crosses level either way, linearly interpolated."""
    above = wave > level
    index = np.nonzero(above[:-1] != above[1:])[0]
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index]), above[index + 1]


def transitions(time, clk, wave):
    """Arrival after the last rising clk edge and 20 to 80% time of every transition.

    Transitions before clk edge START_EDGE come from the power-up state and are
    left out.
    """
    supply = np.max(clk)
    edges = rising_crossings(time, clk, 0.5 * supply)
    if len(edges) < START_EDGE + 2:
        raise MeasurementError("the record holds fewer than %d clk edges" % (START_EDGE + 2))
    middle, rising = crossings(time, wave, 0.5 * supply)
    keep = middle > edges[START_EDGE]
    middle, rising = middle[keep], rising[keep]
    low, _ = crossings(time, wave, 0.2 * supply)
    high, _ = crossings(time, wave, 0.8 * supply)

    arrivals, slews = [], []
    for instant, up in zip(middle, rising):
        edge = edges[np.searchsorted(edges, instant) - 1]
        before, after = (low, high) if up else (high, low)
        start = before[before <= instant]
        end = after[after >= instant]
        if len(start) == 0 or len(end) == 0:
            raise MeasurementError("a transition at %.3f ns has no full swing" % (instant * 1e9))
        arrivals.append(instant - edge)
        slews.append(end[0] - start[-1])
    return np.array(arrivals), np.array(slews), rising


def arrival_figures(time, clk, outputs):
    """Earliest and latest arrival and slowest transition over every output."""
    arrivals, slews = [], []
    for bit, wave in enumerate(outputs):
        arrival, slew, rising = transitions(time, clk, wave)
        if not np.any(rising) or np.all(rising):
            raise MeasurementError("t%d does not both rise and fall" % bit)
        arrivals.append(arrival)
        slews.append(slew)
    arrivals, slews = np.concatenate(arrivals), np.concatenate(slews)
    return arrivals.min(), arrivals.max(), slews.max()


def main(arguments):
    folder = run_folder(arguments)
    try:
        time, waves = read_wrdata(folder / RECORD_FILE, OUTPUTS + 1)
        earliest, latest, slew = arrival_figures(time, waves[0], waves[1:])
        print(figure("tarrival_min_ns", earliest * 1e9))
        print(figure("tarrival_max_ns", latest * 1e9))
        print(figure("tslew_max_ns", slew * 1e9))
    except MeasurementError as error:
        sys.exit("tarrival: %s" % error)


if __name__ == "__main__":
    main(sys.argv[1:])
