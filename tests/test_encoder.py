# ------------------------------------------------------------------------------
# test_encoder.py  encoder testbench measurement
# ------------------------------------------------------------------------------
import pytest

from measure import encoder
from measure.encoder import main, measure, parse
from measure.records import MeasurementError

RUN = """encoder_tb: 12.000 ns: vector 3: code 001, expected 010
checked = 1021
failures = 3
unknown_outputs = 7
rtl/bench/encoder_tb.sv:221: $finish called at 3220197500 (1fs)
"""

HEADER = "# t6..t0   code  bubble\n"


def test_parse_reads_figures():
    assert parse(RUN) == {"checked": 1021, "failures": 3, "unknown_outputs": 7}


@pytest.mark.parametrize("text", [
    RUN.replace("failures = 3", "failures = three"),
    RUN.replace("unknown_outputs = 7\n", ""),
    RUN + "failures = 0\n",
    RUN + "VCD warning: something\n",
    RUN.replace("checked", "compared"),
    "",
])
def test_garbled_or_short_output_fails(text):
    with pytest.raises(MeasurementError):
        parse(text)


def vector_file(path, rows):
    path.write_text(HEADER + "".join("%s  %s   none\n" % row for row in rows))
    return path


# The reset test takes 170 vectors.
def ramp():
    return [(format((1 << n) - 1, "07b"), format((n - 4) & 7, "03b")) for n in range(8)] * 25


def test_wrong_expectations_are_counted(tmp_path):
    rows = ramp()
    rows[5] = (rows[5][0], "000")
    rows[17] = (rows[17][0], "111")
    totals = measure(tmp_path, vectors=vector_file(tmp_path / "vectors.txt", rows))
    assert totals["failures"] >= 2
    bench = parse((tmp_path / "bench.log").read_text())
    assert bench == {"checked": 200, "failures": 2, "unknown_outputs": 0}


def test_bubbles_cost_one_step(tmp_path):
    rows = [("1001111", "001"), ("0001101", "111"), ("0000100", "101"), ("1111110", "010")] * 50
    measure(tmp_path, vectors=vector_file(tmp_path / "vectors.txt", rows))
    bench = parse((tmp_path / "bench.log").read_text())
    assert bench == {"checked": 200, "failures": 0, "unknown_outputs": 0}


def test_garbled_vectors_fail(tmp_path):
    vectors = tmp_path / "vectors.txt"
    vectors.write_text(HEADER + "0001111  000   none\n00x1111  000   none\n")
    with pytest.raises(MeasurementError):
        measure(tmp_path, vectors=vectors)
    with pytest.raises(MeasurementError):
        measure(tmp_path, vectors=tmp_path / "missing.txt")


def test_compile_error_fails(tmp_path):
    broken = tmp_path / "encoder.sv"
    broken.write_text("module encoder(input logic clk;\nendmodule\n")
    with pytest.raises(MeasurementError):
        measure(tmp_path, sources=[broken, encoder.SOURCES[1]])


def test_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SystemExit) as stop:
        main([str(tmp_path / "run")])
    assert stop.value.code not in (0, None)
