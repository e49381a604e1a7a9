# ------------------------------------------------------------------------------
# modulator.py  code records of the whole modulator
# ------------------------------------------------------------------------------
"""Post-processing of the tone and dc benches.

usage: python3 -m measure.modulator tone|dc [folder]
The folder defaults to $SIGNOFF_DIR and must hold modulator.txt, written by the
deck with wrdata: clk, ck, the summer outputs and t0..t6.
"""

import os
import sys
from pathlib import Path

import numpy as np

from measure.records import MeasurementError, figure, read_wrdata, rising_crossings, run_folder, sample
from measure.spectrum import RECORD, power_spectrum, sndr_db

LEVELS = 7
FS_Q = 0.2
SETTLE = 44
DC_CYCLES = 200
CODE_DELAY = 0.7
LOOKAHEAD = 10e-12
RECORD_FILE = "modulator.txt"
VECTORS = ["clk", "ck", "outp", "outn"] + ["t%d" % k for k in range(LEVELS)]


def load(folder):
    time, columns = read_wrdata(Path(folder) / RECORD_FILE, len(VECTORS))
    return time, dict(zip(VECTORS, columns))


def decisions(time, waves):
    """Codes (2n - 7)/7 and the sampled quantizer input, one entry per ck edge.

    The thermometer outputs are read CODE_DELAY of a period after each clk edge,
    once the retimed decision has settled, and the summer output LOOKAHEAD before
    each ck edge, which is what the latches decide on.
    """
    half = 0.5 * np.max(waves["clk"])
    clk_edges = rising_crossings(time, waves["clk"], half)
    ck_edges = rising_crossings(time, waves["ck"], half)
    if len(clk_edges) < 3 or len(ck_edges) < 3:
        raise MeasurementError("the record holds fewer than three clock edges")
    period = np.median(np.diff(clk_edges))
    clk_edges = clk_edges[clk_edges + CODE_DELAY * period <= time[-1]]
    ck_edges = ck_edges[:len(clk_edges)]
    if len(ck_edges) != len(clk_edges) or np.any(ck_edges < clk_edges) \
            or np.any(ck_edges > clk_edges + 0.5 * period):
        raise MeasurementError("ck edges do not follow the clk edges")

    ones = np.zeros(len(clk_edges), dtype=int)
    for k in range(LEVELS):
        ones += sample(time, waves["t%d" % k], clk_edges + CODE_DELAY * period) > half
    codes = (2.0 * ones - LEVELS) / LEVELS
    quantizer_input = sample(time, waves["outp"] - waves["outn"], ck_edges - LOOKAHEAD) / FS_Q
    return codes, quantizer_input


def tone_figures(folder):
    codes, _ = decisions(*load(folder))
    if len(codes) < SETTLE + RECORD:
        raise MeasurementError("the tone record has %d decisions, needs %d" % (len(codes), SETTLE + RECORD))
    record = codes[SETTLE:SETTLE + RECORD]
    np.savetxt(Path(folder) / "spectrum.txt", power_spectrum(record), header="power per bin, Hann window")
    np.savetxt(Path(folder) / "codes.txt", record, fmt="%.6f")
    return {"sndr_db": sndr_db(record)}


def dc_figures(folder, level):
    codes, quantizer_input = decisions(*load(folder))
    if len(codes) < SETTLE + DC_CYCLES:
        raise MeasurementError("the dc record has %d decisions, needs %d" % (len(codes), SETTLE + DC_CYCLES))
    window = slice(SETTLE, SETTLE + DC_CYCLES)
    return {
        "error_pct": 100.0 * abs(np.mean(codes[window]) - level),
        "peak_fs": float(np.max(np.abs(quantizer_input[window]))),
    }


def main(arguments):
    if not arguments or arguments[0] not in ("tone", "dc"):
        sys.exit(__doc__.strip().splitlines()[2])
    folder = run_folder(arguments[1:])
    try:
        if arguments[0] == "tone":
            figures = tone_figures(folder)
        else:
            level = os.environ.get("SIGNOFF_DC_FS")
            if level is None:
                raise MeasurementError("SIGNOFF_DC_FS is unset")
            figures = dc_figures(folder, float(level))
        for name, value in figures.items():
            print(figure(name, value))
    except (MeasurementError, ValueError) as error:
        sys.exit("measure.modulator: %s" % error)


if __name__ == "__main__":
    main(sys.argv[1:])
