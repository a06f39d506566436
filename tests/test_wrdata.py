"""The wrdata reader: real ngspice 45 output, and every way a file can be wrong."""

import os

import numpy as np
import pytest

import wrdata
from conftest import CASES, write_wrdata
from wrdata import MeasureError


def divider(freq):
    """v(out) of tests/cases/ngspice45_divider.sp: 2 V through 50 ohm into 50 ohm || 1 pF."""
    return 1 / (1 + 1j * 2 * np.pi * freq * 25e-12)


def test_real_ac_file_complex_and_real_columns():
    data = wrdata.read(os.path.join(CASES, "ngspice45_ac.txt"))
    assert data.scale_name == "frequency"
    assert np.allclose(data.scale, np.linspace(0.9e9, 1.1e9, 5))
    assert data.names() == ["v(out)", "mag(v(out))", "v(in)"]
    out = data.complex("v(out)")
    assert np.allclose(out, divider(data.scale), rtol=1e-7)
    assert np.allclose(data.real("mag(v(out))"), np.abs(out), rtol=1e-7)
    assert np.allclose(data.complex("in"), 2.0)  # a bare node name finds v(in)
    with pytest.raises(MeasureError, match="complex where a real"):
        data.real("v(out)")
    with pytest.raises(MeasureError, match="real where a complex"):
        data.complex("mag(v(out))")


def test_real_tran_file():
    data = wrdata.read(os.path.join(CASES, "ngspice45_tran.txt"))
    time = data.expect_scale("time")
    assert time[0] == 0 and abs(time[-1] - 0.5e-9) < 1e-15
    vin = data.real("v(in)")
    assert np.allclose(vin, 2 * np.sin(2 * np.pi * 1e9 * time), atol=1e-6)
    with pytest.raises(MeasureError, match="needs 'frequency'"):
        data.expect_scale("frequency")


def test_writer_of_the_tests_reads_back(tmp_path):
    f = np.linspace(1, 2, 4)
    path = write_wrdata(tmp_path / "x.txt", "frequency", f, {"a": f * (1 + 2j), "b": f})
    data = wrdata.read(path)
    assert np.allclose(data.complex("a"), f * (1 + 2j)) and np.allclose(data.real("b"), f)


GOOD = " time            v(out)\n 0.0e+00  1.0e+00\n 1.0e-12  2.0e+00\n"


@pytest.mark.parametrize("text, message", [
    ("", "empty file"),
    ("\n\n", "empty file"),
    (" time            v(out)\n", "header but no data"),
    (" 0.0e+00  1.0e+00\n", "no header"),
    (" time\n 0.0\n", "only the scale"),
    (" voltage  v(out)\n 0 1\n", "neither time nor frequency"),
    (GOOD + " 2.0e-12  3.0e+00  4.0e+00\n", "3 numbers, the header names 2"),
    (GOOD + " 2.0e-12\n", "1 numbers"),
    (GOOD + " 2.0e-12  3.0e+0x\n", "is not a number"),
    (GOOD + " 2.0e-12  nan\n", "nan in column v\\(out\\)"),
    (GOOD + " 2.0e-12  -inf\n", "inf in column"),
    (GOOD + "\n 2.0e-12  3.0e+00\n", "blank line inside the data"),
    (GOOD + " 0.5e-12  3.0e+00\n", "runs backwards"),
    (" time  v(out)  v(out)\n 0 1 2\n", "written twice in a time file"),
    (" frequency  a  b  a\n 0 1 2 3\n", "written twice"),
])
def test_garbled_files_fail_naming_the_file(tmp_path, text, message):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(MeasureError, match=message) as caught:
        wrdata.read(path)
    assert str(path) in str(caught.value)


def test_missing_file_and_column(tmp_path):
    with pytest.raises(MeasureError, match="cannot read") as caught:
        wrdata.read(tmp_path / "none.txt")
    assert "none.txt" in str(caught.value)
    path = tmp_path / "ok.txt"
    path.write_text(GOOD)
    data = wrdata.read(path)
    assert np.allclose(data.real("v(out)"), [1, 2])
    with pytest.raises(MeasureError, match=r"no column 'v\(rfout\)' \(columns: v\(out\)\)"):
        data.column("v(rfout)")


def test_trailing_blank_lines_are_fine(tmp_path):
    path = tmp_path / "ok.txt"
    path.write_text(GOOD + "\n\n")
    assert len(wrdata.read(path)) == 2


def test_nearest_point_within_tolerance(tmp_path):
    path = write_wrdata(tmp_path / "f.txt", "frequency", [0.998e9, 1.0015e9], {"a": [1 + 0j, 2 + 0j]})
    data = wrdata.read(path)
    assert wrdata.nearest(data, 1e9, 2e6) == 1
    with pytest.raises(MeasureError, match="no point within"):
        wrdata.nearest(data, 1e9, 1e6)


def test_figures_print_and_refuse_what_was_not_measured():
    assert wrdata.format_figures({"a_db": 1.23456789, "n": 3, "flag": True}) == "a_db = 1.23457\nn = 3\nflag = 1"
    for bad in (float("nan"), float("inf")):
        with pytest.raises(MeasureError, match="not measured"):
            wrdata.format_figures({"a_db": 1.0, "b_db": bad})


def test_value_argument_number_or_log_line(tmp_path):
    assert wrdata.value_arg("1.25") == 1.25
    log = tmp_path / "run.log"
    log.write_text("r4_a = 1.000000e+00\nnoise\nR4_A               =  1.234560e+00 from= 1e-9\nr4_b = 2\n")
    assert wrdata.value_arg(f"{log}:r4_a") == 1.23456  # the last line, any case
    assert wrdata.value_arg("run.log:r4_b", str(tmp_path)) == 2.0
    with pytest.raises(MeasureError, match="no line 'r4_c = number'"):
        wrdata.value_arg(f"{log}:r4_c")
    with pytest.raises(MeasureError, match="cannot read"):
        wrdata.value_arg(f"{tmp_path}/none.log:r4_a")
    with pytest.raises(MeasureError, match="neither a number"):
        wrdata.value_arg("abc")
    with pytest.raises(MeasureError, match="not finite"):
        wrdata.value_arg("nan")
