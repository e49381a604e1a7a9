# ------------------------------------------------------------------------------
# unit_error.py  one DAC unit against the array mean
# ------------------------------------------------------------------------------
"""usage: python3 -m measure.unit_error [folder]

Reads dacmatch.txt (wrdata of the current into outp while unit k alone is
steered there from 10k to 10k + 10 ns) and prints unit_error_pct of unit 3.
"""

import sys

import numpy as np

from measure.records import MeasurementError, figure, read_wrdata, run_folder

RECORD_FILE = "dacmatch.txt"
UNITS = 7
UNIT_UNDER_TEST = 3
SLOT = 10e-9
WINDOW = (6e-9, 9.5e-9)


def unit_currents(time, current):
    """Mean current of each unit over the settled part of its slot."""
    currents = []
    for k in range(UNITS):
        inside = (time >= k * SLOT + WINDOW[0]) & (time <= k * SLOT + WINDOW[1])
        if np.count_nonzero(inside) < 2:
            raise MeasurementError("the record does not cover unit %d" % k)
        currents.append(np.trapezoid(current[inside], time[inside]) / (time[inside][-1] - time[inside][0]))
    currents = np.abs(np.array(currents))
    if np.min(currents) < 0.5 * np.max(currents):
        raise MeasurementError("a unit carries less than half of another: %s" % currents)
    return currents


def unit_error_pct(time, current, unit=UNIT_UNDER_TEST):
    return error_of(unit_currents(time, current), unit)


def error_of(currents, unit=UNIT_UNDER_TEST):
    return 100.0 * (currents[unit] / np.mean(currents) - 1.0)


def main(arguments):
    folder = run_folder(arguments)
    try:
        time, (current,) = read_wrdata(folder / RECORD_FILE, 1)
        currents = unit_currents(time, current)
        print(figure("mean_unit_ua", np.mean(currents) * 1e6))
        print(figure("unit_error_pct", error_of(currents)))
    except MeasurementError as error:
        sys.exit("measure.unit_error: %s" % error)


if __name__ == "__main__":
    main(sys.argv[1:])
