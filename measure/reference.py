# ------------------------------------------------------------------------------
# reference.py  DAC reference voltage at the end of a record
# ------------------------------------------------------------------------------
"""usage: python3 -m measure.reference [folder]

Reads startup_slow.txt (wrdata of vrefp, vrefn and x, the foot of R_ref) and
prints ref_error_pct, the error of the voltage across R_ref against
vrefp - vrefn over the last 20 us.
"""

import sys

import numpy as np

from measure.records import MeasurementError, figure, read_wrdata, run_folder

RECORD_FILE = "startup_slow.txt"
WINDOW = 20e-6


def reference_error_pct(time, vrefp, vrefn, foot):
    window = time >= time[-1] - WINDOW
    if np.count_nonzero(window) < 2:
        raise MeasurementError("fewer than two samples in the last 20 us")
    span = np.mean(vrefp[window] - vrefn[window])
    if span <= 0.05:
        raise MeasurementError("the references span %.3g V at the end of the record" % span)
    across = np.mean(vrefp[window] - foot[window])
    return 100.0 * abs(across - span) / span


def main(arguments):
    folder = run_folder(arguments)
    try:
        time, (vrefp, vrefn, foot) = read_wrdata(folder / RECORD_FILE, 3)
        print(figure("ref_error_pct", reference_error_pct(time, vrefp, vrefn, foot)))
    except MeasurementError as error:
        sys.exit("measure.reference: %s" % error)


if __name__ == "__main__":
    main(sys.argv[1:])
