# ------------------------------------------------------------------------------
# plot_dac.py  settling and glitch curves of dac_main
# ------------------------------------------------------------------------------
"""usage: python3 -m measure.plot_dac settle|glitch PNG TITLE CORNER=FOLDER ...

settle draws the differential DAC current after the deciding clk edge, each
corner normalized to its own step. glitch draws the output current of the array
with its cancellation driven and that of the same array tied off, at one corner,
with dotted lines where d and db of the switching units cross.
"""

import sys
from pathlib import Path

import numpy as np

from measure import glitch, settle
from measure.plots import finish, new_figure
from measure.records import read_wrdata, rising_crossings


def settle_curves(axes, runs):
    for corner, folder in runs:
        time, (clk, current) = read_wrdata(Path(folder) / settle.RECORD_FILE, 2)
        settled, _ = settle.settling(time, clk, current)
        edge, initial, final = settle.deciding_edge(time, clk, current)
        after = (time >= edge - 0.2e-9) & (time <= edge + 2.0e-9)
        axes.plot((time[after] - edge) * 1e9, (current[after] - initial) / (final - initial),
                  linewidth=0.9, label="%s, %.2f ns" % (corner, settled * 1e9))
    axes.axvline(1.1, color="grey", linestyle="--", linewidth=0.8)
    for level in (0.99, 1.01):
        axes.axhline(level, color="grey", linestyle=":", linewidth=0.6)
    axes.set_xlabel("Time after the clk edge (ns)")
    axes.set_ylabel("DAC current (of its step)")


def glitch_curves(axes, runs):
    corner, folder = runs[0]
    time, (clk, driven, tied, *gates) = read_wrdata(Path(folder) / glitch.RECORD_FILE, glitch.VECTORS)
    edges = rising_crossings(time, clk, 0.5 * np.max(clk))
    window = (time >= edges[1]) & (time <= edges[min(len(edges) - 1, 5)])
    for wave, name in ((tied, "cancellation tied off"), (driven, "cancellation driven")):
        axes.plot(time[window] * 1e9, wave[window] * 1e6, linewidth=0.9, label="%s, %s" % (name, corner))
    for step in glitch.code_steps(time, clk, driven, gates[:glitch.UNITS]):
        if edges[1] <= step.instant <= edges[min(len(edges) - 1, 5)]:
            axes.axvline(step.instant * 1e9, color="grey", linestyle=":", linewidth=0.8)
    axes.set_xlabel("Time (ns)")
    axes.set_ylabel("Differential output current (uA)")


def main(arguments):
    if len(arguments) < 4 or arguments[0] not in ("settle", "glitch"):
        sys.exit(__doc__.strip().splitlines()[0])
    kind, target, title = arguments[0], Path(arguments[1]), arguments[2]
    runs = [item.split("=", 1) for item in arguments[3:]]
    figure, axes = new_figure()
    (settle_curves if kind == "settle" else glitch_curves)(axes, runs)
    finish(figure, axes, title, target)


if __name__ == "__main__":
    main(sys.argv[1:])
