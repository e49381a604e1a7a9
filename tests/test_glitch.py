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
CYCLES = 6
time = np.arange(0, (CYCLES + 0.5) * PERIOD, STEP)
clk = np.where(np.mod(time, PERIOD) < PERIOD / 2, 1.2, 0.0)
clk[time < PERIOD / 2] = 0.0


def record(codes, spikes, delay=0.6e-9, rise=30e-12):
    """Differential current for codes (units) with a Gaussian spike of given charge per step."""
    current = np.full_like(time, codes[0] * UNIT)
    for n in range(1, len(codes)):
        instant = n * PERIOD + delay
        current += (codes[n] - codes[n - 1]) * UNIT * 0.5 * (1 + np.tanh((time - instant) / rise))
        width = 15e-12
        current += spikes[n] / (width * np.sqrt(2 * np.pi)) * np.exp(-0.5 * ((time - instant + 120e-12) / width) ** 2)
    return current


def test_clean_steps_read_zero():
    charges = step_charges(time, clk, record([0, 7, 0, 3, 4, 4], [0] * 6))
    assert len(charges) == 4
    assert np.max(np.abs(charges)) < 0.005e-15


def test_known_spikes_in_order():
    spikes = [0, 2e-15, -1e-15, 0.5e-15, -3e-15, 0]
    charges = step_charges(time, clk, record([0, 7, 0, 3, 4, 4], spikes))
    assert charges == pytest.approx(spikes[1:5], abs=0.05e-15)


@pytest.mark.parametrize("spikes", [[0, 1e-15, -4e-15, 0, 0, 0], [0, -4e-15, 1e-15, 0, 0, 0]])
def test_worst_takes_largest_magnitude_in_either_order(spikes):
    assert worst_charge(time, clk, record([0, 7, 0, 3, 4, 5], spikes)) == pytest.approx(4e-15, abs=0.05e-15)


def write_pair(tmp_path):
    driven = record([0, 7, 0, 7, 0, 7], [0, 1e-15, -1e-15, 1e-15, -1e-15, 1e-15])
    tied = record([0, 7, 0, 7, 0, 7], [0, 2e-15, -2e-15, 2e-15, -2e-15, 2e-15])
    table = np.column_stack([time, clk, time, driven, time, tied])
    np.savetxt(tmp_path / "glitch.txt", table)


def test_ratio_of_twice_the_charge(tmp_path, capsys):
    write_pair(tmp_path)
    main([str(tmp_path)])
    out = capsys.readouterr().out
    ratio = float(out.split("charge_ratio = ")[1])
    assert ratio == pytest.approx(0.5, abs=0.005)


def test_no_step_fails():
    with pytest.raises(MeasurementError):
        step_charges(time, clk, record([3, 3, 3, 3, 3, 3], [0] * 6))


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(SystemExit):
        main([str(tmp_path)])
    (tmp_path / "glitch.txt").write_text("0 0 0 1 0\n")
    with pytest.raises(SystemExit):
        main([str(tmp_path)])


def write_records(tmp_path, driven_codes, tied_codes):
    driven = record(driven_codes, [0] + [1e-15] * (CYCLES - 1))
    tied = record(tied_codes, [0] + [2e-15] * (CYCLES - 1))
    np.savetxt(tmp_path / "glitch.txt", np.column_stack([time, clk, time, driven, time, tied]))


# steps in other periods, then other code steps in the same periods, each in both orders
@pytest.mark.parametrize("driven_codes, tied_codes", [([0, 7, 0, 7, 0, 7], [0, 7, 0, 7, 7, 7]),
                                                      ([0, 7, 0, 7, 7, 7], [0, 7, 0, 7, 0, 7]),
                                                      ([0, 7, 0, 3, 4, 4], [0, 7, 0, 4, 3, 3]),
                                                      ([0, 7, 0, 4, 3, 3], [0, 7, 0, 3, 4, 4])])
def test_records_that_disagree_fail(tmp_path, driven_codes, tied_codes):
    write_records(tmp_path, driven_codes, tied_codes)
    with pytest.raises(SystemExit):
        main([str(tmp_path)])
