# ------------------------------------------------------------------------------
# test_figures.py
# Figures of the logic bench
# ------------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches" / "logic"))

from logic_figures import FigureError, gray, ratio_walk, results, settle, unknown_bits  # noqa: E402

NAN = math.nan


# ------------------------------------------------------------------------------
# Gray code
# ------------------------------------------------------------------------------

def test_gray_changes_one_bit_a_step():
    codes = [gray(value) for value in range(40)]
    assert codes[:4] == [0, 1, 3, 2]
    for before, after in zip(codes, codes[1:]):
        assert bin(before ^ after).count("1") == 1


# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------

def test_settle_counts_from_start():
    errors = [NAN] * 5 + [300.0, -120.0, 60.0, 49.0] + [10.0] * 40
    assert settle(errors, 5) == (3, True)
    assert settle(errors, 2) == (6, True)


def test_settle_sign_does_not_matter():
    errors = [300.0, -51.0, 20.0] + [0.0] * 40
    flipped = [-value for value in errors]
    assert settle(errors, 0) == settle(flipped, 0) == (2, True)


def test_settle_late_excursion_restarts():
    errors = [10.0] * 10 + [80.0] + [10.0] * 40
    assert settle(errors, 0) == (11, True)


def test_settle_missing_comparison_is_outside():
    errors = [10.0] * 10 + [NAN] + [10.0] * 40
    assert settle(errors, 0) == (11, True)


def test_settle_short_tail_has_not_ended():
    errors = [200.0] * 10 + [10.0] * 31
    assert settle(errors, 0) == (41, False)
    errors = [200.0] * 10 + [10.0] * 32
    assert settle(errors, 0) == (10, True)


def test_settle_refuses_bad_input():
    with pytest.raises(FigureError):
        settle([1.0, 2.0], 5)
    with pytest.raises(FigureError):
        settle([1.0, "x", 2.0], 0)


# ------------------------------------------------------------------------------
# Ratio walk
# ------------------------------------------------------------------------------

def test_walk_covers_every_pair_once():
    walk = ratio_walk(8)
    pairs = list(zip(walk, walk[1:]))
    assert walk[0] == 8 and walk[-1] == 8
    assert len(pairs) == 20
    assert len(set(pairs)) == 20
    assert all(a != b for a, b in pairs)


def test_walk_refuses_unknown_ratio():
    with pytest.raises(FigureError):
        ratio_walk(9)


# ------------------------------------------------------------------------------
# Results
# ------------------------------------------------------------------------------

RESULTS = """<testsuites><testsuite name="logic_cases">
<testcase name="cold_start" classname="logic_cases"/>
<testcase name="cal_fail" classname="logic_cases"><failure message="x"/></testcase>
<testcase name="ratio" classname="logic_cases"><error message="y"/></testcase>
</testsuite></testsuites>"""


def test_results_counts_failures(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text(RESULTS)
    assert results(path) == (3, 2, ["cal_fail", "ratio"])


def test_results_refuses_missing_garbled_empty_and_skipped(tmp_path):
    with pytest.raises(FigureError):
        results(tmp_path / "none.xml")
    path = tmp_path / "results.xml"
    path.write_text("<testsuites><testsuite>")
    with pytest.raises(FigureError):
        results(path)
    path.write_text("<testsuites><testsuite/></testsuites>")
    with pytest.raises(FigureError):
        results(path)
    path.write_text('<testsuites><testcase name="a"><skipped/></testcase></testsuites>')
    with pytest.raises(FigureError):
        results(path)


# ------------------------------------------------------------------------------
# Unknown bits
# ------------------------------------------------------------------------------

def test_unknown_bits_counts_x_and_z():
    text = "vvp banner\noutputs 100 0101\noutputs 200 1x0z\noutputs 300 XX00\n"
    assert unknown_bits(text, 3) == 4
    assert unknown_bits("outputs 5 0000\noutputs 6 1111\n", 2) == 0


def test_unknown_bits_refuses_bad_output():
    with pytest.raises(FigureError):
        unknown_bits("outputs 100 0101\n", 2)
    with pytest.raises(FigureError):
        unknown_bits("outputs 100 01q1\n", 1)
    with pytest.raises(FigureError):
        unknown_bits("outputs 100 0101\noutputs 200 01\n", 2)
