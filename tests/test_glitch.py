# ------------------------------------------------------------------------------
# test_glitch.py  glitch charge of known steps
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from measure.glitch import main, step_charges, worst_charge
from measure.records import MeasurementError

PERIOD = 3.125e-9
STEP = 1e-12
UNIT = 7.14e-6
VDD = 1.2
CYCLES = 6
DELAY = 0.3e-9
time = np.arange(0, (CYCLES + 0.5) * PERIOD, STEP)
clk = np.where(np.mod(time, PERIOD) < PERIOD / 2, VDD, 0.0)
clk[time < PERIOD / 2] = 0.0


def edge(instant, rise):
    return 0.5 * (1 + np.tanh((time - instant) / rise))


def gates(codes, delay=DELAY, rise=20e-12):
    """d - db of the seven units of a thermometer array stepping through codes."""
    lines = []
    for unit in range(7):
        line = np.full_like(time, VDD if codes[0] > unit else -VDD)
        for n in range(1, len(codes)):
            on = (codes[n] > unit) - (codes[n - 1] > unit)
            line += 2 * VDD * on * edge(n * PERIOD + delay, rise)
        lines.append(line)
    return lines


def record(codes, spikes, shift=0.0, delay=DELAY, rise=30e-12):
    """Differential current for codes (units), late by shift after the gates, with a Gaussian spike
    of given charge on each step."""
    current = np.full_like(time, codes[0] * UNIT)
    for n in range(1, len(codes)):
        instant = n * PERIOD + delay + shift
        current += (codes[n] - codes[n - 1]) * UNIT * edge(instant, rise)
        width = 15e-12
        current += spikes[n] / (width * np.sqrt(2 * np.pi)) * np.exp(-0.5 * ((time - instant + 120e-12) / width) ** 2)
    return current


def test_clean_steps_read_zero():
    codes = [0, 7, 0, 3, 4, 4]
    charges = step_charges(time, clk, record(codes, [0] * 6), gates(codes))
    assert len(charges) == 4
    assert np.max(np.abs(charges)) < 0.005e-15


def test_known_spikes_in_order():
    codes = [0, 7, 0, 3, 4, 4]
    spikes = [0, 2e-15, -1e-15, 0.5e-15, -3e-15, 0]
    charges = step_charges(time, clk, record(codes, spikes), gates(codes))
    assert charges == pytest.approx(spikes[1:5], abs=0.05e-15)


# A current step 10 ps after the gates' crossing holds the old current 10 ps too long.
@pytest.mark.parametrize("shift", [10e-12, -10e-12])
def test_shifted_step_reads_as_its_charge(shift):
    codes = [0, 7, 0, 1, 3, 3]
    charges = step_charges(time, clk, record(codes, [0] * 6, shift=shift), gates(codes))
    steps = np.diff(codes)[:4] * UNIT
    assert charges == pytest.approx(-steps * shift, abs=0.01e-15)


@pytest.mark.parametrize("spikes", [[0, 1e-15, -4e-15, 0, 0, 0], [0, -4e-15, 1e-15, 0, 0, 0]])
def test_worst_takes_largest_magnitude_in_either_order(spikes):
    codes = [0, 7, 0, 3, 4, 5]
    assert worst_charge(time, clk, record(codes, spikes), gates(codes)) == pytest.approx(4e-15, abs=0.05e-15)


def write_table(tmp_path, driven, tied, driven_gates, tied_gates):
    vectors = [clk, driven, tied, *driven_gates, *tied_gates]
    np.savetxt(tmp_path / "glitch.txt", np.column_stack([column for v in vectors for column in (time, v)]))


def test_ratio_of_twice_the_charge(tmp_path, capsys):
    codes = [0, 7, 0, 7, 0, 7]
    driven = record(codes, [0, 1e-15, -1e-15, 1e-15, -1e-15, 1e-15])
    tied = record(codes, [0, 2e-15, -2e-15, 2e-15, -2e-15, 2e-15])
    write_table(tmp_path, driven, tied, gates(codes), gates(codes))
    main([str(tmp_path)])
    out = capsys.readouterr().out
    assert float(out.split("driven_fc = ")[1].split()[0]) == pytest.approx(1.0, abs=0.02)
    assert float(out.split("tied_fc = ")[1].split()[0]) == pytest.approx(2.0, abs=0.02)
    assert float(out.split("charge_ratio = ")[1]) == pytest.approx(0.5, abs=0.005)


# Equal spikes, but the driven current leads its gates by 10 ps and the tied one lags them:
# on one instant the driven array reads the spike plus 10 ps of step and the tied array the
# spike less it, which halfway points of their own would both read as the bare spike.
def test_one_instant_for_both_arrays(tmp_path, capsys):
    codes = [0, 7, 0, 7, 0, 7]
    spikes = [0, 1e-15, -1e-15, 1e-15, -1e-15, 1e-15]
    driven = record(codes, spikes, shift=-10e-12)
    tied = record(codes, spikes, shift=10e-12)
    write_table(tmp_path, driven, tied, gates(codes), gates(codes))
    main([str(tmp_path)])
    out = capsys.readouterr().out
    lead = 7 * UNIT * 10e-12
    assert float(out.split("driven_fc = ")[1].split()[0]) == pytest.approx((1e-15 + lead) * 1e15, abs=0.02)
    assert float(out.split("tied_fc = ")[1].split()[0]) == pytest.approx((1e-15 - lead) * 1e15, abs=0.02)


def test_no_step_fails():
    codes = [3, 3, 3, 3, 3, 3]
    with pytest.raises(MeasurementError):
        step_charges(time, clk, record(codes, [0] * 6), gates(codes))


def test_step_without_switching_gates_fails():
    with pytest.raises(MeasurementError):
        step_charges(time, clk, record([0, 7, 0, 3, 4, 4], [0] * 6), gates([0, 7, 0, 3, 3, 3]))


def test_gates_that_switch_without_a_step_fail():
    with pytest.raises(MeasurementError):
        step_charges(time, clk, record([0, 7, 0, 3, 3, 3], [0] * 6), gates([0, 7, 0, 3, 4, 4]))


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(SystemExit):
        main([str(tmp_path)])
    (tmp_path / "glitch.txt").write_text("0 0 0 1 0\n")
    with pytest.raises(SystemExit):
        main([str(tmp_path)])
    codes = [0, 7, 0, 7, 0, 7]
    write_table(tmp_path, record(codes, [0] * 6), record(codes, [0] * 6), gates(codes), gates(codes))
    lines = (tmp_path / "glitch.txt").read_text().splitlines()
    lines[100] = " ".join(lines[100].split()[:-2])
    (tmp_path / "glitch.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(SystemExit):
        main([str(tmp_path)])


# steps in other periods, then other code steps in the same periods, each in both orders
@pytest.mark.parametrize("driven_codes, tied_codes", [([0, 7, 0, 7, 0, 7], [0, 7, 0, 7, 7, 7]),
                                                      ([0, 7, 0, 7, 7, 7], [0, 7, 0, 7, 0, 7]),
                                                      ([0, 7, 0, 3, 4, 4], [0, 7, 0, 4, 3, 3]),
                                                      ([0, 7, 0, 4, 3, 3], [0, 7, 0, 3, 4, 4])])
def test_records_that_disagree_fail(tmp_path, driven_codes, tied_codes):
    driven = record(driven_codes, [0] + [1e-15] * (CYCLES - 1))
    tied = record(tied_codes, [0] + [2e-15] * (CYCLES - 1))
    write_table(tmp_path, driven, tied, gates(driven_codes), gates(tied_codes))
    with pytest.raises(SystemExit):
        main([str(tmp_path)])


# gates of the two arrays 5 ps apart, either array first
@pytest.mark.parametrize("driven_delay, tied_delay", [(DELAY, DELAY + 5e-12), (DELAY + 5e-12, DELAY)])
def test_gates_crossing_apart_fail(tmp_path, driven_delay, tied_delay):
    codes = [0, 7, 0, 7, 0, 7]
    write_table(tmp_path, record(codes, [0] * 6), record(codes, [0] * 6),
                gates(codes, delay=driven_delay), gates(codes, delay=tied_delay))
    with pytest.raises(SystemExit):
        main([str(tmp_path)])
