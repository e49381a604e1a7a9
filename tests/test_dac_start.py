# ------------------------------------------------------------------------------
# test_dac_start.py  DAC current settling of synthetic records
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from measure import dac_start
from measure.records import MeasurementError

STEP = 2e-9
time = np.arange(0, 6e-6, STEP)


def rising(final, start, tau):
    """A current that starts at the given time and settles with tau."""
    return np.where(time < start, 0.0, final * (1 - np.exp(-(time - start) / tau)))


def write(folder, main, fast):
    columns = [0.4 * main, 0.6 * main, 0.5 * fast, 0.5 * fast]
    table = np.column_stack([value for column in columns for value in (time, column)])
    np.savetxt(folder / dac_start.RECORD_FILE, table)


def test_exponential_settles_at_its_known_time():
    settle, final = dac_start.settle_time(time, rising(-49e-6, 200e-9, 100e-9))
    assert final == pytest.approx(-49e-6, rel=1e-6)
    assert settle == pytest.approx(200e-9 + 100e-9 * np.log(100), abs=STEP)


def test_overshoot_counts_until_it_decays():
    current = rising(-49e-6, 100e-9, 50e-9) * (1 + 0.5 * np.exp(-np.maximum(time - 100e-9, 0) / 200e-9))
    settle, _ = dac_start.settle_time(time, current)
    assert settle == pytest.approx(100e-9 + 200e-9 * np.log(50), abs=3 * STEP)


@pytest.mark.parametrize("taus", [(100e-9, 300e-9), (300e-9, 100e-9)])
def test_each_array_gets_its_own_time(tmp_path, capsys, taus):
    write(tmp_path, rising(-49e-6, 100e-9, taus[0]), rising(-16e-6, 100e-9, taus[1]))
    dac_start.main([str(tmp_path)])
    out = dict(line.split(" = ") for line in capsys.readouterr().out.split("\n") if " = " in line)
    assert float(out["settle_ns"]) == pytest.approx(100 + taus[0] * 1e9 * np.log(100), abs=3)
    assert float(out["fast_settle_ns"]) == pytest.approx(100 + taus[1] * 1e9 * np.log(100), abs=3)
    assert float(out["main_ua"]) == pytest.approx(49, rel=1e-4)


def test_record_still_drifting_fails():
    with pytest.raises(MeasurementError):
        dac_start.settle_time(time, rising(-49e-6, 100e-9, 3e-6))


def test_dead_array_fails():
    with pytest.raises(MeasurementError):
        dac_start.settle_time(time, np.zeros_like(time))


def test_garbled_record_fails(tmp_path):
    (tmp_path / dac_start.RECORD_FILE).write_text("0 1 0 2\nnot a number\n")
    with pytest.raises(SystemExit):
        dac_start.main([str(tmp_path)])


def test_missing_record_fails(tmp_path):
    with pytest.raises(SystemExit):
        dac_start.main([str(tmp_path)])
