# ------------------------------------------------------------------------------
# loop.py  ideal loop, coefficients and state scaling
# ------------------------------------------------------------------------------
"""Ideal second-order feed-forward loop with excess delay compensation.

States are normalized: x1' = (u - y_dac - g x2)/Ts, x2' = x1/Ts and
v = a1 x1 + a2 x2 + b0 u - k0 y_fast. Both DACs are NRZ and start alpha Ts after
the sampling instant. Integrator time constants scale with rc; the summer
coefficients are resistor and current ratios and do not.
"""

import argparse
import math

import numpy as np
from scipy.linalg import expm

LEVELS = 7
THETA = 0.1133
NTF_DEN = (1.0, -0.40, 0.28)
FS_HZ = 320e6
BAND_HZ = 10e6


# ------------------------------------------------------------------------------
# Quantizer
# ------------------------------------------------------------------------------

def quantize(v):
    """3-bit flash: thresholds (2k - 8)/7, output (2n - 7)/7."""
    thresholds = (2.0 * np.arange(1, LEVELS + 1) - 8.0) / LEVELS
    ones = np.sum(np.asarray(v)[..., None] > thresholds, axis=-1)
    return (2.0 * ones - LEVELS) / LEVELS, ones


# ------------------------------------------------------------------------------
# Sampled equivalent of the continuous loop
# ------------------------------------------------------------------------------

def discretize(g, alpha, rc):
    """Phi, and the DAC input matrices for the current and previous decision."""
    a = np.array([[0.0, -g], [1.0, 0.0]]) / rc
    b = np.array([-1.0, 0.0]) / rc
    phi = expm(a)

    def held(t0, t1):
        # integral of expm(a (1 - tau)) b over tau from t0 to t1
        m = np.zeros((3, 3))
        m[:2, :2] = a
        m[:2, 2] = b
        return expm(m * (t1 - t0))[:2, 2] if t1 > t0 else np.zeros(2)

    gamma_now = expm(a * 0.0) @ held(alpha, 1.0)
    gamma_last = expm(a * (1.0 - alpha)) @ held(0.0, alpha)
    return phi, gamma_now, gamma_last


def loop_impulse(g, alpha, rc, a1, a2, k0, length=64):
    """Loop gain L: response of -v to a unit decision pulse, one entry a sample."""
    phi, gamma_now, gamma_last = discretize(g, alpha, rc)
    c = np.array([a1, a2])
    response = np.zeros(length)
    x = np.zeros(2)
    for n in range(length):
        response[n] = -(c @ x) + (k0 if n == 1 else 0.0)
        x = phi @ x + (gamma_now if n == 0 else 0.0) + (gamma_last if n == 1 else 0.0)
    return response


def target_impulse(theta=THETA, den=NTF_DEN, length=64):
    """Impulse response of 1/NTF - 1 for the target NTF."""
    num = np.array([1.0, -2.0 * math.cos(theta), 1.0])
    den = np.array(den)
    impulse = np.zeros(length)
    impulse[0] = 1.0
    from scipy.signal import lfilter
    inverse = lfilter(den, num, impulse)
    inverse[0] -= 1.0
    return inverse


def design(alpha, theta=THETA, den=NTF_DEN):
    """a1, a2, g and k0 that give the target NTF at loop delay alpha."""
    g = theta ** 2
    target = target_impulse(theta, den)
    basis = np.column_stack([
        loop_impulse(g, alpha, 1.0, 1.0, 0.0, 0.0),
        loop_impulse(g, alpha, 1.0, 0.0, 1.0, 0.0),
        loop_impulse(g, alpha, 1.0, 0.0, 0.0, 1.0),
    ])
    solution, *_ = np.linalg.lstsq(basis[:16], target[:16], rcond=None)
    a1, a2, k0 = solution
    return {"a1": a1, "a2": a2, "g": g, "k0": k0, "b0": 1.0, "alpha": alpha}


# ------------------------------------------------------------------------------
# Time-domain loop
# ------------------------------------------------------------------------------

def simulate(u, coefficients, alpha=None, rc=1.0):
    """Runs the sampled loop on input u; returns codes, v and the states."""
    c = coefficients
    alpha = c["alpha"] if alpha is None else alpha
    phi, gamma_now, gamma_last = discretize(c["g"], alpha, rc)
    b_input = np.linalg.solve(np.array([[0.0, -c["g"]], [1.0, 0.0]]) / rc,
                              (phi - np.eye(2)) @ np.array([1.0, 0.0]) / rc)
    (p11, p12), (p21, p22) = phi
    n1, n2 = gamma_now
    l1, l2 = gamma_last
    i1, i2 = b_input
    a1, a2, b0, k0 = c["a1"], c["a2"], c["b0"], c["k0"]
    thresholds = [(2.0 * k - 8.0) / LEVELS for k in range(1, LEVELS + 1)]
    x1 = x2 = y_last = 0.0
    count = len(u)
    codes = np.zeros(count)
    ones = np.zeros(count, dtype=int)
    v = np.zeros(count)
    states = np.zeros((count, 2))
    for n, un in enumerate(np.asarray(u, dtype=float).tolist()):
        states[n] = x1, x2
        vn = a1 * x1 + a2 * x2 + b0 * un - k0 * y_last
        count_ones = sum(vn > t for t in thresholds)
        y = (2.0 * count_ones - LEVELS) / LEVELS
        v[n], codes[n], ones[n] = vn, y, count_ones

        # input held over the period, a fair stand-in for a slow tone
        x1, x2 = (p11 * x1 + p12 * x2 + n1 * y + l1 * y_last + i1 * un,
                  p21 * x1 + p22 * x2 + n2 * y + l2 * y_last + i2 * un)
        y_last = y
    return codes, ones, v, states


def ntf_poles(coefficients, alpha, rc):
    """Closed-loop poles of the sampled loop."""
    c = coefficients
    phi, gamma_now, gamma_last = discretize(c["g"], alpha, rc)
    # state (x1, x2, y_last), linear quantizer of unity gain
    cx = np.array([c["a1"], c["a2"]])
    top = np.column_stack([phi + np.outer(gamma_now, cx), gamma_last - gamma_now * c["k0"]])
    bottom = np.append(cx, -c["k0"])
    return np.linalg.eigvals(np.vstack([top, bottom]))


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def sqnr_db(codes, tone_bin, band_bins):
    """In-band SNR of a coherent record with a periodic Hann window."""
    count = len(codes)
    window = 0.5 - 0.5 * np.cos(2.0 * np.pi * np.arange(count) / count)
    power = np.abs(np.fft.rfft(codes * window)) ** 2
    signal = power[tone_bin - 1:tone_bin + 2].sum()
    noise = power[1:band_bins + 1].sum() - signal
    return 10.0 * math.log10(signal / noise)


def peak_sqnr(coefficients, alpha=None, rc=1.0, count=8192, cycles=61):
    """Best SQNR over input amplitude, tone near 2.4 MHz."""
    band_bins = int(count * BAND_HZ / FS_HZ)
    best = (-math.inf, 0.0)
    for amplitude_dbfs in np.arange(-12.0, 0.1, 1.0):
        amplitude = 10 ** (amplitude_dbfs / 20.0)
        u = amplitude * np.sin(2.0 * np.pi * cycles * np.arange(count + 256) / count)
        codes, _, v, _ = simulate(u, coefficients, alpha, rc)
        if np.max(np.abs(v)) > 1.0 + 3.0 / LEVELS:
            continue
        figure = sqnr_db(codes[256:], cycles, band_bins)
        best = max(best, (figure, amplitude_dbfs))
    return best


def dc_figures(coefficients, alpha=None, rc=1.0, level=0.5, settle=44, cycles=200):
    """Mean code error in %FS and sampled quantizer peak in FS_q at a DC input."""
    u = np.full(settle + cycles, level)
    codes, _, v, _ = simulate(u, coefficients, alpha, rc)
    error = 100.0 * (np.mean(codes[settle:]) - level)
    return error, np.max(np.abs(v[settle:]))


def state_peaks(coefficients, amplitude_dbfs=-2.0, count=4096, cycles=31):
    """Peak |x1| and |x2| for a full record at the given tone level."""
    amplitude = 10 ** (amplitude_dbfs / 20.0)
    u = amplitude * np.sin(2.0 * np.pi * cycles * np.arange(count) / count)
    _, _, _, states = simulate(u, coefficients)
    return np.max(np.abs(states), axis=0)


# ------------------------------------------------------------------------------
# Component values
# ------------------------------------------------------------------------------

V_FS = 0.5
FS_Q = 0.2
R_IN = 10e3
TS = 1.0 / FS_HZ


def components(coefficients, swing1=0.6, swing2=0.4, fast_ratio=1.0 / 3.0, summer_gain=1.0):
    """R and C values for volts-per-unit state scales swing1 and swing2.

    The fast unit current is fast_ratio of the main one, which sets R_F from k0.
    summer_gain is the summer's closed-loop gain against its resistor ratio; R_F
    is drawn larger by its inverse, which keeps every summer coefficient in ratio.
    """
    c = coefficients
    unit = V_FS / (LEVELS * R_IN)
    fast_unit = fast_ratio * unit
    r_feedback = FS_Q * c["k0"] / (LEVELS * fast_unit)
    c1 = V_FS * TS / (swing1 * R_IN)
    c2 = c1
    return {
        "R_in": R_IN,
        "C1": c1,
        "R_g": swing2 * R_IN / (c["g"] * V_FS),
        "C2": c2,
        "R_12": swing1 * TS / (swing2 * c2),
        "R_F": r_feedback / summer_gain,
        "R_c1": r_feedback * swing1 / (FS_Q * c["a1"]),
        "R_c2": r_feedback * swing2 / (FS_Q * c["a2"]),
        "R_b": r_feedback * V_FS / (FS_Q * c["b0"]),
        "I_u": unit,
        "I_uf": fast_unit,
    }


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="ideal loop coefficients and sweeps")
    parser.add_argument("--alpha", type=float, default=0.17)
    parser.add_argument("--alphas", type=float, nargs="+", default=[0.13, 0.17, 0.22])
    parser.add_argument("--rcs", type=float, nargs="+", default=[0.80, 1.0, 1.235])
    parser.add_argument("--summer-gain", type=float, default=1.0)
    arguments = parser.parse_args()

    coefficients = design(arguments.alpha)
    print("coefficients at alpha %.3f Ts" % arguments.alpha)
    for name in ("a1", "a2", "g", "k0", "b0"):
        print("  %-3s = %.4f" % (name, coefficients[name]))

    print("\n alpha    rc   peak_sqnr_db  at_dbfs  dc_err_pct  dc_peak_fsq  max_pole")
    for alpha in arguments.alphas:
        for rc in arguments.rcs:
            sqnr, at_dbfs = peak_sqnr(coefficients, alpha, rc)
            errors, peaks = zip(*(dc_figures(coefficients, alpha, rc, level)
                                  for level in (-0.5, 0.5)))
            pole = np.max(np.abs(ntf_poles(coefficients, alpha, rc)))
            worst_error = max(errors, key=abs)
            print("%6.3f %5.3f %13.1f %8.0f %11.2f %12.2f %9.3f"
                  % (alpha, rc, sqnr, at_dbfs, worst_error, max(peaks), pole))

    peaks = state_peaks(coefficients)
    print("\nstate peaks at -2 dBFS: x1 %.3f, x2 %.3f" % tuple(peaks))
    print("\ncomponents")
    for name, value in components(coefficients, summer_gain=arguments.summer_gain).items():
        print("  %-5s = %.4g" % (name, value))


if __name__ == "__main__":
    main()
