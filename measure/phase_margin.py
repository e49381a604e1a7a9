# ------------------------------------------------------------------------------
# phase_margin.py  phase margin of broken-loop return ratios
# ------------------------------------------------------------------------------
"""usage: python3 -m measure.phase_margin LOOP [LOOP ...]

Reads stability_LOOP.txt (wrdata of the return ratio T: frequency, real,
imaginary) from $SIGNOFF_DIR and prints LOOP_pm_deg for each loop.
"""

import os
import sys
from pathlib import Path

import numpy as np

from measure.records import MeasurementError, figure, read_complex_wrdata


def phase_margin_deg(frequency, ratio):
    """180 degrees plus the phase of T where |T| first falls through one.

    T must be a negative-feedback return ratio: large, with a phase near zero,
    at the lowest frequency.
    """
    frequency = np.asarray(frequency, dtype=float)
    ratio = np.asarray(ratio, dtype=complex)
    if np.any(np.diff(frequency) <= 0):
        raise MeasurementError("frequencies do not rise")
    magnitude = np.abs(ratio)
    if magnitude[0] <= 1.0:
        raise MeasurementError("the loop gain is below one at the lowest frequency")
    if abs(np.angle(ratio[0], deg=True)) > 45.0:
        raise MeasurementError("the return ratio is not near zero phase at the lowest frequency; "
                               "check its sign")
    below = np.nonzero(magnitude <= 1.0)[0]
    if len(below) == 0:
        raise MeasurementError("the loop gain never falls to one")
    k = below[0]
    phase = np.unwrap(np.angle(ratio))
    # interpolate the crossing on log frequency and log magnitude
    weight = (np.log(magnitude[k - 1])) / (np.log(magnitude[k - 1]) - np.log(magnitude[k]))
    crossing_phase = phase[k - 1] + weight * (phase[k] - phase[k - 1])
    return 180.0 + np.degrees(crossing_phase)


def main(loops):
    if not loops:
        sys.exit(__doc__.strip().splitlines()[0])
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("SIGNOFF_DIR is unset")
    failed = False
    for loop in loops:
        try:
            frequency, ratio = read_complex_wrdata(Path(folder) / ("stability_%s.txt" % loop))
            print(figure("%s_pm_deg" % loop, phase_margin_deg(frequency, ratio)))
        except MeasurementError as error:
            print("measure.phase_margin: %s: %s" % (loop, error), file=sys.stderr)
            failed = True
    if failed:
        sys.exit(1)


if __name__ == "__main__":
    main(sys.argv[1:])
