# ------------------------------------------------------------------------------
# test_waveform.py
# wrdata reader and averages
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import MeasureError, average, average_power, column_key, read_wrdata  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def test_column_key():
    assert column_key("v(ref_pfd)") == "ref_pfd"
    assert column_key(" REF_PFD ") == "ref_pfd"
    assert column_key("i(vvdd)") == "vvdd#branch"
    assert column_key("vvdd#branch") == "vvdd#branch"


@pytest.mark.parametrize("case", ["good.txt", "branch.txt"])
def test_read_both_spellings(case):
    data = read_wrdata(CASES / case, ["time", "ref_pfd", "v(fbn)", "i(vvdd)", "vvdd#branch"])
    assert np.array_equal(data["time"], [0.0, 1e-10, 2.5e-10, 3e-10, 5e-10])
    assert np.array_equal(data["ref_pfd"], [0.0, 0.9, 1.8, 1.8, 1.8])
    assert np.array_equal(data["fbn"], [1.8, 1.8, 0.9, 0.0, 0.0])
    assert np.array_equal(data["vvdd#branch"], [-1e-3, -2e-3, -3e-3, -2e-3, -1e-3])


@pytest.mark.parametrize("case, message", [
    ("missing.txt", "no such file"),
    ("empty.txt", "empty file"),
    ("header_only.txt", "fewer than two rows"),
    ("nonnumeric.txt", ":4: non-numeric"),
    ("two_points.txt", ":4: non-numeric"),
    ("short_row.txt", ":5: 3 fields"),
    ("blank_line.txt", ":4: 0 fields"),
    ("nan.txt", ":3: non-numeric"),
    ("overflow.txt", ":6: value out of range"),
    ("time_equal.txt", ":5: time"),
    ("time_backward.txt", ":5: time"),
    ("duplicate.txt", "more than once"),
    ("no_time.txt", "not time"),
])
def test_read_refuses(case, message):
    with pytest.raises(MeasureError, match=message):
        read_wrdata(CASES / case)


def test_read_refuses_absent_name():
    with pytest.raises(MeasureError, match="no column clk1"):
        read_wrdata(CASES / "good.txt", ["ref_pfd", "clk1"])


# ------------------------------------------------------------------------------
# Averages
# ------------------------------------------------------------------------------

def test_average_of_ramp_on_uneven_steps():
    time = np.array([0.0, 1.0, 1.5, 4.0, 4.2, 10.0])
    assert average(time, 3 * time, 0.0, 10.0) == pytest.approx(15.0, rel=1e-12)
    assert average(time, 3 * time, 0.7, 4.1) == pytest.approx(3 * (0.7 + 4.1) / 2, rel=1e-12)


def test_average_weights_uneven_steps():
    # a plain mean of the samples would give 2.0
    time = np.array([0.0, 1.0, 9.0, 10.0])
    values = np.array([0.0, 0.0, 6.0, 6.0])
    assert average(time, values, 0.0, 10.0) == pytest.approx(3.0, rel=1e-12)


def test_average_power_sign_and_window():
    time = np.linspace(0, 100e-9, 1001)
    current = np.where(time < 50e-9, -1e-3, -2e-3)
    assert average_power(time, current, 1.8, 60e-9, 100e-9) == pytest.approx(3.6e-3, rel=1e-9)
    assert average_power(time, current, 1.8, 0.0, 40e-9) == pytest.approx(1.8e-3, rel=1e-9)
    assert average_power(time, -current, 1.8, 0.0, 40e-9) == pytest.approx(-1.8e-3, rel=1e-9)


@pytest.mark.parametrize("start, stop", [(-1.0, 5.0), (2.0, 11.0), (5.0, 5.0), (6.0, 5.0)])
def test_average_refuses_window(start, stop):
    time = np.arange(11.0)
    with pytest.raises(MeasureError, match="window"):
        average(time, time, start, stop)


def test_average_power_refuses_supply():
    with pytest.raises(MeasureError, match="positive"):
        average_power([0.0, 1.0], [-1.0, -1.0], 0.0, 0.0, 1.0)
