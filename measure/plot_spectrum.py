# ------------------------------------------------------------------------------
# plot_spectrum.py  output spectrum of a tone record
# ------------------------------------------------------------------------------
"""usage: python3 -m measure.plot_spectrum RUN_FOLDER PNG [TITLE]"""

import sys
from pathlib import Path

import numpy as np

from measure.plots import finish, new_figure
from measure.spectrum import BAND_BINS, RECORD, hann, power_spectrum, sndr_db

CLOCK_HZ = 320e6


def main(arguments):
    if len(arguments) < 2:
        sys.exit(__doc__)
    folder, target = Path(arguments[0]), Path(arguments[1])
    title = arguments[2] if len(arguments) > 2 else "Output spectrum"
    codes = np.loadtxt(folder / "codes.txt")
    power = power_spectrum(codes)
    full_scale = (np.sum(hann(RECORD)) / 2) ** 2
    frequency = np.arange(len(power)) * CLOCK_HZ / RECORD

    figure, axes = new_figure()
    axes.semilogx(frequency[1:] / 1e6, 10 * np.log10(power[1:] / full_scale + 1e-20),
                  marker=".", linewidth=0.8, label="transistors, SNDR %.1f dB" % sndr_db(codes))

    # the model's closed loop on the same input, where the swing testbench left it
    model_file = folder / "model_codes.txt"
    if model_file.is_file():
        model = np.loadtxt(model_file)
        axes.semilogx(frequency[1:] / 1e6, 10 * np.log10(power_spectrum(model)[1:] / full_scale + 1e-20),
                      marker=".", linewidth=0.8, label="model, SNDR %.1f dB" % sndr_db(model))
    axes.axvline(BAND_BINS * CLOCK_HZ / RECORD / 1e6, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("Frequency (MHz)")
    axes.set_ylabel("Power (dBFS, Hann)")
    finish(figure, axes, title, target)


if __name__ == "__main__":
    main(sys.argv[1:])
