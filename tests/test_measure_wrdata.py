"""wrdata reader tests"""

import numpy as np
import pytest

from glowmeasure import MeasureError, read_wrdata

HEADER = " time             V(OUT)           i(vdd)\n"


def write(tmp_path, text, name="wave.txt"):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_reads_columns_by_header_name(tmp_path):
    path = write(
        tmp_path,
        HEADER
        + " 0.000000e+00  1.000000e-01 -2.000000e-06\n"
        + " 1.000000e-09  2.000000e-01 -3.000000e-06\n"
        + " 2.000000e-09  3.000000e-01 -4.000000e-06\n",
    )
    vectors = read_wrdata(path, names=["time", "V(OUT)", "i(vdd)"])

    np.testing.assert_array_equal(vectors["time"], [0.0, 1e-9, 2e-9])
    np.testing.assert_array_equal(vectors["V(OUT)"], [0.1, 0.2, 0.3])
    np.testing.assert_array_equal(vectors["v(out)"], [0.1, 0.2, 0.3])
    np.testing.assert_array_equal(vectors["i(vdd)"], [-2e-6, -3e-6, -4e-6])


def test_lower_case_request_matches(tmp_path):
    path = write(tmp_path, HEADER + "0 1 2\n1 3 4\n")
    vectors = read_wrdata(path, names=["v(out)", "I(VDD)"])

    np.testing.assert_array_equal(vectors["I(VDD)"], [2.0, 4.0])


def test_drops_repeated_time_rows(tmp_path):
    path = write(tmp_path, HEADER + "0 1 0\n1e-9 2 0\n1e-9 2 0\n2e-9 3 0\n")
    vectors = read_wrdata(path)

    np.testing.assert_array_equal(vectors["time"], [0.0, 1e-9, 2e-9])
    np.testing.assert_array_equal(vectors["V(OUT)"], [1.0, 2.0, 3.0])


def test_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="not found"):
        read_wrdata(tmp_path / "absent.txt")


def test_empty_file(tmp_path):
    with pytest.raises(MeasureError, match="empty"):
        read_wrdata(write(tmp_path, "\n  \n"))


def test_header_only(tmp_path):
    with pytest.raises(MeasureError, match="header only"):
        read_wrdata(write(tmp_path, HEADER))


def test_header_missing(tmp_path):
    with pytest.raises(MeasureError, match="wr_vecnames"):
        read_wrdata(write(tmp_path, "0 1 2\n1 2 3\n"))


def test_wrong_column_count(tmp_path):
    path = write(tmp_path, HEADER + "0 1 2\n1 2\n2 3 4\n")
    with pytest.raises(MeasureError, match=r":3: 2 columns, header has 3"):
        read_wrdata(path)


def test_non_numeric_value(tmp_path):
    path = write(tmp_path, HEADER + "0 1 2\n1 2.0x 3\n")
    with pytest.raises(MeasureError, match=r":3: column 2 is not a number"):
        read_wrdata(path)


@pytest.mark.parametrize("token", ["nan", "inf", "-inf"])
def test_non_finite_value(tmp_path, token):
    path = write(tmp_path, HEADER + f"0 1 2\n1 2 {token}\n")
    with pytest.raises(MeasureError, match=r":3: column 3 is not finite"):
        read_wrdata(path)


def test_decreasing_time(tmp_path):
    path = write(tmp_path, HEADER + "0 1 2\n2e-9 2 3\n1e-9 3 4\n")
    with pytest.raises(MeasureError, match=r":4: scale 'time' decreases"):
        read_wrdata(path)


def test_single_time_point(tmp_path):
    path = write(tmp_path, HEADER + "0 1 2\n0 1 2\n")
    with pytest.raises(MeasureError, match="fewer than two"):
        read_wrdata(path)


def test_absent_name(tmp_path):
    path = write(tmp_path, HEADER + "0 1 2\n1 2 3\n")
    with pytest.raises(MeasureError, match=r"v\(inn\) not found"):
        read_wrdata(path, names=["time", "v(inn)"])


def test_binary_file(tmp_path):
    path = tmp_path / "wave.raw"
    path.write_bytes(b"\x00\xff\xfe binary")
    with pytest.raises(MeasureError, match="not a text file"):
        read_wrdata(path)
