# ------------------------------------------------------------------------------
# dc_error.py  static DC error of the front end
# ------------------------------------------------------------------------------
"""usage: python3 -m measure.dc_error [folder]

Reads dcerror.txt, the ngspice print of x1_pos x1_neg vg1_pos vg1_neg for the
static codes 0..7, and prints error_pos_pct, error_neg_pct, offset_mv and
fullscale_error_pct.
"""

import math
import sys
from pathlib import Path

import numpy as np

from measure.records import MeasurementError, figure, run_folder

RECORD_FILE = "dcerror.txt"
LEVELS = 7
INPUT_FS = 0.5
COLUMNS = ["x1_pos", "x1_neg", "vg1_pos", "vg1_neg"]


def read_print(path):
    """Columns of an ngspice print of vectors over the indices 0..LEVELS."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError("record %s is missing" % path)
    lines = path.read_text().splitlines()
    header = [number for number, line in enumerate(lines) if line.split()[:1] == ["Index"]]
    if len(header) != 1 or lines[header[0]].split()[1:] != COLUMNS:
        raise MeasurementError("%s has no header 'Index %s'" % (path, " ".join(COLUMNS)))
    rows = []
    for line in lines[header[0] + 1:]:
        if not line.strip() or set(line.strip()) == {"-"}:
            continue
        fields = line.split()
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasurementError("%s: row does not parse: %r" % (path, line[:80]))
        if len(values) != len(COLUMNS) + 1 or values[0] != len(rows):
            raise MeasurementError("%s: row out of order or short: %r" % (path, line[:80]))
        if not all(math.isfinite(value) for value in values):
            raise MeasurementError("%s: row holds a non-finite value" % path)
        rows.append(values[1:])
    if len(rows) != LEVELS + 1:
        raise MeasurementError("%s holds %d codes, expected %d" % (path, len(rows), LEVELS + 1))
    data = np.array(rows)
    return {name: data[:, k] for k, name in enumerate(COLUMNS)}


def balance(residue, virtual_ground):
    """Fractional code at which the residue crosses zero, and the virtual ground there.

    The residue falls as the code rises. Inside the loop the modulator dithers
    between the two codes around the crossing, so their linear interpolation is
    the mean code that it settles on.
    """
    falls = np.nonzero((residue[:-1] > 0) & (residue[1:] <= 0))[0]
    if len(falls) != 1:
        raise MeasurementError("the residue does not cross zero exactly once: %s" % residue)
    n = falls[0]
    fraction = residue[n] / (residue[n] - residue[n + 1])
    ground = virtual_ground[n] + fraction * (virtual_ground[n + 1] - virtual_ground[n])
    return n + fraction, ground


def mean_code(ones):
    return (2.0 * ones - LEVELS) / LEVELS


def dc_errors(columns):
    """Errors at +-INPUT_FS in %FS, input offset in mV and DAC full-scale error in %.

    The feedback resistors run from x1n to vg1p and from x1p to vg1n, so their
    differential current is -(x1 + vg1)/R. The modulator balances where the mean
    current into C1 is zero, which is where x1 + vg1 crosses zero, not x1 alone:
    an ota1 offset must reach the error through R_in only.
    """
    ones_pos, ground_pos = balance(columns["x1_pos"] + columns["vg1_pos"], columns["vg1_pos"])
    ones_neg, ground_neg = balance(columns["x1_neg"] + columns["vg1_neg"], columns["vg1_neg"])
    code_pos, code_neg = mean_code(ones_pos), mean_code(ones_neg)
    error_pos = 100.0 * (code_pos - INPUT_FS)
    error_neg = 100.0 * (code_neg + INPUT_FS)
    offset_mv = 1e3 * 0.5 * (ground_pos + ground_neg)
    fullscale = 100.0 * (2.0 * INPUT_FS / (code_pos - code_neg) - 1.0)
    return error_pos, error_neg, offset_mv, fullscale


def main(arguments):
    folder = run_folder(arguments)
    try:
        error_pos, error_neg, offset_mv, fullscale = dc_errors(read_print(folder / RECORD_FILE))
        print(figure("error_pos_pct", error_pos))
        print(figure("error_neg_pct", error_neg))
        print(figure("offset_mv", offset_mv))
        print(figure("fullscale_error_pct", fullscale))
    except MeasurementError as error:
        sys.exit("measure.dc_error: %s" % error)


if __name__ == "__main__":
    main(sys.argv[1:])
