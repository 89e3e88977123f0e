"""Data file readers"""

from pathlib import Path

import numpy as np
import pytest

from ambgmc_measure import (
    MeasureError, cutoff, group_delay_at, read_ac, read_numbers, read_tran, read_wrdata, thd_db)
from signals import write_wrdata

CASES = Path(__file__).parent / "cases"

AC_TEXT = """ frequency       vout            vout
 1.00000000e+06  9.99960523e-01 -6.28293727e-03
 3.16227766e+06  9.99605372e-01 -1.98613356e-02
 1.00000000e+07  9.96067682e-01 -6.25847783e-02
"""


def test_ac_file_is_complex(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text(AC_TEXT)
    freq, h = read_wrdata(path, "vout")
    assert np.allclose(freq, [1e6, 3.16227766e6, 1e7])
    assert h[1] == pytest.approx(9.99605372e-01 - 1.98613356e-02j)


def test_tran_file_is_real(tmp_path):
    path = tmp_path / "tran.txt"
    write_wrdata(path, [0.0, 1e-9, 2e-9], [0.1, -0.2, 0.3])
    t, v = read_wrdata(path)
    assert not np.iscomplexobj(v)
    assert np.allclose(v, [0.1, -0.2, 0.3])
    assert t[2] == pytest.approx(2e-9)


@pytest.mark.parametrize("name, message", [
    ("missing.txt", "not found"),
    ("empty.txt", "empty"),
    ("header_only.txt", "0 data rows"),
    ("no_header.txt", "header"),
    ("garbled.txt", "line 3 is garbled"),
    ("short_row.txt", "line 2 is garbled"),
    ("nan.txt", "NaN"),
    ("two_vectors.txt", "two vectors"),
    ("unsorted.txt", "not strictly increasing"),
])
def test_bad_file_fails(name, message):
    with pytest.raises(MeasureError, match=message):
        read_wrdata(CASES / "bad" / name)


def test_wrong_vector_fails(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text(AC_TEXT.replace("vout", "vin"))
    with pytest.raises(MeasureError, match="holds vector vin, expected vout"):
        read_wrdata(path, "vout")


def test_ac_reader_rejects_real_data(tmp_path):
    path = tmp_path / "tran.txt"
    write_wrdata(path, np.arange(1, 30) * 1e6, np.ones(29))
    with pytest.raises(MeasureError, match="complex"):
        read_ac(path)


def test_tran_reader_rejects_complex_data(tmp_path):
    path = tmp_path / "ac.txt"
    write_wrdata(path, np.arange(1, 30) * 1e6, np.ones(29) + 0j, "frequency")
    with pytest.raises(MeasureError, match="real"):
        read_tran(path)


def test_too_few_points_fails(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text(AC_TEXT)
    with pytest.raises(MeasureError, match="3 points, expected at least 20"):
        read_ac(path)


def test_numbers(tmp_path):
    path = tmp_path / "eye_start.txt"
    path.write_text("2.5e-8 1.5e-8\n")
    assert read_numbers(path, 2) == [2.5e-8, 1.5e-8]


@pytest.mark.parametrize("text", ["", "1e-9 2e-9", "abc", "nan"])
def test_bad_numbers_fail(tmp_path, text):
    path = tmp_path / "step_time.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        read_numbers(path, 1)


def test_missing_numbers_fail(tmp_path):
    with pytest.raises(MeasureError, match="not found"):
        read_numbers(tmp_path / "step_time.txt", 1)


def test_ngspice_ac_file():
    # The RC case has its pole at 1 / (2 pi 1 kohm 1 pF) and a delay of RC at low frequency.
    freq, h = read_ac(CASES / "ngspice" / "rc_ac.txt")
    assert cutoff(freq, h) == pytest.approx(1 / (2 * np.pi * 1e-9), rel=1e-3)
    assert group_delay_at(freq, h, 1e6) == pytest.approx(1e-9, rel=1e-3)


def test_ngspice_linearized_tone():
    t, v = read_tran(CASES / "ngspice" / "rc_tone.txt")
    assert t[-1] - t[0] == pytest.approx(100e-9, rel=1e-9)
    assert thd_db(t, v, 20e6) < -100
