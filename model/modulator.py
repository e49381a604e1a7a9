# ------------------------------------------------------------------------------
# modulator.py  loop model with block deviations, figures
# ------------------------------------------------------------------------------
"""usage: python3 -m model.modulator PARAMETERS.json [--seed N]

Prints peak_sndr_db, peak_at_dbfs and im3_dbc of the loop with the block
parameters of one corner. Noise enters from a .noise density, which is an
estimate, because ngspice devices are silent in transient.
"""

import argparse
import math
import os
import sys
from dataclasses import dataclass

# One BLAS thread. Every product here is a few elements wide, and further
# threads only spin and bill CPU time. It takes effect when this module is the
# first to load numpy, as it is under the command.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np
from scipy.linalg import expm

from model import parameters as parameter_set
from model.parameters import BAND_HZ, FS_HZ, LEVELS, TS, V_FS, ModelError, ParameterError

VARIABLES   = ("q1", "x1", "z1", "q2", "x2", "z2", "v")
INPUTS      = ("u", "y_main", "y_fast", "one", "w")
INPUT_STEPS = 16                # first-order-hold input points a period
DENSE_STEPS = 16                # output points a period, the DAC edge added

# ------------------------------------------------------------------------------
# Figures: records, windows and bins
# ------------------------------------------------------------------------------
RECORD         = 16384          # judged samples, periodic Hann window
LEAD           = 512            # settling samples ahead of the record
TONE_BIN       = 127            # 2.4805 MHz, 127 cycles in the record
IM3_BINS       = (201, 209)     # 3.9246 and 4.0833 MHz
IM3_LEVEL_DBFS = -7.0           # each tone
SWEEP_DBFS     = np.arange(-12.0, 0.01, 0.5)
DC_BINS        = 2              # bin 0 and its Hann leakage into bin 1
SEED           = 1


# ------------------------------------------------------------------------------
# Continuous loop
# ------------------------------------------------------------------------------

def continuous(p, k):
    """The loop as x' = A x + B p in time units of Ts, and every variable as C x + D p.

    Variables are in the units of parameters.coefficients: q1 and q2 the
    integrator capacitor states, x1 and x2 the OTA outputs, z1 and z2 the
    virtual grounds, all in x1 and x2 units, and v the summer output in FS_q.
    Inputs are u in input full scales, both DAC levels, a constant one that
    carries the ota1 offset, and w, the input-referred noise of integrator 1.
    An amplifier of infinite bandwidth leaves an algebraic row, which is
    eliminated, so that ideal blocks give exactly the ideal loop.
    """
    var = {name: n for n, name in enumerate(VARIABLES)}
    inp = {name: n for n, name in enumerate(INPUTS)}
    size = len(VARIABLES)
    e = np.ones(size)
    a = np.zeros((size, size))
    b = np.zeros((size, len(INPUTS)))

    r1 = p["rc1_s"] / k["rc1_s"]
    r2 = p["rc2_s"] / k["rc2_s"]
    kappa = k["scale1"] / V_FS
    sigma = k["scale2"] / k["scale1"]
    offset = p["ota1_offset_v"] / k["scale1"]
    gain = p["summer_gain"]

    # integrator 1
    a[var["q1"], var["x2"]] = -k["g"] / r1
    a[var["q1"], var["z1"]] = -kappa * (1.0 + k["rho"]) / r1
    b[var["q1"], inp["u"]] = 1.0 / r1
    b[var["q1"], inp["w"]] = 1.0 / r1
    b[var["q1"], inp["y_main"]] = -1.0 / r1

    e[var["x1"]] = 1.0 / (2.0 * math.pi * p["ota1_ugf_hz"] * TS)
    a[var["x1"], var["x1"]] = -1.0 / p["ota1_dc_gain"]
    a[var["x1"], var["z1"]] = 1.0
    b[var["x1"], inp["one"]] = -offset

    e[var["z1"]] = 0.0
    a[var["z1"], [var["q1"], var["z1"], var["x1"]]] = (1.0, -1.0, -1.0)

    # integrator 2
    a[var["q2"], var["x1"]] = 1.0 / r2
    a[var["q2"], var["z2"]] = -sigma / r2

    e[var["x2"]] = 1.0 / (2.0 * math.pi * p["ota2_ugf_hz"] * TS)
    a[var["x2"], var["x2"]] = -1.0 / p["ota2_dc_gain"]
    a[var["x2"], var["z2"]] = 1.0

    e[var["z2"]] = 0.0
    a[var["z2"], [var["q2"], var["z2"], var["x2"]]] = (1.0, -1.0, -1.0)

    # summer
    e[var["v"]] = 1.0 / (2.0 * math.pi * p["summer_bw_hz"] * TS)
    a[var["v"], var["v"]] = -1.0
    a[var["v"], var["x1"]] = gain * k["a1"]
    a[var["v"], var["x2"]] = gain * k["a2"]
    b[var["v"], inp["u"]] = gain * k["b0"]
    b[var["v"], inp["y_fast"]] = -gain * k["k0"]

    # algebraic rows eliminated
    dynamic = e > 0.0
    algebraic = ~dynamic
    a[dynamic] /= e[dynamic, None]
    b[dynamic] /= e[dynamic, None]
    states = int(dynamic.sum())
    solved = -np.linalg.solve(a[np.ix_(algebraic, algebraic)],
                              np.hstack([a[np.ix_(algebraic, dynamic)], b[algebraic]]))
    a_da = a[np.ix_(dynamic, algebraic)]
    a_matrix = a[np.ix_(dynamic, dynamic)] + a_da @ solved[:, :states]
    b_matrix = b[dynamic] + a_da @ solved[:, states:]
    c_matrix = np.zeros((size, states))
    d_matrix = np.zeros((size, len(INPUTS)))
    c_matrix[dynamic] = np.eye(states)
    c_matrix[algebraic] = solved[:, :states]
    d_matrix[algebraic] = solved[:, states:]
    return a_matrix, b_matrix, c_matrix, d_matrix


def propagate(a, b, lengths):
    """exp(A h), and the responses over h to a step and to a unit ramp of the inputs.

    All lengths h go to expm as one stack, because each separate call wakes
    the BLAS threads, which then spin for longer than the work takes.
    """
    states, inputs = b.shape
    lengths = np.asarray(lengths, dtype=float)[:, None, None]
    m = np.zeros((len(lengths), states + 2 * inputs, states + 2 * inputs))
    m[:, :states, :states] = a * lengths
    m[:, :states, states:states + inputs] = b * lengths
    m[:, states:states + inputs, states + inputs:] = np.eye(inputs)
    full = expm(m)
    return (full[:, :states, :states], full[:, :states, states:states + inputs],
            full[:, :states, states + inputs:])


# ------------------------------------------------------------------------------
# One clock period
# ------------------------------------------------------------------------------

class Period:
    """Positions in the vector that a period's state and inputs form.

    Every state inside the period is a linear map of this vector: the state at
    the sampling edge, both DAC levels before and after the edge at alpha, the
    input at the INPUT_STEPS + 1 hold points, the constant one, the noise and the
    jitter charges at the edge.
    """

    def __init__(self, states):
        self.states = states
        self.y_last = states                     # y_main, y_fast before alpha
        self.y_now = states + 2                  # y_main, y_fast after alpha
        self.u = states + 4
        self.one = self.u + INPUT_STEPS + 1
        self.w = self.one + 1
        self.jitter = self.w + 1                 # main, fast
        self.width = self.jitter + 2

    def inputs_at(self, tau, after_edge):
        """Inputs (u, y_main, y_fast, one, w) at tau as a map of the vector."""
        m = np.zeros((len(INPUTS), self.width))
        step = min(int(math.floor(tau * INPUT_STEPS)), INPUT_STEPS - 1)
        fraction = tau * INPUT_STEPS - step
        m[0, self.u + step] = 1.0 - fraction
        m[0, self.u + step + 1] = fraction
        dac = self.y_now if after_edge else self.y_last
        m[1, dac] = 1.0
        m[2, dac + 1] = 1.0
        m[3, self.one] = 1.0
        m[4, self.w] = 1.0
        return m


def period_maps(a, b, alpha, taus):
    """State at every tau in taus (0 <= tau <= 1) as a map of the period vector."""
    layout = Period(a.shape[0])
    grid = np.arange(INPUT_STEPS + 1) / INPUT_STEPS
    edges = np.unique(np.concatenate([grid, [alpha], np.asarray(taus, dtype=float)]))

    state = np.zeros((layout.states, layout.width))
    state[:, :layout.states] = np.eye(layout.states)
    maps = {0.0: state.copy()}
    lengths, which = np.unique(np.diff(edges), return_inverse=True)
    segments = list(zip(*propagate(a, b, lengths)))
    for start, end, length in zip(edges[:-1], edges[1:], which):
        if start == alpha:
            state[:, layout.jitter] += b[:, 1]
            state[:, layout.jitter + 1] += b[:, 2]
        after_edge = start >= alpha
        f, step, ramp = segments[length]
        state = (f @ state + (step - ramp) @ layout.inputs_at(start, after_edge)
                 + ramp @ layout.inputs_at(end, after_edge))
        maps[float(end)] = state.copy()
    return layout, [maps[float(tau)] for tau in taus]


# ------------------------------------------------------------------------------
# Stepped loop
# ------------------------------------------------------------------------------

@dataclass
class Record:
    """Closed-loop run: one entry a clock period, and the dense integrator outputs."""
    codes: np.ndarray           # (2n - 7)/7, n the comparators that fired
    ones: np.ndarray
    v: np.ndarray               # summer output at the decisions, FS_q
    time_s: np.ndarray          # dense points, zero at the first decision
    x1_v: np.ndarray            # ota1 output, V differential
    x2_v: np.ndarray            # ota2 output, V differential


class Modulator:
    """The loop of one parameter set, stepped once a clock period."""

    def __init__(self, parameters, coefficients=None):
        self.p = parameter_set.check(parameters)
        self.k = parameter_set.coefficients() if coefficients is None else coefficients
        self.a, self.b, self.c, self.d = continuous(self.p, self.k)
        self.alpha = self.p["alpha"]
        self.layout, (end,) = period_maps(self.a, self.b, self.alpha, [1.0])
        lay = self.layout
        variable_v = VARIABLES.index("v")

        # period matrices
        self.phi = end[:, :lay.states]
        self.dac = end[:, lay.y_last:lay.y_last + 4]
        self.jitter = end[:, lay.jitter:lay.jitter + 2]
        self.hold = end[:, lay.u:lay.u + INPUT_STEPS + 1]
        self.constant = end[:, lay.one]
        self.noise = end[:, lay.w]

        # sampled quantizer input
        self.v_state = self.c[variable_v]
        self.v_input = self.d[variable_v, 0]
        self.v_fast = self.d[variable_v, 2]
        self.v_constant = self.d[variable_v, 3]

        # DAC levels from the comparators that fired
        self.thresholds = np.asarray(self.p["thresholds_fs"], dtype=float)
        self.units = 2.0 * self.p["dac_gain"] * np.asarray(self.p["unit_currents"]) / LEVELS
        self.units_offset = -self.p["dac_gain"]

        # held white noise of one-sided density e_n over the band, sinc droop included
        band = np.linspace(0.0, BAND_HZ * TS, 1001)
        droop = np.mean(np.sinc(band) ** 2)
        density = self.p["noise_v_rthz"] / V_FS
        self.noise_sigma = density / math.sqrt(2.0 * TS * droop)

    def grid(self, waveform, count):
        """Input in full scales at the hold points, (count, INPUT_STEPS + 1)."""
        taus = np.arange(count)[:, None] + np.arange(INPUT_STEPS + 1)[None, :] / INPUT_STEPS
        values = np.asarray(waveform(taus * TS), dtype=float)
        if values.shape != taus.shape:
            values = np.broadcast_to(values, taus.shape)
        if not np.all(np.isfinite(values)):
            raise ParameterError("the input waveform is not finite over the run")
        return values / V_FS

    def step(self, grid, amplitudes=(1.0,), seed=SEED):
        """Runs the loop on amplitude-scaled copies of one input grid at once.

        Returns codes, ones and sampled v as (count, copies), and what the dense
        outputs need: the state with the DAC levels and jitter charges of every
        period, and the noise.
        """
        amplitudes = np.asarray(amplitudes, dtype=float)
        count, copies = grid.shape[0], len(amplitudes)
        states = self.phi.shape[0]
        rng = np.random.default_rng(seed)
        noise = self.noise_sigma * rng.standard_normal((count, copies))
        jitter = self.p["jitter_s"] / TS * rng.standard_normal((count, copies, 1))

        # drive of the input, offset and noise
        drive = (grid @ self.hold.T)[:, None, :] * amplitudes[None, :, None]
        drive = drive + self.constant + noise[:, :, None] * self.noise
        v_drive = (self.v_input * grid[:, 0])[:, None] * amplitudes[None, :] + self.v_constant

        # z holds the state, then y_main and y_fast before and after the edge,
        # then the jitter charges of both DACs
        z = np.zeros((copies, states + 6))
        v_row = np.zeros(states + 6)
        v_row[:states] = self.v_state
        v_row[states + 3] = self.v_fast
        update = np.vstack([self.phi.T, self.dac.T, self.jitter.T])
        decide = np.column_stack([self.units, np.full(LEVELS, 2.0 / LEVELS)])
        decide_offset = np.array([self.units_offset, -1.0])
        last, now, charge = slice(states, states + 2), slice(states + 2, states + 4), \
            slice(states + 4, states + 6)

        history = np.zeros((count, copies, states + 6))
        v = np.zeros((count, copies))
        for n in range(count):
            v[n] = z @ v_row + v_drive[n]
            fired = np.greater(v[n][:, None], self.thresholds)
            z[:, last] = z[:, now]
            z[:, now] = fired @ decide + decide_offset
            z[:, charge] = (z[:, now] - z[:, last]) * jitter[n]
            history[n] = z
            z[:, :states] = z @ update + drive[n]
        ones = np.rint((LEVELS * history[:, :, states + 3] + LEVELS) / 2.0).astype(int)
        codes = (2.0 * ones - LEVELS) / LEVELS
        return codes, ones, v, (history, noise)

    def dense(self, grid, internals, steps=DENSE_STEPS):
        """ota1 and ota2 outputs in volts at steps points a period and at the DAC edge."""
        history, noise = (item[:, 0] for item in internals)
        taus = np.unique(np.concatenate([np.arange(steps) / steps, [self.alpha]]))
        lay, maps = period_maps(self.a, self.b, self.alpha, taus)
        count = len(history)

        # period vectors
        vector = np.zeros((count, lay.width))
        vector[:, :lay.states] = history[:, :lay.states]
        vector[:, lay.y_last:lay.y_last + 4] = history[:, lay.states:lay.states + 4]
        vector[:, lay.jitter:lay.jitter + 2] = history[:, lay.states + 4:]
        vector[:, lay.u:lay.u + INPUT_STEPS + 1] = grid
        vector[:, lay.one] = 1.0
        vector[:, lay.w] = noise

        # outputs at every point
        rows = [VARIABLES.index("x1"), VARIABLES.index("x2")]
        outputs = np.zeros((count, len(taus), 2))
        for m, (tau, state) in enumerate(zip(taus, maps)):
            full = self.c[rows] @ state + self.d[rows] @ lay.inputs_at(tau, tau >= self.alpha)
            outputs[:, m] = vector @ full.T
        time_s = ((np.arange(count)[:, None] + taus[None, :]) * TS).ravel()
        outputs = outputs.reshape(-1, 2)
        return time_s, self.k["scale1"] * outputs[:, 0], self.k["scale2"] * outputs[:, 1]


# ------------------------------------------------------------------------------
# Closed-loop run on a waveform
# ------------------------------------------------------------------------------

def run(parameters, waveform, cycles, seed=SEED, step_s=None, steps=DENSE_STEPS):
    """Closed loop on an input in volts differential, from rest, time zero at the first decision.

    waveform is a callable of time in seconds, or an array sampled every step_s
    seconds from time zero that must cover the whole run. Integrator outputs are
    given at steps points a period plus the DAC edge, where a kink can peak.
    """
    if isinstance(cycles, bool) or not isinstance(cycles, (int, np.integer)) or cycles < 1:
        raise ParameterError("cycles must be a whole number of at least 1, got %r" % (cycles,))
    if callable(waveform):
        function = waveform
    else:
        samples = np.asarray(waveform, dtype=float)
        if samples.ndim != 1 or not np.all(np.isfinite(samples)):
            raise ParameterError("the input waveform must be a finite one-dimensional array")
        if step_s is None or not step_s > 0.0:
            raise ParameterError("an input array needs its sample step step_s")
        if (len(samples) - 1) * step_s < cycles * TS * (1.0 - 1e-9):
            raise ParameterError("the input array covers %.4g s, the run needs %.4g s"
                                 % ((len(samples) - 1) * step_s, cycles * TS))
        times = np.arange(len(samples)) * step_s

        def function(t):
            return np.interp(t, times, samples)

    modulator = Modulator(parameters)
    grid = modulator.grid(function, cycles)
    codes, ones, v, internals = modulator.step(grid, seed=seed)
    time_s, x1_v, x2_v = modulator.dense(grid, internals, steps)
    return Record(codes[:, 0], ones[:, 0], v[:, 0], time_s, x1_v, x2_v)


# ------------------------------------------------------------------------------
# Spectra
# ------------------------------------------------------------------------------

def hann(count):
    return 0.5 - 0.5 * np.cos(2.0 * np.pi * np.arange(count) / count)


def band_bin(count):
    return int(round(count * BAND_HZ / FS_HZ))


def power_spectrum(codes):
    """One-sided power a bin of a Hann-windowed record, in code^2 (white noise adds up right)."""
    codes = np.asarray(codes, dtype=float)
    if codes.ndim != 1 or len(codes) < 256 or not np.all(np.isfinite(codes)):
        raise ModelError("a spectrum needs a finite record of at least 256 codes")
    window = hann(len(codes))
    return 2.0 * np.abs(np.fft.rfft(codes * window)) ** 2 / (len(codes) * np.sum(window ** 2))


def lobe(power, center):
    return power[center - 1:center + 2].sum()


def band_powers(codes, tone_bin):
    """Tone power and in-band noise plus distortion, DC bins left out."""
    band = band_bin(len(codes))
    if not DC_BINS + 1 < tone_bin < band:
        raise ModelError("tone bin %d lies outside bins %d to %d" % (tone_bin, DC_BINS + 2, band - 1))
    power = power_spectrum(codes)
    signal = lobe(power, tone_bin)
    noise = power[DC_BINS:band + 1].sum() - signal
    return signal, noise


def record_sndr_db(codes, tone_bin):
    signal, noise = band_powers(codes, tone_bin)
    if signal <= 0.0:
        raise ModelError("no tone in bins %d to %d" % (tone_bin - 1, tone_bin + 1))
    return 10.0 * math.log10(signal / noise) if noise > 0.0 else math.inf


def record_im3_dbc(codes, tone_bins):
    """Weaker tone over the stronger third-order product, both products in band."""
    low, high = sorted(tone_bins)
    products = (2 * low - high, 2 * high - low)
    band = band_bin(len(codes))
    if low == high or products[0] <= DC_BINS + 1 or products[1] >= band:
        raise ModelError("tones at bins %s put a product outside the band" % (tone_bins,))
    power = power_spectrum(codes)
    tone = min(lobe(power, low), lobe(power, high))
    product = max(lobe(power, products[0]), lobe(power, products[1]))
    if tone <= 0.0:
        raise ModelError("no tone at bin %d or %d" % (low, high))
    return 10.0 * math.log10(tone / product) if product > 0.0 else math.inf


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def tone_records(parameters, waveform, amplitudes, seed=SEED, count=RECORD, lead=LEAD):
    """Code records after the lead-in, one column an amplitude."""
    modulator = Modulator(parameters)
    grid = modulator.grid(lambda t: V_FS * waveform(t - lead * TS), lead + count)
    codes, _, _, _ = modulator.step(grid, amplitudes, seed)
    return codes[lead:]


def sine(bin_number, count=RECORD):
    frequency = bin_number * FS_HZ / count
    return lambda t: np.sin(2.0 * np.pi * frequency * t)


def sndr_sweep(parameters, seed=SEED, levels_dbfs=SWEEP_DBFS, count=RECORD, tone_bin=TONE_BIN):
    amplitudes = 10.0 ** (np.asarray(levels_dbfs) / 20.0)
    codes = tone_records(parameters, sine(tone_bin, count), amplitudes, seed, count)
    return np.array([record_sndr_db(codes[:, n], tone_bin) for n in range(len(amplitudes))])


def peak_sndr(parameters, seed=SEED):
    """Best SNDR over the amplitude sweep, and the level in dBFS where it falls."""
    figures = sndr_sweep(parameters, seed)
    best = int(np.argmax(figures))
    return float(figures[best]), float(SWEEP_DBFS[best])


def peak_sndr_db(parameters, seed=SEED):
    return peak_sndr(parameters, seed)[0]


def im3_dbc(parameters, seed=SEED):
    low, high = sine(IM3_BINS[0]), sine(IM3_BINS[1])
    amplitude = 10.0 ** (IM3_LEVEL_DBFS / 20.0)
    codes = tone_records(parameters, lambda t: low(t) + high(t), [amplitude], seed)
    return record_im3_dbc(codes[:, 0], IM3_BINS)


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def main(arguments=None):
    parser = argparse.ArgumentParser(description="peak SNDR and IM3 of the loop model")
    parser.add_argument("parameters", help="JSON object of block parameters")
    parser.add_argument("--seed", type=int, default=SEED)
    options = parser.parse_args(arguments)
    try:
        values = parameter_set.read(options.parameters)
        sndr, at_dbfs = peak_sndr(values, options.seed)
        im3 = im3_dbc(values, options.seed)
    except ModelError as error:
        sys.exit("model.modulator: %s" % error)

    figures = (("peak_sndr_db", sndr), ("peak_at_dbfs", at_dbfs), ("im3_dbc", im3))
    for name, value in figures:
        if not math.isfinite(value):
            sys.exit("model.modulator: %s is not finite" % name)
    for name, value in figures:
        print("%s = %.6g" % (name, value))


if __name__ == "__main__":
    main()
