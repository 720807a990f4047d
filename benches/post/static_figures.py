# ------------------------------------------------------------------------------
# static_figures.py
# Injected-edge error, latch readings and ring timing
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path[:0] = [str(ROOT)]

from measure import MeasureError, crossings, read_wrdata  # noqa: E402

COLUMNS = ("ref_inj", "natural", "sel", "fbn", "ref_pfd", "vctrl", "late_pin")

# injections averaged for a figure, and latch readings taken, at the end of a run
# An 8-cycle locked run has 7 readings because the release of the held array
# has no own edge of core 1 to compare with.
SETTLED  = 4
READINGS = 7

# detector error span below which a run counts as settled
SPREAD = 20e-12


# ------------------------------------------------------------------------------
# Edges
# ------------------------------------------------------------------------------

def rising(data, name, vdd):
    """Rising crossings of one column at half the supply."""
    if not vdd > 0:
        raise MeasureError(f"supply {vdd} must be positive")
    return crossings(data["time"], data[name], "rising", threshold=vdd / 2, hysteresis=0.1 * vdd)


def first_after(edges, time):
    later = [edge for edge in edges if edge >= time]
    if not later:
        raise MeasureError(f"no edge after {time * 1e9:.3f} ns")
    return later[0]


def delay(edges_from, edges_to, start=0.0):
    """Time from the first edge of one signal after start to the next edge of another."""
    origin = first_after(edges_from, start)
    return first_after(edges_to, origin) - origin


def slot_delay(natural_edges, fbn_edges):
    """Counter's delay from core 1's slot edge to fbn, and the slot edges.

    Each fbn edge is paired with the last ring edge before it, which is the
    slot edge while the delay stays under one ring period.
    """
    natural_edges = np.asarray(natural_edges, dtype=float)
    slots, delays = [], []
    for edge in fbn_edges:
        before = natural_edges[natural_edges < edge]
        if len(before):
            slots.append(before[-1])
            delays.append(edge - before[-1])
    if not delays:
        raise MeasureError("no fbn edge follows a ring edge")
    return float(np.median(delays)), slots


# ------------------------------------------------------------------------------
# Injections
# ------------------------------------------------------------------------------

def injections(data, vdd):
    """(time, error) of every injected reference edge.

    An injection is a rising ref_inj edge with sel high. Its error is the
    reference edge less core 1's own rising edge nearest to it, so it is
    positive when ref_inj is later. Where no own edge lies within a third of
    a ring period the error is nan: the release of a held array has none.
    """
    reference = rising(data, "ref_inj", vdd)
    natural = rising(data, "natural", vdd)
    if len(natural) < 4:
        raise MeasureError(f"core 1 has {len(natural)} rising edges, the ring is not running")
    period = float(np.median(np.diff(natural)))
    found = []
    for edge in reference:
        if np.interp(edge, data["time"], data["sel"]) < vdd / 2:
            continue
        nearest = natural[np.argmin(np.abs(natural - edge))]
        error = edge - nearest if abs(edge - nearest) <= period / 3 else np.nan
        found.append((float(edge), float(error)))
    if not found:
        raise MeasureError("no reference edge arrived with sel high, nothing was injected")
    return found


def settled_error(found, count=SETTLED):
    """Mean and largest magnitude of the error over the last count injections."""
    if count < 1:
        raise MeasureError(f"count {count} must be at least 1")
    if len(found) < count:
        raise MeasureError(f"{len(found)} injections, {count} needed")
    errors = np.array([error for _, error in found[-count:]])
    if not np.isfinite(errors).all():
        raise MeasureError(f"an injection among the last {count} has no own edge of core 1 within a third "
                           f"of a ring period")
    return float(errors.mean()), float(np.abs(errors).max())


def latch_readings(data, found, vdd, t_ref, count=READINGS):
    """late sampled half a reference period after each of the last count injections."""
    if len(found) < count:
        raise MeasureError(f"{len(found)} injections, {count} needed for the latch readings")
    readings = []
    for edge, _ in found[-count:]:
        when = edge + t_ref / 2
        if when > data["time"][-1]:
            raise MeasureError(f"the run ends before the latch reading at {when * 1e9:.3f} ns")
        readings.append(int(np.interp(when, data["time"], data["late_pin"]) > vdd / 2))
    return readings


def latch_bracket(errors, readings):
    """Largest error read as not late and smallest read as late (s), None where no reading.

    The latch's switching point lies between the two where the first is the
    smaller; otherwise the readings do not follow the error.
    """
    if len(errors) != len(readings):
        raise MeasureError(f"{len(errors)} errors but {len(readings)} latch readings")
    if any(reading not in (0, 1) for reading in readings):
        raise MeasureError(f"latch readings must be 0 or 1: {readings}")
    pairs = [(error, reading) for error, reading in zip(errors, readings) if np.isfinite(error)]
    early = [error for error, reading in pairs if reading == 0]
    late = [error for error, reading in pairs if reading == 1]
    return (max(early) if early else None), (min(late) if late else None)


# ------------------------------------------------------------------------------
# Settled error
# ------------------------------------------------------------------------------
# In lock the error e of an injection plus the detector's error p of the same
# cycle (fbn less ref_pfd) is a constant K of the code, so the loop settles
# where p meets the detector's balance point o and e = K - o. The balance
# point is where the pump's net charge of a cycle is zero, which a straight
# line through each cycle's vctrl step against p gives even while the loop
# still rings.

def detector_errors(data, found, vdd, t_ref):
    """fbn less ref_pfd (s) in the cycle of each injection, nan where either edge is missing."""
    reference = rising(data, "ref_pfd", vdd)
    feedback = rising(data, "fbn", vdd)
    errors = []
    for edge, _ in found:
        after = reference[(reference > edge) & (reference < edge + t_ref / 2)]
        if not len(after) or not len(feedback):
            errors.append(np.nan)
            continue
        nearest = feedback[np.argmin(np.abs(feedback - after[0]))]
        errors.append(float(nearest - after[0]) if abs(nearest - after[0]) < t_ref / 4 else np.nan)
    return errors


def pump_steps(data, found, t_ref):
    """Change of vctrl over each injection's cycle, from half a period before to half after."""
    time, vctrl = data["time"], data["vctrl"]
    steps = []
    for edge, _ in found:
        before, after = edge - t_ref / 2, edge + t_ref / 2
        if before < time[0] or after > time[-1]:
            steps.append(np.nan)
        else:
            steps.append(float(np.interp(after, time, vctrl) - np.interp(before, time, vctrl)))
    return steps


def balance(detector, steps):
    """Detector error where the pump's step is zero, and the step per second of error."""
    detector, steps = np.asarray(detector, dtype=float), np.asarray(steps, dtype=float)
    used = np.isfinite(detector) & np.isfinite(steps)
    if used.sum() < 4:
        raise MeasureError(f"{used.sum()} cycles with a detector error and a vctrl step, 4 needed")
    slope, intercept = np.polyfit(detector[used], steps[used], 1)
    if not slope > 0:
        raise MeasureError(f"vctrl does not rise with the detector error (slope {slope:.3g} V/s), "
                           f"so the pump's balance cannot be found")
    return float(-intercept / slope), float(slope)


def settled(found, detector, steps, spread=SPREAD, count=SETTLED):
    """Static error (s) that the run settles to, and how it was found.

    A run whose detector error already spans less than spread has settled, and
    its last count injections give the error directly.
    """
    errors = np.array([error for _, error in found], dtype=float)
    detector = np.asarray(detector, dtype=float)
    if len(errors) != len(detector):
        raise MeasureError(f"{len(errors)} injections but {len(detector)} detector errors")
    used = np.isfinite(errors) & np.isfinite(detector)
    if used.sum() < count:
        raise MeasureError(f"{used.sum()} injections with both errors, {count} needed")
    if np.ptp(detector[used]) < spread:
        return settled_error(found, count)[0], "direct"
    offset, _ = balance(detector, steps)
    constant = float(np.mean(errors[used] + detector[used]))
    return constant - offset, "balance"


# ------------------------------------------------------------------------------
# Files
# ------------------------------------------------------------------------------

def load(path):
    return read_wrdata(path, COLUMNS)

