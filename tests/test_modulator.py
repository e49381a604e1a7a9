# ------------------------------------------------------------------------------
# test_modulator.py  decoding of synthetic modulator records
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from measure import modulator
from measure.records import MeasurementError

PERIOD = 3.125e-9
VDD = 1.2
STEP = 10e-12


def write_record(folder, ones, summer, ck_delay=0.1e-9, code_delay=0.6e-9, swap_outputs=False):
    """A clean record: decision n has ones[n] ones and summer[n] FS_q before ck edge n."""
    cycles = len(ones)
    time = np.arange(0, (cycles + 1) * PERIOD, STEP)
    phase = np.mod(time, PERIOD)
    index = np.floor(time / PERIOD).astype(int)
    clk = np.where(phase < PERIOD / 2, VDD, 0.0)
    clk[time < PERIOD / 2] = 0.0
    index_ck = np.floor((time - ck_delay) / PERIOD).astype(int)
    ck = np.where(np.mod(time - ck_delay, PERIOD) < PERIOD / 2, VDD, 0.0)
    ck[time < ck_delay + PERIOD / 2] = 0.0

    # clk rises at n * PERIOD for n >= 1; decision n belongs to edge n + 1
    decision = np.floor((time - code_delay) / PERIOD).astype(int) - 1
    lines = []
    for k in range(7):
        level = np.zeros_like(time)
        valid = decision >= 0
        level[valid] = np.where(np.asarray(ones)[np.clip(decision[valid], 0, cycles - 1)] > k, VDD, 0.0)
        lines.append(level)

    # summer output ramps within each period to the value sampled at the next ck edge
    target = np.zeros_like(time)
    upcoming = index_ck  # ck edge index_ck + 1 is decision index_ck
    valid = (upcoming >= 0) & (upcoming < cycles)
    target[valid] = np.asarray(summer)[upcoming[valid]] * 0.2
    outp = 0.65 + target / 2
    outn = 0.65 - target / 2
    if swap_outputs:
        outp, outn = outn, outp
    columns = [clk, ck, outp, outn] + lines
    table = np.column_stack([value for column in columns for value in (time, column)])
    np.savetxt(folder / modulator.RECORD_FILE, table, fmt="%.9e")
    return folder


def test_codes_and_samples_in_order(tmp_path):
    ones = [0, 7, 3, 4, 1, 6]
    summer = [-0.9, 0.8, -0.1, 0.2, -0.5, 0.6]
    time, waves = modulator.load(write_record(tmp_path, ones, summer))
    codes, sampled = modulator.decisions(time, waves)
    expected = (2 * np.array(ones) - 7) / 7
    assert codes[:5] == pytest.approx(expected[:5])
    assert sampled[:5] == pytest.approx(summer[:5], abs=0.02)


def test_swapped_summer_outputs_change_sign(tmp_path):
    ones = [3, 4, 3, 4, 3, 4]
    summer = [0.5, -0.25, 0.5, -0.25, 0.5, -0.25]
    time, waves = modulator.load(write_record(tmp_path, ones, summer, swap_outputs=True))
    _, sampled = modulator.decisions(time, waves)
    assert sampled[:4] == pytest.approx([-0.5, 0.25, -0.5, 0.25], abs=0.02)


@pytest.mark.parametrize("order", [1, -1])
def test_dc_figures_take_the_largest_magnitude(tmp_path, order, monkeypatch):
    cycles = modulator.SETTLE + modulator.DC_CYCLES + 2
    ones = [5, 6] * (cycles // 2)
    summer = np.full(cycles, 0.1)
    summer[modulator.SETTLE + 10] = 0.7 * order
    summer[modulator.SETTLE + 20] = -0.4 * order
    summer[5] = 3.0  # inside the settling cycles, never counted
    figures = modulator.dc_figures(write_record(tmp_path, ones, summer), 0.5)
    # codes alternate 3/7 and 5/7, mean 4/7
    assert figures["error_pct"] == pytest.approx(100 * (4 / 7 - 0.5), abs=1e-6)
    assert figures["peak_fs"] == pytest.approx(0.7, abs=0.02)


def test_dc_error_sign_of_input(tmp_path):
    cycles = modulator.SETTLE + modulator.DC_CYCLES + 2
    figures = modulator.dc_figures(write_record(tmp_path, [1] * cycles, np.zeros(cycles)), -0.5)
    assert figures["error_pct"] == pytest.approx(100 * abs(-5 / 7 + 0.5), abs=1e-6)


def test_short_record_fails(tmp_path):
    with pytest.raises(MeasurementError):
        modulator.dc_figures(write_record(tmp_path, [3] * 50, np.zeros(50)), 0.5)


def test_missing_record_fails(tmp_path):
    with pytest.raises(MeasurementError):
        modulator.load(tmp_path)


def test_garbled_record_fails(tmp_path):
    write_record(tmp_path, [3] * 6, np.zeros(6))
    path = tmp_path / modulator.RECORD_FILE
    lines = path.read_text().splitlines()
    lines[20] = lines[20].replace("e", "x", 1)
    path.write_text("\n".join(lines))
    with pytest.raises(MeasurementError):
        modulator.load(tmp_path)


def test_cli_without_level_fails(tmp_path, monkeypatch):
    write_record(tmp_path, [3] * 6, np.zeros(6))
    monkeypatch.delenv("SIGNOFF_DC_FS", raising=False)
    with pytest.raises(SystemExit) as stop:
        modulator.main(["dc", str(tmp_path)])
    assert stop.value.code != 0
