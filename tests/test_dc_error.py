# ------------------------------------------------------------------------------
# test_dc_error.py  static DC error of known residues
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from measure.dc_error import dc_errors, main, read_print
from measure.records import MeasurementError

CODES = np.arange(8)
SLOPE = 0.28


def residue(mean_code):
    ones = (7 * mean_code + 7) / 2
    return SLOPE * (ones - CODES)


def columns(code_pos, code_neg, ground_pos=None, ground_neg=None):
    flat = np.zeros(8)
    return {"x1_pos": residue(code_pos), "x1_neg": residue(code_neg),
            "vg1_pos": flat if ground_pos is None else ground_pos,
            "vg1_neg": flat if ground_neg is None else ground_neg}


def write(path, data, header="Index   x1_pos          x1_neg          vg1_pos         vg1_neg"):
    lines = ["                 Constant values", "-" * 40, header, "-" * 40]
    for k in range(len(data["x1_pos"])):
        lines.append("%d\t%.10e\t%.10e\t%.10e\t%.10e" % (k, data["x1_pos"][k], data["x1_neg"][k],
                                                      data["vg1_pos"][k], data["vg1_neg"][k]))
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("error_pos, error_neg", [(1.0, -0.3), (-0.3, 1.0), (0.0, 0.0)])
def test_known_errors(error_pos, error_neg):
    found = dc_errors(columns(0.5 + error_pos / 100, -0.5 + error_neg / 100))
    assert found[0] == pytest.approx(error_pos, abs=1e-9)
    assert found[1] == pytest.approx(error_neg, abs=1e-9)


def test_full_scale_from_the_spread_of_both_codes():
    # a DAC 2% above V_FS/R_in reads 0.5/1.02 at +0.5 FS and its mirror at -0.5 FS
    code = 0.5 / 1.02
    found = dc_errors(columns(code, -code))
    assert found[3] == pytest.approx(2.0, abs=1e-9)
    assert found[0] == pytest.approx(100 * (code - 0.5), abs=1e-9)
    assert found[0] < 0 < found[1]


def test_offset_read_at_the_crossing():
    ground = 1e-3 + 1e-4 * CODES
    data = columns(0.5, -0.5, ground, ground)
    # the residue is x1 + vg1, so take the ground out of x1 to keep the crossings at 5.25 and 1.75
    data["x1_pos"] = data["x1_pos"] - ground
    data["x1_neg"] = data["x1_neg"] - ground
    found = dc_errors(data)
    assert found[0] == pytest.approx(0.0, abs=1e-9)
    assert found[2] == pytest.approx(0.5 * (1.525 + 1.175), abs=1e-9)


def test_offset_counts_through_the_feedback_resistors():
    # a virtual ground of 1 mV with x1 at zero leaves a current in the feedback resistors,
    # so the balance lies where x1 has fallen by that 1 mV
    ground = np.full(8, 1e-3)
    found = dc_errors(columns(0.5, -0.5, ground, ground))
    shift = 1e-3 / SLOPE
    assert found[0] == pytest.approx(100 * 2 * shift / 7, abs=1e-9)
    assert found[1] == pytest.approx(100 * 2 * shift / 7, abs=1e-9)


def test_no_crossing_fails():
    data = columns(0.5, -0.5)
    data["x1_pos"] = np.abs(data["x1_pos"]) + 0.1
    with pytest.raises(MeasurementError):
        dc_errors(data)


def test_rising_residue_fails():
    data = columns(0.5, -0.5)
    data["x1_neg"] = -data["x1_neg"]
    with pytest.raises(MeasurementError):
        dc_errors(data)


def test_print_round_trip(tmp_path):
    write(tmp_path / "dcerror.txt", columns(0.51, -0.49))
    found = dc_errors(read_print(tmp_path / "dcerror.txt"))
    assert found[0] == pytest.approx(1.0, abs=1e-6)
    assert found[1] == pytest.approx(1.0, abs=1e-6)


def test_missing_record_fails(tmp_path):
    with pytest.raises(SystemExit):
        main([str(tmp_path)])


def test_short_record_fails(tmp_path):
    data = {name: values[:6] for name, values in columns(0.5, -0.5).items()}
    write(tmp_path / "dcerror.txt", data)
    with pytest.raises(MeasurementError):
        read_print(tmp_path / "dcerror.txt")


def test_garbled_row_fails(tmp_path):
    write(tmp_path / "dcerror.txt", columns(0.5, -0.5))
    text = (tmp_path / "dcerror.txt").read_text().replace("\n3\t", "\n3\tnan-ish ")
    (tmp_path / "dcerror.txt").write_text(text)
    with pytest.raises(MeasurementError):
        read_print(tmp_path / "dcerror.txt")


def test_wrong_columns_fail(tmp_path):
    write(tmp_path / "dcerror.txt", columns(0.5, -0.5), header="Index   x1_neg   x1_pos   vg1_pos   vg1_neg")
    with pytest.raises(MeasurementError):
        read_print(tmp_path / "dcerror.txt")
