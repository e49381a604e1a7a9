# ------------------------------------------------------------------------------
# encoder.py  encoder testbench and reset test in Icarus
# ------------------------------------------------------------------------------
"""usage: python3 -m measure.encoder [folder]

Compiles the encoder with its testbench, runs the vector bench and the reset
test, and prints failures and unknown_outputs, each summed over both runs.
Works in the folder, $SIGNOFF_DIR or build/encoder.
"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from measure.records import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl" / "encoder.sv", ROOT / "rtl" / "bench" / "encoder_tb.sv"]
VECTORS = ROOT / "tests" / "cases" / "encoder_vectors.txt"
FIGURES = ("checked", "failures", "unknown_outputs")

FIGURE_LINE = re.compile(r"^(\w+) = (\d+)$")
REPORT_LINE = re.compile(r"^encoder_tb: .+$")
FINISH_LINE = re.compile(r"^\S+:\d+: \$finish called at \d+ \(\w+\)$")


# ------------------------------------------------------------------------------
# Output of one run
# ------------------------------------------------------------------------------

def parse(text):
    """Figures of one testbench run; every line must be a figure or a report."""
    figures = {}
    for line in text.splitlines():
        line = line.rstrip()
        if not line or REPORT_LINE.match(line) or FINISH_LINE.match(line):
            continue
        match = FIGURE_LINE.match(line)
        if not match or match.group(1) not in FIGURES:
            raise MeasurementError("cannot parse testbench line %r" % line[:80])
        name, value = match.group(1), int(match.group(2))
        if name in figures:
            raise MeasurementError("testbench printed %s twice" % name)
        figures[name] = value
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise MeasurementError("testbench printed no %s" % ", ".join(missing))
    return figures


# ------------------------------------------------------------------------------
# Icarus
# ------------------------------------------------------------------------------

def tool(name):
    path = shutil.which(name)
    if path is None:
        raise MeasurementError("%s is not on PATH" % name)
    return path


def compile_bench(sources, image):
    result = subprocess.run([tool("iverilog"), "-g2012", "-o", str(image)] + [str(s) for s in sources],
                            capture_output=True, text=True)
    if result.returncode != 0 or not Path(image).is_file():
        raise MeasurementError("iverilog failed:\n%s" % (result.stderr or result.stdout))


def run_bench(image, vectors, reset_test):
    command = [tool("vvp"), "-n", str(image), "+vectors=%s" % vectors]
    if reset_test:
        command.append("+reset_test")
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise MeasurementError("vvp exited with %d:\n%s%s" % (result.returncode, result.stdout,
                                                              result.stderr))
    figures = parse(result.stdout)
    if figures["checked"] == 0:
        raise MeasurementError("the testbench checked no code")
    return figures, result.stdout


def measure(folder, sources=SOURCES, vectors=VECTORS):
    """Summed failures and unknown outputs of the vector bench and the reset test."""
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "encoder_tb.vvp"
    compile_bench(sources, image)
    totals = {"failures": 0, "unknown_outputs": 0}
    for name, reset_test in (("bench", False), ("reset", True)):
        figures, output = run_bench(image, vectors, reset_test)
        (folder / ("%s.log" % name)).write_text(output)
        print("%s: %d codes checked, %d failures, %d unknown output bits"
              % (name, figures["checked"], figures["failures"], figures["unknown_outputs"]),
              file=sys.stderr)
        for key in totals:
            totals[key] += figures[key]
    return totals


def main(arguments):
    if arguments:
        folder = Path(arguments[0])
    elif os.environ.get("SIGNOFF_DIR"):
        folder = Path(os.environ["SIGNOFF_DIR"])
    else:
        folder = ROOT / "build" / "encoder"
    try:
        totals = measure(folder)
    except MeasurementError as error:
        sys.exit("measure.encoder: %s" % error)
    print("failures = %d" % totals["failures"])
    print("unknown_outputs = %d" % totals["unknown_outputs"])


if __name__ == "__main__":
    main(sys.argv[1:])
