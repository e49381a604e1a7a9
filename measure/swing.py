# ------------------------------------------------------------------------------
# swing.py  integrator swing, transistors against the model
# ------------------------------------------------------------------------------
"""usage: python3 -m measure.swing [folder]

As a command bench (SIGNOFF_HEADER set) it runs the tone testbench on the
transistors, the model's nominal block simulations at the same corner and the
model closed loop on the same input. Given a folder that already holds
modulator.txt, states.txt and parameters.json, it only compares.
"""

import json
import os
import re
import sys
from pathlib import Path

import numpy as np

from measure.modulator import SETTLE, decisions, load
from measure.records import MeasurementError, figure, read_wrdata, rising_crossings
from measure.spectrum import RECORD, sndr_db

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "tone.sp"
STATES_FILE = "states.txt"
PARAMETERS_FILE = "parameters.json"
STATES = ["x1p", "x1n", "x2p", "x2n"]

# tone source of the testbench, read from its deck
SOURCE_R = 100.0
R_IN = 10e3


# ------------------------------------------------------------------------------
# Transistor record
# ------------------------------------------------------------------------------

def deck_parameter(text, name):
    from measure.model_params import spice_number

    match = re.search(r"\b%s\s*=\s*(\S+)" % name, text)
    if not match:
        raise MeasurementError("the tone testbench sets no %s" % name)
    return spice_number(match.group(1))


def tone_input(text):
    """Amplitude (V differential peak) and frequency of the testbench's tone."""
    return deck_parameter(text, "amplitude"), deck_parameter(text, "frequency")


def judged_window(clk_edges):
    """Start and end of the 256 judged cycles after the settling cycles."""
    if len(clk_edges) < SETTLE + RECORD + 1:
        raise MeasurementError("the record holds %d clk edges, needs %d" % (len(clk_edges), SETTLE + RECORD + 1))
    return clk_edges[SETTLE], clk_edges[SETTLE + RECORD]


def peak_in(time, wave, start, end):
    inside = (time >= start) & (time <= end)
    if np.count_nonzero(inside) < RECORD:
        raise MeasurementError("the judged window holds too few points")
    return float(np.max(np.abs(wave[inside])))


def transistor_swing(folder):
    """Peak differential x1 and x2 over the judged cycles, the clk edges and the codes."""
    time, waves = load(folder)
    codes, _ = decisions(time, waves)
    edges = rising_crossings(time, waves["clk"], 0.5 * np.max(waves["clk"]))
    start, end = judged_window(edges)
    state_time, columns = read_wrdata(Path(folder) / STATES_FILE, len(STATES))
    states = dict(zip(STATES, columns))
    x1 = peak_in(state_time, states["x1p"] - states["x1n"], start, end)
    x2 = peak_in(state_time, states["x2p"] - states["x2n"], start, end)
    return x1, x2, edges, codes


# ------------------------------------------------------------------------------
# Model on the same input
# ------------------------------------------------------------------------------

def tone_waveform(amplitude, frequency, first, shift=0.0):
    """The testbench's tone at R_in, in model time whose zero is the clk edge at first.

    The input reaches R_in through the source resistance of the testbench.
    """
    gain = R_IN / (R_IN + SOURCE_R)

    def waveform(t):
        return gain * amplitude * np.sin(2.0 * np.pi * frequency * (np.asarray(t) + first) + shift)

    return waveform


def model_swing(parameters, amplitude, frequency, edges):
    """Model peaks of x1 and x2 over the same cycles, and its codes.

    Model time zero is the first clk edge of the transistor record.
    """
    from model import modulator

    first = edges[0]
    record = modulator.run(parameters, tone_waveform(amplitude, frequency, first), SETTLE + RECORD + 1)
    start, end = edges[SETTLE] - first, edges[SETTLE + RECORD] - first
    x1 = peak_in(record.time_s, record.x1_v, start, end)
    x2 = peak_in(record.time_s, record.x2_v, start, end)
    return x1, x2, record.codes


def error_pct(model, transistor):
    if not transistor > 0:
        raise MeasurementError("the transistor swing is not positive")
    return 100.0 * abs(model - transistor) / transistor


def compare(folder, parameters, amplitude, frequency):
    x1, x2, edges, codes = transistor_swing(folder)
    model_x1, model_x2, model_codes = model_swing(parameters, amplitude, frequency, edges)
    judged = slice(SETTLE, SETTLE + RECORD)
    np.savetxt(Path(folder) / "codes.txt", codes[judged], fmt="%.6f")
    np.savetxt(Path(folder) / "model_codes.txt", model_codes[judged], fmt="%.6f")
    return {
        "x1_peak_v": x1,
        "x2_peak_v": x2,
        "model_x1_peak_v": model_x1,
        "model_x2_peak_v": model_x2,
        "x1_error_pct": error_pct(model_x1, x1),
        "x2_error_pct": error_pct(model_x2, x2),
        "sndr_db": sndr_db(codes[judged]),
        "model_sndr_db": sndr_db(model_codes[judged]),
    }


# ------------------------------------------------------------------------------
# Command bench
# ------------------------------------------------------------------------------

def tone_deck(header, netlist):
    """The tone testbench with the corner's header and cells in front."""
    text = DECK.read_text()
    title, body = text.split("\n", 1)
    body = body.replace("$ROOT", str(ROOT))
    return "%s\n.include %s\n.include %s\n%s" % (title, header, netlist, body)


def simulate(folder, header, netlist):
    from measure.model_params import Simulator

    log = lambda line: print(line, file=sys.stderr)
    Simulator(folder, log).run("tone", tone_deck(header, netlist))


def main(arguments):
    header = os.environ.get("SIGNOFF_HEADER")
    try:
        amplitude, frequency = tone_input(DECK.read_text())
        if arguments:
            folder = Path(arguments[0])
            parameters_path = folder / PARAMETERS_FILE
            if not parameters_path.is_file():
                raise MeasurementError("%s is missing" % parameters_path)
            parameters = json.loads(parameters_path.read_text())
        elif header:
            from measure.model_params import model_parameters

            folder = Path(os.environ["SIGNOFF_DIR"])
            simulate(folder, header, os.environ["SIGNOFF_NETLIST"])
            parameters = model_parameters(folder, mismatch=False)
            (folder / PARAMETERS_FILE).write_text(json.dumps(parameters, indent=2) + "\n")
        else:
            sys.exit("no folder given and SIGNOFF_HEADER is unset")
        for name, value in compare(folder, parameters, amplitude, frequency).items():
            print(figure(name, value))
    except (MeasurementError, ValueError, OSError) as error:
        sys.exit("measure.swing: %s" % error)


if __name__ == "__main__":
    main(sys.argv[1:])
