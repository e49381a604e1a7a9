# ------------------------------------------------------------------------------
# test_startup.py  start-up settling of synthetic records
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from measure import startup
from measure.records import MeasurementError

PERIOD = 3.125e-9
STEP = 20e-12
END = 600e-9
time = np.arange(0, END, STEP)


def waves(cm_settle=(150e-9, 200e-9, 250e-9), dac_settle=300e-9, convert_from=350e-9):
    clk = np.where(np.mod(time, PERIOD) < PERIOD / 2, 1.2, 0.0)
    clk[time < PERIOD / 2] = 0.0
    ck = np.roll(clk, 5)
    ck[:5] = 0.0
    vcm = np.full_like(time, 0.65)
    data = {"clk": clk, "ck": ck, "vcm": vcm, "vrefp": np.full_like(time, 0.75),
            "vrefn": np.full_like(time, 0.55)}
    for (p, n), settle in zip([("x1p", "x1n"), ("x2p", "x2n"), ("outp", "outn")], cm_settle):
        offset = np.where(time < settle, 0.2, 0.01)
        data[p] = 0.65 + offset + 0.01
        data[n] = 0.65 + offset - 0.01
    # the foot of R_ref 3 mV high (1.5% low current) until the DAC settles, then 1 mV
    data["x"] = np.where(time < dac_settle, 0.553, 0.551)

    # codes stuck at full scale, then alternating 3 and 4 ones
    cycle = np.floor((time - 0.6e-9) / PERIOD).astype(int)
    ones = np.where(time < convert_from, 7, np.where(cycle % 2 == 0, 3, 4))
    for k in range(7):
        data["t%d" % k] = np.where(ones > k, 1.2, 0.0)
    return data


def test_last_condition_sets_the_time():
    times = startup.settle_times(time, waves())
    assert times["ota1"] == pytest.approx(150e-9, abs=1.5 * STEP)
    assert times["ota2"] == pytest.approx(200e-9, abs=1.5 * STEP)
    assert times["summer"] == pytest.approx(250e-9, abs=1.5 * STEP)
    assert times["dac"] == pytest.approx(300e-9, abs=1.5 * STEP)
    assert 330e-9 < times["conversion"] < 360e-9


@pytest.mark.parametrize("order", [(350e-9, 100e-9), (100e-9, 350e-9)])
def test_latest_of_unequal_times(order):
    times = startup.settle_times(time, waves(cm_settle=(order[0], order[1], 50e-9), convert_from=20e-9))
    assert max(times.values()) == pytest.approx(350e-9, abs=1.5 * STEP)


def test_dac_current_never_settles():
    data = waves(dac_settle=2 * END)
    times = startup.settle_times(time, data)
    assert times["dac"] == pytest.approx(time[-1])


@pytest.mark.parametrize("foot", [0.5476, 0.5524])
def test_dac_current_off_by_more_than_one_percent_fails(foot):
    data = waves()
    data["x"] = np.full_like(time, foot)
    assert startup.settle_times(time, data)["dac"] == pytest.approx(time[-1])


def test_main_fails_when_unsettled(tmp_path):
    data = waves(convert_from=590e-9)
    columns = [data[name] for name in startup.VECTORS]
    table = np.column_stack([value for column in columns for value in (time, column)])
    np.savetxt(tmp_path / startup.RECORD_FILE, table)
    with pytest.raises(SystemExit):
        startup.main([str(tmp_path)])


def test_main_prints_settle(tmp_path, capsys):
    data = waves()
    columns = [data[name] for name in startup.VECTORS]
    table = np.column_stack([value for column in columns for value in (time, column)])
    np.savetxt(tmp_path / startup.RECORD_FILE, table)
    startup.main([str(tmp_path)])
    assert "settle_ns = 3" in capsys.readouterr().out


def test_missing_record_fails(tmp_path):
    with pytest.raises(SystemExit):
        startup.main([str(tmp_path)])
