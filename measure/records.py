# ------------------------------------------------------------------------------
# records.py  readers for ngspice wrdata files
# ------------------------------------------------------------------------------
import math
import os
import sys
from pathlib import Path

import numpy as np


class MeasurementError(RuntimeError):
    """A record is missing, garbled or cannot give the figure."""


def read_wrdata(path, vectors):
    """Columns of a wrdata file of real vectors as (x, [y1, y2, ...]).

    wrdata repeats the scale before every vector, so a file of n vectors has 2n
    columns. Every row must parse and every scale column must agree.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError("record %s is missing" % path)
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        try:
            values = [float(field) for field in line.split()]
        except ValueError:
            raise MeasurementError("%s line %d does not parse: %r" % (path, number, line[:80]))
        if len(values) != 2 * vectors:
            raise MeasurementError("%s line %d has %d columns, expected %d"
                                   % (path, number, len(values), 2 * vectors))
        if not all(math.isfinite(value) for value in values):
            raise MeasurementError("%s line %d holds a non-finite value" % (path, number))
        rows.append(values)
    if len(rows) < 2:
        raise MeasurementError("record %s holds fewer than two rows" % path)
    data = np.array(rows)
    scale = data[:, 0]
    if not np.allclose(data[:, 0::2], scale[:, None], rtol=0, atol=1e-18 + 1e-12 * np.max(np.abs(scale))):
        raise MeasurementError("%s has scale columns that disagree" % path)
    return scale, [data[:, 2 * k + 1] for k in range(vectors)]


def read_complex_wrdata(path):
    """Frequency and complex values of a wrdata file of one complex vector."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError("record %s is missing" % path)
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        try:
            values = [float(field) for field in line.split()]
        except ValueError:
            raise MeasurementError("%s line %d does not parse: %r" % (path, number, line[:80]))
        if len(values) != 3 or not all(math.isfinite(value) for value in values):
            raise MeasurementError("%s line %d is not frequency, real, imaginary" % (path, number))
        rows.append(values)
    if len(rows) < 2:
        raise MeasurementError("record %s holds fewer than two rows" % path)
    data = np.array(rows)
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def rising_crossings(time, wave, level):
    """Times at which wave rises through level, linearly interpolated."""
    above = wave > level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def last_failure(time, failing):
    """Time of the last failing sample, or the record start if none fails."""
    index = np.nonzero(failing)[0]
    return time[index[-1]] if len(index) else time[0]


def sample(time, wave, instants):
    """Values of wave at the given instants; each must lie inside the record."""
    instants = np.asarray(instants, dtype=float)
    if np.any(instants < time[0]) or np.any(instants > time[-1]):
        raise MeasurementError("a sample instant lies outside the record")
    return np.interp(instants, time, wave)


def figure(name, value):
    """One figure line as signoff reads it."""
    if not math.isfinite(value):
        raise MeasurementError("figure %s is not finite" % name)
    return "%s = %.6g" % (name, value)


def run_folder(arguments):
    """The folder named on the command line, else $SIGNOFF_DIR; exits when neither is set."""
    folder = arguments[0] if arguments else os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("no folder given and SIGNOFF_DIR is unset")
    return Path(folder)
