# ------------------------------------------------------------------------------
# test_model_array.py
# Coupled four-core array
# ------------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model.array import Array, beta, mode_conductance, mode_decay, mode_rates, skew, start_margin  # noqa: E402

R      = 1e3
C      = 70e-15
PERIOD = 1 / 600e6


def test_mode_conductance_values():
    assert [mode_conductance(R, k) for k in range(4)] == pytest.approx([0, 2e-3, 4e-3, 2e-3], abs=1e-12)
    assert start_margin(R, 1e-3) == pytest.approx([2, 4, 2])


def test_coupling_keeps_mean_phase():
    array = Array(R, C, PERIOD, count=0)
    array.phase[:] = [3e-12, -1e-12, 7e-12, 0.5e-12]
    mean = array.mean
    for _ in range(50):
        array.edge()
    assert array.mean == pytest.approx(mean, rel=1e-9)
    assert np.ptp(array.phase) < 1e-18


def test_injection_moves_mean_by_a_quarter():
    array = Array(R, C, PERIOD, count=0)
    array.phase[:] = 8e-12
    array.edge(reference=0.0)
    for _ in range(7):
        array.edge()
    assert array.mean == pytest.approx(6e-12, rel=1e-6)


def test_beta_closed_form():
    # after the injection core 1 carries mean 3/4, quadrature -1/2 and anti-phase -1/4 of the step
    rc = 20 * PERIOD
    x = 8 * PERIOD / rc
    expected = 0.25 + 0.5 * math.exp(-2 * x) + 0.25 * math.exp(-4 * x)
    assert beta(rc / C, C, PERIOD, count=8) == pytest.approx(expected, rel=1e-6)


def test_beta_bound_near_a_quarter_once_equalised():
    assert beta(R, C, PERIOD, count=8) == pytest.approx(0.25, abs=1e-6)
    assert beta(R, C, PERIOD, count=4, drive=0.5) == pytest.approx(0.125, abs=1e-6)
    weak = beta(100e3, 1e-12, PERIOD, count=8)
    assert 0.25 < weak < 1


def test_mode_decay_ordering_and_rates():
    rc = 4 * PERIOD
    decays = [mode_decay(rc / C, C, PERIOD, k) for k in range(4)]
    rates = mode_rates(rc / C, C)
    for k in range(1, 4):
        assert decays[k] == pytest.approx(math.exp(-rates[k] * PERIOD), rel=1e-6)
    assert decays[0] == pytest.approx(1.0)
    assert decays[1] == pytest.approx(decays[3])
    assert decays[2] < decays[1] < 1


def test_skew_known_answer_without_injection():
    # offsets +d, 0, -d, 0 are a quadrature pattern: phases RC d / 2 (+1, 0, -1, 0)
    d = 0.01
    rc = R * C
    assert skew(R, C, PERIOD, [d, 0, -d, 0], count=0) == pytest.approx(rc * d, rel=1e-3)


def test_skew_both_orders_and_injection():
    d = 0.013
    a = skew(R, C, PERIOD, [d, 0, -d, 0])
    b = skew(R, C, PERIOD, [-d, 0, d, 0])
    assert a > 0 and b > 0
    assert skew(R, C, PERIOD, [0, 0, 0, 0]) == pytest.approx(0.0, abs=1e-18)
    assert skew(2 * R, C, PERIOD, [d, 0, -d, 0], count=0) == pytest.approx(
        2 * skew(R, C, PERIOD, [d, 0, -d, 0], count=0), rel=1e-3)


def test_bad_inputs_are_refused():
    with pytest.raises(ValueError, match="offsets"):
        Array(R, C, PERIOD, offsets=[0, 0, 0])
    with pytest.raises(ValueError, match="positive"):
        Array(-R, C, PERIOD)
    with pytest.raises(ValueError, match="drive"):
        Array(R, C, PERIOD, drive=1.5)
