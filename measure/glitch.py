# ------------------------------------------------------------------------------
# glitch.py  glitch charge of DAC code steps
# ------------------------------------------------------------------------------
"""usage: python3 -m measure.glitch [folder]

Reads glitch.txt (wrdata of v(clk), the differential output current of the
array with its cancellation driven and that of the array with it tied off, then
d - db of the seven units of the driven array and of the tied-off array) and
prints driven_fc, tied_fc and charge_ratio. Each array has a quantizer of its
own, so both records must make the same code steps in the same periods, and the
d and db lines of their switching units must cross at the same instant.
"""

import sys
from typing import NamedTuple

import numpy as np

from measure.records import MeasurementError, figure, read_wrdata, rising_crossings, run_folder

RECORD_FILE = "glitch.txt"
UNITS = 7
VECTORS = 3 + 2 * UNITS
SETTLED_WINDOW = 0.2e-9
LEAST_STEP = 3e-6
STEP_AGREEMENT = 0.05
INSTANT_AGREEMENT = 2e-12


class Step(NamedTuple):
    """One period that changes the code: its clock edges, settled currents and switching instant."""
    period: int
    start: float
    stop: float
    before: float
    after: float
    instant: float


def settled(time, wave, instant):
    """Mean of wave over the settled window that ends at instant."""
    window = (time > instant - SETTLED_WINDOW) & (time <= instant)
    if not np.any(window):
        raise MeasurementError("no samples before %.3g s" % instant)
    return np.mean(wave[window])


def switch_instant(time, start, stop, gates):
    """Mean instant in (start, stop] at which d and db of the switching units cross.

    gates holds d - db of every unit; a unit switches when its sign differs at
    the two clock edges. None when no unit switches in the period.
    """
    inside = (time >= start) & (time <= stop)
    instants = []
    for unit, gate in enumerate(gates):
        before, after = settled(time, gate, start), settled(time, gate, stop)
        if (before > 0) == (after > 0):
            continue
        # the last crossing into the side that the unit ends on, which it must still be on at stop
        toward = gate[inside] if after > 0 else -gate[inside]
        crossings = rising_crossings(time[inside], toward, 0.0)
        if len(crossings) == 0 or toward[-1] <= 0:
            raise MeasurementError("d and db of unit %d never cross after %.3g s" % (unit, start))
        instants.append(crossings[-1])
    return float(np.mean(instants)) if instants else None


def code_steps(time, clk, current, gates):
    """Periods that change the code, as Step entries.

    instant is where d and db of the switching units cross. A period in which
    the current steps needs switching units, and switching units need a step.
    """
    if len(gates) != UNITS:
        raise MeasurementError("the record holds %d gate lines, expected %d" % (len(gates), UNITS))
    edges = rising_crossings(time, clk, 0.5 * np.max(clk))
    if len(edges) < 3:
        raise MeasurementError("the record holds fewer than three clock edges")
    steps = []
    for period, (start, stop) in enumerate(zip(edges[:-1], edges[1:])):
        before, after = settled(time, current, start), settled(time, current, stop)
        instant = switch_instant(time, start, stop, gates)
        stepped = abs(after - before) >= LEAST_STEP
        if stepped and instant is None:
            raise MeasurementError("the current steps at %.3g s but no unit switches" % start)
        if instant is not None and not stepped:
            raise MeasurementError("units switch at %.3g s but the current does not step" % start)
        if stepped:
            steps.append(Step(period, start, stop, before, after, instant))
    if not steps:
        raise MeasurementError("the record holds no code step")
    return steps


def step_charge(time, current, start, stop, before, after, instant):
    """Charge of current against a sharp step from before to after at instant.

    Current that follows the step exactly reads zero; a coupled charge reads
    with its sign, and a step late by dt reads -(after - before) * dt.
    """
    inside = (time >= start) & (time <= stop)
    t, i = time[inside], current[inside]
    if not t[0] < instant < t[-1]:
        raise MeasurementError("the switching instant %.3g s lies outside its period" % instant)
    ideal = before * (instant - t[0]) + after * (t[-1] - instant)
    return np.trapezoid(i, t) - ideal


def step_charges(time, clk, current, gates):
    """Charge of every code step of one array, against its own gates' crossing."""
    return np.array([step_charge(time, current, step.start, step.stop, step.before, step.after, step.instant)
                     for step in code_steps(time, clk, current, gates)])


def same_steps(time, clk, driven, tied, driven_gates, tied_gates):
    """Charges of both arrays against one instant a step, once their steps agree.

    The instant is the mean of the two arrays' gate crossings, which must agree.
    """
    driven_steps = code_steps(time, clk, driven, driven_gates)
    tied_steps = code_steps(time, clk, tied, tied_gates)
    driven_periods, tied_periods = [d.period for d in driven_steps], [t.period for t in tied_steps]
    if driven_periods != tied_periods:
        raise MeasurementError("the arrays step in different periods: %s and %s" % (driven_periods, tied_periods))
    driven_charges, tied_charges = [], []
    for d, t in zip(driven_steps, tied_steps):
        d_step, t_step = d.after - d.before, t.after - t.before
        if abs(d_step - t_step) > STEP_AGREEMENT * abs(t_step):
            raise MeasurementError("the arrays make different code steps at %.3g s: %.3g and %.3g A"
                                   % (d.start, d_step, t_step))
        if abs(d.instant - t.instant) > INSTANT_AGREEMENT:
            raise MeasurementError("the arrays' gates cross %.3g ps apart at %.3g s"
                                   % ((d.instant - t.instant) * 1e12, d.start))
        instant = 0.5 * (d.instant + t.instant)
        driven_charges.append(step_charge(time, driven, d.start, d.stop, d.before, d.after, instant))
        tied_charges.append(step_charge(time, tied, t.start, t.stop, t.before, t.after, instant))
    return np.array(driven_charges), np.array(tied_charges)


def worst(charges):
    return float(np.max(np.abs(charges)))


def worst_charge(time, clk, current, gates):
    return worst(step_charges(time, clk, current, gates))


def main(arguments):
    folder = run_folder(arguments)
    try:
        time, (clk, driven, tied, *gates) = read_wrdata(folder / RECORD_FILE, VECTORS)
        driven_charges, tied_charges = same_steps(time, clk, driven, tied, gates[:UNITS], gates[UNITS:])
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
