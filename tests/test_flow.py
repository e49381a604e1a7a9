# ------------------------------------------------------------------------------
# test_flow.py  encoder layout slack and violations
# ------------------------------------------------------------------------------
import json

import pytest

from measure.flow import DESIGN, figures, main, read_corners, read_metrics
from measure.records import MeasurementError

ROUTE = {"detailedroute__route__drc_errors": 0, "detailedroute__route__drc_errors__iter:0": 5}
FINAL = {"finish__timing__drv__max_slew": 0, "finish__timing__drv__max_cap": 0,
         "finish__timing__drv__max_fanout": 0, "finish__timing__setup__ws": 1.0}


def corners(slow_setup=1.1336, slow_hold=0.2544, fast_setup=2.1620, fast_hold=0.1241, antenna=0):
    return ("slow setup_slack_ns %s\nslow hold_slack_ns %s\nfast setup_slack_ns %s\n"
            "fast hold_slack_ns %s\nantenna_violations %s\n"
            % (slow_setup, slow_hold, fast_setup, fast_hold, antenna))


def work(tmp_path, report, route=ROUTE, final=FINAL):
    (tmp_path / "reports" / DESIGN).mkdir(parents=True)
    (tmp_path / "logs" / DESIGN).mkdir(parents=True)
    (tmp_path / "reports" / DESIGN / "corners.rpt").write_text(report)
    (tmp_path / "logs" / DESIGN / "5_2_route.json").write_text(json.dumps(route))
    (tmp_path / "logs" / DESIGN / "6_report.json").write_text(json.dumps(final))
    return tmp_path


def test_known_report(tmp_path):
    assert figures(work(tmp_path, corners())) == {
        "setup_slack_ns": 1.1336, "hold_slack_ns": 0.1241, "violations": 0}


@pytest.mark.parametrize("slow, fast", [(0.3, -0.05), (-0.05, 0.3)])
def test_worst_corner_in_both_orders(tmp_path, slow, fast):
    values = figures(work(tmp_path, corners(slow_setup=slow, fast_setup=fast,
                                            slow_hold=fast, fast_hold=slow)))
    assert values["setup_slack_ns"] == -0.05
    assert values["hold_slack_ns"] == -0.05


def test_violations_add_up(tmp_path):
    route = dict(ROUTE, **{"detailedroute__route__drc_errors": 3})
    final = dict(FINAL, **{"finish__timing__drv__max_slew": 2, "finish__timing__drv__max_fanout": 1})
    values = figures(work(tmp_path, corners(antenna=4), route=route, final=final))
    assert values["violations"] == 10


@pytest.mark.parametrize("report", [
    corners().replace("fast hold_slack_ns 0.1241\n", ""),
    corners().replace("antenna_violations 0\n", ""),
    corners().replace("0.2544", "n/a"),
    corners().replace("0.2544", "nan"),
    corners() + "slow setup_slack_ns 0.5\n",
    corners() + "typical setup_slack_ns 0.5\n",
    "",
])
def test_garbled_or_short_report_fails(tmp_path, report):
    path = tmp_path / "corners.rpt"
    path.write_text(report)
    with pytest.raises(MeasurementError):
        read_corners(path)


@pytest.mark.parametrize("metrics", [
    {},
    {"detailedroute__route__drc_errors": "0"},
    {"detailedroute__route__drc_errors": -1},
    {"detailedroute__route__drc_errors": 1.5},
])
def test_bad_metrics_fail(tmp_path, metrics):
    path = tmp_path / "5_2_route.json"
    path.write_text(json.dumps(metrics))
    with pytest.raises(MeasurementError):
        read_metrics(path, ["detailedroute__route__drc_errors"])


def test_missing_or_garbled_files_fail(tmp_path):
    with pytest.raises(SystemExit):
        main([str(tmp_path)])
    folder = work(tmp_path, corners())
    (folder / "logs" / DESIGN / "6_report.json").write_text("{ not json")
    with pytest.raises(SystemExit):
        main([str(folder)])
