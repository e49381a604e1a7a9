# ------------------------------------------------------------------------------
# plot_sweep.py  model SNDR against input level, each corner
# ------------------------------------------------------------------------------
"""usage: python3 -m model.plot_sweep PNG CORNER=PARAMETERS.json ..."""

import sys
from pathlib import Path

from measure.plots import finish, new_figure
from model import modulator
from model.parameters import read


def main(arguments):
    if len(arguments) < 2:
        sys.exit(__doc__)
    target = Path(arguments[0])
    figure, axes = new_figure()
    for item in arguments[1:]:
        corner, path = item.split("=", 1)
        figures = modulator.sndr_sweep(read(path))
        levels = modulator.SWEEP_DBFS
        axes.plot(levels, figures, marker=".", linewidth=0.9,
                  label="%s, peak %.1f dB" % (corner, max(figures)))
    axes.axhline(58, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("Input level (dBFS)")
    axes.set_ylabel("SNDR in 10 MHz (dB)")
    finish(figure, axes, "Model with each corner's block parameters, tone near 2.5 MHz", target)


if __name__ == "__main__":
    main(sys.argv[1:])
