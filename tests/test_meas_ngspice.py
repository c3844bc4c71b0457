"""Tests of skamix_meas.ngspice.read_table on files written by tests/cases/meas_rc.sp."""

import math
from pathlib import Path

import numpy as np
import pytest

from skamix_meas import MeasurementError
from skamix_meas.ngspice import read_table

CASES = Path(__file__).parent / "cases"
DECK = CASES / "meas_rc.sp"  # writes meas_rc_ac.dat, meas_rc_tran.dat, meas_rc_noise.dat
TAU = 1e3 * 100e-9


def test_ac_file_gives_complex_vectors_and_real_columns():
    table = read_table(CASES / "meas_rc_ac.dat")
    assert list(table) == ["frequency", "v(out)", "mag(v(out))", "v(in)"]
    frequency = table["frequency"]
    assert frequency.dtype == float and frequency[0] == 10 and frequency[-1] == pytest.approx(1e6)
    expected = 1 / (1 + 2j * np.pi * frequency * TAU)
    assert np.iscomplexobj(table["v(out)"])
    np.testing.assert_allclose(table["v(out)"], expected, rtol=1e-8)
    assert np.all(table["v(out)"].imag < 0)
    assert table["mag(v(out))"].dtype == float
    np.testing.assert_allclose(table["mag(v(out))"], np.abs(expected), rtol=1e-8)
    np.testing.assert_array_equal(table["v(in)"], np.ones(frequency.size, dtype=complex))


def test_tran_file_gives_real_vectors():
    table = read_table(CASES / "meas_rc_tran.dat")
    assert list(table) == ["time", "v(out)", "v(in)", "v(stepout)"]
    assert all(values.dtype == float for values in table.values())
    assert table["time"][0] == 0 and table["time"][-1] == pytest.approx(4e-3)
    index = np.searchsorted(table["time"], 1e-3)
    assert table["v(stepout)"][index] == pytest.approx(1 - math.exp(-table["time"][index] / TAU), abs=1e-4)


def test_decreasing_scale_is_accepted(tmp_path):
    path = tmp_path / "sweep.dat"
    path.write_text(" v-sweep v(out)\n 1 2\n 0.5 1\n 0 0\n")
    table = read_table(path)
    np.testing.assert_array_equal(table["v-sweep"], [1, 0.5, 0])
    np.testing.assert_array_equal(table["v(out)"], [2, 1, 0])


def _garble(tmp_path, edit):
    """Write the RC ac file, changed by edit(list of lines), and return its path."""
    lines = (CASES / "meas_rc_ac.dat").read_text().splitlines()
    path = tmp_path / "garbled.dat"
    path.write_text("\n".join(edit(lines)) + "\n")
    return path


def _replace(lines, index, old, new):
    lines[index] = lines[index].replace(old, new, 1)
    return lines


@pytest.mark.parametrize("edit, message", [
    (lambda lines: [], "empty"),
    (lambda lines: ["   ", ""], "empty"),
    (lambda lines: lines[:1], "no data rows"),
    (lambda lines: lines[1:], "wr_vecnames"),
    (lambda lines: [lines[0].replace("v(in) ", "frequency ", 1)] + lines[1:], "wr_singlescale"),
    (lambda lines: [lines[0].replace("mag(v(out))", "v(in)")] + lines[1:], "appears again"),
    (lambda lines: lines[:5] + [lines[5].rsplit(None, 1)[0]] + lines[6:], ":6: 5 columns"),
    (lambda lines: _replace(lines, 4, "e-01", "e-O1"), "is not a number"),
    (lambda lines: _replace(lines, 4, "1.000000000e+00", "nan"), "NaN"),
    (lambda lines: _replace(lines, 4, "1.000000000e+00", "-inf"), "infinite"),
    (lambda lines: lines[:3] + [lines[4], lines[3]] + lines[5:], "not strictly monotonic"),
    (lambda lines: lines[:3] + [lines[3], lines[3]] + lines[4:], "not strictly monotonic"),
])
def test_garbled_file_raises(tmp_path, edit, message):
    with pytest.raises(MeasurementError, match=message):
        read_table(_garble(tmp_path, edit))


def test_missing_file_raises(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        read_table(tmp_path / "absent.dat")


def test_wrong_file_raises():
    with pytest.raises(MeasurementError):
        read_table(DECK)
