# ------------------------------------------------------------------------------
# startup.py  settling of the whole modulator after power-up
# ------------------------------------------------------------------------------
"""usage: python3 -m measure.startup [folder]

Reads startup.txt from the folder or $SIGNOFF_DIR and prints settle_ns with the
time at which each condition last failed. The main DAC current is read at its
replica in dac_ref, as the voltage across R_ref (vrefp - x) against
vrefp - vrefn.
"""

import sys

import numpy as np

from measure.modulator import decisions
from measure.records import (MeasurementError, figure, last_failure, read_wrdata, rising_crossings,
                             run_folder)

RECORD_FILE = "startup.txt"
VECTORS = ["clk", "ck", "outp", "outn", "x1p", "x1n", "x2p", "x2n", "vcm",
           "x", "vrefp", "vrefn"] + ["t%d" % k for k in range(7)]
CM_TOLERANCE = 0.03
DAC_TOLERANCE = 0.01
WINDOW = 16
MEAN_LIMIT = 2.0 / 7.0
TAIL = 100e-9


def settle_times(time, waves):
    """Last failure times of the common modes, the DAC current and conversion."""
    times = {}
    for name, (p, n) in {"ota1": ("x1p", "x1n"), "ota2": ("x2p", "x2n"),
                         "summer": ("outp", "outn")}.items():
        error = 0.5 * (waves[p] + waves[n]) - waves["vcm"]
        times[name] = last_failure(time, np.abs(error) > CM_TOLERANCE)

    span = waves["vrefp"] - waves["vrefn"]
    across = waves["vrefp"] - waves["x"]
    dac_error = np.abs(across - span) > DAC_TOLERANCE * np.maximum(np.abs(span), 1e-3)
    times["dac"] = last_failure(time, dac_error)

    # codes count only once the clock swings fully, after the supply ramp
    full = np.nonzero(waves["clk"] > 0.9 * np.max(waves["clk"]))[0][0]
    low = full + np.nonzero(waves["clk"][full:] < 0.1 * np.max(waves["clk"]))[0][0]
    ramped = slice(low, None)
    time, waves = time[ramped], {name: wave[ramped] for name, wave in waves.items()}
    codes, _ = decisions(time, waves)
    half = 0.5 * np.max(waves["clk"])
    edges = rising_crossings(time, waves["clk"], half)[:len(codes)]
    converting = np.ones(len(codes), dtype=bool)
    for start in range(len(codes)):
        block = codes[start:start + WINDOW]
        if len(block) < WINDOW:
            break
        converting[start] = len(np.unique(block)) > 1 and abs(np.mean(block)) < MEAN_LIMIT
    failing = np.nonzero(~converting[:len(codes) - WINDOW + 1])[0]
    times["conversion"] = edges[failing[-1] + 1] if len(failing) else edges[0]
    return times


def main(arguments):
    folder = run_folder(arguments)
    try:
        time, columns = read_wrdata(folder / RECORD_FILE, len(VECTORS))
        times = settle_times(time, dict(zip(VECTORS, columns)))
        settle = max(times.values())
        if settle > time[-1] - TAIL:
            raise MeasurementError("not settled %.0f ns before the end of the record (last failure "
                                   "at %.1f ns)" % (TAIL * 1e9, settle * 1e9))
        for name, value in times.items():
            print(figure("%s_ns" % name, value * 1e9))
        print(figure("settle_ns", settle * 1e9))
    except MeasurementError as error:
        sys.exit("measure.startup: %s" % error)


if __name__ == "__main__":
    main(sys.argv[1:])
