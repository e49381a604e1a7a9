# ------------------------------------------------------------------------------
# test_model_params.py  model parameter measurements on known records
# ------------------------------------------------------------------------------
import math

import numpy as np
import pytest

from measure import model_params
from measure.model_params import (amplifier_gain, band_noise, bisect_thresholds, closed_loop_response,
                                  dac_figures, decisions, echoed, integrator_rc, loop_delay, main,
                                  mismatch_header, netlist_parameter, render, spice_number)
from measure.records import MeasurementError

frequency = np.logspace(3, 11, 161)

# ------------------------------------------------------------------------------
# Amplifier and summer sweeps
# ------------------------------------------------------------------------------


def one_pole(gain, pole, sweep=frequency):
    return gain / (1 + 1j * sweep / pole)


@pytest.mark.parametrize("gain, pole", [(540.0, 2e6), (1080.0, 1e6), (60.0, 2e7)])
def test_one_pole_amplifier(gain, pole):
    dc_gain, ugf = amplifier_gain(frequency, one_pole(gain, pole))
    assert dc_gain == pytest.approx(gain, rel=1e-9)
    assert ugf == pytest.approx(pole * math.sqrt(gain ** 2 - 1), rel=0.01)


def test_sweep_above_the_pole_still_reads_the_dc_gain():
    sweep = np.logspace(8, 11, 61)
    dc_gain, _ = amplifier_gain(sweep, one_pole(540.0, 2e6, sweep))
    assert dc_gain == pytest.approx(540.0, rel=1e-9)


def test_second_pole_lowers_the_unity_gain_frequency():
    plain = amplifier_gain(frequency, one_pole(540.0, 2e6))[1]
    lowered = amplifier_gain(frequency, one_pole(540.0, 2e6) / (1 + 1j * frequency / 1e9))[1]
    assert lowered < 0.85 * plain


def test_inverted_amplifier_fails():
    with pytest.raises(MeasurementError):
        amplifier_gain(frequency, -one_pole(540.0, 2e6))


def test_amplifier_without_crossing_or_plateau_fails():
    with pytest.raises(MeasurementError):
        amplifier_gain(frequency[:40], one_pole(540.0, 2e6, frequency[:40]))
    wobbly = one_pole(540.0, 2e6) * (1 + 0.2 * (frequency < 1.05e3))
    with pytest.raises(MeasurementError):
        amplifier_gain(frequency, wobbly)
    with pytest.raises(MeasurementError):
        amplifier_gain(frequency[::-1], one_pole(540.0, 2e6)[::-1])


def test_summer_gain_and_bandwidth():
    gain, bandwidth = closed_loop_response(frequency, one_pole(0.4446, 6e8))
    assert gain == pytest.approx(0.4446, rel=1e-6)
    assert bandwidth == pytest.approx(6e8, rel=0.01)
    with pytest.raises(MeasurementError):
        closed_loop_response(frequency, -one_pole(0.4446, 6e8))


# ------------------------------------------------------------------------------
# Integrator step
# ------------------------------------------------------------------------------

time = np.arange(0, 5.5e-9, 2e-12)


def ramp(start, rise):
    return np.clip((time - start) / rise, 0, 1)


def step_record(rc, servo_tau=26e-9, parasitic_ratio=1.7, sign=1.0):
    """Differential drive, ground and state of an integrator with a servo resistor."""
    resistor = 0.095 * ramp(0.5e-9, 50e-12)
    ground = 0.003 * ramp(0.5e-9, 200e-12)
    capacitor = np.zeros_like(time)
    for k in range(1, len(time)):
        slope = resistor[k - 1] / rc - capacitor[k - 1] / servo_tau
        capacitor[k] = capacitor[k - 1] + slope * (time[k] - time[k - 1]) \
            - parasitic_ratio * (ground[k] - ground[k - 1])
    return resistor + ground, ground, sign * (capacitor - ground)


@pytest.mark.parametrize("rc", [2.6e-9, 5.2e-9, 4.68e-9])
def test_integrator_rc(rc):
    assert integrator_rc(time, *step_record(rc), 0.4e-9) == pytest.approx(rc, rel=0.005)


def test_integrator_without_servo_or_parasitics():
    drive, ground, state = step_record(2.6e-9, servo_tau=1e3, parasitic_ratio=0.0)
    assert integrator_rc(time, drive, ground, state, 0.4e-9) == pytest.approx(2.6e-9, rel=0.005)


def test_inverted_or_missing_step_fails():
    with pytest.raises(MeasurementError):
        integrator_rc(time, *step_record(2.6e-9, sign=-1.0), 0.4e-9)
    drive, ground, state = step_record(2.6e-9)
    with pytest.raises(MeasurementError):
        integrator_rc(time, drive, ground, np.zeros_like(state), 0.4e-9)
    with pytest.raises(MeasurementError):
        integrator_rc(time, drive, ground, state, 5.49e-9)


# ------------------------------------------------------------------------------
# Loop delay
# ------------------------------------------------------------------------------


def dac_record(delay, tau, edge=1.0e-9):
    clk = np.where((time >= edge) & (time < edge + 1.5625e-9), 1.2, 0.0)
    current = np.full_like(time, -50e-6)
    moving = time >= edge + delay
    current[moving] = 50e-6 - 100e-6 * np.exp(-(time[moving] - edge - delay) / tau)
    return clk, current


def test_loop_delay_in_periods():
    assert loop_delay(time, *dac_record(0.3e-9, 60e-12)) == pytest.approx(0.36e-9 / 3.125e-9, abs=0.002)


def test_loop_delay_from_the_falling_edge_fails():
    clk, current = dac_record(0.3e-9, 60e-12)
    with pytest.raises(MeasurementError):
        loop_delay(time, 1.2 - clk, current)


# ------------------------------------------------------------------------------
# Threshold search
# ------------------------------------------------------------------------------

ideal = np.array([(2 * k - 8) / 7 * 0.2 for k in range(1, 8)])
offsets = np.array([-0.0127, 0.0127, 0.0037, 0.0048, 0.0067, -0.0027, 0.0152])


def test_bisection_finds_every_threshold():
    found = bisect_thresholds(lambda levels: levels > ideal + offsets, ideal)
    assert np.all(np.abs(found - (ideal + offsets)) <= 0.25e-3 + 1e-12)


def test_bisection_resolution():
    assert 2 * model_params.THRESHOLD_WINDOW / 2 ** model_params.THRESHOLD_STEPS <= 0.5e-3


def test_bisection_with_inverted_decisions_or_far_threshold_fails():
    with pytest.raises(MeasurementError):
        bisect_thresholds(lambda levels: levels < ideal + offsets, ideal)
    far = offsets.copy()
    far[3] = 0.08
    with pytest.raises(MeasurementError):
        bisect_thresholds(lambda levels: levels > ideal + far, ideal)
    with pytest.raises(MeasurementError):
        bisect_thresholds(lambda levels: (levels > ideal + offsets)[:6], ideal)


def latch_record(signs, level=1.2, edge=0.1e-9):
    record = np.arange(0, 1.15e-9, 5e-12)
    clk = np.where(record >= edge, 1.2, 0.0)
    settled = np.clip((record - edge - 0.2e-9) / 0.2e-9, 0, 1)
    return record, clk, [sign * level * settled for sign in signs]


def test_decisions_from_latch_outputs():
    signs = [1, -1, -1, 1, 1, -1, 1]
    assert list(decisions(*latch_record(signs))) == [sign > 0 for sign in signs]


def test_undecided_latch_or_missing_clock_fails():
    with pytest.raises(MeasurementError):
        decisions(*latch_record([1, -1, 1, 1, 1, 1, 1], level=0.005))
    record, clk, outputs = latch_record([1] * 7)
    with pytest.raises(MeasurementError):
        decisions(record, np.zeros_like(clk), outputs)


# ------------------------------------------------------------------------------
# Noise, DAC and parsing
# ------------------------------------------------------------------------------

noise_frequency = np.logspace(3, 7, 81)


def test_band_noise_of_white_and_flicker_noise():
    assert band_noise(noise_frequency, np.full(81, 20e-9)) == pytest.approx(20e-9, rel=1e-6)
    flicker = np.sqrt(1e-15 ** 2 * 1e6 / noise_frequency + (20e-9) ** 2)
    expected = math.sqrt((1e-30 * 1e6 * math.log(1e4) + 4e-16 * (1e7 - 1e3)) / (1e7 - 1e3))
    assert band_noise(noise_frequency, flicker) == pytest.approx(expected, rel=0.01)


def test_band_noise_needs_the_whole_band():
    with pytest.raises(MeasurementError):
        band_noise(noise_frequency[:60], np.full(60, 20e-9))
    with pytest.raises(MeasurementError):
        band_noise(noise_frequency, np.full(81, -20e-9))


def dac_values(units, scale=1.0):
    values = {"sink_p_%d" % k: units[k] + 1e-12 for k in range(7)}
    values.update({"sink_n_%d" % k: sum(units) - units[k] for k in range(7)})
    values.update({"sink_p_7": sum(units) + 1e-12, "sink_n_7": 0.0, "sink_p_8": 1e-12, "sink_n_8": sum(units)})
    values.update({"input_p": 25e-6 * scale, "input_n": -25e-6 * scale})
    return values


def test_dac_gain_and_units():
    units = 7.05e-6 * np.array([1.002, 0.998, 1.0, 1.001, 0.999, 1.003, 0.997])
    gain, normalized = dac_figures(dac_values(units))
    assert gain == pytest.approx(np.sum(units) / 50e-6, rel=1e-6)
    assert normalized == pytest.approx(units / np.mean(units), rel=1e-6)
    assert dac_figures(dac_values(units, scale=2.0))[0] == pytest.approx(gain / 2, rel=1e-6)


def test_dac_with_a_dead_unit_or_inverted_input_fails():
    units = np.full(7, 7.05e-6)
    dead = units.copy()
    dead[4] = 1e-9
    with pytest.raises(MeasurementError):
        dac_figures(dac_values(dead))
    with pytest.raises(MeasurementError):
        dac_figures(dac_values(units, scale=-1.0))


def test_echoed_values():
    log = "Note: something\nop_x1_v = -6.97814E-07\nv(d0) = 1.2\nop_x2_v = 0.0318\n"
    assert echoed(log, ["op_x1_v", "op_x2_v"]) == {"op_x1_v": -6.97814e-07, "op_x2_v": 0.0318}
    with pytest.raises(MeasurementError):
        echoed(log, ["op_x1_v", "op_code_v"])
    with pytest.raises(MeasurementError):
        echoed(log + "op_x1_v = 1\n", ["op_x1_v"])
    with pytest.raises(MeasurementError):
        echoed("op_x1_v = \nop_x2_v = $&x2\n", ["op_x1_v"])


def test_spice_numbers_and_netlist_parameters():
    assert spice_number("4.21k") == pytest.approx(4210.0)
    assert spice_number("1meg") == pytest.approx(1e6)
    assert spice_number("260f") == pytest.approx(260e-15)
    assert spice_number("7.36e3") == pytest.approx(7360.0)
    with pytest.raises(MeasurementError):
        spice_number("{r_g/4}")
    netlist = ".subckt summer_network a b\n.param r_f    = 4.21k\n.param r_c1   = 7.36k\n.ends\n"
    assert netlist_parameter(netlist, "r_f") / netlist_parameter(netlist, "r_c1") == pytest.approx(4.21 / 7.36)
    with pytest.raises(MeasurementError):
        netlist_parameter(netlist + ".param r_f = 5k\n", "r_f")
    with pytest.raises(MeasurementError):
        netlist_parameter(netlist, "r_b")


HEADER = """* tt
.lib /kit/models/cornerMOSlv.lib mos_tt
.lib /kit/models/cornerMOShv.lib mos_tt
.lib /kit/models/cornerRES.lib res_typ
.lib /kit/models/cornerCAP.lib cap_typ
.lib /kit/models/cornerHBT.lib hbt_typ
.lib /kit/models/cornerDIO.lib dio_tt
.option seed=1 method=gear reltol=1e-3
.temp 27
"""


def test_mismatch_header():
    text = mismatch_header(HEADER, 7)
    assert "cornerMOSlv.lib mos_tt_mismatch" in text
    assert "cornerRES.lib res_typ_mismatch" in text
    assert "cornerCAP.lib cap_typ_mismatch" in text
    assert "cornerDIO.lib dio_tt\n" in text
    assert ".option seed=7 method=gear" in text
    with pytest.raises(MeasurementError):
        mismatch_header(HEADER.replace("seed=1 ", ""), 7)
    with pytest.raises(MeasurementError):
        mismatch_header(HEADER.replace("res_typ", "nothing"), 7)


def test_render_fills_every_token(tmp_path):
    template = tmp_path / "deck.sp"
    template.write_text("title\n.include @HEADER@\n.include @NETLIST@\n")
    assert render(template, {"HEADER": "h.spice", "NETLIST": "n.spice"}).split("\n")[1] == ".include h.spice"
    with pytest.raises(MeasurementError):
        render(template, {"HEADER": "h.spice"})


def test_missing_header_or_netlist_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(SystemExit):
        main([str(tmp_path)])
    assert not (tmp_path / "parameters.json").exists()
