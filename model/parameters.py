# ------------------------------------------------------------------------------
# parameters.py  model parameters and the circuit's own coefficients
# ------------------------------------------------------------------------------
import json
import math
import re
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
CIRCUITS = ROOT / "circuits"

LEVELS      = 7
FS_HZ       = 320e6
TS          = 1.0 / FS_HZ
BAND_HZ     = 10e6
V_FS        = 0.5               # input full scale, V peak differential
FS_Q        = 0.2               # quantizer full scale, V differential

# The summer's resistors are drawn for a closed-loop gain of 0.784 of their
# ratio, because its single stage has a loop gain of only 4 to 7. The
# coefficients use 0.784 R_F, and summer_gain is measured against that ratio.
SUMMER_DRAWN_GAIN = 0.784


class ModelError(ValueError):
    """The model cannot give a figure from what it was given."""


class ParameterError(ModelError):
    """A parameter set is missing, garbled or outside its range."""


# ------------------------------------------------------------------------------
# Circuit values
# ------------------------------------------------------------------------------

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "": 1.0, "m": 1e-3,
            "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
PARAM_LINE = re.compile(r"^\.param\s+(\w+)\s*=\s*([-+0-9.eE]+)([a-zA-Z]*)\s*$")


def read_params(path):
    """Numeric .param values of a deck; expressions in braces are left out."""
    values = {}
    for line in Path(path).read_text().splitlines():
        match = PARAM_LINE.match(line.strip())
        if not match:
            continue
        name, number, suffix = match.groups()
        suffix = suffix.lower()
        if suffix not in SUFFIXES:
            raise ParameterError("%s: unknown suffix in %r" % (path, line))
        values[name] = float(number) * SUFFIXES[suffix]
    return values


def circuit_values(circuits=CIRCUITS):
    """Resistors and capacitors of the loop filter and summer, fast DAC ratio."""
    wanted = {"loop_filter.sp": ("r_in", "c1", "r_12", "c2", "r_g"),
              "summer.sp": ("r_f", "r_c1", "r_c2", "r_b"),
              "dac_ref.sp": ("nfast",)}
    values = {}
    for deck, names in wanted.items():
        found = read_params(Path(circuits) / deck)
        for name in names:
            if name not in found:
                raise ParameterError("%s holds no numeric .param %s" % (deck, name))
            values[name] = found[name]
    return values


def coefficients(values=None):
    """Loop coefficients that the drawn resistors and currents implement.

    The normalized states are the OTA outputs in volts differential over
    scale1 = V_FS Ts / (R_in C1), about 0.601 V, for x1, and over
    scale2 = scale1 Ts / (R_12 C2), about 0.401 V, for x2. The summer output v
    is in units of FS_q.
    """
    r = circuit_values() if values is None else values
    rc1 = r["r_in"] * r["c1"]
    rc2 = r["r_12"] * r["c2"]
    scale1 = V_FS * TS / rc1
    scale2 = scale1 * TS / rc2
    feedback = SUMMER_DRAWN_GAIN * r["r_f"]
    unit = V_FS / (LEVELS * r["r_in"])
    fast_unit = r["nfast"] * unit / 6.0
    return {
        "rc1_s":  rc1,
        "rc2_s":  rc2,
        "scale1": scale1,
        "scale2": scale2,
        "g":      r["r_in"] * scale2 / (r["r_g"] * V_FS),
        "rho":    r["r_in"] / r["r_g"],
        "a1":     feedback * scale1 / (r["r_c1"] * FS_Q),
        "a2":     feedback * scale2 / (r["r_c2"] * FS_Q),
        "b0":     feedback * V_FS / (r["r_b"] * FS_Q),
        "k0":     LEVELS * fast_unit * feedback / FS_Q,
    }


# ------------------------------------------------------------------------------
# Parameter set
# ------------------------------------------------------------------------------

def ideal():
    nominal = coefficients()
    return {
        "ota1_dc_gain":  math.inf,
        "ota1_ugf_hz":   math.inf,
        "ota2_dc_gain":  math.inf,
        "ota2_ugf_hz":   math.inf,
        "rc1_s":         nominal["rc1_s"],
        "rc2_s":         nominal["rc2_s"],
        "summer_gain":   1.0,
        "summer_bw_hz":  math.inf,
        "alpha":         0.22,
        "dac_gain":      1.0,
        "ota1_offset_v": 0.0,
        "thresholds_fs": (2.0 * np.arange(1, LEVELS + 1) - 8.0) / LEVELS,
        "unit_currents": np.ones(LEVELS),
        "noise_v_rthz":  0.0,
        "jitter_s":      0.5e-12,
    }


# Plausible ranges, the RC products as a ratio to their nominal value. They
# exist to catch a value given in the wrong unit (ns for s, nV for V, mV for
# V), not to judge a corner.
RANGES = {
    "ota1_dc_gain":  (1.0, math.inf),
    "ota1_ugf_hz":   (1e7, math.inf),
    "ota2_dc_gain":  (1.0, math.inf),
    "ota2_ugf_hz":   (1e7, math.inf),
    "rc1_s":         (0.25, 4.0),
    "rc2_s":         (0.25, 4.0),
    "summer_gain":   (0.5, 1.5),
    "summer_bw_hz":  (1e7, math.inf),
    "alpha":         (0.0, 0.999),
    "dac_gain":      (0.5, 1.5),
    "ota1_offset_v": (-0.05, 0.05),
    "noise_v_rthz":  (0.0, 1e-6),
    "jitter_s":      (0.0, 0.1 * TS),
}
UNBOUNDED = ("ota1_dc_gain", "ota1_ugf_hz", "ota2_dc_gain", "ota2_ugf_hz", "summer_bw_hz")


def number(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)):
        raise ParameterError("%s must be a number, got %r" % (name, value))
    value = float(value)
    if math.isnan(value) or (math.isinf(value) and name not in UNBOUNDED):
        raise ParameterError("%s must be finite, got %r" % (name, value))
    return value


def vector(name, value):
    if isinstance(value, (str, bytes, dict)) or not hasattr(value, "__len__"):
        raise ParameterError("%s must be a list of %d numbers, got %r" % (name, LEVELS, value))
    if len(value) != LEVELS:
        raise ParameterError("%s must hold %d values, got %d" % (name, LEVELS, len(value)))
    return np.array([number("%s[%d]" % (name, k), item) for k, item in enumerate(value)])


def check(raw):
    """Complete parameter set from a partial one; missing keys take the ideal value."""
    if not isinstance(raw, dict):
        raise ParameterError("parameters must be a JSON object, got %s" % type(raw).__name__)
    result = ideal()
    unknown = sorted(str(key) for key in raw if key not in result)
    if unknown:
        raise ParameterError("unknown parameter %s; known: %s"
                             % (", ".join(unknown), ", ".join(sorted(result))))
    nominal = {"rc1_s": result["rc1_s"], "rc2_s": result["rc2_s"]}

    for name, value in raw.items():
        if name in ("thresholds_fs", "unit_currents"):
            result[name] = vector(name, value)
            continue
        value = number(name, value)
        low, high = RANGES[name]
        scaled = value / nominal[name] if name in nominal else value
        if not low <= scaled <= high:
            raise ParameterError("%s = %g lies outside its range" % (name, value))
        result[name] = value

    # thresholds and unit currents
    if np.any(np.abs(result["thresholds_fs"]) > 2.0):
        raise ParameterError("thresholds_fs must be in quantizer full scales, got %s"
                             % result["thresholds_fs"])
    units = result["unit_currents"]
    if np.any(units <= 0.0):
        raise ParameterError("unit_currents must be positive, got %s" % units)
    if abs(np.mean(units) - 1.0) > 0.01:
        raise ParameterError("unit_currents must be relative to their mean, got mean %g"
                             % np.mean(units))
    result["unit_currents"] = units / np.mean(units)
    return result


def read(path):
    """Checked parameter set from a JSON file."""
    path = Path(path)
    if not path.is_file():
        raise ParameterError("parameter file %s is missing" % path)
    try:
        raw = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ParameterError("parameter file %s does not parse: %s" % (path, error))
    return check(raw)
