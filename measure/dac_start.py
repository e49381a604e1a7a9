# ------------------------------------------------------------------------------
# dac_start.py  DAC current settling after power-up
# ------------------------------------------------------------------------------
"""usage: python3 -m measure.dac_start [folder]

Reads dac_start.txt (wrdata of the currents into both outputs of dac_main and
of dac_fast) and prints settle_ns and fast_settle_ns, the last time from the
start of the record at which each array's total current lies outside 1% of
its final value, and main_ua, the final main DAC current.
"""

import sys

import numpy as np

from measure.records import MeasurementError, figure, last_failure, read_wrdata, run_folder

RECORD_FILE = "dac_start.txt"
VECTORS = ["mainp", "mainn", "fastp", "fastn"]
TOLERANCE = 0.01
FINAL = 0.5e-6
DRIFT = 0.001


def final_value(time, current):
    """Mean over the last FINAL of the record, which must be flat."""
    window = time >= time[-1] - FINAL
    if np.count_nonzero(window) < 4:
        raise MeasurementError("fewer than four samples in the last %.1f us" % (FINAL * 1e6))
    final = np.mean(current[window])
    if abs(final) < 1e-7:
        raise MeasurementError("the array carries %.3g A at the end of the record" % final)
    halves = np.array_split(current[window], 2)
    if abs(np.mean(halves[1]) - np.mean(halves[0])) > DRIFT * abs(final):
        raise MeasurementError("the current still drifts at the end of the record")
    return final


def settle_time(time, current):
    """Last time outside TOLERANCE of the final value, and that value."""
    final = final_value(time, current)
    settle = last_failure(time, np.abs(current - final) > TOLERANCE * abs(final))
    if settle >= time[-1] - FINAL:
        raise MeasurementError("the current leaves its band inside the final window")
    return settle, final


def main(arguments):
    folder = run_folder(arguments)
    try:
        time, (mainp, mainn, fastp, fastn) = read_wrdata(folder / RECORD_FILE, len(VECTORS))
        settle, final = settle_time(time, mainp + mainn)
        print(figure("main_ua", abs(final) * 1e6))
        print(figure("settle_ns", settle * 1e9))
        fast_settle, _ = settle_time(time, fastp + fastn)
        print(figure("fast_settle_ns", fast_settle * 1e9))
    except MeasurementError as error:
        sys.exit("measure.dac_start: %s" % error)


if __name__ == "__main__":
    main(sys.argv[1:])
