# ------------------------------------------------------------------------------
# test_loop.py
# Detector error, lock figures and reference spur
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import (MeasureError, detector_errors, hold, settle, spur,  # noqa: E402
                     start_error, worst_spur)
from measure.detector import window_edges  # noqa: E402

TREF = 1 / 75e6
N    = 8
FOUT = N / TREF


def reference(count, first=5e-9):
    return first + TREF * np.arange(count)


def output_edges(cycles, error, first=5e-9, drift=0.0):
    """Edges at N per reference cycle plus a time error per edge."""
    k = np.arange(cycles * N)
    return first + k * (TREF / N) * (1 + drift) + error(k)


# ------------------------------------------------------------------------------
# Detector error
# ------------------------------------------------------------------------------

def test_detector_error_sign_and_pairs():
    ref = reference(6)
    errors = np.array([300e-12, -200e-12, 100e-12, -40e-12, 20e-12, -5e-12])
    t, error = detector_errors(ref, ref + errors)
    assert np.array_equal(t, ref)
    assert error == pytest.approx(errors, abs=1e-16)


def test_detector_error_near_half_period():
    ref = reference(4)
    errors = np.array([0.45, -0.45, 0.3, 0.0]) * TREF
    t, error = detector_errors(ref, ref + errors)
    assert error == pytest.approx(errors, abs=1e-16)


def test_detector_error_drops_far_feedback_and_trims_ends():
    ref = reference(8)
    fb = np.concatenate(([ref[0] - 0.7 * TREF], ref[2:5] + 10e-12))
    t, error = detector_errors(ref, fb)
    assert np.array_equal(t, ref[2:5])
    assert error == pytest.approx([10e-12] * 3, abs=1e-16)


def test_detector_error_marks_slips():
    ref = reference(8)
    fb = ref + 10e-12
    missing = np.delete(fb, 4)
    doubled = np.sort(np.append(fb, ref[5] + 0.3 * TREF))
    assert np.isinf(detector_errors(ref, missing)[1][4])
    assert np.isfinite(np.delete(detector_errors(ref, missing)[1], 4)).all()
    assert np.isinf(detector_errors(ref, doubled)[1][5])


def test_detector_error_refuses():
    with pytest.raises(MeasureError, match="at least 2"):
        detector_errors([1e-9], [1e-9])
    with pytest.raises(MeasureError, match="no feedback edge"):
        detector_errors(reference(4), [1.0])
    with pytest.raises(MeasureError, match="increasing"):
        detector_errors(reference(4)[::-1], reference(4))


# ------------------------------------------------------------------------------
# Hold, start and settle
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("early, late, expected", [
    (-300e-12, -20e-12, 20e-12),
    (20e-12, -300e-12, 300e-12),
])
def test_hold_takes_last_ten(early, late, expected):
    error = np.full(15, 5e-12)
    error[4] = early     # outside the last ten
    error[12] = late     # inside
    t = reference(15)
    assert hold(t, error) == pytest.approx(expected, abs=1e-18)


def test_hold_refuses_short_run_and_slip():
    with pytest.raises(MeasureError, match="9 comparisons"):
        hold(reference(9), np.zeros(9))
    error = np.zeros(12)
    error[-3] = np.inf
    with pytest.raises(MeasureError, match="slipped"):
        hold(reference(12), error)


def test_start_error():
    assert start_error(np.array([-120e-12, 30e-12])) == -120e-12
    with pytest.raises(MeasureError):
        start_error(np.array([np.inf, 0.0]))
    with pytest.raises(MeasureError):
        start_error(np.array([]))


def test_settle_known_answer():
    t = reference(30)
    error = 400e-12 * (-0.6) ** np.arange(30)     # |error| <= 50 ps from index 5 on
    assert settle(t, error) == pytest.approx(5 * TREF, rel=1e-12)
    assert settle(t, error, bound=100e-12) == pytest.approx(3 * TREF, rel=1e-12)
    assert settle(t, np.zeros(30)) == 0.0


def test_settle_ignores_early_dip():
    t = reference(30)
    error = np.full(30, 10e-12)
    error[:8] = [200e-12, 10e-12, 10e-12, -90e-12, 60e-12, -20e-12, 70e-12, 30e-12]
    assert settle(t, error) == pytest.approx(7 * TREF, rel=1e-12)


def test_settle_refuses():
    t = reference(30)
    with pytest.raises(MeasureError, match="never settled"):
        settle(t, np.full(30, 60e-12))
    late = np.zeros(30)
    late[-10] = -80e-12
    with pytest.raises(MeasureError, match="only"):
        settle(t, late)
    slipped = np.zeros(30)
    slipped[25] = np.inf
    with pytest.raises(MeasureError, match="only"):
        settle(t, slipped)


# ------------------------------------------------------------------------------
# Spur
# ------------------------------------------------------------------------------

def test_spur_of_sinusoid_is_exact():
    a = 10e-12
    edges = output_edges(10, lambda k: a * np.sin(2 * np.pi * k / N + 0.3))
    assert spur(edges, N) == pytest.approx(20 * np.log10(np.pi * FOUT * a), abs=0.01)


def test_spur_of_second_harmonic():
    a = 7e-12
    edges = output_edges(10, lambda k: a * np.cos(4 * np.pi * k / N))
    assert spur(edges, N) == pytest.approx(20 * np.log10(np.pi * FOUT * a), abs=0.01)


def test_spur_of_alternating_edges():
    b = 5e-12
    edges = output_edges(10, lambda k: b * (-1.0) ** k)
    assert spur(edges, N) == pytest.approx(20 * np.log10(np.pi * FOUT * b), abs=0.01)


def test_spur_of_sawtooth():
    e = 30e-12
    drift = 0.002
    edges = output_edges(12, lambda k: e * (k % N) / N, drift=drift)
    # fundamental of an N-sample ramp at the drifted frequency, then the
    # continuous estimate 20 log10(f e)
    fout = FOUT / (1 + drift)
    exact = 20 * np.log10(np.pi * fout * e / (N * np.sin(np.pi / N)))
    assert spur(edges, N) == pytest.approx(exact, abs=0.01)
    assert spur(edges, N) == pytest.approx(-34.9, abs=0.5)


def test_spur_ignores_errors_off_reference_harmonics():
    a = 10e-12
    edges = output_edges(10, lambda k: a * np.sin(2 * np.pi * 3 * k / (10 * N)))
    assert spur(edges, N) < 20 * np.log10(np.pi * FOUT * a) - 20


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_spur_both_orders(order):
    small = output_edges(10, lambda k: 3e-12 * np.sin(2 * np.pi * k / N))
    large = output_edges(10, lambda k: 12e-12 * np.sin(2 * np.pi * k / N))
    sets = [small, large]
    level, index = worst_spur([sets[i] for i in order], N)
    assert level == pytest.approx(20 * np.log10(np.pi * FOUT * 12e-12), abs=0.01)
    assert index == order.index(1)


def test_spur_refuses():
    edges = output_edges(10, lambda k: 1e-12 * np.sin(2 * np.pi * k / N))
    with pytest.raises(MeasureError, match="whole number"):
        spur(edges[:-1], N)
    with pytest.raises(MeasureError, match="whole number"):
        spur(edges[:N], N)
    with pytest.raises(MeasureError, match="at least 2"):
        spur(edges, 1)
    with pytest.raises(MeasureError, match="increasing"):
        spur(edges[::-1], N)
    with pytest.raises(MeasureError, match="no phase error"):
        spur(np.arange(80.0), N)
    with pytest.raises(MeasureError, match="no outputs"):
        worst_spur([], N)


def test_window_edges():
    edges = output_edges(13, lambda k: 0.0 * k)
    ref = reference(14)
    chosen = window_edges(edges, ref[2], ref[12], 10 * N)
    assert np.array_equal(chosen, edges[2 * N:12 * N])
    with pytest.raises(MeasureError, match="expected"):
        window_edges(edges, ref[2], ref[12], 9 * N)
    # data ending at the window's last reference edge
    with pytest.raises(MeasureError, match="79 output edges"):
        window_edges(edges[:12 * N], ref[2], ref[12], 10 * N)
