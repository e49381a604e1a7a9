# ------------------------------------------------------------------------------
# flow.py  encoder layout slack and violations
# ------------------------------------------------------------------------------
"""usage: python3 -m measure.flow [work folder]

Runs flow/run_flow.sh and reads its reports from build/flow, or reads those in
the given work folder without running the flow. Prints the worst setup and
hold slack over the slow and fast corners, derated, and the count of routing
DRC, antenna, slew, capacitance and fanout violations.

KLayout's DRC (make drc of the flow) is not part of the count. On this block it
reports only density rules (Activ, GatPoly, Metal1 to TopMetal2), which the
chip's fill must meet, not the block.
"""

import json
import math
import subprocess
import sys
from pathlib import Path

from measure.records import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "flow" / "run_flow.sh"
WORK = ROOT / "build" / "flow"
DESIGN = Path("ihp-sg13g2") / "encoder" / "base"

CORNERS = ("slow", "fast")
SLACKS = ("setup_slack_ns", "hold_slack_ns")
ROUTE_METRICS = ("detailedroute__route__drc_errors",)
FINAL_METRICS = ("finish__timing__drv__max_slew", "finish__timing__drv__max_cap",
                 "finish__timing__drv__max_fanout")


# ------------------------------------------------------------------------------
# Reports
# ------------------------------------------------------------------------------

def read_corners(path):
    """Slack by corner and the antenna count of report.tcl."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError("report %s is missing" % path)
    slack = {}
    antenna = None
    for line in path.read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        try:
            if len(fields) == 3 and fields[0] in CORNERS and fields[1] in SLACKS:
                key = (fields[0], fields[1])
                if key in slack:
                    raise MeasurementError("%s gives %s %s twice" % (path, *key))
                slack[key] = float(fields[2])
                if not math.isfinite(slack[key]):
                    raise ValueError(fields[2])
            elif len(fields) == 2 and fields[0] == "antenna_violations" and antenna is None:
                antenna = int(fields[1])
            else:
                raise ValueError(line)
        except ValueError:
            raise MeasurementError("%s: cannot parse %r" % (path, line[:80]))
    missing = [" ".join(key) for key in ((c, s) for c in CORNERS for s in SLACKS) if key not in slack]
    if missing or antenna is None:
        raise MeasurementError("%s lacks %s" % (path, ", ".join(missing + (["antenna_violations"]
                                                                          if antenna is None else []))))
    return slack, antenna


def read_metrics(path, keys):
    """Counts of the flow's metrics file; each must be a whole number."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError("metrics %s are missing" % path)
    try:
        metrics = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise MeasurementError("metrics %s do not parse: %s" % (path, error))
    counts = {}
    for key in keys:
        value = metrics.get(key)
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise MeasurementError("metrics %s give %s as %r" % (path, key, value))
        counts[key] = value
    return counts


def figures(work):
    """Worst slack over the corners and the sum of all violations."""
    work = Path(work)
    slack, antenna = read_corners(work / "reports" / DESIGN / "corners.rpt")
    counts = read_metrics(work / "logs" / DESIGN / "5_2_route.json", ROUTE_METRICS)
    counts.update(read_metrics(work / "logs" / DESIGN / "6_report.json", FINAL_METRICS))
    # Figures go to stdout alone, so that signoff reads no detail as a figure.
    for corner in CORNERS:
        print("%s corner: setup slack %.4f ns, hold slack %.4f ns"
              % (corner, slack[(corner, "setup_slack_ns")], slack[(corner, "hold_slack_ns")]),
              file=sys.stderr)
    print("antenna violations: %d" % antenna, file=sys.stderr)
    for key, value in counts.items():
        print("%s: %d" % (key, value), file=sys.stderr)
    return {
        "setup_slack_ns": min(slack[(corner, "setup_slack_ns")] for corner in CORNERS),
        "hold_slack_ns": min(slack[(corner, "hold_slack_ns")] for corner in CORNERS),
        "violations": antenna + sum(counts.values()),
    }


# ------------------------------------------------------------------------------
# Flow
# ------------------------------------------------------------------------------

def main(arguments):
    try:
        if arguments:
            work = Path(arguments[0])
        else:
            work = WORK
            result = subprocess.run(["bash", str(SCRIPT)], cwd=ROOT)
            if result.returncode != 0:
                raise MeasurementError("flow/run_flow.sh exited with %d" % result.returncode)
        values = figures(work)
    except (MeasurementError, OSError) as error:
        sys.exit("measure.flow: %s" % error)
    print("setup_slack_ns = %.4f" % values["setup_slack_ns"])
    print("hold_slack_ns = %.4f" % values["hold_slack_ns"])
    print("violations = %d" % values["violations"])


if __name__ == "__main__":
    main(sys.argv[1:])
