# ------------------------------------------------------------------------------
# detector.py
# Detector error, lock figures and reference spur
# ------------------------------------------------------------------------------

import numpy as np

from . import MeasureError


def edge_times(edges, label):
    """Edge times as a checked, strictly increasing array."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.isfinite(edges).all():
        raise MeasureError(f"{label} edges must be a one-dimensional array of finite times")
    if len(edges) > 1 and not (np.diff(edges) > 0).all():
        raise MeasureError(f"{label} edges are not in increasing order")
    return edges


# ------------------------------------------------------------------------------
# Detector error
# ------------------------------------------------------------------------------

def detector_errors(ref, fb):
    """Reference edge times t and detector errors t_fb - t_ref (positive: ring late).

    Each feedback edge is paired with the nearest reference edge, and the
    result runs from the first to the last paired reference edge. A reference
    edge with no feedback edge, or with two, gets an infinite error because
    the divider slipped there.
    """
    ref = edge_times(ref, "reference")
    fb = edge_times(fb, "feedback")
    if len(ref) < 2:
        raise MeasureError(f"{len(ref)} reference edges, at least 2 needed")
    period = np.median(np.diff(ref))

    fb = fb[(fb >= ref[0] - period / 2) & (fb <= ref[-1] + period / 2)]
    if len(fb) == 0:
        raise MeasureError("no feedback edge lies among the reference edges")
    after = np.clip(np.searchsorted(ref, fb), 1, len(ref) - 1)
    nearest = np.where(fb - ref[after - 1] <= ref[after] - fb, after - 1, after)

    first, last = nearest.min(), nearest.max()
    error = np.full(last - first + 1, np.inf)
    error[nearest - first] = fb - ref[nearest]
    error[np.bincount(nearest - first, minlength=len(error)) != 1] = np.inf
    return ref[first:last + 1], error


def start_error(error):
    """Error of the first comparison."""
    if len(error) == 0 or not np.isfinite(error[0]):
        raise MeasureError("the first reference edge has no single feedback edge")
    return error[0]


def hold(t, error, cycles=10):
    """Largest |error| over the last cycles comparisons."""
    if len(error) < cycles:
        raise MeasureError(f"{len(error)} comparisons, {cycles} needed for the hold")
    recent = np.asarray(error[-cycles:])
    slipped = np.flatnonzero(~np.isfinite(recent))
    if len(slipped):
        when = t[len(t) - cycles + slipped[0]]
        raise MeasureError(f"feedback slipped at the reference edge at {when * 1e9:.3f} ns")
    return np.max(np.abs(recent))


def settle(t, error, bound=50e-12, cycles=10):
    """Time from the first comparison to the reference edge after which |error| <= bound.

    The error must then stay within bound for at least cycles comparisons,
    or the loop is taken as never settled.
    """
    error = np.asarray(error)
    if len(error) == 0:
        raise MeasureError("no comparisons")
    inside = np.abs(error) <= bound
    if not inside[-1]:
        raise MeasureError(f"never settled: error at the last reference edge is "
                           f"{error[-1] * 1e12:.1f} ps, bound {bound * 1e12:.1f} ps")
    outside = np.flatnonzero(~inside)
    k = outside[-1] + 1 if len(outside) else 0
    if len(error) - k < cycles:
        raise MeasureError(f"never settled: error within {bound * 1e12:.1f} ps for only "
                           f"the last {len(error) - k} comparisons, {cycles} needed")
    return t[k] - t[0]


# ------------------------------------------------------------------------------
# Reference spur
# ------------------------------------------------------------------------------

def window_edges(edges, start, stop, count):
    """The count edges from the one nearest start up to the one nearest stop."""
    edges = edge_times(edges, "output")
    if len(edges) < 2:
        raise MeasureError(f"{len(edges)} output edges, at least 2 needed")
    first = np.argmin(np.abs(edges - start))
    last = np.argmin(np.abs(edges - stop))
    if last - first != count:
        raise MeasureError(f"{last - first} output edges from {start * 1e9:.3f} to "
                           f"{stop * 1e9:.3f} ns, {count} expected")
    return edges[first:last]


def spur(edges, n):
    """Worst reference spur (dBc) from edge times over whole reference cycles.

    n is the number of output edges a reference cycle. The mean period comes
    from edges n apart, which leaves a periodic error untouched. Each
    harmonic h of the reference gives a peak phase deviation phi_h and a
    narrow-band PM spur of 20 log10(phi_h / 2).
    """
    t = edge_times(edges, "output")
    if n < 2:
        raise MeasureError(f"{n} edges a reference cycle, at least 2 needed")
    count = len(t)
    if count < 2 * n or count % n:
        raise MeasureError(f"{count} edges is not a whole number (2 or more) of "
                           f"reference cycles of {n} edges")
    cycles = count // n
    k = np.arange(count)

    # time error about the mean period
    period = np.mean(t[n:] - t[:-n]) / n
    e = t - period * k
    e = e - np.mean(e)
    phi = 2 * np.pi * e / period

    # peak phase deviation at each reference harmonic
    deviations = []
    for h in range(1, n // 2 + 1):
        x = np.sum(phi * np.exp(-2j * np.pi * h * cycles * k / count))
        scale = 1 / count if 2 * h == n else 2 / count
        deviations.append(scale * np.abs(x))
    phi_h = max(deviations)
    if phi_h == 0:
        raise MeasureError("edges carry no phase error at all")
    return 20 * np.log10(phi_h / 2)


def worst_spur(edge_sets, n):
    """Worst spur over several outputs and the index of that output."""
    if len(edge_sets) == 0:
        raise MeasureError("no outputs")
    levels = [spur(edges, n) for edges in edge_sets]
    worst = int(np.argmax(levels))
    return levels[worst], worst
