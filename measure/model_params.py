# ------------------------------------------------------------------------------
# model_params.py  block simulations behind the model's parameters
# ------------------------------------------------------------------------------
"""usage: python3 -m measure.model_params [folder]

Simulates the decks of benches/model through $SIGNOFF_HEADER and
$SIGNOFF_NETLIST in the folder or $SIGNOFF_DIR, prints one line a parameter
and writes parameters.json. Mismatch is drawn at MISMATCH_SEED.
"""

import json
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from measure.records import (MeasurementError, read_complex_wrdata, read_wrdata, rising_crossings,
                             run_folder, sample)
from measure.settle import settling
from model.parameters import SUFFIXES, SUMMER_DRAWN_GAIN

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"

PERIOD = 3.125e-9
QUANTIZER_FS = 0.2
LEVELS = 7
CODE = 3
MISMATCH_SEED = 1

NOISE_BAND = 10e6
STEP_START = 0.4e-9
THRESHOLD_WINDOW = 0.064
THRESHOLD_STEPS = 8
DECISION_DELAY = 1.0e-9
SEPARATION = 0.01

KEYS = ["ota1_dc_gain", "ota1_ugf_hz", "ota2_dc_gain", "ota2_ugf_hz", "rc1_s", "rc2_s",
        "summer_gain", "summer_bw_hz", "alpha", "dac_gain", "ota1_offset_v", "thresholds_fs",
        "unit_currents", "noise_v_rthz"]

FAILURE = re.compile(r"(?i)\berror\b|aborted|timestep too small|singular matrix|transient op")


# ------------------------------------------------------------------------------
# Decks and runs
# ------------------------------------------------------------------------------

def render(template, tokens):
    """Template text with every @NAME@ replaced; a token left over is an error."""
    text = Path(template).read_text()
    for name, value in tokens.items():
        text = text.replace("@%s@" % name, str(value))
    left = sorted(set(re.findall(r"@[A-Z]+@", text)))
    if left:
        raise MeasurementError("%s: no value for %s" % (Path(template).name, ", ".join(left)))
    return text


def mismatch_header(text, seed):
    """The signoff header with the kit's mismatch sections and a fixed seed."""
    renamed = {"mos": 0, "res": 0, "cap": 0}
    lines = []
    for line in text.splitlines():
        words = line.split()
        if len(words) == 3 and words[0].lower() == ".lib":
            kind = words[2].split("_")[0]
            if kind in ("mos", "res", "cap", "hbt") and not words[2].endswith("_mismatch"):
                renamed[kind] = renamed.get(kind, 0) + 1
                line = "%s %s %s_mismatch" % tuple(words)
        lines.append(line)
    if not all(renamed[kind] for kind in ("mos", "res", "cap")):
        raise MeasurementError("the header names no mos, res or cap section: %s" % renamed)
    text, count = re.subn(r"(?im)^(\.options?\b.*?\bseed=)\d+", r"\g<1>%d" % seed, "\n".join(lines))
    if count != 1:
        raise MeasurementError("the header holds %d seed options, expected one" % count)
    return text + "\n"


class Simulator:
    """Runs decks in one folder, one at a time, and keeps the CPU time of each."""

    def __init__(self, folder, log):
        self.folder = Path(folder)
        self.log = log
        self.cpu = {}

    def run(self, name, text):
        """Log of one deck. ngspice writes its notes to stderr, which goes to a file
        of its own, because the two streams interleave within lines."""
        deck = self.folder / ("%s.sp" % name)
        output = self.folder / ("%s.log" % name)
        errors = self.folder / ("%s.err" % name)
        deck.write_text(text)
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        with open(output, "w") as stdout, open(errors, "w") as stderr:
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, stdout=stdout, stderr=stderr)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.cpu[name] = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
        self.log("%s: %.1f s of CPU" % (deck.name, self.cpu[name]))
        log = output.read_text(errors="replace")
        if result.returncode != 0:
            raise MeasurementError("%s: ngspice exited with %d" % (deck.name, result.returncode))
        for line in (log + "\n" + errors.read_text(errors="replace")).splitlines():
            if FAILURE.search(line):
                raise MeasurementError("%s: %s" % (deck.name, line.strip()))
        return log


def echoed(log, names):
    """Values of the lines 'name = number' that a deck echoed, each exactly once."""
    values = {}
    for line in log.splitlines():
        match = re.fullmatch(r"\s*(\w+) = (\S*)\s*", line)
        if not match or match.group(1) not in names:
            continue
        name = match.group(1)
        if name in values:
            raise MeasurementError("%s was echoed twice" % name)
        try:
            values[name] = float(match.group(2))
        except ValueError:
            raise MeasurementError("%s = %r does not parse" % (name, match.group(2)))
        if not math.isfinite(values[name]):
            raise MeasurementError("%s is not finite" % name)
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasurementError("no value echoed for %s" % ", ".join(missing))
    return values


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?\w*", text.strip().lower())
    if not match:
        raise MeasurementError("%r is not a number" % text)
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def netlist_parameter(text, name):
    """Value of the one '.param NAME = value' line of a netlist."""
    found = re.findall(r"(?im)^\s*\.param\s+%s\s*=\s*(\S+)" % re.escape(name), text)
    if len(found) != 1:
        raise MeasurementError("the netlist holds %d values of %s, expected one" % (len(found), name))
    return spice_number(found[0])


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

def _rising(frequency):
    frequency = np.asarray(frequency, dtype=float)
    if len(frequency) < 3 or np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasurementError("the sweep holds fewer than three rising frequencies")
    return frequency


def _falls_through(frequency, magnitude, level):
    """Frequency at which a magnitude first falls through level, on log scales."""
    below = np.nonzero(magnitude < level)[0]
    if len(below) == 0 or below[0] == 0:
        raise MeasurementError("the magnitude does not fall through %.4g inside the sweep" % level)
    k = below[0]
    weight = math.log(magnitude[k - 1] / level) / math.log(magnitude[k - 1] / magnitude[k])
    return math.exp(math.log(frequency[k - 1]) + weight * math.log(frequency[k] / frequency[k - 1]))


def amplifier_gain(frequency, gain):
    """DC gain and unity-gain frequency of an open-loop gain record.

    The DC gain is 1/Re(1/A) at the lowest frequency, which a single pole leaves
    unchanged, so the sweep need not start far below the dominant pole. It must
    be positive, agree with the next point within 1% and exceed one.
    """
    frequency = _rising(frequency)
    gain = np.asarray(gain, dtype=complex)
    low = [1.0 / np.real(1.0 / value) for value in gain[:2]]
    if not low[0] > 1.0:
        raise MeasurementError("the gain at the lowest frequency is %.4g, not above one; check its sign"
                               % low[0])
    if abs(low[1] / low[0] - 1.0) > 0.01:
        raise MeasurementError("the gain has no flat region at the lowest frequencies")
    return low[0], _falls_through(frequency, np.abs(gain), 1.0)


def closed_loop_response(frequency, gain):
    """Gain at the lowest frequency and its -3 dB frequency; the gain must be positive there."""
    frequency = _rising(frequency)
    gain = np.asarray(gain, dtype=complex)
    if not np.real(gain[0]) > 0 or abs(np.angle(gain[0], deg=True)) > 5.0:
        raise MeasurementError("the closed-loop gain at the lowest frequency is %s, not positive and real"
                               % gain[0])
    return abs(gain[0]), _falls_through(frequency, np.abs(gain), abs(gain[0]) / math.sqrt(2.0))


def cumulative_integral(time, wave):
    steps = 0.5 * (wave[1:] + wave[:-1]) * np.diff(time)
    return np.concatenate([[0.0], np.cumsum(steps)])


def integrator_rc(time, drive, ground, state, start):
    """RC product of an integrator from its step record.

    The resistor carries drive - ground and the capacitor holds state + ground
    (differential, crossed feedback). From start, which must lie before the
    step, the change of the capacitor voltage is fitted as the integral of the
    resistor voltage over RC, less two small terms: the integral of its own
    change over the time constant of a servo resistor across the capacitor, and
    the change of ground times the ratio of the parasitic capacitance at the
    virtual ground to the capacitor.
    """
    time = np.asarray(time, dtype=float)
    window = time >= start
    if np.count_nonzero(window) < 10:
        raise MeasurementError("the step record holds fewer than ten points after %.3g s" % start)
    time = time[window]
    ground = np.asarray(ground, dtype=float)[window]
    resistor = np.asarray(drive, dtype=float)[window] - ground
    capacitor = np.asarray(state, dtype=float)[window] + ground
    resistor, capacitor, ground = resistor - resistor[0], capacitor - capacitor[0], ground - ground[0]
    span = np.max(np.abs(capacitor))
    if np.max(np.abs(capacitor - ground)) < 1e-3:
        raise MeasurementError("the state moves by less than 1 mV, no step")

    regressors = np.column_stack([cumulative_integral(time, resistor), cumulative_integral(time, capacitor),
                                  ground])
    fit, *_ = np.linalg.lstsq(regressors, capacitor, rcond=None)
    if not fit[0] * regressors[-1, 0] > 0.5 * abs(capacitor[-1]):
        raise MeasurementError("the state does not integrate the drive; check their signs")
    misfit = np.sqrt(np.mean((regressors @ fit - capacitor) ** 2))
    if misfit > 0.01 * span:
        raise MeasurementError("the step does not fit an integrator (%.2g of its span)" % (misfit / span))
    return 1.0 / fit[0]


def decisions(time, clk, outputs):
    """Decision of each comparator, true when its input lies above its threshold.

    Each output is the latch difference ob - oa, read DECISION_DELAY after the
    first rising clk edge. Its sign is the decision, because regeneration keeps
    it, but it must have grown beyond SEPARATION.
    """
    edges = rising_crossings(time, clk, 0.5 * np.max(clk))
    if len(edges) == 0:
        raise MeasurementError("the record holds no rising clk edge")
    values = np.array([sample(time, output, [edges[0] + DECISION_DELAY])[0] for output in outputs])
    undecided = np.nonzero(np.abs(values) < SEPARATION)[0]
    if len(undecided):
        raise MeasurementError("comparator %d has not decided %.3g s after the clk edge"
                               % (undecided[0] + 1, DECISION_DELAY))
    return values > 0


def bisect_thresholds(decide, centres, window=THRESHOLD_WINDOW, steps=THRESHOLD_STEPS):
    """Thresholds found by bisection, all comparators at once.

    decide(levels) returns for every comparator whether its level lies above its
    threshold. The search starts at centres +- window and ends in brackets of
    2 window / 2^steps, whose midpoints are returned. A comparator that never
    changes its decision fails, since its threshold may lie outside the window.
    """
    low = np.asarray(centres, dtype=float) - window
    high = np.asarray(centres, dtype=float) + window
    seen_above = np.zeros(len(low), dtype=bool)
    seen_below = np.zeros(len(low), dtype=bool)
    for _ in range(steps):
        middle = 0.5 * (low + high)
        above = np.asarray(decide(middle), dtype=bool)
        if above.shape != middle.shape:
            raise MeasurementError("%d decisions for %d comparators" % (above.size, middle.size))
        high = np.where(above, middle, high)
        low = np.where(above, low, middle)
        seen_above |= above
        seen_below |= ~above
    stuck = np.nonzero(~(seen_above & seen_below))[0]
    if len(stuck):
        raise MeasurementError("comparator %d decided alike at every level within %.3g V of %.4g V"
                               % (stuck[0] + 1, window, centres[stuck[0]]))
    return 0.5 * (low + high)


def band_noise(frequency, density, band=NOISE_BAND):
    """RMS average of a noise density from the lowest frequency to band."""
    frequency = _rising(frequency)
    density = np.asarray(density, dtype=float)
    if np.any(density <= 0) or not np.all(np.isfinite(density)):
        raise MeasurementError("the noise density is not positive everywhere")
    if frequency[-1] < band * (1 - 1e-9) or frequency[0] > 0.01 * band:
        raise MeasurementError("the sweep does not cover %.3g Hz to %.3g Hz" % (0.01 * band, band))
    inside = frequency <= band * (1 + 1e-9)
    power = np.trapezoid(density[inside] ** 2, frequency[inside])
    return math.sqrt(power / (frequency[inside][-1] - frequency[inside][0]))


def dac_figures(values):
    """Full scale against the input resistors, and unit currents over their mean.

    sink_p_k and sink_n_k are the currents drawn from outp and outn with unit k
    alone on outp (k = 0..6), every unit (7) and none (8). input_p and input_n
    are the currents into the two input resistors at full scale.
    """
    leakage = values["sink_p_8"]
    units = np.array([values["sink_p_%d" % k] - leakage for k in range(LEVELS)])
    if not np.min(units) > 0.5 * np.max(units):
        raise MeasurementError("a unit carries less than half of another: %s" % units)
    full_scale = 0.5 * ((values["sink_p_7"] - values["sink_n_7"]) - (values["sink_p_8"] - values["sink_n_8"]))
    input_full_scale = values["input_p"] - values["input_n"]
    if not full_scale > 0 or not input_full_scale > 0:
        raise MeasurementError("full scales of %.4g A (DAC) and %.4g A (input) are not both positive"
                               % (full_scale, input_full_scale))
    return full_scale / input_full_scale, units / np.mean(units)


# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------

def _loops(simulator, tokens, netlist_text):
    log = simulator.run("loops", render(DECKS / "loops.sp", tokens))
    state = echoed(log, ["op_vdd_v", "op_code_v", "op_x1_v", "op_x2_v", "op_x1_cm_v", "op_x2_cm_v",
                         "op_out_cm_v"])
    code = state["op_code_v"] / state["op_vdd_v"]
    if abs(code - CODE) > 0.05:
        raise MeasurementError("the loops deck holds code %.3g, not %d" % (code, CODE))
    if max(abs(state["op_x1_v"]), abs(state["op_x2_v"])) > 0.1:
        raise MeasurementError("the integrators rest at %.3g V and %.3g V, not near zero"
                               % (state["op_x1_v"], state["op_x2_v"]))

    folder = simulator.folder
    parameters = {}
    for amplifier in ("ota1", "ota2"):
        gain, ugf = amplifier_gain(*read_complex_wrdata(folder / ("loops_%s.txt" % amplifier)))
        parameters[amplifier + "_dc_gain"] = gain
        parameters[amplifier + "_ugf_hz"] = ugf

    time, (drive, ground, x1, ground2, x2) = read_wrdata(folder / "loops_step.txt", 5)
    parameters["rc1_s"] = integrator_rc(time, drive, ground, x1, STEP_START)
    parameters["rc2_s"] = integrator_rc(time, x1, ground2, x2, STEP_START)

    # R_F is drawn larger by 1/SUMMER_DRAWN_GAIN, and the model's coefficients
    # already hold that design gain, so the figure is the rest of it
    ratio = netlist_parameter(netlist_text, "r_f") / netlist_parameter(netlist_text, "r_c1")
    gain, bandwidth = closed_loop_response(*read_complex_wrdata(folder / "loops_summer.txt"))
    parameters["summer_gain"] = gain / (SUMMER_DRAWN_GAIN * ratio)
    parameters["summer_bw_hz"] = bandwidth

    frequency, (density,) = read_wrdata(folder / "loops_noise.txt", 1)
    parameters["noise_v_rthz"] = band_noise(frequency, density)
    return parameters


def loop_delay(time, clk, current):
    """Centroid of the DAC current step after its clk edge, in clock periods."""
    _, centroid = settling(time, clk, current)
    return centroid / PERIOD


def _alpha(simulator, tokens):
    simulator.run("alpha", render(DECKS / "alpha.sp", tokens))
    time, (clk, current) = read_wrdata(simulator.folder / "alpha.txt", 2)
    return {"alpha": loop_delay(time, clk, current)}


def _statics(simulator, tokens):
    names = ["sink_%s_%d" % (side, k) for k in range(LEVELS + 2) for side in "pn"]
    names += ["input_p", "input_n", "ota1_offset"]
    values = echoed(simulator.run("statics", render(DECKS / "statics.sp", tokens)), names)
    dac_gain, units = dac_figures(values)
    return {"dac_gain": float(dac_gain), "ota1_offset_v": values["ota1_offset"],
            "unit_currents": [float(value) for value in units]}


def _thresholds(simulator, tokens):
    step = [0]

    def decide(levels):
        step[0] += 1
        record = "thresholds_%d.txt" % step[0]
        lines = "\n".join(".param level%d = %.6f" % (k + 1, level) for k, level in enumerate(levels))
        text = render(DECKS / "thresholds.sp", dict(tokens, LEVELS=lines, RECORD=record))
        simulator.run("thresholds_%d" % step[0], text)
        time, columns = read_wrdata(simulator.folder / record, LEVELS + 1)
        return decisions(time, columns[0], columns[1:])

    ideal = np.array([(2 * k - 8) / 7 * QUANTIZER_FS for k in range(1, LEVELS + 1)])
    return {"thresholds_fs": [float(value) for value in bisect_thresholds(decide, ideal) / QUANTIZER_FS]}


def model_parameters(folder, mismatch=True, seed=MISMATCH_SEED, header=None, netlist=None, log=None):
    """Every model parameter at the corner of the header, as a dict in KEYS order.

    With mismatch, the DAC, ota1 offset and threshold decks draw mismatch at the
    seed and the others run without it; without mismatch every deck is nominal.
    """
    folder = Path(folder)
    log = log or (lambda line: print(line, file=sys.stderr))
    header = Path(header or os.environ.get("SIGNOFF_HEADER", ""))
    netlist = Path(netlist or os.environ.get("SIGNOFF_NETLIST", ""))
    for path in (header, netlist):
        if not path.is_file():
            raise MeasurementError("%s is missing; set SIGNOFF_HEADER and SIGNOFF_NETLIST" % path)

    drawn = header
    if mismatch:
        drawn = folder / "header_mismatch.spice"
        drawn.write_text(mismatch_header(header.read_text(), seed))
    nominal_tokens = {"HEADER": header.resolve(), "NETLIST": netlist.resolve(), "ROOT": ROOT}
    drawn_tokens = dict(nominal_tokens, HEADER=drawn.resolve())

    simulator = Simulator(folder, log)
    parameters = {}
    parameters.update(_loops(simulator, nominal_tokens, netlist.read_text()))
    parameters.update(_alpha(simulator, nominal_tokens))
    parameters.update(_statics(simulator, drawn_tokens))
    parameters.update(_thresholds(simulator, drawn_tokens))
    log("all simulations: %.1f s of CPU" % sum(simulator.cpu.values()))
    return {key: parameters[key] for key in KEYS}


def report(parameters, folder):
    """Prints one line a parameter and writes parameters.json into the folder."""
    for key in KEYS:
        value = parameters[key]
        if isinstance(value, list):
            print("%s = %s" % (key, " ".join("%.6g" % item for item in value)))
        else:
            print("%s = %.6g" % (key, value))
    (Path(folder) / "parameters.json").write_text(json.dumps(parameters, indent=2) + "\n")


def main(arguments):
    folder = run_folder(arguments)
    try:
        parameters = model_parameters(folder)
    except MeasurementError as error:
        sys.exit("measure.model_params: %s" % error)
    report(parameters, folder)


if __name__ == "__main__":
    main(sys.argv[1:])
