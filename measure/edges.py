# ------------------------------------------------------------------------------
# edges.py
# Threshold crossings with hysteresis
# ------------------------------------------------------------------------------

import numpy as np

from . import MeasureError


def crossings(time, values, direction="rising", threshold=None, hysteresis=None):
    """Interpolated times where values cross threshold in the given direction.

    threshold defaults to the middle of the observed range, hysteresis (volts
    either side of threshold) to 10 % of the observed swing. An edge counts
    once the signal has gone from beyond one side of the band to beyond the
    other, and its time is the last threshold crossing on the way, so ringing
    near the threshold gives one edge.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.shape != values.shape or time.ndim != 1 or len(time) < 2:
        raise MeasureError("time and values must be equal one-dimensional arrays")
    if not (np.isfinite(time).all() and np.isfinite(values).all()):
        raise MeasureError("time or values hold a non-finite number")
    if direction not in ("rising", "falling"):
        raise MeasureError(f"direction {direction!r} is neither rising nor falling")

    low, high = values.min(), values.max()
    if threshold is None:
        if high == low:
            raise MeasureError("flat waveform has no threshold")
        threshold = (low + high) / 2
    if hysteresis is None:
        hysteresis = 0.1 * (high - low)
    if not hysteresis > 0:
        raise MeasureError(f"hysteresis {hysteresis} must be positive")

    # falling edges are rising edges of the mirrored signal
    if direction == "falling":
        values, threshold = -values, -threshold

    # -1 below the band, +1 above it, 0 inside
    state = np.zeros(len(values), dtype=int)
    state[values < threshold - hysteresis] = -1
    state[values > threshold + hysteresis] = 1
    marked = np.flatnonzero(state)
    sides = state[marked]
    rises = np.flatnonzero((sides[:-1] == -1) & (sides[1:] == 1))

    edges = []
    for below, above in zip(marked[rises], marked[rises + 1]):
        segment = values[below:above + 1]
        upward = np.flatnonzero((segment[:-1] < threshold) & (segment[1:] >= threshold))
        j = below + upward[-1]
        slope = (values[j + 1] - values[j]) / (time[j + 1] - time[j])
        edges.append(time[j] + (threshold - values[j]) / slope)
    return np.array(edges)
