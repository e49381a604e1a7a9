# ------------------------------------------------------------------------------
# compare.py  model against a transistor tone record
# ------------------------------------------------------------------------------
"""usage: python3 -m model.compare FOLDER [FOLDER ...]

FOLDER holds a tone record of the transistors (modulator.txt) and the
parameters.json of the same corner, as the swing testbench leaves them. Prints
the in-band spectrum of both bin by bin, the model's SNDR with each deviation
switched on alone, and the model's spread over the input phase.
"""

import json
import sys
from pathlib import Path

import numpy as np

from measure.modulator import SETTLE, decisions, load
from measure.records import MeasurementError, rising_crossings
from measure.spectrum import BAND_BINS, RECORD, power_spectrum, sndr_db
from measure.swing import DECK, tone_input, tone_waveform
from model import modulator
from model.parameters import check, ideal

PHASES = 8
GROUPS = {
    "amplifiers":  ("ota1_dc_gain", "ota1_ugf_hz", "ota2_dc_gain", "ota2_ugf_hz"),
    "rc":          ("rc1_s", "rc2_s"),
    "summer":      ("summer_gain", "summer_bw_hz"),
    "alpha":       ("alpha",),
    "dac_gain":    ("dac_gain", "ota1_offset_v"),
    "thresholds":  ("thresholds_fs",),
    "units":       ("unit_currents",),
    "noise":       ("noise_v_rthz",),
}


def model_codes(parameters, amplitude, frequency, first, shift=0.0):
    waveform = tone_waveform(amplitude, frequency, first, shift)
    return modulator.run(parameters, waveform, SETTLE + RECORD + 1).codes[SETTLE:SETTLE + RECORD]


def only(parameters, names):
    """Ideal parameters but for the named ones, at the measured loop delay."""
    chosen = ideal()
    chosen["alpha"] = parameters["alpha"]
    for name in names:
        chosen[name] = parameters[name]
    return chosen


def compare(folder):
    folder = Path(folder)
    time, waves = load(folder)
    codes, _ = decisions(time, waves)
    transistor = codes[SETTLE:SETTLE + RECORD]
    first = rising_crossings(time, waves["clk"], 0.5 * np.max(waves["clk"]))[0]
    parameters = check(json.loads((folder / "parameters.json").read_text()))
    amplitude, frequency = tone_input(DECK.read_text())

    model = model_codes(parameters, amplitude, frequency, first)
    print("%s" % folder)
    print("bin   transistor_db   model_db")
    for number, (a, b) in enumerate(zip(power_spectrum(transistor), power_spectrum(model))):
        if number > 2 * BAND_BINS:
            break
        print("%3d %14.1f %10.1f" % (number, 10 * np.log10(a + 1e-30), 10 * np.log10(b + 1e-30)))
    print("sndr_db: transistor %.1f, model %.1f" % (sndr_db(transistor), sndr_db(model)))

    print("model with one deviation group, at the measured alpha")
    for group, names in GROUPS.items():
        print("  %-11s %.1f dB" % (group, sndr_db(model_codes(only(parameters, names), amplitude, frequency, first))))

    spread = [sndr_db(model_codes(parameters, amplitude, frequency, first, 2.0 * np.pi * k / PHASES))
              for k in range(PHASES)]
    print("model over %d input phases: %.1f to %.1f dB, median %.1f"
          % (PHASES, min(spread), max(spread), float(np.median(spread))))


def main(arguments):
    if not arguments:
        sys.exit(__doc__.strip().splitlines()[0])
    try:
        for folder in arguments:
            compare(folder)
    except (MeasurementError, ValueError, OSError) as error:
        sys.exit("model.compare: %s" % error)


if __name__ == "__main__":
    main(sys.argv[1:])
