# ------------------------------------------------------------------------------
# core_phases.py
# Skew and injection share of the four-core array
# ------------------------------------------------------------------------------

import numpy as np

from . import MeasureError
from .detector import edge_times


def nearest_offsets(times, edges, period, label):
    """Offset of the nearest edge from each time, refused beyond half a period."""
    if len(edges) < 2:
        raise MeasureError(f"{label} has {len(edges)} edges, at least 2 needed")
    after = np.clip(np.searchsorted(edges, times), 1, len(edges) - 1)
    nearest = np.where(times - edges[after - 1] <= edges[after] - times, after - 1, after)
    offsets = edges[nearest] - times
    far = np.flatnonzero(np.abs(offsets) > period / 2)
    if len(far):
        raise MeasureError(f"{label} has no edge within half a period of "
                           f"{times[far[0]] * 1e9:.3f} ns")
    return offsets


# ------------------------------------------------------------------------------
# Skew
# ------------------------------------------------------------------------------

def mean_offsets(edge_sets, start, stop):
    """Mean offset of each output's edges from output 1's edges in [start, stop)."""
    if len(edge_sets) < 2:
        raise MeasureError(f"{len(edge_sets)} outputs, at least 2 needed")
    first = edge_times(edge_sets[0], "output 1")
    if len(first) < 2:
        raise MeasureError(f"output 1 has {len(first)} edges, at least 2 needed")
    period = np.median(np.diff(first))
    reference = first[(first >= start) & (first < stop)]
    if len(reference) == 0:
        raise MeasureError(f"output 1 has no edge from {start * 1e9:.3f} to {stop * 1e9:.3f} ns")

    offsets = [0.0]
    for number, edges in enumerate(edge_sets[1:], start=2):
        label = f"output {number}"
        edges = edge_times(edges, label)
        offsets.append(np.mean(nearest_offsets(reference, edges, period, label)))
    return np.array(offsets)


def skew(edge_sets, start, stop):
    """Spread of the outputs' mean edge offsets in [start, stop)."""
    offsets = mean_offsets(edge_sets, start, stop)
    return offsets.max() - offsets.min()


# ------------------------------------------------------------------------------
# Beta
# ------------------------------------------------------------------------------

def beta(ref_a, ref_b, outputs_a, outputs_b, step, step_edge):
    """Share of a reference step that the outputs take at the next injection.

    Run B has every reference edge from index step_edge on delayed by step.
    The outputs' edges of run B between that injection and the next one are
    compared with the nearest edges of run A.
    """
    ref_a = edge_times(ref_a, "run A reference")
    ref_b = edge_times(ref_b, "run B reference")
    if not step > 0:
        raise MeasureError(f"step {step} must be positive")
    if len(outputs_a) != len(outputs_b) or len(outputs_a) == 0:
        raise MeasureError(f"{len(outputs_a)} outputs in run A and {len(outputs_b)} in run B")
    if step_edge < 0 or len(ref_a) <= step_edge or len(ref_b) <= step_edge + 1:
        raise MeasureError(f"reference edge {step_edge} and the one after it are not in both runs")

    # run B must carry exactly the step, from step_edge on
    common = min(len(ref_a), len(ref_b))
    shift = ref_b[:common] - ref_a[:common]
    expected = np.where(np.arange(common) >= step_edge, step, 0.0)
    wrong = np.flatnonzero(np.abs(shift - expected) > 0.1 * step)
    if len(wrong):
        index = wrong[0]
        raise MeasureError(f"reference edge {index} of run B is {shift[index] * 1e12:.2f} ps "
                           f"from run A, {expected[index] * 1e12:.2f} ps expected")

    start, stop = ref_b[step_edge], ref_b[step_edge + 1]
    ratios = []
    for number, (edges_a, edges_b) in enumerate(zip(outputs_a, outputs_b), start=1):
        edges_a = edge_times(edges_a, f"run A output {number}")
        edges_b = edge_times(edges_b, f"run B output {number}")
        late = edges_b[(edges_b > start) & (edges_b < stop)]
        if len(late) == 0:
            raise MeasureError(f"output {number} has no edge after the stepped injection")
        if len(edges_a) < 2:
            raise MeasureError(f"run A output {number} has {len(edges_a)} edges, at least 2 needed")
        period = np.median(np.diff(edges_a))
        moved = -nearest_offsets(late, edges_a, period, f"run A output {number}")
        ratios.extend(moved / step)
    return np.mean(ratios)
