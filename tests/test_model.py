# ------------------------------------------------------------------------------
# test_model.py  loop model against known answers
# ------------------------------------------------------------------------------
import math

import numpy as np
import pytest
from scipy.linalg import expm

from model import loop
from model import modulator as model
from model.parameters import TS, V_FS, coefficients

COUNT = 8192
LEAD = 256
CYCLES = 61
BAND = 256
IDEAL = {"jitter_s": 0.0}


def tone(level_dbfs, cycles=CYCLES, count=COUNT):
    amplitude = V_FS * 10 ** (level_dbfs / 20.0)
    return lambda t: amplitude * np.sin(2 * np.pi * cycles / count * (t / TS - LEAD))


def tone_run(parameters, level_dbfs=-6.0, seed=3):
    """Codes, ones and per-period vectors after the lead-in, and the stepped model."""
    modulator = model.Modulator(parameters)
    grid = modulator.grid(tone(level_dbfs), COUNT + LEAD)
    codes, ones, _, (history, _) = modulator.step(grid, seed=seed)
    return codes[LEAD:, 0], ones[LEAD:, 0], history[LEAD:, 0], modulator


def dc_run(parameters, level, count=COUNT):
    modulator = model.Modulator(parameters)
    grid = modulator.grid(lambda t: np.full_like(t, level * V_FS), count + LEAD)
    codes, _, v, _ = modulator.step(grid)
    return codes[LEAD:, 0], v[LEAD:, 0]


def design_coefficients():
    # circuit coefficients replaced by the designed ones at 0.22 Ts
    design = loop.design(0.22)
    values = dict(coefficients())
    values.update({name: design[name] for name in ("a1", "a2", "g", "k0", "b0")})
    values["rho"] = 0.0
    return design, values


# ------------------------------------------------------------------------------
# Ideal parameters against the ideal loop
# ------------------------------------------------------------------------------

def test_circuit_coefficients_are_the_design():
    design = loop.design(0.22)
    circuit = coefficients()
    for name in ("a1", "a2", "g", "k0", "b0"):
        assert circuit[name] == pytest.approx(design[name], rel=0.005)
    assert circuit["scale1"] == pytest.approx(0.601, abs=0.001)
    assert circuit["scale2"] == pytest.approx(0.401, abs=0.001)


@pytest.mark.parametrize("alpha, rc", [(0.22, 1.0), (0.13, 0.8), (0.3, 1.235)])
def test_period_matrices_are_the_ideal_discretization(alpha, rc):
    design, values = design_coefficients()
    parameters = dict(IDEAL, alpha=alpha, rc1_s=rc * values["rc1_s"], rc2_s=rc * values["rc2_s"])
    modulator = model.Modulator(parameters, values)
    phi, gamma_now, gamma_last = loop.discretize(design["g"], alpha, rc)
    assert np.allclose(modulator.phi, phi, atol=1e-12)
    assert np.allclose(modulator.dac[:, 0], gamma_last, atol=1e-12)
    assert np.allclose(modulator.dac[:, 2], gamma_now, atol=1e-12)
    assert np.allclose(modulator.dac[:, [1, 3]], 0.0, atol=1e-12)


@pytest.mark.parametrize("level", [0.5, -0.5, 0.13])
def test_dc_codes_equal_the_ideal_loop(level):
    # a DC input is the one case where holding it over the period is exact
    design, values = design_coefficients()
    modulator = model.Modulator(IDEAL, values)
    grid = modulator.grid(lambda t: np.full_like(t, level * V_FS), 600)
    codes, _, v, _ = modulator.step(grid)
    expected, _, expected_v, _ = loop.simulate(np.full(600, level), design)
    assert np.array_equal(codes[:, 0], expected)
    assert np.allclose(v[:, 0], expected_v, atol=1e-9)


@pytest.mark.parametrize("rc", [1.0, 1.235])
def test_tone_sqnr_against_the_ideal_loop(rc):
    # single records scatter by a dB or more, so the mean over eight levels is compared
    design = loop.design(0.22)
    levels = np.arange(-9.0, -1.5, 1.0)
    parameters = dict(IDEAL, rc1_s=rc * 2.6e-9, rc2_s=rc * 4.68e-9)
    modulator = model.Modulator(parameters)
    grid = modulator.grid(tone(0.0), COUNT + LEAD)
    codes, _, _, _ = modulator.step(grid, 10 ** (levels / 20.0))
    found = [loop.sqnr_db(codes[LEAD:, n], CYCLES, BAND) for n in range(len(levels))]
    expected = []
    for level in levels:
        u = 10 ** (level / 20.0) * np.sin(2 * np.pi * CYCLES * (np.arange(COUNT + LEAD) - LEAD) / COUNT)
        ideal_codes, _, _, _ = loop.simulate(u, design, 0.22, rc)
        expected.append(loop.sqnr_db(ideal_codes[LEAD:], CYCLES, BAND))
    assert np.mean(found) == pytest.approx(np.mean(expected), abs=1.0)


@pytest.mark.parametrize("rc", [0.8, 1.0, 1.235])
def test_dc_quantizer_peak_against_the_ideal_loop(rc):
    parameters = dict(IDEAL, rc1_s=rc * 2.6e-9, rc2_s=rc * 4.68e-9)
    _, expected = loop.dc_figures(loop.design(0.22), 0.22, rc, 0.5)
    codes, v = dc_run(parameters, 0.5, 200)
    assert np.max(np.abs(v)) == pytest.approx(expected, abs=0.05)
    assert np.mean(codes) == pytest.approx(0.5, abs=0.005)


# ------------------------------------------------------------------------------
# Deviations against their known answers
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("offset_v", [5e-3, -5e-3])
def test_ota1_offset_moves_the_mean_code(offset_v):
    # the offset reaches C1 through R_in and R_g, and the resonator's finite
    # DC gain gives back a little of it through x2
    k = coefficients()
    expected = -(offset_v / V_FS) * (1 + k["rho"]) * k["a2"] / (k["a2"] + k["g"] * (1 + k["k0"]))
    reference, _ = dc_run(IDEAL, 0.1)
    shifted, _ = dc_run(dict(IDEAL, ota1_offset_v=offset_v), 0.1)
    assert np.mean(shifted) - np.mean(reference) == pytest.approx(expected, rel=0.05)


@pytest.mark.parametrize("gain", [1.02, 0.97])
def test_dac_gain_scales_the_mean_code(gain):
    reference, _ = dc_run(IDEAL, 0.5)
    scaled, _ = dc_run(dict(IDEAL, dac_gain=gain), 0.5)
    assert np.mean(scaled) / np.mean(reference) == pytest.approx(1 / gain, abs=0.001)


def test_each_comparator_drives_its_own_unit():
    # comparator 1 never fires, so n fired comparators switch units 2 to n + 1
    thresholds = [1.9] + [(2 * k - 8) / 7 for k in range(2, 8)]
    weights = 1 + 0.01 * (np.arange(7) - 3)
    codes, ones, history, modulator = tone_run(dict(IDEAL, thresholds_fs=list(thresholds),
                                                    unit_currents=list(weights)))
    states = modulator.phi.shape[0]
    on = np.concatenate([[0.0], np.cumsum(weights[1:])])[ones]
    assert ones.max() <= 6
    assert np.allclose(history[:, states + 2], (2 * on - 7) / 7, atol=1e-12)


@pytest.mark.parametrize("unit", [2, 4, 5])
def test_unit_current_error_gives_its_harmonic(unit):
    # inside the band the codes must carry the negative of the DAC level error
    error = 0.03
    weights = np.full(7, 1 - error / 6)
    weights[unit] = 1 + error
    codes, ones, _, _ = tone_run(dict(IDEAL, unit_currents=list(weights)), -3.0)
    clean, _, _, _ = tone_run(IDEAL, -3.0)
    level_error = (2.0 / 7.0) * np.concatenate([[0.0], np.cumsum(weights - 1)])[ones]

    window = model.hann(COUNT)
    spectrum = np.fft.rfft(codes * window)
    expected = -np.fft.rfft(level_error * window)
    harmonic = 2 * CYCLES
    assert abs(spectrum[harmonic] - expected[harmonic]) < 0.1 * abs(expected[harmonic])
    assert abs(np.fft.rfft(clean * window)[harmonic]) < 0.03 * abs(expected[harmonic])


@pytest.mark.parametrize("seed", [3, 4])
def test_jitter_against_the_noise_of_jittered_edges(seed):
    # each edge moves a charge (y_n - y_(n-1)) dt_n / Ts, white, so the band holds
    # sigma^2 / Ts^2 E[dy^2] times the share of the counted bins
    sigma = 100e-12
    clean, _, _, _ = tone_run(IDEAL, seed=seed)
    codes, _, history, modulator = tone_run(dict(IDEAL, jitter_s=sigma), seed=seed)
    states = modulator.phi.shape[0]
    steps = history[:, states + 2] - history[:, states]
    bins = BAND - model.DC_BINS + 1 - 3
    expected = (sigma / TS) ** 2 * np.mean(steps ** 2) * 2 * bins / COUNT
    found = model.band_powers(codes, CYCLES)[1] - model.band_powers(clean, CYCLES)[1]
    assert 10 * math.log10(found / expected) == pytest.approx(0.0, abs=1.0)


def test_noise_density_gives_its_in_band_power():
    density = 200e-9
    clean, _, _, _ = tone_run(IDEAL)
    codes, _, _, _ = tone_run(dict(IDEAL, noise_v_rthz=density))
    bins = BAND - model.DC_BINS + 1 - 3
    expected = (density / V_FS) ** 2 * 10e6 * bins / BAND
    found = model.band_powers(codes, CYCLES)[1] - model.band_powers(clean, CYCLES)[1]
    assert 10 * math.log10(found / expected) == pytest.approx(0.0, abs=1.0)


def test_input_path_is_exact_for_a_tone():
    # a held input would be off by about omega Ts / 2, some 4% at 4 MHz
    modulator = model.Modulator(dict(IDEAL, ota1_dc_gain=300, ota1_ugf_hz=1.5e9, summer_bw_hz=5e8))
    omega = 2 * np.pi * 4e6 * TS
    states = modulator.a.shape[0]
    augmented = np.zeros((states + 1, states + 1), dtype=complex)
    augmented[:states, :states] = modulator.a
    augmented[:states, states] = modulator.b[:, 0]
    augmented[states, states] = 1j * omega
    exact = expm(augmented)[:states, states]
    held = modulator.hold @ np.exp(1j * omega * np.arange(model.INPUT_STEPS + 1) / model.INPUT_STEPS)
    assert np.max(np.abs(held - exact)) < 1e-5 * np.max(np.abs(exact))


# ------------------------------------------------------------------------------
# Closed-loop run and its dense outputs
# ------------------------------------------------------------------------------

def test_integrators_ramp_in_volts_from_rest():
    # before the first DAC edge only the input drives the integrators
    volts = 0.25
    record = model.run(IDEAL, lambda t: np.full_like(t, volts), 3)
    early = (record.time_s > 0) & (record.time_s < 0.22 * TS)
    t = record.time_s[early]
    assert np.allclose(record.x1_v[early], volts * t / 2.6e-9, rtol=1e-3)
    assert np.allclose(record.x2_v[early], volts * t ** 2 / (2 * 2.6e-9 * 4.68e-9), rtol=1e-3)


def test_dense_peak_within_one_percent():
    parameters = dict(ota1_dc_gain=300, ota1_ugf_hz=1.5e9, ota2_dc_gain=300, ota2_ugf_hz=1.5e9,
                      summer_bw_hz=5e8, alpha=0.27)
    coarse = model.run(parameters, tone(-3.0), 300)
    fine = model.run(parameters, tone(-3.0), 300, steps=256)
    assert np.array_equal(coarse.codes, fine.codes)
    for name in ("x1_v", "x2_v"):
        peak = np.max(np.abs(getattr(fine, name)))
        assert np.max(np.abs(getattr(coarse, name))) == pytest.approx(peak, rel=0.01)


def test_array_input_matches_the_callable():
    step = 5e-12
    samples = tone(-3.0)(np.arange(0.0, 101 * TS, step))
    from_array = model.run(IDEAL, samples, 100, step_s=step)
    from_function = model.run(IDEAL, tone(-3.0), 100)
    assert np.array_equal(from_array.codes, from_function.codes)
    assert np.allclose(from_array.x1_v, from_function.x1_v, atol=1e-6)


def test_short_input_array_fails():
    with pytest.raises(model.ParameterError):
        model.run(IDEAL, np.zeros(100), 100, step_s=5e-12)


def test_garbled_input_array_fails():
    samples = np.zeros(20000)
    samples[7] = np.nan
    with pytest.raises(model.ParameterError):
        model.run(IDEAL, samples, 100, step_s=5e-12)
