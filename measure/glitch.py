# ------------------------------------------------------------------------------
# glitch.py  glitch charge of DAC code steps
# ------------------------------------------------------------------------------
"""usage: python3 -m measure.glitch [folder]

Reads glitch.txt (wrdata of v(clk), the differential output current of the
array with its cancellation driven and that of the array with it tied off) and
prints driven_fc, tied_fc and charge_ratio. Each array has a quantizer of its
own, so both records must make the same code steps in the same periods.
"""

import sys

import numpy as np

from measure.records import MeasurementError, figure, read_wrdata, rising_crossings, run_folder

RECORD_FILE = "glitch.txt"
SETTLED_WINDOW = 0.2e-9
LEAST_STEP = 3e-6
STEP_AGREEMENT = 0.05


def step_charges(time, clk, current):
    """Charge error of every code step, one entry a clock period that changes the code."""
    return code_steps(time, clk, current)[2]


def code_steps(time, clk, current):
    """Periods that change the code, their current steps and their charge errors.

    The ideal current is a sharp step between the settled values at the two clock
    edges, placed where the current last crosses halfway. A clean symmetric
    transition therefore reads zero, and any charge that a gate couples in is
    counted with its sign.
    """
    edges = rising_crossings(time, clk, 0.5 * np.max(clk))
    if len(edges) < 3:
        raise MeasurementError("the record holds fewer than three clock edges")

    def settled(instant):
        window = (time > instant - SETTLED_WINDOW) & (time <= instant)
        if not np.any(window):
            raise MeasurementError("no samples before %.3g s" % instant)
        return np.mean(current[window])

    periods, steps, charges = [], [], []
    for period, (start, stop) in enumerate(zip(edges[:-1], edges[1:])):
        before, after = settled(start), settled(stop)
        if abs(after - before) < LEAST_STEP:
            continue
        inside = (time >= start) & (time <= stop)
        t, i = time[inside], current[inside]
        halfway = 0.5 * (before + after)
        # last entry into the final side, so that a spike ahead of the step is not taken for it
        outside = np.nonzero(np.sign(i - halfway) != np.sign(after - before))[0]
        if len(outside) == 0 or outside[-1] == len(i) - 1:
            raise MeasurementError("a code step at %.3g s never settles past halfway" % start)
        k = outside[-1] + 1
        switch = t[k - 1] + (halfway - i[k - 1]) / (i[k] - i[k - 1]) * (t[k] - t[k - 1])
        ideal = before * (switch - t[0]) + after * (t[-1] - switch)
        periods.append(period)
        steps.append(after - before)
        charges.append(np.trapezoid(i, t) - ideal)
    if not charges:
        raise MeasurementError("the record holds no code step")
    return periods, np.array(steps), np.array(charges)


def same_steps(time, clk, driven, tied):
    """Charge errors of both records, once their code steps are found to agree."""
    driven_periods, driven_steps, driven_charges = code_steps(time, clk, driven)
    tied_periods, tied_steps, tied_charges = code_steps(time, clk, tied)
    if driven_periods != tied_periods:
        raise MeasurementError("the arrays step in different periods: %s and %s" % (driven_periods, tied_periods))
    if np.any(np.abs(driven_steps - tied_steps) > STEP_AGREEMENT * np.abs(tied_steps)):
        raise MeasurementError("the arrays make different code steps: %s and %s A" % (driven_steps, tied_steps))
    return driven_charges, tied_charges


def worst(charges):
    return float(np.max(np.abs(charges)))


def worst_charge(time, clk, current):
    return worst(step_charges(time, clk, current))


def main(arguments):
    folder = run_folder(arguments)
    try:
        time, (clk, driven, tied) = read_wrdata(folder / RECORD_FILE, 3)
        driven_charges, tied_charges = same_steps(time, clk, driven, tied)
        driven_charge, tied_charge = worst(driven_charges), worst(tied_charges)
        if tied_charge <= 0:
            raise MeasurementError("the tied-off array shows no glitch to compare with")
        print(figure("driven_fc", driven_charge * 1e15))
        print(figure("tied_fc", tied_charge * 1e15))
        print(figure("charge_ratio", driven_charge / tied_charge))
    except MeasurementError as error:
        sys.exit("measure.glitch: %s" % error)


if __name__ == "__main__":
    main(sys.argv[1:])
