# ------------------------------------------------------------------------------
# test_edges.py
# Threshold crossings with hysteresis
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import MeasureError, crossings  # noqa: E402

VDD = 1.8


def pwl(points, time):
    """Samples of a piecewise-linear waveform given as (time, level) pairs."""
    corner_times, levels = zip(*points)
    return np.interp(time, corner_times, levels)


def square(rises, falls, time, ramp=50e-12):
    """Full-swing pulses with linear ramps centred on the given edge times."""
    points = [(time[0], 0.0)]
    for rise, fall in zip(rises, falls):
        points += [(rise - ramp / 2, 0.0), (rise + ramp / 2, VDD),
                   (fall - ramp / 2, VDD), (fall + ramp / 2, 0.0)]
    points.append((time[-1], 0.0))
    return pwl(points, time)


def uneven_time(stop, seed=1):
    steps = np.random.default_rng(seed).uniform(3e-12, 17e-12, int(stop / 5e-12))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]


# ------------------------------------------------------------------------------
# Known edges
# ------------------------------------------------------------------------------

def test_rising_and_falling_edges():
    time = uneven_time(12e-9)
    rises = np.array([1.0e-9, 4.3e-9, 7.71e-9])
    falls = rises + np.array([1.1e-9, 0.6e-9, 2.0e-9])
    values = square(rises, falls, time)
    assert crossings(time, values, "rising") == pytest.approx(rises, abs=1e-15)
    assert crossings(time, values, "falling") == pytest.approx(falls, abs=1e-15)
    assert crossings(time, values, "rising", threshold=VDD / 2,
                     hysteresis=0.1 * VDD) == pytest.approx(rises, abs=1e-15)


def test_threshold_moves_edge_along_ramp():
    time = uneven_time(4e-9)
    values = square([1e-9], [3e-9], time, ramp=100e-12)
    # 0.45 V is a quarter of the way up a 100 ps ramp
    assert crossings(time, values, threshold=0.45, hysteresis=0.1)[0] == pytest.approx(
        1e-9 - 25e-12, abs=1e-15)


def test_ringing_counts_once_at_last_crossing():
    time = np.arange(0, 4e-9, 2e-12)
    # rises above 0.9 V, rings back to 0.8 V inside the band, then goes high
    values = pwl([(0, 0), (1.0e-9, 0), (1.1e-9, 1.0), (1.2e-9, 0.8), (1.3e-9, 1.0),
                  (1.4e-9, 0.85), (1.5e-9, 1.8), (3e-9, 1.8), (3.1e-9, 0.0),
                  (4e-9, 0.0)], time)
    rises = crossings(time, values, "rising", threshold=0.9, hysteresis=0.18)
    falls = crossings(time, values, "falling", threshold=0.9, hysteresis=0.18)
    assert len(rises) == 1 and len(falls) == 1
    assert rises[0] == pytest.approx(1.4e-9 + 0.1e-9 * 0.05 / 0.95, abs=1e-15)
    assert falls[0] == pytest.approx(3.05e-9, abs=1e-15)


def test_runt_inside_band_is_no_edge():
    time = np.arange(0, 3e-9, 5e-12)
    values = pwl([(0, 0), (1e-9, 0), (1.1e-9, 1.0), (1.2e-9, 0), (3e-9, 0)], time)
    assert len(crossings(time, values, threshold=0.9, hysteresis=0.18)) == 0


def test_signal_starting_high_has_no_rising_edge_at_start():
    time = np.arange(0, 3e-9, 5e-12)
    values = pwl([(0, 1.8), (1e-9, 1.8), (1.05e-9, 0), (2e-9, 0), (2.05e-9, 1.8),
                  (3e-9, 1.8)], time)
    assert crossings(time, values) == pytest.approx([2.025e-9], abs=1e-15)


# ------------------------------------------------------------------------------
# Refusals
# ------------------------------------------------------------------------------

def test_refuses_flat_waveform():
    with pytest.raises(MeasureError, match="flat"):
        crossings(np.arange(5.0), np.ones(5))


def test_refuses_direction():
    with pytest.raises(MeasureError, match="direction"):
        crossings(np.arange(5.0), np.arange(5.0), "up")


def test_refuses_unequal_lengths():
    with pytest.raises(MeasureError, match="equal"):
        crossings(np.arange(5.0), np.arange(4.0))


def test_refuses_nan():
    values = np.arange(5.0)
    values[2] = np.nan
    with pytest.raises(MeasureError, match="non-finite"):
        crossings(np.arange(5.0), values)
